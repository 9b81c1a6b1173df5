"""Unit tests of the loop bench's own measurements and choices (benches/loop.py)."""

import os
import struct
import tempfile
import unittest
from pathlib import Path

import numpy as np

from tests import _path  # noqa: F401
import loop

T = loop.T_REF
VL = 1.2


class Plot(dict):
    """A stand-in for one analysis of a raw file."""


def square(t, edges, width):
    """1.2 V pulses of the given width at each rising edge, sampled at t (2 ps edges)."""
    v = np.zeros_like(t)
    for e in edges:
        v += np.clip((t - e) / 2e-12 + 0.5, 0, 1) * np.clip((e + width - t) / 2e-12 + 0.5, 0, 1)
    return VL * v


def edges_plot(ref, fb):
    t = np.arange(0.0, max(ref[-1], fb[-1]) + T, 1e-12)
    return Plot({"time": t, "v(ref)": square(t, ref, T / 2), "v(fbclk)": square(t, fb, T / 2)})


class Setup(unittest.TestCase):
    def setUp(self):
        self.env = {k: os.environ.get(k) for k in ("SIGNOFF_CORNER", "SIGNOFF_TEMP",
                                                   "SIGNOFF_VDD", "SIGNOFF_VDD_LOGIC")}
        os.environ.update({"SIGNOFF_CORNER": "tt", "SIGNOFF_TEMP": "27", "SIGNOFF_VDD": "2.5",
                           "SIGNOFF_VDD_LOGIC": str(VL)})

    def tearDown(self):
        for k, v in self.env.items():
            if v is None:
                os.environ.pop(k, None)
            else:
                os.environ[k] = v


