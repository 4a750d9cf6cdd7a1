# Fit: the trim weights read in the DAC's second hold

**Seen.** With the switched-capacitor trim (ckw low resets the DAC, ckw high holds its code on the
preamp's trim gates), `model/decks/slicer.sp` first kept its 2.3 ns run with ckw high from 0.1 ns,
the test at the clock's second edge (1.5 ns), in the DAC's first hold. At tt the weights came out
2.34, 4.69, 9.84, 20.63 and 42.19 mV (slicer_thr0 -40.78 mV), against 2.9, 5.8, 11.6, 23 and
46 mV designed.

**Cause.** At the operating point (ckw low) the hold capacitors, 20 fF a side, float at 0.67 V
(tt) with no difference between them. The first hold shares their charge with the array's 500 fF,
so tp - tn reaches 96 % of the code's held difference: 293.8 mV at code 0, against 306.3 mV in the
second hold and 305.5 mV in the third. In the lane a code stays for many ckw periods and holds the
full difference. The held difference also settles later than the 0.6 ns after ckw's rise that the
DAC was drawn for: at code 0, 22 % of it 0.6 ns after the rise, 85 % after 0.9 ns and 99.6 %
after 1.4 ns (hbd rises 0.3 to 0.6 ns after ckw, and bit 4's bottom plates follow it over
another 0.4 ns).

**Fix.** ckw runs at the lane's 250 MHz from 0.1 ns; the clock's first five edges take forced
decisions, and the input under test meets the sixth at 5.5 ns, 1.4 ns into the second hold. The
run is 6.3 ns instead of 2.3 ns: the nine steps took 209 CPU s at tt instead of 117 s. The same
bisections, tt: 2.81, 5.16, 10.78, 21.56 and 44.06 mV, slicer_thr0 -42.42 mV, the memory at code
0 1.88 mV; the model's threshold at code 16 is +1.64 mV. benches/lane.py reads its trained
thresholds the same way.

These figures are slicer.sp bisected as model/fit.py does it (9 steps over +-120 mV, the CTLE's
output at 0.8495 V behind 304.3 ohm a side, from chain_ac.sp at tt), and the variants below
change only what they name. The fitted table's own figures are at the end.

## Linearity about the middle
Thresholds after a forced 1 at tt, two holds, codes 12, 14, 15, 16, 17, 18, 20, 31: -8.67, -3.05,
-0.23, 2.58, 5.39, 8.20, 13.83, 43.36 mV: 2.81 mV a code about the middle, 2.75 mV a code from
code 0 to 16. The trim is zero near code 15.5 (+0.2 mV after the memory's mean, the preamp and
slicer's own offset), code 16 1.4 mV above it, and a higher code moves the threshold up. The
weights, each read from code 0, carry two bisections' 0.47 mV each: the model's code 15 lies
0.94 mV below the reading, code 17 on it.

## The held trim moves with ckw's phase
At code 0 (after a forced 1, tt), with the test at a given time after ckw's edge (each copy its
own ckw, the test at 9.5 ns):

| test instant | threshold |
|---|---|
| 1.4 ns after the rise (the third hold) | -41.48 mV |
| 0.9 ns after the rise | -35.39 mV |
| 0.7 ns after the rise | -19.45 mV |
| 0.5 ns after the rise | -8.20 mV |
| 0.3 ns after the rise | -31.17 mV |
| 0.5 ns after the fall (reset) | -45.23 mV |
| 1.5 ns after the fall (reset) | -45.23 mV |

The hold switches close before the bottom plates swap, so tp and tn first share charge with the
array's top plates, which the reset left at v0: the held difference falls to 30 % and builds up
again over the next nanosecond. In reset the switches open with their charge on tp and tn: the
difference rises 1.5 % and both sides about 28 mV, and the trim reads 9 % larger. Each slicer
decides once a nanosecond and ckw's period is 4 ns, so in the lane one decision in four lies in the
first nanosecond of a hold and two in reset. The model holds one threshold a code, read in the
settled hold.

## The fitted table at tt
`signoff sim signoff/fujara_rx.toml model --corner tt`: trim_w_mv 2.8125, 5.1563, 10.7813, 21.5625,
44.0625; slicer_thr0_mv -42.42, slicer_memory_mv 1.88, slicer_undecided 0 (chain_ac.sp gave the
CTLE output above); the RTL trained boost 3, dLev 26, trim codes 15 and 15. fit_cpu_s 656.6 with
the machine's load average at 6 to 8; the data slicer's nine runs now end 68 s after the error
slicer's eight and set the fit's length. benches/lane.py's own threshold search (8 steps over
+-100 mV, the mean after a forced 1 and a forced 0) read -42.19 mV at code 0 and +1.56 mV at code
16 on that run's header, 69 CPU s a code.
