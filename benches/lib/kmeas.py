"""k = G*Cef/Ctot measured on transistors: the in-band EF coefficient (architecture section 2).

One transient of one mgs_core (spice/mgs_core.spice) with held controls: the CDAC's drivers at mid
code (top plates real), the comparator's clock low (its input capacitance is on the top plates),
the residue amplifier and the slots driven by the controller's frame as PWL lines
(benches/lib/mgs.py). A measurement is a group of six frames, as the converter runs them:

  A  kick +d at c1 fall (residue R_A), the amplifier writes slot 0
  B  kick -d (R_B), writes slot 1
  C  share: slot 0's 2Cef straight (sa0) and slot 1's Cef crossed (sb1), no kick:
     the top plates step by  Delta_C = k*(2*R_A - R_B) + off;  slot 2 is cleared
  D, E, F  the same with the kicks' signs swapped, so that the offset cancels:
     k = (Delta_C - Delta_F) / ((2 R_A - R_B) - (2 R_D - R_E))

The calibration path (kind "cal") shares slot 0's Cef straight (sc0), slot 1's Cef crossed (sb1)
and slot 2's cleared Cef (sc2), so the top plates carry 3 Cef as in conversion [O-r3]:
Delta = k*(R_A - R_B) + off. The kick d is the LSB bit b0 (1 LSB: the residues of conversion,
second plan review, case 3), or for kind "S" one half of the step array Cs moved from one reference
to the other (20 LSB, the step the search uses: second plan review, case 1).
Every voltage is read from the simulation: R = the top-plate difference just before the top
reset minus after it, Delta = the difference after the share settles minus before it; the
slot's voltage (for the in-place gain G) is read 2 ns after chg opens.

The share switches' charge (the conversion's k): in conversion three Cef units sit on the top
plates until posedge c9, and their transmission gates, opening there, leave on the top plates a
channel charge that follows the top plates' voltage, so the residue that the amplifier reads at
c10 is (1 + j) times the one the comparator decided on at c9 (plus a fixed offset). The write
frames above share nothing, so k_of gives k = G Cef/Ctot without it; the conversion's k, the one
in NTF(z) = 1 - k (2 z^-1 - z^-2) and the one the search trims, is k (1 + j). add_jump adds two
frames that share a cleared slot's three units while one half of Cs steps by +S and -S (the
search's swing, for a large step to read), and jump_of returns j from them: the step between c9
(before the share opens) and c10, per volt of residue at c9. j is 1.9% at tt on the drawn
amplifier (docs/notes.md, "the search read the gain 2% high").
"""
from mgs import Frames, fail, values, TCLK, THALF  # noqa: F401

# the known charge of an injection frame: 2 uA for 2 ns = 4 fC, a step of about 5 mV on a top
# plate (about 2 LSB there) and 28 mV on one Cef unit, small enough to keep every device at its
# operating point
I_INJ = 2e-6
T_INJ = 2e-9
Q_INJ = I_INJ * T_INJ

KICKS = {
    "lsb": [{"b0": (0, 1)}, {"b0": (1, 0)}, {"b0": (1, 0)}, {"b0": (0, 1)}],
    "cal": [{"b0": (0, 1)}, {"b0": (1, 0)}, {"b0": (1, 0)}, {"b0": (0, 1)}],
    "S": [{"s1p": (0, 1), "s1n": (1, 0)}, {"s1p": (1, 0), "s1n": (0, 1)},
          {"s1p": (1, 0), "s1n": (0, 1)}, {"s1p": (0, 1), "s1n": (1, 0)}],
}


def add_group(fr, code, kind):
    """Six frames measuring k at trim code `code`; returns the frame indices."""
    k = KICKS[kind]
    share = dict(sa=[0], sb=[1], clear=[2]) if kind != "cal" else dict(sc=[0, 2], sb=[1], clear=[2])
    idx = [fr.add(write=0, tc=code, kick=k[0]), fr.add(write=1, tc=code, kick=k[1]),
           fr.add(tc=code, **share),
           fr.add(write=0, tc=code, kick=k[2]), fr.add(write=1, tc=code, kick=k[3]),
           fr.add(tc=code, **share)]
    return idx


def add_jump(fr, code=8):
    """Two frames for j (above): slot 2's three units shared from c0 fall to c9 rise, a +S then
    a -S step of half 1 of Cs at c1 fall, slot 2 cleared in each frame's chg window (no slot is
    written). Put them after the groups: they leave half 1 of Cs at vrefn."""
    share = dict(sa=[2], sc=[2], clear=[2])
    return [fr.add(tc=code, kick=KICKS["S"][0], **share), fr.add(tc=code, kick=KICKS["S"][1], **share)]


