# preamp: the CMFB amplifier's reference input leaves saturation

**Failure.** `preamp` bench, headroom at balance: XMR, the CMFB amplifier's input on the
reference, has vds - vdss of 2.8 mV (tt), 31 mV (ss) and -35.5 mV (ff) against the 50 mV row;
271 mV at ss_cold. At +-300 mV in: -0.2, 24.6 and -37.0 mV. Every other saturated device keeps
105 mV or more.

**Cause.** XMR's drain is the amplifier's output cmo, which the loop sets to the gate voltage
that XMV (triode, 20 um) needs to pull vb to its level: 0.61 V (ff) to 0.77 V (ss_cold). Its
source ot sits one weak-inversion VGS under the inputs' CM, 0.7083 vdd (0.81 to 0.89 V), so at
ff and tt the output can't fall to where XMV wants it with XMR saturated. The window is set by
the inputs' level, not by XMV's width: a narrower XMV raises cmo at every corner and runs XMPB
out of room at ss_cold, where cmo is already 0.77 V.

**Fix (in spice/preamp.spice, not yet made).** Sense and reference both at 0.8 of their level:
a 24 kohm rppd from cms to vss (XRS3, w 1, l 92.04; 6 kohm of shunt Thevenin above it) and the
reference divider retapped to 0.8 x 0.7083 vdd (XRR1 l 80.35, XRR2 l 105.15, the same 96.7 kohm).
The divider's 28 uA comes out of the loads' current, which the output CM fixes, so the supply
does not rise. ot falls about 0.17 V at every corner; the amplifier's tail XMT gives up as much,
and keeps 146 mV at ss and ss_cold. With XCC at 150 fF (w 10, l 10, for the loop; see the CM
step below), a trial copy in the `preamp` bench:

| corner | least headroom, balance / +-300 mV (mV) | device | gain 1 GHz | CM step overshoot |
|---|---|---|---|---|
| tt | 138.9 / 136.2 | XMR | 1.32 | 28 % |
| ss | 146.9 / 146.7 | XMT | 1.25 | 0.1 % |
| ss_cold | 146.3 / 145.8 | XMT | 1.39 | 0.5 % |
| ff | 109.8 / 108.3 | XMR | 1.38 | 51 % |

A weaker divider (48 kohm, 0.89 of the level) with XCC as drawn gave 44 mV at ff and a
99 % overshoot of the output CM after a 25 mV CM step; with the cell as it stands the overshoot
is 38 % (tt), 70 % (ss), 25 % (ss_cold) and 55 % (ff).

**Adopted.** The cell now senses 0.8 of the output CM (XRS3 from cms to vss) against 0.8 of the
reference, with 150 fF on cmo, as the first change above, together with the 7 um pair and a
2 x 20 kohm shunt (preamp-input-capacitance.md). `signoff sim signoff/fujara_rx.toml preamp
--corner C`: least headroom 114.5 (tt), 137.3 (ss), 147.7 (ss_cold), 82.7 mV (ff) at balance,
81.1 to 146.1 mV at +-300 mV; output CM within -13.3 to +5.2 mV of 0.7083 vdd.
At the crossed corners with ff devices at 105 C and 1.14 V, XMR still runs short: -52 mV with bcs
passives, -70 mV with wcs (doc/notes/corners-crossed.md).
