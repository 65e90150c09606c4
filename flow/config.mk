export DESIGN_NAME     = phy_logic
export DESIGN_NICKNAME = solidstrobe
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(sort $(wildcard $(PROJECT_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(PROJECT_ROOT)/flow/constraint.sdc
export ABC_AREA           = 1

# FLOORPLAN
# 52 % of the core in cells after placement
export DIE_AREA           = 0 0 1140 1140
export CORE_AREA          = 17.76 18.9 1121.76 1118.88
export PLACE_DENSITY      = 0.65
export REMOVE_ABC_BUFFERS = 1

# PLACEMENT
# Wire length alone, to save run time
export GPL_TIMING_DRIVEN      = 0
export GPL_ROUTABILITY_DRIVEN = 0

# CORNERS
# Repair at both corners at once; the platform's SLOW_LIB_FILES and FAST_LIB_FILES are used.
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05

# CLOCK TREE
# Liberty's fan-out limit of 8 binds the tree's leaves too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
export MAKE_TRACKS   = $(PROJECT_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl
# Pin access is found once, during global routing: a second search in the detailed router cost 25 CPU minutes.
export DETAILED_ROUTE_ARGS = -no_pin_access -droute_end_iter 64 -drc_report_iter_step 5 -verbose 1
# Timing is repaired after placement and the clock tree; report.tcl judges it after routing.
export SKIP_INCREMENTAL_REPAIR = 1

# FINISH
# Fillers without decaps, no metal density fill, no IR-drop analysis and no metrics at each step.
export FILL_CELLS          = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL            = 0
export PWR_NETS_VOLTAGES   =
export GND_NETS_VOLTAGES   =
export SKIP_REPORT_METRICS = 1
