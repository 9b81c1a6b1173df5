* cp: cascoded charge pump with 3-bit geometric trim, enable and a dump node driven from V_CTRL
.subckt cp up dn icp0 icp1 icp2 cp_en vref ib out vdda vddd vss

* --- controls to 2.5 V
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

* --- up and dn to 2.5 V
xi1u ub up vss vss sg13_lv_nmos w=2u l=0.13u ; lv inverter
xi2u ub up vddd vddd sg13_lv_pmos w=4u l=0.13u ; 2x the NMOS
xi3u ubb ub vss vss sg13_lv_nmos w=3u l=0.13u ; second lv inverter
xi4u ubb ub vddd vddd sg13_lv_pmos w=6u l=0.13u ; 2x the NMOS
xn1u uo1 ubb vss vss sg13_hv_nmos w=10u l=0.45u ; up high: uo1 down, ~35 A/m at Vgs 1.2 V (mos_sg13_hv_nmos_L0.45_tt_27.csv)
xn2u uo2 ub vss vss sg13_hv_nmos w=12u l=0.45u ; up low: uo2 down, against the stronger xp2u
xp1u uo1 uo2 vdda vdda sg13_hv_pmos w=1.5u l=0.4u ; cross-coupled, ~1/3 of xn1u (75 A/m, mos_sg13_hv_pmos_L0.4_tt_27.csv)
xp2u uo2 uo1 vdda vdda sg13_hv_pmos w=2u l=0.4u ; stronger: uo2 is up before the pulse ends, so the next edge starts from the rail
xo1u ul uo1 vss vss sg13_hv_nmos w=1u l=0.45u ; ul = up at 2.5 V, to the switch drive
xo2u ul uo1 vdda vdda sg13_hv_pmos w=2u l=0.4u ; 2x the NMOS

xi1d db dn vss vss sg13_lv_nmos w=2u l=0.13u ; lv inverter
xi2d db dn vddd vddd sg13_lv_pmos w=4u l=0.13u ; 2x the NMOS
xi3d dbb db vss vss sg13_lv_nmos w=3u l=0.13u ; second lv inverter
xi4d dbb db vddd vddd sg13_lv_pmos w=6u l=0.13u ; 2x the NMOS
xn1d do1 dbb vss vss sg13_hv_nmos w=10u l=0.45u ; dn high: do1 down, ~35 A/m at Vgs 1.2 V (mos_sg13_hv_nmos_L0.45_tt_27.csv)
xn2d do2 db vss vss sg13_hv_nmos w=12u l=0.45u ; dn low: do2 down, against the stronger xp2d
xp1d do1 do2 vdda vdda sg13_hv_pmos w=1.5u l=0.4u ; cross-coupled, ~1/3 of xn1d (75 A/m, mos_sg13_hv_pmos_L0.4_tt_27.csv)
xp2d do2 do1 vdda vdda sg13_hv_pmos w=2u l=0.4u ; stronger: do2 is up before the pulse ends, so the next edge starts from the rail
xo1d dl do1 vss vss sg13_hv_nmos w=1u l=0.45u ; dl = dn at 2.5 V, to the switch drive
xo2d dl do1 vdda vdda sg13_hv_pmos w=2u l=0.4u ; 2x the NMOS

