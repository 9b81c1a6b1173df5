* lvldn: 2.5 V to 1.2 V level shifter
.subckt lvldn in out vddd vss
xn1 inb in vss vss sg13_hv_nmos w=1u l=0.45u ; hv inverter on vddd: threshold ~0.55 V, minimum hv sizes
xp1 inb in vddd vddd sg13_hv_pmos w=3u l=0.4u ; 3x the NMOS: hv PMOS at Vsg 1.2 V is weak (mos_sg13_hv_pmos_L0.4_tt_27.csv)
xn2 out inb vss vss sg13_lv_nmos w=1u l=0.13u ; lv output inverter
xp2 out inb vddd vddd sg13_lv_pmos w=2u l=0.13u ; 2x the NMOS
.ends lvldn
