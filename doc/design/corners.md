# Corners: design notes

Every row runs at the specification's three corners (Tamsel specification, part 2, Corners), and
rows marked "at temp" run each corner at -40 and 125 °C in place of its own temperature. The
slow and cold crossing (ss MOS and wcs passives at -40 °C, 2.375 V) is therefore part of every
sign-off. The corners tie the MOS to the passives and the HBT (ss with wcs, ff with bcs) and
the supply to the process, so the crossings that the specification's ranges allow beyond them
are run once outside CI.

## Corner crossings

`make crossings` runs each block's shortest bench at five points and writes its figures into the
generated table Corner crossings:

| crossing | MOS | res, cap, hbt | vdd, vdd_logic | temperatures |
|---|---|---|---|---|
| ff_lowv, fast and hot at low supply | ff | bcs | 2.375, 1.14 V | 125 °C |
| ss_bcs, passives against transistors | ss | bcs | 2.375, 1.14 V | -40, 125 °C |
| ff_wcs, passives against transistors | ff | wcs | 2.625, 1.26 V | -40, 125 °C |

ss_bcs at -40 °C is also the slow and cold crossing with the other passives. The three corners
live in benches/crossings.toml, which includes the main configuration (cells, the drawn array,
benches, rows and the three corners) and lies outside signoff/, as benches/tempsweep.toml does,
so that make test never reads it. `signoff validate` reads it. benches/crossings.py runs one
`signoff sim benches/crossings.toml BENCH --corner C --at temp=T -j 1` a point, at most three at
once, pinned to three cores by taskset (a preset run holds five ngspice sessions at once). The
table takes every figure, met and missed from each run's own spec/values.csv and table.md, and
each limit from the row in signoff/. A row that the main configuration sets at tt alone is
shown with its figure and marked so. `make crossings` exits 1 where a run leaves no figure.

The benches are the shortest that bind each block's rows: array (the oscillator group with
replica, band DAC, bias and the 30 phase buffers; it binds the range rows, where bench ring of
the array configuration is the array alone), fbpath, preset (the mode row), pump_offset and
pump (the latter reads the window, the bias and the filter) and outputs. pump_pulse (gain and
offset at V_MID) is not run.

## The run of 2026-12-22

The 30 runs were made by the script's own run step in three parts, as the pump and outputs
cells were being changed beside them: `python benches/crossings.py run --benches
array,fbpath,preset` (23:08 to 23:33 UTC), `--benches pump_offset,pump --jobs 2` (23:38 to
23:43), `--benches outputs` (2026-12-23 00:05 to 00:07), then its table step. The array,
fbpath, preset and pump runs are on the cells as committed (830ed58, d607d91, which differ
in no cell); the outputs runs are on a working-tree phbuf of 23:35 UTC, which the table
names. Every figure below is from that run.

- The locked rows that these benches bind (range_low, range_high, band_overlap, band_tuning,
  band_step, mode) are met at every crossing where they have a figure. mode has none at ff_wcs
  125 °C (below).
- array, ss_bcs 125 °C: vco_kvco_ratio 1.784 (≤ 1.25) and vco_hbt_vbc 0.474 V (≤ 0.45), both
  in the top band at V_HI, where the replica's swing loop no longer holds the swing (Design
  failures, vco). vco_replica_power reads 2.044 mW there, a row set at tt alone. The lock band
  (6) is clear of it. vco_ctrl_fnoise misses everywhere, as in CI (146.8 to 183.0 Hz/rtHz).
- preset, ff_wcs 125 °C: no figure. The shared run's operating point failed; it holds with a
  smaller gmin in a scratch run (Design failures, preset).
- fbpath, ss_bcs -40 °C: the chain divides at 4.5 GHz and not at 4.65, so fbpath_fmax is met
  at its bound, where CI reads 4.8 GHz at every corner. The array's top band there reaches
  3.47 GHz at V_MID and 3.95 GHz at V_HI.
- pump and pump_offset: every row met. The window is narrowest at ss_bcs and ff_lowv (0.762 V,
  ≥ 0.75), pump_icp_r stays within 0.577 to 0.616 V and the offsets within -20.3 to 12.5 ps.
- outputs, on the working-tree phbuf: no output edge at ss_bcs -40 °C, phbuf_swing 87.8 %
  (≥ 90) at ss_bcs 125 °C, and the sampler deck's operating point failed at ff_wcs 125 °C
  (Design failures, outputs). The committed phbuf met every row at ss_bcs -40 °C and stopped
  at ss_bcs 125 °C in scratch runs of the same commands.

Cost: array 3.6 to 4.2 minutes a run, fbpath 1.4 to 2.7, preset 6.0 to 11.8 (8.5 to 11.7
core-minutes as the bench prints them, three at once on three cores), pump_offset 0.8 to 1.1,
pump 1.0 to 1.3, outputs 0.9 to 1.0; 87 core-minutes for the 30 runs (the bench's printed
processor time, else the run's wall time). The generated table lists each run.
