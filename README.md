# Tamsel

Tamsel is clocking IP for IHP SG13G2: a 2.5 GHz integer-N charge-pump PLL whose oscillator is a
coupled-ring array of five rings of three HBT CML buffers. Its 30 phases, T/30 = 13.3 ps apart,
feed the phase pickers of a four-lane 10 Gb/s receiver. The reference is 156.25 MHz and N is 16.
Analog runs from 2.5 V, logic from 1.2 V. The IP calibrates itself (mode preset, band search,
gain trim) and must stay locked from -40 to 125 °C.

```
 ref 156.25 MHz ──►┌─────┐ up/dn ┌──────┐ ┌───────┐  V_CTRL   ┌──────────────────────┐ ph0..29
 (1.2 V CMOS)      │ PFD ├──LS──►│  CP  ├─┤  LPF  ├─────┬────►│ array 5×3 (abuf×15)  ├──►phbuf×30──► pickers
            fb ───►│     │       │ trim │ │R,C1,C2│     │     │ emitter-follower outs│   (1.2 V CMOS, 30 fF)
            │      └─────┘       └──┬───┘ └───────┘     │     └──┬───────▲───────┬───┘
            │                    icp[2:0]  vhold ◄──────┤ vbn,vbp│       │       │ two adjacent rings
            │                             (V_MID,V_A,V_B)  ┌─────┴───┐   │    ┌──▼──────┐
            │                              wincmp ◄────────┤ replica ├◄──┘    │ sampler ├─► mode[1:0]
            │                              vc_hi, vc_lo    │ V-to-I  │◄─ banddac (PTAT) ◄─ band[3:0]
            │                                              └─────────┘   bias: β-multiplier, bandgap
            │   ┌──────┐   ┌──────────┐   ┌──────┐   ┌──────┐   ┌──────────────┐
            └───┤ div4 ├◄──┤ cml2cmos ├◄──┤ div2 ├◄──┤ div2 ├◄──┤ divin        ├◄── ph0, ph15
         156 MHz└──────┘   └──────────┘   └──────┘   └──────┘   └──────────────┘
 tamsel_ctrl (SystemVerilog, 78.125 MHz): mode preset and check, band search, gain trim, lock
 detect, V_CTRL rail flags, APB registers (not built yet: see signoff/pending).
```

## Results

<!-- results: begin -->
RESULTS_TABLE
<!-- results: end -->

Only a last line of `SIGNOFF PASS` from `signoff run signoff/tamsel.toml` is signed off; the
run above ended `SIGNOFF OPEN`: every row it could not meet, and every part of the
specification not built yet, is listed in signoff/pending with its reason.

## Set-up and the two commands

On a fresh machine with the tools below, from the repository's root:

    make loop      # the main job: the whole PLL on transistors, closed at the typical corner
    make test      # unit tests, then `signoff run signoff/tamsel.toml`, then signoff/pending

Both do their own set-up: tools/apt-deps installs the Debian packages that are missing (a Python
with venv, ngspice, gcc; as root), then the Python environment .venv is made with numpy, scipy,
matplotlib and gdstk, nothing else from a registry. CI runs `.ci/run`, which installs make if
it is missing and runs `make test` with an empty HOME.

What the project needs on the machine:
- `signoff`, the project's sign-off tool. It judges every row of the specification from the
  benches' printed figures; its last line is the verdict, and only `SIGNOFF PASS` is signed
  off (`SIGNOFF OPEN` means all that failed is on signoff/pending).
- ngspice 45 with OSDI, and the IHP SG13G2 kit under $PDK_ROOT (default /opt/pdk).
- Python 3.11 with venv, GNU make (tools/apt-deps installs what Debian has of these).

Other commands:

    make tables                      # gm/ID, npn13G2 speed, CML and inverter delay tables (build/tables)
    make bench BLOCK=array CORNER=ss # one block bench at one corner (array, pump, fbpath, outputs, loop)
    make loop CORNER=ff              # the closed loop at another corner
    make unit                        # the unit tests alone

`make model`, `make bringup`, `make array-gds`, `make tempsweep` and `make datasheet` belong to
parts not built yet; each says so and fails.

## Layout of the repository

- cells/: one block a file, hand-written subcircuits of kit devices (doc/interfaces.md: ports);
  cells/tamsel_pll.spice is the top netlist that benches include.
- benches/: the benches (Python scripts that write plain ngspice decks), the measurement code
  (waves.py), the ngspice runner (spice.py), the sizing tables (tables.py) and the behavioural
  block models (ideal.spice) of the behavioural loop.
- signoff/: the sign-off configuration (tamsel.toml and the files it includes), the locked
  limits (tamsel.limits.toml) and signoff/pending.
- doc/: design notes of each block group (doc/design/), the review table (review.md), the second
  review's cases (design_review.rst), design failures (failures.md), plots.
- tests/: unit tests of the measurement code.