def jump_of(rows, idx):
    """j from the two frames of add_jump: the top plates' step from c9 to c10, per volt of their
    residue at c9 (differences of the +S and -S frames, so the fixed part cancels)."""
    p, m = (rows[i] for i in idx)
    v9 = lambda r: r[1] - r[3]         # residue at c9 rise (before the share opens)
    jump = lambda r: r[2] - r[1]       # its step up to c10
    den = v9(p) - v9(m)
    if abs(den) < 1e-3:
        fail("j: the +S and -S frames left no residue: the step did not reach the top plates")
    return (jump(p) - jump(m)) / den


def deck(setup, fr, title, inject=()):
    """The transient deck for frames `fr`: one instance of mgs_core with its control lines held
    or driven by the frame's PWL lines (no controller, no sampling: smp stays low, vinp = vinn =
    vcm, the CDAC's drivers hold mid code on b7..b1, b0 and s1p/s1n are the kick lines).

    inject: frames in which a known charge Q_INJ is put on the top plates (+Q on topp, -Q on
    topn) and on one Cef unit of slot 2 (xs2.xup1), by ideal current pulses of I_INJ for T_INJ
    starting at c3 rise; the frame's row then also carries the top plates' and the unit's steps
    (read at c2 rise and c6 rise), from which the capacitances in that state follow:
    C_top = 2 Q / step of (topp - topn), C_q = Q / step of the unit's node.
    """
    p = setup.params
    pwl, t_end = fr.pwl()
    meas = []
    for m in range(len(fr.frames)):
        f = fr.frames[m]
        t = {"pre": fr.edge(m, 0, True) - 0.2e-9, "end": fr.edge(m, 9) - 0.2e-9,
             "amp": fr.edge(m, 10) - 0.1e-9, "rst": fr.edge(m, 15) - 0.1e-9}
        for key, tt in t.items():
            meas.append(f"meas tran f{m}_{key} find vd at={tt:.9e}")
        w = f["write"]
        if w is not None:
            meas.append(f"meas tran f{m}_slot find vs{w} at={fr.edge(m, 15) + 2e-9:.9e}")
            meas.append(f"echo ROW {m} $&f{m}_pre $&f{m}_end $&f{m}_amp $&f{m}_rst $&f{m}_slot")
        else:
            meas.append(f"echo ROW {m} $&f{m}_pre $&f{m}_end $&f{m}_amp $&f{m}_rst 0")
    src = []
    for i, m in enumerate(inject):
        ta, tb = fr.edge(m, 2), fr.edge(m, 6)
        t1 = fr.edge(m, 3)
        pulse = f"pulse(0 {I_INJ:.4g} {t1:.9e} 20p 20p {T_INJ - 20e-12:.9e} 1)"
        src += [f"Iinjp{i} 0 xcore.topp {pulse}", f"Iinjn{i} xcore.topn 0 {pulse}",
                f"Iinjq{i} 0 xcore.xef.xs2.xup1.q {pulse}"]
        meas += [f"meas tran j{m}_d0 find vd at={ta:.9e}", f"meas tran j{m}_d1 find vd at={tb:.9e}",
                 f"meas tran j{m}_q0 find v(xcore.xef.xs2.xup1.q) at={ta:.9e}",
                 f"meas tran j{m}_q1 find v(xcore.xef.xs2.xup1.q) at={tb:.9e}",
                 f"echo INJ {m} $&j{m}_d0 $&j{m}_d1 $&j{m}_q0 $&j{m}_q1"]
    body = f"""Vdd vdd 0 {setup.vdd}
Vrp vrefp 0 {p['vrefp']}
Vrn vrefn 0 {p['vrefn']}
Vcm vcm 0 {p['vcm']}
Vhi hi 0 {setup.vdd}
XCORE vdd 0 vrefp vrefn vcm vcm vcm smp rst_top cmp_clk
+ hi 0 0 0 0 0 0 b0 s1p s1n 0 0 0 0
+ clr chg0 chg1 chg2 sa0 sa1 sa2 sb0 sb1 sb2 sc0 sc1 sc2 amp_rst amp_en
+ tc0 tc1 tc2 tc3 tc4 tc5 tc6 tc7 tc8 tc9 tc10 tc11 tc12 tc13 tc14 cmp_p cmp_n mgs_core
Cl1 cmp_p 0 5f
Cl2 cmp_n 0 5f
{chr(10).join(src)}
{pwl}
.control
set num_threads=1
save v(xcore.topp) v(xcore.topn) v(xcore.xef.xs0.xup1.q) v(xcore.xef.xs0.xun1.q) v(xcore.xef.xs1.xup1.q) v(xcore.xef.xs1.xun1.q) v(xcore.xef.xs2.xup1.q) v(xcore.xef.xs2.xun1.q) i(vdd)
tran 0.1n {t_end:.9e} 0 1n
let vd = v(xcore.topp) - v(xcore.topn)
let vs0 = v(xcore.xef.xs0.xup1.q) - v(xcore.xef.xs0.xun1.q)
let vs1 = v(xcore.xef.xs1.xup1.q) - v(xcore.xef.xs1.xun1.q)
let vs2 = v(xcore.xef.xs2.xup1.q) - v(xcore.xef.xs2.xun1.q)
{chr(10).join(meas)}
.endc
.end
"""
    # KLU: a direct solver for the large transient (the same solution, faster; kit notes).
    # reltol 3e-4: calib at tt gave every k within 2e-4 of the run at 1e-4 (the steps within
    # 0.01% of the target) in 0.69x of the time (docs/notes.md, wall times)
    return setup.preamble(title, core=True, reltol="3e-4") + ".options klu\n" + body


