"""Write doc/datasheet.md from one sign-off run's tables, the top netlist, the logic and the plots.

    python benches/datasheet.py --run "TEXT" [--spec build/signoff/tamsel/spec]
        [--array-spec build/signoff/array/spec] [--ref-floor-dbc -150] [--out doc/datasheet.md]

TEXT names the run (command, date, time UTC). A missing or garbled table, a row of a
configuration absent from its run's table, a missing plot or a port with no words stops the
script with an error, and nothing is written.
"""

import argparse
import csv
import json
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import make_params  # noqa: E402
from model import loop as mloop  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
import results  # noqa: E402

CONFIG = "signoff/tamsel.toml"
ARRAY_CONFIG = "signoff/array.toml"
LAYOUT_KEYS = ("layout", "extracted", "parasitics", "netlist")
REF_FLOOR_DBC = -150.0       # dBc/Hz at 156.25 MHz, an assumed flat floor
JITTER_BAND = (10e3, 40e6)   # Hz, the jitter row's band
NOISE_POINTS = 2000

MODEL_BENCHES = {"model"}

# Benches whose cells do not tell what the figure ran on
BENCH_WORDS = {
    "logic": "RTL (Verilator) against a behavioural analog",
    "loop_ideal": "behavioural loop: every block behavioural but the filter ({netlist})",
    "flow": "the logic's routed layout (OpenROAD flow)",
}

# Figures of bench loop, by the run that gives them (Closed loop design notes, The runs)
SETTLING = ("settling run: oscillator and dividers behavioural, fitted at that corner to "
            "transistor runs, the other blocks on transistors (bench loop: {netlist})")
FIGURE_WORDS = {
    "loop.freq_err_ppm": SETTLING + "; printed only when the whole top's held and step runs "
                                    "count 16 with the right sign",
    "loop.phase_drift_ps_per_cycle": SETTLING,
    "loop.spur_dbc": "whole top on transistors, held run ({netlist})",
    "loop.power_mw": "whole top on transistors, held run ({netlist})",
    "loop.step_err_pct": "whole top on transistors, step run ({netlist}), against the model",
}

# Top netlist's pins by bus: direction, level, meaning
TOP_PINS = {
    "ref": ("in", "{logic}", "reference clock, {f_ref}, to the PFD"),
    "fbclk": ("out", "{logic}", "divided feedback clock to tamsel_ctrl's fbclk: {f_ref} in lock, "
                                "up to 281.25 MHz in the band search"),
    "clk": ("out", "{logic}", "the 30 phases at {f_out}; clk k+1 rises T/30 ({lsb}) after clk k "
                              "(mode -2's order), clk k+15 is clk k inverted; each specified into "
                              "its picker load, 30 fF to ground"),
    "bias_en": ("in", "{logic}", "bias enable"),
    "ring_en": ("in", "{logic}", "ring bias lines, released in order 0 to 4 by the mode preset"),
    "band": ("in", "{logic}", "band code of the band DAC (codes rise with frequency)"),
    "icp": ("in", "{logic}", "pump current code, ~14 % a code"),
    "cp_en": ("in", "{logic}", "charge pump enable"),
    "hold": ("in", "{logic}", "V_CTRL held (band search and gain trim)"),
    "hold_sel": ("in", "{logic}", "held level: 00 V_MID, 01 V_A, 10 V_B, 11 V_MID"),
    "div_rst": ("in", "{logic}", "active-high reset of the feedback divide-by-four; tamsel_ctrl has "
                                 "no output for it: tie it low or drive it from the system's reset "
                                 "(the divider counts from any state; the benches hold it high at "
                                 "the start and release it to align their runs)"),
    "mode": ("out", "{logic}", "mode sampler's bits; mode -2 reads mode0 = 1, mode1 = 0"),
    "vc_lo": ("out", "{logic}", "high while V_CTRL is below V_LO"),
    "vc_hi": ("out", "{logic}", "high while V_CTRL is above V_HI"),
    "perr": ("out", "{logic}", "PFD phase-error flag, registered on ref's rising edge: high for "
                               "the next reference period after a cycle with up xor dn high for "
                               "more than ~0.85 ns"),
    "vctrl": ("analog", "0 to {vdda_nom}", "V_CTRL, brought out for the benches only; leave open"),
    "vdda": ("supply", "{vdda}", "analog supply"),
    "vddd": ("supply", "{vddd}", "logic supply: phase buffers, PFD, divide-by-four, shifters"),
    "vss": ("ground", "0 V", "ground and substrate"),
}

