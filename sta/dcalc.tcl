# settings.tcl, written for each run, sets liberty_files, verilog_files, top, spef_files, nets, input_slew,
# receiver_load and calculators, and then sources this file.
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
set_input_transition $input_slew [all_inputs]
set_load $receiver_load [all_outputs]

# EVERY NET UNDER EVERY CALCULATOR
foreach calculator $calculators {
  set_delay_calculator $calculator
  foreach {instance input output} $nets {
    puts "NET $instance $calculator"
    report_edges -digits 6 -from $instance/drv/$input -to $instance/drv/$output
    report_dcalc -digits 6 -from $instance/drv/$input -to $instance/drv/$output
    set receiver [get_pins $instance/rcv/A]
    puts "RECEIVER SLEW [get_property $receiver slew_max_rise] [get_property $receiver slew_max_fall]"
  }
}
puts "DONE"
