/* scint-vote library, corner fast: written by flow/liberty/write_lib.py from ngspice runs of
 * flow/liberty/char.py on the netlists named per cell below; do not edit. */
library (scv_fast_1p32V_m40C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_max_transition : 2.5074;
  default_output_pin_cap : 0;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_process : 1;
  nom_temperature : -40;
  nom_voltage : 1.32;
  operating_conditions (scv_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : scv_fast_1p32V_m40C;
  lu_table_template (delay_template_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (power_template_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  type (bus3) {
    base_type : array;
    data_type : bit;
    bit_width : 3;
    bit_from : 2;
    bit_to : 0;
    downto : true;
  }
  cell (scv_tapdbl_1) {
    area : 3.6288;
    dont_touch : true;
    dont_use : true;
    cell_leakage_power : 0;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : "VDD"; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : "VSS"; }
  }
  cell (scv_filldbl_1) {
    area : 3.6288;
    dont_touch : true;
    dont_use : true;
    is_filler_cell : true;
    cell_leakage_power : 0;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : "VDD"; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : "VSS"; }
  }
  cell (scv_filldbl_2) {
    area : 7.2576;
    dont_touch : true;
    dont_use : true;
    is_filler_cell : true;
    cell_leakage_power : 0;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : "VDD"; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : "VSS"; }
  }
  cell (scv_filldbl_4) {
    area : 14.5152;
    dont_touch : true;
    dont_use : true;
    is_filler_cell : true;
    cell_leakage_power : 0;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : "VDD"; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : "VSS"; }
  }
  cell (scv_filldbl_8) {
    area : 29.0304;
    dont_touch : true;
    dont_use : true;
    is_filler_cell : true;
    cell_leakage_power : 0;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : "VDD"; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : "VSS"; }
  }
  cell (scv_tlff5_maj3_1) {
    /* characterised on sim.spice at mos_ff */
    area : 293.9328;
    cell_leakage_power : 3414.054;
    leakage_power () {
      value : 2718.568;
      when : "!CLK&!Y";
    }
    leakage_power () {
      value : 2013.219;
      when : "!CLK&Y";
    }
    leakage_power () {
      value : 4814.899;
      when : "CLK&!Y";
    }
    leakage_power () {
      value : 4109.530;
      when : "CLK&Y";
    }
    pg_pin (VDD) { pg_type : primary_power; voltage_name : "VDD"; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : "VSS"; }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "(A&B&C) | (A&B&D) | (A&B&E) | (A&C&D) | (A&C&E) | (A&D&E) | (B&C&D) | (B&C&E) | (B&D&E) | (C&D&E)";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00449;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("-0.10938"); }
        fall_constraint (scalar) { values ("-0.07422"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("0.11328"); }
        fall_constraint (scalar) { values ("0.07812"); }
      }
    }
    pin (B) {
      direction : input;
      capacitance : 0.00469;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("-0.05469"); }
        fall_constraint (scalar) { values ("-0.07422"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("0.05859"); }
        fall_constraint (scalar) { values ("0.07812"); }
      }
    }
    pin (C) {
      direction : input;
      capacitance : 0.00476;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("-0.10547"); }
        fall_constraint (scalar) { values ("-0.07422"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("0.10938"); }
        fall_constraint (scalar) { values ("0.07812"); }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.00460;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("-0.05859"); }
        fall_constraint (scalar) { values ("-0.07031"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("0.06250"); }
        fall_constraint (scalar) { values ("0.07422"); }
      }
    }
    pin (E) {
      direction : input;
      capacitance : 0.00503;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("-0.03906"); }
        fall_constraint (scalar) { values ("-0.05859"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("0.04297"); }
        fall_constraint (scalar) { values ("0.06250"); }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00473;
      max_transition : 2.5074;  /* largest CLK slew with every minterm right */
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      internal_power () {
        rise_power (scalar) { values ("0.11957"); }
        fall_power (scalar) { values ("0.15519"); }
      }
    }
    bus (TL) {
      bus_type : bus3;
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      pin (TL[0]) {
        capacitance : 0.00101;
      }
      pin (TL[1]) {
        capacitance : 0.00176;
      }
      pin (TL[2]) {
        capacitance : 0.00329;
      }
    }
    bus (TR) {
      bus_type : bus3;
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      pin (TR[0]) {
        capacitance : 0.00097;
      }
      pin (TR[1]) {
        capacitance : 0.00175;
      }
      pin (TR[2]) {
        capacitance : 0.00329;
      }
    }
    pin (Y) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.3;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.30558, 0.35575, 0.38376, 0.42908, 0.50467, 0.63044, 0.84000", \
          "0.33256, 0.38277, 0.41080, 0.45611, 0.53170, 0.65748, 0.86704", \
          "0.34975, 0.39980, 0.42786, 0.47322, 0.54877, 0.67457, 0.88412", \
          "0.37351, 0.42362, 0.45162, 0.49697, 0.57254, 0.69831, 0.90788", \
          "0.40959, 0.45974, 0.48778, 0.53310, 0.60865, 0.73447, 0.94404", \
          "0.46105, 0.51120, 0.53924, 0.58458, 0.66013, 0.78591, 0.99548", \
          "0.53423, 0.58437, 0.61242, 0.65776, 0.73332, 0.85911, 1.06867");
        }

        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.02239, 0.07287, 0.11064, 0.17521, 0.28531, 0.46958, 0.77693", \
          "0.02208, 0.07285, 0.11059, 0.17522, 0.28527, 0.46960, 0.77692", \
          "0.02128, 0.07266, 0.11044, 0.17527, 0.28532, 0.46961, 0.77692", \
          "0.02236, 0.07282, 0.11064, 0.17524, 0.28532, 0.46959, 0.77693", \
          "0.02159, 0.07277, 0.11052, 0.17527, 0.28531, 0.46961, 0.77692", \
          "0.02160, 0.07277, 0.11050, 0.17526, 0.28523, 0.46945, 0.77691", \
          "0.02153, 0.07275, 0.11049, 0.17526, 0.28531, 0.46960, 0.77685");
        }

        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.24642, 0.29153, 0.31605, 0.35412, 0.41721, 0.52240, 0.69771", \
          "0.27341, 0.31857, 0.34307, 0.38115, 0.44423, 0.54944, 0.72474", \
          "0.29067, 0.33564, 0.36013, 0.39821, 0.46130, 0.56651, 0.74181", \
          "0.31452, 0.35960, 0.38412, 0.42219, 0.48530, 0.59049, 0.76581", \
          "0.35072, 0.39579, 0.42027, 0.45836, 0.52144, 0.62665, 0.80200", \
          "0.40248, 0.44752, 0.47200, 0.51009, 0.57318, 0.67837, 0.85372", \
          "0.47622, 0.52120, 0.54570, 0.58378, 0.64687, 0.75208, 0.92743");
        }

        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.01878, 0.06162, 0.09051, 0.13990, 0.22596, 0.37194, 0.61596", \
          "0.01808, 0.06171, 0.09054, 0.14000, 0.22598, 0.37194, 0.61597", \
          "0.01763, 0.06164, 0.09045, 0.14005, 0.22596, 0.37197, 0.61598", \
          "0.01878, 0.06149, 0.09044, 0.13990, 0.22594, 0.37195, 0.61596", \
          "0.01770, 0.06169, 0.09049, 0.13992, 0.22593, 0.37197, 0.61598", \
          "0.01769, 0.06168, 0.09048, 0.14005, 0.22597, 0.37182, 0.61593", \
          "0.01764, 0.06165, 0.09045, 0.14005, 0.22596, 0.37197, 0.61595");
        }

      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.10993, 0.11033, 0.11044, 0.11052, 0.11057, 0.11059, 0.11055", \
          "0.10986, 0.11033, 0.11045, 0.11053, 0.11057, 0.11059, 0.11054", \
          "0.10971, 0.11010, 0.11022, 0.11030, 0.11034, 0.11036, 0.11029", \
          "0.10977, 0.11026, 0.11038, 0.11046, 0.11050, 0.11052, 0.11043", \
          "0.10940, 0.10990, 0.10996, 0.11004, 0.11009, 0.11011, 0.11011", \
          "0.10849, 0.10894, 0.10906, 0.10914, 0.10919, 0.10921, 0.10921", \
          "0.11301, 0.11345, 0.11357, 0.11365, 0.11369, 0.11371, 0.11372");
        }

        fall_power (power_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.01994, 0.02044, 0.02054, 0.02062, 0.02067, 0.02071, 0.02075", \
          "0.02001, 0.02056, 0.02066, 0.02073, 0.02078, 0.02082, 0.02088", \
          "0.01967, 0.02019, 0.02029, 0.02037, 0.02042, 0.02046, 0.02054", \
          "0.02012, 0.02066, 0.02075, 0.02083, 0.02088, 0.02091, 0.02101", \
          "0.02005, 0.02060, 0.02070, 0.02077, 0.02082, 0.02085, 0.02089", \
          "0.01987, 0.02047, 0.02057, 0.02065, 0.02070, 0.02074, 0.02076", \
          "0.02035, 0.02089, 0.02098, 0.02106, 0.02111, 0.02114, 0.02116");
        }

      }
    }
  }
  cell (scv_tlff5_seed4_1) {
    /* characterised on sim.spice at mos_ff */
    area : 337.4784;
    cell_leakage_power : 3602.173;
    leakage_power () {
      value : 2743.566;
      when : "!CLK&!Y";
    }
    leakage_power () {
      value : 2038.087;
      when : "!CLK&Y";
    }
    leakage_power () {
      value : 5166.205;
      when : "CLK&!Y";
    }
    leakage_power () {
      value : 4460.834;
      when : "CLK&Y";
    }
    pg_pin (VDD) { pg_type : primary_power; voltage_name : "VDD"; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : "VSS"; }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "(A&B) | (A&C) | (A&D) | (A&E)";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00445;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("0.03516"); }
        fall_constraint (scalar) { values ("-0.07812"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("-0.03125"); }
        fall_constraint (scalar) { values ("0.08203"); }
      }
    }
    pin (B) {
      direction : input;
      capacitance : 0.00468;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("-0.04688"); }
        fall_constraint (scalar) { values ("-0.07422"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("0.05078"); }
        fall_constraint (scalar) { values ("0.07812"); }
      }
    }
    pin (C) {
      direction : input;
      capacitance : 0.00474;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("-0.04688"); }
        fall_constraint (scalar) { values ("-0.07031"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("0.05078"); }
        fall_constraint (scalar) { values ("0.07422"); }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.00467;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("-0.08203"); }
        fall_constraint (scalar) { values ("-0.07812"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("0.08594"); }
        fall_constraint (scalar) { values ("0.08203"); }
      }
    }
    pin (E) {
      direction : input;
      capacitance : 0.00505;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("-0.00391"); }
        fall_constraint (scalar) { values ("-0.06250"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("0.00781"); }
        fall_constraint (scalar) { values ("0.06641"); }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00486;
      max_transition : 2.5074;  /* largest CLK slew with every minterm right */
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      internal_power () {
        rise_power (scalar) { values ("0.13175"); }
        fall_power (scalar) { values ("0.18917"); }
      }
    }
    bus (TL) {
      bus_type : bus3;
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      pin (TL[0]) {
        capacitance : 0.00110;
      }
      pin (TL[1]) {
        capacitance : 0.00191;
      }
      pin (TL[2]) {
        capacitance : 0.00329;
      }
    }
    bus (TR) {
      bus_type : bus3;
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      pin (TR[0]) {
        capacitance : 0.00096;
      }
      pin (TR[1]) {
        capacitance : 0.00175;
      }
      pin (TR[2]) {
        capacitance : 0.00329;
      }
    }
    pin (Y) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.3;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.31563, 0.36588, 0.39390, 0.43924, 0.51483, 0.64061, 0.85018", \
          "0.34281, 0.39309, 0.42114, 0.46647, 0.54206, 0.66785, 0.87741", \
          "0.36042, 0.41052, 0.43857, 0.48395, 0.55950, 0.68531, 0.89487", \
          "0.38499, 0.43526, 0.46329, 0.50862, 0.58421, 0.70999, 0.91956", \
          "0.42126, 0.47136, 0.49942, 0.54478, 0.62034, 0.74615, 0.95572", \
          "0.47359, 0.52367, 0.55169, 0.59708, 0.67261, 0.79842, 1.00799", \
          "0.54786, 0.59796, 0.62596, 0.67136, 0.74691, 0.87271, 1.08228");
        }

        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.02242, 0.07292, 0.11068, 0.17523, 0.28530, 0.46958, 0.77693", \
          "0.02206, 0.07289, 0.11061, 0.17524, 0.28528, 0.46960, 0.77691", \
          "0.02137, 0.07273, 0.11053, 0.17529, 0.28533, 0.46961, 0.77692", \
          "0.02238, 0.07293, 0.11067, 0.17521, 0.28530, 0.46958, 0.77693", \
          "0.02138, 0.07273, 0.11057, 0.17528, 0.28532, 0.46960, 0.77693", \
          "0.02165, 0.07277, 0.11057, 0.17529, 0.28531, 0.46946, 0.77690", \
          "0.02209, 0.07278, 0.11064, 0.17528, 0.28534, 0.46959, 0.77687");
        }

        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.24860, 0.29323, 0.31787, 0.35610, 0.41919, 0.52439, 0.69968", \
          "0.27610, 0.32054, 0.34517, 0.38340, 0.44650, 0.55169, 0.72699", \
          "0.29351, 0.33794, 0.36260, 0.40080, 0.46392, 0.56910, 0.74440", \
          "0.31761, 0.36227, 0.38691, 0.42515, 0.48824, 0.59344, 0.76874", \
          "0.35460, 0.39903, 0.42369, 0.46190, 0.52502, 0.63019, 0.80554", \
          "0.40705, 0.45154, 0.47621, 0.51442, 0.57753, 0.68269, 0.85805", \
          "0.48154, 0.52612, 0.55079, 0.58901, 0.65211, 0.75730, 0.93265");
        }

        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.01773, 0.06156, 0.09072, 0.14031, 0.22614, 0.37195, 0.61597", \
          "0.01746, 0.06152, 0.09065, 0.14036, 0.22612, 0.37197, 0.61598", \
          "0.01835, 0.06124, 0.09052, 0.14032, 0.22609, 0.37197, 0.61597", \
          "0.01770, 0.06153, 0.09070, 0.14030, 0.22614, 0.37195, 0.61597", \
          "0.01838, 0.06124, 0.09053, 0.14024, 0.22609, 0.37196, 0.61596", \
          "0.01861, 0.06130, 0.09061, 0.14028, 0.22608, 0.37182, 0.61594", \
          "0.01857, 0.06147, 0.09070, 0.14021, 0.22612, 0.37195, 0.61592");
        }

      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.13160, 0.13203, 0.13214, 0.13222, 0.13227, 0.13230, 0.13226", \
          "0.13191, 0.13229, 0.13240, 0.13248, 0.13253, 0.13256, 0.13250", \
          "0.13176, 0.13223, 0.13235, 0.13243, 0.13248, 0.13250, 0.13243", \
          "0.13182, 0.13222, 0.13233, 0.13241, 0.13246, 0.13248, 0.13239", \
          "0.13002, 0.13045, 0.13051, 0.13059, 0.13065, 0.13067, 0.13067", \
          "0.13345, 0.13383, 0.13394, 0.13402, 0.13408, 0.13410, 0.13411", \
          "0.13458, 0.13498, 0.13509, 0.13517, 0.13522, 0.13524, 0.13526");
        }

        fall_power (power_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.02297, 0.02348, 0.02358, 0.02365, 0.02370, 0.02373, 0.02378", \
          "0.02290, 0.02346, 0.02356, 0.02363, 0.02367, 0.02370, 0.02377", \
          "0.02288, 0.02342, 0.02353, 0.02360, 0.02365, 0.02368, 0.02377", \
          "0.02309, 0.02363, 0.02372, 0.02379, 0.02384, 0.02386, 0.02397", \
          "0.02300, 0.02353, 0.02363, 0.02369, 0.02374, 0.02377, 0.02380", \
          "0.02284, 0.02342, 0.02352, 0.02359, 0.02364, 0.02367, 0.02369", \
          "0.02316, 0.02367, 0.02377, 0.02384, 0.02388, 0.02392, 0.02393");
        }

      }
    }
  }
}
