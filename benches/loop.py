"""Closed-loop bench: the whole Tamsel PLL on transistors at one corner.

Tamsel architecture, Benches, model and sign-off: one script measures the blocks it needs at the
run's corner through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, chooses the band and the pump code as
the logic will, computes the loop's settled state, and runs the whole transistor deck from it
for about a microsecond.

Every run of the whole top netlist starts the array from its operating point with the rings
enabled and a short kick (as the array bench does); the preset sequence that releases the rings
one by one is the preset bench's concern (the mode row).

1. The band search, as the logic does it (Tamsel architecture, Logic sequence and lock time):
   with V_CTRL held at V_MID by vhold and the pump off, a binary search over the four band bits,
   each step counting the feedback clock divided by two over 256 reference cycles (128 counts
   at 2.5 GHz), then the closest-band check between the result and the next code up. Each count
   comes from a 10 ns run of the whole top netlist: the array's frequency at the held V_CTRL,
   read from 5 ns on, turned into the count that the logic's counter would read (floor).
2. The gain trim: counts of the undivided feedback clock at V_A and V_B; the count difference
   against the nominal one (Kvco 0.7 GHz/V over V_B - V_A) sets the pump code in steps of the
   pump's 14 % trim, so that pump current times oscillator gain stays constant.
3. The settled state: V_CTRL at lock from the band's frequencies at V_A, V_MID and V_B (quadratic
   through the three points); the filter's capacitors start there; the divider is held in reset
   for 4 ns while the array starts, and the reference's first edge is placed on the feedback's
   first edge, measured in a short run of the same deck with the pump off.
4. The pump's figure for design review R3: icp_r_v, the pump current at the mid code (with its
   output at the lock point) times the filter's R, from the pump bench's own DC and AC runs on
   the same cells (benches/pump.py); icp_chosen_ua is the current at the code the trim chose.
5. The loop run: 0.8 us (--t-loop), the pump on from the first edges; with steps 1 to 3 the
   bench simulates ~0.9 us of the whole top, about the microsecond that the architecture keeps
   the transistor loop to (Benches, model and sign-off). Figures from its last 64 reference
   cycles: freq_err_ppm (row lock), power_mw (both supplies, phase buffers and picker loads
   included), vctrl_settled_v, vctrl_ripple_mv, spur_schematic_dbc (the largest sideband at a
   multiple of 156.25 MHz in the spectrum of phase 0; spur_dbc only when the array in the
   netlist is the extracted one: design review R9).

--closed-loop CORNER[,CORNER] names the corners at which step 5 runs (default: all). At the
others the bench prints the search, trim and pump figures and says on stderr that the loop run
was left out, so freq_err_ppm is not printed and a row on it cannot pass there. The sign-off
configuration runs it at tt only: one loop run takes ~80 minutes on one core, and CI's time
holds one (signoff/pending, lock_corners).

`python benches/loop.py --plot OUT.png RUN/loop.raw` draws V_CTRL and the feedback edges' phase
error over a loop run.

--ideal GROUP[,GROUP] replaces the cells of those groups by the behavioural models of
benches/ideal.spice ('all' for every group): the behavioural loop is `--ideal all`. The filter
is always the lpf cell. Every failed simulation or measurement exits non-zero.
"""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pump  # noqa: E402
import spice  # noqa: E402
import waves  # noqa: E402

F_REF = 156.25e6
N_DIV = 16
F_OUT = F_REF * N_DIV
T_REF = 1.0 / F_REF
IDEAL = spice.ROOT / "benches" / "ideal.spice"
TOP = spice.ROOT / "cells" / "tamsel_pll.spice"

# Groups of cells that swap together for their behavioural models.
GROUPS = {
    "vco": ("banddac", "replica", "array"),
    "fb": ("divin", "div2", "cml2cmos", "div4"),
    "pfd": ("pfd",),
    "pump": ("cp", "lvlup", "lvldn"),
    "bias": ("bias",),
    "window": ("vhold", "wincmp"),
    "outputs": ("phbuf", "sampler"),
}

