"""Bench `model`: the blocks measured at the run's corner and temperature, and the phase-domain
model on them. Run by signoff, which sets $SIGNOFF_HEADER and $SIGNOFF_NETLIST; every failed
simulation or measurement exits non-zero."""

import argparse
import json
import math
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from datetime import date
from pathlib import Path

import numpy as np

# the package model/ first: this file's own name would hide it once benches/ leads the path
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import lock as mlock  # noqa: E402
from model import noise as mnoise  # noqa: E402
from model.loop import Loop, delay_from_lag  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import osc  # noqa: E402
import pump  # noqa: E402
import spice  # noqa: E402
import waves  # noqa: E402
import window  # noqa: E402

F_REF = 156.25e6
T_REF = 1 / F_REF
N_DIV = 16
F_OUT = N_DIV * F_REF
F_GUESS = 2.2e9            # Hz, run length of an oscillator run (read down to 0.8 of it)
ALPHA_GUESS = 0.6          # f ~ iband^0.6 (the array's tuning curves): places the second run
REACH = 1.15               # the second run's target, this far beyond 2.5 GHz across from band 8
CHECK_MAX = 3e-3           # the ISF run's frequency against the fit of the runs before it
T_ENDS = (-40.0, 125.0)
RAMP_POINTS = 12           # temperatures along the ramp
ACQ_PHASES = 8             # starting phases of the acquisition; the slowest counts
ACQ_MAX = 3000             # reference cycles (19.2 us) the acquisition may take
RAMP_FAST_S = 1e-3         # s: a 165 C ramp this fast bounds the tracking error
# noise
F_NOISE = np.logspace(4, math.log10(40e6), 61)     # integration grid, 10 kHz to 40 MHz
SPOTS = (1e6, 3e6, 10e6, 30e6)                      # osc.ctrl_noise's spot frequencies
N_KICK = 20                # charge kicks in the ISF run, alternately load node and output
Q_KICK = 1e-15             # C a kick
# periods between kicks; a node's kicks come two apart, 2.1 periods, so its 10 kicks fall at
# 10 phases of its cycle (at 1.1 periods they fell at 5 phases, each twice)
KICK_SPACING = 1 + 1 / 20
T_KICKS = 5e-9             # s, the first kick: the array's frequency has settled to ~0.05 %
DRIFT_TERMS = 3            # powers of the cycle count in the ISF fit's drift
NOISE_POINTS = 6           # bias points of the buffer's cycle for .noise
SWEEP = "dec 10 1e4 4e7"   # the control path's .noise and .ac
STEP_S = 100e-12           # s, the reference step (the specification's Model match)
STEP_CYCLES = 256          # reference cycles of the step response: the lock rule's clean count
STEP_BAND = 0.02           # settled: within 2 % of the step
PFD_LEAD = 100e-12         # s, the PFD-pump gain's phase error


class ModelError(RuntimeError):
    """A figure of the model that could not be made."""


def log(msg):
    held = getattr(_HELD, "lines", None)
    if held is not None:
        held.append(msg)
    else:
        print(f"# {msg}", flush=True)


# ---- runs side by side --------------------------------------------------------------------------

_HELD = threading.local()          # a side run's log lines, printed where its value is taken
_FAILED = []                       # the first side run to fail: the bench's failure
_FAILED_LOCK = threading.Lock()


class Side:
    """fn() in a thread beside the bench's own runs (each ngspice process one thread).

    Its log lines are held and given out by result(), where the bench takes its value, so the
    output keeps the order of the runs one after another. The first side run to fail stops
    every simulation (spice.stop_all); result() raises its error, in that run and in every run
    it stopped."""

    def __init__(self, fn):
        self._out, self._lines = {}, []
        self._thread = threading.Thread(target=self._run, args=(fn,), daemon=True)
        self._thread.start()

    def _run(self, fn):
        _HELD.lines = self._lines
        try:
            self._out["value"] = fn()
        except BaseException as err:  # handed to result()
            with _FAILED_LOCK:
                if not _FAILED:
                    _FAILED.append(err)
            self._out["error"] = _FAILED[0]
            spice.stop_all()

    def result(self):
        self._thread.join()
        for line in self._lines:
            log(line)
        self._lines.clear()
        if "error" in self._out:
            raise self._out["error"]
        return self._out["value"]

    def drop(self):
        """Wait for a run made moot; its log lines go, a failure still fails the bench."""
        self._thread.join()
        self._lines.clear()
        if "error" in self._out:
            raise self._out["error"]


def first_failure(err):
    """The error that fails the bench: the first side run's where one failed (err may be a
    simulation that it stopped)."""
    with _FAILED_LOCK:
        return _FAILED[0] if _FAILED else err


# ---- oscillator runs ----------------------------------------------------------------------------

# KLU in the oscillator's transients: 17 % less time, the frequency within 1e-9 (tt -40 C,
# 2026-12-21); never in .noise (it breaks it). Its operating point failed at the bias cell's
# start-up HBT in some runs (ss 125 C band 10 at V_B, ff -40 C band 2 at V_MID): those runs are
# made again without it. gmin 1e-11 (junction shunts of 10 pA/V): KLU's operating point on the
# extracted array failed at tt 125 C with the default (Oscillator array drawn, The operating
# point with KLU).
# noopiter: the first, direct Newton attempt of the operating point (100 iterations) fails in
# every deck that holds the bias cell, at every corner and end (CI run of 2026-12-23: each log
# goes on to gmin stepping), and gmin stepping starts again from zero; without the attempt the
# operating point is the same to the bit (tt 125 C, 2026-12-24) and ~100 iterations shorter.
OP = ".options noopiter"
KLU = [".options klu gmin=1e-11", OP]


def without_klu_on_op_failure(run, tag):
    """run(extra) with KLU; once more without it if its operating point failed."""
    return osc.without_klu_on_op_failure(
        lambda klu: run(KLU if klu else [OP]),
        lambda: log(f"{tag}: the operating point failed with KLU; again without it"))


def osc_freq(cells, band, v, tag, temp=None, f_guess=F_GUESS):
    """osc.frequency, read over a run sized for f_guess; a longer run if the band runs slower."""
    def run(extra):
        try:
            return osc.frequency(cells, band, v, tag=tag, temp=temp, f_guess=f_guess,
                                 extra=extra)
        except osc.OscError as err:
            if "rising edges" not in str(err):
                raise
            log(f"{tag}: too few edges in the short run; again with the default length")
            return osc.frequency(cells, band, v, tag=tag + "_long", temp=temp, extra=extra)
    return without_klu_on_op_failure(run, tag)


def fbclk_edges(f):
    """fbclk rising edges in COUNT_REF reference cycles (the counter's reading)."""
    return math.floor(f / N_DIV * K["COUNT_REF"] * T_REF)


def parabola(points):
    v = np.array([p[0] for p in points])
    f = np.array([p[1] for p in points])
    return np.polyfit(v, f, 2 if len(v) >= 3 else 1)


def solve_v(coef, f_target, v_lo, v_hi):
    """V_CTRL at which the polynomial reaches f_target, nearest the window's middle."""
    roots = np.roots(np.array(coef, dtype=float) - np.r_[np.zeros(len(coef) - 1), f_target])
    real = [r.real for r in roots if abs(r.imag) < 1e-9 and v_lo - 1.0 <= r.real <= v_hi + 1.0]
    if not real:
        raise ModelError("the band's fitted curve never reaches 2.5 GHz near the window")
    mid = 0.5 * (v_lo + v_hi)
    return min(real, key=lambda r: abs(r - mid))


def iband_at(ib, levels, band, v):
    """iband (A) of a band at V_CTRL v: a parabola through its control points at the levels."""
    return float(np.polyval(np.polyfit(levels, [ib[(band, x)] for x in levels], 2), v))


