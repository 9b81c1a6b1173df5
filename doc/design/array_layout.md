# Oscillator array drawn: layout notes (block group layout)

The array of cells/array.spice and cells/abuf.spice drawn by layout/array_gds.py (`make
array-gds`, output build/array/array.gds, not in git): fifteen abuf cells on the kit's own
devices, placed and wired by the script for this block alone. "Run" below means
`signoff extract build/work/layout/array_bare.toml array` and `signoff run
build/work/layout/array_bare.toml --only drc,lvs,pex` of 2026-12-22 00:16 UTC (second pass),
on a scratch configuration whose schematic is cells/array.spice without its 60 wire-load
capacitors (the drawing replaces them; cells/array.spice has been so since, In sign-off) and
cells/abuf.spice. The first pass's figures (run of
2026-12-21 23:48 UTC) are kept under Second pass for comparison.

## For the other groups

- **Load nodes carry 20.4 to 22.9 fF of wiring (mean 21.5), not the schematic's 10 fF** (first
  pass: 23.0 to 25.2, mean 24.2). The extracted array will run slower than the schematic with
  its wire loads; the band plan needs the extracted array's own figures (Tamsel VCO design
  notes; the tool notes expect 0.45 to 0.8 of a bare schematic). About 20 fF is the floor of
  this cell and fold (Floor, below), so the plan's 10 fF should be read as ~21.5 fF. Outputs
  carry 9.9 to 11.2 fF (mean 10.6), near the 10 fF estimate.
- **Band 0 at V_LO on the extracted array: 1.5474 GHz at tt -40 C and 1.2991 GHz at ss 125 C**,
  0.893 and 0.915 of the schematic's 1.7328 and 1.4202 (first pass 1.5006 and 1.2627, 3.1 and
  2.9 % slower). Scratch runs `signoff sim build/work/layout/tamsel_ext.toml array --corner tt
  --at temp=-40 -j 1` (and `--corner ss --at temp=125`), 2026-12-22 00:14 UTC, on a copy of
  signoff/tamsel.toml whose array cell has this layout; both frequencies read from the first
  transient's raw file with the bench's own plateau (mode -2 checked), since the bench then
  stops (Not done here). The first pass's figures are the same reading of the runs in
  build/work/design/x (2026-12-21 23:50 UTC).
- **Ports.** ph0..ph29 leave the east edge (x = 52.0 um) on Metal3, 0.2 um wide, six a row in
  the order outp(j=0..2), outn(j=0..2) of that row's buffers; vbn0..vbn4 on Metal2 at the west
  edge, one a row; vbp on Metal4 at the west edge; vss on Metal5 at the bottom edge, vdda on
  Metal5 at the top. The block is 54.2 x 223.5 um (array.area_um2 12114).
- **signoff/array.toml and signoff/tamsel.toml** take `layout = "build/array/array.gds"`, and
  cells/array.spice lost its 60 wire-load capacitors, which LVS found as 60 cap_cmim in the
  schematic and none drawn (scratch run of 23:44 UTC) (In sign-off, below).

## Floorplan (Tamsel architecture, The array: Symmetry)

- **Rows are rings, columns positions.** Row order from the top: rings 0, 4, 1, 3, 2, so that
  every coupling (ring i-1 into ring i, and ring 4 into ring 0) spans one or two rows. Column j
  holds position j of every ring.
