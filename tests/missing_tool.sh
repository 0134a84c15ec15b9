#!/usr/bin/env bash
# tests/missing_tool.sh [TOOL]: run the Makefile's tool check with TOOL (default magic) removed from PATH
# (tests/path_without.sh).  Passes if make fails with exactly one line of output, and that line names TOOL.
set -u
tool=${1:-magic}
name=tools/missing_$tool
tmp=$(mktemp -d)
trap 'rm -rf "$tmp"' EXIT
if ! newpath=$(tests/path_without.sh "$tool" "$tmp"); then
  echo "FAIL $name (could not remove $tool from PATH)"; exit 1
fi
rc=0
out=$(PATH=$newpath make --no-print-directory check-tools 2>&1) || rc=$?
lines=$(printf '%s\n' "$out" | grep -c .)
if [ "$rc" -ne 0 ] && [ "$lines" -eq 1 ] && [[ "$out" == *"'$tool'"* ]]; then
  echo "PASS $name"
else
  echo "FAIL $name (rc=$rc, $lines lines: $(printf '%s' "$out" | head -3 | tr '\n' '|'))"; exit 1
fi
