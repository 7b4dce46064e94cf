#!/usr/bin/env python3
"""kspread bench: the untrimmed EF coefficient k at the trim range's ends, with mismatch.

Review F-1 and L-5: the trim must reach k = 1 on every die. One transient on transistors
(benches/lib/kmeas.py: mgs_cdac's real top plates with its drivers held at mid code, mgs_comp's
input on them, mgs_resamp and mgs_efcaps, run through the converter's frame): a warm-up group
(not read: the frames after the reset period) and two measurement groups, the in-band k at trim
code 0 and at code 15, with residues of 1 LSB (the conversion's size, as bench calib), and the
two frames of the share switches' charge j (printed). k is the conversion's in-band coefficient
2 ka - kb (benches/lib/kmeas.py), so (k - 1) is the gain error that the trim must cancel. Run by
signoff once per corner and sample (the header carries the sample's mismatch draw).

Prints (name = number):
  range_lo_pct   k(0) - 1, %   (must be below -0.5: k = 1 lies inside the range, half a step in)
  range_hi_pct   k(15) - 1, %  (must be above +0.5)
  span_pct       k(15) - k(0), % of the target
  k_lo, k_hi     k at codes 0 and 15
  jump_pct       j, %
Exits non-zero, printing no figure, when the simulation fails or a group cannot be read.
"""
import os
import sys
import time

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "lib"))
from mgs import Setup, Frames  # noqa: E402
from kmeas import add_group, add_jump, deck, frame_rows, jump_of, k_of  # noqa: E402


def main():
    s = Setup("kspread")
    fr = Frames(s.vdd, kick_lines=["b0", "s1p", "s1n"])
    add_group(fr, 0)          # warm-up, not read
    lo = add_group(fr, 0)
    hi = add_group(fr, 15)
    jmp = add_jump(fr)
    t0 = time.time()
    out = s.run(deck(s, fr, "kspread: k at trim codes 0 and 15"), "kspread")
    rows = frame_rows(out, len(fr.frames))
    j = jump_of(rows, jmp)
    k_lo = k_of(rows, lo)[0]
    k_hi = k_of(rows, hi)[0]
    seed = os.environ.get("SIGNOFF_SEED", "-")
    sys.stderr.write(f"kspread: {len(fr.frames)} frames in {time.time() - t0:.0f} s at {s.corner}"
                     f" (seed {seed})\n")
    fig = {
        "range_lo_pct": 100 * (k_lo - 1),
        "range_hi_pct": 100 * (k_hi - 1),
        "span_pct": 100 * (k_hi - k_lo),
        "k_lo": k_lo,
        "k_hi": k_hi,
        "jump_pct": 100 * j,
    }
    for name, v in fig.items():
        print(f"{name} = {v:.5f}")


if __name__ == "__main__":
    main()
