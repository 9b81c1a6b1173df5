"""Bench `preset`: the logic's mode preset and check on the transistor oscillator group and
sampler (row mode). The logic runs in Icarus and gives the ring_en and clk edges; ngspice
sessions run the shared preset up to ring 4's release, then from its end state the four
release timings side by side, a session each, and beside them all the four checks alone. The
preset design notes describe the trials and their figures.
Prints each trial's verdict as a comment line and `errors`, and exits non-zero when a simulation
or a measurement fails.
"""

import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import osc  # noqa: E402
import spice  # noqa: E402
import waves  # noqa: E402

RTL = spice.ROOT / "rtl" / "tamsel_ctrl.sv"
HARNESS = spice.ROOT / "tb" / "preset_seq.sv"
TOP = spice.ROOT / "cells" / "tamsel_pll.spice"

BAND = 8                   # the search's start: the band during the preset
STEP = 20e-12              # s, largest step (KLU): verdicts and ring offsets as at 8 ps
STEP_SAFE = 8e-12          # s, the step at which every whole-top run has finished (loop bench)
T_LEAD = 0.3e-9            # s, deck start before ring 0's first release
T_EDGE = 50e-12            # s, edges of the bench's logic sources (kit buffers follow)
T_READ = 0.7e-9            # s after a sampling edge at which the flip-flops' outputs are read
T_TAIL = 0.3e-9            # s, run past the read point (ngspice stops short of tstop)
T_PHASE = 2e-9             # s before a sampling edge over which the phases give the mode
T_WORDS = 8e-9             # s, the same for the words that describe a mode other than -2
T_FORK = 0.2e-9            # s, the timings fork this long before ring 4's release
T_RUNNING = 3e-9           # s, end of the shared run that gives the running rings' period
N_TIMINGS = 4
CHECK_MODES = (96, 168, -120, -48)
START_DIFF = 0.05          # V, load-node differential of a started pattern
FORCE_MODE = 96            # the mode the array is held in after lock: the check's least margin
FORCE_DIFF = 0.25          # V, load-node differential amplitude of the held mode (the array's)
F_FORCE = 2.5e9            # Hz, frequency of the held mode
PULSE_HALF = 2000          # ps, half-width of the mode -2 window that finds a sampling edge
RTL_STOP = 3_000_000       # ps after reset: bias start-up and three tries of the preset


class BenchError(RuntimeError):
    """A measurement that cannot give its figure."""


NOTES = []                 # sessions made again at STEP_SAFE, printed with the figures


# ---- the logic -----------------------------------------------------------------------------

_LINE = re.compile(r"^(clk|ring_en|end) (\d+)(?: ([01]+))?$")


