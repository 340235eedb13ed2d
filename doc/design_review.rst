Design review
=============

The plan was reviewed twice before design work. The first review found nine faults (R1 to R9),
each of which changed the plan. The second review worked six more cases through the plan and
the specification by hand (S1 to S6). After the first transistor lane, the clocking, logic and
model parts of the plan were reviewed once more (L1 to L5). When the controller first went
through the flow, its timing plan was given with the specification to one more reviewer who had
no part in it (T1 to T7). The flow then showed that the receive first stage belongs in
transistors, and the plan's move onto the 2 GHz receive streams and its CI budget were reviewed
in the same way (M1 to M4). A later reading of the datasheet against the netlists gave D1. Each
table keeps each case, how bad it is, what was done and which test or run covers it. A row marked
*open* is not covered yet and stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Absorber capacitors discharged to ground pull vb2 down at every join, about 190 mV at ss with C = 3Cn.
     - high
     - The idle capacitor is reset to vb2_rep, a replica of vb2 from drv_bias, never to ground. Each capacitor is 250 fF, over three times vb2's own capacitance.
     - driver bench at every corner, absorber_ratio with the peak taken either way from the settled vb2: 0.174 at ss in the fresh-clone CI run of commit eef7d54, against 0.25 (row absorber), with the joins and resets of each capacitor counted. The same bench compares the toggling absorber with one capacitor frozen on vb2 (row absorber_toggling, open at ss).
   * - R2
     - A post mux with swapped clocks or inputs sends the next bit instead of the previous one on every other slot.
     - high
     - The post tx_mux2 runs on the main clock, fed from the tx_mux4 complementary outputs, with the odd stream held by one kit latch on ckb. Its q is the previous bit inverted.
     - mux bench at every corner: post output against the main output inverted and one UI late, bit for bit over 128 bits (rows mux_main, mux_post).
   * - R3
     - Offset calibration with a short across rx_term fights the running driver and leaves 21.7 mV at the slicer.
     - high
     - cal opens series pass gates inside sa_slicer and ties both inner inputs to rx_term's centre tap. The first run with the real driver on the line exposed a memory in the slicer's output latch, which made calibration land wherever it let go. The output latch was rebuilt.
     - slicer_cal bench with the real driver running on the line: residual at the inner inputs, trim codes idle and driven, and decisions on a 10 mV input afterwards (rows cal_residual, cal_sense).
   * - R4
     - A self-synchronising PRBS checker counts no errors on an all-zero word from a dead clock lane.
     - medium
     - prbs_chk seeds itself from received bits, then free-runs, so a stuck lane counts half its bits wrong, and an all-zero or all-one word is a loss of lock (cause 9).
     - logic bench cases dead_clock_lane (cause 2, clock lane) and stuck_slicer (cause 9 on the stuck lane, after link up), and the Icarus unit bench of prbs_chk.
   * - R5
     - The swing budget ignored the resistor spread, so ss launches 208 mV and ff leaves 254 mV for the NMOS stack.
     - medium
     - Swing is budgeted at each corner's rscale and the tail stack is checked at ff. The model scales its terminations by rscale and its pads by cscale, and takes the swing from the driver at the same corner.
     - drvlevels bench: swing_mv, headroom_p_mv and headroom_n_mv at every corner (rows headroom_p and headroom_n, tightest at ss and ff). lane bench at every corner: model_height_err_pct and model_width_err_pct (rows model_height, model_width), and ami_height_err_pct and ami_width_err_pct from the AMI library driven by the IBIS file at the same corner (rows ami_height, ami_width).
   * - R6
     - A deskew range that reaches one UI only if cml2cmos alone is slow leaves ff 8 ps short.
     - medium
     - Replaced by S1: the receive clock path is now designed for two UI.
     - Replaced again by L1. rxclk bench at every corner (row rxclk_window).
   * - R7
     - A binary deskew step can glitch the clock at a carry while PRBS runs, so a good code counts errors.
     - medium
     - Training ignores errors after each code write for the word FIFO's latency plus one word (10 words in all, see L3), and the model glitches the sampling instant by up to 30 ps for 16 bits after every write that crosses a carry.
     - logic bench case deskew_centre: with a glitch at every carry, training centres in the lane's own window.
   * - R8
     - A 4:1 window built from the overlap of two 45% phases leaves the 2:1 capture under 19 ps either side.
     - medium
     - Each tx_mux4 window opens and closes on rising edges of adjacent phases, and the phases run at 48% duty.
     - mux bench: retiming margin of main and post captures, at least 25 ps at ss (rows retime_main, retime_post).
   * - R9
     - The CI estimate counted two transistor lanes a corner and left out faults and the driver bench.
     - medium
     - One transistor lane a corner feeds every lane row.
     - CI wall time recorded in the README.
   * - S1
     - The planned deskew (fixed part under 44 ps, range over 40 ps at tt) can't show a whole passing window at ss or ff, so training is flagged and mis-centred.
     - high
     - A one-UI path needs a fixed part under 32 ps, and cml2cmos alone takes 28.5 ps, so the path targets two UI (125 ps): seven switched-load sections give 84.6 to 160.8 ps at tt, 101.4 to 180.8 ps at ss and 76.4 to 149.7 ps at ff.
     - Replaced by L1. Training across the codes is the logic bench's deskew_centre and deskew_cut_off cases.
   * - S2
     - Nothing connects the controller's 500 MHz 32-bit words to the 2 Gb/s and 8 Gb/s streams, and no deserialiser is planned.
     - high
     - tx_gearbox turns each 32-bit word into eight 2 Gb/s streams in the plan's bit order, and rx_deser shifts the two 8 Gb/s slicer outputs into a word with a 5-bit slip and an eight-entry word FIFO. The flow's timing comes with the flow (open).
     - logic bench case word_order: words to streams and back in bit order, with alignment by slip on every lane; Icarus loopback bench over 64 receive phases.
   * - S3
     - A PMOS gate driven only through a coupling capacitor drifts when data stays constant, so the off leg conducts.
     - high
     - Both gate levels are held by data-controlled switches to vb2 and to vdd, and the capacitor only speeds the edge. A disabled leg has its gates held at vdd.
     - drvlevels bench: 20 ns of constant data, then a transition, hold_swing_mv against the normal swing.
   * - S4
     - The duty row never uses the transistor detector, so a swapped or shifted detector passes.
     - high
     - The dcc bench steps the code from duty_det's own decisions in simulation and prints the detector's polarity and trip duty.
     - dcc bench at every corner: duty_error_pct at the detector's code, det_polarity, det_trip_pct. The model's detector takes the trip and polarity from the same corner's characterisation, and the logic bench's duty_loop case closes the loop on it, with cases for an inverted detector and a wrong step direction.
   * - S5
     - The absorber row passes with a dead comparator, because a fixed capacitor alone gives 0.20.
     - high
     - The driver bench fails unless both capacitors join and reset at least three times each during PRBS7, and prints the ratio with toggling frozen.
     - driver bench at every corner: absorber_joins_c1, absorber_joins_c2, absorber_ratio_frozen.
   * - S6
     - The eye is budgeted at a trained post-tap code that no logic chooses.
     - medium
     - post_train runs the deskew sweep at each post code and keeps the widest passing window, ties to the lower code. The lane bench runs on the code that the controller chose on the model at the same corner.
     - logic bench case post_choice, against a noise-free model sweep of every post code; lane bench at every corner on the trained code.
   * - L1
     - The first deskew's codes span 101 to 181 ps at ss and 76 to 150 ps at ff, so the transistor eye's window reaches a code end at both corners, and a neighbouring eye passes at the other end of a range wider than one UI.
     - high
     - A six-bit deskew of five RC sections with cross-coupled drivers spans 72 to 167 ps at tt, 83 to 172 ps at ss and 68 to 164 ps at ff (CI 0c0b8a6), in steps under 3 ps. Training re-seeds the checker after each write, centres in the longest contiguous passing run and flags only a run cut off by a code end. The carry into code 48 at ss, flat before, now rises by 0.085 ps (row rxclk_monotonic).
     - rxclk bench at every corner: the range holds 93.75 to 156.25 ps (row rxclk_window), the largest step (row rxclk_step), the smallest step (row rxclk_monotonic). Logic bench cases deskew_centre (neighbouring eye at code 63, trained instant within 2 ps of the centre) and deskew_cut_off (cause 4). Lane bench at every corner: sample_margin_early_ps and sample_margin_late_ps at the trained code.
   * - L2
     - A model eye with noise and jitter reads about 35% narrow against a silent transistor eye at ss, so the agreement rows fail on a correct model.
     - high
     - The compared eye is taken without noise or jitter over the transistor lane's PRBS7 pattern, settling and eye measurement (one function serves both). Noise and jitter stay in training and the error-ratio estimate.
     - lane bench rows model_height and model_width at every corner; model bench ber_log10 printed with noise_mv_rms and jitter_ps_rms beside it.
   * - L3
     - A four-entry word FIFO overflows at some arrival phases, and a code write reaches the checker about five words later, beyond the two ignored, so a carry glitch splits the window.
     - high
     - Eight entries with Gray pointers, a reader starting at half depth, a writer that never stalls and sets a sticky overflow flag (cause 8), and an ignore interval of 10 words after each write, from a measured latency of 4.4 to 6.2 words.
     - logic bench case arrival_phase: 16 arrival phases over one word, no overflow and no word lost; case deskew_centre with a glitch at every carry.
   * - L4
     - Gearbox streams all registered on ck0 change inside the window that ck0 opens, so one slot in four sends the previous bit, and PWL streams in the lane bench hide it.
     - high
     - tx_gearbox launches each stream on the phase that rises half a period after its window opens. The lane and mux benches launch their streams through the kit's DFFHQNx1_ASAP7_75t_L on those phases.
     - mux bench at every corner (0 errors, stream_setup_ps about 190 ps at ss) and lane bench at every corner with the flops; the logic bench counts any stream change off its launch phase. Timing in the flow comes with the flow (open).
   * - L5
     - A dead clock lane passes the bias wait and duty loops, then offset calibration walks every trim to an end and blames all sixteen slicers.
     - medium
     - ctrl_seq checks that each lane's FIFO write pointer advances once a word before offset calibration, with cause 2, and names the clock lane when every lane is dead.
     - logic bench case dead_clock_lane: cause 2 on the clock lane (lane 8).

