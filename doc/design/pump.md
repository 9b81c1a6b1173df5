# Pump group: bias, cp, lpf, vhold, wincmp, lvlup, lvldn

First cuts for issue 2 (Tamsel architecture, Blocks and ports; Loop and noise budget; design
review R2, R3). Every size cites a line of the gm/ID tables under build/tables/ beside the device;
this page gives the reasoning that ties them together, the measured figures with the runs that
made them, and what is still open. The bench is `pump` (benches/pump.py, rows in
signoff/pump.toml); benches/window.py measures the V_CTRL window for the other groups' benches.

## bias

- **Beta-multiplier** (MN1, MN2 = 4 x MN1, RS rppd): 20 uA a branch at tt. hv NMOS at L=2u,
  gm/ID 8 (W=16u); hv PMOS mirrors at L=2u, gm/ID 6 (W=28u), whose gds/ID of 0.011 keeps the
  eight outputs within ~1 % over the consumers' 0.7 to 1.2 V diode levels without cascodes.
  RS was trimmed in simulation (20.8 um of rppd, ~5.5 kOhm). The current follows the
  multiplier's 1/(mu R^2): 15 uA at ss -40 C to 28 uA at ff 125 C (PTAT-like); the consumers
  that need an exact current take it from vref (the pump) or from their own ratios.
- **Start-up**: a weak PMOS holds node x high while no current flows; x pulls vbp down through
  MNK until a copy of MN1 pulls x low. Each ib output sources 20 uA at tt 27 C (19.6 uA, scratch
  run); the range over the runs is in the table (ib_ua_min). bias_en (1.2 V) is shifted by an lvlup; low holds every
  gate line off.
- **vref**: a current-mode (Banba) bandgap. Each branch carries VBE/RB + VT ln 8 / RA; a third
  copy into R3 gives vref = (R3/RB) VBE + (R3/RA) VT ln 8. All three resistors are rppd, so the
  pump's Icp = 4 vref / R_k times the filter's R is vref times a ratio of rppd (R3). The npn13G2
  at 3 to 5 uA has a VBE slope of only -1.2 mV/K (simulated), so RB/RA = 6.4, not the ~10 of a
  silicon diode. vref ~0.40 V keeps the pump's reference below 0.5 V.
  Measured (scratch DC temperature sweep, 2026-12-20): 0.398 V at tt, 0.394 to 0.402 V over
  tt/ss/ff from -40 to 125 C.
- The core PMOS run at Vsg ~1.7 V (W=1.3u, L=2u) so that the amplifier's output sits near its
  own balanced level; with the first sizing (gm/ID 7) the single-stage amplifier lacked the gain
  to swing there (doc/failures.md).
- **Bandgap start-up**: QS copies Q1's current into a PMOS mirror; below ~0.7 uA (the PTAT share
  is 2 to 3.3 uA when running) an inverter turns on a kick NMOS on vbg. It starts 50 to 100 ns
  after bias_en at every corner and end (scratch transient from a supply ramp).
