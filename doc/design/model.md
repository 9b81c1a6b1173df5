# Phase-domain model: design notes (model/, bench model)

The model judges the specification's rows jitter, jitter_stretch, bandwidth, peaking, lock_time
and ramp (Tamsel specification, part 2, Definitions), and gives the loop bench the response
that model_match compares with the transistor loop. Its code is model/ (numpy and scipy only);
bench `model` (benches/model.py) measures the blocks at the run's corner and temperature and
runs it. Every figure below names its run.

## The loop's equations (model/loop.py)

Phases are edge times, so the closed loop is 1 at DC:

    G(s) = gain * Icp / 2pi * Z(s) * 2pi Kvco exp(-s tau) / s / N
    Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2)))
    H(s) = G / (1 + G)

- gain: the PFD-pump charge a cycle over Icp times the phase error, measured through the pfd
  and the cp (which shifts up and dn itself, as in the top netlist) on transistors into the lpf
  cell, with the feedback 100 ps early and 100 ps late (bench model, run `pfd`).
- Icp: the pump with its output at the lock point, one operating point a code (an up and a
  down pump, each on its own output of the bias cell), at the trim's code, one code either
  side (design review R2) and the mid code (icp_r_v, R3). The PFD run follows benches/pump.py's own gain run (its
  clock_lines and cycle_charges): one pfd, the cp at the trim's code and the filter, vhold
  holding V_CTRL and C1 at V_MID through the operating point and letting go 1 ns before the
  first edge (as the logic does before acquisition; the lock point is within ~3 % of V_MID),
  the phase error changed cycle by cycle (0, 0, +100, -100, 0 ps, then 0.7 to 1.3 ns for
  perr's threshold).
- R, C1, C2: the lpf cell's, from two AC points at 1 MHz (benches/pump.py, figures_lpf).
- Kvco: the slope at the lock point of the parabola through the lock band's frequencies at
  V_A, V_MID and V_B (the oscillator's fit, below).
- tau: the delay from V_CTRL to the array's frequency (below, The control path's delay).
- N = 16, f_ref = 156.25 MHz.

bandwidth_hz is where |H| falls through -3 dB, peaking_db the largest |H| in dB. With the
plan's values (Icp 100 uA, R 6 kOhm, C1 48 pF, C2 1.6 pF, Kvco 0.7 GHz/V) the model gives
5.73 MHz, 0.90 dB and 69.0 degrees (tests/test_model.py), the architecture's Loop and noise
budget line.

### The control path's delay
V_CTRL reaches the array's frequency through the replica and the band DAC, which lag it: the
array bench's .ac of osc.ctrl_noise's probe gives 9.5 to 24.8 degrees at 6 MHz (its figure
ctrl_lag_6mhz_deg) with the gain within 3 % of its value at 10 kHz. The model carries it as a
delay, Kvco exp(-s tau), and not as a pole: over 1 to 20 MHz the lag at tt 125 C, band 6, grows
in proportion to frequency (9.8 to 10.0 ns of delay from the lag at each point), and at 6 MHz
the gain is 0.984 of its low-frequency value where a pole giving the same 21.4 degrees would
give cos(21.4 degrees) = 0.931 (a probe run of osc.ctrl_noise at tt 125 C with its .ac read
at every point, 2026-12-21). delay_from_lag(lag, gain, f) in model/loop.py turns the lag and gain
at one frequency into tau = lag / (360 f) and fails when the gain is more than 5 % off its
low-frequency value (as a pole with 18 degrees or more of lag would put it); the loop bench uses
it on osc.ctrl_noise's detail. The gain's drop at 6 MHz, 0.6 to 3.4 % in the final runs, stays
out (Kvco is the low-frequency slope). Its first cut asked the gain to lie nearer 1 than
cos(lag), which at 11 degrees (ff -40 C) put a 0.9 % drop on the pole's side by 0.0001 and
stopped a run (Tamsel design failures, model).

Bench model measures the lag where it already runs the control path's .noise: an .ac of the
same probe over the same sweep (10 kHz to 40 MHz), read at osc.F_LAG = 6 MHz against its lowest
point, as osc.ctrl_noise reads it. It prints ctrl_lag_6mhz_deg, ctrl_gain_6mhz_rel and
ctrl_delay_ns. At the ramp's other end an .ac alone of the same probe (this end's weights; no
transient there) at the ramp's last lock point gives ctrl_delay_ns_other_end, and the delay
moves linearly with temperature between the two, as the pump's figures do. Every loop of the
bench carries it: the trim point and its codes either side, the ramp's points (bw_mhz,
peaking_db), the noise transfers, the acquisition (the oscillator follows V_CTRL tau late, to
the step of 1/64 of a reference period) and the step response.

