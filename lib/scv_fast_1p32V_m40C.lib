/* scint-vote library, corner fast: written by flow/liberty/write_lib.py from ngspice runs of
 * flow/liberty/char.py on the netlists named per cell below, with how each kind of entry was chosen;
 * do not edit. */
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
    /* characterised by flow/liberty/char.py on build/post/scv_tlff5_maj3_1/robust/x/sim.spice (the extracted cell) at mos_ff, 1.32 V, -40 C.
     * CLK->Y: the slowest switching case at every point (survey of every on-set minterm after Y = 0 and off-set minterm after Y = 1; candidates rise 01101, 10110, 11100, fall 01000, 10010, 10100, 11000);
     * setup/hold: the worst over every sensitising minterm and previous output. */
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
        rise_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "-0.05705, -0.15038, -0.22171, -0.30705", \
          "0.04641, -0.05140, -0.18797, -0.27937", \
          "0.11386, 0.01521, -0.15797, -0.25968", \
          "0.18732, 0.08389, -0.13135, -0.24800");
        }
        fall_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "-0.05937, -0.15279, -0.21821, -0.28863", \
          "0.06067, -0.03664, -0.10195, -0.17326", \
          "0.14071, 0.04251, -0.02370, -0.09590", \
          "0.22276, 0.12279, 0.05456, -0.01454");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "0.10273, 0.18969, 0.25315, 0.32460", \
          "0.09285, 0.17310, 0.23383, 0.30846", \
          "0.10623, 0.17892, 0.23860, 0.31396", \
          "0.14185, 0.20156, 0.25733, 0.33586");
        }
        fall_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "0.07937, 0.16933, 0.23129, 0.30125", \
          "-0.00909, 0.07672, 0.14084, 0.20647", \
          "-0.05473, 0.03210, 0.08540, 0.13269", \
          "-0.08947, -0.01001, 0.01245, 0.05741");
        }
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
        rise_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "-0.04640, -0.14155, -0.21085, -0.29104", \
          "0.05098, -0.04526, -0.11550, -0.27324", \
          "0.11436, 0.01777, -0.05663, -0.25444", \
          "0.18574, 0.08498, 0.00849, -0.24514");
        }
        fall_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "-0.05625, -0.15086, -0.21499, -0.28750", \
          "0.05951, -0.03415, -0.10381, -0.17347", \
          "0.13527, 0.03903, -0.02521, -0.09745", \
          "0.21903, 0.11776, 0.05140, -0.01742");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "0.09921, 0.18667, 0.24913, 0.32109", \
          "0.09301, 0.17497, 0.23800, 0.31063", \
          "0.11247, 0.18495, 0.24467, 0.31962", \
          "0.15453, 0.21227, 0.26799, 0.34576");
        }
        fall_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "0.07937, 0.16933, 0.23129, 0.30125", \
          "-0.00829, 0.07799, 0.13845, 0.20749", \
          "-0.05307, 0.03066, 0.08570, 0.13487", \
          "-0.08527, -0.00841, 0.01590, 0.06048");
        }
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
        rise_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "-0.06223, -0.16059, -0.23333, -0.30988", \
          "0.04411, -0.05496, -0.18603, -0.27558", \
          "0.11445, 0.01086, -0.15478, -0.25432", \
          "0.19079, 0.08335, -0.12690, -0.24154");
        }
        fall_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "-0.05937, -0.15346, -0.21844, -0.29063", \
          "0.06482, -0.03096, -0.09873, -0.16851", \
          "0.14902, 0.05055, -0.01592, -0.08639", \
          "0.23521, 0.13528, 0.06689, -0.00227");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "0.10367, 0.19175, 0.25359, 0.32555", \
          "0.09253, 0.17372, 0.23492, 0.30838", \
          "0.10810, 0.17989, 0.23868, 0.31455", \
          "0.14671, 0.20311, 0.26065, 0.33991");
        }
        fall_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "0.07937, 0.16733, 0.23129, 0.30125", \
          "-0.01265, 0.07453, 0.13422, 0.20322", \
          "-0.05949, 0.02373, 0.08005, 0.12836", \
          "-0.09456, -0.01763, 0.00442, 0.04791");
        }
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
        rise_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "-0.05717, -0.15303, -0.22171, -0.30414", \
          "0.05209, -0.04451, -0.18079, -0.27020", \
          "0.12135, 0.02360, -0.14729, -0.24825", \
          "0.19861, 0.09573, -0.11751, -0.23231");
        }
        fall_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "-0.05625, -0.15043, -0.21577, -0.28750", \
          "0.06776, -0.02809, -0.09393, -0.16555", \
          "0.15327, 0.05316, -0.01345, -0.08406", \
          "0.23778, 0.13703, 0.06903, -0.00034");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "0.10437, 0.19408, 0.25637, 0.32937", \
          "0.09150, 0.17396, 0.23482, 0.30702", \
          "0.10483, 0.17803, 0.23770, 0.31268", \
          "0.14040, 0.20057, 0.25642, 0.33431");
        }
        fall_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "0.08250, 0.17046, 0.23442, 0.30438", \
          "-0.01476, 0.07214, 0.13054, 0.19369", \
          "-0.06326, 0.01582, 0.05886, 0.11190", \
          "-0.10009, -0.05548, -0.01692, 0.03666");
        }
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
        rise_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "-0.03737, -0.13202, -0.20086, -0.28081", \
          "0.08099, -0.01436, -0.08397, -0.26447", \
          "0.16136, 0.06446, -0.14206, -0.24063", \
          "0.24572, 0.14571, -0.11231, -0.22833");
        }
        fall_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "-0.03092, -0.12905, -0.19517, -0.26530", \
          "0.10105, 0.00828, -0.05785, -0.12873", \
          "0.19322, 0.09360, 0.02747, -0.03865", \
          "0.28505, 0.18411, 0.12080, 0.05067");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "0.10324, 0.19358, 0.25524, 0.32824", \
          "0.08528, 0.16594, 0.22712, 0.30406", \
          "0.10083, 0.16981, 0.22840, 0.30435", \
          "0.13702, 0.19085, 0.24738, 0.32853");
        }
        fall_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "0.07224, 0.15916, 0.22208, 0.29099", \
          "-0.04194, 0.04170, 0.09514, 0.15739", \
          "-0.12788, -0.04976, 0.00421, 0.06618", \
          "-0.20372, -0.12922, -0.07472, -0.01622");
        }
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
        when : "!Y";
        rise_power (passive_power_template_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.12281, 0.12232, 0.12336, 0.12472, 0.12818, 0.13619, 0.15306");
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.14931, 0.14951, 0.14997, 0.15144, 0.15520, 0.16328, 0.18010");
        }
      }
      internal_power () {
        when : "Y";
        rise_power (passive_power_template_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.12578, 0.12547, 0.12576, 0.12735, 0.13091, 0.13864, 0.15473");
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.15110, 0.15129, 0.15181, 0.15338, 0.15718, 0.16510, 0.18189");
        }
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
          "0.33917, 0.38878, 0.41692, 0.46235, 0.53795, 0.66377, 0.87330", \
          "0.36686, 0.41630, 0.44441, 0.48989, 0.56546, 0.69129, 0.90090", \
          "0.38139, 0.43083, 0.45894, 0.50442, 0.57999, 0.70582, 0.91540", \
          "0.40530, 0.45498, 0.48308, 0.52851, 0.60411, 0.72990, 0.93950", \
          "0.44248, 0.49192, 0.52003, 0.56550, 0.64108, 0.76690, 0.97650", \
          "0.49316, 0.54259, 0.57074, 0.61620, 0.69178, 0.81760, 1.02720", \
          "0.56367, 0.61331, 0.64144, 0.68687, 0.76250, 0.88830, 1.09790");
        }

        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.02130, 0.07230, 0.11040, 0.17522, 0.28530, 0.46947, 0.77690", \
          "0.02070, 0.07230, 0.11040, 0.17524, 0.28524, 0.46950, 0.77690", \
          "0.02060, 0.07230, 0.11040, 0.17524, 0.28525, 0.46955, 0.77690", \
          "0.02124, 0.07233, 0.11043, 0.17520, 0.28530, 0.46950, 0.77690", \
          "0.02060, 0.07220, 0.11038, 0.17523, 0.28530, 0.46950, 0.77690", \
          "0.02080, 0.07230, 0.11030, 0.17524, 0.28524, 0.46950, 0.77680", \
          "0.02130, 0.07240, 0.11040, 0.17521, 0.28530, 0.46960, 0.77690");
        }

        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.27390, 0.31870, 0.34320, 0.38120, 0.44440, 0.54960, 0.72500", \
          "0.30110, 0.34600, 0.37050, 0.40860, 0.47180, 0.57700, 0.75240", \
          "0.31850, 0.36340, 0.38790, 0.42600, 0.48920, 0.59440, 0.76980", \
          "0.34240, 0.38710, 0.41170, 0.44970, 0.51290, 0.61810, 0.79350", \
          "0.37890, 0.42390, 0.44840, 0.48650, 0.54960, 0.65490, 0.83020", \
          "0.43130, 0.47620, 0.50070, 0.53880, 0.60200, 0.70720, 0.88260", \
          "0.50670, 0.55140, 0.57590, 0.61400, 0.67750, 0.78250, 0.95780");
        }

        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.01780, 0.06110, 0.09010, 0.13980, 0.22580, 0.37180, 0.61590", \
          "0.01820, 0.06120, 0.09030, 0.13970, 0.22590, 0.37190, 0.61590", \
          "0.01760, 0.06140, 0.09040, 0.13980, 0.22590, 0.37190, 0.61590", \
          "0.01760, 0.06110, 0.09010, 0.13990, 0.22590, 0.37180, 0.61590", \
          "0.01770, 0.06130, 0.09030, 0.13990, 0.22590, 0.37180, 0.61590", \
          "0.01770, 0.06140, 0.09030, 0.13980, 0.22590, 0.37190, 0.61600", \
          "0.01730, 0.06130, 0.09020, 0.13980, 0.22600, 0.37200, 0.61600");
        }

      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.02517, 0.02553, 0.02562, 0.02575, 0.02584, 0.02586, 0.02588", \
          "0.02506, 0.02549, 0.02560, 0.02570, 0.02576, 0.02579, 0.02580", \
          "0.02531, 0.02564, 0.02575, 0.02585, 0.02593, 0.02596, 0.02597", \
          "0.02522, 0.02571, 0.02584, 0.02593, 0.02598, 0.02601, 0.02602", \
          "0.02520, 0.02563, 0.02574, 0.02584, 0.02589, 0.02592, 0.02593", \
          "0.02523, 0.02567, 0.02579, 0.02588, 0.02593, 0.02597, 0.02599", \
          "0.02540, 0.02587, 0.02599, 0.02600, 0.02605, 0.02616, 0.02618");
        }

        fall_power (power_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.02472, 0.02521, 0.02526, 0.02542, 0.02556, 0.02561, 0.02564", \
          "0.02469, 0.02525, 0.02535, 0.02546, 0.02556, 0.02560, 0.02562", \
          "0.02484, 0.02516, 0.02525, 0.02538, 0.02548, 0.02553, 0.02554", \
          "0.02470, 0.02527, 0.02541, 0.02549, 0.02555, 0.02560, 0.02564", \
          "0.02470, 0.02524, 0.02536, 0.02545, 0.02552, 0.02557, 0.02561", \
          "0.02461, 0.02514, 0.02526, 0.02536, 0.02543, 0.02548, 0.02551", \
          "0.02448, 0.02499, 0.02511, 0.02520, 0.02527, 0.02532, 0.02536");
        }

      }
    }
  }
  cell (scv_tlff5_seed4_1) {
    /* characterised by flow/liberty/char.py on build/post/scv_tlff5_seed4_1/robust/x/sim.spice (the extracted cell) at mos_ff, 1.32 V, -40 C.
     * CLK->Y: the slowest switching case at every point (survey of every on-set minterm after Y = 0 and off-set minterm after Y = 1; candidates rise 10100, 11000, fall 00100, 10000);
     * setup/hold: the worst over every sensitising minterm and previous output. */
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
        rise_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "0.03334, -0.06078, -0.12691, -0.20103", \
          "0.16835, 0.07249, 0.00863, -0.07123", \
          "0.27189, 0.17627, 0.10617, 0.03057", \
          "0.39037, 0.29104, 0.21924, 0.14037");
        }
        fall_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "-0.01598, -0.11434, -0.18097, -0.25704", \
          "0.13568, 0.03952, -0.02752, -0.10057", \
          "0.25303, 0.15252, 0.08564, 0.01190", \
          "0.38768, 0.28268, 0.21280, 0.14037");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "0.11375, 0.20483, 0.26992, 0.34500", \
          "0.14187, 0.22771, 0.28871, 0.36221", \
          "0.21929, 0.29171, 0.35142, 0.42386", \
          "0.36563, 0.41146, 0.46651, 0.53312");
        }
        fall_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "0.08250, 0.17254, 0.23658, 0.31062", \
          "-0.00385, 0.08502, 0.14589, 0.21476", \
          "-0.01819, 0.06608, 0.11956, 0.18227", \
          "0.00346, 0.07198, 0.11650, 0.16702");
        }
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
        rise_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "-0.04352, -0.14035, -0.20918, -0.29352", \
          "0.06244, -0.03456, -0.10683, -0.19307", \
          "0.13440, 0.03787, -0.03604, -0.25791", \
          "0.21436, 0.11388, 0.03738, -0.25510");
        }
        fall_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "-0.06250, -0.15658, -0.22267, -0.29375", \
          "0.06083, -0.04047, -0.10578, -0.17308", \
          "0.14617, 0.04684, -0.01889, -0.08642", \
          "0.23550, 0.13254, 0.06622, 0.00225");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "0.08832, 0.17132, 0.23410, 0.31332", \
          "0.08579, 0.16306, 0.22942, 0.31092", \
          "0.09426, 0.16312, 0.22769, 0.32038", \
          "0.12365, 0.17926, 0.24508, 0.34665");
        }
        fall_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "0.07937, 0.16733, 0.23129, 0.30125", \
          "-0.01700, 0.07163, 0.13112, 0.19184", \
          "-0.06376, 0.02192, 0.07694, 0.11196", \
          "-0.09833, -0.01619, 0.03333, 0.02932");
        }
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
        rise_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "-0.04611, -0.14257, -0.21667, -0.30549", \
          "0.06995, -0.03046, -0.10067, -0.27258", \
          "0.14602, 0.04772, -0.02735, -0.25675", \
          "0.23009, 0.12693, 0.04989, -0.24738");
        }
        fall_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "-0.05625, -0.15224, -0.21842, -0.28750", \
          "0.07719, -0.02389, -0.08897, -0.15606", \
          "0.16909, 0.06756, 0.00447, -0.06461", \
          "0.26008, 0.15681, 0.09295, 0.02883");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "0.09960, 0.18460, 0.24915, 0.32460", \
          "0.07875, 0.15848, 0.22313, 0.30702", \
          "0.08430, 0.15637, 0.22030, 0.31098", \
          "0.10982, 0.16578, 0.23162, 0.33282");
        }
        fall_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "0.07477, 0.16577, 0.22877, 0.29977", \
          "-0.02631, 0.06180, 0.12134, 0.17689", \
          "-0.07632, 0.00784, 0.05192, 0.08801", \
          "-0.11875, -0.03562, -0.03350, 0.00312");
        }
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
        rise_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "-0.06829, -0.17384, -0.24512, -0.32454", \
          "0.05584, -0.04894, -0.19383, -0.28833", \
          "0.13997, 0.03392, -0.16196, -0.27146", \
          "0.22610, 0.11765, -0.13248, -0.26725");
        }
        fall_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "-0.06935, -0.16343, -0.22951, -0.30060", \
          "0.04974, -0.05157, -0.11687, -0.18561", \
          "0.14215, 0.03699, -0.02823, -0.09176", \
          "0.23991, 0.13470, 0.07100, 0.00666");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "0.10281, 0.19272, 0.25864, 0.33356", \
          "0.08366, 0.16444, 0.22936, 0.31100", \
          "0.08720, 0.16164, 0.22587, 0.31203", \
          "0.10818, 0.17205, 0.23597, 0.33187");
        }
        fall_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "0.08562, 0.17358, 0.23754, 0.30750", \
          "-0.01253, 0.07584, 0.13762, 0.20141", \
          "-0.06059, 0.02409, 0.08170, 0.12532", \
          "-0.09910, -0.01905, 0.02313, 0.03123");
        }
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
        rise_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "-0.00000, -0.09942, -0.16883, -0.25625", \
          "0.11020, 0.01279, -0.05663, -0.14205", \
          "0.18841, 0.09099, 0.01758, -0.06584", \
          "0.27061, 0.17170, 0.09978, 0.01436");
        }
        fall_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "-0.00499, -0.10852, -0.17032, -0.23270", \
          "0.10980, 0.01032, -0.05317, -0.11666", \
          "0.18860, 0.08953, 0.02645, -0.03862", \
          "0.26740, 0.17045, 0.10608, 0.04342");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "0.09447, 0.13868, 0.20359, 0.28058", \
          "0.07932, 0.16199, 0.22694, 0.30532", \
          "0.08157, 0.15529, 0.22076, 0.30814", \
          "0.10220, 0.16480, 0.22867, 0.32479");
        }
        fall_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "0.06375, 0.15397, 0.21451, 0.26842", \
          "-0.06728, 0.02010, 0.07670, 0.13516", \
          "-0.14861, -0.06377, -0.00494, 0.05389", \
          "-0.22178, -0.13792, -0.08351, -0.02337");
        }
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
        when : "!Y";
        rise_power (passive_power_template_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.13211, 0.13222, 0.13191, 0.13427, 0.13798, 0.14613, 0.16329");
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.18014, 0.18011, 0.18066, 0.18209, 0.18580, 0.19392, 0.21057");
        }
      }
      internal_power () {
        when : "Y";
        rise_power (passive_power_template_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.13469, 0.13520, 0.13509, 0.13661, 0.14067, 0.14809, 0.16370");
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.18571, 0.18593, 0.18637, 0.18809, 0.19177, 0.19968, 0.21653");
        }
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
          "0.35460, 0.40430, 0.43240, 0.47790, 0.55350, 0.67930, 0.88890", \
          "0.38360, 0.43330, 0.46140, 0.50690, 0.58250, 0.70830, 0.91790", \
          "0.40100, 0.45050, 0.47860, 0.52410, 0.59970, 0.72550, 0.93510", \
          "0.42330, 0.47290, 0.50100, 0.54650, 0.62210, 0.74790, 0.95750", \
          "0.46140, 0.51090, 0.53910, 0.58460, 0.66010, 0.78600, 0.99560", \
          "0.51120, 0.56090, 0.58900, 0.63450, 0.71000, 0.83590, 1.04550", \
          "0.58060, 0.63040, 0.65850, 0.70390, 0.77960, 0.90540, 1.11490");
        }

        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.02130, 0.07232, 0.11050, 0.17523, 0.28523, 0.46950, 0.77690", \
          "0.02078, 0.07236, 0.11040, 0.17522, 0.28520, 0.46952, 0.77680", \
          "0.02020, 0.07214, 0.11040, 0.17530, 0.28525, 0.46950, 0.77690", \
          "0.02130, 0.07230, 0.11050, 0.17524, 0.28523, 0.46950, 0.77690", \
          "0.01980, 0.07230, 0.11040, 0.17526, 0.28530, 0.46940, 0.77690", \
          "0.02053, 0.07232, 0.11036, 0.17524, 0.28530, 0.46940, 0.77690", \
          "0.02140, 0.07240, 0.11050, 0.17521, 0.28530, 0.46950, 0.77690");
        }

        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.28280, 0.32710, 0.35180, 0.39000, 0.45320, 0.55840, 0.73380", \
          "0.30950, 0.35390, 0.37860, 0.41690, 0.48000, 0.58520, 0.76060", \
          "0.32630, 0.37080, 0.39560, 0.43380, 0.49700, 0.60220, 0.77760", \
          "0.35240, 0.39670, 0.42140, 0.45960, 0.52280, 0.62800, 0.80340", \
          "0.38810, 0.43260, 0.45730, 0.49560, 0.55870, 0.66400, 0.83930", \
          "0.44200, 0.48640, 0.51110, 0.54940, 0.61250, 0.71780, 0.89310", \
          "0.52020, 0.56470, 0.58940, 0.62770, 0.69090, 0.79610, 0.97140");
        }

        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.01710, 0.06120, 0.09040, 0.14030, 0.22600, 0.37190, 0.61590", \
          "0.01780, 0.06100, 0.09040, 0.14020, 0.22600, 0.37180, 0.61590", \
          "0.01780, 0.06120, 0.09060, 0.14010, 0.22600, 0.37190, 0.61590", \
          "0.01730, 0.06110, 0.09040, 0.14020, 0.22600, 0.37180, 0.61590", \
          "0.01760, 0.06120, 0.09060, 0.14020, 0.22610, 0.37180, 0.61590", \
          "0.01700, 0.06130, 0.09050, 0.14020, 0.22610, 0.37180, 0.61590", \
          "0.01810, 0.06110, 0.09050, 0.14020, 0.22600, 0.37200, 0.61600");
        }

      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.02586, 0.02636, 0.02650, 0.02657, 0.02686, 0.02665, 0.02667", \
          "0.02577, 0.02622, 0.02637, 0.02644, 0.02647, 0.02651, 0.02653", \
          "0.02582, 0.02625, 0.02650, 0.02646, 0.02652, 0.02656, 0.02658", \
          "0.02606, 0.02643, 0.02657, 0.02666, 0.02671, 0.02674, 0.02677", \
          "0.02592, 0.02639, 0.02626, 0.02660, 0.02666, 0.02669, 0.02671", \
          "0.02609, 0.02655, 0.02667, 0.02677, 0.02682, 0.02685, 0.02688", \
          "0.02644, 0.02686, 0.02698, 0.02707, 0.02713, 0.02716, 0.02718");
        }

        fall_power (power_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.02556, 0.02601, 0.02617, 0.02622, 0.02629, 0.02630, 0.02634", \
          "0.02557, 0.02607, 0.02623, 0.02628, 0.02629, 0.02634, 0.02638", \
          "0.02551, 0.02601, 0.02611, 0.02624, 0.02631, 0.02635, 0.02639", \
          "0.02547, 0.02599, 0.02610, 0.02620, 0.02627, 0.02632, 0.02635", \
          "0.02552, 0.02597, 0.02609, 0.02618, 0.02625, 0.02629, 0.02633", \
          "0.02546, 0.02588, 0.02600, 0.02610, 0.02617, 0.02621, 0.02625", \
          "0.02520, 0.02566, 0.02578, 0.02588, 0.02596, 0.02601, 0.02604");
        }

      }
    }
  }
}
