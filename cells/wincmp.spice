* wincmp: V_CTRL window comparators
.subckt wincmp vctrl v_lo v_hi ib vc_lo vc_hi vdda vddd vss

* --- bias lines
xbd ib ib vss vss sg13_hv_nmos w=16u l=2u ; diode, 20 uA at gm/ID 8, Vgs 0.82 V (mos_sg13_hv_nmos_L2_tt_27.csv)
xbn bp ib vss vss sg13_hv_nmos w=8u l=2u ; 10 uA into the PMOS diode
xbp bp bp vdda vdda sg13_hv_pmos w=14u l=2u ; PMOS diode, 10 uA at gm/ID 6, Vsg 0.96 V (mos_sg13_hv_pmos_L2_tt_27.csv)

* --- low comparator: PMOS pair, NMOS mirror, NMOS common source
xlt lt bp vdda vdda sg13_hv_pmos w=14u l=2u ; 10 uA tail
xla la vctrl lt vdda sg13_hv_pmos w=15u l=0.8u ; 5 uA at gm/ID 12, Vsg 0.74 V (mos_sg13_hv_pmos_L0.8_tt_27.csv)
xlb lo1 v_lo lt vdda sg13_hv_pmos w=15u l=0.8u ; equal to xla
xlm1 la la vss vss sg13_hv_nmos w=4u l=2u ; 5 uA at gm/ID 8 (mos_sg13_hv_nmos_L2_tt_27.csv)
xlm2 lo1 la vss vss sg13_hv_nmos w=4u l=2u ; mirror: lo1 falls when vctrl < v_lo
xlcs lo2 lo1 vss vss sg13_hv_nmos w=8u l=2u ; second stage, 10 uA at the mirror's density
xlld lo2 bp vdda vdda sg13_hv_pmos w=14u l=2u ; 10 uA load: lo2 high when vctrl < v_lo
xlds lo2 vc_lo vddd vss lvldn

* --- high comparator: NMOS pair, PMOS mirror, PMOS common source
xht ht ib vss vss sg13_hv_nmos w=8u l=2u ; 10 uA tail
xha ha vctrl ht vss sg13_hv_nmos w=5u l=0.9u ; 5 uA at gm/ID 12, Vgs 0.74 V (mos_sg13_hv_nmos_L0.9_tt_27.csv)
xhb ho1 v_hi ht vss sg13_hv_nmos w=5u l=0.9u ; equal to xha
xhm1 ha ha vdda vdda sg13_hv_pmos w=7u l=2u ; 5 uA at gm/ID 6 (mos_sg13_hv_pmos_L2_tt_27.csv)
xhm2 ho1 ha vdda vdda sg13_hv_pmos w=7u l=2u ; mirror: ho1 rises when vctrl > v_hi
xhcs ho2 ho1 vdda vdda sg13_hv_pmos w=14u l=2u ; second stage, 10 uA at the mirror's density
xhld ho2 ib vss vss sg13_hv_nmos w=8u l=2u ; 10 uA sink: ho2 low when vctrl > v_hi
xhin ho3 ho2 vss vss sg13_hv_nmos w=1u l=0.45u ; inverter: ho3 high when vctrl > v_hi
xhip ho3 ho2 vdda vdda sg13_hv_pmos w=2u l=0.4u ; 2x the NMOS
xhds ho3 vc_hi vddd vss lvldn
.ends wincmp
