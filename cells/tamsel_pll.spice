* Tamsel: 2.5 GHz integer-N PLL with a 5 x 3 coupled-ring HBT CML array, 30 phases.
* Top netlist. Benches .include it; it is never listed as a cell, so that the leaf cells it
* instantiates (from $SIGNOFF_NETLIST) are the ones simulated. Block ports: doc/interfaces.md.
*
* Ports: ref (156.25 MHz, 1.2 V CMOS), fbclk (the divided feedback clock, to the logic),
* clk0 .. clk29 (the 30 phases as 1.2 V CMOS, each into its picker load), the logic's control
* bits (1.2 V), the status bits (1.2 V), vctrl (brought out for the benches only), supplies.
.subckt tamsel_pll ref fbclk
+ clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 clk8 clk9 clk10 clk11 clk12 clk13 clk14
+ clk15 clk16 clk17 clk18 clk19 clk20 clk21 clk22 clk23 clk24 clk25 clk26 clk27 clk28 clk29
+ bias_en ring_en0 ring_en1 ring_en2 ring_en3 ring_en4 band0 band1 band2 band3
+ icp0 icp1 icp2 cp_en hold hold_sel0 hold_sel1 div_rst
+ mode0 mode1 vc_lo vc_hi perr vctrl vdda vddd vss

* Bias: beta-multiplier, one 20 uA reference to each consumer that needs one, bandgap pump reference.
xbias bias_en ib_rep ib_dac ib_cp ib_win ib_hold ib_div0 ib_div1 ib_div2 vref vdda vddd vss bias

