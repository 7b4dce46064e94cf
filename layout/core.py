#!/usr/bin/env python3
"""Drawn layout of the converter's analog core on sky130A, by hand in gdstk.

    python3 layout/core.py OUTDIR        writes OUTDIR/<cell>.gds for every cell in CELLS

A few drawing functions (a MOS finger row with its contacts, a tap ring, a MIM unit, vias, labels)
and one floorplan function per block. Wires are drawn by hand in each floorplan. Units are um on
the 5 nm grid. The GDS is built, never committed; signoff judges it (signoff/mgs_comp.toml,
signoff/mgs_resamp.toml). mgs_resamp reads the sizes of its decoupling, kick-compensation, reset
and inverter devices from spice/mgs_resamp.spice, so a change there moves the drawing; the rest
(the unit arrays) is drawn to the schematic's units and checked by LVS.
"""
import math
import pathlib
import sys

import gdstk

# sky130A GDS layers (layer, datatype)
NWELL, DIFF, TAP, POLY, LICON, NPC = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (95, 20)
NSDM, PSDM, LVTN = (93, 44), (94, 20), (125, 44)
LI, MCON, M1, VIA1, M2, VIA2, M3, VIA3, M4, CAPM = (
    (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20), (89, 44))
LABEL = {LI: (67, 5), M1: (68, 5), M2: (69, 5), M3: (70, 5), M4: (71, 5)}

GRID = 0.005
L = 0.15            # gate length of every device here
SD = 0.29           # source/drain strip: licon 0.17 + 0.06 to the gate on each side (ad = 0.29 W)
PITCH = SD + L      # gate pitch in a finger row
TAPW = 0.29         # tap ring width: licon 0.17 with 0.06 on each side


def snap(v):
    return round(v / GRID) * GRID


class Pen:
    """Draws into a cell; s = -1 mirrors about x = 0, so one function draws both halves of a block.
    (ox, oy) moves the drawing and t = -1 flips it upside down: a point (x, y) lands at
    (s (x + ox), t y + oy)."""

    def __init__(self, cell, s=1, ox=0.0, oy=0.0, t=1):
        self.cell, self.s, self.ox, self.oy, self.t = cell, s, snap(ox), snap(oy), t

    def at(self, dx, dy):
        """The same pen moved by (dx, dy) in its own coordinates."""
        return Pen(self.cell, self.s, self.ox + dx, self.oy + self.t * dy, self.t)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((self.s * (x0 + self.ox), self.s * (x1 + self.ox)))
        y0, y1 = sorted((self.t * y0 + self.oy, self.t * y1 + self.oy))
        self.cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        """A cut centred on (x, y): the centre is snapped first, so every cut keeps its size."""
        x, y, h = snap(x), snap(y), size / 2
        self.rect(layer, x - h, y - h, x + h, y + h)

    def label(self, layer, x, y, text):
        self.cell.add(gdstk.Label(text, (snap(self.s * (x + self.ox)), snap(self.t * y + self.oy)),
                                  layer=LABEL[layer][0], texttype=LABEL[layer][1]))


def centres(lo, hi, size, pitch):
    """Centres of as many cuts of size at pitch as fit between lo and hi, the group centred."""
    n = max(1, int((hi - lo - size) / pitch + 1e-9) + 1)
    mid = snap((lo + hi) / 2)  # on the grid, so that every centre is (half pitches are too)
    return [mid + (i - (n - 1) / 2) * pitch for i in range(n)]


# ---- vias --------------------------------------------------------------------------------------

def via1(pen, x, y):
    """m1-m2 via with landing pads 0.26 x 0.35 (0.055 enclosure, 0.085 on the long sides; m1 area)."""
    pen.square(VIA1, x, y, 0.15)
    pen.rect(M1, x - 0.13, y - 0.175, x + 0.13, y + 0.175)
    pen.rect(M2, x - 0.13, y - 0.175, x + 0.13, y + 0.175)


def via2(pen, x, y):
    """m2-m3 via: m2 0.04 / 0.085 enclosure, m3 0.065 (m3 pads are drawn by the caller, area 0.24)."""
    pen.square(VIA2, x, y, 0.2)
    pen.rect(M2, x - 0.14, y - 0.185, x + 0.14, y + 0.185)


def via3(pen, x, y):
    """m3-m4 via: m3 0.06 / 0.09 and m4 0.065 enclosure are drawn by the caller's plates."""
    pen.square(VIA3, x, y, 0.2)


def mcon_strip(pen, x, y0, y1):
    """mcons at 0.36 pitch on li between y0 and y1, under an m1 strip 0.26 wide (a via1 lands on it)."""
    ys = centres(y0, y1, 0.17, 0.36)
    for y in ys:
        pen.square(MCON, x, y, 0.17)
    pen.rect(M1, x - 0.13, ys[0] - 0.145, x + 0.13, ys[-1] + 0.145)
    return ys[0] - 0.145, ys[-1] + 0.145


# ---- devices -----------------------------------------------------------------------------------

def mos(pen, x0, y0, w, nf, lvt=False, metal=None, bars=()):
    """nf gates of width w on one diffusion whose lower-left corner is (x0, y0).

    Every source/drain strip k = 0..nf gets a licon column and li; those in metal (default: all)
    also an mcon column and an m1 strip. bars: (first gate, last gate, side "b"/"t", licon x
    positions, m1 pad x positions): a poly strip 0.17 um off the diffusion that joins those gates
    and carries their contacts, under npc. The implant is the caller's (one box per ring).
    Returns the strip centres, the gate centres, the m1 strips' extent and the pad rows' y."""
    pen.rect(DIFF, x0, y0, x0 + SD + nf * PITCH, y0 + w)
    if lvt:
        pen.rect(LVTN, x0 - 0.18, y0 - 0.18, x0 + SD + nf * PITCH + 0.18, y0 + w + 0.18)
    sd = [x0 + SD / 2 + k * PITCH for k in range(nf + 1)]
    gates = [x0 + SD + k * PITCH + L / 2 for k in range(nf)]
    pad_y = {"b": y0 - 0.335, "t": y0 + w + 0.335}
    reach = {k: (y0 - 0.13, y0 + w + 0.13) for k in range(nf)}
    m1y = None
    for k, x in enumerate(sd):
        ys = centres(y0 + 0.06, y0 + w - 0.06, 0.17, 0.34)
        for y in ys:
            pen.square(LICON, x, y, 0.17)
        pen.rect(LI, x - 0.085, ys[0] - 0.165, x + 0.085, ys[-1] + 0.165)
        if metal is None or k in metal:  # mcons inside the li, m1 0.04 off the diffusion's ends
            m1y = mcon_strip(pen, x, max(y0 + 0.1, ys[0] - 0.165), min(y0 + w - 0.1, ys[-1] + 0.165))
    for first, last, side, xs, pads in bars:
        yb = pad_y[side]
        lo = min(gates[first] - L / 2, min(xs) - 0.135)
        hi = max(gates[last] + L / 2, max(xs) + 0.135)
        pen.rect(POLY, lo, yb - 0.165, hi, yb + 0.165)
        for k in range(first, last + 1):
            reach[k] = (min(reach[k][0], yb), max(reach[k][1], yb))
        for x in xs:
            pen.square(LICON, x, yb, 0.17)
        pen.rect(LI, min(xs) - 0.165, yb - 0.115, max(xs) + 0.165, yb + 0.115)
        pen.rect(NPC, min(xs) - 0.185, yb - 0.185, max(xs) + 0.185, yb + 0.185)
        for x in pads:
            pen.square(MCON, x, yb, 0.17)
            pen.rect(M1, x - 0.145, yb - 0.175, x + 0.145, yb + 0.175)
    for k, x in enumerate(gates):
        pen.rect(POLY, x - L / 2, reach[k][0], x + L / 2, reach[k][1])
    return sd, gates, m1y, pad_y


def ring(pen, x0, y0, x1, y1, kind, metal="lrbt", cuts=()):
    """Tap ring whose outer edge is the box: p+ in the substrate or n+ in an nwell that fills the box
    (kind "p"/"n"). Licons and li all round; m1 and mcons on the sides in metal, so that wires may
    cross the others on m1. cuts: y centres of tap strips across the ring (latch-up distance).
    Returns the centre lines (x left, x right, y bottom, y top)."""
    t = TAPW
    c = {"l": x0 + t / 2, "r": x1 - t / 2, "b": y0 + t / 2, "t": y1 - t / 2}
    sides = {"b": (x0, y0, x1, y0 + t), "t": (x0, y1 - t, x1, y1), "l": (x0, y0, x0 + t, y1), "r": (x1 - t, y0, x1, y1)}
    for side, (a, b, cc, d) in sides.items():
        pen.rect(TAP, a, b, cc, d)
        pen.rect(PSDM if kind == "p" else NSDM, a - 0.125, b - 0.125, cc + 0.125, d + 0.125)
        along = side in "bt"
        lo, hi = ((x0 + 0.12, x1 - 0.12) if along else (y0 + t + 0.2, y1 - t - 0.2))
        for v in centres(lo, hi, 0.17, 0.34):
            pen.square(LICON, *((v, c[side]) if along else (c[side], v)), 0.17)
        if along:
            pen.rect(LI, x0 + 0.06, c[side] - 0.085, x1 - 0.06, c[side] + 0.085)
        else:
            pen.rect(LI, c[side] - 0.085, y0 + 0.06, c[side] + 0.085, y1 - 0.06)
        if side in metal:
            mlo, mhi = (x0 + 0.12, x1 - 0.12) if along else (y0 + t + 0.2, y1 - t - 0.2)
            for v in centres(mlo, mhi, 0.17, 0.36):
                pen.square(MCON, *((v, c[side]) if along else (c[side], v)), 0.17)
            if along:
                pen.rect(M1, x0 + 0.015, c[side] - 0.13, x1 - 0.015, c[side] + 0.13)
            else:
                pen.rect(M1, c[side] - 0.13, y0 + 0.015, c[side] + 0.13, y1 - 0.015)
    edges = [y0 + t] + [v for yc in sorted(cuts) for v in (yc - t / 2, yc + t / 2)] + [y1 - t]
    for yc in cuts:
        pen.rect(TAP, x0 + t, yc - t / 2, x1 - t, yc + t / 2)
        pen.rect(PSDM if kind == "p" else NSDM, x0 + t, yc - t / 2 - 0.125, x1 - t, yc + t / 2 + 0.125)
        for v in centres(x0 + t + 0.2, x1 - t - 0.2, 0.17, 0.34):
            pen.square(LICON, v, yc, 0.17)
        pen.rect(LI, x0 + 0.06, yc - 0.085, x1 - 0.06, yc + 0.085)
        for v in centres(x0 + t + 0.2, x1 - t - 0.2, 0.17, 0.36):
            pen.square(MCON, v, yc, 0.17)
        pen.rect(M1, x0 + 0.015, yc - 0.13, x1 - 0.015, yc + 0.13)
    for lo, hi in zip(edges[0::2], edges[1::2]):
        pen.rect(NSDM if kind == "p" else PSDM, x0 + t + 0.125, lo + 0.125, x1 - t - 0.125, hi - 0.125)
    if kind == "n":
        pen.rect(NWELL, x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)
    return c


def mim(pen, x0, y0, w, l):
    """cap_mim_m3_1 of w x l: capm, its m4 top plate and via3s 0.2 inside the capm edge.
    The m3 bottom plate (0.14 round the capm at least) is the caller's, so that units can share it."""
    pen.rect(CAPM, x0, y0, x0 + w, y0 + l)
    pen.rect(M4, x0, y0, x0 + w, y0 + l)
    for x in centres(x0 + 0.2, x0 + w - 0.2, 0.2, 0.4):
        for y in centres(y0 + 0.2, y0 + l - 0.2, 0.2, 0.4):
            via3(pen, x, y)


def close_gaps(cell, layer, gap):
    """Merge the shapes of a layer, filling gaps under gap (npc, whose spacing rule is 0.27 um)."""
    shapes = [p for p in cell.polygons if (p.layer, p.datatype) == layer]
    for p in shapes:
        cell.remove(p)
    grown = gdstk.offset(shapes, gap / 2, join="miter", layer=layer[0], datatype=layer[1])
    cell.add(*gdstk.offset(grown, -gap / 2, join="miter", layer=layer[0], datatype=layer[1]))


# ---- mgs_comp: StrongARM comparator ------------------------------------------------------------

