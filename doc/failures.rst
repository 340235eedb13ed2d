Design failures
===============

Each note gives what went wrong on the way, why, and what was changed.

Channel
-------

AC measures in ngspice 45
   A ``.meas`` in an AC analysis can't take ``vm(a,b)``, and ``i(vsrc)`` returns only the real
   part, which is zero for a capacitor. The pad capacitance is therefore measured by driving the
   pad with a 1 A AC current (with a 1 Tohm DC leak) and reading ``vm`` at the pin.

Measure vectors missing
   Without ``.save``, ngspice's automatic save does not parse ``vdb()`` or ``vm()``, so the
   measured vector was missing and the measure failed. The deck saves the two nodes it reads.

Loss read between sweep points
   A logarithmic sweep put 8 GHz between points and cost 0.002 dB of interpolation. The deck
   steps in 0.5 GHz, so 8 GHz is an exact point.

Pulse reference half an edge early
   The FFT reference pulse in the channel test was first built half an edge early, which showed
   as a 5 ps peak offset. The reference now starts its edge at the same instant as the
   transient source.

Measurement code
----------------

Eye alignment biased early
   Scoring the correlation at 16 points a UI gave a flat top several picoseconds wide on linear
   edges, and the search returned its earliest point, 0.74 ps early. The correlation is now
   integrated exactly over the piecewise-linear waveform.

Glitch read as a duty
   A glitch that crossed the threshold twice split one period in two, and the duty still came
   out plausible. ``duty_cycle`` now refuses periods more than 25% from the median.

Netlist build
-------------

Wire loads on the wrong nets
   ``scripts/netlist.py`` took the subcircuit name of an instance with parameters for a net,
   gave two loads to nets differing only in case, and refused a cell whose device lines were
   indented. The unit tests found all three. Instance nodes now stop before the subcircuit name,
   nets are compared in lower case, and lines are stripped before they are classified.