- **One cell, 17.0 x 44.2 um, fifteen times.** Bottom band: sink resistors, sinks, tail and tail
  resistor (hv NMOS and rppd, gates on the row's vbn line, Metal2). Middle band: six npn13G2
  from the kit's sg13g2_pr cell in two columns of three, pair, coupling pair and follower, the
  p side (q2, q4, qf1) on the left and the n side (q1, q3, qf2) as its mirror. Top band: the
  four hv PMOS turned flat in two rows under the vdda rail, one well, gates on the row's vbp
  line (Metal3). Each net leaves a device on Metal1 (emitters on Metal2) into a vertical
  Metal2 lane; the lanes of the p side mirror those of the n side.
- **Ring wires and closure alike.** Each load node has one Metal3 track along its row, 40.5 um
  long for every node (the longest need, the closure from position 2 back to 0, sets it; the
  others run past their last tap), reaching its own load lane, the next buffer's ring input and
  the coupling wire to the next ring. The channel over the transistors holds, 1.2 um apart from
  the bottom (y = 18.4 um in the cell, just above the pair's base at 18.2): the six load tracks
  in phase order (p0, p1, p2, n0, n1, n2, so neighbours are 60 degrees apart and no buffer's
  two sides touch: 0.6 to 0.8 fF between them), the cn and cp landings, then the six outputs.
  The ring-input lanes so end at 24.6 um (6.7 um long, 17.5 in the first pass).
- **Coupling wires alike.** Each coupling is a vertical wire over the destination column, 97.3
  um for every one (two rows); the one-row couplings (ring 2 into 3, ring 4 into 0) run past
  their ends to the same length. Six slots a column, 1.8 um apart, Metal4 and Metal5 in turn
  (x = 4.0 to 13.0 um in the cell): the couplings into rings 1 and 2 share one slot end to end
  (the lower wire runs on downward, the upper one upward, 1.1 um or more apart), as do those
  into rings 3 and 0; into ring 4 has its own; the three cp slots lie left of the three cn
  slots, so a buffer's two coupling wires are three slots apart. At the destination a Metal3
  landing, 12.7 um for cp and cn alike, takes the slot to the lane.
- **Outputs alike.** Every output is a Metal3 track across the whole row to the east edge, 51.7
  um, whichever column drives it, plus its 19.1 um lane.
- **Supplies and bias in a grid.** Metal1 vss and vdda rails a row, Metal5 straps a column joined
  at the bottom (vss) and the top (vdda) edge; vbp a Metal3 line a row joined by one Metal4 line
  at the west edge; vbn a Metal2 line a row.

Wire per load node: own load lane 22.4, next buffer's ring-input lane 6.7, track 40.5,
coupling wire 97.3, landing 12.7 and coupling lane 2.3 um: 182 um (first pass 194), against the
~70 um of the floorplan the schematic's comment planned (25 x 30 um cells); the fold of five
rings over one axis makes two of the five couplings one row long and three two rows, and equal
length takes the longer.

## Checks (run of 2026-12-22 00:16 UTC)

| check | result |
|---|---|
| drc | pass: no violation in the kit's KLayout deck (density and antenna rules not run) |
| lvs | pass: 240 devices and 38 ports match |
| pex | array.wiring_fF 1135 fF (capacitance only; first pass 1178) |

## Extracted loads (build/extracted/array.spice, the run above)

| node | schematic estimate | extracted wiring, 30 nodes |
|---|---|---|
| load nodes l00p..l42n | 10 fF (cwl) | 20.4 (l22n) to 22.9 fF (l11p), mean 21.5 |
| of it: supplies, bias and substrate | | 7.9 to 10.5, mean 9.2 |
| of it: other load nodes | | 6.2 to 9.4, mean 8.1 |
| of it: outputs (own follower's mostly) | | 2.0 to 3.1, mean 2.5 |
| of it: tails and the rest | | 1.3 to 2.2, mean 1.7 |
| load nodes, phase-weighted | | 18.0 to 21.5 fF, mean 19.8 (first pass 18.8 to 24.7, mean 21.5) |
| outputs ph0..ph29 | 10 fF (cwo) | 9.9 (ph25) to 11.2 fF (ph16), mean 10.6 |

The two sides of one buffer differ by up to 2.0 fF (l11p against l11n; mean 1.4), from their
different neighbours; the phase spacing this leaves is for the phases bench on the extracted
array. The figures are sums of the netlist's wiring capacitors at each node (script in
build/work/layout, not committed). "Phase-weighted" counts each capacitor to another load node
or an output as C (1 - cos dphi), dphi the two nodes' phase difference in mode -2 with equal
swings (own follower's output nearly free, a buffer's other side twice), and capacitors to
supplies and bias in full: a rough measure of what slows the ring, not a simulation. The first
drawing carried 40.7 fF a load node (Design failures, array layout).

## Second pass (2026-12-22)

Aim: bring the load nodes' wiring toward the schematic's 10 fF, keeping the architecture's
symmetry (Tamsel architecture, The array: Symmetry). Each line is a drawing by
layout/array_gds.py, extracted as in the run above (`signoff extract` of a scratch
configuration on the drawing; DRC and LVS run only where the checks column says so); fF as
min to max (mean) over the 30 load nodes, area 12114 um2 for all.

| drawing | load nodes | phase-weighted | outputs | checks |
|---|---|---|---|---|
| first pass | 23.0 to 25.2 (24.2) | 18.8 to 24.7 (21.5) | 10.3 to 11.7 (10.9) | pass, 23:48 |
| A: channel reordered: load tracks low in phase order, landings, outputs above; ring-input lanes 17.5 to 6.7 um | 21.3 to 23.5 (22.3) | 17.9 to 22.4 (20.1) | 9.8 to 11.3 (10.7) | pass, 00:05 |
| A, load tracks 1.5 / 1.8 um apart | (22.5) / (22.8) | | | not run |
| A, each load track beside its own output | 24.3 to 26.1 (25.1) | (22.0) | | not run |
| A, p tracks, landings, n tracks, outputs | 22.0 to 23.9 (22.9) | (20.8) | | not run |
| A, slots all Metal5 / all Metal4 | (22.6) / (23.7) | | | not run |
| A, slots 1.3 / 1.4 um apart | (22.3) / (22.5) | | | not run |
| A, cn slots left and cp right (landings 7.6 um) | (22.2) to (22.8) | | | not run; a ring's cp and cn slots side by side gave 5.2 fF between a buffer's sides |
| A, Metal5 straps only at the west (vss) and east (vdda) columns | (22.0) | (19.8) | | not run; a weaker grid |
| B (kept): A, six slots a column 1.8 um apart, two pairs of couplings sharing a slot end to end | 20.4 to 22.9 (21.5) | 18.0 to 21.5 (19.8) | 9.9 to 11.2 (10.6) | pass, 00:16 |
| B, the six slots 2.16 um apart from x = 3.1 um, Metal5 first | 20.6 to 23.1 (21.7) | (20.1) | | not run |
| B, four other orders of the six slots | (21.4) to (21.7) | (20.7) to (20.9) | | not run |
| C: B with all six slots on Metal5, 2.16 um apart from x = 3.1 um, and the load tracks p1, n0, n2 on Metal4 | 20.0 to 21.8 (21.0) | 18.2 to 21.7 (20.2) | 9.8 to 10.9 (10.4) | pass, 00:19 |
| C, four other orders of the six slots | (21.0) to (21.1) | (20.0) to (20.3) | | not run |

Band 0 at V_LO on each drawing (GHz, tt -40 C / ss 125 C; schematic 1.7328 / 1.4202), read as
under For the other groups from `signoff sim` runs of build/work/layout/tamsel_ext.toml and of
its copies on A and C (2026-12-22 00:14 to 00:27 UTC; the first pass from the runs in
build/work/design/x, 2026-12-21 23:50 UTC): first pass 1.5006 / 1.2627, A 1.5379 /
1.2919, B 1.5474 / 1.2991, C 1.5413 / 1.2937. C has the fewest femtofarads but, by the phase-weighted
count, more of them between nodes of opposite phase (its Metal5 slots side by side), and runs
slower than B; so B is kept. Neither the plain count nor the phase-weighted one orders all four drawings right.
C's loads are the more even (spread 1.8 fF against 2.5, a buffer's two sides 1.7 fF apart at
most against 2.0), should the phases bench ask for that.

Where it goes (l11p, the worst node, in B): supplies, bias and substrate 9.7 fF; the two load
nodes whose tracks lie beside its own 1.4 each; its own output 1.3; the load node of the
buffer whose coupling input it drives 1.4. On the first pass, a slot 20 um longer added 1.7
fF (0.085 fF/um) and a track 10 um longer 1.2 fF (0.12 fF/um), against 0.056 fF/um for a lone
0.2 um Metal5 wire over substrate in the kit's Magic deck (7.1 aF/um2 of area, 27.5 aF/um an
edge): spreading wires gives back to the substrate most of what it takes from the neighbours,
and the lanes that reach a wider channel cost more than the spacing saves. Sharing slots cut
a column's ten slots to six, which took 0.8 fF (mean) of slot-to-slot coupling off the nodes.
A's variants from the pitch line to the slot lines were drawn with A's first track order (p0,
n1, p2, n0, p1, n2), whose mean was the same 22.3 fF.

