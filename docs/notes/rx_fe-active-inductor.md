# rx_fe: where the active inductor fits at 1.14 V

The specification asks for active-inductor peaking (the RGC paper's Section III.2: an NMOS with a
gate resistor, Z = (1 + s Rg Cgs)/(gm + s Cgs), inductive where Rg > 1/gm) after the RGC, before
the gain stage or as its load. At +-5 mA per side the gain stage's M3 swings +-0.7 mA about
0.64 (ss_cold) .. 0.83 mA (ff), and d3 swings +-0.25 V. A transistor load carries that swing in its
own current, and its voltage drop comes out of a 1.14 V stack.

## Placements that failed
Figures from benches/fe_ac.sp at the corner named.
- **Gain-stage load, gate resistor to vdd** (the paper's). d3 sits at vdd - VGS ~0.55 V, and the
  linear swing is about Vov: +-0.15 V per side against +-0.25 V.
- **NMOS in series with RL.** Another VGS of ~0.6 V of drop puts d3 at ~0.2 V, and M3 is in triode.
- **NMOS in parallel with RL.** At d3 = vdd - 0.37 V it is off (VGS 0.37 V). It turns on over the
  -0.25 V half-swing and clamps that half.
- **RGC load (6 mA).** d1 = vdd - VGS ~0.5 V leaves M1 0.2 V, and 1/gm changes 9:1 as M1 swings
  1 .. 11 mA.
- **Booster load.** Its VGS forces RB from 2 k down to 0.8 k, and the booster gain falls from 4 to
  2.6. Zdiff(ss) rises from 109 to 119 ohm, with no in-band gain.
- **PMOS diode with RG in series with RL, the gate level-shifted** (RL 386 ohm; MA 40 um;
  RG 5.9 k; a 40 uA sink on the gate, 0.24 V). At tt the 1 GHz gain went from -2.39 to +1.02 dB
  with 1.45 dB peaking, but compression rose to 1.38 dB. At ss_cold, d3 fell to 0.40 V and
  compression reached 2.63 dB. MA carried all of M3's +-100 % swing, and VSG - shift left d3 too
  low where VSG is highest.
- **The same with MA 100 um and a 0.35 V shift.** With ff devices at 105 C and 1.14 V, MA was in
  triode: vsd 0.12 V against vdss 0.245 V. At ss_cold, d3 was 0.59 V. From ss_cold to that point,
  the PMOS's VSG falls by 0.16 V and its vdss rises by 0.09 V. A fixed shift holds one end only.
- **NMOS follower with a gate resistor between d1 and C3** (10 um, 150 uA, Rg 3.3 k). There was
  no peaking: C3 and M3's gate are too light to resonate with the follower's inductance at that
  current. DC gain fell to -1.6 (tt) and -1.0 dB (ss_cold), and 1 GHz gain to -4.1 and -3.0 dB.
  Compression was 1.04 dB at ss_cold, with the follower's source at ~0.27 V.
- **Gate resistor in the output follower MS** (2.2 .. 10.5 k). MS's gate capacitance to vss makes a
  pole, not a zero: bandwidth fell from 3.1 to 1.84 (2.2 k) and 0.63 GHz (10.5 k) at ss_cold.

## What stands
The gain stage's load is RL in series with the active inductor MA || RP:
- **MA** is a PMOS diode through RG (4.2 k).
- **ML**, a 30 uA sink on MA's gate, drops 0.13 V across RG. MA's vsd is then VSG - 0.13 V, and
  at DC the gate still follows the drain.
- **CA** (96 fF) lies across gate and source with Cgs.
- **RP** (737 ohm) lies across MA.

RP carries 65 (ff) to 80 % (ss_cold) of the DC current. MA therefore sees only part of the
long-run swing, and RP sets the high-frequency level. The load rises from RL + RP || 1/gm
(~520 ohm) above the zero 1/(2 pi RG C) (0.29 to 0.40 GHz) toward RL + RP || RG (~950 ohm), up to
the pole gm/(2 pi C) (3.3 to 6.3 GHz).

Figures from `signoff sim signoff/fujara_rx.toml fe_ac --corner C`:

| corner | gain DC | gain 1 GHz | before (DC / 1 GHz) | peaking | BW | compression |
|---|---|---|---|---|---|---|
| tt | +0.19 dB | +0.18 dB | +0.10 / -2.39 | 1.06 dB | 2.92 GHz | 0.21 dB |
| ss | +0.09 | -0.01 | +0.03 / -2.45 | 0.99 | 2.71 | 0.92 |
| ss_cold | +1.51 | +1.62 | +0.85 / -1.20 | 1.19 | 2.95 | 0.52 |
| ff | +0.08 | +0.05 | +0.03 / -2.50 | 1.09 | 3.12 | -0.13 |

The 1 GHz gain rises by 2.4 to 2.8 dB. Supply current and input bias are unchanged
(14.5 .. 15.9 mA, >= 6.05 mA a side).

An earlier step of the same circuit had CA 30 fF (zero at 0.66 .. 0.87 GHz), RP 1.0 k and
RL 295 ohm. It gave 1 GHz -0.97 .. +0.76 dB and DC -0.64 .. +0.38 dB, with 0.90 dB compression at
ss. It keeps the DC gain lower, but the 1 GHz gain is 0.9 dB less.

## Why not +3 dB at 1 GHz
The peaking figure is the EMF-referred response's maximum over its 10 MHz value. Above the
booster's band, Zin rises, so the pad voltage rises about 1 dB by 1 GHz. Each dB of pad-referred
rise from DC to 1 GHz then costs about a dB of peaking.

ss_cold rises about 0.5 dB more than the other corners, and it binds the peaking. Both the CT zero
and the active inductor's zero sit lower with wcs R and C, and at -40 C the RGC gives ~1 dB more
DC gain.

With the peaking at 1.5 dB, the 1 GHz gain stays within ~0.5 dB of the DC gain. +3 dB at 1 GHz
would then need ~+2.6 dB at DC. The ss compression forbids that: RL 373 ohm gave +0.40 dB DC and
1.52 dB compression at ss. The same limit holds with a larger CA and RP: CA 74 fF with RP 1.0 k
gave -0.01 dB at tt, +1.40 dB at ss_cold and 1.98 dB peaking there.
