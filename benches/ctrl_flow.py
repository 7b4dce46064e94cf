#!/usr/bin/env python3
"""ctrl_flow: the controller (rtl/mgs_ctrl.sv as it stands) through the stock OpenROAD flow for
sky130hd (flow/run.sh) in build/ctrl_flow, then its figures from the flow's logs and the
per-corner reports of flow/report.tcl.

Prints `name = number`: failures (steps that did not run, reports missing or not read),
setup and hold slack (ns) at the slow corner (ss 100 C 1.60 V, max RC) and the fast corner
(ff -40 C 1.95 V, min RC), both with the SDC's 5% derates, routing DRC violations, total power
(uW) at typical (tt 25 C 1.80 V, nominal RC, 160 MHz, default activity), die and cell area
(um^2), and the comparator loop at the slow corner: cmp_clk as a forwarded clock on its port,
the decision 2 ns (comp_delay's limit) after its rise, into the falling-edge SAR register.
Exits non-zero when failures > 0: a check that can't run fails.
"""
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "ctrl_flow"
BASE = "sky130hd/mgs_ctrl/base"
# every step of the flow leaves its log; a missing one is a step that did not run
STEPS = ["1_2_yosys", "2_1_floorplan", "2_3_floorplan_tapcell", "2_4_floorplan_pdn",
         "3_3_place_gp", "3_4_place_resized", "3_5_place_dp", "4_1_cts", "5_1_grt",
         "5_2_route", "5_3_fillcell", "6_report"]
CORNERS = ["slow", "fast", "typical", "loop"]
KEYS = ["setup_slack_ns", "hold_slack_ns", "setup_slack_in_ns", "setup_slack_reg_ns",
        "setup_slack_out_ns", "hold_slack_in_ns", "hold_slack_reg_ns", "hold_slack_out_ns",
        "setup_slack_cmp_ns", "hold_slack_cmp_ns",
        "max_slew_violations", "max_cap_violations", "power_uw", "die_area_um2",
        "cell_area_um2", "instances"]

failures = []


def fail(why):
    failures.append(why)
    print(f"# failure: {why}")


def read_report(corner):
    """key = number lines of one corner's report; every line must parse."""
    path = WORK / f"report_{corner}.txt"
    if not path.is_file():
        fail(f"{path.name} missing")
        return {}
    got = {}
    for line in path.read_text().splitlines():
        m = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if not m:
            fail(f"{path.name}: unparsed line {line!r}")
            continue
        key, value = m.groups()
        if key == "corner":
            if value != corner:
                fail(f"{path.name}: corner {value}")
            continue
        try:
            got[key] = float(value)
        except ValueError:
            fail(f"{path.name}: {key} = {value} is not a number")
    for key in KEYS:
        if key not in got:
            fail(f"{path.name}: no {key}")
    return got


def route_drc():
    """DRC violations left by the detailed router: its last count, checked against its report."""
    log = WORK / "logs" / BASE / "5_2_route.log"
    rpt = WORK / "reports" / BASE / "5_route_drc.rpt"
    if not log.is_file() or not rpt.is_file():
        fail("route log or DRC report missing")
        return None
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)", log.read_text())
    if not counts:
        fail("route log: no final violation count")
        return None
    listed = len(re.findall(r"^\s*violation type:", rpt.read_text(), re.M))
    if listed != int(counts[-1]):
        fail(f"route: log says {counts[-1]} violations, report lists {listed}")
    return int(counts[-1])


def main():
    run = subprocess.run(["bash", str(ROOT / "flow" / "run.sh"), str(WORK)], cwd=ROOT,
                         stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    sys.stdout.write("".join(f"# {line}\n" for line in run.stdout.splitlines()[-40:]))
    if run.returncode:
        fail(f"flow/run.sh exited {run.returncode}")
    for step in STEPS:
        if not (WORK / "logs" / BASE / f"{step}.log").is_file():
            fail(f"step {step} left no log")
    for name in ("1_2_yosys.v", "6_final.odb", "6_final.gds"):
        if not (WORK / "results" / BASE / name).is_file():
            fail(f"result {name} missing")
    drc = route_drc()
    rep = {c: read_report(c) for c in CORNERS}
    wall = re.search(r"wall (\d+) s", (WORK / "wall.txt").read_text()) if (WORK / "wall.txt").is_file() else None

    print(f"failures = {len(failures)}")
    if drc is not None:
        print(f"drc_violations = {drc}")
    for corner in ("slow", "fast"):
        for key in KEYS[:10] + ["max_slew_violations", "max_cap_violations"]:
            if key in rep[corner]:
                print(f"{key.replace('_ns', '')}_{corner}{'_ns' if key.endswith('_ns') else ''} = {rep[corner][key]:g}")
    typ = rep["typical"]
    for key, name in (("setup_slack_ns", "setup_slack_typical_ns"), ("hold_slack_ns", "hold_slack_typical_ns"),
                      ("power_uw", "power_uw"), ("die_area_um2", "area_um2"),
                      ("cell_area_um2", "cell_area_um2"), ("instances", "instances")):
        if key in typ:
            print(f"{name} = {typ[key]:g}")
    loop = rep["loop"]
    for key, name in (("setup_slack_cmp_ns", "cmp_loop_setup_slack_slow_ns"),
                      ("hold_slack_cmp_ns", "cmp_loop_hold_slack_slow_ns")):
        if key in loop:
            print(f"{name} = {loop[key]:g}")
    if wall:
        print(f"wall_s = {wall.group(1)}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
