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
  cell ("rebank_dpgen_1") {
    area : 17.52;
    cell_footprint : "rebank_dpgen";
    dont_use : true;
    cell_leakage_power : 0.005523;
    leakage_power () {
      value : 0.003635;
      when : "!CLK";
    }
    leakage_power () {
      value : 0.007410;
      when : "CLK";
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
    pin ("CLK") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.01641;
      rise_capacitance : 0.01422;
      fall_capacitance : 0.01859;
      max_transition : 1.500;
      clock : "true";
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        fall_constraint ("constraint_3") {
          index_1("0.01000, 0.5000, 1.500");
          values("0.7568, 1.163, 2.505");
        }
        rise_constraint ("constraint_3") {
          index_1("0.01000, 0.5000, 1.500");
          values("0.5306, 0.8383, 2.505");
        }
      }
    }
    pin ("P") {
      direction : "output";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.01000;
      max_transition : 0.1460;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_fall ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.00003125, 0.00008173, 0.0002137, 0.0005590, 0.001462, 0.003824, 0.01000");
          values("0.7820, 0.7826, 0.7841, 0.7881, 0.7975, 0.8191, 0.8659", \
            "0.7807, 0.7813, 0.7828, 0.7866, 0.7963, 0.8178, 0.8646", \
            "0.7844, 0.7849, 0.7865, 0.7903, 0.7998, 0.8213, 0.8681", \
            "0.8063, 0.8069, 0.8085, 0.8124, 0.8219, 0.8435, 0.8902", \
            "0.8787, 0.8793, 0.8808, 0.8846, 0.8942, 0.9158, 0.9626", \
            "1.071, 1.072, 1.073, 1.077, 1.087, 1.108, 1.155", \
            "1.540, 1.541, 1.542, 1.546, 1.555, 1.577, 1.624");
        }
        cell_rise ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.00003125, 0.00008173, 0.0002137, 0.0005590, 0.001462, 0.003824, 0.01000");
          values("0.1644, 0.1648, 0.1657, 0.1681, 0.1741, 0.1894, 0.2281", \
            "0.1702, 0.1705, 0.1715, 0.1738, 0.1798, 0.1951, 0.2339", \
            "0.1827, 0.1831, 0.1840, 0.1863, 0.1924, 0.2077, 0.2464", \
            "0.2105, 0.2109, 0.2118, 0.2141, 0.2202, 0.2355, 0.2742", \
            "0.2695, 0.2699, 0.2708, 0.2732, 0.2793, 0.2946, 0.3334", \
            "0.3537, 0.3541, 0.3550, 0.3574, 0.3634, 0.3787, 0.4174", \
            "0.4529, 0.4533, 0.4542, 0.4568, 0.4631, 0.4786, 0.5174");
        }
        fall_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.00003125, 0.00008173, 0.0002137, 0.0005590, 0.001462, 0.003824, 0.01000");
          values("0.05660, 0.05699, 0.05831, 0.06126, 0.06855, 0.08693, 0.1338", \
            "0.05672, 0.05709, 0.05798, 0.06123, 0.06844, 0.08707, 0.1338", \
            "0.05650, 0.05695, 0.05834, 0.06115, 0.06861, 0.08706, 0.1338", \
            "0.05668, 0.05709, 0.05810, 0.06134, 0.06851, 0.08715, 0.1337", \
            "0.05692, 0.05736, 0.05840, 0.06144, 0.06860, 0.08714, 0.1337", \
            "0.05728, 0.05769, 0.05867, 0.06165, 0.06893, 0.08735, 0.1340", \
            "0.06025, 0.06064, 0.06206, 0.06487, 0.07206, 0.09050, 0.1367");
        }
        rise_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.00003125, 0.00008173, 0.0002137, 0.0005590, 0.001462, 0.003824, 0.01000");
          values("0.03212, 0.03257, 0.03375, 0.03666, 0.04458, 0.06593, 0.1227", \
            "0.03212, 0.03258, 0.03366, 0.03667, 0.04455, 0.06592, 0.1227", \
            "0.03211, 0.03259, 0.03375, 0.03667, 0.04457, 0.06593, 0.1227", \
            "0.03281, 0.03324, 0.03426, 0.03714, 0.04484, 0.06600, 0.1228", \
            "0.03756, 0.03795, 0.03887, 0.04157, 0.04875, 0.06868, 0.1232", \
            "0.05058, 0.05096, 0.05200, 0.05443, 0.05989, 0.07708, 0.1281", \
            "0.07745, 0.07776, 0.07860, 0.08158, 0.08795, 0.1034, 0.1460");
        }
      }
      internal_power () {
        related_pin : "CLK";
        fall_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.00003125, 0.00008173, 0.0002137, 0.0005590, 0.001462, 0.003824, 0.01000");
          values("0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0", \
            "0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0", \
            "0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0", \
            "0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0", \
            "0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0", \
            "0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0", \
            "0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0");
        }
        rise_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.00003125, 0.00008173, 0.0002137, 0.0005590, 0.001462, 0.003824, 0.01000");
          values("0.06321, 0.06323, 0.06324, 0.06314, 0.06343, 0.06347, 0.06347", \
            "0.06334, 0.06330, 0.06329, 0.06354, 0.06336, 0.06338, 0.06334", \
            "0.06279, 0.06278, 0.06275, 0.06283, 0.06288, 0.06282, 0.06284", \
            "0.06176, 0.06177, 0.06178, 0.06171, 0.06160, 0.06172, 0.06174", \
            "0.06011, 0.06010, 0.06011, 0.06015, 0.06018, 0.06025, 0.06032", \
            "0.05872, 0.05870, 0.05863, 0.05860, 0.05872, 0.05883, 0.05895", \
            "0.05811, 0.05811, 0.05812, 0.05814, 0.05814, 0.05828, 0.05852");
        }
      }
    }
    pin ("PB") {
      direction : "output";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.005000;
      max_transition : 0.09238;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_fall ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.00001563, 0.00004086, 0.0001069, 0.0002795, 0.0007310, 0.001912, 0.005000");
          values("0.2020, 0.2023, 0.2029, 0.2044, 0.2083, 0.2173, 0.2379", \
            "0.2078, 0.2080, 0.2086, 0.2102, 0.2140, 0.2230, 0.2437", \
            "0.2203, 0.2205, 0.2212, 0.2227, 0.2266, 0.2356, 0.2562", \
            "0.2481, 0.2484, 0.2490, 0.2505, 0.2544, 0.2634, 0.2840", \
            "0.3072, 0.3074, 0.3080, 0.3096, 0.3135, 0.3225, 0.3431", \
            "0.3913, 0.3916, 0.3922, 0.3937, 0.3976, 0.4066, 0.4273", \
            "0.4910, 0.4913, 0.4919, 0.4934, 0.4974, 0.5064, 0.5272");
        }
        cell_rise ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.00001563, 0.00004086, 0.0001069, 0.0002795, 0.0007310, 0.001912, 0.005000");
          values("0.8338, 0.8341, 0.8349, 0.8369, 0.8419, 0.8542, 0.8842", \
            "0.8323, 0.8326, 0.8334, 0.8354, 0.8406, 0.8529, 0.8830", \
            "0.8360, 0.8363, 0.8370, 0.8390, 0.8442, 0.8564, 0.8865", \
            "0.8581, 0.8584, 0.8592, 0.8612, 0.8662, 0.8785, 0.9086", \
            "0.9303, 0.9306, 0.9314, 0.9334, 0.9386, 0.9508, 0.9809", \
            "1.123, 1.123, 1.124, 1.126, 1.131, 1.143, 1.173", \
            "1.592, 1.592, 1.593, 1.595, 1.600, 1.612, 1.642");
        }
        fall_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.00001563, 0.00004086, 0.0001069, 0.0002795, 0.0007310, 0.001912, 0.005000");
          values("0.01913, 0.01935, 0.01989, 0.02118, 0.02473, 0.03366, 0.05732", \
            "0.01922, 0.01937, 0.01985, 0.02124, 0.02475, 0.03364, 0.05731", \
            "0.01913, 0.01929, 0.01985, 0.02120, 0.02474, 0.03364, 0.05731", \
            "0.01924, 0.01939, 0.01989, 0.02125, 0.02475, 0.03363, 0.05722", \
            "0.01954, 0.01969, 0.02024, 0.02158, 0.02501, 0.03397, 0.05733", \
            "0.02058, 0.02074, 0.02129, 0.02263, 0.02598, 0.03487, 0.05806", \
            "0.02395, 0.02410, 0.02467, 0.02587, 0.02922, 0.03787, 0.06043");
        }
        rise_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.00001563, 0.00004086, 0.0001069, 0.0002795, 0.0007310, 0.001912, 0.005000");
          values("0.03031, 0.03056, 0.03117, 0.03317, 0.03829, 0.05243, 0.09238", \
            "0.03009, 0.03037, 0.03104, 0.03275, 0.03816, 0.05239, 0.09228", \
            "0.03033, 0.03056, 0.03113, 0.03323, 0.03827, 0.05243, 0.09236", \
            "0.03010, 0.03037, 0.03103, 0.03284, 0.03799, 0.05244, 0.09224", \
            "0.03011, 0.03033, 0.03127, 0.03320, 0.03831, 0.05241, 0.09237", \
            "0.03015, 0.03045, 0.03114, 0.03275, 0.03791, 0.05248, 0.09223", \
            "0.03083, 0.03109, 0.03173, 0.03360, 0.03869, 0.05278, 0.09232");
        }
      }
      internal_power () {
        related_pin : "CLK";
        fall_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.00001563, 0.00004086, 0.0001069, 0.0002795, 0.0007310, 0.001912, 0.005000");
          values("0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0", \
            "0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0", \
            "0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0", \
            "0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0", \
            "0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0", \
            "0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0", \
            "0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0");
        }
        rise_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.00001563, 0.00004086, 0.0001069, 0.0002795, 0.0007310, 0.001912, 0.005000");
          values("0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0", \
            "0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0", \
            "0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0", \
            "0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0", \
            "0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0", \
            "0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0", \
            "0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0");
        }
      }
    }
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
    cell_leakage_power : 0.006013;
    leakage_power () {
      value : 0.009536;
      when : "!D&!P&!Q";
    }
    leakage_power () {
      value : 0.006179;
      when : "!D&!P&Q";
    }
    leakage_power () {
      value : 0.006832;
      when : "D&!P&!Q";
    }
    leakage_power () {
      value : 0.003157;
      when : "D&!P&Q";
    }
    leakage_power () {
      value : 0.007320;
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
      capacitance : 0.001511;
      rise_capacitance : 0.001498;
      fall_capacitance : 0.001524;
      max_transition : 1.500;
      internal_power () {
        fall_power ("power_inputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          values("0.002817, 0.002502, 0.002748, 0.002777, 0.002749, 0.002773, 0.002796");
        }
        rise_power ("power_inputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          values("-0.001828, -0.001799, -0.001591, -0.001584, -0.001613, -0.001584, -0.001568");
        }
      }
      timing () {
        related_pin : "P";
        timing_type : hold_falling;
        fall_constraint ("constraint_3_3") {
          index_1("0.01000, 0.5000, 1.500");
          index_2("0.01000, 0.5000, 1.500");
          values("-0.04340, -0.2138, -0.4135", \
            "-0.1859, -0.4520, -0.6990", \
            "-0.3331, -0.6218, -1.246");
        }
        rise_constraint ("constraint_3_3") {
          index_1("0.01000, 0.5000, 1.500");
          index_2("0.01000, 0.5000, 1.500");
          values("-0.04340, -0.1901, -0.3367", \
            "-0.1668, -0.4079, -0.6003", \
            "-0.2693, -0.5520, -1.103");
        }
      }
      timing () {
        related_pin : "P";
        timing_type : setup_falling;
        fall_constraint ("constraint_3_3") {
          index_1("0.01000, 0.5000, 1.500");
          index_2("0.01000, 0.5000, 1.500");
          values("0.07920, 0.2579, 0.4655", \
            "0.3571, 0.5397, 0.7722", \
            "0.8726, 1.252, 1.503");
        }
        rise_constraint ("constraint_3_3") {
          index_1("0.01000, 0.5000, 1.500");
          index_2("0.01000, 0.5000, 1.500");
          values("0.06772, 0.2293, 0.3915", \
            "0.3578, 0.5229, 0.7019", \
            "0.8782, 1.233, 1.426");
        }
      }
    }
    pin ("P") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.001257;
      rise_capacitance : 0.001259;
      fall_capacitance : 0.001256;
      max_transition : 1.500;
      clock : "true";
      internal_power () {
        fall_power ("power_inputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          values("0.0007619, 0.0007440, 0.0008103, 0.0008901, 0.0008842, 0.0008427, 0.0007843");
        }
        rise_power ("power_inputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          values("0.0002930, 0.0004392, 0.0004592, 0.0004695, 0.0004406, 0.0004470, 0.0004518");
        }
      }
      timing () {
        related_pin : "P";
        timing_type : min_pulse_width;
        rise_constraint ("constraint_3") {
          index_1("0.01000, 0.5000, 1.500");
          values("0.07187, 0.8383, 2.505");
        }
      }
    }
    pin ("PB") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.001518;
      rise_capacitance : 0.001565;
      fall_capacitance : 0.001471;
      max_transition : 1.500;
      clock : "true";
    }
    pin ("Q") {
      direction : "output";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.1600;
      max_transition : 1.429;
      function : "IQ";
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_fall ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.1274, 0.1327, 0.1442, 0.1685, 0.2233, 0.3602, 0.7167", \
            "0.1304, 0.1356, 0.1471, 0.1714, 0.2263, 0.3632, 0.7197", \
            "0.1408, 0.1460, 0.1575, 0.1818, 0.2366, 0.3736, 0.7301", \
            "0.1706, 0.1759, 0.1873, 0.2116, 0.2665, 0.4035, 0.7601", \
            "0.2406, 0.2460, 0.2579, 0.2826, 0.3376, 0.4747, 0.8316", \
            "0.3586, 0.3651, 0.3791, 0.4066, 0.4642, 0.6027, 0.9596", \
            "0.5390, 0.5476, 0.5656, 0.5987, 0.6612, 0.8011, 1.160");
        }
        cell_rise ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.1141, 0.1200, 0.1343, 0.1696, 0.2593, 0.4905, 1.095", \
            "0.1171, 0.1230, 0.1373, 0.1725, 0.2622, 0.4935, 1.098", \
            "0.1278, 0.1337, 0.1480, 0.1832, 0.2729, 0.5042, 1.109", \
            "0.1581, 0.1640, 0.1783, 0.2134, 0.3032, 0.5345, 1.139", \
            "0.2226, 0.2288, 0.2432, 0.2784, 0.3681, 0.5998, 1.204", \
            "0.3240, 0.3313, 0.3472, 0.3830, 0.4727, 0.7047, 1.310", \
            "0.4709, 0.4811, 0.5015, 0.5408, 0.6307, 0.8627, 1.468");
        }
        fall_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.02124, 0.02505, 0.03490, 0.05932, 0.1247, 0.3024, 0.7726", \
            "0.02124, 0.02507, 0.03490, 0.05937, 0.1247, 0.3024, 0.7726", \
            "0.02124, 0.02517, 0.03491, 0.05936, 0.1247, 0.3022, 0.7724", \
            "0.02136, 0.02522, 0.03497, 0.05941, 0.1247, 0.3024, 0.7726", \
            "0.02330, 0.02714, 0.03651, 0.06037, 0.1251, 0.3024, 0.7726", \
            "0.03101, 0.03503, 0.04439, 0.06729, 0.1299, 0.3043, 0.7726", \
            "0.04462, 0.04921, 0.05954, 0.08155, 0.1392, 0.3080, 0.7753");
        }
        rise_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.02480, 0.03142, 0.04904, 0.09662, 0.2243, 0.5572, 1.428", \
            "0.02495, 0.03142, 0.04904, 0.09658, 0.2242, 0.5571, 1.428", \
            "0.02498, 0.03144, 0.04905, 0.09656, 0.2236, 0.5573, 1.428", \
            "0.02507, 0.03150, 0.04894, 0.09674, 0.2238, 0.5573, 1.428", \
            "0.02725, 0.03379, 0.05044, 0.09725, 0.2246, 0.5568, 1.428", \
            "0.03540, 0.04068, 0.05561, 0.09972, 0.2248, 0.5575, 1.428", \
            "0.05065, 0.05645, 0.07009, 0.1080, 0.2274, 0.5582, 1.429");
        }
      }
      timing () {
        related_pin : "P";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_fall ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.1311, 0.1365, 0.1481, 0.1725, 0.2273, 0.3643, 0.7212", \
            "0.1371, 0.1425, 0.1541, 0.1785, 0.2333, 0.3702, 0.7272", \
            "0.1514, 0.1567, 0.1684, 0.1927, 0.2475, 0.3845, 0.7415", \
            "0.1821, 0.1875, 0.1991, 0.2235, 0.2782, 0.4152, 0.7722", \
            "0.2373, 0.2427, 0.2543, 0.2788, 0.3336, 0.4706, 0.8277", \
            "0.3240, 0.3294, 0.3413, 0.3659, 0.4211, 0.5583, 0.9153", \
            "0.4565, 0.4623, 0.4748, 0.5002, 0.5560, 0.6933, 1.050");
        }
        cell_rise ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.1186, 0.1245, 0.1389, 0.1742, 0.2638, 0.4952, 1.100", \
            "0.1245, 0.1305, 0.1449, 0.1802, 0.2698, 0.5011, 1.106", \
            "0.1395, 0.1454, 0.1598, 0.1951, 0.2847, 0.5161, 1.120", \
            "0.1711, 0.1771, 0.1915, 0.2267, 0.3165, 0.5478, 1.152", \
            "0.2261, 0.2321, 0.2464, 0.2817, 0.3714, 0.6028, 1.207", \
            "0.3052, 0.3113, 0.3258, 0.3610, 0.4508, 0.6823, 1.287", \
            "0.4047, 0.4112, 0.4262, 0.4616, 0.5514, 0.7832, 1.388");
        }
        fall_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.02160, 0.02552, 0.03520, 0.05947, 0.1247, 0.3023, 0.7723", \
            "0.02156, 0.02554, 0.03520, 0.05951, 0.1248, 0.3024, 0.7725", \
            "0.02160, 0.02552, 0.03521, 0.05953, 0.1248, 0.3023, 0.7722", \
            "0.02162, 0.02554, 0.03520, 0.05954, 0.1248, 0.3023, 0.7722", \
            "0.02176, 0.02574, 0.03541, 0.05966, 0.1248, 0.3024, 0.7726", \
            "0.02256, 0.02657, 0.03620, 0.06021, 0.1251, 0.3024, 0.7725", \
            "0.02543, 0.02935, 0.03869, 0.06213, 0.1261, 0.3027, 0.7724");
        }
        rise_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.02503, 0.03156, 0.04922, 0.09669, 0.2245, 0.5567, 1.428", \
            "0.02501, 0.03151, 0.04902, 0.09680, 0.2244, 0.5571, 1.428", \
            "0.02511, 0.03158, 0.04922, 0.09667, 0.2245, 0.5569, 1.428", \
            "0.02505, 0.03154, 0.04903, 0.09680, 0.2240, 0.5572, 1.428", \
            "0.02539, 0.03186, 0.04932, 0.09694, 0.2243, 0.5572, 1.428", \
            "0.02689, 0.03297, 0.05016, 0.09730, 0.2242, 0.5566, 1.428", \
            "0.03046, 0.03634, 0.05241, 0.09826, 0.2249, 0.5569, 1.428");
        }
      }
      internal_power () {
        related_pin : "D";
        fall_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.02447, 0.02327, 0.02011, 0.01153, -0.01168, -0.07279, -0.2328", \
            "0.02443, 0.02322, 0.02005, 0.01147, -0.01178, -0.07289, -0.2329", \
            "0.02419, 0.02299, 0.01980, 0.01119, -0.01196, -0.07307, -0.2330", \
            "0.02397, 0.02283, 0.01965, 0.01099, -0.01215, -0.07324, -0.2332", \
            "0.02395, 0.02274, 0.01953, 0.01089, -0.01220, -0.07323, -0.2331", \
            "0.02453, 0.02329, 0.02003, 0.01135, -0.01170, -0.07266, -0.2325", \
            "0.02670, 0.02542, 0.02208, 0.01332, -0.009798, -0.07071, -0.2305");
        }
        rise_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.005226, 0.006704, 0.01034, 0.01951, 0.04337, 0.1046, 0.2645", \
            "0.005413, 0.006828, 0.01047, 0.01970, 0.04342, 0.1047, 0.2646", \
            "0.005344, 0.006690, 0.01021, 0.01952, 0.04311, 0.1044, 0.2643", \
            "0.004804, 0.006193, 0.009786, 0.01902, 0.04269, 0.1040, 0.2639", \
            "0.004654, 0.006028, 0.009588, 0.01877, 0.04243, 0.1038, 0.2638", \
            "0.005041, 0.006390, 0.009907, 0.01904, 0.04270, 0.1041, 0.2643", \
            "0.006886, 0.008206, 0.01167, 0.02073, 0.04432, 0.1058, 0.2661");
        }
      }
      internal_power () {
        related_pin : "P";
        fall_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.02242, 0.02124, 0.01809, 0.009504, -0.01386, -0.07498, -0.2350", \
            "0.02232, 0.02115, 0.01797, 0.009402, -0.01381, -0.07493, -0.2350", \
            "0.02215, 0.02101, 0.01789, 0.009248, -0.01390, -0.07501, -0.2351", \
            "0.02203, 0.02089, 0.01776, 0.009112, -0.01405, -0.07517, -0.2352", \
            "0.02200, 0.02082, 0.01765, 0.009022, -0.01416, -0.07525, -0.2353", \
            "0.02216, 0.02097, 0.01777, 0.009144, -0.01399, -0.07504, -0.2351", \
            "0.02309, 0.02188, 0.01865, 0.01001, -0.01308, -0.07408, -0.2341");
        }
        rise_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.008991, 0.01041, 0.01403, 0.02329, 0.04686, 0.1081, 0.2680", \
            "0.008710, 0.01012, 0.01375, 0.02301, 0.04666, 0.1079, 0.2678", \
            "0.008576, 0.009989, 0.01362, 0.02287, 0.04653, 0.1078, 0.2677", \
            "0.008363, 0.009774, 0.01340, 0.02264, 0.04628, 0.1076, 0.2674", \
            "0.008085, 0.009486, 0.01309, 0.02232, 0.04601, 0.1073, 0.2673", \
            "0.007907, 0.009291, 0.01287, 0.02208, 0.04577, 0.1071, 0.2672", \
            "0.007836, 0.009202, 0.01275, 0.02192, 0.04561, 0.1070, 0.2672");
        }
      }
    }
  }
}
