# rshunt at 1 Gohm moved the front end's booster bias

**Failure.** CI of 86d1cf0: `ibis_ccomp` 10.5 to 14.5 % at tt, ss and ff (0.000, 0.008 and 4.1 %
on 10780d3), and `lane_cm_dip` 5.71 mV at ss_cold against 5 (4.89 on 10780d3), with no change
to rx_fe.

**Cause.** The run-wide `rshunt=1e9`, set for the trim DAC's floating plates, puts 1 nS from
every node to ground, the internal nodes of each extracted MOS finger among them. About 60 nA of
it lands on the booster's gate bias bgp, fed through R1P's 423 um of rppd: bgp fell 6.7 mV (580.8
against 587.5 mV at tt), the booster drain rose 34 mV (528.8 against 494.6), and the pin's
capacitance at 1 GHz read 45.1 fF against the 49.8 fF the `.ibs` carries (the ibis bench's AC
deck at tt rerun with and without the option: Im(Y) 2.831e-4 against 3.130e-4 S). A lone rppd
under the same option moves 0.25 mV: it is the many internal nodes, not the resistor. The held
trim gates lost charge to it as well: slicer_tr's largest trim step at ff read 3.30 mV, 3.11 at
100 Gohm.

**Fix.** The decks whose figures the nS moves and whose operating point solves without it set
rshunt at 100 Gohm (10 pA a volt) themselves, after the run's header: fe_ac and the ibis bench (0.6
nA on bgp, under 0.1 mV), slicer_tr and the trim bench (the held gates). `signoff sim
signoff/fujara_rx.toml ibis --corner C`: ccomp error 0.095 % (tt), 0.104 % (ss), 4.21 % (ff);
fe_ac's rows met at every corner. The trim bench starts its four held gates at the CTLE's level
by `.ic`, as clk_timing did: without it samples 22 and 28 of 30 lost their operating point.

The run's header keeps 1 Gohm, and with it the lane, the model's decks and the preamp bench: at
100 Gohm in every deck, the model's slicer deck lost its operating point at tt, its td, slicer,
error-slicer and chain_noise decks at ss and ff (gmin and source stepping failed), the preamp
bench's `op` at ff and the lane's .ac deck at tt (its transient op ran past the bench's 40
minutes). The preamp bench reads the same gain at ss at either value (1.015, the pair at 6 x 0.18
um). The lane's front end still carries the disturbance: its figures are read with bgp about 7 mV
low (signoff/pending, row lane_cm_dip).

`lane_cm_dip` stayed above 5 mV at ss_cold with the lane at 100 Gohm (5.53, one hand run, the
preamp pairs at 6 x 0.2 um): its cause is not the option alone.
