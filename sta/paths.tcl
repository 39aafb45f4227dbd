# settings.tcl, written for each run, sets liberty_files, verilog_files, top, spef_files, sdf_files, paths, input_slew
# and receiver_load, and then sources this file.
set_cmd_units -time ps -capacitance fF -resistance kOhm

# DESIGN AND PARASITICS
foreach liberty_file $liberty_files {
  read_liberty $liberty_file
}
foreach verilog_file $verilog_files {
  read_verilog $verilog_file
}
link_design $top
foreach {instance spef_file} $spef_files {
  read_spef -path $instance $spef_file
}
foreach sdf_file $sdf_files {
  read_sdf $sdf_file
}
set_input_transition $input_slew [all_inputs]
set_load $receiver_load [all_outputs]
report_parasitic_annotation -report_unannotated

# EVERY PATH FROM EACH LAUNCH EDGE
# No clock is defined, so every path is unconstrained. The end pin is not a timing end point, so the path is taken
# through it to the receiver's output port.
foreach {path input end output} $paths {
  foreach edge {rise fall} {
    puts "PATH $path $edge"
    report_checks -${edge}_from [get_ports $input] -through [get_pins $end] -to [get_ports $output] \
      -unconstrained -path_delay max -format full -digits 6 -fields {slew input_pins}
  }
}
puts "DONE"
