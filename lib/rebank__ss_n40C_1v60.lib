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
}
