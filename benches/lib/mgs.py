"""Shared parts of the command benches (calib, efcoef, adc, capratio) and the make targets.

- where the models and cells come from: inside signoff, $SIGNOFF_HEADER and $SIGNOFF_NETLIST;
  from make, a header written by header.py for CORNER/VDD/TEMP and the leaf files in spice/;
- the controller's frame (architecture section 3, with chg opening at c15 rise) as PWL sources,
  for the benches that drive the blocks without the controller;
- running ngspice and reading `name value` lines back.
Any failure raises SystemExit with a message: a bench that cannot run fails, it never passes.
"""
import os
import re
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
sys.path.insert(0, os.path.dirname(__file__))
from header import header as make_header  # noqa: E402

LEAVES = ["mgs_bootsw", "mgs_cdac", "mgs_comp", "mgs_resamp", "mgs_efcaps"]
TCLK = 6.25e-9          # 160 MHz
THALF = TCLK / 2
TFRAME = 16 * TCLK      # 100 ns
TEDGE = 50e-12          # control edges
# The stated start-up time: from the supply reaching its value to the residue amplifier's bias
# within 2% of its operating point at every corner (the resamp_startup row's limit). The adc
# bench holds the controller in reset this long after its power-up ramp.
STARTUP = 2.0e-6
# ngspice start-up lines for SKY130 (multi-finger devices take the kit's bins only in hsa mode)
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

# the specification's corners, for the make targets (signoff sets its own)
CORNERS = {
    "tt": ("tt", 1.8, 27), "ss_cold": ("ss", 1.7, -40), "ss_hot": ("ss", 1.7, 85),
    "ff_cold": ("ff", 1.9, -40), "ff_hot": ("ff", 1.9, 85),
}


def clock_source(workdir, t_end):
    """The 160 MHz clock of the d_cosim controller as a digital source (XSPICE d_source reading a
    list of edges written into `workdir`), on the digital node clk of mgs_ctrl_xspice.

    Edges: rising at 3.155 ns + k*6.25 ns, falling 3.125 ns later, where the analog pulse of the
    first cut (0 to vdd, 20 ps edges from 3.125 ns) crossed vdd/2 plus its input bridge's 20 ps.
    The analog core never sees clk, only the controller's outputs, so the conversion is the same;
    an analog clock made the solver stop at each of its edges, which cost 1.4 minutes per
    microsecond of the start-up hold, when no output of the controller moves (docs/notes.md).
    Returns the deck lines."""
    path = os.path.join(workdir, "clk_edges.txt")
    t = 3.155e-9
    lines = ["* clk edges (benches/lib/mgs.py clock_source): time state", "0.0 0s"]
    while t < t_end + TCLK:
        lines += [f"{t:.6e} 1s", f"{t + THALF:.6e} 0s"]
        t += TCLK
    with open(path, "w") as fh:
        fh.write("\n".join(lines) + "\n")
    return f"""aclk [clk] mgs_clk_src
.model mgs_clk_src d_source(input_file="{path}")"""


def fail(msg):
    sys.stderr.write(msg.rstrip() + "\n")
    sys.exit(1)


