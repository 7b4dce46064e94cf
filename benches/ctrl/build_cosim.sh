#!/usr/bin/env bash
# Builds the d_cosim shared library of the controller (rtl/mgs_ctrl_cosim.sv + rtl/mgs_ctrl.sv)
# with ngspice's vlnggen script (Verilator) into OUTDIR, as OUTDIR/mgs_ctrl_cosim.so.
# Run from the project root: bash benches/ctrl/build_cosim.sh OUTDIR [-GNAME=VALUE ...]
# (the -G arguments set the top's parameters, e.g. -GSTARTUP_FRAMES=0)
# The path of that file replaces the token MGS_CTRL_SO in benches/lib/ctrl_xspice.inc.
# Exit status non-zero when ngspice or verilator is missing, the build fails, or the port
# order of the Verilated top is not the one the include file is written for.
set -euo pipefail

if [ $# -lt 1 ]; then
  echo "usage: bash benches/ctrl/build_cosim.sh OUTDIR [-GNAME=VALUE ...]" >&2
  exit 2
fi
for a in "${@:2}"; do
  case "$a" in -G*=*) ;; *) echo "build_cosim: not a parameter: $a" >&2; exit 2 ;; esac
done
for t in ngspice verilator; do
  command -v "$t" >/dev/null 2>&1 || { echo "build_cosim: $t not found" >&2; exit 2; }
done
root=$(pwd)
for f in rtl/mgs_ctrl.sv rtl/mgs_ctrl_cosim.sv; do
  [ -f "$f" ] || { echo "build_cosim: missing $f (run from the project root)" >&2; exit 2; }
done

mkdir -p "$1"
out=$(cd "$1" && pwd)
# vlnggen works in the current folder, refuses one that holds generated headers, and names
# its output after the first *.v argument; with *.sv sources the name is empty (".so" and
# "_obj_dir"), so the folder is cleared of its own earlier output and the library renamed.
rm -rf "$out/_obj_dir" "$out/.so" "$out/mgs_ctrl_cosim.so" "$out/inputs.h" "$out/outputs.h" "$out/inouts.h"

(cd "$out" && ngspice vlnggen -- --top-module mgs_ctrl_cosim -j 2 "${@:2}" \
   "$root/rtl/mgs_ctrl.sv" "$root/rtl/mgs_ctrl_cosim.sv") >"$out/build.log" 2>&1 || true
if [ ! -f "$out/.so" ]; then
  cat "$out/build.log" >&2
  echo "build_cosim: vlnggen made no library" >&2
  exit 3
fi
mv "$out/.so" "$out/mgs_ctrl_cosim.so"

# The d_cosim port lists in ctrl_xspice.inc assume this header order (see mgs_ctrl_cosim.sv).
ins=$(grep -v '^/\*' "$out/_obj_dir/inputs.h" | tr '\n' ' ')
outs=$(grep -v '^/\*' "$out/_obj_dir/outputs.h" | tr '\n' ' ')
if [ "$ins" != "VL_DATA(16,din,8,0) " ] || [ "$outs" != "VL_DATA(,dq_a,30,0) VL_DATA(,dq_b,27,0) " ]; then
  echo "build_cosim: unexpected port order: inputs [$ins] outputs [$outs]" >&2
  exit 4
fi
echo "build_cosim: $out/mgs_ctrl_cosim.so"
