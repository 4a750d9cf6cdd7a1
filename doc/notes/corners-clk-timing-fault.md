# clk_timing: a stuck slicer E voided the run instead of failing its row

**Failure.** With slicer E tied low at its demultiplexer (the planted fault of design review R6,
`tests/faults/slicer_e_stuck_low.patch`), `clk_timing` at tt printed no figures: "the measure ts3
found nothing, and other figures rest on it". The shift flop's clock-to-q (`tcq_shift_ps`) was read
on demux E's s3, which a stuck slicer leaves still. The rows then read "not measured", which fails,
but for a measure's sake, not because the nibbles came out wrong.

**Fix.** `tcq_shift_ps` is read on demux O (ck0d to its s3), the same cell on the other phase.
With the fault the run now completes and prints order_errors = 16 at tt (demux_order: max 0),
setup 264.7 ps and hold 190.1 ps as without it; without the fault every corner prints 0.
A stuck slicer O voids the run as before, which also fails closed.

**Cost.** The fault reruns `clk_timing` at every corner: about 300 CPU s a corner (tt, ss,
ss_cold, ff), 20 CPU minutes in all, against 837 s a corner for the lane it replaces.

**Since.** That planted case edited the bench, not a circuit (design review B16), and is gone: its
place is taken by `tests/faults/preamp_cmfb_sign.patch`, the preamp's CMFB amplifier with its
inputs swapped in `spice/preamp.spice`, which the preamp bench's row preamp_cm catches (at tt the
output CM sits 194 mV below 0.7083 vdd, against +-25 mV). The `tcq_shift_ps` change above stays.
