"""Bench `array`: the oscillator group (array, replica, banddac, bias) at one corner.

Run by signoff (`make bench BLOCK=array CORNER=ss`), which writes the corner's header and the
cells' netlist. The decks are benches/osc.py's: the bias cell feeds the replica and banddac
(design review R15), and each of the 30 outputs drives its own phase buffer into 30 fF. The
V_CTRL window is the window comparator's own (benches/window.py, measured in this run; no
default), V_MID its middle.

The array's frequency depends on the band and V_CTRL only through iband, the band + V_CTRL
current that the banddac sinks from the replica: both the tail lines and vbp are set from it.
So the bench takes iband at every band and level from one cheap transient of bias, banddac and
replica (osc.control_points), runs the whole group, kick-started, at a few (band, level) points
spread over iband's range, and reads every band's frequencies off a cubic spline of log f
against log iband through those runs. One of them, at the lock band's V_LO or V_HI, is left out
once to check the spline (interp_err_max_pct), then every run is used. Every transient checks
that the 30 phases rise in mode -2's order with even steps, or the bench stops.

Then, at the lock band and V_MID: the control path's noise referred to V_CTRL (osc.ctrl_noise;
design review R11, R19) and the settling of the frequency after a band step of four codes
(osc.band_settle; design review R16).

The whole group's operating point comes from gmin stepping at once, in steps of 3 (osc.deck's
op_gmin): the plain Newton attempt fails on it at every corner and end, and steps of 10 took
twice as long to the same point (within 6 uV, CI decks of 2026-12-23 at every corner). The
whole group's transients take KLU, a run whose operating point fails with it made again with
the default solver (a comment line says which); the .noise deck and the runs without the array
keep the default solver (Tamsel VCO design notes, The bench and its time).

Figures (Tamsel specification, part 2, Definitions, Band figures; design review R1, R5, R7, R11,
R16, R19; second review of the plan, cases 1 and 2):
  window_source, v_lo_v, v_hi_v       the window used
  fmin_ghz, fmax_ghz, tuning_min_pct, step_max_pct, overlap_min_pct, bandK_f_{lo,mid,hi}_ghz
  kvco_ratio                          largest over smallest Kvco of one band across V_LO, V_MID,
                                      V_HI (parabola through the three), worst band
  lock_band, kvco_lock_ghz_per_v      the band whose f_c is nearest 2.5 GHz, its Kvco at V_MID
  interp_err_max_pct                  the spline, without the check run, against it
  slew_margin, sink_vds_margin_v, tail_vds_margin_v, hbt_vbc_max_v, hbt_vce_max_v
                                      worst over the transients (which span band 0 at V_LO to
                                      band 15 at V_HI)
  lv_vmax_v                           largest voltage across two terminals of any lv MOS of
                                      replica, banddac and phase buffers, band bits static: the
                                      control run's first point (rings off) and the transients
  lv_vmax_switching_v                 the same over the whole control run, its 47 code and level
                                      changes included (no row: the decoder's stack nodes)
  array_power_mw, replica_power_mw, banddac_power_mw   from vdda at the lock band, V_MID (the
                                      current that banddac sinks from the replica's master load
                                      counts as the replica's)
  ctrl_noise_{1,3,10,30}mhz_nv        the control path's density at V_CTRL (nV/rtHz)
  ctrl_fnoise_max_hz                  Kvco at the lock point times the largest density from 1
                                      to 40 MHz (Hz/rtHz)
  ctrl_lag_6mhz_deg, ctrl_gain_6mhz_rel  V_CTRL to frequency at the loop's bandwidth: phase lag
                                      (degrees) and gain against the sweep's lowest point
  band_settle_ns                      the slower of the step up and down
and the cost lines (design review R10). `python benches/array.py --plot OUT LOG...` draws the
tuning curves from such runs' printed figures, and `--drift COLD_LOG HOT_LOG` prints each band's
end-to-end drift between one corner's two temperature ends (design review R4).
"""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import osc  # noqa: E402
import spice  # noqa: E402
import waves  # noqa: E402

