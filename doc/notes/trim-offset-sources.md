# trim: where the data slicers' offset spread comes from (CTLE, preamp, StrongARM)

**Finding.** Referred to the CTLE output, the offset before trim of a data slicer splits into
three shares of about the same size: the muted CTLE's own output offset 6.7 mV, the preamp 5.0 mV
and the StrongARM 5.5 mV (σ over the 60 data slicers of 30 samples at tt). Their root sum of
squares is 10.0 mV; the whole, bisected at the CTLE output on the same samples, is 11.0 mV for
slicer E and 9.4 mV for slicer O (10.5 mV over the 60). Without the CTLE's share the preamp and
slicer give 7.5 (E) and 6.6 mV (O). The trim DAC adds 0.16 mV. So the CTLE is the largest share
(the design review, Review of the CTLE before its drawing, put its offset at 3σ ≈ 12 mV,
σ 4 mV), and the 10 mV row stays a miss for E with the preamp pair at 7 x 0.2 um.

**What was run.** A scratch ngspice deck per seed, not a sign-off bench (`ngspice -b run.sp`, one
thread, at tt, 27 C, 1.2 V, with the kit's `mos_tt_mismatch`, `res_typ_mismatch` and
`cap_typ_mismatch` libraries and `.option seed=N`, N = 1 to 30 as in the trim bench's sample
folders). Its devices are the trim bench's, instanced in the same order (CTLE muted at code 0,
preamps E and O, slicers E and O, the reference capacitors, the error slicer's two preamps and
slicer_err), so each seed draws the bench's mismatch; ideal sources were added only in series: at
each preamp's input (as the bench's vx) and between each preamp and its slicer. The kit draws its
mismatch once per instance and skips the draw where `mm_ok` is 0, which moves every later device's
draw, so switching mismatch off block by block would have given other samples; the shares were
read on the same samples at the nodes between the blocks instead:

- CTLE: -(outp - outn) by operating point with no drive.
- preamp: its input shorted at the CTLE's level (vx = -CTLE offset), its output over its DC gain G
  (from a second point 10 mV away); G is 1.258 to 1.281.
- StrongARM: bisection on the series source at its own pins with the preamp's input shorted; its
  threshold at the pins (the preamp's output plus the source) over G.
- trim DAC: its outputs after three refreshes on a 250 MHz ckw at code 16, times the trim finger's
  gain (0.138 to 0.149 of the pair's, by operating point), over G.
- whole: bisection at the CTLE output, as the trim bench reads it.

Each bisection judges a test value one decision after a forced decision at ±100 mV (±135 mV at the
pins), one search for each sign; the offset is the mean of the two thresholds. Nine steps, ±64 mV
in 0.25 mV at the CTLE output and ±96 mV in 0.375 mV at the pins; `tran 50p` (against 20p: within
one step).

With ckw held low the DAC's outputs float: the operating point puts them at 0.66 V, 15.5 mV apart
(seed 1, slicer E), where the trim finger carries almost nothing (its gain 0.0096 of the pair's
against 0.144 at 0.85 V). So in every operating point and bisection the preamps' trim gates were
held at v0 (0.85 V) from ideal sources, both alike, and the DAC was read on its own. Refreshed at
code 16 they sit at 0.851 V and 9.9 mV apart in the mean: +1.43 mV at the CTLE output in the mean,
half a step (code 16 is not the middle of 32), 0.16 mV σ.

**Figures.** σ over the 30 samples, mV at the CTLE output, tt (the deck above). Pelgrom: the kit's
lv NMOS threshold mismatch in its ngspice mismatch parameters, 3.9 mV·um per device (PMOS 2.2; the
process specification defines the coefficient but gives no lv MOS value), √2 more for a pair's
difference, each device's share through its sensitivity at tt without mismatch (scratch
`ngspice -b` decks on `mos_tt`, `res_typ`, `cap_typ`: the CTLE and preamp by operating point, the
StrongARM by the same bisection behind a preamp). The kit's other terms: ΔL 2 nm and ΔW 4 nm per
instance (σ, whatever the area or the fingers), current factor 0.5 %·um, rppd 0.33 %
(4 x 4.86 um) to 0.65 % (1 x 7.42 um) per device (read from 300 instances), MIM 1 %·um per
instance.

| share | E | O | E and O | Pelgrom, input pair | Pelgrom, every device | all the kit's terms |
|---|---|---|---|---|---|---|
| CTLE, muted output offset | 6.77 | 6.77 | 6.72 | 4.70 | 5.28 | 7.66 |
| preamp, input-referred | 4.91 | 5.10 | 5.01 | 4.66 | 4.99 | 5.64 |
| StrongARM at its pins / G | 5.03 | 5.61 | 5.54 | 3.85 | 5.40 | 5.80 |
| trim DAC at code 16 | 0.14 | 0.18 | 0.16 | | | |
| root sum of squares | 9.76 | 10.16 | 10.04 | 7.66 | 9.05 | 11.15 |
| whole, at the CTLE output | 11.01 | 9.44 | 10.46 | | | |
| whole less the CTLE's share | 7.48 | 6.57 | 7.39 | 6.04 | 7.35 | 8.09 |

Per sample the three shares add up to the whole within 0.36 mV (σ 0.15 mV): the blocks add
linearly. E's whole lies above its root sum of squares because over these 30 samples its shares
happen to correlate (CTLE with preamp 0.25), O's below (CTLE with preamp -0.17, preamp with
StrongARM -0.27); 30 samples give a σ to about ±26 % (95 %). Offsets range -26.0 to +25.5 mV,
inside the trim's ±45 mV.

