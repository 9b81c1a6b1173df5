"""Unit tests of the preset bench's readings (benches/preset.py)."""

import math
import tempfile
import unittest
from pathlib import Path
from unittest import mock

import numpy as np

from tests import _path  # noqa: F401
import preset
import spice

F = 2.5e9
RINGS = {i: (f"ph{2 * i}", f"ph{2 * i + 15}") for i in range(5)}


def array_plot(phi, t_end=4e-9, amp=0.15):
    """The 30 outputs of an array in the mode with adjacent rings phi degrees apart: buffer
    (i, j) drives ph(2i + 5j) and ph(2i + 5j + 15), lagging by phi i + 60 j."""
    t = np.arange(0.0, t_end, 1.0 / (F * 200))
    pl = {"time": t}
    for i in range(5):
        for j in range(3):
            k = (2 * i + 5 * j) % 30
            lag = math.radians(phi * i + 60 * j)
            v = amp * np.sin(2 * math.pi * F * t - lag)
            pl[f"v(ph{k})"] = 1.5 + v
            pl[f"v(ph{(k + 15) % 30})"] = 1.5 - v
    return pl


HARNESS_OUT = """clk 8800
ring_en 840800 00001
ring_en 853600 00011
ring_en 866400 00111
ring_en 879200 01111
ring_en 892000 11111
ring_en 968800 00000
ring_en 1020000 00001
end 2980000
"""


class PhaseMode(unittest.TestCase):
    def test_mode_minus_two(self):
        is_m2, words = preset.phase_mode(array_plot(24), 3.9e-9, RINGS)
        self.assertTrue(is_m2, words)

    def test_each_other_mode_is_not_minus_two(self):
        for phi in (96, 168, -120, -48):
            is_m2, words = preset.phase_mode(array_plot(phi), 3.9e-9, RINGS)
            self.assertFalse(is_m2, phi)
            got = float(words.split("adjacent rings at ")[1].split()[0])
            self.assertAlmostEqual((got - phi + 180) % 360 - 180, 0.0, delta=1.0)

    def test_one_ring_swapped_is_not_minus_two(self):
        pl = array_plot(24)
        pl["v(ph2)"], pl["v(ph17)"] = pl["v(ph17)"], pl["v(ph2)"]
        self.assertFalse(preset.phase_mode(pl, 3.9e-9, RINGS)[0])

    def test_stopped_array(self):
        is_m2, words = preset.phase_mode(array_plot(24, amp=0.0), 3.9e-9, RINGS)
        self.assertFalse(is_m2)
        self.assertIn("fewer than two rising edges", words)


def follower(i, side, out):
    return f"Xb{i}0_xqf{side} vdda l{i}0{'p' if side == 1 else 'n'} {out} vss npn13g2 nx=1"


class RingOutputs(unittest.TestCase):
    SCHEMATIC = "\n".join([".subckt array ph0 ph2 ph4 ph6 ph8 ph15 ph17 ph19 ph21 ph23 vbp "
                           "vdda vss"]
                          + [f"xb{i}0 a b c d l{i}0p l{i}0n ph{2 * i} ph{2 * i + 15} vbp vbn{i} "
                             "vdda vss abuf" for i in range(5)] + [".ends array", ""])

    def flat(self, order):
        lines = [follower(i, side, f"ph{2 * i + (15 if side == 2 else 0)}")
                 for i in range(5) for side in (1, 2)]
        lines = lines if order > 0 else lines[::-1]
        return "\n".join([".subckt array ph0 ph15 vbp vdda vss", "X0 vdda vbp l00p vdda "
                          "sg13_hv_pmos w=12u l=0.4u"] + lines + [".ends array", ""])

    def test_schematic_instances(self):
        self.assertEqual(preset.ring_outputs(self.SCHEMATIC), RINGS)

    def test_extracted_followers_in_either_order(self):
        self.assertEqual(preset.ring_outputs(self.flat(1)), RINGS)
        self.assertEqual(preset.ring_outputs(self.flat(-1)), RINGS)

    def test_a_missing_follower_fails(self):
        text = self.flat(1).replace(follower(3, 2, "ph21") + "\n", "")
        with self.assertRaises(preset.BenchError):
            preset.ring_outputs(text)


