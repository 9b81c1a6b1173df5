# Tamsel review table

Each finding of the design reviews (Tamsel design review: the plan, R1 to R10; the first loop,
R11 to R15; the amended plan, R16 to R19; the calibrated loop and its model, R20 to R23; the
two-part control path, R24 to R28) with the test or run that answers it and its result.
Figures are the worst over the corners and temperature ends each row names, and each names its
run:

- "CI run": `.ci/run` on a clean clone of this repository, commit 778e8b9, 2026-12-22 (started
  14:42 UTC, ended 16:03 UTC): `make test`, every configuration's `signoff run`, with the array
  extracted in every bench that lists it; the README's table and doc/results.md come from it
  (Sign-off time, below).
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
| R1 oscillator gain of ~10 GHz/V | array bench `kvco_ratio`, row vco_kvco_ratio (<= 1.25), every corner at both ends; loop and model benches print the trim's `kvco_ghz_per_v` | met: 1.0846 to 1.2459 (thin at ss 125 C) on the extracted array in the CI run (1.086 to 1.233 on the schematic array, array final runs); Kvco of the lock band 0.71 to 0.97 GHz/V (model runs). Listed thin: vco-kvco-ratio-thin |
| R2 loop filter sized for crossover | pump bench `lpf_r_kohm`, `lpf_c1_pf`, `lpf_c2_pf` (rows lpf_r, lpf_c1, lpf_c2); bench model's bandwidth and peaking at the trim's code, one code either side and along the ramp, with the control path's delay | met: R 5.34 to 6.70 kOhm, C1 43.3 to 53.0 pF, C2 1.45 to 1.76 pF (pump final runs); bandwidth 4.38 to 7.27 MHz, peaking 1.22 to 1.47 dB (model runs), after the trim's target moved from 29 to 25 counts (Tamsel design failures, model) |
| R3 pump current against the filter resistor | pump bench `icp_r_v`, row pump_icp_r (0.598 V +-5 %), every corner at both ends | met: 0.592 to 0.603 V (pump final runs) |
| R4 temperature ramp margin | array bench drift at both ends; bench model's ramp (ss and ff, 165 C each way from the band chosen at that end); no_band in the logic (make logic, the best band 6 counts off) | ramp met: 273 to 385 mV (model runs). Drift within 3 % in the lock bands at V_MID (tt -0.16 %, ss +1.36 to +1.82 %, ff -2.11 %), -5.5 % in band 0 at V_LO (array final runs). no_band case met in make logic. Pending: array-drift, tempsweep |
| R5 followers and power | array bench `slew_margin`, `array_power_mw`; loop bench `power_mw` (row power <= 90 mW); outputs bench `phbuf_power_mw` | met; whole PLL 41.753 mW at tt with the extracted array (CI run); phase buffer 0.234 to 0.398 mW (thin at ff -40 C, phbuf-margins) |
| R6 mode check blind to two modes | outputs bench: the sampler at the five modes (rows sampler_verdicts, sampler_margin); bench preset: the logic's own sequence on the transistor oscillator group and sampler, four release timings, the check alone in each other mode, the mode change after lock (row mode) | met: 0 wrong verdicts in the outputs bench; preset errors 0 at all six corner-ends (preset final runs). Pending: ci-time (the preset bench's 17 to 24 minutes) |
| R7 window against the PMOS threshold; corners | array bench `sink_vds_margin_v`, `hbt_vbc_max_v`, `tail_vds_margin_v` at both ends of every corner | met: tail margin >= 0.65 V, sink >= 0.43 V, V_BC <= 0.423 V (array final runs) |
| R8 gain trim against the slope at lock | bench model: the trim's count difference and code, bandwidth and peaking at the trim point, one code either side, and the ramp's worst point; PFD-pump gain (pump_pulse `cp_gain_min_pct`, `cp_gain_max_pct`) | met: see R2; PFD-pump gain 90.8 to 114 % of Icp (pump final runs). Listed thin: pump-trim-range (code 0 at ff 125 C) |
| R9 DNL and spur on the schematic array | the array's layout key in both configurations, so every bench that lists it simulates the extracted netlist; the loop bench prints `spur_dbc` only when `spice.array_extracted` is true, else `spur_schematic_dbc` (tests/test_loop.py, SpurName); benches/phases.py prints `dnl_rms_lsb` only on the extracted array and `dnl_schematic_lsb` on the schematic (tests/test_phases.py); spice.array_extracted (tests/test_spice.py) | met on the extracted array in the CI run: spur_dbc -75.19 dBc at tt; dnl_rms_lsb 0.1805 to 0.3220 LSB over five fixed-seed samples at tt, ss and ff (worst ff sample 5; dnl_stretch missed, a stretch row); lock 5.190 ppm at tt and lock_corners 20.595 (ss) and 2.570 (ff) with the extracted array in the whole-top runs; a scratch schematic run printed only dnl_schematic_lsb (0.2202) |
| R10 sign-off time | every bench prints `sim_points`, `ms_per_point`, `sim_runs`, `core_minutes`; make test prints each run's wall time and the total in core-minutes against CI's budget (benches/bench_times.py) | not held: make test 81 minutes, 603 core-minutes of processor time, the loop's ff run 65.7 minutes, every run started at once so that walls count shared time (longest 75.1 minutes, bench model at ss 125 C) in the CI run; see Sign-off time; pending ci-time |
| R11 V_CTRL-to-tail path ~30 times too noisy | array bench: `.noise` of the path at the lock band's operating point with the bias cell in the deck, densities at 1, 3, 10 and 30 MHz, `ctrl_fnoise_max_hz` (row vco_ctrl_fnoise, Kvco times the density <= 22 Hz/rtHz from 1 to 40 MHz); bench model's jitter by source | not met after three recorded attempts: 143.6 to 171.4 Hz/rtHz on the extracted array (CI run; 456, then 225 to 272, 180 to 186 on the schematic array, Tamsel design failures, vco); the path gives 6.46 to 8.11 ps of the model's 7.02 to 8.75 ps (CI run). Pending: tamsel:spec:vco_ctrl_fnoise, tamsel:spec:model_jitter_control, tamsel:spec:jitter |
| R12 the pump starts ~70 ns after cp_en | pump_pulse `cp_en_settle_ns` (row pump_enable_settle <= 50 ns); the logic's CP_LEAD_CLK = 16 clk (204.8 ns) before hold release, checked by the logic bench's monitor; the loop's settling run prints `settle_cp_lead_step_mv` | met: 0.82 to 1.67 ns (pump final runs); V_CTRL moved 2 to 3 uV over the pump's lead at every corner, and the tt transistor run held 11.2 to 4.9 ps of error over its 9 held cycles with no kick (loop final runs) |
| R13 pump offset +-0.25 ns across the window | pump_offset and pump_pulse: static offset at V_LO, V_MID, V_HI (rows pump_offset_*, +-30 ps), PFD-pump gain at +-10 and +-100 ps (rows pump_gain_min, pump_gain_max); `cp_overlap_ns` printed; fault cp_dump_from_fb (the dump node driven from fb) | offsets met: -24.7 to +10.5 ps; gain 90.8 to 114 % (pump final runs); the fault reads -716.5 and -1133.8 ps at V_LO and V_HI and fails (tt -40 C, patched copy, 11:58 UTC). Overlap 0.58 to 1.15 ns, not cut: pending pump-overlap |
| R14 lock row cannot tell lock from a loop that does nothing | the loop's settling run starts 27 mV and 1.2 ns off (`settle_start_dv_mv`, `settle_start_dphase_ns`) and prints `phase_drift_ps_per_cycle` (row phase_drift <= 0.1 ps) beside freq_err_ppm, which it prints only after both whole-top runs pass; recorded fault loop_pump_off (`make loop-fault`) | lock 5.190 ppm (tt), lock_corners 20.595 (ss) and 2.570 (ff); drift 0.0121 (tt), 0.1333 (ss, missed), 0.0495 (ff) (CI run, extracted array). loop_pump_off (2026-12-21 10:54 UTC, the bench of then): the settling run halted after 38 cycles, 8343.8 ppm and 53.4 ps a cycle, both rows fail. Pending: tamsel:spec:phase_drift |
| R15 block benches biased from ideal sources | fbpath, array, pump, preset, model and loop benches take the bias cell | met: fbpath rows at every corner and end from the bias cell (pump final runs; div_power 6.07 mW at ff 125 C, where the row does not apply) |
| R16 a slow band-current filter breaks the search | array bench steps the band by four and prints `band_settle_ns` (row vco_band_settle, within the 16 settle cycles) | met: 16 to 25 ns against 102 ns (array final runs); no fast mode is needed, so there is no band_fast pin |
| R17 two-run lock passes a wrong count | the loop bench's held run (the whole top, 8 held cycles from the settled state) and step run (the whole top, 40 cycles followed after the 100 ps step) gate the bench on 16 oscillator cycles in every reference cycle and the correction's sign; recorded fault loop_div_miscount | count 16/16 in both runs and sign +1 at tt, ss and ff (CI run); loop_div_miscount (2026-12-21 09:46 UTC): the fit runs count 8, the bench fails with no lock figure |
| R18 perr counted at half the reference rate | pfd registers perr on each reference edge; the logic counts it in the reference domain; make logic: loss with exactly 4 flags in 16, 3 in 16, 4 in 17, lock after 256 clean cycles; fault logic_loss_window; fbpath bench `perr_errors` | met: make logic failures 0, coverage 99.7 % (2026-12-21 12:45 UTC); perr_errors 0 at every corner and end (pump final runs); the fault fails the loss case |
| R19 the control-path budget as spot densities | the row vco_ctrl_fnoise as frequency noise from 1 to 40 MHz; the model's control-path line (row model_jitter_control <= 1 ps) | not met: see R11 |
| R20 bandwidth and peaking hold only at the trim code the model's counts pick | bench model prints bw_mhz_code_m1, peaking_db_code_m1, bw_mhz_code_p1, peaking_db_code_p1 at the trim point (not yet along the ramp, nor for every code d - 1 and d + 1 can pick) | not answered yet: the issue on the array's noise line, part B. At ss -40 C the rows now miss at the trim's own code along the ramp (8.233 MHz, 1.997 dB at its 125 C point; bench model, 2026-12-23 05:05 UTC). Pending: review-r20-r23, tamsel:spec:bandwidth, tamsel:spec:peaking |
| R21 the step response reads the feedback phase half a period early | none yet | not answered yet: the issue on the array's noise line, part B. Pending: review-r20-r23 |
| R22 the array's noise line over its share; the sides' correlation dropped | bench model's jitter_array_ps (the ISF line, sides independent) | not answered yet: the issue on the array's noise line, part A (correlation, transient check, row array_jitter). Pending: review-r20-r23 |
| R23 a trim that fails or ends at its range is not flagged | the C driver reserves TAMSEL_STATUS_TRIM_FAIL unset (bringup/tamsel.h); the logic has no trim_fail bit | not answered yet: the issue on the array's noise line, part B. Pending: review-r20-r23, pump-trim-range |
| R24 to R28 the two-part control path | none yet | not answered yet: the issues on the array's 3 ps share and the control path's rebuild. Pending: review-r24-r28, tamsel:spec:vco_ctrl_fnoise, tamsel:spec:model_jitter_control |

