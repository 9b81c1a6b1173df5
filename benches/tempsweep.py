import argparse
import datetime
import importlib.util
import json
import math
import re
import subprocess
import sys
import time
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
sys.path.insert(0, str(ROOT))                  # the package model/, ahead of benches/model.py
from model import lock as mlock  # noqa: E402
sys.path.insert(1, str(BENCHES))
import osc  # noqa: E402
import spice  # noqa: E402
import waves  # noqa: E402
import window  # noqa: E402


def _by_path(name, file):
    spec = importlib.util.spec_from_file_location(name, BENCHES / file)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


array_bench = _by_path("array_bench", "array.py")
model_bench = _by_path("model_bench", "model.py")

# ---- SWEEP PLAN
CONFIG = "benches/tempsweep.toml"
CORNERS = ("tt", "ss", "ff")
T_ENDS = model_bench.T_ENDS
TEMPS = tuple(float(t) for t in np.linspace(T_ENDS[0], T_ENDS[1], model_bench.RAMP_POINTS))
EVERY_BAND = ("ss", "ff")                      # every band at both ends (design review R4)
CHUNKS = ((0, 7), (8, 15))                     # those runs, split for the cores
N_BANDS = array_bench.N_BANDS
F_TARGET = array_bench.F_TARGET
F_GUESS = model_bench.F_GUESS                  # one run length for every lock-band run
DRIFT_MAX = 3.0                                # %, end to end (Tamsel architecture, The array)
MARGIN_MIN = 0.0                               # V, the ramp row's bound
WINDOW_AGREE = 0.5e-3                          # V, one window in two runs at one point
LEVELS = ("lo", "mid", "hi")
CELLS = ("array", "replica", "banddac", "phbuf", "bias", "vhold", "wincmp", "lvlup", "lvldn")


class SweepError(RuntimeError):
    """A sweep figure that cannot be made."""


# ---- ONE POINT: A SIGNOFF COMMAND BENCH
def parse_bands(text):
    """'none', 'all', '6', '6,7' or '0-7' as a sorted list of codes."""
    text = text.strip().lower()
    if text == "none":
        return []
    if text == "all":
        return list(range(N_BANDS))
    out = set()
    for part in text.split(","):
        m = re.fullmatch(r"(\d+)(?:-(\d+))?", part.strip())
        if not m:
            raise SweepError(f"bands {text!r}: not a code, a list or a range")
        a = int(m.group(1))
        b = int(m.group(2)) if m.group(2) else a
        if not 0 <= a <= b < N_BANDS:
            raise SweepError(f"bands {text!r}: codes run 0 to {N_BANDS - 1}")
        out.update(range(a, b + 1))
    return sorted(out)


def point(bands, search, near):
    """Window, search and band frequencies at the run's corner and temperature: the searched
    band and the lock bands at one run length (F_GUESS), or with near every band's run sized
    from its neighbour."""
    cells = spice.netlist()
    c = spice.corner()
    missing = spice.missing_cells(cells, CELLS)
    if missing:
        raise SweepError(f"the netlist lacks cells {', '.join(missing)}")
    w = window.measure()
    levels = (w["v_lo"], w["v_mid"], w["v_hi"])
    f = {}

    def freq(band, k, guess=F_GUESS):
        if (band, k) not in f:
            tag = f"b{band:02d}_{LEVELS[k]}"
            f[(band, k)] = model_bench.osc_freq(cells, band, levels[k], tag, f_guess=guess)
            print(f"# band {band} at V_{LEVELS[k].upper()}: {f[(band, k)] / 1e9:.5f} GHz",
                  flush=True)
        return f[(band, k)]

    lock = []
    if search:
        model_bench.K = mlock.rtl_constants()
        counts = {}

        def half(code):
            counts[code] = model_bench.fbclk_edges(freq(code, 1)) // 2
            return counts[code]
        band, count, no_band, _ = mlock.search(half, model_bench.K)
        lock = [band]
    for b in sorted(set(lock) | set(bands)):
        for k in range(3):
            seen = [f[(bb, k)] for bb in (b - 1, b + 1) if (bb, k) in f]
            seen += [f[(b, kk)] for kk in range(3) if (b, kk) in f]
            if not near or b in lock:
                guess = F_GUESS
            else:
                guess = 0.9 * min(seen) if seen else osc.F_LOWEST / 0.8
            freq(b, k, guess)
    print(f"# {c['name']} at {c['temp']:g} C, window from the comparator (benches/window.py)")
    for key in ("v_lo", "v_hi", "v_a", "v_b"):
        print(f"{key}_v = {w[key]:.5f}")
    if search:
        print("# search at V_MID: " + ", ".join(f"band {k} count {n}" for k, n in counts.items()))
        print(f"search_band = {band}")
        print(f"search_count = {count}")
        print(f"search_no_band = {int(no_band)}")
    for (b, k), x in sorted(f.items()):
        whole = all((b, kk) in f for kk in range(3))
        print(f"{'band' if whole else 'search_b'}{b}_f_{LEVELS[k]}_ghz = {x / 1e9:.6f}")
    for line in spice.cost_lines():
        print(line)
    print("point_complete = 1")


