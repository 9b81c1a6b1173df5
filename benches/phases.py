"""Phase spacing of the array's 30 outputs: rising-edge times to rms DNL (bench phases).

    python3 benches/phases.py --extracted EDGES     prints dnl_rms_lsb
    python3 benches/phases.py --schematic EDGES     prints dnl_schematic_lsb (design review R9)
"""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import waves  # noqa: E402

N_PHASES = 30
MIN_PERIODS = 20             # settled periods each edge time is averaged over (specification)
PERIOD_TOL_LSB = 0.5         # largest interval error, LSB: beyond it an edge is missing or extra
NUMBER = re.compile(r"[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?")
PHASE = re.compile(r"ph([0-9]+)")
FIGURES = {"--extracted": "dnl_rms_lsb", "--schematic": "dnl_schematic_lsb"}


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


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
