# Oscillator array drawn: layout notes (block group layout)

The array of cells/array.spice and cells/abuf.spice drawn by layout/array_gds.py (`make
array-gds`, output build/array/array.gds, not in git): fifteen abuf cells on the kit's own
devices, placed and wired by the script for this block alone. "Run" below means
`signoff extract build/work/layout/array_bare.toml array` and `signoff run
build/work/layout/array_bare.toml --only drc,lvs,pex` of 2026-12-22 00:16 UTC (second pass),
on a scratch configuration whose schematic is cells/array.spice without its 60 wire-load
capacitors (the drawing replaces them) and cells/abuf.spice. The first pass's figures (run of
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
- **signoff/array.toml** needs `layout = "build/array/array.gds"`, and LVS matches only against
  a schematic without the wire-load capacitors: against cells/array.spice as it stands the run
  fails with 60 cap_cmim in the schematic and none drawn (scratch run of 23:44 UTC).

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

## Picture

doc/plots/array_layout.png is generated by `$PYTHON_EXE layout/array_gds.py --png
build/array/array.gds doc/plots/array_layout.png` (2026-12-22 00:16 UTC, second pass).

## Not done here

- The array bench on the extracted array stops after its first transient at both corners run
  ("follower current never below its sink's" at band 0): its device probes name the
  schematic's instances (xarr.xb00.xmf1), which the flat extracted netlist names otherwise (MOS
  as X0.., HBTs as Xb00_xqf1); such a probe now voids the run (benches/spice.py). Only band 0
  at V_LO was read (above); the array_order row and the phases bench on the extracted array
  come next.
- The npn13G2 cell's own substrate ring has no contacts; the substrate is tied by ptap1 under
  each row's vss rail, 15 to 36 um from the transistors.
- No planted layout fault yet.
- The extraction holds five floating nets (net_0_6_*, each tied to ground through Rfloat 1e15,
  a few 0.01 to 0.1 fF to the load nodes), as many as there are rows: not yet identified.
- The extracted array's operating point failed with KLU at tt 125 C and passed without it, in a
  scratch run of the ring bench on an earlier state of the drawing (Tamsel VCO design notes,
  Order bench).
