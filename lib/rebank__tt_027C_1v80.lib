/* rebank__tt_027C_1v80: Rebank cells characterized with ngspice on Magic-extracted netlists (C parasitics).
   Models: sky130A libs.tech/combined/sky130.lib.spice (mc_mm_switch=0), section tt, 27 C, 1.80 V.
   Written by flow/liberty.py from flow/char.py results; do not edit: make lib regenerates it. */
library ("rebank__tt_027C_1v80") {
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
  nom_temperature : 27.00;
  nom_voltage : 1.800;
  default_cell_leakage_power : 0.0;
  default_input_pin_cap : 0.0;
  default_output_pin_cap : 0.0;
  default_max_transition : 1.5;
  default_operating_conditions : "tt_027C_1v80";
  operating_conditions ("tt_027C_1v80") {
    process : 1.0;
    temperature : 27.00;
    voltage : 1.800;
    tree_type : "balanced_tree";
  }
  voltage_map ("VGND", 0.0);
  voltage_map ("VNB", 0.0);
  voltage_map ("VPB", 1.800);
  voltage_map ("VPWR", 1.800);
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
    cell_leakage_power : 0.001477;
    leakage_power () {
      value : 0.0002398;
      when : "!A";
    }
    leakage_power () {
      value : 0.002714;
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
      capacitance : 0.002416;
      rise_capacitance : 0.002420;
      fall_capacitance : 0.002412;
      max_transition : 1.500;
    }
    pin ("Y") {
      direction : "output";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.1600;
      max_transition : 1.694;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_fall ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.01341, 0.01619, 0.02323, 0.04119, 0.08785, 0.2095, 0.5278", \
            "0.01788, 0.02085, 0.02797, 0.04603, 0.09276, 0.2144, 0.5301", \
            "0.02410, 0.02899, 0.03866, 0.05730, 0.1040, 0.2258, 0.5415", \
            "0.03110, 0.03865, 0.05408, 0.08150, 0.1306, 0.2522, 0.5681", \
            "0.03480, 0.04700, 0.07148, 0.1149, 0.1870, 0.3133, 0.6293", \
            "0.02464, 0.04444, 0.08314, 0.1522, 0.2658, 0.4477, 0.7712", \
            "-0.02632, 0.004055, 0.06520, 0.1747, 0.3552, 0.6420, 1.091");
        }
        cell_rise ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.02416, 0.03062, 0.04693, 0.08817, 0.1949, 0.4723, 1.198", \
            "0.02949, 0.03582, 0.05211, 0.09364, 0.2008, 0.4781, 1.203", \
            "0.04301, 0.04931, 0.06529, 0.1067, 0.2140, 0.4919, 1.217", \
            "0.06652, 0.07677, 0.09701, 0.1384, 0.2455, 0.5236, 1.249", \
            "0.1048, 0.1214, 0.1539, 0.2112, 0.3195, 0.5975, 1.324", \
            "0.1691, 0.1950, 0.2469, 0.3387, 0.4888, 0.7694, 1.495", \
            "0.2861, 0.3243, 0.4028, 0.5477, 0.7878, 1.165, 1.892");
        }
        fall_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.007876, 0.01121, 0.02014, 0.04358, 0.1048, 0.2651, 0.6843", \
            "0.009307, 0.01209, 0.02028, 0.04361, 0.1048, 0.2651, 0.6842", \
            "0.01538, 0.01843, 0.02497, 0.04465, 0.1048, 0.2650, 0.6844", \
            "0.02600, 0.03051, 0.03991, 0.05771, 0.1080, 0.2651, 0.6844", \
            "0.04508, 0.05195, 0.06649, 0.09249, 0.1395, 0.2708, 0.6844", \
            "0.07914, 0.09017, 0.1129, 0.1529, 0.2224, 0.3386, 0.6935", \
            "0.1416, 0.1603, 0.1959, 0.2592, 0.3640, 0.5340, 0.8354");
        }
        rise_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.01947, 0.02784, 0.05007, 0.1077, 0.2597, 0.6551, 1.689", \
            "0.01963, 0.02791, 0.05001, 0.1079, 0.2597, 0.6546, 1.688", \
            "0.02325, 0.03006, 0.05016, 0.1079, 0.2598, 0.6551, 1.689", \
            "0.03739, 0.04417, 0.05934, 0.1094, 0.2596, 0.6548, 1.689", \
            "0.06162, 0.07176, 0.09282, 0.1330, 0.2633, 0.6551, 1.689", \
            "0.1014, 0.1181, 0.1516, 0.2083, 0.3168, 0.6602, 1.689", \
            "0.1667, 0.1924, 0.2464, 0.3412, 0.4921, 0.7728, 1.694");
        }
      }
      internal_power () {
        related_pin : "A";
        fall_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("-0.001465, -0.002682, -0.006003, -0.01489, -0.03822, -0.09942, -0.2595", \
            "-0.001569, -0.002738, -0.005993, -0.01481, -0.03835, -0.09953, -0.2594", \
            "-0.001822, -0.003006, -0.006240, -0.01497, -0.03825, -0.09939, -0.2592", \
            "-0.002120, -0.003362, -0.006637, -0.01535, -0.03856, -0.09965, -0.2593", \
            "-0.002004, -0.003310, -0.006694, -0.01551, -0.03867, -0.09967, -0.2592", \
            "-0.001473, -0.002864, -0.006400, -0.01543, -0.03876, -0.09979, -0.2591", \
            "0.0002821, -0.001254, -0.005064, -0.01449, -0.03829, -0.09966, -0.2589");
        }
        rise_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.007316, 0.008745, 0.01235, 0.02145, 0.04576, 0.1070, 0.2655", \
            "0.006977, 0.008383, 0.01199, 0.02117, 0.04525, 0.1065, 0.2650", \
            "0.007030, 0.008400, 0.01197, 0.02114, 0.04485, 0.1062, 0.2648", \
            "0.007113, 0.008444, 0.01193, 0.02101, 0.04461, 0.1060, 0.2648", \
            "0.007256, 0.008548, 0.01196, 0.02093, 0.04445, 0.1059, 0.2648", \
            "0.007851, 0.009083, 0.01238, 0.02119, 0.04449, 0.1057, 0.2649", \
            "0.009578, 0.01068, 0.01377, 0.02229, 0.04520, 0.1061, 0.2653");
        }
      }
    }
  }
  cell ("rebank_inv_2") {
    area : 5.005;
    cell_footprint : "rebank_inv";
    cell_leakage_power : 0.002951;
    leakage_power () {
      value : 0.0004777;
      when : "!A";
    }
    leakage_power () {
      value : 0.005425;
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
      capacitance : 0.005136;
      rise_capacitance : 0.005164;
      fall_capacitance : 0.005108;
      max_transition : 1.500;
    }
    pin ("Y") {
      direction : "output";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.3200;
      max_transition : 1.691;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_fall ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.01220, 0.01507, 0.02216, 0.04015, 0.08681, 0.2085, 0.5268", \
            "0.01640, 0.01972, 0.02689, 0.04498, 0.09171, 0.2134, 0.5317", \
            "0.02178, 0.02714, 0.03737, 0.05627, 0.1030, 0.2247, 0.5431", \
            "0.02728, 0.03571, 0.05194, 0.08016, 0.1295, 0.2512, 0.5695", \
            "0.02857, 0.04210, 0.06805, 0.1128, 0.1856, 0.3123, 0.6303", \
            "0.01484, 0.03632, 0.07754, 0.1487, 0.2635, 0.4464, 0.7716", \
            "-0.04143, -0.008449, 0.05635, 0.1690, 0.3517, 0.6400, 1.091");
        }
        cell_rise ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.02140, 0.02801, 0.04448, 0.08583, 0.1928, 0.4699, 1.195", \
            "0.02677, 0.03320, 0.04963, 0.09125, 0.1985, 0.4758, 1.201", \
            "0.03994, 0.04683, 0.06283, 0.1043, 0.2116, 0.4895, 1.215", \
            "0.06165, 0.07283, 0.09427, 0.1360, 0.2431, 0.5213, 1.247", \
            "0.09700, 0.1151, 0.1494, 0.2084, 0.3173, 0.5951, 1.321", \
            "0.1572, 0.1850, 0.2397, 0.3341, 0.4861, 0.7671, 1.493", \
            "0.2681, 0.3090, 0.3915, 0.5404, 0.7832, 1.162, 1.890");
        }
        fall_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.006321, 0.009733, 0.01868, 0.04208, 0.1033, 0.2636, 0.6827", \
            "0.008198, 0.01080, 0.01882, 0.04210, 0.1034, 0.2637, 0.6828", \
            "0.01371, 0.01707, 0.02386, 0.04325, 0.1034, 0.2636, 0.6827", \
            "0.02348, 0.02855, 0.03859, 0.05665, 0.1067, 0.2636, 0.6827", \
            "0.04121, 0.04918, 0.06421, 0.09102, 0.1384, 0.2696, 0.6827", \
            "0.07309, 0.08565, 0.1100, 0.1508, 0.2203, 0.3380, 0.6916", \
            "0.1330, 0.1523, 0.1912, 0.2553, 0.3619, 0.5327, 0.8334");
        }
        rise_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.01577, 0.02425, 0.04638, 0.1041, 0.2558, 0.6512, 1.685", \
            "0.01583, 0.02417, 0.04632, 0.1043, 0.2553, 0.6514, 1.685", \
            "0.02068, 0.02689, 0.04668, 0.1043, 0.2561, 0.6512, 1.685", \
            "0.03367, 0.04117, 0.05636, 0.1058, 0.2560, 0.6513, 1.685", \
            "0.05574, 0.06730, 0.08891, 0.1302, 0.2593, 0.6514, 1.685", \
            "0.09160, 0.1107, 0.1459, 0.2053, 0.3141, 0.6568, 1.685", \
            "0.1520, 0.1811, 0.2378, 0.3356, 0.4887, 0.7696, 1.691");
        }
      }
      internal_power () {
        related_pin : "A";
        fall_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("-0.004975, -0.007340, -0.01392, -0.03165, -0.07823, -0.2006, -0.5208", \
            "-0.004895, -0.007234, -0.01367, -0.03126, -0.07844, -0.2008, -0.5210", \
            "-0.006103, -0.008502, -0.01489, -0.03231, -0.07849, -0.2008, -0.5209", \
            "-0.006092, -0.008583, -0.01511, -0.03249, -0.07866, -0.2008, -0.5209", \
            "-0.005806, -0.008429, -0.01520, -0.03280, -0.07909, -0.2011, -0.5210", \
            "-0.004569, -0.007394, -0.01451, -0.03258, -0.07926, -0.2013, -0.5212", \
            "-0.0009335, -0.004078, -0.01178, -0.03069, -0.07830, -0.2011, -0.5211");
        }
        rise_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.01423, 0.01722, 0.02452, 0.04275, 0.08974, 0.2122, 0.5325", \
            "0.01424, 0.01713, 0.02440, 0.04280, 0.08947, 0.2120, 0.5323", \
            "0.01373, 0.01648, 0.02362, 0.04201, 0.08932, 0.2120, 0.5324", \
            "0.01362, 0.01627, 0.02324, 0.04145, 0.08879, 0.2117, 0.5322", \
            "0.01403, 0.01661, 0.02342, 0.04137, 0.08839, 0.2112, 0.5320", \
            "0.01528, 0.01771, 0.02429, 0.04190, 0.08849, 0.2110, 0.5316", \
            "0.01884, 0.02098, 0.02711, 0.04411, 0.08995, 0.2117, 0.5316");
        }
      }
    }
  }
}