Review of the controller's timing plan
--------------------------------------

The reviewer worked by reading the RTL, the constraints and the flow's stage reports, with delays
interpolated from the kit's slow and fast Liberty tables and the 5% derate. The deserialiser under
review had its even half's hold register selected by a one-hot ring (third design in the failure
notes under Controller layout), and the gearbox took its toggle from ck270. T1 to T5 were closed
by the move onto the 2 GHz receive streams, which the next review covers.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - T1
     - The word clock reaches the word register about 344 ps after the receive clock's port edge at the slow corner, behind the counter flop, its gate and its tree, and the next falling-edge shift arrives at about 328 ps, so the odd bits are taken one shift late. RTL simulation gives the word clock no delay and passes. The flow's two-corner session also mixes the generated clock's latency across corners by about 163 ps.
     - high
     - Closed by moving the 8 GHz stage into transistors. rx_div makes ck2, and the two rx_demux hand the logic eight 2 Gb/s streams, which rx_deser captures on the falling edge of ck2. No clock is generated inside the logic, so no word clock trails a receive edge. rx_div and rx_demux are not built yet.
     - flow bench, setup_slack_ps and hold_slack_ps judged one corner at a time (rows setup_slack and hold_slack: 35.24 ps and 9.87 ps in CI 3a27871, worst of the lane block and the top).
   * - T2
     - The ring flop's select reaches the hold flop through a buffer, an inverter and two gates, 44 to 58 ps short at the slow corner.
     - high
     - Closed with T1. The ring and its select are gone, and the ck2 domain runs at 2 GHz with a 2-bit slot count and a FIFO write enable.
     - flow bench, setup_slack_ps and hold_slack_ps (rows setup_slack and hold_slack: 35.24 ps and 9.87 ps in CI 3a27871, worst of the lane block and the top).
   * - T3
     - A runt receive clock edge, as at a deskew carry, can leave the one-hot ring with two tokens or none, and only the reset clears it.
     - medium
     - Closed with T1. There is no ring any more, and the 2-bit slot count that replaced it has no illegal state, so a runt edge can't leave it stuck.
     - flow bench, setup_slack_ps and hold_slack_ps (rows setup_slack and hold_slack: 35.24 ps and 9.87 ps in CI 3a27871, worst of the lane block and the top).
   * - T4
     - Nothing checks the minimum pulse width at 8 GHz. The low phase at the falling-edge flops was estimated at about 48 ps against 41 ps needed.
     - medium
     - Closed by the move onto the 2 GHz streams. No flop in the logic runs above 2 GHz any more, so the 8 GHz pulse width no longer arises. Note that the timer's pulse-width report still leaves out every clock that an exception starts from, which includes each ck2 through the FIFO crossings' bounds, and it was not used on this design.
     - not covered
   * - T5
     - The gearbox streams miss their 20 ps setup before the tx_mux4 window by 9 to 17 ps after the clock tree, because the phase trees delay the launch flops by about 110 ps.
     - medium
     - The gearbox now launches each stream on the phase that closes its tx_mux4 window (ck90 for d0 and d4, ck180 for d1 and d5, ck270 for d2 and d6, ck0 for d3 and d7), so the change lands inside the 375 ps when the window is shut even with the phase tree's latency. The clock ports are driven by a clock buffer in the constraints.
     - flow bench, setup_slack_ps through the window's output delays (20 ps of setup before it opens, 10 ps of hold after it closes). The lane and mux benches still launch each stream from a kit flop on phase s + 2 with no tree, so the tx_mux4's hold against the gearbox's earliest change is not simulated in transistors (signoff/pending, review:tx_stream_launch).
   * - T6
     - ck_word is ck0 divided by four outside the block, and its divider's delay of about 60 ps is not in the constraints, which takes it from the 375 ps toggle hop.
     - low
     - ck_word now carries 60 ps of source latency.
     - flow bench, setup_slack_ps
   * - T7
     - The hold uncertainty of the receive clocks (2 ps) is below the 3.75 ps duty budget on the half-cycle path from the falling edge.
     - low
     - The receive clocks' hold uncertainty is now 4 ps.
     - flow bench, hold_slack_ps

