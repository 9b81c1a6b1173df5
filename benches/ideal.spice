* Tamsel behavioural blocks, for the behavioural loop and for swapping blocks one group at a time.
* Each subcircuit has the name and ports of the cell it stands for (doc/interfaces.md); a bench
* replaces a cell's transistors by including this definition in its place (benches/loop.py).
* These are bench models, never cells: they use B-sources and XSPICE digital primitives.
*
* The oscillator group (banddac, replica, array) swaps as one: its three models pass the band
* code and the frequency command to each other as voltages, which the transistor cells do not
* understand. Every other model keeps the cells' electrical meaning at its ports.

* XSPICE digital primitives with short delays (notes: the defaults are 1 ns).
.model tam_adc adc_bridge(in_low=0.45 in_high=0.75 rise_delay=1e-12 fall_delay=1e-12)
.model tam_adc_diff adc_bridge(in_low=-0.05 in_high=0.05 rise_delay=1e-12 fall_delay=1e-12)
.model tam_dac12 dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 input_load=1e-15
+ t_rise=20e-12 t_fall=20e-12)
.model tam_dff d_dff(clk_delay=15e-12 set_delay=15e-12 reset_delay=15e-12 rise_delay=1e-12
+ fall_delay=1e-12 ic=0)
.model tam_inv d_inverter(rise_delay=5e-12 fall_delay=5e-12)
.model tam_and d_and(rise_delay=150e-12 fall_delay=20e-12)

* ---- oscillator group -------------------------------------------------------------------
* banddac: iband carries the band centre as a voltage, in GHz at V_MID: 2.5 GHz at code 8,
* centres 4.5 % apart (Tamsel architecture, The array: Bands).
.subckt banddac band0 band1 band2 band3 ib ivc iband vdda vddd vss
rib ib vss 10k
rivc ivc vss 10k
bcode iband vss v='2.5 * pow(1.045, (v(band0) > 0.6 ? 1 : 0) + 2 * (v(band1) > 0.6 ? 1 : 0)
+ + 4 * (v(band2) > 0.6 ? 1 : 0) + 8 * (v(band3) > 0.6 ? 1 : 0) - 8)'
.ends banddac

* replica: vbp carries the frequency command in GHz: the band centre moved by Kvco
* (0.7 GHz/V at 2.5 GHz, in proportion to the band) about V_MID = 1.25 V; ring_en0 low stops it.
.subckt replica vctrl iband ivc ring_en0 ring_en1 ring_en2 ring_en3 ring_en4 ib vbp
+ vbn0 vbn1 vbn2 vbn3 vbn4 vdda vddd vss
rib ib vss 10k
bf vbp vss v='v(iband) * (1 + 0.28 * (v(vctrl) - 1.25)) * (v(ring_en0) > 0.6 ? 1 : 0)'
rn0 vbn0 vss 1meg
rn1 vbn1 vss 1meg
rn2 vbn2 vss 1meg
rn3 vbn3 vss 1meg
rn4 vbn4 vss 1meg
.ends replica

