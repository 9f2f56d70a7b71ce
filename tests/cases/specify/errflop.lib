library (errflop) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (fraytick__errdff_1) {
    area : 62.56;
    ff ("IQ", "IQ_N") {
      clocked_on : "CLK";
      next_state : "D";
    }
    latch ("IQS", "IQS_N") {
      enable : "!CLKD";
      data_in : "D";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.001;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_template) {
          index_1 ("0.01, 0.5, 1.5");
          values ("0.211, 0.85, 2.5");
        }
        fall_constraint (width_template) {
          index_1 ("0.01, 0.5, 1.5");
          values ("0.233, 0.86, 2.5");
        }
      }
    }
    pin (CLKD) {
      direction : input;
      clock : true;
      capacitance : 0.001;
      timing () {
        related_pin : "CLKD";
        timing_type : min_pulse_width;
        fall_constraint (width_template) {
          index_1 ("0.01, 0.5, 1.5");
          values ("0.244, 0.87, 2.5");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.001;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template) {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("0.011, 0.012, 0.013", "0.021, 0.022, 0.023", "0.031, 0.032, 0.033");
        }
        fall_constraint (constraint_template) {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("0.041, 0.042, 0.043", "0.051, 0.052, 0.053", "0.061, 0.062, 0.063");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template) {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("0.024, 0.025, 0.026", "0.027, 0.028, 0.029", "0.031, 0.032, 0.033");
        }
        fall_constraint (constraint_template) {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("-0.018, 0.012, 0.013", "0.021, 0.022, 0.023", "0.031, 0.032, 0.033");
        }
      }
      timing () {
        related_pin : "CLKD";
        timing_type : setup_rising;
        rise_constraint (constraint_template) {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("0.048, 0.049, 0.050", "0.051, 0.052, 0.053", "0.054, 0.055, 0.056");
        }
        fall_constraint (constraint_template) {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("0.036, 0.037, 0.038", "0.051, 0.052, 0.053", "0.061, 0.062, 0.063");
        }
      }
      timing () {
        related_pin : "CLKD";
        timing_type : hold_rising;
        rise_constraint (constraint_template) {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("-0.022, 0.025, 0.026", "0.027, 0.028, 0.029", "0.031, 0.032, 0.033");
        }
        fall_constraint (constraint_template) {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("-0.036, 0.012, 0.013", "0.021, 0.022, 0.023", "0.031, 0.032, 0.033");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_template) {
          index_1 ("0.0100000000, 0.0400000000, 0.1500000000");
          index_2 ("0.0005, 0.001, 0.002");
          values ("0.311, 0.312, 0.313", "0.321, 0.322, 0.323", "0.331, 0.332, 0.333");
        }
        cell_fall (delay_template) {
          index_1 ("0.0100000000, 0.0400000000, 0.1500000000");
          index_2 ("0.0005, 0.001, 0.002");
          values ("0.411, 0.412, 0.413", "0.421, 0.422, 0.423", "0.431, 0.432, 0.433");
        }
      }
    }
    pin (ERR) {
      direction : output;
      function : "(IQ ^ IQS)";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_template) {
          index_1 ("0.0100000000, 0.0400000000, 0.1500000000");
          index_2 ("0.0005, 0.001, 0.002");
          values ("0.511, 0.512, 0.513", "0.521, 0.522, 0.523", "0.531, 0.532, 0.533");
        }
        cell_fall (delay_template) {
          index_1 ("0.0100000000, 0.0400000000, 0.1500000000");
          index_2 ("0.0005, 0.001, 0.002");
          values ("0.611, 0.612, 0.613", "0.621, 0.622, 0.623", "0.631, 0.632, 0.633");
        }
      }
      timing () {
        related_pin : "CLKD";
        timing_type : falling_edge;
        timing_sense : non_unate;
        cell_rise (delay_template) {
          index_1 ("0.0100000000, 0.0400000000, 0.1500000000");
          index_2 ("0.0005, 0.001, 0.002");
          values ("0.711, 0.712, 0.713", "0.721, 0.722, 0.723", "0.731, 0.732, 0.733");
        }
        cell_fall (delay_template) {
          index_1 ("0.0100000000, 0.0400000000, 0.1500000000");
          index_2 ("0.0005, 0.001, 0.002");
          values ("0.811, 0.812, 0.813", "0.821, 0.822, 0.823", "0.831, 0.832, 0.833");
        }
      }
      timing () {
        related_pin : "D";
        timing_type : combinational;
        timing_sense : non_unate;
        when : "!CLKD";
        sdf_cond : "CLKD == 1'b0";
        cell_rise (delay_template) {
          index_1 ("0.0100000000, 0.0400000000, 0.1500000000");
          index_2 ("0.0005, 0.001, 0.002");
          values ("0.911, 0.912, 0.913", "0.921, 0.922, 0.923", "0.931, 0.932, 0.933");
        }
        cell_fall (delay_template) {
          index_1 ("0.0100000000, 0.0400000000, 0.1500000000");
          index_2 ("0.0005, 0.001, 0.002");
          values ("0.951, 0.952, 0.953", "0.961, 0.962, 0.963", "0.971, 0.972, 0.973");
        }
      }
    }
  }
}
