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
      value : 0.00003336;
      when : "!A";
    }
    leakage_power () {
      value : 0.003018;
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
      capacitance : 0.002371;
      rise_capacitance : 0.002369;
      fall_capacitance : 0.002374;
      max_transition : 1.500;
    }
    pin ("Y") {
      direction : "output";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.1600;
      max_transition : 1.453;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_fall ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.01546, 0.01858, 0.02649, 0.04667, 0.09908, 0.2355, 0.5924", \
            "0.02036, 0.02355, 0.03158, 0.05190, 0.1043, 0.2408, 0.5968", \
            "0.02936, 0.03414, 0.04376, 0.06417, 0.1167, 0.2533, 0.6093", \
            "0.04224, 0.04961, 0.06491, 0.09235, 0.1455, 0.2821, 0.6382", \
            "0.05959, 0.07112, 0.09536, 0.1387, 0.2111, 0.3488, 0.7049", \
            "0.08075, 0.09883, 0.1370, 0.2054, 0.3192, 0.5027, 0.8594", \
            "0.1015, 0.1298, 0.1889, 0.2963, 0.4764, 0.7643, 1.218");
        }
        cell_rise ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.02209, 0.02733, 0.04079, 0.07504, 0.1640, 0.3949, 0.9991", \
            "0.02696, 0.03226, 0.04577, 0.08025, 0.1694, 0.4004, 1.005", \
            "0.03891, 0.04489, 0.05818, 0.09260, 0.1819, 0.4133, 1.018", \
            "0.05707, 0.06675, 0.08597, 0.1221, 0.2114, 0.4429, 1.047", \
            "0.08214, 0.09807, 0.1293, 0.1846, 0.2803, 0.5116, 1.116", \
            "0.1157, 0.1403, 0.1903, 0.2800, 0.4259, 0.6714, 1.276", \
            "0.1606, 0.1968, 0.2721, 0.4136, 0.6496, 1.017, 1.645");
        }
        fall_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.009422, 0.01321, 0.02328, 0.04957, 0.1182, 0.2980, 0.7681", \
            "0.01020, 0.01358, 0.02330, 0.04950, 0.1182, 0.2981, 0.7685", \
            "0.01613, 0.01916, 0.02643, 0.04981, 0.1183, 0.2981, 0.7684", \
            "0.02723, 0.03163, 0.04093, 0.05970, 0.1196, 0.2980, 0.7684", \
            "0.04664, 0.05365, 0.06796, 0.09401, 0.1440, 0.3003, 0.7686", \
            "0.08133, 0.09264, 0.1151, 0.1551, 0.2249, 0.3521, 0.7700", \
            "0.1457, 0.1633, 0.1983, 0.2607, 0.3668, 0.5401, 0.8747");
        }
        rise_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.01808, 0.02503, 0.04366, 0.09242, 0.2201, 0.5535, 1.424", \
            "0.01798, 0.02503, 0.04370, 0.09243, 0.2201, 0.5533, 1.424", \
            "0.02336, 0.02866, 0.04450, 0.09227, 0.2204, 0.5528, 1.424", \
            "0.03786, 0.04439, 0.05736, 0.09620, 0.2206, 0.5531, 1.424", \
            "0.06329, 0.07287, 0.09269, 0.1282, 0.2301, 0.5532, 1.424", \
            "0.1035, 0.1190, 0.1514, 0.2071, 0.3029, 0.5714, 1.424", \
            "0.1692, 0.1942, 0.2471, 0.3408, 0.4875, 0.7301, 1.453");
        }
      }
      internal_power () {
        related_pin : "A";
        fall_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("-0.001587, -0.002805, -0.006103, -0.01497, -0.03829, -0.09948, -0.2596", \
            "-0.001824, -0.002999, -0.006236, -0.01502, -0.03797, -0.09915, -0.2591", \
            "-0.001853, -0.003082, -0.006308, -0.01501, -0.03840, -0.09953, -0.2595", \
            "-0.002246, -0.003486, -0.006762, -0.01546, -0.03868, -0.09973, -0.2596", \
            "-0.002171, -0.003483, -0.006874, -0.01570, -0.03882, -0.09979, -0.2596", \
            "-0.001469, -0.002875, -0.006439, -0.01551, -0.03889, -0.09992, -0.2596", \
            "0.0005887, -0.0009664, -0.004824, -0.01434, -0.03825, -0.09971, -0.2595");
        }
        rise_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.008409, 0.009808, 0.01338, 0.02245, 0.04602, 0.1072, 0.2668", \
            "0.007909, 0.009315, 0.01291, 0.02205, 0.04546, 0.1067, 0.2663", \
            "0.007843, 0.009223, 0.01277, 0.02193, 0.04553, 0.1068, 0.2665", \
            "0.007795, 0.009124, 0.01260, 0.02169, 0.04529, 0.1066, 0.2664", \
            "0.008013, 0.009299, 0.01270, 0.02166, 0.04515, 0.1065, 0.2664", \
            "0.008705, 0.009929, 0.01321, 0.02199, 0.04525, 0.1064, 0.2664", \
            "0.01073, 0.01181, 0.01487, 0.02333, 0.04615, 0.1069, 0.2666");
        }
      }
    }
  }
  cell ("rebank_inv_2") {
    area : 5.005;
    cell_footprint : "rebank_inv";
    cell_leakage_power : 0.003051;
    leakage_power () {
      value : 0.00006482;
      when : "!A";
    }
    leakage_power () {
      value : 0.006037;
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
      capacitance : 0.004959;
      rise_capacitance : 0.004945;
      fall_capacitance : 0.004973;
      max_transition : 1.500;
    }
    pin ("Y") {
      direction : "output";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.3200;
      max_transition : 1.452;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_fall ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.01528, 0.01847, 0.02645, 0.04666, 0.09906, 0.2355, 0.5924", \
            "0.02020, 0.02342, 0.03151, 0.05188, 0.1043, 0.2408, 0.5977", \
            "0.02895, 0.03384, 0.04363, 0.06410, 0.1167, 0.2533, 0.6102", \
            "0.04134, 0.04907, 0.06450, 0.09222, 0.1454, 0.2820, 0.6390", \
            "0.05778, 0.06996, 0.09453, 0.1383, 0.2108, 0.3487, 0.7055", \
            "0.07787, 0.09673, 0.1355, 0.2046, 0.3189, 0.5026, 0.8598", \
            "0.09688, 0.1269, 0.1864, 0.2947, 0.4752, 0.7640, 1.218");
        }
        cell_rise ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.02150, 0.02687, 0.04049, 0.07484, 0.1638, 0.3947, 0.9991", \
            "0.02648, 0.03178, 0.04541, 0.08000, 0.1691, 0.4003, 1.005", \
            "0.03822, 0.04443, 0.05776, 0.09231, 0.1817, 0.4131, 1.018", \
            "0.05578, 0.06571, 0.08536, 0.1218, 0.2111, 0.4427, 1.047", \
            "0.07993, 0.09614, 0.1281, 0.1840, 0.2800, 0.5115, 1.116", \
            "0.1115, 0.1369, 0.1880, 0.2786, 0.4254, 0.6712, 1.275", \
            "0.1541, 0.1909, 0.2680, 0.4111, 0.6483, 1.017, 1.645");
        }
        fall_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.008770, 0.01256, 0.02263, 0.04890, 0.1176, 0.2975, 0.7677", \
            "0.009565, 0.01290, 0.02262, 0.04889, 0.1176, 0.2974, 0.7675", \
            "0.01541, 0.01853, 0.02574, 0.04917, 0.1177, 0.2975, 0.7678", \
            "0.02602, 0.03075, 0.04029, 0.05904, 0.1189, 0.2974, 0.7678", \
            "0.04505, 0.05236, 0.06708, 0.09329, 0.1432, 0.2996, 0.7678", \
            "0.07901, 0.09039, 0.1138, 0.1538, 0.2243, 0.3515, 0.7697", \
            "0.1416, 0.1597, 0.1956, 0.2594, 0.3663, 0.5394, 0.8740");
        }
        rise_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.01668, 0.02385, 0.04246, 0.09124, 0.2189, 0.5522, 1.423", \
            "0.01676, 0.02380, 0.04238, 0.09122, 0.2191, 0.5517, 1.423", \
            "0.02257, 0.02744, 0.04325, 0.09123, 0.2193, 0.5519, 1.423", \
            "0.03681, 0.04312, 0.05637, 0.09509, 0.2194, 0.5519, 1.423", \
            "0.06071, 0.07104, 0.09084, 0.1275, 0.2291, 0.5516, 1.423", \
            "0.1000, 0.1169, 0.1503, 0.2058, 0.3018, 0.5701, 1.423", \
            "0.1644, 0.1897, 0.2446, 0.3383, 0.4863, 0.7287, 1.452");
        }
      }
      internal_power () {
        related_pin : "A";
        fall_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("-0.003014, -0.005318, -0.01195, -0.02966, -0.07684, -0.1992, -0.5194", \
            "-0.004819, -0.007080, -0.01348, -0.03101, -0.07665, -0.1990, -0.5191", \
            "-0.004060, -0.006402, -0.01276, -0.03011, -0.07632, -0.1986, -0.5187", \
            "-0.004494, -0.006984, -0.01350, -0.03084, -0.07730, -0.1994, -0.5194", \
            "-0.004328, -0.006952, -0.01373, -0.03135, -0.07759, -0.1995, -0.5193", \
            "-0.002952, -0.005772, -0.01290, -0.03103, -0.07774, -0.1997, -0.5195", \
            "0.001244, -0.001891, -0.009633, -0.02869, -0.07649, -0.1994, -0.5195");
        }
        rise_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.01509, 0.01785, 0.02521, 0.04342, 0.09069, 0.2131, 0.5334", \
            "0.01499, 0.01784, 0.02508, 0.04343, 0.09077, 0.2132, 0.5336", \
            "0.01463, 0.01741, 0.02454, 0.04291, 0.09022, 0.2128, 0.5333", \
            "0.01474, 0.01741, 0.02439, 0.04260, 0.08987, 0.2126, 0.5332", \
            "0.01520, 0.01778, 0.02459, 0.04252, 0.08953, 0.2123, 0.5330", \
            "0.01662, 0.01906, 0.02563, 0.04319, 0.08974, 0.2121, 0.5328", \
            "0.02070, 0.02285, 0.02896, 0.04587, 0.09155, 0.2130, 0.5329");
        }
      }
    }
  }
}
