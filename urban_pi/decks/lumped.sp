* urban-pi lumped Ceff1 of ${net}
${header_include}
${cell_includes}
.options ${options}

* SUPPLIES AND SIDE PINS
vdd vdd 0 ${vdd}
vss vss 0 0
${side_sources}

* DRIVER
vin in 0 pwl(${ramp})
xdut ${ports} ${cell}

* CEFF1 ON EACH OUTPUT
${loads}

* OPERATING POINT OF THE STARTING STATE
${nodesets}

.control
set filetype=binary
tran ${step}p ${stop}p 0 ${step}p
write out.raw ${vectors}
quit
.endc
.end
