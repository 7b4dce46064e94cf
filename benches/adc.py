#!/usr/bin/env python3
"""adc bench (also `make sim CORNER= VDD= TEMP=`): the whole converter on transistors from
power-up, the controller rtl/mgs_ctrl.sv in ngspice's d_cosim under Verilator.

    python3 benches/adc.py [--conversions N]     (N = 64 for `make sim`; CI runs 21)

Sequence: the supply, the references and vcm ramp from 0 to their values in 10 ns; rst_n is held
low for the stated start-up time (STARTUP, the resamp_startup row's limit) after the ramp, so
the controller holds the amplifier and the slots in reset while the bias starts; then frame 0
(a clear-all frame) and conversions 1..N. Starting from zero, with no operating point computed
with the controller's outputs at 0 (d_cosim starts them there), is what a power-up does; it is
also why the first conversions are judged (review F-8).

Input: a DC differential input that lies between two codes (ideal code 140.3: a plain SAR reads
140 every time, 0.3 LSB low; with the EF loop working the mean code follows the input), with the
input common mode 20 mV above vcm [O-1]. The trim code is the reset code 8 (the bench forces it;
the calib bench runs the search); the EF loop's DC error is (1 - k) times the mean quantisation
error, so the figure holds for any k in the trim range (an ideal loop from zero state gives a
mean code within 0.05 LSB of 140.3 over conversions 2..21 for k from 0.998 to 1.023).

Judged conversions: every conversion with dout_valid, 2..N (conversion 1 follows the clear-all
frame and is not valid), at most the first 60, so that the window is a whole number of periods
of the loop's 0.3-LSB pattern (10 conversions).

Prints (name = number):
  power_uw       mean power from vdd, vrefp and vrefn over the judged conversions (the
                 specification's power row: analog blocks, CDAC drivers, reference charge; the
                 controller is in d_cosim and draws nothing here: its power comes from the flow)
  pcm_uw         the same for the bench's vcm source (printed, not in the row)
  dc_err_lsb     |mean code of the judged conversions - ideal code|
  cm_mv          largest |top-plate common mode - vcm| at the end of the judged conversions' bit
                 cycles, mV
  inplace_err_uv the amplifier's settling in place (review F-8): for each judged conversion,
                 the slot voltage (amplifier output, differential) just before chg opens against
                 G*r + c, r the top-plate residue just before the top reset, G and c fitted over
                 the judged conversions; the largest deviation divided by G (referred to the top
                 plate, where one LSB is about 2.4 mV), uV
  g_inplace      that G
  codes_seen     how many different codes the judged conversions took (1 means no shaping)
  conversions    N
Writes adc_codes.csv (conversion, code, dout_valid, top-plate common mode, residue, slot voltage)
in its work folder.
"""
import argparse
import os
import sys
import time

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "lib"))
from mgs import STARTUP, TCLK, TFRAME, Setup, fail, values  # noqa: E402
from conv import build_cosim, deck as conv_deck, first_frame  # noqa: E402

T_RST = 20e-9 + STARTUP        # rst_n rises: STARTUP after the 10 ns ramp, plus 10 ns
T0 = first_frame(T_RST)        # c0 of frame 0 (benches/lib/conv.py)
CODE_IN = 140.3                # ideal code of the DC input
CM_OFF = 0.020                 # input common mode above vcm, V
TRIM = 8
PERIOD = 10                    # the ideal loop's code pattern for a 0.3-LSB fraction


