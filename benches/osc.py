"""The oscillator group on transistors: its deck, its frequency and its control-path noise.

The array, model, loop and preset benches share this code (never results). Every deck holds the
bias cell (design review R15), banddac, replica and array, with the 30 phase buffers each into
its 30 fF picker load, fed from {vdd} and {vdd_logic}, and the top netlist's other loads on the
outputs: divin's input on every output pair (a divin_dummy on each pair that a divin placed in
`extra` does not take; on ph0 and ph15 it stands for divin, whose input it matches within 0.5 %)
and the sampler's converter input on every output (a sampler_dummy on each output that a sampler
placed in `extra` does not take):

    osc.deck(cells, band=8, vctrl=1.25, t_stop=4e-9)       -> deck text
    osc.frequency(cells, 8, 1.25, tag="b8_mid")             -> Hz, settled, mode -2 checked
    osc.measure(cells, 8, 1.25, tag="b8_mid")               -> (Hz, read window, plot)
    osc.ctrl_noise(cells, 8, 1.25, [1e6, 3e6, 1e7, 3e7])    -> {Hz: V/rtHz at V_CTRL}
    osc.control_points(cells, range(16), [0.85, 1.25])      -> {(band, V): iband in A}
    osc.band_settle(cells, 4, 8, 1.25, weights)             -> (s up, s down, trace)

cells is $SIGNOFF_NETLIST's text (spice.netlist()); the header is the corner's
($SIGNOFF_HEADER), with its temperature replaced where temp is given. Each block has its own
analog source, so that benches can read its power: vdda (array), vdda_rep (replica), vdda_dac
(banddac), vdda_bias (bias); vddd feeds the logic-level parts; vdda_dum and vddd_dum feed the
dummies. The dummies' cells come from cells/ when the netlist lacks them (they are loads at the
bench's boundary, as in bench ring).

The array's tail lines and its load bias pass through 0 V sources (vs_vbp, vs_vbn0..4) between
the replica and the array; ctrl_noise offsets them in two short transients to weigh the two
lines' effect on frequency, and otherwise they are plain wires.
"""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402
import waves  # noqa: E402

C_PICKER = 30e-15            # F, picker load on every phase buffer (specification, Definitions)
T_KICK = 0.1e-9              # s, the kick that starts a run with the rings enabled
T_SETTLE = 1.0e-9            # s, a kick-started run settles in ~1 ns (0.2 % by 1 ns)
N_MEAS = 4                   # whole periods read by frequency()
TOL = 0.02                   # largest spread of the read periods, share of the period
F_LOWEST = 1.2e9             # Hz, below every band at every corner (run length of frequency())
DV_SENSE = 5e-3              # V, step of vbp and of the tail lines in ctrl_noise's weighing runs
F_LAG = 6e6                  # Hz, the loop's bandwidth: ctrl_noise reports the path's lag there
BIAS_PINS = ("ib_rep", "ib_dac", "ib_cp", "ib_win", "ib_hold", "ib_div0", "ib_div1", "ib_div2")
IB_RANGE = (10e-6, 40e-6)    # A, the bias cell's output when it runs (15 to 28.4 uA seen)

PH = [f"ph{k}" for k in range(30)]
RINGS = range(5)

# Nodes of the deck that other benches probe.
NODES = {
    "phases": PH,                                   # array outputs, mode -2 order
    "clk": [f"clk{k}" for k in range(30)],          # phase buffer outputs (into 30 fF)
    "vctrl": "vctrl",
    "vbp": "vbp",                                   # replica side of the loads' bias
    "vbn": [f"vbn{i}" for i in RINGS],              # replica side of each ring's tail line
    "vbnr": "iband",                                # the tail line, on the replica's diode
    "iband": "iband",                               # -i(vm_iband) is the current into it
    "ivc": "ivc",
    "ring_en": [f"en{i}" for i in RINGS],
    "band": [f"band{k}" for k in range(4)],
    "vref_bias": "vref_bias",                       # the bias cell's bandgap output
    # load nodes of buffer (ring, position): (p, n)
    "load": {(i, j): (f"xarr.l{i}{j}p", f"xarr.l{i}{j}n") for i in RINGS for j in range(3)},
}
SUPPLY_SOURCES = {"array": "vdda", "replica": "vdda_rep", "banddac": "vdda_dac",
                  "bias": "vdda_bias"}
