# IBIS file: C_comp below the pad capacitance, the clamp tables' seam, and the figures

**C_comp is less than the 200 fF pad.** C_comp is Im(Y) / (2 pi f) of one pad at 1 GHz with its
200 fF of pad and ESD included (the die pin's whole capacitance, as a board designer reads it):
160.1 fF at tt, 194.5 at ss, 118.3 at ff (the front end with its wider fingers). Without the 200 fF the same admittance at ff has
Im(Y) = -0.46 mS at 1 GHz (-74 fF), and with it Im(Y) is still -1.48 mS at 100 MHz: through the
44 ohm series rppd the RGC input is inductive, because the booster's gain falls above its band
(about 50 MHz) and the input impedance rises from about 3 ohm toward 1/gm1
(doc/notes/rx_fe-booster-band.md). The faster the
devices, the more inductive, so C_comp spreads from 118 to 194 fF. A single C_comp holds at 1 GHz
only; below it the input is more inductive still.

**The clamp tables' seam.** The pin is a resistive termination, not a pair of diodes: its DC
current runs from -29 mA at -1.26 V through zero at the pad's own level (0.33 V at tt) to about
+8 mA at vdd and +10 mA at 2 vdd. IBIS adds the [GND Clamp] and [POWER Clamp] currents and sets no
rule for reading a table beyond its rows, and the three columns share one voltage column with
different supplies. So [GND Clamp] holds the whole current from -1.26 to +1.26 V (every column's
-vdd .. vdd), and [POWER Clamp] (vdd - pin, -1.26 to 0 V, each column from its own vdd) holds what
the pin draws above the [GND Clamp]'s last row, I(pin) - I(min(pin, 1.26 V)): zero up to 1.26 V,
at most 2.3 mA. Read with each table held at its end value beyond its rows, the sum is the pin's
current from -1.26 V to vdd + 1.26 V at every column. The file says so in its comments.

**Figures.** `make ibis` on the extracted rx_fe (build/gds/rx_fe.gds from layout/rx_fe.py; the
file written by ibis/make_ibis.py on the front end drawn with 477 transistors, then `signoff sim signoff/fujara_rx.toml ibis --corner C`):

| corner (clamp column; C_comp column) | C_comp (fF) | fresh C at 1 GHz (fF) | ccomp_error_pct | GND / POWER full scale (mA) | iv_error_pct | bench CPU (s) |
|---|---|---|---|---|---|---|
| tt (typ; typ) | 160.08 | 160.08 | 0.000 | 28.85 / 2.21 | 0.024 | about 16 |
| ss (min; max) | 194.47 | 194.47 | 0.002 | 26.18 / 2.00 | 0.021 | about 16 |
| ff (max; min) | 118.33 | 118.33 | 0.003 | 31.81 / 2.30 | 0.026 | about 15 |

The I-V error is the file's 30 mV rows interpolated at the bench's 15 mV sweep, against the rows
ibis_iv (5 %) and ibis_ccomp (10 %); the worst point lies at +0.8 V, where the current bends: M1 turns
off there and the pin's current is left to the input sink MCS. The bench's CPU (signoff included) is within the
architecture's 2 CPU minutes a corner. C_comp's columns go by value since the review's B18, the clamps' by corner
(doc/notes/ibis-ccomp-order.md).
