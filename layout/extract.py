#!/usr/bin/env python3
"""Merged extraction of a drawn cell, for the benches that simulate it whole (review F-6).

    python3 layout/extract.py CELL [GDS_DIR [OUT_DIR]]     (defaults build/gds, build/merged)

Writes OUT_DIR/CELL.spice: Magic's extraction of GDS_DIR/CELL.gds (capacitance only) with
parallel units merged, under the schematic's port order. The
sign-off's own extraction writes each drawn unit as a device of its own (an 80-unit array is 80
devices); this one writes an array as one device of m = N, and keeps its mismatch: the kit's
MOS and MIM subcircuits divide sigma by sqrt(W L mult) and m copies share one draw, so every
merged device carries mult = N as well.

  MOS: Magic's `ext2spice merge aggressive` joins parallel devices and writes M=N with one
       unit's ad/as/pd/ps; here each merged device also gets mult=N and the mean junction area
       and perimeter of its units, from Magic's unmerged netlist of the same extraction. A dummy
       (gate, source and drain on one net) gets from Magic the whole net's junction area, which
       the net's other devices carry too; here it gets its own: its outer strip and half the
       strip it shares (1.5 strips of 0.29 um, as layout/core.py draws them).
  MIM: Magic leaves cap_mim_m3_1 units unmerged; units with the same two plates and size are
       joined here the same way (m=N mult=N). Dummy units (both plates on one net) stay, merged.
  Resistors: straight segments in series (their inner nodes touch nothing but each other and
       wiring capacitance) become one resistor of their summed length; that capacitance moves to
       the resistor's first end.
  Capacitance: couplings under CMIN are moved to ground (vss) at both of their nets, so that every
       net keeps its total; zero values are dropped; the rest stay as Magic writes them.
  Names: nets keep the layout's labels (the schematic's names); a merged device that matches
       exactly one device of the schematic's top level (model, nets, L, total W or area) takes its
       instance name, so that @c.xr.xcfp.c1[capacitance] still finds Cf.
  Metal that reaches no device (only capacitors) would float at DC and is refused.
The GDS comes from layout/core.py; signoff/mgs_resamp.toml points `extracted` at the result.
"""
import collections
import os
import pathlib
import subprocess
import sys

CMIN = 0.05e-15      # couplings below this go to ground
STRIP = 0.29         # source/drain strip of layout/core.py's finger rows
GROUND = "vss"

TCL = """crashbackups stop
drc off
gds read {gds}
load {cell}
select top cell
expand
extract do local
extract no resistance
extract all
ext2spice hierarchy off
ext2spice format ngspice
ext2spice scale off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge aggressive
ext2spice -o merged.spice
ext2spice merge none
ext2spice -o units.spice
quit -noprompt
"""


def devices(path):
    """(device lines as token lists, capacitor lines) of an ext2spice netlist."""
    lines, out = [], []
    for raw in pathlib.Path(path).read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    devs, caps = [], []
    for line in lines:
        if line.startswith("X"):
            devs.append(line.split())
        elif line.startswith("C"):
            caps.append(line)
    return devs, caps


def split(tokens):
    """name, nodes, model, {param: value} of an X line."""
    i = next(k for k, t in enumerate(tokens) if t.startswith("sky130_fd_pr__"))
    params = {}
    for t in tokens[i + 1:]:
        k, v = t.split("=", 1)
        params[k.lower()] = v
    return tokens[0], tokens[1:i], tokens[i], params


def mos_key(nodes, model, p):
    d, g, s, b = nodes
    return model, g, b, p["w"], p["l"], frozenset((d, s))


