"""Measurements on simulated waveforms: edges, frequency, phase spacing and power.

Each function takes plain numpy arrays (time in seconds, volts, amperes) and raises
WaveError where its input cannot give a figure: too few samples, a time axis that is not
increasing, a waveform that never crosses, or fewer edges than the measurement needs.  No
function returns a figure from a waveform it could not measure.
"""

import numpy as np


class WaveError(ValueError):
    """A waveform that cannot give the figure asked of it."""


def _check(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape:
        raise WaveError(f"time and value differ in shape: {t.shape} against {v.shape}")
    if t.size < 3:
        raise WaveError(f"{t.size} samples: too few to measure")
    if not np.all(np.isfinite(t)) or not np.all(np.isfinite(v)):
        raise WaveError("the waveform holds NaN or infinite samples")
    if np.any(np.diff(t) < 0):
        raise WaveError("time is not increasing")
    return t, v


def crossings(t, v, level=0.0, edge="rise", t_from=None, t_to=None):
    """Times at which v crosses level, linearly interpolated between samples.

    edge is 'rise', 'fall' or 'both'.  t_from and t_to bound the window.  Raises WaveError
    when the waveform never crosses in that window.
    """
    t, v = _check(t, v)
    if edge not in ("rise", "fall", "both"):
        raise WaveError(f"edge must be rise, fall or both, not {edge!r}")
    d = v - level
    s0, s1 = d[:-1], d[1:]
    rise = (s0 < 0) & (s1 >= 0)
    fall = (s0 > 0) & (s1 <= 0)
    pick = rise if edge == "rise" else fall if edge == "fall" else (rise | fall)
    idx = np.nonzero(pick)[0]
    dt = t[idx + 1] - t[idx]
    dv = s1[idx] - s0[idx]
    frac = np.where(dv != 0, -s0[idx] / np.where(dv != 0, dv, 1.0), 0.0)
    tc = t[idx] + frac * dt
    if t_from is not None:
        tc = tc[tc >= t_from]
    if t_to is not None:
        tc = tc[tc <= t_to]
    if tc.size == 0:
        raise WaveError(f"the waveform never crosses {level:g} ({edge}) in the window")
    return tc


def periods(t, v, level=0.0, t_from=None, min_edges=3):
    """Successive periods from rising crossings; at least min_edges edges are needed."""
    tc = crossings(t, v, level, "rise", t_from=t_from)
    if tc.size < min_edges:
        raise WaveError(f"{tc.size} rising edges: {min_edges} are needed for a period")
    return np.diff(tc)


def frequency(t, v, level=0.0, t_from=None, min_edges=3):
    """Mean frequency over whole cycles: (edges - 1) / (last edge - first edge)."""
    tc = crossings(t, v, level, "rise", t_from=t_from)
    if tc.size < min_edges:
        raise WaveError(f"{tc.size} rising edges: {min_edges} are needed for a frequency")
    return (tc.size - 1) / (tc[-1] - tc[0])


def mean_over(t, y, t_from, t_to):
    """Time average of y over [t_from, t_to] by the trapezoid rule on the simulator's steps."""
    t, y = _check(t, y)
    if not t_from < t_to:
        raise WaveError(f"empty window {t_from:g} to {t_to:g}")
    if t_from < t[0] or t_to > t[-1] * (1 + 1e-12):
        raise WaveError(f"window {t_from:g} to {t_to:g} s lies outside the run "
                        f"({t[0]:g} to {t[-1]:g} s): the waveform is truncated")
    grid = np.concatenate(([t_from], t[(t > t_from) & (t < t_to)], [t_to]))
    yy = np.interp(grid, t, y)
    return np.trapezoid(yy, grid) / (t_to - t_from)


def supply_power(t, v_supply, i_source, t_from, t_to):
    """Mean power drawn from a supply over a window.

    i_source is the current through the voltage source as ngspice gives it (positive into
    the source's + node from outside, so a supply that delivers power reads negative).
    """
    t, v = _check(t, v_supply)
    _, i = _check(t, i_source)
    return -mean_over(t, v * i, t_from, t_to)


def settled_window(t, n_periods, period):
    """The last n_periods whole periods of a run, as (t_from, t_to)."""
    t = np.asarray(t, dtype=float)
    if t.size < 3:
        raise WaveError("too few samples for a window")
    t_to = t[-1]
    t_from = t_to - n_periods * period
    if t_from < t[0]:
        raise WaveError(f"the run is {t[-1] - t[0]:g} s, shorter than {n_periods} periods")
    return t_from, t_to


def circular_dnl(times, period):
    """DNL of phases around the circle, in LSB, from one crossing time of each phase.

    times are the crossing times of the phases in their nominal order.  LSB = period /
    len(times).  DNL(k) = (t(k+1) - t(k)) / LSB - 1, with the last interval closing the circle;
    each step is taken modulo the period into [-period/2, period/2), so two phases that meet or
    pass each other give DNL -1 or below, not a step of a whole period.  The sum of all steps
    must be one period: a phase order that does not go once around the circle raises WaveError.
    """
    t = np.asarray(times, dtype=float)
    n = t.size
    if n < 2:
        raise WaveError("at least two phases are needed for a DNL")
    if not np.all(np.isfinite(t)):
        raise WaveError("a crossing time is NaN or infinite")
    if not np.isfinite(period) or period <= 0:
        raise WaveError(f"period {period!r} is not a positive number")
    lsb = period / n
    steps = np.mod(np.diff(np.concatenate((t, t[:1]))) + period / 2, period) - period / 2
    if abs(steps.sum() - period) > 0.5 * lsb:
        raise WaveError(f"the phases go {steps.sum() / period:.2f} times around the circle, "
                        "not once: the order is wrong")
    return steps / lsb - 1.0
