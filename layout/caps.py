#!/usr/bin/env python3
"""Wiring capacitances of the residue amplifier's gain arrays, read from its merged extraction.

    python3 layout/caps.py [build/merged/mgs_resamp.spice]

Prints, for each side, the wiring in parallel with the ratio arrays (xp-topp beside Cin,
xp-outp beside Cf), each trim unit's wiring from its far plate tp (found as the node that the
switch gated by tcK joins to xp) to topp, to xp and to everything else, the unit's effective
capacitance Cu + C(tp, topp) against the mean of the fifteen, the ratios that those make with
Cf (the gain at code 0 and one trim step, against 95/11 and 1/11), and the total wiring
capacitance on the amplifier's outputs and inner nodes. Nets are the schematic's (the layout's
labels); the n side is read with xn, topn, outn. Figures are Magic's, as layout/extract.py keeps
them.
"""
import collections
import sys

CU = 2.645          # fF, one 1 x 1 um cap_mim_m3_1 unit at tt (the schematic's Cu)


def read(path):
    caps, devs, lines = collections.defaultdict(float), [], []
    for raw in open(path):
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.strip())
    for line in lines:
        t = line.split()
        if line.startswith("C") and len(t) >= 4:
            v = float(t[3].rstrip("f"))
            caps[frozenset((t[1], t[2]))] += v
        elif line.startswith("X"):
            devs.append(t)
    return caps, devs


def main(path="build/merged/mgs_resamp.spice"):
    caps, devs = read(path)

    def c(a, b):
        return caps.get(frozenset((a, b)), 0.0)

    def total(a):
        return sum(v for k, v in caps.items() if a in k)

    for x, top, out in (("xp", "topp", "outp"), ("xn", "topn", "outn")):
        tp = {}
        for t in devs:
            if "nfet" in " ".join(t) and len(t) > 4 and t[2].startswith("tc") and x in (t[1], t[3]):
                tp[int(t[2][2:])] = t[3] if t[1] == x else t[1]
        print(f"{x}: {x}-{top} {c(x, top):.3f} fF ({100 * c(x, top) / (95 * CU):.2f}% of Cin), "
              f"{x}-{out} {c(x, out):.3f} fF ({100 * c(x, out) / (11 * CU):.2f}% of Cf), "
              f"{x} total {total(x):.2f} fF")
        eff = {k: CU + c(n, top) for k, n in tp.items()}
        mean = sum(eff.values()) / max(len(eff), 1)
        print(f"  {'k':>3} {'tp-' + top:>8} {'tp-' + x:>7} {'tp-' + out:>8} {'other':>7} {'total':>7} {'eff/mean-1 %':>13}")
        for k in sorted(tp):
            n = tp[k]
            oth = total(n) - c(n, top) - c(n, x) - c(n, out)
            print(f"  {k:>3} {c(n, top):8.3f} {c(n, x):7.3f} {c(n, out):8.3f} {oth:7.3f} {total(n):7.3f} "
                  f"{100 * (eff[k] / mean - 1):13.3f}")
        if eff:
            print(f"  effective units: spread {100 * (max(eff.values()) - min(eff.values())) / mean:.3f}% "
                  f"of their mean {mean:.3f} fF")
            cin, cf = 95 * CU + c(x, top), 11 * CU + c(x, out)
            print(f"  (95 Cu + {x}-{top}) / (11 Cu + {x}-{out}) = {cin / cf:.4f}, {100 * (cin / cf * 11 / 95 - 1):+.2f}% "
                  f"from 95/11; a mean trim unit over it: {mean / cf:.5f}, {100 * (mean / cf * 11 - 1):+.2f}% from 1/11")
    for n in ("outp", "outn", "dp", "dn", "wp", "wn", "lp", "ln", "cs", "cmc"):
        big = sorted(((v, next(iter(k - {n}), n)) for k, v in caps.items() if n in k), reverse=True)[:4]
        print(f"{n}: total {total(n):.2f} fF; " + ", ".join(f"{o} {v:.2f}" for v, o in big))


if __name__ == "__main__":
    main(*sys.argv[1:])
