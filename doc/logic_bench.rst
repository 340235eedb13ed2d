Logic bench
===========

The logic bench runs the controller RTL (ctrl_top) under Verilator, with its assertions on, and
closes every loop through the C++ lane model. Eight ``lugvane::Lane`` objects stand for the data
lanes and a ninth for the clock lane, of which only the corrector code and the duty detector are
used. The bench turns the controller's streams into serial bits in the plan's order and passes
each bit through ``Lane::step``. On the receive side it stands in for rx_div and the two rx_demux,
so each lane's decisions come back as eight 2 Gb/s streams (``rx_stream``) with their own 2 GHz
clock (``ck2``).

``make logic`` builds ``build/logic/ctrl_bench`` once, together with the Icarus reset image and the
bench's own known-answer test. No bench builds anything.

Timing
------

We step time in eighths of a UI (7.8125 ps), so one ck_word cycle is 256 ticks. The clocks are
laid on that grid as follows.

.. list-table::
   :header-rows: 1

   * - Clock
     - Edges
   * - ck_word
     - rises at tick 0 of every word, falls at tick 128
   * - ck_phase[k]
     - rises at tick 16k of every 64, high for 32 ticks
   * - receive clock (all lanes)
     - slicer edge e comes at tick R + 8e, where R is the receive phase (at least one UI), and
       even edges are rising
   * - ck2[l]
     - rises on slicer edge 8k + 2p, where p is lane l's divider start phase (0 to 3), high for
       32 ticks

Window j of tx_mux4 opens on phase j mod 4 at tick 16j and carries serial bit 2j from stream
d(j mod 4) and bit 2j+1 from d(4 + j mod 4). Each stream flop launches on the phase that closes
its window (ck90 for d0 and d4, ck180 for d1 and d5, ck270 for d2 and d6, ck0 for d3 and d7). A
stream bit that changes on any other edge is counted, so a gearbox that launches on the wrong
phase fails every case.

Serial bit n enters the model at tick 8n, and its decision comes back four bits later. Slicer
edge e decides bit e − 4 − skew. Eight ticks (62.5 ps) after each rising edge of ck2, all eight
streams of the lane change together and carry the decisions of the eight slicer edges before
that ck2 edge, stream s the one of edge 2(s mod 4) + floor(s/4) of the eight. The start phase
moves the group boundary by two bits a step, as the divider does in silicon. The controller
takes the streams on the falling edge of ck2, 32 ticks after they change. ``set_clock_dead``
stops every ck2 where it stands and holds the streams, and ``set_lane_clock_dead`` does that
for one lane.

Codes, ``cal`` and ``det`` pass between the controller and the models after every evaluation.
While ``drv_en`` is low the models are held in ``cal``. The lane's drivers run with en low, but
``drv_en`` is low only in reset and for one cycle after reset or a restart, when the sequencer
reads no slicer.

Verilator has no X, and every flop would start at zero with no falling edge on ``rst_n``. The
reset that ctrl_top derives on ck_word would then start low and never reset the blocks behind it,
so the bench starts every flop at all ones and raises ``rst_n`` before it falls. A reset is
normally released between edges. ``Link::reset`` can instead release it just before a chosen tick
of the word, which the reset case uses.

Cases
-----

``build/logic/ctrl_bench cases --params FILE`` runs the cases below with fixed seeds. Lane l is
drawn with mismatch seed 101 + l. Time-outs are counted in ck_word cycles (120 000 for a bring-up
or a flag, 256 for a loss of lock).

