* div4: CMOS divide-by-four of kit cells
.subckt div4 in out rst vddd vss
xrinv rstb rst vddd vss sg13g2_inv_1 ; active-low reset for the flip-flops
xff1 q1 q1n in q1n rstb vddd vss sg13g2_dfrbp_1 ; bit 0 toggles on every rising edge of in
xx2 d2 q1 q2 vddd vss sg13g2_xor2_1 ; bit 1 toggles when bit 0 is 1
xff2 q2 q2n in d2 rstb vddd vss sg13g2_dfrbp_1 ; bit 1, clocked by in with bit 0: synchronous
xob out q2 vddd vss sg13g2_buf_2 ; drives the pfd's fb clock pin and the logic's fbclk wire (~20 fF)
.ends div4
