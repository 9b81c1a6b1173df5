"""Tamsel's oscillator array drawn: 15 abuf cells, placed and wired for this block alone.

python layout/array_gds.py OUT.gds                  the array (gdstk; kit devices via $PYTHON_EXE)
$PYTHON_EXE layout/array_gds.py --devices OUT.gds   the kit's devices only (klayout)
$PYTHON_EXE layout/array_gds.py --png GDS PNG       a small picture of the layout (klayout)
"""
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")

# Kit devices: (PCell, parameters) from cells/abuf.spice
DEVICES = {
    "mt": ("nmosHV", {"w": "16u", "l": "0.45u", "ng": 2}),
    "mf": ("nmosHV", {"w": "10u", "l": "0.45u", "ng": 1}),
    "mb": ("pmosHV", {"w": "12u", "l": "0.4u", "ng": 1}),
    "md": ("pmosHV", {"w": "2u", "l": "0.4u", "ng": 1}),
    "rt": ("rppd", {"w": "2u", "l": "7.7u", "b": 0}),
    "rf": ("rppd", {"w": "2u", "l": "12.3u", "b": 0}),
    "ntap": ("ntap1", {"w": "1u", "l": "1u"}),
    "ptap": ("ptap1", {"w": "1u", "l": "1u"}),
}


def devices(out):
    """The kit's PCells and its npn13G2 cell, each under a top cell D_<name> (klayout)."""
    kl = os.path.join(PDK, "libs.tech/klayout/python")
    sys.path[:0] = [kl, os.path.join(kl, "pycell4klayout-api/source/python")]
    import klayout.db as db
    sys.modules["pya"] = db
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    ly = db.Layout()
    ly.dbu = 0.001
    ly.read(os.path.join(PDK, "libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"))
    tops = []
    npn = ly.create_cell("D_npn")
    npn.insert(db.CellInstArray(ly.cell("npn13G2").cell_index(), db.Trans()))
    tops.append(npn)
    for name, (pcell, params) in DEVICES.items():
        variant = ly.create_cell(pcell, "SG13_dev", params)
        top = ly.create_cell("D_" + name)
        top.insert(db.CellInstArray(variant.cell_index(), db.Trans()))
        tops.append(top)
    opt = db.SaveLayoutOptions()
    for top in tops:
        opt.add_cell(top.cell_index())
    ly.write(out, opt)


def png(gds, out):
    """The whole array, 400 x 1500 px (klayout)."""
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(PDK, "libs.tech/klayout/tech/sg13g2.lyp"))
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(out, 400, 1500)


# --- geometry (um) ---------------------------------------------------------------------------
L = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "M1": (8, 0), "M2": (10, 0),
     "V1": (19, 0), "V2": (29, 0), "M3": (30, 0), "NWell": (31, 0), "pSD": (14, 0), "TGO": (44, 0),
     "V3": (49, 0), "M4": (50, 0), "V4": (66, 0), "M5": (67, 0)}
PIN = {"M2": (10, 2), "M3": (30, 2), "M4": (50, 2), "M5": (67, 2)}
TXT = {"M2": (10, 25), "M3": (30, 25), "M4": (50, 25), "M5": (67, 25)}

WC, HC = 17.0, 44.2          # cell pitch
XL, XR = 5.15, 11.85         # npn columns
YQ = (19.33, 26.44, 33.55)   # npn rows: pair, coupling pair, follower
YB, YA = 39.7, 41.3          # PMOS rows (origins, rotated)
VDD_Y = (41.6, 42.8)         # vdda rail
VSS_Y = (0.0, 1.2)           # vss rail
VBN_Y = (1.5, 1.9)           # ring's tail line (M2)
VBP_Y = 39.96                # vbp line (M3)
# channel tracks (M3), bottom up: load nodes by phase, landings, outputs
LOADY = {k: 18.4 + 1.2 * n for n, k in enumerate((("p", 0), ("p", 1), ("p", 2), ("n", 0),
                                                  ("n", 1), ("n", 2)))}