def log_fit(runs):
    """f(iband) through the oscillator runs {iband: f}: a natural cubic spline of log f against
    log iband, straight beyond the end runs (the curve is nearly a power law, f ~ iband^0.6)."""
    from scipy.interpolate import CubicSpline
    x = np.log(sorted(runs))
    y = np.log([runs[k] for k in sorted(runs)])
    if x.size < 2 or np.any(np.diff(x) < 1e-6):
        raise ModelError("the oscillator runs need two or more distinct ibands")
    cs = CubicSpline(x, y, bc_type="natural")
    d0, d1 = float(cs(x[0], 1)), float(cs(x[-1], 1))

    def f(i):
        lx = np.log(np.asarray(i, dtype=float))
        inner = cs(np.clip(lx, x[0], x[-1]))
        return np.exp(np.where(lx < x[0], y[0] + d0 * (lx - x[0]),
                               np.where(lx > x[-1], y[-1] + d1 * (lx - x[-1]), inner)))
    return f


def calibrate(fit, ib, levels, w):
    """The logic's band search at V_MID and its trim at V_A and V_B, on the fitted f(iband);
    then the lock band's parabola f(V_CTRL) through those three levels, the lock point and
    Kvco there."""
    counts = {}

    def half_count(code):
        counts[code] = fbclk_edges(float(fit(ib[(code, levels[1])]))) // 2
        return counts[code]

    band, count, no_band, n_search = mlock.search(half_count, K)
    f3 = [float(fit(ib[(band, v)])) for v in levels]
    diff = fbclk_edges(f3[2]) - fbclk_edges(f3[0])
    coef = parabola(list(zip(levels, f3)))
    v_lock = solve_v(coef, F_OUT, w["v_lo"], w["v_hi"])
    return {"band": band, "count": count, "no_band": no_band, "n_search": n_search,
            "searched": list(counts), "counts": counts, "f": f3, "diff": diff,
            "code": mlock.trim_code(diff, K), "coef": coef, "v_lock": v_lock,
            "kvco": float(np.polyval(np.polyder(coef), v_lock))}


def held_levels(head, net, c, tag, ran=None):
    """vhold's levels at the header's temperature: V_CTRL held at hold_sel 00, 01 and 10 (V_MID,
    V_A, V_B) and the references it gives the window comparator, from a DC sweep of hold_sel
    with the comparator as the load (benches/window.py's held deck, the references saved).
    ran: the .sp path of a deck already run; its plot is read where that deck is this one
    (window.measure's held deck at this temperature)."""
    vl = c["vdd_logic"]
    lines = [f"* vhold levels, {tag}", head, net, window.SUPPLIES + window._bias_lines(),
             "vhl hl 0 {vdd_logic}", "vs0 s0 0 0", "vs1 s1 0 0",
             "xhold hl s0 s1 ib_hold vctrl vc1 v_lo v_hi vdda vddd 0 vhold",
             "xwin vctrl v_lo v_hi ib_win_c vc_lo vc_hi vdda vddd 0 wincmp",
             "cvc1 vc1 0 1p", "cvctrl vctrl 0 1p",
             f".dc vs0 0 {vl:.4f} {vl:.4f} vs1 0 {vl:.4f} {vl:.4f}",
             ".save v(vctrl) v(v_lo) v(v_hi) v(s0) v(s1)", ".end"]
    def body(text):         # the deck less its title, blank lines and its .save's order
        return [" ".join(sorted(x.split())) if x.startswith(".save") else x
                for x in text.splitlines()[1:] if x.strip()]
    deck = "\n".join(lines) + "\n"
    if ran is not None and ran.is_file() and body(ran.read_text()) == body(deck):
        p = spice.read_raw(ran.with_suffix(".raw"))[0]
    else:
        p = spice.run(deck, f"held_{tag}")[0][0]
    sel = 2 * (np.real(p["v(s1)"]) > vl / 2) + (np.real(p["v(s0)"]) > vl / 2)
    if sorted(sel.tolist()) != [0, 1, 2, 3]:
        raise ModelError(f"vhold's sweep at {tag} gave the codes {sel.tolist()}, not 00 to 11")
    at = {int(k): j for j, k in enumerate(sel)}
    vc = np.real(p["v(vctrl)"])
    return {"v_mid_held": float(vc[at[0]]), "v_a": float(vc[at[1]]), "v_b": float(vc[at[2]]),
            "ref_lo": float(np.real(p["v(v_lo)"])[at[0]]),
            "ref_hi": float(np.real(p["v(v_hi)"])[at[0]])}


def other_window(w0, here, there):
    """The window at the ramp's other end: V_A and V_B as vhold holds them there, V_LO and V_HI
    as vhold's references there plus the comparator's offsets measured here (the thresholds
    against the references)."""
    w = {"v_a": there["v_a"], "v_b": there["v_b"],
         "v_lo": there["ref_lo"] + w0["v_lo"] - here["ref_lo"],
         "v_hi": there["ref_hi"] + w0["v_hi"] - here["ref_hi"]}
    w["v_mid"] = 0.5 * (w["v_lo"] + w["v_hi"])
    if not w["v_lo"] < w["v_a"] < w["v_mid"] < w["v_b"] < w["v_hi"]:
        raise ModelError("the other end's levels are out of order: " +
                         ", ".join(f"{k} {v:.4f}" for k, v in w.items()))
    return w


# ---- pump, filter, PFD ---------------------------------------------------------------------------

def filter_figures(head, net):
    """The filter's R, C1, C2 (benches/pump.py's AC run)."""
    out = {}
    r = pump.figures_lpf(head, net, out)
    return {"r": r, "c1": out["lpf_c1_pf"] * 1e-12, "c2": out["lpf_c2_pf"] * 1e-12}


def icp_codes(head, net, codes, v_lock):
    """Icp (A) at the given codes with the output at the lock point: per code, an up pump and a
    down pump, each on its own output of the bias cell, at one operating point. (Six pumps in
    one deck took 160 s to converge at ss -40 C, against 9 s for two.)"""
    out = {}
    for k in sorted(set(codes)):
        body = pump.bias_block("ba", ("ib_cp", "ib_div0")) + "vcp vdda_cp 0 {vdd}\n"
        body += pump.cp_line("xu", "vddd", "0", k, "ba_ib_cp", "ou")
        body += pump.cp_line("xd", "0", "vddd", k, "ba_ib_div0", "od")
        body += f"vou ou 0 {v_lock:.4f}\nvod od 0 {v_lock:.4f}\n{OP}\n.op\n"
        p = spice.run(pump.deck(f"pump current at code {k}, the lock point", head, net, body),
                      f"cp_code{k}")[0][0]
        up, dn = pump.val(p, "i(vou)"), -pump.val(p, "i(vod)")
        if up <= 0 or dn <= 0:
            raise ModelError(f"pump code {k}: up {1e6 * up:.2f} uA, dn {1e6 * dn:.2f} uA: "
                             "the pump is not running")
        out[k] = 0.5 * (up + dn)
    return out


# phase errors of the PFD run, ps (reference ahead positive): clean cycles, the gain's +-100 ps,
# then perr's sweep (its delay line is ~0.6 ns at ff -40 C and over 1.1 ns at ss -40 C)
PFD_ERRORS = (0, 0, 100, -100, 0, 700, 900, 1100, 1300, 1500, 1700)
PFD_SWEEP_FROM = 5
PFD_STEP = 50e-12           # s, the PFD run's largest time step