def injected(out, inject):
    """(C_top, C_q) in farads from each injection frame's steps."""
    rows = {int(r[0]): r[1:] for r in values(out, "INJ")}
    if set(rows) != set(inject):
        fail(f"injection frames {sorted(inject)}, read {sorted(rows)}")
    res = []
    for m in inject:
        d0, d1, q0, q1 = rows[m]
        if abs(d1 - d0) < 1e-6 or abs(q1 - q0) < 1e-6:
            fail(f"the charge injected in frame {m} did not move the nodes")
        res.append((2 * Q_INJ / (d1 - d0), Q_INJ / (q1 - q0)))
    return res


def frame_rows(out, n):
    rows = {int(r[0]): r[1:] for r in values(out, "ROW")}
    if len(rows) != n:
        fail(f"expected {n} frame rows, read {len(rows)}")
    return rows


def k_of(rows, idx, kind):
    """k of one six-frame group from the frame rows."""
    A, B, C, D, E, F = (rows[i] for i in idx)
    R = lambda r: r[2] - r[3]          # residue the amplifier reads
    dlt = lambda r: r[1] - r[0]        # the share's step
    if kind == "cal":
        den = (R(A) - R(B)) - (R(D) - R(E))
    else:
        den = (2 * R(A) - R(B)) - (2 * R(D) - R(E))
    if abs(den) < 1e-6:
        fail("k: the residues of a group are zero: the kick did not reach the top plates")
    k = (dlt(C) - dlt(F)) / den
    gains = [r[4] / R(r) for r in (A, B, D, E)]
    return k, sum(gains) / len(gains), abs(R(A))


# ---- the two EF paths on their own -------------------------------------------------------------
# The conversion's order with residues of one sign: Z, A, B write slots 2, 1, 0 with the same kick,
# each sharing its own (cleared) slot's three units from c0 fall to c9 rise (three Cef units on the
# top plates, as in conversion); C shares B's 2Cef straight and A's Cef crossed and clears every
# slot. With A's kick left out the share reads the straight path alone (ka = de_C / 2 de_B), with
# B's left out the crossed path alone (kb = -de_C / de_A), e the top plates at c9 and de the
# difference between the +d and -d halves. NTF(z) = 1 - 2 ka z^-1 + kb z^-2: the in-band
# coefficient is 2 ka - kb.
def _write(fr, code, slot, kick):
    return fr.add(write=slot, sa=[slot], sc=[slot], tc=code, kick=kick)


def _half(fr, code, kz, ka, kb):
    return [_write(fr, code, 2, kz), _write(fr, code, 1, ka), _write(fr, code, 0, kb),
            fr.add(tc=code, clear=[0, 1, 2], sa=[0], sb=[1])]


def add_paths(fr, code):
    """Seventeen frames measuring the straight and the crossed path on their own: a frame that
    clears every slot (the groups above leave slots 0 and 1 written), then four halves."""
    p, m = {"b0": (0, 1)}, {"b0": (1, 0)}
    fr.add(tc=code, clear=[0, 1, 2])
    return (_half(fr, code, p, {}, p) + _half(fr, code, m, {}, m)
            + _half(fr, code, p, p, {}) + _half(fr, code, m, m, {}))


def paths_of(rows, idx):
    """(ka, kb) from add_paths's frames."""
    e = lambda i: rows[i][1]
    s_p, s_m, c_p, c_m = idx[0:4], idx[4:8], idx[8:12], idx[12:16]
    den_a, den_b = 2 * (e(s_p[2]) - e(s_m[2])), e(c_p[1]) - e(c_m[1])
    if abs(den_a) < 1e-6 or abs(den_b) < 1e-6:
        fail("paths: the residues are zero: the kick did not reach the top plates")
    return (e(s_p[3]) - e(s_m[3])) / den_a, -(e(c_p[3]) - e(c_m[3])) / den_b