edge_response(step) is the model-match figure's model side: the reference edges move by the
step from edge 0 on; at each edge the pump runs gain * Icp for the edges' difference from the
earlier edge; the filter and the oscillator's phase follow exactly (matrix exponentials)
between edges, the oscillator's phase tau behind the pump. On a 1 ps step it agrees with the
s-domain step response of H sampled at the reference edges within 5 % of the step; with the
plan's loop slowed fourfold and a 40 ns delay (six reference periods) it agrees with the
continuous loop with that delay within 2.5 % (tests/test_model.py). A known delay gives its
known phase, 360 f tau, in the open loop (same file). Bench model prints the step response of
a 100 ps reference step at the trim point: step_overshoot_pct and step_settle_cycles (the
last reference edge outside 2 % of the step, within the lock rule's 256 cycles or the bench
fails).

## The oscillator's frequencies

The array's frequency depends on the band and V_CTRL only through iband, the band plus V_CTRL
current that sets both the tail lines and vbp (the array bench's method). The bench takes iband
at every band at V_A, V_MID and V_B from one transient of bias, banddac and replica
(osc.control_points), and f(iband) from a natural cubic spline of log f against log iband
through the whole group's transient runs, straight in logs beyond the end runs. There are
three runs at the run's temperature:

- band 8 at V_MID, the search's first count;
- a second point across 2.5 GHz from it, at the control point nearest the iband that a power
  law f ~ iband^0.6 puts 15 % beyond 2.5 GHz, so that the two bracket the lock band's V_A and
  V_B and its neighbours' V_MID;
- the ISF run (below), at the lock point that the first two predict. Its settled frequency
  before the kicks is checked against that prediction (spline_check_pct, at most 0.3 % or the
  bench fails) and joins the fit. Where it misses and the band holds, the ISF run is made once
  more at the lock point of the fit that holds it, and that run is checked
  (spline_check_first_pct prints the first; on the extracted array at ss 125 C, 0.3247 % and
  then -0.0026 %, run of 2026-12-22 14:33 UTC).

The logic's search (its counts of fbclk/2 over COUNT_REF reference cycles, the closest-band
check and the no_band rule, model/lock.py on the RTL's localparams) and the trim's two counts
then read the fit. Should the third run move the search to another band, the ISF run is made
again there. The log gives each searched band's fitted frequency and count. At ss -40 C the
fit gave the counts that separate runs of each band had given in the first runs of this
bench (113, 131, 122, 126), band 11 and the trim difference 28; band 12 at V_MID came out at
2.56449 GHz against 2.5643 GHz from its own run (run t1 below).

## Noise sources, one a line (model/noise.py)

Each source's density is taken where it enters and shaped by its transfer in the closed loop;
the sources are independent, so the jitter adds as a root sum of squares over 10 kHz to 40 MHz.
These are estimates: ngspice has no periodic noise analysis and its devices are silent in
transient.

| line | density, as measured | to the output |
|---|---|---|
| array | timing noise of the free-running array, from its ISF and .noise at the cycle's bias points | (2 pi f_out)^2 abs(1 - H)^2 |
| control | V_CTRL-referred noise of the V_CTRL-to-tail path: osc.ctrl_noise's probe, less the bias cell's devices | abs(2 pi Kvco / s (1 - H))^2 |
| bias | the bias cell's devices' share of the same probe | as control |
| filter_r | V_CTRL's noise from the lpf cell alone, loop open (R's noise through C1, C2) | as control |
| pump_pfd | the pump's output noise current with up and dn both on, weighted by the time both are on in lock | abs(Z 2 pi Kvco / s (1 - H))^2 |
| div_phbuf | a phase buffer's timing noise at its switching point, once inside the loop for the divider's input stage (abs(H)^2) and once outside it | (2 pi f_out)^2 (abs(H)^2 + 1) |

### Array (ISF)
One transient of the oscillator group (benches/osc.py) at the lock band and the lock point
takes 20 charge kicks of 1 fC (10 ps wide), from 5 ns on, alternately into buffer (0,0)'s load node l00p and
its output ph0, 1.05 periods apart, so that each node's kicks (2.1 periods apart) fall at 10
phases of its cycle. The first cut spaced them 1.1 periods, which put each node's ten kicks at
five phases, two each.
Every phase's rising crossings, away from the kicks, give the edges' cumulative shift by one
least-squares fit (each phase its own offset, one period, one step a kick): the time-domain
ISF h(tau) in seconds per coulomb at the two nodes. A single buffer, its four inputs, vbp and
vbn held at the values they take at six points of the same run's cycle (quasi-static bias
points), gives by .noise the noise current at its load node and at its output (the .noise
input a current source at that node). With the white part taken at 1 GHz and the rest as
flicker,

    S_x(f) = sum over nodes [ <h sqrt(S_flicker)>^2 + <h^2 S_white> ] / (2 pi f)^2

summed over 15 buffers times two sides of both node kinds (in mode -2 every buffer is the same
up to a delay). Left out: the correlation between the two sides' noise (a tail's noise moves
both), and the kicks' nonlinearity (1 fC against ~20 fC of swing charge).

