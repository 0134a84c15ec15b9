/* rebank__sf_027C_1v80: Rebank cells characterized with ngspice on Magic-extracted netlists (C parasitics).
   Models: sky130A libs.tech/combined/sky130.lib.spice (mc_mm_switch=0), section sf, 27 C, 1.80 V.
   Written by flow/liberty.py from flow/char.py results; do not edit: make lib regenerates it. */
library ("rebank__sf_027C_1v80") {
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
  default_operating_conditions : "sf_027C_1v80";
  operating_conditions ("sf_027C_1v80") {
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
    cell_leakage_power : 0.01066;
    leakage_power () {
      value : 0.01000;
      when : "!CLK";
    }
    leakage_power () {
      value : 0.01132;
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
      capacitance : 0.01643;
      rise_capacitance : 0.01462;
      fall_capacitance : 0.01824;
      max_transition : 1.500;
      clock : "true";
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        fall_constraint ("constraint_3") {
          index_1("0.01000, 0.5000, 1.500");
          values("0.8030, 1.239, 4.976");
        }
        rise_constraint ("constraint_3") {
          index_1("0.01000, 0.5000, 1.500");
          values("0.5203, 0.8383, 2.505");
        }
      }
    }
    pin ("P") {
      direction : "output";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.01000;
      max_transition : 0.1747;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_fall ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.00003125, 0.00008173, 0.0002137, 0.0005590, 0.001462, 0.003824, 0.01000");
          values("0.8252, 0.8258, 0.8274, 0.8313, 0.8408, 0.8612, 0.9013", \
            "0.8267, 0.8273, 0.8288, 0.8327, 0.8422, 0.8626, 0.9026", \
            "0.8331, 0.8337, 0.8352, 0.8391, 0.8486, 0.8691, 0.9089", \
            "0.8528, 0.8534, 0.8549, 0.8588, 0.8682, 0.8887, 0.9283", \
            "0.9235, 0.9241, 0.9256, 0.9296, 0.9390, 0.9594, 0.9989", \
            "1.123, 1.123, 1.125, 1.129, 1.138, 1.159, 1.199", \
            "1.614, 1.615, 1.617, 1.621, 1.630, 1.650, 1.692");
        }
        cell_rise ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.00003125, 0.00008173, 0.0002137, 0.0005590, 0.001462, 0.003824, 0.01000");
          values("0.2063, 0.2069, 0.2082, 0.2115, 0.2203, 0.2426, 0.2994", \
            "0.2109, 0.2114, 0.2128, 0.2161, 0.2248, 0.2471, 0.3038", \
            "0.2226, 0.2232, 0.2245, 0.2278, 0.2366, 0.2589, 0.3157", \
            "0.2533, 0.2538, 0.2552, 0.2585, 0.2673, 0.2896, 0.3464", \
            "0.3270, 0.3275, 0.3288, 0.3322, 0.3409, 0.3632, 0.4200", \
            "0.4746, 0.4751, 0.4764, 0.4797, 0.4884, 0.5106, 0.5673", \
            "0.7206, 0.7211, 0.7225, 0.7258, 0.7345, 0.7566, 0.8132");
        }
        fall_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.00003125, 0.00008173, 0.0002137, 0.0005590, 0.001462, 0.003824, 0.01000");
          values("0.06673, 0.06709, 0.06812, 0.07022, 0.07613, 0.08873, 0.1214", \
            "0.06662, 0.06692, 0.06769, 0.07036, 0.07613, 0.08882, 0.1213", \
            "0.06675, 0.06720, 0.06823, 0.07044, 0.07574, 0.08914, 0.1211", \
            "0.06683, 0.06720, 0.06811, 0.07048, 0.07606, 0.08888, 0.1210", \
            "0.06700, 0.06740, 0.06837, 0.07081, 0.07567, 0.08918, 0.1204", \
            "0.06727, 0.06761, 0.06854, 0.07083, 0.07632, 0.08946, 0.1203", \
            "0.06661, 0.06696, 0.06774, 0.07003, 0.07586, 0.08967, 0.1213");
        }
        rise_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.00003125, 0.00008173, 0.0002137, 0.0005590, 0.001462, 0.003824, 0.01000");
          values("0.04658, 0.04720, 0.04919, 0.05399, 0.06664, 0.09668, 0.1730", \
            "0.04650, 0.04730, 0.04920, 0.05402, 0.06662, 0.09665, 0.1730", \
            "0.04659, 0.04721, 0.04920, 0.05400, 0.06663, 0.09667, 0.1730", \
            "0.04652, 0.04732, 0.04923, 0.05403, 0.06663, 0.09667, 0.1730", \
            "0.04748, 0.04824, 0.05004, 0.05468, 0.06698, 0.09666, 0.1730", \
            "0.05272, 0.05325, 0.05491, 0.05889, 0.06980, 0.09794, 0.1731", \
            "0.06780, 0.06815, 0.06923, 0.07270, 0.08135, 0.1048, 0.1747");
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
          values("0.06145, 0.06147, 0.06150, 0.06150, 0.06170, 0.06172, 0.06148", \
            "0.06133, 0.06133, 0.06131, 0.06144, 0.06143, 0.06145, 0.06123", \
            "0.06075, 0.06080, 0.06094, 0.06088, 0.06095, 0.06093, 0.06076", \
            "0.05970, 0.05968, 0.05967, 0.05977, 0.05972, 0.05985, 0.05966", \
            "0.05821, 0.05820, 0.05820, 0.05829, 0.05838, 0.05845, 0.05838", \
            "0.05660, 0.05660, 0.05660, 0.05665, 0.05667, 0.05677, 0.05694", \
            "0.05535, 0.05535, 0.05536, 0.05541, 0.05539, 0.05550, 0.05576");
        }
      }
    }
    pin ("PB") {
      direction : "output";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.005000;
      max_transition : 0.1335;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_fall ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.00001563, 0.00004086, 0.0001069, 0.0002795, 0.0007310, 0.001912, 0.005000");
          values("0.2363, 0.2365, 0.2370, 0.2384, 0.2418, 0.2495, 0.2662", \
            "0.2408, 0.2410, 0.2416, 0.2430, 0.2463, 0.2540, 0.2707", \
            "0.2526, 0.2528, 0.2533, 0.2547, 0.2581, 0.2658, 0.2824", \
            "0.2832, 0.2834, 0.2840, 0.2854, 0.2888, 0.2965, 0.3131", \
            "0.3569, 0.3571, 0.3577, 0.3590, 0.3625, 0.3701, 0.3868", \
            "0.5043, 0.5046, 0.5051, 0.5065, 0.5099, 0.5176, 0.5343", \
            "0.7504, 0.7506, 0.7511, 0.7525, 0.7559, 0.7636, 0.7803");
        }
        cell_rise ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.00001563, 0.00004086, 0.0001069, 0.0002795, 0.0007310, 0.001912, 0.005000");
          values("0.8911, 0.8916, 0.8927, 0.8954, 0.9026, 0.9204, 0.9660", \
            "0.8926, 0.8930, 0.8941, 0.8968, 0.9039, 0.9218, 0.9673", \
            "0.8989, 0.8993, 0.9004, 0.9032, 0.9103, 0.9282, 0.9737", \
            "0.9187, 0.9191, 0.9202, 0.9229, 0.9300, 0.9478, 0.9933", \
            "0.9894, 0.9899, 0.9909, 0.9936, 1.001, 1.019, 1.064", \
            "1.189, 1.189, 1.190, 1.193, 1.200, 1.218, 1.264", \
            "1.680, 1.681, 1.682, 1.685, 1.692, 1.709, 1.755");
        }
        fall_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.00001563, 0.00004086, 0.0001069, 0.0002795, 0.0007310, 0.001912, 0.005000");
          values("0.01787, 0.01806, 0.01851, 0.01945, 0.02225, 0.02891, 0.04572", \
            "0.01794, 0.01811, 0.01850, 0.01948, 0.02233, 0.02877, 0.04576", \
            "0.01787, 0.01806, 0.01851, 0.01946, 0.02232, 0.02888, 0.04574", \
            "0.01794, 0.01811, 0.01851, 0.01948, 0.02231, 0.02888, 0.04574", \
            "0.01801, 0.01818, 0.01859, 0.01954, 0.02238, 0.02890, 0.04577", \
            "0.01842, 0.01855, 0.01890, 0.02002, 0.02273, 0.02911, 0.04595", \
            "0.02020, 0.02033, 0.02080, 0.02175, 0.02434, 0.03059, 0.04687");
        }
        rise_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.00001563, 0.00004086, 0.0001069, 0.0002795, 0.0007310, 0.001912, 0.005000");
          values("0.03755, 0.03803, 0.03917, 0.04176, 0.05007, 0.07244, 0.1335", \
            "0.03721, 0.03757, 0.03849, 0.04221, 0.04975, 0.07242, 0.1334", \
            "0.03755, 0.03807, 0.03928, 0.04185, 0.04997, 0.07239, 0.1333", \
            "0.03724, 0.03760, 0.03851, 0.04223, 0.04987, 0.07229, 0.1333", \
            "0.03727, 0.03765, 0.03857, 0.04219, 0.04993, 0.07234, 0.1333", \
            "0.03743, 0.03797, 0.03926, 0.04198, 0.04998, 0.07241, 0.1334", \
            "0.03752, 0.03795, 0.03897, 0.04172, 0.05003, 0.07242, 0.1335");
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
    cell_leakage_power : 0.002315;
    leakage_power () {
      value : 0.001925;
      when : "!A";
    }
    leakage_power () {
      value : 0.002704;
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
      capacitance : 0.002412;
      rise_capacitance : 0.002416;
      fall_capacitance : 0.002408;
      max_transition : 1.500;
    }
    pin ("Y") {
      direction : "output";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.1600;
      max_transition : 2.017;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_fall ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.01203, 0.01451, 0.02081, 0.03697, 0.07904, 0.1886, 0.4754", \
            "0.01579, 0.01879, 0.02517, 0.04138, 0.08344, 0.1930, 0.4798", \
            "0.01977, 0.02457, 0.03411, 0.05170, 0.09374, 0.2034, 0.4901", \
            "0.02114, 0.02887, 0.04414, 0.07128, 0.1178, 0.2273, 0.5140", \
            "0.01245, 0.02472, 0.04915, 0.09233, 0.1636, 0.2829, 0.5692", \
            "-0.02668, -0.007121, 0.03215, 0.1011, 0.2137, 0.3941, 0.6975", \
            "-0.1450, -0.1140, -0.05225, 0.05766, 0.2376, 0.5223, 0.9678");
        }
        cell_rise ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.02748, 0.03529, 0.05504, 0.1049, 0.2335, 0.5673, 1.441", \
            "0.03303, 0.04061, 0.06029, 0.1104, 0.2394, 0.5737, 1.447", \
            "0.04756, 0.05496, 0.07422, 0.1242, 0.2533, 0.5882, 1.462", \
            "0.07674, 0.08733, 0.1084, 0.1577, 0.2870, 0.6219, 1.496", \
            "0.1277, 0.1449, 0.1782, 0.2375, 0.3658, 0.7003, 1.575", \
            "0.2224, 0.2486, 0.3013, 0.3951, 0.5502, 0.8835, 1.757", \
            "0.4073, 0.4460, 0.5266, 0.6739, 0.9185, 1.310, 2.181");
        }
        fall_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.006994, 0.01006, 0.01813, 0.03920, 0.09436, 0.2386, 0.6162", \
            "0.009173, 0.01148, 0.01853, 0.03921, 0.09436, 0.2386, 0.6162", \
            "0.01490, 0.01803, 0.02452, 0.04129, 0.09439, 0.2388, 0.6162", \
            "0.02548, 0.03010, 0.03950, 0.05702, 0.1003, 0.2386, 0.6162", \
            "0.04449, 0.05139, 0.06583, 0.09146, 0.1379, 0.2498, 0.6163", \
            "0.07836, 0.08973, 0.1126, 0.1517, 0.2192, 0.3332, 0.6355", \
            "0.1404, 0.1591, 0.1948, 0.2579, 0.3612, 0.5287, 0.8132");
        }
        rise_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.02261, 0.03250, 0.05910, 0.1283, 0.3097, 0.7811, 2.017", \
            "0.02252, 0.03250, 0.05908, 0.1283, 0.3093, 0.7817, 2.017", \
            "0.02502, 0.03366, 0.05910, 0.1281, 0.3095, 0.7813, 2.017", \
            "0.03816, 0.04488, 0.06479, 0.1283, 0.3097, 0.7815, 2.016", \
            "0.06233, 0.07293, 0.09492, 0.1438, 0.3101, 0.7813, 2.016", \
            "0.1014, 0.1189, 0.1528, 0.2128, 0.3445, 0.7815, 2.017", \
            "0.1683, 0.1939, 0.2493, 0.3450, 0.5027, 0.8508, 2.017");
        }
      }
      internal_power () {
        related_pin : "A";
        fall_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("-0.001220, -0.002454, -0.005799, -0.01470, -0.03850, -0.09970, -0.2598", \
            "-0.001567, -0.002779, -0.006070, -0.01491, -0.03868, -0.09987, -0.2599", \
            "-0.001621, -0.002826, -0.006078, -0.01485, -0.03819, -0.09935, -0.2594", \
            "-0.001865, -0.003118, -0.006395, -0.01513, -0.03833, -0.09944, -0.2595", \
            "-0.001772, -0.003070, -0.006447, -0.01526, -0.03844, -0.09949, -0.2595", \
            "-0.001260, -0.002643, -0.006164, -0.01517, -0.03850, -0.09955, -0.2595", \
            "0.0003392, -0.001185, -0.004965, -0.01435, -0.03809, -0.09943, -0.2595");
        }
        rise_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.007027, 0.008479, 0.01211, 0.02124, 0.04441, 0.1057, 0.2658", \
            "0.006762, 0.008185, 0.01181, 0.02100, 0.04470, 0.1060, 0.2662", \
            "0.006631, 0.008005, 0.01155, 0.02073, 0.04445, 0.1059, 0.2660", \
            "0.006726, 0.008053, 0.01153, 0.02062, 0.04417, 0.1057, 0.2660", \
            "0.006816, 0.008110, 0.01152, 0.02050, 0.04401, 0.1055, 0.2658", \
            "0.007365, 0.008601, 0.01191, 0.02073, 0.04401, 0.1053, 0.2656", \
            "0.008943, 0.01006, 0.01317, 0.02172, 0.04472, 0.1056, 0.2656");
        }
      }
    }
  }
  cell ("rebank_inv_2") {
    area : 5.005;
    cell_footprint : "rebank_inv";
    cell_leakage_power : 0.004627;
    leakage_power () {
      value : 0.003849;
      when : "!A";
    }
    leakage_power () {
      value : 0.005405;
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
      capacitance : 0.005093;
      rise_capacitance : 0.005092;
      fall_capacitance : 0.005095;
      max_transition : 1.500;
    }
    pin ("Y") {
      direction : "output";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.3200;
      max_transition : 2.012;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_fall ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.01100, 0.01355, 0.01989, 0.03605, 0.07813, 0.1877, 0.4744", \
            "0.01437, 0.01768, 0.02424, 0.04047, 0.08249, 0.1921, 0.4789", \
            "0.01740, 0.02273, 0.03284, 0.05078, 0.09280, 0.2025, 0.4892", \
            "0.01740, 0.02590, 0.04203, 0.06996, 0.1169, 0.2264, 0.5131", \
            "0.006442, 0.02002, 0.04579, 0.09019, 0.1623, 0.2820, 0.5683", \
            "-0.03627, -0.01466, 0.02671, 0.09765, 0.2116, 0.3928, 0.6966", \
            "-0.1603, -0.1265, -0.06097, 0.05208, 0.2344, 0.5203, 0.9667");
        }
        cell_rise ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.02420, 0.03223, 0.05221, 0.1021, 0.2308, 0.5648, 1.438", \
            "0.02994, 0.03764, 0.05743, 0.1077, 0.2366, 0.5711, 1.444", \
            "0.04467, 0.05207, 0.07139, 0.1214, 0.2507, 0.5856, 1.459", \
            "0.07190, 0.08345, 0.1056, 0.1549, 0.2843, 0.6191, 1.493", \
            "0.1201, 0.1386, 0.1738, 0.2347, 0.3631, 0.6976, 1.572", \
            "0.2099, 0.2387, 0.2942, 0.3906, 0.5475, 0.8808, 1.755", \
            "0.3895, 0.4313, 0.5156, 0.6667, 0.9144, 1.307, 2.178");
        }
        fall_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.005641, 0.008746, 0.01680, 0.03786, 0.09310, 0.2374, 0.6148", \
            "0.008233, 0.01047, 0.01725, 0.03789, 0.09310, 0.2374, 0.6147", \
            "0.01345, 0.01683, 0.02361, 0.04011, 0.09308, 0.2374, 0.6149", \
            "0.02307, 0.02822, 0.03805, 0.05608, 0.09925, 0.2374, 0.6149", \
            "0.04061, 0.04864, 0.06396, 0.09012, 0.1361, 0.2487, 0.6149", \
            "0.07242, 0.08511, 0.1091, 0.1496, 0.2180, 0.3324, 0.6342", \
            "0.1315, 0.1511, 0.1903, 0.2541, 0.3588, 0.5274, 0.8123");
        }
        rise_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.01845, 0.02842, 0.05477, 0.1240, 0.3050, 0.7775, 2.012", \
            "0.01821, 0.02841, 0.05484, 0.1241, 0.3046, 0.7774, 2.012", \
            "0.02146, 0.02979, 0.05485, 0.1240, 0.3051, 0.7773, 2.012", \
            "0.03438, 0.04207, 0.06108, 0.1240, 0.3056, 0.7771, 2.012", \
            "0.05626, 0.06786, 0.09095, 0.1404, 0.3060, 0.7773, 2.012", \
            "0.09253, 0.1120, 0.1477, 0.2096, 0.3411, 0.7773, 2.012", \
            "0.1535, 0.1820, 0.2410, 0.3398, 0.4999, 0.8475, 2.012");
        }
      }
      internal_power () {
        related_pin : "A";
        fall_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("-0.004640, -0.007049, -0.01369, -0.03147, -0.07793, -0.2003, -0.5205", \
            "-0.004982, -0.007335, -0.01385, -0.03151, -0.07838, -0.2008, -0.5209", \
            "-0.005177, -0.007541, -0.01398, -0.03149, -0.07836, -0.2007, -0.5208", \
            "-0.005523, -0.008018, -0.01455, -0.03200, -0.07842, -0.2006, -0.5207", \
            "-0.005311, -0.007929, -0.01469, -0.03229, -0.07868, -0.2008, -0.5208", \
            "-0.004250, -0.007054, -0.01414, -0.03218, -0.07882, -0.2009, -0.5208", \
            "-0.0009120, -0.004031, -0.01167, -0.03049, -0.07801, -0.2007, -0.5208");
        }
        rise_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.01343, 0.01641, 0.02375, 0.04206, 0.08928, 0.2118, 0.5321", \
            "0.01333, 0.01622, 0.02352, 0.04197, 0.08889, 0.2115, 0.5318", \
            "0.01288, 0.01563, 0.02276, 0.04116, 0.08842, 0.2113, 0.5317", \
            "0.01300, 0.01566, 0.02264, 0.04083, 0.08801, 0.2110, 0.5316", \
            "0.01329, 0.01587, 0.02269, 0.04065, 0.08775, 0.2106, 0.5314", \
            "0.01445, 0.01689, 0.02349, 0.04113, 0.08769, 0.2103, 0.5310", \
            "0.01772, 0.01989, 0.02606, 0.04314, 0.08911, 0.2109, 0.5309");
        }
      }
    }
  }
  cell ("rebank_plat_1") {
    area : 12.51;
    cell_footprint : "rebank_plat";
    cell_leakage_power : 0.007730;
    leakage_power () {
      value : 0.01009;
      when : "!D&!P&!Q";
    }
    leakage_power () {
      value : 0.009732;
      when : "!D&!P&Q";
    }
    leakage_power () {
      value : 0.007539;
      when : "D&!P&!Q";
    }
    leakage_power () {
      value : 0.005687;
      when : "D&!P&Q";
    }
    leakage_power () {
      value : 0.008699;
      when : "!D&P&!Q";
    }
    leakage_power () {
      value : 0.004632;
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
      rise_capacitance : 0.001496;
      fall_capacitance : 0.001505;
      max_transition : 1.500;
      internal_power () {
        fall_power ("power_inputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          values("0.003096, 0.003004, 0.002917, 0.003022, 0.003037, 0.003039, 0.003055");
        }
        rise_power ("power_inputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          values("-0.002055, -0.001711, -0.001676, -0.001881, -0.001872, -0.001865, -0.001846");
        }
      }
      timing () {
        related_pin : "P";
        timing_type : hold_falling;
        fall_constraint ("constraint_3_3") {
          index_1("0.01000, 0.5000, 1.500");
          index_2("0.01000, 0.5000, 1.500");
          values("-0.03701, -0.2138, -0.4792", \
            "-0.09057, -0.3638, -0.6144", \
            "-0.03039, -0.3428, -0.9595");
        }
        rise_constraint ("constraint_3_3") {
          index_1("0.01000, 0.5000, 1.500");
          index_2("0.01000, 0.5000, 1.500");
          values("-0.04980, -0.1111, -0.02972", \
            "-0.2335, -0.3969, -0.3183", \
            "-0.5083, -0.7438, -0.9187");
        }
      }
      timing () {
        related_pin : "P";
        timing_type : setup_falling;
        fall_constraint ("constraint_3_3") {
          index_1("0.01000, 0.5000, 1.500");
          index_2("0.01000, 0.5000, 1.500");
          values("0.08153, 0.2691, 0.5350", \
            "0.3024, 0.4419, 0.7175", \
            "0.7300, 1.042, 1.224");
        }
        rise_constraint ("constraint_3_3") {
          index_1("0.01000, 0.5000, 1.500");
          index_2("0.01000, 0.5000, 1.500");
          values("0.06322, 0.1588, 0.1060", \
            "0.3735, 0.5106, 0.4455", \
            "0.9218, 1.260, 1.207");
        }
      }
    }
    pin ("P") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.001279;
      rise_capacitance : 0.001288;
      fall_capacitance : 0.001269;
      max_transition : 1.500;
      clock : "true";
      internal_power () {
        fall_power ("power_inputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          values("0.0004902, 0.0004929, 0.0005824, 0.0006403, 0.0006383, 0.0006101, 0.0005732");
        }
        rise_power ("power_inputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          values("0.0004281, 0.0004272, 0.0004777, 0.0004525, 0.0004685, 0.0004721, 0.0004784");
        }
      }
      timing () {
        related_pin : "P";
        timing_type : min_pulse_width;
        rise_constraint ("constraint_3") {
          index_1("0.01000, 0.5000, 1.500");
          values("0.06838, 0.8383, 2.505");
        }
      }
    }
    pin ("PB") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.001528;
      rise_capacitance : 0.001561;
      fall_capacitance : 0.001496;
      max_transition : 1.500;
      clock : "true";
    }
    pin ("Q") {
      direction : "output";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.1600;
      max_transition : 2.024;
      function : "IQ";
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_fall ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.1305, 0.1359, 0.1472, 0.1696, 0.2164, 0.3273, 0.6141", \
            "0.1338, 0.1391, 0.1505, 0.1728, 0.2196, 0.3306, 0.6174", \
            "0.1435, 0.1489, 0.1602, 0.1826, 0.2294, 0.3404, 0.6271", \
            "0.1727, 0.1781, 0.1893, 0.2117, 0.2586, 0.3695, 0.6563", \
            "0.2471, 0.2527, 0.2643, 0.2871, 0.3342, 0.4453, 0.7321", \
            "0.3844, 0.3916, 0.4070, 0.4346, 0.4859, 0.5988, 0.8854", \
            "0.6255, 0.6355, 0.6563, 0.6930, 0.7548, 0.8725, 1.160");
        }
        cell_rise ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.1152, 0.1233, 0.1434, 0.1942, 0.3238, 0.6587, 1.532", \
            "0.1171, 0.1252, 0.1453, 0.1960, 0.3259, 0.6605, 1.534", \
            "0.1263, 0.1344, 0.1544, 0.2051, 0.3350, 0.6697, 1.543", \
            "0.1523, 0.1603, 0.1802, 0.2306, 0.3603, 0.6953, 1.569", \
            "0.1964, 0.2047, 0.2248, 0.2751, 0.4047, 0.7401, 1.615", \
            "0.2121, 0.2233, 0.2468, 0.2982, 0.4277, 0.7634, 1.638", \
            "0.1511, 0.1645, 0.1920, 0.2466, 0.3757, 0.7114, 1.587");
        }
        fall_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.02257, 0.02599, 0.03427, 0.05397, 0.1048, 0.2443, 0.6207", \
            "0.02262, 0.02595, 0.03429, 0.05395, 0.1048, 0.2444, 0.6204", \
            "0.02259, 0.02598, 0.03432, 0.05397, 0.1049, 0.2444, 0.6205", \
            "0.02267, 0.02608, 0.03439, 0.05402, 0.1049, 0.2444, 0.6203", \
            "0.02481, 0.02806, 0.03603, 0.05496, 0.1052, 0.2443, 0.6207", \
            "0.03640, 0.04041, 0.04881, 0.06651, 0.1131, 0.2471, 0.6208", \
            "0.05441, 0.05938, 0.07006, 0.08982, 0.1335, 0.2558, 0.6237");
        }
        rise_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.03114, 0.04058, 0.06633, 0.1350, 0.3161, 0.7876, 2.023", \
            "0.03086, 0.04050, 0.06622, 0.1349, 0.3163, 0.7878, 2.023", \
            "0.03089, 0.04052, 0.06622, 0.1349, 0.3163, 0.7880, 2.023", \
            "0.03145, 0.04092, 0.06665, 0.1350, 0.3162, 0.7875, 2.023", \
            "0.03565, 0.04453, 0.06876, 0.1359, 0.3165, 0.7877, 2.023", \
            "0.05368, 0.06130, 0.08141, 0.1411, 0.3180, 0.7887, 2.023", \
            "0.06574, 0.07421, 0.09437, 0.1490, 0.3204, 0.7904, 2.024");
        }
      }
      timing () {
        related_pin : "P";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_fall ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.1338, 0.1392, 0.1506, 0.1731, 0.2199, 0.3308, 0.6176", \
            "0.1389, 0.1443, 0.1557, 0.1782, 0.2250, 0.3359, 0.6227", \
            "0.1495, 0.1549, 0.1663, 0.1888, 0.2356, 0.3465, 0.6333", \
            "0.1681, 0.1735, 0.1849, 0.2074, 0.2542, 0.3652, 0.6520", \
            "0.1895, 0.1949, 0.2064, 0.2289, 0.2758, 0.3867, 0.6736", \
            "0.1985, 0.2041, 0.2156, 0.2383, 0.2853, 0.3964, 0.6832", \
            "0.1514, 0.1572, 0.1692, 0.1924, 0.2399, 0.3511, 0.6379");
        }
        cell_rise ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.1206, 0.1287, 0.1489, 0.1997, 0.3293, 0.6641, 1.538", \
            "0.1263, 0.1344, 0.1545, 0.2053, 0.3351, 0.6697, 1.543", \
            "0.1412, 0.1493, 0.1695, 0.2203, 0.3500, 0.6847, 1.558", \
            "0.1782, 0.1863, 0.2064, 0.2572, 0.3868, 0.7218, 1.595", \
            "0.2514, 0.2595, 0.2796, 0.3302, 0.4601, 0.7950, 1.669", \
            "0.3804, 0.3885, 0.4086, 0.4592, 0.5887, 0.9240, 1.798", \
            "0.6121, 0.6205, 0.6408, 0.6915, 0.8211, 1.157, 2.031");
        }
        fall_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.02294, 0.02638, 0.03455, 0.05409, 0.1048, 0.2444, 0.6207", \
            "0.02319, 0.02647, 0.03456, 0.05417, 0.1048, 0.2444, 0.6206", \
            "0.02306, 0.02639, 0.03451, 0.05413, 0.1049, 0.2444, 0.6203", \
            "0.02310, 0.02641, 0.03459, 0.05416, 0.1048, 0.2444, 0.6204", \
            "0.02334, 0.02672, 0.03477, 0.05436, 0.1050, 0.2443, 0.6207", \
            "0.02379, 0.02725, 0.03537, 0.05470, 0.1053, 0.2446, 0.6204", \
            "0.02609, 0.02936, 0.03718, 0.05605, 0.1059, 0.2447, 0.6204");
        }
        rise_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.03116, 0.04058, 0.06645, 0.1351, 0.3162, 0.7876, 2.023", \
            "0.03092, 0.04061, 0.06630, 0.1349, 0.3162, 0.7875, 2.023", \
            "0.03090, 0.04060, 0.06628, 0.1349, 0.3163, 0.7875, 2.023", \
            "0.03113, 0.04061, 0.06644, 0.1351, 0.3158, 0.7880, 2.023", \
            "0.03139, 0.04101, 0.06661, 0.1350, 0.3163, 0.7878, 2.023", \
            "0.03277, 0.04210, 0.06732, 0.1353, 0.3162, 0.7876, 2.023", \
            "0.03625, 0.04480, 0.06922, 0.1365, 0.3162, 0.7875, 2.023");
        }
      }
      internal_power () {
        related_pin : "D";
        fall_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.02465, 0.02347, 0.02026, 0.01154, -0.01185, -0.07301, -0.2331", \
            "0.02461, 0.02343, 0.02027, 0.01155, -0.01172, -0.07287, -0.2329", \
            "0.02441, 0.02321, 0.02002, 0.01132, -0.01195, -0.07310, -0.2332", \
            "0.02419, 0.02299, 0.01976, 0.01106, -0.01218, -0.07331, -0.2334", \
            "0.02390, 0.02268, 0.01943, 0.01074, -0.01243, -0.07351, -0.2335", \
            "0.02397, 0.02271, 0.01940, 0.01067, -0.01247, -0.07349, -0.2335", \
            "0.02508, 0.02376, 0.02037, 0.01156, -0.01160, -0.07258, -0.2325");
        }
        rise_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.004641, 0.006031, 0.009661, 0.01897, 0.04261, 0.1040, 0.2642", \
            "0.004446, 0.005861, 0.009508, 0.01880, 0.04258, 0.1040, 0.2642", \
            "0.004372, 0.005684, 0.009192, 0.01853, 0.04228, 0.1037, 0.2639", \
            "0.004051, 0.005447, 0.009031, 0.01824, 0.04196, 0.1035, 0.2637", \
            "0.003899, 0.005257, 0.008784, 0.01793, 0.04158, 0.1032, 0.2635", \
            "0.004266, 0.005595, 0.009075, 0.01816, 0.04182, 0.1034, 0.2638", \
            "0.005640, 0.006952, 0.01040, 0.01944, 0.04297, 0.1046, 0.2650");
        }
      }
      internal_power () {
        related_pin : "P";
        fall_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.02237, 0.02122, 0.01803, 0.009309, -0.01414, -0.07529, -0.2354", \
            "0.02240, 0.02122, 0.01800, 0.009286, -0.01396, -0.07512, -0.2352", \
            "0.02231, 0.02113, 0.01793, 0.009231, -0.01402, -0.07517, -0.2352", \
            "0.02214, 0.02096, 0.01775, 0.009045, -0.01421, -0.07535, -0.2354", \
            "0.02200, 0.02081, 0.01759, 0.008890, -0.01435, -0.07549, -0.2356", \
            "0.02190, 0.02069, 0.01747, 0.008770, -0.01444, -0.07556, -0.2356", \
            "0.02217, 0.02095, 0.01770, 0.009005, -0.01417, -0.07526, -0.2353");
        }
        rise_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.007927, 0.009352, 0.01299, 0.02228, 0.04598, 0.1074, 0.2676", \
            "0.007795, 0.009216, 0.01286, 0.02215, 0.04591, 0.1073, 0.2675", \
            "0.007634, 0.009053, 0.01269, 0.02198, 0.04570, 0.1071, 0.2673", \
            "0.007393, 0.008816, 0.01245, 0.02172, 0.04539, 0.1068, 0.2670", \
            "0.007168, 0.008570, 0.01218, 0.02142, 0.04516, 0.1066, 0.2669", \
            "0.007011, 0.008395, 0.01197, 0.02118, 0.04488, 0.1064, 0.2667", \
            "0.006993, 0.008358, 0.01190, 0.02108, 0.04476, 0.1064, 0.2667");
        }
      }
    }
  }
}
