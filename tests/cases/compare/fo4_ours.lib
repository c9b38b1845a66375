library (fo4_ours) {
  time_unit : "1ps";
  capacitive_load_unit (1,ff);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  cell (inv_1) {
    pin (A) {
      direction : input;
      capacitance : 2.2;
      rise_capacitance : 2;
      fall_capacitance : 2.5;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("10, 50");
          index_2 ("4, 12");
          values ("10, 26", "26, 42");
        }
        rise_transition (delay_2x2) {
          index_1 ("10, 50");
          index_2 ("4, 12");
          values ("20, 40", "20, 40");
        }
        cell_fall (delay_2x2) {
          index_1 ("10, 50");
          index_2 ("4, 12");
          values ("10, 18", "18, 26");
        }
        fall_transition (delay_2x2) {
          index_1 ("10, 50");
          index_2 ("4, 12");
          values ("25, 45", "25, 45");
        }
      }
    }
  }
}