def mgs_comp(lib):
    """Floorplan, bottom to top, symmetric about x = 0 (xp, qn, outp on the left):
    tail XM0; input pair XM1/XM2 (lvt, common centroid); latch and output nfets XM3/XM4, XM11/XM13,
    all in one p+ ring; the pfets XM5..XM10, XM12/XM14 in an n+ ring; the two MIMs over the pair.
    m1 runs vertically, m2 horizontally, m3/m4 are the capacitors' alone."""
    cell = lib.new_cell("mgs_comp")
    mid = Pen(cell)

    # y plan (um). Ring edges: the p+ ring from 0 to 10.79, the n+ ring from 11.45 (implants 0.41 apart).
    y_clk0 = 0.75          # XM0 gate pad and the lower clk track
    y_tail = 1.085         # XM0 diffusion, W = 1
    y_pair = 3.0           # pair diffusion, W = 4: its gate bars 0.285 above XM0's gate (poly.2: 0.21)
    y_inn = y_pair - 0.335  # B gate pads carry the inn track
    y_inp = y_inn - 0.6     # A gate pads drop to the inp track
    y_bus = {"tail": y_pair + 0.7, "xp": y_pair + 1.7, "xn": 5.85}  # m2 over the pair; xn on the MIM drop
    y_n3 = 7.5             # latch and output nfets, W = 2
    y_qn, y_qp = 10.6, 11.3  # channel tracks, over the two rings' facing sides (no m1 there)
    y_p = 12.4             # pfets: W = 2 from 12.4, W = 1 top-aligned from 13.4
    y_clk1 = 14.735        # pfet clk pads and the upper clk track
    y_vdd = 15.545         # the n+ ring's top side, its m1 (vdd)
    x_ring = 4.91          # both rings' outer half-width
    x_clk = 5.45           # clk runs up outside the rings on m2

    ring(mid, -x_ring, 0, x_ring, 10.79, "p", metal="lrb")
    ring(mid, -x_ring, 11.45, x_ring, 15.69, "n", metal="lrt")

    # Tail XM0 (W = 1): drain under the pair's centre strip, gate pad shifted under the drain so that
    # the source strip can drop to the ring.
    sd, _, _, _ = mos(mid, -0.585, y_tail, 1.0, 1, bars=[(0, 0, "b", [0.0], [0.0])])
    mid.rect(M1, -0.57, 0.015, -0.31, y_tail + 0.2)                     # source to the ring (vss)
    via1(mid, 0.0, y_clk0)
    mid.rect(M2, -0.13, y_clk0 - 0.15, x_clk + 0.15, y_clk0 + 0.15)     # lower clk track

    # Input pair: 10 gates, dummy | A A B B B B A A | dummy (A = XM1 on inp, B = XM2 on inn), each
    # 2-finger unit sharing its drain: common centroid in x, drains xp and xn two strips each.
    # Strips: T T xp T xn T xn T xp T T. Dummies are tied to tail (gate, source, drain).
    x0 = -(SD + 10 * PITCH) / 2
    sd, g, _, pad = mos(mid, x0, y_pair, 4.0, 10, lvt=True, bars=[
        (0, 0, "b", [x0 + SD + L / 2], []), (9, 9, "b", [-(x0 + SD + L / 2)], []),
        (1, 2, "b", [-1.32], [-1.32]), (7, 8, "b", [1.32], [1.32]),
        (3, 6, "b", [-0.66, -0.22, 0.22, 0.66], [-0.66, 0.66])])
    nets = ["tail", "tail", "xp", "tail", "xn", "tail", "xn", "tail", "xp", "tail", "tail"]
    for k, x in enumerate(sd):
        via1(mid, x, y_bus[nets[k]])
    for s in (1, -1):  # dummy gate pads joined on li to the outer tail strips
        p = Pen(cell, s)
        p.rect(LI, sd[0] - 0.085, pad["b"] - 0.115, g[0] + 0.165, pad["b"] + 0.115)
        p.rect(LI, sd[0] - 0.085, pad["b"] - 0.115, sd[0] + 0.085, y_pair + 0.3)
    mid.rect(M1, -0.13, y_tail + 0.2, 0.13, y_pair + 0.6)               # tail strip down to XM0's drain
    for x in (-0.66, 0.66):
        via1(mid, x, y_inn)
    mid.rect(M2, -0.82, y_inn - 0.15, 0.82, y_inn + 0.15)               # inn track
    for x in (-1.32, 1.32):
        mid.rect(M1, x - 0.145, y_inp, x + 0.145, y_inn)
        via1(mid, x, y_inp)
    mid.rect(M2, -1.48, y_inp - 0.15, 1.48, y_inp + 0.15)               # inp track
    mid.rect(M2, sd[0] - 0.13, y_bus["tail"] - 0.15, sd[-1] + 0.13, y_bus["tail"] + 0.15)
    mid.label(M2, -1.0, y_inp, "inp")
    mid.label(M2, 0.3, y_inn, "inn")

    # The two halves. Left: xp, qn, outp; right (mirrored): xn, qp, outn.
    a, b, c, d = -3.875, -2.845, -1.815, -0.785   # left source/drain strips of the outer..inner devices
    for s, x, out in ((1, "xp", "outp"), (-1, "xn", "outn")):
        p = Pen(cell, s)
        yq, yo = (y_qn, y_qp) if s == 1 else (y_qp, y_qn)   # this half's q track, the other's
        # x-node bus over the pair, out to the x column at b. The two buses are mirror images
        # (each crosses five tail strips and two of the other x node's) and both columns start at
        # the lower bus, so that xp and xn carry the same wiring.
        p.rect(M2, b - 0.13, y_bus[x] - 0.15, 1.45, y_bus[x] + 0.15)
        if x == "xp":
            via1(p, b, y_bus[x])       # (xn's bus runs through the MIM drop at b)

        # N3: XM11 [vss | qn | outp] (W = 1, top-aligned) and XM3 [x | qp | qn] (W = 2), pads on
        # top; XM3's pad beside its drain, since both its strips go up
        mos(p, a - 0.145, y_n3 + 1.0, 1.0, 1, bars=[(0, 0, "t", [a], [a])])
        mos(p, b - 0.145, y_n3, 2.0, 1, bars=[(0, 0, "t", [b + 0.88], [b + 0.88])])
        p.rect(M1, a - 1.02, y_n3 + 1.4, a, y_n3 + 1.6)                  # XM11 source to the ring
        p.rect(M1, b - 0.13, y_bus["xp"], b + 0.13, y_p + 0.2)            # x column: pair, XM3, XM9
        p.rect(M1, a + 0.31, y_n3 + 1.2, a + 0.57, y_p + 0.2)            # out column: XM11, XM12
        p.rect(M1, a - 0.145, y_n3 + 2.335, a + 0.145, y_p - 0.335)      # XM11 gate to XM12 gate (q)
        p.rect(M1, b + 0.31, y_n3 + 1.8, b + 0.57, yq)                   # XM3 drain up
        p.rect(M1, b + 0.735, y_n3 + 2.335, b + 1.025, yo)               # XM3 gate up (cross-coupled)
        via1(p, a, yq)
        via1(p, b + 0.44, yq)
        via1(p, b + 0.88, yo)
        p.label(M1, a + 0.44, 10.3, out)

        # P1 pfets, tops aligned: XM12 [vdd | qn | outp], XM9 [x | clk | vdd] (W = 2),
        # XM7 [vdd | clk | qn] (W = 1), XM5 [vdd | qp | qn] (W = 2). clk pads on top over the
        # strips that go down; q pads below, under the vdd strips that go up.
        mos(p, a - 0.145, y_p, 2.0, 1, bars=[(0, 0, "b", [a], [a])])
        mos(p, b - 0.145, y_p, 2.0, 1, bars=[(0, 0, "t", [b], [b])])
        mos(p, c - 0.145, y_p + 1.0, 1.0, 1, bars=[(0, 0, "t", [c + 0.44], [c + 0.44])])
        mos(p, d - 0.145, y_p, 2.0, 1, bars=[(0, 0, "b", [d], [d])])
        for xv, y_lo in ((a, y_p + 1.0), (b + 0.44, y_p + 1.0), (c, y_p + 1.5), (d, y_p + 1.0)):
            p.rect(M1, xv - 0.13, y_lo, xv + 0.13, y_vdd)                # sources up to the ring (vdd)
        p.rect(M1, c + 0.31, yq, c + 0.57, y_p + 1.2)                    # XM7 drain down
        p.rect(M1, d + 0.31, yq, d + 0.57, y_p + 0.2)                    # XM5 drain down
        p.rect(M1, d - 0.145, yo, d + 0.145, y_p - 0.335)                # XM5 gate down (cross-coupled)
        via1(p, c + 0.44, yq)
        via1(p, d + 0.44, yq)
        via1(p, d, yo)
        via1(p, b, y_clk1)
        via1(p, c + 0.44, y_clk1)

    mid.rect(M2, a - 0.13, y_qn - 0.15, -(b + 0.88) + 0.13, y_qn + 0.15)   # qn track
    mid.rect(M2, (b + 0.88) - 0.13, y_qp - 0.15, -a + 0.13, y_qp + 0.15)    # qp track
    mid.rect(M2, b - 0.13, y_clk1 - 0.15, x_clk + 0.15, y_clk1 + 0.15)     # upper clk track
    mid.rect(M2, x_clk - 0.15, y_clk0 - 0.15, x_clk + 0.15, y_clk1 + 0.15)  # clk up the right side
    mid.label(M2, x_clk, 8.0, "clk")
    mid.label(M1, 0.0, y_vdd, "vdd")
    mid.label(M1, 0.0, 0.145, "vss")

    # x-node MIMs XC1 (xp, left) and XC2 (xn, right), mirrored, over the pair and the tail on one
    # m3 bottom plate (vss): m1/m2 run under it, so the x nodes see vss above them on both sides
    # alike. Each top plate leaves by an m4 strap to an m3 island 1.4 above its capm (Magic's
    # capm.11: 1.34 from unrelated m3) and 1.26 above the plate (capm.2b: 1.2), then drops by
    # via2 and via1 to its x column.
    mid.rect(M3, -4.14, -0.1, 4.14, 4.34)
    for s in (1, -1):
        p = Pen(cell, s)
        mim(p, -4.0, 0.7, 3.5, 3.5)
        p.rect(M4, b - 0.25, 4.2, b + 0.25, 6.5)
        p.rect(M3, b - 0.25, 5.6, b + 0.25, 6.5)
        via3(p, b, 6.25)
        via2(p, b, 5.85)
        via1(p, b, 5.85)
        for xv in (-3.5, -2.0):          # bottom plate to the ring's m1 (vss)
            via1(p, xv, 0.145)
            via2(p, xv, 0.145)
    close_gaps(cell, NPC, 0.27)
    return cell


# ---- finger rows, tracks and trunks (mgs_resamp) ----------------------------------------------
# A finger row: one diffusion, gates of any length at pitch SD + l, every source/drain strip with
# licons, li, mcons and an m1 strip. Strips drop on m1 to horizontal m2 tracks under the row
# (sd_tracks, nearest first); gates of one net in a run are joined by a poly bar above the row,
# contacted at the run's inner strips (or on the gate), and rise to m2 tracks at and above the
# bar (g_tracks). Vertical m3 trunks join the tracks of one net across rows (via2 on the track).

TRK = 0.28          # m2 track height: encloses via1 by 0.065 and via2 by 0.04
TPITCH = 0.42       # track pitch (0.14 apart)
SD0 = 0.39          # first source/drain track below the diffusion
G0 = 0.335          # gate bar (and the first gate track) above the diffusion


