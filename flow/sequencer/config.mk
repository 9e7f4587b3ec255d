# Sequencer flow settings

export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(SEQUENCER_RTL)
export SDC_FILE = $(SEQUENCER_SDC)
export SYNTH_HDL_FRONTEND = slang

# Time both corners
# The kit has no fast view at 85 C, so the cold 1.95 V view stands in. It is
# the faster of the two at that supply, which makes its hold figures the
# pessimistic ones.
LIBRARY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBRARY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBRARY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.3

# Repair after the tree from our own hook
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SEQUENCER_FLOW)/post_cts.tcl

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.55
