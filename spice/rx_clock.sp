* Lugvane receive clock path
.subckt rx_clock inp inn code5 code4 code3 code2 code1 code0 ck ckb vdd vss
xterm inp inn vcm vss rx_term
xbuf inp inn cmos cmosb vdd vss cml2cmos
xdelay cmos cmosb code5 code4 code3 code2 code1 code0 ck ckb vdd vss deskew
.ends rx_clock
