"""Writes the datasheet's cases: python3 tests/cases/make_datasheet.py

The committed cases in tests/cases/datasheet/ are tables as signoff leaves them: sim_logic is
what `signoff sim signoff/tamsel.toml logic --corner tt` left on 2026-12-22 (two rows, every
other row absent), garbled has a line cut short. write_run() makes a whole run of the present
configuration in a folder, as `signoff run` leaves it, with made-up figures: every row at its
limit (met), jitter and jitter_stretch over theirs at ff -40 C (missed), the flow rows not
measured. The tests call it at run time, so that it follows the configuration's rows.
"""

import json
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import datasheet  # noqa: E402
from model import noise as mnoise  # noqa: E402
from model import params as mparams  # noqa: E402

OUT = HERE / "datasheet"
HEAD = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |", "|---" * 8 + "|"]
JITTER_PS = 8.0                    # over the jitter row's 4, at JITTER_WORST
JITTER_WORST = ("ff", -40)
OTHER_JITTER_PS = 7.5

SIM_LOGIC_TABLE = """\
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| failed checks of the logic bench | at most 0 | 0 |  | tt | 0 | 0 | met |
| lines of the logic's RTL that its bench runs | at least 90 | 99.7 | % | tt | 99.7 | 99.7 | met |
"""
SIM_LOGIC_VALUES = """\
row,where,value,unit,netlist
logic,tt,0.0,,configured
logic_coverage,tt,99.7,%,configured
"""
GARBLED_TABLE = """\
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| failed checks of the logic bench | at most 0 | 0 |  | tt
"""


def limits_text(entry):
    bars = [("least", entry.get("min")), ("most", entry.get("max"))]
    return ", ".join(f"at {w} {b:.7g}" for w, b in bars if b is not None) or "no limit"


def row_points(entry):
    """[where] of a row: its corners at its temperatures."""
    corners = entry.get("corners", ["tt", "ss", "ff"])
    temps = entry.get("at", {}).get("temp")
    if entry["name"].startswith("dnl"):
        return [f"{c} sample {k}" for c in corners for k in range(1, 6)]
    if temps:
        return [f"{c} temp={t}" for c in corners for t in temps]
    return list(corners)


def row_values(entry):
    """[(where, value)] of one row: at its limit, or the jitter figures."""
    points = row_points(entry)
    if entry.get("figure") == "model.jitter_ps":
        worst = f"{JITTER_WORST[0]} temp={JITTER_WORST[1]}"
        return [(p, JITTER_PS if p == worst else OTHER_JITTER_PS) for p in points]
    bar = entry["max"] if "max" in entry else entry["min"]
    return [(p, float(bar)) for p in points]


def write_spec(folder, files, bench_cells, extracted, drop=()):
    """table.md and values.csv for every row of the files."""
    lines, csv_lines = list(HEAD), ["row,where,value,unit,netlist"]
    for f in files:
        for e in datasheet.load(f).get("spec", []):
            if e["name"] in drop:
                continue
            bench = e["figure"].split(".", 1)[0]
            unit, about = e.get("unit", ""), e.get("about", e["name"])
            limit = limits_text(e)
            stretch = " (stretch)" if e.get("stretch") else ""
            if bench not in bench_cells:
                lines.append(f"| {about} | {limit} |  | {unit} |  |  |  | not measured{stretch} |")
                continue
            vals = row_values(e)
            schem = datasheet.has_schematic(bench_cells[bench], extracted)

            def margin(v):
                return min([s * (v - b) for s, b in ((1, e.get("min")), (-1, e.get("max")))
                            if b is not None])
            where, worst = min(vals, key=lambda wv: margin(wv[1]))
            word = "met" if margin(worst) >= 0 else "missed"
            status = word + " on the schematic" * schem + stretch
            nums = [v for _, v in vals]
            lines.append(f"| {about} | {limit} | {worst:.5g} | {unit} | {where} | "
                         f"{min(nums):.5g} | {max(nums):.5g} | {status} |")
            net = "schematic" if schem else "configured"
            csv_lines += [f"{e['name']},{w},{v},{unit},{net}" for w, v in vals]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "table.md").write_text("\n".join(lines) + "\n")
    (folder / "values.csv").write_text("\n".join(csv_lines) + "\n")


def write_model_runs(folder):
    """model_params.json and phase_noise.json of bench model at every corner and end, its block
    figures from model/params.py."""
    for corner, ends in mparams.CORNERS.items():
        for temp, entry in ends.items():
            run = folder / "model" / f"{corner}_temp={temp}"
            run.mkdir(parents=True, exist_ok=True)
            rec = dict(entry, corner=corner, temp=temp)
            (run / "model_params.json").write_text(json.dumps(rec, indent=1))
            total = JITTER_PS if (corner, temp) == JITTER_WORST else OTHER_JITTER_PS
            by_source = {k: total / len(mnoise.SOURCES) ** 0.5 for k in mnoise.SOURCES}
            by_source["total"] = total
            (run / "phase_noise.json").write_text(json.dumps({"jitter_ps": by_source}))


def write_run(folder, root=ROOT, drop=(), unrun=()):
    """A whole run of the configuration in folder: tamsel/spec and array/spec, with reports.
    The benches in unrun print nothing, so their rows read as not measured."""
    folder = Path(folder)
    for config, name in ((datasheet.CONFIG, "tamsel"), (datasheet.ARRAY_CONFIG, "array")):
        files = datasheet.config_files(root, config)
        spec = folder / name / "spec"
        ran = {b: c for b, c in datasheet.benches(files).items() if b not in unrun}
        write_spec(spec, files, ran, datasheet.extracted_cells(files), drop)
        checks = {"spec": {"status": "pass", "items": [{"name": "x", "status": "pass"}]}}
        if name == "array":
            checks |= {k: {"status": "pass", "items": [{"name": "array", "status": "pass"}]}
                       for k in ("drc", "lvs", "pex")}
        (folder / name / "report.json").write_text(json.dumps({"verdict": "OPEN",
                                                                "checks": checks}))
    write_model_runs(folder / "tamsel" / "spec")
    return folder / "tamsel" / "spec", folder / "array" / "spec"


def main():
    for name, files in (("sim_logic", {"table.md": SIM_LOGIC_TABLE,
                                       "values.csv": SIM_LOGIC_VALUES}),
                        ("garbled", {"table.md": GARBLED_TABLE, "values.csv": SIM_LOGIC_VALUES})):
        (OUT / name).mkdir(parents=True, exist_ok=True)
        for fname, text in files.items():
            (OUT / name / fname).write_text(text)
    print(f"wrote {OUT}")


if __name__ == "__main__":
    main()
