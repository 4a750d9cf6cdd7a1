# ctle: 1 GHz gain highest at ss_cold, lowest at ff

Review T4 holds the pad-to-slicer gain at 1 GHz, at the trained codes, within 3 dB over the corners.
In the sign-off run of f5988f6 it spread 4.1 dB: 1.01 dB at ff (boost 6) to 5.08 dB at ss_cold
(boost 5), lane figures on the extracted front end.

## Where the 4.1 dB came from
- **rx_fe: 0.7 dB.** Its extracted 1 GHz gain is -2.14 dB at ss_cold and -2.81 dB at ff (same run).
- **CTLE: 3.4 dB in the lane.** `signoff sim signoff/fujara_rx.toml ctle_ac --corner C` gives
  7.25 dB (ss_cold, code 5) against 3.69 dB (ff, code 6).

Each stage's tail current is set by its CMFB to (vdd - Vref)/RL, so gm RL and gm Rs hold over the
rppd corners. The zero 1/(Rs Cs) does not: rppd and MIM both move 10 % the same way, so Rs Cs is
+21 % at wcs and -19 % at bcs. To split the CTLE's part, ctle_ac's deck was rerun at code 5 with the
corner's pieces swapped (scratch .ac, the bench's netlist and load):

| devices, temperature, vdd | rppd, MIM | 1 GHz gain, code 5 |
|---|---|---|
| ss, -40 C, 1.14 V | wcs, wcs (ss_cold) | 7.25 dB |
| ss, -40 C, 1.14 V | wcs, typ | 6.47 |
| ss, -40 C, 1.14 V | typ, wcs | 6.33 |
| ss, -40 C, 1.14 V | typ, typ | 5.54 |
| ff, -40 C, 1.26 V | typ, typ | 5.58 |
| ff, -40 C, 1.26 V | bcs, bcs (ff) | 3.69 |
| ff, -40 C, 1.26 V | wcs, wcs | 7.30 |

With the passives held at typ, ss and ff devices give the same gain (5.54 and 5.58 dB). gm/ID is
12.2 and 11.5 at stage 1, and the supply makes up the difference. So the CTLE's 3.56 dB from
ss_cold to ff is the passives' corner alone: rppd about 0.9 dB and MIM about 0.8 dB each way.
"gm/ID rises when cold" explains ss_cold against ss (105 C) instead: 7.25 against 5.06 dB at code
5, with gm/ID 12.6 and 10.5 at stage 1 and 11.6 and 9.8 at stage 2.

## Attempts
**1. Cs 700 -> 520 fF, the bank rescaled.** At code 7 the 1 GHz gain went from 10.5 dB (ss_cold)
and 6.8 dB (ff) to 7.6 dB and 3.7 dB. Every corner moved down about 3 dB, and the peaking rows kept
1.5 dB of margin at ss. The spread stayed at 3.9 dB at code 7. Kept.

**2. Cs as PMOS gate capacitance (kept).** Each stage's MIM (520 fF between the sources) became two
sg13_lv PMOS capacitors of 190 um x 0.5 um (19 fingers). Each has its gate on one source, and its
channel and well on a node m held at vdd by 20 kohm of rppd. For the differential signal, m is a
virtual ground: 1.17 pF a side at tt, 585 fF between the sources. The capacitors sit in strong
inversion at Vsg = 0.82-0.89 V.

