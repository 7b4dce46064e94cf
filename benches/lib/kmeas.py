"""k = G*Cef/Ctot measured on transistors: the in-band EF coefficient (architecture section 2).

One transient of mgs_cdac (drivers held, top plates real), mgs_comp (clock low: its input
capacitance is on the top plates), mgs_resamp and mgs_efcaps, driven by the controller's frame as
PWL lines (benches/lib/mgs.py). A measurement is a group of six frames, as the converter runs them:

  A  kick +d at c1 fall (residue R_A), the amplifier writes slot 0
  B  kick -d (R_B), writes slot 1
  C  share: slot 0's 2Cef straight (sa0) and slot 1's Cef crossed (sb1), no kick:
     the top plates step by  Delta_C = k*(2*R_A - R_B) + off;  slot 2 is cleared
  D, E, F  the same with the kicks' signs swapped, so that the offset cancels:
     k = (Delta_C - Delta_F) / ((2 R_A - R_B) - (2 R_D - R_E))

The calibration path (kind "cal") shares slot 0's Cef straight (sc0), slot 1's Cef crossed (sb1)
and slot 2's cleared Cef (sc2), so the top plates carry 3 Cef as in conversion [O-r3]:
Delta = k*(R_A - R_B) + off. The kick d is the LSB bit b0 (1 LSB: the residues of conversion,
review issue 4 case 3), or for kind "S" one half of the step array Cs moved from one reference
to the other (20 LSB, the step the search uses: issue 4 case 1).
Every voltage is read from the simulation: R = the top-plate difference just before the top
reset minus after it, Delta = the difference after the share settles minus before it; the
slot's voltage (for the in-place gain G) is read 2 ns after chg opens.
"""
from mgs import Frames, fail, values, TCLK, THALF  # noqa: F401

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


def deck(setup, fr, title):
    """The transient deck for frames `fr` (instances named as in mgs_core)."""
    p = setup.params
    pwl, t_end = fr.pwl()
    meas = []
    for m in range(len(fr.frames)):
        f = fr.frames[m]
        t = {"pre": fr.edge(m, 0, True) - 0.2e-9, "end": fr.edge(m, 9) - 0.2e-9,
             "amp": fr.edge(m, 10) - 0.1e-9, "rst": fr.edge(m, 15) - 0.1e-9}
        for key, tt in t.items():
            meas.append(f"meas tran f{m}_{key} find vd at={tt:.5e}")
        w = f["write"]
        if w is not None:
            meas.append(f"meas tran f{m}_slot find vs{w} at={fr.edge(m, 15) + 2e-9:.5e}")
            meas.append(f"echo ROW {m} $&f{m}_pre $&f{m}_end $&f{m}_amp $&f{m}_rst $&f{m}_slot")
        else:
            meas.append(f"echo ROW {m} $&f{m}_pre $&f{m}_end $&f{m}_amp $&f{m}_rst 0")
    body = f"""Vdd vdd 0 {setup.vdd}
Vrp vrefp 0 {p['vrefp']}
Vrn vrefn 0 {p['vrefn']}
Vcm vcm 0 {p['vcm']}
* CDAC: no sampling (vg = 0, smp held low by the frame), mid code on b7..b1, b0 and s1 kick
Vvg vg 0 0
Vhi hi 0 {setup.vdd}
XDAC vdd 0 vrefp vrefn vcm vcm vcm vg vg topp topn smp rst_top
+ hi 0 0 0 0 0 0 b0 s1p s1n 0 0 0 0 mgs_cdac
XCMP vdd 0 topp topn cmp_clk cmp_p cmp_n mgs_comp
XAMP vdd 0 vcm topp topn ampp ampn amp_rst amp_en
+ tc0 tc1 tc2 tc3 tc4 tc5 tc6 tc7 tc8 tc9 tc10 tc11 tc12 tc13 tc14 mgs_resamp
XEF vdd 0 vcm ampp ampn topp topn clr chg0 chg1 chg2 sa0 sa1 sa2 sb0 sb1 sb2 sc0 sc1 sc2 mgs_efcaps
Cl1 cmp_p 0 5f
Cl2 cmp_n 0 5f
{pwl}
.control
set num_threads=1
save v(topp) v(topn) v(xef.xs0.xup1.q) v(xef.xs0.xun1.q) v(xef.xs1.xup1.q) v(xef.xs1.xun1.q) v(xef.xs2.xup1.q) v(xef.xs2.xun1.q) i(vdd)
tran 0.1n {t_end:.5e} 0 1n
let vd = v(topp) - v(topn)
let vs0 = v(xef.xs0.xup1.q) - v(xef.xs0.xun1.q)
let vs1 = v(xef.xs1.xup1.q) - v(xef.xs1.xun1.q)
let vs2 = v(xef.xs2.xup1.q) - v(xef.xs2.xun1.q)
{chr(10).join(meas)}
.endc
.end
"""
    return setup.preamble(title) + body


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