def num(v):
    """ext2spice's numbers, with the engineering suffixes it may write."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    return float(v[:-1]) * scale[v[-1]] if v[-1] in scale else float(v)


def series(out, caps, keep):
    """Join resistor segments in series: an inner node touches two segments of one model and width
    and nothing else but capacitors. Returns the device lines and the capacitor lines."""
    res, others = {}, []
    for line in out:
        name, nodes, model, p = split(line.split())
        if "res_" in model:
            res[name] = (nodes, model, p)
        else:
            others.append(line)
    touch = collections.Counter(n for line in others for n in split(line.split())[1])
    ends = collections.defaultdict(list)
    for name, (nodes, _, _) in res.items():
        for n in nodes[:2]:
            touch[n] += 1
            ends[n].append(name)
    inner = {n for n, names in ends.items() if len(names) == 2 and touch[n] == 2 and n not in keep
             and len({(res[a][1], res[a][2]["w"]) for a in names}) == 1}

    def across(node, seg):
        return [a for a in ends[node] if a != seg][0]

    seen, moved, joined = set(), {}, []
    for name in res:
        if name in seen:
            continue
        cur, via = name, None                    # walk to an end of the chain
        for _ in range(len(res)):
            nxt = [n for n in res[cur][0][:2] if n in inner and n != via]
            if not nxt:
                break
            via, cur = nxt[0], across(nxt[0], cur)
        nodes = res[cur][0]
        start = nodes[0] if via is None else (nodes[1] if nodes[0] == via else nodes[0])
        first, node, total = cur, start, 0.0
        while True:                              # and along it to the other end
            nodes, _, p = res[cur]
            seen.add(cur)
            total += float(p["l"])
            far = nodes[1] if nodes[0] == node else nodes[0]
            if far not in inner:
                break
            moved[far] = start
            node, cur = far, across(far, cur)
        nodes, model, p = res[first]
        p = dict(p, l=f"{total:.6g}")
        joined.append(" ".join([first, start, far, *nodes[2:], model] + [f"{k}={v}" for k, v in p.items()]))
    recapped = []
    for line in caps:
        t = line.split()
        t[1], t[2] = moved.get(t[1], t[1]), moved.get(t[2], t[2])
        recapped.append(" ".join(t))
    return others + joined, recapped


def lump(caps):
    """Couplings under CMIN to ground at both nets; one capacitor per pair of nets."""
    pair = collections.Counter()
    for line in caps:
        t = line.split()
        a, b, v = t[1], t[2], num(t[3])
        if v <= 0 or a == b:
            continue
        if v < CMIN and GROUND not in (a, b):
            pair[(a, GROUND)] += v
            pair[(b, GROUND)] += v
        else:
            pair[tuple(sorted((a, b)))] += v
    return [f"C{i} {a} {b} {v * 1e15:.6g}f" for i, ((a, b), v) in enumerate(sorted(pair.items()))]


def schematic_devices(cell):
    """The kit devices written directly in the cell's .subckt (not in its sub-cells), as token lists."""
    text, inside, out = pathlib.Path(f"spice/{cell}.spice").read_text().splitlines(), False, []
    for line in text:
        f = line.split()
        if not f:
            continue
        if f[0].lower() == ".subckt":
            inside = f[1] == cell
        elif f[0].lower() == ".ends":
            inside = False
        elif inside and f[0][0] in "+" and out:
            out[-1] += f[1:]
        elif inside and f[0][0] in "xX" and any(t.startswith("sky130_fd_pr__") for t in f):
            out.append(f)
    return out


def key(nodes, model, p):
    """What a drawn device and a schematic device share when they are the same one."""
    m = float(p.get("m", 1))
    if "cap_mim" in model:
        return model, tuple(nodes), round(float(p["w"]) * float(p["l"]) * m, 3)
    if "res_" in model:
        return model, frozenset(nodes[:2])
    d, g, s, b = nodes
    return model, g, b, frozenset((d, s)), float(p["l"]), round(float(p["w"]) * m, 3)


def rename(out, cell):
    """Give each merged device its schematic instance name where exactly one matches, so that
    benches that read a device's parameters (@c.xr.xcfp.c1[capacitance]) find it."""
    sch = collections.defaultdict(list)
    for tokens in schematic_devices(cell):
        _, nodes, model, p = split(tokens)
        sch[key(nodes, model, p)].append(tokens[0])
    drawn = collections.Counter(key(*split(line.split())[1:]) for line in out)
    named = []
    for line in out:
        t = line.split()
        k = key(*split(t)[1:])
        if len(sch.get(k, ())) == 1 and drawn[k] == 1:
            t[0] = sch[k][0]
        named.append(" ".join(t))
    return named


def ports(cell):
    text = pathlib.Path(f"spice/{cell}.spice").read_text().splitlines()
    for i, line in enumerate(text):
        f = line.split()
        if len(f) > 1 and f[0].lower() == ".subckt" and f[1] == cell:
            names = f[2:]
            for cont in text[i + 1:]:
                if not cont.startswith("+"):
                    break
                names += cont[1:].split()
            return [n for n in names if "=" not in n]
    sys.exit(f"no .subckt {cell} in spice/{cell}.spice")