On the extracted array the kicked run, its ISF and the six bias points are the extracted
array's own, but the .noise runs on the buffer's schematic: the extraction is flat and has no
abuf subcircuit, so the bench includes cells/abuf.spice from the repository for those runs
alone (buffer_cells in benches/model.py, which says in its log line which buffer it took). The
devices are the drawn ones (LVS matches them) and the extraction adds capacitance only, so
the noise current referred to a node is the same where a device's own noise enters that node
(the loads and the pair's collectors at l, the follower at o). What the schematic buffer lacks
is the wiring on its inner nodes (the tail node e and the sinks' sources), which moves how a
tail's noise splits between the two sides only near the 1 GHz point taken as white. The array
line is therefore the extracted array's ISF and bias against the buffer's schematic noise.

### Control path and bias
The probe is osc.ctrl_noise's (the vco group's): the array's frequency as df/dvbn times the
mean tail line plus df/dvbp times vbp, so that its .noise over its gain from V_CTRL is the
path's density at V_CTRL, with the bias cell in the deck. The weights come from the ISF run's
settled part (the base: the same deck as osc.measure's up to the first kick, to the time step)
and one run with every tail line 5 mV up (df/dvbn); df/dvbp then follows from Kvco = df/dvbn
dvbn/dV + df/dvbp dvbp/dV, the lines' slopes against V_CTRL taken from the control points' run.
That saves osc.ctrl_noise's base run, its vbp run and its own sweep. At tt, band 8, 1.25 V the
derived df/dvbp came within 1.9 % of the one that a vbp run gives, and the weights' own small-
signal gain within 2.8 % of Kvco from two runs 20 mV apart (probe runs, 2026-12-21). One .noise
sweep, 10 kHz to 40 MHz at 10 points a decade, with per-device contributions, splits the
density: the bias cell's devices are the bias line, the rest the control line. Its gain at
10 kHz must be Kvco within 3 %, and the devices' contributions must add up to the total within
2 %, or the bench fails. The bench prints the density at 1, 3, 10 and 30 MHz off this sweep.
The control line is bound to 1 ps by the project row model_jitter_control (design review
R19).

### Pump and PFD
The pump's noise reaches V_CTRL only while a switch steers a source to the output: in lock
both sources are on for the shorter of the pump's shifted pulses t_on (its inner nets ul and dl
in the PFD run), so the white part
is weighted by t_on / T_ref and the flicker part by (t_on / T_ref)^2. The PFD's and shifters'
own edge noise is not estimated yet (the line's pfd_sx is zero).

### Dividers and phase buffers
A phase buffer at its operating point sits at its switching point (its inverter is
self-biased). .noise of its output into 30 fF, referred to its first gate through the chain's
mid-band gain (its largest below 1 GHz; the input is AC-coupled, so the gain at low
frequencies is no referral) and divided by the input's slew (ph0 at its crossing in the ISF
run), gives the in-band part of its timing noise; the input-referred white
density over the buffer's noise bandwidth (pi/2 times its -3 dB point) gives each edge's jitter,
spread over 0 to f_out / 2. The divider's input stage is taken as one more such buffer inside the loop;
the two /2 stages, cml2cmos and div4 are not estimated.

## Bandwidth and peaking at the worst lock point
After the trim at the run's temperature, and at 12 temperatures along the 165 C ramp to the
other end (the model fitted there, below). bw_mhz is the point nearest a bound of 4 to 8 MHz,
peaking_db the largest. The bench also prints the trim point's figures and those at the trim
codes one below and one above (design review R2). Every one of these loops carries the control
path's delay at its temperature (The control path's delay, above).

## Ramp
f(V_CTRL, T) of the band chosen at the run's temperature t0: the parabola q0 through V_A,
V_MID, V_B at t0, plus a shift linear in V fitted to the band's frequency at the other end's
V_A and V_B (two more oscillator runs at that temperature), moving linearly with temperature.
At the other end, V_A and V_B are vhold's held levels there, and V_LO and V_HI are vhold's
references there plus the comparator's offsets measured at t0 (its thresholds against the
references in this end's window): two DC sweeps of vhold, one at each end, in place of a
second window measurement. At ss -40 C that gave V_LO 0.8061 V and V_HI 1.5686 V at 125 C
against 0.8062 V and 1.5685 V from the whole window measurement there (run t1 below and the
first runs). The levels move linearly between the ends; R,
C1 and C2 are measured at both ends. Icp at the other end is this end's times R here over R
there (Icp * R is a ratio of rppd by design, R3; the pump bench holds icp_r_v within 1 % over
both ends), and the PFD-pump gain is this end's: neither is simulated at the other end, for
CI's time. ramp_margin_mv is the least distance of the
lock point to the nearer threshold over the ramp. The lock detector stays set while the phase
error stays below perr's threshold: ramp_phase_err_ps is the steady error of the type-II loop
for the whole ramp done in 1 ms, as fast a bound as any package allows.

## Lock time (model/lock.py)
The counts are rtl/tamsel_ctrl.sv's localparams, read by name. The sequence: BIAS_CLK clk,
four releases of RELEASE_GAP_CLK, the mode check (CHECK_WAIT_CLK + 2 clk), the search's counts
as the RTL makes them (four, and a fifth for the closest-band check unless both counts are
known), the trim's two counts, each SETTLE_REF + COUNT_REF reference cycles behind its
handshake's synchronisers, then CP_LEAD_CLK. Acquisition then runs in the phase domain from
V_CTRL and C1 at V_MID, the oscillator on the band's fitted f(V_CTRL), the PFD tri-state, at
64 steps a reference period: perr flags a cycle in which up or dn alone stayed high longer than
the threshold that the pfd cell's own perr shows in the PFD run (a swept phase error), caught
anywhere in the cycle and registered at the next reference edge. The rule is the RTL's, in
reference cycles: lock_en and perr through two flip-flops each, LOCK_CLEAN_REF clean cycles in
a row give lock_ok, two clk to the logic, one more for locked. Eight starting phases; the
slowest counts.

