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
  lu_table_template (constraint_template_4x4) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
    index_2 ("0.0186, 0.51636, 1.263, 2.5074");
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
     * setup/hold: the worst over every sensitising minterm and previous output. */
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
        rise_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "-0.12574, -0.29633, -0.42777, -0.57594", \
          "0.05337, -0.11747, -0.24807, -0.39452", \
          "0.20351, 0.03154, -0.10073, -0.24835", \
          "0.36361, 0.18922, 0.05484, -0.09355");
        }
        fall_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "-0.14141, -0.31083, -0.44108, -0.58712", \
          "0.05970, -0.11567, -0.24824, -0.39719", \
          "0.23766, 0.06230, -0.07047, -0.21746", \
          "0.42592, 0.24761, 0.11442, -0.03533");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "0.25672, 0.41438, 0.53697, 0.67722", \
          "0.21248, 0.36657, 0.48619, 0.62432", \
          "0.21766, 0.35972, 0.47732, 0.61074", \
          "0.26113, 0.38266, 0.48745, 0.61561");
        }
        fall_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "0.20334, 0.36369, 0.48899, 0.62834", \
          "0.03134, 0.19062, 0.31483, 0.45420", \
          "-0.08725, 0.06894, 0.19099, 0.32891", \
          "-0.19266, -0.04109, 0.07647, 0.21403");
        }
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
        rise_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "-0.10830, -0.27731, -0.40901, -0.55630", \
          "0.06485, -0.10529, -0.23594, -0.38161", \
          "0.20825, 0.03753, -0.09615, -0.24335", \
          "0.36352, 0.19069, 0.05526, -0.09287");
        }
        fall_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "-0.13326, -0.30677, -0.44003, -0.58526", \
          "0.06207, -0.11154, -0.24714, -0.39125", \
          "0.23443, 0.05901, -0.07370, -0.22225", \
          "0.41673, 0.23847, 0.10574, -0.04375");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "0.25146, 0.40839, 0.53298, 0.67052", \
          "0.21875, 0.37073, 0.49305, 0.62770", \
          "0.22803, 0.36999, 0.48709, 0.62053", \
          "0.27932, 0.40057, 0.50478, 0.63252");
        }
        fall_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "0.20314, 0.36345, 0.48865, 0.62814", \
          "0.03265, 0.19187, 0.31611, 0.45543", \
          "-0.08380, 0.07181, 0.19438, 0.33208", \
          "-0.18833, -0.03469, 0.08294, 0.21858");
        }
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
        rise_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "-0.13841, -0.30957, -0.44351, -0.59565", \
          "0.04703, -0.12380, -0.25570, -0.40457", \
          "0.20689, 0.03475, -0.10003, -0.24985", \
          "0.37591, 0.20225, 0.06457, -0.08511");
        }
        fall_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "-0.14294, -0.31241, -0.44252, -0.58841", \
          "0.06237, -0.11187, -0.24591, -0.39146", \
          "0.25010, 0.07560, -0.05790, -0.20569", \
          "0.44899, 0.27056, 0.13613, -0.01133");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "0.25678, 0.41867, 0.54004, 0.68178", \
          "0.21249, 0.36404, 0.48585, 0.62208", \
          "0.21573, 0.36105, 0.47585, 0.60673", \
          "0.26299, 0.38340, 0.48933, 0.61449");
        }
        fall_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "0.20279, 0.36260, 0.48794, 0.62779", \
          "0.02708, 0.18491, 0.30981, 0.44899", \
          "-0.09711, 0.05826, 0.18108, 0.31863", \
          "-0.20435, -0.05384, 0.06466, 0.19916");
        }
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
        rise_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "-0.12844, -0.29715, -0.42859, -0.57716", \
          "0.06092, -0.10816, -0.24031, -0.38668", \
          "0.22082, 0.04875, -0.08366, -0.22901", \
          "0.38980, 0.21642, 0.08131, -0.06694");
        }
        fall_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "-0.13286, -0.30539, -0.43564, -0.58286", \
          "0.07204, -0.10259, -0.23617, -0.38327", \
          "0.26159, 0.08494, -0.04748, -0.19768", \
          "0.45783, 0.27994, 0.14521, -0.00209");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "0.26146, 0.42059, 0.54581, 0.68646", \
          "0.21223, 0.36381, 0.48570, 0.62205", \
          "0.21247, 0.35649, 0.47204, 0.60272", \
          "0.25098, 0.37437, 0.47951, 0.60578");
        }
        fall_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "0.21330, 0.37149, 0.49622, 0.63517", \
          "0.03097, 0.18810, 0.31152, 0.45020", \
          "-0.09983, 0.05606, 0.17878, 0.31506", \
          "-0.21369, -0.06087, 0.05196, 0.18478");
        }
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
        rise_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "-0.07600, -0.24703, -0.37938, -0.52851", \
          "0.11762, -0.05184, -0.18250, -0.33155", \
          "0.29734, 0.12486, -0.00732, -0.15660", \
          "0.48687, 0.31399, 0.17986, 0.03236");
        }
        fall_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "-0.06572, -0.24488, -0.38032, -0.52862", \
          "0.14317, -0.03349, -0.16866, -0.31478", \
          "0.35078, 0.17308, 0.04101, -0.10652", \
          "0.56695, 0.38878, 0.25537, 0.10753");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "0.25806, 0.41755, 0.54266, 0.68306", \
          "0.20140, 0.35446, 0.47714, 0.61177", \
          "0.20064, 0.34073, 0.45689, 0.58798", \
          "0.24555, 0.36016, 0.46396, 0.58918");
        }
        fall_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "0.18982, 0.34635, 0.47082, 0.61156", \
          "-0.01096, 0.14797, 0.26993, 0.40805", \
          "-0.16066, -0.01045, 0.10905, 0.24255", \
          "-0.29884, -0.15642, -0.05492, 0.03704");
        }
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
     * setup/hold: the worst over every sensitising minterm and previous output. */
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
        rise_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "0.07367, -0.09693, -0.22731, -0.37180", \
          "0.28444, 0.11057, -0.02130, -0.16702", \
          "0.48245, 0.31141, 0.17859, 0.02995", \
          "0.71102, 0.53623, 0.40399, 0.25455");
        }
        fall_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "-0.04737, -0.22686, -0.36352, -0.51367", \
          "0.16502, -0.01086, -0.14502, -0.29507", \
          "0.41816, 0.24032, 0.10890, -0.04020", \
          "0.68713, 0.50881, 0.37254, 0.22418");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "0.28001, 0.44385, 0.57168, 0.71751", \
          "0.28370, 0.44148, 0.56782, 0.70830", \
          "0.35950, 0.50662, 0.62854, 0.76733", \
          "0.52730, 0.63684, 0.75007, 0.88592");
        }
        fall_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "0.20438, 0.36821, 0.49604, 0.64187", \
          "0.03577, 0.19756, 0.32725, 0.46697", \
          "-0.04129, 0.11291, 0.23610, 0.37439", \
          "-0.07344, 0.06826, 0.17996, 0.30967");
        }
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
        rise_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "-0.11809, -0.29036, -0.42804, -0.58115", \
          "0.06182, -0.10845, -0.24534, -0.39902", \
          "0.21939, 0.04284, -0.09467, -0.24826", \
          "0.39166, 0.21083, 0.06940, -0.08873");
        }
        fall_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "-0.13943, -0.31061, -0.44535, -0.58943", \
          "0.06135, -0.11083, -0.24534, -0.39100", \
          "0.26213, 0.08369, -0.05119, -0.19793", \
          "0.47491, 0.29534, 0.15685, 0.01282");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "0.24931, 0.40880, 0.53459, 0.67798", \
          "0.23252, 0.38485, 0.50905, 0.64947", \
          "0.25118, 0.39443, 0.51354, 0.65519", \
          "0.32510, 0.44224, 0.55064, 0.68609");
        }
        fall_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "0.19188, 0.35404, 0.48119, 0.62232", \
          "0.01191, 0.17364, 0.29868, 0.43972", \
          "-0.12287, 0.03566, 0.15797, 0.29521", \
          "-0.23638, -0.08818, 0.02801, 0.14820");
        }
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
        rise_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "-0.12500, -0.29835, -0.43449, -0.59152", \
          "0.06734, -0.10347, -0.24058, -0.39569", \
          "0.23767, 0.06184, -0.07453, -0.23062", \
          "0.42200, 0.24298, 0.10322, -0.05618");
        }
        fall_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "-0.12007, -0.29616, -0.42919, -0.57675", \
          "0.09326, -0.08481, -0.21907, -0.36453", \
          "0.30658, 0.12785, -0.00502, -0.15373", \
          "0.53190, 0.35200, 0.21382, 0.06678");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "0.25767, 0.42150, 0.54751, 0.68912", \
          "0.21868, 0.37342, 0.49660, 0.64040", \
          "0.23092, 0.37590, 0.49343, 0.63443", \
          "0.29339, 0.41113, 0.51953, 0.65513");
        }
        fall_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "0.18753, 0.34768, 0.47458, 0.61565", \
          "-0.00450, 0.15814, 0.28222, 0.42265", \
          "-0.14646, 0.00604, 0.12960, 0.26305", \
          "-0.27641, -0.13006, -0.01571, 0.08465");
        }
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
        rise_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "-0.19204, -0.37600, -0.51319, -0.66494", \
          "0.03552, -0.15769, -0.40308, -0.56571", \
          "0.21085, 0.01630, -0.32045, -0.49710", \
          "0.40330, 0.21256, -0.23594, -0.42819");
        }
        fall_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "-0.16159, -0.33306, -0.46572, -0.60959", \
          "0.03919, -0.13185, -0.26486, -0.41276", \
          "0.23780, 0.05904, -0.07810, -0.22385", \
          "0.47074, 0.28565, 0.14592, -0.00150");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "0.26800, 0.43010, 0.55619, 0.70117", \
          "0.22077, 0.37546, 0.50194, 0.64190", \
          "0.22314, 0.37224, 0.48909, 0.62956", \
          "0.26800, 0.39550, 0.50708, 0.64338");
        }
        fall_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "0.20901, 0.36979, 0.49703, 0.63827", \
          "0.02540, 0.18664, 0.31153, 0.45309", \
          "-0.11120, 0.04503, 0.16768, 0.30491", \
          "-0.23357, -0.08450, 0.03057, 0.15964");
        }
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
        rise_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "-0.00419, -0.17857, -0.31429, -0.46857", \
          "0.18698, 0.00914, -0.12920, -0.28554", \
          "0.35105, 0.16791, 0.03138, -0.12432", \
          "0.52883, 0.34710, 0.20663, 0.05053");
        }
        fall_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "0.03210, -0.14287, -0.27643, -0.41511", \
          "0.21854, 0.04333, -0.09063, -0.23221", \
          "0.38955, 0.21079, 0.08087, -0.06131", \
          "0.57342, 0.39875, 0.26420, 0.12159");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "0.25640, 0.41689, 0.54377, 0.68425", \
          "0.21145, 0.36934, 0.49181, 0.63543", \
          "0.21440, 0.36174, 0.47983, 0.62162", \
          "0.25640, 0.38192, 0.49320, 0.62855");
        }
        fall_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "0.16509, 0.32677, 0.45163, 0.58831", \
          "-0.03596, 0.12366, 0.24582, 0.37936", \
          "-0.23052, -0.08284, 0.03533, 0.16549", \
          "-0.43205, -0.28386, -0.16741, -0.03991");
        }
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