The largest terms in the kit's figures (mV at the CTLE output):

| block | term | mV |
|---|---|---|
| CTLE | stage-1 pair M1 (40 x 0.13 um): VT / ΔL | 3.68 / 3.86 |
| CTLE | stage-2 pair M2 (50 x 0.13 um): VT / ΔL | 2.93 / 3.46 |
| CTLE | tails MT1, MT2 (100 and 120 x 0.35 um): VT | 1.57, 1.81 |
| CTLE | loads RL1, RL2 (4 x 4.86 um rppd) | 1.19, 1.40 |
| preamp | pair (7 x 0.2 um): VT / ΔL / current factor | 4.66 / 1.28 / 0.74 |
| preamp | loads (1 x 7.42 um rppd) | 2.08 |
| preamp | trim finger (1 x 0.2 um): VT | 1.77 |
| StrongARM | input pair M1, M2 (10 x 0.13 um): VT / ΔL | 3.85 / 1.69 |
| StrongARM | cross-coupled NMOS M3, M4 (3 x 0.13 um): VT / ΔL | 3.75 / 1.01 |
| StrongARM | lift capacitors; PMOS M5, M6 | 0.53; 0.47 |

**Where measurement and Pelgrom differ.** Pelgrom on the input pairs alone (7.66 mV for the three)
misses about 40 % of the measured variance:
- CTLE: measured 6.7 against 4.7 for its pairs. Its tails add 2.4 mV and its loads 1.8, and the
  kit's ΔL, one draw of 2 nm for a whole 8- or 10-finger device at L 0.13 um, adds as much as the
  pairs' VT (3.9 and 3.5 mV): a term that does not fall with width or fingers, only with L.
- StrongARM: measured 5.5 against 3.85 for its pair: the cross-coupled NMOS weigh 0.53 of the pair
  per mV of VT, and with 3 um against 10 they have 1.8 times its σ, so their share equals the
  pair's.
- preamp: measured 5.0 against 4.66 for its pair; the trim finger (1.77) and the loads (2.08) add
  to it (every device's VT 4.99, all the kit's terms 5.64).
The measured shares sit at 0.88 to 0.96 of all the kit's terms, inside the sampling error.

**What brings the whole to 10 mV or below.** A row read over 30 samples needs about 8 mV of true σ
to pass with margin. Variance at the CTLE output in the kit's terms (124 mV² now):
- the CTLE's pairs (49 mV², half ΔL, half VT): the largest lever. Longer L, for
  example 0.26 um at the same width, halves the VT part and more than halves the ΔL part (about
  -25 to -30 mV², an estimate, not run), at the cost of the pair's gate capacitance and gm, so the
  CTLE's peaking, gain at 1 GHz and band must be run again (`ctle_ac`).
- the StrongARM's M3, M4 (15 mV²): twice the area (6 x 0.13 or 3 x 0.26 um) takes about -7 mV²,
  against the decision-time rows.
- the preamp's loads at 2 x 14.84 um (1.96 against 1.98 kohm, 0.28 % per device, -3.5 mV²) and its
  trim finger at 2 x 0.4 um with the same tail (same W/L and current, so about the same step,
  -2.3 mV²).
- the preamp pair (22 mV²): more area costs input capacitance against the 12 fF budget (not run).
The StrongARM and preamp changes together give about 10.6 mV in the kit's terms, about 9.5 mV at
the measured scale: not enough margin alone; with the CTLE's pairs lengthened, about 8 to 9 mV.
Otherwise the row's scope: the slicer row reads "preamp included", and without the CTLE's share
the preamp and slicer give 7.5 and 6.6 mV, which meets it; the bench would then subtract the muted
CTLE's output offset (an operating point) and the CTLE's offset would need its own row.

**Also seen.** The decision memory, the difference of the two thresholds after a forced decision
at ±100 mV, is 2.0 to 2.5 mV at the CTLE output in every sample (mean 2.22), and 1.8 to 2.4 mV
from the bisection at the pins: it is the slicer's, not the preamp's. The 2 mV row is judged in
the calibration drive, whose decisions before are small, so this is an upper figure for it.
