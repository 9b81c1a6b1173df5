"""Bench `array`: the oscillator array, its replica bias and band DAC, at one corner.

Run by signoff (`make bench BLOCK=array CORNER=ss`), which sets the corner's header and the
cells' netlist (array, replica, banddac, phbuf and the window comparator's cells).

The V_CTRL window is the window comparator's own: V_LO and V_HI come from benches/window.py
(the bias, vhold and wincmp cells at this corner and temperature, measured in this run), and
V_MID is their middle; window_source = 1 says so. There is no default window: when the window
cannot be measured, the bench fails.

For every band code (0..15) and each of V_LO, V_MID and V_HI, one transient runs the product's
array: array, replica and banddac, each of the 30 outputs into its own phase buffer
(cells/phbuf.spice) and the phase buffer's 30 fF picker load. The replica's and banddac's ib take
ideal 20 uA sources (the bias block's outputs). Each run starts from the operating point with the
rings enabled and V_CTRL at its level, and a 0.1 mA, 40 ps kick into one of ring 0's load nodes
starts the array (on the schematic, noise that would start it is absent); the frequency is read
over whole periods once settled. Besides, one run at the lock band and V_MID starts with every
ring off and releases the rings in order 0, 1, 2, 3, 4 through ring_en, 1 ns apart, as the logic
does (its 12.8 ns steps are the preset bench's concern), and is read 24 ns after the last release,
when the swing loop may still ring a little (periods within 5 % there, 2 % elsewhere).
In every run the 30 rising differential crossings, each placed within the period of ph0 it falls
in, must come in the order ph0, ph1, .. ph29 with even steps (mode -2, Tamsel architecture,
Frequency and phase plan): any other order stops the bench with an error.

Figures (Tamsel specification, part 2, Definitions, Band figures; design review R1, R5, R7;
second review of the plan, cases 1 and 2):
  window_source, v_lo_v, v_hi_v       the window used
  fmin_ghz, fmax_ghz                  least f_lo and greatest f_hi over the 16 bands
  tuning_min_pct, step_max_pct, overlap_min_pct
  kvco_ratio                          largest over smallest Kvco of one band across V_LO, V_MID,
                                      V_HI, worst band; Kvco from the parabola through the three
                                      points (second-order differences)
  kvco_lock_ghz_per_v                 Kvco at V_MID in the band whose f_c is nearest 2.5 GHz
  lock_band                           that band
  slew_margin                         least, over the 30 followers and every step, of the sink's
                                      current over the most the load ever takes from it
                                      (sink - follower collector current): 1 means slewing
  array_power_mw, replica_power_mw, banddac_power_mw
                                      mean power of each from vdda at V_MID in the lock band (phase
                                      buffers not included; the master load's current, which banddac
                                      sinks, is the replica's)
  sink_vds_margin_v                   least follower-sink Vds less its vdsat, any time
  tail_vds_margin_v                   least tail Vds less its vdsat, any time (case 1)
  hbt_vbc_max_v                       largest forward V_BC of any npn13G2 in array or replica
  hbt_vce_max_v                       largest V_CE of any npn13G2 in the array (BV_CEO 1.6 V)
  lv_vmax_v                           largest voltage between any two terminals of any lv MOS
                                      in the simulated cells, rings off and on (case 2)
  bandK_f_lo_ghz, bandK_f_mid_ghz, bandK_f_hi_ghz   every band's frequencies (tuning curves;
                                      drift from two runs at the temperature ends)
  phbuf_out_swing_min_v, phbuf_duty_err_max_pct   the phase buffers' outputs (not this group's
                                      cell; for the outputs group), every run (1.4 to 4.8 GHz);
                                      in the kick-started runs, read 1 ns after the kick, the
                                      buffers' input coupling (tau ~1 ns) has not settled, so
                                      these are no settled duty
  phbuf_out_swing_lock_v, phbuf_duty_err_lock_pct   the same in the ring-release run (lock band,
                                      V_MID, read 24 ns after the last release): settled
and last the cost lines (design review R10). `python benches/array.py --plot OUT LOG...` draws the
tuning curves from such runs' printed figures, and `--drift COLD_LOG HOT_LOG` prints each band's
end-to-end drift between one corner's two temperature ends (design review R4).
"""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402
import waves  # noqa: E402

