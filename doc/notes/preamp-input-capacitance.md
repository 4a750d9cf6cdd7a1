# preamp: input capacitance over its 12 fF budget

**Failure.** `preamp` bench, input capacitance a side at 1 GHz with differential drive:
14.9 fF (tt), 13.9 (ss), 14.7 (ss_cold), 16.0 (ff) against the 12 fF row.

**Cause.** The cell's 7 to 8 fF counts the pair's intrinsic capacitances. Its overlap
capacitances are larger: for XM1 (10 um) at tt, cgs 3.2 fF, cgsol 4.6 fF, cgdol 4.3 fF. The drain
sits on the opposite output, which moves by the gain against the gate, so the 4.3 fF of Cgd
counts (1 + A) = 2.35 times, about 10 fF; Cgs is bootstrapped by the rppd tail to about half.

**Fix (in spice/preamp.spice, not yet made).** A 7 um pair (ng 7) takes a third off every
overlap term and, at the same current, lowers gm and so the gain, which shrinks the Miller term
again. The sources then sit about 25 mV lower, so XMV widens to 30 um (ng 15) to keep vb within
reach at ss_cold; the cmo that this lowers at ff is what the CMFB sense divider of
preamp-cmfb-headroom.md makes room for. A trial copy with both changes:

| corner | cin (fF) | gain 1 GHz | bandwidth (GHz) | least headroom, balance and +-300 mV (mV) | reverse CM (mV) |
|---|---|---|---|---|---|
| tt | 10.61 | 1.26 | 4.61 | 106.7 | 7.8 |
| ss | 9.95 | 1.19 | 4.25 | 121.9 | 6.1 |
| ss_cold | 10.48 | 1.31 | 4.17 | 145.6 | 5.6 |
| ff | 11.33 | 1.31 | 5.01 | 77.5 | 9.5 |

A cascode on the pair (gate on vdd) brought the input to 12.5 fF at ff, but left no room for it
at +-300 mV: on the side that carries the most current, -80 mV on the cascode and -41 mV on the
input device (ff).

**Adopted.** The 7 um pair with XMV at 30 um, and the shunt raised to 2 x 20 kohm to win back
gain (1.26 to 1.39 at 1 GHz). With the slicer's pair at 10 um behind it the band fell to 2.86 GHz at
ss_cold; 40 fF across the sources (a source zero near 4 GHz) holds it at 4.38 to 4.50 GHz with no
peaking. `signoff sim signoff/fujara_rx.toml preamp --corner C`: input 10.87 (tt), 10.23 (ss),
10.80 (ss_cold), 11.58 fF (ff) a side.
