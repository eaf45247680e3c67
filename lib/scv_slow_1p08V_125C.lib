/* scint-vote library, corner slow: written by flow/liberty/write_lib.py from ngspice runs of
 * flow/liberty/char.py on the netlists named per cell below, with how each kind of entry was chosen;
 * do not edit. */
library (scv_slow_1p08V_125C) {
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
  nom_temperature : 125;
  nom_voltage : 1.08;
  operating_conditions (scv_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : scv_slow_1p08V_125C;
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
  power_lut_template (passive_power_template_7x1) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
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
    /* characterised by flow/liberty/char.py on build/post/scv_tlff5_maj3_1/robust/x/sim.spice (the extracted cell) at mos_ss, 1.08 V, 125 C.
     * CLK->Y: the slowest switching case at every point (survey of every on-set minterm after Y = 0 and off-set minterm after Y = 1; candidates rise 01101, fall 10010);
     * setup/hold: scalar, the first sensitising minterm only, NOT the worst case. */
    area : 293.9328;
    cell_leakage_power : 7483.843;
    leakage_power () {
      value : 8022.272;
      when : "!CLK&!Y";
    }
    leakage_power () {
      value : 7656.871;
      when : "!CLK&Y";
    }
    leakage_power () {
      value : 7310.814;
      when : "CLK&!Y";
    }
    leakage_power () {
      value : 6945.414;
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
      capacitance : 0.00406;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("-0.22656"); }
        fall_constraint (scalar) { values ("-0.18750"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("0.23047"); }
        fall_constraint (scalar) { values ("0.19141"); }
      }
    }
    pin (B) {
      direction : input;
      capacitance : 0.00425;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("-0.18359"); }
        fall_constraint (scalar) { values ("-0.18750"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("0.18750"); }
        fall_constraint (scalar) { values ("0.19141"); }
      }
    }
    pin (C) {
      direction : input;
      capacitance : 0.00434;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("-0.22656"); }
        fall_constraint (scalar) { values ("-0.18750"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("0.23047"); }
        fall_constraint (scalar) { values ("0.19141"); }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.00418;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("-0.20703"); }
        fall_constraint (scalar) { values ("-0.17969"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("0.21094"); }
        fall_constraint (scalar) { values ("0.18359"); }
      }
    }
    pin (E) {
      direction : input;
      capacitance : 0.00463;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("-0.13281"); }
        fall_constraint (scalar) { values ("-0.14844"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("0.13672"); }
        fall_constraint (scalar) { values ("0.15234"); }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00427;
      max_transition : 1.263;  /* largest CLK slew with every minterm right */
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      internal_power () {
        when : "!Y";
        rise_power (passive_power_template_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.07566, 0.07543, 0.07548, 0.07575, 0.07635, 0.07763, 0.08014");
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.09807, 0.09782, 0.09784, 0.09799, 0.09850, 0.09967, 0.10207");
        }
      }
      internal_power () {
        when : "Y";
        rise_power (passive_power_template_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.07734, 0.07711, 0.07718, 0.07741, 0.07802, 0.07926, 0.08176");
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.09923, 0.09899, 0.09900, 0.09915, 0.09968, 0.10087, 0.10327");
        }
      }
    }
    bus (TL) {
      bus_type : bus3;
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      pin (TL[0]) {
        capacitance : 0.00094;
      }
      pin (TL[1]) {
        capacitance : 0.00162;
      }
      pin (TL[2]) {
        capacitance : 0.00301;
      }
    }
    bus (TR) {
      bus_type : bus3;
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      pin (TR[0]) {
        capacitance : 0.00090;
      }
      pin (TR[1]) {
        capacitance : 0.00160;
      }
      pin (TR[2]) {
        capacitance : 0.00300;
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
          "0.84400, 0.96067, 1.02936, 1.14130, 1.32795, 1.63870, 2.15630", \
          "0.87960, 0.99629, 1.06497, 1.17691, 1.36356, 1.67430, 2.19190", \
          "0.91215, 1.02882, 1.09750, 1.20943, 1.39609, 1.70680, 2.22440", \
          "0.96239, 1.07905, 1.14774, 1.25967, 1.44633, 1.75700, 2.27460", \
          "1.03498, 1.15170, 1.22037, 1.33231, 1.51895, 1.82970, 2.34730", \
          "1.13610, 1.25280, 1.32147, 1.43341, 1.62010, 1.93080, 2.44830", \
          "1.27850, 1.39517, 1.46385, 1.57580, 1.76250, 2.07320, 2.59070");
        }

        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.04503, 0.17130, 0.26457, 0.42198, 0.68825, 1.13280, 1.87410", \
          "0.04505, 0.17130, 0.26455, 0.42197, 0.68825, 1.13280, 1.87410", \
          "0.04508, 0.17127, 0.26456, 0.42200, 0.68825, 1.13280, 1.87410", \
          "0.04500, 0.17129, 0.26457, 0.42199, 0.68825, 1.13290, 1.87400", \
          "0.04505, 0.17128, 0.26451, 0.42199, 0.68821, 1.13290, 1.87400", \
          "0.04489, 0.17120, 0.26457, 0.42201, 0.68821, 1.13290, 1.87400", \
          "0.04499, 0.17129, 0.26455, 0.42200, 0.68820, 1.13290, 1.87400");
        }

        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.67660, 0.78610, 0.84660, 0.94150, 1.09970, 1.36360, 1.80330", \
          "0.71200, 0.82160, 0.88200, 0.97690, 1.13520, 1.39900, 1.83870", \
          "0.74450, 0.85410, 0.91450, 1.00940, 1.16770, 1.43150, 1.87120", \
          "0.79480, 0.90440, 0.96480, 1.05970, 1.21800, 1.48180, 1.92150", \
          "0.86740, 0.97700, 1.03740, 1.13230, 1.29060, 1.55440, 1.99410", \
          "0.96970, 1.07930, 1.13970, 1.23460, 1.39290, 1.65670, 2.09640", \
          "1.11410, 1.22360, 1.28410, 1.37900, 1.53720, 1.80100, 2.24080");
        }

        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.03770, 0.14730, 0.21760, 0.33770, 0.54690, 0.90090, 1.49170", \
          "0.03760, 0.14730, 0.21760, 0.33770, 0.54680, 0.90090, 1.49160", \
          "0.03760, 0.14730, 0.21760, 0.33770, 0.54680, 0.90090, 1.49160", \
          "0.03770, 0.14730, 0.21760, 0.33770, 0.54680, 0.90090, 1.49160", \
          "0.03740, 0.14740, 0.21760, 0.33770, 0.54680, 0.90090, 1.49160", \
          "0.03760, 0.14740, 0.21770, 0.33770, 0.54680, 0.90090, 1.49160", \
          "0.03740, 0.14740, 0.21770, 0.33780, 0.54690, 0.90090, 1.49170");
        }

      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.01656, 0.01691, 0.01698, 0.01704, 0.01701, 0.01616, 0.01176", \
          "0.01656, 0.01692, 0.01700, 0.01705, 0.01704, 0.01644, 0.01277", \
          "0.01658, 0.01692, 0.01700, 0.01706, 0.01707, 0.01664, 0.01360", \
          "0.01658, 0.01693, 0.01700, 0.01706, 0.01709, 0.01689, 0.01486", \
          "0.01659, 0.01693, 0.01701, 0.01707, 0.01710, 0.01707, 0.01623", \
          "0.01659, 0.01694, 0.01702, 0.01707, 0.01711, 0.01712, 0.01700", \
          "0.01659, 0.01694, 0.01702, 0.01707, 0.01710, 0.01712, 0.01713");
        }

        fall_power (power_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.01629, 0.01665, 0.01672, 0.01678, 0.01679, 0.01686, 0.01688", \
          "0.01630, 0.01666, 0.01673, 0.01679, 0.01683, 0.01686, 0.01689", \
          "0.01631, 0.01667, 0.01675, 0.01680, 0.01684, 0.01687, 0.01690", \
          "0.01633, 0.01668, 0.01675, 0.01680, 0.01685, 0.01689, 0.01691", \
          "0.01633, 0.01668, 0.01676, 0.01681, 0.01686, 0.01689, 0.01692", \
          "0.01633, 0.01668, 0.01675, 0.01681, 0.01685, 0.01688, 0.01691", \
          "0.01633, 0.01668, 0.01676, 0.01682, 0.01686, 0.01689, 0.01692");
        }

      }
    }
  }
  cell (scv_tlff5_seed4_1) {
    /* characterised by flow/liberty/char.py on build/post/scv_tlff5_seed4_1/robust/x/sim.spice (the extracted cell) at mos_ss, 1.08 V, 125 C.
     * CLK->Y: the slowest switching case at every point (survey of every on-set minterm after Y = 0 and off-set minterm after Y = 1; candidates rise 10001, 11000, fall 10000);
     * setup/hold: scalar, the first sensitising minterm only, NOT the worst case. */
    area : 337.4784;
    cell_leakage_power : 7500.604;
    leakage_power () {
      value : 8043.454;
      when : "!CLK&!Y";
    }
    leakage_power () {
      value : 7678.053;
      when : "!CLK&Y";
    }
    leakage_power () {
      value : 7323.156;
      when : "CLK&!Y";
    }
    leakage_power () {
      value : 6957.753;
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
      capacitance : 0.00406;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("0.04297"); }
        fall_constraint (scalar) { values ("-0.19531"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("-0.03906"); }
        fall_constraint (scalar) { values ("0.19922"); }
      }
    }
    pin (B) {
      direction : input;
      capacitance : 0.00426;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("-0.17188"); }
        fall_constraint (scalar) { values ("-0.17969"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("0.17578"); }
        fall_constraint (scalar) { values ("0.18359"); }
      }
    }
    pin (C) {
      direction : input;
      capacitance : 0.00434;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("-0.22656"); }
        fall_constraint (scalar) { values ("-0.17188"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("0.23047"); }
        fall_constraint (scalar) { values ("0.17578"); }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.00426;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("-0.25000"); }
        fall_constraint (scalar) { values ("-0.19141"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("0.25391"); }
        fall_constraint (scalar) { values ("0.19531"); }
      }
    }
    pin (E) {
      direction : input;
      capacitance : 0.00464;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("-0.09375"); }
        fall_constraint (scalar) { values ("-0.14062"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("0.09766"); }
        fall_constraint (scalar) { values ("0.14453"); }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00439;
      max_transition : 1.263;  /* largest CLK slew with every minterm right */
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      internal_power () {
        when : "!Y";
        rise_power (passive_power_template_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.08180, 0.08159, 0.08169, 0.08197, 0.08266, 0.08409, 0.08684");
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.11886, 0.11867, 0.11870, 0.11888, 0.11947, 0.12075, 0.12329");
        }
      }
      internal_power () {
        when : "Y";
        rise_power (passive_power_template_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.08247, 0.08226, 0.08235, 0.08264, 0.08331, 0.08465, 0.08725");
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.12284, 0.12260, 0.12264, 0.12284, 0.12345, 0.12476, 0.12730");
        }
      }
    }
    bus (TL) {
      bus_type : bus3;
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      pin (TL[0]) {
        capacitance : 0.00103;
      }
      pin (TL[1]) {
        capacitance : 0.00177;
      }
      pin (TL[2]) {
        capacitance : 0.00301;
      }
    }
    bus (TR) {
      bus_type : bus3;
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      pin (TR[0]) {
        capacitance : 0.00089;
      }
      pin (TR[1]) {
        capacitance : 0.00161;
      }
      pin (TR[2]) {
        capacitance : 0.00300;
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
          "0.86990, 0.98670, 1.05540, 1.16740, 1.35400, 1.66470, 2.18200", \
          "0.90550, 1.02240, 1.09110, 1.20300, 1.38970, 1.70040, 2.21770", \
          "0.93830, 1.05520, 1.12390, 1.23580, 1.42250, 1.73320, 2.25060", \
          "0.98940, 1.10630, 1.17490, 1.28690, 1.47350, 1.78420, 2.30170", \
          "1.06270, 1.17960, 1.24830, 1.36030, 1.54690, 1.85760, 2.37520", \
          "1.16500, 1.28190, 1.35060, 1.46260, 1.64920, 1.95990, 2.47750", \
          "1.30830, 1.42510, 1.49380, 1.60580, 1.79240, 2.10320, 2.62080");
        }

        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.04520, 0.17127, 0.26462, 0.42210, 0.68830, 1.13280, 1.87400", \
          "0.04520, 0.17130, 0.26461, 0.42202, 0.68824, 1.13290, 1.87410", \
          "0.04503, 0.17132, 0.26460, 0.42202, 0.68830, 1.13290, 1.87400", \
          "0.04520, 0.17130, 0.26470, 0.42202, 0.68824, 1.13290, 1.87410", \
          "0.04511, 0.17140, 0.26461, 0.42199, 0.68828, 1.13280, 1.87410", \
          "0.04510, 0.17140, 0.26460, 0.42210, 0.68821, 1.13290, 1.87410", \
          "0.04519, 0.17140, 0.26470, 0.42200, 0.68830, 1.13290, 1.87400");
        }

        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.70880, 0.81720, 0.87840, 0.97360, 1.13180, 1.39560, 1.83530", \
          "0.74420, 0.85260, 0.91380, 1.00900, 1.16720, 1.43100, 1.87070", \
          "0.77700, 0.88550, 0.94670, 1.04190, 1.20010, 1.46390, 1.90360", \
          "0.82840, 0.93680, 0.99800, 1.09320, 1.25150, 1.51520, 1.95490", \
          "0.90290, 1.01130, 1.07250, 1.16770, 1.32600, 1.58970, 2.02940", \
          "1.00770, 1.11610, 1.17730, 1.27250, 1.43080, 1.69450, 2.13420", \
          "1.15670, 1.26510, 1.32630, 1.42150, 1.57970, 1.84350, 2.28320");
        }

        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.03710, 0.14760, 0.21860, 0.33870, 0.54710, 0.90090, 1.49170", \
          "0.03700, 0.14760, 0.21850, 0.33880, 0.54710, 0.90090, 1.49170", \
          "0.03720, 0.14750, 0.21860, 0.33870, 0.54710, 0.90090, 1.49170", \
          "0.03700, 0.14760, 0.21850, 0.33880, 0.54710, 0.90090, 1.49160", \
          "0.03730, 0.14760, 0.21860, 0.33870, 0.54720, 0.90090, 1.49160", \
          "0.03740, 0.14760, 0.21860, 0.33880, 0.54710, 0.90090, 1.49160", \
          "0.03710, 0.14760, 0.21860, 0.33870, 0.54710, 0.90090, 1.49160");
        }

      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.01723, 0.01757, 0.01765, 0.01770, 0.01764, 0.01678, 0.01220", \
          "0.01725, 0.01759, 0.01767, 0.01772, 0.01771, 0.01708, 0.01326", \
          "0.01725, 0.01759, 0.01768, 0.01773, 0.01774, 0.01729, 0.01412", \
          "0.01726, 0.01761, 0.01768, 0.01775, 0.01777, 0.01756, 0.01545", \
          "0.01727, 0.01761, 0.01769, 0.01775, 0.01778, 0.01775, 0.01688", \
          "0.01728, 0.01762, 0.01770, 0.01776, 0.01779, 0.01781, 0.01769", \
          "0.01728, 0.01763, 0.01771, 0.01776, 0.01780, 0.01781, 0.01783");
        }

        fall_power (power_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.01669, 0.01704, 0.01711, 0.01717, 0.01721, 0.01724, 0.01726", \
          "0.01670, 0.01705, 0.01713, 0.01718, 0.01722, 0.01725, 0.01728", \
          "0.01671, 0.01706, 0.01714, 0.01719, 0.01723, 0.01726, 0.01729", \
          "0.01674, 0.01708, 0.01716, 0.01721, 0.01725, 0.01728, 0.01731", \
          "0.01675, 0.01709, 0.01716, 0.01722, 0.01726, 0.01729, 0.01732", \
          "0.01676, 0.01710, 0.01717, 0.01723, 0.01727, 0.01730, 0.01732", \
          "0.01674, 0.01708, 0.01716, 0.01722, 0.01726, 0.01729, 0.01731");
        }

      }
    }
  }
}
