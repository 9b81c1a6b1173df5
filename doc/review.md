# Tamsel review table

Each finding of the design reviews (Tamsel design review: the plan, R1 to R10; the first loop,
R11 to R15; the amended plan, R16 to R19) with the test or run that answers it and its result.
Figures are the worst over the corners and temperature ends each row names, and each names its
run:

- "CI run": `.ci/run` on a clean clone of this repository, commit 3bb52c1, 2026-12-22 (started
  00:29 UTC, ended 02:10 UTC): `make test`, every configuration's `signoff run`; the README's
  table and doc/results.md come from it (Sign-off time, below).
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
| R1 oscillator gain of ~10 GHz/V | array bench `kvco_ratio`, row vco_kvco_ratio (<= 1.25), every corner at both ends; loop and model benches print the trim's `kvco_ghz_per_v` | met: 1.086 to 1.233 (thin at ss 125 C, band 15) in the array final runs; Kvco of the lock band 0.71 to 0.97 GHz/V (model runs). Listed thin: vco-kvco-ratio-thin |
| R2 loop filter sized for crossover | pump bench `lpf_r_kohm`, `lpf_c1_pf`, `lpf_c2_pf` (rows lpf_r, lpf_c1, lpf_c2); bench model's bandwidth and peaking at the trim's code, one code either side and along the ramp, with the control path's delay | met: R 5.34 to 6.70 kOhm, C1 43.3 to 53.0 pF, C2 1.45 to 1.76 pF (pump final runs); bandwidth 4.38 to 7.27 MHz, peaking 1.22 to 1.47 dB (model runs), after the trim's target moved from 29 to 25 counts (Tamsel design failures, model) |
| R3 pump current against the filter resistor | pump bench `icp_r_v`, row pump_icp_r (0.598 V +-5 %), every corner at both ends | met: 0.592 to 0.603 V (pump final runs) |
| R4 temperature ramp margin | array bench drift at both ends; bench model's ramp (ss and ff, 165 C each way from the band chosen at that end); no_band in the logic (make logic, the best band 6 counts off) | ramp met: 273 to 385 mV (model runs). Drift within 3 % in the lock bands at V_MID (tt -0.16 %, ss +1.36 to +1.82 %, ff -2.11 %), -5.5 % in band 0 at V_LO (array final runs). no_band case met in make logic. Pending: array-drift, tempsweep |
| R5 followers and power | array bench `slew_margin`, `array_power_mw`; loop bench `power_mw` (row power <= 90 mW); outputs bench `phbuf_power_mw` | met; whole PLL 38.4 mW at tt (loop final run, read before its end); phase buffer 0.234 to 0.398 mW (thin at ff -40 C, phbuf-margins) |
| R6 mode check blind to two modes | outputs bench: the sampler at the five modes (rows sampler_verdicts, sampler_margin); bench preset: the logic's own sequence on the transistor oscillator group and sampler, four release timings, the check alone in each other mode, the mode change after lock (row mode) | met: 0 wrong verdicts in the outputs bench; preset errors 0 at all six corner-ends (preset final runs). Pending: ci-time (the preset bench's 17 to 24 minutes) |
| R7 window against the PMOS threshold; corners | array bench `sink_vds_margin_v`, `hbt_vbc_max_v`, `tail_vds_margin_v` at both ends of every corner | met: tail margin >= 0.65 V, sink >= 0.43 V, V_BC <= 0.423 V (array final runs) |
| R8 gain trim against the slope at lock | bench model: the trim's count difference and code, bandwidth and peaking at the trim point, one code either side, and the ramp's worst point; PFD-pump gain (pump_pulse `cp_gain_min_pct`, `cp_gain_max_pct`) | met: see R2; PFD-pump gain 90.8 to 114 % of Icp (pump final runs). Listed thin: pump-trim-range (code 0 at ff 125 C) |
| R9 DNL and spur on the schematic array | the array's layout key in both configurations, so every bench that lists it simulates the extracted netlist; the loop bench prints `spur_dbc` only when `spice.array_extracted` is true, else `spur_schematic_dbc` (tests/test_loop.py, SpurName); benches/phases.py prints `dnl_rms_lsb` only on the extracted array and `dnl_schematic_lsb` on the schematic (tests/test_phases.py); spice.array_extracted (tests/test_spice.py) | on the extracted array: spur_dbc -75.19 dBc at tt, met (`signoff sim signoff/tamsel.toml loop --corner tt`, 2026-12-22 04:41 UTC); dnl_rms_lsb 0.180 to 0.322 LSB over five samples at tt, ss and ff, met, worst ff sample 5 (`signoff sim signoff/tamsel.toml phases --corner C`, 2026-12-22 05:13 to 05:40 UTC); a scratch schematic run printed only dnl_schematic_lsb (0.2202); CI's figures in the README's table |
| R10 sign-off time | every bench prints `sim_points`, `ms_per_point`, `sim_runs`, `core_minutes`; make test prints each run's wall time and the total in core-minutes against CI's budget (benches/bench_times.py) | not held: 101 minutes, 790 core-minutes, longest run 68.7 minutes (bench loop at ff) in the CI run; see Sign-off time; pending ci-time |
| R11 V_CTRL-to-tail path ~30 times too noisy | array bench: `.noise` of the path at the lock band's operating point with the bias cell in the deck, densities at 1, 3, 10 and 30 MHz, `ctrl_fnoise_max_hz` (row vco_ctrl_fnoise, Kvco times the density <= 22 Hz/rtHz from 1 to 40 MHz); bench model's jitter by source | not met after three recorded attempts: 148 to 179 Hz/rtHz (456, then 225 to 272, 180 to 186; array final runs; Tamsel design failures, vco); the path gives 6.8 to 8.1 ps of the model's 7.3 to 8.7 ps (model runs). Pending: tamsel:spec:vco_ctrl_fnoise, tamsel:spec:model_jitter_control, tamsel:spec:jitter |
| R12 the pump starts ~70 ns after cp_en | pump_pulse `cp_en_settle_ns` (row pump_enable_settle <= 50 ns); the logic's CP_LEAD_CLK = 16 clk (204.8 ns) before hold release, checked by the logic bench's monitor; the loop's settling run prints `settle_cp_lead_step_mv` | met: 0.82 to 1.67 ns (pump final runs); V_CTRL moved 2 to 3 uV over the pump's lead at every corner, and the tt transistor run held 11.2 to 4.9 ps of error over its 9 held cycles with no kick (loop final runs) |
| R13 pump offset +-0.25 ns across the window | pump_offset and pump_pulse: static offset at V_LO, V_MID, V_HI (rows pump_offset_*, +-30 ps), PFD-pump gain at +-10 and +-100 ps (rows pump_gain_min, pump_gain_max); `cp_overlap_ns` printed; fault cp_dump_from_fb (the dump node driven from fb) | offsets met: -24.7 to +10.5 ps; gain 90.8 to 114 % (pump final runs); the fault reads -716.5 and -1133.8 ps at V_LO and V_HI and fails (tt -40 C, patched copy, 11:58 UTC). Overlap 0.58 to 1.15 ns, not cut: pending pump-overlap |
| R14 lock row cannot tell lock from a loop that does nothing | the loop's settling run starts 27 mV and 1.2 ns off (`settle_start_dv_mv`, `settle_start_dphase_ns`) and prints `phase_drift_ps_per_cycle` (row phase_drift <= 0.1 ps) beside freq_err_ppm, which it prints only after both whole-top runs pass; recorded fault loop_pump_off (`make loop-fault`) | lock 10.185 ppm (tt), lock_corners 16.182 (ss) and 0.866 (ff); drift 0.0466 (tt), 0.1158 (ss, missed), 0.0132 (ff) (CI run). loop_pump_off (2026-12-21 10:54 UTC, the bench of then): the settling run halted after 38 cycles, 8343.8 ppm and 53.4 ps a cycle, both rows fail. Pending: tamsel:spec:phase_drift |
| R15 block benches biased from ideal sources | fbpath, array, pump, preset, model and loop benches take the bias cell | met: fbpath rows at every corner and end from the bias cell (pump final runs; div_power 6.07 mW at ff 125 C, where the row does not apply) |
| R16 a slow band-current filter breaks the search | array bench steps the band by four and prints `band_settle_ns` (row vco_band_settle, within the 16 settle cycles) | met: 16 to 25 ns against 102 ns (array final runs); no fast mode is needed, so there is no band_fast pin |
| R17 two-run lock passes a wrong count | the loop bench's held run (the whole top, 8 held cycles from the settled state) and step run (the whole top, 40 cycles followed after the 100 ps step) gate the bench on 16 oscillator cycles in every reference cycle and the correction's sign; recorded fault loop_div_miscount | count 16/16 in both runs and sign +1 at tt, ss and ff (CI run); loop_div_miscount (2026-12-21 09:46 UTC): the fit runs count 8, the bench fails with no lock figure |
| R18 perr counted at half the reference rate | pfd registers perr on each reference edge; the logic counts it in the reference domain; make logic: loss with exactly 4 flags in 16, 3 in 16, 4 in 17, lock after 256 clean cycles; fault logic_loss_window; fbpath bench `perr_errors` | met: make logic failures 0, coverage 99.7 % (2026-12-21 12:45 UTC); perr_errors 0 at every corner and end (pump final runs); the fault fails the loss case |
| R19 the control-path budget as spot densities | the row vco_ctrl_fnoise as frequency noise from 1 to 40 MHz; the model's control-path line (row model_jitter_control <= 1 ps) | not met: see R11 |