* --- switch drive: make before break
xua1 nu ul vdda vdda sg13_hv_pmos w=2u l=0.4u ; NAND(up, en): parallel PMOS
xua2 nu en vdda vdda sg13_hv_pmos w=2u l=0.4u ; NAND, second PMOS
xua3 nu ul ua vss sg13_hv_nmos w=2u l=0.45u ; NAND, series NMOS 2x for the stack
xua4 ua en vss vss sg13_hv_nmos w=2u l=0.45u ; NAND, series NMOS
xui1 u1 nu vss vss sg13_hv_nmos w=1u l=0.45u ; inverter: u1 = up and en
xui2 u1 nu vdda vdda sg13_hv_pmos w=2u l=0.4u ; 2x the NMOS
xut1 nu2 vdda nu vss sg13_hv_nmos w=1u l=0.45u ; always-on transmission gate: nu2 = nu, delayed like u1
xut2 nu2 vss nu vdda sg13_hv_pmos w=2u l=0.4u ; its PMOS half
xui3 ugo u1 vss vss sg13_hv_nmos w=2u l=0.45u ; ugo = not(up and en), the out switch's gate: fast fall (turn-on)
xui4 ugo u1 vdda vdda sg13_hv_pmos w=1u l=0.4u ; weak: slow rise, so the switch pair makes before it breaks
xui5 ugd nu2 vss vss sg13_hv_nmos w=2u l=0.45u ; ugd = up and en, the dump switch's gate: fast fall (turn-on)
xui6 ugd nu2 vdda vdda sg13_hv_pmos w=1u l=0.4u ; weak: slow rise
xda1 nd dl vdda vdda sg13_hv_pmos w=2u l=0.4u ; NAND(dn, en), as for up
xda2 nd en vdda vdda sg13_hv_pmos w=2u l=0.4u ; NAND, second PMOS
xda3 nd dl da vss sg13_hv_nmos w=2u l=0.45u ; NAND, series NMOS
xda4 da en vss vss sg13_hv_nmos w=2u l=0.45u ; NAND, series NMOS
xdi1 d1 nd vss vss sg13_hv_nmos w=1u l=0.45u ; inverter: d1 = dn and en
xdi2 d1 nd vdda vdda sg13_hv_pmos w=2u l=0.4u ; 2x the NMOS
xdt1 nd2 vdda nd vss sg13_hv_nmos w=1u l=0.45u ; always-on transmission gate: nd2 = nd, delayed like d1
xdt2 nd2 vss nd vdda sg13_hv_pmos w=2u l=0.4u ; its PMOS half
xdi3 dgd d1 vss vss sg13_hv_nmos w=0.5u l=0.45u ; dgd = not(dn and en), the dump switch's gate: weak NMOS, slow fall
xdi4 dgd d1 vdda vdda sg13_hv_pmos w=4u l=0.4u ; fast rise (turn-on): the pair makes before it breaks
xdi5 dgo nd2 vss vss sg13_hv_nmos w=0.5u l=0.45u ; dgo = dn and en, the out switch's gate: slow fall
xdi6 dgo nd2 vdda vdda sg13_hv_pmos w=4u l=0.4u ; fast rise (turn-on)

* --- bias lines from ib
xbd ib ib vss vss sg13_hv_nmos w=16u l=2u ; diode, 20 uA at gm/ID 8, Vgs 0.82 V (mos_sg13_hv_nmos_L2_tt_27.csv)
xbn1 bp ib vss vss sg13_hv_nmos w=4u l=2u ; 5 uA into the PMOS diode
xbp bp bp vdda vdda sg13_hv_pmos w=7u l=2u ; PMOS diode, 5 uA at gm/ID 6, Vsg 0.96 V (mos_sg13_hv_pmos_L2_tt_27.csv)
xbn2 vpc ib vss vss sg13_hv_nmos w=4u l=2u ; 5 uA into the PMOS cascode-bias diode
xbpc vpc vpc vdda vdda sg13_hv_pmos w=9u l=8u ; Vsg ~1.2 V at 5 uA, as 9u/2u at 20 uA (mos_sg13_hv_pmos_L2_tt_27.csv; 1.27 V at ss): the up source keeps ~0.4 V; long, not narrow
xbp2 vnc bp vdda vdda sg13_hv_pmos w=7u l=2u ; 5 uA into the NMOS cascode-bias diode
xbnc vnc vnc vss vss sg13_hv_nmos w=3u l=8u ; Vgs ~1.12 V at 5 uA, as 3u/2u at 20 uA (mos_sg13_hv_nmos_L2_tt_27.csv): vnc = Vgs(MNC) + ~0.3 V; a 0.75u/2u read 50 mV low

* --- reference OTA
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

* --- follower and tap string
xmnr vpd g s vss sg13_hv_nmos w=40u l=0.9u ; follower, 15 to 37 uA at gm/ID ~13, Vgs ~0.72 V (mos_sg13_hv_nmos_L0.9_tt_27.csv)
xrt0 t0 t1 vss rppd w=1u l=13.0u ; 3.38 kOhm: R_0 - R_1
xrt1 t1 t2 vss rppd w=1u l=11.38u ; 2.96 kOhm
xrt2 t2 t3 vss rppd w=1u l=9.96u ; 2.59 kOhm
xrt3 t3 t4 vss rppd w=1u l=8.72u ; 2.27 kOhm
xrt4 t4 t5 vss rppd w=1u l=7.63u ; 1.98 kOhm
xrt5 t5 t6 vss rppd w=1u l=6.68u ; 1.74 kOhm
xrt6 t6 t7 vss rppd w=1u l=5.84u ; 1.52 kOhm
xrt7 t7 vss vss rppd w=1u l=41.0u ; R_7 = 10.66 kOhm

* --- sense tree (Kelvin)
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

* --- force tree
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

* --- wide-swing cascoded mirrors, 1:4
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

