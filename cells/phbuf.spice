* phbuf: CML to 1.2 V CMOS phase buffer, one per array output, each into the picker load (30 fF).
* Tamsel architecture, Blocks and ports; specification, Definitions: Picker load.
*
* The array's outputs swing ~0.9 to 1.1 V on each side around a common mode that moves from
* ~1.0 V (ss, -40 C) to ~1.4 V (ff, 125 C) with V_BE and the supply; no DC-coupled 1.2 V stage
* can steer on that input at every corner (an NMOS pair's tail node rides at the input's high
* level less V_GS, which leaves the 1.2 V loads no headroom at ss and ff). So the buffer takes
* the input through a MIM capacitor onto an inverter that a feedback resistor holds at its own
* switching point, and three inverters at fan-out ~2 give the clock. No bias is needed.
*
* out = NOT inn after three inversions, i.e. out is in phase with inp: out rises at the rising
* crossing of inp - inn. Only inn is loaded (one input stage, phbuf_cin_ff); inp and vdda are
* not connected inside. In the top netlist every array output is the inn of exactly one
* buffer (phbuf k takes ph(k+15) as inn, phbuf k+15 takes ph k), so the 30 outputs see equal loads.
*
* Sizes from build/tables/ (make tables): lv devices at L = 0.13 um, |vds| = 0.4 V.
.subckt phbuf inp inn out vdda vddd vss
* Input coupling: 3.5 x 3.5 um of MIM (~18 fF at 1.5 fF/um2) against ~4 fF at node b (I1's gate
* and the resistor's end) passes ~0.8 of the input swing to b, which switches I1 fully at every
* corner. The bottom plate (MINUS) faces inn, where the array's follower drives its substrate
* capacitance; the top plate faces the high-impedance node b.
xcc b inn cap_cmim w=3.5u l=3.5u ; 18 fF against ~4 fF at b (I1: 2.1 um at Cgg/W 1.65 fF/um near vgs 0.6 V, mos_sg13_lv_nmos_L0.13_tt_27.csv): ~0.8 of the swing reaches b
* DC restore: b settles at I1's switching point through rfb; with 18 fF + 4 fF it is a high-pass
* at ~180 MHz (tau ~0.9 ns), far below 2.5 GHz, and settles within ~4 ns of the array starting.
* rhigh at its narrowest keeps its own capacitance (~0.6 fF an end at 12 um) off b and b1.
xrfb b1 b vss rhigh w=0.5u l=12u ; ~39 kOhm at 1360 Ohm/sq: tau = 39k x 22 fF = 0.9 ns; ~0.6 fF an end (kit rhigh model, scratch .ac)
* I1: its gate is most of node b (the input load). At ss -40 C (vdd_logic 1.14 V against
* |Vt| ~0.49 + 0.52 V) a 0.5/1.1 um I1 left the duty cycle at 60 % and collapsed the output when
* its PMOS was made 25 % weaker (doc/failures.md); at 0.7/1.4 um a +-20 % change of Wp/Wn moves
* the duty by -5 to +4 % there (scratch runs), room for mismatch of the trip point.
xn1 b1 b vss vss sg13_lv_nmos w=0.7u l=0.13u ; 19 uA at vgs 0.6 V (27.3 A/m, mos_sg13_lv_nmos_L0.13_tt_27.csv); strong enough at ss -40 C that the trip point's mismatch moves the duty by a few % only
xp1 b1 b vddd vddd sg13_lv_pmos w=1.4u l=0.13u ; Wp/Wn 2.0: 16 uA at vsg 0.6 V (11.5 A/m, mos_sg13_lv_pmos_L0.13_tt_27.csv), trip just under mid-rail, which centres the duty at ss -40 C
* I2: fan-out 1.8 from I1 and 2.1 into I3: at ss the FO4 delay is 85 to 93 ps (inv_ss_-40.csv,
* inv_ss_125.csv), too slow for a full swing inside the 200 ps half period; fan-out ~2 halves it.
xn2 b2 b1 vss vss sg13_lv_nmos w=1.2u l=0.13u ; fan-out 1.8 from I1; FO4 85-93 ps at ss (inv_ss_-40.csv) needs fan-out ~2 for a full swing in 200 ps
xp2 b2 b1 vddd vddd sg13_lv_pmos w=2.64u l=0.13u ; Wp/Wn 2.2: equal pull-up and pull-down at full drive is 2.8 (381 against 136 A/m at 1.2 V, mos_sg13_lv_*_L0.13_tt_27.csv); 2.2 saves gate load
* I3: the output stage into 30 fF plus its own ~5 fF: 2.5 um of NMOS gives ~0.95 mA at full drive
* (381 A/m at vgs 1.2 V, tt); the 20-80 % edges come out at ~40 ps at tt and ~75 ps at ss -40 C
* (bench outputs), inside a quarter period.
xn3 out b2 vss vss sg13_lv_nmos w=2.5u l=0.13u ; 0.95 mA at vgs 1.2 V (381 A/m, mos_sg13_lv_nmos_L0.13_tt_27.csv; 300 A/m at ss -40 C): 35 fF x 1.2 V in ~45 ps
xp3 out b2 vddd vddd sg13_lv_pmos w=5.5u l=0.13u ; Wp/Wn 2.2: 0.75 mA at vsg 1.2 V (136 A/m, mos_sg13_lv_pmos_L0.13_tt_27.csv)
.ends phbuf
