export DESIGN_NAME     = apprel_ctrl
export DESIGN_NICKNAME = apprel_ctrl
export PLATFORM        = ihp-sg13g2

FLOW_SOURCE := $(abspath $(dir $(DESIGN_CONFIG)))
REPO_ROOT   := $(abspath $(FLOW_SOURCE)/..)

# RTL
# The file list is read when the flow runs, so a module added to rtl/ is picked up.
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES     ?= $(sort $(wildcard $(REPO_ROOT)/rtl/*.sv))
export SDC_FILE           = $(FLOW_SOURCE)/constraints.sdc
export SYNTH_ARGS         = -noabc

# CORNERS
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.10

# FLOORPLAN
# About 35,000 um2 of cells fill 60 % of the core, inside the 20 um margin that the kit's power ring needs.
export DIE_AREA        = 0 0 280 280
export CORE_AREA       = 20 20 260 260
export PLACE_DENSITY   = 0.65
export MAKE_TRACKS     = $(FLOW_SOURCE)/make_tracks.tcl
export FASTROUTE_TCL   = $(FLOW_SOURCE)/fastroute.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 holds on the tree too. The tree builder picks buf_16 at the leaves
# unless told otherwise, which costs 0.9 mW at 100 MHz for slack that this logic does not need.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_BUF_LIST     = sg13g2_buf_2 sg13g2_buf_4

# FILL
# Decap cells break rule M1.b once the router has run, so only fill cells are placed.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL   = 1
