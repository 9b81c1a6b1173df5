"""Tamsel's loop in the phase domain: PFD and pump gain, the filter's Z(s), Kvco/s and 1/N.

    G(s) = gain * Icp / 2pi * Z(s) * 2pi Kvco exp(-s tau) / s * 1 / N   open loop, feedback phase
    Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R Cs)),  Cs = C1 C2 / (C1 + C2)
    H(s) = G / (1 + G)                                             reference to output phase

Phases are taken as edge times (seconds), so H is 1 at DC; in radians of the output it carries
N. gain is the PFD and pump's charge a cycle over Icp times the phase error, as the pump bench
measures it (~1); Kvco is in Hz/V at the lock point; R, C1 and C2 are the filter's as simulated.
tau is the delay from V_CTRL to the oscillator's frequency (the replica and band DAC's lag,
as delay_from_lag reads it off the array's .ac). numpy and scipy only.
"""

import math

import numpy as np
from scipy.linalg import expm
from scipy.optimize import brentq

F_REF = 156.25e6
N_DIV = 16


class Loop:
    """The linear loop at one lock point."""

    def __init__(self, icp, gain, r, c1, c2, kvco, n=N_DIV, f_ref=F_REF, delay_s=0.0):
        if min(icp, gain, r, c1, c2, kvco, n, f_ref) <= 0:
            raise ValueError(f"loop parameters must be positive: icp {icp}, gain {gain}, "
                             f"r {r}, c1 {c1}, c2 {c2}, kvco {kvco}, n {n}, f_ref {f_ref}")
        if not 0 <= delay_s < 1 / f_ref * 8:
            raise ValueError(f"V_CTRL delay {delay_s} s: 0 up to eight reference periods")
        self.icp, self.gain, self.r, self.c1, self.c2 = icp, gain, r, c1, c2
        self.kvco, self.n, self.f_ref, self.delay_s = kvco, n, f_ref, delay_s

    # ---- transfer functions ---------------------------------------------------------------
    def z(self, f):
        """Filter impedance seen by the pump (ohm)."""
        s = 2j * np.pi * np.asarray(f, dtype=float)
        cs = self.c1 * self.c2 / (self.c1 + self.c2)
        return (1 + s * self.r * self.c1) / (s * (self.c1 + self.c2) * (1 + s * self.r * cs))

    def oscillator(self, f):
        """Output phase (rad) over V_CTRL (V): 2pi Kvco exp(-s tau) / s."""
        s = 2j * np.pi * np.asarray(f, dtype=float)
        return 2 * np.pi * self.kvco * np.exp(-s * self.delay_s) / s

    def open_loop(self, f):
        """G(f): feedback phase over phase error."""
        k_pd = self.gain * self.icp / (2 * np.pi)          # A/rad
        return k_pd * self.z(f) * self.oscillator(f) / self.n

    def closed_loop(self, f):
        """H(f): reference phase to output phase (edge time to edge time; 1 at DC)."""
        g = self.open_loop(f)
        return g / (1 + g)

    def error_tf(self, f):
        """1 - H(f): the oscillator's own phase noise to the output."""
        return 1 / (1 + self.open_loop(f))

    def vctrl_tf(self, f):
        """Output phase (rad) over a voltage at the oscillator's control input (V)."""
        return self.oscillator(f) * self.error_tf(f)

    def resistor_tf(self, f):
        """V_CTRL over a voltage in series with R (the filter's own noise), loop open."""
        s = 2j * np.pi * np.asarray(f, dtype=float)
        cs = self.c1 * self.c2 / (self.c1 + self.c2)
        return self.c1 / (self.c1 + self.c2) / (1 + s * self.r * cs)

    def pump_tf(self, f):
        """Output phase (rad) over a current into V_CTRL (A)."""
        return self.z(f) * self.vctrl_tf(f)

    # ---- figures ----------------------------------------------------------------------------
    def peaking_db(self):
        """Largest |H| in dB."""
        f = np.logspace(4, math.log10(self.f_ref / 2), 4000)
        return float(20 * np.log10(np.abs(self.closed_loop(f)).max()))

    def bandwidth_hz(self):
        """Highest frequency where |H| falls through -3 dB."""
        f = np.logspace(3, math.log10(self.f_ref / 2), 4000)
        mag = 20 * np.log10(np.abs(self.closed_loop(f)))
        below = np.nonzero(mag < -3.0103)[0]
        if below.size == 0 or below[0] == 0:
            raise ValueError("closed loop: no -3 dB point below f_ref/2")
        k = below[0]

        def err(x):
            return 20 * math.log10(abs(self.closed_loop(x))) + 3.0103
        return float(brentq(err, f[k - 1], f[k], xtol=1.0))

    def phase_margin_deg(self):
        f = np.logspace(3, math.log10(self.f_ref / 2), 4000)
        mag = np.abs(self.open_loop(f))
        k = np.nonzero(mag < 1)[0][0]
        fc = brentq(lambda x: abs(self.open_loop(x)) - 1, f[k - 1], f[k])
        # the delay's lag added unwrapped: it may pass -180 degrees
        g0 = self.open_loop(fc) * np.exp(2j * np.pi * fc * self.delay_s)
        return float(180 + math.degrees(np.angle(g0)) - 360 * fc * self.delay_s)

    # ---- time domain --------------------------------------------------------------------------
    def _state(self):
        """x = [v(C1), v(vctrl), output phase in cycles]: dx/dt = A x + b i_pump."""
        r, c1, c2 = self.r, self.c1, self.c2
        a = np.array([[-1 / (r * c1), 1 / (r * c1), 0.0],
                      [1 / (r * c2), -1 / (r * c2), 0.0],
                      [0.0, self.kvco, 0.0]])
        b = np.array([0.0, 1 / c2, 0.0])
        return a, b

    @staticmethod
    def _flow(a, b, u, dt):
        """exp over dt of the affine system dx/dt = A x + b u: (Phi, gamma) with x' = Phi x + gamma."""
        m = np.zeros((4, 4))
        m[:3, :3] = a
        m[:3, 3] = b * u
        e = expm(m * dt)
        return e[:3, :3], e[:3, 3]

    def _advance(self, a, b, x, t_a, t_b, pulses):
        """x from t_a to t_b under the pump's pulses [(start, end, current)], as the oscillator
        sees them: each one delay_s late."""
        cuts = {t_a, t_b}
        for p0, p1, _ in pulses:
            cuts.update(t for t in (p0 + self.delay_s, p1 + self.delay_s) if t_a < t < t_b)
        cuts = sorted(cuts)
        for lo, hi in zip(cuts[:-1], cuts[1:]):
            mid = 0.5 * (lo + hi) - self.delay_s
            cur = sum(u for p0, p1, u in pulses if p0 <= mid < p1)
            phi, gam = self._flow(a, b, cur, hi - lo)
            x = phi @ x + gam
        return x

    def edge_response(self, step_s=100e-12, cycles=40):
        """Feedback edge displacement (s, later positive) after a reference step of step_s.

        The step delays every reference edge from edge 0 on by step_s (the specification's
        Definitions, Model match). Element k is the feedback edge at reference edge k, k = 0 ..
        cycles - 1, against where it was before the step. At each edge the pump runs for the
        edges' difference, from the earlier edge, at gain * Icp (up while the reference leads);
        the filter and the oscillator's phase follow exactly between edges, the oscillator
        delay_s behind the pump.
        """
        a, b = self._state()
        t_ref = 1 / self.f_ref
        f_out = self.n * self.f_ref
        i_pump = self.gain * self.icp
        x = np.zeros(3)
        out = np.zeros(cycles)
        pulses = []
        for k in range(cycles):
            t_a = (k - 0.5) * t_ref               # each cycle runs from half a period early
            d = -x[2] / f_out                     # feedback edge displacement at this edge
            out[k] = d
            e = step_s - d                        # reference later than feedback: dn
            start = k * t_ref + min(step_s, d)
            if not (t_a <= start and start + abs(e) <= t_a + t_ref):
                raise ValueError(f"edge {k}: the edges are more than half a period apart")
            pulses.append((start, start + abs(e), -i_pump if e > 0 else i_pump))
            pulses = [p for p in pulses if p[1] + self.delay_s > t_a]
            x = self._advance(a, b, x, t_a, t_a + t_ref, pulses)
        return out