DUMMY_CELLS = ("divin_dummy", "sampler_dummy")
OP_GMIN = "noopiter gminfactor=3"   # deck(op_gmin=True): gmin stepping at once, steps of 3
# ngspice's words when a run's operating point fails
OP_FAILED = ("transient op failed", "operating point could not be simulated")
NOTES = []                          # runs made again without KLU, for the bench to print


class OscError(RuntimeError):
    """A run of the oscillator group that cannot give its figure."""


def header_at(temp=None):
    """The corner's header, its .temp replaced by temp (degC) where given."""
    text = spice.header()
    if temp is None:
        return text
    new, n = re.subn(r"(?im)^\s*\.temp\s+\S+\s*$", f".temp {temp:g}", text)
    if n != 1:
        raise OscError(f"the header holds {n} .temp lines; one is expected")
    return new


def _source(name, node, value):
    """A bench voltage source: a number, or a PWL / PULSE string as given."""
    if isinstance(value, str):
        return f"{name} {node} 0 {value}"
    return f"{name} {node} 0 {float(value):.6f}"


def band_sources(band, vl="{vdd_logic}", edge=100e-12):
    """vband0..3: a fixed code, or a schedule [(t, code), ...] of codes from time t on, each
    bit changing over edge (a register's output through its wire)."""
    if isinstance(band, (int, np.integer)):
        return [f"vband{k} band{k} 0 {vl if (int(band) >> k) & 1 else 0}" for k in range(4)]
    sched = sorted((float(t), int(c)) for t, c in band)
    if not sched or sched[0][0] > 0:
        raise OscError(f"band schedule {band!r} must start at t = 0")
    out = []
    for k in range(4):
        pts = [f"0 {vl if (sched[0][1] >> k) & 1 else 0}"]
        for (t0, c0), (t1, c1) in zip(sched[:-1], sched[1:]):
            a, b = (c0 >> k) & 1, (c1 >> k) & 1
            pts.append(f"{t1:.6g} {vl if a else 0}")
            pts.append(f"{t1 + edge:.6g} {vl if b else 0}")
        out.append(f"vband{k} band{k} 0 pwl({' '.join(pts)})")
    return out


def control_lines(band, vctrl, vl="{vdd_logic}"):
    """Supplies, the bias cell, band bits, V_CTRL, banddac and replica (no ring sources)."""
    s = ["vdda vdda 0 {vdd}", "vdda_rep vdd_rep 0 {vdd}", "vdda_dac vdd_dac 0 {vdd}",
         "vdda_bias vdd_bias 0 {vdd}", f"vddd vddd 0 {vl}"]

    # bias cell: replica and banddac take theirs through ammeters, the rest into consumers'
    # NMOS diodes
    pins = []
    for p in BIAS_PINS:
        if p in ("ib_rep", "ib_dac"):
            pins.append(p)
        elif p == "ib_div0":
            # divin's own diode (its xm0): the divin_dummies mirror this line, as in the top
            pins.append(f"w_{p}")
            s.append(f"xd_{p} w_{p} w_{p} 0 0 sg13_hv_nmos w=4u l=0.45u")
        else:
            pins.append(f"w_{p}")
            s.append(f"xd_{p} w_{p} w_{p} 0 0 sg13_hv_nmos w=16u l=2u")
    s.append(f"vbias_en bias_en 0 {vl}")
    s.append(f"xbias bias_en {' '.join(pins)} vref_bias vdd_bias vddd 0 bias")
    s.append("vm_ibrep ib_rep ibr 0")
    s.append("vm_ibdac ib_dac ibd 0")

    s.append(_source("vctl", "vctrl", vctrl) + ("" if isinstance(vctrl, str) else " ac 1"))
    s += band_sources(band, vl)

    # iband through an ammeter: the band + V_CTRL current that sets every tail
    s.append("xrep vctrl iband ivc en0 en1 en2 en3 en4 ibr vbp vbn0 vbn1 vbn2 vbn3 vbn4 "
             "vdd_rep vddd 0 replica")
    s.append("vm_iband iband iband_dac 0")
    s.append("xdac band0 band1 band2 band3 ibd ivc iband_dac vdd_dac vddd 0 banddac")
    return s


