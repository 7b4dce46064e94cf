#!/usr/bin/env python3
"""model bench: the converter's equations (model/mgs_model.py) with parameters from short
transistor simulations at this corner and mismatch sample (architecture sections 2, 5, 6, 7).

Every simulation goes through the run's header and netlist (benches/lib/mgs.py Setup: inside
signoff $SIGNOFF_HEADER and $SIGNOFF_NETLIST, so the sample's mismatch and the drawn blocks'
extractions apply; from make, a header for CORNER/VDD/TEMP and the leaf files):
  cdac    one mgs_cdac, drivers on (smp = 0), top plates held at vcm by 0 V sources, 1 V AC on
          vrefp at 1 MHz; the b lines set code by code: the current into each top plate is
          j*w*(the capacitance whose bottom plate sits on vrefp), so each bit's and each dummy's
          capacitance comes from the change against all-zero, P side and N side [L-3].
  resamp  mgs_resamp writing slot 0 of mgs_efcaps (the resamp_noise deck's circuit: amplifying
          state, noiseless 1e8 DC paths on the floating nodes, AC at 1 MHz, no KLU): the
          closed-loop gain in place G_ac at each of the 16 trim codes, the common-mode gain Gcm
          [O-1], the capacitance of the amplifier's input node xp with its outputs held (Cin +
          Cx + Cf, for the reset noise [B-5]) and the top plate's coupling to it (the current
          into xp held, per volt on the plate: Cin with its wiring to the plate), and the .noise
          at code 8 integrated from 100 kHz to 100 GHz and divided by G_ac (the resamp_noise
          figure). A DC feedback path (1e9 from each output to its input node) keeps a
          mismatched amplifier out of the rails at DC.
  rtop    mgs_core with the top reset closed: the top-reset switch's on-resistance (AC).
  write   mgs_resamp writing a slot of mgs_efcaps through the converter's frame (transient),
          its inputs held at a residue of +-1 LSB at the top plates (LSB Cdac/Ctot) and stepped
          to vcm through the top reset's on-resistance at c10 rise, as the top reset does: after
          a warm-up pair of writes, a +r and a -r write at codes 0, 8 and 15. G_w is the slot's
          voltage per residue 2 ns after chg opens, the charge the slot shares (the k benches
          read the slot at the same instant). It differs from G_ac by the settling left at chg
          opening and by the write switch's channel charge, which follows the slot's voltage as
          the switch opens (+1..+5% over the corners). rho = G_w/G_ac at the three codes,
          linear between them, scales G_ac at every code: G(code) = G_ac(code) rho(code).
  share   mgs_core held in the share state (rst_top open, smp low, drivers at mid code, slot 0's
          2Cef straight, slot 1's Cef crossed, the amplifier in reset, the comparator's clock
          low), its top plates driven differentially by sources at vcm (so the operating point is
          the conversion's, review F-4): Ctot = the differential charge per volt; then a lone
          AC source on an unshared Cef unit's node: Cq (the unit with its switch junctions,
          what holds the written charge); then the comparator's input capacitance (clock low).
  jump    mgs_core with held controls (benches/lib/kmeas.py): a +1 LSB and a -1 LSB write of a
          slot, each followed by a frame that writes nothing: p_pre = the top plates' level at
          the next sampling instant per volt of the amplifier's output; then two frames
          (add_jump) that share a cleared slot's three units while half of Cs steps by +S, then
          -S: j = the top plates' step when the share opens at c9, per volt of residue (the share
          switches' channel charge, which the conversion's residue carries into the amplifier).
  bootsw  two mgs_bootsw, each driving a sampling nfet of the MSB's size onto 128 Cu, with the
          other eight bits' sampling gates as their load, a -1 dBFS sine at fs/16 and 16 frames
          of tracking: the differential held value at each sampling instant (rst_top opening)
          against the input there, fitted as y = c + g (x + a2 x^2 + a3 x^3).
  comp    the comp_offset deck (benches/comp_offset.sp) as it is: this sample's offset.
The comparator's noise is not simulated (a transient noise run does not fit the budget): the
worst of the corners' .noise estimates in docs/notes.md (comparator first cut: 158..283 uV),
283 uV at the top plates, at every corner. Its share of the budget is shaped and small.

Then the in-band k(code) = G(code) Cq/Ctot (1 + j) + the previous reset's term (k_table; efcoef
judges its k at code 8 against the transistors' in the ef_agree row), mgs_model.search (the vote
logic) for the trimmed code, and mgs_model.convert with a -1 dBFS coherent tone (N = 4096,
bin 61: 148.9 kHz, so that HD2 and HD3 fall in the band), seeded from $SIGNOFF_SEED.

Prints (name = number): sndr_db, sfdr_db, the budget in uV (bud_*), k_trim, trim_code,
trim_err_pct (100 (k_trim - 1)), cal_err, best_code (the smallest |k - 1| of the model's k per
code), code_error (|trim_code - best_code|), cm_root, k_model (k at code 8), g8 (G at code 8),
g8_ac (G_ac at code 8), write_pct (100 (rho(8) - 1)), pre_pct (the previous reset's share of
k at code 8, %), p_pre, gcm_ratio, vn_amp_uv, ctot_ff, cq_ff,
cdac_ff, ccmp_ff, cxp_ff, a2, a3, cmp_offset_mv, jump_pct, dnl_max_lsb (the DAC's worst step
from the simulated weights).
Any failed simulation or unread figure exits non-zero with a message; no figure is printed then.
"""
import math
import os
import random
import re
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches", "lib"))
sys.path.insert(0, HERE)
from mgs import Frames, Setup, fail, values  # noqa: E402
from kmeas import (KICKS, add_jump, deck as k_deck, frame_rows, jump_of,  # noqa: E402
                   share_frame, write_frame)
