# fbpath group: divin, div2, cml2cmos, div4, pfd

First cut, sized from the sizing tables (build/tables/, `make tables`). Every device line in
cells/ carries its reason and the table line it came from. Figures below name the run that made
them: bench `fbpath`, corner and temperature, run on 2026-12-20 with `signoff sim
signoff/tamsel.toml fbpath --corner C [--at temp=27]`, schematic netlists, the source at the
array's real output swing (Bench `fbpath`).

## For the other groups (read first)

- **divin works on the array's real swing (vco group).** The bench now drives it like the
  array as built: 0.14 V pp a side (and, until 2026-12-20, 0.36 V at three frequencies) around vdda - 0.2 V - V_BE,
  through the array's own follower. Every row is met at tt, ss and ff, -40 and 125 degC, and tt
  27 degC (Measured, below); no cell changed. The chain needs no more swing than the array's
  smallest.
- **Bias: three 20 uA references for the dividers, from the bandgap core.** divin and each of the
  two div2 instances sink their own ~20 uA on `ib`; the bias block gives ib_div0, ib_div1 and
  ib_div2 as copies of its bandgap core's current (vref / R3), not of the beta-multiplier, so the
  current holds over temperature (19.9 to 20.0 uA at tt, -40 and 125 degC; 18.0 uA at ss, 22.4 uA
  at ff, with the rppd sheet). The bench takes them from the bias cell (design review R15).
  cml2cmos takes none.
- **Array load of divin (vco group).** divin loads ph0 and ph15 by 2.3 to 2.9 fF each
  (divin_cin_ff, all runs below, at the array's output common mode), about one phase buffer's 2.6 to
  3.7 fF (outputs group's design notes). The dummies that keep the 30 outputs alike (Tamsel
  architecture, The array: Symmetry) copy divin's input stage (two 30 fF MIM caps, two rhigh bias
  resistors, two npn13G2 followers with their 40 uA sinks), or a cap of divin_cin_ff until drawn.
- **divin does not use phbuf's input devices.** phbuf's input stage makes 1.2 V CMOS (a MIM cap
  into a self-biased inverter); divin must drive HBT CML at vdda levels. It keeps an HBT input
  with the same size of load. If the very same devices were wanted, divin would become
  phbuf's stage, a 2.5 GHz CMOS signal, and a CMOS-to-CML stage on vddd: a port (vddd) and
  power for nothing the array would notice.
- **The logic's fbclk (SDC): constrain fbclk at 281.25 MHz, period 3.556 ns.**
  That is the divider's bound, 4.5 GHz / 16 (row fbpath_fmax): 3.75 GHz, the highest frequency
  the band search applies (the top band at V_MID, 1.5 x 2.5 GHz until the vco group measures
  it), plus 20 % for the drawn divider; it also covers the top band at V_HI (~3.75 x 1.11 =
  4.2 GHz, 260 MHz). Once the array bench prints the top band's frequency at V_MID and V_HI at
  every corner, the constraint is 1.2 x (the larger) / 16.
- **PFD reset pulse for the pump.** up and dn both rise for 0.30 ns (ff -40 degC) to 0.57 ns
  (ss 125 degC) with aligned edges (pfd_reset_ps, run of 2026-12-23 below). The reset delay is
  one sg13g2_buf_1 since 2026-12-23 (one dlygate4sd1 from 2026-12-21, 0.36 to 0.67 ns): the
  pump's shifters now pass a pulse with a constant widening whatever its width, and what the
  reset must cover is the pump's switch drive, whose edges must finish inside the pulse (pump
  group's design notes, up and dn shifting, Overlap). Shorter resets were tried there and
  missed the pump's gain row.
