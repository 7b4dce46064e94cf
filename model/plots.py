#!/usr/bin/env python3
"""make model: the model bench at CORNER (outside signoff), its figures, and two plots.

    python3 model/plots.py docs      -> docs/model_spectrum.png, docs/model_ntf.png,
                                        docs/model_sndr_amplitude.png
    TRIM_CSV=build/bench/trim/trim_k.csv python3 model/plots.py docs   -> also docs/trim_k.png
    (TRIM_RUN="..." names the run that wrote the CSV in the plot's caption)

The spectrum is the bench's own conversion (-1 dBFS tone, N = 4096, Hann window, dBFS); the NTF
is |1 - k (2 z^-1 - z^-2)| for the trimmed k and for k = 1 (architecture section 2). Each plot
is written as ImageMagick vector graphics (plain text, build/bench/model/*.mvg) and drawn to PNG
by `convert`; its caption and its PNG comment say what made it.
"""
import cmath
import math
import os
import random
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import bench  # noqa: E402
import mgs_model as M  # noqa: E402
from mgs import fail  # noqa: E402

W, H = 640, 400
L, R, T, B = 70, 20, 30, 70         # margins


FONT = "/usr/share/fonts/truetype/dejavu/DejaVuSans.ttf"


def q(text):
    return "'" + text.replace("'", "") + "'"


def mvg_plot(curves, xlim, ylim, xlabel, ylabel, title, caption, vlines=(), logx=True,
             xstep=None, ystep=20, marks=False):
    """ImageMagick vector graphics (plain text, as SVG but drawn by convert's own renderer,
    whose SVG reader on this machine drops paths and colours). curves: [(points [(x, y)],
    colour, label)]; log x axis, or linear with ticks every xstep."""
    fx = math.log10 if logx else (lambda v: v)
    lx0, lx1 = fx(xlim[0]), fx(xlim[1])

    def px(x):
        return L + (fx(x) - lx0) / (lx1 - lx0) * (W - L - R)

    def py(y):
        y = min(max(y, ylim[0]), ylim[1])
        return T + (ylim[1] - y) / (ylim[1] - ylim[0]) * (H - T - B)

    def text(x, y, s, size=11, colour="#000000", anchor="start"):
        return [f"stroke none", f"fill '{colour}'", f"font-size {size}",
                f"text-anchor {anchor}", f"text {x:.1f},{y:.1f} {q(s)}"]

    out = [f"viewbox 0 0 {W} {H}", f"font {q(FONT)}", "fill white", f"rectangle 0,0 {W},{H}",
           "stroke-width 1", "fill none"]
    out += text(W / 2, 18, title, 13, anchor="middle")
    if logx:
        for d in range(int(math.floor(lx0)), int(math.ceil(lx1)) + 1):
            for m in range(1, 10):
                x = m * 10 ** d
                if xlim[0] <= x <= xlim[1]:
                    out += ["fill none", f"stroke '{'#bbbbbb' if m == 1 else '#eeeeee'}'",
                            f"line {px(x):.1f},{T} {px(x):.1f},{H - B}"]
                    if m == 1:
                        lab = f"{x / 1e6:g}M" if x >= 1e6 else f"{x / 1e3:g}k"
                        out += text(px(x), H - B + 14, lab, anchor="middle")
    else:
        x = math.ceil(xlim[0] / xstep) * xstep
        while x <= xlim[1] + 1e-9:
            out += ["fill none", "stroke '#dddddd'", f"line {px(x):.1f},{T} {px(x):.1f},{H - B}"]
            out += text(px(x), H - B + 14, f"{x:g}", anchor="middle")
            x += xstep
    step = ystep
    y = math.ceil(ylim[0] / step) * step
    while y <= ylim[1]:
        out += ["fill none", "stroke '#dddddd'", f"line {L},{py(y):.1f} {W - R},{py(y):.1f}"]
        out += text(L - 5, py(y) + 4, f"{y:g}", anchor="end")
        y += step
    for xv, lab in vlines:
        out += ["fill none", "stroke '#cc0000'", "stroke-dasharray 4 3",
                f"line {px(xv):.1f},{T} {px(xv):.1f},{H - B}", "stroke-dasharray none"]
        out += text(px(xv) + 3, T + 12, lab, colour="#cc0000")
    for i, (pts, colour, label) in enumerate(curves):
        xy = " ".join(f"{px(x):.1f},{py(y):.1f}" for x, y in pts if xlim[0] <= x <= xlim[1])
        out += ["fill none", f"stroke '{colour}'", "stroke-width 1.2", f"polyline {xy}",
                "stroke-width 1"]
        if marks:
            for x, y in pts:
                out += [f"fill '{colour}'", f"circle {px(x):.1f},{py(y):.1f} {px(x) + 2.5:.1f},{py(y):.1f}"]
        out += text(L + 8, H - B - 10 - 14 * (len(curves) - 1 - i), label, colour=colour)
    out += ["fill none", "stroke '#000000'", f"rectangle {L},{T} {W - R},{H - B}"]
    out += text((L + W - R) / 2, H - B + 30, xlabel, anchor="middle")
    out += ["push graphic-context", f"translate 16,{(T + H - B) / 2:.1f}", "rotate -90"]
    out += text(0, 0, ylabel, anchor="middle")
    out += ["pop graphic-context"]
    for j, part in enumerate(caption.split("; ", 1)):
        out += text(L, H - 24 + 13 * j, part, 10, "#444444")
    return "\n".join(out) + "\n"