# ---- ARITHMETIC
def _finite(x, what):
    x = float(x)
    if not math.isfinite(x):
        raise SweepError(f"{what}: {x} is not a number")
    return x


def check_window(w, where):
    """(V_LO, V_MID, V_HI) of a window {v_lo, v_hi}, in order."""
    lo, hi = _finite(w["v_lo"], f"{where} V_LO"), _finite(w["v_hi"], f"{where} V_HI")
    if not 0 < lo < hi:
        raise SweepError(f"{where}: window {lo} to {hi} V is out of order")
    return lo, 0.5 * (lo + hi), hi


def curve(w, f3, where):
    """The band's parabola f(V_CTRL) through its three levels (bench model's parabola)."""
    v = check_window(w, where)
    f3 = [_finite(x, f"{where} f") for x in f3]
    if len(f3) != 3 or min(f3) <= 0:
        raise SweepError(f"{where}: three positive frequencies are needed, not {f3}")
    return model_bench.parabola(list(zip(v, f3)))


def drift_pct(f_start, f_now):
    """Frequency drift from the start end, in %."""
    a, b = _finite(f_start, "start"), _finite(f_now, "now")
    if a <= 0 or b <= 0:
        raise SweepError(f"frequencies {a}, {b}: not positive")
    return 100.0 * (b - a) / a


def lock_point(w, f3, where, f_target=F_TARGET):
    """V_CTRL at f_target on the band's parabola, and its margin to the nearer window threshold
    (V); (None, None) where the parabola never reaches f_target near the window."""
    coef = curve(w, f3, where)
    lo, _, hi = check_window(w, where)
    try:
        v = model_bench.solve_v(coef, f_target, lo, hi)
    except model_bench.ModelError:
        return None, None
    return v, min(v - lo, hi - v)


def band_rows(pts, band, start):
    """One band along the temperatures: f at the window's levels, drift at the start end's
    levels, lock V_CTRL and margin. pts {temp: {"w": window, "f": {band: (lo, mid, hi)}}}."""
    temps = sorted(pts)
    missing = [t for t in TEMPS if t not in pts]
    if missing:
        raise SweepError(f"no point at {', '.join(f'{t:g}' for t in missing)} C")
    if start not in pts:
        raise SweepError(f"no point at the start end {start:g} C")
    v0 = check_window(pts[start]["w"], f"{start:g} C")
    rows = []
    for t in temps:
        where = f"band {band} at {t:g} C"
        if band not in pts[t]["f"]:
            raise SweepError(f"{where}: not measured")
        f3 = pts[t]["f"][band]
        coef = curve(pts[t]["w"], f3, where)
        coef0 = curve(pts[start]["w"], pts[start]["f"][band], f"band {band} at {start:g} C")
        drift = [drift_pct(np.polyval(coef0, v), np.polyval(coef, v)) for v in v0]
        v, m = lock_point(pts[t]["w"], f3, where)
        rows.append({"temp": t, "band": band, "w": check_window(pts[t]["w"], where),
                     "f": tuple(float(x) for x in f3), "drift": drift, "v_lock": v,
                     "margin": m})
    return rows


