#!/usr/bin/env bash
# The search's behavioural loop (benches/ctrl/tb_ctrl.sv) for other choices of the step S and of
# ZF_SHIFT than the controller's defaults, for the choice of S (controller header, "The step S").
# Prints each variant's loop lines and its failure count.  Not a sign-off bench: run by hand.
# Run from the project root: bash benches/ctrl/loop_sweep.sh ["S_LSB:ZF_SHIFT" ...]
set -euo pipefail
command -v verilator >/dev/null 2>&1 || { echo "loop_sweep: verilator not found" >&2; exit 2; }
variants=("$@")
[ ${#variants[@]} -gt 0 ] || variants=("20:1" "20:0" "20:2" "10:1" "30:1" "40:1")
for v in "${variants[@]}"; do
  sl=${v%%:*}; zs=${v##*:}
  out=build/ctrl/sweep_${sl}_${zs}
  mkdir -p "$out"
  verilator --binary --timing --timescale 1ps/1ps -Wno-fatal --top-module tb_ctrl \
    -GS_LSB="$sl" -GZF_SHIFT="$zs" -Mdir "$out/obj" -o tb_ctrl -j 2 \
    rtl/mgs_ctrl.sv benches/ctrl/tb_ctrl.sv >"$out/build.log" 2>&1 \
    || { cat "$out/build.log" >&2; echo "loop_sweep: build of $v failed" >&2; exit 3; }
  "$out/obj/tb_ctrl" +verilator+quiet >"$out/run.log" 2>&1 \
    || { echo "loop_sweep: run of $v did not end" >&2; exit 4; }
  echo "== S_LSB $sl, ZF_SHIFT $zs"
  grep -E '^(loop |ctrl bench: [0-9]+ searches|search \(|failures)' "$out/run.log"
done