def output_loads(extra=()):
    """The top netlist's loads on the array outputs besides the phase buffers, as instance lines:
    a divin_dummy on each output pair (ph k, ph k+15) that no divin in extra takes, and a
    sampler_dummy on each output that no sampler in extra takes (a sampler line's ap, bp and bep
    nets: its converters' inputs). Raises OscError on such a line with too few nets or on an
    input that is not an array output."""
    pairs, taken = set(), set()
    for line in extra:
        f = [x.lower() for x in line.split()]
        if not f or f[-1] not in ("divin", "sampler"):
            continue
        need, ins = (7, (1, 2)) if f[-1] == "divin" else (13, (1, 3, 5))
        if len(f) < need:
            raise OscError(f"{f[-1]} line with {len(f) - 2} nets, {need - 2} expected: {line!r}")
        for i in ins:
            if f[i] not in PH:
                raise OscError(f"{f[-1]} input {f[i]} is not an array output")
        if f[-1] == "divin":
            pairs.add(PH.index(f[1]) % 15)
        else:
            taken.update(f[i] for i in ins)
    s = [f"xdd{k} {PH[k]} {PH[k + 15]} w_ib_div0 vdd_dum 0 divin_dummy"
         for k in range(15) if k not in pairs]
    s += [f"xsd{k} {PH[k]} vddd_dum 0 sampler_dummy" for k in range(30) if PH[k] not in taken]
    return s


def dummy_cells(cells):
    """The dummies' subcircuits that the netlist lacks, read from cells/."""
    out = []
    for name in spice.missing_cells(cells, DUMMY_CELLS):
        path = spice.ROOT / "cells" / f"{name}.spice"
        if not path.is_file():
            raise OscError(f"{path} is missing")
        out.append(path.read_text())
    return "\n".join(out)


def deck(cells, *, band, vctrl, t_stop, step=8e-12, temp=None, rings="on", extra=(),
         saves=(), title="osc", analysis=None, offsets=None, kick=True, op_gmin=False,
         klu=False):
    """The oscillator group on transistors with a transient (or the given analysis line).

    band: a code, or a schedule [(t, code), ...]. vctrl: volts, or a PWL / PULSE string.
    rings "on": every ring_en high and, with kick, a 0.1 mA, 40 ps kick into ring 0's load
    node at T_KICK starts the array (on the schematic, no noise starts it; without the kick
    the array stays at its balanced operating point). rings "off": no ring_en source; the
    caller's extra lines must drive en0..en4 (and kick if it wants one).
    offsets {"vbp": V, "vbn": V}: the array's vbp, or every tail line, that much above the
    replica's (ctrl_noise's weighing runs); otherwise 0.
    op_gmin: the operating point by gmin stepping from the start, in steps of 3 (OP_GMIN; the
    plain Newton attempt fails on this group at every corner and end, and steps of 10 take
    longer to the same point); off by default.
    klu: KLU as the linear solver (never with a .noise); off by default.
    """
    if klu and analysis is not None and ".noise" in analysis.lower():
        raise OscError("KLU with .noise: the noise deck takes the default solver")
    offsets = dict(offsets or {})
    if set(offsets) - {"vbp", "vbn"}:
        raise OscError(f"offsets on {sorted(offsets)}: only vbp and vbn can be offset")
    if rings not in ("on", "off"):
        raise OscError(f"rings must be 'on' or 'off', not {rings!r}")
    missing = spice.missing_cells(cells, ("array", "replica", "banddac", "phbuf", "bias",
                                          "lvlup"))
    if missing:
        raise OscError(f"the netlist lacks cells {', '.join(missing)}")
    if rings == "off":
        driven = {tok.lower() for line in extra for tok in line.split()[1:3]}
        undriven = [n for n in NODES["ring_en"] if n not in driven]
        if undriven:
            raise OscError(f"rings='off' but extra drives no {', '.join(undriven)}")
    vl = "{vdd_logic}"
    s = [f"* {title}: oscillator group", header_at(temp), cells, dummy_cells(cells)]
    s += control_lines(band, vctrl, vl)
    if rings == "on":
        s += [f"ven{i} en{i} 0 {vl}" for i in RINGS]
        if kick:
            s.append(f"ikick xarr.l00p 0 pulse(0 0.1m {T_KICK:.4g} 10p 10p 40p)")

    # the array's bias lines through 0 V sources (offset in ctrl_noise's weighing runs)
    s.append(f"vs_vbp vbp_a vbp {offsets.get('vbp', 0.0):g}")
    s += [f"vs_vbn{i} vbn_a{i} vbn{i} {offsets.get('vbn', 0.0):g}" for i in RINGS]
    s.append("xarr " + " ".join(PH) + " vbp_a " + " ".join(f"vbn_a{i}" for i in RINGS)
             + " vdda 0 array")
    for k in range(30):
        s.append(f"xpb{k} {PH[k]} {PH[(k + 15) % 30]} clk{k} vdda vddd 0 phbuf")
        s.append(f"cpk{k} clk{k} 0 {C_PICKER:g}")
    # the top netlist's other loads, on their own supplies
    s += ["vdda_dum vdd_dum 0 {vdd}", f"vddd_dum vddd_dum 0 {vl}"] + output_loads(extra)
    s += list(extra)

    # rshunt: 1 TOhm from every node to ground, a guard for the operating point at the
    # temperature ends (doc/failures.md, vco)
    s.append(".options method=trap rshunt=1e12" + (" klu" if klu else "")
             + (f" {OP_GMIN}" if op_gmin else ""))
    if analysis is None:
        s.append(f".tran {step:.4g} {t_stop:.6g} 0 {step:.4g}")
        sv = {"v(ph0)", "v(ph15)", "i(vm_ibrep)", "i(vm_ibdac)", "i(vm_iband)"} | set(saves)
        s.append(".save " + " ".join(sorted(sv)))
    else:
        s.append(analysis)
    s.append(".end")
    return "\n".join(s) + "\n"


