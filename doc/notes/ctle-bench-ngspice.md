# ctle: ngspice traps met writing benches/ctle_ac.sp

- `foreach dev ...` then `@n.xdut.$dev.nsg13_lv_nmos[vds]` fails: ngspice reads the variable
  name through the dots and `${dev}` is not expanded. The headroom lines are written out one
  device a line (a missing device then stops the run with an error: the bench fails closed).
- A vector made in the op plot cannot be indexed after `ac` makes a new plot ("When creating a
  new vector, it cannot be indexed"): the per-code vectors are made after `setplot const`, and
  the supply comes in as `.csparam vddc = {vdd}`.
- `echo "$&pk[0]"` prints nothing: copy the element to a scalar first.
- Modelling an open branch as a huge rppd is wrong: r3_cmc adds area capacitance, so a 100 Mohm
  "open" branch added picofarads to the sources and 4 dB of false gain. Remove the branch.
