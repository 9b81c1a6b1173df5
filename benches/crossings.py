import argparse
import csv
import datetime
import json
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import results  # noqa: E402

# ---- PLAN
CONFIG = "benches/crossings.toml"
MAIN = "signoff/tamsel.toml"
# each block's shortest bench, in the order they run
BENCHES = ("array", "fbpath", "preset", "pump_offset", "pump", "outputs")
BLOCKS = {
    "array": "oscillator group (array, replica, band DAC, bias, 30 phase buffers)",
    "fbpath": "feedback path (divin, div2, div2, cml2cmos, div4, PFD)",
    "preset": "mode preset and check (oscillator group and sampler)",
    "pump_offset": "PFD and pump, offset at V_LO and V_HI",
    "pump": "pump, filter, hold, window comparator, bias, shifters",
    "outputs": "phase buffer and mode sampler",
}
# temperatures of each crossing corner (benches/crossings.toml)
TEMPS = {"ff_lowv": (125,), "ss_bcs": (-40, 125), "ff_wcs": (-40, 125)}
JOBS_MAX = 3


class CrossingsError(RuntimeError):
    """A crossing table that cannot be made."""


# ---- CONFIGURATION
def load(path):
    return tomllib.loads((ROOT / path).read_text())


def crossing_corners():
    """[corner] of benches/crossings.toml's own [[corner]] entries, each with its temps."""
    corners = load(CONFIG).get("corner", [])
    names = [c["name"] for c in corners]
    if sorted(names) != sorted(TEMPS):
        raise CrossingsError(f"{CONFIG} has corners {names}, the plan {sorted(TEMPS)}")
    return [dict(c, temps=TEMPS[c["name"]]) for c in corners]


def bench_rows(bench):
    """Every [[spec]] row of the main configuration whose figure is this bench's."""
    files = load(MAIN).get("include", [])
    if isinstance(files, str):
        files = [files]
    rows = []
    for f in files:
        for r in load(f).get("spec", []):
            if r["figure"].split(".", 1)[0] == bench:
                rows.append(dict(r, file=f))
    if not rows:
        raise CrossingsError(f"no row of {MAIN} reads bench {bench}")
    return rows


def pending_rows():
    """Names of the rows that signoff/pending holds as not met (tamsel:spec:ROW)."""
    text = (ROOT / "signoff" / "pending").read_text()
    return set(re.findall(r"^tamsel:spec:(\S+)", text, re.M))


def bench_cells(bench):
    """The cell files a bench's runs read: its listed cells and the top netlist."""
    files = load(MAIN).get("include", [])
    for f in [files] if isinstance(files, str) else files:
        for b in load(f).get("bench", []):
            if b["name"] == bench:
                cells = b.get("cell", [])
                return {f"cells/{c}.spice" for c in ([cells] if isinstance(cells, str) else cells)
                        } | {"cells/tamsel_pll.spice"}
    raise CrossingsError(f"no bench {bench} in {MAIN}")


def changed_cells(rec):
    """The bench's cell files that differed from the commit when the run started."""
    mine = bench_cells(rec["bench"])
    return [ln.split()[-1] for ln in rec["cells_changed"].splitlines()
            if ln.split() and ln.split()[-1] in mine]


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    lo, hi = row.get("min"), row.get("max")
    if lo is not None and hi is not None:
        return f"{lo:g} to {hi:g}{unit}"
    if lo is not None:
        return f"≥ {lo:g}{unit}"
    if hi is not None:
        return f"≤ {hi:g}{unit}"
    raise CrossingsError(f"row {row['name']} has no limit")


# ---- RUNS
def folder_of(out, bench, corner, temp):
    return Path(out) / bench / f"{corner}_{temp:g}"


def command(bench, corner, temp, folder):
    return ["signoff", "sim", CONFIG, bench, "--corner", corner, "--at", f"temp={temp:g}",
            "--out", str(folder), "-j", "1"]