def rtl_build(folder):
    """Compile the logic and the harness with Icarus; the path of the compiled file."""
    out = Path(folder) / "preset_seq.vvp"
    for src in (RTL, HARNESS):
        if not src.is_file():
            raise BenchError(f"{src} is missing")
    proc = subprocess.run(["iverilog", "-g2012", "-o", str(out), str(RTL), str(HARNESS)],
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if proc.returncode != 0 or not out.is_file():
        raise BenchError(f"iverilog failed ({proc.returncode}):\n{proc.stdout[-2000:]}")
    return out


def rtl_run(vvp, good_from=None, good_to=None, stop=RTL_STOP):
    """One run of the harness: mode reads mode -2 inside [good_from, good_to) ps, wrong outside.
    Returns {"clk": [ps], "ring_en": [(ps, bits)], "end": ps}, times from reset's release."""
    args = ["vvp", "-n", str(vvp), f"+stop={stop}"]
    if good_from is not None:
        args.append(f"+good_from={good_from}")
    if good_to is not None:
        args.append(f"+good_to={good_to}")
    proc = subprocess.run(args, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if proc.returncode != 0:
        raise BenchError(f"vvp exited {proc.returncode}:\n{proc.stdout[-2000:]}")
    return parse_harness(proc.stdout)


def parse_harness(text):
    """The harness's printout as {"clk": [ps], "ring_en": [(ps, bits)], "end": ps}."""
    run = {"clk": [], "ring_en": [], "end": None}
    for line in text.splitlines():
        if "$finish called" in line:
            continue
        m = _LINE.match(line.strip())
        if not m:
            raise BenchError(f"the harness printed a line the bench cannot read: {line!r}")
        kind, t, bits = m.group(1), int(m.group(2)), m.group(3)
        if kind == "clk":
            run["clk"].append(t)
        elif kind == "ring_en":
            if bits is None or len(bits) != 5:
                raise BenchError(f"ring_en line without five bits: {line!r}")
            run["ring_en"].append((t, bits))
        elif kind == "end":
            run["end"] = t
    if run["end"] is None or not run["clk"]:
        raise BenchError("the harness ended without its end line or any clk edge")
    return run


def tries_of(run):
    """The presets of a run: [{"release": [ps of ring 0 .. 4 going high], "off": ps or None}]."""
    tries, cur, prev = [], None, "00000"
    for t, bits in run["ring_en"]:
        new = [i for i in range(5) if bits[4 - i] == "1" and prev[4 - i] == "0"]
        gone = [i for i in range(5) if bits[4 - i] == "0" and prev[4 - i] == "1"]
        if gone:
            if cur is None or bits != "00000":
                raise BenchError(f"ring_en falls to {bits} at {t} ps outside a preset")
            cur["off"] = t
            tries.append(cur)
            cur = None
        for i in new:
            if cur is None:
                if i != 0:
                    raise BenchError(f"a preset starts with ring {i} at {t} ps, not ring 0")
                cur = {"release": [], "off": None}
            if i != len(cur["release"]):
                raise BenchError(f"ring {i} released at {t} ps out of the order 0 .. 4")
            cur["release"].append(t)
        prev = bits
    if cur is not None:
        tries.append(cur)
    for k, tr in enumerate(tries):
        if len(tr["release"]) != 5:
            raise BenchError(f"preset {k + 1} released {len(tr['release'])} rings, not 5")
    return tries


def sampling_edge(vvp, wrong, k):
    """The clk edge (ps) at which the logic samples mode for preset k (0-based): of the clk edges
    between that preset's last release and its rings-off in the always-wrong run, the one edge
    that, with mode -2 read only within PULSE_HALF of it, lets preset k pass."""
    tr = tries_of(wrong)[k]
    if tr["off"] is None:
        raise BenchError(f"preset {k + 1} with a wrong mode never turned the rings off")
    hits = []
    for c in wrong["clk"]:
        if not tr["release"][4] < c <= tr["off"]:
            continue
        run = rtl_run(vvp, c - PULSE_HALF, c + PULSE_HALF)
        trs = tries_of(run)
        if len(trs) == k + 1 and trs[k]["off"] is None:
            hits.append(c)
    if len(hits) != 1:
        raise BenchError(f"preset {k + 1}: {len(hits)} clk edges pass the check alone; "
                         "one is expected")
    return hits[0]


def rtl_sequence(folder):
    """The logic's preset: every try's releases, rings-off and sampling edge (ps), and the clk."""
    vvp = rtl_build(folder)
    good = rtl_run(vvp, 0)
    wrong = rtl_run(vvp, RTL_STOP + 1)
    g, w = tries_of(good), tries_of(wrong)
    if len(g) != 1 or g[0]["off"] is not None:
        raise BenchError(f"with mode -2 read throughout the logic ran {len(g)} presets and "
                         "turned the rings off")
    if w[0]["release"] != g[0]["release"]:
        raise BenchError("the first preset's releases depend on the mode pins")
    for k in range(len(w)):
        w[k]["sample"] = sampling_edge(vvp, wrong, k)
    clk = np.diff(wrong["clk"])
    if clk.min() != clk.max():
        raise BenchError("the harness's clk is not periodic")
    return {"tries": w, "clk0": wrong["clk"][0], "clk_period": int(clk[0])}


# ---- decks ---------------------------------------------------------------------------------

SAVES = ([f"v({p})" for p in osc.PH] + ["v(mode0)", "v(mode1)", "v(q0)", "v(q1)", "v(ck)"]
         + ["i(vm_ibrep)", "i(vm_ibdac)"])


def sampler_line():
    """The sampler's instance as the top netlist places it, on the deck's nets."""
    body = spice.subckts(TOP.read_text()).get("tamsel_pll")
    if body is None:
        raise BenchError(f"{TOP} has no .subckt tamsel_pll")
    lines = [ln for ln in body[1] if ln.split()[-1].lower() == "sampler"]
    if len(lines) != 1:
        raise BenchError(f"{TOP} places {len(lines)} samplers; one is expected")
    nets = ["0" if n.lower() == "vss" else n for n in lines[0].split()[1:-1]]
    return "xsmp " + " ".join(nets) + " sampler"


def at(t, dt=0.0):
    """A time (s, or a deck expression such as v(tr4)) plus dt, as deck text."""
    if isinstance(t, str):
        return f"({t} + {dt:.6e})" if dt else t
    return f"{t + dt:.6e}"


def ramp(t, edge=T_EDGE):
    """0 before t, 1 from t + edge on, a straight edge between (no breakpoint)."""
    return f"min(max((time - {at(t)}) / {edge:g}, 0), 1)"


def logic_source(name, node, edges, first_at=None):
    """A logic level from 0 V with edges [(s, level 0/1)] of T_EDGE, as a behavioural source:
    the kit's npn13G2 stops a 20 ps run that steps onto a source's breakpoint (Design failures,
    preset), and a behavioural source sets none. first_at, a deck expression, replaces the
    time of the first rising edge (the release that the timings move). Edges done before the
    run's start (a run from the fork) only set the starting level."""
    terms, level, start = [], 0, 0
    for t, v in sorted(edges):
        if v != level:
            if v and first_at is not None:
                t, first_at = first_at, None
            elif not isinstance(t, str) and t + T_EDGE <= 0:
                start, level = v, v
                continue
            terms.append(("+" if v else "-") + ramp(t))
            level = v
    expr = " ".join([str(start)] + terms)
    return f"{name} {node} 0 v={{vdd_logic}} * ({expr})"


def clock_edges(first, period, t_end):
    """Edges of a 50 % clock whose first rising edge is at first (s)."""
    edges, t = [], first
    while t < t_end:
        edges += [(t, 1), (t + period / 2, 0)]
        t += period
    return edges


def logic_lines(ring_edges, clk_first, clk_period, t_end, first_at=None):
    """ring_en (five lists of edges; ring 4's first release at first_at when given) and clk
    through kit buffers, and the logic's first synchroniser stage (two kit flip-flops on clk)
    on the sampler's mode bits."""
    s = []
    for i, edges in enumerate(ring_edges):
        s.append(logic_source(f"bre{i}", f"ren{i}", edges, first_at if i == 4 else None))
        s.append(f"xbre{i} en{i} ren{i} vddd 0 sg13g2_buf_1")
    s.append(logic_source("bck", "ckr", clock_edges(clk_first, clk_period, t_end)))
    s.append("xbck ck ckr vddd 0 sg13g2_buf_1")
    s.append("xcap0 q0 qb0 ck mode0 vddd vddd 0 sg13g2_dfrbp_1")
    s.append("xcap1 q1 qb1 ck mode1 vddd vddd 0 sg13g2_dfrbp_1")
    s.append(sampler_line())
    return s


def kick(ring, t, tag):
    """The kick that starts a released ring: 0.1 mA for 40 ps between 10 ps edges (osc's), into
    its position-0 load node (a behavioural source: no breakpoint)."""
    node = osc.NODES["load"][(ring, 0)][0]
    return (f"bk{tag} {node} 0 i=0.1e-3 * ({ramp(t, 10e-12)} - "
            f"{ramp(at(t, 50e-12) if isinstance(t, str) else t + 50e-12, 10e-12)})")


def pattern_lines(phi):
    """Sources that set each load-node pair's differential to START_DIFF cos(theta) while
    time < 20 ps: theta = phi i + 60 j for ring i, position j (mode phi's phases). Each
    target is a bench source (vpatIJ), so that pattern_alters can change the mode between
    runs of one deck."""
    s = []
    for (i, j), (p, n) in osc.NODES["load"].items():
        s.append(f"vpat{i}{j} pat{i}{j} 0 {pattern_value(phi, i, j):.6f}")
        s.append(f"bs{i}{j} {p} {n} i='(time < 20e-12 ? 1 : 0) * "
                 f"(v({p}) - v({n}) - v(pat{i}{j})) * 10'")
    return s


def pattern_value(phi, i, j):
    return START_DIFF * math.cos(math.radians(phi * i + 60 * j))


def pattern_alters(phi):
    return [f"alter vpat{i}{j} dc = {pattern_value(phi, i, j):.6f}"
            for (i, j) in osc.NODES["load"]]


def held_mode(phi, t_on, t0=0.0):
    """Sources that drive each load-node pair's differential, from t_on on and while the bench
    source fen is 1, as FORCE_DIFF cos(2 pi F_FORCE (t + t0) - theta): the array held in mode
    phi at 2.5 GHz (t0: the run's start in the preset's time)."""
    s = ["vfen fen 0 0"]
    w = 2 * math.pi * F_FORCE
    for (i, j), (p, n) in osc.NODES["load"].items():
        th = math.radians(phi * i + 60 * j)
        s.append(f"bh{i}{j} {p} {n} i='(time > {t_on:.6e} ? 10 : 0) * v(fen) * (v({p}) - "
                 f"v({n}) - {FORCE_DIFF:g} * cos({w:.6e} * (time + {t0:.6e}) - {th:.6f}))'")
    return s


def driven_nodes(text):
    """Nodes that a top-level voltage source of a deck drives (kept out of the holds)."""
    out, depth = set(), 0
    for line in text.splitlines():
        f = line.split()
        if not f:
            continue
        word = f[0].lower()
        if word == ".subckt":
            depth += 1
        elif word == ".ends":
            depth -= 1
        elif word == ".control":
            break
        elif depth == 0 and len(f) > 3 and (word[0] == "v" or (word[0] == "b" and "v=" in line)):
            out.update(n.lower() for n in f[1:3] if n != "0")
    return out


# Holds instead of .ic: ngspice clears each .ic node's matrix row at every operating-point
# iteration by a search over every node, about 1 s an iteration with the fork's 2366 nodes
# (20 s a timing at -40 C, 4 min at 125 C, where the held point needs gmin stepping). A switch
# to a source at each node's voltage, on through the operating point and off from the first
# step, costs 20 ms an iteration and gives the same point to ngspice's printed digits.
HOLD_RON = 1e-4            # Ohm, the hold's on resistance: under 1 uV at a 10 mA node
HOLD_ROFF = 1e30           # Ohm, the hold's off resistance (1e-18 of rshunt's conductance)


def hold_lines(ic, skip=()):
    """Deck lines that hold each node of ic ({node: V}) at its voltage through the operating
    point and let it go at the first step, as .ic does; nodes in skip are left out."""
    s = ["bhic hic_on 0 v=time > 0 ? 0 : 1",
         f".model hic_sw sw vt=0.5 vh=0 ron={HOLD_RON:g} roff={HOLD_ROFF:g}"]
    for k, (n, v) in enumerate((n, v) for n, v in sorted(ic.items()) if n not in skip):
        s.append(f"vhic{k} hic{k} 0 {v:.9g}")
        s.append(f"shic{k} {n} hic{k} hic_on 0 hic_sw on")
    return s


def session(cells, vmid, extra, runs, name, title, step=STEP, ic=None, state=None):
    """The oscillator group with extra, one transient a run, all in one ngspice session.
    runs: [(t_need, lines)], each run's lines (alter ...) before its transient, which is halted
    just past t_need ('stop when' on a ramp node: the kit's npn13G2 stops a run that steps onto
    a breakpoint near its end). ic: {node: V} held through each run's operating point
    (hold_lines) and let go at its start. state, a file name: the last run writes every node's
    voltage at its end there (wrnodev, as .ic lines). A session whose operating point fails
    is run again with the next of OP_METHODS (KLU, KLU with gmin stepping at once in steps of
    3, the default solver); one that stops with 'timestep too small' at STEP is run again at
    STEP_SAFE, the whole top's safe step. Returns one plot a run."""
    op = OP_METHODS[0]
    while True:
        try:
            return _session(cells, vmid, extra, runs, name, title, step, ic, state, op)
        except spice.SpiceError as why:
            text = str(why)
            if any(words in text.lower() for words in osc.OP_FAILED):
                k = OP_METHODS.index(op) + 1
                if k == len(OP_METHODS):
                    raise
                op = OP_METHODS[k]
                NOTES.append(f"# {name}: the operating point failed with "
                             f"{OP_WORDS[OP_METHODS[k - 1]]}; run again with {OP_WORDS[op]}")
                name = f"{name}_{op}"
            elif step != STEP_SAFE and "timestep too small" in text.lower():
                NOTES.append(f"# {name}: 'timestep too small' at {step * 1e12:.0f} ps "
                             f"({' '.join(text.splitlines()[1:2]).strip()[:100]}); run again at "
                             f"{STEP_SAFE * 1e12:.0f} ps")
                step, name = STEP_SAFE, name + "_safe"
            else:
                raise



# The operating point's methods, tried in this order while a session's operating point fails.
# klu: KLU, and where nothing is held (the shared run, the checks alone) noopiter: there the
#   plain Newton attempt fails at every corner and end (the kit's self-heating npn13G2 gives
#   NaN on its first step; gmin stepping followed at tt, ss and ff, -40 and 125 C in scratch
#   copies, 2026-12-24) and dynamic gmin stepping starts again from zero, so the point is the
#   same to the bit (tt -40 and 125 C), ~100 iterations sooner. The timings' held point is
#   found by the attempt at -40 C (no gmin stepping at tt -40 C), so they keep it.
# klu_gmin3: KLU with gmin stepping at once in steps of 3 (osc.OP_GMIN, as the array and ring
#   benches): KLU's dynamic gmin stepping in steps of 10 fails on the shared run at tt 125 C,
#   in steps of 3 it holds (390 iterations, the default solver's point within 1.7 uV).
# default: the default solver (SPARSE), whose operating point held wherever KLU's failed
#   (the shared run at tt 125 C took ~15 % longer with it than with KLU).
OP_METHODS = ("klu", "klu_gmin3", "default")
OP_WORDS = {"klu": "KLU", "klu_gmin3": "KLU's gmin stepping at once in steps of 3",
            "default": "the default solver"}


def op_options(op, held):
    """The .options line of a session's operating point method (OP_METHODS); held: nodes
    held through it."""
    if op == "klu":
        return ".options gmin=1e-11 klu" + ("" if held else " noopiter")
    if op == "klu_gmin3":
        return f".options gmin=1e-11 klu {osc.OP_GMIN}"
    if op == "default":
        return ".options gmin=1e-11"
    raise BenchError(f"no operating point method {op!r}")


# gmin 1e-11 (junction shunts of 10 pA/V), as bench model and bench ring: with the default
# gmin the operating point failed at ff MOS with wcs passives, 125 C (corner crossings). KLU's
# operating point failed at tt 125 C and at that crossing once the outputs were AC-coupled
# (signoff sim of bench preset at tt 125 C, 2026-12-23 05:13 UTC); the default solver's held
# at both (scratch .op of those decks).
def _session(cells, vmid, extra, runs, name, title, step, ic, state, op):
    t_end = max(t for t, _ in runs) + T_TAIL
    text = osc.deck(cells, band=BAND, vctrl=vmid, t_stop=t_end, step=step, rings="off",
                    extra=list(extra) + [op_options(op, bool(ic)),
                                         "btr tramp 0 v=time * 1e9"],
                    saves=SAVES, title=title)
    keep = [ln for ln in text.splitlines()
            if ln.split()[:1] not in ([".tran"], [".save"], [".end"])]
    if ic:
        keep += hold_lines(ic, driven_nodes(text) | {"tramp"})
    keep += [".control", "set appendwrite"]
    for t_need, lines in runs:
        keep += list(lines)
        keep += [f"stop when v(tramp) > {t_need * 1e9:.6f}",
                 f"tran {step:.4g} {t_need + T_TAIL:.6e} 0 {step:.4g}",
                 f"write {name}.raw " + " ".join(SAVES), "delete all"]
    if state:
        keep.append(f"wrnodev {state}")
    keep += [".endc", ".end"]
    plots, log = spice.run("\n".join(keep) + "\n", name, expect_plots=len(runs))
    met = log.count("condition met: stop")
    if len(plots) != len(runs) or met != len(runs):
        raise BenchError(f"{name}: {len(plots)} plots and {met} halts for {len(runs)} runs")
    for k, ((t_need, _), pl) in enumerate(zip(runs, plots)):
        if pl["time"][-1] < t_need:
            raise BenchError(f"{name}, run {k + 1}: ended at {pl['time'][-1]:.4g} s, short of "
                             f"{t_need:.4g} s")
        osc.check_bias(pl, f"{name}, run {k + 1}")
    return plots


# ---- reading -------------------------------------------------------------------------------

def ring_outputs(cells):
    """Each ring's position-0 output pair (outp, outn) from the array cell: on the schematic the
    abuf instance's outp and outn; on the flat extracted array the emitters of its two
    followers (HBTs keep their names there, xb00_xqf1 and xb00_xqf2)."""
    flat = spice.array_extracted(cells)
    found = {}
    for line in spice.subckts(cells)["array"][1]:
        f = [w.lower() for w in line.split() if "=" not in w]
        if flat:
            m = re.fullmatch(r"xb(\d)0_xqf([12])", f[0])
            if m and f[-1] == "npn13g2":
                found[(int(m.group(1)), int(m.group(2)))] = f[3]
        else:
            m = re.fullmatch(r"xb(\d)0", f[0])
            if m:
                found[(int(m.group(1)), 1)], found[(int(m.group(1)), 2)] = f[7], f[8]
    out = {i: (found[(i, 1)], found[(i, 2)]) for i in range(5)
           if (i, 1) in found and (i, 2) in found}
    if sorted(out) != list(range(5)) or len(found) != 10:
        raise BenchError("the array cell: ring position-0 outputs not found"
                         + (" (followers xb00_xqf1 .. xb40_xqf2)" if flat else ""))
    return out


def phase_mode(pl, t_edge, rings):
    """(mode -2?, words) from the 30 phases over T_PHASE before t_edge; the words give ring 0's
    frequency and the adjacent rings' offsets over T_WORDS before it."""
    t = pl["time"]
    try:
        pos = osc.phase_positions(t, pl, t_edge - T_PHASE, t_edge)
        osc.check_mode(pos, "phases")
        return True, "mode -2"
    except (osc.OscError, waves.WaveError):
        pass
    a = max(t_edge - T_WORDS, float(t[0]))
    try:
        tc = {i: waves.crossings(t, pl[f"v({p})"] - pl[f"v({n})"], 0.0, "rise", a, t_edge)
              for i, (p, n) in rings.items()}
        if tc[0].size < 2:
            raise waves.WaveError("one edge")
        per = float(np.mean(np.diff(tc[0])))
        offs = []
        for i in range(1, 5):
            ph = [((e - tc[i - 1][tc[i - 1] <= e][-1]) / per) % 1.0
                  for e in tc[i] if (tc[i - 1] <= e).any()]
            offs.append(math.degrees(np.angle(np.mean(np.exp(2j * np.pi * np.array(ph))))))
        words = (f"ring 0 at {1e-9 / per:.3f} GHz, adjacent rings at "
                 + " ".join(f"{o:.0f}" for o in offs) + " deg")
    except (waves.WaveError, IndexError, ValueError):
        words = f"ring 0 has fewer than two rising edges in the last {T_WORDS * 1e9:.0f} ns"
    return False, "not mode -2: " + words


def sampler_reads(pl, t_edge, vdd_logic):
    """The flip-flops' mode0, mode1 after the sampling edge, and the sampler's levels at it."""
    t = pl["time"]
    bits = []
    for q in ("v(q0)", "v(q1)"):
        v = float(np.interp(t_edge + T_READ, t, pl[q]))
        if 0.2 * vdd_logic < v < 0.8 * vdd_logic:
            raise BenchError(f"{q} at {v:.3f} V {T_READ * 1e9:.1f} ns after the sampling edge")
        bits.append(int(v > 0.5 * vdd_logic))
    raw = [float(np.interp(t_edge, t, pl[m])) for m in ("v(mode0)", "v(mode1)")]
    return bits, raw


def verdict(pl, t_edge, rings, vdd_logic):
    bits, raw = sampler_reads(pl, t_edge, vdd_logic)
    said = bits == [1, 0]
    is_m2, words = phase_mode(pl, t_edge, rings)
    return {"said_m2": said, "is_m2": is_m2, "bits": bits, "raw": raw, "phases": words,
            "right": said == is_m2}


def describe(v):
    return (f"mode bits {v['bits'][0]}{v['bits'][1]} (sampler {v['raw'][0]:.2f} / "
            f"{v['raw'][1]:.2f} V), {'mode -2' if v['said_m2'] else 'wrong mode'} called; "
            f"phases: {v['phases']}; {'right' if v['right'] else 'WRONG'}")


# ---- trials --------------------------------------------------------------------------------

def deck_time(seq, tp):
    """Deck time (s) of a logic time tp (ps): ring 0's first release at T_LEAD."""
    return (tp - seq["tries"][0]["release"][0]) * 1e-12 + T_LEAD


def release_edges(seq, upto, shift):
    """Per ring, (s, level) edges of ring_en for tries 0 .. upto in deck time, every release of
    ring 4 moved by shift; and the kicks [(ring, s)]."""
    rings = [[] for _ in range(5)]
    kicks = []
    for k in range(upto + 1):
        tr = seq["tries"][k]
        for i, tp in enumerate(tr["release"]):
            ts = deck_time(seq, tp) + (shift if i == 4 else 0.0)
            rings[i].append((ts, 1))
            kicks.append((i, ts))
        if tr["off"] is not None and k < upto:
            for i in range(5):
                rings[i].append((deck_time(seq, tr["off"]), 0))
    return rings, kicks


def clk_first(seq):
    t = deck_time(seq, seq["clk0"])
    while t < 0:
        t += seq["clk_period"] * 1e-12
    return t


def shared_run(cells, vmid, seq, rings_out):
    """Try 1 of the preset up to T_FORK before ring 4's release at the logic's time: the state
    of every node there and the running rings' mean period over its last T_RUNNING."""
    t4 = deck_time(seq, seq["tries"][0]["release"][4])
    t_need = t4 - T_FORK
    rings, kicks = release_edges(seq, 0, 0.0)
    rings[4] = []
    extra = logic_lines(rings, clk_first(seq), seq["clk_period"] * 1e-12, t_need + T_TAIL)
    extra += [kick(i, ts, f"{i}_{n}") for n, (i, ts) in enumerate(kicks) if i < 4]
    (spice.workdir() / "release_shared.ic").unlink(missing_ok=True)
    pl = session(cells, vmid, extra, [(t_need, [])], "release_shared",
                 "preset try 1 up to ring 4's release", state="release_shared.ic")[0]
    t = pl["time"]
    t_fork = float(t[-1])
    state, when = read_state(spice.workdir() / "release_shared.ic")
    if abs(when - t_fork) > 1e-12:
        raise BenchError(f"the node voltages were written at {when:.6g} s, the run ended at "
                         f"{t_fork:.6g} s")
    p, n = rings_out[3]
    tc = waves.crossings(t, pl[f"v({p})"] - pl[f"v({n})"], 0.0, "rise", t_fork - T_RUNNING,
                         t_fork)
    if tc.size < 4:
        raise BenchError(f"rings 0 to 3 are not running before ring 4's release ({tc.size} "
                         f"edges of ring 3 in the last {T_RUNNING * 1e9:.0f} ns)")
    per = np.diff(tc)
    swing = {i: float(np.ptp((pl[f"v({a})"] - pl[f"v({b})"])[t >= t_fork - T_RUNNING]))
             for i, (a, b) in rings_out.items()}
    return {"t_fork": t_fork, "t4": t4, "state": state, "period": float(per.mean()),
            "spread": (float(per.min()), float(per.max())), "swing": swing}


_IC = re.compile(r"^\.ic\s+v\(([^)\s]+)\)\s*=\s*(\S+)\s*$", re.I)
_AT = re.compile(r"^\*\s*recorded at simulation time:\s*(\S+)", re.I)


def read_state(path):
    """Every node's voltage from ngspice's wrnodev file: ({node: V}, the time written)."""
    if not path.is_file():
        raise BenchError(f"{path} is missing: the shared run wrote no node voltages")
    state, when = {}, None
    for line in path.read_text().splitlines():
        m = _IC.match(line.strip())
        if m:
            state[m.group(1).lower()] = float(m.group(2))
            continue
        m = _AT.match(line.strip())
        if m:
            when = float(m.group(1))
        elif line.strip() and not line.startswith("*"):
            raise BenchError(f"{path}: a line the bench cannot read: {line!r}")
    if when is None or len(state) < 500:
        raise BenchError(f"{path}: {len(state)} node voltages, time "
                         f"{'missing' if when is None else when}; every node is needed")
    return state, when


def branch_lines(seq, k, shift, fork, after_lock):
    """Sources of a run from the fork (its time 0) to try k's check, ring 4's releases moved
    by shift, ring 4's first release at the bench source vtr4: (lines, check time, second
    check time or None), times in the run's own time."""
    tf = fork["t_fork"]
    rings, kicks = release_edges(seq, k, shift)
    rings = [[(t - tf, v) for t, v in edges] for edges in rings]
    t_check = deck_time(seq, seq["tries"][k]["sample"]) - tf
    t_second = t_check + seq["clk_period"] * 1e-12 if after_lock else None
    t_need = (t_second or t_check) + T_READ
    extra = logic_lines(rings, clk_first(seq) - tf, seq["clk_period"] * 1e-12,
                        t_need + T_TAIL, first_at="v(tr4)")
    extra.append(f"vtr4 tr4 0 {fork['t4'] + shift - tf:.6e}")
    first4 = True
    for n, (i, ts) in enumerate(kicks):
        if ts < tf:
            continue
        if i == 4 and first4:
            extra.append(kick(4, "v(tr4)", f"4_{n}"))
            first4 = False
        else:
            extra.append(kick(i, ts - tf, f"{i}_{n}"))
    extra += held_mode(FORCE_MODE, t_check + 1e-9, tf)
    return extra, t_check, t_second


def judge(seq, v, k, pl, t_check, t_second, shift, fork, rings_out, vdd_logic, out):
    """The check of try k of timing v (and after lock the second check): (first, second)."""
    tf = fork["t_fork"]
    first = verdict(pl, t_check, rings_out, vdd_logic)
    out.append(f"# release v{v} (ring 4 +{shift * 1e12:.1f} ps), try {k + 1}, check at "
               f"{(t_check + tf) * 1e9:.2f} ns: {describe(first)}")
    second = None
    if t_second is not None and first["said_m2"]:
        second = verdict(pl, t_second, rings_out, vdd_logic)
        if second["is_m2"]:
            raise BenchError("after lock: the held mode left the array in mode -2 "
                             f"({second['phases']}): the trial cannot show the check")
        out.append(f"# after lock (v{v}, array held in the {FORCE_MODE} deg mode from "
                   f"{(t_check + tf + 1e-9) * 1e9:.2f} ns), second check at "
                   f"{(t_second + tf) * 1e9:.2f} ns: {describe(second)}")
    return first, second


def release_trials(cells, vmid, seq, fork, rings_out, vdd_logic):
    """Timings v0 .. v3 from the fork: ring 4 released v quarters of the running rings' period
    after the logic's time, each to its check (v0 on through the mode change after lock and
    the second check), in one session; a check that reads a wrong mode is followed by the
    logic's retry, run from the fork. Returns (errors, lines, period at v0's check, second)."""
    shift = fork["period"] / N_TIMINGS
    runs, meta = [], []
    for v in range(N_TIMINGS):
        extra, t_check, t_second = branch_lines(seq, 0, v * shift, fork, v == 0)
        runs.append(((t_second or t_check) + T_READ,
                     [f"alter vtr4 dc = {fork['t4'] + v * shift - fork['t_fork']:.6e}",
                      f"alter vfen dc = {1 if v == 0 else 0}"]))
        meta.append((t_check, t_second))
    # one deck for the four timings: v0's sources (every timing differs only in vtr4 and fen),
    # a session each, side by side
    extra, _, _ = branch_lines(seq, 0, 0.0, fork, True)
    with ThreadPoolExecutor(max_workers=N_TIMINGS) as pool:
        plots = [pl for got in pool.map(
            lambda v: session(cells, vmid, extra, runs[v:v + 1], f"release_v{v}",
                              f"preset from ring 4's release, timing v{v}", ic=fork["state"]),
            range(N_TIMINGS)) for pl in got]
    errors, out, period, second = 0, [], 0.0, None
    for v, pl in enumerate(plots):
        k, (t_check, t_second) = 0, meta[v]
        while True:
            first, sec = judge(seq, v, k, pl, t_check, t_second, v * shift, fork, rings_out,
                               vdd_logic, out)
            if v == 0 and k == 0:
                second = sec
            if v == 0 and first["is_m2"] and not period:
                period = measured_period(pl, t_check)
            if not first["right"]:
                out.append(f"# release v{v}: error (the check's verdict is wrong)")
                errors += 1
                break
            if first["said_m2"]:
                break
            k += 1
            if k >= len(seq["tries"]):
                out.append(f"# release v{v}: error (mode_fail: every try read a wrong mode)")
                errors += 1
                break
            extra, t_check, t_second = branch_lines(seq, k, v * shift, fork, False)
            pl = session(cells, vmid, extra, [(t_check + T_READ, [])],
                         f"release_v{v}_try{k + 1}", f"preset, timing v{v}, try {k + 1}",
                         ic=fork["state"])[0]
    return errors, out, period, second


def measured_period(pl, t_edge):
    t = pl["time"]
    d0 = pl["v(ph0)"] - pl["v(ph15)"]
    tc = waves.crossings(t, d0, 0.0, "rise", t_edge - T_PHASE, t_edge)
    if tc.size < 3:
        raise BenchError("the array is not oscillating at the first check of timing v0")
    return float(np.mean(np.diff(tc)))


def check_trials(cells, vmid, seq, rings_out, vdd_logic):
    """The check alone on the array started in each mode of CHECK_MODES, one session: rings on
    from the operating point, the pattern until 20 ps, the check one clk (12.8 ns) later."""
    period = seq["clk_period"] * 1e-12
    t_check = period
    extra = logic_lines([[(-1e-9, 1)]] * 5, t_check, period, t_check + T_READ + T_TAIL)
    extra += pattern_lines(CHECK_MODES[0])
    runs = [(t_check + T_READ, pattern_alters(phi)) for phi in CHECK_MODES]
    plots = session(cells, vmid, extra, runs, "check", "check alone, started in "
                    + ", ".join(f"{phi}" for phi in CHECK_MODES) + " deg")
    return [verdict(pl, t_check, rings_out, vdd_logic) for pl in plots]


def main():
    cells = spice.netlist()
    corner = spice.corner()
    vdd_logic = corner["vdd_logic"]
    missing = spice.missing_cells(cells, ("sampler", "sg13g2_buf_1", "sg13g2_dfrbp_1"))
    if missing:
        raise BenchError(f"the netlist lacks cells {', '.join(missing)}")
    import window
    w = window.measure()
    vmid = 0.5 * (w["v_lo"] + w["v_hi"])
    seq = rtl_sequence(spice.workdir())
    rings_out = ring_outputs(cells)
    t0 = seq["tries"][0]["release"][0]
    print(f"# corner {corner['name']}, {corner['temp']:g} C; band {BAND}, V_CTRL {vmid:.4f} V "
          f"(V_MID of the window {w['v_lo']:.4f} to {w['v_hi']:.4f} V)")
    for k, tr in enumerate(seq["tries"]):
        rel = " ".join(f"{(t - t0) / 1e3:.1f}" for t in tr["release"])
        off = "-" if tr["off"] is None else f"{(tr['off'] - t0) / 1e3:.1f}"
        print(f"# logic, preset {k + 1}: releases at {rel} ns, mode sampled at "
              f"{(tr['sample'] - t0) / 1e3:.1f} ns, rings off at {off} ns (from ring 0's "
              "first release, a wrong mode read at every check)")
    # the checks alone need no fork: their session runs beside the shared run and the timings
    pool = ThreadPoolExecutor(max_workers=1)
    checks = pool.submit(check_trials, cells, vmid, seq, rings_out, vdd_logic)
    fork = shared_run(cells, vmid, seq, rings_out)
    print(f"# shared run to {fork['t_fork'] * 1e9:.2f} ns ({len(fork['state'])} node voltages "
          f"kept), {T_FORK * 1e9:.1f} ns before ring 4's release at {fork['t4'] * 1e9:.2f} ns: "
          "rings 0 to 3 at " + " ".join(f"{1e3 * fork['swing'][i]:.0f}" for i in range(4))
          + f" mV pp over its last {T_RUNNING * 1e9:.0f} ns, ring 3's period "
          f"{fork['period'] * 1e12:.1f} ps mean ({fork['spread'][0] * 1e12:.0f} to "
          f"{fork['spread'][1] * 1e12:.0f} ps); timings v0 .. v3 release ring 4 quarters of "
          "the mean apart")
    errors, lines, period, second = release_trials(cells, vmid, seq, fork, rings_out,
                                                   vdd_logic)
    for ln in lines:
        print(ln)
    if second is None:
        errors += 1
        print("# after lock: error (not run: the first check of v0 did not pass)")
    elif not second["right"]:
        errors += 1
        print("# after lock: error (the second check read mode -2)")
    print(f"# array period at the check of v0: {period * 1e12:.1f} ps")
    verdicts = checks.result()
    pool.shutdown()
    for phi, v in zip(CHECK_MODES, verdicts):
        if not v["right"]:
            errors += 1
        print(f"# check alone, started in {phi:+d} deg, check at "
              f"{seq['clk_period'] / 1e3:.1f} ns: {describe(v)}")
    for line in NOTES:
        print(line)
    print(f"v_mid_v = {vmid:.4f}")
    print(f"period_ps = {period * 1e12:.2f}")
    print(f"errors = {errors}")
    for line in spice.cost_lines():
        print(line)


def plot(out, folder):
    """Each ring's swing and the adjacent rings' offsets through release timing v0 (the shared
    run, then v0's run from the fork), from a run's folder:
    python benches/preset.py --plot OUT.png RUN"""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    shared = spice.read_raw(Path(folder) / "release_shared.raw")[0]
    v0 = spice.read_raw(Path(folder) / "release_v0.raw")[0]
    tf = float(shared["time"][-1])
    names = [f"v({p})" for p in osc.PH]
    t = np.concatenate((shared["time"][:-1], v0["time"] + tf))
    pl = {n: np.concatenate((shared[n][:-1], v0[n])) for n in names}
    rings = {i: (f"ph{2 * i}", f"ph{2 * i + 15}") for i in range(5)}
    step = 1e-9
    edges = np.arange(0.0, t[-1] - step, step)
    swing = np.full((edges.size, 5), np.nan)
    offs = np.full((edges.size, 4), np.nan)
    for k, a in enumerate(edges):
        w = (t >= a) & (t < a + step)
        for i, (p, n) in rings.items():
            swing[k, i] = np.ptp(pl[f"v({p})"][w] - pl[f"v({n})"][w])
        try:
            tc = [waves.crossings(t, pl[f"v({p})"] - pl[f"v({n})"], 0.0, "rise", a, a + 2 * step)
                  for p, n in rings.values()]
            if min(x.size for x in tc) < 2:
                continue
            per = np.mean(np.diff(tc[0]))
            for i in range(1, 5):
                d = [((e - tc[i - 1][tc[i - 1] <= e][-1]) / per) % 1.0
                     for e in tc[i] if (tc[i - 1] <= e).any()]
                offs[k, i - 1] = math.degrees(np.angle(np.mean(np.exp(2j * np.pi * np.array(d)))))
        except (waves.WaveError, IndexError, ValueError):
            pass
    fig, (ax1, ax2) = plt.subplots(2, 1, figsize=(6.4, 4.8), dpi=80, sharex=True)
    for i in range(5):
        ax1.plot(edges * 1e9, swing[:, i] * 1e3, lw=0.9, label=f"ring {i}")
    for i in range(4):
        ax2.plot(edges * 1e9, offs[:, i], ".", ms=3, label=f"ring {i + 1} after ring {i}")
    for ax in (ax1, ax2):
        ax.axvline(tf * 1e9, color="0.6", lw=0.6, ls="--")
    ax2.axhline(24, color="0.6", lw=0.6)
    ax1.set_ylabel("swing, mV pp")
    ax2.set_ylabel("offset, deg")
    ax2.set_ylim(-180, 180)
    ax2.set_xlabel("time from the deck's start, ns (dashed: the fork)")
    ax1.legend(fontsize=7, ncol=5)
    ax2.legend(fontsize=7, ncol=2)
    ax1.set_title(f"Preset release timing v0 ({Path(folder).name})", fontsize=9)
    fig.tight_layout()
    fig.savefig(out)


if __name__ == "__main__":
    if len(sys.argv) == 4 and sys.argv[1] == "--plot":
        plot(sys.argv[2], sys.argv[3])
        sys.exit(0)
    try:
        main()
    except (spice.SpiceError, waves.WaveError, osc.OscError, BenchError, OSError) as err:
        print(f"preset: {err}", file=sys.stderr)
        sys.exit(1)
