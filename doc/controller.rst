Lane controller
===============

The controller brings up eight data lanes and the clock lane and then watches the link. It runs
on ck_word (500 MHz, ck0 divided by four) and handles one 32-bit word a lane each cycle. Because
it sees both ends of the link, it can choose what each transmitter sends and check what each
receiver returns, so every loop is closed inside the logic. The RTL is in ``rtl/``, one module a
file, with ``ctrl_top`` at the top.

Each data lane has a transmit gearbox with its own PRBS generator, a receive deserialiser with a
word FIFO, a PRBS checker, a duty loop, two offset loops (one a slicer), the post and deskew
training, its code overrides and its error count. All of these form one module, ``ctrl_lane``,
which the layout hardens once and places eight times beside the lane's analog blocks, so its trim
codes leave from the block's outer edge and never cross the controller. The block takes no
parameter: its generator's starting value comes in on the ``seed`` port, which ``ctrl_top`` ties
to 7fff (hex) minus 1021 times the lane's number, and the generator's flops hold the register XOR
that seed so that an ordinary clear starts it there. The clock lane has only its duty loop, which
stays in ``ctrl_top``. A sequencer (``ctrl_seq``) starts every loop in turn, and the register
block (``ctrl_regs``) holds the settings, the clock lane's override and the status. For a data
lane's code or error address it only decodes the bus into that lane's write strobe or read
select, and ORs the lanes' read words, each of which is zero unless its lane is selected. Each
lane block keeps its own copy of TX_WORD and TIMING, written from the bus's write data on the
same strobe as the register block's copy and reset to the same values (``ctrl_defaults``), so
that 64 settings bits don't run to every lane across the die; the register block's copy serves
the sequencer, the clock lane's loop and the read data.

Words and streams
-----------------

Bit 0 of a word is sent first. ``tx_gearbox`` splits the word into eight 2 Gb/s streams, and
stream s carries word bits 2(s mod 4) + floor(s/4) + 8k for k = 0 to 3. Streams d0 to d3 feed the
even tx_mux4 and d4 to d7 the odd one. The tx_mux4 windows of streams s and s + 4 open on phase
s and close on phase s + 1, and both streams are launched on that closing edge (ck90 for d0 and
d4, ck180 for d1 and d5, ck270 for d2 and d6, ck0 for d3 and d7). A stream then changes inside the
375 ps when its window is shut, even behind the logic's own tree on the phases (about 110 ps at
the flow's slow corner). The first launches of a word fall 625, 750, 875 and 1000 ps after the
ck_word edge that loads it, so the constraints time the word register into the launch flops as
two-cycle setup paths. Each phase domain finds the first of its four launches
with a 2-bit slot count of its own. The count's reset value follows from where the domain sits in
the reset chain below, so no signal crosses from one phase domain to another.

The receive side mirrors this. rx_div divides the deskewed 8 GHz clock by four into ck2, and
each slicer's decisions pass their own rx_demux, so every lane delivers eight 2 Gb/s streams
(``rx_stream``) with their 2 GHz clock (``ck2``). Stream s carries serial bit 2(s mod 4) +
floor(s/4) of each group of eight, so d0 to d3 come from the rising-edge slicer's demux and d4 to
d7 from the falling-edge one. The eight streams of a lane change within 120 ps after a rising edge
of ck2 and hold for the rest of the 500 ps. The transistor lane bench takes them in eight
DFFLQNx1 on the falling edge of ck2, and the logic bench models the two blocks.

``rx_deser`` registers the streams on the falling edge of ck2, half a period after they change,
so the logic's tree on ck2 may be up to about 200 ps late and still leave hold to spare. The
groups of eight shift into a 32-bit assembly register, and on every fourth ck2 cycle a 2-bit slot
count writes the assembled word into an eight-entry FIFO with Gray pointers, through a write
enable in the ck2 domain. No clock is generated inside the block, and no flop in the controller
runs faster than 2 GHz. The reader on ck_word starts once it sees two words (``START_LEVEL``),
which leaves the FIFO about half full once the pointer synchronisers are counted. It applies the
5-bit slip across the last two words read, so the slip stays in the ck_word domain. The writer
never stalls. If it catches up with the reader it sets a sticky overflow flag (cause 8), and a
running reader that finds the FIFO empty sets a sticky underflow flag, which the sequencer takes
as a lost receive clock.

