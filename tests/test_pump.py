"""Unit tests of the pump group's readings (benches/pump.py, benches/window.py)."""

import unittest
from unittest import mock

import numpy as np

from tests import _path  # noqa: F401
import pump
import spice
import window

T_REF = pump.T_REF
T0 = 3e-9


class FakePlot:
    """The part of a spice.Plot that the readings use: a scale and vectors by name."""

    def __init__(self, t, vectors):
        self.scale = np.asarray(t, dtype=float)
        self.data = {k.lower(): np.asarray(v) for k, v in vectors.items()}

    def __getitem__(self, key):
        if key.lower() not in self.data:
            raise spice.SpiceError(f"vector {key} is not in the plot")
        return self.data[key.lower()]


def pulse_train(n, pulses, step=1e-12):
    """Time and current of n reference cycles: in cycle k, pulses[k] is a list of
    (start after the reference edge, width, amperes)."""
    t = np.arange(0.0, T0 + n * T_REF, step)
    i = np.zeros_like(t)
    for k in range(n):
        for start, width, amp in pulses[k]:
            a = T0 + k * T_REF + start
            i[(t >= a) & (t < a + width)] += amp
    return t, i


class CycleCharges(unittest.TestCase):
    def test_known_charges(self):
        # cycle 0: 100 uA for 1 ns into the filter (+100 fC); cycle 1: 50 uA out for 0.4 ns
        # (-20 fC); cycle 2: both for 0.5 ns, up starting 0.2 ns before dn (net +20 fC)
        pulses = [[(0.0, 1e-9, 100e-6)], [(0.3e-9, 0.4e-9, -50e-6)],
                  [(-0.2e-9, 0.7e-9, 100e-6), (0.0, 0.5e-9, -100e-6)]]
        t, i = pulse_train(3, pulses)
        q = pump.cycle_charges(FakePlot(t, {"i(vmx)": i}), "x", 3, T0)
        np.testing.assert_allclose(q, [100e-15, -20e-15, 20e-15], atol=0.3e-15)

    def test_charge_stays_in_its_cycle(self):
        # a pulse starting 1.9 ns before edge 1 belongs to cycle 1, not cycle 0
        t, i = pulse_train(2, [[], [(-1.9e-9, 0.5e-9, 80e-6)]])
        q = pump.cycle_charges(FakePlot(t, {"i(vmx)": i}), "x", 2, T0)
        self.assertAlmostEqual(q[0] * 1e15, 0.0, places=3)
        self.assertAlmostEqual(q[1] * 1e15, 40.0, delta=0.2)

    def test_missing_vector(self):
        t, i = pulse_train(2, [[], []])
        with self.assertRaises(spice.SpiceError):
            pump.cycle_charges(FakePlot(t, {"i(vmother)": i}), "x", 2, T0)

    def test_garbled_current(self):
        t, i = pulse_train(2, [[], []])
        i[100] = np.nan
        with self.assertRaises(pump.BenchError):
            pump.cycle_charges(FakePlot(t, {"i(vmx)": i}), "x", 2, T0)

    def test_truncated_run(self):
        t, i = pulse_train(3, [[], [], []])
        keep = t < T0 + 2 * T_REF + 1e-9
        with self.assertRaises(pump.BenchError):
            pump.cycle_charges(FakePlot(t[keep], {"i(vmx)": i[keep]}), "x", 3, T0)


