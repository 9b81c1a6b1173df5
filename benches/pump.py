"""Bench `pump`: bias, charge pump, loop filter, V_CTRL hold, window comparators, level shifters.

Run through signoff (make bench BLOCK=pump CORNER=tt); reads $SIGNOFF_HEADER and
$SIGNOFF_NETLIST, works in $SIGNOFF_DIR, prints 'name = number' lines at the run's corner and
temperature, and exits non-zero when any simulation or measurement fails: no figure is printed
from a failed run, and an unmet figure is still printed.

Decks (every block fed from {vdd} and {vdd_logic}, each block's supply through its own source):
  window      benches/window.py: V_LO, V_HI (the comparators' flips in a slow DC sweep of
              V_CTRL), V_MID their middle, V_A and V_B as vhold holds them.
  bias_op     bias alone, every 20 uA output into a consumer-like NMOS diode: vref, ib, power.
  lpf_ac      the filter's R, C1, C2 from two AC points at 1 MHz.
  cp_codes0/1 a pump with up held on and one with dn held on, output at V_MID, the code swept
              in DC (icp2 = 0, then 1): icp_ua_c0..c7 (mean of up and dn), trim ratio and
              steps, one pump's power at the mid code.
  cp_sweep    codes 0, 4, 7, up on and dn on, output ramped slowly (10 us): up/dn mismatch over
              [V_LO, V_HI], and the compliance (where either current leaves 1 % of its value at
              V_MID, at code 7, the largest current).
  cp_pulse    two pumps behind their lvlup pairs into two filters, 390 ps up and dn pulses at
              156.25 MHz, aligned (A) and up 100 ps early (B): static offset and gain.
  cp_off      cp_en low with up and dn held on: the output's leakage at V_LO and V_HI.
  wincmp_op   the comparators' supply power with V_CTRL at V_MID.
  shifters    lvlup into a pump's input load: delays of a 1 ns pulse, the output width of a
              150 ps pulse; lvldn delays.
  hold        bias, vhold, filter and pump (cp_en low): V_CTRL held from 0 V at V_MID, then V_A,
              then V_B, then released: each step's settling time to 2 mV, and the drift of the
              released V_CTRL over 1 us with the pump off.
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
        body += ("xu vdda 0 b0 b1 b2 vddd ba_vref ba_ib_cp ou vdda_cp vddd 0 cp\n"
                 "xd 0 vdda b0 b1 b2 vddd ba_vref ba_ib_div0 od vdda_cp vddd 0 cp\n"
                 f"vou ou 0 {w['v_mid']:.4f}\nvod od 0 {w['v_mid']:.4f}\n"
                 f".options itl2=300\n.dc vb0 0 {vl:.4f} {vl:.4f} vb1 0 {vl:.4f} {vl:.4f}\n")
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
                # two pumps, each with one side steered to the output and one to its dump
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


def figures_cp_sweep(head, net, c, w, out):
    body = bias_block("ba", IB_PINS[:6]) + "vcp vdda_cp 0 {vdd}\n"
    codes = (0, MID_CODE, 7)
    for j, k in enumerate(codes):
        body += cp_line(f"xu{k}", "vdda", "0", k, f"ba_{IB_PINS[2 * j]}", f"ou{k}")
        body += cp_line(f"xd{k}", "0", "vdda", k, f"ba_{IB_PINS[2 * j + 1]}", f"od{k}")
        body += f"eu{k} ou{k} 0 vs 0 1\ned{k} od{k} 0 vs 0 1\n"
    # a slow transient ramp, not .dc: the bias block's npn13G2 makes ngspice fall back to gmin
    # stepping at every DC point at 125 C. 0.18 V/us into ~50 fF moves ~10 nA: negligible.
    lo, hi, tr = 0.4, c["vdd"] - 0.3, 10e-6
    body += (f"vsw vs 0 pwl(0 {lo:.3f} 0.5u {lo:.3f} {0.5e-6 + tr:.9g} {hi:.3f})\n"
             f".tran 20n {0.5e-6 + tr:.9g}\n")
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
        mm = 100 * (iu - idn) / (0.5 * (iu + idn))
        worst = max(worst, np.abs(mm[inside]).max())
        if k == 7:
            im = np.argmin(np.abs(v - w["v_mid"]))
            ok = (np.abs(iu / iu[im] - 1) < 0.01) & (np.abs(idn / idn[im] - 1) < 0.01)
            # the compliance: the contiguous range around V_MID where both hold within 1 %
            a = b = im
            while a > 0 and ok[a - 1]:
                a -= 1
            while b < v.size - 1 and ok[b + 1]:
                b += 1
            if a == 0 or b == v.size - 1:
                raise BenchError("the compliance reaches the sweep's end: widen the sweep")
            out["cp_compl_lo_v"] = v[a]
            out["cp_compl_hi_v"] = v[b]
    out["cp_mismatch_pct"] = worst
    out["cp_compl_margin_mv"] = 1e3 * min(w["v_lo"] - out["cp_compl_lo_v"],
                                          out["cp_compl_hi_v"] - w["v_hi"])


def figures_cp_off(head, net, w, out):
    body = bias_block("ba", ("ib_rep", "ib_dac")) + "vcp vdda_cp 0 {vdd}\n"
    body += cp_line("xo1", "vdda", "vdda", MID_CODE, "ba_ib_rep", "o1", en="0")
    body += cp_line("xo2", "vdda", "vdda", MID_CODE, "ba_ib_dac", "o2", en="0")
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


def figures_pulse(head, net, c, w, caps, icp_mid, out):
    """Two pumps into two filters, each behind its pair of lvlup shifters, at the mid code:
    pump A gets aligned up and dn pulses of 390 ps (the PFD's reset width at tt), pump B the same
    with up 100 ps early, at 156.25 MHz. The filter charge C1*v(vc1) + C2*v(vctrl), taken just
    before each pulse, gives the net charge a cycle: A's over Icp is the pump's static offset,
    (B - A) over Icp*100 ps its gain against the ideal.
    """
    tref, pw, lead, ncyc = 6.4e-9, 390e-12, 100e-12, 8
    t0 = 2e-9
    body = bias_block("ba", ("ib_cp", "ib_div0")) + "vcp vdda_cp 0 {vdd}\n"
    pulse = "pulse(0 {vdd_logic} %.6g 20p 20p %.6g %.6g)"
    body += "vua ua 0 " + pulse % (t0, pw, tref) + "\n"
    body += "vda da 0 " + pulse % (t0, pw, tref) + "\n"
    body += "vub ub 0 " + pulse % (t0 - lead, pw + lead, tref) + "\n"
    body += "vdb db 0 " + pulse % (t0, pw, tref) + "\n"
    for x, ib in (("a", "ba_ib_cp"), ("b", "ba_ib_div0")):
        body += (f"xlu{x} u{x} u{x}h vdda vddd 0 lvlup\nxld{x} d{x} d{x}h vdda vddd 0 lvlup\n")
        body += cp_line(f"xc{x}", f"u{x}h", f"d{x}h", MID_CODE, ib, f"vc{x}")
        body += f"xf{x} vc{x} v1{x} 0 lpf\n"
    vm = w["v_mid"]
    body += (f".ic v(vca)={vm:.4f} v(v1a)={vm:.4f} v(vcb)={vm:.4f} v(v1b)={vm:.4f}\n"
             f".tran 10p {t0 + ncyc * tref:.6g}\n")
    p = spice.run(deck("pump pulses: offset and gain", head, net, body), "cp_pulse")[0][0]
    t = p.scale
    c1, c2 = caps[0] * 1e-12, caps[1] * 1e-12
    ts = t0 - 0.6e-9 + tref * np.arange(2, ncyc)

    def per_cycle(x):
        q = c1 * np.interp(ts, t, np.real(p[f"v(v1{x})"])) + \
            c2 * np.interp(ts, t, np.real(p[f"v(vc{x})"]))
        return np.polyfit(np.arange(q.size), q, 1)[0]

    qa, qb = per_cycle("a"), per_cycle("b")
    i = icp_mid * 1e-6
    out["cp_offset_ps"] = 1e12 * qa / i
    out["cp_gain_pct"] = 100 * (qb - qa) / (i * lead)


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
    body += (f".ic v(vctrl)=0 v(vc1)=0\n.tran 1n {t4:.9g} uic\n")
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


def main():
    head = spice.header()
    net = spice.netlist()
    c = spice.corner()
    out = {}
    w = figures_window(head, net, out)
    figures_bias(head, net, c, out)
    r = figures_lpf(head, net, out)
    icp = figures_cp_codes(head, net, c, w, out)
    out["icp_r_v"] = icp[MID_CODE] * 1e-6 * r
    figures_cp_sweep(head, net, c, w, out)
    figures_pulse(head, net, c, w, (out["lpf_c1_pf"], out["lpf_c2_pf"]), icp[MID_CODE], out)
    figures_cp_off(head, net, w, out)
    figures_wincmp(head, net, c, w, out)
    figures_shifters(head, net, c, out)
    figures_hold(head, net, c, w, out)
    for k, v in out.items():
        print(f"{k} = {v:.6g}")
    for line in spice.cost_lines():
        print(line)


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, waves.WaveError, BenchError, OSError, KeyError) as err:
        print(f"pump bench failed: {err}", file=sys.stderr)
        sys.exit(1)
