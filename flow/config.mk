export DESIGN_NAME     = phy_logic
export DESIGN_NICKNAME = solidstrobe
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(sort $(wildcard $(PROJECT_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(PROJECT_ROOT)/flow/constraint.sdc

# SYNTHESIS
# flow.sh writes this netlist with flow/synth.tcl before the flow starts. The platform's ABC area script
# mapped the same RTL to 17,236 cells, 1,477 of them buffers, against 11,553 and 8 % less area.
export SYNTH_NETLIST_FILES = $(WORK_HOME)/synth/$(DESIGN_NAME).v

# FLOORPLAN
# No timing repair at the floorplan; the netlist holds no buffers for it to remove.
export CORE_UTILIZATION   = 42
export REMOVE_ABC_BUFFERS = 1

# PLACEMENT
export GPL_TIMING_DRIVEN      = 0
export GPL_ROUTABILITY_DRIVEN = 1

# CORNERS
# Repair at both corners at once; the platform's SLOW_LIB_FILES and FAST_LIB_FILES are used.
# A hold margin of 0.05 ns puts a buffer in nearly every enabled register's own feedback loop
# (+0.037 ns at fast after the tree), so it is held at 0.02 ns.
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN  = 0.02
export SETUP_SLACK_MARGIN = 0.05

# CLOCK TREE
# Liberty's fan-out limit of 8 binds the tree too: with the platform's clustering the leaves drive up to 20.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
export MAKE_TRACKS   = $(PROJECT_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl
# DETAILED_ROUTE_ARGS stays unset. The route after the antenna repair reuses it, and with -no_pin_access
# that route aborted on the new diodes.

# FINISH
# Fillers without decaps, no metal density fill, no IR-drop analysis and no metrics at each step.
export FILL_CELLS          = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL            = 0
export PWR_NETS_VOLTAGES   =
export GND_NETS_VOLTAGES   =
export SKIP_REPORT_METRICS = 1
