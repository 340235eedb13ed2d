* ff
.temp -40
.param vdd=0.735
.param rscale=1.2
.param cscale=0.9