N_BANDS = 16
F_TARGET = 2.5e9
C_PICKER = 30e-15          # F, picker load on every phase buffer output (specification)
I_REF = 20e-6              # A, the bias block's reference to each consumer
T_KICK = 0.1e-9            # s, the kick that starts a run with the rings enabled
T_SETTLE = 1.0e-9          # s, a kick-started run settles in ~1 ns (seen: 0.2 % by 1 ns)
T_REL0, T_REL_GAP = 0.5e-9, 1.0e-9   # s, release run: ring_en0 rises first, then one a gap
T_REL_SETTLE = 24e-9       # s after the last release before the release run is read (tt -40 C: ~20 ns)
TOL = 0.02                 # largest spread of the read periods, share of the period
TOL_RELEASE = 0.05         # the release run only confirms the mode; its swing loop still rings
N_MEAS = 4                 # whole periods read in each run
STEPS_PER_CYCLE = 50       # notes: trap, 50 steps a cycle for frequency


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


# ----------------------------------------------------------------------------- deck
PH = [f"ph{k}" for k in range(30)]
RINGS = range(5)


def phbuf_nets(cells, k):
    """The nets of phase buffer k, by the port names of the phbuf cell in the netlist."""
    net = {"inp": PH[k], "inn": PH[(k + 15) % 30], "out": f"clk{k}", "vbn": "0",
           "vdda": "vdda", "vddd": "vddd", "vss": "0"}
    ports = spice.subckts(cells)["phbuf"][0]
    unknown = [p for p in ports if p.lower() not in net]
    if unknown:
        raise BenchError(f"phbuf has ports this bench cannot place: {unknown}")
    return [net[p.lower()] for p in ports]


def deck(header, cells, code, vctrl, release, tmax, t_stop, saves, vdd_logic):
    """One run: band code, V_CTRL held at vctrl; rings enabled from the start (kick) or released."""
    bits = [(code >> k) & 1 for k in range(4)]
    s = [f"* array bench: band {code}, V_CTRL {vctrl:.4f} V, {'release' if release else 'kick'}",
         header, cells,
         "vdda vdda 0 {vdd}", "vdda2 vddb 0 {vdd}", "vdda3 vddc 0 {vdd}",
         "vddd vddd 0 {vdd_logic}",
         f"ibr vddb ibr {I_REF:g}", f"ibd vddc ibd {I_REF:g}", f"vctl vctrl 0 {vctrl:.5f}"]
    for k, b in enumerate(bits):
        s.append(f"vband{k} band{k} 0 {b * vdd_logic:g}")
    for i in RINGS:
        if release:
            t0 = T_REL0 + i * T_REL_GAP
            s.append(f"ven{i} en{i} 0 pwl(0 0 {t0:.4g} 0 {t0 + 50e-12:.4g} {{vdd_logic}})")
        else:
            s.append(f"ven{i} en{i} 0 {{vdd_logic}}")
    # array, replica and banddac each on its own analog source, for their powers
    s.append("xrep vctrl iband ivc en0 en1 en2 en3 en4 ibr vbp vbn0 vbn1 vbn2 vbn3 vbn4 "
             "vddb vddd 0 replica")
    s.append("xdac band0 band1 band2 band3 ibd ivc iband vddc vddd 0 banddac")
    s.append("xarr " + " ".join(PH) + " vbp vbn0 vbn1 vbn2 vbn3 vbn4 vdda 0 array")
    for k in range(30):
        j = (k + 15) % 30
        s.append(f"xpb{k} {PH[k]} {PH[j]} clk{k} vdda vddd 0 phbuf")
        s.append(f"cpk{k} clk{k} 0 {C_PICKER:g}")
    t_kick = T_REL0 if release else T_KICK
    s.append(f"ikick xarr.l00p 0 pulse(0 0.1m {t_kick:.4g} 10p 10p 40p)")
    # rshunt: 1 TOhm from every node to ground, a guard for the operating point at the
    # temperature ends (the replica's npn once made it fail there; doc/failures.md)
    s.append(".options method=trap rshunt=1e12")
    s.append(f".tran {tmax:.4g} {t_stop:.6g} 0 {tmax:.4g}")
    s.append(".save " + " ".join(saves))
    s.append(".end")
    return "\n".join(s) + "\n"


