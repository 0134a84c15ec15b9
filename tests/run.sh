#!/usr/bin/env bash
# tests/run.sh: run every Rebank test (this is what `make test` calls).
#
# Prints one line per test, `PASS name` or `FAIL name (why)`, a time line per stage, and ends with
# exactly `N passed, N failed`.  Exit status 1 if any test failed.  Two more kinds of line, counted in neither:
#   MISS name (...)          a listed miss (tests/misses.txt): a test case that fails today and stays in the run; a row
#                            of the unmet list.  A listed test that passes or is not reached fails (misses/<test>).
#   SKIP name [kind] (why)   a check that does not exist for this item (a one-input cell has no input pair to
#                            swap); the unmet list gives each kind one row with its items and why.  Never a PASS.
# A helper script's lines are taken only if its exit status agrees with them (non-zero exactly when one is a
# FAIL) and it printed as many as it must; a list a stage reads (the cells, the pulse pairs, the CLK->Q cells, the
# kit's pin-access cells) that comes out empty or short fails (lists/<name>).
#
# Stages (logs in build/test/):
#   build      make -k all: the generator and every cell in cells/*/       build/<cell>
#              lef/<cell>.lef as rebuilt equals its committed copy (git HEAD)  lef_committed/<cell>
#              cdl/<cell>.cdl (the CDL view every LVS reads: cells/<cell>/<cell>.cdl with its {name}s filled in
#              from the spec, flow/cdl_resolve.py) as regenerated equals its committed copy  cdl_committed/<cell>
#              build/gds/<cell>.gds and build/mag/<cell>.mag hash (sha256) to the lines of the committed
#              reports/layout-digests.txt (git HEAD): the generator writes the same bytes from the same inputs, in any
#              run, on any machine, as the committed LEF shows for the LEF view   determinism/<cell>
#              (this run's lines: build/layout-digests.txt; make layout-digests copies them after a generator change)
#   cargo      cargo test --release                                        cargo_test
#   signoff    make -k signoff signoff-damage signoff-kit signoff-selftest (flow/checks.mk):
#                signoff/<cell>/<check>   drc_magic drc_klayout drc_feol ext lvs xor_kit lef ports pin_access sim_<corner>
#                                       (drc_feol: the front-end rules of the kit's sky130A.lydrc between taps and in
#                                       the array, flow/klayout_feol.sh; sky130A_mr.drc has no implant enclosure)
#                damage/<cell>/<fault>    each planted fault caught by its check
#                lvs_damage/<cell>/{w,l}_{past,inside}_{up,down}, ports_{swapped,own}   LVS alone against copies of the
#                                       CDL view: W or L 1.05 x the netgen setup's tolerance off (must fail), 0.95 x
#                                       (must pass); two ports exchanged in the .subckt line (must fail), the
#                                       declared order (must pass) (tests/lvs_damage.py)
#                implant_damage/<cell>/psdm_{past,inside}   psdm pulled back one grid step past n/psdm.5a (DRC must
#                                       fail: drc_feol names n/psdm.5a) and to the rule exactly (must pass)
#                kit/<kit cell>/sim_<corner>, kit/<kit cell>/pin_access, selftest/standin_inv_1
#   liberty    make -k lib-check (flow/char.mk), for each corner K of LIB_CORNERS (all six: tt ss ff ssn40 fs sf;
#              lists/lib_corners fails if one is missing, lists/lib_files if a committed lib/ file is no corner's):
#                char/<cell>/K          characterization (build/char/<cell>/K.json)
#                lib/K/liberty          build/lib/rebank__<K>.lib written
#                lib/K/sta/<cell>       (a) OpenSTA reads it and times a path through the cell
#                lib/K/interp/<cell>/<kind>   (b) every entry of the kind (delay, transition, power, capacitance,
#                                       constraint) against a simulation of its own (flow/lib_resim.py), at the
#                                       corners of RESIM_CORNERS (tt ss); the others: SKIP
#                lib/K/equal            (c) the committed lib/ file equals the regenerated one
#                lib/K/damage_interp/<cell>/<kind>   (d) every entry of the kind halved (tests/lib_halved.py): (b) must
#                                       reject it; lib/K/damage_sta/<cell>: every timing group removed: (a) must
#                lib/K/damage_equal     a copy of the committed file with two rows of rebank_plat_1's D->Q cell_rise
#                                       halved (tests/committed_damage.py): (c) must reject it
#                lib/K/power/<cell>     OpenSTA's power of one instance from the Liberty against the extracted
#                                       netlist under the same activities (D idle, changing at every active edge,
#                                       pseudo-random), within 10 % or 1 fJ per clock period (flow/power_check.py);
#                                       a cell whose input pins have no energy of their own: SKIP
#                lib/K/damage_power/<cell>   a copy with every output internal power doubled (tests/power_damage.py)
#                                       must fail it
#                plat_mpw/<latch>/K     the case c-plat-mpw0's deck (tests/plat_mpw_case.py) with the Liberty's
#                                       min_pulse_width of P: a 0 captured within 1.10 x the nominal delay
#                case/c-arc-delay-half, arc_delay_half/<cell>   the case's patch on a copy, one cell per class
#                                       characterized by the copy at tt: the copy's check (b) must fail its delays
#                                       (tests/arc_delay_half_case.py)
#                power/case/c-detff-power   the case's own OpenSTA script on the tt Liberty against the circuit
#                                       (tests/detff_power_case.py), and on the doubled copy (must fail)
#                                       damage/power/case_output_power_doubled
#   yosys_map  flow/yosys_map.py: synthesis never picks a pulse-family cell:
#                yosys_map/dont_use     every latch/flipflop/pulsegen cell (specs' lib_class) has dont_use in all lib/*.lib
#                yosys_map/rebank, yosys_map/kit+rebank   Yosys maps tests/cases/yosys_map/flops.v (posedge flops, a
#                                       latch) with the tt Liberty alone / with the kit's as ORFS does: no Rebank cell
#                damage/yosys_map/{dont_use,rebank}/no_dont_use_by_yosys_map, damage/yosys_map/kit+rebank/
#                no_dont_use_half_area_by_yosys_map   copies without dont_use (+ areas halved) must fail on rebank_detff
#   mag_views  each cell's .mag view extracted by Magic and matched by netgen against its CDL
#   models     each cell's Verilog model through Icarus against its bench's FUNCTION, or its EXPECT samples
#              driven by the bench's own PWL sources (flow/model_check.py):  model/<cell>
#                damage/<cell>/model_{invert_out,stuck_in}_by_model_check   damaged model copies must fail
#              no x/z at any output from the first active edge on, inputs known from time 0 (cells with a clock
#              or pulse input; model_check.py --no-x): model_x/<cell>; a combinational cell: SKIP
#                damage/<cell>/model_x_start_by_model_x   the previous-clock register starting at X (the old
#                                       detff models' defect) must fail it; a latch keeps none: SKIP
#   pulse      make -k margin-check (flow/margin.mk): margin/<dpgen>+<plat> (flow/pulse.py on the extracted
#              netlists, full grid, every margin > 0), damage/<dpgen>+<plat>/{pulse_collapsed,margin_short}_by_pulse
#              (the generator's delay inverter cut short, the latch's clock-gated devices slowed, in copies: must fail), clkq/<cell> (cells with clkq_limit)
#   views      make -k views-check (flow/views.mk):
#                datasheet/<cell>       docs/datasheets/<cell>.md equals the regenerated page (+ its PNG)
#                datasheet/set, datasheet/selftest/<fault>   one page per cell; damaged inputs rejected
#                all_array/drc          every cell + taps + kit inv_1 in two abutted rows: Magic and KLayout 0
#                all_array/<fault>      no taps, a rail gap, taps at row ends only: caught; long row clean
#                model_arcs/<cell>      specify paths == Liberty arcs (all lib/*.lib), iverilog -gspecify runs
#                model_timing/<cell>    every specify number == OpenSTA's on the run's tt Liberty at 53.1 ps and 5 fF,
#                                       within 0.5 ps: delays as Icarus (-gspecify) shows them, every arc seen; limits
#                                       as written (Icarus checks none) (flow/model_timing.py)
#                model_written/<cell>   cells/<cell>/<cell>.v == what make models writes from that Liberty
#                damage/<cell>/{path_rise,path_fall}_{late,early}, path_rise_fall_swapped, {setup,hold,width}_{up,down}
#                                       (the limits the cell's class has)_by_model_timing: one number 1 ps off, or
#                                       rise and fall exchanged; damage/<cell>/number_changed_by_model_written
#                verilog_delay/case/c-verilog-delay   the case's bench as filed (tests/fixtures/) on the run's tt
#                                       Liberty; damage/verilog_delay/case_fall_late: on a copy 1 ps late (must fail)
#                model_delays/refuses/<case>   make models' writer refuses a model it cannot fill, one line naming
#                                       file and line, nothing written (tests/model_delays_test.sh)
#                model_sdf/rebank_inv_1/<ss library>   OpenSTA's SDF of the run's ss Liberty annotated in Icarus gives
#                                       OpenSTA's delay, not the model's tt one (tests/model_sdf_test.py)
#                damage/<cell>/{noarc,extraarc}_by_model_arcs, damage/<cell>/{input_swap,inner_cut} (a cell with
#                                       one input, or no inner net: SKIP)
#                selftest/standin_a21oi_1/{input_swap,inner_cut}   the logic faults on a 3-input stand-in
#   reports    make -k reports-check (flow/reports.mk): each committed report R (inv, pulse, char_kit) equals the
#              one written from this run's results (build/reports/R.md)  reports/R;  fixed damages of a copy of
#              reports/R.md (tests/committed_damage.py: the smallest pulse margin doubled, a CLK->Q, a delay halved)
#              must fail that check  reports/R/<damage>;  no make rule writes a committed file that a check compares
#              with the run's copy (lib/, docs/datasheets/, these reports, unmet.md, cells/<cell>/<cell>.v)  committed_no_rule/<file>, and a
#              planted copy rule is seen  damage/committed_no_rule/copy_rule;  reports/pulse-sweep.md is not written
#              again (SKIP)
#   block      make block-check (flow/block.mk): the block of block/ (every Rebank cell, kit logic) through
#              OpenROAD-flow-scripts' synth, floorplan, place and cts, configured with the make blocks of
#              docs/using-rebank.md themselves (flow/orfs/doc_config.py), every hook seen to run with the Rebank
#              instances it must hold  block/hooks;  then grt, route and finish: every SDC the run wrote or read,
#              and each step's Liberties, RC and OpenRCX rules, held to block/rebank_regfile.spec
#              (flow/orfs/block_constraints.py)  block/constraints;  the case c-block-sdc (tests/fixtures/): its SDC
#              over block/constraint.sdc in a copy, whose own run and check must fail the clock, delays and
#              generated clocks  case/c-block-sdc (tests/block_sdc_case.py);  the router's violations 0
#              block/route_drc, the merged GDS 0 in Magic drc(full) and the kit's KLayout deck
#              block/drc_magic, block/drc_klayout, and LVS of its Magic extraction against the power-aware
#              netlist (kit spice and cdl/), every Rebank cell compared  block/lvs;  a copy with a li1 box one grid
#              step under li.3 in a Rebank cell must fail both DRC engines
#              block/damage/rebank_regfile/spacing_by_{magic,klayout}_drc, one with a routed met2 segment of a
#              Rebank net cut must fail LVS  block/damage/rebank_regfile/netcut_by_lvs (tests/block_damage.py);
#              route_drc.py on its cases  route_drc/selftest/<case>;  each hook line of the document put into make's environment
#              and sourced as ORFS does, in copies of the case c-hook-paths (tests/fixtures/)  doc_hooks/<VAR>, the
#              case as filed still failing  doc_hooks/case_as_filed, the document with a comment after a hook path
#              refused  damage/doc_hooks/comment_after_path (tests/doc_hooks.sh);  block_hooks.py on its fixtures,
#              one line changed per copy  block_hooks/selftest/<case>
#   bad_input  tests/cases/bad_input/*: the generator must refuse with one error line, writing nothing
#              tests/cases/bad_cdl/*: cdl_resolve.py refuses a {name} without a value (one line, no file), lvs.sh
#              a schematic that still holds a {name} (one line, before netgen)   bad_cdl/<case>
#   gates      tests/gates.sh: each gate (DRC in both engines, Liberty interpolation, CLK->Q, pulse margin, the function
#              check's logic levels with the case c-sim-levels and its deliberate bugs, the block's constraints) on its
#              fixtures in tests/cases/gates/, one case just past its limit (must fail) and its twin just inside;
#              tests/gate_inputs.sh: each gate on its input removed or garbled (must fail); tests/port_order_test.sh:
#              every view's port order, and copies of each view with two ports exchanged (must fail)
#   extremes   tests/extremes/run.py: each place in flow/ that picks a worst, least or greatest value a gate judges,
#              a page reports or the Liberty holds (the datasheet's smallest margin per corner, the Liberty's worst
#              `when` state and clock edge, the bench's worst edge, the largest input capacitance, the slower CLK->Q
#              ...), run on unequal inputs with a known answer in both orders  extreme/<site>;  every min/max call in
#              flow/*.py belongs to a site or is listed as picking no reported value  extreme/lint;  each line of
#              tests/extremes/damage.txt, a deliberate min/max swap (one per site, and the case c-margin-minmax from
#              tests/fixtures/) applied to a copy of flow/, must fail its site  damage/extreme/<patch>
#   tools      the Makefile's tool check with magic removed from PATH, with PDK=nokit; Python imports only
#              the standard library (tests/hygiene.py); every script that reads the kit, without PDK_ROOT, stops
#              with one line (tests/no_pdk_root.sh)
#   unmet      every ngspice run of this test run on one thread (tests/hygiene.py threads); flow/unmet.py writes
#              build/unmet.md from docs/product.txt, the specs' goals and this run's results ($T/results.txt),
#              which must equal the committed reports/unmet.md (make unmet copies it); its own cases
#              (tests/unmet_test.py).  The list is printed just before the closing line.
#
# A check counts as passed only if its stamp build/check/<cell>/<check>.ok exists and `make -q` says
# it is up to date with its inputs (a stamp left over from an older run of other inputs does not count).
set -u -o pipefail
cd "$(dirname "$0")/.."

