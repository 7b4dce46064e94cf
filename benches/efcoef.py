#!/usr/bin/env python3
"""efcoef bench: the effective in-band EF coefficient k, on transistors and from the model's
equation k = G*Cef/Ctot (architecture section 2), at trim code 8.

Transistors (benches/lib/kmeas.py, one transient of one mgs_core with held controls): k through
the conversion path (2Cef straight by sa, Cef crossed by sb) -> ef_tran, and through the
calibration path (Cef straight by sc, Cef crossed by sb, a cleared Cef by sc) -> ef_cal [O-r3].
Equation: G from the amplifier's own simulation (mgs_resamp writing a slot of mgs_efcaps, its
inputs stepped by ideal sources through the top-reset switch's on-resistance, +-1 LSB; G is the
slot's voltage per residue once chg has opened, so the write switch's charge is in it); Cef_eff
and Ctot are the capacitances of a Cef unit's node and of the top plates in the share state, read
from known charges put on them in the same transient at the conversion's operating point
(review F-4: an AC run whose floating top plates were held by a shunt to ground put them at
0.46 V instead of vcm and read 20..25 fF too little). The top-reset switch's on-resistance is
measured (an AC run of mgs_core with the top reset closed), not typed.
The conversion's k carries the share switches' charge j (benches/lib/kmeas.py): the residue the
amplifier reads is (1 + j) times the comparator's. j is read on transistors in the same transient
(add_jump) and enters both sides, ef_tran and ef_cal as k (1 + j) and the equation as
k = G*Cef/Ctot (1 + j); agree_pct therefore judges G, Cef and Ctot, and jump_pct prints j.
The model bench's own k at code 8 (model/bench.py k_table, the k its loop and search use) is
printed beside them: model_k, and model_agree_pct = 100*(model_k/ef_tran - 1).
Prints: ef_tran, ef_cal, ef_model, agree_pct = 100*(ef_model/ef_tran - 1), cal_agree_pct =
100*(ef_cal/ef_tran - 1), model_k, model_agree_pct, g_amp, g_insitu, ctot_cu (netlist units on a top plate), cpar_top_ff
(top-plate capacitance beyond the units), cq_ff (a Cef unit's node beyond its units), r_top_ohm,
jump_pct.
"""
import math
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "lib"))
from mgs import Setup, Frames, fail, values  # noqa: E402
from kmeas import add_group, add_jump, deck, frame_rows, injected, jump_of, k_of  # noqa: E402
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
import bench as model_bench  # noqa: E402  (model/bench.py)

CODE = 8


def netlist_units(path):
    """Unit capacitors (cap_mim_m3_1 W=1 L=1) per subcircuit, by the nets they touch."""
    text = open(path).read().lower()
    subs = {}
    for m in re.finditer(r"^\.subckt\s+(\S+)(.*?)^\.ends", text, re.S | re.M):
        subs[m.group(1)] = m.group(2)
    units = {}
    for name, body in subs.items():
        for ln in body.splitlines():
            if "cap_mim_m3_1" in ln:
                tok = ln.split()
                w = re.search(r"\bw=([\d.]+)", ln)
                l_ = re.search(r"\bl=([\d.]+)", ln)
                mm = re.search(r"\bm=(\d+)", ln)
                if not (w and l_) or float(w.group(1)) != 1 or float(l_.group(1)) != 1:
                    continue
                if tok[1] == tok[2]:
                    continue        # a drawn dummy unit, both plates on one net: no capacitance
                units.setdefault(name, []).append((tok[1], tok[2], int(mm.group(1)) if mm else 1))
    return units


def ctot_units(units):
    """Unit capacitors on one top plate in conversion: CDAC + Cs, the amplifier's Cin (fixed and
    trim), three Cef units (2Cef shared straight, Cef crossed)."""
    cdac = sum(m for a, b, m in units.get("mgs_cdac", []) if a == "topp")
    cin = sum(m for a, b, m in units.get("mgs_resamp", []) if "topp" in (a, b))
    cef = [m for a, b, m in units.get("mgs_efcaps_unit", [])]
    if not cdac or not cin or len(cef) != 1:
        fail(f"efcoef: netlist units not as expected (cdac {cdac}, cin {cin}, cef {cef})")
    return cdac + cin + 3 * cef[0], cef[0], cdac, cin


def gain_deck(s, fg, r_lsb, r_top):
    """mgs_resamp writes slot 0 (+R, frame 1) then slot 1 (-R, frame 2); its inputs step to vcm
    through the top reset's on-resistance r_top at c10 rise, as the top reset does."""
    p = s.params
    vcm = p["vcm"]
    fr_lines, t_end = fg.pwl()
    t1, t2 = fg.edge(1, 10), fg.edge(2, 10)
    def pts(sign):
        a, b = vcm + sign * r_lsb / 2, vcm - sign * r_lsb / 2
        t3 = t1 + 40e-9     # frame 1's amplifier is back in reset: set the next residue
        return (f"0 {a} {t1:.9e} {a} {t1 + 5e-11:.9e} {vcm} {t3:.9e} {vcm} {t3 + 5e-11:.9e} {b} "
                f"{t2:.9e} {b} {t2 + 5e-11:.9e} {vcm}")
    pts_p, pts_n = pts(1), pts(-1)
    return s.preamble("efcoef: the amplifier's own gain into a slot") + f"""Vdd vdd 0 {s.vdd}
Vcm vcm 0 {vcm}
Vtp tps 0 pwl({pts_p})
Vtn tns 0 pwl({pts_n})
Rtp tps topp {r_top:.5g}
Rtn tns topn {r_top:.5g}
XAMP vdd 0 vcm topp topn ampp ampn amp_rst amp_en
+ tc0 tc1 tc2 tc3 tc4 tc5 tc6 tc7 tc8 tc9 tc10 tc11 tc12 tc13 tc14 mgs_resamp
XEF vdd 0 vcm ampp ampn topp2 topn2 clr chg0 chg1 chg2 sa0 sa1 sa2 sb0 sb1 sb2 sc0 sc1 sc2 mgs_efcaps
Vt2p topp2 0 {vcm}
Vt2n topn2 0 {vcm}
{fr_lines}
.control
set num_threads=1
tran 0.1n {t_end:.9e} 0 0.5n
let vs0 = v(xef.xs0.xup1.q) - v(xef.xs0.xun1.q)
let vs1 = v(xef.xs1.xup1.q) - v(xef.xs1.xun1.q)
meas tran gslot0 find vs0 at={fg.edge(1, 15) + 2e-9:.9e}
meas tran gslot1 find vs1 at={fg.edge(2, 15) + 2e-9:.9e}
echo GROW $&gslot0 $&gslot1
.endc
.end
"""


