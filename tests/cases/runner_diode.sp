* urban-pi runner case, RC low-pass clamped by a diode of the model card
.include ${card}
vin in 0 pwl(0 0 1p 1)
r1 in out 1k
c1 out 0 10f
d1 out 0 dclamp

.control
set filetype=binary
tran 0.5p 10p
write out.raw v(out)
.endc
.end
