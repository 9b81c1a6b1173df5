# Outputs group: phase buffers (phbuf) and mode sampler (sampler)

## For the other groups (read first)

- **phbuf and the sampler's converters redesigned on 2026-12-23** for mismatch: three push-pull
  gain stages, each AC-coupled from the one before and self-biased (its NMOS gate at its own
  drain, its PMOS gate at the cell's bias line pb, both through pseudo-resistors), so no offset
  passes from stage to stage; then the self-biased inverter I4 and two inverters as before.
  Figures below: `signoff sim signoff/tamsel.toml outputs --corner tt,ss,ff --out
  build/outputs2/outputs -j 1`, 2026-12-23 01:21 to 01:28 UTC, schematic, sources at 0.14 to
  0.36 V pp a side (Tamsel VCO design notes, For the other groups). Every phbuf and sampler row
  is met at every corner and end, under mismatch (bench outputs_match, nine samples) and at the
  five corner crossings.
- **phbuf takes inp, not inn.** It is single-ended on inp; inn and vdda are not connected
  inside (Tamsel block interfaces, cell table). In the top netlist every array output is the inp
  of exactly one phase buffer.
- **Input load of one phbuf: 2.03 to 2.55 fF** (phbuf_cin_ff), with 26 to 52 uS beside it. It
  was 0.97 to 1.22 fF: each stage's PMOS now takes the signal too, and stage 1's PMOS gate hangs
  on inp through 8.6 fF. A sampler converter's input (and so each sampler_dummy) is 2.77 to
  3.46 fF (was 1.85 to 2.35). Every array output carries one of each, so each carries 2.0 to
  2.4 fF more than on 2026-12-22, the same on all thirty.
- **The array runs 0.5 % slower** for it at tt: bench array with these loads against the same
  bench without the dummies and with the earlier phbuf, every band's f_lo, f_mid and f_hi
  (Loads on the array, below). vco_slew_margin falls from 2.25 to 1.79 at tt -40 C (bound 1.5).
- **Bias: none from the bias block.** Each phbuf makes pb with its own beta multiplier (~2.6 uA
  at tt); the sampler has one beta multiplier for its three converters; each sampler_dummy has
  its own. divin_dummy is unchanged.
- **Power: 0.25 to 0.37 mW a buffer** at 2.5 GHz into 30 fF: 0.317 / 0.311 mW at tt -40 / 125 C
  (9.5 mW for the thirty), 0.369 / 0.368 mW at ff -40 / 125 C (was 0.353 / 0.373).
- **Delay 205 to 355 ps** at 0.25 V pp (ff -40 C to ss 125 C; was 254 to 398), 30 to 44 ps
  shorter at 0.36 V than at 0.14 V pp: a larger input switches the stages sooner. It is not
  bound (the phase spacing is specified at the array outputs) and moves all thirty phases
  together when their swings are equal.
- **Sampler loads on ap, bp, bep** (ph0, ph2, ph27 in the top netlist); an, bn, ben are not
  connected. Power 0.93 to 1.44 mW (was 0.78 to 1.32). Its clocks are high ~57 % of the period,
  which holds a grant ~100 ps past the read at ss 125 C.
- **When to read the sampler.** As before: one logic clock (12.8 ns) or more after releasing the
  last ring; the check's repeat after lock is safe. The AC-coupled stages settle within the
  bench's 4 ns window.
- **Standard cells.** The sampler uses sg13g2_nand2_1, sg13g2_inv_1 and sg13g2_dlygate4sd1_1
  (a bench that includes the sampler must list them, as signoff/outputs.toml does).
- **With the array stopped** every stage sits at its own operating point and out is static
  (1.07 to 1.12 V, scratch runs with inp held, ss -40, tt and ff 125 C): no stage oscillates.

## phbuf

### Circuit (cells/phbuf.spice)
inp -> two MIMs (24 fF to the NMOS gate gn1, 8.6 fF to the PMOS gate gp1) -> stage 1 (xmn1
0.4 um, xmp1 0.77 um) -> d1 -> two MIMs -> stage 2 (0.45, 0.88 um) -> d2 -> two MIMs -> stage 3
(0.5, 1.15 um) -> d3 -> 23 fF MIM -> self-biased inverter I4 (0.45/1.05, 59 kOhm rhigh
feedback) -> I5 (0.72/1.62) -> I6 (1.8/3.5) -> out (30 fF). Six inversions: out is in phase
with inp. Each stage is a push-pull pair with separately biased gates: the NMOS gate sits at its
own drain through a PMOS pseudo-resistor (xfn, 75 to 210 kOhm), the PMOS gate at pb through
another (xfp); a PMOS with its gate on vss (xpt) beside xmp carries the part of the current that
falls with temperature. pb comes from a beta multiplier in the cell (xna 2/2 um, xnb 8/2 um,
47 kOhm rppd; xpa and xpb at l = 0.13 um, the stage PMOS's length). Stage currents 14 / 16 /
21 uA at tt, 11 / 13 / 17 uA at ss -40 C, 18 / 21 / 27 uA at ff (scratch .op).

### Why this front end: mismatch
The buffer of 2026-12-22 coupled its three NMOS stages directly, each gate held at the previous
drain: a stage's threshold offset became a current offset in the pseudo-resistors and moved the
next nodes by 0.1 to 0.2 V, and at ss that clipped the wave into I4 (Mismatch, below, and
Mismatch samples). The kit's Pelgrom coefficients are 3.9 mV um for the lv NMOS and 2.2 mV um for
the lv PMOS (sg13g2_moslv_mismatch.lib), so a 0.4/0.13 um NMOS has sigma(Vt) = 17 mV and a 6-sigma
offset of 103 mV, beyond the 70 mV amplitude of the least input. Three ways were weighed:

- **Larger first devices.** A 6-sigma offset of 35 mV (half the amplitude) needs sigma 5.8 mV,
  WL >= 0.45 um2: 3.5 um at 0.13 um, ~9 fF of gate on inp against the 5 fF row, and stages 2 and
  3 add their own offsets behind it. Not possible alone.
- **A differential first stage on inp and inn.** In the top netlist each array output is the inp
  of one buffer and the inn of another, so a differential input moves half the load onto inn
  without lowering any output's load. A pair splits a stage's current over two devices: on a
  differential input of twice the amplitude its output current is (gm/ID) I v, the same as one
  device's at the full current on v. It needs a tail (at 1.14 V the first cut's pair had no
  headroom, Design failures, outputs) or a replica, and its own offset (sigma 24 mV for two
  0.4/0.13 um devices) still has to be blocked or made small with area.
- **Each stage AC-coupled and self-biased (chosen).** The coupling capacitors pass no DC, and
  each gate's DC comes from its own stage (NMOS) or from pb (PMOS), so a threshold offset moves
  only its own stage's operating point: at 6 sigma xmn1's 103 mV moves d1 by that much inside its
  0.35 to 0.9 V range. Making each stage push-pull takes the load PMOS's transconductance too:
  at stage 1, 123 uS from xmn1 (8.8 /V at 35 A/m) and 75 uS from xmp1 (9.8 /V at 10 A/m,
  mos_sg13_lv_nmos_L0.13_tt_27.csv, mos_sg13_lv_pmos_L0.13_tt_27.csv), 1.6 times the gain of an
  NMOS stage at the same current, and the two halves' square laws cancel each other's even
  order, so each stage's output stays near 50 % duty.

What is left is DC-coupled only at the end, where the signal is large: I4 holds its own trip
point, and I5's trip differs from it by sigma ~11 mV (I4's 0.45/0.13 and 1.05/0.13 um devices,
I5's 0.72/0.13 and 1.62/0.13 um, each trip about half the NMOS's and half the PMOS's Vt). The
front end's gain to b4 is ~6 at ss (0.81 V pp at b4 for 0.14 V pp at gn1 at 125 C, 0.84 V pp at
-40 C, scratch probe), so that offset is 1.8 mV at the input, 11 mV at 6 sigma: inside the 70 mV
amplitude. The current offsets remain: xmp1 against xpb (7 and 11 mV sigma) move a stage's
current by ~13 % sigma and with it its gain and phase; the beta multiplier's xna and xnb are 4
and 16 um2, so that their share of pb's current offset is ~2 % sigma (~9 % with the 0.5/0.5 and
2/0.5 um of 2026-12-22; xpa and xpb add theirs).

