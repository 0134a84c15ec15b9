#!/usr/bin/env bash
# tests/determinism.sh CELL: build CELL again into a scratch folder and compare its GDS, mag and LEF
# byte for byte with the build stage's (build/gds, build/mag, lef/).  Prints one line, PASS or FAIL.
# A composite cell (spec key `compose`) is rebuilt from the build stage's records of its parts
# (build/drawn/PART.txt), as the build stage built it: each part's own drawing is held by its own run here.
set -u
cell=$1
name=determinism/$cell
REBANK=${REBANK:-target/release/rebank}
tmp=$(mktemp -d)
trap 'rm -rf "$tmp"' EXIT
mkdir -p "$tmp/build/drawn"
for p in $(sed -n 's/^[[:space:]]*compose[[:space:]]*=\([^#]*\).*/\1/p' "cells/$cell/$cell.spec"); do
  r=build/drawn/${p%%:*}.txt
  [ -s "$r" ] || { echo "FAIL $name (no record $r of the part ${p%%:*} from the build stage)"; exit 1; }
  cp "$r" "$tmp/build/drawn/"
done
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
