* cp: cascoded charge pump with 3-bit geometric trim and enable.
*
* Reference: Icp = 4 * vref / R_k. An OTA holds the selected tap of the string RT0..RT7 at vref;
* the NMOS follower MNR carries I_r = vref / R_k (R_k: tap k to vss) into that tap through a
* force tree, sensed by a separate tree (Kelvin), so that Icp times the
* filter's rppd R is vref times a ratio of rppd (design review R3). The taps are spaced so that
* R_k = R_4 * 1.1425^(4 - k): Icp(k) = 100 uA * 1.1425^(k - 4) at tt, 59 to 149 uA, 2.54:1
* (steps of 14.25 %: the range >= 2.5:1 with the step ~14 %).
* I_r is mirrored 1:4 (cascoded) into the up source and, through a second copy and an NMOS
* diode, into the down sink. Each is steered by a switch pair between out and a dump node held
* near mid-rail (the two dump currents cancel there; ~25 kOhm divider and 2 pF), so the sources
* never turn off and the pulses' edges are the switches' alone.
* up and dn are 2.5 V levels: the top netlist shifts the PFD's outputs through two matched
* lvlup instances; icp2:0 and cp_en are 1.2 V levels, shifted here (Tamsel block interfaces).
* cp_en low: both switch pairs to the dump, the reference, mirrors and OTA off: out is
* tri-stated (junction leakage only).
* ib: 20 uA in (for the OTA and the cascode bias lines).
.subckt cp up dn icp0 icp1 icp2 cp_en vref ib out vdda vddd vss

* --- 1.2 V controls to 2.5 V
xlb0 icp0 b0 vdda vddd vss lvlup
xlb1 icp1 b1 vdda vddd vss lvlup
xlb2 icp2 b2 vdda vddd vss lvlup
xlen cp_en en vdda vddd vss lvlup
xb0n b0b b0 vss vss sg13_hv_nmos w=1u l=0.45u ; logic inverter, minimum hv sizes
xb0p b0b b0 vdda vdda sg13_hv_pmos w=2u l=0.4u ; 2x the NMOS
xb1n b1b b1 vss vss sg13_hv_nmos w=1u l=0.45u ; logic inverter
xb1p b1b b1 vdda vdda sg13_hv_pmos w=2u l=0.4u ; 2x the NMOS
xb2n b2b b2 vss vss sg13_hv_nmos w=1u l=0.45u ; logic inverter
xb2p b2b b2 vdda vdda sg13_hv_pmos w=2u l=0.4u ; 2x the NMOS
xenn enb en vss vss sg13_hv_nmos w=1u l=0.45u ; logic inverter
xenp enb en vdda vdda sg13_hv_pmos w=2u l=0.4u ; 2x the NMOS

