IBIS-AMI transmitter
====================

The transmitter's equaliser ships as an IBIS-AMI library, ``lugvane_tx.so``, next to the IBIS file
of the driver and its ``.ami`` parameter file. The driver has a main tap and one post-cursor tap,
so the library is a two-tap FFE. With x the stimulus (±0.5 for NRZ) and UI one bit time, it
gives

   y(t) = x(t) − (post_code / 7) · post_weight · x(t − UI)

which is the lane model's driver, I_main (2b[n] − 1) − I_post (2b[n−1] − 1), divided by 2 I_main.
The analog part (swing, edge, output resistance and pad) belongs to the IBIS file, so the main tap
is 1 and the library carries no amplitude of its own.

``AMI_Init`` applies the FFE to the victim row of the impulse matrix and hands it back
(Init_Returns_Impulse). The aggressor rows are left alone, because every aggressor has a
transmitter of its own. ``AMI_GetWave`` applies the same FFE to each block of the stimulus in
place and keeps the last UI of input for the next block, so the blocks may be of any length, even
shorter than a bit. Samples per bit (bit_time / sample_interval) must be a whole number. The source
is ``ami/lugvane_tx.cpp`` and ``make ami`` builds it with ``g++ -O2 -fPIC -shared``.

Parameters
----------

The parameter string has the root ``lugvane_tx`` and two Model_Specific parameters, each given
exactly once:

===============  =======  ===================================================================
Parameter        Type     Meaning
===============  =======  ===================================================================
``post_code``    Integer  post tap code, 0 to 7, as trained by the controller
``post_weight``  Float    full post current over the main current, one value per corner,
                          from 0 up to (not including) 1
===============  =======  ===================================================================

For example, ``(lugvane_tx (post_code 4) (post_weight 0.241))`` gives a post tap of −0.138.

``AMI_Init`` returns 0 with a message for a post_code outside 0 to 7, a missing, repeated,
unknown or unparsable parameter, another root, a sample_interval or bit_time that is not
positive, a bit that is not a whole number of samples, and a row_size that is not a positive
count or is shorter than one bit. A refused ``AMI_Init`` leaves no memory handle, and
``AMI_GetWave`` returns 0 for a missing handle or a wave_size below 1.

Loading it
----------

``make ami`` writes ``build/ibis/``, which holds the library together with copies of
``ibis/lugvane.ibs`` and ``ibis/lugvane_tx.ami``. That folder is what a package team loads: their
channel simulator reads the IBIS file for the driver's analog model, the ``.ami`` file for the
parameters and their ranges, and calls the library. The library is built for 64-bit Linux.

In Python it loads through pyibis-ami. Note that ``AMIModel.initialize()`` and ``getWave()``
discard what the library returns, so ``lugvane/ami.py`` wraps them and raises ``AmiError`` on any
refusal. An example with a one-UI pulse of 125 samples:

.. code-block:: python

   from lugvane import ami

   transmitter = ami.Transmitter("build/ibis/lugvane_tx.so")
   pulse = [1.0] * 125 + [0.0] * 375
   equalised = transmitter.init(pulse, 0.5e-12, 62.5e-12, ami.ffe_parameters(4, 0.241))
   # equalised[125:250] now holds -0.138

The AMI eye in the lane bench
-----------------------------

The lane bench compares the eye through the library with the transistor eye at its corner, as it
does for the model (rows ami_height and ami_width). It proceeds as follows:

1. ``corner_view()`` of the IBIS file gives the corner's swing into the IBIS reference load
   (50 ohm a pin to 0.35 V, post tap off), the 20-80% edge and the driver's output resistance
   r_out, and ``ami_parameters()`` of the ``.ami`` file gives post_weight.
2. The driver is taken as a Norton current source. On each pin the reference load sees r_out in
   parallel with the fixture, so the swing S peak to peak needs a current I = S / (4 (r_out ∥ R_fixture)).
