* replica: the array's bias from V_CTRL and the band current
.subckt replica vctrl iband ivc ring_en0 ring_en1 ring_en2 ring_en3 ring_en4 ib vbp vbn0 vbn1 vbn2 vbn3 vbn4 vdda vddd vss

* bias from ib (20 uA in)
xmib ib ib vss vss sg13_hv_nmos w=10u l=2u ; 20 uA at 2.0 A/m, gm/ID 6.3 (mos_sg13_hv_nmos_L2_tt_27.csv)
xmpl pb ib vss vss sg13_hv_nmos w=10u l=2u ; 20 uA into the PMOS bias diode
xmpb pb pb vdda vdda sg13_hv_pmos w=40u l=0.8u ng=2 ; 0.5 A/m, Vsg ~0.77 V (mos_sg13_hv_pmos_L0.8_tt_27.csv)

* references: vref = vdda - V_sw (V_sw = 0.16 vdda), vmid = vdda / 2
xrt1 vdda vref vss rhigh w=2u l=23u ; 16 kOhm: V_sw 0.4 V at 2.5 V
xrb1 vref vss vss rhigh w=2u l=121u ; 84 kOhm
xcvr vref vdda cap_cmim w=146u l=146u ; 32 pF to vdda: 0.37 MHz, and half the first cut's divider noise beyond it
xrt2 vdda vmid vss rhigh w=1u l=146u ; 200 kOhm
xrb2 vmid vss vss rhigh w=1u l=146u ; 200 kOhm
xcvm vmid vss cap_cmim w=36u l=36u ; 2 pF: 0.8 MHz keeps the divider's noise off Kvco

* V-to-I: degenerated lv PMOS pair, 50 uA a side, ivc = 2 (vctrl - vmid) / rdeg
xmt1 s1 pb vdda vdda sg13_hv_pmos w=100u l=0.8u ng=5 ; 2.5 x xmpb in its finger width, 50 uA: just above the +-42 uA swing at 125 C, since the tails' noise grows with their current
xmt2 s2 pb vdda vdda sg13_hv_pmos w=100u l=0.8u ng=5 ; as xmt1
xp1 d1 vctrl s1 s1 sg13_lv_pmos w=80u l=0.5u ng=4 ; lv for its 0.45..0.55 V Vsg at 1 A/m (mos_sg13_lv_pmos_L0.5_tt_27.csv); 20 um fingers: one 80 um finger needs ~0.2 V more, which starves xmt1 at V_HI, ss -40 C; own well
xp2 d2 vmid s2 s2 sg13_lv_pmos w=80u l=0.5u ng=4 ; as xp1, gate at vmid
xrdg s1 s2 vss rhigh w=1u l=18.6u ; rdeg 25.3 kOhm: +-32 uA, +-24 % of the unit current over the window
xmc1 o1 vc d1 d1 sg13_hv_pmos w=80u l=0.4u ; cascode: lv pair Vds <= 1.3 V up to V_HI; own well
xmc2 ivc vc d2 d2 sg13_hv_pmos w=80u l=0.4u ; as xmc1
xmvc vc pb vdda vdda sg13_hv_pmos w=4u l=0.8u ; 2 uA for the cascode gate
xmvd vc vc vss vss sg13_lv_nmos w=2u l=0.5u ; cascode gate ~0.27 V (mos_sg13_lv_nmos_L0.5_tt_27.csv): lv pair Vds >= 0.2 V at V_LO
xmn1 o1 o1 n1 vss sg13_lv_nmos w=6u l=1u ; mirror of the vctrl side, 8 A/m, Vgs ~0.44 V (mos_sg13_lv_nmos_L1_tt_27.csv): lv leaves room for xrn1 below xmc1's source at V_LO, ss
xrn1 n1 vss vss rppd w=1u l=19.2u ; 5 kOhm, 0.25 V (gm R ~2): the mirror's noise ~0.6 of the undegenerated hv one's
xmn2 ivc o1 n2 vss sg13_lv_nmos w=6u l=1u ; ivc = I(vmid side) - I(vctrl side); drain at banddac's su, ~1.0 V
xrn2 n2 vss vss rppd w=1u l=19.2u ; as xrn1

* tail line: banddac sources 5 times its DAC current into the diode (port iband)
xcbn iband vss cap_cmim w=26u l=26u ; 1 pF: a released ring's 0.25 pF of gates pulls the line down ~5 %
xmnd iband iband nd vss sg13_hv_nmos w=64u l=0.45u ng=8 ; four tails' twin: half one twin's noise, common to every tail; ~2.3 mS with xrnd, a pole near 0.15 GHz
xrnd nd vss vss rppd w=8u l=7.7u ; 250 Ohm, the tails' 1 kOhm / 4

