# Logic (tamsel_ctrl)

tamsel_ctrl brings the PLL up from reset and watches it afterwards. It starts the bias, presets
the array's mode by releasing the ring bias lines one at a time, checks the mode with the
sampler, searches the band with V_CTRL held at mid-rail, trims the pump current against the
oscillator's gain, closes the loop and judges lock on the PFD's phase-error flag. It is one
synthesisable SystemVerilog module, rtl/tamsel_ctrl.sv, with an APB3 register block.

The module runs in three clock domains. The sequence and the registers run on clk (78.125 MHz,
ref/2). The count windows and the lock rule run on refclk (156.25 MHz, the reference that feeds
the PFD), so that both are counted in reference cycles (design review R18). The feedback clock
fbclk only drives a free-running 12-bit counter.

## Sequence

Reset is asynchronous and releases into bias start-up, so the outputs hold their start-up values
while rst_n is low, with or without clocks. The constants are localparams of the RTL, one a line
(`localparam int NAME = value;`), and the model's lock time reads them from there by name.

| state (STATUS.state) | outputs | leaves when |
|---|---|---|
| 1 bias | bias_en high, every ring_en low, cp_en low, hold high, hold_sel 00, band 8, icp 4 | BIAS_CLK = 64 clk |
| 2 preset | rings released in order 0 to 4, one every RELEASE_GAP_CLK = 1 clk | ring 4 released |
| 3 check | as preset | CHECK_WAIT_CLK = 2 clk, then the two-flop synchroniser (2 clk) |
| 4 rings off | every ring_en low (after a wrong mode) | RING_OFF_CLK = 4 clk, then preset |
| 5 search | band = trial code, V_CTRL held at V_MID, pump off | four counts |
| 6 closest band | band = code or code + 1 | the missing count, then the choice |
| 7, 8 trim | hold_sel 01 (V_A), then 10 (V_B) | one count each |
| 9 pump lead | cp_en high, hold high, hold_sel 00 | CP_LEAD_CLK = 16 clk (204.8 ns) |
| 10 acquire | hold low | lock rule met, then the second mode check |
| 11 locked | locked high | lock rule lost: back to acquire |
| 12 no band, 13 mode fail, 0 off | stopped (busy low) | restart, or enable |

The preset's timing is fixed in clk edges after rst_n rises: the reset synchroniser takes two
edges, bias start-up 64, so ring_en[0] rises on the 66th edge and ring_en[4] on the 70th. The
first synchroniser flop takes mode[1:0] on the 72nd edge (CHECK_WAIT_CLK after the last
release), and the verdict falls on the 74th. The array is in mode -2 4 to 6 ns after the last
release (preset bench, tt -40 C), so two clk (25.6 ns) leave it room; the replica's loops still
ring for ~30 ns after a release, which moves the frequency, not the mode. Mode -2 reads mode0 = 1, mode1 = 0. A wrong mode
turns every ring off for RING_OFF_CLK and presets again. MODE_TRIES = 3 presets are allowed
after each start (reset, enable or restart), and the count is not cleared by a lock. After the
third wrong verdict the logic stops in mode fail with mode_fail set, the rings off, the pump off
and V_CTRL held at V_MID.

### Band search and no band

Each count asks the reference domain for a window. It waits 16 reference cycles (SETTLE_REF)
after it sees the request, then counts fbclk edges between two snapshots COUNT_REF = 256 cycles
apart. The search uses half of that (fbclk/2), so 2.5 GHz reads 128 (SEARCH_TARGET) and one
count is 0.78 %.

The search is binary over the band bits from 8: a trial is kept when its count is at most 128.
The closest-band check then compares the result with the next code up and keeps the one nearer
to 128 (the lower code on a tie). Whichever of the two counts the binary steps did not make is
made now, so the search takes four or five counts. The search stops with no_band when the chosen
band's count misses 128 by more than NO_BAND_MARGIN = 5 counts, half a band step and a count
(Tamsel architecture, Logic sequence and lock time; design review R4). No band leaves the
chosen band applied, the pump off and V_CTRL held at V_MID.

### Gain trim

With the chosen band, V_CTRL is held at V_A and then at V_B, and fbclk is counted undivided over
the same window. The difference d of the two counts sets the pump code, clamp(4 + round(ln(25 /
d) / ln 1.14), 0, 7), where TRIM_NOMINAL = 25 counts. The plan's 29 counts (Kvco 0.7 GHz/V over
0.4 V at the mid code) put the loop at 6.4 to 8.3 MHz with up to 1.87 dB of peaking once the model
carried the control path's 5 to 13 ns delay (bench model, 2026-12-21, doc/design/model.md); 25
counts is one pump code (14 %) less loop gain (Tamsel design failures, model). The RTL holds it as
the largest d of each code:

