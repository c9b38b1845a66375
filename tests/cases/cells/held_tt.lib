/* rocsyn::liberty::write at tt, with the held-state leakage of tspc_mdff that the cells bench read, and the CLK internal_power of a later characteriser, a group for each state of D and Q */
library (rocsyn_dense_tt) {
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
  nom_voltage : 1.2;
  nom_temperature : 25;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  operating_conditions (tt_1p2V_25C) {
    process : 1;
    voltage : 1.2;
    temperature : 25;
  }
  default_operating_conditions : tt_1p2V_25C;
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
    cell_leakage_power : 38.1328;
    leakage_power () {
      value : 23.028;
      when : "!A";
    }
    leakage_power () {
      value : 53.2376;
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
      capacitance : 0.00228648;
      rise_capacitance : 0.00228547;
      fall_capacitance : 0.00228748;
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
            "0.0188376, 0.0273251, 0.048336, 0.0981726, 0.222411", \
            "0.0270831, 0.0357463, 0.0568795, 0.106918, 0.23128", \
            "0.04271, 0.0558913, 0.0785183, 0.128624, 0.253152", \
            "0.063077, 0.0857064, 0.123666, 0.181263, 0.305807", \
            "0.0892287, 0.12603, 0.190401, 0.288899, 0.43808" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05");
          values ( \
            "0.015286, 0.0271293, 0.0568677, 0.128709, 0.308282", \
            "0.0169578, 0.0272691, 0.0569521, 0.128729, 0.30827", \
            "0.0288669, 0.0368104, 0.0598684, 0.12873, 0.308267", \
            "0.050756, 0.0643012, 0.0872131, 0.139388, 0.308281", \
            "0.0885445, 0.112148, 0.151515, 0.210734, 0.338869" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05");
          values ( \
            "0.0165021, 0.0234586, 0.0402987, 0.0803891, 0.18038", \
            "0.0253453, 0.032321, 0.0493671, 0.0895921, 0.189664", \
            "0.0410326, 0.0526064, 0.072047, 0.112333, 0.212515", \
            "0.0630827, 0.0833407, 0.117076, 0.167389, 0.26747", \
            "0.0945107, 0.128362, 0.186592, 0.274353, 0.405523" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05");
          values ( \
            "0.0118133, 0.0206051, 0.0432239, 0.0975906, 0.233652", \
            "0.0134734, 0.0210242, 0.0431669, 0.0975644, 0.233636", \
            "0.0248941, 0.031071, 0.0471212, 0.0975896, 0.233648", \
            "0.0454511, 0.0563951, 0.0745884, 0.110915, 0.233841", \
            "0.0825323, 0.102423, 0.134629, 0.181734, 0.271236" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_template_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05");
          values ( \
            "0.00296326, 0.00304381, 0.00310977, 0.00314636, 0.00316384", \
            "0.00283826, 0.00292068, 0.00301677, 0.00309692, 0.00313935", \
            "0.00285511, 0.00286711, 0.00293625, 0.00302935, 0.00310671", \
            "0.00300333, 0.00296889, 0.00295136, 0.00298002, 0.00305282", \
            "0.0036094, 0.00347439, 0.00330942, 0.00316696, 0.00309756" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05");
          values ( \
            "-0.000166446, -0.000101473, -5.21892e-05, -2.62645e-05, -1.41711e-05", \
            "-0.000327545, -0.000237064, -0.000143902, -8.05646e-05, -4.69316e-05", \
            "-0.000366732, -0.000329394, -0.000244981, -0.000151574, -8.52804e-05", \
            "-0.000234014, -0.000261149, -0.000261496, -0.000210425, -0.000134239", \
            "0.000355532, 0.000221128, 6.34791e-05, -5.85613e-05, -0.000100242" \
          );
        }
      }
    }
  }
  cell (tspc_mdff) {
    area : 16.9344;
    cell_leakage_power : 799.143;
    leakage_power () {
      value : 96.6786;
      when : "!CLK&!D&!Q";
    }
    leakage_power () {
      value : 93.3064;
      when : "!CLK&!D&Q";
    }
    leakage_power () {
      value : 76.9375;
      when : "!CLK&D&!Q";
    }
    leakage_power () {
      value : 87.7322;
      when : "!CLK&D&Q";
    }
    leakage_power () {
      value : 170.361;
      when : "CLK&!D&!Q";
    }
    leakage_power () {
      value : 5671.06;
      when : "CLK&!D&Q";
    }
    leakage_power () {
      value : 89.3664;
      when : "CLK&D&!Q";
    }
    leakage_power () {
      value : 107.706;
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
      capacitance : 0.00180367;
      rise_capacitance : 0.00179578;
      fall_capacitance : 0.00181155;
      max_transition : 0.5;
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
    pin (CLK) {
      clock : true;
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0045349;
      rise_capacitance : 0.00451787;
      fall_capacitance : 0.00455193;
      max_transition : 0.5;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values ("0.118104");
        }
        fall_constraint (scalar) {
          values ("0.153084");
        }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (passive_power_template_5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          values ("0.00136759, 0.00109321, 0.00076385, 0.000503583, 0.0005443");
        }
        fall_power (passive_power_template_5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          values ("0.00790299, 0.00772111, 0.00757312, 0.0075146, 0.00777413");
        }
      }
      internal_power () {
        when : "!D&Q";
        rise_power (scalar) {
          values ("0");
        }
        fall_power (passive_power_template_5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          values ("0.00785191, 0.00770636, 0.00756264, 0.00745139, 0.00743111");
        }
      }
      internal_power () {
        when : "D&!Q";
        rise_power (scalar) {
          values ("0");
        }
        fall_power (passive_power_template_5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          values ("0.00690718, 0.00687635, 0.00681322, 0.00669742, 0.00661423");
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (passive_power_template_5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          values ("-0.00169798, -0.00175971, -0.00176363, -0.00172246, -0.00170015");
        }
        fall_power (passive_power_template_5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          values ("0.00189591, 0.00188575, 0.0018733, 0.00182374, 0.0017701");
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
            "0.118758, 0.127103, 0.143707, 0.175124, 0.241867", \
            "0.129788, 0.138249, 0.155007, 0.186633, 0.253631", \
            "0.153569, 0.162066, 0.178908, 0.210628, 0.277721", \
            "0.206828, 0.215283, 0.232023, 0.263611, 0.330634", \
            "0.313082, 0.322697, 0.341075, 0.374239, 0.442438" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05");
          values ( \
            "0.0318714, 0.0378063, 0.0519268, 0.0849905, 0.170665", \
            "0.0322937, 0.0382729, 0.052399, 0.0854267, 0.170975", \
            "0.0327573, 0.03889, 0.0529559, 0.085963, 0.171318", \
            "0.0331042, 0.0391714, 0.0532796, 0.0862542, 0.17152", \
            "0.0439843, 0.0493154, 0.0619183, 0.092609, 0.174556" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05");
          values ( \
            "0.132124, 0.13883, 0.151953, 0.176583, 0.229733", \
            "0.141532, 0.148252, 0.16137, 0.18605, 0.239252", \
            "0.162431, 0.169116, 0.182203, 0.206933, 0.260228", \
            "0.203595, 0.210235, 0.223302, 0.248016, 0.301322", \
            "0.265932, 0.272589, 0.285673, 0.310272, 0.363207" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05");
          values ( \
            "0.0252585, 0.0298101, 0.0403102, 0.0652639, 0.130266", \
            "0.0252934, 0.0296979, 0.0403754, 0.0653559, 0.130292", \
            "0.0253547, 0.029898, 0.0405449, 0.0654309, 0.130323", \
            "0.0260438, 0.0303905, 0.0408528, 0.0656569, 0.130416", \
            "0.0270423, 0.0313789, 0.0415502, 0.0659916, 0.130162" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_template_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05");
          values ( \
            "0.00529255, 0.00543117, 0.00560094, 0.0058475, 0.00610986", \
            "0.00527766, 0.00537137, 0.00552124, 0.00574954, 0.00603832", \
            "0.00521898, 0.00527155, 0.00540067, 0.00563171, 0.00590503", \
            "0.00516249, 0.00519319, 0.00528722, 0.00547069, 0.00572508", \
            "0.0053616, 0.00531985, 0.00532323, 0.00541185, 0.00560849" \
          );
        }
        fall_power (power_template_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05");
          values ( \
            "0.00869806, 0.00884548, 0.00899194, 0.00916003, 0.00939552", \
            "0.00850745, 0.00862815, 0.00875994, 0.00891945, 0.00913014", \
            "0.0082471, 0.00831078, 0.00841917, 0.00856449, 0.00876845", \
            "0.00801254, 0.00806185, 0.00815959, 0.00829171, 0.00845569", \
            "0.00808015, 0.00811916, 0.00820619, 0.00833099, 0.00846671" \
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
