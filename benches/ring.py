"""Bench `ring`: the array alone, started into mode -2 as the PLL starts it (row array_order).

Run by signoff on signoff/array.toml; its loads, boundary bias, start and reading are in the Tamsel
VCO design notes, Order bench. Exits non-zero when a simulation fails or the edges cannot be read.
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import osc  # noqa: E402
import preset  # noqa: E402
import spice  # noqa: E402
import waves  # noqa: E402
import window  # noqa: E402

BAND = preset.BAND          # the middle band, the search's start
N_PH = 30
N_CYC = 8                   # whole cycles read
TOL_LSB = 0.5               # largest distance of an edge from its slot
T_SETTLE = 6e-9             # s after ring 4's release: period within 1 % from 5.2 ns on (Tamsel
                            # VCO design notes, Ring release), adjacent rings at 24.0 +- 0.3 deg
                            # from 4 ns on (Tamsel preset design notes, Why these timings)
T_PER_MAX = 0.5e-9          # s, above band 8's period at V_MID, every corner (ss: 448 ps)
STEP = preset.STEP          # s, KLU, trap, behavioural sources (preset's; 8 ps on a stop)
STEP_SAFE = preset.STEP_SAFE
BIAS_SETTLED = 1e-3         # V, largest change of a bias line over the control run's last reads
I_DIV = 20e-6               # A, divin's reference (the bias cell's ib_div0)
C_DIV_OUT = "w=2.5u l=2.5u"  # 10 fF cap_cmim on each divin output: the first div2's input
R_LINE = "w=1u l=5.5u"      # 1.5 kOhm rppd (divin's notes: 1.10 kOhm at w=1u l=4u measured)
TOP = spice.ROOT / "cells" / "tamsel_pll.spice"
LOADS = ("phbuf", "sampler", "divin", "divin_dummy", "sampler_dummy")
BIAS_CELLS = ("bias", "replica", "banddac", "lvlup")


class BenchError(RuntimeError):
    """A measurement that cannot give its figure."""


# ----------------------------------------------------------------------------- reading
def rising_edges(t, plot, t_from, t_to):
    """Rising zero crossings of each output pair phK - ph(K+15) in [t_from, t_to]: 30 arrays;
    an output that never crosses gives an empty one."""
    out = []
    for k in range(N_PH):
        a, b = plot[f"v(ph{k})"], plot[f"v(ph{(k + 15) % N_PH})"]
        if len(a) != len(t) or len(b) != len(t):
            raise BenchError(f"ph{k}: {len(a)} and {len(b)} samples against {len(t)} time "
                             "points: the waveform is cut short")
        d = a - b
        try:
            out.append(waves.crossings(t, d, 0.0, "rise", t_from=t_from, t_to=t_to))
        except waves.WaveError as why:
            if "never crosses" not in str(why):
                raise
            out.append(np.zeros(0))
    return out


def order_errors(edges, n_cyc=N_CYC, tol=TOL_LSB):
    """Outputs out of mode -2's order, from each output's rising-edge times (s), ph0 first.

    Returns (count, {"bad": [K...], "f": Hz, "slot_err_max": LSB, "ref": K, "spread": longest
    less shortest period of the reference, share of the period}). Raises BenchError on a
    garbled input (not 30 outputs, a time not finite or not increasing) and when fewer than
    half the outputs have n_cyc + 3 edges."""
    if len(edges) != N_PH:
        raise BenchError(f"{len(edges)} outputs given, {N_PH} expected")
    e = []
    for k, a in enumerate(edges):
        a = np.asarray(a, dtype=float)
        if a.ndim != 1 or not np.all(np.isfinite(a)) or np.any(np.diff(a) <= 0):
            raise BenchError(f"ph{k}: edge times not finite and increasing")
        e.append(a)
    need = n_cyc + 3
    full = [k for k in range(N_PH) if e[k].size >= need]
    if len(full) < N_PH / 2:
        raise BenchError(f"{len(full)} outputs have {need} rising edges in the read window; "
                         f"{N_PH // 2} at least are needed (the array is not oscillating)")
    ref = full[0]
    # cycles 0 .. n_cyc - 1 start at the reference's second edge
    t0 = e[ref][1]
    per = (e[ref][n_cyc + 1] - e[ref][1]) / n_cyc
    x = [(a - t0) / per - (k - ref) / N_PH for k, a in enumerate(e)]
    inside = np.concatenate([xk[(xk >= -0.5) & (xk < n_cyc - 0.5)] for xk in x])
    off = float(np.angle(np.mean(np.exp(2j * np.pi * inside))) / (2 * np.pi))
    bad, worst = [], 0.0
    for k, xk in enumerate(x):
        c = np.round(xk - off)
        r = (xk - off - c) * N_PH
        keep = (c >= 0) & (c < n_cyc)
        counts = np.bincount(c[keep].astype(int), minlength=n_cyc)
        err = float(np.max(np.abs(r[keep]))) if keep.any() else np.inf
        if np.any(counts != 1) or err > tol:
            bad.append(k)
        else:
            worst = max(worst, err)
    cyc = np.diff(e[ref][1:n_cyc + 2])
    return len(bad), {"bad": bad, "f": 1.0 / per, "slot_err_max": worst, "ref": ref,
                      "spread": float((cyc.max() - cyc.min()) / per)}


# ----------------------------------------------------------------------------- runs
def cell_text(names):
    """The project's own subcircuits of the named cells (the bench's boundary, never the
    array), read from cells/."""
    out = []
    for n in names:
        p = spice.ROOT / "cells" / f"{n}.spice"
        if not p.is_file():
            raise BenchError(f"{p} is missing")
        out.append(p.read_text())
    return "\n".join(out) + "\n"


def top_lines(cell):
    """Every instance of the named cell in the top netlist, on its nets (vss as 0)."""
    body = spice.subckts(TOP.read_text()).get("tamsel_pll")
    if body is None:
        raise BenchError(f"{TOP} has no .subckt tamsel_pll")
    lines = [ln.split() for ln in body[1] if ln.split()[-1].lower() == cell]
    if not lines:
        raise BenchError(f"{TOP} places no {cell}")
    return [" ".join(["0" if n.lower() == "vss" else n.lower() for n in f]) for f in lines]


def kick_nodes(cells):
    """Each ring's position-0 load node as the array's netlist names it, for the kicks: a
    drawn array must label them (an unknown node would take the kick off the ring)."""
    body = spice.subckts(cells)["array"][1]
    nets = {tok.lower() for ln in body for tok in ln.split()[1:]}
    nodes = [osc.NODES["load"][(i, 0)][0] for i in osc.RINGS]
    lost = [n for n in nodes if n.split(".", 1)[1] not in nets]
    if lost:
        raise BenchError(f"the array's netlist has no net {', '.join(lost)} for the kicks")
    return nodes


def boundary_bias(v_mid):
    """vbp and the tail line for band BAND at v_mid: the oscillator group's control-point run
    (bias cell, banddac and replica, rings on), read over the end of its hold."""
    lines = ["v(vbp)"] + [f"v(vbn{i})" for i in osc.RINGS]
    plot = []
    osc.control_points(cell_text(BIAS_CELLS), [BAND], [v_mid], folder=spice.workdir(),
                       tag="ring_bias", saves=lines, plot=plot)
    p, t1 = plot[0], osc.T_HOLD
    vals = {}
    for n in lines:
        now = waves.mean_over(p["time"], p[n], t1 - osc.T_AVG, t1)
        before = waves.mean_over(p["time"], p[n], t1 - 2 * osc.T_AVG, t1 - osc.T_AVG)
        if abs(now - before) > BIAS_SETTLED:
            raise BenchError(f"boundary bias: {n} {now:.4f} V, {before:.4f} V "
                             f"{osc.T_AVG * 1e9:.0f} ns earlier: not settled")
        vals[n] = now
    vbn = [vals[f"v(vbn{i})"] for i in osc.RINGS]
    if max(vbn) - min(vbn) > BIAS_SETTLED:
        raise BenchError(f"boundary bias: the tail lines differ ({min(vbn):.4f} to "
                         f"{max(vbn):.4f} V)")
    return vals["v(vbp)"], float(np.mean(vbn))


def releases(folder):
    """Ring 0 .. 4's first releases (s from ring 0's), from the logic's own preset."""
    vvp = preset.rtl_build(folder)
    tries = preset.tries_of(preset.rtl_run(vvp, 0))
    if len(tries) != 1:
        raise BenchError(f"the logic ran {len(tries)} presets with mode -2 read throughout")
    rel = tries[0]["release"]
    return [(tp - rel[0]) * 1e-12 for tp in rel]


