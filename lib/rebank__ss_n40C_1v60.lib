/* rebank__ss_n40C_1v60: Rebank cells characterized with ngspice on Magic-extracted netlists (C parasitics).
   Models: sky130A libs.tech/combined/sky130.lib.spice (mc_mm_switch=0), section ss, -40 C, 1.60 V.
   Written by flow/liberty.py from flow/char.py results; do not edit: make lib regenerates it. */
library ("rebank__ss_n40C_1v60") {
  technology ("cmos");
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, "pf");
  input_threshold_pct_fall : 50.0;
  input_threshold_pct_rise : 50.0;
  output_threshold_pct_fall : 50.0;
  output_threshold_pct_rise : 50.0;
  slew_lower_threshold_pct_fall : 20.0;
  slew_lower_threshold_pct_rise : 20.0;
  slew_upper_threshold_pct_fall : 80.0;
  slew_upper_threshold_pct_rise : 80.0;
  slew_derate_from_library : 1.0;
  nom_process : 1.0;
  nom_temperature : -40.00;
  nom_voltage : 1.600;
  default_cell_leakage_power : 0.0;
  default_input_pin_cap : 0.0;
  default_output_pin_cap : 0.0;
  default_max_transition : 1.5;
  default_operating_conditions : "ss_n40C_1v60";
  operating_conditions ("ss_n40C_1v60") {
    process : 1.0;
    temperature : -40.00;
    voltage : 1.600;
    tree_type : "balanced_tree";
  }
  voltage_map ("VGND", 0.0);
  voltage_map ("VNB", 0.0);
  voltage_map ("VPB", 1.600);
  voltage_map ("VPWR", 1.600);
  lu_table_template ("del_1_7_7") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1("1, 2, 3, 4, 5, 6, 7");
    index_2("1, 2, 3, 4, 5, 6, 7");
  }
  power_lut_template ("power_outputs_1") {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1("1, 2, 3, 4, 5, 6, 7");
    index_2("1, 2, 3, 4, 5, 6, 7");
  }
  power_lut_template ("power_inputs_1") {
    variable_1 : input_transition_time;
    index_1("1, 2, 3, 4, 5, 6, 7");
  }
  lu_table_template ("constraint_3_3") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1("1, 2, 3");
    index_2("1, 2, 3");
  }
  lu_table_template ("constraint_3") {
    variable_1 : related_pin_transition;
    index_1("1, 2, 3");
  }
  cell ("rebank_inv_1") {
    area : 3.754;
    cell_footprint : "rebank_inv";
    cell_leakage_power : 0.0002003;
    leakage_power () {
      value : 0.000002798;
      when : "!A";
    }
    leakage_power () {
      value : 0.0003977;
      when : "A";
    }
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      related_bias_pin : "VNB";
      voltage_name : "VGND";
    }
    pg_pin ("VNB") {
      pg_type : "pwell";
      physical_connection : "device_layer";
      voltage_name : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : "nwell";
      physical_connection : "device_layer";
      voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      related_bias_pin : "VPB";
      voltage_name : "VPWR";
    }
    pin ("A") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.002233;
      rise_capacitance : 0.002235;
      fall_capacitance : 0.002230;
      max_transition : 1.500;
    }
    pin ("Y") {
      direction : "output";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.1600;
      max_transition : 3.071;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_fall ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.01650, 0.01986, 0.02850, 0.05084, 0.1092, 0.2613, 0.6592", \
            "0.02231, 0.02575, 0.03446, 0.05685, 0.1152, 0.2673, 0.6641", \
            "0.03434, 0.03901, 0.04839, 0.07083, 0.1292, 0.2813, 0.6781", \
            "0.05354, 0.06129, 0.07636, 0.1033, 0.1616, 0.3136, 0.7105", \
            "0.08422, 0.09685, 0.1217, 0.1651, 0.2366, 0.3884, 0.7852", \
            "0.1302, 0.1520, 0.1942, 0.2656, 0.3799, 0.5618, 0.9579", \
            "0.1911, 0.2303, 0.3048, 0.4262, 0.6144, 0.9042, 1.358");
        }
        cell_rise ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.04364, 0.05584, 0.08631, 0.1645, 0.3671, 0.8957, 2.278", \
            "0.05025, 0.06215, 0.09294, 0.1715, 0.3747, 0.9034, 2.286", \
            "0.06750, 0.07910, 0.1096, 0.1884, 0.3921, 0.9213, 2.304", \
            "0.1088, 0.1205, 0.1506, 0.2290, 0.4329, 0.9625, 2.345", \
            "0.1978, 0.2142, 0.2470, 0.3248, 0.5281, 1.058, 2.442", \
            "0.3702, 0.3989, 0.4537, 0.5481, 0.7506, 1.280, 2.664", \
            "0.7091, 0.7597, 0.8560, 1.016, 1.266, 1.795, 3.178");
        }
        fall_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.009980, 0.01412, 0.02513, 0.05407, 0.1298, 0.3276, 0.8454", \
            "0.01028, 0.01410, 0.02518, 0.05407, 0.1297, 0.3276, 0.8450", \
            "0.01497, 0.01817, 0.02691, 0.05408, 0.1297, 0.3276, 0.8454", \
            "0.02552, 0.03006, 0.03945, 0.06031, 0.1301, 0.3276, 0.8454", \
            "0.04519, 0.05188, 0.06584, 0.09124, 0.1458, 0.3277, 0.8451", \
            "0.08337, 0.09409, 0.1151, 0.1524, 0.2198, 0.3606, 0.8454", \
            "0.1643, 0.1801, 0.2104, 0.2658, 0.3640, 0.5289, 0.9076");
        }
        rise_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.03613, 0.05113, 0.09151, 0.1965, 0.4717, 1.191, 3.071", \
            "0.03584, 0.05109, 0.09126, 0.1966, 0.4721, 1.191, 3.071", \
            "0.03575, 0.05124, 0.09115, 0.1966, 0.4719, 1.191, 3.071", \
            "0.03885, 0.05222, 0.09135, 0.1966, 0.4724, 1.191, 3.071", \
            "0.06053, 0.06945, 0.09951, 0.1966, 0.4721, 1.191, 3.071", \
            "0.1060, 0.1200, 0.1506, 0.2217, 0.4721, 1.191, 3.071", \
            "0.1961, 0.2174, 0.2639, 0.3453, 0.5306, 1.191, 3.071");
        }
      }
      internal_power () {
        related_pin : "A";
        fall_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("-0.0008130, -0.001817, -0.004495, -0.01155, -0.03001, -0.07838, -0.2049", \
            "-0.0009186, -0.001898, -0.004547, -0.01158, -0.03015, -0.07851, -0.2049", \
            "-0.001345, -0.002324, -0.004938, -0.01194, -0.03032, -0.07867, -0.2051", \
            "-0.001277, -0.002246, -0.004834, -0.01178, -0.03013, -0.07846, -0.2049", \
            "-0.001411, -0.002374, -0.004974, -0.01190, -0.03026, -0.07855, -0.2049", \
            "-0.001467, -0.002468, -0.005095, -0.01204, -0.03037, -0.07860, -0.2049", \
            "-0.001525, -0.002526, -0.005179, -0.01216, -0.03052, -0.07872, -0.2049");
        }
        rise_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.005569, 0.006676, 0.009472, 0.01661, 0.03514, 0.08353, 0.2096", \
            "0.005613, 0.006715, 0.009533, 0.01672, 0.03529, 0.08370, 0.2098", \
            "0.005470, 0.006559, 0.009360, 0.01657, 0.03522, 0.08367, 0.2098", \
            "0.005432, 0.006503, 0.009273, 0.01646, 0.03510, 0.08360, 0.2097", \
            "0.005371, 0.006430, 0.009182, 0.01633, 0.03494, 0.08348, 0.2097", \
            "0.005326, 0.006380, 0.009121, 0.01625, 0.03483, 0.08334, 0.2096", \
            "0.005294, 0.006338, 0.009064, 0.01617, 0.03472, 0.08318, 0.2095");
        }
      }
    }
  }
  cell ("rebank_inv_2") {
    area : 5.005;
    cell_footprint : "rebank_inv";
    cell_leakage_power : 0.0004002;
    leakage_power () {
      value : 0.000005340;
      when : "!A";
    }
    leakage_power () {
      value : 0.0007951;
      when : "A";
    }
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      related_bias_pin : "VNB";
      voltage_name : "VGND";
    }
    pg_pin ("VNB") {
      pg_type : "pwell";
      physical_connection : "device_layer";
      voltage_name : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : "nwell";
      physical_connection : "device_layer";
      voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      related_bias_pin : "VPB";
      voltage_name : "VPWR";
    }
    pin ("A") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.004763;
      rise_capacitance : 0.004762;
      fall_capacitance : 0.004764;
      max_transition : 1.500;
    }
    pin ("Y") {
      direction : "output";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.3200;
      max_transition : 3.064;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_fall ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.01499, 0.01842, 0.02710, 0.04945, 0.1078, 0.2599, 0.6578", \
            "0.02079, 0.02430, 0.03306, 0.05548, 0.1138, 0.2659, 0.6639", \
            "0.03192, 0.03713, 0.04698, 0.06945, 0.1277, 0.2799, 0.6779", \
            "0.04962, 0.05819, 0.07419, 0.1019, 0.1602, 0.3122, 0.7102", \
            "0.07758, 0.09184, 0.1182, 0.1629, 0.2352, 0.3870, 0.7848", \
            "0.1187, 0.1434, 0.1881, 0.2619, 0.3780, 0.5604, 0.9574", \
            "0.1689, 0.2137, 0.2939, 0.4198, 0.6106, 0.9021, 1.357");
        }
        cell_rise ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.03832, 0.05058, 0.08142, 0.1597, 0.3624, 0.8910, 2.273", \
            "0.04486, 0.05700, 0.08798, 0.1667, 0.3699, 0.8987, 2.281", \
            "0.06213, 0.07405, 0.1047, 0.1836, 0.3874, 0.9165, 2.299", \
            "0.1037, 0.1154, 0.1456, 0.2241, 0.4281, 0.9578, 2.341", \
            "0.1890, 0.2076, 0.2421, 0.3200, 0.5234, 1.054, 2.437", \
            "0.3549, 0.3869, 0.4459, 0.5433, 0.7459, 1.275, 2.659", \
            "0.6820, 0.7390, 0.8421, 1.008, 1.261, 1.790, 3.173");
        }
        fall_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.007916, 0.01213, 0.02321, 0.05212, 0.1278, 0.3256, 0.8432", \
            "0.008524, 0.01222, 0.02321, 0.05212, 0.1278, 0.3256, 0.8431", \
            "0.01337, 0.01658, 0.02506, 0.05213, 0.1278, 0.3257, 0.8434", \
            "0.02265, 0.02787, 0.03774, 0.05865, 0.1282, 0.3256, 0.8430", \
            "0.04076, 0.04823, 0.06313, 0.08960, 0.1453, 0.3257, 0.8432", \
            "0.07730, 0.08863, 0.1112, 0.1499, 0.2187, 0.3589, 0.8431", \
            "0.1543, 0.1717, 0.2049, 0.2618, 0.3617, 0.5274, 0.9056");
        }
        rise_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.02868, 0.04408, 0.08415, 0.1893, 0.4649, 1.184, 3.064", \
            "0.02868, 0.04402, 0.08414, 0.1893, 0.4648, 1.184, 3.064", \
            "0.02872, 0.04406, 0.08417, 0.1893, 0.4653, 1.184, 3.064", \
            "0.03269, 0.04547, 0.08410, 0.1894, 0.4653, 1.184, 3.064", \
            "0.05391, 0.06484, 0.09351, 0.1896, 0.4648, 1.184, 3.064", \
            "0.09683, 0.1134, 0.1450, 0.2160, 0.4657, 1.184, 3.064", \
            "0.1811, 0.2069, 0.2557, 0.3403, 0.5253, 1.184, 3.064");
        }
      }
      internal_power () {
        related_pin : "A";
        fall_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("-0.003259, -0.005232, -0.01056, -0.02466, -0.06130, -0.1580, -0.4110", \
            "-0.003579, -0.005493, -0.01076, -0.02481, -0.06050, -0.1572, -0.4102", \
            "-0.003693, -0.005569, -0.01074, -0.02472, -0.06142, -0.1581, -0.4111", \
            "-0.004021, -0.005916, -0.01105, -0.02492, -0.06174, -0.1584, -0.4113", \
            "-0.004192, -0.006147, -0.01133, -0.02516, -0.06194, -0.1585, -0.4114", \
            "-0.004380, -0.006361, -0.01161, -0.02549, -0.06214, -0.1586, -0.4114", \
            "-0.004495, -0.006497, -0.01179, -0.02575, -0.06245, -0.1588, -0.4116");
        }
        rise_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.01054, 0.01280, 0.01845, 0.03278, 0.06966, 0.1664, 0.4194", \
            "0.01090, 0.01313, 0.01880, 0.03321, 0.06971, 0.1665, 0.4196", \
            "0.01045, 0.01264, 0.01826, 0.03271, 0.07002, 0.1669, 0.4200", \
            "0.01033, 0.01249, 0.01804, 0.03243, 0.06973, 0.1668, 0.4199", \
            "0.01022, 0.01235, 0.01787, 0.03218, 0.06942, 0.1665, 0.4198", \
            "0.01014, 0.01226, 0.01776, 0.03202, 0.06917, 0.1662, 0.4195", \
            "0.01008, 0.01218, 0.01765, 0.03189, 0.06900, 0.1659, 0.4192");
        }
      }
    }
  }
  cell ("rebank_plat_1") {
    area : 12.51;
    cell_footprint : "rebank_plat";
    cell_leakage_power : 0.0008603;
    leakage_power () {
      value : 0.001202;
      when : "!D&!P&!Q";
    }
    leakage_power () {
      value : 0.0008981;
      when : "!D&!P&Q";
    }
    leakage_power () {
      value : 0.0008044;
      when : "D&!P&!Q";
    }
    leakage_power () {
      value : 0.0004993;
      when : "D&!P&Q";
    }
    leakage_power () {
      value : 0.001358;
      when : "!D&P&!Q";
    }
    leakage_power () {
      value : 0.0004001;
      when : "D&P&Q";
    }
    latch ("IQ", "IQN") {
      enable : "P";
      data_in : "D";
    }
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      related_bias_pin : "VNB";
      voltage_name : "VGND";
    }
    pg_pin ("VNB") {
      pg_type : "pwell";
      physical_connection : "device_layer";
      voltage_name : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : "nwell";
      physical_connection : "device_layer";
      voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      related_bias_pin : "VPB";
      voltage_name : "VPWR";
    }
    pin ("D") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.002008;
      rise_capacitance : 0.002002;
      fall_capacitance : 0.002015;
      max_transition : 1.500;
      internal_power () {
        fall_power ("power_inputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          values("0.002922, 0.002936, 0.002924, 0.002976, 0.002961, 0.002964, 0.002977");
        }
        rise_power ("power_inputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          values("-0.001809, -0.001977, -0.001836, -0.001845, -0.001818, -0.001812, -0.001803");
        }
      }
      timing () {
        related_pin : "P";
        timing_type : hold_falling;
        fall_constraint ("constraint_3_3") {
          index_1("0.01000, 0.5000, 1.500");
          index_2("0.01000, 0.5000, 1.500");
          values("-0.05878, -0.3003, -0.7194", \
            "-0.2450, -0.5275, -0.9353", \
            "-0.4719, -0.7762, -1.441");
        }
        rise_constraint ("constraint_3_3") {
          index_1("0.01000, 0.5000, 1.500");
          index_2("0.01000, 0.5000, 1.500");
          values("-0.08181, -0.3654, -0.8481", \
            "-0.3476, -0.6245, -1.128", \
            "-0.8087, -1.069, -1.723");
        }
      }
      timing () {
        related_pin : "P";
        timing_type : setup_falling;
        fall_constraint ("constraint_3_3") {
          index_1("0.01000, 0.5000, 1.500");
          index_2("0.01000, 0.5000, 1.500");
          values("0.1579, 0.4140, 0.9358", \
            "0.3745, 0.5952, 1.102", \
            "1.019, 1.217, 1.650");
        }
        rise_constraint ("constraint_3_3") {
          index_1("0.01000, 0.5000, 1.500");
          index_2("0.01000, 0.5000, 1.500");
          values("0.1147, 0.3943, 0.9101", \
            "0.4328, 0.6952, 1.227", \
            "1.179, 1.397, 1.949");
        }
      }
    }
    pin ("P") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.001298;
      rise_capacitance : 0.001309;
      fall_capacitance : 0.001288;
      max_transition : 1.500;
      clock : "true";
      internal_power () {
        fall_power ("power_inputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          values("0.0005904, 0.0005820, 0.0006421, 0.0006891, 0.0007256, 0.0007419, 0.0007582");
        }
        rise_power ("power_inputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          values("-0.0002611, 0.0001786, 0.00008474, 0.0001143, 0.0001003, 0.0001022, 0.0001061");
        }
      }
      timing () {
        related_pin : "P";
        timing_type : min_pulse_width;
        rise_constraint ("constraint_3") {
          index_1("0.01000, 0.5000, 1.500");
          values("0.1216, 0.8383, 2.505");
        }
      }
    }
    pin ("PB") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.001572;
      rise_capacitance : 0.001583;
      fall_capacitance : 0.001562;
      max_transition : 1.500;
      clock : "true";
    }
    pin ("Q") {
      direction : "output";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.1600;
      max_transition : 3.077;
      function : "IQ";
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_fall ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.2137, 0.2207, 0.2356, 0.2652, 0.3286, 0.4818, 0.8792", \
            "0.2182, 0.2251, 0.2400, 0.2696, 0.3330, 0.4862, 0.8836", \
            "0.2309, 0.2379, 0.2527, 0.2824, 0.3457, 0.4989, 0.8963", \
            "0.2657, 0.2727, 0.2875, 0.3172, 0.3806, 0.5338, 0.9313", \
            "0.3555, 0.3626, 0.3774, 0.4070, 0.4705, 0.6237, 1.021", \
            "0.5739, 0.5811, 0.5960, 0.6260, 0.6896, 0.8429, 1.241", \
            "1.025, 1.035, 1.054, 1.089, 1.158, 1.313, 1.710");
        }
        cell_rise ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.1884, 0.2007, 0.2317, 0.3109, 0.5149, 1.044, 2.426", \
            "0.1908, 0.2031, 0.2341, 0.3133, 0.5172, 1.047, 2.429", \
            "0.2028, 0.2151, 0.2461, 0.3253, 0.5293, 1.059, 2.441", \
            "0.2416, 0.2538, 0.2848, 0.3640, 0.5679, 1.097, 2.480", \
            "0.3398, 0.3521, 0.3829, 0.4620, 0.6659, 1.195, 2.578", \
            "0.5602, 0.5724, 0.6033, 0.6821, 0.8861, 1.416, 2.799", \
            "1.005, 1.017, 1.048, 1.127, 1.331, 1.861, 3.244");
        }
        fall_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.02820, 0.03258, 0.04376, 0.07070, 0.1406, 0.3332, 0.8496", \
            "0.02817, 0.03247, 0.04376, 0.07066, 0.1406, 0.3332, 0.8498", \
            "0.02816, 0.03248, 0.04376, 0.07066, 0.1406, 0.3332, 0.8496", \
            "0.02811, 0.03255, 0.04371, 0.07066, 0.1407, 0.3331, 0.8498", \
            "0.02784, 0.03279, 0.04392, 0.07071, 0.1406, 0.3332, 0.8496", \
            "0.02905, 0.03348, 0.04455, 0.07108, 0.1407, 0.3332, 0.8498", \
            "0.04261, 0.04768, 0.05916, 0.08360, 0.1487, 0.3359, 0.8497");
        }
        rise_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.04298, 0.05789, 0.09764, 0.2024, 0.4778, 1.196, 3.077", \
            "0.04283, 0.05774, 0.09768, 0.2024, 0.4778, 1.196, 3.077", \
            "0.04275, 0.05762, 0.09763, 0.2024, 0.4772, 1.196, 3.077", \
            "0.04295, 0.05782, 0.09755, 0.2024, 0.4777, 1.196, 3.077", \
            "0.04299, 0.05788, 0.09768, 0.2024, 0.4779, 1.196, 3.077", \
            "0.04353, 0.05832, 0.09789, 0.2025, 0.4774, 1.196, 3.077", \
            "0.04573, 0.06008, 0.09920, 0.2035, 0.4783, 1.196, 3.077");
        }
      }
      timing () {
        related_pin : "P";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_fall ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.2186, 0.2258, 0.2410, 0.2709, 0.3343, 0.4875, 0.8854", \
            "0.2254, 0.2326, 0.2478, 0.2777, 0.3410, 0.4942, 0.8922", \
            "0.2409, 0.2481, 0.2632, 0.2932, 0.3565, 0.5097, 0.9076", \
            "0.2743, 0.2815, 0.2966, 0.3265, 0.3900, 0.5432, 0.9412", \
            "0.3463, 0.3535, 0.3686, 0.3985, 0.4617, 0.6149, 1.013", \
            "0.4752, 0.4823, 0.4976, 0.5276, 0.5910, 0.7442, 1.142", \
            "0.6987, 0.7059, 0.7212, 0.7515, 0.8151, 0.9684, 1.366");
        }
        cell_rise ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.1963, 0.2086, 0.2397, 0.3189, 0.5228, 1.052, 2.434", \
            "0.2032, 0.2156, 0.2466, 0.3259, 0.5299, 1.059, 2.441", \
            "0.2205, 0.2328, 0.2638, 0.3431, 0.5471, 1.076, 2.459", \
            "0.2636, 0.2759, 0.3070, 0.3861, 0.5901, 1.119, 2.502", \
            "0.3629, 0.3752, 0.4063, 0.4854, 0.6893, 1.219, 2.601", \
            "0.5788, 0.5911, 0.6220, 0.7011, 0.9052, 1.435, 2.817", \
            "1.005, 1.017, 1.048, 1.127, 1.331, 1.861, 3.244");
        }
        fall_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.02882, 0.03329, 0.04450, 0.07115, 0.1408, 0.3332, 0.8498", \
            "0.02884, 0.03324, 0.04458, 0.07121, 0.1408, 0.3332, 0.8497", \
            "0.02880, 0.03329, 0.04449, 0.07115, 0.1408, 0.3332, 0.8497", \
            "0.02881, 0.03327, 0.04452, 0.07115, 0.1408, 0.3332, 0.8498", \
            "0.02878, 0.03337, 0.04451, 0.07117, 0.1408, 0.3332, 0.8498", \
            "0.02905, 0.03343, 0.04488, 0.07137, 0.1409, 0.3332, 0.8499", \
            "0.02958, 0.03423, 0.04536, 0.07182, 0.1411, 0.3332, 0.8497");
        }
        rise_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.04318, 0.05810, 0.09754, 0.2024, 0.4777, 1.196, 3.077", \
            "0.04294, 0.05778, 0.09773, 0.2024, 0.4779, 1.196, 3.077", \
            "0.04297, 0.05781, 0.09772, 0.2024, 0.4771, 1.196, 3.077", \
            "0.04319, 0.05806, 0.09757, 0.2021, 0.4771, 1.196, 3.077", \
            "0.04296, 0.05780, 0.09774, 0.2024, 0.4773, 1.196, 3.077", \
            "0.04341, 0.05822, 0.09757, 0.2023, 0.4778, 1.196, 3.077", \
            "0.04431, 0.05897, 0.09843, 0.2027, 0.4779, 1.196, 3.077");
        }
      }
      internal_power () {
        related_pin : "D";
        fall_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.01846, 0.01752, 0.01495, 0.008019, -0.01049, -0.05885, -0.1853", \
            "0.01842, 0.01747, 0.01491, 0.007985, -0.01043, -0.05879, -0.1852", \
            "0.01836, 0.01741, 0.01485, 0.007911, -0.01051, -0.05886, -0.1853", \
            "0.01826, 0.01731, 0.01475, 0.007814, -0.01064, -0.05899, -0.1854", \
            "0.01816, 0.01720, 0.01464, 0.007707, -0.01073, -0.05908, -0.1855", \
            "0.01798, 0.01702, 0.01443, 0.007512, -0.01086, -0.05918, -0.1855", \
            "0.01782, 0.01683, 0.01423, 0.007309, -0.01102, -0.05929, -0.1856");
        }
        rise_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.002853, 0.003948, 0.006764, 0.01401, 0.03238, 0.08083, 0.2071", \
            "0.002673, 0.003757, 0.006578, 0.01382, 0.03268, 0.08113, 0.2074", \
            "0.002706, 0.003784, 0.006601, 0.01384, 0.03248, 0.08094, 0.2072", \
            "0.002499, 0.003587, 0.006403, 0.01364, 0.03228, 0.08075, 0.2070", \
            "0.002314, 0.003405, 0.006213, 0.01344, 0.03209, 0.08057, 0.2069", \
            "0.002133, 0.003214, 0.006005, 0.01321, 0.03186, 0.08037, 0.2067", \
            "0.001949, 0.003022, 0.005797, 0.01298, 0.03163, 0.08015, 0.2066");
        }
      }
      internal_power () {
        related_pin : "P";
        fall_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.01673, 0.01578, 0.01321, 0.006279, -0.01217, -0.06052, -0.1870", \
            "0.01675, 0.01580, 0.01324, 0.006308, -0.01204, -0.06040, -0.1869", \
            "0.01676, 0.01581, 0.01325, 0.006309, -0.01217, -0.06053, -0.1870", \
            "0.01663, 0.01568, 0.01311, 0.006174, -0.01227, -0.06063, -0.1871", \
            "0.01648, 0.01553, 0.01296, 0.006018, -0.01241, -0.06076, -0.1872", \
            "0.01630, 0.01534, 0.01277, 0.005839, -0.01258, -0.06093, -0.1874", \
            "0.01608, 0.01513, 0.01255, 0.005625, -0.01277, -0.06110, -0.1876");
        }
        rise_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.005051, 0.006146, 0.008965, 0.01621, 0.03483, 0.08329, 0.2095", \
            "0.004977, 0.006072, 0.008887, 0.01613, 0.03479, 0.08324, 0.2095", \
            "0.004905, 0.005999, 0.008816, 0.01606, 0.03468, 0.08314, 0.2094", \
            "0.004782, 0.005876, 0.008693, 0.01594, 0.03459, 0.08305, 0.2093", \
            "0.004597, 0.005691, 0.008505, 0.01574, 0.03440, 0.08287, 0.2092", \
            "0.004450, 0.005538, 0.008341, 0.01556, 0.03422, 0.08271, 0.2090", \
            "0.004283, 0.005363, 0.008153, 0.01536, 0.03402, 0.08254, 0.2089");
        }
      }
    }
  }
  cell ("rebank_plat_2") {
    area : 13.76;
    cell_footprint : "rebank_plat";
    cell_leakage_power : 0.001072;
    leakage_power () {
      value : 0.001638;
      when : "!D&!P&!Q";
    }
    leakage_power () {
      value : 0.0008983;
      when : "!D&!P&Q";
    }
    leakage_power () {
      value : 0.001240;
      when : "D&!P&!Q";
    }
    leakage_power () {
      value : 0.0004985;
      when : "D&!P&Q";
    }
    leakage_power () {
      value : 0.001755;
      when : "!D&P&!Q";
    }
    leakage_power () {
      value : 0.0004029;
      when : "D&P&Q";
    }
    latch ("IQ", "IQN") {
      enable : "P";
      data_in : "D";
    }
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      related_bias_pin : "VNB";
      voltage_name : "VGND";
    }
    pg_pin ("VNB") {
      pg_type : "pwell";
      physical_connection : "device_layer";
      voltage_name : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : "nwell";
      physical_connection : "device_layer";
      voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      related_bias_pin : "VPB";
      voltage_name : "VPWR";
    }
    pin ("D") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.001706;
      rise_capacitance : 0.001698;
      fall_capacitance : 0.001714;
      max_transition : 1.500;
      internal_power () {
        fall_power ("power_inputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          values("0.002829, 0.002608, 0.002496, 0.002549, 0.002531, 0.002531, 0.002544");
        }
        rise_power ("power_inputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          values("-0.001561, -0.001754, -0.001687, -0.001600, -0.001575, -0.001584, -0.001574");
        }
      }
      timing () {
        related_pin : "P";
        timing_type : hold_falling;
        fall_constraint ("constraint_3_3") {
          index_1("0.01000, 0.5000, 1.500");
          index_2("0.01000, 0.5000, 1.500");
          values("-0.05878, -0.3133, -0.7516", \
            "-0.2450, -0.5275, -0.9545", \
            "-0.4719, -0.7988, -1.441");
        }
        rise_constraint ("constraint_3_3") {
          index_1("0.01000, 0.5000, 1.500");
          index_2("0.01000, 0.5000, 1.500");
          values("-0.09333, -0.3654, -0.8642", \
            "-0.3476, -0.6245, -1.147", \
            "-0.8087, -1.069, -1.723");
        }
      }
      timing () {
        related_pin : "P";
        timing_type : setup_falling;
        fall_constraint ("constraint_3_3") {
          index_1("0.01000, 0.5000, 1.500");
          index_2("0.01000, 0.5000, 1.500");
          values("0.1977, 0.4475, 0.9911", \
            "0.3675, 0.5946, 1.128", \
            "0.9882, 1.204, 1.637");
        }
        rise_constraint ("constraint_3_3") {
          index_1("0.01000, 0.5000, 1.500");
          index_2("0.01000, 0.5000, 1.500");
          values("0.1230, 0.4024, 0.9248", \
            "0.4329, 0.6973, 1.232", \
            "1.176, 1.395, 1.951");
        }
      }
    }
    pin ("P") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.001419;
      rise_capacitance : 0.001422;
      fall_capacitance : 0.001416;
      max_transition : 1.500;
      clock : "true";
      internal_power () {
        fall_power ("power_inputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          values("0.0009092, 0.0009233, 0.0009116, 0.0009333, 0.0009523, 0.0009977, 0.001006");
        }
        rise_power ("power_inputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          values("-0.00002478, -0.00007438, -0.0001927, -0.0001801, -0.0001834, -0.0001793, -0.0001768");
        }
      }
      timing () {
        related_pin : "P";
        timing_type : min_pulse_width;
        rise_constraint ("constraint_3") {
          index_1("0.01000, 0.5000, 1.500");
          values("0.1301, 0.8383, 2.505");
        }
      }
    }
    pin ("PB") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.001446;
      rise_capacitance : 0.001472;
      fall_capacitance : 0.001419;
      max_transition : 1.500;
      clock : "true";
    }
    pin ("Q") {
      direction : "output";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.3200;
      max_transition : 3.071;
      function : "IQ";
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_fall ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.2507, 0.2598, 0.2779, 0.3118, 0.3794, 0.5346, 0.9328", \
            "0.2550, 0.2641, 0.2821, 0.3160, 0.3836, 0.5388, 0.9370", \
            "0.2675, 0.2766, 0.2946, 0.3285, 0.3962, 0.5514, 0.9495", \
            "0.3023, 0.3114, 0.3294, 0.3633, 0.4309, 0.5861, 0.9843", \
            "0.3921, 0.4012, 0.4192, 0.4531, 0.5207, 0.6759, 1.074", \
            "0.6111, 0.6201, 0.6381, 0.6721, 0.7400, 0.8952, 1.293", \
            "1.086, 1.098, 1.120, 1.158, 1.230, 1.387, 1.785");
        }
        cell_rise ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.1989, 0.2116, 0.2430, 0.3224, 0.5266, 1.056, 2.438", \
            "0.2013, 0.2141, 0.2455, 0.3249, 0.5291, 1.059, 2.441", \
            "0.2136, 0.2264, 0.2577, 0.3371, 0.5412, 1.071, 2.453", \
            "0.2527, 0.2654, 0.2968, 0.3761, 0.5804, 1.110, 2.492", \
            "0.3509, 0.3637, 0.3950, 0.4743, 0.6784, 1.208, 2.591", \
            "0.5726, 0.5854, 0.6166, 0.6957, 0.8999, 1.430, 2.813", \
            "1.021, 1.034, 1.066, 1.145, 1.349, 1.879, 3.262");
        }
        fall_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.03365, 0.03885, 0.05107, 0.07853, 0.1475, 0.3365, 0.8508", \
            "0.03363, 0.03885, 0.05106, 0.07853, 0.1475, 0.3365, 0.8509", \
            "0.03366, 0.03881, 0.05102, 0.07855, 0.1475, 0.3365, 0.8509", \
            "0.03352, 0.03883, 0.05105, 0.07855, 0.1475, 0.3365, 0.8509", \
            "0.03371, 0.03886, 0.05108, 0.07859, 0.1475, 0.3365, 0.8508", \
            "0.03396, 0.03924, 0.05146, 0.07876, 0.1475, 0.3364, 0.8508", \
            "0.04694, 0.05301, 0.06495, 0.09039, 0.1551, 0.3386, 0.8510");
        }
        rise_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.03794, 0.05273, 0.09198, 0.1963, 0.4722, 1.191, 3.071", \
            "0.03792, 0.05273, 0.09198, 0.1965, 0.4722, 1.191, 3.071", \
            "0.03800, 0.05257, 0.09197, 0.1966, 0.4718, 1.191, 3.071", \
            "0.03795, 0.05274, 0.09195, 0.1967, 0.4720, 1.191, 3.071", \
            "0.03806, 0.05261, 0.09197, 0.1967, 0.4717, 1.191, 3.071", \
            "0.03860, 0.05318, 0.09224, 0.1965, 0.4722, 1.190, 3.071", \
            "0.04169, 0.05575, 0.09403, 0.1975, 0.4726, 1.190, 3.071");
        }
      }
      timing () {
        related_pin : "P";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_fall ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.2547, 0.2641, 0.2826, 0.3170, 0.3846, 0.5399, 0.9380", \
            "0.2616, 0.2710, 0.2895, 0.3239, 0.3915, 0.5468, 0.9449", \
            "0.2770, 0.2863, 0.3049, 0.3392, 0.4069, 0.5621, 0.9603", \
            "0.3104, 0.3197, 0.3382, 0.3725, 0.4401, 0.5954, 0.9935", \
            "0.3816, 0.3909, 0.4094, 0.4437, 0.5114, 0.6666, 1.065", \
            "0.5096, 0.5189, 0.5374, 0.5717, 0.6394, 0.7946, 1.193", \
            "0.7319, 0.7412, 0.7599, 0.7944, 0.8622, 1.017, 1.415");
        }
        cell_rise ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.2065, 0.2193, 0.2508, 0.3302, 0.5344, 1.064, 2.446", \
            "0.2135, 0.2263, 0.2578, 0.3372, 0.5415, 1.071, 2.453", \
            "0.2308, 0.2435, 0.2750, 0.3544, 0.5585, 1.088, 2.470", \
            "0.2739, 0.2866, 0.3181, 0.3975, 0.6017, 1.131, 2.514", \
            "0.3733, 0.3861, 0.4175, 0.4968, 0.7010, 1.231, 2.613", \
            "0.5886, 0.6014, 0.6328, 0.7120, 0.9163, 1.446, 2.829", \
            "1.015, 1.028, 1.059, 1.139, 1.343, 1.873, 3.256");
        }
        fall_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.03437, 0.03981, 0.05223, 0.07938, 0.1478, 0.3365, 0.8510", \
            "0.03444, 0.03980, 0.05221, 0.07937, 0.1478, 0.3364, 0.8510", \
            "0.03440, 0.03981, 0.05222, 0.07938, 0.1478, 0.3365, 0.8511", \
            "0.03459, 0.03983, 0.05211, 0.07938, 0.1478, 0.3365, 0.8510", \
            "0.03441, 0.03983, 0.05224, 0.07939, 0.1478, 0.3366, 0.8508", \
            "0.03428, 0.04011, 0.05222, 0.07946, 0.1479, 0.3365, 0.8509", \
            "0.03506, 0.04046, 0.05287, 0.07988, 0.1481, 0.3364, 0.8510");
        }
        rise_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.03799, 0.05285, 0.09204, 0.1967, 0.4715, 1.191, 3.071", \
            "0.03809, 0.05288, 0.09208, 0.1964, 0.4722, 1.190, 3.071", \
            "0.03799, 0.05285, 0.09204, 0.1967, 0.4720, 1.191, 3.071", \
            "0.03801, 0.05286, 0.09205, 0.1967, 0.4722, 1.191, 3.071", \
            "0.03812, 0.05288, 0.09204, 0.1967, 0.4713, 1.191, 3.071", \
            "0.03833, 0.05283, 0.09214, 0.1967, 0.4717, 1.191, 3.071", \
            "0.03933, 0.05399, 0.09281, 0.1967, 0.4723, 1.190, 3.071");
        }
      }
      internal_power () {
        related_pin : "D";
        fall_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.02291, 0.02101, 0.01590, 0.002079, -0.03473, -0.1314, -0.3844", \
            "0.02285, 0.02096, 0.01585, 0.002028, -0.03479, -0.1315, -0.3844", \
            "0.02275, 0.02086, 0.01575, 0.001929, -0.03490, -0.1316, -0.3845", \
            "0.02263, 0.02075, 0.01565, 0.001835, -0.03502, -0.1317, -0.3846", \
            "0.02252, 0.02062, 0.01550, 0.001677, -0.03512, -0.1318, -0.3847", \
            "0.02234, 0.02041, 0.01525, 0.001427, -0.03529, -0.1319, -0.3848", \
            "0.02212, 0.02016, 0.01495, 0.001104, -0.03554, -0.1320, -0.3849");
        }
        rise_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.007778, 0.009975, 0.01561, 0.03008, 0.06726, 0.1642, 0.4173", \
            "0.007474, 0.009667, 0.01531, 0.02979, 0.06716, 0.1641, 0.4172", \
            "0.007485, 0.009675, 0.01530, 0.02978, 0.06709, 0.1640, 0.4171", \
            "0.007326, 0.009517, 0.01515, 0.02962, 0.06696, 0.1639, 0.4170", \
            "0.007134, 0.009325, 0.01495, 0.02940, 0.06674, 0.1637, 0.4168", \
            "0.006926, 0.009096, 0.01468, 0.02910, 0.06642, 0.1635, 0.4166", \
            "0.006689, 0.008843, 0.01440, 0.02877, 0.06605, 0.1631, 0.4163");
        }
      }
      internal_power () {
        related_pin : "P";
        fall_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.02123, 0.01935, 0.01425, 0.0004287, -0.03638, -0.1331, -0.3860", \
            "0.02126, 0.01938, 0.01427, 0.0004502, -0.03628, -0.1329, -0.3859", \
            "0.02126, 0.01937, 0.01426, 0.0004420, -0.03635, -0.1330, -0.3860", \
            "0.02111, 0.01922, 0.01411, 0.0002883, -0.03651, -0.1332, -0.3861", \
            "0.02095, 0.01906, 0.01394, 0.0001185, -0.03665, -0.1333, -0.3863", \
            "0.02078, 0.01888, 0.01375, -0.00006998, -0.03685, -0.1335, -0.3865", \
            "0.02057, 0.01866, 0.01352, -0.0002983, -0.03705, -0.1337, -0.3866");
        }
        rise_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.009305, 0.01150, 0.01714, 0.03162, 0.06901, 0.1660, 0.4190", \
            "0.009282, 0.01148, 0.01711, 0.03160, 0.06897, 0.1659, 0.4190", \
            "0.009281, 0.01147, 0.01711, 0.03159, 0.06889, 0.1658, 0.4189", \
            "0.009156, 0.01135, 0.01698, 0.03146, 0.06881, 0.1658, 0.4188", \
            "0.008973, 0.01117, 0.01680, 0.03127, 0.06860, 0.1655, 0.4186", \
            "0.008808, 0.01099, 0.01660, 0.03105, 0.06837, 0.1654, 0.4185", \
            "0.008620, 0.01079, 0.01637, 0.03079, 0.06811, 0.1651, 0.4183");
        }
      }
    }
  }
}
