# TARQ bandpass channel

PYTHON ?= python3
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS ?= 2
comma := ,

# channel benches, longest first; thd prints the dynamic range too, so dr is left out
BENCHES := thd model trim stress func stab ac ground noise idle leak gm supply
BLOCK_BENCHES := tarq_core:core tarq_bias:step tarq_vsg:vsg tarq_buf:buf tarq_channel:func

.PHONY: setup tt test signoff crossings mismatch model-params model-stress model-thd layout picture lock clean

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# run every bench once at the typical corner, with no mismatch samples, and print its figures
tt: setup layout
	@echo "== channel benches at tt"
	signoff sim signoff/tarq.toml $(BENCHES) --corner tt --samples 0 -j $(JOBS)
	@for entry in $(BLOCK_BENCHES); do \
		config=$${entry%%:*}; bench=$${entry#*:}; \
		echo "== $$bench at tt ($$config)"; \
		signoff sim signoff/$$config.toml $$bench --corner tt --samples 0 -j $(JOBS) || exit 1; \
	done

test: setup
	$(PYTHON) -m pytest -q tests

signoff: setup layout
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config -j $(JOBS) || exit 1; \
	done

# run the shortest bench of each block at the crossings of the ranges, outside CI
crossings: layout
	JOBS=$(JOBS) bench/crossings.sh

# fit the model at each corner and carry the long records on it, outside CI
RECORD_CORNERS := tt slow_cold fast_hot
record_list := $(subst $(eval) ,$(comma),$(RECORD_CORNERS))
MODEL_RUNS := build/signoff/tarq.sim.model/spec/model

model-params: layout
	signoff sim signoff/tarq.toml model --corner $(record_list) -j $(JOBS)

model-stress: model-params
	mkdir -p build/model
	@for corner in $(RECORD_CORNERS); do \
		echo "== model at $$corner"; \
		$(PYTHON) model/records.py stress $(MODEL_RUNS)/$$corner/params.txt || exit 1; \
	done | tee build/model/stress.log
	signoff sim bench/records.toml stress3 --corner $(record_list) --samples 0 -j $(JOBS) | tee -a build/model/stress.log

model-thd: model-params
	mkdir -p build/model
	$(PYTHON) model/records.py thd $(MODEL_RUNS)/tt/params.txt | tee build/model/thd.log

# spread f0, Q and peak gain over 200 mismatch samples at tt and slow_cold, outside CI
mismatch: setup layout
	signoff sim signoff/tarq.toml ac ground --corner tt,slow_cold --samples 200 -j $(JOBS) --out build/mismatch | tail -n 8
	$(PYTHON) bench/results.py --mismatch build/mismatch/spec/ac build/mismatch/spec/ground | tee build/mismatch/table.md

lock:
	signoff lock

# draw every block into build/layout, one Magic script a block
# Cells come before the blocks that place them. The bias script also writes its trim leg and
# switch cells. The marks step adds the resistor implants that Magic leaves out of the GDS.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_ORDER := tarq_gm tarq_tails tarq_core tarq_bias tarq_vsg tarq_buf tarq
LAYOUTS := $(LAYOUT_ORDER:%=layout/%.tcl)
UNORDERED := $(filter-out $(LAYOUTS) layout/draw.tcl,$(wildcard layout/tarq*.tcl))

layout:
	@test -z "$(UNORDERED)" || { echo "layout: scripts missing from LAYOUT_ORDER: $(UNORDERED)"; exit 1; }
	mkdir -p build/layout
	@for script in $(LAYOUTS); do \
		cell=$$(basename $$script .tcl); \
		echo "== drawing $$cell"; \
		magic -dnull -noconsole -rcfile $(MAGICRC) $$script < /dev/null > build/layout/$$cell.log 2>&1 || { cat build/layout/$$cell.log; exit 1; }; \
		grep -q "wrote .*$$cell.gds" build/layout/$$cell.log || { cat build/layout/$$cell.log; exit 1; }; \
		klayout -zz -r layout/marks.py -rd gds=build/layout/$$cell.gds >> build/layout/$$cell.log 2>&1 || { cat build/layout/$$cell.log; exit 1; }; \
		tail -n 2 build/layout/$$cell.log; \
	done

# draw doc/tarq_core.png and doc/tarq.png from the layouts
picture: layout
	klayout -zz -r layout/picture.py -rd gds=build/layout/tarq_core.gds -rd png=doc/tarq_core.png
	klayout -zz -r layout/picture.py -rd gds=build/layout/tarq.gds -rd png=doc/tarq.png

clean:
	rm -rf build
