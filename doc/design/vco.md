# Oscillator array: design notes (block group vco)

Cells: abuf, array (cells/array.spice with cells/abuf.spice), replica, banddac. Bench `array`
(benches/array.py); rows in signoff/vco.toml. First cut for issue 2: schematic with planned wire
loads, nothing drawn. Every figure below names its run: "bench" means `signoff sim
signoff/tamsel.toml array --corner C` of 2026-12-20 on the final cells (both temperature ends of
each corner), "scratch" means a deck run by hand under build/scratch/vco/ on an earlier cut.

## For the other groups (read first)

- **The phases swing little.** Each array output swings 0.14 to 0.36 V peak to peak (bench: ph0
  at band 0, ss -40 C, to the top bands hot), around vdda - ~0.2 V - V_BE (about 1.3 to 1.8 V
  over corners and temperature). The phase buffers, the divider input and the sampler were
  planned for 0.9 to 1.1 V. The first phase buffer (one AC-coupled self-biased inverter) has
  too little gain for that swing when cold (outputs bench at 0.14 V; doc/design/outputs.md),
  and the outputs group has since given it three NMOS gain stages. On the array, settled (the
  ring-release run of each array bench run, lock band, V_MID, 24 ns after the release), the
  buffers' duty error (phbuf_duty_err_lock_pct) is 3.7 / 2.0 % at tt, 4.9 / 4.8 % at ss and
  2.9 / 1.1 % at ff, at -40 / 125 C (array bench runs of a second, partial CI run on a clean
  clone, 2026-12-21 00:36, whose array runs all finished in ~19 minutes). The bench's kick-started runs are read 1 ns after the kick, before
  the buffers' input coupling (tau ~1 ns) settles; their worst, up to 37 %, is no settled
  duty. The divider's input stage divides on the smallest swing at every corner
  (doc/design/fbpath.md).
- **New net ivc** between replica and banddac (doc/interfaces.md already lists it).
- **Kvco** is proportional to the band's frequency: 0.77 to 0.82 GHz/V in the lock band at tt
  (bench), 0.6 to 1.0 at the corners' lock bands. The V_CTRL-to-tail path has a pole near
  0.1 GHz (vbn0/vctrl -3 dB at 68 to 96 MHz, -5.4 to -6.4 degrees at 4 MHz; scratch AC, tt, ss,
  ff), plus the swing loop's doublet at 24 to 170 MHz (below).
- V_MID of the V-to-I is the replica's own vdda / 2 (rhigh divider), not vhold's.

## What changed against the plan, and why

1. **Pairs driven straight from the load nodes; followers drive only the outputs** (second
   review of the plan, case 1). With followers in the loop the stack at the crossing is
   swing/2 + 2 V_BE = 0.55 + 1.82 V at ss, -40 C, 2.375 V (npn_ss_-40.csv: V_BE 0.895 V at
   0.35 mA, 0.923 V at 0.7 mA): no room for a tail. Direct drive leaves ~1.2 V, if the swing is
   small enough not to saturate the pairs. So the replica holds the load nodes' low level
   V_sw = 0.16 vdda (0.38 to 0.42 V) below vdda: a base is at most V_sw above the collector it
   faces (hbt_vbc_max_v <= 0.43 V at every corner, bench), and the tails keep >= 1.1 V above
   their vdsat (tail_vds_margin_v, bench).
2. **The symmetric load cannot stay symmetric at that swing.** Its diode device would need
   V_SG = V_sw ~0.4 V, below the hv PMOS |Vt| (0.46 V at ff 125 C to 0.74 V at ss -40 C,
   mos_sg13_hv_pmos_L0.4_*.csv), and a Maneatis load fast enough for 2.5 GHz swings its V_SG,
   1.2 to 1.8 V (the hv PMOS fT passes 2 to 5 GHz only above V_SG ~1.1 V). Each load keeps the
   brief's two devices in shunt: the biased one (12 um) works in triode as the resistance; the
   diode (2 um) passes < 1 % of the tail and clamps the node if the tail outruns the load.
   Supply rejection comes from the replica (V_sw follows vdda, vbp has 1.2 pF to vdda).
