"""Phase spacing of the array's 30 outputs (bench phases): the array run, its rising edges and
their rms DNL.

    python3 benches/phases.py                       the bench, run by signoff: dnl_rms_lsb on the
                                                    extracted array, dnl_schematic_lsb on the
                                                    schematic (design review R9)
    python3 benches/phases.py --extracted EDGES     an edge file's figure as dnl_rms_lsb
    python3 benches/phases.py --schematic EDGES     the same as dnl_schematic_lsb
"""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import osc  # noqa: E402
import preset  # noqa: E402
import ring  # noqa: E402
import spice  # noqa: E402
import waves  # noqa: E402
import window  # noqa: E402

N_PHASES = 30
MIN_PERIODS = 20             # settled periods each edge time is averaged over (specification)
PERIOD_TOL_LSB = 0.5         # largest interval error, LSB: beyond it an edge is missing or extra
NUMBER = re.compile(r"[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?")
PHASE = re.compile(r"ph([0-9]+)")
FIGURES = {"--extracted": "dnl_rms_lsb", "--schematic": "dnl_schematic_lsb"}

F_TARGET = 2.5e9             # Hz: the band search's 128 counts at V_MID
N_BANDS = 16
MODE_PHI = 24                # deg, mode -2's adjacent-ring offset
F_SLOPE = 0.67               # log f against log iband, from one run (0.655 at tt, 0.69 at ss)
STEP = ring.STEP_SAFE        # s: ring's 20 ps read the period 1.2 % long and the DNL wandering
T_START = 1.5e-9             # s, pattern start to the first edge read
N_SEARCH = 4                 # periods read by the search's first run
MAX_READS = 3                # reads before the bench gives up
SETTLED_STEP = 0.03          # LSB, largest change of a step's DNL between the read's halves
SETTLED_RMS = 0.005          # LSB, largest change of the rms DNL between them
SETTLED_PERIOD = 1e-3        # largest period change between the two halves, share
READ_TOL = 0.03              # share a read may run below its estimate (CI: up to 1.2 % above it)
TAIL = 3                     # steps before the stop time: samples that a longer run has too
EDGE_FILE = "edges.txt"


class EdgeFileError(waves.WaveError):
    """An edge file that cannot give a DNL."""


def rising_edges(t, diffs, t_from, cycles):
    """Each phase's first `cycles` rising zero crossings at or after t_from, as (30, cycles).

    diffs are the 30 differential outputs v(phK) - v(ph(K+15)), in phase order.
    """
    if len(diffs) != N_PHASES:
        raise EdgeFileError(f"{len(diffs)} waveforms given; {N_PHASES} phases are needed")
    edges = np.empty((N_PHASES, cycles))
    for k, d in enumerate(diffs):
        tc = waves.crossings(t, d, 0.0, "rise", t_from=t_from)
        if tc.size < cycles:
            raise EdgeFileError(f"ph{k} rises {tc.size} times after {t_from:g} s; "
                                f"{cycles} edges are needed")
        edges[k] = tc[:cycles]
    return edges


def edge_text(edges, comments=(), order=None):
    """The edge file's text for edges (30 rows in phase order), rows listed in `order`."""
    edges = np.asarray(edges, dtype=float)
    lines = [f"# {c}" for c in comments]
    lines += [f"phases {edges.shape[0]}", f"cycles {edges.shape[1]}"]
    for k in (range(edges.shape[0]) if order is None else order):
        lines.append(f"ph{k} " + " ".join(f"{x:.12e}" for x in edges[k]))
    return "\n".join(lines + ["end"]) + "\n"


def write_edges(path, edges, comments=()):
    """The edge file of edges (30 rows in phase order), `end` written last."""
    Path(path).write_text(edge_text(edges, comments))


def _header(line, key, where):
    words = line.split()
    if len(words) != 2 or words[0] != key or not re.fullmatch("[0-9]+", words[1]):
        raise EdgeFileError(f"{where}: '{key} N' expected, not {line[:40]!r}")
    return int(words[1])


