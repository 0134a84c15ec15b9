#!/usr/bin/env bash
# tests/bad_input.sh CASE_DIR: run the generator on a bad input and print one line, PASS or FAIL.
#   CASE_DIR = tests/cases/bad_input/<case>: one cell folder <cell>/<cell>.{cdl,spec} plus `expect`
#   (file=<file in the cell folder>, optional line=<n>, optional match=<text in the message>).
# Passes only if: exit status 1, exactly one stderr line starting "rebank: error:", that line names
# CASE_DIR/<cell>/<file>[:<line>]: and contains <match>, and nothing was written to the output folders.
set -u
case_dir=${1%/}
name=bad_input/$(basename "$case_dir")
REBANK=${REBANK:-target/release/rebank}
fail() { echo "FAIL $name ($*)"; exit 1; }

cells=("$case_dir"/*/)
[ ${#cells[@]} -eq 1 ] && [ -d "${cells[0]}" ] || fail "expected exactly one cell folder in $case_dir"
cell=$(basename "${cells[0]}")
[ -f "$case_dir/expect" ] || fail "no $case_dir/expect"
file=$(sed -n 's/^file=//p' "$case_dir/expect")
line=$(sed -n 's/^line=//p' "$case_dir/expect")
match=$(sed -n 's/^match=//p' "$case_dir/expect")
[ -n "$file" ] || fail "expect has no file="

tmp=$(mktemp -d)
trap 'rm -rf "$tmp"' EXIT
mkdir -p "$tmp/build" "$tmp/lef"
rc=0
"$REBANK" build "$cell" --cells "$case_dir" --build "$tmp/build" --lef "$tmp/lef" \
    >"$tmp/stdout" 2>"$tmp/stderr" || rc=$?

written=$(cd "$tmp" && find build lef -type f | tr '\n' ' ')
errs=$(grep -c '^rebank: error:' "$tmp/stderr")
errline=$(grep '^rebank: error:' "$tmp/stderr" | head -1)
want="rebank: error: $case_dir/$cell/$file:${line:+$line:}"

[ "$rc" -eq 1 ] || fail "exit status $rc, expected 1; stderr: $(tail -1 "$tmp/stderr")"
[ "$errs" -eq 1 ] || fail "$errs stderr lines start with 'rebank: error:', expected 1"
[[ "$errline" == "$want"* ]] || fail "error line does not start with '$want': $errline"
[ -z "$match" ] || [[ "$errline" == *"$match"* ]] || fail "error line lacks '$match': $errline"
[ -z "$written" ] || fail "files written: $written"
echo "PASS $name"
