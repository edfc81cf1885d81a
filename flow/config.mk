export DESIGN_NAME = matlo_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(MATLO_ROOT)/rtl/matlo_seq.sv
export SDC_FILE = $(MATLO_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# repair at both liberty corners, the platform's slow and fast files
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# the liberty's fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# the platform's tracks miss the cells' grid, so these follow the cells
export MAKE_TRACKS = $(MATLO_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(MATLO_ROOT)/flow/fastroute.tcl

# fill goes in after detailed routing, so decap cells are kept out of it
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# fixed router seed
export OR_SEED = 1