import mgs_model as M  # noqa: E402

F_AC = 1e6
CODE_MID = 8
CMP_SIGMA = 283e-6      # comparator noise at the top plates (docs/notes.md, comparator first cut)
N_FFT = 4096
TONE_BIN = 61
DBFS = -1.0
TRIM_UNITS = 15


def controls(names, on, vdd):
    return "\n".join(f"V{n} {n} 0 {vdd if n in on else 0}" for n in names)


# ---- 1. the CDAC's capacitances -------------------------------------------------------------
CDAC_LINES = [f"b{i}" for i in range(7, -1, -1)] + ["f1", "f2"]


def cdac_deck(s):
    p = s.params
    runs = [("zero", [])] + [(f"b{i}", [f"b{i}"]) for i in range(8)] + [("dum", ["f1", "f2"])]
    body = []
    for tag, on in runs:
        for n in CDAC_LINES:
            body.append(f"alter v{n} dc = {s.vdd if n in on else 0}")
        body.append(f"ac lin 1 {F_AC} {F_AC}")
        body.append("let ip = imag(i(vtp))")
        body.append("let in = imag(i(vtn))")
        body.append(f"echo CROW {tag} $&ip $&in")
    return s.preamble("model: CDAC bit capacitances") + f"""Vdd vdd 0 {s.vdd}
Vrp vrefp 0 dc {p['vrefp']} ac 1
Vrn vrefn 0 {p['vrefn']}
Vcm vcm 0 {p['vcm']}
Vtp topp vcm 0
Vtn topn vcm 0
{controls(CDAC_LINES + ['smp', 'rst', 'g0'], [], s.vdd)}
XDAC vdd 0 vrefp vrefn vcm vcm vcm g0 g0 topp topn smp rst
+ b7 b6 b5 b4 b3 b2 b1 b0 g0 g0 g0 g0 f1 f2 mgs_cdac
.control
set num_threads=1
{chr(10).join(body)}
.endc
.end
"""


def cdac_weights(out):
    rows = {}
    for ln in out.splitlines():
        if ln.startswith("CROW "):
            t = ln.split()
            try:
                rows[t[1]] = (float(t[2]), float(t[3]))
            except (ValueError, IndexError):
                fail(f"model: unread CDAC line: {ln}")
    need = ["zero", "dum"] + [f"b{i}" for i in range(8)]
    if any(k not in rows for k in need):
        fail(f"model: CDAC run printed {sorted(rows)}, not {need}")
    w = 2 * math.pi * F_AC
    # the source's current is j*w*C*1V into the plate's node: its size is the capacitance
    ip0, in0 = rows["zero"]
    wp = [abs(rows[f"b{i}"][0] - ip0) / w for i in range(8)]
    wn = [abs(in0 - rows[f"b{i}"][1]) / w for i in range(8)]
    # f1 = 1: P dummy to vrefp; f2 = 1: N dummy from vrefp to vcm
    wp.append(abs(rows["dum"][0] - ip0) / w)
    wn.append(abs(in0 - rows["dum"][1]) / w)
    for i, (a, b) in enumerate(zip(wp, wn)):
        if not (a > 0.5e-15 and b > 0.5e-15):
            fail(f"model: CDAC weight {i} reads {a:.3g} / {b:.3g} F")
    return wp, wn


