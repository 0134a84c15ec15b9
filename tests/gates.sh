#!/usr/bin/env bash
# tests/gates.sh: every gate of the flow against its fixtures just past and just inside its limit
# (tests/cases/gates/, README there).  Each fixture goes through the gate's own code, unchanged:
#   drc/*.txt      Magic drc(full) and the kit's KLayout deck (tests/drc_gate.sh), 0 errors
#   interp/*.json  check (b), the Liberty against its simulation, flow/lib_check.py interp --sims, on interp/gate_fixture.lib
#   clkq/*.txt     the CLK->Q gate, flow/clkq.py --measured (ratio to dfxtp_1 at most 1.2)
#   power/*.txt    the power check, flow/power_check.py --figures (OpenSTA within 10 % of the circuit, at least 1 fJ)
#   margin/*.tsv   the pulse margin gate, flow/margin.py verdict on a one-point grid (margin > 0, no flag)
#   sim_levels/*.sp the function check's logic levels, flow/sim.py at tt on stand-ins with exactly set levels (10 %
#                  of a rail), the case c-sim-levels's two benches, and copies of flow/ with a deliberate bug in the
#                  levels that must break a verdict (tests/sim_levels_gate.py)
#   block_sdc/cases.txt      the block's constraints, flow/orfs/block_constraints.py on a base run (results, logs)
#                  with one text changed per case (tests/block_sdc_gate.py), to write_sdc's resolution (0.00005 ns)
#   model_timing/cases.txt   the models' specify numbers against OpenSTA's values, flow/model_check.py --timing-report
#                  on gate_fixture.v with base.report put off by one value per case (within half of 1 ps)
# Each fixture says what it must give (`expect pass|fail`); a failing case must fail for its own reason (the
# entry it puts off, the ratio, the failing row), not for another.  Prints `PASS gates/<family>/<case>[/<engine>]`
# or `FAIL ... (why)` per case.  Exit 1 if any failed.  Run from the repository root.
set -u -o pipefail
G=tests/cases/gates
out=build/gates
mkdir -p "$out"
nfail=0
say() { if [ -z "$2" ]; then echo "PASS $1"; else echo "FAIL $1 ($2)"; nfail=$((nfail + 1)); fi; }

# ---- DRC: both engines, cases in parallel (tests/drc_gate.sh) ------------------------------------------------
while read -r l; do
  echo "$l"; [[ "$l" == PASS\ * ]] || nfail=$((nfail + 1))