T=build/test
mkdir -p "$T"
CORNERS=${SIM_CORNERS:-tt ss}
KIT_CELLS="sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__inv_2"
CELLS=()
for d in cells/*/; do [ -d "$d" ] && CELLS+=("$(basename "$d")"); done
NPROC=$(nproc)

# Under `make -jN test` the sub-makes share make's jobserver; run alone, use every CPU.
if [[ "${MAKEFLAGS:-}" == *jobserver* ]]; then J=(); else J=(-j"$NPROC"); fi
MK=(make --no-print-directory "SIM_CORNERS=$CORNERS")
STANDIN_VARS=(GDS_DIR=build/standin/gds LEF_DIR=build/standin/lef CDL_DIR=build/standin/cells CDLVIEW_DIR=build/standin/cdl
              BENCH_DIR=build/standin/cases)

npass=0 nfail=0 nmiss=0 stage_times=()
: > "$T/results.txt"          # every PASS/FAIL/MISS/SKIP line of this run (flow/unmet.py reads it)
# Listed misses (tests/misses.txt, `<test> | <why>`): a test case that fails today stays in the run; its FAIL line
# becomes `MISS <test> (...)`, a row of the unmet list that does not fail the run.  A listed test that passes, or
# that the run never reaches, fails: the list cannot go stale.
declare -A MISS=() MISS_SEEN=()
MISS_BAD=()
while IFS= read -r l; do
  if [[ "$l" =~ ^([^[:space:]|]+)[[:space:]]*\|[[:space:]]*([^[:space:]].*)$ ]]; then MISS[${BASH_REMATCH[1]}]=${BASH_REMATCH[2]}
  else MISS_BAD+=("$l"); fi
done < <(grep -v -E '^[[:space:]]*(#|$)' tests/misses.txt)
record() {                    # a line into the log and the results
  echo "$1"
  echo "$1" >> "$T/results.txt"
}
emit() {                      # emit "PASS name" | "FAIL name (why)"
  local l=$1 name why
  name=$(awk '{print $2}' <<<"$l")
  if [ -n "${MISS[$name]+listed}" ]; then
    MISS_SEEN[$name]=1
    case $l in
      FAIL\ *) why=${l#FAIL $name }; why=${why#(}; l="MISS $name (listed in tests/misses.txt: ${MISS[$name]}; ${why%)})" ;;
      PASS\ *) l="FAIL $name (listed in tests/misses.txt as a miss, but it passes: take it off the list)" ;;
    esac
  fi
  record "$l"
  case $l in PASS\ *) npass=$((npass + 1)) ;; MISS\ *) nmiss=$((nmiss + 1)) ;; *) nfail=$((nfail + 1)) ;; esac
}
skip() {                      # skip NAME KIND WHY: a check that does not exist for this item (no PASS, no FAIL);
  record "SKIP $1 [$2] ($3)"  # flow/unmet.py lists each KIND with its items and reasons as one row
}
helper() {                    # helper NAME WANT CMD...: the PASS/FAIL lines a helper script prints, emitted; the
  local name=$1 want=$2 out rc n f; shift 2   # helper must print WANT of them (any number >= 1 if WANT is 0), and
  out=$("$@" 2>&1); rc=$?                     # exit non-zero exactly when one is a FAIL
  local lines; lines=$(grep -E '^(PASS|FAIL) ' <<<"$out")
  while IFS= read -r l; do [ -n "$l" ] && emit "$l"; done <<<"$lines"
  n=$(grep -c . <<<"$lines"); f=$(grep -c '^FAIL ' <<<"$lines")
  if [ "$n" -eq 0 ] || { [ "$want" -gt 0 ] && [ "$n" -ne "$want" ]; } || { [ $rc -ne 0 ] && [ "$f" -eq 0 ]; } || { [ $rc -eq 0 ] && [ "$f" -gt 0 ]; }; then
    emit "FAIL $name (exit status $rc with $n result lines, $f failing, expected $([ "$want" -gt 0 ] && echo "$want" || echo 'at least 1'): $(grep -vE '^(PASS|FAIL) ' <<<"$out" | grep . | tail -1 | cut -c1-160))"
  fi
}
need_list() {                 # need_list NAME "GOT" "EXPECTED": a list a stage reads must not be empty or short
  local name=$1 got=$2 want=$3 x missing=()
  for x in $want; do [[ " $got " == *" $x "* ]] || missing+=("$x"); done
  if [ -z "${got// /}" ]; then emit "FAIL lists/$name (empty: its tests would be dropped)"
  elif [ ${#missing[@]} -gt 0 ]; then emit "FAIL lists/$name (short: ${missing[*]} missing from '$got')"
  else emit "PASS lists/$name ($(wc -w <<<"$got") entries: $got)"; fi
}
stage_begin() { stage=$1; t0=$(date +%s.%N); touch "$T/$stage.start"; }
stage_end() {
  local s; s=$(awk -v a="$t0" -v b="$(date +%s.%N)" 'BEGIN { printf "%.1f", b - a }')
  echo "TIME $stage ${s}s"
  stage_times+=("$stage ${s}s")
}
uptodate() { "${MK[@]}" -q -o deps "$@" >/dev/null 2>&1; }
make_value() { "${MK[@]}" -s -f Makefile -f - print-value <<<"print-value: ; @echo $1" 2>/dev/null; }   # a make expression's value
fresh() { [ -f "$1" ] && [ "$1" -nt "$T/$stage.start" ]; }   # written during this stage
why_failed() {                # why_failed STAMP: one-line reason from the check's log
  local log=$1.log
  if ! fresh "$log"; then echo "not run: an input or prerequisite failed, see $T/$stage.log"; return; fi
  local w
  w=$(grep -E 'FAIL|MISSED|[Ee]rror|^(MAGIC|KLAYOUT)_DRC \S+ [1-9]' "$log" | head -2 | tr '\n' ' ')
  [ -n "$w" ] || w=$(grep . "$log" | tail -1)
  echo "${w:0:240}"
}
check_stamp() {               # check_stamp NAME STAMP [make variables...]
  local name=$1 stamp=$2; shift 2
  if [ -f "$stamp" ] && uptodate "$@" "$stamp"; then emit "PASS $name"
  else emit "FAIL $name ($(why_failed "$stamp"))"; fi
}

src_of() {                    # src_of STAMP: the stamp if it is up to date, else its log if written in this stage
  if [ -f "$1" ] && uptodate "$1"; then echo "$1"; elif fresh "$1.log"; then echo "$1.log"; fi
}
verdict_item() {              # verdict_item NAME SRC WORD KEY: PASS if SRC holds `WORD KEY`, else FAIL with its
  local name=$1 src=$2 word=$3 key=$4 m                 # `MISSED|REJECTED KEY` line, or why it was not reached
  if [ -z "$src" ]; then emit "FAIL $name (not run: an input failed, see $T/$stage.log)"
  elif grep -qE "^$word $key( |:|$)" "$src"; then emit "PASS $name"
  elif m=$(grep -m1 -E "^(MISSED|REJECTED) $key" "$src"); then emit "FAIL $name (${m:0:240})"
  else emit "FAIL $name (not reached: $(grep -m1 -E 'MISSED|REJECTED|FAIL| ERROR |[Ee]rror' "$src" | cut -c1-200))"; fi
}
twins() {                     # twins STAMP CELL PREFIX CHECK NAME:WORD...: a damaged copy the check must fail (WORD
  local src c=$2 pre=$3 chk=$4 item; src=$(src_of "$1"); shift 4   # CAUGHT) or a twin it must pass (PASSED)
  for item in "$@"; do verdict_item "$pre/$c/${item%:*}" "$src" "${item#*:}" "$c ${item%:*} by $chk"; done
}

check_pin_access() {          # check_pin_access NAME STAMP: as check_stamp, with the access points per pin
  if [ -f "$2" ] && uptodate "$2"; then
    emit "PASS $1 ($(awk '/^PINACCESS_PIN /{printf "%s%s %s", (n++ ? ", " : "access points: "), $3, $4}' "$2"))"
  else emit "FAIL $1 ($(why_failed "$2"))"; fi
}

items() {                     # items STAMP SUBJECT PREFIX KEY...: one line per KEY from the stamp's lines.  A key the
  local src subj=$2 pre=$3 key name l; src=$(src_of "$1"); shift 3   # check says does not exist here (`NA`)
  # fails, unless NA_SKIP=1: then it is no test at all, a skip of the kind PREFIX's last part / KEY (an unmet row)
  for key in "$@"; do
    name="$pre/${key// by /_by_}"
    if [ -n "$src" ] && ! grep -qE "^CAUGHT $subj $key( |:|$)" "$src" && l=$(grep -m1 -E "^NA $subj $key " "$src"); then
      if [ "${NA_SKIP:-0}" = 1 ]; then skip "$name" "${pre%%/*}/${key// by /_by_}" "${l#NA $subj $key }"
      else emit "FAIL $name (the check does not run here: ${l:0:200})"; fi
    else verdict_item "$name" "$src" CAUGHT "$subj $key"; fi
  done
}

# ---- build ---------------------------------------------------------------------------------------
stage_begin build
digests=()                    # this run's lines of reports/layout-digests.txt
[ ${#MISS_BAD[@]} -eq 0 ] && emit "PASS misses/list (${#MISS[@]} listed)" \
  || emit "FAIL misses/list (tests/misses.txt: a line that is not '<test> | <why>': ${MISS_BAD[0]:0:160})"
need_list cells "${CELLS[*]}" ""
"${MK[@]}" -k "${J[@]}" all >"$T/build.log" 2>&1
# The CDL views once more, by the same rule, into a scratch folder: regenerated whatever the timestamps say
# (a committed cdl/C.cdl newer than its inputs is not remade by make all).
rm -rf "$T/cdl"
"${MK[@]}" -k "${J[@]}" CDLVIEW_DIR="$T/cdl" $(printf "$T/cdl/%s.cdl " "${CELLS[@]}") >"$T/cdl.log" 2>&1
if uptodate target/release/rebank; then emit "PASS build/rebank"
else emit "FAIL build/rebank (cargo build failed, see $T/build.log: $(grep -m1 -E '^error|\*\*\*' "$T/build.log"))"; fi
for c in "${CELLS[@]}"; do
  if uptodate "build/gds/$c.gds" "build/mag/$c.mag" "lef/$c.lef" "build/stats/$c.txt" "cdl/$c.cdl"; then emit "PASS build/$c"
  else
    e=$(grep -m1 -E "^rebank: error:.*\b$c\b|^make: error: cells/$c/|^cdl_resolve: cells/$c/" "$T/build.log")
    emit "FAIL build/$c (${e:-not built, see $T/build.log})"
  fi
  # The committed LEF and CDL views must be what the flow writes today (git's copy at HEAD against the one
  # rebuilt: lef/C.lef by make all, the CDL view in $T/cdl).
  for v in "lef/$c.lef lef/$c.lef" "cdl/$c.cdl $T/cdl/$c.cdl"; do
    set -- $v
    t=${1%%/*}_committed
    if ! git cat-file -e "HEAD:$1" 2>/dev/null; then emit "FAIL $t/$c ($1 is not committed)"
    elif [ ! -f "$2" ]; then emit "FAIL $t/$c ($2 was not written, see $T/cdl.log: $(grep -h -m1 -E "^cdl_resolve: cells/$c/|\*\*\*" "$T/cdl.log" | cut -c1-200))"
    elif d=$(git show "HEAD:$1" | diff -u --label "committed $1" --label "regenerated $2" - "$2"); then
      emit "PASS $t/$c"
    else
      echo "$d" > "$T/${t}_$c.diff"
      emit "FAIL $t/$c ($(echo "$d" | grep -c '^[-+][^-+]') changed lines, $T/${t}_$c.diff: $(echo "$d" | grep -m2 '^[-+][^-+]' | tr '\n' ' ' | cut -c1-160))"
    fi
  done
  # the GDS and Magic views against the committed digests of an earlier build
  got=() want=$(git show HEAD:reports/layout-digests.txt 2>/dev/null | grep -E "^$c (gds|mag) ")
  for k in gds mag; do
    [ -s "build/$k/$c.$k" ] && got+=("$c $k $(sha256sum < "build/$k/$c.$k" | cut -d' ' -f1)")
  done
  digests+=("${got[@]}")
  if [ ${#got[@]} -ne 2 ]; then emit "FAIL determinism/$c (build/gds/$c.gds or build/mag/$c.mag was not written)"
  elif [ -z "$want" ]; then emit "FAIL determinism/$c (reports/layout-digests.txt at HEAD has no line of $c: make layout-digests, commit)"
  elif [ "$(printf '%s\n' "${got[@]}")" = "$want" ]; then emit "PASS determinism/$c (GDS and .mag equal the committed digests)"
  else emit "FAIL determinism/$c (the GDS or .mag differs from the committed digest: $(diff <(echo "$want") <(printf '%s\n' "${got[@]}") | grep '^>' | cut -c3-40 | tr '\n' ' '))"; fi
done
{ sed -n '/^#/p' reports/layout-digests.txt 2>/dev/null; printf '%s\n' "${digests[@]}"; } > build/layout-digests.txt
stage_end

# ---- Rust unit tests -----------------------------------------------------------------------------
stage_begin cargo
if cargo test --release >"$T/cargo.log" 2>&1; then
  emit "PASS cargo_test ($(grep -E '^test result:' "$T/cargo.log" | awk '{n += $4} END {print n+0}') unit tests)"
else
  emit "FAIL cargo_test ($(grep -E '^test .* FAILED$|^error' "$T/cargo.log" | head -3 | tr '\n' ' '))"
fi
stage_end

# ---- sign-off, planted faults, kit comparison, flow self-test ------------------------------------
stage_begin signoff
"${MK[@]}" -k "${J[@]}" signoff signoff-damage signoff-kit signoff-selftest >"$T/signoff.log" 2>&1
for c in "${CELLS[@]}"; do
  for chk in drc_magic drc_klayout drc_feol ext lvs xor_kit lef ports $(printf 'sim_%s ' $CORNERS); do
    check_stamp "signoff/$c/$chk" "build/check/$c/$chk.ok"
  done
  check_pin_access "signoff/$c/pin_access" "build/check/$c/pin_access.ok"
  # damage.ok runs the seven catches in turn; report each one
  src=$(src_of "build/check/$c/damage.ok")
  for item in "spacing magic_drc" "spacing klayout_drc" "nocontact lvs" "swap lvs" "lefmove lef_check" "obsdrop lef_check" \
              "pincover pin_access"; do
    set -- $item
    name="damage/$c/$1_$2"
    if [ -z "$src" ]; then emit "FAIL $name (not run: an input failed, see $T/signoff.log)"
    elif grep -qx "CAUGHT $c $1 by $2" "$src"; then emit "PASS $name"
    elif m=$(grep -m1 "^MISSED $c $1 by $2" "$src"); then emit "FAIL $name (${m:0:240})"
    else emit "FAIL $name (not reached: $(grep -m1 -E 'MISSED|[Ee]rror' "$src" | cut -c1-200))"; fi
  done
  # lvs_damage.ok: LVS alone on damaged copies of the CDL view (CAUGHT) and their twins (PASSED); implant_damage.ok:
  # DRC on the psdm pulled back past n/psdm.5a and its twin at the rule
  twins "build/check/$c/lvs_damage.ok" "$c" lvs_damage lvs w_past_up:CAUGHT w_past_down:CAUGHT w_inside_up:PASSED \
    w_inside_down:PASSED l_past_up:CAUGHT l_past_down:CAUGHT l_inside_up:PASSED l_inside_down:PASSED \
    ports_swapped:CAUGHT ports_own:PASSED
  twins "build/check/$c/implant_damage.ok" "$c" implant_damage drc psdm_past:CAUGHT psdm_inside:PASSED
done
for k in $KIT_CELLS; do
  for corner in $CORNERS; do check_stamp "kit/$k/sim_$corner" "build/check/$k/sim_$corner.ok"; done
done
KIT_PA_CELLS=$(make_value '$(KIT_PA_CELLS)')
# the kit cells whose pin-access counts flow/README.md gives beside ours
need_list kit_pin_access "$KIT_PA_CELLS" "sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__dlxtp_1 sky130_fd_sc_hd__dfxtp_1"
for k in $KIT_PA_CELLS; do check_pin_access "kit/$k/pin_access" "build/check/$k/pin_access.ok"; done
bad=()
for chk in drc_magic drc_klayout lvs lef pin_access damage lvs_damage $(printf 'sim_%s ' $CORNERS); do
  s=build/check/standin_inv_1/$chk.ok
  [ -f "$s" ] && uptodate "${STANDIN_VARS[@]}" "$s" || bad+=("$chk")
done
s=build/check/standin_inv_1/xor_kit_caught.ok
[ -f "$s" ] && uptodate "$s" || bad+=(xor_kit_caught)
if [ ${#bad[@]} -eq 0 ]; then emit "PASS selftest/standin_inv_1"
else emit "FAIL selftest/standin_inv_1 (${bad[*]} did not pass, see $T/signoff.log)"; fi
stage_end

# ---- characterization and Liberty ----------------------------------------------------------------
stage_begin liberty
"${MK[@]}" -k "${J[@]}" lib-check >"$T/liberty.log" 2>&1
libname() { case $1 in tt) echo tt_027C_1v80;; ss) echo ss_125C_1v60;; ff) echo ff_n40C_1v95;;
                       ssn40) echo ss_n40C_1v60;; fs) echo fs_027C_1v80;; sf) echo sf_027C_1v80;; esac; }
LIB_K=$(make_value '$(LIB_CORNERS)')
RESIM_K=$(make_value '$(RESIM_CORNERS)')
need_list resim_corners "$RESIM_K" "tt ss"
# every committed Liberty file is regenerated and held to what the flow writes: its corner must be in the list
want_k="tt ss ff ssn40 fs sf"
for f in lib/rebank__*.lib; do
  [ -e "$f" ] || continue
  k=$(for x in $want_k; do [ "lib/rebank__$(libname "$x").lib" = "$f" ] && echo "$x"; done)
  [ -n "$k" ] || emit "FAIL lists/lib_files ($f is no corner the flow characterizes: nothing would regenerate it)"
done
need_list lib_corners "$LIB_K" "$want_k"
lines_of() {                  # lines_of STAMP: the stamp if it is up to date, else this run's log, else nothing
  if [ -f "$1" ] && uptodate "$1"; then cat "$1"; elif fresh "$1.log"; then cat "$1.log"; fi
}
for k in $LIB_K; do
  for c in "${CELLS[@]}"; do
    j=build/char/$c/$k.json
    if [ -f "$j" ] && uptodate "$j"; then emit "PASS char/$c/$k ($(grep -o 'decks_run=.*' "$j.log"))"
    elif fresh "$j.log"; then emit "FAIL char/$c/$k ($(grep -m1 'CHAR .* FAIL' "$j.log" | cut -c1-240))"
    else emit "FAIL char/$c/$k (not run: an input failed, see $T/liberty.log)"; fi
  done
  lib=build/lib/rebank__$(libname "$k").lib
  if [ -f "$lib" ] && uptodate "$lib"; then emit "PASS lib/$k/liberty"
  else emit "FAIL lib/$k/liberty ($lib not written, see $T/liberty.log)"; fi
  S=build/check/lib_$k
  out=$(lines_of "$S/sta.ok")
  for c in "${CELLS[@]}"; do
    l=$(grep -m1 "^LIBCHECK sta $c " <<<"$out")
    if [ -f "$S/sta.ok" ] && uptodate "$S/sta.ok" && [[ "$l" == *" PASS "* ]]; then emit "PASS lib/$k/sta/$c"
    else emit "FAIL lib/$k/sta/$c (${l:-not run, see $T/liberty.log})"; fi
  done
  # (b) per cell and entry kind, at the corners of RESIM_CORNERS; at the others SKIP (listed in the unmet list)
  if [[ " $RESIM_K " == *" $k "* ]]; then
    out=$(lines_of "$S/interp.ok") dmg=$(lines_of "$S/damage_interp.ok")
    for c in "${CELLS[@]}"; do
      kinds=$(grep -oE "^LIBCHECK interp $c/[a-z]+ " <<<"$out" | cut -d/ -f2 | tr -d ' ' | paste -sd' ' -)
      [ -n "$kinds" ] || { emit "FAIL lib/$k/interp/$c (not run, see $T/liberty.log)"; continue; }
      for kind in $kinds; do
        l=$(grep -m1 "^LIBCHECK interp $c/$kind " <<<"$out")
        if [[ "$l" == *" PASS "* ]]; then emit "PASS lib/$k/interp/$c/$kind"
        else emit "FAIL lib/$k/interp/$c/$kind (${l:0:400})"; fi
        if [ -f "$S/damage_interp.ok" ] && uptodate "$S/damage_interp.ok" && grep -qx "CAUGHT $c/$kind halved by interp" <<<"$dmg"; then
          emit "PASS lib/$k/damage_interp/$c/$kind"
        else emit "FAIL lib/$k/damage_interp/$c/$kind ($(grep -m1 "^MISSED $c/$kind" <<<"$dmg" || echo "not run, see $T/liberty.log"))"; fi
      done
    done
  else
    for c in "${CELLS[@]}"; do
      skip "lib/$k/interp/$c" lib/interp "check (b) runs at $RESIM_K (RESIM_CORNERS in flow/char.mk): its decks take about 2 CPU minutes per corner, which CI's time on 2 CPUs does not hold at all six"
    done
  fi
  # the power OpenSTA reads from the Liberty against the circuit, for the cells whose input pins have an energy of
  # their own; the others have no such check (SKIP)
  stamp_ok=$([ -f "$S/power.ok" ] && uptodate "$S/power.ok" && echo 1)
  out=$(lines_of "$S/power.ok")
  for c in "${CELLS[@]}"; do
    l=$(grep -m1 "^LIBCHECK power $c " <<<"$out")
    if [ -n "$stamp_ok" ] && [[ "$l" == *" NA "* ]]; then skip "lib/$k/power/$c" lib/power "${l#*NA }"
    elif [ -n "$stamp_ok" ] && [[ "$l" == *" PASS "* ]]; then emit "PASS lib/$k/power/$c"
    else emit "FAIL lib/$k/power/$c (${l:-not run, see $T/liberty.log})"; fi
  done
  stamp_ok=$([ -f "$S/damage_power.ok" ] && uptodate "$S/damage_power.ok" && echo 1)
  out=$(lines_of "$S/damage_power.ok")
  for c in "${CELLS[@]}"; do
    if l=$(grep -m1 -E "^NA $c output_power_doubled by power " <<<"$out"); then
      skip "lib/$k/damage_power/$c" lib/power "${l#NA $c output_power_doubled by power }"
    elif [ -n "$stamp_ok" ] && grep -qx "CAUGHT $c output_power_doubled by power" <<<"$out"; then
      emit "PASS lib/$k/damage_power/$c"
    else emit "FAIL lib/$k/damage_power/$c ($(grep -m1 "^MISSED $c" <<<"$out" || echo "not run, see $T/liberty.log"))"; fi
  done
  check_stamp "lib/$k/equal" "$S/equal.ok"
  out=$(lines_of "$S/damage_sta.ok")
  for c in "${CELLS[@]}"; do
    if [ -f "$S/damage_sta.ok" ] && uptodate "$S/damage_sta.ok" && grep -qx "CAUGHT $c no_timing by sta" <<<"$out"; then
      emit "PASS lib/$k/damage_sta/$c"
    else emit "FAIL lib/$k/damage_sta/$c ($(grep -m1 "^MISSED $c" <<<"$out" || echo "not run, see $T/liberty.log"))"; fi
  done
  # a copy of the committed file with two rows of one delay table halved (the rows no datasheet reads)
  verdict_item "lib/$k/damage_equal" "$(src_of "$S/damage_equal.ok")" CAUGHT "halved_rows by equal"
done
# the case c-detff-power (tests/fixtures/), its OpenSTA script on this run's tt Liberty against the circuit, and on
# the copy with every output internal power doubled (must fail)
if [[ " $LIB_K " == *" tt "* ]]; then
  P=build/libcheck/tt
  helper power/case 1 python3 tests/detff_power_case.py build/lib/rebank__tt_027C_1v80.lib $P/power/rebank_detff_1.power.json
  out=$(python3 tests/detff_power_case.py $P/damage/power.lib $P/power/rebank_detff_1.power.json 2>&1)
  if [[ "$out" == "FAIL power/case/c-detff-power (LIBCHECK power rebank_detff_1 FAIL "*": off in toggle)" ]]; then
    emit "PASS damage/power/case_output_power_doubled"
  else emit "FAIL damage/power/case_output_power_doubled (not caught: ${out:0:200})"; fi
else emit "FAIL power/case/c-detff-power (tt is not among the corners of this run: $LIB_K)"; fi
# the case c-arc-delay-half (tests/fixtures/): its patch (every arc delay written at half) on a copy, one cell of
# each class characterized by the copy at tt, the copy's own check (b) on its Liberty: it must fail on the delays
if [[ " $RESIM_K " == *" tt "* ]]; then
  helper case/c-arc-delay-half 5 python3 tests/arc_delay_half_case.py --jobs "$NPROC"
else emit "FAIL case/c-arc-delay-half (tt is not among the corners of check (b): $RESIM_K)"; fi
# the case c-plat-mpw0 (tests/fixtures/): its deck on every pulse latch and corner, with this run's min_pulse_width
LATCHES=$(for f in cells/*/*.spec; do grep -qE '^lib_class *= *latch' "$f" && basename "$f" .spec; done)
need_list latches "$(echo $LATCHES)" "rebank_plat_1 rebank_plat_2"
helper plat_mpw $(( $(wc -w <<<"$LATCHES") * $(wc -w <<<"$LIB_K") )) python3 tests/plat_mpw_case.py --cells $LATCHES --corners $LIB_K
stage_end

