export DESIGN_NAME = calibration
export DESIGN_NICKNAME = calibration
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(KAPMOD_ROOT)/rtl/calibration.sv
export SDC_FILE = $(KAPMOD_ROOT)/flow/calibration.sdc
export SYNTH_HDL_FRONTEND = slang

# repair at both ends, with a little hold margin over the derated check
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6

# the Liberty fanout limit of 8 binds the clock tree as well
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cell grid, and a lighter layer adjustment than the platform's
export MAKE_TRACKS = $(KAPMOD_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(KAPMOD_ROOT)/flow/fastroute.tcl

# no decap cells among the fillers
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