def check_bias(plot, where):
    """The bias cell runs: replica's and banddac's references inside IB_RANGE."""
    for src in ("vm_ibrep", "vm_ibdac"):
        i = float(np.mean(plot[f"i({src})"]))
        if not IB_RANGE[0] <= i <= IB_RANGE[1]:
            raise OscError(f"{where}: the bias cell gives {1e6 * i:.2f} uA on {src}; "
                           f"{1e6 * IB_RANGE[0]:.0f} to {1e6 * IB_RANGE[1]:.0f} uA expected")


def phase_positions(t, plot, t_from, t_to):
    """Each phase's rising crossing as a share of ph0's period it falls in, averaged."""
    d0 = plot["v(ph0)"] - plot["v(ph15)"]
    tc0 = waves.crossings(t, d0, 0.0, "rise", t_from=t_from, t_to=t_to)
    if tc0.size < 3:
        raise OscError("fewer than three ph0 edges to read the phases in")
    pos = np.zeros((tc0.size - 1, 30))
    for k in range(30):
        d = plot[f"v({PH[k]})"] - plot[f"v({PH[(k + 15) % 30]})"]
        tk = waves.crossings(t, d, 0.0, "rise", t_from=tc0[0], t_to=tc0[-1])
        for i, (a, b) in enumerate(zip(tc0[:-1], tc0[1:])):
            inside = tk[(tk >= a) & (tk < b)]
            if inside.size != 1:
                raise OscError(f"ph{k} rises {inside.size} times in one period of ph0")
            pos[i, k] = (inside[0] - a) / (b - a)
    return pos.mean(axis=0)


def check_mode(pos, where):
    """Mode -2: phK+1 rises T/30 after phK, for every K, going once around the circle."""
    order = list(np.argsort(pos))
    if order != list(range(30)):
        raise OscError(f"{where}: the array is not in mode -2: phases rise in the order {order}")
    waves.circular_dnl(pos, 1.0)
    steps = np.mod(np.diff(np.concatenate((pos, pos[:1]))), 1.0) * 30
    if steps.min() < 0.5 or steps.max() > 1.5:
        raise OscError(f"{where}: phase steps {steps.min():.2f} to {steps.max():.2f} LSB: "
                       "not mode -2's even 12 degree spacing")