class GainFigures(unittest.TestCase):
    ICP = 100e-6

    def charges(self, offset_s, gain, errors):
        return np.array([self.ICP * (offset_s + gain * e * 1e-12) for e in errors])

    def test_known_offset_and_gain(self):
        errors = pump.GAIN_RUN
        out = pump.gain_figures(self.charges(-12e-12, 0.95, errors), errors, self.ICP)
        self.assertAlmostEqual(out["cp_offset_vmid_ps"], -12.0, places=6)
        for name in ("cp_gain_p10_pct", "cp_gain_m10_pct", "cp_gain_p300_pct", "cp_gain_m300_pct"):
            self.assertAlmostEqual(out[name], 95.0, places=6)
        self.assertAlmostEqual(out["cp_offset_spread_ps"], 0.0, places=9)

    def test_sign_of_a_reversed_pump(self):
        errors = pump.GAIN_RUN
        out = pump.gain_figures(self.charges(0.0, -1.0, errors), errors, self.ICP)
        self.assertAlmostEqual(out["cp_gain_p100_pct"], -100.0, places=6)
        self.assertLess(out["cp_gain_min_pct"], 0)

    def test_worst_in_both_orders(self):
        # gain 1.1 for the lead errors and 0.8 for the lag ones, then the other way round
        errors = (0, 0, 0, 10, -10, 0, 100, -100)
        for lead, lag in ((1.1, 0.8), (0.8, 1.1)):
            q = np.array([self.ICP * (lead if e > 0 else lag) * e * 1e-12 for e in errors])
            out = pump.gain_figures(q, errors, self.ICP)
            self.assertAlmostEqual(out["cp_gain_min_pct"], 80.0, places=6)
            self.assertAlmostEqual(out["cp_gain_max_pct"], 110.0, places=6)

    def test_warm_cycles_are_not_judged(self):
        errors = (0, 0, 0, 100)
        q = self.charges(0.0, 1.0, errors)
        q[0] = 1e-12                         # the first cycle off the operating point
        out = pump.gain_figures(q, errors, self.ICP)
        self.assertAlmostEqual(out["cp_offset_vmid_ps"], 0.0, places=6)

    def test_garbled_input(self):
        with self.assertRaises(pump.BenchError):
            pump.gain_figures([1e-15, 2e-15], (0, 0, 100), self.ICP)
        with self.assertRaises(pump.BenchError):
            pump.gain_figures([0, 0, np.nan, 1e-15], (0, 0, 0, 100), self.ICP)
        with self.assertRaises(pump.BenchError):
            pump.gain_figures([0, 0, 0, 0], (0, 0, 0, 0), self.ICP)     # no error step


class Overlap(unittest.TestCase):
    VDD = 2.5

    def gates(self, up_on, up_off, dn_on, dn_off):
        t = np.linspace(0.0, 6.4e-9, 6401)
        ugo = np.where((t >= up_on) & (t < up_off), 0.0, self.VDD)     # low: up switch on
        dgo = np.where((t >= dn_on) & (t < dn_off), self.VDD, 0.0)     # high: dn switch on
        return t, ugo, dgo

    def test_known_overlap(self):
        t, ugo, dgo = self.gates(1.0e-9, 1.9e-9, 1.2e-9, 2.0e-9)
        ov = pump.overlap(t, ugo, dgo, self.VDD / 2, 0.5e-9, 5e-9)
        self.assertAlmostEqual(ov * 1e9, 0.7, delta=0.003)

    def test_swapped_polarity_fails(self):
        # the up gate read with the down switch's polarity: on at the window's edges
        t, ugo, dgo = self.gates(1.0e-9, 1.9e-9, 1.2e-9, 2.0e-9)
        with self.assertRaises(pump.BenchError):
            pump.overlap(t, dgo, ugo, self.VDD / 2, 0.5e-9, 5e-9)

    def test_missing_pulse(self):
        t, ugo, dgo = self.gates(1.0e-9, 1.9e-9, 1.2e-9, 2.0e-9)
        with self.assertRaises(pump.BenchError):
            pump.overlap(t, np.full_like(t, self.VDD), dgo, self.VDD / 2, 0.5e-9, 5e-9)

    def test_window_outside_the_run(self):
        t, ugo, dgo = self.gates(1.0e-9, 1.9e-9, 1.2e-9, 2.0e-9)
        with self.assertRaises(pump.BenchError):
            pump.overlap(t[:3000], ugo[:3000], dgo[:3000], self.VDD / 2, 0.5e-9, 5e-9)


