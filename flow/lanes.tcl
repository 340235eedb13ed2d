# Places the eight lane blocks: lanes 0 to 3 up the left side, with their streams facing the die's
# left edge and their other ports the logic in the middle, and lanes 4 to 7 up the right side,
# mirrored. The block is 46 um square, 4.22 um apart in a column for the halos and the rails,
# and the middle is 20 um wide.
set placed 0
foreach inst [[ord::get_db_block] getInsts] {
    if {[[$inst getMaster] getName] ne "ctrl_lane"} {
        continue
    }
    if {![regexp {lane\\?\[(\d+)\\?\]} [$inst getName] -> lane]} {
        error "lane block [$inst getName] has no lane number"
    }
    set row [expr {$lane % 4}]
    set y [expr {6.48 + 50.22 * $row}]
    if {$lane < 4} {
        place_macro -macro_name [$inst getName] -location [list 6.48 $y] -orientation R0
    } else {
        place_macro -macro_name [$inst getName] -location [list 72.502 $y] -orientation MY
    }
    incr placed
}
if {$placed != 8} {
    error "$placed lane blocks placed, 8 expected"
}
