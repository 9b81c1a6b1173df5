# Outputs group: phase buffers (phbuf) and mode sampler (sampler)

## For the other groups (read first)

- **Bias: phbuf needs none.** phbuf is AC-coupled and self-biased (below): it has no tail and
  no use for vbn_ph. The bias block's ninth output (xo9) and its diode (xdph) can go, and with
  them vbn_ph from the bias block's ports and from phbuf's (20 uA and 50 uW saved). Until
  doc/interfaces.md and the top netlist drop it, phbuf keeps its vbn port and leaves it
  unconnected inside (no load, no current): a bias block that still drives vbn_ph into its own
  diode does no harm.
- **Bias: the sampler needs none either.** Its ib port only terminates the bias block's 20 uA
  in an hv NMOS diode at ~1.25 V (as doc/interfaces.md, Bias, says a consumer does), so the
  bias block's output device stays in its range; ib_smp can go with vbn_ph.
- **Input load of one phbuf: 2.6 to 3.7 fF** (input capacitance at 2.5 GHz, Im(I1/V1)/omega of
  the pin's current and voltage; see the table below for each corner; bench outputs,
  2026-12-20). Only inn is loaded; inp is not connected inside (0 fF). In the top netlist every
  array output is the inn of exactly one phase buffer, so each array output carries one such
  load. Beside the capacitance the input has 34 to 77 uS at 2.5 GHz (the DC restore's phase lag),
  negligible against a follower's ~65 Ohm.
- **Divider input stage (divin copies the input stage).** phbuf's input stage is: a cap_cmim
  3.5 x 3.5 um (bottom plate on the array net) onto node b; an inverter sg13_lv_nmos 0.7/0.13 +
  sg13_lv_pmos 1.4/0.13 on b; an rhigh 0.5 x 12 um from that inverter's output back to b. A
  divin that is not this stage should still put the same load on its array output.
- **Sampler loads.** The sampler's three converters are phbuf's input stage on an, bn and ben:
  each of these three nets carries one more phbuf input load (the bench prints the difference,
  sampler_cin_diff_ff: 0.02 to 0.13 fF below phbuf's); ap, bp and bep carry none. Dummies that
  copy it on the other outputs are phbuf input stages.
- **Sampler wiring (top netlist).** ap/an = ring A's output; bp/bn = the output of the adjacent
  ring B that rises 24 degrees after ap in mode -2; bep/ben = ring B's output one position
  (60 degrees) earlier. With ph0 as A: **bp = ph2, bn = ph17, bep = ph27, ben = ph12**. The
  first top netlist takes ph6/ph21 and ph1/ph16, which are ring 3's outputs (72 and 12 degrees
  after ph0 in mode -2): that reads (1, 1) in mode -2 and also in the 168 degree mode.
- **When to read the sampler.** Its inputs' DC restore settles in ~4 ns after the array starts
  oscillating; the bench reads right verdicts from 4 ns on. The logic should read mode[1:0] one
  logic clock (12.8 ns) or more after releasing the last ring.
- **Standard cells.** The sampler uses sg13g2_nand2_1, sg13g2_inv_1 and sg13g2_dlygate4sd1_1
  (a bench that includes the sampler must list them, as signoff/outputs.toml does).
- **With the array stopped** (tails off, outputs static) each phase buffer's first inverter
  sits at its switching point: ~70 uA at tt, ~150 uA at ff -40 C from vddd a buffer (scratch
  .op), ~2 to 4.5 mA for the thirty. Only during the mode preset.

## phbuf

### Why AC coupling
The array's outputs swing 0.9 to 1.1 V a side around vdd - V_BE - swing/2: V_BE at 0.4 mA is
0.735 V (ff 125 C) to 0.90 V (ss -40 C) (npn_ff_125.csv, npn_ss_-40.csv), so the input's high
level runs from 1.47 V (ss -40 C) to 1.89 V (ff 125 C) and its low level from 0.38 to 0.99 V.
The first cut was the planned one: an lv NMOS pair on a vbn tail, PMOS diode loads, PMOS and
NMOS mirrors into a push-pull node and inverters. Its tail node rides at the input's high level
less V_GS, so the pair's drains must sit above ~0.65 V at ff 125 C, while the 1.2 V PMOS loads
drop up to 0.9 V at ss: no headroom at ss, and three mirror nodes each slewing at tail current
over ~5 fF. It took 190 to 240 ps at tt and never swung at ss (doc/failures.md). A DC-free input
removes the common mode altogether, and an inverter gives the gain that a 6 V/ns edge needs.

### Circuit (cells/phbuf.spice)
inn -> 18 fF MIM -> node b -> I1 (0.7/1.4) -> I2 (1.2/2.64) -> I3 (2.5/5.5) -> out (30 fF).
An rhigh of ~39 kOhm from I1's output back to b holds b at I1's switching point: a high-pass
at ~180 MHz (tau ~0.9 ns). Three inversions: out = NOT inn, in phase with inp. inp, vbn and vdda
are not connected. Sizes and the table lines behind them are beside each device; in short:
- I1: 27.3 A/m (NMOS) and 11.5 A/m (PMOS) at 0.6 V (mos_sg13_lv_*_L0.13_tt_27.csv) put the trip
  just under mid-rail at Wp/Wn 2.0. Its size is set by ss -40 C, where vdd_logic (1.14 V) is
  barely the sum of the two thresholds (0.49 + 0.52 V): at 0.5/1.1 um the duty cycle was 60 %
  and a 25 % weaker PMOS collapsed the output; at 0.7/1.4 um +-20 % of Wp/Wn moves it -5 to +4 %.
- I2, I3: fan-out ~2 a stage, because the FO4 delay at ss is 81 to 94 ps (inv_ss_*.csv) and a
  full swing must fit in the 200 ps half period. I3 gives ~0.95 mA at full drive (381 A/m at
  1.2 V) into 30 fF and its own ~5 fF.
- MIM: 18 fF against ~4 fF at b passes ~0.8 of the input swing to b.
- rhigh at its narrowest and only 12 um long: a 60 um one (~195 kOhm) put ~3 fF on each end and
  slowed I1 by ~25 ps.
Single-ended on purpose: each buffer uses one side and its partner buffer the other side of the
same pair, so the thirty rising edges come from the thirty nets alike. A cross-coupled keeper
between two halves was tried: it slowed both (latch fight) and oscillated at idle.

### Measured (bench outputs, signoff sim, 2026-12-20; schematic; 30 fF; 6 V/ns edges)
Each row: worst over input swings 0.9, 1.0 and 1.1 V, except the delay (1.0 V).

| corner | delay ps | spread in run ps | duty err % | swing % | 20-80 % edge ps | power mW | Cin fF |
|---|---|---|---|---|---|---|---|
| tt 27 C | 153.8 | 2.2 | 0.23 | 99.9 | 39.0 | 0.255 | 2.83 |
| tt -40 C | 156.5 | 2.8 | 0.47 | 99.8 | 36.6 | 0.254 | 2.82 |
| tt 125 C | 149.3 | 1.6 | 0.47 | 100.1 | 42.3 | 0.260 | 2.89 |
| ss -40 C | 206.8 | 6.5 | 0.43 | 101.4 | 53.2 | 0.213 | 2.64 |
| ss 125 C | 198.6 | 3.2 | 0.14 | 101.2 | 57.1 | 0.215 | 2.56 |
| ff -40 C | 113.8 | 1.0 | 0.65 | 99.9 | 27.9 | 0.291 | 3.35 |
| ff 125 C | 106.6 | 1.2 | 0.89 | 99.9 | 33.5 | 0.308 | 3.66 |

Delay spread over the corners: 106.6 ps (ff 125 C) to 206.8 ps (ss -40 C), 100 ps. The delay is not bound (the phase spacing is
specified at the array outputs); the thirty buffers are alike, so it moves all phases together.

### Open
- Jitter: not yet estimated (.noise of I1 at its switching point and the edge rates give it; the
  budget for dividers and phase buffers is 0.5 ps).
- Mismatch of the thirty delays (the pickers see it, the dnl row does not): not yet run.
- Layout: the MIM's bottom plate faces inn; its substrate capacitance (~0.2 fF) and the wire
  add to the load once drawn.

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
Three converters (phbuf's input stage and I2, a small I3) on an, bn, ben make CMOS clocks with
equal delays. For each bit a NAND latch (mutual-exclusion element) takes the two clocks: the one
that rises first holds its grant until it falls. The race is symmetric, so the decision point
is the equal-time point at every corner (no set-up offset in it). A flip-flop reads the A grant
~145 ps (tt) after B's edge, through two inv_1 and a dlygate4sd1: after a 24 degree race's grant
has settled (~55 ps at tt, ~100 ps at ss 125 C) and before A's fall takes it away.
The flip-flop is a TSPC (true single-phase clock) of nine lv devices and an output inverter.
The kit's sg13g2_dfrbp_1 decides ~95 ps (tt) to ~170 ps (ss 125 C) before its clock edge
(scratch set-up sweep), as long as the grant stays valid at ss, and missed the race
(doc/failures.md).

### Measured (bench outputs, same runs)

| corner | errors (5 modes) | margin errors (+-8 deg) | power mW | Cin fF | Cin less phbuf's fF |
|---|---|---|---|---|---|
| tt 27 C | 0 | 0 | 0.803 | 2.71 | -0.11 |
| tt -40 C | 0 | 0 | 0.799 | 2.71 | -0.10 |
| tt 125 C | 0 | 0 | 0.822 | 2.76 | -0.12 |
| ss -40 C | 0 | 0 | 0.662 | 2.61 | -0.02 |
| ss 125 C | 0 | 0 | 0.675 | 2.50 | -0.06 |
| ff -40 C | 0 | 0 | 0.943 | 3.28 | -0.06 |
| ff 125 C | 0 | 0 | 1.002 | 3.55 | -0.10 |

The five modes read: 24 -> (1, 0); 96 -> (1, 1); 168 -> (0, 1); -120 -> (0, 0); -48 -> (0, 0)
at every corner and temperature run.

### Open
- Power: 0.66 to 1.0 mW, of which ~0.25 mW the three converters and ~0.45 mW the latches,
  delay and flip-flops clocked at 2.5 GHz (scratch split at tt). The architecture lumps the
  sampler with the pump, filter, comparators and shifters at 2 mW. A sampler enable from the
  logic (a port) would stop it outside the mode check.
- The bench's sources have exact offsets; the array's own offsets (mismatch, the preset's
  transients) are the preset bench's (row mode).

## Bench (benches/outputs.py, bench outputs in signoff/outputs.toml)
CML sources like the array's: ideal base drive from vdd down by the swing with 6 V/ns edges,
an npn13G2 follower with a 0.4 mA sink and 40 fF on its node, so the common mode and source
impedance are the kit's at each corner. phbuf: two buffers wired as in the top netlist, three
swings, 8 ns a run. sampler: seven instances in one deck (five modes, two decision tests 8 deg
either side), 6 ns. No bias line is used; the sampler's ib gets an ideal 20 uA. Cost: ~18000
points at ~6 ms a point, ~2 minutes a corner and temperature (design review R10).
Rows (signoff/outputs.toml, all at both temperature ends): phbuf_power <= 0.4 mW, phbuf_swing
>= 90 %, phbuf_edge <= 100 ps, phbuf_cin <= 5 fF, sampler_verdicts = 0, sampler_margin = 0,
sampler_cin <= 5 fF.
