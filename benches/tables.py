"""Sizing tables: gm/ID of the kit's MOS devices, the npn13G2's current and speed, and delays.

`make tables` runs this.  It sweeps the devices that Tamsel's blocks use, at the three
corners of the specification's check and at both temperature ends, and writes CSV files
under build/tables/ (not committed; every size in cells/ cites a line of them):

  mos_<device>_L<l>_<corner>_<temp>.csv   vgs, id/w (A/m), gm/id (1/V), gds/id, ft (Hz), vth,
                                          cgg/w (F/m), cdd/w (F/m), at |vds| = 0.6 V (hv) or
                                          0.4 V (lv), W = 10 um
  npn_<corner>_<temp>.csv                 npn13G2 Nx=1: vbe, ic, gm, beta, ft (gm over the
                                          sum of its junction and diffusion capacitances)
                                          at vce = 1.0 V
  cmlring_<corner>_<temp>.csv             delay of one HBT CML stage with a symmetric hv PMOS
                                          load and emitter followers, from a 3-stage ring:
                                          tail current, load W, extra node capacitance,
                                          swing, t_d = 1 / (6 f)
  inv_<corner>_<temp>.csv                 1.2 V lv CMOS inverter, FO4 delay for Wn (Wp = 2 Wn)

A sweep that fails stops the tables with an error: no table is written from a failed run.
"""

import argparse
import itertools
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402
import waves  # noqa: E402

OUT = spice.ROOT / "build" / "tables"

# The specification's corners (part 2, Corners): MOS process, res/cap/hbt corner, supply.
CORNERS = {
    "tt": ("mos_tt", "res_typ", "cap_typ", "hbt_typ", 2.5, 1.2),
    "ss": ("mos_ss", "res_wcs", "cap_wcs", "hbt_wcs", 2.375, 1.14),
    "ff": ("mos_ff", "res_bcs", "cap_bcs", "hbt_bcs", 2.625, 1.26),
}
TEMPS = (-40, 27, 125)

MOS = {
    # device: (lengths in um, |vds| of the table)
    "sg13_hv_nmos": ((0.45, 0.9, 2.0), 0.6),
    "sg13_hv_pmos": ((0.40, 0.8, 2.0), 0.6),
    "sg13_lv_nmos": ((0.13, 0.26, 0.5, 1.0), 0.4),
    "sg13_lv_pmos": ((0.13, 0.26, 0.5, 1.0), 0.4),
}


def lib_lines(corner):
    mos, res, cap, hbt, _, _ = CORNERS[corner]
    m = spice.MODELS
    return (f".lib {m}/cornerMOSlv.lib {mos}\n.lib {m}/cornerMOShv.lib {mos}\n"
            f".lib {m}/cornerRES.lib {res}\n.lib {m}/cornerCAP.lib {cap}\n"
            f".lib {m}/cornerHBT.lib {hbt}\n")


def folder(tag):
    f = OUT / "runs" / tag
    f.mkdir(parents=True, exist_ok=True)
    return f


def mos_table(job):
    dev, l, corner, temp = job
    w = 10e-6
    vds = MOS[dev][1]
    p = "pmos" in dev
    sgn = -1 if p else 1
    inst = f"n.xm.n{dev}"
    params = ("ids", "gm", "gds", "cgg", "cdd", "vth", "cgsol", "cgdol", "cjd")
    saves = " ".join(f"@{inst}[{k}]" for k in params)
    vmax = 2.5 if "hv" in dev else 1.2
    deck = (f"* gm/id table {dev} L={l}u {corner} {temp}C\n{lib_lines(corner)}.temp {temp}\n"
            f"xm d g 0 0 {dev} w={w * 1e6:g}u l={l:g}u\n"
            f"vd d 0 {sgn * vds}\nvg g 0 0\n.save {saves}\n"
            f".dc vg 0 {sgn * vmax} {sgn * 0.01}\n.end\n")
    tag = f"mos_{dev}_L{l:g}_{corner}_{temp}"
    plots, _ = spice.run(deck, "sweep", folder=folder(tag))
    pl = plots[0]
    vgs = np.abs(pl["v(v-sweep)"])
    ids = np.abs(pl[f"@{inst}[ids]"])
    gm = np.abs(pl[f"@{inst}[gm]"])
    gds = np.abs(pl[f"@{inst}[gds]"])
    cgg = np.abs(pl[f"@{inst}[cgg]"]) + np.abs(pl[f"@{inst}[cgsol]"]) + np.abs(
        pl[f"@{inst}[cgdol]"])
    cdd = np.abs(pl[f"@{inst}[cdd]"]) + np.abs(pl[f"@{inst}[cjd]"]) + np.abs(
        pl[f"@{inst}[cgdol]"])
    vth = np.abs(pl[f"@{inst}[vth]"])
    ok = ids > 1e-9 * w / 1e-6
    rows = np.column_stack([vgs, ids / w, gm / np.maximum(ids, 1e-30), gds / np.maximum(ids, 1e-30),
                            gm / (2 * np.pi * cgg), vth, cgg / w, cdd / w])[ok]
    path = OUT / f"{tag}.csv"
    np.savetxt(path, rows, delimiter=",", fmt="%.5g",
               header=f"{dev} L={l}um W=10um |vds|={vds}V corner={corner} temp={temp}C\n"
                      "vgs_V,id_per_w_A_per_m,gm_over_id_per_V,gds_over_id_per_V,ft_Hz,vth_V,"
                      "cgg_per_w_F_per_m,cdd_per_w_F_per_m")
    return path


