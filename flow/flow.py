"""Bench `flow`: tamsel_ctrl through OpenROAD-flow-scripts' stock flow for ihp-sg13g2, its
routed timing at the slow and fast Liberty corners, and the kit's KLayout DRC on its GDS.

    python flow/flow.py [--out DIR]
    python flow/flow.py --out RUN --plot doc/plots/flow_layout.png

Works in $SIGNOFF_DIR (or --out, a folder under build/flow/); nothing is written into the
repository or into $FLOW_HOME. Steps, each of which must run to its end:
1. ORFS `make finish` with flow/config.mk and WORK_HOME the run folder (TMPDIR /tmp, TERM set,
   so that Yosys's abc does not hang).
2. flow/timing.tcl in one openroad session a corner, slow then fast: the routed database, the
   committed SDC, the flow's extracted SPEF, clocks propagated, a 5 % derate (early 0.95, late
   1.05). Its log gives the worst setup and hold slack (recovery and removal included).
3. The detailed router's violations: its metrics and its report must agree.
4. The kit's run_drc.py (two parts at once) on a copy of the flow's GDS in which every pin
   shape is also drawn, global density left out (a block has no fill; the chip's fill pass
   meets it). Every marker in its database counts.
Prints setup_slack_ns and hold_slack_ns (worst over both corners), drc_violations (router and
KLayout, each also on its own line), cells and area, and the cost lines. Exits non-zero when a
step or a reading fails. With --plot it only shrinks the flow's own picture of a run's routed
block (final_all) into a small PNG.
"""

import argparse
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ET
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
CONFIG = FLOW / "config.mk"
SDC = FLOW / "tamsel_ctrl.sdc"
DESIGN = "tamsel_ctrl"
PLATFORM = "ihp-sg13g2"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LIB = FLOW_HOME / "platforms" / PLATFORM / "lib"
CORNERS = {"slow": LIB / "sg13g2_stdcell_slow_1p08V_125C.lib",
           "fast": LIB / "sg13g2_stdcell_fast_1p32V_m40C.lib"}
RUN_DRC = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"
DRC_PARTS = 2
PIN_TO_DRAWING = 2           # IHP stream: pin shapes on datatype 2, drawing on 0
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


# READINGS
def read_slack(log):
    """Worst setup and hold slack (ns) from one corner's timing log."""
    found = {}
    for kind in ("max", "min"):
        lines = re.findall(rf"^worst slack {kind} (\S+)\s*$", log, re.M)
        if len(lines) != 1:
            raise FlowError(f"timing log: {len(lines)} 'worst slack {kind}' lines, not one")
        if not re.fullmatch(NUMBER, lines[0]):
            raise FlowError(f"timing log: worst slack {kind} reads '{lines[0]}'")
        found[kind] = float(lines[0])
    return found["max"], found["min"]


def worst_over_corners(slacks):
    """The least setup and the least hold slack over the corners {name: (setup, hold)}."""
    missing = [c for c in CORNERS if c not in slacks]
    if missing:
        raise FlowError(f"no timing at corner {', '.join(missing)}")
    setup = min(slacks, key=lambda c: slacks[c][0])
    hold = min(slacks, key=lambda c: slacks[c][1])
    return slacks[setup][0], setup, slacks[hold][1], hold


def read_cells(log):
    """Cells (fill left out) and their area in um2 from a timing log."""
    m = re.search(rf"^tamsel_cells (\d+) area ({NUMBER})\s*$", log, re.M)
    if not m:
        raise FlowError("timing log: no cell count")
    return int(m.group(1)), float(m.group(2))


def router_violations(metrics, report):
    """The detailed router's final violation count: its metrics and its report must agree."""
    try:
        count = json.loads(metrics)["detailedroute__route__drc_errors"]
    except (ValueError, KeyError, TypeError) as err:
        raise FlowError(f"route metrics: no final violation count ({err})") from err
    if not isinstance(count, int) or count < 0:
        raise FlowError(f"route metrics: violation count reads {count!r}")
    listed = len(re.findall(r"^\s*violation type:", report, re.M))
    if listed != count:
        raise FlowError(f"route report lists {listed} violations, its metrics {count}")
    return count


