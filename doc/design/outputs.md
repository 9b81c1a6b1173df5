# Outputs group: phase buffers (phbuf) and mode sampler (sampler)

## For the other groups (read first)

- **The buffers are redesigned for the array as built** (0.14 to 0.36 V pp a side, Tamsel VCO
  design notes, For the other groups). Figures below: `signoff sim outputs --corner C`,
  2026-12-20, schematic, with the changed bench (sinusoidal sources at those swings).
- **phbuf now takes inp, not inn.** It is single-ended on inp; inn and vdda are not connected
  inside (Tamsel block interfaces, cell table, now says so). In the top netlist every array
  output is the inp of exactly one phase buffer (phbuf k takes ph k, phbuf k+15 takes ph k+15),
  so each array output still carries one buffer input, now on the other buffer of its pair.
- **Input load of one phbuf: 1.85 to 2.38 fF** (phbuf_cin_ff, Im(I1/V1)/omega at 2.5 GHz over
  whole periods; table below), with 23 to 38 uS beside it: less than the ~5 fF the array's
  followers were sized for.
- **Bias: none from the bias block.** Each buffer (and each sampler converter) makes its own
  first-gate bias with a replica stage (~10 uA at tt). vbn_ph and ib_smp stay unneeded.
- **Power: 0.23 to 0.40 mW a buffer** at 2.5 GHz into 30 fF (was 0.21 to 0.31 mW on the plan's
  swing): 0.327 mW at tt -40 C, 0.305 at tt 125 C, 9.2 to 9.8 mW for the thirty at tt, inside
  the architecture's 12 mW (tt 27 C not run). The ff -40 C figure (0.398 mW) is at the 0.4 mW bound.
- **Delay 232 to 398 ps** (ff -40 C to ss 125 C): about one period at ss 125 C. It is not bound
  (the phase spacing is specified at the array outputs) and moves all thirty phases together.
- **Divider input (fbpath).** phbuf's input stage is now a 24 fF MIM onto the gate of an lv NMOS
  biased from a replica (cells/phbuf.spice, xcc, xrb, xm1): ~2 fF on the array net. A divin that
  is not this stage should still put about this load on its array output.
- **Sampler loads moved to ap, bp, bep** (ph0, ph2, ph27 in the top netlist), 1.85 to 2.35 fF
  each, the same as one phbuf input (sampler_cin_diff_ff within 0.001 fF); an, bn, ben are not
  connected. The top netlist's wiring (bp = ph2, bn = ph17, bep = ph27, ben = ph12) is unchanged.
- **When to read the sampler.** The converters' DC-coupled gain after the input's DC restore
  (time constant ~1.2 ns) turns a start off-centre into a slow drift: in the first ss run of
  the changed bench (signoff sim outputs --corner ss, 2026-12-20, sources started at their phase
  rather than at their mean) the -48 and -120 degree modes read (1, 0) at ss 125 C, and a rerun
  of that deck showed two converters still ~0.2 V off at their third stage 5 ns after the start. Read mode[1:0] one logic clock (12.8 ns) or more after releasing
  the last ring (as before; now needed), and the check's repeat after lock is safe.
- **Standard cells.** The sampler uses sg13g2_nand2_1, sg13g2_inv_1 and sg13g2_dlygate4sd1_1
  (a bench that includes the sampler must list them, as signoff/outputs.toml does).
- **With the array stopped** the chains sit at their bias: not re-measured since the change
  (each NMOS stage keeps its load current, 8 to 40 uA, and I4 sits at its switching point).

## phbuf