* --- steering switches, dump node
xswuo out ugo u vdda sg13_hv_pmos w=12u l=0.4u ; up to out (gate low): ~0.1 V drop at 150 uA with out at V_HI (Vsg ~1.7 V, mos_sg13_hv_pmos_L0.4_tt_27.csv)
xswud dump ugd u vdda sg13_hv_pmos w=12u l=0.4u ; up to the dump otherwise
xswdo out dgo d vss sg13_hv_nmos w=6u l=0.45u ; down from out (gate high): ~0.1 V drop at 150 uA with out at V_LO (mos_sg13_hv_nmos_L0.45_tt_27.csv)
xswdd dump dgd d vss sg13_hv_nmos w=6u l=0.45u ; down from the dump otherwise
xcd dump vss cap_cmim w=36.5u l=36.5u ; ~2 pF: holds the dump through a switch edge

* --- dump buffer, class AB
xqtn qtn ib vss vss sg13_hv_nmos w=8u l=2u ; NMOS pair tail, 10 uA (half of xbd)
xqn1 qa1 dump qtn vss sg13_hv_nmos w=10u l=1u ; 5 uA, gm/ID ~20 (mos_sg13_hv_nmos_L0.9_tt_27.csv)
xqn2 qa2 out qtn vss sg13_hv_nmos w=10u l=1u ; equal to xqn1
xqtp qtp bp vdda vdda sg13_hv_pmos w=14u l=2u ; PMOS pair tail, 10 uA (2 x xbp)
xqp1 qc1 dump qtp vdda sg13_hv_pmos w=20u l=1u ; 5 uA, gm/ID ~18 (mos_sg13_hv_pmos_L0.8_tt_27.csv)
xqp2 qc2 out qtp vdda sg13_hv_pmos w=20u l=1u ; equal to xqp1
xqs1 qa1 bp vdda vdda sg13_hv_pmos w=28u l=2u ; folding source, 20 uA, 4 x xbp
xqs2 qa2 bp vdda vdda sg13_hv_pmos w=28u l=2u ; equal to xqs1
xqc1 qb1 vpc qa1 vdda sg13_hv_pmos w=14u l=0.8u ; PMOS cascode, gate at vpc as the up source's
xqc2 xp vpc qa2 vdda sg13_hv_pmos w=14u l=0.8u ; output side, into the floating pair
xqk1 qb1 vnc qc1 vss sg13_hv_nmos w=6u l=0.9u ; NMOS cascode, gate at vnc as the down sink's
xqk2 xn vnc qc2 vss sg13_hv_nmos w=6u l=0.9u ; output side
xqm1 qc1 qb1 vss vss sg13_hv_nmos w=8u l=2u ; mirror, 15 to 25 uA as the pairs share (mos_sg13_hv_nmos_L2_tt_27.csv)
xqm2 qc2 qb1 vss vss sg13_hv_nmos w=8u l=2u ; equal to xqm1
xqfp xn vfp xp vdda sg13_hv_pmos w=4u l=0.8u ; floating pair: sets xp - xn, so the output devices idle at ~20 uA
xqfn xp vfn xn vss sg13_hv_nmos w=2u l=0.9u ; its NMOS half
xqop dump xp vdda vdda sg13_hv_pmos w=12u l=0.4u ; output pull-up, ~200 uA at Vsg 1.3 V (mos_sg13_hv_pmos_L0.4_tt_27.csv)
xqon dump xn vss vss sg13_hv_nmos w=6u l=0.45u ; output pull-down, ~200 uA at Vgs 1.2 V (mos_sg13_hv_nmos_L0.45_tt_27.csv)
xqcp dump xp cap_cmim w=26u l=26u ; ~1 pF Miller, pull-up side: loop unity gain ~10 MHz
xqcn dump xn cap_cmim w=26u l=26u ; ~1 pF Miller, pull-down side
* floating-pair gate lines
xqrp1 vfp1 vfp1 vdda vdda sg13_hv_pmos w=1.2u l=0.4u ; xqop / 10 at 2 uA: vfp = vdda - Vsg(xqop) - Vsg(xqfp), translinear
xqrp2 vfp vfp vfp1 vdda sg13_hv_pmos w=4u l=0.8u ; replica of xqfp
xqri1 vfp ib vss vss sg13_hv_nmos w=1.6u l=2u ; 2 uA, 1/10 of xbd
xqrn1 vfn1 vfn1 vss vss sg13_hv_nmos w=0.6u l=0.45u ; xqon / 10
xqrn2 vfn vfn vfn1 vss sg13_hv_nmos w=2u l=0.9u ; replica of xqfn
xqri2 vfn bp vdda vdda sg13_hv_pmos w=2.8u l=2u ; 2 uA, 0.4 x xbp
.ends cp
