# rx_fe extracted: one device a finger made the lane's transient slow

**Failure.** Magic lists every transistor finger of the drawn front end as its own PSP instance
(`ext2spice lvs`, no device merging): 761 transistors, where the schematic has 23 transistor lines
with ng. MCS (2 x 127 fingers of 2 um) and M1 (2 x 160 of 2.5 um) were 574 of them. The lane's
whole deck simulates that netlist, and a lane corner took 27 to 29 minutes in CI against 13 to 16
on the schematic.

## Where the lane bench spends its time

`signoff sim signoff/fujara_rx.toml lane --corner tt`, one bench alone, each ngspice run's wall and
CPU seconds read from the process while it ran (the decks print no times). The first column is the
design as it was, the second the one below; the same trained codes (boost 5) both times.

| run (benches/lane.py) | runs | before: wall / CPU (s) | after: wall / CPU (s) |
|---|---|---|---|
| model part: fit, as printed (fit_wall_s / fit_cpu_s) | | 106.8 / 133.6 | 89.8 / 107.6 |
| of it: chain_ac, the .ac of rx_fe + CTLE | 1 | 54.8 / 53.9 | 36.9 / 36.9 |
| of it: slicer steps | 9 | 44 / 43 | 45 / 45 |
| t_d search (no rx_fe in it) | 10 | 85 / 81 | 92 / 89 |
| .ac of the lane | 1 | 10.2 / 9.9 | 11.3 / 11.2 |
| pulse (transient, KLU) | 1 | 78.1 / 62.2 | 46.6 / 46.5 |
| data slicer threshold (thr_e; thr_o is the same code) | 1 | 13.6 / 10.0 | 9.6 / 9.6 |
| lane transient, 190 bits (KLU) | 1 | 537.1 / 410.9 | 288.5 / 287.2 |
| the whole bench, wall | | about 845 | 549 |

The first run shared the machine with more runs (wall above CPU); its CPU is the fair figure. The
lane transient was two thirds of the bench; the short decks after the model part (t_d, .ac, pulse,
threshold) take 187 s of the 845 before and 160 s of the 549 after, one after another.

## What changed

Devices that copy no reference got fewer, wider fingers, and the schematic's ng follows the drawing:

| device | before | after |
|---|---|---|
| M1 (common-gate input, 400 um) | 160 x 2.5 um | 40 x 10 um |
| MA (active inductor, 60 um) | 24 x 2.5 um | 10 x 6 um |
| MS (output follower, 45 um) | 18 x 2.5 um | 10 x 4.5 um |
| M1R (M1's gate replica) | 0.35 um | 0.6 um |

477 extracted transistors instead of 761 (`signoff run signoff/rx_fe.toml`, its netlist).

**M1R.** M1's 10 um fingers have a lower threshold than its 2.5 um ones (PSP's narrow-width
effect), so with the 0.35 um replica x rose 28 mV at tt (0.358 against 0.330 V). A 0.6 um replica
puts x back within 1.5 mV at tt, ss and ff and 5 mV at ss_cold (by hand: ngspice on
benches/fe_ac.sp with the schematic netlist at each corner).

