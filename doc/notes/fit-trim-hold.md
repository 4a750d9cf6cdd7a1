# Fit: the trim weights read late in the DAC's second hold

**Seen.** With the switched-capacitor trim (ckw low resets the DAC, ckw high holds its code on the
preamp's trim gates), `model/decks/slicer.sp` first kept its 2.3 ns run with ckw high from 0.1 ns,
the test at the clock's second edge (1.5 ns), in the DAC's first hold. At tt the weights came out
2.34, 4.69, 9.84, 20.63 and 42.19 mV (slicer_thr0 -40.78 mV), against 2.9, 5.8, 11.6, 23 and
46 mV designed.

**Cause.** At the operating point (ckw low) the hold capacitors, 20 fF a side, float at 0.67 V
(tt) with no difference between them. The first hold shares their charge with the array's 500 fF,
so tp - tn reaches 96 % of the code's held difference: 294.2 mV at code 0 at the first hold's end,
against 306.7 mV at the second's and 307.2 mV at the third's. In the lane a code stays for many ckw
periods. The held difference also settles later than the 0.6 ns after ckw's rise that the DAC was
drawn for: at tt and code 0, 22 % of it 0.58 ns after the rise, 85 % after 0.88 ns, 99.5 % after
1.38 ns (hbd rises 0.3 to 0.6 ns after ckw, and bit 4's bottom plates follow it over another
0.4 ns). At ss_cold it does not settle within the 2 ns hold: in the periodic state 251 mV 1.4 ns
into a hold, 269 mV at 1.7 ns, 276 mV at its end, and 282 mV in the reset after it.

**Fix.** ckw holds from 0.1 to 1.8 ns and from 3.8 to 5.8 ns, with the lane's 2 ns reset between
them; the clock's first five edges take forced decisions, and the input under test meets the sixth
at 5.5 ns, 1.7 ns into the second hold. There tp - tn lies within 0.1 % of the periodic state's at
the same point of a hold (tt and ss_cold), and at ss_cold 97.5 % of the hold's end (91 % 1.4 ns in).
The run is 6.3 ns instead of 2.3 ns: nine steps took about 250 CPU s instead of 117 s.
benches/lane.py reads its trained thresholds with the same ckw.

| corner | trim_w_mv | slicer_thr0_mv | memory | code 16 |
|---|---|---|---|---|
| tt, first hold (2.3 ns run) | 2.34 4.69 9.84 20.63 42.19 | -40.78 | 2.34 | +1.41 |
| tt | 2.81 5.16 10.78 21.56 44.06 | -42.66 | 2.34 | +1.41 |
| ss_cold | 1.88 4.22 8.91 18.28 38.91 | -37.73 | 0.00 | +1.17 |

These are slicer.sp bisected as model/fit.py does it (9 steps over +-120 mV), with the CTLE
output's common mode and impedance from chain_ac.sp at the corner (0.8495 V and 304.3 ohm at tt,
0.8079 V and 336.4 ohm at ss_cold); tp - tn is the same copy's at code 0. The variants below
change only what they name, with the test 1.4 ns into the hold. At ss_cold code 0 lies 38.9 mV
below code 16, where the specification's range of +-45 mV +-10 % asks at least 40.5 mV.

## Linearity about the middle
Thresholds after a forced 1 at tt, codes 12, 14, 15, 16, 17, 18, 20, 31: -8.67, -3.05, -0.23, 2.58,
5.39, 8.20, 13.83, 43.36 mV: 2.81 mV a code about the middle, 2.75 mV a code from code 0 to 16.
The trim is zero near code 15.5 (+0.2 mV after the memory's mean: the preamp and slicer's own
offset), code 16 lies 1.4 mV above it, and a higher code moves the threshold up. The weights, each
read from code 0, carry two bisections' 0.47 mV each: the model's code 15 lies 0.9 mV below the
reading, code 17 on it.

## The held trim moves with ckw's phase
At code 0 (after a forced 1, tt), the test at a given time after ckw's edge, each copy with its
own ckw and two holds before the test:

| test instant | threshold |
|---|---|
| 1.4 ns after the rise | -41.48 mV |
| 0.9 ns after the rise | -35.39 mV |
| 0.7 ns after the rise | -19.45 mV |
| 0.5 ns after the rise | -8.20 mV |
| 0.3 ns after the rise | -31.17 mV |
| 0.5 ns after the fall (reset) | -45.23 mV |
| 1.5 ns after the fall (reset) | -45.23 mV |

The hold switches close before the bottom plates swap, so tp and tn first share charge with the
array's top plates, which the reset left at v0: the held difference falls to 30 % and builds up
again over the next nanosecond. In reset the switches open with their charge on tp and tn: the
difference rises 1.5 %, both sides about 28 mV, and the trim reads 9 % larger. Each slicer decides
once a nanosecond and ckw's period is 4 ns, so in the lane one decision in four lies in the first
nanosecond of a hold and two in reset. The model holds one threshold a code, read late in the
hold.

## The fitted table at tt
`signoff sim signoff/fujara_rx.toml model --corner tt`: trim_w_mv 2.8125, 5.1563, 10.7813, 21.5625,
44.0625; slicer_thr0_mv -42.66, slicer_memory_mv 2.34, slicer_undecided 0, the same as the table
above; the RTL trained boost 3, dLev 26, trim codes 15 and 15. fit_cpu_s 585.4 with the machine's
load average at 9 to 10; the data slicer's nine runs now end after the error slicer's eight and
set the fit's length. benches/lane.py's own threshold search (slicer_threshold_mv: 8 steps over
+-100 mV, the mean after a forced 1 and a forced 0) read -42.58 mV at code 0 and +1.56 mV at code
16 on that run's header and netlist, 86 CPU s a code.

## Since: the DAC's sequence and dummies
Both faults of the held trim above were the DAC's, and `spice/slicer.spice` changed after these
runs (doc/notes/slicer-trim-sc.md): on ckw's rise the reset opens, the bottom plates rise and only
then the hold closes, so tp and tn no longer share with tops still at v0; dummy switches driven just
after the hold opens take back its charge (the common mode moves 3 mV at tt between hold and reset
against 60 mV without them, the difference 0.3 %). The deck's timing, the test 1.7 ns into the
second hold, stands. The tables now in model/tables came from the model bench on 49005ec:
trim_w_mv 2.81, 5.63, 10.78, 22.03, 44.06 at tt; 2.81, 5.16, 10.31, 21.09, 41.72 at ss_cold.
