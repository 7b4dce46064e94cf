#!/usr/bin/env python3
"""capratio bench: the capacitor ratios that set k hold at the nominal, high and low capacitor
corners [B-3].

Every capacitor that sets k (the CDAC's bits, dummies and step array, the amplifier's Cin, trim
units and Cf, the Cef units) must be an integer array of the unit Cu (cap_mim_m3_1, W = L = 1 um),
so that the kit's capacitor corner, which moves every plate edge, moves every array alike.
This bench reads every MIM instance of those arrays from the netlist under test, simulates each
one as it is written there (one AC run at the corner), and compares it with its unit count times
one Cu.
Prints: nonunit_caps (MIM instances in those arrays that are not the unit), ratio_err_pct (the
largest |C/(n*Cu) - 1| in %), cu_ff (one unit at this corner), arrays (how many were read).
"""
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "lib"))
from mgs import Setup, fail, values  # noqa: E402

# subcircuits whose capacitors set k (mgs_resamp: those on its top-plate, input or output nets)
K_CELLS = ("mgs_cdac", "mgs_efcaps_unit", "mgs_resamp", "mgs_resamp_trim")
RESAMP_NETS = ("topp", "topn", "outp", "outn")


def main():
    s = Setup("capratio")
    text = open(s.netlist).read()
    arrays, nonunit = [], []
    for m in re.finditer(r"^\.subckt\s+(\S+)(.*?)^\.ends", text, re.S | re.M | re.I):
        cell = m.group(1).lower()
        if cell not in K_CELLS:
            continue
        for ln in m.group(2).splitlines():
            if "cap_mim_m3_1" not in ln.lower() or ln.lstrip().startswith("*"):
                continue
            tok = ln.split()
            if cell == "mgs_resamp" and not any(t in RESAMP_NETS for t in tok[1:3]):
                continue
            w = re.search(r"\bw=([\d.e+-]+)", ln, re.I)
            l_ = re.search(r"\bl=([\d.e+-]+)", ln, re.I)
            mm = re.search(r"\bm=(\d+)", ln, re.I)
            if not (w and l_):
                fail(f"capratio: unparsed capacitor line: {ln}")
            n = int(mm.group(1)) if mm else 1
            if float(w.group(1)) != 1 or float(l_.group(1)) != 1:
                nonunit.append(f"{cell}: {ln.strip()}")
            arrays.append((cell, tok[0], float(w.group(1)), float(l_.group(1)), n))
    if not arrays:
        fail("capratio: no unit capacitor arrays found in the netlist")
    counts = sorted({a[4] for a in arrays})
    lines = ["XCU u0 0 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 m=1", "IU 0 u0 dc 0 ac 1"]
    for i, (cell, inst, w, l_, n) in enumerate(arrays):
        lines.append(f"XA{i} a{i} 0 sky130_fd_pr__cap_mim_m3_1 W={w} L={l_} m={n}")
        lines.append(f"IA{i} 0 a{i} dc 0 ac 1")
    ctl = ["set num_threads=1", "ac lin 1 1meg 1meg", "let cu = 1/(2*pi*1e6*mag(v(u0)))",
           "echo UROW $&cu"]
    for i in range(len(arrays)):
        ctl += [f"let c{i} = 1/(2*pi*1e6*mag(v(a{i})))", f"echo AROW {i} $&c{i}"]
    deck = (s.preamble("capratio: unit arrays at this capacitor corner") + ".option rshunt=1e12\n"
            + "\n".join(lines) + "\n.control\n" + "\n".join(ctl) + "\n.endc\n.end\n")
    out = s.run(deck, "capratio")
    cu = values(out, "UROW")
    rows = values(out, "AROW")
    if len(cu) != 1 or len(rows) != len(arrays):
        fail("capratio: the AC run printed too few results")
    cu = cu[0][0]
    err = max(abs(c / (arrays[int(i)][4] * cu) - 1) for i, c in rows)
    for ln in nonunit:
        sys.stderr.write("not a unit array: " + ln + "\n")
    print(f"nonunit_caps = {len(nonunit)}")
    print(f"ratio_err_pct = {100 * err:.6f}")
    print(f"cu_ff = {cu * 1e15:.4f}")
    print(f"arrays = {len(arrays)}")
    sys.stderr.write(f"capratio: unit counts {counts}\n")


if __name__ == "__main__":
    main()
