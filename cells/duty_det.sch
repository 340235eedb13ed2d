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
C {res.sym} 0 0 0 0 {name=R1p value="\{20k*rscale\}" m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=inp}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=firstp}
T {light load on the mux output} -40 50 0 0 0.2 0.2 {}
C {capa.sym} 200 0 0 0 {name=C1p value="\{10f*cscale\}" m=1}
C {lab_pin.sym} 200 -30 0 0 {name=l3 lab=firstp}
C {lab_pin.sym} 200 30 0 0 {name=l4 lab=vss}
T {poles near 0.5 GHz} 160 50 0 0 0.2 0.2 {}
C {res.sym} 400 0 0 0 {name=R2p value="\{10k*rscale\}" m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l5 lab=firstp}
C {lab_pin.sym} 400 30 0 0 {name=l6 lab=midp}
T {poles near 0.5 GHz} 360 50 0 0 0.2 0.2 {}
C {capa.sym} 600 0 0 0 {name=C2p value="\{10f*cscale\}" m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l7 lab=midp}
C {lab_pin.sym} 600 30 0 0 {name=l8 lab=vss}
T {poles near 0.5 GHz} 560 50 0 0 0.2 0.2 {}
C {res.sym} 800 0 0 0 {name=R3p value="\{20k*rscale\}" m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l9 lab=midp}
C {lab_pin.sym} 800 30 0 0 {name=l10 lab=avgp}
T {ripple under 2 mV at 8 GHz} 760 50 0 0 0.2 0.2 {}
C {capa.sym} 1000 0 0 0 {name=C3p value="\{10f*cscale\}" m=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l11 lab=avgp}
C {lab_pin.sym} 1000 30 0 0 {name=l12 lab=vss}
T {ripple under 2 mV at 8 GHz} 960 50 0 0 0.2 0.2 {}
C {res.sym} 1200 0 0 0 {name=R1n value="\{20k*rscale\}" m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l13 lab=inn}
C {lab_pin.sym} 1200 30 0 0 {name=l14 lab=firstn}
T {light load on the mux output} 1160 50 0 0 0.2 0.2 {}
C {capa.sym} 1400 0 0 0 {name=C1n value="\{10f*cscale\}" m=1}
C {lab_pin.sym} 1400 -30 0 0 {name=l15 lab=firstn}
C {lab_pin.sym} 1400 30 0 0 {name=l16 lab=vss}
T {poles near 0.5 GHz} 1360 50 0 0 0.2 0.2 {}
C {res.sym} 0 200 0 0 {name=R2n value="\{10k*rscale\}" m=1}
C {lab_pin.sym} 0 170 0 0 {name=l17 lab=firstn}
C {lab_pin.sym} 0 230 0 0 {name=l18 lab=midn}
T {poles near 0.5 GHz} -40 250 0 0 0.2 0.2 {}
C {capa.sym} 200 200 0 0 {name=C2n value="\{10f*cscale\}" m=1}
C {lab_pin.sym} 200 170 0 0 {name=l19 lab=midn}
C {lab_pin.sym} 200 230 0 0 {name=l20 lab=vss}
T {poles near 0.5 GHz} 160 250 0 0 0.2 0.2 {}
C {res.sym} 400 200 0 0 {name=R3n value="\{20k*rscale\}" m=1}
C {lab_pin.sym} 400 170 0 0 {name=l21 lab=midn}
C {lab_pin.sym} 400 230 0 0 {name=l22 lab=avgn}
T {ripple under 2 mV at 8 GHz} 360 250 0 0 0.2 0.2 {}
C {capa.sym} 600 200 0 0 {name=C3n value="\{10f*cscale\}" m=1}
C {lab_pin.sym} 600 170 0 0 {name=l23 lab=avgn}
C {lab_pin.sym} 600 230 0 0 {name=l24 lab=vss}
T {ripple under 2 mV at 8 GHz} 560 250 0 0 0.2 0.2 {}
C {nmos4.sym} 800 200 0 0 {name=M1 model=nmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {lab_pin.sym} 820 170 0 0 {name=l25 lab=tail}
C {lab_pin.sym} 820 230 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 780 200 0 0 {name=l27 lab=ckcmp}
C {lab_pin.sym} 820 200 0 0 {name=l28 lab=vss}
T {tail switch} 760 250 0 0 0.2 0.2 {}
C {nmos4.sym} 1000 200 0 0 {name=M2 model=nmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {lab_pin.sym} 1020 170 0 0 {name=l29 lab=dip}
C {lab_pin.sym} 1020 230 0 0 {name=l30 lab=tail}
C {lab_pin.sym} 980 200 0 0 {name=l31 lab=avgp}
C {lab_pin.sym} 1020 200 0 0 {name=l32 lab=vss}
T {input pair, matched} 960 250 0 0 0.2 0.2 {}
C {nmos4.sym} 1200 200 0 0 {name=M3 model=nmos_lvt w=0 l=20n extra="nfin=4" m=1}
C {lab_pin.sym} 1220 170 0 0 {name=l33 lab=din}
C {lab_pin.sym} 1220 230 0 0 {name=l34 lab=tail}
C {lab_pin.sym} 1180 200 0 0 {name=l35 lab=avgn}
C {lab_pin.sym} 1220 200 0 0 {name=l36 lab=vss}
T {input pair, matched} 1160 250 0 0 0.2 0.2 {}
C {nmos4.sym} 1400 200 0 0 {name=M4 model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 1420 170 0 0 {name=l37 lab=outp}
C {lab_pin.sym} 1420 230 0 0 {name=l38 lab=dip}
C {lab_pin.sym} 1380 200 0 0 {name=l39 lab=outn}
C {lab_pin.sym} 1420 200 0 0 {name=l40 lab=vss}
T {latch nmos} 1360 250 0 0 0.2 0.2 {}
C {nmos4.sym} 0 400 0 0 {name=M5 model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 20 370 0 0 {name=l41 lab=outn}
C {lab_pin.sym} 20 430 0 0 {name=l42 lab=din}
C {lab_pin.sym} -20 400 0 0 {name=l43 lab=outp}
C {lab_pin.sym} 20 400 0 0 {name=l44 lab=vss}
T {latch nmos} -40 450 0 0 0.2 0.2 {}
C {pmos4.sym} 200 400 0 0 {name=M6 model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 220 430 0 0 {name=l45 lab=outp}
C {lab_pin.sym} 220 370 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 180 400 0 0 {name=l47 lab=outn}
C {lab_pin.sym} 220 400 0 0 {name=l48 lab=vdd}
T {latch pmos} 160 450 0 0 0.2 0.2 {}
C {pmos4.sym} 400 400 0 0 {name=M7 model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 420 430 0 0 {name=l49 lab=outn}
C {lab_pin.sym} 420 370 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 380 400 0 0 {name=l51 lab=outp}
C {lab_pin.sym} 420 400 0 0 {name=l52 lab=vdd}
T {latch pmos} 360 450 0 0 0.2 0.2 {}
C {pmos4.sym} 600 400 0 0 {name=M8 model=pmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 620 430 0 0 {name=l53 lab=outp}
C {lab_pin.sym} 620 370 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 580 400 0 0 {name=l55 lab=ckcmp}
C {lab_pin.sym} 620 400 0 0 {name=l56 lab=vdd}
T {reset} 560 450 0 0 0.2 0.2 {}
C {pmos4.sym} 800 400 0 0 {name=M9 model=pmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 820 430 0 0 {name=l57 lab=outn}
C {lab_pin.sym} 820 370 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 780 400 0 0 {name=l59 lab=ckcmp}
C {lab_pin.sym} 820 400 0 0 {name=l60 lab=vdd}
T {reset} 760 450 0 0 0.2 0.2 {}
C {pmos4.sym} 1000 400 0 0 {name=M10 model=pmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 1020 430 0 0 {name=l61 lab=dip}
C {lab_pin.sym} 1020 370 0 0 {name=l62 lab=vdd}
C {lab_pin.sym} 980 400 0 0 {name=l63 lab=ckcmp}
C {lab_pin.sym} 1020 400 0 0 {name=l64 lab=vdd}
T {reset} 960 450 0 0 0.2 0.2 {}
C {pmos4.sym} 1200 400 0 0 {name=M11 model=pmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 1220 430 0 0 {name=l65 lab=din}
C {lab_pin.sym} 1220 370 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} 1180 400 0 0 {name=l67 lab=ckcmp}
C {lab_pin.sym} 1220 400 0 0 {name=l68 lab=vdd}
T {reset} 1160 450 0 0 0.2 0.2 {}
C {pmos4.sym} 1400 400 0 0 {name=M12pa model=pmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 1420 430 0 0 {name=l69 lab=det_int}
C {lab_pin.sym} 1420 370 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} 1380 400 0 0 {name=l71 lab=outp}
C {lab_pin.sym} 1420 400 0 0 {name=l72 lab=vdd}
T {set-reset latch} 1360 450 0 0 0.2 0.2 {}
C {pmos4.sym} 0 600 0 0 {name=M12pb model=pmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 20 630 0 0 {name=l73 lab=det_int}
C {lab_pin.sym} 20 570 0 0 {name=l74 lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l75 lab=detb}
C {lab_pin.sym} 20 600 0 0 {name=l76 lab=vdd}
T {set-reset latch} -40 650 0 0 0.2 0.2 {}
C {nmos4.sym} 200 600 0 0 {name=M12na model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 220 570 0 0 {name=l77 lab=det_int}
C {lab_pin.sym} 220 630 0 0 {name=l78 lab=M12_x}
C {lab_pin.sym} 180 600 0 0 {name=l79 lab=outp}
C {lab_pin.sym} 220 600 0 0 {name=l80 lab=vss}
T {set-reset latch} 160 650 0 0 0.2 0.2 {}
C {nmos4.sym} 400 600 0 0 {name=M12nb model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 420 570 0 0 {name=l81 lab=M12_x}
C {lab_pin.sym} 420 630 0 0 {name=l82 lab=vss}
C {lab_pin.sym} 380 600 0 0 {name=l83 lab=detb}
C {lab_pin.sym} 420 600 0 0 {name=l84 lab=vss}
T {set-reset latch} 360 650 0 0 0.2 0.2 {}
C {pmos4.sym} 600 600 0 0 {name=M13pa model=pmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 620 630 0 0 {name=l85 lab=detb}
C {lab_pin.sym} 620 570 0 0 {name=l86 lab=vdd}
C {lab_pin.sym} 580 600 0 0 {name=l87 lab=outn}
C {lab_pin.sym} 620 600 0 0 {name=l88 lab=vdd}
T {set-reset latch} 560 650 0 0 0.2 0.2 {}
C {pmos4.sym} 800 600 0 0 {name=M13pb model=pmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 820 630 0 0 {name=l89 lab=detb}
C {lab_pin.sym} 820 570 0 0 {name=l90 lab=vdd}
C {lab_pin.sym} 780 600 0 0 {name=l91 lab=det_int}
C {lab_pin.sym} 820 600 0 0 {name=l92 lab=vdd}
T {set-reset latch} 760 650 0 0 0.2 0.2 {}
C {nmos4.sym} 1000 600 0 0 {name=M13na model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 1020 570 0 0 {name=l93 lab=detb}
C {lab_pin.sym} 1020 630 0 0 {name=l94 lab=M13_x}
C {lab_pin.sym} 980 600 0 0 {name=l95 lab=outn}
C {lab_pin.sym} 1020 600 0 0 {name=l96 lab=vss}
T {set-reset latch} 960 650 0 0 0.2 0.2 {}
C {nmos4.sym} 1200 600 0 0 {name=M13nb model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 1220 570 0 0 {name=l97 lab=M13_x}
C {lab_pin.sym} 1220 630 0 0 {name=l98 lab=vss}
C {lab_pin.sym} 1180 600 0 0 {name=l99 lab=det_int}
C {lab_pin.sym} 1220 600 0 0 {name=l100 lab=vss}
T {set-reset latch} 1160 650 0 0 0.2 0.2 {}
C {pmos4.sym} 1400 600 0 0 {name=M14p model=pmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 1420 630 0 0 {name=l101 lab=det}
C {lab_pin.sym} 1420 570 0 0 {name=l102 lab=vdd}
C {lab_pin.sym} 1380 600 0 0 {name=l103 lab=detb}
C {lab_pin.sym} 1420 600 0 0 {name=l104 lab=vdd}
T {buffers det for the synchroniser} 1360 650 0 0 0.2 0.2 {}
C {nmos4.sym} 0 800 0 0 {name=M14n model=nmos_lvt w=0 l=20n extra="nfin=2" m=1}
C {lab_pin.sym} 20 770 0 0 {name=l105 lab=det}
C {lab_pin.sym} 20 830 0 0 {name=l106 lab=vss}
C {lab_pin.sym} -20 800 0 0 {name=l107 lab=detb}
C {lab_pin.sym} 20 800 0 0 {name=l108 lab=vss}
T {buffers det for the synchroniser} -40 850 0 0 0.2 0.2 {}