### Floor of this cell and fold

- Both cycles are odd: five rings in the coupling loop, three positions in a ring. Folded onto
  a grid, each keeps one link two pitches long, and equal length makes every wire take it: a
  ring track of at least two cell widths and a coupling wire of at least two cell heights,
  2 (17.0 + 44.2) = 122 um a node, plus ~44 um of lanes and landing that the cell's stacking
  sets (the load lane alone runs 22 um from the pair's collector to the PMOS drains). At the
  measured 0.085 to 0.12 fF/um that is ~17 fF before the in-cell wiring: ~20 fF is what this
  cell can reach (an estimate from those figures, not a drawing).
- Rings along the cell's short pitch (considered, not drawn): the couplings would span two
  column pitches (34 um) and the ring wires two row pitches (88 um), the same sum; each row's
  channel would carry ten load and ten output tracks instead of six and six, and every output
  would cross five columns to the edge (~85 um against 51.7, some 4 fF more on each output).
- A shorter cell (considered, not drawn): the bottom band's resistors and transistors (PCell
  outlines) fill ~145 um2 of the 17 um width, 8.6 um of height with no spacing at all; with
  the spacing rules an estimated 11 um, so turning them saves at most ~2.5 um of the 13.5 um
  band, ~5 um of coupling wire and ~0.4 fF. A much smaller cell needs smaller devices, a matter
  for the buffer's schematic.

## Extracted array in the benches

