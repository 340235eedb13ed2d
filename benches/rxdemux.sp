* receive demux testbench: rx_div and both rx_demux on the 8 GHz receive clock

* The run folder holds the corner's header and cells, and each run writes stimulus.spice with
* its clock and data sources, its stop time (stop) and step limit (tmax), and any tolerances.
.include header.spice
.include cells.spice
.include stimulus.spice

* supplies
vbench vbench 0 {vdd}
vdiv vdd_div 0 {vdd}
vdemux vdd_demux 0 {vdd}
vss vss 0 0

* 8 GHz clock
* An INVx3 at the end stands in for the deskew's 8-fin output stage, and another INVx3's input
* for the 20 fins of slicer clock gates on the same net.
xdrive1_ck vss vbench ck_src ck_n INVx4_ASAP7_75t_L
xdrive2_ck vss vbench ck_n ck INVx3_ASAP7_75t_L
xslicer_ck vss vbench ck ck_slicer INVx3_ASAP7_75t_L
xdrive1_ckb vss vbench ckb_src ckb_n INVx4_ASAP7_75t_L
xdrive2_ckb vss vbench ckb_n ckb INVx3_ASAP7_75t_L
xslicer_ckb vss vbench ckb ckb_slicer INVx3_ASAP7_75t_L

* slicer decisions
* INVx1 is about as strong as the slicer's own output stage.
xdata1_even vss vbench d_even_src d_even_n INVx4_ASAP7_75t_L
xdata2_even vss vbench d_even_n d_even INVx1_ASAP7_75t_L
xdata1_odd vss vbench d_odd_src d_odd_n INVx4_ASAP7_75t_L
xdata2_odd vss vbench d_odd_n d_odd INVx1_ASAP7_75t_L

* divider and demuxes
xdiv ck ckb ck2 ck2b even0 even0b even1 even1b odd0 odd0b odd1 odd1b vdd_div vss rx_div
xeven d_even ck2 ck2b even0 even0b even1 even1b q0 q1 q2 q3 vdd_demux vss rx_demux
xodd d_odd ck2 ck2b odd0 odd0b odd1 odd1b q4 q5 q6 q7 vdd_demux vss rx_demux

* deserialiser inputs
* The lane's logic takes each stream into a DFFLQNx1, whose D pin is 3+3 gate fins like an INVx1
* and whose clock pin is 2+2 like an INVxp67, so these inputs stand in for the flops.
xload_q0 vss vbench q0 q0_n INVx1_ASAP7_75t_L
xload_q1 vss vbench q1 q1_n INVx1_ASAP7_75t_L
xload_q2 vss vbench q2 q2_n INVx1_ASAP7_75t_L
xload_q3 vss vbench q3 q3_n INVx1_ASAP7_75t_L
xload_q4 vss vbench q4 q4_n INVx1_ASAP7_75t_L
xload_q5 vss vbench q5 q5_n INVx1_ASAP7_75t_L
xload_q6 vss vbench q6 q6_n INVx1_ASAP7_75t_L
xload_q7 vss vbench q7 q7_n INVx1_ASAP7_75t_L
xclock_0 vss vbench ck2 ck2_n0 INVxp67_ASAP7_75t_L
xclock_1 vss vbench ck2 ck2_n1 INVxp67_ASAP7_75t_L
xclock_2 vss vbench ck2 ck2_n2 INVxp67_ASAP7_75t_L
xclock_3 vss vbench ck2 ck2_n3 INVxp67_ASAP7_75t_L
xclock_4 vss vbench ck2 ck2_n4 INVxp67_ASAP7_75t_L
xclock_5 vss vbench ck2 ck2_n5 INVxp67_ASAP7_75t_L
xclock_6 vss vbench ck2 ck2_n6 INVxp67_ASAP7_75t_L
xclock_7 vss vbench ck2 ck2_n7 INVxp67_ASAP7_75t_L

.option method=trap klu
.tran 0.5p {stop} 0 {tmax} uic
.control
run
wrdata rxdemux.dat v(ck) v(ckb) v(ck2) v(d_even) v(d_odd) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) i(vdiv) i(vdemux)
.endc
.end
