* urban-pi runner case, diode without its model
vin in 0 pwl(0 0 1p 1)
r1 in out 1k
c1 out 0 10f
d1 out 0 nodiode

.control
set filetype=binary
tran 0.5p 10p
write out.raw v(out)
.endc
.end
