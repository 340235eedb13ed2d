# Ports of the lane block by edge: the 2 GHz streams and the lane's ck2 on the left edge, which
# faces the die's edge, and every other port on the right edge, which faces the top's register
# block and sequencer between the two columns of lanes.
set outer {}
set inner {}
foreach bterm [[ord::get_db_block] getBTerms] {
    if {[$bterm getSigType] in {POWER GROUND}} {
        continue
    }
    set name [$bterm getName]
    if {[regexp {^(tx_stream|rx_stream)\[\d+\]$|^ck2$} $name]} {
        lappend outer $name
    } else {
        lappend inner $name
    }
}
if {[llength $outer] != 17} {
    error "[llength $outer] lane ports found for the die's edge, 17 expected"
}
set_io_pin_constraint -pin_names $outer -region left:*
set_io_pin_constraint -pin_names $inner -region right:*
