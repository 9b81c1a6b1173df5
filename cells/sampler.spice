* sampler: the mode check's two bits from ring A, ring B and ring B one position earlier
* --- converter: phbuf's front end, larger after stage 1 for matching, high ~57 % of the period
.subckt sampler_cv in out pb vddd vss
* stage currents: 21 / 32 / 42 uA at tt (1.5x, 2x, 2x phbuf's)
xcn1 gn1 in cap_cmim w=4.9u l=4.9u ; 36 fF against ~2.2 fF at gn1: 0.94 of the input
xfn1 d1 vss gn1 vddd sg13_lv_pmos w=0.15u l=0.4u ; pseudo-resistor: gn1 = d1 at DC
xmn1 d1 gn1 vss vss sg13_lv_nmos w=0.6u l=0.13u ; 1.5x phbuf's xmn1 (27 to 45 A/m, mos_sg13_lv_nmos_L0.13_*.csv): input load ~3 fF
xcp1 gp1 in cap_cmim w=2.9u l=2.9u ; 12.6 fF against ~3 fF at gp1
xfp1 gp1 vss pb vddd sg13_lv_pmos w=0.15u l=0.4u ; pseudo-resistor: gp1 = pb at DC
xmp1 d1 gp1 vddd vddd sg13_lv_pmos w=1.15u l=0.13u ; 3.8x xpb, ~10 A/m at tt (mos_sg13_lv_pmos_L0.13_tt_27.csv)
xpt1 d1 vss vddd vddd sg13_lv_pmos w=0.22u l=0.78u ; gate on vss, 1.5x phbuf's xpt1
xcn2 gn2 d1 cap_cmim w=4.2u l=4.2u ; 26 fF against ~3 fF at gn2
xfn2 d2 vss gn2 vddd sg13_lv_pmos w=0.15u l=0.4u ; as xfn1
xmn2 d2 gn2 vss vss sg13_lv_nmos w=0.9u l=0.13u ; 2x phbuf's: half its Vt spread (kit 3.9 mV um), skew 6 -> 4 ps (scratch runs)
xcp2 gp2 d1 cap_cmim w=3.4u l=3.4u ; 17 fF against ~4 fF at gp2
xfp2 gp2 vss pb vddd sg13_lv_pmos w=0.15u l=0.4u ; as xfp1
xmp2 d2 gp2 vddd vddd sg13_lv_pmos w=1.76u l=0.13u ; 2x phbuf's xmp2
xpt2 d2 vss vddd vddd sg13_lv_pmos w=0.3u l=0.66u ; 2x phbuf's xpt2
xcn3 gn3 d2 cap_cmim w=4.2u l=4.2u ; as xcn2
xfn3 d3 vss gn3 vddd sg13_lv_pmos w=0.15u l=0.4u ; as xfn1
xmn3 d3 gn3 vss vss sg13_lv_nmos w=1u l=0.13u ; 2x phbuf's xmn3
xcp3 gp3 d2 cap_cmim w=3.7u l=3.7u ; 20 fF against ~5 fF at gp3
xfp3 gp3 vss pb vddd sg13_lv_pmos w=0.15u l=0.4u ; as xfp1
xmp3 d3 gp3 vddd vddd sg13_lv_pmos w=2.3u l=0.13u ; 2x phbuf's xmp3
xpt3 d3 vss vddd vddd sg13_lv_pmos w=0.3u l=0.5u ; 2x phbuf's xpt3
xc4 b4 d3 cap_cmim w=5u l=5u ; 37 fF against ~4 fF at b4
xrf4 o4 b4 vss rhigh w=0.5u l=18u ; as phbuf's: b4 at I4's trip
xn4 o4 b4 vss vss sg13_lv_nmos w=0.9u l=0.13u ; 2x phbuf's I4: its trip sets the edge's time
xp4 o4 b4 vddd vddd sg13_lv_pmos w=2.1u l=0.13u ; Wp/Wn 2.3 as phbuf's
xn5 o5 o4 vss vss sg13_lv_nmos w=0.9u l=0.13u ; trip below I4's: out high ~57 % of the period, grants held ~100 ps past the read at ss 125 C (scratch runs)
xp5 o5 o4 vddd vddd sg13_lv_pmos w=1.3u l=0.13u ; Wp/Wn 1.44 against I4's 2.3
xn6 out o5 vss vss sg13_lv_nmos w=0.8u l=0.13u ; two inv_1-sized inputs (~6 fF): 0.3 mA at full drive (381 A/m, mos_sg13_lv_nmos_L0.13_tt_27.csv), ~25 ps fall
xp6 out o5 vddd vddd sg13_lv_pmos w=2.6u l=0.13u ; Wp/Wn 3.25: the rise, which races, is the faster edge
.ends sampler_cv

* --- flip-flop: true single-phase clock, positive edge, decides one gate before its edge
.subckt sampler_ff d clk q vddd vss
xp1 n0 d vddd vddd sg13_lv_pmos w=0.84u l=0.13u ; stage 1 (clk low: n1 = NOT d): 2x the NMOS for two PMOS in series (11.5 against 27.3 A/m at 0.6 V, mos_sg13_lv_*_L0.13_tt_27.csv)
xp2 n1 clk n0 vddd sg13_lv_pmos w=0.84u l=0.13u ; as xp1
xn1 n1 d vss vss sg13_lv_nmos w=0.42u l=0.13u ; minimum-size switch (kit flip-flop's 0.42 um)
xp3 n2 clk vddd vddd sg13_lv_pmos w=0.6u l=0.13u ; stage 2 precharge while clk is low
xn2 n2 n1 n3 vss sg13_lv_nmos w=0.84u l=0.13u ; stage 2 evaluate: two NMOS in series at 2x
xn3 n3 clk vss vss sg13_lv_nmos w=0.84u l=0.13u ; as xn2
xp4 qb n2 vddd vddd sg13_lv_pmos w=0.84u l=0.13u ; stage 3: qb = NOT n2 while clk is high, held while low
xn4 qb clk n4 vss sg13_lv_nmos w=0.84u l=0.13u ; two NMOS in series at 2x
xn5 n4 n2 vss vss sg13_lv_nmos w=0.84u l=0.13u ; as xn4
xpo q qb vddd vddd sg13_lv_pmos w=1.12u l=0.13u ; output inverter, inv_1 sizes (sg13g2_inv_1)
xno q qb vss vss sg13_lv_nmos w=0.74u l=0.13u ; as sg13g2_inv_1
.ends sampler_ff

.subckt sampler ap an bp bn bep ben mode0 mode1 vdda vddd vss
* --- bias: one beta multiplier for the three converters, as phbuf's
xpa n1 pb vddd vddd sg13_lv_pmos w=0.3u l=0.13u ; as phbuf's xpa
xna n1 n1 vss vss sg13_lv_nmos w=2u l=2u ; as phbuf's xna
xpb pb pb vddd vddd sg13_lv_pmos w=0.3u l=0.13u ; as phbuf's xpb; shared, so its offset moves the three converters alike
xnb pb n1 s vss sg13_lv_nmos w=8u l=2u ; as phbuf's xnb
xrs s vss vss rppd w=0.5u l=90u ; as phbuf's xrs
xst n1 vss vddd vddd sg13_lv_pmos w=0.15u l=10u ; as phbuf's xst
* --- three matched converters: ca, cb, ce in phase with ap, bp, bep
xca ap ca pb vddd vss sampler_cv
xcb bp cb pb vddd vss sampler_cv
xce bep ce pb vddd vss sampler_cv
* --- bit 0: A against B; ga low = A rose first (held until A falls), gb low = B rose first
* ca drives two NAND pins, cb and ce one NAND and one inverter pin of the same size
xl0a ga ca gb vddd vss sg13g2_nand2_1
xl0b gb cb ga vddd vss sg13g2_nand2_1
* --- bit 1: A against B one position earlier
xl1a ha ca he vddd vss sg13g2_nand2_1
xl1b he ce ha vddd vss sg13g2_nand2_1
* --- grants through equal inverters (the B side a dummy load)
xg0a ga_n ga vddd vss sg13g2_inv_1
xg0b gb_n gb vddd vss sg13g2_inv_1
xg1a ha_n ha vddd vss sg13g2_inv_1
xg1b he_n he vddd vss sg13g2_inv_1
* --- read clocks: B's and E's clocks through two inv_1 and a dlygate4sd1 (~145 ps at tt)
xd0a cbd_n cb vddd vss sg13g2_inv_1
xd0b cbd_x cbd_n vddd vss sg13g2_inv_1
xd0c cbd cbd_x vddd vss sg13g2_dlygate4sd1_1
xd1a ced_n ce vddd vss sg13g2_inv_1
xd1b ced_x ced_n vddd vss sg13g2_inv_1
xd1c ced ced_x vddd vss sg13g2_dlygate4sd1_1
xf0 ga_n cbd mode0 vddd vss sampler_ff
xf1 ha_n ced mode1 vddd vss sampler_ff
.ends sampler
