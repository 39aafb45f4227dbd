* urban-pi runner case, RC low-pass under a pulse train, a few seconds of ngspice
.include ${card}
vin in 0 pulse(0 1 0 1p 1p 5p 10p)
r1 in out {rload}
c1 out 0 10f

* Only the last 0.1 ns is kept, so the raw file stays small.
.control
set filetype=binary
tran 0.1p 100n 99.9n
write out.raw v(out)
.endc
.end