### What changed, and why (2026-12-20)
The first buffer (a 18 fF MIM onto an inverter held at its switching point, then two inverters)
was designed for 0.9 to 1.1 V a side. On the array's 0.14 to 0.36 V it did not switch when cold:
the array bench read 0.55 V pp out and 42 % duty error at tt -40 C, and the changed outputs bench
0.06 to 0.58 V at tt -40 C with 0.14 V in (scratch run). An inverter at its switching point has
both devices just above threshold: at ss -40 C (1.14 V against 0.49 + 0.52 V) their fT is 11
and 5 GHz at 0.57 V (mos_sg13_lv_*_L0.13_ss_-40.csv), and scratch runs read ~1x a stage at 2.5
GHz (0.12 V pp in, 0.08 to 0.19 V pp out). The brief's differential version (a self-biased
inverter on each side, the two combined by a cross-coupled pair) stuck in one state for the same
reason: the halves had too little gain to flip even a weak pair (Design failures, outputs).

An lv NMOS at ~20 A/m, well above threshold, has fT ~20 to 25 GHz at those corners
(mos_sg13_lv_nmos_L0.13_ss_-40.csv, _tt_27.csv). So the new buffer amplifies
first with three NMOS common-source stages and only then goes to CMOS, through the old buffer's
AC-coupled self-biased inverter, which now gets 0.6 to 0.9 V pp instead of 0.1.

### Circuit (cells/phbuf.spice)
inp -> 24 fF MIM -> g1 -> three NMOS common-source stages (0.5, 0.5, 1.0 um; loads: PMOS 0.28,
0.28, 0.8 / 0.5 um, gates on vss) -> 18 fF MIM -> self-biased inverter I4 (0.6/1.4, 39 kOhm
rhigh feedback) -> I5 (0.8/1.8) -> I6 (1.6/3.5) -> out (30 fF). Six inversions: out in phase with
inp. Sizes and the table lines behind them are beside each device; in short:
- **Loads.** A PMOS with its gate on vss at |Vds| ~0.4 V carries 27 A/m at ss 125 C, 35 at tt, 49
  at ff -40 C (mos_sg13_lv_pmos_L0.5_*.csv): the stages' currents move ~1.8x over the corners.
  rhigh loads moved them 3.2x (rhigh itself spans 2.4x from wcs -40 C to bcs 125 C, scratch .op),
  which left too little gain at ss and 0.6 mW at ff 125 C.
- **DC.** All stages run at one current density, so each drain sits at V*, the voltage at which
  an NMOS with gate = drain carries its load's current (0.63 V at ss 125 C to 0.73 V at ss -40 C).
  A replica (xmr, xpr) makes V* and holds g1 there through a 39 kOhm rhigh (tau ~1.2 ns with the
  24 fF); each later gate is the previous drain, already at V*. The third stage has ~1.5x the
  current density and sits higher; it is AC-coupled on.
- **Gain.** ~2.3 a stage at 2.5 GHz (0.13 V pp at g1, ~0.3 at d1, ~0.75 at d2, 0.7 to 0.9 at d3,
  scratch runs at ss -40 C); the third stage is twice as wide to drive the MIM.
- **I4 to I6** as the old buffer's chain, a little smaller (its 0.7/1.4, 1.2/2.64, 2.5/5.5 put
  ff -40 C at 0.42 mW): fan-out ~1.3 and ~2.1, below the FO4 of 81 to 94 ps at ss (inv_ss_*.csv).
- **Single-ended, on purpose.** A second chain on inn, combined with the first, would set the
  duty by the differential crossing, but it doubles the front end: ~0.15 mW more at ff, and
  ff -40 C is already at 0.398 mW. The self-bias of I4 centres the decision on the mean of the
  sinusoid, which for a balanced pair is its differential crossing; the residual duty error is
  1.3 to 7.1 % (table).