def fit_line(x, y):
    """Least-squares y = g*x + c."""
    n = len(x)
    mx, my = sum(x) / n, sum(y) / n
    sxx = sum((a - mx) ** 2 for a in x)
    if sxx <= 0:
        fail("adc: the judged residues are all equal: the in-place gain cannot be fitted")
    g = sum((a - mx) * (b - my) for a, b in zip(x, y)) / sxx
    return g, my - g * mx


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--conversions", type=int, default=64)
    n_conv = ap.parse_args().conversions
    if n_conv < 1 + 2 * PERIOD:
        fail(f"adc: {n_conv} conversions judge fewer than {2 * PERIOD}")
    window = list(range(2, 2 + min(60, (n_conv - 1) // PERIOD * PERIOD)))
    s = Setup("adc")
    inc = build_cosim(s.workdir, "adc")
    p = s.params
    lsb = 2 * (p["vrefp"] - p["vrefn"]) / 256
    vd = (CODE_IN - 128) * lsb
    vic = p["vcm"] + CM_OFF
    n_frames = n_conv + 1
    t_end = T0 + n_frames * TFRAME
    meas = []
    for k in range(n_frames):
        f0 = T0 + k * TFRAME
        t_code = f0 + 9 * TCLK + 3e-9          # 3 ns after dout updates (posedge c9)
        t_cm = f0 + 9 * TCLK - 0.2e-9           # end of the bit cycles, shares closed
        t_res = f0 + 10 * TCLK - 0.1e-9         # the residue, just before the top reset
        t_slot = f0 + 15 * TCLK - 0.05e-9       # the slot, just before chg opens
        meas += [f"meas tran k{k}_code find v(dcode) at={t_code:.9e}",
                 f"meas tran k{k}_valid find v(dout_valid) at={t_code:.9e}",
                 f"meas tran k{k}_cm find vcmtop at={t_cm:.9e}",
                 f"meas tran k{k}_res find vres at={t_res:.9e}",
                 f"meas tran k{k}_slot find vamp at={t_slot:.9e}",
                 f"echo FROW {k} $&k{k}_code $&k{k}_valid $&k{k}_cm $&k{k}_res $&k{k}_slot"]
    ta, tb = T0 + window[0] * TFRAME, T0 + (window[-1] + 1) * TFRAME

    control = f"""let vcmtop = (v(xcore.topp) + v(xcore.topn)) / 2 - {p['vcm']}
let vres = v(xcore.topp) - v(xcore.topn)
let vamp = v(xcore.ampp) - v(xcore.ampn)
let pwr = -(v(vdd) * i(vvdd) + v(vrefp) * i(vvrefp) + v(vrefn) * i(vvrefn))
let pcm = -(v(vcm) * i(vvcm))
meas tran pavg avg pwr from={ta:.9e} to={tb:.9e}
meas tran pcmavg avg pcm from={ta:.9e} to={tb:.9e}
echo PROW $&pavg $&pcmavg
""" + "\n".join(meas)
    deck = conv_deck(s, inc, "adc: the converter on transistors from power-up, controller in d_cosim",
                     t_end, vic + vd / 2, vic - vd / 2, T_RST, TRIM,
                     save="xcore.topp xcore.topn xcore.ampp xcore.ampn i(vvdd) i(vvrefp) i(vvrefn) "
                          "i(vvcm) vdd vrefp vrefn vcm", control=control)
    t0 = time.time()
    out = s.run(deck, "adc", timeout=7200)
    rows = {int(r[0]): r[1:] for r in values(out, "FROW")}
    prow = values(out, "PROW")
    if len(rows) != n_frames or len(prow) != 1:
        fail(f"adc: read {len(rows)} frames of {n_frames} and {len(prow)} power rows")
    codes = {k: round(rows[k][0]) for k in rows}
    valid = {k: rows[k][1] > 0.5 for k in rows}
    if not all(valid[k] for k in window):
        fail(f"adc: dout_valid low inside conversions {window[0]}..{window[-1]}")
    res = [rows[k][3] for k in window]
    slot = [rows[k][4] for k in window]
    g, c = fit_line(res, slot)
    dev = [abs(b - (g * a + c)) for a, b in zip(res, slot)]
    with open(os.path.join(s.workdir, "adc_codes.csv"), "w") as fh:
        fh.write("# generated by benches/adc.py\n"
                 "conversion,code,dout_valid,top_cm_mv,residue_mv,slot_mv\n")
        for k in range(n_frames):
            fh.write(f"{k},{codes[k]},{int(valid[k])},{1e3 * rows[k][2]:.3f},"
                     f"{1e3 * rows[k][3]:.4f},{1e3 * rows[k][4]:.3f}\n")
    mean = sum(codes[k] for k in window) / len(window)
    fig = {
        "power_uw": 1e6 * prow[0][0],
        "pcm_uw": 1e6 * prow[0][1],
        "dc_err_lsb": abs(mean - CODE_IN),
        "cm_mv": max(abs(1e3 * rows[k][2]) for k in window),
        "inplace_err_uv": 1e6 * max(dev) / abs(g),
        "g_inplace": g,
        "codes_seen": len({codes[k] for k in window}),
        "conversions": n_conv,
    }
    sys.stderr.write(f"adc: {n_frames} frames in {time.time() - t0:.0f} s at {s.corner}; "
                     f"mean code {mean:.3f} over conversions {window[0]}..{window[-1]}\n")
    for name, v in fig.items():
        print(f"{name} = {v:.4g}" if isinstance(v, float) else f"{name} = {v}")


if __name__ == "__main__":
    main()