# ---- synthesis never picks a pulse-family cell (flow/yosys_map.py) --------------------------------
stage_begin yosys_map
Y=build/yosys_map
ylib=lib/rebank__tt_027C_1v80.lib
for case in dont_use rebank kit+rebank; do
  out=$(python3 flow/yosys_map.py "$case" 2>&1); r=$?
  if [ $r -eq 0 ] && [[ "$out" == "YOSYS_MAP $case PASS "* ]]; then emit "PASS yosys_map/$case (${out#YOSYS_MAP $case PASS })"
  else emit "FAIL yosys_map/$case (rc=$r: $(echo "$out" | tail -1 | cut -c1-240))"; fi
done
# damaged copies of the committed tt Liberty, made here each run: without its dont_use lines (and, for the
# kit+rebank read that picks the smallest flop, with every area halved) the check must fail on rebank_detff
for item in "dont_use no_dont_use" "rebank no_dont_use" "kit+rebank no_dont_use_half_area"; do
  set -- $item
  name="damage/yosys_map/$1/$2_by_yosys_map"
  d=$Y/damage/$2.lib
  if ! python3 flow/yosys_map.py damage "$2" "$ylib" "$d" >/dev/null 2>&1; then emit "FAIL $name (no damaged copy)"; continue; fi
  args=(--lib "$d"); [ "$1" = dont_use ] || args+=(--out "$Y/damage/$1/$2")
  out=$(python3 flow/yosys_map.py "$1" "${args[@]}" 2>&1); r=$?
  want=rebank_detff; [ "$1" = dont_use ] && want="lacks dont_use"
  if [ $r -eq 1 ] && [[ "$out" == "YOSYS_MAP $1 FAIL "* && "$out" == *"$want"* ]]; then emit "PASS $name"
  else emit "FAIL $name (rc=$r, must fail on $want: ${out:0:200})"; fi
