* cp: cascoded charge pump with 3-bit geometric trim, enable and a dump node driven from V_CTRL
.subckt cp up dn icp0 icp1 icp2 cp_en vref ib out vdda vddd vss

* --- controls to 2.5 V
xlb0 icp0 b0 vdda vddd vss lvlup
xlb1 icp1 b1 vdda vddd vss lvlup
xlb2 icp2 b2 vdda vddd vss lvlup
xb0n b0b b0 vss vss sg13_hv_nmos w=1u l=0.45u ; logic inverter, minimum hv sizes
xb0p b0b b0 vdda vdda sg13_hv_pmos w=2u l=0.4u ; 2x the NMOS
xb1n b1b b1 vss vss sg13_hv_nmos w=1u l=0.45u ; logic inverter
xb1p b1b b1 vdda vdda sg13_hv_pmos w=2u l=0.4u ; 2x the NMOS
xb2n b2b b2 vss vss sg13_hv_nmos w=1u l=0.45u ; logic inverter
xb2p b2b b2 vdda vdda sg13_hv_pmos w=2u l=0.4u ; 2x the NMOS

* --- up and dn to 2.5 V: both edges NMOS-driven
xuv1 ub up uv5 vss sg13_lv_nmos w=4u l=0.13u ; nand(up, cp_en): sinks xus1's ~0.4 mA near 0.1 V (380 A/m, mos_sg13_lv_nmos_L0.13_tt_27.csv)
xuv5 uv5 cp_en vss vss sg13_lv_nmos w=4u l=0.13u ; its series NMOS
xuv2 ub up vddd vddd sg13_lv_pmos w=4u l=0.13u ; nand pull-up
xuv6 ub cp_en vddd vddd sg13_lv_pmos w=4u l=0.13u ; nand pull-up
xuv3 ubb ub vss vss sg13_lv_nmos w=1u l=0.13u ; ubb = up and cp_en, gates xuk1 only
xuv4 ubb ub vddd vddd sg13_lv_pmos w=2u l=0.13u ; 2x the NMOS
xug1 uqn ub ug5 vss sg13_lv_nmos w=4u l=0.13u ; nand(ub, utn): low for the reset window, sinks xur1's current
xug5 ug5 utn vss vss sg13_lv_nmos w=4u l=0.13u ; its series NMOS
xug2 uqn ub vddd vddd sg13_lv_pmos w=2u l=0.13u ; nand pull-up
xug6 uqn utn vddd vddd sg13_lv_pmos w=2u l=0.13u ; nand pull-up
xuh1 utn ub uh5 vss sg13_lv_nmos w=1u l=0.13u ; nand(ub, uy): low once the window has run
xuh5 uh5 uy vss vss sg13_lv_nmos w=1u l=0.13u ; its series NMOS
xuh2 utn ub vddd vddd sg13_lv_pmos w=1u l=0.13u ; high again as soon as up rises
xuh6 utn uy vddd vddd sg13_lv_pmos w=1u l=0.13u ; nand pull-up
xuj1 uy utn uj5 vss sg13_lv_nmos w=0.5u l=0.13u ; nand(utn, uq2): latches the window's end
xuj5 uj5 uq2 vss vss sg13_lv_nmos w=0.5u l=0.13u ; its series NMOS
xuj2 uy utn vddd vddd sg13_lv_pmos w=0.5u l=0.13u ; nand pull-up
xuj6 uy uq2 vddd vddd sg13_lv_pmos w=0.5u l=0.13u ; nand pull-up
xue1n uq1 uqn vss vss sg13_lv_nmos w=0.5u l=0.5u ; window length: long L, half the L=0.13u current at 3x the gate (mos_sg13_lv_nmos_L0.5_tt_27.csv)
xue1p uq1 uqn vddd vddd sg13_lv_pmos w=1u l=0.5u ; 2x the NMOS
xue2n uq2 uq1 vss vss sg13_lv_nmos w=0.5u l=0.5u ; second delay inverter
xue2p uq2 uq1 vddd vddd sg13_lv_pmos w=1u l=0.5u ; 2x the NMOS
xus1 nu vddd ub vss sg13_hv_nmos w=8u l=0.45u ; set: nu falls while up is high, ~0.36 mA at Vgs 1.2 V (45 A/m, mos_sg13_hv_nmos_L0.45_tt_27.csv)
xuk1 nu ubb vdda vdda sg13_hv_pmos w=0.5u l=0.8u ; holds nu high, ~20 uA; ~4 uA against xus1 at Vsg 1.3 V (mos_sg13_hv_pmos_L0.8_tt_27.csv)
xur1 urb vddd uqn vss sg13_hv_nmos w=8u l=0.45u ; reset: urb falls in the window, as xus1
xur4 urb vss vdda vdda sg13_hv_pmos w=1u l=0.8u ; restores urb after the window, ~40 uA, a tenth of xur1 (mos_sg13_hv_pmos_L0.8_tt_27.csv)
xup1 nu urb vdda vdda sg13_hv_pmos w=4u l=0.4u ; reset: nu rises, ~0.3 mA at Vsg 2.5 V (80 A/m, mos_sg13_hv_pmos_L0.4_tt_27.csv)

