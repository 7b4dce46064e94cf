"""The in-band EF coefficient measured on transistors (architecture section 2).

One transient of one mgs_core (spice/mgs_core.spice) with held controls: the CDAC's drivers at mid
code (top plates real), the comparator's clock low (its input capacitance is on the top plates),
the residue amplifier and the slots driven by the controller's frame as PWL lines
(benches/lib/mgs.py). Every figure is read from the top plates' differential voltage at c9, just
before the share switches open: what the comparator decides on.

The loop. With e(n) the comparator's residue of conversion n, the slots feed back
ka 2 e(n-1) (2Cef of the previous conversion's slot, straight) and -kb e(n-2) (Cef of the one
before, crossed), so NTF(z) = 1 - 2 ka z^-1 + kb z^-2. In band the residues of successive
conversions are alike, and the coefficient that sets the NTF's zero at DC is k = 2 ka - kb, the
conversion's in-band EF coefficient, the k that the trim must bring to 1. Everything the
conversion does enters it: the share switches' channel charge (j, below), what the amplifier
keeps of its previous output, and the previous conversion's amplifier reset seen on the top
plates at the sampling instant through a top reset that is slow at ss_cold (+1.4% of k there,
the model bench's pre_pct).

A group (add_group) runs the conversion's order twice, once with residues of +d and once with
-d, so that every fixed offset cancels:
  Z, A, B  three write frames with the same kick d at c1 fall, into slots 2, 1 and 0; each shares
           its own slot's three units onto the top plates from c0 fall to c9 rise, so that the
           plates carry three Cef units as in conversion (and their share switches' charge) and
           the units start the write at the plates' level, as in conversion, where a unit last
           held the top plates' residue;
  C        B's 2Cef straight (sa0) and A's Cef crossed (sb1), no kick; every slot cleared at
           c10..c15, so the next writes start from cleared slots.
  k = (e_C+ - e_C-) / ((2 e_B+ - e_A+) - (2 e_B- - e_A-))
Z gives A a previous conversion of the same sign, as in band. The kick d is the LSB bit b0 (1 LSB:
the residues of conversion, second plan review, case 3), or for kind "S" one half of the step
array Cs moved from one reference to the other (20 LSB, the search's step: case 1).

The calibration path (add_cal) as the search reads it (architecture section 5): X written with
+d, Z with -d, then X's Cef straight (sc0), Z's Cef crossed (sb1) and a cleared Cef (sc2); the
sign-swapped half after it. It reads (ka_c + kb)/2 with residues of opposite sign, ka_c the one
unit's straight coefficient.

The two paths on their own (add_paths): the group with A's kick left out (the straight path
alone: ka = de_C / 2 de_B) and with B's left out (the crossed path alone: kb = -de_C / de_A).

The share switches' charge j (add_jump, jump_of): in conversion three Cef units sit on the top
plates until posedge c9, and their transmission gates, opening there, leave a channel charge that
follows the top plates' voltage, so the residue that the amplifier reads at c10 is (1 + j) times
the one the comparator decided on. The groups above carry it as the conversion does; jump_of
reads it alone: two frames that share a cleared slot's three units while one half of Cs steps by
+S and -S, the step between c9 (before the share opens) and c10, per volt of residue at c9.
"""
from mgs import Frames, fail, values, TCLK, THALF  # noqa: F401

KICKS = {
    "lsb": ({"b0": (0, 1)}, {"b0": (1, 0)}),
    "S": ({"s1p": (0, 1), "s1n": (1, 0)}, {"s1p": (1, 0), "s1n": (0, 1)}),
}


def write_frame(fr, code, slot, kick=None):
    """A write frame as in conversion: the slot's three (cleared) units on the top plates from c0
    fall to c9 rise, the kick (if any) at c1 fall, the amplifier writes the slot at c10..c15."""
    return fr.add(write=slot, sa=[slot], sc=[slot], tc=code, kick=kick or {})


def share_frame(fr, code, **switches):
    """A share frame: the given units on the top plates from c0 fall to c9 rise, no kick, every
    slot cleared at c10..c15."""
    return fr.add(tc=code, clear=[0, 1, 2], **switches)


