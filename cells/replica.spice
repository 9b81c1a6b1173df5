* replica: the array's bias (Tamsel architecture, The array: Control; design review R1).
*
* 1. V-to-I. A degenerated lv PMOS pair compares vctrl with vmid (vdda/2) across rdeg: the
*    pair's current difference, 2 (vctrl - vmid) / rdeg, leaves on ivc into banddac's summing
*    diode, where the band's unit current meets it; banddac then multiplies the sum by the band
*    code, so every band tunes by the same share (~48 % of current, ~25 % of frequency at tt) and
*    Kvco is set by the ratio of rdeg to banddac's PTAT resistor. rdeg is rhigh, whose negative
*    TC gives the V_CTRL part most of the PTAT term's rise with temperature (x1.46 against x1.66
*    from -40 to 125 C; doc/design/vco.md, Temperature).
* 2. Master load and tail line. The band + V_CTRL sum (iband, sunk by banddac) flows in a
*    diode-connected copy of the buffers' symmetric load; a x4 PMOS copy of it feeds vbnr's NMOS
*    diode, the twin of one buffer tail, and every tail mirrors it (through the ring switches).
*    So a V_CTRL change reaches the tails through mirrors alone (~0.15 GHz), not through the
*    swing loop: the array's frequency follows its tail current, and Kvco sees no loop dynamics.
* 3. Replica and swing loop. A quarter-size half buffer (load on vbp, npn with its base at vref,
*    tail on vbnr, so it carries iband) and amplifier A, which sets the loads' gate vbp so the
*    replica's low level sits at vref = vdda - V_sw (0.4 V at 2.5 V; V_sw = 0.16 vdda): every
*    load node then swings V_sw. The low level is held V_sw below vdda, not at a diode's vbp,
*    because the pairs are driven straight from the load nodes (design review second round,
*    case 1). The loop (~1.7 pF on vbp) is off the V_CTRL path. Against the plan (the
*    replica's amplifier setting vbn), the roles are swapped: with both a vbp loop and a vbn
*    loop in the V_CTRL path, Kvco's bandwidth fell to 12 MHz at ss, 125 C (doc/failures.md).
* 4. Ring switches. ring_en0..4 (1.2 V logic) pass vbnr to each ring's line vbn0..4 through an
*    lv transmission gate, or pull the line to vss (ring tail and followers off) for the preset.
*
* Ports: vctrl; iband (master load's node, sunk by banddac); ivc (V-to-I current out, into banddac);
* ring_en0..4; ib (20 uA from the bias block, sunk here); vbp; vbn0..4; vdda vddd vss.
.subckt replica vctrl iband ivc ring_en0 ring_en1 ring_en2 ring_en3 ring_en4 ib vbp vbn0 vbn1 vbn2 vbn3 vbn4 vdda vddd vss
* --- bias from ib (20 uA in): NMOS diode and mirrors, all L=2u for matching
xmib ib ib vss vss sg13_hv_nmos w=10u l=2u ; 20 uA at 2.0 A/m, Vgs ~0.9 V, gm/ID 6.3 (mos_sg13_hv_nmos_L2_tt_27.csv)
xmpl pb ib vss vss sg13_hv_nmos w=10u l=2u ; 20 uA into the PMOS bias diode
xmpb pb pb vdda vdda sg13_hv_pmos w=40u l=0.8u ; 20 uA at 0.5 A/m, Vsg ~0.77 V, weak inversion (mos_sg13_hv_pmos_L0.8_tt_27.csv)
* --- references: vref = vdda - V_sw (V_sw = 0.16 vdda), vmid = vdda / 2; rhigh ratios, TC cancels
xrt1 vdda vref vss rhigh w=1u l=23u ; 32 kOhm (1360 Ohm/sq): V_sw 0.4 V at 2.5 V, 12.5 uA
xrb1 vref vss vss rhigh w=1u l=121u ; 168 kOhm
xcvr vref vdda cap_cmim w=36u l=36u ; 2 pF to vdda: V_sw follows vdda's noise with the loads' sources; 34 kOhm x 2 pF, 2.3 MHz
xrt2 vdda vmid vss rhigh w=1u l=146u ; 200 kOhm, 6 uA
xrb2 vmid vss vss rhigh w=1u l=146u ; 200 kOhm
xcvm vmid vss cap_cmim w=36u l=36u ; 2 pF: 100 kOhm x 2 pF, 0.8 MHz, keeps the divider's 40 nV/rtHz off Kvco
* --- V-to-I: degenerated lv PMOS pair, tails 20 uA each from pb
xmt1 s1 pb vdda vdda sg13_hv_pmos w=40u l=0.8u ; 20 uA, vdsat ~0.1 V: s1 may reach 2.2 V at V_HI, ss -40 C
xmt2 s2 pb vdda vdda sg13_hv_pmos w=40u l=0.8u ; as xmt1
xp1 d1 vctrl s1 s1 sg13_lv_pmos w=20u l=0.5u ; lv for its 0.45..0.55 V Vsg (hv would need 0.75 V at ss -40 C and run out of headroom at V_HI): 1 A/m, gm/ID ~17 (mos_sg13_lv_pmos_L0.5_tt_27.csv); own well at s1
xp2 d2 vmid s2 s2 sg13_lv_pmos w=20u l=0.5u ; as xp1, gate at vmid
xrdg s1 s2 vss rhigh w=1u l=74.3u ; rdeg 101 kOhm of rhigh: +-7.9 uA (+-24 % of banddac's 33 uA; more made Kvco at V_LO 1.29 x that at V_HI at ff -40 C, where f(I) bends most) over the window, >> 2/gm 5 kOhm; TC -2300 ppm/K: 1/rdeg rises x1.46 from -40 to 125 C beside the PTAT term's x1.66
xmc1 o1 vc d1 d1 sg13_hv_pmos w=20u l=0.4u ; cascode: holds the lv pair's Vds <= 1.3 V up to V_HI; 1 A/m, Vsg ~0.73 V (mos_sg13_hv_pmos_L0.4_tt_27.csv); own well
xmc2 ivc vc d2 d2 sg13_hv_pmos w=20u l=0.4u ; as xmc1
xmvc vc pb vdda vdda sg13_hv_pmos w=4u l=0.8u ; 2 uA for the cascode gate
xmvd vc vc vss vss sg13_lv_nmos w=2u l=0.5u ; cascode gate ~0.27 V (1 A/m, mos_sg13_lv_nmos_L0.5_tt_27.csv) so d1 ~1.0 V: lv pair Vds >= 0.2 V at V_LO
xmn1 o1 o1 vss vss sg13_hv_nmos w=10u l=2u ; mirror of the vctrl side's current, 2 A/m, Vgs ~0.9 V (mos_sg13_hv_nmos_L2_tt_27.csv)
xmn2 ivc o1 vss vss sg13_hv_nmos w=10u l=2u ; ivc = I(vmid side) - I(vctrl side) = 2 (vctrl - vmid) / rdeg; drain held ~0.85 V by banddac's diode
* --- master load and tail line: the band + V_CTRL sum sets every tail through a plain mirror
xmm iband iband vdda vdda sg13_hv_pmos w=7u l=0.4u ; master load, biased half with its gate on its drain: carries iband (the sum, 25..120 uA); 8u in all: 7.5 A/m, Vsg ~1.05 V at 60 uA (mos_sg13_hv_pmos_L0.4_tt_27.csv), so iband stays >= 0.8 V above the DAC cascode at ss -40 C
xmmd iband iband vdda vdda sg13_hv_pmos w=1u l=0.4u ; master load, diode half
xmmo vbnr iband vdda vdda sg13_hv_pmos w=32u l=0.4u ; x4 copy into the tail diode; Vsd 1.55 V against the master's 1.05 V: +3 % (gds/ID 0.09)
xcbn vbnr vss cap_cmim w=26u l=26u ; 1 pF: a released ring's 0.25 pF of gates (at 0 V) pulls vbnr down ~15 %, not ~40 %, so the swing loop is not thrown far; the V_CTRL pole moves from ~0.15 to ~0.09 GHz
xmnd vbnr vbnr vss vss sg13_hv_nmos w=16u l=0.45u ; tail diode, a buffer tail's twin at a tail's current: 1.25 mS drives the rings' 1.25 pF of gates at ~0.15 GHz, the V_CTRL path's pole; Vds 0.95 V against the tails' ~1.45 V: tails run ~10 % above 4 x iband (gds/ID 0.2, mos_sg13_hv_nmos_L0.45_tt_27.csv)
* --- replica half buffer, a quarter of one buffer, and the swing amplifier A that sets vbp
xmr r vbp vdda vdda sg13_hv_pmos w=3u l=0.4u ; quarter of the buffer's biased load device (12u)
xmrd r r vdda vdda sg13_hv_pmos w=0.5u l=0.4u ; quarter of the buffer's diode device (2u)
xqr r vref er vss npn13G2 Nx=1 ; the on transistor; its base at vref (= its collector's level) keeps V_BC = 0 and the tail at V_DS ~1.3 V, near the array's tails (1.4..1.6 V); with the base at vdda (V_BC +0.4 V) the operating point failed at ss 125 C (doc/failures.md)
xmtr er vbnr vss vss sg13_hv_nmos w=4u l=0.45u ; quarter of the buffer's tail (16u): carries iband
xat as ib vss vss sg13_hv_nmos w=60u l=2u ; 120 uA tail: 60 uA of slew into vbp's ~1.7 pF
xap ax r as vss sg13_hv_nmos w=20u l=0.9u ; 60 uA at 3 A/m, gm/ID ~8, gm 0.48 mS: more current for the same gm (mos_sg13_hv_nmos_L0.9_tt_27.csv); + input: r above vref raises vbp (weaker loads)
xan ay vref as vss sg13_hv_nmos w=20u l=0.9u ; as xap
xalx ax ax vdda vdda sg13_hv_pmos w=15u l=0.4u ; 4 A/m, Vsg ~0.91 V (mos_sg13_hv_pmos_L0.4_tt_27.csv): input pair keeps Vds >= 0.25 V at ss -40 C; short L puts the mirror poles above 1 GHz
xaly ay ay vdda vdda sg13_hv_pmos w=15u l=0.4u ; as xalx
xaox vbp ax vdda vdda sg13_hv_pmos w=15u l=0.4u ; sources I(r side) into vbp
xaoy az ay vdda vdda sg13_hv_pmos w=15u l=0.4u ; copies I(vref side)
xanz az az vss vss sg13_hv_nmos w=30u l=0.45u ; 2 A/m, Vgs ~0.75 V, vdsat ~0.15 V (mos_sg13_hv_nmos_L0.45_tt_27.csv): lets vbp reach ~0.25 V, which the top band needs at ss 125 C
xano vbp az vss vss sg13_hv_nmos w=30u l=0.45u ; sinks I(vref side) from vbp; vbp spans 0.2..2.2 V
xcbp vbp vdda cap_cmim w=28u l=28u ; 1.2 pF to vdda, with the loads' 0.45 pF the swing loop's dominant pole (loop ~20..110 MHz over the corners at >= 60 deg, off the V_CTRL path); vbp follows vdda's noise as the loads' sources do
* --- ring switches: ring_en high passes vbnr to vbnK, low pulls vbnK to vss (lv, all nodes <= 1.3 V)
xi0p en0b ring_en0 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ; inverter on vddd for the gate's complement
xi0n en0b ring_en0 vss vss sg13_lv_nmos w=0.3u l=0.13u ; as xi0p
xg0n vbnr ring_en0 vbn0 vss sg13_lv_nmos w=2u l=0.13u ; pass gate: ~1 kOhm with xg0p into ~0.25 pF of ring gates, 0.6 GHz
xg0p vbnr en0b vbn0 vbnr sg13_lv_pmos w=4u l=0.13u ; well at vbnr (never below either side)
xd0 vbn0 en0b vss vss sg13_lv_nmos w=1u l=0.13u ; pulls the line to vss: ring 0's tails and followers off
xi1p en1b ring_en1 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ; as ring 0
xi1n en1b ring_en1 vss vss sg13_lv_nmos w=0.3u l=0.13u ; as ring 0
xg1n vbnr ring_en1 vbn1 vss sg13_lv_nmos w=2u l=0.13u ; as ring 0
xg1p vbnr en1b vbn1 vbnr sg13_lv_pmos w=4u l=0.13u ; as ring 0
xd1 vbn1 en1b vss vss sg13_lv_nmos w=1u l=0.13u ; as ring 0
xi2p en2b ring_en2 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ; as ring 0
xi2n en2b ring_en2 vss vss sg13_lv_nmos w=0.3u l=0.13u ; as ring 0
xg2n vbnr ring_en2 vbn2 vss sg13_lv_nmos w=2u l=0.13u ; as ring 0
xg2p vbnr en2b vbn2 vbnr sg13_lv_pmos w=4u l=0.13u ; as ring 0
xd2 vbn2 en2b vss vss sg13_lv_nmos w=1u l=0.13u ; as ring 0
xi3p en3b ring_en3 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ; as ring 0
xi3n en3b ring_en3 vss vss sg13_lv_nmos w=0.3u l=0.13u ; as ring 0
xg3n vbnr ring_en3 vbn3 vss sg13_lv_nmos w=2u l=0.13u ; as ring 0
xg3p vbnr en3b vbn3 vbnr sg13_lv_pmos w=4u l=0.13u ; as ring 0
xd3 vbn3 en3b vss vss sg13_lv_nmos w=1u l=0.13u ; as ring 0
xi4p en4b ring_en4 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ; as ring 0
xi4n en4b ring_en4 vss vss sg13_lv_nmos w=0.3u l=0.13u ; as ring 0
xg4n vbnr ring_en4 vbn4 vss sg13_lv_nmos w=2u l=0.13u ; as ring 0
xg4p vbnr en4b vbn4 vbnr sg13_lv_pmos w=4u l=0.13u ; as ring 0
xd4 vbn4 en4b vss vss sg13_lv_nmos w=1u l=0.13u ; as ring 0
.ends replica
