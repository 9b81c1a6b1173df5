* array: Tamsel's oscillator, 15 abuf in five rings of three (Tamsel architecture, The array;
* Frequency and phase plan).
*
* Buffer (i, j) is ring i (0..4), position j (0..2). Its ring input is the previous buffer of
* its own ring, crossed at the ring's closure (three differential buffers and one inversion).
* Its coupling input is the buffer at the same position in the ring above (ring i-1); ring 0
* takes ring 4's nodes two positions on (position j-2, crossed where it wraps). With that
* closure the adjacent-ring offsets allowed are 24, 96, 168, -120 and -48 degrees; mode -2 is
* the 24 degree one, ring i lagging ring i-1, and in it each coupling input lags its ring input
* by 36 degrees, the smallest gain need of the five modes, so the array falls into mode -2 from
* any release order (doc/design/vco.md; the closure one position further, coupling from
* (i-1, j-1), left mode -2 needing 2.3 times the stage gain and fell into -48 degrees every
* time, doc/failures.md).
*
* Ports: ph0..ph29 in mode -2's phase order (phK+1 rises T/30 after phK); phK and ph(K+15) are
* the two sides of one buffer's follower output. Ring i's 30 outputs interleave at 12 degrees in
* ring order 0,3,1,4,2. vbp: loads' gate bias; vbn0..vbn4: each ring's tail and follower-sink
* line (the replica's ring_en switches turn a ring off by pulling its line to vss).
*
* Wire loads (cap_cmim to vss) until the array is drawn, from the planned floorplan: buffer
* cells ~25 x 30 um, rings folded so that ring, coupling and closure wires are all ~30 um; each
* load node runs to two bases (next buffer of its ring, same position of the next ring) and its
* own follower: ~70 um of Metal2/3 at ~0.12 fF/um with neighbours, 8.4 fF, with 1.6 fF of
* in-cell wiring, so 10 fF (cwl, 2.5 x 2.5 um). Each output runs ~80 um to its phase buffer
* at the array's edge, all 30 routed alike: 10 fF (cwo). The phase buffer's own input is the
* load the bench adds.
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
* wire loads on the load nodes
xcwl00p l00p vss cap_cmim w=2.5u l=2.5u ; 10 fF: 9.4 fF area (1.5 fF/um2) + 0.4 fF edge
xcwl00n l00n vss cap_cmim w=2.5u l=2.5u ; 10 fF: 9.4 fF area (1.5 fF/um2) + 0.4 fF edge
xcwl01p l01p vss cap_cmim w=2.5u l=2.5u ; 10 fF: 9.4 fF area (1.5 fF/um2) + 0.4 fF edge
xcwl01n l01n vss cap_cmim w=2.5u l=2.5u ; 10 fF: 9.4 fF area (1.5 fF/um2) + 0.4 fF edge
xcwl02p l02p vss cap_cmim w=2.5u l=2.5u ; 10 fF: 9.4 fF area (1.5 fF/um2) + 0.4 fF edge
xcwl02n l02n vss cap_cmim w=2.5u l=2.5u ; 10 fF: 9.4 fF area (1.5 fF/um2) + 0.4 fF edge
xcwl10p l10p vss cap_cmim w=2.5u l=2.5u ; 10 fF: 9.4 fF area (1.5 fF/um2) + 0.4 fF edge
xcwl10n l10n vss cap_cmim w=2.5u l=2.5u ; 10 fF: 9.4 fF area (1.5 fF/um2) + 0.4 fF edge
xcwl11p l11p vss cap_cmim w=2.5u l=2.5u ; 10 fF: 9.4 fF area (1.5 fF/um2) + 0.4 fF edge
xcwl11n l11n vss cap_cmim w=2.5u l=2.5u ; 10 fF: 9.4 fF area (1.5 fF/um2) + 0.4 fF edge
xcwl12p l12p vss cap_cmim w=2.5u l=2.5u ; 10 fF: 9.4 fF area (1.5 fF/um2) + 0.4 fF edge
xcwl12n l12n vss cap_cmim w=2.5u l=2.5u ; 10 fF: 9.4 fF area (1.5 fF/um2) + 0.4 fF edge
xcwl20p l20p vss cap_cmim w=2.5u l=2.5u ; 10 fF: 9.4 fF area (1.5 fF/um2) + 0.4 fF edge
xcwl20n l20n vss cap_cmim w=2.5u l=2.5u ; 10 fF: 9.4 fF area (1.5 fF/um2) + 0.4 fF edge
xcwl21p l21p vss cap_cmim w=2.5u l=2.5u ; 10 fF: 9.4 fF area (1.5 fF/um2) + 0.4 fF edge
xcwl21n l21n vss cap_cmim w=2.5u l=2.5u ; 10 fF: 9.4 fF area (1.5 fF/um2) + 0.4 fF edge
xcwl22p l22p vss cap_cmim w=2.5u l=2.5u ; 10 fF: 9.4 fF area (1.5 fF/um2) + 0.4 fF edge
xcwl22n l22n vss cap_cmim w=2.5u l=2.5u ; 10 fF: 9.4 fF area (1.5 fF/um2) + 0.4 fF edge
xcwl30p l30p vss cap_cmim w=2.5u l=2.5u ; 10 fF: 9.4 fF area (1.5 fF/um2) + 0.4 fF edge
xcwl30n l30n vss cap_cmim w=2.5u l=2.5u ; 10 fF: 9.4 fF area (1.5 fF/um2) + 0.4 fF edge
xcwl31p l31p vss cap_cmim w=2.5u l=2.5u ; 10 fF: 9.4 fF area (1.5 fF/um2) + 0.4 fF edge
xcwl31n l31n vss cap_cmim w=2.5u l=2.5u ; 10 fF: 9.4 fF area (1.5 fF/um2) + 0.4 fF edge
xcwl32p l32p vss cap_cmim w=2.5u l=2.5u ; 10 fF: 9.4 fF area (1.5 fF/um2) + 0.4 fF edge
xcwl32n l32n vss cap_cmim w=2.5u l=2.5u ; 10 fF: 9.4 fF area (1.5 fF/um2) + 0.4 fF edge
xcwl40p l40p vss cap_cmim w=2.5u l=2.5u ; 10 fF: 9.4 fF area (1.5 fF/um2) + 0.4 fF edge
xcwl40n l40n vss cap_cmim w=2.5u l=2.5u ; 10 fF: 9.4 fF area (1.5 fF/um2) + 0.4 fF edge
xcwl41p l41p vss cap_cmim w=2.5u l=2.5u ; 10 fF: 9.4 fF area (1.5 fF/um2) + 0.4 fF edge
xcwl41n l41n vss cap_cmim w=2.5u l=2.5u ; 10 fF: 9.4 fF area (1.5 fF/um2) + 0.4 fF edge
xcwl42p l42p vss cap_cmim w=2.5u l=2.5u ; 10 fF: 9.4 fF area (1.5 fF/um2) + 0.4 fF edge
xcwl42n l42n vss cap_cmim w=2.5u l=2.5u ; 10 fF: 9.4 fF area (1.5 fF/um2) + 0.4 fF edge
* wire loads on the outputs
xcwo0 ph0 vss cap_cmim w=2.5u l=2.5u ; 10 fF, output wire to the phase buffer
xcwo1 ph1 vss cap_cmim w=2.5u l=2.5u ; 10 fF, output wire to the phase buffer
xcwo2 ph2 vss cap_cmim w=2.5u l=2.5u ; 10 fF, output wire to the phase buffer
xcwo3 ph3 vss cap_cmim w=2.5u l=2.5u ; 10 fF, output wire to the phase buffer
xcwo4 ph4 vss cap_cmim w=2.5u l=2.5u ; 10 fF, output wire to the phase buffer
xcwo5 ph5 vss cap_cmim w=2.5u l=2.5u ; 10 fF, output wire to the phase buffer
xcwo6 ph6 vss cap_cmim w=2.5u l=2.5u ; 10 fF, output wire to the phase buffer
xcwo7 ph7 vss cap_cmim w=2.5u l=2.5u ; 10 fF, output wire to the phase buffer
xcwo8 ph8 vss cap_cmim w=2.5u l=2.5u ; 10 fF, output wire to the phase buffer
xcwo9 ph9 vss cap_cmim w=2.5u l=2.5u ; 10 fF, output wire to the phase buffer
xcwo10 ph10 vss cap_cmim w=2.5u l=2.5u ; 10 fF, output wire to the phase buffer
xcwo11 ph11 vss cap_cmim w=2.5u l=2.5u ; 10 fF, output wire to the phase buffer
xcwo12 ph12 vss cap_cmim w=2.5u l=2.5u ; 10 fF, output wire to the phase buffer
xcwo13 ph13 vss cap_cmim w=2.5u l=2.5u ; 10 fF, output wire to the phase buffer
xcwo14 ph14 vss cap_cmim w=2.5u l=2.5u ; 10 fF, output wire to the phase buffer
xcwo15 ph15 vss cap_cmim w=2.5u l=2.5u ; 10 fF, output wire to the phase buffer
xcwo16 ph16 vss cap_cmim w=2.5u l=2.5u ; 10 fF, output wire to the phase buffer
xcwo17 ph17 vss cap_cmim w=2.5u l=2.5u ; 10 fF, output wire to the phase buffer
xcwo18 ph18 vss cap_cmim w=2.5u l=2.5u ; 10 fF, output wire to the phase buffer
xcwo19 ph19 vss cap_cmim w=2.5u l=2.5u ; 10 fF, output wire to the phase buffer
xcwo20 ph20 vss cap_cmim w=2.5u l=2.5u ; 10 fF, output wire to the phase buffer
xcwo21 ph21 vss cap_cmim w=2.5u l=2.5u ; 10 fF, output wire to the phase buffer
xcwo22 ph22 vss cap_cmim w=2.5u l=2.5u ; 10 fF, output wire to the phase buffer
xcwo23 ph23 vss cap_cmim w=2.5u l=2.5u ; 10 fF, output wire to the phase buffer
xcwo24 ph24 vss cap_cmim w=2.5u l=2.5u ; 10 fF, output wire to the phase buffer
xcwo25 ph25 vss cap_cmim w=2.5u l=2.5u ; 10 fF, output wire to the phase buffer
xcwo26 ph26 vss cap_cmim w=2.5u l=2.5u ; 10 fF, output wire to the phase buffer
xcwo27 ph27 vss cap_cmim w=2.5u l=2.5u ; 10 fF, output wire to the phase buffer
xcwo28 ph28 vss cap_cmim w=2.5u l=2.5u ; 10 fF, output wire to the phase buffer
xcwo29 ph29 vss cap_cmim w=2.5u l=2.5u ; 10 fF, output wire to the phase buffer
.ends array
