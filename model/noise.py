"""Output phase noise of the loop, one source a line (an estimate: see doc/design/model.md).

Each source comes in as the density where it enters, as the bench measured it; each line turns it
into the output's phase noise S_phi(f), rad^2/Hz one-sided, through its transfer in the closed
loop of model/loop.py:

    array       S_x free-running (s^2/Hz, ISF and .noise)      * (2 pi f_out)^2 * |1 - H|^2
    control     S_v at V_CTRL of the V_CTRL-to-tail path       * |2 pi Kvco / s * (1 - H)|^2
    bias        S_v at V_CTRL from the bias cell                * |2 pi Kvco / s * (1 - H)|^2
    filter_r    S_v at V_CTRL from R with the loop open         * |2 pi Kvco / s * (1 - H)|^2
    pump_pfd    S_i into V_CTRL (pump, duty-weighted)            * |Z * 2 pi Kvco / s * (1 - H)|^2
                + S_x of the PFD's edges (s^2/Hz)                * (2 pi f_out)^2 * |H|^2
    div_phbuf   S_x of the feedback path's edges (s^2/Hz)        * (2 pi f_out)^2 * |H|^2
                + S_x of a phase buffer (s^2/Hz), outside the loop * (2 pi f_out)^2
"""

import numpy as np

from .loop import integrate_jitter

SOURCES = ("array", "control", "pump_pfd", "filter_r", "bias", "div_phbuf")


def output_noise(loop, f, dens):
    """{source: S_phi(f)} from the input densities dens (callables of f, each may be absent)."""
    f = np.asarray(f, dtype=float)
    w_out = 2 * np.pi * loop.n * loop.f_ref
    h2 = np.abs(loop.closed_loop(f)) ** 2
    e2 = np.abs(loop.error_tf(f)) ** 2
    v2 = np.abs(loop.vctrl_tf(f)) ** 2
    p2 = np.abs(loop.pump_tf(f)) ** 2

    def d(key):
        if key not in dens:
            raise KeyError(f"no density for the noise source '{key}'")
        return np.asarray(dens[key](f), dtype=float)

    return {
        "array": d("array_sx") * w_out ** 2 * e2,
        "control": d("control_sv") * v2,
        "bias": d("bias_sv") * v2,
        "filter_r": d("filter_sv") * v2,
        "pump_pfd": d("pump_si") * p2 + d("pfd_sx") * w_out ** 2 * h2,
        "div_phbuf": d("div_sx") * w_out ** 2 * h2 + d("phbuf_sx") * w_out ** 2,
    }


def jitter_by_source(f, s_phi, f_lo=10e3, f_hi=40e6, f_out=None):
    """{source: rms jitter (s)} over f_lo .. f_hi, and 'total' (the sources are independent)."""
    kw = {} if f_out is None else {"f_out": f_out}
    out = {k: integrate_jitter(f, v, f_lo, f_hi, **kw) for k, v in s_phi.items()}
    out["total"] = float(np.sqrt(sum(v ** 2 for v in out.values())))
    return out


def loglog(fs, vals):
    """A density from points: log-log interpolation, flat beyond the ends."""
    fs = np.asarray(fs, dtype=float)
    lv = np.log(np.maximum(np.asarray(vals, dtype=float), 1e-300))
    order = np.argsort(fs)
    lf, lv = np.log(fs[order]), lv[order]
    return lambda f: np.exp(np.interp(np.log(np.asarray(f, dtype=float)), lf, lv))
