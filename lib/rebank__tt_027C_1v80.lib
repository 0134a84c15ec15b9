/* rebank__tt_027C_1v80: Rebank cells characterized with ngspice on Magic-extracted netlists (C parasitics).
   Models: sky130A libs.tech/combined/sky130.lib.spice (mc_mm_switch=0), section tt, 27 C, 1.80 V.
   Written by flow/liberty.py from flow/char.py results; do not edit: make lib regenerates it. */
library ("rebank__tt_027C_1v80") {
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
  default_operating_conditions : "tt_027C_1v80";
  operating_conditions ("tt_027C_1v80") {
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
    cell_leakage_power : 0.005396;
    leakage_power () {
      value : 0.003654;
      when : "!CLK";
    }
    leakage_power () {
      value : 0.007137;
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
      rise_capacitance : 0.01446;
      fall_capacitance : 0.01836;
      max_transition : 1.500;
      clock : "true";
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        fall_constraint ("constraint_3") {
          index_1("0.01000, 0.5000, 1.500");
          values("0.7876, 1.204, 2.505");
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
      max_transition : 0.1536;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_fall ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.00003125, 0.00008173, 0.0002137, 0.0005590, 0.001462, 0.003824, 0.01000");
          values("0.8071, 0.8077, 0.8092, 0.8129, 0.8222, 0.8426, 0.8854", \
            "0.8064, 0.8070, 0.8085, 0.8123, 0.8217, 0.8421, 0.8848", \
            "0.8105, 0.8111, 0.8126, 0.8164, 0.8257, 0.8460, 0.8887", \
            "0.8309, 0.8315, 0.8330, 0.8368, 0.8460, 0.8664, 0.9090", \
            "0.9029, 0.9035, 0.9050, 0.9087, 0.9178, 0.9382, 0.9809", \
            "1.099, 1.100, 1.101, 1.105, 1.114, 1.135, 1.178", \
            "1.580, 1.581, 1.582, 1.586, 1.596, 1.616, 1.659");
        }
        cell_rise ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.00003125, 0.00008173, 0.0002137, 0.0005590, 0.001462, 0.003824, 0.01000");
          values("0.1820, 0.1824, 0.1834, 0.1863, 0.1934, 0.2118, 0.2586", \
            "0.1875, 0.1879, 0.1889, 0.1917, 0.1989, 0.2173, 0.2640", \
            "0.2001, 0.2005, 0.2016, 0.2043, 0.2116, 0.2300, 0.2768", \
            "0.2298, 0.2302, 0.2312, 0.2341, 0.2413, 0.2596, 0.3064", \
            "0.2978, 0.2982, 0.2993, 0.3020, 0.3093, 0.3277, 0.3745", \
            "0.4157, 0.4161, 0.4172, 0.4200, 0.4271, 0.4454, 0.4921", \
            "0.5927, 0.5932, 0.5943, 0.5972, 0.6044, 0.6227, 0.6694");
        }
        fall_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.00003125, 0.00008173, 0.0002137, 0.0005590, 0.001462, 0.003824, 0.01000");
          values("0.05838, 0.05875, 0.05967, 0.06241, 0.06859, 0.08377, 0.1227", \
            "0.05863, 0.05900, 0.05991, 0.06263, 0.06860, 0.08377, 0.1227", \
            "0.05873, 0.05909, 0.06000, 0.06269, 0.06856, 0.08375, 0.1226", \
            "0.05869, 0.05904, 0.05991, 0.06251, 0.06860, 0.08380, 0.1226", \
            "0.05870, 0.05905, 0.05993, 0.06255, 0.06842, 0.08381, 0.1224", \
            "0.05902, 0.05939, 0.06029, 0.06297, 0.06878, 0.08414, 0.1224", \
            "0.06064, 0.06095, 0.06193, 0.06424, 0.07091, 0.08618, 0.1244");
        }
        rise_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.00003125, 0.00008173, 0.0002137, 0.0005590, 0.001462, 0.003824, 0.01000");
          values("0.03759, 0.03820, 0.03961, 0.04337, 0.05344, 0.08009, 0.1463", \
            "0.03759, 0.03817, 0.03954, 0.04337, 0.05349, 0.08010, 0.1463", \
            "0.03761, 0.03812, 0.03968, 0.04346, 0.05345, 0.08011, 0.1463", \
            "0.03764, 0.03821, 0.03957, 0.04343, 0.05349, 0.08011, 0.1463", \
            "0.04000, 0.04052, 0.04176, 0.04534, 0.05485, 0.08065, 0.1463", \
            "0.04813, 0.04858, 0.04977, 0.05257, 0.06084, 0.08403, 0.1469", \
            "0.06911, 0.06963, 0.07081, 0.07360, 0.07968, 0.09849, 0.1536");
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
          values("0.06245, 0.06247, 0.06251, 0.06244, 0.06256, 0.06269, 0.06247", \
            "0.06226, 0.06226, 0.06223, 0.06227, 0.06225, 0.06227, 0.06228", \
            "0.06178, 0.06177, 0.06176, 0.06178, 0.06177, 0.06177, 0.06183", \
            "0.06066, 0.06063, 0.06063, 0.06068, 0.06063, 0.06069, 0.06069", \
            "0.05917, 0.05917, 0.05918, 0.05919, 0.05924, 0.05935, 0.05934", \
            "0.05748, 0.05749, 0.05750, 0.05749, 0.05757, 0.05766, 0.05790", \
            "0.05645, 0.05645, 0.05645, 0.05646, 0.05648, 0.05660, 0.05685");
        }
      }
    }
    pin ("PB") {
      direction : "output";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.005000;
      max_transition : 0.1099;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_fall ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.00001563, 0.00004086, 0.0001069, 0.0002795, 0.0007310, 0.001912, 0.005000");
          values("0.2157, 0.2159, 0.2165, 0.2179, 0.2215, 0.2296, 0.2478", \
            "0.2212, 0.2214, 0.2220, 0.2234, 0.2269, 0.2351, 0.2533", \
            "0.2339, 0.2341, 0.2347, 0.2361, 0.2397, 0.2478, 0.2660", \
            "0.2635, 0.2637, 0.2643, 0.2658, 0.2693, 0.2774, 0.2956", \
            "0.3315, 0.3317, 0.3323, 0.3337, 0.3374, 0.3455, 0.3637", \
            "0.4494, 0.4496, 0.4502, 0.4516, 0.4551, 0.4632, 0.4814", \
            "0.6266, 0.6268, 0.6274, 0.6288, 0.6324, 0.6406, 0.6588");
        }
        cell_rise ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.00001563, 0.00004086, 0.0001069, 0.0002795, 0.0007310, 0.001912, 0.005000");
          values("0.8648, 0.8651, 0.8660, 0.8683, 0.8742, 0.8888, 0.9255", \
            "0.8641, 0.8644, 0.8653, 0.8677, 0.8737, 0.8883, 0.9249", \
            "0.8682, 0.8685, 0.8694, 0.8717, 0.8777, 0.8922, 0.9289", \
            "0.8885, 0.8889, 0.8898, 0.8921, 0.8980, 0.9126, 0.9493", \
            "0.9605, 0.9609, 0.9618, 0.9641, 0.9698, 0.9844, 1.021", \
            "1.157, 1.157, 1.158, 1.161, 1.166, 1.181, 1.218", \
            "1.638, 1.638, 1.639, 1.642, 1.648, 1.662, 1.699");
        }
        fall_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.00001563, 0.00004086, 0.0001069, 0.0002795, 0.0007310, 0.001912, 0.005000");
          values("0.01818, 0.01830, 0.01862, 0.01983, 0.02287, 0.03042, 0.05022", \
            "0.01801, 0.01821, 0.01868, 0.01973, 0.02282, 0.03038, 0.05019", \
            "0.01800, 0.01820, 0.01868, 0.01970, 0.02285, 0.03042, 0.05016", \
            "0.01806, 0.01824, 0.01867, 0.01973, 0.02282, 0.03040, 0.05018", \
            "0.01828, 0.01840, 0.01878, 0.01994, 0.02294, 0.03054, 0.05017", \
            "0.01879, 0.01895, 0.01938, 0.02047, 0.02348, 0.03099, 0.05048", \
            "0.02133, 0.02148, 0.02184, 0.02301, 0.02577, 0.03314, 0.05207");
        }
        rise_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.00001563, 0.00004086, 0.0001069, 0.0002795, 0.0007310, 0.001912, 0.005000");
          values("0.03284, 0.03318, 0.03398, 0.03588, 0.04241, 0.06063, 0.1099", \
            "0.03284, 0.03319, 0.03403, 0.03593, 0.04246, 0.06066, 0.1099", \
            "0.03286, 0.03321, 0.03404, 0.03592, 0.04246, 0.06063, 0.1099", \
            "0.03286, 0.03320, 0.03401, 0.03588, 0.04253, 0.06071, 0.1098", \
            "0.03285, 0.03319, 0.03399, 0.03589, 0.04279, 0.06078, 0.1099", \
            "0.03287, 0.03323, 0.03407, 0.03595, 0.04280, 0.06080, 0.1098", \
            "0.03288, 0.03328, 0.03426, 0.03653, 0.04291, 0.06085, 0.1099");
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
    cell_leakage_power : 0.001477;
    leakage_power () {
      value : 0.0002398;
      when : "!A";
    }
    leakage_power () {
      value : 0.002714;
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
      capacitance : 0.002416;
      rise_capacitance : 0.002420;
      fall_capacitance : 0.002412;
      max_transition : 1.500;
    }
    pin ("Y") {
      direction : "output";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.1600;
      max_transition : 1.694;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_fall ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.01341, 0.01619, 0.02323, 0.04119, 0.08785, 0.2095, 0.5278", \
            "0.01788, 0.02085, 0.02797, 0.04603, 0.09276, 0.2144, 0.5301", \
            "0.02410, 0.02899, 0.03866, 0.05730, 0.1040, 0.2258, 0.5415", \
            "0.03110, 0.03865, 0.05408, 0.08150, 0.1306, 0.2522, 0.5681", \
            "0.03480, 0.04700, 0.07148, 0.1149, 0.1870, 0.3133, 0.6293", \
            "0.02464, 0.04444, 0.08314, 0.1522, 0.2658, 0.4477, 0.7712", \
            "-0.02632, 0.004055, 0.06520, 0.1747, 0.3552, 0.6420, 1.091");
        }
        cell_rise ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.02416, 0.03062, 0.04693, 0.08817, 0.1949, 0.4723, 1.198", \
            "0.02949, 0.03582, 0.05211, 0.09364, 0.2008, 0.4781, 1.203", \
            "0.04301, 0.04931, 0.06529, 0.1067, 0.2140, 0.4919, 1.217", \
            "0.06652, 0.07677, 0.09701, 0.1384, 0.2455, 0.5236, 1.249", \
            "0.1048, 0.1214, 0.1539, 0.2112, 0.3195, 0.5975, 1.324", \
            "0.1691, 0.1950, 0.2469, 0.3387, 0.4888, 0.7694, 1.495", \
            "0.2861, 0.3243, 0.4028, 0.5477, 0.7878, 1.165, 1.892");
        }
        fall_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.007876, 0.01121, 0.02014, 0.04358, 0.1048, 0.2651, 0.6843", \
            "0.009307, 0.01209, 0.02028, 0.04361, 0.1048, 0.2651, 0.6842", \
            "0.01538, 0.01843, 0.02497, 0.04465, 0.1048, 0.2650, 0.6844", \
            "0.02600, 0.03051, 0.03991, 0.05771, 0.1080, 0.2651, 0.6844", \
            "0.04508, 0.05195, 0.06649, 0.09249, 0.1395, 0.2708, 0.6844", \
            "0.07914, 0.09017, 0.1129, 0.1529, 0.2224, 0.3386, 0.6935", \
            "0.1416, 0.1603, 0.1959, 0.2592, 0.3640, 0.5340, 0.8354");
        }
        rise_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.01947, 0.02784, 0.05007, 0.1077, 0.2597, 0.6551, 1.689", \
            "0.01963, 0.02791, 0.05001, 0.1079, 0.2597, 0.6546, 1.688", \
            "0.02325, 0.03006, 0.05016, 0.1079, 0.2598, 0.6551, 1.689", \
            "0.03739, 0.04417, 0.05934, 0.1094, 0.2596, 0.6548, 1.689", \
            "0.06162, 0.07176, 0.09282, 0.1330, 0.2633, 0.6551, 1.689", \
            "0.1014, 0.1181, 0.1516, 0.2083, 0.3168, 0.6602, 1.689", \
            "0.1667, 0.1924, 0.2464, 0.3412, 0.4921, 0.7728, 1.694");
        }
      }
      internal_power () {
        related_pin : "A";
        fall_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("-0.001465, -0.002682, -0.006003, -0.01489, -0.03822, -0.09942, -0.2595", \
            "-0.001569, -0.002738, -0.005993, -0.01481, -0.03835, -0.09953, -0.2594", \
            "-0.001822, -0.003006, -0.006240, -0.01497, -0.03825, -0.09939, -0.2592", \
            "-0.002120, -0.003362, -0.006637, -0.01535, -0.03856, -0.09965, -0.2593", \
            "-0.002004, -0.003310, -0.006694, -0.01551, -0.03867, -0.09967, -0.2592", \
            "-0.001473, -0.002864, -0.006400, -0.01543, -0.03876, -0.09979, -0.2591", \
            "0.0002821, -0.001254, -0.005064, -0.01449, -0.03829, -0.09966, -0.2589");
        }
        rise_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.007316, 0.008745, 0.01235, 0.02145, 0.04576, 0.1070, 0.2655", \
            "0.006977, 0.008383, 0.01199, 0.02117, 0.04525, 0.1065, 0.2650", \
            "0.007030, 0.008400, 0.01197, 0.02114, 0.04485, 0.1062, 0.2648", \
            "0.007113, 0.008444, 0.01193, 0.02101, 0.04461, 0.1060, 0.2648", \
            "0.007256, 0.008548, 0.01196, 0.02093, 0.04445, 0.1059, 0.2648", \
            "0.007851, 0.009083, 0.01238, 0.02119, 0.04449, 0.1057, 0.2649", \
            "0.009578, 0.01068, 0.01377, 0.02229, 0.04520, 0.1061, 0.2653");
        }
      }
    }
  }
  cell ("rebank_inv_2") {
    area : 5.005;
    cell_footprint : "rebank_inv";
    cell_leakage_power : 0.002951;
    leakage_power () {
      value : 0.0004777;
      when : "!A";
    }
    leakage_power () {
      value : 0.005425;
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
      capacitance : 0.005136;
      rise_capacitance : 0.005164;
      fall_capacitance : 0.005108;
      max_transition : 1.500;
    }
    pin ("Y") {
      direction : "output";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.3200;
      max_transition : 1.691;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_fall ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.01220, 0.01507, 0.02216, 0.04015, 0.08681, 0.2085, 0.5268", \
            "0.01640, 0.01972, 0.02689, 0.04498, 0.09171, 0.2134, 0.5317", \
            "0.02178, 0.02714, 0.03737, 0.05627, 0.1030, 0.2247, 0.5431", \
            "0.02728, 0.03571, 0.05194, 0.08016, 0.1295, 0.2512, 0.5695", \
            "0.02857, 0.04210, 0.06805, 0.1128, 0.1856, 0.3123, 0.6303", \
            "0.01484, 0.03632, 0.07754, 0.1487, 0.2635, 0.4464, 0.7716", \
            "-0.04143, -0.008449, 0.05635, 0.1690, 0.3517, 0.6400, 1.091");
        }
        cell_rise ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.02140, 0.02801, 0.04448, 0.08583, 0.1928, 0.4699, 1.195", \
            "0.02677, 0.03320, 0.04963, 0.09125, 0.1985, 0.4758, 1.201", \
            "0.03994, 0.04683, 0.06283, 0.1043, 0.2116, 0.4895, 1.215", \
            "0.06165, 0.07283, 0.09427, 0.1360, 0.2431, 0.5213, 1.247", \
            "0.09700, 0.1151, 0.1494, 0.2084, 0.3173, 0.5951, 1.321", \
            "0.1572, 0.1850, 0.2397, 0.3341, 0.4861, 0.7671, 1.493", \
            "0.2681, 0.3090, 0.3915, 0.5404, 0.7832, 1.162, 1.890");
        }
        fall_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.006321, 0.009733, 0.01868, 0.04208, 0.1033, 0.2636, 0.6827", \
            "0.008198, 0.01080, 0.01882, 0.04210, 0.1034, 0.2637, 0.6828", \
            "0.01371, 0.01707, 0.02386, 0.04325, 0.1034, 0.2636, 0.6827", \
            "0.02348, 0.02855, 0.03859, 0.05665, 0.1067, 0.2636, 0.6827", \
            "0.04121, 0.04918, 0.06421, 0.09102, 0.1384, 0.2696, 0.6827", \
            "0.07309, 0.08565, 0.1100, 0.1508, 0.2203, 0.3380, 0.6916", \
            "0.1330, 0.1523, 0.1912, 0.2553, 0.3619, 0.5327, 0.8334");
        }
        rise_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.01577, 0.02425, 0.04638, 0.1041, 0.2558, 0.6512, 1.685", \
            "0.01583, 0.02417, 0.04632, 0.1043, 0.2553, 0.6514, 1.685", \
            "0.02068, 0.02689, 0.04668, 0.1043, 0.2561, 0.6512, 1.685", \
            "0.03367, 0.04117, 0.05636, 0.1058, 0.2560, 0.6513, 1.685", \
            "0.05574, 0.06730, 0.08891, 0.1302, 0.2593, 0.6514, 1.685", \
            "0.09160, 0.1107, 0.1459, 0.2053, 0.3141, 0.6568, 1.685", \
            "0.1520, 0.1811, 0.2378, 0.3356, 0.4887, 0.7696, 1.691");
        }
      }
      internal_power () {
        related_pin : "A";
        fall_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("-0.004975, -0.007340, -0.01392, -0.03165, -0.07823, -0.2006, -0.5208", \
            "-0.004895, -0.007234, -0.01367, -0.03126, -0.07844, -0.2008, -0.5210", \
            "-0.006103, -0.008502, -0.01489, -0.03231, -0.07849, -0.2008, -0.5209", \
            "-0.006092, -0.008583, -0.01511, -0.03249, -0.07866, -0.2008, -0.5209", \
            "-0.005806, -0.008429, -0.01520, -0.03280, -0.07909, -0.2011, -0.5210", \
            "-0.004569, -0.007394, -0.01451, -0.03258, -0.07926, -0.2013, -0.5212", \
            "-0.0009335, -0.004078, -0.01178, -0.03069, -0.07830, -0.2011, -0.5211");
        }
        rise_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.01423, 0.01722, 0.02452, 0.04275, 0.08974, 0.2122, 0.5325", \
            "0.01424, 0.01713, 0.02440, 0.04280, 0.08947, 0.2120, 0.5323", \
            "0.01373, 0.01648, 0.02362, 0.04201, 0.08932, 0.2120, 0.5324", \
            "0.01362, 0.01627, 0.02324, 0.04145, 0.08879, 0.2117, 0.5322", \
            "0.01403, 0.01661, 0.02342, 0.04137, 0.08839, 0.2112, 0.5320", \
            "0.01528, 0.01771, 0.02429, 0.04190, 0.08849, 0.2110, 0.5316", \
            "0.01884, 0.02098, 0.02711, 0.04411, 0.08995, 0.2117, 0.5316");
        }
      }
    }
  }
  cell ("rebank_plat_1") {
    area : 12.51;
    cell_footprint : "rebank_plat";
    cell_leakage_power : 0.005588;
    leakage_power () {
      value : 0.008523;
      when : "!D&!P&!Q";
    }
    leakage_power () {
      value : 0.005933;
      when : "!D&!P&Q";
    }
    leakage_power () {
      value : 0.005918;
      when : "D&!P&!Q";
    }
    leakage_power () {
      value : 0.003156;
      when : "D&!P&Q";
    }
    leakage_power () {
      value : 0.007045;
      when : "!D&P&!Q";
    }
    leakage_power () {
      value : 0.002953;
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
      capacitance : 0.001501;
      rise_capacitance : 0.001500;
      fall_capacitance : 0.001503;
      max_transition : 1.500;
      internal_power () {
        fall_power ("power_inputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          values("0.002904, 0.003040, 0.002889, 0.002871, 0.002902, 0.002912, 0.002931");
        }
        rise_power ("power_inputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          values("-0.001909, -0.001780, -0.001645, -0.001732, -0.001720, -0.001731, -0.001713");
        }
      }
      timing () {
        related_pin : "P";
        timing_type : hold_falling;
        fall_constraint ("constraint_3_3") {
          index_1("0.01000, 0.5000, 1.500");
          index_2("0.01000, 0.5000, 1.500");
          values("-0.04340, -0.2059, -0.4244", \
            "-0.1382, -0.4079, -0.6426", \
            "-0.1738, -0.4823, -1.103");
        }
        rise_constraint ("constraint_3_3") {
          index_1("0.01000, 0.5000, 1.500");
          index_2("0.01000, 0.5000, 1.500");
          values("-0.04980, -0.1822, -0.2490", \
            "-0.2049, -0.4410, -0.5439", \
            "-0.3968, -0.6566, -1.185");
        }
      }
      timing () {
        related_pin : "P";
        timing_type : setup_falling;
        fall_constraint ("constraint_3_3") {
          index_1("0.01000, 0.5000, 1.500");
          index_2("0.01000, 0.5000, 1.500");
          values("0.08024, 0.2598, 0.4820", \
            "0.3319, 0.4939, 0.7329", \
            "0.8081, 1.166, 1.382");
        }
        rise_constraint ("constraint_3_3") {
          index_1("0.01000, 0.5000, 1.500");
          index_2("0.01000, 0.5000, 1.500");
          values("0.06531, 0.2184, 0.3111", \
            "0.3673, 0.5415, 0.6568", \
            "0.9045, 1.279, 1.436");
        }
      }
    }
    pin ("P") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.001265;
      rise_capacitance : 0.001268;
      fall_capacitance : 0.001263;
      max_transition : 1.500;
      clock : "true";
      internal_power () {
        fall_power ("power_inputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          values("0.0006812, 0.0006542, 0.0007077, 0.0007784, 0.0007740, 0.0007387, 0.0006895");
        }
        rise_power ("power_inputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          values("0.0002944, 0.0003962, 0.0004612, 0.0004600, 0.0004641, 0.0004605, 0.0004661");
        }
      }
      timing () {
        related_pin : "P";
        timing_type : min_pulse_width;
        rise_constraint ("constraint_3") {
          index_1("0.01000, 0.5000, 1.500");
          values("0.07050, 0.8383, 2.505");
        }
      }
    }
    pin ("PB") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.001520;
      rise_capacitance : 0.001563;
      fall_capacitance : 0.001477;
      max_transition : 1.500;
      clock : "true";
    }
    pin ("Q") {
      direction : "output";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.1600;
      max_transition : 1.695;
      function : "IQ";
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_fall ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.1283, 0.1335, 0.1447, 0.1677, 0.2178, 0.3402, 0.6570", \
            "0.1315, 0.1367, 0.1479, 0.1709, 0.2210, 0.3434, 0.6603", \
            "0.1418, 0.1470, 0.1582, 0.1812, 0.2313, 0.3537, 0.6707", \
            "0.1711, 0.1763, 0.1875, 0.2104, 0.2606, 0.3831, 0.7002", \
            "0.2424, 0.2477, 0.2593, 0.2827, 0.3331, 0.4556, 0.7732", \
            "0.3660, 0.3730, 0.3875, 0.4147, 0.4684, 0.5926, 0.9105", \
            "0.5622, 0.5718, 0.5912, 0.6264, 0.6879, 0.8149, 1.134");
        }
        cell_rise ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.1148, 0.1216, 0.1385, 0.1807, 0.2882, 0.5661, 1.292", \
            "0.1173, 0.1241, 0.1410, 0.1831, 0.2908, 0.5686, 1.294", \
            "0.1277, 0.1345, 0.1513, 0.1935, 0.3011, 0.5790, 1.305", \
            "0.1572, 0.1640, 0.1808, 0.2228, 0.3303, 0.6085, 1.334", \
            "0.2171, 0.2241, 0.2409, 0.2829, 0.3906, 0.6689, 1.395", \
            "0.3046, 0.3128, 0.3308, 0.3729, 0.4805, 0.7589, 1.485", \
            "0.3871, 0.4005, 0.4276, 0.4764, 0.5837, 0.8617, 1.588");
        }
        fall_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.02154, 0.02508, 0.03399, 0.05580, 0.1132, 0.2700, 0.6886", \
            "0.02155, 0.02506, 0.03399, 0.05580, 0.1131, 0.2702, 0.6888", \
            "0.02139, 0.02501, 0.03397, 0.05580, 0.1132, 0.2702, 0.6887", \
            "0.02147, 0.02504, 0.03402, 0.05580, 0.1132, 0.2702, 0.6887", \
            "0.02387, 0.02726, 0.03569, 0.05687, 0.1135, 0.2701, 0.6886", \
            "0.03370, 0.03749, 0.04617, 0.06583, 0.1197, 0.2725, 0.6888", \
            "0.04996, 0.05485, 0.06525, 0.08599, 0.1346, 0.2783, 0.6918");
        }
        rise_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.02751, 0.03528, 0.05657, 0.1137, 0.2647, 0.6602, 1.694", \
            "0.02723, 0.03516, 0.05651, 0.1136, 0.2650, 0.6605, 1.694", \
            "0.02757, 0.03538, 0.05662, 0.1138, 0.2654, 0.6606, 1.694", \
            "0.02761, 0.03541, 0.05663, 0.1136, 0.2654, 0.6606, 1.694", \
            "0.03018, 0.03743, 0.05804, 0.1144, 0.2654, 0.6604, 1.694", \
            "0.03955, 0.04598, 0.06357, 0.1163, 0.2664, 0.6604, 1.694", \
            "0.07150, 0.07784, 0.09242, 0.1324, 0.2696, 0.6619, 1.695");
        }
      }
      timing () {
        related_pin : "P";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_fall ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.1318, 0.1371, 0.1484, 0.1714, 0.2215, 0.3439, 0.6621", \
            "0.1374, 0.1427, 0.1540, 0.1771, 0.2272, 0.3496, 0.6678", \
            "0.1503, 0.1556, 0.1669, 0.1900, 0.2401, 0.3625, 0.6807", \
            "0.1757, 0.1810, 0.1923, 0.2153, 0.2653, 0.3878, 0.7061", \
            "0.2145, 0.2198, 0.2311, 0.2542, 0.3043, 0.4267, 0.7451", \
            "0.2627, 0.2680, 0.2795, 0.3028, 0.3531, 0.4757, 0.7941", \
            "0.3053, 0.3110, 0.3230, 0.3468, 0.3976, 0.5204, 0.8388");
        }
        cell_rise ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.1198, 0.1266, 0.1436, 0.1858, 0.2936, 0.5713, 1.297", \
            "0.1256, 0.1325, 0.1494, 0.1917, 0.2992, 0.5771, 1.303", \
            "0.1407, 0.1476, 0.1645, 0.2067, 0.3144, 0.5922, 1.318", \
            "0.1756, 0.1825, 0.1994, 0.2416, 0.3490, 0.6271, 1.353", \
            "0.2408, 0.2478, 0.2646, 0.3067, 0.4144, 0.6922, 1.418", \
            "0.3477, 0.3546, 0.3716, 0.4136, 0.5214, 0.7995, 1.525", \
            "0.5187, 0.5261, 0.5433, 0.5856, 0.6932, 0.9717, 1.698");
        }
        fall_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.02186, 0.02544, 0.03426, 0.05592, 0.1132, 0.2702, 0.6887", \
            "0.02187, 0.02544, 0.03425, 0.05595, 0.1132, 0.2702, 0.6884", \
            "0.02185, 0.02545, 0.03423, 0.05592, 0.1132, 0.2702, 0.6886", \
            "0.02186, 0.02546, 0.03428, 0.05594, 0.1132, 0.2702, 0.6888", \
            "0.02214, 0.02571, 0.03451, 0.05610, 0.1133, 0.2702, 0.6887", \
            "0.02278, 0.02636, 0.03508, 0.05652, 0.1135, 0.2703, 0.6885", \
            "0.02518, 0.02867, 0.03704, 0.05805, 0.1144, 0.2703, 0.6888");
        }
        rise_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.02760, 0.03542, 0.05674, 0.1138, 0.2654, 0.6606, 1.694", \
            "0.02762, 0.03542, 0.05671, 0.1138, 0.2651, 0.6605, 1.694", \
            "0.02761, 0.03542, 0.05672, 0.1138, 0.2652, 0.6606, 1.694", \
            "0.02759, 0.03542, 0.05672, 0.1137, 0.2650, 0.6605, 1.694", \
            "0.02796, 0.03585, 0.05703, 0.1140, 0.2651, 0.6601, 1.694", \
            "0.02908, 0.03672, 0.05758, 0.1142, 0.2651, 0.6600, 1.694", \
            "0.03249, 0.03984, 0.05956, 0.1152, 0.2656, 0.6605, 1.694");
        }
      }
      internal_power () {
        related_pin : "D";
        fall_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.02448, 0.02331, 0.02017, 0.01150, -0.01171, -0.07285, -0.2327", \
            "0.02439, 0.02324, 0.02009, 0.01142, -0.01175, -0.07288, -0.2327", \
            "0.02425, 0.02303, 0.01985, 0.01122, -0.01190, -0.07303, -0.2328", \
            "0.02409, 0.02288, 0.01969, 0.01104, -0.01218, -0.07330, -0.2330", \
            "0.02389, 0.02268, 0.01945, 0.01078, -0.01237, -0.07344, -0.2330", \
            "0.02394, 0.02269, 0.01941, 0.01072, -0.01239, -0.07338, -0.2329", \
            "0.02482, 0.02353, 0.02017, 0.01140, -0.01172, -0.07266, -0.2323");
        }
        rise_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.005048, 0.006485, 0.01018, 0.01943, 0.04318, 0.1045, 0.2636", \
            "0.005261, 0.006702, 0.01020, 0.01950, 0.04279, 0.1041, 0.2633", \
            "0.004649, 0.006063, 0.009694, 0.01895, 0.04263, 0.1040, 0.2631", \
            "0.004437, 0.005812, 0.009347, 0.01860, 0.04229, 0.1037, 0.2629", \
            "0.004331, 0.005703, 0.009254, 0.01842, 0.04212, 0.1036, 0.2630", \
            "0.004982, 0.006318, 0.009807, 0.01890, 0.04252, 0.1040, 0.2638", \
            "0.007298, 0.008594, 0.01200, 0.02098, 0.04449, 0.1059, 0.2661");
        }
      }
      internal_power () {
        related_pin : "P";
        fall_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.02237, 0.02118, 0.01799, 0.009340, -0.01387, -0.07500, -0.2350", \
            "0.02234, 0.02117, 0.01800, 0.009336, -0.01391, -0.07505, -0.2351", \
            "0.02224, 0.02104, 0.01782, 0.009194, -0.01395, -0.07508, -0.2351", \
            "0.02212, 0.02094, 0.01774, 0.009078, -0.01414, -0.07527, -0.2353", \
            "0.02194, 0.02075, 0.01756, 0.008897, -0.01430, -0.07542, -0.2355", \
            "0.02187, 0.02067, 0.01746, 0.008797, -0.01437, -0.07546, -0.2355", \
            "0.02228, 0.02106, 0.01783, 0.009155, -0.01398, -0.07503, -0.2351");
        }
        rise_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.008293, 0.009705, 0.01334, 0.02261, 0.04647, 0.1078, 0.2669", \
            "0.008233, 0.009642, 0.01328, 0.02255, 0.04626, 0.1076, 0.2667", \
            "0.007995, 0.009403, 0.01304, 0.02230, 0.04610, 0.1074, 0.2666", \
            "0.007858, 0.009270, 0.01290, 0.02216, 0.04586, 0.1072, 0.2664", \
            "0.007624, 0.009027, 0.01264, 0.02188, 0.04557, 0.1070, 0.2663", \
            "0.007451, 0.008836, 0.01242, 0.02163, 0.04534, 0.1068, 0.2663", \
            "0.007360, 0.008727, 0.01228, 0.02146, 0.04517, 0.1066, 0.2666");
        }
      }
    }
  }
}
