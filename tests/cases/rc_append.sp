RC low-pass, transient and AC plots appended to one raw file
vin in 0 dc 0 ac 1 pwl(0 0 10p 0 20p 1)
r1 in out 1k
c1 out 0 10f

.control
set filetype=binary
tran 1p 100p
write rc_append.raw v(in) v(out)
set appendwrite
ac dec 10 1e6 1e12
write rc_append.raw v(in) v(out) i(vin)
.endc

.end
