* Lugvane receive data lane
.subckt rx_data inp inn ck ckb rise5 rise4 rise3 rise2 rise1 rise0
+ fall5 fall4 fall3 fall2 fall1 fall0 cal ck2 ck2b even0 even0b even1 even1b odd0 odd0b odd1 odd1b
+ q0 q1 q2 q3 q4 q5 q6 q7 vdd vss
xterm inp inn vcm vss rx_term

* one slicer on each clock edge
xrise inp inn vcm ck rise5 rise4 rise3 rise2 rise1 rise0 cal dout_even even_b vdd vss sa_slicer
xfall inp inn vcm ckb fall5 fall4 fall3 fall2 fall1 fall0 cal dout_odd odd_b vdd vss sa_slicer

* even bits to q0..q3, odd bits to q4..q7, as the deserialiser orders its streams
xeven dout_even ck2 ck2b even0 even0b even1 even1b q0 q1 q2 q3 vdd vss rx_demux
xodd dout_odd ck2 ck2b odd0 odd0b odd1 odd1b q4 q5 q6 q7 vdd vss rx_demux
.ends rx_data
