* urban-pi deck case, two corner sections of one library file
.lib tt
.param corner_vdd=0.7
.model nch nmos level=1 vto=0.3
.endl tt

.lib ff
.param corner_vdd=0.77
.model nch nmos level=1 vto=0.25
.endl ff