def save_list(lv):
    v = [f"v({p})" for p in PH] + ["v(vbp)", "v(xrep.r)", "v(xrep.vbnr)",
                                    "i(vdda)", "i(vdda2)", "i(vdda3)", "v(clk0)",
                                    "v(clk7)"]
    for i in RINGS:
        for j in range(3):
            b = f"xarr.xb{i}{j}"
            v += [f"v(xarr.l{i}{j}p)", f"v(xarr.l{i}{j}n)", f"v({b}.e)"]
            for f in ("xqf1", "xqf2"):
                v.append(f"@q.{b}.{f}.qnpn13g2[ic]")
            for f in ("xmf1", "xmf2"):
                v.append(f"@n.{b}.{f}.nsg13_hv_nmos[ids]")
    for j in range(3):
        b = f"xarr.xb0{j}"
        v += [f"@n.{b}.xmt.nsg13_hv_nmos[vdss]", f"@n.{b}.xmf1.nsg13_hv_nmos[vdss]",
              f"@n.{b}.xmf2.nsg13_hv_nmos[vdss]"]
    nets = sorted({n for _, ns in lv for n in ns if n != "0"})
    v += [f"v({n})" for n in nets]
    return sorted(set(v)), nets


# ----------------------------------------------------------------------------- measures
def phase_positions(t, pl, t_from, t_to):
    """Each phase's rising crossing as a share of ph0's period it falls in, over [t_from, t_to].

    For every pair of successive ph0 crossings (a, b) in the window, phase K's first crossing in
    [a, b) gives (t_K - a) / (b - a); the shares are averaged over the pairs. Periods that drift
    (a swing loop still ringing) then cost nothing.
    """
    d0 = pl["v(ph0)"] - pl["v(ph15)"]
    tc0 = waves.crossings(t, d0, 0.0, "rise", t_from=t_from, t_to=t_to)
    if tc0.size < 3:
        raise BenchError("fewer than three ph0 edges to read the phases in")
    pos = np.zeros((tc0.size - 1, 30))
    for k in range(30):
        d = pl[f"v({PH[k]})"] - pl[f"v({PH[(k + 15) % 30]})"]
        tk = waves.crossings(t, d, 0.0, "rise", t_from=tc0[0], t_to=tc0[-1])
        for i, (a, b) in enumerate(zip(tc0[:-1], tc0[1:])):
            inside = tk[(tk >= a) & (tk < b)]
            if inside.size != 1:
                raise BenchError(f"ph{k} rises {inside.size} times in one period of ph0")
            pos[i, k] = (inside[0] - a) / (b - a)
    return pos.mean(axis=0)


def check_mode(pos, where):
    """Mode -2: phK+1 rises T/30 after phK, for every K, going once around the circle."""
    order = list(np.argsort(pos))
    if order != list(range(30)):
        raise BenchError(f"{where}: the array is not in mode -2: phases rise in the order "
                         f"{order}")
    waves.circular_dnl(pos, 1.0)        # raises unless the order goes once around
    steps = np.mod(np.diff(np.concatenate((pos, pos[:1]))), 1.0) * 30
    if steps.min() < 0.5 or steps.max() > 1.5:
        raise BenchError(f"{where}: phase steps {steps.min():.2f} to {steps.max():.2f} LSB: "
                         "not mode -2's even 12 degree spacing")