LAND = {"cn": 25.8, "cp": 27.0}
OUTY = tuple(28.2 + 1.2 * n for n in range(6))
SLOT0, SPITCH = 4.0, 1.8     # coupling slots, M4 and M5 in turn, centred on the cell
# slot by destination ring: into rings 1 and 2 one slot end to end, into 3 and 0 another
GROUP = {1: "a", 2: "a", 3: "c", 0: "c", 4: "d"}
SLOTS = (("a", "cp"), ("d", "cp"), ("c", "cp"), ("a", "cn"), ("d", "cn"), ("c", "cn"))
RW = 0.1                     # half width of tracks, landings, slots
# lanes (M2 verticals), p side; the n side mirrors them: x, y from, y to
LANES = {"outp": (3.8, 15.3, 34.4), "lp": (2.75, 18.2, 40.6), "inn": (1.7, 17.9, 24.6),
         "cn": (0.6, 24.9, 27.2), "e": (6.5, 15.3, 26.64), "vdda": (7.6, 34.4, 42.8)}
for _n, _m in (("outp", "outn"), ("lp", "ln"), ("inn", "inp"), ("cn", "cp"), ("e", "e_r"),
               ("vdda", "vdda_r")):
    LANES[_m] = (WC - LANES[_n][0],) + LANES[_n][1:]
ROWS = (0, 4, 1, 3, 2)       # ring in each row, top row first: coupling spans <= 2 rows
VIA = 0.19


class Cell:
    def __init__(self, gdstk, name):
        self.g = gdstk
        self.c = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        l, d = L[layer]
        self.c.add(self.g.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                                    layer=l, datatype=d))

    def box(self, layer, x, y, w, h):
        self.rect(layer, x - w / 2, y - h / 2, x + w / 2, y + h / 2)

    def via(self, n, x, y, lo=0.32, hi=None):
        """Via n (1..4) with pads on the metals below and above."""
        below, above = f"M{n}", f"M{n + 1}"
        self.box(f"V{n}", x, y, VIA, VIA)
        self.box(below, x, y, lo if n == 1 else 0.4, lo if n == 1 else 0.4)
        self.box(above, x, y, hi or 0.4, hi or 0.4)

    def stack(self, x, y, top):
        for n in range(1, top):
            self.via(n, x, y)

    def ref(self, dev, x, y, rot=0.0):
        self.c.add(self.g.Reference(dev, (x, y), rotation=rot))

    def label(self, layer, text, x, y, w=0.3, h=0.3):
        l, d = PIN[layer]
        self.c.add(self.g.rectangle((x - w / 2, y - h / 2), (x + w / 2, y + h / 2), layer=l,
                                    datatype=d))
        l, d = TXT[layer]
        self.c.add(self.g.Label(text, (x, y), layer=l, texttype=d))


def gate_down(c, xp, wp, ytop):
    """Poly of an nmos finger (x xp, width wp) down to a contact on the vbn line."""
    c.rect("GatPoly", xp, ytop, xp + wp, VBN_Y[0] - 0.05)
    xc = xp + wp / 2
    yc = sum(VBN_Y) / 2
    c.box("Cont", xc, yc, 0.16, 0.16)
    c.via(1, xc, yc)


