"""Bench `fbpath`: the feedback path (divin, div2 x 2, cml2cmos, div4) and the PFD.

Run through signoff (make bench BLOCK=fbpath CORNER=tt); reads $SIGNOFF_HEADER and
$SIGNOFF_NETLIST (the cells divin, div2, cml2cmos, div4, pfd and the kit's standard cells they
use), works in $SIGNOFF_DIR, and prints 'name = number' lines at the run's corner and
temperature. Any simulation that fails, or a waveform that cannot be measured, raises: no
figure is printed from a failed run.

What it measures:
  divin_cin_ff     divin's input capacitance a side, differential drive at 2.5 GHz (.ac)
  ratio_2g5        input frequency over output frequency of the whole chain at 2.5 GHz
  fmax_ghz         highest frequency of FREQS_GHZ up to which every listed frequency from
                   2.5 GHz divides by 16 (each a transistor run of the whole chain)
  fmin_ghz         lowest frequency of FREQS_GHZ down to which every listed one divides
  fail_count       listed frequencies that do not divide by 16
  in_swing_pp_v    the swing a side at divin's input in the 2.5 GHz run (peak to peak), a check
                   of the source: it must be SWING within 15 %, or the bench fails
  in_cm_v          the common mode at divin's input in the 2.5 GHz run
  hi_fail_count    of HI_FREQS_GHZ, the frequencies that do not divide by 16 at the array's
                   largest swing, SWING_HI (no row; printed for the design notes)
  div_power_mw     divin + both div2 at 2.5 GHz, their three 20 uA references included
  c2c_power_mw     cml2cmos at 2.5 GHz (625 MHz in), both supplies (it takes no reference)
  div4_power_mw    div4 at 2.5 GHz (156.25 MHz out), into 20 fF
  pfd_reset_ps     the PFD's reset pulse: the narrower of up and dn with ref and fb aligned
  pfd_lead_ps      up width less dn width with ref 200 ps ahead of fb (200 ideally)
  pfd_lag_ps       dn width less up width with ref 200 ps behind fb (200 ideally)
  pfd_gain_err_pct the larger error of lead and lag against 200 ps, in %

The array-like source: the output stage of the array as built (cells/abuf.spice; vco group's
design notes, For the other groups). Each side is a sine on the load node, centred 0.2 V below
vdda, into an npn13G2 emitter follower with the array's 0.19 mA sink (0.6 of its 0.3 mA tail)
and its 10 fF of output wire besides divin. The array's outputs swing only 0.14 to 0.36 V peak
to peak a side (0.28 to 0.72 V differential), nearly sinusoidal, around vdda - 0.2 V - V_BE;
the plan's 0.9 to 1.1 V is not reached. The rows are measured at the smallest swing,
SWING = 0.14 V; the follower sets the common mode at the run's own supply and V_BE, as the
array does (in_cm_v: 1.30 V at ss -40 degC to 1.72 V at ff 125 degC, 2026-12-20). At divin:
peak slope 2 pi f 0.07 V = 2.0 V/ns at 4.5 GHz, far under the follower's fall slew
0.19 mA / ~15 fF.
A shorter list at the largest swing, SWING_HI = 0.36 V, checks that nothing fails with more
drive (hi_fail_count).
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402
import waves  # noqa: E402

# The listed input frequencies (GHz). 3.75 GHz is the highest frequency that the band search
# can apply (1.5 x 2.5 GHz until the vco group measures the top band at V_MID); 4.5 GHz is that
# plus 20 % for the divider's own wiring once drawn. 1.5 GHz is below the bottom band at V_MID
# (2.5 GHz / 1.045^8 = 1.76 GHz).
FREQS_GHZ = (1.5, 2.0, 2.5, 3.0, 3.75, 4.5, 5.0, 6.0)
F_NOM = 2.5e9
# Time steps an input cycle. The notes ask 50 for frequency; at 50 the kit's npn13G2 (VBIC with
# self-heating) stops some runs with 'timestep too small' (doc/failures.md, fbpath): 100 runs.
STEPS = 100
SWING = 0.14         # array-like source: V a side, peak to peak: the array's smallest (band 0,
                     # ss -40 degC; vco group's design notes, For the other groups)
SWING_HI = 0.36      # the array's largest (the top bands, hot)
HI_FREQS_GHZ = (1.5, 2.5, 4.5)  # listed frequencies run again at SWING_HI
V_LOAD = 0.2         # the array's load nodes: mid level below vdda (output cm vdda - 0.2 V - V_BE)
I_FOLLOWER = 0.19e-3  # the array's follower sink: 0.6 of its 0.3 mA tail (cells/abuf.spice)
C_WIRE_SRC = 10e-15  # the array output's wire to its phase buffer or divin (vco group, Sizing)
SWING_TOL = 0.15     # the source's swing at divin must be SWING within 15 %
C_WIRE = 5e-15       # wire on each CML net of the chain until drawn
C_FB = 20e-15        # div4's load: the pfd's fb pin and the fbclk wire to the logic
C_UPDN = 5e-15       # the pfd's load on up and dn: one level shifter's input
# Chain run: rst falls after R_CYC input cycles; edges are judged from CHECK_CYC on, over
# N_OUT whole output periods, in a window of 16 (N_OUT + 1) + TAIL_CYC cycles.
R_CYC, CHECK_CYC, N_OUT, TAIL_CYC = 8, 24, 5, 4
T_REF = 6.4e-9       # 156.25 MHz
PFD_SKEW = 200e-12


class BenchError(RuntimeError):
    """A figure that could not be measured."""


def supplies():
    return ("vdda vdda 0 {vdd}\n"       # array-like source only
            "vdiv vdiv 0 {vdd}\n"       # divin, div2 x 2 and their references
            "vcca vcca 0 {vdd}\n"       # cml2cmos, 2.5 V side and its reference
            "vccd vccd 0 {vdd_logic}\n"  # cml2cmos, 1.2 V side
            "vd4 vd4 0 {vdd_logic}\n")  # div4


def source(f, swing):
    a = swing / 2
    return (f"vsp cpk vdda sin({-V_LOAD} {a} {f:.6g} 0 0 0)\n"
            f"vsn cnk vdda sin({-V_LOAD} {-a} {f:.6g} 0 0 0)\n"
            "xfp vdda cpk ap 0 npn13G2 Nx=1\nxfn vdda cnk an 0 npn13G2 Nx=1\n"
            f"ifp ap 0 {I_FOLLOWER}\nifn an 0 {I_FOLLOWER}\n"
            f"cwp ap 0 {C_WIRE_SRC}\ncwn an 0 {C_WIRE_SRC}\n")


def chain(f, swing, head, net, name):
    """The whole divider chain at input frequency f and source swing: deck and its input period."""
    T = 1.0 / f
    t_rst = R_CYC * T
    t_need = (CHECK_CYC + 16 * (N_OUT + 1) + TAIL_CYC) * T
    # The run is halted ('stop when') just past t_need, short of its end time t_end. ngspice
    # stops runs of the kit's npn13G2 with 'timestep too small' on the step that lands on a
    # breakpoint near the end, tstop or a 'stop when time > t' (doc/failures.md, fbpath); the
    # stop is therefore taken on a ramp node, which sets no breakpoint. On the stop ngspice
    # prints 'Too many iterations without convergence' and 'tran simulation interrupted': both
    # mean only that the stop was reached (the run is checked to reach t_need).
    t_end = t_need + 4 * T
    vecs = "v(out) v(ap) v(an) v(c3p) v(c3n) i(vdiv) i(vcca) i(vccd) i(vd4)"
    deck = (f"* fbpath chain at {f / 1e9:g} GHz\n{head}\n{net}\n{supplies()}{source(f, swing)}"
            "ir1 vdiv ib1 20u\nir2 vdiv ib2 20u\nir3 vdiv ib3 20u\n"
            "xin ap an c1p c1n ib1 vdiv 0 divin\n"
            "xd1 c1p c1n c2p c2n ib2 vdiv 0 div2\n"
            "xd2 c2p c2n c3p c3n ib3 vdiv 0 div2\n"
            "xc2c c3p c3n c4 vcca vccd 0 cml2cmos\n"
            "xd4 c4 out rst vd4 0 div4\n"
            + "".join(f"cw_{n} {n} 0 {C_WIRE}\n" for n in
                      ("c1p", "c1n", "c2p", "c2n", "c3p", "c3n"))
            + f"cfb out 0 {C_FB}\n"
            f"vrst rst 0 pwl(0 {{vdd_logic}} {t_rst:.6g} {{vdd_logic}} {t_rst + 50e-12:.6g} 0)\n"
            f"vclk tclk 0 pwl(0 0 {t_end:.6g} 1)\n"
            ".options method=trap\n"
            f".control\nstop when v(tclk) > {t_need / t_end:.6f}\n"
            f"tran {T / STEPS:.6g} {t_end:.6g} 0 {T / STEPS:.6g}\n"
            f"write {name}.raw {vecs}\n.endc\n.end\n")
    return deck, T, t_need


def divides(t, out, T, vl):
    """True when out has N_OUT whole periods of 16 input cycles each in the checked window."""
    try:
        edges = waves.crossings(t, out, vl / 2, "rise", t_from=CHECK_CYC * T)
    except waves.WaveError:
        return False, None  # no edge at all: the chain does not divide
    if edges.size < N_OUT + 1:
        return False, None
    per = np.diff(edges[:N_OUT + 1]) / T
    ok = bool(np.all(np.abs(per - 16.0) < 0.25))
    return ok, edges[:N_OUT + 1]


def run_chain(f, head, net, c, swing=SWING, want_power=False):
    name = f"chain_{f / 1e9:g}ghz" + ("" if swing == SWING else f"_{swing:g}v")
    deck, T, t_need = chain(f, swing, head, net, name)
    plots, log = spice.run(deck, name)
    p = plots[0]
    t = p["time"]
    if "condition met: stop" not in log or t[-1] < t_need - T:
        raise BenchError(f"{name}: the run ended at {t[-1]:.4g} s, short of {t_need:.4g} s")
    ok, _ = divides(t, p["v(out)"], T, c["vdd_logic"])
    res = {"ok": ok}
    if want_power:
        # over whole input cycles: N_OUT output periods when the chain divides
        t0, t1 = CHECK_CYC * T, (CHECK_CYC + 16 * N_OUT) * T
        try:
            res["ratio"] = f / waves.frequency(p["time"], p["v(out)"], c["vdd_logic"] / 2,
                                               t_from=t0)
        except waves.WaveError:
            res["ratio"] = 0.0  # the output does not toggle: printed, and the row fails
        vdd = np.full_like(t, c["vdd"])
        vl = np.full_like(t, c["vdd_logic"])
        res["div_mw"] = 1e3 * waves.supply_power(t, vdd, p["i(vdiv)"], t0, t1)
        res["c2c_mw"] = 1e3 * (waves.supply_power(t, vdd, p["i(vcca)"], t0, t1)
                               + waves.supply_power(t, vl, p["i(vccd)"], t0, t1))
        res["div4_mw"] = 1e3 * waves.supply_power(t, vl, p["i(vd4)"], t0, t1)
        # the source's swing and common mode at divin's input, over the same window
        w = (t >= t0) & (t <= t1)
        ap, an = p["v(ap)"][w], p["v(an)"][w]
        res["in_swing"] = 0.5 * ((ap.max() - ap.min()) + (an.max() - an.min()))
        res["in_cm"] = waves.mean_over(t, 0.5 * (p["v(ap)"] + p["v(an)"]), t0, t1)
        if abs(res["in_swing"] - swing) > SWING_TOL * swing:
            raise BenchError(f"{name}: divin's input swings {res['in_swing']:.3f} V a side, "
                             f"not {swing:g} V: the source is not the array's output")
    return res


def cin(head, net, c):
    """divin's input capacitance a side at 2.5 GHz, driven differentially at the array's level."""
    deck = (f"* divin input capacitance\n{head}\n{net}\n{supplies()}"
            # the array-like source's operating point, with the AC drive on the collector sines
            f"vsp cpk vdda dc {-V_LOAD} ac 0.5\nvsn cnk vdda dc {-V_LOAD} ac 0.5 180\n"
            "xfp vdda cpk ap0 0 npn13G2 Nx=1\nxfn vdda cnk an0 0 npn13G2 Nx=1\n"
            f"ifp ap0 0 {I_FOLLOWER}\nifn an0 0 {I_FOLLOWER}\n"
            "vmp ap0 ap 0\nvmn an0 an 0\n"
            "ir1 vdiv ib1 20u\nxin ap an c1p c1n ib1 vdiv 0 divin\n"
            + "".join(f"cw_{n} {n} 0 {C_WIRE}\n" for n in ("c1p", "c1n")) +
            f".ac lin 1 {F_NOM} {F_NOM}\n.save v(ap) i(vmp)\n.end\n")
    plots, _ = spice.run(deck, "divin_cin")
    p = plots[0]
    v = complex(p["v(ap)"][0])
    i = complex(p["i(vmp)"][0])
    if abs(v) < 1e-3:
        raise BenchError("divin_cin: no AC drive reached divin's input")
    y = i / v  # current into divin's input over its voltage
    return y.imag / (2 * np.pi * F_NOM) * 1e15


def pfd(head, net, c):
    """Three PFDs side by side: aligned, ref leading by PFD_SKEW, ref lagging by PFD_SKEW."""
    vl = c["vdd_logic"]
    edge = 40e-12
    n_cyc = 8
    src = ""
    cases = {"al": (0.0, 0.0), "ld": (0.0, PFD_SKEW), "lg": (PFD_SKEW, 0.0)}
    for k, (dr, df) in cases.items():
        for name, d in (("ref", dr), ("fb", df)):
            src += (f"v{name}_{k} {name}_{k} 0 pulse(0 {{vdd_logic}} {1e-9 + d:.6g} {edge} {edge} "
                    f"{T_REF / 2 - edge:.6g} {T_REF:.6g})\n")
        src += (f"x{k} ref_{k} fb_{k} up_{k} dn_{k} vddd 0 pfd\n"
                f"cu_{k} up_{k} 0 {C_UPDN}\ncd_{k} dn_{k} 0 {C_UPDN}\n")
    deck = (f"* pfd\n{head}\n{net}\nvddd vddd 0 {{vdd_logic}}\n{src}"
            ".options method=trap\n"
            f".tran 1p {n_cyc * T_REF + 0.37e-9:.6g} 0 2p\n"
            ".save " + " ".join(f"v(up_{k}) v(dn_{k})" for k in cases) + "\n.end\n")
    plots, _ = spice.run(deck, "pfd")
    p = plots[0]
    t = p["time"]
    t_from = 1e-9 + 3 * T_REF - 0.5e-9  # skip the first cycles

    def widths(v):
        r = waves.crossings(t, v, vl / 2, "rise", t_from=t_from)
        fl = waves.crossings(t, v, vl / 2, "fall", t_from=r[0])
        n = min(r.size, fl.size)
        if n < 3:
            raise BenchError(f"pfd: {n} pulses, 3 needed")
        return np.mean(fl[:n] - r[:n])

    w = {k: (widths(p[f"v(up_{k})"]), widths(p[f"v(dn_{k})"])) for k in cases}
    out = {"pfd_reset_ps": 1e12 * min(w["al"]),
           "pfd_lead_ps": 1e12 * (w["ld"][0] - w["ld"][1]),
           "pfd_lag_ps": 1e12 * (w["lg"][1] - w["lg"][0])}
    out["pfd_gain_err_pct"] = 100 * max(abs(out["pfd_lead_ps"] - 1e12 * PFD_SKEW),
                                        abs(out["pfd_lag_ps"] - 1e12 * PFD_SKEW)) / (1e12 * PFD_SKEW)
    return out


def main():
    head = spice.header()
    net = spice.netlist()
    c = spice.corner()
    for cell in ("divin", "div2", "cml2cmos", "div4", "pfd", "sg13g2_dfrbp_1"):
        if f".subckt {cell} " not in net.lower():
            raise BenchError(f"cell {cell} is missing from $SIGNOFF_NETLIST")
    fig = {}
    fig["divin_cin_ff"] = cin(head, net, c)
    passed = {}
    for fg in FREQS_GHZ:
        f = fg * 1e9
        r = run_chain(f, head, net, c, want_power=(f == F_NOM))
        passed[fg] = r["ok"]
        if f == F_NOM:
            fig["ratio_2g5"] = r["ratio"]
            fig["div_power_mw"] = r["div_mw"]
            fig["c2c_power_mw"] = r["c2c_mw"]
            fig["div4_power_mw"] = r["div4_mw"]
            fig["in_swing_pp_v"] = r["in_swing"]
            fig["in_cm_v"] = r["in_cm"]
    passed_hi = {fg: run_chain(fg * 1e9, head, net, c, swing=SWING_HI)["ok"]
                 for fg in HI_FREQS_GHZ}
    up = [fg for fg in FREQS_GHZ if fg >= F_NOM / 1e9]
    down = [fg for fg in reversed(FREQS_GHZ) if fg <= F_NOM / 1e9]
    fmax = 0.0
    for fg in up:
        if not passed[fg]:
            break
        fmax = fg
    fmin = max(FREQS_GHZ)  # printed when even 2.5 GHz fails: the row fails
    for fg in down:
        if not passed[fg]:
            break
        fmin = fg
    fig["fmax_ghz"] = fmax
    fig["fmin_ghz"] = fmin
    fig["fail_count"] = sum(1 for v in passed.values() if not v)
    fig["hi_fail_count"] = sum(1 for v in passed_hi.values() if not v)
    fig.update(pfd(head, net, c))
    for fg in FREQS_GHZ:
        print(f"# {fg:g} GHz, {SWING:g} V pp a side: {'divides by 16' if passed[fg] else 'FAILS'}")
    for fg in HI_FREQS_GHZ:
        print(f"# {fg:g} GHz, {SWING_HI:g} V pp a side: "
              f"{'divides by 16' if passed_hi[fg] else 'FAILS'}")
    for k, v in fig.items():
        print(f"{k} = {v:.6g}")
    for line in spice.cost_lines():
        print(line)


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, waves.WaveError, BenchError) as e:
        print(f"fbpath: {e}", file=sys.stderr)
        sys.exit(1)