## Sign-off time (R10)

The CI run (`.ci/run` on a clean clone of commit 778e8b9, 2026-12-22, started 14:42 UTC, ended
16:03 UTC, 81 minutes; `make test` exited 0 after 4877 s): unit tests (216, OK), the array's
drawing, then signoff/array.toml (SIGNOFF PASS: DRC 0, LVS match, extraction, array_order on the
extracted array at all six corner-ends, the layout fault caught) beside signoff/tamsel.toml
(SIGNOFF OPEN: every failed item on signoff/pending). The tamsel run's spec check took 4510 s and
its faults 332 s; the three faults were caught (logic_loss_window by logic, cp_dump_from_fb by
pump_offset_vhi, lpf_half_r by model_peaking_tt_hot).

make test started every run of the tamsel sign-off at once (`signoff run -j 40`), and the loop
bench ran its ngspice at nice -20. Its three runs started at once and ran on cores of their own:
the ff run, the longest chain, ended 65.7 minutes in (against ~116 minutes in the CI run of
2026-12-22 06:01 UTC, when they started ~30 minutes in behind 33 runs). The other runs shared
the remaining cores until then, so their wall times count shared time: the table's wall totals
(3319 core-minutes) are not processor time, which the last line gives (603 core-minutes, 308 of
them the loop's). The budget is not held (signoff/pending, ci-time). make test's totals of that
run:

```
array          ring         6 runs,   301.1 core-min in all, longest   53.9 min
tamsel         array        6 runs,   434.8 core-min in all, longest   73.0 min
tamsel         fbpath       6 runs,   108.0 core-min in all, longest   21.1 min
tamsel         logic        1 runs,    23.4 core-min in all, longest   23.4 min
tamsel         loop         3 runs,   308.0 core-min in all, longest   65.7 min
tamsel         loop_ideal   1 runs,     0.2 core-min in all, longest    0.2 min
tamsel         model        6 runs,   446.9 core-min in all, longest   75.1 min
tamsel         outputs      6 runs,    58.0 core-min in all, longest   10.7 min
tamsel         phases       15 runs,   757.5 core-min in all, longest   60.5 min
tamsel         preset       6 runs,   436.2 core-min in all, longest   73.1 min
tamsel         pump         6 runs,   223.9 core-min in all, longest   51.9 min
tamsel         pump_offset  6 runs,    92.0 core-min in all, longest   16.3 min
tamsel         pump_pulse   6 runs,   113.0 core-min in all, longest   21.0 min
tamsel/faults  logic        1 runs,     1.0 core-min in all, longest    1.0 min
tamsel/faults  model        1 runs,     5.4 core-min in all, longest    5.4 min
tamsel/faults  pump_offset  6 runs,     9.9 core-min in all, longest    1.8 min
all runs: 82, 3319.3 core-minutes (budget 400); longest 75.1 min, model ss_temp_125 (budget 40): BUDGET NOT HELD
processor time: 602.8 core-minutes in the 80 runs that print it; 2 runs print none
```
