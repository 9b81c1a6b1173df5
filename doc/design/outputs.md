# Outputs group: phase buffers (phbuf) and mode sampler (sampler)

## For the other groups (read first)

- **phbuf redesigned on 2026-12-22** for margin and for mismatch: three lv NMOS stages, each held
  at its own operating point by a small PMOS pseudo-resistor (no replica), loads biased from a
  beta multiplier inside the cell, then the self-biased inverter and two inverters as before.
  Figures below: `signoff sim signoff/tamsel.toml outputs --corner tt,ss,ff --out
  build/outputs/outputs -j 1`, 2026-12-23 00:22 to 00:27 UTC, schematic, with the bench's
  sinusoidal sources at 0.14 to 0.36 V pp a side (Tamsel VCO design notes, For the other groups).
  Under mismatch it switches cleanly at tt and ff and is marginal at ss (phbuf, Mismatch).
- **phbuf takes inp, not inn.** It is single-ended on inp; inn and vdda are not connected
  inside (Tamsel block interfaces, cell table). In the top netlist every array output is the inp
  of exactly one phase buffer (phbuf k takes ph k, phbuf k+15 takes ph k+15).
- **Input load of one phbuf: 0.97 to 1.22 fF** (phbuf_cin_ff, Im(I1/V1)/omega at 2.5 GHz over
  whole periods), with 20 to 36 uS beside it. It was 1.87 to 2.38 fF: every array output now
  carries ~1 fF less, the same on all thirty, so the array runs slightly faster at a band.
- **Equal loads: dummies in the top netlist.** Every array output now carries one phbuf input,
  one divin input (the real one on ph0 and ph15, a divin_dummy elsewhere) and one sampler
  converter input (the real one on ph0, ph2 and ph27, a sampler_dummy elsewhere): Dummies, below.
  Together 7.6 mW at tt (Dummies, Power).
- **Bias: none from the bias block.** Each buffer makes its own load bias with a beta multiplier
  (~2.5 uA a branch at tt); each sampler converter still has its replica (~10 uA at tt).
  divin_dummy mirrors divin's reference line ib_div0 as a gate line and draws no current from it.
- **Power: 0.24 to 0.37 mW a buffer** at 2.5 GHz into 30 fF: 0.304 mW at tt -40 C, 0.312 at tt
  125 C (9.1 to 9.4 mW for the thirty), 0.353 at ff -40 C and 0.373 at ff 125 C (was 0.398
  and 0.378).
- **Delay 254 to 398 ps** (ff -40 C to ss 125 C; was 232 to 398). It is not bound (the phase
  spacing is specified at the array outputs) and moves all thirty phases together.
- **Sampler loads on ap, bp, bep** (ph0, ph2, ph27 in the top netlist), 1.85 to 2.35 fF each;
  an, bn, ben are not connected. The sampler's converters are still the earlier phbuf chain, so a
  sampler input is now ~1 fF more than a phbuf input (sampler_cin_diff_ff 0.99 to 1.15 fF).
- **When to read the sampler.** The converters' DC-coupled gain after the input's DC restore
  (time constant ~1.2 ns) turns a start off-centre into a slow drift: in the first ss run of
  the changed bench (signoff sim outputs --corner ss, 2026-12-20, sources started at their phase
  rather than at their mean) the -48 and -120 degree modes read (1, 0) at ss 125 C, and a rerun
  of that deck showed two converters still ~0.2 V off at their third stage 5 ns after the start.
  Read mode[1:0] one logic clock (12.8 ns) or more after releasing the last ring, and the
  check's repeat after lock is safe.
- **Standard cells.** The sampler uses sg13g2_nand2_1, sg13g2_inv_1 and sg13g2_dlygate4sd1_1
  (a bench that includes the sampler must list them, as signoff/outputs.toml does).
- **With the array stopped** the chains sit at their bias: not re-measured since the change.

## phbuf

### Circuit (cells/phbuf.spice)
inp -> 24 fF MIM -> g1 -> three lv NMOS common-source stages (0.5, 0.56, 1.0 um), DC-coupled ->
23 fF MIM -> self-biased inverter I4 (0.6/1.4, 59 kOhm rhigh feedback) -> I5 (0.72/1.62) -> I6
(1.8/3.5) -> out (30 fF). Six inversions: out is in phase with inp, rising at its rising
crossing. Single-ended on inp: the self-bias of I4 centres the decision on the mean of the
sinusoid, which for a balanced pair is its differential crossing.

