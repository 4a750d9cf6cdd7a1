# rx_fe: the paper's active-inductor load does not fit 1.14 V

**Failure.** The specification asks for active-inductor peaking, an NMOS with a gate resistor as the
load (the RGC paper's Section III.2). Every placement was checked at ss_cold (vdd 1.14 V):
- gain-stage load (gate resistor to vdd): out = vdd - VGS(load, body effect) ~0.55 V, and the
  linear swing is about Vov of the load: +-0.15 V per side against the +-0.25 V needed;
- in series with RL: another VGS ~0.6 V of drop puts d3 at ~0.2 V (the stage is in triode);
- in parallel with RL: at d3 = vdd - 0.37 V it is off (VGS 0.37 V). It turns on over the -0.25 V
  half-swing and clamps that half (compression);
- as the RGC load (6 mA): d1 = vdd - VGS(6 mA) ~0.5 V leaves M1 0.2 V, and its 1/gm changes
  9:1 as M1 swings 1 .. 11 mA;
- as the booster load, tried: its VGS forces RB from 2 k down to 0.8 k, the booster gain falls
  from 4 to about 2.6, and Zdiff(ss) rises from 109 to 119 ohm, with no in-band gain.

**Fix.** Peaking from RC source degeneration: CT across RT 200 ohm (0.25 pF and a zero at 3.2 GHz at first; 0.54 pF
and 1.5 GHz once rx_fe drove the real CTLE: docs/notes/corners-fe-load.md;
high-frequency gain up to 1 + gm.RT = 2.8). It is linear, with no DC drop. The block carries no
active inductor, which differs from the specification; it stays listed in `signoff/pending` as
`rx_fe_active_inductor`.