# tamsel_ctrl's ports: meaning (all are 1.2 V CMOS)
RTL_PINS = {
    "clk": "78.125 MHz (ref/2): the sequence and the registers",
    "rst_n": "asynchronous active-low reset",
    "refclk": "the reference that feeds the PFD: count windows and the lock rule",
    "psel": "APB3 select", "penable": "APB3 enable", "pwrite": "APB3 write",
    "paddr": "APB3 word address", "pwdata": "APB3 write data",
    "prdata": "APB3 read data", "pready": "APB3 ready (always high)",
    "pslverr": "APB3 error: outside the six registers or not word-aligned",
    "fbclk": "the top's fbclk",
    "perr": "the top's perr",
    "mode": "the top's mode0, mode1",
    "vc_hi": "the top's vc_hi", "vc_lo": "the top's vc_lo",
    "bias_en": "to the top's bias_en", "ring_en": "to the top's ring_en0 .. ring_en4",
    "band": "to the top's band0 .. band3", "icp": "to the top's icp0 .. icp2",
    "cp_en": "to the top's cp_en", "hold": "to the top's hold",
    "hold_sel": "to the top's hold_sel0, hold_sel1",
}

# Committed plots, each with the run that drew it (README, Results; the design notes)
PLOTS = (
    ("tuning_curves.png", "tuning curves",
     "Tuning curves of the 16 bands over the V_CTRL window: bench array in the CI run of "
     "2026-12-22 14:42 UTC (commit 778e8b9), every corner at both ends, on the extracted array."),
    ("lock_transient.png", "lock transient at tt",
     "Lock transient at tt: bench loop's settling run in the CI run of 2026-12-22 14:42 UTC "
     "(oscillator and dividers behavioural, fitted to the extracted array's runs)."),
    ("phase_noise_estimate_tt.png", "phase noise by source at tt, an estimate",
     "Phase noise by source at tt, both ends, an estimate (ISF and .noise through the model): "
     "bench model on 2026-12-21, on the schematic array (`python model/plot.py` on the two tt "
     "runs' phase_noise.json)."),
    ("step_response.png", "step response at tt",
     "Response to a 100 ps reference step at tt: bench loop's step run in the CI run of "
     "2026-12-22 14:42 UTC (whole top on transistors, extracted array), 40 followed cycles "
     "against the model with the control path's delay."),
    ("array_layout.png", "layout of the array",
     "Layout of the array: `layout/array_gds.py --png` on the drawing of 2026-12-22 00:16 UTC "
     "(second pass)."),
)


class DatasheetError(RuntimeError):
    pass


# CONFIGURATION

