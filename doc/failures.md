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