The kit's gate oxide is x1.04 at ss and x0.96 at ff, so this capacitance falls where rppd rises.
A 10 um x 0.5 um PMOS (scratch .ac at 1 GHz, each corner's devices and temperature) gives 12.27
(tt), 11.65 (ss), 12.09 (ss_cold) and 12.86 fF/um2 (ff). Rs Cs then moves +8 % (ss_cold) and -5 %
(ff), against +21 % and -19 % with MIM. The capacitance changes by less than 2 % over +-100 mV at
the sources. At Vsg 0.5 V it would cancel rppd entirely (9.73 against 11.84 fF/um2), but there it
doubles over 0.2 V, and the sources carry the signal. The DC operating point is unchanged:
the same currents, CM and headroom.

`signoff sim signoff/fujara_rx.toml ctle_ac --corner C`, before (MIM) -> after:

| corner | 1 GHz gain, codes 0..7 (dB) | peaking code 0 / 7 | CM | headroom | mute |
|---|---|---|---|---|---|
| tt | 5.19 4.80 4.61 4.54 4.56 4.63 4.75 4.89 -> 5.61 5.34 5.24 5.24 5.32 5.43 5.58 5.74 | 2.11 / 12.54 -> 2.54 / 13.39 | 0.850 V | 113.4 mV | 3.1 uV |
| ss | 4.79 4.66 4.68 4.77 4.90 5.06 5.23 5.41 -> 4.62 4.45 4.44 4.50 4.63 4.78 4.94 5.12 | 2.56 / 13.53 -> 2.39 / 13.24 | 0.807 V | 92.2 mV | 4.2 uV |
| ss_cold | 7.15 6.96 6.93 6.99 7.10 7.25 7.42 7.59 -> 7.14 6.95 6.91 6.97 7.08 7.23 7.40 7.57 | 2.73 / 14.01 -> 2.71 / 13.99 | 0.808 V | 115.8 mV | 5.0 uV |
| ff | 5.37 4.69 4.23 3.94 3.77 3.69 3.69 3.73 -> 6.32 5.93 5.73 5.66 5.68 5.75 5.86 5.99 | 1.61 / 10.99 -> 2.56 / 13.25 | 0.892 V | 142.2 mV | 2.1 uV |

CM, headroom, supply current (3.75 mA tt, 4.34 mA ff) and the DC gains are unchanged. The mute
residual moved by under 0.2 uV.

From ss_cold to ff the spread falls from 3.55 to 1.48 dB at code 5, and from 3.73 to 1.54 dB at
code 6. Code-7 peaking now spans 13.24-13.99 dB over the corners (10.99-14.01 before). Over all four
corners, code 5 spans 4.78 (ss) to 7.23 dB (ss_cold), against 3.69 to 7.25 dB before.

The model at each corner (`signoff sim signoff/fujara_rx.toml model --corner C`). The pad-to-slicer
gain is read at 1 GHz from the model's own chain .ac (rx_fe extracted and CTLE) at the trained code.
The before figures for ff and ss are the same bench on the MIM netlist; those for tt and ss_cold are
from the sign-off run of f5988f6:

| corner | boost | dLev | model eye | h0 | largest one | pad-to-slicer at 1 GHz |
|---|---|---|---|---|---|---|
| tt | 5 -> 4 | 22 -> 23 | 194.5 -> 234.0 mV | 121.6 (lane) -> 140.4 mV | 147.5 (lane) -> 160.8 mV | 1.62 (lane) -> 2.30 dB |
| ss | 5 -> 5 | 25 -> 24 | 217.5 -> 214.0 | 125.7 -> 123.8 | 140.0 -> 137.1 | 1.41 -> 1.14 |
| ss_cold | 5 -> 5 | 35 -> 35 | 310.7 -> 310.5 | 182.6 (lane) -> 180.0 | 211.1 (lane) -> 198.9 | 5.08 (lane) -> 5.09 |
| ff | 6 -> 4 | 18 -> 22 | 155.0 -> 217.2 | 104.9 -> 137.4 | 129.9 -> 162.5 | 1.04 -> 2.98 |

ff now trains two codes lower with a 40 % larger eye, and its h0 moves away from the 100 mV floor.
From ss_cold to ff the pad-to-slicer spread falls from 4.1 to 2.1 dB.

The crossed corners that the locked set cannot reach were run the same way as the table above
(scratch .ac of ctle_ac's deck). Code-7 peaking with bcs passives rises from 10.42 to 11.65 dB
(ss devices, 105 C), from 10.60 to 12.27 dB (ss, -40 C) and from 10.91 to 12.70 dB (ff, 105 C),
against 12 dB. Code-0 peaking with ff devices and wcs passives rises from 3.01 to 3.29 dB (-40 C),
against 4 dB.

**What remains: 3.95 dB, from ss (1.14 dB) to ss_cold (5.09 dB).** These two corners share
devices, supply and passives, and differ only in temperature. The CTLE gives 2.45 dB of it (gm/ID,
above). rx_fe gives 1.5 dB (-3.69 against -2.20 dB). The MOS capacitor does not touch this. Its own
capacitance is 4 % lower at 105 C than at -40 C (MIM is flat), which costs ss 0.3 dB.

gm RL = (gm/ID)(I RL), and the output CM fixes I RL, so a temperature-flat gain needs a load whose
AC value rises with temperature relative to its DC drop. Two such loads were costed by hand and
neither fits:
- An rsil shunt between the outputs (+3100 ppm/K) would cost 2.8 dB a stage for 1.1 dB of
  compensation.
- A PMOS current source carrying part of the load's current has no headroom in a 0.2 V drop.

The row therefore stays open on temperature. Meeting it needs the cold corner's gain about 1 dB
lower relative to ss, in the front end or the CTLE.