# ---- 2. the residue amplifier in place ------------------------------------------------------
def resamp_deck(s):
    p = s.params
    tcs = [f"tc{i}" for i in range(TRIM_UNITS)]
    body = []
    for code in range(16):
        for i in range(TRIM_UNITS):
            body.append(f"alter vtc{i} dc = {s.vdd if code > i else 0}")
        body.append(f"ac lin 1 {F_AC} {F_AC}")
        body.append("let gd = mag(v(outp) - v(outn))")
        body.append(f"echo GROW {code} $&gd")
    return s.preamble("model: the residue amplifier's gains and noise in place") + f"""Vdd vdd 0 {s.vdd}
Vcm vcm 0 {p['vcm']}
Vamp amp 0 {s.vdd}
Vrst rst 0 0
Vhi hi 0 {s.vdd}
Vin ind 0 dc 0 ac 1
Vic icm vcm dc 0 ac 0
Etp topp icm ind 0 0.5
Etn topn icm ind 0 -0.5
{controls(tcs, [], s.vdd)}
xr vdd 0 vcm topp topn outp outn rst amp {' '.join(tcs)} mgs_resamp
* the slot load: mgs_efcaps, slot 0 written (chg0 high), everything else open
xef vdd 0 vcm outp outn topp topn 0 hi 0 0 0 0 0 0 0 0 0 0 0 mgs_efcaps
* DC paths, noiseless (as resamp_noise), and a DC feedback path from each output to its input
* node: with mismatch the amplifier's offset would otherwise drive it open-loop into a rail at
* DC (Cf is open there). Rf/Rin = 10 ~ Cin/Cf; each R is in quadrature with its C, so at 1 MHz
* (w R C >= 170) they move |G| by under 1e-4.
Exr xre 0 xr.vr 0 1
Rxp xr.xp xre 1e8 noisy=0
Rxn xr.xn xre 1e8 noisy=0
Rfp outp xr.xp 1e9 noisy=0
Rfn outn xr.xn 1e9 noisy=0
Bcm cma 0 v={{v(xr.vbn) + 0.5*((v(outp)+v(outn))/2 - v(vcm))}}
Rcm xr.cmc cma 1e8 noisy=0
{chr(10).join(f'Rq{k}{sd}{u} xef.xs{k}.xu{sd}{u}.q vcm 1e8 noisy=0' for k in (1, 2) for sd in 'pn' for u in (1, 2, 3))}
* the xp node's capacitance with the outputs held: 1 F to ground through a switchable resistor
* (1e15 ohm: open; 1 mohm: the outputs are AC ground); open at DC either way
Cop outp hop 1
Con outn hon 1
Rop hop 0 1e15 noisy=0
Ron hon 0 1e15 noisy=0
Ixp 0 xr.xp dc 0 ac 0
Cxhp xr.xp hxp 1
Cxhn xr.xn hxn 1
Rxhp hxp 0 1e15 noisy=0
Rxhn hxn 0 1e15 noisy=0
.control
set num_threads=1
option gmin=1e-15
op
{chr(10).join(body)}
* common mode at code 8
{chr(10).join(f'alter vtc{i} dc = {s.vdd if CODE_MID > i else 0}' for i in range(TRIM_UNITS))}
alter @vin[acmag] = 0
alter @vic[acmag] = 1
ac lin 1 {F_AC} {F_AC}
let gc = mag((v(outp) + v(outn))/2)
echo GCROW $&gc
* the xp node, outputs held
alter @vic[acmag] = 0
alter rop = 1e-3
alter ron = 1e-3
alter @ixp[acmag] = 1
ac lin 1 {F_AC} {F_AC}
let cx = imag(1/v(xr.xp))/(2*pi*{F_AC})
echo CXROW $&cx
* the top plates' coupling to it (Cin with the trim units at code 8 and the wiring to the
* plate): both input nodes held too (1 F through 1 ohm), the current into xp's hold per volt of
* the top plates' differential drive
alter @ixp[acmag] = 0
alter @vin[acmag] = 1
alter rxhp = 1
alter rxhn = 1
ac lin 1 {F_AC} {F_AC}
let ci = imag(v(hxp))/(2*pi*{F_AC}*0.5)
echo CIROW $&ci
alter rxhp = 1e15
alter rxhn = 1e15
alter rop = 1e15
alter ron = 1e15
noise v(outp,outn) Vin dec 20 100k 100G
* the analysis leaves its integrated plot (onoise_total) current
let vn = onoise_total
echo "NROW $&vn"
.endc
.end
"""


