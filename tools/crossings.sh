#!/usr/bin/env bash
# Crossings sweep
set -uo pipefail

CONFIG=sweeps/crossings.toml
RUNS=build/signoff-cross
LOGS=$RUNS/logs
OUTPUT=doc/crossings.txt
BENCHES="bias mirror comparator osc line trim startup"
SLOTS=${SLOTS:-2}

# Read the crossings and note the circuit
corners=$(python3 tools/sweeps.py corners $CONFIG) || exit 1
rm -rf "$LOGS"
mkdir -p "$LOGS"
python3 tools/sweeps.py state $CONFIG "$LOGS/state.json" || exit 1

# Run one bench at one crossing, keeping its output and exit status
run() {
  local corner=$1 temp=$2 bench=$3 extra=()
  [ "$bench" = osc ] && extra=(--samples 0)
  signoff sim $CONFIG "$bench" --corner "$corner" --at "temp=$temp" "${extra[@]}" -j 1 \
    --out "$RUNS/$corner/$bench" > "$LOGS/$corner.$bench.log" 2>&1
  echo $? > "$LOGS/$corner.$bench.rc"
  echo "done $bench at $corner (exit $(cat "$LOGS/$corner.$bench.rc"))"
}

# Keep at most SLOTS runs going, one core each
while read -r corner temp; do
  for bench in $BENCHES; do
    while [ "$(jobs -rp | wc -l)" -ge "$SLOTS" ]; do
      wait -n
    done
    echo "start $bench at $corner ($temp C)"
    run "$corner" "$temp" "$bench" &
  done
done <<< "$corners"
wait

# Write the record; it fails if any run failed or missed a binding row
echo "writing $OUTPUT"
python3 tools/sweeps.py crossings $CONFIG "$LOGS" $OUTPUT $BENCHES