* array: a quadrature oscillator at v(vbp) GHz, amplitude held at 1 by a slow restoring term;
* phase k lags phase 0 by k/30 of a cycle; each output is a CML-like tanh of that phase around
* vdda - 1.35 V with 0.45 V on each side.
.subckt array ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14
+ ph15 ph16 ph17 ph18 ph19 ph20 ph21 ph22 ph23 ph24 ph25 ph26 ph27 ph28 ph29
+ vbp vbn0 vbn1 vbn2 vbn3 vbn4 vdda vss
cx x vss 1p
cy y vss 1p
bx vss x i='1p * (-6.283185307e9 * v(vbp) * v(y) + 2e8 * (1 - v(x) * v(x) - v(y) * v(y)) * v(x))'
by vss y i='1p * (6.283185307e9 * v(vbp) * v(x) + 2e8 * (1 - v(x) * v(x) - v(y) * v(y)) * v(y))'
* a 10 ps kick starts the oscillator from its rest point x = y = 0
ik vss x pulse(0 0.1 0 1p 1p 10p 1)
.param vcm_off=1.35 amp=0.45 g=4
b0 ph0 vss v='v(vdda) - vcm_off + amp * tanh(g * (v(x) * cos(0 * 0.20943951) + v(y) * sin(0 * 0.20943951)))'
b1 ph1 vss v='v(vdda) - vcm_off + amp * tanh(g * (v(x) * cos(1 * 0.20943951) + v(y) * sin(1 * 0.20943951)))'
b2 ph2 vss v='v(vdda) - vcm_off + amp * tanh(g * (v(x) * cos(2 * 0.20943951) + v(y) * sin(2 * 0.20943951)))'
b3 ph3 vss v='v(vdda) - vcm_off + amp * tanh(g * (v(x) * cos(3 * 0.20943951) + v(y) * sin(3 * 0.20943951)))'
b4 ph4 vss v='v(vdda) - vcm_off + amp * tanh(g * (v(x) * cos(4 * 0.20943951) + v(y) * sin(4 * 0.20943951)))'
b5 ph5 vss v='v(vdda) - vcm_off + amp * tanh(g * (v(x) * cos(5 * 0.20943951) + v(y) * sin(5 * 0.20943951)))'
b6 ph6 vss v='v(vdda) - vcm_off + amp * tanh(g * (v(x) * cos(6 * 0.20943951) + v(y) * sin(6 * 0.20943951)))'
b7 ph7 vss v='v(vdda) - vcm_off + amp * tanh(g * (v(x) * cos(7 * 0.20943951) + v(y) * sin(7 * 0.20943951)))'
b8 ph8 vss v='v(vdda) - vcm_off + amp * tanh(g * (v(x) * cos(8 * 0.20943951) + v(y) * sin(8 * 0.20943951)))'
b9 ph9 vss v='v(vdda) - vcm_off + amp * tanh(g * (v(x) * cos(9 * 0.20943951) + v(y) * sin(9 * 0.20943951)))'
b10 ph10 vss v='v(vdda) - vcm_off + amp * tanh(g * (v(x) * cos(10 * 0.20943951) + v(y) * sin(10 * 0.20943951)))'
b11 ph11 vss v='v(vdda) - vcm_off + amp * tanh(g * (v(x) * cos(11 * 0.20943951) + v(y) * sin(11 * 0.20943951)))'
b12 ph12 vss v='v(vdda) - vcm_off + amp * tanh(g * (v(x) * cos(12 * 0.20943951) + v(y) * sin(12 * 0.20943951)))'
b13 ph13 vss v='v(vdda) - vcm_off + amp * tanh(g * (v(x) * cos(13 * 0.20943951) + v(y) * sin(13 * 0.20943951)))'
b14 ph14 vss v='v(vdda) - vcm_off + amp * tanh(g * (v(x) * cos(14 * 0.20943951) + v(y) * sin(14 * 0.20943951)))'
b15 ph15 vss v='v(vdda) - vcm_off + amp * tanh(g * (v(x) * cos(15 * 0.20943951) + v(y) * sin(15 * 0.20943951)))'
b16 ph16 vss v='v(vdda) - vcm_off + amp * tanh(g * (v(x) * cos(16 * 0.20943951) + v(y) * sin(16 * 0.20943951)))'
b17 ph17 vss v='v(vdda) - vcm_off + amp * tanh(g * (v(x) * cos(17 * 0.20943951) + v(y) * sin(17 * 0.20943951)))'
b18 ph18 vss v='v(vdda) - vcm_off + amp * tanh(g * (v(x) * cos(18 * 0.20943951) + v(y) * sin(18 * 0.20943951)))'
b19 ph19 vss v='v(vdda) - vcm_off + amp * tanh(g * (v(x) * cos(19 * 0.20943951) + v(y) * sin(19 * 0.20943951)))'
b20 ph20 vss v='v(vdda) - vcm_off + amp * tanh(g * (v(x) * cos(20 * 0.20943951) + v(y) * sin(20 * 0.20943951)))'
b21 ph21 vss v='v(vdda) - vcm_off + amp * tanh(g * (v(x) * cos(21 * 0.20943951) + v(y) * sin(21 * 0.20943951)))'
b22 ph22 vss v='v(vdda) - vcm_off + amp * tanh(g * (v(x) * cos(22 * 0.20943951) + v(y) * sin(22 * 0.20943951)))'
b23 ph23 vss v='v(vdda) - vcm_off + amp * tanh(g * (v(x) * cos(23 * 0.20943951) + v(y) * sin(23 * 0.20943951)))'
b24 ph24 vss v='v(vdda) - vcm_off + amp * tanh(g * (v(x) * cos(24 * 0.20943951) + v(y) * sin(24 * 0.20943951)))'
b25 ph25 vss v='v(vdda) - vcm_off + amp * tanh(g * (v(x) * cos(25 * 0.20943951) + v(y) * sin(25 * 0.20943951)))'
b26 ph26 vss v='v(vdda) - vcm_off + amp * tanh(g * (v(x) * cos(26 * 0.20943951) + v(y) * sin(26 * 0.20943951)))'
b27 ph27 vss v='v(vdda) - vcm_off + amp * tanh(g * (v(x) * cos(27 * 0.20943951) + v(y) * sin(27 * 0.20943951)))'
b28 ph28 vss v='v(vdda) - vcm_off + amp * tanh(g * (v(x) * cos(28 * 0.20943951) + v(y) * sin(28 * 0.20943951)))'
b29 ph29 vss v='v(vdda) - vcm_off + amp * tanh(g * (v(x) * cos(29 * 0.20943951) + v(y) * sin(29 * 0.20943951)))'
.ends array