N_BANDS = 16
F_TARGET = 2.5e9
N_ANCHORS = 3              # transients spread over iband's range, the ends included
NOISE_FREQS = (1e6, 3e6, 10e6, 30e6)
FNOISE_BAND = (1e6, 40e6)  # Hz, where the frequency-noise figure takes its largest density
SETTLE_STEP = 4            # codes, the band step of the settling run (design review R16)


class BenchError(RuntimeError):
    """A measurement that cannot give its figure."""


# ----------------------------------------------------------------------------- netlist
def lv_devices(text, tops):
    """Every sg13_lv_* instance under the top instances, as (name, [d, g, s, b] nets).

    tops: (instance name, cell, [nets]) as the deck places them. Nets inside a cell are named
    as ngspice names them (x1.x2.net); ports map to the parent's nets.
    """
    cells = spice.subckts(text)
    found = []

    def walk(path, cell, nets):
        ports, body = cells[cell]
        if len(nets) != len(ports):
            raise BenchError(f"{path}: {cell} has {len(ports)} ports, placed with {len(nets)}")
        m = {p.lower(): n for p, n in zip(ports, nets)}

        def net(n):
            n = n.lower()
            if n in m:
                return m[n]
            if n in ("0", "gnd"):
                return "0"
            return f"{path}.{n}"
        for line in body:
            f = [t for t in line.split() if "=" not in t]
            if not f[0].lower().startswith("x"):
                continue
            sub = f[-1].lower()
            args = [net(t) for t in f[1:-1]]
            name = f"{path}.{f[0].lower()}"
            if sub.startswith("sg13_lv_"):
                found.append((name, args[:4]))
            elif sub in cells:
                walk(name, sub, args)

    for inst, cell, nets in tops:
        walk(inst.lower(), cell.lower(), [n.lower() for n in nets])
    return found


# ----------------------------------------------------------------------------- array names
PH = osc.PH
RINGS = osc.RINGS
HBTS = ("xq1", "xq2", "xq3", "xq4", "xqf1", "xqf2")


class Names:
    """What the probes name inside the array, schematic or extracted.

    The schematic places fifteen abuf instances (xb00..xb42): inner nets and devices are
    xarr.xb00.e, xarr.xb00.xmf1. The extracted array is flat: inner nets xb00_e, HBTs
    Xb00_xq1, MOS renumbered X0.. with drain and source in either order. So the probes are node
    voltages where they can be (Vds from its two nets, either order), the HBTs by name, and each
    sink's and tail's MOS (its ids and vdsat, which PSP gives for the device as it conducts,
    either order) found by its nets: gate on the ring's vbn line, channel between the two nets.
    """

    def __init__(self, cells):
        body = spice.subckts(cells)["array"][1]
        inst = [ln.split() for ln in body if ln[:1].lower() == "x"]
        self.flat = spice.array_extracted(cells)
        self.sep = "_" if self.flat else "."
        if not self.flat:
            return
        self.hbt = {}                       # (ij, role) -> [c, b, e]
        self.mos = {}                       # (gate, frozenset(channel nets)) -> instance
        for f in inst:
            f = [t.lower() for t in f if "=" not in t]
            m = re.fullmatch(r"xb(\d\d)_(xq\w+)", f[0])
            if m and f[-1] == "npn13g2":
                self.hbt[(m.group(1), m.group(2))] = f[1:4]
            elif f[-1] == "sg13_hv_nmos":
                self.mos.setdefault((f[2], frozenset((f[1], f[3]))), []).append(f[0])
        miss = [f"xb{i}{j}_{r}" for i in RINGS for j in range(3) for r in HBTS
                if (f"{i}{j}", r) not in self.hbt]
        if miss:
            raise BenchError(f"extracted array: no HBT {', '.join(miss[:4])}")

    def node(self, i, j, net):
        """Inner net of buffer (i, j) as a vector name: e, et, f1, f2."""
        return f"xarr.xb{i}{j}{self.sep}{net}"

    def hbt_ic(self, i, j, role):
        return f"@q.xarr.xb{i}{j}{self.sep}{role}.qnpn13g2[ic]"

    def mos_devs(self, i, j, role):
        """Device names of a sink (xmf1, xmf2) or tail (xmt) of buffer (i, j): the extraction
        draws the tail's two fingers (ng=2) as two devices."""
        if not self.flat:
            return [f"xarr.xb{i}{j}.{role}"]
        b = f"xb{i}{j}"
        if role == "xmt":
            ch = (f"{b}_e", f"{b}_et")
        else:
            side = role[-1]
            ch = (self.hbt[(f"{i}{j}", f"xqf{side}")][2], f"{b}_f{side}")
        found = self.mos.get((f"vbn{i}", frozenset(ch)), [])
        if len(found) != (2 if role == "xmt" else 1):
            raise BenchError(f"extracted array: {len(found)} MOS with gate vbn{i} between "
                             f"{ch[0]} and {ch[1]} ({b}.{role})")
        return [f"xarr.{d}" for d in found]

    def ids(self, i, j, role):
        """Vectors whose sum is the device's drain current."""
        return [f"@n.{d}.nsg13_hv_nmos[ids]" for d in self.mos_devs(i, j, role)]

    def vdss(self, i, j, role):
        """Vectors whose largest is the device's vdsat."""
        return [f"@n.{d}.nsg13_hv_nmos[vdss]" for d in self.mos_devs(i, j, role)]

    def vds_nets(self, i, j, role, outs):
        """(drain, source) vectors of a sink or tail as the circuit biases it."""
        if role == "xmt":
            return f"v({self.node(i, j, 'e')})", f"v({self.node(i, j, 'et')})"
        side = int(role[-1])
        return f"v({outs[side - 1]})", f"v({self.node(i, j, f'f{side}')})"


