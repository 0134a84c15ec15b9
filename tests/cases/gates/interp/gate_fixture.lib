/* The gate of check (b) (flow/lib_check.py interp --sims, tests/gates.sh): one cell whose every table is flat, so
   its value at any point between the index points, and at the first point of a constraint table, is the table's:
   Y (A): cell_rise 200 ps, cell_fall 150 ps, rise_transition 100 ps, fall_transition 80 ps, rise_power 50 fJ (the
   relative tolerance governs), fall_power 2 fJ (the absolute floor of 1 fJ governs); A: rise_capacitance 2 fF,
   fall_capacitance 2.1 fF, input rise_power 4 fJ, fall_power 3 fJ, setup_rising (CLK) rise_constraint 100 ps; CLK:
   rise_capacitance and fall_capacitance 3 fF.  Each *.json beside it holds the simulated record of one case: every
   entry equal to the Liberty's, except one off by just more or just less than its tolerance (or missing, or a
   constraint whose bracket is open or straddles the tolerance). */
library ("gate_fixture") {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  leakage_power_unit : "1nW";
  cell ("gate_fixture") {
    area : 1.0;
    pin ("A") {
      direction : "input";
      capacitance : 0.00205;
      rise_capacitance : 0.002;
      fall_capacitance : 0.0021;
      internal_power () {
        fall_power ("power_inputs_2") {
          index_1("0.1, 0.3");
          values("0.003, 0.003");
        }
        rise_power ("power_inputs_2") {
          index_1("0.1, 0.3");
          values("0.004, 0.004");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint ("constraint_2_2") {
          index_1("0.01, 0.5");
          index_2("0.01, 0.5");
          values("0.100, 0.100", "0.100, 0.100");
        }
      }
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.003;
      rise_capacitance : 0.003;
      fall_capacitance : 0.003;
    }
    pin ("Y") {
      direction : "output";
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_fall ("del_2_2") {
          index_1("0.1, 0.3");
          index_2("0.005, 0.02");
          values("0.150, 0.150", "0.150, 0.150");
        }
        cell_rise ("del_2_2") {
          index_1("0.1, 0.3");
          index_2("0.005, 0.02");
          values("0.200, 0.200", "0.200, 0.200");
        }
        fall_transition ("del_2_2") {
          index_1("0.1, 0.3");
          index_2("0.005, 0.02");
          values("0.080, 0.080", "0.080, 0.080");
        }
        rise_transition ("del_2_2") {
          index_1("0.1, 0.3");
          index_2("0.005, 0.02");
          values("0.100, 0.100", "0.100, 0.100");
        }
      }
      internal_power () {
        related_pin : "A";
        fall_power ("power_2_2") {
          index_1("0.1, 0.3");
          index_2("0.005, 0.02");
          values("0.002, 0.002", "0.002, 0.002");
        }
        rise_power ("power_2_2") {
          index_1("0.1, 0.3");
          index_2("0.005, 0.02");
          values("0.050, 0.050", "0.050, 0.050");
        }
      }
    }
  }
}
