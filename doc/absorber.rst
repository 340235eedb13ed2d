Bias-node charge absorber
=========================

Every driver leg takes its gate bias from vb2, and each data edge throws gate and hold-switch
charge onto that node faster than the bias buffer can answer. The absorber follows the
charge/discharge circuit of "A novel 2.2 Gbps LVDS driver circuit design based on 0.35 μm CMOS"
(Section 2). Two clocked latches look at copies of the currents in the buffer's first stage
(isense_p, isense_n) on every rising edge of ck. Each latch compares one copy against a tapped
fraction of the other, so it fires only when vb2 has been kicked and the stage is out of balance.
A fire toggles a flip-flop, and the flip-flop swaps two 250 fF capacitors. One capacitor is joined
to vb2 through a 48-fin switch while the other is reset to vb2_rep, the replica of vb2 from
drv_bias. Because a capacitor comes back at the replica's voltage and never at ground, a join adds
capacitance to vb2 without a step. This holds once en has been high through a swap. The first join
after en rises steps vb2, so en is raised BIAS_WAIT ahead of traffic and must not be raised during
traffic. With en low every switch is held off, and that circuit is the reference for
absorber_ratio.

The swap itself must not disturb vb2, and that is where most of the design effort went. Each
select line (select1 joins capacitor 1 and resets capacitor 2, select2 the reverse) is made by an
OAI gate that keeps it high until the other select's driver has switched. One capacitor is
therefore joined at every instant, including the swap (make before break). The last inverter of
each select driver is small (2-fin pull-up, 1-fin pull-down) against the 64 switch fins it drives,
so the rising edge of one select and the falling edge of the other take tens of picoseconds and
overlap. Their gate charges, which have opposite signs, then land on vb2 at nearly the same time
and mostly cancel.

The idle capacitor is reset to vb2_rep, so that node must not move when a capacitor comes back
from vb2 with the kick charge on it. The replica buffer in drv_bias has an output stage of 16 fins
(8 times its first-stage branch) and holds vb2_rep on 2 pF.

Ports
-----

===========  =========  ===========================================================
Port         Direction  Use
===========  =========  ===========================================================
isense_p     in         copy of the buffer's reference-side current, from drv_bias
isense_n     in         copy of the buffer's vb2-side current, from drv_bias
vb2          inout      driver leg bias node
vb2_rep      in         replica of vb2 that the idle capacitor is reset to
ck           in         8 GHz CMOS clock, one 2-fin inverter of load
en           in         static CMOS, high lets the capacitors swap and join
vdd, vss     supply
===========  =========  ===========================================================

Results
-------

The driver bench runs PRBS7 with the full post tap three times: absorber on, absorber off (en low)
and frozen (no clock, so capacitor 1 stays joined and is never reset). absorber_ratio is the peak
vb2 excursion, either way from the settled vb2, with the absorber on over the same with it off.
Besides these runs the bench holds only a shorter one on typical models at ss and ff, the common
mode's reference, so the interlock fault reruns little more than the absorber. Leg headroom, the
swing around a long hold and the IBIS tables come from the drvlevels bench.
The specification's row is at most 0.25 at the slow corner. Our own row absorber_toggling asks that
the toggling absorber beat the frozen one, so absorber_gain (frozen ratio less toggling ratio) must
be above zero at every corner.

======================================  =======  =======  =======
Figure                                  tt       ss       ff
======================================  =======  =======  =======
absorber_ratio                          0.195    0.174    0.200
absorber_ratio_frozen                   0.219    0.136    0.218
absorber_gain                           0.024    -0.038   0.018
vb2_excursion_on_mv                     11.18    8.26     12.75
vb2_excursion_off_mv                    57.41    47.48    63.76
vb2_excursion_frozen_mv                 12.58    6.47     13.92
absorber_joins_c1, c2                   11, 11   31, 32   29, 29
bias_power_mw                           0.349    0.332    0.407
======================================  =======  =======  =======

The figures come from CI eef7d54 (driver bench), the fresh-clone run of the whole sign-off. The row is met at ss with 30% to spare, and toggling
beats the frozen capacitor at tt and ff. At ss it does not, and the row absorber_toggling stands
open there (see Toggling against a frozen capacitor below). The stiffer replica costs about
0.1 mW of bias power.

Design attempts
---------------

