# Timing of the routed lane block or top with one library corner loaded (the top's with the lane
# block's timing model of that corner)
# The flow's own session holds both corners, and a generated clock's latency then mixes them, so
# each corner is judged in a session of its own.
foreach lib $::env(REPORT_LIBS) {
    read_liberty $lib
}
# The routed design is timed with its extracted parasitics. Where the flow stopped in global
# routing, the clock tree step's layout is timed with placement parasitics instead.
set stage $::env(REPORT_STAGE)
read_db $::env(RESULTS_DIR)/$stage.odb
read_sdc $::env(RESULTS_DIR)/$stage.sdc
if {$stage eq "6_final"} {
    read_spef $::env(RESULTS_DIR)/6_final.spef
} else {
    source $::env(PLATFORM_DIR)/setRC.tcl
    estimate_parasitics -placement
}
set_propagated_clock [all_clocks]

# clocks as read
puts "clocks [llength [all_clocks]]"
report_clock_properties

# worst paths
report_worst_slack -max -digits 2
report_worst_slack -min -digits 2
report_tns -digits 2
report_checks -path_delay max -format full_clock_expanded -digits 2
report_checks -path_delay min -format full_clock_expanded -digits 2

# receive stream domains: the lane's ck2, or every lane's at the top
set receive [get_clocks $::env(RECEIVE_CLOCKS)]
puts "receive clock paths"
report_checks -path_delay max -from $receive -to $receive -format full_clock_expanded -digits 2

# size
set block [ord::get_db_block]
set die [$block getDieArea]
set dbu [$block getDefUnits]
puts "die area [expr {double([$die dx]) * [$die dy] / $dbu / $dbu}]"
set cells 0
foreach inst [$block getInsts] {
    if {![[$inst getMaster] isFiller] && [[$inst getMaster] getType] ne "CORE_WELLTAP"} {
        incr cells
    }
}
puts "cells $cells"