def pfd_figures(head, net, c, code, v_mid, tag):
    """The pfd and the cp (at the trim's code, shifting up and dn itself as in the top netlist)
    into the lpf cell, clocked through kit buffers (benches/pump.py's clock_lines) with the phase
    errors of PFD_ERRORS; vhold holds V_CTRL and C1 at V_MID (hold_sel 00) through the operating
    point and lets go 1 ns before the first edge, as the logic does before acquisition.

    Returns the charge a cycle at +-100 ps and 0 (pump.cycle_charges), the time both shifted
    pulses are on in a clean cycle (the pump's inner nets ul, dl), and perr's threshold: the
    smallest error of the sweep flagged at the next reference edge."""
    t0 = 3e-9
    vl = c["vdd_logic"]
    body = pump.bias_block("ba", ("ib_cp", "ib_hold")) + "vcp vdda_cp 0 {vdd}\n"
    body += pump.clock_lines("g", PFD_ERRORS, t0)
    # hold, released at t0 - 1 ns (an .ic of the filter was lost where the operating point
    # needed gmin stepping: tt 125 C, 2026-12-21)
    body += (f"vhh hh 0 pwl(0 {vl:.4f} {t0 - 1e-9:.4g} {vl:.4f} {t0 - 0.98e-9:.4g} 0)\n"
             "xhg hh 0 0 ba_ib_hold vcg v1g vlog vhig vdda vddd 0 vhold\n")
    body += pump.cp_line("xcg", "ug", "dg", code, "ba_ib_cp", "og")
    body += "vmg og vcg 0\nxfg vcg v1g 0 lpf\n"
    n = len(PFD_ERRORS)
    t_stop = t0 + n * T_REF + 0.7 * T_REF         # the last cycle's flag is read too
    body += (f".options method=gear\n.tran {PFD_STEP:g} {t_stop:.6g}\n"
             ".save i(vmg) v(eg) v(xcg.ul) v(xcg.dl) v(vcg)\n")
    # the run stops a reference cycle after perr first sets: nothing reads a later cycle (the
    # flagged cycle's flag is read half a cycle after its next edge), and the points up to there
    # are the whole run's to the bit (tt 125 C, 2026-12-24); perr set before the sweep (not
    # seen at tt 125 C) runs the whole length again
    t_arm = t0 + (PFD_SWEEP_FROM + 1) * T_REF
    stop = (".control\n"
            f"stop when v(eg) > {vl / 2:.4f}\nrun\n"
            f"if time[length(time) - 1] < {t_stop * (1 - 1e-9):.6g}\n"
            "  delete all\n"
            f"  let t_more = time[length(time) - 1] + {T_REF:.6g}\n"
            "  stop when time > $&t_more\n  resume\nend\n"
            f"write pfd_{tag}.raw i(vmg) v(eg) v(xcg.ul) v(xcg.dl) v(vcg)\n.endc\n")

    def pfd_run(tail):
        # KLU: without it the operating point failed at ss 125 C (the bias cell's start-up
        # HBT); with it the charges agree to 0.01 fC at tt -40 and 125 C (2026-12-21)
        return without_klu_on_op_failure(
            lambda k: spice.run(pump.deck(f"pfd and pump at code {code}: gain, perr", head, net,
                                          body + "\n".join(k) + "\n" + tail), f"pfd_{tag}")[0][0],
            "pfd")

    p = pfd_run(stop)
    t = p.scale
    if t[-1] < t_stop * (1 - 1e-9):
        set_at = t[np.nonzero(np.real(p["v(eg)"]) > vl / 2)[0][0]]
        if set_at < t_arm:
            log(f"pfd: perr set at {1e9 * set_at:.2f} ns, before the sweep; the whole run again")
            p = pfd_run("")
            t = p.scale
    v0 = float(np.interp(t0 - 0.5e-9, t, np.real(p["v(vcg)"])))
    if abs(v0 - v_mid) > 0.02:
        raise ModelError(f"PFD run: V_CTRL is {v0:.4f} V at the first edge, not V_MID "
                         f"{v_mid:.4f} V")
    q = pump.cycle_charges(p, "g", PFD_SWEEP_FROM, t0)
    err = np.array(PFD_ERRORS[:PFD_SWEEP_FROM])
    judged = np.arange(PFD_SWEEP_FROM) >= pump.WARM
    out = {"q_late_c": q[judged & (err == 100)].mean(),      # reference 100 ps ahead: up
           "q_early_c": q[judged & (err == -100)].mean(),
           "q_offset_c": q[judged & (err == 0)].mean()}
    # both currents on in a clean cycle (cycle 4, error 0): the shorter shifted pulse
    vdd = c["vdd"]
    a, b = t0 + 4 * T_REF - 1e-9, t0 + 4 * T_REF + 3e-9
    widths = []
    for node in ("v(xcg.ul)", "v(xcg.dl)"):
        y = np.real(p[node])
        up = waves.crossings(t, y, vdd / 2, "rise", t_from=a, t_to=b)
        dn = waves.crossings(t, y, vdd / 2, "fall", t_from=up[0], t_to=b)
        widths.append(dn[0] - up[0])
    out["overlap_s"] = min(widths)
    # perr: cycle k's flag is registered at reference edge k + 1
    pe = np.real(p["v(eg)"])
    thr = None
    for k in range(PFD_SWEEP_FROM, n):
        t_read = t0 + (k + 1) * T_REF + T_REF / 2
        if np.interp(t_read, t, pe) > vl / 2:
            thr = PFD_ERRORS[k] * 1e-12
            break
    if thr is None:
        raise ModelError("perr never set for phase errors up to 1.7 ns")
    if thr <= PFD_ERRORS[PFD_SWEEP_FROM] * 1e-12:
        raise ModelError("perr set at the sweep's smallest error, 0.7 ns: below the ~1 ns rule")
    out["perr_threshold_s"] = thr
    return out


def pfd_gain(pf, icp):
    """Charge a cycle over Icp times the phase error: feedback late (reference leads) pumps up."""
    g = (pf["q_late_c"] - pf["q_early_c"]) / (2 * PFD_LEAD * icp)
    if not 0.3 < g < 3:
        raise ModelError(f"PFD-pump gain {g:.3f}: a wrong sign or no pump (charges "
                         f"{pf['q_early_c']:.3e} / {pf['q_late_c']:.3e} C a cycle)")
    return g


# ---- noise ---------------------------------------------------------------------------------------

def device_split(plot, groups):
    """Per-device output noise (V^2/Hz) of a .noise run summed into groups by instance path.

    groups: {name: predicate(device path)}; the first that matches takes the device. The sum
    over devices must equal the run's own output noise within 2 %."""
    names = [v for v in plot.variables if v.startswith("onoise_") and v != "onoise_spectrum"]
    # a device's total is the name that its parts (name_thermal, name_1overf, ...) extend; a set
    # of every name's prefixes up to an underscore finds them in one pass (16 000 vectors)
    stems = {o[:i] for o in names for i, ch in enumerate(o) if ch == "_"}
    totals = [n for n in names if n in stems]
    if not totals:
        raise ModelError(".noise wrote no device contributions")
    out = {g: np.zeros(len(plot)) for g in groups}
    for n in totals:
        dev = n[len("onoise_"):]
        v2 = np.abs(np.asarray(plot.data[n])) ** 2
        for g, pred in groups.items():
            if pred(dev):
                out[g] += v2
                break
    total = np.abs(np.asarray(plot["onoise_spectrum"])) ** 2
    got = sum(out.values())
    err = np.max(np.abs(got / total - 1))
    if err > 0.02:
        raise ModelError(f".noise: the devices' contributions add to within {100 * err:.1f} % "
                         "of the total, not 2 %: a device's vector is missing")
    return out, total


def line_slopes(plot, levels, band, v):
    """d(mean tail line)/dV_CTRL and dvbp/dV_CTRL at (band, v), from the control points' run
    (osc.control_points over every band at the levels, vbn0..4 and vbp saved): the values at the
    end of each hold, a parabola through the band's three levels."""
    t = plot["time"]
    lines = {"vbn": sum(plot[f"v(vbn{i})"] for i in range(5)) / 5.0, "vbp": plot["v(vbp)"]}
    out = {}
    for name, y in lines.items():
        vals = []
        for j in range(len(levels)):
            t_end = (j * 16 + band + 1) * osc.T_HOLD
            vals.append(waves.mean_over(t, y, t_end - osc.T_AVG, t_end))
        out[name] = float(np.polyval(np.polyder(np.polyfit(levels, vals, 2)), v))
    return out


def probe_line(w_vbn, w_vbp):
    """The array's frequency (Hz): df/dvbn times the mean tail line plus df/dvbp times vbp."""
    return (f"bprobe probe 0 v=({w_vbn / 5:.6e})*(v(vbn0)+v(vbn1)+v(vbn2)+v(vbn3)+v(vbn4))"
            f"+({w_vbp:.6e})*v(vbp)")


