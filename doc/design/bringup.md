# Bring-up driver and harness

The bring-up driver, bringup/tamsel.c with bringup/tamsel.h, is C99 code that identifies the
register block, starts the calibration, waits for lock and decodes the status. It touches the
registers only through two hooks that the platform supplies, so the same code runs on silicon
and in the harness. The registers and the sequence behind them are in the logic's design note
(Logic (tamsel_ctrl), Registers and Sequence).

## Driver

The platform fills `struct tamsel` with a `base`, which the driver hands to the hooks unchanged
(an MMIO address on silicon, the harness object in simulation), and provides:

| hook | what it must do |
|---|---|
| `uint32_t tamsel_reg_read(uintptr_t base, uint32_t offset)` | one APB read of the word at the byte offset |
| `void tamsel_reg_write(uintptr_t base, uint32_t offset, uint32_t value)` | one APB write |

| function | what it does | returns |
|---|---|---|
| `tamsel_init(dev, config)` | reads ID and refuses any value but 0x5453_0001, writes the BAND and PUMP override values that `config` asks for (-1 for none, `config` NULL for neither), then writes CTRL with enable, restart and the override enables | `TAMSEL_OK`, `TAMSEL_ERR_ID`, `TAMSEL_ERR_ARG` |
| `tamsel_wait_lock(dev, max_polls, polls)` | reads STATUS up to `max_polls` times and stops at the first read that decides; `polls` gets the number of reads made | `TAMSEL_OK` only with locked set, or an error below |
| `tamsel_status(dev, status)` | reads STATUS, BAND, PUMP and COUNT and decodes them into `struct tamsel_status` | `TAMSEL_OK`, `TAMSEL_ERR_ARG` |
| `tamsel_strerror(result)`, `tamsel_state_name(state)` | text for a return code and for STATUS.state | a constant string |

| return code | value | when |
|---|---|---|
| `TAMSEL_OK` | 0 | done; from wait_lock, STATUS.locked was read set |
| `TAMSEL_ERR_ARG` | -1 | a NULL device or struct, an override out of range, zero polls; no register is touched |
| `TAMSEL_ERR_ID` | -2 | ID reads another value; nothing is written |
| `TAMSEL_ERR_NO_BAND` | -3 | STATUS.no_band |
| `TAMSEL_ERR_MODE_FAIL` | -4 | STATUS.mode_fail |
| `TAMSEL_ERR_TRIM_FAIL` | -5 | STATUS.trim_fail, once its bit is defined (below) |
| `TAMSEL_ERR_STOPPED` | -6 | busy low without locked and without a flag that the driver decodes (disabled, or a later cause) |
| `TAMSEL_ERR_POLLS` | -7 | `max_polls` reads without a decision |

Each STATUS read in `tamsel_wait_lock` is judged in this order: no_band, mode_fail, trim_fail,
locked, then busy low. The logic has no time limit on acquisition (a loop that never meets the
lock rule stays in acquire with busy high), so the poll bound is the only way out of that
state. The bound is a count of polls and never a time, because the driver has no clock. The
caller sizes it from its own poll period against the specification's lock_time (at most 20 µs)
and the extra preset, search and trim that a failed second mode check costs. The harness uses
1000 polls, which are 38.4 µs at its three clk cycles a read.

`struct tamsel_status` holds locked, lost_lock, vc_hi, vc_lo, no_band, mode_fail, trim_fail,
busy, state, presets (since the start), band and pump code in use, the search count of the
chosen band and the trim difference d, sign-extended from its 13 bits. The four reads are not
taken at one instant, so a field can be one clk newer than the one before it. The driver
neither clears lost_lock nor acts on vc_hi and vc_lo; those are left to the caller.

### trim_fail

The architecture adds a trim_fail status bit (Tamsel architecture, Blocks and ports; design
review R23): set when the trim's count difference lies outside what the eight pump codes
serve, stopping the sequence as no_band does. The register block does not have it yet, so the
driver does not name its position. The bit mask is one macro, `TAMSEL_STATUS_TRIM_FAIL`, left
undefined. Until it is defined, trim_fail reads false and a part that stops on it returns
`TAMSEL_ERR_STOPPED` (busy low, no known flag), which is already a distinct error. Once the
logic assigns the bit, defining the macro in tamsel.h makes `tamsel_wait_lock` return
`TAMSEL_ERR_TRIM_FAIL` and `tamsel_status` decode it, and the harness then expects that error
in its reversed-gain case (d < 0).

## Harness

bringup/tamsel_bringup.sv is the top. It instantiates tamsel_ctrl and the logic bench's
behavioural analog (tb/tamsel_analog.sv, with its parameter sets from tb/analog_params.svh,
both used as they are) and makes the 156.25 MHz reference and clk = ref/2 as the logic bench
does, clk's edges 1.7 ns after the reference's. rst_n and the APB inputs come from C++. The
case knobs are plusargs read in the top 1 ns into the run, after the analog's own start-up,
which it then reports to C++ through one DPI call. No knob reaches the product logic.

| plusarg | effect on the analog |
|---|---|
| `+set=N` | parameter set N (one a corner and temperature end) |
| `+top_band_ghz=G` | every band scaled so that band 15 runs at G GHz at V_MID |
| `+bottom_band_ghz=G` | every band scaled so that band 0 runs at G GHz at V_MID |
| `+f_scale=X`, `+kvco_scale=X` | the analog's own drift knobs |
| `+preset_mode=M` | every preset lands in mode M |
| `+perr_stuck` | the PFD's perr held high |

