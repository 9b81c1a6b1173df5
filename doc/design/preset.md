# Mode preset on transistors (bench preset, row mode)

The row mode (Tamsel specification, part 2, Definitions, Mode) counts the preset trials that end
outside mode -2 and the checks whose verdict is wrong. The bench, benches/preset.py, runs the
logic itself and applies the sequence it produces to the oscillator group on transistors. Its
figure is `errors`, and each trial's verdict is printed as a comment line.

## What the bench runs

- **The logic's sequence.** rtl/tamsel_ctrl.sv runs in Icarus inside the bench, through the
  harness tb/preset_seq.sv (156.25 MHz reference, clk = ref/2, the mode pins driven by the
  bench). The harness prints the clk and ring_en edges from the release of reset. One run reads
  mode -2 throughout (the first preset's releases), one reads a wrong mode throughout (the
  retries). The clk edge at which the logic samples mode[1:0] is found from its behaviour alone:
  of the clk edges between the last release and the rings-off that a wrong mode causes, exactly
  one must let the preset pass when the pins read mode -2 within 2 ns of it and wrong elsewhere.
  With the constants of rtl/tamsel_ctrl.sv (RELEASE_GAP_CLK 1, CHECK_WAIT_CLK 2, RING_OFF_CLK 4,
  MODE_TRIES 3) the releases fall at 0, 12.8, 25.6, 38.4 and 51.2 ns from ring 0's release,
  mode is sampled at 76.8 ns, a wrong mode turns the rings off at 102.4 ns and the retry
  releases ring 0 at 153.6 ns.
- **The transistors.** The oscillator group of benches/osc.py (bias cell, banddac, replica,
  array, the 30 phase buffers each into 30 fF), band 8 (the search's start), V_CTRL from a bench
  source at V_MID, the middle of the window comparator's own window measured in the same run
  (benches/window.py). The sampler is placed as cells/tamsel_pll.spice places it (ap on ph0, bp
  on ph2, bep on ph27). Each ring_en and the logic's clk come from a source with 50 ps edges
  through a kit sg13g2_buf_1. Two sg13g2_dfrbp_1 on that clk take mode0 and mode1, as the
  logic's first synchroniser stage does, and their outputs 0.7 ns after the sampling edge are
  the verdict as the logic reads it (they settled 0.30 to 0.34 ns after the edge at tt -40 C,
  in the run of 09:55 UTC).
- **The mode the array is in** is read from the 30 phases over the last 2 ns before the
  sampling edge: mode -2 only when ph0 .. ph29 rise in that order at steps of 0.5 to 1.5 LSB
  (osc.check_mode). A verdict is right when the flip-flops read (1, 0) exactly when the phases
  show mode -2.
- **Steps.** KLU, trap, a 20 ps largest step. On one release trial (tt 27 C, scratch runs of
  2026-12-21) an 8 ps run with the default solver and a 20 ps KLU run gave the same verdict and
  ring offsets within 0.3 degrees at the check, and the frequency read 1.1 % lower at 20 ps
  (2.457 against 2.484 GHz). A 20 ps run of the kit's npn13G2 can stop with 'timestep too
  small' on a source's breakpoint (Design failures, preset), so ring_en, clk and the kicks are
  behavioural sources with straight 50 ps (kicks 10 ps) edges, which set no breakpoint. Each run
  is halted by 'stop when' on a ramp node, and a session that still stops so is run again at
  8 ps, the step at which every whole-top run has finished. A session whose operating point
  fails with KLU (tt 125 C's shared run, and the ff_wcs 125 C crossing's checks on
  2026-12-23, on the AC-coupled outputs) is run again with KLU's gmin stepping at once in
  steps of 3 (osc.OP_GMIN, as the array and ring benches), and only if that fails too with
  the default solver, at the same step. At tt 125 C KLU's dynamic gmin stepping in steps of
  10 fails on the shared run (then true gmin and source stepping fail: ~37 s lost), in steps
  of 3 it holds in 390 iterations, within 1.7 uV of the default solver's point (583
  iterations; scratch copies of the deck, 2026-12-24), and the shared run is then on KLU's
  time a point: `signoff sim signoff/tamsel.toml preset --corner tt --at temp=125`
  printed the same lines, figures and verdicts as with the default solver's rerun, twice.
  Back to back on a quiet machine it took 17.0 against 17.3 core-minutes and 6.7 against 7.7
  minutes of wall time (the shared run 182 against 212 s; 2026-12-24 18:31 and 18:39 UTC);
  a first pair, 17.6 against 20.2, had scratch runs beside the run before the change. So KLU
  saves ~15 % of the shared run's time here, not half: most of the wall time, little of the
  processor time. The crossing has not been run again since. The bench prints a comment line for each such rerun.