# ----------------------------------------------------------------------------- runs


def save_list(lv, nm, conn):
    """Vectors each transient saves: phases, load and inner nodes of every buffer, followers,
    sinks, supplies, and every net of an lv device."""
    v = [f"v({p})" for p in PH] + ["v(vbp)", "v(xrep.r)", "i(vdda)", "i(vdda_rep)",
                                    "i(vdda_dac)"]
    for (i, j, *_ignored, outs) in conn:
        v += [f"v(xarr.l{i}{j}p)", f"v(xarr.l{i}{j}n)"]
        for role in ("xmt", "xmf1", "xmf2"):
            v += list(nm.vds_nets(i, j, role, outs))
        for f in ("xqf1", "xqf2"):
            v.append(nm.hbt_ic(i, j, f))
        for f in ("xmf1", "xmf2"):
            v += nm.ids(i, j, f)
    for j in range(3):
        for r in ("xmt", "xmf1", "xmf2"):
            v += nm.vdss(0, j, r)
    v += [f"v({n})" for n in lv_nets(lv)]
    return sorted(set(v))


def lv_nets(lv):
    return sorted({n for _, ns in lv for n in ns if n != "0"})


def lv_max(pl, lv, where, keep=None):
    """Largest voltage between two terminals of any lv device over a run, or over the samples
    where keep is true: (volts, device)."""
    t = pl["time"]
    keep = np.ones_like(t, dtype=bool) if keep is None else keep
    worst, dev = 0.0, ""
    for name, ns in lv:
        vs = [np.zeros_like(t) if n == "0" else pl[f"v({n})"] for n in ns]
        for x in range(4):
            for y in range(x + 1, 4):
                m = float(np.max(np.abs(vs[x] - vs[y])[keep]))
                if m > worst:
                    worst, dev = m, f"{name} ({where})"
    return worst, dev


