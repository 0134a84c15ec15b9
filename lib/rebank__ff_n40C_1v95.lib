/* rebank__ff_n40C_1v95: Rebank cells characterized with ngspice on Magic-extracted netlists (C parasitics).
   Models: sky130A libs.tech/combined/sky130.lib.spice (mc_mm_switch=0), section ff, -40 C, 1.95 V.
   Written by flow/liberty.py from flow/char.py results; do not edit: make lib regenerates it. */
library ("rebank__ff_n40C_1v95") {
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
  nom_voltage : 1.950;
  default_cell_leakage_power : 0.0;
  default_input_pin_cap : 0.0;
  default_output_pin_cap : 0.0;
  default_max_transition : 1.5;
  default_operating_conditions : "ff_n40C_1v95";
  operating_conditions ("ff_n40C_1v95") {
    process : 1.0;
    temperature : -40.00;
    voltage : 1.950;
    tree_type : "balanced_tree";
  }
  voltage_map ("VGND", 0.0);
  voltage_map ("VNB", 0.0);
  voltage_map ("VPB", 1.950);
  voltage_map ("VPWR", 1.950);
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
    cell_leakage_power : 0.004729;
    leakage_power () {
      value : 0.000009945;
      when : "!A";
    }
    leakage_power () {
      value : 0.009448;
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
      capacitance : 0.002376;
      rise_capacitance : 0.002360;
      fall_capacitance : 0.002391;
      max_transition : 1.500;
    }
    pin ("Y") {
      direction : "output";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.1600;
      max_transition : 1.545;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_fall ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.01006, 0.01203, 0.01701, 0.02970, 0.06272, 0.1486, 0.3732", \
            "0.01302, 0.01574, 0.02117, 0.03389, 0.06685, 0.1528, 0.3769", \
            "0.01564, 0.01978, 0.02828, 0.04379, 0.07680, 0.1626, 0.3867", \
            "0.01562, 0.02197, 0.03508, 0.05892, 0.09972, 0.1854, 0.4095", \
            "0.007218, 0.01694, 0.03664, 0.07314, 0.1354, 0.2388, 0.4621", \
            "-0.02458, -0.01006, 0.01965, 0.07478, 0.1701, 0.3278, 0.5857", \
            "-0.1150, -0.09397, -0.04982, 0.03298, 0.1768, 0.4175, 0.8084");
        }
        cell_rise ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.02123, 0.02696, 0.04169, 0.07900, 0.1750, 0.4248, 1.078", \
            "0.02600, 0.03162, 0.04616, 0.08358, 0.1804, 0.4300, 1.083", \
            "0.03735, 0.04391, 0.05805, 0.09506, 0.1917, 0.4418, 1.095", \
            "0.05560, 0.06526, 0.08495, 0.1233, 0.2192, 0.4695, 1.123", \
            "0.08637, 0.1004, 0.1297, 0.1845, 0.2853, 0.5344, 1.188", \
            "0.1434, 0.1627, 0.2044, 0.2854, 0.4283, 0.6871, 1.338", \
            "0.2592, 0.2848, 0.3407, 0.4545, 0.6654, 1.026, 1.690");
        }
        fall_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.005836, 0.008019, 0.01431, 0.03080, 0.07395, 0.1868, 0.4819", \
            "0.008582, 0.01037, 0.01541, 0.03079, 0.07391, 0.1868, 0.4819", \
            "0.01399, 0.01668, 0.02233, 0.03466, 0.07414, 0.1868, 0.4821", \
            "0.02341, 0.02744, 0.03599, 0.05160, 0.08374, 0.1870, 0.4820", \
            "0.04013, 0.04608, 0.05877, 0.08250, 0.1240, 0.2071, 0.4821", \
            "0.07243, 0.08054, 0.09908, 0.1345, 0.1962, 0.2992, 0.5211", \
            "0.1385, 0.1497, 0.1756, 0.2259, 0.3186, 0.4733, 0.7289");
        }
        rise_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.01771, 0.02520, 0.04517, 0.09715, 0.2338, 0.5894, 1.520", \
            "0.01773, 0.02520, 0.04503, 0.09721, 0.2337, 0.5897, 1.520", \
            "0.02368, 0.02943, 0.04648, 0.09706, 0.2341, 0.5894, 1.520", \
            "0.03682, 0.04388, 0.05881, 0.1013, 0.2337, 0.5895, 1.520", \
            "0.05733, 0.06785, 0.08955, 0.1304, 0.2425, 0.5894, 1.520", \
            "0.09144, 0.1059, 0.1386, 0.1999, 0.3079, 0.6061, 1.520", \
            "0.1581, 0.1766, 0.2199, 0.3100, 0.4702, 0.7471, 1.545");
        }
      }
      internal_power () {
        related_pin : "A";
        fall_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("-0.001785, -0.003213, -0.007100, -0.01751, -0.04499, -0.1168, -0.3047", \
            "-0.002042, -0.003447, -0.007265, -0.01759, -0.04569, -0.1175, -0.3052", \
            "-0.002329, -0.003734, -0.007535, -0.01779, -0.04514, -0.1169, -0.3046", \
            "-0.002314, -0.003807, -0.007713, -0.01798, -0.04518, -0.1169, -0.3045", \
            "-0.001878, -0.003514, -0.007629, -0.01812, -0.04541, -0.1170, -0.3046", \
            "0.000009040, -0.001868, -0.006422, -0.01746, -0.04519, -0.1170, -0.3045", \
            "0.005412, 0.003216, -0.002054, -0.01434, -0.04343, -0.1162, -0.3041");
        }
        rise_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.008588, 0.01027, 0.01453, 0.02528, 0.05255, 0.1244, 0.3117", \
            "0.008438, 0.01007, 0.01428, 0.02508, 0.05281, 0.1247, 0.3121", \
            "0.008557, 0.01012, 0.01423, 0.02496, 0.05272, 0.1247, 0.3122", \
            "0.008619, 0.01014, 0.01416, 0.02472, 0.05241, 0.1245, 0.3120", \
            "0.009276, 0.01073, 0.01461, 0.02497, 0.05235, 0.1243, 0.3119", \
            "0.01122, 0.01251, 0.01615, 0.02616, 0.05309, 0.1245, 0.3120", \
            "0.01649, 0.01747, 0.02055, 0.02982, 0.05596, 0.1263, 0.3130");
        }
      }
    }
  }
  cell ("rebank_inv_2") {
    area : 5.005;
    cell_footprint : "rebank_inv";
    cell_leakage_power : 0.009458;
    leakage_power () {
      value : 0.00002005;
      when : "!A";
    }
    leakage_power () {
      value : 0.01890;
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
      capacitance : 0.004983;
      rise_capacitance : 0.004963;
      fall_capacitance : 0.005004;
      max_transition : 1.500;
    }
    pin ("Y") {
      direction : "output";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.3200;
      max_transition : 1.544;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_fall ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.01008, 0.01207, 0.01707, 0.02978, 0.06282, 0.1486, 0.3733", \
            "0.01296, 0.01573, 0.02123, 0.03397, 0.06700, 0.1529, 0.3776", \
            "0.01538, 0.01966, 0.02825, 0.04385, 0.07682, 0.1627, 0.3874", \
            "0.01519, 0.02167, 0.03492, 0.05892, 0.09984, 0.1855, 0.4101", \
            "0.006382, 0.01615, 0.03621, 0.07294, 0.1354, 0.2390, 0.4627", \
            "-0.02585, -0.01118, 0.01889, 0.07435, 0.1699, 0.3278, 0.5860", \
            "-0.1173, -0.09576, -0.05113, 0.03216, 0.1764, 0.4174, 0.8085");
        }
        cell_rise ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.02090, 0.02672, 0.04160, 0.07905, 0.1752, 0.4250, 1.078", \
            "0.02579, 0.03139, 0.04600, 0.08351, 0.1804, 0.4301, 1.083", \
            "0.03698, 0.04363, 0.05783, 0.09493, 0.1916, 0.4419, 1.095", \
            "0.05488, 0.06464, 0.08461, 0.1231, 0.2193, 0.4695, 1.123", \
            "0.08496, 0.09928, 0.1290, 0.1841, 0.2851, 0.5344, 1.188", \
            "0.1414, 0.1609, 0.2031, 0.2846, 0.4278, 0.6869, 1.338", \
            "0.2567, 0.2822, 0.3388, 0.4531, 0.6645, 1.025, 1.690");
        }
        fall_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.005517, 0.007748, 0.01402, 0.03053, 0.07370, 0.1865, 0.4818", \
            "0.008293, 0.01013, 0.01509, 0.03053, 0.07370, 0.1865, 0.4817", \
            "0.01353, 0.01629, 0.02213, 0.03437, 0.07390, 0.1865, 0.4818", \
            "0.02270, 0.02689, 0.03550, 0.05127, 0.08359, 0.1867, 0.4817", \
            "0.03896, 0.04531, 0.05830, 0.08202, 0.1234, 0.2070, 0.4816", \
            "0.07070, 0.07959, 0.09816, 0.1337, 0.1958, 0.2989, 0.5208", \
            "0.1365, 0.1482, 0.1744, 0.2250, 0.3180, 0.4730, 0.7285");
        }
        rise_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.01671, 0.02437, 0.04429, 0.09641, 0.2329, 0.5888, 1.519", \
            "0.01708, 0.02439, 0.04420, 0.09635, 0.2327, 0.5889, 1.519", \
            "0.02309, 0.02864, 0.04549, 0.09633, 0.2327, 0.5889, 1.519", \
            "0.03571, 0.04305, 0.05796, 0.1005, 0.2329, 0.5887, 1.519", \
            "0.05589, 0.06661, 0.08849, 0.1298, 0.2423, 0.5886, 1.519", \
            "0.08909, 0.1044, 0.1376, 0.1991, 0.3080, 0.6047, 1.519", \
            "0.1558, 0.1745, 0.2182, 0.3093, 0.4702, 0.7457, 1.544");
        }
      }
      internal_power () {
        related_pin : "A";
        fall_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("-0.003518, -0.006338, -0.01407, -0.03487, -0.08980, -0.2334, -0.6092", \
            "-0.004030, -0.006784, -0.01437, -0.03499, -0.08917, -0.2327, -0.6085", \
            "-0.004599, -0.007420, -0.01499, -0.03544, -0.08982, -0.2333, -0.6090", \
            "-0.004712, -0.007711, -0.01548, -0.03597, -0.09043, -0.2337, -0.6093", \
            "-0.003715, -0.006998, -0.01523, -0.03618, -0.09066, -0.2339, -0.6093", \
            "0.00007780, -0.003696, -0.01283, -0.03491, -0.09031, -0.2339, -0.6094", \
            "0.01097, 0.006546, -0.004034, -0.02863, -0.08682, -0.2324, -0.6088");
        }
        rise_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.01646, 0.01986, 0.02846, 0.05003, 0.1058, 0.2495, 0.6254", \
            "0.01618, 0.01946, 0.02793, 0.04959, 0.1057, 0.2496, 0.6256", \
            "0.01607, 0.01920, 0.02746, 0.04896, 0.1046, 0.2487, 0.6249", \
            "0.01659, 0.01964, 0.02767, 0.04883, 0.1042, 0.2484, 0.6248", \
            "0.01791, 0.02080, 0.02857, 0.04930, 0.1041, 0.2480, 0.6245", \
            "0.02184, 0.02441, 0.03166, 0.05168, 0.1056, 0.2484, 0.6243", \
            "0.03251, 0.03442, 0.04052, 0.05904, 0.1113, 0.2521, 0.6259");
        }
      }
    }
  }
}
