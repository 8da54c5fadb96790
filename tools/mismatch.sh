#!/usr/bin/env bash
# Mismatch sweep
set -uo pipefail

CONFIG=${CONFIG:-sweeps/mismatch.toml}
RUNS=${RUNS:-build/signoff-mismatch}
OUTPUT=${OUTPUT:-doc/mismatch.txt}
BENCHES=${BENCHES:-osc trim}
SAMPLES=${SAMPLES:-20}
SLOTS=${SLOTS:-2}
DRY_RUN=${DRY_RUN:-0}

# Run the sampled rows of both ranges where their own corners and temperatures place them
folder=$RUNS/run
command=(signoff sim "$CONFIG" $BENCHES --samples "$SAMPLES" -j "$SLOTS" --out "$folder/out")
echo "${command[*]}"
[ "$DRY_RUN" != 1 ] || exit 0

# Note the circuit and run
rm -rf "$RUNS"
mkdir -p "$folder"
echo "$BENCHES, $SAMPLES samples" > "$folder/title"
python3 tools/sweeps.py state "$CONFIG" "$RUNS/state.json" || exit 1
echo "${command[*]}" > "$folder/command"
"${command[@]}" 2>&1 | tee "$folder/log"
echo "${PIPESTATUS[0]}" > "$folder/rc"
echo "signoff sim exited with $(cat "$folder/rc")"

# Write the record; it fails on a run that failed or a circuit that changed
echo "writing $OUTPUT"
python3 tools/sweeps.py mismatch "$CONFIG" "$RUNS/state.json" "$OUTPUT" "$folder"