- **The operating point's first attempt.** The sessions that hold nothing (the shared run,
  the checks alone) skip ngspice's plain Newton attempt (`noopiter`): the kit's self-heating
  npn13G2 gives NaN on its first step, so the attempt fails at every corner and end and
  ngspice goes on to dynamic gmin stepping, which starts again from zero. Without it the
  point is the same to the bit (every saved vector at the first and last point, shared and
  check decks at tt -40 and 125 C) and ~100 iterations shorter: the shared run's and first
  check's KLU operating points took 450 to 760 iterations at tt, ss and ff, -40 and 125 C,
  each going on to gmin stepping (scratch copies, V_CTRL at tt's V_MID, 2026-12-24). The
  timings keep the attempt: their held point is found by it at -40 C (no gmin stepping in any of the four timings at tt
  -40 C), and a point found by gmin stepping instead would not be the same. At tt -40 C, where
  no session is run again, `signoff sim signoff/tamsel.toml preset --corner tt --at
  temp=-40` printed the same lines as before the change, at 22.4 against 21.5 core-minutes
  (2026-12-24 18:08 and 17:53 UTC): the five skipped attempts are 10 to 15 s of processor time,
  less than what other sessions' runs on the same machine moved a run's time by.
- **Sessions.** Six ngspice sessions a run: the shared run of the preset up to ring 4's
  release, then from there the four timings, a session each, side by side, and the four checks
  alone in a sixth, which needs no shared run and runs beside the others from the start. Each
  session is one ngspice process of one thread, so a run's wall time is the shared run and its
  longest timing (v0, on to the after-lock check), not their sum.
  Inside a session each trial is its own transient with its own operating point. The trials of
  a session differ only in bench sources that `alter` sets between them (ring 4's release time
  and the held mode's enable, or the started pattern's 15 targets).

## Trials

| trial | what is run | error when |
|---|---|---|
| shared run | try 1 of the preset with the logic's timing, rings 0 to 3 released and kicked, to 0.2 ns before ring 4's release; its end state (every node's voltage, ngspice's wrnodev) and ring 3's mean period over its last 3 ns | (no verdict: the bench fails if rings 0 to 3 are not running) |
| release v0 .. v3 | from the shared run's state (every node held through the operating point by a switch to a source at its voltage, opened at the run's first step): ring 4 released and kicked v quarters of that mean period after the logic's time, then on to the logic's sampling edge | the check's verdict is wrong, or after the retries the array is not in mode -2 |
| after lock | v0 continued: from 1 ns after its check the array's load nodes are driven in the 96 degree mode at 2.5 GHz (0.25 V differential), and the second check is taken on the next clk edge, 12.8 ns later | the check reads mode -2 |
| check 96, 168, -120, -48 | the check alone on the array started in that mode: rings on from the operating point, each load node pair's differential set to 50 mV in the mode's pattern until 20 ps, the check on the clk edge 12.8 ns later | the verdict differs from the phases' |

A kick (0.1 mA for 40 ps between 10 ps edges, as the array bench's, into the released ring's
position-0 load node) at every release stands for the noise that starts the ring. The
schematic has none. A check that reads a wrong mode while the phases show one too is followed
by the logic's retry, run from the shared run's state with the retry's ring_en edges (ring 4's
releases moved as in that timing). A wrong verdict ends the trial as an error without its
retry.

Against a straight run of v0 from the deck's start, v0 from the shared run's state gave ring
offsets within 0.2 degrees, the period within 0.06 ps and the same verdicts, with the whole
array 7 ps later (tt -40 C, scratch runs of 2026-12-21).

### Why these timings