3. ``lugvane_model step`` gives the far-end response of the model's channel to a one-ampere step
   with the IBIS edge. The near end of the line sees r_out in place of the model's back
   termination (``term_ohm`` times ``rscale``), and the far end keeps the receiver's termination and
   both pads from the model's parameters. We use r_out because the package team's tool will see
   the IBIS driver's own resistance, not the model's, and the AMI eye should test what they get.
   The IBIS edge is taken as the current's own edge, as ``drv_edge_ps`` is in the model.
   The near pad stands for the pad in the IBIS C_comp, so before the step ``near_end()`` takes the
   model's pad (``pad_cap_f`` times ``cscale``) out of the corner's C_comp. What is left is the
   driver's own capacitance, which the IBIS edge already carries because the tables were taken
   with it on the pins, so it is not added again. The eye stops with a message when that rest is
   negative (C_comp without the pad) or half a pad or more (the pad twice), or when any row of
   ``[Package]`` is not zero, because the AMI eye has no package of its own.
4. The step times 2I (one stimulus unit is the whole transition from −I to +I) is differentiated
   on a 0.5 ps grid into the impulse handed to ``AMI_Init``, with the trained post code.
5. The lane's PRBS7 sequence runs through ``AMI_GetWave`` in blocks of 64 bits and is convolved
   with the unequalised impulse, as a time-domain channel simulator does for a transmitter. Zeros
   longer than the impulse come first, so the line has settled on zeros as in the model's wave.
6. The eye is measured exactly as the model's, over the same bits after settling and without
   noise or jitter. The bench prints ``ami_eye_height_mv``, ``ami_eye_width_ui``,
   ``ami_height_err_pct`` and ``ami_width_err_pct``.

A library that is not built, a missing IBIS or ``.ami`` file and a refused ``AMI_Init`` or
``AMI_GetWave`` each stop the bench with a message.

The AMI stimulus is an ideal NRZ, so the final mux's duty error, which the model carries on the odd
bits, is missing from the AMI eye. At tt the trained corrector leaves 50.4% duty, which moves the
eye by about 0.1 mV.

Results
-------

``scripts/ami_eye.py`` prints the model eye and the AMI eye of one parameter file and its trained
codes without the transistor lane. With ``--model-driver`` the IBIS figures are replaced by the
model's own driver (its swing scaled to the fixture, its edge, the back termination as r_out and
the model's pad as C_comp), so the two eyes differ only by the library and the duty error. With
``--corner`` it reads the IBIS and ``.ami`` files as the lane bench does. The following figures
come from ``--model-driver``, at tt with ``tests/cases/model_tt.params`` and at ss and ff with the
``model.params`` of the model bench's run folders from a CI run, each with the codes the
controller trained on it:

======  =======================  ===========  ===========  ==========  ==========
Corner  Codes                    Model eye    AMI eye      Model eye   AMI eye
                                 height (mV)  height (mV)  width (UI)  width (UI)
======  =======================  ===========  ===========  ==========  ==========
tt      15,15,4,26,32,32         137.51       137.42       0.953       0.953
ss      16,16,4,19,31,34         92.36        92.20        0.953       0.953
ff      13,13,3,29,33,33         171.64       170.91       0.922       0.922
======  =======================  ===========  ===========  ==========  ==========

For example, the tt row comes from::

   build/venv/bin/python scripts/ami_eye.py --params tests/cases/model_tt.params \
       --codes 15,15,4,26,32,32 --model-driver

With the duty table set flat at 50%, ``tests/test_ami.py`` holds the AMI wave to the model's wave
within 0.05 mV at every sample, for post codes 0 and 7. The eyes from the IBIS file's own figures
and the comparison with the transistor eye come from the lane bench, which was not run for these
figures.

The lane bench's AMI steps alone, run on the ``model.params`` of the lane bench runs of commit
af91f6d at tt and ss with the codes that the controller trained on them (post code 5 at tt and
7 at ss), give 128.58 mV and 0.953 UI at tt and 78.97 mV and 0.953 UI at ss. The eye is the same
with the IBIS file that holds the pad in C_comp as with the earlier one that held it in C_pkg,
because the model's near pad was the one counted before and is the one counted now, and the
swing, edge and r_out did not change.
