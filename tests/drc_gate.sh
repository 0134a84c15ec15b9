#!/usr/bin/env bash
# tests/drc_gate.sh -- does the DRC gate bite just past each rule?  Runs DRC fixtures through both
# sign-off engines, unchanged: Magic drc(full) (flow/magic_drc.sh: flow/magic_drc.tcl, judged by flow/drc_report.py) and the kit's
# KLayout deck (flow/klayout_drc.sh).
#
#   tests/drc_gate.sh CASE...      CASE = tests/cases/gates/drc/NAME.txt or just NAME
#
# flow/drc_fixture.py writes build/gates/drc/NAME.gds (top cell NAME) for all cases in one KLayout start; then
# the cases run side by side (one per CPU), each printing
#   PASS gates/drc/NAME/magic        or  FAIL gates/drc/NAME/magic (why)
#   PASS gates/drc/NAME/klayout      or  FAIL gates/drc/NAME/klayout (why)
# Verdict, from the fixture's expect line (format: see flow/drc_fixture.py):
#   expect pass            the engine exits 0 and its verdict line says 0.
#   expect fail RULE ...   the engine exits 1, its verdict count is >= 1, it lists RULE, and every rule
#                          it lists is RULE (a failing twin that also trips another rule is not proof).
#                          Magic: each MAGIC_DRC_RULE reason text contains "(NAME)"; KLayout: each
#                          KLAYOUT_DRC_RULE category is exactly NAME.  NAME = RULE unless the expect
#                          line gives magic=NAME / klayout=NAME.
#   Anything else (exit 2, no verdict line, wrong/extra rule, count 0) is FAIL.
# Logs: build/gates/drc/fixtures.out, NAME.{magic,klayout}.out, NAME.magic.log, NAME.klayout/ (lyrdb + log).
# Exit status 1 if any line is FAIL.  Run from the repository root.
set -u
out=build/gates/drc
mkdir -p "$out"

say() {  # say NAME ENGINE "" | "why"   (the cases run in subshells: the exit status comes from the FAIL lines)
    if [ -z "$3" ]; then echo "PASS gates/drc/$1/$2"; else echo "FAIL gates/drc/$1/$2 ($3)"; fi
}

# judge NAME ENGINE RC OUTFILE VERDICT_TAG RULE_TAG WANT(pass|fail) NAME_FOR_ENGINE
judge() {
    local name=$1 eng=$2 rc=$3 f=$4 vtag=$5 rtag=$6 want=$7 rule=$8
    local v n lines bad
    v=$(grep -a "^$vtag $name " "$f" | head -1)
    if [ -z "$v" ]; then say "$name" "$eng" "no $vtag verdict line, rc=$rc"; return; fi
    n=$(echo "$v" | awk '{print $3}')
    case $n in ''|*[!0-9]*) say "$name" "$eng" "engine error rc=$rc: $v"; return ;; esac
    lines=$(grep -a "^$rtag $name " "$f")
    if [ "$want" = pass ]; then
        if [ "$rc" = 0 ] && [ "$n" = 0 ]; then say "$name" "$eng" ""
        else say "$name" "$eng" "expected clean, got rc=$rc count=$n: $(echo "$lines" | sed 's/^[^ ]* [^ ]* //' | paste -sd';' -)"; fi
        return
    fi
    if [ "$rc" != 1 ]; then say "$name" "$eng" "expected exit 1, got rc=$rc count=$n"; return; fi
    if [ "$n" -lt 1 ]; then say "$name" "$eng" "expected count >= 1, got $n"; return; fi
    if [ -z "$lines" ]; then say "$name" "$eng" "count $n but no $rtag line"; return; fi
    if [ "$eng" = magic ]; then
        # MAGIC_DRC_RULE top tiles reason...; the reason must name the rule as "(NAME)"
        bad=$(echo "$lines" | grep -avF "($rule)")
    else
        # KLAYOUT_DRC_RULE top n category; the category must be exactly NAME
        bad=$(echo "$lines" | awk -v r="$rule" '$4 != r')
    fi
    if [ -n "$bad" ]; then
        if [ "$(echo "$lines" | wc -l)" -gt "$(echo "$bad" | wc -l)" ]; then
            say "$name" "$eng" "$rule reported, but also: $(echo "$bad" | sed 's/^[^ ]* [^ ]* //' | paste -sd';' -)"
        else
            say "$name" "$eng" "wrong rule, wanted $rule, got: $(echo "$bad" | sed 's/^[^ ]* [^ ]* //' | paste -sd';' -)"
        fi
        return
    fi
    say "$name" "$eng" ""
}

run_case() {   # run_case FIXTURE: both engines on the GDS written for it (drc_fixture.py ran before)
    local txt=$1 name exp want rule mrule krule tok rc
    name=$(basename "$txt" .txt)
    if ! grep -q "^DRC_FIXTURE $name OK" "$out/fixtures.out" || [ ! -s "$out/$name.gds" ]; then
        why="fixture: $(grep -a "^DRC_FIXTURE $name " "$out/fixtures.out" | head -1)"
        say "$name" magic "${why:-fixture: not written}"; say "$name" klayout "${why:-fixture: not written}"; return
    fi
    exp=$(grep -E '^[[:space:]]*expect[[:space:]]' "$txt" | head -1)
    set -- $exp
    want=$2 rule=${3:-} mrule=${3:-} krule=${3:-}
    shift 2; [ $# -gt 0 ] && shift
    for tok in "$@"; do
        case $tok in magic=*) mrule=${tok#magic=} ;; klayout=*) krule=${tok#klayout=} ;; esac
    done

    mkdir -p "$out/$name.magic"
    WORK=$PWD/$out/$name.magic flow/magic_drc.sh "$PWD/$out/$name.gds" "$name" "$out/$name.magic.log" >"$out/$name.magic.out" 2>&1
    rc=$?
    judge "$name" magic "$rc" "$out/$name.magic.out" MAGIC_DRC MAGIC_DRC_RULE "$want" "$mrule"

    flow/klayout_drc.sh "$out/$name.gds" "$name" "$out/$name.klayout" >"$out/$name.klayout.out" 2>&1
    rc=$?
    judge "$name" klayout "$rc" "$out/$name.klayout.out" KLAYOUT_DRC KLAYOUT_DRC_RULE "$want" "$krule"
}

if [ $# -eq 0 ]; then echo "usage: tests/drc_gate.sh CASE..." >&2; exit 2; fi
cases=()
for c in "$@"; do case $c in */*|*.txt) cases+=("$c") ;; *) cases+=("tests/cases/gates/drc/$c.txt") ;; esac; done
# one KLayout start writes every fixture's GDS; then the cases run side by side, one per CPU
klayout -b -r flow/drc_fixture.py -rd cases="${cases[*]}" -rd out="$out" >"$out/fixtures.out" 2>&1
export -f run_case judge say
export out
printf '%s\n' "${cases[@]}" | xargs -P "$(nproc)" -I{} bash -c 'run_case "$1"' _ {} | tee "$out/verdicts.out"
! grep -q '^FAIL ' "$out/verdicts.out"
