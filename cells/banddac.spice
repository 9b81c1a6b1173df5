* banddac: band current of the oscillator array, with its PTAT term

* decoder gates, lv on vddd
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

* PTAT cell, 33 uA a branch
xq1 a a vss vss npn13G2 Nx=1 ; diode, Vbe ~0.76 V at 33 uA (npn_tt_27.csv)
xq2 c2 a e2 vss npn13G2 Nx=8 ; dVbe = Vt ln 8 across r2
xr2 e2 e3 vss rppd w=4u l=15.6u ; r2, rppd part 1.0 kOhm: 33 uA, 0.7 of the first cut's relative noise
xr2s e3 vss vss rsil w=1u l=86.8u ; r2, rsil part 0.6 kOhm, +3100 ppm/K: the rise over -40..125 C x1.42, which the degenerated tails need at a fixed code
xmp2 c2 c2 p2 vdda sg13_hv_pmos w=32u l=2u ng=2 ; mirror diode, 1.03 A/m, Vsg ~1.0 V (mos_sg13_hv_pmos_L2_tt_27.csv)
xrp2 vdda p2 vss rppd w=2u l=69u ; 9 kOhm, 0.3 V: the mirror is degenerated like xmpo
xmp1 a c2 p1 vdda sg13_hv_pmos w=32u l=2u ng=2 ; feeds Q1 the same current
xrp1 vdda p1 vss rppd w=2u l=69u ; as xrp2

* start-up: xmss pulls c2 down until a reaches a Vbe
xmib ib ib vss vss sg13_hv_nmos w=10u l=2u ; 20 uA at 2 A/m (mos_sg13_hv_nmos_L2_tt_27.csv)
xmsm sn ib vss vss sg13_hv_nmos w=1u l=2u ; 2 uA
xmsp sn sn vdda vdda sg13_hv_pmos w=2u l=2u ; 2 uA diode
xmsu sg sn vdda vdda sg13_hv_pmos w=1u l=2u ; 1 uA pull-up of sg
xmsd sx a vss vss sg13_lv_nmos w=4u l=0.5u ; lv: Vt 0.25..0.34 V against a >= 0.6 V
xmsc sg vddd sx vss sg13_hv_nmos w=4u l=0.45u ; cascode: sx <= vddd - Vt
xmss c2 sg vss vss sg13_hv_nmos w=1u l=1u ; start-up pull-down, off once sg falls

* filtered PTAT copy into su, 4 branches (132 uA)
xrfil c2 pgf1 vss rhigh w=1u l=26u ; 35 kOhm
xcfil1 pgf1 vdda cap_cmim w=73u l=73u ; 8 pF: two poles near 0.5 MHz pass a fifth of the PTAT's noise at 1 MHz, and settle as fast as the first cut's one at 0.4 MHz
xrfil2 pgf1 pgf vss rhigh w=1u l=26u ; as xrfil
xcfil pgf vdda cap_cmim w=73u l=73u ; as xcfil1, beside xmpo's ~1.3 pF of gate
xmpo ivc pgf po vdda sg13_hv_pmos w=128u l=2u ng=8 ; 4 x xmp2 in its finger width
xrpo vdda po vss rppd w=4u l=34.5u ; 2.25 kOhm, xrp2 / 4: gm R ~2, the copy's noise is mostly the resistor's