def klayout_markers(lyrdb):
    """Markers by rule in a KLayout report database."""
    try:
        root = ET.fromstring(lyrdb)
    except ET.ParseError as err:
        raise FlowError(f"DRC database: {err}") from err
    if root.tag != "report-database" or root.find("items") is None:
        raise FlowError("DRC database: no items section")
    rules = Counter()
    for item in root.find("items"):
        rule = (item.findtext("category") or "").strip().strip("'")
        if not rule:
            raise FlowError("DRC database: a marker with no rule")
        rules[rule] += 1
    return rules


# STEPS
def run(cmd, cwd, log, env=None):
    """One tool run to its end; its output goes to log."""
    t0 = time.time()
    with open(log, "w") as out:
        rc = subprocess.run(cmd, cwd=cwd, env=env, stdout=out, stderr=subprocess.STDOUT,
                            stdin=subprocess.DEVNULL).returncode
    if rc != 0:
        tail = "\n".join(Path(log).read_text(errors="replace").splitlines()[-15:])
        raise FlowError(f"{' '.join(map(str, cmd[:3]))} ... exited {rc} (log {log}):\n{tail}")
    return time.time() - t0


def flow_env():
    env = dict(os.environ)
    env["TMPDIR"] = "/tmp"
    env.setdefault("TERM", "dumb")
    env["FLOW_HOME"] = str(FLOW_HOME)
    for key in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL"):
        env.pop(key, None)
    return env


def stock_flow(work):
    return run(["make", "-f", str(FLOW_HOME / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
                f"WORK_HOME={work}", "finish"], work, work / "flow.log", flow_env())


def timing(work, results):
    slacks = {}
    cells = None
    for corner, lib in CORNERS.items():
        env = flow_env()
        env.update(TIMING_LIB=str(lib), TIMING_ODB=str(results / "6_final.odb"),
                   TIMING_SPEF=str(results / "6_final.spef"), TIMING_SDC=str(SDC),
                   TIMING_REPORT=str(work / f"timing_{corner}.rpt"))
        log = work / f"timing_{corner}.log"
        run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit",
             str(FLOW / "timing.tcl")], work, log, env)
        text = log.read_text(errors="replace")
        slacks[corner] = read_slack(text)
        cells = read_cells(text)
        print(f"setup_slack_{corner}_ns = {slacks[corner][0]:.4f}")
        print(f"hold_slack_{corner}_ns = {slacks[corner][1]:.4f}")
    return slacks, cells


def drc_copy(gds, out):
    """A copy of the GDS in which every pin shape is drawn too; returns pin shapes added."""
    import gdstk
    lib = gdstk.read_gds(str(gds))
    tops = lib.top_level()
    if len(tops) != 1 or tops[0].name != DESIGN:
        raise FlowError(f"{gds}: top cells {[c.name for c in tops]}, not {DESIGN}")
    added = 0
    for cell in lib.cells:
        pins = [p for p in cell.polygons if p.datatype == PIN_TO_DRAWING]
        for layer in sorted({p.layer for p in pins}):
            mine = [p for p in pins if p.layer == layer]
            drawn = [p for p in cell.polygons if p.layer == layer and p.datatype == 0]
            bare = gdstk.boolean(mine, drawn, "not", layer=layer, datatype=0)
            added += len(bare)
            for p in mine:
                cell.add(gdstk.Polygon(p.points, layer=layer, datatype=0))
    lib.write_gds(str(out))
    return added


