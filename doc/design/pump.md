# Pump group: bias, cp, lpf, vhold, wincmp, lvlup, lvldn

The pump group's blocks (Tamsel architecture, Blocks and ports; Loop and noise budget; design
review R2, R3, R12, R13). Every size cites a line of the gm/ID tables under build/tables/ beside the device;
this page gives the reasoning that ties them together, the measured figures with the runs that
made them, and what is still open. The benches are `pump`, `pump_pulse` and `pump_offset`
(benches/pump.py, rows in signoff/pump.toml); benches/window.py measures the V_CTRL window for the other groups'
benches.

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
- **Divider references**: ib_div0..2 are copies of the bandgap core's branch current (gate on
  vbg, 3.55u/2u against the core's 1.3u/2u), vref / R3 ~ 7.5 uA scaled to ~20 uA: it holds over
  temperature (19.9 to 20.0 uA at tt from -40 to 125 C; 18.0 at ss, 22.2 to 22.4 uA at ff, with
  the rppd sheet), so the dividers' power and swing hold too (design review R15; fbpath bench,
  div_ib_ua). The other outputs copy the beta-multiplier.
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
  Cascode gates from ib through a 9u/8u PMOS diode (vpc) and a 3u/8u NMOS diode (vnc).
  These two lines and the PMOS diode bp (7u/2u: the OTA's tail, the dump buffer's folding
  sources and tail) carry 5 uA each, a quarter of ib, at the density of the 20 uA diodes they
  replaced (9u/2u, 3u/2u, 28u/2u), so each gate voltage stays within ~20 mV of its old
  level. vpc and vnc are long rather than narrow: a 0.75u/2u vnc diode read 50 mV
  low at tt -40 C (a narrow-width effect) and took 180 mV of the down sink's compliance. The
  lines only set gate voltages, and at 20 uA they took 60 uA of the pump's ~220 uA of overhead
  (pump_power; attempt 2, doc/failures.md).
- **Switches**: current steering (12u PMOS pair, 6u NMOS pair) between out and a dump node. The
  drive takes the shifted pulse (ul, dl) through a buffer of fan-out 2, then an inverter and an
  always-on transmission gate (equal delays) and a last inverter each, skewed to turn its
  switch on fast and off about four times slower (4u NMOS against a 3u PMOS on the up side,
  8u PMOS against a 1u NMOS on the down side), so each pair makes before it breaks
  (break-before-make on the down side gave -109 ps of static offset at tt). The skew trades
  the offset at ss against ff: weaker slow devices move it negative at ff -40 C, stronger
  ones positive at ss 125 C (Design failures, pump, attempt 3).
- **Dump buffer** (design review R13): the dump follows out (V_CTRL) through a unity-gain
  buffer, so that a switch pair splits its current the same way at every V_CTRL and the charge
  a cycle does not move across the window. The first cut held the dump near vdda/2 with two
  50 kOhm and 2 pF, and the static offset swung from +0.22 ns at V_LO to -0.26 ns at V_HI. The
  buffer has NMOS and PMOS input pairs side by side (5 uA a side: an NMOS pair alone stops near
  1 V, a PMOS pair alone near vdda - 1.2 V at ss -40 C, and the window is 0.81 to 1.73 V over
  the corners), a folded cascode on the pump's own vpc and vnc lines, and a class-AB output: a
  floating pair between the output devices' gates sets ~20 uA idle through replica stacks, and
  either device gives ~200 uA, so that the dump holds with a whole Icp steered into or out of
  it (one input held high; a class-A buffer let the dump run into the rail there). 1 pF Miller
  caps on each output gate and the 2 pF dump cap; the buffer settles a static Icp step in
  ~30 ns (scratch run, tt).
- **up and dn shifting** (design review R13): up and dn come straight from the pfd at 1.2 V and
  are shifted inside cp with both edges NMOS-driven, so that no edge waits on a PMOS that had
  to win against an NMOS, and no edge starts from a level that the pulse's width left behind.
  One 2.5 V node a side (nu, nd; low while the pulse is on):
  - set: an 8u hv NMOS with its gate on vddd and its source on nand(up, cp_en) pulls nu down
    for as long as up is high (~0.36 mA at Vgs 1.2 V);
  - reset: a lv one-shot (a nand, a two-nand latch and two long-L inverters) pulls the source of
    a second 8u NMOS low for ~0.45 ns after up falls, whatever the pulse's width; that NMOS
    pulls urb down against a 1u/0.8u restore, and urb turns on a 4u PMOS that pulls nu up. The
    window then closes, urb is restored and the PMOS is off long before the next set;
  - hold: a 0.5u/0.8u PMOS whose gate is up itself (1.2 V): ~20 uA holds nu high while up is
    low, ~4 uA against the set while up is high, so the state is defined at DC with no latch
    (a latch whose only definition was its own state gave the operating point its metastable
    solution, Design failures, pump, attempt 1), and a held-high input costs ~10 uW.
  The set starts on the rail (nu held high since the last reset) and the reset's window and
  node start from their rest levels (restored for most of a period), so both edges are timed
  from the input's edges alone: nu is the input widened by the reset's extra stages (~85 ps at
  tt -40 C, Overlap below), not by an amount that depends on the width. ul and dl, the up and
  dn pulses at 2.5 V (active high), are nu and nd inverted. cp_en enters the lv nands, so it
  no longer needs an lvlup inside cp. lvlup keeps the slow control bits, for which its 150 ps
  row stands; it carries no timing.