def main(cell, gds_dir="build/gds", out_dir="build/merged"):
    gds = pathlib.Path(gds_dir, f"{cell}.gds").resolve()
    work = pathlib.Path(out_dir, f"{cell}.work")
    work.mkdir(parents=True, exist_ok=True)
    (work / "extract.tcl").write_text(TCL.format(gds=gds, cell=cell))
    rc = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/magic/sky130A.magicrc")
    with open(work / "extract.log", "w") as log:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc, "extract.tcl"], cwd=work,
                       stdout=log, stderr=subprocess.STDOUT, check=True)
    merged, caps = devices(work / "merged.spice")
    units, _ = devices(work / "units.spice")

    # MOS: junction areas and perimeters of each merged group, summed per net over its units
    groups = collections.defaultdict(lambda: {"n": 0, "a": collections.Counter(), "p": collections.Counter()})
    for tokens in units:
        _, nodes, model, p = split(tokens)
        if "ad" not in p:
            continue
        gr = groups[mos_key(nodes, model, p)]
        gr["n"] += 1
        gr["a"][nodes[0]] += num(p["ad"])
        gr["a"][nodes[2]] += num(p["as"])
        gr["p"][nodes[0]] += num(p["pd"])
        gr["p"][nodes[2]] += num(p["ps"])
    out, mims = [], collections.OrderedDict()
    for tokens in merged:
        name, nodes, model, p = split(tokens)
        if "ad" in p:                                   # a MOS
            m = int(p.pop("m", "1"))
            gr = groups[mos_key(nodes, model, p)]
            if gr["n"] != m:
                sys.exit(f"{name}: Magic merged {m} units, the unit netlist has {gr['n']}")
            d, s = nodes[0], nodes[2]
            if d == s == nodes[1]:                      # a dummy: its own strips, not the net's
                w = float(p["w"])
                p["ad"] = p["as"] = f"{0.75 * STRIP * w:.6g}"
                p["pd"] = p["ps"] = f"{(w + 3 * STRIP) / 2:.6g}"
            else:
                p["ad"] = f"{gr['a'][d] / m:.6g}"
                p["as"] = f"{gr['a'][s] / m:.6g}"
                p["pd"] = f"{gr['p'][d] / m:.6g}"
                p["ps"] = f"{gr['p'][s] / m:.6g}"
            if m > 1:
                p["m"], p["mult"] = str(m), str(m)
            out.append(" ".join([name] + nodes + [model] + [f"{k}={v}" for k, v in p.items()]))
        elif "cap_mim" in model:                        # top plate first, as Magic writes it
            key = (tuple(nodes), model, p["w"], p["l"])
            mims.setdefault(key, [name, 0])[1] += 1
        else:
            out.append(" ".join(tokens))
    for (nodes, model, w, l), (name, n) in mims.items():
        mult = f" m={n} mult={n}" if n > 1 else ""
        out.append(" ".join([name, *nodes, model, f"w={w}", f"l={l}"]) + mult)

    out, caps = series(out, caps, set(ports(cell)))
    caps = lump(caps)
    out = rename(out, cell)
    # metal that reaches no device (a drawing slip) would float at DC: refuse it
    dev_nets = {t for tokens in units for t in split(tokens)[1]}
    floating = sorted({t for line in caps for t in line.split()[1:3]} - dev_nets)
    if floating:
        sys.exit(f"nets that reach no device: {' '.join(floating)}")
    pl = ports(cell)
    nets = {t for line in out + caps for t in line.split()[1:3]}
    missing = [n for n in pl if n not in nets]
    if missing:
        sys.exit(f"ports not found in the layout's nets (labels?): {' '.join(missing)}")
    dst = pathlib.Path(out_dir, f"{cell}.spice")
    with open(dst, "w") as f:
        f.write(f"* {cell}: merged extraction of {gds_dir}/{cell}.gds (layout/extract.py)\n")
        f.write(f"* {len(units)} drawn devices written as {len(out)}; {len(caps)} wiring capacitances\n")
        f.write(f".subckt {cell} {' '.join(pl)}\n")
        f.write("\n".join(out + caps) + "\n")
        f.write(f".ends {cell}\n")
    print(f"{dst}: {len(units)} devices -> {len(out)}, {len(caps)} capacitances")


if __name__ == "__main__":
    if not 2 <= len(sys.argv) <= 4:
        sys.exit(__doc__)
    main(*sys.argv[1:])