## CI time
One run of bench model makes about 35 simulations. The first cut took 12 to 19 minutes a run
with the team's other benches beside it (its runs of 2026-12-21, below); the bench's share of
CI is 8 minutes a run under CI's load. We cut it without dropping a figure; each cut's saving
is taken from the logs of two runs at ss -40 C under a like load (the first cut's, 17.7 min,
and run t1 of this cut, made before the last two changes):

| cut | before | after |
|---|---|---|
| the control path's .noise split by device: a set of prefixes in place of a quadratic search over 16 362 vectors | ~100 s of Python | 0.06 s |
| the other end's window: vhold's two DC sweeps and this end's comparator offsets (Ramp, above) | 52 s | 5.5 s |
| Icp at the trim's code, one either side and the mid code, one operating point each, in place of the code sweeps | 110 s | 20 to 27 s |
| search and trim read off the oscillator fit: the control points and two runs (the ISF run is the third) in place of four or five search runs and two trim runs | 255 s | 117 s |
| the control path's weights: the ISF run as the base, one run for df/dvbn, df/dvbp from Kvco, one .noise sweep | 156 s | 31 to 42 s |
| the ISF run's kicks 1.05 periods apart in place of 1.1 | 149 s | ~3 % less |

What is left, at tt 125 C (run t2, 7.5 min, 446 s of ngspice): the ISF run (96 s), the PFD run
(60 s), the control points (42 s), the two ramp runs at the other end (40 s each), the two
oscillator runs of the fit (34 and 37 s), the df/dvbn run (31 s), the window (21 s at tt 125 C,
up to 95 s at -40 C), three pump operating points (21 s) and small .noise runs (15 s). A
larger PFD time step (100 ps) saved 6 % of its run and moved its charges by 4 %, so it stays
at 50 ps.

The delay adds two .ac sweeps a run (one beside the control path's .noise, one at the other
end) and no transient: 35 or 36 simulations a run as before. The six final runs below took 8.4
to 12.9 minutes each (60.4 core-minutes) with two side by side and the team's final runs beside
them (load average 8 to 10 on 8 cores), against 8 minutes a run under CI's load: missed at
every corner and end, by 0.4 to 4.9 minutes. The time of a run alone was not measured (the
machine was never idle). The bench's time-out is 20 minutes.

A later cut (2026-12-24) takes the held run at this end from the window's own held run where
the two decks match line by line, starts every operating point of a deck with the bias cell
at gmin stepping (its plain Newton try failed at every corner and end in CI's logs), and
stops the PFD run one reference cycle after perr first sets, the last cycle it reads: at tt
125 C 10.4 core-minutes against 10.8 for the bench as it was, run side by side, with all 47
printed figures the same.

### Runs side by side
The fault lpf_half_r's run of this bench at tt 125 C is the last that CI waits for, so its wall
time counts as it stands. Its simulations ran one after another, though many need only what
is known earlier; they now run side by side in threads (each ngspice process one thread), and
the bench takes each value and prints its lines where it did before (class Side in
benches/model.py: a side run's log lines are held until its value is taken; the first side run
to fail stops every simulation, and the bench fails with that run's message). What runs
beside what:

- vhold's levels at the other end beside the window;
- band 8 at V_MID (it needs V_MID alone) beside the control points;
- beside the ISF run, the control path's df/dvbn run at the same point and the ramp's two runs
  in its band at the other end. Where the ISF run is made again (the check misses or the band
  moves), the df/dvbn run is made again at its new point and the ramp's two where the band
  moved; a run so made moot is waited for, and its failure still fails the bench;
- once the calibration is known, beside the control path's .noise sweep: the pump's, filter's
  and phase buffer's .noise, the filter at both ends (one after the other: both decks are
  lpf_ac), Icp at its codes and the PFD run; then the ramp's lock points and the .ac at the
  other end;
- the buffer's twelve .noise runs of the ISF, four at a time.

No deck changed: the same 35 simulations, sim_points 11680. spice.run now refuses a deck name
that is already running in its folder (Tamsel design failures, model). What is left in a row is the
window, band 8, the second point, the ISF run, then the PFD run or the sweep and the .ac at the
other end (9, 58, 45, 134 and 38 s in run b below).

Runs at tt 125 C, the machine shared with other benches (load average 5 to 9 on 8 cores):

| run | wall | core_minutes |
|---|---|---|
| before (tree at 9100ffe): `signoff sim signoff/tamsel.toml model --corner tt --at temp=125 --out /work/runs/model_tt125 -j 1`, 2026-12-24 17:22 UTC | 580 s | 9.6 |
| after, first cut: the same with `--out /work/runs/model/tt125_a`, 17:31 UTC | 323 s | 9.3 |
| after: the same with `--out /work/runs/model/tt125_b`, 17:39 UTC | 289 s | 8.9 |

Every printed line of runs a and b is the run before's (51 figures and 14 log lines, in the same
order), but ms_per_point and core_minutes, which are times; model_params.json and
phase_noise.json are the same byte for byte. The run alone on an idle machine was not
measured.