def load(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except OSError as err:
        raise DatasheetError(f"{path}: {err}") from err


def config_files(root, config):
    """The configuration and the files it includes, in order."""
    first = Path(root) / config
    inc = load(first).get("include", [])
    inc = [inc] if isinstance(inc, str) else inc
    return [first] + [Path(root) / p for p in inc]


def limits_of(files):
    """The locked limits file among a configuration's files."""
    found = [f for f in files if f.name.endswith(".limits.toml")]
    if len(found) != 1:
        raise DatasheetError(f"{files[0]} includes {len(found)} limits files, not one")
    return found[0]


def spec_rows(path):
    """[{name, about, unit, figure, stretch, at}] of one file, in order."""
    extra = {r["name"]: r for r in load(path).get("spec", [])}
    return [{"name": name, "about": about, "unit": unit, "figure": extra[name].get("figure", ""),
             "stretch": bool(extra[name].get("stretch")), "at": extra[name].get("at", {})}
            for name, about, unit in results.rows_of(Path(path))]


def benches(files):
    """{bench: [cells]} over the files."""
    out = {}
    for f in files:
        for b in load(f).get("bench", []):
            cells = b.get("cell", [])
            out[b["name"]] = [cells] if isinstance(cells, str) else list(cells)
    return out


def extracted_cells(files):
    """Cells simulated from a layout or a given netlist: a layout key set on the cell, or on
    [library] and not taken away by the cell."""
    lib, own = {}, {}
    for f in files:
        data = load(f)
        lib.update(data.get("library", {}))
        for c in data.get("cell", []):
            own[c["name"]] = c
    out = set()
    for name in set(lib.get("cells", [])) | set(own):
        entry = own.get(name, {})
        if any(entry.get(k, lib.get(k) if name in lib.get("cells", []) else None)
               for k in LAYOUT_KEYS):
            out.add(name)
    return out


# SOURCE OF A FIGURE

def netlist_words(cells, extracted):
    """What a bench's cells ran as, or None for a bench with no cells."""
    if not cells:
        return None
    ext = [c for c in cells if c in extracted]
    rest = [c for c in cells if c not in extracted]
    if ext and rest:
        return f"transistors: {', '.join(ext)} extracted, other blocks schematic"
    if ext:
        return f"transistors: {', '.join(ext)} extracted"
    return "transistors: schematic"


def has_schematic(cells, extracted):
    return any(c not in extracted for c in cells)


def source_of(figure, bench_cells, extracted):
    """Where a row's figure comes from: model, schematic or extracted, in words."""
    bench = figure.split(".", 1)[0]
    if bench not in bench_cells:
        return f"not built yet: no bench {bench}"
    words = netlist_words(bench_cells[bench], extracted)
    inner = (words or "").removeprefix("transistors: ")
    if bench in MODEL_BENCHES:
        return ("model (fitted to the benches at that corner" + (f"; {inner}" if words else "")
                + ")")
    if figure in FIGURE_WORDS:
        return FIGURE_WORDS[figure].format(netlist=inner or "no cells")
    if bench in BENCH_WORDS:
        return BENCH_WORDS[bench].format(netlist=inner or "no cells")
    return words or f"bench {bench}, which lists no cells"


# RUN TABLES

def read_values(path):
    """{row: [(where, value, netlist)]} from values.csv."""
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    out = {}
    with open(path, newline="") as f:
        reader = csv.DictReader(f)
        if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(
                reader.fieldnames):
            raise DatasheetError(f"{path}: header {reader.fieldnames}, not signoff's")
        for r in reader:
            try:
                value = float(r["value"])
            except (TypeError, ValueError) as err:
                raise DatasheetError(f"{path}: row {r.get('row')}: value {r.get('value')!r}") \
                    from err
            if not math.isfinite(value):
                raise DatasheetError(f"{path}: row {r['row']}: value {value}")
            out.setdefault(r["row"], []).append((r["where"], value, r["netlist"]))
    return out


def run_rows(spec_dir, files, bench_cells, extracted):
    """Every row of the files, with its cells in the run's table.md; fails on any row absent."""
    table = results.read_table(Path(spec_dir) / "table.md")
    values = read_values(Path(spec_dir) / "values.csv")
    groups, missing, abouts = [], [], {}
    for f in files:
        rows = spec_rows(f)
        for r in rows:
            if r["about"] in abouts:
                raise DatasheetError(f"rows {abouts[r['about']]} and {r['name']} share their "
                                     "words, by which table.md names a row")
            abouts[r["about"]] = r["name"]
            cells = table.get(r["about"])
            if cells is None:
                missing.append(r["name"])
                continue
            _, limit, worst, unit, where, least, greatest, status = cells[:8]
            r.update(limit=limit, worst=worst, where=where, least=least, greatest=greatest,
                     status=status, values=values.get(r["name"], []),
                     source=source_of(r["figure"], bench_cells, extracted))
            check_row(r, bench_cells, extracted)
        if rows:
            groups.append((f, rows))
    if missing:
        raise DatasheetError(f"{Path(spec_dir) / 'table.md'} lacks the rows {', '.join(missing)}")
    return groups


def check_row(r, bench_cells, extracted):
    """The table's status against values.csv and against the cells the configuration lists."""
    status = r["status"]
    measured = not status.startswith("not measured")
    if measured != bool(r["values"]) or measured != bool(r["worst"]):
        raise DatasheetError(f"row {r['name']}: status '{status}' with {len(r['values'])} values "
                             f"in values.csv and worst '{r['worst']}'")
    if not measured:
        return
    on_schematic = "on the schematic" in status
    if on_schematic != any(v[2] == "schematic" for v in r["values"]):
        raise DatasheetError(f"row {r['name']}: status '{status}' against values.csv's netlist "
                             f"{sorted({v[2] for v in r['values']})}")
    bench = r["figure"].split(".", 1)[0]
    if on_schematic != has_schematic(bench_cells.get(bench, []), extracted):
        raise DatasheetError(f"row {r['name']}: status '{status}', but the configuration lists "
                             f"bench {bench}'s cells as {netlist_words(bench_cells.get(bench, []), extracted)}")
    if not re.match(r"(met|missed|measured)\b", status):
        raise DatasheetError(f"row {r['name']}: status '{status}' not read")


def where_words(where, corners):
    """'ff temp=-40' as 'ff, -40 °C'; a corner alone at its own temperature."""
    words = where.split()
    if not words or words[0] not in corners:
        raise DatasheetError(f"where '{where}': no corner of {sorted(corners)}")
    temp, rest, k = corners[words[0]]["temp"], [], 1
    while k < len(words):
        w = words[k]
        if w.startswith("temp="):
            try:
                temp = float(w[5:])
            except ValueError as err:
                raise DatasheetError(f"where '{where}': temperature {w[5:]!r}") from err
        elif w == "sample" and k + 1 < len(words) and words[k + 1].isdigit():
            rest.append(f"mismatch sample {words[k + 1]}")
            k += 1
        elif "=" in w:
            rest.append(w)
        else:
            raise DatasheetError(f"where '{where}': '{w}' not read")
        k += 1
    return ", ".join([words[0], f"{temp:g} °C"] + rest)


def where_key(where, corners):
    """(corner, temperature) of a table's where."""
    text = where_words(where, corners)
    corner, temp = text.split(", ")[:2]
    return corner, int(round(float(temp.removesuffix(" °C"))))


def report(spec_dir):
    """signoff's report.json beside the spec folder, or None."""
    path = Path(spec_dir).parent / "report.json"
    if not path.is_file():
        return None
    try:
        data = json.loads(path.read_text())
        data["verdict"], data["checks"]
    except (ValueError, KeyError) as err:
        raise DatasheetError(f"{path}: not signoff's report ({err})") from err
    return data


# TEXT SOURCES

def subckt_ports(path, name):
    lines = Path(path).read_text().splitlines()
    for k, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            ports = words[2:]
            for nxt in lines[k + 1:]:
                if not nxt.startswith("+"):
                    break
                ports += nxt[1:].split()
            return ports
    raise DatasheetError(f"{path}: no .subckt {name}")


def port_groups(ports):
    """[(label, stem, count)]: buses stem0 .. stemN-1 as one entry, in the ports' order."""
    out, k = [], 0
    while k < len(ports):
        m = re.fullmatch(r"(\D\w*?)(\d+)", ports[k])
        if m and m.group(2) == "0":
            stem, n = m.group(1), 1
            while k + n < len(ports) and ports[k + n] == f"{stem}{n}":
                n += 1
            label = f"{stem}0, {stem}1" if n == 2 else f"{stem}0 .. {stem}{n - 1}"
            out.append((label if n > 1 else ports[k], stem, n))
            k += n
        else:
            out.append((ports[k], ports[k], 1))
            k += 1
    return out


def rtl_ports(path):
    """[(direction, name with its range)] of the first module's header."""
    text = Path(path).read_text()
    head = re.search(r"module\s+\w+\s*\((.*?)\);", text, re.S)
    if not head:
        raise DatasheetError(f"{path}: no module header")
    out = []
    for line in head.group(1).splitlines():
        line = line.split("//")[0].strip().rstrip(",")
        if not line:
            continue
        m = re.fullmatch(r"(input|output|inout)\s+logic\s*(\[\d+:\d+\])?\s*(\w+)", line)
        if not m:
            raise DatasheetError(f"{path}: port line not read: {line}")
        out.append((m.group(1), m.group(3), m.group(2) or ""))
    return out


def pin_tables(root, levels):
    top = port_groups(subckt_ports(Path(root) / "cells/tamsel_pll.spice", "tamsel_pll"))
    stems = [s for _, s, _ in top]
    lacking = [s for s in stems if s not in TOP_PINS]
    stale = [s for s in TOP_PINS if s not in stems]
    if lacking or stale:
        raise DatasheetError(f"top netlist pins without words: {lacking}; words for no pin: {stale}")
    lines = ["| pin | direction | level | meaning |", "|---|---|---|---|"]
    for label, stem, _ in top:
        d, lvl, what = TOP_PINS[stem]
        lines.append(f"| {label} | {d} | {lvl.format(**levels)} | {what.format(**levels)} |")
    rtl = rtl_ports(Path(root) / "rtl/tamsel_ctrl.sv")
    names = [n for _, n, _ in rtl]
    lacking = [n for n in names if n not in RTL_PINS]
    stale = [n for n in RTL_PINS if n not in names]
    if lacking or stale:
        raise DatasheetError(f"tamsel_ctrl ports without words: {lacking}; words for no port: {stale}")
    logic = ["| port | direction | level | meaning |", "|---|---|---|---|"]
    for d, n, rng in rtl:
        logic.append(f"| {n}{rng} | {d[:-3] if d.endswith('put') else d} | {levels['logic']} | "
                     f"{RTL_PINS[n]} |")
    return lines, logic


def section(path, heading):
    """The lines under a markdown heading, up to the next heading of its level or above."""
    lines = Path(path).read_text().splitlines()
    level = heading.split()[0]
    try:
        k = lines.index(heading)
    except ValueError as err:
        raise DatasheetError(f"{path}: no section '{heading}'") from err
    out = []
    for line in lines[k + 1:]:
        m = re.match(r"(#+) ", line)
        if m and len(m.group(1)) <= len(level):
            break
        out.append(line)
    return out


def registers(path):
    """The Registers section's lead paragraph and table."""
    body = section(path, "## Registers")
    first = next((k for k, ln in enumerate(body) if ln.startswith("|")), None)
    if first is None:
        raise DatasheetError(f"{path}: the Registers section has no table")
    end = first
    while end < len(body) and body[end].startswith("|"):
        end += 1
    lead = " ".join(ln.strip() for ln in body[:first] if ln.strip())
    return lead, body[first:end]


def diagram(path):
    text = Path(path).read_text()
    m = re.search(r"^```\n(.*?)^```", text, re.S | re.M)
    if not m:
        raise DatasheetError(f"{path}: no block diagram")
    return m.group(1).rstrip("\n")


def pending_items(path):
    """[(section, key, text)] of signoff/pending."""
    out, heading = [], ""
    for line in Path(path).read_text().splitlines():
        if line.startswith("# ---"):
            heading = line.strip("# -").strip()
            continue
        if not line.strip() or line.startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) < 2:
            raise DatasheetError(f"{path}: a row with no reason: {line}")
        out.append((heading, parts[0], parts[1].strip()))
    return out