- **perr, the phase-error flag (logic group).** A fifth port of pfd and a port of tamsel_pll
  (after vc_hi). 1.2 V, registered on each rising edge of ref, high for the following reference
  period when up xor dn stayed high for longer than a delay line of seven dlygate4sd1 (~0.85 ns
  at tt, ~0.6 ns at ff -40 degC, ~1.2 ns at ss 125 degC, scratch runs of the cell) in the cycle
  just ended. The xor leaves
  the reset pulse out, so the threshold is on the phase error itself: 0.5 ns never flags, 1.5 ns
  always does, at every corner and end (row fbpath_perr). An error with fb early ends at the
  reference edge that samples it, so its flag can come in the following cycle instead (one
  cycle late); an error still open at an edge counts again.
- Kit standard cells are declared once, in signoff/fbpath.toml, for every group: sg13g2_inv_1,
  sg13g2_dfrbp_1, sg13g2_xor2_1, sg13g2_buf_1, sg13g2_buf_2, sg13g2_tiehi, sg13g2_nand2_1,
  sg13g2_dlygate4sd1_1. A bench that instantiates pfd lists sg13g2_xor2_1, sg13g2_dlygate4sd1_1,
  sg13g2_nand2_1 and sg13g2_inv_1 besides the flip-flop, tie and buffer cells.

## Levels

All CML nets of the chain are emitter-follower outputs, like the array's: high vdda - V_BE,
low 0.3 V below, common mode vdda - V_BE - 0.15 V (1.56 V at tt). A div2 takes its clock at that
level and gives its outputs at it, so the two div2 are one cell.

| node | tt 27 degC, 2.5 V | ss -40 degC, 2.375 V | from |
|---|---|---|---|
| array output (divin in), 0.14 V pp | 1.42 to 1.56 V | 1.23 to 1.37 V | vdda - 0.2 V - V_BE(0.19 mA) +- 0.07 V; ss: in_cm_v |
| array output (divin in), 0.36 V pp | 1.31 to 1.67 V | 1.12 to 1.48 V | same, +- 0.18 V |
| divin follower bases | vdda - 0.25 V +- 0.06 to 0.16 V | same | 12.5 kOhm x 20 uA; ~90 % of the swing |
| divin pair tail | ~0.7 V | ~0.43 V | two V_BE below vbb (npn_ss_-40.csv) |
| div2 latch emitters | 1.68 V | 1.45 V | vdda - V_BE(0.24 mA) |
| div2 clock pair tail | ~0.88 V | ~0.55 V | clock high - V_BE |

## Blocks

**divin.** The plan's array output (0.9 to 1.1 V a side) had its common mode at vdda - V_BE -
swing/2, ~0.83 V at ss, -40 degC, less than one V_BE: a DC-coupled npn13G2 pair has no tail there
(doc/failures.md, fbpath). The array as built swings far less (0.14 to 0.36 V pp a side) around
vdda - 0.2 V - V_BE, 1.30 V at ss -40 degC in the bench (in_cm_v); the AC coupling stays: it keeps
divin's levels independent of the array's common mode, which moves ~0.4 V over the corners and
temperature, and its load on the array is that of a phase buffer. With 0.14 V pp a side (0.28 V pp
differential, ~0.25 V at the pair's bases after the cap divider) the pair still switches fully
(Measured: margin on the swing). 30 fF MIM caps carry the swing onto npn13G2 followers (40 uA) whose
bases sit at vbb = vdda - 0.25 V through 50 kOhm rhigh resistors (high-pass at 96 MHz); the
followers drive a pair (0.2 mA, 1.5 kOhm rppd loads, 0.3 V swing) and output followers (0.1 mA) at
the chain's level. The followers keep the array's load at ~2.6 fF; the first cut, 150 fF onto the
pair's bases, loaded it with 13.3 fF. At the array's largest swing a follower's base peaks at vbb +
0.16 V = vdda - 0.09 V, below its collector (the plan's 0.9 V would have put it 0.17 V above,
harmless for an HBT).

**div2.** Master-slave HBT CML: each latch a clock pair under a track pair and a cross-coupled
hold pair, 0.24 mA tails (12 x the 20 uA unit), 1.25 kOhm rppd loads (0.3 V swing, hold loop
gain 5.8), 80 uA output followers. The slave's outputs drive the master's track pair crossed.
fT at 0.24 mA is ~190 GHz (npn_tt_27.csv), so the chain's CML part divides far above the band
search's top: at ss -40 degC, 6 GHz in, the second div2 still gives 1.5 GHz correctly (the
saved c3p/c3n of the ss -40 degC run's 6 GHz point); it is the 1.2 V side that stops there:
cml2cmos gives extra edges at 1.5 GHz and div4's first bit stalls (a rerun of that deck with
c4 saved). The CMOS side sets fmax at ss -40 degC (5 GHz listed, 6 GHz not).

