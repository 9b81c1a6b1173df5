* pfd: tri-state phase-frequency detector of kit flip-flops, 1.2 V (Tamsel architecture, Blocks
* and ports). A rising edge of ref sets up, a rising edge of fb sets dn; when both are set the
* nand clears both through a delay. With aligned edges up and dn still rise for the reset pulse,
* long enough for the level shifters and the pump's switches to turn fully on, so there is no
* dead zone (notes, Oscillator and loop: a PFD of kit flip-flops needs a delay in its reset).
* The kit flip-flop's own reset-to-Q (~0.25 ns at tt) is most of the pulse; one buffer adds
* ~50 ps. Reset pulse (the narrower of up and dn, aligned edges): the fbpath bench prints
* pfd_reset_ps (0.39 ns at tt, 0.28 to 0.54 ns over the corners). A longer delay (a dlygate4sd3, +0.43 ns)
* was tried first and gave 0.81 ns: both pump currents on for 13 % of the reference period.
*
* Ports: ref, fb (1.2 V CMOS), up, dn (to the lvlup shifters), vddd vss.
.subckt pfd ref fb up dn vddd vss
xtie one vddd vss sg13g2_tiehi ; D of both flip-flops held high through a tie cell
xffu uq uqn ref one rstb vddd vss sg13g2_dfrbp_1 ; set by ref's rising edge
xffd dq dqn fb one rstb vddd vss sg13g2_dfrbp_1 ; set by fb's rising edge
xnand r0 uq dq vddd vss sg13g2_nand2_1 ; low while both are set
xdly rstb r0 vddd vss sg13g2_buf_1 ; reset delay: ~50 ps on top of the flip-flops' reset-to-Q
xbu up uq vddd vss sg13g2_buf_2 ; drives the up level shifter
xbd dn dq vddd vss sg13g2_buf_2 ; drives the dn level shifter, matched to xbu
.ends pfd