* --- switch drive: NAND(pulse, en), then an inverter and a matched transmission gate give two
* phases at equal delay, and a last inverter each drives one switch of the pair. The last
* inverters turn their switch on fast and off slowly, so each pair makes before it breaks and
* the sources always have a path. up and dn paths have equal depth.
xua1 nu up vdda vdda sg13_hv_pmos w=2u l=0.4u ; NAND(up, en): parallel PMOS
xua2 nu en vdda vdda sg13_hv_pmos w=2u l=0.4u ; NAND, second PMOS
xua3 nu up ua vss sg13_hv_nmos w=2u l=0.45u ; NAND, series NMOS 2x for the stack
xua4 ua en vss vss sg13_hv_nmos w=2u l=0.45u ; NAND, series NMOS
xui1 u1 nu vss vss sg13_hv_nmos w=1u l=0.45u ; inverter: u1 = up and en
xui2 u1 nu vdda vdda sg13_hv_pmos w=2u l=0.4u ; 2x the NMOS
xut1 nu2 vdda nu vss sg13_hv_nmos w=1u l=0.45u ; always-on transmission gate: nu2 = nu, delayed like u1
xut2 nu2 vss nu vdda sg13_hv_pmos w=2u l=0.4u ; its PMOS half
xui3 ugo u1 vss vss sg13_hv_nmos w=2u l=0.45u ; ugo = not(up and en), the out switch's gate: fast fall (turn-on)
xui4 ugo u1 vdda vdda sg13_hv_pmos w=1u l=0.4u ; weak: slow rise, so the switch pair makes before it breaks
xui5 ugd nu2 vss vss sg13_hv_nmos w=2u l=0.45u ; ugd = up and en, the dump switch's gate: fast fall (turn-on)
xui6 ugd nu2 vdda vdda sg13_hv_pmos w=1u l=0.4u ; weak: slow rise
xda1 nd dn vdda vdda sg13_hv_pmos w=2u l=0.4u ; NAND(dn, en), as for up
xda2 nd en vdda vdda sg13_hv_pmos w=2u l=0.4u ; NAND, second PMOS
xda3 nd dn da vss sg13_hv_nmos w=2u l=0.45u ; NAND, series NMOS
xda4 da en vss vss sg13_hv_nmos w=2u l=0.45u ; NAND, series NMOS
xdi1 d1 nd vss vss sg13_hv_nmos w=1u l=0.45u ; inverter: d1 = dn and en
xdi2 d1 nd vdda vdda sg13_hv_pmos w=2u l=0.4u ; 2x the NMOS
xdt1 nd2 vdda nd vss sg13_hv_nmos w=1u l=0.45u ; always-on transmission gate: nd2 = nd, delayed like d1
xdt2 nd2 vss nd vdda sg13_hv_pmos w=2u l=0.4u ; its PMOS half
xdi3 dgd d1 vss vss sg13_hv_nmos w=0.5u l=0.45u ; dgd = not(dn and en), the dump switch's gate: weak NMOS, slow fall
xdi4 dgd d1 vdda vdda sg13_hv_pmos w=4u l=0.4u ; fast rise (turn-on): the pair makes before it breaks
xdi5 dgo nd2 vss vss sg13_hv_nmos w=0.5u l=0.45u ; dgo = dn and en, the out switch's gate: slow fall
xdi6 dgo nd2 vdda vdda sg13_hv_pmos w=4u l=0.4u ; fast rise (turn-on)

* --- bias lines from ib (20 uA)
xbd ib ib vss vss sg13_hv_nmos w=16u l=2u ; diode, 20 uA at gm/ID 8, Vgs 0.82 V (mos_sg13_hv_nmos_L2_tt_27.csv)
xbn1 bp ib vss vss sg13_hv_nmos w=16u l=2u ; 20 uA into the PMOS diode
xbp bp bp vdda vdda sg13_hv_pmos w=28u l=2u ; PMOS diode, 20 uA at gm/ID 6, Vsg 0.96 V (mos_sg13_hv_pmos_L2_tt_27.csv)
xbn2 vpc ib vss vss sg13_hv_nmos w=16u l=2u ; 20 uA into the PMOS cascode-bias diode
xbpc vpc vpc vdda vdda sg13_hv_pmos w=9u l=2u ; Vsg ~1.2 V at 20 uA (2.2 A/m, mos_sg13_hv_pmos_L2_tt_27.csv; 1.27 V at ss): the up source keeps ~0.4 V
xbp2 vnc bp vdda vdda sg13_hv_pmos w=28u l=2u ; 20 uA into the NMOS cascode-bias diode
xbnc vnc vnc vss vss sg13_hv_nmos w=3u l=2u ; Vgs ~1.12 V at 20 uA (6.6 A/m, mos_sg13_hv_nmos_L2_tt_27.csv): vnc = Vgs(MNC) + ~0.3 V

* --- reference: OTA (PMOS pair at vref ~0.4 V, symmetrical, one high-impedance node g)
xot ot bp vdda vdda sg13_hv_pmos w=28u l=2u ; 20 uA tail
xoa na fb ot vdda sg13_hv_pmos w=30u l=0.8u ; 10 uA at gm/ID 12, Vsg 0.74 V (mos_sg13_hv_pmos_L0.8_tt_27.csv); fb up: less pull-up on g
xob nb vref ot vdda sg13_hv_pmos w=30u l=0.8u ; equal to xoa; vref up: less pull-down on g
xona na na vss vss sg13_hv_nmos w=8u l=2u ; 10 uA at gm/ID 8 (mos_sg13_hv_nmos_L2_tt_27.csv)
xonb nb nb vss vss sg13_hv_nmos w=8u l=2u ; equal to xona
xonc pa na vss vss sg13_hv_nmos w=8u l=2u ; mirror of na into the PMOS diode
xopa pa pa vdda vdda sg13_hv_pmos w=14u l=2u ; 10 uA at gm/ID 6 (mos_sg13_hv_pmos_L2_tt_27.csv)
xopo g pa vdda vdda sg13_hv_pmos w=14u l=2u ; pull-up of g: copy of na's current
xono g nb vss vss sg13_hv_nmos w=8u l=2u ; pull-down of g: copy of nb's current
xcg g vss cap_cmim w=26u l=26u ; ~1 pF: dominant pole of the reference loop
xgoff g enb vss vss sg13_hv_nmos w=1u l=0.45u ; cp_en low: follower off

