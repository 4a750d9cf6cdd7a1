# Model: the AC coupling's ring-down cut short

## Failure
The first lane model kept its pulse response at the slicer input for the channel's impulse plus
64 UI and folded those samples onto the 127-bit PRBS7 period. On a development table with the
CTLE's 1 MHz coupling corner (a 1 Hz zero and a 1 MHz pole) its eye at code 0 was 428.8 mV. A
time-domain reference (scipy lsim of the same H(s)) gave 444.2 mV with a 30 ns window and 425.7 mV
with a 56 ns one, and the periodic steady state by Fourier series (the PRBS7 spectrum times the
channel and H(s), inverse FFT) 435.0 mV. The figure moved with the length of the window, not with
the step (UI/64, UI/125 and UI/250 all gave 429 mV).

## Cause
A 1 MHz pole rings for about 160 ns, 320 UI, two and a half PRBS7 periods. Any window shorter than
that cuts the coupling's slow negative tail at an arbitrary place, and the folded pattern then
carries part of a DC shift that the whole tail would have cancelled.

## Fix
After the channel's impulse has ended (plus 16 UI of samples) the chain has no input and rings down
freely: p(t) = Re sum_j y_j e^(p_j (t - t_B)), from the pole sections' own states at t_B. Every
later cursor is then a geometric series in lambda_j = e^(p_j UI), so the fold onto the period sums
it whole (lambda^q / (1 - lambda^127)), and the stepped model carries one accumulator a mode,
s_j <- lambda_j s_j + a, for the symbols that have left the sampled cursors. Nothing is truncated.
Against the Fourier reference the eyes of all eight codes now agree within 0.5 mV (434.7 mV at code 0)
(tests/test_model.py holds the same comparison on a first-order table, within 1 %).