def model_ramp(pts, band, t0, t1):
    """Bench model's ramp (linear in T between the ends) on this sweep's two ends: the
    parabola at t0, two points at t1 on its parabola at V_A and V_B. {temp: (V, margin)}, or
    None where its curve never reaches 2.5 GHz."""
    w0, w1 = pts[t0]["w"], pts[t1]["w"]
    coef0 = curve(w0, pts[t0]["f"][band], f"band {band} at {t0:g} C")
    coef1 = curve(w1, pts[t1]["f"][band], f"band {band} at {t1:g} C")
    lo0, mid0, hi0 = check_window(w0, f"{t0:g} C")
    lo1, mid1, hi1 = check_window(w1, f"{t1:g} C")
    va, vb = _finite(w1["v_a"], "V_A"), _finite(w1["v_b"], "V_B")
    if not lo1 < va < vb < hi1:
        raise SweepError(f"{t1:g} C: V_A {va}, V_B {vb} not inside the window")
    try:
        rows = model_bench.ramp(t0, t1, {"v_lo": lo0, "v_mid": mid0, "v_hi": hi0},
                                {"v_lo": lo1, "v_mid": mid1, "v_hi": hi1}, coef0,
                                (va, float(np.polyval(coef1, va))),
                                (vb, float(np.polyval(coef1, vb))))
    except model_bench.ModelError:
        return None
    return {round(r["temp"], 6): (r["v"], r["margin"]) for r in rows}


def direction(pts, band, t0, t1):
    """The ramp from t0 to t1 in the band chosen at t0: end-to-end drift at t0's levels, the
    least margin and where, bench model's least margin."""
    rows = band_rows(pts, band, T_ENDS[0])
    by_t = {r["temp"]: r for r in rows}
    drift = [drift_pct(a, b) for a, b in zip(
        [np.polyval(curve(pts[t0]["w"], pts[t0]["f"][band], "start"), v)
         for v in check_window(pts[t0]["w"], "start")],
        [np.polyval(curve(pts[t1]["w"], pts[t1]["f"][band], "end"), v)
         for v in check_window(pts[t0]["w"], "start")])]
    reached = [r for r in rows if r["margin"] is not None]
    least = min(reached, key=lambda r: r["margin"]) if len(reached) == len(rows) else None
    ramp = model_ramp(pts, band, t0, t1)
    m_least = None if ramp is None else min(ramp.values(), key=lambda x: x[1])[1]
    return {"band": band, "from": t0, "to": t1, "drift": drift, "rows": by_t,
            "least": least, "unreached": [r["temp"] for r in rows if r["margin"] is None],
            "model": ramp, "model_least": m_least}


# ---- RUNS AND THEIR LOGS
def figures(log):
    """A point's figures from its log: its window and {band: (f_lo, f_mid, f_hi)} in Hz."""
    if not Path(log).is_file():
        raise SweepError(f"{log}: missing")
    try:
        vals = array_bench.figures_of(log)
    except (array_bench.BenchError, ValueError) as err:
        raise SweepError(f"{log}: {err}") from None
    if vals.get("point_complete") != 1:
        raise SweepError(f"{log}: the run did not finish")
    w = {k: vals[f"{k}_v"] for k in ("v_lo", "v_hi", "v_a", "v_b") if f"{k}_v" in vals}
    if len(w) != 4:
        raise SweepError(f"{log}: the window is incomplete")
    check_window(w, str(log))
    f = {}
    for key, x in vals.items():
        m = re.fullmatch(r"band(\d+)_f_(lo|mid|hi)_ghz", key)
        if m:
            f.setdefault(int(m.group(1)), {})[m.group(2)] = 1e9 * x
    out = {}
    for b, d in f.items():
        if set(d) != set(LEVELS):
            raise SweepError(f"{log}: band {b} lacks a level")
        out[b] = tuple(d[k] for k in LEVELS)
    res = {"w": w, "f": out}
    if "search_band" in vals:
        res["search"] = {"band": int(vals["search_band"]), "count": int(vals["search_count"]),
                         "no_band": int(vals["search_no_band"])}
    return res


