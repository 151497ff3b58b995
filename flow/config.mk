export DESIGN_NAME = pll_logic
export DESIGN_NICKNAME = pll_logic
export PLATFORM = ihp-sg13g2

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
RTL_DIR := $(abspath $(FLOW_DIR)/../rtl)
export VERILOG_FILES = $(addprefix $(RTL_DIR)/,pll_tdc_decode.sv pll_div_count.sv pll_divide.sv \
  pll_registers.sv pll_sequencer.sv pll_filter.sv pll_trim.sv pll_lock_detect.sv pll_logic.sv)
export VERILOG_INCLUDE_DIRS = $(RTL_DIR)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export PHEASANT_SDC = $(SDC_FILE)

# SYNTHESIS
export ABC_AREA = 1
# Yosys's own ABC pass inside synth never ended on the cascaded multipliers of the
# sequencer (over 8 CPU minutes), so only the flow's mapping pass runs ABC.
export SYNTH_ARGS = -noabc
export SYNTH_OPERATIONS_ARGS = -booth

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 45
export PLACE_DENSITY = 0.65
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# TIMING CORNERS
export CORNERS = slow fast
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.05
# The sequencer's cascaded multipliers miss the period by over 10 ns at slow, so repairing
# every violating endpoint only burns time. The worst path is always repaired.
export TNS_END_PERCENT = 5
export SKIP_LAST_GASP = 1

# CLOCK TREE
# Liberty limits fanout to 8, on the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# FILL
# The platform's decap cells are left out of the fill.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
