# The logic's OpenROAD flow (bench flow)

tamsel_ctrl (rtl/tamsel_ctrl.sv) goes from RTL to GDS through OpenROAD-flow-scripts' stock
flow for ihp-sg13g2, with our settings in flow/config.mk and our constraints in
flow/tamsel_ctrl.sdc. One script, flow/flow.py, runs the flow in a run folder, times the routed
design at the slow and the fast Liberty corner, and runs the kit's KLayout DRC deck on the
flow's GDS. It prints the figures of the rows flow_setup, flow_hold and flow_drc (Tamsel
specification, part 2, Rows). `make flow` runs it into build/flow/run; sign-off runs it as bench
`flow` (signoff/flow.toml) in its own run folder. Nothing is written into the repository or
into the flow's installation: the flow's WORK_HOME is the run folder, and the only run-time copy
(the GDS for DRC) is made there.

## What the script does

1. ORFS `make finish` with DESIGN_CONFIG flow/config.mk and WORK_HOME the run folder, TMPDIR
   /tmp and TERM set (Yosys's abc hangs where TERM is unset or TMPDIR is long).
2. flow/timing.tcl, one openroad session for each corner with only that corner's Liberty
   loaded: 6_final.odb, the committed SDC, the flow's extracted 6_final.spef, clocks
   propagated, `set_timing_derate -early 0.95` and `-late 1.05`, recovery and removal checks on.
   `report_worst_slack -max` and `-min` give the corner's setup and hold slack; the figures are
   the lesser of the two corners. The worst paths go to timing_slow.rpt and timing_fast.rpt.
3. The detailed router's final violation count from its metrics (5_2_route.json), which must
   agree with the number of violations listed in its report (5_route_drc.rpt).
4. The kit's run_drc.py ($PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc, main and extra rules,
   two parts at once) on a copy of 6_final.gds in which every pin shape (datatype 2) is also
   drawn on datatype 0. Every marker in its full report database counts.
5. `drc_violations` is the router's count plus KLayout's, and each is printed on its own line.

Any step that exits non-zero, a missing report, a slack that is not a number (an unconstrained
design reads INF) or a DRC database that does not parse ends the script with exit 1. The cost
lines count four tool runs (flow, two timing sessions, DRC); core_minutes is the processor time
of the script and all its children.

## Settings (flow/config.mk)

| setting | value | why |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | the RTL is SystemVerilog (typed localparams, casts); read_slang is built into this Yosys |
| CORNERS, SLOW_LIB_FILES, FAST_LIB_FILES | slow fast; 1.08 V 125 C and 1.32 V -40 C | the stock flow repairs only the corners it loads; these are the two the rows are judged at |
| HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN | 0.1 ns | repair past zero, so that the sign-off timing (one corner at a time, derated) keeps positive slack |
| DIE_AREA, CORE_AREA | 280 x 280 um, core 20 to 260 um | 28,700 um2 of cells at ~51 % of the core; ihp-sg13g2's power ring needs a core of 100 um or more, 20 um inside the die |
| PLACE_DENSITY | 0.6 | a little above the utilisation, room for the tree and hold buffers |
| CTS_CLUSTER_SIZE | 8 | the Liberty's fanout limit of 8 binds clock nets too |
| CTS_BUF_DISTANCE | 50 um | at 100 um refclk's root buffer drove 16 loads (Tamsel design failures, flow) |
| MAKE_TRACKS | flow/make_tracks.tcl: 0.48 um in x, 0.42 um in y on Metal1 to Metal5 | the platform's tracks miss the cells' grid; on it, routing is faster |
| FASTROUTE_TCL | flow/fastroute.tcl: layer adjustment 0.3, Metal2 to Metal5 | global routing with headroom, so that the detailed router converges in a few passes |
| FILL_CELLS | sg13g2_fill_8, _4, _2, _1 | decap cells break rule M1.b; fill cells placed before routing are clean |
| OR_SEED | 20261222 | the only seed the flow takes, fixed |
| NUM_CORES | 2 | the bench's share of the machine |

