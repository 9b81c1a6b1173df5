# Tamsel review table

Each finding of the design review of the plan (Tamsel design review, R1 to R10) with the test or
run that answers it and its result. "CI run" is `.ci/run` on a clean clone of this repository,
started 2026-12-20 22:45 UTC (`make test`: unit tests, `signoff run signoff/tamsel.toml`); its
three array runs at -40 C stopped at the bench's 30-minute limit (see Sign-off time), and their
figures come from `signoff sim signoff/tamsel.toml array --corner C --at temp=-40` on the same
clone, started 23:36 ("-40 C runs"). Figures are the worst over the corners and temperature
ends each row names; doc/results.md lists every row.

| finding | shows it | result |
|---|---|---|
| R1 oscillator gain of ~10 GHz/V | array bench: `kvco_ratio` (largest over smallest Kvco of a band across V_LO, V_MID, V_HI), row `vco_kvco_ratio` (<= 1.25), every corner at both temperature ends; the loop bench prints the trim's `kvco_ghz_per_v` | Kvco in the lock bands 0.68 to 0.96 GHz/V (array bench), 0.77 GHz/V from the trim at tt (CI run, loop). kvco_ratio 1.10 to 1.18 at tt and ss and at ff 125 C; 1.268 at ff -40 C (-40 C runs): open, on signoff/pending |
| R2 loop filter sized for crossover | pump bench: `lpf_r_kohm`, `lpf_c1_pf`, `lpf_c2_pf`, rows lpf_r, lpf_c1, lpf_c2 (R ~6 kOhm, C1 ~48 pF, C2 ~1.6 pF from the architecture's loop budget) | met at every corner and end (CI run): R 5.34 to 6.70 kOhm, C1 43.3 to 53.0 pF, C2 1.45 to 1.76 pF. Bandwidth and peaking at the trim's code come with the model (pending: bandwidth, peaking) |
| R3 pump current against the filter resistor | pump bench: `icp_r_v` (Icp at the mid code times the filter's R as simulated), row pump_icp_r (0.598 V +-5 %), every corner at both ends; the loop bench prints `icp_r_v` at its corner | met (CI run): 0.593 to 0.603 V; the loop bench at tt, ss, ff: 0.598, 0.593, 0.603 V |
| R4 temperature ramp margin | array bench at both ends of each corner, drift by `python benches/array.py --drift`; no_band (more than 5 counts off) is in the loop bench's search; the ramp row and tempsweep come with the model and logic | open: drift in the lock bands 1.2 % (tt), 0.05 to 0.5 % (ss), 3.5 to 4.3 % (ff), worst 7.7 % at a band end (array runs of 2026-12-20, doc/design/vco.md); band tuning 20.4 % at ss 125 C against the review's 22 % aim (row 18 % met). Pending: ramp, tempsweep, array-drift |
| R5 followers and power | array bench: `slew_margin` (row vco_slew_margin >= 1.5), `array_power_mw` (row vco_array_power <= 56 mW); loop bench: `power_mw` (row power <= 90 mW); outputs bench: `phbuf_power_mw` (row phbuf_power <= 0.4 mW); divin loads the array like a phase buffer (fbpath bench `divin_cin_ff`, outputs bench `phbuf_cin_ff`) | met (CI run): slew margin >= 2.25, array 20.7 to 22.7 mW at 125 C (12 to 14 mW at -40 C), whole PLL 35.6 mW at tt (24.9 vdda, 10.6 vddd), phase buffer 0.234 to 0.398 mW (thin at ff -40 C), divin 2.3 to 2.9 fF against the phase buffer's 1.9 to 2.4 fF |
| R6 mode check blind to two modes | outputs bench: the sampler at each of the five modes' offsets, `sampler_errors` (row sampler_verdicts) and two decision tests 8 degrees either side (row sampler_margin), at the array's smallest swing, every corner at both ends; the row mode (the preset on transistors) comes with the logic | met (CI run): 0 wrong verdicts and 0 margin errors in all six runs. Pending: mode, preset-bench |
| R7 window against the PMOS threshold; corners | array bench at both ends of every corner: `sink_vds_margin_v` (row vco_sink_vds_margin), `hbt_vbc_max_v` (row vco_hbt_vbc), `tail_vds_margin_v` (row vco_tail_headroom); the window is the comparators' own (benches/window.py, `window_source = 1`) | met (CI run and -40 C runs): sink margin >= 0.88 V, V_BC <= 0.421 V, tail margin >= 1.12 V; window V_LO 0.806 to 0.891 V, V_HI 1.568 to 1.734 V |
| R8 gain trim against the slope at lock | loop bench: the trim counts the undivided feedback clock at V_A and V_B (`trim_count_diff`, `pump_code`); array bench `kvco_ratio`; bandwidth and peaking at the worst lock point come with the model | trim at tt: 31 counts (nominal 28.7), pump code 3; at ss: 26 counts, code 5; at ff: 41 counts, code 1 (CI run). Pending: bandwidth, peaking, pump-gain-spread (the PFD-pump gain moves 82 to 132 % of Icp, which the trim does not see) |
| R9 DNL and spur on the schematic array | the loop bench prints `spur_schematic_dbc`, never `spur_dbc`, while the array is not extracted; the rows dnl and spur stay pending until the array is drawn | spur_schematic_dbc -71.9 dBc at tt (CI run); spur and dnl pending (array-layout, phases-bench) |
| R10 sign-off time | every bench prints `sim_points`, `ms_per_point`, `sim_runs`; `make test` prints each run's wall time (benches/bench_times.py); the loop is 0.8 us of loop run plus ~0.09 us of search, trim and first-edge runs | see below |

## Sign-off time (R10)

The CI run (`.ci/run` on a clean clone, 2026-12-20): started 22:45:03 UTC, ended 00:19:46 UTC,
94.7 minutes in all (pip installs and unit tests under a minute); signoff's spec check took
5664 s. signoff runs the benches side by side, one core each, eight at once on this machine's
8 cores, and under that load the whole top netlist ran at ~50 ms a point against ~38 ms alone.
The loop at tt is the long pole: 94.4 minutes (search, trim and first-edge runs ~15 minutes,
then the 0.8 us loop run, 112,404 points at 50.4 ms). The three array runs at -40 C were
stopped at the bench's 30-minute limit: a run of 49 array transients took 27 to 29 minutes at 125 C and more than 30 at -40 C
under that load. The array's limit is now 75 minutes and the loop's 115; with the array runs at
-40 C run out, the whole is expected near 97 minutes of CI's 120. A second `.ci/run` on a clean
clone of the final commit, started 2026-12-21 00:36 and stopped by hand at 00:57 (the session's
time), had all six array runs finished within ~19 minutes, with figures (vco_kvco_ratio 1.268
at ff -40 C again); its loop was not waited for. `make test` now prints this
table after the sign-off (benches/bench_times.py); the run above printed it by the same script
afterwards, from its run folders.

```
== bench times (wall, from the run folders under /tmp/ciroot/main/build/signoff/tamsel/spec)
array        ff_temp_-40          0.0 min  no cost lines: failed or stopped; the time is to its last output
array        ff_temp_125         29.4 min  sim_points 35520  ms_per_point 49.493
array        ss_temp_-40          0.0 min  no cost lines: failed or stopped; the time is to its last output
array        ss_temp_125         26.8 min  sim_points 33239  ms_per_point 48.265
array        tt_temp_-40          0.0 min  no cost lines: failed or stopped; the time is to its last output
array        tt_temp_125         28.4 min  sim_points 34257  ms_per_point 49.630
fbpath       ff_temp_-40          8.6 min  sim_points 162563  ms_per_point 3.176
fbpath       ff_temp_125          8.0 min  sim_points 162563  ms_per_point 2.966
fbpath       ss_temp_-40          8.9 min  sim_points 162563  ms_per_point 3.270
fbpath       ss_temp_125          7.8 min  sim_points 162563  ms_per_point 2.890
fbpath       tt_temp_-40          8.8 min  sim_points 162563  ms_per_point 3.256
fbpath       tt_temp_125          7.9 min  sim_points 162563  ms_per_point 2.918
loop         ff                  16.3 min  sim_points 7629  ms_per_point 127.789
loop         ss                   9.8 min  sim_points 7629  ms_per_point 77.040
loop         tt                  94.4 min  sim_points 112404  ms_per_point 50.383
loop_ideal   tt                   7.6 min  sim_points 1285969  ms_per_point 0.354
outputs      ff_temp_-40          1.2 min  sim_points 13872  ms_per_point 5.016
outputs      ff_temp_125          1.2 min  sim_points 13872  ms_per_point 5.382
outputs      ss_temp_-40          0.9 min  sim_points 13872  ms_per_point 4.007
outputs      ss_temp_125          1.1 min  sim_points 13872  ms_per_point 4.865
outputs      tt_temp_-40          1.0 min  sim_points 13872  ms_per_point 4.176
outputs      tt_temp_125          1.1 min  sim_points 13872  ms_per_point 4.625
pump         ff_temp_-40          2.6 min  sim_points 22121  ms_per_point 7.113
pump         ff_temp_125          2.2 min  sim_points 22129  ms_per_point 5.821
pump         ss_temp_-40          4.1 min  sim_points 22127  ms_per_point 11.046
pump         ss_temp_125          2.6 min  sim_points 22123  ms_per_point 6.973
pump         tt_temp_-40          4.2 min  sim_points 22126  ms_per_point 11.370
pump         tt_temp_125          2.5 min  sim_points 22126  ms_per_point 6.670
array        6 runs,    84.6 min in all, longest   29.4 min
fbpath       6 runs,    50.1 min in all, longest    8.9 min
loop         3 runs,   120.5 min in all, longest   94.4 min
loop_ideal   1 runs,     7.6 min in all, longest    7.6 min
outputs      6 runs,     6.5 min in all, longest    1.2 min
pump         6 runs,    18.2 min in all, longest    4.2 min
```