* replica half buffer, one buffer's size
xmr r vbp vdda vdda sg13_hv_pmos w=12u l=0.4u ng=4 ; the buffer's load, in the first cut's 3 um fingers: its noise reaches every load, so as large as the replica's 2 mW allows
xmrd r r vdda vdda sg13_hv_pmos w=2u l=0.4u ng=4 ; the buffer's diode, 0.5 um fingers
xqr r r er vss npn13G2 Nx=1 ; base on its collector: V_BC = 0, and no base current from vref
xmtr er iband tr vss sg13_hv_nmos w=16u l=0.45u ng=4 ; a tail in the first cut's 4 um fingers, which carry relatively more when cold
xrtr tr vss vss rppd w=2.2u l=7.7u ; 0.9 kOhm, 10 % under the tails' 1 kOhm: the replica's share of current, and the swing, as in the first cut

* swing amplifier A: vbp such that r sits at vref
xat as ib vss vss sg13_hv_nmos w=60u l=2u ; 120 uA tail: 60 uA of slew into vbp's ~1.7 pF
xap ax r as vss sg13_hv_nmos w=20u l=0.9u ; 60 uA at 3 A/m, gm/ID ~8, gm 0.48 mS: more current for the same gm (mos_sg13_hv_nmos_L0.9_tt_27.csv); + input: r above vref raises vbp (weaker loads)
xan ay vref as vss sg13_hv_nmos w=20u l=0.9u ; as xap
xalx ax ax vdda vdda sg13_hv_pmos w=15u l=0.4u ; 4 A/m, Vsg ~0.91 V (mos_sg13_hv_pmos_L0.4_tt_27.csv): mirror poles above 1 GHz
xaly ay ay vdda vdda sg13_hv_pmos w=15u l=0.4u ; as xalx
xaox vbp ax vdda vdda sg13_hv_pmos w=15u l=0.4u ; sources I(r side) into vbp
xaoy az ay vdda vdda sg13_hv_pmos w=15u l=0.4u ; copies I(vref side)
xanz az az vss vss sg13_hv_nmos w=30u l=0.45u ; 2 A/m, vdsat ~0.15 V (mos_sg13_hv_nmos_L0.45_tt_27.csv): vbp reaches ~0.25 V, as the top band needs at ss 125 C
xano vbp az vss vss sg13_hv_nmos w=30u l=0.45u ; sinks I(vref side) from vbp; vbp spans 0.2..2.2 V
xcbp vbp vdda cap_cmim w=28u l=28u ; 1.2 pF to vdda: with the loads' 0.45 pF the swing loop's dominant pole, 20 to 110 MHz

* ring switches: ring_en high passes the tail line, low pulls the ring's line to vss
xi0p en0b ring_en0 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ; inverter on vddd for the gate's complement
xi0n en0b ring_en0 vss vss sg13_lv_nmos w=0.3u l=0.13u ; as xi0p
xg0p iband en0b vbn0 iband sg13_hv_pmos w=20u l=0.4u ; pass gate: hv, since the degenerated line reaches ~1.75 V; 1.2 to 2 kOhm at Vsg 1.1 to 0.9 V (mos_sg13_hv_pmos_L0.4_tt_27.csv) into ~0.25 pF of ring gates; well at iband (never below either side)
xd0 vbn0 en0b vss vss sg13_hv_nmos w=1u l=0.45u ; pulls the line to vss: ring 0's tails and followers off; hv, as xg0p
xi1p en1b ring_en1 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ; as ring 0
xi1n en1b ring_en1 vss vss sg13_lv_nmos w=0.3u l=0.13u ; as ring 0
xg1p iband en1b vbn1 iband sg13_hv_pmos w=20u l=0.4u ; as ring 0
xd1 vbn1 en1b vss vss sg13_hv_nmos w=1u l=0.45u ; as ring 0
xi2p en2b ring_en2 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ; as ring 0
xi2n en2b ring_en2 vss vss sg13_lv_nmos w=0.3u l=0.13u ; as ring 0
xg2p iband en2b vbn2 iband sg13_hv_pmos w=20u l=0.4u ; as ring 0
xd2 vbn2 en2b vss vss sg13_hv_nmos w=1u l=0.45u ; as ring 0
xi3p en3b ring_en3 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ; as ring 0
xi3n en3b ring_en3 vss vss sg13_lv_nmos w=0.3u l=0.13u ; as ring 0
xg3p iband en3b vbn3 iband sg13_hv_pmos w=20u l=0.4u ; as ring 0
xd3 vbn3 en3b vss vss sg13_hv_nmos w=1u l=0.45u ; as ring 0
xi4p en4b ring_en4 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ; as ring 0
xi4n en4b ring_en4 vss vss sg13_lv_nmos w=0.3u l=0.13u ; as ring 0
xg4p iband en4b vbn4 iband sg13_hv_pmos w=20u l=0.4u ; as ring 0
xd4 vbn4 en4b vss vss sg13_hv_nmos w=1u l=0.45u ; as ring 0
.ends replica
