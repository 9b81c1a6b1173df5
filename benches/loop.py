"""Bench `loop`: the closed loop at one corner, in the specification's two runs (Tamsel
specification, Definitions: Lock, Spur, Model match); `--long` is the whole transistor loop of
`make loop`, and `--ideal` the behavioural loop. doc/design/loop.md describes the runs and figures.
"""

import argparse
import math
import re
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import osc  # noqa: E402
import pump  # noqa: E402
import spice  # noqa: E402
import waves  # noqa: E402
import window  # noqa: E402

F_REF = 156.25e6
N_DIV = 16
F_OUT = F_REF * N_DIV
T_REF = 1.0 / F_REF
IDEAL = spice.ROOT / "benches" / "ideal.spice"
TOP = spice.ROOT / "cells" / "tamsel_pll.spice"
RTL = spice.ROOT / "rtl" / "tamsel_ctrl.sv"

# cells that the settling run replaces by benches/ideal.spice's vco_fb (or leaves out: the phase
# buffers and the sampler hang on the behavioural array there)
SETTLE_DROPPED = ("banddac", "replica", "array", "divin", "div2", "cml2cmos", "div4", "phbuf",
                  "sampler", "divin_dummy", "sampler_dummy")
# cells that the behavioural loop (--ideal) swaps for benches/ideal.spice's models
IDEAL_CELLS = ("pfd", "cp", "lvlup", "lvldn", "bias", "vhold", "wincmp")

# RUN TIMING
T_KICK = osc.T_KICK      # s, the kick that starts the array (as the oscillator deck's)
T_RST = 2e-9             # s, the divider's reset is released here
T_FIT = 12.5e-9          # s, a fit run: two feedback edges after the reset's release
T_FIT_FROM = 5e-9        # s, its frequency is read from here (0.05 % settled by 5 ns)
STEP = 8e-12             # s, the whole top's largest step (design failures, loop)
SETTLE_STEP = 100e-12    # s, the settling run's largest step (150 ps stopped in the pfd's tie cell)
# The settling run takes trtol=1 (ngspice's default is 7): with 7 a step could pass over a kit
# buffer's edge and the pfd's flip-flops behind it, and the settled phase error wandered by
# +-5 ps over tens of cycles (tt), as much as the drift row allows over 64 cycles.
T_CP_ON = 0.5e-9         # s, cp_en rises here in the whole top (its operating point fails
                         # with cp_en high)
N_START = 1              # reference cycles of the held run before the held ones
N_HELD = 8               # settled cycles held (power, spur, count): the specification's least
N_START_STEP = 2         # reference cycles of the step run before the step
N_FOLLOW = 40            # cycles followed after the phase step (model match): its least
PHASE_STEP = 100e-12     # s, the reference phase step
N_LAST = 64              # cycles of the lock figures (Definitions, Lock)
DV_START = 27e-3         # V, the settling and long runs start this far above the lock point
DPH_START = 1.2e-9       # s, and with the reference this much later than the feedback
DV_FIT = 15e-3           # V, the two fit runs sit this far either side of the first estimate
SETTLE_LOCK_PPM = 1000   # a settling run whose last cycles are further off has not locked
BAND_STEPS = (1.035, 1.045)  # frequency ratio a band code, least and largest, for the search's
                             # guess (1.035 on the schematic, 1.038 to 1.045 on the extracted array)
SLIP_CYCLES = 0.5        # reference cycles of phase error that halt the settling run (the
                         # start's 1.2 ns is 0.19; a locking loop never comes near 0.5)


# The settling run's edges are read on the smooth waves ahead of the two kit buffers (the
# reference's source and vco_fb's wave): with steps of up to 100 ps a buffer's ~40 ps edge can
# fall between two time points, and reading it there put the reference's periods off by up to
# 60 ps (ss); the buffers' delays are equal and constant.
SETTLE_NODES = ("v(refsrc)", "v(xpll.xvf.d)")

# the behavioural vhold's levels (benches/ideal.spice)
IDEAL_WINDOW = {"v_lo": 0.85, "v_a": 1.05, "v_mid_held": 1.25, "v_b": 1.45, "v_hi": 1.65}


class LoopError(RuntimeError):
    """The loop bench could not produce its figures."""


def log(msg):
    print(f"# {msg}", flush=True)


# ---- the logic's constants (rtl/tamsel_ctrl.sv) ----------------------------------------------

def logic_constants(path=RTL):
    """The logic's `localparam int NAME = value;` constants, by name."""
    if not Path(path).is_file():
        raise LoopError(f"{path} is missing: the search and trim take the logic's constants")
    found = dict((m.group(1), int(m.group(2))) for m in re.finditer(
        r"^\s*localparam\s+int\s+(\w+)\s*=\s*(\d+)\s*;", Path(path).read_text(), re.M))
    need = ("COUNT_REF", "SEARCH_TARGET", "NO_BAND_MARGIN", "CP_LEAD_CLK", "TRIM_D7", "TRIM_D6",
            "TRIM_D5", "TRIM_D4", "TRIM_D3", "TRIM_D2", "TRIM_D1")
    missing = [n for n in need if n not in found]
    if missing:
        raise LoopError(f"{path} defines no {', '.join(missing)}")
    return found


def fb_edges(f_out, k):
    """fbclk rising edges over the logic's count window at output frequency f_out."""
    return math.floor(f_out / N_DIV * k["COUNT_REF"] / F_REF)


def pump_code(diff, k):
    """The trim's table: the highest code whose largest count difference d still covers diff."""
    for code in range(7, 0, -1):
        if diff <= k[f"TRIM_D{code}"]:
            return code
    return 0


# ---- band search and gain trim on the oscillator deck ----------------------------------------

def search(count, compared=None):
    """The logic's binary search from band 8 over the four bits, then the closest-band check.
    count(code) is the search's count (fbclk edges / 2) at V_MID. Returns (band, counts, miss);
    compared, a set, receives the codes whose counts the closest-band check compares."""
    counts = {}

    def c(code):
        if code not in counts:
            counts[code] = count(code)
        return counts[code]

    k = logic_constants()
    target = k["SEARCH_TARGET"]
    code = 0
    for bit in (3, 2, 1, 0):
        trial = code | (1 << bit)
        if c(trial) <= target:
            code = trial
    best = code
    if compared is not None:
        compared.update((code, code + 1) if code < 15 else (code,))
    if code < 15 and abs(c(code + 1) - target) < abs(c(code) - target):
        best = code + 1
    return best, counts, abs(c(best) - target) > k["NO_BAND_MARGIN"]


def inferred_search(measure, first=8, steps=BAND_STEPS):
    """The logic's search (search()) with few runs of measure(code), the count at a band, and
    few of them one after another: measure the search's first trial, then side by side the
    bands that can bracket SEARCH_TARGET by it (counts rising by steps[0] to steps[1] a code:
    two, or more where that spread spans a code), then run search() on a count that
    measures a code only when no measured code decides it (counts rise with the code: a code at
    or below one that counts <= target counts <= target too, and one at or above a code that
    counts more does too). The codes that the closest-band check compares are measured ones
    (the band is one of them), so its answer is the logic's; a trial decided without a run is
    not measured later. Returns (band, measured counts, miss)."""
    k = logic_constants()
    target = k["SEARCH_TARGET"]
    got = {}

    def meas(code):
        if code not in got:
            got[code] = measure(code)
        return got[code]

    def meas_all(codes):
        # side by side
        if codes:
            with ThreadPoolExecutor(max_workers=len(codes)) as pool:
                for code, n in zip(codes, pool.map(measure, codes)):
                    got[code] = n

    c0 = meas(first)
    # the band below the target's code at the largest and least step, and the band above
    ends = [first + math.floor(math.log(target / c0) / math.log(s)) for s in steps]
    meas_all([code for code in range(min(ends), max(ends) + 2)
              if 0 <= code <= 15 and code not in got])
    while True:
        def count(code):
            if code in got:
                return got[code]
            if any(c >= code and v <= target for c, v in got.items()):
                return target
            if any(c <= code and v > target for c, v in got.items()):
                return target + 1
            return meas(code)

        compared = set()
        band, _, miss = search(count, compared)
        # the closest-band check compares the band with a neighbour: both are measured
        need = sorted(compared - set(got))
        if not need:
            return band, dict(got), miss
        meas_all(need)


