#!/usr/bin/env bash
# RTL bench `ctrl`: builds tb_ctrl + mgs_ctrl with Verilator into build/ctrl/, runs it, and
# prints its one figure line (failures = N) with its free text.
# Run from the project root: bash benches/ctrl/run.sh [RTL]   (RTL defaults to rtl/mgs_ctrl.sv)
# Exit status: 0 when the bench ran (whatever it counted); non-zero when Verilator is
# missing, the build fails, or the bench crashes or prints no figure.
set -euo pipefail

rtl=${1:-rtl/mgs_ctrl.sv}
out=build/ctrl

if ! command -v verilator >/dev/null 2>&1; then
  echo "ctrl: verilator not found" >&2
  exit 2
fi
for f in "$rtl" benches/ctrl/tb_ctrl.sv; do
  [ -f "$f" ] || { echo "ctrl: missing $f (run from the project root)" >&2; exit 2; }
done

mkdir -p "$out"
# -Wall warnings go to build/ctrl/build.log but are not fatal here: lint is its own check
# (verilator --lint-only -Wall rtl/mgs_ctrl.sv), and a bench that stopped on a lint warning of
# a faulty RTL would hide the fault.  The bench itself draws BLKSEQ and PROCASSINIT (blocking
# assignments in edge-triggered bench processes, bench variables with initial values), which
# is testbench style.  No -march flags.
if ! verilator --binary --timing --timescale 1ps/1ps -Wall -Wno-fatal \
      --top-module tb_ctrl -Mdir "$out/obj" -o tb_ctrl -j 2 \
      "$rtl" benches/ctrl/tb_ctrl.sv >"$out/build.log" 2>&1; then
  cat "$out/build.log" >&2
  echo "ctrl: build failed" >&2
  exit 3
fi

"$out/obj/tb_ctrl" +verilator+quiet >"$out/run.log" 2>&1 || {
  cat "$out/run.log" >&2
  echo "ctrl: bench did not run to its end" >&2
  exit 4
}
# Verilator's own closing report lines start with "- "; the bench's lines are kept.
grep -v '^- ' "$out/run.log" || true
if [ "$(grep -c '^failures = [0-9][0-9]*$' "$out/run.log")" != 1 ]; then
  echo "ctrl: no figure line in the bench output" >&2
  exit 5
fi
