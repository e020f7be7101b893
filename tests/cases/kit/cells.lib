library (cells) {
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
  slew_upper_threshold_pct_fall : 80.0;
  slew_upper_threshold_pct_rise : 80.0;
  lu_table_template ("del_2_2") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1("1, 2");
    index_2("1, 2");
  }
  cell ("plain") {
    pg_pin ("VPWR") {
      pg_type : "primary_power";
    }
    pin ("A") {
      direction : "input";
    }
    pin (B, C) {
      direction : "input";
    }
    pin ("Y") {
      direction : "output";
      function : "!A & B & C";
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        when : "B & C";
        cell_rise ("del_2_2") {
          index_1("0.01, 0.1");
          index_2("0.001 0.01");
          values("0.1, 0.2", "0.3, 0.4");
        }
      }
      timing () {
        related_pin : "B";
        timing_type : "combinational_rise";
        cell_rise ("del_2_2") {
          index_1("0.02, 0.2");
          index_2("0.002, 0.02");
          values("0.1, 0.2", "0.3, 0.4");
        }
      }
    }
  }
  cell ("no_cell_rise") {
    pin ("A") {
      direction : "input";
    }
    pin ("Y") {
      direction : "output";
      function : "!A";
      timing () {
        related_pin : "A";
        cell_fall ("del_2_2") {
          index_1("0.01, 0.1");
          index_2("0.001, 0.01");
          values("0.1, 0.2", "0.3, 0.4");
        }
      }
    }
  }
  cell ("no_index_2") {
    pin ("A") {
      direction : "input";
    }
    pin ("Y") {
      direction : "output";
      function : "!A";
      timing () {
        related_pin : "A";
        cell_rise ("del_2_2") {
          index_1("0.01, 0.1");
          values("0.1, 0.2", "0.3, 0.4");
        }
      }
    }
  }
  cell ("bad_index") {
    pin ("A") {
      direction : "input";
    }
    pin ("Y") {
      direction : "output";
      function : "!A";
      timing () {
        related_pin : "A";
        cell_rise ("del_2_2") {
          index_1("0.01, 0.1x");
          index_2("0.001, 0.01");
          values("0.1, 0.2", "0.3, 0.4");
        }
      }
    }
  }
  cell ("no_related_pin") {
    pin ("A") {
      direction : "input";
    }
    pin ("Y") {
      direction : "output";
      function : "!A";
      timing () {
        cell_rise ("del_2_2") {
          index_1("0.01, 0.1");
          index_2("0.001, 0.01");
          values("0.1, 0.2", "0.3, 0.4");
        }
      }
    }
  }
  cell ("no_direction") {
    pin ("A") {
      capacitance : 0.002;
    }
  }
}