# ---- 3. Ctot, Cq and the comparator's input in the share state ------------------------------
def share_deck(s):
    p = s.params
    vdd = s.vdd
    # mgs_core's ports after the references and inputs (spice/mgs_core.spice)
    ctl = (["smp", "rst_top", "cmp_clk"] + [f"b{i}" for i in range(7, -1, -1)]
           + ["s1p", "s1n", "s2p", "s2n", "f1", "f2", "clr", "chg0", "chg1", "chg2",
              "sa0", "sa1", "sa2", "sb0", "sb1", "sb2", "sc0", "sc1", "sc2", "amp_rst", "amp_en"]
           + [f"tc{i}" for i in range(TRIM_UNITS)])
    on = {"b7", "sa0", "sb1", "amp_rst"} | {f"tc{i}" for i in range(CODE_MID)}
    # the nodes that no switch holds in this state: the unshared Cef units
    shared = {("0", "p", 1), ("0", "p", 2), ("0", "n", 1), ("0", "n", 2), ("1", "p", 3), ("1", "n", 3)}
    free = [(k, sd, u) for k in "012" for sd in "pn" for u in (1, 2, 3) if (k, sd, u) not in shared]
    rq = "\n".join(f"Rq{k}{sd}{u} xc.xef.xs{k}.xu{sd}{u}.q vcm 1e8 noisy=0" for k, sd, u in free)
    return s.preamble("model: Ctot and Cq in the share state", core=True) + f"""Vdd vdd 0 {vdd}
Vrp vrefp 0 {p['vrefp']}
Vrn vrefn 0 {p['vrefn']}
Vcm vcm 0 {p['vcm']}
{chr(10).join(f'V{n} {n} 0 {vdd if n in on else 0}' for n in ctl)}
XC vdd 0 vrefp vrefn vcm vcm vcm {' '.join(ctl)} cmp_p cmp_n mgs_core
* the top plates held at vcm by sources (the conversion's operating point), driven differentially
Vtp xc.topp vcm dc 0 ac 0.5
Vtn xc.topn vcm dc 0 ac 0.5 180
{rq}
* an unshared Cef unit's node (slot 2, P, unit 1): its own AC source, in quadrature
Vq xc.xef.xs2.xup1.q vcm dc 0 ac 1 90
Clp cmp_p 0 10f
Cln cmp_n 0 10f
* the comparator alone, clock low, for its input capacitance
XK vdd 0 kp kn 0 kop kon mgs_comp
Vkp kp vcm dc 0 ac 1
Vkn kn vcm dc 0
.control
set num_threads=1
option gmin=1e-15
* one operating point, one AC solve: the top plates' sources at phase 0 and 180 deg, the Cef
* node's at 90 deg. In a capacitive network each source's current is in quadrature with its
* own drive, so the top plates' charge is the imaginary part of their current and the Cef
* node's the real part of its own; what one couples into the other lands in the part not read
* (to the order of the switches' w R C, 0.4%, times a coupling of a few fF).
ac lin 1 {F_AC} {F_AC}
let ct = imag(i(vtp) - i(vtn))/(2*pi*{F_AC})
let cq = real(i(vq))/(2*pi*{F_AC})
let ck = imag(i(vkp))/(2*pi*{F_AC})
echo TROW $&ct
echo QROW $&cq $&ck
.endc
.end
"""


# ---- 4. the sampling switch's distortion -----------------------------------------------------
N_SW = 16              # samples (one per frame), a whole period of the sine
T_FR = 100e-9


def bootsw_deck(s):
    p = s.params
    amp = M.VFS / 2 * 10 ** (DBFS / 20) / 2          # per side
    fin = 1 / (N_SW * T_FR)
    # tracking: ck high from c10 rise to c0 fall (40.625 ns); the sample is taken at c0 rise
    # (rst_top opens), 3.125 ns before ck falls. Frame 0 charges the boost capacitors.
    t_on = 10 * 6.25e-9
    width = 6 * 6.25e-9 + 3.125e-9
    t_end = (N_SW + 1) * T_FR + t_on + width + 5e-9
    samp = [(m + 1) * T_FR + t_on + width - 3.125e-9 for m in range(N_SW)]
    # echo prints six digits: the held value is printed as its error against the input, in uV
    xs = [2 * amp * math.sin(2 * math.pi * fin * (t - T_FR)) for t in samp]
    meas = "\n".join(f"meas tran yp{m} find v(bp) at={t:.6e}\nmeas tran yn{m} find v(bn) at={t:.6e}\n"
                      f"let e{m} = 1e6*(yp{m} - yn{m} - ({x:.12e}))\necho SROW {m} {x:.12e} $&e{m}"
                      for m, (t, x) in enumerate(zip(samp, xs)))
    return s.preamble("model: the bootstrapped switch's distortion", reltol="1e-5") + f"""Vdd vdd 0 {s.vdd}
Vcm vcm 0 {p['vcm']}
Vck ck 0 pulse(0 {s.vdd} {t_on:.6e} 50p 50p {width:.6e} {T_FR:.6e})
Vip inp 0 sin({p['vcm']} {amp} {fin:.6e} {T_FR:.6e})
Vin inn 0 sin({p['vcm']} {-amp} {fin:.6e} {T_FR:.6e})
XBp vdd 0 ck inp vgp mgs_bootsw
XBn vdd 0 ck inn vgn mgs_bootsw
* the MSB's sampling nfet (mgs_cdac: ws = 4 um) onto its 128 Cu, whose top plate is on vcm
XSp bp vgp inp 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSn bn vgn inn 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCp vcm bp sky130_fd_pr__cap_mim_m3_1 W=1 L=1 m=128 mult=128
XCn vcm bn sky130_fd_pr__cap_mim_m3_1 W=1 L=1 m=128 mult=128
* the other eight sampling gates on vg (2 + 1 + 0.5 + 5 x 0.42 um), channels on vin
XLp inp vgp inp 0 sky130_fd_pr__nfet_01v8 W=5.6 L=0.15 ad=1.62 as=1.62 pd=11.8 ps=11.8
XLn inn vgn inn 0 sky130_fd_pr__nfet_01v8 W=5.6 L=0.15 ad=1.62 as=1.62 pd=11.8 ps=11.8
.option abstol=1e-14 vntol=1e-8
.control
set num_threads=1
tran 0.1n {t_end:.6e} 0 0.5n
{meas}
.endc
.end
""", samp, amp, fin


