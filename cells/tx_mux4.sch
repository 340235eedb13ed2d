v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=d0}
C {ipin.sym} -400 40 0 0 {name=p2 lab=d1}
C {ipin.sym} -400 80 0 0 {name=p3 lab=d2}
C {ipin.sym} -400 120 0 0 {name=p4 lab=d3}
C {ipin.sym} -400 160 0 0 {name=p5 lab=ck0}
C {ipin.sym} -400 200 0 0 {name=p6 lab=ck90}
C {ipin.sym} -400 240 0 0 {name=p7 lab=ck180}
C {ipin.sym} -400 280 0 0 {name=p8 lab=ck270}
C {opin.sym} -400 320 0 0 {name=p9 lab=q}
C {opin.sym} -400 360 0 0 {name=p10 lab=qb}
C {iopin.sym} -400 400 0 0 {name=p11 lab=vdd}
C {iopin.sym} -400 440 0 0 {name=p12 lab=vss}
C {pmos4.sym} 0 0 0 0 {name=MP1 model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=ck0_n}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ck0}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {first stage of phase splitter} 40 -70 0 0 0.2 0.2 {}
C {nmos4.sym} 260 0 0 0 {name=MN1 model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=ck0_n}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=ck0}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vss}
T {first stage of phase splitter} 300 -70 0 0 0.2 0.2 {}
C {pmos4.sym} 520 0 0 0 {name=MP2 model=pmos_lvt w=0 l=20n extra="nfin=3" m=1}
C {lab_pin.sym} 540 30 0 0 {name=l9 lab=ck0_t}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=ck0_n}
C {lab_pin.sym} 540 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=vdd}
T {true phase, drives 22 fins} 560 -70 0 0 0.2 0.2 {}
C {nmos4.sym} 780 0 0 0 {name=MN2 model=nmos_lvt w=0 l=20n extra="nfin=3" m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=ck0_t}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=ck0_n}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=vss}
T {true phase, drives 22 fins} 820 -70 0 0 0.2 0.2 {}
C {nmos4.sym} 1040 0 0 0 {name=MN3 model=nmos_lvt w=0 l=20n extra="nfin=3" m=1}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 lab=ck0_b}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 1060 30 0 0 {name=l19 lab=ck0_n}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=vss}
T {matches true-phase inverter delay} 1080 -70 0 0 0.2 0.2 {}
C {pmos4.sym} 1300 0 0 0 {name=MP3 model=pmos_lvt w=0 l=20n extra="nfin=3" m=1}
C {lab_pin.sym} 1320 30 0 0 {name=l21 lab=ck0_b}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 1320 -30 0 0 {name=l23 lab=ck0_n}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=vdd}
T {matches true-phase inverter delay} 1340 -70 0 0 0.2 0.2 {}
C {pmos4.sym} 1560 0 0 0 {name=MP4 model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 1580 30 0 0 {name=l25 lab=ck90_n}
C {lab_pin.sym} 1540 0 0 0 {name=l26 lab=ck90}
C {lab_pin.sym} 1580 -30 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=l28 lab=vdd}
T {first stage of phase splitter} 1600 -70 0 0 0.2 0.2 {}
C {nmos4.sym} 1820 0 0 0 {name=MN4 model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 1840 -30 0 0 {name=l29 lab=ck90_n}
C {lab_pin.sym} 1800 0 0 0 {name=l30 lab=ck90}
C {lab_pin.sym} 1840 30 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1840 0 0 0 {name=l32 lab=vss}
T {first stage of phase splitter} 1860 -70 0 0 0.2 0.2 {}
C {pmos4.sym} 2080 0 0 0 {name=MP5 model=pmos_lvt w=0 l=20n extra="nfin=3" m=1}
C {lab_pin.sym} 2100 30 0 0 {name=l33 lab=ck90_t}
C {lab_pin.sym} 2060 0 0 0 {name=l34 lab=ck90_n}
C {lab_pin.sym} 2100 -30 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 2100 0 0 0 {name=l36 lab=vdd}
T {true phase, drives 22 fins} 2120 -70 0 0 0.2 0.2 {}
C {nmos4.sym} 2340 0 0 0 {name=MN5 model=nmos_lvt w=0 l=20n extra="nfin=3" m=1}
C {lab_pin.sym} 2360 -30 0 0 {name=l37 lab=ck90_t}
C {lab_pin.sym} 2320 0 0 0 {name=l38 lab=ck90_n}
C {lab_pin.sym} 2360 30 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 2360 0 0 0 {name=l40 lab=vss}
T {true phase, drives 22 fins} 2380 -70 0 0 0.2 0.2 {}
C {nmos4.sym} 2600 0 0 0 {name=MN6 model=nmos_lvt w=0 l=20n extra="nfin=3" m=1}
C {lab_pin.sym} 2620 -30 0 0 {name=l41 lab=ck90_b}
C {lab_pin.sym} 2580 0 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 2620 30 0 0 {name=l43 lab=ck90_n}
C {lab_pin.sym} 2620 0 0 0 {name=l44 lab=vss}
T {matches true-phase inverter delay} 2640 -70 0 0 0.2 0.2 {}
C {pmos4.sym} 2860 0 0 0 {name=MP6 model=pmos_lvt w=0 l=20n extra="nfin=3" m=1}
C {lab_pin.sym} 2880 30 0 0 {name=l45 lab=ck90_b}
C {lab_pin.sym} 2840 0 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 2880 -30 0 0 {name=l47 lab=ck90_n}
C {lab_pin.sym} 2880 0 0 0 {name=l48 lab=vdd}
T {matches true-phase inverter delay} 2900 -70 0 0 0.2 0.2 {}
C {pmos4.sym} 0 260 0 0 {name=MP7 model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 20 290 0 0 {name=l49 lab=ck180_n}
C {lab_pin.sym} -20 260 0 0 {name=l50 lab=ck180}
C {lab_pin.sym} 20 230 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 20 260 0 0 {name=l52 lab=vdd}
T {first stage of phase splitter} 40 190 0 0 0.2 0.2 {}
C {nmos4.sym} 260 260 0 0 {name=MN7 model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 280 230 0 0 {name=l53 lab=ck180_n}
C {lab_pin.sym} 240 260 0 0 {name=l54 lab=ck180}
C {lab_pin.sym} 280 290 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 280 260 0 0 {name=l56 lab=vss}
T {first stage of phase splitter} 300 190 0 0 0.2 0.2 {}
C {pmos4.sym} 520 260 0 0 {name=MP8 model=pmos_lvt w=0 l=20n extra="nfin=3" m=1}
C {lab_pin.sym} 540 290 0 0 {name=l57 lab=ck180_t}
C {lab_pin.sym} 500 260 0 0 {name=l58 lab=ck180_n}
C {lab_pin.sym} 540 230 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 540 260 0 0 {name=l60 lab=vdd}
T {true phase, drives 22 fins} 560 190 0 0 0.2 0.2 {}
C {nmos4.sym} 780 260 0 0 {name=MN8 model=nmos_lvt w=0 l=20n extra="nfin=3" m=1}
C {lab_pin.sym} 800 230 0 0 {name=l61 lab=ck180_t}
C {lab_pin.sym} 760 260 0 0 {name=l62 lab=ck180_n}
C {lab_pin.sym} 800 290 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 800 260 0 0 {name=l64 lab=vss}
T {true phase, drives 22 fins} 820 190 0 0 0.2 0.2 {}
C {nmos4.sym} 1040 260 0 0 {name=MN9 model=nmos_lvt w=0 l=20n extra="nfin=3" m=1}
C {lab_pin.sym} 1060 230 0 0 {name=l65 lab=ck180_b}
C {lab_pin.sym} 1020 260 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} 1060 290 0 0 {name=l67 lab=ck180_n}
C {lab_pin.sym} 1060 260 0 0 {name=l68 lab=vss}
T {matches true-phase inverter delay} 1080 190 0 0 0.2 0.2 {}
C {pmos4.sym} 1300 260 0 0 {name=MP9 model=pmos_lvt w=0 l=20n extra="nfin=3" m=1}
C {lab_pin.sym} 1320 290 0 0 {name=l69 lab=ck180_b}
C {lab_pin.sym} 1280 260 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 1320 230 0 0 {name=l71 lab=ck180_n}
C {lab_pin.sym} 1320 260 0 0 {name=l72 lab=vdd}
T {matches true-phase inverter delay} 1340 190 0 0 0.2 0.2 {}
C {pmos4.sym} 1560 260 0 0 {name=MP10 model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 1580 290 0 0 {name=l73 lab=ck270_n}
C {lab_pin.sym} 1540 260 0 0 {name=l74 lab=ck270}
C {lab_pin.sym} 1580 230 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 1580 260 0 0 {name=l76 lab=vdd}
T {first stage of phase splitter} 1600 190 0 0 0.2 0.2 {}
C {nmos4.sym} 1820 260 0 0 {name=MN10 model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 1840 230 0 0 {name=l77 lab=ck270_n}
C {lab_pin.sym} 1800 260 0 0 {name=l78 lab=ck270}
C {lab_pin.sym} 1840 290 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1840 260 0 0 {name=l80 lab=vss}
T {first stage of phase splitter} 1860 190 0 0 0.2 0.2 {}
C {pmos4.sym} 2080 260 0 0 {name=MP11 model=pmos_lvt w=0 l=20n extra="nfin=3" m=1}
C {lab_pin.sym} 2100 290 0 0 {name=l81 lab=ck270_t}
C {lab_pin.sym} 2060 260 0 0 {name=l82 lab=ck270_n}
C {lab_pin.sym} 2100 230 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 2100 260 0 0 {name=l84 lab=vdd}
T {true phase, drives 22 fins} 2120 190 0 0 0.2 0.2 {}
C {nmos4.sym} 2340 260 0 0 {name=MN11 model=nmos_lvt w=0 l=20n extra="nfin=3" m=1}
C {lab_pin.sym} 2360 230 0 0 {name=l85 lab=ck270_t}
C {lab_pin.sym} 2320 260 0 0 {name=l86 lab=ck270_n}
C {lab_pin.sym} 2360 290 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 2360 260 0 0 {name=l88 lab=vss}
T {true phase, drives 22 fins} 2380 190 0 0 0.2 0.2 {}
C {nmos4.sym} 2600 260 0 0 {name=MN12 model=nmos_lvt w=0 l=20n extra="nfin=3" m=1}
C {lab_pin.sym} 2620 230 0 0 {name=l89 lab=ck270_b}
C {lab_pin.sym} 2580 260 0 0 {name=l90 lab=vdd}
C {lab_pin.sym} 2620 290 0 0 {name=l91 lab=ck270_n}
C {lab_pin.sym} 2620 260 0 0 {name=l92 lab=vss}
T {matches true-phase inverter delay} 2640 190 0 0 0.2 0.2 {}
C {pmos4.sym} 2860 260 0 0 {name=MP12 model=pmos_lvt w=0 l=20n extra="nfin=3" m=1}
C {lab_pin.sym} 2880 290 0 0 {name=l93 lab=ck270_b}
C {lab_pin.sym} 2840 260 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 2880 230 0 0 {name=l95 lab=ck270_n}
C {lab_pin.sym} 2880 260 0 0 {name=l96 lab=vdd}
T {matches true-phase inverter delay} 2900 190 0 0 0.2 0.2 {}
C {pmos4.sym} 0 520 0 0 {name=MP13 model=pmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 20 550 0 0 {name=l97 lab=in0_pu}
C {lab_pin.sym} -20 520 0 0 {name=l98 lab=d0}
C {lab_pin.sym} 20 490 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 20 520 0 0 {name=l100 lab=vdd}
T {2 Gb/s input, minimum} 40 450 0 0 0.2 0.2 {}
C {pmos4.sym} 260 520 0 0 {name=MP14 model=pmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 280 550 0 0 {name=l101 lab=data0_n}
C {lab_pin.sym} 240 520 0 0 {name=l102 lab=ck180_b}
C {lab_pin.sym} 280 490 0 0 {name=l103 lab=in0_pu}
C {lab_pin.sym} 280 520 0 0 {name=l104 lab=vdd}
T {2 Gb/s input, minimum} 300 450 0 0 0.2 0.2 {}
C {nmos4.sym} 520 520 0 0 {name=MN13 model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 540 490 0 0 {name=l105 lab=data0_n}
C {lab_pin.sym} 500 520 0 0 {name=l106 lab=ck180_t}
C {lab_pin.sym} 540 550 0 0 {name=l107 lab=in0_pd}
C {lab_pin.sym} 540 520 0 0 {name=l108 lab=vss}
T {2 Gb/s input, minimum} 560 450 0 0 0.2 0.2 {}
C {nmos4.sym} 780 520 0 0 {name=MN14 model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 800 490 0 0 {name=l109 lab=in0_pd}
C {lab_pin.sym} 760 520 0 0 {name=l110 lab=d0}
C {lab_pin.sym} 800 550 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 800 520 0 0 {name=l112 lab=vss}
T {2 Gb/s input, minimum} 820 450 0 0 0.2 0.2 {}
C {pmos4.sym} 1040 520 0 0 {name=MP15 model=pmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 1060 550 0 0 {name=l113 lab=data0_p}
C {lab_pin.sym} 1020 520 0 0 {name=l114 lab=data0_n}
C {lab_pin.sym} 1060 490 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 1060 520 0 0 {name=l116 lab=vdd}
T {2 Gb/s, minimum} 1080 450 0 0 0.2 0.2 {}
C {nmos4.sym} 1300 520 0 0 {name=MN15 model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 1320 490 0 0 {name=l117 lab=data0_p}
C {lab_pin.sym} 1280 520 0 0 {name=l118 lab=data0_n}
C {lab_pin.sym} 1320 550 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 1320 520 0 0 {name=l120 lab=vss}
T {2 Gb/s, minimum} 1340 450 0 0 0.2 0.2 {}
C {pmos4.sym} 1560 520 0 0 {name=MP16 model=pmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 1580 550 0 0 {name=l121 lab=keep0_pu}
C {lab_pin.sym} 1540 520 0 0 {name=l122 lab=data0_p}
C {lab_pin.sym} 1580 490 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 1580 520 0 0 {name=l124 lab=vdd}
T {keeper, one fin} 1600 450 0 0 0.2 0.2 {}
C {pmos4.sym} 1820 520 0 0 {name=MP17 model=pmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 1840 550 0 0 {name=l125 lab=data0_n}
C {lab_pin.sym} 1800 520 0 0 {name=l126 lab=ck180_t}
C {lab_pin.sym} 1840 490 0 0 {name=l127 lab=keep0_pu}
C {lab_pin.sym} 1840 520 0 0 {name=l128 lab=vdd}
T {keeper, one fin} 1860 450 0 0 0.2 0.2 {}
C {nmos4.sym} 2080 520 0 0 {name=MN16 model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 2100 490 0 0 {name=l129 lab=data0_n}
C {lab_pin.sym} 2060 520 0 0 {name=l130 lab=ck180_b}
C {lab_pin.sym} 2100 550 0 0 {name=l131 lab=keep0_pd}
C {lab_pin.sym} 2100 520 0 0 {name=l132 lab=vss}
T {keeper, one fin} 2120 450 0 0 0.2 0.2 {}
C {nmos4.sym} 2340 520 0 0 {name=MN17 model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 2360 490 0 0 {name=l133 lab=keep0_pd}
C {lab_pin.sym} 2320 520 0 0 {name=l134 lab=data0_p}
C {lab_pin.sym} 2360 550 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 2360 520 0 0 {name=l136 lab=vss}
T {keeper, one fin} 2380 450 0 0 0.2 0.2 {}
C {pmos4.sym} 2600 520 0 0 {name=MP18 model=pmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 2620 550 0 0 {name=l137 lab=in1_pu}
C {lab_pin.sym} 2580 520 0 0 {name=l138 lab=d1}
C {lab_pin.sym} 2620 490 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 2620 520 0 0 {name=l140 lab=vdd}
T {2 Gb/s input, minimum} 2640 450 0 0 0.2 0.2 {}
C {pmos4.sym} 2860 520 0 0 {name=MP19 model=pmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 2880 550 0 0 {name=l141 lab=data1_n}
C {lab_pin.sym} 2840 520 0 0 {name=l142 lab=ck270_b}
C {lab_pin.sym} 2880 490 0 0 {name=l143 lab=in1_pu}
C {lab_pin.sym} 2880 520 0 0 {name=l144 lab=vdd}
T {2 Gb/s input, minimum} 2900 450 0 0 0.2 0.2 {}
C {nmos4.sym} 0 780 0 0 {name=MN18 model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 20 750 0 0 {name=l145 lab=data1_n}
C {lab_pin.sym} -20 780 0 0 {name=l146 lab=ck270_t}
C {lab_pin.sym} 20 810 0 0 {name=l147 lab=in1_pd}
C {lab_pin.sym} 20 780 0 0 {name=l148 lab=vss}
T {2 Gb/s input, minimum} 40 710 0 0 0.2 0.2 {}
C {nmos4.sym} 260 780 0 0 {name=MN19 model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 280 750 0 0 {name=l149 lab=in1_pd}
C {lab_pin.sym} 240 780 0 0 {name=l150 lab=d1}
C {lab_pin.sym} 280 810 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 280 780 0 0 {name=l152 lab=vss}
T {2 Gb/s input, minimum} 300 710 0 0 0.2 0.2 {}
C {pmos4.sym} 520 780 0 0 {name=MP20 model=pmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 540 810 0 0 {name=l153 lab=data1_p}
C {lab_pin.sym} 500 780 0 0 {name=l154 lab=data1_n}
C {lab_pin.sym} 540 750 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} 540 780 0 0 {name=l156 lab=vdd}
T {2 Gb/s, minimum} 560 710 0 0 0.2 0.2 {}
C {nmos4.sym} 780 780 0 0 {name=MN20 model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 800 750 0 0 {name=l157 lab=data1_p}
C {lab_pin.sym} 760 780 0 0 {name=l158 lab=data1_n}
C {lab_pin.sym} 800 810 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 800 780 0 0 {name=l160 lab=vss}
T {2 Gb/s, minimum} 820 710 0 0 0.2 0.2 {}
C {pmos4.sym} 1040 780 0 0 {name=MP21 model=pmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 1060 810 0 0 {name=l161 lab=keep1_pu}
C {lab_pin.sym} 1020 780 0 0 {name=l162 lab=data1_p}
C {lab_pin.sym} 1060 750 0 0 {name=l163 lab=vdd}
C {lab_pin.sym} 1060 780 0 0 {name=l164 lab=vdd}
T {keeper, one fin} 1080 710 0 0 0.2 0.2 {}
C {pmos4.sym} 1300 780 0 0 {name=MP22 model=pmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 1320 810 0 0 {name=l165 lab=data1_n}
C {lab_pin.sym} 1280 780 0 0 {name=l166 lab=ck270_t}
C {lab_pin.sym} 1320 750 0 0 {name=l167 lab=keep1_pu}
C {lab_pin.sym} 1320 780 0 0 {name=l168 lab=vdd}
T {keeper, one fin} 1340 710 0 0 0.2 0.2 {}
C {nmos4.sym} 1560 780 0 0 {name=MN21 model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 1580 750 0 0 {name=l169 lab=data1_n}
C {lab_pin.sym} 1540 780 0 0 {name=l170 lab=ck270_b}
C {lab_pin.sym} 1580 810 0 0 {name=l171 lab=keep1_pd}
C {lab_pin.sym} 1580 780 0 0 {name=l172 lab=vss}
T {keeper, one fin} 1600 710 0 0 0.2 0.2 {}
C {nmos4.sym} 1820 780 0 0 {name=MN22 model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 1840 750 0 0 {name=l173 lab=keep1_pd}
C {lab_pin.sym} 1800 780 0 0 {name=l174 lab=data1_p}
C {lab_pin.sym} 1840 810 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 1840 780 0 0 {name=l176 lab=vss}
T {keeper, one fin} 1860 710 0 0 0.2 0.2 {}
C {pmos4.sym} 2080 780 0 0 {name=MP23 model=pmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 2100 810 0 0 {name=l177 lab=in2_pu}
C {lab_pin.sym} 2060 780 0 0 {name=l178 lab=d2}
C {lab_pin.sym} 2100 750 0 0 {name=l179 lab=vdd}
C {lab_pin.sym} 2100 780 0 0 {name=l180 lab=vdd}
T {2 Gb/s input, minimum} 2120 710 0 0 0.2 0.2 {}
C {pmos4.sym} 2340 780 0 0 {name=MP24 model=pmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 2360 810 0 0 {name=l181 lab=data2_n}
C {lab_pin.sym} 2320 780 0 0 {name=l182 lab=ck0_b}
C {lab_pin.sym} 2360 750 0 0 {name=l183 lab=in2_pu}
C {lab_pin.sym} 2360 780 0 0 {name=l184 lab=vdd}
T {2 Gb/s input, minimum} 2380 710 0 0 0.2 0.2 {}
C {nmos4.sym} 2600 780 0 0 {name=MN23 model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 2620 750 0 0 {name=l185 lab=data2_n}
C {lab_pin.sym} 2580 780 0 0 {name=l186 lab=ck0_t}
C {lab_pin.sym} 2620 810 0 0 {name=l187 lab=in2_pd}
C {lab_pin.sym} 2620 780 0 0 {name=l188 lab=vss}
T {2 Gb/s input, minimum} 2640 710 0 0 0.2 0.2 {}
C {nmos4.sym} 2860 780 0 0 {name=MN24 model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 2880 750 0 0 {name=l189 lab=in2_pd}
C {lab_pin.sym} 2840 780 0 0 {name=l190 lab=d2}
C {lab_pin.sym} 2880 810 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 2880 780 0 0 {name=l192 lab=vss}
T {2 Gb/s input, minimum} 2900 710 0 0 0.2 0.2 {}
C {pmos4.sym} 0 1040 0 0 {name=MP25 model=pmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 20 1070 0 0 {name=l193 lab=data2_p}
C {lab_pin.sym} -20 1040 0 0 {name=l194 lab=data2_n}
C {lab_pin.sym} 20 1010 0 0 {name=l195 lab=vdd}
C {lab_pin.sym} 20 1040 0 0 {name=l196 lab=vdd}
T {2 Gb/s, minimum} 40 970 0 0 0.2 0.2 {}
C {nmos4.sym} 260 1040 0 0 {name=MN25 model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 280 1010 0 0 {name=l197 lab=data2_p}
C {lab_pin.sym} 240 1040 0 0 {name=l198 lab=data2_n}
C {lab_pin.sym} 280 1070 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 280 1040 0 0 {name=l200 lab=vss}
T {2 Gb/s, minimum} 300 970 0 0 0.2 0.2 {}
C {pmos4.sym} 520 1040 0 0 {name=MP26 model=pmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 540 1070 0 0 {name=l201 lab=keep2_pu}
C {lab_pin.sym} 500 1040 0 0 {name=l202 lab=data2_p}
C {lab_pin.sym} 540 1010 0 0 {name=l203 lab=vdd}
C {lab_pin.sym} 540 1040 0 0 {name=l204 lab=vdd}
T {keeper, one fin} 560 970 0 0 0.2 0.2 {}
C {pmos4.sym} 780 1040 0 0 {name=MP27 model=pmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 800 1070 0 0 {name=l205 lab=data2_n}
C {lab_pin.sym} 760 1040 0 0 {name=l206 lab=ck0_t}
C {lab_pin.sym} 800 1010 0 0 {name=l207 lab=keep2_pu}
C {lab_pin.sym} 800 1040 0 0 {name=l208 lab=vdd}
T {keeper, one fin} 820 970 0 0 0.2 0.2 {}
C {nmos4.sym} 1040 1040 0 0 {name=MN26 model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 1060 1010 0 0 {name=l209 lab=data2_n}
C {lab_pin.sym} 1020 1040 0 0 {name=l210 lab=ck0_b}
C {lab_pin.sym} 1060 1070 0 0 {name=l211 lab=keep2_pd}
C {lab_pin.sym} 1060 1040 0 0 {name=l212 lab=vss}
T {keeper, one fin} 1080 970 0 0 0.2 0.2 {}
C {nmos4.sym} 1300 1040 0 0 {name=MN27 model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 1320 1010 0 0 {name=l213 lab=keep2_pd}
C {lab_pin.sym} 1280 1040 0 0 {name=l214 lab=data2_p}
C {lab_pin.sym} 1320 1070 0 0 {name=l215 lab=vss}
C {lab_pin.sym} 1320 1040 0 0 {name=l216 lab=vss}
T {keeper, one fin} 1340 970 0 0 0.2 0.2 {}
C {pmos4.sym} 1560 1040 0 0 {name=MP28 model=pmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 1580 1070 0 0 {name=l217 lab=in3_pu}
C {lab_pin.sym} 1540 1040 0 0 {name=l218 lab=d3}
C {lab_pin.sym} 1580 1010 0 0 {name=l219 lab=vdd}
C {lab_pin.sym} 1580 1040 0 0 {name=l220 lab=vdd}
T {2 Gb/s input, minimum} 1600 970 0 0 0.2 0.2 {}
C {pmos4.sym} 1820 1040 0 0 {name=MP29 model=pmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 1840 1070 0 0 {name=l221 lab=data3_n}
C {lab_pin.sym} 1800 1040 0 0 {name=l222 lab=ck90_b}
C {lab_pin.sym} 1840 1010 0 0 {name=l223 lab=in3_pu}
C {lab_pin.sym} 1840 1040 0 0 {name=l224 lab=vdd}
T {2 Gb/s input, minimum} 1860 970 0 0 0.2 0.2 {}
C {nmos4.sym} 2080 1040 0 0 {name=MN28 model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 2100 1010 0 0 {name=l225 lab=data3_n}
C {lab_pin.sym} 2060 1040 0 0 {name=l226 lab=ck90_t}
C {lab_pin.sym} 2100 1070 0 0 {name=l227 lab=in3_pd}
C {lab_pin.sym} 2100 1040 0 0 {name=l228 lab=vss}
T {2 Gb/s input, minimum} 2120 970 0 0 0.2 0.2 {}
C {nmos4.sym} 2340 1040 0 0 {name=MN29 model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 2360 1010 0 0 {name=l229 lab=in3_pd}
C {lab_pin.sym} 2320 1040 0 0 {name=l230 lab=d3}
C {lab_pin.sym} 2360 1070 0 0 {name=l231 lab=vss}
C {lab_pin.sym} 2360 1040 0 0 {name=l232 lab=vss}
T {2 Gb/s input, minimum} 2380 970 0 0 0.2 0.2 {}
C {pmos4.sym} 2600 1040 0 0 {name=MP30 model=pmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 2620 1070 0 0 {name=l233 lab=data3_p}
C {lab_pin.sym} 2580 1040 0 0 {name=l234 lab=data3_n}
C {lab_pin.sym} 2620 1010 0 0 {name=l235 lab=vdd}
C {lab_pin.sym} 2620 1040 0 0 {name=l236 lab=vdd}
T {2 Gb/s, minimum} 2640 970 0 0 0.2 0.2 {}
C {nmos4.sym} 2860 1040 0 0 {name=MN30 model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 2880 1010 0 0 {name=l237 lab=data3_p}
C {lab_pin.sym} 2840 1040 0 0 {name=l238 lab=data3_n}
C {lab_pin.sym} 2880 1070 0 0 {name=l239 lab=vss}
C {lab_pin.sym} 2880 1040 0 0 {name=l240 lab=vss}
T {2 Gb/s, minimum} 2900 970 0 0 0.2 0.2 {}
C {pmos4.sym} 0 1300 0 0 {name=MP31 model=pmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 20 1330 0 0 {name=l241 lab=keep3_pu}
C {lab_pin.sym} -20 1300 0 0 {name=l242 lab=data3_p}
C {lab_pin.sym} 20 1270 0 0 {name=l243 lab=vdd}
C {lab_pin.sym} 20 1300 0 0 {name=l244 lab=vdd}
T {keeper, one fin} 40 1230 0 0 0.2 0.2 {}
C {pmos4.sym} 260 1300 0 0 {name=MP32 model=pmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 280 1330 0 0 {name=l245 lab=data3_n}
C {lab_pin.sym} 240 1300 0 0 {name=l246 lab=ck90_t}
C {lab_pin.sym} 280 1270 0 0 {name=l247 lab=keep3_pu}
C {lab_pin.sym} 280 1300 0 0 {name=l248 lab=vdd}
T {keeper, one fin} 300 1230 0 0 0.2 0.2 {}
C {nmos4.sym} 520 1300 0 0 {name=MN31 model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 540 1270 0 0 {name=l249 lab=data3_n}
C {lab_pin.sym} 500 1300 0 0 {name=l250 lab=ck90_b}
C {lab_pin.sym} 540 1330 0 0 {name=l251 lab=keep3_pd}
C {lab_pin.sym} 540 1300 0 0 {name=l252 lab=vss}
T {keeper, one fin} 560 1230 0 0 0.2 0.2 {}
C {nmos4.sym} 780 1300 0 0 {name=MN32 model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 800 1270 0 0 {name=l253 lab=keep3_pd}
C {lab_pin.sym} 760 1300 0 0 {name=l254 lab=data3_p}
C {lab_pin.sym} 800 1330 0 0 {name=l255 lab=vss}
C {lab_pin.sym} 800 1300 0 0 {name=l256 lab=vss}
T {keeper, one fin} 820 1230 0 0 0.2 0.2 {}
C {pmos4.sym} 1040 1300 0 0 {name=MP33 model=pmos_lvt w=0 l=20n extra="nfin=5" m=1}
C {lab_pin.sym} 1060 1330 0 0 {name=l257 lab=mux_n0_pu}
C {lab_pin.sym} 1020 1300 0 0 {name=l258 lab=data0_p}
C {lab_pin.sym} 1060 1270 0 0 {name=l259 lab=vdd}
C {lab_pin.sym} 1060 1300 0 0 {name=l260 lab=vdd}
T {three-high stack, 125 ps window} 1080 1230 0 0 0.2 0.2 {}
C {pmos4.sym} 1300 1300 0 0 {name=MP34 model=pmos_lvt w=0 l=20n extra="nfin=5" m=1}
C {lab_pin.sym} 1320 1330 0 0 {name=l261 lab=mux_n0_pm}
C {lab_pin.sym} 1280 1300 0 0 {name=l262 lab=ck90_t}
C {lab_pin.sym} 1320 1270 0 0 {name=l263 lab=mux_n0_pu}
C {lab_pin.sym} 1320 1300 0 0 {name=l264 lab=vdd}
T {three-high stack, 125 ps window} 1340 1230 0 0 0.2 0.2 {}
C {pmos4.sym} 1560 1300 0 0 {name=MP35 model=pmos_lvt w=0 l=20n extra="nfin=5" m=1}
C {lab_pin.sym} 1580 1330 0 0 {name=l265 lab=mux_n}
C {lab_pin.sym} 1540 1300 0 0 {name=l266 lab=ck0_b}
C {lab_pin.sym} 1580 1270 0 0 {name=l267 lab=mux_n0_pm}
C {lab_pin.sym} 1580 1300 0 0 {name=l268 lab=vdd}
T {three-high stack, 125 ps window} 1600 1230 0 0 0.2 0.2 {}
C {nmos4.sym} 1820 1300 0 0 {name=MN33 model=nmos_lvt w=0 l=20n extra="nfin=5" m=1}
C {lab_pin.sym} 1840 1270 0 0 {name=l269 lab=mux_n}
C {lab_pin.sym} 1800 1300 0 0 {name=l270 lab=ck0_t}
C {lab_pin.sym} 1840 1330 0 0 {name=l271 lab=mux_n0_nm}
C {lab_pin.sym} 1840 1300 0 0 {name=l272 lab=vss}
T {three-high stack, 125 ps window} 1860 1230 0 0 0.2 0.2 {}
C {nmos4.sym} 2080 1300 0 0 {name=MN34 model=nmos_lvt w=0 l=20n extra="nfin=5" m=1}
C {lab_pin.sym} 2100 1270 0 0 {name=l273 lab=mux_n0_nm}
C {lab_pin.sym} 2060 1300 0 0 {name=l274 lab=ck90_b}
C {lab_pin.sym} 2100 1330 0 0 {name=l275 lab=mux_n0_pd}
C {lab_pin.sym} 2100 1300 0 0 {name=l276 lab=vss}
T {three-high stack, 125 ps window} 2120 1230 0 0 0.2 0.2 {}
C {nmos4.sym} 2340 1300 0 0 {name=MN35 model=nmos_lvt w=0 l=20n extra="nfin=5" m=1}
C {lab_pin.sym} 2360 1270 0 0 {name=l277 lab=mux_n0_pd}
C {lab_pin.sym} 2320 1300 0 0 {name=l278 lab=data0_p}
C {lab_pin.sym} 2360 1330 0 0 {name=l279 lab=vss}
C {lab_pin.sym} 2360 1300 0 0 {name=l280 lab=vss}
T {three-high stack, 125 ps window} 2380 1230 0 0 0.2 0.2 {}
C {pmos4.sym} 2600 1300 0 0 {name=MP36 model=pmos_lvt w=0 l=20n extra="nfin=5" m=1}
C {lab_pin.sym} 2620 1330 0 0 {name=l281 lab=mux_p0_pu}
C {lab_pin.sym} 2580 1300 0 0 {name=l282 lab=data0_n}
C {lab_pin.sym} 2620 1270 0 0 {name=l283 lab=vdd}
C {lab_pin.sym} 2620 1300 0 0 {name=l284 lab=vdd}
T {three-high stack, 125 ps window} 2640 1230 0 0 0.2 0.2 {}
C {pmos4.sym} 2860 1300 0 0 {name=MP37 model=pmos_lvt w=0 l=20n extra="nfin=5" m=1}
C {lab_pin.sym} 2880 1330 0 0 {name=l285 lab=mux_p0_pm}
C {lab_pin.sym} 2840 1300 0 0 {name=l286 lab=ck90_t}
C {lab_pin.sym} 2880 1270 0 0 {name=l287 lab=mux_p0_pu}
C {lab_pin.sym} 2880 1300 0 0 {name=l288 lab=vdd}
T {three-high stack, 125 ps window} 2900 1230 0 0 0.2 0.2 {}
C {pmos4.sym} 0 1560 0 0 {name=MP38 model=pmos_lvt w=0 l=20n extra="nfin=5" m=1}
C {lab_pin.sym} 20 1590 0 0 {name=l289 lab=mux_p}
C {lab_pin.sym} -20 1560 0 0 {name=l290 lab=ck0_b}
C {lab_pin.sym} 20 1530 0 0 {name=l291 lab=mux_p0_pm}
C {lab_pin.sym} 20 1560 0 0 {name=l292 lab=vdd}
T {three-high stack, 125 ps window} 40 1490 0 0 0.2 0.2 {}
C {nmos4.sym} 260 1560 0 0 {name=MN36 model=nmos_lvt w=0 l=20n extra="nfin=5" m=1}
C {lab_pin.sym} 280 1530 0 0 {name=l293 lab=mux_p}
C {lab_pin.sym} 240 1560 0 0 {name=l294 lab=ck0_t}
C {lab_pin.sym} 280 1590 0 0 {name=l295 lab=mux_p0_nm}
C {lab_pin.sym} 280 1560 0 0 {name=l296 lab=vss}
T {three-high stack, 125 ps window} 300 1490 0 0 0.2 0.2 {}
C {nmos4.sym} 520 1560 0 0 {name=MN37 model=nmos_lvt w=0 l=20n extra="nfin=5" m=1}
C {lab_pin.sym} 540 1530 0 0 {name=l297 lab=mux_p0_nm}
C {lab_pin.sym} 500 1560 0 0 {name=l298 lab=ck90_b}
C {lab_pin.sym} 540 1590 0 0 {name=l299 lab=mux_p0_pd}
C {lab_pin.sym} 540 1560 0 0 {name=l300 lab=vss}
T {three-high stack, 125 ps window} 560 1490 0 0 0.2 0.2 {}
C {nmos4.sym} 780 1560 0 0 {name=MN38 model=nmos_lvt w=0 l=20n extra="nfin=5" m=1}
C {lab_pin.sym} 800 1530 0 0 {name=l301 lab=mux_p0_pd}
C {lab_pin.sym} 760 1560 0 0 {name=l302 lab=data0_n}
C {lab_pin.sym} 800 1590 0 0 {name=l303 lab=vss}
C {lab_pin.sym} 800 1560 0 0 {name=l304 lab=vss}
T {three-high stack, 125 ps window} 820 1490 0 0 0.2 0.2 {}
C {pmos4.sym} 1040 1560 0 0 {name=MP39 model=pmos_lvt w=0 l=20n extra="nfin=5" m=1}
C {lab_pin.sym} 1060 1590 0 0 {name=l305 lab=mux_n1_pu}
C {lab_pin.sym} 1020 1560 0 0 {name=l306 lab=data1_p}
C {lab_pin.sym} 1060 1530 0 0 {name=l307 lab=vdd}
C {lab_pin.sym} 1060 1560 0 0 {name=l308 lab=vdd}
T {three-high stack, 125 ps window} 1080 1490 0 0 0.2 0.2 {}
C {pmos4.sym} 1300 1560 0 0 {name=MP40 model=pmos_lvt w=0 l=20n extra="nfin=5" m=1}
C {lab_pin.sym} 1320 1590 0 0 {name=l309 lab=mux_n1_pm}
C {lab_pin.sym} 1280 1560 0 0 {name=l310 lab=ck180_t}
C {lab_pin.sym} 1320 1530 0 0 {name=l311 lab=mux_n1_pu}
C {lab_pin.sym} 1320 1560 0 0 {name=l312 lab=vdd}
T {three-high stack, 125 ps window} 1340 1490 0 0 0.2 0.2 {}
C {pmos4.sym} 1560 1560 0 0 {name=MP41 model=pmos_lvt w=0 l=20n extra="nfin=5" m=1}
C {lab_pin.sym} 1580 1590 0 0 {name=l313 lab=mux_n}
C {lab_pin.sym} 1540 1560 0 0 {name=l314 lab=ck90_b}
C {lab_pin.sym} 1580 1530 0 0 {name=l315 lab=mux_n1_pm}
C {lab_pin.sym} 1580 1560 0 0 {name=l316 lab=vdd}
T {three-high stack, 125 ps window} 1600 1490 0 0 0.2 0.2 {}
C {nmos4.sym} 1820 1560 0 0 {name=MN39 model=nmos_lvt w=0 l=20n extra="nfin=5" m=1}
C {lab_pin.sym} 1840 1530 0 0 {name=l317 lab=mux_n}
C {lab_pin.sym} 1800 1560 0 0 {name=l318 lab=ck90_t}
C {lab_pin.sym} 1840 1590 0 0 {name=l319 lab=mux_n1_nm}
C {lab_pin.sym} 1840 1560 0 0 {name=l320 lab=vss}
T {three-high stack, 125 ps window} 1860 1490 0 0 0.2 0.2 {}
C {nmos4.sym} 2080 1560 0 0 {name=MN40 model=nmos_lvt w=0 l=20n extra="nfin=5" m=1}
C {lab_pin.sym} 2100 1530 0 0 {name=l321 lab=mux_n1_nm}
C {lab_pin.sym} 2060 1560 0 0 {name=l322 lab=ck180_b}
C {lab_pin.sym} 2100 1590 0 0 {name=l323 lab=mux_n1_pd}
C {lab_pin.sym} 2100 1560 0 0 {name=l324 lab=vss}
T {three-high stack, 125 ps window} 2120 1490 0 0 0.2 0.2 {}
C {nmos4.sym} 2340 1560 0 0 {name=MN41 model=nmos_lvt w=0 l=20n extra="nfin=5" m=1}
C {lab_pin.sym} 2360 1530 0 0 {name=l325 lab=mux_n1_pd}
C {lab_pin.sym} 2320 1560 0 0 {name=l326 lab=data1_p}
C {lab_pin.sym} 2360 1590 0 0 {name=l327 lab=vss}
C {lab_pin.sym} 2360 1560 0 0 {name=l328 lab=vss}
T {three-high stack, 125 ps window} 2380 1490 0 0 0.2 0.2 {}
C {pmos4.sym} 2600 1560 0 0 {name=MP42 model=pmos_lvt w=0 l=20n extra="nfin=5" m=1}
C {lab_pin.sym} 2620 1590 0 0 {name=l329 lab=mux_p1_pu}
C {lab_pin.sym} 2580 1560 0 0 {name=l330 lab=data1_n}
C {lab_pin.sym} 2620 1530 0 0 {name=l331 lab=vdd}
C {lab_pin.sym} 2620 1560 0 0 {name=l332 lab=vdd}
T {three-high stack, 125 ps window} 2640 1490 0 0 0.2 0.2 {}
C {pmos4.sym} 2860 1560 0 0 {name=MP43 model=pmos_lvt w=0 l=20n extra="nfin=5" m=1}
C {lab_pin.sym} 2880 1590 0 0 {name=l333 lab=mux_p1_pm}
C {lab_pin.sym} 2840 1560 0 0 {name=l334 lab=ck180_t}
C {lab_pin.sym} 2880 1530 0 0 {name=l335 lab=mux_p1_pu}
C {lab_pin.sym} 2880 1560 0 0 {name=l336 lab=vdd}
T {three-high stack, 125 ps window} 2900 1490 0 0 0.2 0.2 {}
C {pmos4.sym} 0 1820 0 0 {name=MP44 model=pmos_lvt w=0 l=20n extra="nfin=5" m=1}
C {lab_pin.sym} 20 1850 0 0 {name=l337 lab=mux_p}
C {lab_pin.sym} -20 1820 0 0 {name=l338 lab=ck90_b}
C {lab_pin.sym} 20 1790 0 0 {name=l339 lab=mux_p1_pm}
C {lab_pin.sym} 20 1820 0 0 {name=l340 lab=vdd}
T {three-high stack, 125 ps window} 40 1750 0 0 0.2 0.2 {}
C {nmos4.sym} 260 1820 0 0 {name=MN42 model=nmos_lvt w=0 l=20n extra="nfin=5" m=1}
C {lab_pin.sym} 280 1790 0 0 {name=l341 lab=mux_p}
C {lab_pin.sym} 240 1820 0 0 {name=l342 lab=ck90_t}
C {lab_pin.sym} 280 1850 0 0 {name=l343 lab=mux_p1_nm}
C {lab_pin.sym} 280 1820 0 0 {name=l344 lab=vss}
T {three-high stack, 125 ps window} 300 1750 0 0 0.2 0.2 {}
C {nmos4.sym} 520 1820 0 0 {name=MN43 model=nmos_lvt w=0 l=20n extra="nfin=5" m=1}
C {lab_pin.sym} 540 1790 0 0 {name=l345 lab=mux_p1_nm}
C {lab_pin.sym} 500 1820 0 0 {name=l346 lab=ck180_b}
C {lab_pin.sym} 540 1850 0 0 {name=l347 lab=mux_p1_pd}
C {lab_pin.sym} 540 1820 0 0 {name=l348 lab=vss}
T {three-high stack, 125 ps window} 560 1750 0 0 0.2 0.2 {}
C {nmos4.sym} 780 1820 0 0 {name=MN44 model=nmos_lvt w=0 l=20n extra="nfin=5" m=1}
C {lab_pin.sym} 800 1790 0 0 {name=l349 lab=mux_p1_pd}
C {lab_pin.sym} 760 1820 0 0 {name=l350 lab=data1_n}
C {lab_pin.sym} 800 1850 0 0 {name=l351 lab=vss}
C {lab_pin.sym} 800 1820 0 0 {name=l352 lab=vss}
T {three-high stack, 125 ps window} 820 1750 0 0 0.2 0.2 {}
C {pmos4.sym} 1040 1820 0 0 {name=MP45 model=pmos_lvt w=0 l=20n extra="nfin=5" m=1}
C {lab_pin.sym} 1060 1850 0 0 {name=l353 lab=mux_n2_pu}
C {lab_pin.sym} 1020 1820 0 0 {name=l354 lab=data2_p}
C {lab_pin.sym} 1060 1790 0 0 {name=l355 lab=vdd}
C {lab_pin.sym} 1060 1820 0 0 {name=l356 lab=vdd}
T {three-high stack, 125 ps window} 1080 1750 0 0 0.2 0.2 {}
C {pmos4.sym} 1300 1820 0 0 {name=MP46 model=pmos_lvt w=0 l=20n extra="nfin=5" m=1}
C {lab_pin.sym} 1320 1850 0 0 {name=l357 lab=mux_n2_pm}
C {lab_pin.sym} 1280 1820 0 0 {name=l358 lab=ck270_t}
C {lab_pin.sym} 1320 1790 0 0 {name=l359 lab=mux_n2_pu}
C {lab_pin.sym} 1320 1820 0 0 {name=l360 lab=vdd}
T {three-high stack, 125 ps window} 1340 1750 0 0 0.2 0.2 {}
C {pmos4.sym} 1560 1820 0 0 {name=MP47 model=pmos_lvt w=0 l=20n extra="nfin=5" m=1}
C {lab_pin.sym} 1580 1850 0 0 {name=l361 lab=mux_n}
C {lab_pin.sym} 1540 1820 0 0 {name=l362 lab=ck180_b}
C {lab_pin.sym} 1580 1790 0 0 {name=l363 lab=mux_n2_pm}
C {lab_pin.sym} 1580 1820 0 0 {name=l364 lab=vdd}
T {three-high stack, 125 ps window} 1600 1750 0 0 0.2 0.2 {}
C {nmos4.sym} 1820 1820 0 0 {name=MN45 model=nmos_lvt w=0 l=20n extra="nfin=5" m=1}
C {lab_pin.sym} 1840 1790 0 0 {name=l365 lab=mux_n}
C {lab_pin.sym} 1800 1820 0 0 {name=l366 lab=ck180_t}
C {lab_pin.sym} 1840 1850 0 0 {name=l367 lab=mux_n2_nm}
C {lab_pin.sym} 1840 1820 0 0 {name=l368 lab=vss}
T {three-high stack, 125 ps window} 1860 1750 0 0 0.2 0.2 {}
C {nmos4.sym} 2080 1820 0 0 {name=MN46 model=nmos_lvt w=0 l=20n extra="nfin=5" m=1}
C {lab_pin.sym} 2100 1790 0 0 {name=l369 lab=mux_n2_nm}
C {lab_pin.sym} 2060 1820 0 0 {name=l370 lab=ck270_b}
C {lab_pin.sym} 2100 1850 0 0 {name=l371 lab=mux_n2_pd}
C {lab_pin.sym} 2100 1820 0 0 {name=l372 lab=vss}
T {three-high stack, 125 ps window} 2120 1750 0 0 0.2 0.2 {}
C {nmos4.sym} 2340 1820 0 0 {name=MN47 model=nmos_lvt w=0 l=20n extra="nfin=5" m=1}
C {lab_pin.sym} 2360 1790 0 0 {name=l373 lab=mux_n2_pd}
C {lab_pin.sym} 2320 1820 0 0 {name=l374 lab=data2_p}
C {lab_pin.sym} 2360 1850 0 0 {name=l375 lab=vss}
C {lab_pin.sym} 2360 1820 0 0 {name=l376 lab=vss}
T {three-high stack, 125 ps window} 2380 1750 0 0 0.2 0.2 {}
C {pmos4.sym} 2600 1820 0 0 {name=MP48 model=pmos_lvt w=0 l=20n extra="nfin=5" m=1}
C {lab_pin.sym} 2620 1850 0 0 {name=l377 lab=mux_p2_pu}
C {lab_pin.sym} 2580 1820 0 0 {name=l378 lab=data2_n}
C {lab_pin.sym} 2620 1790 0 0 {name=l379 lab=vdd}
C {lab_pin.sym} 2620 1820 0 0 {name=l380 lab=vdd}
T {three-high stack, 125 ps window} 2640 1750 0 0 0.2 0.2 {}
C {pmos4.sym} 2860 1820 0 0 {name=MP49 model=pmos_lvt w=0 l=20n extra="nfin=5" m=1}
C {lab_pin.sym} 2880 1850 0 0 {name=l381 lab=mux_p2_pm}
C {lab_pin.sym} 2840 1820 0 0 {name=l382 lab=ck270_t}
C {lab_pin.sym} 2880 1790 0 0 {name=l383 lab=mux_p2_pu}
C {lab_pin.sym} 2880 1820 0 0 {name=l384 lab=vdd}
T {three-high stack, 125 ps window} 2900 1750 0 0 0.2 0.2 {}
C {pmos4.sym} 0 2080 0 0 {name=MP50 model=pmos_lvt w=0 l=20n extra="nfin=5" m=1}
C {lab_pin.sym} 20 2110 0 0 {name=l385 lab=mux_p}
C {lab_pin.sym} -20 2080 0 0 {name=l386 lab=ck180_b}
C {lab_pin.sym} 20 2050 0 0 {name=l387 lab=mux_p2_pm}
C {lab_pin.sym} 20 2080 0 0 {name=l388 lab=vdd}
T {three-high stack, 125 ps window} 40 2010 0 0 0.2 0.2 {}
C {nmos4.sym} 260 2080 0 0 {name=MN48 model=nmos_lvt w=0 l=20n extra="nfin=5" m=1}
C {lab_pin.sym} 280 2050 0 0 {name=l389 lab=mux_p}
C {lab_pin.sym} 240 2080 0 0 {name=l390 lab=ck180_t}
C {lab_pin.sym} 280 2110 0 0 {name=l391 lab=mux_p2_nm}
C {lab_pin.sym} 280 2080 0 0 {name=l392 lab=vss}
T {three-high stack, 125 ps window} 300 2010 0 0 0.2 0.2 {}
C {nmos4.sym} 520 2080 0 0 {name=MN49 model=nmos_lvt w=0 l=20n extra="nfin=5" m=1}
C {lab_pin.sym} 540 2050 0 0 {name=l393 lab=mux_p2_nm}
C {lab_pin.sym} 500 2080 0 0 {name=l394 lab=ck270_b}
C {lab_pin.sym} 540 2110 0 0 {name=l395 lab=mux_p2_pd}
C {lab_pin.sym} 540 2080 0 0 {name=l396 lab=vss}
T {three-high stack, 125 ps window} 560 2010 0 0 0.2 0.2 {}
C {nmos4.sym} 780 2080 0 0 {name=MN50 model=nmos_lvt w=0 l=20n extra="nfin=5" m=1}
C {lab_pin.sym} 800 2050 0 0 {name=l397 lab=mux_p2_pd}
C {lab_pin.sym} 760 2080 0 0 {name=l398 lab=data2_n}
C {lab_pin.sym} 800 2110 0 0 {name=l399 lab=vss}
C {lab_pin.sym} 800 2080 0 0 {name=l400 lab=vss}
T {three-high stack, 125 ps window} 820 2010 0 0 0.2 0.2 {}
C {pmos4.sym} 1040 2080 0 0 {name=MP51 model=pmos_lvt w=0 l=20n extra="nfin=5" m=1}
C {lab_pin.sym} 1060 2110 0 0 {name=l401 lab=mux_n3_pu}
C {lab_pin.sym} 1020 2080 0 0 {name=l402 lab=data3_p}
C {lab_pin.sym} 1060 2050 0 0 {name=l403 lab=vdd}
C {lab_pin.sym} 1060 2080 0 0 {name=l404 lab=vdd}
T {three-high stack, 125 ps window} 1080 2010 0 0 0.2 0.2 {}
C {pmos4.sym} 1300 2080 0 0 {name=MP52 model=pmos_lvt w=0 l=20n extra="nfin=5" m=1}
C {lab_pin.sym} 1320 2110 0 0 {name=l405 lab=mux_n3_pm}
C {lab_pin.sym} 1280 2080 0 0 {name=l406 lab=ck0_t}
C {lab_pin.sym} 1320 2050 0 0 {name=l407 lab=mux_n3_pu}
C {lab_pin.sym} 1320 2080 0 0 {name=l408 lab=vdd}
T {three-high stack, 125 ps window} 1340 2010 0 0 0.2 0.2 {}
C {pmos4.sym} 1560 2080 0 0 {name=MP53 model=pmos_lvt w=0 l=20n extra="nfin=5" m=1}
C {lab_pin.sym} 1580 2110 0 0 {name=l409 lab=mux_n}
C {lab_pin.sym} 1540 2080 0 0 {name=l410 lab=ck270_b}
C {lab_pin.sym} 1580 2050 0 0 {name=l411 lab=mux_n3_pm}
C {lab_pin.sym} 1580 2080 0 0 {name=l412 lab=vdd}
T {three-high stack, 125 ps window} 1600 2010 0 0 0.2 0.2 {}
C {nmos4.sym} 1820 2080 0 0 {name=MN51 model=nmos_lvt w=0 l=20n extra="nfin=5" m=1}
C {lab_pin.sym} 1840 2050 0 0 {name=l413 lab=mux_n}
C {lab_pin.sym} 1800 2080 0 0 {name=l414 lab=ck270_t}
C {lab_pin.sym} 1840 2110 0 0 {name=l415 lab=mux_n3_nm}
C {lab_pin.sym} 1840 2080 0 0 {name=l416 lab=vss}
T {three-high stack, 125 ps window} 1860 2010 0 0 0.2 0.2 {}
C {nmos4.sym} 2080 2080 0 0 {name=MN52 model=nmos_lvt w=0 l=20n extra="nfin=5" m=1}
C {lab_pin.sym} 2100 2050 0 0 {name=l417 lab=mux_n3_nm}
C {lab_pin.sym} 2060 2080 0 0 {name=l418 lab=ck0_b}
C {lab_pin.sym} 2100 2110 0 0 {name=l419 lab=mux_n3_pd}
C {lab_pin.sym} 2100 2080 0 0 {name=l420 lab=vss}
T {three-high stack, 125 ps window} 2120 2010 0 0 0.2 0.2 {}
C {nmos4.sym} 2340 2080 0 0 {name=MN53 model=nmos_lvt w=0 l=20n extra="nfin=5" m=1}
C {lab_pin.sym} 2360 2050 0 0 {name=l421 lab=mux_n3_pd}
C {lab_pin.sym} 2320 2080 0 0 {name=l422 lab=data3_p}
C {lab_pin.sym} 2360 2110 0 0 {name=l423 lab=vss}
C {lab_pin.sym} 2360 2080 0 0 {name=l424 lab=vss}
T {three-high stack, 125 ps window} 2380 2010 0 0 0.2 0.2 {}
C {pmos4.sym} 2600 2080 0 0 {name=MP54 model=pmos_lvt w=0 l=20n extra="nfin=5" m=1}
C {lab_pin.sym} 2620 2110 0 0 {name=l425 lab=mux_p3_pu}
C {lab_pin.sym} 2580 2080 0 0 {name=l426 lab=data3_n}
C {lab_pin.sym} 2620 2050 0 0 {name=l427 lab=vdd}
C {lab_pin.sym} 2620 2080 0 0 {name=l428 lab=vdd}
T {three-high stack, 125 ps window} 2640 2010 0 0 0.2 0.2 {}
C {pmos4.sym} 2860 2080 0 0 {name=MP55 model=pmos_lvt w=0 l=20n extra="nfin=5" m=1}
C {lab_pin.sym} 2880 2110 0 0 {name=l429 lab=mux_p3_pm}
C {lab_pin.sym} 2840 2080 0 0 {name=l430 lab=ck0_t}
C {lab_pin.sym} 2880 2050 0 0 {name=l431 lab=mux_p3_pu}
C {lab_pin.sym} 2880 2080 0 0 {name=l432 lab=vdd}
T {three-high stack, 125 ps window} 2900 2010 0 0 0.2 0.2 {}
C {pmos4.sym} 0 2340 0 0 {name=MP56 model=pmos_lvt w=0 l=20n extra="nfin=5" m=1}
C {lab_pin.sym} 20 2370 0 0 {name=l433 lab=mux_p}
C {lab_pin.sym} -20 2340 0 0 {name=l434 lab=ck270_b}
C {lab_pin.sym} 20 2310 0 0 {name=l435 lab=mux_p3_pm}
C {lab_pin.sym} 20 2340 0 0 {name=l436 lab=vdd}
T {three-high stack, 125 ps window} 40 2270 0 0 0.2 0.2 {}
C {nmos4.sym} 260 2340 0 0 {name=MN54 model=nmos_lvt w=0 l=20n extra="nfin=5" m=1}
C {lab_pin.sym} 280 2310 0 0 {name=l437 lab=mux_p}
C {lab_pin.sym} 240 2340 0 0 {name=l438 lab=ck270_t}
C {lab_pin.sym} 280 2370 0 0 {name=l439 lab=mux_p3_nm}
C {lab_pin.sym} 280 2340 0 0 {name=l440 lab=vss}
T {three-high stack, 125 ps window} 300 2270 0 0 0.2 0.2 {}
C {nmos4.sym} 520 2340 0 0 {name=MN55 model=nmos_lvt w=0 l=20n extra="nfin=5" m=1}
C {lab_pin.sym} 540 2310 0 0 {name=l441 lab=mux_p3_nm}
C {lab_pin.sym} 500 2340 0 0 {name=l442 lab=ck0_b}
C {lab_pin.sym} 540 2370 0 0 {name=l443 lab=mux_p3_pd}
C {lab_pin.sym} 540 2340 0 0 {name=l444 lab=vss}
T {three-high stack, 125 ps window} 560 2270 0 0 0.2 0.2 {}
C {nmos4.sym} 780 2340 0 0 {name=MN56 model=nmos_lvt w=0 l=20n extra="nfin=5" m=1}
C {lab_pin.sym} 800 2310 0 0 {name=l445 lab=mux_p3_pd}
C {lab_pin.sym} 760 2340 0 0 {name=l446 lab=data3_n}
C {lab_pin.sym} 800 2370 0 0 {name=l447 lab=vss}
C {lab_pin.sym} 800 2340 0 0 {name=l448 lab=vss}
T {three-high stack, 125 ps window} 820 2270 0 0 0.2 0.2 {}
C {pmos4.sym} 1040 2340 0 0 {name=MP57 model=pmos_lvt w=0 l=20n extra="nfin=5" m=1}
C {lab_pin.sym} 1060 2370 0 0 {name=l449 lab=q}
C {lab_pin.sym} 1020 2340 0 0 {name=l450 lab=mux_n}
C {lab_pin.sym} 1060 2310 0 0 {name=l451 lab=vdd}
C {lab_pin.sym} 1060 2340 0 0 {name=l452 lab=vdd}
T {drives one retiming latch} 1080 2270 0 0 0.2 0.2 {}
C {nmos4.sym} 1300 2340 0 0 {name=MN57 model=nmos_lvt w=0 l=20n extra="nfin=5" m=1}
C {lab_pin.sym} 1320 2310 0 0 {name=l453 lab=q}
C {lab_pin.sym} 1280 2340 0 0 {name=l454 lab=mux_n}
C {lab_pin.sym} 1320 2370 0 0 {name=l455 lab=vss}
C {lab_pin.sym} 1320 2340 0 0 {name=l456 lab=vss}
T {drives one retiming latch} 1340 2270 0 0 0.2 0.2 {}
C {pmos4.sym} 1560 2340 0 0 {name=MP58 model=pmos_lvt w=0 l=20n extra="nfin=5" m=1}
C {lab_pin.sym} 1580 2370 0 0 {name=l457 lab=qb}
C {lab_pin.sym} 1540 2340 0 0 {name=l458 lab=mux_p}
C {lab_pin.sym} 1580 2310 0 0 {name=l459 lab=vdd}
C {lab_pin.sym} 1580 2340 0 0 {name=l460 lab=vdd}
T {drives one retiming latch} 1600 2270 0 0 0.2 0.2 {}
C {nmos4.sym} 1820 2340 0 0 {name=MN58 model=nmos_lvt w=0 l=20n extra="nfin=5" m=1}
C {lab_pin.sym} 1840 2310 0 0 {name=l461 lab=qb}
C {lab_pin.sym} 1800 2340 0 0 {name=l462 lab=mux_p}
C {lab_pin.sym} 1840 2370 0 0 {name=l463 lab=vss}
C {lab_pin.sym} 1840 2340 0 0 {name=l464 lab=vss}
T {drives one retiming latch} 1860 2270 0 0 0.2 0.2 {}