- **Enable** (design review R12): the reference, OTA, mirrors and dump buffer stay biased while
  cp_en is low; cp_en only steers both pairs to the dump (tri-state) and resets nothing, so the
  currents are within 2 % of their final values ~0.6 to 1.2 ns after cp_en (cp_en_settle_ns).
  icp2:0 are shifted inside by lvlup; cp_en gates up and dn in the lv nands of the shifters.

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
- **benches/window.py** first takes V_A, V_B and the string's v_lo and v_hi taps as vhold holds
  them (DC, hold high). A fast ramp of V_CTRL over the whole range (2 us) then checks that each
  flag flips once, and triangles of +-30 mV at 20 mV/us around each tap give V_LO and V_HI, the
  up and down flips averaged (the comparators lag ~0.2 us, ~3.5 mV at that rate). Steps of up
  to 10 ns give the same window as the first version's 2 ns steps within 0.1 mV (tt -40 C and
  ss 125 C) in ~18 s against ~70 s. The array, loop, model and preset benches import it
  (`window.measure()`).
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

Cross-coupled hv shifter for the control bits (icp, bias_en, hold and hold_sel): lv inverters drive
two 10u hv NMOS at Vgs 1.2 V against 0.8u/0.5u cross-coupled PMOS; the output follows ob, the
node the NMOS pulls down when the input rises, through three inverters. The NMOS-driven edge is
the faster (270 to 560 ps over the runs) and the PMOS-driven one the slower (540 to 1160 ps), so
a pulse comes out stretched, never shortened: a 150 ps pulse passes at every corner and end.
It no longer carries up and dn: its slow edge started from a level that depended on the pulse's
width, so the PFD-pump gain moved 82 to 132 % of Icp (runs of 2026-12-20). up and dn are now
shifted inside cp (cp, above), and lvlup's speed binds nothing that needs timing. The pump's
cp_en no longer goes through it either (cp, Enable).

## Measured (benches pump_pulse and pump_offset)

Run: `signoff sim signoff/tamsel.toml pump pump_pulse pump_offset fbpath --corner tt,ss,ff
--out build/pump/final -j 2`, schematic, 2026-12-23, 00:29 to 00:46 UTC (each corner at both
temperature ends, two runs side by side), with the shifters of cp (up and dn shifting, above)
and the pfd's one-buffer reset delay (Tamsel fbpath group notes, pfd). All six rows of the PFD
and pump (offsets at V_LO, V_MID and V_HI, gain least and largest, start after cp_en) are met
in all six runs. Through the real pfd (clocks from kit buffers at 156.25 MHz), the pump's own
up/dn shifters, the mid code and the filter. Offsets are the charge a cycle with aligned
edges over Icp (net up positive); the gain is (Q(e) - Q(0)) over Icp e. The last column is
the run of 2026-12-21, 11:13 UTC (build/work/pump3/final) with the cross-coupled shifters and
the delay-gate reset, as its range over the six runs.

| figure | tt -40 C | tt 125 C | ss -40 C | ss 125 C | ff -40 C | ff 125 C | 2026-12-21 |
|---|---|---|---|---|---|---|---|
| icp_ua_c4 | 100.8 | 97.97 | 90.95 | 88.48 | 112.9 | 109.8 | same |
| cp_offset_vmid_ps | -10.89 | -5.577 | 3.313 | 9.219 | -21.33 | -16.28 | -24.67 to -0.09 |
| cp_offset_spread_ps | 0.5766 | 0.4692 | 0.8938 | 1.093 | 2.254 | 1.149 | 0.43 to 2.62 |
| cp_gain_m300_pct | 97.41 | 98.45 | 98.34 | 99.19 | 96.18 | 98.68 | 95.93 to 98.04 |
| cp_gain_m100_pct | 102.0 | 103.8 | 100.7 | 103.4 | 101.6 | 106.6 | 97.91 to 101.8 |
| cp_gain_m10_pct | 107.8 | 110.7 | 111.2 | 111.8 | 105.9 | 111.6 | 98.53 to 106.0 |
| cp_gain_p10_pct | 107.7 | 103.5 | 110.7 | 98.53 | 111.7 | 112.4 | 101.5 to 114.0 |
| cp_gain_p100_pct | 96.71 | 100.7 | 99.11 | 99.16 | 93.18 | 99.53 | 91.71 to 97.13 |
| cp_gain_p300_pct | 93.85 | 95.45 | 96.59 | 97.37 | 91.13 | 93.78 | 90.82 to 96.77 |
| cp_gain_min_pct, max | 93.85, 107.8 | 95.45, 110.7 | 96.59, 111.2 | 97.37, 111.8 | 91.13, 111.7 | 93.78, 112.4 | 90.82, 114.0 |
| cp_overlap_ns | 0.4927 | 0.543 | 0.6713 | 0.7227 | 0.371 | 0.418 | 0.5757 to 1.147 |
| cp_en_settle_ns | 0.7701 | 0.9733 | 0.9729 | 1.194 | 0.6275 | 0.8493 | 0.8165 to 1.67 |
| cp_offset_vlo_ps (pump_offset) | -9.645 | -6.808 | -4.164 | 0.3409 | -13.21 | -10.83 | -17.41 to -9.99 |
| cp_offset_vhi_ps (pump_offset) | -0.9289 | -2.665 | 14.95 | 11.07 | -16.71 | -14.34 | -12.0 to 10.46 |
| pump_pulse: points, ms a point, core-min | 5990, 16, 1.6 | 5497, 14, 1.3 | 5831, 15, 1.5 | 5357, 13, 1.2 | 6064, 14, 1.4 | 5619, 13, 1.2 | 3.4 to 5.5 wall min |
| pump_offset: points, ms a point, core-min | 2388, 31, 1.2 | 2224, 29, 1.1 | 2345, 33, 1.3 | 2183, 28, 1.0 | 2406, 30, 1.2 | 2259, 28, 1.1 | 2.3 to 3.5 wall min |