def array_deck(cells, vbp, vbn, t_rel, t_stop, step, klu=True):
    """The array with its loads and boundary sources (module doc)."""
    kicks = kick_nodes(cells)
    s = [f"* ring bench: the array alone, band {BAND} at V_MID", spice.header(), cells,
         cell_text(LOADS), f".include {spice.STDCELL_SPICE}",
         "vdda vdda 0 {vdd}", "vddd vddd 0 {vdd_logic}",
         # boundary: vbp and the five tail lines
         f"vbps vbp_s 0 {vbp:.6f}", f"xrbp vbp_s vbp 0 rppd {R_LINE}",
         "xcbp vbp vdda cap_cmim w=28u l=28u"]
    for i, t in enumerate(t_rel):
        if t is None:
            s.append(f"vvbn{i} vbn_s{i} 0 {vbn:.6f}")
        else:
            s.append(f"bvbn{i} vbn_s{i} 0 v={vbn:.6f} * {preset.ramp(t)}")
            s.append(preset.kick(i, t, str(i)))
            if kicks[i] not in s[-1]:
                raise BenchError(f"ring {i}'s kick is not on {kicks[i]}")
        s.append(f"xrbn{i} vbn_s{i} vbn{i} 0 rppd {R_LINE}")
    s.append("xarr " + " ".join(osc.PH) + " vbp " + " ".join(f"vbn{i}" for i in osc.RINGS)
             + " vdda 0 array")
    # loads as the top netlist places them
    pbs = top_lines("phbuf")
    if len(pbs) != N_PH:
        raise BenchError(f"{TOP} places {len(pbs)} phase buffers, {N_PH} expected")
    s += pbs + [f"cpk{k} {ln.split()[3]} 0 {osc.C_PICKER:g}" for k, ln in enumerate(pbs)]
    s += top_lines("sampler")
    for din in top_lines("divin"):
        f = din.split()
        s.append(din)
        s.append(f"iib{f[0]} vdda {f[5]} {I_DIV:g}")
        s += [f"xcd{n} {n} 0 cap_cmim {C_DIV_OUT}" for n in f[3:5]]
    # dummies: divin's reference line (its diode, above) and vddd, as in the top netlist
    s += top_lines("divin_dummy") + top_lines("sampler_dummy")
    # gmin: KLU's op on the extracted array at tt 125 C; gmin stepping at once (its plain
    # Newton try fails at 125 C, and the default solver then reran the whole run)
    s.append(".options method=trap rshunt=1e12" + (f" klu gmin=1e-11 {osc.OP_GMIN}" if klu else ""))
    s.append(f".tran {step:.4g} {t_stop:.6g} 0 {step:.4g}")
    s.append(".save " + " ".join(f"v({p})" for p in osc.PH))
    s.append(".end")
    return "\n".join(s) + "\n"