def search_and_trim(cells, win):
    """Band and pump code as the logic chooses them, on the oscillator deck; the band's
    frequencies at V_A, V_MID and V_B."""
    k = logic_constants()
    freqs = {}

    def count(code):
        f = osc.frequency(cells, code, win["v_mid_held"], tag=f"search_b{code}")
        freqs[code] = f
        n = fb_edges(f, k) // 2
        log(f"search: band {code} at V_MID {win['v_mid_held']:.4f} V runs {f / 1e9:.4f} GHz, "
            f"count {n}")
        return n

    band, counts, miss = inferred_search(count)
    print("# search and trim: the oscillator deck (benches/osc.py) at V_MID, V_A and V_B")
    print(f"search_runs = {len(counts)}")
    print(f"band_code = {band}")
    print(f"search_count = {counts[band]}")
    if miss:
        raise LoopError(f"no band: the best band {band} counts {counts[band]}, more than "
                        f"{k['NO_BAND_MARGIN']} from {k['SEARCH_TARGET']}")
    # the trim's two runs side by side
    with ThreadPoolExecutor(max_workers=2) as pool:
        fa, fb = pool.map(lambda v, tag: osc.frequency(cells, band, win[v], tag=tag),
                          ("v_a", "v_b"), ("trim_va", "trim_vb"))
    diff = fb_edges(fb, k) - fb_edges(fa, k)
    code = pump_code(diff, k)
    log(f"trim: V_A {win['v_a']:.4f} V {fa / 1e9:.4f} GHz, V_B {win['v_b']:.4f} V "
        f"{fb / 1e9:.4f} GHz: count difference {diff}, pump code {code}")
    print(f"pump_code = {code}")
    print(f"trim_count_diff = {diff}")
    return band, code, [(win["v_a"], fa), (win["v_mid_held"], freqs[band]), (win["v_b"], fb)]


def lock_estimate(points):
    """V_CTRL where the parabola through (V, f) points gives 2.5 GHz."""
    v = np.array([p[0] for p in points])
    f = np.array([p[1] for p in points])
    coef = np.polyfit(v, f - F_OUT, 2)
    real = [r.real for r in np.roots(coef)
            if abs(r.imag) < 1e-9 and v.min() - 0.3 <= r.real <= v.max() + 0.3]
    if not real:
        raise LoopError("no V_CTRL in reach gives 2.5 GHz in the chosen band: "
                        + ", ".join(f"{a:.3f} V {b / 1e9:.4f} GHz" for a, b in points))
    return min(real, key=lambda r: abs(r - np.median(v))), coef


# ---- fit runs: the oscillator deck with the feedback path and the sampler --------------------

FB_CHAIN = ("xdin ph0 ph15 d0p d0n ib_div0 vdda 0 divin",
            "xd1 d0p d0n d1p d1n ib_div1 vdda 0 div2",
            "xd2 d1p d1n d2p d2n ib_div2 vdda 0 div2",
            "xc2c d2p d2n f625 vdda vddd 0 cml2cmos",
            "xd4 f625 fbclk div_rst vddd 0 div4",
            "cfb fbclk 0 10f",
            "xsmp ph0 ph15 ph2 ph17 ph27 ph12 mode0 mode1 vdda vddd 0 sampler")
FB_STAGES = (("ph0", "ph15"), ("d0p", "d0n"), ("d1p", "d1n"), ("d2p", "d2n"), ("f625", None),
             ("fbclk", None))


def fit_deck(cells, band, vctrl, tag):
    """The oscillator deck with the whole top's feedback path and sampler on the array, the
    divider's bias from the bias cell, and its reset released at T_RST."""
    text = osc.deck(cells, band=band, vctrl=vctrl, t_stop=T_FIT, step=STEP,
                    extra=list(FB_CHAIN) + [
                        f"vrst div_rst 0 pwl(0 {{vdd_logic}} {T_RST:.4e} {{vdd_logic}} "
                        f"{T_RST + 20e-12:.4e} 0)"],
                    saves=[f"v({n})" for st in FB_STAGES for n in st if n],
                    title=f"loop fit run {tag}")
    # the divider's bias lines go to the dividers, not to the deck's stand-in diodes
    for pin in ("ib_div0", "ib_div1", "ib_div2"):
        text, n = re.subn(rf"(?m)^xd_{pin} .*\n", "", text)
        if n != 1:
            raise LoopError(f"the oscillator deck has {n} stand-in loads on {pin}, not one")
        text = text.replace(f" w_{pin} ", f" {pin} ")
    return text


def cycle_counts(osc_edges, fb_edges):
    """Oscillator cycles in each feedback cycle: the oscillator's edge count, interpolated at
    each feedback edge, differenced and rounded. Counting the edges between two feedback edges
    instead gives 15 and 17 where a feedback edge falls on an oscillator edge (tt, the
    transistor run's first cycle: 0.1 ps apart)."""
    fb = fb_edges[(fb_edges > osc_edges[0]) & (fb_edges < osc_edges[-1])]
    if fb.size < 2:
        raise LoopError("fewer than two feedback edges inside the oscillator's edges")
    index = np.interp(fb, osc_edges, np.arange(osc_edges.size))
    return [int(round(x)) for x in np.diff(index)]


def stage_signal(p, st):
    a, b = st
    return p[f"v({a})"] - (p[f"v({b})"] if b else spice.corner()["vdd_logic"] / 2)


def fit_run(cells, band, vctrl, tag):
    """Settled frequency, first feedback edge after the reset, the feedback path's delay and
    the oscillator cycles in every feedback cycle, with the whole top's loads on the array."""
    plots, _ = spice.run(fit_deck(cells, band, vctrl, tag), f"fit_{tag}")
    p = plots[0]
    t = p["time"]
    osc.check_bias(p, f"fit run {tag}")
    ph = waves.crossings(t, stage_signal(p, FB_STAGES[0]), 0.0, "rise")
    fb = waves.crossings(t, stage_signal(p, FB_STAGES[-1]), 0.0, "rise", t_from=T_RST)
    late = ph[ph >= T_FIT_FROM]
    if late.size < 10 or fb.size < 2:
        raise LoopError(f"fit run {tag}: {late.size} oscillator and {fb.size} feedback edges")
    f = (late.size - 1) / (late[-1] - late[0])
    counts = cycle_counts(ph, fb)
    # the path's delay: each stage's output edge from the last input crossing before it
    delay = 0.0
    edge = fb[-1]
    for st_in in reversed(FB_STAGES[:-1]):
        x = waves.crossings(t, stage_signal(p, st_in), 0.0, "both", t_to=edge)
        delay += edge - x[-1]
        edge = x[-1]
    return {"f": f, "first": fb[0], "delay": delay, "counts": counts}


# ---- netlists of the two runs ----------------------------------------------------------------

def top_ports():
    top = spice.subckts(TOP.read_text()).get("tamsel_pll")
    if top is None:
        raise LoopError(f"{TOP} has no .subckt tamsel_pll")
    return top


def settle_cells():
    """tamsel_pll as 'tamsel_settle': the oscillator group, feedback path, phase buffers and
    sampler replaced by benches/ideal.spice's vco_fb; the rest of the top as it is."""
    ports, body = top_ports()
    kept = []
    for line in body:
        f = [w for w in line.split() if "=" not in w]
        if f[0].lower().startswith("x") and f[-1].lower() in SETTLE_DROPPED:
            continue
        kept.append(line)
    kept.append("xvf vctrl fbclk div_rst ib_rep ib_dac ib_div0 ib_div1 ib_div2 vddd vss vco_fb")
    return (".subckt tamsel_settle " + " ".join(ports) + "\n" + "\n".join(kept)
            + "\n.ends tamsel_settle\n")


