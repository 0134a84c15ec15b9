# Gate fixtures: one case just past each limit and its twin just inside

`tests/gates.sh` (stage `gates` of `make test`) runs every file here through the gate's own code, unchanged,
and checks that it gives what the file says (`expect pass` / `expect fail`), a failure for its own reason.

| folder | gate (code) | limit | cases |
|---|---|---|---|
| `drc/` | Magic drc(full) (`flow/magic_drc.sh`) and the kit's KLayout deck (`flow/klayout_drc.sh`); GDS written by `flow/drc_fixture.py` | 0 errors | one 5 nm grid step past each rule, and the twin exactly at it: li1 width li.1, spacing li.3, area li.6; met1 width m1.1, spacing m1.2, area m1.6; met1 enclosure of mcon m1.4 and m1.5. Each engine must name the intended rule and no other. |
| `interp/` | check (b), the Liberty against a simulation of its own, `flow/lib_check.py interp --sims` on `gate_fixture.lib` | 10 % of the simulated value (power: or 1 fJ); a constraint: both ends of its bracket within it | the Liberty +10.5 %, -10.5 % (fail) and +9.5 %, -9.5 % (pass) off for a delay, a transition, an internal power, a capacitance and a setup entry (a bracket of 0.02 ps); +/-1.05 fJ (fail) and +/-0.95 fJ (pass) where the power floor governs; a setup bracket open below (fail) and one straddling the tolerance (fail); an entry missing from the record (fail); each with every other entry equal to the Liberty's |
| `clkq/` | CLK->Q against dfxtp_1, `flow/clkq.py --measured` | ratio at most 1.2 | 1.21 (fail), 1.19 (pass) |
| `power/` | power as OpenSTA reads it against the circuit, `flow/power_check.py --figures` | 10 % of the circuit's energy per clock period, at least 1 fJ, in each activity | toggle +10.5 % and idle -10.5 % (fail), +9.5 % and -9.5 % (pass); where the floor governs +1.05 fJ and -1.05 fJ (fail), +/-0.95 fJ (pass); one activity without figures (fail); each with the other activities equal |
| `model_timing/` | the models' specify numbers against the Liberty, `flow/model_check.py gate_fixture --timing-report` on `gate_fixture.v` (a latch model) with OpenSTA's report of `base.report` | each number within half the model's 1 ps precision (0.5 ps) of OpenSTA's value | per `cases.txt`, one value of the report put 0.525 ps off the model's number each way (fail, on that item alone) and 0.475 ps each way (pass), for a rise delay, a fall delay, a setup, a hold and a width limit; the report unchanged (pass) |
| `sim_levels/` | the function check's logic levels, `flow/sim.py` at tt on `levels.spice` (a stand-in: Y = A at levels set exactly by a behavioural source, Z = B at the rails), run by `tests/sim_levels_gate.py` | every output within 10 % of the rail its FUNCTION or EXPECT predicts, every input within 10 % of a rail (0.18 V at 1.80 V) | Y's low at 10.5 % and its high at 89.5 % of VPWR under the walk (fail, on Y alone), 9.5 % and 90.5 % (pass); input A held by a hand-written stimulus at 10.5 % and 89.5 % at the EXPECT times (fail, on A alone), 9.5 % and 90.5 % (pass); the case c-sim-levels's levels_105 (fail on Y) and levels_095 (pass); copies of flow/ with the case's thresholds at 45 %/55 % and with the inputs at an EXPECT left unjudged (`tests/sim_levels_patches/`) must each break one of those verdicts |
| `block_sdc/` | the block's constraints against its spec, `flow/orfs/block_constraints.py` on `base/` (a run's SDCs as write_sdc writes them, its step logs, its ports and generators) with one text changed per case of `cases.txt` (`tests/block_sdc_gate.py`) | each number equal to `block/rebank_regfile.spec`'s within write_sdc's resolution (0.00005 ns); nothing unstated | the clock's period +/-0.0001 ns after CTS and + before (fail), +/-0.00004 (pass); one input port's and one output port's delay +/-0.0001 (fail), +/-0.00004 (pass), min alone, max alone, rise alone off (fail); a port without its delay, the clock port with one, the falling edge (fail); one generator's clock missing, its edges, pin (PB), source, master, an -edge_shift, one on another cell (fail); one clock not propagated after CTS, one propagated before (fail); a derate 1.0001 and 0.9999, early and late (fail), 1.00004 and 0.99996 (pass); a max_transition, max_capacitance, max_fanout, clock uncertainty, load, false path (fail); another design name; one step reading a Liberty of another corner, one more, one fewer, another RC script, none, other OpenRCX rules (fail); the design's SDC read and not restated, an SDC from outside the results (fail) |
| `margin/` | pulse margin, `flow/margin.py verdict --grid tt:27:1.80` | margin > 0 ps, no flag | -1 ps (fail), +1 ps (pass), a positive margin with a runt flag (fail) |

The files are written as sources (their comments say what each holds); nothing here is generated.
