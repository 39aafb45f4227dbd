* urban-pi path ${path} from a ${launch} input
${header_include}
${cell_includes}
.options ${options}

* SUPPLIES AND SIDE PINS
vdd vdd 0 ${vdd}
vss vss 0 0
${side_sources}

* PATH INPUT
vin in 0 pwl(${ramp})

* STAGES, THEIR WIRES AND THE RECEIVER
${circuit}

* OPERATING POINT OF THE STARTING STATE
${nodesets}

.control
set filetype=binary
tran ${step}p ${stop}p 0 ${step}p
write out.raw ${vectors}
quit
.endc
.end
