"""Unit tests of the feedback path's readings (benches/fbpath.py)."""

import unittest

import numpy as np

from tests import _path  # noqa: F401
import fbpath

VL = 1.2
T_REF = fbpath.T_REF
T0 = 2e-9
STEP = 1e-12


def level(t, intervals):
    """VL inside any of the (start, end) intervals, else 0."""
    y = np.zeros_like(t)
    for a, b in intervals:
        y[(t >= a) & (t < b)] = VL
    return y


def pfd_waves(run=fbpath.PFD_RUN, reset=400e-12, lead_extra=0.0, lag_extra=0.0, flags=None,
              drop_up=None):
    """ref, up, dn and perr of an ideal PFD: in cycle k fb lags ref by run[k] ps; both pulses end
    reset after the later edge. lead_extra and lag_extra lengthen the leading pulse of the
    +-200 ps cycles. perr is high through cycle k + 1 for the cycles in flags (default: every
    error of 1 ns or more). drop_up removes up's pulse in that cycle."""
    n = len(run)
    t = np.arange(0.0, T0 + n * T_REF, STEP)
    ref, up, dn, perr = [], [], [], []
    if flags is None:
        flags = [k for k, e in enumerate(run) if abs(e) >= 1000]
    for k, e in enumerate(run):
        tr = T0 + k * T_REF
        tf = tr + e * 1e-12
        end = max(tr, tf) + reset
        ref.append((tr, tr + T_REF / 2))
        extra_u = lead_extra if e == 200 else 0.0
        extra_d = lag_extra if e == -200 else 0.0
        if k != drop_up:
            up.append((tr, end + extra_u))
        dn.append((tf, end + extra_d))
        if k in flags:
            perr.append((tr + T_REF, tr + 2 * T_REF))
    return t, level(t, ref), level(t, up), level(t, dn), level(t, perr)


class PfdRead(unittest.TestCase):
    def test_known_figures(self):
        out, notes = fbpath.pfd_read(*pfd_waves(), VL)
        self.assertAlmostEqual(out["pfd_reset_ps"], 400.0, delta=1.5)
        self.assertAlmostEqual(out["pfd_lead_ps"], 200.0, delta=1.5)
        self.assertAlmostEqual(out["pfd_lag_ps"], 200.0, delta=1.5)
        self.assertLess(out["pfd_gain_err_pct"], 1.0)
        self.assertEqual(out["perr_errors"], 0)
        self.assertEqual(len(notes), 4)

    def test_gain_error_either_way(self):
        # lead 230 and lag 210 ps, then lead 210 and lag 230: 15 % both times
        for lead, lag in ((30e-12, 10e-12), (10e-12, 30e-12)):
            out, _ = fbpath.pfd_read(*pfd_waves(lead_extra=lead, lag_extra=lag), VL)
            self.assertAlmostEqual(out["pfd_gain_err_pct"], 15.0, delta=1.0)

    def test_swapped_up_and_dn(self):
        t, ref, up, dn, perr = pfd_waves()
        out, _ = fbpath.pfd_read(t, ref, dn, up, perr, VL)
        self.assertAlmostEqual(out["pfd_lead_ps"], -200.0, delta=1.5)
        self.assertGreater(out["pfd_gain_err_pct"], 100.0)

    def test_reset_is_the_shortest_aligned_pulse(self):
        t, ref, up, dn, perr = pfd_waves()
        # shorten dn by 60 ps in the last aligned cycle only
        k = len(fbpath.PFD_RUN) - 1
        a = T0 + k * T_REF + 340e-12
        dn[(t >= a) & (t < a + 60e-12)] = 0.0
        out, _ = fbpath.pfd_read(t, ref, up, dn, perr, VL)
        self.assertAlmostEqual(out["pfd_reset_ps"], 340.0, delta=1.5)

    def test_wrong_flags_count(self):
        run = fbpath.PFD_RUN
        big = [k for k, e in enumerate(run) if e == 1500][0]
        small = [k for k, e in enumerate(run) if e == 500][0]
        flags = [k for k, e in enumerate(run) if abs(e) >= 1000 and k != big] + [small]
        out, _ = fbpath.pfd_read(*pfd_waves(flags=flags), VL)
        self.assertEqual(out["perr_errors"], 2)

    def test_missing_pulse(self):
        with self.assertRaises(fbpath.BenchError):
            fbpath.pfd_read(*pfd_waves(drop_up=4), VL)

    def test_truncated_run(self):
        t, ref, up, dn, perr = pfd_waves()
        keep = t < T0 + 10.5 * T_REF
        with self.assertRaises(fbpath.BenchError):
            fbpath.pfd_read(t[keep], ref[keep], up[keep], dn[keep], perr[keep], VL)

    def test_no_perr_read_past_the_end(self):
        # the run ends just after the last cycle's edge: its flag bit can't be read
        run = fbpath.PFD_RUN[:-2]
        t, ref, up, dn, perr = pfd_waves(run=run)
        keep = t < T0 + (len(run) - 1) * T_REF + 1e-9
        with self.assertRaises(fbpath.BenchError):
            fbpath.pfd_read(t[keep], ref[keep], up[keep], dn[keep], perr[keep], VL, run=run)


class Divides(unittest.TestCase):
    T = 400e-12

    def output(self, edges_every, first=25.0, t_end=100.0):
        t = np.arange(0.0, t_end * self.T, 2e-12)
        phase = ((t / self.T - first) % edges_every) < edges_every / 2
        out = np.where((t / self.T >= first) & phase, VL, 0.0)
        return t, out

    def test_divides_by_16(self):
        ok, edges = fbpath.divides(*self.output(16), self.T, VL)
        self.assertTrue(ok)
        np.testing.assert_allclose(np.diff(edges) / self.T, 16.0, atol=0.02)

    def test_wrong_counts(self):
        for n in (8, 15, 17, 32):
            ok, _ = fbpath.divides(*self.output(n), self.T, VL)
            self.assertFalse(ok, n)

    def test_no_output(self):
        t = np.arange(0.0, 100 * self.T, 2e-12)
        ok, _ = fbpath.divides(t, np.zeros_like(t), self.T, VL)
        self.assertFalse(ok)

    def test_too_few_edges(self):
        ok, _ = fbpath.divides(*self.output(16, t_end=50.0), self.T, VL)
        self.assertFalse(ok)

    def test_garbled_time(self):
        t, out = self.output(16)
        with self.assertRaises(fbpath.BenchError):
            fbpath.divides(t[::-1], out, self.T, VL)
        out[40] = np.nan
        with self.assertRaises(fbpath.BenchError):
            fbpath.divides(t, out, self.T, VL)


if __name__ == "__main__":
    unittest.main()
