library (fo4_kit) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.045");
    index_2 ("0.004, 0.016");
  }
  cell (sg13g2_inv_1) {
    pin (Y) {
      direction : "output";
      function : "!(A)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("0.01586, 0.02594", "0.03586, 0.04594");
        }
        rise_transition (delay_2x2) {
          values ("0.01125, 0.01125", "0.02125, 0.02125");
        }
        cell_fall (delay_2x2) {
          values ("0.00874, 0.01546", "0.02874, 0.03546");
        }
        fall_transition (delay_2x2) {
          values ("0.00925, 0.00925", "0.01925, 0.01925");
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.0025;
    }
  }
}
