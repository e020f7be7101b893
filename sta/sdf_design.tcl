proc sdf_check_design {} {
  global sdf_check
  read_liberty $sdf_check(lib)
  read_verilog $sdf_check(netlist)
  link_design $sdf_check(top)

  # CONSTRAINTS
  # A virtual clock with zero port delays makes each arrival the plain path delay from the inputs
  create_clock -name virtual -period 100
  set_input_delay 0 -clock virtual [all_inputs]
  set_output_delay 0 -clock virtual [all_outputs]
  set_input_transition $sdf_check(transition) [all_inputs]
  set_load $sdf_check(load) [all_outputs]
  set_cmd_units -time ns -digits 6
}

# Brackets in an instance name are literal, not a pattern
proc sdf_check_pin {instance pin} {
  return [get_pins [string map {[ \\[ ] \\]} $instance/$pin]]
}