def abuf(gd, dev):
    """One buffer, left half the p side, right half the n side (mirror)."""
    c = Cell(gd, "abuf")
    # rails, taps, wells
    c.rect("M1", 0, VSS_Y[0], WC, VSS_Y[1])
    c.rect("M1", 0, VDD_Y[0], WC, VDD_Y[1])
    c.rect("M2", 0, VBN_Y[0], WC, VBN_Y[1])
    for x in (2.5, 8.0, 13.5):
        c.ref(dev["ptap"], x, 0.1)
        c.ref(dev["ntap"], x, 41.7)
    c.rect("NWell", 0, 38.0, WC, 43.35)
    c.rect("TGO", 0, 38.0, WC, 43.35)
    c.rect("pSD", 0.4, YB - 1.26, WC - 0.4, YA + 0.18)
    c.rect("TGO", 3.13, 2.18, 7.83, 13.22)
    # band 1: sink resistors, sinks, tail, tail resistor
    for side in (0, 1):
        m = (lambda x: x) if side == 0 else (lambda x: WC - x)
        # rf: body x 0.6..2.6 (mirror 14.4..16.4), bottom bar to vss, top bar to the sink's source
        xr = 0.6 if side == 0 else WC - 2.6
        c.ref(dev["rf"], xr, 2.3)
        c.rect("M1", xr + 0.02, VSS_Y[1] - 0.1, xr + 1.98, 2.17)
        # mf: active x 3.4..4.53, S strip 3.47..3.63, D strip 4.3..4.46 (mirror)
        xm = 3.4 if side == 0 else WC - 4.53
        c.ref(dev["mf"], xm, 2.7)
        gate_down(c, xm + 0.34, 0.45, 2.52)
        s0, d0 = (xm + 0.07, xm + 0.9) if side == 0 else (xm + 0.9, xm + 0.07)
        c.rect("M1", s0, 12.7, s0 + 0.16, 15.03)                      # source up
        c.rect("M1", m(2.5), 14.73, m(3.63), 15.03)                    # to rf's top bar
        c.rect("M1", d0, 12.7, d0 + 0.16, 15.6)                       # drain up
        lane = LANES["outp" if side == 0 else "outn"][0]
        c.rect("M1", lane, 15.3, d0 + (0.16 if side == 0 else 0), 15.6)
        c.via(1, lane, 15.45)
    # mt: active x 5.6..7.56, S 5.67 / D 6.5 / S 7.33; rt body x 9.0..11.0
    c.ref(dev["mt"], 5.6, 2.7)
    gate_down(c, 5.94, 0.45, 2.52)
    gate_down(c, 6.77, 0.45, 2.52)
    for xs in (5.75, 7.41):
        c.via(1, xs, 3.1, lo=0.32)
    c.rect("M2", 5.75, 2.9, 7.41, 3.3)
    c.ref(dev["rt"], 9.0, 2.3)
    c.rect("M1", 9.02, VSS_Y[1] - 0.1, 10.98, 2.17)
    c.rect("M1", 7.33, 10.13, 9.1, 10.43)
    c.rect("M1", 6.5, 10.7, 6.66, 15.66)                              # e up
    c.via(1, 6.58, 15.5)
    c.rect("M2", LANES["e"][0] - 0.15, 15.3, LANES["e_r"][0] + 0.15, 15.7)
    # band 2: npn13G2, left column q2 q4 qf1, right column q1 q3 qf2
    for side in (0, 1):
        xc = XL if side == 0 else XR
        out = -1 if side == 0 else 1              # outward direction
        sfx = "" if side == 0 else "_r"
        n = {"l": "lp", "in": "inn", "c": "cn", "o": "outp"} if side == 0 else \
            {"l": "ln", "in": "inp", "c": "cp", "o": "outn"}
        for k, y in enumerate(YQ):
            c.ref(dev["npn"], xc, y)
            yb, yc = y - 1.14, y + 1.13           # base, collector strips
            xe = xc + out * 0.8
            if k < 2:   # pair: C to own load lane, B to input lane, E to e lane
                for net, ys in ((n["l"], yc), (n["in"] if k == 0 else n["c"], yb)):
                    xl = LANES[net][0]
                    c.rect("M1", xe, ys - 0.12, xl, ys + 0.12)
                    c.via(1, xl, ys)
                xl = LANES["e" + sfx][0]
                c.rect("M2", xc - out * 0.9, y - 0.2, xl, y + 0.2)
            else:       # follower: B to own load lane, C to vdda lane, E to output lane
                xl = LANES[n["l"]][0]
                c.rect("M1", xe, yb - 0.12, xl, yb + 0.12)
                c.via(1, xl, yb)
                xl = LANES["vdda" + sfx][0]
                c.rect("M1", xc - out * 0.9, yc - 0.12, xl, yc + 0.12)
                c.via(1, xl, yc)
                xl = LANES[n["o"]][0]
                c.rect("M2", xc + out * 0.9, y - 0.2, xl, y + 0.2)
    for x, y0, y1 in LANES.values():
        c.rect("M2", x - 0.15, y0, x + 0.15, y1)
    # band 3: loads, rotated (S strip on top), row A p side (mb1 md1), row B n side (md2 mb2)
    rot = -1.5707963267948966
    for row, y0, parts in (("A", YA, (("mb", 0.8, "g_left"), ("md", 14.2, "d_left"))),
                           ("B", YB, (("md", 0.8, "d_right"), ("mb", 4.2, "g_right")))):
        for kind, x0, gate in parts:
            ln = 12.0 if kind == "mb" else 2.0
            c.ref(dev[kind], x0, y0, rot)
            yg = y0 - 0.54                         # poly centre
            left = gate.endswith("left")
            xg = x0 - 0.5 if left else x0 + ln + 0.5
            c.rect("GatPoly", xg + (-0.3 if left else 0.3), y0 - 0.74,
                   x0 - 0.18 if left else x0 + ln + 0.18, y0 - 0.34)
            c.box("Cont", xg, yg, 0.16, 0.16)
            c.box("M1", xg, yg, 0.32, 0.32)
            if gate.startswith("g"):               # vbp: via up to the M3 line
                c.via(1, xg, yg)
                c.via(2, xg, yg)
                c.rect("M3", xg - 0.15, yg, xg + 0.15, VBP_Y)
            else:                                  # diode: gate to own drain
                c.rect("M1", xg - 0.16, y0 - 1.01, xg + 0.16, yg)
                c.rect("M1", xg + (-0.16 if left else 0.16), y0 - 1.01,
                       x0 + (0.1 if left else ln - 0.1), y0 - 0.85)
        # drains of the row joined
        c.rect("M1", 12.8 if row == "A" else 2.8, y0 - 1.01, 14.2 if row == "A" else 4.2,
               y0 - 0.85)
    c.rect("M3", 0, VBP_Y - 0.15, WC, VBP_Y + 0.15)
    for x in (1.2, 5.0, 9.0, 12.4, 15.2):            # row A sources to the rail
        c.rect("M1", x - 0.15, YA - 0.23, x + 0.15, VDD_Y[0] + 0.1)
    c.via(1, LANES["lp"][0], YA - 0.93)              # lp: mb1 drain
    c.via(1, LANES["ln"][0], YB - 0.93)              # ln: mb2 drain
    for x in (LANES["vdda"][0], LANES["vdda_r"][0], 1.5):   # row B sources
        c.via(1, x, YB - 0.15)
        c.via(1, x, sum(VDD_Y) / 2)
    c.rect("M2", 1.35, YB - 0.15, 1.65, sum(VDD_Y) / 2)
    # supply and bias stacks to Metal5
    c.stack(0.8, sum(VSS_Y) / 2, 5)
    c.stack(16.4, sum(VDD_Y) / 2, 5)
    return c


