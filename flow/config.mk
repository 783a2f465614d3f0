# Sequencer flow settings

export DESIGN_NAME = rdo_seq
export DESIGN_NICKNAME = rdo_seq
export PLATFORM = sky130hd

# Sources
export VERILOG_FILES = $(DESIGN_DIR)/../rtl/rdo_seq.sv
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Timing corners
# Timing is repaired at both corners because the stock flow otherwise repairs the typical one alone.
export SEQ_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SEQ_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v40.lib
export FAST_LIB_FILES = $(SEQ_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Repair after the tree
# The SDC is sourced again once the tree is built, so that the port delays see the propagated clock.
export SKIP_CTS_REPAIR_TIMING = 1
export SEQ_SDC_FILE = $(SDC_FILE)
export POST_CTS_TCL = $(DESIGN_DIR)/post_cts.tcl

# Floorplan
export CORE_UTILIZATION = 25
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.45
