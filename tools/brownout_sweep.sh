#!/usr/bin/env bash
# Brownout sweep
set -uo pipefail
source "$(dirname "$0")/sweep_runs.sh"

CONFIG=${CONFIG:-sweeps/brownout.toml}
RUNS=${RUNS:-build/signoff-brownout}
OUTPUT=${OUTPUT:-doc/brownout-sweep.txt}
SLOTS=${SLOTS:-2}
DRY_RUN=${DRY_RUN:-0}

# Dip lengths of each range, at the sign-off corners and at the crossings. The 1 MHz range
# leaves 1 ms out because its seven 1 ms runs took 16 CPU-minutes at tt on the schematic,
# most of it in the 0.9 and 1.2 V dips, through which the clock keeps running.
LENGTHS=${LENGTHS-2u 20u 200u}
LENGTHS_32K=${LENGTHS_32K-20u 1m}
CROSSING_LENGTHS=${CROSSING_LENGTHS-20u}
CROSSING_LENGTHS_32K=${CROSSING_LENGTHS_32K-}

# Read the sign-off corners and the crossings; an empty list leaves that group out
CORNERS=${CORNERS-$(python3 tools/sweeps.py corners signoff/jarro.limits.toml | cut -d' ' -f1)} || exit 1
CROSSINGS=${CROSSINGS-$(python3 tools/sweeps.py corners sweeps/crossings.toml | cut -d' ' -f1)} || exit 1
cases=()
for corner in $CORNERS; do
  for length in $LENGTHS; do cases+=("$corner dip $length"); done
  for length in $LENGTHS_32K; do cases+=("$corner dip_32k $length"); done
done
for corner in $CROSSINGS; do
  for length in $CROSSING_LENGTHS; do cases+=("$corner dip $length"); done
  for length in $CROSSING_LENGTHS_32K; do cases+=("$corner dip_32k $length"); done
done
if [ ${#cases[@]} = 0 ]; then
  echo "brownout sweep: no corner and dip length to run" >&2
  exit 1
fi

# Note the circuit
if [ "$DRY_RUN" != 1 ]; then
  note_circuit "$CONFIG" "$RUNS" || exit 1
fi

# Run every depth for each corner, range and dip length, at most SLOTS runs of one core each at a time
folders=()
for item in "${cases[@]}"; do
  read -r corner bench length <<< "$item"
  folder=$RUNS/${corner}_${bench}_$length
  command=(signoff sim "$CONFIG" "$bench" --corner "$corner" --at "tdip=$length" -j 1 --out "$folder/out")
  folders+=("$folder")
  if [ "$DRY_RUN" = 1 ]; then
    echo "${command[*]}"
    continue
  fi
  while [ "$(jobs -rp | wc -l)" -ge "$SLOTS" ]; do
    wait -n
  done
  mkdir -p "$folder"
  range="1 MHz"
  [ "$bench" = dip ] || range="32 kHz"
  case $length in
    *u) words="${length%u} us" ;;
    *m) words="${length%m} ms" ;;
    *) words="$length s" ;;
  esac
  echo "$corner, $range range, $words dips" > "$folder/title"
  echo "start $corner, $range range, $words dips"
  run "$folder" "${command[@]}" &
done
wait
[ "$DRY_RUN" != 1 ] || exit 0

# Write the record; it fails on a run that failed or a circuit that changed
echo "writing $OUTPUT"
python3 tools/sweeps.py brownout "$CONFIG" "$RUNS/state.json" "$OUTPUT" "${folders[@]}"
