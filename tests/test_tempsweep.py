"""Unit tests of the temperature sweep's arithmetic (benches/tempsweep.py)."""

import importlib.util
import math
import tempfile
import unittest
from pathlib import Path

from tests import _path  # noqa: F401

_spec = importlib.util.spec_from_file_location("tempsweep", _path.BENCHES / "tempsweep.py")
ts = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(ts)

WINDOW = {"v_lo": 0.85, "v_hi": 1.65, "v_a": 1.05, "v_b": 1.45}
V_MID = 1.25
K = 0.3                    # 1/V: 0.75 GHz/V at 2.5 GHz


def f_of(f0, v, factor):
    """A band linear in V_CTRL, scaled by factor with temperature."""
    return f0 * (1 + K * (v - V_MID)) * factor


def points(bands, factor, temps=ts.TEMPS):
    """{temp: {"w", "f"}}: each band {code: f0} at the three levels, factor(T) its drift."""
    v = (WINDOW["v_lo"], V_MID, WINDOW["v_hi"])
    return {t: {"w": dict(WINDOW),
                "f": {b: tuple(f_of(f0, x, factor(t)) for x in v) for b, f0 in bands.items()}}
            for t in temps}


def linear(total):
    return lambda t: 1 + total * (t + 40) / 165


class Drift(unittest.TestCase):
    def test_rising_end_to_end(self):
        d = ts.direction(points({9: 2.5e9}, linear(0.024)), 9, -40.0, 125.0)
        for x in d["drift"]:
            self.assertAlmostEqual(x, 2.4, places=9)

    def test_falling_end_to_end(self):
        d = ts.direction(points({9: 2.5e9}, linear(-0.05)), 9, -40.0, 125.0)
        for x in d["drift"]:
            self.assertAlmostEqual(x, -5.0, places=9)

    def test_from_the_hot_end(self):
        # the ramp from 125 C: the change as it goes, against the hot end's frequency
        d = ts.direction(points({8: 2.5e9}, linear(0.024)), 8, 125.0, -40.0)
        for x in d["drift"]:
            self.assertAlmostEqual(x, 100 * (1 / 1.024 - 1), places=9)

    def test_rows_from_minus_40(self):
        rows = ts.band_rows(points({9: 2.5e9}, linear(0.033)), 9, -40.0)
        self.assertEqual([r["temp"] for r in rows], list(ts.TEMPS))
        self.assertAlmostEqual(rows[0]["drift"][1], 0.0, places=12)
        self.assertAlmostEqual(rows[5]["drift"][1], 100 * 0.033 * 75 / 165, places=9)
        self.assertAlmostEqual(rows[-1]["drift"][0], 3.3, places=9)

    def test_drift_at_the_start_ends_levels(self):
        # the window moves up 20 mV at 125 C: the drift is read at -40 C's levels, not 125 C's
        pts = points({9: 2.5e9}, lambda t: 1.0)
        v = (0.87, 1.27, 1.67)
        pts[125.0] = {"w": {"v_lo": 0.87, "v_hi": 1.67, "v_a": 1.07, "v_b": 1.47},
                      "f": {9: tuple(f_of(2.5e9, x, 1.0) for x in v)}}
        d = ts.direction(pts, 9, -40.0, 125.0)
        for x in d["drift"]:
            self.assertAlmostEqual(x, 0.0, places=9)

    def test_unequal_bands(self):
        d6 = ts.direction(points({6: 2.5e9}, linear(0.01)), 6, -40.0, 125.0)
        d7 = ts.direction(points({7: 2.5e9}, linear(0.02)), 7, -40.0, 125.0)
        self.assertAlmostEqual(d7["drift"][1] / d6["drift"][1], 2.0, places=9)