**Gate resistance.** GatPoly is 7 ohm/sq silicided (the kit's sg13g2_typ.itf). An M1 finger of
10 um at L 0.13 is 77 squares, contacted at one end: about 180 ohm distributed against about 16 fF
of gate, a corner near 55 GHz, and 4.5 ohm for the 40 fingers in parallel. MCS's gate is a bias
line. Neither moves the 2 GHz response. The extraction carries capacitance only, so the
simulations do not see it either.

## What stays narrow, and why

**MCS, the 127:1 copy of MN0.** MN0 is one 2 um finger carrying the 50 uA of ib; any MCS finger
wider than MN0's copies it by a ratio that moves over the corners. MCS alone made of wider fingers,
per um against 2 um fingers (by hand on benches/fe_ac.sp, schematic netlist, ibias_ma):

| MCS fingers | tt | ss | ss_cold | ff | spread |
|---|---|---|---|---|---|
| 84 x 3 um | +6.6 % | +6.3 % | +8.6 % | +6.5 % | 2.3 % |
| 64 x 4 um | +12.0 % | +11.3 % | +15.4 % | +12.0 % | 4.2 % |
| 52 x 5 um | +16.7 % | +15.4 % | +21.3 % | +17.0 % | 5.9 % |
| 44 x 6 um | +20.9 % | +19.0 % | +26.4 % | +21.4 % | 7.4 % |

A narrower W can take out the offset at one corner, not the spread: from 3 um on, no W keeps the
sink within 1 % of its present current at tt, ss_cold and ff. The architecture leaves no room on
either side (6 mA a side at ss_cold, 16 mA of supply at ff), and with 50 uA in one reference finger
a true copy needs 127 fingers. MCS keeps 127 fingers of 2 um.

**M3** (22:1 copy of the 2.5 um replica M3R): 10 fingers of 5.5 um ran more current and the
compression at ss rose from 0.64 to 0.94 dB (row 1 dB), by hand as above. **MP3** (4.2:1 copy of
MP0's 2.5 um fingers) and the bias devices are copies too, and small. 477 transistors is where the
true mirrors leave the count; about 250 would need MCS's fingers.

## Figures, extracted

`signoff sim signoff/fujara_rx.toml fe_ac --corner C` (rx_fe extracted by Magic). Before: the
design as it was. Fingers: this change alone. After: with RD0 in rhigh as well
(rx_fe-mirror-hot.md), as committed.

| corner | run | bw (GHz) | rl (dB) | headroom (mV) | m1_min (mA) | ibias (mA) | compression (dB) | gain at 1 GHz (dB) | supply (mA) |
|---|---|---|---|---|---|---|---|---|---|
| tt | before | 1.594 | 18.40 | 100.1 | 1.824 | 6.444 | 0.102 | -3.076 | 15.61 |
| tt | fingers | 1.629 | 18.58 | 100.1 | 1.811 | 6.439 | 0.102 | -2.947 | 15.60 |
| tt | after | 1.632 | 18.60 | 96.3 | 1.829 | 6.457 | 0.107 | -2.942 | 15.64 |
| ss | before | 1.412 | 16.02 | 73.0 | 1.803 | 6.371 | 0.627 | -3.658 | 15.32 |
| ss | fingers | 1.442 | 16.14 | 73.0 | 1.793 | 6.369 | 0.634 | -3.515 | 15.31 |
| ss | after | 1.429 | 16.09 | 77.0 | 1.712 | 6.286 | 0.595 | -3.539 | 15.12 |
| ss_cold | before | 1.458 | 16.85 | 106.2 | 1.427 | 6.061 | 0.039 | -2.136 | 14.51 |
| ss_cold | fingers | 1.501 | 16.99 | 110.4 | 1.433 | 6.080 | 0.033 | -1.970 | 14.54 |
| ss_cold | after | 1.603 | 17.25 | 80.7 | 1.837 | 6.496 | 0.155 | -1.889 | 15.50 |
| ff | before | 1.802 | 21.74 | 117.7 | 1.842 | 6.503 | -0.046 | -2.814 | 15.89 |
| ff | fingers | 1.842 | 22.02 | 117.7 | 1.829 | 6.497 | -0.049 | -2.703 | 15.88 |
| ff | after | 1.843 | 22.03 | 115.9 | 1.837 | 6.505 | -0.047 | -2.701 | 15.89 |

The fingers alone hold MCS's current within 0.3 % at every corner, add 0.03 to 0.04 GHz of bandwidth
(fewer drain and source edges on x and d1) and 0.11 to 0.17 dB of gain at 1 GHz. `signoff run
signoff/rx_fe.toml`: SIGNOFF PASS (DRC, LVS, its fault), fe_bandwidth_extracted 1.429 (ss) and 1.603
GHz (ss_cold).

## The lane after

`signoff sim signoff/fujara_rx.toml lane --corner C`, every lane row met at both corners
(sampling_instant at tt stays at 50 ps, as before, pending):

| figure | tt before | tt after | ss_cold after (CI before) |
|---|---|---|---|
| boost / dLev | 5 / 22 | 5 / 23 | 4 / 36 (5 / 35) |
| errors, bits compared | 0, 152 | 0, 152 | 0, 152 (0, 152) |
| eye height (mVppd) | 183.2 | 183.8 | 317.6 (291.7) |
| h0 / largest one (mV) | 121.6 / 147.5 | 122.5 / 149.0 | 192.8 / 219.1 (182.6 / 211.1) |
| ami_eye_error (%) | 6.16 | 6.01 | 10.21 (6.54) |
| energy (pJ/bit) | 12.74 | 12.76 | 11.15 (10.64) |
| pad-to-slicer gain at 1 GHz (dB) | 1.62 | 1.75 | 5.18 (5.08) |
| lane transient wall / CPU (s) | 537 / 411 | 289 / 287 | 254 / 254 |
| whole bench wall (s) | 845 | 549 | 573 |

"CI before" is the README's clean-clone run of the design as it was, on the loaded CI machine.

## The short decks side by side

After the model part, benches/lane.py ran the t_d search (ten decks, 92 s), the lane's .ac and
pulse (58 s) and the threshold deck (10 s) one after another, though none uses another's result
(tt, after the change above). The t_d search now runs beside the other three, each run still one
ngspice thread, so the phase takes about as long as the search. The same command at tt printed
every figure of the run before it unchanged (all but the fit's own timing lines, compared by
`diff`); the phase from the statistical eye to the lane transient took 142 s against 163 s, on a
machine then loaded by other runs (the lane transient itself 337 s against 289 s in the two runs,
the pulse 91 s wall for 63 s of CPU). On an idle machine the phase should take the search's 92 s.

## Since: the booster at the data rate
The figures above are for the circuit of that time (M1 40 fingers of 10 um, MS 10 of 4.5 um).
With the booster working at 1 GHz, M1 is 18 fingers of 10 um (in segments of 5, 5, 4 and 4 a
side), MS 20 of 4.5 um, the booster MB 50 of 2 um (its diode MNB's finger), MP3 64 of 2.5 um (MP0's
finger) in 3 segments, each with its n-well tie. The rule stands: a device that copies no
reference has fingers as wide as it allows, a copy keeps its reference's finger.