# The logic's counts (Tamsel architecture, Frequency and phase plan).
SEARCH_COUNT_HZ = F_REF / (256 / 2) * N_DIV       # one count of feedback/2 over 256 ref cycles
TRIM_COUNT_HZ = F_REF / 256 * N_DIV               # one count of feedback over 256 ref cycles
SEARCH_TARGET = 128
NO_BAND_COUNTS = 5                                # half a step plus a count
KVCO_NOMINAL = 0.7e9                              # Hz/V at 2.5 GHz (Loop and noise budget)
PUMP_STEP = 1.14                                  # geometric trim step of the pump
PUMP_MID = 4                                      # the code of the nominal pump current
V_AB_NOMINAL = 0.4                                # V_B - V_A as the logic assumes it


class LoopError(RuntimeError):
    """The loop bench could not produce its figures."""


# ---- netlist assembly -------------------------------------------------------------------------

def subckt_blocks(text):
    """Subcircuit definitions of a netlist, by lower-case name: {name: text}."""
    blocks = {}
    for m in re.finditer(r"^\s*\.subckt\s+(\S+).*?^\s*\.ends\b[^\n]*\n?", text, re.I | re.M | re.S):
        blocks[m.group(1).lower()] = m.group(0)
    return blocks


def ideal_models(names):
    """The .model lines and the named subcircuits of benches/ideal.spice."""
    text = IDEAL.read_text()
    blocks = subckt_blocks(text)
    missing = [n for n in names if n not in blocks]
    if missing:
        raise LoopError(f"benches/ideal.spice has no model of {', '.join(missing)}")
    body = re.sub(r"^\s*\.subckt.*?^\s*\.ends\b[^\n]*\n?", "", text, flags=re.I | re.M | re.S)
    models = "\n".join(line for line in _join_continuations(body) if line.lower().startswith(".model"))
    return models + "\n" + "".join(blocks[n] for n in names)


def _join_continuations(text):
    out = []
    for line in text.splitlines():
        if line.startswith("+") and out:
            out[-1] += " " + line[1:]
        else:
            out.append(line.strip())
    return out


def cells_for(ideal_groups):
    """The cells' text for the loop: signoff's netlist, with the named groups behavioural."""
    netlist = spice.netlist()
    names = [c for g in ideal_groups for c in GROUPS[g]]
    blocks = subckt_blocks(netlist)
    needed = {c for grp in GROUPS.values() for c in grp} | {"lpf"}
    absent = sorted(n for n in needed - set(names) if n not in blocks)
    if absent:
        raise LoopError(f"the netlist lacks the cells {', '.join(absent)}: list them in the "
                        "loop bench's cells, or run their group behavioural (--ideal)")
    kept = netlist
    for n in names:
        if n in blocks:
            kept = kept.replace(blocks[n], f"* {n}: behavioural model from benches/ideal.spice\n")
    return kept + ("\n" + ideal_models(names) if names else "")


def top_instance():
    """The instance line of tamsel_pll, its ports wired to same-named bench nodes."""
    top = spice.subckts(TOP.read_text()).get("tamsel_pll")
    if top is None:
        raise LoopError(f"{TOP} has no .subckt tamsel_pll")
    ports = top[0]
    return ports, "xpll " + " ".join("0" if p == "vss" else p for p in ports) + " tamsel_pll\n"


# ---- the deck ---------------------------------------------------------------------------------

def bits(value, n):
    return [(value >> k) & 1 for k in range(n)]


