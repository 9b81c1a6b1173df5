# Tamsel review table

Each finding of the design reviews (Tamsel design review: the plan, R1 to R10; the first loop,
R11 to R15; the amended plan, R16 to R19; the calibrated loop and its model, R20 to R23; the
two-part control path, R24 to R28) with the test or run that answers it and its result.
Figures are the worst over the corners and temperature ends each row names, and each names its
run:

- "CI run": `.ci/run` on a clean clone of this repository, commit 1b5dabe, 2026-12-23 (started
  05:40 UTC, ended 07:22 UTC): `make test`, every configuration's `signoff run`, with the array
  extracted in every bench that lists it; the README's table, doc/results.md and
  doc/datasheet.md come from it (Sign-off time, below).
- "array final runs": `signoff sim signoff/tamsel.toml array --corner tt,ss,ff -j 2`,
  2026-12-21 10:12 UTC, on the oscillator cells as committed.
- "pump final runs": `signoff sim signoff/tamsel.toml pump pump_pulse pump_offset fbpath
  --corner tt,ss,ff -j 2`, 2026-12-21 11:13 UTC, on the pump and divider cells as committed.
- "model runs": bench model at all six corner-ends with TRIM_NOMINAL 25, 2026-12-21 11:50 to
  12:40 UTC (doc/design/model.md, Trim target).
- "preset final runs": `signoff sim signoff/tamsel.toml preset --corner tt,ss,ff -j 2`,
  2026-12-21 11:12 UTC.
- "loop final runs": bench loop at tt, ss and ff, 2026-12-21 11:03 and 11:15 UTC, with the
  trim's earlier target (TRIM_NOMINAL 29), read before their end where marked
  (doc/design/loop.md, Results).