def plateau(plot, t_a, t_b, where, tol=TOL, n_meas=N_MEAS, mode=True):
    """Frequency over the last n_meas periods in [t_a, t_b], their spread within tol; mode -2
    checked over the same periods when mode. Returns (f, first edge, last edge)."""
    t = plot["time"]
    d0 = plot["v(ph0)"] - plot["v(ph15)"]
    tc = waves.crossings(t, d0, 0.0, "rise", t_from=t_a, t_to=t_b)
    if tc.size < n_meas + 2:
        raise OscError(f"{where}: {tc.size} rising edges in the settled window; "
                       f"{n_meas + 2} are needed (the array is not oscillating)")
    tc = tc[-(n_meas + 1):]
    f = n_meas / (tc[-1] - tc[0])
    per = np.diff(tc)
    if per.max() - per.min() > tol / f:
        raise OscError(f"{where}: periods spread {1e12 * (per.max() - per.min()):.2f} ps "
                       "over the read window: not settled")
    if mode:
        check_mode(phase_positions(t, plot, tc[0], tc[-1]), where)
    return f, tc[0], tc[-1]


def run_length(f_guess, n_meas=N_MEAS):
    """Stop time of a kick-started run read over n_meas periods (20 % below f_guess allowed)."""
    return T_SETTLE + (n_meas + 1.5) / (0.8 * f_guess)


def measure(cells, band, vctrl, *, tag, temp=None, f_guess=F_LOWEST / 0.8, step=None,
            extra=(), saves=(), folder=None, n_meas=N_MEAS, offsets=None, op_gmin=False,
            klu=False):
    """One kick-started transient: (settled frequency, its read window, the plot), mode -2
    checked. step defaults to 50 a period of f_guess, at most 8 ps; the run lasts
    run_length(f_guess); op_gmin as deck()'s. klu: KLU, and the same deck again with the
    default solver when its operating point fails (noted in NOTES)."""
    if step is None:
        step = min(8e-12, 1.0 / (50 * f_guess))
    t_stop = run_length(f_guess, n_meas)
    sv = sorted({f"v({p})" for p in PH} | set(saves))

    def run(solver):
        d = deck(cells, band=band, vctrl=vctrl, t_stop=t_stop, step=step, temp=temp,
                 extra=extra, saves=sv, offsets=offsets, title=f"osc run {tag}",
                 op_gmin=op_gmin, klu=solver)
        return spice.run(d, f"osc_{tag}" + ("" if solver or not klu else "_noklu"),
                         folder=folder)[0]
    plots = (without_klu_on_op_failure(run, lambda: NOTES.append(
        f"# {tag}: the operating point failed with KLU: run again without"))
             if klu else run(False))
    where = f"band {band}, V_CTRL {vctrl}" + (f", offsets {offsets}" if offsets else "")
    check_bias(plots[0], where)
    f, w0, w1 = plateau(plots[0], T_SETTLE, t_stop, where, n_meas=n_meas)
    return f, (w0, w1), plots[0]


def without_klu_on_op_failure(run, note):
    """run(True), with KLU; note() and run(False) once more if its operating point failed."""
    try:
        return run(True)
    except spice.SpiceError as err:
        if not any(w in str(err).lower() for w in OP_FAILED):
            raise
        note()
        return run(False)


def frequency(cells, band, vctrl, *, tag, temp=None, f_guess=F_LOWEST / 0.8, step=None,
              extra=(), folder=None, n_meas=N_MEAS):
    """Settled output frequency (Hz) of one kick-started transient, mode -2 checked."""
    return measure(cells, band, vctrl, tag=tag, temp=temp, f_guess=f_guess, step=step,
                   extra=extra, folder=folder, n_meas=n_meas)[0]


