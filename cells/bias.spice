* bias: bias currents and bandgap reference
.subckt bias bias_en ib_rep ib_dac ib_cp ib_win ib_hold ib_div0 ib_div1 ib_div2 vref
+ vdda vddd vss

* --- enable, shifted to 2.5 V
xls bias_en en vdda vddd vss lvlup
xeni1 enb en vss vss sg13_hv_nmos w=1u l=0.45u ; logic inverter, minimum hv sizes
xeni2 enb en vdda vdda sg13_hv_pmos w=2u l=0.4u ; 2x the NMOS for a mid-rail threshold

* --- beta-multiplier, 20 uA a branch
xmp1 vbn vbp vdda vdda sg13_hv_pmos w=28u l=2u ; 20 uA at gm/ID 6, Vsg 0.96 V; L=2u for gds/ID 0.011 (mos_sg13_hv_pmos_L2_tt_27.csv)
xmp2 vbp vbp vdda vdda sg13_hv_pmos w=28u l=2u ; diode of the mirror, equal to xmp1
xmn1 vbn vbn vss vss sg13_hv_nmos w=16u l=2u ; 20 uA at gm/ID 8, Vgs 0.82 V (mos_sg13_hv_nmos_L2_tt_27.csv)
xmn2 vbp vbn ns vss sg13_hv_nmos w=16u l=2u m=4 ; K=4: gm/ID ~13 at a quarter of the density, dVgs ~0.13 V
xrs ns vss vss rppd w=1u l=20.8u ; RS ~5.5 kOhm: dVgs/20 uA, trimmed in simulation for 20 uA at tt

* --- start-up: x is high while no current flows, and pulls vbp down until MNS takes over
xmpx x vss vdda vdda sg13_hv_pmos w=0.4u l=20u ; weak load, ~1 uA: MNS (20 uA) holds x low once running
xmns x vbn vss vss sg13_hv_nmos w=16u l=2u ; copy of MN1: sinks 20 uA once the loop runs
xmnk vbp x vss vss sg13_hv_nmos w=1u l=1u ; the kick: pulls vbp down while x is high
xmnx x enb vss vss sg13_hv_nmos w=1u l=0.45u ; disabled: x low, so the kick never fights the off switches

* --- off switches (bias_en low)
xoffp vbp en vdda vdda sg13_hv_pmos w=2u l=0.4u ; disabled: vbp to vdda, every mirror off
xoffn vbn enb vss vss sg13_hv_nmos w=2u l=0.45u ; disabled: vbn to vss
xoffg vbg en vdda vdda sg13_hv_pmos w=2u l=0.4u ; disabled: the bandgap's gate line to vdda

* --- bandgap start-up: a Banba core has a wide false state with both HBTs off, where a = b for
* any current (only RB conducts). QS copies Q1's current (2 to 3.3 uA when running) into a
* PMOS mirror, so that it never saturates; against a ~0.7 uA sink, ys stays low while Q1 is off
* and the kick (an NMOS, through an inverter) pulls vbg down until Q1 conducts.
xqs qc a vss vss npn13G2 Nx=1 selft=0 ; copy of xq1: Q1's current
xmq1 qc qc vdda vdda sg13_hv_pmos w=1u l=2u ; diode for QS's collector (Vsg ~1 V at 2.6 uA)
xmq2 ys qc vdda vdda sg13_hv_pmos w=1u l=2u ; copy into ys
xmys ys vbn vss vss sg13_hv_nmos w=0.6u l=2u ; ~0.7 uA sink, 0.6/16 of xmn1
xmyd ys en vdda vdda sg13_hv_pmos w=1u l=0.4u ; disabled: ys high, kick off
xyi1 ysb ys vss vss sg13_hv_nmos w=1u l=0.45u ; inverter: ysb high while Q1 is off
xyi2 ysb ys vdda vdda sg13_hv_pmos w=2u l=0.4u ; 2x the NMOS
xk1 vbg ysb vss vss sg13_hv_nmos w=1u l=1u ; the kick, ~30 uA at most, while ysb is high