def vbn_freq(cells, band, v):
    """The array's frequency with every tail line DV_SENSE up (control_noise's df/dvbn)."""
    return osc.measure(cells, band, v, tag=f"noise_b{band}_vbn", f_guess=F_OUT,
                       offsets={"vbn": osc.DV_SENSE}, extra=[OP])[0]


def control_noise(cells, band, v, f_base, f1, kvco, slopes):
    """Control-path and bias densities at V_CTRL (V^2/Hz on F_NOISE) and at SPOTS (V/rtHz).

    The probe is osc.ctrl_noise's: the array's frequency as df/dvbn times the mean tail line
    plus df/dvbp times vbp, so that its noise over its gain from V_CTRL is the path's density
    at V_CTRL. df/dvbn comes from one run with every tail line DV_SENSE up (f1, vbn_freq)
    against the base run (f_base: the ISF run's settled part before its kicks, osc.measure's
    deck at f_guess F_OUT up to then); df/dvbp from Kvco = df/dvbn dvbn/dV + df/dvbp dvbp/dV, the lines' slopes
    against V_CTRL from the control points' run. The .noise sweep splits the density by device
    into the bias cell's share and the rest; its gain at its lowest frequency must be Kvco. An .ac
    of the same probe over the same sweep gives the path's lag and gain at osc.F_LAG, and so its
    delay (ctrl_lag)."""
    w_vbn = (f1 - f_base) / osc.DV_SENSE
    w_vbp = (kvco - w_vbn * slopes["vbn"]) / slopes["vbp"]
    d = osc.deck(cells, band=band, vctrl=v, t_stop=1e-9, extra=[probe_line(w_vbn, w_vbp), OP],
                 title="control path noise by device",
                 analysis=f".noise v(probe) vctl {SWEEP} 1\n.ac {SWEEP}")
    plots, _ = spice.run(d, "ctrl_noise_sweep")
    p = [q for q in plots if "inoise_spectrum" in q][0]
    f = np.real(p.scale)
    gain2 = (np.abs(p["onoise_spectrum"]) / np.abs(p["inoise_spectrum"])) ** 2
    if abs(math.sqrt(gain2[0]) / kvco - 1) > 0.03:
        raise ModelError(f"the probe's gain from V_CTRL is {math.sqrt(gain2[0]) / 1e9:.4f} GHz/V "
                         f"at {f[0]:g} Hz, not Kvco {kvco / 1e9:.4f} GHz/V: the lines' slopes "
                         "do not hold in small signal")
    split, total = device_split(p, {"bias": lambda d: ".xbias." in d,
                                    "control": lambda d: True})
    sv = mnoise.loglog(f, total / gain2)
    spots = {fs: math.sqrt(float(sv(fs))) for fs in SPOTS}
    detail = {"df_dvbn": w_vbn, "df_dvbp": w_vbp, "f0": f_base, **ctrl_lag(plots)}
    return {k: mnoise.loglog(f, x / gain2) for k, x in split.items()}, spots, detail


def ctrl_lag(plots):
    """V_CTRL to the probe's frequency from an .ac of it: lag (degrees) and gain over the
    sweep's lowest point at osc.F_LAG (as osc.ctrl_noise reads them), and the delay they give."""
    ac = [q for q in plots if "v(probe)" in q and "inoise_spectrum" not in q]
    if not ac:
        raise ModelError(".ac wrote no response of the probe")
    f = np.real(ac[0]["frequency"])
    h = np.asarray(ac[0]["v(probe)"])
    if f.size < 2 or f[0] > osc.F_LAG / 100 or f[-1] < osc.F_LAG or np.real(h[0]) <= 0:
        raise ModelError(".ac gave no usable V_CTRL-to-frequency response around F_LAG")
    lag = -np.degrees(np.unwrap(np.angle(h)) - np.angle(h[0]))
    at = math.log(osc.F_LAG)
    lag_deg = float(np.interp(at, np.log(f), lag))
    gain_rel = float(np.interp(at, np.log(f), np.abs(h)) / np.abs(h[0]))
    return {"lag_deg": lag_deg, "gain_rel": gain_rel,
            "delay_s": delay_from_lag(lag_deg, gain_rel, osc.F_LAG)}


def ctrl_lag_at(cells, band, v, detail, temp):
    """ctrl_lag at another temperature: an .ac alone of the same probe, its weights as measured
    here (no transient there)."""
    d = osc.deck(cells, band=band, vctrl=v, t_stop=1e-9, temp=temp,
                 extra=[probe_line(detail["df_dvbn"], detail["df_dvbp"]), OP],
                 title=f"control path lag at {temp:g} C", analysis=f".ac {SWEEP}")
    plots, _ = spice.run(d, "ctrl_lag_there")
    return ctrl_lag(plots)


def small_noise(head, net, body, name, out_node, src, f_hi=1e9):
    deck = pump.deck(f"noise: {name}", head, net,
                     body + f".noise v({out_node}) {src} dec 6 1e3 {f_hi:g} 1\n")
    plots, _ = spice.run(deck, f"noise_{name}")
    p = [q for q in plots if "inoise_spectrum" in q][0]
    return np.real(p.scale), p


def pump_noise(head, net, c, code, v_lock):
    """Noise current into V_CTRL with up and dn both on (A^2/Hz), at the trim's code."""
    body = pump.bias_block("ba", ("ib_cp",)) + "vcp vdda_cp 0 {vdd}\n"
    body += pump.cp_line("xc", "vddd", "vddd", code, "ba_ib_cp", "out")
    body += (f"vset set 0 {v_lock:.4f}\nlset set out 1\nrs out 0 1k noisy=0\n"
             "iin 0 out dc 0 ac 1\n")
    f, p = small_noise(head, net, body, "pump", "out", "iin")
    return f, np.abs(p["inoise_spectrum"]) ** 2


def filter_noise(head, net):
    """V_CTRL's noise from the filter alone, loop open (V^2/Hz)."""
    body = "xf vctrl vc1 0 lpf\nrdc vctrl 0 1e12 noisy=0\niin 0 vctrl dc 0 ac 1\n"
    f, p = small_noise(head, net, body, "filter", "vctrl", "iin")
    return f, np.abs(p["onoise_spectrum"]) ** 2


def phbuf_noise(head, net, v_cm, slew_in):
    """A phase buffer at its operating point (its first inverter self-biased at its switching
    point): timing noise density (s^2/Hz) from its input-referred noise over the input's slew.

    In band, the output's noise referred to the first gate through the chain's mid-band gain
    (its largest below 1 GHz: the input is AC-coupled, so the gain at low frequencies is no
    referral) moves the crossing directly: S_out(f) / (G_mid slew)^2. The white part, the input-referred density
    over the buffer's noise bandwidth (pi/2 times its -3 dB point above 100 MHz, from .noise's
    own gain), is the edge jitter sigma, spread over 0 to f_out / 2 (each edge samples it)."""
    body = (f"vin in 0 dc {v_cm:.4f} ac 1\nvinn inn 0 dc {v_cm:.4f}\n"
            "xpb in inn out vdda vddd 0 phbuf\ncl out 0 30f\n")
    f, p = small_noise(head, net, body, "phbuf", "out", "vin", f_hi=1e11)
    s_in = np.abs(p["inoise_spectrum"]) ** 2
    gain = np.abs(p["onoise_spectrum"]) / np.abs(p["inoise_spectrum"])
    g_mid = np.interp(np.log(1e8), np.log(f), gain)
    above = np.nonzero((f > 1e8) & (gain < g_mid / math.sqrt(2)))[0]
    if above.size == 0:
        raise ModelError("phase buffer: no -3 dB point of its gain below 100 GHz")
    f3 = f[above[0]]
    s_w = float(np.exp(np.interp(np.log(f3 / 3), np.log(f), np.log(s_in))))
    sigma2 = s_w * math.pi / 2 * f3 / slew_in ** 2
    folded = 2 * sigma2 / F_OUT
    g_band = float(gain[f <= 1e9].max())
    s_out = np.abs(p["onoise_spectrum"]) ** 2
    direct = mnoise.loglog(f, s_out / (g_band * slew_in) ** 2)
    return (lambda x: direct(x) + folded), math.sqrt(sigma2), f3


