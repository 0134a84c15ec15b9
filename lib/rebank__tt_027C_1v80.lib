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
  cell ("rebank_plat_1") {
    area : 12.51;
    cell_footprint : "rebank_plat";
    cell_leakage_power : 0.005556;
    leakage_power () {
      value : 0.008522;
      when : "!D&!P&!Q";
    }
    leakage_power () {
      value : 0.005900;
      when : "!D&!P&Q";
    }
    leakage_power () {
      value : 0.005819;
      when : "D&!P&!Q";
    }
    leakage_power () {
      value : 0.003122;
      when : "D&!P&Q";
    }
    leakage_power () {
      value : 0.007020;
      when : "!D&P&!Q";
    }
    leakage_power () {
      value : 0.002953;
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
      capacitance : 0.001949;
      rise_capacitance : 0.001952;
      fall_capacitance : 0.001947;
      max_transition : 1.500;
      internal_power () {
        fall_power ("power_inputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          values("0.003673, 0.003673, 0.003680, 0.003642, 0.003660, 0.003663, 0.003683");
        }
        rise_power ("power_inputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          values("-0.002304, -0.002355, -0.002186, -0.002241, -0.002195, -0.002189, -0.002177");
        }
      }
      timing () {
        related_pin : "P";
        timing_type : hold_falling;
        fall_constraint ("constraint_3_3") {
          index_1("0.01000, 0.5000, 1.500");
          index_2("0.01000, 0.5000, 1.500");
          values("-0.03701, -0.1901, -0.3806", \
            "-0.1287, -0.3969, -0.6144", \
            "-0.1578, -0.4649, -1.083");
        }
        rise_constraint ("constraint_3_3") {
          index_1("0.01000, 0.5000, 1.500");
          index_2("0.01000, 0.5000, 1.500");
          values("-0.04340, -0.1822, -0.2490", \
            "-0.2049, -0.4410, -0.5298", \
            "-0.3968, -0.6566, -1.165");
        }
      }
      timing () {
        related_pin : "P";
        timing_type : setup_falling;
        fall_constraint ("constraint_3_3") {
          index_1("0.01000, 0.5000, 1.500");
          index_2("0.01000, 0.5000, 1.500");
          values("0.07644, 0.2524, 0.4654", \
            "0.3303, 0.4898, 0.7214", \
            "0.8043, 1.165, 1.374");
        }
        rise_constraint ("constraint_3_3") {
          index_1("0.01000, 0.5000, 1.500");
          index_2("0.01000, 0.5000, 1.500");
          values("0.06387, 0.2171, 0.3157", \
            "0.3647, 0.5367, 0.6425", \
            "0.9015, 1.277, 1.423");
        }
      }
    }
    pin ("P") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.001315;
      rise_capacitance : 0.001320;
      fall_capacitance : 0.001309;
      max_transition : 1.500;
      clock : "true";
      internal_power () {
        fall_power ("power_inputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          values("0.001127, 0.0009993, 0.001138, 0.001239, 0.001251, 0.001214, 0.001150");
        }
        rise_power ("power_inputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          values("0.00008338, 0.0002539, 0.00007669, 0.00003604, 0.00005293, 0.00004835, 0.00005277");
        }
      }
      timing () {
        related_pin : "P";
        timing_type : min_pulse_width;
        rise_constraint ("constraint_3") {
          index_1("0.01000, 0.5000, 1.500");
          values("0.06885, 0.8383, 2.505");
        }
      }
    }
    pin ("PB") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.001573;
      rise_capacitance : 0.001611;
      fall_capacitance : 0.001535;
      max_transition : 1.500;
      clock : "true";
    }
    pin ("Q") {
      direction : "output";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.1600;
      max_transition : 1.692;
      function : "IQ";
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_fall ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.1204, 0.1257, 0.1368, 0.1596, 0.2094, 0.3316, 0.6484", \
            "0.1237, 0.1289, 0.1401, 0.1629, 0.2126, 0.3349, 0.6518", \
            "0.1341, 0.1393, 0.1505, 0.1733, 0.2230, 0.3453, 0.6623", \
            "0.1638, 0.1690, 0.1801, 0.2029, 0.2527, 0.3750, 0.6922", \
            "0.2343, 0.2398, 0.2515, 0.2748, 0.3250, 0.4474, 0.7650", \
            "0.3547, 0.3618, 0.3766, 0.4039, 0.4574, 0.5815, 0.8994", \
            "0.5455, 0.5551, 0.5751, 0.6104, 0.6717, 0.7985, 1.118");
        }
        cell_rise ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.1074, 0.1142, 0.1310, 0.1729, 0.2804, 0.5580, 1.283", \
            "0.1100, 0.1168, 0.1335, 0.1754, 0.2828, 0.5605, 1.286", \
            "0.1205, 0.1273, 0.1440, 0.1859, 0.2935, 0.5711, 1.297", \
            "0.1501, 0.1569, 0.1735, 0.2153, 0.3224, 0.6005, 1.326", \
            "0.2084, 0.2154, 0.2323, 0.2741, 0.3813, 0.6596, 1.385", \
            "0.2904, 0.2990, 0.3174, 0.3595, 0.4668, 0.7452, 1.471", \
            "0.3602, 0.3747, 0.4027, 0.4525, 0.5602, 0.8382, 1.565");
        }
        fall_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.01941, 0.02308, 0.03205, 0.05380, 0.1113, 0.2685, 0.6872", \
            "0.01943, 0.02307, 0.03203, 0.05385, 0.1113, 0.2685, 0.6872", \
            "0.01946, 0.02309, 0.03207, 0.05386, 0.1113, 0.2685, 0.6872", \
            "0.01951, 0.02316, 0.03211, 0.05391, 0.1113, 0.2684, 0.6872", \
            "0.02193, 0.02558, 0.03402, 0.05513, 0.1118, 0.2685, 0.6867", \
            "0.03101, 0.03513, 0.04391, 0.06385, 0.1177, 0.2708, 0.6873", \
            "0.04571, 0.05117, 0.06212, 0.08272, 0.1318, 0.2761, 0.6898");
        }
        rise_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.02511, 0.03281, 0.05397, 0.1110, 0.2628, 0.6577, 1.691", \
            "0.02495, 0.03273, 0.05387, 0.1111, 0.2623, 0.6578, 1.692", \
            "0.02514, 0.03283, 0.05399, 0.1110, 0.2623, 0.6578, 1.692", \
            "0.02494, 0.03287, 0.05413, 0.1113, 0.2627, 0.6579, 1.692", \
            "0.02770, 0.03511, 0.05556, 0.1119, 0.2629, 0.6581, 1.692", \
            "0.03744, 0.04357, 0.06101, 0.1139, 0.2637, 0.6584, 1.692", \
            "0.06731, 0.07452, 0.08979, 0.1301, 0.2671, 0.6597, 1.692");
        }
      }
      timing () {
        related_pin : "P";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_fall ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.1243, 0.1296, 0.1410, 0.1639, 0.2137, 0.3359, 0.6541", \
            "0.1300, 0.1353, 0.1467, 0.1696, 0.2194, 0.3416, 0.6598", \
            "0.1428, 0.1482, 0.1595, 0.1824, 0.2322, 0.3545, 0.6727", \
            "0.1678, 0.1731, 0.1845, 0.2074, 0.2572, 0.3794, 0.6977", \
            "0.2054, 0.2107, 0.2221, 0.2451, 0.2950, 0.4173, 0.7356", \
            "0.2518, 0.2572, 0.2687, 0.2919, 0.3418, 0.4641, 0.7824", \
            "0.2909, 0.2967, 0.3088, 0.3326, 0.3831, 0.5056, 0.8239");
        }
        cell_rise ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.1127, 0.1196, 0.1364, 0.1784, 0.2859, 0.5634, 1.289", \
            "0.1186, 0.1255, 0.1423, 0.1843, 0.2917, 0.5693, 1.295", \
            "0.1337, 0.1406, 0.1574, 0.1993, 0.3067, 0.5844, 1.310", \
            "0.1684, 0.1752, 0.1920, 0.2339, 0.3413, 0.6190, 1.344", \
            "0.2324, 0.2392, 0.2560, 0.2979, 0.4053, 0.6832, 1.409", \
            "0.3368, 0.3438, 0.3606, 0.4026, 0.5102, 0.7881, 1.514", \
            "0.5039, 0.5113, 0.5286, 0.5707, 0.6782, 0.9564, 1.682");
        }
        fall_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.01989, 0.02359, 0.03252, 0.05414, 0.1113, 0.2685, 0.6872", \
            "0.01986, 0.02353, 0.03245, 0.05412, 0.1114, 0.2684, 0.6872", \
            "0.01986, 0.02353, 0.03243, 0.05412, 0.1114, 0.2684, 0.6872", \
            "0.01991, 0.02360, 0.03252, 0.05418, 0.1113, 0.2685, 0.6872", \
            "0.02013, 0.02379, 0.03271, 0.05422, 0.1114, 0.2684, 0.6872", \
            "0.02062, 0.02439, 0.03324, 0.05469, 0.1116, 0.2684, 0.6872", \
            "0.02302, 0.02661, 0.03525, 0.05608, 0.1124, 0.2687, 0.6871");
        }
        rise_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.02493, 0.03285, 0.05401, 0.1113, 0.2622, 0.6578, 1.692", \
            "0.02497, 0.03286, 0.05400, 0.1112, 0.2623, 0.6579, 1.692", \
            "0.02522, 0.03294, 0.05407, 0.1110, 0.2624, 0.6577, 1.692", \
            "0.02521, 0.03297, 0.05415, 0.1111, 0.2623, 0.6579, 1.692", \
            "0.02539, 0.03329, 0.05433, 0.1112, 0.2627, 0.6578, 1.692", \
            "0.02677, 0.03432, 0.05513, 0.1117, 0.2628, 0.6575, 1.692", \
            "0.03011, 0.03723, 0.05683, 0.1124, 0.2626, 0.6576, 1.692");
        }
      }
      internal_power () {
        related_pin : "D";
        fall_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.02373, 0.02256, 0.01932, 0.01064, -0.01270, -0.07384, -0.2337", \
            "0.02370, 0.02252, 0.01932, 0.01061, -0.01273, -0.07389, -0.2337", \
            "0.02342, 0.02224, 0.01906, 0.01034, -0.01295, -0.07409, -0.2339", \
            "0.02326, 0.02207, 0.01887, 0.01016, -0.01305, -0.07419, -0.2339", \
            "0.02318, 0.02196, 0.01871, 0.01000, -0.01319, -0.07427, -0.2339", \
            "0.02332, 0.02206, 0.01876, 0.01004, -0.01311, -0.07414, -0.2337", \
            "0.02427, 0.02296, 0.01960, 0.01080, -0.01237, -0.07334, -0.2331");
        }
        rise_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.003530, 0.004965, 0.008540, 0.01776, 0.04138, 0.1027, 0.2618", \
            "0.003464, 0.004868, 0.008458, 0.01770, 0.04130, 0.1026, 0.2617", \
            "0.003062, 0.004467, 0.008276, 0.01737, 0.04106, 0.1024, 0.2616", \
            "0.002894, 0.004279, 0.007917, 0.01708, 0.04073, 0.1021, 0.2613", \
            "0.002928, 0.004292, 0.007827, 0.01697, 0.04062, 0.1020, 0.2615", \
            "0.003568, 0.004898, 0.008374, 0.01744, 0.04104, 0.1025, 0.2622", \
            "0.005848, 0.007136, 0.01054, 0.01950, 0.04300, 0.1044, 0.2645");
        }
      }
      internal_power () {
        related_pin : "P";
        fall_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.02144, 0.02024, 0.01707, 0.008371, -0.01495, -0.07611, -0.2362", \
            "0.02128, 0.02011, 0.01697, 0.008233, -0.01485, -0.07600, -0.2360", \
            "0.02131, 0.02013, 0.01694, 0.008235, -0.01507, -0.07621, -0.2363", \
            "0.02110, 0.01991, 0.01673, 0.008015, -0.01525, -0.07640, -0.2364", \
            "0.02091, 0.01972, 0.01650, 0.007802, -0.01544, -0.07658, -0.2366", \
            "0.02083, 0.01962, 0.01639, 0.007699, -0.01551, -0.07662, -0.2367", \
            "0.02128, 0.02006, 0.01681, 0.008105, -0.01506, -0.07614, -0.2362");
        }
        rise_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.006347, 0.007752, 0.01136, 0.02059, 0.04416, 0.1055, 0.2646", \
            "0.006133, 0.007539, 0.01115, 0.02038, 0.04403, 0.1053, 0.2645", \
            "0.005957, 0.007363, 0.01097, 0.02020, 0.04382, 0.1051, 0.2643", \
            "0.005749, 0.007154, 0.01076, 0.01997, 0.04359, 0.1049, 0.2641", \
            "0.005569, 0.006960, 0.01054, 0.01974, 0.04335, 0.1047, 0.2640", \
            "0.005401, 0.006778, 0.01034, 0.01952, 0.04318, 0.1046, 0.2641", \
            "0.005326, 0.006686, 0.01022, 0.01937, 0.04304, 0.1044, 0.2644");
        }
      }
    }
  }
  cell ("rebank_plat_2") {
    area : 13.76;
    cell_footprint : "rebank_plat";
    cell_leakage_power : 0.007001;
    leakage_power () {
      value : 0.01128;
      when : "!D&!P&!Q";
    }
    leakage_power () {
      value : 0.006031;
      when : "!D&!P&Q";
    }
    leakage_power () {
      value : 0.008577;
      when : "D&!P&!Q";
    }
    leakage_power () {
      value : 0.003202;
      when : "D&!P&Q";
    }
    leakage_power () {
      value : 0.009726;
      when : "!D&P&!Q";
    }
    leakage_power () {
      value : 0.003191;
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
      capacitance : 0.001640;
      rise_capacitance : 0.001637;
      fall_capacitance : 0.001642;
      max_transition : 1.500;
      internal_power () {
        fall_power ("power_inputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          values("0.002973, 0.003086, 0.003120, 0.003101, 0.003098, 0.003118, 0.003135");
        }
        rise_power ("power_inputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          values("-0.001899, -0.001884, -0.001916, -0.001915, -0.001918, -0.001897, -0.001884");
        }
      }
      timing () {
        related_pin : "P";
        timing_type : hold_falling;
        fall_constraint ("constraint_3_3") {
          index_1("0.01000, 0.5000, 1.500");
          index_2("0.01000, 0.5000, 1.500");
          values("-0.03701, -0.2059, -0.4244", \
            "-0.1287, -0.3969, -0.6285", \
            "-0.1578, -0.4649, -1.083");
        }
        rise_constraint ("constraint_3_3") {
          index_1("0.01000, 0.5000, 1.500");
          index_2("0.01000, 0.5000, 1.500");
          values("-0.04980, -0.1980, -0.2929", \
            "-0.2049, -0.4410, -0.5580", \
            "-0.3968, -0.6741, -1.185");
        }
      }
      timing () {
        related_pin : "P";
        timing_type : setup_falling;
        fall_constraint ("constraint_3_3") {
          index_1("0.01000, 0.5000, 1.500");
          index_2("0.01000, 0.5000, 1.500");
          values("0.09617, 0.2826, 0.5280", \
            "0.3191, 0.4859, 0.7448", \
            "0.7771, 1.134, 1.364");
        }
        rise_constraint ("constraint_3_3") {
          index_1("0.01000, 0.5000, 1.500");
          index_2("0.01000, 0.5000, 1.500");
          values("0.07031, 0.2323, 0.3542", \
            "0.3631, 0.5405, 0.6720", \
            "0.8950, 1.269, 1.448");
        }
      }
    }
    pin ("P") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.001445;
      rise_capacitance : 0.001450;
      fall_capacitance : 0.001440;
      max_transition : 1.500;
      clock : "true";
      internal_power () {
        fall_power ("power_inputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          values("0.001411, 0.001441, 0.001444, 0.001520, 0.001548, 0.001488, 0.001421");
        }
        rise_power ("power_inputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          values("-0.0004672, -0.0004128, -0.0002686, -0.0002931, -0.0003136, -0.0003069, -0.0003026");
        }
      }
      timing () {
        related_pin : "P";
        timing_type : min_pulse_width;
        rise_constraint ("constraint_3") {
          index_1("0.01000, 0.5000, 1.500");
          values("0.07564, 0.8383, 2.505");
        }
      }
    }
    pin ("PB") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.001465;
      rise_capacitance : 0.001502;
      fall_capacitance : 0.001428;
      max_transition : 1.500;
      clock : "true";
    }
    pin ("Q") {
      direction : "output";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.3200;
      max_transition : 1.689;
      function : "IQ";
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_fall ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.1394, 0.1460, 0.1593, 0.1850, 0.2375, 0.3608, 0.6793", \
            "0.1426, 0.1492, 0.1625, 0.1882, 0.2407, 0.3641, 0.6825", \
            "0.1529, 0.1595, 0.1729, 0.1985, 0.2510, 0.3744, 0.6928", \
            "0.1823, 0.1889, 0.2023, 0.2279, 0.2804, 0.4038, 0.7223", \
            "0.2554, 0.2621, 0.2756, 0.3014, 0.3539, 0.4774, 0.7959", \
            "0.3890, 0.3976, 0.4145, 0.4444, 0.5007, 0.6255, 0.9437", \
            "0.6014, 0.6129, 0.6357, 0.6748, 0.7404, 0.8697, 1.189");
        }
        cell_rise ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.1164, 0.1238, 0.1412, 0.1834, 0.2911, 0.5688, 1.294", \
            "0.1190, 0.1265, 0.1438, 0.1861, 0.2938, 0.5715, 1.297", \
            "0.1297, 0.1371, 0.1545, 0.1967, 0.3045, 0.5822, 1.308", \
            "0.1594, 0.1669, 0.1842, 0.2263, 0.3337, 0.6119, 1.337", \
            "0.2210, 0.2288, 0.2464, 0.2885, 0.3959, 0.6742, 1.400", \
            "0.3114, 0.3211, 0.3406, 0.3834, 0.4909, 0.7691, 1.495", \
            "0.4055, 0.4208, 0.4495, 0.4993, 0.6068, 0.8844, 1.611");
        }
        fall_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.02268, 0.02688, 0.03637, 0.05848, 0.1149, 0.2698, 0.6875", \
            "0.02270, 0.02690, 0.03639, 0.05847, 0.1151, 0.2698, 0.6872", \
            "0.02264, 0.02683, 0.03637, 0.05852, 0.1150, 0.2697, 0.6873", \
            "0.02268, 0.02685, 0.03642, 0.05853, 0.1151, 0.2698, 0.6873", \
            "0.02391, 0.02804, 0.03732, 0.05903, 0.1153, 0.2698, 0.6874", \
            "0.03425, 0.03901, 0.04844, 0.06873, 0.1217, 0.2720, 0.6875", \
            "0.05177, 0.05775, 0.06973, 0.09132, 0.1403, 0.2803, 0.6901");
        }
        rise_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.02363, 0.03125, 0.05200, 0.1085, 0.2599, 0.6551, 1.689", \
            "0.02361, 0.03123, 0.05203, 0.1085, 0.2600, 0.6548, 1.689", \
            "0.02364, 0.03125, 0.05203, 0.1085, 0.2594, 0.6549, 1.689", \
            "0.02379, 0.03147, 0.05208, 0.1084, 0.2598, 0.6551, 1.689", \
            "0.02637, 0.03368, 0.05361, 0.1091, 0.2600, 0.6552, 1.689", \
            "0.03617, 0.04255, 0.06017, 0.1118, 0.2612, 0.6555, 1.689", \
            "0.06328, 0.07080, 0.08655, 0.1271, 0.2644, 0.6561, 1.689");
        }
      }
      timing () {
        related_pin : "P";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_fall ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.1426, 0.1494, 0.1631, 0.1889, 0.2415, 0.3648, 0.6833", \
            "0.1484, 0.1551, 0.1688, 0.1947, 0.2472, 0.3706, 0.6890", \
            "0.1611, 0.1679, 0.1816, 0.2074, 0.2600, 0.3833, 0.7017", \
            "0.1858, 0.1926, 0.2062, 0.2321, 0.2846, 0.4080, 0.7264", \
            "0.2229, 0.2297, 0.2433, 0.2692, 0.3217, 0.4451, 0.7635", \
            "0.2688, 0.2756, 0.2893, 0.3153, 0.3679, 0.4913, 0.8096", \
            "0.3080, 0.3151, 0.3291, 0.3554, 0.4085, 0.5320, 0.8503");
        }
        cell_rise ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.1216, 0.1291, 0.1465, 0.1888, 0.2966, 0.5742, 1.300", \
            "0.1275, 0.1350, 0.1524, 0.1947, 0.3025, 0.5801, 1.306", \
            "0.1426, 0.1501, 0.1675, 0.2098, 0.3175, 0.5952, 1.321", \
            "0.1772, 0.1847, 0.2021, 0.2443, 0.3521, 0.6299, 1.355", \
            "0.2413, 0.2488, 0.2662, 0.3084, 0.4157, 0.6939, 1.420", \
            "0.3461, 0.3538, 0.3713, 0.4135, 0.5211, 0.7993, 1.525", \
            "0.5152, 0.5234, 0.5415, 0.5839, 0.6916, 0.9696, 1.696");
        }
        fall_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.02322, 0.02750, 0.03705, 0.05893, 0.1152, 0.2698, 0.6873", \
            "0.02320, 0.02757, 0.03698, 0.05894, 0.1152, 0.2699, 0.6875", \
            "0.02324, 0.02755, 0.03705, 0.05891, 0.1151, 0.2698, 0.6873", \
            "0.02324, 0.02748, 0.03706, 0.05895, 0.1152, 0.2697, 0.6875", \
            "0.02328, 0.02761, 0.03713, 0.05899, 0.1151, 0.2698, 0.6873", \
            "0.02364, 0.02800, 0.03747, 0.05926, 0.1153, 0.2698, 0.6874", \
            "0.02514, 0.02949, 0.03885, 0.06024, 0.1159, 0.2699, 0.6872");
        }
        rise_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.02370, 0.03140, 0.05206, 0.1085, 0.2598, 0.6545, 1.689", \
            "0.02368, 0.03141, 0.05205, 0.1085, 0.2598, 0.6545, 1.689", \
            "0.02369, 0.03141, 0.05205, 0.1085, 0.2596, 0.6548, 1.689", \
            "0.02369, 0.03137, 0.05213, 0.1086, 0.2598, 0.6551, 1.689", \
            "0.02413, 0.03173, 0.05233, 0.1087, 0.2595, 0.6551, 1.689", \
            "0.02533, 0.03272, 0.05313, 0.1090, 0.2595, 0.6550, 1.689", \
            "0.02857, 0.03581, 0.05509, 0.1098, 0.2599, 0.6551, 1.689");
        }
      }
      internal_power () {
        related_pin : "D";
        fall_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.02954, 0.02716, 0.02077, 0.003452, -0.04295, -0.1652, -0.4853", \
            "0.02947, 0.02708, 0.02070, 0.003407, -0.04304, -0.1653, -0.4854", \
            "0.02934, 0.02699, 0.02049, 0.003231, -0.04331, -0.1656, -0.4857", \
            "0.02905, 0.02672, 0.02022, 0.002947, -0.04352, -0.1657, -0.4858", \
            "0.02888, 0.02643, 0.01993, 0.002569, -0.04375, -0.1659, -0.4859", \
            "0.02903, 0.02648, 0.01985, 0.002376, -0.04387, -0.1659, -0.4858", \
            "0.03011, 0.02744, 0.02062, 0.002953, -0.04336, -0.1653, -0.4852");
        }
        rise_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.009949, 0.01276, 0.01993, 0.03842, 0.08572, 0.2084, 0.5288", \
            "0.009780, 0.01253, 0.01974, 0.03822, 0.08569, 0.2084, 0.5288", \
            "0.009417, 0.01241, 0.01951, 0.03796, 0.08539, 0.2081, 0.5284", \
            "0.009221, 0.01188, 0.01938, 0.03751, 0.08493, 0.2077, 0.5281", \
            "0.009168, 0.01190, 0.01897, 0.03726, 0.08459, 0.2074, 0.5280", \
            "0.009719, 0.01238, 0.01933, 0.03747, 0.08465, 0.2075, 0.5282", \
            "0.01194, 0.01450, 0.02128, 0.03918, 0.08613, 0.2089, 0.5297");
        }
      }
      internal_power () {
        related_pin : "P";
        fall_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.02729, 0.02489, 0.01858, 0.001178, -0.04517, -0.1674, -0.4875", \
            "0.02731, 0.02490, 0.01851, 0.001199, -0.04519, -0.1674, -0.4875", \
            "0.02727, 0.02490, 0.01849, 0.001168, -0.04530, -0.1675, -0.4876", \
            "0.02705, 0.02470, 0.01818, 0.0009403, -0.04545, -0.1677, -0.4878", \
            "0.02683, 0.02442, 0.01799, 0.0006516, -0.04573, -0.1679, -0.4880", \
            "0.02672, 0.02429, 0.01783, 0.0004799, -0.04587, -0.1680, -0.4881", \
            "0.02711, 0.02465, 0.01813, 0.0007576, -0.04554, -0.1677, -0.4877");
        }
        rise_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.01200, 0.01480, 0.02201, 0.04048, 0.08789, 0.2106, 0.5309", \
            "0.01198, 0.01478, 0.02199, 0.04046, 0.08780, 0.2105, 0.5309", \
            "0.01187, 0.01467, 0.02188, 0.04034, 0.08768, 0.2104, 0.5307", \
            "0.01161, 0.01441, 0.02161, 0.04005, 0.08743, 0.2101, 0.5305", \
            "0.01143, 0.01421, 0.02138, 0.03979, 0.08711, 0.2099, 0.5303", \
            "0.01129, 0.01404, 0.02115, 0.03950, 0.08682, 0.2096, 0.5301", \
            "0.01113, 0.01385, 0.02091, 0.03920, 0.08654, 0.2094, 0.5300");
        }
      }
    }
  }
}