def _half(fr, code, kz, ka, kb):
    return [write_frame(fr, code, 2, kz), write_frame(fr, code, 1, ka),
            write_frame(fr, code, 0, kb), share_frame(fr, code, sa=[0], sb=[1])]


def add_group(fr, code, kind="lsb"):
    """Eight frames measuring the in-band k at trim code `code`; returns the frame indices."""
    p, m = KICKS[kind]
    return _half(fr, code, p, p, p) + _half(fr, code, m, m, m)


def add_cal(fr, code):
    """Six frames measuring the calibration path as the search reads it."""
    p, m = KICKS["lsb"]
    idx = []
    for x, z in ((p, m), (m, p)):
        idx += [write_frame(fr, code, 0, x), write_frame(fr, code, 1, z),
                share_frame(fr, code, sc=[0, 2], sb=[1])]
    return idx


def add_paths(fr, code):
    """Sixteen frames measuring the straight and the crossed path on their own. Put them after a
    frame that clears every slot (add_group and add_cal end with one)."""
    p, m = KICKS["lsb"]
    return (_half(fr, code, p, {}, p) + _half(fr, code, m, {}, m)
            + _half(fr, code, p, p, {}) + _half(fr, code, m, m, {}))


def add_jump(fr, code=8):
    """Two frames for j (above): slot 2's three units shared from c0 fall to c9 rise, a +S then
    a -S step of half 1 of Cs at c1 fall, slot 2 cleared in each frame's chg window (no slot is
    written). Put them after the groups: they leave half 1 of Cs at vrefn."""
    p, m = KICKS["S"]
    share = dict(sa=[2], sc=[2], clear=[2])
    return [fr.add(tc=code, kick=p, **share), fr.add(tc=code, kick=m, **share)]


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


def _e(rows, i):
    return rows[i][1]                  # the top plates at c9, before the share opens


def _ratio(num, den, what):
    if abs(den) < 1e-6:
        fail(f"{what}: the residues are zero: the kick did not reach the top plates")
    return num / den


def k_of(rows, idx):
    """(in-band k, the amplifier's gain in place) of one group."""
    Zp, Ap, Bp, Cp, Zm, Am, Bm, Cm = idx
    e = lambda i: _e(rows, i)
    k = _ratio(e(Cp) - e(Cm), (2 * e(Bp) - e(Ap)) - (2 * e(Bm) - e(Am)), "k")
    # the slot's voltage per residue the amplifier read (top plates before the top reset less
    # after it), with its offset cancelled between the two halves
    R = lambda i: rows[i][2] - rows[i][3]
    g = sum((rows[a][4] - rows[b][4]) / (R(a) - R(b)) for a, b in ((Zp, Zm), (Ap, Am), (Bp, Bm))) / 3
    return k, g


def kcal_of(rows, idx):
    """The calibration path's (ka_c + kb)/2 from add_cal's frames."""
    X, Z, B, X2, Z2, B2 = idx
    e = lambda i: _e(rows, i)
    return _ratio(e(B) - e(B2), (e(X) - e(Z)) - (e(X2) - e(Z2)), "k (calibration path)")


def paths_of(rows, idx):
    """(ka, kb) from add_paths's frames."""
    e = lambda i: _e(rows, i)
    s_p, s_m, c_p, c_m = idx[0:4], idx[4:8], idx[8:12], idx[12:16]
    ka = _ratio(e(s_p[3]) - e(s_m[3]), 2 * (e(s_p[2]) - e(s_m[2])), "ka")
    kb = -_ratio(e(c_p[3]) - e(c_m[3]), e(c_p[1]) - e(c_m[1]), "kb")
    return ka, kb


def deck(setup, fr, title):
    """The transient deck for frames `fr`: one instance of mgs_core with its control lines held
    or driven by the frame's PWL lines (no controller, no sampling: smp stays low, vinp = vinn =
    vcm, the CDAC's drivers hold mid code on b7..b1, b0 and s1p/s1n are the kick lines).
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


def frame_rows(out, n):
    rows = {int(r[0]): r[1:] for r in values(out, "ROW")}
    if len(rows) != n:
        fail(f"expected {n} frame rows, read {len(rows)}")
    return rows
