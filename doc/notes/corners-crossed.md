# Crossed corners: device, passive, temperature and supply corners apart

The locked corners tie slow devices to wcs resistors and capacitors and fast devices to bcs. Each
block's short benches were run once at five crossed corners, outside the sign-off run, from a
configuration of the same benches, cells, [spice] and rows with these corners and no locked file
(`signoff sim CONFIG BENCH --corner NAME`; signoff took the file as it was):

| corner | devices | vdd | temp | rppd, MIM, HBT |
|---|---|---|---|---|
| ss_cold_bcs | ss | 1.14 V | -40 C | bcs |
| ff_hot_lv_bcs | ff | 1.14 V | 105 C | bcs |
| ff_hot_lv_wcs | ff | 1.14 V | 105 C | wcs |
| ss_bcs | ss | 1.14 V | 105 C | bcs |
| ff_wcs | ff | 1.26 V | -40 C | wcs |

`slicer_tr` was left out: 7 to 17 CPU minutes a corner. Every run is one bench at one corner;
figures as printed, rx_fe with CT 0.54 pF.

| corner | bench | figure | limit | held or failed |
|---|---|---|---|---|
| ss_cold_bcs | fe_ac | bw_ghz 2.27, rl_db 21.1 | >= 1.4, >= 10 | held |
| ss_cold_bcs | fe_ac | headroom_mv 84.7, m1_min_ma 1.18, compression_db 0.54 | >= 50, >= 1, <= 1 | held |
| ss_cold_bcs | fe_ac | ibias_ma 5.79 (architecture: >= 6 a side) | budget | failed (budget, no row) |
| ss_cold_bcs | ctle_ac | peak_code7_db 10.62 | >= 12 | failed |
| ss_cold_bcs | ctle_ac | peak_code0_db 1.35, headroom_mv 93.8, out_cm_v 0.808 | <= 4, >= 50, 0.8-0.9 | held |
| ss_cold_bcs | ctle_ac | mute_residual_mv 0.0046 (1.63 before the bench's `.ic`, mended) | <= 1 | held |
| ss_cold_bcs | clk_timing | setup_min_ps 237.9, hold_min_ps 185.5, order_errors 0 | >= 150, >= 150, 0 | held |
| ff_hot_lv_bcs | fe_ac | headroom_mv 10.2 (MN0) | >= 50 | failed |
| ff_hot_lv_bcs | fe_ac | bw_ghz 1.85, rl_db 20.1, m1_min_ma 2.20, compression_db 0.44 | >= 1.4, >= 10, >= 1, <= 1 | held |
| ff_hot_lv_bcs | ctle_ac | peak_code7_db 10.71 | >= 12 | failed |
| ff_hot_lv_bcs | ctle_ac | peak_code0_db 1.48, headroom_mv 79.4, out_cm_v 0.806, mute 0.002 mV | <= 4, >= 50, 0.8-0.9, <= 1 | held |
| ff_hot_lv_bcs | clk_timing | setup_min_ps 281.3, hold_min_ps 177.3, order_errors 0 | >= 150, >= 150, 0 | held |
| ff_hot_lv_wcs | fe_ac | headroom_mv -39.7 (MN0 in triode) | >= 50 | failed |
| ff_hot_lv_wcs | fe_ac | compression_db 1.13 | <= 1 | failed |
| ff_hot_lv_wcs | fe_ac | i_ma 17.7 (architecture: <= 16 mA) | budget | failed (budget, no row) |
| ff_hot_lv_wcs | fe_ac | bw_ghz 2.51, rl_db 16.0, m1_min_ma 2.73 | >= 1.4, >= 10, >= 1 | held |
| ff_hot_lv_wcs | ctle_ac | peak_code7_db 13.80, peak_code0_db 2.79, headroom_mv 79.4, out_cm_v 0.805, mute 0.002 mV | as above | held |
| ff_hot_lv_wcs | clk_timing | setup_min_ps 243.4, hold_min_ps 216.1, order_errors 0 | >= 150, >= 150, 0 | held |
| ss_bcs | fe_ac | bw_ghz 1.59 (1.37 with CT 0.46 pF, mended) | >= 1.4 | held |
| ss_bcs | fe_ac | rl_db 19.6, headroom_mv 57.3, m1_min_ma 1.51, compression_db 0.44 | >= 10, >= 50, >= 1, <= 1 | held |
| ss_bcs | ctle_ac | peak_code7_db 10.44 | >= 12 | failed |
| ss_bcs | ctle_ac | peak_code0_db 1.27, headroom_mv 89.7, out_cm_v 0.808, mute 0.004 mV | <= 4, >= 50, 0.8-0.9, <= 1 | held |
| ss_bcs | clk_timing | setup_min_ps 239.0, hold_min_ps 157.1, order_errors 0 | >= 150, >= 150, 0 | held |
| ss_bcs | clk_timing | edge_ps 60.4 (architecture: <= 60 ps at ss) | budget | failed (budget, no row) |
| ff_wcs | fe_ac | bw_ghz 3.17, rl_db 16.7, headroom_mv 66.9, m1_min_ma 2.18, compression_db 0.56 | >= 1.4, >= 10, >= 50, >= 1, <= 1 | held |
| ff_wcs | ctle_ac | peak_code7_db 14.50, peak_code0_db 3.04, headroom_mv 142.0, out_cm_v 0.892, mute 0.002 mV | >= 12, <= 4, >= 50, 0.8-0.9, <= 1 | held |
| ff_wcs | clk_timing | setup_min_ps 243.8, hold_min_ps 224.2, order_errors 0 | >= 150, >= 150, 0 | held |

The peaking and bandwidth rows bind only at ss and ss_cold, and the headroom and compression rows
at the four locked corners; "failed" above means the block misses that row's limit there.

**Mended.** rx_fe's bandwidth with ss devices and bcs RC: 1.37 GHz with CT 0.46 pF, 1.59 GHz
with CT 0.54 pF (the RT CT zero sits 20 % higher at bcs; corners-fe-load.md). The CTLE bench's
muted transient read 1.63 mV at ss_cold_bcs: a slicer latch left at its balance point by the
operating point resolved 2.1 ns in and kicked back onto the CTLE output; the transient now starts
with the latches resolved (`.ic`).

**Not mended.**
- CTLE peaking at code 7 with bcs RC: 10.4-10.7 dB. The Rs Cs zero moves with R and C together, so
  the whole code range shifts by 1.4 dB between wcs and bcs. Cs 0.63 pF (20.5 um square, from
  0.52 pF) would hold 12.2 dB at code 7 with bcs and 3.7 dB at code 0 at ss_cold: 0.2 and 0.3 dB
  of margin, against 1.6 and 1.2 dB today at the locked corners. A wider code range (more
  peaking at code 7 without raising code 0), not Cs, is the repair.
- rx_fe's ib diode MN0 with ff devices at 105 C and 1.14 V: VGS 0.51 V less RD0's fixed 0.28-0.30 V
  leaves 0.21 V against its vdss of 0.25 V (-40 mV with wcs, 10 mV with bcs). MCS then copies it
  13 % high (7.3 mA a side with wcs), M1 nears triode at -5 mA and the gain compresses 1.13 dB.
  RD0 cannot be lowered without the ss_cold sink falling under 6 mA (rx_fe-mirror.md): MN0's
  drain has to follow the input node x, not sit a fixed drop below VGS.

## Since: the CTLE's Cs in PMOS gate capacitance, RD0 in rhigh
Both repairs above changed the crossed cases; these figures are from hand runs, not from CI.
- CTLE code-7 peaking with bcs passives, with Cs now PMOS gate capacitance (ctle-gain-spread.md,
  attempt 2; ctle_ac's deck run by hand with the corner's ingredients swapped): 11.65 dB with ss
  devices at 105 C, 12.27 dB at -40 C, 12.70 dB with ff devices at 105 C. The hot ss case still
  misses 12 dB by 0.35 dB.
- rx_fe with RD0 in rhigh (rx_fe-mirror-hot.md, third attempt): the locked-corner crossed row
  fe_headroom_hot_low_supply (ff devices, 105 C, 1.14 V, bcs passives) is met at 79.2 mV
  (`signoff sim signoff/fujara_rx.toml fe_ac --corner ff`, the row's `at`). With wcs passives at
  that point (schematic, by hand) compression is 0.86 dB, within 1 dB, and MN0's vds - vdsat is
  -23 mV against 50.

## rx_fe with the booster at the data rate, extracted

The front end with the wideband booster, the 0.9 mA follower and the layout drawn for its
currents, fe_ac on the extracted block at the five crossings, each from a configuration of
`signoff/fujara_rx.toml`'s benches and rows with these corners in place of the locked ones
(`signoff sim CONFIG fe_ac --corner NAME`, outside CI):

| corner | bw_ghz | rl_db | boost_1pa_1g | zout_1ghz_ohm | headroom_mv (worst) | ibias_ma | m1_min_ma | compression_db | i_ma |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold_bcs | 1.95 | 24.2 | 3.70 | 108 | 88.4 (MCS) | 5.81 | 1.27 | 0.27 | 17.9 |
| ff_hot_lv_bcs | 2.95 | 25.7 | 3.45 | 115 | 79.2 (MN0) | 6.37 | 1.87 | 0.22 | 20.3 |
| ff_hot_lv_wcs | 3.39 | 30.9 | 3.47 | 110 | -22.9 (MN0) | 7.18 | 2.64 | 0.64 | 22.1 |
| ss_bcs | 2.28 | 26.4 | 3.38 | 128 | 54.7 (MCS) | 5.78 | 1.33 | 0.05 | 18.1 |
| ff_wcs | 4.11 | 35.9 | 4.02 | 88 | -28.9 (MN0) | 7.75 | 3.10 | 0.41 | 23.9 |

Held at every crossing: the bandwidth (>= 1.4 GHz), the return loss (>= 10 dB), |1 + A| at 1 GHz
(>= 3), the follower's Zout (<= 150 ohm), M1's least current (>= 1 mA) and the compression
(<= 1 dB). The input sinks keep 54.7 mV over vdss at ss_bcs with RX at 11 um (42 mV at 10.2 um,
schematic).

Misses:
- MN0's vds - vdsat with ff devices and wcs passives: -22.9 mV at 105 C and 1.14 V, -28.9 mV at
  -40 C and 1.26 V, against 50. RD0 in rhigh is at its largest there (wcs, and cold for ff_wcs):
  its fixed drop takes MN0 into triode, and the sinks then copy it high (7.2 and 7.8 mA a side,
  the supply 22.1 and 23.9 mA). The repair named above stands: MN0's drain has to follow x.
- The input sinks with bcs passives and ss devices: 5.81 mA a side at -40 C and 5.78 mA at 105 C,
  against the architecture's 6 mA (a budget, no row); M1 still keeps 1.27 and 1.33 mA at +-5 mA.

## After the preamps (B17)
The preamps, the slicers behind them (10 um pair, lift capacitors to clk, a new trim string) and
the bias block's preamp line changed every block but rx_fe, ref_ladder, demux4 and div4. Each
changed block's shortest bench ran again at the five crossings, from a configuration of the
project's benches, cells and rows with the crossed corners (rows tied to locked corners left out):
`signoff sim CONFIG BENCH --corner NAME`, one run folder each, schematics. rx_fe's crossings are
those of its own run with the booster at the data rate (above and rx_fe-booster-band.md);
ref_ladder, demux4 and div4 run inside slicer_tr and clk_timing.

| corner | bench | figure | limit | held or failed |
|---|---|---|---|---|
| ss_cold_bcs | preamp | gain 1.33, bandwidth 3.69 GHz, input 10.6 fF, CM error +14.3 mV, compression 0.48 dB, 0.40 mA | rows | held |
| ss_cold_bcs | preamp | headroom 45.0 mV at balance (XMPB, the CMFB amplifier's output device), 148.6 at +-300 mV | >= 50 | failed |
| ss_cold_bcs | slicer_tr | tcq 262.1 / 420.4 ps (20 / 2 mV), kickback 0.11 / 1.24 mV (diff / CM), trim 43.3 to 44.5 mV, largest step 2.92 mV, error threshold 8.75 %, input 10.8 fF | rows | held |
| ss_cold_bcs | ctle_ac | peak code 7 12.24 dB, code 0 1.99 dB, headroom 93.8 mV, CM 0.808 V, mute 4.9 uV | rows | held |
| ss_cold_bcs | clk_timing | setup 249.6 ps, hold 182.3 ps, order errors 0; clock edge 70.8 ps | rows; edge budget 60 at ss | held; edge over |
| ss_cold_bcs | trim (2 samples) | after trim 2 and 4 mV, before 11 and 19 mV | <= 12 | held |
| ff_hot_lv_bcs | preamp | headroom -51.9 mV (XMR, the CMFB's reference input), CM error -24.5 mV | >= 50, +-25 | failed, held |
| ff_hot_lv_bcs | slicer_tr | trim half span 53.75 mV, largest step 3.56 mV | <= 49.5, <= 3.2 | failed |
| ff_hot_lv_bcs | slicer_tr, ctle_ac, clk_timing | tcq 149.3 / 178.6 ps, kickback 0.07 / 1.37 mV; peak code 7 12.35 dB, code 0 2.16 dB; setup 276.2, hold 175.4 ps | rows | held |
| ff_hot_lv_wcs | preamp | headroom -70.0 mV (XMR), CM error -30.1 mV | >= 50, +-25 | failed |
| ff_hot_lv_wcs | slicer_tr | trim half span 50.25 mV, largest step 3.30 mV | <= 49.5, <= 3.2 | failed |
| ff_hot_lv_wcs | ctle_ac, clk_timing, trim | peak code 7 13.85 dB; setup 238.4, hold 214.1 ps; after trim 4 and 4 mV | rows | held |
| ss_bcs | preamp, slicer_tr | preamp rows held (headroom 147.9 mV); tcq 236.2 / 325.9 ps, trim 47.0 to 48.0 mV, step 3.15 mV | rows | held |
| ss_bcs | ctle_ac | peak code 7 11.63 dB | >= 12 | failed (as before the preamps: 11.65) |
| ss_bcs | clk_timing | setup 239.0, hold 154.4 ps; clock edge 80.0 ps | rows; edge budget 60 | held; edge over |
| ff_wcs | preamp | headroom 65.3 mV, bandwidth 3.00 GHz, gain 1.39 | rows | held |
| ff_wcs | slicer_tr | trim half span 53.0 mV, largest step 3.54 mV | <= 49.5, <= 3.2 | failed |
| ff_wcs | ctle_ac, clk_timing | peak code 7 14.90 dB, code 0 3.25 dB; setup 240.0, hold 222.4 ps | rows | held |

Every preamp and slicer_tr figure not named held its row at every crossing (kickback 0.07 to
0.11 mV differential and 1.1 to 1.4 mV common mode at the instants, input 10.2 to 11.6 fF). The
preamp's reverse isolation over the cycle misses at the crossings as at the locked corners
(pending rows preamp_reverse_diff and _cm).

**Not mended.**
- The preamp's CMFB amplifier runs out of room at both ends of the triode device's drive: with
  ff devices at 105 C and 1.14 V its reference input XMR has -52 to -70 mV, and with ss devices
  at -40 C and bcs tails its output device XMPB 45 mV. The drive XMV needs spans the amplifier's
  whole output range; a wider XMV helps the first and costs the second.
- The slicers' trim spans more with fast devices (pending rows slicer_trim_span, slicer_trim_lsb).
- The clock edge at the slicers is 70.8 to 80.0 ps with ss devices and bcs passives, against the
  architecture's 60 ps at ss: the slicers' tail switches grew from 12 to 20 um and each clock pin
  carries two lift capacitors (doc/notes/slicer-preamp-decision.md).
