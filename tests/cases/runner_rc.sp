* urban-pi runner case, RC low-pass behind a model card
.include ${card}
vin in 0 pwl(0 0 1p 1)
r1 in out {rload}
c1 out 0 10f

* Stop at about one time constant so that the last value follows rload.
.control
set filetype=binary
tran 0.5p 10p
write out.raw v(out)
.endc
.end
