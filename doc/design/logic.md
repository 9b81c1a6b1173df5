# Logic (tamsel_ctrl): rules for the part not built yet

The logic, its bench, the model and the C driver are not built yet (signoff/pending: logic,
model, c-driver). This note holds the rules that the design has taken on for them since the
plan (Tamsel architecture, Logic sequence and lock time), so that they are built in from the
start. Each rule names the case that asked for it (second review of the plan, cases 3 to 5).

## Lock detection (second review, case 3)

A frequency count alone cannot tell a locked loop from one that slips a cycle every few
microseconds: an asynchronous count over 256 reference cycles must accept 256 +-1 (+-0.39 %).
So lock is judged on phase:

- The PFD gives the logic a phase-error flag, `perr`: set when up or dn stays high for longer
  than ~1 ns (a quarter of the reference period is 1.6 ns; the PFD's own reset pulse is 0.28 to
  0.54 ns at the corners, fbpath bench). It is a new port of pfd and of tamsel_pll, sampled by
  the logic on each reference edge (through a two-flop synchroniser to clk).
- `locked` is set after 256 consecutive reference cycles without `perr`, and only after the
  acquisition step has started (never during search or trim).
- `locked` clears after 4 `perr` cycles within any 16, and `lost_lock` (sticky) is set with it.
- The model uses the same rule with the same counts, so lock_time is measured to the same bit.

## Mode check after lock, and recovery (second review, case 4)

- The mode check runs twice: after the preset, and again after acquisition. `locked` is set
  only after the second check passes.
- If the second check fails: the pump off (cp_en low), V_CTRL held at V_MID (hold, hold_sel
  00), and the sequence restarts from the preset, then search and trim. Three tries in all.
- After the last failed try the logic stops with `mode_fail` set and `busy` clear; the C
  driver's `tamsel_wait_lock()` returns an error for `mode_fail`, as it does for `no_band`.
- The mode row's preset bench is to run this sequence (a mode change injected after the first
  check), not only the preset and the check.

## Band search at the highest frequency (second review, case 5)

The binary search's first step applies band 8; a later step may apply band 12 or 15. At ff,
band 8 runs at 3.11 GHz at V_MID at both temperature ends (array bench, 2026-12-20), the
feedback clock then at ~195 MHz, and the search moves down from there; at ss and tt it moves up
from band 8 to bands that run at most 2.79 GHz (ss) and 2.87 GHz (tt) at V_MID. So the highest
frequency the search applies is ~3.1 GHz, at ff. The feedback path is benched to fbpath_fmax >= 4.5 GHz at its input at every corner
and both temperature ends (fbpath bench), so no count reads low in the search. The logic's SDC
constrains fbclk to 281.25 MHz (4.5 GHz / 16), not to the nominal 156.25 MHz (doc/design/fbpath.md).