def pll_deck(cells, *, band, icp, t_stop, hold=0, hold_sel=0, cp_on_at=None, ref_at=None,
             rst_release=None, ic_vctrl=None, step=8e-12, saves=(), title="loop"):
    """A deck of the whole PLL: supplies, control bits, reference, picker loads."""
    ports, inst = top_instance()
    vl = "{vdd_logic}"
    lines = [f"* Tamsel {title}", spice.header(), cells, f".include {TOP}",
             "vdda vdda 0 {vdd}", f"vddd vddd 0 {vl}", inst]
    for k in range(30):
        lines.append(f"cpick{k} clk{k} 0 30f")           # picker load (specification, Definitions)
    for k, b in enumerate(bits(band, 4)):
        lines.append(f"vband{k} band{k} 0 {vl if b else 0}")
    for k, b in enumerate(bits(icp, 3)):
        lines.append(f"vicp{k} icp{k} 0 {vl if b else 0}")
    for k, b in enumerate(bits(hold_sel, 2)):
        lines.append(f"vhs{k} hold_sel{k} 0 {vl if b else 0}")
    lines.append(f"vhold hold 0 {vl if hold else 0}")
    lines.append(f"vbias bias_en 0 {vl}")
    # Every run starts the array as the array bench does: rings enabled from the operating point
    # and a 0.1 mA, 40 ps kick into one of ring 0's load nodes (on the schematic no noise starts
    # it). The array then settles to 0.2 % of its frequency in ~2 ns and to 0.05 % in ~5 ns;
    # started by releasing the rings in order instead (the logic's preset, which the preset
    # bench judges), its replica loops ring for ~30 ns and the frequency read at 8 to 16 ns
    # was 0.66 % off the settled one (tt, band 8, V_MID; doc/failures.md, loop).
    lines += [f"vre{ring} ring_en{ring} 0 {vl}" for ring in RING_ORDER]
    if not spice.missing_cells(cells, ("abuf",)):
        # the transistor array (the behavioural one starts by itself)
        lines.append(f"ikick xpll.xarr.l00p 0 pulse(0 0.1m {T_KICK:.3e} 10p 10p 40p)")
    if cp_on_at is None:
        lines.append("vcpen cp_en 0 0")
    else:
        lines.append(f"vcpen cp_en 0 pwl(0 0 {cp_on_at:.4e} 0 {cp_on_at + 20e-12:.4e} {vl})")
    if rst_release is None:
        lines.append(f"vrst div_rst 0 0")
    else:
        lines.append(f"vrst div_rst 0 pwl(0 {vl} {rst_release:.4e} {vl} "
                     f"{rst_release + 20e-12:.4e} 0)")
    if ref_at is None:
        lines.append("vref ref 0 0")
    else:
        # a 1.2 V CMOS reference, 50 % duty, 20 ps edges, first rising edge at ref_at
        lines.append(f"vref ref 0 pulse(0 {vl} {ref_at - 10e-12:.5e} 20p 20p "
                     f"{T_REF / 2 - 20e-12:.5e} {T_REF:.5e})")
    if ic_vctrl is not None:
        # The filter's settled state: V_CTRL and C1's plate start at the lock point. Two
        # 0.1 Ohm bench sources hold them there for the operating point and let go after 20 ps
        # (an .ic does the same, but with KLU the operating point then fails in the bias start-up).
        for k, node in enumerate(("vctrl", "xpll.vc1")):
            lines.append(f"binit{k} {node} 0 i='(time < 20e-12 ? 1 : 0) * "
                         f"(v({node}) - {ic_vctrl:.5f}) * 10'")
    # KLU: ~30 % faster on this deck (tt, 24 ns held run); rshunt: 1 TOhm from every node to
    # ground, without which the operating point fails in the bias block's start-up (tt)
    lines.append(".options method=trap klu rshunt=1e12")
    lines.append(f".tran {step:.3e} {t_stop:.5e} 0 {step:.3e}")
    save = ["v(xpll.ph0)", "v(xpll.ph15)", "v(vctrl)", "v(fbclk)", "v(ref)", "i(vdda)",
            "i(vddd)", "v(vdda)", "v(vddd)"] + list(saves)
    lines.append(".save " + " ".join(save))
    lines.append(".end")
    return "\n".join(lines) + "\n"


RING_ORDER = (0, 1, 2, 3, 4)
T_KICK = 0.1e-9          # s, the kick that starts the array
HELD_STOP = 10e-9        # s, a held run's length
HELD_FROM = 5e-9         # s, its frequency is read from here to its end (>= 12 periods)


# ---- measurements -----------------------------------------------------------------------------

def phase0(plot):
    return plot["v(xpll.ph0)"] - plot["v(xpll.ph15)"]


