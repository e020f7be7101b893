read_liberty $lib_file
read_verilog $netlist_file
link_design $top

# read_vcd needs a clock; the period plays no part in a pin's duty
create_clock -name vclk -period 10
read_vcd -scope $scope $vcd_file

# DUTY OF EVERY INSTANCE INPUT PIN
foreach instance [get_cells *] {
  foreach pin [get_pins -of_objects $instance] {
    if {[get_property $pin direction] == "input"} {
      puts "DUTY [get_full_name $instance] [get_property $instance ref_name] [get_property $pin lib_pin_name]\
        [get_property $pin activity]"
    }
  }
}
