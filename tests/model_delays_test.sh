#!/usr/bin/env bash
# tests/model_delays_test.sh LIB: flow/model_delays.py refuses a model it cannot write the numbers of, with one line
# naming the file and line and nothing written.  Each case is a copy of cells/rebank_plat_1/rebank_plat_1.v with
# one change: a timing check without the data edge (the models' form before the numbers came from the Liberty),
# a `timescale unit other than the Liberty's, a timing check the writer has no number for.  Prints
# `PASS|FAIL model_delays/refuses/<case>`; exit 1 if one failed.
set -u
lib=$1 cell=rebank_plat_1 src=cells/rebank_plat_1/rebank_plat_1.v
out=build/model_delays_test
rm -rf "$out"; mkdir -p "$out"
nfail=0
refuses() {  # refuses CASE SED-EXPRESSION PHRASE: the copy changed by SED must be refused with PHRASE at its line
  local c=$1 m=$out/$1.v o ln
  sed "$2" "$src" > "$m"
  if cmp -s "$src" "$m"; then echo "FAIL model_delays/refuses/$c (the change did not apply to $src)"; nfail=$((nfail + 1)); return; fi
  ln=$(diff "$src" "$m" | sed -n '1s/^\([0-9]*\).*/\1/p')
  o=$(python3 flow/model_delays.py $cell --lib "$lib" --model "$m" --out "$out/$c.out.v" 2>&1); r=$?
  if [ $r -eq 2 ] && [ "$(grep -c . <<<"$o")" -eq 1 ] && [[ "$o" == *"$m:$ln: "*"$3"* ]] && [ ! -e "$out/$c.out.v" ]; then
    echo "PASS model_delays/refuses/$c"
  else echo "FAIL model_delays/refuses/$c (exit $r, expected 2 with one line naming $m:$ln and '$3', nothing written: ${o:0:200})"
    nfail=$((nfail + 1)); fi
}
refuses no_data_edge 's/\$setuphold(negedge P, posedge D,/$setuphold(negedge P, D,/' "give both events an edge"
refuses timescale_unit 's/^`timescale 1ns \/ 1ps/`timescale 1ps \/ 1ps/' "the unit must be the Liberty's time_unit"
refuses no_number 's/\$width(posedge P, \([-0-9.]*\));/$period(posedge P, \1);/' "has no Liberty number"
[ $nfail -eq 0 ]