def klayout_drc(work, gds):
    drc = work / "drc"
    shutil.rmtree(drc, ignore_errors=True)
    drc.mkdir()
    copy = drc / f"{DESIGN}.gds"
    bare = drc_copy(gds, copy)
    print(f"pin shapes not drawn in the flow's GDS: {bare}")
    python = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
    # run_drc.py exits 1 on any marker: its database is read either way
    with open(drc / "run_drc.log", "w") as out:
        rc = subprocess.run([python, str(RUN_DRC), f"--path={copy}", f"--topcell={DESIGN}",
                             f"--run_dir={drc / 'run'}", f"--mp={DRC_PARTS}", "--no_density"],
                            cwd=drc, stdout=out, stderr=subprocess.STDOUT,
                            stdin=subprocess.DEVNULL).returncode
    dbs = sorted((drc / "run").glob(f"*{DESIGN}_full.lyrdb"))
    if len(dbs) != 1:
        tail = "\n".join((drc / "run_drc.log").read_text(errors="replace").splitlines()[-15:])
        raise FlowError(f"KLayout DRC wrote {len(dbs)} full databases, not one:\n{tail}")
    log = (drc / "run_drc.log").read_text(errors="replace")
    if not re.search(r"Total DRC Run time", log):
        raise FlowError("KLayout DRC did not run to its end (drc/run_drc.log)")
    markers = klayout_markers(dbs[0].read_text(errors="replace"))
    if rc != (1 if markers else 0):
        raise FlowError(f"KLayout DRC exited {rc} with {sum(markers.values())} markers")
    return markers


def layout_plot(work, out, size=480):
    """The flow's own picture of the routed block (final_all), made small for doc/plots."""
    from PIL import Image
    src = work / "reports" / PLATFORM / DESIGN / "base" / "final_all.webp.png"
    if not src.is_file():
        raise FlowError(f"{src} is missing")
    img = Image.open(src).convert("RGB").resize((size, size), Image.LANCZOS)
    img.quantize(colors=64).save(out, optimize=True)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"))
    ap.add_argument("--plot", help="only write the layout picture of the run in --out to PLOT")
    args = ap.parse_args()
    if not args.out:
        raise FlowError("no run folder: set SIGNOFF_DIR or --out")
    work = Path(args.out).resolve()
    if args.plot:
        layout_plot(work, Path(args.plot))
        return
    if work == FLOW_HOME.resolve() or FLOW_HOME.resolve() in work.parents:
        raise FlowError(f"the run folder {work} lies in $FLOW_HOME")
    work.mkdir(parents=True, exist_ok=True)
    for stale in ("logs", "objects", "reports", "results", "drc"):
        shutil.rmtree(work / stale, ignore_errors=True)
    t0 = time.time()
    runs = 0

    # stock flow
    stock_flow(work)
    runs += 1
    results = work / "results" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    print(f"flow: ORFS make finish, {PLATFORM}, run folder {work}")

    # timing
    slacks, (cells, area) = timing(work, results)
    runs += len(CORNERS)
    setup, setup_at, hold, hold_at = worst_over_corners(slacks)
    print(f"cells: {cells} (fill left out), area {area:.0f} um2")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"worst setup at {setup_at}, worst hold at {hold_at}; 5 % derate, extracted SPEF")

    # routing and DRC
    for need in (logs / "5_2_route.json", reports / "5_route_drc.rpt", results / "6_final.gds"):
        if not need.is_file():
            raise FlowError(f"{need} is missing")
    routed = router_violations((logs / "5_2_route.json").read_text(errors="replace"),
                               (reports / "5_route_drc.rpt").read_text(errors="replace"))
    markers = klayout_drc(work, results / "6_final.gds")
    runs += 1
    for rule, n in sorted(markers.items()):
        print(f"miss: DRC rule {rule}: {n} markers")
    print(f"router_violations = {routed}")
    print(f"klayout_drc_violations = {sum(markers.values())}")
    print(f"drc_violations = {routed + sum(markers.values())}")

    # cost: one point a tool run (flow, two timing sessions, DRC)
    seconds = time.time() - t0
    cpu = sum(getattr(resource.getrusage(who), f) for who in
              (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN) for f in ("ru_utime", "ru_stime"))
    print(f"wall_minutes = {seconds / 60:.1f}")
    print(f"sim_points = {runs}")
    print(f"ms_per_point = {1000.0 * seconds / runs:.3f}")
    print(f"sim_runs = {runs}")
    print(f"core_minutes = {cpu / 60:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, ValueError) as err:
        print(f"flow bench failed: {err}", file=sys.stderr)
        sys.exit(1)
