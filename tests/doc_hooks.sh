#!/usr/bin/env bash
# tests/doc_hooks.sh -- the hook lines of docs/using-rebank.md, as the document has them, put into make's
# environment and sourced the way OpenROAD-flow-scripts sources a hook (the case c-hook-paths, tests/fixtures/).
#
# The document's make lines come from flow/orfs/doc_config.py (the fragment block/config.mk includes).  For every
# `export <VAR>_TCL = $(DESIGN_DIR)/<path>` or `... = $(REBANK)/<path>` line of it, a copy of the case is made with
# the case's hook line replaced by the document's line (REBANK the copy's folder, as DESIGN_DIR is), its hook
# script put where the line names it and its source_hook.tcl reading <VAR>_TCL; `make` on that copy must print
# `PASS: hook sourced`:                                                                  PASS|FAIL doc_hooks/<VAR>
# The case as filed (its line with a comment after the path) must still fail there:   doc_hooks/case_as_filed
# A document whose make lines doc_config.py refuses fails:                             doc_hooks/extract
# and the document with a comment after its first hook path must be refused:           damage/doc_hooks/comment_after_path
# as must a copy without any make block and one whose first make block is never closed: damage/doc_hooks/{no_make,unclosed}
set -u -o pipefail
cd "$(dirname "$0")/.."
CASE=tests/fixtures/c-hook-paths
DOC=${1:-docs/using-rebank.md}
W=$(mktemp -d "${TMPDIR:-/tmp}/doc_hooks.XXXXXX")
trap 'rm -rf "$W"' EXIT

if ! out=$(python3 flow/orfs/doc_config.py "$DOC" "$W/doc_config.mk" 2>&1); then
  echo "FAIL doc_hooks/extract ($out)"; exit 1
fi
echo "PASS doc_hooks/extract (${out#DOC_CONFIG })"

rc=0
hooks=$(grep -E '^export [A-Z_]+_TCL[[:space:]]*=[[:space:]]*\$\((DESIGN_DIR|REBANK)\)/' "$W/doc_config.mk")
[ -n "$hooks" ] || { echo "FAIL doc_hooks/lines (no 'export <VAR>_TCL = \$(DESIGN_DIR)/...' line in $DOC's make blocks)"; exit 1; }
while IFS= read -r line; do
  var=$(sed -E 's/^export ([A-Z_]+).*/\1/' <<<"$line")
  file=$(sed -E 's@.*\$\((DESIGN_DIR|REBANK)\)/([^[:space:]#]+).*@\2@' <<<"$line")
  d="$W/$var"; mkdir -p "$d/$(dirname "$file")"
  # the case with the document's line in place of its own, its hook and its sourcing for this variable
  awk -v l="$line" '/^export PRE_FLOORPLAN_TCL /{print "REBANK := $(DESIGN_DIR)"; print l; next} {print}' "$CASE/Makefile" > "$d/Makefile"
  cp "$CASE/pre_floorplan.tcl" "$d/$file"
  sed "s/PRE_FLOORPLAN_TCL/$var/g" "$CASE/source_hook.tcl" > "$d/source_hook.tcl"
  if r=$(make -s -f "$d/Makefile" 2>&1) && grep -qx 'PASS: hook sourced' <<<"$r"; then echo "PASS doc_hooks/$var ($file sourced)"
  else echo "FAIL doc_hooks/$var ($(grep -m1 -E 'FAIL|rror' <<<"$r" | cut -c1-200))"; rc=1; fi
done <<<"$hooks"

# the document with a comment after its first hook's path, as the line stood when the case was filed: refused
sed -E '0,/^export [A-Z_]+_TCL[[:space:]]*=.*/s//&   # set_dont_touch/' "$DOC" > "$W/commented.md"
if out=$(python3 flow/orfs/doc_config.py "$W/commented.md" "$W/commented.mk" 2>&1); then
  echo "FAIL damage/doc_hooks/comment_after_path (taken: $out)"; rc=1
else echo "PASS damage/doc_hooks/comment_after_path (${out:0:200})"; fi

# and a document the extractor cannot take whole: no make block at all, a make block never closed
grep -v '```make' "$DOC" > "$W/no_make.md"
awk '!s && /^```make/ {s = 1; print; next} s == 1 && /^```$/ {s = 2; next} {print}' "$DOC" > "$W/unclosed.md"
for c in no_make unclosed; do
  if out=$(python3 flow/orfs/doc_config.py "$W/$c.md" "$W/$c.mk" 2>&1) || [ -e "$W/$c.mk" ]; then
    echo "FAIL damage/doc_hooks/$c (taken: $out)"; rc=1
  else echo "PASS damage/doc_hooks/$c (${out:0:200})"; fi
done

# the case as filed: the hook path keeps the blanks before its comment, and ORFS cannot source it
if r=$(make -s -f "$CASE/Makefile" 2>&1); then echo "FAIL doc_hooks/case_as_filed (the case's own line was sourced: $r)"; rc=1
elif grep -q "^FAIL: couldn't read file" <<<"$r"; then echo "PASS doc_hooks/case_as_filed (fails as filed: $(grep -m1 '^FAIL' <<<"$r" | cut -c1-120))"
else echo "FAIL doc_hooks/case_as_filed (did not run: $(tail -1 <<<"$r" | cut -c1-160))"; rc=1; fi
exit $rc