def transient(cells, code, vctrl, f_guess, tag, lv, vdd):
    """One kick-started run of the whole group: its frequency and the bench's other measures."""
    where = f"band {code}, V_CTRL {vctrl:.3f} V"
    nm, conn = Names(cells), connections(cells)
    f, (w0, w1), pl = osc.measure(cells, code, vctrl, tag=tag, f_guess=f_guess,
                                  step=step_for(f_guess), saves=save_list(lv, nm, conn),
                                  op_gmin=True, klu=True)
    tt = pl["time"]
    res = {"f": f, "f_guess": f_guess, "where": where}
    w = (tt >= w0) & (tt <= w1)
    # followers: slew margin
    slew = np.inf
    for i in RINGS:
        for j in range(3):
            for fq, fm in (("xqf1", "xmf1"), ("xqf2", "xmf2")):
                isink = sum(pl[x] for x in nm.ids(i, j, fm))[w]
                ic = pl[nm.hbt_ic(i, j, fq)][w]
                need = np.max(isink - ic)
                if need <= 0:
                    raise BenchError(f"{where}: xb{i}{j} {fq}: follower current never below "
                                     "its sink's")
                slew = min(slew, float(np.mean(isink) / need))
    res["slew"] = slew
    # sinks and tails: least Vds less vdsat (vdsat of ring 0's devices, all alike); Vds is the
    # device's own, its source above vss by its rppd's drop
    vdss_sink = max(float(np.max(pl[x][w]))
                    for j in range(3) for m in ("xmf1", "xmf2") for x in nm.vdss(0, j, m))
    vdss_tail = max(float(np.max(pl[x][w])) for j in range(3) for x in nm.vdss(0, j, "xmt"))

    def vds(i, j, role, outs):
        d, s = nm.vds_nets(i, j, role, outs)
        return float(np.min(pl[d][w] - pl[s][w]))
    res["sink_margin"] = min(vds(i, j, m, c[-1]) for c in conn for (i, j) in [c[:2]]
                             for m in ("xmf1", "xmf2")) - vdss_sink
    res["tail_margin"] = min(vds(i, j, "xmt", c[-1]) for c in conn
                             for (i, j) in [c[:2]]) - vdss_tail
    # HBT junctions: pairs' V_BC (base = the input load node, collector = own load node), the
    # replica's, and V_CE of pairs and followers
    vbc = float(np.max(vdd - pl["v(xrep.r)"][w]))
    vce = 0.0
    for (i, j, inp, inn, cp, cn, _outs) in conn:
        lp, ln, e = (pl[f"v(xarr.l{i}{j}p)"][w], pl[f"v(xarr.l{i}{j}n)"][w],
                     pl[f"v({nm.node(i, j, 'e')})"][w])
        for base, coll in ((inp, ln), (inn, lp), (cp, ln), (cn, lp)):
            vbc = max(vbc, float(np.max(pl[f"v(xarr.{base})"][w] - coll)))
        vce = max(vce, float(np.max(lp - e)), float(np.max(ln - e)))
    for p in PH:
        vce = max(vce, float(np.max(vdd - pl[f"v({p})"][w])))
    res["vbc"], res["vce"] = vbc, vce
    res["lv"] = lv_max(pl, lv, where)
    one = np.full_like(tt, vdd)
    res["p_array"] = waves.supply_power(tt, one, pl["i(vdda)"], w0, w1)
    res["p_rep"] = waves.supply_power(tt, one, pl["i(vdda_rep)"], w0, w1)
    res["p_dac"] = waves.supply_power(tt, one, pl["i(vdda_dac)"], w0, w1)
    return res


def step_for(f_guess):
    """Time step of a transient: 50 a period (ngspice notes: trap, 50 steps a cycle for
    frequency)."""
    return 1.0 / (50 * f_guess)


def spline(points):
    """f(iband) through (iband, f) points: a cubic spline of log f against log iband."""
    from scipy.interpolate import CubicSpline
    pts = sorted(points)
    x = np.log([p[0] for p in pts])
    if np.any(np.diff(x) <= 0):
        raise BenchError("two runs at the same iband: the spline needs distinct points")
    cs = CubicSpline(x, np.log([p[1] for p in pts]), bc_type="natural")

    def f(ib):
        lx = np.log(ib)
        if np.any(lx < x[0] - 1e-9) or np.any(lx > x[-1] + 1e-9):
            raise BenchError("iband outside the runs' range: the spline would extrapolate")
        return np.exp(cs(lx))
    return f


