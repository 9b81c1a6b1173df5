"""Unit tests of the ring bench's reading (benches/ring.py): outputs out of mode -2's order."""

import unittest

import numpy as np

from tests import _path  # noqa: F401
from tests.test_preset import array_plot
import ring

F = 2.5e9
T = 1.0 / F
LSB = T / 30


def in_order(n_edges=12, t0=1.03e-9):
    """Rising edges of the 30 outputs in mode -2: phK at t0 + K T/30 + n T."""
    return [t0 + k * LSB + T * np.arange(n_edges) for k in range(30)]


def plot_edges(phi):
    pl = array_plot(phi, t_end=6e-9)
    return ring.rising_edges(pl["time"], pl, 1e-9, 6e-9)


class Order(unittest.TestCase):
    def test_in_order_is_zero(self):
        n, info = ring.order_errors(in_order())
        self.assertEqual(n, 0)
        self.assertAlmostEqual(info["f"] / F, 1.0, places=9)
        self.assertLess(info["slot_err_max"], 1e-6)

    def test_common_delay_is_zero(self):
        for shift in (0.3 * T, -0.45 * T, 0.77 * T):
            e = [a + shift for a in in_order()]
            self.assertEqual(ring.order_errors(e)[0], 0, shift)

    def test_one_displaced_by_one_lsb(self):
        for k in (0, 7, 29):
            e = in_order()
            e[k] = e[k] + LSB
            n, info = ring.order_errors(e)
            self.assertEqual(n, 1, k)
            self.assertEqual(info["bad"], [k])

    def test_within_half_lsb_is_zero(self):
        e = in_order()
        e[11] = e[11] + 0.4 * LSB
        n, info = ring.order_errors(e)
        self.assertEqual(n, 0)
        self.assertAlmostEqual(info["slot_err_max"], 0.4, delta=0.02)

    def test_two_swapped(self):
        e = in_order()
        e[3], e[4] = e[4], e[3]
        n, info = ring.order_errors(e)
        self.assertEqual(n, 2)
        self.assertEqual(info["bad"], [3, 4])

    def test_one_displaced_in_one_cycle(self):
        e = in_order()
        e[20] = e[20].copy()
        e[20][5] += LSB
        self.assertEqual(ring.order_errors(e)[0], 1)

    def test_missing_and_extra_edge(self):
        e = in_order()
        e[5] = np.delete(e[5], 4)
        e[9] = np.sort(np.append(e[9], e[9][3] + T / 2))
        n, info = ring.order_errors(e)
        self.assertEqual(info["bad"], [5, 9])

    def test_stuck_output(self):
        e = in_order()
        e[17] = np.zeros(0)
        self.assertEqual(ring.order_errors(e)[0], 1)

    def test_reversed_order(self):
        e = in_order()
        n, _ = ring.order_errors(e[:1] + e[1:][::-1])
        self.assertGreaterEqual(n, 28)


class Modes(unittest.TestCase):
    """The whole reading on synthetic outputs: buffer (i, j) lags phi i + 60 j."""

    def test_mode_minus_two_is_zero(self):
        n, info = ring.order_errors(plot_edges(24))
        self.assertEqual(n, 0)
        self.assertLess(info["slot_err_max"], 0.01)

    def test_wrong_modes_count_large(self):
        for phi in (96, 168, -120, -48):
            n, _ = ring.order_errors(plot_edges(phi))
            self.assertGreaterEqual(n, 20, phi)


class Fails(unittest.TestCase):
    def test_too_few_edges(self):
        with self.assertRaises(ring.BenchError):
            ring.order_errors(in_order(n_edges=ring.N_CYC + 2))

    def test_not_oscillating(self):
        e = in_order()
        for k in range(16):
            e[k] = e[k][:ring.N_CYC + 2]
        with self.assertRaises(ring.BenchError):
            ring.order_errors(e)

    def test_slow_wave(self):
        """The -48 degree wave at a tenth of the frequency: a large count over enough cycles,
        a failure over the bench's read window."""
        pl = array_plot(-48, t_end=6e-9)
        pl["time"] = pl["time"] * 10
        n, _ = ring.order_errors(ring.rising_edges(pl["time"], pl, 10e-9, 60e-9))
        self.assertGreaterEqual(n, 20)
        window = (ring.N_CYC + 3) * ring.T_PER_MAX
        with self.assertRaises(ring.BenchError):
            ring.order_errors(ring.rising_edges(pl["time"], pl, 60e-9 - window, 60e-9))

    def test_garbled(self):
        e = in_order()
        e[4] = e[4].copy()
        e[4][2] = np.nan
        with self.assertRaises(ring.BenchError):
            ring.order_errors(e)
        e = in_order()
        e[6] = e[6][::-1]
        with self.assertRaises(ring.BenchError):
            ring.order_errors(e)
        with self.assertRaises(ring.BenchError):
            ring.order_errors(in_order()[:29])

    def test_truncated_waveform(self):
        pl = array_plot(24, t_end=6e-9)
        pl["v(ph3)"] = pl["v(ph3)"][:-10]
        with self.assertRaises(ring.BenchError):
            ring.rising_edges(pl["time"], pl, 1e-9, 6e-9)


class Kicks(unittest.TestCase):
    def test_load_nodes_of_the_array(self):
        text = (_path.BENCHES.parent / "cells" / "array.spice").read_text()
        self.assertEqual(ring.kick_nodes(text), [f"xarr.l{i}0p" for i in range(5)])
        with self.assertRaises(ring.BenchError):
            ring.kick_nodes(text.replace("l20p", "n20p"))


if __name__ == "__main__":
    unittest.main()