def lstsq(xs, ys, deg):
    """Least squares polynomial fit (normal equations, Gaussian elimination). Coefficients c0.."""
    n = deg + 1
    a = [[sum(x ** (i + j) for x in xs) for j in range(n)] + [sum(y * x ** i for x, y in zip(xs, ys))]
         for i in range(n)]
    for c in range(n):
        piv = max(range(c, n), key=lambda r: abs(a[r][c]))
        a[c], a[piv] = a[piv], a[c]
        if a[c][c] == 0:
            fail("model: singular fit")
        for r in range(n):
            if r != c:
                f = a[r][c] / a[c][c]
                a[r] = [u - f * v for u, v in zip(a[r], a[c])]
    return [a[i][n] / a[i][i] for i in range(n)]


def bootsw_fit(out, samp, amp, fin):
    rows = values(out, "SROW")
    if len(rows) != N_SW:
        fail(f"model: the switch run printed {len(rows)} samples of {N_SW}")
    xs, ys = [], []
    for m, x, e_uv in rows:
        xs.append(x)
        ys.append(x + 1e-6 * e_uv)
    c0, g, b2, b3 = lstsq(xs, ys, 3)
    if not 0.9 < g < 1.1:
        fail(f"model: the switch's held gain reads {g:.4g}")
    return b2 / g, b3 / g, g


# ---- 5. the comparator's offset ----------------------------------------------------------------
def comp_offset_deck(s):
    text = open(os.path.join(ROOT, "benches", "comp_offset.sp")).read()
    body = text.split("\n", 1)[1]
    return s.preamble("model: comparator offset (benches/comp_offset.sp)") + \
        f".param vdd={s.vdd} vcm={s.params['vcm']}\n" + body


# ---- 6. the amplifier's gain as a transient write reads it --------------------------------------
W_CODES = (0, 8, 15)       # codes of the write deck; rho is linear between them


def rtop_deck(s):
    """The top-reset switch's on-resistance at its operating point: mgs_core with the top reset
    closed (rst_top high, the plates at vcm), 1 A at 1 kHz into topp, where every capacitor on the
    plate is over 50 Mohm."""
    p = s.params
    return s.preamble("model: the top reset's on-resistance", core=True) + f"""Vdd vdd 0 {s.vdd}
Vrp vrefp 0 {p['vrefp']}
Vrn vrefn 0 {p['vrefn']}
Vcm vcm 0 {p['vcm']}
Vhi hi 0 {s.vdd}
XCORE vdd 0 vrefp vrefn vcm vcm vcm 0 hi 0
+ hi 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 hi 0
+ hi hi hi hi hi hi hi hi 0 0 0 0 0 0 0 cmp_p cmp_n mgs_core
Iap 0 xcore.topp dc 0 ac 1
.control
set num_threads=1
ac lin 1 1k 1k
let rt = mag(v(xcore.topp))
echo RROW $&rt
.endc
.end
"""


def write_deck(s, r, r_top):
    """mgs_resamp writing slot 0 of mgs_efcaps, one frame after another (benches/lib/mgs.py
    Frames): a warm-up pair at code 8 (the frames after the reset period are not yet at the
    amplifier's periodic state: 1% low at ss), then +r and -r at each code of W_CODES. Both
    signs go into the same slot, so that the slot's own fixed offset (its switches' charge
    with mismatch) cancels in the difference, and each frame first shares the slot's three
    units onto topp2/topn2, held at vcm, from c0 fall to c9 rise: the slot starts its write
    near vcm, as in conversion, where its units last held the top plates' residue. The inputs
    carry the residue from 2 ns after the previous frame's amplifier reset (c15 fall) to c10
    rise, then step to vcm through r_top. Returns (deck, [(code, frame+, frame-)])."""
    vcm = s.params["vcm"]
    fr = Frames(s.vdd)
    plan = [(CODE_MID, False)] + [(c, True) for c in W_CODES]
    pairs = []
    for code, read in plan:
        a = write_frame(fr, code, 0)      # +r (even frames)
        b = write_frame(fr, code, 0)      # -r (odd frames)
        if read:
            pairs.append((code, a, b))
    fr_lines, t_end = fr.pwl()
    pts = {1: [f"0 {vcm}"], -1: [f"0 {vcm}"]}
    for m in range(len(fr.frames)):
        sign = 1 if m % 2 == 0 else -1
        t_on, t_off = fr.edge(m - 1, 15, True) + 2e-9, fr.edge(m, 10)
        for side in (1, -1):
            v = vcm + side * sign * r / 2
            pts[side] += [f"{t_on:.9e} {vcm}", f"{t_on + 5e-11:.9e} {v}",
                          f"{t_off:.9e} {v}", f"{t_off + 5e-11:.9e} {vcm}"]
    meas = []
    for m in range(len(fr.frames)):
        meas.append(f"meas tran w{m} find vs0 at={fr.edge(m, 15) + 2e-9:.9e}")
        meas.append(f"echo WROW {m} $&w{m}")
    deck = s.preamble("model: the amplifier's gain as a transient write reads it",
                      reltol="3e-4") + f""".options klu
Vdd vdd 0 {s.vdd}
Vcm vcm 0 {vcm}
Vtp tps 0 pwl({' '.join(pts[1])})
Vtn tns 0 pwl({' '.join(pts[-1])})
Rtp tps topp {r_top:.5g}
Rtn tns topn {r_top:.5g}
XAMP vdd 0 vcm topp topn ampp ampn amp_rst amp_en
+ {' '.join(f'tc{i}' for i in range(TRIM_UNITS))} mgs_resamp
XEF vdd 0 vcm ampp ampn topp2 topn2 clr chg0 chg1 chg2 sa0 sa1 sa2 sb0 sb1 sb2 sc0 sc1 sc2 mgs_efcaps
Vt2p topp2 0 {vcm}
Vt2n topn2 0 {vcm}
{fr_lines}
.control
set num_threads=1
save v(xef.xs0.xup1.q) v(xef.xs0.xun1.q)
tran 0.1n {t_end:.9e} 0 0.5n
let vs0 = v(xef.xs0.xup1.q) - v(xef.xs0.xun1.q)
{chr(10).join(meas)}
.endc
.end
"""
    return deck, pairs


