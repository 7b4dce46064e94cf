#!/usr/bin/env python3
"""calib bench (also `make calib CORNER= VDD= TEMP=`): the trim search on transistors, the gain
it leaves, and the k table it is judged against.

Two simulations, side by side (two ngspice processes, one thread each):
1. The search: the whole converter on transistors with the controller in d_cosim
   (benches/lib/conv.py), from power-up. rst_n is held low for the stated start-up time
   (STARTUP, the resamp_startup row) after the ramp, so the amplifier is at its running state;
   the controller is built with STARTUP_FRAMES = 0, so its own hold (the same 2 us, counted in
   frames after reset; checked by the RTL bench) does not run a second time. cal_start pulses
   in frame 0 (the clear-all frame after reset), so the search's F0 is frame 1. The
   input is vcm on both sides (the search holds smp low: the CDAC does not sample).
   Read: cal's rise (posedge c10 of F0), cal_done's rise (negedge c15 of the last vote), the
   trim code on tc[14:0] and cal_err after cal_done.
2. The k table (benches/trim.py): the conversion's in-band EF coefficient 2 ka - kb with
   1-LSB residues at all 16 codes, and at code 8 with the search's step S (benches/lib/kmeas.py:
   one mgs_core with held controls). It does not depend on the search, so it runs beside it;
   the best code (the smallest |k - 1|) and the searched code's gain error are read from it.

Prints (name = number):
  final_code     the searched code
  conversions    from F0 to the clear-all frame after cal_done (architecture section 5: 64)
  cal_err        1 when the search raised cal_err
  gain_err_pct   k(final_code) - 1, %
  code_error     |final_code - best_code|, steps
and the k table's figures (benches/trim.py): spread_pct (k(8) - 1: the gain error before
trim), best_code, best_err_pct, step_min_pct, step_max_pct, span_pct, range_lo_pct,
range_hi_pct, k_swing_pct, g_mid, jump_pct. Writes trim_k.csv (code, k, G) in its work folder.
Exits non-zero, printing no figure, when the search does not end inside the simulated window
or any value cannot be read.
"""
import os
import sys
import threading
import time

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "lib"))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from mgs import STARTUP, TCLK, TFRAME, Setup, fail, values  # noqa: E402
from conv import build_cosim, deck as conv_deck, first_frame  # noqa: E402
import trim  # noqa: E402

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


def main():
    s = Setup("calib")
    got = {}

    def k_table():
        try:
            got["table"] = trim.table(s)
        except BaseException as e:      # fail() exits with SystemExit; keep it for the main thread
            got["error"] = e

    t0 = time.time()
    th = threading.Thread(target=k_table)
    th.start()
    try:
        code, conversions, cal_err = search(s)
    finally:
        th.join()
    if "error" in got:
        fail(f"calib: the k table did not run ({got['error']!r}; see {s.workdir}/trim.log)")
    ks, tfig = got["table"]
    if not 0 <= code <= 15:
        fail(f"calib: the trim lines read code {code}")
    sys.stderr.write(f"calib: search and k table {time.time() - t0:.0f} s at {s.corner}; "
                     + ", ".join(f"k({c}) = {ks[c]:.5f}" for c in sorted(ks)) + "\n")
    fig = {
        "final_code": code,
        "conversions": conversions,
        "cal_err": cal_err,
        "gain_err_pct": 100 * (ks[code] - 1),
        "code_error": abs(code - tfig["best_code"]),
    }
    fig.update(tfig)
    for name, v in fig.items():
        print(f"{name} = {v:.4f}" if isinstance(v, float) else f"{name} = {v}")


if __name__ == "__main__":
    main()