def ideal_blocks(names):
    """The .model lines and the named subcircuits of benches/ideal.spice."""
    text = IDEAL.read_text()
    blocks = {m.group(1).lower(): m.group(0) for m in re.finditer(
        r"^\s*\.subckt\s+(\S+).*?^\s*\.ends\b[^\n]*\n?", text, re.I | re.M | re.S)}
    missing = [n for n in names if n not in blocks]
    if missing:
        raise LoopError(f"benches/ideal.spice has no model of {', '.join(missing)}")
    body = re.sub(r"^\s*\.subckt.*?^\s*\.ends\b[^\n]*\n?", "", text, flags=re.I | re.M | re.S)
    lines = []
    for line in body.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.lower().startswith(".model"):
            lines.append(line)
    return "\n".join(lines) + "\n" + "".join(blocks[n] for n in names)


def swap_cells(cells, names):
    """The netlist with the named cells replaced by their behavioural models."""
    have = {m.group(1).lower(): m.group(0) for m in re.finditer(
        r"^\s*\.subckt\s+(\S+).*?^\s*\.ends\b[^\n]*\n?", cells, re.I | re.M | re.S)}
    for n in names:
        if n in have:
            cells = cells.replace(have[n], f"* {n}: behavioural model from benches/ideal.spice\n")
    return cells + "\n" + ideal_blocks(names)


def vco_model(coef, delay):
    """The parameters of vco_fb: the divided clock's frequency against V_CTRL, and the delay."""
    a2, a1, a0 = (c / N_DIV for c in coef)
    return (f".param vf_a0={a0:.9e} vf_a1={a1:.9e} vf_a2={a2:.9e} vf_delay={delay:.4e}\n")


# ---- the deck of a loop run ------------------------------------------------------------------

def ref_source(t_first, n_edges, step_at=None, step=0.0):
    """The reference: a smooth 1.2 V wave (tanh of a sine, 50 % duty) squared by a kit buffer
    (a real source impedance and edge) on its own supply, so that the IP's power leaves it out;
    its first rising edge at t_first, every edge from index step_at on later by step (the shift
    is made a quarter period before that edge, while the wave is low). The wave's edges take
    ~0.5 ns, so that even the settling run's 150 ps steps resolve them (with ~60 ps edges a step
    could pass over an edge whole: reference periods off by up to 120 ps); a PWL source would
    set four breakpoints a cycle, each of which restarts the step size from the smallest. The
    wave is low before t_first - T_REF / 4 and after the last edge's cycle."""
    t_on = t_first - T_REF / 4
    t_off = t_first + (n_edges - 0.25) * T_REF + (step if step_at is not None else 0.0)
    shift = "0"
    if step_at is not None:
        t_s = t_first + (step_at - 0.25) * T_REF
        shift = f"(time > {t_s:.6e} ? {step:.4e} : 0)"
    wave = (f"{{vdd_logic}} * (time > {t_on:.6e} && time < {t_off:.6e} ? 1 : 0) * "
            f"(0.5 + 0.5 * tanh(4 * sin(6.283185307 * (time - {t_first:.6e} - {shift}) * "
            f"{F_REF:.6e})))")
    return ["vddr vddr 0 {vdd_logic}", f"brefsrc refsrc 0 v='{wave}'",
            "xrefbuf ref refsrc vddr 0 sg13g2_buf_2"]


def loop_deck(cells, *, top, band, icp, t_stop, ref_lines, v_start, vc1_start, step, title,
              picker=True, kick=True, model_lines="", saves=(), t_rst=T_RST, cp_on=None,
              options="", stops=(), name=None):
    """A deck of the loop: supplies, control bits, reference, the filter's start, the top.
    stops, bench lines and a condition each ([lines], 'v(node) > x'): the run halts at the
    first condition met ('stop when', in a .control section that writes name.raw)."""
    ports, _ = top_ports()
    vl = "{vdd_logic}"
    lines = [f"* Tamsel {title}", spice.header(), cells, model_lines, top,
             "vdda vdda 0 {vdd}", f"vddd vddd 0 {vl}",
             f"xpll {' '.join('0' if p == 'vss' else p for p in ports)} "
             f"{'tamsel_pll' if 'tamsel_settle' not in top else 'tamsel_settle'}"]
    if picker:
        lines += [f"cpick{k} clk{k} 0 30f" for k in range(30)]
    for k in range(4):
        lines.append(f"vband{k} band{k} 0 {vl if (band >> k) & 1 else 0}")
    for k in range(3):
        lines.append(f"vicp{k} icp{k} 0 {vl if (icp >> k) & 1 else 0}")
    lines += ["vhs0 hold_sel0 0 0", "vhs1 hold_sel1 0 0", "vhold hold 0 0", f"vbias bias_en 0 {vl}"]
    lines += [f"vre{ring} ring_en{ring} 0 {vl}" for ring in range(5)]
    if kick:
        # the array starts as in the oscillator deck: rings enabled, a kick into ring 0
        lines.append(f"ikick xpll.xarr.l00p 0 pulse(0 0.1m {T_KICK:.3e} 10p 10p 40p)")
    if cp_on is None:
        lines.append(f"vcpen cp_en 0 {vl}")
    else:
        lines.append(f"vcpen cp_en 0 pwl(0 0 {cp_on:.4e} 0 {cp_on + 20e-12:.4e} {vl})")
    lines.append(f"vrst div_rst 0 pwl(0 {vl} {t_rst:.4e} {vl} {t_rst + 20e-12:.4e} 0)")
    lines += ref_lines
    # The filter's start: two 0.1 Ohm bench sources hold V_CTRL and C1's plate for the operating
    # point and let go after 20 ps (with KLU an .ic fails in the bias block's start-up).
    for k, (node, v) in enumerate((("vctrl", v_start), ("xpll.vc1", vc1_start))):
        lines.append(f"binit{k} {node} 0 i='(time < 20e-12 ? 1 : 0) * (v({node}) - {v:.6f}) * 10'")
    # KLU: ~30 % faster on the whole top; rshunt: the bias block's start-up needs it (tt)
    lines.append(f".options method=trap klu rshunt=1e12 {options}".rstrip())
    save = ["v(vctrl)", "v(xpll.vc1)", "v(fbclk)", "v(ref)", "v(perr)", "i(vdda)", "i(vddd)",
            "v(vdda)", "v(vddd)"] + list(saves)
    if not stops:
        lines.append(f".tran {step:.3e} {t_stop:.6e} 0 {step:.3e}")
        lines.append(".save " + " ".join(save))
        lines.append(".end")
        return "\n".join(lines) + "\n"
    for extra, _ in stops:
        lines += list(extra)
    # saved: the written vectors and those the conditions watch (a .control run otherwise keeps
    # every node in memory, ~1 GB over the settling run; the solution is the same to the bit)
    watched = [v for _, cond in stops for v in re.findall(r"[vi]\([^()]*\)", cond)]
    lines.append(".save " + " ".join(dict.fromkeys(save + watched)))
    lines.append(".control")
    lines += [f"stop when {cond}" for _, cond in stops]
    lines.append(f"tran {step:.3e} {t_stop:.6e} 0 {step:.3e}")
    lines.append(f"write {name}.raw " + " ".join(save))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# ---- measurements ----------------------------------------------------------------------------

def edge_pairs(p, nodes=("v(ref)", "v(fbclk)")):
    """Rising edges of the reference and the feedback (nodes), paired: each reference edge with
    the nearest feedback one."""
    vl = spice.corner()["vdd_logic"]
    ref = waves.crossings(p["time"], p[nodes[0]], vl / 2, "rise")
    fb = waves.crossings(p["time"], p[nodes[1]], vl / 2, "rise")
    k = np.clip(np.searchsorted(fb, ref), 1, fb.size - 1)
    near = np.where(np.abs(fb[k] - ref) < np.abs(fb[k - 1] - ref), fb[k], fb[k - 1])
    return ref, fb, near