def pending_name(key, spec_names):
    parts = key.split(":")
    if len(parts) == 3 and parts[1] == "spec":
        kind = "specification" if parts[2] in spec_names else "project"
        return f"{parts[2]} ({kind} row)"
    if len(parts) >= 2:
        return f"{parts[-1]} (check {parts[1]} of {parts[0]})"
    return key


# JITTER

def lock_loop(entry):
    """model.loop.Loop at the lock point of one bench model run (its model_params.json)."""
    try:
        code = entry["pump_code"]
        return mloop.Loop(entry["icp_a"][code], entry["pfd_gain"], entry["r_ohm"], entry["c1_f"],
                          entry["c2_f"], entry["kvco_hz_per_v"], delay_s=entry["ctrl_delay_s"])
    except (KeyError, TypeError) as err:
        raise DatasheetError(f"a bench model record lacks {err}") from err


def reference_jitter(loop, floor_dbc, f_lo=JITTER_BAND[0], f_hi=JITTER_BAND[1]):
    """rms jitter (s) of a flat reference floor L (dBc/Hz at the reference) through H(f).

    S_phi,ref = 2 10^(L/10) rad^2/Hz at the reference; N^2 |H|^2 of it at the output.
    """
    if not math.isfinite(floor_dbc) or floor_dbc >= 0:
        raise DatasheetError(f"reference floor {floor_dbc} dBc/Hz: not a floor")
    f = np.logspace(math.log10(f_lo), math.log10(f_hi), NOISE_POINTS)
    s_ref = 2 * 10 ** (floor_dbc / 10)
    s_out = s_ref * loop.n ** 2 * np.abs(loop.closed_loop(f)) ** 2
    return mloop.integrate_jitter(f, s_out, f_lo, f_hi, f_out=loop.n * loop.f_ref)