def connections(cells):
    """(ring, position, ring-in p/n, coupling-in p/n, (outp, outn)) net names, from the array
    cell: its abuf instances, or on the extracted array the bases of each buffer's HBTs (xq1:
    inp, xq2: inn, xq3: cp, xq4: cn, collectors on the buffer's own load nodes) and the
    followers' emitters."""
    rows = []
    nm = Names(cells)
    if nm.flat:
        for i in RINGS:
            for j in range(3):
                q = {r: nm.hbt[(f"{i}{j}", r)] for r in HBTS}
                lp, ln = f"l{i}{j}p", f"l{i}{j}n"
                want = {"xq1": ln, "xq2": lp, "xq3": ln, "xq4": lp, "xqf1": "vdda",
                        "xqf2": "vdda"}
                bad = [r for r in HBTS if q[r][0] != want[r]]
                if bad or q["xqf1"][1] != lp or q["xqf2"][1] != ln:
                    raise BenchError(f"extracted array: xb{i}{j}'s HBTs {bad} not on its loads")
                rows.append((i, j, q["xq1"][1], q["xq2"][1], q["xq3"][1], q["xq4"][1],
                             (q["xqf1"][2], q["xqf2"][2])))
    else:
        for line in spice.subckts(cells)["array"][1]:
            m = re.match(r"xb(\d)(\d)\s+" + r"(\S+)\s+" * 8, line, re.I)
            if m:
                g = [x.lower() for x in m.groups()]
                rows.append((int(g[0]), int(g[1]), g[2], g[3], g[4], g[5], (g[8], g[9])))
    if len(rows) != 15:
        raise BenchError(f"array cell: {len(rows)} buffers found, 15 expected")
    return rows


# ----------------------------------------------------------------------------- main
def window_levels():
    """V_LO and V_HI from the window comparator's own transistors in this run (benches/window.py,
    which raises when a cell is missing or a flag misbehaves: never a default window)."""
    import window
    w = window.measure()
    return w["v_lo"], w["v_hi"], 1


def tops():
    """The deck's instances whose lv devices the bench watches, with their nets."""
    t = [("xrep", "replica", ["vctrl", "iband", "ivc"] + [f"en{i}" for i in RINGS]
          + ["ibr", "vbp"] + [f"vbn{i}" for i in RINGS] + ["vdd_rep", "vddd", "0"]),
         ("xdac", "banddac", [f"band{k}" for k in range(4)]
          + ["ibd", "ivc", "iband_dac", "vdd_dac", "vddd", "0"])]
    for k in range(30):
        t.append((f"xpb{k}", "phbuf", [PH[k], PH[(k + 15) % 30], f"clk{k}", "vdda", "vddd",
                                       "0"]))
    return t


def pick_anchors(ib, n):
    """n (band, level) points spread evenly over log iband, the least and the greatest
    included."""
    flat = sorted((float(np.log(ib[b, k])), b, k) for b in range(N_BANDS) for k in range(3))
    lo, hi = flat[0][0], flat[-1][0]
    picked = []
    for target in np.linspace(lo, hi, n):
        best = min(flat, key=lambda e: abs(e[0] - target))
        if (best[1], best[2]) not in picked:
            picked.append((best[1], best[2]))
    return picked