.. list-table::
   :header-rows: 1

   * - Case
     - Set-up
     - Passes when
   * - bring_up
     - all lanes as drawn
     - link up with cause 0, every code strictly inside its range, 256 words error-free
   * - duty_loop
     - the bring-up's codes
     - every corrector, clock lane included, within 3.75 ps of 50% (``Lane::duty_pct``)
   * - duty_inverted_detector
     - detector polarity reversed in every model, loop direction register set to match
     - the duty step ends with cause 0 and every duty within 3.75 ps of 50%
   * - duty_wrong_direction
     - detector polarity reversed, loop direction left at its reset value
     - cause 1 on lane 0
   * - post_choice
     - the bring-up's codes
     - the chosen post code's widest deskew run is within one code of the best over a noise-free
       model sweep of every post and deskew code
   * - prbs15
     - restart on PRBS15
     - link up, serial bits follow x^15 + x^14 + 1, zero errors from the controller's counters and
       from the bench's own comparison over at least 10^6 bits a lane
   * - stuck_slicer
     - lane 3 decisions stuck at 0 after lock
     - cause 9 on lane 3
   * - impossible_cal_rise, impossible_cal_fall
     - +45 mV on lane 5's rising slicer, −45 mV on lane 2's falling slicer
     - cause 3 naming exactly that lane and slicer
   * - dead_clock_lane
     - no ck2 edge at all
     - cause 2 on lane 8
   * - clock_stop_offset, clock_stop_training, clock_stop_alignment, clock_stop_prbs_check,
       clock_stop_link_up
     - forwarded clock stopped 40 + 48(step − 4) ticks after STATUS first shows step 4, 5, 6, 7
       or 8; receive phase 144 ticks and lane l on divider phase 3l mod 4, so the lanes see the
       stop a word apart
     - cause 2 on lane 8 within 8 words of the stop
   * - lane_clock_stop
     - as clock_stop_training, but only lane 5's ck2 stops
     - cause 2 on lane 5 within 8 words of the stop
   * - reset_instant
     - one link reset 32 times, rst_n rising just before every eighth tick of a word, so once
       right before each phase edge and once between two of them
     - after 8 settling words, 16 words of each lane's serial bits equal its generator's PRBS7
       bit for bit, and the generator's first bit falls the same number of bits (modulo 127)
       after the first ck_word edge that sees rst_n high, every time
   * - deskew_centre
     - deskew table 15 ps late, so the next eye reaches code 63, and a 30 ps glitch at each carry
     - every lane samples within 6 ps of its eye centre, at least a quarter of its own window from
       either end, and the neighbouring eye is present in a model sweep
   * - deskew_cut_off
     - lane 6's table 25 ps late, so its own window is cut off by code 0
     - cause 4 on lane 6
   * - word_order
     - lanes 0 to 7 late by 0, 2, 6, 10, 14, 18, 24 and 30 bits
     - link up, PRBS7 recurrence on every lane, each slip equal to lane 0's plus the lane's delay
       modulo 32, and a forced word (0x00000F35) leaves bit 0 first
   * - arrival_phase
     - first slicer edge at 1 UI + 17k ticks, and lane l on divider phase (k + l) mod 4, for
       k = 0 to 15
     - link up at every step, no FIFO overflow or underflow flag, zero errors over 256 words

The reset case looks at the transmit side only. PRBS7 repeats every 127 bits, so the place of the
generator's first bit is known modulo 127, which still tells apart a shift of two streams by
eight bits (a phase domain that leaves reset one 2 GHz cycle early or late) and a shift of the
whole word. Its detail line gives that place (``sequence_offset_bits``), and the word boundary
sits at that place modulo 32 within each ck_word cycle.

The clock stop cases are set up so that some lanes write their last word just before a ck_word
edge and others just after it. A dead clock lane then reaches the watchdog a cycle apart from lane
to lane, and the cause must still name the clock lane and not the first lane to trip.

The run ends with ``prbs15_bits``, ``prbs15_errors``, ``impossible_cal_flagged`` (1 only when both
calibration cases name exactly their lane and slicer), ``failures`` and ``cases``. A failed RTL
assertion fails its case.

Training run
------------

``build/logic/ctrl_bench train --params FILE`` brings up all lanes at that corner with lane 0
drawn without mismatch, like the transistor lane, and prints lane 0's codes for the lane bench.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - code_dcc_data, code_dcc_clock
     - corrector codes of lane 0 and of the clock lane
   * - code_post, code_deskew
     - post-tap and deskew codes of lane 0
   * - code_trim_rise, code_trim_fall
     - slicer trims of lane 0
   * - link_up, cause
     - outcome of the bring-up

It exits non-zero when the link does not come up or an assertion fails.

Signoff bench
-------------

``benches/logic.py`` runs the cases on ``tests/cases/model_tt.params`` and the Icarus reset test,
and prints failures, cases, impossible_cal_flagged, prbs15_bits, prbs15_errors and
unknown_outputs. It fails when a binary or the parameter file is missing, a run exits non-zero, a
line can't be parsed, or the counts disagree with the case lines.
