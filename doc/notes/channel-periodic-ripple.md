# channel: lumped losses between T lines ripple the loss near NSEG/(2 Td)

**Failure.** With lossless T-line segments and the losses lumped at their centres, the netlist's
SDD21 at 1 GHz depended on the segment count: 14.25 dB at 16 segments, 14.55 dB at 20 (row 13.7
to 14.3), 13.94 dB at 24, with dips of up to 1.3 dB between 0.5 and 2 GHz.

**Cause.** Equal lumps at equal spacing reflect in phase near f = NSEG/(2 Td) (1.01 GHz for 20
segments of a 9.86 ns line). A lump reflects in proportion to Z/Z0 - Y Z0; at 1 GHz its series
part (Rdc + skin, 67 + j58 ohm/m) was far from Z0^2 times its shunt part (G and the 5 % of C(f)
that the T lines cannot carry: 42 + j105 ohm/m).

**Fix.** 1.36 % of the inductance matrix (5 nH/m self, with its mutual share through K = Lm/L, so
both modes keep one delay) moved from the T lines into the lumps. The lumps are then nearly
matched: at 24 segments the ripple is +0.26/-0.14 dB from 0.5 to 2 GHz, SDD21 14.05 dB at 1 GHz
(ngspice) and the pulse error 0.34 %.
