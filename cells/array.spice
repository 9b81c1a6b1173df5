* array: 15 abuf in five rings of three, mode -2 closure
.subckt array ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16 ph17 ph18 ph19 ph20 ph21 ph22 ph23 ph24 ph25 ph26 ph27 ph28 ph29 vbp vbn0 vbn1 vbn2 vbn3 vbn4 vdda vss
xb00 l02n l02p l41n l41p l00p l00n ph0 ph15 vbp vbn0 vdda vss abuf ; ring 0 position 0: ring in 02n, coupling in 41n
xb01 l00p l00n l42n l42p l01p l01n ph5 ph20 vbp vbn0 vdda vss abuf ; ring 0 position 1: ring in 00p, coupling in 42n
xb02 l01p l01n l40p l40n l02p l02n ph10 ph25 vbp vbn0 vdda vss abuf ; ring 0 position 2: ring in 01p, coupling in 40p
xb10 l12n l12p l00p l00n l10p l10n ph2 ph17 vbp vbn1 vdda vss abuf ; ring 1 position 0: ring in 12n, coupling in 00p
xb11 l10p l10n l01p l01n l11p l11n ph7 ph22 vbp vbn1 vdda vss abuf ; ring 1 position 1: ring in 10p, coupling in 01p
xb12 l11p l11n l02p l02n l12p l12n ph12 ph27 vbp vbn1 vdda vss abuf ; ring 1 position 2: ring in 11p, coupling in 02p
xb20 l22n l22p l10p l10n l20p l20n ph4 ph19 vbp vbn2 vdda vss abuf ; ring 2 position 0: ring in 22n, coupling in 10p
xb21 l20p l20n l11p l11n l21p l21n ph9 ph24 vbp vbn2 vdda vss abuf ; ring 2 position 1: ring in 20p, coupling in 11p
xb22 l21p l21n l12p l12n l22p l22n ph14 ph29 vbp vbn2 vdda vss abuf ; ring 2 position 2: ring in 21p, coupling in 12p
xb30 l32n l32p l20p l20n l30p l30n ph6 ph21 vbp vbn3 vdda vss abuf ; ring 3 position 0: ring in 32n, coupling in 20p
xb31 l30p l30n l21p l21n l31p l31n ph11 ph26 vbp vbn3 vdda vss abuf ; ring 3 position 1: ring in 30p, coupling in 21p
xb32 l31p l31n l22p l22n l32p l32n ph16 ph1 vbp vbn3 vdda vss abuf ; ring 3 position 2: ring in 31p, coupling in 22p
xb40 l42n l42p l30p l30n l40p l40n ph8 ph23 vbp vbn4 vdda vss abuf ; ring 4 position 0: ring in 42n, coupling in 30p
xb41 l40p l40n l31p l31n l41p l41n ph13 ph28 vbp vbn4 vdda vss abuf ; ring 4 position 1: ring in 40p, coupling in 31p
xb42 l41p l41n l32p l32n l42p l42n ph18 ph3 vbp vbn4 vdda vss abuf ; ring 4 position 2: ring in 41p, coupling in 32p
.ends array
