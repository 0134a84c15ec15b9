#!/usr/bin/env bash
# flow/deps.sh: install the Debian packages that the build and the tests call and a fresh Debian 13 lacks.
# The EDA tools (magic, netgen, ngspice, klayout, openroad, sta, iverilog) and $PDK_ROOT come with the
# machine; the Rust toolchain is rustup's (Makefile: RUSTUP_HOME).  Called by .ci/run and by `make`.
# Prints one line when it installs something, nothing when all is there; exit 1 with one line if apt fails.
set -u
need=()
have() { command -v "$1" >/dev/null 2>&1; }
[ -f /usr/include/z3.h ] || need+=(libz3-dev)   # the z3 crate links the system libz3
have cc         || need+=(gcc libc6-dev)        # cargo's linker
have pkg-config || need+=(pkgconf)              # z3-sys finds libz3 through it
have make       || need+=(make)
have git        || need+=(git)                  # tests/run.sh compares each LEF with git HEAD
have python3    || need+=(python3)              # flow/*.py import only the standard library (tests: python_imports)
have awk        || need+=(mawk)
have diff       || need+=(diffutils)
have xargs      || need+=(findutils)
[ ${#need[@]} -eq 0 ] && exit 0
echo "deps: installing ${need[*]}"
sudo=; [ "$(id -u)" -eq 0 ] || sudo=sudo
log=$(mktemp)
if ! { $sudo apt-get update -qq && DEBIAN_FRONTEND=noninteractive $sudo apt-get install -y -qq --no-install-recommends "${need[@]}"; } >"$log" 2>&1; then
  echo "deps: apt-get install ${need[*]} failed: $(grep -m1 -E '^E:' "$log" || tail -1 "$log")"
  rm -f "$log"; exit 1
fi
rm -f "$log"