done
stage_end

# ---- .mag views ----------------------------------------------------------------------------------
stage_begin mag_views
helper mag_views "${#CELLS[@]}" bash -c 'printf "%s\n" "$@" | xargs -r -P "$(nproc)" -n1 tests/mag_view.sh' _ "${CELLS[@]}"
stage_end

# ---- Verilog models ------------------------------------------------------------------------------
stage_begin models
for c in "${CELLS[@]}"; do
  if out=$(python3 flow/model_check.py "$c" 2>&1); then emit "PASS model/$c (${out#MODEL $c PASS })"
  else emit "FAIL model/$c ($(echo "$out" | tail -1 | cut -c1-200))"; fi
  # damaged copies of the model (built here, each run) must fail the same check
  for k in invert_out stuck_in; do
    d=build/damage/$c/model_$k.v
    if ! python3 flow/model_check.py "$c" --damage $k --out "$d" >/dev/null 2>&1; then
      emit "FAIL damage/$c/model_${k}_by_model_check (no damaged copy)"; continue; fi
    out=$(python3 flow/model_check.py "$c" --model "$d" 2>&1); r=$?
    if [ $r -eq 1 ] && [[ "$out" == "MODEL $c FAIL mismatch"* ]]; then emit "PASS damage/$c/model_${k}_by_model_check"
    else emit "FAIL damage/$c/model_${k}_by_model_check (rc=$r: ${out:0:200})"; fi
  done
  # no X at an output after the first active edge; the damaged copy (built here, each run) must fail it.  A cell
  # for which the check does not exist (model_x.py says NA: no clock, no register to start at X) has no test: a
  # row of the unmet list says so.
  out=$(python3 flow/model_check.py "$c" --no-x 2>&1); r=$?
  if [ $r -eq 0 ] && [[ "$out" == "MODEL_X $c PASS "* ]]; then emit "PASS model_x/$c (${out#MODEL_X $c PASS })"
  elif [ $r -eq 0 ] && [[ "$out" == "MODEL_X $c NA "* ]]; then skip "model_x/$c" model_x "${out#MODEL_X $c NA }"
  else emit "FAIL model_x/$c ($(echo "$out" | tail -1 | cut -c1-200))"; fi
  d=build/damage/$c/model_x_start.v name=damage/$c/model_x_start_by_model_x
  rm -f "$d"
  out=$(python3 flow/model_check.py "$c" --no-x --damage x_start --out "$d" 2>&1); r=$?
  if [ $r -eq 0 ] && [[ "$out" == "MODEL_X $c NA "* ]]; then skip "$name" damage/model_x_start "${out#MODEL_X $c NA }"
  elif [ $r -ne 0 ] || [ ! -f "$d" ]; then emit "FAIL $name (no damaged copy: ${out:0:200})"
  else
    out=$(python3 flow/model_check.py "$c" --no-x --model "$d" 2>&1); r=$?
    if [ $r -eq 1 ] && [[ "$out" == "MODEL_X $c FAIL undefined:"* ]]; then emit "PASS $name"
    else emit "FAIL $name (rc=$r: ${out:0:200})"; fi
  fi
