# rx_fe: the ib diode MN0 with fast devices at 105 C and 1.14 V

**Failure.** The row fe_headroom_hot_low_supply is missed by MN0 at 10 mV. MN0's VGS is 0.50 V
there, and RD0's fixed drop (0.25 .. 0.28 V) leaves it vds 0.23 V against its vdss of 0.25 V.
RD0 cannot be lowered: at ss_cold it keeps MN0 near x, so that the 127:1 copy MCS holds 6.05 mA
(rx_fe-mirror.md).

Two repairs were tried, each run by hand on benches/fe_ac.sp with MN0's new neighbour added to
the headroom loop. Neither was kept.
- **Cascode MC0 in MN0's drain, its gate at nrg** (x replica + VGS(M1R), so that MN0's drain sits
  at x at every corner; RD0 removed). It fixes the copy: 6.32 mA at ss_cold and 6.43 mA at the hot
  point. But MC0 has only VGS(MN0) - x = 0.19 V. With 3.5 um it was at -20 mV (vds 0.19 V against
  vdss 0.21 V) and MN0 at 68 mV. With 8 um MN0's drain rose to 0.37 V, and MC0 fell to -65 mV.
- **NMOS diode MD0 across RD0** (gate and drain on ib, source on MN0's drain). It is off at ss_cold
  (27 nA at 80 um) and conducts where VGS is low, so the drop shrinks only at the hot point. MN0
  and MD0 came out at 24 / 79 mV (20 um), 37 / 65 mV (40 um), 45 / 57 mV (55 um) and 55 / 46 mV
  (80 um). At tt the least margin was 103 .. 105 mV (100 mV before).

**Cause.** Both repairs stack two saturated devices under MN0's gate. Their margins sum to
VGS(MN0) - vdss(MN0) - vdss(second) = 0.50 - 0.25 - 0.15 = ~0.10 V, whatever the split: 50 mV
each at best, with no margin. The row needs MN0's own VGS to rise at that point, for example from
a longer L for MN0 and MCS together (not tried: more capacitance on x), or from
a lower-density mirror. Either one changes the input node and its return loss. The row stays
listed as missed.