def main():
    cells = spice.netlist()
    corner = spice.corner()
    vdd = corner["vdd"]
    missing = spice.missing_cells(cells, ("array", "replica", "banddac", "phbuf", "bias",
                                          "lvlup"))
    if missing:
        raise BenchError(f"the netlist lacks cells {', '.join(missing)}")
    v_lo, v_hi, source = window_levels()
    v_mid = 0.5 * (v_lo + v_hi)
    levels = [v_lo, v_mid, v_hi]
    lv = lv_devices(cells, tops())
    if not lv:
        raise BenchError("no lv MOS found in the simulated cells: the netlist parse failed")

    # iband at every band and level; rings off over the first point (lv stress)
    ctrl_plot = []
    lv_ctrl = [(n, ns) for n, ns in lv if not n.startswith("xpb")]
    pts = osc.control_points(cells, range(N_BANDS), levels, rings_off_for=1,
                             saves=[f"v({n})" for n in lv_nets(lv_ctrl)], plot=ctrl_plot)
    ib = np.array([[pts[(b, v)] for v in levels] for b in range(N_BANDS)])
    # lv stress with the rings off (the control run's first point, before any code change) and
    # on (the transients), band bits static as the logic holds them; the code changes of the
    # control run are printed apart: the decoder's NMOS stacks' inner nodes are pushed below
    # vss by the falling inputs and recover over ~0.3 us
    t_ctrl = ctrl_plot[0]["time"]
    lv_worst = [lv_max(ctrl_plot[0], lv_ctrl, "control run, rings off", t_ctrl < osc.T_HOLD)]
    lv_switching = lv_max(ctrl_plot[0], lv_ctrl, "control run, code changes")

    # transients over iband's range, lowest first; each guesses its frequency from the last
    runs = {}

    def run(b, k, tag):
        done = sorted((ib[bb, kk], r["f"]) for (bb, kk), r in runs.items())
        if not done:
            guess = osc.F_LOWEST / 0.8
        else:
            i0, f0 = min(done, key=lambda e: abs(np.log(e[0] / ib[b, k])))
            guess = f0 * (ib[b, k] / i0) ** 0.6
        runs[(b, k)] = transient(cells, b, levels[k], guess, tag, lv, vdd)
        return runs[(b, k)]

    for (b, k) in pick_anchors(ib, N_ANCHORS):
        run(b, k, f"anchor_b{b:02d}_{'lmh'[k]}")
    first = spline([(ib[key], r["f"]) for key, r in runs.items()])
    f_c = 0.5 * (first(ib[:, 0]) + first(ib[:, 2]))
    lock = int(np.argmin(np.abs(f_c - F_TARGET)))
    if (lock, 1) not in runs:
        run(lock, 1, f"lock_b{lock:02d}_m")
    trial = spline([(ib[key], r["f"]) for key, r in runs.items()])
    # the check: the lock band's window end that lies farther from every run so far
    def gap(k):
        return min(abs(np.log(ib[lock, k] / ib[key])) for key in runs)
    k_check = max((0, 2), key=gap)
    if gap(k_check) < 0.02:
        raise BenchError("every point of the lock band lies on a run: nothing checks the spline")
    r = run(lock, k_check, f"check_b{lock:02d}_{'lmh'[k_check]}")
    check = 100.0 * abs(float(trial(ib[lock, k_check])) / r["f"] - 1.0)
    fit = spline([(ib[key], r["f"]) for key, r in runs.items()])

    f = fit(ib)                                       # [band, level]
    f_lo, f_mid, f_hi = f[:, 0], f[:, 1], f[:, 2]
    f_c = 0.5 * (f_lo + f_hi)
    tuning = (f_hi - f_lo) / f_c
    step = (f_c[1:] - f_c[:-1]) / f_c[:-1]
    overlap = (f_hi[:-1] - f_lo[1:]) / f_c[:-1]
    h = 0.5 * (v_hi - v_lo)
    k_lo = (-3 * f_lo + 4 * f_mid - f_hi) / (2 * h)
    k_mid = (f_hi - f_lo) / (2 * h)
    k_hi = (f_lo - 4 * f_mid + 3 * f_hi) / (2 * h)
    kv = np.vstack([k_lo, k_mid, k_hi])
    if np.any(kv <= 0):
        raise BenchError("Kvco is not positive across the window in every band")
    kratio = np.max(kv, axis=0) / np.min(kv, axis=0)
    lock = int(np.argmin(np.abs(f_c - F_TARGET)))
    if (lock, 1) not in runs:
        run(lock, 1, f"lock_b{lock:02d}_m")
    at_lock = runs[(lock, 1)]

    print("# ib of replica and banddac from the bias cell (design review R15); outputs into "
          "cells/phbuf.spice with 30 fF each")
    print(f"window_source = {source}")
    print(f"v_lo_v = {v_lo:.4f}")
    print(f"v_hi_v = {v_hi:.4f}")
    for k in range(N_BANDS):
        print(f"# band {k}: iband {1e6 * ib[k, 0]:.3f}, {1e6 * ib[k, 1]:.3f}, "
              f"{1e6 * ib[k, 2]:.3f} uA at V_LO, V_MID, V_HI")
        print(f"band{k}_f_lo_ghz = {f_lo[k] / 1e9:.4f}")
        print(f"band{k}_f_mid_ghz = {f_mid[k] / 1e9:.4f}")
        print(f"band{k}_f_hi_ghz = {f_hi[k] / 1e9:.4f}")
    for (b, k), r in sorted(runs.items()):
        print(f"# transient: band {b} at V_{'LO MID HI'.split()[k]}, iband "
              f"{1e6 * ib[b, k]:.3f} uA: {r['f'] / 1e9:.4f} GHz")
    print(f"transients = {len(runs)}")
    print(f"# spline check at band {lock}, V_{'LO MID HI'.split()[k_check]}")
    print(f"interp_err_max_pct = {check:.4f}")
    print(f"fmin_ghz = {f_lo.min() / 1e9:.4f}")
    print(f"fmax_ghz = {f_hi.max() / 1e9:.4f}")
    print(f"tuning_min_pct = {100 * tuning.min():.3f}")
    print(f"step_max_pct = {100 * step.max():.3f}")
    print(f"step_min_pct = {100 * step.min():.3f}")
    print(f"overlap_min_pct = {100 * overlap.min():.3f}")
    print(f"# kvco_ratio's band: {int(np.argmax(kratio))}")
    print(f"kvco_ratio = {kratio.max():.4f}")
    print(f"kvco_min_ghz_per_v = {kv.min() / 1e9:.4f}")
    print(f"kvco_max_ghz_per_v = {kv.max() / 1e9:.4f}")
    print(f"lock_band = {lock}")
    print(f"kvco_lock_ghz_per_v = {k_mid[lock] / 1e9:.4f}")
    all_runs = list(runs.values())
    print(f"slew_margin = {min(r['slew'] for r in all_runs):.3f}")
    print(f"array_power_mw = {1e3 * at_lock['p_array']:.3f}")
    print(f"array_power_max_mw = {1e3 * max(r['p_array'] for r in all_runs):.3f}")
    print(f"replica_power_mw = {1e3 * at_lock['p_rep']:.3f}")
    print(f"banddac_power_mw = {1e3 * at_lock['p_dac']:.3f}")
    print(f"sink_vds_margin_v = {min(r['sink_margin'] for r in all_runs):.4f}")
    print(f"tail_vds_margin_v = {min(r['tail_margin'] for r in all_runs):.4f}")
    print(f"hbt_vbc_max_v = {max(r['vbc'] for r in all_runs):.4f}")
    print(f"hbt_vce_max_v = {max(r['vce'] for r in all_runs):.4f}")
    worst = max(lv_worst + [r["lv"] for r in all_runs])
    print(f"# worst lv device: {worst[1]}")
    print(f"lv_vmax_v = {worst[0]:.4f}")
    print(f"# worst lv device at a code change: {lv_switching[1]}")
    print(f"lv_vmax_switching_v = {lv_switching[0]:.4f}", flush=True)
    # control path at the lock point: noise (R11, R19) and band settling (R16)
    detail = {}
    dens = osc.ctrl_noise(cells, lock, v_mid, NOISE_FREQS, detail=detail,
                          f_guess=at_lock["f_guess"], f_base=at_lock["f"],
                          step=step_for(at_lock["f_guess"]), op_gmin=True, klu=True)
    fr, sweep = detail["sweep"]
    inband = (fr >= FNOISE_BAND[0] * 0.9999) & (fr <= FNOISE_BAND[1] * 1.0001)
    if inband.sum() < 10:
        raise BenchError("the noise sweep holds too few points from 1 to 40 MHz")
    fnoise = k_mid[lock] * float(sweep[inband].max())
    b_from = lock - SETTLE_STEP if lock >= SETTLE_STEP else lock + SETTLE_STEP
    t_up, t_down, _ = osc.band_settle(cells, b_from, lock, v_mid, detail)

    print(f"# control path at band {lock}, V_MID: df/dvbn {detail['df_dvbn'] / 1e9:.3f} GHz/V "
          f"(mean tail line), df/dvbp {detail['df_dvbp'] / 1e9:.3f} GHz/V")
    if "gain_hz_per_v" in detail:
        print("# the noise probe's gain from V_CTRL (small-signal Kvco), beside "
              "kvco_lock_ghz_per_v")
        print(f"ctrl_noise_gain_ghz_per_v = {detail['gain_hz_per_v'] / 1e9:.4f}")
    # the loop's model takes Kvco as flat: the path's lag and gain at the loop's bandwidth
    mhz = f"{osc.F_LAG / 1e6:g}mhz"
    print(f"# V_CTRL to frequency at {osc.F_LAG / 1e6:g} MHz (.ac of the noise probe), against "
          f"{detail['f_ac_lo'] / 1e6:.2f} MHz")
    print(f"ctrl_lag_{mhz}_deg = {detail['lag_deg_at_f_lag']:.2f}")
    print(f"ctrl_gain_{mhz}_rel = {detail['gain_rel_at_f_lag']:.4f}")
    for fq in NOISE_FREQS:
        print(f"ctrl_noise_{fq / 1e6:g}mhz_nv = {1e9 * dens[fq]:.2f}")
    print(f"ctrl_noise_max_nv = {1e9 * float(sweep[inband].max()):.2f}")
    print(f"ctrl_fnoise_max_hz = {fnoise:.2f}")
    print(f"# band step {b_from} -> {lock}: {1e9 * t_up:.1f} ns; back: {1e9 * t_down:.1f} ns")
    print(f"band_settle_ns = {1e9 * max(t_up, t_down):.2f}")
    for line in osc.NOTES:
        print(line)
    for line in spice.cost_lines():
        print(line)


