v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=de}
C {ipin.sym} -400 40 0 0 {name=p2 lab=do}
C {ipin.sym} -400 80 0 0 {name=p3 lab=ck}
C {ipin.sym} -400 120 0 0 {name=p4 lab=ckb}
C {opin.sym} -400 160 0 0 {name=p5 lab=q}
C {opin.sym} -400 200 0 0 {name=p6 lab=qb}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vss}
C {pmos4.sym} 0 0 0 0 {name=MP1 model=pmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=ck_local}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ckb}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {local clock, drives 24 fins} 40 -70 0 0 0.2 0.2 {}
C {nmos4.sym} 260 0 0 0 {name=MN1 model=nmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=ck_local}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=ckb}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vss}
T {local clock, drives 24 fins} 300 -70 0 0 0.2 0.2 {}
C {pmos4.sym} 520 0 0 0 {name=MP2 model=pmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {lab_pin.sym} 540 30 0 0 {name=l9 lab=ckb_local}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=ck}
C {lab_pin.sym} 540 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=vdd}
T {local clock, drives 24 fins} 560 -70 0 0 0.2 0.2 {}
C {nmos4.sym} 780 0 0 0 {name=MN2 model=nmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=ckb_local}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=ck}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=vss}
T {local clock, drives 24 fins} 820 -70 0 0 0.2 0.2 {}
C {pmos4.sym} 1040 0 0 0 {name=MP3 model=pmos_lvt w=0 l=20n extra="nfin=3" m=1}
C {lab_pin.sym} 1060 30 0 0 {name=l17 lab=even_in_pu}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=de}
C {lab_pin.sym} 1060 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=vdd}
T {input stage, load like a kit latch} 1080 -70 0 0 0.2 0.2 {}
C {pmos4.sym} 1300 0 0 0 {name=MP4 model=pmos_lvt w=0 l=20n extra="nfin=3" m=1}
C {lab_pin.sym} 1320 30 0 0 {name=l21 lab=even_n}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=ck_local}
C {lab_pin.sym} 1320 -30 0 0 {name=l23 lab=even_in_pu}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=vdd}
T {input stage, load like a kit latch} 1340 -70 0 0 0.2 0.2 {}
C {nmos4.sym} 1560 0 0 0 {name=MN3 model=nmos_lvt w=0 l=20n extra="nfin=3" m=1}
C {lab_pin.sym} 1580 -30 0 0 {name=l25 lab=even_n}
C {lab_pin.sym} 1540 0 0 0 {name=l26 lab=ckb_local}
C {lab_pin.sym} 1580 30 0 0 {name=l27 lab=even_in_pd}
C {lab_pin.sym} 1580 0 0 0 {name=l28 lab=vss}
T {input stage, load like a kit latch} 1600 -70 0 0 0.2 0.2 {}
C {nmos4.sym} 1820 0 0 0 {name=MN4 model=nmos_lvt w=0 l=20n extra="nfin=3" m=1}
C {lab_pin.sym} 1840 -30 0 0 {name=l29 lab=even_in_pd}
C {lab_pin.sym} 1800 0 0 0 {name=l30 lab=de}
C {lab_pin.sym} 1840 30 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1840 0 0 0 {name=l32 lab=vss}
T {input stage, load like a kit latch} 1860 -70 0 0 0.2 0.2 {}
C {pmos4.sym} 2080 0 0 0 {name=MP5 model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 2100 30 0 0 {name=l33 lab=even_p}
C {lab_pin.sym} 2060 0 0 0 {name=l34 lab=even_n}
C {lab_pin.sym} 2100 -30 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 2100 0 0 0 {name=l36 lab=vdd}
T {drives mux and keeper} 2120 -70 0 0 0.2 0.2 {}
C {nmos4.sym} 2340 0 0 0 {name=MN5 model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 2360 -30 0 0 {name=l37 lab=even_p}
C {lab_pin.sym} 2320 0 0 0 {name=l38 lab=even_n}
C {lab_pin.sym} 2360 30 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 2360 0 0 0 {name=l40 lab=vss}
T {drives mux and keeper} 2380 -70 0 0 0.2 0.2 {}
C {pmos4.sym} 2600 0 0 0 {name=MP6 model=pmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 2620 30 0 0 {name=l41 lab=even_keep_pu}
C {lab_pin.sym} 2580 0 0 0 {name=l42 lab=even_p}
C {lab_pin.sym} 2620 -30 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 2620 0 0 0 {name=l44 lab=vdd}
T {keeper, one fin} 2640 -70 0 0 0.2 0.2 {}
C {pmos4.sym} 2860 0 0 0 {name=MP7 model=pmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 2880 30 0 0 {name=l45 lab=even_n}
C {lab_pin.sym} 2840 0 0 0 {name=l46 lab=ckb_local}
C {lab_pin.sym} 2880 -30 0 0 {name=l47 lab=even_keep_pu}
C {lab_pin.sym} 2880 0 0 0 {name=l48 lab=vdd}
T {keeper, one fin} 2900 -70 0 0 0.2 0.2 {}
C {nmos4.sym} 0 260 0 0 {name=MN6 model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 20 230 0 0 {name=l49 lab=even_n}
C {lab_pin.sym} -20 260 0 0 {name=l50 lab=ck_local}
C {lab_pin.sym} 20 290 0 0 {name=l51 lab=even_keep_pd}
C {lab_pin.sym} 20 260 0 0 {name=l52 lab=vss}
T {keeper, one fin} 40 190 0 0 0.2 0.2 {}
C {nmos4.sym} 260 260 0 0 {name=MN7 model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 280 230 0 0 {name=l53 lab=even_keep_pd}
C {lab_pin.sym} 240 260 0 0 {name=l54 lab=even_p}
C {lab_pin.sym} 280 290 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 280 260 0 0 {name=l56 lab=vss}
T {keeper, one fin} 300 190 0 0 0.2 0.2 {}
C {pmos4.sym} 520 260 0 0 {name=MP8 model=pmos_lvt w=0 l=20n extra="nfin=3" m=1}
C {lab_pin.sym} 540 290 0 0 {name=l57 lab=odd_in_pu}
C {lab_pin.sym} 500 260 0 0 {name=l58 lab=do}
C {lab_pin.sym} 540 230 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 540 260 0 0 {name=l60 lab=vdd}
T {input stage, load like a kit latch} 560 190 0 0 0.2 0.2 {}
C {pmos4.sym} 780 260 0 0 {name=MP9 model=pmos_lvt w=0 l=20n extra="nfin=3" m=1}
C {lab_pin.sym} 800 290 0 0 {name=l61 lab=odd_n}
C {lab_pin.sym} 760 260 0 0 {name=l62 lab=ckb_local}
C {lab_pin.sym} 800 230 0 0 {name=l63 lab=odd_in_pu}
C {lab_pin.sym} 800 260 0 0 {name=l64 lab=vdd}
T {input stage, load like a kit latch} 820 190 0 0 0.2 0.2 {}
C {nmos4.sym} 1040 260 0 0 {name=MN8 model=nmos_lvt w=0 l=20n extra="nfin=3" m=1}
C {lab_pin.sym} 1060 230 0 0 {name=l65 lab=odd_n}
C {lab_pin.sym} 1020 260 0 0 {name=l66 lab=ck_local}
C {lab_pin.sym} 1060 290 0 0 {name=l67 lab=odd_in_pd}
C {lab_pin.sym} 1060 260 0 0 {name=l68 lab=vss}
T {input stage, load like a kit latch} 1080 190 0 0 0.2 0.2 {}
C {nmos4.sym} 1300 260 0 0 {name=MN9 model=nmos_lvt w=0 l=20n extra="nfin=3" m=1}
C {lab_pin.sym} 1320 230 0 0 {name=l69 lab=odd_in_pd}
C {lab_pin.sym} 1280 260 0 0 {name=l70 lab=do}
C {lab_pin.sym} 1320 290 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1320 260 0 0 {name=l72 lab=vss}
T {input stage, load like a kit latch} 1340 190 0 0 0.2 0.2 {}
C {pmos4.sym} 1560 260 0 0 {name=MP10 model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 1580 290 0 0 {name=l73 lab=odd_p}
C {lab_pin.sym} 1540 260 0 0 {name=l74 lab=odd_n}
C {lab_pin.sym} 1580 230 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 1580 260 0 0 {name=l76 lab=vdd}
T {drives mux and keeper} 1600 190 0 0 0.2 0.2 {}
C {nmos4.sym} 1820 260 0 0 {name=MN10 model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 1840 230 0 0 {name=l77 lab=odd_p}
C {lab_pin.sym} 1800 260 0 0 {name=l78 lab=odd_n}
C {lab_pin.sym} 1840 290 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1840 260 0 0 {name=l80 lab=vss}
T {drives mux and keeper} 1860 190 0 0 0.2 0.2 {}
C {pmos4.sym} 2080 260 0 0 {name=MP11 model=pmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 2100 290 0 0 {name=l81 lab=odd_keep_pu}
C {lab_pin.sym} 2060 260 0 0 {name=l82 lab=odd_p}
C {lab_pin.sym} 2100 230 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 2100 260 0 0 {name=l84 lab=vdd}
T {keeper, one fin} 2120 190 0 0 0.2 0.2 {}
C {pmos4.sym} 2340 260 0 0 {name=MP12 model=pmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 2360 290 0 0 {name=l85 lab=odd_n}
C {lab_pin.sym} 2320 260 0 0 {name=l86 lab=ck_local}
C {lab_pin.sym} 2360 230 0 0 {name=l87 lab=odd_keep_pu}
C {lab_pin.sym} 2360 260 0 0 {name=l88 lab=vdd}
T {keeper, one fin} 2380 190 0 0 0.2 0.2 {}
C {nmos4.sym} 2600 260 0 0 {name=MN11 model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 2620 230 0 0 {name=l89 lab=odd_n}
C {lab_pin.sym} 2580 260 0 0 {name=l90 lab=ckb_local}
C {lab_pin.sym} 2620 290 0 0 {name=l91 lab=odd_keep_pd}
C {lab_pin.sym} 2620 260 0 0 {name=l92 lab=vss}
T {keeper, one fin} 2640 190 0 0 0.2 0.2 {}
C {nmos4.sym} 2860 260 0 0 {name=MN12 model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 2880 230 0 0 {name=l93 lab=odd_keep_pd}
C {lab_pin.sym} 2840 260 0 0 {name=l94 lab=odd_p}
C {lab_pin.sym} 2880 290 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 2880 260 0 0 {name=l96 lab=vss}
T {keeper, one fin} 2900 190 0 0 0.2 0.2 {}
C {pmos4.sym} 0 520 0 0 {name=MP13 model=pmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {lab_pin.sym} 20 550 0 0 {name=l97 lab=sel_even_n_pu}
C {lab_pin.sym} -20 520 0 0 {name=l98 lab=even_p}
C {lab_pin.sym} 20 490 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 20 520 0 0 {name=l100 lab=vdd}
T {mux stack, fast 62 ps slot} 40 450 0 0 0.2 0.2 {}
C {pmos4.sym} 260 520 0 0 {name=MP14 model=pmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {lab_pin.sym} 280 550 0 0 {name=l101 lab=mux_n}
C {lab_pin.sym} 240 520 0 0 {name=l102 lab=ckb_local}
C {lab_pin.sym} 280 490 0 0 {name=l103 lab=sel_even_n_pu}
C {lab_pin.sym} 280 520 0 0 {name=l104 lab=vdd}
T {mux stack, fast 62 ps slot} 300 450 0 0 0.2 0.2 {}
C {nmos4.sym} 520 520 0 0 {name=MN13 model=nmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {lab_pin.sym} 540 490 0 0 {name=l105 lab=mux_n}
C {lab_pin.sym} 500 520 0 0 {name=l106 lab=ck_local}
C {lab_pin.sym} 540 550 0 0 {name=l107 lab=sel_even_n_pd}
C {lab_pin.sym} 540 520 0 0 {name=l108 lab=vss}
T {mux stack, fast 62 ps slot} 560 450 0 0 0.2 0.2 {}
C {nmos4.sym} 780 520 0 0 {name=MN14 model=nmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {lab_pin.sym} 800 490 0 0 {name=l109 lab=sel_even_n_pd}
C {lab_pin.sym} 760 520 0 0 {name=l110 lab=even_p}
C {lab_pin.sym} 800 550 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 800 520 0 0 {name=l112 lab=vss}
T {mux stack, fast 62 ps slot} 820 450 0 0 0.2 0.2 {}
C {pmos4.sym} 1040 520 0 0 {name=MP15 model=pmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {lab_pin.sym} 1060 550 0 0 {name=l113 lab=sel_odd_n_pu}
C {lab_pin.sym} 1020 520 0 0 {name=l114 lab=odd_p}
C {lab_pin.sym} 1060 490 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 1060 520 0 0 {name=l116 lab=vdd}
T {mux stack, fast 62 ps slot} 1080 450 0 0 0.2 0.2 {}
C {pmos4.sym} 1300 520 0 0 {name=MP16 model=pmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {lab_pin.sym} 1320 550 0 0 {name=l117 lab=mux_n}
C {lab_pin.sym} 1280 520 0 0 {name=l118 lab=ck_local}
C {lab_pin.sym} 1320 490 0 0 {name=l119 lab=sel_odd_n_pu}
C {lab_pin.sym} 1320 520 0 0 {name=l120 lab=vdd}
T {mux stack, fast 62 ps slot} 1340 450 0 0 0.2 0.2 {}
C {nmos4.sym} 1560 520 0 0 {name=MN15 model=nmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {lab_pin.sym} 1580 490 0 0 {name=l121 lab=mux_n}
C {lab_pin.sym} 1540 520 0 0 {name=l122 lab=ckb_local}
C {lab_pin.sym} 1580 550 0 0 {name=l123 lab=sel_odd_n_pd}
C {lab_pin.sym} 1580 520 0 0 {name=l124 lab=vss}
T {mux stack, fast 62 ps slot} 1600 450 0 0 0.2 0.2 {}
C {nmos4.sym} 1820 520 0 0 {name=MN16 model=nmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {lab_pin.sym} 1840 490 0 0 {name=l125 lab=sel_odd_n_pd}
C {lab_pin.sym} 1800 520 0 0 {name=l126 lab=odd_p}
C {lab_pin.sym} 1840 550 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 1840 520 0 0 {name=l128 lab=vss}
T {mux stack, fast 62 ps slot} 1860 450 0 0 0.2 0.2 {}
C {pmos4.sym} 2080 520 0 0 {name=MP17 model=pmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {lab_pin.sym} 2100 550 0 0 {name=l129 lab=sel_even_p_pu}
C {lab_pin.sym} 2060 520 0 0 {name=l130 lab=even_n}
C {lab_pin.sym} 2100 490 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 2100 520 0 0 {name=l132 lab=vdd}
T {mux stack, fast 62 ps slot} 2120 450 0 0 0.2 0.2 {}
C {pmos4.sym} 2340 520 0 0 {name=MP18 model=pmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {lab_pin.sym} 2360 550 0 0 {name=l133 lab=mux_p}
C {lab_pin.sym} 2320 520 0 0 {name=l134 lab=ckb_local}
C {lab_pin.sym} 2360 490 0 0 {name=l135 lab=sel_even_p_pu}
C {lab_pin.sym} 2360 520 0 0 {name=l136 lab=vdd}
T {mux stack, fast 62 ps slot} 2380 450 0 0 0.2 0.2 {}
C {nmos4.sym} 2600 520 0 0 {name=MN17 model=nmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {lab_pin.sym} 2620 490 0 0 {name=l137 lab=mux_p}
C {lab_pin.sym} 2580 520 0 0 {name=l138 lab=ck_local}
C {lab_pin.sym} 2620 550 0 0 {name=l139 lab=sel_even_p_pd}
C {lab_pin.sym} 2620 520 0 0 {name=l140 lab=vss}
T {mux stack, fast 62 ps slot} 2640 450 0 0 0.2 0.2 {}
C {nmos4.sym} 2860 520 0 0 {name=MN18 model=nmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {lab_pin.sym} 2880 490 0 0 {name=l141 lab=sel_even_p_pd}
C {lab_pin.sym} 2840 520 0 0 {name=l142 lab=even_n}
C {lab_pin.sym} 2880 550 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 2880 520 0 0 {name=l144 lab=vss}
T {mux stack, fast 62 ps slot} 2900 450 0 0 0.2 0.2 {}
C {pmos4.sym} 0 780 0 0 {name=MP19 model=pmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {lab_pin.sym} 20 810 0 0 {name=l145 lab=sel_odd_p_pu}
C {lab_pin.sym} -20 780 0 0 {name=l146 lab=odd_n}
C {lab_pin.sym} 20 750 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 20 780 0 0 {name=l148 lab=vdd}
T {mux stack, fast 62 ps slot} 40 710 0 0 0.2 0.2 {}
C {pmos4.sym} 260 780 0 0 {name=MP20 model=pmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {lab_pin.sym} 280 810 0 0 {name=l149 lab=mux_p}
C {lab_pin.sym} 240 780 0 0 {name=l150 lab=ck_local}
C {lab_pin.sym} 280 750 0 0 {name=l151 lab=sel_odd_p_pu}
C {lab_pin.sym} 280 780 0 0 {name=l152 lab=vdd}
T {mux stack, fast 62 ps slot} 300 710 0 0 0.2 0.2 {}
C {nmos4.sym} 520 780 0 0 {name=MN19 model=nmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {lab_pin.sym} 540 750 0 0 {name=l153 lab=mux_p}
C {lab_pin.sym} 500 780 0 0 {name=l154 lab=ckb_local}
C {lab_pin.sym} 540 810 0 0 {name=l155 lab=sel_odd_p_pd}
C {lab_pin.sym} 540 780 0 0 {name=l156 lab=vss}
T {mux stack, fast 62 ps slot} 560 710 0 0 0.2 0.2 {}
C {nmos4.sym} 780 780 0 0 {name=MN20 model=nmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {lab_pin.sym} 800 750 0 0 {name=l157 lab=sel_odd_p_pd}
C {lab_pin.sym} 760 780 0 0 {name=l158 lab=odd_n}
C {lab_pin.sym} 800 810 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 800 780 0 0 {name=l160 lab=vss}
T {mux stack, fast 62 ps slot} 820 710 0 0 0.2 0.2 {}
C {pmos4.sym} 1040 780 0 0 {name=MP21 model=pmos_lvt w=0 l=20n extra="nfin=8" m=1}
C {lab_pin.sym} 1060 810 0 0 {name=l161 lab=q}
C {lab_pin.sym} 1020 780 0 0 {name=l162 lab=mux_n}
C {lab_pin.sym} 1060 750 0 0 {name=l163 lab=vdd}
C {lab_pin.sym} 1060 780 0 0 {name=l164 lab=vdd}
T {drives 4 fF predriver} 1080 710 0 0 0.2 0.2 {}
C {nmos4.sym} 1300 780 0 0 {name=MN21 model=nmos_lvt w=0 l=20n extra="nfin=8" m=1}
C {lab_pin.sym} 1320 750 0 0 {name=l165 lab=q}
C {lab_pin.sym} 1280 780 0 0 {name=l166 lab=mux_n}
C {lab_pin.sym} 1320 810 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 1320 780 0 0 {name=l168 lab=vss}
T {drives 4 fF predriver} 1340 710 0 0 0.2 0.2 {}
C {pmos4.sym} 1560 780 0 0 {name=MP22 model=pmos_lvt w=0 l=20n extra="nfin=8" m=1}
C {lab_pin.sym} 1580 810 0 0 {name=l169 lab=qb}
C {lab_pin.sym} 1540 780 0 0 {name=l170 lab=mux_p}
C {lab_pin.sym} 1580 750 0 0 {name=l171 lab=vdd}
C {lab_pin.sym} 1580 780 0 0 {name=l172 lab=vdd}
T {drives 4 fF predriver} 1600 710 0 0 0.2 0.2 {}
C {nmos4.sym} 1820 780 0 0 {name=MN22 model=nmos_lvt w=0 l=20n extra="nfin=8" m=1}
C {lab_pin.sym} 1840 750 0 0 {name=l173 lab=qb}
C {lab_pin.sym} 1800 780 0 0 {name=l174 lab=mux_p}
C {lab_pin.sym} 1840 810 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 1840 780 0 0 {name=l176 lab=vss}
T {drives 4 fF predriver} 1860 710 0 0 0.2 0.2 {}
