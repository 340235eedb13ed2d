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

export CORE_UTILIZATION = 45
export PLACE_DENSITY = 0.55
export HOLD_SLACK_MARGIN = 5

# The platform's own list plus the four-drive flops, whose 75 to 80 ps clock-to-output at the
# slow corner leaves no room at 8 GHz, so data flops map to the faster one-drive cells.
override export DONT_USE_CELLS = *x1p*_ASAP7* *xp*_ASAP7* SDF* ICG* DFFHQx4_ASAP7_75t_L DFFLQx4_ASAP7_75t_L

# Timing-driven global placement aborts inside the timer's required-time search on this design
# (signal 6 in every run), so placement follows wire length and routability, and timing is
# repaired after the clock tree and after global routing.
export GPL_TIMING_DRIVEN = 0

# The receive domains' 8 GHz stage cannot be closed by repair (failure notes, Controller layout),
# so repair works on the worst 5% of the failing endpoints and skips its last pass, to keep the
# flow's run time near half an hour.
export TNS_END_PERCENT = 5
export SKIP_LAST_GASP = 1