- **Why NMOS stages first.** The array swings only 0.14 to 0.36 V pp a side, nearly sinusoidal,
  around vdda - 0.2 V - V_BE. A CMOS inverter held at its switching point has almost no gain at
  2.5 GHz on that: at ss -40 C (1.14 V against thresholds of 0.49 + 0.52 V) both devices sit
  near threshold, fT 11 and 5 GHz at 0.57 V (mos_sg13_lv_*_L0.13_ss_-40.csv), ~1x a stage. An
  lv NMOS at 27 to 39 A/m has gm/ID 8 to 10 and fT 24 to 28 GHz at every corner
  (mos_sg13_lv_nmos_L0.13_*.csv), so three such stages bring 0.13 V pp at g1 to 0.65 to 0.75 V
  pp at d3 before the inverters.
- **Self-bias, no replica.** Each stage's drain feeds back to its gate through a PMOS
  pseudo-resistor (0.15/0.4 um, gate on vss, 75 to 210 kOhm over the corners, scratch .op):
  xf1 from d1 to g1, xf2 from d2 to d1 (g2), xf3 from d3 to d2 (g3). At DC every gate sits at
  its own stage's operating point, so a threshold offset between stages no longer runs the
  chain into a rail as the replica-biased chain did (Mismatch samples, below). The feedback
  costs some gain: at 2.5 GHz each pseudo-resistor loads its nodes by ~R/(1+A).
- **Loads, flat over temperature.** Each load is two PMOS in parallel: xpl mirrors pb from a
  beta multiplier (xpa, xpb, xna, xnb 4x, 42 kOhm rppd), whose current rises with temperature
  (the lv NMOS diode runs at 5 A/m, below its 21 A/m zero-TC point, mos_sg13_lv_nmos_L0.5_*.csv),
  and xpt has its gate on vss, whose current falls with temperature (30 to 49 A/m at |Vgs| = vdd,
  mos_sg13_lv_pmos_L0.5_*.csv). Stage 1 carries 13.6 / 14.0 uA at ss -40 / 125 C, 16.0 at tt and
  19.3 / 19.4 at ff -40 / 125 C; the front end with its bias takes 67 to 97 uA (was 60 to 124 uA
  with the replica and loads with their gates on vss alone: 2.1x between ss 125 C and ff -40 C).
  The beta multiplier's start-up is a 0.15/10 um PMOS leak into its NMOS diode (0.3 to 0.9 uA).
- **Duty.** I6's NMOS is 1.8 um (Wp/Wn 1.94): its faster fall takes back the 2 to 5 % by which
  the chain's output stayed high longer; the duty error is 1.5 to 4.4 % (table, ss -40 C worst).
- **I4 to I6** as the earlier buffer's chain, I5 a little smaller (0.72/1.62, fan-out 1.2 from
  I4), I6's NMOS larger and I4's feedback rhigh 59 kOhm (was 39 kOhm, which loaded I4 at bcs
  passives); the FO4 delay at ss is 81 to 94 ps (inv_ss_*.csv).

### History
- The first buffer (a 18 fF MIM onto an inverter held at its switching point, then two
  inverters) was designed for 0.9 to 1.1 V a side; on the array's 0.14 to 0.36 V it did not
  switch when cold (Design failures, outputs).
- 2026-12-20: three DC-coupled NMOS stages with PMOS loads on vss and a replica for the first
  gate. It met every row with thin margins (ff -40 C 0.398 mW, ss 125 C 92.6 % swing) and fails
  under mismatch (Mismatch samples, below).
- 2026-12-22, this design. Tried on the way (scratch runs, build/outputs/scratch; Design
  failures, outputs): AC-coupled stages self-biased through rhigh (gain ~1.1 a stage: rhigh's
  ~1.5 fF an end at 100 kOhm), AC-coupled stages with pseudo-resistors (about 30 % less swing
  at the same current, and worse under mismatch at ss), loads on the beta multiplier alone
  (0.40 mW at ff 125 C for 95 % at ss), and one NMOS stage fewer with I5 self-biased (did not
  switch at ss -40 C).