class Compliance(unittest.TestCase):
    def sweep(self):
        v = np.linspace(0.4, 2.2, 181)
        # up falls off above 2.0 V, dn below 0.6 V: 2 % per 10 mV beyond
        iu = 100.0 * (1 - np.clip(v - 2.0, 0, None) * 2.0)
        idn = 100.0 * (1 - np.clip(0.6 - v, 0, None) * 2.0)
        return v, iu, idn

    def test_known_range(self):
        v, iu, idn = self.sweep()
        lo, hi = pump.compliance(v, iu, idn, 1.25)
        self.assertAlmostEqual(lo, 0.60, places=6)
        self.assertAlmostEqual(hi, 2.00, places=6)

    def test_range_reaching_the_end_fails(self):
        v, iu, idn = self.sweep()
        with self.assertRaises(pump.BenchError):
            pump.compliance(v, np.full_like(v, 100.0), np.full_like(v, 100.0), 1.25)

    def test_garbled_sweep(self):
        v, iu, idn = self.sweep()
        with self.assertRaises(pump.BenchError):
            pump.compliance(v[::-1], iu, idn, 1.25)
        with self.assertRaises(pump.BenchError):
            pump.compliance(v, iu[:-1], idn, 1.25)

    def test_mismatch_worst_either_way(self):
        inside = np.array([True, True, True, False])
        for iu, idn in (([100, 102, 100, 150], [100, 100, 100, 100]),
                        ([100, 100, 100, 100], [100, 102, 100, 150])):
            self.assertAlmostEqual(pump.mismatch_pct(iu, idn, inside), 200 / 101, places=6)

    def test_mismatch_of_a_dead_side(self):
        with self.assertRaises(pump.BenchError):
            pump.mismatch_pct([100, 100], [0, 0], np.array([True, True]))


class PfdNodesets(unittest.TestCase):
    """The .nodeset lines from the pfds-alone operating point: a failed point fails the bench."""

    def op_plot(self, tag, n):
        names = [f"v(xp{tag}.n{k})" for k in range(n)] + [f"v(u{tag})", "v(other)"]
        return FakePlot([0.0], {k: [0.1 * (j + 1)] for j, k in enumerate(names)})

    def test_known_nodes(self):
        decks = []

        def run(deck, name):
            decks.append(deck)
            return [self.op_plot("l", 12)], ""
        with mock.patch.object(pump.spice, "run", run):
            lines = pump.pfd_nodesets("* head", "* net", ["l"])["l"]
        self.assertIn("v(xpl.n0)=0.1 ", lines)
        self.assertIn("v(ul)=1.3", lines)
        self.assertNotIn("v(other)", lines)
        self.assertEqual(lines.count(".nodeset"), 2)
        self.assertIn(".options rshunt=1e12 klu\n.op\n", decks[0])

    def test_failed_operating_point_fails(self):
        def run(deck, name):
            raise spice.SpiceError("Transient op failed, timestep too small")
        with mock.patch.object(pump.spice, "run", run):
            with self.assertRaises(spice.SpiceError):
                pump.pfd_nodesets("* head", "* net", ["l", "m", "h"])

    def test_missing_channel_fails(self):
        with mock.patch.object(pump.spice, "run", lambda deck, name: ([self.op_plot("l", 12)], "")):
            with self.assertRaises(pump.BenchError):
                pump.pfd_nodesets("* head", "* net", ["l", "h"])


class WindowCrossing(unittest.TestCase):
    def test_known_flip(self):
        x = np.linspace(0.8, 0.9, 101)
        flag = np.where(x < 0.8473, 1.2, 0.0)
        self.assertAlmostEqual(window._crossing(x, flag, 0.6, rising=False), 0.8473, delta=1e-3)

    def test_wrong_direction_fails(self):
        x = np.linspace(0.8, 0.9, 101)
        flag = np.where(x < 0.8473, 1.2, 0.0)
        with self.assertRaises(window.WindowError):
            window._crossing(x, flag, 0.6, rising=True)

    def test_two_flips_fail(self):
        x = np.linspace(0.8, 0.9, 101)
        flag = np.where((x < 0.83) | ((x > 0.85) & (x < 0.87)), 1.2, 0.0)     # falls twice
        with self.assertRaises(window.WindowError):
            window._crossing(x, flag, 0.6, rising=False)



