library (grid) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (fraytick__ringinv_1) {
    area : 3.7536;
    pin (A) {
      direction : input;
      capacitance : 0.001;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_template) {
          index_1 ("0.0100000000, 0.0400000000, 0.1500000000");
          index_2 ("0.0005, 0.001, 0.002");
          values ("0.011, 0.012, 0.013", \
                  "0.021, 0.022, 0.023", \
                  "0.031, 0.032, 0.033");
        }
        rise_transition (delay_template) {
          index_1 ("0.0100000000, 0.0400000000, 0.1500000000");
          index_2 ("0.0005, 0.001, 0.002");
          values ("0.5, 0.5, 0.5", "0.5, 0.5, 0.5", "0.5, 0.5, 0.5");
        }
        cell_fall (delay_template) {
          index_1 ("0.0100000000, 0.0400000000, 0.1500000000");
          index_2 ("0.0005, 0.001, 0.002");
          values ("0.111, 0.112, 0.113", \
                  "0.121, 0.122, 0.123", \
                  "0.131, 0.132, 0.133");
        }
      }
    }
  }
}