bringup/harness.cpp builds a fresh model for each case (its own VerilatedContext and
plusargs) and steps it one time slot at a time (eval, nextTimeSlot, time). It holds rst_n low
for three clk cycles. The hooks run APB3 transfers on clk: the setup phase and the access phase
each begin 1 ns after a rising edge, prdata is taken in the access phase, and the transfer ends
at the next rising edge, three clk cycles (38.4 ns) in all. A transfer with pslverr or pready
low fails its case. The lock time is taken from the edge that ends the restart write to the
rise of the logic's locked flag, which the top brings out. Every wait for a clk edge is bounded
by a count of time slots, and a model with no events left fails its case.

Each case prints one line with its figures and `pass` or `FAIL` (and its misses). The harness
then prints `bringup_end` and the count of passed and failed cases, and exits non-zero if any
case failed. `make bringup` builds in build/bringup/ (the driver with gcc -std=c99 -pedantic
-Werror, the rest through Verilator's make with one job and its default -Os) and fails if the
end marker is missing.

## Cases

| case | knobs | expected |
|---|---|---|
| lock_set0 to lock_set5 | `+set=N` | OK; STATUS locked, busy low, state locked, one preset; search count within 128 ± 5; d > 0; locked within 20 µs of the restart; still locked and no lost_lock 2 µs later |
| band_and_pump_override | set 0, the band and pump of lock_set0 as overrides | OK; band and pump equal the overrides; search count and d zero (neither ran) |
| no_band_slow | `+top_band_ghz=2.0` | `TAMSEL_ERR_NO_BAND`; STATUS.no_band, state no band, busy low; band 15; count outside 128 ± 5 |
| no_band_fast | `+bottom_band_ghz=3.0` | the same, band 0 |
| mode_fail_mode-1, +0, +1, +2 | `+preset_mode=M` | `TAMSEL_ERR_MODE_FAIL`; STATUS.mode_fail, state mode fail, busy low, three presets |
| never_locks_perr_stuck | `+perr_stuck` | `TAMSEL_ERR_POLLS` after exactly 1000 polls; busy, state acquire, not locked |
| never_locks_gain_reversed | `+kvco_scale=-1.0` | the same, with d < 0 (a trim difference that reads as positive fails) |
| disabled_after_init | CTRL written 0 after init | `TAMSEL_ERR_STOPPED` at the first poll; state off |
| no_block | reads return 0xFFFF_FFFF, writes dropped | `TAMSEL_ERR_ID`; no write |
| bad_arguments | none | every bad argument refused before any register access |

no_band_slow and no_band_fast are the specification's test of the driver against a model whose
range fits no band (Tamsel specification, part 2, Tests that the brief names), which must return
an error and set the no-band status bit.

The cases were checked against three changed copies of the driver, each linked by hand with
the Verilated model of the run below (build/bringup/mut, 2026-12-22 22:06 UTC) and not kept:

- without the sign extension of d, never_locks_gain_reversed failed (d read 8161);
- with busy low taken as lock, disabled_after_init failed;
- with no_band tested on mode_fail's bit, both no-band cases and the four mode-fail cases
  failed.

## Results

`make bringup`, 2026-12-22 22:03 UTC, on one core: 18 passed, 0 failed. Build and run took
14.4 s of wall time (the run itself 0.1 s of processor time for 207.9 µs simulated). The
analog's figures are tb/analog_params.svh as committed, from bench model's runs of 2026-12-21
(each set names its run there).

| case | set | result | polls | band | pump | search count | d | figure |
|---|---|---|---|---|---|---|---|---|
| lock_set0 | tt -40 C | OK | 361 | 6 | 2 | 126 | 32 | locked 13.85 µs after the restart |
| lock_set1 | tt 125 C | OK | 362 | 6 | 2 | 126 | 34 | 13.88 µs |
| lock_set2 | ss -40 C | OK | 363 | 11 | 3 | 129 | 27 | 13.90 µs |
| lock_set3 | ss 125 C | OK | 361 | 10 | 3 | 126 | 30 | 13.84 µs |
| lock_set4 | ff -40 C | OK | 411 | 2 | 1 | 129 | 38 | 15.74 µs (five search counts) |
| lock_set5 | ff 125 C | OK | 361 | 2 | 0 | 127 | 42 | 13.85 µs |
| band_and_pump_override | tt -40 C | OK | 74 | 6 | 2 | 0 | 0 | 2.82 µs |
| no_band_slow | tt -40 C | no band | 216 | 15 | | 102 | | 8.30 µs to the error |
| no_band_fast | tt -40 C | no band | 264 | 0 | | 154 | | 10.14 µs |
| mode_fail (each of four) | tt -40 C | mode fail | 33 | | | | | 1.27 µs, three presets |
| never_locks_perr_stuck | tt -40 C | out of polls | 1000 | 6 | 2 | | 32 | 38.40 µs, state acquire |
| never_locks_gain_reversed | tt -40 C | out of polls | 1000 | 6 | 7 | | -31 | 38.40 µs, vc_hi set |
| disabled_after_init | tt -40 C | stopped | 1 | | | | | state off |
| no_block | | ID | | | | | | ID read 0xFFFF_FFFF, 0 writes |
| bad_arguments | | ARG | | | | | | 0 register accesses |

The band, search count, d and pump code at each set equal the logic bench's lock lines in the
run `python tb/bench.py --out build/bringup/logic_ref` (2026-12-22 22:03 UTC, failures 0), and
the lock times agree within 0.05 µs (the logic bench counts from the release of reset, the
harness from the restart write).

## Not covered

- The driver has run only against this harness, not on silicon or on a CPU model.
- The hooks return no bus error to the driver. The harness counts pslverr itself.
- The harness runs the behavioural analog only, with its sets from the model's figures. Lock on
  transistors is the loop bench's.
- The poll bound's time depends on the platform's poll period, which the harness does not model
  beyond its three-cycle APB read.