def git(*args):
    return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True).stdout.strip()


def utc():
    return datetime.datetime.now(datetime.timezone.utc)


def run_one(out, bench, corner, temp):
    """One `signoff sim` of one bench at one crossing; its record, also kept beside it."""
    folder = folder_of(out, bench, corner, temp)
    folder.parent.mkdir(parents=True, exist_ok=True)
    cmd = command(bench, corner, temp, folder)
    rec = {"bench": bench, "corner": corner, "temp": temp, "command": " ".join(cmd),
           "started": utc().isoformat(timespec="seconds"),
           "commit": git("rev-parse", "--short", "HEAD"),
           "cells_changed": git("status", "--short", "cells/"),
           "invocation": " ".join(["benches/crossings.py", *sys.argv[1:]])}
    t0 = time.monotonic()
    with open(f"{folder}.log", "w") as log:
        rec["rc"] = subprocess.run(cmd, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT).returncode
    rec["minutes"] = round((time.monotonic() - t0) / 60, 2)
    rec["ended"] = utc().isoformat(timespec="seconds")
    Path(f"{folder}.json").write_text(json.dumps(rec, indent=1) + "\n")
    print(f"crossings: {bench} {corner} {temp:g} C: exit {rec['rc']}, {rec['minutes']:.1f} min",
          flush=True)
    return rec


def run_all(out, benches, jobs):
    points = [(b, c["name"], t) for b in benches for c in crossing_corners() for t in c["temps"]]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(lambda p: run_one(out, *p), points))


# ---- READING A RUN
def read_values(path):
    """{row: (where, value, unit)} from values.csv; one run is one corner and temperature."""
    if not path.is_file():
        raise CrossingsError(f"{path} is missing")
    with open(path, newline="") as f:
        reader = csv.DictReader(f)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise CrossingsError(f"{path}: no header row,where,value")
        out = {}
        for r in reader:
            if None in r.values() or r["row"] in out:
                raise CrossingsError(f"{path}: a short or repeated line for row {r['row']}")
            try:
                float(r["value"])
            except ValueError:
                raise CrossingsError(f"{path}: row {r['row']} has value '{r['value']}'") from None
            out[r["row"]] = (r["where"], r["value"], r.get("unit", ""))
    return out


def cost(folder):
    """sim_points and core_minutes as the bench printed them, where it did."""
    logs = sorted(Path(folder).glob("spec/*/*/command.log"))
    if len(logs) != 1:
        return {}
    return dict(re.findall(r"^(sim_points|core_minutes) = ([0-9.]+)$", logs[0].read_text(
        errors="replace"), re.M))


def last_error(log):
    """The log's last line that names an error, for a failed run."""
    if not Path(log).is_file():
        return f"{log} is missing"
    lines = [ln.strip() for ln in Path(log).read_text(errors="replace").splitlines() if ln.strip()]
    errors = [ln for ln in lines if re.search(r"error", ln, re.I)]
    others = [ln for ln in lines if re.search(r"fail|time.?out|void", ln, re.I)]
    return (errors or others or lines or ["empty log"])[-1].split("; see ")[0][:300]


