#!/usr/bin/env bash
# RTL bench `ctrl`: builds tb_ctrl + mgs_ctrl with Verilator into build/ctrl/ and runs it (the
# frame, the search and its behavioural loop), then the reset test tb_reset + mgs_ctrl under
# Icarus Verilog (four-state: no output may be X or Z after reset).  Prints the free text of
# both, the typical search's figures (search_conversions = N, code_error = N) and one
# failures = N: the sum of the two benches' failures.
# Run from the project root: bash benches/ctrl/run.sh [RTL]   (RTL defaults to rtl/mgs_ctrl.sv)
# Exit status: 0 when the bench ran (whatever it counted); non-zero when Verilator is
# missing, the build fails, or the bench crashes or prints no figure.
set -euo pipefail

rtl=${1:-rtl/mgs_ctrl.sv}
out=build/ctrl

for t in verilator iverilog vvp; do
  command -v "$t" >/dev/null 2>&1 || { echo "ctrl: $t not found" >&2; exit 2; }
done
for f in "$rtl" benches/ctrl/tb_ctrl.sv benches/ctrl/tb_reset.sv; do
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
# Verilator's own closing report lines start with "- "; the bench's lines are kept, its
# failures line is summed with the reset bench's below.
if [ "$(grep -c '^failures = [0-9][0-9]*$' "$out/run.log")" != 1 ]; then
  cat "$out/run.log" >&2
  echo "ctrl: no figure line in the bench output" >&2
  exit 5
fi
grep -v '^- ' "$out/run.log" | grep -v '^failures = ' || true
f_main=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$out/run.log")

# the reset test under Icarus (-g2012); its "sorry" notes on constant selects go to the log
if ! iverilog -g2012 -o "$out/tb_reset.vvp" "$rtl" benches/ctrl/tb_reset.sv \
      >"$out/reset_build.log" 2>&1; then
  cat "$out/reset_build.log" >&2
  echo "ctrl: reset bench build failed" >&2
  exit 3
fi
vvp -n "$out/tb_reset.vvp" >"$out/reset.log" 2>&1 || {
  cat "$out/reset.log" >&2
  echo "ctrl: reset bench did not run to its end" >&2
  exit 4
}
if [ "$(grep -c '^failures = [0-9][0-9]*$' "$out/reset.log")" != 1 ]; then
  cat "$out/reset.log" >&2
  echo "ctrl: no figure line in the reset bench output" >&2
  exit 5
fi
grep -v '^failures = ' "$out/reset.log" | grep -v '\$finish called' || true
f_reset=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$out/reset.log")
echo "failures = $((f_main + f_reset))"
