* cml2cmos: CML to 1.2 V CMOS, AC-coupled self-biased inverters
.subckt cml2cmos inp inn out vdda vddd vss
* --- coupling and self-biased first inverters
xcp inp gp cap_cmim w=11.5u l=11.5u ; 200 fF: the inverter's ~10 fF (gate + Miller) keeps 95 % of the swing
xcn inn gn cap_cmim w=11.5u l=11.5u ; matched to xcp
xrfp gp ap vss rhigh w=0.5u l=31u ; ~100 kOhm (rhigh 32.7 kOhm at l=10u measured): Rf Cc = 20 ns
xrfn gn an vss rhigh w=0.5u l=31u ; matched to xrfp
xn1p ap gp vss vss sg13_lv_nmos w=0.5u l=0.13u ; at the trip point (Vgs ~0.58 V): 22 A/m, 11 uA, gm/ID 10.4, gds/ID 0.67: gain ~15 (mos_sg13_lv_nmos_L0.13_tt_27.csv)
xp1p ap gp vddd vddd sg13_lv_pmos w=1u l=0.13u ; Wp = 2 Wn puts the trip point near mid-rail (11 A/m, Vsg 0.6 V, mos_sg13_lv_pmos_L0.13_tt_27.csv)
xn1n an gn vss vss sg13_lv_nmos w=0.5u l=0.13u ; matched to xn1p
xp1n an gn vddd vddd sg13_lv_pmos w=1u l=0.13u ; matched to xp1p
* --- second inverters, tied by a weak cross-coupled pair
xn2p bp ap vss vss sg13_lv_nmos w=0.6u l=0.13u ; FO4 ~66 ps at Wn 0.6u (inv_tt_27.csv)
xp2p bp ap vddd vddd sg13_lv_pmos w=1.2u l=0.13u ; Wp = 2 Wn
xn2n bn an vss vss sg13_lv_nmos w=0.6u l=0.13u ; matched to xn2p
xp2n bn an vddd vddd sg13_lv_pmos w=1.2u l=0.13u ; matched to xp2p
xnkp bn bp vss vss sg13_lv_nmos w=0.15u l=0.26u ; keeper, ~1/8 of xn2p's strength: ties bp and bn opposite without fighting the edge
xpkp bn bp vddd vddd sg13_lv_pmos w=0.3u l=0.26u ; keeper, Wp = 2 Wn
xnkn bp bn vss vss sg13_lv_nmos w=0.15u l=0.26u ; keeper, matched to xnkp
xpkn bp bn vddd vddd sg13_lv_pmos w=0.3u l=0.26u ; keeper, matched to xpkp
* --- output driver: in phase with inp (three inversions from gp to out, with bn as the mirror side)
xn3 out bn vss vss sg13_lv_nmos w=1.2u l=0.13u ; drives div4's clock (~10 fF): FO4 step from the second stage (inv_tt_27.csv)
xp3 out bn vddd vddd sg13_lv_pmos w=2.4u l=0.13u ; Wp = 2 Wn
xn3d bpd bp vss vss sg13_lv_nmos w=1.2u l=0.13u ; dummy driver on bp: equal loads on both sides
xp3d bpd bp vddd vddd sg13_lv_pmos w=2.4u l=0.13u ; dummy, matched to xp3
* --- reference termination
.ends cml2cmos