def merge(points, kind):
    """{corner: {temp: {"w", "f", "search"}}} from the runs of one kind, one window a point."""
    out = {}
    for p in points:
        if p["kind"] not in kind or "figures" not in p:
            continue
        at = out.setdefault(p["corner"], {}).setdefault(p["temp"], {"f": {}})
        fig = p["figures"]
        if "w" in at:
            for k in at["w"]:
                if abs(at["w"][k] - fig["w"][k]) > WINDOW_AGREE:
                    raise SweepError(f"{p['corner']} {p['temp']:g} C: {k} differs between runs "
                                     f"by {1e3 * abs(at['w'][k] - fig['w'][k]):.2f} mV")
        else:
            at["w"] = dict(fig["w"])
        for b, f3 in fig["f"].items():
            at["f"].setdefault(b, f3)
        if "search" in fig:
            at["search"] = fig["search"]
    return out


def run_point(out, corner, temp, bands, search, tag):
    """One `signoff sim` of bench tempsweep: the point's record (figures or its failure)."""
    folder = out / "runs" / f"{corner}_{temp:g}_{tag}"
    cmd = ["signoff", "sim", CONFIG, "tempsweep", "--corner", corner, "--at", f"temp={temp:g}",
           "-D", f"bands={bands}", "-D", f"search={'yes' if search else 'no'}",
           "-D", f"guess={'near' if tag.startswith('every') else 'fixed'}",
           "--out", str(folder), "-j", "1"]
    t0 = time.monotonic()
    folder.parent.mkdir(parents=True, exist_ok=True)
    with open(f"{folder}.log", "w") as log:
        rc = subprocess.run(cmd, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT).returncode
    rec = {"corner": corner, "temp": temp, "bands": bands, "search": search, "tag": tag,
           "kind": "every" if tag.startswith("every") else "lock", "folder": str(folder),
           "minutes": (time.monotonic() - t0) / 60, "command": " ".join(cmd)}
    logs = sorted(folder.glob("spec/tempsweep/*/command.log"))
    try:
        if rc != 0:
            raise SweepError(f"signoff sim exited {rc} (see {folder}.log)")
        if len(logs) != 1:
            raise SweepError(f"{len(logs)} command logs in {folder}")
        rec["figures"] = figures(logs[0])
        text = logs[0].read_text()
        cost = dict(re.findall(r"^(sim_runs|core_minutes) = ([0-9.]+)$", text, re.M))
        rec["sim_runs"] = int(cost.get("sim_runs", 0))
    except (SweepError, OSError, KeyError, ValueError) as err:
        rec["error"] = str(err)
    print(f"tempsweep: {corner} {temp:g} C {tag}: "
          + (rec.get("error") or f"done in {rec['minutes']:.1f} min"), flush=True)
    return rec


def sweep(out, jobs):
    """The whole sweep: each end's search, then the lock bands at every temperature, every band
    at the ends of EVERY_BAND. Returns the run records."""
    out.mkdir(parents=True, exist_ok=True)
    records = []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        running = {}

        def submit(corner, temp, bands, search, tag):
            fut = pool.submit(run_point, out, corner, temp, bands, search, tag)
            running[fut] = (corner, tag)

        for c in CORNERS:
            for t in T_ENDS:
                submit(c, t, "none", True, "search")
        # every band after the lock runs
        every = [(c, t, f"{a}-{b}", False, f"every{a}") for c in EVERY_BAND for t in T_ENDS
                 for a, b in CHUNKS]
        searched = {c: {} for c in CORNERS}
        while running:
            done, _ = wait(running, return_when=FIRST_COMPLETED)
            for fut in done:
                corner, tag = running.pop(fut)
                rec = fut.result()
                records.append(rec)
                if tag != "search":
                    continue
                if "figures" not in rec:
                    searched[corner][rec["temp"]] = None
                else:
                    searched[corner][rec["temp"]] = rec["figures"]["search"]["band"]
                got = searched[corner]
                if len(got) < 2:
                    continue
                if None in got.values():
                    print(f"tempsweep: {corner}: a search run failed; no lock-band runs",
                          flush=True)
                    continue
                lock = sorted(set(got.values()))
                for t in TEMPS:
                    need = [b for b in lock if t not in T_ENDS or b != got[t]]
                    if need:
                        submit(corner, t, ",".join(map(str, need)), False, "lock")
            if every and all(len(searched[c]) == 2 for c in CORNERS):
                for job in every:
                    submit(*job)
                every = []
    return records


