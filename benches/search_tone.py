#!/usr/bin/env python3
"""`make sim SEARCH=1`: the trim search on transistors straight into a tone, then an overload
burst (review L-4): the whole converter with the controller in d_cosim (benches/lib/conv.py).

Sequence: power-up; rst_n held for the stated start-up time (the controller built with
STARTUP_FRAMES = 0, as in the calib bench); cal_start in frame 0, so the search runs frames
1..64 and cal_done rises in frame 63; a -1 dBFS tone (TONE_HZ) whose peak falls on cal_done is
on the input all along (the search does not sample it). Frames 64 and 65 are the clear-all
frame and the first conversion after it (dout_valid low, architecture section 3); conversions
from frame 66 on must follow the tone. From frame 66 + BURST_AT the input jumps to a +1 dBFS
level for BURST conversions (overload: the controller clears those frames' slots), then the tone
again; the loop must follow it within RECOVER conversions.

Judged: every valid conversion against the input at its sampling instant (posedge c0 of its
frame), e = code - (128 + x / LSB): the EF loop's error is the shaped quantisation error,
at most 2 LSB (|1 - 2 z^-1 + z^-2| sums to 4 half-LSBs), plus noise and offset: TOL = 3 LSB.
Prints (name = number): final_code, cal_err, valid_after_search (conversions from frame 66 with
dout_valid), track_err_lsb (the largest |e| outside the burst and its recovery window),
burst_recovery (conversions after the burst's last frame until |e| <= TOL for good), and
failures (conversions outside TOL outside the burst and its allowed recovery, plus a missing
dout_valid, plus a recovery longer than RECOVER).
"""
import math
import os
import sys
import time

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "lib"))
from mgs import STARTUP, TCLK, TFRAME, Setup, fail, values  # noqa: E402
from conv import build_cosim, deck as conv_deck, first_frame  # noqa: E402

T_RST = 20e-9 + STARTUP
TONE_HZ = 152.34375e3     # in band (625 kHz), 65.6 conversions a period
DBFS = -1.0
BURST_DBFS = 1.0
FIRST = 66                # the first conversion after cal_done with dout_valid
BURST_AT = 12             # the burst's first frame, counted from FIRST
BURST = 3
RECOVER = 2
AFTER = 30                # conversions simulated from FIRST
TOL = 3.0


def main():
    s = Setup("search_tone")
    p = s.params
    lsb = 2 * (p["vrefp"] - p["vrefn"]) / 256
    inc = build_cosim(s.workdir, "search_tone", ["-GSTARTUP_FRAMES=0"])
    t0 = first_frame(T_RST)
    n_frames = FIRST + AFTER
    t_end = t0 + n_frames * TFRAME
    t_cd = t0 + 63 * TFRAME + 15.5 * TCLK              # cal_done rises (negedge c15, frame 63)
    amp = lsb * 128 * 10 ** (DBFS / 20)                # differential peak
    phase = (90.0 - 360.0 * TONE_HZ * t_cd) % 360.0    # x = amp sin(2 pi f t + phase): peak at t_cd
    b0 = t0 + (FIRST + BURST_AT) * TFRAME - 20e-9      # burst edges 20 ns before c0 (tracking)
    b1 = t0 + (FIRST + BURST_AT + BURST) * TFRAME - 20e-9
    burst = lsb * 128 * 10 ** (BURST_DBFS / 20)
    vcm = p["vcm"]

    def x_at(t):
        if b0 <= t < b1:
            return burst
        return amp * math.sin(2 * math.pi * TONE_HZ * t + math.radians(phase))

    # the input about vcm: the tone, replaced by the burst's level during the burst
    src = f"""B_inp vinp 0 v = {{v(vcm) + 0.5 * v(xin)}}
B_inn vinn 0 v = {{v(vcm) - 0.5 * v(xin)}}
B_x xin 0 v = {{ (time >= {b0:.9e} && time < {b1:.9e}) ? {burst:.6f} : {amp:.6f} * sin(2 * pi * {TONE_HZ} * time + {math.radians(phase):.9f}) }}"""
    meas = []
    for k in range(n_frames):
        t_code = t0 + k * TFRAME + 9 * TCLK + 3e-9
        meas += [f"meas tran k{k}_code find v(dcode) at={t_code:.9e}",
                 f"meas tran k{k}_valid find v(dout_valid) at={t_code:.9e}",
                 f"echo FROW {k} $&k{k}_code $&k{k}_valid"]
    control = f"""meas tran trise when v(cal_done)={s.vdd / 2} rise=1
meas tran code find v(tcode) at={t_end - 1e-9:.9e}
meas tran err find v(cal_err) at={t_end - 1e-9:.9e}
echo SROW $&trise $&code $&err
""" + "\n".join(meas)
    text = conv_deck(s, inc, "search_tone: the search into a tone and a burst, controller in d_cosim",
                     t_end, vcm, vcm, T_RST, 8, t_cal=t0 + 3 * TCLK, control=control)
    # the deck's DC inputs are replaced by the behavioural ones
    lines = [ln for ln in text.splitlines() if not ln.startswith(("Vinp ", "Vinn "))]
    i = next(n for n, ln in enumerate(lines) if ln.startswith("Vvcm "))
    lines.insert(i + 1, src)
    t1 = time.time()
    out = s.run("\n".join(lines) + "\n", "search_tone", timeout=10800)
    srow = values(out, "SROW")
    rows = {int(r[0]): r[1:] for r in values(out, "FROW")}
    if len(srow) != 1 or len(rows) != n_frames:
        fail(f"search_tone: read {len(srow)} search rows and {len(rows)} frames of {n_frames}")
    trise, code, err = srow[0]
    if abs(trise - t_cd) > TCLK:
        fail(f"search_tone: cal_done rose at {trise:.4e} s, not in frame 63 ({t_cd:.4e} s)")
    failures = 0
    errs = {}
    for k in range(FIRST, n_frames):
        c, v = round(rows[k][0]), rows[k][1] > 0.5
        if not v:
            failures += 1
            continue
        errs[k] = c - (128 + x_at(t0 + k * TFRAME) / lsb)
    last_burst = FIRST + BURST_AT + BURST - 1
    rec = 0
    for k in range(n_frames - 1, last_burst, -1):
        if abs(errs.get(k, 99)) > TOL:
            rec = k - last_burst
            break
    if rec > RECOVER:
        failures += 1
    outside = [k for k in errs if not (FIRST + BURST_AT <= k <= last_burst + RECOVER)]
    track = max(abs(errs[k]) for k in outside)
    failures += sum(1 for k in outside if abs(errs[k]) > TOL)
    with open(os.path.join(s.workdir, "search_tone.csv"), "w") as fh:
        fh.write("# generated by benches/search_tone.py\nframe,code,dout_valid,ideal_code\n")
        for k in range(n_frames):
            fh.write(f"{k},{round(rows[k][0])},{int(rows[k][1] > 0.5)},"
                     f"{128 + x_at(t0 + k * TFRAME) / lsb:.3f}\n")
    sys.stderr.write(f"search_tone: {n_frames} frames in {time.time() - t1:.0f} s at {s.corner}\n")
    fig = {"final_code": round(code), "cal_err": int(err > 0.5), "valid_after_search": len(errs),
           "track_err_lsb": track, "burst_recovery": rec, "failures": failures}
    for name, v in fig.items():
        print(f"{name} = {v:.4f}" if isinstance(v, float) else f"{name} = {v}")


if __name__ == "__main__":
    main()
