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
      value : 0.0002399;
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
      capacitance : 0.002359;
      rise_capacitance : 0.002372;
      fall_capacitance : 0.002345;
      max_transition : 1.500;
    }
    pin ("Y") {
      direction : "output";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.1600;
      max_transition : 1.695;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_fall ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.01383, 0.01657, 0.02358, 0.04154, 0.08821, 0.2099, 0.5282", \
            "0.01833, 0.02122, 0.02831, 0.04635, 0.09311, 0.2148, 0.5304", \
            "0.02485, 0.02960, 0.03910, 0.05766, 0.1044, 0.2261, 0.5418", \
            "0.03232, 0.03966, 0.05480, 0.08198, 0.1309, 0.2525, 0.5684", \
            "0.03677, 0.04854, 0.07266, 0.1157, 0.1874, 0.3137, 0.6297", \
            "0.02772, 0.04700, 0.08498, 0.1534, 0.2664, 0.4481, 0.7715", \
            "-0.02160, 0.008361, 0.06817, 0.1767, 0.3566, 0.6427, 1.091");
        }
        cell_rise ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.02503, 0.03156, 0.04778, 0.08902, 0.1957, 0.4731, 1.198", \
            "0.03039, 0.03669, 0.05294, 0.09444, 0.2016, 0.4789, 1.204", \
            "0.04405, 0.05019, 0.06616, 0.1076, 0.2150, 0.4926, 1.218", \
            "0.06817, 0.07806, 0.09797, 0.1392, 0.2465, 0.5244, 1.250", \
            "0.1076, 0.1237, 0.1554, 0.2122, 0.3203, 0.5983, 1.324", \
            "0.1735, 0.1987, 0.2494, 0.3403, 0.4898, 0.7702, 1.496", \
            "0.2921, 0.3293, 0.4067, 0.5503, 0.7892, 1.166, 1.893");
        }
        fall_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.008359, 0.01173, 0.02071, 0.04412, 0.1053, 0.2656, 0.6848", \
            "0.009733, 0.01255, 0.02076, 0.04405, 0.1053, 0.2656, 0.6849", \
            "0.01590, 0.01888, 0.02541, 0.04513, 0.1054, 0.2656, 0.6849", \
            "0.02675, 0.03115, 0.04035, 0.05806, 0.1087, 0.2655, 0.6849", \
            "0.04630, 0.05294, 0.06705, 0.09299, 0.1395, 0.2714, 0.6849", \
            "0.08109, 0.09169, 0.1139, 0.1538, 0.2223, 0.3392, 0.6940", \
            "0.1449, 0.1625, 0.1974, 0.2605, 0.3638, 0.5344, 0.8358");
        }
        rise_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.02086, 0.02910, 0.05129, 0.1092, 0.2610, 0.6563, 1.690", \
            "0.02059, 0.02908, 0.05131, 0.1092, 0.2611, 0.6559, 1.690", \
            "0.02449, 0.03123, 0.05126, 0.1093, 0.2610, 0.6557, 1.690", \
            "0.03845, 0.04510, 0.06037, 0.1105, 0.2606, 0.6562, 1.690", \
            "0.06345, 0.07297, 0.09330, 0.1338, 0.2646, 0.6563, 1.690", \
            "0.1039, 0.1197, 0.1522, 0.2093, 0.3175, 0.6617, 1.690", \
            "0.1708, 0.1960, 0.2491, 0.3431, 0.4928, 0.7734, 1.695");
        }
      }
      internal_power () {
        related_pin : "A";
        fall_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("-0.001406, -0.002632, -0.005964, -0.01485, -0.03809, -0.09929, -0.2594", \
            "-0.001565, -0.002763, -0.006033, -0.01486, -0.03827, -0.09945, -0.2593", \
            "-0.002031, -0.003214, -0.006443, -0.01519, -0.03807, -0.09922, -0.2590", \
            "-0.002005, -0.003243, -0.006522, -0.01524, -0.03840, -0.09948, -0.2592", \
            "-0.001899, -0.003200, -0.006580, -0.01539, -0.03857, -0.09958, -0.2591", \
            "-0.001338, -0.002726, -0.006257, -0.01528, -0.03862, -0.09966, -0.2589", \
            "0.0003868, -0.001141, -0.004939, -0.01436, -0.03815, -0.09953, -0.2588");
        }
        rise_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.007930, 0.009396, 0.01299, 0.02209, 0.04543, 0.1067, 0.2651", \
            "0.007798, 0.009206, 0.01281, 0.02198, 0.04523, 0.1065, 0.2650", \
            "0.007315, 0.008693, 0.01224, 0.02140, 0.04511, 0.1065, 0.2650", \
            "0.007354, 0.008685, 0.01217, 0.02125, 0.04490, 0.1063, 0.2650", \
            "0.007504, 0.008797, 0.01221, 0.02118, 0.04470, 0.1061, 0.2650", \
            "0.008086, 0.009322, 0.01263, 0.02144, 0.04476, 0.1060, 0.2651", \
            "0.009793, 0.01090, 0.01401, 0.02254, 0.04546, 0.1063, 0.2655");
        }
      }
    }
  }
  cell ("rebank_inv_2") {
    area : 5.005;
    cell_footprint : "rebank_inv";
    cell_leakage_power : 0.002953;
    leakage_power () {
      value : 0.0004780;
      when : "!A";
    }
    leakage_power () {
      value : 0.005427;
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
      capacitance : 0.004931;
      rise_capacitance : 0.004966;
      fall_capacitance : 0.004897;
      max_transition : 1.500;
    }
    pin ("Y") {
      direction : "output";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.3200;
      max_transition : 1.694;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_fall ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.01376, 0.01657, 0.02363, 0.04161, 0.08828, 0.2099, 0.5282", \
            "0.01826, 0.02122, 0.02836, 0.04644, 0.09311, 0.2148, 0.5331", \
            "0.02460, 0.02947, 0.03909, 0.05771, 0.1045, 0.2262, 0.5446", \
            "0.03156, 0.03928, 0.05457, 0.08195, 0.1310, 0.2526, 0.5709", \
            "0.03545, 0.04779, 0.07208, 0.1154, 0.1874, 0.3137, 0.6318", \
            "0.02549, 0.04512, 0.08383, 0.1528, 0.2662, 0.4481, 0.7730", \
            "-0.02452, 0.005062, 0.06614, 0.1754, 0.3560, 0.6425, 1.092");
        }
        cell_rise ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.02467, 0.03117, 0.04760, 0.08893, 0.1959, 0.4730, 1.198", \
            "0.02994, 0.03628, 0.05269, 0.09431, 0.2016, 0.4789, 1.204", \
            "0.04357, 0.04980, 0.06581, 0.1073, 0.2149, 0.4926, 1.218", \
            "0.06712, 0.07729, 0.09756, 0.1389, 0.2462, 0.5244, 1.250", \
            "0.1055, 0.1221, 0.1545, 0.2117, 0.3202, 0.5981, 1.324", \
            "0.1701, 0.1958, 0.2476, 0.3393, 0.4894, 0.7700, 1.496", \
            "0.2868, 0.3249, 0.4034, 0.5484, 0.7885, 1.166, 1.893");
        }
        fall_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.007887, 0.01127, 0.02021, 0.04363, 0.1049, 0.2652, 0.6843", \
            "0.009247, 0.01200, 0.02025, 0.04364, 0.1049, 0.2651, 0.6840", \
            "0.01523, 0.01833, 0.02483, 0.04461, 0.1049, 0.2651, 0.6842", \
            "0.02572, 0.03033, 0.03991, 0.05759, 0.1080, 0.2652, 0.6843", \
            "0.04474, 0.05204, 0.06647, 0.09233, 0.1395, 0.2708, 0.6843", \
            "0.07869, 0.08994, 0.1130, 0.1528, 0.2216, 0.3391, 0.6927", \
            "0.1416, 0.1594, 0.1963, 0.2586, 0.3630, 0.5338, 0.8348");
        }
        rise_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.01943, 0.02800, 0.05002, 0.1079, 0.2591, 0.6551, 1.689", \
            "0.01946, 0.02802, 0.05001, 0.1079, 0.2591, 0.6551, 1.689", \
            "0.02351, 0.02981, 0.05011, 0.1079, 0.2600, 0.6548, 1.689", \
            "0.03741, 0.04428, 0.05916, 0.1092, 0.2597, 0.6550, 1.689", \
            "0.06169, 0.07177, 0.09257, 0.1327, 0.2631, 0.6547, 1.689", \
            "0.1012, 0.1179, 0.1512, 0.2084, 0.3163, 0.6606, 1.689", \
            "0.1664, 0.1926, 0.2464, 0.3406, 0.4923, 0.7729, 1.694");
        }
      }
      internal_power () {
        related_pin : "A";
        fall_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("-0.002409, -0.004830, -0.01141, -0.02923, -0.07602, -0.1984, -0.5186", \
            "-0.003738, -0.006144, -0.01265, -0.03026, -0.07616, -0.1985, -0.5187", \
            "-0.003159, -0.005574, -0.01201, -0.02945, -0.07651, -0.1988, -0.5189", \
            "-0.004004, -0.006484, -0.01301, -0.03039, -0.07655, -0.1987, -0.5187", \
            "-0.003885, -0.006484, -0.01322, -0.03082, -0.07705, -0.1990, -0.5190", \
            "-0.002686, -0.005464, -0.01252, -0.03056, -0.07720, -0.1992, -0.5191", \
            "0.0008197, -0.002251, -0.009860, -0.02870, -0.07627, -0.1990, -0.5190");
        }
        rise_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.01484, 0.01779, 0.02504, 0.04331, 0.09058, 0.2130, 0.5333", \
            "0.01418, 0.01705, 0.02433, 0.04273, 0.09010, 0.2127, 0.5330", \
            "0.01410, 0.01686, 0.02401, 0.04240, 0.08966, 0.2124, 0.5328", \
            "0.01398, 0.01664, 0.02363, 0.04184, 0.08919, 0.2121, 0.5327", \
            "0.01435, 0.01694, 0.02377, 0.04173, 0.08877, 0.2117, 0.5324", \
            "0.01554, 0.01800, 0.02462, 0.04225, 0.08886, 0.2114, 0.5320", \
            "0.01895, 0.02117, 0.02737, 0.04443, 0.09028, 0.2120, 0.5320");
        }
      }
    }
  }
}
