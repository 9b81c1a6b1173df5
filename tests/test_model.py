"""Unit tests of the phase-domain model (model/) and the model bench's own measurements."""

import contextlib
import importlib.util
import io
import math
import sys
import tempfile
import threading
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))          # the package model/, ahead of benches/model.py
from model import lock, noise  # noqa: E402
from model.loop import Loop, delay_from_lag, integrate_jitter  # noqa: E402
from tests import _path  # noqa: E402,F401



def bench_module():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


# the plan's loop (Tamsel architecture, Loop and noise budget): ~5.8 MHz, ~0.9 dB, ~69 degrees
PLAN = dict(icp=100e-6, gain=1.0, r=6e3, c1=48e-12, c2=1.6e-12, kvco=0.7e9)


class LoopFigures(unittest.TestCase):
    def test_plan_loop(self):
        lp = Loop(**PLAN)
        self.assertAlmostEqual(lp.bandwidth_hz() / 1e6, 5.73, delta=0.1)
        self.assertAlmostEqual(lp.peaking_db(), 0.90, delta=0.05)
        self.assertAlmostEqual(lp.phase_margin_deg(), 69.0, delta=1.0)

    def test_gain_moves_bandwidth_up(self):
        lo = Loop(**{**PLAN, "icp": 60e-6}).bandwidth_hz()
        hi = Loop(**{**PLAN, "icp": 150e-6}).bandwidth_hz()
        self.assertLess(lo, Loop(**PLAN).bandwidth_hz())
        self.assertGreater(hi, Loop(**PLAN).bandwidth_hz())
        self.assertGreater(hi / lo, 1.8)

    def test_closed_loop_is_one_at_dc(self):
        self.assertAlmostEqual(abs(Loop(**PLAN).closed_loop(1.0)), 1.0, places=6)

    def test_edge_response_follows_the_step_both_signs(self):
        lp = Loop(**PLAN)
        up = lp.edge_response(100e-12, 400)
        dn = lp.edge_response(-100e-12, 400)
        self.assertEqual(up[0], 0.0)
        self.assertAlmostEqual(up[-1], 100e-12, delta=2e-12)
        np.testing.assert_allclose(dn, -up, atol=0.5e-12)   # the pulse sits earlier or later
        self.assertGreater(up.max(), 100e-12)          # it peaks past the step

    def test_edge_response_matches_the_linear_loop(self):
        """A 1 ps step, with the loop far below f_ref: the edges follow the s-domain step."""
        lp = Loop(**PLAN)
        got = lp.edge_response(1e-12, 40) / 1e-12
        # the s-domain step response of H, sampled at the reference edges
        from scipy import signal
        s = 2 * np.pi
        cs = lp.c1 * lp.c2 / (lp.c1 + lp.c2)
        k = lp.gain * lp.icp * lp.kvco / lp.n / (lp.c1 + lp.c2)
        num = k * np.array([lp.r * lp.c1, 1.0])
        den = np.polyadd(np.array([lp.r * cs, 1.0, 0.0, 0.0]), num)
        t = np.arange(40) / lp.f_ref
        _, y = signal.step((num, den), T=t)
        del s
        np.testing.assert_allclose(got[1:], y[1:], atol=0.05)

    def test_bad_parameters_fail(self):
        with self.assertRaises(ValueError):
            Loop(**{**PLAN, "c1": 0.0})


def linear_edges(lp, step_s, cycles, dt=0.02e-9):
    """The continuous loop (mean pump current gain Icp e f_ref) with its V_CTRL delay, by small
    steps: the feedback edge's displacement (s) at each reference edge."""
    a, b = lp._state()
    n_delay = int(round(lp.delay_s / dt))
    per = int(round(1 / lp.f_ref / dt))
    x = np.zeros(3)
    hist = [0.0] * (n_delay + 1)                  # vctrl, n_delay steps back
    out = []
    for i in range(cycles * per):
        if i % per == 0:
            out.append(-x[2] / (lp.n * lp.f_ref))
        d = -x[2] / (lp.n * lp.f_ref)
        u = -lp.gain * lp.icp * lp.f_ref * (step_s - d)
        v_seen = hist[0]
        dx = a[:2, :2] @ x[:2] + b[:2] * u
        x = x + dt * np.array([dx[0], dx[1], lp.kvco * v_seen])
        hist = hist[1:] + [x[1]]
    return np.array(out)


