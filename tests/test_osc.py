"""Unit tests of the oscillator group's readings (benches/osc.py, benches/array.py)."""

import importlib.util
import math
import unittest
from unittest import mock

import numpy as np

from tests import _path  # noqa: F401
from tests.test_preset import F, array_plot
import osc
import spice

TOP = spice.ROOT / "cells" / "tamsel_pll.spice"

# benches/array.py by its path: the name 'array' is also a standard module
_spec = importlib.util.spec_from_file_location("array_bench", _path.BENCHES / "array.py")
array_bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(array_bench)


class Plateau(unittest.TestCase):
    def test_mode_m2_frequency(self):
        f, w0, w1 = osc.plateau(array_plot(24), 1e-9, 4e-9, "test")
        self.assertAlmostEqual(f / F, 1.0, places=5)
        self.assertLess(w0, w1)

    def test_other_modes_stop(self):
        for phi in (96, 168, -120, -48):
            with self.assertRaises(osc.OscError):
                osc.plateau(array_plot(phi), 1e-9, 4e-9, "test")

    def test_too_few_edges(self):
        with self.assertRaises(osc.OscError):
            osc.plateau(array_plot(24, t_end=2.5e-9), 1e-9, 2.5e-9, "test")


class Spline(unittest.TestCase):
    """f(iband) read off a spline of log f against log iband."""

    law = staticmethod(lambda i: 2.5e9 * (i / 300e-6) ** 0.6)

    def test_power_law_between_points(self):
        pts = [(i, self.law(i)) for i in (100e-6, 180e-6, 300e-6, 500e-6, 900e-6)]
        fit = array_bench.spline(pts)
        for i in (130e-6, 250e-6, 700e-6):
            self.assertAlmostEqual(float(fit(i)) / self.law(i), 1.0, places=6)

    def test_order_does_not_matter(self):
        pts = [(i, self.law(i)) for i in (100e-6, 180e-6, 300e-6, 500e-6, 900e-6)]
        a = array_bench.spline(pts)(400e-6)
        b = array_bench.spline(pts[::-1])(400e-6)
        self.assertEqual(float(a), float(b))

    def test_no_extrapolation(self):
        fit = array_bench.spline([(i, self.law(i)) for i in (1e-4, 2e-4, 4e-4, 8e-4)])
        with self.assertRaises(array_bench.BenchError):
            fit(0.9e-4)
        with self.assertRaises(array_bench.BenchError):
            fit(9e-4)

    def test_repeated_point(self):
        with self.assertRaises(array_bench.BenchError):
            array_bench.spline([(1e-4, 1e9), (1e-4, 1.1e9), (2e-4, 1.5e9), (4e-4, 2e9)])


class Anchors(unittest.TestCase):
    def test_ends_and_spread(self):
        ib = np.array([[100e-6 * 1.065 ** b * s for s in (0.8, 1.0, 1.2)] for b in range(16)])
        picked = array_bench.pick_anchors(ib, 3)
        self.assertEqual(len(picked), 3)
        self.assertIn((0, 0), picked)
        self.assertIn((15, 2), picked)
        mid = picked[1]
        self.assertAlmostEqual(math.log(ib[mid]), 0.5 * math.log(ib[0, 0] * ib[15, 2]),
                               delta=0.05)


class BandSources(unittest.TestCase):
    def test_fixed_code(self):
        lines = osc.band_sources(5, vl="1.2")
        self.assertEqual([ln.split()[-1] for ln in lines], ["1.2", "0", "1.2", "0"])

    def test_schedule(self):
        lines = osc.band_sources([(0, 4), (10e-9, 8)], vl="1.2", edge=100e-12)
        bit2, bit3 = lines[2], lines[3]
        self.assertIn("pwl(0 1.2 1e-08 1.2 1.01e-08 0)", bit2)
        self.assertIn("pwl(0 0 1e-08 0 1.01e-08 1.2)", bit3)

    def test_schedule_needs_start(self):
        with self.assertRaises(osc.OscError):
            osc.band_sources([(1e-9, 4), (10e-9, 8)])


