#!/usr/bin/env bash
# tests/gate_inputs.sh -- does every gate of the flow fail on a missing or garbled input?
#
#   tests/gate_inputs.sh            from the repository root, after the sign-off has run (it reads build/gds/C.gds,
#                                   build/ext/C/, build/ctx/ (else makes the context itself), lef/, cdl/, cells/C/,
#                                   tests/cases/C.sp, docs/product.txt and the fixtures of tests/cases/gates/)
#   JOBS=2 tests/gate_inputs.sh     cases side by side (default: one per CPU)
#
# For each gate (drc_magic, drc_klayout, drc_feol, ext, lvs, lef, pin_access, xor_kit, sim, interp, clkq, power, margin,
# model_timing, unmet, committed, block_sdc) the
# cases below REMOVE or GARBLE the gate's input and run the gate's own script, unchanged, on a scratch copy made
# fresh under build/gate_inputs/<gate>/<case>/ (a garbled copy is derived from the real input where one exists;
# the one fixture script is tests/cases/gate_inputs/widen_boundary.py).  Subject: rebank_inv_1.
# A case passes only if the gate
#   - exits non-zero (exactly 2 where the gate's interface reserves 2 for an input it cannot judge: judge NAME 2),
#   - prints no PASS verdict (no word PASS in its output) and no Python traceback (a crash is no verdict),
#   - and its output names the problem: every phrase of the case (extended regular expressions, kept next to the
#     case below) matches its output; a phrase naming the scratch file means the gate named the file it could not
#     use, and a parse error must name the file and the line.
# Where a case garbles a real report (Magic's DRC log, the KLayout lyrdb, netgen's LVS report), the real one is
# made first (build/gate_inputs/<gate>/real/) and must be judged by the same gate (a control: DRC exit 0 or 1, LVS
# PASS): a parser that refuses every input proves nothing.  A needed input, tool or gate script that is missing is that case's FAIL, never a skip.
# Prints `PASS inputs/<gate>/<case>` or `FAIL inputs/<gate>/<case> (why)`, one line per case, in case order;
# each case's output stays in its folder (out, rc).  Exit 1 if any case failed.
set -u -o pipefail
# the script's own names start with GI_: none of them may reach a gate (magic_ext.tcl reads CELL, OUT, GDS, ...)
export GI_OUT=build/gate_inputs GI_CELL=rebank_inv_1 GI_FIX=tests/cases/gate_inputs
mkdir -p "$GI_OUT"

