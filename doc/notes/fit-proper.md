# Fit: the first rx_fe fit rose above the band

Seen: with its two zeros at the origin taken out, rx_fe's remainder fitted as a strictly proper
sum of poles gave 7 zeros (two at the origin) against 6 poles: within 0.31 dB and 2 degrees to
4 GHz, but |H| rising as f above the data, so the model's impulse at 5 ps (100 GHz Nyquist) would
carry gain where the circuit has none.

Cause: strictly proper is one order short when n0 zeros at the origin go back on.

Fix: the residues are fitted under sum r p^j = 0 for j < n0 (null-space least squares), so the
remainder falls as f^-(n0+1) and H as f^-1 or faster; zeros above 1000 x 20 GHz are dropped and
at most (poles - 1) are kept. rx_fe then needs 10 poles for 0.05 dB and 0.27 degrees.
