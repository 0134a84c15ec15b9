#!/usr/bin/env bash
# tests/route_drc_test.sh -- flow/orfs/route_drc.py on made-up router outputs, one thing changed per case: a clean
# run (empty report, the log's last count 0) passes; violations in the report and the log fail (exit 1); a missing
# report, a log whose last count disagrees with the report, a router that did not finish and a report of unknown
# format cannot be judged (exit 2), never a pass.  PASS|FAIL route_drc/selftest/<case>
set -u -o pipefail
cd "$(dirname "$0")/.."
W=$(mktemp -d "${TMPDIR:-/tmp}/route_drc.XXXXXX")
trap 'rm -rf "$W"' EXIT
rc=0
log() {                       # log N [finished]: a 5_2_route.log whose iterations end at N violations
  printf '[INFO DRT-0195] Start 0th optimization iteration.\n[INFO DRT-0199]   Number of violations = 3.\n'
  printf '[INFO DRT-0195] Start 1st optimization iteration.\n[INFO DRT-0199]   Number of violations = %s.\n' "$1"
  [ "${2:-finished}" = finished ] && printf '[INFO DRT-0198] Complete detail routing.\n'
  return 0
}
viol() {                      # viol TYPE: one violation as detailed_route -output_drc writes it
  printf 'violation type: %s\n\tsrcs: net:a net:b\n\tbbox = ( 1, 2 ) - ( 1.5, 2.5 ) on Layer met1\n' "$1"
}
run() {                       # run CASE EXPECT(pass|fail|unjudged): $W/CASE/{r.rpt,r.log} made by the caller
  local name=$1 want=$2 d="$W/$1" out r
  out=$(python3 flow/orfs/route_drc.py "$d/r.rpt" "$d/r.log" top 2>&1); r=$?
  case "$want:$r" in
    pass:0|fail:1|unjudged:2) echo "PASS route_drc/selftest/$name (${out//$'\n'/ | })" ;;
    *) echo "FAIL route_drc/selftest/$name (expected $want, exit $r: ${out//$'\n'/ | })"; rc=1 ;;
  esac
}
case_dir() { mkdir -p "$W/$1"; echo "$W/$1"; }
d=$(case_dir clean);        : > "$d/r.rpt"; log 0 > "$d/r.log";                          run clean pass
d=$(case_dir two);          { viol Short; viol 'Metal Spacing'; } > "$d/r.rpt"; log 2 > "$d/r.log"; run two fail
d=$(case_dir no_report);    log 0 > "$d/r.log";                                           run no_report unjudged
d=$(case_dir no_log);       : > "$d/r.rpt";                                               run no_log unjudged
d=$(case_dir log_disagrees); viol Short > "$d/r.rpt"; log 0 > "$d/r.log";                 run log_disagrees unjudged
d=$(case_dir unfinished);   : > "$d/r.rpt"; log 0 unfinished > "$d/r.log";                run unfinished unjudged
d=$(case_dir garbled);      echo 'no violations here' > "$d/r.rpt"; log 0 > "$d/r.log";   run garbled unjudged
exit $rc
