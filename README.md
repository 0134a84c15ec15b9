# Rebank

Rebank is an add-on standard-cell library for SkyWater SKY130 that fits in `sky130_fd_sc_hd` rows (unithd site, 2.72 µm).
Each cell is a hand-written CDL netlist plus a small spec; the Rust generator `rebank` (crates/rebank) places and routes it with a z3 model and writes GDS, Magic and LEF views.
Every cell is signed off with Magic and KLayout DRC, netgen LVS, ngspice and OpenROAD, and compared with the kit's own cells.

## On a fresh machine

Needs cargo, magic, netgen, ngspice, klayout, openroad, iverilog on PATH and `$PDK_ROOT` set (libz3-dev is installed if missing).

```sh
make                  # build the library: the generator, then every cell in cells/*/
make -j$(nproc) test  # run all the tests; ends with "N passed, N failed"
```

`make reports/inv.md` rewrites the inverter report; `.ci/run` is the CI entry point (it runs `make test`).

## How a cell is made

`rebank build <cell>` reads `cells/<cell>/<cell>.cdl` and `.spec` (`crates/rebank/src/netlist.rs`), places the
transistors in two rows with a SAT model of column order, orientation and diffusion sharing (`place.rs`,
narrowest width first, then fewest gate breaks, then least net span), draws diffusion, gates, contacts and the
legal poly-contact candidates (`layout.rs`), routes li1/met1 on a 0.115 x 0.17 um grid (`route.rs`: maze-routed
candidate trees per net, and a SAT model that picks one clash-free tree per net), re-checks the geometry and the
connectivity in Rust against the rule table (`rules.rs`, `check.rs`), and only then writes GDS, .mag and LEF
(`gds.rs`, `mag.rs`, `lef.rs`).  z3 is reached only through the solver shim (`solver.rs`).

## What lands where

- `build/` (git-ignored): GDS, Magic views, generator stats, extraction, sign-off stamps and logs, simulations, test logs.
- `lef/`, `lib/`, `reports/` (committed): the LEF views, Liberty files (`make lib`, see `flow/README-char.md`) and reports.
- `cells/<cell>/`: the inputs of one cell (`<cell>.cdl`, `<cell>.spec`); a new folder is picked up with no code change.
- `flow/`: the per-cell sign-off scripts and `flow/checks.mk` (see `flow/README.md`); `tests/`: the test runner and cases.

## Note on gds21 / lef21

crates.io only serves 3.0.0 pre-releases of `gds21` and `lef21`, so they are pinned to `=3.0.0-pre.2`.
lef21 writes the macro header as `MACRO name ;`, which other LEF readers reject; the LEF writer strips the `;`.
