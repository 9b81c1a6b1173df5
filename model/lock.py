"""Lock time from reset: the logic's sequence with its own counts, and acquisition in the phase domain.

The counts are the localparams of rtl/tamsel_ctrl.sv, read by name. The sequence follows that
file's states: bias start-up, preset (rings released one a RELEASE_GAP_CLK), mode check, the
band search's measurements (each SETTLE_REF + COUNT_REF reference cycles behind the count
handshake's synchronisers), the closest-band check, the trim's two counts, the pump's lead, then
acquisition: the loop closed from V_CTRL and C1 held at V_MID, the oscillator on its fitted
f(V_CTRL) in the chosen band, the PFD tri-state with its perr rule (a pulse of up or dn alone
longer than the flag's delay, caught anywhere in the cycle and registered on the next reference
edge), counted in reference cycles through the RTL's synchronisers until LOCK_CLEAN_REF clean
cycles in a row, then lock_ok back to clk and locked.
"""

import re
from collections import deque
from pathlib import Path

import numpy as np
from scipy.linalg import expm

RTL = Path(__file__).resolve().parent.parent / "rtl" / "tamsel_ctrl.sv"
NAMES = ("BIAS_CLK", "RELEASE_GAP_CLK", "CHECK_WAIT_CLK", "RING_OFF_CLK", "MODE_TRIES",
         "SETTLE_REF", "COUNT_REF", "SEARCH_TARGET", "NO_BAND_MARGIN", "TRIM_NOMINAL",
         "CP_LEAD_CLK", "LOCK_CLEAN_REF", "LOSS_FLAGS", "LOSS_WINDOW_REF")
# Synchroniser stages of the RTL's handshakes (two flip-flops each way).
SYNC = 2


class LockError(RuntimeError):
    pass


def rtl_constants(path=RTL, names=NAMES):
    """The logic's localparams by name: {NAME: int}. Raises LockError for any that is missing."""
    path = Path(path)
    if not path.is_file():
        raise LockError(f"{path} is missing: the lock time needs the logic's counts")
    text = path.read_text()
    found = dict((m.group(1), int(m.group(2))) for m in
                 re.finditer(r"^\s*localparam\s+int\s+(\w+)\s*=\s*(\d+)\s*;", text, re.M))
    missing = [n for n in names if n not in found]
    if missing:
        raise LockError(f"{path} has no localparam int {', '.join(missing)}")
    return {n: found[n] for n in names}


def search(counts_of, k):
    """The RTL's band search and closest-band check on counts_of(code) (fbclk/2 over COUNT_REF).

    Returns (band, its count, no_band, number of counts made)."""
    made = []

    def count(code):
        made.append(code)
        return counts_of(code)

    target = k["SEARCH_TARGET"]
    code, band = 0, 8
    c_lo = c_hi = None
    for bit in (3, 2, 1, 0):
        half = count(band)
        if half <= target:
            code, c_lo = band, half
        elif bit == 0:
            c_hi = half
        if bit:
            band = (band if half <= target else code) | (1 << (bit - 1))
    if code != 15 and not (c_lo is not None and c_hi is not None):
        if c_hi is None:
            c_hi = count(code + 1)
        else:
            c_lo = count(code)
    if c_lo is None:
        c_lo = count(code)
    err_lo = abs(c_lo - target)
    up = code != 15 and abs(c_hi - target) < err_lo
    best, best_count = (code + 1, c_hi) if up else (code, c_lo)
    return best, best_count, abs(best_count - target) > k["NO_BAND_MARGIN"], len(made)


def trim_code(d, k):
    """Pump code from the trim's count difference: clamp(4 + round(ln(TRIM_NOMINAL/d)/ln 1.14))."""
    if d <= 0:
        raise LockError(f"trim count difference {d}: the oscillator does not tune upwards")
    return int(min(7, max(0, 4 + round(np.log(k["TRIM_NOMINAL"] / d) / np.log(1.14)))))


def sequence_s(k, n_counts, f_ref=156.25e6):
    """Reset to hold release (s): bias, preset, check, n_counts measurements, the pump's lead."""
    t_ref = 1 / f_ref
    t_clk = 2 * t_ref
    # one measurement: meas_run set (1 clk), into the reference domain (SYNC + 1 idle), settle
    # and count, done back to clk (SYNC clk), seen and meas_run cleared (1 clk), the clear into
    # the reference domain (SYNC), done cleared and back (SYNC clk)
    meas = (1 + SYNC + 1 + SYNC) * t_clk + (SYNC + 1 + k["SETTLE_REF"] + k["COUNT_REF"] + SYNC) * t_ref
    steps = {
        "bias": k["BIAS_CLK"] * t_clk,
        "preset": 4 * k["RELEASE_GAP_CLK"] * t_clk,
        "check": (k["CHECK_WAIT_CLK"] + 2) * t_clk,
        "counts": n_counts * meas,
        "lead": k["CP_LEAD_CLK"] * t_clk,
    }
    return steps