class Setup:
    """Models, cells and the working folder of one bench run."""

    def __init__(self, name):
        self.name = name
        self.workdir = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "bench", name)
        os.makedirs(self.workdir, exist_ok=True)
        if os.environ.get("SIGNOFF_HEADER"):
            self.header = os.environ["SIGNOFF_HEADER"]
            self.netlist = os.environ.get("SIGNOFF_NETLIST")
            if not self.netlist or not os.path.isfile(self.netlist):
                fail(f"{name}: SIGNOFF_NETLIST is not a file")
            self.corner = os.environ.get("SIGNOFF_CORNER", "?")
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
            self.params = {k: float(os.environ.get("SIGNOFF_" + k.upper(), d))
                           for k, d in (("vrefp", 1.3), ("vrefn", 0.5), ("vcm", 0.9))}
        else:
            corner = os.environ.get("CORNER", "tt")
            proc, vdd, temp = CORNERS.get(corner, (corner, 1.8, 27))
            self.vdd = float(os.environ.get("VDD") or vdd)
            self.temp = float(os.environ.get("TEMP") or temp)
            self.corner = corner
            self.params = {"vrefp": 1.3, "vrefn": 0.5, "vcm": 0.9}
            # the start-up file that SKY130 needs in ngspice (signoff writes its own for its runs)
            with open(os.path.join(self.workdir, ".spiceinit"), "w") as fh:
                fh.write(SPICEINIT)
            self.header = os.path.join(self.workdir, "header.spice")
            with open(self.header, "w") as fh:
                fh.write(make_header(proc, self.vdd, self.temp))
            self.netlist = os.path.join(self.workdir, "cells.spice")
            with open(self.netlist, "w") as fh:
                for cell in LEAVES:
                    path = os.path.join(ROOT, "spice", cell + ".spice")
                    if not os.path.isfile(path):
                        fail(f"{name}: no {path}")
                    fh.write(open(path).read() + "\n")

    def preamble(self, title, core=False, reltol="1e-4"):
        lines = [title, f".include {self.header}", f".include {self.netlist}"]
        if core:
            lines.append(f".include {os.path.join(ROOT, 'spice', 'mgs_core.spice')}")
        lines.append(f".option reltol={reltol}")
        return "\n".join(lines) + "\n"

    def run(self, deck, tag, timeout=3600):
        """Run one deck in the work folder; return its stdout. Fails on any ngspice error."""
        path = os.path.join(self.workdir, tag + ".sp")
        with open(path, "w") as fh:
            fh.write(deck)
        try:
            r = subprocess.run(["ngspice", "-b", path], cwd=self.workdir, capture_output=True,
                               text=True, timeout=timeout)
        except subprocess.TimeoutExpired:
            fail(f"{self.name}: ngspice {tag} ran past {timeout} s")
        out = r.stdout + r.stderr
        with open(os.path.join(self.workdir, tag + ".log"), "w") as fh:
            fh.write(out)
        bad = [ln for ln in out.splitlines()
               if re.search(r"(^|\s)(error|Error|ERROR)\b", ln) and "errors" not in ln.lower()
               or "failed" in ln.lower() and "meas" in ln.lower()
               or "timestep too small" in ln]
        if r.returncode != 0 or bad:
            fail(f"{self.name}: ngspice {tag} failed (exit {r.returncode}):\n" + "\n".join(bad[:10])
                 + f"\nsee {os.path.join(self.workdir, tag + '.log')}")
        return out


def values(out, key):
    """Rows of numbers printed as `KEY v1 v2 ...` by echo."""
    rows = []
    for ln in out.splitlines():
        if ln.startswith(key + " "):
            try:
                rows.append([float(x) for x in ln.split()[1:]])
            except ValueError:
                fail(f"unparsed line: {ln}")
    return rows