class Logic(unittest.TestCase):
    K = {"TRIM_D7": 20, "TRIM_D6": 23, "TRIM_D5": 27, "TRIM_D4": 30, "TRIM_D3": 35,
         "TRIM_D2": 40, "TRIM_D1": 45, "SEARCH_TARGET": 128, "NO_BAND_MARGIN": 5,
         "COUNT_REF": 256}

    def test_pump_code_table(self):
        self.assertEqual(loop.pump_code(29, self.K), 4)
        self.assertEqual(loop.pump_code(30, self.K), 4)
        self.assertEqual(loop.pump_code(31, self.K), 3)
        self.assertEqual(loop.pump_code(20, self.K), 7)
        self.assertEqual(loop.pump_code(5, self.K), 7)
        self.assertEqual(loop.pump_code(46, self.K), 0)

    def test_counts_of_2_5_ghz(self):
        self.assertEqual(loop.fb_edges(2.5e9, self.K) // 2, 128)
        self.assertEqual(loop.fb_edges(2.5e9 * 0.99, self.K) // 2, 126)

    def test_search_takes_the_closer_band_either_way(self):
        # counts rise 5 a code: 125 at code 5, 130 at code 6: 6 is closer; shifted by 2, 5 is
        self.assertEqual(loop.search(lambda c: 100 + 5 * c)[:1], (6,))
        self.assertEqual(loop.search(lambda c: 102 + 5 * c)[:1], (5,))

    def test_search_reports_no_band(self):
        band, counts, miss = loop.search(lambda c: 60 + c)
        self.assertEqual(band, 15)
        self.assertTrue(miss)

    def test_inferred_search_gives_the_logic_answer_with_fewer_runs(self):
        # rising count tables, 3.3 to 4.5 % a code, quantised as the count is
        rng = np.random.default_rng(1)
        runs, plain = [], []
        for _ in range(400):
            base, r = rng.uniform(90, 170), rng.uniform(1.033, 1.045)
            table = np.maximum.accumulate(
                (base * r ** (np.arange(16) - 8) + rng.uniform(-0.4, 0.4, 16)).astype(int))
            asked = []
            want = loop.search(lambda c: asked.append(c) or int(table[c]))
            measured = []
            band, counts, miss = loop.inferred_search(
                lambda c: measured.append(c) or int(table[c]))
            self.assertEqual((band, miss), (want[0], want[2]))
            self.assertEqual(counts[band], table[band])
            self.assertEqual(len(measured), len(set(measured)))
            runs.append(len(measured))
            plain.append(len(set(asked)))
        self.assertLess(np.mean(runs), np.mean(plain) - 0.3)

    def test_inferred_search_from_the_runs(self):
        # counts of the CI run of 2026-12-23 (ff, ss, tt; the extracted array): band 8 and the
        # bands in reach of its count; ff's band 4 (a trial that band 5 decides) is not run
        for first, runs, unrun, want in ((141, {5: 126, 6: 131}, {4: 121}, 5),
                                         (105, {12: 125, 13: 131, 14: 136}, {}, 12),
                                         (122, {9: 127, 10: 132}, {}, 9)):
            table = {**runs, **unrun, 8: first}
            measured = []
            band, counts, _ = loop.inferred_search(lambda c: measured.append(c) or table[c])
            self.assertEqual(band, want)
            self.assertEqual(sorted(measured), sorted({**runs, 8: first}))
            self.assertEqual(counts, {**runs, 8: first})


class LockFigures(Setup):
    def test_known_drift_and_frequency(self):
        n = 80
        ref = 2e-9 + T * np.arange(n)
        drift = 0.5e-12                                  # s a cycle: fb falls behind
        fb = ref - 20e-12 + drift * np.arange(n)
        f = loop.lock_figures(edges_plot(ref, fb), "test")
        self.assertAlmostEqual(f["drift"] / 1e-12, 0.5, places=2)
        self.assertAlmostEqual(f["err"] / 1e-12, -20 + 0.5 * (n - 1 - 31.5), delta=0.1)
        # fb slower by drift / T: its frequency error in ppm
        self.assertAlmostEqual(f["ppm"], 1e6 * drift / (T + drift), delta=0.5)

    def test_too_few_cycles_fail(self):
        ref = 2e-9 + T * np.arange(30)
        with self.assertRaises(loop.LoopError):
            loop.lock_figures(edges_plot(ref, ref.copy()), "test")


class Slip(Setup):
    def test_a_slipping_run_reads_its_frequency_error(self):
        # feedback 0.83 % fast (27 mV at 0.77 GHz/V): 53 ps a cycle
        n = 40
        ref = 2e-9 + T * np.arange(n)
        fb = ref[0] - 1.2e-9 + T / 1.0083 * np.arange(n)
        p = edges_plot(ref, fb)
        p = Plot({"time": p["time"], "v(refsrc)": p["v(ref)"], "v(xpll.xvf.d)": p["v(fbclk)"]})
        cycles, ppm = loop.slip_figures(p)
        self.assertEqual(cycles, n)
        self.assertAlmostEqual(ppm, 8300, delta=30)

    def test_a_short_run_needs_its_probe_past_the_bound(self):
        t = np.linspace(0, 1e-6, 11)
        self.assertFalse(loop.slipped(Plot({"time": t, "v(slip)": 0 * t}), 1e-6))
        self.assertTrue(loop.slipped(Plot({"time": t, "v(slip)": 0 * t + 0.51}), 2e-6))
        with self.assertRaises(loop.LoopError):
            loop.slipped(Plot({"time": t, "v(slip)": 0 * t + 0.2}), 2e-6)


class DeckSaves(Setup):
    """A run halted by 'stop when' saves the written vectors and the watched ones only."""

    def deck(self, stops=()):
        fd, header = tempfile.mkstemp(suffix=".spice")
        os.write(fd, b"* tt\n.temp 27\n")
        os.close(fd)
        self.addCleanup(os.unlink, header)
        old = os.environ.get("SIGNOFF_HEADER")
        os.environ["SIGNOFF_HEADER"] = header
        try:
            return loop.loop_deck("", top=loop.settle_cells(), band=9, icp=2, t_stop=1e-6,
                                  ref_lines=[], v_start=1.29, vc1_start=1.29, step=1e-10,
                                  title="t", saves=("v(slip)",), stops=stops, name="t")
        finally:
            if old is None:
                os.environ.pop("SIGNOFF_HEADER")
            else:
                os.environ["SIGNOFF_HEADER"] = old

    def test_stopped_run_saves_written_and_watched(self):
        lines = self.deck(stops=[(["bprobe probe 0 v='v(fbclk)'"], "v(probe) > 1.08"),
                                 ([], "v(slip) > 0.5")]).splitlines()
        save = [ln for ln in lines if ln.lower().startswith(".save")]
        self.assertEqual(len(save), 1)
        written = next(ln for ln in lines if ln.startswith("write t.raw ")).split()[2:]
        self.assertEqual(save[0].split()[1:], written + ["v(probe)"])
        self.assertLess(lines.index(save[0]), lines.index(".control"))

    def test_plain_run_keeps_its_save_line(self):
        lines = self.deck().splitlines()
        save = [ln for ln in lines if ln.lower().startswith(".save")]
        self.assertEqual(len(save), 1)
        self.assertEqual(lines[-2], save[0])
        self.assertTrue(lines[-3].startswith(".tran "))


class Counts(unittest.TestCase):
    def test_feedback_edge_on_an_oscillator_edge(self):
        osc = 0.4e-9 * np.arange(400)
        fb = osc[3] + 0.1e-12 + 16 * 0.4e-9 * np.arange(10)   # 0.1 ps after an oscillator edge
        fb[1] -= 0.2e-12                                       # and one 0.1 ps before
        self.assertEqual(set(loop.cycle_counts(osc, fb)), {16})

    def test_a_miscount_shows(self):
        osc = 0.4e-9 * np.arange(400)
        fb = osc[2] + 0.2e-9 + 0.4e-9 * np.cumsum([0, 16, 16, 17, 8, 16])
        self.assertEqual(loop.cycle_counts(osc, fb), [16, 16, 17, 8, 16])

    def test_too_few_edges_fail(self):
        with self.assertRaises(loop.LoopError):
            loop.cycle_counts(0.4e-9 * np.arange(10), np.array([1e-6]))


class Spur(unittest.TestCase):
    def test_sideband_level(self):
        t = np.arange(0, 8 * T, 0.5e-12)
        m = 10 ** (-40 / 20) * 2                         # AM index for -40 dBc sidebands
        x = (1 + m * np.cos(2 * np.pi * loop.F_REF * t)) * np.sin(2 * np.pi * loop.F_OUT * t)
        self.assertAlmostEqual(loop.spur_dbc(t, x, 0, 8 * T), -40, delta=1)

    def test_short_window_fails(self):
        t = np.arange(0, 1e-9, 1e-12)
        with self.assertRaises(loop.LoopError):
            loop.spur_dbc(t, np.sin(t * 1e10), 0, 1e-9)


SCHEMATIC_ARRAY = """.subckt array ph0 ph15 vbp vbn0 vdda vss
xb00 l02n l02p l41n l41p l00p l00n ph0 ph15 vbp vbn0 vdda vss abuf
.ends array
"""
FLAT_ARRAY = """.subckt array ph0 ph15 vbp vbn0 vdda vss
X0 ph0 vbn0 xb00_f1 vss sg13_hv_nmos w=10u l=0.45u
Xb00_xqf1 vdda l00p ph0 vss npn13g2 nx=1
.ends array
"""


class SpurName(unittest.TestCase):
    def test_extracted_array_names_the_row(self):
        self.assertEqual(loop.spur_name(FLAT_ARRAY), "spur_dbc")

    def test_schematic_array_names_the_schematic_figure(self):
        self.assertEqual(loop.spur_name(SCHEMATIC_ARRAY), "spur_schematic_dbc")

    def test_no_array_fails(self):
        with self.assertRaises(loop.spice.SpiceError):
            loop.spur_name(".subckt phbuf inp inn out vdda vddd vss\n.ends phbuf\n")


class RawTime(unittest.TestCase):
    def write(self, rows, extra=b""):
        fd, name = tempfile.mkstemp(suffix=".raw")
        head = (b"Title: x\nPlotname: Transient\nFlags: real\nNo. Variables: 2\nNo. Points: 0\n"
                b"Variables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nBinary:\n")
        with os.fdopen(fd, "wb") as fh:
            fh.write(head + b"".join(struct.pack("<2d", t, 0.5) for t in rows) + extra)
        self.addCleanup(os.unlink, name)
        return name

    def test_last_whole_row(self):
        self.assertEqual(loop.raw_time(self.write([0.0, 1e-9, 2e-9], extra=b"\x00" * 5)), 2e-9)

    def test_no_rows_or_no_file(self):
        self.assertIsNone(loop.raw_time(self.write([])))
        self.assertIsNone(loop.raw_time(Path(tempfile.gettempdir()) / "no_such_file.raw"))


if __name__ == "__main__":
    unittest.main()