class Acquisition:
    """The loop from hold release to lock_ok, in the phase domain, large-signal.

    f_of_v: the band's output frequency (Hz) against V_CTRL; i_pump = gain * Icp (A); the
    filter's R, C1, C2; t_flag: the shortest up-or-dn-alone pulse that perr flags (s);
    delay_s: the oscillator follows V_CTRL this late (rounded to the step).
    """

    def __init__(self, f_of_v, i_pump, r, c1, c2, t_flag, n=16, f_ref=156.25e6, steps=64,
                 delay_s=0.0):
        self.f_of_v, self.i, self.t_flag = f_of_v, i_pump, t_flag
        self.n, self.t_ref = n, 1 / f_ref
        self.dt = self.t_ref / steps
        self.steps = steps
        if delay_s < 0:
            raise LockError(f"V_CTRL delay {delay_s} s: a delay is not negative")
        self.n_delay = int(round(delay_s / self.dt))
        a = np.array([[-1 / (r * c1), 1 / (r * c1)], [1 / (r * c2), -1 / (r * c2)]])
        b = np.array([0.0, 1 / c2])
        m = np.zeros((3, 3))
        m[:2, :2] = a
        m[:2, 2] = b
        e = expm(m * self.dt)
        self.phi, self.gam = e[:2, :2], e[:2, 2]

    def run(self, v_start, theta0, k, max_cycles=3000):
        """Reference cycles from hold release to lock_ok, and V_CTRL at the end.

        theta0: where the first feedback edge falls, as a share of the reference period after
        the first reference edge. Returns (cycles, v_ctrl trace a cycle)."""
        x = np.array([v_start, v_start])
        dt, t_ref, n = self.dt, self.t_ref, self.n
        seen = deque([v_start] * (self.n_delay + 1), maxlen=self.n_delay + 1)  # V_CTRL as seen
        phase = -theta0 * n  # output cycles to go before the first feedback edge
        state = 0            # +1 up alone, -1 dn alone, 0 reset
        start = 0.0          # when the open pulse began
        long_seen = False    # a pulse of the ending cycle lasted t_flag
        flags = []           # perr registered at each reference edge
        trace = []
        clean = 0
        t = 0.0
        next_ref = 0.0
        lock_en_at = SYNC    # lock_en reaches the reference domain
        for step in range(max_cycles * self.steps):
            t_end = t + dt
            f = self.f_of_v(seen[0])
            ph_end = phase + f * dt
            events = []
            if next_ref <= t_end + 1e-18 and next_ref > t - 1e-18:
                events.append((next_ref, "ref"))
            nxt = np.floor(phase / n) * n + n
            if ph_end >= nxt:
                events.append((t + (nxt - phase) / f, "fb"))
            events.sort()
            q_up = q_dn = 0.0
            tc = t
            for te, kind in events:
                if state > 0:
                    q_up += te - tc
                elif state < 0:
                    q_dn += te - tc
                tc = te
                if kind == "ref":
                    open_long = state != 0 and te - start >= self.t_flag
                    flags.append(long_seen or open_long)
                    long_seen = False
                    trace.append(x[1])
                    next_ref += t_ref
                    if state < 0:
                        state = 0
                    elif state == 0:
                        state, start = 1, te
                    # the lock rule: perr through two flip-flops, lock_en through two
                    edge = len(flags) - 1
                    if edge >= lock_en_at + SYNC:
                        perr_s = flags[edge - SYNC]
                        clean = 0 if perr_s else clean + 1
                        if clean >= k["LOCK_CLEAN_REF"]:
                            return edge, np.array(trace)
                else:
                    if state > 0:
                        if te - start >= self.t_flag:
                            long_seen = True
                        state = 0
                    elif state == 0:
                        state, start = -1, te
            if state > 0:
                q_up += t_end - tc
            elif state < 0:
                q_dn += t_end - tc
            i_avg = self.i * (q_up - q_dn) / dt
            x = self.phi @ x + self.gam * i_avg
            seen.append(x[1])
            phase = ph_end
            t = t_end
        raise LockError(f"no lock_ok within {max_cycles} reference cycles")
