* sampler_dummy: the mode sampler's converter input on one array output, output unused
.subckt sampler_dummy in vddd vss
* --- replica and input coupling, as sampler_cv's
xmr vb vb vss vss sg13_lv_nmos w=0.5u l=0.13u ; as sampler_cv's xmr: vb = V*
xpr vb vss vddd vddd sg13_lv_pmos w=0.28u l=0.5u ; as sampler_cv's xpr
xcc g1 in cap_cmim w=4u l=4u ; as sampler_cv's xcc: 24 fF
xrb vb g1 vss rhigh w=0.5u l=12u ; as sampler_cv's xrb: ~39 kOhm
* --- stages 1 to 3: the Miller load on g1, as sampler_cv's
xm1 d1 g1 vss vss sg13_lv_nmos w=0.5u l=0.13u ; as sampler_cv's xm1
xpl1 d1 vss vddd vddd sg13_lv_pmos w=0.28u l=0.5u ; as sampler_cv's xpl1
xm2 d2 d1 vss vss sg13_lv_nmos w=0.5u l=0.13u ; as sampler_cv's xm2
xpl2 d2 vss vddd vddd sg13_lv_pmos w=0.28u l=0.5u ; as sampler_cv's xpl2
xm3 d3 d2 vss vss sg13_lv_nmos w=1u l=0.13u ; as sampler_cv's xm3: d2's load
xpl3 d3 vss vddd vddd sg13_lv_pmos w=0.28u l=0.5u ; a third of sampler_cv's xpl3: d3 drives nothing here
.ends sampler_dummy
