#!/usr/bin/env python3
"""Write an ngspice model header for SKY130 at one process corner, supply and temperature.

Used by the make targets (size, sim, calib) outside signoff; signoff runs give their own
$SIGNOFF_HEADER. The header loads the kit's combined model files one by one (the combined
library's own .lib call is several times slower) with mismatch off.

    python3 benches/lib/header.py OUT --process tt --vdd 1.8 --temp 27 [--rescap typical]
"""
import argparse
import os
import sys

# The kit's resistor/capacitor corner that belongs with each process corner, as in the
# specification's corner table (ss with high passives, ff with low ones).
RESCAP = {"tt": "typical", "ss": "high", "ff": "low", "sf": "typical", "fs": "typical"}


def header(process, vdd, temp, rescap=None, params=None):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    base = f"{pdk}/sky130A/libs.tech/combined"
    if not os.path.isdir(base):
        sys.exit(f"header.py: no SKY130 combined models at {base}")
    rc = rescap or RESCAP[process]
    passive = {"typical": "nom", "high": "high", "low": "low"}[rc]
    lines = [f"* SKY130 {process}, {vdd} V, {temp} C, passives {rc} (benches/lib/header.py)",
             ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for f in (f"parameters_fet_{process}", f"parameters_res_{passive}", f"parameters_cap_{passive}",
              "models_global", "models_fet", "models_bjt", "models_diodes", "models_resistors",
              "models_capacitors"):
        lines.append(f".include {base}/continuous/{f}.spice")
    lines.append(f".include {base}/corners/{process}.spice")
    lines.append(f".include {base}/corners/{process}/specialized_cells.spice")
    rcname = f"res_{rc}__cap_{rc}"
    lines.append(f".include {base}/rescap/{rcname}.spice")
    lines.append(f".include {base}/rescap/{rcname}__lin.spice")
    lines.append(f".temp {temp}")
    p = {"vdd": vdd, "vrefp": 1.3, "vrefn": 0.5, "vcm": 0.9}
    p.update(params or {})
    for k, v in p.items():
        lines.append(f".param {k}={v}")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    ap = argparse.ArgumentParser()
    ap.add_argument("out")
    ap.add_argument("--process", default="tt")
    ap.add_argument("--vdd", type=float, default=1.8)
    ap.add_argument("--temp", type=float, default=27)
    ap.add_argument("--rescap", default=None)
    a = ap.parse_args()
    with open(a.out, "w") as fh:
        fh.write(header(a.process, a.vdd, a.temp, a.rescap))
