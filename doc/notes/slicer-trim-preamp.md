# slicer: the trim at the CTLE output spreads 1.27 to 1.34 over the corners behind the preamp

**Failure.** Referred to the CTLE output, the trim is the slicer's trim over the preamp's gain,
times how much stronger the trim pairs are than the input pair at the decision. Behind the preamp
that last factor is no longer near 1.1: the slicer's inputs sit on the preamp's loads (about
1.7 kohm and 15 fF a side), the tail's fall pulls both inputs down by 100 to 140 mV while the
trim gates sit on 40 fF of MIM, and the input pair integrates at a lower VGS than the trim pairs.
The factor is about 1.5 at ss_cold and 1.8 at ff, and with vdd (+10.5 % from ss_cold to ff) the
half span at ff is 1.27 to 1.34 times that at ss_cold. The three trim rows need at most 1.18
(a largest step of 3.2 mV against a smaller side of 40.5 mV over 15 steps, with the carries
short). With the old string and the 6 um pair the half span was 42.75 (ss_cold), 49.5 (tt) and
54.25 mV (ff).

Scratch trim searches (the trim section of slicer_tr alone, `signoff sim` of a scratch
configuration at the corner; half span, mV):

| slicer | string unit at 1.2 V | ss_cold | ss | ff | ff / ss_cold |
|---|---|---|---|---|---|
| 6 um pair, neutralising MIM (as it was) | 3.74 mV | 42.75 | | 54.25 | 1.27 |
| 8 um pair, no MIM | 3.74 mV | 32.0 | | 42.25 | 1.32 |
| 10 um pair, trim MIM 10 fF | 3.74 mV | 23.5 | | 32.5 | 1.38 |
| 10 um pair | 6.12 mV | 49.0 | | 62.75 | 1.28 |
| 10 um pair | 5.21 mV | (41.7) | 42.5 | (53.4) | |
| 10 um pair, lift capacitors to clk | 5.21 mV | 31.5 | | 42.25 | 1.34 |

(figures in brackets scaled from the row above by the string's step.) The lift capacitors,
kept for the 2 mV decision at ss_cold (slicer-preamp-decision.md), make the input pair stronger
at the instant and the trim weaker, more so at ss_cold: the spread grows from 1.27 to 1.34.

**Fix (part).** The string's unit went from 3.74 to 6.85 mV at 1.2 V (76.0 kohm, 15.8 uA). At 7.03
mV (`signoff sim signoff/fujara_rx.toml slicer_tr --corner C`) the half span was 43.0 (ss_cold),
44.5 (ss), 50.5 (tt) and 58.0 mV (ff), the smaller side 41.7, 43.3, 50.1 and 57.5 mV, the
largest step 3.02, 2.89, 3.38 and 3.90 mV; 6.85 mV sits between the smaller side at ss_cold
(>= 40.5) and the half span at tt (<= 49.5). Smaller trim MIM (the trim gates kicked as far as
the inputs) widened the spread, as did a wider input pair.

Figures at 6.85 mV (`signoff sim signoff/fujara_rx.toml slicer_tr --corner C`), mV:

| corner | thr(0) / thr(16) / thr(31) | trim_range | range about 16 | largest / smallest step | memory |
|---|---|---|---|---|---|
| tt | -47.75 / 1.34 / 50.75 | 49.25 | 49.09 | 3.27 / 1.05 | 2.75 |
| ss | -43.25 / 1.40 / 43.75 | 43.5 | 42.35 | 2.86 / 2.43 | 0.25 |
| ss_cold | -42.25 / 0.98 / 41.75 | 42.0 | 40.77 | 2.76 / 2.46 | -0.5 |
| ff | -54.25 / 1.57 / 58.25 | 56.25 | 55.81 | 3.79 / 0.75 | 3.25 |

Open: the half span and the largest step at ff, and the largest step at tt. What would close
them: a step that does not follow vdd (the string is a ratio of vdd, +10.5 % of the spread), or
the trim put in front of the preamp's gain (a current into the preamp's loads, whose gain spread
would then not divide it).
