v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 40 0 0 {name=p1 lab=ckin}
C {ipin.sym} -400 80 0 0 {name=p2 lab=code4}
C {ipin.sym} -400 120 0 0 {name=p3 lab=code3}
C {ipin.sym} -400 160 0 0 {name=p4 lab=code2}
C {ipin.sym} -400 200 0 0 {name=p5 lab=code1}
C {ipin.sym} -400 240 0 0 {name=p6 lab=code0}
C {opin.sym} -400 280 0 0 {name=p7 lab=ck}
C {opin.sym} -400 320 0 0 {name=p8 lab=ckb}
C {iopin.sym} -400 360 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 400 0 0 {name=p10 lab=vss}
C {pmos4.sym} 0 0 0 0 {name=M0p model=pmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=n0_r}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=ckin}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {small next to r0} -40 50 0 0 0.2 0.2 {}
C {res.sym} 200 0 0 0 {name=R0 value="\{5k*rscale\}" m=1}
C {lab_pin.sym} 200 -30 0 0 {name=l5 lab=n0_r}
C {lab_pin.sym} 200 30 0 0 {name=l6 lab=n0}
T {slow rise centres a 45 percent input} 160 50 0 0 0.2 0.2 {}
C {capa.sym} 400 0 0 0 {name=C0 value="\{0.9f*cscale\}" m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l7 lab=n0}
C {lab_pin.sym} 400 30 0 0 {name=l8 lab=vss}
T {slow rise centres a 45 percent input} 360 50 0 0 0.2 0.2 {}
C {nmos4.sym} 600 0 0 0 {name=M0n model=nmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=n0}
C {lab_pin.sym} 620 30 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 580 0 0 0 {name=l11 lab=ckin}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
T {fast fall} 560 50 0 0 0.2 0.2 {}
C {pmos4.sym} 800 0 0 0 {name=M11p model=pmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {lab_pin.sym} 820 30 0 0 {name=l13 lab=n1}
C {lab_pin.sym} 820 -30 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l15 lab=n0}
C {lab_pin.sym} 820 0 0 0 {name=l16 lab=vdd}
T {reads the slow rise} 760 50 0 0 0.2 0.2 {}
C {nmos4.sym} 1000 0 0 0 {name=M11n model=nmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {lab_pin.sym} 1020 -30 0 0 {name=l17 lab=n1}
C {lab_pin.sym} 1020 30 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 980 0 0 0 {name=l19 lab=n0}
C {lab_pin.sym} 1020 0 0 0 {name=l20 lab=vss}
T {reads the slow rise} 960 50 0 0 0.2 0.2 {}
C {pmos4.sym} 1200 0 0 0 {name=M1p model=pmos_lvt w=0 l=20n extra="nfin=12" m=1}
C {lab_pin.sym} 1220 30 0 0 {name=l21 lab=na_r}
C {lab_pin.sym} 1220 -30 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l23 lab=n1}
C {lab_pin.sym} 1220 0 0 0 {name=l24 lab=vdd}
T {small next to ra, so RC sets the rise} 1160 50 0 0 0.2 0.2 {}
C {res.sym} 1400 0 0 0 {name=Ra value="\{1.2k*rscale\}" m=1}
C {lab_pin.sym} 1400 -30 0 0 {name=l25 lab=na_r}
C {lab_pin.sym} 1400 30 0 0 {name=l26 lab=na}
T {rise RC tracks the caps, not the FETs} 1360 50 0 0 0.2 0.2 {}
C {nmos4.sym} 0 200 0 0 {name=M1n model=nmos_lvt w=0 l=20n extra="nfin=12" m=1}
C {lab_pin.sym} 20 170 0 0 {name=l27 lab=na}
C {lab_pin.sym} 20 230 0 0 {name=l28 lab=vss}
C {lab_pin.sym} -20 200 0 0 {name=l29 lab=n1}
C {lab_pin.sym} 20 200 0 0 {name=l30 lab=vss}
T {fast fall, barely trimmed} -40 250 0 0 0.2 0.2 {}
C {pmos4.sym} 200 200 0 0 {name=M2p model=pmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {lab_pin.sym} 220 230 0 0 {name=l31 lab=nb}
C {lab_pin.sym} 220 170 0 0 {name=l32 lab=vdd}
C {lab_pin.sym} 180 200 0 0 {name=l33 lab=na}
C {lab_pin.sym} 220 200 0 0 {name=l34 lab=vdd}
T {reads the slow rise} 160 250 0 0 0.2 0.2 {}
C {nmos4.sym} 400 200 0 0 {name=M2n model=nmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {lab_pin.sym} 420 170 0 0 {name=l35 lab=nb}
C {lab_pin.sym} 420 230 0 0 {name=l36 lab=vss}
C {lab_pin.sym} 380 200 0 0 {name=l37 lab=na}
C {lab_pin.sym} 420 200 0 0 {name=l38 lab=vss}
T {reads the slow rise} 360 250 0 0 0.2 0.2 {}
C {pmos4.sym} 600 200 0 0 {name=M3p model=pmos_lvt w=0 l=20n extra="nfin=12" m=1}
C {lab_pin.sym} 620 230 0 0 {name=l39 lab=nc}
C {lab_pin.sym} 620 170 0 0 {name=l40 lab=vdd}
C {lab_pin.sym} 580 200 0 0 {name=l41 lab=nb}
C {lab_pin.sym} 620 200 0 0 {name=l42 lab=vdd}
T {fast rise, barely trimmed} 560 250 0 0 0.2 0.2 {}
C {nmos4.sym} 800 200 0 0 {name=M3n model=nmos_lvt w=0 l=20n extra="nfin=12" m=1}
C {lab_pin.sym} 820 170 0 0 {name=l43 lab=nc_r}
C {lab_pin.sym} 820 230 0 0 {name=l44 lab=vss}
C {lab_pin.sym} 780 200 0 0 {name=l45 lab=nb}
C {lab_pin.sym} 820 200 0 0 {name=l46 lab=vss}
T {small next to rb, so RC sets the fall} 760 250 0 0 0.2 0.2 {}
C {res.sym} 1000 200 0 0 {name=Rb value="\{1.2k*rscale\}" m=1}
C {lab_pin.sym} 1000 170 0 0 {name=l47 lab=nc}
C {lab_pin.sym} 1000 230 0 0 {name=l48 lab=nc_r}
T {fall RC tracks the caps, not the FETs} 960 250 0 0 0.2 0.2 {}
C {pmos4.sym} 1200 200 0 0 {name=M4p model=pmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {lab_pin.sym} 1220 230 0 0 {name=l49 lab=nd}
C {lab_pin.sym} 1220 170 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 1180 200 0 0 {name=l51 lab=nc}
C {lab_pin.sym} 1220 200 0 0 {name=l52 lab=vdd}
T {reads the slow fall} 1160 250 0 0 0.2 0.2 {}
C {nmos4.sym} 1400 200 0 0 {name=M4n model=nmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {lab_pin.sym} 1420 170 0 0 {name=l53 lab=nd}
C {lab_pin.sym} 1420 230 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 1380 200 0 0 {name=l55 lab=nc}
C {lab_pin.sym} 1420 200 0 0 {name=l56 lab=vss}
T {reads the slow fall} 1360 250 0 0 0.2 0.2 {}
C {nmos4.sym} 0 400 0 0 {name=M5n model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 20 370 0 0 {name=l57 lab=ne}
C {lab_pin.sym} 20 430 0 0 {name=l58 lab=nd}
C {lab_pin.sym} -20 400 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 20 400 0 0 {name=l60 lab=vss}
T {pass gate matches one inverter} -40 450 0 0 0.2 0.2 {}
C {pmos4.sym} 200 400 0 0 {name=M5p model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 220 430 0 0 {name=l61 lab=ne}
C {lab_pin.sym} 220 370 0 0 {name=l62 lab=nd}
C {lab_pin.sym} 180 400 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 220 400 0 0 {name=l64 lab=vdd}
T {pass gate matches one inverter} 160 450 0 0 0.2 0.2 {}
C {pmos4.sym} 400 400 0 0 {name=M6p model=pmos_lvt w=0 l=20n extra="nfin=3" m=1}
C {lab_pin.sym} 420 430 0 0 {name=l65 lab=ck}
C {lab_pin.sym} 420 370 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} 380 400 0 0 {name=l67 lab=ne}
C {lab_pin.sym} 420 400 0 0 {name=l68 lab=vdd}
T {drives three mux clock pins} 360 450 0 0 0.2 0.2 {}
C {nmos4.sym} 600 400 0 0 {name=M6n model=nmos_lvt w=0 l=20n extra="nfin=3" m=1}
C {lab_pin.sym} 620 370 0 0 {name=l69 lab=ck}
C {lab_pin.sym} 620 430 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 580 400 0 0 {name=l71 lab=ne}
C {lab_pin.sym} 620 400 0 0 {name=l72 lab=vss}
T {drives three mux clock pins} 560 450 0 0 0.2 0.2 {}
C {pmos4.sym} 800 400 0 0 {name=M7p model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 820 430 0 0 {name=l73 lab=nf}
C {lab_pin.sym} 820 370 0 0 {name=l74 lab=vdd}
C {lab_pin.sym} 780 400 0 0 {name=l75 lab=nd}
C {lab_pin.sym} 820 400 0 0 {name=l76 lab=vdd}
T {second inverter of ckb path} 760 450 0 0 0.2 0.2 {}
C {nmos4.sym} 1000 400 0 0 {name=M7n model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 1020 370 0 0 {name=l77 lab=nf}
C {lab_pin.sym} 1020 430 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 980 400 0 0 {name=l79 lab=nd}
C {lab_pin.sym} 1020 400 0 0 {name=l80 lab=vss}
T {second inverter of ckb path} 960 450 0 0 0.2 0.2 {}
C {pmos4.sym} 1200 400 0 0 {name=M8p model=pmos_lvt w=0 l=20n extra="nfin=3" m=1}
C {lab_pin.sym} 1220 430 0 0 {name=l81 lab=ckb}
C {lab_pin.sym} 1220 370 0 0 {name=l82 lab=vdd}
C {lab_pin.sym} 1180 400 0 0 {name=l83 lab=nf}
C {lab_pin.sym} 1220 400 0 0 {name=l84 lab=vdd}
T {drives three mux clock pins} 1160 450 0 0 0.2 0.2 {}
C {nmos4.sym} 1400 400 0 0 {name=M8n model=nmos_lvt w=0 l=20n extra="nfin=3" m=1}
C {lab_pin.sym} 1420 370 0 0 {name=l85 lab=ckb}
C {lab_pin.sym} 1420 430 0 0 {name=l86 lab=vss}
C {lab_pin.sym} 1380 400 0 0 {name=l87 lab=nf}
C {lab_pin.sym} 1420 400 0 0 {name=l88 lab=vss}
T {drives three mux clock pins} 1360 450 0 0 0.2 0.2 {}
C {pmos4.sym} 0 600 0 0 {name=M9p model=pmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 20 630 0 0 {name=l89 lab=ckb}
C {lab_pin.sym} 20 570 0 0 {name=l90 lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l91 lab=ck}
C {lab_pin.sym} 20 600 0 0 {name=l92 lab=vdd}
T {weak keeper aligns ck and ckb} -40 650 0 0 0.2 0.2 {}
C {nmos4.sym} 200 600 0 0 {name=M9n model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 220 570 0 0 {name=l93 lab=ckb}
C {lab_pin.sym} 220 630 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 180 600 0 0 {name=l95 lab=ck}
C {lab_pin.sym} 220 600 0 0 {name=l96 lab=vss}
T {weak keeper aligns ck and ckb} 160 650 0 0 0.2 0.2 {}
C {pmos4.sym} 400 600 0 0 {name=M10p model=pmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 420 630 0 0 {name=l97 lab=ck}
C {lab_pin.sym} 420 570 0 0 {name=l98 lab=vdd}
C {lab_pin.sym} 380 600 0 0 {name=l99 lab=ckb}
C {lab_pin.sym} 420 600 0 0 {name=l100 lab=vdd}
T {weak keeper aligns ck and ckb} 360 650 0 0 0.2 0.2 {}
C {nmos4.sym} 600 600 0 0 {name=M10n model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 620 570 0 0 {name=l101 lab=ck}
C {lab_pin.sym} 620 630 0 0 {name=l102 lab=vss}
C {lab_pin.sym} 580 600 0 0 {name=l103 lab=ckb}
C {lab_pin.sym} 620 600 0 0 {name=l104 lab=vss}
T {weak keeper aligns ck and ckb} 560 650 0 0 0.2 0.2 {}
C {nmos4.sym} 800 600 0 0 {name=M30 model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 820 570 0 0 {name=l105 lab=na}
C {lab_pin.sym} 820 630 0 0 {name=l106 lab=ma0}
C {lab_pin.sym} 780 600 0 0 {name=l107 lab=code0}
C {lab_pin.sym} 820 600 0 0 {name=l108 lab=vss}
T {on at 1, passes the slow rise} 760 650 0 0 0.2 0.2 {}
C {pmos4.sym} 1000 600 0 0 {name=M50 model=pmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 1020 630 0 0 {name=l109 lab=ma0}
C {lab_pin.sym} 1020 570 0 0 {name=l110 lab=vdd}
C {lab_pin.sym} 980 600 0 0 {name=l111 lab=code0}
C {lab_pin.sym} 1020 600 0 0 {name=l112 lab=vdd}
T {holds the idle cap at a rail} 960 650 0 0 0.2 0.2 {}
C {capa.sym} 1200 600 0 0 {name=C0a value="\{0.12f*cscale\}" m=1}
C {lab_pin.sym} 1200 570 0 0 {name=l113 lab=ma0}
C {lab_pin.sym} 1200 630 0 0 {name=l114 lab=vss}
T {1 units with the wire load} 1160 650 0 0 0.2 0.2 {}
C {pmos4.sym} 1400 600 0 0 {name=M40 model=pmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 1420 630 0 0 {name=l115 lab=nc}
C {lab_pin.sym} 1420 570 0 0 {name=l116 lab=mb0}
C {lab_pin.sym} 1380 600 0 0 {name=l117 lab=code0}
C {lab_pin.sym} 1420 600 0 0 {name=l118 lab=vdd}
T {on at 0, passes the slow fall} 1360 650 0 0 0.2 0.2 {}
C {nmos4.sym} 0 800 0 0 {name=M60 model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 20 770 0 0 {name=l119 lab=mb0}
C {lab_pin.sym} 20 830 0 0 {name=l120 lab=vss}
C {lab_pin.sym} -20 800 0 0 {name=l121 lab=code0}
C {lab_pin.sym} 20 800 0 0 {name=l122 lab=vss}
T {holds the idle cap at a rail} -40 850 0 0 0.2 0.2 {}
C {capa.sym} 200 800 0 0 {name=C0b value="\{0.12f*cscale\}" m=1}
C {lab_pin.sym} 200 770 0 0 {name=l123 lab=mb0}
C {lab_pin.sym} 200 830 0 0 {name=l124 lab=vss}
T {1 units with the wire load} 160 850 0 0 0.2 0.2 {}
C {nmos4.sym} 400 800 0 0 {name=M31 model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 420 770 0 0 {name=l125 lab=na}
C {lab_pin.sym} 420 830 0 0 {name=l126 lab=ma1}
C {lab_pin.sym} 380 800 0 0 {name=l127 lab=code1}
C {lab_pin.sym} 420 800 0 0 {name=l128 lab=vss}
T {on at 1, passes the slow rise} 360 850 0 0 0.2 0.2 {}
C {pmos4.sym} 600 800 0 0 {name=M51 model=pmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 620 830 0 0 {name=l129 lab=ma1}
C {lab_pin.sym} 620 770 0 0 {name=l130 lab=vdd}
C {lab_pin.sym} 580 800 0 0 {name=l131 lab=code1}
C {lab_pin.sym} 620 800 0 0 {name=l132 lab=vdd}
T {holds the idle cap at a rail} 560 850 0 0 0.2 0.2 {}
C {capa.sym} 800 800 0 0 {name=C1a value="\{0.43f*cscale\}" m=1}
C {lab_pin.sym} 800 770 0 0 {name=l133 lab=ma1}
C {lab_pin.sym} 800 830 0 0 {name=l134 lab=vss}
T {2 units with the wire load} 760 850 0 0 0.2 0.2 {}
C {pmos4.sym} 1000 800 0 0 {name=M41 model=pmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 1020 830 0 0 {name=l135 lab=nc}
C {lab_pin.sym} 1020 770 0 0 {name=l136 lab=mb1}
C {lab_pin.sym} 980 800 0 0 {name=l137 lab=code1}
C {lab_pin.sym} 1020 800 0 0 {name=l138 lab=vdd}
T {on at 0, passes the slow fall} 960 850 0 0 0.2 0.2 {}
C {nmos4.sym} 1200 800 0 0 {name=M61 model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 1220 770 0 0 {name=l139 lab=mb1}
C {lab_pin.sym} 1220 830 0 0 {name=l140 lab=vss}
C {lab_pin.sym} 1180 800 0 0 {name=l141 lab=code1}
C {lab_pin.sym} 1220 800 0 0 {name=l142 lab=vss}
T {holds the idle cap at a rail} 1160 850 0 0 0.2 0.2 {}
C {capa.sym} 1400 800 0 0 {name=C1b value="\{0.43f*cscale\}" m=1}
C {lab_pin.sym} 1400 770 0 0 {name=l143 lab=mb1}
C {lab_pin.sym} 1400 830 0 0 {name=l144 lab=vss}
T {2 units with the wire load} 1360 850 0 0 0.2 0.2 {}
C {nmos4.sym} 0 1000 0 0 {name=M32 model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 20 970 0 0 {name=l145 lab=na}
C {lab_pin.sym} 20 1030 0 0 {name=l146 lab=ma2}
C {lab_pin.sym} -20 1000 0 0 {name=l147 lab=code2}
C {lab_pin.sym} 20 1000 0 0 {name=l148 lab=vss}
T {on at 1, passes the slow rise} -40 1050 0 0 0.2 0.2 {}
C {pmos4.sym} 200 1000 0 0 {name=M52 model=pmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 220 1030 0 0 {name=l149 lab=ma2}
C {lab_pin.sym} 220 970 0 0 {name=l150 lab=vdd}
C {lab_pin.sym} 180 1000 0 0 {name=l151 lab=code2}
C {lab_pin.sym} 220 1000 0 0 {name=l152 lab=vdd}
T {holds the idle cap at a rail} 160 1050 0 0 0.2 0.2 {}
C {capa.sym} 400 1000 0 0 {name=C2a value="\{1.01f*cscale\}" m=1}
C {lab_pin.sym} 400 970 0 0 {name=l153 lab=ma2}
C {lab_pin.sym} 400 1030 0 0 {name=l154 lab=vss}
T {4 units with the wire load} 360 1050 0 0 0.2 0.2 {}
C {pmos4.sym} 600 1000 0 0 {name=M42 model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 620 1030 0 0 {name=l155 lab=nc}
C {lab_pin.sym} 620 970 0 0 {name=l156 lab=mb2}
C {lab_pin.sym} 580 1000 0 0 {name=l157 lab=code2}
C {lab_pin.sym} 620 1000 0 0 {name=l158 lab=vdd}
T {on at 0, passes the slow fall} 560 1050 0 0 0.2 0.2 {}
C {nmos4.sym} 800 1000 0 0 {name=M62 model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 820 970 0 0 {name=l159 lab=mb2}
C {lab_pin.sym} 820 1030 0 0 {name=l160 lab=vss}
C {lab_pin.sym} 780 1000 0 0 {name=l161 lab=code2}
C {lab_pin.sym} 820 1000 0 0 {name=l162 lab=vss}
T {holds the idle cap at a rail} 760 1050 0 0 0.2 0.2 {}
C {capa.sym} 1000 1000 0 0 {name=C2b value="\{1.01f*cscale\}" m=1}
C {lab_pin.sym} 1000 970 0 0 {name=l163 lab=mb2}
C {lab_pin.sym} 1000 1030 0 0 {name=l164 lab=vss}
T {4 units with the wire load} 960 1050 0 0 0.2 0.2 {}
C {nmos4.sym} 1200 1000 0 0 {name=M33 model=nmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {lab_pin.sym} 1220 970 0 0 {name=l165 lab=na}
C {lab_pin.sym} 1220 1030 0 0 {name=l166 lab=ma3}
C {lab_pin.sym} 1180 1000 0 0 {name=l167 lab=code3}
C {lab_pin.sym} 1220 1000 0 0 {name=l168 lab=vss}
T {on at 1, passes the slow rise} 1160 1050 0 0 0.2 0.2 {}
C {pmos4.sym} 1400 1000 0 0 {name=M53 model=pmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 1420 1030 0 0 {name=l169 lab=ma3}
C {lab_pin.sym} 1420 970 0 0 {name=l170 lab=vdd}
C {lab_pin.sym} 1380 1000 0 0 {name=l171 lab=code3}
C {lab_pin.sym} 1420 1000 0 0 {name=l172 lab=vdd}
T {holds the idle cap at a rail} 1360 1050 0 0 0.2 0.2 {}
C {capa.sym} 0 1200 0 0 {name=C3a value="\{2.135f*cscale\}" m=1}
C {lab_pin.sym} 0 1170 0 0 {name=l173 lab=ma3}
C {lab_pin.sym} 0 1230 0 0 {name=l174 lab=vss}
T {8 units with the wire load} -40 1250 0 0 0.2 0.2 {}
C {pmos4.sym} 200 1200 0 0 {name=M43 model=pmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {lab_pin.sym} 220 1230 0 0 {name=l175 lab=nc}
C {lab_pin.sym} 220 1170 0 0 {name=l176 lab=mb3}
C {lab_pin.sym} 180 1200 0 0 {name=l177 lab=code3}
C {lab_pin.sym} 220 1200 0 0 {name=l178 lab=vdd}
T {on at 0, passes the slow fall} 160 1250 0 0 0.2 0.2 {}
C {nmos4.sym} 400 1200 0 0 {name=M63 model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 420 1170 0 0 {name=l179 lab=mb3}
C {lab_pin.sym} 420 1230 0 0 {name=l180 lab=vss}
C {lab_pin.sym} 380 1200 0 0 {name=l181 lab=code3}
C {lab_pin.sym} 420 1200 0 0 {name=l182 lab=vss}
T {holds the idle cap at a rail} 360 1250 0 0 0.2 0.2 {}
C {capa.sym} 600 1200 0 0 {name=C3b value="\{2.135f*cscale\}" m=1}
C {lab_pin.sym} 600 1170 0 0 {name=l183 lab=mb3}
C {lab_pin.sym} 600 1230 0 0 {name=l184 lab=vss}
T {8 units with the wire load} 560 1250 0 0 0.2 0.2 {}
C {nmos4.sym} 800 1200 0 0 {name=M34 model=nmos_lvt w=0 l=20n extra="nfin=8" m=1}
C {lab_pin.sym} 820 1170 0 0 {name=l185 lab=na}
C {lab_pin.sym} 820 1230 0 0 {name=l186 lab=ma4}
C {lab_pin.sym} 780 1200 0 0 {name=l187 lab=code4}
C {lab_pin.sym} 820 1200 0 0 {name=l188 lab=vss}
T {on at 1, passes the slow rise} 760 1250 0 0 0.2 0.2 {}
C {pmos4.sym} 1000 1200 0 0 {name=M54 model=pmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 1020 1230 0 0 {name=l189 lab=ma4}
C {lab_pin.sym} 1020 1170 0 0 {name=l190 lab=vdd}
C {lab_pin.sym} 980 1200 0 0 {name=l191 lab=code4}
C {lab_pin.sym} 1020 1200 0 0 {name=l192 lab=vdd}
T {holds the idle cap at a rail} 960 1250 0 0 0.2 0.2 {}
C {capa.sym} 1200 1200 0 0 {name=C4a value="\{4.374f*cscale\}" m=1}
C {lab_pin.sym} 1200 1170 0 0 {name=l193 lab=ma4}
C {lab_pin.sym} 1200 1230 0 0 {name=l194 lab=vss}
T {16 units with the wire load} 1160 1250 0 0 0.2 0.2 {}
C {pmos4.sym} 1400 1200 0 0 {name=M44 model=pmos_lvt w=0 l=20n extra="nfin=8" m=1}
C {lab_pin.sym} 1420 1230 0 0 {name=l195 lab=nc}
C {lab_pin.sym} 1420 1170 0 0 {name=l196 lab=mb4}
C {lab_pin.sym} 1380 1200 0 0 {name=l197 lab=code4}
C {lab_pin.sym} 1420 1200 0 0 {name=l198 lab=vdd}
T {on at 0, passes the slow fall} 1360 1250 0 0 0.2 0.2 {}
C {nmos4.sym} 0 1400 0 0 {name=M64 model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 20 1370 0 0 {name=l199 lab=mb4}
C {lab_pin.sym} 20 1430 0 0 {name=l200 lab=vss}
C {lab_pin.sym} -20 1400 0 0 {name=l201 lab=code4}
C {lab_pin.sym} 20 1400 0 0 {name=l202 lab=vss}
T {holds the idle cap at a rail} -40 1450 0 0 0.2 0.2 {}
C {capa.sym} 200 1400 0 0 {name=C4b value="\{4.374f*cscale\}" m=1}
C {lab_pin.sym} 200 1370 0 0 {name=l203 lab=mb4}
C {lab_pin.sym} 200 1430 0 0 {name=l204 lab=vss}
T {16 units with the wire load} 160 1450 0 0 0.2 0.2 {}
