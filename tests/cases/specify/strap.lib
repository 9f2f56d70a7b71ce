library (strap) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (fraytick__strap_2) {
    area : 2.5024;
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : "VPWR";
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : "VGND";
    }
  }
}