# ---- helpers (exported: each job runs in its own bash) ----------------------------------------------------------
say() {  # say NAME "" | WHY
    if [ -z "$2" ]; then echo "PASS inputs/$1"; else echo "FAIL inputs/$1 ($(printf '%s' "$2" | tr '\n' ' ' | cut -c1-400))"; fi
}
fresh() {  # fresh NAME: an empty scratch folder build/gate_inputs/NAME
    rm -rf "${GI_OUT:?}/$1"; mkdir -p "$GI_OUT/$1"
}
need() {  # need NAME FILE|tool:T|env:V ...: FAIL the case naming whatever is missing
    local n=$1 x v miss=(); shift
    for x in "$@"; do
        case $x in
            tool:*) command -v "${x#tool:}" >/dev/null 2>&1 || miss+=("tool ${x#tool:} not on PATH") ;;
            env:*) v=${x#env:}; [ -n "${!v:-}" ] || miss+=("\$$v not set") ;;
            $GI_OUT/ctx/*) [ -s "$x" ] || miss+=("$x (flow/context.py: see $GI_OUT/ctx/context.out)") ;;
            *) [ -s "$x" ] || miss+=("$x") ;;
        esac
    done
    [ ${#miss[@]} -eq 0 ] && return 0
    say "$n" "input missing: $(printf '%s; ' "${miss[@]}" | sed 's/; $//')"; return 1
}
prepare() {  # prepare GATE/real "CASE ..." NEEDS...: fresh folders for the real report and each case that garbles
    local r=$1 g=${1%/*} c ok=0; shift           # it; every case FAILs naming what is missing (need)
    local cases=$1; shift
    fresh "$r"
    for c in $cases; do fresh "$g/$c"; need "$g/$c" "$@" || ok=1; done
    return $ok
}
run() {  # run NAME CMD ...: the gate, output (stdout+stderr) to OUT/NAME/out, status to OUT/NAME/rc
    local n=$1; shift
    "$@" >"$GI_OUT/$n/out" 2>&1 </dev/null
    echo $? >"$GI_OUT/$n/rc"
}
judge() {  # judge NAME WANT PHRASE...   WANT = nz (any non-zero status) or the exact status
    local n=$1 want=$2 rc o p; shift 2
    rc=$(cat "$GI_OUT/$n/rc" 2>/dev/null) || { say "$n" "no exit status recorded"; return; }
    o=$(cat "$GI_OUT/$n/out")
    if [ "$rc" = 0 ]; then say "$n" "exit 0 on a broken input: ${o:0:300}"; return; fi
    if [ "$want" != nz ] && [ "$rc" != "$want" ]; then say "$n" "exit $rc, expected $want: ${o:0:300}"; return; fi
    if grep -qw PASS <<<"$o"; then say "$n" "printed a PASS verdict: $(grep -w PASS <<<"$o" | head -n 1)"; return; fi
    if grep -q '^Traceback' <<<"$o"; then say "$n" "crashed (exit $rc): $(grep -v '^ ' <<<"$o" | tail -n 1)"; return; fi
    for p in "$@"; do
        grep -Eq -- "$p" <<<"$o" || { say "$n" "exit $rc, but the output lacks /$p/: ${o:0:300}"; return; }
    done
    say "$n" ""
}
lines() {  # lines NAME K: the output must be exactly K lines (a gate that promises one line)
    local k; k=$(grep -c '' "$GI_OUT/$1/out")
    [ "$k" = "$2" ] || { say "$1" "$k output lines, expected $2: $(head -c 300 "$GI_OUT/$1/out")"; return 1; }
}
export -f say fresh need prepare run judge lines

# Context GDS for the DRC cases: the sign-off's build/ctx, else made here once (flow/context.py, as the flow does)
GI_CTX=build/ctx
if [ ! -s "$GI_CTX/${GI_CELL}_tap.gds" ] || [ ! -s "$GI_CTX/${GI_CELL}_array.gds" ]; then
    GI_CTX=$GI_OUT/ctx
    rm -rf "$GI_CTX"; mkdir -p "$GI_CTX"
    klayout -b -r flow/context.py -rd cell=$GI_CELL -rd gds=build/gds/$GI_CELL.gds -rd out=$GI_CTX \
        >"$GI_CTX/context.out" 2>&1 </dev/null
fi
export GI_CTX

# ---- the cases: one job per function; a job whose cases share a real report makes it once ------------------------

# drc_magic: flow/magic_drc.sh GDS TOP LOG (Magic, then flow/drc_report.py magic LOG TOP; exit 2 = cannot judge)
j_drc_magic_missing_gds() {
    local n=drc_magic/missing_gds d=$GI_OUT/drc_magic/missing_gds; fresh $n
    need $n flow/magic_drc.sh flow/drc_report.py flow/magic_drc.tcl tool:magic env:PDK_ROOT || return
    run $n env WORK="$PWD/$d" flow/magic_drc.sh "$PWD/$d/$GI_CELL.gds" $GI_CELL "$d/magic.log"      # no such GDS
    judge $n 2 "^MAGIC_DRC $GI_CELL ERROR .*cannot read [^ ]*$d/$GI_CELL\.gds"
}
j_drc_magic_log() {
    local r=drc_magic/real n d top=${GI_CELL}_tap ln c
    prepare $r "count_word count_deleted" flow/magic_drc.sh flow/drc_report.py tool:magic env:PDK_ROOT "$GI_CTX/$top.gds" || return
    # the real log: the gate once on the cell in its tap context (the control: it must judge it, exit 0 or 1)
    run $r env WORK="$PWD/$GI_OUT/$r" flow/magic_drc.sh "$PWD/$GI_CTX/$top.gds" $top "$GI_OUT/$r/magic.log"
    ln=$(grep -n "^MAGIC_DRC $top [0-9][0-9]*\$" "$GI_OUT/$r/magic.log" 2>/dev/null | cut -d: -f1)
    if ! [[ $(cat "$GI_OUT/$r/rc") =~ ^[01]$ ]] || [ -z "$ln" ]; then
        for c in count_word count_deleted; do
            say drc_magic/$c "control: the real log of $GI_CTX/$top.gds was not judged (exit $(cat "$GI_OUT/$r/rc"), count line '${ln}'): $(head -c 200 "$GI_OUT/$r/out")"
        done; return
    fi
    # (b1) the number of the count line replaced by a word
    n=drc_magic/count_word d=$GI_OUT/$n
    sed "${ln}s/^\(MAGIC_DRC $top\) [0-9]*\$/\1 none/" "$GI_OUT/$r/magic.log" >"$d/magic.log"
    run $n python3 flow/drc_report.py magic "$d/magic.log" $top
    judge $n 2 "^MAGIC_DRC $top ERROR $d/magic\.log:$ln:"                     # names file:line
    # (b2) the count line deleted
    n=drc_magic/count_deleted d=$GI_OUT/$n
    sed "${ln}d" "$GI_OUT/$r/magic.log" >"$d/magic.log"
    run $n python3 flow/drc_report.py magic "$d/magic.log" $top
    judge $n 2 "^MAGIC_DRC $top ERROR $d/magic\.log.*no count line"
}

# drc_klayout: flow/klayout_drc.sh GDS TOP OUTDIR; the report judged by flow/drc_report.py klayout LYRDB TOP
j_drc_klayout_missing_gds() {
    local n=drc_klayout/missing_gds d=$GI_OUT/drc_klayout/missing_gds; fresh $n
    need $n flow/klayout_drc.sh tool:klayout env:PDK_ROOT || return
    run $n flow/klayout_drc.sh "$d/$GI_CELL.gds" $GI_CELL "$d/drc"                   # no such GDS
    judge $n 2 "^KLAYOUT_DRC $GI_CELL ERROR .*cannot read [^ ]*$d/$GI_CELL\.gds"
}
j_drc_klayout_lyrdb() {
    local r=drc_klayout/real n d top=${GI_CELL}_array rdb sz c
    prepare $r "truncated no_items" flow/klayout_drc.sh flow/drc_report.py tool:klayout env:PDK_ROOT "$GI_CTX/$top.gds" || return
    # the real report: the gate on the cell's array context, as the sign-off runs it (control: judged, exit 0 or 1)
    run $r flow/klayout_drc.sh "$GI_CTX/$top.gds" $top "$GI_OUT/$r"
    rdb=$GI_OUT/$r/$top.lyrdb
    if ! [[ $(cat "$GI_OUT/$r/rc") =~ ^[01]$ ]] || ! grep -q '<items' "$rdb" 2>/dev/null; then
        for c in truncated no_items; do
            say drc_klayout/$c "control: no judged report from $GI_CTX/$top.gds (exit $(cat "$GI_OUT/$r/rc")): $(head -c 200 "$GI_OUT/$r/out")"
        done; return
    fi
    # (b) the report cut in the middle
    n=drc_klayout/truncated d=$GI_OUT/$n
    sz=$(stat -c %s "$rdb"); head -c $((sz / 2)) "$rdb" >"$d/$top.lyrdb"
    run $n python3 flow/drc_report.py klayout "$d/$top.lyrdb" $top
    judge $n 2 "^KLAYOUT_DRC $top ERROR $d/$top\.lyrdb: .*line [0-9]+"          # a parse error naming file, line
    # (c) the <items> section removed (a clean report has '<items>' and '</items>' on their own lines, or '<items/>')
    n=drc_klayout/no_items d=$GI_OUT/$n
    sed -e '/<items>/,/<\/items>/d' -e '/<items\/>/d' "$rdb" >"$d/$top.lyrdb"
    if grep -q '<items' "$d/$top.lyrdb"; then say $n "fixture: could not remove <items> from $rdb"; return; fi
    run $n python3 flow/drc_report.py klayout "$d/$top.lyrdb" $top
    judge $n 2 "^KLAYOUT_DRC $top ERROR $d/$top\.lyrdb: .*items"
}

# drc_feol: flow/klayout_feol.sh GDS TOP OUTDIR (its report is read by flow/drc_report.py, as drc_klayout's above)
j_drc_feol_missing_gds() {
    local n=drc_feol/missing_gds d=$GI_OUT/drc_feol/missing_gds; fresh $n
    need $n flow/klayout_feol.sh tool:klayout env:PDK_ROOT || return
    run $n flow/klayout_feol.sh "$d/$GI_CELL.gds" $GI_CELL "$d/drc"                  # no such GDS
    judge $n 2 "^KLAYOUT_DRC $GI_CELL ERROR .*cannot read [^ ]*$d/$GI_CELL\.gds"
}

# ext: flow/magic_ext.tcl through flow/magic.sh (CELL, GDS, OUT in the environment)
j_ext_missing_gds() {
    local n=ext/missing_gds d=$GI_OUT/ext/missing_gds; fresh $n
    need $n flow/magic.sh flow/magic_ext.tcl cdl/$GI_CELL.cdl tool:magic env:PDK_ROOT || return
    run $n env CELL=$GI_CELL GDS="$d/$GI_CELL.gds" OUT="$d/ext" flow/magic.sh flow/magic_ext.tcl "$d/magic_ext.log" MAGIC_EXT
    judge $n nz "^MAGIC_EXT $GI_CELL ERROR cannot read [^ ]*$d/$GI_CELL\.gds"
}
j_ext_truncated_gds() {
    local n=ext/truncated_gds d=$GI_OUT/ext/truncated_gds; fresh $n
    need $n flow/magic.sh flow/magic_ext.tcl cdl/$GI_CELL.cdl build/gds/$GI_CELL.gds tool:magic env:PDK_ROOT || return
    head -c 100 build/gds/$GI_CELL.gds >"$d/$GI_CELL.gds"                            # the first 100 bytes of the real GDS
    run $n env CELL=$GI_CELL GDS="$d/$GI_CELL.gds" OUT="$d/ext" flow/magic.sh flow/magic_ext.tcl "$d/magic_ext.log" MAGIC_EXT
    judge $n nz "^MAGIC_EXT $GI_CELL ERROR .*$d/$GI_CELL\.gds"
}

# lvs: flow/lvs.sh CELL LAYOUT SCHEMATIC OUTDIR [SPEC]; the report judged by flow/lvs_verdict.py (exit 2 = cannot judge)
GI_SPEC=cells/$GI_CELL/$GI_CELL.spec GI_LAY=build/ext/$GI_CELL/$GI_CELL.lvs.spice
export GI_SPEC GI_LAY
j_lvs_missing_layout() {
    local n=lvs/missing_layout d=$GI_OUT/lvs/missing_layout; fresh $n
    need $n flow/lvs.sh cdl/$GI_CELL.cdl $GI_SPEC tool:netgen env:PDK_ROOT || return
    run $n flow/lvs.sh $GI_CELL "$d/$GI_CELL.lvs.spice" cdl/$GI_CELL.cdl "$d/lvs" $GI_SPEC     # no such layout netlist
    judge $n nz "^LVS $GI_CELL FAIL cannot read $d/$GI_CELL\.lvs\.spice"
}
j_lvs_report() {
    local r=lvs/real n d rep fl c
    prepare $r "cut_before_final cut_after_final" flow/lvs.sh flow/lvs_verdict.py $GI_LAY cdl/$GI_CELL.cdl $GI_SPEC tool:netgen env:PDK_ROOT || return
    # the real report: the gate on the sign-off's extraction (control: it must pass)
    run $r flow/lvs.sh $GI_CELL $GI_LAY cdl/$GI_CELL.cdl "$GI_OUT/$r" $GI_SPEC
    rep=$GI_OUT/$r/$GI_CELL.lvs.out
    fl=$(grep -n '^Final result:' "$rep" 2>/dev/null | tail -n 1 | cut -d: -f1)
    if [ "$(cat "$GI_OUT/$r/rc")" != 0 ] || [ -z "$fl" ]; then
        for c in cut_before_final cut_after_final; do
            say lvs/$c "control: the real LVS did not pass (exit $(cat "$GI_OUT/$r/rc"), Final result at line '${fl}'): $(head -c 200 "$GI_OUT/$r/out")"
        done; return
    fi
    # (i) cut just before the last 'Final result:' line
    n=lvs/cut_before_final d=$GI_OUT/$n
    head -n $((fl - 1)) "$rep" >"$d/$GI_CELL.lvs.out"
    run $n python3 flow/lvs_verdict.py $GI_CELL "$d/$GI_CELL.lvs.out" $GI_LAY cdl/$GI_CELL.cdl $GI_SPEC
    judge $n 2 "^LVS $GI_CELL FAIL .*$d/$GI_CELL\.lvs\.out" "Final result"
    # (ii) cut just after it: netgen's closing '.' (or 'Property errors were found.') is gone
    n=lvs/cut_after_final d=$GI_OUT/$n
    head -n "$fl" "$rep" >"$d/$GI_CELL.lvs.out"
    run $n python3 flow/lvs_verdict.py $GI_CELL "$d/$GI_CELL.lvs.out" $GI_LAY cdl/$GI_CELL.cdl $GI_SPEC
    judge $n 2 "^LVS $GI_CELL FAIL .*$d/$GI_CELL\.lvs\.out" "cut short"
}

# lef: flow/lef_check.sh CELL LEF GDS CDL OUTDIR
trunc_lef() {  # trunc_lef OUTFILE: the real LEF cut right after the first RECT of its first PIN (inside that PIN)
    awk '/^[ \t]*PIN /{p=1} {print} p && /^[ \t]*RECT /{exit}' lef/$GI_CELL.lef >"$1"
    grep -q '^[ \t]*RECT ' "$1" && ! grep -q "^[ \t]*END $GI_CELL" "$1"
}
export -f trunc_lef
j_lef_missing_lef() {
    local n=lef/missing_lef d=$GI_OUT/lef/missing_lef; fresh $n
    need $n flow/lef_check.sh flow/lef_check.py build/gds/$GI_CELL.gds cdl/$GI_CELL.cdl tool:openroad tool:klayout env:PDK_ROOT || return
    run $n flow/lef_check.sh $GI_CELL "$d/$GI_CELL.lef" build/gds/$GI_CELL.gds cdl/$GI_CELL.cdl "$d/check"
    judge $n nz "^LEF $GI_CELL FAIL cannot read $d/$GI_CELL\.lef"
}
j_lef_truncated_pin() {
    local n=lef/truncated_pin d=$GI_OUT/lef/truncated_pin; fresh $n
    need $n flow/lef_check.sh flow/lef_check.py lef/$GI_CELL.lef build/gds/$GI_CELL.gds cdl/$GI_CELL.cdl tool:openroad tool:klayout env:PDK_ROOT || return
    trunc_lef "$d/$GI_CELL.lef" || { say $n "fixture: could not cut lef/$GI_CELL.lef inside a PIN"; return; }
    run $n flow/lef_check.sh $GI_CELL "$d/$GI_CELL.lef" build/gds/$GI_CELL.gds cdl/$GI_CELL.cdl "$d/check"
    judge $n nz "^LEF $GI_CELL FAIL .*$d/$GI_CELL\.lef at line [0-9]+"                 # OpenROAD's LEF parse error: file, line
}

# pin_access: flow/pin_access.sh CELL LEF OUTDIR (OpenROAD, flow/pin_access.py)
j_pin_access_missing_lef() {
    local n=pin_access/missing_lef d=$GI_OUT/pin_access/missing_lef; fresh $n
    need $n flow/pin_access.sh flow/pin_access.py tool:openroad env:PDK_ROOT || return
    run $n flow/pin_access.sh $GI_CELL "$d/$GI_CELL.lef" "$d/pa"
    judge $n nz "^PINACCESS $GI_CELL (FAIL|ERROR) cannot read $d/$GI_CELL\.lef"
}
j_pin_access_truncated_lef() {
    local n=pin_access/truncated_lef d=$GI_OUT/pin_access/truncated_lef; fresh $n
    need $n flow/pin_access.sh flow/pin_access.py lef/$GI_CELL.lef tool:openroad env:PDK_ROOT || return
    trunc_lef "$d/$GI_CELL.lef" || { say $n "fixture: could not cut lef/$GI_CELL.lef inside a PIN"; return; }
    run $n flow/pin_access.sh $GI_CELL "$d/$GI_CELL.lef" "$d/pa"
    judge $n nz "^PINACCESS $GI_CELL (FAIL|ERROR) .*$d/$GI_CELL\.lef"                  # the verdict names the LEF it could not read
}

# xor_kit: klayout -b -r flow/xor_kit.py -rd cell=C -rd gds=G
j_xor_kit_missing_gds() {
    local n=xor_kit/missing_gds d=$GI_OUT/xor_kit/missing_gds; fresh $n
    need $n flow/xor_kit.py tool:klayout env:PDK_ROOT || return
    run $n klayout -b -r flow/xor_kit.py -rd cell=$GI_CELL -rd gds="$d/$GI_CELL.gds"
    judge $n nz "^XOR_KIT $GI_CELL ERROR .*$d/$GI_CELL\.gds"
}
j_xor_kit_no_kit_width() {
    local n=xor_kit/no_kit_width d=$GI_OUT/xor_kit/no_kit_width; fresh $n
    need $n flow/xor_kit.py $GI_FIX/widen_boundary.py build/gds/$GI_CELL.gds tool:klayout env:PDK_ROOT || return
    # the cell with its boundary widened to 16.10 um (35 sites): no kit cell is that wide, so nothing is compared
    klayout -b -r $GI_FIX/widen_boundary.py -rd cell=$GI_CELL -rd gds=build/gds/$GI_CELL.gds \
        -rd out="$d/$GI_CELL.gds" -rd width=16.10 >"$d/widen.out" 2>&1 </dev/null
    grep -q "^WIDEN $GI_CELL OK" "$d/widen.out" || { say $n "fixture: $(head -c 200 "$d/widen.out")"; return; }
    run $n klayout -b -r flow/xor_kit.py -rd cell=$GI_CELL -rd gds="$d/$GI_CELL.gds"
    judge $n 2 "^XOR_KIT $GI_CELL .*(ERROR|[Nn]othing (was )?(to )?compared?)"      # compared=0 is no pass
}

# sim: python3 flow/sim.py CELL [CORNER] --bench --netlist --out
j_sim_missing_netlist() {
    local n=sim/missing_netlist d=$GI_OUT/sim/missing_netlist; fresh $n
    need $n flow/sim.py tests/cases/$GI_CELL.sp tool:ngspice env:PDK_ROOT || return
    run $n python3 flow/sim.py $GI_CELL tt --bench tests/cases/$GI_CELL.sp --netlist "$d/$GI_CELL.pex.spice" --out "$d/sim"
    judge $n nz "^SIM $GI_CELL .*FAIL cannot read $d/$GI_CELL\.pex\.spice"
}
j_sim_no_function() {
    local n=sim/no_function d=$GI_OUT/sim/no_function; fresh $n
    need $n flow/sim.py tests/cases/$GI_CELL.sp build/ext/$GI_CELL/$GI_CELL.pex.spice tool:ngspice env:PDK_ROOT || return
    # the bench without its '*@ FUNCTION' and '*@ EXPECT' lines: a bench that checks nothing must be refused
    grep -Eq '^\*@ *(FUNCTION|EXPECT)' tests/cases/$GI_CELL.sp || { say $n "fixture: tests/cases/$GI_CELL.sp has no FUNCTION/EXPECT"; return; }
    grep -Ev '^\*@ *(FUNCTION|EXPECT)' tests/cases/$GI_CELL.sp >"$d/$GI_CELL.sp"
    run $n python3 flow/sim.py $GI_CELL tt --bench "$d/$GI_CELL.sp" --netlist build/ext/$GI_CELL/$GI_CELL.pex.spice --out "$d/sim"
    judge $n nz "no FUNCTION/EXPECT"
}

# interp: python3 flow/lib_check.py interp gate_fixture.lib ... --sims JSON (as tests/gates.sh runs it)
GI_INTERP=tests/cases/gates/interp
export GI_INTERP
interp() {  # interp NAME SIMS
    run "$1" python3 flow/lib_check.py interp $GI_INTERP/gate_fixture.lib --cells gate_fixture \
        --sims "$2" --out "$GI_OUT/$1/interp"
}
export -f interp
j_interp() {
    local n d sz
    n=interp/missing_sims d=$GI_OUT/$n; fresh $n
    if need $n flow/lib_check.py $GI_INTERP/gate_fixture.lib; then
        interp $n "$d/sims.json"
        judge $n nz "^LIBCHECK interp gate_fixture FAIL .*$d/sims\.json"
    fi
    n=interp/garbled_json d=$GI_OUT/$n; fresh $n
    if need $n flow/lib_check.py $GI_INTERP/gate_fixture.lib $GI_INTERP/delay_lib_plus9p5.json; then
        sz=$(stat -c %s $GI_INTERP/delay_lib_plus9p5.json); head -c $((sz / 2)) $GI_INTERP/delay_lib_plus9p5.json >"$d/sims.json"  # cut in half
        interp $n "$d/sims.json"
        judge $n nz "^LIBCHECK interp gate_fixture FAIL .*$d/sims\.json"            # names the file it cannot parse
    fi
    n=interp/garbled_value d=$GI_OUT/$n; fresh $n
    if need $n flow/lib_check.py $GI_INTERP/gate_fixture.lib $GI_INTERP/delay_lib_plus9p5.json; then
        sed 's/"sim": 1.5e-10/"sim": "1.5e-10x"/' $GI_INTERP/delay_lib_plus9p5.json >"$d/sims.json"   # cell_fall unreadable
        grep -q '"1.5e-10x"' "$d/sims.json" && interp $n "$d/sims.json"
        judge $n nz "^LIBCHECK interp gate_fixture FAIL .*sims\.json: entry [0-9]+ \(Y cell_fall\): its value is not a number"
    fi
    n=interp/no_model_section d=$GI_OUT/$n; fresh $n                  # the simulation path: the fixture's Liberty names
    if need $n flow/lib_check.py flow/lib_resim.py $GI_INTERP/gate_fixture.lib; then   # no model section to read
        run $n python3 flow/lib_check.py interp $GI_INTERP/gate_fixture.lib --cells gate_fixture --out "$d/interp"
        judge $n nz "^LIBCHECK interp gate_fixture FAIL simulation: .*names no model section"
    fi
    n=interp/no_ngspice d=$GI_OUT/$n; fresh $n                        # the simulation path without its simulator
    if need $n flow/lib_resim.py build/lib/rebank__tt_027C_1v80.lib build/ext/$GI_CELL/$GI_CELL.pex.spice tests/path_without.sh; then
        if p=$(tests/path_without.sh ngspice "$d"); then
            run $n env PATH="$p" python3 flow/lib_check.py interp build/lib/rebank__tt_027C_1v80.lib --cells $GI_CELL --out "$d/interp"
            judge $n nz "^LIBCHECK interp $GI_CELL FAIL simulation: .*ngspice"
        else say $n "could not remove ngspice from PATH"; fi
    fi
}

# clkq: python3 flow/clkq.py --measured FILE --cell rebank_detff_1 --limit 1.2 (as tests/gates.sh runs it)
j_clkq() {
    local n d src=tests/cases/gates/clkq/ratio_1p19.txt ln
    n=clkq/missing_file d=$GI_OUT/$n; fresh $n
    if need $n flow/clkq.py; then
        run $n python3 flow/clkq.py --measured "$d/measured.txt" --cell rebank_detff_1 --limit 1.2
        judge $n nz "$d/measured\.txt"
    fi
    n=clkq/garbled_number d=$GI_OUT/$n; fresh $n
    if need $n flow/clkq.py $src; then
        ln=$(grep -n '^rebank_detff_1 ' $src | head -n 1 | cut -d: -f1)                 # its first value: 58O0p
        sed "${ln}s/ \([0-9]*\)0p\$/ \1O0p/" $src >"$d/measured.txt"
        if cmp -s $src "$d/measured.txt"; then say $n "fixture: no value garbled in $src"; else
            run $n python3 flow/clkq.py --measured "$d/measured.txt" --cell rebank_detff_1 --limit 1.2
            judge $n nz "$d/measured\.txt:$ln:"
        fi
    fi
}

# power: python3 flow/power_check.py DIR --corner tt --cells gate_fixture --figures FILE (as tests/gates.sh runs it)
j_power() {
    local n d src=tests/cases/gates/power/toggle_plus_9p5.txt ln
    n=power/missing_file d=$GI_OUT/$n; fresh $n
    if need $n flow/power_check.py; then
        run $n python3 flow/power_check.py "$d" --corner tt --cells gate_fixture --figures "$d/figures.txt"
        judge $n nz "$d/figures\.txt"
    fi
    n=power/garbled_number d=$GI_OUT/$n; fresh $n
    if need $n flow/power_check.py $src; then
        ln=$(grep -n '^toggle ' $src | head -n 1 | cut -d: -f1)                          # its sta figure: 181.7O
        sed "${ln}s/^toggle \([0-9.]*\)7 /toggle \1O /" $src >"$d/figures.txt"
        if cmp -s $src "$d/figures.txt"; then say $n "fixture: no value garbled in $src"; else
            run $n python3 flow/power_check.py "$d" --corner tt --cells gate_fixture --figures "$d/figures.txt"
            judge $n nz "$d/figures\.txt:$ln:"
        fi
    fi
}

# margin: python3 flow/margin.py verdict TSV --grid tt:27:1.80 (as tests/gates.sh runs it)
j_margin() {
    local n d src=tests/cases/gates/margin/plus_1ps.tsv ln
    n=margin/missing_table d=$GI_OUT/$n; fresh $n
    if need $n flow/margin.py; then
        run $n python3 flow/margin.py verdict "$d/plus_1ps.tsv" --grid tt:27:1.80
        judge $n nz "^MARGIN plus_1ps FAIL .*$d/plus_1ps\.tsv"
    fi
    n=margin/garbled_row d=$GI_OUT/$n; fresh $n
    if need $n flow/margin.py $src; then
        ln=$(grep -n $'^tt\t' $src | head -n 1 | cut -d: -f1)                       # its first row: margin_ps 'n/a'
        awk -F'\t' -v OFS='\t' -v ln="$ln" 'NR == ln { $11 = "n/a" } { print }' $src >"$d/plus_1ps.tsv"
        if cmp -s $src "$d/plus_1ps.tsv"; then say $n "fixture: no row garbled in $src"; else
            run $n python3 flow/margin.py verdict "$d/plus_1ps.tsv" --grid tt:27:1.80
            judge $n nz "$d/plus_1ps\.tsv:$ln"                                     # names file:line
        fi
    fi
    n=margin/missing_point d=$GI_OUT/$n; fresh $n
    if need $n flow/margin.py $src; then
        # every row moved from 1.80 V to 1.60 V: the table holds tt 27C 1.60V, not the point asked for
        awk -F'\t' -v OFS='\t' '$1 == "tt" && $3 == "1.80" { $3 = "1.60" } { print }' $src >"$d/plus_1ps.tsv"
        run $n python3 flow/margin.py verdict "$d/plus_1ps.tsv" --grid tt:27:1.80
        judge $n nz "^MARGIN plus_1ps FAIL .*missing.*tt 27C 1\.80V"
    fi
}

# block_sdc: flow/orfs/block_constraints.py SPEC RESULTS LOGS NETLIST DESIGN_SDC on the base run of its gate
# fixtures (tests/block_sdc_gate.py base), one input removed or garbled per case (exit 2: no verdict)
block_sdc() {  # block_sdc NAME [SPEC]: the check on NAME's run folder, with the block's spec or SPEC
    local r=$GI_OUT/$1/run
    run "$1" python3 flow/orfs/block_constraints.py "${2:-block/rebank_regfile.spec}" "$r/results" "$r/logs" \
        "$r/results/6_final.v" block/constraint.sdc
}
export -f block_sdc
j_block_sdc() {
    local n d r c ln
    for c in missing_sdc garbled_line garbled_value unknown_command no_logs no_rcx missing_netlist spec_missing_key \
             no_flow_home no_cts_sdc unknown_sdc no_yosys_log; do
        n=block_sdc/$c d=$GI_OUT/$n r=$d/run; fresh $n
        need $n flow/orfs/block_constraints.py tests/block_sdc_gate.py block/rebank_regfile.spec env:FLOW_HOME \
            || continue
        python3 tests/block_sdc_gate.py base "$r" >"$d/base.out" 2>&1 || { say $n "the base run was not written: $(tail -n 1 "$d/base.out")"; continue; }
        ln=$(grep -n '^create_clock ' "$r/results/4_cts.sdc" | cut -d: -f1)
        case $c in
            missing_sdc)     rm "$r/results/4_cts.sdc"; block_sdc $n
                             judge $n 2 "ERROR .*$r/results/4_cts\.sdc: named by 4_1_cts\.log" ;;
            garbled_line)    sed -i "${ln}s/{clk}\]/{clk}/" "$r/results/4_cts.sdc"; block_sdc $n
                             judge $n 2 "ERROR .*$r/results/4_cts\.sdc:$ln: '\[' left open" ;;
            garbled_value)   sed -i "${ln}s/-period 10\.0000/-period 10.O000/" "$r/results/4_cts.sdc"; block_sdc $n
                             judge $n 2 "ERROR .*$r/results/4_cts\.sdc:$ln: '10\.O000' is not a number" ;;
            unknown_command) sed -i "${ln}s/^create_clock/create_clck/" "$r/results/4_cts.sdc"; block_sdc $n
                             judge $n 2 "ERROR .*$r/results/4_cts\.sdc:$ln: 'create_clck' is not an SDC command" ;;
            no_logs)         rm "$r"/logs/*.log; block_sdc $n
                             judge $n 2 "ERROR .*$r/logs: no step log" ;;
            no_rcx)          sed -i '/RCX-0435/d' "$r/logs/6_report.log"; block_sdc $n
                             judge $n 2 "ERROR .*RCX-0435" ;;
            missing_netlist) rm "$r/results/6_final.v"; block_sdc $n
                             judge $n 2 "ERROR .*$r/results/6_final\.v" ;;
            spec_missing_key) grep -v '^clock *=' block/rebank_regfile.spec >"$d/rebank_regfile.spec"; block_sdc $n "$d/rebank_regfile.spec"
                             judge $n 2 "ERROR .*$d/rebank_regfile\.spec: no clock" ;;
            no_flow_home)    run $n env -u FLOW_HOME python3 flow/orfs/block_constraints.py block/rebank_regfile.spec \
                                 "$r/results" "$r/logs" "$r/results/6_final.v" block/constraint.sdc
                             judge $n 2 "ERROR .*FLOW_HOME is not set" ;;
            no_cts_sdc)      rm "$r/results/4_cts.sdc" "$r/logs/4_1_cts.log"; sed -i '/^read_sdc /d' "$r/logs/6_report.log"; block_sdc $n
                             judge $n 2 "ERROR .*SDCs of 1 steps before step 4 and 0 from it on" ;;
            no_yosys_log)    rm "$r"/logs/1_*yosys*.log; block_sdc $n
                             judge $n 2 "ERROR .*no Yosys log names the Liberties" ;;
            unknown_sdc)     cp "$r/results/4_cts.sdc" "$r/results/cts_copy.sdc"; block_sdc $n
                             judge $n 2 "ERROR .*$r/results/cts_copy\.sdc: its name does not start with the step number" ;;
        esac
    done
}

# unmet: python3 flow/unmet.py --results R --product P --out O (exit 2 on bad input, one line: file, line, why)
j_unmet() {
    local n d ln
    n=unmet/garbled_product_row d=$GI_OUT/$n; fresh $n
    if need $n flow/unmet.py docs/product.txt; then
        ln=$(grep -nEv '^[[:space:]]*(#|$)' docs/product.txt | head -n 1 | cut -d: -f1)   # its first row: no '|' left
        sed "${ln}s/|/ /g" docs/product.txt >"$d/product.txt"
        echo "PASS signoff/$GI_CELL/lvs" >"$d/results.txt"                          # any readable results
        run $n python3 flow/unmet.py --results "$d/results.txt" --product "$d/product.txt" --out "$d/unmet.md"
        if lines $n 1; then
            if [ -e "$d/unmet.md" ]; then say $n "wrote $d/unmet.md from a product it cannot parse"
            else judge $n 2 "$d/product\.txt:$ln:"; fi
        fi
    fi
    n=unmet/missing_results d=$GI_OUT/$n; fresh $n
    if need $n flow/unmet.py docs/product.txt; then
        run $n python3 flow/unmet.py --results "$d/results.txt" --product docs/product.txt --out "$d/unmet.md"
        if lines $n 1; then
            if [ -e "$d/unmet.md" ]; then say $n "wrote $d/unmet.md without results"
            else judge $n 2 "$d/results\.txt"; fi
        fi
    fi
}

# model_timing: python3 flow/model_check.py gate_fixture --timing-report FILE (as tests/gates.sh runs it) and
# --timing LIB (as flow/views.mk runs it on a cell); exit 2 on an input it cannot judge
j_model_timing() {
    local n d M=tests/cases/gates/model_timing ln lib=lib/rebank__tt_027C_1v80.lib
    local fx=(--model $M/gate_fixture.v --spec $M/gate_fixture.spec)
    n=model_timing/missing_report d=$GI_OUT/$n; fresh $n
    if need $n flow/model_timing.py $M/gate_fixture.v; then
        run $n python3 flow/model_check.py gate_fixture --timing-report "$d/base.report" "${fx[@]}"
        judge $n 2 "$d/base\.report is missing"
    fi
    n=model_timing/garbled_value d=$GI_OUT/$n; fresh $n
    if need $n flow/model_timing.py $M/base.report; then
        ln=$(grep -n '^Delay = ' $M/base.report | head -n 1 | cut -d: -f1)             # its first delay: 0.15O000
        sed "${ln}s/^Delay = 0\.15/Delay = 0.15O/" $M/base.report >"$d/base.report"
        if cmp -s $M/base.report "$d/base.report"; then say $n "fixture: no value garbled in $M/base.report"; else
            run $n python3 flow/model_check.py gate_fixture --timing-report "$d/base.report" "${fx[@]}"
            judge $n 2 "$d/base\.report:$ln:"
        fi
    fi
    n=model_timing/garbled_limit d=$GI_OUT/$n; fresh $n
    if need $n flow/model_timing.py $M/gate_fixture.v; then
        sed 's/\$width(posedge P, 0\.150)/$width(posedge P, 0.15O)/' $M/gate_fixture.v >"$d/gate_fixture.v"
        if cmp -s $M/gate_fixture.v "$d/gate_fixture.v"; then say $n "fixture: no limit garbled in $M/gate_fixture.v"; else
            run $n python3 flow/model_check.py gate_fixture --timing-report $M/base.report --model "$d/gate_fixture.v" \
                --spec $M/gate_fixture.spec
            judge $n 2 "$d/gate_fixture\.v: cannot check"
        fi
    fi
    n=model_timing/missing_lib d=$GI_OUT/$n; fresh $n
    if need $n flow/model_timing.py; then
        run $n python3 flow/model_check.py $GI_CELL --timing "$d/tt.lib"
        judge $n 2 "$d/tt\.lib is missing"
    fi
    n=model_timing/truncated_lib d=$GI_OUT/$n; fresh $n
    if need $n flow/model_timing.py $lib tool:sta; then
        head -c $(( $(stat -c %s $lib) / 2 )) $lib >"$d/tt.lib"
        run $n python3 flow/model_check.py $GI_CELL --timing "$d/tt.lib"
        judge $n 2 "OpenSTA on $d/tt\.lib"
    fi
    n=model_timing/no_sta d=$GI_OUT/$n; fresh $n
    if need $n flow/model_timing.py $lib tests/path_without.sh; then
        if p=$(tests/path_without.sh sta "$d"); then
            run $n env PATH="$p" python3 flow/model_check.py $GI_CELL --timing $lib
            judge $n 2 "OpenSTA \(sta\) is not on PATH"
        else say $n "could not remove sta from PATH"; fi
    fi
}

# committed: python3 flow/committed.py TAG COMMITTED GENERATED REMAKE (the equality every committed output is held to;
# exit 1 on a missing or different file).  Subject: reports/inv.md; the control: the file against its own copy passes.
j_committed() {
    local r=committed/real n d c src=reports/inv.md
    prepare $r "missing_committed missing_generated truncated" flow/committed.py $src || return
    cp $src "$GI_OUT/$r/generated.md"
    run $r python3 flow/committed.py REPORT $src "$GI_OUT/$r/generated.md" "make reports"
    if [ "$(cat "$GI_OUT/$r/rc")" != 0 ]; then
        for c in missing_committed missing_generated truncated; do
            say committed/$c "control: $src against its own copy was not equal (exit $(cat "$GI_OUT/$r/rc")): $(head -c 200 "$GI_OUT/$r/out")"
        done; return
    fi
    n=committed/missing_committed d=$GI_OUT/$n                                   # no committed copy
    run $n python3 flow/committed.py REPORT "$d/inv.md" "$GI_OUT/$r/generated.md" "make reports"
    judge $n 1 "^REPORT equal $d/inv\.md FAIL missing"
    n=committed/missing_generated d=$GI_OUT/$n                                   # the run wrote none
    run $n python3 flow/committed.py REPORT $src "$d/inv.md" "make reports"
    judge $n 1 "^REPORT equal $src FAIL $d/inv\.md missing"
    n=committed/truncated d=$GI_OUT/$n                                           # the committed copy cut in half
    head -c $(( $(stat -c %s $src) / 2 )) $src >"$d/inv.md"
    run $n python3 flow/committed.py REPORT "$d/inv.md" "$GI_OUT/$r/generated.md" "make reports"
    judge $n 1 "^REPORT equal $d/inv\.md FAIL [0-9]+ changed lines against $GI_OUT/$r/generated\.md"
}

export -f $(declare -F | awk '$3 ~ /^j_/ {print $3}')

# ---- run: slow tool starts first, JOBS at a time; print in case order ------------------------------------------------
jobs=(j_drc_klayout_lyrdb j_xor_kit_no_kit_width j_lef_truncated_pin j_xor_kit_missing_gds j_pin_access_truncated_lef
      j_drc_magic_log j_pin_access_missing_lef j_lef_missing_lef j_drc_magic_missing_gds j_ext_truncated_gds
      j_ext_missing_gds j_lvs_report j_lvs_missing_layout j_drc_klayout_missing_gds j_sim_no_function
      j_sim_missing_netlist j_interp j_clkq j_power j_margin j_model_timing j_unmet j_committed j_drc_feol_missing_gds
      j_block_sdc)
cases="drc_magic/missing_gds drc_magic/count_word drc_magic/count_deleted
       drc_klayout/missing_gds drc_klayout/truncated drc_klayout/no_items  drc_feol/missing_gds
       ext/missing_gds ext/truncated_gds  lvs/missing_layout lvs/cut_before_final lvs/cut_after_final
       lef/missing_lef lef/truncated_pin  pin_access/missing_lef pin_access/truncated_lef
       xor_kit/missing_gds xor_kit/no_kit_width  sim/missing_netlist sim/no_function
       interp/missing_sims interp/garbled_json interp/garbled_value interp/no_model_section interp/no_ngspice  clkq/missing_file clkq/garbled_number  power/missing_file power/garbled_number
       margin/missing_table margin/garbled_row margin/missing_point
       model_timing/missing_report model_timing/garbled_value model_timing/garbled_limit model_timing/missing_lib
       model_timing/truncated_lib model_timing/no_sta  unmet/garbled_product_row unmet/missing_results
       committed/missing_committed committed/missing_generated committed/truncated
       block_sdc/missing_sdc block_sdc/garbled_line block_sdc/garbled_value block_sdc/unknown_command block_sdc/no_logs
       block_sdc/no_rcx block_sdc/missing_netlist block_sdc/spec_missing_key block_sdc/no_flow_home block_sdc/no_cts_sdc
       block_sdc/unknown_sdc block_sdc/no_yosys_log"
printf '%s\n' "${jobs[@]}" | xargs -P "${JOBS:-$(nproc)}" -I{} bash -c '{}' >"$GI_OUT/verdicts.tmp" 2>"$GI_OUT/jobs.err"
nfail=0
for c in $cases; do                                   # every case exactly one line; none is a silent skip
    l=$(grep -E "^(PASS|FAIL) inputs/$c( |\$)" "$GI_OUT/verdicts.tmp")
    case $(grep -c '' <<<"$l") in
        1) [ -n "$l" ] || l="FAIL inputs/$c (no verdict line; see $GI_OUT/jobs.err)" ;;
        *) l="FAIL inputs/$c ($(grep -c '' <<<"$l") verdict lines)" ;;
    esac
    echo "$l"; [[ $l == PASS\ * ]] || nfail=$((nfail + 1))
done >"$GI_OUT/verdicts.out"
for l in $(grep -oE "^(PASS|FAIL) inputs/[^ ]+" "$GI_OUT/verdicts.tmp" | cut -d' ' -f2 | sed 's|^inputs/||'); do
    [[ " $(echo $cases) " == *" $l "* ]] || { echo "FAIL inputs/$l (a case not in the list)"; }
done >>"$GI_OUT/verdicts.out"
cat "$GI_OUT/verdicts.out"
! grep -q '^FAIL ' "$GI_OUT/verdicts.out"