def model_runs(spec_dir):
    """{(corner, temp): (entry, jitter by source in ps)} of the run's bench model runs."""
    paths = sorted(str(p) for p in (Path(spec_dir) / "model").glob("*/model_params.json"))
    try:
        recs = make_params.records(paths)
    except (make_params.ParamsError, KeyError, ValueError) as err:
        raise DatasheetError(f"bench model records: {err}") from err
    out = {}
    for key, rec in recs.items():
        noise = Path(rec["_file"]).with_name("phase_noise.json")
        if not noise.is_file():
            raise DatasheetError(f"{noise} is missing beside its model_params.json")
        try:
            by_source = json.loads(noise.read_text())["jitter_ps"]
        except (ValueError, KeyError) as err:
            raise DatasheetError(f"{noise}: {err}") from err
        out[key] = (make_params.entry(key, recs), by_source)
    return out


def jitter_lines(groups, spec_dir, corners, floor_dbc):
    row = next((r for _, rows in groups for r in rows if r["name"] == "jitter"), None)
    f_ref = mloop.F_REF
    head = [f"We assume the reference's phase noise is a flat floor of {floor_dbc:g} dBc/Hz at "
            f"{f_ref / 1e6:g} MHz over {JITTER_BAND[0] / 1e3:g} kHz to {JITTER_BAND[1] / 1e6:g} "
            "MHz. This is an assumption, not a measurement: the reference is not the circuit's, "
            "and the specification's jitter row leaves it out (Tamsel specification, part 2, "
            "Definitions, Jitter)."]
    if row is None or not row["values"]:
        return head + ["", "Not computed: this run did not measure the jitter row, so it holds "
                           "no lock point of bench model."]
    runs = model_runs(spec_dir)
    keys = [where_key(w, corners) for w, _, _ in row["values"]]
    lacking = [k for k in keys if k not in runs]
    if lacking:
        raise DatasheetError(f"the jitter row was measured at {lacking}, and spec/model holds no "
                             "model_params.json for it")
    ref = {k: reference_jitter(lock_loop(runs[k][0]), floor_dbc) for k in keys}
    worst = where_key(row["where"], corners)
    circuit = float(row["worst"])
    r_ps = 1e12 * ref[worst]
    lo, hi = 1e12 * min(ref.values()), 1e12 * max(ref.values())
    entry, by_source = runs[worst]
    lines = head + [
        "",
        "| line | rms, 10 kHz to 40 MHz | where it comes from |",
        "|---|---|---|",
        f"| circuit (the jitter row) | {circuit:.4g} ps | model estimate (ISF and .noise), worst "
        f"over the row's runs, at {where_words(row['where'], corners)} |",
        f"| reference, assumed floor | {r_ps:.3g} ps | the floor through H(f) of model/loop.py "
        f"(N = {lock_loop(entry).n:g}) at that run's lock point: pump code "
        f"{entry['pump_code']}, Kvco {entry['kvco_hz_per_v'] / 1e9:.4g} GHz/V, V_CTRL delay "
        f"{1e9 * entry['ctrl_delay_s']:.3g} ns |",
        f"| both, root sum of squares | {math.hypot(circuit, r_ps):.4g} ps | an estimate |",
        "",
        f"Over the row's {len(ref)} runs the reference line lies between {lo:.3g} and {hi:.3g} ps. "
        "Every line is an estimate: ngspice has no periodic noise analysis, so the circuit's line "
        "comes from the impulse sensitivity function and .noise through the phase-domain model, "
        "and the reference's from the assumed floor through the same closed loop. The circuit's "
        f"line by source at {where_words(row['where'], corners)}, from that run's phase_noise.json:",
        "",
        "| source | rms |", "|---|---|",
    ]
    for k, v in by_source.items():
        lines.append(f"| {k} | {float(v):.3g} ps |")
    return lines


