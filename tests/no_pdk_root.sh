#!/usr/bin/env bash
# tests/no_pdk_root.sh: without PDK_ROOT, every script that reads the process kit stops with one line.
#
# The scripts, found by grep at run time (so a new script is covered with no edit here): every file of flow/ that
# names PDK_ROOT or sources flow/pdk.sh (the shell scripts' guard, covered through them), and every tests/*.sh that reads the kit itself ($PDK_ROOT or ${PDK_ROOT} in it; a test that only
# runs flow scripts is covered through them).  Each runs with PDK_ROOT removed from the environment (env -u PDK_ROOT),
# the way the flow runs it, with plausible arguments (the cell rebank_inv_1, outputs under
# build/no_pdk_root_helper/):
#   *.sh                                     directly
#   *.tcl                                    through flow/magic.sh
#   *.py that imports klayout                klayout -b -r (png.py: klayout -zz -r, as flow/views.mk runs it)
#   *.py that imports openroad or odb        openroad -no_splash -no_init -python -exit (without OpenROAD's banner)
#   *.py with a main                         python3
#   *.py without a main (a module)           through a script that uses it (ngdeck.py: sim.py, whose only kit
#                                            access is ngdeck's; else the first listed script that imports it),
#                                            and importing it alone must succeed and print nothing: a module that
#                                            scripts without the kit import resolves the kit only when it is read
# A run passes if it exits non-zero and prints exactly one non-empty line (stdout and stderr together) that
# names PDK_ROOT.  Not run: *.md (documentation), *.mk (make rules: the top Makefile stops on a missing kit,
# tests/wrong_kit.sh) and flow/deps.sh (it installs Debian packages and reads no kit).
# Prints `PASS tools/no_pdk_root/<script>` or `FAIL tools/no_pdk_root/<script> (why)`, one line per script;
# exit 1 if any failed, or if no script was found.  Run from the repository root.
set -u
H=build/no_pdk_root_helper
rm -rf "$H" && mkdir -p "$H" || { echo "FAIL tools/no_pdk_root (cannot make $H)"; exit 1; }
C=rebank_inv_1
# a kit cell's characterization result: flow/liberty.py reads the kit only for a kit cell's LEF SIZE
printf '%s\n' '{"cell": "sky130_fd_sc_hd__inv_1", "corner": "tt", "liberty_corner": "tt_027C_1v80", "vdd": 1.8,' \
  ' "temperature": 27, "models": "sky130A", "lib_section": "tt", "spec": {"keys": {}}}' >"$H/kit_inv_1.json"

mapfile -t FILES < <({ grep -l -s -e PDK_ROOT -e '/pdk[.]sh' flow/*; grep -l -s -E '[$][{]?PDK_ROOT' tests/*.sh; } \
                     | grep -v -x -e 'tests/no_pdk_root.sh' -e 'flow/deps.sh' -e 'flow/pdk.sh' | grep -v -e '[.]md$' -e '[.]mk$' | sort -u)
if [ ${#FILES[@]} -eq 0 ]; then echo "FAIL tools/no_pdk_root (no script names PDK_ROOT: grep found nothing)"; exit 1; fi

kind() {                                   # kind FILE: sh tcl klayout openroad python module unknown
  case $1 in
    *.sh) echo sh ;;
    *.tcl) echo tcl ;;
    *.py)
      if grep -q -E '^[[:space:]]*(import|from)[[:space:]]+klayout' "$1"; then echo klayout
      elif grep -q -E '^[[:space:]]*(import|from)[[:space:]]+(openroad|odb)\b' "$1"; then echo openroad
      elif grep -q -E '^if[[:space:]]+__name__[[:space:]]*==' "$1"; then echo python
      else echo module; fi ;;
    *) echo unknown ;;
  esac
}

cmd_of() {                                 # cmd_of FILE: the command line that runs FILE (printed, one word a line)
  local f=$1 n=${1##*/} o=$H/${1##*/}
  case $(kind "$f") in
    sh)
      case $n in
        lvs.sh)         printf '%s\n' "$f" $C build/ext/$C/$C.lvs.spice cdl/$C.cdl "$o" ;;
        klayout_drc.sh) printf '%s\n' "$f" build/gds/$C.gds $C "$o" ;;
        lef_check.sh)   printf '%s\n' "$f" $C lef/$C.lef build/gds/$C.gds cdl/$C.cdl "$o" ;;
        pin_access.sh)  printf '%s\n' "$f" $C lef/$C.lef "$o" ;;
        magic.sh)       printf '%s\n' "$f" flow/magic_ext.tcl "$o/magic.log" MAGIC_EXT ;;
        *)              printf '%s\n' "$f" $C ;;
      esac ;;
    tcl) printf '%s\n' env CELL=$C GDS=build/gds/$C.gds TOP=$C OUT="$o" flow/magic.sh "$f" "$o/magic.log" "$(echo "${n%.tcl}" | tr a-z A-Z)" ;;
    klayout)
      case $n in
        standin.py) printf '%s\n' klayout -b -r "$f" -rd kitcell=sky130_fd_sc_hd__inv_1 -rd name=standin_inv_1 -rd out="$o" ;;
        png.py)     printf '%s\n' klayout -zz -r "$f" -rd cell=$C -rd gds=build/gds/$C.gds -rd out="$o/$C.png" ;;
        *)          printf '%s\n' klayout -b -r "$f" -rd cell=$C -rd gds=build/gds/$C.gds -rd out="$o" ;;
      esac ;;
    openroad) printf '%s\n' env CELL=$C LEF=lef/$C.lef OUT="$o" openroad -no_splash -no_init -python -exit "$f" ;;
    python)
      case $n in
        sim.py)         printf '%s\n' python3 "$f" $C tt --out "$o" ;;
        pulse.py)       printf '%s\n' python3 "$f" --dpgen cdl/rebank_dpgen_1.cdl --plat cdl/rebank_plat_1.cdl --quiet --out "$o" ;;
        datasheet.py)   printf '%s\n' python3 "$f" gen $C --corners tt --out "$o/$C.md" ;;
        liberty.py)     printf '%s\n' python3 "$f" --corner tt --lef-dir lef --out "$o/kit.lib" "$H/kit_inv_1.json" ;;
        report_char.py) printf '%s\n' python3 "$f" --out "$o/char_kit.md" build/char/sky130_fd_sc_hd__inv_1/tt.json ;;
        report_inv.py)  printf '%s\n' python3 "$f" --out "$o/inv.md" ;;
        report_pulse.py) printf '%s\n' python3 "$f" --out "$o/pulse.md" ;;
        yosys_map.py)   printf '%s\n' python3 "$f" kit+rebank --out "$o" ;;
        kit_feol_deck.py) printf '%s\n' python3 "$f" "$o/sky130A_feol.drc" 2 ;;
        *)              printf '%s\n' python3 "$f" $C ;;
      esac ;;
  esac
}

