* urban-pi operating point ${cell} ${related} at ${input_level} V, side ${side}
${models}
${cell_include}
.options ${options}

* SUPPLIES AND SIDE PINS
vdd vdd 0 ${vdd}
vss vss 0 0
${side_sources}

* INPUT AT ITS STARTING LEVEL
vin in 0 ${input_level}
xdut ${ports} ${cell}
cload out 0 1f

.control
set filetype=binary
op
write out.raw all
quit
.endc
.end