def plateau(pl, t, t_a, t_b, where, tol=TOL):
    """Frequency and mode, read over the last N_MEAS periods in [t_a, t_b]."""
    d0 = pl["v(ph0)"] - pl["v(ph15)"]
    tc = waves.crossings(t, d0, 0.0, "rise", t_from=t_a, t_to=t_b)
    if tc.size < N_MEAS + 2:
        raise BenchError(f"{where}: {tc.size} rising edges in the settled window; "
                         f"{N_MEAS + 2} are needed (the array is not oscillating)")
    tc = tc[-(N_MEAS + 1):]
    f = N_MEAS / (tc[-1] - tc[0])
    per = np.diff(tc)
    if per.max() - per.min() > tol / f:
        raise BenchError(f"{where}: periods spread {1e12 * (per.max() - per.min()):.2f} ps "
                         "over the read window: not settled")
    check_mode(phase_positions(t, pl, tc[0], tc[-1]), where)
    return f, tc[0], tc[-1]


def run_point(code, vctrl, release, header, cells, vdd, vdd_logic, lv, f_guess):
    """One run; its frequency, the window it was read in, and the bench's other measures."""
    tmax = 1.0 / (STEPS_PER_CYCLE * f_guess)
    t_read = T_REL0 + 4 * T_REL_GAP + T_REL_SETTLE if release else T_SETTLE
    t_stop = t_read + (N_MEAS + 1.5) / (0.8 * f_guess)   # room for 20 % below the guess
    saves, _ = save_list(lv)
    name = f"band{code:02d}_{'release' if release else f'{vctrl:.3f}'}"
    plots, _ = spice.run(deck(header, cells, code, vctrl, release, tmax, t_stop, saves,
                              vdd_logic), name)
    pl = plots[0]
    tt = pl["time"]
    where = f"band {code}, V_CTRL {vctrl:.3f} V{', ring release' if release else ''}"
    f, w0, w1 = plateau(pl, tt, t_read, t_stop, where, TOL_RELEASE if release else TOL)
    res = {"f": f, "window": (w0, w1)}
    w = (tt >= w0) & (tt <= w1)
    # followers: slew margin
    slew = np.inf
    for i in RINGS:
        for j in range(3):
            b = f"xarr.xb{i}{j}"
            for fq, fm in (("xqf1", "xmf1"), ("xqf2", "xmf2")):
                isink = pl[f"@n.{b}.{fm}.nsg13_hv_nmos[ids]"][w]
                ic = pl[f"@q.{b}.{fq}.qnpn13g2[ic]"][w]
                need = np.max(isink - ic)
                if need <= 0:
                    raise BenchError(f"{where}: {b}.{fq}: follower current never below its "
                                     "sink's")
                slew = min(slew, float(np.mean(isink) / need))
    res["slew"] = slew
    # sinks and tails: least Vds less vdsat (vdsat of ring 0's devices, all alike)
    vdss_sink = max(float(np.max(pl[f"@n.xarr.xb0{j}.{m}.nsg13_hv_nmos[vdss]"][w]))
                    for j in range(3) for m in ("xmf1", "xmf2"))
    vdss_tail = max(float(np.max(pl[f"@n.xarr.xb0{j}.xmt.nsg13_hv_nmos[vdss]"][w]))
                    for j in range(3))
    res["sink_margin"] = min(float(np.min(pl[f"v({p})"][w])) for p in PH) - vdss_sink
    res["tail_margin"] = min(float(np.min(pl[f"v(xarr.xb{i}{j}.e)"][w]))
                             for i in RINGS for j in range(3)) - vdss_tail
    # HBT junctions: pairs' V_BC (base = the input load node, collector = own load node), the
    # replica's, and V_CE of pairs and followers
    vbc = float(np.max(vdd - pl["v(xrep.r)"][w]))
    vce = 0.0
    for (i, j, inp, inn, cp, cn) in connections(cells):
        lp, ln, e = (pl[f"v(xarr.l{i}{j}p)"][w], pl[f"v(xarr.l{i}{j}n)"][w],
                     pl[f"v(xarr.xb{i}{j}.e)"][w])
        for base, coll in ((inp, ln), (inn, lp), (cp, ln), (cn, lp)):
            vbc = max(vbc, float(np.max(pl[f"v(xarr.{base})"][w] - coll)))
        vce = max(vce, float(np.max(lp - e)), float(np.max(ln - e)))
    for p in PH:
        vce = max(vce, float(np.max(vdd - pl[f"v({p})"][w])))
    res["vbc"], res["vce"] = vbc, vce
    # lv devices: largest voltage between any two terminals over the whole run
    lvmax, worst = 0.0, ""
    for dev, ns in lv:
        vs = [np.zeros_like(tt) if n == "0" else pl[f"v({n})"] for n in ns]
        for x in range(4):
            for y in range(x + 1, 4):
                m = float(np.max(np.abs(vs[x] - vs[y])))
                if m > lvmax:
                    lvmax, worst = m, dev
    res["lv"], res["lv_worst"] = lvmax, worst
    # the phase buffers' outputs (not this group's cell; printed for the outputs group)
    sw_min, duty_err = np.inf, 0.0
    for clk in ("v(clk0)", "v(clk7)"):
        y = pl[clk][w]
        sw_min = min(sw_min, float(np.max(y) - np.min(y)))
        duty_err = max(duty_err, abs(100.0 * waves.mean_over(tt, (pl[clk] > 0.5 * vdd_logic)
                                                             .astype(float), w0, w1) - 50.0))
    res["clk_swing"], res["clk_duty_err"] = sw_min, duty_err
    res["p_array"] = waves.supply_power(tt, np.full_like(tt, vdd), pl["i(vdda)"], w0, w1)
    res["p_rep"] = waves.supply_power(tt, np.full_like(tt, vdd), pl["i(vdda2)"], w0, w1)
    res["p_dac"] = waves.supply_power(tt, np.full_like(tt, vdd), pl["i(vdda3)"], w0, w1)
    return res


