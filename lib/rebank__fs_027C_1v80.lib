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
}