def ctrl_noise(cells, band, vctrl, freqs, *, temp=None, folder=None, detail=None,
               points_per_decade=20, f_guess=F_LOWEST / 0.8, f_base=None, step=None,
               op_gmin=False, noise=True, klu=False):
    """.noise of the V_CTRL-to-tail path at (band, vctrl), referred to V_CTRL: {Hz: V/rtHz}.

    The array's frequency moves with its tail lines (vbn0..4) and with its loads' bias (vbp),
    both of which the replica sets from the band + V_CTRL current. Short transients weigh
    them: the base, then the tail lines and then vbp offset by DV_SENSE (the 0 V sources
    between replica and array) give df/dvbn and df/dvbp. The three runs share f_guess, so
    that their read windows match; f_base, when given, is the base frequency as
    measure(cells, band, vctrl, f_guess=f_guess, step=step) gave it in the caller's own run. The .noise
    output is a probe, the weighted sum of the two lines (one behavioural source that loads
    nothing), so its noise referred to the input source vctl is the path's frequency noise
    over its gain from V_CTRL: the density at V_CTRL that the loop sees. The array's own
    devices are in the deck but reach the lines only through their gates' capacitance; their
    noise is the array's line of the jitter estimate, not this one. The densities at freqs
    are read off one sweep at points_per_decade (log-log interpolation); detail, a dict,
    receives the weights, the base frequency, the probe's gain from V_CTRL (Hz/V, a small-
    signal Kvco), the whole sweep (Hz, V/rtHz) and, from an .ac of the same probe over the
    same sweep, the path's phase lag (degrees) and gain at F_LAG against its lowest point
    (f_ac_lo, lag_deg_at_f_lag, gain_rel_at_f_lag). op_gmin, deck()'s, goes to every run;
    klu, measure()'s, to the transients (the .noise deck keeps the default solver).
    noise False: the .ac alone (its response is the same with or without the .noise), detail
    without the sweep and gain_hz_per_v, and None returned.
    """
    freqs = sorted(float(f) for f in freqs)
    if not freqs or freqs[0] <= 0:
        raise OscError(f"frequencies {freqs!r}: positive values are needed")
    if f_base is None:
        f_base = measure(cells, band, vctrl, tag=f"noise_b{band}_base", temp=temp,
                         folder=folder, f_guess=f_guess, step=step, op_gmin=op_gmin,
                         klu=klu)[0]
    sens = {}
    for which in ("vbn", "vbp"):
        f1 = measure(cells, band, vctrl, tag=f"noise_b{band}_{which}", temp=temp,
                     folder=folder, f_guess=f_guess, step=step,
                     offsets={which: DV_SENSE}, op_gmin=op_gmin, klu=klu)[0]
        sens[which] = (f1 - f_base) / DV_SENSE
    if detail is not None:
        detail.update({"f0": f_base, "df_dvbn": sens["vbn"], "df_dvbp": sens["vbp"]})

    # probe: df = df/dvbn x mean of the five lines + df/dvbp x vbp (Hz)
    probe = (f"bprobe probe 0 v=({sens['vbn'] / 5:.6e})*(v(vbn0)+v(vbn1)+v(vbn2)+v(vbn3)"
             f"+v(vbn4))+({sens['vbp']:.6e})*v(vbp)")
    lo = freqs[0] / 1.5
    hi = freqs[-1] * 1.5
    sweep = f"dec {points_per_decade} {lo:.4g} {hi:.4g}"
    d = deck(cells, band=band, vctrl=vctrl, t_stop=1e-9, temp=temp, extra=[probe],
             title=f"osc control-path noise, band {band}",
             analysis=(f".noise v(probe) vctl {sweep}\n" if noise else "") + f".ac {sweep}",
             op_gmin=op_gmin)
    plots, _ = spice.run(d, f"osc_noise_b{band}", folder=folder)
    spec = [p for p in plots if "inoise_spectrum" in p]
    if noise and not spec:
        raise OscError(".noise wrote no input-referred spectrum")
    ac = [p for p in plots if "v(probe)" in p and "inoise_spectrum" not in p]
    if not ac:
        raise OscError(".ac wrote no response of the probe")
    if noise:
        fr = np.real(spec[0]["frequency"])
        dens = np.abs(spec[0]["inoise_spectrum"])
        onoise = np.abs(spec[0]["onoise_spectrum"]) if "onoise_spectrum" in spec[0] else None
        if fr.size < 2 or not np.all(np.isfinite(dens)) or np.any(dens <= 0):
            raise OscError(".noise gave no usable input-referred density")
        if fr[0] > freqs[0] * 1.0001 or fr[-1] < freqs[-1] * 0.9999:
            raise OscError(f".noise swept {fr[0]:g} to {fr[-1]:g} Hz, short of the asked range")
    fa = np.real(ac[0]["frequency"])
    h = np.asarray(ac[0]["v(probe)"])
    if fa.size < 2 or fa[-1] < F_LAG * 0.9999 or np.real(h[0]) <= 0:
        raise OscError(".ac gave no usable V_CTRL-to-frequency response up to F_LAG")
    lag = -np.degrees(np.unwrap(np.angle(h)) - np.angle(h[0]))
    if detail is not None:
        if noise:
            detail["sweep"] = (fr, dens)
            if onoise is not None:
                detail["gain_hz_per_v"] = float(np.median(onoise / dens))
        # V_CTRL to frequency: phase lag (deg) and gain over the sweep's lowest point, at F_LAG
        detail["f_ac_lo"] = float(fa[0])
        detail["lag_deg_at_f_lag"] = float(np.interp(np.log(F_LAG), np.log(fa), lag))
        detail["gain_rel_at_f_lag"] = float(np.interp(np.log(F_LAG), np.log(fa), np.abs(h))
                                            / np.abs(h[0]))
    if not noise:
        return None
    ld = np.interp(np.log(freqs), np.log(fr), np.log(dens))
    return {f: float(np.exp(v)) for f, v in zip(freqs, ld)}


