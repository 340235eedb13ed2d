* Package channel: pads and one substrate stripline pair

* pad and ESD capacitance
.subckt pad p
cpad p 0 {120f*cscale}
.ends pad

* series arm, one eighth of the line
* The branches fit target_loss_db in lugvane/channel.py (6 ohm DC, skin effect,
* tan delta 0.02) with the delay taken out. Every series R-L branch has a dual
* series R-C branch in the shunt arm (R' = 2500/R, C' = L/2500), so the ladder
* stays at 50 ohm at every frequency. The DC resistance has no dual, because a
* shunt conductance would pull down the common mode.
.subckt skin a b
rdc a n0 0.75
r1 n0 n1 0.1169
l1 n0 n1 793.6p
r2 n1 n2 0.4144
l2 n1 n2 364.7p
r3 n2 n3 0.9264
l3 n2 n3 164.3p
r4 n3 n4 1.778
l4 n3 n4 75.96p
r5 n4 n5 3.395
l5 n4 n5 38.88p
r6 n5 b 10.73
l6 n5 b 28.69p
.ends skin

* shunt arm, one quarter of the line
.subckt dielectric a
r1 a n1 10690
c1 n1 0 634.9f
r2 a n2 3016
c2 n2 0 291.8f
r3 a n3 1349
c3 n3 0 131.4f
r4 a n4 703.2
c4 n4 0 60.77f
r5 a n5 368.2
c5 n5 0 31.10f
r6 a n6 116.5
c6 n6 0 22.96f
.ends dielectric

* one line, 6 mm of fine-line stripline at er 3.4
* The ladder adds only the dispersion that goes with its loss (5 ps at 8 GHz), so the
* lossless T line carries the 37 ps of flight time.
.subckt line a b
xs1 a m1 skin
xg1 m1 dielectric
xs2 m1 k1 skin
xs3 k1 m2 skin
xg2 m2 dielectric
xs4 m2 k2 skin
xs5 k2 m3 skin
xg3 m3 dielectric
xs6 m3 k3 skin
xs7 k3 m4 skin
xg4 m4 dielectric
xs8 m4 lossless skin
tdelay lossless 0 b 0 z0=50 td=37p rel=10
.ends line

* differential channel, two uncoupled lines with a pad at each end
.subckt channel inp inn outp outn
xpadtp inp pad
xlinep inp outp line
xpadrp outp pad
xpadtn inn pad
xlinen inn outn line
xpadrn outn pad
.ends channel
