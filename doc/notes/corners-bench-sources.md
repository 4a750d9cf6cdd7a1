# Block benches: real sources and real loads (design review L1)

**What was ideal.** `fe_ac` loaded rx_fe with 100 fF a side; `ctle_ac` drove the CTLE's pins from
ideal sources and loaded it with 56 fF a side; `clk_timing` put ideal sources on the clock pins and
on the slicers' inputs (0.85 V at every corner), with a third data slicer for slicer_err.

**Now.**
- `fe_ac`: the CTLE cell behind 8 fF of wire is the load; `zout_ohm` (rx_fe's output, a side):
  302 ohm tt, 348 ss, 284 ss_cold, 261 ff at 10 MHz. The real load cost rx_fe its bandwidth row
  (corners-fe-load.md).
- `ctle_ac`: driven through 300 ohm a side (rx_fe's output) and 8 fF; loaded by 20 fF of wire,
  slicers E and O, slicer_err and ref_ladder (dLev 21), latches held evaluating and resolved (the
  pair's larger input capacitance: 9.7 fF against 5.6 fF precharged). Gain is taken over the
  CTLE's own pins. `zout_ohm` (a side): 311 ohm tt, 343 ss, 343 ss_cold, 282 ff. Peaking moved
  by 0.05 dB at most (code 7: 13.57 dB ss, 14.05 dB ss_cold; code 0: 2.59, 2.76 dB).
- `clk_timing`: clocks of 50 ps (10-90 %) through 50 ohm each; the three slicers through 310 ohm a
  side (the CTLE's output) and 20 fF, at the CTLE's output CM (0.85/1.2 of vdd); slicer_err in
  place of the third data slicer, its references from the ladder's output impedance at dLev 21
  (20.1 and 29.2 kohm with its 616 fF, measured on ref_ladder at tt); the bias outputs into copies
  of rx_fe's and the CTLE's input diodes. The error slicer's decisions are checked too
  (`err_decision_errors`), and demux Err against them.

**Cost.** The ladder is 400 rppd units and 540 transistors of static DC: in `ctle_ac` it takes
the run from 40 to about 200 CPU s at tt with no figure moved (peaking, gain, CM, Zout and mute
residual equal to every printed digit against ideal references); in `clk_timing` the whole ladder
took 473 s at tt against 303 s with its output impedance, and the same setup, hold and t_d.
CPU a corner (`/usr/bin/time` on `signoff sim`, a shared machine): fe_ac 23 s; ctle_ac 197-356 s;
clk_timing 303-338 s; the lane 821 s (tt), 775 s (ss_cold).