class Delay(unittest.TestCase):
    def test_a_known_delay_gives_the_known_phase(self):
        tau = 10e-9
        lp0, lp1 = Loop(**PLAN), Loop(**PLAN, delay_s=tau)
        for f in (1e5, 2e6, 6e6, 20e6):
            lag = np.degrees(np.angle(lp0.open_loop(f) / lp1.open_loop(f)))
            self.assertAlmostEqual(lag, (360 * f * tau + 180) % 360 - 180, places=6)
            self.assertAlmostEqual(abs(lp1.open_loop(f)), abs(lp0.open_loop(f)), places=9)

    def test_the_delay_takes_its_lag_off_the_margin(self):
        lp0, lp1 = Loop(**PLAN), Loop(**PLAN, delay_s=10e-9)
        f = np.logspace(5, 8, 3000)
        fc = f[np.argmin(np.abs(np.abs(lp0.open_loop(f)) - 1))]
        self.assertAlmostEqual(lp0.phase_margin_deg() - lp1.phase_margin_deg(),
                               360 * fc * 10e-9, delta=0.2)
        self.assertGreater(lp1.peaking_db(), lp0.peaking_db() + 0.2)

    def test_the_contract_call_has_no_delay(self):
        lp = Loop(1e-4, 1.0, 6e3, 48e-12, 1.6e-12, 0.7e9)
        self.assertEqual(lp.delay_s, 0.0)

    def test_edge_response_with_delay_matches_the_linear_loop(self):
        """A 1 ps step, the plan's loop slowed fourfold (R x 4, Icp / 16) and a 40 ns delay (six
        reference periods): the edges follow the continuous loop with the same delay."""
        slow = {**PLAN, "r": PLAN["r"] * 4, "icp": PLAN["icp"] / 16}
        for tau in (0.0, 40e-9):
            lp = Loop(**slow, delay_s=tau)
            got = lp.edge_response(1e-12, 160) / 1e-12
            want = linear_edges(lp, 1.0, 160)
            np.testing.assert_allclose(got[1:], want[1:], atol=0.025)
        free = Loop(**slow).edge_response(1e-12, 160) / 1e-12
        self.assertGreater(np.abs(got - free).max(), 0.15)   # the delay shows

    def test_delay_from_a_delays_lag(self):
        self.assertAlmostEqual(delay_from_lag(21.6, 1.0, 6e6), 10e-9, delta=1e-15)
        self.assertAlmostEqual(delay_from_lag(21.4, 0.984, 6e6), 21.4 / 360 / 6e6, delta=1e-15)
        self.assertEqual(delay_from_lag(0.0, 1.0, 6e6), 0.0)

    def test_a_poles_lag_is_not_a_delay(self):
        lag = 21.6
        with self.assertRaises(ValueError):
            delay_from_lag(lag, math.cos(math.radians(lag)), 6e6)

    def test_a_small_lag_with_a_small_gain_drop_is_a_delay(self):
        # ff -40 C as bench model measured it from 125 C (2026-12-21): within 1 % of either
        self.assertAlmostEqual(delay_from_lag(10.80, 0.9911, 6e6), 10.80 / 360 / 6e6, delta=1e-15)

    def test_a_lead_or_no_measurement_fails(self):
        for args in ((-2.0, 1.0, 6e6), (95.0, 1.0, 6e6), (float("nan"), 1.0, 6e6),
                     (20.0, 1.0, 0.0)):
            with self.assertRaises(ValueError):
                delay_from_lag(*args)