Tried on the way (scratch runs; Design failures, outputs): NMOS pairs with rhigh loads and tails (gain
~1.6 a stage for 50 uA); DC coupling of the last NMOS stage into the inverters (duty 58 to 68 %);
a DCVSL converter (stuck, or too slow at ss -40 C); a fourth NMOS stage on inn instead of the MIM
(d4's rise too slow to drive the MIM).

### Measured (signoff sim outputs --corner tt, ss, ff, 2026-12-20; schematic; 30 fF)
Each row: worst over input swings 0.14, 0.25 and 0.36 V pp, except the delay (0.25 V). Delays
are modulo the period (see Bench); at ss 125 C the six delays straddle 400 ps.

| corner | delay ps | spread in run ps | duty err % | swing % | 20-80 % edge ps | power mW | Cin fF |
|---|---|---|---|---|---|---|---|
| tt -40 C | 297.1 | 6.2 | 3.47 | 99.4 | 48.5 | 0.327 | 2.20 |
| tt 125 C | 322.5 | 3.4 | 2.50 | 99.3 | 57.0 | 0.305 | 2.04 |
| ss -40 C | 377.1 | 6.7 | 7.08 | 99.8 | 65.7 | 0.261 | 2.05 |
| ss 125 C | 398.3 | 9.7 | 5.59 | 92.6 | 79.2 | 0.234 | 1.87 |
| ff -40 C | 231.5 | 11.7 | 2.14 | 99.8 | 37.3 | 0.398 | 2.38 |
| ff 125 C | 255.4 | 11.9 | 1.29 | 99.3 | 45.8 | 0.378 | 2.24 |

The rows hold at every corner and both ends, with thin margins at two: power at ff -40 C (0.398
against 0.4 mW) and swing at ss 125 C (92.6 against 90 %, at 0.14 V in; 95 % at 0.25 and 0.36 V).
Delay over the corners: 232 ps (ff -40 C) to 398 ps (ss 125 C).

### Open
- **Margins.** ff -40 C power and ss 125 C swing (above) leave nothing for layout parasitics or
  mismatch. A constant-current bias for the NMOS stages (a reference from vdda through rhigh into
  an NMOS diode, mirrored) would take ~40 uW out at ff and put it back at ss; not done.
- **Mismatch.** The three stages are DC-coupled with a DC gain of ~3 to 7 each, set by matching
  to the replica: an offset of a few mV at g1 moves d3 by ~0.1 V and the duty through I4's
  centring only partly. Fixed-seed samples at 0.14 V pp confirm it: buffers stuck or at 52 to
  55 % swing in six runs of nine, every run at ss among them (Mismatch samples, below).
- **Duty error** 1.3 to 7.1 % (ss -40 C worst); no row binds it. The pickers see it.
- **Differential input** (the brief's advice): not done, for power (above).
- Jitter: not yet estimated (.noise of the three stages and I4; budget 0.5 ps with the dividers).
- Layout: the MIMs' bottom plates face inp and d3; their substrate capacitance adds to the load.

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

### Measured (signoff sim outputs, the same runs; every source at 0.14 V pp, the least swing)

| corner | errors (5 modes) | margin errors (+-8 deg) | power mW | Cin fF | Cin less phbuf's fF |
|---|---|---|---|---|---|
| tt -40 C | 0 | 0 | 1.061 | 2.16 | -0.000 |
| tt 125 C | 0 | 0 | 1.003 | 2.03 | -0.000 |
| ss -40 C | 0 | 0 | 0.846 | 2.00 | -0.001 |
| ss 125 C | 0 | 0 | 0.784 | 1.85 | -0.000 |
| ff -40 C | 0 | 0 | 1.318 | 2.35 | -0.000 |
| ff 125 C | 0 | 0 | 1.269 | 2.24 | 0.000 |

The five modes read: 24 -> (1, 0); 96 -> (1, 1); 168 -> (0, 1); -120 -> (0, 0); -48 -> (0, 0)
at every corner and temperature run, as before the change.

### Open
- Power: 0.78 to 1.32 mW (was 0.66 to 1.0): the three converters now carry phbuf's front end.
  The architecture lumps the sampler with the pump, filter, comparators and shifters at 2 mW. A
  sampler enable from the logic (a port) would stop it outside the mode check.
- The bench's sources have exact offsets; the array's own offsets (mismatch, the preset's
  transients) are the preset bench's (row mode). The converters' own mismatch breaks the check:
  mode -2 is read right in two runs of nine, and 1 to 16 of 21 converters do not switch
  (Mismatch samples, below).
- Sampler runs at 0.25 and 0.36 V pp: not run (the bench's sampler deck takes the least swing).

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
