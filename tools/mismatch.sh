#!/usr/bin/env bash
# Mismatch sweep
set -uo pipefail

CONFIG=sweeps/mismatch.toml
FOLDER=build/signoff-mismatch
OUTPUT=doc/mismatch.txt

# Note the circuit
rm -f $FOLDER/sim.log $FOLDER/sim.rc $FOLDER/state.json
mkdir -p $FOLDER
python3 tools/sweeps.py state $CONFIG $FOLDER/state.json || exit 1

# Run the sampled rows where their own corners and temperatures place them
echo "signoff sim $CONFIG osc trim --samples 20 -j 2"
signoff sim $CONFIG osc trim --samples 20 -j 2 --out $FOLDER/run 2>&1 | tee $FOLDER/sim.log
echo "${PIPESTATUS[0]}" > $FOLDER/sim.rc
echo "signoff sim exited with $(cat $FOLDER/sim.rc)"

# Write the record; it fails on a failed run, a missed row or a changed circuit
echo "writing $OUTPUT"
python3 tools/sweeps.py mismatch $CONFIG $FOLDER $OUTPUT
