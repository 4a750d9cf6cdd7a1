# slicer: the switched-capacitor trim that holds the preamp's trim gates

`spice/slicer.spice` carries the data slicer's 5-bit binary switched-capacitor offset trim, as
the specification names it (design review D3, W2); `spice/preamp.spice` carries the pair it drives.

**How it works.** Each side has a binary array of the kit's smallest MIM (1.14 um square,
2.13 fF): 1, 2, 4, 8 and 16 units, and an attenuator of 244 units to vss. ckw (250 MHz) runs three
steps in turn on its rise: the reset switches open, the bottom plates go up (an's the bits, ap's
their complements), and the hold switches join the top plates to tp and tn; on its fall the hold
opens, the bottoms go down, and the reset joins the tops to each other and to v0. The top plates
float while the bottoms move, so by charge

    tn = v0 + vdd Cu k / Ctot,   tp = v0 + vdd Cu (32 - k) / Ctot,

k the code (the 32nd unit is a fixed one on ap, so that code 16 sits at zero and not half a step
above it), Ctot about 276 units with the switches' junctions. tn - tp = vdd Cu (2k - 32) / Ctot:
8.7 mV a code at the trim gates at 1.2 V, from capacitor ratios and vdd. The common mode,
v0 + 16 vdd Cu / Ctot, does not depend on the code; v0 = 0.6624 vdd from a 120 kohm rppd divider
puts it at the CTLE's 0.85/1.2 of vdd with the hold switches' charge (about 13 mV of it at tt).
In the periodic state nothing flows through the reset switches: the bottoms' fall takes each top
back to v0 by itself. The reset replaces leakage and takes in a new code; the short between the
tops carries a code change's kick.

**The trim pair.** tp and tn are the gates of two fingers beside the preamp's six (each of the
pair's 1 um fingers, L 0.2 um), with their own rppd tails of 3 x RT to the same vb: each trim half
is a third of an input half at the same current density, so the trim adds (2/6)(tn - tp) to the
preamp's input at any corner, 2.9 mV a code at 1.2 V. Nothing is switched on the preamp's output
or by the data-rate clock (W2): the trim drains are static, and 20 fF of MIM on each hold node
keeps the drain coupling small.

**Why not the others.**
- Trim pairs in the StrongARM (the string and pairs of review L4, withdrawn): behind the preamp
  the tail's fall kicks the input pair's gates down while the trim gates sit on their MIM, so the
  pairs acted 1.5 (ss_cold) to 1.8 (ff) times their width ratio: half span 57.5 mV at ff
  (slicer-trim-preamp.md).
- One trim finger of seven, the DAC swinging the trim gates +-155 mV a side: at ss_cold the
  finger nearly turns off at the ends. Half span 42.25 mV at tt and 36.5 at ss_cold (scratch runs
  of slicer_tr's trim section).
- Bottoms swapped between reset and hold (twice the step a unit): every unit moved every ckw,
  215 fJ a decision at tt against 144 with the string.
- The pair at 7 x 0.2 um: 12.9 fF of input and 2.98 GHz at ss_cold (`signoff sim
  signoff/fujara_rx.toml preamp --corner ss_cold`), against 12 fF and 3 GHz; at 6 x 0.2 um 11.2
  fF and 3.07 GHz.
- The hold switches closing before the bottoms rose (the first sequence): tp and tn shared their
  charge with tops still at v0, and the held difference fell to 30 % for the first nanosecond of
  each hold (fit-trim-hold.md). Now the hold waits for the bottoms (three gates after bvb).
- The hold switches' charge: without dummies the trim gates rose 60 mV in reset (tt; 2 um
  switches, 20 fF), which moves the trim pair's gm; dummies driven one gate before the hold opened
  took little of it, and drove the difference 4 % up. Dummies of half the width on hbd, just
  after the hold opens: the common mode moves 3 mV (tt) and 4 mV (ss_cold) between hold and reset,
  the difference 0.3 % (tt) and 1.4 % (ss_cold).
- 0.5 um hold switches (a quarter of the charge): at ss_cold, from the operating point, the hold
  nodes rose from 0.04 V over three ckw periods, the held difference overshooting to 0.45 V.

**Settling.** A code reaches tp and tn at the next ckw rise. From the operating point (ckw low,
the hold nodes floating where leakage leaves them) the first hold brings the difference within 5 %,
the second within 0.2 % (scratch runs at tt and ss_cold): slicer_tr and the model's slicer deck
read the trim in the second hold, and offset_cal waits its settle count after each code.

**Figures.** slicer_tr at each corner (`signoff sim signoff/fujara_rx.toml slicer_tr --corner C`):

| corner | half span | smaller side | code 16 | steps (mean 0-7, mean 16-31, 7-8, 15-16) largest / smallest | 2 mV decision | preamp input |
|---|---|---|---|---|---|---|
| tt | 46.0 mV | 44.6 | +0.19 | 2.97 / 2.95 | 225 ps | 10.64 fF |
| ss | 43.0 | 41.8 | +0.11 | 2.80 / 2.53 | 328 | 10.01 |
| ss_cold | 43.0 | 41.8 | +0.04 | 2.79 / 2.76 | 420 | 10.51 |
| ff | 48.4 | 46.9 | +0.23 | 3.13 / 3.10 | 162 | 11.36 |

(The preamp's pairs at 6 x 0.18 um, rshunt at 100 Gohm.) The rows want 40.5 to 49.5 mV and a
largest step of 3.2: the step follows vdd, 1.105 from ss_cold to ff, and the trim pair's gm adds a
few %. At 1 Gohm the held gates leaked: ff's largest step read 3.30 mV and its half span 47.3, with
the pairs at 6 x 0.2 um (doc/notes/rshunt-rgc-bias.md). The attenuator went from 209 to 240, 237
and 244 units.

**The operating point.** The tops and held gates have no DC path. With rshunt at 1 Tohm the
plain operating point failed at ff (slicer_tr, the lane) and at tt (the model's slicer deck); an
.ic in the cell made slicer_tr's plain `op` fail at ff. rshunt at 1 Gohm solved every deck but
moved the front end's bias and drained the held gates (doc/notes/rshunt-rgc-bias.md). slicer_tr
and the trim bench set 100 Gohm in their decks: slicer_tr solves at every corner, and the trim
bench, like clk_timing, starts the held gates at the CTLE's level by `.ic`. The lane and the
model's decks keep 1 Gohm. Decks that hold ckw low put the trim gates on the CTLE's common mode by
source.

**Energy.** The bottoms draw about 32 units of charge a ckw and the divider 10 uA: slicer_tr's
energy a decision rose from 144 to about 190 fJ at tt, against the plan's 150 (0.1 mW on the lane).