Left as they are: each oscillator deck takes ~6 s of processor time before its analysis (band
8's deck with its .tran taken out ran 6.4 s in ngspice), eight decks a run; window.measure's
coarse and fine ramps do not depend on each other (4 s), but benches/window.py is the loop
bench's too.

The fault lpf_half_r has its own row, model_peaking_tt_hot (the specification's peaking limit
at tt, 125 C), so that it reruns bench model once (12.6 min, below), not at the peaking row's
six runs (~60 core-minutes).

## Runs and figures
Bench model on the schematic cells as they stood in the tree at 10:55 UTC on 2026-12-21 (the
pump cells frozen at 10:55, the oscillator group's since 10:12), two runs side by side and the
team's final runs beside them: `signoff sim signoff/tamsel.toml model --corner tt,ss,ff --out
build/work/model4/final -j 2`, started 10:55 UTC. Its ff 125 C run stopped on the delay's first
check (Tamsel design failures, model) and was made again with the check as it now stands, the rest of
the tree unchanged: `signoff sim signoff/tamsel.toml model --corner ff --at temp=125 --out
build/work/model4/final_ff125 -j 1`, 11:27 UTC. Wall times: tt 9.4 / 8.4 min (-40 / 125 C), ss
10.1 / 9.2 min, ff 10.5 / 12.9 min, 60.4 core-minutes for the six. model/params.py and
tb/analog_params.svh come from these six runs (`python model/make_params.py
build/work/model4/final build/work/model4/final_ff125`, then `make logic-params`); `make logic`
on them gave failures = 0 (11:40 UTC).

| figure | tt -40 C | tt 125 C | ss -40 C | ss 125 C | ff -40 C | ff 125 C |
|---|---|---|---|---|---|---|
| spline_check_pct | -0.0091 | -0.0093 | -0.0716 | 0.1173 | -0.1665 | -0.0955 |
| band_code | 6 | 6 | 11 | 10 | 2 | 2 |
| search_count | 126 | 126 | 129 | 125 | 129 | 127 |
| trim_count_diff | 31 | 35 | 28 | 30 | 38 | 41 |
| trim_code | 3 | 3 | 4 | 4 | 2 | 1 |
| v_lock_v | 1.2911 | 1.2913 | 1.1527 | 1.2407 | 1.2735 | 1.3317 |
| kvco_ghz_per_v | 0.7485 | 0.8421 | 0.7068 | 0.7517 | 0.8879 | 0.9660 |
| ctrl_nv_rthz_1mhz | 206.84 | 206.00 | 211.72 | 225.76 | 188.64 | 186.74 |
| ctrl_nv_rthz_3mhz | 168.91 | 165.88 | 176.22 | 184.34 | 152.18 | 148.39 |
| ctrl_nv_rthz_10mhz | 155.67 | 152.27 | 163.83 | 169.98 | 139.57 | 135.26 |
| ctrl_nv_rthz_30mhz | 153.79 | 153.82 | 161.22 | 169.26 | 138.68 | 137.91 |
| ctrl_lag_6mhz_deg | 12.64 | 21.27 | 15.87 | 28.85 | 10.95 | 17.17 |
| ctrl_gain_6mhz_rel | 0.9935 | 0.9834 | 0.9937 | 0.9657 | 0.9912 | 0.9855 |
| ctrl_delay_ns | 5.850 | 9.849 | 7.348 | 13.354 | 5.067 | 7.950 |
| isf_h_load_rms_ps_per_fc | 0.8169 | 0.5379 | 0.7467 | 0.5428 | 0.9860 | 0.5793 |
| isf_h_out_rms_ps_per_fc | 0.0327 | 0.0824 | 0.0369 | 0.0551 | 0.0577 | 0.1135 |
| phbuf_edge_jitter_fs | 340.59 | 402.43 | 335.71 | 375.09 | 373.57 | 441.67 |
| phbuf_noise_bw_ghz | 0.68 | 1.00 | 0.32 | 0.46 | 1.47 | 1.47 |
| icp_r_v | 0.5973 | 0.5975 | 0.5923 | 0.5933 | 0.6025 | 0.6027 |
| icp_chosen_ua | 88.087 | 85.639 | 90.940 | 88.488 | 86.244 | 73.393 |
| pfd_pump_gain | 0.9686 | 0.9574 | 0.9070 | 0.9126 | 0.9390 | 0.9609 |
| pfd_offset_ps | -14.72 | -13.92 | 1.19 | 2.30 | -29.60 | -38.77 |
| perr_threshold_ns | 1.10 | 1.10 | 1.50 | 1.50 | 0.90 | 0.90 |
| bw_mhz_code_m1 | 5.221 | 6.699 | 5.504 | 6.865 | 5.171 | 5.456 |
| peaking_db_code_m1 | 1.193 | 1.212 | 1.067 | 1.262 | 1.362 | 1.437 |
| bw_mhz_code_p1 | 7.252 | 9.175 | 7.606 | 8.984 | 7.118 | 7.647 |
| peaking_db_code_p1 | 1.017 | 1.246 | 0.948 | 2.152 | 1.150 | 1.243 |
| ctrl_delay_ns_other_end | 10.198 | 5.706 | 14.023 | 7.014 | 8.159 | 5.000 |
| ramp_margin_mv | 360.30 | 358.89 | 293.41 | 272.52 | 382.84 | 384.76 |
| ramp_v_end_v | 1.2904 | 1.2924 | 1.0995 | 1.2961 | 1.3315 | 1.2755 |
| ramp_phase_err_ps | 0.0024 | 0.0042 | 0.2257 | 0.2403 | 0.2050 | 0.2280 |
| bw_mhz | 8.043 | 7.887 | 8.327 | 7.915 | 7.461 | 6.449 |
| peaking_db | 1.189 | 1.168 | 1.867 | 1.528 | 1.266 | 1.342 |
| bw_mhz_trim | 6.146 | 7.887 | 6.488 | 7.915 | 6.048 | 6.449 |
| peaking_db_trim | 1.099 | 1.168 | 0.995 | 1.528 | 1.250 | 1.332 |
| phase_margin_deg | 61.83 | 54.80 | 59.16 | 49.68 | 62.86 | 59.29 |
| step_overshoot_pct | 14.92 | 22.89 | 16.47 | 29.06 | 15.65 | 17.83 |
| step_settle_cycles | 94 | 90 | 103 | 100 | 83 | 84 |
| lock_us | 13.984 | 13.978 | 13.971 | 13.978 | 16.006 | 13.978 |
| acq_us | 1.760 | 1.754 | 1.747 | 1.754 | 1.933 | 1.754 |
| jitter_array_ps | 2.5374 | 2.8015 | 2.3292 | 2.8647 | 3.9078 | 3.0757 |
| jitter_control_ps | 6.4048 | 7.1981 | 6.5509 | 7.7835 | 6.5955 | 7.3948 |
| jitter_pump_pfd_ps | 0.3875 | 0.5449 | 0.4981 | 0.6800 | 0.3428 | 0.4743 |
| jitter_filter_r_ps | 0.2921 | 0.4465 | 0.2949 | 0.4488 | 0.3236 | 0.4932 |
| jitter_bias_ps | 0.1225 | 0.2512 | 0.0838 | 0.1368 | 0.1084 | 0.3110 |
| jitter_div_phbuf_ps | 0.0753 | 0.0861 | 0.0899 | 0.0865 | 0.0767 | 0.0899 |
| jitter_ps | 6.9076 | 7.7606 | 6.9778 | 8.3354 | 7.6818 | 8.0446 |
| sim_points | 12329 | 12198 | 12107 | 12019 | 12523 | 12360 |
| ms_per_point | 43.661 | 38.797 | 49.240 | 45.583 | 49.822 | 61.719 |
| sim_runs | 35 | 35 | 35 | 35 | 36 | 36 |

Against the specification: lock time 13.97 to 16.01 us (<= 20) and ramp margin 273 to 385 mV
(>= 0; the row runs at ss and ff) are met in all six runs. With the control path's delay,
bandwidth is 6.45 to 8.33 MHz (4 to 8): missed at tt -40 C (8.043 MHz) and ss -40 C (8.327
MHz), both at the ramp's 125 C point, where Kvco and the delay are both at their largest.
Peaking is 1.17 to 1.87 dB (<= 1.5): missed at ss -40 C (1.867 dB, the ramp's 125 C point)
and ss 125 C (1.528 dB, the trim point). Without the delay (the runs of 10:01 UTC on the cells
of then, `signoff sim signoff/tamsel.toml model --corner tt,ss,ff --out build/work/model2/final
-j 2`) the same six gave 4.61 to 5.22 MHz, 0.85 to 1.22 dB and 68 to 70 degrees of phase margin;
the delay of 5.1 to 13.4 ns takes 7 to 18 degrees off it (49.7 to 62.9 degrees) and moves the
100 ps step's overshoot to 15 to 29 %. The trim's code one up would put the bandwidth at 7.1 to
9.2 MHz and the peaking up to 2.15 dB (ss 125 C); one code down gives 5.17 to 6.87 MHz and 1.07
to 1.44 dB at the trim point.

The other end's delay, from an .ac there with this end's probe weights, came within 5 % of the
delay that end's own run measured: 12.32 against 12.64 degrees (tt -40 C), 22.03 against 21.27
(tt 125 C), 15.15 against 15.87 (ss -40 C), 30.29 against 28.85 (ss 125 C), 10.80 against 10.95
(ff -40 C), 17.62 against 17.17 (ff 125 C).

Jitter, 6.91 to 8.34 ps, misses 4 ps (and the 2.5 ps stretch) in all six; the control path
alone gives 6.40 to 7.78 ps against its 1 ps (model_jitter_control, design review R19), from
187 to 226 nV/rtHz at 1 MHz and 135 to 170 nV/rtHz at 10 MHz, against the architecture's
~23 nV/rtHz. The array's ISF line is the next, 2.33 to 3.91 ps (the most at ff -40 C); the
other lines add to under 1 ps. Against the runs of 10:01 UTC the total rose by 0.5 to 1.4 ps,
the control line by 0.43 to 1.32 ps of it, as the delay's peaking lifts its transfer near the
bandwidth. The phase noise by source at tt, both ends, an estimate:
doc/plots/phase_noise_estimate_tt.png (`python model/plot.py` on the two tt runs'
phase_noise.json of build/work/model4/final, 2026-12-21).

The fault lpf_half_r, checked once on a patched copy of the tree (the tree at 10:56 UTC copied
with `git ls-files -co --exclude-standard` into build/work/model4/faultcopy, model/loop.py as
above, the patch applied with `patch -p1`, then `signoff sim signoff/tamsel.toml model --corner
tt --at temp=125 --out build/work/model4/faultrun -j 1`, 11:27 UTC, 12.6 min): peaking 2.814 dB
and bandwidth 3.174 MHz (clean: 1.168 dB, 7.887 MHz), so model_peaking_tt_hot, peaking and
bandwidth fail there. The patch was written again for the lpf cell as it now stands (its
comment lines above the resistor are gone), with the same change.

Earlier runs that the notes above cite: t1 (`signoff sim signoff/tamsel.toml model --corner ss
--at temp=-40`, 09:19 UTC, 13.2 min) and t2 (`--corner tt --at temp=125`, 09:44 UTC, 7.5 min),
made between the cuts of CI time, without the delay.

Not run: `make model` (bench model, then the loop bench's transistor run and the step
response plot) at any corner.

### The extracted array (run of 2026-12-22)

`signoff sim signoff/tamsel.toml model --corner tt --at temp=125 --out
build/work/xbench/model_tt125 -j 1`, 2026-12-22 04:52 to 05:02 UTC (9.3 minutes, 9.0
core-minutes, 12 157 points at 45.6 ms beside two loop runs), on the tree with the array's
layout key: the array is Magic's flat extraction of build/array/array.gds (capacitance only,
no wire-load capacitors in cells/array.spice), the other cells schematic. Against CI's run of
the same corner on the schematic (2026-12-22 00:29 UTC, commit 3bb52c1):

| figure | CI, schematic | extracted |
|---|---|---|
| band_code, search_count | 6, 126 | 9, 128 |
| trim_count_diff, trim_code | 35, 1 | 36, 1 |
| v_lock_v, kvco_ghz_per_v | 1.2913, 0.8421 | 1.2279, 0.8732 |
| ctrl_nv_rthz at 1, 3, 10, 30 MHz | 206.00, 165.88, 152.27, 153.82 | 197.15, 158.49, 145.50, 146.93 |
| ctrl_lag_6mhz_deg, ctrl_gain_6mhz_rel, ctrl_delay_ns | 21.27, 0.9834, 9.849 | 22.52, 0.9806, 10.428 |
| isf_h_load_rms_ps_per_fc, isf_h_out_rms_ps_per_fc | 0.5379, 0.0824 | 0.4670, 0.0416 |
| phbuf_edge_jitter_fs, phbuf_noise_bw_ghz | 402.43, 1.00 | 372.60, 1.00 |
| icp_r_v, icp_chosen_ua, pfd_pump_gain | 0.5975, 65.537, 0.9517 | 0.5974, 65.530, 0.9518 |
| pfd_offset_ps, perr_threshold_ns | -23.92, 1.10 | -23.92, 1.10 |
| bw_mhz_code_m1, peaking_db_code_m1 | 4.739, 1.393 | 5.033, 1.380 |
| bw_mhz_code_p1, peaking_db_code_p1 | 6.648, 1.215 | 7.061, 1.222 |
| ctrl_delay_ns_other_end | 5.706 | 5.867 |
| ramp_margin_mv, ramp_v_end_v, ramp_phase_err_ps | 358.89, 1.2924, 0.0055 | 367.53, 1.2837, 0.2852 |
| bw_mhz (4 to 8), peaking_db (<= 1.5) | 4.384, 1.306 | 4.531, 1.289 |
| bw_mhz_trim, peaking_db_trim, phase_margin_deg | 5.611, 1.294, 58.71 | 5.969, 1.289, 57.64 |
| step_overshoot_pct, step_settle_cycles | 17.76, 102 | 18.58, 100 |
| lock_us (<= 20), acq_us | 13.990, 1.766 | 15.962, 1.888 |
| jitter_array_ps | 3.0409 | 2.5435 |
| jitter_control_ps (model_jitter_control <= 1) | 8.0637 | 7.9200 |
| jitter_pump_pfd_ps, jitter_filter_r_ps | 0.5688, 0.4933 | 0.5807, 0.5086 |
| jitter_bias_ps, jitter_div_phbuf_ps | 0.2594, 0.0839 | 0.2384, 0.0780 |
| jitter_ps (<= 4) | 8.6552 | 8.3578 |

The lock moves three bands up (9 for 6), as the array group found on the extracted array
(Oscillator array drawn, Lock band and rebalance), and V_CTRL locks 63 mV lower. Bandwidth,
peaking, lock time and ramp stay met; jitter and model_jitter_control stay missed, the array's
line 0.50 ps lower (its load nodes carry ~21.5 fF of wiring against the schematic's 10 fF, so a
charge moves the edges less). The lock time grows by 1.97 us, 1.85 of it one more count of the search
(counts 12.947 against 11.098 us, 1.849 us a count). The ramp's V_CTRL now moves 56 mV from end to end in the
lock band (1 mV on the schematic), which is why ramp_phase_err_ps rises.

## Trim target (the logic's TRIM_NOMINAL)
The runs above, with the plan's TRIM_NOMINAL = 29, miss bandwidth at tt -40 C and ss -40 C and
peaking at ss -40 C and ss 125 C. The logic's target is now 25 counts: one pump code less at the
same count difference, 14 % less loop gain (doc/design/logic.md, Gain trim; Tamsel design
failures, model). Bench model at each corner and end in a copy of the tree with that change
and the cells above (build/work/design/trim25: `signoff sim signoff/tamsel.toml model --corner
ss,tt --at temp=-40 -j 2`, then `--corner ss --at temp=125`, `--corner tt,ff --at temp=125`,
`--corner ff --at temp=-40`, 2026-12-21 11:50 to 12:40 UTC); model/params.py and
tb/analog_params.svh come from these six runs, and `make logic` on them gave failures = 0:

| figure | tt -40 C | tt 125 C | ss -40 C | ss 125 C | ff -40 C | ff 125 C |
|---|---|---|---|---|---|---|
| trim_code | 2 | 1 | 3 | 3 | 1 | 0 |
| bw_mhz (4 to 8) | 6.876 | 4.384 | 7.273 | 6.829 | 5.103 | 4.529 |
| peaking_db (<= 1.5) | 1.219 | 1.306 | 1.393 | 1.259 | 1.373 | 1.468 |
| lock_us (<= 20) | 13.990 | 13.990 | 13.971 | 13.984 | 16.045 | 13.990 |
| ramp_margin_mv (>= 0) | 360.30 | 358.89 | 293.41 | 272.52 | 382.84 | 384.76 |
| jitter_ps (<= 4) | 7.334 | 8.655 | 7.391 | 8.712 | 8.232 | 8.557 |

Bandwidth and peaking are met at all six; jitter rose by 0.4 to 1.0 ps (less loop gain lets
more of the control path's noise through) and misses as before. The fault lpf_half_r in a
patched copy of the same tree (build/work/design/trim25_fault, `--corner tt --at temp=125`):
peaking 3.32 dB, bandwidth 2.55 MHz, so model_peaking_tt_hot fails there.

On the cells of 2026-12-23 (the pump's shorter overlap, the outputs' AC-coupled converters and
their dummies) the rows miss again at ss -40 C: bandwidth 8.233 MHz and peaking 1.997 dB at the
ramp's 125 C point, with the trim point at 6.480 MHz and 1.005 dB at code 3 (`signoff sim
signoff/tamsel.toml model --corner ss --at temp=-40 --out build/lead/model_ss -j 1`, 2026-12-23
05:05 UTC, the same as the CI run of 2026-12-23 there). pfd_pump_gain now reads 1.036
there and the other end's control path delay 14.888 ns. The target is not moved again here:
design review R20 asks the model to judge every code that d - 1, d and d + 1 can pick and the
room to come back from a shorter control-path delay or a re-centred filter (Tamsel design
failures, model; signoff/pending).

## Not done yet
- The PFD's and shifters' own edge noise (the pump_pfd line holds the pump's current noise
  only), and the noise of the two /2 stages, cml2cmos and div4 (the div_phbuf line holds the
  input stage, taken as a phase buffer, and the phase buffers). Each needs its stages' slopes
  in operation: the PFD run holds those of the pfd's outputs and the pump's shifted pulses,
  but the feedback path's chain is in no run of this bench (a transient of it would add ~30 to
  40 s a run to a bench that is already over its share of CI), and the kit's flip-flops have
  no DC switching point for .noise. Not estimated.
- The comparator's offsets at the ramp's other end are this end's (Ramp, above).
- The band current's settling and any fast mode of its filter (design review R16): the vco
  group has added none; band_settle_s stays None in model/params.py and the lock time has no
  release step.
- Icp and the PFD-pump gain at the ramp's other end are not simulated (above, Ramp).
- The hold's settling from V_B back to V_MID during the pump's lead: acquisition starts at
  V_MID.
- The control path's gain drop near the bandwidth (0.6 to 3.4 % at 6 MHz): the loop takes
  Kvco flat and carries the lag alone, as a delay.
- The probe's weights at the ramp's other end are this end's (The control path's delay, above).
- The trim's end stop: at ff 125 C the trim picks code 0 with TRIM_NOMINAL = 25 (Trim target,
  above); a hotter or faster part would keep more loop gain than the target.