def read_edges(path):
    """The edges of an edge file as (30, N), rows in phase order; EdgeFileError unless whole.

    The file is plain text, '#' comment lines anywhere, then 'phases 30', 'cycles N', one row a
    phase in any order ('phK t1 .. tN', seconds, increasing), and 'end' last: without it the
    file is truncated. Cycle i holds one edge of every phase.
    """
    try:
        text = Path(path).read_bytes().decode("utf-8")
    except (OSError, UnicodeDecodeError) as err:
        raise EdgeFileError(f"{path}: cannot be read ({err})") from None
    lines = [(i + 1, s.strip()) for i, s in enumerate(text.splitlines())]
    lines = [(n, s) for n, s in lines if s and not s.startswith("#")]
    if not lines or lines[-1][1] != "end":
        raise EdgeFileError(f"{path}: no 'end' line last: the file is truncated")
    ends = [n for n, s in lines if s == "end"]
    if len(ends) > 1:
        raise EdgeFileError(f"{path}: line {ends[0]}: 'end' before the last line")
    if len(lines) < 3:
        raise EdgeFileError(f"{path}: no header")
    phases = _header(lines[0][1], "phases", f"{path}: line {lines[0][0]}")
    cycles = _header(lines[1][1], "cycles", f"{path}: line {lines[1][0]}")
    if phases != N_PHASES:
        raise EdgeFileError(f"{path}: {phases} phases; the array has {N_PHASES}")
    rows = {}
    for n, s in lines[2:-1]:
        where = f"{path}: line {n}"
        name, *words = s.split()
        m = PHASE.fullmatch(name)
        if not m or int(m.group(1)) >= N_PHASES or name != f"ph{int(m.group(1))}":
            raise EdgeFileError(f"{where}: {name[:20]!r} is not a phase ph0 .. ph{N_PHASES - 1}")
        k = int(m.group(1))
        if k in rows:
            raise EdgeFileError(f"{where}: ph{k} listed twice")
        bad = [w for w in words if not NUMBER.fullmatch(w)]
        if bad:
            raise EdgeFileError(f"{where}: ph{k}: {bad[0][:24]!r} is not a number")
        if len(words) != cycles:
            raise EdgeFileError(f"{where}: ph{k} has {len(words)} edges, not {cycles}: "
                                "an edge is missing or extra")
        row = np.array([float(w) for w in words])
        if not np.all(np.isfinite(row)):
            raise EdgeFileError(f"{where}: ph{k}: a time out of range")
        if np.any(np.diff(row) <= 0):
            raise EdgeFileError(f"{where}: ph{k}: times do not increase")
        rows[k] = row
    missing = [k for k in range(N_PHASES) if k not in rows]
    if missing:
        raise EdgeFileError(f"{path}: no row for " + ", ".join(f"ph{k}" for k in missing))
    return np.array([rows[k] for k in range(N_PHASES)])


def period(edges):
    """The mean period of whole-cycle edges (30, N), after checking they are whole cycles."""
    edges = np.asarray(edges, dtype=float)
    n, cycles = edges.shape
    if cycles - 1 < MIN_PERIODS:
        raise EdgeFileError(f"{cycles - 1} periods; the DNL is averaged over {MIN_PERIODS}")
    T = float(np.mean((edges[:, -1] - edges[:, 0]) / (cycles - 1)))
    if not T > 0:
        raise EdgeFileError(f"period {T!r} is not a positive number")
    err = np.abs(np.diff(edges, axis=1) - T) / (T / n)
    if err.max() > PERIOD_TOL_LSB:
        k, i = np.unravel_index(np.argmax(err), err.shape)
        raise EdgeFileError(f"ph{k}: edges {i + 1} and {i + 2} are {err[k, i]:.2f} LSB from "
                            "one period apart: an edge is missing or extra, or the run is not "
                            "settled")
    span = edges[:, 0].max() - edges[:, 0].min()
    if span >= T:
        raise EdgeFileError(f"first edges span {span / T:.2f} periods: the rows do not start "
                            "in the same cycle")
    return T


def dnl(edges):
    """DNL(k) of the step from phK to ph(K+1), K = 0 .. 29, in LSB, and the period."""
    T = period(edges)
    try:
        return waves.circular_dnl(np.mean(edges, axis=1), T), T
    except waves.WaveError as err:
        raise EdgeFileError(f"{err} (mode -2 goes ph0, ph1 .. ph29)") from None


def rms(d):
    """The row's figure: rms of the DNL values."""
    return float(np.sqrt(np.mean(np.square(d))))


def worst(d):
    """(K, DNL) of the step whose |DNL| is largest."""
    k = int(np.argmax(np.abs(d)))
    return k, float(d[k])


def main(argv):
    if len(argv) != 2 or argv[0] not in FIGURES:
        print("usage: phases.py --extracted|--schematic EDGES", file=sys.stderr)
        return 2
    try:
        d, T = dnl(read_edges(argv[1]))
    except waves.WaveError as err:
        where = "" if str(err).startswith(argv[1]) else f"{argv[1]}: "
        print(f"phases: {where}{err}", file=sys.stderr)
        return 1
    k, w = worst(d)
    print(f"# period {1e12 * T:.3f} ps; worst step ph{k} to ph{(k + 1) % N_PHASES}: "
          f"{w:+.4f} LSB")
    print(f"{FIGURES[argv[0]]} = {rms(d):.6g}")
    return 0