def isf_fit(p, kicks, t_per, t_lo=1.2e-9, settle=0.6):
    """The ISF from a kicked run: {period, load: (tau, h), out: (tau, h), tcl, resid}.

    Every phase's rising crossings from t_lo on, leaving out those within `settle` periods
    after a kick, fit t = a_phase + n T + sum over kicks already settled of s_k; h = -s_k / q
    (s/C, positive where a kick advances the edges), tau the kick's place in the cycle of
    buffer (0,0)'s load node. Raises ModelError on too few crossings or a poor fit."""
    t = p["time"]
    kt = np.array([k[0] for k in kicks])
    data = []
    for ph in range(30):
        dv = p[f"v({osc.PH[ph]})"] - p[f"v({osc.PH[(ph + 15) % 30]})"]
        for x in waves.crossings(t, dv, 0.0, "rise", t_from=t_lo):
            before = kt[kt <= x]
            if before.size and x - before[-1] < settle * t_per:
                continue
            data.append((ph, x, int(before.size)))
    if len(data) < 10 * (len(kicks) + 1):
        raise ModelError(f"ISF run: {len(data)} usable crossings; the array is not running")
    ph_idx = np.array([r[0] for r in data])
    x = np.array([r[1] for r in data])
    nk = np.array([r[2] for r in data])
    seen = sorted(set(nk))
    if seen != list(range(len(kicks) + 1)):
        raise ModelError("ISF run: some kick has no settled crossing after it")
    a_guess = np.array([x[ph_idx == q][0] for q in range(30)])
    # periods counted from each phase's first crossing, on the period of the first stretch
    d0 = np.diff(np.sort(x[ph_idx == 0]))
    t_est = np.median(d0[d0 < 1.5 * np.min(d0)])
    n = np.round((x - a_guess[ph_idx]) / t_est)
    # the frequency still settles slowly after the start: a drift in powers of n, DRIFT_TERMS
    nn = n / n.max()
    m = np.zeros((x.size, 31 + DRIFT_TERMS + len(kicks)))
    m[np.arange(x.size), ph_idx] = 1
    m[:, 30] = n
    for j in range(DRIFT_TERMS):
        m[:, 31 + j] = nn ** (j + 2)
    for k in range(len(kicks)):
        m[:, 31 + DRIFT_TERMS + k] = nk > k
    sol, *_ = np.linalg.lstsq(m, x, rcond=None)
    resid = x - m @ sol
    if np.abs(resid).max() > 1e-12:
        raise ModelError(f"ISF fit: residual {1e12 * np.abs(resid).max():.2f} ps; the kicks' "
                         "shifts are not read cleanly")
    period = sol[30]
    if abs(period / t_est - 1) > 0.01:
        raise ModelError("ISF fit: the fitted period leaves the measured one")
    shifts = sol[31 + DRIFT_TERMS:]
    ld = p["v(xarr.l00p)"] - p["v(xarr.l00n)"]
    tcl = waves.crossings(t, ld, 0.0, "rise", t_from=t_lo)
    tau = []
    for tk, _ in kicks:
        prev = tcl[tcl <= tk]
        if prev.size == 0:
            raise ModelError("no load-node crossing before a kick")
        tau.append(((tk + 7.5e-12 - prev[-1]) / period) % 1.0)
    tau = np.array(tau)
    h = -shifts / Q_KICK
    return {"period": period, "load": (tau[0::2], h[0::2]), "out": (tau[1::2], h[1::2]),
            "tcl": tcl, "resid": float(np.abs(resid).max()), "shifts": shifts}


def buffer_cells(net):
    """The netlist for one buffer's .noise, and where its abuf comes from. On the schematic
    the netlist's own abuf. The extracted array is flat and has no abuf: there the buffer's
    schematic, cells/abuf.spice, is included (its devices are the drawn ones, as LVS matches
    them, and the extraction adds capacitance only), at the extracted array's bias points."""
    if "abuf" in spice.subckts(net):
        return net, "the netlist's abuf"
    if not spice.array_extracted(net):
        raise ModelError("the netlist has no abuf and its array is not the extracted one")
    return net + spice.include_cells(["abuf"]), "cells/abuf.spice (the extracted array is flat)"