def integrate_jitter(f, s_phi_rad2, f_lo=10e3, f_hi=40e6, f_out=F_REF * N_DIV):
    """rms jitter (s) from a one-sided phase noise density (rad^2/Hz) over f_lo .. f_hi."""
    f = np.asarray(f, dtype=float)
    s = np.asarray(s_phi_rad2, dtype=float)
    keep = (f >= f_lo * (1 - 1e-9)) & (f <= f_hi * (1 + 1e-9))
    if keep.sum() < 10:
        raise ValueError("too few noise points inside the integration band")
    return math.sqrt(np.trapezoid(s[keep], f[keep])) / (2 * np.pi * f_out)


def delay_from_lag(lag_deg, gain_rel, f_hz, gain_tol=0.05):
    """The V_CTRL-to-frequency delay tau (s) for Loop(delay_s=tau), from the path's lag (degrees)
    and gain (over its low-frequency gain) at f_hz, as osc.ctrl_noise's detail gives them
    (lag_deg_at_f_lag, gain_rel_at_f_lag at osc.F_LAG).

    tau = lag / (360 f). A delay keeps the gain, which the loop takes as Kvco at every
    frequency: the gain must lie within gain_tol of 1, or the path is not a delay (a single pole
    with a lag of 18 degrees or more drops it by 5 %) and this fails.
    """
    lag_deg, gain_rel, f_hz = float(lag_deg), float(gain_rel), float(f_hz)
    if not all(math.isfinite(x) for x in (lag_deg, gain_rel, f_hz)) or f_hz <= 0:
        raise ValueError(f"lag {lag_deg} deg, gain {gain_rel} at {f_hz} Hz: not a measurement")
    if not 0 <= lag_deg < 90:
        raise ValueError(f"lag {lag_deg:.2f} deg at {f_hz:g} Hz: a delay needs 0 to 90 degrees")
    if abs(gain_rel - 1) > gain_tol:
        raise ValueError(f"gain {gain_rel:.4f} of its low-frequency value at {f_hz:g} Hz, with a "
                         f"lag of {lag_deg:.2f} deg: not a delay (Kvco flat within {gain_tol:g})")
    return lag_deg / (360 * f_hz)
