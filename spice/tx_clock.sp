* Lugvane transmit clock lane
.subckt tx_clock ckq ck0 dcc4 dcc3 dcc2 dcc1 dcc0 iref vref en outp outn vdd_ser vdd_drv vss

* replica of the data path sending 1010
xdcc ckq dcc4 dcc3 dcc2 dcc1 dcc0 ck ckb vdd_ser vss dcc
xmux vdd_ser vss ck ckb q qb vdd_ser vss tx_mux2
xdet q qb ck0 det vdd_ser vss duty_det

* driver of four slices without a post tap
xmain q qb vdd_drv vdd_drv vdd_drv vb2 vbn outp outn vdd_drv vss drv_slice_x4
xbias iref vref vcm vb2 vb2_rep vbn isense_p isense_n vdd_drv vss drv_bias
xabs isense_p isense_n vb2 vb2_rep ck en vdd_drv vss absorber
xterm outp outn vcm drv_term
.ends tx_clock
