"""Benches `outputs` and `outputs_match` (--match, mismatch samples): the phase buffer (phbuf)
and the mode sampler (sampler) at one corner.

Run by signoff (`make bench BLOCK=outputs CORNER=tt`), which sets the corner's header and the
cells' netlist.  Every input is a source like the array's output as built (Tamsel VCO design
notes, For the other groups: 0.14 to 0.36 V peak to peak on each side, nearly sinusoidal, around
vdda - 0.2 V - V_BE): an ideal sinusoidal base drive at 2.5 GHz whose high level is
vdd - 0.2 V, into an npn13G2 emitter follower with a 0.2 mA sink and 10 fF of wire on its node
beside the real loads.  So the common mode is vdd - 0.2 V - V_BE - swing / 2 with the kit's own
V_BE at this corner and temperature, and the source impedance is the follower's.

phbuf, at input swings of 0.14, 0.25 and 0.36 V peak to peak on each side, two buffers wired as
in the top netlist (one takes the pair as inp/inn, the other as inn/inp, so each net carries
two buffer inputs as in the top netlist), each into 30 fF (the picker load):
  phbuf_delay_ps         differential rising crossing to out rising through vdd_logic / 2,
                         0.25 V swing, mean of both buffers; taken modulo the period (the
                         output is periodic, so a delay past a whole period reads its
                         remainder), the six delays brought within half a period of their
                         circular mean
  phbuf_delay_spread_ps  largest less smallest delay over the three swings and both buffers
  phbuf_duty_err_pct     largest |duty - 50 %| of out
  phbuf_swing_pct        least (mean high - mean low) of out, as % of vdd_logic, each level
                         taken in the middle of its phase
  phbuf_edge_ps          slowest 20-80 % edge of out
  phbuf_power_mw         largest mean power from both supplies, one buffer, 30 fF included
  phbuf_cin_ff           input capacitance of one buffer's pin at 2.5 GHz: Im(I1 / V1) / omega
                         of its current and voltage over whole periods, largest over inp and
                         inn (a buffer may load either pin or both; the cell of 2026-12-20
                         loads inp only)
  phbuf_gin_us           the conductance Re(I1 / V1) beside it (the DC restore's phase lag),
                         largest over both pins
  phbuf_cin_inp_ff       the capacitance of inp alone
sampler, one instance per adjacent-ring offset: the five modes (24, 96, 168, -120, -48 deg)
and two tests of mode0's decision 8 deg (8.9 ps) either side of the equal-time point, every
source at the least swing (0.14 V), each net also carrying two phase buffers' load as a
capacitor of twice the phbuf_cin_ff that this run measured at that swing:
  sampler_errors         wrong verdicts over the five modes: mode -2 not read (1, 0), or
                         another mode read (1, 0) at any time of the settled window
  sampler_margin_errors  wrong bits in the two decision tests
  sampler_power_mw       mean power of one sampler from both supplies
  sampler_cin_ff         input capacitance of one loaded input (ap), as for phbuf
  sampler_cin_diff_ff    sampler_cin_ff less phbuf's load (its larger pin) at the same 0.14 V swing
Neither cell uses a bias line.  Last, the cost lines (design review R10).
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402
import waves  # noqa: E402

PERIOD = 400e-12          # 2.5 GHz
V_HEAD = 0.2              # V, base drive's high level below vdd (the array's load nodes)
I_FOLLOWER = 0.2e-3       # A, the array's follower sinks carry ~0.1 to 0.3 mA
C_NODE = 10e-15           # F, wire on each array output; the buffers' own loads are real
C_PICKER = 30e-15         # F, specification, Definitions: Picker load
SWINGS = (0.14, 0.25, 0.36)  # V pp a side (Tamsel VCO design notes, For the other groups)
SWING_NOM = 0.25          # V, the swing of phbuf_delay_ps
SWING_SMP = 0.14          # V, the sampler's sources: the least swing
T_STEP = 2e-12            # s, maximum time step (200 steps a cycle)
T_SETTLE = 4e-9           # s, ~3.5 time constants of the inputs' DC restore (tau ~1.2 ns at ss 125 C)
N_MEAS = 8                # periods measured after T_SETTLE
N_SAMPLER = 5             # periods of the sampler's settled window

MODES = (24, 96, 168, -120, -48)              # adjacent-ring offsets, mode -2 first
# (phi, bit, expected): mode0's decision 8 deg (8.9 ps) either side of the equal-time point;
# mode1's path is the same circuit, and the five modes test it at 36 deg either side.
MARGIN_TESTS = ((8, 0, 1), (-8, 0, 0))


class BenchError(RuntimeError):
    """A measurement that cannot give its figure."""


def cml_source(name, swing, delay, c_extra=0.0):
    """A pair {name}p/{name}n like an array output: sinusoidal base drive from vdd - V_HEAD down
    by the swing, follower, sink, wire C (plus c_extra), its differential crossing rising at
    delay (mod the period).  Each drive sits at its mean until it starts, at that delay: so
    every AC-coupled input starts centred (a drive started at another phase leaves its coupling
    capacitor off-centre, which the inputs' DC restore takes several ns to remove).  The
    followers have no self-heating node (selft=0): it moves the common mode by 2 to 3 mV, and
    with it the sampler deck's operating point failed at 125 C under mismatch (Design failures,
    outputs)."""
    mid = f"{{vdd-{V_HEAD}-{swing / 2:g}}}"
    td = delay % PERIOD
    c = C_NODE + c_extra
    return (f"vb{name}p b{name}p 0 sin({mid} {swing / 2:g} {1 / PERIOD:.6g} {td:.6g} 0)\n"
            f"vb{name}n b{name}n 0 sin({mid} {-swing / 2:g} {1 / PERIOD:.6g} {td:.6g} 0)\n"
            f"xq{name}p vsrc b{name}p {name}p 0 npn13G2 Nx=1 selft=0\n"
            f"xq{name}n vsrc b{name}n {name}n 0 npn13G2 Nx=1 selft=0\n"
            f"is{name}p {name}p 0 {I_FOLLOWER:g}\nis{name}n {name}n 0 {I_FOLLOWER:g}\n"
            f"cn{name}p {name}p 0 {c:g}\ncn{name}n {name}n 0 {c:g}\n")


def supplies():
    # vsrc feeds the sources' followers, apart from the cells' vdda and vddd
    return "vdda vdda 0 {vdd}\nvddd vddd 0 {vdd_logic}\nvsrc vsrc 0 {vdd}\n"


def window(t):
    t_to = T_SETTLE + N_MEAS * PERIOD
    if t[-1] < t_to * (1 - 1e-9):
        raise BenchError(f"run ended at {t[-1]:g} s, before {t_to:g} s: truncated")
    return T_SETTLE, t_to


def paired_delays(t_in, t_out):
    """For each input edge, the delay to the first output edge after it (less than a period)."""
    d = []
    for x in t_in:
        later = t_out[t_out > x]
        if later.size == 0:
            continue
        if later[0] - x >= PERIOD:
            raise BenchError(f"no output edge within a period of the input edge at {x:g} s")
        d.append(later[0] - x)
    if len(d) < N_MEAS - 2:
        raise BenchError(f"only {len(d)} output edges follow the {len(t_in)} input edges")
    return np.array(d)


def unwrap(lags):
    """Delays modulo the period, brought within half a period of their circular mean, which is
    taken in [0, PERIOD): a delay near a whole period does not split between ~0 and ~PERIOD."""
    lags = np.asarray(lags, dtype=float)
    ph = float(np.angle(np.mean(np.exp(2j * np.pi * lags / PERIOD))))
    mean = (ph % (2 * np.pi)) / (2 * np.pi) * PERIOD
    return mean + (lags - mean + PERIOD / 2) % PERIOD - PERIOD / 2


def phase_lags(t_in, t_out, least=N_MEAS - 2, what=""):
    """For each input edge, the delay to the first output edge after it, modulo the period and
    unwrapped (unwrap); fewer than least such edges stop the bench.  An output edge more than
    1.1 periods after an input edge is a missing edge (1.1: the DC restore still moves the
    delay by a few ps a period in the window).  what names the reading in an error."""
    said = f"{what}: " if what else ""
    d = []
    for x in t_in:
        later = t_out[t_out > x]
        if later.size == 0:
            continue
        if later[0] - x >= 1.1 * PERIOD:
            raise BenchError(f"{said}no output edge within 1.1 periods of the input edge at "
                             f"{x:g} s")
        d.append((later[0] - x) % PERIOD)
    if len(d) < least:
        raise BenchError(f"{said}only {len(d)} output edges follow the {len(t_in)} input edges")
    return unwrap(d)


def pin_admittance(t, v, i, t0, n_periods):
    """Large-signal input admittance of a pin at the clock's fundamental: Y = I1 / V1, from the
    Fourier components of its voltage and of the current into it over whole periods from t0.
    Returns (C, G): Im(Y) / omega and Re(Y).  (A charge over an edge would count the current
    of the AC-coupled input's DC restore, ~15 uA, as load; over whole periods it averages out.)"""
    t1 = t0 + n_periods * PERIOD
    if t[0] > t0 or t[-1] < t1 * (1 - 1e-9):
        raise BenchError(f"run does not cover {t0:g} to {t1:g} s: truncated")
    g = np.linspace(t0, t1, n_periods * 400, endpoint=False)
    vv = np.interp(g, t, v)
    ii = np.interp(g, t, i)
    e = np.exp(-2j * np.pi * g / PERIOD)
    v1 = np.sum(vv * e)
    if 2 * abs(v1) / g.size < 0.25 * min(SWINGS) / 2:
        raise BenchError(f"the pin's voltage has a fundamental of {2 * abs(v1) / g.size:.3f} V: "
                         "the source does not swing")
    y = np.sum(ii * e) / v1
    return float(y.imag / (2 * np.pi / PERIOD)), float(y.real)


def phbuf_deck(swing):
    t_to = T_SETTLE + N_MEAS * PERIOD
    return (f"* outputs bench: phbuf, swing {swing} V\n{spice.header()}\n{spice.netlist()}\n"
            + supplies() + cml_source("s", swing, 0.0)
            + "vmip sp x1p 0\nvmin sn x1n 0\n"
            "x1 x1p x1n o1 vdda vddd 0 phbuf\nx2 sn sp o2 vdda vddd 0 phbuf\n"
            f"c1 o1 0 {C_PICKER:g}\nc2 o2 0 {C_PICKER:g}\n"
            f".tran {T_STEP:g} {t_to + 20e-12:g} 0 {T_STEP:g}\n"
            ".save v(sp) v(sn) v(o1) v(o2) i(vdda) i(vddd) i(vmip) i(vmin)\n.end\n")


def phbuf_case(swing, corner):
    vl = corner["vdd_logic"]
    plots, _ = spice.run(phbuf_deck(swing), f"phbuf_{swing:g}")
    p = plots[0]
    t = p["time"]
    t0, t1 = window(t)
    diff = p["v(sp)"] - p["v(sn)"]
    in_r = waves.crossings(t, diff, 0.0, "rise", t_from=t0, t_to=t1 - PERIOD)
    in_f = waves.crossings(t, diff, 0.0, "fall", t_from=t0, t_to=t1 - PERIOD)
    res = {"delay": [], "duty": [], "swing": [], "edge": []}
    for out, rise_in, fall_in in (("v(o1)", in_r, in_f), ("v(o2)", in_f, in_r)):
        v = p[out]
        o_r = waves.crossings(t, v, vl / 2, "rise", t_from=t0)
        o_f = waves.crossings(t, v, vl / 2, "fall", t_from=t0)
        d_r = phase_lags(rise_in, o_r)
        phase_lags(fall_in, o_f)           # every falling input edge has its output edge
        res["delay"].append(float(np.mean(d_r)))
        # duty: mean high time over mean period of out
        r_edges = o_r[(o_r > t0) & (o_r < t1)]
        highs = []
        for x in r_edges:
            nxt = o_f[o_f > x]
            if nxt.size:
                highs.append(nxt[0] - x)
        per = waves.periods(t, v, vl / 2, t_from=t0)
        if len(highs) < N_MEAS - 2:
            raise BenchError(f"{out}: too few whole high phases to measure the duty cycle")
        res["duty"].append(100.0 * np.mean(highs) / np.mean(per))
        # settled levels: out in the middle of each high phase and of each low phase
        lows = []
        for x in o_f[(o_f > t0) & (o_f < t1)]:
            nxt = o_r[o_r > x]
            if nxt.size:
                lows.append(float(np.interp(0.5 * (x + nxt[0]), t, v)))
        mids_hi = [float(np.interp(x + 0.5 * h, t, v)) for x, h in zip(r_edges, highs)]
        if len(lows) < N_MEAS - 2 or len(mids_hi) < N_MEAS - 2:
            raise BenchError(f"{out}: too few whole phases to measure the swing")
        res["swing"].append(100.0 * (np.mean(mids_hi) - np.mean(lows)) / vl)
        # 20-80 % edges between the rails
        for lvl_a, lvl_b, kind in ((0.2, 0.8, "rise"), (0.8, 0.2, "fall")):
            ta = waves.crossings(t, v, lvl_a * vl, kind, t_from=t0)
            tb = waves.crossings(t, v, lvl_b * vl, kind, t_from=t0)
            res["edge"].append(float(np.mean(paired_delays(ta, tb))))
    power = (waves.supply_power(t, np.full_like(t, corner["vdd"]), p["i(vdda)"], t0, t1)
             + waves.supply_power(t, np.full_like(t, vl), p["i(vddd)"], t0, t1)) / 2
    cin = pin_admittance(t, p["v(sn)"], p["i(vmin)"], t0, N_MEAS)
    cin_p = pin_admittance(t, p["v(sp)"], p["i(vmip)"], t0, N_MEAS)
    hi_in = float(np.max(p["v(sp)"][t >= t0]))
    lo_in = float(np.min(p["v(sp)"][t >= t0]))
    return res, power, cin, cin_p, hi_in, lo_in


def sampler_cases():
    """(label, phi, kind, bit, expected) for every sampler instance in the deck."""
    cases = [(f"m{i}", phi, "mode", None, None) for i, phi in enumerate(MODES)]
    cases += [(f"t{i}", phi, "margin", bit, exp) for i, (phi, bit, exp) in enumerate(MARGIN_TESTS)]
    return cases


def sampler_run(corner, c_phbuf, probes=False):
    """The sampler deck. With probes, also each instance's three converter outputs and inputs
    (skews, below) as a seventh return value."""
    vl = corner["vdd_logic"]
    t_to = T_SETTLE + N_SAMPLER * PERIOD
    lines = [f"* outputs bench: sampler\n{spice.header()}\n{spice.netlist()}\n", supplies()]
    saves = ["i(vdda)", "i(vddd)", "v(am0p)", "i(vmam0)"]
    if probes:
        saves += [f"v(xs{label}.c{src}) v({src}{label}p)" for label, _, _, _, _ in sampler_cases()
                  for src in ("a", "b", "e")]
    for label, phi, _, _, _ in sampler_cases():
        # B lags A by phi; B one position earlier lags A by phi - 60 degrees
        # each array output also carries two phase buffers (top netlist): their measured load
        for src, dly in (("a", 0.0), ("b", phi / 360.0 * PERIOD), ("e", (phi - 60) / 360.0 * PERIOD)):
            lines.append(cml_source(f"{src}{label}", SWING_SMP, dly, 2 * c_phbuf))
        lines.append(f"vma{label} a{label}p am{label}p 0\n")
        lines.append(f"xs{label} am{label}p a{label}n b{label}p b{label}n e{label}p e{label}n "
                     f"m0{label} m1{label} vdda vddd 0 sampler\n")
        saves += [f"v(m0{label})", f"v(m1{label})"]
    # The flip-flops' stacked nodes float between off devices at DC, as dynamic nodes do; a
    # 1 TOhm shunt on every node (1 pA at 1 V) gives the first time point a solution at ss.
    lines.append(".option rshunt=1e12\n")
    # At ff MOS with wcs passives, 125 C the operating point failed at the sources' followers
    # with the default gmin; 10 pA at 1 V across each junction holds it.
    lines.append(".option gmin=1e-11\n")
    lines.append(f".tran {T_STEP:g} {t_to + 20e-12:g} 0 {T_STEP:g}\n")
    lines.append(".save " + " ".join(saves) + "\n.end\n")
    plots, _ = spice.run("".join(lines), "sampler")
    p = plots[0]
    t = p["time"]
    t0 = T_SETTLE                        # the settled window: the last N_SAMPLER periods
    if t[-1] < t_to * (1 - 1e-9):
        raise BenchError(f"sampler run ended at {t[-1]:g} s: truncated")
    m = t >= t0
    errors = 0
    margin_errors = 0
    codes = {}
    for label, phi, kind, bit, exp in sampler_cases():
        b0 = p[f"v(m0{label})"][m] > vl / 2
        b1 = p[f"v(m1{label})"][m] > vl / 2
        static0 = bool(np.all(b0) or not np.any(b0))
        static1 = bool(np.all(b1) or not np.any(b1))
        if kind == "mode":
            reads_m2 = b0 & ~b1
            if phi == 24:
                wrong = not (static0 and static1 and np.all(reads_m2))
            else:
                wrong = bool(np.any(reads_m2))
            errors += int(wrong)
            codes[phi] = (2 * int(b0[-1]) + int(b1[-1])) if (static0 and static1) else -1
        else:
            bits = b0 if bit == 0 else b1
            static = static0 if bit == 0 else static1
            margin_errors += int(not (static and bool(bits[-1]) == bool(exp)))
    n_modes = len(MODES)
    n_all = len(sampler_cases())
    tw = t[-1]
    power = (waves.supply_power(t, np.full_like(t, corner["vdd"]), p["i(vdda)"], t0, tw)
             + waves.supply_power(t, np.full_like(t, vl), p["i(vddd)"], t0, tw)) / n_all
    cin = pin_admittance(t, p["v(am0p)"], p["i(vmam0)"], t0, N_SAMPLER)
    if not probes:
        return errors, margin_errors, codes, power, cin, n_modes
    # a converter that never switches gives NaN skews: the verdicts above still stand
    skews = {}
    for label, _, _, _, _ in sampler_cases():
        d = {}
        for src in ("a", "b", "e"):
            try:
                d[src] = converter_delay(t, p[f"v({src}{label}p)"], p[f"v(xs{label}.c{src})"],
                                         vl, t0)
            except (waves.WaveError, BenchError) as why:
                print(f"# {label}: converter {src.upper()} gives no delay ({why})")
                d[src] = float("nan")
        skews[label] = (skew(d["a"], d["b"]), skew(d["a"], d["e"]))
    return errors, margin_errors, codes, power, cin, n_modes, skews


# ---- mismatch samples (bench sampler_match) ---------------------------------------------------
def converter_delay(t, v_in, v_out, vdd_logic, t0):
    """Mean delay of one converter over the settled window from t0: from each rising crossing
    of its input through the input's mean over whole periods to the next rising crossing of
    its output through vdd_logic / 2, modulo the period (phase_lags)."""
    t = np.asarray(t, dtype=float)
    v_in = np.asarray(v_in, dtype=float)
    v_out = np.asarray(v_out, dtype=float)
    n = int((t[-1] - t0) / PERIOD * (1 + 1e-9)) if t.size else 0
    if n < 3:
        raise BenchError("converter delay: the settled window holds fewer than 3 periods")
    mid = waves.mean_over(t, v_in, t0, t0 + n * PERIOD)
    t_in = waves.crossings(t, v_in, mid, "rise", t_from=t0, t_to=t0 + (n - 1) * PERIOD)
    t_out = waves.crossings(t, v_out, vdd_logic / 2, "rise", t_from=t0)
    return float(np.mean(phase_lags(t_in, t_out, n - 2, "converter delay")))


def skew(d_ref, d):
    """d less d_ref, two delays taken modulo the period, in [-PERIOD / 2, PERIOD / 2): a pair
    on either side of a whole period is a few ps apart, not nearly a period."""
    return (d - d_ref + PERIOD / 2) % PERIOD - PERIOD / 2


def worst_skew(skews):
    """(label, pair, skew) of the largest |skew| over every instance's two pairs (B and E
    against A, s); pair is 'b' or 'e'."""
    if not skews:
        raise BenchError("no converter skews")
    best = None
    for label, pair in skews.items():
        for name, value in zip(("b", "e"), pair):
            if not np.isfinite(value):
                raise BenchError(f"the skew of {label} {name} is not a number")
            if best is None or abs(value) > abs(best[2]):
                best = (label, name, float(value))
    return best


def buffer_reading(t, v, vl, t0, t1, in_rise):
    """One phase buffer's output v over [t0, t1] in a mismatch sample, where it may not switch.
    It switches when v crosses vl / 2 at least N_MEAS - 2 times each way: then swing_pct is the
    mean of the mid-high-phase levels less that of the mid-low-phase ones (as the bench's
    phbuf_swing_pct), duty_pct its high share, edge the slower 20-80 % edge (NaN when it never
    reaches 20 % or 80 %), delay its lag after the input's rising crossings in_rise (NaN when
    an edge is missing). Otherwise swing_pct is its peak to peak over the window and the rest
    NaN. Percentages are of vl."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size < 3 or v.shape != t.shape or not np.all(np.isfinite(v)):
        raise BenchError("buffer reading: the output is garbled (NaN or a wrong length)")
    if t[0] > t0 or t[-1] < t1 * (1 - 1e-9):
        raise BenchError(f"buffer reading: the run does not cover {t0:g} to {t1:g} s")
    nan = float("nan")
    m = (t >= t0) & (t <= t1)
    out = {"switches": False, "swing_pct": 100.0 * float(np.ptp(v[m])) / vl, "duty_pct": nan,
           "edge": nan, "delay": nan}
    d = v[m] - vl / 2
    ups = np.count_nonzero((d[:-1] < 0) & (d[1:] >= 0))
    downs = np.count_nonzero((d[:-1] > 0) & (d[1:] <= 0))
    if min(ups, downs) < N_MEAS - 2:
        return out
    o_r = waves.crossings(t, v, vl / 2, "rise", t_from=t0, t_to=t1)
    o_f = waves.crossings(t, v, vl / 2, "fall", t_from=t0, t_to=t1)
    highs, mids_hi, lows = [], [], []
    for x in o_r:
        nxt = o_f[o_f > x]
        if nxt.size:
            highs.append(nxt[0] - x)
            mids_hi.append(float(np.interp(x + 0.5 * highs[-1], t, v)))
    for x in o_f:
        nxt = o_r[o_r > x]
        if nxt.size:
            lows.append(float(np.interp(0.5 * (x + nxt[0]), t, v)))
    if min(len(highs), len(lows)) < N_MEAS - 3:
        return out
    out["switches"] = True
    out["swing_pct"] = 100.0 * (np.mean(mids_hi) - np.mean(lows)) / vl
    out["duty_pct"] = 100.0 * float(np.mean(highs)) / float(np.mean(np.diff(o_r)))
    try:
        edges = []
        for lvl_a, lvl_b, kind in ((0.2, 0.8, "rise"), (0.8, 0.2, "fall")):
            ta = waves.crossings(t, v, lvl_a * vl, kind, t_from=t0)
            tb = waves.crossings(t, v, lvl_b * vl, kind, t_from=t0)
            edges.append(float(np.mean(paired_delays(ta, tb))))
        out["edge"] = max(edges)
    except (waves.WaveError, BenchError):
        pass
    try:
        out["delay"] = float(np.mean(phase_lags(np.asarray(in_rise, dtype=float), o_r)))
    except BenchError:
        pass
    return out


def main_match():
    """A mismatch sample: the two phase buffers at the least swing (swing, edges, duty, the
    skew between them), then the sampler deck, its nets loaded by the phase buffers'
    capacitance from that run, with each converter's delay."""
    corner = spice.corner()
    vl = corner["vdd_logic"]
    print(f"# outputs mismatch sample at {corner['name']}, {corner['temp']:g} C, least swing "
          f"{SWING_SMP:g} V")
    p = spice.run(phbuf_deck(SWING_SMP), f"phbuf_{SWING_SMP:g}")[0][0]
    t = p["time"]
    t0, t1 = window(t)
    diff = p["v(sp)"] - p["v(sn)"]
    # each buffer from its own rising input: x2 takes the pair reversed
    ins = (waves.crossings(t, diff, 0.0, "rise", t_from=t0, t_to=t1 - PERIOD),
           waves.crossings(t, diff, 0.0, "fall", t_from=t0, t_to=t1 - PERIOD))
    bufs = [buffer_reading(t, p[node], vl, t0, t1, t_in)
            for node, t_in in (("v(o1)", ins[0]), ("v(o2)", ins[1]))]
    for name, b in zip(("x1", "x2"), bufs):
        if b["switches"]:
            print(f"# phbuf {name}: delay {1e12 * b['delay']:.2f} ps, duty {b['duty_pct']:.2f} %, "
                  f"swing {b['swing_pct']:.2f} %, slower edge {1e12 * b['edge']:.1f} ps")
        else:
            print(f"# phbuf {name} does not switch: {b['swing_pct']:.2f} % peak to peak")
    print(f"phbuf_swing_pct = {min(b['swing_pct'] for b in bufs):.4g}")
    if all(b["switches"] for b in bufs):
        print(f"phbuf_duty_err_pct = {max(abs(b['duty_pct'] - 50.0) for b in bufs):.4g}")
    if all(np.isfinite(b["edge"]) for b in bufs):
        print(f"phbuf_edge_ps = {1e12 * max(b['edge'] for b in bufs):.4g}")
    else:
        print("# phbuf_edge_ps not measured: an output never reaches 20 % or 80 % of vdd_logic")
    if all(np.isfinite(b["delay"]) for b in bufs):
        print(f"phbuf_skew_ps = {1e12 * abs(skew(bufs[0]['delay'], bufs[1]['delay'])):.4g}")
    cin = pin_admittance(t, p["v(sn)"], p["i(vmin)"], t0, N_MEAS)
    cin_p = pin_admittance(t, p["v(sp)"], p["i(vmip)"], t0, N_MEAS)
    c_smp = max(cin[0], cin_p[0])
    errors, margin_errors, codes, _, _, _, skews = sampler_run(corner, c_smp, probes=True)
    for phi, code in codes.items():
        print(f"# sampler at {phi:+d} deg reads "
              + (f"({code >> 1}, {code & 1})" if code >= 0 else "a toggling code"))
    for label, (sb, se) in skews.items():
        print(f"# {label}: converter B less A {1e12 * sb:+.2f} ps, E less A {1e12 * se:+.2f} ps")
    print(f"sampler_errors = {errors}")
    print(f"sampler_margin_errors = {margin_errors}")
    if all(np.isfinite(x) for pair in skews.values() for x in pair):
        label, pair, worst = worst_skew(skews)
        print(f"# largest skew: {label}, {pair.upper()} less A")
        print(f"sampler_skew_ps = {1e12 * worst:.4g}")
    else:
        print("# sampler_skew_ps not measured: a converter never switches")
    for line in spice.cost_lines():
        print(line)


def main():
    corner = spice.corner()
    print(f"# outputs bench at {corner['name']}, {corner['temp']:g} C, vdd {corner['vdd']:g} V, "
          f"vdd_logic {corner['vdd_logic']:g} V")
    print("# bias: phbuf and sampler use no bias line")
    cases = {}
    for sw in SWINGS:
        cases[sw] = phbuf_case(sw, corner)
        res, pw, cin, cin_p, hi_in, lo_in = cases[sw]
        print(f"# phbuf swing {sw:g} V: input {lo_in:.3f} to {hi_in:.3f} V, delays "
              f"{res['delay'][0] * 1e12:.1f} / {res['delay'][1] * 1e12:.1f} ps, duty "
              f"{res['duty'][0]:.1f} / {res['duty'][1]:.1f} %, swing "
              f"{min(res['swing']):.1f} %, edge {max(res['edge']) * 1e12:.1f} ps, power "
              f"{pw * 1e3:.3f} mW, cin inn {cin[0] * 1e15:.2f} / inp {cin_p[0] * 1e15:.2f} fF, "
              f"gin {cin[1] * 1e6:.1f} / {cin_p[1] * 1e6:.1f} uS")
    delays = unwrap([d for sw in SWINGS for d in cases[sw][0]["delay"]])
    nominal = delays[2 * SWINGS.index(SWING_NOM):2 * SWINGS.index(SWING_NOM) + 2]
    out = {
        "phbuf_delay_ps": 1e12 * float(np.mean(nominal)),
        "phbuf_delay_spread_ps": 1e12 * (max(delays) - min(delays)),
        "phbuf_duty_err_pct": max(abs(d - 50.0) for sw in SWINGS for d in cases[sw][0]["duty"]),
        "phbuf_swing_pct": min(s for sw in SWINGS for s in cases[sw][0]["swing"]),
        "phbuf_edge_ps": 1e12 * max(e for sw in SWINGS for e in cases[sw][0]["edge"]),
        "phbuf_power_mw": 1e3 * max(cases[sw][1] for sw in SWINGS),
        "phbuf_cin_ff": 1e15 * max(max(cases[sw][2][0], cases[sw][3][0]) for sw in SWINGS),
        "phbuf_gin_us": 1e6 * max(max(cases[sw][2][1], cases[sw][3][1]) for sw in SWINGS),
        "phbuf_cin_inp_ff": 1e15 * max(abs(cases[sw][3][0]) for sw in SWINGS),
    }
    c_smp = max(cases[SWING_SMP][2][0], cases[SWING_SMP][3][0])
    errors, margin_errors, codes, spower, scin, _ = sampler_run(corner, c_smp)
    for phi, code in codes.items():
        print(f"# sampler at {phi:+d} deg reads "
              + (f"({code >> 1}, {code & 1})" if code >= 0 else "a toggling code"))
    out.update({
        "sampler_errors": errors,
        "sampler_margin_errors": margin_errors,
        "sampler_power_mw": 1e3 * spower,
        "sampler_cin_ff": 1e15 * scin[0],
        "sampler_cin_diff_ff": 1e15 * (scin[0] - c_smp),
    })
    for k, v in out.items():
        print(f"{k} = {v:.4g}" if isinstance(v, float) else f"{k} = {v}")
    for line in spice.cost_lines():
        print(line)


if __name__ == "__main__":
    try:
        main_match() if "--match" in sys.argv[1:] else main()
    except (spice.SpiceError, waves.WaveError, BenchError) as err:
        print(f"outputs bench failed: {err}", file=sys.stderr)
        sys.exit(1)
