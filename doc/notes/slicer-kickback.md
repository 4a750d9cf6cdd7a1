# slicer: kickback onto the CTLE output (review L3)

**Failure.** When a StrongARM fires, its integration nodes fall from vdd and the input
devices' gate-drain capacitance pushes charge into the CTLE output (333 ohm, 80 fF a side).
Whatever differs between the two sides reaches the other slicers as a differential error; in
the lane the eye's peak moved 50 to 75 ps late at the slow corners (lane-sampling-instant.md).

**Fix.** Each data input has a capacitor of about its device's overlap Cgd (the smallest MIM,
1.14 x 1.14 um, about 2.1 fF with its fringe) to the opposite integration node. Each input then
sees the same capacitance to both drains, and while the pair is in saturation (the sampling
instant) the drains' fall couples no differential charge into the CTLE output. slicer_err has
the same capacitors on its data inputs and half-width MOS dummies on its reference pair, whose
gates sit on 600 fF.

**Failure on the way.** Half-width MOS dummies (gate on the input, drain and source on the
opposite node) match the triode Cgd as well, but their channel forms once the node has fallen,
and the input capacitance in evaluation rose from 9.8 to 14.7 fF (tt, .ac at 1 GHz) against the
12 fF budget. The MIM adds 2.1 fF: 7.4 / 11.8 fF (precharge / evaluation).

Measured (scratch, tt, E + O + slicer_err on one CTLE output model, DC input, the pins'
difference against the input at clk rise + 36 ps, two cycles, mV):

| input | no neutralisation | MOS dummies | MIM |
|---|---|---|---|
| +20 mV | -1.9 / -2.5 | -0.6 / -0.2 | -0.1 / -0.5 |
| +100 mV | -10.3 / -8.2 | -2.6 / -1.2 | -3.8 / -2.2 |

The common-mode dip the slicers put on the CTLE output at the clock edge grows from 43 to 63 mV
(tt): both drains fall, and each input now couples to two of them. The input pair then starts
its integration lower than the trim and reference pairs, whose gates sit on MIM: that raises
the trim range and slicer_err's threshold by several per cent in this environment
(slicer_tr's figures, which drive the slicers from the CTLE's output impedance).

slicer_tr (CTLE output model, sampling instants of both phases, cycles 2 to 4, mV at +-20 / +100
mV): tt 1.24 / 4.0, ss 0.67 / 2.8, ss_cold 0.83 / 3.0, ff 1.98 / 5.5. Input capacitance
(evaluation): tt 11.9, ss 11.5, ss_cold 11.8, ff 12.3 fF: open at ff by 0.3 fF, the capacitor
being the smallest MIM.

**Third attempt (not kept): MOS dummies in place of the MIM.** 4 um NMOS dummies (gate on the
input, drain and source on the opposite integration node) in the data slicer and slicer_err's
data pair take the 100 mV kickback to 1.12 / 0.58 / 1.82 mV (tt / ss_cold / ff, `signoff sim
signoff/fujara_rx.toml slicer_tr --corner C`), but the input capacitance to 16.3 / 15.8 / 17.3 fF
and the 2 mV decision at ss_cold to 472 ps. The residual with the MIM is under-neutralisation
(the winning input device is entering triode at the instant); the input-capacitance row, read
with both integration nodes at 0 V, leaves room for one smallest MIM beside the 6 um input
device, and the decision time at ss_cold keeps the device at 6 um. Figures and the analysis:
doc/notes/lane-sampling-instant.md, third attempt.

**With the preamps (B15).** The slicers now sit behind their preamps, which take the kick: with
the neutralising MIM the kick at the CTLE output was 0.003 mV (+-20 mV) and 0.03 mV (+-250 mV)
differential and 0.8 mV common mode at the instants (slicer_tr, tt); without them, at ff, 0.007
and 0.03 mV and 0.8 mV (scratch). The MIM only deepened the dip on the slicer's own inputs
(slicer-preamp-decision.md), so it is gone. Figures at the four corners (`signoff sim signoff/fujara_rx.toml slicer_tr --corner C`), at the CTLE output, mV:

| corner | +-20 mV | +-250 mV | common mode | CM dip within 100 ps of an edge |
|---|---|---|---|---|
| tt | 0.015 | 0.064 | 0.71 | 11.0 |
| ss | 0.015 | 0.128 | 0.40 | 8.8 |
| ss_cold | 0.025 | 0.170 | 1.42 | 8.1 |
| ff | 0.013 | 0.060 | 0.99 | 13.1 |
