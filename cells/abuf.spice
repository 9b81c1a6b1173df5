* abuf: one differential buffer of Tamsel's oscillator array
.subckt abuf inp inn cp cn lp ln outp outn vbp vbn vdda vss
* --- ring pair and coupling pair (equal strength, shared emitter node e)
xq1 ln inp e vss npn13G2 Nx=1 ; Nx=1: 0.15 mA a side at the crossing, fT 1.5e11 Hz, 0.8 fF cbeo (npn_tt_27.csv, 0.805 V row)
xq2 lp inn e vss npn13G2 Nx=1 ; as xq1
xq3 ln cp e vss npn13G2 Nx=1 ; coupling pair as large as the ring pair: mode -2 has the least gain need (doc/design/vco.md)
xq4 lp cn e vss npn13G2 Nx=1 ; as xq3
* --- tail: hv NMOS because e sits at 1.9 V when the ring is off at 2.625 V
xmt e vbn et vss sg13_hv_nmos w=16u l=0.45u ng=2 ; 0.30 mA at 19 A/m, Vgs 1.0 V, gm/ID 5.2, vdsat ~0.3 V against >=0.9 V of Vds (mos_sg13_hv_nmos_L0.45_tt_27.csv); short L keeps the ring's gate line at ~0.25 pF
xrt et vss vss rppd w=2u l=7.7u ; 1 kOhm, 0.2 V at 0.2 mA (gm R ~1.4, mos_sg13_hv_nmos_L0.45_tt_27.csv): the tail diode and the replica's tail in the same ratio, so their flicker reaches the line ~2.4 times weaker
* --- symmetric loads: biased device sets the resistance in triode at V_sd <= V_sw
xmb1 lp vbp vdda vdda sg13_hv_pmos w=12u l=0.4u ; 0.30 mA at V_sd 0.4 V in triode needs V_sg ~1.45 V (25 A/m at |vds| 0.6, mos_sg13_hv_pmos_L0.4_tt_27.csv): overdrive ~0.8 V >> V_sw keeps it near a resistor (less drift, loop gain and swing error); 12u leaves vbp >= 0.3 V at the top band, V_HI, ss 125 C (at 10u the swing loop ran out there); 5.6 fF of drain
xmd1 lp lp vdda vdda sg13_hv_pmos w=2u l=0.4u ; diode: V_sg <= V_sw 0.4 V < |Vt| 0.46..0.74 V, so it passes <1 % of the tail; 2.6 fF of gate (1.3 fF/um); clamps lp if the tail outruns the load
xmb2 ln vbp vdda vdda sg13_hv_pmos w=12u l=0.4u ; as xmb1
xmd2 ln ln vdda vdda sg13_hv_pmos w=2u l=0.4u ; as xmd1
* --- emitter followers to the phase buffers, sinks on the tail line (0.6 of the tail)
xqf1 vdda lp outp vss npn13G2 Nx=1 ; 0.19 mA at 0.30 mA tail, fT ~0.15 THz (npn_tt_27.csv): the output (10 fF wire, a phase buffer, ~5 fF of its own) never takes more than half the sink (slew margin >= 2 measured); V_ce <= V_be + V_sw < 1.4 V < BV_CEO 1.6 V
xqf2 vdda ln outn vss npn13G2 Nx=1 ; as xqf1
xmf1 outp vbn f1 vss sg13_hv_nmos w=10u l=0.45u ; 0.625 x tail width: 0.19 mA at 19 A/m (mos_sg13_hv_nmos_L0.45_tt_27.csv); Vds >= 0.65 V at ss 125 C; sees 1.9 V with the ring off, hv
xrf1 f1 vss vss rppd w=2u l=12.3u ; 1.6 kOhm, xrt / 0.625: the sink keeps its share of the tail
xmf2 outn vbn f2 vss sg13_hv_nmos w=10u l=0.45u ; as xmf1
xrf2 f2 vss vss rppd w=2u l=12.3u ; as xrf1
.ends abuf