def to_png(mvg, path, workdir, comment):
    src = os.path.join(workdir, os.path.basename(path).replace(".png", ".mvg"))
    with open(src, "w") as fh:
        fh.write(mvg)
    r = subprocess.run(["convert", "-size", f"{W}x{H}", "mvg:" + src, "-depth", "8",
                        "-set", "comment", comment, path], capture_output=True, text=True)
    if r.returncode != 0 or not os.path.isfile(path):
        fail(f"model plots: convert failed for {path}: {r.stderr.strip()}")


def main():
    if len(sys.argv) != 2:
        fail("usage: model/plots.py OUTDIR")
    outdir = sys.argv[1]
    os.makedirs(outdir, exist_ok=True)
    p, k, y, info = bench.main()
    n = len(y)
    pw = M.spectrum(y)
    # dBFS: a full-scale sine through the same window reads 0 dB
    ref = sum(pw[b] for b in range(bench.TONE_BIN - 2, bench.TONE_BIN + 3)) \
        / 10 ** (bench.DBFS / 10)
    pts = [(b * M.FS / n, 10 * math.log10(max(v / ref, 1e-20))) for b, v in enumerate(pw) if b]
    made = (f"model/plots.py (make model): corner {info['corner']}, seed {info['seed']}, "
            f"N = {n}, Hann; SNDR {info['sndr']:.1f} dB, SFDR {info['sfdr']:.1f} dB, "
            f"trim code {info['code']}, k = {k:.4f}")
    to_png(mvg_plot([(pts, "#003366", "output spectrum")], (M.FS / n, M.FS / 2), (-160, 0),
                    "frequency (Hz)", "dBFS (per bin)", "Model output spectrum, -1 dBFS tone",
                    made, vlines=[(M.BAND, "625 kHz")]),
           os.path.join(outdir, "model_spectrum.png"), bench_dir(), made)

    kp = p.kp_codes[info["code"]]

    def ntf(kk, kpp):
        out = []
        for i in range(400):
            f = 10 ** (3 + i * (math.log10(M.FS / 2) - 3) / 399)
            z1 = cmath.exp(-2j * math.pi * f / M.FS)
            out.append((f, 20 * math.log10(max(abs(M.ntf(z1, kk, kpp)), 1e-12))))
        return out

    made2 = (f"model/plots.py (make model): |1 - (2k - kp) z^-1 + (k - kp) z^-2|, corner "
             f"{info['corner']}, seed {info['seed']}: trimmed k = {k:.4f} (code {info['code']}), "
             f"kp = {kp:.4f}")
    to_png(mvg_plot([(ntf(k, kp), "#003366", f"k = {k:.4f} (trimmed)"), (ntf(1.0, 0.0), "#999999", "k = 1"),
                     (ntf(p.k_codes[0], p.kp_codes[0]), "#cc6600", f"k = {p.k_codes[0]:.4f} (code 0)")],
                    (1e3, M.FS / 2), (-120, 20), "frequency (Hz)", "|NTF| (dB)",
                    "Noise transfer function of the EF loop", made2,
                    vlines=[(M.BAND, "625 kHz")]),
           os.path.join(outdir, "model_ntf.png"), bench_dir(), made2)
    # SNDR against the input's amplitude, this die and its trimmed k (the same noise draws' law)
    amps = [-60, -50, -40, -30, -20, -10, -6, -3, -2, -1, -0.5]
    rng = random.Random(info["seed"])
    sn = []
    for a in amps:
        yy = [p.dac(c, ideal=True) for c in M.convert(M.tone(n, bench.TONE_BIN, a), p, k, rng, kp=kp)]
        sn.append((a, M.sndr_sfdr(yy, bench.TONE_BIN)[0]))
    made3 = (f"model/plots.py (make model): corner {info['corner']}, seed {info['seed']}, "
             f"N = {n}; peak SNDR {max(v for _, v in sn):.1f} dB")
    to_png(mvg_plot([(sn, "#003366", "SNDR in 625 kHz")], (-60, 0), (0, 80), "input (dBFS)",
                    "SNDR (dB)", "Model SNDR against amplitude", made3, logx=False, xstep=10,
                    marks=True),
           os.path.join(outdir, "model_sndr_amplitude.png"), bench_dir(), made3)
    print(f"plots: {outdir}/model_spectrum.png, {outdir}/model_ntf.png, "
          f"{outdir}/model_sndr_amplitude.png")
    write_k_plot(outdir)


def write_k_plot(outdir):
    """k against the trim code from the trim bench's CSV on transistors (TRIM_CSV, if given)."""
    path = os.environ.get("TRIM_CSV")
    if not path:
        return
    rows = [ln.split(",") for ln in open(path) if ln[0].isdigit()]
    pts = [(int(r[0]), 100 * (float(r[1]) - 1)) for r in rows]
    if len(pts) != 16:
        fail(f"model plots: {path} holds {len(pts)} codes, not 16")
    # TRIM_RUN names the run that wrote the CSV (its caption); else the CSV's path stands
    made = (f"model/plots.py from the k table of {os.environ.get('TRIM_RUN') or path} "
            "(benches/trim.py on transistors); k - 1 at each trim code")
    to_png(mvg_plot([(pts, "#003366", "in-band k - 1 (1-LSB residues)"), ([(0, 0), (15, 0)], "#999999", "target")],
                    (0, 15), (-10, 10), "trim code", "k - 1 (%)", "EF coefficient against trim code",
                    made, logx=False, xstep=1, ystep=2, marks=True),
           os.path.join(outdir, "trim_k.png"), bench_dir(), made)
    print(f"plots: {outdir}/trim_k.png")


def bench_dir():
    return os.environ.get("SIGNOFF_DIR") or os.path.join(bench.ROOT, "build", "bench", "model")


if __name__ == "__main__":
    main()
