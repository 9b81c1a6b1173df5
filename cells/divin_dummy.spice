* divin_dummy: divin's input load on one array output pair, outputs unused
.subckt divin_dummy inp inn ib vdda vss
* --- AC coupling, input bias and input followers, as divin's
xcc1 inp bp cap_cmim w=4.5u l=4.5u ; as divin's xcc1: 30 fF
xcc2 inn bn cap_cmim w=4.5u l=4.5u ; as divin's xcc2
xrb1 vbb bp vss rhigh w=0.5u l=15u ; as divin's xrb1: ~50 kOhm
xrb2 vbb bn vss rhigh w=0.5u l=15u ; as divin's xrb2
xrv vdda vbb vss rppd w=0.5u l=24u ; as divin's xrv: vbb = vdda - 0.25 V
xmv vbb ib vss vss sg13_hv_nmos w=4u l=0.45u m=1 ; as divin's xmv: 20 uA from divin's diode on ib
xqi1 vdda bp fp vss npn13G2 Nx=1 ; as divin's xqi1
xqi2 vdda bn fn vss npn13G2 Nx=1 ; as divin's xqi2
xmi1 fp ib vss vss sg13_hv_nmos w=4u l=0.45u m=2 ; as divin's xmi1: 40 uA
xmi2 fn ib vss vss sg13_hv_nmos w=4u l=0.45u m=2 ; as divin's xmi2
* --- the followers' load: divin's pair at a fifth of its tail
xq1 cn fp e vss npn13G2 Nx=1 ; as divin's xq1, 20 uA at balance
xq2 cp fn e vss npn13G2 Nx=1 ; as divin's xq2
xrl1 vdda cn vss rppd w=1u l=27.5u ; 5x divin's 1.5 kOhm: its 0.3 V swing and gain at a fifth of the current
xrl2 vdda cp vss rppd w=1u l=27.5u ; matched to xrl1
xmt e ib vss vss sg13_hv_nmos w=4u l=0.45u m=2 ; tail 40 uA, a fifth of divin's xmt
.ends divin_dummy