* ---- oscillator group and feedback path as one (the loop bench's settling run) ----------
* vco_fb: the divided clock at f(V_CTRL) / 16 = vf_a0 + vf_a1 v + vf_a2 v^2 (parameters the bench
* fits at its corner), with the feedback path's delay vf_delay. Node ph carries the phase in cycles
* of the divided clock (1 V a cycle); the clock rises where ph less the delay's share of a cycle
* passes n + 0.5 and falls at n + 1, through the kit buffer that div4 drives its output with.
* While rst is high, ph is held 0.05 of a cycle past a fall. The wave into the buffer takes ~0.5 ns
* an edge, so the settling run's long steps never pass over one. Plain B-sources: XSPICE devices
* would cut trtol to 1, and the steps with it. The replica's V-to-I input and the consumers' NMOS
* diodes on the bias lines stand as their loads.
.subckt vco_fb vctrl fbclk rst ib_rep ib_dac ib_div0 ib_div1 ib_div2 vddd vss
cvc vctrl vss 50f
rb0 ib_rep vss 40k
rb1 ib_dac vss 40k
rb2 ib_div0 vss 40k
rb3 ib_div1 vss 40k
rb4 ib_div2 vss 40k
bf f vss v='max(vf_a0 + vf_a1 * v(vctrl) + vf_a2 * v(vctrl) * v(vctrl), 1e6) * 1e-9'
cph ph vss 1n
bph vss ph i='v(rst) < 0.6 ? v(f) : (vf_delay * v(f) * 1e9 + 0.05 - v(ph))'
bd d vss v='v(vddd) * (0.5 - 0.5 * tanh(4 * sin(6.283185307 * (v(ph) - vf_delay * v(f) * 1e9))))'
xb fbclk d vddd vss sg13g2_buf_2
.ends vco_fb

* ---- feedback path ------------------------------------------------------------------------
* divin: a CML copy of its input, 10 ps later.
.subckt divin inp inn outp outn ib vdda vss
rib ib vss 10k
bd d vss v='v(inp) - v(inn)'
ad [d] [q] tam_adc_diff
ab q qp tam_bufd
ai q qn tam_invd
.model tam_bufd d_buffer(rise_delay=10e-12 fall_delay=10e-12)
.model tam_invd d_inverter(rise_delay=10e-12 fall_delay=10e-12)
ao [qp qn] [op on] tam_dac12
bop outp vss v='v(vdda) - 1.35 + 0.45 * (v(op) - v(on)) / 1.2'
bon outn vss v='v(vdda) - 1.35 - 0.45 * (v(op) - v(on)) / 1.2'
.ends divin

* div2: a toggle flip-flop on the rising differential crossing, CML outputs.
.subckt div2 ckp ckn qp qn ib vdda vss
rib ib vss 10k
bd d vss v='v(ckp) - v(ckn)'
ad [d] [ck] tam_adc_diff
af nq ck zero zero q nq tam_dff
az zero tam_zero
.model tam_zero d_pulldown(load=1e-15)
ao [q] [o] tam_dac12
bqp qp vss v='v(vdda) - 1.35 + 0.45 * (2 * v(o) / 1.2 - 1)'
bqn qn vss v='v(vdda) - 1.35 - 0.45 * (2 * v(o) / 1.2 - 1)'
.ends div2

* cml2cmos: the sign of the differential input as a 1.2 V CMOS level, 20 ps later.
.subckt cml2cmos inp inn out vdda vddd vss
bd d vss v='v(inp) - v(inn)'
ad [d] [q] tam_adc_diff
ao [q] [out] tam_dac12
.ends cml2cmos

* div4: two toggle flip-flops on the rising edge; rst (high) holds both at 0.
.subckt div4 in out rst vddd vss
ai [in rst] [ck r] tam_adc
af1 nq1 ck zero r q1 nq1 tam_dff
af2 nq2 q1 zero r q2 nq2 tam_dff
az zero tam_zero4
.model tam_zero4 d_pulldown(load=1e-15)
ao [q2] [out] tam_dac12
.ends div4

* ---- phase detector and pump -------------------------------------------------------------
* pfd: two flip-flops set by ref and fb, reset together through an AND gate whose 150 ps delay
* is the reset delay. perr: up xor dn lasting past a 0.85 ns transport delay sets a catch flip-flop,
* which ref's rising edge samples (with a long error still open) and then clears.
.subckt pfd ref fb up dn perr vddd vss
ai [ref fb] [r f] tam_adc
au one r zero rst u nu tam_dff
ad one f zero rst d nd tam_dff
ag [u d] rst tam_and
ap one tam_onep
az zero tam_zerop
ax [u d] e tam_xor
ae e el tam_line
al [e el] long tam_and0
ac one long zero clr seen nseen tam_dff
ao [seen long] pd tam_or
apq pd r zero zero pq npq tam_dff
ab r rd tam_clr
an rd nrd tam_inv
ak [r nrd] clr tam_and0
ao2 [u d pq] [up dn perr] tam_dac12
.model tam_onep d_pullup(load=1e-15)
.model tam_zerop d_pulldown(load=1e-15)
.model tam_xor d_xor(rise_delay=10e-12 fall_delay=10e-12)
.model tam_or d_or(rise_delay=10e-12 fall_delay=10e-12)
.model tam_and0 d_and(rise_delay=10e-12 fall_delay=10e-12)
.model tam_line d_buffer(rise_delay=0.85e-9 fall_delay=0.85e-9)
.model tam_clr d_buffer(rise_delay=0.25e-9 fall_delay=0.25e-9)
.ends pfd

* lvlup: the input's level at 2.5 V, 30 ps later (a B-source follows its input at once; the
* delay is the small RC at its output).
.subckt lvlup in out vdda vddd vss
bo o vss v='v(vdda) * (0.5 + 0.5 * tanh(40 * (v(in) - 0.6)))'
ro o out 100
co out vss 0.3p
.ends lvlup

