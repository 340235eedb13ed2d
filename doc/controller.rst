Lane controller
===============

The controller brings up eight data lanes and the clock lane and then watches the link. It runs
on ck_word (500 MHz, ck0 divided by four) and handles one 32-bit word a lane each cycle. Because
it sees both ends of the link, it can choose what each transmitter sends and check what each
receiver returns, so every loop is closed inside the logic. The RTL is in ``rtl/``, one module a
file, with ``ctrl_top`` at the top.

Each data lane has a transmit gearbox with its own PRBS generator, a receive deserialiser with a
word FIFO, a PRBS checker, a duty loop, two offset loops (one a slicer) and the post and deskew
training. The clock lane has only its duty loop. A sequencer (``ctrl_seq``) starts every loop in
turn, and the register block (``ctrl_regs``) holds the settings, the code overrides, the status
and the error counts.

Words and streams
-----------------

Bit 0 of a word is sent first. ``tx_gearbox`` splits the word into eight 2 Gb/s streams, and
stream s carries word bits 2(s mod 4) + floor(s/4) + 8k for k = 0 to 3. Streams d0 to d3 feed the
even tx_mux4 and d4 to d7 the odd one. Each stream flop runs on the phase that rises half a
period after its tx_mux4 window opens (ck180 for d0 and d4, ck270 for d1 and d5, ck0 for d2 and
d6, ck90 for d3 and d7). A toggle flips on every ck_word edge, and each phase domain finds the
first of its four launches in a word from the toggle's change. The ck_word tree is far deeper than
the phase trees (about 300 against 110 ps at the flow's slow corner), so only ck270 samples the
toggle, 375 ps after it moves. ck180 and ck90 take it from ck270, and ck0 takes it from ck180, each
at least 250 ps after it moved there. ck180 and ck0 launch on the edge that sees the new toggle.
ck270 and ck90 launch one cycle of their own later, comparing the toggle with their own copy a
cycle older, because it reaches them only 125 ps before the launch is due. The first launches of a
word then fall 750, 875, 1000 and 1125 ps after the ck_word edge, in the order ck180, ck270, ck0,
ck90. A flop alone takes about 90 ps of a 125 ps hop at the slow corner, so no hop of 125 ps
carries logic. ck0 never samples the toggle itself, because its edge coincides with the ck_word
edge and a simulator or the silicon could see the toggle on either side of it.

``rx_deser`` shifts the even bits in on the rising edge of ck_rx and the odd bits on the falling
edge. A Johnson counter of eight flops and a one-hot ring of 16 flops, both released by the
receive domain's own reset synchroniser, mark the 16 slots of a word. The word clock is the
Johnson counter's top flop behind a gate, and the ring's flops select a hold register that copies
the even half in four groups of four on four consecutive slots, so no select reaches more than
four flops inside one 125 ps cycle. A group loaded k slots early takes its bits k places further
up the shift register, so the held word equals a copy of the whole shift register on the last
slot. The word clock rises two slots after that and loads the word, taking the odd bits from their
falling-edge shift register. The shift and hold registers have no reset, since the FIFO is written
only once the word clock runs. The word clock then
applies the 5-bit slip across two consecutive words and writes an eight-entry FIFO with Gray
pointers. The writer never stalls. If it catches up with the reader it sets a sticky overflow
flag (cause 8). The reader on ck_word starts once it sees two words, which leaves the FIFO about
half full once the pointer synchronisers are counted, and it never reads an empty FIFO.

A code write reaches the PRBS checker only after the receive latency. Over 64 receive clock
phases spread across one word, the unit bench measured 4.4 to 6.2 words from the last bit of a
word at the slicer to that word at the FIFO output. Adding one word for the word assembly and one
for the checker register gives about 8.2 words, so training ignores the checker for 10 words
after each write (the reset value of the ignore field). A change of transmit pattern also crosses
the gearbox, the serialiser and the channel, so after one the sequencer waits four more words.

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
ck_rx         in     LANES         deskewed 8 GHz receive clock of each lane
rx_even       in     LANES         rising-edge slicer decisions (even bits)
rx_odd        in     LANES         falling-edge slicer decisions (odd bits)
det           in     LANES+1       duty detector outputs, asynchronous, clock lane at [LANES]
dcc_code      out    5*(LANES+1)   corrector codes, clock lane at [5*LANES +: 5]
post_code     out    3*LANES       post-tap codes 0 to 7
deskew_code   out    6*LANES       deskew codes 0 to 63
trim_rise     out    6*LANES       rising-edge slicer trim codes 0 to 63
trim_fall     out    6*LANES       falling-edge slicer trim codes 0 to 63
cal           out    LANES         slicer calibration, inputs tied to the common mode
drv_en        out    1             driver and absorber enable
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
0x03       FLAGS         R       [7:0] FIFO overflow per lane; [24:16] duty code pinned per
                                 corrector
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
                                corrector steps on a majority of 31 synchronised
                                det samples until three reversals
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
====  ========================  ===============================================  =================

A duty or trim loop flags its code as pinned when the majority asks twice in a row for a step
past an end. A lane with no receive clock is named in step 3, before offset calibration would
walk its trims to an end. An overflow of any FIFO from step 3 on ends the sequence with cause 8.
After link up, a lane that delivers no word, or an all-zero or all-one word, loses lock (cause 9).
Note that a forced pattern or a TX_WORD of all zeros or all ones after link up is read as a loss
of lock too.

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
state and cause agree, and that no output is unknown once reset has been released.

=============================================  ==============================================
Check                                          Result
=============================================  ==============================================
``verilator --lint-only -Wall`` on ctrl_top    clean, no waivers
``iverilog -g2012`` on ctrl_top                compiles
Yosys read_slang and ``synth -top ctrl_top``   34691 generic cells, no latches
``make logic-reset`` (Icarus)                  unknown_outputs = 0 of 328 output bits
prbs_tb                                        PRBS7 and PRBS15 equal a bit-serial register;
                                               the checker counts one error a flipped bit and
                                               about half the bits of a stuck lane
loopback_tb, 64 receive clock phases           bit 0 first on the serial line, every word back
                                               with its slip, no overflow, no read gap
bringup_tb, LANES = 2, behavioural lane        link up with the expected codes; faults give
                                               causes 2, 3, 4 and 9 with the right lane
bringup_tb in Verilator (``--assert``,         the same codes and causes in all seven cases,
random initial values)                         no assertion failed
=============================================  ==============================================

The unit benches run under pytest in ``tests/test_logic_units.py`` (16 of the 64 phases, and
seven bring-up cases). The closed loop on the C++ lane model is the logic bench's job and is
not covered here.