class SweepPhases(unittest.TestCase):
    """One pump's two-phase sweep as bench pump_match writes it: up over a rising ramp, then dn
    over a falling one, i the current into the output's source (uA)."""
    UP = (1e-6, 3e-6)
    DN = (4e-6, 6e-6)

    def run_of(self, up_ua, dn_ua, dn_falls=True, step=10e-9):
        t = np.arange(0.0, 6e-6 + step / 2, step)
        v = np.full_like(t, 0.4)
        a, b = self.UP
        m = (t >= a) & (t <= b)
        v[m] = 0.4 + 1.8 * (t[m] - a) / (b - a)
        v[(t > b) & (t < self.DN[0])] = 1.9
        c, d = self.DN
        m2 = (t >= c) & (t <= d)
        frac = (t[m2] - c) / (d - c)
        v[m2] = 1.9 - 1.5 * frac if dn_falls else 0.4 + 1.5 * frac
        i = np.zeros_like(t)
        i[m] = up_ua(v[m])
        i[m2] = -dn_ua(v[m2])
        return t, v, i

    def test_known_currents(self):
        # up 101 uA, dn 99 uA flat: 2 % apart wherever both run
        t, v, i = self.run_of(lambda x: np.full_like(x, 101.0), lambda x: np.full_like(x, 99.0))
        vu, iu, idn = pump.sweep_phases(t, v, i, self.UP, self.DN)
        self.assertAlmostEqual(vu[0], 0.4, places=6)
        self.assertAlmostEqual(vu[-1], 2.2, places=6)
        np.testing.assert_allclose(iu, 101.0)
        np.testing.assert_allclose(idn, 99.0)
        inside = (vu >= 0.85) & (vu <= 1.65)
        self.assertAlmostEqual(pump.mismatch_pct(iu, idn, inside), 2.0, places=6)

    def test_slopes_land_on_the_right_voltages(self):
        # dn rises 1 uA a volt: read back at the up ramp's voltages, not reversed in time
        t, v, i = self.run_of(lambda x: np.full_like(x, 100.0), lambda x: 100.0 + x)
        vu, iu, idn = pump.sweep_phases(t, v, i, self.UP, self.DN)
        k = np.argmin(np.abs(vu - 1.0))
        self.assertAlmostEqual(idn[k], 100.0 + vu[k], places=4)
        self.assertAlmostEqual(idn[-1], 101.9, places=4)     # held at the dn ramp's top

    def test_either_dn_direction_and_either_worse_side(self):
        for falls in (True, False):
            for up, dn in ((103.0, 100.0), (100.0, 103.0)):
                t, v, i = self.run_of(lambda x, u=up: np.full_like(x, u),
                                      lambda x, d=dn: np.full_like(x, d), dn_falls=falls)
                vu, iu, idn = pump.sweep_phases(t, v, i, self.UP, self.DN)
                self.assertAlmostEqual(pump.mismatch_pct(iu, idn, vu < 1.6), 300 / 101.5, places=6)

    def test_dn_of_the_wrong_sign_fails(self):
        t, v, i = self.run_of(lambda x: np.full_like(x, 100.0), lambda x: np.full_like(x, -100.0))
        vu, iu, idn = pump.sweep_phases(t, v, i, self.UP, self.DN)
        with self.assertRaises(pump.BenchError):
            pump.mismatch_pct(iu, idn, vu < 1.6)

    def test_garbled_or_short_run_fails(self):
        t, v, i = self.run_of(lambda x: np.full_like(x, 100.0), lambda x: np.full_like(x, 100.0))
        bad = i.copy()
        bad[300] = np.nan
        with self.assertRaises(pump.BenchError):
            pump.sweep_phases(t, v, bad, self.UP, self.DN)
        keep = t < 5e-6
        with self.assertRaises(pump.BenchError):
            pump.sweep_phases(t[keep], v[keep], i[keep], self.UP, self.DN)
        with self.assertRaises(pump.BenchError):
            pump.sweep_phases(t, v[:-1], i, self.UP, self.DN)

    def test_span_that_turns_back_fails(self):
        t, v, i = self.run_of(lambda x: np.full_like(x, 100.0), lambda x: np.full_like(x, 100.0))
        # a span that holds the whole up ramp and the step back down is no ramp
        with self.assertRaises(pump.BenchError):
            pump.sweep_phases(t, v, i, (1e-6, 3.5e-6), self.DN)


class MatchSchedule(unittest.TestCase):
    def test_spans_in_order_on_whole_ns(self):
        rows, t_end = pump.match_schedule(0.4, 2.2, 1.9)
        self.assertEqual([r[0] for r in rows], [0, 4, 7])
        last = 0.0
        for k, up, dn, swap, back in rows:
            self.assertTrue(last < up[0] < up[1] < swap < dn[0] < dn[1] < back)
            self.assertAlmostEqual(up[1] - up[0], 2.5e-6, delta=1e-15)
            # the dn ramp covers 1.5 V of the 1.8 V span at the same rate
            self.assertAlmostEqual((dn[1] - dn[0]) / (up[1] - up[0]), 1.5 / 1.8, delta=1e-3)
            for x in (*up, *dn, swap, back):
                self.assertAlmostEqual(x * 1e9, round(x * 1e9), delta=1e-6)
            last = back
        self.assertGreater(t_end, last)


