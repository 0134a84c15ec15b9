#!/usr/bin/env bash
# tests/wrong_kit.sh: the Makefile's kit check with a kit that does not exist (PDK=nokit, a made-up name).
# Passes if make fails with exactly one line of output, and that line names nokit.
set -u
name=tools/wrong_kit
rc=0
out=$(PDK=nokit make --no-print-directory check-tools 2>&1) || rc=$?
lines=$(printf '%s\n' "$out" | grep -c .)
if [ "$rc" -ne 0 ] && [ "$lines" -eq 1 ] && [[ "$out" == *"'nokit'"* ]]; then
  echo "PASS $name"
else
  echo "FAIL $name (rc=$rc, $lines lines: $(printf '%s' "$out" | head -3 | tr '\n' '|'))"; exit 1
fi