def figures_of(log):
    vals = dict(re.findall(r"^(\w+) = ([-0-9.eE+]+)$", Path(log).read_text(), re.M))
    if "v_lo_v" not in vals:
        raise BenchError(f"{log}: no figures (a failed run?)")
    return {k: float(v) for k, v in vals.items()}


def drift(cold, hot):
    """End-to-end drift at a fixed code and V_CTRL level (design review R4), from two runs of this
    bench at one corner's temperature ends: python benches/array.py --drift COLD_LOG HOT_LOG.
    The levels are each run's own V_LO, V_MID and V_HI, which move by a few mV between the ends."""
    a, b = figures_of(cold), figures_of(hot)
    worst = (0.0, None)
    for k in range(N_BANDS):
        row = []
        for x in ("lo", "mid", "hi"):
            fa, fb = a[f"band{k}_f_{x}_ghz"], b[f"band{k}_f_{x}_ghz"]
            d = 100.0 * (fb - fa) / (0.5 * (fa + fb))
            row.append(d)
            if abs(d) > abs(worst[0]):
                worst = (d, f"band {k} at V_{x.upper()}")
        print(f"band{k}_drift_pct = {row[1]:.3f}  # at V_LO {row[0]:.2f}, V_HI {row[2]:.2f}")
    print(f"drift_worst_pct = {worst[0]:.3f}  # {worst[1]}")


