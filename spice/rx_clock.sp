* Lugvane receive clock path
.subckt rx_clock inp inn code5 code4 code3 code2 code1 code0 ck ckb ck2 ck2b even0 even0b even1 even1b
+ odd0 odd0b odd1 odd1b vdd vss
xterm inp inn vcm vss rx_term
xbuf inp inn cmos cmosb vdd vss cml2cmos
xdelay cmos cmosb code5 code4 code3 code2 code1 code0 ck ckb vdd vss deskew
xdiv ck ckb ck2 ck2b even0 even0b even1 even1b odd0 odd0b odd1 odd1b vdd vss rx_div
.ends rx_clock