def read_run(out, bench, corner, temp, rows):
    """{row name: (figure text, status)} of one run, or raise with the reason it has none."""
    folder = folder_of(out, bench, corner, temp)
    rec_path = Path(f"{folder}.json")
    if not rec_path.is_file():
        raise CrossingsError("not run")
    rec = json.loads(rec_path.read_text())
    # signoff sim exits 1 where a row is missed too: a run failed when it left no figure
    why = f"signoff sim exited {rec['rc']}: {last_error(f'{folder}.log')}"
    if rec["rc"] not in (0, 1) or not (folder / "spec" / "table.md").is_file():
        raise CrossingsError(why)
    table = results.read_table(folder / "spec" / "table.md")
    values = read_values(folder / "spec" / "values.csv")
    if not values:
        raise CrossingsError(f"no figure; {why}")
    got = {}
    for r in rows:
        cells = table.get(r.get("about", r["name"]))
        if cells is None:
            raise CrossingsError(f"row {r['name']} is not in {folder}/spec/table.md")
        status = cells[7].replace(" on the schematic", "")
        if r["name"] in values:
            where, value, unit = values[r["name"]]
            if f"{corner} temp={float(temp)}" != where:
                raise CrossingsError(f"row {r['name']} is at '{where}' in {folder}")
            got[r["name"]] = (f"{float(value):.5g} {unit}".strip(), status)
        else:
            got[r["name"]] = ("no figure", status or "not measured")
    return got, rec


# ---- THE TABLE
def corner_line(c):
    return (f"| {c['name']} | {c['process']} | {c['res']}, {c['cap']}, {c['hbt']} | "
            f"{c['vdd']:g} V | {c['params']['vdd_logic']:g} V | "
            + ", ".join(f"{t:g}" for t in c["temps"]) + " °C |")


def write_doc(doc, out, benches, made_by="make crossings"):
    corners = crossing_corners()
    points = [(c["name"], t) for c in corners for t in c["temps"]]
    records, sections, missed, failed, costs = [], [], [], [], []
    pending = pending_rows()
    for b in benches:
        rows = bench_rows(b)
        runs = {}
        for corner, temp in points:
            try:
                runs[(corner, temp)], rec = read_run(out, b, corner, temp, rows)
                records.append(rec)
            except (CrossingsError, results.ResultsError, OSError, ValueError) as err:
                runs[(corner, temp)] = str(err)
                failed.append(f"- {b} at {corner} {temp:g} °C: {err}")
                rec_path = Path(f"{folder_of(out, b, corner, temp)}.json")
                if rec_path.is_file():
                    records.append(json.loads(rec_path.read_text()))
        head = "| row | limit | " + " | ".join(f"{c} {t:g} °C" for c, t in points) + " |"
        lines = [f"## {b}", "", f"Bench {b}: the {BLOCKS[b]}.", "", head,
                 "|---|---|" + "---|" * len(points)]
        for r in rows:
            only = r.get("corners")
            limit = limit_text(r) + (f" (row at {', '.join(only)} only)" if only else "")
            cells = []
            for p in points:
                got = runs[p]
                if isinstance(got, str):
                    cells.append("no figure")
                    continue
                fig, status = got[r["name"]]
                cells.append(f"{fig}, {status}")
                if status.startswith("missed"):
                    missed.append(f"- {b}, {r['name']} at {p[0]} {p[1]:g} °C: {fig} against "
                                  f"{limit}" + (" (stretch)" if r.get("stretch") else "")
                                  + (" (on signoff/pending)" if r["name"] in pending else ""))
            lines.append(f"| {r['name']} | {limit} | " + " | ".join(cells) + " |")
        mine = [(rec, changed_cells(rec)) for rec in records if rec["bench"] == b]
        mine = [(rec, c) for rec, c in mine if c]
        if mine:
            lines += ["", "Runs on cells changed against their commit (working tree when the run "
                      "started): " + "; ".join(f"{rec['corner']} {rec['temp']:g} °C, "
                                               f"{', '.join(c)} against {rec['commit']}"
                                               for rec, c in mine) + "."]
        sections += lines + [""]
    for rec in records:
        c = cost(Path(f"{folder_of(out, rec['bench'], rec['corner'], rec['temp'])}"))
        costs.append(f"| {rec['bench']} | {rec['corner']} {rec['temp']:g} °C | "
                     f"{rec['started'][11:16]} | {rec['minutes']:.1f} | "
                     f"{c.get('core_minutes', 'not printed')} | {c.get('sim_points', '')} |")
    if not records:
        raise CrossingsError(f"no run records under {out}")
    start = min(r["started"] for r in records)
    end = max(r["ended"] for r in records)
    commits = sorted({r["commit"] for r in records})
    n_changed = sum(1 for r in records if changed_cells(r))
    tree = f"commit {', '.join(commits)}, " + (
        f"cells as committed but in {n_changed} runs, named under their bench" if n_changed
        else "cells as committed")
    ended = end[11:16] if end[:10] == start[:10] else f"{end[:10]} {end[11:16]}"
    calls = sorted({r["invocation"] for r in records if r.get("invocation")})
    if calls:
        tree += "; runs made by " + ", ".join(f"`{c}`" for c in calls)
    text = [
        "# Corner crossings",
        "",
        f"Generated by benches/crossings.py (`{made_by}`) from the runs in {out}, "
        f"{start[:10]}, started {start[11:16]} UTC, ended {ended} UTC ({tree}); do not "
        f"edit. At most {JOBS_MAX} runs at once, one ngspice thread each.",
        "",
        f"Each entry is one `signoff sim {CONFIG} BENCH --corner C --at temp=T --out "
        f"{out}/BENCH/C_T -j 1`, through {CONFIG}, which adds the crossing corners below to "
        f"{MAIN}. Figures, met and missed are signoff's own (each run's spec/values.csv and "
        "table.md). Limits are the rows' in signoff/, read from there; a row marked 'at tt "
        "only' is set at the typical corner alone, and its figure here is shown beside its "
        "limit. signoff calls every run one on the schematic, since only the array is drawn "
        "(extracted in every bench that lists it).",
        "",
        "| crossing | MOS | res, cap, hbt | vdd | vdd_logic | temperatures |",
        "|---|---|---|---|---|---|",
        *[corner_line(c) for c in corners],
        "",
        "## Missed at a crossing",
        "",
        *(missed or ["None."]),
        "",
    ]
    if failed:
        text += ["## Runs with no figures", "", *failed, ""]
    text += sections
    text += ["## Cost", "", "Wall time from signoff sim's start to its end; processor time as "
             "the bench prints it (core_minutes, its own and its ngspice runs').", "",
             "| bench | crossing | start (UTC) | wall (min) | core-minutes | points |",
             "|---|---|---|---|---|---|", *costs, ""]
    Path(doc).write_text("\n".join(text).rstrip() + "\n")
    return len(missed), len(failed)