class Jitter(unittest.TestCase):
    def test_flat_noise_known_answer(self):
        f = np.logspace(4, math.log10(40e6), 200)
        s = np.full_like(f, 1e-12)
        want = math.sqrt(1e-12 * (40e6 - 10e3)) / (2 * math.pi * 2.5e9)
        self.assertAlmostEqual(integrate_jitter(f, s) / want, 1.0, places=4)

    def test_total_is_rss(self):
        f = np.logspace(4, math.log10(40e6), 50)
        out = noise.jitter_by_source(f, {"a": np.full_like(f, 1e-12), "b": np.full_like(f, 4e-12)})
        self.assertAlmostEqual(out["total"] / math.hypot(out["a"], out["b"]), 1.0, places=9)
        self.assertAlmostEqual(out["b"] / out["a"], 2.0, places=6)

    def test_too_few_points_fail(self):
        with self.assertRaises(ValueError):
            integrate_jitter([1e3, 2e3], [1, 1])

    def test_missing_source_fails(self):
        with self.assertRaises(KeyError):
            noise.output_noise(Loop(**PLAN), np.logspace(4, 7, 10), {})

    def test_vco_noise_is_high_passed_and_reference_noise_low_passed(self):
        lp = Loop(**PLAN)
        f = np.array([1e4, 1e8 / 2])
        self.assertLess(abs(lp.error_tf(f[0])), 0.01)
        self.assertGreater(abs(lp.error_tf(f[1])), 0.95)
        self.assertGreater(abs(lp.closed_loop(f[0])), 0.99)


K = {"SEARCH_TARGET": 128, "NO_BAND_MARGIN": 5, "TRIM_NOMINAL": 29, "LOCK_CLEAN_REF": 256}


class Search(unittest.TestCase):
    def test_picks_the_nearest_band_rising_counts(self):
        band, count, no_band, n = lock.search(lambda c: 100 + 4 * c, K)
        self.assertEqual((band, count, no_band), (7, 128, False))
        self.assertLessEqual(n, 5)

    def test_closest_band_check_goes_up(self):
        # code 6 counts 125, code 7 counts 129: 7 is nearer
        band, count, _, _ = lock.search(lambda c: 101 + 4 * c if c < 7 else 101 + 4 * c + 0, K)
        self.assertEqual((band, count), (7, 129))

    def test_closest_band_check_stays(self):
        band, count, _, _ = lock.search(lambda c: 103 + 4 * c, K)     # 6: 127, 7: 131
        self.assertEqual((band, count), (6, 127))

    def test_no_band(self):
        self.assertTrue(lock.search(lambda c: 20 + c, K)[2])
        self.assertTrue(lock.search(lambda c: 300 + c, K)[2])

    def test_trim_code(self):
        self.assertEqual(lock.trim_code(29, K), 4)
        self.assertEqual(lock.trim_code(33, K), 3)
        self.assertEqual(lock.trim_code(25, K), 5)
        self.assertEqual(lock.trim_code(5, K), 7)
        self.assertEqual(lock.trim_code(200, K), 0)
        with self.assertRaises(lock.LockError):
            lock.trim_code(0, K)


class RtlConstants(unittest.TestCase):
    def test_reads_and_misses(self):
        with tempfile.TemporaryDirectory() as d:
            p = Path(d) / "c.sv"
            p.write_text("  localparam int BIAS_CLK = 64;\n  localparam int SETTLE_REF = 16;\n")
            self.assertEqual(lock.rtl_constants(p, ("BIAS_CLK", "SETTLE_REF")),
                             {"BIAS_CLK": 64, "SETTLE_REF": 16})
            with self.assertRaises(lock.LockError):
                lock.rtl_constants(p, ("BIAS_CLK", "COUNT_REF"))
            with self.assertRaises(lock.LockError):
                lock.rtl_constants(Path(d) / "none.sv")