### Sizing
- **Stage NMOS** at 27 to 45 A/m over the corners (gm/ID 8 to 10, fT 23 to 35 GHz,
  mos_sg13_lv_nmos_L0.13_*.csv); stage 3 is 1.25 times stage 1, to drive I4's gate through xc4.
- **Stage PMOS** at l = 0.13 um, 7 to 15 A/m (gm/ID 7 to 13, fT 8 to 15 GHz,
  mos_sg13_lv_pmos_L0.13_*.csv). At l = 0.26 um (fT ~5 GHz at 13.5 A/m) stage 3's PMOS gate
  loaded d2 so that stage 2 gained 1.1 at ss 125 C (Design failures, outputs).
- **Coupling MIMs** 4 to 10 times the gate they drive (gate plus Miller, ~1.5 to 2.5 fF), 0.8 to
  0.94 of the swing reaching each gate; the DC restore settles within the bench's 4 ns.
- **Currents** set for ss under mismatch: with stages 1 and 2 at 0.35 and 0.4 um (12 % less
  current) a draw at ss -40 C read 73 % swing (scratch runs); stage 3 came down from 0.6 to
  0.5 um. These sizes hold >= 94.6 % over ten seeds (Mismatch, below) at 0.369 mW at ff.
- **I4 to I6** as the earlier buffer's chain, I4 at 0.45/1.05 um: at 0.3/0.7 um the slicer's
  output swung less and I5's offset moved the edges (17 to 26 % duty error under mismatch).

