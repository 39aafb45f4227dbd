RC stage with two transients appended to one raw file
vin in 0 pwl(0 0 10p 0 30p 1)
r1 in out 1k
c1 out 0 10f

.control
set filetype=binary
set appendwrite
tran 0.1p 200p
write characterize_two_transients.raw v(in) v(out)
tran 0.1p 60p
write characterize_two_transients.raw v(in) v(out)
.endc

.end
