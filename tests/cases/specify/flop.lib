library (flop) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (fraytick__tgdff_1) {
    area : 12.5;
    ff ("IQ", "IQ_N") {
      clocked_on : "CLK";
      next_state : "D";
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
    pin (D) {
      direction : input;
      capacitance : 0.001;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template) {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("-0.011, 0.012, 0.013", "0.021, 0.022, 0.023", "0.031, 0.032, 0.033");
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
  }
}
