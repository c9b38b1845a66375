library (rocsyn_dense_ss) {
  time_unit : "1ns";
  nom_voltage : 1.08;
  nom_temperature : 125;
  cell (tspc_mdff) {
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.0847656");
        }
        fall_constraint (scalar) {
          values ("0.211328");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.0707031");
        }
        fall_constraint (scalar) {
          values ("0.0773437");
        }
      }
    }
  }
}