def lock_figures(p, tag, nodes=("v(ref)", "v(fbclk)")):
    """freq_err_ppm and the phase drift over the last N_LAST reference cycles of a run."""
    ref, fb, near = edge_pairs(p, nodes)
    if ref.size < N_LAST + 1:
        raise LoopError(f"{tag}: {ref.size} reference edges; {N_LAST + 1} are needed")
    fb_last = fb[fb >= ref[-N_LAST - 1] - T_REF / 2]
    if fb_last.size < N_LAST:
        raise LoopError(f"{tag}: {fb_last.size} feedback edges in the last {N_LAST} cycles")
    f = (fb_last.size - 1) / (fb_last[-1] - fb_last[0]) * N_DIV
    err = near[-N_LAST:] - ref[-N_LAST:]
    drift = np.polyfit(np.arange(N_LAST), err, 1)[0]
    return {"f": f, "ppm": abs(f / F_OUT - 1) * 1e6, "drift": drift, "err": err.mean(),
            "err_all": (ref, near - ref)}


def perr_flags(p, ref, t_from):
    """Reference cycles flagged by perr from t_from on (its level just before each ref edge)."""
    vl = spice.corner()["vdd_logic"]
    t = p["time"]
    at = ref[ref >= t_from] - 0.2e-9
    return int(np.sum(np.interp(at, t, p["v(perr)"]) > vl / 2))


def spur_name(cells):
    """The spur's figure name: spur_dbc only on the extracted array (Tamsel specification,
    Definitions: Spur), spur_schematic_dbc on the schematic."""
    return "spur_dbc" if spice.array_extracted(cells) else "spur_schematic_dbc"


def spur_dbc(t, x, t_from, t_to):
    """Largest sideband at k * 156.25 MHz around the carrier, relative to it, in dBc."""
    fs = 400e9
    grid = np.arange(t_from, t_to, 1 / fs)
    if grid.size < 1000:
        raise LoopError("spur: the settled window is too short")
    y = np.interp(grid, t, x)
    y = y - y.mean()
    spec = np.abs(np.fft.rfft(y * np.blackman(y.size)))
    freq = np.fft.rfftfreq(y.size, 1 / fs)
    df = freq[1]

    def peak(f0):
        band = (freq > f0 - 4 * df) & (freq < f0 + 4 * df)
        if not band.any():
            raise LoopError(f"spur: no bin near {f0 / 1e9:.3f} GHz")
        return spec[band].max()

    fc = freq[np.argmax(spec * (freq > 1e9))]
    carrier = peak(fc)
    sides = [peak(fc + k * F_REF) for k in (-3, -2, -1, 1, 2, 3)]
    return 20 * math.log10(max(sides) / carrier)


# ---- progress of a long run ------------------------------------------------------------------

def run_with_progress(deck, name, t_stop, every=60.0):
    """spice.run, printing the simulated time against the total about every `every` seconds,
    read from the raw file that ngspice writes as it goes."""
    raw = spice.workdir() / f"{name}.raw"
    done = threading.Event()
    t0 = time.monotonic()

    def watch():
        while not done.wait(every):
            now = raw_time(raw)
            mins = (time.monotonic() - t0) / 60
            if now is None:
                print(f"# progress, {name}: operating point ({mins:.1f} min)", file=sys.stderr,
                      flush=True)
            else:
                print(f"# progress, {name}: {1e9 * now:.1f} of {1e9 * t_stop:.1f} ns simulated "
                      f"({100 * now / t_stop:.0f} %), {mins:.1f} min", file=sys.stderr, flush=True)

    th = threading.Thread(target=watch, daemon=True)
    th.start()
    try:
        return spice.run(deck, name)
    finally:
        done.set()


def raw_time(path):
    """The last time point written so far in a binary raw file, or None."""
    try:
        with open(path, "rb") as fh:
            head = fh.read(65536)
            at = head.find(b"Binary:\n")
            m = re.search(rb"No\. Variables:\s*(\d+)", head)
            if at < 0 or not m:
                return None
            width = 8 * int(m.group(1))
            size = Path(path).stat().st_size - (at + 8)
            rows = size // width
            if rows < 1:
                return None
            fh.seek(at + 8 + (rows - 1) * width)
            return float(np.frombuffer(fh.read(8), dtype=np.float64)[0])
    except OSError:
        return None


# ---- the runs --------------------------------------------------------------------------------

def fitted_poly(coef, fits):
    """f(V_CTRL) of the behavioural oscillator (polynomial coefficients, highest first): the
    parabola of the three coarse points, moved and tilted through the two fit runs' points."""
    (va, fa), (vb, fb) = fits
    ea = fa - np.polyval(coef, va) - F_OUT
    eb = fb - np.polyval(coef, vb) - F_OUT
    tilt = (eb - ea) / (vb - va)
    return np.asarray(coef, dtype=float) + np.array([0.0, tilt, F_OUT + ea - tilt * va])


def settling_run(cells, band, icp, v_start, poly, delay, cp_lead, t_settle, tag):
    """Behavioural oscillator and divider (cells: the netlist with vco_fb swapped in), every
    other block as cells gives them; the pump enabled at T_RST, the divided clock released
    cp_lead later, the reference DPH_START after its first edge. The run halts early when the
    loop slips: the phase error past SLIP_CYCLES reference cycles (a bench probe of vco_fb's
    phase against the reference's, which loads nothing). Returns (plot, t_fb0, t_ref0, t_stop)."""
    f0 = np.polyval(poly, v_start) / N_DIV
    t_rel = T_RST + cp_lead
    t_fb0 = t_rel + 0.45 / f0
    t_ref0 = t_fb0 + DPH_START
    n_ref = int(t_settle / T_REF)
    t_stop = t_ref0 + (n_ref - 0.5) * T_REF
    # vco_fb's rising edges fall where ph - vf_delay f - 0.5 is whole, the reference's where
    # (time - t_ref0) F_REF is: their difference is the phase error in reference cycles
    slip = ([f"bslip slip 0 v='(time > {t_ref0:.6e} ? 1 : 0) * abs(v(xpll.xvf.ph) - vf_delay * "
             f"v(xpll.xvf.f) * 1e9 - 0.5 - (time - {t_ref0:.6e}) * {F_REF:.6e})'"],
            f"v(slip) > {SLIP_CYCLES}")
    text = loop_deck(cells, top=settle_cells(), band=band, icp=icp, t_stop=t_stop,
                     options="trtol=1", ref_lines=ref_source(t_ref0, n_ref + 1),
                     v_start=v_start, vc1_start=v_start, step=SETTLE_STEP, picker=False,
                     kick=False, model_lines=vco_model(poly, delay), title=tag,
                     t_rst=t_rel, cp_on=T_RST, saves=SETTLE_NODES + ("v(slip)",),
                     stops=[slip], name=tag)
    try:
        plots, _ = spice.run(text, tag)
    except spice.SpiceError as err:
        # the kit's tie cell in the pfd has a node that only leakage defines; a long step can
        # stop the run there ('timestep too small'), so the run is made again with half the step
        if "timestep too small" not in str(err).lower():
            raise
        said = [ln for ln in str(err).splitlines() if "too small" in ln.lower()]
        log(f"settling run: {said[0].strip()}; again with {SETTLE_STEP / 2:.3g} s steps")
        half = f"{SETTLE_STEP / 2:.3e}"
        plots, _ = spice.run(text.replace(f"tran {SETTLE_STEP:.3e} ", f"tran {half} ")
                             .replace(f"0 {SETTLE_STEP:.3e}\n", f"0 {half}\n"), tag)
    return plots[0], t_fb0, t_ref0, t_stop


def slipped(p, t_stop):
    """True when the settling run halted on its slip probe; False when it ran to t_stop."""
    t = p["time"]
    if p["v(slip)"][-1] > SLIP_CYCLES:
        return True
    if t[-1] < t_stop - SETTLE_STEP:
        raise LoopError(f"settling run: ended at {t[-1]:.4g} s, short of {t_stop:.4g} s, "
                        f"with the phase error at {p['v(slip)'][-1]:.3f} cycles")
    return False


