# Closed loop: design notes (bench loop)

The loop bench (benches/loop.py, rows in signoff/loop.toml and the locked limits) judges lock in
the specification's two runs a corner (Tamsel specification, Definitions: Lock, Spur, Model
match; Tamsel architecture, Benches, model and sign-off). The whole transistor loop from
displaced codes is `make loop` (bench loop_long), and the behavioural loop is bench loop_ideal.

## The runs of bench loop

Every run takes the corner's header and cells from signoff, and each group of printed figures
is preceded by a comment line that names the run it comes from.

1. **Window.** benches/window.py measures V_LO, V_HI and the held V_MID, V_A and V_B on the bias,
   vhold and wincmp cells.
2. **Search and trim** on the oscillator deck (benches/osc.py: bias cell, banddac, replica,
   array, 30 phase buffers into 30 fF), with V_CTRL from a bench source at the held levels. The
   logic's rules and constants are read from rtl/tamsel_ctrl.sv (COUNT_REF, SEARCH_TARGET,
   NO_BAND_MARGIN, the TRIM_D table): binary search from band 8 over fbclk/2 counts, the
   closest-band check, no_band, then the count difference between V_B and V_A and the pump code
   from the RTL's thresholds. The search runs the oscillator deck only where the logic's
   answer needs a count: band 8 (its first trial), then side by side the bands that a step of
   3.5 to 4.5 % a code puts around the target (two, or more where that spread spans a code);
   a trial that a measured band already decides (counts rise with the code) takes that
   decision without a run and is not run later, and the two bands that the closest-band check
   compares are always measured. Three runs in place of four in the runs of 2026-12-21, and
   at tt and ff of 2026-12-23; ss's four in one round after band 8 (the unit tests check the
   answer against the plain search on 400 count tables). Figures:
   search_runs, band_code, search_count, pump_code, trim_count_diff.
