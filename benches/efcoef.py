#!/usr/bin/env python3
"""efcoef bench: the effective in-band EF coefficient k at trim code 8, on transistors and from
the model (architecture section 2), and how well they agree (the ef_agree row).

Transistors (benches/lib/kmeas.py, one transient of one mgs_core with held controls): k through
the conversion path (2Cef straight by sa, Cef crossed by sb) -> ef_tran, and through the
calibration path (Cef straight by sc, Cef crossed by sb, a cleared Cef by sc) -> ef_cal [O-r3].
Both carry the share switches' charge j, read in the same transient (add_jump): the residue the
amplifier reads is (1 + j) times the comparator's, so the conversion's k is k (1 + j).
Model: the model bench's own k at code 8, ef_model, from its own block simulations at this
corner (model/bench.py k_table: k = G Cq / Ctot (1 + j), G the amplifier's gain in place as a
transient write leaves it on the slot, Cq and Ctot from the share state at the conversion's
operating point, j from its own transient). It is the k the model's loop and search use.
Prints: ef_tran, ef_cal, ef_model, agree_pct = 100*(ef_model/ef_tran - 1), cal_agree_pct =
100*(ef_cal/ef_tran - 1), g_insitu (the transistors' gain in place, slot per residue), jump_pct
(j on transistors), and the model's parts: g_model (G at code 8), g_ac (its AC gain in place),
write_pct (100 (G/g_ac - 1)), ctot_ff, cq_ff, r_top_ohm (the top reset's on-resistance),
model_jump_pct; and the two paths each on its own (benches/lib/kmeas.py add_paths): ka_kb_pct =
100*(ka/kb - 1) and paths_pct = 100*(2 ka - kb - 1), the in-band coefficient they give.
"""
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "lib"))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "model"))
from mgs import Setup, Frames  # noqa: E402
from kmeas import add_group, add_jump, add_paths, deck, frame_rows, jump_of, k_of, paths_of  # noqa: E402
import bench as model_bench  # noqa: E402  (model/bench.py)

CODE = 8


def main():
    s = Setup("efcoef")
    # transistors: conversion path and calibration path at code 8, then the share switches' charge
    fr = Frames(s.vdd, kick_lines=["b0", "s1p", "s1n"])
    g_conv = add_group(fr, CODE, "lsb")
    g_cal = add_group(fr, CODE, "cal")
    g_paths = add_paths(fr, CODE)
    jmp = add_jump(fr, CODE)
    out = s.run(deck(s, fr, "efcoef: k on transistors"), "ktran")
    rows = frame_rows(out, len(fr.frames))
    j = jump_of(rows, jmp)
    ef_tran, g_insitu, _ = k_of(rows, g_conv, "lsb")
    ef_cal, _, _ = k_of(rows, g_cal, "cal")
    ka, kb = paths_of(rows, g_paths)
    ef_tran *= 1 + j
    ef_cal *= 1 + j

    # the model bench's own k
    kt = model_bench.k_table(s)
    ef_model = kt["k_codes"][CODE]
    fig = {
        "ef_tran": ef_tran, "ef_cal": ef_cal, "ef_model": ef_model,
        "agree_pct": 100 * (ef_model / ef_tran - 1),
        "cal_agree_pct": 100 * (ef_cal / ef_tran - 1),
        "ka_kb_pct": 100 * (ka / kb - 1), "paths_pct": 100 * (2 * ka - kb - 1),
        "g_insitu": g_insitu, "jump_pct": 100 * j,
        "g_model": kt["g"][CODE], "g_ac": kt["g_ac"][CODE],
        "write_pct": 100 * (kt["g"][CODE] / kt["g_ac"][CODE] - 1),
        "ctot_ff": kt["ctot"] * 1e15, "cq_ff": kt["cq"] * 1e15, "r_top_ohm": kt["r_top"],
        "model_jump_pct": 100 * kt["jump"],
    }
    for name, v in fig.items():
        print(f"{name} = {v:.5g}")


if __name__ == "__main__":
    main()