def held_frequency(cells, band, hold_sel, tag, t_stop=HELD_STOP):
    """Array frequency and held V_CTRL with vhold holding V_CTRL and the pump off."""
    deck = pll_deck(cells, band=band, icp=PUMP_MID, t_stop=t_stop, hold=1, hold_sel=hold_sel,
                    title=f"held {tag}")
    plots, _ = spice.run(deck, f"held_{tag}")
    p = plots[0]
    t = p["time"]
    f = waves.frequency(t, phase0(p), 0.0, t_from=HELD_FROM, min_edges=10)
    v = waves.mean_over(t, p["v(vctrl)"], HELD_FROM, t_stop)
    return f, v


def search(cells, log):
    """The logic's band search at V_MID: binary over four bits, then the closest-band check."""
    counts = {}
    freqs = {}

    def count(code):
        if code not in counts:
            f, v = held_frequency(cells, code, 0, f"band{code}")
            freqs[code] = (f, v)
            counts[code] = math.floor(f / SEARCH_COUNT_HZ)
            log(f"search: band {code} at V_MID = {v:.4f} V runs {f / 1e9:.4f} GHz, count "
                f"{counts[code]}")
        return counts[code]

    code = 0
    for bit in (3, 2, 1, 0):
        trial = code | (1 << bit)
        if count(trial) <= SEARCH_TARGET:
            code = trial
    best = code
    if code < 15 and abs(count(code + 1) - SEARCH_TARGET) < abs(count(code) - SEARCH_TARGET):
        best = code + 1
    no_band = abs(count(best) - SEARCH_TARGET) > NO_BAND_COUNTS
    return best, counts, freqs, no_band


def trim(cells, band, log):
    """Gain trim: counts at V_A and V_B, pump code from their difference."""
    fa, va = held_frequency(cells, band, 1, "va")
    fb, vb = held_frequency(cells, band, 2, "vb")
    ca = math.floor(fa / TRIM_COUNT_HZ)
    cb = math.floor(fb / TRIM_COUNT_HZ)
    diff = cb - ca
    nominal = KVCO_NOMINAL * V_AB_NOMINAL / TRIM_COUNT_HZ
    if diff <= 0:
        raise LoopError(f"gain trim: count difference {diff} (V_A {va:.3f} V: {ca}, V_B "
                        f"{vb:.3f} V: {cb}): the oscillator does not tune upwards")
    code = PUMP_MID + round(math.log(nominal / diff) / math.log(PUMP_STEP))
    code = min(7, max(0, code))
    log(f"trim: V_A {va:.4f} V {fa / 1e9:.4f} GHz count {ca}; V_B {vb:.4f} V {fb / 1e9:.4f} GHz "
        f"count {cb}; difference {diff} (nominal {nominal:.1f}); pump code {code}")
    return code, (fa, va), (fb, vb), diff