class OutputLoads(unittest.TestCase):
    """osc.output_loads against the top netlist's placement (cells/tamsel_pll.spice)."""

    @staticmethod
    def per_output(lines):
        """Per array output: (divin-type inputs, sampler converter inputs) of the instance lines."""
        n = {p: [0, 0] for p in osc.PH}
        for line in lines:
            f = [x.lower() for x in line.split()]
            if f[-1] in ("divin", "divin_dummy"):
                nets, i = f[1:3], 0
            elif f[-1] == "sampler":
                nets, i = [f[1], f[3], f[5]], 1
            elif f[-1] == "sampler_dummy":
                nets, i = [f[1]], 1
            else:
                continue
            for net in nets:
                n[net][i] += 1
        return n

    @staticmethod
    def top():
        body = spice.subckts(TOP.read_text())["tamsel_pll"][1]
        return [ln for ln in body if ln.split()[-1].lower() in
                ("divin", "divin_dummy", "sampler", "sampler_dummy")]

    def test_alone_one_of_each_on_every_output(self):
        loads = osc.output_loads()
        self.assertEqual(sum(ln.endswith("divin_dummy") for ln in loads), 15)
        self.assertEqual(sum(ln.endswith("sampler_dummy") for ln in loads), 30)
        self.assertEqual(set(map(tuple, self.per_output(loads).values())), {(1, 1)})

    def test_as_the_top_netlist_with_its_divin_and_sampler(self):
        top = self.top()
        real = [ln for ln in top if ln.split()[-1].lower() in ("divin", "sampler")]
        self.assertEqual(len(real), 2)
        self.assertEqual(self.per_output(osc.output_loads(real) + real), self.per_output(top))
        self.assertEqual(set(map(tuple, self.per_output(top).values())), {(1, 1)})

    def test_sampler_takes_its_three_inputs_only(self):
        smp = "xsmp ph4 ph19 ph6 ph21 ph1 ph16 m0 m1 vdda vddd 0 sampler"
        loads = osc.output_loads([smp])
        dummies = {ln.split()[1] for ln in loads if ln.endswith("sampler_dummy")}
        self.assertEqual(set(osc.PH) - dummies, {"ph4", "ph6", "ph1"})

    def test_divin_either_way_round(self):
        for din in ("xdin ph3 ph18 a b ib vdda 0 divin", "xdin ph18 ph3 a b ib vdda 0 divin"):
            loads = osc.output_loads([din])
            pairs = {tuple(ln.split()[1:3]) for ln in loads if ln.endswith("divin_dummy")}
            self.assertEqual(len(pairs), 14)
            self.assertNotIn(("ph3", "ph18"), pairs)

    def test_garbled_lines_fail(self):
        for bad in ("xsmp ph0 ph15 ph2 m0 m1 vdda vddd 0 sampler",
                    "xsmp ph0 ph15 ph2 ph17 x27 ph12 m0 m1 vdda vddd 0 sampler",
                    "xdin ph0 a b ib 0 divin",
                    "xdin clk0 ph15 a b ib vdda 0 divin"):
            with self.assertRaises(osc.OscError):
                osc.output_loads([bad])


class CtrlLag(unittest.TestCase):
    """osc.ctrl_noise's lag from the .ac, with and without its .noise (noise=False)."""

    def run_ctrl(self, noise):
        fa = np.logspace(math.log10(6667), math.log10(1.5e7), 34)
        h = 1e9 / (1 + 1j * fa / 30e6)
        ac = spice.Plot("t", "AC Analysis", ["frequency", "v(probe)"],
                        {"frequency": fa, "v(probe)": h})
        nz = spice.Plot("t", "Noise Spectral Density Curves",
                        ["frequency", "inoise_spectrum", "onoise_spectrum"],
                        {"frequency": fa, "inoise_spectrum": 1e-8 + 0 * fa,
                         "onoise_spectrum": 10 + 0 * fa})
        decks = []

        def run(deck, name, folder=None):
            decks.append(deck)
            return ([ac, nz] if ".noise" in deck else [ac]), ""

        def measure(*a, **k):
            return 2.5e9 + (1e6 if k.get("offsets") else 0.0), None, None

        d = {}
        with mock.patch.object(osc, "measure", measure), \
                mock.patch.object(osc, "deck", lambda cells, **kw: kw["analysis"]), \
                mock.patch.object(osc.spice, "run", run):
            out = osc.ctrl_noise("", 5, 1.3, [1e4, 1e7], detail=d, points_per_decade=10,
                                 noise=noise)
        return decks, d, out

    def test_the_ac_alone_gives_the_same_lag(self):
        decks, d, out = self.run_ctrl(True)
        decks_ac, d_ac, out_ac = self.run_ctrl(False)
        ac_line = ".ac dec 10 6667 1.5e+07"
        self.assertEqual(decks, [".noise v(probe) vctl dec 10 6667 1.5e+07\n" + ac_line])
        self.assertEqual(decks_ac, [ac_line])
        self.assertAlmostEqual(d["lag_deg_at_f_lag"], math.degrees(math.atan(0.2)), delta=0.05)
        for key in ("lag_deg_at_f_lag", "gain_rel_at_f_lag", "f_ac_lo", "df_dvbn", "df_dvbp"):
            self.assertEqual(d_ac[key], d[key])
        self.assertNotIn("sweep", d_ac)
        self.assertIsNone(out_ac)
        self.assertEqual(sorted(out), [1e4, 1e7])



