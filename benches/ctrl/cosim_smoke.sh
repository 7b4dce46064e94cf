#!/usr/bin/env bash
# Smoke run of the d_cosim controller: builds the library into build/ctrl/cosim/, writes a copy
# of benches/lib/ctrl_xspice.inc with MGS_CTRL_SO replaced by its path, runs
# benches/ctrl/cosim_smoke.spice (four frames, behavioural comparator) and compares the codes,
# dout_valid, clr and the trim lines with what the deck expects.
# Run from the project root: bash benches/ctrl/cosim_smoke.sh
# Prints the deck's smoke_* lines and one figure, cosim_errors = N; exits non-zero only when
# the build or ngspice fails.
set -euo pipefail

out=build/ctrl/cosim
bash benches/ctrl/build_cosim.sh "$out" >/dev/null
sed "s#MGS_CTRL_SO#$PWD/$out/mgs_ctrl_cosim.so#" benches/lib/ctrl_xspice.inc >"$out/ctrl_xspice.inc"
cp benches/ctrl/cosim_smoke.spice "$out/"
# the digital clock's edges for the deck's 460 ns (benches/lib/mgs.py, clock_source, does the same)
awk 'BEGIN { print "0.0 0s"; for (k = 0; k < 80; k++) { t = 3.155e-9 + k * 6.25e-9;
  printf "%.6e 1s\n%.6e 0s\n", t, t + 3.125e-9 } }' >"$out/clk_edges.txt"
(cd "$out" && ngspice -b cosim_smoke.spice) >"$out/smoke.log" 2>&1 || {
  tail -30 "$out/smoke.log" >&2
  echo "cosim_smoke: ngspice failed" >&2
  exit 3
}
grep -E '^smoke_[a-z0-9_]+ +=' "$out/smoke.log" | sed 's/  */ /g' >"$out/smoke.txt"
cat "$out/smoke.txt"
# expected: codes, dout_valid (levels in V at vdd 1.8), clr in the chg windows, trim units
python3 - "$out/smoke.txt" <<'EOF'
import sys
got = {}
for line in open(sys.argv[1]):
    name, val = line.split("=")
    got[name.strip()] = float(val)
want = {"smoke_code_f0": 90, "smoke_code_f1": 195, "smoke_code_f2": 23, "smoke_code_f3": 255,
        "smoke_valid_f0": 0, "smoke_valid_f1": 0, "smoke_valid_f2": 1.8, "smoke_valid_f3": 1.8,
        "smoke_clr_f0": 1.8, "smoke_clr_f1": 0, "smoke_clr_f3": 1.8, "smoke_tc": 9}
errors = sum(1 for k, v in want.items() if k not in got or abs(got[k] - v) > 0.05)
print("cosim_errors = %d" % errors)
EOF
