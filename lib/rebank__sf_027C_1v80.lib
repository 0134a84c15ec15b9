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
}
