* receive clock bench
* Run from its run folder, which holds the corner's header and cells and the stimulus that the
* bench script writes there (the far-end clock source and the six code inputs).
.include header.spice
.include cells.spice
.include spice/channel.sp
.include rxclk_stimulus.sp

* supplies and reference
vbench vdd 0 {vdd}
vrx vdd_rx 0 {vdd}
vref vref 0 0.35

* channel, receive termination, clock path
xline txp txn rxp rxn channel
xterm rxp rxn rxcm 0 rx_term
xbuf rxp rxn cmos cmosb vdd_rx 0 cml2cmos
xdly cmos cmosb code5 code4 code3 code2 code1 code0 ck ckb vdd_rx 0 deskew

* one slicer on each clock, inputs parked at the reference
xrise vref vref vref ck 0 0 0 0 0 0 0 qrise qriseb vdd 0 sa_slicer
xfall vref vref vref ckb 0 0 0 0 0 0 0 qfall qfallb vdd 0 sa_slicer

* divider as in the lane, on the receive clock's supply
* Its 1-fin clock buffers are all that it puts on ck and ckb, and nothing behind them reaches
* back, so the demuxes and the logic's gates that the lane hangs on its outputs are left out,
* which takes about 44% off the run. Without them every delay at tt and ss moved by 0.002 ps at
* most and the duty by 0.02 ps, and the window margin, steps and duty at ff read within 0.005 ps
* of CI 0c0b8a6. The power on vdd_rx then leaves out their load on the divider, 0.015 mW at the
* trained code at tt and 0.007 mW at ss.
xdiv ck ckb ck2 ck2b even0 even0b even1 even1b odd0 odd0b odd1 odd1b vdd_rx 0 rx_div

* The AC-coupled front end sits at its trip point at DC, so the operating point
* starts from one clock state to keep the deskew chains off their trip points.
.ic v(cmos)={vdd} v(cmosb)=0 v(xbuf.zp)={vdd} v(xbuf.zn)=0
* The deskew chains start from the same state, which keeps the operating point at ss
* free of a singular first iteration.
.ic v(xdly.ck_d1)=0 v(xdly.ck_1)=0 v(xdly.ckb_d1)={vdd} v(xdly.ckb_1)={vdd}
.ic v(xdly.ck_d2)={vdd} v(xdly.ck_2)={vdd} v(xdly.ckb_d2)=0 v(xdly.ckb_2)=0
.ic v(xdly.ck_d3)=0 v(xdly.ck_3)=0 v(xdly.ckb_d3)={vdd} v(xdly.ckb_3)={vdd}
.ic v(xdly.ck_d4)={vdd} v(xdly.ck_4)={vdd} v(xdly.ckb_d4)=0 v(xdly.ckb_4)=0
.ic v(xdly.ck_d5)=0 v(xdly.ck_5)=0 v(xdly.ckb_d5)={vdd} v(xdly.ckb_5)={vdd}
.ic v(ck)={vdd} v(ckb)=0

* 10 Gohm from every node to ground, 70 pA at the rail, came in because the demuxes found no
* operating point at ff and -40 C without it. It stays, as the delay tables were taken with it.
* The trapezoidal rule at a 2 ps step took 45% less time, but it read the duty at ss 0.68 ps
* higher, past its limit, so gear stays at 1 ps.
.option method=gear rshunt=1e10

* 3.5 ns to settle, then the 64 codes, and half a period past the last
.tran 0.5p 50.0625n 0 1p

.control
run
wrdata rxclk.dat v(rxp) v(rxn) v(cmos) v(cmosb) v(ck) v(ckb) v(xdly.ck_2) v(xdly.ck_4) v(xdly.ckb_2) v(xdly.ckb_4) i(vrx)
.endc
.end