The logic's clk is not locked to the array during the preset, so a release can meet the running
rings at any phase. Rings 0 to 3 run before ring 4 closes the array: in every final run (Runs)
rings 1 to 3 ran at 0.14 to 0.57 V pp over the last 3 ns before ring 4's release, with a beat
at -40 C (ring 3's periods 296 to 360 ps at tt -40 C) and none at 125 C. Ring 0 alone does
not oscillate, since its kick dies within 4 ns. Every ring reaches its full swing within 0.5 ns
of ring 4's release, and the adjacent rings read 23.5 to 29 degrees over the first 2 ns after
it and 24.0 +- 0.3 degrees from 4 ns on (tt -40 C, the first cut's run), so the release that
closes the loop forms the mode. The
four timings therefore release ring 4 at four phases a quarter of the running rings' mean
period apart, each against the same running rings, so that its start lies within 45 degrees
of every phase relation to them, the one opposite to mode -2's included. Releases 1 to 3 meet
the running rings at the logic's own timing only.

The first cut moved releases 1 to 4 together by quarters of the array's period. Each ring is
started by its own kick at its release and ring 0's has died by ring 1's, so each release came
the same time after the one before in all four timings, and the four runs were one run moved in
time (Design failures, preset). Moving ring 4 alone makes four trials of the release that
decides the mode.

![release trial v0, tt -40 C](../plots/preset_release_tt_m40.png)

Release trial v0 at tt -40 C (`python benches/preset.py --plot OUT RUN` on the run folder of
the table's tt -40 C run): each ring's output swing and the offset of each ring after the one
before, over 1 ns windows, through the shared run and v0's run from its end (dashed line).

### The other modes on this array

Started from the operating point in a wrong mode's pattern, the array does not hold that mode.
The 96 degree start was in mode -2 by the check in every run, and the 168 and -120 degree
starts were in mode -2 or in a slow wave (Runs). Those checks that see mode -2 show only that
the check does not call it wrong. The -48 degree start settles into the slow wave at every
corner-end, 0.26 to 0.38 GHz, the -48 degree pattern at about a tenth of the frequency: each
ring flips 48 degrees of that period (~0.45 ns at tt 27 C) before the ring that feeds its
coupling input. It is a state of the array that the preset never reached, and the check reads
it (0, 0), a wrong mode. Where the 168 and -120 degree starts go is sensitive to small changes:
with a 25 ps step, or gear, the -120 degree start went into the slow wave instead of mode -2
(tt -40 C, 6 ns scratch runs), so the step stays at 20 ps with trap.

A mode change after lock cannot be made by a short disturbance either. A running array in mode
-2 whose load nodes were held in the -48 degree pattern (50 mV for 0.3, 1 or 2 ns, and 0.3 V
for 1 ns) was back in mode -2 within 1 ns of the release (tt 27 C, scratch runs). The bench
therefore holds the array in the 96 degree mode through the second check, the wrong mode whose
deciding bit (mode1) has the least margin (40 ps, Tamsel outputs design notes, sampler), so the
check is shown reading a wrong mode on the array's own output stage and phase-buffer loads.

## Runs

Each run is `signoff sim signoff/tamsel.toml preset --corner tt,ss,ff --out
build/work/preset3/final -j 2`, started 2026-12-21 11:12 UTC, two corner-ends at a time on a
machine with every core busy (load ~10 of 8). The cells are the tree's then: the oscillator
group as in the array bench's final runs of 10:12 UTC (the netlists match but for comments) and
the pump group's after its freeze. Every timing read mode -2, (1, 0), right, on its first try,
and every after-lock check read the 96 degree mode (1, 1), right. "Slow wave" is the -48
degree pattern at the frequency given, read (0, 0).

| corner, temp | V_MID (V) | ring 3 before ring 4's release, mean (range) (ps) | ring 4 moves by (ps) | period at v0's check (ps) | checks started in 96 / 168 / -120 / -48 | errors | wall (min) |
|---|---|---|---|---|---|---|---|
| tt -40 C | 1.2499 | 318.8 (296 to 360) | 79.7 | 381.2 | mode -2 / slow wave 0.314 GHz / mode -2 / slow wave 0.314 GHz, all right | 0 | 22.0 |
| tt 125 C | 1.2499 | 350.8 (350 to 352) | 87.7 | 378.3 | mode -2 / mode -2 / mode -2 / slow wave 0.305 GHz, all right | 0 | 24.0 |
| ss -40 C | 1.1873 | 384.3 (315 to 422) | 96.1 | 448.4 | mode -2 / mode -2 / mode -2 / slow wave 0.267 GHz, all right | 0 | 21.0 |
| ss 125 C | 1.1874 | 423.1 (423 to 424) | 105.8 | 446.9 | mode -2 / mode -2 / mode -2 / slow wave 0.257 GHz, all right | 0 | 19.7 |
| ff -40 C | 1.3124 | 259.3 (206 to 302) | 64.8 | 321.7 | mode -2 / slow wave 0.375 GHz / slow wave 0.375 GHz / slow wave 0.375 GHz, all right | 0 | 21.3 |
| ff 125 C | 1.3124 | 287.0 (286 to 288) | 71.8 | 316.9 | mode -2 / mode -2 / mode -2 / slow wave 0.365 GHz, all right | 0 | 21.6 |

The six runs took 130 core-minutes. No session was run again at 8 ps.

On the extracted array (since 2026-12-22) the bench reads each ring's position-0 output from the
emitters of its two followers (the flat netlist keeps the HBTs' names, Xb00_xqf1 and
Xb00_xqf2; benches/preset.py, ring_outputs). `signoff sim signoff/tamsel.toml preset --corner
ss --at temp=125 -j 1`, 2026-12-22 05:43 UTC: errors 0, every verdict right, period 485.8 ps
at v0's check (446.9 above), ring 3's period before ring 4's release 460.6 ps (423.1), 7.6
minutes and 18.1 core-minutes. CI's figures at every corner are in the README's table.

## Cost

A run is ~12,200 points in three sessions, besides the window comparator's runs and the logic
(14 to 35 s). Every step is at the 20 ps largest step. The shared run takes 2,573 points
(51.3 ns), the four timings 5,972 (v0 with the after-lock check 39.3 ns, v1 to v3 26.5 ns
each) and the four checks alone 2,732 (13.5 ns each). No trial runs past what it needs: the
shared run ends at ring 4's release, each timing at the logic's sampling edge 25.6 ns after it
plus the flip-flops' read, the after-lock check one clk later, and each check alone one clk
after its start, which the sampler's converters need (Tamsel outputs design notes, When to
read the sampler). No trial needed a retry in the runs above. A retry would add the ~180 ns up
to the next preset's check.

At tt -40 C with every core of the machine busy (load ~8 of 8, the same code at 10:44 UTC
with the pump group's cells of before their freeze, the same verdicts as the final run) a run
took 17.3 minutes at 83 ms a point: 158 s for the shared run, 561 s for the timings and 304 s
for the checks alone. About 40 s of the last are the checks' four operating points, each ~870
Newton iterations through gmin stepping. The final runs, with the machine over-subscribed
(load ~10 of 8), took 19.7 to 24.0 minutes at 96 to 118 ms a point.

A point takes ~6 Newton iterations whatever the tolerances. In 2.2 ns scratch runs of the
timings' deck from the shared run's state (tt -40 C), 118 points took 688 to 699 iterations
with ngspice's defaults, with vntol 1e-5, with abstol 1e-10 and chgtol 1e-13, and with
bypass. Device evaluation is ~90 % of the time. The phase buffers take about half of it and
the sampler about a fifth (the same scratch run without them: 3.9 and 5.7 s against 7.2 s).
An iteration took 10 ms in those runs (load ~6) and 18 ms in an 8.2 ns run with every core
busy, so a run's time depends on the machine's load as much as on the bench.

With the four timings and the checks alone in sessions side by side (Sessions), the same
points take 7.6 minutes of wall time at tt -40 C and 15.7 at tt 125 C, 17.8 and 20.0
core-minutes (`signoff sim signoff/tamsel.toml preset --corner tt`, 2026-12-21 18:44 UTC, beside
the loop bench's three runs: ~8 processes on 8 cores, then ~11 for the second); the verdicts,
errors and period_ps equal those of the CI run of 2026-12-21 line for line. The core time is
the same as before; only the wall time falls, where cores are free.

The timings first held the shared run's state with .ic. ngspice applies .ic by clearing each
held node's row at every iteration of the operating point, and it searches every node for
each of the 2,366 held ones, so an iteration took ~1 s against ~20 ms. At -40 C the held
operating point takes ~23 iterations (~21 s a timing), but at 125 C it needs gmin stepping
(~255 iterations, ~4 minutes a timing). Switches to sources at the nodes' voltages, on
through the operating point and open from the first step, hold the same state at the cost of
an ordinary iteration: ss and tt 125 C took 19.9 and 22.4 core-minutes, and tt -40 C read the
same verdicts and figures as before (`signoff sim signoff/tamsel.toml preset`, 2026-12-24,
with other benches beside it).

This is over the bench's share of CI (12 minutes a run alone, ~15 under CI's load). What
would cut it further changes a trial, and is not done:

- A check alone started on an array that is already running (its converters settled) would
  not need the clk of settling, most of the checks' 2,732 points; it is a different trial from
  the check from the operating point.
- A larger step: 20 ps already takes half the points of 8 ps, and the -120 degree start went
  into the slow wave at 25 ps.

`noopiter` on the checks' operating points (17 % of one, 8.2 against 9.9 s, tt -40 C
scratch) was left out until 2026-12-24 for the direct solution that might converge at
another corner. It did not converge at any corner and end (scratch copies of the shared
and first check decks at tt, ss and ff, -40 and 125 C, V_CTRL at tt's V_MID), so it is
taken where nothing is held (What the bench runs, The operating point's first attempt):
the same point to the bit.

## Open

- The bench is over its share of CI (Cost): ~17 minutes a run with every core busy, against
  12 alone.
- The checks alone see mode -2 in one to three of the four starts, because the array leaves
  those modes (The other modes on this array). The outputs bench's sampler rows cover the
  sampler at each mode's offsets, and the after-lock trial shows the check on the array held in
  96 degrees.
- Releases 1 to 3 are run at the logic's timing only (Why these timings).
- The divider's input stage, which loads ph0 and ph15 in the product (xdin of the top
  netlist), is not in the deck. It loads them like one more phase buffer.
- Mismatch: not run (the row names no samples).
