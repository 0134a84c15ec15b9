#!/usr/bin/env bash
# tests/bad_cdl.sh CASE_DIR: a CDL that must not reach netgen as it is; prints one line, PASS or FAIL bad_cdl/<case>.
#   CASE_DIR = tests/cases/bad_cdl/<case>: rebank_bad.cdl, maybe rebank_bad.spec, and `expect`:
#     run=resolve  flow/cdl_resolve.py CDL SPEC OUT must exit 1 with exactly one stderr line, starting
#                  "cdl_resolve: <CDL>:" and holding match=, nothing on stdout and no OUT (nor OUT.tmp) written;
#     run=lvs      flow/lvs.sh rebank_bad CDL CDL OUTDIR SPEC (the CDL as schematic and as layout) must exit 1 with
#                  exactly one line, starting "LVS rebank_bad FAIL <CDL>:" and holding match=, before netgen
#                  runs: nothing written in OUTDIR.
set -u
case_dir=${1%/}
name=bad_cdl/$(basename "$case_dir")
fail() { echo "FAIL $name ($*)"; exit 1; }
cell=rebank_bad
cdl=$case_dir/$cell.cdl spec=$case_dir/$cell.spec
[ -f "$cdl" ] || fail "no $cdl"
[ -f "$case_dir/expect" ] || fail "no $case_dir/expect"
run=$(sed -n 's/^run=//p' "$case_dir/expect")
match=$(sed -n 's/^match=//p' "$case_dir/expect")
[ -n "$match" ] || fail "expect has no match="

tmp=$(mktemp -d)
trap 'rm -rf "$tmp"' EXIT
mkdir -p "$tmp/out"
rc=0
case $run in
  resolve) python3 flow/cdl_resolve.py "$cdl" "$spec" "$tmp/out/$cell.cdl" >"$tmp/stdout" 2>"$tmp/stderr" || rc=$?
           msg=$tmp/stderr quiet=$tmp/stdout want="cdl_resolve: $cdl:" ;;
  lvs)     flow/lvs.sh "$cell" "$cdl" "$cdl" "$tmp/out" "$spec" >"$tmp/stdout" 2>"$tmp/stderr" || rc=$?
           msg=$tmp/stdout quiet=$tmp/stderr want="LVS $cell FAIL $cdl:" ;;
  *)       fail "expect has run=$run, not resolve or lvs" ;;
esac
written=$(cd "$tmp/out" && find . -type f | tr '\n' ' ')
lines=$(grep -c . "$msg")
line=$(head -n 1 "$msg")
[ "$rc" -eq 1 ] || fail "exit status $rc, expected 1: $line"
[ "$lines" -eq 1 ] || fail "$lines message lines, expected 1"
[ ! -s "$quiet" ] || fail "unexpected output: $(head -n 1 "$quiet")"
[[ "$line" == "$want"* ]] || fail "message does not start with '$want': $line"
[[ "$line" == *"$match"* ]] || fail "message lacks '$match': $line"
[ -z "$written" ] || fail "files written: $written"
echo "PASS $name"
