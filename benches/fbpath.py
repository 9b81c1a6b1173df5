"""Bench `fbpath`: the feedback path (divin, div2 x 2, cml2cmos, div4) and the PFD.

Run through signoff (make bench BLOCK=fbpath CORNER=tt); prints 'name = number' lines at the
run's corner and temperature, and exits non-zero when a simulation or a measurement fails.

  divin_cin_ff     divin's input capacitance a side at 2.5 GHz (.ac)
  ratio_2g5        input over output frequency of the whole chain at 2.5 GHz
  fmax_ghz         the highest input frequency found dividing by 16: FMAX_HI if it divides,
                   else FMAX_LO (the row's bound) and one bisection step above it; it assumes,
                   as the earlier stepped sweeps showed, that the chain divides at every
                   frequency below one that divides, from 2.5 GHz up
  fmin_ghz         FMIN_GHZ when the chain divides there, else the 2.5 GHz run's frequency
  fail_count       runs of the search that did not divide (informative)
  in_swing_pp_v    the swing a side at divin's input in the 2.5 GHz run: SWING within 15 %, or
                   the bench fails
  in_cm_v          the common mode at divin's input in the 2.5 GHz run
  div_power_mw     divin + both div2 at 2.5 GHz, with the bias cell's three divider outputs
  div_ib_ua        the bias cell's divider reference (ib_div0) in the 2.5 GHz run
  c2c_power_mw     cml2cmos at 2.5 GHz (625 MHz in), both supplies
  div4_power_mw    div4 at 2.5 GHz (156.25 MHz out), into 20 fF
  pfd_reset_ps     the PFD's reset pulse: the narrower of up and dn with ref and fb aligned
  pfd_lead_ps      up width less dn width with ref 200 ps ahead of fb (200 ideally)
  pfd_lag_ps       dn width less up width with ref 200 ps behind fb (200 ideally)
  pfd_gain_err_pct the larger error of lead and lag against 200 ps, in %
  perr_errors      wrong perr bits: perr must stay low after cycles with errors of +-0.5 ns and
                   be high after cycles with +-1.5 ns (one count for each wrong bit)

The source is the array's output stage as built: each side a sine on a load node 0.2 V below
vdda into an npn13G2 follower with the array's 0.19 mA sink and 10 fF of wire, at the array's
smallest swing, SWING = 0.14 V pp a side (vco group's design notes, For the other groups).
The dividers take their references from the bias cell (design review R15).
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
FMIN_GHZ = 1.5
# FMAX_HI is the bound plus ~7 %, which every corner and end divided in the runs of 2026-12-21
# (ss -40 degC up to 4.875 GHz); a corner that misses it gets FMAX_LO and one bisection step.
FMAX_LO, FMAX_HI, FMAX_STEPS = 4.5, 4.8, 1
F_NOM = 2.5e9
# Time steps an input cycle. The notes ask 50 for frequency; at 50 the kit's npn13G2 (VBIC with
# self-heating) stops some runs with 'timestep too small' (doc/failures.md, fbpath): 100 runs.
STEPS = 100
SWING = 0.14         # array-like source: V a side, peak to peak: the array's smallest (band 0,
                     # ss -40 degC; vco group's design notes, For the other groups)
V_LOAD = 0.2         # the array's load nodes: mid level below vdda (output cm vdda - 0.2 V - V_BE)
I_FOLLOWER = 0.19e-3  # the array's follower sink: 0.6 of its 0.3 mA tail (cells/abuf.spice)
C_WIRE_SRC = 10e-15  # the array output's wire to its phase buffer or divin (vco group, Sizing)
SWING_TOL = 0.15     # the source's swing at divin must be SWING within 15 %
C_WIRE = 5e-15       # wire on each CML net of the chain until drawn
C_FB = 20e-15        # div4's load: the pfd's fb pin and the fbclk wire to the logic
C_UPDN = 8e-15       # the pfd's load on up and dn: the pump's shifter input
C_PERR = 20e-15      # perr's wire to the logic
# Chain run: rst falls after R_CYC input cycles; edges are judged from CHECK_CYC on (CHECK_FAST
# in the fmin and fmax runs, which ask only whether it divides), over N_OUT whole output
# periods, in a window of 16 (N_OUT + 1) + TAIL_CYC cycles. From 14 cycles on, the 2.5 GHz
# ratio read 16.007 at ss -40 degC (still settling) against 16.001 from 20.
R_CYC, CHECK_CYC, CHECK_FAST, N_OUT, TAIL_CYC = 8, 20, 12, 2, 4
T_REF = 6.4e-9       # 156.25 MHz


class BenchError(RuntimeError):
    """A figure that could not be measured."""


IB_PINS = ("ib_rep", "ib_dac", "ib_cp", "ib_win", "ib_hold", "ib_div0", "ib_div1", "ib_div2")


def supplies():
    return ("vdda vdda 0 {vdd}\n"       # array-like source and the bias cell
            "vdiv vdiv 0 {vdd}\n"       # divin, div2 x 2
            "vcca vcca 0 {vdd}\n"       # cml2cmos, 2.5 V side
            "vccd vccd 0 {vdd_logic}\n"  # cml2cmos, 1.2 V side
            "vd4 vd4 0 {vdd_logic}\n"    # div4
            "vddd vddd 0 {vdd_logic}\n")  # the bias cell's enable shifter


def bias():
    """The bias cell, enabled: ib_div0..2 into the dividers (through ammeters), the other
    outputs into consumer-like NMOS diodes."""
    pins = [p if p.startswith("ib_div") else f"x_{p}" for p in IB_PINS]
    lines = [f"xbias vddd {' '.join(pins)} vref vdda vddd 0 bias"]
    lines += [f"xd_{p} x_{p} x_{p} 0 0 sg13_hv_nmos w=16u l=2u" for p in IB_PINS
              if not p.startswith("ib_div")]
    lines += [f"vmb{k} ib_div{k} ib{k + 1} 0" for k in range(3)]
    return "\n".join(lines) + "\n"


def source(f, swing):
    a = swing / 2
    return (f"vsp cpk vdda sin({-V_LOAD} {a} {f:.6g} 0 0 0)\n"
            f"vsn cnk vdda sin({-V_LOAD} {-a} {f:.6g} 0 0 0)\n"
            "xfp vdda cpk ap 0 npn13G2 Nx=1\nxfn vdda cnk an 0 npn13G2 Nx=1\n"
            f"ifp ap 0 {I_FOLLOWER}\nifn an 0 {I_FOLLOWER}\n"
            f"cwp ap 0 {C_WIRE_SRC}\ncwn an 0 {C_WIRE_SRC}\n")


def chain(f, swing, head, net, name, check=CHECK_CYC):
    """The whole divider chain at input frequency f and source swing: deck and its input period."""
    T = 1.0 / f
    t_rst = R_CYC * T
    t_need = (check + 16 * (N_OUT + 1) + TAIL_CYC) * T
    # The run is halted ('stop when') just past t_need, short of its end time t_end. ngspice
    # stops runs of the kit's npn13G2 with 'timestep too small' on the step that lands on a
    # breakpoint near the end, tstop or a 'stop when time > t' (doc/failures.md, fbpath); the
    # stop is therefore taken on a ramp node, which sets no breakpoint. On the stop ngspice
    # prints 'Too many iterations without convergence' and 'tran simulation interrupted': both
    # mean only that the stop was reached (the run is checked to reach t_need).
    t_end = t_need + 4 * T
    vecs = "v(out) v(ap) v(an) i(vdiv) i(vcca) i(vccd) i(vd4) i(vmb0) i(vmb1) i(vmb2)"
    deck = (f"* fbpath chain at {f / 1e9:g} GHz\n{head}\n{net}\n{supplies()}{source(f, swing)}"
            + bias() +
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
            # KLU: the same figures as the default solver in ~30 % less time (ss -40 C)
            ".options method=trap klu\n"
            f".control\nstop when v(tclk) > {t_need / t_end:.6f}\n"
            f"tran {T / STEPS:.6g} {t_end:.6g} 0 {T / STEPS:.6g}\n"
            f"write {name}.raw {vecs}\n.endc\n.end\n")
    return deck, T, t_need


def divides(t, out, T, vl, check=CHECK_CYC):
    """True when out has N_OUT whole periods of 16 input cycles each from input cycle check on.
    A waveform that cannot be read (time not rising, NaN) raises BenchError."""
    t, out = np.asarray(t, dtype=float), np.asarray(out, dtype=float)
    if (t.size < 3 or t.shape != out.shape or np.any(np.diff(t) < 0)
            or not (np.all(np.isfinite(t)) and np.all(np.isfinite(out)))):
        raise BenchError("divides: the waveform is garbled")
    try:
        edges = waves.crossings(t, out, vl / 2, "rise", t_from=check * T)
    except waves.WaveError:
        return False, None  # no edge at all: the chain does not divide
    if edges.size < N_OUT + 1:
        return False, None
    per = np.diff(edges[:N_OUT + 1]) / T
    ok = bool(np.all(np.abs(per - 16.0) < 0.25))
    return ok, edges[:N_OUT + 1]


def run_chain(f, head, net, c, swing=SWING, want_power=False):
    name = f"chain_{f / 1e9:g}ghz" + ("" if swing == SWING else f"_{swing:g}v")
    check = CHECK_CYC if want_power else CHECK_FAST
    deck, T, t_need = chain(f, swing, head, net, name, check)
    plots, log = spice.run(deck, name)
    p = plots[0]
    t = p["time"]
    if "condition met: stop" not in log or t[-1] < t_need - T:
        raise BenchError(f"{name}: the run ended at {t[-1]:.4g} s, short of {t_need:.4g} s")
    ok, _ = divides(t, p["v(out)"], T, c["vdd_logic"], check)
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
        # the dividers' three references come from vdda through the bias cell's outputs
        ib = [abs(waves.mean_over(t, p[f"i(vmb{k})"], t0, t1)) for k in range(3)]
        res["div_ib"] = ib[0]
        res["div_mw"] = 1e3 * (waves.supply_power(t, vdd, p["i(vdiv)"], t0, t1) + c["vdd"] * sum(ib))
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
            + bias() + "xin ap an c1p c1n ib1 vdiv 0 divin\n"
            "xd1 c1p c1n c2p c2n ib2 vdiv 0 div2\nxd2 c2p c2n c3p c3n ib3 vdiv 0 div2\n"
            + "".join(f"cw_{n} {n} 0 {C_WIRE}\n" for n in ("c1p", "c1n", "c2p", "c2n")) +
            f".ac lin 1 {F_NOM} {F_NOM}\n.save v(ap) i(vmp)\n.end\n")
    plots, _ = spice.run(deck, "divin_cin")
    p = plots[0]
    v = complex(p["v(ap)"][0])
    i = complex(p["i(vmp)"][0])
    if abs(v) < 1e-3:
        raise BenchError("divin_cin: no AC drive reached divin's input")
    y = i / v  # current into divin's input over its voltage
    return y.imag / (2 * np.pi * F_NOM) * 1e15


# The PFD's run: fb's rising edge lags ref's by these errors (ps) in successive reference cycles.
# Aligned cycles give the reset pulse, +-200 ps the gain, +-500 and +-1500 ps the perr flag,
# with clean cycles between, so that each flag bit belongs to one cycle.
PFD_RUN = (0, 0, 0, 200, 0, -200, 0, 500, 0, -500, 0, 0, 1500, 0, 0, -1500, 0, 0)
PERR_LOW, PERR_HIGH = (500, -500), (1500, -1500)


def pfd(head, net, c):
    """One PFD driven through kit buffers at 156.25 MHz, the error changing from cycle to cycle
    (a tri-state PFD keeps no state between cycles): reset pulse, gain and the perr flag."""
    vl = c["vdd_logic"]
    edge = 40e-12
    t0 = 2e-9
    half = T_REF / 2
    ref = f"pulse(0 {{vdd_logic}} {t0 - edge / 2:.6g} {edge} {edge} {half - edge:.6g} {T_REF:.6g})"
    pts = ["0 0"]
    for k, e in enumerate(PFD_RUN):
        tr = t0 + k * T_REF + e * 1e-12 - edge / 2
        pts += [f"{tr:.6g} 0", f"{tr + edge:.6g} {{vdd_logic}}",
                f"{tr + half - edge:.6g} {{vdd_logic}}", f"{tr + half:.6g} 0"]
    n = len(PFD_RUN)
    t_end = t0 + n * T_REF
    deck = (f"* pfd\n{head}\n{net}\nvddd vddd 0 {{vdd_logic}}\n"
            f"vref refs 0 {ref}\nvfb fbs 0 pwl({' '.join(pts)})\n"
            "xbr ref refs vddd 0 sg13g2_buf_2\nxbf fb fbs vddd 0 sg13g2_buf_2\n"
            "xp ref fb up dn perr vddd 0 pfd\n"
            f"cu up 0 {C_UPDN}\ncd dn 0 {C_UPDN}\ncp perr 0 {C_PERR}\n"
            # rshunt: without it the operating point fails at ss -40 C; KLU: as in the chain
            f".options rshunt=1e12 klu\n.tran 5p {t_end:.6g} 0 50p\n"
            ".save v(ref) v(up) v(dn) v(perr)\n.end\n")
    plots, _ = spice.run(deck, "pfd")
    p = plots[0]
    out, notes = pfd_read(p["time"], p["v(ref)"], p["v(up)"], p["v(dn)"], p["v(perr)"], vl)
    for line in notes:
        print(line)
    return out


def pfd_read(t, ref, up, dn, perr, vl, run=PFD_RUN):
    """The PFD's figures from its run's waveforms (fb lagging ref by run[k] ps in cycle k):
    (figures, '# ' lines naming each flag bit). Raises BenchError or waves.WaveError on a
    run with missing edges or pulses."""
    t = np.asarray(t, dtype=float)
    half = T_REF / 2
    n = len(run)
    ups = waves.crossings(t, up, vl / 2, "rise")
    upf = waves.crossings(t, up, vl / 2, "fall")
    dns = waves.crossings(t, dn, vl / 2, "rise")
    dnf = waves.crossings(t, dn, vl / 2, "fall")
    refr = waves.crossings(t, ref, vl / 2, "rise")
    if refr.size < n:
        raise BenchError(f"pfd: {refr.size} reference edges, {n} expected")

    def width(r, f, k):
        """up or dn pulse of cycle k: the one that starts within 2 ns of its reference edge."""
        tk = refr[k]
        m = np.nonzero((r > tk - 2e-9) & (r < tk + 2e-9))[0]
        if m.size != 1:
            raise BenchError(f"pfd: cycle {k} has {m.size} pulses")
        after = f[f > r[m[0]]]
        if after.size == 0:
            raise BenchError(f"pfd: cycle {k}'s pulse never ends")
        return after[0] - r[m[0]]

    w = [(width(ups, upf, k), width(dns, dnf, k)) for k in range(n)]
    aligned = [k for k in range(2, n) if run[k] == 0 and run[k - 1] == 0]
    lead = [k for k in range(n) if run[k] == 200]
    lag = [k for k in range(n) if run[k] == -200]
    if not aligned or len(lead) != 1 or len(lag) != 1:
        raise BenchError("pfd: the run needs aligned cycles and one +-200 ps cycle each")
    out = {"pfd_reset_ps": 1e12 * min(min(w[k]) for k in aligned)}
    out["pfd_lead_ps"] = 1e12 * (w[lead[0]][0] - w[lead[0]][1])
    out["pfd_lag_ps"] = 1e12 * (w[lag[0]][1] - w[lag[0]][0])
    out["pfd_gain_err_pct"] = 100 * max(abs(out["pfd_lead_ps"] - 200), abs(out["pfd_lag_ps"] - 200)) / 200

    # perr is registered on a reference edge and read half a period later. An error with fb
    # late follows ref's edge k, so its flag is read in cycle k + 1. With fb early the error ends
    # at edge k, and the delay line's end falls near that edge, so either bit k or bit k + 1 may
    # carry it (the logic counts cycles, so one cycle late is harmless): both are read.
    def flag(j):
        if j >= refr.size or refr[j] + half > t[-1]:
            raise BenchError(f"pfd: the run ends before perr of cycle {j} is read")
        return bool(np.interp(refr[j] + half, t, perr) > vl / 2)

    wrong = 0 if not flag(2) else 1    # after two aligned cycles
    notes = []
    for k, e in enumerate(run):
        if e in PERR_LOW or e in PERR_HIGH:
            bits = [flag(k + 1)] if e > 0 else [flag(k), flag(k + 1)]
            high = any(bits)
            notes.append(f"# perr after a {e:+d} ps cycle: {'high' if high else 'low'}")
            wrong += int(high != (e in PERR_HIGH))
    out["perr_errors"] = wrong
    return out, notes


def main():
    head = spice.header()
    net = spice.netlist()
    c = spice.corner()
    missing = spice.missing_cells(net, ("divin", "div2", "cml2cmos", "div4", "pfd", "bias",
                                        "lvlup", "sg13g2_dfrbp_1", "sg13g2_dlygate4sd1_1"))
    if missing:
        raise BenchError(f"$SIGNOFF_NETLIST lacks {', '.join(missing)}")
    fig = {"divin_cin_ff": cin(head, net, c)}
    r = run_chain(F_NOM, head, net, c, want_power=True)
    fig["ratio_2g5"] = r["ratio"]
    fig["div_power_mw"] = r["div_mw"]
    fig["div_ib_ua"] = 1e6 * r["div_ib"]
    fig["c2c_power_mw"] = r["c2c_mw"]
    fig["div4_power_mw"] = r["div4_mw"]
    fig["in_swing_pp_v"] = r["in_swing"]
    fig["in_cm_v"] = r["in_cm"]
    tried = {F_NOM / 1e9: r["ok"]}
    tried[FMIN_GHZ] = run_chain(FMIN_GHZ * 1e9, head, net, c)["ok"]

    # fmax: FMAX_HI first (it divides at every corner so far: one run), else FMAX_LO, then bisection
    # between the last frequency that divided and the first that did not
    lo, hi = F_NOM / 1e9, None
    tried[FMAX_HI] = run_chain(FMAX_HI * 1e9, head, net, c)["ok"]
    if tried[FMAX_HI]:
        lo = FMAX_HI
    else:
        hi = FMAX_HI
        tried[FMAX_LO] = run_chain(FMAX_LO * 1e9, head, net, c)["ok"]
        lo, hi = (FMAX_LO, hi) if tried[FMAX_LO] else (lo, FMAX_LO)
    if hi is not None and tried[F_NOM / 1e9]:
        for _ in range(FMAX_STEPS):
            mid = round(0.5 * (lo + hi), 3)
            tried[mid] = run_chain(mid * 1e9, head, net, c)["ok"]
            lo, hi = (mid, hi) if tried[mid] else (lo, mid)
    fig["fmax_ghz"] = lo if tried[F_NOM / 1e9] else 0.0
    fig["fmin_ghz"] = FMIN_GHZ if tried[FMIN_GHZ] else F_NOM / 1e9
    fig["fail_count"] = sum(1 for v in tried.values() if not v)
    fig.update(pfd(head, net, c))
    for fg in sorted(tried):
        print(f"# {fg:g} GHz, {SWING:g} V pp a side: {'divides by 16' if tried[fg] else 'FAILS'}")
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
