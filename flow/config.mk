# Controller on the kit's stock OpenROAD flow, LVT cells, slow and fast corners. The eight data
# lanes are one block (flow/lane/config.mk), hardened first and placed here eight times.
export PLATFORM = asap7
export DESIGN_NAME = ctrl_top
export DESIGN_NICKNAME = ctrl_top
export ASAP7_USE_VT = LVT

export VERILOG_FILES = $(sort $(wildcard $(LUGVANE_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(LUGVANE_ROOT)/flow/ctrl_top.sdc

# the lane block's abstract: its outline and pins, and its timing model at each corner
LANE_RESULTS = $(WORK_HOME)/results/asap7/ctrl_lane/base
export ADDITIONAL_LEFS = $(LANE_RESULTS)/ctrl_lane.lef
export ADDITIONAL_LIBS = $(LANE_RESULTS)/ctrl_lane_slow.lib
export ADDITIONAL_GDS = $(LANE_RESULTS)/6_final.gds

# The platform defaults to its fast corner, so synthesis is pointed at the slow one.
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES) $(LANE_RESULTS)/ctrl_lane_slow.lib
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES) $(LANE_RESULTS)/ctrl_lane_fast.lib

# Two columns of four lanes at the die's sides, and the register block, the sequencer and the
# clock lane's duty loop in a 20 um column between them. Detailed routing works through every
# standard cell row and its supply vias whether cells sit there or not, so the column is no
# wider than its logic and the lanes' crossing nets need.
export DIE_AREA = 0 0 126 210
export CORE_AREA = 2.16 2.16 123.822 207.36
export MACRO_PLACEMENT_TCL = $(LUGVANE_ROOT)/flow/lanes.tcl
export MACRO_PLACE_HALO = 2 2
export PLACE_DENSITY = 0.50
export HOLD_SLACK_MARGIN = 5

# The top's grid lands on the lanes' M5 straps with its own on M6.
export PDN_TCL = $(PLATFORM_DIR)/openRoad/pdn/BLOCKS_grid_strategy.tcl

# Global routing gives up after two rip-up passes instead of thirty. The controller routes with no
# overflow on its first pass, and a layout that needs more passes wants a look, not a wait.
export GLOBAL_ROUTE_ARGS = -congestion_iterations 2 -congestion_report_iter_step 5 -verbose