We started from a design with the same comparator, toggle and capacitors, whose select lines came
from plain NAND gates and a 4, 12, 32 fin taper. At tt it gave absorber_ratio 0.612 (34.5 mV on,
56.3 mV off, 12.5 mV frozen, 17 and 18 joins, build/signoff/absorber.baseline.tt). An earlier ss run
of it gave about 2.0 (94.8 mV against 47.3 mV), and that run was not repeated here. The frozen
figure shows that the capacitance alone almost meets the row. The loss came from the swaps. select1
passes one more inverter than select2, so it lagged by 8 ps on one swap and 15 ps on the other. On
the first kind of swap both switches were off for a few picoseconds, and the gate charge of the
switch that turned off landed on vb2's own capacitance (a dip of 35 mV in 5 ps).

Attempts 1 and 2 were run with the bench's PRBS case alone on the candidate netlist, absorber on,
at tt. Their reference is the starting design's off run, since the select drivers are held low with
en low and the switches did not change.

Attempt 1: slow select edges
   The last two inverters of each select driver were cut from 12 and 32 fins to 2 fins, to spread
   the gate charge over a longer edge. absorber_ratio went to 0.92 at tt (51.7 mV on, 21 and 21
   joins, build/signoff/absorber.attempt1.tt) and ss was not run. The slow edges widened the
   interval in which both selects sit below the switch threshold (near 0.5 V, since the switches
   pass 0.28 V), and the driver's own kick fell into that gap with no capacitor joined.

Attempt 2: make before break
   The NAND in front of each select driver became an OAI gate that also takes the other driver's
   inner node (select2_b for select1, select1_b for select2), so a select falls only after the other
   one has started to rise. The fast taper was kept. absorber_ratio was 0.40 at tt (22.6 mV on, 22
   and 22 joins, build/signoff/absorber.attempt2.tt). A capacitor now stayed joined through every
   swap, and the rising gate no longer disturbed vb2. The falling edge of a 48-fin gate still put
   17 mV onto vb2 within a few picoseconds, faster than the joined capacitor could answer through
   its switch.

Attempt 3: make before break with slower last stages
   We kept the interlock and slowed only the last inverter of each select driver, so the
   interlock's timing stays fast. It took two sizing runs. With the pull-down cut to 4 fins and the
   32-fin pull-up kept, tt reached 0.204 (11.5 mV on, 21 and 22 joins) but ss gave 0.288 (13.5 mV
   on against 47.0 mV off, 31 and 32 joins, build/signoff/absorber.attempt3a.tt and .ss). At ss the
   absorber swaps on nearly every clock, and the fast rising edge then set the peak (13.5 mV). With
   the pull-up cut to 8 fins as well, the full bench gave the figures in the results table, 0.214
   at tt and 0.195 at ss. Note that the swaps still cost 2.8 mV at ss over the frozen case, and that
   the margin at tt is about 15%.

Hazards
-------

The latches fire when the vb2-side copy is more than 6% below the reference-side copy, or more
than 0.5% above it, so the comparator depends on the idle balance of the buffer. A 5 kohm resistor
under the replica diode in drv_bias, which brings the swing to 260 mV at tt, moved vb2 by 6 mV,
and the absorber then never swapped at tt (build/signoff/absorber.replica5k.tt). Any change to
drv_bias must be run with the driver bench, whose check on the join count catches this.

At ff the driver bench first found no DC operating point, with this absorber and with the earlier
one. A sweep with the common-mode loop opened showed a single crossing, and a power-up transient
settles, so the circuit has one operating point and ngspice's gmin and source stepping are at
fault. Every run of the bench therefore ramps the supplies and settles for 25 ns in its own
transient before the stimulus starts.

Toggling against a frozen capacitor
-----------------------------------

In CI 6d1aac0 the frozen capacitor gave a lower ratio than the toggling absorber at ss (0.218
against 0.235) and ff (0.236 against 0.285), so the comparator and the swaps added disturbance. We
read vb2 around each swap in that run's absorber_on files and found three causes, and a fourth in
the bench itself.

Swap kicks
   Every swap puts the rising gate of one 48-fin join switch and, about 17 ps later, the falling
   gate of the other onto vb2. At ff the first lifts vb2 by about 8 mV and the second pulls it
   down by about 12 mV, and the second lands on the kick of the next data edge. The worst dips at
   ff (17.9 mV) all came 20 to 22 ps after a swap.

Reset level
   vb2_rep fell by 3 mV over the pattern at tt (277.5 to 274.5 mV) and ff (325.7 to 322.9 mV),
   because every capacitor that comes back from vb2 brings its kick charge to the 1 pF replica
   node, which the replica buffer restores only slowly. In the frozen run vb2_rep did not move.
   The refresh therefore brought vb2 back to a sagging level.

