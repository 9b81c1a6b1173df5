* banddac: the array's 4-bit band current with its PTAT term (Tamsel architecture, The array:
* Bands, Temperature; design review R4).
*
* 1. PTAT term. A self-biased dVbe cell (npn13G2 Nx=1 against Nx=8, hv PMOS 1:1 mirror) makes
*    I_p = Vt ln 8 / r2 in each branch, r2 mostly rppd with a sixth of its conductance in rhigh:
*    the unit current rises x1.79 from -40 to 125 C, because the array needs it: at a fixed
*    frequency its tail current must rise x1.6 (3 GHz) to x1.9 (2 GHz) over that span (the pairs
*    switch over a few Vt; doc/design/vco.md, Temperature). The cell's gate line is filtered (rfil, cfil: ~0.4 MHz) so its own noise
*    stays off the tails.
* 2. Summing node su (port ivc): the PTAT copy (33 uA at 27 C) and the replica's V-to-I current
*    (+-9 uA over the V_CTRL window) meet in one NMOS diode, so the V_CTRL part rides on the
*    same unit current as the band and both are multiplied by the code below.
* 3. DAC, geometric and thermometer-coded. su's diode (84 units of hv NMOS 0.5u/1u) is mirrored
*    by 64 base units and 15 segments; segment k is switched in for codes >= k and holds
*    round(64 x 1.065^(k-1) x 0.065) units, so iband(code) ~ 64/84 x 1.065^code x I(su) (163/64 =
*    2.55 at code 15): band currents step 6 to 7 %, which the array's
*    f ~ I^0.6 turns into band centres 4 to 5 % apart (codes rise with frequency), and every band
*    tunes by the same share. Segments switch in their sources (lv NMOS, gate t_k), so su's gate
*    line carries no switch charge; the base and the diode have always-on twins of the switch.
*    A 4-to-15 thermometer decoder of lv gates on vddd makes t_k = (code >= k). Cascodes on the
*    diode and on the output (vcd = vdda / 2) hold all units at one Vds and stand the master
*    node's ~1.5 V.
* 4. ib (20 uA from the bias block) only biases the PTAT cell's start-up.
*
* Ports: band0..3 (1.2 V logic); ib; ivc (summing node, from the replica's V-to-I);
* iband (DAC output, sunk from the replica's master load); vdda vddd vss.
* lv gates of the decoder (sizes: nmos 0.3u/0.13u, pmos 0.6u/0.13u, FO1..FO3, static)
.subckt banddac_inv a y vddd vss
xp y a vddd vddd sg13_lv_pmos w=0.6u l=0.13u ; static decoder gate: near-minimum, FO4 67 ps (inv_tt_27.csv, Wn 0.3 um) against band changes microseconds apart
xn y a vss vss sg13_lv_nmos w=0.3u l=0.13u ; as xp
.ends banddac_inv
.subckt banddac_or2 a b y vddd vss
xp1 m a vddd vddd sg13_lv_pmos w=0.6u l=0.13u ; NOR pull-up, series
xp2 yb b m vddd sg13_lv_pmos w=0.6u l=0.13u ; as xp1
xn1 yb a vss vss sg13_lv_nmos w=0.3u l=0.13u ; NOR pull-down, parallel
xn2 yb b vss vss sg13_lv_nmos w=0.3u l=0.13u ; as xn1
xi yb y vddd vss banddac_inv ; output inverter
.ends banddac_or2
.subckt banddac_and2 a b y vddd vss
xp1 yb a vddd vddd sg13_lv_pmos w=0.6u l=0.13u ; NAND pull-up, parallel
xp2 yb b vddd vddd sg13_lv_pmos w=0.6u l=0.13u ; as xp1
xn1 yb a m vss sg13_lv_nmos w=0.3u l=0.13u ; NAND pull-down, series
xn2 m b vss vss sg13_lv_nmos w=0.3u l=0.13u ; as xn1
xi yb y vddd vss banddac_inv ; output inverter
.ends banddac_and2
.subckt banddac_ao21 a b c y vddd vss
* y = a | (b & c): AOI21 then an inverter
xp1 m a vddd vddd sg13_lv_pmos w=0.6u l=0.13u ; a in series with (b || c)
xp2 yb b m vddd sg13_lv_pmos w=0.6u l=0.13u ; as xp1
xp3 yb c m vddd sg13_lv_pmos w=0.6u l=0.13u ; as xp1
xn1 yb a vss vss sg13_lv_nmos w=0.3u l=0.13u ; a parallel with (b - c)
xn2 yb b n vss sg13_lv_nmos w=0.3u l=0.13u ; as xn1
xn3 n c vss vss sg13_lv_nmos w=0.3u l=0.13u ; as xn1
xi yb y vddd vss banddac_inv ; output inverter
.ends banddac_ao21
.subckt banddac band0 band1 band2 band3 ib ivc iband vdda vddd vss
* --- PTAT cell: 16.5 uA a branch
xq1 a a vss vss npn13G2 Nx=1 ; diode, 16.5 uA, Vbe ~0.74 V (npn_tt_27.csv, 0.775 V row at 59 uA, less Vt ln 4)
xq2 c2 a e2 vss npn13G2 Nx=8 ; 8 emitters at the same current: dVbe = Vt ln 8 = 53.7 mV at 27 C across r2
xr2 e2 vss vss rppd w=2u l=29.8u ; r2, rppd part 3.9 kOhm (260 Ohm/sq, TC +170 ppm/K): 84 % of the conductance
xr2h e2 vss vss rhigh w=1u l=14.9u ; r2, rhigh part 20 kOhm in parallel (TC -2300 ppm/K): 16 % of the conductance lifts the rise from -40 to 125 C from x1.66 to x1.79, centring the drift of the band each corner locks in (doc/design/vco.md); r2 3.25 kOhm sets 16.5 uA at 27 C
xmp2 c2 c2 vdda vdda sg13_hv_pmos w=16u l=2u ; mirror diode: 16.5 uA at 1.03 A/m, Vsg ~1.0 V, gds/ID 0.013 (mos_sg13_hv_pmos_L2_tt_27.csv): 0.7 V of Vsd difference costs 0.9 %
xmp1 a c2 vdda vdda sg13_hv_pmos w=16u l=2u ; feeds Q1 the same 16.5 uA
* --- start-up: while a is low, xmss pulls c2 down; it lets go once a reaches a Vbe
xmib ib ib vss vss sg13_hv_nmos w=10u l=2u ; ib's diode, 20 uA at 2 A/m (mos_sg13_hv_nmos_L2_tt_27.csv)
xmsm sn ib vss vss sg13_hv_nmos w=1u l=2u ; 2 uA
xmsp sn sn vdda vdda sg13_hv_pmos w=2u l=2u ; 2 uA diode
xmsu sg sn vdda vdda sg13_hv_pmos w=1u l=2u ; 1 uA pull-up of sg
xmsd sx a vss vss sg13_lv_nmos w=4u l=0.5u ; lv: Vt 0.25..0.34 V against a = Vbe >= 0.6 V at 125 C, pulls sg down when the cell runs
xmsc sg vddd sx vss sg13_hv_nmos w=4u l=0.45u ; cascode: holds sx <= vddd - Vt so the lv device sees < 0.8 V
xmss c2 sg vss vss sg13_hv_nmos w=1u l=1u ; start-up pull-down on the mirror line, off once sg falls
* --- filtered copy of the PTAT current into the summing node
xrfil c2 pgf vss rhigh w=1u l=147u ; 200 kOhm
xcfil pgf vdda cap_cmim w=36u l=36u ; 2 pF to vdda: 0.4 MHz with rfil
xmpo ivc pgf vdda vdda sg13_hv_pmos w=32u l=2u ; 33 uA = 2 x branch, Vsd 1.7 V against the diode's 1.0 V: +0.9 %
* --- DAC: one unit device throughout (hv NMOS 0.5u/1u; m counts): equal units make the ratios
* hold in weak inversion and at every temperature (sized devices of unlike widths did not:
* narrow-width Vt, doc/failures.md). 0.39 uA a unit at 27 C (0.79 A/m, Vgs ~0.74 V, gm/ID ~16,
* mos_sg13_hv_nmos_L0.9_tt_27.csv); ~0.5 pF on su against 0.55 mS: pole ~0.18 GHz
xmsd xd ivc sd vss sg13_hv_nmos w=0.5u l=1u m=84 ; summing diode, 84 units (gate on su, drain under its own cascode): I(su) = 33 uA + ivc
xmcd ivc vcd xd vss sg13_hv_nmos w=10u l=0.45u ; the diode's cascode, at the output cascode's current density: xd = cs, so diode and units share Vds (at equal Vds the ratio holds in weak inversion, where 0.4 V of Vds difference cost 9 % at -40 C and 4 % at 125 C through DIBL)
xssd sd vddd vss vss sg13_lv_nmos w=0.5u l=0.13u m=84 ; always-on twin of the segment switches (same drop, < 1 mV)
xmb0 cs ivc sb vss sg13_hv_nmos w=0.5u l=1u m=64 ; base, 64 units: code 0 gives 64/84 I(su)
xsb0 sb vddd vss vss sg13_lv_nmos w=0.5u l=0.13u m=64 ; always-on twin of the segment switches
xmg1 cs ivc s1 vss sg13_hv_nmos w=0.5u l=1u m=4 ; segment 1: 4 units (4.16 = 64 x 1.065^0 x 0.065, rounded): step 6.2 %
xsg1 s1 t1 vss vss sg13_lv_nmos w=0.5u l=0.13u m=4 ; source switch, on for codes >= 1; sees <= 0.3 V when off
xmg2 cs ivc s2 vss sg13_hv_nmos w=0.5u l=1u m=4 ; segment 2: 4 units (4.43 = 64 x 1.065^1 x 0.065, rounded): step 5.9 %
xsg2 s2 t2 vss vss sg13_lv_nmos w=0.5u l=0.13u m=4 ; source switch, on for codes >= 2; sees <= 0.3 V when off
xmg3 cs ivc s3 vss sg13_hv_nmos w=0.5u l=1u m=5 ; segment 3: 5 units (4.72 = 64 x 1.065^2 x 0.065, rounded): step 6.9 %
xsg3 s3 t3 vss vss sg13_lv_nmos w=0.5u l=0.13u m=5 ; source switch, on for codes >= 3; sees <= 0.3 V when off
xmg4 cs ivc s4 vss sg13_hv_nmos w=0.5u l=1u m=5 ; segment 4: 5 units (5.03 = 64 x 1.065^3 x 0.065, rounded): step 6.5 %
xsg4 s4 t4 vss vss sg13_lv_nmos w=0.5u l=0.13u m=5 ; source switch, on for codes >= 4; sees <= 0.3 V when off
xmg5 cs ivc s5 vss sg13_hv_nmos w=0.5u l=1u m=5 ; segment 5: 5 units (5.35 = 64 x 1.065^4 x 0.065, rounded): step 6.1 %
xsg5 s5 t5 vss vss sg13_lv_nmos w=0.5u l=0.13u m=5 ; source switch, on for codes >= 5; sees <= 0.3 V when off
xmg6 cs ivc s6 vss sg13_hv_nmos w=0.5u l=1u m=6 ; segment 6: 6 units (5.70 = 64 x 1.065^5 x 0.065, rounded): step 6.9 %
xsg6 s6 t6 vss vss sg13_lv_nmos w=0.5u l=0.13u m=6 ; source switch, on for codes >= 6; sees <= 0.3 V when off
xmg7 cs ivc s7 vss sg13_hv_nmos w=0.5u l=1u m=6 ; segment 7: 6 units (6.07 = 64 x 1.065^6 x 0.065, rounded): step 6.5 %
xsg7 s7 t7 vss vss sg13_lv_nmos w=0.5u l=0.13u m=6 ; source switch, on for codes >= 7; sees <= 0.3 V when off
xmg8 cs ivc s8 vss sg13_hv_nmos w=0.5u l=1u m=6 ; segment 8: 6 units (6.46 = 64 x 1.065^7 x 0.065, rounded): step 6.1 %
xsg8 s8 t8 vss vss sg13_lv_nmos w=0.5u l=0.13u m=6 ; source switch, on for codes >= 8; sees <= 0.3 V when off
xmg9 cs ivc s9 vss sg13_hv_nmos w=0.5u l=1u m=7 ; segment 9: 7 units (6.88 = 64 x 1.065^8 x 0.065, rounded): step 6.7 %
xsg9 s9 t9 vss vss sg13_lv_nmos w=0.5u l=0.13u m=7 ; source switch, on for codes >= 9; sees <= 0.3 V when off
xmg10 cs ivc s10 vss sg13_hv_nmos w=0.5u l=1u m=7 ; segment 10: 7 units (7.33 = 64 x 1.065^9 x 0.065, rounded): step 6.2 %
xsg10 s10 t10 vss vss sg13_lv_nmos w=0.5u l=0.13u m=7 ; source switch, on for codes >= 10; sees <= 0.3 V when off
xmg11 cs ivc s11 vss sg13_hv_nmos w=0.5u l=1u m=8 ; segment 11: 8 units (7.81 = 64 x 1.065^10 x 0.065, rounded): step 6.7 %
xsg11 s11 t11 vss vss sg13_lv_nmos w=0.5u l=0.13u m=8 ; source switch, on for codes >= 11; sees <= 0.3 V when off
xmg12 cs ivc s12 vss sg13_hv_nmos w=0.5u l=1u m=8 ; segment 12: 8 units (8.32 = 64 x 1.065^11 x 0.065, rounded): step 6.3 %
xsg12 s12 t12 vss vss sg13_lv_nmos w=0.5u l=0.13u m=8 ; source switch, on for codes >= 12; sees <= 0.3 V when off
xmg13 cs ivc s13 vss sg13_hv_nmos w=0.5u l=1u m=9 ; segment 13: 9 units (8.86 = 64 x 1.065^12 x 0.065, rounded): step 6.7 %
xsg13 s13 t13 vss vss sg13_lv_nmos w=0.5u l=0.13u m=9 ; source switch, on for codes >= 13; sees <= 0.3 V when off
xmg14 cs ivc s14 vss sg13_hv_nmos w=0.5u l=1u m=9 ; segment 14: 9 units (9.43 = 64 x 1.065^13 x 0.065, rounded): step 6.2 %
xsg14 s14 t14 vss vss sg13_lv_nmos w=0.5u l=0.13u m=9 ; source switch, on for codes >= 14; sees <= 0.3 V when off
xmg15 cs ivc s15 vss sg13_hv_nmos w=0.5u l=1u m=10 ; segment 15: 10 units (10.05 = 64 x 1.065^14 x 0.065, rounded): step 6.5 %
xsg15 s15 t15 vss vss sg13_lv_nmos w=0.5u l=0.13u m=10 ; source switch, on for codes >= 15; sees <= 0.3 V when off
xmcas iband vcd cs vss sg13_hv_nmos w=20u l=0.45u ; output cascode, 35..140 uA at 1.8..7 A/m, Vgs ~0.8..0.9 V: cs ~0.4 V (mos_sg13_hv_nmos_L0.45_tt_27.csv)
xrc1 vdda vcd vss rhigh w=1u l=184u ; vcd = vdda / 2, 250 kOhm
xrc2 vcd vss vss rhigh w=1u l=184u ; 250 kOhm
xccd vcd vss cap_cmim w=20u l=20u ; 0.6 pF
* --- thermometer decoder: t(4h+l) = (H > h) | (H >= h & L >= l), H = band3..2, L = band1..0
xl1 band1 band0 l1 vddd vss banddac_or2 ; L >= 1
xl3 band1 band0 l3 vddd vss banddac_and2 ; L >= 3 (L >= 2 is band1)
xg0 band3 band2 t4 vddd vss banddac_or2 ; H >= 1
xg2 band3 band2 t12 vddd vss banddac_and2 ; H >= 3 (H >= 2 is band3 = t8)
xt1 t4 l1 t1 vddd vss banddac_or2 ; code >= 1
xt2 t4 band1 t2 vddd vss banddac_or2 ; code >= 2
xt3 t4 l3 t3 vddd vss banddac_or2 ; code >= 3
xt5 band3 t4 l1 t5 vddd vss banddac_ao21 ; code >= 5
xt6 band3 t4 band1 t6 vddd vss banddac_ao21 ; code >= 6
xt7 band3 t4 l3 t7 vddd vss banddac_ao21 ; code >= 7
xt8 band3 band3 t8 vddd vss banddac_or2 ; code >= 8: band3, buffered
xt9 t12 band3 l1 t9 vddd vss banddac_ao21 ; code >= 9
xt10 t12 band3 band1 t10 vddd vss banddac_ao21 ; code >= 10
xt11 t12 band3 l3 t11 vddd vss banddac_ao21 ; code >= 11
xt13 t12 l1 t13 vddd vss banddac_and2 ; code >= 13
xt14 t12 band1 t14 vddd vss banddac_and2 ; code >= 14
xt15 t12 l3 t15 vddd vss banddac_and2 ; code >= 15
.ends banddac