"Run" here means `signoff sim build/work/extract/tamsel_x.toml array --corner C --at temp=T
--out build/work/extract/run_CT -j 1` of 2026-12-22 (ss 125, ff -40 and tt -40 C started 02:13
UTC, tt 125, ss -40 and ff 125 C at 02:21): a copy of signoff/tamsel.toml whose array cell is
drawing B (layout above, extracted at each run) over the schematic without its wire loads, and
whose array bench is a scratch copy of benches/array.py with the probes below. "Schematic" is
CI's run of the array bench on cells/array.spice with its wire loads (the CI run of 2026-12-22, its array runs 00:33
to 00:41 UTC). Scratch decks and their logs are in build/work/extract (not in git).

### Probes on the flat netlist

The extracted array is flat: inner nets are xb00_e, xb00_et, xb00_f1; HBTs keep their names
(Xb00_xq1 .. Xb00_xqf2); the MOS are X0.. in no fixed order, a tail's two fingers are two
devices, and 30 of the 60 sinks and tail fingers list source before drain. The scratch bench
(build/work/extract/array.py) reads each buffer's inputs and outputs from its HBTs (bases of xq1
to xq4, emitters of the followers, collectors checked on the buffer's own load nodes), takes
every Vds as the difference of its two node voltages, and finds each sink and tail finger by its
nets (gate on the ring's vbn line, channel between the two nets) for its ids and vdsat, which
PSP gives for the device as it conducts whichever end is named drain (one hv NMOS both ways
round, ngspice op at tt 27 C, scratch: 78.17 uA, vds 1.073 V, vdss 0.2196 V both ways). Every
row keeps its meaning; on the schematic the same code names the hierarchical instances (`signoff
sim build/work/extract/tamsel_s.toml array --corner tt --at temp=-40`, 2026-12-22 02:33 UTC, on
cells/array.spice with its wire loads: all 87 figures as CI's, only the timing lines differ).
The scratch bench also prints the band figures before the control-path runs. The change against
benches/array.py is build/work/extract/array_proposal.diff, offered to the vco group;
benches/array.py is not changed.

### Band plan on the extracted array

Rows at every corner, extracted (schematic); the run above:

| row | tt -40 C | tt 125 C | ss -40 C | ss 125 C | ff -40 C | ff 125 C | bound |
|---|---|---|---|---|---|---|---|
| range_low (GHz) | 1.547 (1.733) | 1.470 (1.643) | 1.371 (1.501) | 1.299 (1.420) | 1.746 (2.007) | 1.662 (1.905) | <= 2.40 |
| range_high (GHz) | 3.526 (3.931) | 3.687 (4.094) | 2.989 (3.257) | 3.074 (3.338) | 4.238 (4.852) | 4.468 (5.089) | >= 2.60 |
| band_tuning (%) | 24.2 (24.1) | 27.0 (27.1) | 20.7 (20.6) | 22.0 (21.8) | 29.6 (29.4) | 33.1 (32.9) | >= 18 |
| band_step (%) | 4.13 (4.10) | 4.77 (4.72) | 4.09 (4.07) | 4.71 (4.67) | 4.18 (4.17) | 4.78 (4.75) | <= 6 |
| band_overlap (%) | 20.9 (20.8) | 23.4 (23.4) | 17.2 (17.1) | 18.6 (18.5) | 26.5 (26.4) | 29.4 (29.1) | >= 12 |
| vco_kvco_ratio | 1.115 (1.109) | 1.155 (1.122) | 1.085 (1.086) | 1.246 (1.233) | 1.132 (1.138) | 1.116 (1.115) | <= 1.25 |
| lock_band | 9 (6) | 9 (6) | 13 (11) | 12 (10) | 5 (2) | 5 (2) |  |
| kvco_lock_ghz_per_v | 0.78 (0.76) | 0.88 (0.84) | 0.71 (0.71) | 0.75 (0.76) | 0.89 (0.89) | 0.98 (0.97) |  |
| vco_slew_margin | 2.20 (2.25) | 2.56 (2.65) | 2.28 (2.26) | 2.64 (2.64) | 2.12 (2.24) | 2.46 (2.64) | >= 1.5 |
| vco_array_power (mW) | 16.6 (14.0) | 23.5 (19.8) | 17.7 (15.7) | 23.5 (20.9) | 15.9 (13.4) | 22.5 (18.9) | <= 56 (tt) |
| vco_replica_power (mW) | 1.41 (1.32) | 1.97 (1.85) | 1.28 (1.22) | 1.75 (1.66) | 1.60 (1.51) | 2.23 (2.12) | <= 2 (tt) |
| vco_sink_vds_margin (V) | 0.73 (0.73) | 0.50 (0.51) | 0.64 (0.64) | 0.42 (0.43) | 0.81 (0.82) | 0.57 (0.57) | >= 0.1 |
| vco_tail_headroom (V) | 0.92 (0.92) | 0.73 (0.73) | 0.82 (0.82) | 0.65 (0.65) | 1.00 (1.01) | 0.80 (0.80) | >= 0.3 |
| vco_hbt_vbc (V) | 0.392 (0.392) | 0.412 (0.412) | 0.382 (0.381) | 0.405 (0.405) | 0.403 (0.402) | 0.423 (0.423) | <= 0.45 |
| vco_hbt_vce (V) | 1.161 (1.156) | 1.085 (1.080) | 1.157 (1.152) | 1.085 (1.081) | 1.169 (1.164) | 1.092 (1.087) | <= 1.6 |
| vco_lv_vmax (V) | 1.346 (1.338) | 1.251 (1.246) | 1.291 (1.284) | 1.222 (1.218) | 1.373 (1.363) | 1.315 (1.315) | <= 1.5 |
| vco_interp_err (%) | 0.042 (0.062) | 0.081 (0.114) | 0.002 (0.016) | 0.062 (0.156) | 0.065 (0.066) | 0.043 (0.023) | <= 0.3 |
| vco_band_settle (ns) | 14.0 (16.3) | 18.9 (18.0) | 15.8 (15.7) | 30.8 (24.9) | 19.9 (16.9) | 15.6 (16.4) | <= 102 |
| vco_ctrl_fnoise (Hz/rtHz) | 147 (154) | 170 (169) | 144 (148) | 164 (166) | 153 (166) | 171 (179) | <= 22 |
| ctrl_lag_6mhz_deg | 11.3 (11.0) | 19.8 (18.5) | 14.4 (14.0) | 26.7 (24.8) | 9.5 (9.5) | 15.5 (15.1) |  |
| core_minutes | 6.5 (5.7) | 5.4 (5.2) | 5.7 (5.8) | 6.3 (5.1) | 6.5 (5.5) | 5.1 (5.0) |  |

Extracted over schematic, every band:

| extracted / schematic | tt -40 C | tt 125 C | ss -40 C | ss 125 C | ff -40 C | ff 125 C |
|---|---|---|---|---|---|---|
| f at V_LO, bands 0 to 15 | 0.893 to 0.896 | 0.895 to 0.902 | 0.914 to 0.916 | 0.915 to 0.920 | 0.870 to 0.873 | 0.872 to 0.877 |
| f at V_MID, bands 0 to 15 | 0.894 to 0.896 | 0.896 to 0.902 | 0.914 to 0.917 | 0.916 to 0.921 | 0.870 to 0.873 | 0.873 to 0.877 |
| f at V_HI, bands 0 to 15 | 0.894 to 0.897 | 0.896 to 0.902 | 0.915 to 0.918 | 0.917 to 0.921 | 0.871 to 0.873 | 0.874 to 0.878 |

Every band row is still met at all six corners; the extracted array runs at 0.87 (ff) to 0.92
(ss) of the wire-loaded schematic, the same share across bands and levels within 0.01, so
tuning, steps, overlap and Kvco linearity move by less than 0.3 points, except vco_kvco_ratio at
ss 125 C: 1.246 against 1.25, in band 15 (1.233 on the schematic), the top band's current near
the master copy's headroom there. Tuning table (GHz at V_LO / V_MID / V_HI), the run above:

| band | tt -40 C | tt 125 C | ss -40 C | ss 125 C | ff -40 C | ff 125 C |
|---|---|---|---|---|---|---|
| 0 | 1.547 / 1.766 / 1.974 | 1.470 / 1.707 / 1.938 | 1.371 / 1.532 / 1.687 | 1.299 / 1.476 / 1.649 | 1.746 / 2.058 / 2.352 | 1.662 / 1.996 / 2.321 |
| 1 | 1.603 / 1.831 / 2.047 | 1.532 / 1.780 / 2.021 | 1.421 / 1.588 / 1.749 | 1.354 / 1.538 / 1.719 | 1.808 / 2.133 / 2.440 | 1.732 / 2.082 / 2.423 |
| 2 | 1.657 / 1.894 / 2.118 | 1.593 / 1.851 / 2.103 | 1.470 / 1.643 / 1.810 | 1.408 / 1.600 / 1.788 | 1.869 / 2.207 / 2.526 | 1.802 / 2.168 / 2.523 |
| 3 | 1.724 / 1.971 / 2.206 | 1.668 / 1.939 / 2.203 | 1.529 / 1.710 / 1.884 | 1.474 / 1.675 / 1.872 | 1.944 / 2.298 / 2.632 | 1.887 / 2.272 / 2.644 |
| 4 | 1.789 / 2.046 / 2.292 | 1.742 / 2.026 / 2.303 | 1.586 / 1.775 / 1.957 | 1.539 / 1.749 / 1.955 | 2.017 / 2.387 / 2.736 | 1.971 / 2.374 / 2.764 |
| 5 | 1.853 / 2.121 / 2.377 | 1.814 / 2.111 / 2.400 | 1.643 / 1.839 / 2.028 | 1.602 / 1.821 / 2.037 | 2.088 / 2.474 / 2.838 | 2.053 / 2.475 / 2.881 |
| 6 | 1.927 / 2.208 / 2.477 | 1.900 / 2.211 / 2.515 | 1.709 / 1.914 / 2.112 | 1.677 / 1.907 / 2.132 | 2.172 / 2.576 / 2.960 | 2.151 / 2.593 / 3.019 |
| 7 | 2.001 / 2.294 / 2.575 | 1.984 / 2.310 / 2.628 | 1.774 / 1.987 / 2.194 | 1.750 / 1.991 / 2.226 | 2.255 / 2.677 / 3.078 | 2.247 / 2.710 / 3.155 |
| 8 | 2.073 / 2.378 / 2.670 | 2.066 / 2.407 / 2.738 | 1.837 / 2.058 / 2.274 | 1.823 / 2.074 / 2.319 | 2.336 / 2.776 / 3.195 | 2.341 / 2.825 / 3.288 |
| 9 | 2.154 / 2.474 / 2.780 | 2.161 / 2.519 / 2.864 | 1.909 / 2.141 / 2.367 | 1.905 / 2.168 / 2.423 | 2.428 / 2.890 / 3.329 | 2.449 / 2.955 / 3.441 |
| 10 | 2.235 / 2.569 / 2.888 | 2.254 / 2.629 / 2.986 | 1.980 / 2.222 / 2.457 | 1.986 / 2.260 / 2.524 | 2.520 / 3.002 / 3.461 | 2.555 / 3.084 / 3.590 |
| 11 | 2.325 / 2.675 / 3.009 | 2.359 / 2.751 / 3.122 | 2.060 / 2.313 / 2.558 | 2.078 / 2.364 / 2.635 | 2.621 / 3.127 / 3.608 | 2.675 / 3.228 / 3.757 |
| 12 | 2.414 / 2.778 / 3.127 | 2.463 / 2.870 / 3.254 | 2.138 / 2.402 / 2.657 | 2.167 / 2.464 / 2.740 | 2.721 / 3.251 / 3.752 | 2.792 / 3.370 / 3.921 |
| 13 | 2.512 / 2.893 / 3.258 | 2.577 / 3.000 / 3.398 | 2.224 / 2.500 / 2.767 | 2.266 / 2.572 / 2.854 | 2.833 / 3.388 / 3.912 | 2.922 / 3.525 / 4.101 |
| 14 | 2.608 / 3.006 / 3.386 | 2.688 / 3.127 / 3.537 | 2.308 / 2.595 / 2.873 | 2.362 / 2.676 / 2.962 | 2.941 / 3.521 / 4.067 | 3.049 / 3.679 / 4.278 |
| 15 | 2.713 / 3.129 / 3.526 | 2.810 / 3.264 / 3.687 | 2.400 / 2.700 / 2.989 | 2.466 / 2.787 / 3.074 | 3.061 / 3.667 / 4.238 | 3.187 / 3.845 / 4.468 |

Other figures that moved: the lock band's array power up 13 to 19 % (a slower ring needs more
current for 2.5 GHz), replica power at tt 125 C 1.97 mW against vco_replica_power's 2 mW (1.85
on the schematic), band_settle_ns at ss 125 C 30.8 ns (24.9; bound 102). vco_ctrl_fnoise is
missed as on the schematic (143.6 to 171.4 Hz/rtHz against 22, already pending).