### History
- The first buffer (a 18 fF MIM onto an inverter held at its switching point, then two
  inverters) was designed for 0.9 to 1.1 V a side; on the array's 0.14 to 0.36 V it did not
  switch when cold (Design failures, outputs).
- 2026-12-20: three DC-coupled NMOS stages with PMOS loads on vss and a replica for the first
  gate. It met every row with thin margins and failed under mismatch (Mismatch samples, below).
- 2026-12-22: the same stages each held at its own operating point by a pseudo-resistor to the
  previous drain, constant-current loads from a beta multiplier. It met every nominal row; under
  mismatch it stopped at ss (Mismatch, below).
- 2026-12-23, this design. Tried on the way (scratch runs, build/outputs2/scratch; Design
  failures, outputs): NMOS stages AC-coupled without push-pull (78.5 to 100 % swing at ss -40 C
  under mismatch), push-pull with l = 0.26 um PMOS (0.39 mW), a smaller I4, and two stages.

### Measured (signoff sim outputs --corner tt,ss,ff, 2026-12-23 01:21 to 01:28 UTC; schematic; 30 fF)
Each row: worst over input swings 0.14, 0.25 and 0.36 V pp, except the delay (0.25 V). Delays
are modulo the period (see Bench).

| corner | delay ps | spread in run ps | duty err % | swing % | 20-80 % edge ps | power mW | Cin fF |
|---|---|---|---|---|---|---|---|
| tt -40 C | 258.3 | 38.7 | 0.31 | 99.2 | 49.5 | 0.317 | 2.22 |
| tt 125 C | 285.4 | 35.3 | 1.29 | 99.0 | 56.9 | 0.311 | 2.30 |
| ss -40 C | 333.7 | 44.5 | 1.78 | 100.0 | 67.6 | 0.255 | 2.03 |
| ss 125 C | 355.3 | 39.6 | 1.02 | 97.2 | 76.3 | 0.252 | 2.11 |
| ff -40 C | 204.5 | 32.7 | 1.28 | 99.8 | 37.4 | 0.369 | 2.55 |
| ff 125 C | 226.6 | 29.8 | 1.94 | 99.3 | 43.5 | 0.368 | 2.51 |

