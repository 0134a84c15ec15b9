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
  cell ("rebank_dpgen_1") {
    area : 17.52;
    cell_footprint : "rebank_dpgen";
    dont_use : true;
    cell_leakage_power : 0.1315;
    leakage_power () {
      value : 0.1331;
      when : "!CLK";
    }
    leakage_power () {
      value : 0.1299;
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
      capacitance : 0.01632;
      rise_capacitance : 0.01422;
      fall_capacitance : 0.01843;
      max_transition : 1.500;
      clock : "true";
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        fall_constraint ("constraint_3") {
          index_1("0.01000, 0.5000, 1.500");
          values("1.259, 1.627, 2.695");
        }
        rise_constraint ("constraint_3") {
          index_1("0.01000, 0.5000, 1.500");
          values("0.9546, 0.9851, 2.505");
        }
      }
    }
    pin ("P") {
      direction : "output";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.01000;
      max_transition : 0.2117;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_fall ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.00003125, 0.00008173, 0.0002137, 0.0005590, 0.001462, 0.003824, 0.01000");
          values("1.295, 1.296, 1.299, 1.305, 1.320, 1.355, 1.427", \
            "1.298, 1.299, 1.301, 1.307, 1.323, 1.357, 1.430", \
            "1.304, 1.304, 1.307, 1.313, 1.328, 1.363, 1.435", \
            "1.321, 1.322, 1.324, 1.331, 1.346, 1.380, 1.453", \
            "1.383, 1.384, 1.386, 1.393, 1.408, 1.442, 1.515", \
            "1.564, 1.565, 1.568, 1.574, 1.589, 1.623, 1.696", \
            "2.024, 2.025, 2.028, 2.034, 2.049, 2.084, 2.156");
        }
        cell_rise ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.00003125, 0.00008173, 0.0002137, 0.0005590, 0.001462, 0.003824, 0.01000");
          values("0.2564, 0.2570, 0.2585, 0.2623, 0.2719, 0.2963, 0.3581", \
            "0.2635, 0.2641, 0.2656, 0.2693, 0.2790, 0.3034, 0.3652", \
            "0.2783, 0.2789, 0.2803, 0.2841, 0.2939, 0.3183, 0.3801", \
            "0.3105, 0.3110, 0.3125, 0.3163, 0.3260, 0.3504, 0.4122", \
            "0.3822, 0.3827, 0.3843, 0.3881, 0.3977, 0.4222, 0.4840", \
            "0.5237, 0.5243, 0.5257, 0.5295, 0.5391, 0.5635, 0.6255", \
            "0.7340, 0.7346, 0.7361, 0.7399, 0.7498, 0.7743, 0.8362");
        }
        fall_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.00003125, 0.00008173, 0.0002137, 0.0005590, 0.001462, 0.003824, 0.01000");
          values("0.09821, 0.09893, 0.1006, 0.1052, 0.1158, 0.1427, 0.2103", \
            "0.09840, 0.09885, 0.1005, 0.1041, 0.1155, 0.1432, 0.2104", \
            "0.09849, 0.09911, 0.1006, 0.1052, 0.1155, 0.1424, 0.2103", \
            "0.09847, 0.09908, 0.1006, 0.1051, 0.1147, 0.1429, 0.2104", \
            "0.09841, 0.09910, 0.1007, 0.1052, 0.1157, 0.1429, 0.2103", \
            "0.09894, 0.09945, 0.1006, 0.1045, 0.1152, 0.1427, 0.2103", \
            "0.1001, 0.1008, 0.1023, 0.1062, 0.1175, 0.1440, 0.2117");
        }
        rise_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.00003125, 0.00008173, 0.0002137, 0.0005590, 0.001462, 0.003824, 0.01000");
          values("0.05037, 0.05116, 0.05311, 0.05757, 0.07009, 0.1037, 0.1927", \
            "0.05038, 0.05103, 0.05257, 0.05750, 0.07011, 0.1037, 0.1927", \
            "0.05014, 0.05074, 0.05286, 0.05746, 0.07002, 0.1037, 0.1927", \
            "0.05044, 0.05109, 0.05261, 0.05754, 0.07004, 0.1037, 0.1927", \
            "0.05362, 0.05432, 0.05594, 0.06040, 0.07230, 0.1047, 0.1927", \
            "0.06252, 0.06304, 0.06472, 0.06897, 0.07984, 0.1102, 0.1949", \
            "0.08824, 0.08856, 0.09011, 0.09269, 0.1026, 0.1282, 0.2048");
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
          values("0.04966, 0.04966, 0.04966, 0.04967, 0.04969, 0.04972, 0.04969", \
            "0.04956, 0.04956, 0.04956, 0.04958, 0.04960, 0.04962, 0.04963", \
            "0.04956, 0.04955, 0.04953, 0.04961, 0.04968, 0.04970, 0.04970", \
            "0.04934, 0.04934, 0.04935, 0.04941, 0.04944, 0.04949, 0.04951", \
            "0.04842, 0.04844, 0.04846, 0.04844, 0.04851, 0.04858, 0.04859", \
            "0.04725, 0.04725, 0.04726, 0.04728, 0.04729, 0.04736, 0.04741", \
            "0.04620, 0.04617, 0.04620, 0.04621, 0.04623, 0.04632, 0.04646");
        }
      }
    }
    pin ("PB") {
      direction : "output";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.005000;
      max_transition : 0.1559;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_fall ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.00001563, 0.00004086, 0.0001069, 0.0002795, 0.0007310, 0.001912, 0.005000");
          values("0.3136, 0.3140, 0.3149, 0.3172, 0.3228, 0.3358, 0.3657", \
            "0.3207, 0.3211, 0.3220, 0.3242, 0.3299, 0.3429, 0.3728", \
            "0.3355, 0.3359, 0.3367, 0.3390, 0.3447, 0.3578, 0.3877", \
            "0.3676, 0.3680, 0.3689, 0.3711, 0.3768, 0.3899, 0.4198", \
            "0.4394, 0.4398, 0.4407, 0.4429, 0.4486, 0.4616, 0.4915", \
            "0.5809, 0.5812, 0.5821, 0.5843, 0.5899, 0.6030, 0.6329", \
            "0.7914, 0.7917, 0.7926, 0.7949, 0.8006, 0.8137, 0.8437");
        }
        cell_rise ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.00001563, 0.00004086, 0.0001069, 0.0002795, 0.0007310, 0.001912, 0.005000");
          values("1.388, 1.389, 1.390, 1.393, 1.402, 1.423, 1.474", \
            "1.391, 1.391, 1.392, 1.396, 1.404, 1.425, 1.477", \
            "1.396, 1.397, 1.398, 1.401, 1.410, 1.431, 1.482", \
            "1.414, 1.414, 1.416, 1.419, 1.428, 1.449, 1.500", \
            "1.475, 1.476, 1.477, 1.481, 1.490, 1.510, 1.562", \
            "1.657, 1.657, 1.659, 1.662, 1.671, 1.692, 1.743", \
            "2.117, 2.118, 2.119, 2.122, 2.131, 2.152, 2.203");
        }
        fall_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.00001563, 0.00004086, 0.0001069, 0.0002795, 0.0007310, 0.001912, 0.005000");
          values("0.02965, 0.02988, 0.03058, 0.03249, 0.03760, 0.05065, 0.08504", \
            "0.02954, 0.02980, 0.03045, 0.03252, 0.03764, 0.05059, 0.08507", \
            "0.02969, 0.02992, 0.03050, 0.03255, 0.03770, 0.05052, 0.08499", \
            "0.02967, 0.02994, 0.03061, 0.03253, 0.03770, 0.05052, 0.08499", \
            "0.02957, 0.02978, 0.03065, 0.03278, 0.03773, 0.05066, 0.08506", \
            "0.03050, 0.03077, 0.03141, 0.03343, 0.03857, 0.05120, 0.08549", \
            "0.03321, 0.03346, 0.03406, 0.03577, 0.04062, 0.05349, 0.08699");
        }
        rise_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.00001563, 0.00004086, 0.0001069, 0.0002795, 0.0007310, 0.001912, 0.005000");
          values("0.05054, 0.05120, 0.05277, 0.05611, 0.06455, 0.08872, 0.1555", \
            "0.05108, 0.05145, 0.05235, 0.05595, 0.06407, 0.08872, 0.1558", \
            "0.05122, 0.05179, 0.05316, 0.05610, 0.06459, 0.08834, 0.1554", \
            "0.05100, 0.05145, 0.05254, 0.05589, 0.06444, 0.08848, 0.1557", \
            "0.05077, 0.05140, 0.05290, 0.05611, 0.06456, 0.08848, 0.1557", \
            "0.05116, 0.05174, 0.05314, 0.05614, 0.06452, 0.08850, 0.1557", \
            "0.05042, 0.05100, 0.05249, 0.05578, 0.06430, 0.08885, 0.1559");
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
      value : 0.05399;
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
      capacitance : 0.001597;
      rise_capacitance : 0.001597;
      fall_capacitance : 0.001598;
      max_transition : 1.500;
      internal_power () {
        fall_power ("power_inputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          values("0.002431, 0.002421, 0.002399, 0.002417, 0.002430, 0.002433, 0.002452");
        }
        rise_power ("power_inputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          values("-0.001643, -0.001272, -0.001407, -0.001533, -0.001509, -0.001498, -0.001483");
        }
      }
      timing () {
        related_pin : "P";
        timing_type : hold_falling;
        fall_constraint ("constraint_3_3") {
          index_1("0.01000, 0.5000, 1.500");
          index_2("0.01000, 0.5000, 1.500");
          values("-0.07030, -0.2613, -0.5264", \
            "-0.2304, -0.4629, -0.7623", \
            "-0.3666, -0.6409, -1.236");
        }
        rise_constraint ("constraint_3_3") {
          index_1("0.01000, 0.5000, 1.500");
          index_2("0.01000, 0.5000, 1.500");
          values("-0.07030, -0.2483, -0.4621", \
            "-0.2450, -0.4629, -0.7239", \
            "-0.4508, -0.6860, -1.210");
        }
      }
      timing () {
        related_pin : "P";
        timing_type : setup_falling;
        fall_constraint ("constraint_3_3") {
          index_1("0.01000, 0.5000, 1.500");
          index_2("0.01000, 0.5000, 1.500");
          values("0.1313, 0.3405, 0.6367", \
            "0.3779, 0.5600, 0.8803", \
            "1.029, 1.225, 1.541");
        }
        rise_constraint ("constraint_3_3") {
          index_1("0.01000, 0.5000, 1.500");
          index_2("0.01000, 0.5000, 1.500");
          values("0.09893, 0.2968, 0.5408", \
            "0.3887, 0.5743, 0.8367", \
            "1.073, 1.282, 1.561");
        }
      }
    }
    pin ("P") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.001248;
      rise_capacitance : 0.001250;
      fall_capacitance : 0.001247;
      max_transition : 1.500;
      clock : "true";
      internal_power () {
        fall_power ("power_inputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          values("0.0005073, 0.0005953, 0.0006176, 0.0006534, 0.0006654, 0.0006521, 0.0006060");
        }
        rise_power ("power_inputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          values("0.0005358, 0.0004134, 0.0003842, 0.0003685, 0.0003682, 0.0003694, 0.0003746");
        }
      }
      timing () {
        related_pin : "P";
        timing_type : min_pulse_width;
        rise_constraint ("constraint_3") {
          index_1("0.01000, 0.5000, 1.500");
          values("0.1057, 0.8383, 2.505");
        }
      }
    }
    pin ("PB") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.001505;
      rise_capacitance : 0.001553;
      fall_capacitance : 0.001458;
      max_transition : 1.500;
      clock : "true";
    }
    pin ("Q") {
      direction : "output";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.1600;
      max_transition : 2.238;
      function : "IQ";
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_fall ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.2009, 0.2084, 0.2250, 0.2596, 0.3367, 0.5275, 1.024", \
            "0.2036, 0.2111, 0.2276, 0.2623, 0.3393, 0.5301, 1.027", \
            "0.2129, 0.2204, 0.2370, 0.2716, 0.3486, 0.5394, 1.036", \
            "0.2419, 0.2494, 0.2660, 0.3006, 0.3778, 0.5685, 1.065", \
            "0.3188, 0.3263, 0.3428, 0.3775, 0.4546, 0.6455, 1.142", \
            "0.4825, 0.4911, 0.5092, 0.5460, 0.6248, 0.8160, 1.313", \
            "0.7509, 0.7621, 0.7851, 0.8282, 0.9129, 1.107, 1.605");
        }
        cell_rise ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.1766, 0.1860, 0.2089, 0.2650, 0.4076, 0.7760, 1.738", \
            "0.1791, 0.1885, 0.2114, 0.2675, 0.4101, 0.7785, 1.741", \
            "0.1889, 0.1983, 0.2211, 0.2772, 0.4199, 0.7882, 1.751", \
            "0.2195, 0.2289, 0.2517, 0.3077, 0.4504, 0.8189, 1.781", \
            "0.2950, 0.3044, 0.3271, 0.3830, 0.5256, 0.8945, 1.857", \
            "0.4347, 0.4448, 0.4684, 0.5249, 0.6679, 1.037, 2.000", \
            "0.6486, 0.6608, 0.6872, 0.7453, 0.8883, 1.258, 2.222");
        }
        fall_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.03203, 0.03754, 0.05152, 0.08628, 0.1785, 0.4293, 1.094", \
            "0.03180, 0.03742, 0.05136, 0.08629, 0.1785, 0.4293, 1.094", \
            "0.03179, 0.03751, 0.05142, 0.08620, 0.1785, 0.4293, 1.094", \
            "0.03205, 0.03746, 0.05156, 0.08632, 0.1784, 0.4293, 1.094", \
            "0.03233, 0.03777, 0.05180, 0.08646, 0.1785, 0.4293, 1.094", \
            "0.03897, 0.04421, 0.05787, 0.09116, 0.1809, 0.4294, 1.094", \
            "0.05580, 0.06198, 0.07548, 0.1067, 0.1919, 0.4354, 1.096");
        }
        rise_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.03950, 0.04991, 0.07790, 0.1525, 0.3525, 0.8732, 2.238", \
            "0.03961, 0.04987, 0.07792, 0.1524, 0.3526, 0.8733, 2.238", \
            "0.03936, 0.05012, 0.07786, 0.1526, 0.3524, 0.8732, 2.238", \
            "0.03983, 0.05017, 0.07762, 0.1528, 0.3523, 0.8730, 2.238", \
            "0.04032, 0.05035, 0.07824, 0.1525, 0.3525, 0.8735, 2.238", \
            "0.04623, 0.05545, 0.08184, 0.1550, 0.3528, 0.8735, 2.237", \
            "0.06053, 0.06910, 0.09232, 0.1600, 0.3556, 0.8751, 2.238");
        }
      }
      timing () {
        related_pin : "P";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_fall ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.2050, 0.2127, 0.2294, 0.2642, 0.3412, 0.5320, 1.029", \
            "0.2111, 0.2188, 0.2355, 0.2703, 0.3473, 0.5381, 1.035", \
            "0.2254, 0.2331, 0.2499, 0.2847, 0.3617, 0.5524, 1.049", \
            "0.2575, 0.2652, 0.2819, 0.3167, 0.3937, 0.5844, 1.081", \
            "0.3216, 0.3292, 0.3460, 0.3808, 0.4578, 0.6486, 1.145", \
            "0.4255, 0.4332, 0.4501, 0.4851, 0.5624, 0.7533, 1.250", \
            "0.5748, 0.5828, 0.6001, 0.6357, 0.7136, 0.9047, 1.402");
        }
        cell_rise ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.1820, 0.1915, 0.2145, 0.2708, 0.4134, 0.7818, 1.744", \
            "0.1881, 0.1976, 0.2206, 0.2769, 0.4194, 0.7878, 1.750", \
            "0.2033, 0.2128, 0.2357, 0.2919, 0.4346, 0.8029, 1.765", \
            "0.2396, 0.2491, 0.2720, 0.3283, 0.4708, 0.8393, 1.802", \
            "0.3149, 0.3244, 0.3473, 0.4035, 0.5460, 0.9147, 1.877", \
            "0.4444, 0.4540, 0.4770, 0.5332, 0.6760, 1.045, 2.007", \
            "0.6445, 0.6543, 0.6777, 0.7342, 0.8773, 1.246, 2.209");
        }
        fall_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.03259, 0.03800, 0.05194, 0.08655, 0.1785, 0.4290, 1.094", \
            "0.03259, 0.03800, 0.05195, 0.08655, 0.1784, 0.4292, 1.094", \
            "0.03237, 0.03801, 0.05190, 0.08650, 0.1785, 0.4293, 1.094", \
            "0.03257, 0.03812, 0.05186, 0.08655, 0.1784, 0.4292, 1.094", \
            "0.03239, 0.03813, 0.05196, 0.08659, 0.1784, 0.4293, 1.094", \
            "0.03338, 0.03879, 0.05277, 0.08716, 0.1788, 0.4292, 1.094", \
            "0.03535, 0.04085, 0.05460, 0.08858, 0.1797, 0.4297, 1.094");
        }
        rise_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.03961, 0.05012, 0.07822, 0.1527, 0.3524, 0.8731, 2.238", \
            "0.03947, 0.05033, 0.07817, 0.1528, 0.3526, 0.8733, 2.238", \
            "0.03976, 0.05040, 0.07801, 0.1529, 0.3524, 0.8731, 2.238", \
            "0.04002, 0.05001, 0.07810, 0.1528, 0.3527, 0.8735, 2.238", \
            "0.04013, 0.05043, 0.07802, 0.1530, 0.3527, 0.8734, 2.238", \
            "0.04096, 0.05112, 0.07894, 0.1533, 0.3526, 0.8733, 2.238", \
            "0.04405, 0.05380, 0.08075, 0.1541, 0.3519, 0.8733, 2.238");
        }
      }
      internal_power () {
        related_pin : "D";
        fall_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.01987, 0.01895, 0.01644, 0.009602, -0.008736, -0.05704, -0.1835", \
            "0.01985, 0.01893, 0.01643, 0.009582, -0.008761, -0.05706, -0.1835", \
            "0.01981, 0.01887, 0.01637, 0.009530, -0.008849, -0.05714, -0.1836", \
            "0.01961, 0.01868, 0.01615, 0.009308, -0.009036, -0.05733, -0.1838", \
            "0.01945, 0.01849, 0.01596, 0.009114, -0.009171, -0.05745, -0.1839", \
            "0.01940, 0.01843, 0.01587, 0.009024, -0.009249, -0.05747, -0.1839", \
            "0.01991, 0.01891, 0.01631, 0.009423, -0.008838, -0.05701, -0.1834");
        }
        rise_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.004254, 0.005414, 0.008333, 0.01562, 0.03399, 0.08247, 0.2089", \
            "0.003841, 0.004991, 0.007904, 0.01519, 0.03401, 0.08248, 0.2089", \
            "0.003831, 0.004930, 0.007725, 0.01509, 0.03377, 0.08225, 0.2087", \
            "0.003510, 0.004631, 0.007501, 0.01480, 0.03346, 0.08197, 0.2084", \
            "0.003405, 0.004488, 0.007270, 0.01453, 0.03326, 0.08180, 0.2083", \
            "0.003481, 0.004564, 0.007371, 0.01461, 0.03326, 0.08187, 0.2085", \
            "0.004483, 0.005543, 0.008301, 0.01549, 0.03416, 0.08274, 0.2094");
        }
      }
      internal_power () {
        related_pin : "P";
        fall_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.01800, 0.01707, 0.01457, 0.007739, -0.01061, -0.05891, -0.1854", \
            "0.01807, 0.01715, 0.01465, 0.007815, -0.01064, -0.05893, -0.1854", \
            "0.01799, 0.01706, 0.01454, 0.007715, -0.01059, -0.05888, -0.1854", \
            "0.01787, 0.01695, 0.01444, 0.007603, -0.01074, -0.05903, -0.1855", \
            "0.01773, 0.01681, 0.01431, 0.007476, -0.01090, -0.05918, -0.1856", \
            "0.01764, 0.01669, 0.01417, 0.007327, -0.01098, -0.05926, -0.1857", \
            "0.01765, 0.01669, 0.01415, 0.007310, -0.01097, -0.05922, -0.1857");
        }
        rise_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.006751, 0.007871, 0.01074, 0.01806, 0.03666, 0.08515, 0.2116", \
            "0.006653, 0.007776, 0.01065, 0.01796, 0.03656, 0.08504, 0.2115", \
            "0.006585, 0.007708, 0.01058, 0.01789, 0.03657, 0.08506, 0.2115", \
            "0.006456, 0.007578, 0.01045, 0.01776, 0.03644, 0.08493, 0.2114", \
            "0.006259, 0.007376, 0.01024, 0.01754, 0.03620, 0.08471, 0.2112", \
            "0.006050, 0.007156, 0.01000, 0.01729, 0.03599, 0.08452, 0.2110", \
            "0.005913, 0.007003, 0.009833, 0.01710, 0.03580, 0.08436, 0.2109");
        }
      }
    }
  }
}
