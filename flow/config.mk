FLOW_DESIGN_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
KIT_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = pixel_sequencer
export DESIGN_NICKNAME = pixel_sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(abspath $(FLOW_DESIGN_DIR)/../rtl/pixel_sequencer.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DESIGN_DIR)pixel_sequencer.sdc
# The flow would read the SDC period as 100 ps, so ABC gets it here.
export ABC_CLOCK_PERIOD_IN_PS = 100000

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.5

# Port delays count from the built tree, so the repair waits until the SDC is read again after CTS.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DESIGN_DIR)post_cts.tcl
export SEQUENCER_SDC = $(SDC_FILE)
