Bias-node charge absorber
=========================

Every driver leg takes its gate bias from vb2, and each data edge throws gate and hold-switch
charge onto that node faster than the bias buffer can answer. The absorber follows the
charge/discharge circuit of "A novel 2.2 Gbps LVDS driver circuit design based on 0.35 μm CMOS"
(Section 2). Two clocked latches look at copies of the currents in the buffer's first stage
(isense_p, isense_n) on every rising edge of ck. Each latch compares one copy against a tapped
fraction of the other, so it fires only when vb2 has been kicked and the stage is out of balance.
A fire toggles a flip-flop, and the flip-flop swaps two 250 fF capacitors. One capacitor is joined
to vb2 through a 48-fin switch while the other is reset to vb2_rep, the replica of vb2 that drv_bias
holds on 1 pF. Because a capacitor comes back at the replica's voltage and never at ground, a join
adds capacitance to vb2 without a step. With en low every switch is held off, and that circuit is
the reference for absorber_ratio.

The swap itself must not disturb vb2, and that is where most of the design effort went. Each
select line (select1 joins capacitor 1 and resets capacitor 2, select2 the reverse) is made by an
OAI gate that keeps it high until the other select's driver has switched. One capacitor is
therefore joined at every instant, including the swap (make before break). The last inverter of
each select driver is small (8-fin pull-up, 4-fin pull-down) against the 64 switch fins it drives,
which stretches the select edges to about 9 ps at tt and 12 ps at ss. The switch gate charge then
arrives slowly enough for the joined capacitor to take it up.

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
The specification's row is at most 0.25 at the slow corner.

=============================  =======  =======
Figure                         tt       ss
=============================  =======  =======
absorber_ratio                 0.214    0.195
absorber_ratio_frozen          0.222    0.136
vb2_excursion_on_mv            12.0     9.1
vb2_excursion_off_mv           56.2     46.9
vb2_excursion_frozen_mv        12.5     6.4
absorber_joins_c1, c2          20, 21   31, 32
=============================  =======  =======

The run folders are build/signoff/absorber.attempt3.tt and .ss. The bench has no valid figures at ff
yet (see Hazards).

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
fault. The bench now ramps the supplies over 1 ns, runs 40 ns until vb2_rep has settled (it drives
1 pF), and starts every run from that state.

Figures from the ramp start
---------------------------

The change of start moved the figures, because the quiet window before the pattern now begins from
the powered-up state of every node rather than from a DC solution with one latch node forced. In
CI a4828f2 (a fresh-clone run of the whole sign-off) the driver bench gave:

======  ==============  =========================  ==========  =============
Corner  absorber_ratio  on / off / frozen (mV)     joins       vcm_shift_mv
======  ==============  =========================  ==========  =============
tt      0.244           13.9 / 57.0 / 14.4         21 and 22   0
ss      0.234           11.4 / 48.8 / 10.6         31 and 32   7.1
ff      0.286           18.0 / 62.9 / 14.8         30 and 31   15.2
======  ==============  =========================  ==========  =============

The row is set at ss, where the ratio is met with 6% to spare. At tt and ff it is close to or over
0.25, and the frozen case at tt (0.252) is no better than the swapping one, so the margin of the
swap itself is thin outside ss.