Decision timing at ss
   At ss the inputs of the latch that looks for a raised vb2 (isense_n against tap_p) differ by
   only 0.1 to 0.4 mV at idle, so it fires on nearly every clock and the capacitors swap 31 times
   each in 63 clocks, whether vb2 was disturbed or not. Moving the other latch's threshold from
   0.5% to 2% and 3% did not change that count.

Step at the start of every bench run
   Each run started from .ic lines written at the end of a 40 ns power-up. The kit's devices have
   internal drain nodes that the .ic lines can't reach, and those started at zero, so at t = 0
   vb2 stepped by +6.0 mV (tt), +4.7 mV (ss) and -0.7 mV (ff) and decayed over several
   nanoseconds, well into the pattern. The settled level, taken 0.7 to 0.95 ns into the run, was
   still moving. Every run of the driver bench now powers up and settles for 25 ns in its own
   transient before the stimulus starts (see the failure notes under Transmit driver).

Attempts
   Attempts 4 to 10 ran the driver bench's decks from CI 6d1aac0 outside the bench with ngspice,
   with the absorber and drv_bias subcircuits replaced, and with the .ic start that the bench used
   then. Attempts 11 and 12 ran the same decks as one transient each, with a 40 ns power-up in
   front of the stimulus, which is what the bench now does. Figures are the peak vb2 excursion in
   mV, toggling against frozen.

   ======================================================  ==============  ==============  ==============
   Attempt                                                 tt              ss              ff
   ======================================================  ==============  ==============  ==============
   starting design, .ic start                              13.91 / 14.38   11.47 / 10.62   17.95 / 14.81
   4: 24-fin dummies on vb2, gates from inverted selects   14.58 / 14.26   11.14 / 10.66   17.46 / 14.62
   5: last select inverter 2p/1n fins (from 8p/4n)         12.93           12.45           15.16
   6: replica output 16 fins, 2 pF                         13.02           11.70           18.11
   7: 5 and 6 together                                     13.10           12.63           13.74
   8: 7 with 500 fF capacitors                             12.64 / 13.95   11.33 / 9.31    13.84 / 14.40
   9: join switches cut to 24 fins (on 7)                  17.78 / 19.47   17.24 / 14.64   19.98 / 20.63
   10: interlock removed, 8p/1n last inverters             17.64           13.76           14.35
   starting design, settled start                          12.03 / 12.50   9.09 / 6.40     17.44 / 13.83
   11: 7, settled start                                    11.18 / 12.50   8.24 / 6.46     12.75 / 13.92
   12: comparator against the replica, ±1%, settled start  10.53           6.45 (0 joins)  12.71
   ======================================================  ==============  ==============  ==============

   The dummies of attempt 4 turn on one inverter after the select they cancel, so they add a second
   kick instead of cancelling the first. Attempt 5 makes the make and break edges overlap, which
   helps at tt and ff, and attempt 6 stops the reset level from sagging. Smaller switches (9) left
   the capacitors too far from vb2 for the data kicks, and the ratio row itself failed at ss.
   Without the interlock (10) the gap between the selects returned.

   Attempt 12 takes the comparator's reference-side current from the replica buffer (scaled four
   times, so that its ratios match the main buffer) instead of the main buffer's own first stage,
   so the idle balance no longer depends on the corner. It beat the frozen capacitor at tt and ff,
   but at ss it never fired. There the current ratio stays between 0.993 and 0.997 through the
   whole pattern (0.996 at idle), because vb2 is not pulled away on average. The driver bench
   demands at least three joins of each capacitor at every corner, to show that the comparator is
   alive, so attempt 12 fails the bench at ss and was not kept.

   Attempt 11 is in the cells now (slow select edges and a stiff replica).

Why ss is out of reach
   At ss the PRBS7 pattern leaves the mean of vb2 within 0.4 mV of its settled value, so a refresh
   has nothing to restore, and the peak comes from single data-edge kicks, which the joined 250 fF
   takes up in the same way whether the capacitors swap or not. A toggling absorber can at best
   tie a frozen capacitor there, and every swap that the comparator makes adds to the peak. The
   row absorber_toggling therefore stays open at ss, with its best figure in signoff/pending. At tt
   and ff, where the pattern pulls vb2 down by 4 to 5 mV on average with the capacitor frozen, the
   refresh halves that pull and the toggling absorber wins.
