#!/bin/sh
# flow/magic.sh -- run a Magic batch script quietly.
#   flow/magic.sh SCRIPT.tcl LOG TAG      (inputs to the script go in through the environment)
# Magic's chatter goes to LOG; only lines that start with TAG are printed.
# Magic's exit status is not trusted alone: a run that printed no "TAG <name> ..." verdict
# line (Tcl error, crash, missing file) is a failure too.
set -u
. "$(dirname "$0")/pdk.sh"          # no $PDK_ROOT: one line, exit 2
script=$1 log=$2 tag=$3
mkdir -p "$(dirname "$log")"
magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" "$script" </dev/null >"$log" 2>&1
rc=$?
grep -a "^$tag" "$log"
if ! grep -aq "^$tag " "$log"; then
    echo "$tag ERROR no verdict from $script (rc=$rc), see $log"
    exit 2
fi
exit $rc
