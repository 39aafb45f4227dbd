RC low-pass, small-signal AC
* pole at 1 / (2 pi 1 kOhm 10 fF), about 15.9 GHz
vin in 0 dc 0 ac 1
r1 in out 1k
c1 out 0 10f

.control
set filetype=binary
ac dec 10 1e6 1e12
write rc_ac.raw v(in) v(out) i(vin)
.endc

.end