def array_run(cells, vbp, vbn, t_rel, t_stop):
    """The array's transient at STEP with KLU; again with the default solver when its
    operating point fails (the extracted array's did with KLU at tt 125 C, scratch), and at
    STEP_SAFE when it stops with 'timestep too small'. Returns (plot, comment lines)."""
    step, klu, notes = STEP, True, []
    for k in range(3):
        try:
            plots, _ = spice.run(array_deck(cells, vbp, vbn, t_rel, t_stop, step, klu),
                                 f"ring_array{k or ''}")
            return plots[0], notes
        except spice.SpiceError as why:
            said = str(why).lower()
            if klu and "op failed" in said:
                klu = False
                notes.append("# the operating point failed with KLU: run again without")
            elif step != STEP_SAFE and "timestep too small" in said:
                step = STEP_SAFE
                notes.append(f"# 'timestep too small' at {STEP * 1e12:.0f} ps: run again at "
                             f"{STEP_SAFE * 1e12:.0f} ps")
            else:
                raise
    raise BenchError("the array's transient failed three times: " + " ".join(notes))


# ----------------------------------------------------------------------------- main
def main():
    cells = spice.netlist()
    if spice.missing_cells(cells, ("array",)):
        raise BenchError("the netlist lacks the array")
    folder = spice.workdir()
    w = window.measure(folder / "window", spice.header(), cell_text(window.CELLS))
    v_mid = w["v_mid"]
    vbp, vbn = boundary_bias(v_mid)
    rel = releases(folder)
    t_rel = [None] + [preset.T_LEAD + t - rel[1] for t in rel[1:]]
    t_from = t_rel[4] + T_SETTLE
    t_stop = t_from + (N_CYC + 3) * T_PER_MAX
    pl, notes = array_run(cells, vbp, vbn, t_rel, t_stop)
    count, info = order_errors(rising_edges(pl["time"], pl, t_from, t_stop))
    for line in notes:
        print(line)
    print(f"# ring 0 on from the start; rings 1 to 4 released at "
          f"{', '.join(f'{t * 1e9:.1f}' for t in t_rel[1:])} ns; read from "
          f"{t_from * 1e9:.1f} ns, {N_CYC} cycles of ph{info['ref']}")
    if info["bad"]:
        print("# out of order: " + " ".join(f"ph{k}" for k in info["bad"]))
    print(f"v_mid_v = {v_mid:.4f}")
    print(f"vbp_v = {vbp:.4f}")
    print(f"vbn_v = {vbn:.4f}")
    print(f"f_ghz = {info['f'] / 1e9:.4f}")
    print(f"slot_err_max_lsb = {info['slot_err_max']:.4f}")
    print(f"period_spread_pct = {100 * info['spread']:.3f}")
    print(f"phase_order_errors = {count}")
    for line in spice.cost_lines():
        print(line)


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, waves.WaveError, BenchError, osc.OscError, preset.BenchError,
            OSError) as err:
        print(f"ring: {err}", file=sys.stderr)
        sys.exit(1)
