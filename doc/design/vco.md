# Oscillator array: design notes (block group vco)

The oscillator group is the array (cells/array.spice with cells/abuf.spice), the replica bias
(cells/replica.spice) and the band DAC (cells/banddac.spice), fed by the bias cell. Bench
`array` (benches/array.py) measures it on transistors at each corner and both temperature ends;
its project rows are in signoff/vco.toml. The decks come from benches/osc.py, which the array,
model, loop and preset benches share (never their results). Everything here is schematic with
planned wire loads, before the array was drawn (the figures on the extracted array are in the
Tamsel array layout notes, Extracted array in the benches, and CI's). "Bench" below means the runs of
`signoff sim signoff/tamsel.toml array --corner tt,ss,ff --out build/work/vco2/final2 -j 2` of
2026-12-21 (started 10:12 UTC) on the cells as they are now, both temperature ends of each
corner; "first cut's bench" the same command's runs of 07:10 UTC on the cells before the
control path's attempts 2 and 3; "scratch" a deck run by hand through benches/osc.py.

## For the other groups

- **iband now carries the tail line.** banddac sources 5 times its DAC current into the
  replica's tail diode through the port iband (the first cut sank the band current from a
  master load in the replica). The ports of both cells and the top netlist are unchanged.
- **The tail line is degenerated.** Every buffer's tail has 1 kOhm of rppd under it, every
  follower sink 1.6 kOhm, the tail diode 250 Ohm and the replica's tail 0.9 kOhm, so the line
  sits 0.1 to 0.5 V higher (up to ~1.75 V; the ring switches are hv now). The tails' own
  flicker, the array's line of the jitter estimate, is ~2.4 times weaker with it.
- **No fast mode.** After a band step of four codes the frequency settles to 0.04 % in 16 to
  25 ns (band_settle_ns, bench), inside the search's 16 settle cycles (design review R16), so
  there is no `band_fast` pin.
- **The control path is still ~7 times too noisy** for the architecture's line: 148 to 179
  Hz/rtHz against 22 (Control-path noise, below), from 225 to 272 before. The model's jitter
  by source should take `osc.ctrl_noise` as it is.
- **V_CTRL reaches the frequency with a lag**: 9.5 to 25 degrees at 6 MHz, the loop's bandwidth,
  with the gain within 3 % of its low-frequency value (ctrl_lag_6mhz_deg, ctrl_gain_6mhz_rel,
  bench), as from a delay of 4.4 to 11.5 ns. A flat gain with a lag is an all-pass: the tail
  lines answer first and lower the frequency (df/dvbn < 0), and the swing loop's move of vbp
  then raises it by more. The first cut's cells lag the same (17.9 degrees at tt 125 C, 25.5 at
  ss 125 C, scratch, the bench's own .ac). A model that takes Kvco as flat should add this lag
  to its loop (as a delay), or its phase margin reads high by up to 25 degrees.