class Frames:
    """PWL control lines for a sequence of 100 ns frames (architecture section 3).

    Each frame is a dict: write (slot or None), clear (slots written with zero), clear_all (bool),
    sa, sb, sc (lists of slots), tc (0..15), and levels of the bench's own lines
    {name: (level_before_kick, level_after_kick)}: the first is set 1 ns after the previous
    frame's write has ended (chg opens at c15 rise), while the top plates are still held at vcm,
    the step happens at c1 fall (the first bit cycle's fall). A line that moved during a write
    would disturb it: the top reset holds the plates with a time constant of about 2 ns at
    ss_cold, and the amplifier reads the plates through Cin until chg opens. The trim code
    changes at the previous frame's c15 fall, while the amplifier is in reset and the top plates
    are still held. A reset period of one frame with
    every slot cleared comes first.
    """

    LINES = (["rst_top", "smp", "amp_rst", "amp_en", "clr", "cmp_clk"]
             + [f"chg{k}" for k in range(3)] + [f"sa{k}" for k in range(3)]
             + [f"sb{k}" for k in range(3)] + [f"sc{k}" for k in range(3)]
             + [f"tc{k}" for k in range(15)])

    def __init__(self, vdd, kick_lines=()):
        self.vdd = vdd
        self.kick_lines = list(kick_lines)
        self.frames = []

    def add(self, **kw):
        f = dict(write=None, clear=[], clear_all=False, sa=[], sb=[], sc=[], tc=8, kick={})
        f.update(kw)
        self.frames.append(f)
        return len(self.frames) - 1

    def start(self, m):
        """Time of frame m's c0 rise (frame -1 is the reset period)."""
        return (m + 1) * TFRAME + 1e-9

    def edge(self, m, cycle, fall=False):
        return self.start(m) + cycle * TCLK + (THALF if fall else 0.0)

    def pwl(self):
        ev = {name: [] for name in self.LINES + self.kick_lines}
        t_end = self.start(len(self.frames))

        def put(name, t, level):
            ev[name].append((t, level))

        # reset period: slots cleared, amplifier reset, top plates on vcm
        for k in range(3):
            put(f"chg{k}", 0.0, 1)
            put(f"chg{k}", self.edge(-1, 15), 0)
        put("clr", 0.0, 1)
        put("clr", self.edge(-1, 15, True), 0)
        put("rst_top", 0.0, 1)
        put("amp_rst", 0.0, 1)
        put("amp_en", 0.0, 0)
        put("smp", 0.0, 0)     # drivers on, no sampling: the benches hold the bottom plates
        put("cmp_clk", 0.0, 0)
        f0 = self.frames[0] if self.frames else {"tc": 8, "kick": {}}
        for i in range(15):
            put(f"tc{i}", 0.0, 1 if f0["tc"] > i else 0)
        for name in self.kick_lines:
            put(name, 0.0, f0["kick"].get(name, (0, 0))[0])
        for k in ("sa", "sb", "sc"):
            for s in range(3):
                put(f"{k}{s}", 0.0, 0)
        for m, f in enumerate(self.frames):
            put("rst_top", self.edge(m, 0), 0)
            if m > 0:
                for i in range(15):
                    put(f"tc{i}", self.edge(m - 1, 15, True), 1 if f["tc"] > i else 0)
            for k in ("sa", "sb", "sc"):
                for s in f[k]:
                    put(f"{k}{s}", self.edge(m, 0, True), 1)
                    put(f"{k}{s}", self.edge(m, 9), 0)
            for name in self.kick_lines:
                lo, hi = f["kick"].get(name, (None, None))
                if lo is None:
                    continue
                if m > 0:
                    put(name, self.edge(m - 1, 15) + 1e-9, lo)  # after the write, plates held
                put(name, self.edge(m, 1, True), hi)     # the kick, at c1 fall
            put("amp_en", self.edge(m, 9), 1)
            put("amp_rst", self.edge(m, 9, True), 0)
            put("rst_top", self.edge(m, 10), 1)
            clear = [0, 1, 2] if f["clear_all"] else list(f["clear"])
            if clear and f["write"] is not None:
                fail("a frame cannot write one slot and clear another: clr is one line")
            slots = clear + ([f["write"]] if f["write"] is not None else [])
            if clear:
                put("clr", self.edge(m, 9), 1)
                put("clr", self.edge(m, 15, True), 0)
            for s in slots:
                put(f"chg{s}", self.edge(m, 10), 1)
                put(f"chg{s}", self.edge(m, 15), 0)
            put("amp_rst", self.edge(m, 15, True), 1)
            put("amp_en", self.edge(m, 15, True), 0)
        lines = []
        for name, pts in ev.items():
            pts.sort(key=lambda p: p[0])
            seq = []
            level = None
            for t, lv in pts:
                v = lv * self.vdd
                if level is None:
                    seq.append((0.0, v))
                elif v != level:
                    seq.append((t, level))
                    seq.append((t + TEDGE, v))
                level = v
            seq.append((t_end + TFRAME, level))
            body = " ".join(f"{t:.9e} {v:.4g}" for t, v in seq)
            lines.append(f"V{name} {name} 0 pwl({body})")
        return "\n".join(lines) + "\n", t_end