class LockPoint(unittest.TestCase):
    def test_known_lock_and_margin(self):
        f3 = tuple(f_of(2.5e9, x, 1.024) for x in (0.85, 1.25, 1.65))
        v, m = ts.lock_point(WINDOW, f3, "test")
        self.assertAlmostEqual(v, 1.25 + (1 / 1.024 - 1) / K, places=9)
        self.assertAlmostEqual(m, v - 0.85, places=9)

    def test_margin_to_the_upper_threshold(self):
        f3 = tuple(f_of(2.5e9, x, 0.96) for x in (0.85, 1.25, 1.65))
        v, m = ts.lock_point(WINDOW, f3, "test")
        self.assertGreater(v, V_MID)
        self.assertAlmostEqual(m, 1.65 - v, places=9)

    def test_outside_the_window_is_negative(self):
        f3 = tuple(f_of(2.5e9, x, 0.85) for x in (0.85, 1.25, 1.65))
        v, m = ts.lock_point(WINDOW, f3, "test")
        self.assertGreater(v, 1.65)
        self.assertLess(m, 0)

    def test_never_reached(self):
        f3 = tuple(1.5e9 * (1 + 0.001 * (x - V_MID)) for x in (0.85, 1.25, 1.65))
        self.assertEqual(ts.lock_point(WINDOW, f3, "test"), (None, None))

    def test_least_margin_where_the_frequency_peaks(self):
        # unequal drift along the ramp, highest at 65 C: the least margin is there, in both
        # directions
        bump = {t: 1 + 0.03 * (1 - abs(t - 65) / 105) for t in ts.TEMPS}
        pts = points({9: 2.5e9}, lambda t: bump[t])
        for t0, t1 in ((-40.0, 125.0), (125.0, -40.0)):
            d = ts.direction(pts, 9, t0, t1)
            self.assertEqual(d["least"]["temp"], 65.0)
            self.assertAlmostEqual(d["least"]["margin"], 1.25 + (1 / 1.03 - 1) / K - 0.85,
                                   places=9)

    def test_least_margin_where_the_frequency_dips(self):
        dip = {t: 1 - 0.03 * (1 - abs(t - 5) / 130) for t in ts.TEMPS}
        d = ts.direction(points({9: 2.5e9}, lambda t: dip[t]), 9, -40.0, 125.0)
        self.assertEqual(d["least"]["temp"], 5.0)
        self.assertAlmostEqual(d["least"]["margin"], 1.65 - (1.25 + (1 / 0.97 - 1) / K),
                               places=9)

    def test_unreached_ramp_has_no_least_margin(self):
        d = ts.direction(points({9: 1.5e9}, linear(0.01)), 9, -40.0, 125.0)
        self.assertIsNone(d["least"])
        self.assertEqual(d["unreached"], list(ts.TEMPS))


class ModelRamp(unittest.TestCase):
    """Linear in V and T: bench model's ramp through the two ends is exact."""

    def test_both_directions_match_the_sweep(self):
        pts = points({9: 2.5e9}, linear(0.024))
        for t0, t1 in ((-40.0, 125.0), (125.0, -40.0)):
            d = ts.direction(pts, 9, t0, t1)
            self.assertEqual(sorted(d["model"]), sorted(ts.TEMPS))
            for t, (v, m) in d["model"].items():
                self.assertAlmostEqual(v, d["rows"][t]["v_lock"], places=6)
                self.assertAlmostEqual(m, d["rows"][t]["margin"], places=6)
            self.assertAlmostEqual(d["model_least"], d["least"]["margin"], places=6)

    def test_bowed_ramp_differs_in_the_middle(self):
        bump = {t: 1 + 0.03 * (1 - abs(t - 65) / 105) for t in ts.TEMPS}
        d = ts.direction(points({9: 2.5e9}, lambda t: bump[t]), 9, -40.0, 125.0)
        self.assertGreater(d["model"][65.0][1], d["rows"][65.0]["margin"] + 0.01)


class BadInput(unittest.TestCase):
    def test_missing_temperature(self):
        pts = points({9: 2.5e9}, linear(0.01))
        del pts[50.0]
        with self.assertRaises(ts.SweepError):
            ts.band_rows(pts, 9, -40.0)
        with self.assertRaises(ts.SweepError):
            ts.direction(pts, 9, -40.0, 125.0)

    def test_missing_band(self):
        pts = points({9: 2.5e9}, linear(0.01))
        del pts[80.0]["f"][9]
        with self.assertRaises(ts.SweepError):
            ts.band_rows(pts, 9, -40.0)

    def test_nan_frequency(self):
        pts = points({9: 2.5e9}, linear(0.01))
        pts[20.0]["f"][9] = (2.4e9, math.nan, 2.6e9)
        with self.assertRaises(ts.SweepError):
            ts.band_rows(pts, 9, -40.0)

    def test_window_out_of_order(self):
        with self.assertRaises(ts.SweepError):
            ts.lock_point({"v_lo": 1.65, "v_hi": 0.85}, (2.4e9, 2.5e9, 2.6e9), "test")

    def test_two_levels_only(self):
        with self.assertRaises(ts.SweepError):
            ts.lock_point(WINDOW, (2.4e9, 2.6e9), "test")

    def test_bands_argument(self):
        self.assertEqual(ts.parse_bands("0-3,9"), [0, 1, 2, 3, 9])
        for bad in ("7-", "16", "a", "5-2"):
            with self.assertRaises(ts.SweepError):
                ts.parse_bands(bad)