def slip_figures(p, nodes=SETTLE_NODES):
    """A settling run halted by its slip probe: reference cycles run, and the feedback's
    frequency error over its last (up to N_LAST) cycles."""
    vl = spice.corner()["vdd_logic"]
    ref = waves.crossings(p["time"], p[nodes[0]], vl / 2, "rise")
    fb = waves.crossings(p["time"], p[nodes[1]], vl / 2, "rise")
    fb = fb[fb >= ref[max(ref.size - N_LAST - 1, 0)] - T_REF / 2]
    if fb.size < 2:
        raise LoopError(f"settling run: {fb.size} feedback edges before the slip")
    f = (fb.size - 1) / (fb[-1] - fb[0]) * N_DIV
    return ref.size, abs(f / F_OUT - 1) * 1e6


def main():
    # the loop's runs ahead of the other benches' on a busy machine: its step run is the
    # sign-off's longest chain, and make test starts every run at once (design notes, Time)
    spice.NICE = -20
    ap = argparse.ArgumentParser(description="Tamsel closed-loop bench")
    ap.add_argument("--long", action="store_true",
                    help="the whole transistor loop from displaced codes until settled")
    ap.add_argument("--t-long", type=float, default=1.1e-6, help="the long run's length, s")
    ap.add_argument("--t-settle", type=float, default=1.5e-6,
                    help="the settling run's length from its first edges, s")
    ap.add_argument("--ideal", action="store_true", help="the behavioural loop")
    args = ap.parse_args()
    corner = spice.corner()
    k = logic_constants()
    cp_lead = k["CP_LEAD_CLK"] * 2 * T_REF
    log(f"corner {corner['name']}, {corner['temp']:g} C, vdda {corner['vdd']} V, vddd "
        f"{corner['vdd_logic']} V")
    cells = spice.netlist()
    if "array" in spice.subckts(cells):
        log("array: " + ("the extracted netlist" if spice.array_extracted(cells)
                         else "the schematic"))
    # the step run's reference buffer delay (cells alone) beside the window and the search
    refbuf = None
    if not (args.ideal or args.long):
        refbuf = Background(lambda: refbuf_delay(cells))

    # window, search and trim (the oscillator deck), fit runs (with the feedback path)
    win = IDEAL_WINDOW if args.ideal else window.measure()
    log("window: " + ", ".join(f"{n} {win[n]:.4f} V" for n in
                               ("v_lo", "v_a", "v_mid_held", "v_b", "v_hi")))
    if args.ideal:
        band, icp, fits, v_lock, kvco, delay = ideal_plan(win)
        a = float(ideal_f(band, 1.25))
        poly = np.array([0.0, 0.28 * a, a * (1 - 0.28 * 1.25)])
        cells_run = swap_cells(cells, IDEAL_CELLS + ("vco_fb",))
    else:
        band, icp, coarse = search_and_trim(cells, win)
        v_est, coef = lock_estimate(coarse)
        log(f"lock point from the parabola of V_A, V_MID, V_B: {v_est:.4f} V")
        # the two fit runs side by side
        volts = [v_est - DV_FIT, v_est + DV_FIT]
        with ThreadPoolExecutor(max_workers=2) as pool:
            found = list(pool.map(lambda v, tag: fit_run(cells, band, v, tag), volts,
                                  ("lo", "hi")))
        fits = list(zip(volts, found))
        for v, r in fits:
            log(f"fit run at {v:.4f} V: {r['f'] / 1e9:.6f} GHz, first feedback edge "
                f"{1e9 * r['first']:.4f} ns, feedback path delay {1e12 * r['delay']:.1f} ps, "
                f"oscillator cycles a feedback cycle {sorted(set(r['counts']))}")
            if any(c != N_DIV for c in r["counts"]):
                raise LoopError(f"fit run at {v:.4f} V: the feedback path divides by "
                                f"{r['counts']}, not {N_DIV}: the count is wrong")
        (va, ra), (vb, rb) = fits
        kvco = (rb["f"] - ra["f"]) / (vb - va)
        v_lock = va + (F_OUT - ra["f"]) / kvco
        delay = 0.5 * (ra["delay"] + rb["delay"])
        poly = fitted_poly(coef, [(va, ra["f"]), (vb, rb["f"])])
        cells_run = swap_cells(cells, ("vco_fb",))
    print("# fit runs: the oscillator deck with the feedback path and the sampler"
          if not args.ideal else "# the behavioural loop's plan")
    print(f"kvco_ghz_per_v = {kvco / 1e9:.4f}")
    print(f"v_lock_v = {v_lock:.4f}")
    print(f"fb_delay_ps = {1e12 * delay:.1f}")

    nodeset = "" if args.ideal else top_nodeset(cells)
    if args.long:
        return long_run(cells, band, icp, v_lock, args.t_long, nodeset)

    # the step run (whole top, from the fit runs' lock point) beside the settling and held runs
    stepper = None
    if not args.ideal:
        buf_delay = refbuf.result()
        stepper = Background(lambda: step_run(cells, band, icp, v_lock, nodeset, buf_delay))

    # settling run
    v_start = v_lock + DV_START
    log(f"settling run: band {band}, pump code {icp}, V_CTRL from {v_start:.4f} V, the "
        f"reference {1e9 * DPH_START:.2f} ns after the feedback's first edge, pump enabled "
        f"{1e9 * cp_lead:.1f} ns before the first edges")
    p, t_fb0, t_ref0, t_stop = settling_run(cells_run, band, icp, v_start, poly, delay,
                                            cp_lead, args.t_settle, "settle")
    if slipped(p, t_stop):
        if stepper:
            stepper.stop()
        n_ref, ppm = slip_figures(p)
        print(f"# settling run: halted after {n_ref} reference cycles, the phase error past "
              f"{SLIP_CYCLES} cycles: not locked; the transistor run is left out")
        print(f"settle_slip_cycles = {n_ref}")
        print(f"settle_vctrl_end_v = {p['v(vctrl)'][-1]:.5f}")
        print(f"phase_drift_ps_per_cycle = {1e-6 * ppm * T_REF * 1e12:.4f}")
        print(f"freq_err_ppm = {ppm:.3f}")
        print("loop bench: the settling run did not lock (it slipped); the transistor run is "
              "left out and freq_err_ppm is the settling run's", file=sys.stderr)
        for line in spice.cost_lines():
            print(line)
        return 0
    lf = lock_figures(p, "settling run", SETTLE_NODES)
    t = p["time"]
    ref, err = lf["err_all"]
    ref_buf = edge_pairs(p)[0]
    k = np.clip(np.searchsorted(ref_buf, ref[-N_LAST:]), 0, ref_buf.size - 1)
    d_refbuf = float(np.median(ref_buf[k] - ref[-N_LAST:]))
    v_set = waves.mean_over(t, p["v(vctrl)"], ref[-N_LAST - 1], t[-1])
    vc1_set = waves.mean_over(t, p["v(xpll.vc1)"], ref[-N_LAST - 1], t[-1])
    lead = (t > T_RST) & (t < ref[0] - 1e-9)
    v_hold = p["v(vctrl)"][lead][np.argmax(np.abs(p["v(vctrl)"][lead] - v_start))]
    print("# settling run (behavioural oscillator and divider, every other block on "
          "transistors), last 64 reference cycles")
    print(f"settle_start_dv_mv = {1e3 * (v_start - v_set):.2f}")
    print(f"settle_start_dphase_ns = {1e9 * (err[0] - lf['err']):.3f}")
    print(f"settle_cp_lead_step_mv = {1e3 * (v_hold - v_start):.3f}")
    print(f"settle_vctrl_v = {v_set:.5f}")
    print(f"settle_static_error_ps = {1e12 * lf['err']:.2f}")
    print(f"settle_ref_buffer_ps = {1e12 * d_refbuf:.1f}")
    print(f"settle_perr_flags = {perr_flags(p, ref, ref[-N_LAST - 1])}")
    print(f"phase_drift_ps_per_cycle = {1e12 * abs(lf['drift']):.4f}")
    locked = lf["ppm"] < SETTLE_LOCK_PPM and abs(v_start - v_set) >= 25e-3 and \
        abs(err[0] - lf["err"]) >= 1e-9
    if not locked or args.ideal:
        if stepper:
            stepper.stop()
        if not locked:
            print("loop bench: the settling run did not lock (or did not start displaced by "
                  "25 mV and 1 ns); the transistor run is left out and freq_err_ppm is the "
                  "settling run's", file=sys.stderr)
        print(f"freq_err_ppm = {lf['ppm']:.3f}")
        for line in spice.cost_lines():
            print(line)
        return 0

    # held run, started in the settled state; the model's Loop; then the step run's figures
    p_held = held_run(cells, band, icp, v_set, vc1_set, lf["err"], d_refbuf, nodeset)
    loop_model = model_response(cells, band, icp, v_lock, kvco, win)
    ok, err_held = held_figures(p_held, lf["err"], cells)
    p_step, step_at = stepper.result()
    ok = step_figures(p_step, err_held, step_at, loop_model, lf["err"]) and ok
    if ok:
        print("# settling run: the lock figure")
        print(f"freq_err_ppm = {lf['ppm']:.3f}")
    for line in spice.cost_lines():
        print(line)
    return 0 if ok else 1


