export DESIGN_NAME = mira_cal
export DESIGN_NICKNAME = mira_cal
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(MIRA_ROOT)/rtl/mira_cal.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(MIRA_ROOT)/flow/mira_cal.sdc

# the post-tree hook rereads the constraints, and SDC_FILE is unset by then
export MIRA_SDC = $(SDC_FILE)

# repair both library corners, not only the typical one
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# small die around the ring
export CORE_UTILIZATION = 35
export CORE_MARGIN = 17.5
export PLACE_DENSITY = 0.6

# the liberty fanout limit of 8 also binds the clock tree, so a buffer stands at
# every level of the tree rather than the root driving all sixteen clusters
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 20

# port budgets follow the built tree, so timing is repaired after it
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(MIRA_ROOT)/flow/post_cts.tcl

# routing tracks on the cells' own grid
export MAKE_TRACKS = $(MIRA_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(MIRA_ROOT)/flow/fastroute.tcl

# decap cells left out of the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export IO_CONSTRAINTS = $(MIRA_ROOT)/flow/io.tcl