* lvldn: the input's level at 1.2 V (a 2.5 V input switches at 1.25 V).
.subckt lvldn in out vddd vss
bo o vss v='v(vddd) * (0.5 + 0.5 * tanh(40 * (v(in) - 1.25)))'
ro o out 100
co out vss 0.3p
.ends lvldn

* cp: Icp = 100 uA * 1.14^(code - 4) (geometric trim, Tamsel architecture, Loop and noise
* budget), up sources it into out, dn sinks it; cp_en low leaves out untouched.
.subckt cp up dn icp0 icp1 icp2 cp_en vref ib out vdda vddd vss
rib ib vss 10k
bi vss out i='(v(cp_en) > 0.6 ? 1 : 0) * 100u * pow(1.14, (v(icp0) > 0.6 ? 1 : 0)
+ + 2 * (v(icp1) > 0.6 ? 1 : 0) + 4 * (v(icp2) > 0.6 ? 1 : 0) - 4)
+ * ((0.5 + 0.5 * tanh(40 * (v(up) - 0.5 * v(vddd)))) - (0.5 + 0.5 * tanh(40 * (v(dn) - 0.5 * v(vddd)))))'
.ends cp

* ---- bias, hold, window, outputs ----------------------------------------------------------
* bias: 20 uA into each consumer, vref = 0.4 V; bias_en is not modelled.
.subckt bias bias_en ib_rep ib_dac ib_cp ib_win ib_hold ib_div0 ib_div1 ib_div2 vref
+ vdda vddd vss
i1 vdda ib_rep 20u
i2 vdda ib_dac 20u
i3 vdda ib_cp 20u
i4 vdda ib_win 20u
i5 vdda ib_hold 20u
i6 vdda ib_div0 20u
i7 vdda ib_div1 20u
i8 vdda ib_div2 20u
vr vref vss 0.4
.ends bias

