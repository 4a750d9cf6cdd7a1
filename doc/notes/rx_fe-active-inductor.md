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

With RD 45 ohm and CT 0.54 pF as before, figures from
`signoff sim signoff/fujara_rx.toml fe_ac --corner C`:

| corner | gain DC | gain 1 GHz | before (DC / 1 GHz) | peaking | BW | compression |
|---|---|---|---|---|---|---|
| tt | +0.19 dB | +0.18 dB | +0.10 / -2.39 | 1.06 dB | 2.92 GHz | 0.21 dB |
| ss | +0.09 | -0.01 | +0.03 / -2.45 | 0.99 | 2.71 | 0.92 |
| ss_cold | +1.51 | +1.62 | +0.85 / -1.20 | 1.19 | 2.95 | 0.52 |
| ff | +0.08 | +0.05 | +0.03 / -2.50 | 1.09 | 3.12 | -0.13 |

The 1 GHz gain rises by 2.4 to 2.8 dB. Supply current and input bias are unchanged.

**The lane at ss_cold.** With those sizes the lane at ff
(`signoff sim signoff/fujara_rx.toml lane --corner ff`) gained:

| ff | eye | h0 | largest one | dLev | pad-to-slicer gain at 1 GHz | boost |
|---|---|---|---|---|---|---|
| before | 165.1 mVppd | 112.8 mV | 140.4 mV | 17 | 1.44 dB | 6 |
| with the active inductor, RD 45 ohm, CT 0.54 pF | 208.3 mVppd | 142.9 mV | 180.5 mV | 24 | 3.81 dB | 5 |

At ss_cold, though, the model (`signoff sim signoff/fujara_rx.toml model --corner ss_cold`)
trained boost 3 (5 before). h0 came out at 290 mV and the largest one at 336 mV, against the lane's
rows of 250 and 300 mV. The CTLE makes its peaking by lowering its DC gain. Each dB of rx_fe
lift lets the training step down about a code, which raises the low-frequency gain by more than
the lift. At ff the model's h0 equals the lane's (143.4 against 142.9 mV), so the lane at ss_cold
would miss both rows.

**Settled at ss_cold.** The whole lane's gain at ss_cold has to come down, and the active inductor
cannot give ff more than ss_cold: its zero is lowest with wcs R and C, and MA carries least at
ss_cold. The settlement takes the lift back from the RGC load and from CT:

| RD, CT | boost trained at ss_cold | h0 | largest one | model eye |
|---|---|---|---|---|
| 45 ohm, 0.54 pF | 3 | 290 mV | 336 mV | 474 mV |
| 38 ohm, 0.54 pF | 3 | 248 | 286 | 406 |
| 36 ohm, 0.54 pF | 2 | 257 | 316 | 383 |
| 38 ohm, 0.38 pF (stands) | 4 | 215 | 242 | 364 |

A smaller RD also raises d1's pole. Going from 38 to 36 ohm therefore trained a lower code and
moved h0 up, not down. A smaller CT gives back the peaking that the active inductor now supplies.
It holds 1.84 GHz with ss devices and bcs RC at 105 C (1.59 GHz with 0.54 pF).

What stands (RD 38 ohm, CT 0.38 pF), from `signoff sim signoff/fujara_rx.toml fe_ac --corner C`:

| corner | gain DC | gain 1 GHz | peaking | BW | RL | compression | headroom |
|---|---|---|---|---|---|---|---|
| tt | -1.24 dB | -1.61 dB | 0.79 dB | 2.46 GHz | 18.7 dB | 0.11 dB | 100 mV |
| ss | -1.34 | -1.91 | 0.70 | 2.28 | 16.2 | 0.67 | 73 |
| ss_cold | +0.08 | -0.32 | 0.87 | 2.45 | 17.1 | 0.09 | 106 |
| ff | -1.33 | -1.61 | 0.83 | 2.67 | 22.1 | -0.06 | 118 |

The 1 GHz gain is 0.5 to 0.9 dB above where it stood without the active inductor, and the DC gain
is 1.3 to 1.4 dB lower at tt, ss and ff (0.8 dB at ss_cold). The 1 GHz spread over the corners is 1.6 dB (1.3 dB before).

The lane at ss_cold with these sizes (`signoff sim signoff/fujara_rx.toml lane --corner ss_cold`):
boost 4, dLev 40, eye 327.8 mVppd (249.7 before), h0 214 mV, largest one 254.4 mV, pad-to-slicer
gain at 1 GHz 6.80 dB (5.98 before), sampling instant 25 ps from the scan's largest. Every lane row
is met there. The model at tt, ss and ff trained boost 4, 3 and 5, with eyes of 232.5, 255.0 and
185.0 mV (198.2, 215.2 and 164.9 before).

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

## With the booster at the data rate
The input node no longer rises toward 1 GHz (|1 + A| 3.5 to 3.9 there, extracted), so the pad
voltage stays flat and the active inductor's lift shows whole: 2.2 to 2.3 dB of peaking on the
extracted block (2.7 dB on the schematic), where the rising input used to cancel it. The 1 GHz gain
rose about 3 dB, then RD went from 38 to 33 ohm (-1.1 dB) because the trained lane at ss_cold put
h0 at 279 mV against its 250 mV row (schematic). Extracted, `signoff sim signoff/fujara_rx.toml
fe_ac --corner C`: the 1 GHz gain is -0.34 (tt), -0.66 (ss), +0.50 (ss_cold) and -0.33 dB (ff), the
DC gain -2.4 to -1.4 dB. +3 dB at 1 GHz would now need about 0.7 to 1.7 dB more gain at every
frequency, and the trained lane at ss_cold (h0 215.7 mV, largest one 246.8 mV, extracted) has
34 mV of h0 row left: the lane's own rows, not only the ss compression, hold the gain where it is.
A smaller CT (0.25, 0.18 pF) only took 0.4 and 0.6 dB off the 1 GHz gain (schematic, ss_cold).
