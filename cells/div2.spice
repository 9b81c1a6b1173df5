* div2: HBT CML master-slave divide-by-two
.subckt div2 ckp ckn qp qn ib vdda vss
* --- master latch: tracks while ckp is high
xqmc1 mt ckp em vss npn13G2 Nx=1 ; clock pair: 0.24 mA, fT ~190 GHz (npn_tt_27.csv, 164 GHz at 0.2 mA, 223 GHz at 0.3 mA)
xqmc2 mh ckn em vss npn13G2 Nx=1 ; matched to xqmc1
xqmd1 mn sn mt vss npn13G2 Nx=1 ; track pair, inputs crossed from the slave (the divide)
xqmd2 mp sp mt vss npn13G2 Nx=1 ; matched to xqmd1
xqmh1 mn mp mh vss npn13G2 Nx=1 ; hold pair: loop gain gm R = (0.12 mA / 26 mV) x 1.25 kOhm = 5.8 at balance
xqmh2 mp mn mh vss npn13G2 Nx=1 ; matched to xqmh1
xrm1 vdda mp vss rppd w=1u l=4.6u ; 1.25 kOhm (rppd 1.10 kOhm at w=1u l=4u measured, ~260 Ohm/um): 0.3 V swing at 0.24 mA
xrm2 vdda mn vss rppd w=1u l=4.6u ; matched to xrm1
xmtm em ib vss vss sg13_hv_nmos w=4u l=0.45u m=12 ; tail 0.24 mA = 12 x 20 uA; Vov 0.18 V against >= 0.55 V of headroom
* --- slave latch: tracks while ckn is high
xqsc1 st ckn es vss npn13G2 Nx=1 ; clock pair, as the master's
xqsc2 sh ckp es vss npn13G2 Nx=1 ; matched to xqsc1
xqsd1 sn mp st vss npn13G2 Nx=1 ; track pair, fed from the master's collectors
xqsd2 sp mn st vss npn13G2 Nx=1 ; matched to xqsd1
xqsh1 sn sp sh vss npn13G2 Nx=1 ; hold pair, as the master's
xqsh2 sp sn sh vss npn13G2 Nx=1 ; matched to xqsh1
xrs1 vdda sp vss rppd w=1u l=4.6u ; 1.25 kOhm, as the master's loads
xrs2 vdda sn vss rppd w=1u l=4.6u ; matched to xrs1
xmts es ib vss vss sg13_hv_nmos w=4u l=0.45u m=12 ; tail 0.24 mA, as the master's
* --- emitter followers: the next stage's clock level
xqf1 vdda sp qp vss npn13G2 Nx=1 ; 80 uA: V_BE 0.78 V (npn_tt_27.csv)
xqf2 vdda sn qn vss npn13G2 Nx=1 ; matched to xqf1
xmf1 qp ib vss vss sg13_hv_nmos w=4u l=0.45u m=4 ; 80 uA: 20 fF at 4 V/ns, 0.3 V in 75 ps (half rate: 220 ps half period at 4.5 GHz in)
xmf2 qn ib vss vss sg13_hv_nmos w=4u l=0.45u m=4 ; matched to xmf1
* --- reference
xm0 ib ib vss vss sg13_hv_nmos w=4u l=0.45u m=1 ; diode for the 20 uA reference: 5 A/m, Vgs 0.81 V at tt (mos_sg13_hv_nmos_L0.45_tt_27.csv)
.ends div2