class Background:
    """A function run in a thread beside the bench's own runs; result() waits for it and
    raises what it raised; stop() ends its simulations and waits for it."""

    def __init__(self, fn):
        self._out = {}
        self._thread = threading.Thread(target=self._run, args=(fn,), daemon=True)
        self._thread.start()

    def _run(self, fn):
        try:
            self._out["value"] = fn()
        except BaseException as err:  # handed to result()
            self._out["error"] = err
            # the bench cannot pass: its other simulations are stopped at once
            print(f"loop bench: {type(err).__name__}: {err}", file=sys.stderr, flush=True)
            spice.stop_all()

    def result(self):
        self._thread.join()
        if "error" in self._out:
            raise self._out["error"]
        return self._out["value"]

    def stop(self):
        spice.stop_all()
        self._thread.join()


def ideal_f(band, v):
    """The behavioural oscillator group of benches/ideal.spice: band centre and Kvco."""
    return 2.5e9 * 1.045 ** (band - 8) * (1 + 0.28 * (np.asarray(v) - 1.25))


def ideal_plan(win):
    """Band, pump code and lock point of the behavioural loop."""
    k = logic_constants()
    band, counts, miss = search(lambda c: fb_edges(float(ideal_f(c, win["v_mid_held"])), k) // 2)
    if miss:
        raise LoopError(f"behavioural loop: no band ({counts})")
    diff = fb_edges(float(ideal_f(band, win["v_b"])), k) - \
        fb_edges(float(ideal_f(band, win["v_a"])), k)
    icp = pump_code(diff, k)
    kvco = float(ideal_f(band, 1.0) - ideal_f(band, 0.0))
    v_lock = 1.25 + (F_OUT / float(ideal_f(band, 1.25)) - 1) / 0.28
    print(f"band_code = {band}")
    print(f"pump_code = {icp}")
    return band, icp, [], v_lock, kvco, 0.5e-9


def top_nodeset(cells):
    """.nodeset lines for the whole top's bias cell (xpll.xbias) from the bias cell alone (the
    pump bench's deck): without them the whole top's operating point fails at ss 125 C in the
    cell's start-up HBT (Tamsel design failures, loop)."""
    return pump.bias_nodeset(spice.header(), cells, inst="xpll.xbias", vref="xpll.vref")


def first_edge(cells, band, icp, v, vc1, nodeset, name="probe"):
    """The whole top's first feedback edge with V_CTRL at v and C1's plate at vc1, from a probe:
    the deck of the run that follows, with the reference held low, up to that edge. The two div2
    have no reset, and the state they start in (from the operating point) can differ between
    decks: the oscillator deck's fit runs at ff gave first edges 864 ps apart 30 mV apart."""
    # halted once fbclk is past 90 % after the reset's release (~7 ns less of the whole top)
    t_stop = T_RST + 1.5 * T_REF
    vl = spice.corner()["vdd_logic"]
    halt = ([f"bprobe probe 0 v='(time > {T_RST:.4e} ? 1 : 0) * v(fbclk)'"],
            f"v(probe) > {0.9 * vl:.4f}")
    text = loop_deck(cells, top=f".include {TOP}\n", band=band, icp=icp, t_stop=t_stop,
                     ref_lines=ref_source(1.0, 1), v_start=v, vc1_start=vc1, step=STEP,
                     title="first-edge probe", cp_on=T_CP_ON, stops=[halt], name=name,
                     model_lines=nodeset)
    p = spice.run(text, name)[0][0]
    fb = waves.crossings(p["time"], p["v(fbclk)"], vl / 2, "rise", t_from=T_RST)
    log(f"{name}: the feedback's first edge at {1e9 * fb[0]:.4f} ns, halted at "
        f"{1e9 * p['time'][-1]:.3f} ns")
    return fb[0]


def whole_top_deck(cells, band, icp, v_set, vc1_set, t_ref0, n_edges, step_at, t_stop, title,
                   nodeset):
    """The whole top on transistors from V_CTRL v_set and C1's plate vc1_set, the reference's
    wave with its first rising edge at t_ref0 and, from edge step_at on, PHASE_STEP later."""
    return loop_deck(cells, top=f".include {TOP}\n", band=band, icp=icp, t_stop=t_stop,
                     ref_lines=ref_source(t_ref0, n_edges, step_at,
                                          PHASE_STEP if step_at is not None else 0.0),
                     v_start=v_set, vc1_start=vc1_set, step=STEP, title=title,
                     saves=["v(xpll.ph0)", "v(xpll.ph15)"], cp_on=T_CP_ON, model_lines=nodeset)


def held_run(cells, band, icp, v_set, vc1_set, err_set, d_refbuf, nodeset):
    """The whole top started in the settling run's settled state: N_START + N_HELD cycles. The
    reference's wave is placed so that its buffered edge (d_refbuf after the wave's, as the
    settling run measured) meets the first feedback edge with the settled error err_set."""
    t_fb0 = first_edge(cells, band, icp, v_set, vc1_set, nodeset, "probe_held")
    t_ref0 = t_fb0 - err_set - d_refbuf
    n_edges = N_START + N_HELD + 1
    t_stop = t_ref0 + (n_edges - 1) * T_REF + 1.0e-9
    log(f"held run: V_CTRL {v_set:.5f} V, C1 {vc1_set:.5f} V, first feedback edge expected at "
        f"{1e9 * t_fb0:.4f} ns, reference {1e12 * -err_set:+.1f} ps from it; {N_START} + "
        f"{N_HELD} cycles, {t_stop * 1e9:.1f} ns in all")
    text = whole_top_deck(cells, band, icp, v_set, vc1_set, t_ref0, n_edges, None, t_stop,
                          "held run", nodeset)
    return run_with_progress(text, "held", t_stop)[0][0]


def step_run(cells, band, icp, v_lock, nodeset, d_refbuf):
    """The whole top started at the fit runs' lock point (V_CTRL and C1's plate at v_lock, the
    buffered reference edge, d_refbuf after its wave's, on the first feedback edge):
    N_START_STEP cycles, then the reference PHASE_STEP later for N_FOLLOW cycles. Runs beside
    the settling run, so it cannot take that run's settled error: its start error is the
    figures' D(0), which the model carries. Returns (plot, the step's edge)."""
    t_fb0 = first_edge(cells, band, icp, v_lock, v_lock, nodeset, "probe_step")
    t_ref0 = t_fb0 - d_refbuf
    n_edges = N_START_STEP + N_FOLLOW + 1
    t_stop = t_ref0 + (n_edges - 1) * T_REF + PHASE_STEP + 1.0e-9
    log(f"step run: V_CTRL and C1 {v_lock:.5f} V, first feedback edge expected at "
        f"{1e9 * t_fb0:.4f} ns, the reference buffer's delay {1e12 * d_refbuf:.1f} ps; "
        f"{N_START_STEP} cycles, then the reference {1e12 * PHASE_STEP:.0f} ps later for "
        f"{N_FOLLOW}, {t_stop * 1e9:.1f} ns in all")
    text = whole_top_deck(cells, band, icp, v_lock, v_lock, t_ref0, n_edges, N_START_STEP,
                          t_stop, "step run", nodeset)
    return run_with_progress(text, "step", t_stop)[0][0], N_START_STEP


def refbuf_delay(cells):
    """The reference buffer's delay from its wave's crossing to its output's, loaded by the
    pfd's reference input as in the top."""
    vl = spice.corner()["vdd_logic"]
    t_first = 1.0e-9
    text = "\n".join([
        "* Tamsel reference buffer delay", spice.header(), cells,
        f"vddd vddd 0 {{vdd_logic}}", "vfb fbq 0 0",
        "xpfd ref fbq up dn perr vddd 0 pfd", *ref_source(t_first, 1),
        f".tran 1e-12 {t_first + 0.5e-9:.4e}", ".save v(ref) v(refsrc)", ".end"]) + "\n"
    p = spice.run(text, "refbuf")[0][0]
    src = waves.crossings(p["time"], p["v(refsrc)"], vl / 2, "rise")
    out = waves.crossings(p["time"], p["v(ref)"], vl / 2, "rise")
    if src.size < 1 or out.size < 1:
        raise LoopError("reference buffer: no rising edge")
    return float(out[0] - src[0])


def count_check(p, fb, tag):
    """Oscillator cycles in every feedback cycle of a whole-top run, printed."""
    ph = waves.crossings(p["time"], p["v(xpll.ph0)"] - p["v(xpll.ph15)"], 0.0, "rise")
    counts = cycle_counts(ph, fb)
    print(f"{tag}count_min = {min(counts)}")
    print(f"{tag}count_max = {max(counts)}")
    if min(counts) != N_DIV or max(counts) != N_DIV:
        return [f"oscillator cycles a feedback cycle {min(counts)} to {max(counts)}, not {N_DIV}"]
    return []


def held_figures(p, err_set, cells):
    """The held run's figures: count, power, ripple, spur, perr. Returns (False when the count
    is wrong, the mean error over the held cycles)."""
    t = p["time"]
    ref, fb, near = edge_pairs(p)
    n_edges = N_START + N_HELD + 1
    if ref.size < n_edges:
        raise LoopError(f"held run: {ref.size} reference edges, {n_edges} expected")
    err = near - ref
    held = (ref[N_START], ref[N_START + N_HELD])
    print("# held run (the whole top on transistors, started in the settled state): reference "
          f"edges {N_START} to {N_START + N_HELD}")
    bad = count_check(p, fb, "")
    print(f"start_error_ps = {1e12 * (err[0] - err_set):.2f}")
    print(f"held_error_ps = {1e12 * err[N_START:N_START + N_HELD].mean():.2f}")
    print(f"held_error_spread_ps = {1e12 * np.ptp(err[N_START:N_START + N_HELD]):.2f}")
    p_a = waves.supply_power(t, p["v(vdda)"], p["i(vdda)"], *held)
    p_d = waves.supply_power(t, p["v(vddd)"], p["i(vddd)"], *held)
    print(f"power_mw = {(p_a + p_d) * 1e3:.3f}")
    print(f"power_vdda_mw = {p_a * 1e3:.3f}")
    print(f"power_vddd_mw = {p_d * 1e3:.3f}")
    vc = p["v(vctrl)"]
    w = (t >= held[0]) & (t <= held[1])
    print(f"vctrl_ripple_mv = {1e3 * np.ptp(vc[w]):.3f}")
    spur = spur_dbc(t, p["v(xpll.ph0)"] - p["v(xpll.ph15)"], *held)
    print(f"{spur_name(cells)} = {spur:.2f}")
    print(f"perr_flags_held = {perr_flags(p, ref[N_START:N_START + N_HELD + 1], held[0])}")
    if bad:
        print("loop bench: held run: " + "; ".join(bad) + ": no lock figure is printed",
              file=sys.stderr)
    return not bad, float(err[N_START:N_START + N_HELD].mean())


def step_figures(p, err_set, step_at, loop_model, err_settle):
    """The step run's figures. Returns False when the count or the correction's sign is wrong.

    D(k), each feedback edge's displacement from where the settled whole top would put it (the
    reference edge without the step, plus err_set, the held run's mean error), starts at D(0),
    the start's own error. The loop being linear there, the model's D is
    D(0) (1 - h(k)) + 100 ps h(k - step_at), h being Loop's edge response to a unit step;
    step_err_pct is the largest difference over the N_FOLLOW cycles from the step, as a share of
    100 ps, and the step's own part, D(k) - D(0) (1 - h(k)), goes with the model's into
    step_response.csv. step_err_settle_base_pct is the same with the settling run's static
    error err_settle in place of err_set (a behavioural divider there)."""
    ref, fb, near = edge_pairs(p)
    n = step_at + N_FOLLOW
    if ref.size < n + 1:
        raise LoopError(f"step run: {ref.size} reference edges, {n + 1} expected")
    err = near - ref
    stepped = PHASE_STEP * (np.arange(ref.size) >= step_at)
    h = loop_model.edge_response(1e-12, n) / 1e-12

    def against_model(base):
        d = err - base + stepped
        start = d[0] * (1 - h)
        model = start[step_at:n] + PHASE_STEP * h[:N_FOLLOW]
        return d, d[step_at:n] - start[step_at:n], np.abs(d[step_at:n] - model).max()

    d, disp, worst = against_model(err_set)
    print(f"# step run (the whole top on transistors, from the fit runs' lock point): the "
          f"{1e12 * PHASE_STEP:.0f} ps reference step at edge {step_at}, {N_FOLLOW} cycles; D "
          f"from the held run's mean error, {1e12 * err_set:.2f} ps")
    bad = count_check(p, fb, "step_")
    print(f"step_start_error_ps = {1e12 * d[0]:.2f}")
    print(f"step_perr_flags = {perr_flags(p, ref, ref[0])}")
    sign = np.sign(disp[5:].mean())
    print(f"step_correction_sign = {int(sign)}")
    print(f"step_peak_ps = {1e12 * disp.max():.2f}")
    print(f"model_step_peak_ps = {1e12 * PHASE_STEP * h[:N_FOLLOW].max():.2f}")
    print(f"step_err_settle_base_pct = {100 * against_model(err_settle)[2] / PHASE_STEP:.2f}")
    print(f"step_err_pct = {100 * worst / PHASE_STEP:.2f}")
    np.savetxt(spice.workdir() / "step_response.csv",
               np.column_stack((np.arange(N_FOLLOW), 1e12 * disp,
                                1e12 * PHASE_STEP * h[:N_FOLLOW])),
               delimiter=",", header="cycle,transistor_ps,model_ps", comments="")
    if sign <= 0:
        bad.append("the feedback did not follow the reference's step (wrong sign)")
    if bad:
        print("loop bench: step run: " + "; ".join(bad) + ": no lock figure is printed",
              file=sys.stderr)
    return not bad


def model_loop_module():
    """model/loop.py (Loop, delay_from_lag), loaded by path: benches/model.py would shadow the
    package."""
    import importlib.util
    spec = importlib.util.spec_from_file_location("tamsel_model_loop",
                                                  spice.ROOT / "model" / "loop.py")
    if spec is None or not (spice.ROOT / "model" / "loop.py").is_file():
        raise LoopError("model/loop.py is missing")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def model_response(cells, band, icp_code, v_lock, kvco, win):
    """model.loop.Loop at the parameters measured in this run: Icp at the chosen code with the
    pump's output at the lock point, the PFD-pump gain (charge a cycle over Icp times the error,
    the mean of +100 and -100 ps, the step's size) from the pump bench's pulse deck (the real
    pfd, pump and filter at the mid code, V_CTRL at the lock point), the filter's R, C1, C2,
    and the V_CTRL-to-frequency delay from the oscillator group's .ac at the lock point
    (osc.ctrl_noise's lag at osc.F_LAG, without its .noise). Only what the model reads is run:
    no offset deck, no .noise."""
    mod = model_loop_module()
    print("# model parameters: the pump bench's decks (benches/pump.py) and the oscillator "
          "group's .ac (benches/osc.py) at this corner, at the lock point")
    head, c = spice.header(), spice.corner()
    out = {}
    r = pump.figures_lpf(head, cells, out)
    icp = pump.figures_cp_codes(head, cells, c, {"v_mid": v_lock}, {})
    icp_a = icp[icp_code] * 1e-6
    pulse = {}
    pump.figures_pulse(head, cells, c, dict(win, v_mid=v_lock), icp[pump.MID_CODE], pulse,
                       pump.bias_nodeset(head, cells), edges=False)
    gain = 0.5 * (pulse["cp_gain_p100_pct"] + pulse["cp_gain_m100_pct"]) / 100
    c1, c2 = out["lpf_c1_pf"] * 1e-12, out["lpf_c2_pf"] * 1e-12
    d = {}
    osc.ctrl_noise(cells, band, v_lock, [1e4, 1e7], detail=d, points_per_decade=10,
                   noise=False)
    try:
        tau = mod.delay_from_lag(d["lag_deg_at_f_lag"], d["gain_rel_at_f_lag"], osc.F_LAG)
    except ValueError as err:
        raise LoopError(f"the V_CTRL-to-frequency path at {v_lock:.4f} V: {err}") from err
    print(f"model_icp_ua = {icp_a * 1e6:.3f}")
    print(f"model_pfd_gain = {gain:.4f}")
    print(f"model_lpf_r_kohm = {r / 1e3:.4f}")
    print(f"model_lpf_c1_pf = {out['lpf_c1_pf']:.3f}")
    print(f"model_lpf_c2_pf = {out['lpf_c2_pf']:.4f}")
    print(f"model_ctrl_lag_deg = {d['lag_deg_at_f_lag']:.3f}")
    print(f"model_ctrl_delay_ns = {tau * 1e9:.3f}")
    loop = mod.Loop(icp_a, gain, r, c1, c2, kvco, delay_s=tau)
    print(f"model_bw_mhz = {loop.bandwidth_hz() / 1e6:.3f}")
    return loop


def long_run(cells, band, icp, v_lock, t_long, nodeset):
    """`make loop`: the whole top from the preset codes, V_CTRL DV_START above the lock point
    and the reference DPH_START after the feedback's first edge, for t_long."""
    v_start = v_lock + DV_START
    t_fb0 = first_edge(cells, band, icp, v_start, v_start, nodeset)
    t_ref0 = t_fb0 + DPH_START
    n_edges = int((t_long - t_ref0) / T_REF) + 1
    t_stop = t_ref0 + (n_edges - 1) * T_REF + 0.5e-9
    log(f"long run: the whole top on transistors, V_CTRL from {v_start:.4f} V, the reference "
        f"{1e9 * DPH_START:.2f} ns after the expected first feedback edge, {1e9 * t_stop:.0f} ns")
    text = loop_deck(cells, top=f".include {TOP}\n", band=band, icp=icp, t_stop=t_stop,
                     ref_lines=ref_source(t_ref0, n_edges), v_start=v_start, vc1_start=v_start,
                     step=STEP, title="long run", saves=["v(xpll.ph0)", "v(xpll.ph15)"],
                     cp_on=T_CP_ON, model_lines=nodeset)
    p = run_with_progress(text, "long", t_stop)[0][0]
    lf = lock_figures(p, "long run")
    t = p["time"]
    ref, err = lf["err_all"]
    t_from = ref[-N_LAST - 1]
    v_set = waves.mean_over(t, p["v(vctrl)"], t_from, t[-1])
    print("# long run (the whole top on transistors), last 64 reference cycles")
    print(f"start_dv_mv = {1e3 * (v_start - v_set):.2f}")
    print(f"start_dphase_ns = {1e9 * (err[0] - lf['err']):.3f}")
    print(f"vctrl_v = {v_set:.5f}")
    print(f"static_error_ps = {1e12 * lf['err']:.2f}")
    print(f"perr_flags = {perr_flags(p, ref, t_from)}")
    print(f"phase_drift_ps_per_cycle = {1e12 * abs(lf['drift']):.4f}")
    print(f"freq_err_ppm = {lf['ppm']:.3f}")
    p_a = waves.supply_power(t, p["v(vdda)"], p["i(vdda)"], t_from, t[-1])
    p_d = waves.supply_power(t, p["v(vddd)"], p["i(vddd)"], t_from, t[-1])
    print(f"power_mw = {(p_a + p_d) * 1e3:.3f}")
    spur = spur_dbc(t, p["v(xpll.ph0)"] - p["v(xpll.ph15)"], t_from, t[-1])
    print(f"{spur_name(cells)} = {spur:.2f}")
    for line in spice.cost_lines():
        print(line)
    return 0


# ---- plots ------------------------------------------------------------------------------------

def plot_lock(out, folder, vdd_logic=1.2):
    """The settling run's lock transient from its raw file in folder: V_CTRL, and each feedback
    edge's time less its reference edge's."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    p = spice.read_raw(Path(folder) / "settle.raw")[0]
    t = p["time"]
    ref = waves.crossings(t, p[SETTLE_NODES[0]], vdd_logic / 2, "rise")
    fb = waves.crossings(t, p[SETTLE_NODES[1]], vdd_logic / 2, "rise")
    k = np.clip(np.searchsorted(fb, ref), 1, fb.size - 1)
    near = np.where(np.abs(fb[k] - ref) < np.abs(fb[k - 1] - ref), fb[k], fb[k - 1])
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6.4, 4.8), dpi=100, sharex=True)
    a1.plot(t * 1e6, p["v(vctrl)"], lw=0.6)
    a1.set_ylabel("V_CTRL (V)")
    a1.set_title(f"settling run, {Path(folder).resolve().name}: behavioural oscillator and divider")
    a2.plot(ref * 1e6, (near - ref) * 1e12, ".", ms=2)
    a2.set_ylabel("feedback - reference (ps)")
    a2.set_yscale("symlog", linthresh=10)
    a2.set_xlabel("time (us)")
    fig.tight_layout()
    fig.savefig(out)


def plot_step(out, folder):
    """The transistor run's feedback edges after the 100 ps reference step against the model's."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    d = np.loadtxt(Path(folder) / "step_response.csv", delimiter=",", skiprows=1)
    fig, ax = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    ax.plot(d[:, 0], d[:, 1], "o", ms=3, label="whole top on transistors")
    ax.plot(d[:, 0], d[:, 2], "-", lw=1, label="model (model.loop.Loop, this run's parameters)")
    ax.axhline(100, color="grey", lw=0.5)
    ax.set_xlabel("reference cycle after the step")
    ax.set_ylabel("feedback edge displacement (ps)")
    ax.set_title(f"100 ps reference phase step, {Path(folder).resolve().name}")
    ax.legend()
    fig.tight_layout()
    fig.savefig(out)


if __name__ == "__main__":
    if len(sys.argv) == 4 and sys.argv[1] in ("--plot-lock", "--plot-step"):
        (plot_lock if sys.argv[1] == "--plot-lock" else plot_step)(sys.argv[2], sys.argv[3])
        sys.exit(0)
    try:
        sys.exit(main())
    except (LoopError, spice.SpiceError, waves.WaveError, pump.BenchError, osc.OscError) as err:
        print(f"loop bench failed: {err}", file=sys.stderr)
        sys.exit(1)
    finally:
        # a step run still going when the bench ends on an error
        spice.stop_all()
