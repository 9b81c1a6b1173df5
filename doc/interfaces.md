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
- Status bits to the logic (mode, vc_hi, vc_lo, perr) are 1.2 V CMOS levels.
- Phases: the array's outputs are differential CML nets. Port phK and ph(K+15) are the two sides
  of one buffer's output, so phK's rising differential crossing is v(phK) - v(ph(K+15)) going
  up through zero. The ports are listed in mode -2's phase order: phK+1 rises T/30 after phK.

## Bias
- The bias block sends each consumer that needs one its own 20 µA reference current, flowing out
  of the bias pin into the consumer's `ib` port, which sinks it to vss through an NMOS diode. A
  consumer scales it with its own mirrors. The phase buffers, the CML-to-CMOS stage and the mode
  sampler need none: the CML-to-CMOS stage is self-biased, and each phase buffer, the sampler
  and each sampler_dummy bias their capacitively coupled stages from a beta multiplier inside.
- ib_div0, ib_div1 and ib_div2 (divin and the two div2) are copies of the bandgap core's
  current (vref / R3), not of the beta-multiplier: ~20 µA that holds over temperature, so the
  dividers' power and swing hold too (design review R15). The other outputs follow the
  beta-multiplier (15 to 28 µA over the corners and ends).
- vref is the bandgap reference for the pump (Icp = 4 V_ref / R_rppd, a ratio of rppd with the
  filter's R: design review R3).

## Ports (besides supplies)
| cell | ports, in order |
|---|---|
| abuf | inp inn cp cn lp ln outp outn vbp vbn (lp, ln: load nodes, which drive the next buffers' pairs; outp, outn: emitter followers, to the outputs only) |
| array | ph0 .. ph29 vbp vbn0 vbn1 vbn2 vbn3 vbn4 |
| replica | vctrl iband ivc ring_en0 .. ring_en4 ib vbp vbn0 .. vbn4 |
| banddac | band0 band1 band2 band3 ib ivc iband |
| bias | bias_en ib_rep ib_dac ib_cp ib_win ib_hold ib_div0 ib_div1 ib_div2 vref |
| divin | inp inn outp outn ib |
| div2 | ckp ckn qp qn ib |
| cml2cmos | inp inn out |
| div4 | in out rst |
| pfd | ref fb up dn perr (perr: 1.2 V, registered on each rising edge of ref, high for the following reference period when up xor dn stayed high for more than ~0.85 ns in the cycle just ended) |
| lvlup | in out (1.2 V to 2.5 V, for control bits; up and dn are shifted inside cp) |
| lvldn | in out (2.5 V to 1.2 V; supplies vddd vss only) |
| cp | up dn icp0 icp1 icp2 cp_en vref ib out (up, dn at 1.2 V, straight from the pfd) |
| lpf | vctrl vc1 (vc1 is C1's top plate, which vhold holds with V_CTRL) |
| vhold | hold hold_sel0 hold_sel1 ib vctrl vc1 v_lo v_hi (hold_sel 00 V_MID, 01 V_A, 10 V_B, 11 V_MID) |
| wincmp | vctrl v_lo v_hi ib vc_lo vc_hi (vc_lo high while V_CTRL < V_LO, vc_hi high while V_CTRL > V_HI) |
| sampler | ap an bp bn bep ben mode0 mode1 (takes ap, bp, bep; an, bn, ben and vdda are not connected inside) |
| phbuf | inp inn out (takes its input from inp alone; inn and vdda are not connected inside) |
| divin_dummy | inp inn ib (divin's input load on an output pair; ib is divin's reference line, ib_div0, used as a gate line only; no outputs) |
| sampler_dummy | in (the sampler's converter input load on one output; supplies vddd vss; no output) |

Where a cell needs a port that this table lacks, its owner adds it here and in the top netlist.

## Logic
tamsel_ctrl (rtl/tamsel_ctrl.sv) is the one RTL module; its registers are in its design note.

| port | direction | what |
|---|---|---|
| clk, rst_n | in | 78.125 MHz (ref/2), asynchronous active-low reset |
| refclk | in | the 156.25 MHz reference that feeds the PFD |
| psel penable pwrite paddr[4:0] pwdata[31:0] | in | APB3 on clk |
| prdata[31:0] pready pslverr | out | APB3 |
| fbclk | in | the divided feedback (div4's out) |
| perr | in | the PFD's phase-error flag, registered on ref |
| mode[1:0] vc_hi vc_lo | in | sampler and window comparator (mode -2 reads mode0 = 1, mode1 = 0) |
| bias_en ring_en[4:0] band[3:0] icp[2:0] cp_en hold hold_sel[1:0] | out | to bias, replica, banddac, cp and vhold, bit 0 to the cell's port 0 |

## Bring-up driver
bringup/tamsel.h is the driver's interface (C99). The platform sets `struct tamsel`'s `base`
and supplies the two register hooks. The driver's design note (Bring-up driver and harness)
gives the rules behind each return.

| function or hook | returns |
|---|---|
| `uint32_t tamsel_reg_read(uintptr_t base, uint32_t offset)` (platform) | the register word |
| `void tamsel_reg_write(uintptr_t base, uint32_t offset, uint32_t value)` (platform) | |
| `int tamsel_init(struct tamsel *dev, const struct tamsel_config *config)` | OK, ERR_ARG, ERR_ID |
| `int tamsel_wait_lock(const struct tamsel *dev, uint32_t max_polls, uint32_t *polls)` | OK (locked set), ERR_NO_BAND, ERR_MODE_FAIL, ERR_TRIM_FAIL, ERR_STOPPED, ERR_POLLS, ERR_ARG |
| `int tamsel_status(const struct tamsel *dev, struct tamsel_status *status)` | OK, ERR_ARG |
| `const char *tamsel_strerror(int result)`, `const char *tamsel_state_name(unsigned state)` | text |

| code | value |
|---|---|
| TAMSEL_OK | 0 |
| TAMSEL_ERR_ARG | -1 |
| TAMSEL_ERR_ID | -2 |
| TAMSEL_ERR_NO_BAND | -3 |
| TAMSEL_ERR_MODE_FAIL | -4 |
| TAMSEL_ERR_TRIM_FAIL | -5 (once STATUS has trim_fail) |
| TAMSEL_ERR_STOPPED | -6 |
| TAMSEL_ERR_POLLS | -7 |
