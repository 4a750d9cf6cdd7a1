# slicer: the trim range followed the corner; a full-tree DAC tripled the bench time

**Failure 1 (review L4).** The switched-capacitor trim moved the threshold by (I/gm of the input
pair) x dC/C, so the pair's overdrive set the step: +-33 mV at ss_cold and +-54.6 mV at ff against
+-45 mV +-10 % (slicer-trim-corners.md).

**Fix.** The capacitor banks are gone. Trim pairs of the input pair's own 1 um fingers share its
source node and are cross-wired onto the integration nodes (the reference pair of slicer_err
is the model). With every pair at one common mode and one source, the differential currents are
gm x v with gm in the finger ratio, so threshold = (W_trim / W_in) x (vtp - vtn): resistor ratios
and vdd, not overdrive. The trim gates come from one rppd string of vdd centred on 0.85/1.2 of
vdd, the CTLE's CMFB ratio, so the trim pairs sit at the input pair's common mode (at 0.85 V
fixed with vdd 1.14 V they would not, and the ratio would be off by about 10 %). Higher code =
threshold up: vtp drives the inn side. The gm ratio came out 1.065 x the finger ratio at tt,
ss_cold and ff alike (scratch bisections at codes 0, 16, 31), so the string's step was cut from
4.35 to 4.08 mV.

**Failure 2.** The first DAC was a 32-tap string with a 5-level PMOS tree for vtp and another
for vtn: 124 switches. Range and LSB were right, but the slicer alone cost 3.2 times as much
CPU per simulated ns (two slicers, 9 ns at tt: 11.6 s against 3.6 s for the capacitive trim;
3.2 s with the string and no trees): the static PSP switches are evaluated at every step.

**Fix.** Coarse and fine: a fine pair of one finger (1/6) on 8 taps 8.17 mV apart (bits 0..2)
and a coarse pair of two fingers (1/3) on 4 taps 32.7 mV apart (bits 3, 4), both from one
string of 24 equal units: 40 switches, 5.9 s for the same run. The coarse carries (7-8, 15-16,
23-24) rest on the finger ratio of like devices; the coarse pair at +-49 mV a gate compresses a
little more than the fine pair at +-29 mV, so a carry step is about 0.8 of a fine step
(2.34 against 2.9 mV at tt): monotonic. The string draws vdd / 128 kohm = 9.4 uA a slicer (11 uW,
about 11 fJ a decision of the energy row). 40 fF of MIM on each trim gate holds it against the
kick of its pair's Cgs; after a full-scale code step the DAC is within 1.4 % in 2 ns.

Scratch bisections (one decision after a forced 1, codes 0 / 16 / 31, mV): tt -43.2 / 2.5 / 45.9,
ss_cold -40.8 / 1.4 / 41.2, ff -46.7 / 2.9 / 50.6. The half span (+-44.5, +-41.0, +-48.6 mV) sits
inside 40.5 to 49.5 mV; its spread is vdd (+-5 %) and 2 to 4 % of the pairs' large-signal
shape. Code 16 sits half an LSB up by design (the 32 codes straddle zero) plus about 1 mV of
the latch's lean, so the smaller side about code 16 (15 LSB) is about 40 mV at ss_cold:
slicer_tr prints both.

**Failure 3.** From the CTLE's output impedance, with slicer O and slicer_err on the same node
(slicer_tr), the range came out larger than in the scratch runs from a resistor: +-48.3 mV at tt
and +-44.8 mV at ss_cold, a gm factor of about 1.12 to 1.14 in place of 1.065. The slicers' kick
pulls the shared input node's common mode down by about 60 mV at the clock edge (the
neutralising capacitors add to it, slicer-kickback.md) while the trim gates sit on their MIM, so
the input pair integrates at a lower VGS than the trim pairs. The lane has the same node, so the
bench's figure is the one to centre.
**Fix.** The string's step went from 4.08 to 3.78 mV: +-46.0 mV at tt and +-49.5 mV at ff
(the edge), so then to 3.74 mV (0.003116 of vdd a half unit, 139 kohm, 8.6 uA), centring the
half span between ss_cold and ff; their ratio, about 1.19, leaves about 0.5 mV of margin at
each end of 40.5 to 49.5 mV. The fine steps at ff (3.27 mV at 3.78) stay just above 3.2 mV
because the coarse carries are short (0.5 to 2.4 mV): the coarse pair's inner step, with
its gates at +-15 mV, gives less than its outer steps at +-45 mV.

Figures after the fix (`signoff sim signoff/fujara_rx.toml slicer_tr --corner C`, mV):

| corner | thr(0) / thr(16) / thr(31) | trim_range | range about 16 | trim_lsb | largest / smallest step |
|---|---|---|---|---|---|
| tt | -44.3 / 0.8 / 46.8 | 45.5 | 45.1 | 2.94 | 2.99 / 0.69 |
| ss | -40.8 / 1.0 / 41.8 | 41.3 | 40.8 | 2.66 | 2.71 / 1.91 |
| ss_cold | -43.3 / 0.6 / 41.3 | 42.3 | 40.6 | 2.73 | 2.78 / 2.48 |
| ff | -47.3 / 1.1 / 50.8 | 49.0 | 48.3 | 3.16 | 3.25 / 0.54 |