def plot(out, logs):
    """Tuning curves from the bench's printed figures: python benches/array.py --plot OUT LOG..."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6.4, 4.2), dpi=80)
    for i, log in enumerate(logs):
        vals = dict(re.findall(r"^(\w+) = ([-0-9.eE+]+)$", Path(log).read_text(), re.M))
        if "v_lo_v" not in vals:
            raise BenchError(f"{log}: no figures (a failed run?)")
        v = [float(vals["v_lo_v"]), 0.5 * (float(vals["v_lo_v"]) + float(vals["v_hi_v"])),
             float(vals["v_hi_v"])]
        label = Path(log).parent.name if Path(log).stem == "command" else Path(log).stem
        for k in range(N_BANDS):
            f = [float(vals[f"band{k}_f_{x}_ghz"]) for x in ("lo", "mid", "hi")]
            ax.plot(v, f, lw=0.7, marker=".", ms=2, color=f"C{i % 10}",
                    label=label if k == 0 else None)
    ax.axhspan(2.40, 2.60, color="0.85", zorder=0)
    ax.set_xlabel("V_CTRL (V)")
    ax.set_ylabel("f (GHz)")
    ax.set_title("Array tuning, 16 bands (bench array)")
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out)


if __name__ == "__main__":
    if len(sys.argv) > 2 and sys.argv[1] == "--plot":
        plot(sys.argv[2], sys.argv[3:])
        sys.exit(0)
    if len(sys.argv) == 4 and sys.argv[1] == "--drift":
        try:
            drift(sys.argv[2], sys.argv[3])
        except (BenchError, OSError, KeyError) as err:
            print(f"array: {err}", file=sys.stderr)
            sys.exit(1)
        sys.exit(0)
    try:
        main()
    except (spice.SpiceError, waves.WaveError, BenchError, osc.OscError, OSError) as err:
        print(f"array: {err}", file=sys.stderr)
        sys.exit(1)
