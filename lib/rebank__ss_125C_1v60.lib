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
  cell ("rebank_plat_1") {
    area : 12.51;
    cell_footprint : "rebank_plat";
    cell_leakage_power : 0.09492;
    leakage_power () {
      value : 0.1195;
      when : "!D&!P&!Q";
    }
    leakage_power () {
      value : 0.1143;
      when : "!D&!P&Q";
    }
    leakage_power () {
      value : 0.09887;
      when : "D&!P&!Q";
    }
    leakage_power () {
      value : 0.08853;
      when : "D&!P&Q";
    }
    leakage_power () {
      value : 0.09435;
      when : "!D&P&!Q";
    }
    leakage_power () {
      value : 0.05398;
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
      capacitance : 0.002024;
      rise_capacitance : 0.002026;
      fall_capacitance : 0.002023;
      max_transition : 1.500;
      internal_power () {
        fall_power ("power_inputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          values("0.002989, 0.003013, 0.003004, 0.003006, 0.003017, 0.003024, 0.003039");
        }
        rise_power ("power_inputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          values("-0.001898, -0.001939, -0.002019, -0.001844, -0.001884, -0.001854, -0.001844");
        }
      }
      timing () {
        related_pin : "P";
        timing_type : hold_falling;
        fall_constraint ("constraint_3_3") {
          index_1("0.01000, 0.5000, 1.500");
          index_2("0.01000, 0.5000, 1.500");
          values("-0.05878, -0.2352, -0.4782", \
            "-0.2011, -0.4468, -0.7239", \
            "-0.3456, -0.5958, -1.185");
        }
        rise_constraint ("constraint_3_3") {
          index_1("0.01000, 0.5000, 1.500");
          index_2("0.01000, 0.5000, 1.500");
          values("-0.07030, -0.2483, -0.4621", \
            "-0.2450, -0.4629, -0.7047", \
            "-0.4508, -0.6860, -1.210");
        }
      }
      timing () {
        related_pin : "P";
        timing_type : setup_falling;
        fall_constraint ("constraint_3_3") {
          index_1("0.01000, 0.5000, 1.500");
          index_2("0.01000, 0.5000, 1.500");
          values("0.1248, 0.3302, 0.6119", \
            "0.3754, 0.5542, 0.8645", \
            "1.025, 1.223, 1.532");
        }
        rise_constraint ("constraint_3_3") {
          index_1("0.01000, 0.5000, 1.500");
          index_2("0.01000, 0.5000, 1.500");
          values("0.09754, 0.2959, 0.5403", \
            "0.3862, 0.5686, 0.8227", \
            "1.071, 1.282, 1.551");
        }
      }
    }
    pin ("P") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.001298;
      rise_capacitance : 0.001300;
      fall_capacitance : 0.001295;
      max_transition : 1.500;
      clock : "true";
      internal_power () {
        fall_power ("power_inputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          values("0.0009297, 0.0009237, 0.0009618, 0.001005, 0.001026, 0.001017, 0.0009664");
        }
        rise_power ("power_inputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          values("0.00002204, -0.00008054, 0.00002774, 0.00003461, 0.00004112, 0.00004336, 0.00004777");
        }
      }
      timing () {
        related_pin : "P";
        timing_type : min_pulse_width;
        rise_constraint ("constraint_3") {
          index_1("0.01000, 0.5000, 1.500");
          values("0.1030, 0.8383, 2.505");
        }
      }
    }
    pin ("PB") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.001561;
      rise_capacitance : 0.001606;
      fall_capacitance : 0.001515;
      max_transition : 1.500;
      clock : "true";
    }
    pin ("Q") {
      direction : "output";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.1600;
      max_transition : 2.234;
      function : "IQ";
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_fall ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.1887, 0.1963, 0.2128, 0.2471, 0.3237, 0.5142, 1.011", \
            "0.1915, 0.1991, 0.2155, 0.2498, 0.3264, 0.5169, 1.013", \
            "0.2010, 0.2086, 0.2250, 0.2593, 0.3360, 0.5265, 1.023", \
            "0.2304, 0.2380, 0.2544, 0.2887, 0.3653, 0.5558, 1.052", \
            "0.3073, 0.3149, 0.3313, 0.3657, 0.4425, 0.6331, 1.130", \
            "0.4681, 0.4768, 0.4951, 0.5318, 0.6105, 0.8014, 1.298", \
            "0.7290, 0.7403, 0.7638, 0.8070, 0.8916, 1.085, 1.583");
        }
        cell_rise ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.1655, 0.1749, 0.1975, 0.2534, 0.3957, 0.7639, 1.726", \
            "0.1680, 0.1775, 0.2001, 0.2559, 0.3981, 0.7665, 1.729", \
            "0.1780, 0.1874, 0.2100, 0.2659, 0.4082, 0.7764, 1.739", \
            "0.2088, 0.2183, 0.2409, 0.2966, 0.4390, 0.8073, 1.770", \
            "0.2839, 0.2933, 0.3159, 0.3715, 0.5137, 0.8825, 1.845", \
            "0.4194, 0.4296, 0.4532, 0.5095, 0.6524, 1.021, 1.984", \
            "0.6242, 0.6370, 0.6637, 0.7218, 0.8645, 1.235, 2.198");
        }
        fall_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.02906, 0.03459, 0.04866, 0.08336, 0.1755, 0.4268, 1.092", \
            "0.02898, 0.03459, 0.04860, 0.08340, 0.1756, 0.4266, 1.092", \
            "0.02895, 0.03449, 0.04868, 0.08334, 0.1756, 0.4267, 1.092", \
            "0.02896, 0.03459, 0.04865, 0.08336, 0.1755, 0.4267, 1.092", \
            "0.02926, 0.03480, 0.04897, 0.08351, 0.1755, 0.4266, 1.092", \
            "0.03588, 0.04160, 0.05514, 0.08861, 0.1781, 0.4271, 1.092", \
            "0.05156, 0.05810, 0.07198, 0.1035, 0.1887, 0.4324, 1.093");
        }
        rise_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.03644, 0.04660, 0.07428, 0.1491, 0.3485, 0.8699, 2.234", \
            "0.03628, 0.04645, 0.07411, 0.1490, 0.3491, 0.8700, 2.234", \
            "0.03646, 0.04663, 0.07429, 0.1491, 0.3489, 0.8697, 2.234", \
            "0.03651, 0.04666, 0.07432, 0.1491, 0.3486, 0.8696, 2.234", \
            "0.03725, 0.04725, 0.07469, 0.1492, 0.3491, 0.8699, 2.234", \
            "0.04264, 0.05218, 0.07835, 0.1512, 0.3495, 0.8696, 2.234", \
            "0.05724, 0.06547, 0.08863, 0.1560, 0.3518, 0.8714, 2.234");
        }
      }
      timing () {
        related_pin : "P";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_fall ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.1934, 0.2012, 0.2179, 0.2524, 0.3291, 0.5197, 1.016", \
            "0.1995, 0.2073, 0.2240, 0.2586, 0.3352, 0.5257, 1.022", \
            "0.2140, 0.2217, 0.2384, 0.2730, 0.3495, 0.5401, 1.037", \
            "0.2458, 0.2536, 0.2703, 0.3049, 0.3814, 0.5719, 1.069", \
            "0.3090, 0.3167, 0.3334, 0.3680, 0.4447, 0.6353, 1.132", \
            "0.4106, 0.4184, 0.4353, 0.4701, 0.5469, 0.7375, 1.234", \
            "0.5555, 0.5636, 0.5810, 0.6164, 0.6939, 0.8847, 1.381");
        }
        cell_rise ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.1714, 0.1809, 0.2037, 0.2597, 0.4017, 0.7701, 1.732", \
            "0.1776, 0.1871, 0.2099, 0.2658, 0.4079, 0.7763, 1.738", \
            "0.1927, 0.2022, 0.2249, 0.2809, 0.4230, 0.7914, 1.754", \
            "0.2288, 0.2383, 0.2611, 0.3170, 0.4594, 0.8276, 1.790", \
            "0.3034, 0.3128, 0.3356, 0.3915, 0.5340, 0.9024, 1.865", \
            "0.4301, 0.4397, 0.4626, 0.5185, 0.6609, 1.030, 1.992", \
            "0.6249, 0.6348, 0.6581, 0.7144, 0.8571, 1.226, 2.188");
        }
        fall_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.02940, 0.03520, 0.04927, 0.08386, 0.1756, 0.4268, 1.092", \
            "0.02946, 0.03519, 0.04928, 0.08386, 0.1757, 0.4266, 1.092", \
            "0.02945, 0.03518, 0.04928, 0.08386, 0.1756, 0.4266, 1.091", \
            "0.02948, 0.03523, 0.04924, 0.08385, 0.1757, 0.4267, 1.092", \
            "0.02964, 0.03530, 0.04938, 0.08388, 0.1756, 0.4267, 1.092", \
            "0.03026, 0.03602, 0.04995, 0.08435, 0.1759, 0.4267, 1.092", \
            "0.03225, 0.03793, 0.05180, 0.08576, 0.1768, 0.4269, 1.092");
        }
        rise_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.03655, 0.04680, 0.07457, 0.1493, 0.3491, 0.8699, 2.234", \
            "0.03658, 0.04682, 0.07454, 0.1493, 0.3491, 0.8700, 2.234", \
            "0.03658, 0.04681, 0.07453, 0.1492, 0.3491, 0.8700, 2.234", \
            "0.03641, 0.04661, 0.07430, 0.1492, 0.3485, 0.8697, 2.234", \
            "0.03672, 0.04696, 0.07464, 0.1493, 0.3488, 0.8700, 2.234", \
            "0.03776, 0.04774, 0.07522, 0.1498, 0.3492, 0.8700, 2.234", \
            "0.04048, 0.05049, 0.07708, 0.1506, 0.3489, 0.8699, 2.234");
        }
      }
      internal_power () {
        related_pin : "D";
        fall_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.01924, 0.01830, 0.01577, 0.008910, -0.009429, -0.05775, -0.1842", \
            "0.01922, 0.01830, 0.01580, 0.008909, -0.009469, -0.05779, -0.1842", \
            "0.01909, 0.01814, 0.01562, 0.008758, -0.009593, -0.05791, -0.1844", \
            "0.01897, 0.01803, 0.01551, 0.008641, -0.009720, -0.05803, -0.1845", \
            "0.01884, 0.01786, 0.01533, 0.008477, -0.009841, -0.05813, -0.1846", \
            "0.01885, 0.01788, 0.01530, 0.008426, -0.009871, -0.05811, -0.1845", \
            "0.01944, 0.01843, 0.01580, 0.008892, -0.009393, -0.05759, -0.1840");
        }
        rise_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.002733, 0.003839, 0.006661, 0.01395, 0.03258, 0.08105, 0.2075", \
            "0.002715, 0.003819, 0.006649, 0.01394, 0.03259, 0.08106, 0.2075", \
            "0.002562, 0.003670, 0.006516, 0.01379, 0.03237, 0.08084, 0.2073", \
            "0.002285, 0.003402, 0.006293, 0.01354, 0.03216, 0.08064, 0.2071", \
            "0.002175, 0.003264, 0.006070, 0.01333, 0.03197, 0.08049, 0.2070", \
            "0.002337, 0.003412, 0.006203, 0.01342, 0.03205, 0.08063, 0.2072", \
            "0.003363, 0.004416, 0.007167, 0.01433, 0.03294, 0.08151, 0.2081");
        }
      }
      internal_power () {
        related_pin : "P";
        fall_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.01728, 0.01636, 0.01386, 0.006978, -0.01139, -0.05971, -0.1862", \
            "0.01729, 0.01636, 0.01386, 0.006977, -0.01144, -0.05976, -0.1862", \
            "0.01718, 0.01625, 0.01377, 0.006871, -0.01149, -0.05981, -0.1863", \
            "0.01712, 0.01619, 0.01367, 0.006797, -0.01157, -0.05988, -0.1864", \
            "0.01694, 0.01600, 0.01346, 0.006591, -0.01176, -0.06006, -0.1865", \
            "0.01683, 0.01588, 0.01333, 0.006462, -0.01188, -0.06017, -0.1866", \
            "0.01684, 0.01588, 0.01332, 0.006446, -0.01187, -0.06013, -0.1866");
        }
        rise_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.005072, 0.006187, 0.009040, 0.01632, 0.03498, 0.08345, 0.2099", \
            "0.004938, 0.006051, 0.008906, 0.01618, 0.03487, 0.08334, 0.2098", \
            "0.004909, 0.006024, 0.008877, 0.01615, 0.03476, 0.08323, 0.2097", \
            "0.004780, 0.005891, 0.008743, 0.01602, 0.03463, 0.08311, 0.2096", \
            "0.004582, 0.005691, 0.008537, 0.01581, 0.03442, 0.08292, 0.2094", \
            "0.004429, 0.005528, 0.008356, 0.01561, 0.03424, 0.08276, 0.2093", \
            "0.004334, 0.005427, 0.008231, 0.01546, 0.03412, 0.08265, 0.2092");
        }
      }
    }
  }
  cell ("rebank_plat_2") {
    area : 13.76;
    cell_footprint : "rebank_plat";
    cell_leakage_power : 0.09651;
    leakage_power () {
      value : 0.1123;
      when : "!D&!P&!Q";
    }
    leakage_power () {
      value : 0.1247;
      when : "!D&!P&Q";
    }
    leakage_power () {
      value : 0.09166;
      when : "D&!P&!Q";
    }
    leakage_power () {
      value : 0.09893;
      when : "D&!P&Q";
    }
    leakage_power () {
      value : 0.08714;
      when : "!D&P&!Q";
    }
    leakage_power () {
      value : 0.06438;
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
      capacitance : 0.001711;
      rise_capacitance : 0.001707;
      fall_capacitance : 0.001715;
      max_transition : 1.500;
      internal_power () {
        fall_power ("power_inputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          values("0.002598, 0.002572, 0.002614, 0.002567, 0.002587, 0.002589, 0.002607");
        }
        rise_power ("power_inputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          values("-0.001636, -0.001692, -0.001626, -0.001590, -0.001628, -0.001628, -0.001613");
        }
      }
      timing () {
        related_pin : "P";
        timing_type : hold_falling;
        fall_constraint ("constraint_3_3") {
          index_1("0.01000, 0.5000, 1.500");
          index_2("0.01000, 0.5000, 1.500");
          values("-0.05878, -0.2483, -0.5264", \
            "-0.2157, -0.4468, -0.7431", \
            "-0.3456, -0.6183, -1.210");
        }
        rise_constraint ("constraint_3_3") {
          index_1("0.01000, 0.5000, 1.500");
          index_2("0.01000, 0.5000, 1.500");
          values("-0.07030, -0.2613, -0.4942", \
            "-0.2450, -0.4791, -0.7239", \
            "-0.4508, -0.7086, -1.236");
        }
      }
      timing () {
        related_pin : "P";
        timing_type : setup_falling;
        fall_constraint ("constraint_3_3") {
          index_1("0.01000, 0.5000, 1.500");
          index_2("0.01000, 0.5000, 1.500");
          values("0.1499, 0.3625, 0.6738", \
            "0.3691, 0.5527, 0.8889", \
            "0.9992, 1.199, 1.524");
        }
        rise_constraint ("constraint_3_3") {
          index_1("0.01000, 0.5000, 1.500");
          index_2("0.01000, 0.5000, 1.500");
          values("0.1077, 0.3117, 0.5672", \
            "0.3841, 0.5700, 0.8358", \
            "1.062, 1.268, 1.549");
        }
      }
    }
    pin ("P") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.001425;
      rise_capacitance : 0.001428;
      fall_capacitance : 0.001422;
      max_transition : 1.500;
      clock : "true";
      internal_power () {
        fall_power ("power_inputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          values("0.001112, 0.001219, 0.001187, 0.001238, 0.001302, 0.001243, 0.001182");
        }
        rise_power ("power_inputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          values("-0.0002226, -0.0001415, -0.0002476, -0.0002486, -0.0002394, -0.0002383, -0.0002342");
        }
      }
      timing () {
        related_pin : "P";
        timing_type : min_pulse_width;
        rise_constraint ("constraint_3") {
          index_1("0.01000, 0.5000, 1.500");
          values("0.1139, 0.8383, 2.505");
        }
      }
    }
    pin ("PB") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.001443;
      rise_capacitance : 0.001493;
      fall_capacitance : 0.001393;
      max_transition : 1.500;
      clock : "true";
    }
    pin ("Q") {
      direction : "output";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.3200;
      max_transition : 2.230;
      function : "IQ";
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_fall ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.2148, 0.2243, 0.2438, 0.2820, 0.3621, 0.5539, 1.051", \
            "0.2175, 0.2270, 0.2464, 0.2847, 0.3648, 0.5566, 1.053", \
            "0.2270, 0.2365, 0.2559, 0.2941, 0.3743, 0.5661, 1.063", \
            "0.2563, 0.2658, 0.2852, 0.3234, 0.4035, 0.5953, 1.092", \
            "0.3334, 0.3428, 0.3622, 0.4004, 0.4806, 0.6725, 1.169", \
            "0.5038, 0.5143, 0.5352, 0.5751, 0.6564, 0.8485, 1.345", \
            "0.7880, 0.8020, 0.8291, 0.8769, 0.9658, 1.162, 1.659");
        }
        cell_rise ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.1793, 0.1898, 0.2139, 0.2706, 0.4134, 0.7818, 1.744", \
            "0.1819, 0.1925, 0.2166, 0.2733, 0.4157, 0.7843, 1.747", \
            "0.1920, 0.2026, 0.2267, 0.2834, 0.4258, 0.7945, 1.757", \
            "0.2230, 0.2335, 0.2576, 0.3142, 0.4567, 0.8254, 1.788", \
            "0.2988, 0.3093, 0.3333, 0.3899, 0.5326, 0.9014, 1.864", \
            "0.4418, 0.4535, 0.4789, 0.5363, 0.6794, 1.048, 2.011", \
            "0.6586, 0.6736, 0.7031, 0.7635, 0.9069, 1.277, 2.239");
        }
        fall_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.03230, 0.03868, 0.05358, 0.08872, 0.1795, 0.4275, 1.092", \
            "0.03228, 0.03870, 0.05353, 0.08874, 0.1795, 0.4274, 1.092", \
            "0.03224, 0.03869, 0.05356, 0.08871, 0.1795, 0.4276, 1.092", \
            "0.03228, 0.03870, 0.05355, 0.08876, 0.1796, 0.4275, 1.091", \
            "0.03252, 0.03892, 0.05376, 0.08887, 0.1797, 0.4275, 1.091", \
            "0.03859, 0.04502, 0.05914, 0.09262, 0.1813, 0.4276, 1.092", \
            "0.05722, 0.06438, 0.07960, 0.1114, 0.1953, 0.4342, 1.093");
        }
        rise_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.03482, 0.04493, 0.07225, 0.1459, 0.3445, 0.8659, 2.230", \
            "0.03474, 0.04503, 0.07220, 0.1460, 0.3452, 0.8660, 2.230", \
            "0.03475, 0.04504, 0.07220, 0.1460, 0.3453, 0.8661, 2.230", \
            "0.03481, 0.04496, 0.07231, 0.1458, 0.3453, 0.8661, 2.230", \
            "0.03539, 0.04541, 0.07263, 0.1460, 0.3451, 0.8661, 2.230", \
            "0.04159, 0.05126, 0.07708, 0.1483, 0.3459, 0.8660, 2.230", \
            "0.05737, 0.06636, 0.09000, 0.1555, 0.3483, 0.8672, 2.230");
        }
      }
      timing () {
        related_pin : "P";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_fall ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.2185, 0.2282, 0.2480, 0.2866, 0.3668, 0.5586, 1.055", \
            "0.2247, 0.2344, 0.2542, 0.2928, 0.3731, 0.5649, 1.062", \
            "0.2391, 0.2488, 0.2686, 0.3072, 0.3874, 0.5792, 1.076", \
            "0.2709, 0.2806, 0.3004, 0.3390, 0.4192, 0.6110, 1.108", \
            "0.3337, 0.3433, 0.3631, 0.4016, 0.4819, 0.6737, 1.171", \
            "0.4347, 0.4444, 0.4642, 0.5029, 0.5832, 0.7750, 1.272", \
            "0.5794, 0.5893, 0.6095, 0.6486, 0.7294, 0.9213, 1.418");
        }
        cell_rise ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.1851, 0.1957, 0.2199, 0.2768, 0.4192, 0.7878, 1.750", \
            "0.1913, 0.2019, 0.2261, 0.2829, 0.4253, 0.7939, 1.756", \
            "0.2063, 0.2169, 0.2411, 0.2979, 0.4404, 0.8090, 1.771", \
            "0.2425, 0.2531, 0.2773, 0.3341, 0.4768, 0.8453, 1.808", \
            "0.3170, 0.3276, 0.3518, 0.4085, 0.5510, 0.9198, 1.882", \
            "0.4437, 0.4545, 0.4788, 0.5356, 0.6786, 1.047, 2.010", \
            "0.6391, 0.6503, 0.6751, 0.7322, 0.8750, 1.244, 2.207");
        }
        fall_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.03287, 0.03946, 0.05441, 0.08939, 0.1799, 0.4274, 1.092", \
            "0.03302, 0.03951, 0.05449, 0.08935, 0.1797, 0.4278, 1.092", \
            "0.03286, 0.03946, 0.05444, 0.08939, 0.1799, 0.4276, 1.091", \
            "0.03288, 0.03945, 0.05446, 0.08936, 0.1797, 0.4277, 1.092", \
            "0.03305, 0.03955, 0.05450, 0.08937, 0.1799, 0.4275, 1.092", \
            "0.03331, 0.03988, 0.05490, 0.08964, 0.1798, 0.4274, 1.092", \
            "0.03485, 0.04144, 0.05624, 0.09073, 0.1803, 0.4277, 1.092");
        }
        rise_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.03484, 0.04509, 0.07249, 0.1461, 0.3453, 0.8660, 2.230", \
            "0.03490, 0.04517, 0.07243, 0.1461, 0.3452, 0.8660, 2.230", \
            "0.03488, 0.04504, 0.07248, 0.1459, 0.3452, 0.8660, 2.230", \
            "0.03467, 0.04521, 0.07237, 0.1461, 0.3452, 0.8659, 2.230", \
            "0.03497, 0.04520, 0.07258, 0.1460, 0.3453, 0.8660, 2.230", \
            "0.03601, 0.04615, 0.07331, 0.1464, 0.3444, 0.8660, 2.230", \
            "0.03855, 0.04861, 0.07504, 0.1474, 0.3457, 0.8660, 2.230");
        }
      }
      internal_power () {
        related_pin : "D";
        fall_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.02382, 0.02190, 0.01689, 0.003261, -0.03346, -0.1300, -0.3830", \
            "0.02377, 0.02189, 0.01685, 0.003179, -0.03348, -0.1301, -0.3830", \
            "0.02366, 0.02179, 0.01672, 0.003055, -0.03360, -0.1302, -0.3831", \
            "0.02351, 0.02161, 0.01654, 0.002861, -0.03377, -0.1304, -0.3833", \
            "0.02329, 0.02143, 0.01637, 0.002635, -0.03394, -0.1305, -0.3834", \
            "0.02332, 0.02136, 0.01619, 0.002444, -0.03413, -0.1306, -0.3834", \
            "0.02388, 0.02185, 0.01657, 0.002718, -0.03385, -0.1302, -0.3830");
        }
        rise_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.007832, 0.01007, 0.01577, 0.03032, 0.06770, 0.1647, 0.4178", \
            "0.007859, 0.01008, 0.01576, 0.03035, 0.06768, 0.1647, 0.4178", \
            "0.007729, 0.009781, 0.01552, 0.03021, 0.06749, 0.1645, 0.4175", \
            "0.007436, 0.009682, 0.01530, 0.02991, 0.06719, 0.1642, 0.4173", \
            "0.007230, 0.009432, 0.01508, 0.02960, 0.06693, 0.1640, 0.4171", \
            "0.007312, 0.009467, 0.01505, 0.02949, 0.06675, 0.1639, 0.4171", \
            "0.008262, 0.01036, 0.01586, 0.03019, 0.06737, 0.1645, 0.4178");
        }
      }
      internal_power () {
        related_pin : "P";
        fall_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.02197, 0.02005, 0.01501, 0.001368, -0.03537, -0.1319, -0.3849", \
            "0.02181, 0.01991, 0.01493, 0.001224, -0.03534, -0.1319, -0.3848", \
            "0.02184, 0.01995, 0.01491, 0.001235, -0.03536, -0.1319, -0.3849", \
            "0.02176, 0.01988, 0.01480, 0.001143, -0.03551, -0.1321, -0.3850", \
            "0.02154, 0.01966, 0.01460, 0.0009103, -0.03572, -0.1323, -0.3852", \
            "0.02143, 0.01952, 0.01444, 0.0007403, -0.03588, -0.1324, -0.3853", \
            "0.02139, 0.01951, 0.01437, 0.0006211, -0.03595, -0.1324, -0.3853");
        }
        rise_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.009760, 0.01198, 0.01769, 0.03227, 0.06964, 0.1666, 0.4197", \
            "0.009695, 0.01192, 0.01763, 0.03221, 0.06942, 0.1664, 0.4195", \
            "0.009601, 0.01183, 0.01754, 0.03211, 0.06941, 0.1664, 0.4195", \
            "0.009494, 0.01172, 0.01741, 0.03199, 0.06928, 0.1663, 0.4193", \
            "0.009303, 0.01152, 0.01720, 0.03177, 0.06902, 0.1660, 0.4191", \
            "0.009116, 0.01132, 0.01698, 0.03150, 0.06882, 0.1659, 0.4190", \
            "0.008972, 0.01115, 0.01674, 0.03122, 0.06860, 0.1657, 0.4189");
        }
      }
    }
  }
}
