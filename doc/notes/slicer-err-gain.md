# slicer_err: its threshold came out 12 to 17 % above code x 6 mV from the CTLE

**Failure.** Driven from the CTLE's output impedance (a copy of its 333 ohm load and 80 fF a
side, with slicers E and O on the same node; review L1), slicer_err's threshold with references
at ladder codes 10 and 50 was 67.3 / 347.8 mV at tt and 66.0 / 350.6 mV at ss_cold against 60 /
300 mV (err_thr_error_pct 15.9 and 16.9 against the ladder's +-10 %). The earlier bench drove the
data inputs from ideal sources and read 2 to 7 %. At the clock edge the tail switches of E and
slicer_err pull their sources down and the input pairs' Cgs (and the neutralising capacitors,
once the drains fall) pull the shared input node's common mode about 60 mV down for the first
tens of ps; 333 ohm cannot answer in that time. The reference gates sit on 600 fF and hardly
move, so the data pair integrates at a lower VGS than the reference pair and is the weaker.

**Fix.** The reference pair is the data pair's device at 5/6 of its width (5 of its 1 um
fingers; its tail 10 um), which takes the mean gain of about 1.14 back to about 0.95 to 1.05.
A first step to 5.25/6 left 61.5 / 312.2 mV at tt (+4.1 %) and 64.9 / 330.0 mV at ff (+10.0 %). The
dip belongs to the lane's node (the same CTLE output, the same three slicers), so the bench's
drive is the one to size for; the model takes the ladder step from the transistors anyway.

**With the preamps (B15, V2).** The data inputs now come through a preamp and the references
through a fourth, matched one (the ladder's Thevenin into it), so both pairs sit on alike loads
at one common mode and see one kick. With the 5/6 reference pair kept, slicer_tr read 51.75 /
249.4 mV at tt against 60 / 300 (-16.9 %): the pair's ratio, no longer undoing anything. The
reference pair is now the data pair's own (10 um, its tail 20 um), with the same lift
capacitors. Figures at the four corners (`signoff sim signoff/fujara_rx.toml slicer_tr --corner C`), code 10 / 50, mV:

| corner | code 10 | code 50 | err_thr_error_pct |
|---|---|---|---|
| tt | 59.6 | 299.1 | 0.6 |
| ss | 56.4 | 282.2 | 5.9 |
| ss_cold | 55.3 | 274.7 | 8.4 |
| ff | 62.8 | 315.9 | 5.3 |

What is left moves with the corner alike at both codes (-8 % at ss_cold to +5 % at ff), so it is
a gain between the data and reference paths, not the pairs' shape; not yet traced.
