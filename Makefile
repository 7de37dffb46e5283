# TARQ bandpass channel

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := ac trim noise thd stress idle leak func stab dr

.PHONY: setup tt test signoff crossings lock plots clean

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# run every bench once at the typical corner and print its figures
tt: setup
	@for bench in $(BENCHES); do \
		echo "== $$bench at tt"; \
		signoff sim signoff/tarq.toml $$bench --corner tt || exit 1; \
	done

test: setup
	$(PYTHON) -m pytest -q tests

signoff: setup
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# run the shortest bench of each block at the crossings of the ranges, outside CI
crossings:
	bench/crossings.sh

lock:
	signoff lock

clean:
	rm -rf build