def netlist():
    """Instances of cells/array.spice: name -> 12 nets."""
    inst = {}
    for line in open(os.path.join(ROOT, "cells/array.spice")):
        f = line.split(";")[0].split()
        if f and re.fullmatch(r"xb\d\d", f[0]) and f[13] == "abuf":
            inst[f[0]] = f[1:13]
    return inst


def array(gd, out):
    lib = gd.Library("tamsel_array", unit=1e-6, precision=1e-9)
    devlib = gd.read_gds(out.replace(".gds", "_devices.gds"))
    dev = {c.name[2:]: c for c in devlib.top_level()}
    for c in devlib.cells:
        c.properties = []
        for item in c.polygons + c.references + c.labels:
            item.properties = []
        lib.add(c)
    cell = abuf(gd, dev)
    lib.add(cell.c)
    top = Cell(gd, "array")
    inst = netlist()
    width = 3 * WC
    yrow = {ring: (4 - r) * HC for r, ring in enumerate(ROWS)}
    ports = {}
    track = {}     # net -> absolute y of its M3 track
    for ring in range(5):
        y0 = yrow[ring]
        for j in range(3):
            top.ref(cell.c, j * WC, y0)
            nets = inst[f"xb{ring}{j}"]
            lp, ln, outp, outn = nets[4:8]
            for net, y in ((lp, LOADY[("p", j)]), (ln, LOADY[("n", j)]), (outp, OUTY[2 * j]),
                           (outn, OUTY[2 * j + 1])):
                track[net] = y0 + y
            ports[(ring, j)] = nets
        top.rect("M2", -1.0, y0 + VBN_Y[0], width, y0 + VBN_Y[1])
        top.label("M2", f"vbn{ring}", -0.7, y0 + sum(VBN_Y) / 2, 0.4, 0.4)
    # lanes to tracks, and what each load node must reach (x) for its track
    reach, couplings = {}, []
    for (ring, j), nets in ports.items():
        x0, y0 = j * WC, yrow[ring]
        inp, inn, cp, cn, lp, ln, outp, outn = nets[:8]
        for lane, net in (("inp", inp), ("inn", inn), ("lp", lp), ("ln", ln), ("outp", outp),
                          ("outn", outn)):
            x = x0 + LANES[lane][0]
            top.box("V2", x, track[net], VIA, VIA)
            reach.setdefault(net, []).append(x)
        # coupling: slot of this ring, via3 onto the landing, landing to the lane
        for pol, net in (("cp", cp), ("cn", cn)):
            slot = SLOTS.index((GROUP[ring], pol))
            xs = x0 + SLOT0 + SPITCH * slot
            yl = y0 + LAND[pol]
            xl = x0 + LANES[pol][0]
            top.rect("M3", min(xl, x0 + SLOT0) - 0.15, yl - RW,
                     max(xl, x0 + SLOT0 + 5 * SPITCH) + 0.15, yl + RW)
            top.box("V2", xl, yl, VIA, VIA)
            for y in (yl, track[net]):
                top.box("V3", xs, y, VIA, VIA)
                if slot % 2:
                    top.via(4, xs, y, hi=2 * RW)
            layer = "M5" if slot % 2 else "M4"
            reach.setdefault(net, []).append(xs)
            couplings.append((xs, layer, sorted((yl, track[net]))))
    # coupling wires: one length (two rows); in a shared slot the lower padded down, upper up
    lv = max(b - a for xs, layer, (a, b) in couplings) + 0.3
    ymin, ymax = -0.5, 5 * HC - 1.0
    slots = {}
    for xs, layer, ab in couplings:
        slots.setdefault(round(xs, 3), []).append((ab, layer))
    for xs, wires in slots.items():
        wires.sort()
        if len(wires) == 1:
            (a, b), layer = wires[0]
            spans = [(a - 0.15 if a - 0.15 + lv <= ymax else b + 0.15 - lv, layer)]
        else:
            ((a1, b1), l1), ((a2, b2), l2) = wires
            lo1 = min(a1 - 0.15, max(b1 + 0.15 - lv, ymin))
            lo2 = max(b2 + 0.15, min(a2 - 0.15 + lv, ymax)) - lv
            if lo2 > a2 - 0.15 or lo2 < lo1 + lv + 0.25:
                sys.exit(f"array_gds: the two coupling wires at x {xs} overlap")
            spans = [(lo1, l1), (lo2, l2)]
        for lo, layer in spans:
            top.rect(layer, xs - RW, lo, xs + RW, lo + lv)
    # load-node tracks: one length (the longest needed), covering all they reach
    loads = {net: xs for net, xs in reach.items() if not net.startswith("ph")}
    lh = max(max(xs) - min(xs) for xs in loads.values()) + 0.6
    for net, xs in loads.items():
        lo = min(min(xs) - 0.3, width - lh)
        top.rect("M3", lo, track[net] - RW, lo + lh, track[net] + RW)
    # outputs: every one the full width, out at the east edge (phase buffers)
    for net, y in track.items():
        if net.startswith("ph"):
            top.rect("M3", 0.3, y - RW, width + 1.0, y + RW)
            top.label("M3", net, width + 0.7, y, 2 * RW, 2 * RW)
    # vbp: each row's M3 line to one M4 line at the west edge
    for ring in range(5):
        y = yrow[ring] + VBP_Y
        top.rect("M3", -2.2, y - 0.15, 0, y + 0.15)
        top.via(3, -1.8, y)
    top.rect("M4", -1.95, yrow[2] + VBP_Y - 0.2, -1.65, yrow[0] + VBP_Y + 0.2)
    top.label("M4", "vbp", -1.8, yrow[2] + VBP_Y)
    # Metal5 grid: vss and vdda straps a column, joined at the bottom and top edges
    yt = 5 * HC + 0.5
    for j in range(3):
        x0 = j * WC
        top.rect("M5", x0 + 0.3, -2.0, x0 + 1.3, 4 * HC + 2.0)
        top.rect("M5", x0 + 15.9, 0.0, x0 + 16.9, yt)
    top.rect("M5", 0.3, -2.0, 2 * WC + 1.3, -1.0)
    top.rect("M5", 15.9, yt - 1.0, 2 * WC + 16.9, yt)
    top.label("M5", "vss", 0.8, -1.5, 1.0, 1.0)
    top.label("M5", "vdda", 16.4, yt - 0.5, 1.0, 1.0)
    lib.add(top.c)
    lib.write_gds(out)
    return lv, lh


def main():
    if sys.argv[1:2] == ["--devices"]:
        return devices(sys.argv[2])
    if sys.argv[1:2] == ["--png"]:
        return png(sys.argv[2], sys.argv[3])
    import gdstk
    out = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build/array/array.gds")
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    klayout = os.environ.get("PYTHON_EXE", "python3")
    subprocess.run([klayout, __file__, "--devices", out.replace(".gds", "_devices.gds")],
                   check=True, env=dict(os.environ, PYTHONPYCACHEPREFIX=os.path.join(
                       os.path.dirname(os.path.abspath(out)), "pycache")))
    lv, lh = array(gdstk, out)
    print(f"array_gds: {out}, coupling wires {lv:.1f} um, load tracks {lh:.1f} um, "
          f"outputs {3 * WC + 0.7:.1f} um")


if __name__ == "__main__":
    main()