def npn_table(job):
    corner, temp = job
    inst = "q.xq.qnpn13g2"
    params = ("ic", "ib", "gm", "cbe", "cbc", "cbex", "cbcx", "cbep", "cbcp")
    saves = " ".join(f"@{inst}[{k}]" for k in params)
    deck = (f"* npn13G2 table {corner} {temp}C\n{lib_lines(corner)}.temp {temp}\n"
            f"xq c b 0 0 npn13G2 Nx=1\nvc c 0 1.0\nvb b 0 0.6\n.save v(b) {saves}\n"
            f".dc vb 0.6 1.1 0.005\n.end\n")
    tag = f"npn_{corner}_{temp}"
    plots, _ = spice.run(deck, "sweep", folder=folder(tag))
    pl = plots[0]
    vbe = pl["v(v-sweep)"]
    ic = pl[f"@{inst}[ic]"]
    ib = pl[f"@{inst}[ib]"]
    gm = pl[f"@{inst}[gm]"]
    ctot = sum(np.abs(pl[f"@{inst}[{k}]"]) for k in params[3:])
    ok = (ic > 1e-6) & (ic < 4e-3)
    rows = np.column_stack([vbe, ic, gm, ic / np.maximum(ib, 1e-30), gm / (2 * np.pi * ctot)])[ok]
    path = OUT / f"{tag}.csv"
    np.savetxt(path, rows, delimiter=",", fmt="%.5g",
               header=f"npn13G2 Nx=1 vce=1.0V corner={corner} temp={temp}C\n"
                      "vbe_V,ic_A,gm_S,beta,ft_Hz")
    return path


CML_STAGE = """
.subckt stage inp inn outp outn vdd vbp vbn
* npn pair, symmetric hv PMOS loads (diode-connected + biased), emitter followers
xq1 cn inp tail 0 npn13G2 Nx=1
xq2 cp inn tail 0 npn13G2 Nx=1
xmd1 cn cn vdd vdd sg13_hv_pmos w={wl}u l=0.4u
xmb1 cn vbp vdd vdd sg13_hv_pmos w={wl}u l=0.4u
xmd2 cp cp vdd vdd sg13_hv_pmos w={wl}u l=0.4u
xmb2 cp vbp vdd vdd sg13_hv_pmos w={wl}u l=0.4u
itail tail 0 {it}
xf1 vdd cp outp 0 npn13G2 Nx=1
xf2 vdd cn outn 0 npn13G2 Nx=1
if1 outp 0 0.4m
if2 outn 0 0.4m
cl1 cp 0 {cx}
cl2 cn 0 {cx}
.ends
"""


