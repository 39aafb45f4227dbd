* urban-pi coupled ${case} ${net}
${header_include}
${cell_includes}
.options ${options}

* SUPPLIES AND SIDE PINS
vdd vdd 0 ${vdd}
vss vss 0 0
${side_sources}

* DRIVERS
${drivers}

* VICTIM, NEIGHBOURS AND RECEIVERS
${loads}

* COUPLING
${couplings}

* OPERATING POINT OF THE STARTING STATE
${nodesets}

.control
set filetype=binary
tran ${step}p ${stop}p 0 ${step}p
write out.raw ${vectors}
quit
.endc
.end
