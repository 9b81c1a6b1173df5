* divin: feedback-path input stage, AC-coupled HBT followers and pair
.subckt divin inp inn outp outn ib vdda vss
* --- AC coupling, input bias and input followers
xcc1 inp bp cap_cmim w=4.5u l=4.5u ; 30 fF at 1.5 fF/um2: against the follower's ~3 fF keeps ~90 % of the swing, and in series with it presents ~3 fF to the array
xcc2 inn bn cap_cmim w=4.5u l=4.5u ; matched to xcc1
xrb1 vbb bp vss rhigh w=0.5u l=15u ; ~50 kOhm (rhigh 32.7 kOhm at l=10u measured): high-pass at 1/(2pi 50k 33f) = 96 MHz, far below 1.5 GHz; base current 0.1 uA drops 5 mV
xrb2 vbb bn vss rhigh w=0.5u l=15u ; matched to xrb1
xrv vdda vbb vss rppd w=0.5u l=24u ; 12.5 kOhm (rppd 10.3 kOhm at w=0.5u l=20u measured) x 20 uA: vbb = vdda - 0.25 V
xmv vbb ib vss vss sg13_hv_nmos w=4u l=0.45u m=1 ; 20 uA through xrv, unit device
xqi1 vdda bp fp vss npn13G2 Nx=1 ; input follower at 40 uA: V_BE 0.77 V (npn_tt_27.csv); V_BC peak vbb + 0.42 - vdda = +0.17 V
xqi2 vdda bn fn vss npn13G2 Nx=1 ; matched to xqi1
xmi1 fp ib vss vss sg13_hv_nmos w=4u l=0.45u m=2 ; 40 uA: drives the pair's base (~15 fF with Miller)
xmi2 fn ib vss vss sg13_hv_nmos w=4u l=0.45u m=2 ; matched to xmi1
* --- differential pair with resistor loads
xq1 cn fp e vss npn13G2 Nx=1 ; 0.2 mA: fT 164 GHz (npn_tt_27.csv), gm 3.8 mS at balance
xq2 cp fn e vss npn13G2 Nx=1 ; matched to xq1
xrl1 vdda cn vss rppd w=1u l=5.5u ; 1.5 kOhm (rppd 1.10 kOhm at w=1u l=4u measured): 0.2 mA x 1.5 kOhm = 0.3 V swing; tau ~1.5k x 15 fF = 23 ps
xrl2 vdda cp vss rppd w=1u l=5.5u ; matched to xrl1
xmt e ib vss vss sg13_hv_nmos w=4u l=0.45u m=10 ; tail 0.2 mA = 10 x 20 uA; Vov 0.18 V against >= 0.4 V of headroom
* --- emitter followers: level of the chain, drive the first div2's clock pair
xqf1 vdda cp outp vss npn13G2 Nx=1 ; 0.1 mA: V_BE 0.79 V (npn_tt_27.csv), output 1.71 V high at tt
xqf2 vdda cn outn vss npn13G2 Nx=1 ; matched to xqf1
xmf1 outp ib vss vss sg13_hv_nmos w=4u l=0.45u m=5 ; 0.1 mA: 20 fF at 5 V/ns, 0.3 V in 60 ps (110 ps half period at 4.5 GHz)
xmf2 outn ib vss vss sg13_hv_nmos w=4u l=0.45u m=5 ; matched to xmf1
* --- reference
xm0 ib ib vss vss sg13_hv_nmos w=4u l=0.45u m=1 ; diode for the 20 uA reference: 5 A/m, Vgs 0.81 V at tt (mos_sg13_hv_nmos_L0.45_tt_27.csv)
.ends divin