# ----------------------------------------------------------------------------- bench
class BenchError(RuntimeError):
    """A run of the array that cannot give the figure."""


NOTES = []                   # runs made again, printed with the figures
KLU_FAILED = []              # runs whose operating point failed with KLU
TAKEN = {"sampler": (0, 2, 4), "divin": (0, 1)}   # inputs wired inside (block interfaces)
BIAS_LINES = ["v(vbp)"] + [f"v(vbn{i})" for i in osc.RINGS]


def extra_loads():
    """{output: [the inputs on it besides its phase buffer's]}, as the top netlist wires them."""
    out = {}
    for cell, ports in TAKEN.items():
        for line in ring.top_lines(cell):
            f = line.split()
            for k in ports:
                out.setdefault(f[1 + k], []).append(f"{f[0]} ({cell})")
    return out


def array_only(cells):
    """The array's subcircuits alone (the array and the cells it places, as the netlist gives
    them): bench ring's deck brings its loads itself, and no subcircuit is defined twice. Every
    load node that the start pattern sets must be a net of the array."""
    subs = spice.subckts(cells)
    if "array" not in subs:
        raise BenchError("the netlist has no array subcircuit")
    need, todo = set(), ["array"]
    while todo:
        name = todo.pop()
        need.add(name)
        todo += [ln.split()[-1].lower() for ln in subs[name][1]
                 if ln[0] in "xX" and ln.split()[-1].lower() in subs.keys() - need]
    keep, inside = [], False
    for line in cells.splitlines():
        words = line.lower().split()
        if words[:1] == [".subckt"]:
            inside = words[1] in need
        if inside:
            keep.append(line)
        if words[:1] == [".ends"]:
            inside = False
    nets = {tok.lower() for ln in subs["array"][1] for tok in ln.split()[1:]}
    lost = [n for pair in osc.NODES["load"].values() for n in pair
            if n.split(".", 1)[1] not in nets]
    if lost:
        raise BenchError(f"the array's netlist has no net {', '.join(lost)} for the start")
    return "\n".join(keep) + "\n"


def band_bias(cells, v_mid):
    """{band: (iband, vbp, tail line)} at v_mid: one control-point run over the 16 bands (bias
    cell, banddac and replica, rings on), each read over the end of its hold and settled within
    bench ring's BIAS_SETTLED, as ring reads its one band."""
    plot = []
    ib = osc.control_points(cells, range(N_BANDS), [v_mid], tag="phases_bias",
                            saves=BIAS_LINES, plot=plot)
    t = plot[0]["time"]
    out = {}
    for band in range(N_BANDS):
        t1 = (band + 1) * osc.T_HOLD
        vals = []
        for n in BIAS_LINES:
            now, before = (waves.mean_over(t, plot[0][n], t1 - (k + 1) * osc.T_AVG,
                                           t1 - k * osc.T_AVG) for k in (0, 1))
            if abs(now - before) > ring.BIAS_SETTLED:
                raise BenchError(f"band {band}: {n} {now:.4f} V, {before:.4f} V "
                                 f"{osc.T_AVG * 1e9:.0f} ns earlier: not settled")
            vals.append(now)
        if max(vals[1:]) - min(vals[1:]) > ring.BIAS_SETTLED:
            raise BenchError(f"band {band}: the tail lines differ ({min(vals[1:]):.4f} to "
                             f"{max(vals[1:]):.4f} V)")
        out[band] = (ib[(band, v_mid)], vals[0], float(np.mean(vals[1:])))
    return out


