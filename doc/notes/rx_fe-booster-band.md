# rx_fe: the booster's narrow band cost bandwidth

**Failure.** The booster drives M1's gate (0.3 pF Cgs + 0.16 pF overlap to the drain, 400 um)
through RB ~2 k: its pole is near 150 MHz. Above it M1's gate follows x through Cgs, the input
impedance rises to about 3/gm1 (~40 ohm), and the input current goes into the 0.6 pF at x.
The EMF-to-output bandwidth was 1.57 GHz at tt.

**Fix.** CG (1 pF MIM, M1's gate to vss) keeps the gate an AC ground above the booster's band.
Zin then settles at 1/gm1 ~14 ohm (RS + Zin = 58 ohm, return loss >= 15.8 dB): 2.08 GHz at tt.
A larger CG only moves the booster's band below the 10 MHz reference (Zdiff at 10 MHz rises to
118 ohm) and was not used. What remains is a gradual 1.5-1.8 dB slope from 50 MHz to 1 GHz
(Zin 3 -> 14 ohm). The RC degeneration of the gain stage (CT) takes up the edge: bandwidth
1.76 (ss) .. 2.21 GHz (ss_cold), peaking < 0.01 dB. The model must fit this slope per corner.

## The booster did no work at the data rate (design review B10, V4)

**Failure.** With CG in place the booster's gain from x to M1's gate was 1.46 at 10 MHz and 0.38
at 1 GHz: it drove M1's 400 um gate, CG and C2 from RB (2 k) with 1.9 mS. fe_ac on the schematic
at ss (`signoff sim` with the cells' schematics) printed |1 + A| 2.56 at 10 MHz and 0.66 at 1 GHz:
the input node's impedance was 0.42 of 1/gm1 at 10 MHz and 1.31 at 1 GHz, so the regulated
cascode only lowered Zin below the band, and the shelf between cost bandwidth.

**Fix.** |1 + A| at 1 GHz is set by the booster's gm against the capacitance of M1's gate, seen
through C2: M1 down to its floor, nothing else on its gate, and gm bought at a density where
gm/ID is high. Each step, fe_ac at ss on the schematic, |1 + A| at 1 GHz:

| step | \|1 + A\| 1 GHz | note |
|---|---|---|
| CG gone, M1 250 um, MB a 20:1 copy of MN0 (1.1 mA), RB 590 ohm | 2.27 | x fell to 0.276 V: MCS 38 mV over vdss |
| M1 200 um, M1R 0.35 um | 2.59 | |
| MB at L 0.3 | 2.03 | MB wider for the same copy ratio: 1.9 mA pulled bd into triode (-38 mV) |
| MB a 30:1 copy (1.6 mA), RB 440 ohm | 2.95 | MB's gm/ID 7 at MN0's 25 uA/um |
| M1 160 um | 2.89 | x fell again; the gate's capacitance is not all of the load |
| C1 2 pF, C2 5 pF, MB from its own diode at 16 uA/um (80 um) | 3.12 | C1 and C2 dividers 0.83 and 0.87 before |
| MB 100 um from its own diode (1.6 mA, gm 14 mS), RB 4 x 6 um | 3.51 | 4.05 at ss_cold; 3.03 on the first drawn block |
| M1 180 um; MB and its diode at L 0.13 (16 mS) | 3.98 | 4.41 at ss_cold; chosen |

At the 3.51 point the pieces at ss were: x to MB's gate 0.92 (C1 against MB's input), MB's
stage 4.4 at 10 MHz and 2.95 at 1 GHz (RB with MB's rds, its pole near 0.55 GHz on M1's gate
through C2 and MB's own drain), C2 onto the gate 0.92. The input node sits at 0.24 of 1/gm1 at
10 MHz and 0.31 at 1 GHz. The cost is current: 1.6 mA a side in MB and 62 uA in its diode, against
0.22 mA before.

**Knock-on: the lane's gain at ss_cold.** With the input flat to 1 GHz, rx_fe's gain at 1 GHz rose
about 3 dB at every corner (schematic, fe_ac: +1.56 dB at ss, +2.72 dB at ss_cold), and the
trained lane on the schematic (`signoff sim` of the lane at ss_cold with the cells' schematics)
put h0 at 278.5 mV and its largest one at 314 mV against the rows' 250 and 300, at boost code 2.
RD went from 38 to 33 ohm (-1.1 dB at every frequency; compression at ss 0.52 dB, from 0.69).
A smaller CT (0.25 and 0.18 pF) took only 0.4 and 0.6 dB off the 1 GHz gain: the 2.7 dB of
peaking on the schematic is the active inductor's lift, which the input's rising impedance used
to cancel.
