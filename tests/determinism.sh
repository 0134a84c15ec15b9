#!/usr/bin/env bash
# tests/determinism.sh CELL: build CELL twice into two scratch folders and compare GDS, mag and LEF
# byte for byte.  Prints one line, PASS or FAIL.
set -u
cell=$1
name=determinism/$cell
REBANK=${REBANK:-target/release/rebank}
tmp=$(mktemp -d)
trap 'rm -rf "$tmp"' EXIT
for run in a b; do
  if ! "$REBANK" build "$cell" --build "$tmp/$run/build" --lef "$tmp/$run/lef" 2>"$tmp/$run.err"; then
    echo "FAIL $name (build $run failed: $(grep '^rebank: error:' "$tmp/$run.err" | head -1))"; exit 1
  fi
done
diffs=()
for f in "build/gds/$cell.gds" "build/mag/$cell.mag" "lef/$cell.lef"; do
  [ -s "$tmp/a/$f" ] && [ -s "$tmp/b/$f" ] || { diffs+=("$f missing"); continue; }
  cmp -s "$tmp/a/$f" "$tmp/b/$f" || diffs+=("$(basename "$f") differs")
done
[ ${#diffs[@]} -eq 0 ] || { echo "FAIL $name (${diffs[*]})"; exit 1; }
echo "PASS $name"
