# fujara-rx review table

Each finding of the plan's design review (R1 to R8, the brief's design review) and of its second
review (C1 to C3, the cases filed after it) with the test or run that shows it is gone, and its status
at the last run. "Run" names the command and corners; the figures stand in the README's results
table and in `build/signoff/fujara_rx/spec/values.csv` of the last `make test`.

| id | finding (short) | test or run | status at the last run |
|---|---|---|---|
| R1 | RGC stack does not fit 1.14 V; +-5 mA cuts M1 off | `fe_ac` at every corner: `headroom_mv` (least vds - vdsat of every saturated device, read from the PSP operating point; an unread device fails the bench), `zdiff_ohm`, and `m1_min_ma` from a DC sweep of +-5 mA into each input; rows fe_headroom (>= 50 mV) and fe_m1_min_current (>= 1 mA) | met at tt, ss, ss_cold, ff: headroom 73 to 118 mV, M1 keeps 1.42 to 1.84 mA, Zdiff 91 to 109 ohm |
| R2 | FE to CTLE common mode cannot be biased | rx_fe is AC-coupled into the CTLE (MIM + rppd to the CTLE's own reference); `ctle_ac` prints `headroom_mv` over every current source and `ac_corner_mhz`, `droop_7ui_pct`; row ctle_headroom (>= 50 mV). The FE's large-signal compression at +-5 mA per side is row fe_compression (<= 1 dB) | met at every corner: CTLE headroom 92 to 142 mV, coupling corner 0.50 to 0.75 MHz, droop 1.1 to 1.6 %; FE compression 0.39 to 0.66 dB. A joint rx_fe + ctle transient with +-400 mV pad steps is not run yet (the lane carries +-360 mV long runs through both at every corner) |
| R3 | sampling instant 2 t_d late | `lane` sets tphase = eye centre - t_d (mod 1 ns), reads the eye at bench edge + t_d, and scans it at +-300 ps in 25 ps steps from the same run; row sampling_instant (<= 25 ps) | met at tt (-25 ps) and ff (-25 ps); missed at ss (+50 ps) and ss_cold (+75 ps), pending: slicer kickback skews the eye (docs/notes/lane-sampling-instant.md) |
| R4 | one ckw for both phases; racing words | demux timing by interfaces.md (shift mid-window on ck180d / ck0d, div4 on ck180, words on ckw falling, no retiming flop); `clk_timing` at every corner with +-2 mV and +-300 mV walking patterns: rows demux_setup, demux_hold (>= 150 ps), demux_order (0) | met at every corner: setup >= 211 ps, hold >= 188 ps, order errors 0; lane errors 0 at every corner |
| R5 | calibration shorts a live net | `cal` mutes the CTLE input (T switch, both sides on the reference); `ctle_ac` prints `mute_residual_mv` with a +-300 mV PRBS7 at its input; row ctle_mute (<= 1 mV) | met at every corner (2 to 5 uV). Calibration with PRBS7 through the channel against TX idle waits for the trim bench and logic (pending review_r5_cal_with_data) |
| R6 | the checker passes a dead lane; benches fail open | the lane compares with the transmitter's own sequence after one alignment search, needs 64 ones in the first 127 bits, prints bits_compared = 0 and errors = bits_sent with no lock; every ngspice run is checked for errors and for reaching its stop time. Fault `slicer_e_stuck_low` (tests/faults/, applied to a copy) must fail spec:lane_errors; tests/test_lane_script.py feeds the script a cut-short run, a missing waveform and a dead lane | met: the faults check of the last run caught slicer_e_stuck_low (lane_errors failed with it, 837 s), and the five script tests pass. The cocotb test of the RTL checker waits for the logic (pending review_r6_checker) |
| R7 | CTLE output CM drifts with rppd | CMFB to an rppd divider of vdd in the CTLE, and the ladder's CM from the same ratio; `ctle_ac` prints `out_cm_v`, rows ctle_cm_low and ctle_cm_high (0.8 to 0.9 V); `slicer_tr` prints clock-to-q at that CM, rows slicer_tcq_20mv and slicer_tcq_2mv | met at every corner: CM 0.807 to 0.892 V (7.5 mV inside the row at ss and ff, set by the vdd ratio); clock-to-q 132 to 263 ps at 20 mV and 409 ps at 2 mV (ss_cold) |
| R8 | the gain budget has no ceiling | `lane` prints the pad-to-slicer gain at 1 GHz and h0 at every corner | h0 118 to 174 mV, inside 100 to 250 mV; eye 177 mV (ss) and 234 mV (ss_cold), above the 100 mV target. The gain window (+6 to +10 dB) is missed: +0.8 to +4.8 dB (pending gain_window). The model's per-code table waits for the model |
| C1 | offset trimmed before the boost code is trained | rule in docs/interfaces.md (calibrate again at the trained code; trim bench reports codes 0 and 7) | not built yet: pending case1_recalibration |
| C2 | odd bits one pair late behind a retiming flop | no retiming flop; all three words hold the same bit pairs (interfaces.md); `clk_timing` row demux_order; the lane interleaves one fixed order | fixed: order errors 0 at every corner, lane errors 0 at every corner. RTL replay of the lane's nibbles waits for the logic (pending case2_rtl_replay) |
| C3 | FE follower cannot carry the swing at ss_cold | rx_fe gain lowered to 0.05 to 0.87 dB; `fe_ac` measures compression at +-5 mA per side, row fe_compression (<= 1 dB) | fixed: 0.39 to 0.66 dB at every corner |

Figures: `signoff sim signoff/fujara_rx.toml BENCH --corner C` for each bench and corner while designing, and
the last `make test` (`signoff run signoff/fujara_rx.toml`) for the table as a whole.
