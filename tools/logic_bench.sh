#!/usr/bin/env bash
# Calibration logic bench
set -uo pipefail

RUN=${SIGNOFF_DIR:-build/logic/bench}
SOURCES=(benches/logic_tb.sv model/jarro_model.sv rtl/jarro_cal.sv)
CASES=tests/cases
IMAGE=$RUN/logic_tb.vvp
KEYS=(range trim_in final_code done range_error clocks_min clocks_max)

# Parameter file for the runs on the stand-in oscillator, which the model only reads
STAND_IN_PARAMS=$CASES/logic_target_64/params.txt

failures=0
unknown_outputs=0
failed_checks=()

# Give up on anything that stops the bench from running
fail_to_run() {
    echo "logic bench cannot run: $*" >&2
    exit 1
}

# Read an expected-answer file into expect_*
read_expected() {
    local file=$1 key value extra name
    for key in "${KEYS[@]}"; do
        unset "expect_$key"
    done
    while read -r key value extra; do
        [[ -z $key || $key == \#* ]] && continue
        [[ -z $extra && $value =~ ^[0-9]+$ ]] || fail_to_run "$file: garbled line '$key $value $extra'"
        [[ " ${KEYS[*]} " == *" $key "* ]] || fail_to_run "$file: unknown key '$key'"
        name=expect_$key
        [[ -z ${!name:-} ]] || fail_to_run "$file: $key given twice"
        printf -v "$name" '%s' "$value"
    done < "$file"
    for key in "${KEYS[@]}"; do
        name=expect_$key
        [[ -n ${!name:-} ]] || fail_to_run "$file: $key missing"
    done
}

# Run one case and add up its checks
run_case() {
    local label=$1 params=$2
    shift 2
    local log=$RUN/$label.log started=$SECONDS summary checks failed unknown

    [[ -f $params ]] || fail_to_run "$params missing"
    echo "$label: running"
    vvp -n "$IMAGE" +jarro_params="$params" "$@" > "$log" 2>&1
    local status=$?
    summary=$(grep '^summary checks' "$log")
    if [[ $status -ne 0 || -z $summary ]]; then
        tail -n 5 "$log" >&2
        fail_to_run "$label did not finish (vvp exit $status, log $log)"
    fi

    read -r _ _ checks _ failed _ unknown <<< "$summary"
    failures=$((failures + failed))
    unknown_outputs=$((unknown_outputs + unknown))
    while read -r line; do
        line=${line#check }
        [[ -n $line ]] && failed_checks+=("$label ${line/: FAIL / }")
    done < <(grep '^check .*: FAIL' "$log")
    echo "$label: $checks checks, $failed failed, $unknown unknown outputs, $((SECONDS - started)) s"
}

# Compile the testbench, the model and the logic
mkdir -p "$RUN"
for source in "${SOURCES[@]}"; do
    [[ -f $source ]] || fail_to_run "$source missing"
done
echo "compiling ${SOURCES[*]}"
iverilog -g2012 -o "$IMAGE" "${SOURCES[@]}" > "$RUN/compile.log" 2>&1 || {
    cat "$RUN/compile.log" >&2
    fail_to_run "compile error"
}

# Search every typed-in parameter set
shopt -s nullglob
folders=("$CASES"/logic_*/)
[[ ${#folders[@]} -gt 0 ]] || fail_to_run "no logic cases under $CASES"
for folder in "${folders[@]%/}"; do
    label=$(basename "$folder")
    [[ -f $folder/expected.txt ]] || fail_to_run "$folder/expected.txt missing"
    read_expected "$folder/expected.txt"
    run_case "$label" "$folder/params.txt" +test=search +range="$expect_range" \
        +trim_in="$expect_trim_in" +final_code="$expect_final_code" +done="$expect_done" \
        +range_error="$expect_range_error" +clocks_min="$expect_clocks_min" \
        +clocks_max="$expect_clocks_max"
done

# Cancel at every step, with every bit kept and with every bit rejected
run_case cancel_kept "$STAND_IN_PARAMS" +test=cancel +range=0 +trim_in=21 +steps=7 +kept=1 \
    +stand_in_hz=200000
run_case cancel_rejected "$STAND_IN_PARAMS" +test=cancel +range=0 +trim_in=37 +steps=8 +kept=0 \
    +stand_in_hz=4000000
run_case cancel_kept_32k "$STAND_IN_PARAMS" +test=cancel +range=1 +trim_in=21 +steps=7 +kept=1 \
    +stand_in_hz=16000
run_case cancel_rejected_32k "$STAND_IN_PARAMS" +test=cancel +range=1 +trim_in=37 +steps=8 \
    +kept=0 +stand_in_hz=130000

# Change RANGE at every step, and with the crystal stopped
run_case range_change "$STAND_IN_PARAMS" +test=range +range=0 +trim_in=37 +steps=8 +kept=0 \
    +stand_in_hz=4000000
run_case range_change_32k "$STAND_IN_PARAMS" +test=range +range=1 +trim_in=21 +steps=7 +kept=1 \
    +stand_in_hz=16000

# Stop the oscillator after a rejected bit (64) and after a kept bit (32)
run_case stop_rejected "$STAND_IN_PARAMS" +test=stop +range=0 +trim_in=90 +stop_after=1 +trial=32 \
    +stand_in_hz=1100000
run_case stop_kept "$STAND_IN_PARAMS" +test=stop +range=0 +trim_in=90 +stop_after=2 +trial=48 \
    +stand_in_hz=1100000
run_case stop_rejected_32k "$STAND_IN_PARAMS" +test=stop +range=1 +trim_in=90 +stop_after=1 \
    +trial=32 +stand_in_hz=36000
run_case stop_kept_32k "$STAND_IN_PARAMS" +test=stop +range=1 +trim_in=90 +stop_after=2 \
    +trial=48 +stand_in_hz=36000

# Count about 61 and about 72 edges at code 64, either side of the 64 that a window needs
run_case floor_below "$STAND_IN_PARAMS" +test=floor +trim_in=90 +steps=1 +stand_in_hz=60000
run_case floor_above "$STAND_IN_PARAMS" +test=floor +trim_in=90 +steps=7 +stand_in_hz=70000

# Reset with the crystal stopped
run_case reset "$STAND_IN_PARAMS" +test=reset +range=0 +stand_in_hz=4000000
run_case reset_32k "$STAND_IN_PARAMS" +test=reset +range=1 +stand_in_hz=130000

# Start while busy and with cancel high
read_expected "$CASES/logic_target_40/expected.txt"
run_case control "$CASES/logic_target_40/params.txt" +test=control +trim_in="$expect_trim_in" \
    +final_code="$expect_final_code"

# Report
for line in "${failed_checks[@]}"; do
    echo "FAIL $line"
done
times > "$RUN/times.txt"
echo "CPU time of the runs: $(tail -n 1 "$RUN/times.txt") (user, system)"
echo "failures = $failures"
echo "unknown_outputs = $unknown_outputs"
