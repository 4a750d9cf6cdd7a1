# Fit: the preamp in front of the slicers (V2)

## How it is fitted
`chain_ac.sp` loads the CTLE as `rx_lane.spice` does: 20 fF of wire a side and three preamps on
its output, each with its slicer behind 2 fF of wire, and the fourth preamp on the ladder's
levels into slicer_err's reference inputs; all four take the bias block's preamp line. In each
boost code's `.ac` the deck writes three more columns: preamp E, O and the error slicer's data
preamp, each as slicer input over CTLE output. fit.py fits preamp E's at code 0 with the same
vector fit and tolerance as rx_fe and the CTLE (doc/notes/fit-method.md) and writes `pa_k`,
`pa_z`, `pa_p` to the corner's table. lane.cpp and ami.cpp cascade it behind the CTLE
(`rx_chain`), so the model's slicers, AMI_Init's impulse, GetWave and model/stateye.py all see
the preamp's shape and delay.

The DC gain is divided out (`pa_k` = 1) and printed as `pa_gain_dc`. Every slicer figure is
referred to the CTLE output, the data-slicer input of the specification's rows (V2), and the
thresholds come out that way by how they are measured. In `slicer.sp` each copy's source and
CTLE resistor sit ahead of the copy's own preamp (the error copy's references come through a
fourth preamp from the ladder's Thevenin copy). The bisection steps that source, so
`slicer_thr0_mv`, the decision memory, the five trim weights, `ladder_step_mv` and
`err_offset_mv` are all CTLE-output volts with the preamp's gain already inside them. If the
model carried the gain as well, every threshold would need that gain too, and the gain's spread
(1.32 ss to 1.47 ss_cold) would appear twice in the model. The noise is the other thing to carry:
`chain_noise.sp` takes it at slicer E's input, and fit.py divides it by `pa_gain_dc`.

Which preamp: E's, with ck0 low (slicer E precharging). Each slicer is in that state for the half
period before its own sampling edge, and that is when the preamp shapes the sample. Preamp O sees
slicer O evaluating (ck180 high), a larger load: it sits 0.69 to 0.73 dB lower and 6 ps later
near 4 GHz (`pa_o_vs_e_db`). The error slicer's data preamp matches E's to 0.001 dB
(`pa_err_vs_e_db`). E's transfer is the same at every boost code to 1e-5 dB (`pa_codes_db`): the
CTLE's output impedance does not enter it.

A table made before the preamp has none of the three keys. The model reads such a table as ending
at the CTLE, and AMI_Init's message says "no preamp (a table made before it)". Giving one or two
of the three keys fails. `tests/test_ami_kit.py::test_shipped_tables_carry_the_preamp` fails
until `make tables` has written the preamp into model/tables/.

## What it found (`signoff sim signoff/fujara_rx.toml model --corner C`)
| corner | DC gain | 1 GHz | -3 dB | delay @1 GHz | fit | thr0 | trim w0..w4 (mV) | range | ladder step | noise code 0 |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.387 | 1.362 | 5.3 GHz | 36.7 ps | 2 poles, 0.004 dB, 0.02 deg | -49.5 mV | 3.28 6.56 13.1 25.3 50.6 | 48.3 mV | 4.99 mV | 1.26 mV |
| ss | 1.322 | 1.293 | 4.8 GHz | 40.1 ps | 2 poles, 0.007 dB, 0.03 deg | -44.5 mV | 2.81 5.63 11.7 23.0 45.9 | 43.1 mV | 4.76 mV | 1.31 mV |
| ss_cold | 1.466 | 1.434 | 4.8 GHz | 39.9 ps | 2 poles, 0.006 dB, 0.03 deg | -41.7 mV | 2.81 5.63 10.8 21.6 42.7 | 40.8 mV | 4.59 mV | 1.24 mV |
| ff | 1.443 | 1.422 | 5.9 GHz | 33.6 ps | 2 poles, 0.002 dB, 0.01 deg | -54.4 mV | 3.75 7.03 14.5 27.7 55.3 | 53.0 mV | 5.22 mV | 1.18 mV |

The -3 dB point is read on the fitted H at 1 MHz steps (tt, ss and ss_cold by the same fit on
their runs' columns; those runs printed the 20-a-decade grid point instead). The preamp's output
common mode sits 7 mV (tt) to 13 mV (ff) under the CTLE's. The fits are two real poles (about 5 GHz, and 300 GHz) and a real zero near +25 GHz in the right
half plane. Together they carry the delay beyond a single pole's.

## Cost
Each deck was run alone at tt beside its version without the preamps (user CPU, one thread, on a
loaded machine): `chain_ac.sp` went from 100 to 123 s and `chain_noise.sp` from 39 to 51 s. A
bisection step of `slicer.sp`, which now holds fifteen preamps, went from 12 to 17-22 s (steps
0, 4 and 8), and the fit runs nine of them. The decks add 80 to 115 CPU s a corner, 5 to 8 CPU
minutes over the four corners of a CI run. The whole fit took 321 (tt), 326 (ss), 356
(ss_cold) and 332 CPU s (ff), with 268 to 295 s of wall time; the fit without the preamps took
278 CPU s at tt on the same machine, at another time. The preamp's own fit and its bandwidth and
delay take 0.01 s.

## Design failures met
**The error slicer's step reads 4.6 to 5.0 mV a code.** Seen: through the preamps, slicer_err's
threshold moves 4.99 (tt), 4.76 (ss) and 4.59 mV (ss_cold) per ladder code. The row asks for
code x 6 mV +-10 %; the tables made before the preamp read 6.01, 5.53 and 5.76 mV. Cause:
slicer_err's reference pair is 5/6 of the data pair's width (spice/slicer_err.spice, XM1r and
XM2r). That ratio undid the CTLE output's common-mode dip at the clock edge, and the preamps now
remove the dip (B15). With both pairs behind matched preamps, the step falls to about 5/6 of what
it was. Fix: in slicer_err, not in the model (the reference pair at the data pair's width). The
fit measures the step through the preamps as the lane has it, and the dLev loop trains on that
step, so the model's training and margins stay true to the lane as drawn.