done
stage_end

# ---- pulse family: margins on the extracted netlists, CLK->Q (flow/margin.mk) -----------------------
stage_begin pulse
"${MK[@]}" -k "${J[@]}" margin-check >"$T/pulse.log" 2>&1
PAIRS=$(make_value '$(PULSE_PAIRS)')
CLKQ=$(make_value '$(CLKQ_CELLS)')
# what the specs ask for, counted here apart from flow/margin.mk: a pair per latch a generator lists (`margin_latches`)
# that is in cells/, a CLK->Q test per cell with a `clkq_limit`
spec_val() { sed -n "s/^[[:space:]]*$2[[:space:]]*=[[:space:]]*\([^#]*\).*/\1/p" "cells/$1/$1.spec"; }
want_pairs= want_clkq=
for c in "${CELLS[@]}"; do
  for l in $(spec_val "$c" margin_latches); do [ -d "cells/$l" ] && want_pairs+=" ${c}__$l"; done
  [ -n "$(spec_val "$c" clkq_limit)" ] && want_clkq+=" $c"
done
need_list pulse_pairs "$PAIRS" "$want_pairs"
need_list clkq_cells "$CLKQ" "$want_clkq"
for p in $PAIRS; do
  s=build/check/margin/$p.ok
  l=$(grep -m1 '^MARGIN ' "$s" 2>/dev/null || { fresh "$s.log" && grep -m1 '^MARGIN ' "$s.log"; })
  if [ -f "$s" ] && uptodate "$s"; then emit "PASS margin/${p/__/+} (${l#MARGIN * PASS })"
  else emit "FAIL margin/${p/__/+} (${l:-$(why_failed "$s")})"; fi
  items "build/check/margin/${p}_damage.ok" "$p" "damage/${p/__/+}" "pulse_collapsed by pulse" "margin_short by pulse"
