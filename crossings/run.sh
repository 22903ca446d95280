#!/usr/bin/env bash
# Crossings of the block benches
set -uo pipefail
cd "$(dirname "$0")/.."

benches="ladder startup comparator comparator_paths buffer_op trim"
corners="ss_n40C_1v98 ff_105C_1v62 ss_n40C_1v62_passives_low ff_105C_1v98_passives_high"
out=build/crossings
mkdir -p "$out"

# Run each bench's corners in turn; benches run side by side in their own folders
run_bench() {
  local bench=$1 corner
  for corner in $corners; do
    echo "crossing $bench at $corner"
    if signoff sim crossings/crossings.toml "$bench" --corner "$corner" --samples 0 > "$out/$bench.$corner.log" 2>&1; then
      echo "crossing $bench at $corner done"
    else
      echo "crossing $bench at $corner failed with exit $?"
    fi
  done
}
export -f run_bench
export corners out
printf '%s\n' $benches | xargs -P "${CROSSING_JOBS:-3}" -I{} bash -c 'run_bench {}'

# Collect the figures and rows
python3 crossings/table.py "$out" $benches -- $corners | tee "$out/table.md"
