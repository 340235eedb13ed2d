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

# receive clocks and their word clocks
# Each deskewed 8 GHz clock arrives at its own phase. The divide-by-16 word clock is created on
# the gate behind its counter flop. On the inverter behind the flop the tree builder crashed,
# because the flow clones a clock net's inverters before it builds the tree.
# The 5 ps of setup and 4 ps of hold uncertainty hold the 3.75 ps duty budget of the receive
# clock path.
for {set lane 0} {$lane < $lanes} {incr lane} {
    create_clock -name ck_rx$lane -period 125 -waveform {0 62.5} [get_ports "ck_rx\[$lane\]"]
    set word_pin [get_pins -of_objects [get_nets "lane\[$lane\].deser.word_clk"] -filter "direction == output"]
    create_generated_clock -name word_clk$lane -source [get_ports "ck_rx\[$lane\]"] -divide_by 16 $word_pin
    set_clock_uncertainty -setup 5 [get_clocks "ck_rx$lane word_clk$lane"]
    set_clock_uncertainty -hold 4 [get_clocks "ck_rx$lane word_clk$lane"]
}

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
# Clocks arrive from clock buffers, and other inputs from small gates.
set_driving_cell -lib_cell BUFx2_ASAP7_75t_L -pin Y [all_inputs -no_clocks]
set_driving_cell -lib_cell BUFx24_ASAP7_75t_L -pin Y [get_ports {ck_word ck_phase[*] ck_rx[*]}]
set_load 2 [all_outputs]

# slicer decisions
# The slicers change their outputs 24.8 to 49.7 ps after their clock edge (transistor lane, ff and
# ss), and the even slicer fires on the rising edge, the odd one on the falling edge.
for {set lane 0} {$lane < $lanes} {incr lane} {
    set_input_delay -clock ck_rx$lane -max 50 [get_ports "rx_even\[$lane\]"]
    set_input_delay -clock ck_rx$lane -min 24 [get_ports "rx_even\[$lane\]"]
    set_input_delay -clock ck_rx$lane -clock_fall -max 50 [get_ports "rx_odd\[$lane\]"]
    set_input_delay -clock ck_rx$lane -clock_fall -min 24 [get_ports "rx_odd\[$lane\]"]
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
# launched on phase s + 2. It must settle 20 ps before the window opens and hold 10 ps after it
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
# The duty detectors' decisions and the reset pass two-flop synchronisers. Their paths keep a
# bound of a quarter word instead of a setup check, and have no hold check.
set asynchronous [get_ports {det[*] rst_n}]
set_input_delay -clock ck_word 0 $asynchronous
set_max_delay 500 -from $asynchronous
set_false_path -hold -from $asynchronous

# word FIFO crossings
# The Gray pointers, the slip and the FIFO's words cross between each receive domain and ck_word
# through synchronisers, so these paths are bounded to a quarter word with clock latency left out,
# and have no hold check.
for {set lane 0} {$lane < $lanes} {incr lane} {
    set receive [get_clocks "ck_rx$lane word_clk$lane"]
    set_max_delay 500 -ignore_clock_latency -from $receive -to [get_clocks ck_word]
    set_max_delay 500 -ignore_clock_latency -from [get_clocks ck_word] -to $receive
    set_false_path -hold -from $receive -to [get_clocks ck_word]
    set_false_path -hold -from [get_clocks ck_word] -to $receive
}

# even half into the word register
# The hold register's groups load two to five slots before the word clock rises and hold until the
# next word, so its paths into the word register get two receive clock cycles and no hold check.
set even_hold [get_cells {lane*.deser.even_hold[*}]
set_multicycle_path 2 -setup -start -from $even_hold -to [get_clocks {word_clk*}]
set_false_path -hold -from $even_hold -to [get_clocks {word_clk*}]

# reset release outside ck_word
# The reset is released on a ck_word edge. Every phase flop's input equals its reset value until
# the toggle and the word change on the next ck_word edge, so the release may land on any phase
# edge in that word. Each receive domain waits for its own two-flop synchroniser, and its word
# clock starts at least a word later, so a receive flop may also come out of reset on any edge.
# The release is bounded to one word into the phases and half a word into the receive domains.
set reset_release [get_cells {reset_pipe[1]$_DFF_PN0_}]
set_max_delay 2000 -ignore_clock_latency -from $reset_release -to [get_clocks {ck0 ck90 ck180 ck270}]
set_false_path -hold -from $reset_release -to [get_clocks {ck0 ck90 ck180 ck270}]
for {set lane 0} {$lane < $lanes} {incr lane} {
    set_max_delay 1000 -ignore_clock_latency -from $reset_release -to [get_clocks "ck_rx$lane word_clk$lane"]
}

# words into the launches
# Each phase takes a new word only on its first launch, 750, 875, 1000 and 1125 ps after the
# ck_word edge for ck180, ck270, ck0 and ck90, and the word holds until the next edge, so the
# word register's setup counts from those edges and its hold from the edge before them.
set word_registers [get_cells {lane*.gearbox.word[*}]
foreach {clock cycles} {ck180 2 ck270 2 ck0 2 ck90 3} {
    set_multicycle_path $cycles -setup -from $word_registers -to [get_clocks $clock]
    set_multicycle_path [expr {$cycles - 1}] -hold -from $word_registers -to [get_clocks $clock]
}