class OpOptions(unittest.TestCase):
    """osc.deck's op_gmin: the options line, and nothing else, changes."""

    CELLS = "\n".join(f".subckt {c} a\n.ends {c}" for c in
                      ("array", "replica", "banddac", "phbuf", "bias", "lvlup"))

    def deck(self, **kw):
        from unittest import mock
        with mock.patch.object(osc, "header_at", return_value="* header"):
            return osc.deck(self.CELLS, band=8, vctrl=1.25, t_stop=4e-9, **kw).splitlines()

    def test_off_by_default(self):
        opts = [ln for ln in self.deck() if ln.startswith(".options")]
        self.assertEqual(opts, [".options method=trap rshunt=1e12"])

    def test_on_adds_gmin_stepping_only(self):
        plain, fast = self.deck(), self.deck(op_gmin=True)
        diff = [(a, b) for a, b in zip(plain, fast) if a != b]
        self.assertEqual(len(plain), len(fast))
        self.assertEqual(diff, [(".options method=trap rshunt=1e12",
                                 ".options method=trap rshunt=1e12 noopiter gminfactor=3")])

    def test_klu_adds_the_solver_only(self):
        plain, klu = self.deck(op_gmin=True), self.deck(op_gmin=True, klu=True)
        diff = [(a, b) for a, b in zip(plain, klu) if a != b]
        self.assertEqual(len(plain), len(klu))
        self.assertEqual(diff, [(".options method=trap rshunt=1e12 noopiter gminfactor=3",
                                 ".options method=trap rshunt=1e12 klu noopiter gminfactor=3")])

    def test_no_klu_with_noise(self):
        with self.assertRaises(osc.OscError):
            self.deck(klu=True, analysis=".noise v(probe) vctl dec 10 1e6 1e7\n.ac dec 10 1e6 1e7")


class KluFallback(unittest.TestCase):
    """osc.measure(klu=True): the same deck without KLU when, and only when, the operating
    point fails; ctrl_noise's .noise deck never takes KLU."""

    def measure(self, failure):
        decks = []

        def run(deck, name, folder=None):
            decks.append((name, deck))
            if deck.endswith(" klu") and failure:
                raise spice.SpiceError(f"ngspice reported on {name}.sp: {failure}")
            return [{"time": np.zeros(3)}], ""

        def deck(cells, **kw):
            return "options" + (" klu" if kw["klu"] else "")

        with mock.patch.object(osc, "deck", deck), mock.patch.object(osc.spice, "run", run), \
                mock.patch.object(osc, "check_bias"), \
                mock.patch.object(osc, "plateau", return_value=(2.5e9, 1e-9, 2e-9)), \
                mock.patch.object(osc, "NOTES", []):
            f = osc.measure("", 8, 1.25, tag="b8_m", klu=True)[0]
            return f, decks, list(osc.NOTES)

    def test_klu_when_it_holds(self):
        f, decks, notes = self.measure(None)
        self.assertEqual(decks, [("osc_b8_m", "options klu")])
        self.assertEqual((f, notes), (2.5e9, []))

    def test_default_solver_after_an_op_failure(self):
        f, decks, notes = self.measure("Transient op failed, timestep too small")
        self.assertEqual(decks, [("osc_b8_m", "options klu"), ("osc_b8_m_noklu", "options")])
        self.assertEqual(len(notes), 1)
        self.assertIn("b8_m", notes[0])

    def test_other_failures_stop(self):
        with self.assertRaises(spice.SpiceError):
            self.measure("timestep too small")

    def test_noise_deck_keeps_the_default_solver(self):
        seen = []

        def measure(*a, **k):
            seen.append(k["klu"])
            return 2.5e9 + (1e6 if k.get("offsets") else 0.0), None, None

        def deck(cells, **kw):
            seen.append(("deck", kw.get("klu", False)))
            raise osc.OscError("stop here")

        with mock.patch.object(osc, "measure", measure), mock.patch.object(osc, "deck", deck):
            with self.assertRaises(osc.OscError):
                osc.ctrl_noise("", 5, 1.3, [1e6], f_base=2.5e9, klu=True)
        self.assertEqual(seen, [True, True, ("deck", False)])


if __name__ == "__main__":
    unittest.main()
