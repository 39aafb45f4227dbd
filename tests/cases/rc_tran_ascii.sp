RC low-pass driven by a pwl ramp, transient written as an ASCII raw file
vin in 0 pwl(0 0 10p 0 20p 1)
r1 in out 1k
c1 out 0 10f

.control
set filetype=ascii
tran 1p 100p
write rc_tran_ascii.raw v(in) v(out)
.endc

.end
