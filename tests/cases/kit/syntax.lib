library (forms) {
  define(def_sim_opt, library, string);
  technology("cmos");
  delay_model : "table_lookup";
  default_wire_load_mode : top;
  capacitive_load_unit(1.0, "pf");
  revision : 1.0 ;  /* trailing comment */
  long_note : "first half \
second half";
  /* a comment
     over three lines */
  cell ("c1") {
    leakage_power () {
      value : -0.5;
    }
    ff (IQ, IQN) {
      next_state : "D";
    }
    pin (A) {
      direction : input;
    }
  }
  table ("t") {
    values("1, 2", \
           "3, 4");
  }
}
