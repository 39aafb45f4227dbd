RC low-pass driven by a pwl ramp, transient
* 1 kOhm and 10 fF give tau = 10 ps; the input ramps from 10 ps to 20 ps
vin in 0 pwl(0 0 10p 0 20p 1)
r1 in out 1k
c1 out 0 10f

.control
set filetype=binary
tran 1p 100p
write rc_tran.raw v(in) v(out)
.endc

.end