Drift from -40 to 125 C at a fixed code and V_MID (`python benches/array.py --drift` on the runs
above), in each corner's lock bands: tt band 9 +1.80 %, ss bands 12 and 13 +2.55 and +2.87 %, ff
band 5 +0.04 % (schematic, its lock bands: -0.16, +1.36 and +1.82, -2.11 %); worst over all
bands and levels -5.14 (tt), -5.40 (ss), +5.28 % (ff, band 15 at V_HI). Design review R4's 3 %
in the lock bands still holds, by 0.13 points at ss.

### Lock band and rebalance

The search takes the band whose count at V_MID is nearest 128 (Tamsel architecture, Logic
sequence and lock time); on the extracted array that is band 9 at tt (both ends), 13 at ss -40 C
and 12 at ss 125 C, 5 at ff (both ends), against 6, 11, 10 and 2 on the schematic: three codes
up at tt and ff, two at ss. Two codes stay above the lock at ss -40 C (bands 11 to 15 hold 2.5
GHz in their window there), and range_high's margin there is 15.0 % (2.989 against 2.60 GHz; the
architecture plans >= 15 % each side, Tamsel architecture, The array), against 37 % under
range_low at ff -40 C (1.746 against 2.40 GHz).

- **A uniform current raise does not serve.** The banddac's master copy at x6 instead of x5
  (xmmo 540/0.4 um in 36 fingers, xrmo w=24u; scratch build/work/extract/banddac_x6.spice, run
  as above on build/work/extract/tamsel_x6.toml, 2026-12-22 02:27 UTC) puts the lock back in
  band 6 at tt -40 C, 2 at ff -40 C and 10 at ss -40 C (all band rows met there), but at ss 125
  C the top bands run out of headroom: band_tuning 16.9 % (>= 18) and vco_kvco_ratio 2.09 (<=
  1.25) in band 15, interp_err 0.79 %, sink_vds_margin 0.28 V (Design failures, array layout).
  The lock bands this restores were predicted from the extracted runs' f against iband (a cubic
  in log-log through the 48 points, 0.14 % at most from them): 6, 2 and 9 at tt -40, ff -40 and
  ss 125 C, as run.
