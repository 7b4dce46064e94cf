#!/usr/bin/env python3
"""efcoef bench: the in-band EF coefficient k at trim code 8, on transistors and from the model
(architecture section 2), how well they agree (the ef_agree row), and what the calibration path
reads beside it.

Transistors (benches/lib/kmeas.py, one transient of one mgs_core with held controls, after a
warm-up group that is not read):
  ef_tran   the conversion's in-band coefficient 2 ka - kb: residues of one sign written in the
            conversion's order (crossed slot, then straight slot), then the share;
  ef_cal    the calibration path as the search reads it, (ka_c + kb)/2: +d and -d written into
            two slots, shared by one unit straight (sc) and one crossed (sb) beside a cleared
            unit [O-r3];
  ka, kb    the straight and the crossed path each on its own (the same order with the other
            slot's residue left out), and 2 ka - kb from them (superposition of the two);
  j         the share switches' charge (jump_pct), which every reading above carries.
Model: the model bench's own in-band k at code 8, ef_model, from its own block simulations at
this corner (model/bench.py k_table). It is the k the model's loop and search use.
Prints: ef_tran, ef_cal, ef_model, agree_pct = 100*(ef_model/ef_tran - 1), cal_agree_pct =
100*(ef_cal/ef_tran - 1), ka_kb_pct = 100*(ka/kb - 1), paths_pct = 100*(2 ka - kb - 1),
g_insitu (the transistors' gain in place, slot per residue), jump_pct, and the model's parts:
g_model (G at code 8), g_ac (its AC gain in place), write_pct (100 (G/g_ac - 1)), pre_pct (its
previous-reset term, % of k), ctot_ff, cq_ff, r_top_ohm (the top reset's on-resistance),
model_jump_pct.
"""
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "lib"))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "model"))
from mgs import Setup, Frames  # noqa: E402
from kmeas import (add_cal, add_group, add_jump, add_paths, deck, frame_rows,  # noqa: E402
                   jump_of, k_of, kcal_of, paths_of)
import bench as model_bench  # noqa: E402  (model/bench.py)

CODE = 8


def main():
    s = Setup("efcoef")
    fr = Frames(s.vdd, kick_lines=["b0", "s1p", "s1n"])
    add_group(fr, CODE)                 # warm-up, not read: the frames after the reset period
    g_conv = add_group(fr, CODE)
    g_cal = add_cal(fr, CODE)
    g_paths = add_paths(fr, CODE)
    jmp = add_jump(fr, CODE)
    rows = frame_rows(s.run(deck(s, fr, "efcoef: k on transistors"), "ktran"), len(fr.frames))
    ef_tran, g_insitu = k_of(rows, g_conv)
    ef_cal = kcal_of(rows, g_cal)
    ka, kb = paths_of(rows, g_paths)
    j = jump_of(rows, jmp)

    # the model bench's own in-band k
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
        "pre_pct": 100 * kt["kp_codes"][CODE] / ef_model,
        "ctot_ff": kt["ctot"] * 1e15, "cq_ff": kt["cq"] * 1e15, "r_top_ohm": kt["r_top"],
        "model_jump_pct": 100 * kt["jump"],
    }
    for name, v in fig.items():
        print(f"{name} = {v:.5g}")


if __name__ == "__main__":
    main()
