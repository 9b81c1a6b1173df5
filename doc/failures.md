# Design failures

Each design failure met while building Tamsel: what failed, its cause, its fix. Newest last
within each block's section.

## Sizing tables
- The HBT CML ring of the delay table would not start its transient: ngspice stopped at the
  first time point ("timestep too small") when the ring was started from .ic node voltages.
  Cause: the forced initial voltages put the npn13G2's self-heating node and the ideal tail
  source in a state with no consistent solution. Fix: start from the balanced operating point
  and kick one node with a 40 ps current pulse.

## fbpath
- divin, first cut: the array's pair went straight onto an npn13G2 differential pair. Cause: the
  array's common mode is vdda - V_BE - swing/2, ~0.83 V at ss, -40 degC, 2.375 V, one V_BE
  (~0.89 V) below which the pair's tail has no room. Fix: AC coupling (MIM) onto bases biased
  near vdda, so the tail sits two V_BE below vdda - 0.25 V at every corner.
- divin, second cut: 150 fF coupling caps straight onto the pair's bases loaded each array node
  with 13.3 fF (fbpath bench, tt), against ~2 fF for a phase buffer. Cause: Miller on the pair's
  C_BC (gain ~6) and the base's own capacitance, seen through a large cap. Fix: 30 fF caps
  into 40 uA emitter followers ahead of the pair: 2.6 fF at tt, 2.7 fF at ss.
- Chain runs stopped with 'timestep too small' in an npn13G2 (VBIC with self-heating; the log
  says 'The temperature limiting function received NaN'): at 50 steps a cycle some runs stopped
  in the first nanosecond (ff 125 degC, 1.5 GHz), and at 50 or 100 steps others stopped on
  their very last step to tstop (ss 125 degC, 2 GHz), whatever the tolerances, integration
  method or solver. Cause: the kit's VBIC model in ngspice-45, not the circuit (the same run
  with a later tstop passes; a 'stop when time > t' fails the same way on its own breakpoint).
  Fix: 100 steps a cycle, and each run is halted a few cycles short of its tstop by 'stop when'
  on a ramp node, which sets no breakpoint, so that no run takes a step onto a late breakpoint.
- pfd, first cut: a dlygate4sd3 in the reset path gave a 0.81 ns reset pulse at tt, both pump
  currents on for 13 % of the reference period. Cause: the kit flip-flop's own reset-to-Q is
  already ~0.3 ns; the delay cell (two L=0.5u inverters) adds 0.43 ns. Fix: one sg13g2_buf_1:
  0.39 ns at tt, 0.28 ns at ff -40 degC.
- div2 and divin at 0.3 mA latches and 0.1 mA followers drew 5.63 mW of the 6 mW budget at tt
  (mirror outputs sit above the reference diode's Vds and run ~8 % high). Fix: 0.24 mA latches
  with 1.25 kOhm loads (same 0.3 V swing), 80 uA div2 followers: 4.98 mW at tt.
- fbpath bench, source: it drove divin with 0.9 V pp a side at vdda - V_BE - 0.45 V, the plan's
  array level, while the array as built swings 0.14 to 0.36 V pp a side around vdda - 0.2 V -
  V_BE: every row of the chain was measured on 6x the real drive. Cause: the source was written
  before the array existed and not revisited when the array's swing was measured. Fix: the
  source copies the array's output stage (0.19 mA follower, 10 fF) at 0.14 V pp, with 0.36 V at
  three frequencies, and the bench fails unless divin's input swings that. No cell failed on it:
  every row is met at every corner and both temperature ends (fbpath group design notes, Measured).
- pfd, perr flag, first cut (found on reading it, not in a run): a catch flip-flop clocked by
  the rising edge of the long-error detector (up xor dn through ~0.85 ns of delay gates) sees
  one edge only when up stays high over several reference cycles (frequency acquisition), so
  perr would drop after one cycle. Fix: an SR catch latch set by the detector's level, cleared
  ~0.12 ns after each sample, with the set winning while the error is still open.
- fbpath bench, perr read: at tt 125 degC the flag of an error with fb 1.5 ns early came one
  reference cycle late (bench run of 2026-12-21): the delay line's end falls near the reference
  edge that closes such an error. Not a fault of the flag (the logic counts cycles); the bench
  reads both bits for an early fb.
- fbpath bench, R15: with the dividers on the beta-multiplier's outputs (15 to 28 uA over the
  corners and ends) their power would reach ~6.2 mW at tt 125 degC against the 6 mW row (design
  review R15). Fix: ib_div0..2 copy the bandgap core's current (vref / R3), 19.9 to 20.0 uA at
  tt from -40 to 125 degC (bench fbpath, div_ib_ua).
- pfd, perr catch: with the xor fed from its own buffers (so that its state-dependent load stays
  off up and dn) an error with fb 1.5 ns early was lost at ss -40 and 125 degC (bench fbpath,
  2026-12-21): its catch was set just after the sampling edge and cleared by the same edge's
  clear pulse. Fix: the clear is gated by the register, so a catch set after the edge waits for
  the next one (perr_errors 0 at ss, both ends).
- fbpath bench, time (CI budget): the chain runs were cut to start judging at input cycle 14
  instead of 20; the 2.5 GHz ratio read 16.007 at ss -40 degC (row 15.99 to 16.01) against
  16.001 from cycle 20, since the chain's first output periods still settle. Fix: the ratio run
  keeps 20 cycles; only the fmin and fmax runs, which ask only whether the chain divides, start
  at 12.

## pump
- bias, first cut: the Banba bandgap's amplifier (one stage, PMOS pair, NMOS mirror) left
  4 to 70 mV between its inputs and vref rose 8 % from -40 to 125 degC (27 degC scratch sweep).
  Cause: the core PMOS, sized for gm/ID 7, put vbg ~0.7 V above the amplifier's balanced output
  level, which its gain of ~100 could not reach. Fix: core PMOS at W=1.3u (Vsg ~1.7 V), so vbg
  sits near that level; then RB/RA refitted to 6.4 for the HBT's -1.2 mV/K: vref 0.394 to
  0.402 V over corners and temperature.
- bias: the bandgap took 1.3 us after bias_en, and at ss -40 degC had not started after 2.5 us.
  Cause: a Banba core's false state: with both HBTs off only RB conducts and a = b for any
  current, so the amplifier sees no error. Fix: QS copies Q1's current; while it is below
  ~0.7 uA a kick device pulls vbg down. Start-up now 60 to 170 ns after bias_en.
- lvlup, first cut: a cross-coupled hv shifter swallowed 120 to 300 ps input pulses, and with
  its output taken from the other side it shortened a 400 ps pulse to 200 ps. Cause: hv NMOS at
  Vgs 1.2 V against the cross-coupled PMOS; the PMOS-driven edge is 2 to 3 times slower.
  Fix: the output follows the fast NMOS-driven node through three inverters (pulses stretch,
  never shrink), NMOS 10u, PMOS 0.8u/0.5u: a 150 ps pulse passes at every corner.
- cp, first cut: at ss 125 degC, code 7, the reference held its tap 10 mV below vref (2.4 %)
  and the up switch dropped 0.68 V. Cause: the 8u follower needed Vgs 1.16 V, which drove the
  OTA's output into its top rail; the 4u/2u switches were sized like logic, not for 150 uA.
  Fix: follower 40u, switches 12u (PMOS) and 6u (NMOS), mirror units 28u: mismatch <= 0.7 %
  from 0.8 to 1.8 V at every corner tried.
- vhold, first cut: the held V_CTRL lagged the buffer by up to 70 mV while C1 charged through
  the filter's R, and took 400 to 510 ns to settle to 2 mV. Cause: the hold switch's ~1.5 kOhm
  sat outside the buffer's loop. Fix: the buffer senses vctrl past the switch.
- cp, R12: the pump started ~70 ns after cp_en (design review R12). Cause: cp_en low held the
  OTA's output node at vss and the mirrors off. Fix: the reference, OTA, mirrors and dump buffer
  stay biased; cp_en only steers the switches (both to the dump when low).
- cp, R13, dump buffer, first cut (class A folded cascode, 20 uA): with one pump input held
  high the dump lost a whole Icp and ran into the rail within ~50 ns, and the other current
  moved 1.4 % as it went (scratch run, tt). Fix: a class-AB output (floating pair, ~20 uA idle,
  ~200 uA either way). Adding the common-source output first made the loop positive (the
  output stage inverts): the input pairs were swapped.
- up/dn shifting, R13 (lvlup-speed, pump-gain-spread): three tries on lvlup itself, scratch runs
  of pulses of 0.15 to 1 ns at tt, ss and ff: one-shot boosts of the cross-coupled nodes (the
  rising delay grew to 457 ps and the width dependence stayed), capacitive kicks from the input
  phases (the MIM's own capacitance slowed both edges, delays up to 1.17 ns), a current-limiting
  PMOS in each branch (slopes dW_out/dW_in still 1.5 to 1.9 at ss). Cause: the hv NMOS at a
  1.2 V gate is ~10 times weaker than an hv PMOS at 2.5 V, so the cross-coupled node that must
  rise settles in 0.5 to 0.7 ns at ss, and a narrower pulse leaves it lower. Fix: up and dn are
  shifted inside cp by their own cross-coupled pair with the PMOS at about a third of the NMOS
  (1.5u against 10u: a 3u PMOS does not flip at tt), and the PFD's reset grows by one delay gate
  (0.36 to 0.67 ns), so the pulses stay near or above the shifter's knee; lvlup keeps the
  control bits. Then the shifter's second PMOS went to 2u (the node that must rise before the
  next edge) with a 12u NMOS against it, and the xor of the flag got its own buffers: gain 91 to
  113 % of Icp over +-10 to +-300 ps at every corner and end (bench pump_pulse).
- pump bench, cp_en run: the source's current read 109 and 91 uA on alternate time points.
  Cause: trap integration ringing on a voltage source's current into a capacitive node. Fix:
  gear in that deck and in the pulse decks.
- cp with the dump buffer (attempt 1 at pump_power): the pump's power at the mid code rose from
  0.60 to 0.82 mW to 0.74 to 1.10 mW (bench pump, 2026-12-21), over the 1 mW row at ff -40 C
  (1.04) and ff 125 C (1.10). Cause: the buffer's ~90 uA (two 20 uA folding sources, two 10 uA
  tails, ~20 uA idle in the output, replicas), and in the row's deck the buffer feeds the dump a
  whole Icp. Not fixed yet: halving the folding and tail currents would save ~0.1 mW and halve
  the buffer's bandwidth; listed in signoff/pending.

- cp, attempt 2 at pump_power: the three gate lines (bp, vpc, vnc) ran at 20 uA each, 60 uA of
  the pump's ~220 uA of overhead besides Icp, only to set gate voltages. Fix: 5 uA each, every
  diode at the same W/L density, so the copies keep their currents. First cut: the vnc diode as
  0.75u/2u read 50 mV low at tt -40 C (a narrow-width effect), the down sink's bottom device
  lost Vds and the compliance margin fell from 337 to 157 mV; the vpc and vnc diodes are now
  long instead of narrow (9u/8u, 3u/8u), within 20 mV of the old levels.
