# Timing of one data lane, in ps and fF, with the budgets that the top leaves at its ports.
# The top times the ports again with this block's timing model in place.
current_design ctrl_lane

# word clock and the four 2 GHz phases, as at the top
create_clock -name ck_word -period 2000 -waveform {0 1000} [get_ports ck_word]
create_clock -name ck0 -period 500 -waveform {0 240} [get_ports {ck_phase[0]}]
create_clock -name ck90 -period 500 -waveform {125 365} [get_ports {ck_phase[1]}]
create_clock -name ck180 -period 500 -waveform {250 490} [get_ports {ck_phase[2]}]
create_clock -name ck270 -period 500 -waveform {375 615} [get_ports {ck_phase[3]}]
set_clock_uncertainty -setup 10 [get_clocks ck_word]
set_clock_uncertainty -setup 5 [get_clocks {ck0 ck90 ck180 ck270}]
set_clock_uncertainty -hold 2 [get_clocks {ck_word ck0 ck90 ck180 ck270}]
set_clock_latency -source 60 [get_clocks ck_word]

# this lane's receive stream clock, unrelated to the others
create_clock -name ck2 -period 500 -waveform {0 250} [get_ports ck2]
set receive [get_clocks ck2]
set_clock_uncertainty -setup 10 $receive
set_clock_uncertainty -hold 4 $receive

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
# Inputs come from the top's flops and gates through up to a few tens of micrometres of wire.
set_driving_cell -lib_cell BUFx2_ASAP7_75t_L -pin Y [all_inputs -no_clocks]
set_driving_cell -lib_cell BUFx24_ASAP7_75t_L -pin Y [get_ports {ck_word ck_phase[*] ck2}]
set_load 2 [all_outputs]

# receive streams: they leave rx_demux within 120 ps after a rising edge of ck2
set_input_delay -clock ck2 -max 120 [get_ports {rx_stream[*]}]
set_input_delay -clock ck2 -min 0 [get_ports {rx_stream[*]}]

# ports on ck_word to and from the top's register block and sequencer
# The inputs come from the top's flops (400 ps), and the outputs feed its sequencer and flags
# (800 ps left to the top), so the slip's path through the override mux, the word selection and
# the align compare to rx_aligned keeps 800 ps in the block.
set word_inputs [get_ports {pattern[*] sequencer_slip[*] prbs15 check_seed offset_start train_start
                            duty_start duty_steps_up counting}]
set_input_delay -clock ck_word -max 400 $word_inputs
set_input_delay -clock ck_word -min 50 $word_inputs
set word_outputs [get_ports {rx_aligned rx_valid rx_advance rx_overflow rx_underflow check_errors[*]
                             check_stuck offset_done[*] offset_pinned[*] offset_stalled[*]
                             duty_done duty_pinned duty_stalled train_done train_width[*] train_cut
                             tx_override rx_override}]
set_output_delay -clock ck_word -max 800 $word_outputs
set_output_delay -clock ck_word -min 0 $word_outputs

# register bus through the top's decode
# The strobes, the write data and the read select come from the bus ports through a few gates
# (1000 ps), and the read word goes through the top's OR of the lanes into its read data flop
# (700 ps left to the top), so the select's path to the read word keeps about 300 ps here.
set bus_inputs [get_ports {tx_write rx_write override_write tx_override_value rx_override_value
                           tx_word_write timing_write write_data[*] errors_clear read_select
                           read_page[*]}]
set_input_delay -clock ck_word -max 1000 $bus_inputs
set_input_delay -clock ck_word -min 100 $bus_inputs
set_output_delay -clock ck_word -max 700 [get_ports {read_word[*]}]
set_output_delay -clock ck_word -min 0 [get_ports {read_word[*]}]

# trim codes to the lane's analog blocks, settled within half a word as at the top
set codes [get_ports {dcc_code[*] post_code[*] deskew_code[*] trim_rise[*] trim_fall[*]}]
set_output_delay -clock ck_word -max 1000 $codes
set_output_delay -clock ck_word -min 0 $codes

# The duty detector's decision passes the loop's two-flop synchroniser, so its path keeps a bound
# of a quarter word and no hold check.
set_input_delay -clock ck_word 0 [get_ports det]
set_max_delay 500 -from [get_ports det]
set_false_path -hold -from [get_ports det]

# resets: rst_n from the top's ck_word release flop, each phase's from its own retiming flop
set_input_delay -clock ck_word -max 400 [get_ports rst_n]
set_input_delay -clock ck_word -min 50 [get_ports rst_n]
set phases {ck0 ck90 ck180 ck270}
for {set phase 0} {$phase < 4} {incr phase} {
    set port [get_ports "rst_phase_n\[$phase\]"]
    set_input_delay -clock [lindex $phases $phase] -max 150 $port
    set_input_delay -clock [lindex $phases $phase] -min 30 $port
}

# The seed is a constant that the top ties, different in each lane.
set_false_path -from [get_ports {seed[*]}]

# gearbox streams into the tx_mux4 windows, as at the top
for {set slot 0} {$slot < 4} {incr slot} {
    set ports [get_ports "tx_stream\[$slot\] tx_stream\[[expr {$slot + 4}]\]"]
    set opens [lindex $phases $slot]
    set closes [lindex $phases [expr {($slot + 1) % 4}]]
    set_output_delay -clock $opens -max 20 $ports
    set_output_delay -clock $closes -min -10 -add_delay $ports
}

# word FIFO crossings
# The Gray pointers and the FIFO's words cross between ck2 and ck_word through synchronisers,
# so these paths are bounded to a quarter word with clock latency left out, and have no hold check.
set_max_delay 500 -ignore_clock_latency -from $receive -to [get_clocks ck_word]
set_max_delay 500 -ignore_clock_latency -from [get_clocks ck_word] -to $receive
set_false_path -hold -from $receive -to [get_clocks ck_word]
set_false_path -hold -from [get_clocks ck_word] -to $receive

# reset release into ck2: the lane's two-flop synchroniser takes it, so only a bound of two ck2
# cycles applies
set_max_delay 1000 -ignore_clock_latency -from [get_ports rst_n] -to $receive

# words into the launches
# Each phase takes a new word only on its first launch, 625, 750, 875 and 1000 ps after the
# ck_word edge for ck90, ck180, ck270 and ck0, and the word holds until the next edge, so the
# word register's setup counts from the second phase edge after ck_word and its hold from the first.
set word_registers [get_cells {gearbox.word[*}]
set_multicycle_path 2 -setup -from $word_registers -to [get_clocks {ck0 ck90 ck180 ck270}]
set_multicycle_path 1 -hold -from $word_registers -to [get_clocks {ck0 ck90 ck180 ck270}]
