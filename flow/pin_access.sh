#!/bin/sh
# flow/pin_access.sh -- OpenROAD's pin access on one cell (flow/pin_access.py), quietly.
#   flow/pin_access.sh CELL LEF OUTDIR
# OpenROAD's chatter goes to OUTDIR/openroad.log; only the PINACCESS lines are printed, and DRT-0073's
# "No access point for INST/PIN" as PINACCESS_NOAP CELL INST/PIN.  A run that printed no
# "PINACCESS CELL PASS|FAIL" verdict (a crash, a Python error) is a failure too (exit 2).
set -u
. "$(dirname "$0")/pdk.sh"          # no $PDK_ROOT: one line, exit 2
cell=$1 lef=$2 out=$3
mkdir -p "$out"
CELL=$cell LEF=$lef OUT=$out openroad -python -exit "$(dirname "$0")/pin_access.py" </dev/null >"$out/openroad.log" 2>&1
rc=$?
sed -n "s|^\[ERROR DRT-0073\] No access point for \([^ ]*\) .*|PINACCESS_NOAP $cell \1|p" "$out/openroad.log"
grep -a '^PINACCESS' "$out/openroad.log"
if ! grep -aq "^PINACCESS $cell \(PASS\|FAIL\) " "$out/openroad.log"; then
    echo "PINACCESS $cell ERROR no verdict (rc=$rc), see $out/openroad.log"
    exit 2
fi
exit $rc