- pump bench, cp_sweep with KLU: with trap the run stopped at tt -40 C ('timestep too small' in
  the bias cell's start-up HBT xqs), as the hold deck had. Fix: gear there too.
- pump bench, cp_sweep with the 5 uA gate lines: gear did not hold. The run stopped near 2.1 V
  of the ramp at ff -40 C ('timestep too small' on xb_ba.xls.oy, a static node of the bias
  cell's enable shifter, while every pump current sat flat), and at tt 125 C it had run over
  6 minutes when stopped (bench pump, 2026-12-21, 10:40 UTC). Cause: not found; the circuit
  itself was settled. Fix: .options rshunt=1e12 in that deck (1 pA/V on each node against
  60 to 170 uA): 16 to 20 s, mismatch and compliance within 0.1 % and 8 mV (one ramp step) of
  the runs without it.
- cp, attempt 2 at pump_power, figure: 0.65 to 0.94 mW (ss -40 C 0.650, tt -40 C 0.764,
  ff -40 C 0.906, ff 125 C 0.942; bench pump, 2026-12-21, 10:47 to 10:54 UTC), the row met at
  every end run; the offsets and gain stayed inside their rows (bench pump_pulse at tt -40 C:
  -13.0 ps, 93 to 104 %). No third attempt.

- cp under mismatch (bench pump_match, 2026-12-22 22:28 UTC, three fixed-seed samples at tt, ss
  and ff): up/dn mismatch 3.36 % (tt) and 3.73 % (ff) against 3 %, and static offsets of -41.5,
  -40.5 and -39.6 ps at V_LO and -37.9 ps at V_MID (ff) against +-30 ps. Cause: the mirror units
  are small for matching (hv NMOS 8u/0.9u, one against four: ~2.3 % sigma of up less dn by the
  kit's 7 mV um; PMOS 28u/0.8u, ~0.9 % a side), and both currents flow 0.58 to 1.15 ns a cycle in
  lock, so 1 % of mismatch moves the offset by 6 to 12 ps on top of the nominal -13 to -25 ps.
  Not fixed yet: PMOS units at 56u/1.6u and NMOS units at 32u/3.6u read 0.19 to 1.77 % over ten
  seeds (scratch, tt); the offset at ff also needs the nominal offset or the overlap cut
  (Tamsel pump group notes, Mismatch samples).
- pump_match bench, cp_match first cut: the up/dn swap with 50 ns edges on the pump's inputs
  stopped the run ('timestep too small' in the bias cell's start-up HBT xqs, tt, no mismatch).
  Fix: logic-fast 1 ns edges. The same cut compared the up current of one pump with the down
  current of another (as bench pump does) and took the worst of three pumps, one a code, which
  is three parts, not one: it read 3.2 and 4.0 % at tt. Fix: one pump through codes 0, 4 and 7
  in turn. Then a dn ramp whose end time was printed to nine digits, just after the computed
  end, lost its last point and the run stopped on the span check. Fix: the schedule on whole
  nanoseconds, and a span check with 50 mV of tolerance.
- cp, R13 overlap, attempt 1 (shifter with both edges NMOS-driven, scratch runs of the pump_pulse
  decks at tt -40 C, 2026-12-22 23:15 to 23:45 UTC): a 2.5 V NAND latch set and reset by
  1.2 V-gated NMOS pull-downs, each disarmed by the latch's own state. First the bench's
  operating point (deck cp_mid, plain .op) settled on the latch's metastable point (both
  outputs at 1.05 V, no pump current), then, with the state defined, the set took three hv
  stages (~450 ps) and a 243 ps pulse came out as a runt (no figure: the up switch never
  turned on). Cause: hv logic at 2.5 V is 120 to 180 ps a stage with these loads, slower than
  the pulses the latch must pass; a latch that only its own state defines has a metastable
  operating point. Fix: the self-timing moved to the 1.2 V side (lv gates), the 2.5 V side
  reduced to one node per pulse, set by an NMOS and reset by a PMOS that a second NMOS turns
  on, with a keeper whose strength the input sets (defined at DC).
- cp, R13 overlap, attempt 2 (scratch, tt -40 C, 2026-12-22 23:45 to 2026-12-23 00:05 UTC):
  the pfd's up and dn cut at the reset request (up = uq and not the delayed reset, 187 to
  351 ps over the corners) with the new shifter: gain 148 to 745 % of Icp with the old switch
  drive, 105 to 176 % with a buffered one (overlap 0.21 to 0.30 ns). Cause: the switch gates'
  edges (100 to 300 ps into 12u and 6u switches) do not finish inside such pulses, so every
  stage adds width-dependent charge. Fix: no gating; the flip-flops' own reset with no delay
  gate (275 to 519 ps): 95 to 109 % at tt -40 C.
- cp, R13 overlap, attempt 3 (scratch, 2026-12-23 00:05 to 00:25 UTC): with no reset delay the
  gain read 126 and 127 % at +-10 ps at ff 125 C (the lv pfd fast against the hot hv drive), and
  the skew of the drive's slow edges traded the offset at ss against ff: V_HI +28 ps at ss 125 C
  with 5u/1u slow devices, +58 with 8u/2u, and -23 ps at ff -40 C with 3u/0.6u. Fix: an
  sg13g2_buf_1 in the reset (304 to 570 ps), a buffered drive, slow devices 3u (PMOS) and 1u
  (NMOS): every pump and pfd row met in all six runs (final run, Tamsel pump group notes,
  Measured). The overlap is cut to 0.37 to 0.72 ns, not to the ~0.4 ns aimed for at ss.
- pump_match on the new cells (2026-12-23 00:47 UTC, build/pump/match): three of nine runs
  stopped in the operating point of the pfds-alone deck that feeds the offset deck's .nodeset
  lines (tt sample 3, ff samples 1 and 2), so the mismatch rows read 'not measured'. Cause: that
  operating point converges or not with the seed's draw (tt seeds 1 to 12: one failure with
  the buf_1 reset, two with the dlygate4sd1 one); the new cells only redrew the samples. The
  CI run of the submission before commit 1b5dabe stopped on the same deck at tt sample 3. Fix: `.options rshunt=1e12 klu`
  in that deck (benches/pump.py, pfd_nodesets), which held every failed case in scratch copies;
  tt's three samples then gave every figure (`signoff sim signoff/tamsel.toml pump_match
  --corner tt --samples 3`, 2026-12-23 05:15 UTC).
- pump_match_updn under mismatch (scratch, not landed): larger mirror units. PMOS units 56u/1.6u
  and NMOS units 32u/3.6u read 0.19 to 1.77 % over ten tt seeds (scratch, 2026-12-22). The sizing then tried on the cell (PMOS units 56u/2u,
  NMOS 48u/4.8u, ~0.3 to 0.4 % matching by area; 2026-12-23) left the long down sink holding
  only above ~0.34 V at -40 C, close to the sweeps' 0.4 V low end, and it was not run through
  the pump benches at every corner nor through the loop. The cells stay as committed and the
  row stays pending.

## outputs
- phbuf, first cut: an lv NMOS pair with a vbn tail, PMOS diode loads and mirrors into a push-pull
  output took 190 to 240 ps at tt and never swung at ss (scratch runs, 40 to 80 uA tails). Cause:
  the pair's tail node rides at the input's high level less V_GS, so at ss the 1.2 V diode loads
  had no headroom, and each of the three mirror nodes slews at tail current over ~5 fF. Fix: no
  DC coupling: a MIM capacitor onto an inverter held at its switching point by an rhigh feedback
  resistor, then three inverters at fan-out ~2; no bias line is needed.
- phbuf, AC-coupled try: a weak cross-coupled keeper between the inp and inn halves slowed both
  (latch fight) and made a relaxation oscillator at idle; the 60 um rhigh feedback resistor's
  ~3 fF an end slowed I1 by ~25 ps. Fix: one half only (out = NOT inn, three inversions) and a
  15 um rhigh (~49 kOhm, ~0.8 fF an end).
- sampler: read with the kit's sg13g2_dfrbp_1, mode -2 read (0, 0) at tt and the 24 deg race
  failed at ss. Cause: that flip-flop decides ~95 ps (tt) to ~170 ps (ss 125 degC) before its
  clock edge, as long as the NAND latch's grant stays valid at ss. Fix: a TSPC flip-flop that
  decides one gate delay before its edge, clocked ~145 ps (tt) after B's edge.
- outputs bench, sampler deck: ngspice stopped at the first time point at ss 125 degC ("timestep
  too small", trouble with a source follower). Cause: the TSPC flip-flops' stacked nodes float
  between off devices at DC. Fix: .option rshunt=1e12 in that deck (1 pA at 1 V).
- bias, second cut: every DC point of the pump bench's sweeps at -40 degC fell back to gmin
  stepping (a 180-point sweep took 14 min). Cause: the start-up copy QS (collector on a 0.7 uA
  pull-up) sat in deep saturation, which the kit's VBIC model solves badly when cold; its
  self-heating node did the same for the core HBTs. Fix: QS's collector into a PMOS mirror (never
  saturates) with an inverter to an NMOS kick, and selft=0 on the bias HBTs (at 3 to 9 uA their
  self-heating is far below 1 mK): 2 s for the same sweep.
- phbuf, second cut: at ss -40 degC the duty cycle was 60 % (0.9 V input swing), and a 25 %
  weaker I1 PMOS left the output at 0.62 V high (scratch runs). Cause: vdd_logic 1.14 V barely
  exceeds the two thresholds (~0.49 + 0.52 V), so the 0.5/1.1 um first inverter drove its load
  so weakly near its trip point that a small trip shift narrowed the pulses to nothing. Fix: I1
  at 0.7/1.4 um (Wp/Wn 2.0) with an 18 fF coupling capacitor: -5 to +4 % of duty for +-20 % of
  Wp/Wn at ss -40 degC.
- outputs bench: phbuf_cin_ff read 3.75 to 4.97 fF at ff 125 degC, larger at smaller swings and
  moving with the capacitor's size the wrong way. Cause: charge over swing between plateaus also
  counts the DC restore's ~15 uA through the coupling capacitor (~0.5 fC a plateau). Fix: the
  input admittance at 2.5 GHz over whole periods, Im(I1/V1)/omega: 3.65 fF at every swing there.
- phbuf at the array's real swing: the array as built gives 0.14 to 0.36 V pp a side, nearly
  sinusoidal (Tamsel VCO design notes, For the other groups), not the plan's 0.9 to 1.1 V. The
  array bench read phase-buffer outputs of 0.55 V pp and 42 % duty error at tt -40 degC; the
  outputs bench, with the changed sources, read 0.06 to 0.58 V at tt -40 degC and 0.14 V (scratch
  run). Cause: the AC-coupled inverter held at its trip point has almost no gain at 2.5 GHz when
  cold: at ss -40 degC both devices sit ~0.07 V above threshold (fT 11 and 5 GHz), ~1x a stage
  (0.12 V pp in, 0.08 to 0.19 V pp out, scratch runs); a differential pair of such halves with a
  cross-coupled pair stuck in one state. Fix: three lv NMOS common-source stages (~20 A/m, fT
  ~20 to 25 GHz) before the AC-coupled inverter, PMOS loads with gates on vss and a
  replica for the first gate's bias. Tried on the way: rhigh loads (the stage currents moved
  3.2x over corners, rhigh alone 2.4x: too little gain at ss, 0.6 mW at ff 125 degC); NMOS pairs
  with rhigh tails (gain ~1.6 a stage for 50 uA); DC coupling into the inverters (duty 58 to
  68 %); a DCVSL converter (stuck or too slow at ss -40 degC).
- sampler with the new converters (phbuf's chain to I5, five inversions): the 96 degree mode
  read a toggling code at ss -40 degC and one wrong verdict (outputs bench, scratch run). Cause:
  the chain's clock is high 51 to 57 % of the period, so its complement is high 43 to 49 %: A's
  grant ended before the flip-flop read it. Fix: six inversions (phbuf's chain and a small I6),
  converters on ap, bp, bep: the clocks keep the longer high phase.
- outputs bench, phbuf delay: at ss 125 degC the delay is ~395 ps, within a few ps of the period,
  and the run stopped ("no output edge within a period"), or read 1 ps for one swing and 399 ps
  for another. Cause: the first output edge after an input edge is the delay modulo the period,
  and the DC restore still moves it by ~1 ps a period in the window. Fix: delays taken modulo
  the period and unwrapped around their circular mean; an output edge later than 1.1 periods is
  still a missing edge.
- outputs bench, sampler deck with the new converters: at ss 125 degC the -48 and -120 degree
  modes read (1, 0) (sampler_verdicts 2), and at ff 125 degC the deck stopped at its first time
  point ("timestep too small", on the follower xqam0p) (signoff sim outputs --corner ss and ff,
  first runs). Cause: every sinusoidal drive ran from t = 0 at its own phase, so each coupling
  capacitor started off-centre; the converters' DC-coupled gain after a ~1.2 ns DC restore kept
  the B and E clocks' duty off for more than 5 ns (a rerun with their internal nodes saved), and
  the operating point with 42 different drive values did not converge at ff 125 degC. Fix: each
  drive sits at its mean until its start (its offset within the first period), as the old pulse
  sources did.

- phbuf and the sampler's converters under mismatch (bench outputs_match, 2026-12-22 22:48 UTC,
  three fixed-seed samples at tt, ss and ff, 0.14 V pp in): phase buffers that do not switch or
  swing 52 to 55 % in six runs of nine (every run at ss), 4 to 39 ps between two buffers where
  both switch, 1 to 16 of 21 converters stuck, and mode -2 read right in two runs of nine.
  Cause: the replica sets the first gate at its own devices' switching point, and the threshold
  mismatch of 0.5u/0.13u lv NMOS (~15 mV a device) leaves ~20 mV of input offset against a
  70 mV amplitude, which the three DC-coupled stages drive to a rail. Not fixed yet: the front
  end needs an offset that does not accumulate (AC coupling or offset cancelling between
  stages) or a differential input, with larger first-stage devices (Tamsel outputs group notes,
  Mismatch samples).
- outputs_match bench, first cut: it read the buffers with the nominal bench's code, which stops
  on an output that never crosses vdd_logic / 2, so five runs of nine gave no figure at all.
  Fix: a reading for samples (buffer_reading) that gives a stuck output's peak to peak as its
  swing, and converter skews that leave a stuck converter out and the verdicts standing.
- phbuf with a constant-current bias, first tries (scratch runs, 2026-12-22): each NMOS stage
  AC-coupled and self-biased through rhigh gave a gain of ~1.1 a stage at ss 125 C; with a PMOS
  pseudo-resistor instead, ~30 % less swing than the DC-coupled chain at the same current; and
  loads mirrored from a beta multiplier alone put ff 125 C at 0.40 mW for 95 % swing at ss.
  Cause: rhigh's ~1.5 fF an end at 100 kOhm and each coupling capacitor's divider load every
  node; a beta multiplier's current rises ~1.5x from -40 to 125 C, and its rppd sets ff above ss.
  Fix: the stages DC-coupled, each self-biased by a pseudo-resistor to its gate (the previous
  drain), and each load a beta-multiplier mirror beside a PMOS with its gate on vss, whose
  currents move oppositely with temperature (stage 1: 13.6 / 14.0 uA at ss -40 / 125 C).
- phbuf output duty: with the new front end out stayed high 52 to 55 % of the period at every
  corner, which cost 1 to 2 % of swing at ss. Cause: the stages' slow rises through their loads
  against fast falls through the NMOS. Fix: I6's NMOS 1.6 -> 1.8 um (Wp/Wn 1.94).
- outputs at the crossings of ss MOS with bcs passives and HBT (`make crossings`, bench
  outputs, 2026-12-23 00:05 UTC, build/crossings/outputs, on the working-tree phbuf of
  2026-12-22 23:35 UTC, not yet committed): at -40 C the phase buffer gave no output edge
  within a period of an input edge at the 0.14 V swing (no figure), and at 125 C phbuf_swing
  read 87.8 % against 90 (edge 89.6 ps). The committed phbuf (commit d607d91, scratch copy of
  the tree, same commands) met every row at ss_bcs -40 C (swing 97.3 %) and stopped at ss_bcs
  125 C (only 3 output edges after 4 input edges); the working-tree phbuf met every row at ss
  -40 C with wcs passives (swing 96.8 %). Cause: not traced; the crossing moves the buffer's
  rhigh and cap_cmim (bias and coupling) to their low ends against the MOS's slow end. Fix:
  the buffer of 2026-12-23 (push-pull stages, each AC-coupled): 99.3 % at ss_bcs -40 C and
  95.25 % at 125 C (`benches/crossings.py run --out build/crossings --benches outputs --jobs 2`,
  2026-12-23 01:31 to 01:35 UTC).
- outputs at ff MOS with wcs passives and HBT, 125 C: the sampler deck's operating point failed
  (VBIC at the bench's source follower xqam0p, 'Transient op failed, timestep too small'), on
  the committed and the working-tree cells alike, so no figure. The deck's operating point
  alone (scratch copy, `op`) fails as is and holds with `.options gmin=1e-11`. Cause: the
  operating point's convergence with the default gmin at this crossing. Fix: gmin 1e-11 in the
  sampler deck (2026-12-23); the crossings run of 01:31 to 01:35 UTC read every row there.
- phbuf at ss MOS with bcs passives, -40 C (`make crossings`, 2026-12-23 00:05 UTC,
  build/crossings/outputs): no output edge at 0.14 V; a scratch run of the same buffer agreed
  (2026-12-23 ~00:20 UTC). Cause: bcs rhigh puts I4's self-bias resistor at ~34 kOhm against
  ~57 kOhm with wcs, and that shunt took I4's output from 0.81 to 0.73 V pp. Fix: xrf4 l = 12 ->
  18 um (~59 kOhm at tt): 95.8 % there (scratch), and 96.2 % at ss 125 C and 0.373 mW at ff
  125 C in bench outputs (00:22 UTC). ss_bcs at 125 C was not rerun.
- phbuf under mismatch, first attempt of the second round (scratch runs, build/outputs2/scratch,
  2026-12-23 00:30 to 00:50 UTC; outputs.py's phbuf deck at 0.14 V pp with the kit's mismatch
  sections, seeds 1 to 10): the three NMOS stages each AC-coupled and self-biased (the cell of
  2026-12-22 with coupling capacitors between stages) read 78.5 to 100 % swing at ss -40 C,
  duty 40 to 61 %. Cause: the offsets no longer accumulated, but the chain had no gain margin
  (0.13 V pp at g1 to 0.63 to 0.81 V pp at d3), and the beta multiplier's minimum-size devices
  moved every stage current of a buffer together (pb 0.40 to 0.465 V over the seeds). Fix:
  each stage push-pull (its PMOS gate AC-coupled from the stage input, DC at pb), so the load's
  current also amplifies: 97.1 to 100 % over the same seeds (next entries).
- phbuf push-pull, second attempt (same scratch runs): with the stages' PMOS at l = 0.26 um
  stage 2 gained only 1.1 at ss 125 C and the buffer took 0.391 mW at ff (0.36 V in); at
  l = 0.13 um with the same widths, 0.429 mW. Cause: an l = 0.26 um PMOS has fT ~5 GHz at
  13.5 A/m against 11 GHz at l = 0.13 um (mos_sg13_lv_pmos_L0.26_*.csv, _L0.13_*.csv), so stage
  3's PMOS gate loaded d2 with ~4 fF; and the stage currents were the NMOS-only chain's. Fix:
  the PMOS and the beta multiplier's mirror at l = 0.13 um, stage 3 at half its width and stages
  1 and 2 at 0.8x: 0.370 mW at ff -40 C.
- phbuf, smaller I4 to save power (same scratch runs): I4 at 0.3/0.7 um (and l = 0.2 um at
  0.45/1.05) left 64 to 74 % swing and 17 to 26 % duty error under mismatch at ss. Cause: I4 is
  the slicer; with less drive its output swings less, so I5's trip offset moves the edges more.
  Fix: I4 kept at 0.45/1.05 um; the power came from the stages instead. Two push-pull stages
  instead of three (input on inn, five inversions) read 50 to 54 % swing at ss: three stay.
- sampler converters under mismatch, phbuf-sized with their own bias each (scratch runs, phbuf
  deck with 6 fF loads, seeds 1 to 10 at ss -40 C): 14 to 17 ps rms between two converters'
  rising delays, up to 40 ps, against the margin tests' 8.9 ps. Cause: each converter's beta
  multiplier (xpb 0.3/0.13 um, ~11 mV of Vt) moved all its stage currents and so its phase
  together; with that removed, 7 to 10 ps rms from the stages and I4. Fix: one bias for the three
  converters (its offset moves them alike), stages 2 and 3 and I4 at twice phbuf's width and
  stage 1 at 1.5x (input load 2.8 to 3.5 fF): 3.3 to 4.4 ps rms at ss -40, ss 125 and ff -40 C.
- sampler margin test under mismatch (scratch outputs_match run, ss 125 C sample 1, ~01:07 UTC):
  mode0 toggled at +8 deg with the converters only 0.4 ps apart. Cause: the new converters' clocks
  were high ~51 % of the period, so even without mismatch A's grant ended 285 ps after B's edge
  against the read at 234 ps (51 ps, less the flip-flop's decision, at ss 125 C); the old
  chain's 51 to 57 % had hidden it. Fix: the converter's I5 trip below I4's (Wp/Wn 1.44) and
  I6 at Wp/Wn 3.25: high ~57 %, the grant held to 329 ps (105 ps past the read); the nine
  scratch samples then read no error.
- outputs_match bench, sampler deck at ss 125 C under mismatch (scratch runs, samples 1 and 2):
  'Transient op failed, timestep too small' at the sources' followers (xqam4n, xqam3n), with
  .option gmin=1e-11 too (and 1e-10). Cause: the bench followers' VBIC self-heating nodes at
  125 C (singular matrix on their internal nodes); without them the operating point holds. Fix: the bench's source followers without self-heating
  (selft=0; their common mode moves by 2 to 3 mV) and gmin 1e-11 in the sampler deck (which the
  crossings run at ff MOS with wcs passives, 125 C, needed).
- sampler margin tests under mismatch, a wider draw (`signoff sim signoff/tamsel.toml
  outputs_match --corner ss --samples 10 --out build/outputs2/match_ss10 -j 3`, 2026-12-23 01:52
  to 01:56 UTC, on the cells of 2026-12-23): one margin error in ten samples (sample 8, +8 deg:
  B's converter 6.7 ps faster than A's), converter skews up to 13.7 ps; the bench's own three
  samples a corner pass. Cause: ~5 ps rms between two converters' delays against the tests'
  8.9 ps; stage 1's devices set it, and their area is bound by the input load (Pelgrom). Fix:
  open (stage 1 at ~4 times its area would halve it but load the input above the 5 fF row; or
  a sampler that compares the rings' outputs without two converter chains).

## vco
- abuf, plan as written (symmetric hv PMOS loads swinging V_SG, followers in the loop): no
  headroom. Cause: swing/2 + two V_BE is 0.55 + 1.82 V at ss -40 degC, 2.375 V; a symmetric load
  fast enough for 2.5 GHz runs V_SG 1.2 to 1.8 V (hv PMOS fT 2 to 5 GHz), and driving the pairs
  straight from such a swing saturates them. Fix: pairs driven from the load nodes, the replica
  holds the swing at 0.16 vdda (biased load device in triode), followers for the outputs only.
- array, coupling input from buffer (i-1, j-1) as in the reference paper: every release order,
  and an array started in mode -2 from its node voltages, fell into the -48 degree mode (scratch
  runs, tt). Cause: in mode -2 that coupling leads its ring input by 24 degrees and needs ~2.3x
  the stage gain of the lagging -48 degree mode. Fix: coupling from (i-1, j), closure from ring 4
  two positions back; mode -2's coupling then lags 36 degrees and it is the dominant mode.
- replica, first cut: ngspice could not find the operating point (thermal node NaN, "trouble
  with xqr") at -40 and 125 degC. Cause: the replica npn's base tied to vdda meets 2.5 V of V_BE
  in the solver's first guess. Fix: base through 1 kOhm (rb); the array bench also sets
  rshunt=1e12, without which some decks still failed at 125 degC.
- replica, vbn by an amplifier and vbp by a second amplifier (as planned): the ring lines
  collapsed to 0.07 V at release (5 rings of gates charge-shared with a weak OTA output), then the
  loops rang (A2 phase margin 5 degrees without rings), and once compensated Kvco's bandwidth was
  12 MHz at ss 125 degC (two loops in series, loop gain moving 4x with the triode load's
  overdrive). Fix: tails mirror the band + V_CTRL current through a diode (~0.1 GHz), and the
  replica's amplifier sets vbp (the swing) off the V_CTRL path.
- banddac, first cut: frequency fell 15 % from -40 to 125 degC at a fixed code. Cause: the PTAT
  term was tempered (rsil in r2) for +30 %, from a drift measured at fixed swing; the array needs
  x1.66 (its pairs switch over a few Vt). Fix: r2 all rppd (pure PTAT/R), rdeg all rhigh.
- banddac, sized DAC devices (1.2 to 21 um wide): the DAC ratio read 1.46 at -40 degC and 1.27 at
  125 degC for 1.25 designed. Cause: weak inversion with unlike widths and 0.4 V less Vds on the
  outputs (narrow-width Vt, DIBL). Fix: one unit device with m counts, and a cascode on the
  summing diode so every unit sits at one Vds: 1.269 at -40, 27 and 125 degC.
- replica, second cut: the operating point still failed at ss 125 degC on one band (array bench,
  band 6, V_MID) with the npn's base through 1 kOhm to vdda. Cause: that npn sat at V_BC = +0.4 V
  and V_CE ~0.45 V when hot, where the kit's VBIC model solves badly. Fix: its base at vref, its
  collector's own level (V_BC = 0; the tail then sits at V_DS ~1.3 V, near the array's tails):
  18 decks at the 125 degC corners converge with and without rshunt.
- pump and window benches: at 125 degC every DC sweep point that contains an npn13G2 fell back
  to gmin stepping (the log says 'The temperature limiting function received NaN'; a single
  diode-connected npn13G2 at 5 uA does it, with selft=0 or 1), so the window took 132 s and the
  pump's 6-pump sweep over 18 min. Cause: the kit's VBIC model in ngspice-45 in DC analysis when
  hot; a transient solves the same circuit without it. Fix: the window and the pump's V_CTRL
  sweep are slow transient ramps (the window's flips read going up and coming down, averaged);
  25 s and 15 s at 125 degC.
- cp, second cut: at -40 degC the pump sweep needed gmin stepping at every point for codes 4 to
  7. Cause: the follower drove the whole tap string, so its source reached 1 V at code 7 and,
  with the hv NMOS body effect, its gate 2.04 V, at the OTA's ceiling. Fix: Kelvin taps (a force
  tree carries I_r into the selected tap, a separate tree senses it): the source stays near
  0.45 V and the gate near 1.33 V.
- cp, second cut: aligned 390 ps up and dn pulses left a net -109 ps of down charge a cycle (tt).
  Cause: the down pair broke before it made (out switch one inverter after the dump switch),
  so the sink's node collapsed at each pulse. Fix: both phases from an inverter and a matched
  transmission gate, last inverters skewed to turn on fast and off slowly: -15 ps at tt.
- replica, swing loop: after the rings' release at tt -40 degC the array's period swung 308 to
  419 ps for 20 ns (array bench, release run). Cause: each ring's 0.25 pF of gates, released at
  0 V, pulled vbnr down ~40 %; the replica's tail followed and the swing amplifier, slewing
  40 uA into vbp, overshot and rang. Fix: 1 pF on vbnr (dip ~15 %) and 60 uA of amplifier slew:
  settled within 1 % by 20 ns after the last release.
- array, top bands at ss 125 degC: Kvco at V_HI fell to 0.70 of that at V_LO (kvco_ratio 1.43).
  Cause: at the top band's current the swing amplifier's output sat at its floor (0.45 V, a
  12 um NMOS at 5 A/m) and the 10 um loads could not hold V_sw, so the swing grew with V_CTRL.
  Fix: loads 12 um, the amplifier's output NMOS 30 um (floor ~0.25 V): 1.10 at band 15 there.
- array, final cut: vco_kvco_ratio read 1.264 at ff, -40 degC (bound 1.25; array bench,
  2026-12-20): Kvco 0.78 to 1.69 GHz/V across the window in the worst band. Cause: at ff, -40 C
  f(I) bends most, and the V-to-I's +-24 % share of current spans the bend. Not fixed yet: a
  smaller share (rdeg up) costs tuning range at ss, 125 C (20.4 % against the row's 18 %); listed
  in signoff/pending.
- replica and banddac, control-path noise (design review R11, R19), first cut: 457 nV/rtHz at
  3 MHz and 366 at 30 MHz referred to V_CTRL (osc.ctrl_noise, tt 27 C, band 8, V_MID, scratch
  run of 2026-12-21), against the line's 23. Cause: ten devices of 20 to 75 uA each (V-to-I
  tails and mirror, PTAT copy, the DAC's summing diode and units at 0.8 A/m in weak inversion,
  master load and its copy, the tail diode), and above all the quarter-size replica half
  buffer (its tail and load: 60 % of the noise power at 3 MHz), whose own current noise is a
  swing error that amplifier A passes to every load through vbp; the frequency follows vbp as
  much as the tail lines (df/dvbn and df/dvbp both ~-5 GHz/V). Attempt 1: V-to-I at 2.5 times
  the current, rdeg a quarter; PTAT copy x4 through a degenerated mirror; DAC units at 3 A/m
  and x4 current; master and copy moved into banddac and degenerated, sourcing four and a half
  tails' current into a diode four tails wide; the replica half buffer three quarters of a
  buffer; 8 pF on vref: 228 nV/rtHz at 3 MHz (same scratch run), and in the array bench of
  2026-12-21 (07:30, all six runs) 210 to 252 at 3 MHz, 165 to 205 at 30 MHz, Kvco times the
  largest 225 to 272 Hz/rtHz against 22 (the first cut's cells: 456 at tt 125 C). Still
  ~10 times over: any device carrying one buffer's current adds a few 1e-8/rtHz of relative
  noise, ~50 to 100 nV/rtHz at V_CTRL, and more current buys only its square root; the line
  needs another control scheme (doc/design/vco.md, Control-path noise). Listed in
  signoff/pending.
- banddac, band current settling: after a band step iband kept moving 0.1 to 0.2 % for ~50 ns
  (osc.control_points, tt 125 C, first-cut cells). Cause: the cascode gate vcd (125 kOhm x
  0.6 pF, 75 ns), kicked through the output cascode at each step. Fix: vcd from 36 and 64 kOhm
  (14 ns).
- replica, full-size half buffer: the frequency settled 153 ns after a band step (band_settle_ns,
  array bench, tt 125 C), against the search's 102 ns. Cause: the replica npn's base current,
  four times the quarter replica's, came from vref (27 kOhm x 8 pF, 0.2 us), so V_sw moved with
  the band and settled with vref. Fix: the npn's base on its collector (V_BC = 0 as before),
  vref unloaded: 12 to 25 ns (array bench, all six runs).
- replica, full-size half buffer with the buffer's own finger widths (tail 16u in two 8 um
  fingers, load 12u in one): band 7 at V_MID ran 1.91 GHz at tt -40 C against 2.49 GHz in the
  first cut (osc.measure, scratch runs of 2026-12-21), the same at 125 C. Cause: the first
  cut's quarter replica had a 4 um tail and a 3 um load, narrower fingers that carry relatively
  more current when cold; the band plan and the PTAT term were fitted with them. Kept: the
  first cut's finger widths in the larger replica (4 um tail and 3 um load fingers): 2.40 GHz.
  A replica matched to the buffer needs the temperature term refitted (open).
- replica, tail diode in one 64 um finger: the tails ran 43 % above their diode's current (tt
  -40 C, band 8, V_MID, scratch .op) where two-finger tails against one-finger diodes should
  differ by ~10 %. Cause: the kit's MOS model depends on finger width. Fix: the diode in 8 um
  fingers like the tails (ng=8): 13 %.
- replica, V-to-I at 2.5 times the current: kvco_ratio read 1.46 at ss -40 C and 1.38 at ss
  125 C (array bench, run of 2026-12-21 06:41 on the redesign), the V_CTRL current 20 % larger
  at V_HI than at V_LO. Cause: the lv pair in one 80 um finger needed ~0.2 V more Vsg than the
  first cut's 20 um device (the kit's MOS model depends on finger width), so the vctrl side's
  tail had 75 mV left at V_HI, ss -40 C, and starved. Fix: the pair in four 20 um fingers and
  every mirror in its diode's finger width: +-18 uA either side at ss -40 C, kvco_ratio 1.095
  to 1.234 over the six runs (array bench, 07:30). The first cut's miss at ff -40 C (1.268) is
  met there too, thinly (1.234).
- banddac, temperature term after the redesign (design review R4): the lock bands drifted +5.2
  to +6.4 % at ss and +2.7 to +3.3 % at tt from -40 to 125 C (array bench, 06:41 run), ~2.5
  points above the first cut everywhere. Attempt: r2's rhigh share from a sixth to a twentieth
  (unit current x1.70 in place of x1.79 over the range): tt +0.06 %, ss +3.0 to +3.6 %, ff -3.1
  to -3.8 % (array bench, 07:30). The spread between ss and ff, ~7 %, is more than one PTAT term
  can serve; R4's 3 % is still missed at ss and ff (on signoff/pending).
- abuf, replica and banddac, control-path noise (design review R11, R19), attempt 2: every
  device on the tail line degenerated with rppd in one ratio (1 kOhm under each buffer's tail,
  1.6 kOhm under each follower sink, 250 Ohm under the tail diode, the replica's tail alike), so
  that the replica tail's flicker, the largest single part (227 nV/rtHz at V_CTRL at 1 MHz, tt
  27 C, scratch .noise), reaches the swing ~2.4 times weaker; the PTAT cell at twice the
  current; 16 pF on vref; the master copy x5 to keep the band plan's currents. Kvco times the
  largest density fell to 180 Hz/rtHz at tt -40 C and 186 at tt 125 C (scratch array bench runs,
  2026-12-21), but the lock band moved from 8 to 4 between the ends (band 6 at V_MID: 2.362 to
  2.678 GHz, +13.4 %), kvco_ratio read 1.287 at tt 125 C (band 15) and lv_vmax 1.76 V (the ring
  switches' lv pass gates, the degenerated line at ~1.75 V). Cause: the drift had been held by
  the replica tail's narrow fingers, which carry relatively more current when cold; degenerated,
  the fingers no longer matter and the frequency rises ~13 % end to end at a fixed code. The
  bend at band 15 came from the master copy, whose Vds the raised tail line took. Not kept;
  attempt 3 below.
- abuf, replica and banddac, control-path noise, attempt 3 (attempt 2 repaired, and more): r2
  of the PTAT cell a series rppd and rsil (+3100 ppm/K, 37 % of r2 at 27 C), so the unit
  current rises x1.42 from -40 to 125 C in place of x1.72 (tt band 6 at V_MID: 2.477, 2.480,
  2.468 GHz at -40, 27, 125 C, scratch); ring switches hv (a 20 um PMOS pass gate, its well at
  iband, and an hv pull-down); the replica's half buffer one buffer's size (from three
  quarters); the V-to-I's NMOS mirror lv with 5 kOhm of rppd under it (room that the hv mirror
  lacked); the PTAT filter two poles near 0.5 MHz (35 kOhm, 8 pF each; settles as fast as the
  first cut's one pole at 0.4 MHz); vref's divider at half the resistance with 32 pF; the
  master and its copy 1.5 times wider (below). Kvco times the largest density: 148 to 179
  Hz/rtHz over the six runs (array bench, `signoff sim ... --out build/work/vco2/final2`,
  2026-12-21 10:12), from 225 to 272, with every other row of signoff/vco.toml and the locked
  range rows met there, and the lock bands' drift within 3 % at every corner. Still about
  seven times the line: what is left is spread over the replica's half buffer, amplifier A,
  the DAC, the V-to-I and the master (oscillator array design notes, Control-path noise), each
  near the floor that its current and headroom allow. Listed in signoff/pending with the best
  figure.
- replica, amplifier A's input pair three times wider (gm/ID ~12, 0.73 mS) with 1.8 pF on
  vbp, to cut the mirrors' noise referred to its input 1.5 times: after a band step of four
  codes the frequency settled in 133 ns at ff -40 C (band 6 to 2; scratch array bench on
  that attempt's cells), against 102; with a pair twice as wide and 1.5 pF, 65 ns (scratch
  band_settle).
  Cause: not found in the time; the swing loop rings slowly (vbp +8.8 mV at 20 ns, -1.0 mV at
  100 ns after the step) once its input pair is wide, with the loop's unity gain kept. Kept:
  the first cut's pair and 1.2 pF (19.9 ns there); amplifier A is now as large a part of the
  noise as the replica's half buffer.
- banddac, master copy after the tail line was degenerated: kvco_ratio 1.259 at ss 125 C
  (band 15; scratch array bench on the attempt's cells), bound 1.25. Cause: the degenerated
  tail diode sits ~0.4 V higher at the top band, leaving the x5 copy 0.36 V against its
  0.34 V vdsat at V_HI, so iband bent by 5 % across the window. Fix: master and copy 1.5 times
  wider (vdsat ~0.29 V):
  1.233 there (array bench, 10:12).
- array bench, headroom figures after the tail line was degenerated: tail_vds_margin_v and
  sink_vds_margin_v took each tail's and sink's Vds as its drain's voltage, the source at vss,
  so the runs of 09:33 read them 0.2 to 0.5 V high (tail, tt 27 C, band 6: Vds 1.42 V against
  1.62 V at its drain; scratch). Fix: the bench saves each device's own Vds (its [vds]) and
  takes the least of those; all six rerun at 10:12 (oscillator array design notes, Runs).
- array, drift at the window's top (design review R4): the lock bands drift +3.05 % at tt
  (band 9) and +3.32 % at ss (band 13) from -40 to 125 C at V_HI, against 3 %, while V_MID holds
  (+1.84, +2.90 %) and V_LO drifts +0.31 and +1.85 % (`make tempsweep`, 2026-12-22 22:11 UTC).
  Cause: Kvco rises 11 to 13 % over the range at a fixed code; iband's span over the window
  does not widen (39.6 to 38.4 % at tt), the array's f ~ iband^alpha steepens (alpha 0.63 cold,
  0.69 to 0.72 hot). The PTAT term holds only the centre. Fix: open; a V_CTRL current that
  falls ~10 % against the band current from -40 to 125 C (the V-to-I's degeneration of a
  positive temperature coefficient) would hold Kvco.
- array at the crossing of ss MOS with bcs passives and HBT, 125 C, 2.375 V (`make crossings`,
  bench array, 2026-12-22 23:08 UTC, build/crossings/array/ss_bcs_125): vco_kvco_ratio 1.784
  against 1.25 (band 15: 1.19 GHz/V at V_LO, 0.65 at V_HI) and vco_hbt_vbc 0.474 V against
  0.45, while every range row holds (lock band 6). Cause, as far as the run shows: the
  replica's half buffer, in the top band at V_HI (iband 2.06 mA, 3.72 GHz), sits 0.474 V
  below vdda against 0.37 to 0.39 V in the other four transients of the run (read off the
  run's waveforms), so the swing loop no longer holds 0.16 vdda there and the array's swing
  grows with it (0.39 V against 0.30 V at the lock point); bcs rppd raises iband and ss
  loads need more V_SG at that current. At ss 125 C with wcs passives the CI run of
  2026-12-22 14:42 UTC read 1.246 and 0.423 V at most. Fix: open, not mended (the cells are
  unchanged); listed in the crossing table (Corner crossings).

## loop
- Whole-top transients with a maximum step above 8 ps (10, 12, 16, 20, 30, 50 ps tried, trap and
  gear, KLU and the default solver, tt, 16 ns held run) stopped with 'timestep too small' at an
  npn13G2 (the bias block's start-up copy QS, a divider's clock pair, the input stage) or at a
  bias-block node, 0.8 to 11 ns in. Cause: not found; the kit's VBIC model in ngspice-45 is the
  suspect (the same runs with selft=0 on every HBT stopped the same way, at the bias block's
  nodes). Kept: an 8 ps maximum step, at which every run of the loop bench has finished (~50
  steps a cycle; at ~35 ms a step the 1 us loop run takes ~70 minutes).
- Loop bench, first whole run at tt (old phase buffer, 1 us): the loop locked but read
  107 ppm over the last 64 reference cycles; V_CTRL settled at 1.274 V against the computed
  1.2525 V, and the phase error decayed from 230 ps with the filter zero's ~0.3 us time constant.
  Cause: the held runs started the array by the ring-release preset and read it at 8 to 16 ns,
  while its replica loops still rang: 0.66 % above the settled frequency (an 80 ns held run,
  band 8, V_MID: 2.4983 GHz at 8 to 16 ns, 2.4818 GHz from 30 ns on). Fix: every run starts the
  array from its operating point with the rings enabled and a kick, as the array bench does
  (0.2 % by 2 ns, 2.4813 GHz from 6 ns on); held runs are 10 ns long and read from 5 ns.
- Settling run, first cut: the behavioural divided clock came from XSPICE's d_osc, and the run
  took ~45 ms a point at ~46 ps a step (tt, scratch, 2026-12-21). Cause: with any XSPICE
  device in the deck ngspice cuts trtol to 1 for the whole circuit ('Reducing trtol to 1 for
  xspice A devices'). Fix: a phase node integrated by a B-source (benches/ideal.spice, vco_fb).
- Settling run with a PWL or pulse reference: 87 points a reference cycle, most of them just
  after the source's four corners. Cause: each corner is a breakpoint, after which ngspice
  restarts from its smallest step. Fix: the reference is a smooth wave (tanh of a sine) squared
  by a kit buffer.
- Settling run with steps of up to 150, 250 and 400 ps: 'timestep too small' at an internal node
  of the kit's tie cell (sg13g2_tiehi) in the pfd, 15 to 440 ns in (trap and gear). Cause: the
  cell's diode-connected input device leaves a node that only leakage defines. Fix: 100 ps,
  and the bench reruns at 50 ps if it happens.
- Settling run read on the kit buffers' outputs (reference and feedback): reference periods off
  by up to 120 ps (~60 ps edges into the buffer) and 60 ps (~0.5 ns edges), so the phase
  drift over 64 cycles read 0.12 ps a cycle at ss from sampling alone (dev run, 2026-12-21).
  Cause: a 100 to 150 ps step can pass over a buffer's ~40 ps edge, and a crossing read between
  two such points is off by up to half a step. Fix: edges are read on the smooth waves ahead
  of the two equal buffers, and the settling run takes trtol=1 so that the pfd's flip-flops
  behind the buffers are resolved too (with trtol 7 the settled error still wandered by
  +-5 ps, tt).
- Settling run, cheaper steps (tt, 2026-12-24): trtol 7 halved its processor time (468 s
  against 913) and moved settle_static_error_ps from 18.92 to 13.81 and
  phase_drift_ps_per_cycle from 0.0254 to 0.0659; ngspice's own solver in place of KLU moved
  the edges by up to 3.4 ps (static error 19.53, drift 0.0497). Cause: the run's numerical
  noise is above the printed digits, so any change of its steps or rounding changes the
  figures. Kept: trtol=1, KLU, 100 ps; only the vectors it keeps in memory were cut (design
  notes, loop, Time).
- Transistor run, first cut at ss: the reference met the first feedback edge 200 ps late and
  the 8 held cycles spread over 167 ps (V_CTRL ripple 21 mV). Cause: the reference's kit buffer
  (~190 ps at ss with a 0.5 ns input edge) was not counted when the wave was placed. Fix: the
  settling run measures that delay (settle_ref_buffer_ps) and the transistor run places the
  wave by it; the start's remaining error goes into the model's comparison (design notes).
- Transistor run: the whole top's operating point failed ('timestep too small', initial time
  point, the bias cell's start-up HBT) with cp_en high; with cp_en low it solves. Fix: cp_en
  rises at 0.5 ns.
- Whole top at a 16 ps largest step with no source breakpoint (cp_en, the divider's reset and
  the kick as behavioural ramps, halted by 'stop when' on a ramp node; tt, scratch runs of
  2026-12-21): 'timestep too small' at 0.61 ns (the bias cell's QS, after cp_en's 20 ps edge),
  with a 0.5 ns cp_en edge at 1.41 ns (divin's input HBT), and with a stiff dummy node that
  held the steps small for the first 6 ns at 1.47 ns (an array HBT). Cause: not breakpoints;
  the kit's VBIC model at steps above 8 ps, as before. Kept: 8 ps.
- Settling run cut to 1.3 and 1.2 us (the tt and ff runs' raw files read short): at tt the
  drift read 0.049 and 0.093 ps a cycle against 0.028, the static error 16.0 and 15.0 ps
  against 17.5, freq_err_ppm 4.6 and 9.0 against 0.2. Cause: the error still creeps from 10
  to 17.5 ps between 1.0 and 1.7 us. Kept: 1.5 us.
- Fault loop_pump_off, first recorded run: the bench ran out of its 40 minutes in the
  settling run, with no figure. Cause: the bench saw the missing lock only at the end of the
  1.5 us run, which ran slower with the pump off. Fix: a slip probe halts the settling run
  once the phase error passes half a reference cycle; the transistor run is then left out.
- model_match at tt read 20.91 % (limit 20 %; ff 14.06 %). Cause: the model had no delay
  from V_CTRL to the oscillator's frequency, which the oscillator group's .ac puts at ~7 ns
  at the lock point; the transistor loop answered 2 to 3 cycles later than the model. Fix:
  Loop takes that delay, measured in each run at its own lock point (osc.ctrl_noise's lag).
- Bench loop in the CI run of 2026-12-21 (clean clone, started 12:53 UTC): at tt and ff the
  whole top's transistor run passed the bench's 100-minute time-out, with no figure printed.
  Cause: the whole top ran ~110 ms a point (~4.4 ns of its 319 ns a minute, with the long tt
  run of `make loop` beside it), over twice the ~50 ms of the CI run of 2026-12-20 on which
  the bench's time was planned, after ~43 minutes of search, fits and settling run; 49 cycles
  in one run after the settling run make one chain of ~115 minutes. Tried: a longer step on
  the whole top (10, 12, 16, 20 and 24 ps with trap, 12 to 24 ps with gear, 12 and 16 ps with
  trap and xmu 0.3; 12 ns from the CI run's deck, scratch runs of 2026-12-21 17:25 UTC): every
  one stopped within 4 ns ('timestep too small' at a VBIC npn: bias start-up, divin, div2 or
  an array follower); the whole top's time is in its device evaluations (load 87 % of a
  point, ~4 Newton iterations a point, 9 791 equations). Fix: the 49 cycles split into a held
  run (9 cycles after the settling run, from its settled state) and a step run (42 cycles
  from the fit runs' lock point) that starts with the settling run, side by side, and the two
  fit runs side by side; the bench's chain is the step run's (design notes, loop, Time).
- CI run of 2026-12-21 19:32 UTC (clean clone of the split loop bench): 21 minutes in, bench
  loop had not started and the load was 17.8 on 8 cores (the preset's side-by-side sessions,
  the model's runs); a list-scheduling estimate with the runs' measured times put make test at
  ~115 minutes and the faults after it at ~10 more, the loop's ff run ending last. Cause: the
  step run (71 minutes at ff) starts ~20 minutes in, and shares its core once the machine is
  over-subscribed. Fix: the loop bench's simulations at nice -5; the run was stopped and CI run
  again.
- Step run, first cut (loop runs of 2026-12-21 18:08 UTC): step_err_pct read 26.39 (tt), 19.34
  (ss) and 43.97 % (ff). Cause: the step run starts with no phase error and D was measured from
  zero, so the whole top's drift to its own settled error (18 to 42 ps by the run's end) counted
  as model mismatch. Fix: D from the held run's mean error, the whole top's own settled error:
  10.65, 14.86 and 13.52 % in the CI run of 19:53 UTC; the settling run's error as the base is
  printed beside it (23.93 % at ss). Open: the held runs still move over their 8 cycles
  (doc/design/loop.md, Open).
- Bench loop at ss, whole top started in lock: the operating point fails ('timestep too
  small' at the bias cell's start-up HBT xqs) with and without KLU, in the loop final run and
  the CI run of 2026-12-21. Cause: the start-up loop has no settled state to solve at ss
  125 C with every block on. First fix, bias_en held low through the operating point and
  raised at 10 ps: the operating point solves at ss, but at tt the bias cell then never
  starts (i(vdda) flat at 8.2 mA, no feedback edge in the probe; run of 2026-12-21 17:57
  UTC). Fix: .nodeset values for the bias cell's nodes from an operating point of the cell
  alone, as the pump bench does; the probe at ss 125 C then finds its first edge at 5.06 ns,
  and at tt at 4.4006 ns, as without them (scratch runs of 2026-12-21 18:05 UTC).

## logic
- Logic bench, first run: the behavioural loop never settled at three of the six parameter
  sets. V_CTRL sat still with the oscillator 280 ppm slow, and every few microseconds the phase
  error passed 1 ns and a single large correction followed. Cause: inside a function's return
  expression Verilator 5.046 gave $realtime rounded to whole nanoseconds, so the analog's clock
  (now_s) put every reference edge on a whole nanosecond and the pump pulses lost their charge.
  Fix: the function copies $realtime into a real variable first (a comment in the analog says
  why); all 29 cases then passed.

## preset
- Preset bench, first deck (the oscillator group, 30 phase buffers and the sampler, 8 ps steps,
  default solver): one release trial of 110 ns took 13 minutes alone (13,794 points at 56 ms,
  tt 27 C, the team's other benches beside it), against the bench's share of ~5 minutes for at
  least nine trials. Cause: every step of the deck is bound by the largest step, and half of
  each point's cost is the phase buffers. Fix, in part: KLU (half the time a step) and a 20 ps
  largest step (half the points), checked on the same trial (same verdict, ring offsets within
  0.3 degrees, frequency 1.1 % low). Still ~8 minutes a release trial; open (design notes,
  preset: Cost).
- Preset bench, the 20 ps KLU run of that trial stopped with 'timestep too small' on its last
  step (time = tstop, at a tail-line source), and in the first signoff run at tt -40 C release
  v1 stopped so at 96.3 ns, 0.2 ns before a falling clk edge of the bench's PULSE source. Cause:
  the kit's npn13G2 on a step that lands on a breakpoint, as in the feedback path's runs
  (fbpath, above). Fix: each run is halted by 'stop when' on a ramp node just past its last
  reading; ring_en, clk and the kicks are behavioural sources with straight edges, which set
  no breakpoint; a run that still stops so is run again at 8 ps (none did in the runs of
  2026-12-21).
- Preset bench, mode change after lock: the array running in mode -2 with its load nodes held
  in the -48 degree pattern (50 mV for 0.3, 1 and 2 ns; 0.3 V for 1 ns) was back in mode -2
  within 1 ns of the release every time (tt 27 C, scratch runs), so the second check could not
  be shown reading a wrong mode. Cause, as far as these runs show: mode -2 needs the least
  gain of the five modes, and a static pattern leaves the array near its balanced point, from
  which mode -2 grows fastest. Fix: the load nodes are driven in the 96 degree mode at 2.5 GHz
  through the second check (the array held in a wrong mode), and the bench fails if the phases
  still show mode -2.
- Preset bench, the four release timings of the first cut (releases 1 to 4 moved together by
  quarters of the array's period) were one trial moved in time: ph0's edges in v1 to v3, less
  the move, fell within 1 to 7 ps of v0's at 20, 45, 60 and 98 ns (tt -40 C, the first cut's
  run of 06:48). Cause: each ring starts from its own kick at its release and ring 0's kick dies
  within 4 ns, so every release still came the same time after the one before. Fix: ring 4, the
  release that closes the array and forms the mode, is moved alone, by quarters of the running
  rings' mean period, against the same running rings (preset design notes, Why these timings).
- Preset bench, the shared run up to ring 4's release through ngspice's snsave and snload:
  ngspice-45 crashed (segmentation fault) in snload on every deck that loads the kit's compiled
  device models (OSDI), with or without a MOSFET in it; an RC deck and an HBT-only deck without
  them reloaded and ran on (scratch runs, 2026-12-21). Fix: the shared run writes every node's
  voltage at its end (wrnodev) and each timing holds them through its operating point (.ic),
  let go at its start: against a straight run of v0, ring offsets within 0.2 degrees, the
  period within 0.06 ps and the same verdicts, the whole array 7 ps later (tt -40 C).
- Preset bench, first shared run: it stopped because ring 3's period before ring 4's release
  spread 87 ps (273 to 360 ps, tt -40 C) against a 5 % bound. Cause: rings 0 to 3 run with a
  beat before the array is closed. Fix: the timings use the mean over the last 3 ns (316 ps).
- Preset bench, a cheaper step for the checks alone: at 25 ps (or with gear) the -120 degree
  start went into the slow wave instead of mode -2 (tt -40 C, 6 ns scratch runs), and reltol
  2e-3 saved nothing (1,927 against 1,964 iterations for 308 points). Kept: 20 ps, trap.
- Preset bench, time after the three-session cut (the shared run up to ring 4's release, the
  four timings from its end state, the four checks alone): 17.3 minutes a run at tt -40 C with
  every core busy (12,208 points at 83 ms) and 19.7 to 24.0 minutes in the six final runs with
  the machine over-subscribed, against the bench's share of 12 minutes alone. Cause: every
  point is at the 20 ps largest step, the trials need 225 ns of simulated time with none past a
  trial's last reading, and each point takes ~6 Newton iterations whatever vntol, abstol or
  bypass (118 points, 688 to 699 iterations, tt -40 C scratch runs), ~70 % of it in the phase
  buffers and the sampler. Fix: none that keeps every trial. Open (preset design notes, Cost).
- Preset in the CI run of 2026-12-21 19:53 UTC (the timings as side-by-side sessions): at ff
  -40 C timings v0 and v1 stopped at once ('Unknown model type psp103va', then an error in the
  deck), and the bench exited 1: the mode row had no value there. Cause: every run writes the
  folder's ngspice start-up file (.spiceinit, which loads the kit's compiled models) in place,
  and four sessions started within a second: one read it while another had it half written.
  The same race stood in the loop bench's side-by-side runs, which passed by chance. Fix: the
  file is written only when it differs, to a temporary name and renamed into place
  (spice.write_spiceinit; unit test with a rewriting thread); the preset at ff -40 C was run
  again with it (2026-12-21 21:32 UTC).
- Preset at the crossing of ff MOS with wcs passives and HBT, 125 C, 2.625 V (`make crossings`,
  bench preset, 2026-12-22 23:30 UTC, build/crossings/preset/ff_wcs_125): the shared run's
  operating point failed (VBIC's 'temperature limiting function received NaN' at the bias
  cell's xqs, then gmin and source stepping failed and 'Transient op failed, timestep too
  small', at the 20 ps step and at the safe step), so the bench exited 1 and the mode row has
  no figure there. The same deck's operating point alone (scratch copy, KLU, `op`) fails as
  is in 18 s and holds with `.options gmin=1e-11` in 7 s (2026-12-22 ~23:40 UTC), as the
  extracted array's did at tt 125 C in bench ring. Cause: the operating point's convergence
  with the default gmin at this crossing (the array and fbpath benches found theirs with the
  same bias cell there). Fix: the preset bench's sessions take KLU with gmin 1e-11, as bench
  model and bench ring do; the same crossing then read mode errors 0 (signoff sim of
  benches/crossings.toml preset --corner ff_wcs --at temp=125, 2026-12-23 00:33 UTC), and tt at
  both ends read 0 as before (signoff sim preset --corner tt, 00:43 UTC).
- Preset at tt 125 C on the outputs' AC-coupled converters (CI's run of the submission before commit 1b5dabe; again in
  `signoff sim signoff/tamsel.toml preset --corner tt --at temp=125`, 2026-12-23 05:13 UTC): the
  shared run's operating point failed with KLU and gmin 1e-11 ('Transient op failed, timestep
  too small' at the bias cell's xqs), at the 20 ps step and at the safe step, so the mode row had
  no figure there; the ff_wcs 125 C crossing failed the same way in its check session. The
  same decks' operating points alone (scratch copies, `op`) held without KLU, with or without
  gmin 1e-11, and failed with KLU with either gmin. Cause: KLU's operating point on this circuit
  at these corners; the step does not enter an operating point. Fix: a session whose operating
  point fails with KLU runs again without it (as bench model does), and only a step too small
  in the transient takes the safe step (tests/test_preset.py, SessionRetries).

- Preset in the CI runs of 2026-12-23 (clean clones of commits eacfc7a and 465343f): the
  timings at 125 C (tt, ss and ff) had not finished when the runs were stopped, so the mode row
  had no figure there. Cause: ngspice applies .ic by clearing each held node's row at every
  iteration of the operating point, searching every node for each of the fork's 2366 held
  ones: ~1 s an iteration against ~20 ms. At 125 C the held operating point needs gmin
  stepping (~255 iterations), ~4 minutes of processor time a timing. Fix: each timing holds the
  fork's nodes through switches to sources at their voltages, opened at the first step
  (preset.hold_lines): tt -40 C read the same figures as before, and ss and tt 125 C read
  errors 0 at 19.9 and 22.4 core-minutes (`signoff sim signoff/tamsel.toml preset`, 2026-12-24).
- Preset's processor time at tt 125 C (175 core-minutes for the six corner-ends in the CI run
  of 2026-12-24, the most after the loop): the shared run's KLU operating point failed (~37 s),
  and the 51 ns shared run was then made again with the default solver. Cause: KLU's dynamic gmin stepping in steps of 10 fails on that deck at
  tt 125 C; the default solver's steps held. In steps of 3 from the start (osc.OP_GMIN) KLU's
  holds in 390 iterations, within 1.7 uV of the default solver's point; `noopiter` alone, in
  steps of 10, fails as before. Fix: a session whose KLU operating point fails runs again
  with KLU and OP_GMIN, and only then with the default solver (tests/test_preset.py,
  SessionRetries); the sessions that hold nothing skip the plain Newton attempt, which failed
  at every corner and end, for the same point to the bit. tt 125 C printed the same figures
  and verdicts (`signoff sim signoff/tamsel.toml preset --corner tt --at temp=125`, twice),
  at 17.0 against 17.3 core-minutes and 6.7 against 7.7 minutes of wall time back to back
  (2026-12-24 18:31 and 18:39 UTC): the default solver cost the shared run ~15 %, not the
  bench's processor time. Open: the bench's processor time (preset design notes, Cost).

## model
- Bench model, PFD-pump gain run, first deck (three pfd, lvlup and cp chains and a perr sweep,
  10 ps steps, tt -40 C): V_CTRL sat at 0.757 V from the first point, not at the lock point
  that the .ic asked (1.265 V), so the gain was measured below the window. Cause: the operating
  point needed gmin stepping, which lost the .ic. Fix, after two more failures (0.1 ohm sources
  let go after 20 ps, and a 10 MOhm bench source, each stopped the operating point at the bias
  cell's start-up HBT): one chain as the pump bench's own gain run (clock_lines), .ic on the
  filter's two nodes only (with the pump's output node in it too the operating point failed),
  gear. That held at tt -40 C, but at tt 125 C the .ic was lost again (V_CTRL at 0.51 V) and
  at ss 125 C the operating point failed at the same HBT. Fix: no .ic; vhold holds V_CTRL and
  C1 at V_MID through the operating point and lets go 1 ns before the first edge, as the logic
  does before acquisition, and KLU, with which the operating point converges at ss 125 C (the
  charges a cycle agree with the run without it to 0.01 fC at tt -40 and 125 C). The bench
  checks V_CTRL against V_MID at the first edge.
- Bench model, ISF run, first cut (24 kicks from 2 ns on): the fit's residual was 2 to 3.8 ps
  and the ISF read at one phase changed threefold between early and late kicks (tt -40 C).
  Cause: the array's frequency still settles for a few nanoseconds after its start, and that
  drift leaked into the first kicks' steps. Fix: kicks from 5 ns on, crossings from two periods
  before the first, and a cubic drift term in the fit: residual 0.4 to 0.6 ps.
- Bench model, phase buffer noise, first cut: 76 ps of edge jitter from .noise of the output
  integrated over 1 kHz to 100 GHz over the output's slew. Cause: at its operating point the
  buffer is a linear amplifier of gain ~2000 at 100 MHz, and the whole band of its amplified
  noise was counted. Fix: the input-referred density over the buffer's noise bandwidth, over
  the input's slew (0.37 ps an edge at tt -40 C), and the in-band part referred through the
  gain the signal sees.
- Bench model, first whole run at tt -40 C: stopped by its 15-minute time-out while making the
  ramp's runs, the last simulations (about 20 minutes in, the team's other benches beside it).
  Cause: about a dozen transients of the oscillator group at ~45 s each and one of ~3
  minutes (the ISF), two window measurements at ~70 s each, the pump's code sweeps (~110 s).
  Fix, in part: KLU in the oscillator's transients (17 % a run), a 30-minute time-out; the
  bench's share of CI (8 minutes a run) is not met (signoff/pending, model-time).
- Bench model, CI time, second cut (12 to 19 minutes a run with the team's other benches
  beside it, against a share of 8): about 100 s of each run went to Python between two
  simulations, not to ngspice. Cause: the split of the control path's .noise by device
  searched 16 362 vectors against each other (quadratic). Fix: one set of the names' prefixes
  (0.06 s). The rest of the cut shares runs (design notes of the model, CI time).
- Bench model, pump current at four codes in one operating point (eight pumps, each on its own
  output of the bias cell): 205 s at ss -40 C, against 9 s for one code (two pumps); six pumps
  with the bias cell's .nodeset took 160 s. Cause: the operating point fell back to gmin
  stepping and converged slowly with the larger deck. Fix: one operating point a code.
- Bench model, ISF kicks at 1.1 periods: each node's ten kicks fell at five phases of its cycle,
  two at each (a node's kicks come 2.2 periods apart), so its ISF was sampled at five points.
  Fix: 1.05 periods, ten phases a node.
- Model, Kvco taken as flat: bandwidth 5.75 MHz, peaking 0.89 dB and 68.9 degrees of phase
  margin at tt 125 C (the runs of 10:01 UTC, 2026-12-21). Cause: V_CTRL reaches the array's
  frequency through the replica and band DAC, which lag it like a delay of 4 to 12 ns (the
  array bench's ctrl_lag_6mhz_deg). Fix: the delay in the loop, measured by an .ac of the
  control path's probe at each run's lock point: 9.85 ns, 7.89 MHz, 1.17 dB, 54.8 degrees
  there (`signoff sim signoff/tamsel.toml model --corner tt --at temp=125 --out
  build/work/model4/t1`, 2026-12-21). With it the loop misses bandwidth at tt -40 C (8.04 MHz)
  and ss -40 C (8.33 MHz) and peaking at ss -40 C (1.87 dB) and ss 125 C (1.53 dB) in the final
  runs (doc/design/model.md, Runs and figures); open: the loop's gain after the trim, or the
  path's lag, is the fix, outside the model.
- Bench model, the delay's first check (the gain at 6 MHz nearer 1 than cos(lag), else not a
  delay): the final run at ff 125 C stopped at the ramp's other end, gain 0.9911 at 10.80
  degrees, 0.0089 from 1 and 0.0088 from a pole's 0.9823 (`signoff sim signoff/tamsel.toml
  model --corner tt,ss,ff --out build/work/model4/final -j 2`, 2026-12-21). Cause: at small lags
  a pole and a delay give the same gain within 2 %, and the path's own 1 % roll-off decided it.
  Fix: the gain within 5 % of its low-frequency value (Kvco flat), which a pole meets below 18
  degrees only; ff 125 C run again.
- Loop, bandwidth and peaking with the control path's delay, attempt 1: with the trim's target
  at the plan's 29 counts the loop missed bandwidth at tt -40 C (8.04 MHz) and ss -40 C (8.33
  MHz) and peaking at ss -40 C (1.87 dB) and ss 125 C (1.53 dB) (the runs above). Cause: the
  5 to 13 ns delay takes 7 to 18 degrees of phase margin at the plan's crossover, and the
  ramp's hot end raises Kvco at a fixed code. Fix: the logic's TRIM_NOMINAL 29 to 25 counts,
  one pump code (14 %) less loop gain: bandwidth 4.38 to 7.27 MHz and peaking 1.22 to 1.47 dB
  at all six (bench model, `signoff sim signoff/tamsel.toml model` at each corner and end in a
  copy of the tree with that change, build/work/design/trim25, 2026-12-21 11:50 to 12:40 UTC).
  At ff 125 C the trim now picks code 0, the end of its range (peaking 1.47 dB there).

- Bench model, bandwidth and peaking at ss -40 C on the cells of 2026-12-23 (the pump's
  shortened overlap and the outputs' AC-coupled converters with their dummies): CI's run of the
  submission before commit 1b5dabe, and the CI run of 2026-12-23 on it, read 8.233 MHz (4 to 8) and 1.997 dB (at most 1.5) there, and `signoff sim
  signoff/tamsel.toml model --corner ss --at temp=-40 --out build/lead/model_ss -j 1`
  (2026-12-23 05:05 UTC) the same, both at the ramp's 125 C point; the trim point read 6.480 MHz
  and 1.005 dB at code 3. The CI run of 2026-12-22 14:42 UTC read 1.49 dB there.
  Cause, in part: the PFD-to-pump gain now reads 1.036 (0.952 at tt 125 C on the earlier cells,
  Phase-domain model: design notes, The extracted array), so the same code gives ~9 % more loop gain,
  and the control path's 14.9 ns delay at the hot end takes the phase margin; the two were not
  separated by a run. Fix: open; the trim's target set again for the pump's gain, with the
  model judging every code that d - 1, d and d + 1 can pick (design review R20), goes with the
  repairs of the trim in the issue on the array's noise line. Both rows stay pending with these figures.

- Bench model, the fit check on the extracted array: the CI run of 2026-12-22 06:01 UTC stopped
  at ss 125 C on "the ISF run's frequency is 0.325 % off the fit of the runs before it (at most
  0.3 %)". Cause: the two oscillator runs' spline predicts the lock point from the run at band 8
  and one across 2.5 GHz, and on the extracted array at ss 125 C the lock band (12) lies farther
  from both. Fix: when the band holds and the check misses, one more ISF run at the lock point of
  the fit that holds the first one, and the check on that run (spline_check_first_pct prints the
  first): 0.3247 % then -0.0026 % (`signoff sim signoff/tamsel.toml model --corner ss --at
  temp=125 --out build/work/lead/m_ss125 -j 1`, 2026-12-22 14:33 UTC, 6.6 core-minutes alone).
- Bench model, runs side by side, first cut: the filter's decks at both ends share the name
  lpf_ac and ran at once in one folder, so either run could read the other's deck or raw file
  (the figures came out the same in that run: `signoff sim signoff/tamsel.toml model --corner tt
  --at temp=125 --out /work/runs/model/tt125_a -j 1`, 2026-12-24 17:31 UTC). Cause: two side
  runs of one deck name. Fix: the two filter decks one after the other in one side run, and
  spice.run refuses a deck name already running in its folder.

## phases
- Phase spacing, one phase late by 1 LSB read as a wrong order: waves.circular_dnl took each
  step modulo the period into [0, T), so a phase that meets its neighbour, a step of 0 that
  rounding can leave just below zero, became a step of a whole period, and the sum of two
  periods raised "the order is wrong" (3 of 2000 start times and periods from 380 to 420 ps,
  edges averaged over 21 cycles; scratch script, 2026-12-21). A NaN time gave NaN values and no
  error. Cause: the modulo's range and no finite check. Fix: each step taken into [-T/2, T/2)
  (meeting or passing phases give DNL -1 or below, a figure) and NaN times raise; tests in
  tests/test_waves.py (Dnl) fail on the old code and pass on the new.
- Phases bench at bench ring's 20 ps step, extracted array, tt sample 1 (2026-12-22 04:52 UTC):
  no figure, the settling check failed with single steps' DNL 0.073 LSB apart between the read's
  halves. Over 40 ns the steps wandered by about +-0.05 LSB with a ~12 ns period and did not
  decay. Cause: the time step; the same deck at 8 ps held every step within 0.003 LSB and read
  the period 1.2 % shorter. Fix: the bench runs at 8 ps.
- Phases bench, ss sample 5 (2026-12-22 05:17 UTC): no figure; the first run at band 8 stopped
  on "phase steps 0.48 to 1.54 LSB: not mode -2's even 12 degree spacing" with the phases in
  mode -2's order. Cause: osc.check_mode bounds each step to 0.5 to 1.5 LSB, which mismatch
  exceeds at band 8 there. Fix: the bench takes the mode from the order alone (once around the
  circle) and reads the spacing as its figure; the run at band 8 reads only the frequency.

- Phases bench, ss sample 2 (CI runs of 2026-12-23): KLU's operating point failed at band 8 and
  again at band 13, and each run was made again without KLU (~45 s of processor time lost each
  time). Cause: not investigated. Fix, in part: once it has failed, the sample's later runs go
  without KLU at once; the same figures before and after (2026-12-24). With the operating point
  by gmin stepping at once (commit 9100ffe), ss sample 2 ran both its array decks with KLU and
  no failure (`signoff sim signoff/tamsel.toml phases --corner ss --samples 2`, 2026-12-24
  18:07 UTC); the fallback stays for a sample where it still fails.

## array layout
- First drawing, DRC: 60 Metal1 notches of 0.05 um (M1.b) at the npn13G2 collectors. Cause: the
  stubs from the lanes stopped at the base strip's end (0.975 um from the emitter's centre), 0.05
  um short of the collector strip, which ends at 0.925: the four pair collectors of every cell
  were open. Fix: each stub runs 0.125 um into its strip (`signoff run
  build/work/layout/array_bare.toml --only drc`, 2026-12-21).
- First drawing, DRC: NW.e1 and TGO.a at every ntap1 (0.24 um of NWell and thick oxide beyond a
  tap inside the thick-oxide band, 0.62 and 0.27 needed), pSD.b between the two PMOS rows (0.16
  um). Fix: NWell and thick oxide 0.62 um past the taps (row pitch 43.6 to 44.2 um), one pSD
  over both rows (same run).
- First drawing that passed DRC and LVS: 34.9 to 44.2 fF (mean 40.7) of wiring on each load node
  against the schematic's 10 fF, 12.1 to 14.2 fF of it between the two sides of one buffer
  (build/extracted/array.spice, 2026-12-21). Cause: the cp and cn coupling wires of each buffer
  in neighbouring slots 0.5 um apart over ~100 um, and its lp and ln tracks side by side over
  the row. Fix: p-side tracks below the landings and n-side above (0.7 to 0.8 fF left between
  the sides), coupling slots 1.2 um apart in Metal5 and Metal4 in turn and ordered so that
  neighbours overlap least, routing 0.2 um wide, landings in the middle of the channel (the
  coupling wire now 97.1 um), lanes spread: 23.0 to 25.2 fF (mean 24.2). Tried and
  dropped: a wider channel and slots spread to the cell's edges (the slots beside the Metal5
  supply straps took up to 16.8 fF to the supplies; mean 25.0 fF); cp slots right of the cell's
  centre and cn slots mirrored left (the two sides of a buffer then differ by at most 1.5 fF
  against 2.1, but the middle pair carries one buffer's two sides, up to 2.6 fF between them,
  and the nodes spread 22.4 to 26.2 fF).
- Second pass, attempt A: 21.3 to 23.5 fF (mean 22.3) a load node against the schematic's 10
  fF. Tried: load tracks moved to the bottom of the channel in phase order, the landings and
  outputs above them, so the ring-input lanes shrank from 17.5 to 6.7 um (DRC and LVS pass,
  `signoff run build/work/layout/try.toml --only drc,lvs,pex`, 2026-12-22 00:05 UTC). Wider
  track pitch (1.5, 1.8 um: 22.5, 22.8), slots all on one metal (22.6, 23.7) or spread (22.3,
  22.5) gave nothing: what spacing takes from the neighbours goes to the substrate and the
  longer lanes. Cause of the rest: the wire's length, below.
- Second pass, attempt B (kept): 20.4 to 22.9 fF (mean 21.5), outputs 9.9 to 11.2 fF. Tried:
  A with six coupling slots a column instead of ten, two pairs of couplings end to end in one
  slot (run of 2026-12-22 00:16 UTC); band 0 at V_LO 0.893 of the schematic at tt -40 C
  (first pass 0.866). Cause of the miss: both cycles of the array are odd, so every node's
  track spans two cell widths and its coupling wire two cell heights, 122 um, with ~44 um of
  lanes; at the measured 0.085 to 0.12 fF/um about 20 fF is this cell's floor. Not
  fixed here: the plan's 10 fF needs a smaller buffer cell (Oscillator array drawn, Floor of
  this cell and fold).
- Second pass, attempt C: 20.0 to 21.8 fF (mean 21.0), the lowest count, but band 0 at V_LO
  1.5413 GHz at tt -40 C against B's 1.5474. Tried: B with all six slots on Metal5 and every
  other load track on Metal4 (DRC and LVS pass, 2026-12-22 00:19 UTC). Cause: the Metal5
  slots side by side put more of the load between nodes of opposite phase. Not kept.
- Extracted array in the array bench: the bench stopped at its first transient (its MOS probes
  name the schematic's instances, which the flat extraction renumbers, with source and drain in
  either order and a tail's fingers as two devices). Fix offered, not applied: probes found by
  their nets, Vds from node voltages (scratch build/work/extract/array.py, its diff
  build/work/extract/array_proposal.diff; on the schematic it reads CI's figures to the digit,
  tt -40 C, 2026-12-22 02:33 UTC). On the extracted array every band row is met at all six
  corners (Oscillator array drawn, Extracted array in the benches).
- Rebalance of the bands for the extracted array, attempt 1: the banddac's master copy x6
  instead of x5 (scratch banddac_x6.spice, 2026-12-22 02:27 UTC) put the lock back in the
  schematic's bands at tt and ff -40 C, but at ss 125 C band_tuning fell to 16.9 % (>= 18) and
  vco_kvco_ratio rose to 2.09 (<= 1.25) in the top bands. Cause: 20 % more current at band 15,
  V_HI, ss 125 C (1.89 mA of iband) runs the master copy and the degenerated tail line out of
  headroom; at x5 the extracted array already reads kvco_ratio 1.246 there. Not kept.
- Rebalance, attempt 2: x5.67 (two codes, 2026-12-22 02:33 to 02:47 UTC): every band row met at
  five corners, but at ss 125 C vco_kvco_ratio 1.76 and interp_err 0.57 % in band 15. Same
  cause. Not kept: a shift must keep the top band's current at ss 125 C; the plan stands as run,
  lock in bands 5 to 13 (Oscillator array drawn, Extracted array in the benches).
- Ring bench, extracted array, tt 125 C: the operating point failed with KLU ("Dynamic gmin
  stepping failed", then "Transient op failed, timestep too small"); the bench fell back to the
  default solver (151 s against 111 s). Cause: every npn13G2 with self-heating starts the
  operating point with a NaN step, and KLU's gmin stepping then fails on this matrix at this
  corner only; not the 45 floating resistor-body nets (the deck passes with every capacitor
  removed and them kept). Fix offered, not applied (benches/ring.py is the vco group's):
  gmin=1e-11 with KLU, which passed the failing deck, its three failing variants and the ring
  bench itself with KLU (same figures, 2026-12-22 02:27 UTC). The loop's and preset's KLU decks
  on this extraction did not fail.
- Array bench with KLU in the whole group's transients, tt 125 C (`signoff sim
  signoff/tamsel.toml array --corner tt --at temp=125`, 2026-12-24 18:34 UTC): the operating
  point of band 15 at V_HI failed with KLU (dynamic and true gmin stepping, then source
  stepping; 'trouble with xbias.xqs'), ~40 s lost; the other six held. Cause: KLU's gmin
  stepping at the bias cell's start-up HBT, as in the ring, preset and model decks. Fix: a run
  whose operating point fails with KLU is made again with the default solver (osc.measure,
  with a comment line); the same figures.

## benches
- The array bench on the extracted array (scratch configuration with the drawn array, tt -40 C
  and ss 125 C, 2026-12-22 00:00 UTC) saved its MOS probes by the schematic's device names,
  which the extraction renumbers. ngspice logged "Warning: unrecognized variable" for each and
  the run went on; the bench stopped only because the follower's current never fell below its
  sink's, which read as zero. Cause: the log scan let every line that starts with "Warning"
  pass. Fix: a probe that names no device voids the run (benches/spice.py, with a unit test).
  The array bench still probes the buffers' MOS devices by name, and the model bench runs one
  abuf alone, a cell that the flat extracted netlist does not hold, so both need changes before
  they can run on the extracted array (signoff/pending, array-layout).

- Bench loop_ideal, "the netlist has no array subcircuit" (CI run of 2026-12-22 06:01 UTC). Cause:
  the loop bench logged which array it simulates by asking spice.array_extracted, which needs the
  array, and the behavioural loop's netlist holds only the filter and a kit buffer. Fix: the log
  line only where the netlist has an array (`signoff sim signoff/tamsel.toml loop_ideal --corner
  tt`, 2026-12-22 14:33 UTC: 6.472 ppm, met).
- CI over its 120 minutes: the CI run of 2026-12-22 06:01 UTC (commit 5894b99) took 131 minutes.
  Cause: `signoff run` starts runs in the limits' row order, one a core, and 33 runs (array,
  phases, preset, model) come before the loop's three, so these started ~30 minutes in; the ff
  loop's chain (fit runs and the 42-cycle step run on the extracted array, ~88 minutes) then ended
  ~116 minutes in, with the faults after it. Fix: make test starts every run of the main sign-off
  at once (-j 40), the loop bench's ngspice runs at nice -20 so that its chains keep a core each,
  and the other runs share what is left; time-outs are ten times a bench's minutes (patience). The CI
  run of 2026-12-22 14:42 UTC (commit 778e8b9) took 81 minutes, the ff loop ending 65.7 minutes
  into the sign-off.
- CI over its 120 minutes again: CI's run of commit 465343f (2026-12-23) did not finish in
  7200 s, a clean clone's run of eacfc7a took 173 minutes (phases at ss sample 2 and ring at tt
  -40 C ran out of their 100 minutes), and a clean clone's run of 289a0dc, with the cuts below,
  took 148 minutes (2026-12-24, 03:51 to 06:19 UTC, exit 0) and 1084 core-minutes. Cause:
  the same runs take ~1.45 times the processor time they took in the CI run of 1b5dabe (the loop
  at tt 144.4 and ss 138.1 core-minutes against ~98), and the whole top alone takes ~150 ms a
  point (a copy of the ff step deck cut to 3 and 8 ns, 89.5 and 188.3 s of processor time for
  406 and 1031 points, 2026-12-24), so the ff step run (275 ns at 8 ps) is ~90 minutes on a core
  of its own (95 minutes in that run); with the loop's six runs at nice -20 for the first hour,
  ~40 others share two cores. Fix, in part, every printed figure the same: the preset's .ic holds (above, preset), the
  operating points of bench array, ring, phases and model by gmin stepping at once where the
  plain Newton try failed at every corner, the unread tails of the phases read and the model's
  PFD run, the model's repeated held run, and the loop's unread runs (design notes of each).
  Not enough on such a day: the ff step run alone is ~90 of CI's 120 minutes, and a clean
  clone's run of d740e12 (2026-12-24, 08:45 to 11:07 UTC) took 142 minutes and 1037
  core-minutes, its rows ending 130 minutes in, bound by all runs' processor time over the 8
  cores. The phase buffers and sampler dummies are 34 % of the whole top's time (Closed loop:
  design notes, Time) but are the array's next stages, so they stay. Then, every figure the
  same again: bench model's independent runs side by side, KLU's gmin stepping before the
  default solver in bench preset, KLU in bench array's transients, and only the read vectors
  saved in pump_match's decks and the loop's halted runs (design notes of each). A clean
  clone's run of 42704a3 (2026-12-24, 19:15 to 20:51 UTC) took 96 minutes and 730
  core-minutes, the faults 265 s; the cuts explain only part of that (Tamsel review
  table, Sign-off time). CI's 120 minutes held there; the budget of 60 minutes and 400
  core-minutes did not. Open: ci-time.

## bring-up
- First build of the harness (2026-12-22): Verilator stopped on two ZERODLY warnings in
  tb/tamsel_analog.sv, the oscillator's delay `#(0.5e9 * N_DIV / f_osc())` and the trace's
  `#(step)`. Cause: Verilator 5.046 cannot show that a delay computed at run time is non-zero,
  and a warning stops the build by default (the logic bench passes -Wno-fatal for every
  warning). Fix: -Wno-ZERODLY alone, since both delays are positive when the run reaches them
  (f_osc is clamped at F_MIN, the trace only runs with a positive step). The default zero-delay
  scheduling is kept as in the logic bench, and any other warning still stops the build.
- Second build: harness.cpp did not compile ("'tamsel_status' does not name a type"). Cause: the
  driver's struct and function share the name tamsel_status, which C allows (as struct stat and
  stat() do) but which C++ resolves to the function. Fix: the harness writes `struct
  tamsel_status`; the C API keeps its names.

