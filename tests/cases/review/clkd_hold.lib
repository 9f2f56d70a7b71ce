library (review_clkd) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  capacitive_load_unit (1, pf);
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  nom_process : 1.0;
  nom_temperature : 25.0;
  nom_voltage : 1.8;
  default_max_transition : 1.5;

  cell (tgdff_model) {
    area : 10;
    ff (IQ, IQN) {
      next_state : "D";
      clocked_on : "CLK";
    }
    pin (D) {
      direction : input;
      capacitance : 0.002;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("0.05"); }
        fall_constraint (scalar) { values ("0.05"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("0.02"); }
        fall_constraint (scalar) { values ("0.02"); }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.002;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (scalar) { values ("0.25"); }
        cell_fall (scalar) { values ("0.25"); }
        rise_transition (scalar) { values ("0.05"); }
        fall_transition (scalar) { values ("0.05"); }
      }
    }
  }

  cell (errdff_model) {
    area : 20;
    ff (IQ, IQN) {
      next_state : "D";
      clocked_on : "CLK";
    }
    pin (D) {
      direction : input;
      capacitance : 0.002;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("0.05"); }
        fall_constraint (scalar) { values ("0.05"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("0.02"); }
        fall_constraint (scalar) { values ("0.02"); }
      }
      timing () {
        related_pin : "CLKD";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("0.02"); }
        fall_constraint (scalar) { values ("0.02"); }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.002;
    }
    pin (CLKD) {
      direction : input;
      clock : true;
      capacitance : 0.002;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (scalar) { values ("0.25"); }
        cell_fall (scalar) { values ("0.25"); }
        rise_transition (scalar) { values ("0.05"); }
        fall_transition (scalar) { values ("0.05"); }
      }
    }
  }
}