The spread in a run is now the delay's change with the input swing (0.14 to 0.36 V pp), 30 to
44 ps, against 1 to 17 ps for the DC-coupled chain: the push-pull stages switch sooner on a
larger input. The duty error is 0.3 to 1.9 % (was 1.5 to 4.4 %).

### Margins
Against the rows (signoff/outputs.toml): power 0.369 mW at ff -40 C against 0.4 (8 %; was
0.373, 7 %); swing 97.2 % at ss 125 C against 90 (was 96.2 %); edge 76.3 ps against 100; Cin
2.55 fF against 5 (was 1.22). Under mismatch the least swing is 94.6 % (ss -40 C, ten seeds,
below). Layout adds the MIMs' bottom-plate capacitance (seven MIMs now) and the wiring of
thirteen nodes, which these margins have to carry.

### Mismatch (scratch runs, build/outputs2/scratch/drv.py)
outputs.py's phbuf deck at the least swing (0.14 V pp) with the kit's mismatch sections and
`.option seed=N`, N = 1 to 10, on cells/phbuf.spice as above, 2026-12-23 01:37 to 01:39 UTC
(one core). Two buffers a run, so twenty draws a corner:

| corner | least swing % | duty % | slowest edge ps | power mW (one buffer) |
|---|---|---|---|---|
| ss -40 C | 94.6 (seed 3), others 98.3 to 100.2 | 47.7 to 54.7 | 76.9 | 0.220 to 0.245 |
| ss 125 C | 95.5 (seed 5), others 95.6 to 97.0 | 46.9 to 54.6 | 79.8 | 0.226 to 0.247 |
| ff -40 C | 99.7 | 50.1 to 52.6 | 39.3 | 0.335 to 0.360 |

No draw sticks or misses 90 %. The same seeds on the buffer of 2026-12-22 gave no output edge at
ss 125 C (seed 5) and missed 90 % or stuck in three of five at ss -40 C. The delays of two
buffers in a run differ by up to 32 ps (13 ps rms at ss -40 C, 13 at ss 125 C, 11 at ff -40 C):
the current offsets (Why this front end) move each stage's phase. No row binds it; the pickers
see it as a fixed skew of up to ~2.4 LSB between phases, and the phase spacing row is specified
at the array outputs.

### Crossings
`benches/crossings.py run --out build/crossings --benches outputs --jobs 2`, 2026-12-23 01:31
to 01:35 UTC (Corner crossings, outputs): every phbuf and sampler row is met at ff_lowv 125 C,
ss_bcs -40 and 125 C, ff_wcs -40 and 125 C. The least phbuf swing is 95.25 % at ss_bcs 125 C
(87.84 % and no figure at ss_bcs -40 C on 2026-12-23 00:05), the most power 0.359 mW at ff_wcs
-40 C. The sampler deck's operating point at ff_wcs 125 C now holds (gmin, Bench).

### Open
- **Buffer-to-buffer skew** under mismatch: 11 to 13 ps rms (above); not bound. Smaller would
  take larger stage devices at the same density (Pelgrom), more current and input load.
- **Jitter:** not estimated for this buffer (bench model's phbuf_edge_jitter_fs runs it; not
  run here). The pseudo-resistors and the beta multiplier add noise sources at each gate.
- **Duty error** 0.3 to 1.9 % nominal, 47 to 55 % duty under mismatch; no row binds it.
- **Layout:** seven MIMs (bottom plates on inp, d1, d2 and d3) and the pb line to three PMOS
  gates through pseudo-resistors.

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
Three converters (sampler_cv) make CMOS clocks ca, cb, ce from ap, bp and bep. Each is phbuf's
front end with stage 1 at 1.5 times phbuf's widths, stages 2 and 3 and I4 at twice, then I5 and
a small I6 for two gate loads; the three share one beta multiplier (pb), as phbuf's. Six
inversions, so each converter takes the p side. For each bit a NAND latch (mutual-exclusion
element) takes two clocks: the one that rises first holds its grant until it falls. The race is
symmetric, so the decision point is the equal-time point at every corner. A TSPC flip-flop
reads the A grant after B's edge through two inv_1 and a dlygate4sd1 (163 ps at tt, 223 ps at
ss 125 C, 118 ps at ff -40 C after B's edge, scratch probe of the bench's +8 deg instance),
after the grant has settled and before A's fall takes it away. The kit's sg13g2_dfrbp_1 decides
~95 ps (tt) to ~170 ps (ss 125 C) before its clock edge (scratch set-up sweep) and missed the
24 deg race at ss (Design failures, outputs); the TSPC flip-flop decides one gate before it.

