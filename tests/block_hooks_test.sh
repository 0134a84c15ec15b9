#!/usr/bin/env bash
# tests/block_hooks_test.sh -- flow/orfs/block_hooks.py on tests/cases/block_hooks (three Rebank instances, one
# generator; hooks.txt, the log lines, is put into a run folder as a .log, the name ORFS gives its logs and git
# ignores): the lines as a run prints them pass; each copy below, one line changed, must fail; a run folder
# without logs or without its netlist fails too.  PASS|FAIL block_hooks/selftest/<case>
set -u -o pipefail
cd "$(dirname "$0")/.."
F=tests/cases/block_hooks
W=$(mktemp -d "${TMPDIR:-/tmp}/block_hooks.XXXXXX")
trap 'rm -rf "$W"' EXIT
rc=0
run() {                       # run CASE EXPECT(pass|fail|noinput) SED-SCRIPT: the fixture's log through SED, checked
  local name=$1 want=$2 d="$W/$1" out r
  mkdir -p "$d/logs"
  sed -e "$3" "$F/hooks.txt" > "$d/logs/2_1_floorplan.log"
  [ "$want" = noinput ] && rm -f "$d/logs/2_1_floorplan.log"
  out=$(python3 flow/orfs/block_hooks.py "$d/logs" "$F/netlist.v" 2>&1); r=$?
  case "$want:$r" in
    pass:0|fail:1|noinput:2) echo "PASS block_hooks/selftest/$name (${out:0:160})" ;;
    *) echo "FAIL block_hooks/selftest/$name (expected $want, exit $r: ${out:0:160})"; rc=1 ;;
  esac
}
run as_printed          pass    ''
run post_cts_one_short  fail    's/post_cts dont_touch=3/post_cts dont_touch=2/'
run post_cts_one_more   fail    's/post_cts dont_touch=3/post_cts dont_touch=4/'
run pre_cts_not_lifted  fail    's/pre_cts dont_touch=0/pre_cts dont_touch=1/'
run unpowered_one       fail    's/unpowered=0/unpowered=1/'
run no_post_pdn         fail    '/REBANK_HOOK post_pdn/d'
run pre_floorplan_twice fail    '/REBANK_HOOK pre_floorplan/p'
run no_pulse_place      fail    '/REBANK_PULSE_PLACE/d'
run no_logs             noinput ''
mkdir -p "$W/no_netlist"; cp "$F/hooks.txt" "$W/no_netlist/2_1_floorplan.log"
out=$(python3 flow/orfs/block_hooks.py "$W/no_netlist" "$W/none.v" 2>&1); r=$?
if [ $r -eq 2 ]; then echo "PASS block_hooks/selftest/no_netlist (${out:0:160})"
else echo "FAIL block_hooks/selftest/no_netlist (expected exit 2, got $r: ${out:0:160})"; rc=1; fi
exit $rc
