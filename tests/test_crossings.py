"""Unit tests of the crossing table's reading of signoff's run folders (benches/crossings.py)."""

import importlib.util
import unittest
from pathlib import Path

from tests import _path  # noqa: F401

_spec = importlib.util.spec_from_file_location("crossings", _path.BENCHES / "crossings.py")
cr = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(cr)

CASES = Path(__file__).resolve().parent / "cases" / "crossings"
ROWS = [{"name": "demo_low", "about": "the low demo row", "min": 2, "unit": "V"},
        {"name": "demo_high", "about": "the high demo row", "max": 10, "unit": "ps"}]


def read(case, rows=ROWS):
    return cr.read_run(CASES / case, "demo", "ss_bcs", -40, rows)


class Reading(unittest.TestCase):
    def test_figures_and_verdicts(self):
        got, rec = read("good")
        self.assertEqual(got["demo_low"], ("2.5 V", "met"))
        self.assertEqual(got["demo_high"], ("12.25 ps", "missed"))
        self.assertEqual(rec["rc"], 0)

    def test_rows_in_either_order(self):
        self.assertEqual(read("good")[0], read("good", ROWS[::-1])[0])

    def test_garbled_values_fail(self):
        with self.assertRaises(cr.CrossingsError):
            read("garbled")

    def test_missing_values_fail(self):
        with self.assertRaises(cr.CrossingsError):
            read("no_values")

    def test_missed_row_still_read(self):
        got, rec = read("missed")
        self.assertEqual(rec["rc"], 1)
        self.assertEqual(got["demo_high"], ("12.25 ps", "missed"))

    def test_failed_run_gives_no_figure(self):
        with self.assertRaisesRegex(cr.CrossingsError, "exited 1: error: the bench's simulation"):
            read("failed")

    def test_crashed_run_gives_no_figure(self):
        with self.assertRaisesRegex(cr.CrossingsError, "exited 2: KeyError"):
            read("crashed")

    def test_value_at_another_point_fails(self):
        with self.assertRaisesRegex(cr.CrossingsError, "demo_high"):
            read("elsewhere")

    def test_row_absent_from_table_fails(self):
        with self.assertRaisesRegex(cr.CrossingsError, "demo_high"):
            read("lost")

    def test_run_not_made(self):
        with self.assertRaisesRegex(cr.CrossingsError, "not run"):
            cr.read_run(CASES / "good", "demo", "ff_wcs", 125, ROWS)


class Limits(unittest.TestCase):
    def test_each_form(self):
        self.assertEqual(cr.limit_text({"name": "a", "min": 2.6, "unit": "GHz"}), "≥ 2.6 GHz")
        self.assertEqual(cr.limit_text({"name": "a", "max": 6, "unit": "%"}), "≤ 6 %")
        self.assertEqual(cr.limit_text({"name": "a", "min": 0.568, "max": 0.628, "unit": "V"}),
                         "0.568 to 0.628 V")
        self.assertEqual(cr.limit_text({"name": "a", "max": 0}), "≤ 0")

    def test_no_limit_fails(self):
        with self.assertRaises(cr.CrossingsError):
            cr.limit_text({"name": "a"})


class Configuration(unittest.TestCase):
    def test_rows_come_from_signoff(self):
        names = [r["name"] for r in cr.bench_rows("array")]
        self.assertIn("range_low", names)
        self.assertIn("vco_ctrl_fnoise", names)
        self.assertNotIn("dnl", names)

    def test_changed_cells_of_the_bench_alone(self):
        rec = {"bench": "pump", "cells_changed": " M cells/phbuf.spice\n M cells/cp.spice"}
        self.assertEqual(cr.changed_cells(rec), ["cells/cp.spice"])
        rec["bench"] = "outputs"
        self.assertEqual(cr.changed_cells(rec), ["cells/phbuf.spice"])
        rec["cells_changed"] = ""
        self.assertEqual(cr.changed_cells(rec), [])

    def test_corners_match_the_plan(self):
        got = {c["name"]: c for c in cr.crossing_corners()}
        self.assertEqual(got["ff_lowv"]["process"], "ff")
        self.assertEqual(got["ff_lowv"]["vdd"], 2.375)
        self.assertEqual(got["ss_bcs"]["res"], "bcs")
        self.assertEqual(got["ff_wcs"]["hbt"], "wcs")
        self.assertEqual(got["ss_bcs"]["temps"], (-40, 125))


if __name__ == "__main__":
    unittest.main()