- **Matching.** What decides a race is the difference of two converters' delays. With phbuf's
  sizes and a beta multiplier in each converter, two converters' rising delays differed by 14
  to 17 ps rms under mismatch at ss -40 C (scratch runs, ten seeds), against the margin tests'
  8.9 ps: the bias offset moved all three stages of a converter together. One bias for the
  three moves them alike; stages 2 and 3 and I4 at twice the width halve their Vt spread
  (Pelgrom); stage 1 at 1.5 times keeps the input load at 2.8 to 3.5 fF. Then 3.3 to 4.4 ps rms
  at ss -40, ss 125 and ff -40 C (same scratch runs, the bias offset left out).
- **Clock duty.** The grant of the first clock holds until that clock falls. With ~51 % high
  clocks A's grant was lost 285 ps after B's edge at ss 125 C for the +8 deg test, against the
  read at 234 ps, and a mismatch sample toggled (Design failures, outputs). The converters' I5
  trips below I4's (Wp/Wn 1.44) and I6 is Wp/Wn 3.25, so the clocks are high ~57 % of the period:
  the grant then holds to 329 ps at ss 125 C, 332 ps at ss -40 C and 293 ps at tt, 105, 115 and
  130 ps past the read.

### Measured (signoff sim outputs, the phbuf runs above, 2026-12-23 01:21 to 01:28 UTC; every source at 0.14 V pp, the least swing)
Each net also carries twice the phbuf_cin_ff of its run (Bench).

| corner | errors (5 modes) | margin errors (+-8 deg) | power mW | Cin fF | Cin less phbuf's fF |
|---|---|---|---|---|---|
| tt -40 C | 0 | 0 | 1.163 | 2.98 | 0.92 |
| tt 125 C | 0 | 0 | 1.178 | 3.08 | 0.92 |
| ss -40 C | 0 | 0 | 0.926 | 2.77 | 0.93 |
| ss 125 C | 0 | 0 | 0.935 | 2.92 | 0.93 |
| ff -40 C | 0 | 0 | 1.402 | 3.46 | 1.02 |
| ff 125 C | 0 | 0 | 1.442 | 3.42 | 1.02 |

Mode -2 reads (1, 0), 96 deg (1, 1) and -48 deg (0, 0) at every corner and end; 168 deg reads
(0, 1), (1, 1) or a toggling code and -120 deg (0, 0) or a toggling code, all allowed (Truth
table: neither reads (1, 0)).

### Open
- Power: 0.93 to 1.44 mW. The architecture lumps the sampler with the pump, filter, comparators
  and shifters at 2 mW. A sampler enable from the logic (a port) would stop it outside the mode
  check.
- **The margin tests under mismatch are not robust.** The bench's nine samples pass, but ten
  samples at ss 125 C (`signoff sim signoff/tamsel.toml outputs_match --corner ss --samples 10
  --out build/outputs2/match_ss10 -j 3`, 2026-12-23 01:52 to 01:56 UTC) read one margin error
  (sample 8: at +8 deg B's converter 6.7 ps faster than A's) and converter skews up to 13.7 ps,
  ~5 ps rms against the tests' 8.9 ps. The verdicts held in all ten (mode -2's race is 26.7 ps).
  Halving the skew by area would need the converter's stage 1 at ~4 times its area, an input
  load above the 5 fF row.
  A sampler that compared the rings' analog outputs directly would not carry two converter chains'
  delays into the race; not built.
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
each other and from a phase buffer's input (2.3 to 2.8 fF, 2.8 to 3.5 fF and 2.0 to 2.5 fF since
2026-12-23), so no input stands in for another.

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
The sampler converter's input (sampler_cv in cells/sampler.spice): a beta multiplier as the
sampler's and stages 1 to 3 as they are, since each stage's input sets the Miller load of the
one before. In sampler_cv stage 3 drives xc4 into I4; here a 2.2 fF MIM stands for that, since I4
would draw 3 to 63 uA. Input admittance at 0.14 V pp (build/outputs2/scratch/cin.py, outputs.py's
source and reading, 2026-12-23 00:58 to 01:03 UTC):

