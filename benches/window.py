"""The V_CTRL window as the window comparator's own transistors give it at a run's corner.

Tamsel specification, part 2, Definitions, V_CTRL window: V_LO and V_HI are the two thresholds
of the window comparator at that corner and temperature, measured in the same run; V_MID is the
middle of the window; V_A and V_B, the gain trim's held values, lie inside it.

    import window
    w = window.measure()              # inside a signoff command bench: header and netlist from
                                      # $SIGNOFF_HEADER / $SIGNOFF_NETLIST, decks in $SIGNOFF_DIR/window
    w = window.measure(folder, header_text, netlist_text)
    w["v_lo"], w["v_hi"], w["v_mid"], w["v_a"], w["v_b"]      # volts

measure(folder=None, header=None, netlist=None) -> dict
    folder   where the decks are written (default: spice.workdir() / "window")
    header   the corner's deck header: model .lib sections, .temp, .param vdd and vdd_logic
             (default: spice.header())
    netlist  the cells' subcircuits (default: spice.netlist()). It must hold bias, vhold,
             wincmp, lvlup and lvldn (list them in the bench's cells): a cell it lacks raises
             WindowError, so the window is never measured on a copy that the sign-off did not
             hand over.

It runs three decks on the bias, vhold and wincmp cells, fed from {vdd} and {vdd_logic}:
  1. Slow transient ramps of V_CTRL with hold low: one over 0.4 V to vdd - 0.4 V at 0.34 V/us
     finds the flips roughly, then triangles 40 mV either side of each flip at 20 mV/us give
     V_LO, where vc_lo falls through vdd_logic/2, and V_HI, where vc_hi rises through it, each
     the mean of the flip going up and coming down (the comparator's delay cancels; they
     differ by <= 20 mV or the measurement raises). V_MID = (V_LO + V_HI) / 2. (Transient,
     not .dc: the kit's npn13G2 makes ngspice fall back to gmin stepping at every DC point at
     125 C, in the bias block's bandgap.)
  2. vhold holding V_CTRL (hold high, a DC sweep of hold_sel over 00, 01, 10, 11, V_CTRL loaded
     only by the hold switches): v_a and v_b are the held V_CTRL at 01 and 10, v_mid_held at 00.
The result also gives vref_v and ib_ua (the bias block's reference and one 20 uA output) from
the first deck.

Raises WindowError (a spice.SpiceError) when a deck fails, when a flag never flips or flips
more than once, when the bias block is not running (vref or the 20 uA output far off), or when
the levels are out of order (V_LO < V_A < V_MID < V_B < V_HI). It never returns a figure from a
failed simulation.
"""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

CELLS = ("bias", "vhold", "wincmp", "lvlup", "lvldn")
IB_PINS = ("ib_rep", "ib_dac", "ib_cp", "ib_win", "ib_hold", "ib_div0", "ib_div1", "ib_div2")


class WindowError(spice.SpiceError):
    """The window could not be measured."""


def _check_cells(netlist):
    """Raise WindowError unless the netlist defines every one of CELLS."""
    missing = spice.missing_cells(netlist, CELLS)
    if missing:
        raise WindowError(f"the bench's netlist lacks {', '.join(missing)}: list them in its cells")


def _bias_lines(second=False):
    """The bias block, enabled, with every 20 uA output into an NMOS diode like a consumer's
    (ib_win and ib_hold, and with second also ib_rep and ib_dac, go to the cells instead)."""
    pins = []
    lines = []
    used = ("ib_win", "ib_hold") + (("ib_rep", "ib_dac") if second else ())
    for p in IB_PINS:
        if p in used:
            pins.append(p)
            continue
        pins.append(f"w_{p}")
        lines.append(f"xd_{p} w_{p} w_{p} 0 0 sg13_hv_nmos w=16u l=2u")
    lines.insert(0, f"xbias vddd {' '.join(pins)} vref vdda vddd 0 bias")
    lines.append("vmwin ib_win ib_win_c 0")
    return "\n".join(lines) + "\n"


SUPPLIES = "vdda vdda 0 {vdd}\nvddd vddd 0 {vdd_logic}\n"
T_STEP = 10e-9        # largest time step of the ramps: 0.2 mV of V_CTRL on the fine ones
COARSE_S = 2e-6       # the whole-range ramp's length
FINE_V = 0.03         # the fine triangles' half span around each tap, V
FINE_RATE = 20e3      # and their rate, V/s


