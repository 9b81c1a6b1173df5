* vhold: V_CTRL hold and window thresholds
.subckt vhold hold hold_sel0 hold_sel1 ib vctrl vc1 v_lo v_hi vdda vddd vss

* --- 1.2 V controls to 2.5 V, and their complements
xls0 hold_sel0 s0 vdda vddd vss lvlup
xls1 hold_sel1 s1 vdda vddd vss lvlup
xlsh hold h vdda vddd vss lvlup
xs0n s0b s0 vss vss sg13_hv_nmos w=1u l=0.45u ; logic inverter, minimum hv sizes
xs0p s0b s0 vdda vdda sg13_hv_pmos w=2u l=0.4u ; 2x the NMOS for a mid-rail threshold
xs1n s1b s1 vss vss sg13_hv_nmos w=1u l=0.45u ; logic inverter
xs1p s1b s1 vdda vdda sg13_hv_pmos w=2u l=0.4u ; 2x the NMOS
xhn hb h vss vss sg13_hv_nmos w=1u l=0.45u ; logic inverter
xhp hb h vdda vdda sg13_hv_pmos w=2u l=0.4u ; 2x the NMOS

* --- the string: 50 units of ~4 kOhm (rppd w=1u l=15u), 12.5 uA at 2.5 V
xr1 vss v_lo vss rppd w=1u l=255u ; 17 units: v_lo = 0.34 vdda
xr2 v_lo va vss rppd w=1u l=60u ; 4 units: V_A = 0.42 vdda
xr3 va vmid vss rppd w=1u l=60u ; 4 units: V_MID = 0.50 vdda
xr4 vmid vb vss rppd w=1u l=60u ; 4 units: V_B = 0.58 vdda
xr5 vb v_hi vss rppd w=1u l=60u ; 4 units: v_hi = 0.66 vdda
xr6 v_hi vdda vss rppd w=1u l=255u ; 17 units

* --- level select: two levels of transmission gates, no DC current through them
xm0n m0 s0b vmid vss sg13_hv_nmos w=1u l=0.45u ; sel0=0: V_MID
xm0p m0 s0 vmid vdda sg13_hv_pmos w=2u l=0.4u ; PMOS half of the gate: passes 1.05 to 1.45 V at every corner
xm1n m0 s0 va vss sg13_hv_nmos w=1u l=0.45u ; sel0=1: V_A
xm1p m0 s0b va vdda sg13_hv_pmos w=2u l=0.4u ; PMOS half
xm2n m1 s0b vb vss sg13_hv_nmos w=1u l=0.45u ; sel0=0: V_B
xm2p m1 s0 vb vdda sg13_hv_pmos w=2u l=0.4u ; PMOS half
xm3n m1 s0 vmid vss sg13_hv_nmos w=1u l=0.45u ; sel0=1: V_MID
xm3p m1 s0b vmid vdda sg13_hv_pmos w=2u l=0.4u ; PMOS half
xm4n vsel s1b m0 vss sg13_hv_nmos w=1u l=0.45u ; sel1=0: m0
xm4p vsel s1 m0 vdda sg13_hv_pmos w=2u l=0.4u ; PMOS half
xm5n vsel s1 m1 vss sg13_hv_nmos w=1u l=0.45u ; sel1=1: m1
xm5p vsel s1b m1 vdda sg13_hv_pmos w=2u l=0.4u ; PMOS half

* --- bias: 20 uA in, gated by hold
xbd ib ib vss vss sg13_hv_nmos w=16u l=2u ; diode, 20 uA at gm/ID 8, Vgs 0.82 V (mos_sg13_hv_nmos_L2_tt_27.csv)
xbg1 ib h nb vss sg13_hv_nmos w=4u l=0.45u ; pass gate: nb follows ib while hold is high
xbg2 nb hb vss vss sg13_hv_nmos w=2u l=0.45u ; hold low: nb to vss, the buffer's sinks off

* --- buffer: NMOS pair (inputs 1.05 to 1.45 V), PMOS mirror, PMOS common-source second stage
xt tail nb vss vss sg13_hv_nmos w=16u l=2u m=2 ; 40 uA tail, 2x the diode
xi1 d1 vctrl tail vss sg13_hv_nmos w=20u l=0.9u ; feedback from vctrl itself, past the switch: its ~1.5 kOhm drops nothing; 20 uA at gm/ID 12, Vgs 0.74 V (mos_sg13_hv_nmos_L0.9_tt_27.csv)
xi2 o1 vsel tail vss sg13_hv_nmos w=20u l=0.9u ; equal to xi1; the held level
xl1 d1 d1 vdda vdda sg13_hv_pmos w=28u l=2u ; 20 uA at gm/ID 6, Vsg 0.96 V, gds/ID 0.011 (mos_sg13_hv_pmos_L2_tt_27.csv)
xl2 o1 d1 vdda vdda sg13_hv_pmos w=28u l=2u ; mirror: o1 ~vdda - 0.96 V
xo vh o1 vdda vdda sg13_hv_pmos w=87u l=0.8u ; 160 uA at gm/ID 6, Vsg 0.94 V like xl1 (mos_sg13_hv_pmos_L0.8_tt_27.csv): no systematic offset
xsk vh nb vss vss sg13_hv_nmos w=16u l=2u m=8 ; 160 uA sink: pulls C through RH at up to ~0.4 V / 3 kOhm
xoff1 o1 h vdda vdda sg13_hv_pmos w=2u l=0.4u ; hold low: second stage off
xoff2 vh hb vss vss sg13_hv_nmos w=2u l=0.45u ; hold low: output to vss
xrz o1 cz vss rppd w=1u l=8u ; Rz ~2 kOhm: moves the Miller zero into the left half plane
xcc cz vh cap_cmim w=26u l=26u ; Cc ~1 pF Miller capacitor

* --- the hold switches
xsvn vctrl h vh vss sg13_hv_nmos w=4u l=0.45u ; TG to vctrl, ~1 kOhm at 1.25 V
xsvp vctrl hb vh vdda sg13_hv_pmos w=8u l=0.4u ; PMOS half
xscn c1s h vh vss sg13_hv_nmos w=4u l=0.45u ; TG to vc1
xscp c1s hb vh vdda sg13_hv_pmos w=8u l=0.4u ; PMOS half
xrh c1s vc1 vss rppd w=2u l=46u ; RH ~6 kOhm in series with C1's hold
.ends vhold
