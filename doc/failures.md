# Design failures

Each design failure met while building Tamsel: what failed, its cause, its fix. Newest last
within each block's section.

## Sizing tables
- The HBT CML ring of the delay table would not start its transient: ngspice stopped at the
  first time point ("timestep too small") when the ring was started from .ic node voltages.
  Cause: the forced initial voltages put the npn13G2's self-heating node and the ideal tail
  source in a state with no consistent solution. Fix: start from the balanced operating point
  and kick one node with a 40 ps current pulse.