def main():
    ap = argparse.ArgumentParser(description="Tamsel corner crossings")
    ap.add_argument("what", choices=("run", "table", "all"))
    ap.add_argument("--out", type=Path, default=Path("build/crossings"))
    ap.add_argument("--doc", type=Path, default=Path("doc/crossings.md"))
    ap.add_argument("--jobs", type=int, default=JOBS_MAX)
    ap.add_argument("--benches", default=",".join(BENCHES))
    a = ap.parse_args()
    benches = [b for b in a.benches.split(",") if b]
    unknown = sorted(set(benches) - set(BENCHES))
    if unknown:
        raise CrossingsError(f"unknown benches {', '.join(unknown)}")
    if not 1 <= a.jobs <= JOBS_MAX:
        raise CrossingsError(f"--jobs {a.jobs}: one to {JOBS_MAX} runs at once")
    status = 0
    if a.what in ("run", "all"):
        recs = run_all(a.out, benches, a.jobs)
        status = int(any(r["rc"] != 0 for r in recs))
    if a.what in ("table", "all"):
        made_by = ("make crossings" if a.what == "all" else
                   f"python benches/crossings.py table --out {a.out} --doc {a.doc}")
        _, failed = write_doc(a.doc, a.out, list(BENCHES), made_by)
        status = status or int(failed > 0)
    return status


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CrossingsError, OSError, KeyError, tomllib.TOMLDecodeError) as err:
        print(f"crossings: {err}", file=sys.stderr)
        sys.exit(1)
