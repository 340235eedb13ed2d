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

Ladder fitted in band only
   Fitted from 0.1 to 20 GHz alone, the top skin branch settled at 30 GHz and the ladder lost
   1.4 dB less than the line at 50 GHz, where the data edges still carry content. The fit now
   also follows the line from 20 MHz to 60 GHz at a quarter weight, and stays within 0.04 dB of
   it over that span.

Fitted values not unique
   Several branch sets match the band equally well. Without a pull towards the starting
   corners, a change of a few parts in 1e8 in the starting values changed the fourth digit of
   the written values, so the generated netlist would not repeat from machine to machine. A
   light pull (0.003 dB per neper of log R or log L) fixes the solution and costs no accuracy.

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

Duty corrector
--------------

No operating point at the crossed corners
   At ss with -40 °C, and at ff with the passives crossed (rscale 0.8, cscale 1.1), the dcc
   bench's operating point failed in the kit inverter that drives ckin, so the bench stopped
   before its sweep. The circuit is the same one that converges at the locked corners, so the
   solver is at fault, as it was for the driver at ff. The dcc bench now ramps its supplies over
   100 ps and starts with ``uic``. At ss and -40 °C it then chose code 19 and left 0.81% of duty
   error.

Transmit driver
---------------

Power-up stopping at iref when cold
   At ss and -40 °C the driver bench's power-up stopped on a time step too small at iref, the
   node fed by the ideal bench current, as the slicer calibration bench had at ff. The supplies
   and vref ramped over 1 ns while iref was fixed at 20 uA from time zero. The power-up now ramps
   iref with the supplies and vref over 2 ns.

Coupling kick pumping vb2
   The coupling capacitor kicked each PMOS gate while its hold switch to vb2 was still on, so vb2
   rose by 60 mV and the swing collapsed. Each leg side now has a timing chain that opens the
   hold switches before the kick and closes them after it.

Instance multiplier ignored
   ngspice ignores ``m`` on an X line for the kit's OSDI devices, so a main tap written as one
   instance with ``m=4`` ran at a quarter of its strength. Benches derive ``drv_slice_x4`` from the
   cell netlist with every element multiplied, which is the same circuit as four slices sharing
   every net.

Comparator deaf to its input
   Kickback from the absorber's StrongARM latches put about 40 mV on the 10 kohm sense nodes, and
   the two latch outputs had unequal loads. The sense nodes got 20 fF, both outputs got the same
   NAND load, and the thresholds come from resistor taps.

Absorber swaps kicking vb2
   The two select paths of the absorber had different depths, so on one kind of swap both join
   switches were off for about 8 ps and their gate charge landed on vb2 with no capacitor joined.
   The ratio was 0.61 at tt and 2.0 at ss. An OAI interlock now keeps one capacitor joined at every
   instant, and the last select inverter is small enough to stretch the switch edges to about
   10 ps. The three attempts are recorded in the absorber's design note.

Replica trim that stopped the absorber
   A 5 kohm resistor under the replica diode raised the tt swing from 249 to 260 mV, but moved vb2
   by 6 mV, and the absorber never swapped again because its comparator thresholds depend on the
   buffer's idle balance. The change was reverted, and the swing stays 4% under its budget.

Bias step at the start of every driver run
   The driver bench started each run from .ic lines written at the end of one power-up run. The
   kit's devices have internal drain nodes that .ic can't set, and they started at zero, so vb2
   stepped by up to 6 mV at t = 0 and decayed over several nanoseconds, through the quiet window
   where the settled level is read and into the pattern. Every vb2 excursion, on, off and frozen,
   was measured from a level that was still moving. A DC operating point with the nodes as
   nodesets converged at ss but not at ff. Each run now ramps the supplies and settles for 25 ns
   in its own transient, with the stimulus shifted by that time and the written time shifted
   back. The runs cost about twice as much. The lane, calibration and characterisation benches,
   and the driver bench's own IBIS runs, still start from .ic lines, and their first bits see the
   same kind of step.

Hold run stopping at vref
   With the settled start, the hold run at tt stopped on a time step too small at the branch of
   the vref source, which drove the common-mode reference gate directly. vref now comes through
   1 kohm.

Absorber losing to a frozen capacitor
   With its capacitors frozen the absorber gave a lower ratio than toggling at ss and ff. The
   causes were the gate kicks of the swaps, a reset level that sagged as capacitors came back
   from vb2, and a comparator that swapped on every clock at ss. The select edges are now slow
   enough to overlap and the replica that sets the reset level is stiffer. Toggling now wins at
   tt and ff and still loses at ss, where the pattern leaves nothing for a refresh to restore.
   The absorber's design note has the waveforms, twelve attempts and the figures.

Absorber at doubled wire loads
   With cw_drv doubled to 0.3 fF (make wire-loads, doc/wire_loads.rst) the absorber ratio at ss
   rose from 0.174 to 0.258, over the row's 0.25. The excursion with the absorber on stayed at
   8.4 mV, while the one with its switches held off fell from 47.5 to 32.5 mV because vb2 then
   carries more capacitance of its own. At ff the comparator never fired at the doubled loads,
   so toggling tied the frozen capacitor and the bench's check of three joins a capacitor failed.
   Neither was mended. The first is a ratio whose reference improves, and lowering the on-case
   peak at ss is the open absorber_toggling problem. The second needs thresholds that follow the
   buffer's idle balance (attempt 12 in the absorber's design note), which in turn never fires at
   ss at the locked loads. The locked corners keep cw_drv at 0.15 fF.

Launch swing under plan
   The launch swing is 249 mV at tt against 260 mV planned and 177 mV at ss against 208 mV (CI eef7d54, driver bench). The
   suspected cause was the bias replica in drv_bias, a diode-connected 2-fin PMOS, running at a
   higher source-drain voltage than the leg it copies. We tested it on the driver bench's deck in
   its static state (dp high, main tap alone, read after a 40 ns power-up). A single 2-fin
   pmos_lvt held at the replica's and at the on-leg's voltages gives the currents below, and the
   leg's figure times its 280 fins matches the driver's supply current (2.37 mA at tt, 2.04 mA
   at ss).

   ======================================  ==========  ==========
   Quantity                                tt          ss
   ======================================  ==========  ==========
   replica Vsd (= Vsg)                     425 mV      440 mV
   on-leg Vsd                              279 mV      248 mV
   vb2 above the replica gate              2.3 mV      7.5 mV
   replica current, per fin                9.55 uA     9.05 uA
   leg gate, replica Vsd, per fin          9.36 uA     8.65 uA
   leg gate, leg Vsd, per fin              8.47 uA     7.27 uA
   swing, static state                     250.5 mV    174.2 mV
   swing, replica drain at the leg's       274.2 mV    194.1 mV
   vb2 shift with the drain forced         -12.7 mV    -26.6 mV
   ======================================  ==========  ==========

   The drain was forced in a study copy of drv_bias, with an ideal level shifter between the
   replica's drain and its gate. The source-drain mismatch is the largest part, 10% of the leg
   current at tt and 16% at ss, but not the whole cause. The replica carries 19.1 uA at tt and
   18.1 uA at ss instead of 20 uA, because the mirror from iref has its drain on vb2_set (225 mV
   at ss) while the iref diode sits at 421 mV. The bias buffer also holds vb2 7.5 mV above
   vb2_set at ss (14.5 mV with the drain forced). These cost another 14% at ss, so a replica
   matched in source-drain voltage alone leaves ss 7% under plan and puts tt 5% over it.
   The cell was not changed. Any fix lowers vb2 by 13 to 27 mV, and a 6 mV move already stopped
   the absorber (see the replica trim above), so it needs absorber thresholds that follow the
   buffer's idle balance as well as a replica and mirror matched to the leg.

   The swing in CI 6d1aac0 (235 mV at tt, 171 mV at ss) was read from runs that began with the
   step on vb2 described under Bias step at the start of every driver run. With each run settled
   in its own transient the hold run gives 249 mV at tt and 177 mV at ss, so the shortfall at tt
   is 4%. The ss shortfall (15%) is the replica and mirror above.

