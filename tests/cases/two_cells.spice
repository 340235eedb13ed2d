* two cells as signoff writes them
.subckt drv_slice dp dn outp outn vdd vss
NM1 outp dp vss vss nmos_lvt l=20n nfin=4 m=1
NM2 outn dn vss vss nmos_lvt l=20n nfin=4 m=1
C1 outp vss {2f*cscale}
Cwire_outp outp 0 {cw_drv}
.ends drv_slice

.subckt other a b
R1 a b 100
.ends other
