* sampler_dummy: the mode sampler's converter input on one array output, output unused
.subckt sampler_dummy in vddd vss
* --- bias: as the sampler's
xpa n1 pb vddd vddd sg13_lv_pmos w=0.3u l=0.13u ; as the sampler's xpa
xna n1 n1 vss vss sg13_lv_nmos w=2u l=2u ; as the sampler's xna
xpb pb pb vddd vddd sg13_lv_pmos w=0.3u l=0.13u ; as the sampler's xpb
xnb pb n1 s vss sg13_lv_nmos w=8u l=2u ; as the sampler's xnb
xrs s vss vss rppd w=0.5u l=90u ; as the sampler's xrs
xst n1 vss vddd vddd sg13_lv_pmos w=0.15u l=10u ; as the sampler's xst
* --- stages 1 to 3: each sets the Miller load of the one before, as sampler_cv's
xcn1 gn1 in cap_cmim w=4.9u l=4.9u ; as sampler_cv's xcn1
xfn1 d1 vss gn1 vddd sg13_lv_pmos w=0.15u l=0.4u ; as sampler_cv's xfn1
xmn1 d1 gn1 vss vss sg13_lv_nmos w=0.6u l=0.13u ; as sampler_cv's xmn1
xcp1 gp1 in cap_cmim w=2.9u l=2.9u ; as sampler_cv's xcp1
xfp1 gp1 vss pb vddd sg13_lv_pmos w=0.15u l=0.4u ; as sampler_cv's xfp1
xmp1 d1 gp1 vddd vddd sg13_lv_pmos w=1.15u l=0.13u ; as sampler_cv's xmp1
xpt1 d1 vss vddd vddd sg13_lv_pmos w=0.22u l=0.78u ; as sampler_cv's xpt1
xcn2 gn2 d1 cap_cmim w=4.2u l=4.2u ; as sampler_cv's xcn2
xfn2 d2 vss gn2 vddd sg13_lv_pmos w=0.15u l=0.4u ; as sampler_cv's xfn2
xmn2 d2 gn2 vss vss sg13_lv_nmos w=0.9u l=0.13u ; as sampler_cv's xmn2
xcp2 gp2 d1 cap_cmim w=3.4u l=3.4u ; as sampler_cv's xcp2
xfp2 gp2 vss pb vddd sg13_lv_pmos w=0.15u l=0.4u ; as sampler_cv's xfp2
xmp2 d2 gp2 vddd vddd sg13_lv_pmos w=1.76u l=0.13u ; as sampler_cv's xmp2
xpt2 d2 vss vddd vddd sg13_lv_pmos w=0.3u l=0.66u ; as sampler_cv's xpt2
xcn3 gn3 d2 cap_cmim w=4.2u l=4.2u ; as sampler_cv's xcn3
xfn3 d3 vss gn3 vddd sg13_lv_pmos w=0.15u l=0.4u ; as sampler_cv's xfn3
xmn3 d3 gn3 vss vss sg13_lv_nmos w=1u l=0.13u ; as sampler_cv's xmn3
xcp3 gp3 d2 cap_cmim w=3.7u l=3.7u ; as sampler_cv's xcp3
xfp3 gp3 vss pb vddd sg13_lv_pmos w=0.15u l=0.4u ; as sampler_cv's xfp3
xmp3 d3 gp3 vddd vddd sg13_lv_pmos w=2.3u l=0.13u ; as sampler_cv's xmp3
xpt3 d3 vss vddd vddd sg13_lv_pmos w=0.3u l=0.5u ; as sampler_cv's xpt3
* --- d3's load: xc4 into I4's gate in sampler_cv
xcl d3 vss cap_cmim w=1.2u l=1.2u ; 2.2 fF: input load within 0.7 % of sampler_cv's at five corner ends (scratch runs); I4 would draw 3 to 63 uA (scratch .op)
.ends sampler_dummy
