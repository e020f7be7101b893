read_liberty $lib_file
read_verilog $netlist_file
link_design $top

# A virtual clock with zero input and output delays makes every arrival a path delay
create_clock -name vclk -period 1000
set_input_delay 0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]
set_load $receiver_load [all_outputs]
foreach net_load $net_loads {
  lassign $net_load net load
  set_load $load [get_nets $net]
}

# REPORTS, {STAGE PORT DRIVER_OUTPUT_PIN} at each slew
set fields {slew cap input_pin}
foreach slew $slews {
  set_input_transition $slew [all_inputs]
  foreach request $requests {
    lassign $request stage port pin
    foreach edge {rise fall} {
      puts "PATH $stage $edge $slew"
      report_checks -${edge}_from [get_ports $port] -through [get_pins $pin] \
        -path_delay max -fields $fields -digits 10
    }
  }
}
