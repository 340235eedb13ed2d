* Lugvane receive data lane
.subckt rx_data inp inn ck ckb rise5 rise4 rise3 rise2 rise1 rise0
+ fall5 fall4 fall3 fall2 fall1 fall0 cal dout_even dout_odd vdd vss
xterm inp inn vcm vss rx_term

* one slicer on each clock edge
xrise inp inn vcm ck rise5 rise4 rise3 rise2 rise1 rise0 cal dout_even even_b vdd vss sa_slicer
xfall inp inn vcm ckb fall5 fall4 fall3 fall2 fall1 fall0 cal dout_odd odd_b vdd vss sa_slicer
.ends rx_data
