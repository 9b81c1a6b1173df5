* lvlup: 1.2 V to 2.5 V level shifter for control bits
.subckt lvlup in out vdda vddd vss
xi1 inb in vss vss sg13_lv_nmos w=2u l=0.13u ; lv inverter, drives xn2 and xi3
xi2 inb in vddd vddd sg13_lv_pmos w=4u l=0.13u ; 2x the NMOS for a mid-rail threshold
xi3 inbb inb vss vss sg13_lv_nmos w=3u l=0.13u ; second lv inverter, drives the 6 um xn1
xi4 inbb inb vddd vddd sg13_lv_pmos w=6u l=0.13u ; 2x the NMOS
xn1 ob inbb vss vss sg13_hv_nmos w=10u l=0.45u ; in high: ob down; ~40 A/m at Vgs 1.2 V, 240 uA (mos_sg13_hv_nmos_L0.45_tt_27.csv)
xn2 o inb vss vss sg13_hv_nmos w=10u l=0.45u ; in low: o down; equal to xn1
xp1 ob o vdda vdda sg13_hv_pmos w=0.8u l=0.5u ; cross-coupled load, ~10x weaker than xn1: a 150 ps input pulse pulls ob through the next threshold at ss (simulated)
xp2 o ob vdda vdda sg13_hv_pmos w=0.8u l=0.5u ; equal to xp1
xo1 ox ob vss vss sg13_hv_nmos w=0.4u l=0.45u ; first inverter, threshold high (PMOS 2.5x) to catch ob falling early
xo2 ox ob vdda vdda sg13_hv_pmos w=1.6u l=0.4u ; 2.5x the NMOS
xo3 oy ox vss vss sg13_hv_nmos w=1u l=0.45u ; second inverter
xo4 oy ox vdda vdda sg13_hv_pmos w=2u l=0.4u ; 2x the NMOS
xo5 out oy vss vss sg13_hv_nmos w=2u l=0.45u ; output driver
xo6 out oy vdda vdda sg13_hv_pmos w=4u l=0.4u ; 2x the NMOS
.ends lvlup