A code write reaches the PRBS checker only after the receive latency. The loopback unit bench
measured 3.76 to 5.61 words from the last bit of a word at the slicer to that word at the FIFO
output, over 64 receive clock phases spread across one word at each of rx_div's four start
phases. The earlier deserialiser on the 8 Gb/s slicer outputs gave 4.41 to 6.05 words over the
same 64 phases. Adding one word for the word assembly and one for the checker register gives about
7.6 words, so training ignores the checker for 10 words after each write (the reset value of the
ignore field). A change of transmit pattern also crosses the gearbox, the serialiser and the
channel, so after one the sequencer waits four more words.

Reset
-----

rst_n is asserted asynchronously. Its release is synchronised once, by two flops on ck_word, and
one more ck_word flop then hands it to the phase domains through one retiming flop a hop: ck_word
to ck0, ck0 to ck180 and ck270, and ck180 to ck90. Every hop is a timed path of at least 250 ps.
Each domain takes its own reset from one more flop behind its hop, so no hop flop drives a reset
tree. Every phase therefore leaves reset on a fixed edge after ck_word, whatever the instant of
rst_n, and the streams keep their bit order after every reset. For example, ck0 leaves reset two
of its own edges after a ck_word edge, so its slot count starts at 1, while ck180 and ck270 start
at 2 and ck90 at 3.

A two-flop synchroniser in each phase domain would not do here. When rst_n moves by a few
picoseconds, one domain can leave reset a 2 GHz cycle before or after the others, and its two
streams then carry bits eight places away from the other six. A copy of the RTL with its own
synchroniser on ck0 failed the logic bench's reset_instant case at 24 of 32 reset instants.

Each lane's ck2 is unrelated to these clocks, so rx_deser releases its ck2 domain through a
two-flop synchroniser of its own. Where its slot count starts does not matter, because the slip
absorbs it.

Ports
-----

All widths are for LANES = 8. Lane l of a packed port sits at the obvious slice (for example
``deskew_code[6*l +: 6]``), and the clock lane is lane 8.

============  =====  ============  ============================================================
Port          Dir    Width         Use
============  =====  ============  ============================================================
ck_word       in     1             500 MHz controller clock, rises with every fourth ck0 rise
rst_n         in     1             asynchronous reset, active low
ck_phase      in     4             2 GHz phases ck0, ck90, ck180, ck270 at bits 0 to 3
tx_stream     out    8*LANES       stream s of lane l at [8*l+s], each flop on its launch phase
ck2           in     LANES         2 GHz receive stream clock of each lane, from its rx_div
rx_stream     in     8*LANES       stream s of lane l at [8*l+s] from the two rx_demux, changing
                                   within 120 ps after a rising edge of ck2
det           in     LANES+1       duty detector outputs, asynchronous, clock lane at [LANES]
dcc_code      out    5*(LANES+1)   corrector codes, clock lane at [5*LANES +: 5]
post_code     out    3*LANES       post-tap codes 0 to 7
deskew_code   out    6*LANES       deskew codes 0 to 63
trim_rise     out    6*LANES       rising-edge slicer trim codes 0 to 63
trim_fall     out    6*LANES       falling-edge slicer trim codes 0 to 63
cal           out    LANES         slicer calibration, inputs tied to the common mode
drv_en        out    1             absorber enable; the driver runs with it low
reg_addr      in     8             register word address
reg_wdata     in     32            write data
reg_write     in     1             write strobe, one ck_word cycle
reg_rdata     out    32            data of reg_addr, registered, one cycle later
link_up       out    1             every lane trained and PRBS-checked
cause         out    4             cause code of the first failure, 0 while busy or linked
cause_lane    out    4             lane of that failure, 8 for the clock lane
cause_slicer  out    1             slicer of an offset failure, 0 rising, 1 falling
============  =====  ============  ============================================================

The det bits each pass a two-flop synchroniser. ``ctrl_top`` has the parameter
``DUTY_DET_STEPS_UP`` (default 1), the reset value of the duty direction field. The final mux
duty falls as the corrector code rises, and the detector reads 1 when the duty is above its
trip, so det = 1 must step the code up.

Registers
---------

The bus is one word wide and word addressed. A write takes effect at the ck_word edge where
reg_write is high, and reg_rdata shows the word at reg_addr one cycle later. Unlisted addresses
read as zero.

=========  ============  ======  ============================================================
Address    Name          Access  Fields (reset value)
=========  ============  ======  ============================================================
0x00       ID            R       0x4c560001
0x01       CONTROL       RW      [0] restart the bring-up, write 1 (reads 0);
                                 [1] PRBS15 instead of PRBS7 (0);
                                 [2] det = 1 steps the corrector code up (1);
                                 [6:4] forced pattern (0); [7] force that pattern on every
                                 lane in every step (0)
