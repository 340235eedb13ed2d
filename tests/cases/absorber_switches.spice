* absorber capacitors and their switches as signoff writes them, toggle logic left out
.subckt absorber isense_p isense_n vb2 vb2_rep ck en vdd vss
NM71 select2 select2_b vdd vdd pmos_lvt l=20n nfin=8 m=1
NM72 select2 select2_b vss vss nmos_lvt l=20n nfin=4 m=1
NM73 vb2 select1 cap1 vss nmos_lvt l=20n nfin=48 m=1
NM74 vb2_rep select2 cap1 vss nmos_lvt l=20n nfin=16 m=1
NM75 cap2 select2 vb2 vss nmos_lvt l=20n nfin=48 m=1
NM76 vb2_rep select1 cap2 vss nmos_lvt l=20n nfin=16 m=1
C5 cap1 vss {250f*cscale} m=1
C6 cap2 vss {250f*cscale} m=1
Cwire_vb2 vb2 0 {cw_drv}
Cwire_cap1 cap1 0 {cw_drv}
.ends absorber
