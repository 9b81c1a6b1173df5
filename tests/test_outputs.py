"""Unit tests of the outputs group's mismatch readings (benches/outputs.py)."""

import unittest

import numpy as np

from tests import _path  # noqa: F401
import outputs
import waves

PERIOD = outputs.PERIOD
VL = 1.2
T0 = 4e-9


def converter_waves(delay, t_end=T0 + 6 * PERIOD, step=1e-12, mean=1.42, amp=0.07):
    """A sinusoidal input around mean and a 0 to VL square-ish output whose rising crossing of
    VL / 2 follows the input's rising crossing of its mean by delay."""
    t = np.arange(0.0, t_end, step)
    v_in = mean + amp * np.sin(2 * np.pi * t / PERIOD)
    v_out = VL / 2 * (1 + np.tanh(8 * np.sin(2 * np.pi * (t - delay) / PERIOD)))
    return t, v_in, v_out


class ConverterDelay(unittest.TestCase):
    def test_known_delay(self):
        t, v_in, v_out = converter_waves(123e-12)
        self.assertAlmostEqual(outputs.converter_delay(t, v_in, v_out, VL, T0) * 1e12, 123.0,
                               delta=0.2)

    def test_delay_past_a_period_reads_its_remainder(self):
        t, v_in, v_out = converter_waves(PERIOD + 30e-12)
        self.assertAlmostEqual(outputs.converter_delay(t, v_in, v_out, VL, T0) * 1e12, 30.0,
                               delta=0.2)

    def test_inverted_output_is_half_a_period_off(self):
        t, v_in, v_out = converter_waves(100e-12)
        d = outputs.converter_delay(t, v_in, VL - v_out, VL, T0)
        self.assertAlmostEqual(d * 1e12, 300.0, delta=0.2)

    def test_stuck_output_fails(self):
        t, v_in, _ = converter_waves(100e-12)
        with self.assertRaises(waves.WaveError):
            outputs.converter_delay(t, v_in, np.full_like(t, VL), VL, T0)

    def test_garbled_or_short_input_fails(self):
        t, v_in, v_out = converter_waves(100e-12)
        bad = v_in.copy()
        bad[len(t) // 2] = np.nan
        with self.assertRaises(waves.WaveError):
            outputs.converter_delay(t, bad, v_out, VL, T0)
        keep = t < T0 + 2 * PERIOD
        with self.assertRaises(outputs.BenchError):
            outputs.converter_delay(t[keep], v_in[keep], v_out[keep], VL, T0)


class Skew(unittest.TestCase):
    def test_sign_and_size(self):
        self.assertAlmostEqual(outputs.skew(300e-12, 312e-12) * 1e12, 12.0, places=6)
        self.assertAlmostEqual(outputs.skew(312e-12, 300e-12) * 1e12, -12.0, places=6)

    def test_pair_across_a_whole_period(self):
        # 395 ps and 5 ps (a delay of 405 ps read modulo the period) are 10 ps apart
        self.assertAlmostEqual(outputs.skew(395e-12, 5e-12) * 1e12, 10.0, places=6)
        self.assertAlmostEqual(outputs.skew(5e-12, 395e-12) * 1e12, -10.0, places=6)

    def test_worst_in_both_orders(self):
        for skews in ({"m0": (2e-12, -9e-12), "t1": (5e-12, 1e-12)},
                      {"t1": (5e-12, 1e-12), "m0": (2e-12, -9e-12)}):
            self.assertEqual(outputs.worst_skew(skews), ("m0", "e", -9e-12))

    def test_missing_or_garbled_skews_fail(self):
        with self.assertRaises(outputs.BenchError):
            outputs.worst_skew({})
        with self.assertRaises(outputs.BenchError):
            outputs.worst_skew({"m0": (1e-12, float("nan"))})



def buffer_wave(delay, duty=0.5, low=0.0, high=VL, edge=40e-12, step=1e-12, t_end=None):
    """A trapezoid clock from low to high, period PERIOD, rising through its middle at
    T0 + delay + k PERIOD, high for duty of the period, linear edges of edge (0-100 %)."""
    t_end = t_end or T0 + (outputs.N_MEAS + 1) * PERIOD
    t = np.arange(0.0, t_end, step)
    ph = ((t - T0 - delay + edge / 2) % PERIOD)
    hi_len = duty * PERIOD
    rise = np.clip(ph / edge, 0, 1)
    fall = np.clip((ph - hi_len) / edge, 0, 1)
    return t, low + (high - low) * (rise - fall)


class BufferReading(unittest.TestCase):
    T1 = T0 + outputs.N_MEAS * PERIOD
    IN_RISE = T0 + PERIOD * np.arange(outputs.N_MEAS - 1)

    def read(self, t, v):
        return outputs.buffer_reading(t, v, VL, T0, self.T1, self.IN_RISE)

    def test_known_clock(self):
        t, v = buffer_wave(100e-12)
        r = self.read(t, v)
        self.assertTrue(r["switches"])
        self.assertAlmostEqual(r["swing_pct"], 100.0, delta=0.1)
        self.assertAlmostEqual(r["duty_pct"], 50.0, delta=0.2)
        self.assertAlmostEqual(r["edge"] * 1e12, 24.0, delta=1.0)      # 60 % of a 40 ps ramp
        self.assertAlmostEqual(r["delay"] * 1e12, 100.0, delta=0.5)

    def test_short_swing(self):
        # the low level of a buffer whose low phases are too short to reach the rail
        t, v = buffer_wave(100e-12, low=0.53)
        r = self.read(t, v)
        self.assertTrue(r["switches"])
        self.assertAlmostEqual(r["swing_pct"], 100 * (VL - 0.53) / VL, delta=0.1)
        self.assertTrue(np.isnan(r["edge"]))       # never reaches 20 % of vdd_logic

    def test_duty_either_way(self):
        for duty in (0.8, 0.2):
            t, v = buffer_wave(100e-12, duty=duty)
            r = self.read(t, v)
            self.assertAlmostEqual(r["duty_pct"], 100 * duty, delta=0.3)
            self.assertAlmostEqual(abs(r["duty_pct"] - 50), 30.0, delta=0.3)

    def test_stuck_output(self):
        t = np.arange(0.0, self.T1 + PERIOD, 1e-12)
        v = 1.15 + 0.03 * np.sin(2 * np.pi * t / PERIOD)
        r = self.read(t, v)
        self.assertFalse(r["switches"])
        self.assertAlmostEqual(r["swing_pct"], 100 * 0.06 / VL, delta=0.05)
        self.assertTrue(np.isnan(r["delay"]) and np.isnan(r["duty_pct"]))

    def test_garbled_or_short_output_fails(self):
        t, v = buffer_wave(100e-12)
        bad = v.copy()
        bad[len(v) // 2] = np.nan
        with self.assertRaises(outputs.BenchError):
            self.read(t, bad)
        keep = t < self.T1 - PERIOD
        with self.assertRaises(outputs.BenchError):
            self.read(t[keep], v[keep])


if __name__ == "__main__":
    unittest.main()
