#!/usr/bin/env bash
# Calibration logic flow and timing
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$root/build/flow
stage=sky130hd/jarro_cal/base
results=$work/results/$stage
logs=$work/logs/$stage
reports=$work/reports/$stage

fail() {
    echo "flow: $*" >&2
    exit 1
}

# Check tools and inputs
for tool in make openroad sta python3; do
    command -v "$tool" > /dev/null || fail "$tool not found"
done
[[ -f ${FLOW_HOME:-}/Makefile ]] || fail "no OpenROAD flow in FLOW_HOME (${FLOW_HOME:-unset})"
[[ -f $root/rtl/jarro_cal.sv ]] || fail "rtl/jarro_cal.sv not found"

# Start from an empty run folder
rm -rf "$work"/{logs,objects,reports,results} "$work"/*.log "$work"/*.txt
mkdir -p "$work"
cd "$work"

# Keep abc's temporary path short, because abc can hang on a long one
export TMPDIR=/tmp
flow=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2)

# Run the stock flow up to the final report, without the GDS
for target in synth floorplan place cts route "$logs/6_report.log"; do
    echo "flow: $(basename "$target" .log)"
    "${flow[@]}" "$target" >> "$work/flow.log" 2>&1 || {
        tail -n 20 "$work/flow.log"
        fail "$(basename "$target" .log) failed, see build/flow/flow.log"
    }
done

# Time the routed netlist at each corner on its own
for corner in slow fast; do
    echo "flow: timing at the $corner corner"
    liberty=$("${flow[@]}" -s "print-${corner^^}_LIB_FILES" | sed -n "s/^${corner^^}_LIB_FILES: *//p")
    [[ -f $liberty ]] || fail "no single Liberty file for the $corner corner ($liberty)"
    TIMING_LIBERTY=$liberty TIMING_NETLIST=$results/6_final.v TIMING_SDC=$root/flow/jarro_cal.sdc \
        TIMING_SPEF=$results/6_final.spef \
        sta -no_init -no_splash -exit "$root/flow/timing.tcl" > "$work/timing_$corner.log" 2>&1 ||
        fail "timing at the $corner corner failed, see build/flow/timing_$corner.log"
done

# Check the final layout
echo "flow: routing checks"
ROUTING_ODB=$results/6_final.odb openroad -no_init -threads 2 -exit "$root/flow/routing.tcl" \
    > "$work/routing.log" 2>&1 || fail "routing checks failed, see build/flow/routing.log"

# Print the figures
python3 "$root/tools/flow_report.py" --timing slow "$work/timing_slow.log" \
    --timing fast "$work/timing_fast.log" --route-log "$logs/5_2_route.log" \
    --drc "$reports/5_route_drc.rpt" --checks "$work/routing.log"
