# Controller on the kit's stock OpenROAD flow, LVT cells, slow and fast corners
export PLATFORM = asap7
export DESIGN_NAME = ctrl_top
export DESIGN_NICKNAME = ctrl_top
export ASAP7_USE_VT = LVT

export VERILOG_FILES = $(sort $(wildcard $(LUGVANE_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(LUGVANE_ROOT)/flow/ctrl_top.sdc

# The platform defaults to its fast corner, so synthesis is pointed at the slow one.
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.50
export HOLD_SLACK_MARGIN = 5

# Global routing gives up after two rip-up passes instead of thirty. The controller routes with no
# overflow on its first pass, and a layout that needs more passes wants a look, not a wait.
export GLOBAL_ROUTE_ARGS = -congestion_iterations 2 -congestion_report_iter_step 5 -verbose
