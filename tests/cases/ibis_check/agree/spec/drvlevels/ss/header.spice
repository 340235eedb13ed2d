* ss
.temp 125
.param vdd=0.665
.param rscale=0.8
.param cscale=1.1