class Acquisition(unittest.TestCase):
    def make(self, i_pump):
        f0, kv, vl = 2.5e9, 0.77e9, 1.2722
        return lock.Acquisition(lambda v: f0 + kv * (v - vl), i_pump, 6e3, 48e-12, 1.6e-12,
                                0.85e-9)

    def test_locks_from_v_mid(self):
        cyc, trace = self.make(90e-6).run(1.25, 0.3, K)
        self.assertGreaterEqual(cyc, 256)
        self.assertLess(cyc, 600)
        self.assertAlmostEqual(trace[-1], 1.2722, delta=2e-3)

    def test_a_loop_that_does_nothing_never_locks(self):
        with self.assertRaises(lock.LockError):
            self.make(0.0).run(1.25, 0.3, K, max_cycles=800)

    def test_the_oscillator_follows_late(self):
        f0, kv, vl = 2.5e9, 0.77e9, 1.2722

        def acq(d):
            return lock.Acquisition(lambda v: f0 + kv * (v - vl), 90e-6, 6e3, 48e-12, 1.6e-12,
                                    0.85e-9, delay_s=d)
        self.assertEqual(acq(0.0).run(1.25, 0.3, K)[0], self.make(90e-6).run(1.25, 0.3, K)[0])
        cyc, trace = acq(40e-9).run(1.25, 0.3, K)
        self.assertGreater(cyc, self.make(90e-6).run(1.25, 0.3, K)[0] + 20)   # it rings longer
        self.assertAlmostEqual(trace[-1], vl, delta=2e-3)
        with self.assertRaises(lock.LockError):
            acq(-1e-9)


class FakePlot:
    def __init__(self, data):
        self.data = data
        self.variables = list(data)

    def __getitem__(self, k):
        return self.data[k]

    def __len__(self):
        return len(next(iter(self.data.values())))


class AcPlot(FakePlot):
    def __contains__(self, k):
        return k in self.data


class CtrlLag(unittest.TestCase):
    def ac(self, h_of_s):
        f = np.logspace(4, math.log10(4e7), 37)
        return [AcPlot({"frequency": f + 0j, "v(probe)": 0.8e9 * h_of_s(2j * np.pi * f)})]

    def test_a_delay_read_at_6_mhz(self):
        got = bench_module().ctrl_lag(self.ac(lambda s: np.exp(-s * 8e-9)))
        # read between points 10 a decade apart, in log f, as osc.ctrl_noise reads it
        self.assertAlmostEqual(got["delay_s"] / 8e-9, 1.0, delta=5e-3)
        self.assertAlmostEqual(got["lag_deg"], 360 * 6e6 * 8e-9, delta=0.1)
        self.assertAlmostEqual(got["gain_rel"], 1.0, places=9)

    def test_a_pole_is_not_taken_for_a_delay(self):
        with self.assertRaises(ValueError):
            bench_module().ctrl_lag(self.ac(lambda s: 1 / (1 + s * 12e-9)))   # 24 deg, 0.91

    def test_no_ac_fails(self):
        mb = bench_module()
        with self.assertRaises(mb.ModelError):
            mb.ctrl_lag([AcPlot({"frequency": np.array([1e4]), "inoise_spectrum": [1.0]})])


class DeviceSplit(unittest.TestCase):
    def test_groups_add_up(self):
        mb = bench_module()
        a, b = np.array([3.0, 3.0]), np.array([4.0, 4.0])
        p = FakePlot({"frequency": np.array([1.0, 2.0]), "onoise_n.xbias.xm1.n": a,
                      "onoise_n.xbias.xm1.n_idid": a, "onoise_n.xrep.xm2.n": b,
                      "onoise_n.xrep.xm2.n_idid": b, "onoise_spectrum": np.array([5.0, 5.0])})
        out, total = mb.device_split(p, {"bias": lambda d: ".xbias." in d, "rest": lambda d: True})
        np.testing.assert_allclose(out["bias"], 9.0)
        np.testing.assert_allclose(out["rest"], 16.0)

    def test_a_missing_device_fails(self):
        mb = bench_module()
        a = np.array([3.0])
        p = FakePlot({"frequency": np.array([1.0]), "onoise_r1": a, "onoise_r1_thermal": a,
                      "onoise_spectrum": np.array([5.0])})
        with self.assertRaises(mb.ModelError):
            mb.device_split(p, {"all": lambda d: True})


