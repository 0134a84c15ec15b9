/* rebank__fs_027C_1v80: Rebank cells characterized with ngspice on Magic-extracted netlists (C parasitics).
   Models: sky130A libs.tech/combined/sky130.lib.spice (mc_mm_switch=0), section fs, 27 C, 1.80 V.
   Written by flow/liberty.py from flow/char.py results; do not edit: make lib regenerates it. */
library ("rebank__fs_027C_1v80") {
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
  default_operating_conditions : "fs_027C_1v80";
  operating_conditions ("fs_027C_1v80") {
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
    cell_leakage_power : 0.001526;
    leakage_power () {
      value : 0.00003334;
      when : "!A";
    }
    leakage_power () {
      value : 0.003019;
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
      capacitance : 0.002437;
      rise_capacitance : 0.002425;
      fall_capacitance : 0.002450;
      max_transition : 1.500;
    }
    pin ("Y") {
      direction : "output";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.1600;
      max_transition : 1.452;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_fall ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.01498, 0.01814, 0.02609, 0.04628, 0.09868, 0.2351, 0.5920", \
            "0.01992, 0.02312, 0.03118, 0.05152, 0.1040, 0.2404, 0.5964", \
            "0.02857, 0.03350, 0.04330, 0.06374, 0.1163, 0.2529, 0.6089", \
            "0.04096, 0.04865, 0.06417, 0.09188, 0.1451, 0.2817, 0.6378", \
            "0.05752, 0.06947, 0.09417, 0.1379, 0.2105, 0.3484, 0.7045", \
            "0.07750, 0.09632, 0.1351, 0.2042, 0.3184, 0.5022, 0.8590", \
            "0.09646, 0.1258, 0.1860, 0.2943, 0.4753, 0.7636, 1.218");
        }
        cell_rise ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.02128, 0.02659, 0.04007, 0.07437, 0.1633, 0.3942, 0.9985", \
            "0.02625, 0.03150, 0.04505, 0.07954, 0.1687, 0.3997, 1.004", \
            "0.03794, 0.04416, 0.05745, 0.09192, 0.1813, 0.4125, 1.017", \
            "0.05564, 0.06550, 0.08506, 0.1214, 0.2106, 0.4422, 1.047", \
            "0.07964, 0.09596, 0.1279, 0.1837, 0.2796, 0.5109, 1.116", \
            "0.1117, 0.1370, 0.1879, 0.2784, 0.4252, 0.6708, 1.275", \
            "0.1547, 0.1917, 0.2683, 0.4110, 0.6481, 1.017, 1.644");
        }
        fall_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.008846, 0.01262, 0.02264, 0.04893, 0.1176, 0.2974, 0.7675", \
            "0.009711, 0.01304, 0.02273, 0.04900, 0.1177, 0.2974, 0.7680", \
            "0.01563, 0.01873, 0.02594, 0.04929, 0.1177, 0.2976, 0.7680", \
            "0.02641, 0.03101, 0.04049, 0.05922, 0.1191, 0.2974, 0.7677", \
            "0.04535, 0.05274, 0.06736, 0.09352, 0.1432, 0.2997, 0.7680", \
            "0.07963, 0.09102, 0.1140, 0.1542, 0.2244, 0.3516, 0.7696", \
            "0.1433, 0.1598, 0.1958, 0.2598, 0.3661, 0.5396, 0.8743");
        }
        rise_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.01701, 0.02388, 0.04264, 0.09140, 0.2187, 0.5525, 1.423", \
            "0.01687, 0.02394, 0.04268, 0.09130, 0.2189, 0.5524, 1.423", \
            "0.02269, 0.02779, 0.04367, 0.09134, 0.2189, 0.5524, 1.423", \
            "0.03705, 0.04319, 0.05647, 0.09523, 0.2196, 0.5519, 1.423", \
            "0.06158, 0.07142, 0.09141, 0.1276, 0.2289, 0.5521, 1.423", \
            "0.1005, 0.1166, 0.1499, 0.2060, 0.3018, 0.5703, 1.423", \
            "0.1651, 0.1905, 0.2441, 0.3393, 0.4865, 0.7295, 1.452");
        }
      }
      internal_power () {
        related_pin : "A";
        fall_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("-0.001618, -0.002867, -0.006142, -0.01499, -0.03841, -0.09961, -0.2597", \
            "-0.001981, -0.003150, -0.006379, -0.01516, -0.03825, -0.09942, -0.2594", \
            "-0.002480, -0.003717, -0.006915, -0.01561, -0.03865, -0.09977, -0.2597", \
            "-0.002389, -0.003624, -0.006901, -0.01559, -0.03863, -0.09968, -0.2596", \
            "-0.002248, -0.003565, -0.006967, -0.01579, -0.03889, -0.09986, -0.2596", \
            "-0.001592, -0.003004, -0.006573, -0.01564, -0.03903, -0.1001, -0.2597", \
            "0.0004962, -0.001073, -0.004944, -0.01448, -0.03839, -0.09985, -0.2597");
        }
        rise_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.007734, 0.009203, 0.01278, 0.02185, 0.04602, 0.1072, 0.2668", \
            "0.007733, 0.009166, 0.01277, 0.02192, 0.04568, 0.1069, 0.2665", \
            "0.007521, 0.008887, 0.01244, 0.02161, 0.04523, 0.1065, 0.2662", \
            "0.007555, 0.008886, 0.01236, 0.02145, 0.04505, 0.1064, 0.2662", \
            "0.007751, 0.009037, 0.01244, 0.02140, 0.04490, 0.1063, 0.2661", \
            "0.008472, 0.009691, 0.01297, 0.02175, 0.04500, 0.1062, 0.2661", \
            "0.01051, 0.01158, 0.01463, 0.02308, 0.04590, 0.1066, 0.2663");
        }
      }
    }
  }
  cell ("rebank_inv_2") {
    area : 5.005;
    cell_footprint : "rebank_inv";
    cell_leakage_power : 0.003050;
    leakage_power () {
      value : 0.00006474;
      when : "!A";
    }
    leakage_power () {
      value : 0.006034;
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
      capacitance : 0.005185;
      rise_capacitance : 0.005188;
      fall_capacitance : 0.005182;
      max_transition : 1.500;
    }
    pin ("Y") {
      direction : "output";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.3200;
      max_transition : 1.449;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_fall ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.01358, 0.01684, 0.02487, 0.04509, 0.09748, 0.2339, 0.5908", \
            "0.01844, 0.02180, 0.02993, 0.05031, 0.1027, 0.2392, 0.5961", \
            "0.02622, 0.03159, 0.04195, 0.06255, 0.1151, 0.2517, 0.6087", \
            "0.03709, 0.04563, 0.06199, 0.09050, 0.1439, 0.2805, 0.6375", \
            "0.05144, 0.06481, 0.09067, 0.1357, 0.2093, 0.3472, 0.7040", \
            "0.06760, 0.08868, 0.1295, 0.2006, 0.3162, 0.5010, 0.8583", \
            "0.08172, 0.1139, 0.1772, 0.2886, 0.4716, 0.7615, 1.217");
        }
        cell_rise ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.01883, 0.02433, 0.03799, 0.07233, 0.1612, 0.3923, 0.9965", \
            "0.02395, 0.02929, 0.04293, 0.07751, 0.1667, 0.3977, 1.002", \
            "0.03490, 0.04169, 0.05533, 0.08987, 0.1793, 0.4106, 1.015", \
            "0.05053, 0.06153, 0.08232, 0.1194, 0.2085, 0.4402, 1.045", \
            "0.07159, 0.08956, 0.1233, 0.1809, 0.2775, 0.5089, 1.114", \
            "0.09926, 0.1268, 0.1805, 0.2737, 0.4223, 0.6687, 1.273", \
            "0.1367, 0.1763, 0.2568, 0.4034, 0.6434, 1.014, 1.642");
        }
        fall_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.007103, 0.01095, 0.02098, 0.04725, 0.1160, 0.2959, 0.7660", \
            "0.008330, 0.01151, 0.02095, 0.04724, 0.1159, 0.2957, 0.7661", \
            "0.01392, 0.01728, 0.02456, 0.04762, 0.1160, 0.2959, 0.7662", \
            "0.02374, 0.02892, 0.03890, 0.05791, 0.1176, 0.2959, 0.7662", \
            "0.04133, 0.04938, 0.06501, 0.09202, 0.1423, 0.2980, 0.7661", \
            "0.07341, 0.08583, 0.1105, 0.1519, 0.2227, 0.3501, 0.7682", \
            "0.1333, 0.1524, 0.1909, 0.2560, 0.3641, 0.5383, 0.8730");
        }
        rise_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.01369, 0.02073, 0.03944, 0.08810, 0.2164, 0.5491, 1.420", \
            "0.01393, 0.02080, 0.03942, 0.08823, 0.2160, 0.5494, 1.420", \
            "0.02068, 0.02522, 0.04074, 0.08822, 0.2161, 0.5487, 1.420", \
            "0.03351, 0.04063, 0.05432, 0.09257, 0.2165, 0.5492, 1.420", \
            "0.05562, 0.06688, 0.08820, 0.1255, 0.2261, 0.5494, 1.420", \
            "0.09069, 0.1094, 0.1452, 0.2031, 0.2999, 0.5675, 1.420", \
            "0.1502, 0.1788, 0.2357, 0.3334, 0.4833, 0.7273, 1.449");
        }
      }
      internal_power () {
        related_pin : "A";
        fall_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("-0.005619, -0.007794, -0.01424, -0.03196, -0.07890, -0.2013, -0.5215", \
            "-0.005831, -0.008082, -0.01445, -0.03196, -0.07929, -0.2016, -0.5218", \
            "-0.006033, -0.008365, -0.01472, -0.03206, -0.07872, -0.2010, -0.5211", \
            "-0.006538, -0.009029, -0.01556, -0.03290, -0.07929, -0.2014, -0.5214", \
            "-0.006179, -0.008824, -0.01563, -0.03326, -0.07962, -0.2015, -0.5214", \
            "-0.004721, -0.007588, -0.01477, -0.03294, -0.07969, -0.2017, -0.5215", \
            "-0.0003606, -0.003571, -0.01141, -0.03054, -0.07840, -0.2013, -0.5215");
        }
        rise_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.01538, 0.01811, 0.02525, 0.04349, 0.08976, 0.2121, 0.5324", \
            "0.01453, 0.01739, 0.02465, 0.04300, 0.09012, 0.2126, 0.5329", \
            "0.01425, 0.01700, 0.02414, 0.04251, 0.08996, 0.2125, 0.5330", \
            "0.01437, 0.01702, 0.02400, 0.04219, 0.08947, 0.2122, 0.5328", \
            "0.01487, 0.01743, 0.02422, 0.04214, 0.08913, 0.2119, 0.5326", \
            "0.01636, 0.01877, 0.02530, 0.04283, 0.08937, 0.2117, 0.5323", \
            "0.02059, 0.02267, 0.02869, 0.04555, 0.09123, 0.2126, 0.5325");
        }
      }
    }
  }
  cell ("rebank_plat_1") {
    area : 12.51;
    cell_footprint : "rebank_plat";
    cell_leakage_power : 0.006012;
    leakage_power () {
      value : 0.009535;
      when : "!D&!P&!Q";
    }
    leakage_power () {
      value : 0.006230;
      when : "!D&!P&Q";
    }
    leakage_power () {
      value : 0.006832;
      when : "D&!P&!Q";
    }
    leakage_power () {
      value : 0.003208;
      when : "D&!P&Q";
    }
    leakage_power () {
      value : 0.007217;
      when : "!D&P&!Q";
    }
    leakage_power () {
      value : 0.003052;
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
      capacitance : 0.001952;
      rise_capacitance : 0.001943;
      fall_capacitance : 0.001960;
      max_transition : 1.500;
      internal_power () {
        fall_power ("power_inputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          values("0.003426, 0.003505, 0.003494, 0.003531, 0.003518, 0.003521, 0.003543");
        }
        rise_power ("power_inputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          values("-0.002073, -0.001984, -0.002056, -0.002034, -0.002057, -0.002048, -0.002036");
        }
      }
      timing () {
        related_pin : "P";
        timing_type : hold_falling;
        fall_constraint ("constraint_3_3") {
          index_1("0.01000, 0.5000, 1.500");
          index_2("0.01000, 0.5000, 1.500");
          values("-0.03701, -0.1980, -0.3806", \
            "-0.1763, -0.4410, -0.6849", \
            "-0.3171, -0.6043, -1.226");
        }
        rise_constraint ("constraint_3_3") {
          index_1("0.01000, 0.5000, 1.500");
          index_2("0.01000, 0.5000, 1.500");
          values("-0.04340, -0.1980, -0.3477", \
            "-0.1668, -0.4079, -0.6003", \
            "-0.2693, -0.5520, -1.124");
        }
      }
      timing () {
        related_pin : "P";
        timing_type : setup_falling;
        fall_constraint ("constraint_3_3") {
          index_1("0.01000, 0.5000, 1.500");
          index_2("0.01000, 0.5000, 1.500");
          values("0.07445, 0.2484, 0.4482", \
            "0.3550, 0.5359, 0.7579", \
            "0.8691, 1.250, 1.497");
        }
        rise_constraint ("constraint_3_3") {
          index_1("0.01000, 0.5000, 1.500");
          index_2("0.01000, 0.5000, 1.500");
          values("0.06540, 0.2287, 0.3885", \
            "0.3568, 0.5183, 0.6905", \
            "0.8753, 1.233, 1.417");
        }
      }
    }
    pin ("P") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.001300;
      rise_capacitance : 0.001292;
      fall_capacitance : 0.001308;
      max_transition : 1.500;
      clock : "true";
      internal_power () {
        fall_power ("power_inputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          values("0.001100, 0.001195, 0.001250, 0.001268, 0.001317, 0.001276, 0.001209");
        }
        rise_power ("power_inputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          values("0.0002876, -0.00003945, 0.00003024, 0.00003366, 0.00003040, 0.00003472, 0.00003922");
        }
      }
      timing () {
        related_pin : "P";
        timing_type : min_pulse_width;
        rise_constraint ("constraint_3") {
          index_1("0.01000, 0.5000, 1.500");
          values("0.06977, 0.8383, 2.505");
        }
      }
    }
    pin ("PB") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.001564;
      rise_capacitance : 0.001619;
      fall_capacitance : 0.001508;
      max_transition : 1.500;
      clock : "true";
    }
    pin ("Q") {
      direction : "output";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.1600;
      max_transition : 1.426;
      function : "IQ";
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_fall ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.1197, 0.1250, 0.1364, 0.1605, 0.2150, 0.3518, 0.7083", \
            "0.1227, 0.1280, 0.1395, 0.1635, 0.2181, 0.3549, 0.7113", \
            "0.1333, 0.1386, 0.1500, 0.1741, 0.2286, 0.3654, 0.7219", \
            "0.1634, 0.1686, 0.1800, 0.2041, 0.2586, 0.3955, 0.7521", \
            "0.2323, 0.2378, 0.2497, 0.2744, 0.3294, 0.4664, 0.8231", \
            "0.3468, 0.3535, 0.3677, 0.3952, 0.4527, 0.5911, 0.9480", \
            "0.5208, 0.5298, 0.5481, 0.5813, 0.6437, 0.7833, 1.142");
        }
        cell_rise ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.1070, 0.1129, 0.1271, 0.1622, 0.2516, 0.4827, 1.087", \
            "0.1100, 0.1159, 0.1302, 0.1652, 0.2547, 0.4859, 1.090", \
            "0.1209, 0.1269, 0.1411, 0.1761, 0.2655, 0.4968, 1.101", \
            "0.1513, 0.1572, 0.1714, 0.2063, 0.2958, 0.5271, 1.132", \
            "0.2144, 0.2207, 0.2351, 0.2702, 0.3596, 0.5911, 1.196", \
            "0.3120, 0.3195, 0.3356, 0.3713, 0.4612, 0.6931, 1.298", \
            "0.4524, 0.4629, 0.4838, 0.5234, 0.6133, 0.8451, 1.450");
        }
        fall_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.01907, 0.02319, 0.03290, 0.05734, 0.1228, 0.3007, 0.7709", \
            "0.01921, 0.02312, 0.03291, 0.05741, 0.1228, 0.3006, 0.7705", \
            "0.01915, 0.02316, 0.03295, 0.05742, 0.1228, 0.3007, 0.7709", \
            "0.01921, 0.02324, 0.03303, 0.05743, 0.1228, 0.3007, 0.7709", \
            "0.02137, 0.02532, 0.03481, 0.05862, 0.1231, 0.3007, 0.7708", \
            "0.02874, 0.03280, 0.04228, 0.06518, 0.1277, 0.3026, 0.7710", \
            "0.04101, 0.04594, 0.05649, 0.07869, 0.1366, 0.3060, 0.7737");
        }
        rise_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.02283, 0.02922, 0.04684, 0.09448, 0.2216, 0.5551, 1.426", \
            "0.02284, 0.02923, 0.04685, 0.09448, 0.2214, 0.5551, 1.426", \
            "0.02285, 0.02926, 0.04686, 0.09454, 0.2222, 0.5548, 1.426", \
            "0.02282, 0.02923, 0.04684, 0.09434, 0.2216, 0.5551, 1.426", \
            "0.02562, 0.03141, 0.04815, 0.09504, 0.2217, 0.5551, 1.426", \
            "0.03315, 0.03854, 0.05332, 0.09736, 0.2229, 0.5556, 1.426", \
            "0.04749, 0.05348, 0.06755, 0.1052, 0.2248, 0.5563, 1.426");
        }
      }
      timing () {
        related_pin : "P";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_fall ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.1239, 0.1292, 0.1409, 0.1651, 0.2196, 0.3564, 0.7134", \
            "0.1298, 0.1352, 0.1468, 0.1710, 0.2256, 0.3624, 0.7194", \
            "0.1441, 0.1494, 0.1611, 0.1853, 0.2398, 0.3766, 0.7336", \
            "0.1746, 0.1799, 0.1915, 0.2158, 0.2703, 0.4071, 0.7641", \
            "0.2287, 0.2341, 0.2457, 0.2700, 0.3245, 0.4614, 0.8183", \
            "0.3136, 0.3190, 0.3309, 0.3554, 0.4101, 0.5470, 0.9040", \
            "0.4425, 0.4484, 0.4610, 0.4864, 0.5419, 0.6790, 1.036");
        }
        cell_rise ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.1118, 0.1178, 0.1321, 0.1672, 0.2567, 0.4878, 1.092", \
            "0.1178, 0.1238, 0.1381, 0.1732, 0.2624, 0.4938, 1.098", \
            "0.1327, 0.1387, 0.1530, 0.1880, 0.2774, 0.5087, 1.113", \
            "0.1640, 0.1700, 0.1843, 0.2193, 0.3088, 0.5400, 1.144", \
            "0.2177, 0.2238, 0.2380, 0.2731, 0.3625, 0.5940, 1.198", \
            "0.2943, 0.3004, 0.3149, 0.3500, 0.4394, 0.6709, 1.276", \
            "0.3895, 0.3962, 0.4112, 0.4466, 0.5363, 0.7679, 1.372");
        }
        fall_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.01943, 0.02361, 0.03331, 0.05763, 0.1229, 0.3006, 0.7707", \
            "0.01960, 0.02359, 0.03340, 0.05764, 0.1229, 0.3006, 0.7707", \
            "0.01946, 0.02358, 0.03337, 0.05765, 0.1228, 0.3005, 0.7704", \
            "0.01948, 0.02360, 0.03339, 0.05766, 0.1229, 0.3006, 0.7707", \
            "0.01966, 0.02379, 0.03356, 0.05784, 0.1230, 0.3007, 0.7708", \
            "0.02050, 0.02462, 0.03428, 0.05832, 0.1232, 0.3007, 0.7709", \
            "0.02339, 0.02729, 0.03687, 0.06023, 0.1242, 0.3009, 0.7708");
        }
        rise_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.02293, 0.02934, 0.04684, 0.09440, 0.2215, 0.5551, 1.426", \
            "0.02298, 0.02938, 0.04693, 0.09459, 0.2223, 0.5545, 1.425", \
            "0.02293, 0.02936, 0.04698, 0.09453, 0.2223, 0.5547, 1.426", \
            "0.02303, 0.02942, 0.04694, 0.09459, 0.2214, 0.5551, 1.426", \
            "0.02355, 0.02977, 0.04728, 0.09465, 0.2223, 0.5544, 1.425", \
            "0.02481, 0.03101, 0.04794, 0.09505, 0.2217, 0.5552, 1.426", \
            "0.02830, 0.03392, 0.04998, 0.09578, 0.2222, 0.5551, 1.426");
        }
      }
      internal_power () {
        related_pin : "D";
        fall_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.02351, 0.02235, 0.01920, 0.01049, -0.01257, -0.07370, -0.2337", \
            "0.02358, 0.02238, 0.01923, 0.01055, -0.01268, -0.07381, -0.2338", \
            "0.02338, 0.02220, 0.01905, 0.01036, -0.01287, -0.07399, -0.2340", \
            "0.02323, 0.02208, 0.01890, 0.01021, -0.01305, -0.07416, -0.2341", \
            "0.02327, 0.02205, 0.01882, 0.01015, -0.01301, -0.07407, -0.2339", \
            "0.02392, 0.02267, 0.01938, 0.01067, -0.01245, -0.07344, -0.2333", \
            "0.02612, 0.02485, 0.02149, 0.01269, -0.01046, -0.07142, -0.2313");
        }
        rise_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.004526, 0.005774, 0.009279, 0.01866, 0.04174, 0.1030, 0.2629", \
            "0.003917, 0.005255, 0.008875, 0.01811, 0.04174, 0.1030, 0.2629", \
            "0.003689, 0.005054, 0.008581, 0.01788, 0.04153, 0.1028, 0.2626", \
            "0.003248, 0.004624, 0.008357, 0.01745, 0.04107, 0.1024, 0.2623", \
            "0.003173, 0.004543, 0.008088, 0.01724, 0.04088, 0.1022, 0.2622", \
            "0.003629, 0.004971, 0.008472, 0.01758, 0.04119, 0.1026, 0.2627", \
            "0.005474, 0.006793, 0.01025, 0.01928, 0.04286, 0.1042, 0.2645");
        }
      }
      internal_power () {
        related_pin : "P";
        fall_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.02117, 0.02005, 0.01692, 0.008196, -0.01477, -0.07591, -0.2360", \
            "0.02125, 0.02012, 0.01694, 0.008260, -0.01489, -0.07603, -0.2361", \
            "0.02115, 0.01999, 0.01685, 0.008137, -0.01497, -0.07610, -0.2362", \
            "0.02111, 0.01993, 0.01676, 0.008084, -0.01517, -0.07630, -0.2364", \
            "0.02096, 0.01978, 0.01658, 0.007913, -0.01528, -0.07639, -0.2364", \
            "0.02114, 0.01994, 0.01672, 0.008059, -0.01511, -0.07620, -0.2362", \
            "0.02222, 0.02100, 0.01775, 0.009077, -0.01405, -0.07509, -0.2351");
        }
        rise_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.006785, 0.008184, 0.01179, 0.02101, 0.04441, 0.1057, 0.2655", \
            "0.006497, 0.007897, 0.01150, 0.02072, 0.04435, 0.1056, 0.2655", \
            "0.006371, 0.007770, 0.01137, 0.02059, 0.04420, 0.1055, 0.2653", \
            "0.006157, 0.007558, 0.01116, 0.02036, 0.04399, 0.1052, 0.2651", \
            "0.005935, 0.007326, 0.01091, 0.02010, 0.04374, 0.1050, 0.2650", \
            "0.005790, 0.007165, 0.01072, 0.01990, 0.04354, 0.1049, 0.2649", \
            "0.005763, 0.007099, 0.01063, 0.01979, 0.04344, 0.1048, 0.2650");
        }
      }
    }
  }
  cell ("rebank_plat_2") {
    area : 13.76;
    cell_footprint : "rebank_plat";
    cell_leakage_power : 0.007490;
    leakage_power () {
      value : 0.01255;
      when : "!D&!P&!Q";
    }
    leakage_power () {
      value : 0.006122;
      when : "!D&!P&Q";
    }
    leakage_power () {
      value : 0.009848;
      when : "D&!P&!Q";
    }
    leakage_power () {
      value : 0.003091;
      when : "D&!P&Q";
    }
    leakage_power () {
      value : 0.01025;
      when : "!D&P&!Q";
    }
    leakage_power () {
      value : 0.003083;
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
      capacitance : 0.001643;
      rise_capacitance : 0.001651;
      fall_capacitance : 0.001634;
      max_transition : 1.500;
      internal_power () {
        fall_power ("power_inputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          values("0.003034, 0.003020, 0.002931, 0.002946, 0.002969, 0.002982, 0.002995");
        }
        rise_power ("power_inputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          values("-0.001779, -0.001910, -0.001836, -0.001806, -0.001787, -0.001753, -0.001743");
        }
      }
      timing () {
        related_pin : "P";
        timing_type : hold_falling;
        fall_constraint ("constraint_3_3") {
          index_1("0.01000, 0.5000, 1.500");
          index_2("0.01000, 0.5000, 1.500");
          values("-0.04340, -0.2138, -0.4135", \
            "-0.1859, -0.4410, -0.6849", \
            "-0.3171, -0.6043, -1.226");
        }
        rise_constraint ("constraint_3_3") {
          index_1("0.01000, 0.5000, 1.500");
          index_2("0.01000, 0.5000, 1.500");
          values("-0.04980, -0.2059, -0.3696", \
            "-0.1763, -0.4189, -0.6003", \
            "-0.2853, -0.5520, -1.124");
        }
      }
      timing () {
        related_pin : "P";
        timing_type : setup_falling;
        fall_constraint ("constraint_3_3") {
          index_1("0.01000, 0.5000, 1.500");
          index_2("0.01000, 0.5000, 1.500");
          values("0.09019, 0.2744, 0.4885", \
            "0.3470, 0.5327, 0.7770", \
            "0.8506, 1.226, 1.495");
        }
        rise_constraint ("constraint_3_3") {
          index_1("0.01000, 0.5000, 1.500");
          index_2("0.01000, 0.5000, 1.500");
          values("0.07246, 0.2428, 0.4138", \
            "0.3530, 0.5147, 0.6950", \
            "0.8661, 1.219, 1.412");
        }
      }
    }
    pin ("P") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.001427;
      rise_capacitance : 0.001420;
      fall_capacitance : 0.001434;
      max_transition : 1.500;
      clock : "true";
      internal_power () {
        fall_power ("power_inputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          values("0.001560, 0.001517, 0.001605, 0.001610, 0.001605, 0.001549, 0.001480");
        }
        rise_power ("power_inputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          values("-0.0005173, -0.0003194, -0.0003484, -0.0003220, -0.0003167, -0.0003179, -0.0003138");
        }
      }
      timing () {
        related_pin : "P";
        timing_type : min_pulse_width;
        rise_constraint ("constraint_3") {
          index_1("0.01000, 0.5000, 1.500");
          values("0.07699, 0.8383, 2.505");
        }
      }
    }
    pin ("PB") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.001445;
      rise_capacitance : 0.001504;
      fall_capacitance : 0.001386;
      max_transition : 1.500;
      clock : "true";
    }
    pin ("Q") {
      direction : "output";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.3200;
      max_transition : 1.424;
      function : "IQ";
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_fall ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.1369, 0.1434, 0.1568, 0.1834, 0.2401, 0.3775, 0.7346", \
            "0.1399, 0.1464, 0.1598, 0.1864, 0.2430, 0.3805, 0.7376", \
            "0.1504, 0.1569, 0.1703, 0.1969, 0.2535, 0.3909, 0.7480", \
            "0.1804, 0.1868, 0.2002, 0.2268, 0.2834, 0.4209, 0.7780", \
            "0.2517, 0.2583, 0.2718, 0.2985, 0.3554, 0.4930, 0.8501", \
            "0.3769, 0.3851, 0.4013, 0.4313, 0.4909, 0.6297, 0.9867", \
            "0.5665, 0.5772, 0.5982, 0.6351, 0.7012, 0.8425, 1.201");
        }
        cell_rise ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.1167, 0.1234, 0.1385, 0.1741, 0.2636, 0.4950, 1.099", \
            "0.1198, 0.1265, 0.1416, 0.1772, 0.2667, 0.4982, 1.103", \
            "0.1308, 0.1375, 0.1527, 0.1882, 0.2779, 0.5092, 1.114", \
            "0.1613, 0.1680, 0.1831, 0.2186, 0.3082, 0.5397, 1.144", \
            "0.2274, 0.2345, 0.2500, 0.2855, 0.3751, 0.6067, 1.211", \
            "0.3320, 0.3409, 0.3587, 0.3957, 0.4855, 0.7172, 1.322", \
            "0.4822, 0.4945, 0.5181, 0.5604, 0.6508, 0.8824, 1.487");
        }
        fall_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.02167, 0.02606, 0.03639, 0.06095, 0.1253, 0.3013, 0.7710", \
            "0.02166, 0.02606, 0.03639, 0.06095, 0.1252, 0.3011, 0.7706", \
            "0.02167, 0.02606, 0.03640, 0.06096, 0.1253, 0.3013, 0.7709", \
            "0.02161, 0.02607, 0.03636, 0.06100, 0.1253, 0.3012, 0.7709", \
            "0.02294, 0.02732, 0.03734, 0.06155, 0.1254, 0.3013, 0.7707", \
            "0.03148, 0.03624, 0.04633, 0.06935, 0.1309, 0.3031, 0.7710", \
            "0.04559, 0.05149, 0.06300, 0.08606, 0.1431, 0.3085, 0.7731");
        }
        rise_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.02241, 0.02876, 0.04591, 0.09256, 0.2198, 0.5525, 1.423", \
            "0.02238, 0.02876, 0.04578, 0.09264, 0.2200, 0.5521, 1.423", \
            "0.02245, 0.02880, 0.04588, 0.09261, 0.2193, 0.5527, 1.423", \
            "0.02253, 0.02888, 0.04584, 0.09268, 0.2199, 0.5523, 1.423", \
            "0.02508, 0.03115, 0.04747, 0.09324, 0.2194, 0.5527, 1.423", \
            "0.03387, 0.03979, 0.05441, 0.09674, 0.2209, 0.5524, 1.423", \
            "0.04930, 0.05632, 0.07090, 0.1074, 0.2240, 0.5541, 1.424");
        }
      }
      timing () {
        related_pin : "P";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_fall ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.1404, 0.1470, 0.1607, 0.1875, 0.2442, 0.3817, 0.7387", \
            "0.1465, 0.1531, 0.1668, 0.1936, 0.2502, 0.3877, 0.7448", \
            "0.1607, 0.1673, 0.1809, 0.2078, 0.2645, 0.4019, 0.7590", \
            "0.1909, 0.1975, 0.2112, 0.2380, 0.2947, 0.4322, 0.7893", \
            "0.2445, 0.2512, 0.2648, 0.2916, 0.3483, 0.4858, 0.8429", \
            "0.3292, 0.3358, 0.3496, 0.3765, 0.4333, 0.5708, 0.9279", \
            "0.4592, 0.4661, 0.4803, 0.5078, 0.5651, 0.7028, 1.060");
        }
        cell_rise ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.1214, 0.1282, 0.1434, 0.1789, 0.2686, 0.4999, 1.104", \
            "0.1275, 0.1342, 0.1494, 0.1850, 0.2745, 0.5060, 1.110", \
            "0.1423, 0.1490, 0.1642, 0.1998, 0.2894, 0.5208, 1.125", \
            "0.1736, 0.1803, 0.1955, 0.2310, 0.3207, 0.5521, 1.157", \
            "0.2273, 0.2341, 0.2493, 0.2849, 0.3746, 0.6060, 1.210", \
            "0.3040, 0.3109, 0.3263, 0.3619, 0.4515, 0.6833, 1.288", \
            "0.4003, 0.4078, 0.4239, 0.4598, 0.5496, 0.7812, 1.386");
        }
        fall_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.02196, 0.02655, 0.03692, 0.06136, 0.1254, 0.3013, 0.7709", \
            "0.02203, 0.02657, 0.03695, 0.06136, 0.1254, 0.3012, 0.7709", \
            "0.02201, 0.02659, 0.03694, 0.06138, 0.1254, 0.3012, 0.7709", \
            "0.02203, 0.02657, 0.03692, 0.06139, 0.1254, 0.3012, 0.7708", \
            "0.02215, 0.02667, 0.03709, 0.06147, 0.1254, 0.3013, 0.7707", \
            "0.02265, 0.02716, 0.03751, 0.06176, 0.1255, 0.3012, 0.7709", \
            "0.02463, 0.02913, 0.03926, 0.06309, 0.1262, 0.3012, 0.7707");
        }
        rise_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.02245, 0.02885, 0.04604, 0.09254, 0.2194, 0.5527, 1.423", \
            "0.02252, 0.02889, 0.04599, 0.09264, 0.2199, 0.5522, 1.423", \
            "0.02245, 0.02886, 0.04604, 0.09256, 0.2199, 0.5523, 1.423", \
            "0.02249, 0.02889, 0.04606, 0.09254, 0.2199, 0.5523, 1.423", \
            "0.02297, 0.02930, 0.04631, 0.09279, 0.2200, 0.5522, 1.423", \
            "0.02424, 0.03047, 0.04712, 0.09306, 0.2194, 0.5523, 1.423", \
            "0.02734, 0.03332, 0.04915, 0.09421, 0.2196, 0.5529, 1.423");
        }
      }
      internal_power () {
        related_pin : "D";
        fall_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.02932, 0.02698, 0.02063, 0.003383, -0.04296, -0.1651, -0.4852", \
            "0.02926, 0.02694, 0.02060, 0.003338, -0.04299, -0.1652, -0.4853", \
            "0.02897, 0.02666, 0.02024, 0.003040, -0.04325, -0.1654, -0.4855", \
            "0.02884, 0.02642, 0.02003, 0.002735, -0.04350, -0.1657, -0.4858", \
            "0.02883, 0.02639, 0.01992, 0.002606, -0.04363, -0.1657, -0.4857", \
            "0.02947, 0.02694, 0.02034, 0.002905, -0.04335, -0.1653, -0.4852", \
            "0.03165, 0.02899, 0.02221, 0.004587, -0.04170, -0.1636, -0.4834");
        }
        rise_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.01088, 0.01369, 0.02076, 0.03934, 0.08626, 0.2088, 0.5292", \
            "0.01054, 0.01333, 0.02059, 0.03893, 0.08622, 0.2088, 0.5292", \
            "0.01031, 0.01305, 0.02026, 0.03869, 0.08599, 0.2086, 0.5290", \
            "0.009973, 0.01264, 0.01996, 0.03822, 0.08557, 0.2082, 0.5286", \
            "0.009745, 0.01248, 0.01956, 0.03787, 0.08517, 0.2079, 0.5284", \
            "0.01011, 0.01278, 0.01977, 0.03797, 0.08521, 0.2080, 0.5286", \
            "0.01185, 0.01446, 0.02133, 0.03937, 0.08651, 0.2093, 0.5300");
        }
      }
      internal_power () {
        related_pin : "P";
        fall_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.02720, 0.02486, 0.01848, 0.001263, -0.04491, -0.1671, -0.4872", \
            "0.02712, 0.02477, 0.01845, 0.001153, -0.04505, -0.1673, -0.4874", \
            "0.02705, 0.02465, 0.01831, 0.001053, -0.04522, -0.1674, -0.4875", \
            "0.02685, 0.02452, 0.01810, 0.0008892, -0.04546, -0.1677, -0.4877", \
            "0.02675, 0.02436, 0.01797, 0.0006952, -0.04562, -0.1678, -0.4879", \
            "0.02688, 0.02447, 0.01803, 0.0007391, -0.04552, -0.1676, -0.4877", \
            "0.02785, 0.02539, 0.01889, 0.001548, -0.04467, -0.1667, -0.4867");
        }
        rise_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.01273, 0.01551, 0.02271, 0.04116, 0.08855, 0.2111, 0.5315", \
            "0.01268, 0.01548, 0.02267, 0.04113, 0.08841, 0.2110, 0.5314", \
            "0.01254, 0.01532, 0.02251, 0.04096, 0.08826, 0.2108, 0.5312", \
            "0.01234, 0.01513, 0.02232, 0.04075, 0.08803, 0.2106, 0.5310", \
            "0.01211, 0.01488, 0.02204, 0.04044, 0.08772, 0.2103, 0.5308", \
            "0.01196, 0.01470, 0.02182, 0.04016, 0.08746, 0.2101, 0.5306", \
            "0.01192, 0.01462, 0.02167, 0.03995, 0.08724, 0.2100, 0.5305");
        }
      }
    }
  }
}