Against the run of 2026-12-21: both currents now flow 0.37 to 0.72 ns a cycle in lock, 34 to
39 % less at every corner and end (0.58 to 1.15 ns before); the offset at V_MID moved from -25
to 0 ps to -21 to +9 ps, and at V_LO and V_HI from -17 to +10 ps to -17 to +15 ps; the gain
over +-10 to +-300 ps stays within 91 to 112 % (91 to 114 % before); the pump starts within
0.6 to 1.2 ns of cp_en. The offset is now closest to its row at ff -40 C (-21.3 ps at V_MID
against -30 ps); it moves with the drive's skew, positive at ss and negative at ff (Switches,
above). The machine ran lighter than on 2026-12-21, so the costs are core-minutes as the bench
prints them, not the earlier wall minutes.

Fault cp_dump_from_fb (tests/faults/cp_dump_from_fb.patch: the dump buffer follows fb, ~0.4 V,
not V_CTRL; its hunk's line numbers moved with the shifters, the slip is the same), applied to
a copy of this tree: `signoff sim signoff/tamsel.toml pump_offset --corner tt --at temp=-40`,
2026-12-23, 00:46 UTC (build/pump/faultcopy/run): cp_offset_vlo_ps -557.3 and
cp_offset_vhi_ps -975.3, both rows missed (1 core-minute). On 2026-12-21: -716.5 and -1133.8.

## Overlap of the two currents (design review R13)

cp_overlap_ns is the time in an aligned cycle at V_MID during which both out switches are
driven on (up's gate below vdda/2, dn's above): 0.37 ns (ff -40 C) to 0.72 ns (ss 125 C), 0.49
to 0.54 ns at tt (table above; 0.58 to 1.15 ns with the cross-coupled shifters). Where it comes
from, in aligned cycle 2 of the pump_pulse deck at tt -40 C (reading of the final run's
waveforms, build/pump/final/spec/pump_pulse/tt_temp_-40/cp_gain.raw, 2026-12-23 00:50 UTC),
against the same reading of 2026-12-21:

| stage | on (ps after ref) | off | width | 2026-12-21 |
|---|---|---|---|---|
| pfd up, dn (1.2 V, at vdd_logic / 2) | 349 | 740 | 391 ps: the reset | 450 ps |
| shifter nodes nu, nd (low = on, at vdda / 2) | 496 | 971 | 475 ps: +84 ps | ul, dl: 593 ps, +143 ps |
| ul, dl (at vdda / 2) | 602 | 1052 | 450 ps | - |
| out switch gates ugo, dgo | 761 to 787 | 1280 to 1296 | 493 to 535 ps | 750 to 763 ps |
| dump switches off (ugd, dgd) | 817 to 853 | 1216 to 1240 | 387 to 399 ps | 522 to 559 ps |
| reset window (uqn low) | 834 | 1296 | 462 ps | - |

The reset is the flip-flops' own reset-to-Q, the nand and one sg13g2_buf_1 (0.39 ns here,
0.30 to 0.57 ns over the corners and ends), 59 ps less than with the delay gate. The shifters
add a constant 84 ps (the reset's second NMOS and its PMOS against the set's one NMOS) instead
of 143 ps that grew for shorter pulses, and the drive keeps ~30 to 90 ps of make-before-break
at each end. What the switches need: the drive's stages have edges of 60 to 150 ps at tt into
the 12u and 6u switches, and the transfer stays linear only while every stage finishes its
swing inside the pulse; pulses cut to ~0.25 ns at tt (the pfd's outputs gated off at the reset
request) gave 105 to 176 % of Icp at +-10 ps, and no reset delay at all gave 126 % at ff
125 C (Design failures, pump, attempts 2 and 3). So the overlap is what this drive needs, not
the ~0.4 ns aimed for at every corner: 0.37 to 0.42 ns at ff, 0.49 to 0.54 ns at tt, 0.67 to
0.72 ns at ss. No row is added for cp_overlap_ns. The next cut is in the drive: fewer hv stages
between nu and the switches, or smaller switches with the same drop.