Open: the largest step at ff is 3.25 mV against 3.2 (the carries are short, so the fine
steps are long for the same span). Attempts and why they miss: below.

## The largest step at ff against the smaller side at ss and ss_cold (L4, open)
The three rows hold each other. A step at ff is 1.16 (ss_cold) to 1.19 (ss) times a step at the
slow corners: vdd (1.26 against 1.14 V) and the trim pairs' gm gain over the input pair (1.24 at
ff, 1.17 at ss_cold from the CTLE's output impedance). The smaller side is codes 16 to 31, 15
steps, and the largest step at ff is at least the mean (the span over 31). So the design needs
(smaller side at ss, ss_cold) / (largest step at ff) >= 40.5 / 3.2 = 12.66; as it stands it is
40.79 / 3.25 = 12.55 at ss and 40.64 / 3.25 = 12.50 at ss_cold. With even steps at ff it would
be 12.9: the loss is the unevenness at ff (fine 3.25 mV, carries 2.41 mV).

The short middle carry is not the coarse pair: it is the bench's reading of the decision
memory. Codes other than 16 are searched after a forced 1, code 16 as the mean after a 1 and
a 0, and memory_mv (threshold after a 1 minus after a 0) is +3.0 (tt), +1.0 (ss), -0.75
(ss_cold) and +3.25 mV (ff); the 15-16 step reads half of it short at tt and ff (after a 1 on
both sides the middle carry at ff is 2.16 mV, near the outer 2.41) and 0.375 mV long at
ss_cold. The memory's cause: doc/notes/slicer-decision-memory.md. Measured against 8 fine steps,
a coarse step is 3.2 % short at ff and about 1.3 % short at ss_cold.

Tried (each `signoff sim signoff/fujara_rx.toml slicer_tr --corner C`; mV, ps):

| change | ff largest step / half span | ss_cold smaller side / largest step / tcq_2mv | ss smaller side |
|---|---|---|---|
| as it stands | 3.25 / 49.0 | 40.64 / 2.78 / 423 | 40.79 |
| fine pair 0.98 um, coarse 2.025 um (fine -2 %, coarse +1.3 %) | 3.21 / 49.5 | 40.63 / 3.62 (15-16) / 453 | |
| fine gates' MIM 20 fF (gate kicked as far as the coarse pair's) | 3.38 (23-24) / 48.5 | 39.91 / 3.05 / 451 | |
| string centre 30 mV above the input CM (1.2 V), same step | 3.72 / 55.75 | 47.90 / 3.25 / 431 | |
| centre +30 mV, step x 0.85 | 3.21 / 47.75 | 40.52 / 2.73 / 425 | |
| centre +45 mV, step x 0.79 | 3.16 / 47.0 | 40.51 / 2.78 / 427 | |
| centre +60 mV, step x 0.74 | 3.12 / 47.0 | 41.00 / 2.76 / 430 (429.6) | |
| centre +52 mV, step x 0.77 | 3.14 / 47.25 | 41.00 / 2.76 / 428 | 38.25 (tt 42.26) |

- Evening the carries by the pairs' widths, or by the fine gates' decoupling, moves the slow
  corners with ff: what evens ff (a coarse step 3.2 % longer) overshoots ss_cold, whose coarse
  step is only about 1.3 % short and whose middle carry already reads the memory long. The width
  change also grew code 16's half-step offset (8 x 2.025 - 7 x 0.98 against 8 x 2 - 7 x 1), and
  the 2 mV decision at ss_cold, whose input after a 0 is effectively 2 mV less that offset
  (about 1 mV), slowed by 30 ps.
- With the string's centre above the input CM, the trim pairs integrate at more overdrive than
  the input pair and their gm gain grows more at ss_cold (span +17.2 % for +30 mV) than at ff
  (+13.8 %): the ff/ss_cold step ratio falls from 1.16 to 1.10 (+60 mV). At ss (105 C) it grows
  less than at ff, so ff/ss rises from 1.19 to 1.22 and the smaller side at ss falls to 38.25
  mV at the step that holds ff. The centre trades ss against ss_cold and cannot hold both.
  The trim pairs also take more of the tail's current: the 2 mV decision at ss_cold slows by
  about 1.1 ps for each 10 mV (423 to 430 ps at +60 mV).
Not kept: the string and pairs stay as above. Best figure: 3.25 mV at ff (as it stands).
What would close it: a slicer without the decision memory (then the middle carry is a true
step at every corner and a coarse pair about 2 % longer evens ff without overshooting
ss_cold's middle carry), with the 2 mV decision at ss_cold given room first (7 ps now).

Behind the preamps (B15) the step, the pair widths and the figures changed again:
slicer-trim-preamp.md.