- **Nor does a smaller one.** Two codes (x5.67: xmmo in 34 fingers, xrmo w=22.7u; scratch
  banddac_x567.spice on tamsel_x567.toml, every corner, 2026-12-22 02:33 to 02:47 UTC): lock
  bands 7 at tt, 11 at ss -40 C, 3 at ff, range_high 3.238 GHz at ss -40 C and range_low 1.882
  GHz at ff -40 C (24.5 % and 27.5 % margin), every band row met at the other five corners
  (vco_kvco_ratio 1.195 at tt 125 C against 1.155 at x5); at ss 125 C again vco_kvco_ratio 1.76
  in band 15 and interp_err 0.57 % (band_tuning 19.2 %).
- **What would.** At ss 125 C band 15 at V_HI already takes nearly all the headroom there is
  (1.62 mA of iband), and the lock at ss sits in band 12 or 13, two or three codes below it, so
  no choice of DAC steps or tail currents gives the ss lock more bands above it: a narrower DAC
  span (base 72 units, segments 4, 4, 5, 5, 5, 5, 6, 6, 6, 7, 7, 7, 8, 8, 9, the top kept at 164
  units) is predicted by the same fit to move the lock one code down at tt and ff and none at ss
  (bands 8, 12 to 13, 4; not run). The room has to come from the top band's headroom (the master
  copy and the degenerated tail line, a matter for the replica and banddac) or from a faster
  drawn cell. Until then the plan stands as run: no band row is missed at any corner, and the
  lock sits in bands 5 (ff) to 13 (ss -40 C).

