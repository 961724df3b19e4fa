# ORFS design configuration of the sequencer (rtl/sequencer.sv) on IHP SG13G2, sg13g2_stdcell.
# tools/seqflow.py runs the kit's stock flow with it: make --file=$FLOW_HOME/Makefile from a work
# folder under $SIGNOFF_DIR, DESIGN_CONFIG=<this file>, WORK_HOME=<that folder>, NUM_CORES=2.
SEQ_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME     = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES       = $(abspath $(SEQ_FLOW_DIR)/../rtl/sequencer.sv)
export SYNTH_HDL_FRONTEND  = slang
export SDC_FILE            = $(SEQ_FLOW_DIR)/constraint.sdc

# 28 flops and 163 other cells after synthesis (2968 um2): a small core, wide enough for the 19
# pins on its edges
export CORE_UTILIZATION = 25
export PLACE_DENSITY    = 0.60

# the stock flow repairs one corner unless it has both (signoff help closing)
export CORNERS = slow fast

# the platform's tracks miss the cells' grid: 0.48 um in x and 0.42 um in y on Metal1 to Metal5,
# and a global-routing layer adjustment of 0.3
export MAKE_TRACKS   = $(SEQ_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(SEQ_FLOW_DIR)/fastroute.tcl

# Liberty's fanout limit of 8 binds the clock tree: at most 8 sinks a leaf, buffers every 100 um
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# hold is repaired to 0.1 ns beyond zero at both corners
export HOLD_SLACK_MARGIN = 0.1

# no decap cells among the fillers
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