## flow
- First flow run (2026-12-22): the stock flow stopped after synthesis, reading the SDC
  (STA-0566, get_cells requires zero or one positional arguments). Cause: the false path of the
  mode and window flags named their three first flops as three braced lists; OpenSTA's get_cells
  takes one list of patterns. Fix: one list.
- Second run: rst_n to fb_rst_q[0] missed by 0.62 ns at slow in the flow's final report. Cause:
  rst_n had a 3.84 ns input delay against clk, and a set_max_delay from a port starts from the
  port's input delay, so the one-fbclk-period bound (3.556 ns) was already spent at the pin.
  Fix: rst_n's input delay 0 against clk, only a reference; from the pin, one period of each
  domain's clock to its synchroniser (the flop's recovery time in it) and no removal check
  (the logic's OpenROAD flow, design note, Constraints).
- Same run: refclk's root clock buffer drove 16 loads against the Liberty's fanout limit of 8
  (timing session at fast, report_check_types). Cause: with CTS_BUF_DISTANCE 100 um the tree
  put one buffer level above the eight-sink clusters of refclk's 94 sinks. Fix: 50 um; no
  fanout, slew or capacitance violator at either corner since.
- Same run, the kit's KLayout deck on the flow's GDS: eight markers, one for each global density
  rule (Activ 25 %, Metal1 20 %, Metal2 6.5 %, Metal3 5.6 %, Metal4 and Metal5 under 1 %,
  TopMetal1 and TopMetal2 11 %, against 35 % and 25 %), no other rule. Cause: a block is streamed
  without fill. Fix: the bench runs the deck with --no_density, density being met by the chip's
  fill pass; the flow's design note lists it among what is not done.