Review of the receive demux and the CI budget
---------------------------------------------

The controller went through the stock flow and missed setup by 75 ps and hold by 172 ps at the
slow corner, in the receive deserialiser's 8 GHz stage and its generated word clock. The plan
therefore moved the receive first stage into transistors (rx_div and two rx_demux), so that the
logic captures eight 2 Gb/s streams on the falling edge of their 2 GHz clock, and it set a CI
budget. This change was given with the specification to one more reviewer who had no part in
it, who worked by reading, hand calculation and the kit's LVT Liberty. Each finding was checked
against the plan and the last CI run's figures, and the plan was fixed. No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - M1
     - The 45-minute CI budget could not hold. The benches took about 215 CPU minutes and the flow 67 minutes of wall time, and the layout fault reruns the whole flow, so CI needs at least 430 CPU minutes, over 53 minutes on 8 cores even with perfect packing.
     - high
     - The budget is about 300 CPU minutes: the flow about 20 minutes on four threads, the benches about 150 CPU minutes, faults that rerun only short benches, and the long benches first in the configuration. No bench takes results from another.
     - CI 20e19fa: 46.8 minutes of wall time on 8 cores (open against 45, signoff/pending budget:ci_minutes), 286 CPU minutes, the benches about 143 CPU minutes, the flow bench 118.7, the fault reruns 21.6 with the layout fault stopping at the lane block, each bench's and fault's minutes in the README's Simulation cost table; doc/reference.rst (make reference) holds every cut bench's figures at tt and ss against commit af91f6d.
   * - M2
     - A two-flop reset synchroniser in each related transmit domain lets ck0 leave reset one 2 GHz cycle apart from the other phases when reset moves by 20 ps. The two streams launched on ck0 then carry bits eight places away from the other six, and the serial pattern is not PRBS at any slip. A bench with one fixed reset instant can land on either outcome.
     - high
     - Reset is released once in ck_word and carried into the phase domains through one retiming flop a hop (ck_word to ck0, ck0 to ck180 and ck270, ck180 to ck90) on timed paths of at least 250 ps, and each domain's reset comes from one more flop behind its hop. Only each lane's ck2, which is unrelated, gets a synchroniser of its own, because the slip absorbs where it starts.
     - logic bench case reset_instant: 32 reset instants across one word, the serial stream rebuilt from the gearbox outputs and checked bit for bit, with the same word boundary every time. A copy of the RTL with its own synchroniser on ck0 failed it at 24 of the 32 instants.
   * - M3
     - The deskew range has about 3.8 ps to spare at ss (CI 31db81d), and rx_div and the two rx_demux add at least 1 fF to each receive clock net, about 5 ps at the slow corner. Code 0 then moves past 93.75 ps, the passing run reaches code 0, and training flags ss as cut off. The crossed passive corners already miss by 1.7 and 2.4 ps.
     - medium
     - The code range holds 93.75 to 156.25 ps with at least 8 ps to spare at each end at every corner, with the receive clock loaded as in the lane. rx_div takes ck and ckb through a 1-fin and 2-fin buffer, so each deskew output carries 2 gate fins of it instead of 12, cml2cmos is larger (10, 10 and 15 fins, 32.1 ps at ss against 38.9), every switched capacitor of the deskew is 3% larger, and bits 4 and 5 take one switch fin more in its first section (failure notes, Deskew range with the divider's load).
     - CI 0c0b8a6, rxclk bench with both slicers, rx_div, both rx_demux and the logic's input gates on the receive clock: rxclk_window 10.52, 10.49 and 8.141 ps at tt, ss and ff, the largest step 2.475, 2.865 and 2.813 ps, and the smallest 0.611, 0.085 and 0.653 ps. The crossed corners were not run again (signoff/pending, crossed rows), so the fix's last part is not covered yet.
   * - M4
     - The receive clock check runs once, so a clock lane that stops during offset calibration leaves the FIFO replaying old words or empty, and the cause names offset calibration, deskew training or the PRBS check instead of the clock lane.
     - low
     - A receive clock watchdog on ck_word from offset calibration to link up. A lane whose synchronised write pointer has not moved for four words, or whose FIFO underflowed, ends the bring-up with cause 2, ahead of every other cause, and cause_lane is 8 when every lane has lost its clock. The FIFO reader sets a sticky underflow flag.
     - logic bench cases clock_stop_offset, clock_stop_training, clock_stop_alignment, clock_stop_prbs_check and clock_stop_link_up (forwarded clock stopped in steps 4 to 8, cause 2 on lane 8 within 8 words of the stop) and lane_clock_stop (only lane 5's ck2 stops, cause 2 on lane 5).

Review of the datasheet against the netlists
--------------------------------------------

The datasheet was read against the netlists and the benches.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - D1
     - The datasheet left cki's phase against ck0 open, called en a driver enable, and gave the untrimmed slicer offset and the absorber's join without their conditions.
     - medium
     - Each statement gives its condition.
     - lane bench (cki phase), none for the rest