| corner | sampler C fF | dummy C fF | sampler G uS | dummy G uS |
|---|---|---|---|---|
| tt 27 C | 3.080 | 3.078 | 39.8 | 40.1 |
| ss 125 C | 2.921 | 2.911 | 30.1 | 30.4 |
| ss -40 C | 2.774 | 2.775 | 37.1 | 37.5 |
| ff -40 C | 3.300 | 3.322 | 57.1 | 58.9 |
| ff 125 C | 3.321 | 3.311 | 45.1 | 46.5 |

Within 0.022 fF (0.7 %), G within 3 %. Tried in the same runs: d3 unloaded, up to 1.0 % high;
a 3.8 fF MIM, 0.4 to 0.7 % low; stages 1 and 2 alone, 5 % low, and with a 6 fF MIM on d2 for
stage 3, 5 to 7 % high at tt and ss; stages 1 to 3 with xc4 and I4, within 0.4 %. The dummy
draws its own mismatch, as the real converter does; being AC-coupled, neither sticks, so its
load moves as the sampler's does.

### Power
Scratch runs of one dummy beside a real divin (build/outputs/scratch/dpow.py, 2026-12-22 ~23:44
UTC): divin_dummy 0.400 mW at tt, 0.365 at ss 125 C, 0.445 at ff -40 C, 0.441 at ff 125 C (from
vdda). sampler_dummy, scratch .op with the input held (2026-12-23 ~01:45 UTC): 0.120 mW at tt,
0.089 at ss -40 C, 0.165 at ff 125 C from vddd (was 0.072, 0.047 to 0.110 mW). The 14 and 27
take 8.8 mW at tt and 10.6 mW at ff 125 C, beside the 41.8 mW that the last CI run read for
the whole top at tt (Tamsel results) and the 90 mW limit. The architecture's budget has no line
for them.

### Benches
Bench ring's deck (and so bench phases) places both as the top netlist does. Since 2026-12-23
the oscillator group's deck (benches/osc.py, and so benches array, model, preset, tempsweep and
the loop's fit runs) places them too: a divin_dummy on each output pair and a sampler_dummy on
each output, less those that a divin or sampler in the bench's own lines takes (preset's
sampler, the loop's divin and sampler), so every output carries what it carries in the top
netlist (tests/test_osc.py, OutputLoads). The dummies take their own supplies there (vdda_dum,
vddd_dum), so that no block's power reading counts them, and their cells come from cells/ when
the bench's cell list lacks them (signoff/vco.toml, model.toml, preset.toml,
benches/tempsweep.toml, loop.toml do not name them). Each deck grows by 15 divin inputs and 27 to
30 converter inputs: bench array at tt took 6.4 and 5.2 core-minutes against 3.8 and 3.4
without them (Loads on the array).

## Loads on the array (2026-12-23)

