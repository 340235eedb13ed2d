Design review
=============

The plan was reviewed twice before design work. The first review found nine faults (R1 to R9),
each of which changed the plan. The second review worked six more cases through the plan and
the specification by hand (S1 to S6). The table keeps each case, how bad it is, what was done
and which test or run covers it. A row marked *open* is not covered yet and stands in
signoff/pending.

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
     - driver bench at every corner, absorber_ratio with the peak taken either way from the settled vb2: 0.234 at ss in the fresh-clone CI run of commit a4828f2, against 0.25 (row absorber), with the joins and resets of each capacitor counted.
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
     - The checker seeds itself, then free-runs, and flags an all-zero or all-one word.
     - Not built yet: the logic is not written (open).
   * - R5
     - The swing budget ignored the resistor spread, so ss launches 208 mV and ff leaves 254 mV for the NMOS stack.
     - medium
     - Swing is budgeted at each corner's rscale and the tail stack is checked at ff.
     - driver bench: swing_mv at every corner, headroom_p_mv at ss and headroom_n_mv at ff (rows headroom_p, headroom_n). The model rows come later (open).
   * - R6
     - A deskew range that reaches one UI only if cml2cmos alone is slow leaves ff 8 ps short.
     - medium
     - Replaced by S1: the receive clock path is now designed for two UI.
     - rxclk bench at every corner: delay at code 0 and code 31 brackets the two-UI window (row rxclk_window).
   * - R7
     - A binary deskew step can glitch the clock at a carry while PRBS runs, so a good code counts errors.
     - medium
     - Training ignores errors for two words after each code write.
     - Not built yet: the logic and model are not written (open).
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
     - rxclk bench, row rxclk_window. Training across codes comes with the logic (open).
   * - S2
     - Nothing connects the controller's 500 MHz 32-bit words to the 2 Gb/s and 8 Gb/s streams, and no deserialiser is planned.
     - high
     - A 32:8 serialiser and a 2:32 deserialiser with agreed clocks and bit order are to be added to the RTL and timed in the flow.
     - Not built yet (open): the lane bench feeds streams from PWL sources and compares bits itself.
   * - S3
     - A PMOS gate driven only through a coupling capacitor drifts when data stays constant, so the off leg conducts.
     - high
     - Both gate levels are held by data-controlled switches to vb2 and to vdd, and the capacitor only speeds the edge. A disabled leg has its gates held at vdd.
     - driver bench: 20 ns of constant data, then a transition, hold_swing_mv against the normal swing.
   * - S4
     - The duty row never uses the transistor detector, so a swapped or shifted detector passes.
     - high
     - The dcc bench steps the code from duty_det's own decisions in simulation and prints the detector's polarity and trip duty.
     - dcc bench at every corner: duty_error_pct at the detector's code, det_polarity, det_trip_pct. The model's detector comes later (open).
   * - S5
     - The absorber row passes with a dead comparator, because a fixed capacitor alone gives 0.20.
     - high
     - The driver bench fails unless both capacitors join and reset at least three times each during PRBS7, and prints the ratio with toggling frozen.
     - driver bench at every corner: absorber_joins_c1, absorber_joins_c2, absorber_ratio_frozen.
   * - S6
     - The eye is budgeted at a trained post-tap code that no logic chooses.
     - medium
     - One post code is fixed for every corner until the sequencer has a post-tap step. The lane reads it from the same trim table as every other code.
     - lane bench reads benches/lane_trims.toml. A post-tap step in the sequencer comes with the logic (open).