3. **Coupling from the same position of the ring above.** Buffer (i, j) takes its coupling
   input from (i-1, j); ring 0 takes ring 4's nodes two positions back (j-2, crossed where it
   wraps). The closure allows 24, 96, 168, -120, -48 degrees; mode -2 is the 24 degree one (ring
   i lags ring i-1), interleaving at 12 degrees in ring order 0,3,1,4,2. With the paper's wiring,
   (i-1, j-1), mode -2's coupling leads by 24 degrees and needs ~2.3x the stage gain of the
   -48 degree mode: the array fell into -48 from every release order (scratch, tt). With
   (i-1, j) mode -2's coupling lags by 36 degrees and needs the least gain of the five modes;
   every run of the bench (kick-started and released) reads mode -2.
4. **Tails mirror the band + V_CTRL current; the replica's amplifier sets vbp, not vbn.** With
   an amplifier on vbp (master load at V_sw) and another on vbn, V_CTRL reached the tails
   through two loops in series whose gain moves 4x with the triode load's overdrive: Kvco's
   bandwidth fell to 12 MHz at ss 125 C (scratch AC). Now the sum flows in a diode-connected
   master load, a x4 copy feeds vbnr's NMOS diode (a buffer tail's twin) and every tail mirrors
   it. The swing loop (quarter-size half buffer, amplifier A on vbp) is off that path: 24 to
   170 MHz, phase margin 64 to 87 degrees over the corners (scratch AC, final cells).
5. **Kvco scales with the band.** The V-to-I (a degenerated lv PMOS pair, vctrl against
   vdda/2 across rdeg) sends its difference current into banddac's summing diode beside the
   PTAT unit current, and the DAC multiplies the sum, so every band tunes by the same share.
6. **Geometric, thermometer-coded DAC.** The frequency goes as ~I^0.6 over the band range, so a
   linear 4-bit DAC gives 6 % steps at the bottom and too little range. banddac switches 15
   segments of one unit device (m counts): each code adds 6 to 7 % of current, band centres
   3.2 to 4.7 % apart (bench, all corners), range 2.2x (tt) in frequency.

## Sizing (tables in build/tables, cited beside each device)

- Pairs and followers npn13G2 Nx=1 at 0.1 to 0.5 mA (npn_tt_27.csv).
- Tail hv NMOS 16/0.45 um, 0.3 mA at 19 A/m (mos_sg13_hv_nmos_L0.45_tt_27.csv); short L keeps
  a ring's gate line at ~0.25 pF for the mirror's speed.
- Follower sinks hv NMOS 10/0.45 um on the tail line (0.625 of the tail): follower current
  tracks the frequency (slew_margin >= 1.98, bench); hv, they stand 1.9 V with a ring off.
- Loads: biased hv PMOS 12/0.4 um at ~0.8 V overdrive (close to a resistor), diode 2/0.4 um.
- Wire loads (cap_cmim) from the planned floorplan: 10 fF on each load node (two bases and its
  own follower over ~70 um of Metal2/3 at ~0.12 fF/um plus in-cell wiring), 10 fF on each output
  (~80 um to the phase buffers). They go when the array is drawn.
- V_sw = 0.16 vdda from an rhigh divider (a ratio; TC cancels), 2 pF to vdda.
- V-to-I: lv PMOS 20/0.5 um pair (an hv pair has no headroom at V_HI at ss -40 C), hv cascodes
  hold the lv V_DS under 1.3 V, rdeg 101 kOhm rhigh.
- banddac: dVbe PTAT cell (Nx=1 against Nx=8), r2 = 3.9 kOhm rppd in parallel with 20 kOhm
  rhigh, output filtered at 0.4 MHz; DAC units hv NMOS 0.5/1 um with m counts, cascodes on the
  summing diode and on the output so all units share one V_DS.

## Temperature (design review R4: <= 3 % end to end at a fixed code and V_CTRL)

At a fixed frequency the array's tail current must rise x1.6 (3 GHz) to x1.9 (2 GHz) from -40
to 125 C (scratch, kick-started, bands 0 and 15): the pairs switch over a few Vt, and the triode
load's small-signal resistance rises as its mobility falls. The unit current rises x1.79 (PTAT
over r2, a sixth of r2's conductance in rhigh); 1/rdeg rises x1.46 (rhigh), so the V_CTRL part
lags. The drift is therefore smallest near each corner's lock band and grows toward the band
ends and toward V_LO / V_HI; see the table in Runs. Open: one TC cannot serve every band;
lower bands need more. A second unit current with its own TC for the DAC's base (or a
temperature-flat offset subtracted at the DAC output) would fit both ends; not done.

