/* The Liberty interpolation gate's fixture (flow/lib_check.py interp --sims, tests/gates.sh): one cell whose
   every table is flat, so the bilinear value at any point between the index points is the table's value:
   cell_rise 200 ps, cell_fall 150 ps, rise_transition 100 ps, fall_transition 80 ps, rise_power 50 fJ (the
   relative tolerance governs) and fall_power 2 fJ (the absolute floor governs).  Each *.json beside it holds
   the simulated values of one case: one entry off by just more or just less than its tolerance. */
library ("gate_fixture") {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  leakage_power_unit : "1nW";
  cell ("gate_fixture") {
    area : 1.0;
    pin ("A") {
      direction : "input";
      capacitance : 0.002;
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
