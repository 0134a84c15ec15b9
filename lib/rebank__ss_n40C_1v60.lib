/* rebank__ss_n40C_1v60: Rebank cells characterized with ngspice on Magic-extracted netlists (C parasitics).
   Models: sky130A libs.tech/combined/sky130.lib.spice (mc_mm_switch=0), section ss, -40 C, 1.60 V.
   Written by flow/liberty.py from flow/char.py results; do not edit: make lib regenerates it. */
library ("rebank__ss_n40C_1v60") {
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
  nom_voltage : 1.600;
  default_cell_leakage_power : 0.0;
  default_input_pin_cap : 0.0;
  default_output_pin_cap : 0.0;
  default_max_transition : 1.5;
  default_operating_conditions : "ss_n40C_1v60";
  operating_conditions ("ss_n40C_1v60") {
    process : 1.0;
    temperature : -40.00;
    voltage : 1.600;
    tree_type : "balanced_tree";
  }
  voltage_map ("VGND", 0.0);
  voltage_map ("VNB", 0.0);
  voltage_map ("VPB", 1.600);
  voltage_map ("VPWR", 1.600);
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
    cell_leakage_power : 0.0002001;
    leakage_power () {
      value : 0.000002678;
      when : "!A";
    }
    leakage_power () {
      value : 0.0003976;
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
      capacitance : 0.002160;
      rise_capacitance : 0.002160;
      fall_capacitance : 0.002161;
      max_transition : 1.500;
    }
    pin ("Y") {
      direction : "output";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.1600;
      max_transition : 3.074;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_fall ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.01694, 0.02031, 0.02894, 0.05128, 0.1096, 0.2617, 0.6597", \
            "0.02280, 0.02622, 0.03492, 0.05731, 0.1156, 0.2677, 0.6645", \
            "0.03512, 0.03962, 0.04885, 0.07127, 0.1296, 0.2817, 0.6785", \
            "0.05484, 0.06224, 0.07705, 0.1037, 0.1620, 0.3140, 0.7109", \
            "0.08624, 0.09832, 0.1229, 0.1658, 0.2370, 0.3888, 0.7856", \
            "0.1339, 0.1553, 0.1962, 0.2668, 0.3804, 0.5623, 0.9583", \
            "0.1981, 0.2358, 0.3081, 0.4283, 0.6156, 0.9049, 1.358");
        }
        cell_rise ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.04553, 0.05743, 0.08792, 0.1660, 0.3686, 0.8973, 2.279", \
            "0.05206, 0.06392, 0.09455, 0.1730, 0.3762, 0.9049, 2.287", \
            "0.06902, 0.08085, 0.1113, 0.1901, 0.3936, 0.9228, 2.305", \
            "0.1104, 0.1221, 0.1522, 0.2306, 0.4343, 0.9641, 2.347", \
            "0.2002, 0.2162, 0.2486, 0.3265, 0.5297, 1.060, 2.443", \
            "0.3745, 0.4018, 0.4563, 0.5497, 0.7522, 1.282, 2.665", \
            "0.7177, 0.7664, 0.8603, 1.019, 1.268, 1.796, 3.179");
        }
        fall_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.01057, 0.01477, 0.02584, 0.05473, 0.1304, 0.3283, 0.8460", \
            "0.01081, 0.01478, 0.02585, 0.05475, 0.1304, 0.3283, 0.8456", \
            "0.01579, 0.01853, 0.02736, 0.05475, 0.1304, 0.3282, 0.8460", \
            "0.02640, 0.03049, 0.03981, 0.06081, 0.1306, 0.3283, 0.8459", \
            "0.04653, 0.05278, 0.06647, 0.09174, 0.1474, 0.3283, 0.8461", \
            "0.08572, 0.09489, 0.1156, 0.1530, 0.2196, 0.3617, 0.8461", \
            "0.1668, 0.1821, 0.2116, 0.2676, 0.3647, 0.5294, 0.9082");
        }
        rise_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.03820, 0.05324, 0.09377, 0.1989, 0.4745, 1.193, 3.074", \
            "0.03821, 0.05357, 0.09357, 0.1988, 0.4746, 1.193, 3.074", \
            "0.03825, 0.05341, 0.09382, 0.1990, 0.4739, 1.193, 3.074", \
            "0.04054, 0.05463, 0.09348, 0.1989, 0.4741, 1.193, 3.074", \
            "0.06216, 0.07130, 0.1019, 0.1990, 0.4741, 1.193, 3.074", \
            "0.1082, 0.1233, 0.1527, 0.2238, 0.4743, 1.193, 3.074", \
            "0.2002, 0.2210, 0.2662, 0.3471, 0.5324, 1.193, 3.074");
        }
      }
      internal_power () {
        related_pin : "A";
        fall_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("-0.0007136, -0.001722, -0.004402, -0.01146, -0.02991, -0.07828, -0.2048", \
            "-0.0006290, -0.001610, -0.004263, -0.01130, -0.03019, -0.07855, -0.2050", \
            "-0.0009127, -0.001872, -0.004489, -0.01149, -0.02999, -0.07834, -0.2048", \
            "-0.001127, -0.002088, -0.004680, -0.01163, -0.03003, -0.07836, -0.2048", \
            "-0.001248, -0.002238, -0.004844, -0.01177, -0.03014, -0.07843, -0.2048", \
            "-0.001345, -0.002339, -0.004975, -0.01193, -0.03026, -0.07850, -0.2048", \
            "-0.001410, -0.002416, -0.005070, -0.01206, -0.03041, -0.07861, -0.2048");
        }
        rise_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.005802, 0.006899, 0.009689, 0.01683, 0.03572, 0.08411, 0.2102", \
            "0.005901, 0.006998, 0.009810, 0.01700, 0.03540, 0.08381, 0.2099", \
            "0.005657, 0.006736, 0.009533, 0.01674, 0.03534, 0.08379, 0.2099", \
            "0.005625, 0.006691, 0.009459, 0.01664, 0.03529, 0.08379, 0.2099", \
            "0.005569, 0.006629, 0.009379, 0.01653, 0.03513, 0.08367, 0.2099", \
            "0.005524, 0.006577, 0.009317, 0.01644, 0.03502, 0.08353, 0.2098", \
            "0.005495, 0.006539, 0.009264, 0.01637, 0.03492, 0.08338, 0.2097");
        }
      }
    }
  }
  cell ("rebank_inv_2") {
    area : 5.005;
    cell_footprint : "rebank_inv";
    cell_leakage_power : 0.0004003;
    leakage_power () {
      value : 0.000005496;
      when : "!A";
    }
    leakage_power () {
      value : 0.0007951;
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
      capacitance : 0.004576;
      rise_capacitance : 0.004590;
      fall_capacitance : 0.004562;
      max_transition : 1.500;
    }
    pin ("Y") {
      direction : "output";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.3200;
      max_transition : 3.071;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_fall ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.01691, 0.02030, 0.02896, 0.05131, 0.1096, 0.2617, 0.6597", \
            "0.02274, 0.02620, 0.03494, 0.05734, 0.1157, 0.2678, 0.6657", \
            "0.03477, 0.03949, 0.04882, 0.07129, 0.1296, 0.2817, 0.6797", \
            "0.05420, 0.06194, 0.07693, 0.1037, 0.1620, 0.3141, 0.7121", \
            "0.08491, 0.09778, 0.1224, 0.1657, 0.2371, 0.3889, 0.7867", \
            "0.1316, 0.1534, 0.1952, 0.2664, 0.3808, 0.5623, 0.9592", \
            "0.1928, 0.2319, 0.3060, 0.4272, 0.6151, 0.9047, 1.359");
        }
        cell_rise ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.04470, 0.05678, 0.08746, 0.1657, 0.3684, 0.8971, 2.279", \
            "0.05115, 0.06313, 0.09400, 0.1727, 0.3759, 0.9048, 2.287", \
            "0.06808, 0.07996, 0.1106, 0.1896, 0.3934, 0.9226, 2.305", \
            "0.1095, 0.1211, 0.1514, 0.2299, 0.4339, 0.9639, 2.347", \
            "0.1985, 0.2151, 0.2477, 0.3257, 0.5292, 1.059, 2.443", \
            "0.3712, 0.3997, 0.4546, 0.5489, 0.7515, 1.281, 2.665", \
            "0.7102, 0.7607, 0.8569, 1.017, 1.267, 1.795, 3.179");
        }
        fall_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.009870, 0.01411, 0.02517, 0.05408, 0.1297, 0.3276, 0.8452", \
            "0.01009, 0.01413, 0.02515, 0.05407, 0.1297, 0.3277, 0.8454", \
            "0.01499, 0.01772, 0.02674, 0.05405, 0.1298, 0.3276, 0.8454", \
            "0.02493, 0.02963, 0.03912, 0.06009, 0.1300, 0.3276, 0.8454", \
            "0.04392, 0.05120, 0.06545, 0.09080, 0.1458, 0.3278, 0.8451", \
            "0.08236, 0.09267, 0.1139, 0.1517, 0.2198, 0.3604, 0.8453", \
            "0.1620, 0.1768, 0.2086, 0.2645, 0.3635, 0.5285, 0.9071");
        }
        rise_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.03577, 0.05095, 0.09120, 0.1963, 0.4721, 1.191, 3.071", \
            "0.03579, 0.05102, 0.09121, 0.1964, 0.4723, 1.191, 3.071", \
            "0.03581, 0.05097, 0.09120, 0.1964, 0.4719, 1.191, 3.071", \
            "0.03820, 0.05186, 0.09120, 0.1966, 0.4717, 1.191, 3.071", \
            "0.05913, 0.06895, 0.09922, 0.1966, 0.4715, 1.191, 3.071", \
            "0.1041, 0.1194, 0.1498, 0.2210, 0.4724, 1.191, 3.071", \
            "0.1930, 0.2166, 0.2625, 0.3447, 0.5307, 1.191, 3.071");
        }
      }
      internal_power () {
        related_pin : "A";
        fall_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("-0.001488, -0.003489, -0.008837, -0.02295, -0.06012, -0.1568, -0.4098", \
            "-0.002283, -0.004213, -0.009502, -0.02357, -0.05945, -0.1562, -0.4091", \
            "-0.002259, -0.004150, -0.009356, -0.02334, -0.05985, -0.1565, -0.4095", \
            "-0.002307, -0.004212, -0.009371, -0.02325, -0.05988, -0.1565, -0.4095", \
            "-0.002554, -0.004493, -0.009677, -0.02350, -0.06017, -0.1567, -0.4096", \
            "-0.002674, -0.004661, -0.009912, -0.02379, -0.06043, -0.1569, -0.4097", \
            "-0.002801, -0.004814, -0.01011, -0.02406, -0.06075, -0.1571, -0.4098");
        }
        rise_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.01126, 0.01351, 0.01913, 0.03343, 0.07111, 0.1679, 0.4209", \
            "0.01096, 0.01319, 0.01886, 0.03327, 0.07040, 0.1672, 0.4203", \
            "0.01077, 0.01295, 0.01858, 0.03303, 0.07039, 0.1673, 0.4204", \
            "0.01067, 0.01282, 0.01838, 0.03277, 0.07010, 0.1671, 0.4203", \
            "0.01053, 0.01266, 0.01818, 0.03249, 0.06976, 0.1669, 0.4201", \
            "0.01044, 0.01255, 0.01804, 0.03231, 0.06950, 0.1665, 0.4199", \
            "0.01037, 0.01247, 0.01794, 0.03218, 0.06930, 0.1662, 0.4196");
        }
      }
    }
  }
}
