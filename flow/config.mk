FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
STANDARD_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = thocs_logic
export DESIGN_NICKNAME = thocs_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(sort $(wildcard $(FLOW_DIR)/../rtl/*.sv))
export SDC_FILE = $(FLOW_DIR)/thocs_logic.sdc
# the flow unsets SDC_FILE before the clock tree hook runs, so the hook reads the constraints under this name
export THOCS_SDC = $(SDC_FILE)

export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -noabc

export CORNERS = slow fast
export SLOW_LIB_FILES = $(STANDARD_CELLS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(STANDARD_CELLS)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.55

export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 5
export SKIP_CTS_REPAIR_TIMING = 1
# one antenna repair after detailed routing, not the flow's five: each repeats pin access and routing (about
# 11 minutes on 4 threads), and the violations that remain are printed as a figure
export MAX_REPAIR_ANTENNAS_ITER_DRT = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

export ABC_CLOCK_PERIOD_IN_PS = 4000

export OR_SEED = 1
# the flow runs beside the other benches of a check, which it outlasts
export NUM_CORES = 4
