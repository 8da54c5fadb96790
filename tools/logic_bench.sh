#!/usr/bin/env bash
# Calibration logic bench
set -uo pipefail

RUN=${SIGNOFF_DIR:-build/logic/bench}
SOURCES=(benches/logic_tb.sv model/jarro_model.sv rtl/jarro_cal.sv)
CASES=tests/cases
IMAGE=$RUN/logic_tb.vvp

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
    local file=$1 key value extra
    unset expect_trim_in expect_final_code expect_done expect_range_error expect_steps
    while read -r key value extra; do
        [[ -z $key || $key == \#* ]] && continue
        [[ -z $extra && $value =~ ^[0-9]+$ ]] || fail_to_run "$file: garbled line '$key $value $extra'"
        case $key in
            trim_in | final_code | done | range_error | steps)
                local name=expect_$key
                [[ -z ${!name:-} ]] || fail_to_run "$file: $key given twice"
                printf -v "$name" '%s' "$value" ;;
            *) fail_to_run "$file: unknown key '$key'" ;;
        esac
    done < "$file"
    for key in trim_in final_code done range_error steps; do
        local name=expect_$key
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
    run_case "$label" "$folder/params.txt" +test=search +trim_in="$expect_trim_in" \
        +final_code="$expect_final_code" +done="$expect_done" \
        +range_error="$expect_range_error" +steps="$expect_steps"
done

# Cancel at every step, with every bit kept and with every bit rejected
run_case cancel_kept "$CASES/logic_target_64/params.txt" +test=cancel +trim_in=21 +steps=7 \
    +stand_in_mhz=0
run_case cancel_rejected "$CASES/logic_target_64/params.txt" +test=cancel +trim_in=37 +steps=8 \
    +stand_in_mhz=4

# Reset with the crystal stopped
run_case reset "$CASES/logic_target_64/params.txt" +test=reset

# Load and start while idle and while busy
read_expected "$CASES/logic_target_40/expected.txt"
run_case control "$CASES/logic_target_40/params.txt" +test=control +trim_in="$expect_trim_in" \
    +final_code="$expect_final_code"

# Report
for line in "${failed_checks[@]}"; do
    echo "FAIL $line"
done
echo "failures = $failures"
echo "unknown_outputs = $unknown_outputs"
