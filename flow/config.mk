export DESIGN_NAME = encoder
export PLATFORM = sky130hd

export VERILOG_FILES = $(KUMLET_ROOT)/rtl/encoder.sv
export SDC_FILE = $(KUMLET_ROOT)/flow/encoder.sdc
export SYNTH_HDL_FRONTEND = slang

# The kit's full adders take over 1 ns each at the slow corner, and the count maps onto a
# chain of seven of them. Without the adder map the count is left to ABC as plain logic.
export ADDER_MAP_FILE :=

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60

# TIMING CORNERS
# The kit has no views at 1.62 V or 1.98 V, so the nearest below each end of the supply range
# are used. Note that the fast view at 1.95 V is 30 mV short of the top of the range.
KIT_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# REPORTS
export POST_FINAL_REPORT_TCL = $(KUMLET_ROOT)/flow/corner_slack.tcl

# Routing takes two thirds of the flow's time, and the flow runs last in the sign-off run,
# when most cores have finished their simulations.
export NUM_CORES = 4