## Sign-off time (R10)

The CI run (`.ci/run` on a clean clone of commit 3bb52c1, 2026-12-22, started 00:29:03 UTC,
ended 02:10:29 UTC, 101 minutes; `make test` exited 0, SIGNOFF OPEN on both configurations):
unit tests (199, OK), the array's drawing, signoff/array.toml (SIGNOFF OPEN: array_order met on
the schematic by bench ring at all six corner-ends, pending until the extracted array; 159 s),
then signoff/tamsel.toml (SIGNOFF OPEN). Its spec check took 5418 s and its faults 450 s. Bench
loop started ~20 to 24 minutes into the tamsel run, behind the array, preset and model runs that
the locked rows put first, and its ff run ended last (68.7 minutes). Every failed item was on
signoff/pending. The three faults were caught (logic_loss_window by logic, cp_dump_from_fb by
pump_offset_vhi, lpf_half_r by model_peaking_tt_hot). The budget is not held (signoff/pending,
ci-time). make test's table of that run:

```
== bench times (wall a run, from the run folders under build/signoff/array, build/signoff/tamsel; totals in core-minutes, a run's wall or processor time, the larger)
array          ring         ff_temp_-40          2.6 min  sim_points 3516  ms_per_point 44.519  core_minutes 2.6
array          ring         ff_temp_125          2.2 min  sim_points 3498  ms_per_point 37.069  core_minutes 2.2
array          ring         ss_temp_-40          2.6 min  sim_points 3496  ms_per_point 44.111  core_minutes 2.6
array          ring         ss_temp_125          2.2 min  sim_points 3497  ms_per_point 37.973  core_minutes 2.2
array          ring         tt_temp_-40          2.6 min  sim_points 3499  ms_per_point 45.228  core_minutes 2.6
array          ring         tt_temp_125          2.3 min  sim_points 3497  ms_per_point 38.911  core_minutes 2.3
tamsel/faults  pump_offset  ff_temp_-40          2.1 min  sim_points 2368  ms_per_point 52.848  core_minutes 2.1
tamsel/faults  pump_offset  ff_temp_125          1.9 min  sim_points 2235  ms_per_point 51.217  core_minutes 1.9
tamsel/faults  pump_offset  ss_temp_-40          2.1 min  sim_points 2276  ms_per_point 54.518  core_minutes 2.1
tamsel/faults  pump_offset  ss_temp_125          1.9 min  sim_points 2136  ms_per_point 54.010  core_minutes 1.9
tamsel/faults  pump_offset  tt_temp_-40          2.0 min  sim_points 2334  ms_per_point 49.746  core_minutes 1.9
tamsel/faults  pump_offset  tt_temp_125          1.9 min  sim_points 2194  ms_per_point 50.199  core_minutes 1.8
tamsel/faults  logic        tt                   1.0 min  sim_points 114513  ms_per_point 0.524
tamsel/faults  model        tt_temp_125          7.4 min  sim_points 12214  ms_per_point 35.944  core_minutes 7.4
tamsel         array        ff_temp_-40          8.3 min  sim_points 10243  ms_per_point 48.325  core_minutes 5.5
tamsel         array        ff_temp_125          7.8 min  sim_points 10212  ms_per_point 45.364  core_minutes 5.0
tamsel         array        ss_temp_-40          8.3 min  sim_points 10131  ms_per_point 49.101  core_minutes 5.8
tamsel         array        ss_temp_125          7.6 min  sim_points 10112  ms_per_point 44.904  core_minutes 5.1
tamsel         array        tt_temp_-40          8.5 min  sim_points 10150  ms_per_point 50.130  core_minutes 5.7
tamsel         array        tt_temp_125          7.8 min  sim_points 10142  ms_per_point 45.590  core_minutes 5.2
tamsel         fbpath       ff_temp_-40          9.5 min  sim_points 22868  ms_per_point 24.924  core_minutes 3.8
tamsel         fbpath       ff_temp_125          7.9 min  sim_points 22835  ms_per_point 20.825  core_minutes 3.3
tamsel         fbpath       ss_temp_-40          9.9 min  sim_points 22790  ms_per_point 26.017  core_minutes 3.9
tamsel         fbpath       ss_temp_125          8.4 min  sim_points 22774  ms_per_point 22.126  core_minutes 3.5
tamsel         fbpath       tt_temp_-40         10.4 min  sim_points 22826  ms_per_point 27.389  core_minutes 4.0
tamsel         fbpath       tt_temp_125          9.1 min  sim_points 22801  ms_per_point 23.856  core_minutes 3.6
tamsel         logic        tt                   2.2 min  sim_points 114687  ms_per_point 1.127
tamsel         loop         ff                  68.7 min  sim_points 104379  ms_per_point 72.799  core_minutes 126.4
tamsel         loop         ss                  52.2 min  sim_points 95490  ms_per_point 60.973  core_minutes 96.7
tamsel         loop         tt                  54.2 min  sim_points 99624  ms_per_point 62.285  core_minutes 103.2
tamsel         loop_ideal   tt                   0.2 min  sim_points 20984  ms_per_point 0.512  core_minutes 0.2
tamsel         model        ff_temp_-40         17.3 min  sim_points 12524  ms_per_point 82.118  core_minutes 8.7
tamsel         model        ff_temp_125         14.5 min  sim_points 12359  ms_per_point 69.508  core_minutes 7.5
tamsel         model        ss_temp_-40         14.8 min  sim_points 12106  ms_per_point 72.275  core_minutes 8.3
tamsel         model        ss_temp_125         12.6 min  sim_points 12023  ms_per_point 62.211  core_minutes 7.3
tamsel         model        tt_temp_-40         15.0 min  sim_points 12329  ms_per_point 71.665  core_minutes 8.7
tamsel         model        tt_temp_125         13.1 min  sim_points 12206  ms_per_point 63.758  core_minutes 7.5
tamsel         outputs      ff_temp_-40          3.3 min  sim_points 13872  ms_per_point 14.414  core_minutes 1.9
tamsel         outputs      ff_temp_125          2.9 min  sim_points 13872  ms_per_point 12.491  core_minutes 1.9
tamsel         outputs      ss_temp_-40          4.8 min  sim_points 13872  ms_per_point 20.687  core_minutes 1.8
tamsel         outputs      ss_temp_125          3.4 min  sim_points 13872  ms_per_point 14.823  core_minutes 1.9
tamsel         outputs      tt_temp_-40          4.7 min  sim_points 13872  ms_per_point 20.066  core_minutes 1.9
tamsel         outputs      tt_temp_125          4.6 min  sim_points 13872  ms_per_point 19.656  core_minutes 1.8
tamsel         preset       ff_temp_-40         12.0 min  sim_points 12320  ms_per_point 178.504  core_minutes 17.3
tamsel         preset       ff_temp_125         11.3 min  sim_points 12207  ms_per_point 194.731  core_minutes 18.4
tamsel         preset       ss_temp_-40         11.5 min  sim_points 12205  ms_per_point 175.141  core_minutes 15.5
tamsel         preset       ss_temp_125         11.1 min  sim_points 12206  ms_per_point 178.261  core_minutes 16.2
tamsel         preset       tt_temp_-40          9.0 min  sim_points 12208  ms_per_point 127.047  core_minutes 16.2
tamsel         preset       tt_temp_125          8.5 min  sim_points 12206  ms_per_point 131.069  core_minutes 16.4
tamsel         pump         ff_temp_-40          6.7 min  sim_points 5638  ms_per_point 70.733  core_minutes 2.7
tamsel         pump         ff_temp_125          6.3 min  sim_points 5609  ms_per_point 67.052  core_minutes 2.5
tamsel         pump         ss_temp_-40          5.5 min  sim_points 5630  ms_per_point 58.713  core_minutes 2.4
tamsel         pump         ss_temp_125          6.5 min  sim_points 5605  ms_per_point 69.071  core_minutes 2.6
tamsel         pump         tt_temp_-40          5.6 min  sim_points 5639  ms_per_point 59.067  core_minutes 2.4
tamsel         pump         tt_temp_125          6.8 min  sim_points 5608  ms_per_point 72.212  core_minutes 2.9
tamsel         pump_offset  ff_temp_-40          5.2 min  sim_points 2344  ms_per_point 132.546  core_minutes 2.0
tamsel         pump_offset  ff_temp_125          4.2 min  sim_points 2212  ms_per_point 112.086  core_minutes 1.7
tamsel         pump_offset  ss_temp_-40          5.5 min  sim_points 2238  ms_per_point 145.710  core_minutes 2.2
tamsel         pump_offset  ss_temp_125          5.4 min  sim_points 2117  ms_per_point 151.408  core_minutes 2.1
tamsel         pump_offset  tt_temp_-40          4.8 min  sim_points 2306  ms_per_point 124.387  core_minutes 1.9
tamsel         pump_offset  tt_temp_125          5.1 min  sim_points 2183  ms_per_point 139.656  core_minutes 2.0
tamsel         pump_pulse   ff_temp_-40          7.6 min  sim_points 5948  ms_per_point 76.133  core_minutes 3.1
tamsel         pump_pulse   ff_temp_125          6.9 min  sim_points 5525  ms_per_point 74.897  core_minutes 2.8
tamsel         pump_pulse   ss_temp_-40          7.3 min  sim_points 5611  ms_per_point 77.819  core_minutes 3.1
tamsel         pump_pulse   ss_temp_125          7.2 min  sim_points 5247  ms_per_point 81.997  core_minutes 2.8
tamsel         pump_pulse   tt_temp_-40          7.8 min  sim_points 5783  ms_per_point 80.667  core_minutes 3.1
tamsel         pump_pulse   tt_temp_125          7.4 min  sim_points 5400  ms_per_point 81.588  core_minutes 2.8
array          ring         6 runs,    14.6 core-min in all, longest    2.6 min
tamsel         array        6 runs,    48.3 core-min in all, longest    8.5 min
tamsel         fbpath       6 runs,    55.3 core-min in all, longest   10.4 min
tamsel         logic        1 runs,     2.2 core-min in all, longest    2.2 min
tamsel         loop         3 runs,   326.3 core-min in all, longest   68.7 min
tamsel         loop_ideal   1 runs,     0.2 core-min in all, longest    0.2 min
tamsel         model        6 runs,    87.2 core-min in all, longest   17.3 min
tamsel         outputs      6 runs,    23.7 core-min in all, longest    4.8 min
tamsel         preset       6 runs,   100.0 core-min in all, longest   12.0 min
tamsel         pump         6 runs,    37.4 core-min in all, longest    6.8 min
tamsel         pump_offset  6 runs,    30.1 core-min in all, longest    5.5 min
tamsel         pump_pulse   6 runs,    44.2 core-min in all, longest    7.8 min
tamsel/faults  logic        1 runs,     1.0 core-min in all, longest    1.0 min
tamsel/faults  model        1 runs,     7.4 core-min in all, longest    7.4 min
tamsel/faults  pump_offset  6 runs,    11.9 core-min in all, longest    2.1 min
all runs: 67, 789.8 core-minutes (budget 400); longest 68.7 min, loop ff (budget 40): BUDGET NOT HELD
```
