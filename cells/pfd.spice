* pfd: tri-state phase-frequency detector with a registered phase-error flag, 1.2 V kit cells
.subckt pfd ref fb up dn perr vddd vss

* --- phase detector
xtie one vddd vss sg13g2_tiehi ; D of the flip-flops held high
xffu uq uqn ref one rstb vddd vss sg13g2_dfrbp_1 ; set by ref's rising edge
xffd dq dqn fb one rstb vddd vss sg13g2_dfrbp_1 ; set by fb's rising edge
xnand r0 uq dq vddd vss sg13g2_nand2_1 ; low while both are set
xdly rstb r0 vddd vss sg13g2_buf_1 ; reset delay, ~0.05 ns on the flip-flops' reset-to-Q: what the pump's switches need
xbu up uq vddd vss sg13g2_buf_2 ; drives the up shifter
xbd dn dq vddd vss sg13g2_buf_2 ; drives the dn shifter, matched to xbu

* --- phase error: up xor dn, so the reset pulse never counts
xrb refb ref vddd vss sg13g2_buf_1 ; ref for the flag logic, one input load
xfb fbb fb vddd vss sg13g2_buf_1 ; dummy: fb loaded like ref
xbxu ux uq vddd vss sg13g2_buf_1 ; the xor's own copy of up: its state-dependent input load stays off up
xbxd dx dq vddd vss sg13g2_buf_1 ; the same for dn
xx1 e ux dx vddd vss sg13g2_xor2_1 ; high for the phase error only
xe1 e1 e vddd vss sg13g2_dlygate4sd1_1 ; seven gates, ~0.85 ns at tt (0.6 ns ff -40 C, 1.2 ns ss 125 C)
xe2 e2 e1 vddd vss sg13g2_dlygate4sd1_1 ; delay line
xe3 e3 e2 vddd vss sg13g2_dlygate4sd1_1 ; delay line
xe4 e4 e3 vddd vss sg13g2_dlygate4sd1_1 ; delay line
xe5 e5 e4 vddd vss sg13g2_dlygate4sd1_1 ; delay line
xe6 e6 e5 vddd vss sg13g2_dlygate4sd1_1 ; delay line
xe7 e7 e6 vddd vss sg13g2_dlygate4sd1_1 ; delay line
xlg longb e e7 vddd vss sg13g2_nand2_1 ; low once the error has lasted the line's delay

* --- catch, sample on ref, clear
xcs seen longb seenb vddd vss sg13g2_nand2_1 ; catch latch: set while the error lasts
xcr seenb clrb seen vddd vss sg13g2_nand2_1 ; cleared once sampled; set wins while the error is still open
xffp pq pqn refb seen one vddd vss sg13g2_dfrbp_1 ; perr register, one bit a reference cycle
xcl1 c1 refb vddd vss sg13g2_dlygate4sd1_1 ; clear starts ~0.12 ns after the sample (hold)
xcl2 c2 c1 vddd vss sg13g2_dlygate4sd1_1 ; its width, ~0.12 ns
xcl3 c3 c2 vddd vss sg13g2_inv_1 ; inverted, delayed ref
xcl4 clp c1 c3 vddd vss sg13g2_nand2_1 ; low for the pulse
xcl5 cl clp vddd vss sg13g2_inv_1 ; the pulse, active high
xcl6 clrb cl pq vddd vss sg13g2_nand2_1 ; clears the catch only once the register holds it: a catch set just after the edge waits for the next
xbp perr pq vddd vss sg13g2_buf_2 ; drives the wire to the logic
.ends pfd
