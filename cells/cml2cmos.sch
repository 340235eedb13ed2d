v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 40 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 80 0 0 {name=p2 lab=inn}
C {opin.sym} -400 120 0 0 {name=p3 lab=ck}
C {opin.sym} -400 160 0 0 {name=p4 lab=ckb}
C {iopin.sym} -400 200 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 240 0 0 {name=p6 lab=vss}
C {capa.sym} 0 0 0 0 {name=Ccp value="\{8f*cscale\}" m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=inp}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=xp}
T {8 fF, most of the swing reaches the gate} -40 50 0 0 0.2 0.2 {}
C {res.sym} 240 0 0 0 {name=Rfp value="\{500k*rscale\}" m=1}
C {lab_pin.sym} 240 -30 0 0 {name=l3 lab=yp}
C {lab_pin.sym} 240 30 0 0 {name=l4 lab=xp}
T {500 kohm, high-pass corner far below 8 GHz} 200 50 0 0 0.2 0.2 {}
C {pmos4.sym} 480 0 0 0 {name=Mapp model=pmos_lvt w=0 l=20n extra="nfin=10" m=1}
C {lab_pin.sym} 500 30 0 0 {name=l5 lab=yp}
C {lab_pin.sym} 500 -30 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 460 0 0 0 {name=l7 lab=xp}
C {lab_pin.sym} 500 0 0 0 {name=l8 lab=vdd}
T {10 fins, large against the wire loads for a short ss delay} 440 50 0 0 0.2 0.2 {}
C {nmos4.sym} 720 0 0 0 {name=Mapn model=nmos_lvt w=0 l=20n extra="nfin=10" m=1}
C {lab_pin.sym} 740 -30 0 0 {name=l9 lab=yp}
C {lab_pin.sym} 740 30 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 700 0 0 0 {name=l11 lab=xp}
C {lab_pin.sym} 740 0 0 0 {name=l12 lab=vss}
T {10 fins, large against the wire loads for a short ss delay} 680 50 0 0 0.2 0.2 {}
C {pmos4.sym} 960 0 0 0 {name=Mbpp model=pmos_lvt w=0 l=20n extra="nfin=10" m=1}
C {lab_pin.sym} 980 30 0 0 {name=l13 lab=zp}
C {lab_pin.sym} 980 -30 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 940 0 0 0 {name=l15 lab=yp}
C {lab_pin.sym} 980 0 0 0 {name=l16 lab=vdd}
T {10 fins, same ratio keeps the trip point} 920 50 0 0 0.2 0.2 {}
C {nmos4.sym} 1200 0 0 0 {name=Mbpn model=nmos_lvt w=0 l=20n extra="nfin=10" m=1}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=zp}
C {lab_pin.sym} 1220 30 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 1180 0 0 0 {name=l19 lab=yp}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=vss}
T {10 fins, same ratio keeps the trip point} 1160 50 0 0 0.2 0.2 {}
C {pmos4.sym} 1440 0 0 0 {name=Mcpp model=pmos_lvt w=0 l=20n extra="nfin=15" m=1}
C {lab_pin.sym} 1460 30 0 0 {name=l21 lab=ckb}
C {lab_pin.sym} 1460 -30 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 1420 0 0 0 {name=l23 lab=zp}
C {lab_pin.sym} 1460 0 0 0 {name=l24 lab=vdd}
T {15 fins, drives the 8-fin deskew input} 1400 50 0 0 0.2 0.2 {}
C {nmos4.sym} 1680 0 0 0 {name=Mcpn model=nmos_lvt w=0 l=20n extra="nfin=15" m=1}
C {lab_pin.sym} 1700 -30 0 0 {name=l25 lab=ckb}
C {lab_pin.sym} 1700 30 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 1660 0 0 0 {name=l27 lab=zp}
C {lab_pin.sym} 1700 0 0 0 {name=l28 lab=vss}
T {15 fins, drives the 8-fin deskew input} 1640 50 0 0 0.2 0.2 {}
C {capa.sym} 1920 0 0 0 {name=Ccn value="\{8f*cscale\}" m=1}
C {lab_pin.sym} 1920 -30 0 0 {name=l29 lab=inn}
C {lab_pin.sym} 1920 30 0 0 {name=l30 lab=xn}
T {8 fF, most of the swing reaches the gate} 1880 50 0 0 0.2 0.2 {}
C {res.sym} 2160 0 0 0 {name=Rfn value="\{500k*rscale\}" m=1}
C {lab_pin.sym} 2160 -30 0 0 {name=l31 lab=yn}
C {lab_pin.sym} 2160 30 0 0 {name=l32 lab=xn}
T {500 kohm, high-pass corner far below 8 GHz} 2120 50 0 0 0.2 0.2 {}
C {pmos4.sym} 2400 0 0 0 {name=Manp model=pmos_lvt w=0 l=20n extra="nfin=10" m=1}
C {lab_pin.sym} 2420 30 0 0 {name=l33 lab=yn}
C {lab_pin.sym} 2420 -30 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 2380 0 0 0 {name=l35 lab=xn}
C {lab_pin.sym} 2420 0 0 0 {name=l36 lab=vdd}
T {10 fins, large against the wire loads for a short ss delay} 2360 50 0 0 0.2 0.2 {}
C {nmos4.sym} 2640 0 0 0 {name=Mann model=nmos_lvt w=0 l=20n extra="nfin=10" m=1}
C {lab_pin.sym} 2660 -30 0 0 {name=l37 lab=yn}
C {lab_pin.sym} 2660 30 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 2620 0 0 0 {name=l39 lab=xn}
C {lab_pin.sym} 2660 0 0 0 {name=l40 lab=vss}
T {10 fins, large against the wire loads for a short ss delay} 2600 50 0 0 0.2 0.2 {}
C {pmos4.sym} 0 200 0 0 {name=Mbnp model=pmos_lvt w=0 l=20n extra="nfin=10" m=1}
C {lab_pin.sym} 20 230 0 0 {name=l41 lab=zn}
C {lab_pin.sym} 20 170 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l43 lab=yn}
C {lab_pin.sym} 20 200 0 0 {name=l44 lab=vdd}
T {10 fins, same ratio keeps the trip point} -40 250 0 0 0.2 0.2 {}
C {nmos4.sym} 240 200 0 0 {name=Mbnn model=nmos_lvt w=0 l=20n extra="nfin=10" m=1}
C {lab_pin.sym} 260 170 0 0 {name=l45 lab=zn}
C {lab_pin.sym} 260 230 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 220 200 0 0 {name=l47 lab=yn}
C {lab_pin.sym} 260 200 0 0 {name=l48 lab=vss}
T {10 fins, same ratio keeps the trip point} 200 250 0 0 0.2 0.2 {}
C {pmos4.sym} 480 200 0 0 {name=Mcnp model=pmos_lvt w=0 l=20n extra="nfin=15" m=1}
C {lab_pin.sym} 500 230 0 0 {name=l49 lab=ck}
C {lab_pin.sym} 500 170 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 460 200 0 0 {name=l51 lab=zn}
C {lab_pin.sym} 500 200 0 0 {name=l52 lab=vdd}
T {15 fins, drives the 8-fin deskew input} 440 250 0 0 0.2 0.2 {}
C {nmos4.sym} 720 200 0 0 {name=Mcnn model=nmos_lvt w=0 l=20n extra="nfin=15" m=1}
C {lab_pin.sym} 740 170 0 0 {name=l53 lab=ck}
C {lab_pin.sym} 740 230 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 700 200 0 0 {name=l55 lab=zn}
C {lab_pin.sym} 740 200 0 0 {name=l56 lab=vss}
T {15 fins, drives the 8-fin deskew input} 680 250 0 0 0.2 0.2 {}
C {pmos4.sym} 960 200 0 0 {name=Mlpp model=pmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 980 230 0 0 {name=l57 lab=zn}
C {lab_pin.sym} 980 170 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 940 200 0 0 {name=l59 lab=zp}
C {lab_pin.sym} 980 200 0 0 {name=l60 lab=vdd}
T {1 fin, too weak to hold a state} 920 250 0 0 0.2 0.2 {}
C {nmos4.sym} 1200 200 0 0 {name=Mlpn model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 1220 170 0 0 {name=l61 lab=zn}
C {lab_pin.sym} 1220 230 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 1180 200 0 0 {name=l63 lab=zp}
C {lab_pin.sym} 1220 200 0 0 {name=l64 lab=vss}
T {1 fin, too weak to hold a state} 1160 250 0 0 0.2 0.2 {}
C {pmos4.sym} 1440 200 0 0 {name=Mlnp model=pmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 1460 230 0 0 {name=l65 lab=zp}
C {lab_pin.sym} 1460 170 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} 1420 200 0 0 {name=l67 lab=zn}
C {lab_pin.sym} 1460 200 0 0 {name=l68 lab=vdd}
T {1 fin, too weak to hold a state} 1400 250 0 0 0.2 0.2 {}
C {nmos4.sym} 1680 200 0 0 {name=Mlnn model=nmos_lvt w=0 l=20n extra="nfin=1" m=1}
C {lab_pin.sym} 1700 170 0 0 {name=l69 lab=zp}
C {lab_pin.sym} 1700 230 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 1660 200 0 0 {name=l71 lab=zn}
C {lab_pin.sym} 1700 200 0 0 {name=l72 lab=vss}
T {1 fin, too weak to hold a state} 1640 250 0 0 0.2 0.2 {}