### Measured (signoff sim outputs --corner tt,ss,ff, 2026-12-23 00:22 to 00:27 UTC; schematic; 30 fF)
Each row: worst over input swings 0.14, 0.25 and 0.36 V pp, except the delay (0.25 V). Delays
are modulo the period (see Bench).

| corner | delay ps | spread in run ps | duty err % | swing % | 20-80 % edge ps | power mW | Cin fF |
|---|---|---|---|---|---|---|---|
| tt -40 C | 316.4 | 12.3 | 2.55 | 99.7 | 49.4 | 0.304 | 1.11 |
| tt 125 C | 323.8 | 1.3 | 1.48 | 99.4 | 56.6 | 0.312 | 1.09 |
| ss -40 C | 393.7 | 16.6 | 4.40 | 97.7 | 73.1 | 0.245 | 0.97 |
| ss 125 C | 398.1 | 6.9 | 1.74 | 96.2 | 78.0 | 0.252 | 0.99 |
| ff -40 C | 253.7 | 7.1 | 1.87 | 99.8 | 37.2 | 0.353 | 1.22 |
| ff 125 C | 261.6 | 4.6 | 1.70 | 99.5 | 43.3 | 0.373 | 1.17 |

The same bench on the buffer with a 39 kOhm xrf4 (23:35 to 23:41 UTC) read 95.0 % at ss 125 C,
96.8 % at ss -40 C and 0.376 mW at ff 125 C; at ss MOS with bcs passives, -40 C (a crossing
outside the specification's corners, run by the crossings work) it gave no output edge, and a
scratch run with the 59 kOhm xrf4 reads 95.8 % there (Design failures, outputs).

### Margins
Against the rows (signoff/outputs.toml): power 0.373 mW at ff 125 C against 0.4 (7 %; it was
0.398 at ff -40 C, 0.5 %), and 0.353 at ff -40 C (12 %); swing 96.2 % at ss 125 C against 90
(was 92.6 %); edge 78.0 ps against 100; Cin 1.22 fF against 5. The worst power moved from ff
-40 C to ff 125 C: the loads are flat over temperature, so both ff ends now cost about the same.
Layout adds the MIMs' bottom-plate capacitance on d3 and inp and the wiring of six nodes, which
these margins have to carry.

### Mismatch (scratch runs, build/outputs/scratch/drv.py)
outputs.py's phbuf deck at the least swing (0.14 V pp) with the kit's mismatch sections and
`.option seed=N`, N = 1 to 5, 2026-12-23 00:27 to 00:29 UTC, on the buffer above. Swing of the
worse of the two buffers; power of one at ff:

| corner | seed 1 | seed 2 | seed 3 | seed 4 | seed 5 |
|---|---|---|---|---|---|
| tt 27 C | 99.7 % | 99.5 % | 99.6 % | 99.6 % | 99.9 % |
| ss 125 C | 93.1 % | 94.0 % | 95.5 % | 93.9 % | no output edge |
| ss -40 C | 90.9 % | 93.5 % | 87.2 % | stuck | stuck |
| ff -40 C | 99.7 %, 0.365 mW | 99.7 %, 0.358 mW | 99.8 %, 0.355 mW | 99.8 %, 0.351 mW | 99.8 %, 0.368 mW |
| ff 125 C | 99.5 %, 0.382 mW | 99.4 %, 0.380 mW | 99.5 %, 0.374 mW | 99.5 %, 0.371 mW | 99.6 %, 0.389 mW |
| ss MOS, bcs passives, -40 C | 84.0 % | 81.4 % | stuck | stuck | stuck |
| ss MOS, bcs passives, 125 C | 89.9 % | 89.3 % | 93.9 % | 89.3 % | no output edge |

At tt and ff every sample switches cleanly, where the 2026-12-20 buffer did not switch in most
samples of bench outputs_match (Mismatch samples, below). At ss, where the chain has least
gain, seed 5 stops at 125 C and three seeds of five miss 90 % at -40 C; the ss-bcs crossing
(outside the specification's corners) is worse. Each pseudo-resistor holds its gate at its own
stage's operating point, but a stage's threshold offset still leaves a current offset (gm times
~15 mV, ~2 uA) that flows in the pseudo-resistors and moves the DC-coupled nodes by ~0.1 to
0.2 V; at ss that clips the waveform into I4 on one side. Bench outputs_match (its rows at tt
27 C, ss 125 C, ff -40 C, seeds 1 to 3) has not been run on this buffer; by these runs its
phase buffer rows would pass there.

### Open
- **Mismatch at ss** (above): not closed. What is left to try: larger NMOS stages at lower
  density (area against the ~15 mV threshold mismatch of a 0.5u/0.13u device, paid in gain at
  ss), or each gate AC-coupled with its own pseudo-resistor, which removed the DC offsets but
  lost swing and did worse at ss -40 C in the scratch runs (History).
- **Jitter:** not estimated for this buffer (bench model's phbuf_edge_jitter_fs runs it; not
  run here). The pseudo-resistors and the beta multiplier add noise sources at g1 to d3.
- **Duty error** 1.5 to 4.4 % (ss -40 C worst); no row binds it. The pickers see it.
- **Differential input:** not done, for power.
- **Layout:** the MIMs' bottom plates face inp and d3; their substrate capacitance adds to the
  load. The bias line pb carries ~40 mV of 2.5 GHz from the loads' gate-drain capacitance.

## sampler

### Truth table (Tamsel architecture, Frequency and phase plan; design review R6)
With B lagging A by the adjacent-ring offset phi: mode0 = 1 for phi in (0, 180), mode1 = 1 for
phi - 60 in (0, 180).

| mode (phi) | mode0 | mode1 | verdict |
|---|---|---|---|
| -2 (24) | 1 (26.7 ps margin) | 0 (40 ps) | mode -2 |
| 96 | 1 | 1 (40 ps) | wrong mode |
| 168 | 1 or 0 (13 ps to A's fall) | 1 (80 ps) | wrong mode either way |
| -120 | 0 (67 ps) | A and B-early in antiphase: either | wrong mode either way |
| -48 | 0 (53 ps) | 0 | wrong mode |

### Circuit (cells/sampler.spice)
Three converters make CMOS clocks with equal delays from ap, bp and bep. Since 2026-12-20 each is
phbuf's chain up to I5 (replica, three NMOS stages, MIM, self-biased I4, I5) and a small I6 for
the two gate loads: the old converter (the old buffer's input stage) does not switch on the
array's real swing. Six inversions, so each converter takes the p side (the old one, three
inversions, took an, bn, ben). The clocks are high 51 to 57 % of the period, as phbuf's output;
a five-inversion converter on an, bn, ben gave the complement (43 to 49 % high), A's grant ended
before the flip-flop read it, and the 96 degree mode toggled at ss -40 C (Design failures, outputs).
For each bit a NAND latch (mutual-exclusion element) takes the two clocks: the one that rises
first holds its grant until it falls. The race is symmetric, so the decision point is the
equal-time point at every corner (no set-up offset in it). A flip-flop reads the A grant ~145
ps (tt) after B's edge, through two inv_1 and a dlygate4sd1: after a 24 degree race's grant has
settled (~55 ps at tt, ~100 ps at ss 125 C) and before A's fall takes it away.
The flip-flop is a TSPC (true single-phase clock) of nine lv devices and an output inverter.
The kit's sg13g2_dfrbp_1 decides ~95 ps (tt) to ~170 ps (ss 125 C) before its clock edge
(scratch set-up sweep), as long as the grant stays valid at ss, and missed the race
(doc/failures.md).

### Measured (signoff sim outputs, the phbuf runs above, 2026-12-23 00:22 to 00:27 UTC; every source at 0.14 V pp, the least swing)
Each net also carries twice the phbuf_cin_ff of its run, for the two phase buffers on it.

| corner | errors (5 modes) | margin errors (+-8 deg) | power mW | Cin fF | Cin less phbuf's fF |
|---|---|---|---|---|---|
| tt -40 C | 0 | 0 | 1.061 | 2.16 | 1.07 |
| tt 125 C | 0 | 0 | 1.003 | 2.03 | 1.05 |
| ss -40 C | 0 | 0 | 0.846 | 2.00 | 1.08 |
| ss 125 C | 0 | 0 | 0.784 | 1.85 | 0.99 |
| ff -40 C | 0 | 0 | 1.318 | 2.35 | 1.13 |
| ff 125 C | 0 | 0 | 1.269 | 2.24 | 1.15 |

The five modes read: 24 -> (1, 0); 96 -> (1, 1); 168 -> (0, 1); -120 -> (0, 0); -48 -> (0, 0)
at every corner and temperature run, as in the runs of 2026-12-20. The converters are still the
earlier phbuf chain (replica and DC-coupled stages), so the last column is now ~1 fF.

### Open
- Power: 0.78 to 1.32 mW (was 0.66 to 1.0): the three converters now carry phbuf's front end.
  The architecture lumps the sampler with the pump, filter, comparators and shifters at 2 mW. A
  sampler enable from the logic (a port) would stop it outside the mode check.
- The bench's sources have exact offsets; the array's own offsets (mismatch, the preset's
  transients) are the preset bench's (row mode). The converters' own mismatch breaks the check:
  mode -2 is read right in two runs of nine, and 1 to 16 of 21 converters do not switch
  (Mismatch samples, below).
- Sampler runs at 0.25 and 0.36 V pp: not run (the bench's sampler deck takes the least swing).

## Dummies (divin_dummy, sampler_dummy)

The architecture asks that the 30 outputs see identical loads (The array: Symmetry). Before the
dummies, ph0 carried a phase buffer, divin's input and a sampler input, ph15 a phase buffer and
divin's, ph2 and ph27 a phase buffer and a sampler input, the rest a phase buffer alone; a
scratch run of the phase spacing bench put ph0 and ph15 0.06 to 0.07 LSB late and ph2 and ph27
0.01 to 0.02 LSB late (Tamsel phase spacing bench notes). Now every output carries one input of
each kind: the real divin on the pair (ph0, ph15) and a divin_dummy on each other pair (ph k,
ph k+15), k = 1 to 14; the real sampler on ph0, ph2 and ph27 and a sampler_dummy on each of the
other 27 outputs. That is the least set: a load can only be added, and the two kinds differ from
each other and from a phase buffer's input (2.3 to 2.8 fF, 1.9 to 2.4 fF and 1.0 to 1.2 fF), so
no input stands in for another.

### divin_dummy (cells/divin_dummy.spice)
divin's input stage as it is, devices and bias: two 30 fF MIMs, the two 50 kOhm rhigh to vbb,
vbb's rppd and mirror, the two npn13G2 followers with their 40 uA sinks. Its sinks mirror divin's
reference line ib_div0 as gate lines, so the currents track divin's over corner and temperature.
The followers' emitters drive divin's pair as in divin, but at a fifth of its tail (40 uA) with
five times its load resistors (7.5 kOhm), so the pair keeps divin's 0.3 V swing and gain;
divin's output followers are left out. Input admittance on an array-like source (0.25 V pp;
build/outputs/scratch/din.py, outputs.py's source and reading, 2026-12-22 ~23:43 UTC):

| corner | divin C fF | dummy C fF | divin G uS | dummy G uS |
|---|---|---|---|---|
| tt 27 C | 2.483 | 2.496 | 12.2 | 12.6 |
| ss 125 C | 2.802 | 2.812 | 9.1 | 9.9 |
| ss -40 C | 2.600 | 2.613 | 6.6 | 7.0 |
| ff -40 C | 2.281 | 2.289 | 16.8 | 17.0 |
| ff 125 C | 2.430 | 2.442 | 23.8 | 24.2 |

Within 0.013 fF (0.5 %). Tried in the same runs: the followers alone (no pair on their
emitters) read 0.01 to 0.16 fF low and 2 to 5 uS high; divin's pair without a tail 0.01 to
0.10 fF low; divin's full pair (0.2 mA) matches to 0.007 fF but costs 0.4 mW more a dummy.

### sampler_dummy (cells/sampler_dummy.spice)
The sampler converter's input (sampler_cv in cells/sampler.spice): replica, 24 fF MIM, 39 kOhm
rhigh, and stages 1 to 3 as they are, which set g1's Miller load; stage 3's drain drives
nothing, so its load PMOS is a third of sampler_cv's. Input admittance at 0.14 V pp (same runs):

| corner | sampler C fF | dummy C fF | sampler G uS | dummy G uS |
|---|---|---|---|---|
| tt 27 C | 2.097 | 2.109 | 29.8 | 30.1 |
| ss 125 C | 1.852 | 1.856 | 28.1 | 28.2 |
| ss -40 C | 2.004 | 2.014 | 25.1 | 25.4 |
| ff -40 C | 2.351 | 2.369 | 32.7 | 32.6 |
| ff 125 C | 2.237 | 2.256 | 37.5 | 37.8 |

Within 0.019 fF (0.8 %). A copy through stage 2 only read 8 % low (d2 without stage 3's gate).
Since the dummy is the converter's DC-coupled front end, it draws its own mismatch like the real
converter (Mismatch samples, below); its load then moves as the sampler's does.

### Power
Scratch runs of one dummy beside a real divin (build/outputs/scratch/dpow.py, 2026-12-22 ~23:44
UTC): divin_dummy 0.400 mW at tt, 0.365 at ss 125 C, 0.445 at ff -40 C, 0.441 at ff 125 C (from
vdda); sampler_dummy 0.072, 0.047, 0.110 and 0.087 mW (from vddd). The 14 and 27 take 7.6 mW at
tt and 9.2 mW at ff -40 C, beside the 41.8 mW that the last CI run read for the whole top at tt
(Tamsel results) and the 90 mW limit. The architecture's budget has no line for them.

### Benches
Bench ring's deck (and so bench phases) places both as the top netlist does. Benches that build
their own output loads do not have them: preset (osc's deck with thirty phase buffers and the
sampler), the loop's fit runs (its FB_CHAIN list), array and osc; the whole-top loop deck gets
them from the top netlist, but its cell lists (signoff/loop.toml) and the settling run's dropped
cells (benches/loop.py) do not name them yet.

## Mismatch samples (bench outputs_match)

Bench outputs_match (`benches/outputs.py --match`) runs one fixed-seed mismatch sample a run,
with the kit's mismatch sections and `.option seed=N` as for the phase spacing bench (Tamsel
phase spacing bench notes, Mismatch samples). A run is the phbuf deck at the least swing
(0.14 V pp a side, where an offset moves the edges most) and the sampler deck with every
instance's three converter outputs saved. Every instance is its own draw: two phase buffers and
seven samplers (21 converters) a run. For a buffer that does not switch (fewer than six
crossings of vdd_logic / 2 each way in the window) the swing is its peak to peak; otherwise it
is read as in bench outputs. phbuf_skew_ps is the two buffers' delays apart, each from its own
rising input. A converter's delay runs from its input's rising crossing through the input's
mean to its output's rising crossing through vdd_logic / 2; sampler_skew_ps is the largest B
or E less A over the instances, printed only when every converter switches.

The rows (signoff/outputs.toml) take the nominal rows' bounds: phbuf_match_swing (at least
90 %), phbuf_match_edge (at most 100 ps), sampler_match_verdicts and sampler_match_margin (0).
They run at all three corners at the corner's own temperature, three samples each: the
buffers' gain is least at ss and the converters' delays, and so their skews, are longest there.

### Results

Run: `signoff sim signoff/tamsel.toml outputs_match -j 1 --out build/mismatch/full_outputs`,
2026-12-22, 22:48 to 22:57 UTC, schematic, samples 1 to 3 at tt (27 C), ss (125 C) and
ff (-40 C). A first run of the same samples (in the pump group's run of 22:28 UTC) stopped in
five of nine runs on buffers that did not switch, before the bench read them as such.

| corner | sample | phase buffers (swing, duty) | buffer skew (ps) | converters stuck | largest converter skew (ps) | mode -2 reads | verdict errors | margin errors | core-min |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | x1 51.7 %, duty 80.9 %; x2 99.4 %, 52.5 % | 38.6 | 9 of 21 | 22.6 | (1, 1) | 1 | 1 | 0.9 |
| tt | 2 | x1 97.5 %, 43.5 %; x2 100.1 %, 52.0 % | 35.6 | 5 of 21 | 22.2 | (1, 1) | 1 | 0 | 1.0 |
| tt | 3 | x1 54.8 %, 88.4 %; x2 stuck, 0.6 % pp | - | 7 of 21 | 75.8 | (0, 0) | 1 | 1 | 0.9 |
| ss | 1 | x1 stuck, 4.6 % pp; x2 90.0 %, 47.2 % | - | 16 of 21 | 15.5 | (0, 1) | 1 | 1 | 0.9 |
| ss | 2 | x1 stuck, 3.4 % pp; x2 stuck, 0.8 % pp | - | 13 of 21 | 23.1 | (1, 0) | 1 | 2 | 0.9 |
| ss | 3 | x1 stuck, 1.2 % pp; x2 stuck, 0.1 % pp | - | 14 of 21 | - | (0, 0) | 2 | 1 | 1.0 |
| ff | 1 | x1 99.9 %, 56.7 %; x2 99.8 %, 52.2 % | 14.0 | 3 of 21 | 149.8 | (1, 0) | 0 | 1 | 1.2 |
| ff | 2 | x1 99.8 %, 55.7 %; x2 99.7 %, 56.3 % | 4.3 | 2 of 21 | 36.7 | (1, 1) | 1 | 0 | 0.9 |
| ff | 3 | x1 100.0 %, 49.5 %; x2 stuck, 33.9 % pp | - | 1 of 21 | 106.6 | (0, 1) | 1 | 1 | 1.0 |

Every row misses: phbuf_match_swing in six runs of nine (0.14 % at ss sample 3),
phbuf_match_edge is not measured in six (an output that never reaches 20 % or 80 %),
sampler_match_verdicts in eight and sampler_match_margin in seven. At ss five of the six buffers
and 13 to 16 of the 21 converters a run do not switch. Where both buffers switch, their delays
are 4 to 39 ps apart, 0.3 to 2.9 LSB of the phase spacing. Where converters switch, B or E less
A reaches 15 to 150 ps, against the 26.7 ps of mode -2's race and the 8.9 ps of the margin
tests.

The cause is the chain's DC-coupled front end, as the phbuf notes' open item on mismatch
expected. The replica (xmr, xpr) sets g1 to the switching point of its own devices, not of xm1
and xpl1: their threshold mismatch, ~15 mV a side for a 0.5u/0.13u lv NMOS by the kit's 3.9 mV
um and ~6 mV for the 0.28u/0.5u lv PMOS loads, leaves an input offset of ~20 mV sigma against a
70 mV amplitude. The three stages amplify it with their DC gain of ~3 to 7 each, and stages 2
and 3 add their own, so d3 sits near a rail, and the MIM into I4 sees a clipped wave or none.
The converters of the sampler are the same chain, so mode -2 is read wrong, and the preset's
check would retry and end in mode_fail in most parts.

Not fixed: the cells are the outputs group's, and the fix is a change of the front end, not a
size: an offset that does not accumulate (each gain stage AC-coupled and self-biased like I4,
or an offset-cancelling loop around the three stages), or a differential front end on inp and
inn, with device areas that bring the input offset well under the 70 mV amplitude at 3 sigma
(~16 times the first stage's area for ~5 mV). Larger swings were not run under mismatch.

### Cost

0.9 to 1.2 core-minutes a run, 8.7 for the nine (6 636 points at 7 to 11 ms a point).

## Bench (benches/outputs.py, bench outputs in signoff/outputs.toml)
Sources like the array's outputs as built: an ideal sinusoidal base drive at 2.5 GHz whose high
level is vdd - 0.2 V, into an npn13G2 follower with a 0.2 mA sink and 10 fF of wire on its node
beside the real loads, so the common mode (vdd - 0.2 V - V_BE - swing/2) and the source impedance
are the kit's at each corner. Each drive sits at its mean until its start (its phase offset), so
every AC-coupled input starts centred. phbuf: two buffers wired as in the top netlist (each net
carries both buffers' pins), swings 0.14, 0.25 and 0.36 V pp, 7.2 ns a run. sampler: seven
instances in one deck (five modes, two decision tests 8 deg either side), every source at 0.14 V
pp with twice the measured phbuf_cin_ff on its node for the two buffers it also drives, 6 ns.
Delays are taken modulo the period and unwrapped around their circular mean (at ss 125 C the
delay is ~one period); an output edge later than 1.1 periods after an input edge fails the run.
phbuf_cin_ff is the larger of the two pins. No bias line is used; the sampler's ib gets an
ideal 20 uA. Cost: ~13900 points at ~4.5 ms a point, about a minute a corner and temperature
(design review R10).
Rows (signoff/outputs.toml, all at both temperature ends): phbuf_power <= 0.4 mW, phbuf_swing
>= 90 %, phbuf_edge <= 100 ps, phbuf_cin <= 5 fF, sampler_verdicts = 0, sampler_margin = 0,
sampler_cin <= 5 fF. No row was eased; only the two cin rows' descriptions changed.
