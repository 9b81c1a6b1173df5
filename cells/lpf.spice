* lpf: second-order loop filter
.subckt lpf vctrl vc1 vss
xr vctrl vc1 vss rppd w=2u l=46u ; 23 squares at ~260 Ohm/sq: ~6.0 kOhm
xc1a vc1 vss cap_cmim w=89.5u l=89.5u ; ~12 pF, a quarter of C1
xc1b vc1 vss cap_cmim w=89.5u l=89.5u ; ~12 pF
xc1c vc1 vss cap_cmim w=89.5u l=89.5u ; ~12 pF
xc1d vc1 vss cap_cmim w=89.5u l=89.5u ; ~12 pF
xc2 vctrl vss cap_cmim w=32.6u l=32.6u ; C2 ~1.6 pF: C1/C2 ~30 (R2)
.ends lpf
