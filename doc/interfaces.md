# Tamsel block interfaces

The contract between the cells in cells/: port order, levels and bias. Blocks, budgets and the
reasons behind them are in the architecture document (Blocks and ports); this page fixes what
the top netlist, cells/tamsel_pll.spice, relies on. A change here changes the top netlist too.

## Supplies and levels
- Every cell's last ports are its supplies, in the order `vdda vddd vss` (a cell that uses only
  one supply lists only that one, then `vss`). vdda is the 2.5 V analog supply ({vdd} in a
  deck), vddd the 1.2 V logic supply ({vdd_logic}), vss ground and substrate.
- Control bits from the logic (band, icp, cp_en, ring_en, hold, hold_sel, bias_en) are 1.2 V CMOS
  levels. A 2.5 V block that needs them at 2.5 V shifts them itself (with the lvlup cell).
- Status bits to the logic (mode, vc_hi, vc_lo) are 1.2 V CMOS levels.
- Phases: the array's outputs are differential CML nets. Port phK and ph(K+15) are the two sides
  of one buffer's output, so phK's rising differential crossing is v(phK) - v(ph(K+15)) going
  up through zero. The ports are listed in mode -2's phase order: phK+1 rises T/30 after phK.

## Bias
- The bias block sends each consumer its own 20 µA reference current, flowing out of the bias
  pin into the consumer's `ib` port, which sinks it to vss through an NMOS diode (hv or lv as the
  consumer needs). A consumer scales it with its own mirrors.
- vref is the V_BE-based reference voltage for the pump (Icp = V_ref / R_rppd).

## Ports (besides supplies)
| cell | ports, in order |
|---|---|
| abuf | inp inn cp cn outp outn vbp vbn (followers' sink bias as the cell needs it) |
| array | ph0 .. ph29 vbp vbn0 vbn1 vbn2 vbn3 vbn4 (and follower bias as abuf needs) |
| replica | vctrl iband ring_en0 .. ring_en4 ib vbp vbn0 .. vbn4 (and follower bias) |
| banddac | band0 band1 band2 band3 ib iband |
| bias | bias_en ib_rep ib_dac ib_cp ib_win ib_hold ib_div ib_c2c ib_smp vbn_ph vref |
| divin | inp inn outp outn ib |
| div2 | ckp ckn qp qn ib |
| cml2cmos | inp inn out ib |
| div4 | in out rst |
| pfd | ref fb up dn |
| lvlup | in out (1.2 V to 2.5 V; up and dn use matched instances) |
| lvldn | in out (2.5 V to 1.2 V) |
| cp | up dn icp0 icp1 icp2 cp_en vref ib out |
| lpf | vctrl vc1 (vc1 is C1's top plate, which vhold holds with V_CTRL) |
| vhold | hold hold_sel0 hold_sel1 ib vctrl vc1 v_lo v_hi |
| wincmp | vctrl v_lo v_hi ib vc_lo vc_hi |
| sampler | ap an bp bn bep ben mode0 mode1 ib |
| phbuf | inp inn out vbn (vbn: the shared gate line vbn_ph that the bias block makes for the 30 phase buffers) |

Where a cell needs a port that this table lacks, its owner adds it here and in the top netlist.