* --- outputs: 20 uA each, out of the pin (Vds 1.2 to 1.9 V against 0.96 V: +-1 % by gds/ID)
xo1 ib_rep vbp vdda vdda sg13_hv_pmos w=28u l=2u ; 20 uA, copy of xmp2
xo2 ib_dac vbp vdda vdda sg13_hv_pmos w=28u l=2u ; 20 uA, copy of xmp2
xo3 ib_cp vbp vdda vdda sg13_hv_pmos w=28u l=2u ; 20 uA, copy of xmp2
xo4 ib_win vbp vdda vdda sg13_hv_pmos w=28u l=2u ; 20 uA, copy of xmp2
xo5 ib_hold vbp vdda vdda sg13_hv_pmos w=28u l=2u ; 20 uA, copy of xmp2
xo6 ib_div0 vbg vdda vdda sg13_hv_pmos w=3.55u l=2u ; 20 uA, copy of the bandgap core (xg1, vref/R3): the dividers' current and swing hold over temperature
xo7 ib_div1 vbg vdda vdda sg13_hv_pmos w=3.55u l=2u ; 20 uA, equal to xo6
xo8 ib_div2 vbg vdda vdda sg13_hv_pmos w=3.55u l=2u ; 20 uA, equal to xo6

* --- bandgap amplifier: PMOS pair (inputs ~0.55 to 0.8 V), NMOS mirror load, 10 uA tail
xat tail vbp vdda vdda sg13_hv_pmos w=14u l=2u ; 10 uA, half of xmp2
xa1 am b tail vdda sg13_hv_pmos w=10u l=2u ; 5 uA at gm/ID ~14, L=2u for offset (mos_sg13_hv_pmos_L2_tt_27.csv)
xa2 vbg a tail vdda sg13_hv_pmos w=10u l=2u ; the inverting side: a up, vbg down, more current
xa3 am am vss vss sg13_hv_nmos w=4u l=2u ; 5 uA at gm/ID 8 (mos_sg13_hv_nmos_L2_tt_27.csv)
xa4 vbg am vss vss sg13_hv_nmos w=4u l=2u ; mirror, output node
xcc vbg vdda cap_cmim w=25u l=25u ; ~0.94 pF: dominant pole at vbg, loop unity gain ~2 MHz

* --- bandgap core, ~9 uA a branch
xg1 a vbg vdda vdda sg13_hv_pmos w=1.3u l=2u ; ~9 uA at Vsg ~1.7 V, 6.9 A/m (mos_sg13_hv_pmos_L2_tt_27.csv): vbg sits near the amplifier's balanced level, ~0.8 V, so its small gain leaves little offset
xg2 b vbg vdda vdda sg13_hv_pmos w=1.3u l=2u ; equal to xg1
xg3 vref vbg vdda vdda sg13_hv_pmos w=1.3u l=2u ; equal to xg1: vref = I*R3
xq1 a a vss vss npn13G2 Nx=1 selft=0 ; one emitter: VBE ~0.71 V at 5 uA (npn_tt_27.csv)
xq2 c c vss vss npn13G2 Nx=8 selft=0 ; eight emitters' area: dVBE = VT*ln 8 = 54 mV at 27 C
xra b c vss rppd w=0.5u l=42u ; RA ~21 kOhm: PTAT share ~2.6 uA; RB/RA 6.4 cancels the HBT VBE slope of -1.2 mV/K against dVBE +0.19 mV/K (simulated)
xrb1 a vss vss rppd w=0.5u l=270u ; RB ~140 kOhm: VBE share ~5 uA
xrb2 b vss vss rppd w=0.5u l=270u ; equal to xrb1
xr3 vref vss vss rppd w=0.5u l=102u ; R3 ~52 kOhm: vref ~0.40 V
.ends bias
