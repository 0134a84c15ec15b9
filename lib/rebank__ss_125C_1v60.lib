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
      capacitance : 0.002310;
      rise_capacitance : 0.002313;
      fall_capacitance : 0.002308;
      max_transition : 1.500;
    }
    pin ("Y") {
      direction : "output";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.1600;
      max_transition : 2.231;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_fall ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.02049, 0.02477, 0.03566, 0.06360, 0.1364, 0.3262, 0.8227", \
            "0.02548, 0.02982, 0.04085, 0.06894, 0.1418, 0.3316, 0.8278", \
            "0.03649, 0.04184, 0.05317, 0.08144, 0.1543, 0.3442, 0.8404", \
            "0.05249, 0.06103, 0.07865, 0.1105, 0.1835, 0.3735, 0.8698", \
            "0.07297, 0.08738, 0.1158, 0.1665, 0.2511, 0.4410, 0.9373", \
            "0.09563, 0.1179, 0.1648, 0.2470, 0.3815, 0.5978, 1.094", \
            "0.1042, 0.1419, 0.2179, 0.3521, 0.5698, 0.9102, 1.456");
        }
        cell_rise ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.03395, 0.04241, 0.06373, 0.1181, 0.2593, 0.6272, 1.589", \
            "0.03919, 0.04761, 0.06910, 0.1238, 0.2653, 0.6334, 1.596", \
            "0.05285, 0.06116, 0.08259, 0.1375, 0.2795, 0.6476, 1.610", \
            "0.08219, 0.09320, 0.1154, 0.1701, 0.3124, 0.6809, 1.643", \
            "0.1293, 0.1472, 0.1835, 0.2470, 0.3886, 0.7576, 1.721", \
            "0.2015, 0.2324, 0.2930, 0.3983, 0.5672, 0.9358, 1.899", \
            "0.3186, 0.3666, 0.4651, 0.6402, 0.9194, 1.349, 2.311");
        }
        fall_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.01385, 0.01927, 0.03352, 0.07072, 0.1680, 0.4227, 1.088", \
            "0.01385, 0.01926, 0.03355, 0.07065, 0.1681, 0.4226, 1.088", \
            "0.01890, 0.02266, 0.03470, 0.07074, 0.1679, 0.4227, 1.088", \
            "0.03171, 0.03667, 0.04786, 0.07608, 0.1682, 0.4226, 1.088", \
            "0.05484, 0.06260, 0.07938, 0.1099, 0.1826, 0.4228, 1.088", \
            "0.09650, 0.1097, 0.1350, 0.1807, 0.2623, 0.4524, 1.088", \
            "0.1736, 0.1935, 0.2346, 0.3069, 0.4278, 0.6328, 1.142");
        }
        rise_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.02899, 0.03990, 0.06908, 0.1453, 0.3458, 0.8671, 2.231", \
            "0.02913, 0.03998, 0.06909, 0.1455, 0.3460, 0.8672, 2.231", \
            "0.02983, 0.04003, 0.06914, 0.1456, 0.3459, 0.8669, 2.231", \
            "0.04373, 0.05085, 0.07377, 0.1455, 0.3456, 0.8668, 2.231", \
            "0.07411, 0.08388, 0.1057, 0.1602, 0.3462, 0.8670, 2.231", \
            "0.1263, 0.1429, 0.1777, 0.2382, 0.3803, 0.8671, 2.231", \
            "0.2106, 0.2388, 0.2989, 0.3989, 0.5606, 0.9368, 2.231");
        }
      }
      internal_power () {
        related_pin : "A";
        fall_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("-0.0008128, -0.001797, -0.004434, -0.01147, -0.03006, -0.07842, -0.2049", \
            "-0.0009457, -0.001900, -0.004504, -0.01150, -0.03005, -0.07840, -0.2049", \
            "-0.001050, -0.001995, -0.004543, -0.01147, -0.03033, -0.07866, -0.2051", \
            "-0.001385, -0.002353, -0.004920, -0.01181, -0.03013, -0.07841, -0.2049", \
            "-0.001402, -0.002413, -0.005045, -0.01196, -0.03028, -0.07851, -0.2049", \
            "-0.001177, -0.002236, -0.004966, -0.01202, -0.03040, -0.07859, -0.2049", \
            "-0.0003428, -0.001472, -0.004339, -0.01161, -0.03023, -0.07858, -0.2049");
        }
        rise_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.006735, 0.007833, 0.01068, 0.01781, 0.03560, 0.08403, 0.2104", \
            "0.006199, 0.007320, 0.01015, 0.01735, 0.03604, 0.08448, 0.2109", \
            "0.006037, 0.007139, 0.009969, 0.01720, 0.03584, 0.08431, 0.2107", \
            "0.005982, 0.007049, 0.009834, 0.01706, 0.03569, 0.08423, 0.2107", \
            "0.006036, 0.007075, 0.009803, 0.01694, 0.03554, 0.08412, 0.2107", \
            "0.006277, 0.007280, 0.009940, 0.01698, 0.03544, 0.08399, 0.2106", \
            "0.007106, 0.008038, 0.01058, 0.01745, 0.03574, 0.08400, 0.2105");
        }
      }
    }
  }
  cell ("rebank_inv_2") {
    area : 5.005;
    cell_footprint : "rebank_inv";
    cell_leakage_power : 0.04476;
    leakage_power () {
      value : 0.03924;
      when : "!A";
    }
    leakage_power () {
      value : 0.05028;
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
      capacitance : 0.004849;
      rise_capacitance : 0.004819;
      fall_capacitance : 0.004879;
      max_transition : 1.500;
    }
    pin ("Y") {
      direction : "output";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.3200;
      max_transition : 2.230;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_fall ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.02036, 0.02472, 0.03565, 0.06364, 0.1364, 0.3262, 0.8227", \
            "0.02534, 0.02975, 0.04085, 0.06900, 0.1418, 0.3316, 0.8281", \
            "0.03615, 0.04163, 0.05307, 0.08140, 0.1544, 0.3442, 0.8407", \
            "0.05155, 0.06055, 0.07838, 0.1104, 0.1834, 0.3735, 0.8701", \
            "0.07135, 0.08623, 0.1151, 0.1662, 0.2511, 0.4410, 0.9375", \
            "0.09172, 0.1160, 0.1633, 0.2462, 0.3808, 0.5978, 1.094", \
            "0.09892, 0.1373, 0.2151, 0.3504, 0.5688, 0.9099, 1.456");
        }
        cell_rise ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.03338, 0.04188, 0.06331, 0.1178, 0.2591, 0.6269, 1.589", \
            "0.03832, 0.04695, 0.06866, 0.1235, 0.2652, 0.6331, 1.595", \
            "0.05204, 0.06037, 0.08197, 0.1371, 0.2793, 0.6475, 1.610", \
            "0.08099, 0.09222, 0.1147, 0.1695, 0.3120, 0.6807, 1.643", \
            "0.1264, 0.1454, 0.1823, 0.2464, 0.3883, 0.7574, 1.720", \
            "0.1975, 0.2284, 0.2905, 0.3969, 0.5667, 0.9354, 1.898", \
            "0.3098, 0.3595, 0.4604, 0.6374, 0.9180, 1.348, 2.310");
        }
        fall_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.01311, 0.01841, 0.03262, 0.06979, 0.1671, 0.4217, 1.087", \
            "0.01307, 0.01836, 0.03262, 0.06976, 0.1672, 0.4217, 1.087", \
            "0.01807, 0.02172, 0.03374, 0.06978, 0.1673, 0.4218, 1.087", \
            "0.03013, 0.03566, 0.04702, 0.07513, 0.1672, 0.4215, 1.087", \
            "0.05267, 0.06102, 0.07801, 0.1089, 0.1816, 0.4215, 1.087", \
            "0.09353, 0.1065, 0.1335, 0.1791, 0.2623, 0.4515, 1.087", \
            "0.1681, 0.1891, 0.2328, 0.3048, 0.4271, 0.6312, 1.141");
        }
        rise_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.02720, 0.03814, 0.06733, 0.1438, 0.3442, 0.8651, 2.230", \
            "0.02725, 0.03821, 0.06732, 0.1438, 0.3444, 0.8654, 2.230", \
            "0.02824, 0.03830, 0.06741, 0.1438, 0.3442, 0.8652, 2.230", \
            "0.04231, 0.04909, 0.07165, 0.1437, 0.3433, 0.8653, 2.229", \
            "0.07133, 0.08220, 0.1046, 0.1582, 0.3444, 0.8654, 2.229", \
            "0.1222, 0.1402, 0.1750, 0.2368, 0.3786, 0.8654, 2.229", \
            "0.2035, 0.2345, 0.2955, 0.3961, 0.5584, 0.9349, 2.229");
        }
      }
      internal_power () {
        related_pin : "A";
        fall_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("-0.001775, -0.003700, -0.008974, -0.02303, -0.05992, -0.1566, -0.4096", \
            "-0.001623, -0.003492, -0.008658, -0.02261, -0.05945, -0.1561, -0.4091", \
            "-0.002270, -0.004132, -0.009212, -0.02303, -0.05961, -0.1563, -0.4092", \
            "-0.002740, -0.004663, -0.009764, -0.02349, -0.06013, -0.1567, -0.4096", \
            "-0.002869, -0.004877, -0.01013, -0.02393, -0.06048, -0.1569, -0.4097", \
            "-0.002363, -0.004481, -0.009934, -0.02401, -0.06072, -0.1571, -0.4098", \
            "-0.0006636, -0.002930, -0.008669, -0.02321, -0.06044, -0.1571, -0.4099");
        }
        rise_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.01208, 0.01438, 0.02002, 0.03433, 0.07070, 0.1675, 0.4206", \
            "0.01156, 0.01386, 0.01959, 0.03401, 0.07131, 0.1682, 0.4212", \
            "0.01149, 0.01372, 0.01943, 0.03395, 0.07106, 0.1680, 0.4211", \
            "0.01136, 0.01351, 0.01910, 0.03358, 0.07087, 0.1680, 0.4211", \
            "0.01142, 0.01351, 0.01897, 0.03328, 0.07052, 0.1677, 0.4210", \
            "0.01195, 0.01395, 0.01927, 0.03335, 0.07029, 0.1674, 0.4208", \
            "0.01358, 0.01546, 0.02056, 0.03429, 0.07088, 0.1674, 0.4206");
        }
      }
    }
  }
}
