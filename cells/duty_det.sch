v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 40 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 80 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 120 0 0 {name=p3 lab=ckcmp}
C {opin.sym} -400 160 0 0 {name=p4 lab=det}
C {iopin.sym} -400 200 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 240 0 0 {name=p6 lab=vss}
C {res.sym} 0 0 0 0 {name=R1p value="\{40k*rscale\}" m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=inp}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=midp}
T {first pole near 0.5 GHz} -40 50 0 0 0.2 0.2 {}
C {capa.sym} 200 0 0 0 {name=C1p value="\{8f*cscale\}" m=1}
C {lab_pin.sym} 200 -30 0 0 {name=l3 lab=midp}
C {lab_pin.sym} 200 30 0 0 {name=l4 lab=vss}
T {first pole near 0.5 GHz} 160 50 0 0 0.2 0.2 {}
C {res.sym} 400 0 0 0 {name=R2p value="\{16k*rscale\}" m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l5 lab=midp}
C {lab_pin.sym} 400 30 0 0 {name=l6 lab=avgp}
T {second pole, low ripple} 360 50 0 0 0.2 0.2 {}
C {capa.sym} 600 0 0 0 {name=C2p value="\{20f*cscale\}" m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l7 lab=avgp}
C {lab_pin.sym} 600 30 0 0 {name=l8 lab=vss}
T {large, swallows kickback} 560 50 0 0 0.2 0.2 {}
C {res.sym} 800 0 0 0 {name=R1n value="\{40k*rscale\}" m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l9 lab=inn}
C {lab_pin.sym} 800 30 0 0 {name=l10 lab=midn}
T {first pole near 0.5 GHz} 760 50 0 0 0.2 0.2 {}
C {capa.sym} 1000 0 0 0 {name=C1n value="\{8f*cscale\}" m=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l11 lab=midn}
C {lab_pin.sym} 1000 30 0 0 {name=l12 lab=vss}
T {first pole near 0.5 GHz} 960 50 0 0 0.2 0.2 {}
C {res.sym} 1200 0 0 0 {name=R2n value="\{16k*rscale\}" m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l13 lab=midn}
C {lab_pin.sym} 1200 30 0 0 {name=l14 lab=avgn}
T {second pole, low ripple} 1160 50 0 0 0.2 0.2 {}
C {capa.sym} 1400 0 0 0 {name=C2n value="\{20f*cscale\}" m=1}
C {lab_pin.sym} 1400 -30 0 0 {name=l15 lab=avgn}
C {lab_pin.sym} 1400 30 0 0 {name=l16 lab=vss}
T {large, swallows kickback} 1360 50 0 0 0.2 0.2 {}
C {nmos4.sym} 0 200 0 0 {name=M1 model=nmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {lab_pin.sym} 20 170 0 0 {name=l17 lab=tail}
C {lab_pin.sym} 20 230 0 0 {name=l18 lab=vss}
C {lab_pin.sym} -20 200 0 0 {name=l19 lab=ckcmp}
C {lab_pin.sym} 20 200 0 0 {name=l20 lab=vss}
T {tail switch} -40 250 0 0 0.2 0.2 {}
C {nmos4.sym} 200 200 0 0 {name=M2 model=nmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {lab_pin.sym} 220 170 0 0 {name=l21 lab=dip}
C {lab_pin.sym} 220 230 0 0 {name=l22 lab=tail}
C {lab_pin.sym} 180 200 0 0 {name=l23 lab=avgp}
C {lab_pin.sym} 220 200 0 0 {name=l24 lab=vss}
T {input pair, matched} 160 250 0 0 0.2 0.2 {}
C {nmos4.sym} 400 200 0 0 {name=M3 model=nmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {lab_pin.sym} 420 170 0 0 {name=l25 lab=din}
C {lab_pin.sym} 420 230 0 0 {name=l26 lab=tail}
C {lab_pin.sym} 380 200 0 0 {name=l27 lab=avgn}
C {lab_pin.sym} 420 200 0 0 {name=l28 lab=vss}
T {input pair, matched} 360 250 0 0 0.2 0.2 {}
C {nmos4.sym} 600 200 0 0 {name=M4 model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 620 170 0 0 {name=l29 lab=outp}
C {lab_pin.sym} 620 230 0 0 {name=l30 lab=dip}
C {lab_pin.sym} 580 200 0 0 {name=l31 lab=outn}
C {lab_pin.sym} 620 200 0 0 {name=l32 lab=vss}
T {latch nmos} 560 250 0 0 0.2 0.2 {}
C {nmos4.sym} 800 200 0 0 {name=M5 model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 820 170 0 0 {name=l33 lab=outn}
C {lab_pin.sym} 820 230 0 0 {name=l34 lab=din}
C {lab_pin.sym} 780 200 0 0 {name=l35 lab=outp}
C {lab_pin.sym} 820 200 0 0 {name=l36 lab=vss}
T {latch nmos} 760 250 0 0 0.2 0.2 {}
C {pmos4.sym} 1000 200 0 0 {name=M6 model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 1020 230 0 0 {name=l37 lab=outp}
C {lab_pin.sym} 1020 170 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 980 200 0 0 {name=l39 lab=outn}
C {lab_pin.sym} 1020 200 0 0 {name=l40 lab=vdd}
T {latch pmos} 960 250 0 0 0.2 0.2 {}
C {pmos4.sym} 1200 200 0 0 {name=M7 model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 1220 230 0 0 {name=l41 lab=outn}
C {lab_pin.sym} 1220 170 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 1180 200 0 0 {name=l43 lab=outp}
C {lab_pin.sym} 1220 200 0 0 {name=l44 lab=vdd}
T {latch pmos} 1160 250 0 0 0.2 0.2 {}
C {pmos4.sym} 1400 200 0 0 {name=M8 model=pmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 1420 230 0 0 {name=l45 lab=outp}
C {lab_pin.sym} 1420 170 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 1380 200 0 0 {name=l47 lab=ckcmp}
C {lab_pin.sym} 1420 200 0 0 {name=l48 lab=vdd}
T {reset} 1360 250 0 0 0.2 0.2 {}
C {pmos4.sym} 0 400 0 0 {name=M9 model=pmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 20 430 0 0 {name=l49 lab=outn}
C {lab_pin.sym} 20 370 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l51 lab=ckcmp}
C {lab_pin.sym} 20 400 0 0 {name=l52 lab=vdd}
T {reset} -40 450 0 0 0.2 0.2 {}
C {pmos4.sym} 200 400 0 0 {name=M10 model=pmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 220 430 0 0 {name=l53 lab=dip}
C {lab_pin.sym} 220 370 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 180 400 0 0 {name=l55 lab=ckcmp}
C {lab_pin.sym} 220 400 0 0 {name=l56 lab=vdd}
T {reset} 160 450 0 0 0.2 0.2 {}
C {pmos4.sym} 400 400 0 0 {name=M11 model=pmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 420 430 0 0 {name=l57 lab=din}
C {lab_pin.sym} 420 370 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 380 400 0 0 {name=l59 lab=ckcmp}
C {lab_pin.sym} 420 400 0 0 {name=l60 lab=vdd}
T {reset} 360 450 0 0 0.2 0.2 {}
C {pmos4.sym} 600 400 0 0 {name=M12pa model=pmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 620 430 0 0 {name=l61 lab=det_int}
C {lab_pin.sym} 620 370 0 0 {name=l62 lab=vdd}
C {lab_pin.sym} 580 400 0 0 {name=l63 lab=outp}
C {lab_pin.sym} 620 400 0 0 {name=l64 lab=vdd}
T {set-reset latch} 560 450 0 0 0.2 0.2 {}
C {pmos4.sym} 800 400 0 0 {name=M12pb model=pmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 820 430 0 0 {name=l65 lab=det_int}
C {lab_pin.sym} 820 370 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} 780 400 0 0 {name=l67 lab=detb}
C {lab_pin.sym} 820 400 0 0 {name=l68 lab=vdd}
T {set-reset latch} 760 450 0 0 0.2 0.2 {}
C {nmos4.sym} 1000 400 0 0 {name=M12na model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 1020 370 0 0 {name=l69 lab=det_int}
C {lab_pin.sym} 1020 430 0 0 {name=l70 lab=M12_x}
C {lab_pin.sym} 980 400 0 0 {name=l71 lab=outp}
C {lab_pin.sym} 1020 400 0 0 {name=l72 lab=vss}
T {set-reset latch} 960 450 0 0 0.2 0.2 {}
C {nmos4.sym} 1200 400 0 0 {name=M12nb model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 1220 370 0 0 {name=l73 lab=M12_x}
C {lab_pin.sym} 1220 430 0 0 {name=l74 lab=vss}
C {lab_pin.sym} 1180 400 0 0 {name=l75 lab=detb}
C {lab_pin.sym} 1220 400 0 0 {name=l76 lab=vss}
T {set-reset latch} 1160 450 0 0 0.2 0.2 {}
C {pmos4.sym} 1400 400 0 0 {name=M13pa model=pmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 1420 430 0 0 {name=l77 lab=detb}
C {lab_pin.sym} 1420 370 0 0 {name=l78 lab=vdd}
C {lab_pin.sym} 1380 400 0 0 {name=l79 lab=outn}
C {lab_pin.sym} 1420 400 0 0 {name=l80 lab=vdd}
T {set-reset latch} 1360 450 0 0 0.2 0.2 {}
C {pmos4.sym} 0 600 0 0 {name=M13pb model=pmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 20 630 0 0 {name=l81 lab=detb}
C {lab_pin.sym} 20 570 0 0 {name=l82 lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l83 lab=det_int}
C {lab_pin.sym} 20 600 0 0 {name=l84 lab=vdd}
T {set-reset latch} -40 650 0 0 0.2 0.2 {}
C {nmos4.sym} 200 600 0 0 {name=M13na model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 220 570 0 0 {name=l85 lab=detb}
C {lab_pin.sym} 220 630 0 0 {name=l86 lab=M13_x}
C {lab_pin.sym} 180 600 0 0 {name=l87 lab=outn}
C {lab_pin.sym} 220 600 0 0 {name=l88 lab=vss}
T {set-reset latch} 160 650 0 0 0.2 0.2 {}
C {nmos4.sym} 400 600 0 0 {name=M13nb model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 420 570 0 0 {name=l89 lab=M13_x}
C {lab_pin.sym} 420 630 0 0 {name=l90 lab=vss}
C {lab_pin.sym} 380 600 0 0 {name=l91 lab=det_int}
C {lab_pin.sym} 420 600 0 0 {name=l92 lab=vss}
T {set-reset latch} 360 650 0 0 0.2 0.2 {}
C {pmos4.sym} 600 600 0 0 {name=M14p model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 620 630 0 0 {name=l93 lab=det}
C {lab_pin.sym} 620 570 0 0 {name=l94 lab=vdd}
C {lab_pin.sym} 580 600 0 0 {name=l95 lab=detb}
C {lab_pin.sym} 620 600 0 0 {name=l96 lab=vdd}
T {buffers det for the synchroniser} 560 650 0 0 0.2 0.2 {}
C {nmos4.sym} 800 600 0 0 {name=M14n model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 820 570 0 0 {name=l97 lab=det}
C {lab_pin.sym} 820 630 0 0 {name=l98 lab=vss}
C {lab_pin.sym} 780 600 0 0 {name=l99 lab=detb}
C {lab_pin.sym} 820 600 0 0 {name=l100 lab=vss}
T {buffers det for the synchroniser} 760 650 0 0 0.2 0.2 {}
