/* rocsyn::liberty::write at ss, with the held-state leakage of tspc_mdff that the cells bench read, and the CLK internal_power of a later characteriser, a group for each state of D and Q */
library (rocsyn_dense_ss) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_voltage : 1.08;
  nom_temperature : 125;
  voltage_map (VDD, 1.08);
  voltage_map (VSS, 0);
  operating_conditions (ss_1p08V_125C) {
    process : 1;
    voltage : 1.08;
    temperature : 125;
  }
  default_operating_conditions : ss_1p08V_125C;
  lu_table_template (delay_template_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
    index_2 ("0.001, 0.003, 0.008, 0.02, 0.05");
  }
  power_lut_template (power_template_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
    index_2 ("0.001, 0.003, 0.008, 0.02, 0.05");
  }
  power_lut_template (passive_power_template_5) {
    variable_1 : input_transition_time;
    index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
  }
  cell (inv_1) {
    area : 4.2336;
    cell_leakage_power : 195.318;
    leakage_power () {
      value : 77.2897;
      when : "!A";
    }
    leakage_power () {
      value : 313.346;
      when : "A";
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00220594;
      rise_capacitance : 0.00220539;
      fall_capacitance : 0.00220649;
      max_transition : 0.5;
    }
    pin (Y) {
      direction : output;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      function : "!A";
      max_capacitance : 0.05;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05");
          values ( \
            "0.0277807, 0.0410108, 0.0737795, 0.151694, 0.346129", \
            "0.0361961, 0.0497753, 0.0827791, 0.160931, 0.355489", \
            "0.0573529, 0.0722976, 0.105336, 0.183719, 0.378503", \
            "0.0891596, 0.116024, 0.160085, 0.238815, 0.433786", \
            "0.132516, 0.179831, 0.258559, 0.37419, 0.572565" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05");
          values ( \
            "0.0237149, 0.0422171, 0.0884817, 0.199512, 0.477173", \
            "0.0238661, 0.0422444, 0.0884449, 0.199515, 0.477184", \
            "0.0328779, 0.0461627, 0.0884769, 0.199518, 0.477181", \
            "0.0603561, 0.0750919, 0.104977, 0.200987, 0.47718", \
            "0.11039, 0.136635, 0.179139, 0.25059, 0.483278" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05");
          values ( \
            "0.02519, 0.0368054, 0.0651389, 0.132663, 0.301191", \
            "0.0341018, 0.045877, 0.0744701, 0.142165, 0.310793", \
            "0.0553997, 0.0690544, 0.0976999, 0.165608, 0.334399", \
            "0.0884994, 0.113053, 0.153432, 0.222213, 0.39108", \
            "0.13774, 0.181269, 0.253408, 0.359337, 0.533564" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05");
          values ( \
            "0.0194347, 0.0345942, 0.0725283, 0.163553, 0.391198", \
            "0.019636, 0.0346787, 0.0725335, 0.163561, 0.391197", \
            "0.0288971, 0.0390832, 0.0727842, 0.163548, 0.391198", \
            "0.0547347, 0.0671493, 0.0904516, 0.166051, 0.391198", \
            "0.103112, 0.125829, 0.161976, 0.218531, 0.400307" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_template_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05");
          values ( \
            "0.00242839, 0.00247448, 0.002508, 0.00252533, 0.00253297", \
            "0.0023354, 0.00239866, 0.00246058, 0.00250535, 0.00252519", \
            "0.0022793, 0.00232635, 0.00239804, 0.0024658, 0.0025093", \
            "0.00229528, 0.00230572, 0.00234001, 0.00240443, 0.00247049", \
            "0.00247293, 0.0024309, 0.00239436, 0.00238988, 0.0024297" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05");
          values ( \
            "-1.92767e-05, 1.79129e-05, 4.30719e-05, 5.58264e-05, 6.19706e-05", \
            "-0.000132618, -6.82813e-05, -1.02455e-05, 2.44371e-05, 4.19523e-05", \
            "-0.000214401, -0.000159269, -8.29999e-05, -1.90153e-05, 1.95943e-05", \
            "-0.000209138, -0.00019452, -0.000149231, -7.87532e-05, -1.60901e-05", \
            "-2.43464e-05, -6.57425e-05, -9.99074e-05, -9.61006e-05, -5.11082e-05" \
          );
        }
      }
    }
  }
  cell (tspc_mdff) {
    area : 16.9344;
    cell_leakage_power : 1085.61;
    leakage_power () {
      value : 509.364;
      when : "!CLK&!D&!Q";
    }
    leakage_power () {
      value : 406.969;
      when : "!CLK&!D&Q";
    }
    leakage_power () {
      value : 609.514;
      when : "!CLK&D&!Q";
    }
    leakage_power () {
      value : 496.075;
      when : "!CLK&D&Q";
    }
    leakage_power () {
      value : 1071.85;
      when : "CLK&!D&!Q";
    }
    leakage_power () {
      value : 4646.8;
      when : "CLK&!D&Q";
    }
    leakage_power () {
      value : 704.179;
      when : "CLK&D&!Q";
    }
    leakage_power () {
      value : 240.13;
      when : "CLK&D&Q";
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    pin (D) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00174757;
      rise_capacitance : 0.00174099;
      fall_capacitance : 0.00175415;
      max_transition : 0.5;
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
    pin (CLK) {
      clock : true;
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00441069;
      rise_capacitance : 0.0043968;
      fall_capacitance : 0.00442458;
      max_transition : 0.5;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values ("0.17485");
        }
        fall_constraint (scalar) {
          values ("0.241701");
        }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (passive_power_template_5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          values ("0.00119984, 0.00103103, 0.000828115, 0.000592129, 0.00045704");
        }
        fall_power (passive_power_template_5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          values ("0.00634784, 0.00623696, 0.00613256, 0.00602853, 0.00604129");
        }
      }
      internal_power () {
        when : "!D&Q";
        rise_power (scalar) {
          values ("0");
        }
        fall_power (passive_power_template_5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          values ("0.00630271, 0.00620582, 0.00611381, 0.00603043, 0.00599177");
        }
      }
      internal_power () {
        when : "D&!Q";
        rise_power (scalar) {
          values ("0");
        }
        fall_power (passive_power_template_5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          values ("0.00557835, 0.00556063, 0.00553289, 0.00544882, 0.00535921");
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (passive_power_template_5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          values ("-0.00132834, -0.00138398, -0.00140571, -0.0013873, -0.00135772");
        }
        fall_power (passive_power_template_5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          values ("0.00148472, 0.00148402, 0.0014916, 0.00146814, 0.00142937");
        }
      }
    }
    pin (Q) {
      direction : output;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      function : "IQ";
      max_capacitance : 0.05;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05");
          values ( \
            "0.192259, 0.205684, 0.232195, 0.281935, 0.387025", \
            "0.20464, 0.218216, 0.244938, 0.294978, 0.400372", \
            "0.231182, 0.244849, 0.271744, 0.322052, 0.427786", \
            "0.288656, 0.302311, 0.329197, 0.379477, 0.485223", \
            "0.424341, 0.4381, 0.464903, 0.514911, 0.620381" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05");
          values ( \
            "0.0510632, 0.0603087, 0.0821289, 0.13334, 0.26576", \
            "0.051659, 0.0609023, 0.0827244, 0.133901, 0.266161", \
            "0.0524587, 0.0617828, 0.0835729, 0.134695, 0.266755", \
            "0.0532276, 0.0625901, 0.0844349, 0.135465, 0.267293", \
            "0.0577416, 0.066247, 0.0868352, 0.136713, 0.267726" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05");
          values ( \
            "0.216825, 0.226502, 0.247572, 0.288427, 0.377555", \
            "0.225723, 0.236234, 0.257617, 0.29846, 0.387594", \
            "0.249692, 0.260496, 0.281918, 0.322774, 0.412061", \
            "0.301762, 0.31239, 0.333518, 0.374124, 0.463334", \
            "0.39962, 0.410225, 0.431253, 0.471819, 0.560878" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05");
          values ( \
            "0.040164, 0.0476008, 0.0651205, 0.107079, 0.216582", \
            "0.0403102, 0.0476618, 0.0652039, 0.107104, 0.216589", \
            "0.0403747, 0.0478107, 0.0652633, 0.107198, 0.216625", \
            "0.0408821, 0.0482196, 0.0656217, 0.107367, 0.216688", \
            "0.0420687, 0.0492918, 0.0665431, 0.108097, 0.217052" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_template_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05");
          values ( \
            "0.00364517, 0.0040898, 0.00446992, 0.00470642, 0.00491154", \
            "0.00385711, 0.00415988, 0.00444492, 0.00465543, 0.00488075", \
            "0.00409638, 0.00421699, 0.00437875, 0.00458063, 0.00479931", \
            "0.00414019, 0.00419137, 0.00430046, 0.00447674, 0.00468625", \
            "0.00413096, 0.00415113, 0.00421475, 0.0043424, 0.00453203" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05");
          values ( \
            "0.00655926, 0.00699583, 0.00734597, 0.00751376, 0.00769697", \
            "0.00666334, 0.00697058, 0.00722733, 0.00737931, 0.00754781", \
            "0.00679231, 0.00690966, 0.00704652, 0.0071739, 0.00734159", \
            "0.0066523, 0.00670307, 0.00679046, 0.00689891, 0.00704101", \
            "0.00654172, 0.00658387, 0.00666369, 0.0067658, 0.00687811" \
          );
        }
      }
    }
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
  }
  cell (tap) {
    area : 2.8224;
    dont_touch : true;
    dont_use : true;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
  }
  cell (fill) {
    area : 1.4112;
    dont_touch : true;
    dont_use : true;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
  }
}