### The operating point with KLU (tt 125 C)

Reproduced with the ring bench's deck on this extraction as a plain `.op` at tt 125 C
(build/work/extract/op/e0.sp, ngspice 2026-12-22 02:14 UTC): with KLU it fails ("Dynamic gmin
stepping failed", then true gmin and source stepping, "Transient op failed, timestep too
small"), 24 s; without KLU it passes in 7 s. The NaN is not the extraction's: every npn13G2 with
the kit's self-heating (selft=1) gives "The temperature limiting function received NaN" on the
first Newton step (one HBT alone at 125 C, scratch; not at 27 C, nor with selft=0), and every
deck of the oscillator group run here, schematic or extracted, KLU or not, at -40, 27 or 125 C,
prints it and goes on to dynamic gmin stepping. With the extracted array KLU's gmin stepping
fails, at tt 125 C only: the same deck with the ss or ff header at 125 C (tt's boundary bias
kept), or tt at -40 or 27 C, passes with KLU (scratch, same date), and so does tt 125 C with
selft=0 on the array's 90 HBTs (not a fix: it changes the devices).

It is not the floating nets: at DC the capacitors are open, and the deck passes with every
capacitor removed but the 45 Rfloat nodes kept; it fails with Rfloat removed, with the body
nodes tied to ground through 1 GOhm, or with `.nodeset` 0 on them; it passes with the 45 nodes
and their capacitors removed (structure only: the capacitors put entries in the matrix, so KLU's
ordering changes). gminsteps=100 and noopiter fail; a `.nodeset` of every node from the default
solver's solution passes. So it is KLU's recovery from the NaN start, on one matrix at one
corner.

Fix that keeps KLU: `gmin=1e-11` in the deck's options (junction shunts 10 pA/V instead of 1).
It passes the failing deck and its three failing variants (Rfloat removed, 1 GOhm, .nodeset);
rshunt=1e10 passes too but leaks 100 pA/V from every node (V_CTRL, hold capacitor), so not that.
The ring bench with it (a scratch copy of benches/ring.py whose KLU runs add gmin=1e-11,
`signoff sim build/work/extract/array_g.toml ring --corner tt --at temp=125`, 2026-12-22 02:27
UTC) keeps KLU: 0 order errors, 2.3825 GHz, slot error 0.187 LSB, 111 s wall. The bench as it
stands (`signoff sim build/work/extract/array_o.toml ring --corner tt --at temp=125`, 02:36 UTC)
falls back to the default solver and reads the same: 0 errors, 2.3825 GHz, slot error 0.189 LSB,
151 s wall.

The loop's and preset's decks with this extraction put in place of the schematic array (CI's
decks of 2026-12-22, each cut to its operating point and 40 ps; build/work/extract/kl): loop
held and step at tt, ss and ff (27 C, the loop's transistor temperature) and probe_held and
probe_step at tt; preset release_shared at all six corners and ends and check at tt 125 C: every
one passes with KLU as it stands (each with the NaN line and gmin stepping). The preset's
release_v0 to v3 start from the shared run's node voltages, written with the schematic's node
names, and were not run.

### The floating nets

There are 45, not five: net_X_Y_ROW (X_Y the x, ROW the y of a corner, in um with _ for the
point), three a cell. Each is the body of one rppd, on PolyRes (128/0) in build/array/array.gds:
all 45 lie on the lower-left corner of a PolyRes shape (15 of 2.0 x 7.7 um, the tail resistors
xrt at x = 9.0 um in the cell; 30 of 2.0 x 12.3 um, the sink resistors xrf1 and xrf2 at 0.6 and
14.4 um; y = 2.3 um in the row; klayout on the built GDS, scratch). The kit's Magic deck
extracts rppd as a device on its body layer (pres) whose terminals are the contacted heads, so
the body's own capacitance (2.0 fF for xrt, 3.0 to 3.3 fF for xrf, to vss; 0.25 fF to the sink's
source; at most 0.08 fF to one load node, 0.3 fF from all bodies to one) lands on a node of its
own, tied to ground through Rfloat 1e15. Harmless: not a drawing fault, and what it leaves out
(half a body's 3 fF on the sink's or tail's source, a node of ~1 kOhm, a pole above 100 GHz) is
negligible; the load nodes' couplings to the bodies reach ground through them all the same. It
recurs in any drawing with rppd.

## Planted fault

The array's configuration carries one layout fault, array_closure_straight, a patch to the drawing
script that draws ring 3's closure straight. Buffer xb30's inp lane takes its via on the track of
l32p and its inn lane on l32n, where the schematic crosses them (inp on l32n), so ring 3 closes
without its inversion. The script then follows the moved taps and draws every load track 47.1 um
long instead of 40.5. DRC passes on the faulty drawing (a scratch configuration on it, `--only
drc,lvs`, 04:41 UTC), and LVS fails: xb30's ring pair (xq1, xq2) is wired differently from the
schematic. Run: `signoff run signoff/array.toml --only lock,drc,lvs,pex,faults -j 1`, 2026-12-22
04:56 UTC, in which lock, drc, lvs (240 devices and 38 ports match) and pex (1135 fF) pass on the
clean drawing and lvs catches the fault (24 s for the faults check, the build in the copy
included). The ring bench was not run on the faulty drawing.

## Picture

doc/plots/array_layout.png is generated by `$PYTHON_EXE layout/array_gds.py --png
build/array/array.gds doc/plots/array_layout.png` (2026-12-22 00:16 UTC, second pass).

## In sign-off (2026-12-22)

Since commit bab2c2a the array's layout key is build/array/array.gds in signoff/array.toml and
signoff/tamsel.toml, cells/array.spice has no wire-load capacitors, and every bench that lists
the array simulates its extracted netlist: array (probes by node, Extracted array in the
benches), ring (KLU with gmin 1e-11), model, preset, loop and phases. Runs on the committed
tree, `signoff sim signoff/tamsel.toml array --corner ss --at temp=125 --out
build/work/design/x_array_ss125 -j 1` and `signoff sim signoff/array.toml ring --corner tt --at
temp=125 --out build/work/design/x_ring_tt125 -j 1` (2026-12-22 04:38 UTC): the array bench's
rows as the scratch run's at ss 125 C above (kvco_ratio 1.2459, range_low 1.2991 GHz,
range_high 3.0744 GHz, vco_ctrl_fnoise 164.45 Hz/rtHz); ring at tt 125 C 2.3825 GHz at band 8,
V_MID, array_order 0, with KLU's operating point. The band plan is unchanged (Lock band and
rebalance). CI's figures at every corner are in the README's table and doc/results.md.

## Not done here

- The npn13G2 cell's own substrate ring has no contacts; the substrate is tied by ptap1 under
  each row's vss rail, 15 to 36 um from the transistors.
- The extraction holds 45 floating nets (net_*, each tied to ground through Rfloat 1e15), not
  five: the rppd bodies, harmless (Extracted array in the benches, The floating nets).
