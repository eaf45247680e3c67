/* scint-vote library, corner typ: written by flow/liberty/write_lib.py from ngspice runs of
 * flow/liberty/char.py on the netlists named per cell below, with how each kind of entry was chosen;
 * do not edit. */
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
    /* characterised by flow/liberty/char.py on build/post/scv_tlff5_maj3_1/robust/x/sim.spice (the extracted cell) at mos_tt, 1.2 V, 25 C.
     * CLK->Y: the slowest switching case at every point (survey of every on-set minterm after Y = 0 and off-set minterm after Y = 1; candidates rise 01101, 10011, fall 01001, 10010, 11000);
     * setup/hold: the worst over every sensitising minterm and previous output. */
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
          "-0.08247, -0.20853, -0.30071, -0.40601", \
          "0.05804, -0.06912, -0.16227, -0.26743", \
          "0.16256, 0.03008, -0.06239, -0.16736", \
          "0.26707, 0.13452, 0.03950, -0.06829");
        }
        fall_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "-0.08729, -0.21874, -0.30767, -0.40972", \
          "0.07208, -0.06024, -0.15128, -0.25287", \
          "0.19144, 0.06001, -0.03087, -0.13602", \
          "0.31881, 0.18293, 0.08882, -0.01117");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "0.15972, 0.27805, 0.36354, 0.46273", \
          "0.13362, 0.24579, 0.33162, 0.42660", \
          "0.14208, 0.24664, 0.32430, 0.42149", \
          "0.18104, 0.26806, 0.33838, 0.43206");
        }
        fall_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "0.12776, 0.24546, 0.33315, 0.43284", \
          "-0.00493, 0.11842, 0.20327, 0.29912", \
          "-0.07858, 0.03938, 0.12469, 0.22038", \
          "-0.13832, -0.02366, 0.05499, 0.14565");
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
          "-0.06966, -0.19644, -0.29009, -0.39175", \
          "0.06468, -0.06169, -0.15349, -0.25902", \
          "0.16303, 0.03526, -0.05852, -0.16229", \
          "0.26737, 0.13494, 0.04142, -0.06556");
        }
        fall_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "-0.08545, -0.21501, -0.30540, -0.40710", \
          "0.07122, -0.05812, -0.15114, -0.25323", \
          "0.18789, 0.05649, -0.03629, -0.13937", \
          "0.31255, 0.17737, 0.08251, -0.01751");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "0.15730, 0.27473, 0.36142, 0.45730", \
          "0.13734, 0.25114, 0.33498, 0.42942", \
          "0.15044, 0.25450, 0.33573, 0.42817", \
          "0.19579, 0.28162, 0.35312, 0.44379");
        }
        fall_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "0.12601, 0.24607, 0.33214, 0.43220", \
          "-0.00083, 0.11846, 0.20465, 0.30060", \
          "-0.07255, 0.04486, 0.12680, 0.22202", \
          "-0.13450, -0.02075, 0.05901, 0.14677");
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
          "-0.09115, -0.22188, -0.31513, -0.42416", \
          "0.05569, -0.07309, -0.16787, -0.27534", \
          "0.16253, 0.03197, -0.06259, -0.17464", \
          "0.27737, 0.14284, 0.04470, -0.07164");
        }
        fall_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "-0.08949, -0.22012, -0.31075, -0.40937", \
          "0.07805, -0.05369, -0.14773, -0.24976", \
          "0.20360, 0.07112, -0.02072, -0.12388", \
          "0.33514, 0.20014, 0.10629, 0.00387");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "0.16074, 0.27984, 0.36584, 0.46464", \
          "0.13471, 0.24544, 0.33043, 0.42892", \
          "0.14269, 0.24706, 0.32499, 0.42118", \
          "0.18286, 0.27023, 0.34080, 0.43476");
        }
        fall_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "0.12514, 0.24505, 0.33297, 0.43088", \
          "-0.00624, 0.11315, 0.19868, 0.29448", \
          "-0.08291, 0.03325, 0.11690, 0.21222", \
          "-0.14899, -0.03466, 0.04367, 0.13401");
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
          "-0.08123, -0.20993, -0.30220, -0.40895", \
          "0.06564, -0.06064, -0.15493, -0.25967", \
          "0.17251, 0.04318, -0.05015, -0.15562", \
          "0.28738, 0.15348, 0.05863, -0.04975");
        }
        fall_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "-0.08352, -0.21403, -0.30424, -0.40652", \
          "0.08274, -0.04629, -0.14144, -0.24436", \
          "0.20900, 0.07685, -0.01580, -0.11820", \
          "0.34327, 0.20511, 0.10973, 0.00797");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "0.16375, 0.28473, 0.36929, 0.46906", \
          "0.13141, 0.24535, 0.33042, 0.42816", \
          "0.13963, 0.24443, 0.32242, 0.41882", \
          "0.17679, 0.26439, 0.33553, 0.42691");
        }
        fall_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "0.13131, 0.25084, 0.33837, 0.43589", \
          "-0.00767, 0.11098, 0.19860, 0.29370", \
          "-0.08858, 0.02913, 0.10891, 0.19869", \
          "-0.15364, -0.04252, 0.03218, 0.08908");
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
          "-0.05000, -0.17975, -0.27324, -0.37624", \
          "0.10880, -0.02052, -0.11384, -0.21715", \
          "0.22760, 0.09636, 0.00782, -0.10007", \
          "0.35441, 0.22330, 0.12883, 0.02302");
        }
        fall_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "-0.04244, -0.17656, -0.27073, -0.37288", \
          "0.13384, -0.00030, -0.09245, -0.19259", \
          "0.27013, 0.13677, 0.04584, -0.05431", \
          "0.41441, 0.27906, 0.18612, 0.08398");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "0.16129, 0.28251, 0.36917, 0.46710", \
          "0.12579, 0.23934, 0.32152, 0.41888", \
          "0.13257, 0.23313, 0.31057, 0.40613", \
          "0.16879, 0.25179, 0.32075, 0.41173");
        }
        fall_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "0.11687, 0.23593, 0.32087, 0.41687", \
          "-0.04012, 0.07742, 0.16213, 0.25761", \
          "-0.13699, -0.03004, 0.03503, 0.11751", \
          "-0.22017, -0.17598, -0.10415, -0.02017");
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
    /* characterised by flow/liberty/char.py on build/post/scv_tlff5_seed4_1/robust/x/sim.spice (the extracted cell) at mos_tt, 1.2 V, 25 C.
     * CLK->Y: the slowest switching case at every point (survey of every on-set minterm after Y = 0 and off-set minterm after Y = 1; candidates rise 10100, 10101, 11000, 11011, fall 10000);
     * setup/hold: the worst over every sensitising minterm and previous output. */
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
          "0.05379, -0.07288, -0.16449, -0.26623", \
          "0.22878, 0.09849, 0.00630, -0.09589", \
          "0.37085, 0.24158, 0.14815, 0.04444", \
          "0.53646, 0.40048, 0.30600, 0.20277");
        }
        fall_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "-0.02216, -0.15740, -0.25237, -0.35548", \
          "0.16918, 0.03607, -0.05704, -0.15814", \
          "0.34120, 0.20656, 0.11430, 0.01119", \
          "0.52784, 0.38866, 0.29563, 0.19452");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "0.17687, 0.29904, 0.38921, 0.48937", \
          "0.19563, 0.31222, 0.39802, 0.49800", \
          "0.27225, 0.37876, 0.45897, 0.55653", \
          "0.42871, 0.50568, 0.57885, 0.67154");
        }
        fall_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "0.12625, 0.25042, 0.33858, 0.43875", \
          "0.00592, 0.12719, 0.21246, 0.30972", \
          "-0.02617, 0.08955, 0.17033, 0.25870", \
          "-0.01875, 0.08073, 0.15389, 0.23167");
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
          "-0.06559, -0.19714, -0.29103, -0.40076", \
          "0.07692, -0.05432, -0.14957, -0.25681", \
          "0.18544, 0.05177, -0.04409, -0.15486", \
          "0.30195, 0.16576, 0.06938, -0.04690");
        }
        fall_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "-0.09346, -0.22307, -0.31367, -0.41646", \
          "0.07193, -0.06550, -0.15847, -0.25792", \
          "0.20440, 0.06666, -0.02746, -0.12642", \
          "0.34133, 0.20413, 0.10809, 0.00659");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "0.14563, 0.26015, 0.34359, 0.44363", \
          "0.13175, 0.24308, 0.32701, 0.42849", \
          "0.14289, 0.24247, 0.32118, 0.42352", \
          "0.17818, 0.26012, 0.33223, 0.43353");
        }
        fall_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "0.12000, 0.24417, 0.33233, 0.43250", \
          "-0.01666, 0.10575, 0.19356, 0.28858", \
          "-0.09228, 0.02734, 0.11053, 0.20010", \
          "-0.15799, -0.04507, 0.03584, 0.12075");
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
          "-0.07053, -0.20067, -0.29684, -0.40777", \
          "0.08325, -0.04842, -0.14209, -0.25274", \
          "0.19904, 0.06811, -0.02881, -0.13807", \
          "0.32482, 0.18788, 0.09046, -0.02372");
        }
        fall_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "-0.08293, -0.21457, -0.30760, -0.40793", \
          "0.09573, -0.04156, -0.13685, -0.23533", \
          "0.23639, 0.09953, 0.00590, -0.09635", \
          "0.38104, 0.24395, 0.14822, 0.04744");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "0.15511, 0.27528, 0.36327, 0.46239", \
          "0.12340, 0.23605, 0.31928, 0.42249", \
          "0.12852, 0.22729, 0.30592, 0.40908", \
          "0.15711, 0.23984, 0.31271, 0.41439");
        }
        fall_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "0.11687, 0.24000, 0.32913, 0.42625", \
          "-0.02852, 0.09303, 0.18086, 0.27577", \
          "-0.11249, 0.00605, 0.08802, 0.17548", \
          "-0.18731, -0.07300, 0.00712, 0.05385");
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
          "-0.09501, -0.24911, -0.34659, -0.45438", \
          "0.06615, -0.06901, -0.17258, -0.38075", \
          "0.18731, 0.04933, -0.05296, -0.32845", \
          "0.31647, 0.17549, 0.07262, -0.28049");
        }
        fall_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "-0.10625, -0.23319, -0.32542, -0.42707", \
          "0.05345, -0.08040, -0.17246, -0.27341", \
          "0.19114, 0.05002, -0.04570, -0.14574", \
          "0.34284, 0.20140, 0.10402, 0.00392");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "0.16271, 0.28401, 0.37235, 0.47380", \
          "0.12748, 0.24344, 0.32812, 0.43147", \
          "0.13025, 0.23335, 0.31370, 0.41703", \
          "0.15158, 0.24335, 0.31954, 0.41999");
        }
        fall_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "0.13250, 0.25362, 0.34275, 0.44188", \
          "-0.00807, 0.11525, 0.20188, 0.29792", \
          "-0.08704, 0.03087, 0.11438, 0.20655", \
          "-0.15720, -0.04150, 0.03419, 0.11788");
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
          "0.00849, -0.12526, -0.21707, -0.32766", \
          "0.16051, 0.02759, -0.06933, -0.17825", \
          "0.27054, 0.13478, 0.04095, -0.07084", \
          "0.39256, 0.25482, 0.15723, 0.04857");
        }
        fall_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "0.00345, -0.13468, -0.23094, -0.32622", \
          "0.15643, 0.02233, -0.07243, -0.16719", \
          "0.27274, 0.14178, 0.05148, -0.04816", \
          "0.39838, 0.26667, 0.17538, 0.07888");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "0.15434, 0.21515, 0.29370, 0.39256", \
          "0.12127, 0.23774, 0.32163, 0.42246", \
          "0.11975, 0.22386, 0.30746, 0.40871", \
          "0.14125, 0.23092, 0.30833, 0.41026");
        }
        fall_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "0.10363, 0.22439, 0.31096, 0.40563", \
          "-0.06086, 0.05426, 0.13584, 0.22407", \
          "-0.19964, -0.08378, 0.00008, 0.08692", \
          "-0.32127, -0.20982, -0.12836, -0.04091");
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
