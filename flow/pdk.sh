# flow/pdk.sh -- sourced by the flow's shell scripts (`. "$(dirname "$0")/pdk.sh"`): where the process kit is.
# There is no default folder: without $PDK_ROOT, or with no sky130A in it, the script stops with one line on stderr,
# `flow/<script>: PDK_ROOT is not set ...`, exit 2 (flow/pdk.py does the same for the Python scripts).
[ -n "${PDK_ROOT:-}" ] || { echo "flow/${0##*/}: PDK_ROOT is not set (set it to the folder that holds sky130A)" >&2; exit 2; }
[ -d "$PDK_ROOT/sky130A" ] || { echo "flow/${0##*/}: PDK_ROOT '$PDK_ROOT' holds no sky130A (set it to the folder that holds sky130A)" >&2; exit 2; }