* --- V-to-I follower and the tap string (rppd, w=1u at ~260 Ohm/sq; R_k = 15.9 kOhm * 1.1425^(4-k)).
* Kelvin taps: the follower's current goes into tap k through a force tree of pass gates, and
* the OTA senses tap k through a second tree that carries no current, so the force tree's
* resistance sits inside the loop and drops nothing that matters. The segments above tap k
* carry no current. MNR's source then sits near vref + ~0.1 V at every code, which keeps its
* gate (with the hv NMOS body effect) well below the OTA's ceiling.
xmnr vpd g s vss sg13_hv_nmos w=40u l=0.9u ; follower, 15 to 37 uA at gm/ID ~13, Vgs ~0.72 V (mos_sg13_hv_nmos_L0.9_tt_27.csv)
xrt0 t0 t1 vss rppd w=1u l=13.0u ; 3.38 kOhm: R_0 - R_1
xrt1 t1 t2 vss rppd w=1u l=11.38u ; 2.96 kOhm
xrt2 t2 t3 vss rppd w=1u l=9.96u ; 2.59 kOhm
xrt3 t3 t4 vss rppd w=1u l=8.72u ; 2.27 kOhm
xrt4 t4 t5 vss rppd w=1u l=7.63u ; 1.98 kOhm
xrt5 t5 t6 vss rppd w=1u l=6.68u ; 1.74 kOhm
xrt6 t6 t7 vss rppd w=1u l=5.84u ; 1.52 kOhm
xrt7 t7 vss vss rppd w=1u l=41.0u ; R_7 = 10.66 kOhm

* --- sense tree: 8 to 1 of NMOS pass gates into the OTA's gate (no DC current)
xs00 p01 b0b t0 vss sg13_hv_nmos w=1u l=0.45u ; tap 0
xs01 p01 b0 t1 vss sg13_hv_nmos w=1u l=0.45u ; tap 1
xs02 p23 b0b t2 vss sg13_hv_nmos w=1u l=0.45u ; tap 2
xs03 p23 b0 t3 vss sg13_hv_nmos w=1u l=0.45u ; tap 3
xs04 p45 b0b t4 vss sg13_hv_nmos w=1u l=0.45u ; tap 4
xs05 p45 b0 t5 vss sg13_hv_nmos w=1u l=0.45u ; tap 5
xs06 p67 b0b t6 vss sg13_hv_nmos w=1u l=0.45u ; tap 6
xs07 p67 b0 t7 vss sg13_hv_nmos w=1u l=0.45u ; tap 7
xs10 q0 b1b p01 vss sg13_hv_nmos w=1u l=0.45u ; codes 0,1
xs11 q0 b1 p23 vss sg13_hv_nmos w=1u l=0.45u ; codes 2,3
xs12 q1 b1b p45 vss sg13_hv_nmos w=1u l=0.45u ; codes 4,5
xs13 q1 b1 p67 vss sg13_hv_nmos w=1u l=0.45u ; codes 6,7
xs20 fb b2b q0 vss sg13_hv_nmos w=1u l=0.45u ; codes 0..3
xs21 fb b2 q1 vss sg13_hv_nmos w=1u l=0.45u ; codes 4..7

