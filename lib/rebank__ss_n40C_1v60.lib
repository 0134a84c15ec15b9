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
  cell ("rebank_dpgen_1") {
    area : 17.52;
    cell_footprint : "rebank_dpgen";
    dont_use : true;
    cell_leakage_power : 0.0007846;
    leakage_power () {
      value : 0.0004178;
      when : "!CLK";
    }
    leakage_power () {
      value : 0.001151;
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
      capacitance : 0.01525;
      rise_capacitance : 0.01324;
      fall_capacitance : 0.01726;
      max_transition : 1.500;
      clock : "true";
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        fall_constraint ("constraint_3") {
          index_1("0.01000, 0.5000, 1.500");
          values("1.629, 2.021, 3.273");
        }
        rise_constraint ("constraint_3") {
          index_1("0.01000, 0.5000, 1.500");
          values("0.7421, 0.8383, 2.505");
        }
      }
    }
    pin ("P") {
      direction : "output";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.01000;
      max_transition : 0.2609;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_fall ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.00003125, 0.00008173, 0.0002137, 0.0005590, 0.001462, 0.003824, 0.01000");
          values("1.658, 1.659, 1.661, 1.666, 1.679, 1.708, 1.768", \
            "1.647, 1.648, 1.650, 1.656, 1.669, 1.698, 1.758", \
            "1.642, 1.643, 1.645, 1.650, 1.663, 1.692, 1.752", \
            "1.656, 1.657, 1.659, 1.664, 1.678, 1.706, 1.766", \
            "1.726, 1.727, 1.729, 1.734, 1.747, 1.776, 1.836", \
            "1.938, 1.939, 1.941, 1.946, 1.959, 1.988, 2.048", \
            "2.481, 2.481, 2.484, 2.489, 2.502, 2.531, 2.591");
        }
        cell_rise ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.00003125, 0.00008173, 0.0002137, 0.0005590, 0.001462, 0.003824, 0.01000");
          values("0.3166, 0.3173, 0.3193, 0.3243, 0.3377, 0.3720, 0.4601", \
            "0.3254, 0.3262, 0.3281, 0.3332, 0.3466, 0.3809, 0.4690", \
            "0.3439, 0.3446, 0.3466, 0.3517, 0.3650, 0.3994, 0.4875", \
            "0.3832, 0.3839, 0.3859, 0.3910, 0.4043, 0.4387, 0.5269", \
            "0.4733, 0.4740, 0.4760, 0.4811, 0.4946, 0.5289, 0.6171", \
            "0.6854, 0.6861, 0.6882, 0.6932, 0.7067, 0.7411, 0.8292", \
            "1.141, 1.142, 1.144, 1.149, 1.162, 1.196, 1.285");
        }
        fall_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.00003125, 0.00008173, 0.0002137, 0.0005590, 0.001462, 0.003824, 0.01000");
          values("0.07763, 0.07815, 0.07944, 0.08282, 0.09122, 0.1131, 0.1703", \
            "0.07723, 0.07769, 0.07885, 0.08252, 0.09134, 0.1131, 0.1701", \
            "0.07724, 0.07782, 0.07928, 0.08307, 0.09152, 0.1131, 0.1696", \
            "0.07699, 0.07743, 0.07861, 0.08261, 0.09156, 0.1131, 0.1695", \
            "0.07702, 0.07745, 0.07861, 0.08262, 0.09123, 0.1132, 0.1689", \
            "0.07663, 0.07728, 0.07893, 0.08263, 0.09139, 0.1131, 0.1680", \
            "0.07795, 0.07838, 0.07949, 0.08301, 0.09185, 0.1137, 0.1668");
        }
        rise_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.00003125, 0.00008173, 0.0002137, 0.0005590, 0.001462, 0.003824, 0.01000");
          values("0.06081, 0.06178, 0.06406, 0.07111, 0.08949, 0.1372, 0.2608", \
            "0.06083, 0.06180, 0.06408, 0.07110, 0.08949, 0.1372, 0.2608", \
            "0.06084, 0.06182, 0.06412, 0.07115, 0.08949, 0.1373, 0.2608", \
            "0.06079, 0.06171, 0.06417, 0.07104, 0.08950, 0.1373, 0.2608", \
            "0.06257, 0.06363, 0.06608, 0.07258, 0.08950, 0.1373, 0.2609", \
            "0.06580, 0.06673, 0.06950, 0.07592, 0.09259, 0.1374, 0.2609", \
            "0.07608, 0.07701, 0.07913, 0.08475, 0.09966, 0.1426, 0.2609");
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
          values("0.04792, 0.04793, 0.04795, 0.04793, 0.04806, 0.04806, 0.04752", \
            "0.04799, 0.04799, 0.04797, 0.04799, 0.04778, 0.04781, 0.04730", \
            "0.04758, 0.04758, 0.04758, 0.04756, 0.04764, 0.04763, 0.04719", \
            "0.04704, 0.04704, 0.04705, 0.04708, 0.04708, 0.04708, 0.04665", \
            "0.04621, 0.04621, 0.04620, 0.04622, 0.04628, 0.04628, 0.04591", \
            "0.04498, 0.04498, 0.04499, 0.04499, 0.04500, 0.04503, 0.04480", \
            "0.04386, 0.04385, 0.04384, 0.04385, 0.04389, 0.04391, 0.04393");
        }
      }
    }
    pin ("PB") {
      direction : "output";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.005000;
      max_transition : 0.2172;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_fall ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.00001563, 0.00004086, 0.0001069, 0.0002795, 0.0007310, 0.001912, 0.005000");
          values("0.3795, 0.3798, 0.3806, 0.3826, 0.3875, 0.3986, 0.4237", \
            "0.3885, 0.3888, 0.3895, 0.3915, 0.3964, 0.4075, 0.4326", \
            "0.4069, 0.4072, 0.4080, 0.4099, 0.4148, 0.4260, 0.4510", \
            "0.4462, 0.4465, 0.4473, 0.4492, 0.4541, 0.4653, 0.4903", \
            "0.5363, 0.5366, 0.5374, 0.5394, 0.5444, 0.5556, 0.5806", \
            "0.7485, 0.7488, 0.7496, 0.7516, 0.7565, 0.7677, 0.7927", \
            "1.204, 1.204, 1.205, 1.207, 1.212, 1.223, 1.248");
        }
        cell_rise ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.00001563, 0.00004086, 0.0001069, 0.0002795, 0.0007310, 0.001912, 0.005000");
          values("1.771, 1.772, 1.774, 1.778, 1.790, 1.819, 1.895", \
            "1.761, 1.762, 1.763, 1.768, 1.780, 1.809, 1.885", \
            "1.755, 1.756, 1.758, 1.762, 1.774, 1.803, 1.879", \
            "1.770, 1.770, 1.772, 1.777, 1.788, 1.818, 1.893", \
            "1.839, 1.840, 1.842, 1.846, 1.858, 1.887, 1.963", \
            "2.051, 2.052, 2.054, 2.058, 2.070, 2.099, 2.175", \
            "2.594, 2.595, 2.596, 2.601, 2.613, 2.642, 2.718");
        }
        fall_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.00001563, 0.00004086, 0.0001069, 0.0002795, 0.0007310, 0.001912, 0.005000");
          values("0.02685, 0.02702, 0.02751, 0.02919, 0.03337, 0.04366, 0.07057", \
            "0.02681, 0.02698, 0.02750, 0.02921, 0.03337, 0.04367, 0.07058", \
            "0.02688, 0.02705, 0.02752, 0.02918, 0.03339, 0.04378, 0.07058", \
            "0.02671, 0.02691, 0.02744, 0.02924, 0.03344, 0.04373, 0.07062", \
            "0.02678, 0.02698, 0.02749, 0.02925, 0.03331, 0.04379, 0.07061", \
            "0.02707, 0.02735, 0.02801, 0.02947, 0.03360, 0.04397, 0.07078", \
            "0.02776, 0.02803, 0.02867, 0.03011, 0.03396, 0.04444, 0.07113");
        }
        rise_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.00001563, 0.00004086, 0.0001069, 0.0002795, 0.0007310, 0.001912, 0.005000");
          values("0.05865, 0.05923, 0.06073, 0.06717, 0.07999, 0.1175, 0.2171", \
            "0.05820, 0.05905, 0.06136, 0.06633, 0.08008, 0.1175, 0.2172", \
            "0.05851, 0.05909, 0.06071, 0.06699, 0.08008, 0.1176, 0.2171", \
            "0.05835, 0.05923, 0.06135, 0.06641, 0.08008, 0.1176, 0.2172", \
            "0.05837, 0.05924, 0.06132, 0.06596, 0.08007, 0.1175, 0.2172", \
            "0.05813, 0.05879, 0.06054, 0.06670, 0.07992, 0.1177, 0.2172", \
            "0.05840, 0.05927, 0.06133, 0.06634, 0.08027, 0.1177, 0.2169");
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
    cell_leakage_power : 0.0002003;
    leakage_power () {
      value : 0.000002798;
      when : "!A";
    }
    leakage_power () {
      value : 0.0003977;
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
      capacitance : 0.002233;
      rise_capacitance : 0.002235;
      fall_capacitance : 0.002230;
      max_transition : 1.500;
    }
    pin ("Y") {
      direction : "output";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.1600;
      max_transition : 3.071;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_fall ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.01650, 0.01986, 0.02850, 0.05084, 0.1092, 0.2613, 0.6592", \
            "0.02231, 0.02575, 0.03446, 0.05685, 0.1152, 0.2673, 0.6641", \
            "0.03434, 0.03901, 0.04839, 0.07083, 0.1292, 0.2813, 0.6781", \
            "0.05354, 0.06129, 0.07636, 0.1033, 0.1616, 0.3136, 0.7105", \
            "0.08422, 0.09685, 0.1217, 0.1651, 0.2366, 0.3884, 0.7852", \
            "0.1302, 0.1520, 0.1942, 0.2656, 0.3799, 0.5618, 0.9579", \
            "0.1911, 0.2303, 0.3048, 0.4262, 0.6144, 0.9042, 1.358");
        }
        cell_rise ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.04364, 0.05584, 0.08631, 0.1645, 0.3671, 0.8957, 2.278", \
            "0.05025, 0.06215, 0.09294, 0.1715, 0.3747, 0.9034, 2.286", \
            "0.06750, 0.07910, 0.1096, 0.1884, 0.3921, 0.9213, 2.304", \
            "0.1088, 0.1205, 0.1506, 0.2290, 0.4329, 0.9625, 2.345", \
            "0.1978, 0.2142, 0.2470, 0.3248, 0.5281, 1.058, 2.442", \
            "0.3702, 0.3989, 0.4537, 0.5481, 0.7506, 1.280, 2.664", \
            "0.7091, 0.7597, 0.8560, 1.016, 1.266, 1.795, 3.178");
        }
        fall_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.009980, 0.01412, 0.02513, 0.05407, 0.1298, 0.3276, 0.8454", \
            "0.01028, 0.01410, 0.02518, 0.05407, 0.1297, 0.3276, 0.8450", \
            "0.01497, 0.01817, 0.02691, 0.05408, 0.1297, 0.3276, 0.8454", \
            "0.02552, 0.03006, 0.03945, 0.06031, 0.1301, 0.3276, 0.8454", \
            "0.04519, 0.05188, 0.06584, 0.09124, 0.1458, 0.3277, 0.8451", \
            "0.08337, 0.09409, 0.1151, 0.1524, 0.2198, 0.3606, 0.8454", \
            "0.1643, 0.1801, 0.2104, 0.2658, 0.3640, 0.5289, 0.9076");
        }
        rise_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.03613, 0.05113, 0.09151, 0.1965, 0.4717, 1.191, 3.071", \
            "0.03584, 0.05109, 0.09126, 0.1966, 0.4721, 1.191, 3.071", \
            "0.03575, 0.05124, 0.09115, 0.1966, 0.4719, 1.191, 3.071", \
            "0.03885, 0.05222, 0.09135, 0.1966, 0.4724, 1.191, 3.071", \
            "0.06053, 0.06945, 0.09951, 0.1966, 0.4721, 1.191, 3.071", \
            "0.1060, 0.1200, 0.1506, 0.2217, 0.4721, 1.191, 3.071", \
            "0.1961, 0.2174, 0.2639, 0.3453, 0.5306, 1.191, 3.071");
        }
      }
      internal_power () {
        related_pin : "A";
        fall_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("-0.0008130, -0.001817, -0.004495, -0.01155, -0.03001, -0.07838, -0.2049", \
            "-0.0009186, -0.001898, -0.004547, -0.01158, -0.03015, -0.07851, -0.2049", \
            "-0.001345, -0.002324, -0.004938, -0.01194, -0.03032, -0.07867, -0.2051", \
            "-0.001277, -0.002246, -0.004834, -0.01178, -0.03013, -0.07846, -0.2049", \
            "-0.001411, -0.002374, -0.004974, -0.01190, -0.03026, -0.07855, -0.2049", \
            "-0.001467, -0.002468, -0.005095, -0.01204, -0.03037, -0.07860, -0.2049", \
            "-0.001525, -0.002526, -0.005179, -0.01216, -0.03052, -0.07872, -0.2049");
        }
        rise_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.005569, 0.006676, 0.009472, 0.01661, 0.03514, 0.08353, 0.2096", \
            "0.005613, 0.006715, 0.009533, 0.01672, 0.03529, 0.08370, 0.2098", \
            "0.005470, 0.006559, 0.009360, 0.01657, 0.03522, 0.08367, 0.2098", \
            "0.005432, 0.006503, 0.009273, 0.01646, 0.03510, 0.08360, 0.2097", \
            "0.005371, 0.006430, 0.009182, 0.01633, 0.03494, 0.08348, 0.2097", \
            "0.005326, 0.006380, 0.009121, 0.01625, 0.03483, 0.08334, 0.2096", \
            "0.005294, 0.006338, 0.009064, 0.01617, 0.03472, 0.08318, 0.2095");
        }
      }
    }
  }
  cell ("rebank_inv_2") {
    area : 5.005;
    cell_footprint : "rebank_inv";
    cell_leakage_power : 0.0004002;
    leakage_power () {
      value : 0.000005340;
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
      capacitance : 0.004763;
      rise_capacitance : 0.004762;
      fall_capacitance : 0.004764;
      max_transition : 1.500;
    }
    pin ("Y") {
      direction : "output";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.3200;
      max_transition : 3.064;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_fall ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.01499, 0.01842, 0.02710, 0.04945, 0.1078, 0.2599, 0.6578", \
            "0.02079, 0.02430, 0.03306, 0.05548, 0.1138, 0.2659, 0.6639", \
            "0.03192, 0.03713, 0.04698, 0.06945, 0.1277, 0.2799, 0.6779", \
            "0.04962, 0.05819, 0.07419, 0.1019, 0.1602, 0.3122, 0.7102", \
            "0.07758, 0.09184, 0.1182, 0.1629, 0.2352, 0.3870, 0.7848", \
            "0.1187, 0.1434, 0.1881, 0.2619, 0.3780, 0.5604, 0.9574", \
            "0.1689, 0.2137, 0.2939, 0.4198, 0.6106, 0.9021, 1.357");
        }
        cell_rise ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.03832, 0.05058, 0.08142, 0.1597, 0.3624, 0.8910, 2.273", \
            "0.04486, 0.05700, 0.08798, 0.1667, 0.3699, 0.8987, 2.281", \
            "0.06213, 0.07405, 0.1047, 0.1836, 0.3874, 0.9165, 2.299", \
            "0.1037, 0.1154, 0.1456, 0.2241, 0.4281, 0.9578, 2.341", \
            "0.1890, 0.2076, 0.2421, 0.3200, 0.5234, 1.054, 2.437", \
            "0.3549, 0.3869, 0.4459, 0.5433, 0.7459, 1.275, 2.659", \
            "0.6820, 0.7390, 0.8421, 1.008, 1.261, 1.790, 3.173");
        }
        fall_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.007916, 0.01213, 0.02321, 0.05212, 0.1278, 0.3256, 0.8432", \
            "0.008524, 0.01222, 0.02321, 0.05212, 0.1278, 0.3256, 0.8431", \
            "0.01337, 0.01658, 0.02506, 0.05213, 0.1278, 0.3257, 0.8434", \
            "0.02265, 0.02787, 0.03774, 0.05865, 0.1282, 0.3256, 0.8430", \
            "0.04076, 0.04823, 0.06313, 0.08960, 0.1453, 0.3257, 0.8432", \
            "0.07730, 0.08863, 0.1112, 0.1499, 0.2187, 0.3589, 0.8431", \
            "0.1543, 0.1717, 0.2049, 0.2618, 0.3617, 0.5274, 0.9056");
        }
        rise_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.02868, 0.04408, 0.08415, 0.1893, 0.4649, 1.184, 3.064", \
            "0.02868, 0.04402, 0.08414, 0.1893, 0.4648, 1.184, 3.064", \
            "0.02872, 0.04406, 0.08417, 0.1893, 0.4653, 1.184, 3.064", \
            "0.03269, 0.04547, 0.08410, 0.1894, 0.4653, 1.184, 3.064", \
            "0.05391, 0.06484, 0.09351, 0.1896, 0.4648, 1.184, 3.064", \
            "0.09683, 0.1134, 0.1450, 0.2160, 0.4657, 1.184, 3.064", \
            "0.1811, 0.2069, 0.2557, 0.3403, 0.5253, 1.184, 3.064");
        }
      }
      internal_power () {
        related_pin : "A";
        fall_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("-0.003259, -0.005232, -0.01056, -0.02466, -0.06130, -0.1580, -0.4110", \
            "-0.003579, -0.005493, -0.01076, -0.02481, -0.06050, -0.1572, -0.4102", \
            "-0.003693, -0.005569, -0.01074, -0.02472, -0.06142, -0.1581, -0.4111", \
            "-0.004021, -0.005916, -0.01105, -0.02492, -0.06174, -0.1584, -0.4113", \
            "-0.004192, -0.006147, -0.01133, -0.02516, -0.06194, -0.1585, -0.4114", \
            "-0.004380, -0.006361, -0.01161, -0.02549, -0.06214, -0.1586, -0.4114", \
            "-0.004495, -0.006497, -0.01179, -0.02575, -0.06245, -0.1588, -0.4116");
        }
        rise_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.01054, 0.01280, 0.01845, 0.03278, 0.06966, 0.1664, 0.4194", \
            "0.01090, 0.01313, 0.01880, 0.03321, 0.06971, 0.1665, 0.4196", \
            "0.01045, 0.01264, 0.01826, 0.03271, 0.07002, 0.1669, 0.4200", \
            "0.01033, 0.01249, 0.01804, 0.03243, 0.06973, 0.1668, 0.4199", \
            "0.01022, 0.01235, 0.01787, 0.03218, 0.06942, 0.1665, 0.4198", \
            "0.01014, 0.01226, 0.01776, 0.03202, 0.06917, 0.1662, 0.4195", \
            "0.01008, 0.01218, 0.01765, 0.03189, 0.06900, 0.1659, 0.4192");
        }
      }
    }
  }
  cell ("rebank_plat_1") {
    area : 12.51;
    cell_footprint : "rebank_plat";
    cell_leakage_power : 0.0008595;
    leakage_power () {
      value : 0.001202;
      when : "!D&!P&!Q";
    }
    leakage_power () {
      value : 0.0008637;
      when : "!D&!P&Q";
    }
    leakage_power () {
      value : 0.0008669;
      when : "D&!P&!Q";
    }
    leakage_power () {
      value : 0.0004662;
      when : "D&!P&Q";
    }
    leakage_power () {
      value : 0.001358;
      when : "!D&P&!Q";
    }
    leakage_power () {
      value : 0.0004000;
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
      capacitance : 0.001571;
      rise_capacitance : 0.001562;
      fall_capacitance : 0.001580;
      max_transition : 1.500;
      internal_power () {
        fall_power ("power_inputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          values("0.002272, 0.002216, 0.002335, 0.002376, 0.002369, 0.002373, 0.002380");
        }
        rise_power ("power_inputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          values("-0.001562, -0.001537, -0.001400, -0.001456, -0.001480, -0.001452, -0.001440");
        }
      }
      timing () {
        related_pin : "P";
        timing_type : hold_falling;
        fall_constraint ("constraint_3_3") {
          index_1("0.01000, 0.5000, 1.500");
          index_2("0.01000, 0.5000, 1.500");
          values("-0.07030, -0.3264, -0.7677", \
            "-0.2597, -0.5275, -0.9737", \
            "-0.4929, -0.8213, -1.466");
        }
        rise_constraint ("constraint_3_3") {
          index_1("0.01000, 0.5000, 1.500");
          index_2("0.01000, 0.5000, 1.500");
          values("-0.08181, -0.3654, -0.8481", \
            "-0.3476, -0.6245, -1.128", \
            "-0.8087, -1.069, -1.723");
        }
      }
      timing () {
        related_pin : "P";
        timing_type : setup_falling;
        fall_constraint ("constraint_3_3") {
          index_1("0.01000, 0.5000, 1.500");
          index_2("0.01000, 0.5000, 1.500");
          values("0.1681, 0.4231, 0.9484", \
            "0.3774, 0.6007, 1.116", \
            "1.024, 1.224, 1.656");
        }
        rise_constraint ("constraint_3_3") {
          index_1("0.01000, 0.5000, 1.500");
          index_2("0.01000, 0.5000, 1.500");
          values("0.1162, 0.3955, 0.9070", \
            "0.4360, 0.7001, 1.237", \
            "1.183, 1.402, 1.957");
        }
      }
    }
    pin ("P") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.001239;
      rise_capacitance : 0.001245;
      fall_capacitance : 0.001233;
      max_transition : 1.500;
      clock : "true";
      internal_power () {
        fall_power ("power_inputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          values("0.0002744, 0.0002800, 0.0002905, 0.0003203, 0.0003714, 0.0003808, 0.0003858");
        }
        rise_power ("power_inputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          values("0.0002124, 0.0004912, 0.0004514, 0.0004253, 0.0004185, 0.0004273, 0.0004310");
        }
      }
      timing () {
        related_pin : "P";
        timing_type : min_pulse_width;
        rise_constraint ("constraint_3") {
          index_1("0.01000, 0.5000, 1.500");
          values("0.1237, 0.8383, 2.505");
        }
      }
    }
    pin ("PB") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.001504;
      rise_capacitance : 0.001530;
      fall_capacitance : 0.001479;
      max_transition : 1.500;
      clock : "true";
    }
    pin ("Q") {
      direction : "output";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.1600;
      max_transition : 3.082;
      function : "IQ";
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_fall ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.2279, 0.2350, 0.2498, 0.2798, 0.3435, 0.4970, 0.8944", \
            "0.2323, 0.2393, 0.2542, 0.2841, 0.3479, 0.5013, 0.8988", \
            "0.2448, 0.2518, 0.2667, 0.2966, 0.3604, 0.5138, 0.9113", \
            "0.2794, 0.2863, 0.3012, 0.3312, 0.3950, 0.5484, 0.9460", \
            "0.3688, 0.3758, 0.3906, 0.4206, 0.4844, 0.6379, 1.036", \
            "0.5869, 0.5940, 0.6089, 0.6391, 0.7030, 0.8566, 1.254", \
            "1.045, 1.054, 1.073, 1.108, 1.176, 1.331, 1.729");
        }
        cell_rise ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.2020, 0.2143, 0.2457, 0.3252, 0.5298, 1.059, 2.442", \
            "0.2044, 0.2167, 0.2480, 0.3275, 0.5321, 1.062, 2.444", \
            "0.2160, 0.2284, 0.2596, 0.3392, 0.5436, 1.073, 2.456", \
            "0.2546, 0.2670, 0.2982, 0.3777, 0.5821, 1.112, 2.494", \
            "0.3529, 0.3652, 0.3964, 0.4757, 0.6799, 1.210, 2.593", \
            "0.5751, 0.5875, 0.6185, 0.6977, 0.9018, 1.432, 2.815", \
            "1.025, 1.038, 1.069, 1.148, 1.353, 1.883, 3.266");
        }
        fall_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.03100, 0.03568, 0.04664, 0.07360, 0.1435, 0.3357, 0.8521", \
            "0.03118, 0.03550, 0.04676, 0.07361, 0.1435, 0.3357, 0.8518", \
            "0.03112, 0.03558, 0.04668, 0.07358, 0.1435, 0.3357, 0.8521", \
            "0.03121, 0.03554, 0.04679, 0.07363, 0.1435, 0.3357, 0.8522", \
            "0.03111, 0.03561, 0.04666, 0.07363, 0.1435, 0.3357, 0.8522", \
            "0.03202, 0.03649, 0.04746, 0.07391, 0.1435, 0.3357, 0.8521", \
            "0.04614, 0.05067, 0.06183, 0.08638, 0.1516, 0.3382, 0.8521");
        }
        rise_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.04745, 0.06256, 0.1023, 0.2071, 0.4825, 1.201, 3.082", \
            "0.04767, 0.06232, 0.1022, 0.2068, 0.4823, 1.201, 3.082", \
            "0.04743, 0.06260, 0.1023, 0.2072, 0.4825, 1.201, 3.082", \
            "0.04768, 0.06232, 0.1023, 0.2067, 0.4818, 1.201, 3.082", \
            "0.04771, 0.06235, 0.1023, 0.2068, 0.4824, 1.201, 3.082", \
            "0.04823, 0.06284, 0.1023, 0.2069, 0.4824, 1.201, 3.082", \
            "0.05018, 0.06484, 0.1040, 0.2080, 0.4828, 1.201, 3.082");
        }
      }
      timing () {
        related_pin : "P";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_fall ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.2322, 0.2394, 0.2544, 0.2846, 0.3483, 0.5017, 0.8997", \
            "0.2389, 0.2461, 0.2612, 0.2913, 0.3550, 0.5085, 0.9065", \
            "0.2544, 0.2615, 0.2766, 0.3067, 0.3705, 0.5239, 0.9219", \
            "0.2879, 0.2951, 0.3102, 0.3403, 0.4039, 0.5574, 0.9554", \
            "0.3606, 0.3678, 0.3828, 0.4129, 0.4765, 0.6300, 1.028", \
            "0.4914, 0.4986, 0.5137, 0.5439, 0.6077, 0.7612, 1.159", \
            "0.7185, 0.7257, 0.7409, 0.7713, 0.8354, 0.9890, 1.387");
        }
        cell_rise ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.2093, 0.2218, 0.2531, 0.3326, 0.5371, 1.067, 2.449", \
            "0.2164, 0.2288, 0.2601, 0.3397, 0.5441, 1.074, 2.456", \
            "0.2336, 0.2460, 0.2773, 0.3568, 0.5612, 1.091, 2.473", \
            "0.2766, 0.2891, 0.3203, 0.3999, 0.6042, 1.134, 2.516", \
            "0.3762, 0.3886, 0.4199, 0.4994, 0.7037, 1.233, 2.616", \
            "0.5936, 0.6060, 0.6372, 0.7166, 0.9210, 1.451, 2.834", \
            "1.025, 1.037, 1.068, 1.148, 1.352, 1.882, 3.265");
        }
        fall_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.03165, 0.03621, 0.04717, 0.07393, 0.1436, 0.3357, 0.8520", \
            "0.03165, 0.03621, 0.04718, 0.07393, 0.1436, 0.3357, 0.8518", \
            "0.03162, 0.03615, 0.04721, 0.07390, 0.1436, 0.3357, 0.8519", \
            "0.03161, 0.03627, 0.04715, 0.07395, 0.1436, 0.3357, 0.8519", \
            "0.03163, 0.03619, 0.04727, 0.07395, 0.1437, 0.3357, 0.8518", \
            "0.03198, 0.03652, 0.04750, 0.07416, 0.1437, 0.3357, 0.8521", \
            "0.03269, 0.03718, 0.04819, 0.07467, 0.1441, 0.3360, 0.8523");
        }
        rise_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.04790, 0.06253, 0.1024, 0.2068, 0.4823, 1.201, 3.082", \
            "0.04783, 0.06272, 0.1025, 0.2072, 0.4826, 1.201, 3.082", \
            "0.04790, 0.06255, 0.1023, 0.2068, 0.4826, 1.201, 3.082", \
            "0.04783, 0.06273, 0.1024, 0.2072, 0.4823, 1.201, 3.082", \
            "0.04769, 0.06284, 0.1024, 0.2072, 0.4821, 1.201, 3.082", \
            "0.04799, 0.06295, 0.1025, 0.2072, 0.4818, 1.201, 3.082", \
            "0.04915, 0.06363, 0.1032, 0.2071, 0.4821, 1.201, 3.082");
        }
      }
      internal_power () {
        related_pin : "D";
        fall_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.01910, 0.01816, 0.01562, 0.008711, -0.009689, -0.05804, -0.1845", \
            "0.01909, 0.01816, 0.01562, 0.008710, -0.009675, -0.05802, -0.1845", \
            "0.01904, 0.01810, 0.01555, 0.008639, -0.009795, -0.05814, -0.1846", \
            "0.01896, 0.01802, 0.01546, 0.008525, -0.009908, -0.05825, -0.1847", \
            "0.01882, 0.01787, 0.01532, 0.008396, -0.01000, -0.05834, -0.1847", \
            "0.01861, 0.01765, 0.01508, 0.008187, -0.01017, -0.05848, -0.1848", \
            "0.01840, 0.01743, 0.01483, 0.007933, -0.01037, -0.05863, -0.1849");
        }
        rise_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.003851, 0.004947, 0.007788, 0.01506, 0.03354, 0.08201, 0.2083", \
            "0.003903, 0.005000, 0.007840, 0.01511, 0.03390, 0.08238, 0.2087", \
            "0.003857, 0.004957, 0.007791, 0.01506, 0.03375, 0.08223, 0.2085", \
            "0.003669, 0.004781, 0.007608, 0.01489, 0.03357, 0.08207, 0.2084", \
            "0.003468, 0.004570, 0.007411, 0.01468, 0.03336, 0.08187, 0.2082", \
            "0.003302, 0.004391, 0.007198, 0.01443, 0.03312, 0.08165, 0.2080", \
            "0.003108, 0.004187, 0.006975, 0.01418, 0.03285, 0.08141, 0.2079");
        }
      }
      internal_power () {
        related_pin : "P";
        fall_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.01746, 0.01652, 0.01398, 0.007068, -0.01130, -0.05965, -0.1861", \
            "0.01756, 0.01661, 0.01408, 0.007164, -0.01126, -0.05961, -0.1861", \
            "0.01756, 0.01662, 0.01407, 0.007162, -0.01133, -0.05968, -0.1862", \
            "0.01743, 0.01650, 0.01395, 0.007035, -0.01140, -0.05975, -0.1862", \
            "0.01732, 0.01637, 0.01382, 0.006902, -0.01150, -0.05985, -0.1863", \
            "0.01714, 0.01619, 0.01364, 0.006726, -0.01168, -0.06002, -0.1865", \
            "0.01696, 0.01601, 0.01345, 0.006542, -0.01184, -0.06017, -0.1867");
        }
        rise_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.006641, 0.007744, 0.01058, 0.01785, 0.03655, 0.08502, 0.2113", \
            "0.006499, 0.007601, 0.01043, 0.01771, 0.03641, 0.08488, 0.2112", \
            "0.006470, 0.007573, 0.01041, 0.01768, 0.03638, 0.08486, 0.2111", \
            "0.006365, 0.007467, 0.01030, 0.01757, 0.03627, 0.08475, 0.2110", \
            "0.006219, 0.007322, 0.01015, 0.01742, 0.03610, 0.08459, 0.2109", \
            "0.006046, 0.007141, 0.009961, 0.01721, 0.03591, 0.08442, 0.2107", \
            "0.005865, 0.006951, 0.009754, 0.01699, 0.03568, 0.08423, 0.2106");
        }
      }
    }
  }
}