The platform's other defaults stand: Metal2 to Metal5 for signals, its PDN (TopMetal1 and
TopMetal2 ring and stripes), its RCX rules for extraction. ABC takes its clock period from the
first clock of the SDC (clk, 12.8 ns); the fbclk counter meets 3.556 ns after repair all the
same.

## Constraints (flow/tamsel_ctrl.sdc)

Clocks, all three defined on their ports and treated as unrelated except where an exception
below says how a signal crosses (Tamsel logic design note, Clock-domain crossings):

| clock | period | what it is |
|---|---|---|
| clk | 12.8 ns (78.125 MHz) | ref/2: sequence and registers |
| refclk | 6.4 ns (156.25 MHz) | the reference: count windows and lock rule |
| fbclk | 3.556 ns (281.25 MHz) | the divided feedback at the fastest the band search applies, plus margin (Second review of the plan, case 5) |

Uncertainty 0.15 ns for setup and 0.05 ns for hold on every clock, for reference and divider
jitter. Every input is driven by sg13g2_buf_4 and every output loads 10 fF (a level shifter's
input and ~100 um of wire).

| ports | delay | reason |
|---|---|---|
| APB inputs psel penable pwrite paddr pwdata | against clk, max 3.84 ns (30 %), min 0.5 ns | the master's flop and the bus wiring take 30 % of the cycle |
| APB outputs prdata pready pslverr | against clk, max 3.84 ns, min 0 | the same share on the way back; prdata is combinational from paddr, so 40 % is left inside |
| bias_en ring_en band icp cp_en hold hold_sel | against clk, max 6.4 ns, min 0 | levels into level shifters with no clock: each is out within half a clk, well inside the preset's one-clk release gap |
| perr | against refclk, max 1.5 ns, min 0.2 ns | the PFD's kit flip-flop on ref's rising edge, clock-to-output and wiring |
| mode vc_hi vc_lo | against clk, max 3.84 ns, min 0.5 ns | asynchronous levels; the false path below removes them |
| rst_n | against clk, 0 | only a reference for the bounds below |

Exceptions, each with its one-line reason in the SDC:

| signal | constraint |
|---|---|
| rst_n to each domain's synchroniser | max delay of one period of that domain's clock from the pin, clock latency ignored, the flop's recovery time in it; no hold (removal) check: the two flops take the release |
| fb_gray to gray_q1 | max delay 3.556 ns, clock latency ignored; no hold check |
| meas_run to run_q[0] | false path |
| done_ref to done_q[0] | false path |
| edges_ref to clk | max delay 12.8 ns, clock latency ignored; no hold check |
| lock_en to lock_en_q[0] | false path |
| lock_ok to lock_ok_q[0] | false path |
| mode, vc_hi, vc_lo to mode_q1, vc_hi_q[0], vc_lo_q[0] | false path |

The logic design note's table (Clock-domain crossings) says "recovery and removal to the
synchronisers" for rst_n. rst_n's
release is asynchronous to every clock, so we bound it instead: from the pin to each
synchroniser within one period of its clock, with the flop's recovery time subtracted, and no
removal check (a first attempt timed it from a 3.84 ns input delay, Tamsel design failures,
flow). In the routed design with this SDC the only paths timed between clocks are the ones
above: clk to refclk and clk to fbclk reach only ref_rst_q and fb_rst_q, refclk to clk only
through edges_ref, fbclk to refclk only gray_q1, and refclk to fbclk and fbclk to clk none
(report_checks between each pair of clocks at the slow corner, on the hand run named under
Results, whose routed database the signoff run repeats).

Synthesis merges fb_gray[11] into fb_count[11], since the top bit of a Gray count equals the
binary one; gray_q1[11] then samples fb_count[11], which the fbclk exception covers alike.

## Results