def isf_and_array_noise(cells, band, v_lock, head, net):
    """Free-running timing noise of the array (s^2/Hz on F_NOISE), from its ISF and .noise.

    One transient: N_KICK kicks of Q_KICK, alternately into buffer (0,0)'s load node l00p and
    its output ph0, KICK_SPACING periods apart, so each node's kicks fall at 10 phases of the
    cycle. Every phase's rising crossings, away from the kicks, give the cumulative shift by a
    least-squares fit (each phase its own offset, one period, one step a kick): h(tau) in s/C.
    A buffer alone, its inputs held at the values they take at NOISE_POINTS points of the cycle
    (quasi-static bias points), gives by .noise the noise current at the load node and at the
    output (buffer_cells: on the extracted array the buffer's schematic, its ISF and bias
    points the extracted array's).
    S_x(f) = sum over nodes [<h sqrt(S_flicker)>^2 + <h^2 S_white>] / (2 pi f)^2, with
    15 buffers x 2 sides of each node kind (mode -2: every buffer the same up to a delay).
    """
    f0 = F_OUT              # the lock point, by construction; the fit reads the true period
    t_per = 1 / f0
    t_first = T_KICKS
    kicks = []
    for k in range(N_KICK):
        tk = t_first + k * KICK_SPACING * t_per
        node = "xarr.l00p" if k % 2 == 0 else "ph0"
        kicks.append((tk, node))
    t_stop = t_first + (N_KICK + 1) * KICK_SPACING * t_per
    i_k = Q_KICK / 10e-12
    extra = [f"ik{k} 0 {node} pulse(0 {i_k:.4e} {tk:.6e} 5p 5p 5p)" for k, (tk, node) in
             enumerate(kicks)]
    nodes_in = ("xarr.l02n", "xarr.l02p", "xarr.l41n", "xarr.l41p", "xarr.l00p", "xarr.l00n",
                "vbp", "vbn0")
    saves = [f"v({p})" for p in osc.PH] + [f"v({n})" for n in nodes_in] + ["v(clk0)"]
    p = without_klu_on_op_failure(
        lambda k: spice.run(osc.deck(cells, band=band, vctrl=v_lock, t_stop=t_stop, step=8e-12,
                                     extra=extra + k, saves=saves, title="ISF kicks"),
                            "isf")[0][0], "isf")
    # before the kicks the deck is osc.measure's at f_guess F_OUT, to the time step: the same
    # settled frequency, read over the same periods (the control path's base run)
    if T_KICKS <= osc.run_length(F_OUT):
        raise ModelError("the ISF run's kicks start inside the base run's read window")
    where = f"ISF run, band {band}, V_CTRL {v_lock}"
    osc.check_bias(p, where)
    f_base = osc.plateau(p, osc.T_SETTLE, osc.run_length(F_OUT), where)[0]
    t_lo = t_first - 2 * t_per
    fit = isf_fit(p, kicks, t_per, t_lo=t_lo)
    t, period, tcl = p["time"], fit["period"], fit["tcl"]
    h_load, h_out = fit["load"], fit["out"]
    # bias points: the buffer's inputs over one settled period before the first kick
    t_a = t_first - 1.05 * period
    pts = []
    for j in range(NOISE_POINTS):
        tj = t_a + (j / NOISE_POINTS) * period
        prev = tcl[tcl <= tj]
        phase = ((tj - prev[-1]) / period) % 1.0
        vals = {nm: float(np.interp(tj, t, p[f"v({nm})"])) for nm in nodes_in}
        pts.append((phase, vals))
    # .noise of one buffer at each point: noise current at l (lp) and at o (outp)
    buf_net, buf_from = buffer_cells(net)
    log(f"array noise: .noise of one buffer from {buf_from}, at {NOISE_POINTS} bias points "
        "of the kicked run's cycle")
    def buffer_noise(j, node):
        vals = pts[j][1]
        body = (f"vi1 inp 0 {vals['xarr.l02n']:.5f}\nvi2 inn 0 {vals['xarr.l02p']:.5f}\n"
                f"vi3 cp 0 {vals['xarr.l41n']:.5f}\nvi4 cn 0 {vals['xarr.l41p']:.5f}\n"
                f"vsbp vbp 0 {vals['vbp']:.5f}\nvsbn vbn 0 {vals['vbn0']:.5f}\n"
                "xb inp inn cp cn lp ln outp outn vbp vbn vdda 0 abuf\n")
        kind = "l" if node == "lp" else "o"
        return small_noise(head, buf_net, body + f"iin 0 {node} dc 0 ac 1\n",
                           f"abuf_{kind}{j}", node, "iin")

    # the twelve runs four at a time (half a second each)
    jobs = [(j, node) for j in range(len(pts)) for node in ("lp", "outp")]
    with ThreadPoolExecutor(max_workers=4) as pool:
        got = dict(zip(jobs, pool.map(lambda a: buffer_noise(*a), jobs)))
    last = len(pts) - 1
    fl, fo = got[(last, "lp")][0], got[(last, "outp")][0]
    s_load = [np.abs(got[(j, "lp")][1]["inoise_spectrum"]) ** 2 for j in range(len(pts))]
    s_out = [np.abs(got[(j, "outp")][1]["inoise_spectrum"]) ** 2 for j in range(len(pts))]
    ph_pts = np.array([q[0] for q in pts])
    s_load, s_out = np.array(s_load), np.array(s_out)

    def node_sx(hh, s_pts, fgrid):
        """S_x on F_NOISE from one node kind: ISF samples hh, noise at the bias points."""
        tau_h, h_v = hh
        order = np.argsort(tau_h)
        grid = np.linspace(0, 1, 96, endpoint=False)
        h_g = np.interp(grid, tau_h[order], h_v[order], period=1.0)
        o2 = np.argsort(ph_pts)
        s_w = s_pts[:, -1]                           # white: the highest frequency
        sw_g = np.interp(grid, ph_pts[o2], s_w[o2], period=1.0)
        sx = np.zeros(F_NOISE.size)
        for i, fq in enumerate(F_NOISE):
            s_f = np.array([np.exp(np.interp(math.log(fq), np.log(fgrid), np.log(s)))
                            for s in s_pts])
            s_fl = np.maximum(s_f - s_w, 0.0)
            fl_g = np.interp(grid, ph_pts[o2], np.sqrt(s_fl[o2]), period=1.0)
            sx[i] = ((np.mean(h_g * fl_g)) ** 2 + np.mean(h_g ** 2 * sw_g)) / (2 * np.pi * fq) ** 2
        return sx, h_g

    sx_l, hg_l = node_sx(h_load, s_load, fl)
    sx_o, hg_o = node_sx(h_out, s_out, fo)
    sx = 30 * sx_l + 30 * sx_o
    # a phase buffer's input: ph0 alone, its mean and its slope at its rising crossings
    win = (t > t_lo) & (t < t_first)
    v_cm = float(np.mean(p["v(ph0)"][win]))
    edges = waves.crossings(t, p["v(ph0)"], v_cm, "rise", t_from=t_lo, t_to=t_first)
    slew = float(np.median([np.interp(e + 2e-12, t, p["v(ph0)"]) -
                            np.interp(e - 2e-12, t, p["v(ph0)"]) for e in edges]) / 4e-12)
    info = {"f0": f0, "f_base": f_base, "period": period, "h_load_rms": float(np.sqrt(np.mean(hg_l ** 2))),
            "h_out_rms": float(np.sqrt(np.mean(hg_o ** 2))),
            "h_load_max": float(np.abs(h_load[1]).max()), "in_slew": slew, "v_cm": v_cm}
    return sx, info


# ---- the ramp --------------------------------------------------------------------------------------

def ramp(t0, t1, w0, w1, coef0, f_a1, f_b1):
    """V_CTRL through a 165 C ramp from t0 to t1, the band fixed: the lock point at each
    temperature (s its share of the ramp).

    f(V, T) = q0(V) + s (a + b (V - V_MID0)), s = (T - t0) / (t1 - t0): q0 is the parabola at
    t0, a and b come from the band's two runs at t1 (V_A1, V_B1). V_LO and V_HI move linearly
    between the ends' windows; the pump's figures too."""
    q0 = np.poly1d(coef0)
    d_a = f_a1[1] - q0(f_a1[0])
    d_b = f_b1[1] - q0(f_b1[0])
    b = (d_b - d_a) / (f_b1[0] - f_a1[0])
    a = d_a - b * (f_a1[0] - w0["v_mid"])
    rows = []
    for s in np.linspace(0, 1, RAMP_POINTS):
        temp = t0 + s * (t1 - t0)
        coef = np.array(coef0, dtype=float)
        coef[-1] += s * (a - b * w0["v_mid"])
        coef[-2] += s * b
        v_lo = w0["v_lo"] + s * (w1["v_lo"] - w0["v_lo"])
        v_hi = w0["v_hi"] + s * (w1["v_hi"] - w0["v_hi"])
        v = solve_v(coef, F_OUT, v_lo, v_hi)
        kvco = float(np.polyval(np.polyder(coef), v))
        margin = min(v - v_lo, v_hi - v)
        rows.append({"s": s, "temp": temp, "v": v, "kvco": kvco, "margin": margin})
    return rows


def bw_score(bw_hz):
    """How near the bandwidth row's bounds: below 1 means outside."""
    return min(bw_hz / 4e6, 8e6 / bw_hz)


# ---- main ----------------------------------------------------------------------------------------

