/* rebank__ss_125C_1v60: Rebank cells characterized with ngspice on Magic-extracted netlists (C parasitics).
   Models: sky130A libs.tech/combined/sky130.lib.spice (mc_mm_switch=0), section ss, 125 C, 1.60 V.
   Written by flow/liberty.py from flow/char.py results; do not edit: make lib regenerates it. */
library ("rebank__ss_125C_1v60") {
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
  nom_temperature : 125.0;
  nom_voltage : 1.600;
  default_cell_leakage_power : 0.0;
  default_input_pin_cap : 0.0;
  default_output_pin_cap : 0.0;
  default_max_transition : 1.5;
  default_operating_conditions : "ss_125C_1v60";
  operating_conditions ("ss_125C_1v60") {
    process : 1.0;
    temperature : 125.0;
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
    cell_leakage_power : 0.02699;
    leakage_power () {
      value : 0.02885;
      when : "!A";
    }
    leakage_power () {
      value : 0.02514;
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
      capacitance : 0.002390;
      rise_capacitance : 0.002384;
      fall_capacitance : 0.002396;
      max_transition : 1.500;
    }
    pin ("Y") {
      direction : "output";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.1600;
      max_transition : 2.230;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_fall ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.01990, 0.02419, 0.03510, 0.06306, 0.1358, 0.3256, 0.8221", \
            "0.02487, 0.02925, 0.04030, 0.06841, 0.1413, 0.3310, 0.8276", \
            "0.03565, 0.04114, 0.05259, 0.08088, 0.1538, 0.3437, 0.8402", \
            "0.05103, 0.06002, 0.07782, 0.1099, 0.1830, 0.3730, 0.8696", \
            "0.07072, 0.08550, 0.1145, 0.1657, 0.2506, 0.4405, 0.9371", \
            "0.09168, 0.1148, 0.1626, 0.2456, 0.3801, 0.5973, 1.093", \
            "0.09802, 0.1365, 0.2143, 0.3498, 0.5684, 0.9093, 1.455");
        }
        cell_rise ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.03282, 0.04126, 0.06259, 0.1170, 0.2584, 0.6261, 1.588", \
            "0.03807, 0.04648, 0.06802, 0.1228, 0.2643, 0.6323, 1.594", \
            "0.05164, 0.06000, 0.08146, 0.1364, 0.2785, 0.6467, 1.609", \
            "0.08048, 0.09177, 0.1142, 0.1690, 0.3112, 0.6798, 1.642", \
            "0.1262, 0.1451, 0.1818, 0.2459, 0.3878, 0.7566, 1.720", \
            "0.1970, 0.2280, 0.2901, 0.3965, 0.5662, 0.9347, 1.898", \
            "0.3104, 0.3598, 0.4603, 0.6372, 0.9176, 1.348, 2.310");
        }
        fall_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.01309, 0.01846, 0.03274, 0.06988, 0.1672, 0.4218, 1.087", \
            "0.01322, 0.01851, 0.03263, 0.06983, 0.1673, 0.4219, 1.087", \
            "0.01836, 0.02203, 0.03393, 0.06995, 0.1673, 0.4216, 1.087", \
            "0.03060, 0.03591, 0.04749, 0.07531, 0.1672, 0.4219, 1.087", \
            "0.05339, 0.06138, 0.07845, 0.1093, 0.1819, 0.4220, 1.087", \
            "0.09435, 0.1079, 0.1337, 0.1796, 0.2624, 0.4522, 1.087", \
            "0.1706, 0.1905, 0.2336, 0.3056, 0.4267, 0.6322, 1.141");
        }
        rise_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.02703, 0.03830, 0.06755, 0.1440, 0.3440, 0.8650, 2.230", \
            "0.02748, 0.03835, 0.06736, 0.1437, 0.3442, 0.8655, 2.229", \
            "0.02879, 0.03865, 0.06758, 0.1439, 0.3441, 0.8650, 2.230", \
            "0.04274, 0.04976, 0.07235, 0.1441, 0.3436, 0.8654, 2.230", \
            "0.07206, 0.08250, 0.1049, 0.1588, 0.3441, 0.8651, 2.230", \
            "0.1229, 0.1408, 0.1760, 0.2371, 0.3789, 0.8654, 2.230", \
            "0.2063, 0.2343, 0.2959, 0.3970, 0.5594, 0.9355, 2.230");
        }
      }
      internal_power () {
        related_pin : "A";
        fall_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("-0.0009565, -0.001934, -0.004570, -0.01160, -0.02996, -0.07832, -0.2048", \
            "-0.0008613, -0.001794, -0.004384, -0.01137, -0.02984, -0.07819, -0.2047", \
            "-0.001661, -0.002566, -0.005119, -0.01204, -0.03012, -0.07844, -0.2049", \
            "-0.001513, -0.002478, -0.005041, -0.01192, -0.03022, -0.07850, -0.2050", \
            "-0.001555, -0.002564, -0.005197, -0.01211, -0.03035, -0.07857, -0.2050", \
            "-0.001281, -0.002343, -0.005075, -0.01213, -0.03050, -0.07869, -0.2051", \
            "-0.0004374, -0.001568, -0.004440, -0.01171, -0.03034, -0.07869, -0.2051");
        }
        rise_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.006255, 0.007375, 0.01019, 0.01733, 0.03555, 0.08397, 0.2105", \
            "0.006020, 0.007148, 0.009990, 0.01719, 0.03573, 0.08416, 0.2107", \
            "0.005877, 0.006981, 0.009816, 0.01706, 0.03567, 0.08414, 0.2107", \
            "0.005811, 0.006880, 0.009666, 0.01689, 0.03549, 0.08403, 0.2106", \
            "0.005838, 0.006877, 0.009604, 0.01675, 0.03535, 0.08393, 0.2106", \
            "0.006085, 0.007088, 0.009746, 0.01678, 0.03524, 0.08379, 0.2104", \
            "0.006930, 0.007852, 0.01039, 0.01726, 0.03553, 0.08380, 0.2104");
        }
      }
    }
  }
  cell ("rebank_inv_2") {
    area : 5.005;
    cell_footprint : "rebank_inv";
    cell_leakage_power : 0.02858;
    leakage_power () {
      value : 0.03924;
      when : "!A";
    }
    leakage_power () {
      value : 0.01792;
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
      capacitance : 0.005028;
      rise_capacitance : 0.004974;
      fall_capacitance : 0.005081;
      max_transition : 1.500;
    }
    pin ("Y") {
      direction : "output";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.3200;
      max_transition : 2.224;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_fall ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.01784, 0.02227, 0.03326, 0.06126, 0.1341, 0.3238, 0.8203", \
            "0.02274, 0.02726, 0.03845, 0.06660, 0.1395, 0.3292, 0.8258", \
            "0.03260, 0.03875, 0.05069, 0.07904, 0.1520, 0.3419, 0.8384", \
            "0.04606, 0.05607, 0.07510, 0.1081, 0.1810, 0.3711, 0.8677", \
            "0.06264, 0.07912, 0.1100, 0.1628, 0.2488, 0.4387, 0.9352", \
            "0.07816, 0.1049, 0.1552, 0.2409, 0.3776, 0.5955, 1.091", \
            "0.07630, 0.1190, 0.2020, 0.3420, 0.5637, 0.9066, 1.454");
        }
        cell_rise ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.02870, 0.03747, 0.05903, 0.1135, 0.2549, 0.6227, 1.585", \
            "0.03395, 0.04259, 0.06439, 0.1193, 0.2610, 0.6289, 1.591", \
            "0.04783, 0.05622, 0.07777, 0.1329, 0.2749, 0.6432, 1.606", \
            "0.07451, 0.08696, 0.1106, 0.1654, 0.3078, 0.6764, 1.639", \
            "0.1157, 0.1370, 0.1762, 0.2423, 0.3841, 0.7531, 1.716", \
            "0.1801, 0.2149, 0.2807, 0.3907, 0.5626, 0.9312, 1.894", \
            "0.2832, 0.3376, 0.4446, 0.6272, 0.9118, 1.344, 2.306");
        }
        fall_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.01038, 0.01579, 0.03003, 0.06731, 0.1646, 0.4193, 1.085", \
            "0.01076, 0.01587, 0.03008, 0.06729, 0.1647, 0.4191, 1.085", \
            "0.01619, 0.02003, 0.03153, 0.06725, 0.1647, 0.4192, 1.084", \
            "0.02744, 0.03339, 0.04532, 0.07302, 0.1647, 0.4190, 1.084", \
            "0.04836, 0.05756, 0.07570, 0.1073, 0.1796, 0.4192, 1.085", \
            "0.08638, 0.1013, 0.1294, 0.1768, 0.2606, 0.4492, 1.085", \
            "0.1565, 0.1807, 0.2271, 0.3011, 0.4248, 0.6298, 1.139");
        }
        rise_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.02195, 0.03301, 0.06233, 0.1386, 0.3389, 0.8599, 2.224", \
            "0.02197, 0.03300, 0.06229, 0.1386, 0.3388, 0.8598, 2.224", \
            "0.02406, 0.03347, 0.06232, 0.1387, 0.3390, 0.8600, 2.224", \
            "0.03820, 0.04573, 0.06723, 0.1384, 0.3390, 0.8599, 2.224", \
            "0.06512, 0.07724, 0.1011, 0.1543, 0.3392, 0.8602, 2.224", \
            "0.1110, 0.1317, 0.1697, 0.2332, 0.3742, 0.8601, 2.224", \
            "0.1853, 0.2198, 0.2862, 0.3907, 0.5555, 0.9309, 2.224");
        }
      }
      internal_power () {
        related_pin : "A";
        fall_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("-0.003600, -0.005479, -0.01071, -0.02477, -0.06164, -0.1584, -0.4113", \
            "-0.003751, -0.005577, -0.01070, -0.02465, -0.06142, -0.1581, -0.4111", \
            "-0.004069, -0.005915, -0.01096, -0.02476, -0.06160, -0.1582, -0.4112", \
            "-0.004437, -0.006340, -0.01143, -0.02514, -0.06190, -0.1585, -0.4114", \
            "-0.004588, -0.006603, -0.01187, -0.02568, -0.06224, -0.1587, -0.4115", \
            "-0.004009, -0.006147, -0.01162, -0.02573, -0.06245, -0.1588, -0.4116", \
            "-0.002232, -0.004527, -0.01031, -0.02488, -0.06214, -0.1588, -0.4116");
        }
        rise_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.01163, 0.01397, 0.01965, 0.03394, 0.07158, 0.1684, 0.4214", \
            "0.01100, 0.01331, 0.01905, 0.03349, 0.07095, 0.1679, 0.4209", \
            "0.01107, 0.01330, 0.01901, 0.03354, 0.07073, 0.1677, 0.4208", \
            "0.01102, 0.01318, 0.01876, 0.03322, 0.07049, 0.1676, 0.4207", \
            "0.01113, 0.01321, 0.01867, 0.03296, 0.07018, 0.1674, 0.4206", \
            "0.01171, 0.01370, 0.01900, 0.03306, 0.06998, 0.1671, 0.4204", \
            "0.01342, 0.01526, 0.02032, 0.03402, 0.07057, 0.1671, 0.4202");
        }
      }
    }
  }
}
