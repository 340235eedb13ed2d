v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=outp}
C {iopin.sym} -400 40 0 0 {name=p2 lab=outn}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vcm}
T {back termination} 30 -70 0 0 0.2 0.2 {}
C {res.sym} 0 0 0 0 {name=R1 value="\{50*rscale\}" m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=outp}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=vcm}
T {back termination} 270 -70 0 0 0.2 0.2 {}
C {res.sym} 240 0 0 0 {name=R2 value="\{50*rscale\}" m=1}
C {lab_pin.sym} 240 -30 0 0 {name=l3 lab=outn}
C {lab_pin.sym} 240 30 0 0 {name=l4 lab=vcm}