def saved(deck):
    """The vectors that a deck's .save line lists (lower case); none when it saves all."""
    lines = [ln.split()[1:] for ln in deck.lower().splitlines() if ln.startswith(".save")]
    return [v for ln in lines for v in ln]


class SavedVectors(unittest.TestCase):
    """The offset and sweep decks save only what their readings read: figures from plots that
    hold those vectors alone, and a reading of any other vector would fail (FakePlot)."""
    W = {"v_lo": 0.85, "v_mid": 1.25, "v_hi": 1.65}

    def test_offsets_from_the_saved_currents(self):
        decks = {}
        n = pump.WARM + 2

        def run(deck, name):
            decks[name] = deck
            if name == "pfd_nodeset":
                names = [f"v(xp{tag}.n{k})" for tag in "lmh" for k in range(12)]
                return [FakePlot([0.0], {k: [0.5] for k in names})], ""
            # channel l gains ~1 fC a cycle, m none, h loses ~2 fC (100 uA of Icp)
            vec = {}
            for v, amp in zip(saved(deck), (1e-4, 0.0, -2e-4)):
                t, i = pulse_train(n, [[(0.1e-9, 10e-12, amp)]] * n)
                vec[v] = i
            return [FakePlot(t, vec)], ""
        out = {}
        with mock.patch.object(pump.spice, "run", run):
            pump.figures_offsets("* head", "* net", self.W, 100.0, out,
                                 levels=("v_lo", "v_mid", "v_hi"))
        self.assertEqual(saved(decks["cp_offset"]), ["i(vml)", "i(vmm)", "i(vmh)"])
        self.assertEqual(saved(decks["pfd_nodeset"]), [])
        # a 10 ps pulse on a 1 ps grid integrates to 11 ps of charge
        self.assertAlmostEqual(out["cp_offset_vlo_ps"], 11.0, places=6)
        self.assertAlmostEqual(out["cp_offset_vmid_ps"], 0.0, places=6)
        self.assertAlmostEqual(out["cp_offset_vhi_ps"], -22.0, places=6)

    def test_sweep_from_the_saved_vectors(self):
        c = {"vdd": 2.5, "vdd_logic": 1.2}
        lo, hi, top = 0.4, 2.2, 1.9
        rows, t_end = pump.match_schedule(lo, hi, top)
        decks = {}

        def run(deck, name):
            decks[name] = deck
            pw = next(ln for ln in deck.splitlines() if ln.startswith("vsw "))
            pts = np.array(pw[pw.index("(") + 1:pw.rindex(")")].split(), dtype=float)
            t = np.arange(0.0, t_end + 5e-9, 10e-9)
            v = np.interp(t, pts[0::2], pts[1::2])
            i = np.zeros_like(t)
            for _, (a, b), (c0, d), _, _ in rows:
                up, dn = (t >= a) & (t <= b), (t >= c0) & (t <= d)
                # flat 101 uA up and 99 uA dn, each falling off at its own end of the range
                i[up] = 101e-6 * np.clip((hi - v[up]) / 0.2, 0, 1)
                i[dn] = -99e-6 * np.clip((v[dn] - lo) / 0.2, 0, 1)
            return [FakePlot(t, dict(zip(saved(deck), (v, i))))], ""
        out = {}
        with mock.patch.object(pump.spice, "run", run), \
                mock.patch("builtins.print"):
            icp = pump.figures_match_sweep("* head", "* net", c, self.W, out)
        self.assertEqual(saved(decks["cp_match"]), ["v(vs)", "i(em)"])
        self.assertAlmostEqual(icp, 100.0, places=6)
        self.assertAlmostEqual(out["cp_mismatch_pct"], 2.0, places=6)
        self.assertGreater(out["cp_compl_margin_mv"], 0)


if __name__ == "__main__":
    unittest.main()
