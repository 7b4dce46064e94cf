#!/usr/bin/env python3
"""calib bench (also `make calib CORNER= VDD= TEMP=`): the trim search on transistors, then the
gain it leaves.

1. The search: the whole converter on transistors with the controller in d_cosim
   (benches/lib/conv.py), from power-up. rst_n is held low for the stated start-up time
   (STARTUP, the resamp_startup row) after the ramp, so the amplifier is at its running state;
   the controller is built with STARTUP_FRAMES = 0, so its own hold (the same 2 us, counted in
   frames after reset; checked by the RTL bench) does not run a second time. cal_start pulses
   in frame 0 (the clear-all frame after reset), so the search's F0 is frame 1. The
   input is vcm on both sides (the search holds smp low: the CDAC does not sample).
   Read: cal's rise (posedge c10 of F0), cal_done's rise (negedge c15 of the last vote), the
   trim code on tc[14:0] and cal_err after cal_done.
2. The conversion's k with 1-LSB residues, k (1 + j) with the share switches' charge j
   (benches/lib/kmeas.py: one mgs_core with held controls) at the
   searched code, its neighbours and code 8 (the reset code, for the untrimmed spread); when
   k = 1 is not between two measured neighbouring codes, the next codes outward are measured
   too, so the best code (the smallest |k - 1|) is always among the measured ones (k rises
   with the code: the trim bench's steps).

Prints (name = number):
  final_code     the searched code
  conversions    from F0 to the clear-all frame after cal_done (architecture section 5: 64)
  cal_err        1 when the search raised cal_err
  gain_err_pct   k(final_code) - 1, %
  best_code      the code with the smallest |k - 1|
  code_error     |final_code - best_code|, steps
  spread_pct     k(8) - 1, %: the gain error before trim
  jump_pct       j, %: the share switches' charge, in the k above
Writes calib_k.csv (code, k) in its work folder. Exits non-zero, printing no figure, when the
search does not end inside the simulated window or any value cannot be read.
"""
import os
import sys
import time

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "lib"))
from mgs import STARTUP, TCLK, TFRAME, Setup, Frames, fail, values  # noqa: E402
from conv import build_cosim, deck as conv_deck, first_frame  # noqa: E402
from kmeas import add_group, add_jump, deck as k_deck, frame_rows, jump_of, k_of  # noqa: E402

T_RST = 20e-9 + STARTUP           # rst_n rises: STARTUP after the ramp, plus 10 ns
SEARCH = 64                       # the search's conversions (architecture section 5)
SPARE = 4                         # frames simulated past them
RESET_CODE = 8


def search(s):
    """The search on the whole converter: (final_code, conversions, cal_err)."""
    inc = build_cosim(s.workdir, "calib", ["-GSTARTUP_FRAMES=0"])
    t0 = first_frame(T_RST)
    t_end = t0 + (1 + SEARCH + SPARE) * TFRAME
    vcm = s.params["vcm"]
    control = f"""meas tran tfall when v(cal)={s.vdd / 2} rise=1
meas tran trise when v(cal_done)={s.vdd / 2} rise=1
meas tran code find v(tcode) at={t_end - 1e-9:.9e}
meas tran err find v(cal_err) at={t_end - 1e-9:.9e}
echo SROW $&tfall $&trise $&code $&err"""
    text = conv_deck(s, inc, "calib: the trim search on transistors, controller in d_cosim",
                     t_end, vcm, vcm, T_RST, RESET_CODE, t_cal=t0 + 3 * TCLK, save="cal", control=control)
    out = s.run(text, "search", timeout=7200)
    rows = values(out, "SROW")
    if len(rows) != 1:
        fail("calib: the search ran past the window: cal never rose or cal_done never rose "
             f"within {SEARCH + SPARE} frames (see {s.workdir}/search.log)")
    tfall, trise, code, err = rows[0]
    # cal rises at posedge c10 of F0 and cal_done at negedge c15 of the last vote; the
    # clear-all frame after it is the search's last conversion
    n = round((trise - tfall - 5.5 * TCLK) / TFRAME) + 2
    return round(code), n, int(err > 0.5)


def measure_k(s, codes):
    """The conversion's k, k (1 + j), with 1-LSB residues at each code of `codes` (one
    transient; benches/lib/kmeas.py); returns ({code: k}, j)."""
    fr = Frames(s.vdd, kick_lines=["b0", "s1p", "s1n"])
    add_group(fr, codes[0], "lsb")        # warm-up, not read
    groups = [(c, add_group(fr, c, "lsb")) for c in codes]
    jmp = add_jump(fr)
    out = s.run(k_deck(s, fr, f"calib: k at trim codes {codes}"), f"k_{'_'.join(map(str, codes))}")
    rows = frame_rows(out, len(fr.frames))
    j = jump_of(rows, jmp)
    return {c: k_of(rows, idx, "lsb")[0] * (1 + j) for c, idx in groups}, j


def main():
    s = Setup("calib")
    t0 = time.time()
    code, conversions, cal_err = search(s)
    t1 = time.time()
    if not 0 <= code <= 15:
        fail(f"calib: the trim lines read code {code}")
    a, b = max(code - 1, 0), min(code + 1, 15)
    ks, j = measure_k(s, sorted(set(range(a, b + 1)) | {RESET_CODE}))
    # widen the window [a, b] around the searched code until k = 1 lies inside it (or a range
    # end is reached): the best code is then inside it
    while (ks[a] > 1 and a > 0) or (ks[b] < 1 and b < 15):
        more = []
        if ks[a] > 1 and a > 0:
            a2 = max(a - 2, 0)
            more += list(range(a2, a))
            a = a2
        if ks[b] < 1 and b < 15:
            b2 = min(b + 2, 15)
            more += list(range(b + 1, b2 + 1))
            b = b2
        ks.update(measure_k(s, [c for c in more if c not in ks] or more)[0])
    best = min(ks, key=lambda c: abs(ks[c] - 1))
    with open(os.path.join(s.workdir, "calib_k.csv"), "w") as fh:
        fh.write("# generated by benches/calib.py\ncode,k\n")
        for c in sorted(ks):
            fh.write(f"{c},{ks[c]:.6f}\n")
    sys.stderr.write(f"calib: search {t1 - t0:.0f} s, k {time.time() - t1:.0f} s at {s.corner}; "
                     + ", ".join(f"k({c}) = {ks[c]:.5f}" for c in sorted(ks)) + "\n")
    fig = {
        "final_code": code,
        "conversions": conversions,
        "cal_err": cal_err,
        "gain_err_pct": 100 * (ks[code] - 1),
        "best_code": best,
        "code_error": abs(code - best),
        "spread_pct": 100 * (ks[RESET_CODE] - 1),
        "jump_pct": 100 * j,
    }
    for name, v in fig.items():
        print(f"{name} = {v:.4f}" if isinstance(v, float) else f"{name} = {v}")


if __name__ == "__main__":
    main()