0x02       STATUS        R       [0] link_up; [7:4] step; [11:8] cause; [15:12] cause_lane;
                                 [16] cause_slicer
0x03       FLAGS         R       [7:0] FIFO overflow per lane; [15:8] FIFO underflow per
                                 lane; [24:16] duty code pinned per corrector
0x04       OFFSET_FLAGS  R       [15:0] trim pinned, bit 2l rising and 2l+1 falling slicer
0x05       TX_WORD       RW      word sent by pattern 4 (0)
0x06       BIAS_WAIT     RW      [15:0] cycles from drv_en to the duty loops (256)
0x07       TIMING        RW      [7:0] words ignored after a code write (10);
                                 [15:8] words checked at each deskew code (16);
                                 [23:16] words averaged a trim step (4);
                                 [31:24] cycles for the detector to settle after a duty
                                 step (32)
0x08       CHECK_WORDS   RW      [15:0] words of the final PRBS check (256)
0x09       OVERRIDE      RW      [8:0] transmit codes of lane 0 to 8 forced; [23:16] receive
                                 codes of lane 0 to 7 forced (0)
0x10+l     TX_CODES      RW      [4:0] dcc; [10:8] post (lanes 0 to 7), for l = 0 to 8
0x20+l     RX_CODES      RW      [5:0] deskew; [13:8] trim_rise; [21:16] trim_fall;
                                 [28:24] slip, for l = 0 to 7
0x30+l     ERRORS        R, W    PRBS bit errors of lane l in the final check and since link
                                 up, saturating; a write clears it
0x40+l     WINDOW        R       [6:0] width in codes of the chosen deskew window
=========  ============  ======  ============================================================

The code registers read the codes that reach the lane. Writing TX_CODES or RX_CODES of a lane
sets its bit in OVERRIDE, and from then on the written codes replace the trained ones on the
outputs. Training still runs on its own copies, so clearing the OVERRIDE bit brings the trained
codes back. Patterns are numbered 0 PRBS7, 1 PRBS15, 2 clock (0x55555555, which the final mux
sends as 1010), 3 alignment word (0x0ff1a4e5) and 4 TX_WORD (5 to 7 also send TX_WORD).
STATUS.step holds the step number of the table below, 0 in the cycle after a restart and 9
after a failure.

Bring-up
--------

The sequencer starts after reset and after a write of CONTROL[0]. Each step below must finish
within its own cycle limit, set generously from the timing fields, or it ends with cause 10. The
first failure stops the sequence and holds its cause until the next restart.

====  ========================  ===============================================  =================
Step  Name                      What happens                                     Cause on failure
====  ========================  ===============================================  =================
1     bias wait                 drv_en is asserted and BIAS_WAIT cycles pass     none
2     duty loops                every lane sends the clock pattern, and each     1, pinned code
                                corrector steps on a majority of 31
                                synchronised det samples until three reversals
3     receive clock check       over 32 cycles every FIFO write pointer must     2, with the lane,
                                move at least 30 times                           or 8 if all stop
4     offset calibration        cal is asserted and each slicer's trim, from     3, with lane and
                                32, steps down on a majority of ones and up      slicer
                                otherwise, until three reversals
5     post and deskew training  at each post code the deskew code sweeps 0 to    5, no passing
                                63 under PRBS, and the post code with the        code; 4, window
                                widest passing window is kept (ties to the       cut off by a
                                lower code), with deskew at its centre           code end
6     word alignment            every lane sends the alignment word and the      6, with the lane
                                slip steps from 0 until four words in a row
                                match
7     PRBS check                the checkers re-seed, then count errors over     7, with the lane
                                CHECK_WORDS words
8     link up                   link_up is asserted and the error counts run     9, loss of lock
4-8   receive clock watchdog    beside each of these steps, every FIFO write     2, with the lane,
                                pointer must move at least once in four words,   or 8 if all stop
                                and no FIFO may underflow
====  ========================  ===============================================  =================

A duty or trim loop flags its code as pinned when the majority asks twice in a row for a step
past an end. A lane with no receive clock is named in step 3, before offset calibration would
walk its trims to an end. An overflow of any FIFO from step 3 on ends the sequence with cause 8.
After link up, a lane that delivers no word, or an all-zero or all-one word, loses lock (cause 9).
Note that a forced pattern or a TX_WORD of all zeros or all ones after link up is read as a loss
of lock too.