def _crossing(x, y, level, rising):
    """The one crossing of y through level as x rises; WindowError if none or several."""
    d = y - level
    if rising:
        idx = np.nonzero((d[:-1] < 0) & (d[1:] >= 0))[0]
    else:
        idx = np.nonzero((d[:-1] > 0) & (d[1:] <= 0))[0]
    if idx.size != 1:
        raise WindowError(f"flag crosses {level:.3f} V {idx.size} times "
                          f"({'rising' if rising else 'falling'}): expected once")
    i = idx[0]
    return float(x[i] + (x[i + 1] - x[i]) * (-d[i]) / (d[i + 1] - d[i]))


def _param(header, name):
    m = re.search(rf"\b{name}\s*=\s*([0-9.eE+-]+)", header)
    if not m:
        raise WindowError(f"the header sets no {name}")
    return float(m.group(1))


def measure(folder=None, header=None, netlist=None):
    """The window at the run's corner: dict of v_lo, v_hi, v_mid, v_a, v_b, v_mid_held (V)."""
    header = spice.header() if header is None else header
    netlist = spice.netlist() if netlist is None else netlist
    folder = Path(folder) if folder else spice.workdir() / "window"
    _check_cells(netlist)
    cells = netlist
    vdd = _param(header, "vdd")
    vl = _param(header, "vdd_logic")

    # held levels, and the string's v_lo and v_hi taps that centre the triangles below
    held = (f"* held V_CTRL for hold_sel 00 01 10 11\n{header}\n{cells}\n"
            f"{SUPPLIES}{_bias_lines()}"
            "vhl hl 0 {vdd_logic}\nvs0 s0 0 0\nvs1 s1 0 0\n"
            "xhold hl s0 s1 ib_hold vctrl vc1 v_lo v_hi vdda vddd 0 vhold\n"
            "xwin vctrl v_lo v_hi ib_win_c vc_lo vc_hi vdda vddd 0 wincmp\n"
            "cvc1 vc1 0 1p\ncvctrl vctrl 0 1p\n"
            f".dc vs0 0 {vl:.4f} {vl:.4f} vs1 0 {vl:.4f} {vl:.4f}\n"
            ".save v(vctrl) v(s0) v(s1) v(v_lo) v(v_hi)\n.end\n")
    plots, _ = spice.run(held, "window_held", folder=folder)
    q = plots[0]
    v = np.real(q["v(vctrl)"])
    s0 = np.real(q["v(s0)"])
    s1 = np.real(q["v(s1)"])
    if v.size != 4:
        raise WindowError(f"the hold sweep gave {v.size} points, not 4")
    tap_lo = float(np.median(np.real(q["v(v_lo)"])))
    tap_hi = float(np.median(np.real(q["v(v_hi)"])))

    def at(b0, b1):
        k = np.nonzero((np.abs(s0 - b0 * vl) < 1e-3) & (np.abs(s1 - b1 * vl) < 1e-3))[0]
        if k.size != 1:
            raise WindowError(f"hold_sel {b1}{b0} is not in the hold sweep")
        return float(v[k[0]])

    def ramp(name, pwl, tstop):
        """A transient with V_CTRL (vctl) on the given PWL points; two comparator copies, the
        second on node vctrl2 (its own vhold string, from two more of the bias's outputs)."""
        pw = " ".join(f"{t:.9g} {v:.5f}" for t, v in pwl[0])
        pw2 = " ".join(f"{t:.9g} {v:.5f}" for t, v in pwl[1])
        deck = (f"* window comparator thresholds: ramps of V_CTRL\n{header}\n{cells}\n"
                f"{SUPPLIES}{_bias_lines(second=True)}"
                "vhl hl 0 0\nvs0 s0 0 0\nvs1 s1 0 0\n"
                "xhold hl s0 s1 ib_hold vctrl vc1 v_lo v_hi vdda vddd 0 vhold\n"
                "xwin vctrl v_lo v_hi ib_win_c vc_lo vc_hi vdda vddd 0 wincmp\n"
                "xhold2 hl s0 s1 ib_rep vctrl2 vc12 v_lo2 v_hi2 vdda vddd 0 vhold\n"
                "xwin2 vctrl2 v_lo2 v_hi2 ib_dac vc_lo2 vc_hi2 vdda vddd 0 wincmp\n"
                "cvc1 vc1 0 1p\ncvc12 vc12 0 1p\n"
                f"vctl vctrl 0 pwl({pw})\nvctl2 vctrl2 0 pwl({pw2})\n"
                f".tran {T_STEP:.3g} {tstop:.9g}\n"
                ".save v(vctrl) v(vc_lo) v(vc_hi) v(vctrl2) v(vc_lo2) v(vc_hi2) v(vref) "
                "i(vmwin)\n.end\n")
        plots, _ = spice.run(deck, name, folder=folder)
        return plots[0]

    # the whole range at ~1 V/us, copy 2 ramping down: each flag flips once, between the rails
    lo, hi, tr = 0.4, vdd - 0.4, COARSE_S
    p = ramp("window_coarse", ([(0, lo), (0.3e-6, lo), (0.3e-6 + tr, hi)],
                               [(0, hi), (0.3e-6, hi), (0.3e-6 + tr, lo)]), 0.3e-6 + tr)
    t = p.scale
    vref = float(np.median(np.real(p["v(vref)"])))
    ib = float(np.median(np.abs(np.real(p["i(vmwin)"])))) * 1e6
    if not 0.30 < vref < 0.50:
        raise WindowError(f"the bias block is not running: vref = {vref:.3f} V")
    if not 8.0 < ib < 40.0:
        raise WindowError(f"the bias block is not running: ib_win = {ib:.2f} uA")
    x = np.real(p["v(vctrl)"])
    lo_f = np.real(p["v(vc_lo)"])
    hi_f = np.real(p["v(vc_hi)"])
    keep = t > 0.3e-6
    if not (lo_f[keep][0] > 0.9 * vl and lo_f[-1] < 0.1 * vl and hi_f[keep][0] < 0.1 * vl
            and hi_f[-1] > 0.9 * vl):
        raise WindowError("the flags do not reach both logic levels over the ramp")
    _crossing(x[keep], lo_f[keep], vl / 2, rising=False)
    _crossing(x[keep], hi_f[keep], vl / 2, rising=True)

    # fine triangles, FINE_V either side of each tap at 20 mV/us, copy 1 at V_LO and copy 2 at
    # V_HI: the flip going up and coming down, averaged, cancels the comparator's delay
    # (~0.2 us, ~3.5 mV at this rate); a flip outside the span raises
    d, th = FINE_V, 0.3e-6
    tf = 2 * d / FINE_RATE

    def tri(c):
        return [(0, c - d), (th, c - d), (th + tf, c + d), (2 * th + tf, c + d),
                (2 * th + 2 * tf, c - d)]

    p = ramp("window_fine", (tri(tap_lo), tri(tap_hi)), 2 * th + 2 * tf)
    t = p.scale
    up = (t >= th) & (t <= th + tf)
    dn = (t >= 2 * th + tf)

    def flip(node, vnode, rises_going_up):
        """V_CTRL at the flag's flip on the way up and on the way down (in time order the flag
        then moves the other way), their mean and their difference."""
        v = np.real(p[vnode])
        f = np.real(p[node])
        a = _crossing(v[up], f[up], vl / 2, rising=rises_going_up)
        b = _crossing(v[dn], f[dn], vl / 2, rising=not rises_going_up)
        return 0.5 * (a + b), abs(a - b)

    v_lo, s_lo = flip("v(vc_lo)", "v(vctrl)", False)
    v_hi, s_hi = flip("v(vc_hi2)", "v(vctrl2)", True)
    if max(s_lo, s_hi) > 0.02:
        raise WindowError(f"up and down flips differ by {1e3 * max(s_lo, s_hi):.1f} mV: the "
                          "comparators are too slow for the ramp, or have hysteresis")

    res = {"v_lo": v_lo, "v_hi": v_hi, "v_mid": 0.5 * (v_lo + v_hi),
           "v_mid_held": at(0, 0), "v_a": at(1, 0), "v_b": at(0, 1),
           "vref_v": vref, "ib_ua": ib}
    order = [res[k] for k in ("v_lo", "v_a", "v_mid", "v_b", "v_hi")]
    if not all(a < b for a, b in zip(order, order[1:])):
        raise WindowError("the levels are out of order (V_LO < V_A < V_MID < V_B < V_HI): "
                          + ", ".join(f"{k} {res[k]:.4f}" for k in
                                      ("v_lo", "v_a", "v_mid", "v_b", "v_hi")))
    return res


def main():
    w = measure()
    for k in ("v_lo", "v_hi", "v_mid", "v_a", "v_b", "v_mid_held"):
        print(f"{k}_v = {w[k]:.4f}")
    for line in spice.cost_lines():
        print(line)


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, OSError) as err:
        print(f"window: {err}", file=sys.stderr)
        sys.exit(1)