class IsfFit(unittest.TestCase):
    """Synthetic array outputs whose edges step by known shifts at the kicks."""

    def run_fit(self, shifts):
        mb = bench_module()
        f0, n_kick = 2.5e9, len(shifts)
        t_per = 1 / f0
        t = np.arange(0, 5e-9 + (n_kick + 1) * 1.1 * t_per, 1e-12)
        kicks = [(5e-9 + k * 1.1 * t_per, "x") for k in range(n_kick)]
        delay = np.zeros_like(t)
        for (tk, _), sh in zip(kicks, shifts):
            delay += sh * (t > tk + 0.3 * t_per)
        data = {"time": t}
        for k in range(30):
            data[f"v(ph{k})"] = np.sin(2 * np.pi * (f0 * (t - delay) - k / 30))
        data["v(xarr.l00p)"] = np.sin(2 * np.pi * f0 * (t - delay) - 0.3)
        data["v(xarr.l00n)"] = -data["v(xarr.l00p)"]
        return mb, mb.isf_fit(FakePlot(data), kicks, t_per, t_lo=4.2e-9)

    def test_recovers_the_shifts_in_both_orders(self):
        sh = np.array([1e-12, -2e-12, 0.5e-12, 3e-12, -1e-12, 0.2e-12])
        for order in (sh, sh[::-1]):
            mb, fit = self.run_fit(order)
            np.testing.assert_allclose(fit["shifts"], order, atol=0.02e-12)
            np.testing.assert_allclose(fit["load"][1], -order[0::2] / mb.Q_KICK, rtol=0.05,
                                       atol=20)
            self.assertAlmostEqual(fit["period"] * 2.5e9, 1.0, places=4)

    def test_a_dead_array_fails(self):
        mb = bench_module()
        t = np.arange(0, 8e-9, 1e-12)
        data = {"time": t}
        for k in range(30):
            data[f"v(ph{k})"] = np.full_like(t, 0.1)
        data["v(xarr.l00p)"] = data["v(xarr.l00n)"] = np.zeros_like(t)
        with self.assertRaises((mb.ModelError, mb.waves.WaveError)):
            mb.isf_fit(FakePlot(data), [(5e-9, "x"), (5.4e-9, "x")], 0.4e-9, t_lo=4.2e-9)


