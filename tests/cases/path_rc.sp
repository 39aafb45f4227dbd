RC-only path: a ramp into one RC section, buffered to the end of the path and inverted at the receiver output
* 1 kOhm and 100 fF give tau = 100 ps; the input ramps from 0 to 0.7 V between 5 ps and 30 ps
vin in 0 pwl(0 0 5p 0 30p 0.7)
r1 in s1_out 1k
c1 s1_out 0 100f
eend end 0 s1_out 0 1
vrail rail 0 0.7
ereceiver receiver_out rail end 0 -1

.control
set filetype=binary
tran 0.1p 1500p 0 0.1p
write out.raw v(in) v(s1_out) v(end) v(receiver_out)
quit
.endc
.end
