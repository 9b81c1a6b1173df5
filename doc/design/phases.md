# Phase spacing bench (bench phases, rows dnl and dnl_stretch)

The rows dnl and dnl_stretch (Tamsel specification, part 2, Definitions, DNL) take the rms DNL
of the 30 rising differential crossings at the array outputs, loaded as in the product, over at
least 20 settled periods, in five fixed-seed mismatch samples at every corner. The bench,
benches/phases.py (signoff/phases.toml), runs the array alone in one short transient at the
lock band and V_MID, writes the crossings to an edge file in its run folder and reads the
figure back from that file alone. It prints dnl_rms_lsb when the array in its netlist is the
extracted one and dnl_schematic_lsb otherwise (design review R9).

## What the bench runs

- **The array** as signoff hands it over: the flat extracted netlist (capacitance only) of
  build/array/array.gds, or the schematic with `--schematic`.
- **Loads** as the top netlist places them, through bench ring's deck (Tamsel VCO design notes,
  Order bench): every output drives one phase buffer into its 30 fF picker load, one divin
  input and one sampler converter input. ph0 and ph15 drive divin's input (its 20 uA reference
  from a bench source, 10 fF on each output for the first div2), ph0, ph2 and ph27 the mode
  sampler's three converters (an, bn, ben are not connected inside), and every other output a
  divin_dummy (on its pair) and a sampler_dummy, which copy those inputs' loads within 0.8 %
  (Tamsel outputs group notes, Dummies; The array: Symmetry). A phase buffer's input is 2.0 to
  2.5 fF, a sampler input 2.8 to 3.5 fF and divin's 2.3 to 2.8 fF (since 2026-12-23; 1.0 to 1.2
  and 1.9 to 2.4 fF before).
- **Bias** as bench ring biases the array, at the band that the logic's search would choose.
  The window comparator's own window gives V_MID (benches/window.py, this run). One
  control-point run of bias cell, banddac and replica (osc.control_points, rings on) holds each
  of the 16 bands for 60 ns at V_MID; iband, vbp and the tail line are read over the end of each
  hold, settled within 1 mV. Bench sources of the lock band's vbp and tail line drive the array
  through ring's 1.5 kOhm of rppd, vbp with 1.2 pF to vdda.