done
for c in $CLKQ; do check_stamp "clkq/$c" "build/check/clkq/$c.ok"; done
stage_end

# ---- views: datasheets, all-cell array, model arcs, logic faults (flow/views.mk) -------------------
stage_begin views
"${MK[@]}" -k "${J[@]}" views-check >"$T/views.log" 2>&1
for c in "${CELLS[@]}"; do check_stamp "datasheet/$c" "build/check/$c/datasheet.ok"; done
check_stamp datasheet/set build/check/datasheets/set.ok
items build/check/datasheets/selftest.ok "[^ ]+" datasheet/selftest one_number no_schematic unknown_section \
  no_kit_peer margin_missing margin_without_key margin_section_shown margin_other_models no_margin_section_without_key
check_stamp all_array/drc build/check/all/array_drc.ok
items build/check/all/array_damage.ok all_array all_array "notaps by magic_drc" "gap by magic_drc" "gap by klayout_drc" \
  "long_row_clean by magic_drc" "endtaps by magic_drc"
for c in "${CELLS[@]}"; do
  check_stamp "model_arcs/$c" "build/check/$c/model_arcs.ok"
  items "build/check/$c/model_damage.ok" "$c" "damage/$c" "noarc by model_arcs" "extraarc by model_arcs"
  # the specify numbers against the run's tt Liberty (each arc and limit in the line), as make models writes them,
  # and their damaged copies: the limits a cell has by its class (a combinational cell has none)
  s=build/check/$c/model_timing.ok
  if [ -f "$s" ] && uptodate "$s"; then emit "PASS model_timing/$c ($(sed -n "s/^MODEL_TIMING $c PASS //p" "$s"))"
  else emit "FAIL model_timing/$c ($(why_failed "$s"))"; fi
  check_stamp "model_written/$c" "build/check/$c/model_written.ok"
  limits=()
  case $(spec_val "$c" lib_class) in
    latch|flipflop) limits=(setup_up setup_down hold_up hold_down width_up width_down) ;;
    pulsegen) limits=(width_up width_down) ;;
  esac
  keys=("number_changed by model_written")
  for k in path_rise_late path_rise_early path_fall_late path_fall_early path_rise_fall_swapped "${limits[@]}"; do
    keys+=("$k by model_timing"); done
  items "build/check/$c/model_timing_damage.ok" "$c" "damage/$c" "${keys[@]}"
  # a cell with one input has no pair to swap, one without an inner net nothing to cut: no test, a row of the list
  NA_SKIP=1 items "build/check/$c/damage_logic.ok" "$c" "damage/$c" input_swap inner_cut
