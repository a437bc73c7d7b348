# SAR logic on sky130hd, for the stock flow
# LOGIC_ROOT is the project's root, set by flow/run_flow.sh.

export DESIGN_NAME = sar_logic
export DESIGN_NICKNAME = sar_logic
export PLATFORM = sky130hd

# Same RTL as make logic
export VERILOG_FILES = $(LOGIC_ROOT)/rtl/sar_delay.sv $(LOGIC_ROOT)/rtl/sar_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(LOGIC_ROOT)/flow/sar_logic.sdc

# Keep the hand-instantiated cells as drawn in the RTL
export POST_SYNTH_TCL = $(LOGIC_ROOT)/flow/dont_touch.tcl

# Time and repair at the slow and fast corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# Clock tree
# finished also feeds back into the last arming latch, which the tree builder takes for a
# macro pin. Balancing its insertion delay against the registers crashes it (signal 11).
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -no_insertion_delay
