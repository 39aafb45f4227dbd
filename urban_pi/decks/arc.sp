* urban-pi arc ${cell} ${related} to ${output}, input ${input_edge}, side ${side}
${card_include}
${cell_include}
.temp ${temp}
.options ${options}

* SUPPLIES AND SIDE PINS
vdd vdd 0 ${vdd}
vss vss 0 0
${side_sources}

* STIMULUS AND LOAD
vin in 0 pwl(0 ${input_start} 1p ${input_start} 2p ${input_end})
xdut ${ports} ${cell}
${loads}

* OPERATING POINT OF THE STARTING STATE
${nodesets}

* One transient a point; the load and the input ramp change by alter, so the models load once.
.control
set filetype=binary
set appendwrite
${points}

* Leaving by quit keeps batch mode from reporting "no simulations run" when the last transient stalled.
quit
.endc
.end