def write_gains(out, pairs, r):
    """{code: G_w} from the write deck's rows."""
    rows = {int(v[0]): v[1] for v in values(out, "WROW")}
    gw = {}
    for code, a, b in pairs:
        if a not in rows or b not in rows:
            fail(f"model: the write run printed frames {sorted(rows)}, not {a} and {b}")
        gw[code] = (rows[a] - rows[b]) / (2 * r)
        if not 1 < gw[code] < 100:
            fail(f"model: the write gain at code {code} reads {gw[code]:.4g}")
    return gw


def rho_of(code, rho):
    """rho at `code`, linear between the codes of W_CODES."""
    lo = max(c for c in W_CODES if c <= code)
    hi = min(c for c in W_CODES if c >= code)
    if lo == hi:
        return rho[lo]
    return rho[lo] + (rho[hi] - rho[lo]) * (code - lo) / (hi - lo)


# ---- netlist counts ------------------------------------------------------------------------------
def resamp_units(netlist):
    """Cin's fixed units (xp-topp) and Cf's (xp-outp) in mgs_resamp, as the netlist has them."""
    text = open(netlist).read().lower()
    m = re.search(r"^\.subckt\s+mgs_resamp\s(.*?)^\.ends", text, re.S | re.M)
    if not m:
        fail("model: no mgs_resamp in the netlist")
    cin = cf = 0
    for ln in m.group(1).splitlines():
        if "cap_mim_m3_1" not in ln:
            continue
        t = ln.split()
        mm = re.search(r"\bm=(\d+)", ln)
        if not re.search(r"\bw=1\b", ln) or not re.search(r"\bl=1\b", ln):
            continue
        nets = {t[1], t[2]}
        if nets == {"xp", "topp"}:
            cin += int(mm.group(1)) if mm else 1
        elif nets == {"xp", "outp"}:
            cf += int(mm.group(1)) if mm else 1
    if not cin or not cf:
        fail(f"model: mgs_resamp's Cin/Cf units not found (cin {cin}, cf {cf})")
    return cin, cf


def unit_cap(s):
    out = s.run(s.preamble("model: one unit") + f"""XC a 0 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 m=1
Ia 0 a dc 0 ac 1
Rd a 0 1e12
.control
set num_threads=1
ac lin 1 {F_AC} {F_AC}
let cu = 1 / (2*pi*{F_AC}*mag(v(a)))
echo UROW $&cu
.endc
.end
""", "unit")
    r = values(out, "UROW")
    if len(r) != 1:
        fail("model: the unit run printed no result")
    return r[0][0]


def one(out, key, n):
    r = values(out, key)
    if len(r) != 1 or len(r[0]) != n or any(math.isnan(v) or math.isinf(v) for v in r[0]):
        fail(f"model: {key} not read ({r})")
    return r[0]


