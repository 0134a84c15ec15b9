#!/bin/sh
# flow/magic_drc.sh -- Magic full-style DRC of one GDS top cell, judged from what Magic printed.
#
#   flow/magic_drc.sh GDS TOP LOG          (optional environment: WORK=dir, Magic's scratch folder)
#
# Runs flow/magic_drc.tcl through flow/magic.sh (Magic's chatter in LOG), then flow/drc_report.py magic LOG TOP,
# whose lines it prints:  MAGIC_DRC <top> <count>, MAGIC_DRC_RULE <top> <tiles> <reason> ..., or
# MAGIC_DRC <top> ERROR <why>.  Exit 0 clean, 1 violations, 2 when the run cannot be judged (drc_report.py).
set -u
. "$(dirname "$0")/pdk.sh"          # no $PDK_ROOT: one line, exit 2
here=$(dirname "$0")
[ $# -eq 3 ] || { echo "usage: flow/magic_drc.sh GDS TOP LOG" >&2; exit 2; }
GDS=$1 TOP=$2 "$here/magic.sh" "$here/magic_drc.tcl" "$3" MAGIC_DRC >/dev/null
python3 "$here/drc_report.py" magic "$3" "$2"
