/* scint-vote library, corner typ: written by flow/liberty/write_lib.py from ngspice runs of
 * flow/liberty/char.py on the netlists named per cell below; do not edit. */
library (scv_typ_1p20V_25C) {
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
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (scv_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : scv_typ_1p20V_25C;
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
    /* characterised on sim.spice at mos_tt */
    area : 293.9328;
    cell_leakage_power : 1603.256;
    leakage_power () {
      value : 1543.594;
      when : "!CLK&!Y";
    }
    leakage_power () {
      value : 1377.553;
      when : "!CLK&Y";
    }
    leakage_power () {
      value : 1828.958;
      when : "CLK&!Y";
    }
    leakage_power () {
      value : 1662.920;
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
      capacitance : 0.00423;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("-0.12109"); }
        fall_constraint (scalar) { values ("-0.11719"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("0.12500"); }
        fall_constraint (scalar) { values ("0.12109"); }
      }
    }
    pin (B) {
      direction : input;
      capacitance : 0.00443;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("-0.09766"); }
        fall_constraint (scalar) { values ("-0.11719"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("0.10156"); }
        fall_constraint (scalar) { values ("0.12109"); }
      }
    }
    pin (C) {
      direction : input;
      capacitance : 0.00451;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("-0.14844"); }
        fall_constraint (scalar) { values ("-0.11719"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("0.15234"); }
        fall_constraint (scalar) { values ("0.12109"); }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.00436;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("-0.10938"); }
        fall_constraint (scalar) { values ("-0.11328"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("0.11328"); }
        fall_constraint (scalar) { values ("0.11719"); }
      }
    }
    pin (E) {
      direction : input;
      capacitance : 0.00481;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("-0.07422"); }
        fall_constraint (scalar) { values ("-0.09375"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("0.07812"); }
        fall_constraint (scalar) { values ("0.09766"); }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00452;
      max_transition : 2.5074;  /* largest CLK slew with every minterm right */
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      internal_power () {
        rise_power (scalar) { values ("0.09459"); }
        fall_power (scalar) { values ("0.12648"); }
      }
    }
    bus (TL) {
      bus_type : bus3;
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      pin (TL[0]) {
        capacitance : 0.00098;
      }
      pin (TL[1]) {
        capacitance : 0.00168;
      }
      pin (TL[2]) {
        capacitance : 0.00314;
      }
    }
    bus (TR) {
      bus_type : bus3;
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      pin (TR[0]) {
        capacitance : 0.00093;
      }
      pin (TR[1]) {
        capacitance : 0.00167;
      }
      pin (TR[2]) {
        capacitance : 0.00314;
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
          "0.46443, 0.53950, 0.58331, 0.65471, 0.77380, 0.97204, 1.30231", \
          "0.49699, 0.57203, 0.61580, 0.68722, 0.80631, 1.00455, 1.33483", \
          "0.52164, 0.59669, 0.64045, 0.71187, 0.83096, 1.02921, 1.35948", \
          "0.55602, 0.63115, 0.67496, 0.74635, 0.86545, 1.06369, 1.39396", \
          "0.60607, 0.68121, 0.72502, 0.79642, 0.91552, 1.11377, 1.44404", \
          "0.67678, 0.75185, 0.79567, 0.86704, 0.98613, 1.18440, 1.51468", \
          "0.77713, 0.85217, 0.89594, 0.96732, 1.08641, 1.28468, 1.61498");
        }

        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.02989, 0.11048, 0.17067, 0.27254, 0.44478, 0.73240, 1.21190", \
          "0.03044, 0.11063, 0.17075, 0.27258, 0.44480, 0.73241, 1.21190", \
          "0.03042, 0.11062, 0.17075, 0.27258, 0.44480, 0.73241, 1.21191", \
          "0.03000, 0.11064, 0.17071, 0.27257, 0.44475, 0.73242, 1.21191", \
          "0.03018, 0.11067, 0.17073, 0.27258, 0.44476, 0.73242, 1.21190", \
          "0.02977, 0.11050, 0.17066, 0.27246, 0.44473, 0.73241, 1.21189", \
          "0.03042, 0.11062, 0.17075, 0.27250, 0.44465, 0.73233, 1.21189");
        }

        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.37458, 0.44224, 0.47879, 0.53563, 0.63019, 0.78786, 1.04734", \
          "0.40724, 0.47481, 0.51137, 0.56821, 0.66278, 0.82044, 1.07993", \
          "0.43193, 0.49951, 0.53607, 0.59290, 0.68747, 0.84514, 1.10462", \
          "0.46656, 0.53426, 0.57082, 0.62765, 0.72223, 0.87989, 1.13995", \
          "0.51668, 0.58430, 0.62088, 0.67771, 0.77229, 0.92996, 1.19243", \
          "0.58756, 0.65524, 0.69180, 0.74864, 0.84320, 1.00088, 1.26373", \
          "0.68844, 0.75605, 0.79261, 0.84945, 0.94401, 1.10169, 1.36454");
        }

        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.02470, 0.09022, 0.13216, 0.20416, 0.32974, 0.54305, 0.89916", \
          "0.02467, 0.09028, 0.13217, 0.20415, 0.32978, 0.54304, 0.89916", \
          "0.02463, 0.09028, 0.13217, 0.20415, 0.32977, 0.54304, 0.89916", \
          "0.02448, 0.09006, 0.13205, 0.20415, 0.32977, 0.54305, 0.89916", \
          "0.02464, 0.09017, 0.13212, 0.20415, 0.32978, 0.54305, 0.89916", \
          "0.02469, 0.09017, 0.13214, 0.20417, 0.32967, 0.54302, 0.89916", \
          "0.02467, 0.09027, 0.13218, 0.20415, 0.32968, 0.54295, 0.89911");
        }

      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.08824, 0.08868, 0.08879, 0.08886, 0.08889, 0.08889, 0.08662", \
          "0.08759, 0.08803, 0.08813, 0.08820, 0.08824, 0.08823, 0.08549", \
          "0.08740, 0.08783, 0.08794, 0.08801, 0.08804, 0.08803, 0.08478", \
          "0.08955, 0.09000, 0.09010, 0.09017, 0.09021, 0.09018, 0.08650", \
          "0.09031, 0.09075, 0.09085, 0.09092, 0.09096, 0.09097, 0.09006", \
          "0.08720, 0.08763, 0.08774, 0.08781, 0.08784, 0.08785, 0.08781", \
          "0.09213, 0.09256, 0.09267, 0.09274, 0.09277, 0.09279, 0.09279");
        }

        fall_power (power_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.01587, 0.01637, 0.01645, 0.01650, 0.01654, 0.01658, 0.01770", \
          "0.01591, 0.01640, 0.01648, 0.01654, 0.01658, 0.01662, 0.01821", \
          "0.01581, 0.01629, 0.01637, 0.01643, 0.01647, 0.01652, 0.01861", \
          "0.01604, 0.01653, 0.01661, 0.01667, 0.01671, 0.01677, 0.01950", \
          "0.01591, 0.01641, 0.01649, 0.01655, 0.01659, 0.01662, 0.01742", \
          "0.01601, 0.01650, 0.01658, 0.01664, 0.01668, 0.01671, 0.01677", \
          "0.01603, 0.01650, 0.01658, 0.01664, 0.01668, 0.01670, 0.01672");
        }

      }
    }
  }
  cell (scv_tlff5_seed4_1) {
    /* characterised on sim.spice at mos_tt */
    area : 337.4784;
    cell_leakage_power : 1643.622;
    leakage_power () {
      value : 1552.801;
      when : "!CLK&!Y";
    }
    leakage_power () {
      value : 1386.754;
      when : "!CLK&Y";
    }
    leakage_power () {
      value : 1900.486;
      when : "CLK&!Y";
    }
    leakage_power () {
      value : 1734.446;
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
      capacitance : 0.00425;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("0.03906"); }
        fall_constraint (scalar) { values ("-0.12109"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("-0.03516"); }
        fall_constraint (scalar) { values ("0.12500"); }
      }
    }
    pin (B) {
      direction : input;
      capacitance : 0.00443;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("-0.08203"); }
        fall_constraint (scalar) { values ("-0.11328"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("0.08594"); }
        fall_constraint (scalar) { values ("0.11719"); }
      }
    }
    pin (C) {
      direction : input;
      capacitance : 0.00451;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("-0.08984"); }
        fall_constraint (scalar) { values ("-0.10938"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("0.09375"); }
        fall_constraint (scalar) { values ("0.11328"); }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.00443;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("-0.15625"); }
        fall_constraint (scalar) { values ("-0.12500"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("0.16016"); }
        fall_constraint (scalar) { values ("0.12891"); }
      }
    }
    pin (E) {
      direction : input;
      capacitance : 0.00481;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("-0.01953"); }
        fall_constraint (scalar) { values ("-0.09375"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("0.02344"); }
        fall_constraint (scalar) { values ("0.09766"); }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00463;
      max_transition : 2.5074;  /* largest CLK slew with every minterm right */
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      internal_power () {
        rise_power (scalar) { values ("0.10423"); }
        fall_power (scalar) { values ("0.15493"); }
      }
    }
    bus (TL) {
      bus_type : bus3;
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      pin (TL[0]) {
        capacitance : 0.00106;
      }
      pin (TL[1]) {
        capacitance : 0.00184;
      }
      pin (TL[2]) {
        capacitance : 0.00314;
      }
    }
    bus (TR) {
      bus_type : bus3;
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      pin (TR[0]) {
        capacitance : 0.00093;
      }
      pin (TR[1]) {
        capacitance : 0.00167;
      }
      pin (TR[2]) {
        capacitance : 0.00314;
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
          "0.47917, 0.55441, 0.59820, 0.66961, 0.78871, 0.98697, 1.31725", \
          "0.51183, 0.58708, 0.63089, 0.70230, 0.82140, 1.01965, 1.34994", \
          "0.53696, 0.61222, 0.65603, 0.72743, 0.84653, 1.04479, 1.37507", \
          "0.57278, 0.64795, 0.69177, 0.76318, 0.88228, 1.08053, 1.41081", \
          "0.62306, 0.69824, 0.74208, 0.81349, 0.93259, 1.13084, 1.46112", \
          "0.69512, 0.77029, 0.81409, 0.88549, 1.00457, 1.20286, 1.53315", \
          "0.79704, 0.87221, 0.91599, 0.98741, 1.10648, 1.30475, 1.63506");
        }

        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.03053, 0.11076, 0.17080, 0.27260, 0.44478, 0.73241, 1.21187", \
          "0.03000, 0.11070, 0.17075, 0.27258, 0.44475, 0.73241, 1.21189", \
          "0.03020, 0.11073, 0.17077, 0.27259, 0.44475, 0.73241, 1.21191", \
          "0.03015, 0.11056, 0.17073, 0.27256, 0.44478, 0.73239, 1.21190", \
          "0.02992, 0.11056, 0.17070, 0.27254, 0.44478, 0.73239, 1.21189", \
          "0.03031, 0.11061, 0.17076, 0.27256, 0.44471, 0.73241, 1.21189", \
          "0.03049, 0.11068, 0.17079, 0.27259, 0.44464, 0.73232, 1.21188");
        }

        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.37725, 0.44416, 0.48107, 0.53810, 0.63266, 0.79030, 1.04971", \
          "0.41002, 0.47688, 0.51379, 0.57083, 0.66538, 0.82303, 1.08243", \
          "0.43520, 0.50208, 0.53899, 0.59603, 0.69058, 0.84823, 1.10763", \
          "0.47100, 0.53778, 0.57469, 0.63172, 0.72629, 0.88393, 1.14393", \
          "0.52184, 0.58849, 0.62542, 0.68245, 0.77702, 0.93468, 1.19713", \
          "0.59395, 0.66072, 0.69764, 0.75466, 0.84923, 1.00689, 1.26972", \
          "0.69632, 0.76307, 0.80000, 0.85702, 0.95158, 1.10925, 1.37209");
        }

        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.02430, 0.08996, 0.13248, 0.20472, 0.32996, 0.54305, 0.89914", \
          "0.02449, 0.09012, 0.13255, 0.20473, 0.32993, 0.54305, 0.89915", \
          "0.02446, 0.09008, 0.13254, 0.20473, 0.32993, 0.54305, 0.89915", \
          "0.02443, 0.09017, 0.13256, 0.20472, 0.32998, 0.54303, 0.89916", \
          "0.02366, 0.09020, 0.13263, 0.20473, 0.32997, 0.54304, 0.89915", \
          "0.02445, 0.09017, 0.13256, 0.20472, 0.32992, 0.54304, 0.89916", \
          "0.02449, 0.09015, 0.13255, 0.20471, 0.32991, 0.54293, 0.89911");
        }

      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.10600, 0.10643, 0.10654, 0.10661, 0.10664, 0.10665, 0.10431", \
          "0.10709, 0.10753, 0.10763, 0.10770, 0.10774, 0.10773, 0.10492", \
          "0.11024, 0.11068, 0.11079, 0.11086, 0.11089, 0.11088, 0.10754", \
          "0.11140, 0.11184, 0.11194, 0.11201, 0.11205, 0.11203, 0.10823", \
          "0.10806, 0.10849, 0.10859, 0.10866, 0.10870, 0.10872, 0.10778", \
          "0.10439, 0.10483, 0.10494, 0.10501, 0.10504, 0.10506, 0.10502", \
          "0.11499, 0.11543, 0.11553, 0.11560, 0.11564, 0.11566, 0.11567");
        }

        fall_power (power_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.01816, 0.01867, 0.01875, 0.01880, 0.01884, 0.01887, 0.02003", \
          "0.01817, 0.01867, 0.01875, 0.01880, 0.01883, 0.01887, 0.02051", \
          "0.01820, 0.01868, 0.01876, 0.01881, 0.01884, 0.01889, 0.02106", \
          "0.01818, 0.01867, 0.01875, 0.01880, 0.01883, 0.01889, 0.02172", \
          "0.01807, 0.01863, 0.01871, 0.01876, 0.01880, 0.01883, 0.01965", \
          "0.01830, 0.01878, 0.01886, 0.01891, 0.01894, 0.01897, 0.01903", \
          "0.01833, 0.01882, 0.01890, 0.01895, 0.01899, 0.01901, 0.01902");
        }

      }
    }
  }
}
