* phbuf: array output to 1.2 V CMOS phase buffer, one per array output, each into the picker
* load (30 fF). Tamsel architecture, Blocks and ports; specification, Definitions: Picker load.
*
* The array as built swings only 0.14 to 0.36 V peak to peak a side, nearly sinusoidal, around
* vdda - 0.2 V - V_BE (Tamsel VCO design notes, For the other groups). A CMOS inverter held at
* its own switching point has almost no gain at 2.5 GHz on that: at ss -40 C (1.14 V against
* thresholds of 0.49 + 0.52 V) both its devices sit near threshold (fT 11 and 5 GHz at 0.57 V,
* mos_sg13_lv_*_L0.13_ss_-40.csv) and the old input stage gave ~1x (Design failures, outputs).
* So the buffer first amplifies with three lv NMOS common-source stages at ~20 A/m (fT ~20 to
* 25 GHz, mos_sg13_lv_nmos_L0.13_ss_-40.csv, _tt_27.csv), then AC-couples the ~0.7 to 0.9 V they
* give onto a self-biased inverter and two inverters to the 30 fF, as the old buffer did with
* the plan's 0.9 V input.
*
* Loads: each NMOS stage's load is a PMOS with its gate on vss. At |Vgs| = vdd and |Vds| ~0.4 V
* its current per width is 27 A/m (ss 125 C) to 49 A/m (ff -40 C) (mos_sg13_lv_pmos_L0.5_*.csv):
* the stage currents move ~1.8x over corners and temperature, where rhigh loads moved them 3.2x
* (rhigh itself spans 2.4x, wcs -40 C to bcs 125 C, scratch .op) and took the buffer from too
* little gain at ss to 0.6 mW at ff.
*
* DC: every NMOS stage runs at the same current density, so each drain sits at the voltage V*
* at which an NMOS carries its PMOS load's current with gate = drain; the replica (xmr, xpr)
* makes V* on vb and holds the first gate there through xrb. Stage k+1's gate is stage k's
* drain at V*, so the chain is DC-coupled with no drift between stages (DC gain per stage ~3 to
* 7, set by matching; mismatch is not yet run: outputs design notes, phbuf, Open).
*
* Single-ended on inp: out = inp after six inversions (three stages, three inverters), in phase
* with inp - inn, rising at its rising crossing (the self-bias of the first inverter centres the
* decision on the mean of the sinusoid, which is the differential crossing for a balanced pair).
* inn and vdda are not connected inside. A differential input (both sides amplified and combined)
* doubles the front end, ~0.15 mW more at ff, which the 0.4 mW budget does not hold.
* In the top netlist each array output is the inp of exactly one buffer (phbuf k takes ph k, phbuf
* k+15 takes ph k+15), so the 30 outputs see equal loads.
*
* Input load 1.87 to 2.38 fF (bench outputs, phbuf_cin_ff). Delay 232 ps (ff -40 C) to 398 ps (ss 125 C).
.subckt phbuf inp inn out vdda vddd vss
* --- replica: vb = V*, the drain (= gate) voltage of a stage at its load's current
xmr vb vb vss vss sg13_lv_nmos w=0.5u l=0.13u ; copy of xm1 (same W, same load): vb = V*, 0.63 V (ss 125 C) to 0.73 V (ss -40 C)
xpr vb vss vddd vddd sg13_lv_pmos w=0.28u l=0.5u ; copy of xpl1: ~10 uA (35 A/m at |Vgs| 1.14 to 1.2 V, |Vds| 0.4 V, mos_sg13_lv_pmos_L0.5_tt_27.csv)
* --- input coupling and first-gate bias
xcc g1 inp cap_cmim w=4u l=4u ; 24 fF (1.5 fF/um2) against ~1.5 fF at g1 (xm1's gate, xrb's end): ~0.94 of the input swing reaches g1; bottom plate (MINUS) on inp, the follower's low-impedance node
xrb vb g1 vss rhigh w=0.5u l=12u ; ~39 kOhm (rhigh 32.7 kOhm at l=10u, scratch .op): tau 39k x 26 fF ~1 ns; 15x the 2.65 kOhm of xcc at 2.5 GHz, so it shunts ~6 % of the swing
* --- three NMOS common-source stages, PMOS loads with gates on vss
* stage 1 and 2: 0.5 um at 7.7 to 13.7 uA is 15 to 27 A/m: fT ~20 to 25 GHz and gm/ID ~10
* (mos_sg13_lv_nmos_L0.13_ss_-40.csv, _tt_27.csv); gain ~2.3 a stage at 2.5 GHz (scratch runs)
xm1 d1 g1 vss vss sg13_lv_nmos w=0.5u l=0.13u ; 0.13 V pp at g1 to ~0.3 V pp at d1 (ss -40 C, scratch runs): gm ~100 uS at 10 uA (gm/ID ~10) against ~3 fF on d1
xpl1 d1 vss vddd vddd sg13_lv_pmos w=0.28u l=0.5u ; load: ~10 uA at tt (35 A/m, mos_sg13_lv_pmos_L0.5_tt_27.csv), 13.6 uA at ff -40 C (49 A/m, _ff_-40.csv), 7.7 uA at ss 125 C (27 A/m, _ss_125.csv); L 0.5 um for output resistance
xm2 d2 d1 vss vss sg13_lv_nmos w=0.5u l=0.13u ; as xm1, gate at V* from d1: ~0.3 to ~0.75 V pp
xpl2 d2 vss vddd vddd sg13_lv_pmos w=0.28u l=0.5u ; as xpl1
* stage 3 drives xc4 (~15 fF in series with I4's ~4 fF): twice the width and ~2.9x the load
* current, so its rise through the PMOS keeps up with 2.5 GHz (~0.7 to 0.9 V pp on d3)
xm3 d3 d2 vss vss sg13_lv_nmos w=1u l=0.13u ; 2x xm1: pulls d3 down hard on the ~0.75 V pp from d2
xpl3 d3 vss vddd vddd sg13_lv_pmos w=0.8u l=0.5u ; ~28 uA at tt (35 A/m): pulls d3 up through xc4's load at ~4 V/ns; ~2.9x xpl1, so d3's DC sits above V* (it is AC-coupled on)
* --- AC coupling onto a self-biased inverter, then two inverters to the picker load
xc4 b4 d3 cap_cmim w=3.5u l=3.5u ; 18 fF against ~4 fF at b4 (I4's gates, xrf4's end): ~0.8 of d3's swing reaches b4; bottom plate on d3
xrf4 o4 b4 vss rhigh w=0.5u l=12u ; ~39 kOhm from I4's output holds b4 at I4's switching point: tau 39k x 22 fF ~0.9 ns (as the old buffer's)
* I4: at ss -40 C a 0.5/1.1 um I1 left 60 % duty in the old buffer (Design failures); 0.6/1.4
* takes ~0.6 V pp at b4 to ~0.8 V pp at ss 125 C; larger ones cost crowbar current at ff
xn4 o4 b4 vss vss sg13_lv_nmos w=0.6u l=0.13u ; 16 uA at vgs 0.6 V (27.3 A/m, mos_sg13_lv_nmos_L0.13_tt_27.csv)
xp4 o4 b4 vddd vddd sg13_lv_pmos w=1.4u l=0.13u ; Wp/Wn 2.3: 16 uA at vsg 0.6 V (11.5 A/m, mos_sg13_lv_pmos_L0.13_tt_27.csv), trip near mid-rail
* I5, I6: fan-out ~1.4 and ~2.1; the FO4 delay at ss is 81 to 94 ps (inv_ss_-40.csv, inv_ss_125.csv),
* so the stages stay below FO4 to swing fully inside the 200 ps half period
xn5 o5 o4 vss vss sg13_lv_nmos w=0.8u l=0.13u ; fan-out 1.3 from I4
xp5 o5 o4 vddd vddd sg13_lv_pmos w=1.8u l=0.13u ; Wp/Wn 2.25 as I4
* I6: 1.6 um of NMOS gives ~0.6 mA at full drive (381 A/m at 1.2 V, tt; ~300 A/m at ss -40 C):
* 20-80 % edges of ~40 ps at tt and ~80 ps at ss 125 C into 30 fF plus its own ~4 fF (bench)
xn6 out o5 vss vss sg13_lv_nmos w=1.6u l=0.13u ; 0.6 mA at vgs 1.2 V (381 A/m, mos_sg13_lv_nmos_L0.13_tt_27.csv): 34 fF x 0.72 V in ~40 ps
xp6 out o5 vddd vddd sg13_lv_pmos w=3.5u l=0.13u ; Wp/Wn 2.2: 0.48 mA at vsg 1.2 V (136 A/m, mos_sg13_lv_pmos_L0.13_tt_27.csv)
.ends phbuf