done
items build/check/standin_a21oi_1/damage_logic.ok standin_a21oi_1 selftest/standin_a21oi_1 input_swap inner_cut
# the case c-verilog-delay as filed (tests/fixtures/), on the run's tt Liberty, and on a copy one step late; the
# models' writer on copies it must refuse
MTL=$(make_value '$(MODEL_TIMING_LIB)')
helper verilog_delay 2 python3 tests/verilog_delay_case.py "$MTL"
helper model_delays/refuses 3 tests/model_delays_test.sh "$MTL"
# another corner than the models' own, by SDF from OpenSTA (the README's way): the ss Liberty of the run
helper model_sdf 1 python3 tests/model_sdf_test.py \
  "$(make_value 'build/lib/rebank__$(libname_ss).lib')"
stage_end

# ---- the committed reports, written again from this run (flow/reports.mk) ---------------------------
stage_begin reports
"${MK[@]}" -k "${J[@]}" reports-check >"$T/reports.log" 2>&1
REPS=$(make_value '$(REPORTS)')
# every committed report but the two written by their own rules (unmet.md, layout-digests.txt: stage unmet and build)
# and pulse-sweep.md (too long to make in CI: a skip, below) is in the list
want_reps=$(for f in reports/*.md; do r=$(basename "$f" .md); [[ " unmet pulse-sweep " == *" $r "* ]] || echo "$r"; done)
need_list reports "$REPS" "$want_reps"
for r in $REPS; do
  check_stamp "reports/$r" "build/check/reports/$r.ok"
  dmg=$(make_value "\$(REPORT_DAMAGE_$r)")
  [ -n "$dmg" ] || emit "FAIL reports/$r/damage (no damage listed for it: REPORT_DAMAGE_$r in flow/reports.mk)"
  src=$(src_of "build/check/reports/${r}_damage.ok")
  for k in $dmg; do verdict_item "reports/$r/$k" "$src" CAUGHT "$r $k by committed"; done
done
# A committed file that a check compares with the run's copy in the working tree must have no make rule: make would
# otherwise copy the run's file over it while making the check's prerequisites, and the check would compare the run's
# copy with itself (the first reports.mk did so).  `make -n -B FILE` must have nothing to do; the planted case is that
# rule, added from stdin, which the same test must see.
norule() { "${MK[@]}" -n -B "$@" 2>&1 | grep -vE "^make(\[[0-9]+\])?: Nothing to be done for '[^']*'\.$"; }
for f in lib/rebank__*.lib docs/datasheets/*.md $(for r in $REPS; do echo "reports/$r.md"; done) reports/unmet.md \
         $(for c in "${CELLS[@]}"; do echo "cells/$c/$c.v"; done); do
  if [ ! -f "$f" ]; then emit "FAIL committed_no_rule/$f (no such file)"
  elif w=$(norule "$f"); then emit "FAIL committed_no_rule/$f (a make rule writes it: $(head -1 <<<"$w" | cut -c1-160))"
  else emit "PASS committed_no_rule/$f"; fi
done
if w=$(norule -f Makefile -f - reports/inv.md <<<'reports/inv.md: build/reports/inv.md ; cp $< $@') && [[ "$w" == *"cp build/reports/inv.md reports/inv.md"* ]]
then emit "PASS damage/committed_no_rule/copy_rule"
else emit "FAIL damage/committed_no_rule/copy_rule (a rule copying build/reports/inv.md over reports/inv.md went unseen: $(tail -1 <<<"$w" | cut -c1-160))"; fi
skip reports/pulse-sweep reports/not_remade "make pulse-sweep draws, extracts, checks by LVS and runs the full pulse \
grid on a generator per delay_l point (ten points; 4104 CPU s at commit 9864bdc), which CI's time on 2 CPUs does not \
hold: reports/pulse-sweep.md is not written again and its figures are not checked; the page names the commit it was made at"
stage_end

# ---- the block of block/ with docs/using-rebank.md's make lines, through OpenROAD-flow-scripts ----------
stage_begin block
"${MK[@]}" -k "${J[@]}" block-check >"$T/block.log" 2>&1
check_stamp block/hooks build/check/block/hooks.ok
check_stamp block/constraints build/check/block/constraints.ok
for chk in route_drc drc_magic drc_klayout lvs; do check_stamp "block/$chk" "build/check/block/$chk.ok"; done
items build/check/block/damage_spacing.ok rebank_regfile block/damage "spacing by magic_drc" "spacing by klayout_drc"
items build/check/block/damage_netcut.ok rebank_regfile block/damage "netcut by lvs"
helper route_drc/selftest 0 tests/route_drc_test.sh
helper doc_hooks 0 tests/doc_hooks.sh
helper block_hooks/selftest 0 tests/block_hooks_test.sh
helper case/c-block-sdc 1 python3 tests/block_sdc_case.py
stage_end

# ---- bad input -----------------------------------------------------------------------------------
stage_begin bad_input
for d in tests/cases/bad_input/*/; do helper "bad_input/$(basename "$d")" 1 tests/bad_input.sh "${d%/}"; done
for d in tests/cases/bad_cdl/*/; do helper "bad_cdl/$(basename "$d")" 1 tests/bad_cdl.sh "${d%/}"; done
stage_end

# ---- gates: just past and just inside each limit --------------------------------------------------
stage_begin gates
helper gates 0 tests/gates.sh
# each gate on its input removed or garbled (tests/gate_inputs.sh), each view's port order (tests/port_order_test.sh)
helper gate_inputs 0 tests/gate_inputs.sh
helper port_order 0 tests/port_order_test.sh
stage_end

# ---- every worst, least or greatest value the flow picks, on unequal inputs in both orders ------------
stage_begin extremes
helper extremes 0 python3 tests/extremes/run.py all
stage_end

# ---- tool and kit checks, what the scripts import --------------------------------------------------
stage_begin tools
helper tools/missing_tool 1 tests/missing_tool.sh magic
helper tools/wrong_kit 1 tests/wrong_kit.sh
helper tools/imports 1 python3 tests/hygiene.py imports
# check (b)'s simulation imports none of the characterizer's code; a copy of flow/ whose lib_resim.py imports
# measure must fail it
helper tools/independent_check 1 python3 tests/hygiene.py independent
D=$(mktemp -d) && cp flow/*.py "$D"/ && sed -i 's/^import lib_check, ngdeck, pdk$/import lib_check, ngdeck, pdk, measure/' "$D/lib_resim.py"
if ! grep -qx "import lib_check, ngdeck, pdk, measure" "$D/lib_resim.py"; then
  emit "FAIL damage/tools/independent_check (the damaged copy was not made: flow/lib_resim.py's import line changed)"
elif out=$(python3 tests/hygiene.py independent "$D" 2>&1); then emit "FAIL damage/tools/independent_check (not caught: $out)"
else emit "PASS damage/tools/independent_check (${out#FAIL hygiene/independent_check })"; fi
rm -rf "$D"
helper tools/no_pdk_root 0 tests/no_pdk_root.sh
stage_end

# ---- the list of what is not met yet ---------------------------------------------------------------
stage_begin unmet
helper hygiene/threads 1 python3 tests/hygiene.py threads build
for t in "${!MISS[@]}"; do
  [ -n "${MISS_SEEN[$t]+seen}" ] || emit "FAIL misses/$t (listed in tests/misses.txt, but this run has no test of that name)"
done
if out=$(python3 flow/unmet.py --results "$T/results.txt" --out build/unmet.md 2>&1); then
  if d=$(diff -u --label "committed reports/unmet.md" --label "generated build/unmet.md" reports/unmet.md build/unmet.md 2>&1); then
    emit "PASS unmet/committed (${out#UNMET })"
  else
    echo "$d" > "$T/unmet.diff"
    emit "FAIL unmet/committed (reports/unmet.md differs from this run's list, $T/unmet.diff; make unmet updates it)"
  fi
else emit "FAIL unmet/generate ($out)"; fi
helper unmet/selftest 0 python3 tests/unmet_test.py --results "$T/results.txt"
stage_end

echo "stage times: $(IFS=,; echo "${stage_times[*]}" | sed 's/,/, /g')"
echo "==== not met yet (build/unmet.md) ===="
cat build/unmet.md 2>/dev/null || echo "(no list: flow/unmet.py failed, see above)"
echo "==== end of the list ===="
[ "$nmiss" -eq 0 ] || echo "$nmiss listed miss(es): failing test cases kept in the run (tests/misses.txt), rows of the list above"
echo "$npass passed, $nfail failed"
[ "$nfail" -eq 0 ]
