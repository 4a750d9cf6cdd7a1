# rx_fe: the 6 mA input sink fell short at ss_cold

**Failure.** MCS (the input-node sink, 125:1 copy of the ib diode MN0, L 0.2 um) sits at vds = x
(~0.3 V), while a plain diode sits at vds = VGS = 0.58 V (tt) .. 0.66 V (ss_cold). With gds/ID
about 0.4 /V at L 0.2 (sizing/tables nmos_*.csv), the copy came out 11 % low: 5.6 mA at ss_cold,
under the architecture's 6 mA per side. Later, with x at 0.27 V at ss_cold against MN0 at 0.39 V, it
was 5.80 mA.

**Fix.** RD0 (5.5 k) between ib and MN0's drain sets MN0 at vds = VGS - 0.28 V, close to x, and
the x replica was made to hold 0.30 V at every corner (rx_fe-replica.md). The ratio is 127:1.
The remaining spread is 6.05 (ss_cold) .. 6.49 mA (ff), from MN0's VGS moving against a fixed x.
It costs 0.9 mA of supply at ff (15.87 mA against 16).

**Since RD0 is rhigh** (rx_fe-mirror-hot.md), its drop is largest at ss_cold, MN0 sits below x
there, and the spread is 6.29 (ss) .. 6.50 mA (ss_cold, ff); 15.9 mA of supply at ff, 15.5 at
ss_cold (`signoff sim signoff/fujara_rx.toml fe_ac --corner C`, extracted).
