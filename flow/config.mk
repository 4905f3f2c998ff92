# Sequencer on sky130hd

FLOW_DIR := $(dir $(abspath $(DESIGN_CONFIG)))
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sequencer
export PLATFORM = sky130hd
export VERILOG_FILES = $(FLOW_DIR)../rtl/sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -noabc
export SDC_FILE = $(FLOW_DIR)sequencer.sdc

# Repeatable runs
export OR_SEED = 1
export NUM_CORES = 1

# Repair at both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Keep the core loose, so the detailed router converges without its slow
# stubborn-tile passes. At 30 % it stalled on spacing violations beside pins
# at the die edge once the sequencer gained its wake-up state.
export CORE_UTILIZATION = 25

# Repair after the clock tree in a hook
# The stock repair would still see port delays that count from the ideal
# clock edge. The hook reads the SDC again, so that they count from the
# registers' mean clock arrival. SDC_FILE is unset by then.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)post_cts.tcl
export SEQUENCER_SDC = $(SDC_FILE)