def k_table(s, times=None):
    """The model's in-band EF coefficient per trim code and the block figures it is made of,
    from the simulations above at this corner and sample:

        k(code) = k_path(code) + k_pre(code)
        k_path  = G(code) * Cq / Ctot * (1 + j)              each path's share
        k_pre   = G(code) * p_pre * (1 - 3 Cq/Ctot) * (1 + j)  the previous reset, on r(n-1)

    with G(code) = G_ac(code) rho(code), the AC gain in place scaled to what a transient write
    leaves on the slot (write_deck), and p_pre the top plates' level at the sampling instant per
    volt of the previous conversion's amplifier output (its reset at c15 fall reaches the top
    plates through Cin and Cf while the top reset holds them, slowly at ss_cold); that level is
    on the plate's node outside the three shared units, weight 1 - 3 Cq/Ctot after the share. So
    the loop feeds back (2 k_path + k_pre) r(n-1) - k_path r(n-2), and k is its in-band sum.
    The model bench uses it for its loop and its search; the efcoef bench judges its k at code 8
    against the transistors' (the ef_agree row). `times` (a dict) collects each run's seconds."""
    times = {} if times is None else times
    t = time.time()
    wp, wn = cdac_weights(s.run(cdac_deck(s), "cdac"))
    times["cdac"] = time.time() - t

    t = time.time()
    out = s.run(resamp_deck(s), "resamp")
    g = {int(r[0]): r[1] for r in values(out, "GROW")}
    if sorted(g) != list(range(16)) or any(not (1 < v < 100) for v in g.values()):
        fail(f"model: closed-loop gains not read: {g}")
    gcm = one(out, "GCROW", 1)[0]
    cxp = abs(one(out, "CXROW", 1)[0])
    cin_top = abs(one(out, "CIROW", 1)[0])
    if not 0.3 < cin_top / cxp < 1:
        fail(f"model: the top plates' coupling to the input node reads {cin_top:.4g} F")
    onoise = one(out, "NROW", 1)[0]
    times["resamp"] = time.time() - t

    t = time.time()
    out = s.run(share_deck(s), "share")
    ctot = abs(one(out, "TROW", 1)[0])
    cq, ccmp = (abs(v) for v in one(out, "QROW", 2))
    if not (300e-15 < ctot < 5e-12 and 50e-15 < cq < 1e-12):
        fail(f"model: Ctot reads {ctot:.4g} F, Cq {cq:.4g} F")
    times["share"] = time.time() - t

    t = time.time()
    fr = Frames(s.vdd, kick_lines=["b0", "s1p", "s1n"])
    # the previous reset's term: a +1 LSB and a -1 LSB write of slot 0 (its units on the top
    # plates until c9, as in conversion), each followed by a frame that only clears the slots
    pre_idx = []
    for kick in KICKS["lsb"]:
        pre_idx.append(write_frame(fr, CODE_MID, 0, kick))
        pre_idx.append(share_frame(fr, CODE_MID))
    jmp = add_jump(fr, CODE_MID)
    rows = frame_rows(s.run(k_deck(s, fr, "model: the share switches' charge, the previous reset"),
                            "jump"), len(fr.frames))
    jump = jump_of(rows, jmp)
    if not -0.1 < jump < 0.1:
        fail(f"model: the share switches' charge reads j = {jump:.4g}")
    wp_, np_, wm_, nm_ = pre_idx
    dv = rows[wp_][4] - rows[wm_][4]
    if abs(dv) < 1e-3:
        fail("model: the writes of the previous-reset frames left no voltage on the slot")
    p_pre = (rows[np_][0] - rows[nm_][0]) / dv
    times["jump"] = time.time() - t

    t = time.time()
    r = values(s.run(rtop_deck(s), "rtop"), "RROW")
    if len(r) != 1 or not 1 < r[0][0] < 1e5:
        fail(f"model: the top-reset run read {r}")
    r_top = r[0][0]
    c_dac = (sum(wp) + sum(wn)) / 2
    r_lsb = M.LSB * c_dac / ctot           # one LSB at the top plates
    deck, pairs = write_deck(s, r_lsb, r_top)
    gw = write_gains(s.run(deck, "write"), pairs, r_lsb)
    rho = {c: gw[c] / g[c] for c in W_CODES}
    times["write"] = time.time() - t

    g_w = {c: g[c] * rho_of(c, rho) for c in range(16)}
    k_path = [g_w[c] * cq / ctot * (1 + jump) for c in range(16)]
    kp_codes = [g_w[c] * p_pre * (1 - 3 * cq / ctot) * (1 + jump) for c in range(16)]
    k_codes = [a + b for a, b in zip(k_path, kp_codes)]
    return {"k_codes": k_codes, "k_path": k_path, "kp_codes": kp_codes, "p_pre": p_pre,
            "g": g_w, "g_ac": g, "rho": rho, "r_top": r_top,
            "wp": wp, "wn": wn, "gcm": gcm, "cxp": cxp, "cin_top": cin_top, "onoise": onoise,
            "ctot": ctot, "cq": cq, "ccmp": ccmp, "jump": jump}