- **Ring release.** After the rings' release (each ring 12.8 ns after the last, band 8,
  V_MID, tt -40 C, scratch) the period is within 1 % of its final value 5.2 ns after the last
  release and within 0.1 % after 11.2 ns (the first cut's cells: 4.3 and 10.4 ns); the preset
  bench's own runs have not been repeated on these cells here.
- **The phases swing little.** Each array output swings 0.14 to 0.36 V peak to peak around
  vdda - ~0.2 V - V_BE, nearly sinusoidal. The phase buffers and the divider's input stage are
  built for that swing (outputs and fbpath design notes).
- **Kvco** is roughly proportional to the band's frequency: 0.76 to 0.84 GHz/V in the lock
  band at tt, 0.71 to 0.97 over the corners (bench). The noise probe's gain from V_CTRL
  (ctrl_noise_gain_ghz_per_v), the small-signal Kvco at 1 to 40 MHz, is within 6 % of the
  static one at every corner; it falls ~19 % from 3 to 30 MHz (scratch .noise, tt 125 C; ~8 %
  on the first cut's cells at tt 27 C), most likely from the degenerated tail diode, whose
  line now has the higher impedance.
- `osc.deck`, `osc.frequency`, `osc.ctrl_noise` and `osc.NODES` keep the contract's
  signatures (with added keyword arguments); `osc.measure`, `osc.control_points` and
  `osc.band_settle` are added. The deck's supplies are per block: vdda (array), vdda_rep,
  vdda_dac, vdda_bias.
- **Output loads as in the top netlist (2026-12-23).** `osc.deck` now places, beside the 30
  phase buffers, a divin_dummy on each output pair and a sampler_dummy on each output, less
  those that a divin or sampler in the bench's own lines takes, so every output carries one
  phase buffer, one divin input and one sampler converter input as in cells/tamsel_pll.spice;
  the dummies run from their own supplies (vdda_dum, vddd_dum), and ib_div0 ends in a diode like
  divin's. Bench array at tt reads every band 0.52 to 0.59 % slower than on the cells and deck
  of 2026-12-22 (0.44 to 0.46 % from the dummies, the rest from the new phase buffer's input),
  vco_slew_margin 1.79 at -40 C against 2.25, and costs ~1.6 times the processor time (Tamsel
  outputs group notes, Loads on the array).

## The circuit

- **Buffers.** Each abuf is an npn13G2 ring pair and coupling pair on one hv NMOS tail, with
  symmetric loads (a biased hv PMOS in triode and a small diode) and emitter followers for the
  outputs only. The pairs are driven straight from the load nodes, and the replica holds the
  load nodes' low level V_sw = 0.16 vdda below vdda, so no HBT saturates and the tails keep
  more than 1.1 V of headroom at ss -40 C (second review of the plan, case 1).
- **Coupling.** Buffer (i, j) takes its coupling input from (i-1, j); ring 0 takes ring 4's
  nodes two positions back. Mode -2 (24 degrees between adjacent rings) then needs the least
  stage gain of the five modes, and every run of the bench reads mode -2.
- **Tail line.** The band + V_CTRL current sets every tail through one NMOS diode (four tails'
  twin, in the tails' finger width) and the five ring switches (hv PMOS pass gates, hv
  pull-downs). Diode, tails, follower sinks and the replica's tail each stand on rppd in one
  ratio (0.2 V at a 0.2 mA tail), so that the line's common devices copy with gm R ~1.4 and
  their flicker reaches the swing ~2.4 times weaker.
- **Replica and swing loop.** A replica half buffer (one buffer's size: load, npn with
  its base on its collector, tail on the tail line) and amplifier A, which sets vbp so that
  the replica's low level sits at vref = vdda - V_sw. The frequency falls as either line rises
  (df/dvbn -0.75 to -3.9 GHz/V, df/dvbp -2.8 to -9.7 GHz/V at the lock band, bench), so the
  swing loop is part of the V_CTRL path: V_CTRL moves the tail current, the amplifier moves
  vbp to hold V_sw, and that second move is what raises the frequency.
- **V-to-I.** A degenerated lv PMOS pair compares V_CTRL with vdda / 2 across rdeg (rhigh) and
  sends 2 (V_CTRL - V_MID) / rdeg into banddac's summing node, +-24 % of the unit current over
  the window, so every band tunes by the same share. Its NMOS mirror is lv over 5 kOhm of
  rppd: the lv device's lower Vgs leaves room for the degeneration below the cascode.
- **Band DAC.** A PTAT cell (dVbe over r2, r2 a series rppd and rsil) gives the unit current,
  copied through a mirror behind two RC poles near 0.5 MHz into the summing diode; the DAC
  mirrors the sum into 64 base units and 15 thermometer segments of 6 to 7 % each (codes rise
  with frequency), all hv NMOS units of one size; a degenerated PMOS master and its x5 copy
  then source it into the tail diode.
- **Buffer's signs.** Each abuf is non-inverting (lp follows inp and cp); its sizes serve tails
  of 0.10 to 0.50 mA, the bands' and the window's range.

## Control-path noise (design review R11, R19)

The architecture's line is Kvco times the path's density at V_CTRL, at most 22 Hz/rtHz from 1
to 40 MHz (its text says kHz, but 0.96 GHz/V x 23 nV/rtHz is 22 Hz/rtHz, and the row binds
that). `osc.ctrl_noise` measures it: two short transients offset the tail lines and vbp by 5 mV
in turn to give df/dvbn and df/dvbp, and .noise of a probe that sums the two lines with those
weights, referred to the V_CTRL source, gives the density that the loop sees. A probe on the
tail lines alone, as in the review, misses the replica's share, the largest one.

The same deck's .ac of the probe gives the path's lag and gain at the loop's bandwidth
(`osc.F_LAG`, 6 MHz), printed as ctrl_lag_6mhz_deg and ctrl_gain_6mhz_rel.

| at V_CTRL, nV/rtHz | tt -40 C | tt 125 C | ss -40 C | ss 125 C | ff -40 C | ff 125 C |
|---|---|---|---|---|---|---|
| 1 MHz | 205 | 204 | 213 | 221 | 189 | 188 |
| 3 MHz | 168 | 164 | 177 | 181 | 153 | 149 |
| 10 MHz | 155 | 151 | 164 | 167 | 140 | 136 |
| 30 MHz | 153 | 153 | 161 | 167 | 139 | 139 |
| Kvco x largest, Hz/rtHz (row <= 22) | 154 | 169 | 148 | 166 | 166 | 179 |
| the same, attempt 1 (first cut's bench) | 246 | 249 | 225 | 233 | 270 | 272 |
| the same, before attempt 1 | | 456 | | | | |

All at the lock band and V_MID (bench); the last row is the bench on the cells before attempt
1 (run of 2026-12-21 05:52, tt 125 C only).

Attempt 1 (Design failures, vco, has each step's figure): the V-to-I at 2.5
times the current with rdeg a quarter; the PTAT copy at 4 times the current through a
degenerated mirror; the DAC units at 3 A/m (gm/ID ~5.5) at 4 times the current; the master
and its copy degenerated and moved into banddac; the tail diode four tails wide; the replica
half buffer three quarters of a buffer; 8 pF on vref.

Attempt 2 degenerated every device of the tail line with rppd in one ratio, since the
replica's tail (an hv NMOS at L = 0.45 um) was the largest part, mostly flicker (227 nV/rtHz
at 1 MHz of 349, scratch .noise, tt 27 C), and a tail can only be degenerated with the diode
and the buffers' tails it copies. Kvco times the largest density fell to 180 to 186 Hz/rtHz at
tt, but the frequency at a fixed code rose 13 % from -40 to 125 C (the replica's narrow
fingers no longer held it), kvco_ratio read 1.29 at tt 125 C and the ring switches' lv
devices saw 1.76 V (Design failures, vco). Attempt 3 repaired those and took the next parts:

- r2 of the PTAT cell a series rppd and rsil, so that the unit current rises x1.42 over the
  range (Temperature, below); hv ring switches; the master and its copy 1.5 times wider;
- the replica's half buffer a whole buffer (its power 1.85 mW at tt 125 C, row <= 2);
- the V-to-I's NMOS mirror lv over 5 kOhm of rppd;
- the PTAT cell at twice the current, behind two RC poles near 0.5 MHz in place of one at
  0.4 MHz (the same settling); vref's divider at half the resistance with 32 pF.

A wider input pair for amplifier A (1.5 times the gm, with vbp's capacitor scaled to keep the
loop's unity gain) cut its noise but slowed the band settling to 133 ns at ff -40 C; it was
taken back (Design failures, vco).

Where the noise is now, by device (scratch .noise of the final cells, tt 125 C, band 7, V_MID,
nV/rtHz at V_CTRL; total 205 at 1 MHz and 151 at 30 MHz):

| part | 1 MHz | 30 MHz |
|---|---|---|
| amplifier A: output mirror 50 and 49, input pair 32 and 31, PMOS mirrors 30 to 32 each | 103 | 75 |
| replica's half buffer: load 82, tail 53, tail's rppd 29 | 102 | 61 |
| DAC: summing diode 47, base units 35, segments ~10 each | ~65 | ~55 |
| V-to-I: tails 33 and 34, rdeg 20, mirror | ~52 | ~48 |
| master and PTAT copy: master's rppd 31, master 24, copy's rppd 23 | ~45 | ~44 |
| vmid's divider (19 and 19), vref's (22), PTAT filter (22) | ~41 | ~2 |

Why the line is out of reach in this scheme. A device that carries a current I, and whose
noise is that of a resistor dropping V_eq (a triode load: its V_sw, 0.4 V; a source at gm/ID
~5.5: ~0.45 V; a degenerated one: about its drop), adds a relative current noise of
sqrt(4 kT / (V_eq I)): ~1.5e-8/rtHz for the replica's ~0.25 mA, which the frequency follows
about one for one (the replica tail's rppd, ~1.2e-8 of the replica's current at 125 C, gives
29 nV/rtHz at V_CTRL: 28 Hz/rtHz, 1.1e-8 of the frequency). The line allows
22 Hz/rtHz for the whole path, ~9e-9 of 2.5 GHz; the replica's load alone gives 78 at 1 MHz.
Filtering cannot help the swing loop: it must follow a band step to 0.04 % within the search's
102 ns (design review R16), so its bandwidth stays above ~10 MHz and its noise passes from 1 to
10 MHz. Below 2 mW for the replica and without a fast mode, the floor is set by the currents
of the replica, amplifier A and the DAC, and the noise falls only as their square root. The
line needs one of two decisions beyond this group: a `band_fast` pin (the logic holds a fast
mode through search and trim, design review R16), so that the band current and the swing loop
can be filtered below ~100 kHz while V_CTRL reaches the tails and vbp through a path of
<= ~15 nV/rtHz (a V-to-I with rdeg <= ~10 kOhm, its tails' noise cancelled, and a feed-forward
into vbp matched to the static Kvco); or the replica, amplifier A and the DAC at some 50 times
their current (the noise falls as its square root), far beyond the architecture's 3 mW for
bias and replica. Listed in signoff/pending with the best figure.

## Band settling (design review R16)

`osc.band_settle` steps the band code by four into the lock band and back, in a transient of
bias, banddac and replica, and takes the frequency's error from the tail lines and vbp with the
ctrl_noise weights. The array is not in that run: a whole-array transient needs steps of 8 ps or
less (the kit's npn13G2 in ngspice; tried at 0.1 ns, it stopped), ~25 000 of them for the 400
ns, while the array follows its lines within a few periods. Its gates (0.25 pF a ring line, 0.45
pF on vbp, against the replica's own 1 pF and 1.2 pF) are missing from the lines, which settle a
little faster for it. Two slow tails were found and removed on the way: the DAC cascode's gate
(75 ns) and vref loaded by the replica npn's base current (0.2 us; Design failures, vco).

## The bench and its time

The frequency depends on the band and V_CTRL only through iband, so the bench takes iband at
all 48 (band, level) points from one cheap transient of bias, banddac and replica, runs the
whole group kick-started at the least and greatest iband, one point between and the lock
band's V_MID, and reads the band figures off a cubic spline of log f against log iband. One
more run, at the lock band's V_LO or V_HI, is first compared with the spline
(interp_err_max_pct, row vco_interp_err at most 0.3 %), then joins it. On the first-cut cells
the method gave, at tt 125 C, fmin 1.6155 and fmax 3.786 GHz, tuning 24.26 %, step 4.46 %,
overlap 20.35 % (bench run of 2026-12-21 05:52) against 1.610, 3.779, 23.9, 4.46 and 20.2 from
the 49 direct transients of the CI run of 2026-12-20, with its spline check at 0.017 %.

Each run takes 13 ngspice runs: the window (three decks, ~60 s, benches/window.py), the
control run (~40 s), five transients of the whole group (30 to 45 s each), the two weighing
runs, the .noise and .ac (~10 s) and the band step (~15 s). In the bench's runs, two at a time
beside the other groups' runs (load average ~7 on 8 cores), each took 5.2 to 6.9 minutes of
wall time (from its command's start to its log's last write), 36 core-minutes for the six
(the first cut's bench: 38.7; the bench before it, 253 in CI). ms_per_point is 30 to 41.

KLU in the whole group's transients (2026-12-24). At tt 125 C, `nice -n 5 signoff sim
signoff/tamsel.toml array --corner tt --at temp=125 --out /work/runs/array/base -j 1` (17:58:43
to 18:06:10 UTC) took 7.4 core-minutes and 7.5 minutes of wall time, ms_per_point 43.6. Its
seven transients of the whole group (five of the spline, the two weighing runs) took 41 to 58 s
of analysis each, ~85 % of the run; each also spent ~5 s reading its deck and ~5 s on its
operating point (gmin stepping at once, no failed attempt, no run again). The rest: the window
10 s, the control run 20 s, the .noise and .ac 19 s (an operating point each), the band step
8 s. With KLU in those seven transients (osc.measure's klu), the same command with --out
/work/runs/array/klu (18:32:44 to 18:38:45 UTC) took 5.9 core-minutes and 6.0 minutes, ms_per_point
30.9, and printed every figure and comment line of the first run unchanged; it added one
comment line: the operating point of band 15 at V_HI failed with KLU (Tamsel design failures, vco) and
that run was made again with the default solver, ~40 s lost. The lock run's deck alone, the
default solver against KLU (scratch copies, 2026-12-24): the same 488 time points, frequencies
2507190632.47 and 2507190632.65 Hz at tt 125 C, 2200946704.11 and 2200946704.91 Hz at ss 125 C,
2807271634.58 and 2807271636.20 Hz at ff -40 C, no node more than 0.8 uV apart; 37.1 against
27.5 s of analysis at ss 125 C and 58.3 against 48.6 s at ff -40 C. The printed figures' finest
step is 5 kHz of frequency (df/dvbn's last digit over the 5 mV offset), so a figure moves only
where it sits within ~2 Hz of a rounding edge. At ff -40 C, `nice -n 5 signoff sim
signoff/tamsel.toml array --corner ff --at temp=-40 -j 1`, the bench before the change (19:01:03
to 19:08:48 UTC) and with it (18:54:30 to 19:00:45 UTC) printed the same lines but the cost lines:
7.7 against 6.2 core-minutes, 7.8 against 6.3 minutes, no operating point failed with KLU. The
other four corner and end pairs were not run. Left with the
default solver: the .noise deck (the model bench keeps KLU out of .noise, which it breaks; not
tried here), and the control
run and band step, which took 17.9 and 9.2 s of analysis with KLU against 19.2 and 7.3 s. Not
cut: the .ac's second operating point in the noise deck (~5 s; the .noise gives no phase), the
~5 s of deck reading in each of the 13 runs, and a start of the weighing runs from the lock
run's state (their frequencies would move by more than the 5 kHz of a printed digit).

The tuning curves (doc/plots/tuning_curves.png) are the bench's six runs, drawn by `python
benches/array.py --plot doc/plots/tuning_curves.png build/work/vco2/final2/spec/array/*/command.log`.

## Sizing (tables in build/tables, cited beside each device)

- Pairs and followers npn13G2 Nx=1 at 0.1 to 0.5 mA (npn_tt_27.csv); tails hv NMOS 16/0.45 um
  in two fingers at ~19 A/m (mos_sg13_hv_nmos_L0.45_tt_27.csv); follower sinks 10/0.45 um on the
  tail line; loads a biased hv PMOS 12/0.4 um at ~0.8 V overdrive and a 2/0.4 um diode.
- Tail diode 64/0.45 um in eight fingers, the tails' width a finger: the kit's MOS model depends
  on finger width (a one-finger diode ran the tails 43 % high, Design failures, vco). Under it
  250 Ohm of rppd, under each tail 1 kOhm (2/7.7 um), under each follower sink 1.6 kOhm (2/12.3
  um), under the replica's tail 0.9 kOhm: gm R ~1.4 at a 0.2 mA tail (gm/ID ~7,
  mos_sg13_hv_nmos_L0.45_tt_27.csv), 0.5 V at the top band's 0.5 mA.
- DAC units hv NMOS 0.5/2 um at ~1.6 uA (3.1 A/m, gm/ID ~5.5, mos_sg13_hv_nmos_L2_tt_27.csv),
  cascodes on the summing diode and the output at 0.64 vdda.
- Master hv PMOS 90/0.4 um at 2.8 A/m (mos_sg13_hv_pmos_L0.4_tt_27.csv) over 0.8 kOhm of rppd,
  its copy 450/0.4 um over 0.16 kOhm, both in 15 um fingers: the copy's vdsat ~0.29 V against
  the ~0.35 V that the degenerated tail diode leaves it at the top band, ss 125 C.
- PTAT cell at 33 uA a branch: r2 1.0 kOhm of rppd in series with 0.6 kOhm of rsil; mirror
  hv PMOS 32/2 um over 9 kOhm; the copy 128/2 um over 2.25 kOhm behind 35 kOhm and 8 pF twice.
- V-to-I: lv PMOS pair 80/0.5 um in 20 um fingers (one 80 um finger needs ~0.2 V more Vsg and
  starved the tail at V_HI, ss -40 C), hv PMOS tails 100/0.8 um at 50 uA, rdeg 25.3 kOhm rhigh;
  NMOS mirror lv 6/1 um at 8 A/m (mos_sg13_lv_nmos_L1_tt_27.csv) over 5 kOhm of rppd.
- Replica half buffer: load 12/0.4 um in 3 um fingers, tail 16/0.45 um in 4 um fingers, the
  first cut's finger widths (Temperature, below).
- vref: 16 and 84 kOhm of rhigh with 32 pF to vdda (0.37 MHz); the dividers are on with the
  supply, so their filters settle during reset, before bias_en.
- Wire loads: from the drawing. Until 2026-12-22 the schematic carried planned ones (cap_cmim,
  10 fF on each load node and each output); they went when every bench that lists the array
  moved to its extracted netlist (20.4 to 22.9 fF a load node; Tamsel array layout notes).

## Temperature (design review R4)

At a fixed frequency the array's tail current must rise from -40 to 125 C; with the tail line
degenerated (attempt 2 of the control path) it must rise less than before, since the replica's
narrow fingers, which carry relatively more current when cold, no longer set it: with the first
cut's x1.70 the frequency at a fixed code rose 13 % end to end at tt (Design failures, vco). r2
is now 1.0 kOhm of rppd in series with 0.6 kOhm of rsil (+3100 ppm/K), so the unit current rises
x1.42 (iband x1.42 at tt band 6, V_MID); the V_CTRL part rises x1.46 (rdeg, rhigh).

The replica's devices keep the first cut's finger widths (a 4 um tail finger, 3 um load
fingers) where the buffers have 8 um and 12 um: with the buffers' own widths the cold end ran
~25 % slower (band 7 at V_MID, tt -40 C: 1.91 against 2.40 GHz, scratch, before the
degeneration). Its tail's rppd is 10 % under the buffers' in proportion, which keeps the
replica's share of the current, and so the swing, as in the first cut (V_BC <= 0.423 V, bench).

Drift from -40 to 125 C at a fixed code and level (`python benches/array.py --drift`, the
two runs of each corner of the bench), at V_MID:

| corner | lock bands | their drift | worst, band at level |
|---|---|---|---|
| tt | 6 | -0.16 % | -5.3 %, band 0 at V_LO |
| ss | 10, 11 | +1.36, +1.82 % | -5.5 %, band 0 at V_LO |
| ff | 2 | -2.11 % | -5.2 %, band 0 at V_LO |

The first cut's bench had +0.06 % at tt, +3.0 to +3.6 % at ss and -3.1 to -3.8 % at ff in the
lock bands, up to +7.1 % at band 15, V_LO. Design review R4's 3 % is now met in every corner's
lock bands at V_MID, not across every band and level: the low bands fall and the high bands rise
with temperature (-5.5 % to +4.8 % at the window's edges), which one PTAT term cannot serve.

## Temperature sweep (design review R4)

`make tempsweep` (benches/tempsweep.py) measures the group on the extracted array at every
corner from -40 to 125 C in 15 C steps, the twelve temperatures of bench model's ramp. At each
point the window comparator gives that temperature's window; at the two ends the logic's band
search (its counts at V_MID, model/lock.py) chooses the band; both ends' bands are then run at
V_LO, V_MID and V_HI at every temperature, and every band at both ends at ss and ff (direct
transients, 48 an end, not the array bench's spline). Drift is read at a fixed V_CTRL, -40 C's
V_LO, V_MID or V_HI, off each temperature's parabola through its three levels (the windows move
by less than 0.5 mV). The lock point is where that parabola reaches 2.5 GHz; beside it, bench
model's ramp (linear in T) fed with the same two ends. The table is generated into the
Temperature sweep of the oscillator group, with its run.

Each point is one `signoff sim` of bench tempsweep, which lives in benches/tempsweep.toml and
includes the main configuration (cells, the drawn array's layout key, corners). signoff hands a
command its header and netlist only through a bench, so the sweep needs one. `signoff run` runs
no bench that no row names (it notes "not run, as no row uses them" in a probe configuration,
2026-12-22 22:01 UTC); the bench is kept outside signoff/ all the same, so that make test, which
runs every configuration there, reads nothing of the sweep and its variables (bands, search,
run length) stay out of the main configuration.

Cost: one point, the search run at tt -40 C (the window, four search counts and the band's two
ends, 9 ngspice runs), took 2.0 minutes on one core (2026-12-22 22:03 UTC); the whole was
estimated at ~140 core-minutes, under an hour on three. The run of 2026-12-22, 22:11 to 22:53
UTC (working tree on commit caf6e00, 46 runs three at once, none failed) took 110
core-minutes; every figure below is that run's.

| corner | lock bands (-40, 125 C) | end-to-end drift at V_LO, V_MID, V_HI | least ramp margin (model's) |
|---|---|---|---|
| tt | 9, 9 | +0.31, +1.84, +3.05 % | 367.5 mV at -40 C (367.5) |
| ss | 13, 12 | band 13 +1.85, +2.90, +3.32 %; band 12 +1.34, +2.54, +3.22 % | 287.4 mV at 110 C in band 13 (290.4); 236.3 mV at -40 C in band 12 (237.0) |
| ff | 5, 5 | -1.68, +0.04, +1.61 % | 391.8 mV at -40 C (391.8, 390.7 from 125 C) |

- At V_MID the lock bands hold design review R4's 3 % at every corner (ss band 13 by 0.1
  point). At V_HI they miss it at tt (+3.05 %) and ss (+3.32 % in band 13; band 12, read from
  125 C as its ramp starts, -3.12 %); at V_LO they stay within 1.9 %.
- The ramp margin holds in both directions at every corner, least 236 mV (ss, the ramp from 125
  C in band 12, at -40 C), as bench model's ramp row reads it in CI (236.49 mV).
- The drift is bowed, not linear in T: at ss band 13 V_MID reaches +2.94 % at 110 C and ends at
  +2.90 %; at tt V_LO peaks at +0.75 % at 50 C and ends at +0.31 %. Bench model's linear ramp
  gets the least margin within 3 mV (it lies at or near an end) but misreads the middle of the
  ramp by up to 25 mV high (ss band 13, 50 C), 20 mV low (ss band 12, 50 C) and 9 mV either way
  at tt; at ff it agrees within 1.3 mV.
- Every band (ss, ff): within 3 % at all three levels in bands 5 to 10 at ss and 3 to 7 at ff;
  low bands fall and high bands rise, worst -5.29 % (ss band 0, V_LO) and +5.42 % (ff band 15,
  V_HI), as the array bench's two ends showed on the extracted array.
- Why V_HI drifts more than V_LO: the band's tuning widens with temperature (tt band 9: 25.2 %
  of its centre at -40 C, 27.8 % at 125 C) while iband's own span over the window narrows a
  little (39.6 to 38.4 %; scratch control-point runs, build/tempsweep/scratch, 2026-12-22 ~22:58
  UTC, tt, ss and ff at both ends). The array's frequency rises more steeply with its current
  when hot: f ~ iband^0.63 at -40 C against ^0.69 to ^0.72 at 125 C at every corner. The PTAT
  term sets the centre's drift; nothing sets Kvco's (Design failures, vco).

## Runs

Worst value of each run (bench); banddac's power, lv_vmax_switching_v and the rows below
ctrl_noise_30mhz_nv bind no row. The headroom rows take each tail's and sink's own Vds (its
source sits on rppd now); the bench's runs of 09:33, before that fix, read them 0.2 to 0.5 V
higher and every other figure the same.

| row | tt -40 C | tt 125 C | ss -40 C | ss 125 C | ff -40 C | ff 125 C | bound |
|---|---|---|---|---|---|---|---|
| range_low (GHz) | 1.733 | 1.643 | 1.501 | 1.420 | 2.007 | 1.905 | <= 2.40 |
| range_high (GHz) | 3.931 | 4.094 | 3.257 | 3.338 | 4.852 | 5.089 | >= 2.60 |
| band_tuning (%) | 24.1 | 27.1 | 20.6 | 21.8 | 29.4 | 32.9 | >= 18 |
| band_step (%) | 4.10 | 4.72 | 4.07 | 4.67 | 4.17 | 4.75 | <= 6 |
| band_overlap (%) | 20.8 | 23.4 | 17.1 | 18.5 | 26.4 | 29.1 | >= 12 |
| vco_kvco_ratio | 1.109 | 1.122 | 1.086 | 1.233 | 1.138 | 1.115 | <= 1.25 |
| vco_slew_margin | 2.25 | 2.65 | 2.26 | 2.64 | 2.24 | 2.64 | >= 1.5 |
| vco_array_power (mW) | 14.0 | 19.8 | 15.7 | 20.9 | 13.4 | 18.9 | <= 56 (tt) |
| vco_replica_power (mW) | 1.32 | 1.85 | 1.22 | 1.66 | 1.51 | 2.12 | <= 2 (tt) |
| banddac power (mW) | 2.40 | 3.42 | 2.62 | 3.51 | 2.37 | 3.39 | none |
| vco_sink_vds_margin (V) | 0.73 | 0.51 | 0.64 | 0.43 | 0.82 | 0.57 | >= 0.1 |
| vco_hbt_vbc (V) | 0.392 | 0.412 | 0.381 | 0.405 | 0.402 | 0.423 | <= 0.45 |
| vco_hbt_vce (V) | 1.156 | 1.080 | 1.152 | 1.081 | 1.164 | 1.087 | <= 1.6 |
| vco_tail_headroom (V) | 0.92 | 0.73 | 0.82 | 0.65 | 1.01 | 0.80 | >= 0.3 |
| vco_lv_vmax (V) | 1.338 | 1.246 | 1.284 | 1.218 | 1.363 | 1.315 | <= 1.5 |
| lv_vmax_switching_v (V) | 1.530 | 1.427 | 1.523 | 1.423 | 1.544 | 1.458 | none |
| vco_interp_err (%) | 0.062 | 0.114 | 0.016 | 0.156 | 0.066 | 0.023 | <= 0.3 |
| vco_band_settle (ns) | 16.3 | 18.0 | 15.7 | 24.9 | 16.9 | 16.4 | <= 102 |
| vco_ctrl_fnoise (Hz/rtHz) | 154 | 169 | 148 | 166 | 166 | 179 | <= 22 |
| ctrl_noise_1mhz_nv | 205 | 204 | 213 | 221 | 189 | 188 |  |
| ctrl_noise_3mhz_nv | 168 | 164 | 177 | 181 | 153 | 149 |  |
| ctrl_noise_10mhz_nv | 155 | 151 | 164 | 167 | 140 | 136 |  |
| ctrl_noise_30mhz_nv | 153 | 153 | 161 | 167 | 139 | 139 |  |
| lock_band | 6 | 6 | 11 | 10 | 2 | 2 |  |
| kvco_lock_ghz_per_v | 0.76 | 0.84 | 0.71 | 0.76 | 0.89 | 0.97 |  |
| ctrl_noise_gain_ghz_per_v | 0.76 | 0.84 | 0.71 | 0.74 | 0.88 | 0.92 |  |
| ctrl_lag_6mhz_deg | 11.0 | 18.5 | 14.0 | 24.8 | 9.5 | 15.1 |  |
| ctrl_gain_6mhz_rel | 0.997 | 0.987 | 0.997 | 0.972 | 0.994 | 0.988 |  |
| transients | 5 | 5 | 5 | 5 | 5 | 5 |  |
| ms_per_point | 37.2 | 32.1 | 40.7 | 35.3 | 35.5 | 30.2 |  |

## Order bench

The row array_order (the drawn array's own configuration, signoff/array.toml) counts the outputs
whose rising edges are out of mode -2's order. Its bench, `ring` (benches/ring.py), runs the
array alone in one transient, from the netlist that signoff hands over (the schematic until the
array is drawn, then the extracted array):

- **Loads** as the top netlist places them: each of the 30 outputs drives a phase buffer's
  input (the 30 phase buffers, each into its 30 fF picker load), ph0 and ph15 the divider's input
  stage (divin, its 20 uA reference from a bench source, its outputs into 10 fF each for the
  first div2), ph0, ph15, ph2, ph17, ph27 and ph12 the mode sampler (its gates the kit's
  standard cells), and every other output pair a divin_dummy and every other output a
  sampler_dummy (Tamsel outputs group notes, Dummies).
- **Boundary bias** for band 8 (the search's start) at V_MID, the middle of the window
  comparator's own window at the run's corner (benches/window.py): the array bench's control-point
  run (osc.control_points: bias cell, banddac and replica with the rings on, one 60 ns hold)
  gives vbp and the tail line, each settled within 1 mV over its last 8 ns. Sources of those values drive vbp and each ring's tail line through
  1.5 kOhm of rppd (the replica's pass gate), vbp with the replica's 1.2 pF to vdda.
- **Start** as the PLL's: the logic's own preset (rtl/tamsel_ctrl.sv in Icarus, mode -2 read
  throughout) gives the releases, rings 0 to 4 in order, 12.8 ns apart. A released ring's tail
  line rises from 0 V over 50 ps, and the preset bench's kick (0.1 mA for 40 ps into its
  position-0 load node) starts the ring. Ring 0 is on from the operating point and its 12.8 ns
  alone are not simulated: released and kicked alone, its output had died back from ~50 mV to
  0.2 uV pp (tt 27 C), 0.3 uV (ff -40 C) and 1.4 uV (ss -40 C) over the nanosecond before ring
  1's release (the bench with ring 0's release, scratch runs of 2026-12-21 23:33 to 23:41 UTC).
  At tt 27 C the two forms read 2.6403 and 2.6401 GHz, both 0 errors.
- **Reading.** Rising zero crossings of each pair phK - ph(K+15), from 6 ns after ring 4's
  release (period within 1 %, Ring release above; adjacent rings within 0.3 degrees, Tamsel
  preset design notes), over 8 whole cycles of ph0. Each edge's position, in periods from ph0's
  edge, less K/30 and less one common offset (the circular mean over all edges read), is
  rounded to its cycle; the remainder is its distance from its slot. An output is out of order
  when in any of the 8 cycles it has not exactly one rising edge, or an edge lies more than half
  an LSB (T/60) from its slot. Two outputs within half an LSB of their slots cannot rise out of
  order, so 0 means ph0 to ph29 rise in order, T/30 apart within half an LSB. A reversed order
  counts 28 to 30, the other four modes 30 each (tests/test_ring.py, on synthetic outputs). A
  slow wave, or an array that does not run, leaves fewer than 11 edges on most outputs, and the
  bench exits non-zero, as it does when a simulation fails.
- **Steps**: KLU, trap, 20 ps, as the preset bench's runs (Tamsel preset design notes, Steps).
  KLU's operating point goes to gmin stepping at once (osc.OP_GMIN): on the extracted array its
  plain Newton try failed at tt and ss 125 C, and each run was then made again with the default
  solver (6.4 and 6.2 core-minutes in the CI run of 2026-12-23, 3.3 and 3.2 with the gmin
  stepping at once, 0 order errors at both; `signoff sim signoff/array.toml ring`, 2026-12-24).
  A run whose operating point fails is run again without KLU (KLU took 22 s for 12 ns of the
  schematic's run at tt 125 C, the default solver 27 s; scratch, 2026-12-22 00:09 UTC), and one
  that stops with 'timestep too small' again at 8 ps; each prints a comment line. No run of the
  table below needed either.

A scratch run at tt -40 C with the schematic's buffers (2, 0) and (3, 0) given each other's
outputs (ph4/ph19 and ph6/ph21 swapped) read 4 errors, those four outputs (2026-12-21 23:48 UTC).

Results, `signoff run signoff/array.toml --out build/work/ring/final2 -j 3 -v`, started
2026-12-22 00:14 UTC, on the schematic array (no layout yet; the row's item
array_order/schematic passed, the row itself stays open until the extracted array exists):

| corner, temp | V_MID (V) | vbp (V) | tail line (V) | f (GHz) | period spread (%) | worst slot error (LSB) | errors | wall (s) |
|---|---|---|---|---|---|---|---|---|
| tt -40 C | 1.2499 | 1.2134 | 1.1216 | 2.6236 | 0.015 | 0.156 | 0 | 160 |
| tt 125 C | 1.2499 | 1.0214 | 1.2798 | 2.6446 | 0.061 | 0.110 | 0 | 156 |
| ss -40 C | 1.1873 | 1.0385 | 1.1779 | 2.2310 | 0.344 | 0.115 | 0 | 170 |
| ss 125 C | 1.1874 | 0.8565 | 1.3251 | 2.2382 | 0.267 | 0.114 | 0 | 136 |
| ff -40 C | 1.3124 | 1.3846 | 1.0675 | 3.1092 | 0.718 | 0.145 | 0 | 159 |
| ff 125 C | 1.3124 | 1.1789 | 1.2384 | 3.1549 | 0.278 | 0.140 | 0 | 130 |

Period spread is ph0's longest less shortest period over the 8 cycles read, against the mean;
at ff -40 C the period was still moving by 0.7 % there, while every edge sat within 0.15 LSB of
its slot.

With the boundary bias taken from osc.control_points (one 60 ns hold in place of the bench's own 40 ns run), `signoff run signoff/array.toml -v` on a clean clone (2026-12-22 02:51 UTC) read the same figures line for line.

The same command's run of 23:48 UTC (--out build/work/ring/final), on the bench before its last
changes (loads' instance lines taken from the top netlist, the check that the array's netlist
names the kicks' nodes, which a drawn array must label, and the run again without KLU), read the
same figures line for line.

The bench also ran, by hand with the tt 125 C header, on an extracted netlist of the array (flat,
capacitance only; build/signoff/array_bare.extract.array/netlists/array.spice as it stood at
2026-12-21 23:57 UTC, while the drawing was in progress): its operating point failed with KLU
and passed without, and it read 0 errors at 2.3154 GHz, worst slot error 0.175 LSB, 172 s wall
(2026-12-22 00:10 UTC). That is a scratch figure on an unfinished drawing, not the row's.

Cost: each run is ~3,500 points, the window comparator's three decks and the bias run (~1,000)
and the array's 50 ns at 20 ps (~2,500), whose transient takes 115 to 149 s of the run. The six
runs of the table took 15.3 core-minutes, three at a time (load ~4 of 8; benches/bench_times.py
on the run: longest 2.8 minutes). Alone on an idle
machine the tt -40 C run, the slowest a point, took 156 s and 2.6 core-minutes (`signoff sim
signoff/array.toml ring --corner tt --at temp=-40 --out build/work/ring/alone -j 1`,
2026-12-21 23:56 UTC), over the ~2 minutes asked of the bench. Most of it is the 38.4 ns from
ring 1's release to ring 4's; shorter gaps would start the array differently from the PLL, so
the logic's are kept.

At tt 125 C on the extracted array, `nice -n 5 signoff sim signoff/array.toml ring --corner tt
--at temp=125 --out /work/runs/array/ringbase -j 1` (2026-12-24, 18:11:37 to 18:14:57 UTC) took
3.2 core-minutes and 3.3 minutes, 3517 points: the array's transient 185 s (2518 points at 20 ps,
KLU, its operating point by gmin stepping at once with no failed attempt and no run again), the
window's three decks 11 s, the bias run 1.4 s. Nothing was cut: the run is the releases' 38.7 ns,
the 6 ns of settling and the read window, whose last ~3 periods are the 11 edges an output must
show (a shorter run would weaken that check).

## Phase spacing code

The phases bench reads DNL with benches/phases.py (Tamsel phase spacing bench notes). Each output's rising
crossings of phK - ph(K+15) over at least 20 settled periods go into an edge file in the run's
folder, and the figure is read back from that file alone. Each phase's edge time is averaged
over the cycles, LSB is T/30 of the measured period, DNL(k) = (t(k+1) - t(k)) / LSB - 1 around the
circle in mode -2's order, and the figure is the rms of the 30 values (dnl_rms_lsb on the
extracted array, dnl_schematic_lsb on the schematic). A file fails with an error
and no figure when a phase is missing or listed twice, a row has a wrong count of edges, a value
is not a plain number, an interval lies over half an LSB from the period (a missing or extra
edge), fewer than 20 periods are given, the rows do not start in one cycle, the phases do not go
once around the circle, or the closing `end` line is missing (a truncated file). The tests in
tests/test_phases.py run on edge files that tests/cases/make_phases.py writes: one phase late by
1 LSB and an unequal case, each listed in phase order and reversed, and one file for each fault.

## Open

- Control-path noise: 148 to 179 Hz/rtHz against the line's 22 (row vco_ctrl_fnoise, on
  signoff/pending) after three recorded attempts. Meeting it needs a `band_fast` pin or far
  more current (Control-path noise, above); both are beyond this group.
- V_CTRL's path lags 9.5 to 25 degrees at 6 MHz (ctrl_lag_6mhz_deg); the model takes Kvco as
  flat.
- Temperature drift within 3 % in the lock bands at V_MID, not at their V_HI (tt +3.05 %,
  ss +3.32 %) nor across every band and level (-5.29 to +5.42 % at ss and ff); Kvco rises 11
  to 13 % from -40 to 125 C at a fixed code (Temperature sweep).
- The replica keeps narrower fingers than the buffers (Temperature).
- vco_kvco_ratio is met at every corner and end, but thin at ss 125 C (1.233 against 1.25,
  band 15); vco_replica_power is met at tt (1.85 mW at 125 C) and reads 2.12 mW at ff 125 C,
  where the row does not apply.
- The band decoder's NMOS stacks push their inner nodes below vss at each code change: 1.42 to
  1.54 V across one lv device for a moment (lv_vmax_switching_v, no row); the row's
  lv_vmax_v, band bits static as the logic holds them, is 1.22 to 1.36 V.
- The band settling is measured without the array's gates on the lines; one whole-array run of a
  band step would show what they add.
- Amplifier A is now as large a part of the control path's noise as the replica's half buffer; a
  wider input pair cut it but slowed the band settling (Design failures, vco), and was not
  pursued.
