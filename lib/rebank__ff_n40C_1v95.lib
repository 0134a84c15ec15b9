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
      value : 0.000009866;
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
      capacitance : 0.002438;
      rise_capacitance : 0.002419;
      fall_capacitance : 0.002458;
      max_transition : 1.500;
    }
    pin ("Y") {
      direction : "output";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.1600;
      max_transition : 1.544;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_fall ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.009782, 0.01177, 0.01675, 0.02945, 0.06247, 0.1483, 0.3730", \
            "0.01258, 0.01538, 0.02091, 0.03364, 0.06668, 0.1525, 0.3766", \
            "0.01498, 0.01926, 0.02788, 0.04353, 0.07653, 0.1624, 0.3865", \
            "0.01460, 0.02114, 0.03447, 0.05855, 0.09952, 0.1852, 0.4092", \
            "0.005626, 0.01552, 0.03568, 0.07252, 0.1351, 0.2386, 0.4619", \
            "-0.02694, -0.01195, 0.01819, 0.07379, 0.1695, 0.3274, 0.5854", \
            "-0.1186, -0.09699, -0.05200, 0.03144, 0.1759, 0.4169, 0.8080");
        }
        cell_rise ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.02032, 0.02617, 0.04091, 0.07828, 0.1749, 0.4241, 1.077", \
            "0.02524, 0.03082, 0.04539, 0.08281, 0.1794, 0.4292, 1.082", \
            "0.03631, 0.04303, 0.05727, 0.09431, 0.1912, 0.4410, 1.094", \
            "0.05417, 0.06400, 0.08399, 0.1225, 0.2189, 0.4688, 1.122", \
            "0.08408, 0.09848, 0.1283, 0.1835, 0.2843, 0.5337, 1.187", \
            "0.1403, 0.1600, 0.2023, 0.2839, 0.4273, 0.6864, 1.338", \
            "0.2553, 0.2811, 0.3378, 0.4523, 0.6638, 1.025, 1.690");
        }
        fall_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.005508, 0.007653, 0.01395, 0.03042, 0.07359, 0.1864, 0.4816", \
            "0.008219, 0.01011, 0.01503, 0.03044, 0.07359, 0.1864, 0.4816", \
            "0.01344, 0.01628, 0.02207, 0.03436, 0.07378, 0.1864, 0.4817", \
            "0.02267, 0.02683, 0.03551, 0.05125, 0.08355, 0.1866, 0.4816", \
            "0.03903, 0.04510, 0.05824, 0.08196, 0.1234, 0.2070, 0.4817", \
            "0.07062, 0.07949, 0.09790, 0.1338, 0.1957, 0.2990, 0.5208", \
            "0.1368, 0.1480, 0.1739, 0.2254, 0.3179, 0.4729, 0.7287");
        }
        rise_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.01666, 0.02395, 0.04396, 0.09607, 0.2326, 0.5884, 1.519", \
            "0.01688, 0.02411, 0.04396, 0.09591, 0.2325, 0.5884, 1.519", \
            "0.02298, 0.02848, 0.04535, 0.09606, 0.2328, 0.5885, 1.518", \
            "0.03550, 0.04276, 0.05772, 0.1002, 0.2328, 0.5886, 1.518", \
            "0.05556, 0.06631, 0.08835, 0.1295, 0.2415, 0.5885, 1.519", \
            "0.08896, 0.1038, 0.1372, 0.1984, 0.3072, 0.6050, 1.519", \
            "0.1552, 0.1738, 0.2175, 0.3084, 0.4696, 0.7460, 1.544");
        }
      }
      internal_power () {
        related_pin : "A";
        fall_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("-0.002006, -0.003425, -0.007303, -0.01771, -0.04514, -0.1170, -0.3048", \
            "-0.002168, -0.003522, -0.007329, -0.01765, -0.04510, -0.1169, -0.3047", \
            "-0.002141, -0.003633, -0.007444, -0.01768, -0.04543, -0.1172, -0.3049", \
            "-0.002491, -0.003963, -0.007882, -0.01814, -0.04560, -0.1173, -0.3049", \
            "-0.002077, -0.003718, -0.007834, -0.01832, -0.04558, -0.1172, -0.3047", \
            "-0.00008869, -0.001985, -0.006563, -0.01762, -0.04536, -0.1172, -0.3047", \
            "0.005344, 0.003133, -0.002167, -0.01448, -0.04358, -0.1164, -0.3043");
        }
        rise_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.008408, 0.01012, 0.01439, 0.02516, 0.05273, 0.1246, 0.3119", \
            "0.008133, 0.009772, 0.01399, 0.02480, 0.05285, 0.1248, 0.3122", \
            "0.008084, 0.009646, 0.01377, 0.02450, 0.05246, 0.1245, 0.3119", \
            "0.008327, 0.009851, 0.01386, 0.02443, 0.05206, 0.1242, 0.3117", \
            "0.008995, 0.01044, 0.01432, 0.02468, 0.05206, 0.1240, 0.3116", \
            "0.01097, 0.01225, 0.01587, 0.02587, 0.05279, 0.1242, 0.3117", \
            "0.01630, 0.01725, 0.02029, 0.02954, 0.05569, 0.1260, 0.3127");
        }
      }
    }
  }
  cell ("rebank_inv_2") {
    area : 5.005;
    cell_footprint : "rebank_inv";
    cell_leakage_power : 0.009458;
    leakage_power () {
      value : 0.00001993;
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
      capacitance : 0.005209;
      rise_capacitance : 0.005189;
      fall_capacitance : 0.005229;
      max_transition : 1.500;
    }
    pin ("Y") {
      direction : "output";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.3200;
      max_transition : 1.541;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_fall ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.009044, 0.01107, 0.01608, 0.02880, 0.06174, 0.1477, 0.3723", \
            "0.01140, 0.01443, 0.02025, 0.03299, 0.06596, 0.1519, 0.3766", \
            "0.01307, 0.01775, 0.02682, 0.04284, 0.07583, 0.1617, 0.3864", \
            "0.01171, 0.01887, 0.03278, 0.05744, 0.09877, 0.1845, 0.4091", \
            "0.001291, 0.01197, 0.03308, 0.07081, 0.1340, 0.2380, 0.4618", \
            "-0.03338, -0.01739, 0.01427, 0.07116, 0.1677, 0.3264, 0.5850", \
            "-0.1281, -0.1048, -0.05784, 0.02747, 0.1732, 0.4154, 0.8072");
        }
        cell_rise ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.01814, 0.02404, 0.03894, 0.07640, 0.1725, 0.4223, 1.075", \
            "0.02317, 0.02880, 0.04340, 0.08091, 0.1773, 0.4274, 1.080", \
            "0.03351, 0.04074, 0.05531, 0.09237, 0.1893, 0.4392, 1.092", \
            "0.04986, 0.06057, 0.08151, 0.1206, 0.2170, 0.4669, 1.120", \
            "0.07803, 0.09345, 0.1245, 0.1810, 0.2826, 0.5318, 1.185", \
            "0.1323, 0.1530, 0.1968, 0.2801, 0.4250, 0.6844, 1.336", \
            "0.2447, 0.2717, 0.3304, 0.4468, 0.6603, 1.022, 1.688");
        }
        fall_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.004627, 0.006782, 0.01301, 0.02950, 0.07266, 0.1856, 0.4808", \
            "0.007361, 0.009476, 0.01427, 0.02950, 0.07263, 0.1856, 0.4808", \
            "0.01217, 0.01522, 0.02128, 0.03358, 0.07291, 0.1855, 0.4808", \
            "0.02064, 0.02531, 0.03431, 0.05050, 0.08255, 0.1859, 0.4806", \
            "0.03607, 0.04290, 0.05654, 0.08079, 0.1226, 0.2061, 0.4806", \
            "0.06685, 0.07620, 0.09566, 0.1320, 0.1951, 0.2985, 0.5199", \
            "0.1311, 0.1436, 0.1704, 0.2224, 0.3162, 0.4717, 0.7280");
        }
        rise_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.01358, 0.02110, 0.04107, 0.09314, 0.2298, 0.5856, 1.516", \
            "0.01429, 0.02107, 0.04107, 0.09314, 0.2299, 0.5856, 1.516", \
            "0.02117, 0.02617, 0.04254, 0.09320, 0.2299, 0.5849, 1.516", \
            "0.03216, 0.03994, 0.05561, 0.09759, 0.2300, 0.5856, 1.516", \
            "0.05018, 0.06183, 0.08535, 0.1276, 0.2386, 0.5857, 1.516", \
            "0.08168, 0.09797, 0.1326, 0.1956, 0.3051, 0.6022, 1.516", \
            "0.1475, 0.1664, 0.2112, 0.3041, 0.4669, 0.7435, 1.541");
        }
      }
      internal_power () {
        related_pin : "A";
        fall_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("-0.006051, -0.008812, -0.01650, -0.03728, -0.09207, -0.2357, -0.6115", \
            "-0.006632, -0.009393, -0.01694, -0.03753, -0.09155, -0.2351, -0.6109", \
            "-0.006781, -0.009607, -0.01717, -0.03760, -0.09261, -0.2361, -0.6118", \
            "-0.007015, -0.01003, -0.01783, -0.03833, -0.09284, -0.2362, -0.6117", \
            "-0.005953, -0.009306, -0.01759, -0.03858, -0.09302, -0.2362, -0.6117", \
            "-0.001790, -0.005684, -0.01496, -0.03715, -0.09261, -0.2362, -0.6118", \
            "0.009418, 0.004856, -0.005927, -0.03074, -0.08904, -0.2346, -0.6111");
        }
        rise_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.01608, 0.01954, 0.02817, 0.04975, 0.1048, 0.2484, 0.6244", \
            "0.01563, 0.01892, 0.02740, 0.04906, 0.1049, 0.2487, 0.6247", \
            "0.01586, 0.01903, 0.02728, 0.04874, 0.1044, 0.2485, 0.6247", \
            "0.01626, 0.01928, 0.02731, 0.04845, 0.1037, 0.2478, 0.6242", \
            "0.01762, 0.02047, 0.02820, 0.04890, 0.1037, 0.2475, 0.6239", \
            "0.02173, 0.02419, 0.03135, 0.05131, 0.1051, 0.2480, 0.6238", \
            "0.03271, 0.03446, 0.04036, 0.05874, 0.1109, 0.2517, 0.6255");
        }
      }
    }
  }
  cell ("rebank_plat_1") {
    area : 12.51;
    cell_footprint : "rebank_plat";
    cell_leakage_power : 0.01748;
    leakage_power () {
      value : 0.02863;
      when : "!D&!P&!Q";
    }
    leakage_power () {
      value : 0.01915;
      when : "!D&!P&Q";
    }
    leakage_power () {
      value : 0.01919;
      when : "D&!P&!Q";
    }
    leakage_power () {
      value : 0.009697;
      when : "D&!P&Q";
    }
    leakage_power () {
      value : 0.01876;
      when : "!D&P&!Q";
    }
    leakage_power () {
      value : 0.009457;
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
      capacitance : 0.001867;
      rise_capacitance : 0.001860;
      fall_capacitance : 0.001874;
      max_transition : 1.500;
      internal_power () {
        fall_power ("power_inputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          values("0.003566, 0.004121, 0.004097, 0.004123, 0.004100, 0.004112, 0.004127");
        }
        rise_power ("power_inputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          values("-0.002511, -0.002237, -0.002438, -0.002421, -0.002408, -0.002405, -0.002398");
        }
      }
      timing () {
        related_pin : "P";
        timing_type : hold_falling;
        fall_constraint ("constraint_3_3") {
          index_1("0.01000, 0.5000, 1.500");
          index_2("0.01000, 0.5000, 1.500");
          values("-0.02422, -0.1506, -0.3148", \
            "-0.07150, -0.3638, -0.5439", \
            "-0.01446, -0.3428, -1.000");
        }
        rise_constraint ("constraint_3_3") {
          index_1("0.01000, 0.5000, 1.500");
          index_2("0.01000, 0.5000, 1.500");
          values("-0.03701, -0.08745, -0.02972", \
            "-0.1668, -0.3858, -0.3325", \
            "-0.3331, -0.6218, -0.9802");
        }
      }
      timing () {
        related_pin : "P";
        timing_type : setup_falling;
        fall_constraint ("constraint_3_3") {
          index_1("0.01000, 0.5000, 1.500");
          index_2("0.01000, 0.5000, 1.500");
          values("0.05354, 0.1965, 0.3735", \
            "0.2924, 0.4462, 0.6304", \
            "0.7164, 1.140, 1.276");
        }
        rise_constraint ("constraint_3_3") {
          index_1("0.01000, 0.5000, 1.500");
          index_2("0.01000, 0.5000, 1.500");
          values("0.04616, 0.1211, 0.07440", \
            "0.3472, 0.4780, 0.4281", \
            "0.8546, 1.240, 1.215");
        }
      }
    }
    pin ("P") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.001335;
      rise_capacitance : 0.001339;
      fall_capacitance : 0.001330;
      max_transition : 1.500;
      clock : "true";
      internal_power () {
        fall_power ("power_inputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          values("0.001362, 0.001419, 0.001424, 0.001432, 0.001434, 0.001373, 0.001312");
        }
        rise_power ("power_inputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          values("0.0001697, -0.00009996, 0.00007206, 0.00003611, 0.00002195, 0.00003454, 0.00003490");
        }
      }
      timing () {
        related_pin : "P";
        timing_type : min_pulse_width;
        rise_constraint ("constraint_3") {
          index_1("0.01000, 0.5000, 1.500");
          values("0.05078, 0.8383, 2.505");
        }
      }
    }
    pin ("PB") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.001594;
      rise_capacitance : 0.001628;
      fall_capacitance : 0.001561;
      max_transition : 1.500;
      clock : "true";
    }
    pin ("Q") {
      direction : "output";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.1600;
      max_transition : 1.522;
      function : "IQ";
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_fall ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.08936, 0.09351, 0.1022, 0.1193, 0.1554, 0.2420, 0.4664", \
            "0.09279, 0.09695, 0.1056, 0.1228, 0.1589, 0.2454, 0.4698", \
            "0.1029, 0.1070, 0.1157, 0.1329, 0.1690, 0.2555, 0.4799", \
            "0.1302, 0.1344, 0.1431, 0.1602, 0.1964, 0.2830, 0.5075", \
            "0.1841, 0.1891, 0.1993, 0.2183, 0.2559, 0.3428, 0.5673", \
            "0.2691, 0.2755, 0.2885, 0.3122, 0.3543, 0.4432, 0.6684", \
            "0.4138, 0.4218, 0.4384, 0.4688, 0.5204, 0.6148, 0.8399");
        }
        cell_rise ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.07850, 0.08441, 0.09917, 0.1368, 0.2334, 0.4836, 1.136", \
            "0.08078, 0.08666, 0.1014, 0.1391, 0.2360, 0.4859, 1.139", \
            "0.09000, 0.09590, 0.1106, 0.1481, 0.2450, 0.4951, 1.148", \
            "0.1119, 0.1178, 0.1324, 0.1697, 0.2663, 0.5168, 1.170", \
            "0.1391, 0.1459, 0.1611, 0.1982, 0.2945, 0.5450, 1.198", \
            "0.1442, 0.1539, 0.1742, 0.2137, 0.3096, 0.5599, 1.213", \
            "0.09071, 0.1027, 0.1280, 0.1761, 0.2748, 0.5246, 1.178");
        }
        fall_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.01568, 0.01841, 0.02485, 0.04020, 0.07986, 0.1894, 0.4839", \
            "0.01560, 0.01844, 0.02486, 0.04019, 0.07989, 0.1894, 0.4839", \
            "0.01566, 0.01838, 0.02491, 0.04021, 0.07988, 0.1894, 0.4839", \
            "0.01589, 0.01865, 0.02514, 0.04033, 0.07991, 0.1894, 0.4839", \
            "0.02068, 0.02372, 0.03015, 0.04451, 0.08235, 0.1899, 0.4838", \
            "0.02892, 0.03269, 0.04054, 0.05554, 0.09053, 0.1937, 0.4849", \
            "0.04136, 0.04566, 0.05563, 0.07379, 0.1086, 0.2020, 0.4870");
        }
        rise_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.02050, 0.02756, 0.04695, 0.09862, 0.2346, 0.5908, 1.521", \
            "0.02058, 0.02757, 0.04697, 0.09847, 0.2351, 0.5911, 1.521", \
            "0.02071, 0.02756, 0.04700, 0.09852, 0.2351, 0.5910, 1.521", \
            "0.02176, 0.02851, 0.04731, 0.09876, 0.2346, 0.5908, 1.521", \
            "0.02867, 0.03415, 0.05045, 0.09982, 0.2351, 0.5906, 1.521", \
            "0.04366, 0.04993, 0.06492, 0.1060, 0.2367, 0.5911, 1.521", \
            "0.05501, 0.06376, 0.08243, 0.1229, 0.2429, 0.5921, 1.522");
        }
      }
      timing () {
        related_pin : "P";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_fall ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.09230, 0.09659, 0.1055, 0.1227, 0.1589, 0.2455, 0.4701", \
            "0.09734, 0.1016, 0.1105, 0.1278, 0.1639, 0.2505, 0.4751", \
            "0.1077, 0.1120, 0.1209, 0.1382, 0.1743, 0.2609, 0.4855", \
            "0.1236, 0.1278, 0.1367, 0.1540, 0.1901, 0.2767, 0.5013", \
            "0.1401, 0.1444, 0.1533, 0.1706, 0.2067, 0.2933, 0.5180", \
            "0.1471, 0.1515, 0.1606, 0.1781, 0.2145, 0.3011, 0.5258", \
            "0.1123, 0.1173, 0.1273, 0.1459, 0.1829, 0.2698, 0.4944");
        }
        cell_rise ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.08349, 0.08943, 0.1042, 0.1419, 0.2387, 0.4887, 1.142", \
            "0.08902, 0.09493, 0.1098, 0.1474, 0.2444, 0.4942, 1.147", \
            "0.1039, 0.1098, 0.1246, 0.1622, 0.2592, 0.5091, 1.162", \
            "0.1347, 0.1406, 0.1554, 0.1929, 0.2899, 0.5398, 1.193", \
            "0.1846, 0.1905, 0.2053, 0.2427, 0.3396, 0.5897, 1.243", \
            "0.2640, 0.2701, 0.2849, 0.3223, 0.4190, 0.6694, 1.323", \
            "0.3993, 0.4060, 0.4212, 0.4585, 0.5551, 0.8055, 1.459");
        }
        fall_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.01607, 0.01884, 0.02536, 0.04048, 0.07999, 0.1894, 0.4839", \
            "0.01604, 0.01890, 0.02536, 0.04047, 0.07998, 0.1894, 0.4838", \
            "0.01604, 0.01890, 0.02536, 0.04047, 0.07998, 0.1894, 0.4839", \
            "0.01610, 0.01893, 0.02540, 0.04051, 0.07998, 0.1894, 0.4838", \
            "0.01631, 0.01916, 0.02560, 0.04063, 0.08002, 0.1894, 0.4838", \
            "0.01728, 0.02002, 0.02637, 0.04115, 0.08033, 0.1894, 0.4838", \
            "0.02034, 0.02320, 0.02944, 0.04353, 0.08154, 0.1897, 0.4839");
        }
        rise_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.02051, 0.02764, 0.04701, 0.09870, 0.2351, 0.5911, 1.521", \
            "0.02063, 0.02766, 0.04702, 0.09851, 0.2346, 0.5909, 1.521", \
            "0.02064, 0.02763, 0.04703, 0.09849, 0.2347, 0.5909, 1.521", \
            "0.02076, 0.02775, 0.04707, 0.09852, 0.2347, 0.5905, 1.521", \
            "0.02145, 0.02829, 0.04732, 0.09863, 0.2354, 0.5907, 1.521", \
            "0.02342, 0.02977, 0.04805, 0.09910, 0.2347, 0.5906, 1.521", \
            "0.02723, 0.03311, 0.04992, 0.09970, 0.2357, 0.5907, 1.521");
        }
      }
      internal_power () {
        related_pin : "D";
        fall_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.02721, 0.02581, 0.02207, 0.01184, -0.01557, -0.08732, -0.2751", \
            "0.02694, 0.02557, 0.02182, 0.01154, -0.01565, -0.08740, -0.2752", \
            "0.02676, 0.02541, 0.02168, 0.01140, -0.01586, -0.08761, -0.2754", \
            "0.02670, 0.02524, 0.02146, 0.01125, -0.01600, -0.08772, -0.2754", \
            "0.02681, 0.02534, 0.02148, 0.01125, -0.01593, -0.08759, -0.2752", \
            "0.02788, 0.02634, 0.02239, 0.01209, -0.01509, -0.08669, -0.2743", \
            "0.03197, 0.03032, 0.02622, 0.01577, -0.01149, -0.08308, -0.2707");
        }
        rise_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.004074, 0.005683, 0.009887, 0.02076, 0.04873, 0.1207, 0.3084", \
            "0.003987, 0.005669, 0.009755, 0.02073, 0.04853, 0.1205, 0.3082", \
            "0.003775, 0.005427, 0.009561, 0.02045, 0.04819, 0.1202, 0.3079", \
            "0.003575, 0.005330, 0.009438, 0.02017, 0.04795, 0.1200, 0.3078", \
            "0.004166, 0.005719, 0.009785, 0.02042, 0.04820, 0.1203, 0.3083", \
            "0.006238, 0.007754, 0.01176, 0.02231, 0.04992, 0.1220, 0.3101", \
            "0.01164, 0.01312, 0.01706, 0.02752, 0.05505, 0.1271, 0.3153");
        }
      }
      internal_power () {
        related_pin : "P";
        fall_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.02455, 0.02314, 0.01937, 0.009169, -0.01806, -0.08981, -0.2777", \
            "0.02458, 0.02318, 0.01942, 0.009206, -0.01809, -0.08985, -0.2777", \
            "0.02439, 0.02299, 0.01921, 0.009008, -0.01825, -0.09001, -0.2779", \
            "0.02422, 0.02282, 0.01904, 0.008818, -0.01847, -0.09021, -0.2781", \
            "0.02418, 0.02276, 0.01896, 0.008750, -0.01850, -0.09023, -0.2781", \
            "0.02473, 0.02329, 0.01948, 0.009267, -0.01795, -0.08965, -0.2775", \
            "0.02656, 0.02510, 0.02124, 0.01102, -0.01616, -0.08783, -0.2756");
        }
        rise_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.007200, 0.008841, 0.01307, 0.02391, 0.05178, 0.1238, 0.3114", \
            "0.007024, 0.008658, 0.01288, 0.02372, 0.05154, 0.1235, 0.3112", \
            "0.006764, 0.008403, 0.01263, 0.02346, 0.05130, 0.1233, 0.3110", \
            "0.006466, 0.008088, 0.01230, 0.02311, 0.05095, 0.1230, 0.3107", \
            "0.006313, 0.007923, 0.01210, 0.02288, 0.05068, 0.1228, 0.3105", \
            "0.006280, 0.007867, 0.01201, 0.02275, 0.05054, 0.1226, 0.3106", \
            "0.006508, 0.008073, 0.01217, 0.02286, 0.05065, 0.1228, 0.3109");
        }
      }
    }
  }
  cell ("rebank_plat_2") {
    area : 13.76;
    cell_footprint : "rebank_plat";
    cell_leakage_power : 0.02221;
    leakage_power () {
      value : 0.03810;
      when : "!D&!P&!Q";
    }
    leakage_power () {
      value : 0.01915;
      when : "!D&!P&Q";
    }
    leakage_power () {
      value : 0.02865;
      when : "D&!P&!Q";
    }
    leakage_power () {
      value : 0.009694;
      when : "D&!P&Q";
    }
    leakage_power () {
      value : 0.02820;
      when : "!D&P&!Q";
    }
    leakage_power () {
      value : 0.009467;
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
      capacitance : 0.001556;
      rise_capacitance : 0.001555;
      fall_capacitance : 0.001557;
      max_transition : 1.500;
      internal_power () {
        fall_power ("power_inputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          values("0.003272, 0.003443, 0.003446, 0.003453, 0.003464, 0.003470, 0.003483");
        }
        rise_power ("power_inputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          values("-0.002098, -0.001755, -0.002185, -0.002095, -0.002067, -0.002061, -0.002055");
        }
      }
      timing () {
        related_pin : "P";
        timing_type : hold_falling;
        fall_constraint ("constraint_3_3") {
          index_1("0.01000, 0.5000, 1.500");
          index_2("0.01000, 0.5000, 1.500");
          values("-0.02422, -0.1743, -0.3477", \
            "-0.07150, -0.3638, -0.5580", \
            "-0.03039, -0.3603, -1.021");
        }
        rise_constraint ("constraint_3_3") {
          index_1("0.01000, 0.5000, 1.500");
          index_2("0.01000, 0.5000, 1.500");
          values("-0.03701, -0.1111, -0.06261", \
            "-0.1763, -0.3969, -0.3606", \
            "-0.3331, -0.6392, -1.001");
        }
      }
      timing () {
        related_pin : "P";
        timing_type : setup_falling;
        fall_constraint ("constraint_3_3") {
          index_1("0.01000, 0.5000, 1.500");
          index_2("0.01000, 0.5000, 1.500");
          values("0.06985, 0.2213, 0.4136", \
            "0.2761, 0.4427, 0.6443", \
            "0.6729, 1.113, 1.263");
        }
        rise_constraint ("constraint_3_3") {
          index_1("0.01000, 0.5000, 1.500");
          index_2("0.01000, 0.5000, 1.500");
          values("0.05108, 0.1401, 0.1073", \
            "0.3450, 0.4865, 0.4496", \
            "0.8523, 1.245, 1.234");
        }
      }
    }
    pin ("P") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.001459;
      rise_capacitance : 0.001463;
      fall_capacitance : 0.001456;
      max_transition : 1.500;
      clock : "true";
      internal_power () {
        fall_power ("power_inputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          values("0.001631, 0.001700, 0.001734, 0.001703, 0.001758, 0.001689, 0.001629");
        }
        rise_power ("power_inputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          values("-0.0002029, -0.0003596, -0.0003358, -0.0003882, -0.0003880, -0.0003821, -0.0003801");
        }
      }
      timing () {
        related_pin : "P";
        timing_type : min_pulse_width;
        rise_constraint ("constraint_3") {
          index_1("0.01000, 0.5000, 1.500");
          values("0.05607, 0.8383, 2.505");
        }
      }
    }
    pin ("PB") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.001472;
      rise_capacitance : 0.001510;
      fall_capacitance : 0.001433;
      max_transition : 1.500;
      clock : "true";
    }
    pin ("Q") {
      direction : "output";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.3200;
      max_transition : 1.519;
      function : "IQ";
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_fall ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.1053, 0.1107, 0.1213, 0.1409, 0.1796, 0.2674, 0.4921", \
            "0.1087, 0.1140, 0.1246, 0.1443, 0.1829, 0.2707, 0.4955", \
            "0.1187, 0.1240, 0.1346, 0.1542, 0.1929, 0.2807, 0.5054", \
            "0.1458, 0.1511, 0.1617, 0.1813, 0.2200, 0.3078, 0.5325", \
            "0.2055, 0.2114, 0.2231, 0.2441, 0.2835, 0.3715, 0.5962", \
            "0.3019, 0.3092, 0.3239, 0.3501, 0.3951, 0.4856, 0.7105", \
            "0.4607, 0.4697, 0.4881, 0.5216, 0.5774, 0.6754, 0.9007");
        }
        cell_rise ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.08477, 0.09103, 0.1060, 0.1437, 0.2404, 0.4907, 1.144", \
            "0.08716, 0.09341, 0.1084, 0.1461, 0.2430, 0.4931, 1.146", \
            "0.09661, 0.1029, 0.1179, 0.1554, 0.2525, 0.5025, 1.155", \
            "0.1199, 0.1262, 0.1411, 0.1784, 0.2753, 0.5254, 1.179", \
            "0.1533, 0.1607, 0.1764, 0.2136, 0.3100, 0.5604, 1.214", \
            "0.1710, 0.1818, 0.2030, 0.2429, 0.3385, 0.5884, 1.242", \
            "0.1289, 0.1422, 0.1698, 0.2208, 0.3200, 0.5689, 1.222");
        }
        fall_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.01903, 0.02240, 0.02952, 0.04507, 0.08403, 0.1913, 0.4845", \
            "0.01900, 0.02237, 0.02953, 0.04507, 0.08410, 0.1913, 0.4845", \
            "0.01903, 0.02240, 0.02954, 0.04508, 0.08409, 0.1913, 0.4845", \
            "0.01909, 0.02246, 0.02960, 0.04514, 0.08407, 0.1913, 0.4845", \
            "0.02325, 0.02675, 0.03374, 0.04833, 0.08561, 0.1916, 0.4845", \
            "0.03289, 0.03710, 0.04582, 0.06150, 0.09646, 0.1964, 0.4853", \
            "0.04789, 0.05261, 0.06336, 0.08298, 0.1188, 0.2088, 0.4887");
        }
        rise_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.01934, 0.02609, 0.04481, 0.09614, 0.2323, 0.5883, 1.519", \
            "0.01934, 0.02610, 0.04482, 0.09614, 0.2324, 0.5885, 1.518", \
            "0.01931, 0.02605, 0.04480, 0.09597, 0.2323, 0.5882, 1.519", \
            "0.02046, 0.02692, 0.04520, 0.09622, 0.2327, 0.5884, 1.518", \
            "0.02722, 0.03281, 0.04879, 0.09737, 0.2329, 0.5882, 1.519", \
            "0.04259, 0.04959, 0.06418, 0.1044, 0.2341, 0.5889, 1.518", \
            "0.05688, 0.06673, 0.08640, 0.1265, 0.2420, 0.5897, 1.519");
        }
      }
      timing () {
        related_pin : "P";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_fall ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.1080, 0.1135, 0.1244, 0.1442, 0.1830, 0.2708, 0.4955", \
            "0.1130, 0.1185, 0.1294, 0.1492, 0.1880, 0.2758, 0.5005", \
            "0.1233, 0.1287, 0.1396, 0.1594, 0.1982, 0.2860, 0.5107", \
            "0.1386, 0.1441, 0.1549, 0.1748, 0.2135, 0.3014, 0.5261", \
            "0.1548, 0.1602, 0.1711, 0.1909, 0.2296, 0.3174, 0.5421", \
            "0.1613, 0.1668, 0.1777, 0.1977, 0.2365, 0.3244, 0.5490", \
            "0.1280, 0.1337, 0.1452, 0.1658, 0.2050, 0.2930, 0.5177");
        }
        cell_rise ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.08967, 0.09595, 0.1110, 0.1487, 0.2457, 0.4957, 1.149", \
            "0.09522, 0.1015, 0.1165, 0.1542, 0.2512, 0.5012, 1.154", \
            "0.1101, 0.1164, 0.1315, 0.1691, 0.2662, 0.5162, 1.169", \
            "0.1409, 0.1472, 0.1622, 0.1998, 0.2965, 0.5469, 1.200", \
            "0.1911, 0.1975, 0.2125, 0.2500, 0.3467, 0.5970, 1.250", \
            "0.2717, 0.2783, 0.2935, 0.3309, 0.4275, 0.6779, 1.331", \
            "0.4088, 0.4161, 0.4320, 0.4693, 0.5658, 0.8162, 1.470");
        }
        fall_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.01960, 0.02303, 0.03016, 0.04551, 0.08428, 0.1914, 0.4845", \
            "0.01950, 0.02302, 0.03018, 0.04551, 0.08423, 0.1913, 0.4845", \
            "0.01959, 0.02302, 0.03016, 0.04552, 0.08431, 0.1914, 0.4845", \
            "0.01955, 0.02305, 0.03020, 0.04553, 0.08432, 0.1914, 0.4845", \
            "0.01962, 0.02308, 0.03023, 0.04556, 0.08422, 0.1913, 0.4845", \
            "0.02009, 0.02359, 0.03073, 0.04591, 0.08440, 0.1913, 0.4844", \
            "0.02228, 0.02579, 0.03277, 0.04747, 0.08528, 0.1916, 0.4844");
        }
        rise_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.01935, 0.02613, 0.04488, 0.09615, 0.2321, 0.5884, 1.519", \
            "0.01931, 0.02612, 0.04490, 0.09614, 0.2321, 0.5884, 1.519", \
            "0.01923, 0.02607, 0.04486, 0.09600, 0.2323, 0.5881, 1.519", \
            "0.01949, 0.02624, 0.04492, 0.09617, 0.2322, 0.5881, 1.519", \
            "0.02017, 0.02677, 0.04518, 0.09628, 0.2323, 0.5882, 1.519", \
            "0.02234, 0.02850, 0.04617, 0.09657, 0.2321, 0.5881, 1.519", \
            "0.02619, 0.03219, 0.04849, 0.09734, 0.2330, 0.5880, 1.518");
        }
      }
      internal_power () {
        related_pin : "D";
        fall_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.03422, 0.03132, 0.02377, 0.003402, -0.05107, -0.1945, -0.5702", \
            "0.03406, 0.03117, 0.02362, 0.003257, -0.05104, -0.1945, -0.5702", \
            "0.03377, 0.03088, 0.02331, 0.002959, -0.05143, -0.1949, -0.5706", \
            "0.03360, 0.03071, 0.02309, 0.002696, -0.05170, -0.1951, -0.5707", \
            "0.03377, 0.03075, 0.02297, 0.002489, -0.05183, -0.1951, -0.5707", \
            "0.03512, 0.03187, 0.02380, 0.003099, -0.05124, -0.1944, -0.5699", \
            "0.03975, 0.03615, 0.02757, 0.006458, -0.04814, -0.1913, -0.5667");
        }
        rise_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.01166, 0.01493, 0.02337, 0.04502, 0.1009, 0.2449, 0.6210", \
            "0.01125, 0.01441, 0.02296, 0.04455, 0.1005, 0.2445, 0.6206", \
            "0.01128, 0.01448, 0.02281, 0.04445, 0.1002, 0.2442, 0.6203", \
            "0.01102, 0.01431, 0.02249, 0.04399, 0.09955, 0.2437, 0.6200", \
            "0.01147, 0.01455, 0.02266, 0.04391, 0.09933, 0.2436, 0.6200", \
            "0.01351, 0.01648, 0.02440, 0.04540, 0.1006, 0.2447, 0.6212", \
            "0.01894, 0.02175, 0.02950, 0.05032, 0.1053, 0.2493, 0.6257");
        }
      }
      internal_power () {
        related_pin : "P";
        fall_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.03193, 0.02911, 0.02165, 0.001260, -0.05330, -0.1967, -0.5724", \
            "0.03179, 0.02890, 0.02135, 0.0009781, -0.05346, -0.1969, -0.5726", \
            "0.03160, 0.02871, 0.02111, 0.0007534, -0.05369, -0.1971, -0.5728", \
            "0.03134, 0.02848, 0.02087, 0.0005044, -0.05391, -0.1973, -0.5730", \
            "0.03129, 0.02839, 0.02077, 0.0003825, -0.05403, -0.1974, -0.5731", \
            "0.03169, 0.02886, 0.02115, 0.0007448, -0.05362, -0.1970, -0.5726", \
            "0.03379, 0.03069, 0.02291, 0.002429, -0.05190, -0.1952, -0.5708");
        }
        rise_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.01399, 0.01724, 0.02566, 0.04732, 0.1030, 0.2470, 0.6231", \
            "0.01371, 0.01693, 0.02536, 0.04702, 0.1029, 0.2469, 0.6230", \
            "0.01366, 0.01690, 0.02531, 0.04696, 0.1026, 0.2467, 0.6228", \
            "0.01335, 0.01659, 0.02498, 0.04660, 0.1023, 0.2464, 0.6225", \
            "0.01317, 0.01637, 0.02470, 0.04625, 0.1019, 0.2461, 0.6222", \
            "0.01310, 0.01626, 0.02452, 0.04598, 0.1016, 0.2458, 0.6221", \
            "0.01332, 0.01642, 0.02458, 0.04594, 0.1014, 0.2457, 0.6221");
        }
      }
    }
  }
}
