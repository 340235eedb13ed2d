v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=inp}
C {iopin.sym} -400 40 0 0 {name=p2 lab=inn}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vcm}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vss}
C {res.sym} 0 0 0 0 {name=R1 value="\{50*rscale\}" m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=inp}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=vcm}
T {half of 100 ohm} 40 50 0 0 0.2 0.2 {}
C {res.sym} 260 0 0 0 {name=R2 value="\{50*rscale\}" m=1}
C {lab_pin.sym} 260 -30 0 0 {name=l3 lab=inn}
C {lab_pin.sym} 260 30 0 0 {name=l4 lab=vcm}
T {half of 100 ohm} 300 50 0 0 0.2 0.2 {}
C {capa.sym} 520 0 0 0 {name=C1 value="\{200f*cscale\}" m=1}
C {lab_pin.sym} 520 -30 0 0 {name=l5 lab=vcm}
C {lab_pin.sym} 520 30 0 0 {name=l6 lab=vss}
T {holds centre tap for cal} 560 50 0 0 0.2 0.2 {}
