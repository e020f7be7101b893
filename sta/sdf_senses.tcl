source [file join [file dirname [info script]] sdf_design.tcl]
sdf_check_design

# DELAY CALCULATION OF EACH ARC
foreach arc $sdf_check(arcs) {
  lassign $arc instance from to
  puts "arc $instance $from $to"
  report_dcalc -from [sdf_check_pin $instance $from] -to [sdf_check_pin $instance $to] -max -digits 6
  puts "end arc"
}
puts "done"