- The HBTs run with selft=0 (the kit's self-heating switch): at these currents the rise is far
  below 1 mK.
- Tool fact (seen here, for the notes): at 125 C ngspice-45 falls back to gmin stepping at every
  point of a .dc sweep that contains an npn13G2 (one diode-connected device at 5 uA is enough;
  the log says 'The temperature limiting function received NaN'), with selft 0 or 1; a
  transient solves the same circuit normally. The window and pump sweeps are therefore slow
  transient ramps; any bench that includes the bias block should avoid long .dc sweeps at 125 C.
- vbn_ph: the outputs group's phbuf is capacitively coupled and takes no bias, so the ninth
  output is not fitted; vbn_ph sits at vss through its diode. Power: 0.43 to 0.87 mW over the
  runs (the nine outputs' currents included).

## cp

- **Reference**: a symmetrical OTA (hv PMOS pair at gm/ID 12, 20 uA tail, one high-impedance
  node g with 1 pF) holds the selected tap of an rppd string at vref; the follower MNR (40u/0.9u)
  forces I_r = vref/R_k into tap k through a force tree of pass gates, and the OTA senses tap k
  through a separate tree (Kelvin), so no switch resistance enters I_r and MNR's source stays
  near 0.45 V at every code. (A first version ran the current through the whole string: MNR's
  source rose to 1 V at code 7 and, with the hv body effect, its gate to 2.04 V, near the OTA's
  ceiling.) R_k = 15.9 kOhm x 1.1425^(4-k): Icp = 4 I_r = 100 uA x 1.1425^(k-4).
- **Mirrors**: wide-swing cascodes (each bottom device's gate on its cascode's drain) with units
  of 28u/0.8u PMOS (gm/ID 8 at 25 uA) and 8u/0.9u NMOS; 1:4 into the up source and down sink.
  Cascode gates from ib through a 9u/2u PMOS diode (vpc) and a 3u/2u NMOS diode (vnc).
- **Switches**: current steering (12u PMOS pair, 6u NMOS pair) between out and a dump node held
  near mid-rail by a 2 x 50 kOhm divider and 2 pF: the two dump currents cancel there, so only the
  mismatch loads the divider. The drive is NAND(pulse, en), then an inverter and an always-on
  transmission gate (equal delays) and a last inverter each, skewed to turn its switch on fast
  and off slowly, so each pair makes before it breaks (break-before-make on the down side gave
  -109 ps of static offset at tt).
- up and dn arrive at 2.5 V from the top netlist's two lvlup instances; icp2:0 and cp_en are
  shifted inside. cp_en low steers both pairs to the dump and turns the OTA, follower and mirrors
  off (tri-state: at most 0.06 nA, ff 125 C).

## lpf

R: rppd 2u x 46u (~6.0 kOhm). C1: four 89.5 um squares of cap_cmim (~48 pF), C2: 32.6 um square
(~1.6 pF). As simulated (AC at 1 MHz): 5.98 kOhm / 48.1 pF / 1.60 pF at tt; the rppd and MIM
corners move them by -10 % (ff, bcs) to +10 % (ss, wcs).

## vhold and the window

- **Thresholds are ratios of vdda** (one rppd string of 50 units): v_lo 0.34, V_A 0.42, V_MID 0.50,
  V_B 0.58, v_hi 0.66 of vdda (0.85, 1.05, 1.25, 1.45, 1.65 V at 2.5 V). Why not vref: the window
  guards the pump's compliance, whose top edge is two PMOS below vdda and moves with it, and
  V_MID is the specification's mid-rail; one string keeps the five levels in order with no
  reference error and is valid as soon as vdda is. At ss (2.375 V) the window is 0.806 to
  1.569 V; the pump's compliance holds it with 126 mV to spare at ss -40 C, the tightest of the
  six runs below.
- **benches/window.py** measures the window with slow transient ramps of V_CTRL (a coarse one,
  then triangles at 20 mV/us around each flip, the up and down flips averaged) and V_A, V_B as
  vhold holds them (DC, hold high). The array and loop benches import it (`window.measure()`).
- **hold_sel**: 00 V_MID, 01 V_A, 10 V_B, 11 V_MID. A two-level transmission-gate mux picks the
  level into a two-stage buffer (hv NMOS pair, PMOS mirror, 160 uA PMOS common-source output,
  Miller 1 pF + 2 kOhm), which drives vctrl through a transmission gate and senses vctrl past it
  (first cut sensed its own output: V_CTRL lagged by up to 70 mV through the gate's ~1.5 kOhm
  while C1 charged). vc1 is driven through a second gate and 6 kOhm, which with the filter's own R
  sets C1's time constant to ~170 ns and keeps the buffer's current below ~140 uA.
- hold low: both gates open, the buffer's bias is off and its output pulled to vss.

## wincmp, lvldn

Two continuous-time comparators, no hysteresis (the flags only set status): a PMOS pair for v_lo
(~0.85 V is below an NMOS pair's range) and an NMOS pair for v_hi (~1.65 V is above a PMOS
pair's range at 2.375 V), each into a common-source second stage at the mirror's density and an
lvldn (hv inverter on vddd, then lv inverter). vc_lo is high while V_CTRL < V_LO, vc_hi while
V_CTRL > V_HI. 0.09 to 0.19 mW over the runs.

## lvlup

Cross-coupled hv shifter: lv inverters drive two 10u hv NMOS at Vgs 1.2 V against 0.8u/0.5u
cross-coupled PMOS; the output follows ob, the node the NMOS pulls down when the input rises,
through three inverters. The NMOS-driven edge is the faster (270 to 560 ps over the runs) and
the PMOS-driven one the slower (540 to 1160 ps), so a pulse comes out stretched, never
shortened: a 150 ps pulse passes at every corner and end (382 to 542 ps out). up and dn use
matched instances, so both are stretched alike.

## Measured (bench pump)

Run: `signoff sim signoff/tamsel.toml pump --corner tt,ss,ff -j 2`, schematic, 2026-12-20
(each corner at both temperature ends, as the rows' `at` asks). All 23 rows of
signoff/pump.toml were met in all six runs. Plot: doc/plots/pump_currents.png (up and dn
currents over V_CTRL, codes 0, 4 and 7, the window's edges as grey lines; tt, -40 C, same run).
icp_r_v spreads 0.5926 to 0.6028 V, -0.9 % to +0.8 % of its 0.5979 V at tt 27 C (a scratch run
of the same bench outside signoff, 2026-12-20), against R3's +-5 %.

| figure | tt -40 C | tt 125 C | ss -40 C | ss 125 C | ff -40 C | ff 125 C |
|---|---|---|---|---|---|---|
| v_lo_v | 0.8483 | 0.8486 | 0.806 | 0.8062 | 0.8907 | 0.891 |
| v_hi_v | 1.651 | 1.651 | 1.569 | 1.568 | 1.734 | 1.734 |
| v_mid_v | 1.25 | 1.25 | 1.187 | 1.187 | 1.312 | 1.312 |
| v_a_v | 1.05 | 1.05 | 0.9971 | 0.9972 | 1.102 | 1.102 |
| v_b_v | 1.451 | 1.451 | 1.378 | 1.378 | 1.523 | 1.523 |
| v_mid_held_v | 1.25 | 1.25 | 1.188 | 1.188 | 1.313 | 1.313 |
| window_v | 0.8031 | 0.8025 | 0.7628 | 0.7622 | 0.8433 | 0.8428 |
| vref_v | 0.3984 | 0.3971 | 0.3956 | 0.3947 | 0.4018 | 0.4002 |
| ib_ua_min | 17.16 | 24.52 | 14.98 | 21.45 | 19.91 | 28.41 |
| bias_mw | 0.5197 | 0.7127 | 0.4324 | 0.5938 | 0.6308 | 0.865 |
| lpf_r_kohm | 5.925 | 6.098 | 6.513 | 6.705 | 5.336 | 5.491 |
| lpf_c2_pf | 1.604 | 1.605 | 1.764 | 1.765 | 1.445 | 1.446 |
| lpf_c1_pf | 48.11 | 48.14 | 52.92 | 52.95 | 43.31 | 43.33 |
| icp_ua_c0 | 59 | 57.35 | 53.25 | 51.81 | 66.06 | 64.23 |
| icp_ua_c1 | 67.4 | 65.51 | 60.84 | 59.18 | 75.47 | 73.37 |
| icp_ua_c2 | 77.04 | 74.86 | 69.53 | 67.63 | 86.27 | 83.84 |
| icp_ua_c3 | 88.11 | 85.59 | 79.51 | 77.32 | 98.68 | 95.86 |
| icp_ua_c4 | 100.9 | 97.92 | 90.99 | 88.44 | 113 | 109.7 |
| icp_ua_c5 | 115.5 | 112.1 | 104.2 | 101.2 | 129.5 | 125.6 |
| icp_ua_c6 | 132.5 | 128.5 | 119.4 | 116 | 148.6 | 144 |
| icp_ua_c7 | 152.2 | 147.4 | 137.1 | 133 | 170.7 | 165.3 |
| trim_ratio | 2.58 | 2.57 | 2.574 | 2.566 | 2.585 | 2.574 |
| trim_step_max_pct | 14.85 | 14.72 | 14.75 | 14.65 | 14.93 | 14.78 |
| trim_step_min_pct | 14.25 | 14.23 | 14.24 | 14.23 | 14.25 | 14.23 |
| pump_mw | 0.5982 | 0.6785 | 0.5003 | 0.5677 | 0.7211 | 0.8185 |
| icp_r_v | 0.5975 | 0.5971 | 0.5926 | 0.593 | 0.6028 | 0.6024 |
| cp_compl_lo_v | 0.6142 | 0.6034 | 0.6797 | 0.5926 | 0.5444 | 0.6175 |
| cp_compl_hi_v | 2.112 | 1.979 | 1.986 | 1.856 | 2.235 | 2.096 |
| cp_mismatch_pct | 0.5886 | 0.3511 | 0.4879 | 0.2604 | 0.6668 | 0.4156 |
| cp_compl_margin_mv | 234.1 | 245.2 | 126.2 | 213.6 | 346.3 | 273.5 |
| cp_offset_ps | -17.05 | -14.57 | -4.624 | -3.309 | -25.72 | -23.48 |
| cp_gain_pct | 91.34 | 102.6 | 120.9 | 132.2 | 82.02 | 86.35 |
| cp_off_leak_na | 1.1e-06 | 0.04822 | 1.0e-06 | 0.04314 | 3.8e-05 | 0.0587 |
| wincmp_mw | 0.1099 | 0.1549 | 0.09032 | 0.1279 | 0.1349 | 0.1896 |
| lvlup_rise_ps | 339.7 | 431.4 | 461.4 | 557 | 267.3 | 348.9 |
| lvlup_fall_ps | 675.9 | 918.2 | 885.7 | 1159 | 535.8 | 745.8 |
| lvlup_pulse150_out_ps | 427.2 | 541.9 | 382.3 | 427.7 | 411 | 513.5 |
| lvldn_rise_ps | 57.83 | 75.78 | 71.45 | 93.34 | 47.88 | 62.95 |
| lvldn_fall_ps | 238.6 | 226.3 | 387.1 | 319.3 | 162.3 | 170 |
| hold_start_us | 0.3697 | 0.445 | 0.4892 | 0.5523 | 0.2927 | 0.3641 |
| hold_settle_a_ns | 90.41 | 118 | 111.5 | 152.3 | 75 | 94.1 |
| hold_settle_b_ns | 183.2 | 209.8 | 273.1 | 279.6 | 130.5 | 160.6 |
| hold_count_err_mv | 0.3087 | 0.3712 | 0.5465 | 0.584 | 0.1851 | 0.2394 |
| release_drift_mv_per_us | 0.08296 | 0.1488 | 0.1238 | 0.233 | 0.04717 | 0.09635 |
| release_step_mv | 0.3122 | 0.472 | 0.2907 | 0.4842 | 0.3359 | 0.4881 |
| sim_points, ms_per_point | 22126, 7.9 | 22126, 5.5 | 22127, 8.6 | 22123, 5.2 | 22121, 5.6 | 22127, 4.9 |

## Open problems

- The PFD-pump gain for a 100 ps lead (cp_gain_pct) is 82 % (ff -40 C) to 132 % (ss 125 C) of
  Icp. Cause: lvlup's slow edge starts from a level that depends on the pulse width (its
  cross-coupled PMOS is still fighting when the pulse ends), so dW_out/dW_in is 1.0 to 1.6 near
  the PFD's 0.3 to 0.4 ns pulses (scratch sweeps of lvlup alone). A stronger PMOS (1.2u/0.4u)
  makes it ~1.0 at tt and ff, but then a 150 ps pulse no longer passes at ss. This is the
  group's main open problem: the gain trim measures Kvco only, so the bandwidth row (model) will
  see this spread unless the model takes the measured gain, or a better shifter removes it.
- lvlup is slow: 270 to 560 ps on its fast edge and 540 to 1160 ps on its slow one
  (lvlup_rise_ps, lvlup_fall_ps). A shifter with both edges NMOS-driven, or a biased
  differential stage, would fix this and the gain above.
- The pump's static offset (cp_offset_ps) is -3 to -26 ps over the runs: the up and dn switch
  drivers still differ. No row binds it.
- The held V_CTRL settles to 2 mV in 75 to 152 ns after V_MID -> V_A and 130 to 280 ns after
  V_A -> V_B (0.4 V), longer than the 16 settle cycles (102 ns); the mean error over the
  256-cycle count is 0.19 to 0.58 mV (hold_count_err_mv, row <= 2 mV), well under a count
  (0.39 % ~ 14 mV at 0.7 GHz/V).
- The largest trim step is 14.93 % (ff -40 C) against the row's 15 %: the steps grow slightly with
  the code (14.2 to 14.9 %); the string could be refitted for 14.3 % average with the range
  still >= 2.5:1.
- No mismatch (Monte Carlo) run yet: the bandgap's amplifier offset and the up/dn mirrors'
  mismatch are not in these figures.
- The bias currents are PTAT-like (15 to 28 uA over corners and temperature); the consumers'
  designers should check their blocks at those ends.