# ---- THE COMMITTED TABLE
def _f(x, fmt):
    return "n/a" if x is None else format(x, fmt)


def write_doc(doc, meta, records):
    """doc/tempsweep.md from the run records."""
    lines = [
        "# Temperature sweep of the oscillator group",
        "",
        f"Generated by benches/tempsweep.py (`{meta['command']}`) from the run of "
        f"{meta['date']}, started {meta['start']} UTC, ended {meta['end']} UTC, on the "
        f"{meta['tree']}; do not edit. Runs in {meta['out']}, {meta['jobs']} at once, one "
        "ngspice thread each.",
        "",
        "Each point is one `signoff sim benches/tempsweep.toml tempsweep --corner C --at "
        "temp=T` run on the extracted array (the layout key of the main sign-off "
        "configuration): the window from the window comparator at that temperature, then "
        "kick-started transients of the oscillator group (array, replica, band DAC, bias cell, "
        "30 phase buffers into 30 fF) at V_LO, V_MID and V_HI. At each end the logic's band "
        "search (its own counts at V_MID) chooses the band; both ends' bands are measured at "
        "every temperature. Drift is the change from -40 °C at a fixed code and V_CTRL, the "
        "V_CTRL being -40 °C's V_LO, V_MID or V_HI, read off each temperature's parabola "
        "through its three levels. The lock point is where that parabola reaches 2.5 GHz, its "
        "margin the distance to the nearer window threshold at that temperature. 'Model' is "
        "bench model's ramp (linear in T between the ends) fed with this sweep's two ends.",
        "",
    ]
    failed = [r for r in records if "error" in r]
    pts = merge(records, ("lock",))
    every = merge(records, ("every",))
    summary = []
    for c in CORNERS:
        lines += [f"## {c}", ""]
        cp = pts.get(c, {})
        ends = {t: cp.get(t, {}).get("search") for t in T_ENDS}
        if any(e is None for e in ends.values()):
            lines += [f"No table: the band search did not run at both ends at {c}.", ""]
            summary.append((c, None, f"no search at {c}"))
            continue
        lines.append("The search chose " + " and ".join(
            f"band {ends[t]['band']} at {t:g} °C (count {ends[t]['count']}"
            + (", no_band" if ends[t]["no_band"] else "") + ")" for t in T_ENDS) + ".")
        lines.append("")
        dirs = {}
        for t0, t1 in (T_ENDS, T_ENDS[::-1]):
            try:
                dirs[t0] = direction(cp, ends[t0]["band"], t0, t1)
            except SweepError as err:
                dirs[t0] = str(err)
        lines += ["| T (°C) | band | V_LO, V_HI (V) | f at V_LO, V_MID, V_HI (GHz) | "
                  "drift from -40 °C at V_LO, V_MID, V_HI (%) | V_CTRL at 2.5 GHz (V) | "
                  "margin (mV) | model: V_CTRL (V), margin (mV) |",
                  "|---|---|---|---|---|---|---|---|"]
        bands = sorted({ends[t]["band"] for t in T_ENDS})
        table_ok = True
        for b in bands:
            try:
                rows = band_rows(cp, b, T_ENDS[0])
            except SweepError as err:
                lines.append(f"| | {b} | no row: {err} | | | | | |")
                table_ok = False
                continue
            for r in rows:
                model = []
                for t0 in T_ENDS:
                    d = dirs[t0]
                    if isinstance(d, dict) and d["band"] == b:
                        m = None if d["model"] is None else d["model"].get(round(r["temp"], 6))
                        model.append(f"from {t0:g}: " + ("not reached" if m is None else
                                                         f"{m[0]:.4f}, {1e3 * m[1]:.1f}"))
                lines.append(
                    f"| {r['temp']:g} | {b} | {r['w'][0]:.4f}, {r['w'][2]:.4f} | "
                    + ", ".join(f"{x / 1e9:.4f}" for x in r["f"]) + " | "
                    + ", ".join(f"{x:+.2f}" for x in r["drift"]) + " | "
                    + ("not reached" if r["v_lock"] is None else f"{r['v_lock']:.4f}") + " | "
                    + ("miss" if r["margin"] is None else f"{1e3 * r['margin']:.1f}") + " | "
                    + "; ".join(model) + " |")
        lines.append("")
        for t0 in T_ENDS:
            summary.append((c, t0, dirs[t0]))
            table_ok = table_ok and not isinstance(dirs[t0], str)
        if not table_ok:
            lines += [f"The table at {c} is incomplete (above).", ""]
    # summary
    lines += ["## Against the bounds", "",
              "End-to-end drift of the band chosen at each end (at the start end's V_LO, V_MID, "
              f"V_HI; bound |drift| <= {DRIFT_MAX:g} %) and the least ramp margin along the "
              "temperatures in that band (bound >= 0 mV; Tamsel specification, part 2, "
              "Definitions, Ramp margin).", "",
              "| corner | ramp | band | drift at V_LO, V_MID, V_HI (%) | drift | least margin "
              "(mV), at | margin | model's least margin (mV) |",
              "|---|---|---|---|---|---|---|---|"]
    for c, t0, d in summary:
        if t0 is None or isinstance(d, str):
            lines.append(f"| {c} | {'' if t0 is None else f'from {t0:g} °C'} | | not measured: "
                         f"{d} | missed (not measured) | | missed (not measured) | |")
            continue
        worst = max(d["drift"], key=abs)
        ok = abs(worst) <= DRIFT_MAX
        if d["least"] is None:
            mtxt = "2.5 GHz not reached at " + ", ".join(f"{t:g}" for t in d["unreached"]) + " °C"
            mok = False
        else:
            mtxt = f"{1e3 * d['least']['margin']:.1f} at {d['least']['temp']:g} °C"
            mok = d["least"]["margin"] >= MARGIN_MIN
        lines.append(
            f"| {c} | from {d['from']:g} to {d['to']:g} °C | {d['band']} | "
            + ", ".join(f"{x:+.2f}" for x in d["drift"])
            + f" | {'met' if ok else 'missed'} ({worst:+.2f} %) | {mtxt} | "
            + f"{'met' if mok else 'missed'} | "
            + ("not reached" if d["model_least"] is None else f"{1e3 * d['model_least']:.1f}")
            + " |")
    lines.append("")
    # every band
    lines += ["## Every band at ss and ff", "",
              "End-to-end drift of every band from -40 to 125 °C at a fixed code and V_CTRL "
              "(-40 °C's V_LO, V_MID, V_HI), from transients of every band at both ends (design "
              f"review R4); bound |drift| <= {DRIFT_MAX:g} %.", ""]
    for c in EVERY_BAND:
        ep = every.get(c, {})
        lines += [f"### {c}", "", "| band | drift at V_LO, V_MID, V_HI (%) | within 3 % |",
                  "|---|---|---|"]
        if any(t not in ep for t in T_ENDS):
            lines += ["| all | not measured: no run of every band at both ends | missed (not measured) |",
                      ""]
            continue
        n_ok = 0
        for b in range(N_BANDS):
            try:
                v0 = check_window(ep[T_ENDS[0]]["w"], f"{c} -40 C")
                d = [drift_pct(np.polyval(curve(ep[T_ENDS[0]]["w"], ep[T_ENDS[0]]["f"][b], "a"),
                                          v),
                               np.polyval(curve(ep[T_ENDS[1]]["w"], ep[T_ENDS[1]]["f"][b], "b"),
                                          v)) for v in v0]
            except (SweepError, KeyError) as err:
                lines.append(f"| {b} | not measured: {err} | missed (not measured) |")
                continue
            ok = max(abs(x) for x in d) <= DRIFT_MAX
            n_ok += ok
            lines.append(f"| {b} | " + ", ".join(f"{x:+.2f}" for x in d)
                         + f" | {'met' if ok else 'missed'} |")
        lines += ["", f"{n_ok} of {N_BANDS} bands within {DRIFT_MAX:g} % at all three levels "
                  f"at {c}."]
        # lock bands, both sets of runs
        diffs = [abs(a / b - 1) for t in T_ENDS for bb, f3 in pts.get(c, {}).get(t, {})
                 .get("f", {}).items() if bb in ep[t]["f"]
                 for a, b in zip(ep[t]["f"][bb], f3)]
        if diffs:
            lines.append(f"These runs read the lock bands within {100 * max(diffs):.3f} % of "
                         f"the lock-band runs at the same points ({len(diffs)} points; their "
                         "runs are sized from the neighbouring band, the lock bands' from "
                         f"{F_GUESS / 1e9:g} GHz).")
        lines.append("")
    # runs
    lines += ["## Runs", "",
              f"{len(records)} runs, {len(failed)} failed; "
              f"{sum(r.get('sim_runs', 0) for r in records)} ngspice runs, "
              f"{sum(r['minutes'] for r in records):.0f} minutes of run time in all.", ""]
    for r in failed:
        lines.append(f"- failed: {r['corner']} {r['temp']:g} °C ({r['tag']}, bands "
                     f"{r['bands']}): {r['error']}")
    if failed:
        lines.append("")
    Path(doc).write_text("\n".join(lines).rstrip() + "\n")


