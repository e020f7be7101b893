read_liberty $lib_file
read_verilog $netlist_file
link_design $top

# A virtual clock with zero input and output delays makes every arrival a path delay
create_clock -name vclk -period 1000
set_input_delay 0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]
set_input_transition $input_slew [all_inputs]
set_load $output_load [all_outputs]

# REPORTS, {between START END} or {worst END}
set fields {slew cap input_pin}
foreach request $requests {
  lassign $request kind first second
  if {$kind == "between"} {
    foreach from_edge {rise fall} {
      foreach to_edge {rise fall} {
        puts "PATH $first $from_edge $second $to_edge"
        report_checks -${from_edge}_from [get_ports $first] -${to_edge}_to [get_ports $second] \
          -path_delay max -fields $fields -digits 10
      }
    }
  } elseif {$kind == "worst"} {
    puts "PATH worst $first"
    report_checks -to [get_ports $first] -path_delay max -fields $fields -digits 10
  } else {
    error "unknown request $request"
  }
}