* --- force tree: the same tree from MNR's source, carrying I_r (~0.1 V over three gates)
xf00 t0 b0b f01 vss sg13_hv_nmos w=4u l=0.45u ; tap 0; ~1 kOhm at Vgs ~2 V (mos_sg13_hv_nmos_L0.45_tt_27.csv)
xf01 t1 b0 f01 vss sg13_hv_nmos w=4u l=0.45u ; tap 1
xf02 t2 b0b f23 vss sg13_hv_nmos w=4u l=0.45u ; tap 2
xf03 t3 b0 f23 vss sg13_hv_nmos w=4u l=0.45u ; tap 3
xf04 t4 b0b f45 vss sg13_hv_nmos w=4u l=0.45u ; tap 4
xf05 t5 b0 f45 vss sg13_hv_nmos w=4u l=0.45u ; tap 5
xf06 t6 b0b f67 vss sg13_hv_nmos w=4u l=0.45u ; tap 6
xf07 t7 b0 f67 vss sg13_hv_nmos w=4u l=0.45u ; tap 7
xf10 f01 b1b g0 vss sg13_hv_nmos w=4u l=0.45u ; codes 0,1
xf11 f23 b1 g0 vss sg13_hv_nmos w=4u l=0.45u ; codes 2,3
xf12 f45 b1b g1 vss sg13_hv_nmos w=4u l=0.45u ; codes 4,5
xf13 f67 b1 g1 vss sg13_hv_nmos w=4u l=0.45u ; codes 6,7
xf20 g0 b2b s vss sg13_hv_nmos w=4u l=0.45u ; codes 0..3
xf21 g1 b2 s vss sg13_hv_nmos w=4u l=0.45u ; codes 4..7

* --- mirrors: wide-swing cascoded (each bottom gate from its cascode's drain), 1:4
xmpd pd1 vpd vdda vdda sg13_hv_pmos w=28u l=0.8u ; unit, 25 uA at gm/ID 8, Vsg 0.85 V, Vdsat ~0.2 V (mos_sg13_hv_pmos_L0.8_tt_27.csv)
xmpdc vpd vpc pd1 vdda sg13_hv_pmos w=28u l=0.4u ; its cascode: MPD's Vsd matches the up source's
xmpe pe1 vpd vdda vdda sg13_hv_pmos w=28u l=0.8u ; copy of the unit for the down side
xmpec vnd vpc pe1 vdda sg13_hv_pmos w=28u l=0.4u ; its cascode
xmnec vnd vnc ne1 vss sg13_hv_nmos w=8u l=0.45u ; NMOS reference cascode
xmne ne1 vnd vss vss sg13_hv_nmos w=8u l=0.9u ; NMOS unit, 25 uA at gm/ID 8, Vgs 0.85 V (mos_sg13_hv_nmos_L0.9_tt_27.csv)
xmpu pu1 vpd vdda vdda sg13_hv_pmos w=28u l=0.8u m=4 ; up source: 4 units, 100 uA at code 4
xmpuc u vpc pu1 vdda sg13_hv_pmos w=28u l=0.4u m=4 ; its cascode
xmnd nd1 vnd vss vss sg13_hv_nmos w=8u l=0.9u m=4 ; down sink: 4 units
xmndc d vnc nd1 vss sg13_hv_nmos w=8u l=0.45u m=4 ; its cascode
xoffp vpd en vdda vdda sg13_hv_pmos w=2u l=0.4u ; cp_en low: PMOS mirrors off
xoffn vnd enb vss vss sg13_hv_nmos w=2u l=0.45u ; cp_en low: NMOS mirrors off

* --- steering switches and the dump node
xswuo out ugo u vdda sg13_hv_pmos w=12u l=0.4u ; up to out (gate low): ~0.1 V drop at 150 uA with out at V_HI (Vsg ~1.7 V, mos_sg13_hv_pmos_L0.4_tt_27.csv)
xswud dump ugd u vdda sg13_hv_pmos w=12u l=0.4u ; up to the dump otherwise
xswdo out dgo d vss sg13_hv_nmos w=6u l=0.45u ; down from out (gate high): ~0.1 V drop at 150 uA with out at V_LO (mos_sg13_hv_nmos_L0.45_tt_27.csv)
xswdd dump dgd d vss sg13_hv_nmos w=6u l=0.45u ; down from the dump otherwise
xrd1 vdda dump vss rppd w=1u l=192u ; ~50 kOhm: dump held near vdda/2 through ~25 kOhm
xrd2 dump vss vss rppd w=1u l=192u ; ~50 kOhm
xcd dump vss cap_cmim w=36.5u l=36.5u ; ~2 pF: a pulse's Icp moves the dump by ~15 mV
.ends cp
