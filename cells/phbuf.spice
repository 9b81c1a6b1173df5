* phbuf: array output to 1.2 V CMOS phase buffer
.subckt phbuf inp inn out vdda vddd vss
* --- bias: beta multiplier, pb for the stage PMOS
xpa n1 pb vddd vddd sg13_lv_pmos w=0.3u l=0.13u ; mirror of xpb: 3.0 uA at tt, 2.0 to 4.8 uA over the corners (scratch .op)
xna n1 n1 vss vss sg13_lv_nmos w=2u l=2u ; diode at 1.5 A/m, weak inversion: current rises with temperature; 4 um2 for ~2 mV of Vt (kit 3.9 mV um)
xpb pb pb vddd vddd sg13_lv_pmos w=0.3u l=0.13u ; diode sets pb at 9 A/m, the stage PMOS density (mos_sg13_lv_pmos_L0.13_tt_27.csv)
xnb pb n1 s vss sg13_lv_nmos w=8u l=2u ; 4x xna: Delta Vgs ~0.1 V across xrs; 16 um2 against the multiplier's offset
xrs s vss vss rppd w=0.5u l=90u ; ~47 kOhm: 2.6 uA at tt
xst n1 vss vddd vddd sg13_lv_pmos w=0.15u l=10u ; start-up leak into n1: 0.3 to 0.9 uA, keeps the zero-current state out
* --- three push-pull gain stages, each AC-coupled and self-biased
* Each NMOS gate sits at its own drain through a pseudo-resistor and each PMOS gate at pb through
* another: no offset passes from one stage to the next. Both devices take the signal (current reuse).
* stage currents: 14 / 16 / 21 uA at tt, 11 / 13 / 17 at ss -40 C, 18 / 21 / 27 at ff (scratch .op)
xcn1 gn1 inp cap_cmim w=4u l=4u ; 24 fF against ~1.5 fF at gn1: 0.94 of the input
xfn1 d1 vss gn1 vddd sg13_lv_pmos w=0.15u l=0.4u ; pseudo-resistor 75 to 210 kOhm: gn1 = d1 at DC
xmn1 d1 gn1 vss vss sg13_lv_nmos w=0.4u l=0.13u ; 27 to 45 A/m: gm/ID 8 to 10, fT 23 to 35 GHz (mos_sg13_lv_nmos_L0.13_*.csv)
xcp1 gp1 inp cap_cmim w=2.4u l=2.4u ; 8.6 fF against ~2 fF at gp1: 0.8 of the input
xfp1 gp1 vss pb vddd sg13_lv_pmos w=0.15u l=0.4u ; pseudo-resistor: gp1 = pb at DC
xmp1 d1 gp1 vddd vddd sg13_lv_pmos w=0.77u l=0.13u ; 2.6x xpb, 7 to 15 A/m: gm/ID 7 to 13, fT 8 to 15 GHz (mos_sg13_lv_pmos_L0.13_*.csv)
xpt1 d1 vss vddd vddd sg13_lv_pmos w=0.15u l=0.78u ; gate on vss, falls with temperature against xmp1's rise (mos_sg13_lv_pmos_L0.5_*.csv)
xcn2 gn2 d1 cap_cmim w=3u l=3u ; 13.5 fF against ~1.5 fF at gn2
xfn2 d2 vss gn2 vddd sg13_lv_pmos w=0.15u l=0.4u ; as xfn1
xmn2 d2 gn2 vss vss sg13_lv_nmos w=0.45u l=0.13u ; as xmn1, 1.12x
xcp2 gp2 d1 cap_cmim w=2.4u l=2.4u ; as xcp1
xfp2 gp2 vss pb vddd sg13_lv_pmos w=0.15u l=0.4u ; as xfp1
xmp2 d2 gp2 vddd vddd sg13_lv_pmos w=0.88u l=0.13u ; as xmp1, 1.14x
xpt2 d2 vss vddd vddd sg13_lv_pmos w=0.15u l=0.66u ; as xpt1, 1.18x
xcn3 gn3 d2 cap_cmim w=3u l=3u ; as xcn2
xfn3 d3 vss gn3 vddd sg13_lv_pmos w=0.15u l=0.4u ; as xfn1
xmn3 d3 gn3 vss vss sg13_lv_nmos w=0.5u l=0.13u ; as xmn1, 1.25x: drives xc4 into I4
xcp3 gp3 d2 cap_cmim w=2.6u l=2.6u ; 10 fF against ~2.5 fF at gp3
xfp3 gp3 vss pb vddd sg13_lv_pmos w=0.15u l=0.4u ; as xfp1
xmp3 d3 gp3 vddd vddd sg13_lv_pmos w=1.15u l=0.13u ; as xmp1, 1.5x
xpt3 d3 vss vddd vddd sg13_lv_pmos w=0.15u l=0.5u ; as xpt1, 1.56x
* --- AC coupling onto self-biased I4
xc4 b4 d3 cap_cmim w=3.9u l=3.9u ; 23 fF against ~2.5 fF at b4: 0.9 of d3's swing
xrf4 o4 b4 vss rhigh w=0.5u l=18u ; ~59 kOhm (rhigh 32.7 kOhm at l=10u): b4 at I4's trip, tau ~1.6 ns; 39 kOhm loaded I4 at bcs
xn4 o4 b4 vss vss sg13_lv_nmos w=0.45u l=0.13u ; 0.3 um gave 17 % duty error under mismatch (scratch runs): I4 sets the duty
xp4 o4 b4 vddd vddd sg13_lv_pmos w=1.05u l=0.13u ; Wp/Wn 2.3: trip near mid-rail
* --- I5, I6 to the picker load
xn5 o5 o4 vss vss sg13_lv_nmos w=0.72u l=0.13u ; fan-out 1.6 from I4, below FO4 (inv_ss_-40.csv)
xp5 o5 o4 vddd vddd sg13_lv_pmos w=1.62u l=0.13u ; Wp/Wn 2.25 as I4
xn6 out o5 vss vss sg13_lv_nmos w=1.8u l=0.13u ; 0.69 mA at vgs 1.2 V (381 A/m, mos_sg13_lv_nmos_L0.13_tt_27.csv): 34 fF in ~40 ps
xp6 out o5 vddd vddd sg13_lv_pmos w=3.5u l=0.13u ; Wp/Wn 1.94: the faster fall centres the duty
.ends phbuf