def connections(cells):
    """(ring, position, ring-in p/n, coupling-in p/n) load-node names, from the array cell."""
    rows = []
    for line in spice.subckts(cells)["array"][1]:
        m = re.match(r"xb(\d)(\d)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s", line, re.I)
        if m:
            rows.append((int(m.group(1)), int(m.group(2)), m.group(3).lower(),
                         m.group(4).lower(), m.group(5).lower(), m.group(6).lower()))
    if len(rows) != 15:
        raise BenchError(f"cells/array.spice: {len(rows)} buffers found, 15 expected")
    return rows


# ----------------------------------------------------------------------------- main
def window_levels():
    """V_LO and V_HI from the window comparator's own transistors in this run (benches/window.py,
    which raises when a cell is missing or a flag misbehaves: never a default window)."""
    import window
    w = window.measure()
    return w["v_lo"], w["v_hi"], 1


def main():
    header = spice.header()
    cells = spice.netlist()
    corner = spice.corner()
    vdd, vdd_logic = corner["vdd"], corner["vdd_logic"]
    missing = spice.missing_cells(cells, ("array", "abuf", "replica", "banddac", "phbuf"))
    if missing:
        raise BenchError(f"the netlist lacks cells {', '.join(missing)}")
    v_lo, v_hi, source = window_levels()
    v_mid = 0.5 * (v_lo + v_hi)
    levels = [v_lo, v_mid, v_hi]
    tops = [("xrep", "replica", ["vctrl", "iband", "ivc"] + [f"en{i}" for i in RINGS]
             + ["ibr", "vbp"] + [f"vbn{i}" for i in RINGS] + ["vddb", "vddd", "0"]),
            ("xdac", "banddac", [f"band{k}" for k in range(4)]
             + ["ibd", "ivc", "iband", "vddc", "vddd", "0"])]
    for k in range(30):
        tops.append((f"xpb{k}", "phbuf", [PH[k], PH[(k + 15) % 30], f"clk{k}", "vdda",
                                          "vddd", "0"]))
    lv = lv_devices(cells, tops)
    if not lv:
        raise BenchError("no lv MOS found in the simulated cells: the netlist parse failed")

    f_guess = [1.3e9, 1.3e9, 1.3e9]      # band 0: below any corner's lowest band
    bands, runs = [], []
    for code in range(N_BANDS):
        row = []
        for k, v in enumerate(levels):
            r = run_point(code, v, False, header, cells, vdd, vdd_logic, lv, f_guess[k])
            row.append(r)
            runs.append(r)
            f_guess[k] = r["f"]
        bands.append(row)
    f = np.array([[r["f"] for r in row] for row in bands])     # [band, level]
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
    rel = run_point(lock, v_mid, True, header, cells, vdd, vdd_logic, lv, f_mid[lock])
    runs.append(rel)

    print("# ib of replica and banddac: ideal 20 uA sources; outputs into cells/phbuf.spice "
          "with 30 fF each")
    print(f"window_source = {source}")
    print(f"v_lo_v = {v_lo:.4f}")
    print(f"v_hi_v = {v_hi:.4f}")
    for k in range(N_BANDS):
        print(f"band{k}_f_lo_ghz = {f_lo[k] / 1e9:.4f}")
        print(f"band{k}_f_mid_ghz = {f_mid[k] / 1e9:.4f}")
        print(f"band{k}_f_hi_ghz = {f_hi[k] / 1e9:.4f}")
    print(f"fmin_ghz = {f_lo.min() / 1e9:.4f}")
    print(f"fmax_ghz = {f_hi.max() / 1e9:.4f}")
    print(f"tuning_min_pct = {100 * tuning.min():.3f}")
    print(f"step_max_pct = {100 * step.max():.3f}")
    print(f"step_min_pct = {100 * step.min():.3f}")
    print(f"overlap_min_pct = {100 * overlap.min():.3f}")
    print(f"kvco_ratio = {kratio.max():.4f}")
    print(f"kvco_min_ghz_per_v = {kv.min() / 1e9:.4f}")
    print(f"kvco_max_ghz_per_v = {kv.max() / 1e9:.4f}")
    print(f"lock_band = {lock}")
    print(f"kvco_lock_ghz_per_v = {k_mid[lock] / 1e9:.4f}")
    print(f"release_f_ghz = {rel['f'] / 1e9:.4f}")
    print(f"slew_margin = {min(r['slew'] for r in runs):.3f}")
    print(f"array_power_mw = {1e3 * bands[lock][1]['p_array']:.3f}")
    print(f"array_power_max_mw = {1e3 * max(r['p_array'] for r in runs):.3f}")
    print(f"replica_power_mw = {1e3 * bands[lock][1]['p_rep']:.3f}")
    print(f"banddac_power_mw = {1e3 * bands[lock][1]['p_dac']:.3f}")
    print(f"phbuf_out_swing_min_v = {min(r['clk_swing'] for r in runs):.4f}")
    print(f"phbuf_duty_err_max_pct = {max(r['clk_duty_err'] for r in runs):.3f}")
    print(f"phbuf_out_swing_lock_v = {rel['clk_swing']:.4f}")
    print(f"phbuf_duty_err_lock_pct = {rel['clk_duty_err']:.3f}")
    print(f"sink_vds_margin_v = {min(r['sink_margin'] for r in runs):.4f}")
    print(f"tail_vds_margin_v = {min(r['tail_margin'] for r in runs):.4f}")
    print(f"hbt_vbc_max_v = {max(r['vbc'] for r in runs):.4f}")
    print(f"hbt_vce_max_v = {max(r['vce'] for r in runs):.4f}")
    worst = max(runs, key=lambda r: r["lv"])
    print(f"# worst lv device: {worst['lv_worst']}")
    print(f"lv_vmax_v = {worst['lv']:.4f}")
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
    except (spice.SpiceError, waves.WaveError, BenchError, OSError) as err:
        print(f"array: {err}", file=sys.stderr)
        sys.exit(1)