| finding | shows it | result |
|---|---|---|
| R1 oscillator gain of ~10 GHz/V | array bench `kvco_ratio`, row vco_kvco_ratio (<= 1.25), every corner at both ends; loop and model benches print the trim's `kvco_ghz_per_v` | met: 1.085 to 1.2488 (thin at ss 125 C) on the extracted array in the CI run (1.086 to 1.233 on the schematic array, array final runs); Kvco of the lock band 0.70 to 0.97 GHz/V (model runs and bench model at ss -40 C, 2026-12-23). Listed thin: vco-kvco-ratio-thin |
| R2 loop filter sized for crossover | pump bench `lpf_r_kohm`, `lpf_c1_pf`, `lpf_c2_pf` (rows lpf_r, lpf_c1, lpf_c2); bench model's bandwidth and peaking at the trim's code, one code either side and along the ramp, with the control path's delay | filter met: R 5.34 to 6.70 kOhm, C1 43.3 to 53.0 pF, C2 1.45 to 1.76 pF (CI run). Bandwidth 4.826 to 8.233 MHz and peaking 1.222 to 1.997 dB (CI run): missed at ss -40 C along the ramp, at its 125 C point (trim point 6.48 MHz, 1.005 dB), since the pump's shorter overlap raised the PFD-pump gain (Tamsel design failures, model). Pending: tamsel:spec:bandwidth, tamsel:spec:peaking |
| R3 pump current against the filter resistor | pump bench `icp_r_v`, row pump_icp_r (0.598 V +-5 %), every corner at both ends | met: 0.592 to 0.603 V (CI run) |
| R4 temperature ramp margin | array bench drift at both ends; bench model's ramp (ss and ff, 165 C each way from the band chosen at that end); no_band in the logic (make logic, the best band 6 counts off) and in the C driver (make bringup); `make tempsweep`, the array at the lock bands from -40 to 125 C in steps at each corner with the model's ramp along it | ramp met: 219.9 to 378.2 mV (CI run); least 236.3 mV at ss along the sweep (`make tempsweep`, 2026-12-22 22:11 to 22:53 UTC, Temperature sweep of the oscillator group). Drift within 3 % at V_MID in the lock bands at every corner; missed at V_HI (tt +3.05 %, ss +3.32 % and -3.12 %) and across every band at ss and ff (-5.29 to +5.42 %), Kvco rising 11 to 13 % hot (same sweep). no_band met in make logic and make bringup. Pending: array-drift |
| R5 followers and power | array bench `slew_margin`, `array_power_mw`; loop bench `power_mw` (row power <= 90 mW); outputs bench `phbuf_power_mw` | met; whole PLL 52.132 mW at tt with the extracted array and the outputs' dummies (CI run); phase buffer 0.252 to 0.369 mW; slew margin 1.75 at least (CI run) |
| R6 mode check blind to two modes | outputs bench: the sampler at the five modes (rows sampler_verdicts, sampler_margin); bench preset: the logic's own sequence on the transistor oscillator group and sampler, four release timings, the check alone in each other mode, the mode change after lock (row mode) | met: 0 wrong verdicts in the outputs bench and in outputs_match (nine mismatch samples); preset errors 0 at all six corner-ends (CI run; at tt 125 C the shared run's operating point needed the default solver, Tamsel design failures, preset). Pending: ci-time (the preset bench's 21 to 31 core-minutes), sampler-margin-mismatch |
| R7 window against the PMOS threshold; corners | array bench `sink_vds_margin_v`, `hbt_vbc_max_v`, `tail_vds_margin_v` at both ends of every corner | met: tail margin >= 0.646 V, sink >= 0.425 V, V_BC <= 0.423 V (CI run) |
| R8 gain trim against the slope at lock | bench model: the trim's count difference and code, bandwidth and peaking at the trim point, one code either side, and the ramp's worst point; PFD-pump gain (pump_pulse `cp_gain_min_pct`, `cp_gain_max_pct`) | met: see R2; PFD-pump gain 90.8 to 114 % of Icp (pump final runs). Listed thin: pump-trim-range (code 0 at ff 125 C) |
| R9 DNL and spur on the schematic array | the array's layout key in both configurations, so every bench that lists it simulates the extracted netlist; the loop bench prints `spur_dbc` only when `spice.array_extracted` is true, else `spur_schematic_dbc` (tests/test_loop.py, SpurName); benches/phases.py prints `dnl_rms_lsb` only on the extracted array and `dnl_schematic_lsb` on the schematic (tests/test_phases.py); spice.array_extracted (tests/test_spice.py) | met on the extracted array in the CI run: spur_dbc -76.72 dBc at tt; dnl_rms_lsb 0.1734 to 0.3143 LSB over five fixed-seed samples at tt, ss and ff (worst ff sample 5; dnl_stretch missed, a stretch row); lock 8.101 ppm at tt and lock_corners 5.076 (ss) and 7.697 (ff) with the extracted array in the whole-top runs; a scratch schematic run printed only dnl_schematic_lsb (0.2202) |
| R10 sign-off time | every bench prints `sim_points`, `ms_per_point`, `sim_runs`, `core_minutes`; make test prints each run's wall time and the total in core-minutes against CI's budget (benches/bench_times.py) | not held: make test 96 minutes, 730 core-minutes of processor time, the loop's ff run 122.7 core-minutes, every run started at once so that walls count shared time (longest 90.7 minutes, bench flow and bench preset at ff -40 C) in the CI run of 42704a3 (2026-12-24), within CI's 120; the clean clone's run of d740e12 that morning took 142 minutes and 1037 core-minutes, and CI's run of 465343f did not finish in 120; see Sign-off time; pending ci-time |
| R11 V_CTRL-to-tail path ~30 times too noisy | array bench: `.noise` of the path at the lock band's operating point with the bias cell in the deck, densities at 1, 3, 10 and 30 MHz, `ctrl_fnoise_max_hz` (row vco_ctrl_fnoise, Kvco times the density <= 22 Hz/rtHz from 1 to 40 MHz); bench model's jitter by source | not met after three recorded attempts: 143.3 to 170.6 Hz/rtHz on the extracted array (CI run; 456, then 225 to 272, 180 to 186 on the schematic array, Tamsel design failures, vco); the path gives 6.32 to 7.66 ps of the model's 6.72 to 8.15 ps (CI run). Pending: tamsel:spec:vco_ctrl_fnoise, tamsel:spec:model_jitter_control, tamsel:spec:jitter |
| R12 the pump starts ~70 ns after cp_en | pump_pulse `cp_en_settle_ns` (row pump_enable_settle <= 50 ns); the logic's CP_LEAD_CLK = 16 clk (204.8 ns) before hold release, checked by the logic bench's monitor; the loop's settling run prints `settle_cp_lead_step_mv` | met: 0.63 to 1.19 ns (CI run); V_CTRL moved 2 to 3 uV over the pump's lead at every corner, and the tt transistor run held 11.2 to 4.9 ps of error over its 9 held cycles with no kick (loop final runs) |
| R13 pump offset +-0.25 ns across the window | pump_offset and pump_pulse: static offset at V_LO, V_MID, V_HI (rows pump_offset_*, +-30 ps), PFD-pump gain at +-10 and +-100 ps (rows pump_gain_min, pump_gain_max); `cp_overlap_ns` printed; bench pump_match, three mismatch samples a corner (rows pump_match_*); fault cp_dump_from_fb (the dump node driven from fb) | offsets met: -21.3 to +15.0 ps; gain 91.1 to 112.4 % (pump runs of 2026-12-23 00:29 UTC, Pump group, Measured); overlap cut to 0.37 to 0.72 ns from 0.58 to 1.15 (pending pump-overlap, ~0.4 ns aimed for). Under mismatch pump_match_updn (3.14 to 4.09 %), pump_match_offset_vlo (30.2 ps) and pump_match_offset_vhi (41.7 ps) miss (pump_match runs of 2026-12-23 05:13 to 05:30 UTC; pending). The fault reads -557.3 and -975.3 ps at V_LO and V_HI and fails (tt -40 C, patched copy, 2026-12-23 00:46 UTC) |
| R14 lock row cannot tell lock from a loop that does nothing | the loop's settling run starts 27 mV and 1.2 ns off (`settle_start_dv_mv`, `settle_start_dphase_ns`) and prints `phase_drift_ps_per_cycle` (row phase_drift <= 0.1 ps) beside freq_err_ppm, which it prints only after both whole-top runs pass; recorded fault loop_pump_off (`make loop-fault`) | lock 8.101 ppm (tt), lock_corners 5.076 (ss) and 7.697 (ff); drift 0.0254 (tt), 0.0375 (ss), 0.0831 (ff), all met (CI run, extracted array). loop_pump_off (2026-12-21 10:54 UTC, the bench of then): the settling run halted after 38 cycles, 8343.8 ppm and 53.4 ps a cycle, both rows fail |
| R15 block benches biased from ideal sources | fbpath, array, pump, preset, model and loop benches take the bias cell | met: fbpath rows at every corner and end from the bias cell (pump final runs; div_power 6.07 mW at ff 125 C, where the row does not apply) |
| R16 a slow band-current filter breaks the search | array bench steps the band by four and prints `band_settle_ns` (row vco_band_settle, within the 16 settle cycles) | met: 14.0 to 34.2 ns against 102 ns (CI run); no fast mode is needed, so there is no band_fast pin |
| R17 two-run lock passes a wrong count | the loop bench's held run (the whole top, 8 held cycles from the settled state) and step run (the whole top, 40 cycles followed after the 100 ps step) gate the bench on 16 oscillator cycles in every reference cycle and the correction's sign; recorded fault loop_div_miscount | count 16/16 in both runs and sign +1 at tt, ss and ff (CI run); loop_div_miscount (2026-12-21 09:46 UTC): the fit runs count 8, the bench fails with no lock figure |
| R18 perr counted at half the reference rate | pfd registers perr on each reference edge; the logic counts it in the reference domain; make logic: loss with exactly 4 flags in 16, 3 in 16, 4 in 17, lock after 256 clean cycles; fault logic_loss_window; fbpath bench `perr_errors` | met: make logic failures 0, coverage 99.7 % (CI run); perr_errors 0 at every corner and end (CI run); the fault logic_loss_window fails the loss case (CI run, faults 3 of 3) |
| R19 the control-path budget as spot densities | the row vco_ctrl_fnoise as frequency noise from 1 to 40 MHz; the model's control-path line (row model_jitter_control <= 1 ps) | not met: see R11 |
| R20 bandwidth and peaking hold only at the trim code the model's counts pick | bench model prints bw_mhz_code_m1, peaking_db_code_m1, bw_mhz_code_p1, peaking_db_code_p1 at the trim point (not yet along the ramp, nor for every code d - 1 and d + 1 can pick) | not answered yet: the issue on the array's noise line, part B. At ss -40 C the rows now miss at the trim's own code along the ramp (8.233 MHz, 1.997 dB at its 125 C point; bench model, 2026-12-23 05:05 UTC). Pending: review-r20-r23, tamsel:spec:bandwidth, tamsel:spec:peaking |
| R21 the step response reads the feedback phase half a period early | none yet | not answered yet: the issue on the array's noise line, part B. Pending: review-r20-r23 |
| R22 the array's noise line over its share; the sides' correlation dropped | bench model's jitter_array_ps (the ISF line, sides independent) | not answered yet: the issue on the array's noise line, part A (correlation, transient check, row array_jitter). Pending: review-r20-r23 |
| R23 a trim that fails or ends at its range is not flagged | the C driver reserves TAMSEL_STATUS_TRIM_FAIL unset (bringup/tamsel.h); the logic has no trim_fail bit | not answered yet: the issue on the array's noise line, part B. Pending: review-r20-r23, pump-trim-range |
| R24 to R28 the two-part control path | none yet | not answered yet: the issues on the array's 3 ps share and the control path's rebuild. Pending: review-r24-r28, tamsel:spec:vco_ctrl_fnoise, tamsel:spec:model_jitter_control |

## Sign-off time (R10)

The CI run (`.ci/run` on a clean clone of commit 42704a3, 2026-12-24, started 19:15 UTC, ended
20:51 UTC, 96 minutes; `make test` exited 0 after 5760 s): unit tests (OK), bring-up, the
array's drawing, then signoff/array.toml (SIGNOFF PASS: DRC 0, LVS match, extraction,
array_order on the extracted array at all six corner-ends, the layout fault caught) beside
signoff/tamsel.toml (SIGNOFF OPEN: every failed item on signoff/pending). The tamsel run's spec
check took 5443 s and its faults 265 s; the three faults were caught (logic_loss_window by
logic, cp_dump_from_fb by pump_offset_vhi, lpf_half_r by model_peaking_tt_hot). Its worst
figures equal those of the clean clone's run of d740e12 that morning (Results of every row, made
again from it with no row changed).