done < <(tests/drc_gate.sh "$G"/drc/*.txt 2>&1 | grep -E '^(PASS|FAIL) ' | sort -k2,2)

# ---- the Liberty against its simulation (b) -------------------------------------------------------------------
for f in "$G"/interp/*.json; do
  c=$(basename "$f" .json) name=gates/interp/$c
  want=$(sed -n 's/^ "expect": "\(pass\|fail\)".*/\1/p' "$f")
  entry=$(sed -n 's/^ "flagged": "\([a-z_]*\)".*/\1/p' "$f")
  r=0; o=$(python3 flow/lib_check.py interp "$G/interp/gate_fixture.lib" --cells gate_fixture \
             --sims "$f" --out "$out/interp" 2>&1) || r=$?
  flagged=$(tr ' ' '\n' <<<"$o" | grep '!$' | sed 's/=.*//; s/.*://' | sort -u | paste -sd' ' -)
  if [ "$want" = pass ]; then
    [ $r -eq 0 ] && [[ "$o" == "LIBCHECK interp gate_fixture PASS "* ]] && say "$name" "" || say "$name" "expected PASS, rc=$r: ${o:0:200}"
  elif [ $r -eq 1 ] && [[ "$o" == "LIBCHECK interp gate_fixture FAIL "* ]] && [ "$flagged" = "$entry" ]; then say "$name" ""
  else say "$name" "expected FAIL on $entry alone, rc=$r, flagged '$flagged': ${o:0:200}"; fi
done

# ---- CLK->Q -----------------------------------------------------------------------------------------------
for f in "$G"/clkq/*.txt; do
  c=$(basename "$f" .txt) name=gates/clkq/$c
  want=$(sed -n 's/^#@ expect \(pass\|fail\)$/\1/p' "$f")
  r=0; o=$(python3 flow/clkq.py --measured "$f" --cell rebank_detff_1 --limit 1.2 2>&1) || r=$?
  if [ "$want" = pass ]; then
    [ $r -eq 0 ] && [[ "$o" == "CLKQ rebank_detff_1 ss PASS "* ]] && say "$name" "" || say "$name" "expected PASS, rc=$r: ${o:0:200}"
  elif [ $r -eq 1 ] && [[ "$o" == "CLKQ rebank_detff_1 ss FAIL worst="*" ratio="* ]]; then say "$name" ""
  else say "$name" "expected FAIL on the ratio, rc=$r: ${o:0:200}"; fi
done

# ---- power as OpenSTA reads it against the circuit ----------------------------------------------------------
for f in "$G"/power/*.txt; do
  c=$(basename "$f" .txt) name=gates/power/$c act=${c%%_*}
  want=$(sed -n 's/^#@ expect \(pass\|fail\)$/\1/p' "$f")
  r=0; o=$(python3 flow/power_check.py "$G/power" --corner tt --cells gate_fixture --figures "$f" 2>&1) || r=$?
  if [ "$want" = pass ]; then
    [ $r -eq 0 ] && [[ "$o" == "LIBCHECK power gate_fixture PASS "* ]] && say "$name" "" || say "$name" "expected PASS, rc=$r: ${o:0:200}"
  elif [ $r -eq 1 ] && [[ "$o" == "LIBCHECK power gate_fixture FAIL "*": off in $act" ]]; then say "$name" ""
  else say "$name" "expected FAIL on $act alone, rc=$r: ${o:0:200}"; fi
done

# ---- the function check's logic levels ------------------------------------------------------------------------
while read -r l; do
  echo "$l"; [[ "$l" == PASS\ * ]] || nfail=$((nfail + 1))
done < <(python3 tests/sim_levels_gate.py --out "$out/sim_levels" 2>&1 | grep -E '^(PASS|FAIL) ' || echo "FAIL gates/sim_levels (tests/sim_levels_gate.py printed no verdict)")

# ---- the block's constraints against its spec ------------------------------------------------------------------
while read -r l; do
  echo "$l"; [[ "$l" == PASS\ * ]] || nfail=$((nfail + 1))
done < <(python3 tests/block_sdc_gate.py cases "$out/block_sdc" 2>&1 | grep -E '^(PASS|FAIL) ' || echo "FAIL gates/block_sdc (tests/block_sdc_gate.py printed no verdict)")

# ---- pulse margin -------------------------------------------------------------------------------------------
for f in "$G"/margin/*.tsv; do
  c=$(basename "$f" .tsv) name=gates/margin/$c
  want=$(sed -n 's/^#@ expect \(pass\|fail\)$/\1/p' "$f")
  r=0; o=$(python3 flow/margin.py verdict "$f" --grid tt:27:1.80 2>&1) || r=$?
  if [ "$want" = pass ]; then
    [ $r -eq 0 ] && [[ "$o" == "MARGIN $c PASS "* ]] && say "$name" "" || say "$name" "expected PASS, rc=$r: ${o:0:200}"
  elif [ $r -eq 1 ] && [[ "$o" == "MARGIN $c FAIL "*"row(s) failing" ]]; then say "$name" ""
  else say "$name" "expected FAIL on a row, rc=$r: ${o:0:200}"; fi
done
# ---- the models' specify numbers against the Liberty (OpenSTA's report read from the case) ------------------
M=$G/model_timing
while IFS='|' read -r c want typ arc value; do
  c=${c// /} want=${want// /} typ=$(echo $typ) arc=$(echo $arc) value=${value// /} name=gates/model_timing/$c
  mkdir -p "$out/model_timing"
  rep=$out/model_timing/$c.report
  # the base report with the value under that arc type and arc put to the case's
  awk -v typ="$typ" -v arc="$arc" -v val="$value" '
    /^Arc type: / { t = substr($0, 11) }
    $0 == arc && t == typ { hit = 1 }
    hit && /^(Delay|Check) = / { sub(/= .*/, "= " val); hit = 0; n++ }
    { print } END { if (n != 1) exit 3 }' "$M/base.report" > "$rep" || { say "$name" "the case's arc is not in base.report once"; continue; }
  r=0; o=$(python3 flow/model_check.py gate_fixture --timing-report "$rep" --model "$M/gate_fixture.v" \
             --spec "$M/gate_fixture.spec" 2>&1) || r=$?
  # the one item the case puts off, as the gate names it: D^->Q^ for a delay, setup(Pv,D^) for a limit
  a=${arc// /}
  case $typ in setup|hold|width) item="$typ(${a%%->*},${a#*->})" ;; *) item=$a ;; esac
  flagged=$(sed -n 's/^MODEL_TIMING gate_fixture FAIL [^:]*: //p' <<<"$o" | tr ';' '\n' | awk '{print $1}' | paste -sd' ' -)
  if [ "$want" = pass ]; then
    [ $r -eq 0 ] && [[ "$o" == "MODEL_TIMING gate_fixture PASS "* ]] && say "$name" "" || say "$name" "expected PASS, rc=$r: ${o:0:200}"
  elif [ $r -eq 1 ] && [ "$flagged" = "$item" ]; then say "$name" ""
  else say "$name" "expected FAIL on $item alone, rc=$r, flagged '$flagged': ${o:0:200}"; fi
done < <(grep -v -E '^[[:space:]]*(#|$)' "$M/cases.txt")
[ "$nfail" -eq 0 ]
