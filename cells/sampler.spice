* sampler: the mode check's two bits (Tamsel architecture, The array: Mode preset and check;
* design review R6).
*
*   mode0 = 1 when ring A's output rises before the adjacent ring B's (A is high at B's edge)
*   mode1 = 1 when ring A's output rises before ring B's output one position (60 deg) earlier
*
* With B lagging A by the adjacent-ring offset phi, mode0 = 1 for phi in (0, 180) and
* mode1 = 1 for phi - 60 in (0, 180). Of the five modes only mode -2 (phi = 24) gives (1, 0):
* 96 and 168 give (1, 1), -120 gives (0, x) and -48 gives (0, 0). The tightest margins are 24
* deg (26.7 ps, mode -2's mode0) and 36 deg (40 ps, mode -2's mode1 and the 96 deg mode's).
*
* Each of the three inputs (ap, bp, bep) passes through a copy of phbuf's chain, so the three
* CMOS clocks come out with equal delays and each array net sees one phbuf input load; an, bn
* and ben are not connected inside. Then, for each bit, a NAND latch (a mutual-exclusion
* element) decides which of the two clocks rose first: it is symmetric, so its decision point
* is the equal-time point whatever the corner, with no flip-flop set-up offset in the race. A
* flip-flop reads the latch's grant a few gate delays after B's edge, when it is settled.
* Outputs are static while the mode holds (1.2 V CMOS); mode1 may toggle in the -120 deg mode,
* where A and B one position earlier are in antiphase, but mode0 = 0 there decides the verdict.
*
* ib: the sampler needs no bias; the diode only terminates the bias block's 20 uA reference.

* Converter: phbuf's chain (cells/phbuf.spice) unchanged up to I5, so that the three clocks keep
* phbuf's gain at the array's 0.14 to 0.36 V swing at every corner and come out with equal delays
* (its own replica in each copy), and a small I6 for two gate loads (~6 fF). Six inversions: out
* is in phase with in, as phbuf's out is with inp. The clocks' high phase is phbuf's: 51 to 57 %
* of the period (bench outputs); the complement (five inversions, 43 to 49 % high) shortened the
* window in which a grant stays valid, and the 96 degree mode toggled at ss -40 C (Design failures).
.subckt sampler_cv in out vddd vss
xmr vb vb vss vss sg13_lv_nmos w=0.5u l=0.13u ; as phbuf: replica of xm1, vb = V*
xpr vb vss vddd vddd sg13_lv_pmos w=0.28u l=0.5u ; as phbuf
xcc g1 in cap_cmim w=4u l=4u ; as phbuf: 24 fF, bottom plate on the array net
xrb vb g1 vss rhigh w=0.5u l=12u ; as phbuf: ~39 kOhm, tau ~1 ns
xm1 d1 g1 vss vss sg13_lv_nmos w=0.5u l=0.13u ; as phbuf (15 to 27 A/m, mos_sg13_lv_nmos_L0.13_ss_-40.csv, _tt_27.csv)
xpl1 d1 vss vddd vddd sg13_lv_pmos w=0.28u l=0.5u ; as phbuf (27 to 49 A/m, mos_sg13_lv_pmos_L0.5_ss_125.csv, _ff_-40.csv)
xm2 d2 d1 vss vss sg13_lv_nmos w=0.5u l=0.13u ; as phbuf
xpl2 d2 vss vddd vddd sg13_lv_pmos w=0.28u l=0.5u ; as phbuf
xm3 d3 d2 vss vss sg13_lv_nmos w=1u l=0.13u ; as phbuf
xpl3 d3 vss vddd vddd sg13_lv_pmos w=0.8u l=0.5u ; as phbuf
xc4 b4 d3 cap_cmim w=3.5u l=3.5u ; as phbuf: 18 fF
xrf4 o4 b4 vss rhigh w=0.5u l=12u ; as phbuf: ~39 kOhm, tau ~0.9 ns
xn4 o4 b4 vss vss sg13_lv_nmos w=0.6u l=0.13u ; as phbuf (27.3 A/m at 0.6 V, mos_sg13_lv_nmos_L0.13_tt_27.csv)
xp4 o4 b4 vddd vddd sg13_lv_pmos w=1.4u l=0.13u ; as phbuf, Wp/Wn 2.3
xn5 o5 o4 vss vss sg13_lv_nmos w=0.8u l=0.13u ; as phbuf's I5
xp5 o5 o4 vddd vddd sg13_lv_pmos w=1.8u l=0.13u ; as phbuf's I5, Wp/Wn 2.25
xn6 out o5 vss vss sg13_lv_nmos w=1u l=0.13u ; two inv_1-sized inputs (~6 fF): 0.38 mA at full drive (381 A/m, mos_sg13_lv_nmos_L0.13_tt_27.csv), ~20 ps edges; fan-out ~1.2 from I5 as phbuf's I6 is
xp6 out o5 vddd vddd sg13_lv_pmos w=2.2u l=0.13u ; Wp/Wn 2.2 as phbuf's I6
.ends sampler_cv

* Flip-flop: true single-phase clock (TSPC), positive edge. The kit's sg13g2_dfrbp_1 decides
* ~95 ps (tt) to ~170 ps (ss 125 C) before its clock edge (scratch set-up sweep), longer than
* the ~180 ps that a grant stays valid at ss: it missed the 24 deg race at ss (doc/failures.md).
* This one decides one gate delay before the edge. It is dynamic, which suits a clock that runs
* whenever its output is read (the array's); q is static while d is the same every cycle.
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
* three matched converters: ca, cb, ce are in phase with ap, bp, bep
xca ap ca vddd vss sampler_cv
xcb bp cb vddd vss sampler_cv
xce bep ce vddd vss sampler_cv
* bit 0: A against B. ga low = A rose first (held until A falls); gb low = B rose first.
* Each clock drives one NAND input pin A; ca drives two (both latches), cb and ce drive one
* NAND and one inverter of the same input size (inv_1 = nand2_1 pin: 0.74 n + 1.12 p um).
xl0a ga ca gb vddd vss sg13g2_nand2_1
xl0b gb cb ga vddd vss sg13g2_nand2_1
* bit 1: A against B one position earlier
xl1a ha ca he vddd vss sg13g2_nand2_1
xl1b he ce ha vddd vss sg13g2_nand2_1
* grants through equal inverters (the B-side one a dummy), so both latch nodes see one load
xg0a ga_n ga vddd vss sg13g2_inv_1
xg0b gb_n gb vddd vss sg13g2_inv_1
xg1a ha_n ha vddd vss sg13g2_inv_1
xg1b he_n he vddd vss sg13g2_inv_1
* sampling clocks: B's clock delayed by two inv_1 and a dlygate4sd1 (~145 ps at tt, ~105 ps at
* ff -40 C, ~210 ps at ss 125 C, scratch runs of the kit cells). The grant of a 24 deg race is
* settled ~55 ps after B's edge at tt (~100 ps at ss 125 C: the NAND latch resolving, then
* inv_1) and stays until A's fall takes it away ~170 ps after B's edge plus the same gates
* (~275 ps at ss 125 C): the read point, one gate before the clock edge, sits inside at every
* corner, and moves with the gates whose delays set the window.
xd0a cbd_n cb vddd vss sg13g2_inv_1
xd0b cbd_x cbd_n vddd vss sg13g2_inv_1
xd0c cbd cbd_x vddd vss sg13g2_dlygate4sd1_1
xd1a ced_n ce vddd vss sg13g2_inv_1
xd1b ced_x ced_n vddd vss sg13g2_inv_1
xd1c ced ced_x vddd vss sg13g2_dlygate4sd1_1
xf0 ga_n cbd mode0 vddd vss sampler_ff
xf1 ha_n ced mode1 vddd vss sampler_ff
.ends sampler
