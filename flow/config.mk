FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = spanull_sequencer
export PLATFORM    = sky130hd

export VERILOG_FILES      = $(abspath $(FLOW_DIR)/../rtl/spanull_sequencer.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# abc's target in ps, which the flow would otherwise parse out of the SDC's text
export ABC_CLOCK_PERIOD_IN_PS = 10000000

# timing corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# port budgets count from the built tree, so the SDC is read again after CTS
# and timing is repaired there; the flow has erased SDC_FILE by then
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/run.tcl
export SEQUENCER_SDC          = $(SDC_FILE)

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# run length
export NUM_CORES = 2
export DETAILED_ROUTE_END_ITERATION = 20