The new phbuf input (2.0 to 2.5 fF, was 1.0 to 1.2) and the new converter input on every output
(the real sampler's three and the 27 sampler_dummies, 2.8 to 3.5 fF, was 1.9 to 2.4) load each
array output by 2.0 to 2.4 fF more. Three runs of bench array at tt on the extracted array, each
`signoff sim signoff/tamsel.toml array --corner tt -j 1`:

- **now**: this tree, osc.py with the dummies, `--out build/outputs2/array_tt`, 2026-12-23 01:21
  to 01:33 UTC;
- **A**: a copy of this tree with benches/osc.py as committed (no dummies),
  build/outputs2/array_tt_baseA, 01:37 to 01:44 UTC;
- **B**: as A with cells/phbuf.spice as committed too (the buffer of 2026-12-22),
  build/outputs2/array_tt_baseB, 01:37 to 01:44 UTC.

| figure, tt | B | A | now |
|---|---|---|---|
| f_lo, f_mid, f_hi of bands 0 to 8 against B, -40 C | | -0.08 % (0.076 to 0.085) | -0.52 % (0.516 to 0.536) |
| the same, 125 C | | -0.10 % (0.087 to 0.109) | -0.55 % (0.529 to 0.591) |
| range_low (GHz), -40 / 125 C | 1.548 / 1.471 | 1.547 / 1.469 | 1.540 / 1.462 |
| band_overlap (%) | 20.87 | 20.87 | 20.88 |
| band_step (%) | 4.765 | 4.766 | 4.770 |
| vco_slew_margin, -40 / 125 C (>= 1.5) | 2.253 / 2.592 | 2.167 / 2.498 | 1.792 / 2.033 |
| vco_lv_vmax (V, <= 1.5) | 1.252 | 1.313 | 1.311 |
| vco_array_power (mW) | 23.54 | 23.55 | 23.54 |
| core-minutes, -40 / 125 C | 3.4 / 3.1 | 3.8 / 3.4 | 6.4 / 5.2 |

The dummies in the oscillator group's decks slow the array by 0.44 to 0.46 % at a band, the new
phbuf input by 0.08 to 0.10 %, together 0.52 to 0.59 %. The followers' slew margin falls by a
fifth with the dummies (their input current adds to the phase buffers'); the other corners were
not run. vco_lv_vmax rises by 61 mV with the new phbuf (a phase buffer's lv device, inside the
1.5 V bound). The runs with the dummies cost ~1.6 times the processor time (the first ran
beside two other benches, A and B beside each other and one scratch run).

Bench ring and bench phases had the dummies already; with the new cells:

- `signoff sim signoff/array.toml ring --corner tt --out build/outputs2/ring_tt -j 1`, 01:38 to
  01:44 UTC: array_order 0 at both ends, 2.3428 / 2.3719 GHz at -40 / 125 C (2.3474 / 2.3764
  in the run of 2026-12-23 00:14 UTC on the cells of 2026-12-22: 0.20 % and 0.19 % slower),
  slot_err_max 0.187 / 0.166 LSB.
- `signoff sim signoff/tamsel.toml phases --corner tt --out build/outputs2/phases_tt -j 3`,
  01:44 to 01:49 UTC, five samples: lock bands 10, 9, 8, 9, 10, f 2.4574 to 2.5491 GHz,
  dnl_rms_lsb 0.1734, 0.2318, 0.1972, 0.1993, 0.2877 (against 0.1733, 0.2311, 0.1960, 0.1985,
  0.2941 on the cells of 2026-12-22, build/outputs/phases_tt): samples 1 to 4 run 0.18 to
  0.19 % slower in the same band and move by at most 0.0012 LSB; sample 5's nearest band moved
  from 9 to 10. dnl (0.4) is met; dnl_stretch (0.25) is still missed at sample 5 (0.288).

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

Run: `signoff sim signoff/tamsel.toml outputs_match --corner tt,ss,ff --out
build/outputs2/match -j 1`, 2026-12-23, 01:21 to 01:31 UTC, schematic, samples 1 to 3 at tt (27 C), ss (125 C) and
ff (-40 C), on the cells of 2026-12-23.

| corner | sample | phase buffers (swing, duty) | buffer skew (ps) | converters stuck | largest converter skew (ps) | mode -2 reads | verdict errors | margin errors | core-min |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | x1 99.4 %, 51.7 %; x2 99.2 %, 49.1 % | 6.7 | 0 of 21 | 4.4 | (1, 0) | 0 | 0 | 1.0 |
| tt | 2 | x1 99.3 %, 48.9 %; x2 99.5 %, 50.8 % | 5.3 | 0 of 21 | 4.5 | (1, 0) | 0 | 0 | 1.1 |
| tt | 3 | x1 99.3 %, 49.5 %; x2 99.4 %, 50.0 % | 21.3 | 0 of 21 | -5.0 | (1, 0) | 0 | 0 | 0.9 |
| ss | 1 | x1 97.7 %, 53.1 %; x2 97.0 %, 47.8 % | 14.3 | 0 of 21 | 5.0 | (1, 0) | 0 | 0 | 0.9 |
| ss | 2 | x1 96.6 %, 48.1 %; x2 96.2 %, 50.3 % | 1.9 | 0 of 21 | 6.8 | (1, 0) | 0 | 0 | 0.9 |
| ss | 3 | x1 97.3 %, 49.2 %; x2 95.6 %, 49.9 % | 23.5 | 0 of 21 | -7.3 | (1, 0) | 0 | 0 | 1.0 |
| ff | 1 | x1 99.8 %, 52.6 %; x2 99.8 %, 50.4 % | 4.0 | 0 of 21 | 4.4 | (1, 0) | 0 | 0 | 1.0 |
| ff | 2 | x1 99.7 %, 50.4 %; x2 99.8 %, 51.4 % | 7.6 | 0 of 21 | 5.2 | (1, 0) | 0 | 0 | 1.0 |
| ff | 3 | x1 99.8 %, 51.0 %; x2 99.7 %, 50.3 % | 18.9 | 0 of 21 | -5.1 | (1, 0) | 0 | 0 | 1.1 |

Every row is met: phbuf_match_swing 95.59 % at least (ss sample 3), phbuf_match_edge 79.3 ps at
most (ss sample 3), sampler_match_verdicts and sampler_match_margin 0 in all nine. A wider draw
at ss (ten samples, sampler, Open) met every row but the margin tests, which read one error in
sample 8 (swing 95.52 % at least, edge 79.8 ps at most). Every buffer
and converter switches. The largest converter skew, B or E less A over the seven instances, is
4.4 to 7.3 ps, against the 8.9 ps of the margin tests and the 26.7 ps of mode -2's race; the
buffer skew, 1.9 to 23.5 ps, binds no row.

The runs of 2026-12-22 (22:48 to 22:57 UTC, build/mismatch/full_outputs, the DC-coupled chain
of 2026-12-20 in phbuf and the converters) missed every row: phase buffers stuck or at 34 to
55 % in six of nine runs, 1 to 16 of 21 converters stuck, mode -2 read right in two runs of
nine. The replica set the first gate at its own devices' switching point, and the threshold
mismatch of the 0.5/0.13 um NMOS (~15 mV) left ~20 mV of input offset against a 70 mV
amplitude, which three DC-coupled stages drove to a rail. The buffer of 2026-12-22 (each stage
held at its own operating point, still DC-coupled) was not run in this bench; its scratch runs
stopped at ss (phbuf, Mismatch).

### Cost

0.9 to 1.1 core-minutes a run, 8.9 for the nine (runs of 2026-12-23).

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
phbuf_cin_ff is the larger of the two pins. No bias line is used. Each sampler net carries twice
phbuf_cin_ff, as if both of a net's phase buffer pins loaded it; in the top netlist only the inp
pin does, so the sampler's sources carry one buffer input (~2.3 fF) more than there, which
slows their edges a little. The sources' followers have no self-heating node (selft=0), and the
sampler deck runs with gmin 1e-11: with self-heating its operating point failed at ss 125 C under
mismatch, and with the default gmin at ff MOS with wcs passives, 125 C (Design failures,
outputs). Cost: ~13900 points at ~4.5 ms a point, about a minute a corner and temperature
(design review R10).
Rows (signoff/outputs.toml, all at both temperature ends): phbuf_power <= 0.4 mW, phbuf_swing
>= 90 %, phbuf_edge <= 100 ps, phbuf_cin <= 5 fF, sampler_verdicts = 0, sampler_margin = 0,
sampler_cin <= 5 fF. No row was eased; only the two cin rows' descriptions changed.