3. **Fit runs.** The parabola through the band's three points gives a first lock point. Two
   runs of the oscillator deck with the whole top's feedback path (divin, two div2, cml2cmos,
   div4, biased from the bias cell's own lines) and the sampler on the array, 15 mV either side
   of it, 12.5 ns each with the divider's reset released at 2 ns, give the frequency read from
   5 ns on (the array is within 0.05 % by then), the first feedback edge, the path's delay
   (each stage's output edge from the last crossing of its input before it) and the oscillator
   cycles in every feedback cycle. A count other than 16 stops the bench here. Figures:
   kvco_ghz_per_v (between the two runs), v_lock_v (interpolated), fb_delay_ps.
4. **Settling run** (the lock figure). The oscillator group and the feedback path are one
   behavioural block (benches/ideal.spice, vco_fb): the parabola of step 3, moved and tilted
   through the two fit runs' frequencies, integrated into a phase node, with the path's delay;
   it gives the divided clock directly, through the kit buffer that div4 drives its output with.
   Every other block of the top netlist is on transistors: bias, pfd (with perr), the pump
   (with its shifters), lpf, vhold, wincmp. The phase buffers and the sampler are left out;
   they hang on the behavioural array. The sequence follows the logic: the pump is enabled at
   2 ns, and the divided clock and the reference start CP_LEAD_CLK (16 clk, 204.8 ns) later,
   with V_CTRL and C1's plate 27 mV above the lock point and the reference 1.2 ns after the
   first feedback edge (design review R14). The run lasts 1.5 us from the first edges, at
   steps of at most 100 ps and trtol=1 (Tamsel design failures, loop; 1.3 us moved the drift
   and the error). A slip probe (a bench source that loads nothing: vco_fb's phase node
   against the reference's phase, in reference cycles) halts the run when the phase error
   passes half a reference cycle (the start's 1.2 ns is 0.19): the loop has not locked, the
   bench prints settle_slip_cycles, phase_drift_ps_per_cycle and freq_err_ppm over the cycles
   run (which fail their rows), stops the step run and leaves the held run out. Figures
   over its last 64 reference cycles: settle_start_dv_mv and settle_start_dphase_ns (the start
   against the settled values), settle_cp_lead_step_mv (V_CTRL's largest move while the pump
   is enabled and idle), settle_vctrl_v, settle_static_error_ps, settle_perr_flags (cycles that
   the pfd's flag marks), phase_drift_ps_per_cycle, and freq_err_ppm, which is printed last and
   only when both whole-top runs pass (design review R17). A settling run that does not lock,
   or that did not start displaced, stops the step run, skips the held run and prints its
   freq_err_ppm, which then fails the row.
5. **Whole-top runs.** The whole top (cells/tamsel_pll.spice) on transistors, in two runs
   that share the bench's search, trim and fit runs: the step run starts right after the fit
   runs, beside the settling run, and the held run follows the settling run (see Time: one run
   of 49 cycles took ~72 minutes, and the followed cycles alone fill a bench run). In both,
   the bias cell's nodes take .nodeset values from an operating point of the cell alone (the
   pump bench's deck; without them the whole top's operating point fails at ss 125 C, Tamsel
   design failures, loop), cp_en rises at 0.5 ns, and the first feedback edge comes from a
   probe, the same deck with the
   reference held low, halted by 'stop when' once fbclk has risen after the reset (~4.4 ns):
   the two div2 have no reset, and the state they start in can differ between decks (at ff
   the fit runs' first edges lay 864 ps apart for 30 mV). A count other than 16 in either run,
   or a correction of the wrong sign, fails the bench, and freq_err_ppm is not printed.
   - **Held run**, started in the settled state: V_CTRL and C1's plate at the settling run's
     settled values, and the reference's buffered edge at the first feedback edge less the
     settled static error (the buffer's delay is the settling run's, settle_ref_buffer_ps).
     One reference cycle, then the specification's 8 held cycles: 9 cycles, ~63 ns at 8 ps
     steps. Figures: count_min and count_max (oscillator cycles in every feedback cycle),
     start_error_ps (the first edge against the settled error), held_error_ps and its spread,
     power_mw (both supplies over the 8 held cycles; the reference's buffer has its own
     supply), vctrl_ripple_mv, the spur as spur_dbc when the netlist's array is the drawn
     one's flat extraction and as spur_schematic_dbc on the schematic (design review R9; the
     bench asks spice.array_extracted and names the array it runs on in its second line),
     perr_flags_held.
   - **Step run**, started at the fit runs' lock point: V_CTRL and C1's plate at v_lock_v (the
     point where the settling run's oscillator, fitted to the same runs, settles too), and the
     reference's buffered edge on the first feedback edge (the buffer's delay from a short deck
     of the buffer loaded by the pfd, run beside the window and the search). It cannot take the
     settling run's static error, which runs beside it, so its first edge is off by the whole
     top's settled error (D(0) below). Two reference cycles, then every reference edge 100 ps
     later, followed for the specification's 40 cycles: 42 cycles, ~274 ns at 8 ps. Figures:
     step_count_min and step_count_max, step_start_error_ps, step_perr_flags,
     step_correction_sign, step_peak_ps, step_err_settle_base_pct and step_err_pct. For the
     last, D(k) is each feedback edge's displacement from where the settled whole top would put
     it (the reference edge without the step, plus the held run's mean error, the whole top's
     own settled error; Results gives how well that is known); it starts at the start's own
     error D(0), and the model's is D(0) (1 - h(k)) + 100 ps h(k - 2), h being model.loop.Loop's
     edge response to a unit reference step with this run's parameters (Icp at the chosen code
     with the pump's output at the lock point, the PFD-pump gain as the mean of +100 and -100 ps
     from the pump bench's pulse deck (the real pfd, pump and filter at the mid code; not its
     offset deck, which the model does not read), R, C1 and C2 from the pump bench's AC deck,
     Kvco from the fit runs, and the delay from V_CTRL to the oscillator's frequency:
     osc.ctrl_noise's .ac of the oscillator group at the band and lock point (without its
     .noise, which no figure here reads; the .ac's response is the same to the bit with it), its
     lag at 6 MHz over 360 x 6 MHz (model.loop.delay_from_lag, which fails when the gain there
     looks like a pole's rather than a delay's); printed as model_*). step_err_pct is the
     largest difference over the 40 cycles from the step, as a share of 100 ps;
     step_err_settle_base_pct is the same with the settling run's static error in place of the
     held run's mean.

The reference reaches the pfd through a kit buffer on its own supply, from a smooth wave (tanh
of a sine, ~0.5 ns edges): a PWL or pulse source sets breakpoints at each corner, and every
breakpoint restarts the step size from the smallest (87 points a cycle in the settling run
against ~60 without them). The settling run's steps are at most 100 ps: at 150 and 250 ps it
stopped ('timestep too small') at an internal node of the kit's tie cell in the pfd, which only
leakage defines; it is made again at 50 ps if that happens. The whole top keeps its 8 ps steps
(Tamsel design failures, loop); at 16 ps it stopped in the bias cell's start-up HBT within 1 ns.

## Time

The whole top is the bench's cost. A point of it takes ~90 ms alone and ~110 ms with every core
busy: 9 791 equations, ~4 Newton iterations a point, 87 % of the time in the devices' load
(scratch profile of the CI run's deck, 4 ns at tt, 2026-12-21 17:20 UTC). Its step cannot grow:
10, 12, 16, 20 and 24 ps with trap, 12 to 24 ps with gear and 12 and 16 ps with trap and xmu 0.3
all stopped within 4 ns at a VBIC npn (Tamsel design failures, loop), and gear, a looser reltol
(2e-3, 3e-3) or abstol and vntol left the iterations a point within 3 % of trap's (4 ns scratch
runs, 19:15 UTC). The specification's least cycles (8 held, 40 followed) are therefore ~330 ns
of the whole top a corner, 55 to 72 minutes of one core at CI's load.

On 2026-12-24 the machine (8 cores, AMD EPYC at 2.0 GHz as /proc/cpuinfo reads) took ~1.4 times
the processor time of the CI run of 1b5dabe for the same runs. A copy of the ff step deck of
commit 289a0dc's CI run (extracted array), cut to 4 ns and run alone with ngspice's acct: 141 ms
a point (531 points, 5.4 Newton iterations a point, 26 ms an iteration, 88 % of it the devices'
load), 24 s of operating point and 14 s of parsing (08:35 UTC). The same deck cut to 2 ns, eight
copies at once: without the 30 phase buffers 25 % less transient time, without the 27 sampler
dummies 9 % less; reltol 2e-3, abstol 1e-10 and gear left the iterations a point within 3 %,
vntol 1e-5 added 24 %. The phase buffers and dummies are the array's next stages, which the
specification has every bench keep, so they stay; the ff step run, 34 431 points (95 minutes in
that CI run), is ~81 minutes of a core alone on such a day. In the CI run of commit 42704a3
(2026-12-24, 19:15 UTC) the loop's three runs took 94.7 (tt), 92.6 (ss) and 122.7 (ff)
core-minutes, the ff run 78.8 minutes of wall, with decks that differ from the morning's only
in the halted runs' .save lines, so a point's processor time varies with the machine's state.

So the bench runs two simulations at once after its fit runs: the step run (the 42 cycles of
step 5) starts with the settling run and runs beside it and the held run; the held run follows
the settling run, whose settled state it starts from; the model's decks follow the held run.
The two fit runs, the trim's two runs and the search's guessed pair of bands also run side by
side. A bench run's wall time is then the fit runs' and the step run's, not the sum of all, and
it prints core_minutes (its processor time with its simulations'), which make test's table
counts where it exceeds the wall time. Its ngspice processes run at nice -20 (a line says so
where the system refuses it), so that the step run, the longest chain, keeps a core of its own
while the other benches' runs share the rest.

Ahead of the step run the chain is the window, band 8, one round of bands side by side, the
trim's pair, the fit runs' pair and the step run's probe; the reference buffer's deck runs
beside the window and the search. Nothing runs that no figure reads: the closest-band check's
pair is measured and no other neighbour, and the model's decks leave out the pump bench's
offset deck and ctrl_noise's .noise. At ff (scratch runs of 2026-12-24 02:42 and 02:46 UTC,
up to the step run's start, side by side on a machine shared with other work) the step run
started 15.9 minutes in before and 15.3 after (band 4's run and the buffer's deck, 1.9
minutes of the first, are off the chain; the second's trim and fit runs met a heavier load);
the decks of every run equal the CI run's of 2026-12-23.

`signoff run` starts runs in the limits' row order, one a core, and 33 runs (array, phases,
preset, model) come before the loop's three. In the CI run of 2026-12-22 06:01 UTC the loop's
runs therefore started ~30 minutes in, the ff run's chain (~88 minutes on the extracted array)
ended ~116 minutes in, and CI took 131 minutes, over its 120 (Tamsel design failures, benches).
make test now starts every run of the main sign-off at once (`signoff run -j 40`): the loop's
chains run from the start, the sign-off's wall time is about the larger of the ff chain and all
runs' processor time over the 8 cores, and a run's wall time can be several times its time
alone, so each time-out is ten times the bench's minutes (patience = 10 in the
configurations). In the CI run of 2026-12-22 14:42 UTC (commit 778e8b9) the loop's runs took
50.1 (tt), 51.0 (ss) and 65.7 (ff) minutes, 95.4, 95.3 and 117.3 core-minutes, on the
extracted array, and make test 81 minutes.

The runs of 2026-12-21 18:08 UTC (`signoff sim signoff/tamsel.toml loop --corner C --out
build/work/design/v_C -j 1` for tt, ss and ff side by side, with the preset bench's runs beside
them for part of the time; ~8 processes on 8 cores), before the search's and trim's pairs ran
side by side:

| part | tt | ss | ff |
|---|---|---|---|
| window, search and trim | 4.2 min | 4.5 min | 5.3 min |
| fit runs, side by side | 2.2 min | 2.3 min | 3.0 min |
| settling run (1.5 us, behavioural oscillator) | 29.2 min | 26.4 min | 31.8 min |
| held run's probe and held run (9 cycles) | 15.8 min | 14.4 min | 21.9 min |
| model's decks | 8.4 min | 9.7 min | 9.4 min |
| step run's buffer deck and probe, beside the settling run | 1.6 min | 1.8 min | 2.3 min |
| step run (42 cycles, 274 ns), beside the others | 55.8 min | 54.3 min | 70.7 min |
| the run, wall | 64.0 min | 63.0 min | 81.4 min |
| the run, core_minutes | 114.3 | 110.5 | 141.8 |

ff's whole top takes ~120 ms a point against tt's ~95 at the same steps (the points a ns are
equal), so ff's run is the longest. Every run is over CI's 40 minutes, and the three take
~367 core-minutes, against the 400 that CI allows for every bench together (signoff/pending,
ci-time). signoff/loop.toml sets minutes = 100.

### The settling run's time

Deck: the tt settling run's, as `signoff sim signoff/tamsel.toml loop --corner tt -j 1` wrote it
(2026-12-24 17:28 UTC; the bench was stopped there), run alone with `ngspice -b` at one thread
and the run's start-up file, with rusage, from 17:36 UTC, 2 to 7 of the machine's 8 cores busy
with other runs. The bench's own lock_figures and the lines of main read each raw file.

- 1.705 us in 40 757 accepted and 13 195 rejected time points (24 %), 214 265 Newton
  iterations (5.3 an accepted point), 3 528 equations: 913 s of processor time (15.2
  core-minutes; 15.3 minutes wall), 22 ms an accepted point, 4.3 ms an iteration. Device load
  88.6 %, KLU's factor 4.8 % and solve 1.6 %, truncation error 1.4 %, the rest 3.6 %, of which
  ~1.7 % was ngspice keeping every node's wave in memory (1.19 GB); operating point 3 s,
  parsing 2 s.
- Points: the 205 ns lead (pump enabled, no edges) 2 123 at ~100 ps; the 233 reference cycles
  165 a cycle against 64 at the largest step: ~92 in the 1.6 ns after the reference's rising
  edge (buffer, pfd, the pump's pulses and shifters, perr's delay chain), ~28 about the falling
  edges, 100 ps steps elsewhere. The deck has no XSPICE device, and its only breakpoints are
  the PWL corners of cp_en and the reset, in the lead.

Blocks and features, on 400 ns cuts of that deck run in pairs beside a copy of the cut
(17:42 to 18:20 UTC; the load time an iteration of identical copies ranged over 25 % with the
machine's load, so the shares are rough, and they overlap):

| the cut's change | accepted points | iterations | load time an iteration | processor time |
|---|---|---|---|---|
| none | 7 846 | 36 540 | 3.5 to 4.3 ms | 148 to 182 s |
| pfd behavioural (benches/ideal.spice) | 6 938 | 27 511 | -47 % | -57 % |
| cp behavioural | 6 972 | 32 341 | -29 % | -39 % |
| bias behavioural | 7 840 | 36 492 | -26 % | -25 % |
| vhold and wincmp behavioural | 7 836 | 36 439 | -22 % | -23 % |
| trtol 7 | 4 526 | 20 819 | the same | -41 % |
| ngspice's own solver in place of KLU | 7 837 | 36 411 | the same | factor and solve 18.9 s against 10.7 |

The blocks stay (the specification's loop is on transistors but for the oscillator group), so
the levers are the steps and the solver. None keeps the printed figures: the run's own
numerical noise is above their last digits. ngspice's own solver in place of KLU, a change of
rounding alone, moved the per-cycle error by up to 1.0 ps and V_CTRL by 44 uV within the cut's
30 cycles, and over the whole run (18:32 UTC; 871 s, factor and solve 96 s against 58) by up
to 3.4 ps, reading settle_static_error_ps 19.53 against 18.92, phase_drift_ps_per_cycle 0.0497
against 0.0254, freq_err_ppm 5.206 against 8.101, settle_vctrl_v 1.26669, settle_ref_buffer_ps
149.8 against 149.3 and settle_start_dv_mv 27.03 against 27.04: two runs that differ in
rounding alone differ by 0.024 ps a cycle in the drift (its row allows 0.1), 2.9 ppm and
0.6 ps. trtol 7, the largest lever, took 468 s (20 109 points, 113 520 iterations; 18:24 UTC)
and read settle_static_error_ps 13.81 against 18.92, phase_drift_ps_per_cycle 0.0659 against
0.0254, freq_err_ppm 4.112 against 8.101, settle_vctrl_v 1.26669 against 1.26668,
settle_ref_buffer_ps 148.5 against 149.3 and settle_start_dphase_ns -1.204 against -1.209
(Tamsel design failures, loop).

Kept: trtol=1, KLU and 100 ps steps. Changed: a run halted by 'stop when' saves the vectors it
writes and those its conditions watch (.save), as the plain decks do. The whole run then took
903 s (15.1 minutes wall, 18:09 UTC) against 913, in 78 MB against 1.19 GB, with every saved
wave equal to the bit and so every figure the same; the whole top's first-edge probe, 231 MB
against 403, equal to the bit too. The bench's settle.sp from `signoff sim signoff/tamsel.toml
loop --corner tt -j 1` (18:27 UTC, stopped in the settling run) differs from the earlier one by
the .save line alone, and its lines up to the settling run equal the earlier run's.

## make loop (bench loop_long)

`make loop CORNER=C` runs bench loop_long: steps 1 to 3, then the whole top on transistors from
the chosen codes with V_CTRL and C1's plate 27 mV above the fitted lock point and the reference
1.2 ns after the probe's first feedback edge, for 1.1 us, with the same figures over its last 64
reference cycles (freq_err_ppm, phase_drift_ps_per_cycle, power_mw, the spur named as in the
held run and the start offsets). It prints its progress (simulated time against the total)
about every minute on stderr, from the raw file that ngspice writes as it goes. No row reads
it, so the sign-off does not run it.

It was started at tt on 2026-12-21 06:26 UTC (`signoff sim signoff/tamsel.toml loop_long
--corner tt`, cells as in the working tree then) and showed its progress (9.3 of 1100 ns after
2 minutes); it was stopped after 2 minutes to give its core to the corner runs below, since at
this machine's speed that day (~5.5 ns of the whole top a minute) the run needs ~3.3 hours.
It has not been run to its end; no result of it is recorded.

The lead started it again at tt on 2026-12-21 10:37 UTC (`make loop` equivalent, bench
loop_long, in a snapshot of the tree then, build/work/design/long_tt). After 120 minutes it
showed 569 of 1100 ns (~4.7 ns a minute beside the day's other runs), so it needs ~4 hours and
ended at 15:06 UTC (4.5 hours, 147 485 points at ~109 ms a point; the copy's cells equal the
committed ones, its logic had TRIM_NOMINAL 29, so pump code 3 where the committed logic picks 2).
Band 6, V_CTRL started 28.24 mV and the phase 1.368 ns from where they settled; over the last 64
reference cycles of its 1.1 us: freq_err_ppm 17.336, phase_drift_ps_per_cycle 0.1042 (still
settling at the end), static_error_ps 16.01, perr_flags 0, power_mw 38.423,
spur_schematic_dbc -77.18.

## The behavioural loop (bench loop_ideal)

The settling run of step 4 with every block but the filter behavioural (benches/ideal.spice,
the pfd's model with the perr port), the plan's band centres and Kvco, and the behavioural
vhold's levels for the window. It checks the loop's plan and the bench's own sequence in
about half a minute; we keep it. Final run: `signoff sim build/work/loop2/final.toml loop_ideal
--corner tt --out build/work/loop2/final_ideal -j 1`, 2026-12-21 12:18 UTC, 16 s: band 8, pump
code 3, freq_err_ppm 6.472 (loop_ideal_lock met), drift 0.0448 ps a cycle, static error
-27.79 ps, 20 984 points. The settling run's .control form with the slip probe (10:53 UTC)
gave the same figures and points as its .tran form (09:54 UTC) on the cells of then: 6.859 ppm,
20 990 points.

## Faults (recorded runs)

`make loop-fault FAULT=NAME` copies the tree to build/fault/NAME, applies tests/faults/NAME.patch
and runs bench loop at tt. They are not [[fault]] entries: each reruns the loop bench.

| patch | slip | expected | recorded run |
|---|---|---|---|
| loop_pump_off | the pump's cp_en wired to vss in the top netlist (design review R14) | the settling run does not lock; the transistor run is left out; freq_err_ppm is the settling run's and fails the lock row | 2026-12-21 10:54 UTC (tree copy of then): the settling run halted on its slip probe after 38 reference cycles (V_CTRL still at its start, 1.3156 V), freq_err_ppm 8343.8 (lock missed), phase_drift_ps_per_cycle 53.4 (missed), no transistor run, no spur, power or model figure; 19 minutes (17 987 points, 58 ms a point beside the day's other runs). The first try, 2026-12-21 09:55 UTC, before the probe, ran out of the bench's 40 minutes in the settling run |
| loop_div_miscount | div4's output taken from its first bit: the path divides by 8 (design review R17) | the fit runs count 8 oscillator cycles a feedback cycle and the bench fails, with no lock figure | 2026-12-21 09:46 UTC: the fit run counted 8 oscillator cycles a feedback cycle, the bench failed ('the feedback path divides by [8, 8], not 16'), no freq_err_ppm; 8.5 minutes |

## Results

The runs of 2026-12-21 18:08 UTC (Time), on the schematic (no layout extracted), the committed
cells and logic (TRIM_NOMINAL 25), every figure printed by the bench. The rows marked + are the
CI run's (2026-12-21 19:53 UTC, commit 9221b72), whose bench measures D from the held run's mean
error; the 18:08 runs printed step_err_pct against a start error of zero (26.39, 19.34 and
43.97 %), which counts the whole top's drift to its own settled error as model mismatch. Every
other figure of the CI run equals the 18:08 runs'. step_err_settle_base_pct is the same
comparison from the settling run's static error.

| figure | tt | ss | ff |
|---|---|---|---|
| search_runs | 3 | 3 | 3 |
| band_code, search_count | 6, 126 | 10, 125 | 2, 129 |
| pump_code, trim_count_diff | 2, 32 | 3, 30 | 1, 38 |
| kvco_ghz_per_v, v_lock_v | 0.7734, 1.2886 | 0.7539, 1.2422 | 0.8858, 1.2728 |
| fb_delay_ps | 608.6 | 858.9 | 427.8 |
| settle_start_dv_mv, settle_start_dphase_ns | 27.05, -1.213 | 27.07, -1.186 | 27.02, -1.232 |
| settle_cp_lead_step_mv | 0.003 | 0.002 | 0.003 |
| settle_vctrl_v | 1.28854 | 1.24208 | 1.27280 |
| settle_static_error_ps | 23.33 | -3.79 | 41.82 |
| settle_ref_buffer_ps | 149.8 | 186.7 | 117.9 |
| settle_perr_flags | 0 | 0 | 0 |
| phase_drift_ps_per_cycle (<= 0.1) | 0.0466 | 0.1158 | 0.0132 |
| freq_err_ppm (lock, lock_corners <= 100) | 10.185 | 16.182 | 0.866 |
| count_min, count_max (held run) | 16, 16 | 16, 16 | 16, 16 |
| start_error_ps | -1.79 | -0.59 | -3.45 |
| held_error_ps, held_error_spread_ps | 13.79, 9.05 | 3.71, 6.75 | 27.51, 6.67 |
| power_mw (<= 90, tt), power_vdda_mw, power_vddd_mw | 38.388, 27.733, 10.655 | 40.250, 32.217, 8.033 | 37.994, 24.508, 13.486 |
| vctrl_ripple_mv | 2.866 | 2.741 | 3.124 |
| spur_schematic_dbc | -74.25 | -85.53 | -66.85 |
| perr_flags_held | 0 | 0 | 0 |
| model_icp_ua, model_pfd_gain | 76.415, 0.9675 | 77.356, 0.9690 | 75.453, 0.9603 |
| model_lpf_r_kohm, model_lpf_c1_pf, model_lpf_c2_pf | 5.9793, 48.124, 1.6048 | 6.7046, 52.950, 1.7648 | 5.3358, 43.308, 1.4450 |
| model_ctrl_lag_deg, model_ctrl_delay_ns, model_bw_mhz | 15.182, 7.029, 5.626 | 28.650, 13.264, 7.343 | 10.942, 5.066, 5.291 |
| step_count_min, step_count_max (step run) | 16, 16 | 16, 16 | 16, 16 |
| step_perr_flags, step_correction_sign | 0, 1 | 0, 1 | 0, 1 |
| step_start_error_ps + | -13.84 | -3.74 | -27.52 |
| step_peak_ps, model_step_peak_ps + | 123.72, 115.47 | 140.10, 125.94 | 126.40, 116.08 |
| step_err_settle_base_pct + | 13.12 | 23.93 | 13.29 |
| step_err_pct (model_match <= 20) + | 10.65 | 14.86 | 13.52 |

Every count is 16 and every sign +1, so the bench prints freq_err_ppm at every corner: lock and
lock_corners are met (10.2, 16.2 and 0.87 ppm), power is 38.4 mW at tt, and model_match is met
at every corner (10.7 to 14.9 %). phase_drift misses at ss (0.1158 against 0.1): the settling
run's error is still moving at its end there, as in the runs before. The whole top's settled
error is not known to a few ps: the held runs sit 13.8 (tt), 3.7 (ss) and 27.5 ps (ff), the
settling runs 23.3, -3.8 and 41.8, and the step runs, started with no error, end 18.4, 2.6 and
41.7 ps above the model's response to the step alone (their own step_response.csv). The held
mean is the whole top's own figure, measured before the step run ends, and the bench takes it;
it is still moving over the 8 held cycles (spread 6.7 to 9.1 ps). With the settling run's
error in its place ss reads 23.93 %, over the row (step_err_settle_base_pct, printed beside).

The lock transient (doc/plots/lock_transient.png) is the tt settling run of these runs; the step
response (doc/plots/step_response.png) is the tt step run's 40 followed cycles against the model
with that run's parameters and its 7.03 ns delay, D from the held run's mean error (read from
the 18:08 run's raw files with the present bench's step_figures).

### The extracted array at tt (run of 2026-12-22)

`signoff sim signoff/tamsel.toml loop --corner tt --out build/work/xbench/loop_tt -j 1`, started
2026-12-22 04:41 UTC, 60.3 minutes (112.8 core-minutes, 100 027 points at 68.2 ms, 29 runs,
beside other benches), on the tree with the array's layout key: wherever the bench places the
array (search, trim and fit runs, the held and step runs), it is Magic's flat extraction of
build/array/array.gds, capacitance only, with no wire-load capacitors in cells/array.spice; the
other cells are schematic. The bench ran as it is but for the spur's name; no probe of it names
anything inside the array but the load node l00p that the kick drives, which the extraction
keeps. Against CI's run of the same corner on the schematic (its loop run at tt, 2026-12-22
00:52 UTC, commit 3bb52c1):

| figure | CI, schematic | extracted |
|---|---|---|
| band_code, search_count | 6, 126 | 9, 127 |
| pump_code, trim_count_diff | 2, 32 | 2, 33 |
| kvco_ghz_per_v, v_lock_v, fb_delay_ps | 0.7734, 1.2886, 608.6 | 0.8018, 1.2526, 608.0 |
| settle_start_dv_mv, settle_start_dphase_ns | 27.05, -1.213 | 27.03, -1.211 |
| settle_vctrl_v, settle_static_error_ps | 1.28854, 23.33 | 1.25257, 21.22 |
| phase_drift_ps_per_cycle (<= 0.1) | 0.0466 | 0.0121 |
| freq_err_ppm (lock <= 100) | 10.185 | 5.190 |
| count_min, count_max; step_count_min, step_count_max | 16, 16; 16, 16 | 16, 16; 16, 16 |
| start_error_ps, held_error_ps, held_error_spread_ps | -1.79, 13.79, 9.05 | -1.52, 12.08, 9.09 |
| power_mw (<= 90), power_vdda_mw, power_vddd_mw | 38.388, 27.733, 10.655 | 41.753, 31.110, 10.644 |
| vctrl_ripple_mv | 2.866 | 2.919 |
| spur (<= -35 dBc on the extracted array) | spur_schematic_dbc -74.25 | spur_dbc -75.19 |
| perr_flags_held, step_perr_flags, step_correction_sign | 0, 0, 1 | 0, 0, 1 |
| model_icp_ua, model_pfd_gain | 76.415, 0.9675 | 76.410, 0.9685 |
| model_ctrl_lag_deg, model_ctrl_delay_ns, model_bw_mhz | 15.182, 7.029, 5.626 | 15.752, 7.293, 5.937 |
| step_start_error_ps, step_peak_ps, model_step_peak_ps | -13.84, 123.72, 115.47 | -12.14, 125.26, 115.79 |
| step_err_settle_base_pct, step_err_pct (model_match <= 20) | 13.12, 10.65 | 12.74, 11.09 |

The loop locks three bands up, 36 mV lower on V_CTRL, and every row of the bench at tt is met
on the extracted array: spur -75.2 dBc (the first spur_dbc), power 41.8 mW, lock 5.2 ppm,
model_match 11.1 %, phase_drift 0.012 ps a cycle. Power rises 3.4 mW, all on vdda: the slower
drawn array needs more tail current for 2.5 GHz. settle_ref_buffer_ps 150.0,
settle_cp_lead_step_mv 0.003, settle_perr_flags 0 and the filter's R, C1, C2 are as on the
schematic. The whole top's operating point with KLU passed (with the kit's usual gmin stepping)
in the held and step runs; the bench needed no gmin change at 27 C.

### The final runs of 2026-12-21 11:03 UTC (earlier bench, TRIM_NOMINAL 29)
The final runs, 2026-12-21, on the schematic (no layout extracted), the pump cells frozen at
10:55 UTC and the oscillator group's at 10:12 UTC: `signoff sim build/work/loop2/final.toml
loop --corner tt,ss --out build/work/loop2/final -j 2` (started 11:03 UTC) and the same with
`--corner ff --out build/work/loop2/final_ff -j 1` (11:15 UTC). build/work/loop2/final.toml is
signoff/tamsel.toml with patience = 4: at the day's load the bench needs more than CI's 40
minutes (Time). freq_err_ppm, which the bench prints only after its transistor run, is here
read from each settling run's raw file with the bench's own lock_figures where the bench had
not printed it (marked *).

| figure | tt | ss | ff |
|---|---|---|---|
| search_runs | 3 | 3 | 3 |
| band_code, search_count | 6, 126 | 10, 125 | 2, 129 |
| pump_code, trim_count_diff | 3, 32 | 4, 30 | 2, 38 |
| kvco_ghz_per_v, v_lock_v | 0.7734, 1.2886 | 0.7539, 1.2422 | 0.8858, 1.2728 |
| fb_delay_ps | 608.6 | 858.9 | 427.8 |
| settle_start_dv_mv, settle_start_dphase_ns | 27.03, -1.204 | 27.06, -1.182 | 27.02, -1.224 |
| settle_cp_lead_step_mv | 0.003 | 0.002 | 0.003 |
| settle_vctrl_v | 1.28855 | 1.24209 | 1.27280 |
| settle_static_error_ps | 14.12 | -8.31 | 33.63 |
| settle_ref_buffer_ps | 148.6 | 186.6 | 117.9 |
| settle_perr_flags | 0 | 0 | 0 |
| phase_drift_ps_per_cycle | 0.0183 | 0.1114 | 0.0014 |
| freq_err_ppm | 5.654* | 13.688* | 0.097* |
| count_min, count_max | 16#, 16# | -, - | 16#, 16# |
| start_error_ps | -2.95# | - | -3.49# |
| held_error_ps, held_error_spread_ps | 5.69#, 4.26# | -, - | 29.84#, 6.87# |
| power_mw, power_vdda_mw, power_vddd_mw | 38.424#, 27.770#, 10.654# | -, -, - | 38.041#, 24.553#, 13.488# |
| vctrl_ripple_mv | 3.679# | - | 2.510# |
| spur_schematic_dbc | -63.00# | - | -62.55# |
| perr_flags_held | 0# | - | 0# |
| step_correction_sign | 1# | - | 1# |
| step_peak_ps, model_step_peak_ps | 121.70#, 116.24# | -, - | 49.93#, 59.83# |
| step_err_pct | 8.52# | - | 9.90# |
| model_icp_ua, model_pfd_gain | 87.385+, 0.9675+ | -, - | 86.244+, 0.9616+ |
| model_lpf_r_kohm, model_lpf_c1_pf, model_lpf_c2_pf | 5.9793+, 48.124+, 1.6048+ | -, -, - | 5.3358+, 43.308+, 1.4450+ |
| model_ctrl_lag_deg, model_ctrl_delay_ns, model_bw_mhz | 15.183+, 7.029+, 6.648+ | -, -, - | 10.942+, 5.066+, 6.204+ |

Marks: * read from the settling run's raw file with the bench's lock_figures (the bench prints
freq_err_ppm only after its transistor run); + the bench's model decks (model_response) run by
a scratch script on the run's own cells and lock point while its transistor run went on
(build/work/loop2/model_final_tt, _ff); # read from the transistor run's raw file while ngspice
was still writing it, at 12:46 UTC: the held cycles whole, 22 (tt) and 7 (ff) of the 40
followed cycles, so step_err_pct is over those cycles only. At 12:46 UTC the tt transistor
run was at 206 of 319 ns and the ff one at 109 ns (~4.5 ns a minute); their own figures land
in build/work/loop2/final/spec/loop/tt/command.log and build/work/loop2/final_ff/spec/loop/ff/
command.log when they end (~13:15 and ~13:45 UTC), and were not read for these notes.
Wall times: window to fit runs 10.7 (tt), 11.7 (ss) and ~12 (ff) minutes, settling runs 45.1
(tt), 42.3 (ss) and ~46 (ff) minutes, the probe ~1.4 minutes, the model's decks ~8.5 minutes
beside the day's load.

ss: the settling run ended with its phase error still moving (a step of ~8 ps near 1.45 us, and
-20 to -8 ps over its last 0.3 us), so phase_drift_ps_per_cycle reads 0.111 against the 0.1
allowed. Then the first-edge probe, the whole top at ss (125 C), stopped at its operating point
('timestep too small', initial time point, the bias cell's start-up HBT xqs), and the bench
failed there: no transistor figure at ss. The same deck as a plain .tran, and without KLU, stops
the same way (scratch runs, build/work/loop2/ssop); the run of 06:49 UTC on earlier cells had
found that operating point. With bias_en low at the operating point and rising at 10 ps (as
the logic's reset releases into the bias start-up), the same deck solved it and ran 3 ns with
the array swinging 0.55 V (scratch run biasramp, 12:14 UTC); the bench was not changed to that
start, since no whole run of it was made. Open (below).

The lock transient (doc/plots/lock_transient.png) is the final tt settling run. The step
response (doc/plots/step_response.png) is the final tt transistor run's first 22 followed
cycles (the # reading above) against the model with this run's parameters and its 7.03 ns delay.

### The model with its delay, on the earlier tt run

The tt transistor run of 08:00 UTC (build/work/loop/dev_tt, cells of then: band 7, pump code 3)
read again with the model carrying the V_CTRL-to-frequency delay measured at its own lock point
on its own cells (osc.ctrl_noise: 14.66 degrees at 6 MHz, 6.79 ns; scratch run
build/work/loop2/model_tt, 2026-12-21 10:55 UTC): step_err_pct 11.74 % (20.91 % without the
delay), the model's peak 116.0 ps against the transistor loop's 117.3 ps, model bandwidth 6.59
MHz. Without the delay the model answered 2 to 3 cycles early; the delay is what it lacked.

### The whole top's held error against the settling run's

In the transistor runs of 08:00 (tt) and 08:21 (ff) the error over the held cycles went 6.0,
3.6, 1.7, 1.0, 0.9 ... 3.4 ps at tt (the settling run's 17.5 ps) and 31.2, 25.4, 22.7 ... 25.3 ps
at ff (34.6), and after the step it came to rest near 21 to 25 ps (tt) and 44 to 47 ps (ff).
D(0), the start's own error against the settled one, is what the run starts from; what the
comparison leaves out is a frequency offset: the whole top does not lock at exactly the
settling run's V_CTRL. Fitting the model's free response (a static offset s and an offset
of the oscillator's frequency, with the delay of 8 ns) over each whole run gives s = 0.9 ps and
1.5 ps a cycle at tt (~240 ppm, ~0.8 mV of V_CTRL at 0.77 GHz/V) and s = 3.8 ps and 1.5 ps a
cycle at ff: within what the fit runs can read (the array is within 0.05 % by 5 ns, ~1.6 mV).
Fitted on the 9 held cycles alone the two terms are not separable (ff: s = 21 ps, 4.4 ps a
cycle), so the bench keeps its comparison: D(0) decaying as the model's 1 - h(k), the step
as 100 ps h(k - 9); with delays of 5 to 10 ns it reads 11.7 to 12.0 % at tt and 8.3 to 8.9 %
at ff on those runs (scratch analysis, build/work/loop2/cmp.py). A longer fit run (25 ns,
read from 12 ns) would narrow the offset at ~3 minutes a corner more; not done.

### loop-start-step (design review R12)

With the pump enabled 204.8 ns before the first edges, as the logic does, V_CTRL moved by 3 uV
(tt), 2 uV (ss) and 3 uV (ff) in that time in the final settling runs (settle_cp_lead_step_mv).
In the final tt transistor run (cp_en 4 ns before the first edge) the error went 11.2, 8.9,
6.9, 5.8, 5.1, 4.7, 4.6, 4.7, 4.9 ps over the 9 cycles before the step, V_CTRL stayed within
its 3.8 mV of pump ripple and C1's plate within 0.2 mV (read from its raw file at 12:26 UTC,
build/work/loop2/start_check.py): the item's symptom (the error growing to +70 ps over ~65
ns, then a ~35 mV step) does not appear. The settling runs start 1.2 ns off on purpose, so
they cannot show it.

## Open

- model_match rests on the whole top's settled error, known to a few ps (Results): 10.7 to
  14.9 % from the held runs' mean, 13.1 to 23.9 % from the settling runs' error. A held run long
  enough to settle, or a step run started from the held run's end state (wrnodev, as the preset
  bench forks its timings), would fix it, at ~15 to 20 minutes a corner more.
- phase_drift at ss: 0.1158 ps a cycle against 0.1, the settling run's error still moving at the
  end of 1.5 us (signoff/pending).
- CI's time: 63 to 81 minutes a corner against the 40 allowed (Time; signoff/pending, ci-time).
- The fit runs read the array's frequency within ~0.05 %, which starts the whole top ~1 mV off
  its own lock point.