def array_run(arr, band, bias, t_stop, tag):
    """Bench ring's deck at band's bias with every ring on from the operating point, its load
    nodes set into mode -2's pattern until 20 ps (the preset bench's start of its checks). KLU
    at the whole top's safe step, 50 a period at 2.5 GHz; again without KLU when the operating
    point fails, and for every later run of the sample (CI of 2026-12-23: ss sample 2 alone
    failed, in both its runs). noopiter with KLU: the operating point goes straight to gmin
    stepping, which starts again from zero (the same run to the bit); the plain Newton try
    before it failed in every run of that CI. Without KLU the try sets the pivots, so it stays."""
    _, vbp, vbn = bias[band]
    for klu in (False,) if KLU_FAILED else (True, False):
        lines = ring.array_deck(arr, vbp, vbn, [None] * 5, t_stop, STEP, klu).splitlines()
        lines[0] = f"* phases bench: the array alone, band {band} at V_MID, started in mode -2"
        at = next(i for i, ln in enumerate(lines) if ln.startswith(".options"))
        if klu:
            lines[at] += " noopiter"
        lines[at:at] = preset.pattern_lines(MODE_PHI)
        if not klu:
            NOTES.append(f"# {tag}: the operating point failed with KLU: run again without"
                         if KLU_FAILED[0] == tag else
                         f"# {tag}: without KLU, whose operating point failed at {KLU_FAILED[0]}")
        try:
            return spice.run("\n".join(lines) + "\n", f"phases_{tag}")[0][0]
        except spice.SpiceError as why:
            if not klu or "op failed" not in str(why).lower():
                raise
            KLU_FAILED.append(tag)


def predict(f, bias):
    """Every band's frequency at V_MID: the runs' own, else log f against log iband through the
    two runs nearest in iband (slope F_SLOPE from one run)."""
    x = {b: np.log(bias[b][0]) for b in bias}
    out = {}
    for b in bias:
        near = sorted(f, key=lambda m: abs(x[m] - x[b]))
        slope = F_SLOPE
        if len(near) > 1:
            slope = np.log(f[near[0]] / f[near[1]]) / (x[near[0]] - x[near[1]])
        out[b] = f[b] if b in f else f[near[0]] * np.exp(slope * (x[b] - x[near[0]]))
    return out


def edges_of(pl):
    """The read's edges (30, MIN_PERIODS + 1): each phase's first rising crossings from T_START."""
    diffs = [pl[f"v(ph{k})"] - pl[f"v(ph{(k + 15) % N_PHASES})"] for k in range(N_PHASES)]
    return rising_edges(pl["time"], diffs, T_START, MIN_PERIODS + 1)


def shared_part(pl, t_stop):
    """The samples of a run to t_stop that a run to any later stop time has too (every one but
    the last few: the step onto the stop time is cut short), as {vector: array}."""
    n = int(np.searchsorted(pl["time"], t_stop - TAIL * STEP, side="right"))
    return {v: pl[v][:n] for v in pl.variables}


def read_run(arr, band, bias, f_est):
    """The read at band: (its plot, its edges). The run stops a step past the last edge at
    READ_TOL below f_est, and the edges come from the samples that a longer run shares, so they
    are the full run's. Failing that, the full run (to its stop time of before, 2.5 periods
    past the read at 7 % below f_est) gives them."""
    tag = f"b{band:02d}_read"
    t_stop = T_START + (MIN_PERIODS + 1) / ((1 - READ_TOL) * f_est) + (TAIL + 1) * STEP
    pl = shared_part(array_run(arr, band, bias, t_stop, tag), t_stop)
    try:
        return pl, edges_of(pl)
    except EdgeFileError as why:
        NOTES.append(f"# band {band}: the read's short run holds too few edges ({why}): "
                     "run again to the full length")
    t_stop = T_START + (MIN_PERIODS + 2.5) / (0.93 * f_est)
    pl = array_run(arr, band, bias, t_stop, tag + "_full")
    return pl, edges_of(pl)


def lock_read(arr, bias):
    """The read at the band whose frequency at V_MID is nearest 2.5 GHz, as the logic's search
    finds it: a short run at the search's start band, then reads at the band that the runs so
    far put nearest, until the nearest is one that was read. Returns (band, {band: Hz} of the
    runs, the read's plot, its edges (30, MIN_PERIODS + 1))."""
    band = preset.BAND
    t_stop = T_START + (N_SEARCH + 2.5) / osc.F_LOWEST
    pl = array_run(arr, band, bias, t_stop, f"b{band:02d}")
    f = {band: osc.plateau(pl, T_START, t_stop, f"band {band}", n_meas=N_SEARCH,
                           mode=False)[0]}
    reads = {}
    while True:
        est = predict(f, bias)
        band = min(est, key=lambda b: abs(est[b] - F_TARGET))
        if band in reads:
            return (band, f) + reads[band]
        if len(reads) == MAX_READS:
            raise BenchError(f"no lock band after {MAX_READS} reads: " + ", ".join(
                f"band {b} {v / 1e9:.4f} GHz" for b, v in f.items()))
        pl, edges = read_run(arr, band, bias, est[band])
        f[band] = MIN_PERIODS / float(np.mean(edges[:, -1] - edges[:, 0]))
        reads[band] = (pl, edges)