def rtop_deck(s):
    """The top-reset switch's on-resistance at its operating point: mgs_core with the top reset
    closed (rst_top high, the plates at vcm), 1 A at 1 kHz into topp, where every capacitor on the
    plate is over 50 Mohm."""
    p = s.params
    return s.preamble("efcoef: the top reset's on-resistance", core=True) + f"""Vdd vdd 0 {s.vdd}
Vrp vrefp 0 {p['vrefp']}
Vrn vrefn 0 {p['vrefn']}
Vcm vcm 0 {p['vcm']}
Vhi hi 0 {s.vdd}
XCORE vdd 0 vrefp vrefn vcm vcm vcm 0 hi 0
+ hi 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 hi 0
+ hi hi hi hi hi hi hi hi 0 0 0 0 0 0 0 cmp_p cmp_n mgs_core
Iap 0 xcore.topp dc 0 ac 1
.control
set num_threads=1
ac lin 1 1k 1k
let rt = mag(v(xcore.topp))
echo RROW $&rt
.endc
.end
"""


def main():
    s = Setup("efcoef")
    # transistors: conversion path and calibration path at code 8, then one frame in the share
    # state with known charges on the top plates and on a Cef unit
    fr = Frames(s.vdd, kick_lines=["b0", "s1p", "s1n"])
    g_conv = add_group(fr, CODE, "lsb")
    g_cal = add_group(fr, CODE, "cal")
    m_inj = fr.add(tc=CODE, sa=[0], sb=[1])
    jmp = add_jump(fr, CODE)
    out = s.run(deck(s, fr, "efcoef: k on transistors", inject=[m_inj]), "ktran")
    rows = frame_rows(out, len(fr.frames))
    j = jump_of(rows, jmp)
    ef_tran, g_insitu, r_lsb = k_of(rows, g_conv, "lsb")
    ef_cal, _, _ = k_of(rows, g_cal, "cal")
    ef_tran *= 1 + j
    ef_cal *= 1 + j
    ctop_f, cq_f = injected(out, [m_inj])[0]

    # the top reset's on-resistance
    r = values(s.run(rtop_deck(s), "rtop"), "RROW")
    if len(r) != 1:
        fail("efcoef: the top-reset run printed no result")
    r_top = r[0][0]

    # the amplifier's own gain: two write frames at code 8 (slot 0, then slot 1)
    fg = Frames(s.vdd)
    fg.add(write=None, tc=CODE)
    fg.add(write=0, tc=CODE)
    fg.add(write=1, tc=CODE)
    out = s.run(gain_deck(s, fg, r_lsb, r_top), "gain")
    g = values(out, "GROW")
    if len(g) != 1:
        fail("efcoef: gain run printed no result")
    g_amp = (g[0][0] - g[0][1]) / (2 * r_lsb)

    ctot_u, cef_u, cdac_u, cin_u = ctot_units(netlist_units(s.netlist))
    # one unit's value at this corner (a lone MIM unit, linear: an AC run is exact)
    cu = values(s.run(s.preamble("efcoef: one unit") + """XC a 0 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 m=1
Ia 0 a dc 0 ac 1
Rd a 0 1e12
.control
set num_threads=1
ac lin 1 1meg 1meg
let cu = 1 / (2*pi*1e6*mag(v(a)))
echo UROW $&cu
.endc
.end
""", "unit"), "UROW")[0][0]
    cpar_top = ctop_f - ctot_u * cu
    ef_model = g_amp * cq_f / ctop_f * (1 + j)
    # the model bench's own k at code 8, from its own block simulations (model/bench.py k_table)
    model_k = model_bench.k_table(s)["k_codes"][CODE]
    fig = {
        "ef_tran": ef_tran, "ef_cal": ef_cal, "ef_model": ef_model,
        "agree_pct": 100 * (ef_model / ef_tran - 1),
        "cal_agree_pct": 100 * (ef_cal / ef_tran - 1),
        "model_k": model_k, "model_agree_pct": 100 * (model_k / ef_tran - 1),
        "g_amp": g_amp, "g_insitu": g_insitu, "ctot_cu": ctot_u,
        "cpar_top_ff": cpar_top * 1e15, "cq_ff": (cq_f - cef_u * cu) * 1e15, "r_top_ohm": r_top,
        "jump_pct": 100 * j,
    }
    for name, v in fig.items():
        print(f"{name} = {v:.5g}")


if __name__ == "__main__":
    main()