def main():
    global K, NET, CORNER
    argparse.ArgumentParser(description="Tamsel bench model").parse_args()
    CORNER = c = spice.corner()
    head = spice.header()
    NET = net = spice.netlist()
    K = mlock.rtl_constants()
    t0 = c["temp"]
    t1 = T_ENDS[1] if t0 < 0.5 * sum(T_ENDS) else T_ENDS[0]
    run_name = (f"bench model, signoff sim signoff/tamsel.toml model --corner {c['name']} "
                f"--at temp={t0:g}, {date.today().isoformat()}")
    log(f"corner {c['name']}, {t0:g} C (ramp to {t1:g} C), vdda {c['vdd']} V, "
        f"vddd {c['vdd_logic']} V")
    rec = {"corner": c["name"], "temp": t0, "run": run_name}

    # the window here; at the other end, vhold's levels there (beside the window) and this
    # end's comparator offsets (window.measure's held deck is held_levels' here: its plot is
    # read, not run again)
    there = Side(lambda: held_levels(osc.header_at(t1), net, c, "there"))
    w0 = window.measure(spice.workdir() / "window", head, net)
    w1 = other_window(w0, held_levels(head, net, c, "here",
                                      ran=spice.workdir() / "window" / "window_held.sp"),
                      there.result())
    for key in ("v_lo", "v_mid", "v_hi", "v_a", "v_b"):
        rec[key] = w0[key]
    log(f"window {t0:g} C: V_LO {w0['v_lo']:.4f} V_MID {w0['v_mid']:.4f} V_HI {w0['v_hi']:.4f}; "
        f"{t1:g} C: V_LO {w1['v_lo']:.4f} V_HI {w1['v_hi']:.4f} (vhold's levels there)")

    # iband at every band and level, then the oscillator at band 8 and V_MID (the search's
    # first count; beside the control points) and at a second point across 2.5 GHz from it
    levels = (w0["v_a"], w0["v_mid"], w0["v_b"])
    points_run = []
    band8 = Side(lambda: osc_freq(NET, 8, w0["v_mid"], "band8"))
    ib = osc.control_points(NET, range(16), levels, tag="points", plot=points_run,
                            saves=["v(vbp)"] + [f"v(vbn{i})" for i in range(5)])
    runs = {}

    def ran_at(band, v, f):
        runs[iband_at(ib, levels, band, v)] = f
        log(f"oscillator: band {band} at {v:.4f} V runs {f / 1e9:.5f} GHz")
        return f

    f8 = ran_at(8, w0["v_mid"], band8.result())
    target = F_OUT * (REACH if f8 < F_OUT else 1 / REACH)
    i_target = ib[(8, w0["v_mid"])] * (target / f8) ** (1 / ALPHA_GUESS)
    second = min(ib, key=lambda key: abs(math.log(ib[key] / i_target)))
    ran_at(*second, osc_freq(NET, *second, "second", f_guess=min(F_GUESS, 0.9 * target)))
    pre = calibrate(log_fit(runs), ib, levels, w0)

    # the ISF run at the lock point that those two predict: its settled frequency before the
    # kicks checks the prediction and joins the fit, and it is the control path's base run
    def isf_at(cal):
        v = round(cal["v_lock"], 6)
        sx, inf = isf_and_array_noise(NET, cal["band"], v, head, net)
        i_here = iband_at(ib, levels, cal["band"], v)
        err = inf["f_base"] / float(log_fit(runs)(i_here)) - 1
        runs[i_here] = inf["f_base"]
        inf.update({"band": cal["band"], "v": v, "check": err})
        return sx, inf

    # beside it, what needs its band and point alone: the control path's df/dvbn run there and
    # the ramp's two runs in its band at the other end
    def vbn_at(cal):
        return Side(lambda: vbn_freq(NET, cal["band"], round(cal["v_lock"], 6)))

    def ramp_runs(k):
        return [Side(lambda v=v, tag=tag: osc_freq(NET, k, w1[v], tag, temp=t1))
                for v, tag in (("v_a", "ramp_a"), ("v_b", "ramp_b"))]

    vbn, ramps = vbn_at(pre), ramp_runs(pre["band"])
    sx_arr, info = isf_at(pre)
    cal = calibrate(log_fit(runs), ib, levels, w0)
    # again at the lock point of the fit that holds it, where the band moves or the check misses
    if cal["band"] != pre["band"] or abs(info["check"]) > CHECK_MAX:
        log(f"the ISF run at band {pre['band']} is {100 * info['check']:.3f} % off the fit; "
            f"the fit with it puts the lock at band {cal['band']}, {cal['v_lock']:.4f} V: "
            "the ISF run again there")
        print(f"spline_check_first_pct = {100 * info['check']:.4f}")
        # the runs beside it again there (the ramp's where the band moved)
        vbn.drop()
        vbn = vbn_at(cal)
        if cal["band"] != pre["band"]:
            for r in ramps:
                r.drop()
            ramps = ramp_runs(cal["band"])
        sx_arr, info = isf_at(cal)
        cal = calibrate(log_fit(runs), ib, levels, w0)
        if cal["band"] != info["band"]:
            raise ModelError("the band search does not settle on one band as runs are added")
    print(f"spline_check_pct = {100 * info['check']:.4f}")
    if abs(info["check"]) > CHECK_MAX:
        raise ModelError(f"the ISF run's frequency is {100 * info['check']:.3f} % off the fit of "
                         f"the runs before it (at most {100 * CHECK_MAX:.1f} %)")
    fit = log_fit(runs)
    band, code, v_lock, kvco, coef0 = (cal[k] for k in ("band", "code", "v_lock", "kvco", "coef"))
    for k in cal["searched"]:
        log(f"search: band {k} at V_MID, {float(fit(ib[(k, w0['v_mid'])])) / 1e9:.5f} GHz "
            f"(fit), count {cal['counts'][k]}")
    print(f"band_code = {band}")
    print(f"search_count = {cal['count']}")
    if cal["no_band"]:
        raise ModelError(f"no band: the best band {band} counts {cal['count']}")
    inside = [k for k in range(16) if min(runs) <= ib[(k, w0["v_mid"])] <= max(runs)]
    rec["band_f_mid_hz"] = {k: float(fit(ib[(k, w0["v_mid"])])) for k in inside}
    rec["lock_band"] = band
    print(f"trim_count_diff = {cal['diff']}")
    print(f"trim_code = {code}")
    rec.update({"f_va_hz": cal["f"][0], "f_vb_hz": cal["f"][2], "trim_count_diff": cal["diff"],
                "pump_code": code})
    print(f"v_lock_v = {v_lock:.4f}")
    print(f"kvco_ghz_per_v = {kvco / 1e9:.4f}")
    rec.update({"v_lock": v_lock, "kvco_hz_per_v": kvco})
    log(f"noise runs at band {info['band']}, {info['v']:.4f} V ({1e3 * (info['v'] - v_lock):+.2f} "
        "mV from the lock point)")

    # side by side from here: what needs the band, the trim's code and the lock point, each
    # taken where the bench prints it
    hd1 = osc.header_at(t1)
    pump_run = Side(lambda: pump_noise(head, net, c, code, v_lock))
    filter_run = Side(lambda: filter_noise(head, net))
    phbuf_run = Side(lambda: phbuf_noise(head, net, info["v_cm"], info["in_slew"]))
    # the filter at both ends one after the other: both decks are lpf_ac
    lpf_ends = Side(lambda: (filter_figures(head, net), filter_figures(hd1, net)))
    icp_run = Side(lambda: icp_codes(head, net, [k for k in (code - 1, code, code + 1,
                                                             pump.MID_CODE) if 0 <= k <= 7],
                                     v_lock))
    pfd_run = Side(lambda: pfd_figures(head, net, c, code, w0["v_mid"], "this"))

    # noise densities
    ctrl, spots, detail = control_noise(
        NET, info["band"], info["v"], info["f_base"], vbn.result(), kvco,
        line_slopes(points_run[0], levels, info["band"], info["v"]))

    # the ramp (the band at the other end, its two runs beside the ISF run) and the V_CTRL
    # delay at its last lock point, beside what follows
    def other_end():
        f_a1, f_b1 = (r.result() for r in ramps)
        rows = ramp(t0, t1, w0, w1, coef0, (w1["v_a"], f_a1), (w1["v_b"], f_b1))
        return rows, ctrl_lag_at(NET, band, round(rows[-1]["v"], 6), detail, t1)
    ramp_run = Side(other_end)
    log(f"probe weights: df/dvbn {detail['df_dvbn'] / 1e9:.4f} GHz/V (five lines together), "
        f"df/dvbp {detail['df_dvbp'] / 1e9:.4f} GHz/V")
    for fs, v in spots.items():
        print(f"ctrl_nv_rthz_{fs / 1e6:g}mhz = {1e9 * v:.2f}")
    mhz = f"{osc.F_LAG / 1e6:g}mhz"
    print(f"ctrl_lag_{mhz}_deg = {detail['lag_deg']:.2f}")
    print(f"ctrl_gain_{mhz}_rel = {detail['gain_rel']:.4f}")
    print(f"ctrl_delay_ns = {1e9 * detail['delay_s']:.3f}")
    tau0 = detail["delay_s"]
    rec["ctrl_delay_s"] = tau0
    print(f"isf_h_load_rms_ps_per_fc = {info['h_load_rms'] * 1e-3:.4f}")
    print(f"isf_h_out_rms_ps_per_fc = {info['h_out_rms'] * 1e-3:.4f}")
    fp, sp = pump_run.result()
    ff, sf = filter_run.result()
    phbuf_sx, sigma_pb, f3_pb = phbuf_run.result()
    print(f"phbuf_edge_jitter_fs = {1e15 * sigma_pb:.2f}")
    print(f"phbuf_noise_bw_ghz = {f3_pb / 1e9:.2f}")

    # pump, filter, PFD at both ends
    pm0, pm1 = lpf_ends.result()
    pm0["icp"] = icp_run.result()
    pf0 = pfd_run.result()
    icp = pm0["icp"][code]
    gain0 = pfd_gain(pf0, icp)
    rec.update({"icp_a": pm0["icp"], "r_ohm": pm0["r"],
                "c1_f": pm0["c1"], "c2_f": pm0["c2"], "pfd_gain": gain0, "band_settle_s": None})
    print(f"icp_r_v = {pm0['icp'][pump.MID_CODE] * pm0['r']:.4f}")
    print(f"icp_chosen_ua = {1e6 * icp:.3f}")
    print(f"pfd_pump_gain = {gain0:.4f}")
    print(f"pfd_offset_ps = {1e12 * pf0['q_offset_c'] / icp:.2f}")
    print(f"perr_threshold_ns = {1e9 * pf0['perr_threshold_s']:.2f}")
    # the other end: the filter measured; Icp there from Icp * R, a ratio of rppd by design
    # (design review R3; the pump bench's icp_r_v holds it within 1 % over both ends), and the
    # PFD-pump gain taken as this end's (not measured there: CI's time)
    pm1["icp"] = {k: x * pm0["r"] / pm1["r"] for k, x in pm0["icp"].items()}
    gain1 = gain0

    tau = {0.0: tau0}                    # the V_CTRL delay; the other end's after the ramp

    def loop_at(k_code, kv, s=0.0):
        ic = (1 - s) * pm0["icp"][k_code] + s * pm1["icp"][k_code]
        delay = tau[0.0] if s == 0 else (1 - s) * tau[0.0] + s * tau[1.0]
        return Loop(ic, (1 - s) * gain0 + s * gain1, (1 - s) * pm0["r"] + s * pm1["r"],
                    (1 - s) * pm0["c1"] + s * pm1["c1"], (1 - s) * pm0["c2"] + s * pm1["c2"], kv,
                    delay_s=delay)

    loop0 = loop_at(code, kvco)
    for dk, name in ((-1, "m1"), (1, "p1")):
        kk = code + dk
        if 0 <= kk <= 7:
            lp = loop_at(kk, kvco)
            print(f"bw_mhz_code_{name} = {lp.bandwidth_hz() / 1e6:.3f}")
            print(f"peaking_db_code_{name} = {lp.peaking_db():.3f}")

    # the ramp: the band at the other end
    rows, lag1 = ramp_run.result()
    tau[1.0] = lag1["delay_s"]
    print(f"ctrl_delay_ns_other_end = {1e9 * tau[1.0]:.3f}")
    log(f"V_CTRL delay at {t1:g} C: lag {lag1['lag_deg']:.2f} deg, gain {lag1['gain_rel']:.4f} "
        f"at {osc.F_LAG / 1e6:g} MHz (this end's probe weights); along the ramp linear in T")
    for r in rows:
        r["loop"] = loop_at(code, r["kvco"], r["s"])
    margin = min(r["margin"] for r in rows)
    print(f"ramp_margin_mv = {1e3 * margin:.2f}")
    print(f"ramp_v_end_v = {rows[-1]['v']:.4f}")
    c_tot = pm0["c1"] + pm0["c2"]
    dv_dt = abs(rows[-1]["v"] - rows[0]["v"]) / RAMP_FAST_S
    print(f"ramp_phase_err_ps = {1e12 * c_tot * dv_dt * T_REF / (gain0 * icp):.4f}")
    points = [("trim", loop0)] + [(f"ramp {r['temp']:.0f} C", r["loop"]) for r in rows]
    scored = [(bw_score(lp.bandwidth_hz()), name, lp) for name, lp in points]
    worst = min(scored, key=lambda x: x[0])
    print(f"bw_mhz = {worst[2].bandwidth_hz() / 1e6:.3f}")
    peak = max(points, key=lambda x: x[1].peaking_db())
    print(f"peaking_db = {peak[1].peaking_db():.3f}")
    log(f"bandwidth: trim point {loop0.bandwidth_hz() / 1e6:.3f} MHz, worst at {worst[1]}; "
        f"peaking worst at {peak[0]}")
    print(f"bw_mhz_trim = {loop0.bandwidth_hz() / 1e6:.3f}")
    print(f"peaking_db_trim = {loop0.peaking_db():.3f}")
    print(f"phase_margin_deg = {loop0.phase_margin_deg():.2f}")
    # the step response at the trim point: 100 ps of reference step, as model_match takes it
    edges = loop0.edge_response(STEP_S, STEP_CYCLES) / STEP_S
    late = np.nonzero(np.abs(edges - 1) > STEP_BAND)[0]
    if late.size and late[-1] == STEP_CYCLES - 1:
        raise ModelError(f"the step response is not within {100 * STEP_BAND:g} % of the step "
                         f"after {STEP_CYCLES} reference cycles")
    print(f"step_overshoot_pct = {100 * (edges.max() - 1):.2f}")
    print(f"step_settle_cycles = {int(late[-1]) + 1 if late.size else 0}")

    # lock time
    steps = mlock.sequence_s(K, cal["n_search"] + 2)
    acq = mlock.Acquisition(np.poly1d(coef0), gain0 * icp, pm0["r"], pm0["c1"], pm0["c2"],
                            pf0["perr_threshold_s"], delay_s=tau0)
    try:
        cyc = [acq.run(w0["v_mid"], th, K, max_cycles=ACQ_MAX)[0]
               for th in np.arange(ACQ_PHASES) / ACQ_PHASES]
    except mlock.LockError as err:
        # the model's loop does not lock: the row fails on the bound, the other rows stand
        print(f"model bench: acquisition: {err}; lock_us is printed as that bound",
              file=sys.stderr)
        cyc = [ACQ_MAX]
    t_acq = max(cyc) * T_REF + (mlock.SYNC + 1) * 2 * T_REF
    t_lock = sum(steps.values()) + t_acq
    log("lock time: " + ", ".join(f"{k} {v * 1e6:.3f} us" for k, v in steps.items()) +
        f", acquisition {t_acq * 1e6:.3f} us (reference cycles {min(cyc)} to {max(cyc)})")
    print(f"lock_us = {t_lock * 1e6:.3f}")
    print(f"acq_us = {t_acq * 1e6:.3f}")

    duty = pf0["overlap_s"] / T_REF
    sp_w = sp[-1]
    pump_si = mnoise.loglog(fp, duty ** 2 * np.maximum(sp - sp_w, 0) + duty * sp_w)
    zero = lambda f: np.zeros_like(np.asarray(f, dtype=float))  # noqa: E731
    dens = {"array_sx": mnoise.loglog(F_NOISE, sx_arr), "control_sv": ctrl["control"],
            "bias_sv": ctrl["bias"], "filter_sv": mnoise.loglog(ff, sf), "pump_si": pump_si,
            "pfd_sx": zero, "div_sx": phbuf_sx, "phbuf_sx": phbuf_sx}
    s_phi = mnoise.output_noise(loop0, F_NOISE, dens)
    jit = mnoise.jitter_by_source(F_NOISE, s_phi)
    for k in mnoise.SOURCES:
        print(f"jitter_{k}_ps = {1e12 * jit[k]:.4f}")
    print(f"jitter_ps = {1e12 * jit['total']:.4f}")

    folder = spice.workdir()
    (folder / "model_params.json").write_text(json.dumps(rec, indent=1, default=float))
    (folder / "phase_noise.json").write_text(json.dumps({
        "run": run_name, "corner": c["name"], "temp": t0, "f": list(F_NOISE),
        "s_phi": {k: list(map(float, v)) for k, v in s_phi.items()},
        "jitter_ps": {k: 1e12 * v for k, v in jit.items()}}, indent=1))
    for line in spice.cost_lines():
        print(line)


K = NET = CORNER = None

if __name__ == "__main__":
    try:
        main()
    except (ModelError, mlock.LockError, osc.OscError, spice.SpiceError, waves.WaveError,
            pump.BenchError, ValueError, KeyError, IndexError) as err:
        print(f"model bench failed: {first_failure(err)}", file=sys.stderr)
        sys.exit(1)
    finally:
        # side runs still going when the bench ends on an error
        spice.stop_all()
