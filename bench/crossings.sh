#!/usr/bin/env bash
# TARQ crossings run
set -uo pipefail
cd "$(dirname "$0")/.."

corners=(fast_hot_low slow_cold_fast_passives fast_hot_slow_passives slow_hot_high)
benches=(ac stab func idle leak trim ground)
log=build/crossings/crossings.log
mkdir -p build/crossings
: > "$log"
failed=0

# run each block's shortest bench at every crossing
# The stress bench runs at the first three only, because it is the longest.
for index in "${!corners[@]}"; do
	corner=${corners[$index]}
	list=("${benches[@]}")
	[ "$index" -lt 3 ] && list+=(stress)
	for bench in "${list[@]}"; do
		echo "== $bench at $corner" | tee -a "$log"
		if ! signoff sim bench/crossings.toml "$bench" --corner "$corner" --samples 0 -j "${JOBS:-2}" 2>&1 \
			| grep -E "^(row |$bench |SIGNOFF|error|Error)" | tee -a "$log"; then
			echo "$bench at $corner failed or printed no figure" | tee -a "$log"
			failed=1
		fi
	done
done

# summarise misses
echo "== misses" | tee -a "$log"
grep -E "^row .*(missed|fail)" "$log" | tee -a "$log" || echo "none" | tee -a "$log"
exit $failed
