# Controller timing, in ps and fF
current_design ctrl_top

set lanes 8

# word clock and the four 2 GHz phases
# ck_word is ck0 divided by four outside the block, so all five clocks are related. The phases
# run at 48% duty, as on the bench.
create_clock -name ck_word -period 2000 -waveform {0 1000} [get_ports ck_word]
create_clock -name ck0 -period 500 -waveform {0 240} [get_ports {ck_phase[0]}]
create_clock -name ck90 -period 500 -waveform {125 365} [get_ports {ck_phase[1]}]
create_clock -name ck180 -period 500 -waveform {250 490} [get_ports {ck_phase[2]}]
create_clock -name ck270 -period 500 -waveform {375 615} [get_ports {ck_phase[3]}]
set_clock_uncertainty -setup 10 [get_clocks ck_word]
set_clock_uncertainty -setup 5 [get_clocks {ck0 ck90 ck180 ck270}]
set_clock_uncertainty -hold 2 [get_clocks {ck_word ck0 ck90 ck180 ck270}]

# ck_word comes from a divider on ck0 outside the block, whose flop takes about 60 ps.
set_clock_latency -source 60 [get_clocks ck_word]

# receive stream clocks
# Each lane's ck2 comes from its own rx_div at its own phase, unrelated to the other clocks.
for {set lane 0} {$lane < $lanes} {incr lane} {
    create_clock -name ck2_$lane -period 500 -waveform {0 250} [get_ports "ck2\[$lane\]"]
}
set receive [get_clocks {ck2_*}]
set_clock_uncertainty -setup 10 $receive
set_clock_uncertainty -hold 4 $receive

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
# Clocks arrive from clock buffers, and other inputs from small gates.
set_driving_cell -lib_cell BUFx2_ASAP7_75t_L -pin Y [all_inputs -no_clocks]
set_driving_cell -lib_cell BUFx24_ASAP7_75t_L -pin Y [get_ports {ck_word ck_phase[*] ck2[*]}]
set_load 2 [all_outputs]

# receive streams
# The eight streams of a lane leave rx_demux within 120 ps after a rising edge of its ck2 and hold
# until the next one, and rx_deser takes them on the falling edge.
for {set lane 0} {$lane < $lanes} {incr lane} {
    set streams {}
    for {set stream 0} {$stream < 8} {incr stream} {
        lappend streams "rx_stream\[[expr {8 * $lane + $stream}]\]"
    }
    set_input_delay -clock ck2_$lane -max 120 [get_ports $streams]
    set_input_delay -clock ck2_$lane -min 0 [get_ports $streams]
}

# register bus
set_input_delay -clock ck_word -max 800 [get_ports {reg_addr[*] reg_wdata[*] reg_write}]
set_input_delay -clock ck_word -min 100 [get_ports {reg_addr[*] reg_wdata[*] reg_write}]
set_output_delay -clock ck_word -max 800 [get_ports {reg_rdata[*] link_up cause[*] cause_lane[*] cause_slicer}]
set_output_delay -clock ck_word -min 0 [get_ports {reg_rdata[*] link_up cause[*] cause_lane[*] cause_slicer}]

# trim codes to the analog blocks
# Every code settles within half a word. Training ignores the words that follow a write.
set codes [get_ports {dcc_code[*] post_code[*] deskew_code[*] trim_rise[*] trim_fall[*] cal[*] drv_en}]
set_output_delay -clock ck_word -max 1000 $codes
set_output_delay -clock ck_word -min 0 $codes

# gearbox streams into the tx_mux4 windows
# Stream s of a lane feeds the window that opens on phase s and closes on phase s + 1, and it is
# launched on phase s + 1. It must settle 20 ps before the window opens and hold 10 ps after it
# closes, which covers the latch's own setup and hold and the route to it.
set phases {ck0 ck90 ck180 ck270}
for {set slot 0} {$slot < 4} {incr slot} {
    set ports {}
    for {set lane 0} {$lane < $lanes} {incr lane} {
        lappend ports "tx_stream\[[expr {8 * $lane + $slot}]\]" "tx_stream\[[expr {8 * $lane + $slot + 4}]\]"
    }
    set opens [lindex $phases $slot]
    set closes [lindex $phases [expr {($slot + 1) % 4}]]
    set_output_delay -clock $opens -max 20 [get_ports $ports]
    set_output_delay -clock $closes -min -10 -add_delay [get_ports $ports]
}

# asynchronous inputs
# The duty detectors' decisions and the reset pass two-flop synchronisers, and the reset's
# retiming flops take rst_n only at their asynchronous clear. Their paths keep a bound of a
# quarter word instead of a setup check, and have no hold check.
set asynchronous [get_ports {det[*] rst_n}]
set_input_delay -clock ck_word 0 $asynchronous
set_max_delay 500 -from $asynchronous
set_false_path -hold -from $asynchronous

# word FIFO crossings
# The Gray pointers and the FIFO's words cross between each ck2 and ck_word through
# synchronisers, so these paths are bounded to a quarter word with clock latency left out, and
# have no hold check.
set_max_delay 500 -ignore_clock_latency -from $receive -to [get_clocks ck_word]
set_max_delay 500 -ignore_clock_latency -from [get_clocks ck_word] -to $receive
set_false_path -hold -from $receive -to [get_clocks ck_word]
set_false_path -hold -from [get_clocks ck_word] -to $receive

# reset release into the ck2 domains
# Each ck2 domain releases its reset through its own two-flop synchroniser, so only a bound of
# two ck2 cycles applies to the release from ck_word.
set reset_release [get_cells {reset_pipe[1]$_DFF_PN0_}]
set_max_delay 1000 -ignore_clock_latency -from $reset_release -to $receive

# Paths inside a lane, among them the word register's launches on the phases, are timed in the
# lane block's own constraints (flow/lane/ctrl_lane.sdc); here the lanes are their timing models.
