* phbuf: array output to 1.2 V CMOS phase buffer
.subckt phbuf inp inn out vdda vddd vss
* --- bias: beta multiplier, pb for the stage loads
xpa n1 pb vddd vddd sg13_lv_pmos w=0.15u l=0.26u ; mirror of xpb: 2.5 uA at tt, 3.5 uA at ff 125 C (scratch .op)
xna n1 n1 vss vss sg13_lv_nmos w=0.5u l=0.5u ; diode at 5 A/m, below the 21 A/m zero-TC point: current rises with temperature (mos_sg13_lv_nmos_L0.5_*.csv)
xpb pb pb vddd vddd sg13_lv_pmos w=0.15u l=0.26u ; diode sets pb; minimum width, so the loads mirror it at 4 to 11x
xnb pb n1 s vss sg13_lv_nmos w=2u l=0.5u ; 4x xna: Delta Vgs ~0.1 V across xrs
xrs s vss vss rppd w=0.5u l=80u ; ~42 kOhm (rppd 5.2 kOhm at l=10u, scratch .op): ~2.5 uA, +-12 % over corners
xst n1 vss vddd vddd sg13_lv_pmos w=0.15u l=10u ; start-up leak into n1: 0.3 to 0.9 uA, keeps the zero-current state out
* --- input coupling
xcc g1 inp cap_cmim w=4u l=4u ; 24 fF against ~1 fF at g1: ~0.96 of the input swing reaches g1
* --- three NMOS stages, each self-biased
* loads: xpl mirrors pb (rises with temperature), xpt has its gate on vss (falls with it); the
* sum holds over temperature: stage 1 13.6 / 14.0 uA at ss -40 / 125 C, 19.3 / 19.4 uA at ff
xm1 d1 g1 vss vss sg13_lv_nmos w=0.5u l=0.13u ; 27 to 39 A/m: gm/ID 8 to 10, fT 24 to 28 GHz (mos_sg13_lv_nmos_L0.13_ss_125.csv, _ss_-40.csv)
xpl1 d1 pb vddd vddd sg13_lv_pmos w=0.6u l=0.26u ; 4x xpb: 8 uA at tt (13.5 A/m, mos_sg13_lv_pmos_L0.26_tt_27.csv)
xpt1 d1 vss vddd vddd sg13_lv_pmos w=0.15u l=0.62u ; 8 uA at tt, 4.5 uA at ss 125 C, 12.5 uA at ff -40 C (mos_sg13_lv_pmos_L0.5_*.csv, |Vgs| 1.2 V)
xf1 d1 vss g1 vddd sg13_lv_pmos w=0.15u l=0.4u ; pseudo-resistor, 75 to 210 kOhm (scratch .op): g1 = d1 at DC whatever the mismatch
xm2 d2 d1 vss vss sg13_lv_nmos w=0.56u l=0.13u ; 1.12x xm1: stage 3's gate is twice xm2's
xpl2 d2 pb vddd vddd sg13_lv_pmos w=0.7u l=0.26u ; as xpl1, 1.17x
xpt2 d2 vss vddd vddd sg13_lv_pmos w=0.15u l=0.53u ; as xpt1, 1.17x
xf2 d2 vss d1 vddd sg13_lv_pmos w=0.15u l=0.4u ; as xf1: holds d2 at d1 at DC
xm3 d3 d2 vss vss sg13_lv_nmos w=1u l=0.13u ; 33 to 48 uA at 33 to 48 A/m: drives xc4 into I4 (mos_sg13_lv_nmos_L0.13_tt_27.csv)
xpl3 d3 pb vddd vddd sg13_lv_pmos w=1.6u l=0.26u ; 10.7x xpb: 21 uA at tt
xpt3 d3 vss vddd vddd sg13_lv_pmos w=0.32u l=0.5u ; 18 uA at tt (mos_sg13_lv_pmos_L0.5_tt_27.csv)
xf3 d3 vss d2 vddd sg13_lv_pmos w=0.15u l=0.4u ; as xf1
* --- AC coupling onto self-biased I4
xc4 b4 d3 cap_cmim w=3.9u l=3.9u ; 23 fF against ~4 fF at b4: ~0.85 of d3's swing reaches b4
xrf4 o4 b4 vss rhigh w=0.5u l=18u ; ~59 kOhm (rhigh 32.7 kOhm at l=10u) holds b4 at I4's trip: tau ~1.6 ns; 39 kOhm loaded I4 too much at bcs
xn4 o4 b4 vss vss sg13_lv_nmos w=0.6u l=0.13u ; 16 uA at vgs 0.6 V (27.3 A/m, mos_sg13_lv_nmos_L0.13_tt_27.csv)
xp4 o4 b4 vddd vddd sg13_lv_pmos w=1.4u l=0.13u ; Wp/Wn 2.3: trip near mid-rail
* --- I5, I6 to the picker load
xn5 o5 o4 vss vss sg13_lv_nmos w=0.72u l=0.13u ; fan-out 1.2 from I4, below FO4 (inv_ss_-40.csv)
xp5 o5 o4 vddd vddd sg13_lv_pmos w=1.62u l=0.13u ; Wp/Wn 2.25 as I4
xn6 out o5 vss vss sg13_lv_nmos w=1.8u l=0.13u ; 0.69 mA at vgs 1.2 V (381 A/m, mos_sg13_lv_nmos_L0.13_tt_27.csv): 34 fF in ~40 ps
xp6 out o5 vddd vddd sg13_lv_pmos w=3.5u l=0.13u ; Wp/Wn 1.94: the faster fall centres the duty (error 1.5 to 4.4 %, bench outputs)
.ends phbuf