**cml2cmos.** AC-coupled (200 fF MIM) self-biased lv inverters, one a side (Wn 0.5u, Wp 1u, 100
kOhm rhigh feedback: Rf Cc = 20 ns, five times the longest half period it meets), second-stage
inverters tied by a weak cross-coupled pair (1/8 strength) so that the output switches at the
differential crossing, and an output inverter (dummy on the other side). The CML common mode
moves from ~1.3 to ~1.8 V over the corners, above the 1.2 V domain; the caps take it out.

**div4.** Synchronous two-bit counter of two sg13g2_dfrbp_1 and an sg13g2_xor2_1, both flip-flops
on the same clock, so fb is one clock-to-Q after the 625 MHz edge (a ripple counter would add the
first stage's delay and its supply sensitivity). rst (active high) clears both bits through an
sg13g2_inv_1; out is buffered by an sg13g2_buf_2 for the pfd and the fbclk wire (20 fF).

**pfd.** Two sg13g2_dfrbp_1 with D tied high (sg13g2_tiehi), an sg13g2_nand2_1 and one
sg13g2_buf_1 as the reset delay, sg13g2_buf_2 on up and dn. The flip-flop's own reset-to-Q
is most of the reset pulse; a dlygate4sd3 first gave 0.81 ns at tt, a buf_1 0.39 ns, then too
short for the pump's cross-coupled shifters, so a dlygate4sd1 served from 2026-12-21 to
2026-12-23 (0.36 to 0.67 ns). With the pump's NMOS-driven shifters the buf_1 is back: 0.30 to
0.57 ns. No delay at all (0.27 to 0.52 ns, scratch runs) left the pump's gain at 126 % of Icp at
ff 125 degC, and up and dn cut at the reset request (0.19 to 0.35 ns) left it far outside
(Design failures, pump, attempts 2 and 3).

**perr.** up xor dn (an sg13g2_xor2_1, with a second one, pins swapped, as a dummy so that up and
dn carry equal loads) runs through seven dlygate4sd1_1; a nand2 of the xor and the line's end is
low once the error has lasted the line's delay. The xor takes up and dn through its own two
buf_1, so that its input load, which depends on its state, stays off the pump's up and dn. The
nand2's level sets an SR latch of two nand2 (the catch), which a pulse of ~0.12 ns clears
~0.12 ns after a sampling edge (two dlygate4sd1_1, inverters and nand2 on ref) once the register
holds a one; a catch set just after the edge is sampled at the next. The set wins while the
error is still open. An sg13g2_dfrbp_1
on ref (through its own sg13g2_buf_1, with a dummy buf_1 on fb) registers the catch, and an
sg13g2_buf_2 drives the wire to the logic. A latch rather than an edge-triggered catch: during
frequency acquisition up can stay high over several reference cycles, and each must count.

## Bench `fbpath` (benches/fbpath.py)

- Source: the array's output stage as built (cells/abuf.spice; vco group's design notes, For the
  other groups). The array's outputs swing only 0.14 to 0.36 V peak to peak a side (0.28 to
  0.72 V differential), nearly sinusoidal at 2.5 GHz, around vdda - 0.2 V - V_BE, not the plan's
  0.9 to 1.1 V; a larger drive would hide a divider that fails on the real one. Each side is a
  sine on a load node centred 0.2 V below vdda into an npn13G2 follower with the array's 0.19 mA
  sink (0.6 of its 0.3 mA tail) and 10 fF of output wire, so the common mode at divin is the
  run's own vdda - 0.2 V - V_BE: 1.30 V (ss -40 degC) to 1.72 V (ff 125 degC) (in_cm_v). The rows
  are measured at the smallest swing, 0.14 V pp a side (band 0, ss -40 degC, in the array
  bench); the bench checks that divin's input really swings that (in_swing_pp_v, within 15 %, or
  it fails).
  (Until 2026-12-20 the source swung 0.9 V a side at vdda - V_BE - 0.45 V, the plan's level.)
  The array's own ss runs (build/signoff/tamsel.sim.array, bands 0 and 15 at V_CTRL 1.187 V,
  read 2026-12-20) put ph0 at 1.39 to 1.54 V common mode, 0.01 to 0.15 V above this source,
  with 0.16 to 0.33 V pp: divin is AC-coupled, so the common mode does not reach its pair.
