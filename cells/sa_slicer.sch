v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 80 0 0 {name=p3 lab=vcm}
C {ipin.sym} -400 120 0 0 {name=p4 lab=ck}
C {ipin.sym} -400 160 0 0 {name=p5 lab=trim5}
C {ipin.sym} -400 200 0 0 {name=p6 lab=trim4}
C {ipin.sym} -400 240 0 0 {name=p7 lab=trim3}
C {ipin.sym} -400 280 0 0 {name=p8 lab=trim2}
C {ipin.sym} -400 320 0 0 {name=p9 lab=trim1}
C {ipin.sym} -400 360 0 0 {name=p10 lab=trim0}
C {ipin.sym} -400 400 0 0 {name=p11 lab=cal}
C {opin.sym} -400 440 0 0 {name=p12 lab=q}
C {opin.sym} -400 480 0 0 {name=p13 lab=qb}
C {iopin.sym} -400 520 0 0 {name=p14 lab=vdd}
C {iopin.sym} -400 560 0 0 {name=p15 lab=vss}
C {pmos4.sym} 0 0 0 0 {name=M1 model=pmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=cal_b}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=cal}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {1 fin, static cal inverter} 40 50 0 0 0.2 0.2 {}
C {nmos4.sym} 260 0 0 0 {name=M2 model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=cal_b}
C {lab_pin.sym} 280 30 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 240 0 0 0 {name=l7 lab=cal}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vss}
T {1 fin, static cal inverter} 300 50 0 0 0.2 0.2 {}
C {nmos4.sym} 520 0 0 0 {name=M3 model=nmos_lvt w=0 l=20n extra="nfin=8" m=1}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=sense_p}
C {lab_pin.sym} 540 30 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 500 0 0 0 {name=l11 lab=cal_b}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=vss}
T {8 fins, input pass gate} 560 50 0 0 0.2 0.2 {}
C {pmos4.sym} 780 0 0 0 {name=M4 model=pmos_lvt w=0 l=20n extra="nfin=8" m=1}
C {lab_pin.sym} 800 30 0 0 {name=l13 lab=sense_p}
C {lab_pin.sym} 800 -30 0 0 {name=l14 lab=inp}
C {lab_pin.sym} 760 0 0 0 {name=l15 lab=cal}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=vdd}
T {8 fins, input pass gate} 820 50 0 0 0.2 0.2 {}
C {nmos4.sym} 1040 0 0 0 {name=M5 model=nmos_lvt w=0 l=20n extra="nfin=8" m=1}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 lab=sense_n}
C {lab_pin.sym} 1060 30 0 0 {name=l18 lab=inn}
C {lab_pin.sym} 1020 0 0 0 {name=l19 lab=cal_b}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=vss}
T {8 fins, input pass gate} 1080 50 0 0 0.2 0.2 {}
C {pmos4.sym} 1300 0 0 0 {name=M6 model=pmos_lvt w=0 l=20n extra="nfin=8" m=1}
C {lab_pin.sym} 1320 30 0 0 {name=l21 lab=sense_n}
C {lab_pin.sym} 1320 -30 0 0 {name=l22 lab=inn}
C {lab_pin.sym} 1280 0 0 0 {name=l23 lab=cal}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=vdd}
T {8 fins, input pass gate} 1340 50 0 0 0.2 0.2 {}
C {nmos4.sym} 0 200 0 0 {name=M7 model=nmos_lvt w=0 l=20n extra="nfin=8" m=1}
C {lab_pin.sym} 20 170 0 0 {name=l25 lab=sense_p}
C {lab_pin.sym} 20 230 0 0 {name=l26 lab=vcm}
C {lab_pin.sym} -20 200 0 0 {name=l27 lab=cal}
C {lab_pin.sym} 20 200 0 0 {name=l28 lab=vss}
T {8 fins, matches pass gate kickback} 40 250 0 0 0.2 0.2 {}
C {pmos4.sym} 260 200 0 0 {name=M8 model=pmos_lvt w=0 l=20n extra="nfin=8" m=1}
C {lab_pin.sym} 280 230 0 0 {name=l29 lab=sense_p}
C {lab_pin.sym} 280 170 0 0 {name=l30 lab=vcm}
C {lab_pin.sym} 240 200 0 0 {name=l31 lab=cal_b}
C {lab_pin.sym} 280 200 0 0 {name=l32 lab=vdd}
T {8 fins, matches pass gate kickback} 300 250 0 0 0.2 0.2 {}
C {nmos4.sym} 520 200 0 0 {name=M9 model=nmos_lvt w=0 l=20n extra="nfin=8" m=1}
C {lab_pin.sym} 540 170 0 0 {name=l33 lab=sense_n}
C {lab_pin.sym} 540 230 0 0 {name=l34 lab=vcm}
C {lab_pin.sym} 500 200 0 0 {name=l35 lab=cal}
C {lab_pin.sym} 540 200 0 0 {name=l36 lab=vss}
T {8 fins, matches pass gate kickback} 560 250 0 0 0.2 0.2 {}
C {pmos4.sym} 780 200 0 0 {name=M10 model=pmos_lvt w=0 l=20n extra="nfin=8" m=1}
C {lab_pin.sym} 800 230 0 0 {name=l37 lab=sense_n}
C {lab_pin.sym} 800 170 0 0 {name=l38 lab=vcm}
C {lab_pin.sym} 760 200 0 0 {name=l39 lab=cal_b}
C {lab_pin.sym} 800 200 0 0 {name=l40 lab=vdd}
T {8 fins, matches pass gate kickback} 820 250 0 0 0.2 0.2 {}
C {nmos4.sym} 1040 200 0 0 {name=M11 model=nmos_lvt w=0 l=20n extra="nfin=8" m=1}
C {lab_pin.sym} 1060 170 0 0 {name=l41 lab=tail}
C {lab_pin.sym} 1060 230 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 1020 200 0 0 {name=l43 lab=ck}
C {lab_pin.sym} 1060 200 0 0 {name=l44 lab=vss}
T {8 fins, tail near vss when on} 1080 250 0 0 0.2 0.2 {}
C {nmos4.sym} 1300 200 0 0 {name=M12 model=nmos_lvt w=0 l=20n extra="nfin=8" m=1}
C {lab_pin.sym} 1320 170 0 0 {name=l45 lab=int_p}
C {lab_pin.sym} 1320 230 0 0 {name=l46 lab=tail}
C {lab_pin.sym} 1280 200 0 0 {name=l47 lab=sense_p}
C {lab_pin.sym} 1320 200 0 0 {name=l48 lab=vss}
T {8 fins, 5 mV sigma offset} 1340 250 0 0 0.2 0.2 {}
C {nmos4.sym} 0 400 0 0 {name=M13 model=nmos_lvt w=0 l=20n extra="nfin=8" m=1}
C {lab_pin.sym} 20 370 0 0 {name=l49 lab=int_n}
C {lab_pin.sym} 20 430 0 0 {name=l50 lab=tail}
C {lab_pin.sym} -20 400 0 0 {name=l51 lab=sense_n}
C {lab_pin.sym} 20 400 0 0 {name=l52 lab=vss}
T {8 fins, 5 mV sigma offset} 40 450 0 0 0.2 0.2 {}
C {nmos4.sym} 260 400 0 0 {name=M14 model=nmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {lab_pin.sym} 280 370 0 0 {name=l53 lab=latch_p}
C {lab_pin.sym} 280 430 0 0 {name=l54 lab=int_p}
C {lab_pin.sym} 240 400 0 0 {name=l55 lab=latch_n}
C {lab_pin.sym} 280 400 0 0 {name=l56 lab=vss}
T {cross pair, regeneration} 300 450 0 0 0.2 0.2 {}
C {nmos4.sym} 520 400 0 0 {name=M15 model=nmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {lab_pin.sym} 540 370 0 0 {name=l57 lab=latch_n}
C {lab_pin.sym} 540 430 0 0 {name=l58 lab=int_n}
C {lab_pin.sym} 500 400 0 0 {name=l59 lab=latch_p}
C {lab_pin.sym} 540 400 0 0 {name=l60 lab=vss}
T {cross pair, regeneration} 560 450 0 0 0.2 0.2 {}
C {pmos4.sym} 780 400 0 0 {name=M16 model=pmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {lab_pin.sym} 800 430 0 0 {name=l61 lab=latch_p}
C {lab_pin.sym} 800 370 0 0 {name=l62 lab=vdd}
C {lab_pin.sym} 760 400 0 0 {name=l63 lab=latch_n}
C {lab_pin.sym} 800 400 0 0 {name=l64 lab=vdd}
T {cross pair, full swing} 820 450 0 0 0.2 0.2 {}
C {pmos4.sym} 1040 400 0 0 {name=M17 model=pmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {lab_pin.sym} 1060 430 0 0 {name=l65 lab=latch_n}
C {lab_pin.sym} 1060 370 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} 1020 400 0 0 {name=l67 lab=latch_p}
C {lab_pin.sym} 1060 400 0 0 {name=l68 lab=vdd}
T {cross pair, full swing} 1080 450 0 0 0.2 0.2 {}
C {pmos4.sym} 1300 400 0 0 {name=M18 model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 1320 430 0 0 {name=l69 lab=latch_p}
C {lab_pin.sym} 1320 370 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} 1280 400 0 0 {name=l71 lab=ck}
C {lab_pin.sym} 1320 400 0 0 {name=l72 lab=vdd}
T {2 fins, reset within half a period} 1340 450 0 0 0.2 0.2 {}
C {pmos4.sym} 0 600 0 0 {name=M19 model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 20 630 0 0 {name=l73 lab=latch_n}
C {lab_pin.sym} 20 570 0 0 {name=l74 lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l75 lab=ck}
C {lab_pin.sym} 20 600 0 0 {name=l76 lab=vdd}
T {2 fins, reset within half a period} 40 650 0 0 0.2 0.2 {}
C {pmos4.sym} 260 600 0 0 {name=M20 model=pmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {lab_pin.sym} 280 630 0 0 {name=l77 lab=int_p}
C {lab_pin.sym} 280 570 0 0 {name=l78 lab=vdd}
C {lab_pin.sym} 240 600 0 0 {name=l79 lab=ck}
C {lab_pin.sym} 280 600 0 0 {name=l80 lab=vdd}
T {4 fins, full reset at ss} 300 650 0 0 0.2 0.2 {}
C {pmos4.sym} 520 600 0 0 {name=M21 model=pmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {lab_pin.sym} 540 630 0 0 {name=l81 lab=int_n}
C {lab_pin.sym} 540 570 0 0 {name=l82 lab=vdd}
C {lab_pin.sym} 500 600 0 0 {name=l83 lab=ck}
C {lab_pin.sym} 540 600 0 0 {name=l84 lab=vdd}
T {4 fins, full reset at ss} 560 650 0 0 0.2 0.2 {}
C {nmos4.sym} 780 600 0 0 {name=M22 model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 800 570 0 0 {name=l85 lab=int_p}
C {lab_pin.sym} 800 630 0 0 {name=l86 lab=tail}
C {lab_pin.sym} 760 600 0 0 {name=l87 lab=trim_p}
C {lab_pin.sym} 800 600 0 0 {name=l88 lab=vss}
T {1 fin, trim pair, gain near 0.2} 820 650 0 0 0.2 0.2 {}
C {nmos4.sym} 1040 600 0 0 {name=M23 model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 1060 570 0 0 {name=l89 lab=int_n}
C {lab_pin.sym} 1060 630 0 0 {name=l90 lab=tail}
C {lab_pin.sym} 1020 600 0 0 {name=l91 lab=trim_n}
C {lab_pin.sym} 1060 600 0 0 {name=l92 lab=vss}
T {1 fin, trim pair, gain near 0.2} 1080 650 0 0 0.2 0.2 {}
C {res.sym} 1300 600 0 0 {name=R1 value="\{2250k*rscale\}" m=1}
C {lab_pin.sym} 1300 570 0 0 {name=l93 lab=trim0}
C {lab_pin.sym} 1300 630 0 0 {name=l94 lab=trim_p}
T {trim DAC weight 1} 1340 650 0 0 0.2 0.2 {}
C {res.sym} 0 800 0 0 {name=R2 value="\{1125k*rscale\}" m=1}
C {lab_pin.sym} 0 770 0 0 {name=l95 lab=trim1}
C {lab_pin.sym} 0 830 0 0 {name=l96 lab=trim_p}
T {trim DAC weight 2} 40 850 0 0 0.2 0.2 {}
C {res.sym} 260 800 0 0 {name=R3 value="\{562.5k*rscale\}" m=1}
C {lab_pin.sym} 260 770 0 0 {name=l97 lab=trim2}
C {lab_pin.sym} 260 830 0 0 {name=l98 lab=trim_p}
T {trim DAC weight 4} 300 850 0 0 0.2 0.2 {}
C {res.sym} 520 800 0 0 {name=R4 value="\{281.2k*rscale\}" m=1}
C {lab_pin.sym} 520 770 0 0 {name=l99 lab=trim3}
C {lab_pin.sym} 520 830 0 0 {name=l100 lab=trim_p}
T {trim DAC weight 8} 560 850 0 0 0.2 0.2 {}
C {res.sym} 780 800 0 0 {name=R5 value="\{140.6k*rscale\}" m=1}
C {lab_pin.sym} 780 770 0 0 {name=l101 lab=trim4}
C {lab_pin.sym} 780 830 0 0 {name=l102 lab=trim_p}
T {trim DAC weight 16} 820 850 0 0 0.2 0.2 {}
C {res.sym} 1040 800 0 0 {name=R6 value="\{70.31k*rscale\}" m=1}
C {lab_pin.sym} 1040 770 0 0 {name=l103 lab=trim5}
C {lab_pin.sym} 1040 830 0 0 {name=l104 lab=trim_p}
T {trim DAC weight 32} 1080 850 0 0 0.2 0.2 {}
C {res.sym} 1300 800 0 0 {name=R7 value="\{47.62k*rscale\}" m=1}
C {lab_pin.sym} 1300 770 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 1300 830 0 0 {name=l106 lab=trim_p}
T {centres trim_p near 0.5 V} 1340 850 0 0 0.2 0.2 {}
C {res.sym} 0 1000 0 0 {name=R8 value="\{1000k*rscale\}" m=1}
C {lab_pin.sym} 0 970 0 0 {name=l107 lab=trim_p}
C {lab_pin.sym} 0 1030 0 0 {name=l108 lab=vss}
T {centres trim_p near 0.5 V} 40 1050 0 0 0.2 0.2 {}
C {res.sym} 260 1000 0 0 {name=R9 value="\{28.57k*rscale\}" m=1}
C {lab_pin.sym} 260 970 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 260 1030 0 0 {name=l110 lab=trim_n}
T {trim_n near 0.5 V} 300 1050 0 0 0.2 0.2 {}
C {res.sym} 520 1000 0 0 {name=R10 value="\{66.67k*rscale\}" m=1}
C {lab_pin.sym} 520 970 0 0 {name=l111 lab=trim_n}
C {lab_pin.sym} 520 1030 0 0 {name=l112 lab=vss}
T {trim_n near 0.5 V} 560 1050 0 0 0.2 0.2 {}
C {capa.sym} 780 1000 0 0 {name=C1 value="\{5f*cscale\}" m=1}
C {lab_pin.sym} 780 970 0 0 {name=l113 lab=trim_p}
C {lab_pin.sym} 780 1030 0 0 {name=l114 lab=vss}
T {holds trim_p against kickback} 820 1050 0 0 0.2 0.2 {}
C {capa.sym} 1040 1000 0 0 {name=C2 value="\{5f*cscale\}" m=1}
C {lab_pin.sym} 1040 970 0 0 {name=l115 lab=trim_n}
C {lab_pin.sym} 1040 1030 0 0 {name=l116 lab=vss}
T {holds trim_n against kickback} 1080 1050 0 0 0.2 0.2 {}
C {pmos4.sym} 1300 1000 0 0 {name=M30 model=pmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 1320 1030 0 0 {name=l117 lab=set_q}
C {lab_pin.sym} 1320 970 0 0 {name=l118 lab=vdd}
C {lab_pin.sym} 1280 1000 0 0 {name=l119 lab=latch_p}
C {lab_pin.sym} 1320 1000 0 0 {name=l120 lab=vdd}
T {buffer, same load both states} 1340 1050 0 0 0.2 0.2 {}
C {nmos4.sym} 0 1200 0 0 {name=M31 model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 20 1170 0 0 {name=l121 lab=set_q}
C {lab_pin.sym} 20 1230 0 0 {name=l122 lab=vss}
C {lab_pin.sym} -20 1200 0 0 {name=l123 lab=latch_p}
C {lab_pin.sym} 20 1200 0 0 {name=l124 lab=vss}
T {buffer, low threshold} 40 1250 0 0 0.2 0.2 {}
C {pmos4.sym} 260 1200 0 0 {name=M32 model=pmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 280 1230 0 0 {name=l125 lab=set_qb}
C {lab_pin.sym} 280 1170 0 0 {name=l126 lab=vdd}
C {lab_pin.sym} 240 1200 0 0 {name=l127 lab=latch_n}
C {lab_pin.sym} 280 1200 0 0 {name=l128 lab=vdd}
T {buffer, same load both states} 300 1250 0 0 0.2 0.2 {}
C {nmos4.sym} 520 1200 0 0 {name=M33 model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 540 1170 0 0 {name=l129 lab=set_qb}
C {lab_pin.sym} 540 1230 0 0 {name=l130 lab=vss}
C {lab_pin.sym} 500 1200 0 0 {name=l131 lab=latch_n}
C {lab_pin.sym} 540 1200 0 0 {name=l132 lab=vss}
T {buffer, low threshold} 560 1250 0 0 0.2 0.2 {}
C {pmos4.sym} 780 1200 0 0 {name=M34 model=pmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {lab_pin.sym} 800 1230 0 0 {name=l133 lab=stack_q}
C {lab_pin.sym} 800 1170 0 0 {name=l134 lab=vdd}
C {lab_pin.sym} 760 1200 0 0 {name=l135 lab=set_qb}
C {lab_pin.sym} 800 1200 0 0 {name=l136 lab=vdd}
T {NOR, resets q} 820 1250 0 0 0.2 0.2 {}
C {pmos4.sym} 1040 1200 0 0 {name=M35 model=pmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {lab_pin.sym} 1060 1230 0 0 {name=l137 lab=q}
C {lab_pin.sym} 1060 1170 0 0 {name=l138 lab=stack_q}
C {lab_pin.sym} 1020 1200 0 0 {name=l139 lab=qb}
C {lab_pin.sym} 1060 1200 0 0 {name=l140 lab=vdd}
T {NOR, holds q} 1080 1250 0 0 0.2 0.2 {}
C {nmos4.sym} 1300 1200 0 0 {name=M36 model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 1320 1170 0 0 {name=l141 lab=q}
C {lab_pin.sym} 1320 1230 0 0 {name=l142 lab=vss}
C {lab_pin.sym} 1280 1200 0 0 {name=l143 lab=set_qb}
C {lab_pin.sym} 1320 1200 0 0 {name=l144 lab=vss}
T {NOR, resets q} 1340 1250 0 0 0.2 0.2 {}
C {nmos4.sym} 0 1400 0 0 {name=M37 model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 20 1370 0 0 {name=l145 lab=q}
C {lab_pin.sym} 20 1430 0 0 {name=l146 lab=vss}
C {lab_pin.sym} -20 1400 0 0 {name=l147 lab=qb}
C {lab_pin.sym} 20 1400 0 0 {name=l148 lab=vss}
T {NOR, holds q} 40 1450 0 0 0.2 0.2 {}
C {pmos4.sym} 260 1400 0 0 {name=M38 model=pmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {lab_pin.sym} 280 1430 0 0 {name=l149 lab=stack_qb}
C {lab_pin.sym} 280 1370 0 0 {name=l150 lab=vdd}
C {lab_pin.sym} 240 1400 0 0 {name=l151 lab=set_q}
C {lab_pin.sym} 280 1400 0 0 {name=l152 lab=vdd}
T {NOR, resets qb} 300 1450 0 0 0.2 0.2 {}
C {pmos4.sym} 520 1400 0 0 {name=M39 model=pmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {lab_pin.sym} 540 1430 0 0 {name=l153 lab=qb}
C {lab_pin.sym} 540 1370 0 0 {name=l154 lab=stack_qb}
C {lab_pin.sym} 500 1400 0 0 {name=l155 lab=q}
C {lab_pin.sym} 540 1400 0 0 {name=l156 lab=vdd}
T {NOR, holds qb} 560 1450 0 0 0.2 0.2 {}
C {nmos4.sym} 780 1400 0 0 {name=M40 model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 800 1370 0 0 {name=l157 lab=qb}
C {lab_pin.sym} 800 1430 0 0 {name=l158 lab=vss}
C {lab_pin.sym} 760 1400 0 0 {name=l159 lab=set_q}
C {lab_pin.sym} 800 1400 0 0 {name=l160 lab=vss}
T {NOR, resets qb} 820 1450 0 0 0.2 0.2 {}
C {nmos4.sym} 1040 1400 0 0 {name=M41 model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 1060 1370 0 0 {name=l161 lab=qb}
C {lab_pin.sym} 1060 1430 0 0 {name=l162 lab=vss}
C {lab_pin.sym} 1020 1400 0 0 {name=l163 lab=q}
C {lab_pin.sym} 1060 1400 0 0 {name=l164 lab=vss}
T {NOR, holds qb} 1080 1450 0 0 0.2 0.2 {}