# DOCUMENT

def supply_levels(corners):
    """{'vdda': '2.5 V ±5 %', ...} from the corners: tt nominal, ss and ff the ends."""
    def level(get):
        nom, lo, hi = (get(corners[c]) for c in ("tt", "ss", "ff"))
        lo, hi = sorted((lo, hi))
        up, down = 100 * (hi / nom - 1), 100 * (1 - lo / nom)
        tol = f"±{up:.3g} %" if abs(up - down) < 1e-6 else f"+{up:.3g} / -{down:.3g} %"
        return nom, f"{nom:g} V {tol}"
    missing = [c for c in ("tt", "ss", "ff") if c not in corners]
    if missing:
        raise DatasheetError(f"the limits have no corner {missing}")
    vdda_nom, vdda = level(lambda c: c["vdd"])
    vddd_nom, vddd = level(lambda c: c["params"]["vdd_logic"])
    f_ref, n = mloop.F_REF, mloop.N_DIV
    return {"vdda": vdda, "vddd": vddd, "vdda_nom": f"{vdda_nom:g} V",
            "logic": f"{vddd_nom:g} V CMOS", "f_ref": f"{f_ref / 1e6:g} MHz",
            "f_out": f"{f_ref * n / 1e9:g} GHz", "lsb": f"{1e12 / (f_ref * n) / 30:.3g} ps"}


def temp_range(limit_rows, corners):
    temps = [c["temp"] for c in corners.values()]
    for r in limit_rows:
        temps += list(r["at"].get("temp", []))
    return min(temps), max(temps)


