/* rebank__ff_n40C_1v95: Rebank cells characterized with ngspice on Magic-extracted netlists (C parasitics).
   Models: sky130A libs.tech/combined/sky130.lib.spice (mc_mm_switch=0), section ff, -40 C, 1.95 V.
   Written by flow/liberty.py from flow/char.py results; do not edit: make lib regenerates it. */
library ("rebank__ff_n40C_1v95") {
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
  nom_voltage : 1.950;
  default_cell_leakage_power : 0.0;
  default_input_pin_cap : 0.0;
  default_output_pin_cap : 0.0;
  default_max_transition : 1.5;
  default_operating_conditions : "ff_n40C_1v95";
  operating_conditions ("ff_n40C_1v95") {
    process : 1.0;
    temperature : -40.00;
    voltage : 1.950;
    tree_type : "balanced_tree";
  }
  voltage_map ("VGND", 0.0);
  voltage_map ("VNB", 0.0);
  voltage_map ("VPB", 1.950);
  voltage_map ("VPWR", 1.950);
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
    cell_leakage_power : 0.01569;
    leakage_power () {
      value : 0.009722;
      when : "!CLK";
    }
    leakage_power () {
      value : 0.02167;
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
      capacitance : 0.01649;
      rise_capacitance : 0.01462;
      fall_capacitance : 0.01836;
      max_transition : 1.500;
      clock : "true";
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        fall_constraint ("constraint_3") {
          index_1("0.01000, 0.5000, 1.500");
          values("0.5152, 0.9754, 5.024");
        }
        rise_constraint ("constraint_3") {
          index_1("0.01000, 0.5000, 1.500");
          values("0.3250, 0.8383, 2.505");
        }
      }
    }
    pin ("P") {
      direction : "output";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.01000;
      max_transition : 0.1364;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_fall ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.00003125, 0.00008173, 0.0002137, 0.0005590, 0.001462, 0.003824, 0.01000");
          values("0.5321, 0.5325, 0.5336, 0.5362, 0.5427, 0.5569, 0.5845", \
            "0.5332, 0.5336, 0.5347, 0.5373, 0.5437, 0.5579, 0.5854", \
            "0.5391, 0.5395, 0.5406, 0.5432, 0.5496, 0.5638, 0.5911", \
            "0.5641, 0.5645, 0.5655, 0.5681, 0.5746, 0.5888, 0.6159", \
            "0.6434, 0.6438, 0.6448, 0.6475, 0.6541, 0.6683, 0.6965", \
            "0.8482, 0.8486, 0.8497, 0.8523, 0.8587, 0.8729, 0.9027", \
            "1.335, 1.335, 1.336, 1.339, 1.345, 1.360, 1.390");
        }
        cell_rise ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.00003125, 0.00008173, 0.0002137, 0.0005590, 0.001462, 0.003824, 0.01000");
          values("0.1448, 0.1452, 0.1461, 0.1487, 0.1551, 0.1717, 0.2140", \
            "0.1487, 0.1490, 0.1499, 0.1525, 0.1589, 0.1755, 0.2178", \
            "0.1591, 0.1595, 0.1604, 0.1630, 0.1693, 0.1860, 0.2283", \
            "0.1854, 0.1858, 0.1867, 0.1892, 0.1957, 0.2123, 0.2546", \
            "0.2420, 0.2424, 0.2434, 0.2459, 0.2523, 0.2689, 0.3112", \
            "0.3291, 0.3295, 0.3304, 0.3329, 0.3392, 0.3557, 0.3978", \
            "0.4552, 0.4555, 0.4565, 0.4591, 0.4655, 0.4818, 0.5238");
        }
        fall_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.00003125, 0.00008173, 0.0002137, 0.0005590, 0.001462, 0.003824, 0.01000");
          values("0.04289, 0.04311, 0.04378, 0.04536, 0.04951, 0.06005, 0.08756", \
            "0.04294, 0.04316, 0.04387, 0.04536, 0.04969, 0.05990, 0.08736", \
            "0.04283, 0.04313, 0.04385, 0.04549, 0.04965, 0.05988, 0.08720", \
            "0.04276, 0.04307, 0.04376, 0.04521, 0.04961, 0.05992, 0.08688", \
            "0.04294, 0.04317, 0.04374, 0.04538, 0.04962, 0.05987, 0.08601", \
            "0.04475, 0.04505, 0.04575, 0.04736, 0.05145, 0.06148, 0.08689", \
            "0.04304, 0.04327, 0.04405, 0.04565, 0.05014, 0.06085, 0.08687");
        }
        rise_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.00003125, 0.00008173, 0.0002137, 0.0005590, 0.001462, 0.003824, 0.01000");
          values("0.03492, 0.03545, 0.03671, 0.04030, 0.04981, 0.07270, 0.1302", \
            "0.03492, 0.03546, 0.03674, 0.04030, 0.04982, 0.07270, 0.1301", \
            "0.03490, 0.03548, 0.03686, 0.04037, 0.04982, 0.07270, 0.1301", \
            "0.03493, 0.03547, 0.03682, 0.04040, 0.04990, 0.07270, 0.1301", \
            "0.03743, 0.03791, 0.03904, 0.04217, 0.05105, 0.07307, 0.1302", \
            "0.04574, 0.04618, 0.04721, 0.04982, 0.05689, 0.07610, 0.1306", \
            "0.06321, 0.06360, 0.06464, 0.06714, 0.07324, 0.08856, 0.1364");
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
          values("0.07240, 0.07238, 0.07231, 0.07227, 0.07228, 0.07233, 0.07174", \
            "0.07180, 0.07183, 0.07193, 0.07197, 0.07195, 0.07199, 0.07135", \
            "0.07078, 0.07086, 0.07093, 0.07061, 0.07109, 0.07116, 0.07045", \
            "0.06927, 0.06926, 0.06924, 0.06929, 0.06928, 0.06939, 0.06893", \
            "0.06751, 0.06749, 0.06747, 0.06761, 0.06749, 0.06764, 0.06753", \
            "0.06580, 0.06580, 0.06584, 0.06595, 0.06583, 0.06603, 0.06641", \
            "0.06564, 0.06564, 0.06565, 0.06568, 0.06569, 0.06584, 0.06624");
        }
      }
    }
    pin ("PB") {
      direction : "output";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.005000;
      max_transition : 0.08447;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_fall ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.00001563, 0.00004086, 0.0001069, 0.0002795, 0.0007310, 0.001912, 0.005000");
          values("0.1677, 0.1679, 0.1683, 0.1694, 0.1720, 0.1780, 0.1911", \
            "0.1715, 0.1717, 0.1721, 0.1732, 0.1759, 0.1818, 0.1950", \
            "0.1820, 0.1821, 0.1826, 0.1836, 0.1863, 0.1923, 0.2054", \
            "0.2083, 0.2084, 0.2089, 0.2100, 0.2126, 0.2186, 0.2317", \
            "0.2650, 0.2651, 0.2656, 0.2666, 0.2693, 0.2752, 0.2883", \
            "0.3518, 0.3520, 0.3524, 0.3535, 0.3561, 0.3621, 0.3752", \
            "0.4780, 0.4781, 0.4786, 0.4796, 0.4823, 0.4883, 0.5015");
        }
        cell_rise ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.00001563, 0.00004086, 0.0001069, 0.0002795, 0.0007310, 0.001912, 0.005000");
          values("0.5721, 0.5724, 0.5730, 0.5748, 0.5792, 0.5903, 0.6185", \
            "0.5732, 0.5735, 0.5741, 0.5759, 0.5803, 0.5913, 0.6195", \
            "0.5791, 0.5794, 0.5800, 0.5818, 0.5862, 0.5972, 0.6254", \
            "0.6040, 0.6043, 0.6050, 0.6067, 0.6111, 0.6222, 0.6504", \
            "0.6833, 0.6836, 0.6843, 0.6860, 0.6906, 0.7017, 0.7299", \
            "0.8882, 0.8884, 0.8891, 0.8908, 0.8952, 0.9063, 0.9345", \
            "1.375, 1.375, 1.376, 1.378, 1.382, 1.393, 1.421");
        }
        fall_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.00001563, 0.00004086, 0.0001069, 0.0002795, 0.0007310, 0.001912, 0.005000");
          values("0.01391, 0.01403, 0.01430, 0.01505, 0.01719, 0.02239, 0.03576", \
            "0.01390, 0.01402, 0.01430, 0.01504, 0.01721, 0.02240, 0.03577", \
            "0.01384, 0.01394, 0.01430, 0.01506, 0.01719, 0.02239, 0.03577", \
            "0.01391, 0.01402, 0.01430, 0.01504, 0.01719, 0.02237, 0.03575", \
            "0.01400, 0.01414, 0.01446, 0.01514, 0.01734, 0.02250, 0.03581", \
            "0.01483, 0.01493, 0.01520, 0.01606, 0.01801, 0.02308, 0.03619", \
            "0.01770, 0.01781, 0.01808, 0.01885, 0.02071, 0.02553, 0.03809");
        }
        rise_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.00001563, 0.00004086, 0.0001069, 0.0002795, 0.0007310, 0.001912, 0.005000");
          values("0.02418, 0.02439, 0.02491, 0.02690, 0.03188, 0.04587, 0.08446", \
            "0.02405, 0.02425, 0.02482, 0.02686, 0.03175, 0.04587, 0.08444", \
            "0.02382, 0.02408, 0.02500, 0.02695, 0.03178, 0.04587, 0.08444", \
            "0.02409, 0.02431, 0.02490, 0.02698, 0.03192, 0.04582, 0.08446", \
            "0.02431, 0.02454, 0.02511, 0.02696, 0.03191, 0.04587, 0.08446", \
            "0.02414, 0.02432, 0.02512, 0.02719, 0.03197, 0.04586, 0.08447", \
            "0.02426, 0.02447, 0.02497, 0.02699, 0.03191, 0.04586, 0.08441");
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
    cell_leakage_power : 0.004729;
    leakage_power () {
      value : 0.000009866;
      when : "!A";
    }
    leakage_power () {
      value : 0.009448;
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
      capacitance : 0.002438;
      rise_capacitance : 0.002419;
      fall_capacitance : 0.002458;
      max_transition : 1.500;
    }
    pin ("Y") {
      direction : "output";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.1600;
      max_transition : 1.544;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_fall ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.009782, 0.01177, 0.01675, 0.02945, 0.06247, 0.1483, 0.3730", \
            "0.01258, 0.01538, 0.02091, 0.03364, 0.06668, 0.1525, 0.3766", \
            "0.01498, 0.01926, 0.02788, 0.04353, 0.07653, 0.1624, 0.3865", \
            "0.01460, 0.02114, 0.03447, 0.05855, 0.09952, 0.1852, 0.4092", \
            "0.005626, 0.01552, 0.03568, 0.07252, 0.1351, 0.2386, 0.4619", \
            "-0.02694, -0.01195, 0.01819, 0.07379, 0.1695, 0.3274, 0.5854", \
            "-0.1186, -0.09699, -0.05200, 0.03144, 0.1759, 0.4169, 0.8080");
        }
        cell_rise ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.02032, 0.02617, 0.04091, 0.07828, 0.1749, 0.4241, 1.077", \
            "0.02524, 0.03082, 0.04539, 0.08281, 0.1794, 0.4292, 1.082", \
            "0.03631, 0.04303, 0.05727, 0.09431, 0.1912, 0.4410, 1.094", \
            "0.05417, 0.06400, 0.08399, 0.1225, 0.2189, 0.4688, 1.122", \
            "0.08408, 0.09848, 0.1283, 0.1835, 0.2843, 0.5337, 1.187", \
            "0.1403, 0.1600, 0.2023, 0.2839, 0.4273, 0.6864, 1.338", \
            "0.2553, 0.2811, 0.3378, 0.4523, 0.6638, 1.025, 1.690");
        }
        fall_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.005508, 0.007653, 0.01395, 0.03042, 0.07359, 0.1864, 0.4816", \
            "0.008219, 0.01011, 0.01503, 0.03044, 0.07359, 0.1864, 0.4816", \
            "0.01344, 0.01628, 0.02207, 0.03436, 0.07378, 0.1864, 0.4817", \
            "0.02267, 0.02683, 0.03551, 0.05125, 0.08355, 0.1866, 0.4816", \
            "0.03903, 0.04510, 0.05824, 0.08196, 0.1234, 0.2070, 0.4817", \
            "0.07062, 0.07949, 0.09790, 0.1338, 0.1957, 0.2990, 0.5208", \
            "0.1368, 0.1480, 0.1739, 0.2254, 0.3179, 0.4729, 0.7287");
        }
        rise_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.01666, 0.02395, 0.04396, 0.09607, 0.2326, 0.5884, 1.519", \
            "0.01688, 0.02411, 0.04396, 0.09591, 0.2325, 0.5884, 1.519", \
            "0.02298, 0.02848, 0.04535, 0.09606, 0.2328, 0.5885, 1.518", \
            "0.03550, 0.04276, 0.05772, 0.1002, 0.2328, 0.5886, 1.518", \
            "0.05556, 0.06631, 0.08835, 0.1295, 0.2415, 0.5885, 1.519", \
            "0.08896, 0.1038, 0.1372, 0.1984, 0.3072, 0.6050, 1.519", \
            "0.1552, 0.1738, 0.2175, 0.3084, 0.4696, 0.7460, 1.544");
        }
      }
      internal_power () {
        related_pin : "A";
        fall_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("-0.002006, -0.003425, -0.007303, -0.01771, -0.04514, -0.1170, -0.3048", \
            "-0.002168, -0.003522, -0.007329, -0.01765, -0.04510, -0.1169, -0.3047", \
            "-0.002141, -0.003633, -0.007444, -0.01768, -0.04543, -0.1172, -0.3049", \
            "-0.002491, -0.003963, -0.007882, -0.01814, -0.04560, -0.1173, -0.3049", \
            "-0.002077, -0.003718, -0.007834, -0.01832, -0.04558, -0.1172, -0.3047", \
            "-0.00008869, -0.001985, -0.006563, -0.01762, -0.04536, -0.1172, -0.3047", \
            "0.005344, 0.003133, -0.002167, -0.01448, -0.04358, -0.1164, -0.3043");
        }
        rise_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.008408, 0.01012, 0.01439, 0.02516, 0.05273, 0.1246, 0.3119", \
            "0.008133, 0.009772, 0.01399, 0.02480, 0.05285, 0.1248, 0.3122", \
            "0.008084, 0.009646, 0.01377, 0.02450, 0.05246, 0.1245, 0.3119", \
            "0.008327, 0.009851, 0.01386, 0.02443, 0.05206, 0.1242, 0.3117", \
            "0.008995, 0.01044, 0.01432, 0.02468, 0.05206, 0.1240, 0.3116", \
            "0.01097, 0.01225, 0.01587, 0.02587, 0.05279, 0.1242, 0.3117", \
            "0.01630, 0.01725, 0.02029, 0.02954, 0.05569, 0.1260, 0.3127");
        }
      }
    }
  }
  cell ("rebank_inv_2") {
    area : 5.005;
    cell_footprint : "rebank_inv";
    cell_leakage_power : 0.009458;
    leakage_power () {
      value : 0.00001993;
      when : "!A";
    }
    leakage_power () {
      value : 0.01890;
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
      capacitance : 0.005209;
      rise_capacitance : 0.005189;
      fall_capacitance : 0.005229;
      max_transition : 1.500;
    }
    pin ("Y") {
      direction : "output";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.3200;
      max_transition : 1.541;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_fall ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.009044, 0.01107, 0.01608, 0.02880, 0.06174, 0.1477, 0.3723", \
            "0.01140, 0.01443, 0.02025, 0.03299, 0.06596, 0.1519, 0.3766", \
            "0.01307, 0.01775, 0.02682, 0.04284, 0.07583, 0.1617, 0.3864", \
            "0.01171, 0.01887, 0.03278, 0.05744, 0.09877, 0.1845, 0.4091", \
            "0.001291, 0.01197, 0.03308, 0.07081, 0.1340, 0.2380, 0.4618", \
            "-0.03338, -0.01739, 0.01427, 0.07116, 0.1677, 0.3264, 0.5850", \
            "-0.1281, -0.1048, -0.05784, 0.02747, 0.1732, 0.4154, 0.8072");
        }
        cell_rise ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.01814, 0.02404, 0.03894, 0.07640, 0.1725, 0.4223, 1.075", \
            "0.02317, 0.02880, 0.04340, 0.08091, 0.1773, 0.4274, 1.080", \
            "0.03351, 0.04074, 0.05531, 0.09237, 0.1893, 0.4392, 1.092", \
            "0.04986, 0.06057, 0.08151, 0.1206, 0.2170, 0.4669, 1.120", \
            "0.07803, 0.09345, 0.1245, 0.1810, 0.2826, 0.5318, 1.185", \
            "0.1323, 0.1530, 0.1968, 0.2801, 0.4250, 0.6844, 1.336", \
            "0.2447, 0.2717, 0.3304, 0.4468, 0.6603, 1.022, 1.688");
        }
        fall_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.004627, 0.006782, 0.01301, 0.02950, 0.07266, 0.1856, 0.4808", \
            "0.007361, 0.009476, 0.01427, 0.02950, 0.07263, 0.1856, 0.4808", \
            "0.01217, 0.01522, 0.02128, 0.03358, 0.07291, 0.1855, 0.4808", \
            "0.02064, 0.02531, 0.03431, 0.05050, 0.08255, 0.1859, 0.4806", \
            "0.03607, 0.04290, 0.05654, 0.08079, 0.1226, 0.2061, 0.4806", \
            "0.06685, 0.07620, 0.09566, 0.1320, 0.1951, 0.2985, 0.5199", \
            "0.1311, 0.1436, 0.1704, 0.2224, 0.3162, 0.4717, 0.7280");
        }
        rise_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.01358, 0.02110, 0.04107, 0.09314, 0.2298, 0.5856, 1.516", \
            "0.01429, 0.02107, 0.04107, 0.09314, 0.2299, 0.5856, 1.516", \
            "0.02117, 0.02617, 0.04254, 0.09320, 0.2299, 0.5849, 1.516", \
            "0.03216, 0.03994, 0.05561, 0.09759, 0.2300, 0.5856, 1.516", \
            "0.05018, 0.06183, 0.08535, 0.1276, 0.2386, 0.5857, 1.516", \
            "0.08168, 0.09797, 0.1326, 0.1956, 0.3051, 0.6022, 1.516", \
            "0.1475, 0.1664, 0.2112, 0.3041, 0.4669, 0.7435, 1.541");
        }
      }
      internal_power () {
        related_pin : "A";
        fall_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("-0.006051, -0.008812, -0.01650, -0.03728, -0.09207, -0.2357, -0.6115", \
            "-0.006632, -0.009393, -0.01694, -0.03753, -0.09155, -0.2351, -0.6109", \
            "-0.006781, -0.009607, -0.01717, -0.03760, -0.09261, -0.2361, -0.6118", \
            "-0.007015, -0.01003, -0.01783, -0.03833, -0.09284, -0.2362, -0.6117", \
            "-0.005953, -0.009306, -0.01759, -0.03858, -0.09302, -0.2362, -0.6117", \
            "-0.001790, -0.005684, -0.01496, -0.03715, -0.09261, -0.2362, -0.6118", \
            "0.009418, 0.004856, -0.005927, -0.03074, -0.08904, -0.2346, -0.6111");
        }
        rise_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.001000, 0.002615, 0.006840, 0.01789, 0.04678, 0.1224, 0.3200");
          values("0.01608, 0.01954, 0.02817, 0.04975, 0.1048, 0.2484, 0.6244", \
            "0.01563, 0.01892, 0.02740, 0.04906, 0.1049, 0.2487, 0.6247", \
            "0.01586, 0.01903, 0.02728, 0.04874, 0.1044, 0.2485, 0.6247", \
            "0.01626, 0.01928, 0.02731, 0.04845, 0.1037, 0.2478, 0.6242", \
            "0.01762, 0.02047, 0.02820, 0.04890, 0.1037, 0.2475, 0.6239", \
            "0.02173, 0.02419, 0.03135, 0.05131, 0.1051, 0.2480, 0.6238", \
            "0.03271, 0.03446, 0.04036, 0.05874, 0.1109, 0.2517, 0.6255");
        }
      }
    }
  }
  cell ("rebank_plat_1") {
    area : 12.51;
    cell_footprint : "rebank_plat";
    cell_leakage_power : 0.01746;
    leakage_power () {
      value : 0.02863;
      when : "!D&!P&!Q";
    }
    leakage_power () {
      value : 0.01905;
      when : "!D&!P&Q";
    }
    leakage_power () {
      value : 0.01923;
      when : "D&!P&!Q";
    }
    leakage_power () {
      value : 0.009605;
      when : "D&!P&Q";
    }
    leakage_power () {
      value : 0.01880;
      when : "!D&P&!Q";
    }
    leakage_power () {
      value : 0.009458;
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
      capacitance : 0.001430;
      rise_capacitance : 0.001424;
      fall_capacitance : 0.001436;
      max_transition : 1.500;
      internal_power () {
        fall_power ("power_inputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          values("0.003493, 0.003187, 0.003229, 0.003208, 0.003215, 0.003214, 0.003231");
        }
        rise_power ("power_inputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          values("-0.002098, -0.001698, -0.001716, -0.001860, -0.001880, -0.001856, -0.001844");
        }
      }
      timing () {
        related_pin : "P";
        timing_type : hold_falling;
        fall_constraint ("constraint_3_3") {
          index_1("0.01000, 0.5000, 1.500");
          index_2("0.01000, 0.5000, 1.500");
          values("-0.03061, -0.1664, -0.3367", \
            "-0.08103, -0.3638, -0.5721", \
            "-0.04632, -0.3777, -1.021");
        }
        rise_constraint ("constraint_3_3") {
          index_1("0.01000, 0.5000, 1.500");
          index_2("0.01000, 0.5000, 1.500");
          values("-0.03701, -0.08745, -0.02972", \
            "-0.1668, -0.3969, -0.3465", \
            "-0.3331, -0.6218, -1.001");
        }
      }
      timing () {
        related_pin : "P";
        timing_type : setup_falling;
        fall_constraint ("constraint_3_3") {
          index_1("0.01000, 0.5000, 1.500");
          index_2("0.01000, 0.5000, 1.500");
          values("0.05528, 0.1997, 0.3775", \
            "0.2952, 0.4503, 0.6380", \
            "0.7213, 1.141, 1.282");
        }
        rise_constraint ("constraint_3_3") {
          index_1("0.01000, 0.5000, 1.500");
          index_2("0.01000, 0.5000, 1.500");
          values("0.04784, 0.1190, 0.06478", \
            "0.3478, 0.4822, 0.4339", \
            "0.8593, 1.244, 1.223");
        }
      }
    }
    pin ("P") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.001288;
      rise_capacitance : 0.001297;
      fall_capacitance : 0.001279;
      max_transition : 1.500;
      clock : "true";
      internal_power () {
        fall_power ("power_inputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          values("0.0007155, 0.0008094, 0.0007088, 0.0008645, 0.0008664, 0.0008159, 0.0007728");
        }
        rise_power ("power_inputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          values("0.0005203, 0.0006712, 0.0004845, 0.0005321, 0.0005167, 0.0005140, 0.0005174");
        }
      }
      timing () {
        related_pin : "P";
        timing_type : min_pulse_width;
        rise_constraint ("constraint_3") {
          index_1("0.01000, 0.5000, 1.500");
          values("0.05214, 0.8383, 2.505");
        }
      }
    }
    pin ("PB") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.001543;
      rise_capacitance : 0.001572;
      fall_capacitance : 0.001514;
      max_transition : 1.500;
      clock : "true";
    }
    pin ("Q") {
      direction : "output";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.1600;
      max_transition : 1.524;
      function : "IQ";
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_fall ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.09524, 0.09939, 0.1081, 0.1254, 0.1618, 0.2485, 0.4729", \
            "0.09859, 0.1027, 0.1114, 0.1288, 0.1651, 0.2519, 0.4763", \
            "0.1085, 0.1126, 0.1214, 0.1387, 0.1751, 0.2618, 0.4862", \
            "0.1357, 0.1398, 0.1485, 0.1658, 0.2023, 0.2890, 0.5135", \
            "0.1910, 0.1959, 0.2059, 0.2249, 0.2626, 0.3496, 0.5741", \
            "0.2785, 0.2847, 0.2975, 0.3211, 0.3633, 0.4524, 0.6775", \
            "0.4263, 0.4341, 0.4502, 0.4805, 0.5323, 0.6269, 0.8519");
        }
        cell_rise ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.08417, 0.09008, 0.1049, 0.1427, 0.2399, 0.4900, 1.143", \
            "0.08637, 0.09230, 0.1072, 0.1450, 0.2421, 0.4922, 1.145", \
            "0.09557, 0.1015, 0.1163, 0.1540, 0.2511, 0.5012, 1.154", \
            "0.1179, 0.1237, 0.1384, 0.1758, 0.2726, 0.5231, 1.177", \
            "0.1479, 0.1545, 0.1695, 0.2066, 0.3030, 0.5537, 1.207", \
            "0.1577, 0.1670, 0.1869, 0.2261, 0.3222, 0.5724, 1.226", \
            "0.1068, 0.1186, 0.1437, 0.1920, 0.2905, 0.5401, 1.194");
        }
        fall_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.01738, 0.02012, 0.02650, 0.04177, 0.08139, 0.1907, 0.4849", \
            "0.01738, 0.02008, 0.02654, 0.04176, 0.08142, 0.1906, 0.4850", \
            "0.01739, 0.02010, 0.02654, 0.04177, 0.08140, 0.1907, 0.4849", \
            "0.01755, 0.02032, 0.02670, 0.04188, 0.08145, 0.1907, 0.4849", \
            "0.02266, 0.02550, 0.03168, 0.04614, 0.08372, 0.1911, 0.4851", \
            "0.03176, 0.03515, 0.04282, 0.05761, 0.09275, 0.1952, 0.4860", \
            "0.04526, 0.04941, 0.05903, 0.07708, 0.1115, 0.2042, 0.4884");
        }
        rise_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.02266, 0.02981, 0.04913, 0.1007, 0.2368, 0.5929, 1.523", \
            "0.02260, 0.02974, 0.04904, 0.1009, 0.2368, 0.5929, 1.523", \
            "0.02273, 0.02987, 0.04918, 0.1007, 0.2368, 0.5929, 1.523", \
            "0.02381, 0.03061, 0.04949, 0.1008, 0.2369, 0.5927, 1.523", \
            "0.03074, 0.03614, 0.05264, 0.1020, 0.2373, 0.5928, 1.523", \
            "0.04719, 0.05304, 0.06773, 0.1086, 0.2388, 0.5935, 1.523", \
            "0.06078, 0.06872, 0.08699, 0.1271, 0.2460, 0.5945, 1.524");
        }
      }
      timing () {
        related_pin : "P";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_fall ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.09791, 0.1021, 0.1109, 0.1283, 0.1647, 0.2514, 0.4761", \
            "0.1030, 0.1072, 0.1160, 0.1334, 0.1698, 0.2565, 0.4812", \
            "0.1135, 0.1177, 0.1265, 0.1439, 0.1803, 0.2670, 0.4917", \
            "0.1299, 0.1341, 0.1429, 0.1603, 0.1967, 0.2834, 0.5081", \
            "0.1472, 0.1514, 0.1602, 0.1777, 0.2144, 0.3012, 0.5259", \
            "0.1557, 0.1601, 0.1691, 0.1867, 0.2233, 0.3102, 0.5349", \
            "0.1236, 0.1284, 0.1382, 0.1568, 0.1941, 0.2811, 0.5058");
        }
        cell_rise ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.08883, 0.09479, 0.1097, 0.1475, 0.2447, 0.4946, 1.148", \
            "0.09435, 0.1003, 0.1152, 0.1530, 0.2503, 0.5002, 1.153", \
            "0.1092, 0.1152, 0.1301, 0.1679, 0.2650, 0.5150, 1.168", \
            "0.1406, 0.1465, 0.1614, 0.1991, 0.2961, 0.5463, 1.199", \
            "0.1917, 0.1977, 0.2124, 0.2501, 0.3470, 0.5974, 1.251", \
            "0.2730, 0.2790, 0.2938, 0.3314, 0.4282, 0.6787, 1.332", \
            "0.4108, 0.4173, 0.4325, 0.4698, 0.5666, 0.8172, 1.471");
        }
        fall_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.01775, 0.02051, 0.02683, 0.04195, 0.08148, 0.1907, 0.4850", \
            "0.01774, 0.02051, 0.02682, 0.04195, 0.08146, 0.1907, 0.4850", \
            "0.01781, 0.02051, 0.02681, 0.04194, 0.08146, 0.1907, 0.4849", \
            "0.01789, 0.02059, 0.02686, 0.04201, 0.08148, 0.1907, 0.4849", \
            "0.01823, 0.02086, 0.02712, 0.04221, 0.08161, 0.1907, 0.4849", \
            "0.01898, 0.02166, 0.02781, 0.04268, 0.08187, 0.1908, 0.4851", \
            "0.02218, 0.02505, 0.03097, 0.04502, 0.08309, 0.1911, 0.4850");
        }
        rise_transition ("del_1_7_7") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.02274, 0.02985, 0.04918, 0.1008, 0.2375, 0.5925, 1.523", \
            "0.02281, 0.02990, 0.04919, 0.1008, 0.2373, 0.5932, 1.523", \
            "0.02262, 0.02977, 0.04921, 0.1009, 0.2375, 0.5925, 1.523", \
            "0.02274, 0.02984, 0.04918, 0.1009, 0.2372, 0.5926, 1.523", \
            "0.02356, 0.03037, 0.04941, 0.1008, 0.2370, 0.5927, 1.523", \
            "0.02549, 0.03201, 0.05034, 0.1012, 0.2370, 0.5928, 1.523", \
            "0.02936, 0.03539, 0.05217, 0.1020, 0.2375, 0.5928, 1.523");
        }
      }
      internal_power () {
        related_pin : "D";
        fall_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.02794, 0.02656, 0.02282, 0.01267, -0.01450, -0.08624, -0.2740", \
            "0.02804, 0.02664, 0.02290, 0.01271, -0.01431, -0.08605, -0.2738", \
            "0.02774, 0.02635, 0.02261, 0.01242, -0.01482, -0.08655, -0.2743", \
            "0.02756, 0.02615, 0.02238, 0.01219, -0.01499, -0.08670, -0.2744", \
            "0.02758, 0.02612, 0.02228, 0.01209, -0.01503, -0.08666, -0.2743", \
            "0.02858, 0.02705, 0.02311, 0.01284, -0.01430, -0.08586, -0.2735", \
            "0.03255, 0.03090, 0.02680, 0.01637, -0.01084, -0.08238, -0.2700");
        }
        rise_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.005916, 0.007601, 0.01185, 0.02273, 0.05076, 0.1228, 0.3105", \
            "0.005807, 0.007464, 0.01171, 0.02258, 0.05036, 0.1224, 0.3101", \
            "0.005477, 0.007107, 0.01133, 0.02223, 0.05006, 0.1221, 0.3099", \
            "0.005358, 0.006962, 0.01111, 0.02190, 0.04973, 0.1219, 0.3097", \
            "0.005834, 0.007392, 0.01147, 0.02213, 0.04993, 0.1221, 0.3101", \
            "0.007914, 0.009435, 0.01345, 0.02401, 0.05165, 0.1238, 0.3120", \
            "0.01338, 0.01486, 0.01880, 0.02928, 0.05685, 0.1289, 0.3172");
        }
      }
      internal_power () {
        related_pin : "P";
        fall_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.02569, 0.02432, 0.02058, 0.01040, -0.01672, -0.08846, -0.2763", \
            "0.02567, 0.02430, 0.02056, 0.01038, -0.01683, -0.08856, -0.2764", \
            "0.02557, 0.02418, 0.02043, 0.01026, -0.01698, -0.08871, -0.2765", \
            "0.02538, 0.02397, 0.02026, 0.01004, -0.01715, -0.08888, -0.2767", \
            "0.02540, 0.02399, 0.02021, 0.01004, -0.01717, -0.08888, -0.2767", \
            "0.02588, 0.02445, 0.02066, 0.01048, -0.01669, -0.08837, -0.2762", \
            "0.02768, 0.02622, 0.02238, 0.01219, -0.01495, -0.08657, -0.2744");
        }
        rise_power ("power_outputs_1") {
          index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
          index_2("0.0005000, 0.001308, 0.003420, 0.008944, 0.02339, 0.06118, 0.1600");
          values("0.009718, 0.01136, 0.01561, 0.02650, 0.05434, 0.1264, 0.3140", \
            "0.009501, 0.01115, 0.01540, 0.02629, 0.05411, 0.1262, 0.3138", \
            "0.009249, 0.01090, 0.01514, 0.02603, 0.05379, 0.1258, 0.3135", \
            "0.008954, 0.01060, 0.01483, 0.02569, 0.05354, 0.1256, 0.3133", \
            "0.008754, 0.01037, 0.01457, 0.02539, 0.05327, 0.1254, 0.3132", \
            "0.008686, 0.01028, 0.01444, 0.02521, 0.05307, 0.1252, 0.3132", \
            "0.008888, 0.01047, 0.01457, 0.02527, 0.05312, 0.1253, 0.3134");
        }
      }
    }
  }
}
