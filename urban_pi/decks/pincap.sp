* urban-pi pin capacitance ${cell} ${pin}, side ${side}
${models}
${cell_include}
.options ${options}

* SUPPLIES AND SIDE PINS
vdd vdd 0 ${vdd}
vss vss 0 0
${side_sources}

* RISE THEN FALL INTO THE PIN
vin in 0 pwl(${waveform})
xdut ${ports} ${cell}

.control
set filetype=binary
tran ${step} ${stop} 0 ${step}
write out.raw v(in) i(vin)
quit
.endc
.end