def row_line(r, corners):
    name = r["name"] + (" (stretch)" if r["stretch"] else "")
    limit = f"{r['limit']} {r['unit']}".strip()
    if r["values"]:
        worst = f"{r['worst']} {r['unit']}".strip()
        at = where_words(r["where"], corners)
        status = r["status"].replace(" on the schematic", "")
    else:
        worst, at, status = "not measured in this run", "", "not measured"
    status = status.replace(" (stretch)", "") + (", stretch: gates nothing" if r["stretch"] else "")
    return f"| {name} | {r['about']} | {limit} | {worst} | {at} | {status} | {r['source']} |"


def rows_table(rows, corners):
    out = ["| row | what | limit | worst | at | status | figure from |",
           "|---|---|---|---|---|---|---|"]
    return out + [row_line(r, corners) for r in rows]


def verdict_words(rep, name):
    if rep is None:
        return f"no report.json beside its tables, so no verdict of {name} is stated here"
    return f"`SIGNOFF {rep['verdict']}` on {name}"


def build(root, spec_dir, array_spec_dir, run, floor_dbc=REF_FLOOR_DBC, plots_dir=None):
    """The datasheet's text; raises DatasheetError on anything missing or not read."""
    root = Path(root)
    plots_dir = Path(plots_dir) if plots_dir else root / "doc" / "plots"
    if not run.strip():
        raise DatasheetError("--run is empty: the datasheet must name its run")
    lacking = [p for p, _, _ in PLOTS if not (plots_dir / p).is_file()]
    if lacking:
        raise DatasheetError(f"plots missing in {plots_dir}: {', '.join(lacking)}")

    files = config_files(root, CONFIG)
    limits_file = limits_of(files)
    limits = load(limits_file)
    corners = {c["name"]: c for c in limits.get("corner", [])}
    cells, extracted = benches(files), extracted_cells(files)
    groups = run_rows(spec_dir, files, cells, extracted)
    arr_files = config_files(root, ARRAY_CONFIG)
    arr_limits_file = limits_of(arr_files)
    arr_groups = run_rows(array_spec_dir, arr_files, benches(arr_files),
                          extracted_cells(arr_files))
    rep, arr_rep = report(spec_dir), report(array_spec_dir)
    levels = supply_levels(corners)
    limit_rows = next(rows for f, rows in groups if f == limits_file)
    spec_names = {r["name"] for r in limit_rows} | {r["name"] for f, rows in arr_groups
                                                     if f == arr_limits_file for r in rows}
    t_lo, t_hi = temp_range(limit_rows, corners)
    top_pins, logic_pins = pin_tables(root, levels)
    reg_lead, reg_table = registers(root / "doc/design/logic.md")

    out = [
        f"<!-- Generated by benches/datasheet.py (make datasheet) from the tables of {run}; "
        "do not edit. -->",
        "# Tamsel datasheet",
        "",
        f"Generated by benches/datasheet.py from the tables of {run}: {spec_dir}/table.md and "
        f"values.csv ({verdict_words(rep, 'tamsel.toml')}), and {array_spec_dir}/table.md "
        f"({verdict_words(arr_rep, 'array.toml')}). Every figure in the tables below is that run's, "
        "the worst over each row's corners and temperature ends; the plots and the open items "
        "name their own runs. Do not edit this file: run `make datasheet RUN=\"...\"`.",
        "",
        f"Tamsel is a {levels['f_out']} integer-N charge-pump PLL on IHP SG13G2 (kit "
        f"{limits.get('kit', 'not named')}). Its oscillator, a coupled-ring array of five rings of "
        f"three npn13G2 CML buffers, gives 30 phases T/30 = {levels['lsb']} apart; 30 phase "
        f"buffers bring them out as {levels['logic']} clocks for the phase pickers of a "
        f"four-lane 10 Gb/s receiver. It locks to a {levels['f_ref']} reference with N = "
        f"{mloop.N_DIV}. Its controller, tamsel_ctrl, presets the array's mode, searches the band, "
        "trims the pump current to the oscillator's gain and detects lock. It is specified to "
        f"stay locked from {t_lo:g} to {t_hi:g} °C without a relock. Analog runs from vdda "
        f"{levels['vdda']}, logic from vddd {levels['vddd']}.",
        "",
        "## Block diagram",
        "",
        "```",
        diagram(root / "README.md"),
        "```",
        "",
        "## Pins",
        "",
        "The top netlist, tamsel_pll (cells/tamsel_pll.spice; block ports in doc/interfaces.md). "
        "The phases are specified at the picker load: each clk pin drives 30 fF to ground "
        "(Tamsel specification, part 2, Definitions, Picker load).",
        "",
        *top_pins,
        "",
        "The controller, tamsel_ctrl (rtl/tamsel_ctrl.sv), in the logic supply's domain.",
        "",
        *logic_pins,
        "",
        "## Registers",
        "",
        reg_lead,
        "",
        *reg_table,
        "",
        "## Operating conditions",
        "",
        f"- Analog supply vdda {levels['vdda']}; logic supply vddd {levels['vddd']}.",
        f"- Temperature {t_lo:g} to {t_hi:g} °C; rows that name both ends run each corner at "
        f"{t_lo:g} and at {t_hi:g} °C.",
        f"- Reference {levels['f_ref']}, N = {mloop.N_DIV}, output {levels['f_out']}.",
        "- Phase outputs into 30 fF each.",
        "- V_CTRL above V_HI fails the lv rating: the replica's V-to-I input PMOS then exceeds "
        "1.5 V, and the pump can hold V_CTRL there while the loop does not lock (for example "
        f"under a band override that cannot reach {levels['f_out']}).",
        "",
        "The corners of every sign-off run:",
        "",
        "| corner | MOS | res, cap, hbt | vdda | vddd | temperature |",
        "|---|---|---|---|---|---|",
    ]
    for name, c in corners.items():
        passive = ", ".join(c.get(k, "typ") for k in ("res", "cap", "hbt"))
        out.append(f"| {name} | {c['process']} | {passive} | {c['vdd']:g} V | "
                   f"{c['params']['vdd_logic']:g} V | {c['temp']:g} °C |")

    out += ["", "## Specification and project rows", "",
            "Each row's worst figure in the run above, with the corner and temperature it fell "
            "at, and what it ran on: the model (fitted to the benches at that corner), "
            "transistors on the schematic, or transistors with a block's extracted layout. "
            "A stretch row gates nothing.", ""]
    for f, rows in groups + arr_groups:
        rel = f.relative_to(root)
        title = ("The specification's rows" if f == limits_file else
                 "The specification's rows of the drawn array" if f == arr_limits_file else
                 f"Project rows, {f.stem} group")
        out += [f"### {title} ({rel})", "", *rows_table(rows, corners), ""]
    if arr_rep is not None:
        out += ["Checks of the drawn array in the same run:", "",
                "| check | status | items passed |", "|---|---|---|"]
        for name, c in arr_rep["checks"].items():
            items = c.get("items", [])
            passed = sum(i.get("status") == "pass" for i in items)
            out.append(f"| {name} | {c.get('status')} | {passed} of {len(items)} |")
        out.append("")

    out += ["## Jitter and the reference", "",
            *jitter_lines(groups, spec_dir, corners, floor_dbc), ""]

    out += ["## Plots", ""]
    for p, alt, caption in PLOTS:
        out += [f"![{alt}](plots/{p})", "", caption, ""]

    out += ["## Open items", "",
            "What is not met or not built yet, from the project's pending list, each with its "
            "figures and the run that gave them.", ""]
    heading = None
    for sec, key, text in pending_items(root / "signoff/pending"):
        if sec != heading:
            out += ["", f"{sec[0].upper()}{sec[1:]}:", ""]
            heading = sec
        out.append(f"- {pending_name(key, spec_names)}: {text}")
    listed = {k.split(":")[-1] for _, k, _ in pending_items(root / "signoff/pending")}
    unlisted = [r["name"] for _, rows in groups + arr_groups for r in rows
                if r["values"] and r["status"].startswith("missed") and not r["stretch"]
                and r["name"] not in listed]
    if unlisted:
        out += ["", f"Missed in this run and not on the pending list: {', '.join(unlisted)}."]
    return "\n".join(out).replace("\n\n\n", "\n\n") + "\n"


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--run", required=True, help="what run made the tables")
    ap.add_argument("--spec", default="build/signoff/tamsel/spec")
    ap.add_argument("--array-spec", default="build/signoff/array/spec")
    ap.add_argument("--ref-floor-dbc", type=float, default=REF_FLOOR_DBC)
    ap.add_argument("--out", default=str(ROOT / "doc" / "datasheet.md"))
    args = ap.parse_args()
    text = build(ROOT, args.spec, args.array_spec, args.run, args.ref_floor_dbc)
    out = Path(args.out)
    tmp = out.with_suffix(".tmp")
    tmp.write_text(text)
    tmp.replace(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    try:
        main()
    except (DatasheetError, results.ResultsError, OSError, tomllib.TOMLDecodeError,
            KeyError, ValueError) as err:
        print(f"datasheet: {err}", file=sys.stderr)
        sys.exit(1)