* vhold: hold high ties vctrl and vc1 through 1 kOhm to V_MID, V_A or V_B (sel 0, 1, 2);
* v_lo = 0.85 V and v_hi = 1.65 V.
.subckt vhold hold hold_sel0 hold_sel1 ib vctrl vc1 v_lo v_hi vdda vddd vss
rib ib vss 10k
vlo v_lo vss 0.85
vhi v_hi vss 1.65
bt t vss v='1.25 + 0.2 * ((v(hold_sel1) > 0.6 ? 1 : 0) - (v(hold_sel0) > 0.6 ? 1 : 0))'
bs1 vctrl t i='(v(hold) > 0.6 ? 1 : 0) * (v(vctrl) - v(t)) / 1k'
bs2 vc1 t i='(v(hold) > 0.6 ? 1 : 0) * (v(vc1) - v(t)) / 1k'
.ends vhold

* wincmp: vc_lo high when vctrl < v_lo, vc_hi high when vctrl > v_hi, 1.2 V levels.
.subckt wincmp vctrl v_lo v_hi ib vc_lo vc_hi vdda vddd vss
rib ib vss 10k
bl vc_lo vss v='v(vddd) * (0.5 + 0.5 * tanh(200 * (v(v_lo) - v(vctrl))))'
bh vc_hi vss v='v(vddd) * (0.5 + 0.5 * tanh(200 * (v(vctrl) - v(v_hi))))'
.ends wincmp

* phbuf: a 3 fF input load on inn (the cell takes its input from inn alone) and the sign of the
* differential input as a 1.2 V level.
.subckt phbuf inp inn out vdda vddd vss
cin inn vss 3f
bd d vss v='v(inp) - v(inn)'
ad [d] [q] tam_adc_diff
ao [q] [out] tam_dac12
.ends phbuf

* sampler: mode0 = sign of a at b's rising crossing, mode1 = sign of a at be's rising crossing.
.subckt sampler ap an bp bn bep ben mode0 mode1 vdda vddd vss
ba a vss v='v(ap) - v(an)'
bb b vss v='v(bp) - v(bn)'
be e vss v='v(bep) - v(ben)'
ad [a b e] [da db de] tam_adc_diff
a0 da db zero zero m0 nm0 tam_dff
a1 da de zero zero m1 nm1 tam_dff
az zero tam_zeros
.model tam_zeros d_pulldown(load=1e-15)
ao [m0 m1] [mode0 mode1] tam_dac12
.ends sampler