## Runs

Runs of `signoff sim signoff/tamsel.toml array --corner C` on 2026-12-20 (21:00 to 21:25 UTC),
on the cells of commit 5e8a7b9, each corner at both temperature ends; worst value of each run.

| row | tt -40 C | tt 125 C | ss -40 C | ss 125 C | ff -40 C | ff 125 C | bound |
|---|---|---|---|---|---|---|---|
| range_low (GHz) | 1.684 | 1.610 | 1.447 | 1.372 | 1.961 | 1.912 | <= 2.40 |
| range_high (GHz) | 3.690 | 3.779 | 3.029 | 3.062 | 4.594 | 4.762 | >= 2.60 |
| band_tuning (%) | 26.5 | 23.9 | 22.7 | 20.4 | 31.8 | 28.0 | >= 18 |
| band_step (%) | 3.78 | 4.46 | 3.73 | 4.39 | 4.15 | 4.62 | <= 6 |
| band_overlap (%) | 23.3 | 20.2 | 19.6 | 16.9 | 28.6 | 24.2 | >= 12 |
| vco_kvco_ratio | 1.183 | 1.118 | 1.096 | 1.101 | **1.264** | 1.135 | <= 1.25 |
| vco_slew_margin | 2.16 | 2.52 | 2.17 | 2.51 | 2.14 | 2.52 | >= 1.5 |
| vco_array_power (mW) | 12.8 | 22.0 | 13.8 | 22.7 | 12.1 | 20.7 | <= 56 (tt) |
| vco_replica_power (mW) | 1.34 | 1.77 | 1.35 | 1.77 | 1.36 | 1.77 | <= 2 (tt) |
| vco_sink_vds_margin (V) | 1.12 | 0.99 | 1.01 | 0.88 | 1.22 | 1.08 | >= 0.1 |
| vco_hbt_vbc (V) | 0.393 | 0.412 | 0.384 | 0.407 | 0.403 | 0.421 | <= 0.45 |
| vco_hbt_vce (V) | 1.127 | 1.100 | 1.121 | 1.099 | 1.139 | 1.109 | <= 1.6 |
| vco_tail_headroom (V) | 1.29 | 1.24 | 1.18 | 1.12 | 1.40 | 1.33 | >= 0.3 |
| vco_lv_vmax (V) | 1.247 | 1.239 | 1.194 | 1.187 | 1.296 | 1.290 | <= 1.5 |

Lock band (f_c nearest 2.5 GHz) and its Kvco at V_MID: band 12 at ss (0.73 and 0.68 GHz/V),
band 2 and 3 at ff (0.96 and 0.85 GHz/V). Band 8 at V_MID, the search's first step, runs
2.11 to 2.15 GHz at ss and 3.11 GHz at ff (both ends): the highest frequency the search applies
is ~3.1 GHz (ff), inside the feedback path's bound of 4.5 GHz (row fbpath_fmax).

Drift from -40 to 125 C at a fixed code and level (`python benches/array.py --drift`, the two
runs of a corner): at ss -0.05 to +0.53 % in bands 11 and 12 at V_MID, worst -7.2 % (band 0 at
V_HI); at ff -3.5 % and -4.3 % in bands 3 and 2 at V_MID, worst +7.7 % (band 15 at V_LO).

## Open

- vco_kvco_ratio is 1.264 at ff, -40 C (bound 1.25): Kvco 0.78 to 1.69 GHz/V across the window
  in the worst band; f(I) bends most there. A smaller V-to-I share (rdeg up) trades it against
  tuning range (doc/failures.md). Listed in signoff/pending.
- Temperature drift (design review R4, <= 3 % end to end): met near the lock bands at ss, not at
  ff (3.5 to 4.3 % in the lock bands at V_MID) nor at the band ends (to 7.7 %). One PTAT term
  cannot serve every band (Temperature, above). Listed in signoff/pending (tempsweep, ramp).
- Tuning at ss, 125 C is 20.4 %: the row's 18 % is met, the design review's aim of 22 % (R4) is
  not.
- The outputs swing 0.14 to 0.36 V a side: the phase buffers and the divider's input stage are
  being checked at that swing by their groups (doc/design/outputs.md, doc/design/fbpath.md).
