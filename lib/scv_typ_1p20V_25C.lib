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
    /* characterised on sim.spice at mos_tt */
    area : 293.9328;
    cell_leakage_power : 1592.626;
    leakage_power () {
      value : 1504.723;
      when : "!CLK&!Y";
    }
    leakage_power () {
      value : 1377.553;
      when : "!CLK&Y";
    }
    leakage_power () {
      value : 1825.307;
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
          "-0.08165, -0.20753, -0.30274, -0.40489", \
          "0.05889, -0.07007, -0.15902, -0.26598", \
          "0.16343, 0.03127, -0.06290, -0.16706", \
          "0.26797, 0.13536, 0.04122, -0.06615");
        }
        fall_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "-0.08904, -0.21995, -0.30920, -0.41027", \
          "0.07266, -0.05782, -0.15294, -0.25479", \
          "0.19036, 0.05913, -0.03341, -0.13730", \
          "0.31807, 0.18215, 0.08748, -0.01582");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "0.15929, 0.28041, 0.36572, 0.46264", \
          "0.13180, 0.24396, 0.32929, 0.42453", \
          "0.13894, 0.24385, 0.32177, 0.41577", \
          "0.17660, 0.26373, 0.33419, 0.42498");
        }
        fall_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "0.12524, 0.24732, 0.33341, 0.43149", \
          "-0.00290, 0.11700, 0.20397, 0.29988", \
          "-0.07803, 0.04268, 0.12638, 0.22143", \
          "-0.13919, -0.02364, 0.05592, 0.14747");
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (passive_power_template_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.01125, 0.01076, 0.01078, 0.01102, 0.01191, 0.01416, 0.01929");
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.01403, 0.01367, 0.01368, 0.01399, 0.01493, 0.01720, 0.02237");
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (passive_power_template_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.01166, 0.01112, 0.01111, 0.01137, 0.01225, 0.01447, 0.01959");
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.01445, 0.01402, 0.01403, 0.01433, 0.01525, 0.01752, 0.02268");
        }
      }
    }
    pin (B) {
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
          "-0.07036, -0.19743, -0.28719, -0.39336", \
          "0.06650, -0.06240, -0.15358, -0.25819", \
          "0.16335, 0.03523, -0.05690, -0.16152", \
          "0.26821, 0.13607, 0.04150, -0.06586");
        }
        fall_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "-0.08326, -0.21810, -0.30793, -0.40826", \
          "0.07138, -0.06126, -0.15380, -0.25339", \
          "0.18802, 0.05578, -0.03767, -0.13702", \
          "0.31467, 0.17644, 0.08246, -0.02164");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "0.15524, 0.27647, 0.36169, 0.45724", \
          "0.13650, 0.25188, 0.33145, 0.43127", \
          "0.14885, 0.25324, 0.33137, 0.42621", \
          "0.19336, 0.27845, 0.35038, 0.44089");
        }
        fall_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "0.12632, 0.24683, 0.33335, 0.43386", \
          "-0.00089, 0.11894, 0.20493, 0.30068", \
          "-0.07505, 0.04506, 0.12846, 0.22077", \
          "-0.13531, -0.02083, 0.05965, 0.14812");
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (passive_power_template_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.01103, 0.01054, 0.01058, 0.01084, 0.01173, 0.01399, 0.01912");
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.01458, 0.01419, 0.01421, 0.01451, 0.01545, 0.01772, 0.02289");
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (passive_power_template_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.01137, 0.01081, 0.01081, 0.01108, 0.01196, 0.01420, 0.01931");
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.01507, 0.01464, 0.01465, 0.01495, 0.01588, 0.01815, 0.02331");
        }
      }
    }
    pin (C) {
      direction : input;
      capacitance : 0.00453;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "-0.08970, -0.22032, -0.31365, -0.42202", \
          "0.05711, -0.07335, -0.16582, -0.27309", \
          "0.16393, 0.03177, -0.06240, -0.17179", \
          "0.27875, 0.14426, 0.04703, -0.06883");
        }
        fall_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "-0.09127, -0.21960, -0.31194, -0.41027", \
          "0.07672, -0.05516, -0.14816, -0.24892", \
          "0.20470, 0.07019, -0.02215, -0.12557", \
          "0.33469, 0.19923, 0.10475, 0.00178");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "0.16101, 0.28031, 0.36904, 0.46406", \
          "0.13381, 0.24464, 0.32979, 0.42472", \
          "0.14130, 0.24586, 0.32310, 0.41983", \
          "0.18015, 0.26828, 0.33952, 0.43121");
        }
        fall_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "0.12717, 0.24700, 0.33282, 0.43265", \
          "-0.00803, 0.11522, 0.19919, 0.29606", \
          "-0.08209, 0.03345, 0.11813, 0.21117", \
          "-0.14642, -0.03432, 0.04577, 0.13587");
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (passive_power_template_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.01303, 0.01259, 0.01260, 0.01285, 0.01372, 0.01593, 0.02101");
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.01341, 0.01298, 0.01297, 0.01326, 0.01415, 0.01640, 0.02152");
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (passive_power_template_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.01386, 0.01332, 0.01328, 0.01353, 0.01438, 0.01658, 0.02163");
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.01344, 0.01300, 0.01300, 0.01330, 0.01417, 0.01641, 0.02152");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.00438;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "-0.08272, -0.20903, -0.30140, -0.40765", \
          "0.06610, -0.06308, -0.15426, -0.26012", \
          "0.17642, 0.04287, -0.04918, -0.15373", \
          "0.28573, 0.15450, 0.05990, -0.04702");
        }
        fall_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "-0.08522, -0.21497, -0.30582, -0.40712", \
          "0.08356, -0.04935, -0.14241, -0.24519", \
          "0.21234, 0.07606, -0.01672, -0.11925", \
          "0.34312, 0.20679, 0.10882, 0.00668");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "0.16375, 0.28507, 0.37019, 0.47041", \
          "0.13091, 0.24396, 0.32923, 0.42643", \
          "0.13723, 0.24238, 0.32011, 0.41409", \
          "0.17323, 0.26139, 0.33169, 0.42292");
        }
        fall_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "0.13137, 0.25318, 0.33900, 0.43682", \
          "-0.00862, 0.11102, 0.19667, 0.29431", \
          "-0.08863, 0.02886, 0.11033, 0.20173", \
          "-0.15661, -0.04672, 0.02399, 0.07529");
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (passive_power_template_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.01293, 0.01255, 0.01260, 0.01286, 0.01374, 0.01595, 0.02102");
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.01285, 0.01247, 0.01246, 0.01277, 0.01366, 0.01592, 0.02104");
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (passive_power_template_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.01403, 0.01354, 0.01353, 0.01378, 0.01464, 0.01684, 0.02190");
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.01261, 0.01224, 0.01225, 0.01256, 0.01344, 0.01569, 0.02079");
        }
      }
    }
    pin (E) {
      direction : input;
      capacitance : 0.00483;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "-0.05000, -0.17926, -0.27161, -0.37344", \
          "0.10866, -0.01997, -0.11260, -0.21724", \
          "0.22732, 0.09686, 0.00842, -0.09904", \
          "0.35398, 0.22218, 0.12943, 0.02316");
        }
        fall_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "-0.04385, -0.17829, -0.27218, -0.37434", \
          "0.13273, -0.00143, -0.09359, -0.19514", \
          "0.26932, 0.13595, 0.04499, -0.05517", \
          "0.41391, 0.27818, 0.18358, 0.08342");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "0.16131, 0.28284, 0.36941, 0.46745", \
          "0.12512, 0.23571, 0.32030, 0.41836", \
          "0.13097, 0.23182, 0.30910, 0.40465", \
          "0.16673, 0.24956, 0.31914, 0.41035");
        }
        fall_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "0.11687, 0.23718, 0.32221, 0.41887", \
          "-0.03947, 0.07886, 0.16264, 0.25904", \
          "-0.13581, -0.02782, 0.04018, 0.12018", \
          "-0.21717, -0.17403, -0.10303, -0.01717");
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (passive_power_template_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.01544, 0.01495, 0.01484, 0.01506, 0.01583, 0.01793, 0.02284");
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.01555, 0.01525, 0.01523, 0.01545, 0.01629, 0.01843, 0.02338");
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (passive_power_template_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.01655, 0.01610, 0.01598, 0.01621, 0.01698, 0.01906, 0.02394");
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.01525, 0.01484, 0.01480, 0.01501, 0.01583, 0.01797, 0.02291");
        }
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
        when : "!Y";
        rise_power (passive_power_template_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.09669, 0.09629, 0.09617, 0.09663, 0.09800, 0.10045, 0.10605");
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.12189, 0.12165, 0.12175, 0.12216, 0.12325, 0.12586, 0.13137");
        }
      }
      internal_power () {
        when : "Y";
        rise_power (passive_power_template_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.09892, 0.09851, 0.09846, 0.09882, 0.10022, 0.10265, 0.10811");
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.12348, 0.12319, 0.12328, 0.12364, 0.12482, 0.12735, 0.13290");
        }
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
          "0.52303, 0.59777, 0.64163, 0.71309, 0.83221, 1.03050, 1.36080", \
          "0.55577, 0.63051, 0.67436, 0.74581, 0.86494, 1.06320, 1.39350", \
          "0.58004, 0.65479, 0.69864, 0.77009, 0.88921, 1.08750, 1.41780", \
          "0.61454, 0.68931, 0.73322, 0.80468, 0.92379, 1.12210, 1.45240", \
          "0.66496, 0.73976, 0.78366, 0.85511, 0.97423, 1.17250, 1.50280", \
          "0.73531, 0.81006, 0.85392, 0.92537, 1.04450, 1.24280, 1.57310", \
          "0.83417, 0.90898, 0.95284, 1.02428, 1.14340, 1.34170, 1.67200");
        }

        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.02950, 0.11040, 0.17070, 0.27260, 0.44462, 0.73230, 1.21190", \
          "0.02947, 0.11043, 0.17070, 0.27254, 0.44462, 0.73235, 1.21180", \
          "0.02946, 0.11043, 0.17070, 0.27260, 0.44462, 0.73230, 1.21190", \
          "0.02920, 0.11030, 0.17070, 0.27250, 0.44461, 0.73230, 1.21190", \
          "0.02910, 0.11034, 0.17070, 0.27250, 0.44460, 0.73230, 1.21190", \
          "0.02950, 0.11050, 0.17070, 0.27250, 0.44470, 0.73230, 1.21190", \
          "0.02936, 0.11043, 0.17070, 0.27253, 0.44460, 0.73230, 1.21190");
        }

        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.42110, 0.48880, 0.52540, 0.58230, 0.67690, 0.83460, 1.09720", \
          "0.45370, 0.52140, 0.55800, 0.61490, 0.70950, 0.86720, 1.12990", \
          "0.47790, 0.54560, 0.58220, 0.63910, 0.73370, 0.89140, 1.15410", \
          "0.51330, 0.58110, 0.61760, 0.67450, 0.76910, 0.92690, 1.18960", \
          "0.56320, 0.63090, 0.66750, 0.72440, 0.81900, 0.97670, 1.23950", \
          "0.63440, 0.70210, 0.73870, 0.79560, 0.89020, 1.04790, 1.31080", \
          "0.73610, 0.80380, 0.84040, 0.89730, 0.99190, 1.14960, 1.41250");
        }

        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.02430, 0.09030, 0.13220, 0.20410, 0.32970, 0.54300, 0.89910", \
          "0.02430, 0.09010, 0.13210, 0.20410, 0.32970, 0.54300, 0.89910", \
          "0.02420, 0.09020, 0.13210, 0.20410, 0.32970, 0.54300, 0.89910", \
          "0.02430, 0.09020, 0.13220, 0.20410, 0.32970, 0.54290, 0.89910", \
          "0.02430, 0.09020, 0.13220, 0.20410, 0.32970, 0.54300, 0.89910", \
          "0.02420, 0.09030, 0.13220, 0.20400, 0.32970, 0.54300, 0.89910", \
          "0.02430, 0.09020, 0.13210, 0.20400, 0.32970, 0.54290, 0.89910");
        }

      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.02064, 0.02106, 0.02117, 0.02124, 0.02127, 0.02128, 0.02111", \
          "0.02064, 0.02106, 0.02117, 0.02124, 0.02127, 0.02128, 0.02116", \
          "0.02061, 0.02104, 0.02115, 0.02122, 0.02125, 0.02127, 0.02118", \
          "0.02061, 0.02105, 0.02115, 0.02123, 0.02127, 0.02128, 0.02124", \
          "0.02063, 0.02106, 0.02117, 0.02124, 0.02128, 0.02130, 0.02130", \
          "0.02064, 0.02105, 0.02116, 0.02123, 0.02127, 0.02129, 0.02130", \
          "0.02063, 0.02106, 0.02117, 0.02129, 0.02130, 0.02130, 0.02131");
        }

        fall_power (power_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.02026, 0.02070, 0.02080, 0.02087, 0.02092, 0.02096, 0.02110", \
          "0.02025, 0.02070, 0.02081, 0.02087, 0.02092, 0.02097, 0.02113", \
          "0.02025, 0.02074, 0.02084, 0.02090, 0.02095, 0.02100, 0.02118", \
          "0.02028, 0.02075, 0.02078, 0.02092, 0.02097, 0.02103, 0.02122", \
          "0.02025, 0.02071, 0.02080, 0.02088, 0.02093, 0.02098, 0.02121", \
          "0.02026, 0.02074, 0.02083, 0.02091, 0.02096, 0.02101, 0.02126", \
          "0.02025, 0.02074, 0.02083, 0.02091, 0.02096, 0.02101, 0.02126");
        }

      }
    }
  }
  cell (scv_tlff5_seed4_1) {
    /* characterised on sim.spice at mos_tt */
    area : 337.4784;
    cell_leakage_power : 1632.983;
    leakage_power () {
      value : 1513.932;
      when : "!CLK&!Y";
    }
    leakage_power () {
      value : 1386.754;
      when : "!CLK&Y";
    }
    leakage_power () {
      value : 1896.800;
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
          "0.05687, -0.07456, -0.16549, -0.26467", \
          "0.22516, 0.10045, 0.00774, -0.09696", \
          "0.37296, 0.24233, 0.14897, 0.04474", \
          "0.53773, 0.40213, 0.30984, 0.20245");
        }
        fall_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "-0.02294, -0.15898, -0.25156, -0.35387", \
          "0.16839, 0.03559, -0.05521, -0.16001", \
          "0.34106, 0.20597, 0.11314, 0.01385", \
          "0.52706, 0.38775, 0.29349, 0.19170");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "0.17639, 0.29960, 0.38881, 0.49202", \
          "0.19494, 0.31188, 0.39750, 0.49745", \
          "0.27038, 0.37745, 0.45856, 0.55575", \
          "0.42633, 0.50260, 0.57734, 0.66947");
        }
        fall_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "0.12625, 0.24946, 0.33867, 0.44188", \
          "0.00629, 0.12649, 0.21469, 0.30890", \
          "-0.02467, 0.09147, 0.17272, 0.26192", \
          "-0.01763, 0.08256, 0.15518, 0.23494");
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (passive_power_template_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.01980, 0.01949, 0.01936, 0.01952, 0.02020, 0.02215, 0.02684");
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.02191, 0.02156, 0.02148, 0.02165, 0.02238, 0.02438, 0.02912");
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (passive_power_template_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.02280, 0.02246, 0.02229, 0.02242, 0.02306, 0.02492, 0.02949");
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.02382, 0.02344, 0.02336, 0.02352, 0.02425, 0.02623, 0.03093");
        }
      }
    }
    pin (B) {
      direction : input;
      capacitance : 0.00446;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "-0.06465, -0.19698, -0.28875, -0.39837", \
          "0.07640, -0.05458, -0.14600, -0.25654", \
          "0.18545, 0.05390, -0.04000, -0.15272", \
          "0.30449, 0.16814, 0.07157, -0.04489");
        }
        fall_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "-0.09487, -0.22224, -0.31452, -0.41676", \
          "0.07077, -0.06663, -0.15904, -0.25889", \
          "0.20244, 0.06447, -0.02862, -0.13015", \
          "0.33910, 0.20106, 0.10569, 0.00716");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "0.14498, 0.25873, 0.34303, 0.44298", \
          "0.13042, 0.24109, 0.32533, 0.42598", \
          "0.13858, 0.23897, 0.31724, 0.41894", \
          "0.17323, 0.25410, 0.32607, 0.42946");
        }
        fall_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "0.12200, 0.24513, 0.33225, 0.43138", \
          "-0.01488, 0.10691, 0.19469, 0.29124", \
          "-0.09196, 0.02870, 0.11017, 0.20223", \
          "-0.15665, -0.03951, 0.03764, 0.12278");
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (passive_power_template_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.01426, 0.01378, 0.01373, 0.01397, 0.01480, 0.01698, 0.02200");
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.01521, 0.01488, 0.01489, 0.01517, 0.01604, 0.01825, 0.02329");
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (passive_power_template_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.01407, 0.01358, 0.01351, 0.01376, 0.01459, 0.01674, 0.02174");
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.01627, 0.01584, 0.01584, 0.01609, 0.01696, 0.01916, 0.02420");
        }
      }
    }
    pin (C) {
      direction : input;
      capacitance : 0.00453;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "-0.06968, -0.20090, -0.29546, -0.40632", \
          "0.08628, -0.04726, -0.14080, -0.24906", \
          "0.20023, 0.06937, -0.02749, -0.13635", \
          "0.32619, 0.19023, 0.09381, -0.02237");
        }
        fall_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "-0.08534, -0.21847, -0.31001, -0.41034", \
          "0.09405, -0.04351, -0.13707, -0.23714", \
          "0.23744, 0.09759, 0.00387, -0.09691", \
          "0.38083, 0.24096, 0.14580, 0.04480");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "0.15448, 0.27520, 0.36318, 0.46365", \
          "0.12208, 0.23438, 0.31782, 0.41919", \
          "0.12657, 0.22403, 0.30660, 0.40901", \
          "0.15248, 0.23220, 0.30688, 0.40965");
        }
        fall_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "0.12000, 0.24113, 0.33025, 0.42938", \
          "-0.02594, 0.09490, 0.18138, 0.27754", \
          "-0.11214, 0.00668, 0.09080, 0.17773", \
          "-0.18581, -0.07155, 0.01071, 0.08498");
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (passive_power_template_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.01593, 0.01551, 0.01542, 0.01566, 0.01646, 0.01858, 0.02352");
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.01414, 0.01381, 0.01380, 0.01404, 0.01489, 0.01705, 0.02203");
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (passive_power_template_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.01589, 0.01544, 0.01534, 0.01558, 0.01636, 0.01847, 0.02339");
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.01506, 0.01465, 0.01462, 0.01484, 0.01568, 0.01784, 0.02281");
        }
      }
    }
    pin (D) {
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
          "-0.09129, -0.24739, -0.34645, -0.45379", \
          "0.06859, -0.06578, -0.16700, -0.37708", \
          "0.18846, 0.05251, -0.04944, -0.32074", \
          "0.31634, 0.17941, 0.07457, -0.27446");
        }
        fall_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "-0.10733, -0.23605, -0.32626, -0.42839", \
          "0.05450, -0.07926, -0.17386, -0.27442", \
          "0.19034, 0.04804, -0.04590, -0.14845", \
          "0.34217, 0.19600, 0.10129, 0.00352");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "0.16255, 0.28425, 0.37267, 0.47465", \
          "0.12640, 0.24208, 0.32704, 0.42775", \
          "0.12840, 0.23079, 0.31226, 0.41289", \
          "0.14787, 0.23782, 0.31512, 0.41771");
        }
        fall_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "0.13250, 0.25562, 0.34275, 0.44188", \
          "-0.00721, 0.11638, 0.20290, 0.29833", \
          "-0.08700, 0.03313, 0.11496, 0.20821", \
          "-0.15463, -0.04211, 0.03841, 0.12293");
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (passive_power_template_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.01464, 0.01429, 0.01434, 0.01459, 0.01542, 0.01755, 0.02250");
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.01759, 0.01714, 0.01708, 0.01729, 0.01814, 0.02030, 0.02530");
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (passive_power_template_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.01648, 0.01598, 0.01595, 0.01616, 0.01697, 0.01909, 0.02403");
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.01671, 0.01631, 0.01630, 0.01653, 0.01737, 0.01953, 0.02451");
        }
      }
    }
    pin (E) {
      direction : input;
      capacitance : 0.00483;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "0.00788, -0.12380, -0.21529, -0.32590", \
          "0.16541, 0.03667, -0.06388, -0.17643", \
          "0.27257, 0.13726, 0.04289, -0.06895", \
          "0.39591, 0.25705, 0.16118, 0.05052");
        }
        fall_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "0.00207, -0.13926, -0.23143, -0.33054", \
          "0.15500, 0.02045, -0.07492, -0.17030", \
          "0.27359, 0.14090, 0.04782, -0.05006", \
          "0.39734, 0.26545, 0.17457, 0.07819");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "0.15303, 0.21333, 0.29470, 0.39375", \
          "0.12141, 0.23647, 0.32091, 0.42244", \
          "0.11790, 0.22147, 0.30552, 0.40656", \
          "0.13746, 0.22722, 0.30399, 0.40780");
        }
        fall_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "0.10559, 0.22612, 0.31380, 0.40890", \
          "-0.06006, 0.05604, 0.13729, 0.22350", \
          "-0.19891, -0.08462, 0.00148, 0.08713", \
          "-0.32088, -0.20728, -0.12567, -0.04007");
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (passive_power_template_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.01329, 0.01291, 0.01286, 0.01308, 0.01387, 0.01598, 0.02090");
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.01932, 0.01894, 0.01893, 0.01915, 0.01998, 0.02212, 0.02708");
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (passive_power_template_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.01670, 0.01624, 0.01615, 0.01636, 0.01714, 0.01923, 0.02414");
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.01678, 0.01636, 0.01634, 0.01655, 0.01738, 0.01952, 0.02447");
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00464;
      max_transition : 2.5074;  /* largest CLK slew with every minterm right */
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      internal_power () {
        when : "!Y";
        rise_power (passive_power_template_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.10406, 0.10370, 0.10396, 0.10441, 0.10549, 0.10844, 0.11434");
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.14740, 0.14712, 0.14719, 0.14758, 0.14876, 0.15137, 0.15698");
        }
      }
      internal_power () {
        when : "Y";
        rise_power (passive_power_template_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.10589, 0.10550, 0.10573, 0.10619, 0.10722, 0.10995, 0.11542");
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.15250, 0.15215, 0.15227, 0.15267, 0.15381, 0.15646, 0.16206");
        }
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
          "0.54690, 0.62180, 0.66570, 0.73720, 0.85630, 1.05460, 1.38490", \
          "0.57970, 0.65460, 0.69850, 0.76990, 0.88900, 1.08730, 1.41760", \
          "0.60440, 0.67930, 0.72320, 0.79470, 0.91380, 1.11210, 1.44240", \
          "0.64070, 0.71550, 0.75940, 0.83090, 0.95000, 1.14830, 1.47860", \
          "0.69050, 0.76530, 0.80920, 0.88070, 0.99980, 1.19810, 1.52840", \
          "0.76120, 0.83610, 0.88000, 0.95140, 1.07060, 1.26880, 1.59920", \
          "0.85990, 0.93480, 0.97870, 1.05010, 1.16930, 1.36750, 1.69790");
        }

        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.02950, 0.11050, 0.17070, 0.27260, 0.44470, 0.73232, 1.21190", \
          "0.02930, 0.11050, 0.17070, 0.27250, 0.44470, 0.73230, 1.21190", \
          "0.02920, 0.11050, 0.17070, 0.27250, 0.44470, 0.73240, 1.21190", \
          "0.02951, 0.11050, 0.17073, 0.27253, 0.44462, 0.73230, 1.21190", \
          "0.02950, 0.11046, 0.17073, 0.27253, 0.44462, 0.73230, 1.21190", \
          "0.02940, 0.11050, 0.17080, 0.27250, 0.44461, 0.73230, 1.21190", \
          "0.02940, 0.11040, 0.17070, 0.27250, 0.44470, 0.73230, 1.21190");
        }

        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.43430, 0.50130, 0.53830, 0.59540, 0.69000, 0.84770, 1.11050", \
          "0.46700, 0.53400, 0.57100, 0.62810, 0.72270, 0.88040, 1.14330", \
          "0.49170, 0.55870, 0.59570, 0.65280, 0.74740, 0.90510, 1.16800", \
          "0.52750, 0.59460, 0.63160, 0.68870, 0.78330, 0.94100, 1.20390", \
          "0.57880, 0.64580, 0.68280, 0.73990, 0.83450, 0.99220, 1.25510", \
          "0.65170, 0.71870, 0.75570, 0.81280, 0.90740, 1.06510, 1.32800", \
          "0.75680, 0.82380, 0.86080, 0.91790, 1.01260, 1.17030, 1.43310");
        }

        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.02410, 0.09020, 0.13270, 0.20470, 0.32980, 0.54300, 0.89910", \
          "0.02390, 0.09030, 0.13270, 0.20470, 0.32980, 0.54300, 0.89910", \
          "0.02390, 0.09030, 0.13270, 0.20470, 0.32990, 0.54300, 0.89910", \
          "0.02370, 0.09020, 0.13270, 0.20470, 0.32990, 0.54290, 0.89910", \
          "0.02390, 0.09020, 0.13270, 0.20470, 0.32990, 0.54290, 0.89910", \
          "0.02370, 0.09020, 0.13270, 0.20470, 0.32980, 0.54300, 0.89900", \
          "0.02400, 0.09030, 0.13280, 0.20470, 0.32990, 0.54290, 0.89910");
        }

      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.02132, 0.02173, 0.02185, 0.02191, 0.02194, 0.02195, 0.02178", \
          "0.02134, 0.02175, 0.02185, 0.02193, 0.02197, 0.02199, 0.02186", \
          "0.02135, 0.02178, 0.02188, 0.02196, 0.02200, 0.02202, 0.02193", \
          "0.02136, 0.02179, 0.02190, 0.02197, 0.02201, 0.02204, 0.02200", \
          "0.02139, 0.02183, 0.02194, 0.02201, 0.02206, 0.02208, 0.02207", \
          "0.02146, 0.02185, 0.02198, 0.02205, 0.02210, 0.02213, 0.02214", \
          "0.02151, 0.02194, 0.02205, 0.02212, 0.02216, 0.02219, 0.02220");
        }

        fall_power (power_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.02086, 0.02133, 0.02143, 0.02149, 0.02152, 0.02156, 0.02158", \
          "0.02086, 0.02131, 0.02140, 0.02148, 0.02153, 0.02156, 0.02158", \
          "0.02093, 0.02132, 0.02141, 0.02148, 0.02153, 0.02156, 0.02158", \
          "0.02087, 0.02133, 0.02143, 0.02149, 0.02153, 0.02156, 0.02159", \
          "0.02086, 0.02130, 0.02139, 0.02146, 0.02151, 0.02154, 0.02157", \
          "0.02085, 0.02129, 0.02138, 0.02145, 0.02150, 0.02153, 0.02155", \
          "0.02076, 0.02121, 0.02130, 0.02137, 0.02142, 0.02146, 0.02148");
        }

      }
    }
  }
}