GOOD_LOG = """# band 9 at V_MID: 2.47369 GHz
v_lo_v = 0.84837
v_hi_v = 1.65136
v_a_v = 1.04962
v_b_v = 1.45067
search_band = 9
search_count = 126
search_no_band = 0
search_b8_f_mid_ghz = 2.378311
band9_f_lo_ghz = 2.155628
band9_f_mid_ghz = 2.473693
band9_f_hi_ghz = 2.778047
point_complete = 1
"""


class Logs(unittest.TestCase):
    def read(self, text):
        with tempfile.TemporaryDirectory() as d:
            p = Path(d) / "command.log"
            p.write_text(text)
            return ts.figures(p)

    def test_good_log(self):
        fig = self.read(GOOD_LOG)
        self.assertEqual(fig["search"]["band"], 9)
        self.assertAlmostEqual(fig["f"][9][2], 2.778047e9)
        self.assertAlmostEqual(fig["w"]["v_hi"], 1.65136)

    def test_search_only_band_is_no_band_row(self):
        self.assertEqual(sorted(self.read(GOOD_LOG)["f"]), [9])

    def test_band_short_of_a_level(self):
        with self.assertRaises(ts.SweepError):
            self.read(GOOD_LOG.replace("band9_f_hi_ghz = 2.778047\n", ""))

    def test_garbled_value(self):
        with self.assertRaises(ts.SweepError):
            self.read(GOOD_LOG.replace("2.473693", "2.47x693"))

    def test_garbled_number(self):
        with self.assertRaises(ts.SweepError):
            self.read(GOOD_LOG.replace("2.473693", "2.47.3693"))

    def test_unfinished_run(self):
        with self.assertRaises(ts.SweepError):
            self.read(GOOD_LOG.replace("point_complete = 1\n", ""))

    def test_no_window(self):
        with self.assertRaises(ts.SweepError):
            self.read(GOOD_LOG.replace("v_lo_v = 0.84837\n", ""))

    def test_missing_file(self):
        with self.assertRaises(ts.SweepError):
            ts.figures(Path(tempfile.gettempdir()) / "nokit_no_such_log.log")


class Table(unittest.TestCase):
    """The committed table from run records."""

    def records(self, fail=None):
        recs = []
        v = (WINDOW["v_lo"], V_MID, WINDOW["v_hi"])
        for c, total, band in (("tt", 0.024, 9), ("ss", 0.05, 11), ("ff", -0.01, 3)):
            for t in ts.TEMPS:
                fig = {"w": dict(WINDOW),
                       "f": {band: tuple(f_of(2.5e9, x, linear(total)(t)) for x in v)}}
                if t in ts.T_ENDS:
                    fig["search"] = {"band": band, "count": 128, "no_band": 0}
                rec = {"corner": c, "temp": t, "kind": "lock", "tag": "lock", "bands": str(band),
                       "minutes": 1.0, "figures": fig}
                if (c, t) == fail:
                    del rec["figures"]
                    rec["error"] = "signoff sim exited 1"
                recs.append(rec)
        return recs

    def write(self, recs):
        meta = {"command": "make tempsweep", "date": "2026-12-22", "start": "10:00",
                "end": "11:00", "tree": "working tree of 2026-12-22", "out": "build/x",
                "jobs": 3}
        with tempfile.TemporaryDirectory() as d:
            p = Path(d) / "t.md"
            ts.write_doc(p, meta, recs)
            return p.read_text()

    def test_bounds(self):
        text = self.write(self.records())
        self.assertIn("| tt | from -40 to 125 °C | 9 | +2.40, +2.40, +2.40 | met (+2.40 %)", text)
        self.assertIn("| ss | from -40 to 125 °C | 11 | +5.00, +5.00, +5.00 | missed (+5.00 %)",
                      text)
        self.assertIn("| ff | from 125 to -40 °C | 3 |", text)
        self.assertTrue(text.startswith("# Temperature sweep"))
        self.assertIn("Generated by benches/tempsweep.py", text.splitlines()[2])

    def test_failed_run_is_said(self):
        text = self.write(self.records(fail=("ss", 50.0)))
        self.assertIn("failed: ss 50 °C", text)
        self.assertIn("missed (not measured)", text)
        self.assertIn("The table at ss is incomplete", text)


if __name__ == "__main__":
    unittest.main()
