"""Unit tests of the waveform measurements that the benches use (benches/waves.py)."""

import unittest

import numpy as np

from tests import _path  # noqa: F401
import waves


def sine(f, t_end, steps_per_cycle=50, phase=0.0, amp=0.5, offset=0.0):
    t = np.arange(0.0, t_end, 1.0 / (f * steps_per_cycle))
    return t, offset + amp * np.sin(2 * np.pi * f * t + phase)


class Crossings(unittest.TestCase):
    def test_rising_edges_of_a_sine(self):
        t, v = sine(2.5e9, 4e-9)
        tc = waves.crossings(t, v, 0.0, "rise")
        # a sine starting at 0 going up: rising crossings at k * T (the first sample is 0 and
        # is not a crossing from below), so 1, 2, ... 9 periods in 4 ns
        self.assertEqual(tc.size, 9)
        np.testing.assert_allclose(np.diff(tc), 400e-12, rtol=1e-6)

    def test_falling_and_both(self):
        t, v = sine(1e9, 5e-9)
        self.assertEqual(waves.crossings(t, v, 0.0, "fall").size, 5)
        self.assertEqual(waves.crossings(t, v, 0.0, "both").size, 9)

    def test_interpolation_is_exact_on_a_ramp(self):
        t = np.array([0.0, 1.0, 2.0, 3.0])
        v = np.array([-1.0, -0.5, 0.5, 1.0])
        self.assertAlmostEqual(waves.crossings(t, v, 0.0)[0], 1.5)
        self.assertAlmostEqual(waves.crossings(t, v, 0.75)[0], 2.5)

    def test_never_crosses_is_an_error(self):
        t, v = sine(1e9, 5e-9, offset=2.0)
        with self.assertRaises(waves.WaveError):
            waves.crossings(t, v, 0.0)

    def test_window_without_edges_is_an_error(self):
        t, v = sine(1e9, 5e-9)
        with self.assertRaises(waves.WaveError):
            waves.crossings(t, v, 0.0, t_from=4.9e-9)

    def test_empty_and_truncated_inputs_are_errors(self):
        with self.assertRaises(waves.WaveError):
            waves.crossings([], [], 0.0)
        with self.assertRaises(waves.WaveError):
            waves.crossings([0.0, 1.0], [0.0, 1.0], 0.5)
        with self.assertRaises(waves.WaveError):
            waves.crossings([0.0, 1.0, 2.0], [0.0, 1.0], 0.5)

    def test_nan_and_backward_time_are_errors(self):
        with self.assertRaises(waves.WaveError):
            waves.crossings([0.0, 1.0, 2.0], [0.0, np.nan, 1.0], 0.5)
        with self.assertRaises(waves.WaveError):
            waves.crossings([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], 0.5)


class Frequency(unittest.TestCase):
    def test_frequency_of_a_sine(self):
        for f in (156.25e6, 2.5e9, 3.1e9):
            t, v = sine(f, 20 / f)
            self.assertAlmostEqual(waves.frequency(t, v) / f, 1.0, places=6)

    def test_frequency_needs_enough_edges(self):
        t, v = sine(1e9, 1.5e-9)
        with self.assertRaises(waves.WaveError):
            waves.frequency(t, v, min_edges=3)

    def test_flat_waveform_has_no_frequency(self):
        t = np.linspace(0, 1e-8, 1000)
        with self.assertRaises(waves.WaveError):
            waves.frequency(t, np.full_like(t, 1.2), 0.6)


class Power(unittest.TestCase):
    def test_mean_power_of_a_constant_load(self):
        t = np.linspace(0, 10e-9, 101)
        v = np.full_like(t, 2.5)
        i = np.full_like(t, -4e-3)      # a supply delivering 4 mA reads negative in ngspice
        self.assertAlmostEqual(waves.supply_power(t, v, i, 2e-9, 8e-9), 10e-3, places=12)

    def test_mean_of_a_square_wave_over_whole_cycles(self):
        t = np.linspace(0, 4e-9, 4001)
        y = np.where(np.mod(t, 1e-9) < 0.5e-9, 1.0, 0.0)
        self.assertAlmostEqual(waves.mean_over(t, y, 0.0, 4e-9), 0.5, places=2)

    def test_window_beyond_the_run_is_an_error(self):
        t = np.linspace(0, 10e-9, 101)
        with self.assertRaises(waves.WaveError):
            waves.mean_over(t, np.ones_like(t), 5e-9, 12e-9)

    def test_empty_window_is_an_error(self):
        t = np.linspace(0, 10e-9, 101)
        with self.assertRaises(waves.WaveError):
            waves.mean_over(t, np.ones_like(t), 5e-9, 5e-9)


class Dnl(unittest.TestCase):
    def test_even_phases_have_no_dnl(self):
        T = 400e-12
        times = np.arange(30) * T / 30 + 7e-12
        np.testing.assert_allclose(waves.circular_dnl(times, T), 0.0, atol=1e-9)

    def test_one_phase_late_by_a_tenth(self):
        T = 400e-12
        times = np.arange(30) * T / 30
        times[5] += 0.1 * T / 30
        d = waves.circular_dnl(times, T)
        self.assertAlmostEqual(d[4], 0.1)
        self.assertAlmostEqual(d[5], -0.1)

    def test_phases_that_meet_or_pass_give_a_figure(self):
        # ph5 late by 1 LSB meets ph6 (a rounding may put it just after), late by 1.25 passes it
        T = 400.3e-12
        for late, nudge in ((1.0, 0.0), (1.0, 1e-21), (1.0, -1e-21), (1.25, 0.0)):
            times = 5.1e-9 + np.arange(30) * T / 30
            times[5] = times[6] + (late - 1.0) * T / 30 + nudge
            d = waves.circular_dnl(times, T)
            self.assertAlmostEqual(d[4], late, places=9)
            self.assertAlmostEqual(d[5], -late, places=9)

    def test_nan_time_is_an_error(self):
        times = np.arange(30) * 400e-12 / 30
        times[9] = np.nan
        with self.assertRaises(waves.WaveError):
            waves.circular_dnl(times, 400e-12)

    def test_wrong_order_is_an_error(self):
        T = 400e-12
        times = np.arange(30) * T / 30
        times[[3, 17]] = times[[17, 3]]
        with self.assertRaises(waves.WaveError):
            waves.circular_dnl(times, T)


if __name__ == "__main__":
    unittest.main()
