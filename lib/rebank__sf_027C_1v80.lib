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
      capacitance : 0.002364;
      rise_capacitance : 0.002389;
      fall_capacitance : 0.002339;
      max_transition : 1.500;
    }
    pin ("Y") {
      direction : "output";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.1600;
      max_transition : 2.018;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_fall ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.01236, 0.01485, 0.02114, 0.03728, 0.07935, 0.1889, 0.4757", \
            "0.01626, 0.01917, 0.02551, 0.04171, 0.08374, 0.1934, 0.4801", \
            "0.02045, 0.02517, 0.03456, 0.05203, 0.09397, 0.2036, 0.4904", \
            "0.02237, 0.02981, 0.04483, 0.07173, 0.1181, 0.2276, 0.5143", \
            "0.01427, 0.02625, 0.05034, 0.09308, 0.1641, 0.2832, 0.5695", \
            "-0.02355, -0.004164, 0.03401, 0.1023, 0.2144, 0.3945, 0.6978", \
            "-0.1401, -0.1099, -0.04930, 0.05962, 0.2388, 0.5230, 0.9682");
        }
        cell_rise ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.02860, 0.03640, 0.05607, 0.1058, 0.2344, 0.5683, 1.442", \
            "0.03408, 0.04173, 0.06136, 0.1114, 0.2405, 0.5746, 1.448", \
            "0.04861, 0.05601, 0.07525, 0.1252, 0.2546, 0.5890, 1.463", \
            "0.07835, 0.08872, 0.1094, 0.1587, 0.2880, 0.6229, 1.497", \
            "0.1305, 0.1470, 0.1797, 0.2385, 0.3669, 0.7013, 1.576", \
            "0.2259, 0.2521, 0.3039, 0.3967, 0.5512, 0.8846, 1.758", \
            "0.4136, 0.4512, 0.5305, 0.6766, 0.9201, 1.311, 2.182");
        }
        fall_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.007443, 0.01046, 0.01856, 0.03967, 0.09482, 0.2391, 0.6167", \
            "0.009525, 0.01189, 0.01893, 0.03965, 0.09483, 0.2391, 0.6168", \
            "0.01552, 0.01854, 0.02494, 0.04167, 0.09482, 0.2391, 0.6168", \
            "0.02629, 0.03079, 0.03995, 0.05738, 0.1003, 0.2391, 0.6167", \
            "0.04558, 0.05255, 0.06684, 0.09195, 0.1382, 0.2503, 0.6168", \
            "0.08030, 0.09090, 0.1131, 0.1524, 0.2193, 0.3336, 0.6360", \
            "0.1435, 0.1616, 0.1967, 0.2591, 0.3620, 0.5293, 0.8137");
        }
        rise_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.02421, 0.03425, 0.06053, 0.1297, 0.3112, 0.7826, 2.018", \
            "0.02433, 0.03421, 0.06054, 0.1298, 0.3111, 0.7831, 2.018", \
            "0.02631, 0.03511, 0.06043, 0.1298, 0.3113, 0.7828, 2.018", \
            "0.03926, 0.04597, 0.06618, 0.1296, 0.3112, 0.7831, 2.018", \
            "0.06365, 0.07443, 0.09595, 0.1451, 0.3119, 0.7828, 2.018", \
            "0.1048, 0.1216, 0.1553, 0.2139, 0.3458, 0.7830, 2.018", \
            "0.1728, 0.1977, 0.2519, 0.3468, 0.5033, 0.8521, 2.018");
        }
      }
      internal_power () {
        related_pin : "A";
        fall_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("-0.001058, -0.002300, -0.005652, -0.01455, -0.03836, -0.09956, -0.2596", \
            "-0.001347, -0.002559, -0.005856, -0.01470, -0.03861, -0.09980, -0.2599", \
            "-0.001419, -0.002614, -0.005876, -0.01465, -0.03805, -0.09922, -0.2593", \
            "-0.001784, -0.003081, -0.006364, -0.01511, -0.03804, -0.09916, -0.2592", \
            "-0.001588, -0.002888, -0.006262, -0.01507, -0.03828, -0.09933, -0.2593", \
            "-0.001122, -0.002502, -0.006019, -0.01502, -0.03836, -0.09942, -0.2594", \
            "0.0004404, -0.001074, -0.004842, -0.01421, -0.03796, -0.09930, -0.2594");
        }
        rise_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.007395, 0.008841, 0.01246, 0.02158, 0.04466, 0.1059, 0.2661", \
            "0.007008, 0.008425, 0.01204, 0.02123, 0.04463, 0.1059, 0.2661", \
            "0.007027, 0.008410, 0.01196, 0.02113, 0.04471, 0.1061, 0.2663", \
            "0.006956, 0.008292, 0.01178, 0.02086, 0.04445, 0.1059, 0.2662", \
            "0.007075, 0.008370, 0.01178, 0.02076, 0.04427, 0.1057, 0.2661", \
            "0.007605, 0.008845, 0.01216, 0.02099, 0.04426, 0.1056, 0.2659", \
            "0.009164, 0.01029, 0.01341, 0.02197, 0.04497, 0.1058, 0.2658");
        }
      }
    }
  }
  cell ("rebank_inv_2") {
    area : 5.005;
    cell_footprint : "rebank_inv";
    cell_leakage_power : 0.004628;
    leakage_power () {
      value : 0.003849;
      when : "!A";
    }
    leakage_power () {
      value : 0.005408;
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
      capacitance : 0.004865;
      rise_capacitance : 0.004873;
      fall_capacitance : 0.004858;
      max_transition : 1.500;
    }
    pin ("Y") {
      direction : "output";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.3200;
      max_transition : 2.017;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_fall ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.01244, 0.01494, 0.02126, 0.03742, 0.07951, 0.1891, 0.4758", \
            "0.01629, 0.01925, 0.02561, 0.04184, 0.08384, 0.1935, 0.4803", \
            "0.02032, 0.02514, 0.03461, 0.05214, 0.09415, 0.2038, 0.4905", \
            "0.02202, 0.02964, 0.04475, 0.07180, 0.1182, 0.2278, 0.5145", \
            "0.01363, 0.02584, 0.04997, 0.09298, 0.1641, 0.2833, 0.5697", \
            "-0.02490, -0.005655, 0.03325, 0.1019, 0.2143, 0.3946, 0.6979", \
            "-0.1429, -0.1123, -0.05075, 0.05879, 0.2384, 0.5229, 0.9683");
        }
        cell_rise ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.02827, 0.03619, 0.05605, 0.1060, 0.2347, 0.5686, 1.442", \
            "0.03374, 0.04145, 0.06123, 0.1115, 0.2404, 0.5749, 1.448", \
            "0.04827, 0.05572, 0.07506, 0.1251, 0.2546, 0.5893, 1.463", \
            "0.07779, 0.08825, 0.1092, 0.1586, 0.2876, 0.6230, 1.497", \
            "0.1294, 0.1460, 0.1792, 0.2383, 0.3667, 0.7013, 1.576", \
            "0.2238, 0.2500, 0.3025, 0.3961, 0.5510, 0.8845, 1.758", \
            "0.4095, 0.4482, 0.5282, 0.6752, 0.9196, 1.311, 2.182");
        }
        fall_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.007140, 0.01020, 0.01822, 0.03931, 0.09453, 0.2388, 0.6163", \
            "0.009189, 0.01151, 0.01857, 0.03933, 0.09451, 0.2389, 0.6160", \
            "0.01503, 0.01813, 0.02453, 0.04131, 0.09455, 0.2387, 0.6164", \
            "0.02546, 0.03013, 0.03945, 0.05701, 0.1002, 0.2387, 0.6163", \
            "0.04439, 0.05159, 0.06571, 0.09144, 0.1374, 0.2499, 0.6163", \
            "0.07834, 0.08981, 0.1127, 0.1516, 0.2191, 0.3332, 0.6355", \
            "0.1411, 0.1587, 0.1954, 0.2573, 0.3613, 0.5287, 0.8133");
        }
        rise_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.02315, 0.03297, 0.05950, 0.1287, 0.3102, 0.7816, 2.017", \
            "0.02307, 0.03309, 0.05946, 0.1286, 0.3100, 0.7818, 2.017", \
            "0.02508, 0.03400, 0.05945, 0.1285, 0.3101, 0.7817, 2.017", \
            "0.03850, 0.04514, 0.06487, 0.1287, 0.3096, 0.7820, 2.017", \
            "0.06233, 0.07304, 0.09454, 0.1441, 0.3108, 0.7818, 2.017", \
            "0.1025, 0.1195, 0.1534, 0.2131, 0.3451, 0.7820, 2.017", \
            "0.1687, 0.1947, 0.2496, 0.3453, 0.5033, 0.8512, 2.017");
        }
      }
      internal_power () {
        related_pin : "A";
        fall_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("-0.001937, -0.004394, -0.01107, -0.02886, -0.07605, -0.1984, -0.5186", \
            "-0.002259, -0.004678, -0.01124, -0.02892, -0.07676, -0.1991, -0.5193", \
            "-0.002905, -0.005308, -0.01179, -0.02931, -0.07610, -0.1984, -0.5186", \
            "-0.003299, -0.005777, -0.01231, -0.02976, -0.07627, -0.1985, -0.5186", \
            "-0.003184, -0.005782, -0.01252, -0.03011, -0.07637, -0.1984, -0.5184", \
            "-0.002228, -0.004986, -0.01202, -0.03003, -0.07665, -0.1987, -0.5186", \
            "0.0009487, -0.002093, -0.009642, -0.02839, -0.07586, -0.1985, -0.5186");
        }
        rise_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.01410, 0.01704, 0.02434, 0.04265, 0.08939, 0.2120, 0.5322", \
            "0.01341, 0.01627, 0.02356, 0.04200, 0.08941, 0.2121, 0.5324", \
            "0.01325, 0.01602, 0.02316, 0.04156, 0.08890, 0.2118, 0.5322", \
            "0.01329, 0.01596, 0.02295, 0.04117, 0.08838, 0.2114, 0.5320", \
            "0.01360, 0.01619, 0.02303, 0.04101, 0.08807, 0.2110, 0.5318", \
            "0.01469, 0.01717, 0.02380, 0.04146, 0.08805, 0.2107, 0.5314", \
            "0.01783, 0.02007, 0.02632, 0.04344, 0.08943, 0.2112, 0.5313");
        }
      }
    }
  }
}
