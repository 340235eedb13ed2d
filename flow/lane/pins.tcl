# Ports of the lane block by edge: the 2 GHz streams, the lane's ck2, its duty detector and its
# trim codes on the left edge, which faces the die's edge and the lane's analog blocks, and every
# other port on the right edge, which faces the top's register block and sequencer between the
# two columns of lanes.
set outer {}
set inner {}
foreach bterm [[ord::get_db_block] getBTerms] {
    if {[$bterm getSigType] in {POWER GROUND}} {
        continue
    }
    set name [$bterm getName]
    if {[regexp {^(tx_stream|rx_stream|dcc_code|post_code|deskew_code|trim_rise|trim_fall)\[\d+\]$|^(ck2|det)$} $name]} {
        lappend outer $name
    } else {
        lappend inner $name
    }
}
if {[llength $outer] != 44} {
    error "[llength $outer] lane ports found for the die's edge, 44 expected"
}
set_io_pin_constraint -pin_names $outer -region left:*
set_io_pin_constraint -pin_names $inner -region right:*
