"""Unit tests of the oscillator group's readings (benches/osc.py, benches/array.py)."""

import importlib.util
import math
import unittest

import numpy as np

from tests import _path  # noqa: F401
from tests.test_preset import F, array_plot
import osc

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


if __name__ == "__main__":
    unittest.main()
