source [file join [file dirname [info script]] sdf_design.tcl]
sdf_check_design

if {[info exists sdf_check(read_sdf)]} {
  read_sdf $sdf_check(read_sdf)
  puts "sdf read $sdf_check(read_sdf)"
}

# WORST ARRIVAL AT EACH OUTPUT
foreach port [all_outputs] {
  set endpoint [get_full_name $port]
  puts "endpoint $endpoint"
  foreach edge {rise fall} {
    set path_ends [find_timing_paths -${edge}_to $port -path_delay max \
                     -group_path_count 1 -endpoint_path_count 1]
    if {[llength $path_ends] == 0} {
      puts "unreached $endpoint $edge"
    }
    foreach path_end $path_ends {
      set last [lindex [get_property $path_end points] end]
      set startpoint [get_full_name [get_property $path_end startpoint]]
      puts "arrival $endpoint $edge [get_property $last arrival] $startpoint"
    }
  }
}

# Six decimals, because the default three rounds each arc by up to 0.5 ps, which takes alu4 past 1 ps
if {[info exists sdf_check(write_sdf)]} {
  write_sdf -no_timestamp -digits 6 $sdf_check(write_sdf)
  puts "sdf written $sdf_check(write_sdf)"
}
puts "done"
