library (rocsyn_dense_tt) {
  time_unit : "1ns";
  nom_voltage : 1.2;
  nom_temperature : 25;
  cell (tspc_mdff) {
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.0566406");
        }
        fall_constraint (scalar) {
          values ("0.132422");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.0417969");
        }
        fall_constraint (scalar) {
          values ("0.046875");
        }
      }
    }
  }
}
