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
}