def check_order(pos, where):
    """Mode -2 as the DNL reads it: ph0 .. ph29 rise in this order, once around the circle. Their
    spacing is the figure, so it is not bounded here (osc.check_mode also holds each step within
    0.5 to 1.5 LSB, which mismatch can exceed in mode -2)."""
    order = [int(k) for k in np.argsort(pos)]
    if order != list(range(N_PHASES)):
        raise BenchError(f"{where}: the array is not in mode -2: phases rise in the order {order}")
    waves.circular_dnl(pos, 1.0)


def settled(edges):
    """Changes between the read's first and second half: the largest of any step's DNL (LSB),
    the rms DNL's (LSB) and the period's (share)."""
    h = edges.shape[1] // 2
    halves = (edges[:, :h + 1], edges[:, h:])
    per = [float(np.mean(e[:, -1] - e[:, 0])) / (e.shape[1] - 1) for e in halves]
    d = [waves.circular_dnl(np.mean(e, axis=1), p) for e, p in zip(halves, per)]
    return (float(np.abs(d[1] - d[0]).max()), abs(rms(d[1]) - rms(d[0])),
            abs(per[1] / per[0] - 1.0))


def figure_flag(cells):
    """The edge reader's flag: dnl_rms_lsb only on the extracted array (design review R9)."""
    return "--extracted" if spice.array_extracted(cells) else "--schematic"


def bench():
    cells = spice.netlist()
    flag = figure_flag(cells)
    arr = array_only(cells)
    v_mid = window.measure()["v_mid"]
    bias = band_bias(cells, v_mid)
    band, searched, pl, edges = lock_read(arr, bias)
    t = pl["time"]
    where = f"band {band}, read from {T_START * 1e9:g} ns"
    check_order(osc.phase_positions(t, pl, edges[0, 0], edges[0, -1]), where)
    d_step, d_rms, d_per = settled(edges)
    if d_step > SETTLED_STEP or d_rms > SETTLED_RMS or d_per > SETTLED_PERIOD:
        raise BenchError(f"{where}: not settled: between the read's halves a step's DNL moves "
                         f"{d_step:.4f} LSB, the rms {d_rms:.4f} LSB, the period "
                         f"{100 * d_per:.3f} %")
    path = spice.workdir() / EDGE_FILE
    write_edges(path, edges, [f"bench phases, {where}: {edges.shape[1]} rising crossings of "
                              "each phK - ph(K+15)"])
    d, T = dnl(read_edges(path))

    for line in NOTES:
        print(line)
    print(f"# array: {'extracted' if flag == '--extracted' else 'schematic'}; every ring on "
          f"from the operating point, load nodes set into mode -2's pattern until 20 ps")
    for b, f in searched.items():
        print(f"# run at band {b}, iband {1e6 * bias[b][0]:.3f} uA: {f / 1e9:.4f} GHz")
    for out, names in sorted(extra_loads().items(), key=lambda e: int(e[0][2:])):
        k = int(out[2:])
        print(f"# {out} also loaded by {', '.join(names)}: DNL into it {d[k - 1]:+.4f}, "
              f"out of it {d[k]:+.4f} LSB")
    print("# DNL ph0..ph29 (LSB): " + " ".join(f"{x:+.3f}" for x in d))
    print("# mode -2: ph0 .. ph29 rise in this order, once around the circle")
    print("mode = -2")
    print(f"v_mid_v = {v_mid:.4f}")
    print(f"lock_band = {band}")
    print(f"vbp_v = {bias[band][1]:.4f}")
    print(f"vbn_v = {bias[band][2]:.4f}")
    print(f"f_ghz = {1e-9 / T:.4f}")
    print(f"period_ps = {1e12 * T:.3f}")
    print(f"settle_step_lsb = {d_step:.5f}")
    print(f"settle_rms_lsb = {d_rms:.5f}")
    print(f"settle_period_pct = {100 * d_per:.4f}")
    k, w = worst(d)
    print(f"dnl_worst_lsb = {w:.4f}")
    rc = main([flag, str(path)])
    for line in spice.cost_lines():
        print(line)
    return rc


if __name__ == "__main__":
    if len(sys.argv) > 1:
        sys.exit(main(sys.argv[1:]))
    try:
        sys.exit(bench())
    except (spice.SpiceError, waves.WaveError, BenchError, osc.OscError, ring.BenchError,
            preset.BenchError, window.WindowError, OSError) as err:
        print(f"phases: {err}", file=sys.stderr)
        sys.exit(1)
