"""Unit tests of the flow bench's readings (flow/flow.py); inputs from tests/cases/make_flow.py."""

import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))
import flow  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


class Slack(unittest.TestCase):
    def test_known_answer(self):
        self.assertEqual(flow.read_slack(case("flow_timing_slow.log")), (0.788, 0.2214))
        self.assertEqual(flow.read_slack(case("flow_timing_fast.log")), (2.318, 0.1017))

    def test_negative_kept_negative(self):
        self.assertEqual(flow.read_slack(case("flow_timing_negative.log")), (-0.62, -0.031))

    def test_missing_hold_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.read_slack(case("flow_timing_no_hold.log"))

    def test_unconstrained_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.read_slack(case("flow_timing_inf.log"))

    def test_two_readings_fail(self):
        with self.assertRaises(flow.FlowError):
            flow.read_slack(case("flow_timing_twice.log"))

    def test_empty_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.read_slack("")


class Corners(unittest.TestCase):
    SLOW = (0.788, 0.2214)
    FAST = (2.318, 0.1017)

    def test_worst_of_each_in_both_orders(self):
        for slacks in ({"slow": self.SLOW, "fast": self.FAST},
                       {"fast": self.FAST, "slow": self.SLOW}):
            self.assertEqual(flow.worst_over_corners(slacks), (0.788, "slow", 0.1017, "fast"))

    def test_negative_at_one_corner_wins(self):
        for slacks in ({"slow": (-0.62, -0.031), "fast": self.FAST},
                       {"fast": self.FAST, "slow": (-0.62, -0.031)}):
            self.assertEqual(flow.worst_over_corners(slacks), (-0.62, "slow", -0.031, "slow"))

    def test_missing_corner_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.worst_over_corners({"slow": self.SLOW})


class Cells(unittest.TestCase):
    def test_known_answer(self):
        self.assertEqual(flow.read_cells(case("flow_timing_slow.log")), (1735, 27923.6))

    def test_missing_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.read_cells(case("flow_timing_no_cells.log"))


class Router(unittest.TestCase):
    def test_clean(self):
        self.assertEqual(flow.router_violations(case("flow_route_clean.json"),
                                                case("flow_route_clean.rpt")), 0)

    def test_known_count(self):
        self.assertEqual(flow.router_violations(case("flow_route_three.json"),
                                                case("flow_route_three.rpt")), 3)

    def test_report_and_metrics_disagree(self):
        with self.assertRaises(flow.FlowError):
            flow.router_violations(case("flow_route_three.json"), case("flow_route_clean.rpt"))
        with self.assertRaises(flow.FlowError):
            flow.router_violations(case("flow_route_clean.json"), case("flow_route_three.rpt"))

    def test_no_final_count_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.router_violations(case("flow_route_no_final.json"), case("flow_route_three.rpt"))

    def test_truncated_metrics_fail(self):
        with self.assertRaises(flow.FlowError):
            flow.router_violations(case("flow_route_truncated.json"), case("flow_route_three.rpt"))


class KLayout(unittest.TestCase):
    def test_known_markers(self):
        self.assertEqual(dict(flow.klayout_markers(case("flow_drc_three.lyrdb"))),
                         {"M1.b": 2, "V1.a": 1})

    def test_clean(self):
        self.assertEqual(sum(flow.klayout_markers(case("flow_drc_clean.lyrdb")).values()), 0)

    def test_truncated_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.klayout_markers(case("flow_drc_truncated.lyrdb"))

    def test_not_a_database_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.klayout_markers("<html><body>no</body></html>")


class PinCopy(unittest.TestCase):
    """The DRC copy draws a pin shape that the flow's GDS has on its pin datatype alone."""

    def setUp(self):
        import gdstk
        self.gdstk = gdstk
        self.dir = tempfile.TemporaryDirectory()
        self.src = Path(self.dir.name) / "in.gds"
        self.out = Path(self.dir.name) / "out.gds"

    def tearDown(self):
        self.dir.cleanup()

    def write(self, top):
        lib = self.gdstk.Library()
        cell = lib.new_cell(top)
        cell.add(self.gdstk.rectangle((0, 0), (10, 1), layer=10, datatype=0))
        cell.add(self.gdstk.rectangle((0, 0), (1, 1), layer=10, datatype=2))    # drawn
        cell.add(self.gdstk.rectangle((20, 0), (21, 1), layer=30, datatype=2))  # pin alone
        lib.write_gds(str(self.src))

    def test_bare_pin_drawn(self):
        self.write("tamsel_ctrl")
        self.assertEqual(flow.drc_copy(self.src, self.out), 1)
        cell = self.gdstk.read_gds(str(self.out)).top_level()[0]
        drawn = [p for p in cell.polygons if (p.layer, p.datatype) == (30, 0)]
        self.assertEqual(len(drawn), 1)
        self.assertAlmostEqual(drawn[0].area(), 1.0)

    def test_wrong_top_fails(self):
        self.write("other")
        with self.assertRaises(flow.FlowError):
            flow.drc_copy(self.src, self.out)


if __name__ == "__main__":
    unittest.main()
