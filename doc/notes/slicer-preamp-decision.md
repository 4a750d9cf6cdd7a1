# slicer: behind the preamp, the 2 mV decision missed 430 ps at ss_cold

**Failure.** With a preamp in front of each slicer (B15), slicer_tr drives the slicers through
their preamps and reads every figure at the CTLE output (V2). The slicer as it was (6 um input
pair, 12 um tail, neutralising MIM on each input) decided +2 mV after -2 mV in 453 ps at ss_cold
against 430 (tcq section of slicer_tr in a scratch deck, `signoff sim ... --corner ss_cold`),
and 20 mV in 286 ps against 300. The preamp's gain (1.47 at ss_cold) raises a 2 mV input to
about 3 mV at the slicer, but two things take more than that back:
- the slicer's pins now sit on the preamp's loads (about 1.7 kohm and 15 fF a side) in place of
  the CTLE's 333 ohm and 80 fF, so when the tail closes, the input pair's Cgs and the
  neutralising MIM (each input to the opposite drain) pull both inputs down by 125 mV at
  ss_cold (8 to 12 mV at the CTLE before): the pair integrates at a lower VGS;
- the trim referred to the CTLE output is (code - 15.5) x 2.9 mV, so code 16 sits about 1.5 mV
  up and +2 mV is only about 0.5 mV above the threshold (the q-rising case is the slow one).

**Fix.** The neutralising capacitors are gone: the preamp keeps the kick off the CTLE output
(slicer_tr at ff without them: 0.03 mV differential and 0.8 mV common mode at the instants with
+-250 mV in). The input pair went from 6 to 10 um and its tail from 12 to 20 um (slicer_err's two
pairs and tails alike); the pair now loads only its preamp (3.46 GHz at ss into it).

Scratch tcq at ss_cold (2 mV, q rising / falling, ps; trim string at the old step, so code 16
sits lower than at the final step):

| slicer | 2 mV | 20 mV | input dip |
|---|---|---|---|
| 6 um, MIM (as it was) | 453 / 416 | 286 | 125 mV |
| 6 um, no MIM | 437 / 417 | 284 | 96 mV |
| 8 um (tail 16), no MIM | 422 / 409 | 274 | 119 mV |
| 10 um (tail 20), no MIM | 414 / 404 | 268 | 136 mV |
| 10 um, trim MIM 40 -> 10 fF | 423 | | |
| 10 um, string step for 2.9 mV at the output | 437 / 393 | 267 | |

Kept: 10 um pair, 20 um tail, no neutralising MIM, and the lift capacitors (the smallest MIM
from each input to clk: the dip 139 -> 117 mV at ss_cold). Scratch, trim string at 5.21 mV: 406
against 427 ps; they load the preamp, whose bandwidth into the slicer is 3.18 GHz at ss (3 GHz
row). At the final trim step code 16 sits higher, and the margin is smaller (`signoff sim signoff/fujara_rx.toml slicer_tr --corner C`), ps:

| corner | 2 mV, q rising / falling | 20 mV |
|---|---|---|
| tt | 210 / 211 | 169 |
| ss | 324 / 307 | 234 |
| ss_cold | 424 / 387 | 260 |
| ff | 148 / 153 | 126 |

Cost: the slicer's energy a decision (its supply, the trim string included, not the preamp)
rose to 144 (tt), 126 (ss), 118 (ss_cold) and 167 fJ (ff): over the architecture's 150 fJ at ff
(open; no row holds it).
