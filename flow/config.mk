# Ovaleye control logic in the stock OpenROAD flow

OVALEYE_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

export DESIGN_NAME = ovaleye_ctrl
export DESIGN_NICKNAME = ovaleye_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(sort $(wildcard $(OVALEYE_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(OVALEYE_ROOT)/flow/constraint.sdc

# Keep every result out of the flow's own tree
export WORK_HOME = $(OVALEYE_ROOT)/build/flow
export TMPDIR = /tmp

# Leave most cores to the lane benches that run beside the flow
# Two threads route exactly the same wires as four, for about 13 % less CPU time in pin
# access and detailed routing.
export NUM_CORES = 2

# Time and repair at both ends
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.05

# Report each corner's paths after the final report
export POST_FINAL_REPORT_TCL = $(OVALEYE_ROOT)/flow/corner_report.tcl

# Floorplan and placement
export CORE_UTILIZATION = 45
export PLACE_DENSITY = 0.60

# Clock tree
# Liberty's fanout limit of 8 holds on the clock nets too, so leaves are clustered by 8
# and the root is buffered every 100 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing on the cells' grid
# The platform's tracks miss the cells' pin grid, so tracks are remade at 0.48 um across
# and 0.42 um up on Metal1 to Metal5. Global routing derates Metal2 and Metal3 more than the
# layers above (see fastroute.tcl).
export MAKE_TRACKS = $(OVALEYE_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(OVALEYE_ROOT)/flow/fastroute.tcl

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