def tree_state():
    """The commit, or the working tree of today where it differs from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                          capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    today = datetime.datetime.now(datetime.timezone.utc).date().isoformat()
    if not head:
        return f"working tree of {today}"
    return f"working tree of {today} (on commit {head})" if dirty else f"commit {head}"


def main():
    ap = argparse.ArgumentParser(description="Tamsel temperature sweep")
    sub = ap.add_subparsers(dest="what", required=True)
    p = sub.add_parser("point")
    p.add_argument("--bands", default="none")
    p.add_argument("--search", choices=("yes", "no"), default="no")
    p.add_argument("--guess", choices=("fixed", "near"), default="fixed")
    s = sub.add_parser("sweep")
    s.add_argument("--out", type=Path, required=True)
    s.add_argument("--jobs", type=int, required=True)
    s.add_argument("--doc", type=Path, required=True)
    t = sub.add_parser("table")
    t.add_argument("records", type=Path)
    t.add_argument("--doc", type=Path, required=True)
    a = ap.parse_args()
    if a.what == "point":
        point(parse_bands(a.bands), a.search == "yes", a.guess == "near")
        return 0
    if a.what == "sweep":
        if not 1 <= a.jobs <= 3:
            raise SweepError(f"--jobs {a.jobs}: one to three runs at once")
        now = datetime.datetime.now(datetime.timezone.utc)
        meta = {"command": "make tempsweep", "date": now.date().isoformat(),
                "start": now.strftime("%H:%M"), "tree": tree_state(), "out": str(a.out),
                "jobs": a.jobs}
        records = sweep(a.out, a.jobs)
        meta["end"] = datetime.datetime.now(datetime.timezone.utc).strftime("%H:%M")
        (a.out / "records.json").write_text(json.dumps({"meta": meta, "records": records},
                                                       indent=1))
    else:
        data = json.loads(a.records.read_text())
        meta, records = data["meta"], data["records"]
        for r in records:
            if "figures" in r:
                r["figures"]["f"] = {int(b): tuple(x) for b, x in r["figures"]["f"].items()}
    write_doc(a.doc, meta, records)
    failed = [r for r in records if "error" in r]
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SweepError, spice.SpiceError, waves.WaveError, osc.OscError,
            array_bench.BenchError, model_bench.ModelError, mlock.LockError, OSError) as err:
        print(f"tempsweep: {err}", file=sys.stderr)
        sys.exit(1)
