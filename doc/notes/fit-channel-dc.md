# Fit: a pedestal before the channel's first arrival

Seen: with the DC bin set to the pad gain at 1 MHz (0.451 at ss_cold), the impulse response carried
a pedestal of 6e-7 a sample over the 10 ns of flight time, and the samples had to run 59 ns past the
main cursor before they summed to the DC gain within 1 %.

Cause: the pad gain falls from 0.495 at 250 kHz to 0.451 at 1 MHz and 0.416 at 10 MHz: rx_fe's
input impedance moves with its internal coupling corners (0.2 to 0.6 MHz). That part of the
response lasts microseconds; an 82 ns period folds it onto the start, and the 1 MHz DC bin does not
belong to the 12 MHz grid.

Fix: the DC bin is the one that makes the response causal (the mean before the first arrival, less
1 ns, taken out): 0.440 at ss_cold, 0.426 at tt. The samples sum to it exactly, and hold it to 1 %
by 48 ns past the main cursor. What goes is the microsecond tail below 10 MHz (fit-method.md).