class Harness(unittest.TestCase):
    def test_tries(self):
        tries = preset.tries_of(preset.parse_harness(HARNESS_OUT + "ring_en 1032800 00011\n"
                                                     "ring_en 1045600 00111\n"
                                                     "ring_en 1058400 01111\n"
                                                     "ring_en 1071200 11111\n"))
        self.assertEqual(len(tries), 2)
        self.assertEqual(tries[0]["release"], [840800, 853600, 866400, 879200, 892000])
        self.assertEqual(tries[0]["off"], 968800)
        self.assertIsNone(tries[1]["off"])

    def test_a_preset_cut_short_fails(self):
        with self.assertRaises(preset.BenchError):
            preset.tries_of(preset.parse_harness(HARNESS_OUT))

    def test_release_out_of_order_fails(self):
        text = HARNESS_OUT.replace("00011", "00101")
        with self.assertRaises(preset.BenchError):
            preset.tries_of(preset.parse_harness(text))

    def test_garbled_line_fails(self):
        with self.assertRaises(preset.BenchError):
            preset.parse_harness(HARNESS_OUT + "ring_en 99 1x111\n")
        with self.assertRaises(preset.BenchError):
            preset.parse_harness(HARNESS_OUT.replace("end 2980000\n", ""))


class SamplerReads(unittest.TestCase):
    def plot(self, q0, q1):
        t = np.linspace(0.0, 2e-9, 201)
        return {"time": t, "v(q0)": np.full_like(t, q0), "v(q1)": np.full_like(t, q1),
                "v(mode0)": np.full_like(t, q0), "v(mode1)": np.full_like(t, q1)}

    def test_levels(self):
        self.assertEqual(preset.sampler_reads(self.plot(1.2, 0.0), 1e-9, 1.2)[0], [1, 0])
        self.assertEqual(preset.sampler_reads(self.plot(0.0, 1.2), 1e-9, 1.2)[0], [0, 1])

    def test_a_level_between_fails(self):
        with self.assertRaises(preset.BenchError):
            preset.sampler_reads(self.plot(0.6, 0.0), 1e-9, 1.2)


class Timings(unittest.TestCase):
    SEQ = {"tries": [{"release": [0, 12800, 25600, 38400, 51200], "off": 102400,
                      "sample": 76800},
                     {"release": [153600, 166400, 179200, 192000, 204800], "off": None,
                      "sample": 230400}],
           "clk0": 0, "clk_period": 12800}

    def test_only_ring_four_moves(self):
        base, _ = preset.release_edges(self.SEQ, 1, 0.0)
        moved, kicks = preset.release_edges(self.SEQ, 1, 1e-10)
        self.assertEqual(base[:4], moved[:4])
        rises = [t for t, v in moved[4] if v]
        self.assertAlmostEqual(rises[0] - [t for t, v in base[4] if v][0], 1e-10)
        self.assertEqual(len(rises), 2)
        self.assertEqual(len(kicks), 10)
        self.assertIn((4, rises[1]), kicks)

    def test_first_release_at_an_expression(self):
        line = preset.logic_source("b", "n", [(1e-9, 1), (2e-9, 0), (3e-9, 1)], "v(tr4)")
        self.assertEqual(line.count("v(tr4)"), 1)
        self.assertLess(line.index("v(tr4)"), line.index("2.000000e-09"))
        self.assertIn("3.000000e-09", line)

    def test_driven_nodes(self):
        deck = ("* t\nvdda vdda 0 2.5\n.subckt c a b\nv1 a b 0\n.ends c\n"
                "btr tramp 0 v=time * 1e9\nbk x 0 i=1e-3\n.control\nv2 q 0 1\n.endc\n")
        self.assertEqual(preset.driven_nodes(deck), {"vdda", "tramp"})


class Holds(unittest.TestCase):
    def test_each_node_held_on_at_the_operating_point(self):
        lines = preset.hold_lines({"b": 0.5, "a": 1.25, "vdda": 2.5}, {"vdda"})
        self.assertEqual(lines[0], "bhic hic_on 0 v=time > 0 ? 0 : 1")
        self.assertIn("ron=0.0001", lines[1])
        self.assertEqual(lines[2:], ["vhic0 hic0 0 1.25", "shic0 a hic0 hic_on 0 hic_sw on",
                                     "vhic1 hic1 0 0.5", "shic1 b hic1 hic_on 0 hic_sw on"])


class NodeVoltages(unittest.TestCase):
    HEAD = ("* Intermediate Transient Solution\n* Circuit: * preset try 1\n"
            "* Recorded at simulation time: 5.13056e-08\n")
    BODY = "".join(f".ic v(x{k}.n) = {k * 1e-3:g}\n" for k in range(600)) + ".ic v(VDDA) = 2.5\n"

    def read(self, text):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "state.ic"
            path.write_text(text)
            return preset.read_state(path)

    def test_known_answer(self):
        state, when = self.read(self.HEAD + self.BODY)
        self.assertEqual(len(state), 601)
        self.assertAlmostEqual(state["x250.n"], 0.25)
        self.assertEqual(state["vdda"], 2.5)
        self.assertAlmostEqual(when, 5.13056e-08)

    def test_time_after_the_voltages(self):
        first = self.read(self.HEAD + self.BODY)
        last = self.read(self.BODY + self.HEAD)
        self.assertEqual(first, last)

    def test_garbled_line_fails(self):
        with self.assertRaises(preset.BenchError):
            self.read(self.HEAD + self.BODY.replace(".ic v(x7.n) = 0.007", ".ic v(x7.n 0.007"))
        with self.assertRaises(preset.BenchError):
            self.read(self.BODY)
        with self.assertRaises(preset.BenchError):
            self.read(self.HEAD + ".ic v(a) = 1\n")

    def test_missing_file_fails(self):
        with self.assertRaises(preset.BenchError):
            preset.read_state(Path(tempfile.gettempdir()) / "no_such_state.ic")


class LogicSource(unittest.TestCase):
    def test_edge_before_the_start_sets_the_level(self):
        line = preset.logic_source("b", "n", [(-2e-9, 1), (1e-9, 0)])
        self.assertIn("* (1 -min(max((time - 1.000000e-09)", line)
        self.assertNotIn("-2.0", line)

    def test_edges_in_either_order(self):
        edges = [(1e-9, 1), (2e-9, 0), (3e-9, 1)]
        self.assertEqual(preset.logic_source("b", "n", edges),
                         preset.logic_source("b", "n", edges[::-1]))


if __name__ == "__main__":
    unittest.main()


class SessionRetries(unittest.TestCase):
    """A session whose operating point fails runs again with the next method (KLU, KLU's gmin
    stepping at once in steps of 3, the default solver); a step too small runs again at the
    safe step; any other failure stops the bench."""

    def calls(self, errors):
        seen = []

        def fake(cells, vmid, extra, runs, name, title, step, ic, state, op):
            seen.append((name, step, op))
            if len(seen) <= len(errors):
                raise spice.SpiceError(errors[len(seen) - 1])
            return ["plot"]
        return seen, fake

    def run_session(self, errors):
        seen, fake = self.calls(errors)
        with mock.patch.object(preset, "_session", fake), mock.patch.object(preset, "NOTES", []):
            got = preset.session("cells", 1.25, [], [(1e-9, [])], "s", "title")
        return got, seen

    def test_op_failure_takes_gmin_steps_of_3(self):
        got, seen = self.run_session(["ngspice exited 1 on s.sp:\nError: Transient op failed, "
                                      "timestep too small"])
        self.assertEqual(got, ["plot"])
        self.assertEqual(seen, [("s", preset.STEP, "klu"),
                                ("s_klu_gmin3", preset.STEP, "klu_gmin3")])

    def test_second_op_failure_drops_klu(self):
        got, seen = self.run_session(["Transient op failed, timestep too small"] * 2)
        self.assertEqual(got, ["plot"])
        self.assertEqual(seen[2], ("s_klu_gmin3_default", preset.STEP, "default"))

    def test_later_op_line_retries(self):
        _, seen = self.run_session(["ngspice reported on s.sp: Warning\nError: The operating "
                                    "point could not be simulated successfully."])
        self.assertEqual(seen[1], ("s_klu_gmin3", preset.STEP, "klu_gmin3"))

    def test_op_failure_without_klu_stops(self):
        seen, fake = self.calls(["Transient op failed, timestep too small"] * 3)
        with mock.patch.object(preset, "_session", fake), mock.patch.object(preset, "NOTES", []):
            with self.assertRaises(spice.SpiceError):
                preset.session("cells", 1.25, [], [(1e-9, [])], "s", "title")
        self.assertEqual(len(seen), 3)

    def test_op_options(self):
        self.assertEqual(preset.op_options("klu", False), ".options gmin=1e-11 klu noopiter")
        self.assertEqual(preset.op_options("klu", True), ".options gmin=1e-11 klu")
        self.assertEqual(preset.op_options("klu_gmin3", True),
                         ".options gmin=1e-11 klu noopiter gminfactor=3")
        self.assertEqual(preset.op_options("default", False), ".options gmin=1e-11")

    def test_step_too_small_takes_safe_step(self):
        _, seen = self.run_session(["doAnalyses: TRAN: Timestep too small; trouble with q1"])
        self.assertEqual(seen, [("s", preset.STEP, "klu"), ("s_safe", preset.STEP_SAFE, "klu")])

    def test_other_failure_stops(self):
        seen, fake = self.calls(["s.sp: 1 plots written, 2 expected"])
        with mock.patch.object(preset, "_session", fake), mock.patch.object(preset, "NOTES", []):
            with self.assertRaises(spice.SpiceError):
                preset.session("cells", 1.25, [], [(1e-9, [])], "s", "title")
        self.assertEqual(len(seen), 1)