make test starts every run of the tamsel sign-off at once (`signoff run -j 40`), and the loop
bench runs its ngspice at nice -20, so its three runs keep cores of their own (the ff run, 78.8
minutes and 122.7 core-minutes, the longest chain). The other runs share the remaining cores,
so their wall times count shared time: the table's wall totals are not processor time, which
the last line gives (730 core-minutes, 310 of them the loop's; preset 128.0, model 65.5,
phases 46.7, array 41.6, ring 21.6, the others under 20 each). The budget is not held
(signoff/pending, ci-time).

The run of d740e12 took 142 minutes and 1037 core-minutes (the loop 449.3, 177.0 at ff), and
CI's run of 465343f did not finish in 120 minutes. Between that run and this one the benches
changed only where every printed figure stayed the same: bench model runs its independent
simulations side by side (580 s against 289 s at tt 125 C, the fault's run 265 s against 655),
a preset session whose operating point fails with KLU tries KLU's gmin stepping first, bench
array's transients use KLU (~20 % less at two corners), pump_match's decks save only what they
read, and the loop's halted runs save only what they write (1.19 GB against 78 MB for the
settling run). Measured alone, those cuts are a small part of the difference; the rest is not
attributed (bench pump_pulse took 2.1 core-minutes at tt -40 C both alone that afternoon and in
this run, while the loop's runs took ~0.7 times their processor time of the morning). make
test's totals of this run:

```
array          ring         6 runs,   371.9 core-min in all, longest   68.4 min
tamsel         array        6 runs,   521.5 core-min in all, longest   89.8 min
tamsel         fbpath       6 runs,   105.1 core-min in all, longest   19.4 min
tamsel         flow         1 runs,    90.7 core-min in all, longest   90.7 min
tamsel         logic        1 runs,    14.7 core-min in all, longest   14.7 min
tamsel         loop         3 runs,   310.0 core-min in all, longest   78.8 min
tamsel         loop_ideal   1 runs,     0.1 core-min in all, longest    0.1 min
tamsel         model        6 runs,   488.8 core-min in all, longest   89.4 min
tamsel         outputs      6 runs,    81.0 core-min in all, longest   14.5 min
tamsel         outputs_match 9 runs,    81.2 core-min in all, longest   11.8 min
tamsel         phases       15 runs,   860.7 core-min in all, longest   71.2 min
tamsel         preset       6 runs,   536.1 core-min in all, longest   90.7 min
tamsel         pump         6 runs,   174.9 core-min in all, longest   39.9 min
tamsel         pump_match   9 runs,   170.3 core-min in all, longest   20.1 min
tamsel         pump_offset  6 runs,    69.2 core-min in all, longest   12.6 min
tamsel         pump_pulse   6 runs,   100.1 core-min in all, longest   18.8 min
tamsel/faults  logic        1 runs,     0.7 core-min in all, longest    0.7 min
tamsel/faults  model        1 runs,     8.0 core-min in all, longest    4.4 min
tamsel/faults  pump_offset  6 runs,     6.9 core-min in all, longest    1.3 min
all runs: 101, 3992.1 core-minutes (budget 400); longest 90.7 min, flow tt (budget 40): BUDGET NOT HELD
processor time: 730.2 core-minutes in the 99 runs that print it; 2 runs print none
```