Run: `signoff sim signoff/tamsel.toml flow --corner tt --out build/flow/sim`, 2026-12-22,
started 22:39:07 UTC, ended 22:45:42 UTC (6.6 minutes wall, 11.2 core-minutes of processor time,
on 2 cores of a machine shared with other helpers' runs, load average ~7; the flow 4.0 minutes,
the two timing sessions a second, DRC 2.6 minutes). The corner tt stands for the flow's own
corners.

| figure | slow (1.08 V, 125 C) | fast (1.32 V, -40 C) | row |
|---|---|---|---|
| setup slack, 5 % derate, extracted | 0.8026 ns | 2.3239 ns | flow_setup: 0.8026 ns, met (>= 0) |
| hold slack, 5 % derate, extracted | 0.1654 ns | 0.1153 ns | flow_hold: 0.1153 ns, met (>= 0) |

| figure | value |
|---|---|
| detailed router violations | 0 (484, 177, 134, 0 over its four passes) |
| KLayout DRC markers (main and extra rules, no density) | 0 |
| drc_violations (flow_drc) | 0, met (<= 0) |
| cells (fill left out) | 1,757, of them 246 flip-flops (sg13g2_dfrbpq_1), 93 clock-tree buffers and 25 hold buffers |
| cell area | 28,720 um2, 51 % of the 57,600 um2 core; die 280 x 280 um |

![routed tamsel_ctrl](../plots/flow_layout.png)

The routed block of the run above, 280 x 280 um: the flow's own picture (final_all), shrunk by
`python flow/flow.py --out build/flow/sim/spec/flow/tt --plot doc/plots/flow_layout.png`. The
TopMetal1 and TopMetal2 ring and stripes are the supply grid; the pins sit on the top and right
edges and a few on the others, where the placer put them.

The worst setup path is fbclk's counter, fb_count[1] to fb_gray[10] through the incrementer and
the Gray encoding, at slow. The worst hold path is refclk's run_q[1] to mphase[0] at fast. The
same figures came from `.venv/bin/python flow/flow.py --out build/flow/run` run by hand
(2026-12-22, 22:20 to 22:26 UTC) and from the same signoff command at 22:28 UTC, with the same
routed database (the flow's checksum of 5_2_route.odb alike): the flow repeats with its fixed
seed.

## What is not done

- LVS: the flow's `make lvs` fails as installed, so it is not run and nothing counts it. The
  routed netlist is not compared with the GDS by any bench here.
- Global density (Activ, Metal1 to Metal5, TopMetal1 and TopMetal2 at least 25 to 35 %) is left
  out of the DRC run (--no_density): a block is streamed without fill, and the chip's fill pass
  meets density. With density on, the first run broke the eight global rules and nothing else.
  A trial with the stock flow's metal fill (USE_FILL = 1, the platform's fill.json; flow.py on a
  copy of the tree with density on, build/flowfill, 2026-12-22 22:44 to 22:52 UTC) filled
  Metal1 to TopMetal2 and met TopMetal1 and TopMetal2, but still read Activ 25.3 %, Metal1 20.3 %,
  Metal2 13.6 %, Metal3 15.2 %, Metal4 28.4 % and Metal5 32.7 % against 35 %, with the same slack;
  the stock fill's shapes and spacings cannot reach 35 % on a routed block this small. The bench
  keeps density off and signoff/pending lists it (flow-density).
- One RC corner: the platform's RCX rules hold one, so both Liberty corners use the same SPEF.
- The typical Liberty corner is not timed; nor are the Liberty's slew, capacitance and fanout
  limits counted in a row. The timing logs list their violators (none in the run above).
- Port delays count from the clock at the port, not from the mean clock arrival at the
  registers; the tree's latency (clk 0.62 ns at slow and 0.27 ns at fast, fbclk 0.29 and
  0.12 ns, in the run above) is inside the margins above.
- The flow's own KLayout check (its minimal deck) and IR-drop report are run by the stock flow
  and not read.
- Pin shapes: the flow's GDS has its pins on datatype 2, each also drawn on datatype 0 (the
  script counts the pin shapes not drawn: 0 in the run above). The DRC copy draws every pin
  shape all the same, so that a pin left on its pin datatype alone would still be checked.