T_HOLD = 60e-9               # s, each (band, level) point of control_points()
T_AVG = 4e-9                 # s, read over the end of each hold
IB_SETTLED = 1e-3            # largest change of iband between the last two reads of a hold


def control_points(cells, bands, levels, *, temp=None, folder=None, tag="points", saves=(),
                   rings_off_for=0, plot=None):
    """iband (A) at every (band, level): bias, banddac and replica alone (their DC point does
    not depend on the array, which loads the tail lines and vbp only with gates), in one
    transient that steps through the points, each held T_HOLD and read over its last T_AVG
    (a transient, not .dc: the kit's npn13G2 makes every DC point fall back to gmin stepping
    at 125 C). Returns {(band, level): amperes}; raises unless each read has settled.
    The rings are off (ring_en low) for the first rings_off_for points, on after; plot, a list,
    receives the run's plot (with the vectors in saves)."""
    missing = spice.missing_cells(cells, ("replica", "banddac", "bias", "lvlup"))
    if missing:
        raise OscError(f"the netlist lacks cells {', '.join(missing)}")
    points = [(b, v) for v in levels for b in bands]
    sched = [(i * T_HOLD, b) for i, (b, _) in enumerate(points)]
    pwl = ["0 {:.6f}".format(points[0][1])]
    for i in range(1, len(points)):
        if points[i][1] != points[i - 1][1]:
            t = i * T_HOLD
            pwl += [f"{t:.6g} {points[i - 1][1]:.6f}", f"{t + 50e-12:.6g} {points[i][1]:.6f}"]
    t_stop = len(points) * T_HOLD
    s = [f"* oscillator control path: iband at {len(points)} points", header_at(temp), cells]
    s += control_lines(sched, f"pwl({' '.join(pwl)})")
    if rings_off_for:
        t_on = rings_off_for * T_HOLD
        s += [f"ven{i} en{i} 0 pwl(0 0 {t_on:.6g} 0 {t_on + 50e-12:.6g} {{vdd_logic}})"
              for i in RINGS]
    else:
        s += [f"ven{i} en{i} 0 {{vdd_logic}}" for i in RINGS]
    s.append(".options method=trap rshunt=1e12")
    s.append(f".tran 0.2n {t_stop:.6g} 0 1n")
    s.append(".save " + " ".join(sorted({"i(vm_iband)", "i(vm_ibrep)", "i(vm_ibdac)",
                                         "v(vctrl)"} | set(saves))))
    s.append(".end")
    plots, _ = spice.run("\n".join(s) + "\n", f"osc_{tag}", folder=folder)
    p = plots[0]
    if plot is not None:
        plot.append(p)
    check_bias(p, "control points")
    t, i = p["time"], -p["i(vm_iband)"]
    out = {}
    for k, pt in enumerate(points):
        t1 = (k + 1) * T_HOLD
        now = waves.mean_over(t, i, t1 - T_AVG, t1)
        before = waves.mean_over(t, i, t1 - 2 * T_AVG, t1 - T_AVG)
        if now <= 0 or abs(now - before) > IB_SETTLED * abs(now):
            raise OscError(f"iband at band {pt[0]}, V_CTRL {pt[1]:.3f} V: {1e6 * now:.3f} uA, "
                           f"{1e6 * before:.3f} uA {T_AVG * 1e9:.0f} ns earlier: not settled")
        out[pt] = float(now)
    return out