| pump code | 7 | 6 | 5 | 4 | 3 | 2 | 1 | 0 |
|---|---|---|---|---|---|---|---|---|
| d up to | 18 | 20 | 23 | 26 | 30 | 34 | 39 | above 39 |

A d of zero or less (an oscillator that does not tune) gives code 7. The BAND and PUMP
overrides, when enabled in CTRL, take the place of the search or the trim, which are then
skipped. Both are taken when their step comes, so a new override value acts at the next restart,
and the band never changes while locked.

### Acquisition, lock and loss of lock

The pump is enabled CP_LEAD_CLK = 16 clk (204.8 ns) before hold is released, since it needs up
to 50 ns to settle after cp_en (design review R12). The PFD's perr is high for a reference
period after a cycle in which up or dn was high longer than ~1 ns. The reference domain samples
it on every reference edge, one bit a cycle:

- lock_ok rises after LOCK_CLEAN_REF = 256 consecutive clean cycles. It only counts once hold is
  released, never during search or trim.
- lock_ok falls when LOSS_FLAGS = 4 of the last LOSS_WINDOW_REF = 16 cycles are flagged, the
  cycle just sampled included.

lock_ok crosses to clk through a two-flop synchroniser. In acquire, a rising lock_ok starts the
second mode check. If it passes, locked is set. If it fails, the pump is turned off, V_CTRL is
held at V_MID (hold high, hold_sel 00), the rings are turned off and the preset starts again,
which counts as a try. While locked, a falling lock_ok clears locked, sets the sticky lost_lock
and returns to acquire with the band and pump code unchanged; locked comes back only through
the lock rule and the mode check again. The window flags vc_hi and vc_lo only reach STATUS.

There is no time limit on acquisition: a loop that never meets the lock rule stays in acquire
with busy high, and the driver decides when to restart. V_CTRL can then sit above V_HI (vc_hi in
STATUS), where the replica's lv input PMOS is above its rating.

## Lock time

The logic's own part of the lock time, in the logic bench's behavioural loop (`make logic`,
2026-12-21, every parameter set alike), with its cycle counts:

| step | counts | from reset |
|---|---|---|
| bias start-up | 2 + 64 clk | 0.844 µs |
| preset and check | 4 + 6 clk | 0.972 µs |
| band search, 5 counts | each 275 ref cycles + ~4 of handshake + ~6 clk | 10.162 µs |
| gain trim, 2 counts | the same | 13.836 µs |
| pump lead | 16 clk | 14.041 µs |
| lock rule and second check | 256 clean + 3 ref cycles, 3 clk | 15.717 µs |

Each count takes 1.838 µs: 2 reference edges of synchroniser, 1 to start, 16 of settling, 256
of window, then the handshake back and down. A search that finds its closest-band count among
the binary steps saves one count (1.84 µs). The behavioural loop met the lock rule at once after
the hold release in every set; a real loop adds the cycles in which perr is still set, and a
failed mode check adds a whole preset, search and trim. The lock_time row is the model's
(Tamsel specification, lock_time), which reads these constants.

## Clock-domain crossings

For the SDC: clk 12.8 ns, refclk 6.4 ns and fbclk 3.556 ns (281.25 MHz, the fastest feedback
clock the search applies, Tamsel architecture, Logic sequence and lock time) are asynchronous
groups. clk is made from the reference, but the logic does not rely on their phase.

| signal | from | to | how | constraint |
|---|---|---|---|---|
| rst_n | pin | clk, refclk, fbclk | asynchronous assertion, two-flop release in each domain (clk_rst_q, ref_rst_q, fb_rst_q) | recovery and removal to the synchronisers only |
| fb_gray[11:0] | fbclk | refclk | gray count from a flop, two flops (gray_q1, gray_q2) | max delay, data path only, one fbclk period |
| meas_run | clk | refclk | level, four-phase handshake, two flops (run_q) | false path to run_q[0] |
| done_ref | refclk | clk | level, two flops (done_q) | false path to done_q[0] |
| edges_ref[11:0] | refclk | clk | held while done_ref is high, read after done_q[1] | max delay, data path only, one clk period |
| lock_en | clk | refclk | level, two flops (lock_en_q) | false path to lock_en_q[0] |
| lock_ok | refclk | clk | level at least 256 cycles wide, two flops (lock_ok_q) | false path to lock_ok_q[0] |
| perr | PFD, on ref's rising edge | refclk | two flops (perr_q); one bit a period | input delay against refclk |
| mode[1:0], vc_hi, vc_lo | analog | clk | two flops each (mode_q1, mode_q2, vc_hi_q, vc_lo_q) | false path to the first flop |

