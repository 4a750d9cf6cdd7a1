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

## Third attempt: a longer L, then RD0 in rhigh (kept)

**Longer L for MN0 and MCS** (with MN1, MB and ML, the other copies on ib, so that their ratios
stay), the repair named above. Run by hand on benches/fe_ac.sp with the schematic netlist, ff devices
at 105 C and 1.14 V (bcs): MN0's margin fell from 10 mV (L 0.2) to -19 mV (L 0.3) and -28 mV
(L 0.4), and MCS at ss fell from 73 to 16 mV (L 0.4). VGS rises with L, but vdss rises as much or
more, and the margin VGS - drop - vdss does not grow. Not kept.

**RD0 in rhigh instead of rppd** (kept). The drop that has to be small at the hot point has to be
large at ss_cold; rhigh's TC of -2300 ppm/K (resistors_mod.lib; rppd +170 ppm/K) gives that, while
its wider spread (+-25 % at wcs/bcs against +-10 %) falls the same way as the corners' temperature:
RD0 w 0.5 l 1.6 um is 5.5 k at tt like the rppd it replaces and drops, at 50 uA:

| point | rppd 10.4 um | rhigh 1.6 um |
|---|---|---|
| tt, 27 C | 0.271 V | 0.275 V |
| ss, wcs, 105 C | 0.302 | 0.283 |
| ss_cold, wcs, -40 C | 0.295 | 0.395 |
| ff, bcs, -40 C | 0.243 | 0.245 |
| ff devices, bcs, 105 C, 1.14 V | 0.248 | 0.175 |

(ngspice op of each resistor alone at 50 uA with the corner's res section.) At ss_cold MN0 now sits
31 mV below x instead of 73 mV above it, so MCS copies it by 130:1 (6.50 mA) where it copied 121:1
(6.06 mA); every other copy on ib (MN1, MB, ML) runs about 5 % higher there, and the block draws
15.5 mA at ss_cold instead of 14.5. l 1.8 um left MN0 35 mV at ss_cold, l 1.6 balances the two ends.

`signoff sim signoff/fujara_rx.toml fe_ac --corner C`, extracted front end; before: the same command
on the same netlist with RD0 in rppd (the wider fingers of layout-rx_fe-fingers.md are in both
columns, their own effect is in that note):

| corner | headroom, before / after (mV) | worst device after | ibias (mA) | compression (dB) | bw (GHz) | gain at 1 GHz (dB) |
|---|---|---|---|---|---|---|
| ff, 105 C, 1.14 V (the row) | 10.2 / 79.2 | MN0 | 6.77 / 6.37 | 0.27 / 0.24 | 1.63 / 1.58 | -4.35 / -4.47 |
| tt | 100.1 / 96.3 | MN0 | 6.44 / 6.46 | 0.10 / 0.11 | 1.63 / 1.63 | -2.95 / -2.94 |
| ss | 73.0 / 77.0 | MCS | 6.37 / 6.29 | 0.63 / 0.60 | 1.44 / 1.43 | -3.52 / -3.54 |
| ss_cold | 110.4 / 80.7 | MN0 | 6.08 / 6.50 | 0.03 / 0.16 | 1.50 / 1.60 | -1.97 / -1.89 |
| ff | 117.7 / 115.9 | MN0 | 6.50 / 6.51 | -0.05 / -0.05 | 1.84 / 1.84 | -2.70 / -2.70 |

Every fe_ac row holds at every corner and at the crossed point: fe_headroom_hot_low_supply
79.2 mV (row 50), fe_compression_hot_low_supply 0.24 dB, return loss 16.1 dB or more, M1's least
current 1.71 mA (ss). `signoff run signoff/rx_fe.toml`: SIGNOFF PASS, fe_bandwidth_extracted 1.429
(ss) and 1.603 GHz (ss_cold).

Left outside the locked corners (by hand on the schematic, as in corners-crossed.md): with ff
devices at 105 C, 1.14 V and **wcs** passives MN0 is still short, -23 mV (-40 mV with rppd), as
rhigh at wcs and 105 C drops 0.283 V; compression there 0.86 dB (0.90 with rppd). With ss devices,
-40 C and bcs the input bias is 5.81 mA a side (5.80 with rppd).