class OscillatorFit(unittest.TestCase):
    """The model bench's f(iband) fit and its search, trim and lock point on it."""

    LEVELS = (1.05, 1.25, 1.45)

    @staticmethod
    def ibands():
        # 4.5 % a code, +-20 % over the window: the first cut's shape
        return {(b, v): 400e-6 * 1.075 ** b * (1 + (v - 1.25)) for b in range(16)
                for v in OscillatorFit.LEVELS}

    def test_power_law_known_answer(self):
        mb = bench_module()
        law = lambda i: 2.5e9 * (i / 500e-6) ** 0.6  # noqa: E731
        for pts in ((300e-6, 700e-6), (300e-6, 450e-6, 700e-6)):
            fit = mb.log_fit({i: law(i) for i in pts})
            for i in (350e-6, 600e-6, 250e-6, 800e-6):       # inside, and straight beyond
                self.assertAlmostEqual(float(fit(i)) / law(i), 1.0, places=9)

    def test_two_runs_at_one_iband_fail(self):
        mb = bench_module()
        with self.assertRaises(mb.ModelError):
            mb.log_fit({500e-6: 2.5e9})

    def test_iband_at_the_levels_and_between(self):
        mb = bench_module()
        ib = self.ibands()
        self.assertAlmostEqual(mb.iband_at(ib, self.LEVELS, 3, 1.45), ib[(3, 1.45)], places=12)
        self.assertAlmostEqual(mb.iband_at(ib, self.LEVELS, 3, 1.35),
                               0.5 * (ib[(3, 1.25)] + ib[(3, 1.45)]), places=12)

    def test_search_trim_and_lock_point(self):
        mb = bench_module()
        mb.K = lock.rtl_constants()
        ib = self.ibands()
        # band 6 runs 2.51 GHz at V_MID (count 128, band 7 counts 134): the law's reference
        i_ref = ib[(6, 1.25)] * (2.5 / 2.51) ** (1 / 0.6)
        law = lambda i: 2.5e9 * (np.asarray(i) / i_ref) ** 0.6  # noqa: E731
        cal = mb.calibrate(law, ib, self.LEVELS, {"v_lo": 0.85, "v_hi": 1.65})
        self.assertEqual((cal["band"], cal["count"]), (6, 128))
        self.assertEqual(cal["counts"][7], 134)
        self.assertFalse(cal["no_band"])
        # V_CTRL at 2.5 GHz: iband at i_ref, linear in V at i(1.25 V) a volt
        self.assertAlmostEqual(cal["v_lock"], 1.25 + (i_ref / ib[(6, 1.25)] - 1), delta=1e-3)
        # Kvco: 0.6 f / iband x diband/dV
        kv = 0.6 * 2.5e9 / i_ref * ib[(6, 1.25)]
        self.assertAlmostEqual(cal["kvco"] / kv, 1.0, delta=0.01)
        self.assertEqual(cal["diff"], mb.fbclk_edges(cal["f"][2]) - mb.fbclk_edges(cal["f"][0]))

    def test_line_slopes_known_answer(self):
        mb = bench_module()
        hold, levels = mb.osc.T_HOLD, self.LEVELS
        t = np.arange(0, 48 * hold + 1e-12, 0.2e-9)
        # each point's values hold until 0.1 ns after its hold ends, as the code's edge does
        k = np.clip(np.floor((t - 0.1e-9) / hold).astype(int), 0, 47)
        v = np.array(levels)[k // 16]
        vbn = 0.6 + 0.01 * (k % 16) + 0.2 * v                 # 0.2 V/V, every band
        vbp = 1.5 - 0.3 * v + 0.5 * (v - 1.25) ** 2
        data = {"time": t, "v(vbp)": vbp}
        data.update({f"v(vbn{i})": vbn + 0.001 * (i - 2) for i in range(5)})
        out = mb.line_slopes(FakePlot(data), levels, 7, 1.35)
        self.assertAlmostEqual(out["vbn"], 0.2, places=6)
        self.assertAlmostEqual(out["vbp"], -0.3 + 1.0 * 0.1, places=6)


class BufferCells(unittest.TestCase):
    SCHEMATIC = (".subckt array ph0 ph15 vbp vbn0 vdda vss\n"
                 "xb00 l02n l02p l41n l41p l00p l00n ph0 ph15 vbp vbn0 vdda vss abuf\n"
                 ".ends array\n")
    ABUF = ".subckt abuf inp inn cp cn lp ln outp outn vbp vbn vdda vss\n.ends abuf\n"
    FLAT = (".subckt array ph0 ph15 vbp vbn0 vdda vss\n"
            "Xb00_xqf1 vdda l00p ph0 vss npn13g2 nx=1\n.ends array\n")

    def test_schematic_keeps_its_own_buffer(self):
        mb = bench_module()
        net, said = mb.buffer_cells(self.SCHEMATIC + self.ABUF)
        self.assertEqual(net, self.SCHEMATIC + self.ABUF)
        self.assertIn("netlist", said)

    def test_extracted_array_takes_the_buffer_schematic(self):
        mb = bench_module()
        net, said = mb.buffer_cells(self.FLAT)
        self.assertTrue(net.startswith(self.FLAT))
        self.assertIn(f".include {ROOT / 'cells' / 'abuf.spice'}", net)

    def test_schematic_array_without_its_buffer_fails(self):
        mb = bench_module()
        with self.assertRaises(mb.ModelError):
            mb.buffer_cells(self.SCHEMATIC)


class OtherWindow(unittest.TestCase):
    HERE = {"ref_lo": 0.85, "ref_hi": 1.65, "v_a": 1.05, "v_b": 1.45, "v_mid_held": 1.25}

    def test_offsets_carry_over(self):
        mb = bench_module()
        w0 = {"v_lo": 0.848, "v_hi": 1.653}
        there = {"ref_lo": 0.851, "ref_hi": 1.649, "v_a": 1.04, "v_b": 1.44, "v_mid_held": 1.25}
        w1 = mb.other_window(w0, self.HERE, there)
        self.assertAlmostEqual(w1["v_lo"], 0.849, places=9)
        self.assertAlmostEqual(w1["v_hi"], 1.652, places=9)
        self.assertAlmostEqual(w1["v_mid"], 1.2505, places=9)
        self.assertEqual((w1["v_a"], w1["v_b"]), (1.04, 1.44))

    def test_levels_out_of_order_fail(self):
        mb = bench_module()
        there = dict(self.HERE, v_a=1.50)
        with self.assertRaises(mb.ModelError):
            mb.other_window({"v_lo": 0.85, "v_hi": 1.65}, self.HERE, there)


class HeldLevels(unittest.TestCase):
    """held_levels reads the plot of the same deck already run (window.measure's held deck),
    and runs its own where that deck differs."""
    VL = 1.2
    PLOT = FakePlot({"v(s0)": np.array([0, VL, 0, VL]), "v(s1)": np.array([0, 0, VL, VL]),
                     "v(vctrl)": np.array([1.25, 1.05, 1.45, 1.3]),
                     "v(v_lo)": np.array([0.85, 0.86, 0.87, 0.88]),
                     "v(v_hi)": np.array([1.65, 1.66, 1.67, 1.68])})

    def levels(self, ran_text):
        mb = bench_module()
        runs = []

        def run(deck, name, *_a, **_k):
            runs.append(deck)
            return [self.PLOT], ""
        saved = mb.spice.run, mb.spice.read_raw
        mb.spice.run, mb.spice.read_raw = run, lambda _p: [self.PLOT]
        try:
            with tempfile.TemporaryDirectory() as d:
                ran = Path(d) / "window_held.sp"
                if ran_text is None:        # the deck as held_levels writes it, to learn it
                    mb.held_levels("* h", "* n", {"vdd_logic": self.VL}, "here")
                    return runs[0]
                ran.write_text(ran_text)
                got = mb.held_levels("* h", "* n", {"vdd_logic": self.VL}, "here", ran=ran)
        finally:
            mb.spice.run, mb.spice.read_raw = saved
        self.assertEqual((got["v_mid_held"], got["v_a"], got["v_b"]), (1.25, 1.05, 1.45))
        self.assertEqual((got["ref_lo"], got["ref_hi"]), (0.85, 1.65))
        return runs

    def test_the_same_deck_is_read_not_run(self):
        own = self.levels(None).splitlines()
        other = ["* another title"] + own[1:-2] + [".save v(s1) v(s0) v(v_hi) v(v_lo) v(vctrl)",
                                                   "", own[-1]]
        self.assertEqual(self.levels("\n".join(other)), [])

    def test_another_deck_is_run_again(self):
        own = self.levels(None).replace("cvctrl vctrl 0 1p", "cvctrl vctrl 0 2p")
        self.assertEqual(len(self.levels(own)), 1)


class PfdDeck(unittest.TestCase):
    """The PFD run stops a reference cycle after perr sets, its operating point without the
    direct attempt."""

    def test_the_deck_stops_after_the_flag(self):
        mb = bench_module()
        decks = []

        def keep(deck, name, *_a, **_k):
            decks.append((deck, name))
            raise mb.ModelError("deck kept")
        saved, mb.spice.run = mb.spice.run, keep
        try:
            with self.assertRaises(mb.ModelError):
                mb.pfd_figures("", "", {"vdd_logic": 1.2, "vdd": 2.5}, 3, 1.25, "this")
        finally:
            mb.spice.run = saved
        deck, name = decks[0]
        self.assertEqual(name, "pfd_this")
        for line in ("stop when v(eg) > 0.6000", "  resume", ".options noopiter",
                     "write pfd_this.raw i(vmg) v(eg) v(xcg.ul) v(xcg.dl) v(vcg)"):
            self.assertIn(line, deck.splitlines())
        self.assertIn("+ 6.4e-09", deck)


class SideRuns(unittest.TestCase):
    """Runs side by side: their log lines where the bench takes their values, and the first
    failure fails the bench with its own message."""

    def setUp(self):
        self.mb = bench_module()
        self.addCleanup(self.mb.spice._STOPPED.clear)    # stop_all holds for the process

    def printed(self, fn):
        out = io.StringIO()
        with contextlib.redirect_stdout(out):
            fn()
        return out.getvalue().splitlines()

    def test_lines_come_where_the_value_is_taken(self):
        mb = self.mb

        def slow():
            mb.log("side: first")
            mb.log("side: second")
            return 7

        def bench():
            side = mb.Side(slow)
            mb.log("bench: before")
            self.assertEqual(side.result(), 7)
            mb.log("bench: after")
        self.assertEqual(self.printed(bench), ["# bench: before", "# side: first",
                                               "# side: second", "# bench: after"])

    def test_a_side_taking_another_holds_its_lines(self):
        mb = self.mb

        def bench():
            inner = mb.Side(lambda: mb.log("inner") or 1)
            outer = mb.Side(lambda: (mb.log("outer"), inner.result() + 1)[1])
            mb.log("bench")
            self.assertEqual(outer.result(), 2)
        self.assertEqual(self.printed(bench), ["# bench", "# outer", "# inner"])

    def test_the_first_failure_is_raised_in_every_run_it_stopped(self):
        mb = self.mb
        failed = threading.Event()

        def bad():
            raise mb.ModelError("pump code 3: the pump is not running")

        def stopped():
            failed.wait(5)
            raise mb.spice.SpiceError("ngspice exited -9")
        first = mb.Side(bad)
        first._thread.join()
        failed.set()
        second = mb.Side(stopped)
        self.assertTrue(mb.spice._STOPPED.is_set())
        for side in (second, first):
            with self.assertRaisesRegex(mb.ModelError, "not running"):
                side.result()
        own = mb.spice.SpiceError("ngspice exited -9")
        self.assertIn("not running", str(mb.first_failure(own)))

    def test_without_a_side_failure_the_own_error_stands(self):
        own = self.mb.ModelError("no band")
        self.assertIs(self.mb.first_failure(own), own)

    def test_a_moot_run_drops_its_lines_not_its_failure(self):
        mb = self.mb
        quiet = mb.Side(lambda: mb.log("moot") or 1)
        self.assertEqual(self.printed(quiet.drop), [])

        def bad():
            raise mb.osc.OscError("too few rising edges")
        with self.assertRaisesRegex(mb.osc.OscError, "rising edges"):
            mb.Side(bad).drop()


class KluRetry(unittest.TestCase):
    """A deck whose operating point fails with KLU runs once more with the plain options."""

    def retry(self, failure):
        mb = bench_module()
        seen = []

        def run(extra):
            seen.append(list(extra))
            if failure and extra == mb.KLU:
                raise mb.spice.SpiceError(f"ngspice reported on isf.sp: {failure}")
            return "plot"

        with contextlib.redirect_stdout(io.StringIO()) as out:
            got = mb.without_klu_on_op_failure(run, "isf")
        return mb, got, seen, out.getvalue()

    def test_klu_when_it_holds(self):
        mb, got, seen, out = self.retry(None)
        self.assertEqual((got, seen, out), ("plot", [mb.KLU], ""))

    def test_either_op_failure_runs_again(self):
        for words in ("Transient op failed, timestep too small",
                      "DC operating point could not be simulated"):
            mb, got, seen, out = self.retry(words)
            self.assertEqual((got, seen), ("plot", [mb.KLU, [mb.OP]]))
            self.assertIn("isf: the operating point failed with KLU", out)

    def test_other_failures_stop(self):
        mb = bench_module()
        with self.assertRaises(mb.spice.SpiceError):
            self.retry("timestep too small")


if __name__ == "__main__":
    unittest.main()

