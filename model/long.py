#!/usr/bin/env python3
"""make long: the model's mismatch records and spectra at every corner (not in CI).

    python3 model/long.py [--samples N] [--corners tt,ss_cold,...] [--jobs J]

For each corner: `signoff sim signoff/managedgainsar.toml model --corner C --samples N` (the
model bench with its own short block simulations on each mismatch draw, signoff's seeds), every
sample's figures read back; then the model at the corner's nominal draw with its spectrum
(model/plots.py). Writes, as generated files:
  docs/long_records.csv   corner, sample, sndr_db, sfdr_db, trim_code, best_code, code_error,
                          trim_err_pct, cal_err, k_model
  docs/long.md            per corner: samples, SNDR min/median, the trimmed gain error's range,
                          the code errors, and every sample that misses a limit (SNDR < 62 dB,
                          |gain error| > 1.5%, code error > 1, cal_err), with the run
  docs/long_spectrum_CORNER.png
A sample whose bench failed is listed as a failure, never dropped. Exits non-zero when any run
could not be read.
"""
import argparse
import datetime
import glob
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
KEYS = ["sndr_db", "sfdr_db", "trim_code", "best_code", "code_error", "trim_err_pct", "cal_err",
        "k_model"]


def figures(log):
    got = {}
    for line in open(log, errors="replace"):
        m = re.match(r"^(\w+) = ([-+0-9.eE]+)\s*$", line)
        if m:
            got[m.group(1)] = float(m.group(2))
    return got


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--samples", type=int, default=int(os.environ.get("LONG_SAMPLES", 200)))
    ap.add_argument("--corners", default=",".join(CORNERS))
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    a = ap.parse_args()
    corners = a.corners.split(",")
    stamp = datetime.datetime.now().strftime("%Y-%m-%d %H:%M")
    rows, summary, bad_runs = [], [], 0
    for c in corners:
        out = os.path.join(ROOT, "build", "long", c)
        shutil.rmtree(out, ignore_errors=True)
        r = subprocess.run(["signoff", "sim", "signoff/managedgainsar.toml", "model", "--corner", c,
                            "--samples", str(a.samples), "-j", str(a.jobs), "--out", out],
                           cwd=ROOT, capture_output=True, text=True)
        sys.stderr.write(r.stdout[-2000:] + r.stderr[-2000:])
        logs = sorted(glob.glob(os.path.join(out, "spec", "model", f"{c}_sample_*", "command.log")),
                      key=lambda p: int(re.search(r"_sample_(\d+)", p).group(1)))
        if len(logs) != a.samples:
            sys.stderr.write(f"long: {c}: {len(logs)} sample folders of {a.samples}\n")
            bad_runs += 1
        recs, fails = [], []
        for log in logs:
            n = int(re.search(r"_sample_(\d+)", log).group(1))
            f = figures(log)
            if not all(k in f for k in KEYS):
                fails.append(f"sample {n}: the bench printed no figures ({log})")
                bad_runs += 1
                continue
            recs.append((n, f))
            rows.append([c, n] + [f[k] for k in KEYS])
            why = []
            if f["sndr_db"] < 62:
                why.append(f"SNDR {f['sndr_db']:.2f} dB")
            if abs(f["trim_err_pct"]) > 1.5:
                why.append(f"gain error {f['trim_err_pct']:+.2f}%")
            if f["code_error"] > 1:
                why.append(f"code error {f['code_error']:.0f}")
            if f["cal_err"]:
                why.append("cal_err")
            if why:
                fails.append(f"sample {n}: " + ", ".join(why))
        if recs:
            sn = sorted(f["sndr_db"] for _, f in recs)
            ge = [f["trim_err_pct"] for _, f in recs]
            ce = [int(f["code_error"]) for _, f in recs]
            summary.append(f"| {c} | {len(recs)} | {sn[0]:.2f} | {sn[len(sn) // 2]:.2f} | "
                           f"{min(ge):+.2f} .. {max(ge):+.2f} | "
                           + ", ".join(f"{e}: {ce.count(e)}" for e in sorted(set(ce)))
                           + f" | {len(fails)} |")
        summary.append(("FAILS", c, fails))
        # the corner's spectrum at the nominal draw
        env = dict(os.environ, CORNER=c)
        sp = subprocess.run([sys.executable, "model/plots.py", os.path.join("build", "long", c)],
                            cwd=ROOT, env=env, capture_output=True, text=True)
        png = os.path.join(ROOT, "build", "long", c, "model_spectrum.png")
        if sp.returncode != 0 or not os.path.isfile(png):
            sys.stderr.write(f"long: {c}: the spectrum was not drawn\n{sp.stderr[-1500:]}\n")
            bad_runs += 1
        else:
            shutil.copy(png, os.path.join(ROOT, "docs", f"long_spectrum_{c}.png"))
    with open(os.path.join(ROOT, "docs", "long_records.csv"), "w") as fh:
        fh.write(f"# generated by model/long.py ({stamp}, {a.samples} samples a corner)\n")
        fh.write("corner,sample," + ",".join(KEYS) + "\n")
        for r in rows:
            fh.write(",".join(str(v) for v in r) + "\n")
    with open(os.path.join(ROOT, "docs", "long.md"), "w") as fh:
        fh.write(f"# Mismatch records of the model\n\nGenerated by model/long.py (`make long`), "
                 f"{stamp}: the model bench on {a.samples} mismatch samples a corner (signoff's "
                 "seeds), its trim search and a -1 dBFS tone. Records: docs/long_records.csv.\n\n"
                 "| corner | samples read | SNDR min, dB | SNDR median, dB | trimmed gain error | "
                 "code errors (steps: count) | failures |\n|---|---|---|---|---|---|---|\n")
        for s in summary:
            if isinstance(s, str):
                fh.write(s + "\n")
        fh.write("\n## Failures (SNDR < 62 dB, |gain error| > 1.5%, code error > 1, cal_err, "
                 "or no figures)\n\n")
        for s in summary:
            if not isinstance(s, str):
                _, c, fails = s
                fh.write(f"- {c}: " + ("none" if not fails else "; ".join(fails)) + "\n")
    if bad_runs:
        sys.exit(f"long: {bad_runs} runs or samples could not be read (listed in docs/long.md)")


if __name__ == "__main__":
    main()
