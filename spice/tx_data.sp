* Lugvane transmit data lane
.subckt tx_data d0 d1 d2 d3 d4 d5 d6 d7 ck0 ck90 ck180 ck270 cki
+ dcc4 dcc3 dcc2 dcc1 dcc0 post2 post1 post0 iref vref en outp outn vdd_ser vdd_drv vss

* quarter-rate serialisers
xeven d0 d1 d2 d3 ck0 ck90 ck180 ck270 even evenb vdd_ser vss tx_mux4
xodd d4 d5 d6 d7 ck0 ck90 ck180 ck270 odd oddb vdd_ser vss tx_mux4

* corrector and final muxes
xdcc cki dcc4 dcc3 dcc2 dcc1 dcc0 ck ckb vdd_ser vss dcc
xfinal even odd ck ckb q qb vdd_ser vss tx_mux2

* post tap from the complementary streams, odd one held for half a period, so pq is the previous bit inverted
xhold vss vdd_ser ckb oddb post_de DLLx1_ASAP7_75t_L
xpost post_de evenb ck ckb pq pqb vdd_ser vss tx_mux2
xdet q qb ck0 det vdd_ser vss duty_det

* main tap of four slices, post tap of one
* drv_slice_x4 is four drv_slice in parallel, derived by the bench from the cell netlist
xmain q qb vdd_drv vdd_drv vdd_drv vb2 vbn outp outn vdd_drv vss drv_slice_x4
xtap pq pqb post2 post1 post0 vb2 vbn outp outn vdd_drv vss drv_slice

* bias, absorber, back termination
xbias iref vref vcm vb2 vb2_rep vbn isense_p isense_n vdd_drv vss drv_bias
xabs isense_p isense_n vb2 vb2_rep ck en vdd_drv vss absorber
xterm outp outn vcm drv_term
.ends tx_data