xdv1 db dn dv5 vss sg13_lv_nmos w=4u l=0.13u ; nand(dn, cp_en), as for up
xdv5 dv5 cp_en vss vss sg13_lv_nmos w=4u l=0.13u ; its series NMOS
xdv2 db dn vddd vddd sg13_lv_pmos w=4u l=0.13u ; nand pull-up
xdv6 db cp_en vddd vddd sg13_lv_pmos w=4u l=0.13u ; nand pull-up
xdv3 dbb db vss vss sg13_lv_nmos w=1u l=0.13u ; dbb = dn and cp_en, gates xdk1 only
xdv4 dbb db vddd vddd sg13_lv_pmos w=2u l=0.13u ; 2x the NMOS
xdg1 dqn db dg5 vss sg13_lv_nmos w=4u l=0.13u ; nand(db, dtn): low for the reset window, sinks xdr1's current
xdg5 dg5 dtn vss vss sg13_lv_nmos w=4u l=0.13u ; its series NMOS
xdg2 dqn db vddd vddd sg13_lv_pmos w=2u l=0.13u ; nand pull-up
xdg6 dqn dtn vddd vddd sg13_lv_pmos w=2u l=0.13u ; nand pull-up
xdh1 dtn db dh5 vss sg13_lv_nmos w=1u l=0.13u ; nand(db, dy): low once the window has run
xdh5 dh5 dy vss vss sg13_lv_nmos w=1u l=0.13u ; its series NMOS
xdh2 dtn db vddd vddd sg13_lv_pmos w=1u l=0.13u ; high again as soon as dn rises
xdh6 dtn dy vddd vddd sg13_lv_pmos w=1u l=0.13u ; nand pull-up
xdj1 dy dtn dj5 vss sg13_lv_nmos w=0.5u l=0.13u ; nand(dtn, dq2): latches the window's end
xdj5 dj5 dq2 vss vss sg13_lv_nmos w=0.5u l=0.13u ; its series NMOS
xdj2 dy dtn vddd vddd sg13_lv_pmos w=0.5u l=0.13u ; nand pull-up
xdj6 dy dq2 vddd vddd sg13_lv_pmos w=0.5u l=0.13u ; nand pull-up
xde1n dq1 dqn vss vss sg13_lv_nmos w=0.5u l=0.5u ; window length: long L, half the L=0.13u current at 3x the gate (mos_sg13_lv_nmos_L0.5_tt_27.csv)
xde1p dq1 dqn vddd vddd sg13_lv_pmos w=1u l=0.5u ; 2x the NMOS
xde2n dq2 dq1 vss vss sg13_lv_nmos w=0.5u l=0.5u ; second delay inverter
xde2p dq2 dq1 vddd vddd sg13_lv_pmos w=1u l=0.5u ; 2x the NMOS
xds1 nd vddd db vss sg13_hv_nmos w=8u l=0.45u ; set, as for up
xdk1 nd dbb vdda vdda sg13_hv_pmos w=0.5u l=0.8u ; holds nd high, as for up
xdr1 drb vddd dqn vss sg13_hv_nmos w=8u l=0.45u ; reset, as for up
xdr4 drb vss vdda vdda sg13_hv_pmos w=1u l=0.8u ; restores drb, as for up
xdp1 nd drb vdda vdda sg13_hv_pmos w=4u l=0.4u ; reset: nd rises, as for up

