"""Benches `pump`, `pump_pulse` (--pulse), `pump_offset` (--offset) and `pump_match` (--match,
mismatch samples): bias, charge pump, loop filter, V_CTRL hold, window comparators, level
shifters; the PFD and pump together.

Run through signoff (make bench BLOCK=pump CORNER=tt); prints 'name = number' lines at the run's
corner and temperature, and exits non-zero when a simulation or a measurement fails.

Decks of `pump` (every block fed from {vdd} and {vdd_logic}):
  window      benches/window.py: V_LO, V_HI, V_MID, V_A and V_B as the comparators and vhold
              give them.
  bias_op     bias alone, every output into a consumer-like NMOS diode: vref, ib, power.
  lpf_ac      the filter's R, C1, C2 from two AC points at 1 MHz.
  cp_codes0/1 one pump with up held high and one with dn held high, output at V_MID, the code
              swept in DC: icp_ua_c0..c7, trim ratio and steps, pump_mw (one side out, the
              other into the dump, which the dump buffer feeds or drains with a whole Icp).
  cp_idle     one pump at the mid code, cp_en high, up and dn low (lock's state between
              pulses), output at V_MID: pump_idle_mw.
  cp_sweep    codes 0, 4, 7, output ramped slowly (dn to V_HI + 0.25 V): up/dn mismatch over
              [V_LO, V_HI] and the compliance at code 7.
  cp_off      cp_en low with up and dn held high: the output's leakage at V_LO and V_HI.
  wincmp_op   the comparators' power at V_MID.
  shifters    lvlup (control bits) and lvldn delays, and lvlup's output for a 150 ps pulse.
  hold        V_CTRL held from 0 V at V_MID, then V_A, V_B, then released with the pump off.
Decks of `pump_pulse` and `pump_offset` (--offset) (after the window, and cp_mid: Icp at the
mid code, V_MID):
  cp_gain     pump_pulse: the pfd (ref and fb through kit buffers at 156.25 MHz), the pump at the mid code
              and the filter at V_MID, the phase error changing from cycle to cycle (GAIN_RUN):
              the charge of each cycle from the pump's current into the filter. Static offset
              cp_offset_vmid_ps = Q(0) / Icp; gain cp_gain_*_pct = (Q(e) - Q(0)) / (Icp e);
              cp_overlap_ns, the time both out switches are driven on in an aligned cycle.
  cp_offset   pump_offset: the same at V_LO and V_HI with aligned edges (two cycles after
              WARM): cp_offset_vlo_ps, cp_offset_vhi_ps.
  cp_enable   pump_pulse: cp_en steps high with up held high in one pump and dn in another, outputs at
              V_MID: cp_en_settle_ns, until both currents stay within 2 % of their final values.
icp_r_v is Icp at code 4 (the mid code) times the filter's R from lpf_ac (design review R3).
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402
import waves  # noqa: E402
import window  # noqa: E402

IB_PINS = window.IB_PINS
MID_CODE = 4


class BenchError(RuntimeError):
    """A figure that could not be measured."""


def val(p, name, k=0):
    return float(np.real(p[name][k]))


def bits(code):
    return " ".join("vddd" if (code >> i) & 1 else "0" for i in range(3))


def bias_block(tag, used):
    """A bias instance 'xb_TAG' whose pins named in used go out as TAG_PIN; others into diodes."""
    pins, lines = [], []
    for p in IB_PINS:
        n = f"{tag}_{p}"
        pins.append(n)
        if p not in used:
            lines.append(f"xd_{n} {n} {n} 0 0 sg13_hv_nmos w=16u l=2u")
    lines.insert(0, f"xb_{tag} vddd {' '.join(pins)} {tag}_vref vdda vddd 0 bias")
    return "\n".join(lines) + "\n"


def bias_nodeset(head, net, inst="xb_ba", vref="ba_vref"):
    """.nodeset lines for every node of a bias instance (inst, its vref pin on net vref; the
    pump decks' 'xb_ba' by default) from an operating point of the bias cell alone, every
    output into a consumer-like NMOS diode: the large decks' operating points otherwise fail in
    the bias cell's start-up copy (xqs) at some corners."""
    body = bias_block("ba", ())
    p = spice.run(deck("bias cell alone, for .nodeset", head, net, body + ".op\n"),
                  "bias_nodeset")[0][0]
    # the cell's own nodes only: not those inside its devices and shifter (thermal nodes, ...)
    pairs = [f"{k}={float(np.real(p[k][0])):.6g}".replace("v(xb_ba.", f"v({inst}.")
             .replace("v(ba_vref)", f"v({vref})") for k in p.data
             if (k.startswith("v(xb_ba.") and k.count(".") == 1) or k == "v(ba_vref)"]
    if len(pairs) < 10:
        raise BenchError("the bias cell's operating point gave too few nodes")
    return "".join(f".nodeset {' '.join(pairs[i:i + 8])}\n" for i in range(0, len(pairs), 8))


def pfd_nodesets(head, net, tags):
    """{tag: .nodeset lines} for the pfd instances xp<tag> of the pulse decks and their clock
    buffers, from one operating point of those alone with their clocks low: with the pfd's
    latches in the deck the operating point otherwise fails at ff -40 C."""
    # rshunt: the kit buffers' operating point fails at ss -40 C without it (as in bench fbpath)
    # KLU: the default solver's gmin stepping met NaN for some mismatch seeds and failed
    body = ("".join(clock_lines(tag, (0,), 1e-9) for tag in tags) +
            ".options rshunt=1e12 klu\n.op\n")
    p = spice.run(deck("pfds alone, for .nodeset", head, net, body), "pfd_nodeset")[0][0]
    out = {}
    for tag in tags:
        keep = tuple(f"v({x}{tag}." for x in ("xp", "xbr", "xbf"))
        tops = {f"v({n}{tag})" for n in ("u", "d", "e", "r", "f", "rs", "fs")}
        pairs = [f"{k}={float(np.real(p[k][0])):.6g}" for k in p.data
                 if (k.startswith(keep) and k.count(".") == 1) or k in tops]
        if len(pairs) < 10:
            raise BenchError(f"the operating point gave too few nodes of pfd {tag}")
        out[tag] = "".join(f".nodeset {' '.join(pairs[i:i + 8])}\n" for i in range(0, len(pairs), 8))
    return out


def deck(title, head, net, body):
    return (f"* {title}\n{head}\n{net}\nvdda vdda 0 {{vdd}}\nvddd vddd 0 {{vdd_logic}}\n"
            f"{body}.end\n")


def figures_window(head, net, out):
    w = window.measure(spice.workdir() / "window", head, net)
    out["v_lo_v"] = w["v_lo"]
    out["v_hi_v"] = w["v_hi"]
    out["v_mid_v"] = w["v_mid"]
    out["v_a_v"] = w["v_a"]
    out["v_b_v"] = w["v_b"]
    out["v_mid_held_v"] = w["v_mid_held"]
    out["window_v"] = w["v_hi"] - w["v_lo"]
    return w


def figures_bias(head, net, c, out):
    lines = [f"vm_{p} {p} {p}_d 0\nxd_{p} {p}_d {p}_d 0 0 sg13_hv_nmos w=16u l=2u"
             for p in IB_PINS]
    body = (f"xb vddd {' '.join(IB_PINS)} vref vdda vddd 0 bias\n" + "\n".join(lines) +
            "\n.op\n")
    p = spice.run(deck("bias operating point", head, net, body), "bias_op")[0][0]
    ib = np.array([abs(val(p, f"i(vm_{q})")) for q in IB_PINS]) * 1e6
    vref = val(p, "v(vref)")
    if not 0.3 < vref < 0.5 or ib.min() < 5:
        raise BenchError(f"bias is not running: vref {vref:.3f} V, ib {ib.min():.2f} uA")
    out["vref_v"] = vref
    out["ib_ua_min"] = ib.min()
    out["ib_ua_max"] = ib.max()
    out["bias_mw"] = (-val(p, "i(vdda)") * c["vdd"] - val(p, "i(vddd)") * c["vdd_logic"]) * 1e3


def figures_lpf(head, net, out):
    """R from vctrl to vc1 and C2 (vc1 held at 0), C1 (both ends driven alike), at 1 MHz."""
    w = 2 * np.pi * 1e6
    body = ("xf1 a1 b1 0 lpf\nva1 a1 0 dc 0 ac 1\nvb1 b1 0 dc 0 ac 0\n"
            "xf2 a2 b2 0 lpf\nva2 a2 0 dc 0 ac 1\nvb2 b2 0 dc 0 ac 1\n.ac lin 1 1meg 1meg\n")
    p = spice.run(deck("loop filter values", head, net, body), "lpf_ac")[0][0]
    i1 = -complex(p["i(va1)"][0])
    i2 = -complex(p["i(vb2)"][0])
    r = 1.0 / i1.real
    out["lpf_r_kohm"] = r / 1e3
    out["lpf_c2_pf"] = i1.imag / w * 1e12
    out["lpf_c1_pf"] = i2.imag / w * 1e12
    if not (1e3 < r < 1e5 and out["lpf_c1_pf"] > 1 and out["lpf_c2_pf"] > 0.1):
        raise BenchError(f"lpf values unreadable: R {r:g}, C1 {out['lpf_c1_pf']:g} pF")
    return r


def cp_line(name, up, dn, code, ib, outn, en="vddd"):
    return (f"{name} {up} {dn} {bits(code)} {en} {ib.split('_ib_')[0]}_vref {ib} {outn} "
            f"vdda_cp vddd 0 cp\n")


def figures_cp_codes(head, net, c, w, out):
    """Icp at each code with the output at V_MID: per value of icp2, one pump with up held on and
    one with dn held on, icp1:0 swept over the four codes in DC (each point starts from the last).
    """
    vl = c["vdd_logic"]
    icp = np.zeros(8)
    pwr = None
    for b2 in (0, 1):
        body = bias_block("ba", ("ib_cp", "ib_div0")) + "vcp vdda_cp 0 {vdd}\n"
        body += f"vb0 b0 0 0\nvb1 b1 0 0\nvb2 b2 0 {b2 * vl:.4f}\n"
        body += ("xu vddd 0 b0 b1 b2 vddd ba_vref ba_ib_cp ou vdda_cp vddd 0 cp\n"
                 "xd 0 vddd b0 b1 b2 vddd ba_vref ba_ib_div0 od vdda_cp vddd 0 cp\n"
                 f"vou ou 0 {w['v_mid']:.4f}\nvod od 0 {w['v_mid']:.4f}\n"
                 # KLU: 40 % less time than the default solver (tt -40 C)
                 f".options itl2=300 klu\n.dc vb0 0 {vl:.4f} {vl:.4f} vb1 0 {vl:.4f} {vl:.4f}\n")
        p = spice.run(deck(f"pump current at codes {4 * b2}..{4 * b2 + 3}, V_MID", head, net, body),
                      f"cp_codes{b2}")[0][0]
        s0 = np.real(p["v(b0)"])
        s1 = np.real(p["v(b1)"])
        if s0.size != 4:
            raise BenchError(f"the code sweep gave {s0.size} points, not 4")
        for j in range(4):
            k = 4 * b2 + int(s0[j] > vl / 2) + 2 * int(s1[j] > vl / 2)
            iu = val(p, "i(vou)", j) * 1e6          # up: current into the source
            idn = -val(p, "i(vod)", j) * 1e6        # dn: current out of the source
            if iu <= 0 or idn <= 0:
                raise BenchError(f"code {k}: up {iu:.2f} uA, dn {idn:.2f} uA: the pump is not running")
            icp[k] = 0.5 * (iu + idn)
            if k == MID_CODE:
                # two pumps, each with one side steered to the output and the other to its
                # dump, which the dump buffer then feeds or drains with a whole Icp
                pwr = -val(p, "i(vcp)", j) * c["vdd"] * 1e3 / 2
    if np.any(icp == 0) or pwr is None:
        raise BenchError("a code is missing from the code sweeps")
    for k in range(8):
        out[f"icp_ua_c{k}"] = icp[k]
    steps = icp[1:] / icp[:-1] - 1
    out["trim_ratio"] = icp[-1] / icp[0]
    out["trim_step_max_pct"] = 100 * steps.max()
    out["trim_step_min_pct"] = 100 * steps.min()
    out["pump_mw"] = pwr
    return icp


def figures_cp_idle(head, net, c, w, out):
    """One pump at the mid code in lock's state between pulses (cp_en high, up and dn low: both
    sources steered to the dump, whose buffer idles), output at V_MID: pump_idle_mw (no row)."""
    body = bias_block("ba", ("ib_cp",)) + "vcp vdda_cp 0 {vdd}\n"
    body += cp_line("xi", "0", "0", MID_CODE, "ba_ib_cp", "oi")
    body += f"voi oi 0 {w['v_mid']:.4f}\n.op\n"
    p = spice.run(deck("pump power, mid code, both sources to the dump", head, net, body),
                  "cp_idle")[0][0]
    out["pump_idle_mw"] = -val(p, "i(vcp)") * c["vdd"] * 1e3


def icp_mid(head, net, c, w, nodeset=""):
    """Icp at the mid code with the output at V_MID (mean of up and dn), one operating point."""
    body = bias_block("ba", ("ib_cp", "ib_div0")) + nodeset + "vcp vdda_cp 0 {vdd}\n"
    body += cp_line("xu", "vddd", "0", MID_CODE, "ba_ib_cp", "ou")
    body += cp_line("xd", "0", "vddd", MID_CODE, "ba_ib_div0", "od")
    body += f"vou ou 0 {w['v_mid']:.4f}\nvod od 0 {w['v_mid']:.4f}\n.op\n"
    p = spice.run(deck("pump current at the mid code, V_MID", head, net, body), "cp_mid")[0][0]
    iu, idn = val(p, "i(vou)") * 1e6, -val(p, "i(vod)") * 1e6
    if iu <= 0 or idn <= 0:
        raise BenchError(f"mid code: up {iu:.2f} uA, dn {idn:.2f} uA: the pump is not running")
    return 0.5 * (iu + idn)


def mismatch_pct(iu, idn, inside):
    """Largest |up - dn| over their mean, in %, at the points where inside is true."""
    iu, idn = np.asarray(iu, dtype=float), np.asarray(idn, dtype=float)
    if iu.shape != idn.shape or not np.any(inside):
        raise BenchError("mismatch: no points, or up and dn of unequal length")
    if not (np.all(np.isfinite(iu[inside])) and np.all(np.isfinite(idn[inside]))):
        raise BenchError("mismatch: a current is not a number")
    if np.any(iu[inside] <= 0) or np.any(idn[inside] <= 0):
        raise BenchError("mismatch: a current is not flowing (or has the wrong sign)")
    mm = 100 * (iu - idn) / (0.5 * (iu + idn))
    return float(np.abs(mm[inside]).max())


def compliance(v, iu, idn, v_mid):
    """The contiguous range of output voltage v around v_mid where both currents hold within 1 %
    of their values at v_mid: (lowest, highest). Raises BenchError when it reaches the sweep's
    end, or the sweep does not contain v_mid. (In the bench, idn above V_HI + DN_ABOVE is its
    value there: the high end is the up source's.)"""
    v, iu, idn = (np.asarray(x, dtype=float) for x in (v, iu, idn))
    if v.size < 3 or iu.shape != v.shape or idn.shape != v.shape:
        raise BenchError("compliance: too few points, or arrays of unequal length")
    if np.any(np.diff(v) <= 0) or not v[0] < v_mid < v[-1]:
        raise BenchError("compliance: the sweep is not rising through V_MID")
    im = int(np.argmin(np.abs(v - v_mid)))
    ok = (np.abs(iu / iu[im] - 1) < 0.01) & (np.abs(idn / idn[im] - 1) < 0.01)
    a = b = im
    while a > 0 and ok[a - 1]:
        a -= 1
    while b < v.size - 1 and ok[b + 1]:
        b += 1
    if a == 0 or b == v.size - 1:
        raise BenchError("the compliance reaches the sweep's end: widen the sweep")
    return float(v[a]), float(v[b])


DN_ABOVE = 0.25      # V: how far above V_HI the down current is swept


def figures_cp_sweep(head, net, c, w, out):
    body = bias_block("ba", IB_PINS[:6]) + "vcp vdda_cp 0 {vdd}\n"
    codes = (0, MID_CODE, 7)
    for j, k in enumerate(codes):
        body += cp_line(f"xu{k}", "vddd", "0", k, f"ba_{IB_PINS[2 * j]}", f"ou{k}")
        body += cp_line(f"xd{k}", "0", "vddd", k, f"ba_{IB_PINS[2 * j + 1]}", f"od{k}")
        body += f"eu{k} ou{k} 0 vs 0 1\ned{k} od{k} 0 vsd 0 1\n"
    # a slow transient ramp, not .dc: the bias block's npn13G2 makes ngspice fall back to gmin
    # stepping at every DC point at 125 C. 0.36 V/us into ~50 fF moves ~20 nA: negligible.
    lo, hi, tr = 0.4, c["vdd"] - 0.3, 5e-6
    # The pumps with dn steered out stop 0.25 V above V_HI: above ~1.95 V their dump buffer,
    # which then sinks the whole up current, leaves its input range and the run stopped at
    # tt -40 C. The high compliance is the up source's (every run so far).
    top = min(hi, w["v_hi"] + DN_ABOVE)
    t_top = 0.5e-6 + tr * (top - lo) / (hi - lo)
    # KLU, gear, rshunt: without the 1 pA/V shunts the run stopped near 2.1 V at ff -40 C
    # ('timestep too small' on a static node of the bias cell) and took over 6 minutes at
    # tt 125 C; with them 20 s, the same figures (1 pA against 60 uA)
    body += (f"vsw vs 0 pwl(0 {lo:.3f} 0.5u {lo:.3f} {0.5e-6 + tr:.9g} {hi:.3f})\n"
             f"vswd vsd 0 pwl(0 {lo:.3f} 0.5u {lo:.3f} {t_top:.9g} {top:.4f})\n"
             f".options klu method=gear rshunt=1e12\n.tran 20n {0.5e-6 + tr:.9g}\n")
    p = spice.run(deck("pump currents over V_CTRL", head, net, body), "cp_sweep")[0][0]
    keep = p.scale >= 0.5e-6
    v = np.real(p["v(vs)"])[keep]
    inside = (v >= w["v_lo"] - 1e-9) & (v <= w["v_hi"] + 1e-9)
    if inside.sum() < 10:
        raise BenchError("the pump sweep has too few points inside the window")
    worst = 0.0
    for k in codes:
        iu = np.real(p[f"i(eu{k})"])[keep] * 1e6
        idn = -np.real(p[f"i(ed{k})"])[keep] * 1e6
        worst = max(worst, mismatch_pct(iu, idn, inside))
        if k == 7:
            out["cp_compl_lo_v"], out["cp_compl_hi_v"] = compliance(v, iu, idn, w["v_mid"])
    out["cp_mismatch_pct"] = worst
    out["cp_compl_margin_mv"] = 1e3 * min(w["v_lo"] - out["cp_compl_lo_v"],
                                          out["cp_compl_hi_v"] - w["v_hi"])


def figures_cp_off(head, net, w, out):
    body = bias_block("ba", ("ib_rep", "ib_dac")) + "vcp vdda_cp 0 {vdd}\n"
    body += cp_line("xo1", "vddd", "vddd", MID_CODE, "ba_ib_rep", "o1", en="0")
    body += cp_line("xo2", "vddd", "vddd", MID_CODE, "ba_ib_dac", "o2", en="0")
    body += f"vo1 o1 0 {w['v_lo']:.4f}\nvo2 o2 0 {w['v_hi']:.4f}\n.op\n"
    p = spice.run(deck("pump off: output leakage", head, net, body), "cp_off")[0][0]
    out["cp_off_leak_na"] = 1e9 * max(abs(val(p, "i(vo1)")), abs(val(p, "i(vo2)")))


def figures_wincmp(head, net, c, w, out):
    body = bias_block("ba", ("ib_win", "ib_hold"))
    body += ("vwa vdda_w 0 {vdd}\nvwd vddd_w 0 {vdd_logic}\n"
             "vhl hl 0 0\nxh hl 0 0 ba_ib_hold vctrl vc1 v_lo v_hi vdda vddd 0 vhold\n"
             "cvc1 vc1 0 1p\n"
             "xw vctrl v_lo v_hi ba_ib_win vc_lo vc_hi vdda_w vddd_w 0 wincmp\n"
             f"vct vctrl 0 {w['v_mid']:.4f}\n.op\n")
    p = spice.run(deck("window comparators at V_MID", head, net, body), "wincmp_op")[0][0]
    out["wincmp_mw"] = (-val(p, "i(vwa)") * c["vdd"] - val(p, "i(vwd)") * c["vdd_logic"]) * 1e3


def figures_shifters(head, net, c, out):
    vl, vdd = c["vdd_logic"], c["vdd"]
    body = ("vi1 i1 0 pulse(0 {vdd_logic} 1n 30p 30p 1n 10n)\n"
            "vi2 i2 0 pulse(0 {vdd_logic} 1n 30p 30p 150p 10n)\n"
            "vi3 i3 0 pulse(0 {vdd} 1n 30p 30p 1n 10n)\n"
            "xl1 i1 o1 vdda vddd 0 lvlup\nxl2 i2 o2 vdda vddd 0 lvlup\n"
            "xl3 i3 o3 vddd 0 lvldn\n"
            "co1 o1 0 10f\nco2 o2 0 10f\nco3 o3 0 5f\n.tran 2p 5n\n")
    p = spice.run(deck("level shifters", head, net, body), "shifters")[0][0]
    t = p.scale

    def edge(node, level, kind):
        return waves.crossings(t, np.real(p[node]), level, kind)[0]

    out["lvlup_rise_ps"] = 1e12 * (edge("v(o1)", vdd / 2, "rise") - edge("v(i1)", vl / 2, "rise"))
    out["lvlup_fall_ps"] = 1e12 * (edge("v(o1)", vdd / 2, "fall") - edge("v(i1)", vl / 2, "fall"))
    try:
        w2 = edge("v(o2)", vdd / 2, "fall") - edge("v(o2)", vdd / 2, "rise")
    except waves.WaveError:
        w2 = 0.0          # the 150 ps pulse is swallowed: printed as 0 ps, which fails its row
    out["lvlup_pulse150_out_ps"] = 1e12 * w2
    out["lvldn_rise_ps"] = 1e12 * (edge("v(o3)", vl / 2, "rise") - edge("v(i3)", vdd / 2, "rise"))
    out["lvldn_fall_ps"] = 1e12 * (edge("v(o3)", vl / 2, "fall") - edge("v(i3)", vdd / 2, "fall"))
    out["lvlup_delay_ps"] = max(out["lvlup_rise_ps"], out["lvlup_fall_ps"])
    out["lvldn_delay_ps"] = max(out["lvldn_rise_ps"], out["lvldn_fall_ps"])


T_REF = 6.4e-9
# Phase errors of the gain run, ps (ref ahead of fb is positive): small ones first, after clean
# cycles, since the dump node carries a large error's disturbance into the next few cycles.
GAIN_RUN = (0, 0, 0, 10, -10, 0, 100, -100, 0, 300, -300)
WARM = 2             # cycles not judged while the PFD and the dump settle from the operating point


def clock_lines(tag, errors, t0):
    """ref and fb for one PFD: 156.25 MHz, 40 ps edges, each through a kit buffer (the source
    impedance of a real driver); fb's rising edge in cycle k lags ref's by errors[k] ps."""
    edge = 40e-12
    half = T_REF / 2
    ref = f"pulse(0 {{vdd_logic}} {t0 - edge / 2:.6g} {edge} {edge} {half - edge:.6g} {T_REF:.6g})"
    pts = ["0 0"]
    for k, e in enumerate(errors + (0,)):
        tr = t0 + k * T_REF + e * 1e-12 - edge / 2
        pts += [f"{tr:.6g} 0", f"{tr + edge:.6g} {{vdd_logic}}",
                f"{tr + half - edge:.6g} {{vdd_logic}}", f"{tr + half:.6g} 0"]
    return (f"vr{tag} r{tag}s 0 {ref}\nvf{tag} f{tag}s 0 pwl({' '.join(pts)})\n"
            f"xbr{tag} r{tag} r{tag}s vddd 0 sg13g2_buf_2\nxbf{tag} f{tag} f{tag}s vddd 0 sg13g2_buf_2\n"
            f"xp{tag} r{tag} f{tag} u{tag} d{tag} e{tag} vddd 0 pfd\n")


def pulse_channel(tag, errors, t0, level, ib):
    """One PFD, pump (mid code) and filter, V_CTRL started at level; i(vm_TAG) is the pump's
    current into the filter."""
    return (clock_lines(tag, errors, t0) +
            cp_line(f"xc{tag}", f"u{tag}", f"d{tag}", MID_CODE, ib, f"o{tag}") +
            f"vm{tag} o{tag} vc{tag} 0\nxf{tag} vc{tag} v1{tag} 0 lpf\n" + preset(f"vc{tag}", level)
            + preset(f"v1{tag}", level))


def preset(node, level):
    """A 0.1 Ohm bench source that holds node at level for the operating point and lets go after
    20 ps (an .ic there fails in the bias cell's start-up at 125 C)."""
    return f"binit_{node} {node} 0 i='(time < 20e-12 ? 1 : 0) * (v({node}) - {level:.6f}) * 10'\n"


def cycle_charges(p, tag, n, t0):
    """The pump's charge into the filter in each of n reference cycles, C: cycle k's window runs
    from 2 ns before its reference edge to 4.4 ns after (every pulse and its tail inside)."""
    t = np.asarray(p.scale, dtype=float)
    i = np.real(p[f"i(vm{tag})"])
    if i.shape != t.shape or not (np.all(np.isfinite(i)) and np.all(np.isfinite(t))):
        raise BenchError(f"channel {tag}: the current is garbled (NaN or a wrong length)")
    if np.any(np.diff(t) < 0):
        raise BenchError(f"channel {tag}: time runs backwards")
    if t[0] > t0 - 2e-9 or t[-1] < t0 + (n - 1) * T_REF + 4.4e-9:
        raise BenchError(f"channel {tag}: the run does not cover {n} cycles")
    q = []
    for k in range(n):
        a, b = t0 + k * T_REF - 2e-9, t0 + k * T_REF + 4.4e-9
        m = (t >= a) & (t <= b)
        if m.sum() < 20:
            raise BenchError(f"cycle {k} of channel {tag} has {m.sum()} time points")
        tt = np.concatenate(([a], t[m], [b]))
        ii = np.concatenate(([np.interp(a, t, i)], i[m], [np.interp(b, t, i)]))
        q.append(np.trapezoid(ii, tt))      # i(vm): from o through the source into the filter
    return np.array(q)


def gain_figures(q, errors, icp, warm=WARM):
    """Offset and gains from the charge of each cycle (q, C) with fb lagging ref by errors[k] ps,
    the first warm cycles not judged: cp_offset_vmid_ps = Q(0) / Icp, its spread, and
    cp_gain_{m,p}E_pct = (Q(e) - Q(0)) / (Icp e) with their least and largest."""
    q = np.asarray(q, dtype=float)
    err = np.asarray(errors, dtype=float)
    if q.shape != err.shape or not np.all(np.isfinite(q)) or not icp > 0:
        raise BenchError("gain: charges and errors differ in length, or are not numbers")
    judged = np.arange(q.size) >= warm
    zero = judged & (err == 0)
    steps = sorted(set(err[judged]) - {0})
    if not zero.any() or not steps:
        raise BenchError("gain: the run needs judged aligned cycles and judged errors")
    q0 = q[zero].mean()
    out = {"cp_offset_vmid_ps": 1e12 * q0 / icp,
           "cp_offset_spread_ps": 1e12 * (q[zero].max() - q[zero].min()) / icp}
    gains = []
    for e in steps:
        g = (q[judged & (err == e)].mean() - q0) / (icp * e * 1e-12)
        out[f"cp_gain_{'m' if e < 0 else 'p'}{abs(int(e))}_pct"] = 100 * g
        gains.append(100 * g)
    out["cp_gain_min_pct"] = min(gains)
    out["cp_gain_max_pct"] = max(gains)
    return out


def overlap(t, ugo, dgo, level, a, b, step=1e-12):
    """Time in [a, b] during which both out switches are driven on: the up switch's gate ugo
    below level and the down switch's gate dgo above it. Raises BenchError unless each is
    driven on, and off again, inside the window (a cycle with both pulses)."""
    t = np.asarray(t, dtype=float)
    if t.size < 3 or np.any(np.diff(t) < 0) or not (t[0] <= a < b <= t[-1]):
        raise BenchError(f"overlap: the waveform does not cover {a:.4g} to {b:.4g} s")
    grid = np.arange(a, b, step)
    on_u = np.interp(grid, t, np.asarray(ugo, dtype=float)) < level
    on_d = np.interp(grid, t, np.asarray(dgo, dtype=float)) > level
    for name, on in (("up", on_u), ("dn", on_d)):
        if not on.any():
            raise BenchError(f"overlap: the {name} switch is never on in the cycle")
        if on[0] or on[-1]:
            raise BenchError(f"overlap: the {name} switch is on at the cycle's window edge")
    return float(np.count_nonzero(on_u & on_d)) * step


def figures_pulse(head, net, c, w, icp_mid, out, nodeset="", edges=True):
    """The real pfd, pump and filter at the mid code, driven at 156.25 MHz through kit buffers.

    Static offset: the charge a cycle with ref and fb aligned, over Icp, at V_MID, and with edges
    at V_LO and V_HI too (figures_offsets; net up charge positive). Gain: (Q(e) - Q(0)) / (Icp e) at the errors of GAIN_RUN, at V_MID,
    in one run whose error changes from cycle to cycle (a tri-state PFD keeps no state between
    cycles). Icp is the mid code's mean of up and dn at V_MID (the code sweep). Overlap
    (cp_overlap_ns, design review R13): in the aligned cycles at V_MID, the time both out
    switches' gates are past mid-supply, the up switch's low and the down switch's high.
    """
    i = icp_mid * 1e-6
    t0 = 3e-9
    vm = w["v_mid"]
    body = (bias_block("ba", ("ib_cp",)) + nodeset + pfd_nodesets(head, net, ("m",))["m"] +
            "vcp vdda_cp 0 {vdd}\n")
    n = len(GAIN_RUN)
    body += pulse_channel("m", GAIN_RUN, t0, vm, "ba_ib_cp")
    # reltol 1e-4: a +-10 ps cycle moves ~1 fC of ~50 fC pulses (checked against 20 ps steps);
    # KLU and rshunt as in the offset deck
    body += (".options method=gear reltol=1e-4 klu rshunt=1e12\n"
             f".tran 50p {t0 + n * T_REF - 1.5e-9:.6g}\n")
    p = spice.run(deck("pfd and pump: gain at V_MID", head, net, body), "cp_gain")[0][0]
    q = cycle_charges(p, "m", n, t0)
    out.update(gain_figures(q, GAIN_RUN, i))
    zero = (np.arange(n) >= WARM) & (np.array(GAIN_RUN) == 0)
    ov = [overlap(p.scale, np.real(p["v(xcm.ugo)"]), np.real(p["v(xcm.dgo)"]), c["vdd"] / 2,
                  t0 + k * T_REF - 2e-9, t0 + k * T_REF + 4.4e-9)
          for k in np.nonzero(zero)[0]]
    out["cp_overlap_ns"] = 1e9 * float(np.mean(ov))
    if edges:
        figures_offsets(head, net, w, icp_mid, out, nodeset)


def figures_offsets(head, net, w, icp_mid, out, nodeset="", levels=("v_lo", "v_hi")):
    """The static offset at V_LO and V_HI (or the window's levels named in levels): as
    figures_pulse's, one channel a level with aligned edges for WARM + 2 cycles
    (cp_offset_vlo_ps, cp_offset_vhi_ps; cp_offset_vmid_ps)."""
    i = icp_mid * 1e-6
    t0 = 3e-9
    chans = [({"v_lo": "l", "v_mid": "m", "v_hi": "h"}[name], name) for name in levels]
    pfd_ns = pfd_nodesets(head, net, [tag for tag, _ in chans])
    pins = ("ib_cp", "ib_div0", "ib_div1")
    body = (bias_block("ba", pins[:len(chans)]) + nodeset +
            "".join(pfd_ns[tag] for tag, _ in chans) + "vcp vdda_cp 0 {vdd}\n")
    zeros = (0,) * (WARM + 2)
    for (tag, name), ib in zip(chans, pins):
        body += pulse_channel(tag, zeros, t0, w[name], f"ba_{ib}")
    # KLU and 1 pA/V shunts: 88 s against 142 s, offsets within 0.12 ps (tt -40 C); only the
    # read currents saved: the same run to the bit, 74 s against 97 s (ss)
    body += (".options method=gear reltol=1e-4 klu rshunt=1e12\n"
             f".save {' '.join(f'i(vm{tag})' for tag, _ in chans)}\n"
             f".tran 50p {t0 + len(zeros) * T_REF - 1.5e-9:.6g}\n")
    p = spice.run(deck("pfd and pump: offset at the window's levels", head, net, body),
                  "cp_offset")[0][0]
    for tag, name in chans:
        q = cycle_charges(p, tag, len(zeros), t0)[WARM:]
        out[f"cp_offset_{name.replace('_', '')}_ps"] = 1e12 * q.mean() / i


# ---- mismatch samples (bench pump_match) ------------------------------------------------------
MATCH_CODES = (0, MID_CODE, 7)


def sweep_phases(t, v, i, up, dn):
    """One pump's sweep of its output voltage v (i: current into the output's source) in two
    spans of time: up steered out over a ramp in span up, dn over a ramp in span dn, each ramp
    rising or falling. Returns (v, iu, idn) on the up ramp's voltages, rising: iu = i and
    idn = -i, idn held at its end value beyond the dn ramp. Raises BenchError on a garbled or
    short run, or a span whose voltage turns back."""
    t, v, i = (np.asarray(x, dtype=float) for x in (t, v, i))
    if t.size < 3 or v.shape != t.shape or i.shape != t.shape:
        raise BenchError("sweep: too few points, or arrays of unequal length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v)) and np.all(np.isfinite(i))):
        raise BenchError("sweep: a value is not a number")
    if np.any(np.diff(t) < 0) or t[0] > min(up[0], dn[0]) or \
            t[-1] < max(up[1], dn[1]) * (1 - 1e-6):
        raise BenchError("sweep: the run does not cover both ramps")
    ramps = []
    for a, b in (up, dn):
        m = (t >= a) & (t <= b)
        vv, ii = v[m], i[m]
        if vv.size and vv[-1] < vv[0]:
            vv, ii = vv[::-1], ii[::-1]
        keep = np.concatenate(([True], np.diff(vv) > 0))
        if keep.sum() < 10 or np.any(np.diff(vv) < -1e-6):
            raise BenchError(f"sweep: the span from {a:.3g} to {b:.3g} s is not one ramp")
        ramps.append((vv[keep], ii[keep]))
    (vu, iu), (vd, idn) = ramps
    if vd[0] > vu[0] + 0.05:
        raise BenchError("sweep: the dn ramp ends far above the up ramp's start")
    return vu, iu, -np.interp(vu, vd, idn)


def match_schedule(lo, hi, top, codes=MATCH_CODES, settle=0.3e-6, ramp=2.5e-6):
    """Times of the one-pump sweep: for each code, settle at lo with up steered out, ramp up to
    hi, back to top, swap to dn, ramp down to lo, swap back. Returns a list of (code, up span,
    dn span, swap time, swap-back time) and the end time. The dn ramp falls so that the output
    node's capacitive current cancels in up less dn."""
    rows, t = [], 0.0
    for k in codes:
        a = t + settle
        b = a + ramp
        swap = b + 100e-9 + settle
        c = swap + settle
        d = c + round(ramp * (top - lo) / (hi - lo), 9)     # whole ns: exact in the deck
        rows.append((k, (a, b), (c, d), swap, d + 50e-9))
        t = d + 100e-9
    return rows, t


def figures_match_sweep(head, net, c, w, out):
    """Up and down currents of one and the same pump over V_CTRL at codes 0, 4 and 7 in turn:
    up steered out over a rising ramp (lo to vdd - 0.3 V), then dn over a falling one (V_HI +
    DN_ABOVE to lo). The worst up/dn mismatch over [V_LO, V_HI] (cp_mismatch_pct), the
    compliance at code 7 against the sample's window (cp_compl_margin_mv) and Icp at the mid
    code and V_MID (returned, uA)."""
    vl = c["vdd_logic"]
    lo, hi = 0.4, c["vdd"] - 0.3
    top = min(hi, w["v_hi"] + DN_ABOVE)
    rows, t_end = match_schedule(lo, hi, top)
    # dn is steered out only below top: above ~1.95 V its dump buffer sinks the whole up
    # current out of range (cp_sweep). Logic-fast edges: with 50 ns edges the run stopped in
    # the bias cell's start-up copy (xqs) at the swap (tt, 'timestep too small').
    su, sd, sv = [(0, vl)], [(0, 0)], [(0, lo)]
    bits = {n: [(0, vl * ((rows[0][0] >> n) & 1))] for n in range(3)}
    for j, (k, (a, b), (c0, d), swap, back) in enumerate(rows):
        sv += [(a, lo), (b, hi), (b + 100e-9, top), (c0, top), (d, lo)]
        su += [(swap, vl), (swap + 1e-9, 0), (back, 0), (back + 1e-9, vl)]
        sd += [(swap, 0), (swap + 1e-9, vl), (back, vl), (back + 1e-9, 0)]
        if j + 1 < len(rows):
            nxt = rows[j + 1][0]
            for n in range(3):
                bits[n] += [(back, vl * ((k >> n) & 1)), (back + 1e-9, vl * ((nxt >> n) & 1))]

    def pwl(points):
        return "pwl(" + " ".join(f"{x:.9g} {y:.4f}" for x, y in points) + ")"

    body = bias_block("ba", ("ib_cp",)) + "vcp vdda_cp 0 {vdd}\n"
    body += f"vsu su 0 {pwl(su)}\nvsd sd 0 {pwl(sd)}\nvsw vs 0 {pwl(sv)}\n"
    body += "".join(f"vb{n} b{n} 0 {pwl(bits[n])}\n" for n in range(3))
    body += ("xm su sd b0 b1 b2 vddd ba_vref ba_ib_cp om vdda_cp vddd 0 cp\n"
             "em om 0 vs 0 1\n")
    # KLU, gear and 1 pA/V shunts as in cp_sweep; 10 ns steps keep cp_sweep's 7 mV a point;
    # only the read vectors saved
    body += (f".options klu method=gear rshunt=1e12\n.save v(vs) i(em)\n"
             f".tran 10n {t_end:.9g}\n")
    p = spice.run(deck("up and dn currents of one pump over V_CTRL, codes 0, 4, 7", head, net,
                       body), "cp_match")[0][0]
    t = p.scale
    v = np.real(p["v(vs)"])
    i = np.real(p["i(em)"]) * 1e6
    worst, icp = 0.0, None
    for k, up, dn, _, _ in rows:
        vu, iu, idn = sweep_phases(t, v, i, up, dn)
        inside = (vu >= w["v_lo"] - 1e-9) & (vu <= w["v_hi"] + 1e-9)
        if inside.sum() < 10:
            raise BenchError("the pump sweep has too few points inside the window")
        mm = mismatch_pct(iu, idn, inside)
        iu_mid, idn_mid = np.interp(w["v_mid"], vu, iu), np.interp(w["v_mid"], vu, idn)
        print(f"# code {k}: up/dn mismatch {mm:.3f} % over the window, up {iu_mid:.3f} uA, "
              f"dn {idn_mid:.3f} uA at V_MID")
        worst = max(worst, mm)
        if k == MID_CODE:
            icp = 0.5 * float(iu_mid + idn_mid)
        if k == 7:
            out["cp_compl_lo_v"], out["cp_compl_hi_v"] = compliance(vu, iu, idn, w["v_mid"])
    if icp is None or "cp_compl_lo_v" not in out:
        raise BenchError("the sweep lacks the mid code or code 7")
    out["cp_mismatch_pct"] = worst
    out["cp_compl_margin_mv"] = 1e3 * min(w["v_lo"] - out["cp_compl_lo_v"],
                                          out["cp_compl_hi_v"] - w["v_hi"])
    out["icp_ua_c4"] = icp
    return icp


def figures_enable(head, net, c, w, out, nodeset=""):
    """R12: cp_en steps high with up held on in one pump and dn in another, outputs at V_MID: the
    time until both currents stay within 2 % of their final values."""
    t_en, t_end = 20e-9, 90e-9
    body = bias_block("ba", ("ib_cp", "ib_div0")) + nodeset + "vcp vdda_cp 0 {vdd}\n"
    body += f"ven en 0 pwl(0 0 {t_en:.6g} 0 {t_en + 50e-12:.6g} {{vdd_logic}})\n"
    body += cp_line("xu", "vddd", "0", MID_CODE, "ba_ib_cp", "ou", en="en")
    body += cp_line("xd", "0", "vddd", MID_CODE, "ba_ib_div0", "od", en="en")
    body += (f"vou ou 0 {w['v_mid']:.4f}\nvod od 0 {w['v_mid']:.4f}\n"
             # gear: trap rings point to point on a source's current into a capacitive node
             f".options method=gear\n.tran 0.1n {t_end:.6g}\n")
    p = spice.run(deck("pump start after cp_en", head, net, body), "cp_enable")[0][0]
    t = p.scale
    worst = 0.0
    for name, sign in (("i(vou)", 1), ("i(vod)", -1)):
        i = sign * np.real(p[name])
        final = waves.mean_over(t, i, t_end - 10e-9, t_end)
        if final < 10e-6:
            raise BenchError(f"{name}: {final * 1e6:.2f} uA after cp_en: the pump did not start")
        bad = np.nonzero((t > t_en) & (np.abs(i / final - 1) > 0.02))[0]
        if bad.size == 0:
            raise BenchError(f"{name}: no change at cp_en")
        if t[bad[-1]] > t_end - 15e-9:
            raise BenchError(f"{name}: not within 2 % by the run's end")
        worst = max(worst, t[bad[-1]] - t_en)
    out["cp_en_settle_ns"] = worst * 1e9


def figures_hold(head, net, c, w, out):
    """Hold from 0 V at V_MID, then V_A, then V_B, then release with the pump off.

    Each of V_A and V_B is held for 16 + 256 reference cycles (the gain trim's settle and count,
    Tamsel architecture, Logic sequence): the figures are the settling time to 2 mV and the mean
    error over the 256-cycle count window against the level at its end.
    """
    tref = 6.4e-9
    seg = (16 + 256) * tref
    t1 = 2e-6
    t2, t3 = t1 + seg, t1 + 2 * seg
    t4 = t3 + 1e-6
    body = bias_block("ba", ("ib_hold", "ib_cp"))
    body += ("vhh hh 0 pwl(0 0 10n 0 11n {vdd_logic} %.9g {vdd_logic} %.9g 0)\n" % (t3, t3 + 1e-9))
    body += ("vs0 s0 0 pwl(0 0 %.9g 0 %.9g {vdd_logic} %.9g {vdd_logic} %.9g 0)\n"
             % (t1, t1 + 1e-9, t2, t2 + 1e-9))
    body += "vs1 s1 0 pwl(0 0 %.9g 0 %.9g {vdd_logic})\n" % (t2, t2 + 1e-9)
    body += ("xh hh s0 s1 ba_ib_hold vctrl vc1 v_lo v_hi vdda vddd 0 vhold\n"
             "xf vctrl vc1 0 lpf\nvcp vdda_cp 0 {vdd}\n")
    body += cp_line("xc", "0", "0", MID_CODE, "ba_ib_cp", "vctrl", en="0")
    # gear: with trap the bias cell's start-up copy (xqs) stopped the run at tt -40 C
    # 4 ns steps: the held levels match 1 ns steps within 10 uV (tt -40 C), in 40 % of the time
    body += (f".ic v(vctrl)=0 v(vc1)=0\n.options method=gear\n.tran 4n {t4:.9g} uic\n")
    p = spice.run(deck("V_CTRL hold and release", head, net, body), "hold")[0][0]
    t = p.scale
    v = np.real(p["v(vctrl)"])

    def settle(ta, tb):
        seg = (t >= ta) & (t <= tb)
        final = v[seg][-1]
        bad = np.nonzero(seg & (np.abs(v - final) > 2e-3))[0]
        if bad.size == 0:
            return 0.0, final
        tl = t[bad[-1]]
        if tl > tb - 50e-9:
            raise BenchError(f"V_CTRL does not settle to 2 mV between {ta:g} and {tb:g} s")
        return tl - ta, final

    def count_error(ta, tb, final):
        return 1e3 * waves.mean_over(t, np.abs(v - final), ta + 16 * tref, tb)

    s_mid, v_mid = settle(10e-9, t1)
    s_a, v_a = settle(t1, t2)
    s_b, v_b = settle(t2, t3)
    out["hold_start_us"] = s_mid * 1e6
    out["hold_settle_a_ns"] = s_a * 1e9
    out["hold_settle_b_ns"] = s_b * 1e9
    out["hold_count_err_mv"] = max(count_error(t1, t2, v_a), count_error(t2, t3, v_b))
    rel = (t >= t3 + 50e-9) & (t <= t4)
    out["release_drift_mv_per_us"] = 1e3 * abs(v[rel][-1] - v[rel][0]) / ((t4 - t3 - 50e-9) * 1e6)
    out["release_step_mv"] = 1e3 * abs(v[rel][0] - v_b)
    if abs(v_a - w["v_a"]) > 0.02 or abs(v_b - w["v_b"]) > 0.02:
        raise BenchError(f"held V_A {v_a:.4f} / V_B {v_b:.4f} differ from the DC values")


def main(bench):
    head = spice.header()
    net = spice.netlist()
    c = spice.corner()
    out = {}
    w = figures_window(head, net, out)
    if bench == "match":
        # bench pump_match, a mismatch sample: the window (above), one pump's up and dn over
        # V_CTRL, and the offset at V_LO, V_MID and V_HI, one channel a level
        ns = bias_nodeset(head, net)
        icp = figures_match_sweep(head, net, c, w, out)
        figures_offsets(head, net, w, icp, out, ns, levels=("v_lo", "v_mid", "v_hi"))
    elif bench in ("pulse", "offset"):
        # benches pump_pulse (gain and offset at V_MID, overlap, start after cp_en) and
        # pump_offset (offset at the window's edges), apart from the rest so that a fault in the
        # pump reruns only the short one
        ns = bias_nodeset(head, net)
        icp = icp_mid(head, net, c, w, ns)
        out["icp_ua_c4"] = icp
        if bench == "pulse":
            figures_pulse(head, net, c, w, icp, out, ns, edges=False)
            figures_enable(head, net, c, w, out, ns)
        else:
            figures_offsets(head, net, w, icp, out, ns)
    else:
        figures_bias(head, net, c, out)
        r = figures_lpf(head, net, out)
        icp = figures_cp_codes(head, net, c, w, out)
        out["icp_r_v"] = icp[MID_CODE] * 1e-6 * r
        figures_cp_idle(head, net, c, w, out)
        figures_cp_sweep(head, net, c, w, out)
        figures_cp_off(head, net, w, out)
        figures_wincmp(head, net, c, w, out)
        figures_shifters(head, net, c, out)
        figures_hold(head, net, c, w, out)
    for k, v in out.items():
        print(f"{k} = {v:.6g}")
    for line in spice.cost_lines():
        print(line)


def plot(out, run_dir):
    """doc/plots/pump_currents.png from a pump run's folder (its cp_sweep.raw and printed window):
    python benches/pump.py --plot OUT RUN_DIR"""
    import re
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    run = Path(run_dir)
    vals = dict(re.findall(r"^(\w+) = ([-0-9.eE+]+)$", (run / "command.log").read_text(), re.M))
    if "v_lo_v" not in vals:
        raise BenchError(f"{run}: no figures (a failed run?)")
    p = spice.read_raw(run / "cp_sweep.raw")[0]
    keep = p.scale >= 0.5e-6
    v = np.real(p["v(vs)"])[keep]
    vd = np.real(p["v(vsd)"])[keep]
    rising = np.concatenate(([True], np.diff(vd) > 0))     # dn stops at V_HI + DN_ABOVE
    fig, ax = plt.subplots(figsize=(6.4, 4.2), dpi=80)
    for j, k in enumerate((0, MID_CODE, 7)):
        ax.plot(v, np.real(p[f"i(eu{k})"])[keep] * 1e6, color=f"C{j}", lw=1, label=f"up, code {k}")
        ax.plot(vd[rising], -np.real(p[f"i(ed{k})"])[keep][rising] * 1e6, color=f"C{j}", lw=1,
                ls="--", label=f"dn, code {k}")
    for x in ("v_lo_v", "v_hi_v"):
        ax.axvline(float(vals[x]), color="0.6", lw=0.8)
    ax.set_xlabel("V_CTRL (V)")
    ax.set_ylabel("current (uA)")
    ax.set_title(f"Pump currents over V_CTRL (bench pump, {run.name})")
    ax.legend(fontsize=7, ncol=2)
    fig.tight_layout()
    fig.savefig(out)


if __name__ == "__main__":
    if len(sys.argv) == 4 and sys.argv[1] == "--plot":
        plot(sys.argv[2], sys.argv[3])
        sys.exit(0)
    try:
        flags = {"--pulse": "pulse", "--offset": "offset", "--match": "match"}
        chosen = [flags[a] for a in sys.argv[1:] if a in flags]
        main(chosen[0] if chosen else "pump")
    except (spice.SpiceError, waves.WaveError, BenchError, OSError, KeyError) as err:
        print(f"pump bench failed: {err}", file=sys.stderr)
        sys.exit(1)
