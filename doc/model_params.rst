Model parameters
================

The lane model takes its parameters from short runs of the block benches' own decks at the
corner of the bench that calls it. The model bench and the lane bench both start with these
runs, because benches share no results. The runs write ``model.params`` in the bench's run
folder, and the controller is then trained on the model with that file.

We keep the runs short on purpose. A lane costs about 15 CPU minutes a corner, so the
characterisation measures a few codes and lets the model interpolate between them. At tt it
takes about four CPU minutes, which the bench prints as ``characterisation_cpu_s``. The receive
clock run is the largest part, because the AC-coupled cml2cmos needs 2 ns to settle and every
code is held for five clock periods or more.

Runs
----

.. list-table::
   :header-rows: 1

   * - Block
     - Run
     - Parameters
   * - Driver
     - One 40 ns supply ramp with the full post tap, as in the driver bench. From that state,
       two runs of long runs (low, high, low, 12 bits each) on the channel, at post 0 and
       post 7. Levels are the mean of the last two bits of the high and low runs at the
       driver pins.
     - ``drv_swing_post0_mv``, ``drv_swing_post7_mv``, ``drv_edge_ps`` (20 to 80% of the pin
       voltage at post 0, so the near pad's own RC of about 4 ps is included),
       ``drv_vcm_mv`` (drv_term centre tap over the high and low runs at post 7)
   * - Corrector
     - dcc into both final muxes, duty_det as load, codes 0, 16 and 31 stepped in one run,
       three periods each. The detector trip comes from the dcc bench's search on duty_det
       alone with three halvings between 45% and 55%.
     - ``dcc_codes``, ``dcc_duty_pct``, ``det_trip_pct``, ``det_polarity``
   * - Receive clock
     - The receive clock bench's source, channel, cml2cmos, deskew and slicer loads, with
       five codes spread over the range stepped in one run. Each code is held and read as the
       receive clock bench holds and reads a code after a change of as many bits. The delay
       runs from the differential zero crossing at the receive pads to the slicer clocks and
       is the mean of the ck and ckb paths.
     - ``dsk_codes``, ``dsk_delay_ps``
   * - Slicer
     - The slicer bench's bisection on the input without mismatch, at trim codes 16, 32
       and 48, to 0.75 mV.
     - ``trim_codes``, ``trim_offset_mv``

The delay at a code can exceed one clock period, so each output edge is paired with its
input edge by following the delay from code to code. The first code pairs each input edge
with the first output edge at least 40 ps later, and every later code looks from half a
period below the delay before it.

The model adds ``trim_offset_mv`` to the slicer input, so it is the negative of the input at
which the decision flips. With the offset rising with the code, a one read with ``cal``
asserted steps the code down, as in the slicer bench.

Stated values
-------------

Some parameters are not measured:

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
     - Source
   * - ``slicer_sigma_mv``
     - from the netlist
     - the slicer bench's mismatch rule (10 mV for one fin over the root of the fin count)
       on the input pair alone, both sides added
   * - ``slicer_min_input_mv``
     - 10
     - the smallest input on which the slicer calibration bench checks decisions
   * - ``dsk_glitch_ps``
     - 30
     - the design review's estimate for a binary deskew step at a carry
   * - ``noise_mv_rms``, ``jitter_ps_rms``
     - 0.5, 1.0
     - the specification's figures for the estimated error ratio

The line constants are those of the channel ladder, the pad capacitance is read from the
channel deck and the termination from rx_term. The model scales them by ``rscale`` and
``cscale`` from the corner.

Files
-----

``make model-params`` runs the characterisation alone at tt and writes
``tests/cases/model_tt.params``, which the logic bench reads. The run is the model bench
with ``LUGVANE_PARAMS_ONLY=1``, which stops after the parameters, so signoff reports its rows
as unmeasured and the target checks the file instead.
