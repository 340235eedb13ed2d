# One data lane of the controller, hardened once on the kit's stock OpenROAD flow and placed
# eight times by the top (flow/config.mk), LVT cells, slow and fast corners
export PLATFORM = asap7
export DESIGN_NAME = ctrl_lane
export DESIGN_NICKNAME = ctrl_lane
export ASAP7_USE_VT = LVT

export VERILOG_FILES = $(sort $(wildcard $(LUGVANE_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(LUGVANE_ROOT)/flow/lane/ctrl_lane.sdc

# The platform defaults to its fast corner, so synthesis is pointed at the slow one.
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# A lane's cells take about 640 um2 after synthesis and 680 um2 routed, with its tie cells, hold
# buffers and clock trees, so a 46 um square holds them at about a third. A 42 um square routed
# no faster (failure notes, Flow time).
export DIE_AREA = 0 0 46 46
export CORE_AREA = 1.08 1.08 44.92 44.92
export PLACE_DENSITY = 0.50
export HOLD_SLACK_MARGIN = 5

# The block's own grid has its straps on M5 and its ring on M4 and M5, where the top's M6 grid
# lands, so its signals stay at M5 and below and the top routes over it on M6 and M7.
export PDN_TCL = $(PLATFORM_DIR)/openRoad/pdn/BLOCK_grid_strategy.tcl
export MAX_ROUTING_LAYER = M5

# The 2 GHz streams and ck2 sit on the block's left edge, which faces the die's edge, and every
# other port on its right edge, which faces the top's logic between the two columns of lanes; the
# right column is mirrored so that its edges face the same way.
export PRE_IO_PLACEMENT_TCL = $(LUGVANE_ROOT)/flow/lane/pins.tcl
export PLACE_PINS_ARGS = -exclude top:* -exclude bottom:*

# A macro has no supply pads, so no voltage drop analysis runs on it.
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =

# Global routing gives up after two rip-up passes instead of thirty, as the top's does.
export GLOBAL_ROUTE_ARGS = -congestion_iterations 2 -congestion_report_iter_step 5 -verbose

# global routing layers and their adjustment, with half of M2 kept from global routing
export FASTROUTE_TCL = $(LUGVANE_ROOT)/flow/lane/fastroute.tcl
