* Lugvane lane: data and clock, transmit and receive

.subckt lane d0 d1 d2 d3 d4 d5 d6 d7 ck0 ck90 ck180 ck270 cki ckq
+ dccd4 dccd3 dccd2 dccd1 dccd0 dccc4 dccc3 dccc2 dccc1 dccc0 post2 post1 post0
+ dsk5 dsk4 dsk3 dsk2 dsk1 dsk0 rise5 rise4 rise3 rise2 rise1 rise0 fall5 fall4 fall3 fall2 fall1 fall0
+ cal en iref_data iref_clock vref
+ txdp txdn txcp txcn rxdp rxdn rxcp rxcn rx_d0 rx_d1 rx_d2 rx_d3 rx_d4 rx_d5 rx_d6 rx_d7 ck2
+ vdd_ser vdd_drv vdd_rxd vdd_rxc vss

xtxd d0 d1 d2 d3 d4 d5 d6 d7 ck0 ck90 ck180 ck270 cki dccd4 dccd3 dccd2 dccd1 dccd0
+ post2 post1 post0 iref_data vref en txdp txdn vdd_ser vdd_drv vss tx_data
xtxc ckq ck0 dccc4 dccc3 dccc2 dccc1 dccc0 iref_clock vref en txcp txcn vdd_ser vdd_drv vss tx_clock

xrxc rxcp rxcn dsk5 dsk4 dsk3 dsk2 dsk1 dsk0 ck ckb ck2 ck2b even0 even0b even1 even1b
+ odd0 odd0b odd1 odd1b vdd_rxc vss rx_clock
xrxd rxdp rxdn ck ckb rise5 rise4 rise3 rise2 rise1 rise0 fall5 fall4 fall3 fall2 fall1 fall0
+ cal ck2 ck2b even0 even0b even1 even1b odd0 odd0b odd1 odd1b
+ rx_d0 rx_d1 rx_d2 rx_d3 rx_d4 rx_d5 rx_d6 rx_d7 vdd_rxd vss rx_data
.ends lane
