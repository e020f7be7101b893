library (no_threshold) {
  time_unit : "1ns";
  capacitive_load_unit(1.0, "pf");
  nom_voltage : 1.8;
  input_threshold_pct_fall : 50.0;
  input_threshold_pct_rise : 50.0;
  output_threshold_pct_fall : 50.0;
  output_threshold_pct_rise : 50.0;
  slew_derate_from_library : 1.0;
  slew_lower_threshold_pct_fall : 20.0;
  slew_lower_threshold_pct_rise : 20.0;
  slew_upper_threshold_pct_rise : 80.0;
  cell ("c1") {
    pin ("A") {
      direction : "input";
    }
  }
}