def lock_voltage(points):
    """V_CTRL where the band runs at 2.5 GHz, quadratic through (V, f) points."""
    v = np.array([p[1] for p in points])
    f = np.array([p[0] for p in points])
    order = np.argsort(v)
    v, f = v[order], f[order]
    coef = np.polyfit(v, f - F_OUT, 2 if len(v) >= 3 else 1)
    roots = np.roots(coef)
    real = [r.real for r in roots if abs(r.imag) < 1e-9 and v[0] - 0.3 <= r.real <= v[-1] + 0.3]
    if not real:
        raise LoopError(f"no V_CTRL in reach gives 2.5 GHz in this band (points {points})")
    return min(real, key=lambda r: abs(r - v[len(v) // 2]))


def spur_dbc(t, x, t_from, t_to):
    """Largest sideband at k * 156.25 MHz around the carrier, relative to it, in dBc."""
    fs = 400e9
    grid = np.arange(t_from, t_to, 1 / fs)
    if grid.size < 1000:
        raise LoopError("spur: the settled window is too short")
    y = np.interp(grid, t, x)
    y = y - y.mean()
    w = np.blackman(y.size)
    spec = np.abs(np.fft.rfft(y * w))
    freq = np.fft.rfftfreq(y.size, 1 / fs)
    df = freq[1]

    def peak(f0):
        band = (freq > f0 - 4 * df) & (freq < f0 + 4 * df)
        if not band.any():
            raise LoopError(f"spur: no bin near {f0 / 1e9:.3f} GHz")
        return spec[band].max()

    carrier_bin = np.argmax(spec * (freq > 1e9))
    fc = freq[carrier_bin]
    carrier = peak(fc)
    sides = [peak(fc + k * F_REF) for k in (-3, -2, -1, 1, 2, 3)]
    return 20 * math.log10(max(sides) / carrier), fc


def first_feedback_edge(cells, band, icp, v_lock, rst_release, log):
    """Time of the feedback clock's first rising edge after the divider's reset is released."""
    t_stop = rst_release + 1.6 * N_DIV / F_OUT + 2e-9
    deck = pll_deck(cells, band=band, icp=icp, t_stop=t_stop, rst_release=rst_release,
                    ic_vctrl=v_lock, title="first edge")
    plots, _ = spice.run(deck, "first_edge")
    p = plots[0]
    edges = waves.crossings(p["time"], p["v(fbclk)"], spice.corner()["vdd_logic"] / 2, "rise",
                            t_from=rst_release)
    log(f"first edge: feedback rises {1e9 * (edges[0] - rst_release):.3f} ns after the reset")
    return edges[0]


def main():
    ap = argparse.ArgumentParser(description="Tamsel closed-loop bench")
    ap.add_argument("--ideal", default="", help="groups to run behavioural, comma-separated, or all")
    ap.add_argument("--t-loop", type=float, default=0.8e-6, help="loop run length, s")
    ap.add_argument("--closed-loop", default="tt,ss,ff",
                    help="corners at which the closed-loop run is made, comma-separated")
    args = ap.parse_args()
    groups = list(GROUPS) if args.ideal == "all" else [g for g in args.ideal.split(",") if g]
    unknown = [g for g in groups if g not in GROUPS]
    if unknown:
        raise LoopError(f"unknown groups {unknown}; known: {', '.join(GROUPS)}")
    corner = spice.corner()

    def log(msg):
        print(f"# {msg}", flush=True)

    log(f"corner {corner['name']}, {corner['temp']:g} C, vdda {corner['vdd']} V, "
        f"vddd {corner['vdd_logic']} V; behavioural groups: {', '.join(groups) or 'none'}")
    cells = cells_for(groups)

    band, counts, freqs, no_band = search(cells, log)
    print(f"band_code = {band}")
    print(f"search_count = {counts[band]}")
    if no_band:
        raise LoopError(f"no band: the best band {band} counts {counts[band]}, more than "
                        f"{NO_BAND_COUNTS} from {SEARCH_TARGET}")
    icp, (fa, va), (fb, vb), diff = trim(cells, band, log)
    print(f"pump_code = {icp}")
    print(f"trim_count_diff = {diff}")
    print(f"kvco_ghz_per_v = {(fb - fa) / (vb - va) / 1e9:.4f}")
    v_lock = lock_voltage([(fa, va), freqs[band], (fb, vb)])
    log(f"lock point: V_CTRL {v_lock:.4f} V")
    print(f"v_lock_v = {v_lock:.4f}")
    if not {"pump", "bias"} & set(groups):
        out = {}
        r = pump.figures_lpf(spice.header(), spice.netlist(), out)
        icp_ua = pump.figures_cp_codes(spice.header(), spice.netlist(), corner,
                                       {"v_mid": v_lock}, out)
        print(f"icp_r_v = {icp_ua[pump.MID_CODE] * 1e-6 * r:.4f}")
        print(f"icp_chosen_ua = {icp_ua[icp]:.3f}")
        print(f"lpf_r_kohm = {r / 1e3:.4f}")
    if corner["name"] not in [c.strip() for c in args.closed_loop.split(",")]:
        print(f"loop bench: the closed-loop run is not made at {corner['name']} "
              f"(--closed-loop {args.closed_loop}); freq_err_ppm, power_mw and the spur are "
              "not measured here", file=sys.stderr)
        for line in spice.cost_lines():
            print(line)
        return

    rst_release = 4e-9
    t_first = first_feedback_edge(cells, band, icp, v_lock, rst_release, log)
    t_stop = t_first + args.t_loop
    deck = pll_deck(cells, band=band, icp=icp, t_stop=t_stop, cp_on_at=t_first - 1e-9,
                    ref_at=t_first, rst_release=rst_release, ic_vctrl=v_lock, title="loop")
    plots, _ = spice.run(deck, "loop")
    p = plots[0]
    t = p["time"]
    t_to = t[-1]
    t_from = t_to - 64 * T_REF
    edges = waves.crossings(t, phase0(p), 0.0, "rise", t_from=t_from, t_to=t_to)
    if edges.size < 64 * N_DIV - 2:
        raise LoopError(f"{edges.size} output edges in the last 64 reference cycles")
    f_settled = (edges.size - 1) / (edges[-1] - edges[0])
    print(f"f_out_ghz = {f_settled / 1e9:.6f}")
    print(f"freq_err_ppm = {abs(f_settled / F_OUT - 1) * 1e6:.2f}")
    p_a = waves.supply_power(t, p["v(vdda)"], p["i(vdda)"], t_from, t_to)
    p_d = waves.supply_power(t, p["v(vddd)"], p["i(vddd)"], t_from, t_to)
    print(f"power_mw = {(p_a + p_d) * 1e3:.3f}")
    print(f"power_vdda_mw = {p_a * 1e3:.3f}")
    print(f"power_vddd_mw = {p_d * 1e3:.3f}")
    vc = p["v(vctrl)"]
    win = (t >= t_from)
    print(f"vctrl_settled_v = {waves.mean_over(t, vc, t_from, t_to):.4f}")
    print(f"vctrl_ripple_mv = {1e3 * (vc[win].max() - vc[win].min()):.3f}")
    spur, fc = spur_dbc(t, phase0(p), t_from, t_to)
    print(f"spur_schematic_dbc = {spur:.2f}")
    for line in spice.cost_lines():
        print(line)
    print(f"loop_sim_us = {1e6 * (t_stop):.3f}")


def plot(out, raw, vdd_logic=1.2):
    """Lock transient from a loop run's raw file: python benches/loop.py --plot OUT.png loop.raw.
    Top: V_CTRL. Bottom: each feedback edge's time less the nearest reference edge's (the
    static phase error), and the output frequency over each reference period."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    p = spice.read_raw(raw)[0]
    t = p["time"]
    fb = waves.crossings(t, p["v(fbclk)"], vdd_logic / 2, "rise")
    ref = waves.crossings(t, p["v(ref)"], vdd_logic / 2, "rise")
    if fb.size < 8 or ref.size < 8:
        raise LoopError(f"{raw}: too few feedback or reference edges to plot")
    err = np.array([e - ref[np.argmin(abs(ref - e))] for e in fb])
    ph = waves.crossings(t, phase0(p), 0.0, "rise")
    k = np.searchsorted(ph, ref)
    f_ref = [(k[i + 1] - k[i]) * F_REF / 1e9 for i in range(len(k) - 1)]
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6.4, 4.8), dpi=100, sharex=True)
    a1.plot(t * 1e6, p["v(vctrl)"], lw=0.6)
    a1.set_ylabel("V_CTRL (V)")
    a1.set_title(f"Tamsel closed loop: {'/'.join(Path(raw).resolve().parts[-3:-1])}")
    a2.plot(fb * 1e6, err * 1e12, ".", ms=2, label="fb - ref edge (ps)")
    a2.set_ylabel("phase error (ps)")
    a2.set_xlabel("time (us)")
    a3 = a2.twinx()
    a3.step(ref[1:] * 1e6, f_ref, where="pre", color="C1", lw=0.8, label="f_out (GHz)")
    a3.set_ylabel("f_out per ref period (GHz)", color="C1")
    fig.tight_layout()
    fig.savefig(out)


if __name__ == "__main__":
    if len(sys.argv) in (4, 5) and sys.argv[1] == "--plot":
        plot(sys.argv[2], sys.argv[3], *(float(x) for x in sys.argv[4:]))
        sys.exit(0)
    try:
        main()
    except (LoopError, spice.SpiceError, waves.WaveError, pump.BenchError) as err:
        print(f"loop bench failed: {err}", file=sys.stderr)
        sys.exit(1)