- The whole chain, divin -> div2 -> div2 -> cml2cmos -> div4 (5 fF wire on each CML net, 20 fF on
  fb), biased by the bias cell, one short transistor run a frequency: a frequency divides when
  two whole output periods are each 16 input periods (+-0.25), judged from input cycle 20 in the
  2.5 GHz run (ratio, power, swing) and from cycle 12 in the others, which ask only whether the
  chain divides (from cycle 14 the ratio still read 16.007 at ss -40 degC). Runs: 2.5 GHz,
  1.5 GHz (fmin_ghz), then a search for fmax_ghz: 4.8 GHz, the row's 4.5 GHz plus ~7 %, and
  only if it fails 4.5 GHz and one bisection step. The search assumes what the stepped sweeps of
  2026-12-20 showed at every corner: the chain divides at every frequency below one that
  divides (from 2.5 GHz up). fmax_ghz is thus a lower bound: the runs of 2026-12-21 with a 6 GHz
  first step divided at 6 GHz everywhere but ss -40 degC (4.875 GHz). Until 2026-12-20 the
  bench stepped through eight frequencies, and ran three again at 0.36 V pp (all divided);
  those 0.36 V runs are no longer repeated.
- Power at 2.5 GHz over the checked window, the three bias outputs into the dividers included;
  divin's input capacitance by .ac at 2.5 GHz.
- One PFD, ref and fb through sg13g2_buf_2 drivers, 8 fF on up and dn (the pump's shifter
  input), 20 fF on perr, 18 reference cycles whose error changes from cycle to cycle (a tri-state
  PFD keeps no state from one cycle to the next): aligned cycles give the reset pulse, +-200 ps
  the gain, +-0.5 and +-1.5 ns the flag, with clean cycles between.
- 100 steps a cycle, and each chain run halted on a ramp node short of its tstop: the kit's
  npn13G2 stops some ngspice runs otherwise (doc/failures.md, fbpath). The PFD's deck needs
  rshunt=1e12 at ss -40 degC (its operating point failed without it). The chain and PFD decks
  use KLU: at ss -40 degC the 2.5 GHz chain took 49 s against 70 s and the PFD deck 23 s
  against 39 s, with the same figures to six digits (scratch reruns of the run's decks,
  2026-12-21). Cost: see Measured.

## Measured (bench fbpath, schematic, 2026-12-21)