* --- switch drive: make before break
xua1 ul nu vss vss sg13_hv_nmos w=2u l=0.45u ; ul = up at 2.5 V; nu stays light
xua2 ul nu vdda vdda sg13_hv_pmos w=4u l=0.4u ; 2x the NMOS
xua3 ua2 ul vss vss sg13_hv_nmos w=4u l=0.45u ; buffer, fan-out 2 (mos_sg13_hv_nmos_L0.45_tt_27.csv)
xua4 ua2 ul vdda vdda sg13_hv_pmos w=8u l=0.4u ; 2x the NMOS
xui1 u1 ua2 vss vss sg13_hv_nmos w=3u l=0.45u ; u1 = up and cp_en
xui2 u1 ua2 vdda vdda sg13_hv_pmos w=6u l=0.4u ; 2x the NMOS
xut1 nu2 vdda ua2 vss sg13_hv_nmos w=3u l=0.45u ; always-on transmission gate: nu2 delayed like u1
xut2 nu2 vss ua2 vdda sg13_hv_pmos w=6u l=0.4u ; its PMOS half
xuo1 ugo u1 vss vss sg13_hv_nmos w=4u l=0.45u ; ugo, the out switch's gate: fast fall (turn-on), 1 mA (250 A/m, mos_sg13_hv_nmos_L0.45_tt_27.csv)
xuo2 ugo u1 vdda vdda sg13_hv_pmos w=3u l=0.4u ; rise ~4x slower (80 A/m, mos_sg13_hv_pmos_L0.4_tt_27.csv): makes before it breaks
xud1 ugd nu2 vss vss sg13_hv_nmos w=4u l=0.45u ; ugd, the dump switch's gate: fast fall (turn-on)
xud2 ugd nu2 vdda vdda sg13_hv_pmos w=3u l=0.4u ; slower rise, as xuo2
xda1 dl nd vss vss sg13_hv_nmos w=2u l=0.45u ; dl = dn at 2.5 V, as for up
xda2 dl nd vdda vdda sg13_hv_pmos w=4u l=0.4u ; 2x the NMOS
xda3 da2 dl vss vss sg13_hv_nmos w=4u l=0.45u ; buffer, fan-out 2
xda4 da2 dl vdda vdda sg13_hv_pmos w=8u l=0.4u ; 2x the NMOS
xdi1 d1 da2 vss vss sg13_hv_nmos w=3u l=0.45u ; d1 = dn and cp_en
xdi2 d1 da2 vdda vdda sg13_hv_pmos w=6u l=0.4u ; 2x the NMOS
xdt1 nd2 vdda da2 vss sg13_hv_nmos w=3u l=0.45u ; always-on transmission gate: nd2 delayed like d1
xdt2 nd2 vss da2 vdda sg13_hv_pmos w=6u l=0.4u ; its PMOS half
xdd1 dgd d1 vss vss sg13_hv_nmos w=1u l=0.45u ; dgd, the dump switch's gate: slow fall, 0.25 mA against xdd2's 0.64 (mos_sg13_hv_nmos_L0.45_tt_27.csv)
xdd2 dgd d1 vdda vdda sg13_hv_pmos w=8u l=0.4u ; fast rise (turn-on), 0.64 mA (mos_sg13_hv_pmos_L0.4_tt_27.csv)
xdo1 dgo nd2 vss vss sg13_hv_nmos w=1u l=0.45u ; dgo, the out switch's gate: slow fall, as xdd1
xdo2 dgo nd2 vdda vdda sg13_hv_pmos w=8u l=0.4u ; fast rise (turn-on), as xdd2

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
