# Stimulus generator on sg13g2_stdcell

export DESIGN_NAME     = stimgen
export DESIGN_NICKNAME = stimgen
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(KOWSIG_ROOT)/rtl/stimgen.sv
export SDC_FILE           = $(KOWSIG_ROOT)/flow/stimgen.sdc
export SYNTH_HDL_FRONTEND = slang

# Repair and time at both library corners, not the typical one alone
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# The Liberty fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing tracks on the cells' grid, with a layer adjustment of 0.3
export MAKE_TRACKS   = $(KOWSIG_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(KOWSIG_ROOT)/flow/fastroute.tcl

# Plain fillers, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Synthesis targets the real period, because the flow's own guess reads no
# period from this SDC
export ABC_CLOCK_PERIOD_IN_PS = 390625
export ABC_AREA               = 1

# Report each corner on its own after the final report
export POST_FINAL_REPORT_TCL = $(KOWSIG_ROOT)/flow/corners.tcl
