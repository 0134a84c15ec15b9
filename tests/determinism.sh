#!/usr/bin/env bash
# tests/determinism.sh CELL: build CELL again into a scratch folder and compare its GDS, mag and LEF
# byte for byte with the build stage's (build/gds, build/mag, lef/).  Prints one line, PASS or FAIL.
set -u
cell=$1
name=determinism/$cell
REBANK=${REBANK:-target/release/rebank}
tmp=$(mktemp -d)
trap 'rm -rf "$tmp"' EXIT
if ! "$REBANK" build "$cell" --build "$tmp/build" --lef "$tmp/lef" 2>"$tmp/err"; then
  echo "FAIL $name (rebuild failed: $(grep '^rebank: error:' "$tmp/err" | head -1))"; exit 1
fi
diffs=()
for f in "build/gds/$cell.gds" "build/mag/$cell.mag" "lef/$cell.lef"; do
  [ -s "$f" ] && [ -s "$tmp/$f" ] || { diffs+=("$f missing"); continue; }
  cmp -s "$f" "$tmp/$f" || diffs+=("$(basename "$f") differs")
done
[ ${#diffs[@]} -eq 0 ] || { echo "FAIL $name (${diffs[*]})"; exit 1; }
echo "PASS $name"