def cml_table(job):
    corner, temp = job
    vdd = CORNERS[corner][4]
    rows = []
    for it, wl, cx in itertools.product((0.4e-3, 0.7e-3, 1.0e-3), (2, 4, 8), (0, 20e-15, 40e-15)):
        stage = CML_STAGE.format(wl=wl, it=it, cx=cx)
        deck = (f"* CML delay table {corner} {temp}C\n{lib_lines(corner)}.temp {temp}\n{stage}"
                f"vdd vdd 0 {vdd}\n"
                # replica of the load: a diode-connected load pair at the full tail current
                f"xmr vbp vbp vdd vdd sg13_hv_pmos w={2 * wl}u l=0.4u\nir vbp 0 {it}\n"
                "x1 a1 b1 a2 b2 vdd vbp 0 stage\nx2 a2 b2 a3 b3 vdd vbp 0 stage\n"
                "x3 a3 b3 b1 a1 vdd vbp 0 stage\n"
                # a short current kick starts the ring from its balanced operating point
                "ikick a1 0 pulse(0 0.3m 20p 10p 10p 40p)\n"
                ".tran 1p 6n 0 1p\n.save v(a1) v(b1) v(x1.cp) v(x1.cn)\n.end\n")
        tag = f"cml_{corner}_{temp}_{it * 1e3:g}m_{wl}u_{cx * 1e15:g}f"
        plots, _ = spice.run(deck, "ring", folder=folder(tag))
        pl = plots[0]
        t = pl["time"]
        diff = pl["v(a1)"] - pl["v(b1)"]
        try:
            f = waves.frequency(t, diff, 0.0, t_from=3e-9)
        except waves.WaveError:
            f = float("nan")
        sw = pl["v(x1.cp)"] - pl["v(x1.cn)"]
        swing = 0.5 * (np.max(sw[t > 3e-9]) - np.min(sw[t > 3e-9]))
        rows.append((it, wl, cx, swing, 1 / (6 * f) if f == f else float("nan"), f))
    path = OUT / f"cmlring_{corner}_{temp}.csv"
    np.savetxt(path, np.array(rows), delimiter=",", fmt="%.5g",
               header=f"3-stage HBT CML ring, symmetric hv PMOS loads L=0.4um, followers 0.4 mA, "
                      f"corner={corner} temp={temp}C vdd={vdd}V\n"
                      "tail_A,load_w_um_each,extra_c_F,swing_V,t_d_s,f_ring_Hz")
    return path


def inv_table(job):
    corner, temp = job
    vdd = CORNERS[corner][5]
    rows = []
    for wn in (0.3, 0.6, 1.2, 2.4):
        inv = lambda n, a, y, m=1: (f"xn{n} {y} {a} 0 0 sg13_lv_nmos w={wn * m:g}u l=0.13u\n"
                                    f"xp{n} {y} {a} vdd vdd sg13_lv_pmos w={2 * wn * m:g}u l=0.13u\n")
        deck = (f"* FO4 table {corner} {temp}C\n{lib_lines(corner)}.temp {temp}\nvdd vdd 0 {vdd}\n"
                f"vin in 0 pulse(0 {vdd} 100p 20p 20p 480p 1n)\n"
                + inv(1, "in", "a", 1) + inv(2, "a", "b", 4) + inv(3, "b", "c", 16)
                + ".tran 1p 2n\n.save v(a) v(b) v(in)\n.end\n")
        tag = f"inv_{corner}_{temp}_{wn:g}"
        plots, _ = spice.run(deck, "fo4", folder=folder(tag))
        pl = plots[0]
        t = pl["time"]
        ta = waves.crossings(t, pl["v(a)"], vdd / 2, "both")
        tb = waves.crossings(t, pl["v(b)"], vdd / 2, "both")
        d = np.mean([tb[i] - ta[i] for i in range(min(len(ta), len(tb)))])
        rows.append((wn, d))
    path = OUT / f"inv_{corner}_{temp}.csv"
    np.savetxt(path, np.array(rows), delimiter=",", fmt="%.5g",
               header=f"lv CMOS inverter Wp=2Wn L=0.13um FO4, corner={corner} temp={temp}C "
                      f"vdd={vdd}V\nwn_um,fo4_delay_s")
    return path


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    args = ap.parse_args()
    OUT.mkdir(parents=True, exist_ok=True)
    work = []
    for corner, temp in itertools.product(CORNERS, TEMPS):
        for dev, (lengths, _) in MOS.items():
            work += [(mos_table, (dev, l, corner, temp)) for l in lengths]
        work += [(npn_table, (corner, temp)), (cml_table, (corner, temp)),
                 (inv_table, (corner, temp))]
    with ProcessPoolExecutor(max_workers=args.jobs) as pool:
        futures = [pool.submit(fn, job) for fn, job in work]
        for fut in futures:
            print(f"tables: wrote {fut.result().relative_to(spice.ROOT)}")


if __name__ == "__main__":
    main()
