/* scint-vote library, corner slow: written by flow/liberty/write_lib.py from ngspice runs of
 * flow/liberty/char.py on the netlists named per cell below; do not edit. */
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
    /* characterised on sim.spice at mos_ss */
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
        rise_power (scalar) { values ("0.07445"); }
        fall_power (scalar) { values ("0.10203"); }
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
          "0.74552, 0.86237, 0.93099, 1.04291, 1.22953, 1.54017, 2.05781", \
          "0.78118, 0.89805, 0.96667, 1.07858, 1.26520, 1.57584, 2.09349", \
          "0.81317, 0.92999, 0.99864, 1.11054, 1.29717, 1.60781, 2.12548", \
          "0.86302, 0.97985, 1.04849, 1.16040, 1.34702, 1.65766, 2.17529", \
          "0.93494, 1.05181, 1.12043, 1.23234, 1.41895, 1.72960, 2.24716", \
          "1.03623, 1.15303, 1.22167, 1.33357, 1.52019, 1.83083, 2.34840", \
          "1.17894, 1.29577, 1.36440, 1.47629, 1.66293, 1.97359, 2.49117");
        }

        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.04577, 0.17140, 0.26456, 0.42214, 0.68835, 1.13308, 1.87403", \
          "0.04575, 0.17139, 0.26455, 0.42215, 0.68835, 1.13308, 1.87403", \
          "0.04573, 0.17140, 0.26459, 0.42214, 0.68836, 1.13309, 1.87403", \
          "0.04573, 0.17140, 0.26458, 0.42213, 0.68836, 1.13308, 1.87403", \
          "0.04574, 0.17139, 0.26454, 0.42215, 0.68835, 1.13290, 1.87488", \
          "0.04517, 0.17132, 0.26460, 0.42217, 0.68836, 1.13294, 1.87404", \
          "0.04573, 0.17140, 0.26455, 0.42198, 0.68827, 1.13292, 1.87406");
        }

        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.59458, 0.70378, 0.76413, 0.85896, 1.01715, 1.27898, 1.64000", \
          "0.63028, 0.73949, 0.79984, 0.89466, 1.05285, 1.31469, 1.67571", \
          "0.66234, 0.77152, 0.83187, 0.92670, 1.08488, 1.34672, 1.70774", \
          "0.71233, 0.82151, 0.88187, 0.97669, 1.13488, 1.39709, 1.76728", \
          "0.78482, 0.89403, 0.95439, 1.04921, 1.20741, 1.47101, 1.89247", \
          "0.88651, 0.99571, 1.05606, 1.15090, 1.30909, 1.57285, 2.01135", \
          "1.02997, 1.13918, 1.19954, 1.29436, 1.45256, 1.71632, 2.15601");
        }

        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.03733, 0.14716, 0.21753, 0.33772, 0.54694, 0.90094, 1.49077", \
          "0.03739, 0.14715, 0.21752, 0.33772, 0.54694, 0.90094, 1.49077", \
          "0.03696, 0.14720, 0.21755, 0.33773, 0.54692, 0.90094, 1.49077", \
          "0.03710, 0.14719, 0.21754, 0.33773, 0.54693, 0.90095, 1.49083", \
          "0.03742, 0.14713, 0.21751, 0.33774, 0.54694, 0.90093, 1.49166", \
          "0.03733, 0.14711, 0.21749, 0.33775, 0.54693, 0.90094, 1.49166", \
          "0.03739, 0.14716, 0.21753, 0.33767, 0.54685, 0.90089, 1.49164");
        }

      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.07315, 0.07351, 0.07359, 0.07364, 0.07366, 0.07263, 0.04729", \
          "0.07261, 0.07297, 0.07305, 0.07310, 0.07311, 0.07184, 0.04331", \
          "0.07171, 0.07206, 0.07214, 0.07219, 0.07221, 0.07063, 0.03873", \
          "0.07017, 0.07053, 0.07061, 0.07066, 0.07067, 0.06878, 0.03379", \
          "0.07115, 0.07150, 0.07158, 0.07164, 0.07166, 0.07126, 0.05621", \
          "0.07280, 0.07317, 0.07325, 0.07330, 0.07333, 0.07332, 0.07099", \
          "0.06802, 0.06838, 0.06846, 0.06851, 0.06853, 0.06854, 0.06850");
        }

        fall_power (power_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.01267, 0.01305, 0.01311, 0.01315, 0.01319, 0.01392, 0.02599", \
          "0.01268, 0.01306, 0.01312, 0.01316, 0.01320, 0.01418, 0.02944", \
          "0.01269, 0.01307, 0.01313, 0.01317, 0.01321, 0.01449, 0.03312", \
          "0.01271, 0.01309, 0.01315, 0.01320, 0.01324, 0.01489, 0.03814", \
          "0.01269, 0.01307, 0.01313, 0.01317, 0.01320, 0.01360, 0.02558", \
          "0.01276, 0.01314, 0.01320, 0.01324, 0.01327, 0.01330, 0.01544", \
          "0.01280, 0.01318, 0.01325, 0.01329, 0.01332, 0.01333, 0.01339");
        }

      }
    }
  }
  cell (scv_tlff5_seed4_1) {
    /* characterised on sim.spice at mos_ss */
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
        rise_power (scalar) { values ("0.08182"); }
        fall_power (scalar) { values ("0.12532"); }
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
          "0.76907, 0.88613, 0.95477, 1.06668, 1.25331, 1.56397, 2.08159", \
          "0.80480, 0.92184, 0.99048, 1.10239, 1.28902, 1.59968, 2.11729", \
          "0.83704, 0.95411, 1.02275, 1.13466, 1.32129, 1.63195, 2.14954", \
          "0.88794, 1.00500, 1.07364, 1.18555, 1.37218, 1.68284, 2.20045", \
          "0.96131, 1.07833, 1.14698, 1.25889, 1.44553, 1.75619, 2.27377", \
          "1.06422, 1.18133, 1.24997, 1.36189, 1.54851, 1.85917, 2.37677", \
          "1.20952, 1.32656, 1.39520, 1.50709, 1.69374, 2.00442, 2.52202");
        }

        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.04586, 0.17139, 0.26464, 0.42218, 0.68835, 1.13249, 1.87355", \
          "0.04596, 0.17140, 0.26464, 0.42218, 0.68836, 1.13249, 1.87355", \
          "0.04579, 0.17145, 0.26462, 0.42217, 0.68834, 1.13248, 1.87354", \
          "0.04584, 0.17139, 0.26464, 0.42218, 0.68835, 1.13264, 1.87354", \
          "0.04598, 0.17149, 0.26464, 0.42216, 0.68836, 1.13289, 1.87409", \
          "0.04554, 0.17146, 0.26461, 0.42217, 0.68834, 1.13292, 1.87403", \
          "0.04587, 0.17151, 0.26463, 0.42198, 0.68826, 1.13292, 1.87405");
        }

        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.59830, 0.70638, 0.76735, 0.86241, 1.02057, 1.28231, 1.64142", \
          "0.63402, 0.74210, 0.80307, 0.89813, 1.05629, 1.31802, 1.67714", \
          "0.66628, 0.77437, 0.83534, 0.93039, 1.08856, 1.35029, 1.70941", \
          "0.71721, 0.82529, 0.88626, 0.98132, 1.13948, 1.40160, 1.77008", \
          "0.79104, 0.89908, 0.96005, 1.05512, 1.21329, 1.47686, 1.89784", \
          "0.89471, 1.00274, 1.06370, 1.15877, 1.31694, 1.58068, 2.01913", \
          "1.04078, 1.14884, 1.20982, 1.30487, 1.46305, 1.72679, 2.16645");
        }

        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.03689, 0.14709, 0.21808, 0.33864, 0.54718, 0.90093, 1.49118", \
          "0.03676, 0.14711, 0.21809, 0.33864, 0.54717, 0.90093, 1.49118", \
          "0.03706, 0.14707, 0.21811, 0.33862, 0.54718, 0.90093, 1.49119", \
          "0.03691, 0.14708, 0.21809, 0.33864, 0.54718, 0.90094, 1.49124", \
          "0.03663, 0.14715, 0.21815, 0.33863, 0.54716, 0.90094, 1.49166", \
          "0.03662, 0.14697, 0.21810, 0.33862, 0.54718, 0.90094, 1.49164", \
          "0.03709, 0.14707, 0.21813, 0.33857, 0.54709, 0.90090, 1.49164");
        }

      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.08855, 0.08890, 0.08898, 0.08903, 0.08905, 0.08797, 0.06192", \
          "0.08724, 0.08759, 0.08767, 0.08772, 0.08774, 0.08639, 0.05708", \
          "0.08612, 0.08647, 0.08655, 0.08660, 0.08661, 0.08495, 0.05218", \
          "0.08409, 0.08444, 0.08452, 0.08457, 0.08458, 0.08259, 0.04660", \
          "0.08516, 0.08551, 0.08558, 0.08564, 0.08566, 0.08524, 0.06969", \
          "0.09347, 0.09382, 0.09390, 0.09395, 0.09398, 0.09398, 0.09156", \
          "0.08224, 0.08259, 0.08267, 0.08272, 0.08275, 0.08276, 0.08272");
        }

        fall_power (power_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.01451, 0.01489, 0.01495, 0.01499, 0.01502, 0.01579, 0.02825", \
          "0.01451, 0.01489, 0.01495, 0.01499, 0.01502, 0.01606, 0.03179", \
          "0.01452, 0.01490, 0.01496, 0.01500, 0.01503, 0.01638, 0.03557", \
          "0.01449, 0.01488, 0.01494, 0.01498, 0.01502, 0.01676, 0.04072", \
          "0.01455, 0.01493, 0.01499, 0.01503, 0.01505, 0.01548, 0.02787", \
          "0.01459, 0.01497, 0.01503, 0.01507, 0.01509, 0.01513, 0.01735", \
          "0.01465, 0.01504, 0.01509, 0.01513, 0.01516, 0.01518, 0.01523");
        }

      }
    }
  }
}
