# JARRO calibration logic on sky130hd

JARRO_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
JARRO_ROOT := $(abspath $(JARRO_FLOW)/..)
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Design
export DESIGN_NAME = jarro_cal
export PLATFORM = sky130hd
export VERILOG_FILES = $(JARRO_ROOT)/rtl/jarro_cal.sv
export SDC_FILE = $(JARRO_FLOW)/jarro_cal.sdc
export SYNTH_HDL_FRONTEND = slang

# Give abc the period in ps, because the flow would read the SDC's ns value as ps
export ABC_CLOCK_PERIOD_IN_PS = 38462

# Corners repaired by the flow
# Both corners are at -40 C. The kit's ss cells are slower cold than hot at 1.60 V, and
# ff cells are fastest cold, so these two bound setup and hold over -40 to 85 C.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
# A sparse core lets detailed routing converge in a few passes, which saves more CPU time
# than the larger die costs.
export CORE_UTILIZATION = 25
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.35

# Routing
# Detailed routing reuses the pin access that global routing stored in the database, which
# saves about 90 CPU-seconds. Only cells placed before global routing get access points, so
# a diode added by the antenna repair after detailed routing would have none.
export OR_SEED = 7
export DETAILED_ROUTE_ARGS = -or_seed $(OR_SEED) -no_pin_access -verbose 1

# Skip metrics and IR drop analysis, which no figure of this flow uses
export SKIP_REPORT_METRICS = 1
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =
