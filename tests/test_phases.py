"""Unit tests of the phase-spacing code (benches/phases.py) on the edge files in tests/cases/."""

import contextlib
import importlib.util
import io
import subprocess
import sys
import tempfile
import unittest
from unittest import mock
from pathlib import Path

import numpy as np

from tests import _path  # noqa: F401
import phases

CASES = Path(__file__).resolve().parent / "cases"
_spec = importlib.util.spec_from_file_location("make_phases", CASES / "make_phases.py")
make = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(make)

# file: what the error must name
BROKEN = {
    "phases_missing_edge.txt": ("line 17: ph12 has 20 edges, not 21",),
    "phases_missing_phase.txt": ("no row for ph12",),
    "phases_twice.txt": ("line 35: ph12 listed twice",),
    "phases_garbled.txt": ("line 25: ph20: '7.86O", "' is not a number"),
    "phases_nan.txt": ("line 25: ph20: 'nan' is not a number",),
    "phases_truncated_mid_row.txt": ("no 'end' line last: the file is truncated",),
    "phases_truncated_before_end.txt": ("no 'end' line last: the file is truncated",),
    "phases_gap.txt": ("ph12: edges 9 and 10 are", "an edge is missing or extra"),
    "phases_shifted.txt": ("do not start in the same cycle",),
    "phases_short.txt": ("19 periods",),
    "phases_reverse_rotation.txt": ("-1.00 times around the circle",),
}


def run_main(*argv):
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        rc = phases.main(list(argv))
    return rc, out.getvalue(), err.getvalue()


class Cases(unittest.TestCase):
    def test_files_are_the_generators(self):
        for name, text in make.cases().items():
            self.assertEqual((CASES / name).read_text(), text, f"{name}: rerun make_phases.py")
        self.assertEqual(sorted(p.name for p in CASES.glob("phases_*.txt")),
                         sorted(make.cases()))

    def test_one_cycle_alone_would_read_wrong(self):
        # the wobble makes averaging over the cycles matter
        e = phases.read_edges(CASES / "phases_one_lsb.txt")
        d1 = phases.waves.circular_dnl(e[:, 0], make.T)
        self.assertGreater(np.abs(d1 - make.expected_dnl(make.ONE_LSB)).max(), 0.1)


class KnownAnswers(unittest.TestCase):
    def read(self, name):
        return phases.dnl(phases.read_edges(CASES / name))

    def test_one_phase_late_by_one_lsb(self):
        d, T = self.read("phases_one_lsb.txt")
        want = np.zeros(30)
        want[6], want[7] = 1.0, -1.0             # ph6 to ph7 long, ph7 to ph8 none
        np.testing.assert_allclose(d, want, atol=1e-6)
        self.assertAlmostEqual(phases.rms(d), np.sqrt(2 / 30), places=6)
        self.assertAlmostEqual(T / make.T, 1.0, places=5)

    def test_both_orders_give_the_same_dnl(self):
        for case in ("phases_one_lsb", "phases_unequal"):
            d, _ = self.read(case + ".txt")
            dr, _ = self.read(case + "_reversed.txt")
            np.testing.assert_allclose(dr, d, atol=1e-9)
            self.assertEqual(phases.worst(dr)[0], phases.worst(d)[0])

    def test_unequal_shifts_and_the_wrap(self):
        for name in ("phases_unequal.txt", "phases_unequal_reversed.txt"):
            d, _ = self.read(name)
            want = make.expected_dnl(make.UNEQUAL)
            self.assertAlmostEqual(want[29], 0.35)   # ph29 to ph0 closes the circle
            self.assertAlmostEqual(want[19], -0.3)
            np.testing.assert_allclose(d, want, atol=1e-6)
            self.assertAlmostEqual(phases.rms(d), np.sqrt(1.685 / 30), places=6)
            k, w = phases.worst(d)                   # -0.9 beats +0.6 only by its size
            self.assertEqual(k, 8)
            self.assertAlmostEqual(w, -0.9, places=6)

    def test_main_prints_the_figure_its_flag_names(self):
        f = str(CASES / "phases_one_lsb.txt")
        rc, out, _ = run_main("--extracted", f)
        self.assertEqual(rc, 0)
        self.assertIn(f"dnl_rms_lsb = {np.sqrt(2 / 30):.6g}\n", out)
        rc, out, _ = run_main("--schematic", f)
        self.assertEqual(rc, 0)
        self.assertIn(f"dnl_schematic_lsb = {np.sqrt(2 / 30):.6g}\n", out)
        self.assertNotIn("dnl_rms_lsb", out)

    def test_main_needs_one_flag(self):
        f = str(CASES / "phases_one_lsb.txt")
        for argv in ((f,), ("--rms", f), ("--extracted", "--schematic", f)):
            rc, out, _ = run_main(*argv)
            self.assertEqual(rc, 2)
            self.assertNotIn("=", out)

    def test_as_a_command(self):
        script = str(Path(phases.__file__))
        good = subprocess.run([sys.executable, script, "--extracted",
                               str(CASES / "phases_unequal_reversed.txt")],
                              capture_output=True, text=True)
        self.assertEqual(good.returncode, 0, good.stderr)
        self.assertIn(f"dnl_rms_lsb = {np.sqrt(1.685 / 30):.6g}", good.stdout)
        bad = subprocess.run([sys.executable, script, "--extracted",
                              str(CASES / "phases_truncated_before_end.txt")],
                             capture_output=True, text=True)
        self.assertEqual(bad.returncode, 1)
        self.assertNotIn("=", bad.stdout)


class BrokenFiles(unittest.TestCase):
    def test_each_fails_with_its_reason_and_no_figure(self):
        for name, reason in BROKEN.items():
            with self.subTest(name):
                with self.assertRaises(phases.EdgeFileError) as ctx:
                    phases.dnl(phases.read_edges(CASES / name))
                rc, out, err = run_main("--extracted", str(CASES / name))
                self.assertEqual(rc, 1)
                self.assertNotIn("=", out)
                for words in reason:
                    self.assertIn(words, str(ctx.exception))
                    self.assertIn(words, err)

    def test_missing_and_empty_files(self):
        with tempfile.TemporaryDirectory() as tmp:
            empty = Path(tmp) / "empty.txt"
            empty.write_text("")
            for f in (Path(tmp) / "none.txt", empty):
                with self.assertRaises(phases.EdgeFileError):
                    phases.read_edges(f)


class FromWaveforms(unittest.TestCase):
    """Sines as the bench's differential outputs, through rising_edges and the edge file."""

    def waves(self, late, step):
        T, lsb = make.T, make.T / 30
        t = np.arange(0.0, 12e-9, step)
        return t, [np.sin(2 * np.pi * (t - (k + late.get(k, 0.0)) * lsb) / T) for k in range(30)]

    def test_edges_to_dnl(self):
        t, diffs = self.waves(make.UNEQUAL, 1.7e-12)
        e = phases.rising_edges(t, diffs, 2.05e-9, 21)
        with tempfile.TemporaryDirectory() as tmp:
            f = Path(tmp) / "edges.txt"
            phases.write_edges(f, e, ["sines"])
            d, T = phases.dnl(phases.read_edges(f))
        np.testing.assert_allclose(d, make.expected_dnl(make.UNEQUAL), atol=2e-3)
        self.assertAlmostEqual(T / make.T, 1.0, places=5)

    def test_too_few_edges_is_an_error(self):
        t, diffs = self.waves({}, 1.7e-12)
        with self.assertRaises(phases.EdgeFileError):
            phases.rising_edges(t, diffs, 5e-9, 21)
        with self.assertRaises(phases.EdgeFileError):
            phases.rising_edges(t, diffs[:29], 2e-9, 21)


class BenchParts(unittest.TestCase):
    """The bench's own steps around its runs: band prediction, settling, netlist and loads."""

    ROOT = Path(__file__).resolve().parent.parent

    def test_predict_follows_iband(self):
        bias = {b: (1e-4 * 1.05 ** b, 0.0, 0.0) for b in range(16)}
        est = phases.predict({8: 2.3e9}, bias)
        self.assertAlmostEqual(est[8], 2.3e9)
        self.assertAlmostEqual(est[10] / 2.3e9, 1.05 ** (2 * phases.F_SLOPE), places=9)
        est = phases.predict({8: 2.3e9, 10: 2.3e9 * 1.05 ** 1.6}, bias)   # slope 0.8
        self.assertAlmostEqual(est[12] / 2.3e9, 1.05 ** 3.2, places=9)
        self.assertAlmostEqual(est[4] / 2.3e9, 1.05 ** -3.2, places=9)

    def test_settled_sees_a_drifting_phase(self):
        i = np.arange(21)
        e = (np.arange(30) * make.LSB)[:, None] + i * make.T + 6e-9
        np.testing.assert_allclose(phases.settled(e), (0.0, 0.0, 0.0), atol=1e-9)
        e[7] += 0.1 * make.LSB * i / 20                     # ph7 drifts 0.1 LSB late
        d_step, d_rms, d_per = phases.settled(e)
        self.assertAlmostEqual(d_step, 0.05, places=3)
        # rms of +-0.025 against +-0.075 in two steps of 30
        self.assertAlmostEqual(d_rms, np.sqrt(2 / 30) * 0.05, places=3)
        self.assertLess(d_per, 1e-4)

    def test_order_not_spacing_makes_the_mode(self):
        pos = np.arange(30) / 30
        pos[7] += 0.6 / 30                                  # a 1.6 LSB step is still mode -2
        phases.check_order(pos, "test")
        for bad in (pos[::-1], pos[[0, 2, 1] + list(range(3, 30))]):
            with self.assertRaises(phases.BenchError):
                phases.check_order(bad, "test")

    def fake_runs(self, f_true):
        """array_run as sines at f_true to each stop time, and the stop times asked for."""
        asked = []

        def run(arr, band, bias, t_stop, tag):
            asked.append((t_stop, tag))
            t = np.append(np.arange(0.0, t_stop, phases.STEP), t_stop)
            data = {"time": t}
            for k in range(30):
                data[f"v(ph{k})"] = np.sin(2 * np.pi * (f_true * t - k / 30) + 0.3)
            return phases.spice.Plot("sines", "tran", list(data), data)
        return run, asked

    def test_read_stops_past_its_last_edge(self):
        run, asked = self.fake_runs(2.5e9)
        full, _ = self.fake_runs(2.5e9)
        with mock.patch.object(phases, "array_run", run):
            pl, edges = phases.read_run(None, 9, None, 2.45e9)
        self.assertEqual([tag for _, tag in asked], ["b09_read"])
        t_full = phases.T_START + (phases.MIN_PERIODS + 2.5) / (0.93 * 2.45e9)
        self.assertLess(asked[0][0], t_full - 2 / 2.5e9)
        np.testing.assert_array_equal(edges, phases.edges_of(full(None, 9, None, t_full, "")))
        self.assertLess(pl["time"][-1], asked[0][0] - phases.TAIL * phases.STEP * 0.999)

    def test_read_runs_again_when_short(self):
        run, asked = self.fake_runs(2.3e9)                  # 8 % below the estimate
        phases.NOTES.clear()
        with mock.patch.object(phases, "array_run", run):
            _, edges = phases.read_run(None, 9, None, 2.5e9)
        self.assertEqual([tag for _, tag in asked], ["b09_read", "b09_read_full"])
        self.assertEqual(edges.shape, (30, phases.MIN_PERIODS + 1))
        self.assertEqual(len(phases.NOTES), 1)
        phases.NOTES.clear()

    def test_klu_left_after_its_operating_point_failed(self):
        decks = []

        def run(deck, name):
            klu = " klu " in next(ln for ln in deck.splitlines() if ln.startswith(".options"))
            decks.append((name, klu))
            if klu:
                raise phases.spice.SpiceError("ngspice reported: op failed")
            return [["plot"]], ""
        bias = {8: (1e-3, 1.1, 1.2), 10: (1e-3, 1.1, 1.2)}
        phases.NOTES.clear()
        with mock.patch.object(phases.spice, "run", run), \
                mock.patch.object(phases.ring, "array_deck", lambda *a: "* t\n.options x"
                                  + (" klu gmin=1e-11" if a[-1] else "") + " \n.end"), \
                mock.patch.object(phases, "KLU_FAILED", []):
            phases.array_run(None, 8, bias, 1e-9, "b08")
            phases.array_run(None, 10, bias, 1e-9, "b10_read")
        self.assertEqual(decks, [("phases_b08", True), ("phases_b08", False),
                                 ("phases_b10_read", False)])
        self.assertIn("failed with KLU: run again without", phases.NOTES[0])
        self.assertIn("without KLU, whose operating point failed at b08", phases.NOTES[1])
        phases.NOTES.clear()

    def test_array_only_keeps_the_array(self):
        cells = "".join((self.ROOT / "cells" / f"{n}.spice").read_text()
                        for n in ("abuf", "array", "phbuf", "sampler"))
        text = phases.array_only(cells)
        self.assertEqual(sorted(phases.spice.subckts(text)), ["abuf", "array"])
        with self.assertRaises(phases.BenchError):
            phases.array_only(cells.replace(" l21n ", " l21x "))

    def test_extra_loads_from_the_top_netlist(self):
        loads = phases.extra_loads()
        self.assertEqual(sorted(loads), ["ph0", "ph15", "ph2", "ph27"])
        self.assertEqual(len(loads["ph0"]), 2)

    def test_schematic_array_gives_no_dnl_rms(self):
        schematic = (self.ROOT / "cells" / "array.spice").read_text()
        self.assertEqual(phases.figure_flag(schematic), "--schematic")
        self.assertEqual(phases.FIGURES[phases.figure_flag(schematic)], "dnl_schematic_lsb")


if __name__ == "__main__":
    unittest.main()