- **Lock band.** The band whose frequency at V_MID is nearest 2.5 GHz, as the search counts it.
  A short run at band 8 (the search's start) gives its frequency; the next band is the one
  predicted nearest 2.5 GHz by log f against log iband (slope 0.67 from one run, else through
  the two runs nearest in iband), and is read in full. The search stops when the nearest band
  is one that was read, after three reads at most. In the runs below it took one read at
  thirteen samples of fifteen and two at the others.
- **Start.** Every ring is on from the operating point, and the load-node pairs are set into
  mode -2's pattern (50 mV, ring i and position j at 24 i + 60 j degrees) until 20 ps, as the
  preset bench starts its checks. The logic's release order, as bench ring runs it, needs 38 ns
  of releases and 6 ns of settling before a read, about four times the transient. The start
  does not show that the array falls into mode -2 (the row mode and array_order do); it gives
  the settled spacing of mode -2, which is what the row asks, and the two checks below make
  the bench fail when the array is not there. Both starts reach the same spacing: tt sample 5
  at its lock band 9, started by the logic's releases as bench ring starts it and read from
  6 ns after ring 4's release at 8 ps (scratch driver, build/work/phases/release, 05:47 UTC),
  read 0.2981 LSB against the bench's 0.3006, every step within 0.012 LSB, at 5.2
  core-minutes against 2.5.
- **Read.** From 1.5 ns on, the first 21 rising crossings of each phK - ph(K+15) (20 periods)
  go into edges.txt in the run folder; phases.py reads the file back (the tests on synthetic
  edges cover that reader). The array must be in mode -2: ph0 to ph29 rise in that order, once
  around the circle, in every period of the read. The spacing itself is not bounded here,
  since it is the figure (osc.check_mode's 0.5 to 1.5 LSB bound failed one sample at ss,
  band 8, in mode -2). It must also be settled: between the read's two halves no step's DNL
  may move more than 0.03 LSB, the rms more than 0.005 LSB and the period more than 0.1 %.
- **Steps.** KLU (with ring's gmin of 1e-11), trap, 8 ps: 50 a period at 2.5 GHz. At ring's
  20 ps the period read 1.2 % long and the DNL wandered (Steps, below). The operating point is
  run again without KLU if it fails: ss sample 3 below needed it at both its runs, where KLU's
  operating point failed with gmin 1e-11 too (3.7 core-minutes against 2.6 to 2.8 for the
  other one-read runs at ss).

Printed: the mode (mode = -2), V_MID, the lock band with its vbp and tail line, f_ghz and
period_ps of the read, the settling figures, dnl_worst_lsb (the largest step, signed), the
figure, each step's DNL and the DNL on either side of each extra-loaded output as comments, and
the cost lines.

## Mismatch samples

signoff runs the bench once for each corner and sample. The header of sample N takes the kit's
mismatch sections (mos_tt_mismatch, res_typ_mismatch, cap_typ_mismatch, hbt_typ_mismatch at
tt) and sets `.option seed=N`; nothing else changes between samples. That the kit's mismatch
really follows the seed was checked with a probe deck under the tt headers of samples 1 to 3
(build/work/phases/hdr, 2026-12-22 04:42 UTC): two identical sg13_hv_nmos (w=2u l=0.5u, Vgs
0.9 V, Vds 1 V) drew 23.05 and 25.15 uA with seed 1, 23.96 and 23.75 uA with seed 2 and 24.87
and 24.05 uA with seed 3; two npn13G2 and an rppd moved too, and seed 1 run twice repeated to
every digit. The same seed draws the same mismatch at every corner, so sample N's DNL pattern
recurs from corner to corner (below).

## Runs

`signoff sim signoff/tamsel.toml phases --corner C --out build/work/phases/C -j J`,
2026-12-22, on the extracted array (commit bab2c2a, the array's layout key in sign-off, with
this bench added), five samples a corner, at most two runs at once (ss -j 2 from 05:13 UTC, tt and ff -j 1 side by side
from 05:22 UTC).

| corner | sample | V_MID (V) | runs: band (GHz) | f (GHz) | dnl_rms_lsb | largest step (LSB) | core-min |
|---|---|---|---|---|---|---|---|
| tt | 1 | 1.2497 | 8 (2.3293), 10 (2.5347) | 2.5347 | 0.1805 | +0.403 | 2.6 |
| tt | 2 | 1.2528 | 8 (2.3681), 9 (2.4688) | 2.4688 | 0.2365 | -0.459 | 2.6 |
| tt | 3 | 1.2491 | 8 (2.5483), 7 (2.4524) | 2.4524 | 0.2042 | +0.383 | 2.7 |
| tt | 4 | 1.2528 | 8 (2.3805), 9 (2.4888) | 2.4888 | 0.2020 | -0.413 | 2.6 |
| tt | 5 | 1.2523 | 8 (2.3526), 9 (2.4560) | 2.4560 | 0.3006 | +0.549 | 2.5 |
| ss | 1 | 1.1873 | 8 (2.0336), 13 (2.5249) | 2.5249 | 0.1865 | +0.351 | 2.8 |
| ss | 2 | 1.1903 | 8 (2.0557), 13 (2.5459) | 2.5459 | 0.2346 | +0.409 | 2.6 |
| ss | 3 | 1.1866 | 8 (2.2134), 11 (2.5205) | 2.5205 | 0.1966 | +0.397 | 3.7 |
| ss | 4 | 1.1903 | 8 (2.0698), 13 (2.5778), 12 (2.4676) | 2.4676 | 0.2049 | +0.468 | 3.7 |
| ss | 5 | 1.1898 | 8 (2.0357), 13 (2.5315) | 2.5315 | 0.2860 | -0.510 | 2.6 |
| ff | 1 | 1.3122 | 8 (2.6761), 6 (2.4791) | 2.4791 | 0.1886 | +0.459 | 3.0 |
| ff | 2 | 1.3153 | 8 (2.7449), 6 (2.5520), 5 (2.4522) | 2.4522 | 0.2580 | -0.513 | 4.7 |
| ff | 3 | 1.3117 | 8 (2.9460), 4 (2.5370) | 2.5370 | 0.2204 | +0.385 | 2.9 |
| ff | 4 | 1.3154 | 8 (2.7467), 6 (2.5463) | 2.5463 | 0.2167 | -0.406 | 2.7 |
| ff | 5 | 1.3148 | 8 (2.7243), 6 (2.5297) | 2.5297 | 0.3220 | -0.628 | 2.7 |

The row dnl is met at every corner: the worst sample reads 0.301 (tt), 0.286 (ss) and 0.322 LSB
(ff) against 0.4. The stretch row (0.25) is missed by four samples of fifteen (tt 5, ss 5, ff 2
and ff 5). Every read was in mode -2 and settled (steps within 0.0016 to 0.0093 LSB, the rms
within 0.0013 LSB and the period within 0.043 % between the read's halves).

The spacing is set by mismatch. A seed draws the same mismatch at every corner, and each
sample's DNL pattern recurs at all three (sample 5 is the worst at every corner and sample 1
the best), while the steps' worst place moves from sample to sample. The extra loads are small
beside it. On the outputs that carry them (ph0: divin and sampler; ph15: divin; ph2 and ph27:
sampler) the DNL into and out of the output spans -0.45 to +0.49 LSB over the fifteen runs, as
on the other outputs. A scratch run of tt sample 5 with the phase buffers alone on the outputs
(no divin, no sampler; bench ring's top-netlist lines for those two cells left out by a driver
script, build/work/phases/attr, 05:36 UTC) read 0.2949 LSB against 0.3006 with them: divin
(with the sampler on ph0) makes ph0 and ph15 about 0.06 to 0.07 LSB (0.8 to 0.9 ps) late, the
sampler alone makes ph2 and ph27 0.01 to 0.02 LSB late, and the rms moves by 0.006 LSB. The
dummies now take that out (Dummies, below).

The bench on the schematic array (no wire loads since the layout went in) prints
dnl_schematic_lsb and no dnl_rms_lsb: a scratch run on tt sample 5's header with the schematic
put back in the netlist read 0.2202 at band 0 (2.4841 GHz; the bare schematic runs fast enough
that band 0 is nearest 2.5 GHz), 05:40 UTC.

## Dummies (2026-12-22)

Every output now carries one input of each kind (Loads, above). Three sets of tt runs on the same
five samples (the extracted array; commit 4a264db's cells and benches otherwise):

- **Both changes** (dummies and the phase buffer of 2026-12-22, Tamsel outputs group notes):
  `signoff sim signoff/tamsel.toml phases --corner tt --out build/outputs/phases_tt`, 2026-12-22
  23:45 to 23:54 UTC.
- **Dummies, earlier phase buffer:** a copy of the tree with commit 4a264db's cells/phbuf.spice
  (build/outputs/tree_old_dum), benches/phases.py run on each sample's header and netlist from
  the run above, 23:55 to 00:03 UTC.
- **Neither** (commit 4a264db's phase buffer, top netlist and bench ring): the same way
  (build/outputs/tree_old_nodum), 00:03 to 00:08 UTC. It reads the CI figures to every printed
  digit.

| sample | neither: band, f GHz, rms | dummies | dummies and new phbuf |
|---|---|---|---|
| 1 | 10, 2.5347, 0.1805 | 10, 2.5268, 0.1730 | 10, 2.5278, 0.1733 |
| 2 | 9, 2.4688, 0.2365 | 9, 2.4610, 0.2329 | 9, 2.4621, 0.2311 |
| 3 | 7, 2.4524, 0.2042 | 8, 2.5404, 0.1959 | 8, 2.5415, 0.1960 |
| 4 | 9, 2.4888, 0.2020 | 9, 2.4811, 0.1976 | 9, 2.4820, 0.1985 |
| 5 | 9, 2.4560, 0.3006 | 9, 2.4483, 0.2924 | 9, 2.4493, 0.2941 |

dnl_rms_lsb in LSB. The dummies' load (~4.6 fF more on most outputs) slows the array by
0.3 % at a band, so sample 3's nearest band moved from 7 to 8. The rms drops by 0.004 to
0.008 LSB; the worst sample (5) reads 0.294 LSB with both changes, so dnl (0.4) is met and
dnl_stretch (0.25) is still missed at tt sample 5.
Without the dummies each extra-loaded output was late against the dummied array by, over the
five samples (half the change of the DNL into it less the change out of it, neither against
dummies with the earlier buffer): ph0 0.065 to 0.069 LSB, ph15 0.074 to 0.080, ph2 0.020 to
0.028 and ph27 0.007 to 0.018. With the dummies those outputs carry the same loads as the
others; what is left is the dummies' own error, within 0.013 fF of 2.3 to 2.8 fF for divin's
input and 0.019 fF of 1.9 to 2.4 fF for the sampler's, about 0.001 LSB by the lateness above.
The new phase buffer (1 fF less on every output) moves each sample by at most 0.002 LSB.

The cells of 2026-12-23 (the push-pull phase buffer and sampler converters, 2.0 to 2.4 fF more
on every output; Tamsel outputs group notes, Loads on the array): `signoff sim
signoff/tamsel.toml phases --corner tt --out build/outputs2/phases_tt -j 3`, 2026-12-23 01:44 to
01:49 UTC, read dnl_rms_lsb 0.1734, 0.2318, 0.1972, 0.1993 and 0.2877 for samples 1 to 5
(lock bands 10, 9, 8, 9, 10). Samples 1 to 4 run 0.18 to 0.19 % slower in the same band and move
by at most 0.0012 LSB; sample 5's nearest band moved from 9 to 10 (2.5491 GHz). dnl is met;
dnl_stretch is still missed at sample 5.

## Steps

A first version of the bench ran at ring's 20 ps. On tt sample 1 its settling check failed:
the DNL of single steps wandered by about +-0.05 LSB with a period of ~12 ns and did not decay
over 40 ns, while the rms stayed within 0.176 to 0.178 LSB. The same deck at 8 ps held every
step within 0.003 LSB over 30 ns, with an rms of 0.181 LSB and a period 1.2 % shorter (394.5
against 399.3 ps; the preset bench saw the same 1.1 % at 20 ps). The wander was the time step's,
not the array's (Design failures, phases), and the bench runs at 8 ps: ~1.6 times the time a
nanosecond, and the lock band is then the one that the frequency at 8 ps puts nearest 2.5 GHz.

## Cost

A run is a window measurement (three small decks, ~18 s), the control-point run over the
16 bands (~17 s), the run at band 8 (6.9 ns, ~30 s) and one read of ~11 ns (~50 s), or two
reads when the first band predicted was not the nearest (2 of 15 above): 4,400 points, or 5,800
with a second read, at 28 to 49 ms a point, 2.5 to 4.7 core-minutes a run in the table above,
with the machine loaded by other work (load 3.3 to 3.6 of 8) and two of these runs at once.
ff is the slowest a point. Its sample 2 (two reads) run alone, `python benches/phases.py`
with that run's header and netlist (build/work/phases/alone, 05:46 UTC, the machine's load ~2
from other work), took 3.9 minutes wall: 5,832 points at 39.6 ms. A one-read run at ff is then
~3.1 minutes alone, and at ss, 28.5 ms a point with less load (samples 1 and 2 of an ss run at
05:04 UTC that stopped at sample 5 on the mode check, Design failures, phases), ~2.3 minutes. The fifteen runs took 44 core-minutes (bench_times on the run folders;
with -j 1 its wall column counts the queue too, so the core-minutes are given). Under CI's
load, ~30 % slower a point, that is ~58 core-minutes, none over 7 minutes.

The read runs to a few steps past 21 periods at 3 % below the frequency estimate (the estimate
was within 1.2 % in CI's runs), and reads edges only from points more than three steps before
its stop, which a longer run shares; where those hold too few edges it runs again to the old
stop time. The array runs' operating points go to gmin stepping at once where they use KLU,
and a sample whose KLU operating point has failed runs its later decks without KLU. At tt
samples 1 and 2 this took the read from 1,397 and 1,427 points to 1,274 and 1,301, with every
printed line the same (`signoff sim signoff/tamsel.toml phases`, 2026-12-24).

Where a run's time goes now, by the ngspice logs of `signoff sim signoff/tamsel.toml phases
--corner ss --samples 2 --out /work/runs/phases/base_ss -j 1` (2026-12-24, 18:07 to 18:14 UTC,
commit 9100ffe, the machine's load 2 to 4 of 8 from other work): 2.9 and 3.0 core-minutes and
2.9 and 3.0 minutes wall for samples 1 and 2 (4,302 and 4,295 points). Of sample 1's 175 s,
the run at band 8 is 64 s (873 points), the read at band 13 93 s (1,289 points), the
control-point run 9 s and the window's three decks 9 s. Every array run steps at its 8 ps
bound (one point a step, none rejected). Of an array run, reading the deck (the kit's model
sections and the extracted array) takes 5 to 6.5 s (elapsed less analysis time) and the
operating point ~4 s (a copy of the read cut to `.op`: 4.0 s of analysis, 9.3 s in all); the
rest is the transient at ~60 ms a point. Every deck already saves only what is read.

- Sample 2, whose operating point had failed with KLU at bands 8 and 13 in CI's runs of
  2026-12-23, ran both its array decks with KLU and gmin stepping at once: no failure, no run
  made twice, since the operating points go straight to gmin stepping (Design failures,
  phases).
- Not cut: the run at band 8 stops 6.5 periods of 1.2 GHz (osc.F_LOWEST) past the read's
  start, while the band itself runs at 2.0 to 2.9 GHz; its frequency is read from the last four
  periods before the stop, so a shorter run reads other periods and can move the printed
  frequency of band 8 (and through the prediction, the bands run). The repeated reading of the
  deck in each run (~6 s a deck, four ngspice sessions a sample) would need one session kept
  open between the search's runs, which this bench does not do.

## Open

- The stretch row is missed by four samples of fifteen (0.258 to 0.322 LSB). The spacing is
  the array's device mismatch, so meeting 0.25 LSB is a matter of the buffer's device sizes.
- ss and ff were not run with the dummies (tt only, Dummies below).
- The DNL is taken at V_MID of the lock band. The loop locks within about half a band step of
  it; that point was not run.
- osc.check_mode, which the array, model and preset benches use, bounds each step to 0.5 to
  1.5 LSB: with mismatch it can call mode -2 another mode (ss sample 5 at band 8). Those
  benches run without mismatch.
