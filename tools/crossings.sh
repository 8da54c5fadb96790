#!/usr/bin/env bash
# Crossings sweep
set -uo pipefail
source "$(dirname "$0")/sweep_runs.sh"

CONFIG=${CONFIG:-sweeps/crossings.toml}
RUNS=${RUNS:-build/signoff-cross}
OUTPUT=${OUTPUT:-doc/crossings.txt}
BENCHES=${BENCHES:-bias mirror comparator osc line trim startup brownout range_switch}
SLOTS=${SLOTS:-2}
DRY_RUN=${DRY_RUN:-0}

# Read the crossings and note the circuit
corners=$(python3 tools/sweeps.py corners "$CONFIG") || exit 1
if [ "$DRY_RUN" != 1 ]; then
  note_circuit "$CONFIG" "$RUNS" || exit 1
fi

# Run each crossing, at most SLOTS runs of one core each at a time
folders=()
while read -r corner temp; do
  folder=$RUNS/$corner
  command=(signoff sim "$CONFIG" $BENCHES --corner "$corner" --at "temp=$temp" --samples 0 -j 1
           --out "$folder/out")
  folders+=("$folder")
  if [ "$DRY_RUN" = 1 ]; then
    echo "${command[*]}"
    continue
  fi
  while [ "$(jobs -rp | wc -l)" -ge "$SLOTS" ]; do
    wait -n
  done
  echo "start $corner ($temp C)"
  run "$folder" "${command[@]}" &
done <<< "$corners"
wait
[ "$DRY_RUN" != 1 ] || exit 0

# Write the record; it fails on a run that failed or a circuit that changed
echo "writing $OUTPUT"
python3 tools/sweeps.py crossings "$CONFIG" "$RUNS/state.json" "$OUTPUT" "${folders[@]}"
