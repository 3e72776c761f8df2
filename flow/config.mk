# trim_search in the stock OpenROAD flow, ihp-sg13g2
export DESIGN_NAME = trim_search
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(MARIS_ROOT)/rtl/trim_search.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(MARIS_ROOT)/flow/constraint.sdc

# repair at both corners, with the platform's slow and fast Liberty
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.6

# The flow forgets SDC_FILE before the clock tree is built, so the timing
# repair after it reads the constraints under a name of our own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(MARIS_ROOT)/flow/post_cts.tcl
export MARIS_SDC = $(MARIS_ROOT)/flow/constraint.sdc

# Liberty limits fanout to 8, and the tree must respect it at every level.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid, and a lighter layer adjustment
export MAKE_TRACKS = $(MARIS_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(MARIS_ROOT)/flow/fastroute.tcl

# no decap cells among the fillers
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