* DAC: hv NMOS units 0.5u/2u at ~1.6 uA (3.1 A/m, gm/ID ~5.5, mos_sg13_hv_nmos_L2_tt_27.csv), out of weak inversion
xmsd xd ivc sd vss sg13_hv_nmos w=0.5u l=2u m=84 ; summing diode: I(su) = 132 uA + ivc
xmcd ivc vcd xd vss sg13_hv_nmos w=40u l=0.45u ; diode cascode: xd = cs, so diode and units share Vds
xssd sd vddd vss vss sg13_lv_nmos w=0.5u l=0.13u m=84 ; always-on twin of the segment switches
xmb0 cs ivc sb vss sg13_hv_nmos w=0.5u l=2u m=64 ; base, code 0 gives 64/84 I(su)
xsb0 sb vddd vss vss sg13_lv_nmos w=0.5u l=0.13u m=64 ; always-on twin of the segment switches
xmg1 cs ivc s1 vss sg13_hv_nmos w=0.5u l=2u m=4 ; segment 1: 4.16 units rounded
xsg1 s1 t1 vss vss sg13_lv_nmos w=0.5u l=0.13u m=4 ; on for codes >= 1
xmg2 cs ivc s2 vss sg13_hv_nmos w=0.5u l=2u m=4 ; segment 2: 4.43 units rounded
xsg2 s2 t2 vss vss sg13_lv_nmos w=0.5u l=0.13u m=4 ; on for codes >= 2
xmg3 cs ivc s3 vss sg13_hv_nmos w=0.5u l=2u m=5 ; segment 3: 4.72 units rounded
xsg3 s3 t3 vss vss sg13_lv_nmos w=0.5u l=0.13u m=5 ; on for codes >= 3
xmg4 cs ivc s4 vss sg13_hv_nmos w=0.5u l=2u m=5 ; segment 4: 5.03 units rounded
xsg4 s4 t4 vss vss sg13_lv_nmos w=0.5u l=0.13u m=5 ; on for codes >= 4
xmg5 cs ivc s5 vss sg13_hv_nmos w=0.5u l=2u m=5 ; segment 5: 5.35 units rounded
xsg5 s5 t5 vss vss sg13_lv_nmos w=0.5u l=0.13u m=5 ; on for codes >= 5
xmg6 cs ivc s6 vss sg13_hv_nmos w=0.5u l=2u m=6 ; segment 6: 5.70 units rounded
xsg6 s6 t6 vss vss sg13_lv_nmos w=0.5u l=0.13u m=6 ; on for codes >= 6
xmg7 cs ivc s7 vss sg13_hv_nmos w=0.5u l=2u m=6 ; segment 7: 6.07 units rounded
xsg7 s7 t7 vss vss sg13_lv_nmos w=0.5u l=0.13u m=6 ; on for codes >= 7
xmg8 cs ivc s8 vss sg13_hv_nmos w=0.5u l=2u m=6 ; segment 8: 6.46 units rounded
xsg8 s8 t8 vss vss sg13_lv_nmos w=0.5u l=0.13u m=6 ; on for codes >= 8
xmg9 cs ivc s9 vss sg13_hv_nmos w=0.5u l=2u m=7 ; segment 9: 6.88 units rounded
xsg9 s9 t9 vss vss sg13_lv_nmos w=0.5u l=0.13u m=7 ; on for codes >= 9
xmg10 cs ivc s10 vss sg13_hv_nmos w=0.5u l=2u m=7 ; segment 10: 7.33 units rounded
xsg10 s10 t10 vss vss sg13_lv_nmos w=0.5u l=0.13u m=7 ; on for codes >= 10
xmg11 cs ivc s11 vss sg13_hv_nmos w=0.5u l=2u m=8 ; segment 11: 7.81 units rounded
xsg11 s11 t11 vss vss sg13_lv_nmos w=0.5u l=0.13u m=8 ; on for codes >= 11
xmg12 cs ivc s12 vss sg13_hv_nmos w=0.5u l=2u m=8 ; segment 12: 8.32 units rounded
xsg12 s12 t12 vss vss sg13_lv_nmos w=0.5u l=0.13u m=8 ; on for codes >= 12
xmg13 cs ivc s13 vss sg13_hv_nmos w=0.5u l=2u m=9 ; segment 13: 8.86 units rounded
xsg13 s13 t13 vss vss sg13_lv_nmos w=0.5u l=0.13u m=9 ; on for codes >= 13
xmg14 cs ivc s14 vss sg13_hv_nmos w=0.5u l=2u m=9 ; segment 14: 9.43 units rounded
xsg14 s14 t14 vss vss sg13_lv_nmos w=0.5u l=0.13u m=9 ; on for codes >= 14
xmg15 cs ivc s15 vss sg13_hv_nmos w=0.5u l=2u m=10 ; segment 15: 10.05 units rounded
xsg15 s15 t15 vss vss sg13_lv_nmos w=0.5u l=0.13u m=10 ; on for codes >= 15
xmcas dout vcd cs vss sg13_hv_nmos w=120u l=0.45u ; output cascode, 0.1..0.45 mA
xrc1 vdda vcd vss rhigh w=1u l=26.5u ; vcd = 0.64 vdda, 36 kOhm
xrc2 vcd vss vss rhigh w=1u l=47u ; 64 kOhm: 23 kOhm x 0.6 pF, 14 ns, so a band step's kick dies within the search's settle cycles
xccd vcd vss cap_cmim w=20u l=20u ; 0.6 pF

* master: the DAC output turned into the tail line's current, x5
xmm dout dout pm vdda sg13_hv_pmos w=90u l=0.4u ng=6 ; diode, 2.8 A/m at 250 uA, Vsg ~0.87 V (mos_sg13_hv_pmos_L0.4_tt_27.csv): xmmo's vdsat ~0.29 V against ~0.35 V left above the degenerated tail diode at the top band, ss 125 C; ~0.7 pF of gates, a pole near 0.16 GHz
xrm vdda pm vss rppd w=4u l=12.3u ; 0.8 kOhm, 0.2 V at 250 uA: leaves the cascode 0.3 V at the top band, ss -40 C
xmmo iband dout pmo vdda sg13_hv_pmos w=450u l=0.4u ng=30 ; x5 copy into the replica's tail diode, xmm's 15 um fingers: the degenerated tails near the first cut's current
xrmo vdda pmo vss rppd w=20u l=12.3u ; 0.16 kOhm, xrm / 5

* thermometer decoder: t(4h+l) = (H > h) | (H >= h & L >= l), H = band3..2, L = band1..0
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