Serialiser
----------

History-dependent mux edges
   A 3-fin three-high stack in tx_mux4 made the output edges depend on the bit history by 6 ps.
   The stack is now 5 fins, which leaves about 4 ps.

Capture drift between corners
   With the 8 GHz clock through one inverter, only the tx_mux4 delay grew at ss, and the main
   capture margin fell to 14.6 ps with one error. The clock now passes a delay that scales like the
   tx_mux4, which in the lane is the duty corrector.

Duty corrector and detector
---------------------------

Step doubled at ss
   Trimmed edges set by weak FETs followed the PMOS current, which falls to 0.63 times at ss, so
   the step doubled. An ideal resistor now sets each trimmed edge, and the step stays within 15%
   over corners.

Floating switch nodes
   Bottom-plate switches left idle capacitors floating, and short runs read a drifting duty. The
   switches moved to the top plate, and each idle capacitor is held at a rail.

Detector misread in short runs
   A two-pole averager settled with a 1.4 ns time constant, so the detector misread the duty by
   1.7% in 3.5 ns runs. A three-pole ladder settles in 0.84 ns.

Slicer
------

Capacitor trim broken by wire load
   The 0.15 fF wire load on each switched integration node broke the binary weighting, and code
   32 sat 28 mV off. The trim is now a resistor DAC driving a small trim pair, a DC node that wire
   load does not disturb.

Calibration under-corrected
   Tie switches weaker than the input pass gates made kickback differ between calibration and
   normal mode, and trimmed offsets reached 4 to 6 mV. Tie and pass gates are now both 8 fins.

Slicer memory through its output latch
   The NAND set-reset latch sat directly on the StrongARM latch nodes, and the load each NAND
   puts there depends on the state it holds, so the node that fell last cycle fell first again.
   The slicer favoured its previous decision by more than 10 mV at ss, calibration with the line
   driven stopped wherever the memory let go, and 7 of 32 decisions on a 10 mV input were wrong
   at tt. The latch nodes now drive matched inverters into a NOR set-reset latch, which removed the
   memory. The offset bench could not see it, because each of its bisection steps starts a fresh
   run and takes one decision.

Calibration bench without an operating point at ff
   The calibration bench found the transmitter's bias point with a DC operating point, which
   does not converge at ff, so its rows stood open there. It now starts from a supply ramp, as
   the driver and lane benches do. With a 1 ns ramp under a fixed iref, the power-up of the
   sense deck still stopped at ff on a time step too small at iref, 0.53 ns in. The supply,
   vref and iref now ramp together over 2 ns, and both power-ups settle at ff.

Receive clock
-------------

One UI out of reach
   The fixed part of a one-UI receive clock path must stay under 32 ps at tt, but cml2cmos alone
   takes 28.5 ps and a deskew with over 70 ps of range needs six to eight loaded stages. The path
   now targets two UI.

Deskew step running backwards
   An element on an end node of a section weighs about 1.5 times one on a mid node, so the step
   from code 15 to 16 ran backwards by 4 ps. Each code bit now puts equal counts on both kinds of
   node.

Duty drifting with code
   Elements were not balanced between odd and even sections, which carry opposite edges, and the
   duty error reached 9.5 ps at ss. Balancing them fixed every code up to 23.

Duty lost at high deskew codes
   The section inverters pull up and down with unequal strength, and the large load at high codes
   turned that into 2 to 3 ps of high-time error a section, which seven sections did not cancel.
   The error reached 6.8 ps at ss from code 24 up. A 2-fin cross-coupled pair between the two
   outputs now averages each chain's rising edge with the other's falling edge, and the worst
   case is 1.8 ps. Elements on the same node and bit were merged at the same time, which cut the
   cell from 232 to 146 devices.

Code 0 too late at ss
   The window of 93.75 to 156.25 ps must hold at every corner, and cml2cmos alone takes about
   37 ps at ss. A six-bit cut with six sections had 57 ps of deskew delay at code 0 at ss, which
   put code 0 near 94 ps from the pads. The cell now has five sections with 8-fin inverters.

Chain stopping at ss
   With 3.6 fF on a section at the top code, the end nodes swung only part of the rail at ss, and
   each section added high-time error until section 5 stopped toggling. A cross-coupled inverter
   pair now ties each section's driver output to the other chain's, which holds the two chains to
   opposite edges. It has three fins, because with two the chains settled more slowly, and four
   added 5 ps at code 0.

Large loads behind small switches
   A 2.6 fF load behind a 2-fin transmission gate weighed about half its share at ss, so code 32
   came out 31 ps below code 31. The switches now have about one fin a code unit.

Switch load in the weights
   An on transmission gate adds about 0.44 fF a fin of its own, so bit 0, with two half-unit loads
   on 1-fin switches, weighed 1.6 times its share, and the steps alternated between 1 and 3.4 ps.
   The capacitors are now sized for binary weights with the switch included, from the code table
   at tt, and bit 0 has a single load.

Idle capacitor floating on its ground side
   Switching each capacitor's ground side with one nmos would leave the idle load floating. The
   floating plate swung below ground and clamped through the off switch every cycle, which added
   14 ps at code 0 at ss, so the transmission gates stayed.

Slow settling after a large code change
   The loaded chains take two to three periods to settle after a carry such as 47 to 48, and a
   bench that read a quarter period after each change saw up to 20 ps of duty error and backward
   steps at the large carries. The average of the rising and falling delays settles within about
   two periods, but the duty takes four or more at ss. Parking the idle capacitors at mid-supply
   did not help, and larger code inverters helped only a little. The bench now holds each code
   for five periods, two more for every bit beyond two that changes with it, and reads three
   periods before the next change.

Singular first iteration at ss
   The operating point at ss met a singular matrix in its first iteration, at a slicer node, which
   the bench rejects. The deck now starts both deskew chains from the clock state that its
   ``.ic`` line gives cml2cmos.

Flat step at the carry into code 48 at ss
   At ss the end nodes swing only about half the rail at the top codes, so a load added there
   delays the clock about half as much as at the low codes. The carry from 47 to 48 then came out
   at 0.0 ps at ss while the carry from 15 to 16 was 2.8 ps at ff, and the two depend on the same
   weights. A switch fin, unlike a capacitor, weighs more at ss than at ff, so in section 1 bits 4
   and 5 now take one switch fin more (4 and 7) and a smaller capacitor. The carry into 48 at ss
   rose from -0.052 to 0.085 ps and the carry into 16 at ff fell from 3.013 to 2.813 ps (rxclk
   bench with ``signoff sim`` at commit 605ea45, not CI).

