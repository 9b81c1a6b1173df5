* div4: CMOS divide-by-four at 1.2 V, 625 MHz -> 156.25 MHz (Tamsel architecture, Blocks and
* ports), of kit standard cells (sg13g2_stdcell).
*
* A synchronous two-bit counter: both flip-flops take the same clock, so the output edge is one
* clock-to-Q after the input edge, whatever the first bit's delay (a ripple counter would add
* the first stage's delay and its supply sensitivity to the feedback edge). q1 toggles every
* cycle; q2 toggles when q1 is 1 (d2 = q1 xor q2). The toggle path is clock-to-Q + xor2 +
* setup; the fbpath bench has it dividing 1.5 GHz (6 GHz into the chain) at ss 125 degC and at
* ff, and 1.25 GHz at ss -40 degC, against 1.125 GHz at the chain's 4.5 GHz bound.
* rst (1.2 V, active high) clears both bits, so the loop bench starts the divider in a known
* state; out then rises on the fourth rising edge of in after rst falls (q2 = 0b10).
*
* Ports: in (from cml2cmos), out (fb to the pfd and fbclk to the logic), rst, vddd vss.
.subckt div4 in out rst vddd vss
xrinv rstb rst vddd vss sg13g2_inv_1 ; active-low reset for the flip-flops
xff1 q1 q1n in q1n rstb vddd vss sg13g2_dfrbp_1 ; bit 0 toggles on every rising edge of in
xx2 d2 q1 q2 vddd vss sg13g2_xor2_1 ; bit 1 toggles when bit 0 is 1
xff2 q2 q2n in d2 rstb vddd vss sg13g2_dfrbp_1 ; bit 1, clocked by in with bit 0: synchronous
xob out q2 vddd vss sg13g2_buf_2 ; drives the pfd's fb clock pin and the logic's fbclk wire (~20 fF)
.ends div4