def via1t(pen, x, y):
    """m1-m2 via onto an m2 track (the caller's): m1 pad 0.26 x 0.32 (0.055 / 0.085)."""
    pen.square(VIA1, x, y, 0.15)
    pen.rect(M1, x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def via2t(pen, x, y):
    """m2-m3 via on an m2 track: m2 pad 0.37 x 0.28 (0.085 / 0.04), m3 0.34 square (a trunk's)."""
    pen.square(VIA2, x, y, 0.2)
    pen.rect(M2, x - 0.185, y - 0.14, x + 0.185, y + 0.14)
    pen.rect(M3, x - 0.17, y - 0.17, x + 0.17, y + 0.17)


def via3t(pen, x, y):
    """m3-m4 via: m3 0.34 x 0.38 (0.07 / 0.09) and m4 0.34 square, on the caller's wires."""
    pen.square(VIA3, x, y, 0.2)
    pen.rect(M3, x - 0.17, y - 0.19, x + 0.17, y + 0.19)
    pen.rect(M4, x - 0.17, y - 0.17, x + 0.17, y + 0.17)


def track(pen, xa, xb, y, layer=M2, h=TRK):
    pen.rect(layer, xa, y - h / 2, xb, y + h / 2)


def trunk(pen, x, ya, yb, layer=M3, wd=0.34):
    pen.rect(layer, x - wd / 2, ya, x + wd / 2, yb)


def frow(pen, x0, y0, w, l, sd, g, sd_tracks=(), g_tracks=(), pads=None, ext=0.2):
    """A finger row whose diffusion's lower-left corner is (x0, y0): len(g) gates of w x l and the
    len(g) + 1 strips between and beside them. sd, g: each strip's and gate's net; a gate None is a
    dummy, tied on li under the row to its outer strip. Strips whose net is in sd_tracks drop to
    that track; gate runs whose net is in g_tracks rise to theirs. pads: {gate: x offset} for the
    contact of a single short gate (default on the gate, shifted 0.06 off a gate under 0.27).
    Draws the tracks over the row +- ext. Returns strip x, gate x, track y, the row's x and y span."""
    nf, p = len(g), SD + l
    x1 = x0 + SD + nf * p
    pen.rect(DIFF, x0, y0, x1, y0 + w)
    xs = [x0 + SD / 2 + k * p for k in range(nf + 1)]
    xg = [x0 + SD + k * p + l / 2 for k in range(nf)]
    if isinstance(sd_tracks, dict):     # absolute track places (rows of unlike devices)
        ysd = dict(sd_tracks)
    else:
        ysd = {n: y0 - SD0 - i * TPITCH for i, n in enumerate(sd_tracks)}
    yb = y0 + w + G0
    if isinstance(g_tracks, dict):
        yg = dict(g_tracks)
    else:
        yg = {n: yb + i * TPITCH for i, n in enumerate(g_tracks)}
    top = {k: y0 + w + 0.13 for k in range(nf)}
    bot = {k: y0 - 0.13 for k in range(nf)}
    for k, x in enumerate(xs):
        ys = centres(y0 + 0.06, y0 + w - 0.06, 0.17, 0.34)
        for y in ys:
            pen.square(LICON, x, y, 0.17)
        pen.rect(LI, x - 0.085, ys[0] - 0.165, x + 0.085, ys[-1] + 0.165)
        lo, hi = mcon_strip(pen, x, max(y0 + 0.1, ys[0] - 0.165), min(y0 + w - 0.1, ys[-1] + 0.165))
        if hi - lo < 0.32:                     # a lone strip on a narrow row: m1's least area
            pen.rect(M1, x - 0.13, (lo + hi) / 2 - 0.16, x + 0.13, (lo + hi) / 2 + 0.16)
        if sd[k] in ysd:
            pen.rect(M1, x - 0.13, ysd[sd[k]], x + 0.13, lo)
            via1t(pen, x, ysd[sd[k]])
    runs = []
    for k, n in enumerate(g):
        if n is None:
            continue
        if runs and runs[-1][2] == n and runs[-1][1] == k - 1:
            runs[-1][1] = k
        else:
            runs.append([k, k, n])
    pads = pads or {}
    for first, last, n in runs:
        if last > first:
            xc = [xs[j] for j in range(first + 1, last + 1)]
        elif first in pads:
            xc = [xg[first] + pads[first]]
        else:
            xc = [xg[first] + (0 if l >= 0.27 else (-0.06 if first % 2 == 0 else 0.06))]
        pen.rect(POLY, min(xg[first] - l / 2, xc[0] - 0.135), yb - 0.165,
                 max(xg[last] + l / 2, xc[-1] + 0.135), yb + 0.165)
        for k in range(first, last + 1):
            top[k] = yb
        for x in xc:
            pen.square(LICON, x, yb, 0.17)
            pen.square(MCON, x, yb, 0.17)
            pen.rect(M1, x - 0.145, yb - 0.175, x + 0.145, yb + 0.175)
            if n in yg:
                if yg[n] > yb + 0.01:
                    pen.rect(M1, x - 0.13, yb, x + 0.13, yg[n])
                    via1t(pen, x, yg[n])
                else:
                    pen.square(VIA1, x, yb, 0.15)
        pen.rect(LI, xc[0] - 0.165, yb - 0.115, xc[-1] + 0.165, yb + 0.115)
        pen.rect(NPC, xc[0] - 0.185, yb - 0.185, xc[-1] + 0.185, yb + 0.185)
    yd = y0 - G0
    for k, n in enumerate(g):
        if n is not None:
            continue
        xo = xs[0] if k == 0 else xs[-1]
        xc = xg[k] + (0 if l >= 0.27 else (-0.06 if k == 0 else 0.06))
        pen.rect(POLY, xc - 0.135, yd - 0.165, xc + 0.135, yd + 0.165)
        bot[k] = yd
        pen.square(LICON, xc, yd, 0.17)
        pen.rect(LI, min(xo - 0.085, xc - 0.165), yd - 0.115, max(xo + 0.085, xc + 0.165), yd + 0.115)
        pen.rect(LI, xo - 0.085, yd - 0.115, xo + 0.085, y0 + 0.2)
        pen.rect(NPC, xc - 0.185, yd - 0.185, xc + 0.185, yd + 0.185)
    for k, x in enumerate(xg):
        pen.rect(POLY, x - l / 2, bot[k] - (0.165 if bot[k] < y0 - 0.2 else 0), x + l / 2,
                 top[k] + (0.165 if top[k] > y0 + w + 0.2 else 0))
    used = set(sd) | set(g)
    for n, y in list(ysd.items()) + list(yg.items()):
        if n in used:
            track(pen, x0 - ext, x1 + ext, y)
    ylo = min(list(ysd.values()) + [y0 - 0.36]) - 0.14
    yhi = max(list(yg.values()) + [yb]) + 0.175
    return dict(xs=xs, xg=xg, ysd=ysd, yg=yg, x0=x0, x1=x1, ylo=ylo, yhi=yhi)


def row_span(w, n_sd, n_g):
    """(below, above) the diffusion of a finger row with n_sd and n_g tracks."""
    below = (SD0 + (n_sd - 1) * TPITCH + 0.14) if n_sd else 0.5
    above = w + G0 + max(n_g - 1, 0) * TPITCH + 0.175
    return below, above


# ---- mgs_resamp: residue amplifier ---------------------------------------------------------------

def pairs(pattern, a, b):
    """Gate nets of 2-finger units from a pattern of A/B letters (each unit shares its drain)."""
    return [a if c == "A" else b for c in pattern for _ in (0, 1)]


# ---- gain capacitor arrays --------------------------------------------------------------------
# One array a side: 11 columns x 11 rows of 1 um units (cap_mim_m3_1, Cu). Each column is one m3
# strip, the bottom plate of its units: topp for ten columns, outp for the middle one (Cf). The
# strips stand 1.2 um apart (capm.2b), so that no top-plate wire runs over a bottom plate that it
# does not belong to: xp crosses each strip only over its own units. Rows 1..9 are joined on m4
# bars (xp) across all eleven columns, which end on an m4 spine right of the array (it goes on to
# the core); bars 1 and 9 also reach left to two stubs that feed the switch strips' left halves.
# Rows 0 and 10 are the exit rows: each of their units in columns 0..3 and 7..10
# leaves straight out of the array on an m4 stub to the switch strip beyond, where its landing
# carries the trim unit's own node tp (or xp, for one fixed unit of Cin); columns 4..6 of those
# rows sit on short bars, linked down the streets beside them to the next bar, so that Cf is
# eleven bar units and its strip can rise to the outputs with no xp wire beside it. Every unit
# carries the same wiring between its plates (a bar unit's bar, an exit unit's stub and its m4
# across the capm, tuned to the same coupling), so that Cin, Cf and each trim step stay integer
# multiples of one unit. The topp strips are joined under the array by an m1 rail in the gap
# between rows 5 and 6 (it passes under Cf's strip). Cin's and Cf's centroids sit on the array's
# centre by symmetry; the trim units are point-symmetric pairs (code 2m at the top, 2m + 1
# opposite it at the bottom).

PU = 1.84              # unit pitch along a strip (capm 0.84 apart on one plate); the Cc arrays' too
PX = 2.48              # strip pitch: bottom plates 1.2 apart (capm.2b)
NR = NC = 11
CF_COL = 5
TRIM = {0: (3, 10), 1: (7, 0), 2: (7, 10), 3: (3, 0), 4: (2, 10), 5: (8, 0), 6: (8, 10), 7: (2, 0),
        8: (1, 10), 9: (9, 0), 10: (9, 10), 11: (1, 0), 12: (10, 10), 13: (0, 0), 14: (0, 10)}
FIXED = [(10, 0)]                                   # an exit-row unit of Cin: its stub lands on xp
MINI = (4, 6)                                       # exit-row columns on the short bars
EXIT_PAD = 0.0      # an exit unit's m4 across its capm, x + EXIT_PAD to x + 1 - EXIT_PAD: with it, the
                    # stub's coupling to its own plate is a bar unit's (~0.19 fF, layout/caps.py)


def mimu(pen, x, y):
    """A 1 x 1 um unit: capm, four via3s, an m4 pad 0.73 square (the Cc arrays' unit)."""
    pen.rect(CAPM, x, y, x + 1, y + 1)
    for vx in (0.3, 0.7):
        for vy in (0.3, 0.7):
            via3(pen, x + vx, y + vy)
    pen.rect(M4, x + 0.135, y + 0.135, x + 0.865, y + 0.865)


def gain_array(pen, y_top, y_bot):
    """One side's array in its own coordinates (unit (0, 0) at the origin; for the n side the pen
    mirrors it); y_top, y_bot: the lines where the exit stubs land on m3 (the switch strips').
    Returns each exit row's landings [(x, code or None for xp)], the right spine's x, the bars'
    y, the Cf strip's top and a place on topp's plate for its label."""
    free = {(c, r) for c in range(NC) for r in (0, NR - 1) if c not in (MINI[0], CF_COL, MINI[1])}
    assert set(TRIM.values()) | set(FIXED) == free and len(TRIM) + len(FIXED) == len(free)
    X = [c * PX for c in range(NC)]
    Y = [r * PU for r in range(NR)]
    x_sp = (X[0] - 0.14 - 1.2 - 0.17, X[-1] + 1.14 + 1.2 + 0.17)  # spines, as far out as strips are apart
    for x in X:
        pen.rect(M3, x - 0.14, -0.14, x + 1.14, Y[-1] + 1.14)
    exits = {r: [(x_sp[0], None)] for r in (0, NR - 1)}
    code = {v: k for k, v in TRIM.items()}
    for c, x in enumerate(X):
        for r, y in enumerate(Y):
            pen.rect(CAPM, x, y, x + 1, y + 1)
            if r not in exits or c in (MINI[0], CF_COL, MINI[1]):
                via3(pen, x + 0.3, y + 0.5)           # a bar unit: two via3s along the bar
                via3(pen, x + 0.7, y + 0.5)
                continue
            via3(pen, x + 0.5, y + 0.3)               # an exit unit: two via3s along its stub, which
            via3(pen, x + 0.5, y + 0.7)               # leaves straight out to its landing
            ye = y_top if r else y_bot
            pen.rect(M4, x + 0.33, min(y + 0.13, ye - 0.17), x + 0.67, max(y + 0.87, ye + 0.17))
            pen.rect(M4, x + EXIT_PAD, y + 0.33, x + 1 - EXIT_PAD, y + 0.67)
            exits[r].append((x + 0.5, code.get((c, r))))
    for r, y in enumerate(Y):
        if r not in exits:                            # bars 1 and 9 on to the left spine's stubs
            xa = x_sp[0] - 0.17 if r in (1, NR - 2) else X[0] - 0.74
            pen.rect(M4, xa, y + 0.33, x_sp[1] + 0.17, y + 0.67)
            continue
        # the short bar over columns 4..6, on a link down the street each side to the next bar
        xa, xb = X[MINI[0]] - 0.74, X[MINI[1]] + 1.74
        pen.rect(M4, xa - 0.17, y + 0.33, xb + 0.17, y + 0.67)
        yn = Y[1 if r == 0 else NR - 2]
        for x in (xa, xb):
            pen.rect(M4, x - 0.17, min(y, yn) + 0.33, x + 0.17, max(y, yn) + 0.67)
    # the right spine joins the bars; the left one only feeds the switch strips' left halves
    pen.rect(M4, x_sp[1] - 0.17, y_bot - 0.17, x_sp[1] + 0.17, y_top + 0.17)
    pen.rect(M4, x_sp[0] - 0.17, y_bot - 0.17, x_sp[0] + 0.17, Y[1] + 0.67)
    pen.rect(M4, x_sp[0] - 0.17, Y[NR - 2] + 0.33, x_sp[0] + 0.17, y_top + 0.17)
    for r in exits:
        exits[r].append((x_sp[1], None))
    # topp: an m1 rail in the gap between rows 5 and 6, a via stack on each topp strip
    y_r = Y[5] + 1.42
    for c, x in enumerate(X):
        if c != CF_COL:
            stack(pen, x + 0.5, y_r, top=M3)
    pen.rect(M1, X[0] + 0.37, y_r - 0.1, X[-1] + 0.63, y_r + 0.1)
    return dict(top=sorted(exits[NR - 1]), bot=sorted(exits[0]), spine=x_sp[1], bars=[y + 0.5 for y in Y[1:-1]],
                cf=(X[CF_COL] + 0.5, Y[-1] + 1.14), topp=(X[0] + 0.5, Y[4] + 1.42))


# ---- logic and trim switches -------------------------------------------------------------------

def stack(pen, x, y, top=M4):
    """A via stack from m1 up to m3 or m4 at (x, y), with the pads each cut needs."""
    pen.square(VIA1, x, y, 0.15)
    pen.rect(M1, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    pen.square(VIA2, x, y, 0.2)
    pen.rect(M2, x - 0.185, y - 0.16, x + 0.185, y + 0.16)
    pen.rect(M3, x - 0.17, y - 0.19, x + 0.17, y + 0.19)
    if top == M4:
        via3t(pen, x, y)
        pen.rect(M3, x - 0.17, y - 0.36, x + 0.17, y + 0.36)     # m3's least area


def tapline(pen, xa, xb, y, kind, metal=True):
    """A tap strip 0.29 tall centred on y: p+ (kind "p") or n+ (in the caller's nwell), licons and li,
    and mcons and an m1 rail if metal."""
    pen.rect(TAP, xa, y - TAPW / 2, xb, y + TAPW / 2)
    pen.rect(PSDM if kind == "p" else NSDM, xa - 0.125, y - TAPW / 2 - 0.125, xb + 0.125, y + TAPW / 2 + 0.125)
    for v in centres(xa + 0.12, xb - 0.12, 0.17, 0.34):
        pen.square(LICON, v, y, 0.17)
    pen.rect(LI, xa + 0.04, y - 0.085, xb - 0.04, y + 0.085)
    if metal:
        for v in centres(xa + 0.1, xb - 0.1, 0.17, 0.36):
            pen.square(MCON, v, y, 0.17)
        pen.rect(M1, xa + 0.015, y - 0.13, xb - 0.015, y + 0.13)


INV_GAP = 0.64      # between an inverter's nmos and pmos diffusions (its input pad sits there)


def inverter(pen, x0, yr, wn, wp):
    """A static inverter in the style of a standard cell, over a vss rail centred on yr (drawn by
    the caller, as are the vdd rail, the implants' and nwell's extents above yr + 0.4 + wn + 0.32):
    nmos [vss | a | y] of wn, pmos [vdd | a | y] of wp on one vertical gate (l = 0.15). Input and
    output leave on m2 pads with via2s at x0 - 0.1 and x0 + 0.685 (0.785 apart) for m3 risers.
    Returns (y of the pads, y of the vdd rail's centre)."""
    yn0 = yr + 0.42
    yp0 = yn0 + wn + INV_GAP
    yg = yn0 + wn + INV_GAP / 2
    yv = yp0 + wp + 0.415
    for y0, w, imp in ((yn0, wn, NSDM), (yp0, wp, PSDM)):
        pen.rect(DIFF, x0, y0, x0 + 0.73, y0 + w)
        pen.rect(imp, x0 - 0.125, y0 - 0.125, x0 + 0.855, y0 + w + 0.125)
        for x in (x0 + 0.145, x0 + 0.585):
            ys = centres(y0 + 0.06, y0 + w - 0.06, 0.17, 0.34)
            for y in ys:
                pen.square(LICON, x, y, 0.17)
            pen.rect(LI, x - 0.085, ys[0] - 0.165, x + 0.085, ys[-1] + 0.165)
            mcon_strip(pen, x, max(y0 + 0.1, ys[0] - 0.165), min(y0 + w - 0.1, ys[-1] + 0.165))
    pen.rect(M1, x0 + 0.015, yr, x0 + 0.275, yn0 + 0.2)                 # nmos source to vss
    pen.rect(M1, x0 + 0.015, yp0 + wp - 0.2, x0 + 0.275, yv)            # pmos source to vdd
    pen.rect(M1, x0 + 0.455, yn0 + 0.1, x0 + 0.715, yp0 + 0.3)          # drains joined (y)
    pen.rect(POLY, x0 + 0.29, yn0 - 0.13, x0 + 0.44, yp0 + wp + 0.13)
    pen.rect(POLY, x0 - 0.035, yg - 0.165, x0 + 0.44, yg + 0.165)
    pen.square(LICON, x0 + 0.1, yg, 0.17)
    pen.rect(NPC, x0 + 0.1 - 0.185, yg - 0.185, x0 + 0.1 + 0.185, yg + 0.185)
    pen.rect(LI, x0 + 0.1 - 0.165, yg - 0.115, x0 + 0.1 + 0.165, yg + 0.115)
    pen.square(MCON, x0 + 0.1, yg, 0.17)
    pen.rect(M1, x0 + 0.1 - 0.145, yg - 0.175, x0 + 0.1 + 0.145, yg + 0.175)
    for xv, xr in ((x0 + 0.1, x0 - 0.1), (x0 + 0.585, x0 + 0.685)):
        pen.square(VIA1, xv, yg, 0.15)
        pen.square(VIA2, xr, yg, 0.2)
        pen.rect(M2, min(xv - 0.13, xr - 0.185), yg - 0.16, max(xv + 0.13, xr + 0.185), yg + 0.16)
        pen.rect(M3, xr - 0.17, yg - 0.17, xr + 0.17, yg + 0.17)
    return yg, yv


def inv_row(pen, x0, yr, wn, wp, n, pitch=1.5, x_end=None):
    """n inverters from x0 on one vss rail (yr, to x_end if given) and one vdd rail; returns their x,
    pad y, rail y."""
    xs = [x0 + i * pitch for i in range(n)]
    yg = yv = None
    for x in xs:
        yg, yv = inverter(pen, x, yr, wn, wp)
    xa, xb = x0 - 0.4, xs[-1] + 1.13
    tapline(pen, xa, x_end if x_end is not None else xb, yr, "p")
    tapline(pen, xa, xb, yv, "n")
    pen.rect(NWELL, xa - 0.18, yr + 0.42 + wn + INV_GAP - 0.18, xb + 0.18, yv + 0.145 + 0.18)
    return xs, yg, yv


SW_Y0 = 1.9         # trim switch row (local: 0 is the line of the m3 landings under the array's exits)
BUS_Y0, BUS_P = 6.6, 0.64


def trim_strip(pen, slots, inv_x0=None, x_end=0.0, x_far=None, cut=None):
    """The trim switches of one array edge, in coordinates whose y = 0 is the line where the array's
    exit stubs land on m3 (+y away from the array). slots: [(x, k)] where an exit lands: trim code
    k's top plate, or xp (k None), which drops to the strip's xp track. Each trim unit
    [xp | tc | tp | tcb | vcm] (lvt 0.42/0.15, gate pads outward) sits over its landing, so that
    every tp is wired alike. The xp track is cut either side of x = cut (where Cf's strip rises).
    Draws the m4 bus above (vss, vdd, vcm, tc and tcb of each k) from the left end to x_end,
    and, from inv_x0, the inverters tc -> tcb. Returns the bus's y and its left end."""
    units = [(x, k) for x, k in slots if k is not None]
    ks = [k for _, k in units]
    names = ["vss", "vdd", "vcm"] + [f"{n}{k}" for k in sorted(ks) for n in ("tc", "tcb")]
    yb = {n: BUS_Y0 + i * BUS_P for i, n in enumerate(names)}
    y0 = SW_Y0
    ypad = y0 + 0.42 + G0
    yt = ypad + 0.47                    # the row's p+ tap strip (li), the inverters' vss rail
    yv = yt + 0.5                       # gate risers start here
    xs = sorted(x for x, _ in units)
    x_lo = (inv_x0 - 3.6) if inv_x0 is not None else xs[0] - 1.9
    x_hi = max(x for x, _ in slots) + 1.6
    x_bus = x_lo if x_far is None else x_far
    for x, k in units:
        frow(pen, x - 0.585, y0, 0.42, 0.15, ["xp", "tp", "vcm"], [f"tc{k}", f"tcb{k}"], ("xp", "vcm"), (),
             pads={0: -0.06, 1: 0.06}, ext=0)
        # tp: down past the tracks, then m3 to the landing
        pen.rect(M1, x - 0.13, 0.6, x + 0.13, y0 + 0.1)
        stack(pen, x, 0.6, top=M3)
        pen.rect(M3, x - 0.17, -0.19, x + 0.17, 0.6)
        via3t(pen, x, 0.0)
        for xg, xr, net in ((x - 0.28, x - 0.38, f"tc{k}"), (x + 0.28, x + 0.38, f"tcb{k}")):
            pen.rect(M1, min(xg - 0.13, xr - 0.13), ypad, max(xg + 0.13, xr + 0.13), yv + 0.16)
            stack(pen, xr, yv, top=M3)
            pen.rect(M3, xr - 0.17, yv, xr + 0.17, yb[net])
            via3t(pen, xr, yb[net])
    x_tr = min(x for x, _ in slots) - 0.8
    spans = [(x_tr, x_hi)] if cut is None else [(x_tr, cut - 1.5), (cut + 1.5, x_hi)]
    for xa, xb in spans:
        track(pen, xa, xb, y0 - SD0)                           # xp
    track(pen, x_tr, x_hi, y0 - SD0 - TPITCH)                  # vcm
    for x, k in slots:
        if k is None:                                          # xp from the array
            pen.rect(M3, x - 0.17, -0.19, x + 0.17, y0 - SD0)
            via3t(pen, x, 0.0)
            via2t(pen, x, y0 - SD0)
    xv = x_hi - 0.4                                            # vcm from the bus
    via2t(pen, xv, y0 - SD0 - TPITCH)
    pen.rect(M3, xv - 0.17, y0 - SD0 - TPITCH, xv + 0.17, yb["vcm"])
    via3t(pen, xv, yb["vcm"])
    pen.rect(NSDM, xs[0] - 0.71, y0 - 0.125, xs[-1] + 0.71, y0 + 0.42 + 0.125)
    pen.rect(LVTN, xs[0] - 0.765, y0 - 0.18, xs[-1] + 0.765, y0 + 0.6)
    # the row's p+ tap (li only: the gate wires cross it on m1), the inverters' vss rail
    x_tap = xs[0] - 1.6
    tapline(pen, x_tap, x_hi, yt, "p", metal=False)
    pen.rect(LI, x_tap - 0.1, yt - 0.085, x_tap + 0.1, yt + 0.085)
    pen.square(MCON, x_tap + 0.4, yt, 0.17)
    if inv_x0 is not None:
        xi, ygi, yvi = inv_row(pen, inv_x0, yt, 0.42, 0.84, len(ks), x_end=x_tap)
        pen.rect(M1, xi[-1] + 0.7, yt - 0.13, x_tap + 0.545, yt + 0.13)
        for xx, k in zip(xi, sorted(ks)):
            for xr, net in ((xx - 0.1, f"tc{k}"), (xx + 0.685, f"tcb{k}")):
                pen.rect(M3, xr - 0.17, ygi, xr + 0.17, yb[net])
                via3t(pen, xr, yb[net])
        for xs_, y, net in ((inv_x0 - 0.75, yt, "vss"), (inv_x0 - 1.45, yvi, "vdd")):
            pen.rect(M1, xs_ - 0.13, y - 0.13, inv_x0, y + 0.13)
            stack(pen, xs_, y, top=M3)
            pen.rect(M3, xs_ - 0.17, y, xs_ + 0.17, yb[net])
            via3t(pen, xs_, yb[net])
    else:
        pen.rect(M1, x_tap + 0.255, yt - 0.13, x_tap + 0.545, yt + 0.13)
        stack(pen, x_tap + 0.4, yt + 0.4, top=M3)
        pen.rect(M1, x_tap + 0.27, yt, x_tap + 0.53, yt + 0.4)
        pen.rect(M3, x_tap + 0.23, yt + 0.4, x_tap + 0.57, yb["vss"])
        via3t(pen, x_tap + 0.4, yb["vss"])
    for n, y in yb.items():
        track(pen, x_bus, x_end, y, M4, 0.34)
    return yb, x_bus


def core(cell):
    """The telescopic core, symmetric about x = 0 (the p half on the left): an nmos block in a p+
    ring (tail, series switch, input pair, nmos cascodes) under a pmos block in an n+ ring (pmos
    cascodes, series switches, loads). Rows are 33.5 um wide; every net of the core runs on m2
    tracks along its rows and on m3 trunks between them; a tap strip across each block keeps every
    diffusion within 15 um of a tap. Returns the rows, the rings and the trunks drawn."""
    mid = Pen(cell)
    both = (1, -1)
    nets = {}
    xr = 18.5                       # both rings' outer half-width

    def trunks(net, xs, ya, yb, pens=(1,)):
        for s in pens:
            for x in xs:
                trunk(Pen(cell, s), x, ya, yb)
            Pen(cell, s).label(M3, xs[0], (ya + yb) / 2, net)     # the schematic's name
        nets.setdefault(net, []).extend((s * x, ya, yb) for s in pens for x in xs)

    def vias(pen, xs, ys):
        for x in xs:
            for y in ys:
                via2t(pen, x, y)

    class Cursor:  # rows bottom-up: each row's diffusion sits 'below' over the last top + gap
        y = 0.0

        def place(self, w, n_sd, n_g, gap=0.2):
            below, above = row_span(w, n_sd, n_g)
            y0 = self.y + gap + below
            self.y = y0 + above
            return y0

    def to_ring(y):   # a supply track onto both ring sides
        track(mid, -xr - 0.02, xr + 0.02, y)
        for s in both:
            via1t(Pen(cell, s), -xr + 0.145, y)

    # ---- nmos block ---------------------------------------------------------------------------
    cur = Cursor()
    cur.y = 0.55
    # tail: 160 lvt units 0.5/0.5 in 4 rows of 40 between two dummies (gate cmc, drains tl)
    tail = []
    for _ in range(4):
        sd = ["vss"] + ["vss" if k % 2 else "tl" for k in range(1, 42)] + ["vss"]
        r = frow(mid, -16.735, cur.place(0.5, 2, 1), 0.5, 0.5, sd, [None] + ["cmc"] * 40 + [None],
                 ("tl", "vss"), ("cmc",))
        tail.append(r)
        to_ring(r["ysd"]["vss"])
    # series switch: 8 lvt fingers 5/0.15 (gate amp), sources tl, drains cs
    msn = frow(mid, -1.905, cur.place(5.0, 2, 1), 5.0, 0.15, ["tl", "cs"] * 4 + ["tl"], ["amp"] * 8,
               ("cs", "tl"), ("amp",))
    y_cut_n = cur.y + 0.6
    cur.y = y_cut_n + 0.6
    # input pair: 4 rows of 20 two-finger units, ABBA / BAAB (A = xmip on xp, B = xmin on xn), one
    # dummy at each end tied to cs; drains dp (A) and dn (B), sources cs. Over each row the xp and
    # xn gate tracks have a cs track between them, so that they couple to the common source
    # rather than to each other; they, and the drain tracks under the row, swap places from row to
    # row, so that xp and xn (dp and dn) see the same neighbours.
    pair = []
    for i in range(4):
        pat = ("ABBA" if i % 2 == 0 else "BAAB") * 5
        g = [None] + pairs(pat, "xp", "xn") + [None]
        sd = ["cs", "cs"]
        for c in pat:
            sd += ["dp" if c == "A" else "dn", "cs"]
        sd.append("cs")
        y0 = cur.place(0.8, 3, 3)
        yb = y0 + 0.8 + G0
        lo, hi = ("xp", "xn") if i % 2 == 0 else ("xn", "xp")     # alternate: both see the same
        dr = ("dp", "dn") if i % 2 == 0 else ("dn", "dp")
        pair.append(frow(mid, -10.015, y0, 0.8, 0.18, sd, g, ("cs",) + dr,
                         {lo: yb, "cs": yb + TPITCH, hi: yb + 2 * TPITCH}))
    y0p = min(pair[-1]["yg"]["xp"], pair[-1]["yg"]["xn"]) - G0       # the last row's diffusion top
    mid.rect(LVTN, -16.735 - 0.18, tail[0]["yg"]["cmc"] - G0 - 0.5 - 0.18, 16.735 + 0.18, y0p + 0.18)
    # nmos cascodes: 20 units 0.5/0.5 a side, the n side the p side's mirror image (gate vcn); the
    # output tracks nearest the row, the drains of the pair under them a free track further (0.56 um
    # from the outputs', which halves their side coupling), so that the pair's top gate track faces
    # dp and dn, not the outputs
    ncas = {1: [], -1: []}
    for _ in range(4):
        y0 = cur.place(0.5, 3, 1)
        for s, (src, drn) in ((1, ("dp", "outp")), (-1, ("dn", "outn"))):
            sd = [drn if k % 2 == 0 else src for k in range(21)]
            ncas[s].append(frow(Pen(cell, s), -16.59, y0, 0.5, 0.5, sd, ["vcn"] * 20,
                                {drn: y0 - SD0, src: y0 - SD0 - 2 * TPITCH}, ("vcn",)))
        track(mid, -0.7, 0.7, ncas[1][-1]["yg"]["vcn"])
    y_ring_n = cur.y + 0.45
    ring(mid, -xr, 0, xr, y_ring_n, "p", cuts=(y_cut_n,))
    # ---- pmos block ---------------------------------------------------------------------------
    y_ring_p = y_ring_n + 0.66
    cur.y = y_ring_p + 0.55
    pcas = {1: [], -1: []}
    for _ in range(4):
        y0 = cur.place(1.5, 2, 1)
        for s, (src, drn) in ((1, ("wp", "outp")), (-1, ("wn", "outn"))):
            sd = [drn if k % 2 == 0 else src for k in range(21)]
            pcas[s].append(frow(Pen(cell, s), -16.59, y0, 1.5, 0.5, sd, ["vcp"] * 20, (src, drn), ("vcp",)))
        track(mid, -0.7, 0.7, pcas[1][-1]["yg"]["vcp"])
    y_cut_p = cur.y + 0.6
    cur.y = y_cut_p + 0.6
    psw = {}
    y0 = cur.place(5.0, 2, 1)
    for s, (src, drn) in ((1, ("lp", "wp")), (-1, ("ln", "wn"))):
        sd = [src if k % 2 == 0 else drn for k in range(13)]
        psw[s] = frow(Pen(cell, s), -6.07, y0, 5.0, 0.15, sd, ["ampb"] * 12, (drn, src), ("ampb",))
    track(mid, -0.7, 0.7, psw[1]["yg"]["ampb"])
    loads = []
    for i in range(4):
        pat = ("ABBA" if i % 2 == 0 else "BAAB") * 5
        g = [None] + pairs(pat, "vbp", "vbp") + [None]
        sd = ["vdd", "vdd"]
        for c in pat:
            sd += ["lp" if c == "A" else "ln", "vdd"]
        sd.append("vdd")
        r = frow(mid, -16.735, cur.place(1.5, 3, 1), 1.5, 0.5, sd, g, ("vdd", "lp", "ln"), ("vbp",))
        loads.append(r)
        to_ring(r["ysd"]["vdd"])
    y_top = cur.y + 0.45
    ring(mid, -xr, y_ring_p, xr, y_top, "n", cuts=(y_cut_p,))

    # ---- trunks -------------------------------------------------------------------------------
    def ys(rows, n):
        return [r["ysd"][n] for r in rows if n in r["ysd"]]

    trunks("tl", [0.7], tail[0]["ysd"]["tl"] - 0.17, msn["ysd"]["tl"] + 0.17, both)
    trunks("cs", [1.5], msn["ysd"]["cs"] - 0.17, pair[-1]["yg"]["cs"] + 0.17, both)
    for s in both:
        vias(Pen(cell, s), [0.7], ys(tail, "tl") + [msn["ysd"]["tl"]])
        vias(Pen(cell, s), [1.5], [msn["ysd"]["cs"]] + ys(pair, "cs") + [r["yg"]["cs"] for r in pair])
    for s, (d_, o_, w_, l_) in ((1, ("dp", "outp", "wp", "lp")), (-1, ("dn", "outn", "wn", "ln"))):
        p = Pen(cell, s)
        nc, pc = ncas[s], pcas[s]
        trunks(d_, [-4.0, -8.0], pair[0]["ysd"][d_] - 0.17, nc[-1]["ysd"][d_] + 0.17, (s,))
        vias(p, [-4.0, -8.0], ys(pair, d_) + ys(nc, d_))
        trunks(o_, [-6.0, -12.0], nc[0]["ysd"][o_] - 0.17, pc[-1]["ysd"][o_] + 0.17, (s,))
        vias(p, [-6.0, -12.0], ys(nc, o_) + ys(pc, o_))
        trunks(w_, [-1.8, -4.2], pc[0]["ysd"][w_] - 0.17, psw[s]["ysd"][w_] + 0.17, (s,))
        vias(p, [-1.8, -4.2], ys(pc, w_) + [psw[s]["ysd"][w_]])
        trunks(l_, [-3.0, -5.4], psw[s]["ysd"][l_] - 0.17, loads[-1]["ysd"][l_] + 0.17, (s,))
        vias(p, [-3.0, -5.4], [psw[s]["ysd"][l_]] + ys(loads, l_))
    return dict(tail=tail, msn=msn, pair=pair, ncas=ncas, pcas=pcas, psw=psw, loads=loads, nets=nets,
                xr=xr, y_ring_n=y_ring_n, y_ring_p=y_ring_p, y_top=y_top)


# ---- reset switches and CMFB capacitors (above each top bus) -----------------------------------
# x for the p side (the n side mirrors). Risers (m3) leave each block on its right; the CMFB array
# Cc sits on the Cf strip, which rises from the gain array, left of the block.
RISE = {"xp": -27.4, "vr": -28.7, "outp": -29.35, "vcm": -28.05, "cmc": -30.0, "vbn": -30.65,
        "vss": -26.75, "vdd": -26.1}
NTRK = {"xp": 0.6, "vr": 1.02, "outp": 1.44, "vcm": 1.86, "cmc": 2.28, "vbn": 2.7}
PTRK = {"xp": 12.725, "vr": 13.145, "outp": 13.565, "vcm": 13.985}
Y_RST, Y_RSTB, Y_NTOP, Y_PBOT, Y_VDD = 7.435, 8.0, 7.1, 8.335, 14.6
UBUS = ["vss", "vdd", "rst", "rstb", "vr", "vbn"]


def fingers(w, wmax=2.5):
    """The least number of equal fingers of at most wmax (on the grid) that make a width w."""
    nf = max(1, math.ceil(w / wmax - 1e-9))
    while abs(w / nf - snap(w / nf)) > 1e-9:
        nf += 1
    return nf, snap(w / nf)


def hop(pen, x, ya, yb):
    """An m3 riser from ya to yb that crosses the input's m2 track (PTRK xp) on m4. The lines that
    rise beside the reset switches (vbn on the p side, rst and rstb on the n side only) cross xp or
    xn a level higher: rst and rstb leave their step's charge on xn alone, 0.07 -> 0.06 fC net."""
    lo, hi = PTRK["xp"] - 0.625, PTRK["xp"] + 0.625
    trunk(pen, x, ya, lo + 0.19)
    via3t(pen, x, lo)
    pen.rect(M4, x - 0.17, lo - 0.17, x + 0.17, hi + 0.17)
    via3t(pen, x, hi)
    trunk(pen, x, hi - 0.19, yb)


def ctrl_block(cell, s, y0, y_ub):
    """One side's reset switches in coordinates whose y = 0 is the block's vss rail: input reset
    (xp to vr) and output reset (outp to vcm) transmission gates, nmos below (gate rst) and pmos
    above (gate rstb), sizes from the schematic (fingers of at most 2.5 um, which LVS merges); on
    the p side the rst inverter and the CMFB switch (cmc to vbn), on the n side the amp inverter.
    Every net leaves on an m3 riser; y_ub: the upper bus's tracks. Returns the inverter's place."""
    p = Pen(cell, s, 0, y0)
    pp = Pen(cell, s, 0, y0 + 20.0, -1)            # the pmos row, drawn upside down
    sz = sizes("x")
    side = "p" if s == 1 else "n"
    # the outer strips are vr and vcm, so that the input's and output's strips never face
    nsw = [(f"xsin{side}n", ["vr", "xp"]), (f"xso{side}{side}n", ["vcm", "outp"])]
    psw = [(f"xsin{side}p", ["vr", "xp"]), (f"xso{side}{side}p", ["vcm", "outp"])]
    if s == 1:
        nsw.append(("xscm", ["cmc", "vbn"]))

    def place(devs, pen, flipped):
        x, out = -31.1, []
        for inst, (a, b) in devs:
            w, l = sz[inst]["w"], sz[inst]["l"]
            nf, wf = fingers(w)
            x0 = x - (SD + nf * (SD + l))
            sd = [a if k % 2 == 0 else b for k in range(nf + 1)]
            g = "rstb" if flipped else "rst"
            if flipped:
                frow(pen, x0, 20.0 - Y_PBOT - wf, wf, l, sd, [g] * nf,
                     {k: 20.0 - v for k, v in PTRK.items()}, {g: 20.0 - Y_RSTB}, ext=0)
                yb, yt, imp = Y_PBOT, Y_PBOT + wf, PSDM
            else:
                frow(pen, x0, Y_NTOP - wf, wf, l, sd, [g] * nf, NTRK, {g: Y_RST}, ext=0)
                yb, yt, imp = Y_NTOP - wf, Y_NTOP, NSDM
            p.rect(LVTN, x0 - 0.18, yb - 0.18, x + 0.18, yt + 0.18)
            p.rect(imp, x0 - 0.125, yb - 0.125, x + 0.125, yt + 0.125)
            out.append((x0, x))
            x = x0 - 0.9
        return out

    nx = place(nsw, p, False)
    px = place(psw, pp, True)
    x_l = min(nx[-1][0], px[-1][0])
    x_inv = x_l - 1.5
    x_r = RISE["vdd"] + 0.4
    for net, y in NTRK.items():                      # xp and vr: no further than the input switch
        if net in ("cmc", "vbn") and s == -1:
            continue
        track(p, (nx[0][0] if net in ("xp", "vr") else nx[-1][0]) - 0.2, RISE[net] + 0.2, y)
        via2t(p, RISE[net], y)
    for net, y in PTRK.items():
        track(p, (px[0][0] if net in ("xp", "vr") else px[-1][0]) - 0.2, RISE[net] + 0.2, y)
        via2t(p, RISE[net], y)
    for net in ("xp", "vr", "outp", "vcm"):
        trunk(p, RISE[net], NTRK[net] - 0.17, PTRK[net] + 0.17)
    tapline(p, x_inv - 0.6, x_r, 0.0, "p")
    tapline(p, px[-1][0] - 0.4, x_r, Y_VDD, "n")
    p.rect(NWELL, px[-1][0] - 0.58, Y_PBOT - 0.18, x_r + 0.18, Y_VDD + 0.325)
    for net, y in (("vss", 0.0), ("vdd", Y_VDD)):
        stack(p, RISE[net], y, top=M3)
        trunk(p, RISE[net], y, y_ub[net] + 0.19)
        via3t(p, RISE[net], y_ub[net])
    # inverter: rst -> rstb (p side) or amp -> ampb (n side), on the block's vss rail
    inv = "xirst" if s == 1 else "xiamp"
    wn, wp = sz[inv + "n"]["w"], sz[inv + "p"]["w"]
    yg, yv = inverter(p, x_inv, 0.0, wn, wp)
    tapline(p, x_inv - 0.4, x_inv + 1.13, yv, "n")
    p.rect(NWELL, x_inv - 0.58, 0.42 + wn + INV_GAP - 0.18, x_inv + 1.31, yv + 0.325)
    p.rect(M1, x_inv + 0.87, yv - 0.13, x_inv + 1.13, Y_VDD + 0.13)       # its vdd rail to the block's
    p.rect(M1, x_inv + 0.87, Y_VDD - 0.13, px[-1][0], Y_VDD + 0.13)
    track(p, x_inv - 0.3, (nx[0][1] if s == 1 else RISE["vbn"]) + 0.2, Y_RST)
    p.rect(M2, x_inv + 0.5, Y_RSTB - 0.14, (px[0][1] if s == 1 else RISE["cmc"]) + 0.2, Y_RSTB + 0.14)
    if s == 1:
        trunk(p, x_inv - 0.1, yg - 0.17, y_ub["rst"] + 0.19)
        via2t(p, x_inv - 0.1, Y_RST)
        via3t(p, x_inv - 0.1, y_ub["rst"])
        trunk(p, x_inv + 0.685, yg - 0.17, y_ub["rstb"] + 0.19)
        via2t(p, x_inv + 0.685, Y_RSTB)
        via3t(p, x_inv + 0.685, y_ub["rstb"])
        p.label(M2, x_inv - 0.2, Y_RST, "rst")
        for net in ("cmc", "vbn"):
            if net == "vbn":
                hop(p, RISE[net], NTRK[net] - 0.17, y_ub["vbn"] + 0.19)
            else:
                trunk(p, RISE[net], NTRK[net] - 0.17, NTRK[net] + 0.17)
        via3t(p, RISE["vbn"], y_ub["vbn"])
    else:
        hop(p, RISE["vbn"], Y_RST - 0.17, y_ub["rst"] + 0.19)              # (free on this side)
        via2t(p, RISE["vbn"], Y_RST)
        via3t(p, RISE["vbn"], y_ub["rst"])
        hop(p, RISE["cmc"], Y_RSTB - 0.17, y_ub["rstb"] + 0.19)
        via2t(p, RISE["cmc"], Y_RSTB)
        via3t(p, RISE["cmc"], y_ub["rstb"])
    trunk(p, RISE["vr"], PTRK["vr"], y_ub["vr"] + 0.19)
    via3t(p, RISE["vr"], y_ub["vr"])
    return dict(xin=x_inv - 0.1, xout=x_inv + 0.685, yg=y0 + yg)


def cc_array(pen, xc, y0, n=14):
    """The CMFB capacitor of one side: n units in two columns centred on xc from y0 (capm), on one
    m3 plate (the output), top plates joined on m4 (cmc). Returns the m4 bar's right end."""
    rows = (n + 1) // 2
    xs = (xc - 1.42, xc + 0.42)
    pen.rect(M3, xs[0] - 0.14, y0 - 0.14, xs[1] + 1.14, y0 + (rows - 1) * PU + 1.14)
    for i in range(n):
        x, y = xs[i % 2], y0 + (i // 2) * PU
        mimu(pen, x, y)
    for x in xs:
        pen.rect(M4, x + 0.33, y0 + 0.5, x + 0.67, y0 + (rows - 1) * PU + 0.5)
    yb = y0 + (rows - 1) * PU + 0.5
    pen.rect(M4, xs[0] + 0.33, yb - 0.17, xs[1] + 0.67, yb + 0.17)
    return xs[1] + 0.67, yb


# ---- bias ------------------------------------------------------------------------------------
# Beta multiplier, start-up, cascode and replica bias: nmos rows in a p+ ring under pmos rows in an
# n+ ring, over the upper bus on the p side. Each row's tracks run right to the bias's m3 trunks
# (and its vcn, vcp and vbp tracks on to the channel trunks beside the core).
BTR = {"vdd": -24.0, "pa": -24.65, "vbn": -25.3, "vr": -25.95, "vcn": -26.6, "vcp": -27.25,
       "vbp": -27.9, "su": -28.55, "s2": -29.2, "rb": -44.6, "vs0": -45.35}
XB0, XB1 = -62.0, -23.2          # the bias rings' outer edges


def dev_row(pen, y0, devs, sd_tracks, g_tracks, x_to, ring_nets=("vss",)):
    """Unlike devices side by side on one row of tracks: devs = [(x0, w, l, sd, g, lvt)], bottoms
    at y0 (nmos; a flipped pen draws pmos). Tracks run from the first device to x_to, supplies
    (ring_nets) on to both ring sides with a via1 each. Returns the tracks' y."""
    for x0, w, l, sd, g, _lvt in devs:
        frow(pen, x0, y0, w, l, sd, g, sd_tracks, g_tracks, ext=0)
    ys = []
    x_from = devs[0][0] - 0.2
    for n, y in list(sd_tracks.items()) + list(g_tracks.items()):
        if n in ring_nets:
            track(pen, XB0 - 0.02, XB1 + 0.02, y)
            via1t(pen, XB0 + 0.145, y)
            via1t(pen, XB1 - 0.145, y)
        else:
            track(pen, x_from, x_to, y)
        ys.append((n, y))
    return ys


def bias(cell, y_ub):
    """The bias block on the p side; y_ub: the upper bus's tracks (global y)."""
    p = Pen(cell)
    ys = {}                                     # net -> [track y] for the trunks
    x_to = max(BTR.values()) + 0.2

    def add(d):
        for n, y in d:
            ys.setdefault(n, []).append(y)

    def sdt(y0, nets):
        return {n: y0 - SD0 - i * TPITCH for i, n in enumerate(nets)}

    yr0, yr1 = 77.0, 87.7                       # p+ ring
    sz = sizes("xm")
    kb2, nb1, npb = (int(sz[i].get("m", 1)) for i in ("xmb2", "xmb1", "xmpb"))
    # N1: tail-unit mirror devices (lvt 0.5, gate vbn): xmb2 (K units, on rb), xmb1 (the vbn diode,
    # nb1 units), xsu2 (4), xmt2 (replica tail), xmnd (L = 1, the vcp sink); 0.6 um apart
    y0 = 80.6
    n1, x = [], -61.4
    for sd, g, l in ((["rb" if k % 2 == 0 else "pa" for k in range(kb2 + 1)], ["vbn"] * kb2, 0.5),
                     (["vss" if k % 2 == 0 else "vbn" for k in range(nb1 + 1)], ["vbn"] * nb1, 0.5),
                     (["vss", "su", "vss", "su", "vss"], ["vbn"] * 4, 0.5),
                     (["vss", "s2"], ["vbn"], 0.5),
                     (["vss", "vcp"], ["vbn"], 1.0)):
        n1.append((x, 0.5, l, sd, g, True))
        x += SD + len(g) * (SD + l) + 0.6
    x_n1 = x - 0.6                              # the row's right end
    t = dev_row(p, y0, n1, sdt(y0, ["rb", "pa", "vss", "vbn", "su", "s2", "vcp"]), {"vbn": y0 + 0.835}, x_to)
    add(t)
    t = dict(t[:-1])
    track(p, x_to, SLOT["vcp"] + 0.2, t["vcp"])
    via2t(p, SLOT["vcp"], t["vcp"])
    p.rect(LVTN, -61.58, y0 - 0.18, x_n1 + 0.18, y0 + 0.68)
    p.rect(NSDM, -61.525, y0 - 0.125, x_n1 + 0.125, y0 + 0.625)
    # N2: xmir (vr diode), xmi2 (replica input), xsu3 (start-up), xmcw (vcn diode, L = 8)
    y0 = 84.86
    n2 = [(-61.4, 0.8, 0.18, ["vs0", "vr"], ["vr"], True),
          (-60.04, 0.8, 0.18, ["s2", "vbp"], ["vr"], True),
          (-58.2, 0.42, 1.0, ["vss", "pa"], ["su"], False),
          (-56.0, 0.42, 8.0, ["vs0", "vcn"], ["vcn"], False)]
    yb = y0 + 0.8 + G0
    t = dev_row(p, y0, n2, sdt(y0, ["vs0", "vr", "s2", "vbp", "vss", "pa", "vcn"]),
                {"vr": yb, "su": yb + TPITCH, "vcn": yb + 2 * TPITCH}, x_to)
    add(t)
    t = dict(t[:7])
    for n in ("vcn", "vbp"):
        track(p, x_to, SLOT[n] + 0.2, t[n])
        via2t(p, SLOT[n], t[n])
    p.rect(LVTN, -61.58, y0 - 0.18, -59.1, y0 + 0.98)
    p.rect(NSDM, -61.525, y0 - 0.125, -47.295, y0 + 0.925)
    ring(p, XB0, yr0, XB1, yr1, "p")
    # pmos (n+ ring), drawn with a flipped pen: rows hang from their tracks above
    yn0, yn1 = yr1 + 0.66, 99.1
    pf = Pen(cell, 1, 0, 200.0, -1)             # y -> 200 - y

    def flip(d):
        if isinstance(d, dict):
            return {n: 200.0 - v for n, v in d.items()}
        return [(n, 200.0 - v) for n, v in d]

    # P1: the mirror (gate pa): xmpa + xmpb (npb units) on one diffusion, xmpr, xmpc (L = 1)
    y0 = 91.12                                  # diffusion bottom (global)
    dx = (npb - 1) * (SD + 0.5)
    p1 = [(-61.4, 0.75, 0.5, ["pa", "vdd"] + ["vbn" if k % 2 == 0 else "vdd" for k in range(npb)],
           ["pa"] * (npb + 1), False),
          (-58.93 + dx, 0.75, 0.5, ["vr", "vdd"], ["pa"], False),
          (-57.25 + dx, 0.75, 1.0, ["vcn", "vdd"], ["pa"], False)]
    top = y0 + 0.75
    tr = {n: top + SD0 + i * TPITCH for i, n in enumerate(["pa", "vdd", "vbn", "vr", "vcn"])}
    t = dev_row(pf, 200.0 - top, p1, flip(tr), flip({"pa": y0 - G0}), x_to, ("vdd",))
    add(flip(t))
    p.rect(PSDM, -61.525, y0 - 0.125, -55.545 + dx, top + 0.125)
    # P2: xmpd (vcp diode, L = 6), xmpc2 + xmp2 (replica cascode and load) on one diffusion
    y0 = 97.2
    p2 = [(-61.4, 1.5, 6.0, ["vdd", "vcp"], ["vcp"], False),
          (-54.2, 1.5, 0.5, ["vbp", "w2", "vdd"], ["vcp", "vbp"], False)]
    top = y0 + 1.5
    tr = {n: top + SD0 + i * TPITCH for i, n in enumerate(["vdd", "vcp", "vbp"])}
    t = dev_row(pf, 200.0 - top, p2, flip(tr), flip({"vcp": y0 - G0, "vbp": y0 - G0 - TPITCH}), x_to, ("vdd",))
    add(flip(t))
    p.rect(PSDM, -61.525, y0 - 0.125, -52.205, top + 0.125)
    # P3: the start-up pull-up, four pfets 0.42/8 in series (gates on vss)
    y0 = 101.6
    p3 = [(-61.4, 0.42, 8.0, ["su", "su1", "su2", "su3", "vdd"], ["vss"] * 4, False)]
    top = y0 + 0.42
    tr = {"su": top + SD0, "vdd": top + SD0 + TPITCH}
    t = dev_row(pf, 200.0 - top, p3, flip(tr), flip({"vss": y0 - G0}), x_to, ("vdd",))
    add(flip(t))
    y_vss_g = dict(t)["vss"]
    p.rect(PSDM, -61.525, y0 - 0.125, -27.825, top + 0.125)
    yn1 = top + 1.6
    ring(pf, XB0, 200.0 - yn1, XB1, 200.0 - yn0, "n")
    # trunks
    for n, x in BTR.items():
        if n in ("vdd",) or n not in ys:
            continue
        lo, hi = min(ys[n]), max(ys[n])
        if n in ("vr", "vbn"):
            lo = y_ub[n]
            via3t(p, x, lo)
        trunk(p, x, lo - 0.17, hi + 0.17)
        for y in ys[n]:
            via2t(p, x, y)
        p.label(M3, x, hi, n)             # the lines the benches probe keep their names
    # supplies: the p+ ring to the bus's vss, the n+ ring to its vdd, the pull-up gates to vss
    x = XB1 - 0.145
    stack(p, x, yr0 + 0.145, top=M3)
    trunk(p, x, y_ub["vss"] - 0.19, 200.0 - y_vss_g + 0.17)
    via3t(p, x, y_ub["vss"])
    track(pf, -27.6, XB1 + 0.02, y_vss_g)
    via2t(p, x, 200.0 - y_vss_g)
    stack(p, BTR["vdd"], yn0 + 0.145, top=M3)
    trunk(p, BTR["vdd"], y_ub["vdd"] - 0.19, yn0 + 0.3)
    via3t(p, BTR["vdd"], y_ub["vdd"])
    # Rs (340 um) and Rb (268 um) of n+ diffusion in straight 0.42 um segments, each in a p+ ring of
    # its own: Rs under the top bus, Rb between the reset block's Cc array and the bias block (its
    # ring tied to the bias block's p+ ring); their far ends on the ring (vss), their first ends up
    # the trunks
    rb_l = sizes("xrb")["xrb"]["l"]
    assert abs(rb_l - 20 * 13.4) < 1e-6, "Rb is drawn as 20 segments of 13.4 um"
    res = (("vs0", -0.69, 34, 10.0, (-69.2, 43.5, -31.0, 56.3)),
           ("rb", -0.69, 20, 13.4, (-58.81, 60.0, -43.5, 76.2)))
    m1b = 76.2 - 0.145
    p.rect(M1, -52.13, m1b - 0.13, -51.87, yr0 + 0.145 + 0.13)              # Rb's ring onto the bias ring
    for n, step, cnt, l, (rx0, rr0, rx1, rr1) in res:
        ring(p, rx0, rr0, rx1, rr1, "p")
        (x0, y0), (x1, y1) = res_meander(p, BTR[n], step, cnt, l, rr1 - 0.29 - 0.27 - 0.2, ())
        pen_ = p
        pen_.square(MCON, x0, y0, 0.17)
        stack(pen_, x0, y0, top=M3)
        trunk(pen_, x0, y0 - 0.19, min(ys[n]) + 0.17)
        pen_.rect(LI, x1 - 0.085, y1, x1 + 0.085, rr1 - 0.1)            # far end to the ring (vss)
    return dict(top=yn1, vcn=max(ys["vcn"]), vcp=min(ys["vcp"]), vbp=min(ys["vbp"]))


def res_meander(pen, x_first, step, n, l, y_top, ends):
    """An n+ diffusion resistor of n straight segments (w = 0.42, l each, res_generic_nd) at x pitch
    step from x_first, joined in series on li at alternate ends; both terminals at the top, their
    li heads given as ends = (first net label, last): returns the top heads' (x, y)."""
    head = 0.5
    y_bot = y_top - 2 * head - l
    xs = [x_first + i * step for i in range(n)]
    for i, c in enumerate(xs):
        pen.rect(DIFF, c - 0.21, y_bot, c + 0.21, y_top)
        pen.rect((65, 13), c - 0.21, y_bot + head, c + 0.21, y_top - head)
        for y in (y_bot + 0.25, y_top - 0.25):
            pen.square(LICON, c, y, 0.17)
            pen.rect(LI, c - 0.085, y - 0.165, c + 0.085, y + 0.165)
        if i + 1 < n:
            y = y_bot + 0.25 if i % 2 == 0 else y_top - 0.25
            pen.rect(LI, min(c, xs[i + 1]) - 0.085, y - 0.085, max(c, xs[i + 1]) + 0.085, y + 0.085)
    pen.rect(NSDM, min(xs) - 0.335, y_bot - 0.125, max(xs) + 0.335, y_top + 0.125)
    return (xs[0], y_top - 0.25), (xs[-1], y_top - 0.25)


# ---- decoupling and kick compensation (n side) ------------------------------------------------
# Their sizes are read from the schematic, so that a change there moves the drawing.
SCHEMATIC = pathlib.Path(__file__).resolve().parent.parent / "spice" / "mgs_resamp.spice"


def sizes(prefix):
    """{instance: {param: value}} of the schematic's lines whose instance name starts with prefix."""
    out = {}
    for line in SCHEMATIC.read_text().splitlines():
        f = line.split()
        if f and f[0].lower().startswith(prefix):
            out[f[0].lower()] = {k.lower(): float(v) for k, v in (t.split("=") for t in f if "=" in t)}
    return out


# decoupling MOS capacitors: (instance, gate net, kind); kick capacitors: (instance, top net, plate)
DECAPS = [("xdbn", "vbn", "lvt"), ("xdvr", "vr", "lvt"), ("xdcn", "vcn", "n"), ("xdbp", "vbp", "p"),
          ("xdcp", "vcp", "p")]
KICKS = [("xkcm", "cmc", "ampb"), ("xkcn", "vcn", "amp"), ("xkcp", "vcp", "ampb"), ("xkbp", "vbp", "amp"),
         ("xkvr", "vr", "amp")]
X_VR, X_VBN = -23.95, -23.3   # (mirrored to the n side) risers from the decaps' gate tracks to the upper bus


def decaps(cell, y_ub, y_tb, taken=None):
    """The five decoupling MOS capacitors (gate on the line, the rest on the supply) under the n
    side's top bus: nmos in a p+ ring, pmos in an n+ ring, gate tracks out to the channel trunks
    (vcn, vcp, vbp) and to risers up to the upper bus (vbn, vr). taken: {net: [y]} of the core's
    via2s on those trunks; a gate track that lands within 0.45 um of one shares its via."""
    p = Pen(cell)
    sz = sizes("xd")
    y0, x = 44.2, 40.0
    w_max = max(sz[n]["w"] for n, _, _ in DECAPS)
    yb = y0 + w_max + G0
    gt = {g: yb + i * TPITCH for i, (_, g, _) in enumerate(DECAPS)}
    rt = yb + (len(DECAPS) - 1) * TPITCH + 0.65
    spans = {}
    for kind in ("n", "p"):
        x_ring = x - 0.6
        for inst, g, k in DECAPS:
            if (k == "p") != (kind == "p"):
                continue
            w, l = sz[inst]["w"], sz[inst]["l"]
            r = frow(p, x, y0 + w_max - w, w, l, ["s", "s"], [g], (), {g: gt[g]}, ext=0)
            for xs in r["xs"]:                       # source and drain to the ring below
                p.rect(M1, xs - 0.13, 43.5 + 0.145, xs + 0.13, y0 + w_max - w + 0.3)
            imp = PSDM if k == "p" else NSDM
            p.rect(imp, x - 0.125, y0 + w_max - w - 0.125, r["x1"] + 0.125, y0 + w_max + 0.125)
            if k == "lvt":
                p.rect(LVTN, x - 0.18, y0 + w_max - w - 0.18, r["x1"] + 0.18, y0 + w_max + 0.18)
            spans[g] = (x, r["x1"])
            x = r["x1"] + 0.9
        ring(p, x_ring, 43.5, x - 0.3, rt, "p" if kind == "n" else "n")
        yt = y_tb["vss" if kind == "n" else "vdd"]                           # clear of the Cf strip
        xv = x_ring + 1.2                     # the ring onto its bus track, clear of the Cf strip's riser
        stack(p, xv, 43.5 + 0.145, top=M3)
        p.rect(M3, xv - 0.17, min(yt, 43.645) - 0.36, xv + 0.17, max(yt, 43.645) + 0.36)
        via3t(p, xv, yt)
        x = x - 0.3 + 0.66 + 0.6
    for g, y in gt.items():
        xa = SLOT[g] if g in SLOT else (X_VR if g == "vr" else X_VBN)
        track(p, -xa - 0.2, spans[g][1] + 0.2, y)
        if not any(abs(y - v) < 0.45 for v in (taken or {}).get(g, ())):
            via2t(p, -xa, y)
        if g in ("vr", "vbn"):
            trunk(p, -xa, y - 0.17, y_ub[g] + 0.19)
            via3t(p, -xa, y_ub[g])
    return gt


def kicks(cell, y_ub, y_amp, y_ampb, x_amp, x_ampb):
    """The kick-compensation MIMs over the n side's upper bus, left to right in the channel trunks'
    order: each on its own m3 plate (amp or ampb, joined on m2 lines under them), its top plate on
    an m4 strap that steps down and left onto its line's trunk (vr: onto the upper bus)."""
    p = Pen(cell)
    sz = sizes("xk")
    x, y_cap = 23.8, 80.3
    y_strap = {"vr": 76.75}
    order = [n for _, n, _ in KICKS if n != "vr"]
    for i, n in enumerate(reversed(order)):
        y_strap[n] = 77.39 + i * BUS_P
    for inst, net, plate in KICKS:
        w, l = sz[inst]["w"], sz[inst]["l"]
        p.rect(M3, x - 0.14, y_cap - 0.14, x + w + 0.14, y_cap + l + 0.14)
        mim(p, x, y_cap, w, l)
        ys = y_strap[net]
        p.rect(M4, x, ys - 0.17, x + 0.34, y_cap + 0.5)
        xt = -SLOT[net] if net in SLOT else 25.0
        p.rect(M4, xt - 0.17, ys - 0.17, x + 0.34, ys + 0.17)
        via3t(p, xt, ys)
        # plate onto its m2 line below: via2s on the plate's lower margin (0.1 from the capm)
        yl = y_amp if plate == "amp" else y_ampb
        p.rect(M3, x + w - 0.5, yl - 0.17, x + w + 0.14, y_cap)
        via2t(p, x + w - 0.2, yl)
        x += w + 1.9
    # vr: down the m3 island onto the upper bus
    trunk(p, 25.0, y_ub["vr"] - 0.19, y_strap["vr"] + 0.19)
    via3t(p, 25.0, y_ub["vr"])
    for y, xa in ((y_amp, x_amp), (y_ampb, x_ampb)):
        track(p, min(xa, -SLOT["amp"]) - 0.2, x, y)
    return y_strap


# channel between each array and the core: m3 trunks of the core's gate nets (x for the p side;
# the n side mirrors them), each rising to the blocks above
SLOT = {"cmc": -19.2, "vcn": -19.85, "vcp": -20.5, "vbp": -21.15, "amp": -21.8, "ampb": -22.45}


def mgs_resamp(lib):
    """Floorplan (p side left, n side its mirror image): the core in the middle; beside it the
    gain arrays, level with the input pair, with their trim switches on the m4 buses above and
    below (tc/tcb, vcm, supplies) that cross the core; between array and core a channel of m3
    trunks for the core's gate nets; above the top buses the reset switches and CMFB
    capacitors; the bias, its decoupling and the kick capacitors on top."""
    cell = lib.new_cell("mgs_resamp")
    co = core(cell)
    # the switch strips' landing lines at oy + y_te and oy + y_be; the array centred between them
    # (its exit stubs alike top and bottom), its spine under the reset block's xp riser
    oy, y_te, y_be = 14.1, 22.83, -4.5
    oa = snap(oy + (y_te + y_be) / 2 - ((NR - 1) * PU + 1) / 2)
    ox = RISE["xp"] - ((NC - 1) * PX + 2.51)
    inv_x0, x_far = -13.28, -16.88          # the p side's inverters and the buses' left end (local x)
    arr = {}
    for s in (1, -1):
        arr[s] = a = gain_array(Pen(cell, s, ox, oa), oy + y_te - oa, oy + y_be - oa)
        bt, xt = trim_strip(Pen(cell, s, ox, oy + y_te), a["top"], inv_x0 if s == 1 else None, -ox, x_far,
                            cut=a["cf"][0])
        bb, xb = trim_strip(Pen(cell, s, ox, oy + y_be, -1), a["bot"], inv_x0 if s == 1 else None, -ox, x_far)
        Pen(cell, s, ox, oa).label(M3, *a["topp"], "topp" if s == 1 else "topn")
        if s == 1:
            tb = {n: oy + y_te + v for n, v in bt.items()}        # the buses' tracks, global y
            bbus = {n: oy + y_be - v for n, v in bb.items()}
            p = Pen(cell)
            for n in tb:                                          # tc ports, tcb lines
                if n.startswith("tc"):
                    p.label(M4, ox + xt + 0.3, tb[n], n)
            for n in bbus:
                if n.startswith("tc"):
                    p.label(M4, ox + xb + 0.3, bbus[n], n)
            for i, n in enumerate(("vss", "vdd", "vcm")):     # the two buses joined at the left edge
                x = ox + x_far + 1.5 - 0.65 * i
                trunk(p, x, bbus[n] - 0.19, tb[n] + 0.19)
                via3t(p, x, bbus[n])
                via3t(p, x, tb[n])
                p.label(M4, ox + xt + 0.3, tb[n], n)
    # supplies: the core's rings onto the buses that cross them
    y = co["tail"][1]["ysd"]["vss"]                      # a tail row's vss track under the bus's
    assert abs(y - bbus["vss"]) < 0.06
    for s in (1, -1):
        p = Pen(cell, s)
        via2t(p, -17.5, y)
        via3t(p, -17.5, y)
        p.rect(M3, -17.67, y - 0.36, -17.33, y + 0.36)
        stack(p, -co["xr"] + 0.145, tb["vdd"])
    # core gate tracks out to the channel trunks (drawn once the blocks above are placed)
    chan, chan_hi = {}, {}
    for s in (1, -1):
        p = Pen(cell, s)
        rows = {"cmc": [r["yg"]["cmc"] for r in co["tail"]],
                "vcn": [r["yg"]["vcn"] for r in co["ncas"][s]],
                "vcp": [r["yg"]["vcp"] for r in co["pcas"][s]],
                "vbp": [r["yg"]["vbp"] for r in co["loads"]]}
        if s == -1:
            rows["amp"] = [co["msn"]["yg"]["amp"]]
            rows["ampb"] = [co["psw"][1]["yg"]["ampb"]]
        for net, ys in rows.items():
            x = SLOT[net]
            for y in ys:
                track(p, x - 0.2, -1.0, y)
                via2t(p, x, y)
            chan[(s, net)] = min(ys) - 0.17
            chan_hi[(s, net)] = max(ys) + 0.17
        # xp: the array's right exit (m4) onto a trunk joining the pair rows' xp tracks
        xn = "xp" if s == 1 else "xn"
        ys = [r["yg"][xn] for r in co["pair"]]
        for y in ys:
            track(p, -11.0, -10.0, y)
            via2t(p, -10.8, y)
        trunk(p, -10.8, min(ys) - 0.17, max(ys) + 0.17)
        ye = oa + arr[s]["bars"][4]                  # row 5's bar, on from the spine to the trunk
        p.rect(M4, ox + arr[s]["spine"], ye - 0.17, -10.63, ye + 0.17)
        via3t(p, -10.8, ye)
        p.label(M3, -10.8, ys[0], xn)
    # reset switches, CMFB capacitors, the outputs
    y_cb = 57.2
    y_ub = {n: 15.6 + i * BUS_P for i, n in enumerate(UBUS)}
    y_out = 57.0                                      # a micron clear of the top bus's last track
    x_cf = ox + arr[1]["cf"][0]
    ctl = {s: ctrl_block(cell, s, y_cb, y_ub) for s in (1, -1)}
    # the Cc arrays' centre: their capm 1.44 um clear of the inverters' input risers (capm.11)
    xc = min(c["xin"] for c in ctl.values()) - 0.17 - 1.44 - 1.42
    for s in (1, -1):
        p = Pen(cell, s)
        out, xn = ("outp", "xp") if s == 1 else ("outn", "xn")
        x4, y4 = cc_array(p, xc, 57.5)                  # clear of the inverters' risers
        p.rect(M3, x_cf - 0.25, oa + arr[s]["cf"][1] - 0.5, x_cf + 0.25, 57.5)       # Cf strip up
        p.rect(M3, xc + 1.4, 57.36, x_cf + 0.25, 57.9)                                 # into Cc's plate
        via3t(p, x_cf, y_out)
        p.rect(M4, x_cf - 0.17, y_out - 0.17, -11.83, y_out + 0.17)                  # to the core
        trunk(p, -12.0, co["pcas"][s][-1]["ysd"][out] - 0.17, y_out + 0.19)
        via3t(p, -12.0, y_out)
        p.label(M4, -20.0, y_out, out)
        trunk(p, RISE["outp"], y_out - 0.19, y_cb + NTRK["outp"])
        via3t(p, RISE["outp"], y_out)
        trunk(p, RISE["xp"], oy + y_te + SW_Y0 - SD0, y_cb + NTRK["xp"])              # xp from the strip
        via2t(p, RISE["xp"], oy + y_te + SW_Y0 - SD0)
        track(p, RISE["xp"] - 1.4, RISE["xp"] + 0.2, oy + y_te + SW_Y0 - SD0)
        yv = oy + y_te + BUS_Y0 + 2 * BUS_P                                           # vcm from the bus
        trunk(p, RISE["vcm"], yv - 0.19, y_cb + NTRK["vcm"])
        via3t(p, RISE["vcm"], yv)
        # cmc: the Cc top plates, the CMFB switch's riser and the channel trunk on one m4 route
        y_c = y_cb + 10.92
        p.rect(M4, x4 - 0.34, y4 - 0.17, x4, y_c + 0.17)
        p.rect(M4, x4 - 0.34, y_c - 0.17, SLOT["cmc"] + 0.17, y_c + 0.17)
        via3t(p, SLOT["cmc"], y_c)
        if s == 1:
            trunk(p, RISE["cmc"], y_cb + NTRK["cmc"], y_c + 0.19)
            via3t(p, RISE["cmc"], y_c)
    for i, n in enumerate(UBUS):
        track(Pen(cell), -39.0, 39.0, y_cb + y_ub[n], M4, 0.34)
    Pen(cell).label(M4, 0.0, y_cb + y_ub["rstb"], "rstb")
    yub = {n: y_cb + v for n, v in y_ub.items()}
    p = Pen(cell)
    for x, n in ((-22.45, "vss"), (-21.8, "vdd")):       # top bus to upper bus (p side's free slots)
        trunk(p, x, tb[n] - 0.19, yub[n] + 0.19)
        via3t(p, x, tb[n])
        via3t(p, x, yub[n])
    xr = ox + PX * MINI[0] + 0.5                          # the resistors' ring onto the bus's vss, over
    stack(p, xr, 43.5 + 0.145, top=M3)                    # the fixed unit's landing (no gate riser there)
    p.rect(M3, xr - 0.17, tb["vss"] - 0.19, xr + 0.17, tb["vss"] + 0.53)
    via3t(p, xr, tb["vss"])
    p.label(M3, SLOT["cmc"], 30.0, "cmc")
    bi = bias(cell, yub)
    gt = decaps(cell, yub, tb, {"vcn": [r["yg"]["vcn"] for r in co["ncas"][-1]],
                                "vcp": [r["yg"]["vcp"] for r in co["pcas"][-1]],
                                "vbp": [r["yg"]["vbp"] for r in co["loads"]]})
    for net in ("vcn", "vcp", "vbp"):
        chan[(-1, net)] = min(chan[(-1, net)], gt[net] - 0.17)
    y_amp, y_ampb = 78.0, 77.5
    cr = ctl[-1]                                      # the amp inverter (n side): its risers
    strap = kicks(cell, yub, y_amp, y_ampb, -cr["xin"], -cr["xout"])
    p = Pen(cell)
    for x, y, net in ((-cr["xin"], y_amp, "amp"), (-cr["xout"], y_ampb, "ampb")):
        trunk(p, x, cr["yg"], y + 0.17)
        via2t(p, x, y)
    p.label(M3, -cr["xin"], cr["yg"] + 2.0, "amp")
    # channel trunks: from the core's rows up to the blocks that drive or load each line
    tops = {(1, "cmc"): y_cb + 10.92 + 0.19, (1, "vcn"): bi["vcn"] + 0.17, (1, "vcp"): bi["vcp"] + 0.17,
            (1, "vbp"): bi["vbp"] + 0.17, (-1, "amp"): y_amp + 0.17, (-1, "ampb"): y_ampb + 0.17}
    for net in ("cmc", "vcn", "vcp", "vbp"):
        tops[(-1, net)] = strap[net] + 0.19
    for (s, net), lo in chan.items():
        trunk(Pen(cell, s), SLOT[net], lo, max(tops[(s, net)], chan_hi[(s, net)]))
    Pen(cell, -1).label(M3, SLOT["ampb"], chan[(-1, "ampb")] + 1.0, "ampb")
    for net, y in (("amp", y_amp), ("ampb", y_ampb)):
        via2t(Pen(cell, -1), SLOT[net], y)
    close_gaps(cell, NPC, 0.27)
    return cell


CELLS = [mgs_comp, mgs_resamp]


def main(out):
    out = pathlib.Path(out)
    out.mkdir(parents=True, exist_ok=True)
    for draw in CELLS:
        lib = gdstk.Library(unit=1e-6, precision=1e-9)
        cell = draw(lib)
        lib.write_gds(out / f"{cell.name}.gds")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    main(sys.argv[1])