through() {                                # through MODULE: the listed script that covers a module
  local m=${1##*/}; m=${m%.py}
  [ "$m" = ngdeck ] && [ -f flow/sim.py ] && { echo flow/sim.py; return; }
  for s in "${FILES[@]}"; do
    [ "$(kind "$s")" = module ] && continue
    case $s in *.py) grep -q -E "^[[:space:]]*(import[[:space:]]+([A-Za-z_., ]*[ ,])?$m([ ,].*)?|from[[:space:]]+$m[[:space:]]+import.*)\$" "$s" \
                       && { echo "$s"; return; } ;; esac
  done
}

judge() {                                  # judge NAME FILE: run FILE without PDK_ROOT, print the verdict line
  local name=$1 f=$2 out rc lines; local -a cmd
  mapfile -t cmd < <(cmd_of "$f")
  out=$(env -u PDK_ROOT "${cmd[@]}" </dev/null 2>&1); rc=$?
  lines=$(printf '%s\n' "$out" | wc -l)
  if [ "$rc" -eq 0 ]; then echo "FAIL $name (exit 0 without PDK_ROOT: ${out:0:160})"
  elif [ -z "$out" ]; then echo "FAIL $name (rc=$rc, printed nothing)"
  elif [ "$lines" -ne 1 ]; then echo "FAIL $name (rc=$rc, $lines lines: $(printf '%s' "$out" | head -3 | tr '\n' '|' | cut -c1-200))"
  elif [[ "$out" != *PDK_ROOT* ]]; then echo "FAIL $name (rc=$rc, the line does not name PDK_ROOT: ${out:0:160})"
  else echo "PASS $name"; fi
}

one() {                                    # one FILE: the verdict line of one listed file
  local f=$1 n=tools/no_pdk_root/${1##*/} s v out m
  case $(kind "$f") in
    unknown) echo "FAIL $n (no known way to run ${f##*.} files: extend tests/no_pdk_root.sh)" ;;
    module)
      s=$(through "$f")
      if [ -z "$s" ]; then echo "FAIL $n (a module that no listed script imports)"; return; fi
      m=${f##*/}; m=${m%.py}
      if ! out=$(env -u PDK_ROOT python3 -c "import sys; sys.path.insert(0, '${f%/*}'); import $m" </dev/null 2>&1) || [ -n "$out" ]; then
        echo "FAIL $n (importing it without PDK_ROOT: $(printf '%s' "$out" | tail -1 | cut -c1-160))"; return
      fi
      v=$(judge "$n" "$s")
      if [[ "$v" == PASS* ]]; then echo "PASS $n (through ${s##*/})"
      else echo "FAIL $n (through ${s##*/}: ${v#FAIL $n (}"; fi ;;
    *) judge "$n" "$f" ;;
  esac
}

export H C
export -f kind cmd_of through judge one
export FILES_LIST="${FILES[*]}"
rc=0
while read -r l; do
  echo "$l"
  [[ "$l" == PASS\ * ]] || rc=1
done < <(printf '%s\n' "${FILES[@]}" \
         | xargs -P "$(nproc)" -I{} bash -c 'FILES=($FILES_LIST); one "$1"' _ {} | sort -k2,2)
exit $rc