def main():
    t_all = time.time()
    s = Setup("model")
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    times = {}
    kt = k_table(s, times)
    k_codes, kp_codes, g, wp, wn = kt["k_codes"], kt["kp_codes"], kt["g"], kt["wp"], kt["wn"]
    gcm, cxp, cin_top, onoise = kt["gcm"], kt["cxp"], kt["cin_top"], kt["onoise"]
    ctot, cq, ccmp, jump = kt["ctot"], kt["cq"], kt["ccmp"], kt["jump"]

    t = time.time()
    deck, samp, amp, fin = bootsw_deck(s)
    a2, a3, g_sw = bootsw_fit(s.run(deck, "bootsw"), samp, amp, fin)
    times["bootsw"] = time.time() - t

    t = time.time()
    out = s.run(comp_offset_deck(s), "comp_offset")
    mv = re.findall(r"^vos_mv = (\S+)", out, re.M)
    if len(mv) != 1:
        fail("model: the comparator's offset was not printed")
    vos = float(mv[0]) * 1e-3
    times["comp"] = time.time() - t

    cu = unit_cap(s)
    cin_u, cf_u = resamp_units(s.netlist)
    # the reset noise's capacitances [B-5]: Cin as the top plates see it (units and wiring), Cf
    # as counted, Cx the rest of the input node
    c_in = cin_top
    c_f = cf_u * cu
    c_x = cxp - c_in - c_f
    cin_units_ff = (cin_u + CODE_MID) * cu * 1e15
    c_dac = (sum(wp) + sum(wn)) / 2
    for name, v, lo, hi in (("Ccmp", ccmp, 1e-15, 1e-12), ("Cxp", cxp, c_in + c_f, 2e-12)):
        if not lo < v < hi:
            fail(f"model: {name} reads {v:.4g} F, outside {lo:.3g}..{hi:.3g}")
    # the top plate's node while it is sampled: everything but the three shared Cef nodes
    c_samp = ctot - 3 * cq

    g8, g8_ac = g[CODE_MID], kt["g_ac"][CODE_MID]
    # the amplifier's noise and common-mode gain referred to its input by its AC gain in place
    p = M.Params(k_codes, wp, wn, c_dac, ctot, c_in, c_x, c_f, cq, onoise / g8_ac, CMP_SIGMA, vos,
                 gcm / g8_ac, s.temp, a2=a2, a3=a3, c_samp=c_samp, kp_codes=kp_codes)
    rng = random.Random(seed)
    code, conv, cal_err = M.search(p, rng)
    k, kp = k_codes[code], kp_codes[code]
    best = min(range(16), key=lambda c: abs(k_codes[c] - 1))
    x = M.tone(N_FFT, TONE_BIN, DBFS)
    y = [p.dac(c, ideal=True) for c in M.convert(x, p, k, rng, kp=kp)]
    sndr, sfdr = M.sndr_sfdr(y, TONE_BIN)
    bud = M.budget(p, k, kp)
    levels = [p.dac(c) for c in range(256)]
    dnl = max(abs((levels[c + 1] - levels[c]) / M.LSB - 1) for c in range(255))

    fig = {"sndr_db": sndr, "sfdr_db": sfdr}
    fig.update({f"bud_{n}_uv": v * 1e6 for n, v in bud.items()})
    fig.update({
        "k_trim": k, "trim_code": code, "trim_err_pct": 100 * (k - 1), "cal_err": int(cal_err),
        "best_code": best, "code_error": abs(code - best),
        "search_conversions": conv, "cm_root": M.cm_root(p.gcm_ratio * (k - kp)),
        "k_model": k_codes[CODE_MID], "k_lo": k_codes[0], "k_hi": k_codes[15], "g8": g8,
        "g8_ac": g8_ac, "write_pct": 100 * (kt["rho"][CODE_MID] - 1),
        "pre_pct": 100 * kp_codes[CODE_MID] / k_codes[CODE_MID], "p_pre": kt["p_pre"],
        "gcm_ratio": p.gcm_ratio, "vn_amp_uv": p.vn_amp * 1e6, "ctot_ff": ctot * 1e15,
        "cq_ff": cq * 1e15, "cdac_ff": c_dac * 1e15, "ccmp_ff": ccmp * 1e15,
        "cin_ff": c_in * 1e15, "cin_units_ff": cin_units_ff, "cx_ff": c_x * 1e15, "a2": a2, "a3": a3, "hd3_dbc": 20 * math.log10(
            max(abs(a3) * (M.VFS / 2 * 10 ** (DBFS / 20)) ** 2 / 4, 1e-12)),
        "cmp_offset_mv": vos * 1e3, "dnl_max_lsb": dnl, "jump_pct": 100 * jump,
    })
    for name, v in fig.items():
        if isinstance(v, float) and (math.isnan(v) or math.isinf(v)):
            fail(f"model: {name} is {v}")
    for name, v in fig.items():
        print(f"{name} = {v:.6g}" if isinstance(v, float) else f"{name} = {v}")
    sys.stderr.write("model: " + ", ".join(f"{n} {v:.1f} s" for n, v in times.items())
                     + f"; all {time.time() - t_all:.1f} s at {s.corner} (seed {seed})\n")
    return p, k, y, {"corner": s.corner, "seed": seed, "sndr": sndr, "sfdr": sfdr, "code": code}


if __name__ == "__main__":
    main()