* Oscillator: band current (sourced into the replica's tail diode on iband), replica bias
* (V_CTRL V-to-I, tail line, swing amplifier, ring switches) and the 5 x 3 array. ph0 .. ph29
* are in mode -2's phase order.
xdac band0 band1 band2 band3 ib_dac ivc iband vdda vddd vss banddac
xrep vctrl iband ivc ring_en0 ring_en1 ring_en2 ring_en3 ring_en4 ib_rep vbp
+ vbn0 vbn1 vbn2 vbn3 vbn4 vdda vddd vss replica
xarr ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14
+ ph15 ph16 ph17 ph18 ph19 ph20 ph21 ph22 ph23 ph24 ph25 ph26 ph27 ph28 ph29
+ vbp vbn0 vbn1 vbn2 vbn3 vbn4 vdda vss array

* Phase buffers: phase k is the pair (ph k, ph k+15); each buffer drives its own picker load,
* which the benches place on clk0 .. clk29. Buffer k loads only its inp (ph k), so each of the
* 30 array outputs carries exactly one buffer's input.
xpb0 ph0 ph15 clk0 vdda vddd vss phbuf
xpb1 ph1 ph16 clk1 vdda vddd vss phbuf
xpb2 ph2 ph17 clk2 vdda vddd vss phbuf
xpb3 ph3 ph18 clk3 vdda vddd vss phbuf
xpb4 ph4 ph19 clk4 vdda vddd vss phbuf
xpb5 ph5 ph20 clk5 vdda vddd vss phbuf
xpb6 ph6 ph21 clk6 vdda vddd vss phbuf
xpb7 ph7 ph22 clk7 vdda vddd vss phbuf
xpb8 ph8 ph23 clk8 vdda vddd vss phbuf
xpb9 ph9 ph24 clk9 vdda vddd vss phbuf
xpb10 ph10 ph25 clk10 vdda vddd vss phbuf
xpb11 ph11 ph26 clk11 vdda vddd vss phbuf
xpb12 ph12 ph27 clk12 vdda vddd vss phbuf
xpb13 ph13 ph28 clk13 vdda vddd vss phbuf
xpb14 ph14 ph29 clk14 vdda vddd vss phbuf
xpb15 ph15 ph0 clk15 vdda vddd vss phbuf
xpb16 ph16 ph1 clk16 vdda vddd vss phbuf
xpb17 ph17 ph2 clk17 vdda vddd vss phbuf
xpb18 ph18 ph3 clk18 vdda vddd vss phbuf
xpb19 ph19 ph4 clk19 vdda vddd vss phbuf
xpb20 ph20 ph5 clk20 vdda vddd vss phbuf
xpb21 ph21 ph6 clk21 vdda vddd vss phbuf
xpb22 ph22 ph7 clk22 vdda vddd vss phbuf
xpb23 ph23 ph8 clk23 vdda vddd vss phbuf
xpb24 ph24 ph9 clk24 vdda vddd vss phbuf
xpb25 ph25 ph10 clk25 vdda vddd vss phbuf
xpb26 ph26 ph11 clk26 vdda vddd vss phbuf
xpb27 ph27 ph12 clk27 vdda vddd vss phbuf
xpb28 ph28 ph13 clk28 vdda vddd vss phbuf
xpb29 ph29 ph14 clk29 vdda vddd vss phbuf

* Feedback path: input stage (loads ph0 like a phase buffer), two HBT CML /2, CML to CMOS, CMOS /4.
xdin ph0 ph15 d0p d0n ib_div0 vdda vss divin
xd1 d0p d0n d1p d1n ib_div1 vdda vss div2
xd2 d1p d1n d2p d2n ib_div2 vdda vss div2
xc2c d2p d2n f625 vdda vddd vss cml2cmos
xd4 f625 fbclk div_rst vddd vss div4

* Phase-frequency detector with its phase-error flag, charge pump (up and dn shifted inside), filter.
xpfd ref fbclk up dn perr vddd vss pfd
xcp up dn icp0 icp1 icp2 cp_en vref ib_cp vctrl vdda vddd vss cp
xlpf vctrl vc1 vss lpf

* V_CTRL hold for search and trim, window thresholds, window comparator.
xhold hold hold_sel0 hold_sel1 ib_hold vctrl vc1 v_lo v_hi vdda vddd vss vhold
xwin vctrl v_lo v_hi ib_win vc_lo vc_hi vdda vddd vss wincmp

* Mode sampler on two adjacent rings: ring 0 position 0 (ph0, ph15) sampled at ring 1 position 0's
* edge (ph2, ph17) and at ring 1's edge one position (60 degrees) earlier (ph27, ph12).
xsmp ph0 ph15 ph2 ph17 ph27 ph12 mode0 mode1 vdda vddd vss sampler

* Equal loads: divin's input pair on every other output pair, the sampler's converter input on
* every output but ph0, ph2 and ph27; every output then carries one input of each kind.
xdd1 ph1 ph16 ib_div0 vdda vss divin_dummy
xdd2 ph2 ph17 ib_div0 vdda vss divin_dummy
xdd3 ph3 ph18 ib_div0 vdda vss divin_dummy
xdd4 ph4 ph19 ib_div0 vdda vss divin_dummy
xdd5 ph5 ph20 ib_div0 vdda vss divin_dummy
xdd6 ph6 ph21 ib_div0 vdda vss divin_dummy
xdd7 ph7 ph22 ib_div0 vdda vss divin_dummy
xdd8 ph8 ph23 ib_div0 vdda vss divin_dummy
xdd9 ph9 ph24 ib_div0 vdda vss divin_dummy
xdd10 ph10 ph25 ib_div0 vdda vss divin_dummy
xdd11 ph11 ph26 ib_div0 vdda vss divin_dummy
xdd12 ph12 ph27 ib_div0 vdda vss divin_dummy
xdd13 ph13 ph28 ib_div0 vdda vss divin_dummy
xdd14 ph14 ph29 ib_div0 vdda vss divin_dummy
xsd1 ph1 vddd vss sampler_dummy
xsd3 ph3 vddd vss sampler_dummy
xsd4 ph4 vddd vss sampler_dummy
xsd5 ph5 vddd vss sampler_dummy
xsd6 ph6 vddd vss sampler_dummy
xsd7 ph7 vddd vss sampler_dummy
xsd8 ph8 vddd vss sampler_dummy
xsd9 ph9 vddd vss sampler_dummy
xsd10 ph10 vddd vss sampler_dummy
xsd11 ph11 vddd vss sampler_dummy
xsd12 ph12 vddd vss sampler_dummy
xsd13 ph13 vddd vss sampler_dummy
xsd14 ph14 vddd vss sampler_dummy
xsd15 ph15 vddd vss sampler_dummy
xsd16 ph16 vddd vss sampler_dummy
xsd17 ph17 vddd vss sampler_dummy
xsd18 ph18 vddd vss sampler_dummy
xsd19 ph19 vddd vss sampler_dummy
xsd20 ph20 vddd vss sampler_dummy
xsd21 ph21 vddd vss sampler_dummy
xsd22 ph22 vddd vss sampler_dummy
xsd23 ph23 vddd vss sampler_dummy
xsd24 ph24 vddd vss sampler_dummy
xsd25 ph25 vddd vss sampler_dummy
xsd26 ph26 vddd vss sampler_dummy
xsd28 ph28 vddd vss sampler_dummy
xsd29 ph29 vddd vss sampler_dummy
.ends tamsel_pll
