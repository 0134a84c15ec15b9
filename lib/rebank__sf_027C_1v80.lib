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
  cell ("rebank_plat_1") {
    area : 12.51;
    cell_footprint : "rebank_plat";
    cell_leakage_power : 0.007709;
    leakage_power () {
      value : 0.01009;
      when : "!D&!P&!Q";
    }
    leakage_power () {
      value : 0.009747;
      when : "!D&!P&Q";
    }
    leakage_power () {
      value : 0.007389;
      when : "D&!P&!Q";
    }
    leakage_power () {
      value : 0.005702;
      when : "D&!P&Q";
    }
    leakage_power () {
      value : 0.008691;
      when : "!D&P&!Q";
    }
    leakage_power () {
      value : 0.004633;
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
      capacitance : 0.001938;
      rise_capacitance : 0.001936;
      fall_capacitance : 0.001940;
      max_transition : 1.500;
      internal_power () {
        fall_power ("power_inputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          values("0.003694, 0.003835, 0.003770, 0.003784, 0.003783, 0.003802, 0.003813");
        }
        rise_power ("power_inputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          values("-0.002346, -0.002552, -0.002489, -0.002360, -0.002343, -0.002322, -0.002307");
        }
      }
      timing () {
        related_pin : "P";
        timing_type : hold_falling;
        fall_constraint ("constraint_3_3") {
          index_1("0.01000, 0.5000, 1.500");
          index_2("0.01000, 0.5000, 1.500");
          values("-0.03061, -0.1901, -0.4354", \
            "-0.07150, -0.3527, -0.5721", \
            "0.001472, -0.3080, -0.9390");
        }
        rise_constraint ("constraint_3_3") {
          index_1("0.01000, 0.5000, 1.500");
          index_2("0.01000, 0.5000, 1.500");
          values("-0.04980, -0.1111, -0.02972", \
            "-0.2335, -0.3858, -0.3183", \
            "-0.4924, -0.7438, -0.8982");
        }
      }
      timing () {
        related_pin : "P";
        timing_type : setup_falling;
        fall_constraint ("constraint_3_3") {
          index_1("0.01000, 0.5000, 1.500");
          index_2("0.01000, 0.5000, 1.500");
          values("0.07942, 0.2637, 0.5318", \
            "0.3001, 0.4383, 0.7088", \
            "0.7257, 1.040, 1.215");
        }
        rise_constraint ("constraint_3_3") {
          index_1("0.01000, 0.5000, 1.500");
          index_2("0.01000, 0.5000, 1.500");
          values("0.06162, 0.1605, 0.1085", \
            "0.3711, 0.5006, 0.4332", \
            "0.9173, 1.253, 1.196");
        }
      }
    }
    pin ("P") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.001335;
      rise_capacitance : 0.001351;
      fall_capacitance : 0.001319;
      max_transition : 1.500;
      clock : "true";
      internal_power () {
        fall_power ("power_inputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          values("0.001098, 0.001050, 0.001093, 0.001146, 0.001147, 0.001123, 0.001069");
        }
        rise_power ("power_inputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          values("0.00001548, -0.00001906, 0.00008979, 0.00006844, 0.00006210, 0.00005972, 0.00006459");
        }
      }
      timing () {
        related_pin : "P";
        timing_type : min_pulse_width;
        rise_constraint ("constraint_3") {
          index_1("0.01000, 0.5000, 1.500");
          values("0.06696, 0.8383, 2.505");
        }
      }
    }
    pin ("PB") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.001596;
      rise_capacitance : 0.001614;
      fall_capacitance : 0.001579;
      max_transition : 1.500;
      clock : "true";
    }
    pin ("Q") {
      direction : "output";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.1600;
      max_transition : 2.021;
      function : "IQ";
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_fall ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.1223, 0.1277, 0.1390, 0.1611, 0.2076, 0.3183, 0.6051", \
            "0.1256, 0.1310, 0.1423, 0.1644, 0.2109, 0.3216, 0.6084", \
            "0.1356, 0.1410, 0.1523, 0.1744, 0.2209, 0.3316, 0.6184", \
            "0.1653, 0.1707, 0.1819, 0.2041, 0.2505, 0.3613, 0.6481", \
            "0.2393, 0.2450, 0.2568, 0.2795, 0.3263, 0.4372, 0.7240", \
            "0.3734, 0.3810, 0.3966, 0.4244, 0.4755, 0.5883, 0.8749", \
            "0.6101, 0.6206, 0.6417, 0.6787, 0.7404, 0.8579, 1.146");
        }
        cell_rise ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.1075, 0.1155, 0.1355, 0.1860, 0.3152, 0.6500, 1.523", \
            "0.1094, 0.1175, 0.1374, 0.1879, 0.3171, 0.6519, 1.525", \
            "0.1187, 0.1268, 0.1467, 0.1971, 0.3265, 0.6612, 1.535", \
            "0.1445, 0.1525, 0.1723, 0.2224, 0.3519, 0.6868, 1.561", \
            "0.1858, 0.1942, 0.2142, 0.2645, 0.3937, 0.7290, 1.603", \
            "0.1949, 0.2064, 0.2302, 0.2817, 0.4113, 0.7467, 1.621", \
            "0.1314, 0.1449, 0.1725, 0.2271, 0.3565, 0.6919, 1.567");
        }
        fall_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.02039, 0.02391, 0.03229, 0.05192, 0.1028, 0.2426, 0.6191", \
            "0.02041, 0.02390, 0.03228, 0.05193, 0.1029, 0.2426, 0.6191", \
            "0.02036, 0.02390, 0.03227, 0.05192, 0.1028, 0.2427, 0.6192", \
            "0.02035, 0.02391, 0.03229, 0.05197, 0.1029, 0.2426, 0.6192", \
            "0.02305, 0.02640, 0.03417, 0.05312, 0.1032, 0.2428, 0.6189", \
            "0.03355, 0.03783, 0.04651, 0.06434, 0.1110, 0.2455, 0.6189", \
            "0.04975, 0.05515, 0.06618, 0.08659, 0.1295, 0.2534, 0.6222");
        }
        rise_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.02795, 0.03742, 0.06335, 0.1319, 0.3126, 0.7849, 2.020", \
            "0.02825, 0.03761, 0.06335, 0.1319, 0.3126, 0.7849, 2.020", \
            "0.02819, 0.03764, 0.06329, 0.1320, 0.3127, 0.7851, 2.020", \
            "0.02867, 0.03794, 0.06358, 0.1319, 0.3132, 0.7851, 2.020", \
            "0.03357, 0.04197, 0.06598, 0.1331, 0.3131, 0.7851, 2.020", \
            "0.04961, 0.05738, 0.07766, 0.1377, 0.3150, 0.7857, 2.020", \
            "0.06012, 0.06869, 0.08884, 0.1444, 0.3170, 0.7870, 2.021");
        }
      }
      timing () {
        related_pin : "P";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_fall ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.1259, 0.1315, 0.1430, 0.1653, 0.2118, 0.3225, 0.6093", \
            "0.1311, 0.1366, 0.1481, 0.1704, 0.2169, 0.3276, 0.6144", \
            "0.1416, 0.1471, 0.1586, 0.1809, 0.2274, 0.3381, 0.6249", \
            "0.1596, 0.1651, 0.1766, 0.1989, 0.2456, 0.3563, 0.6431", \
            "0.1800, 0.1856, 0.1971, 0.2194, 0.2659, 0.3767, 0.6634", \
            "0.1872, 0.1928, 0.2044, 0.2269, 0.2737, 0.3844, 0.6711", \
            "0.1365, 0.1425, 0.1547, 0.1779, 0.2251, 0.3360, 0.6228");
        }
        cell_rise ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.1132, 0.1213, 0.1414, 0.1919, 0.3212, 0.6559, 1.529", \
            "0.1189, 0.1270, 0.1470, 0.1975, 0.3267, 0.6615, 1.535", \
            "0.1339, 0.1420, 0.1620, 0.2125, 0.3417, 0.6765, 1.550", \
            "0.1707, 0.1787, 0.1987, 0.2492, 0.3787, 0.7132, 1.587", \
            "0.2427, 0.2508, 0.2708, 0.3211, 0.4507, 0.7854, 1.659", \
            "0.3693, 0.3775, 0.3975, 0.4479, 0.5772, 0.9124, 1.786", \
            "0.5976, 0.6061, 0.6264, 0.6768, 0.8064, 1.142, 2.016");
        }
        fall_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.02097, 0.02452, 0.03277, 0.05226, 0.1030, 0.2426, 0.6192", \
            "0.02093, 0.02446, 0.03273, 0.05222, 0.1029, 0.2427, 0.6191", \
            "0.02096, 0.02449, 0.03271, 0.05222, 0.1030, 0.2426, 0.6191", \
            "0.02099, 0.02454, 0.03279, 0.05224, 0.1029, 0.2427, 0.6190", \
            "0.02111, 0.02463, 0.03292, 0.05235, 0.1030, 0.2427, 0.6192", \
            "0.02163, 0.02530, 0.03340, 0.05275, 0.1032, 0.2427, 0.6191", \
            "0.02387, 0.02732, 0.03542, 0.05414, 0.1039, 0.2429, 0.6191");
        }
        rise_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.02822, 0.03773, 0.06342, 0.1321, 0.3125, 0.7850, 2.020", \
            "0.02826, 0.03771, 0.06347, 0.1320, 0.3126, 0.7849, 2.020", \
            "0.02826, 0.03774, 0.06342, 0.1320, 0.3126, 0.7849, 2.020", \
            "0.02806, 0.03772, 0.06352, 0.1319, 0.3132, 0.7851, 2.020", \
            "0.02870, 0.03806, 0.06373, 0.1319, 0.3132, 0.7851, 2.020", \
            "0.03014, 0.03929, 0.06444, 0.1325, 0.3130, 0.7849, 2.020", \
            "0.03321, 0.04164, 0.06602, 0.1331, 0.3133, 0.7849, 2.020");
        }
      }
      internal_power () {
        related_pin : "D";
        fall_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.02373, 0.02255, 0.01938, 0.01063, -0.01267, -0.07384, -0.2339", \
            "0.02373, 0.02254, 0.01940, 0.01063, -0.01272, -0.07389, -0.2340", \
            "0.02358, 0.02236, 0.01914, 0.01040, -0.01286, -0.07402, -0.2341", \
            "0.02339, 0.02217, 0.01893, 0.01021, -0.01303, -0.07418, -0.2343", \
            "0.02319, 0.02196, 0.01869, 0.009969, -0.01323, -0.07434, -0.2344", \
            "0.02334, 0.02207, 0.01874, 0.009982, -0.01320, -0.07426, -0.2343", \
            "0.02449, 0.02317, 0.01977, 0.01095, -0.01225, -0.07326, -0.2332");
        }
        rise_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.003124, 0.004511, 0.008103, 0.01736, 0.04105, 0.1024, 0.2626", \
            "0.003004, 0.004414, 0.008021, 0.01726, 0.04089, 0.1023, 0.2624", \
            "0.002700, 0.004137, 0.007879, 0.01704, 0.04065, 0.1021, 0.2622", \
            "0.002472, 0.003972, 0.007596, 0.01668, 0.04036, 0.1018, 0.2620", \
            "0.002476, 0.003825, 0.007337, 0.01645, 0.04006, 0.1016, 0.2619", \
            "0.002841, 0.004166, 0.007638, 0.01671, 0.04031, 0.1018, 0.2622", \
            "0.004212, 0.005521, 0.008963, 0.01799, 0.04151, 0.1030, 0.2634");
        }
      }
      internal_power () {
        related_pin : "P";
        fall_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.02149, 0.02033, 0.01716, 0.008394, -0.01504, -0.07621, -0.2363", \
            "0.02140, 0.02021, 0.01705, 0.008305, -0.01500, -0.07615, -0.2362", \
            "0.02130, 0.02011, 0.01692, 0.008170, -0.01509, -0.07626, -0.2363", \
            "0.02112, 0.01994, 0.01672, 0.007977, -0.01530, -0.07645, -0.2365", \
            "0.02096, 0.01976, 0.01652, 0.007790, -0.01550, -0.07665, -0.2367", \
            "0.02090, 0.01963, 0.01634, 0.007651, -0.01559, -0.07673, -0.2368", \
            "0.02115, 0.01992, 0.01671, 0.007965, -0.01525, -0.07635, -0.2364");
        }
        rise_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.005946, 0.007358, 0.01097, 0.02022, 0.04382, 0.1052, 0.2654", \
            "0.005763, 0.007175, 0.01079, 0.02004, 0.04366, 0.1051, 0.2652", \
            "0.005637, 0.007036, 0.01065, 0.01988, 0.04353, 0.1049, 0.2651", \
            "0.005362, 0.006765, 0.01037, 0.01960, 0.04323, 0.1046, 0.2648", \
            "0.005144, 0.006538, 0.01012, 0.01933, 0.04303, 0.1045, 0.2647", \
            "0.005023, 0.006399, 0.009958, 0.01913, 0.04275, 0.1043, 0.2645", \
            "0.005018, 0.006377, 0.009908, 0.01905, 0.04268, 0.1042, 0.2645");
        }
      }
    }
  }
  cell ("rebank_plat_2") {
    area : 13.76;
    cell_footprint : "rebank_plat";
    cell_leakage_power : 0.009886;
    leakage_power () {
      value : 0.01288;
      when : "!D&!P&!Q";
    }
    leakage_power () {
      value : 0.01165;
      when : "!D&!P&Q";
    }
    leakage_power () {
      value : 0.01018;
      when : "D&!P&!Q";
    }
    leakage_power () {
      value : 0.006652;
      when : "D&!P&Q";
    }
    leakage_power () {
      value : 0.01139;
      when : "!D&P&!Q";
    }
    leakage_power () {
      value : 0.006554;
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
      capacitance : 0.001639;
      rise_capacitance : 0.001642;
      fall_capacitance : 0.001636;
      max_transition : 1.500;
      internal_power () {
        fall_power ("power_inputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          values("0.003186, 0.003299, 0.003206, 0.003230, 0.003251, 0.003252, 0.003265");
        }
        rise_power ("power_inputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          values("-0.002100, -0.002061, -0.002175, -0.002076, -0.002027, -0.002029, -0.002014");
        }
      }
      timing () {
        related_pin : "P";
        timing_type : hold_falling;
        fall_constraint ("constraint_3_3") {
          index_1("0.01000, 0.5000, 1.500");
          index_2("0.01000, 0.5000, 1.500");
          values("-0.03701, -0.2059, -0.4792", \
            "-0.08103, -0.3527, -0.5862", \
            "0.001472, -0.3254, -0.9390");
        }
        rise_constraint ("constraint_3_3") {
          index_1("0.01000, 0.5000, 1.500");
          index_2("0.01000, 0.5000, 1.500");
          values("-0.04980, -0.1427, -0.08454", \
            "-0.2335, -0.4079, -0.3465", \
            "-0.5083, -0.7612, -0.9188");
        }
      }
      timing () {
        related_pin : "P";
        timing_type : setup_falling;
        fall_constraint ("constraint_3_3") {
          index_1("0.01000, 0.5000, 1.500");
          index_2("0.01000, 0.5000, 1.500");
          values("0.1000, 0.2957, 0.5889", \
            "0.2860, 0.4331, 0.7316", \
            "0.6889, 0.9976, 1.200");
        }
        rise_constraint ("constraint_3_3") {
          index_1("0.01000, 0.5000, 1.500");
          index_2("0.01000, 0.5000, 1.500");
          values("0.06850, 0.1896, 0.1544", \
            "0.3705, 0.5231, 0.4700", \
            "0.9172, 1.270, 1.229");
        }
      }
    }
    pin ("P") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.001460;
      rise_capacitance : 0.001473;
      fall_capacitance : 0.001447;
      max_transition : 1.500;
      clock : "true";
      internal_power () {
        fall_power ("power_inputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          values("0.001441, 0.001399, 0.001435, 0.001457, 0.001433, 0.001396, 0.001340");
        }
        rise_power ("power_inputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          values("-0.0002619, -0.0004563, -0.0002683, -0.0003111, -0.0002981, -0.0002972, -0.0002928");
        }
      }
      timing () {
        related_pin : "P";
        timing_type : min_pulse_width;
        rise_constraint ("constraint_3") {
          index_1("0.01000, 0.5000, 1.500");
          values("0.07362, 0.8383, 2.505");
        }
      }
    }
    pin ("PB") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.001473;
      rise_capacitance : 0.001501;
      fall_capacitance : 0.001444;
      max_transition : 1.500;
      clock : "true";
    }
    pin ("Q") {
      direction : "output";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.3200;
      max_transition : 2.017;
      function : "IQ";
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_fall ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.1430, 0.1500, 0.1638, 0.1894, 0.2393, 0.3518, 0.6387", \
            "0.1462, 0.1532, 0.1670, 0.1926, 0.2425, 0.3550, 0.6420", \
            "0.1560, 0.1630, 0.1768, 0.2024, 0.2523, 0.3648, 0.6517", \
            "0.1855, 0.1924, 0.2063, 0.2318, 0.2818, 0.3943, 0.6812", \
            "0.2617, 0.2687, 0.2826, 0.3083, 0.3584, 0.4710, 0.7579", \
            "0.4102, 0.4194, 0.4370, 0.4676, 0.5217, 0.6358, 0.9225", \
            "0.6693, 0.6817, 0.7055, 0.7462, 0.8124, 0.9333, 1.221");
        }
        cell_rise ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.1158, 0.1243, 0.1447, 0.1953, 0.3250, 0.6597, 1.533", \
            "0.1179, 0.1264, 0.1468, 0.1974, 0.3271, 0.6616, 1.535", \
            "0.1275, 0.1360, 0.1563, 0.2069, 0.3366, 0.6712, 1.545", \
            "0.1539, 0.1624, 0.1827, 0.2330, 0.3627, 0.6976, 1.571", \
            "0.2027, 0.2117, 0.2323, 0.2826, 0.4121, 0.7473, 1.622", \
            "0.2338, 0.2468, 0.2721, 0.3242, 0.4535, 0.7885, 1.663", \
            "0.1842, 0.2003, 0.2316, 0.2897, 0.4192, 0.7542, 1.629");
        }
        fall_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.02454, 0.02874, 0.03782, 0.05794, 0.1081, 0.2452, 0.6196", \
            "0.02449, 0.02874, 0.03777, 0.05798, 0.1082, 0.2452, 0.6198", \
            "0.02454, 0.02875, 0.03783, 0.05796, 0.1081, 0.2452, 0.6198", \
            "0.02455, 0.02875, 0.03788, 0.05802, 0.1082, 0.2452, 0.6197", \
            "0.02557, 0.02972, 0.03866, 0.05843, 0.1084, 0.2452, 0.6196", \
            "0.03706, 0.04181, 0.05112, 0.06972, 0.1158, 0.2477, 0.6196", \
            "0.05607, 0.06223, 0.07411, 0.09570, 0.1387, 0.2590, 0.6227");
        }
        rise_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.02593, 0.03513, 0.06018, 0.1285, 0.3095, 0.7816, 2.017", \
            "0.02566, 0.03506, 0.06028, 0.1284, 0.3098, 0.7811, 2.017", \
            "0.02596, 0.03514, 0.06023, 0.1285, 0.3098, 0.7811, 2.017", \
            "0.02625, 0.03550, 0.06044, 0.1286, 0.3097, 0.7811, 2.017", \
            "0.03043, 0.03892, 0.06276, 0.1292, 0.3096, 0.7816, 2.016", \
            "0.04994, 0.05749, 0.07692, 0.1353, 0.3110, 0.7821, 2.017", \
            "0.06382, 0.07365, 0.09441, 0.1479, 0.3149, 0.7841, 2.017");
        }
      }
      timing () {
        related_pin : "P";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_fall ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.1462, 0.1534, 0.1676, 0.1933, 0.2433, 0.3558, 0.6428", \
            "0.1513, 0.1585, 0.1727, 0.1984, 0.2484, 0.3610, 0.6479", \
            "0.1616, 0.1689, 0.1830, 0.2088, 0.2587, 0.3712, 0.6581", \
            "0.1795, 0.1867, 0.2008, 0.2266, 0.2765, 0.3891, 0.6760", \
            "0.1992, 0.2064, 0.2205, 0.2462, 0.2962, 0.4088, 0.6957", \
            "0.2060, 0.2132, 0.2274, 0.2533, 0.3033, 0.4158, 0.7026", \
            "0.1557, 0.1632, 0.1778, 0.2042, 0.2547, 0.3674, 0.6542");
        }
        cell_rise ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.1215, 0.1300, 0.1505, 0.2011, 0.3307, 0.6655, 1.539", \
            "0.1272, 0.1357, 0.1562, 0.2068, 0.3365, 0.6712, 1.545", \
            "0.1422, 0.1508, 0.1712, 0.2218, 0.3512, 0.6862, 1.560", \
            "0.1790, 0.1876, 0.2080, 0.2586, 0.3884, 0.7229, 1.597", \
            "0.2513, 0.2598, 0.2802, 0.3307, 0.4603, 0.7951, 1.669", \
            "0.3790, 0.3878, 0.4083, 0.4587, 0.5881, 0.9233, 1.797", \
            "0.6099, 0.6191, 0.6401, 0.6907, 0.8202, 1.155, 2.029");
        }
        fall_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.02526, 0.02958, 0.03856, 0.05845, 0.1084, 0.2451, 0.6195", \
            "0.02523, 0.02956, 0.03857, 0.05845, 0.1084, 0.2451, 0.6197", \
            "0.02524, 0.02957, 0.03857, 0.05843, 0.1084, 0.2451, 0.6197", \
            "0.02533, 0.02959, 0.03860, 0.05844, 0.1085, 0.2452, 0.6197", \
            "0.02532, 0.02964, 0.03862, 0.05847, 0.1083, 0.2451, 0.6197", \
            "0.02576, 0.03009, 0.03900, 0.05874, 0.1086, 0.2449, 0.6196", \
            "0.02755, 0.03187, 0.04059, 0.05995, 0.1092, 0.2454, 0.6195");
        }
        rise_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.02587, 0.03513, 0.06037, 0.1285, 0.3091, 0.7816, 2.017", \
            "0.02581, 0.03527, 0.06046, 0.1285, 0.3097, 0.7816, 2.016", \
            "0.02598, 0.03520, 0.06033, 0.1285, 0.3096, 0.7814, 2.017", \
            "0.02578, 0.03523, 0.06045, 0.1283, 0.3098, 0.7814, 2.016", \
            "0.02635, 0.03564, 0.06057, 0.1287, 0.3097, 0.7811, 2.017", \
            "0.02779, 0.03682, 0.06132, 0.1290, 0.3096, 0.7817, 2.016", \
            "0.03122, 0.03972, 0.06340, 0.1298, 0.3101, 0.7817, 2.017");
        }
      }
      internal_power () {
        related_pin : "D";
        fall_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.02981, 0.02740, 0.02097, 0.003572, -0.04295, -0.1652, -0.4853", \
            "0.02970, 0.02729, 0.02085, 0.003408, -0.04301, -0.1653, -0.4854", \
            "0.02946, 0.02710, 0.02066, 0.003228, -0.04320, -0.1655, -0.4856", \
            "0.02925, 0.02687, 0.02045, 0.002975, -0.04343, -0.1657, -0.4858", \
            "0.02911, 0.02663, 0.02008, 0.002649, -0.04372, -0.1659, -0.4860", \
            "0.02922, 0.02665, 0.01997, 0.002441, -0.04387, -0.1659, -0.4859", \
            "0.03050, 0.02779, 0.02093, 0.003207, -0.04319, -0.1652, -0.4851");
        }
        rise_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.008651, 0.01174, 0.01887, 0.03714, 0.08501, 0.2078, 0.5282", \
            "0.008997, 0.01170, 0.01924, 0.03753, 0.08488, 0.2077, 0.5281", \
            "0.008753, 0.01156, 0.01900, 0.03729, 0.08471, 0.2076, 0.5279", \
            "0.008484, 0.01149, 0.01867, 0.03688, 0.08429, 0.2072, 0.5277", \
            "0.008457, 0.01115, 0.01817, 0.03640, 0.08368, 0.2068, 0.5274", \
            "0.008874, 0.01150, 0.01840, 0.03649, 0.08363, 0.2067, 0.5274", \
            "0.01013, 0.01272, 0.01956, 0.03756, 0.08455, 0.2076, 0.5284");
        }
      }
      internal_power () {
        related_pin : "P";
        fall_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.02757, 0.02517, 0.01874, 0.001332, -0.04512, -0.1674, -0.4875", \
            "0.02757, 0.02515, 0.01873, 0.001323, -0.04515, -0.1674, -0.4875", \
            "0.02754, 0.02511, 0.01859, 0.001248, -0.04523, -0.1675, -0.4876", \
            "0.02726, 0.02477, 0.01831, 0.0009587, -0.04554, -0.1678, -0.4879", \
            "0.02701, 0.02458, 0.01811, 0.0007101, -0.04573, -0.1680, -0.4881", \
            "0.02686, 0.02442, 0.01792, 0.0005067, -0.04591, -0.1681, -0.4882", \
            "0.02714, 0.02466, 0.01812, 0.0006912, -0.04568, -0.1679, -0.4879");
        }
        rise_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.01141, 0.01422, 0.02144, 0.03993, 0.08746, 0.2103, 0.5306", \
            "0.01137, 0.01418, 0.02139, 0.03988, 0.08719, 0.2100, 0.5303", \
            "0.01120, 0.01400, 0.02122, 0.03969, 0.08708, 0.2099, 0.5302", \
            "0.01095, 0.01375, 0.02095, 0.03942, 0.08678, 0.2096, 0.5300", \
            "0.01067, 0.01346, 0.02063, 0.03905, 0.08642, 0.2094, 0.5298", \
            "0.01055, 0.01330, 0.02042, 0.03878, 0.08603, 0.2091, 0.5296", \
            "0.01050, 0.01322, 0.02028, 0.03856, 0.08584, 0.2089, 0.5295");
        }
      }
    }
  }
}