Deskew range with the divider's load
   rx_div put 12 gate fins (6 nmos_lvt, 6 pmos_lvt) on each of ck and ckb, and with them the
   deskew put code 0 at 91.41 ps at ss, where 85.75 ps is needed for 8 ps to spare. Without the
   load the rxclk bench read 89.98, 76.83 and 71.63 ps at code 0 (ss, tt, ff) and 177.8, 170.4
   and 166.7 ps at code 63. The deskew itself spreads little over corners, because its RC
   sections follow rscale times cscale, while cml2cmos took 38.9 ps at ss and 21.9 ps at ff, so a
   shift of the whole table could not meet both ends. A first round ran on a study deck
   (characterise's deskew deck at 16 codes, 1 ps step) with 12 gate fins standing in for rx_div:

   * cross-coupled pair of 2 fins: code 0 at 88.3 ps at ss, code 63 at 161.2 ps at ff
   * cross pair of 1 fin: the ss chain stops at the top codes (code 62 below code 55)
   * cross pair of 4 or 5 fins: code 0 at 94.1 or 97.3 ps at ss
   * section resistors at 3.4 to 3.6 kohm with loads scaled up by 1.10 to 1.17: code 0 at
     86.6 to 87.5 ps at ss, ck and ckb 8 to 11 ps apart, and a 3.3 ps step from code 7 to 8
   * section inverters of 12 fins: code 0 4 ps later at ff and the ff range 10 ps shorter
   * smaller switches with the capacitors grown to match: ck and ckb 23 ps apart at ss
   * cml2cmos coupling capacitors doubled to 16 fF: code 0 at 88.6 ps at ss, no gain
   * all three cml2cmos stages at 6, 6 and 9 fins: code 0 at 84.2 ps at ss, but code 63 at ff
     fell to 159.3 ps

   A second round ran on a deck built like the rxclk bench (both slicers, rx_div with its
   12-fin inputs, 20 to 22 codes read by the bench's rule, 1 ps step), which read code 0 at ss
   as the bench did. Figures are code 0 at ss and code 63 at ff:

   * cml2cmos at 6, 6 and 9 fins: 87.31 and 166.18 ps, a 3.12 ps step from 15 to 16 at ff (the
     drop at ff of the first round did not come back)
   * the same with 16 fF coupling capacitors: 87.79 ps at ss
   * cml2cmos at 8, 8 and 12 fins: 85.22 and 165.16 ps, with steps of 3.07 and 3.14 ps
   * cml2cmos at 8, 10 and 16 fins: 87.18 ps at ss, because the larger last stage loads the
     second
   * cml2cmos at 10, 10 and 15 fins: 83.90 ps at ss, and 12, 12 and 18 fins only 0.9 ps less
   * section resistors of 3.3 kohm with every load 17% up: 85.22 and 163.45 ps, a 3.6 ps carry
     into 16 at ff and 5.0 ps of duty error at code 63 at ss
   * output inverter of 12 fins: code 0 unchanged at ss and 2.4 ps less range
   * bits 4 and 5 on larger switches in every section: the carry into 16 at ff fell from 3.28 to
     2.30 ps, but the one at ss rose to 3.66 ps and the one at tt to 3.04 ps

   The deskew keeps cml2cmos at 10, 10 and 15 fins (32.1, 23.9 and 18.4 ps at ss, tt and ff),
   every switched capacitor 3% larger, and the larger switches in section 1 only (the carry
   into 48 above), and rx_div now loads each clock with 2 gate fins (Samplers early in the
   slicer's window, below). The rxclk bench then read code 0 at 83.26, 72.27 and 68.40 ps and
   code 63 at 172.3, 166.8 and 164.4 ps at ss, tt and ff, a margin of 10.49, 10.52 and 8.141 ps,
   a largest step of 2.865, 2.475 and 2.813 ps and a duty error of 3.547, 1.142 and 2.857 ps
   (``signoff sim`` at commit 605ea45, not CI). The margin at ff has
   0.14 ps in hand, because the top codes saturate and 3% more capacitance gave only about 1 ps
   of range there.

Receive divider and demux
-------------------------

Samplers early in the slicer's window
   In the first rxdemux run (tt, rx_div with its latches clocked straight from ck and ckb) the
   divider's phases moved 88 ps after the slicer clock, against a decision window that runs from
   50 to 150 ps. The samplers kept 18.2 ps of setup and 68.1 ps of hold margin, and at ff the
   phases come about 6 ps earlier still. The divider now takes ck and ckb through a buffer of a
   1-fin and a 2-fin inverter, which delays its phases and ck2 alike by 12 ps at tt (9.5 ps at
   ff, 16 ps at ss). The margins became 30.0, 36.0 and 26.0 ps of setup and 56.1, 45.0 and
   64.1 ps of hold at tt, ss and ff, and each deskew output carries 2 gate fins of the divider
   instead of 12.

Demuxes with no operating point at ff
   CI on commit 234023f stopped the rxclk bench at ff, where ngspice found no operating point.
   Without the demuxes it converged, and one rx_demux alone with its clocks held at DC failed in
   the same way at ff and converged at tt. Their clocked inverters put two off devices in series
   with a node between, which at -40 C has almost no leakage to fix its voltage. The rxclk bench
   now sets rshunt to 10 Gohm, which converged at ff. The characterisation deck keeps rx_div,
   the only load on ck and ckb, and leaves the demuxes behind it out.

Time step at ff in the characterisation deck
   CI 605ea45 stopped the model and lane benches at ff, where the characterisation's deskew deck
   with rx_div on the clock ended on a time step too small at the far-end clock input 4.3 ns into
   the run. The same deck without rx_div, and with it at a 1 ps step, ran through, and rshunt did
   not help. The deck now takes the rxclk bench's 1 ps step, which also ran through at tt and ss.
   The delay table at tt moved by at most 0.9 ps (code 0, 73.19 to 72.31 ps).

Kit flops as the demux bench's loads
   With the eight DFFLQNx1 that stand for the logic's inputs, the bench's 2.3 ns calibration run
   took 28 s with KLU and a 2 ps step, and 10.5 s without them, so the 128-bit run would have
   taken about 12 CPU minutes a corner. The loads are now what those flops put on the nets, an
   INVx1 on each output (the D pin's 3+3 gate fins) and an INVxp67 for each clock pin on ck2.
   The lane bench keeps the flops, because it reads its bits through them.

Margin search aligned on failing bits
   At ss the second search step failed on bits outside the searched segments. Each slicer's bits
   alternate in those segments, so a segment that fails throughout matches the pattern two serial
   bits off, and the alignment took that shift. The search now aligns on the bits whose edges sit
   at mid window, and counts failures on all of them.

Lane
----

No DC operating point at ff
   At ff the driver's operating point did not converge: gmin and source stepping gave up at iref,
   a node fed by an ideal current source with almost no capacitance. A sweep with the
   common-mode loop opened showed a single crossing, and a power-up transient settles, so the
   circuit has one operating point and the solver is at fault. The driver and lane benches now
   ramp the supplies over 1 ns and start from the state 40 ns later. At 12 ns the
   replica vb2_rep was still 10 mV low, because its buffer drives 1 pF.

Lane power-up stopping in the post tap
   With the post tap at its trained code (3), the lane bench's driver power-up at ff stopped on a
   time step too small inside the post slice, 1.15 ns into the 1 ns supply ramp, with iref
   fixed at 20 uA from time zero. Ramping iref with the supplies and vref over 2 ns, as in the
   driver and slicer calibration benches, moved the stop to a main slice at 1.73 ns, and a gmin
   of 1e-15 or a 1 ns ramp of iref did not help. Holding the power-up's time steps to 5 ps,
   against 20 ps before, let it finish.

No operating point for the whole lane
   ngspice spent seven minutes in gmin and source stepping on the whole lane and failed at the
   driver's iref node. The lane bench now finds the operating point of one driver on its channel
   first, a few seconds, and starts the lane from it with ``uic``.

Receive clock buffer starting from zero
   The AC-coupled cml2cmos input sits at its self-biased trip point through 500 kohm, so from
   ``uic`` it took about 5 ns to start. The same operating-point run now finds the trip points,
   which seed the lane.

Odd stream captured on its edge
   The first transistor lane counted 31 errors in 127 bits. The 8 GHz clock reached tx_mux2 108 ps
   after ck0 against the 60 ps the serialiser is centred for, so the odd capture came 16 ps after
   its data edge. The 2 GHz phases now start 48 ps later.

Slicers sampling near the crossing
   At deskew code 10 the slicers sampled 0.13 UI after the data crossing. The waveform of that run
   and the rxclk bench's delay table put the eye centre at code 20, where they now sample at
   0.51 UI.

Logic bench
-----------

Impossible offset within reach
   With the characterised tt parameters the falling slicer's case linked up. Its extra offset
   of -45 mV had been chosen against a trim of ±30 mV, but the transistor trim reaches from
   about -43 to +56 mV, so calibration took the offset back. Both cases now take the extra
   offset from the trim table's ends, 20 mV plus four sigma of mismatch beyond them.

Derived reset without a falling edge
   Under Verilator every flop starts at zero and rst_n has no falling edge at time zero, so the
   reset that ctrl_top derives on ck_word started low and never reset the blocks behind it. The
   PRBS registers stayed at zero and their assertions fired. The bench now starts every flop at
   all ones (``--x-initial unique`` with ``randReset(1)``) and raises rst_n before it falls.

Clock edges before the first reset
   Once the data lane became a module of its own (``ctrl_lane``), every one of the 21 cases
   failed with eight RTL assertion failures, one a lane: rx_deser's Gray pointer check fired at
   time zero. The bench set its clocks low in the same step as the other inputs, before rst_n
   fell, so each ck2 fell while the flops still held their starting ones, rx_run among them, and
   the write pointer's starting value failed the check. Why the same step passed before the split
   was not found. The bench now drops rst_n first and sets the clocks low after it, and all 21
   cases pass with the same figures as before.

Post choice two codes off (open)
   With the model parameters of the deskew reworked for the divider's load, the post_choice case
   failed: on lane 3 training chose post code 2, whose window the noiseless sweep puts at 34
   codes against 36 at the widest, and the case allows one code for training noise. The same
   case passed on the table of a 2 ps characterisation step with rx_div, and failed on lanes 3
   and 5 with a 2 ps step without it, so it turns on table changes under 1 ps. Each sweep's width
   can be one code off, and ties go to the lower code, so the chosen code and the widest can end
   up two codes apart. The case stays in the bench as a listed miss (tests/cases/logic_misses.txt),
   printed as listed_misses and left out of failures, and it stands in signoff/pending until the
   controller's choice or the case's allowance is settled.

Lane model
----------

Line short of its loss
   The telegrapher line with R(f) in series and G' = ωC' tan δ lost 5.46 dB at 8 GHz against the
   deck's 6.0 dB. On this line R is close to ωL', so the attenuation falls below R/(2 Z0) and
   the line's impedance leaves 50 ohm. Half of the skin loss now sits in a dual shunt
   conductance, as in the deck's ladder, and the model loses 5.99 dB.

Precursor ahead of the flight time
   The first step response never passed the window check, however long the FFT. About 0.1% of
   the step arrived before the line's flight time, which a wrapped tail can't explain. The cause
   was the dielectric: a fixed C' with G' = ωC' tan δ is not causal. The constant-Q form, equal
   to it at 8 GHz, removed the precursor.

Glitch at the first write
   The glitch check first counted errors from the very first code write, because a new lane
   starts at deskew code 32 and the write to 15 is itself a carry. The check now skips the
   glitch of that first write.

Controller logic
----------------

Streams on ck90 a word early
   The gearbox first started each phase domain on its first edge after the ck_word toggle moved.
   ck90 sees the toggle after only 125 ps, so d3 and d7 launched their first bit before d0 and
   the serial line carried bits 6 and 7 of each group in the previous group's slot. The loopback
   bench's bit-order check found it. ck0 had the opposite hazard, since its edge coincides with
   the ck_word edge and its first launch depended on which edge the simulator took first. The
   toggle is now sampled on ck180 only and handed on from phase to phase.

Final check seeded on the alignment word
   The PRBS check failed with half its bits wrong on a healthy lane. It re-seeded the checker for
   the ignore interval only, which covers the receive path but not the gearbox, serialiser and
   channel that a new pattern crosses. The check and the first slip of word alignment now wait
   four more words.

Assertions before reset
   An assertion on the PRBS register fired on the first clock edge, before the asynchronous reset
   had been applied, and in Verilator a failed assertion stops the run. Every assertion now
   waits for its reset to be released.

Icarus misreads two system functions
   Icarus 13 returned 1 from ``$isunknown`` of a wide concatenation of known ports, and a wrong
   count from ``$countones`` of a function result. Both are now applied to a named signal.

Model characterisation
----------------------

Trims pinned at opposite ends
   The first training on characterised parameters ended with the rising slicer's trim at 0, the
   falling one's at 63 and offset calibration flagged. The parameters held the input at which a
   slicer flips, while the model adds the offset to the input, so every offset had the wrong
   sign. The characterisation now writes the negative of the trip point, and training trims both
   slicers to 32 at tt.

Deskew delay read across a code change
   Reading the last two periods of each deskew code mixed two codes, because an edge that enters
   the chain late in one code reaches the slicer clock after the next code is in place (code 8
   of the five-bit cell read 102.4 ps against 103.2 ps settled). Each code is now held and read
   as in the receive clock bench.

Singular first iteration at ss
   The deskew run's operating point at ss started with a singular matrix at the slicer loads'
   input nodes and recovered only by gmin stepping, which the log check refuses. A nodeset puts
   those nodes at the reference.

Controller layout
-----------------

Each figure below comes from a run of the stock flow on ctrl_top with the slow and fast Liberty
corners and a 5% derate (``make flow`` or the flow's own steps), read from the flow's stage
reports at the slow corner unless it says otherwise.

Cross-phase logic in the gearbox
   At placement the first run gave -77 ps on the gearbox's toggle hand-off. Each phase domain
   compared the toggle of the phase before it, 125 ps earlier, and the compare drove the select
   of eight muxes, while a flop alone takes about 90 ps of that at the slow corner. The hand-off
   is now flop to flop, and a domain whose toggle arrives only 125 ps before its launch waits a
   cycle of its own and compares its own flops.

ck_word tree against the phase trees
   With the clock trees built, the ck_word tree reached its leaves about 300 ps after the port
   against about 110 ps for the phase trees, so ck180, which sampled the word toggle 250 ps
   after the ck_word edge, missed setup by 59 ps. Only ck270 samples the toggle now, 375 ps after
   it moves, ck180 and ck90 take it from ck270 and ck0 from ck180. The word register's paths into
   the launches are multicycle paths to each phase's first launch, which comes 750 to 1125 ps
   after the ck_word edge.

Word clock defined on an inverter
   The tree builder crashed (signal 11) once the word clock was created on the inverter behind
   its counter flop, because the flow clones a clock net's inverters before it builds the tree.
   The word clock now comes from a gate that also takes the receive domain's run signal.

Timing-driven placement aborts
   With the ring counter in the deserialiser, timing-driven global placement stopped with
   signal 6 inside the timer's required-time search (during rebuffering) in five runs: as built,
   repeated, without the word register's multicycle paths, without the strong drivers on the
   clock ports, and without the ban on four-drive flops. Placement now runs without timing, and
   timing is repaired after the clock tree and after global routing. The cause inside the timer
   was not found.

Deserialiser's 8 GHz stage
   The first stage of rx_deser runs on the 125 ps receive clock, and at the flow's slow corner a
   flop's clock-to-output and setup take about 90 ps of it with the derate, so a path can carry
   one gate at most. Three designs of the even half's hold register missed:

   1. A binary slot counter whose decode loaded a 16-bit hold register through an enable mux gave
      -108 ps at placement (decode, a buffer for 16 selects and the mux).
   2. A Johnson counter with the hold register behind the kit's clock gate gave -103 ps after the
      clock tree. The gate's enable needs 43 ps of setup, and the tree builder placed the gate
      near the root, about 100 ps ahead of the flop that drives its enable.
   3. A one-hot ring whose flops select the hold register in four groups of four, on four
      consecutive slots, gave -50 ps at the floorplan, because synthesis put a buffer, an
      inverter and two gates between the ring flop and the hold flop (the flop has only an
      inverted output). After routing in CI 31db81d the stage missed by 50.2 ps at the slow corner.

   An independent review of the third design also found that the odd half misses hold at the
   slow corner. The word clock reaches its flops about 344 ps after the receive clock's port
   edge, behind the counter flop, its gate and its tree, while the next falling-edge shift
   reaches the same flops at about 328 ps, so the word takes the odd bits one shift late. The
   RTL simulation gives the word clock no delay and does not show it. Both halves need a hold
   register loaded a few slots ahead of the word clock with multicycle constraints into it, and
   the odd half's register must sit in the falling-edge domain, which can take no slot
   information from the rising-edge counters within the 62.5 ps half cycle. We left the stage
   open, because the remedy is a first stage outside the synthesised logic (a custom 1:2 demux
   on each slicer output, like the transmit side's tx_mux4, so that the logic starts at 4 GHz)
   and not a constraint.

Flow bench read the wrong antenna file
   In CI 31db81d the flow bench stopped after the flow had routed and both corners had been
   timed, because it read the antenna count from the router's report file, which lists only
   failing nets and was empty. The count is in the route log, where the router prints a summary
   after each repair and one at the end. The bench now reads the last summary in the route log,
   and its tests cover two summaries in either order. Its receive figure also took the first
   path printed after its marker, which was the reset recovery group (-4.41 ps), not the worst
   8 GHz path (-50.15 ps). It now takes the lowest slack of the section. Both mends came after
   that run and were checked on its own logs, not in a new CI run.


Phase reset hops on the reset tree
   The first flow run on the 2 GHz receive design (the working tree just before commit dbcb7dc)
   gave -733.6 ps at the floorplan on the release from ck_word into ck0 and -227.7 ps from ck0
   into ck180, with wire-load models at the slow corner. Each hop flop took its D from a reset
   net that also drove its whole domain (3,521 loads on ck_word's net, 82 on ck0's), so the hop
   waited for the slowest branch of that tree. The hops are now flops of their own that drive
   only the next hop, ck0's hop takes a further ck_word flop behind the reset synchroniser, and
   each domain's reset comes from one more flop behind its hop. The gearbox's slot counts start
   one count later to match.

Slip shifter in the ck2 domain
   In the same run the worst ck2 path after the clock tree was the slip's 64-to-32 shifter
   between the slip synchroniser and the FIFO memory, with 0.18 ps of setup slack at the slow
   corner on placement parasitics (the flow bench's report script on the clock tree step). The
   FIFO now stores the assembled word as it is, and the ck_word reader applies the slip across
   the last two words it read, where it has a whole 2 ns cycle and needs no synchroniser
   (commit 3106b46). That also removed 42 flops a lane.

Watchdog naming a data lane
   With the forwarded clock stopped, the lanes see it through their own synchronisers up to a
   cycle apart, so the first lane to underflow tripped the watchdog before the others had
   stopped counting as advancing. In a sweep of 16 receive phases and 8 stop instants on the
   logic bench's model, the cause named lane 0, 1 or 2 in 22 of 128 runs instead of the clock
   lane. A lane that has stopped advancing but not tripped yet now counts as lost when the
   clock lane is named, and all 128 runs name lane 8. A single lane's stopped ck2 still names
   that lane (case lane_clock_stop).

Area-oriented mapping
   Synthesis with the flow's area script (ABC_AREA = 1) gave 45,166 cells against 44,342 with
   its speed script on the same RTL, so it was not taken.

Layout fault in global routing
   The planted routing adjustment first ran with the flow's default of 30 congestion passes.
   The first passes took about half a minute each and later ones over a minute, so global
   routing alone ran past 15 minutes before that run was stopped. With ten passes the fifth
   one alone took over four minutes. The flow now gives up after two passes. The clean design
   routes with no overflow on its first pass and needed no extra pass in any run here, so the
   setting changes nothing for it. With the layout split by lane the patch first went into the
   top's configuration, so its rerun hardened, routed and extracted the whole lane block and took
   the top through placement, clock trees and global routing before the first count (106,953
   overflow, about 69 CPU minutes in CI af91f6d's clone). The patch now goes into the lane block's
   configuration, so the rerun stops at the lane's own global routing with 10,738 overflow and no
   top is run. On a patched copy at commit 766f503 that rerun took 9.8 CPU minutes and 7.2
   minutes of wall time on four threads, under a load of 12 to 15.

Budgets on a path through the lane block
   The lane block's first run missed setup by 556 ps at the slow corner, from the slip port
   through the word selection to the received word's port. Its constraints gave each port half a
   word, 1000 ps in and 1000 ps out, which leaves nothing for a path that only passes through.
   The inputs now keep 400 ps for the top's flops and override mux, the outputs 800 ps for the
   top's sequencer, and the path keeps 800 ps in the block. The top times the same ports again
   with the block's timing model in place.

Parameters on a hardened block
   The top's synthesis reads the lane block from its timing model, which has no parameters, and
   the slang front end hands every parameter, local parameter and generate variable of the
   blackboxed module to the instance, so the top's elaboration stopped on ``i`` and then on
   ``ALIGN_WORD``. ctrl_lane now has none: its decision split is a function, its align word is
   the gearbox's own, and the lane's PRBS seed comes in on a port. A register that leaves reset at
   a port's value needs a flop with both set and clear, which the slang front end refuses, so
   the generator's flops hold the register XOR the seed and an ordinary clear starts it at the
   seed.

Flow time
   The plan gives the flow bench about 20 minutes, and the layout fault reruns it, so its time
   counts twice in CI. Three runs of the same layout (the same slacks, cells and die area in
   each) came before CI 5ee7ca6:

   1. On four threads beside a second flow run on four more (flow run at commit 3106b46), the
      bench took 75.7 minutes, 47.4 of them in detailed routing.
   2. On four threads in CI d8e722f, beside the other benches, the flow's stages took 49.3
      minutes, 31.3 of them in detailed routing. That run was cut off by the machine during its
      faults, so it gave no verdict.
   3. On eight threads alone (``FLOW_CORES=8`` at commit d8e722f), the bench took 32.6 minutes.
      Detailed routing took 16.8 of them and 121 of the flow's 155 CPU minutes: about 41 and 44
      CPU minutes for its first two passes over the whole die, which left 11,447 and 1,036
      violations, then 18, 6 and under 1 for the passes that left 722, 19 and 0. Global routing
      used 14.6% of the routing resources (33.5% of M2), so congestion does not explain the
      time. The layout has 49,605 nets, 4,261 of them from a tie cell to one flop's set pin.

   The bench now takes a thread on every core. The planted layout fault's rerun took 12.3
   minutes on eight threads alone, to its stop in global routing. In CI 5ee7ca6 the flow bench
   took 35.7 minutes on eight threads, beside the other benches for its first 15 minutes, with
   17.2 in detailed routing, and the fault's rerun 14.5 minutes. Even alone on eight threads the
   flow misses the 30 minutes that CI allows it, and the plan's 20 minutes need a smaller
   controller or a layout split by lane.

   The layout is now split by lane: one data lane (ctrl_lane) is hardened once as a block, and
   the top places its abstract eight times. These runs followed, all on eight threads, with the
   split's configuration as commit 84f8ee9 holds it except where a run says otherwise:

   4. On the tree of commit 83c3d22, with the lane's first port budgets (Budgets on a path
      through the lane block): lane block 46 um square with every port facing the middle, top
      162 by 210 um, the received words still crossing to the sequencer. The lane took 6.8
      minutes and 24 CPU minutes, and the top's detailed routing 17.8 minutes and 87 CPU
      minutes beside a second flow run. The top met setup by 88.24 ps (slow) and hold by
      18.74 ps (fast). Its first pass of detailed routing took 34 CPU minutes on 12,589 nets,
      against 41 on the whole flat controller, so the split saves the lanes' routing but not
      the top's.
   5. On the tree of commit 3fb2a4c, as runs 6 to 8: the flat controller at 60% utilisation
      instead of 40% (the flow's own steps). The first pass of detailed routing took 45 CPU
      minutes against 41, so a smaller die does not route faster, and the run was stopped there.
   6. The lanes' streams and ck2 at the die's edges and their other ports facing the middle, the
      align compare inside each lane so that no received word crosses the top, and a top of 146
      by 210 um: the lane took 8.2 minutes and the top 24.1 beside run 5, the top's detailed
      routing 72 CPU minutes. Top setup 80.77 ps (slow), hold 20.53 ps (fast), lane setup
      77.24 ps and hold 9.35 ps at slow.
   7. The same through the flow bench under ``signoff sim`` (beside a low-priority rerun of the
      top with the layout fault): 28.9 minutes and about 125 CPU minutes, the lane 8.8 and the
      top's detailed routing 12.0 of them (79 CPU minutes). Every flow row met.
   8. A 42 um lane block and a 121 by 190 um top, alone: 25.0 minutes and 126 CPU minutes, the
      lane 5.6 and the top's detailed routing 13.0 of them (90 CPU minutes, with 344 violations
      left after its third pass against 219 in run 6). Every flow row met.

   Detailed routing's time follows neither the net count nor the die area here; over these runs
   it came closer to the routed wire length (195 mm flat, 107 to 115 mm in the top, 17 mm in a
   lane). The bench keeps run 6's sizes, whose top routed in 72 to 79 CPU minutes against 90 for
   run 8's. In CI 84f8ee9 the flow bench took 29.1 minutes on eight threads, beside the other
   benches for its first 20, with the same figures as run 7, and the layout fault's rerun 13.8
   minutes. That is under CI's 30 minutes by 0.9 minutes. On four threads alone
   (``FLOW_CORES=4`` at commit 84f8ee9) the bench took 36.7 minutes and 117 CPU minutes, 22.2 of
   them in the top's detailed routing, with the same figures, so the plan's 20 minutes on four
   threads are still not met.

   9. The flow bench of commit 766f503 on four threads (``FLOW_CORES=4``) under a load of 15 to
      22: the lane 28.9 CPU minutes and about 31 minutes of wall time, the top with the four
      timing sessions 97.7 CPU minutes and 72.8 minutes, so about 127 CPU minutes in all, with
      every figure equal to CI 84f8ee9's. That run was stopped under ``signoff sim`` after the
      lane and finished with the bench's own code on the lane's logs. The top's detailed routing
      took 85.9 of its CPU minutes: two passes over the whole top of 31.1 and 31.2 CPU minutes,
      which left 3,164 and 431 violations, then 13.9, 6.4 and 0.4. On the placed top 54 of the 94
      mm of estimated wire are in 1,256 long nets: 682 between a lane and the middle, 131 that
      reach several lanes, and 443 port nets, almost 300 of them trim-code and register ports
      that the pin placer put on the die's left and right edges about 50 um from their drivers in
      the middle. Moving the per-lane duty loops, code registers and override muxes into ctrl_lane
      would route them once and put their ports on the lane's outer edge. That change was made
      for run 10.

   10. Each lane's duty loop, code overrides, override muxes and error count now sit in
       ctrl_lane, whose trim codes and detector input use its outer edge, and the top keeps only
       the clock lane's loop, the settings, the sequencer and the bus decode (3,301 cells against
       9,274). On four threads beside two bench workers, the lane (4,985 cells against 4,554)
       took 19.8 CPU minutes in detailed routing against 13.7, and the top's first pass 22.6
       against 26.2. The top's middle column was then 10% full, and was cut from 40 to 20 um
       wide for run 11.
   11. The same on a 126 by 210 um top: 77 mm of routed wire, 34 mm of it on M3 in the broadcast
       settings and the lanes' read words running up the middle, and detailed routing in 54.0
       CPU minutes (passes of 17.4, 24.2 and 8.4 CPU minutes leaving 1,533, 250 and 4
       violations). A second run of the top gave 62.8 CPU minutes in detailed routing with the
       same passes. The flow bench met every row there: setup 39.42 ps (the lane's read word
       against its port budgets, 73.51 ps in the top), hold 11.06 ps and no violation. By the
       step logs the lane took 28.8 CPU minutes and the top 68.0, both on four threads beside
       bench workers, so the flow still misses the plan's 60 CPU minutes. The lane's detailed
       routing grew by more than its cells did (passes of 7.7, 8.2 and 3.0 CPU minutes against
       4.9, 5.6 and 1.7), and its right edge now holds about 200 pins on M4.
   12. The same layout in CI 467f156. Pinned to two cores, the flow bench took 74.3 minutes and
       95.5 CPU minutes, 60.4 of them in the top's detailed routing and 24 in the lane's. Pinned to
       six cores beside that run, it took 43.6 minutes and 124.3 CPU minutes (lane 24.8, top
       98.2), with the same figures.
   13. Each lane block now keeps its own copy of TX_WORD and TIMING, written on the register
       block's strobes from the bus's whole write word, so 64 settings bits no longer run from the
       middle column to all eight lanes (the register block keeps its copy for the sequencer, the
       clock lane's loop and the read data). On the routed top of run 12 those settings and their
       buffer trees had taken about 17 mm of the 77 mm. The flow bench of commit 4477b24 and of the
       new RTL (as in commit 3a27871, with the platform's global routing) ran side by side, each on
       three threads pinned to its own cores, outside CI: the top's routed wire fell from 77.5 to 63.5 mm
       and its detailed routing from 58.1 to 53.6 CPU minutes, while the lane's, with 284 more
       cells and 54 fewer ports, rose from 17.5 to 18.9. The whole bench took 81.2 CPU minutes
       against 84.3. Every flow row met there (setup 36.98 ps, hold 9.42 ps, no violation), and
       the old tree's run gave CI 467f156's figures again. The cut is about 4%, so the top's
       routing time follows its wire length less than runs 6 to 8 suggested.
   14. Global routing at the platform's 25% on every layer left 8.6 mm of the lane's 21 mm on M2,
       where the cells' rails and pin stubs are and where detailed routing found most of its
       end-of-line faults (about 500 of the 1,355 after its first pass). The lane alone, to
       detailed routing on two threads beside other flow runs, took 1,266.6 CPU seconds there with
       the platform's adjustment, 910.3 with half of M2 removed and 952.5 with 60% of M2, 40% of M3
       and 10% of M4 and M5 removed. The first pass left 1,252 and 1,158 faults against 1,355, and
       M2 held 7.7 and 6.7 mm. flow/lane/fastroute.tcl now removes half of M2. The same on the top
       gave 35.6 against 36.1 CPU minutes for its first two passes, so the top keeps the platform's
       setting. The layout fault now edits that script, and stops the lane's global routing with
       2,949 overflow. In CI 3a27871, on eight threads beside the other benches, the flow bench
       took 24.0 minutes and 82.2 CPU minutes (lane 24.5, its detailed routing 19.4; top 57.0, its
       detailed routing 53.2), and met every row: setup 35.24 ps, hold 9.87 ps, no violation. The
       plan's 60 CPU minutes are still missed, and the top's detailed routing is most of the gap.

Spinning flow threads
   In CI 20e19fa the lane's two global placements took 143 and 251 CPU seconds, while a try of
   run 10, on a larger lane beside two bench workers, took 13 and 33 for the same iterations. OpenROAD's threads meet at a barrier after
   every parallel loop, and by default OpenMP threads spin there. With the flow's threads and the
   benches outnumbering the cores, one descheduled thread kept the others spinning. The lane's
   final placement beside eight busy processes took 63.8 CPU seconds (44.7 s of wall time) with
   the default and 2.5 (4.1 s) with ``OMP_WAIT_POLICY=PASSIVE``, which the flow bench now sets.

Simulation cost
---------------

Every ngspice run now leaves a cost record beside its log (CPU and wall seconds, simulated time,
accepted and rejected points), and ``scripts/bench_cost.py`` tables them by bench, corner and fault
rerun. These notes cover the waste that those records showed. The CPU times come from runs made
side by side on a loaded machine, so each cut is given as a ratio or as time points, which do not
depend on load.

Sparse on the whole lane
   The lane's 13,926-equation matrix was factored with ngspice's default Sparse 1.3 solver,
   which took 31% of the transient's analysis time. KLU takes 12% of it and gives the same
   figures (within 0.01 mV), so the lane and its bias deck now run on KLU and the lane bench
   takes about a third less CPU time. The remaining cost is evaluating about 2,300 BSIM-CMG
   devices at 12,238 accepted points, 5,194 of them at the 2 ps cap.

Every lane vector kept
   With no ``.save`` line, ngspice kept every node of the lane at every time point and peaked at
   1.39 GB, though the bench writes only 40 vectors. The deck now saves those alone and peaks at
   about 65 MB.

Lane step not loosened
   A 4 ps maximum step cut the lane's points from 12,238 to 8,757, but moved the deskewed clock
   by about 0.9 ps and the sampled eye by 1.2 mV against a 1 ps run, past the 1 ps and 1 mV that a
   cut may move a figure. The 2 ps step stays. Trapezoidal integration at 2 ps saved only 2% of
   the Newton iterations, so it was not taken either.

Driver settle at the pattern's step
   Every driver run settled for 25 ns at the pattern's 2.5 ps step (5 ps for the hold), so about
   10,000 of a PRBS run's 14,600 points went to a settle in which nothing switches. Each run now
   settles in its own transient at a fine step through the ramp and 1 ns after it, coarse after
   that, and fine again for the last 2 ns before the stimulus, by setting and clearing
   ``nostepsizelimit`` between ``stop`` and ``resume``. A coarse step through the ramp stopped on a
   time step too small at tt, and a fine step only where the stimulus begins left the common mode
   0.2 mV off at ss, which is why both fine parts stay. A PRBS run now takes about 6,740 points.

Stop hidden behind tstart
   ngspice tests ``stop when time > T`` only on points it keeps, so with the settle hidden behind
   the transient's start time every stop fired at the first kept point and the run stayed fine
   throughout, looking unchanged. The settled runs now start writing at zero and the bench drops
   the settle itself.

IBIS power-ups at a fine step
   The three IBIS power-ups stepped 20 ps for 25 ns (1,262 points each), though nothing moves
   after the ramp. They now step 20 ps to 3 ns and coarse after it (216 points), and the IBIS
   figures moved by at most 0.03 mV and 0.0002 ps.

Interlock fault rerunning the whole driver bench
   The planted interlock fault reran the whole driver bench at ss, with its long hold and 13 IBIS
   runs, to read one ratio. The absorber runs and the common mode are now the driver bench, and
   headroom, swing around the hold and the IBIS tables are the drvlevels bench, so the fault reruns
   four runs (2.49 CPU minutes at ss on the loaded machine).

Mux solver and step
   The serialiser bench ran the default solver at 1 ps on 7,095 equations from the kit cells'
   parasitics, so about a third of each run went to factoring and solving. KLU gives the same
   waves, and a 2 ps gear step keeps every margin within 0.6 ps of a 0.5 ps run, so the bench
   now runs KLU at 2 ps with 43% fewer points and 57% less CPU time.

Trapezoidal steps at ff
   Trapezoidal integration at 2 ps was closer to the fine run at tt in the dcc bench, but at ff it
   stops on a time step too small at ``xdrive_ph0`` with either solver, and in the
   characterisation's deskew deck at ``rxp``. The dcc code sweep runs trapezoidal at 1.5 ps, which
   reads every code's duty within 0.075% of a 0.25 ps run (gear at 1 ps was within 0.100%) with
   29% fewer points.

KLU on decks with an operating point
   With KLU, the characterisation's deskew deck printed singular-matrix warnings during gmin
   stepping of its operating point, which the log check refuses. KLU is used only in decks that
   start from ``uic``.

Characterisation noise deciding the post code
   With trapezoidal steps at 1.5 ps in the characterisation's deskew and duty decks, the delays
   moved by at most 0.12 ps and the duties by 0.07%, yet training at ss then chose post code 4
   instead of 7 and the model eye went from 86.55 to 92.3 mV. The characterisation keeps its
   steps. Training's post choice needs a margin or a tie-break so that such noise can't decide
   it (signoff/pending, review:post_choice_noise).

dcc loop still drifting at its last decisions
   At tt the duty detector on code 17 is still drifting over its last three decisions (0, 1, 1,
   1, 1, 1, 0 at 1 ps). At 0.5 ps and 0.25 ps gear and at 1.5 ps trapezoidal, code 17 decides 0
   while code 16 still decides 1, so a fine-step bench would choose code 17 with 0.90% duty error
   instead of code 18 with 1.39%. The loop runs keep their 1 ps step, and the loops should run
   until the detector settles (signoff/pending, review:dcc_loop_settling).

Demuxes in the deskew sweep
   The rxclk bench carried both rx_demux and the logic's input gates through its whole 50 ns
   sweep, 332 of its 816 transistors, though nothing behind rx_div's clock buffers reaches ck or
   ckb. The sweep now carries rx_div alone, which took 44% off an eight-code pair of runs made side
   by side, and every code's delay at tt and ss moved by at most 0.002 ps.

Shorter deskew holds read an unsettled duty
   Holding every code for three periods (a 27.5 ns run) ran the delay backwards at codes 33, 48 and
   56 and read a 22 ps duty error at tt, because after carries of four bits or more the duty takes
   several periods to settle. Even the five-period hold reads code 62 while its duty still moves
   0.8 ps a period at tt, so the holds stay. Trapezoidal integration at 2 ps took about 45% less
   CPU time but read a duty error of 4.23 ps at ss against 3.55 ps, past the 3.75 ps row, and gear
   at 2 ps moved the first eight delays by up to 0.9 ps, so the sweep keeps gear at 1 ps. KLU
   stopped on a singular matrix at an rx_div node during the operating point.

rxdemux step pinned at its limit
   In the rxdemux runs ngspice held its step at the limit except after PWL corners (68% of steps
   at exactly 2 ps), so the limit alone set cost and accuracy, and gear at 2 ps was no closer to
   a 1 ps run than the trapezoidal rule at 3 ps. The 128-frame error run took 58% of the Newton
   iterations and the seven margin searches 40%, so the cost was not in the bisection, whose
   setup and hold probes already share one transient a step. Probing two bisection levels in one
   transient needs three probes a side (about 16.3 frames a step against 12.65), so it costs more
   than it saves. The bench now runs the trapezoidal rule with looser tolerances, 3 ps for the
   error run and 2 ps for the search, and ``--fine`` reruns it at 1 ps with the default
   tolerances. The Newton iterations at tt fell from 281,487 to 210,473.

rxdemux steps that stop the run
   A 4 ps trapezoidal step stopped the error run at ff, and 6 ps at tt, on a time step too small
   at the internal node of the clock driver's INVx4 after singular-matrix warnings at an INVxp67
   gate. At 3 ps the search's setup probe at 27 ps passed at ff where a 1 ps run fails, so the
   search keeps 2 ps. Sine clocks into the kit inverters removed the clock's PWL corners and gave
   12 to 18% fewer points, but moved the tt decisions, so the PWL clocks stay.

rxdemux hold margin at ff from the old step
   At ff the old gear 2 ps search passed the hold probe at 64 ps, which fails at 1 ps and at the
   new setting (64.01 ps measured), so the ff hold margin moves from 64.1 to 63.0 ps. The old
   figure came from the old step, not the circuit.

Reference runs stopped by their time-outs
   The first runs of the old tree for ``make reference`` shared the machine with seven other
   studies, under a load of about 20 on 8 cores, and the driver and mux benches passed their
   30-minute limits and the lane bench its 60 minutes, with empty logs. ``make reference`` now
   runs both trees through a configuration that includes signoff/lane.toml with ``patience = 4``,
   outside CI, which changes no figure and no limit.

rxdemux runs past their last read word
   The error run went on for about 1 ns after the last ck2 fall that the bench reads, and each
   search run for 0.5 ns, though nothing after that fall is judged. Every run now stops one period
   after its last read frame, with the same stimulus and seeded draws, and measures only the data
   edges launched before it. The margin searches start in a 32 ps window on the same 1 ps grid
   (setup 16 to 48 ps, hold 40 to 72 ps), so five halvings end on the trial that the whole range
   would reach, and a search that never fails or never passes in its window goes on over the whole
   range. Together they took 16% of the Newton iterations off each corner (210,473 to 176,430 at
   tt) and left every printed figure equal at tt, ss and ff. A try with three-frame segments and
   no mid frame saved another 24% a search run, but at ss it moved the setup margin from 36.03 to
   35.01 ps, because one bit's history shifted the pass and fail grid, so the four-frame pattern
   stays.

Clock corners setting the lane's step
   The lane's transient takes 396 points in every 0.5 ns, and only 5,194 of its 12,238 points are
   at the 2 ps limit, because ngspice cuts the step and drops to first order at every corner of a
   PWL source and the clocks put one about every 10 ps. With the clocks as B sources (which set no
   breakpoints) and the trapezoidal rule at 2 ps, the lane took 8,341 points and 27% fewer Newton
   iterations, and every figure at tt and ss held within its tolerance. At ff the sampled height
   moved from 172.47 to 174.39 mV, past the 1 mV that a cut may move a figure, though a 1 ps run of
   the old deck gives 173.64 mV, nearer the new figure than the old. The cut was not taken. With
   gear at 2 ps, the same sources moved the ss latency from 18 to 19 bits (the first capture edge
   sat 0.1 ps from a half-UI boundary), and at 1.5 ps they saved only 10% of the iterations.

CPU time that follows the load
   The same runs cost more CPU time on a full machine. In CI 467f156 on six cores, beside a
   two-core CI run on the other two, the rxclk bench took 13.9 CPU minutes at tt against 7.9 in CI
   20e19fa, with the same 54,787 accepted points, and drvlevels 4.5 against 2.4 with the same
   23,574. The machine's eight processors are virtual, so a busy neighbour slows each of them.
   A cut is therefore judged by its points and Newton iterations, and a budget by a run whose
   load is stated.