Run: `signoff sim signoff/tamsel.toml pump pump_pulse pump_offset fbpath --corner tt,ss,ff
--out build/work/pump3/final -j 2`, 2026-12-21, 11:13 UTC (fbpath's runs from ~11:45), each
corner at -40 and 125 degC, the dividers on the bias cell, the source at 0.14 V pp a side, the
pfd as frozen at 10:55 UTC. Every row of signoff/fbpath.toml is met in every run but
fbpath_div_power at ff 125 degC (6.07 mW), which `signoff sim` prints as missed although the
row binds at tt only (corners = ["tt"]), where it reads 4.86 and 5.01 mW.

| figure | tt -40 | tt 125 | ss -40 | ss 125 | ff -40 | ff 125 | row |
|---|---|---|---|---|---|---|---|
| in_swing_pp_v | 0.140 | 0.139 | 0.140 | 0.140 | 0.140 | 0.139 |  |
| in_cm_v | 1.43 | 1.59 | 1.30 | 1.45 | 1.56 | 1.72 |  |
| ratio_2g5 | 15.999 | 15.998 | 16.001 | 15.997 | 15.998 | 15.999 | 15.99 to 16.01 |
| fmax_ghz (search) | 4.8 | 4.8 | 4.8 | 4.8 | 4.8 | 4.8 | >= 4.5 |
| fmin_ghz | 1.5 | 1.5 | 1.5 | 1.5 | 1.5 | 1.5 | <= 1.5 |
| div_power_mw | 4.86 | 5.01 | 3.96 | 4.15 | 6.00 | 6.07 | <= 6 at tt |
| div_ib_ua | 20.0 | 19.9 | 18.1 | 18.0 | 22.4 | 22.2 |  |
| c2c_power_mw | 0.056 | 0.070 | 0.045 | 0.050 | 0.077 | 0.104 | <= 0.5 at tt |
| div4_power_mw | 0.067 | 0.068 | 0.059 | 0.059 | 0.076 | 0.080 |  |
| divin_cin_ff | 2.47 | 2.65 | 2.69 | 2.92 | 2.30 | 2.46 |  |
| pfd_reset_ps | 493 | 508 | 648 | 671 | 365 | 383 | 150 to 700 |
| pfd_lead_ps | 212.5 | 207.2 | 213.6 | 205.8 | 214.3 | 218.5 |  |
| pfd_lag_ps | 197.8 | 197.9 | 207.4 | 202.2 | 208.0 | 208.9 |  |
| pfd_gain_err_pct | 6.2 | 3.6 | 6.8 | 2.9 | 7.1 | 9.2 | <= 10 |
| perr_errors | 0 | 0 | 0 | 0 | 0 | 0 | <= 0 |
| runs, points, ms a point | 5, 22 830, 11.4 | 5, 22 800, 9.6 | 5, 22 790, 10.0 | 5, 22 770, 9.4 | 5, 22 870, 11.6 | 5, 22 840, 10.2 |  |
| wall, minutes | 4.4 | 3.6 | 3.8 | 3.6 | 4.4 | 3.9 |  |

The chain divided at 4.8 GHz at every corner and end, so each run made three chain runs (the
earlier runs' fmax of 4.875 GHz at ss -40 degC is from a stepped search). The PFD's gain error
grew from 2.5 to 4.4 % (runs of 2026-12-20) to 2.9 to 9.2 %: up and dn now also drive the
flag's buffers and the reset delay is longer, and the lead and lag differ by up to 14 ps; where
this comes from is not traced further. In the pump_pulse runs, where the pump's own shifters load
up and dn, the PFD-pump gain stays within 91 to 114 % (pump group's design notes). The six runs
took 23.7 minutes, two side by side on a loaded machine (the stepped sweep of 2026-12-20: ~9
minutes a run).

### pfd with the one-buffer reset (bench fbpath, 2026-12-23)

Run: `signoff sim signoff/tamsel.toml pump pump_pulse pump_offset fbpath --corner tt,ss,ff
--out build/pump/final -j 2`, 2026-12-23, 00:29 to 00:46 UTC (fbpath's six runs among
them), schematic, each corner at -40 and 125 degC, cells as in the pump group's run of that
date; the table above is of the dlygate4sd1 reset. The pfd's rows are met in every run; the
chain's figures read as in the table above to three or four digits (fbpath_div_power again
6.07 mW at ff 125 degC, a row that binds at tt only), at 1.2 to 1.6 core-minutes a run.

| figure | tt -40 | tt 125 | ss -40 | ss 125 | ff -40 | ff 125 | row |
|---|---|---|---|---|---|---|---|
| pfd_reset_ps | 410 | 429 | 556 | 570 | 304 | 327 | 150 to 700 |
| pfd_lead_ps | 216.5 | 206.2 | 213.4 | 205.8 | 214.7 | 217.4 |  |
| pfd_lag_ps | 200.9 | 198.8 | 207.2 | 202.8 | 209.0 | 209.9 |  |
| pfd_gain_err_pct | 8.3 | 3.1 | 6.7 | 2.9 | 7.4 | 8.7 | <= 10 |
| perr_errors | 0 | 0 | 0 | 0 | 0 | 0 | <= 0 |

Against the dlygate4sd1 reset: the reset is 56 to 101 ps shorter (365 to 671 ps before), the
gain error reads 2.9 to 8.7 % (2.9 to 9.2 %), and perr is unchanged. In lock the pump sees
pulses of the reset's width, 0.30 to 0.57 ns, against perr's line of seven delay gates (~0.6 ns
at ff -40 degC, ~1.2 ns at ss 125 degC); the line acts on up xor dn, so the reset itself never
counts, and an in-lock phase error of a few ps stays far below it.

## Earlier runs (bench fbpath, schematic, 2026-12-20, ideal 20 uA references)

Runs: `signoff sim signoff/tamsel.toml fbpath --corner C`, 2026-12-20, for C = tt, ss and ff
(each at -40 and 125 degC; build/signoff/fbpath_rs_tt, fbpath_rs_ss, fbpath_rs_ff), and
`--corner tt --at temp=27` (build/signoff/fbpath_rs_tt27), all with the source at 0.14 V pp a
side. All rows of signoff/fbpath.toml are met on the schematic in every one of them; no cell
was changed for the smaller swing.

| figure | tt -40 | tt 27 | tt 125 | ss -40 | ss 125 | ff -40 | ff 125 | row |
|---|---|---|---|---|---|---|---|---|
| in_swing_pp_v | 0.140 | 0.140 | 0.139 | 0.140 | 0.140 | 0.140 | 0.139 |  |
| in_cm_v | 1.43 | 1.49 | 1.59 | 1.30 | 1.45 | 1.56 | 1.72 |  |
| ratio_2g5 | 15.999 | 15.998 | 15.999 | 16.001 | 15.998 | 15.999 | 16.000 | 15.99 to 16.01 |
| fmax_ghz (listed) | 6 | 6 | 6 | 5 | 6 | 6 | 6 | >= 4.5 |
| fmin_ghz (listed) | 1.5 | 1.5 | 1.5 | 1.5 | 1.5 | 1.5 | 1.5 | <= 1.5 |
| fail_count (of 8) | 0 | 0 | 0 | 1 (6 GHz) | 0 | 0 | 0 |  |
| hi_fail_count (of 3, 0.36 V) | 0 | 0 | 0 | 0 | 0 | 0 | 0 |  |
| div_power_mw | 4.86 | 4.94 | 5.04 | 4.35 | 4.59 | 5.41 | 5.51 | <= 6 at tt |
| c2c_power_mw | 0.056 | 0.060 | 0.070 | 0.045 | 0.050 | 0.080 | 0.107 | <= 0.5 at tt |
| div4_power_mw | 0.067 | 0.067 | 0.068 | 0.059 | 0.059 | 0.076 | 0.080 |  |
| divin_cin_ff | 2.47 | 2.54 | 2.65 | 2.67 | 2.90 | 2.31 | 2.46 |  |
| pfd_reset_ps | 381 | 386 | 399 | 529 | 544 | 280 | 302 | 150 to 700 |
| pfd_lead_ps | 206.7 | 206.8 | 207.0 | 208.9 | 208.8 | 205.0 | 205.6 |  |
| pfd_lag_ps | 201.5 | 201.5 | 201.2 | 202.5 | 201.8 | 200.8 | 200.7 |  |
| pfd_gain_err_pct | 3.3 | 3.4 | 3.5 | 4.4 | 4.4 | 2.5 | 2.8 | <= 10 |

Against the earlier runs at the plan's 0.9 V swing (same divin, div2, div4 and pfd): every figure
within 1.2 %, fail_count the same (ss -40 degC: 6 GHz only), except c2c_power_mw, which lost
cml2cmos's 20 uA reference diode (50 uW) with its ib port in the interfaces change. divin's smaller
drive costs nothing in frequency: the CMOS side still sets fmax at ss -40 degC (5 GHz listed, 6 GHz
not; in that run's 6 GHz point c3p - c3n still crosses every 4 input periods, out gives no edge),
and the second div2's swing (c3p - c3n, 0.32 to 0.37 V peak at 2.5 and 4.5 GHz, tt and ss) is within
0.01 V of the one it gave on the 0.9 V drive (build/signoff/fbpath_tt2 and fbpath_ssff, saved c3p
and c3n). At 0.36 V pp (1.5, 2.5, 4.5 GHz) every corner divides too (hi_fail_count 0).

Margin on the swing (plain ngspice, the ss run's 4.5 GHz chain deck with the source's amplitude
cut and divin's outputs saved; build/scratch/fbpath2/margin, 2026-12-20): divin's output,
c1p - c1n peak, and whether the chain divides by 16.

| input, V pp a side | ss -40 degC | ss 125 degC |
|---|---|---|
| 0.14 (the array's smallest) | 0.28 V, divides | 0.27 V, divides |
| 0.07 | 0.23 V, divides | 0.18 V, divides |
| 0.035 | 0.14 V, divides | 0.09 V, divides |

divin's pair is fully switched at the array's smallest swing (0.27 to 0.28 V of its 0.3 V), and the
chain still divides at a quarter of it: at least 12 dB of margin on the swing at 4.5 GHz (lower
swings not run).

The power rows bind at tt only (the architecture's budgets are at tt); at ff the dividers draw up
to 5.51 mW, still under 6. At tt -40 degC the PFD gives 206.7 ps for a 200 ps lead and 201.5 ps
for a 200 ps lag: a gain ~2 % high and a ~2.6 ps offset toward up. Where they come from (the
nand2's unequal inputs are a guess) is not traced yet.

## Case 5 of the second review (the divider at the band search's frequencies)

The chain is now benched on transistors at the frequencies the search applies and above, at
every corner and both temperature ends, and bound by row fbpath_fmax (fmax_ghz >= 4.5 GHz: the
top band at V_MID, taken as 1.5 x 2.5 GHz = 3.75 GHz until the vco group measures it, plus 20 %
for the drawn divider) and fbpath_fmin (<= 1.5 GHz, below the bottom band at V_MID, ~1.76 GHz).
Highest frequency the search can apply, by corner: 3.75 GHz at tt, ss and ff alike, an estimate;
the vco group's array bench replaces it with the top band's measured frequency at V_MID at each
corner and temperature, and this row's bound follows. Since 2026-12-20 the chain is driven at the
array's smallest real output swing (0.14 V pp a side), and meets fmax_ghz >= 4.5 GHz there at
every corner and both temperature ends (5 GHz at ss -40 degC, 6 GHz elsewhere).

## Open

- The bench drives divin from a copy of the array's output stage at the array's measured swing,
  not from cells/array.spice itself (a whole-array transient per listed frequency would cost
  far more); if the array's swing or common mode changes, SWING, SWING_HI and V_LOAD follow.
  The row bounds follow the measured top and bottom bands.
- Jitter of the dividers and the PFD (budget 0.5 ps with the phase buffers) is not measured yet
  (.noise at the cycle's bias points, for the model).
- Nothing is drawn; the 20 % margin of fbpath_fmax stands for the divider's own wiring.