T_STEP_AT = 5e-9             # s, band_settle(): the code steps here, and back T_SPAN later
T_SPAN = 200e-9              # s, time each code is held in band_settle()
SETTLE_TOL = 4e-4            # share of the frequency: a tenth of a search count (design review R16)


def band_settle(cells, band_from, band_to, vctrl, weights, *, temp=None, folder=None,
                tag="settle"):
    """Settling of the frequency after a band step (design review R16): (t_up, t_down, trace).

    Bias, banddac and replica in a transient whose band code steps band_from -> band_to at
    T_STEP_AT and back T_SPAN later. The array is not in this run: a whole-array transient
    needs steps of 8 ps or less (the kit's npn13G2 in ngspice), ~25 000 of them here, while
    the array answers its lines within a few periods. Its gates (0.25 pF a tail line, 0.45 pF
    on vbp, against the replica's own 1 pF and 1.2 pF) are missing from the lines, which
    settle a little faster here for it. The frequency's error is taken from the lines:
    df = df/dvbn x (mean tail line - its final value) + df/dvbp x (vbp - its final value), the
    weights as ctrl_noise measured them (weights["df_dvbn"], ["df_dvbp"], ["f0"]). Each step's
    time is the last time after it at which |df| / f0 exceeds SETTLE_TOL, its final value that
    at the end of its hold; trace is (time, |df| / f0 for the step up, for the step down).
    """
    missing = spice.missing_cells(cells, ("replica", "banddac", "bias", "lvlup"))
    if missing:
        raise OscError(f"the netlist lacks cells {', '.join(missing)}")
    t1 = T_STEP_AT
    t2 = T_STEP_AT + T_SPAN
    t_stop = T_STEP_AT + 2 * T_SPAN
    s = [f"* band step {band_from} -> {band_to} and back", header_at(temp), cells]
    s += control_lines([(0, band_from), (t1, band_to), (t2, band_from)], vctrl)
    s += [f"ven{i} en{i} 0 {{vdd_logic}}" for i in RINGS]
    s.append(".options method=trap rshunt=1e12")
    s.append(f".tran 0.1n {t_stop:.6g} 0 0.2n")
    s.append(".save i(vm_iband) i(vm_ibrep) i(vm_ibdac) v(vbp) "
             + " ".join(f"v(vbn{i})" for i in RINGS))
    s.append(".end")
    plots, _ = spice.run("\n".join(s) + "\n", f"osc_{tag}", folder=folder)
    p = plots[0]
    check_bias(p, "band step run")
    t = p["time"]
    vbn = sum(p[f"v(vbn{i})"] for i in RINGS) / 5.0
    vbp = p["v(vbp)"]
    out, errs = [], []
    for a, b in ((t1, t2), (t2, t_stop)):
        end = (t > b - 5e-9) & (t <= b)
        err = np.abs(weights["df_dvbn"] * (vbn - vbn[end].mean())
                     + weights["df_dvbp"] * (vbp - vbp[end].mean())) / weights["f0"]
        w = (t > a) & (t <= b)
        bad = np.nonzero(err[w] > SETTLE_TOL)[0]
        if bad.size == 0:
            raise OscError("band step run: the lines did not move at the step")
        last = t[w][bad[-1]]
        if last > b - 20e-9:
            raise OscError(f"band step run: not settled within {1e9 * (b - a):.0f} ns")
        out.append(float(last - a))
        errs.append(err)
    return out[0], out[1], (t, errs[0], errs[1])
