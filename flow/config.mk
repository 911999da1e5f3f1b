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
# The vote's last select stays a module of its own, so that synthesis cannot move the vote ahead of the narrow
# adds. The frontend names each instance's module after its path.
export SYNTH_SLANG_ARGS = --best-effort-hierarchy
SLICE_LOOPS = $(foreach slice,0 1 2 3 4 5 6 7,thocs_logic.slices[$(slice)].bit_slice.at_word.phase_loop)
export SYNTH_KEEP_MODULES = $(foreach loop,$(SLICE_LOOPS),vote_select$$$(loop).select)
# Synthesis maps against the slow corner, which the platform's typical library would hide. The platform sets
# LIB_FILES after this file is read, so the override keeps it. ABC then sizes the adders and the popcount
# itself, so the full adder cells (a carry of about 0.9 ns at ss) are not extracted first.
override export LIB_FILES = $(STANDARD_CELLS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export ADDER_MAP_FILE =
# synth's own generic ABC pass would fold the Kogge-Stone carries back into ripples before the liberty mapping
export SYNTH_ARGS = -noabc
# At ss a majority gate costs about 0.7 ns and a four-way mux over 1 ns, and ABC chains the former into ripple
# carries.
export DONT_USE_CELLS = sky130_fd_sc_hd__maj3_1 sky130_fd_sc_hd__maj3_2 sky130_fd_sc_hd__maj3_4 \
    sky130_fd_sc_hd__mux4_1 sky130_fd_sc_hd__mux4_2 sky130_fd_sc_hd__mux4_4

export CORNERS = slow fast
export SLOW_LIB_FILES = $(STANDARD_CELLS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(STANDARD_CELLS)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# The first detailed routing pass left about as many violations at 40% as at 30% (15,426 and 14,219), so density
# was not their cause. Global routing's layer capacities are set in fastroute.tcl.
export CORE_UTILIZATION = 30
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.45

# The routed design gets no second repair: on a design that misses it churned for minutes and gained nothing.
# Placement stays timing-driven, without which the clock tree's repair starts 4 ns further behind.
export SKIP_INCREMENTAL_REPAIR = 1

export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 5
export SKIP_CTS_REPAIR_TIMING = 1
export POST_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/post_grt.tcl
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# ABC takes one period as the budget of all logic. The word-rate paths have two cycles, but the enable paths
# from word_load into every word-rate flop have one, and at ss a flop's clock to Q, setup and the uncertainty
# leave about 2.5 ns of it.
export ABC_CLOCK_PERIOD_IN_PS = 2500

export OR_SEED = 1
# The flow bench holds a core token of the check for each thread while it routes (flow/run.sh). Pin access and
# detailed routing scale with the threads, but the other benches of a check need about as many cores as the build
# leaves them at four.
export NUM_CORES = 4
