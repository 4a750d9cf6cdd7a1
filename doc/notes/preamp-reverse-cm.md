# preamp: the slicers' common-mode kick still reaches the CTLE output

**Failure.** `preamp` bench, reverse isolation with the three slicers clocked: the CTLE output's
common mode moves by up to 10.2 mV (tt), 7.9 (ss), 7.0 (ss_cold) and 12.3 mV (ff) against the 5 mV
row, about 30 ps after ck rises, at balance and at +-250 mV alike. The differential part keeps
within 0.9 to 1.5 mV (2 mV row).

**Cause.** When a StrongARM's tail switch closes, its source node falls and the input pair's
Cgs pulls both of the preamp's outputs down together; the preamp holds its output CM only
through 2 kohm of load. Each pair device's overlap Cgd (4.3 fF at 10 um) couples that dip to its
gate, the CTLE output (333 ohm, 80 fF and the three preamps' inputs), and E and the error slicer
fire on the same edge. The dip was 30 to 69 mV with the slicers on the CTLE output (B15); the
preamps divide it by 3 to 6, not by the 6 to 14 that the row needs.

**Tried, on copies of the cell.** A 7 um pair (preamp-input-capacitance.md) cuts it to 7.8 mV
(tt), 6.1 (ss), 5.6 (ss_cold) and 9.5 mV (ff). A cascode on the pair cut it to 2.3 mV at ff, but the
cascode has no room at +-300 mV (-80 mV at ff) and the differential part rose to 2.7 mV there.
Open: the common-mode kick has to shrink where it starts, at the slicer's input, or the preamp's
output CM has to be held at the kick's speed.

**With the cell as adopted** (7 um pair, 40 fF source zero) and the slicer's 10 um pair without
its neutralisers behind it (slicer-preamp-decision.md), the peak over the cycle at +-250 mV is
4.6 (tt), 4.0 (ss), 4.8 (ss_cold), 5.0 mV (ff) differential and 8.1, 6.5, 6.1, 9.9 mV common
mode at balance (`signoff sim signoff/fujara_rx.toml preamp --corner C`). At the sampling
instants, which is what another slicer sees, slicer_tr reads 0.07 to 0.15 mV differential and
0.1 to 1.1 mV common mode at +-250 mV. Both preamp rows stay open: a neutralising capacitor from
each input to the same-phase output would cancel the differential part and halve nothing of the
common mode (it couples the common-mode kick as Cgd does).