The two mode bits are synchronised side by side, so a change that straddles an edge can read as
a mixed code for one clk. The check reads them 51 ns after the last release and again after
lock, when the sampler has settled. A count that is requested again before the last one has
been acknowledged is aborted cleanly: the reference side returns to idle whenever meas_run is
low, and the clk side raises meas_run only when done has come back low.

## Registers

APB3 on clk, word addresses on paddr[4:0], pready always high, pslverr on an access outside the
six registers or not word-aligned.

| address | name | bits |
|---|---|---|
| 0x00 | CTRL | 0 enable (reset 1), 1 restart (write 1; reads 0), 2 band override enable, 3 pump override enable |
| 0x04 | BAND | write: [3:0] override value; read: [3:0] band in use |
| 0x08 | PUMP | write: [2:0] override value; read: [2:0] pump code in use |
| 0x0C | STATUS | 0 locked, 1 lost_lock (sticky, write 1 to clear), 2 vc_hi, 3 vc_lo, 4 no_band, 5 mode_fail, 6 busy, [11:8] state, [13:12] presets since the start |
| 0x10 | COUNT | [10:0] search count of the chosen band, [28:16] trim difference d (two's complement) |
| 0x14 | ID | 0x5453_0001 |

Writing CTRL with enable low stops everything (bias_en low, rings and pump off, V_CTRL held).
Enabling again, or writing restart with enable high, starts from bias start-up and clears
locked, lost_lock, no_band, mode_fail and the try count; a restart is not counted as a loss of
lock. CTRL is written whole, so a write that sets an override keeps bit 0 high.

## Running the preset in simulation

The preset bench takes the ring_en sequence from the RTL itself. It needs only rtl/tamsel_ctrl.sv
in Icarus (`iverilog -g2012`, top module its own bench instantiating `tamsel_ctrl`): drive clk
(12.8 ns) and refclk (6.4 ns), hold psel, penable, pwrite low, fbclk, perr, vc_hi and vc_lo
low, and raise rst_n. The rings follow on clk edges 66 to 70 after the release, and the mode
pins are taken on edge 74 (Sequence, above). The outputs to watch are ring_en[4:0], bias_en, and
dut.state (3 while the check waits, 4 after a wrong verdict, 5 after a right one). A wrong mode
at mode[1:0] gives rings off for 4 clk and the preset again, three times in all.

## Verification

The logic bench (bench `logic`, tb/bench.py, `make logic`) builds tb/tamsel_ctrl_tb.sv in
Verilator with line coverage and closes the loops around the RTL with tb/tamsel_analog.sv, a
behavioural analog: band frequencies at V_MID with a relative gain, V_CTRL held by vhold (10 ns)
or driven by a tri-state PFD and the pump into the second-order filter (solved exactly between
edges), a pump that acts 50 ns after cp_en, fbclk from the oscillator over 16, perr from the
PFD's pulse widths, the sampler's bits from the array's mode, and the window comparator. Its
figures come from model/params.py through tb/gen_analog.py, which writes tb/analog_params.svh
(`make logic-params`); one parameter set a corner and temperature end. Figures that params.py
does not hold yet take the plan's values (bands 4.5 % apart, Kvco 0.7 GHz/V, band settling
10 ns), and each lock line of the bench names them.

Cases: lock at each parameter set (band against the model's counts, trim difference and pump
code against the formula, V_CTRL at the lock point, lock time at most 20 µs); the lock rule
counted at the perr pin (255 clean cycles do not lock, 256 after a flag do); loss with 3 flags
in 16, 4 in 17, 4 in 16 and 4 in a row, with relock and the sticky lost_lock; no band with
every band too slow or too fast and with the best band 6 counts below and above 128, and a lock
at 5 counts off either way; each of the four wrong modes at every preset, recovery on the second
and third try, and a mode change after the hold release; V_CTRL drifted past V_HI and V_LO while
locked; band and pump overrides; restart in a search count and while locked, reset in the trim,
disable and enable; APB errors; the trim table over d from 10 to 56. Monitors on every clk check
the ring order, the pump lead, hold_sel with hold released, the pump off in the trim and no band
change while locked. tb/reset_tb.sv runs in Icarus and counts every sample with an unknown
output from reset onwards. The fault tests/faults/logic_loss_window.patch (the loss window
without the cycle just sampled) fails the case with 4 flags in 16.

Run `make logic` on 2026-12-21 at 12:45 UTC (TRIM_NOMINAL 25, tb/analog_params.svh from the
model's six runs with it): 29 cases, every check met (failures 0), reset test with no
unknown output, line coverage 99.7 % of the RTL (the one line not run is the release-gap
counter's wait, which RELEASE_GAP_CLK = 1 never uses), about 70 s on one core, most of it the
Verilator build.
