library ("nokit_capacitance") {
  capacitive_load_unit (1, "pf");
  cell ("sky130_fd_sc_hd__two_in") {
    pin ("A") {
      direction : "input";
      capacitance : 0.0040000000;
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.0020000000;
    }
    pin ("Y") {
      direction : "output";
      function : "A&B";
    }
  }
}