## Measured (bench pump)

Run: `signoff sim signoff/tamsel.toml pump pump_pulse pump_offset fbpath --corner tt,ss,ff
--out build/pump/final -j 2`, schematic, 2026-12-23, 00:29 to 00:46 UTC (each corner at both
temperature ends; two runs at a time). Every row of the bench is met in all six runs,
pump_power too: 0.66 to 0.96 mW against 1 mW (0.65 to 0.94 mW on 2026-12-21; the shifters'
hold PMOS takes ~4 uA while its input is held high, 8 to 17 uW here; attempt 1 of the dump
buffer read 0.74 to 1.10 mW). pump_mw is the deck with one side steered out and the other into
the dump, which the dump buffer feeds or drains with a whole Icp; pump_idle_mw (lock's state
between pulses, no row) reads 0.53 to 0.86 mW, as before. Every other figure reads as on
2026-12-21 to three or four digits (the cells' DC paths are unchanged). Plot:
doc/plots/pump_currents.png (up and dn currents over V_CTRL, dn to V_HI + 0.25 V, codes 0, 4
and 7, the window's edges as grey lines; tt -40 C of the run of 2026-12-21, `python
benches/pump.py --plot doc/plots/pump_currents.png RUN_DIR`; not redrawn, its figures are
unchanged). icp_r_v spreads 0.5924 to 0.6027 V, -0.9 % to +0.8 % of 0.5979 V at tt 27 C,
against R3's +-5 %. cp_off_leak_na is femtoamps when cold (5.4e-7 nA); the bench's as_printed
lets signoff judge it as printed.

| figure | tt -40 C | tt 125 C | ss -40 C | ss 125 C | ff -40 C | ff 125 C |
|---|---|---|---|---|---|---|
| v_lo_v | 0.8484 | 0.8486 | 0.8059 | 0.8062 | 0.8907 | 0.891 |
| v_hi_v | 1.651 | 1.651 | 1.569 | 1.568 | 1.734 | 1.734 |
| v_mid_v | 1.25 | 1.25 | 1.187 | 1.187 | 1.312 | 1.312 |
| v_a_v | 1.05 | 1.05 | 0.9971 | 0.9972 | 1.102 | 1.102 |
| v_b_v | 1.451 | 1.451 | 1.378 | 1.378 | 1.523 | 1.523 |
| v_mid_held_v | 1.25 | 1.25 | 1.188 | 1.188 | 1.313 | 1.313 |
| window_v | 0.803 | 0.8025 | 0.7628 | 0.7622 | 0.8433 | 0.8427 |
| vref_v | 0.3984 | 0.3971 | 0.3956 | 0.3947 | 0.4018 | 0.4002 |
| ib_ua_min | 17.16 | 19.86 | 14.98 | 17.97 | 19.91 | 22.22 |
| ib_ua_max | 20.02 | 24.52 | 18.1 | 21.45 | 22.4 | 28.41 |
| bias_mw | 0.5411 | 0.6778 | 0.4546 | 0.5691 | 0.6504 | 0.8163 |
| lpf_r_kohm | 5.925 | 6.098 | 6.513 | 6.705 | 5.336 | 5.491 |
| lpf_c2_pf | 1.604 | 1.605 | 1.764 | 1.765 | 1.445 | 1.446 |
| lpf_c1_pf | 48.11 | 48.14 | 52.92 | 52.95 | 43.31 | 43.33 |
| icp_ua_c0 | 58.98 | 57.36 | 53.24 | 51.83 | 66.05 | 64.25 |
| icp_ua_c1 | 67.38 | 65.53 | 60.82 | 59.2 | 75.46 | 73.39 |
| icp_ua_c2 | 77.02 | 74.89 | 69.51 | 67.66 | 86.25 | 83.87 |
| icp_ua_c3 | 88.08 | 85.63 | 79.48 | 77.35 | 98.65 | 95.91 |
| icp_ua_c4 | 100.8 | 97.97 | 90.95 | 88.48 | 112.9 | 109.8 |
| icp_ua_c5 | 115.5 | 112.2 | 104.2 | 101.3 | 129.4 | 125.7 |
| icp_ua_c6 | 132.4 | 128.6 | 119.4 | 116 | 148.5 | 144.1 |
| icp_ua_c7 | 152.1 | 147.5 | 137 | 133 | 170.6 | 165.4 |
| trim_ratio | 2.579 | 2.571 | 2.574 | 2.566 | 2.583 | 2.575 |
| trim_step_max_pct | 14.84 | 14.72 | 14.76 | 14.64 | 14.92 | 14.79 |
| trim_step_min_pct | 14.24 | 14.24 | 14.24 | 14.24 | 14.24 | 14.23 |
| pump_mw | 0.7776 | 0.8058 | 0.6575 | 0.6833 | 0.9276 | 0.9591 |
| icp_r_v | 0.5972 | 0.5974 | 0.5924 | 0.5932 | 0.6026 | 0.6027 |
| pump_idle_mw | 0.627 | 0.7146 | 0.5285 | 0.6022 | 0.7502 | 0.8562 |
| cp_compl_lo_v | 0.49 | 0.6412 | 0.5039 | 0.6379 | 0.4808 | 0.6425 |
| cp_compl_hi_v | 2.106 | 1.97 | 1.983 | 1.849 | 2.227 | 2.088 |
| cp_mismatch_pct | 0.4637 | 0.5758 | 0.3856 | 0.3797 | 0.5284 | 0.6945 |
| cp_compl_margin_mv | 358.4 | 207.4 | 302.1 | 168.4 | 409.9 | 248.4 |
| cp_off_leak_na | 5.447e-07 | 0.04822 | 5.966e-07 | 0.04314 | 3.789e-05 | 0.0587 |
| wincmp_mw | 0.1099 | 0.1549 | 0.09032 | 0.1279 | 0.1349 | 0.1896 |
| lvlup_rise_ps | 339.7 | 431.4 | 461.4 | 557 | 267.3 | 348.9 |
| lvlup_fall_ps | 675.9 | 918.2 | 885.7 | 1159 | 535.8 | 745.8 |
| lvlup_pulse150_out_ps | 427.2 | 541.9 | 382.3 | 427.7 | 411 | 513.5 |
| lvldn_rise_ps | 57.83 | 75.78 | 71.45 | 93.34 | 47.88 | 62.95 |
| lvldn_fall_ps | 238.6 | 226.3 | 387.1 | 319.3 | 162.3 | 170 |
| lvlup_delay_ps | 675.9 | 918.2 | 885.7 | 1159 | 535.8 | 745.8 |
| lvldn_delay_ps | 238.6 | 226.3 | 387.1 | 319.3 | 162.3 | 170 |
| hold_start_us | 0.3698 | 0.4414 | 0.4894 | 0.5509 | 0.2927 | 0.3626 |
| hold_settle_a_ns | 91.12 | 115.5 | 113.8 | 156.3 | 77 | 92.6 |
| hold_settle_b_ns | 181.7 | 203.4 | 268.4 | 274.6 | 132.4 | 157.1 |
| hold_count_err_mv | 0.3078 | 0.3699 | 0.5499 | 0.5868 | 0.1863 | 0.2403 |
| release_drift_mv_per_us | 0.08128 | 0.1377 | 0.1206 | 0.2339 | 0.03184 | 0.07681 |
| release_step_mv | 0.3064 | 0.4591 | 0.286 | 0.4788 | 0.3199 | 0.4681 |
| sim_points | 5642 | 5609 | 5633 | 5603 | 5639 | 5610 |
| ms_per_point | 14.57 | 15.85 | 14.87 | 17.34 | 17.89 | 13.47 |
| sim_runs | 13 | 13 | 13 | 13 | 13 | 13 |
| core-minutes | 1.4 | 1.5 | 1.4 | 1.6 | 1.7 | 1.3 |

## Mismatch samples (bench pump_match)

Bench pump_match (`benches/pump.py --match`) runs one fixed-seed mismatch sample a run. The
header of sample N takes the kit's mismatch sections and sets `.option seed=N`, as for the
phase spacing bench (Tamsel phase spacing bench notes, Mismatch samples): every device instance
draws its own threshold, mobility and size deviations, by the kit's own Pelgrom coefficients
(hv NMOS 7 mV um, hv PMOS 4.5 mV um for the threshold). A seed draws the same deviations at
every corner, so the nine runs below are three draws of each part, each at three corners.
Each deck of a run draws anew, so the window, the swept pump and the three offset channels are
separate parts. A run is:

- the window (benches/window.py) on the sample's comparators and vhold string;
- cp_match: one pump through codes 0, 4 and 7 in turn. For each code, up is steered out over
  a rising ramp of the output (0.4 V to vdd - 0.3 V in 2.5 us), then dn over a falling one
  (V_HI + 0.25 V down to 0.4 V). The mismatch over [V_LO, V_HI] and the compliance at code 7
  are then one pump's, as in one part (bench pump compares two pumps, which a nominal run
  allows). The falling dn ramp cancels the output node's capacitive current in up less dn;
- cp_offset: three pfd, pump and filter channels with aligned edges at V_LO, V_MID and V_HI,
  WARM + 2 cycles as in bench pump_offset, over cp_match's Icp at the mid code. Each channel
  is its own pfd and pump, so the three offsets are three parts, one a level.

The rows (signoff/pump.toml, pump_match_*) take the bounds of the nominal rows: offsets within
+-30 ps at V_LO, V_MID and V_HI, up/dn mismatch at most 3 %, compliance margin at least 0, V_MID
1.15 to 1.35 V, window at least 0.75 V. They run at all three corners at the corner's own
temperature, three samples each. The offset's nominal part is largest at ff (-24.7 ps at V_MID
on the earlier cells, -21.3 ps now; Measured above) and the window is narrowest at ss (12.8 mV
above its row), so tt alone would miss both. Three samples a corner is what CI's time allows
(Cost, below).

### Results

These samples are of the cells before the overlap cut (cross-coupled shifters, delay-gate
reset; up and dn shifting, above); the run on the present cells follows them.

Run: `signoff sim signoff/tamsel.toml pump_match outputs_match -j 1 --out build/mismatch/full`,
2026-12-22, 22:28 to 22:47 UTC, schematic, samples 1 to 3 at tt (27 C), ss (125 C) and
ff (-40 C). Mismatch is the worst of the window, at codes 0, 4 and 7 (in that order).

| corner | sample | V_LO (V) | V_HI (V) | V_MID (V) | window (V) | compliance margin (mV) | up/dn mismatch (%) | offset V_LO (ps) | V_MID | V_HI | Icp (uA) | core-min |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | 0.8452 | 1.654 | 1.250 | 0.8091 | 254.4 | 0.72, 0.76, 0.86 | -41.5 | -19.8 | -14.5 | 103.8 | 1.5 |
| tt | 2 | 0.8513 | 1.654 | 1.253 | 0.8029 | 289.3 | 3.36, 2.91, 2.55 | -21.5 | -28.2 | +5.7 | 99.5 | 1.6 |
| tt | 3 | 0.8446 | 1.654 | 1.249 | 0.8089 | 261.0 | 0.92, 0.80, 0.85 | -16.4 | -26.2 | +3.2 | 102.4 | 1.6 |
| ss | 1 | 0.8030 | 1.571 | 1.187 | 0.7684 | 192.0 | 0.60, 0.61, 0.64 | -40.5 | -11.3 | -26.1 | 90.7 | 1.5 |
| ss | 2 | 0.8090 | 1.572 | 1.190 | 0.7626 | 211.4 | 2.93, 2.55, 2.23 | -28.0 | -12.5 | +7.8 | 87.8 | 1.4 |
| ss | 3 | 0.8024 | 1.571 | 1.187 | 0.7685 | 191.3 | 0.78, 0.74, 0.90 | -9.4 | -27.7 | +0.1 | 90.3 | 1.9 |
| ff | 1 | 0.8874 | 1.737 | 1.312 | 0.8496 | 337.3 | 0.83, 0.87, 1.02 | -39.6 | -27.6 | -15.0 | 118.1 | 1.7 |
| ff | 2 | 0.8937 | 1.737 | 1.315 | 0.8432 | 382.0 | 3.73, 3.22, 2.88 | -19.7 | -37.9 | -2.5 | 112.5 | 1.7 |
| ff | 3 | 0.8871 | 1.736 | 1.312 | 0.8492 | 344.6 | 1.02, 0.83, 0.75 | -20.4 | -29.6 | -3.1 | 116.0 | 1.5 |

- **Window and compliance hold** in every run: V_MID 1.187 to 1.315 V, the window at least
  0.7626 V (ss sample 2, 12.6 mV above its row), the compliance margin at least 191 mV. The
  comparators' own offsets are small: a scratch deck of eight wincmp instances on ideal
  thresholds and 20 uA sources (tt, seeds 1 to 3, 2026-12-22 23:05 UTC) read V_LO offsets of
  -7.8 to +7.3 mV (sigma ~3.5 mV) and V_HI offsets of -8.8 to +9.3 mV (sigma ~4.5 mV). The
  window's 12.8 mV over its row at ss is therefore ~2.2 sigma of the two offsets together.
- **Up/dn mismatch misses its 3 %** in sample 2 at tt (3.36 %) and ff (3.73 %); ss sample 2
  reads 2.93 %. In those three runs code 0 is the worst code (the lowest current, the
  highest gm/ID). Scratch runs of the window and cp_match decks alone on the tt header,
  seeds 1 to 10 (2026-12-22 22:58 to 23:01 UTC; seeds 1 to 3 repeat the table's tt figures),
  read 0.60 to 5.77 %, three seeds of ten above 3 %; the signed mismatch at V_MID has a sigma
  of 2.2 % at code 4 and 2.6 % at code 0. By the kit's coefficients the down side's NMOS units (8u/0.9u, one against
  four) give ~2.3 % of it and the PMOS units (28u/0.8u) ~0.9 % on each side.
- **Offset misses** at V_LO in sample 1 at every corner (-41.5, -40.5, -39.6 ps: one draw of
  that channel's pump) and at V_MID at ff sample 2 (-37.9 ps); ff sample 3 reads -29.6 ps. V_HI
  stays inside (-26.1 to +7.8 ps). The offset is the nominal part (-13 to -25 ps at V_MID) plus
  the up/dn current mismatch times the time both currents flow in lock (0.58 to 1.15 ns,
  cp_overlap_ns): 3 % of mismatch is 17 to 35 ps.

Not fixed (the cells are as committed). The mismatch row needs larger mirror units: the same
scratch deck with the PMOS units at 56u/1.6u and the NMOS units at 32u/3.6u (four and sixteen
times the area at the same W/L; cascodes unchanged; 2026-12-22 23:01 to 23:05 UTC) read 0.19 to
1.77 % over seeds 1 to 10, sigma 0.6 % at code 4, and compliance margins of 362 to 397 mV
against 254 to 289 mV. The offset rows need that and more at ff: with the nominal -24.7 ps at
V_MID, 5 ps of room is ~0.8 % of mismatch at ff's 0.58 to 0.69 ns of overlap, so the nominal
offset must move toward zero or the overlap shrink (Open problems, first item), besides the
mirrors.

### On the present cells

Run: `signoff sim signoff/tamsel.toml pump_match -j 2 --out build/pump/match`, 2026-12-23,
00:47 to 00:57 UTC, schematic, the same seeds. A cell change redraws every instance after it,
so sample N is not the same part as in the table above. Three of the nine runs stopped in the
operating point of the pfds-alone deck that gives the offset deck its .nodeset lines ('Transient
op failed, timestep too small', tt sample 3, ff samples 1 and 2). That deck alone fails for some
seeds with either reset delay (tt, seeds 1 to 12: seed 3 with the buf_1, seeds 8 and 11 with
the dlygate4sd1) and holds in all the failed ones with `.options rshunt=1e12 klu` (scratch
copies, 2026-12-23 ~01:00 UTC), which the bench now takes. The nine runs on it
(`signoff sim signoff/tamsel.toml pump_match --corner C --samples 3 -j 3 --out
build/lead/pm_C`, C = tt, ss, ff, 2026-12-23 05:13 to 05:30 UTC) read the six of before
unchanged and the three that had stopped:

| corner | sample | window (V) | compliance margin (mV) | up/dn mismatch (%) | offset V_LO (ps) | V_MID | V_HI |
|---|---|---|---|---|---|---|---|
| tt | 1 | 0.8091 | 261.6 | 0.97 | -12.2 | -15.3 | +22.5 |
| tt | 2 | 0.8029 | 289.3 | 1.33 | -2.5 | +5.9 | -15.0 |
| tt | 3 | 0.8089 | 251.1 | 3.68 | +15.9 | +5.5 | -4.2 |
| ss | 1 | 0.7684 | 198.7 | 0.85 | -0.1 | -0.8 | +41.7 |
| ss | 2 | 0.7626 | 211.4 | 1.12 | +6.0 | +27.8 | -1.9 |
| ss | 3 | 0.7685 | 191.3 | 3.14 | +30.2 | +17.7 | +4.1 |
| ff | 1 | 0.8496 | 345.0 | 1.08 | -18.1 | -27.1 | +1.7 |
| ff | 2 | 0.8432 | 374.3 | 1.47 | -8.6 | -11.0 | -29.5 |
| ff | 3 | 0.8492 | 336.9 | 4.09 | +6.1 | -7.0 | -17.2 |

pump_match_window, pump_match_compliance, pump_match_v_mid and pump_match_offset_vmid are met
in all nine; pump_match_updn (tt, ss and ff samples 3), pump_match_offset_vlo (ss sample 3) and
pump_match_offset_vhi (ss sample 1) are missed and listed on signoff/pending.

The offset still leaves +-30 ps under mismatch (ss: +41.7 ps at V_HI, +30.2 ps at V_LO), and
the up/dn mismatch its 3 % (sample 3 at every corner); the mirrors are unchanged. Three
samples are too few to tell whether the shorter overlap narrowed the offset's spread: the
nominal part at ss reads -4 to +15 ps and the switch drive's 1u and 3u slow
devices add a timing mismatch of their own, not separated here.

### Cost

1.4 to 1.9 core-minutes a run, 14.4 for the nine (points 4 224 to 4 454 at 19 to 26 ms a
point; one run at a time on a machine shared with other runs). Of a run, the offset deck is
~55 s (three channels, four cycles), the pfds' operating point for .nodeset ~15 s, cp_match
~8 s and the window ~7 s.

Where a run's time goes, by the ngspice logs of `signoff sim signoff/tamsel.toml pump_match
--corner ss --out /work/runs/phases/pm_base_ss -j 1` (2026-12-24, 18:14 to 18:20 UTC, commit
9100ffe, ss samples 1 to 3, the machine's load 2 to 4 of 8 from other work): the offset deck
74 to 87 s of analysis (1 297 points), cp_match 8.7 to 12.5 s (2 062 points), the window's three
decks ~8 s, the pfds' operating point 1.9 to 2.5 s and the bias cell's 0.2 s. Of the offset
deck, its operating point (gmin stepping, after the .nodeset Newton try fails) is ~15 s: a copy
cut to `.op` took 14.8 s, and 16.1 s with noopiter, so the failed try costs nothing and was
left as it is. Both transients saved every vector (7 386 in the offset deck, a 76 MB raw file;
1 870 in cp_match, 31 MB) where the bench reads three currents and two vectors. They now save
those alone (`.save`): the same runs to the bit, every saved vector equal to the last bit in
scratch copies of ss sample 1's decks (73.7 s against 97.2 s for the offset deck, 12.8 s
against 14.3 s for cp_match, one after the other on the same machine). The whole bench, the
same command with this change (`--out /work/runs/phases/pm_save_ss`, 18:33 to 18:38 UTC), printed
every figure and comment line of the three samples as before, the cost lines aside:

| ss sample | core-min before | after | ms a point before | after |
|---|---|---|---|---|
| 1 | 2.0 | 1.7 | 28.0 | 23.3 |
| 2 | 1.8 | 1.7 | 25.2 | 24.2 |
| 3 | 1.7 | 1.6 | 23.6 | 22.0 |

5.5 core-minutes against 5.0 and 5.6 minutes of wall time against 5.0 (about 9 %; the load
moved by one to two cores between the runs, so a single deck's time moves by ~15 %). The same
cut reaches bench pump_offset, which runs the same offset deck with two channels: `signoff sim
signoff/tamsel.toml pump_offset --corner tt --at temp=-40 -j 1`, before and after (18:54 and
18:55 UTC), printed the same lines, at 1.1 core-minutes both (28.6 and 27.8 ms a point). Not
changed: bench pump_pulse's
gain deck and bench pump's decks also save every vector (cp_sweep's raw feeds the
pump_currents plot).

## Open problems

- Both currents flow 0.37 to 0.72 ns a cycle in lock (cp_overlap_ns; Overlap, above), 34 to
  39 % less than with the cross-coupled shifters, not the ~0.4 ns aimed for at ss (design review
  R13). The shifters no longer set it: the pfd's reset is what the switch drive needs, and the
  drive's four hv stages with 60 to 150 ps edges into the 12u and 6u switches are what it needs
  it for. Shorter pulses cost gain linearity (Design failures, pump, attempts 2 and 3).
- The offset moves with the drive's skew in opposite directions at ss and ff (V_MID -21.3 ps at
  ff -40 C, V_HI +14.9 ps at ss -40 C); the slow devices (3u, 1u) sit where both ends keep
  ~9 ps of room or more. Under mismatch the offset still leaves its rows (Mismatch samples,
  On the present cells), and three of nine pump_match runs stop in an operating point there.
- CI time (final runs of 2026-12-23, two runs side by side): bench pump 1.3 to 1.7
  core-minutes a run (8.9 for six; ~5 600 points), pump_pulse 1.2 to 1.6 (8.2 for six; ~5 500
  to 6 100 points at 13 to 16 ms a point), pump_offset 1.0 to 1.3 (6.9 for six), fbpath 1.2 to
  1.6 (8.3 for six), and the fault cp_dump_from_fb reruns pump_offset (1 core-minute at tt
  -40 C). Against the share of ~70 core-minutes for pump, pump_pulse, fbpath and the fault,
  these add up to ~32 (the fault's six runs at ~1.1 each); the runs of 2026-12-21, on a loaded
  machine, took 2.3 to 5.5 wall minutes each, so CI's load can double or treble them.
- The gain at +-10 ps rests on ~1 fC a cycle out of ~50 fC pulses: the pulse decks run gear at
  reltol 1e-4, and the same deck at 20 ps steps moved it by ~3 % (scratch run, tt 125 C).
- The pump_pulse decks need .nodeset lines from operating points of the bias cell and the pfds
  alone: without them the operating point fails in the bias cell's start-up copy (xqs) at
  ss 125 C and ff -40 C once a pfd is in the deck.
- The held V_CTRL settles to 2 mV in 75 to 152 ns after V_MID -> V_A and 130 to 280 ns after
  V_A -> V_B (0.4 V), longer than the 16 settle cycles (102 ns); the mean error over the
  256-cycle count is 0.19 to 0.58 mV (hold_count_err_mv, row <= 2 mV), well under a count
  (0.39 % ~ 14 mV at 0.7 GHz/V).
- The largest trim step is 14.93 % (ff -40 C) against the row's 15 %: the steps grow slightly with
  the code (14.2 to 14.9 %); the string could be refitted for 14.3 % average with the range
  still >= 2.5:1.
- Mismatch: the up/dn mismatch and the static offset miss their rows in fixed-seed samples
  (Mismatch samples, above): larger mirror units and a smaller nominal offset or overlap are
  needed. The bandgap's and the reference OTA's offsets move Icp (99.5 to 103.8 uA at the mid
  code over the three samples at tt, 99.9 uA without mismatch); no row under mismatch binds it.
- The bias currents are PTAT-like (15 to 28 uA over corners and temperature), except ib_div0..2,
  which copy the bandgap core's current (~20 uA over temperature, for the dividers' power and
  swing, design review R15); the consumers' designers should check their blocks at those ends.