A receive clock can also stop after its check. The FIFO would then replay old words or run
empty, and the bring-up would blame the slicers, the deskew or the PRBS check. To avoid that, a
watchdog on ck_word runs from offset calibration to link up. A lane whose synchronised write
pointer has not moved for four words, or whose FIFO underflowed, ends the bring-up or the link
with cause 2, and this cause takes precedence over every other, an overflow included. cause_lane
is 8 (the clock lane) when every lane has lost its clock, and otherwise the first lane that lost
it. The lanes see a dead clock lane up to a word apart through their synchronisers, so a lane
whose pointer has stopped but has not reached four words yet counts as lost too.

Deskew training passes a code when every dwell word arrives with no checker error and no stuck
word. The checker seeds itself from the received bits during the ignore interval and then
free-runs, so a stuck lane counts about half its bits wrong and never passes. After the sweep
the code sits in the middle of the longest run of passing codes (the lower middle for an even
run). Because the code range is wider than one UI, a neighbouring eye can pass at one end. That
run is shorter, so it is not chosen and is not flagged. Only a longest run that touches code 0
or code 63 is flagged. For example, passes at codes 20 to 40 and 58 to 63 give code 30 and no
flag, while passes at codes 0 to 13 give cause 4.

Verification
------------

Every bench keeps the RTL's assertions on. They check that no code steps past an end, that the
FIFO is never read empty, that the write pointer moves one Gray bit at a time, that the sequencer
state and cause agree, and that no output is unknown once reset has been released. Lint and the
generic synthesis were run as follows, the second with ``tee`` because ``-q`` hides the
statistics.

.. code-block:: sh

   verilator --lint-only -Wall -Wno-DECLFILENAME --top-module ctrl_top rtl/*.sv
   yosys -q -p "read_slang rtl/*.sv --top ctrl_top -D SYNTHESIS; synth -top ctrl_top; tee -o stat.txt stat"

=============================================  ==============================================
Check                                          Result
=============================================  ==============================================
Verilator 5.046 lint, first command above      clean
``iverilog -g2012`` on ctrl_top                compiles
Yosys 0.69 generic synthesis, second command   34378 generic cells, no latches
``make logic-reset`` (Icarus)                  unknown_outputs = 0 of 328 output bits
prbs_tb                                        PRBS7 and PRBS15 equal a bit-serial register;
                                               the checker counts one error a flipped bit and
                                               about half the bits of a stuck lane
loopback_tb, 16 receive clock phases over one  bit 0 first on the serial line, every word back
word, four on each rx_div start phase, and     with its slip, no overflow, no underflow, no
ck_word 1 fs either side of its ck0 edge       read gap, latency between 3 and 7 words
loopback_tb, 64 receive clock phases at each   the same in all 256 runs, latency 3.76 to
of rx_div's four start phases                  5.61 words
bringup_tb, LANES = 2, behavioural lane        link up with the expected codes; faults give
                                               cause 2 (no receive clock, and a clock that
                                               stops in offset calibration), 3, 4 and 9 with
                                               the right lane
bringup_tb in Verilator (``--assert``          the same codes and causes in all eight cases,
``--timing``), every flop starting at zero     no assertion failed
the same with random initial values            seven cases as above; case 4 (noise after each
(Verilator's default seed)                     deskew write) ends with cause 5 on lane 0, a
                                               miss
=============================================  ==============================================

The unit benches run under pytest in ``tests/test_logic_units.py``, which holds the figure
reader's tests, the reset and PRBS benches, the first loopback row's 18 runs and the eight
bring-up cases (35 tests, all passed). The 64-phase sweep and the Verilator runs are not part of
it. The closed loop on the C++ lane model is the logic bench's job and is not covered here.

The miss with random initial values comes from the simulation, as far as we can tell. The ck2
domain's reset (``rx_run``) is taken from a flop, and when that flop starts low the simulator
sees no falling edge, so the FIFO's write pointer keeps its random value until ck2 runs while the
reader on ck_word already reads. Lane 0's pointers start out of step, its words reach the
checker four words later than with zeros, and the bench's noise after each deskew write then
falls inside the dwell. Silicon clears the same flops on the level of ``rx_run``. The run stays a
miss until the bench gives every derived reset a falling edge. At other seeds, random initial
values also trip the Gray pointer assertion at the first ck2 edges or the sequencer's assertions
at time zero, before reset has reached the flops.
