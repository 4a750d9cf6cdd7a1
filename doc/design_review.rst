Design review table
===================

Every finding against the design, from the review of the plan (R1 to R8), its second review (cases
C1 to C3), the review of the first transistor lane (L1 to L9), the review of the training plan (T1
to T4), the review of the built lane (B1 to B20), the review of the revised plan (V1 to V5), the
review of the repairs (D1 to D13), of the plan revised for them (W1 to W4) and of the IBIS kit's
documents (K1), with the failing case it names, its severity, the fix (or the reason for none), and
the test or run that shows what became of it. Severity: *high*, the lane fails a binding row or
carries wrong data; *medium*, a row is met only by luck or a check can pass wrongly; *low*, cost,
time or form. The status column is true to the run named under the table.

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 22 24 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
     - status at the last run
   * - R1
     - RGC stack does not fit 1.14 V; +-5 mA per side cuts M1 off
     - high
     - input node near 0.3 V; booster reaches M1's gate through a level shift; 6 mA per side of bias
     - ``fe_ac`` at every corner: ``headroom_mv``, ``zdiff_ohm``, ``m1_min_ma`` (DC sweep of +-5 mA into each input); rows fe_headroom, fe_m1_min_current
     - met at every corner on the extracted front end: headroom 77 to 116 mV, M1 keeps 1.71 to 1.84 mA; with ff devices at 105 C and 1.14 V the headroom is 79 mV (row fe_headroom_hot_low_supply met, with RD0 in rhigh)
   * - R2
     - front-end to CTLE common mode cannot be biased
     - high
     - on-chip AC coupling into the CTLE (MIM + rppd to its own reference); FE gain kept low so long runs stay linear
     - ``ctle_ac`` ``headroom_mv``, ``ac_corner_mhz``, ``droop_7ui_pct``; ``fe_ac`` ``compression_db``; rows ctle_headroom, fe_compression
     - met at every corner: CTLE headroom 92 to 142 mV; FE compression at most 0.60 dB on the extracted front end (0.24 dB with ff devices at 105 C and 1.14 V)
   * - R3
     - sampling instant lands 2 t_d late
     - high
     - tphase = eye centre - t_d (mod 1 ns); eye read at bench edge + t_d
     - ``lane`` eye scan at +-300 ps in 25 ps steps around the instant; row sampling_instant
     - met: the middle of the eye scan's half-height opening lies 0 ps from the instant at every corner (the row judges it since D11); the scan's largest lies 50, 25, 25 and 25 ps away on flat tops (tt, ss, ss_cold, ff), and the eye at the instant is 98.7 to 99.9 % of it (row lane_eye_at_instant)
   * - R4
     - one word clock cannot serve both demultiplexer phases; the logic captures a racing word
     - high
     - shift registers on delayed taps mid-window, words on ckw falling, divider on ck180
     - ``clk_timing`` at every corner with +-2 mV and +-300 mV walking patterns; rows demux_setup, demux_hold, demux_order
     - met at every corner: setup >= 207 ps, hold >= 188 ps, order errors 0, with 50 ohm clocks and the CTLE's output impedance in front of the slicers
   * - R5
     - calibration shorts a live, shared net
     - high
     - ``cal`` mutes the CTLE input (series path open, both sides on the reference)
     - ``ctle_ac`` ``mute_residual_mv`` with PRBS7 at the input (row ctle_mute); ``trim`` with the CTLE muted and attached; ``cal_data``: the RTL's offset_cal (N = 1) against the transistor slicers behind the channel, the extracted front end and the muted CTLE, once with PRBS7 and once with the TX idle, mismatch samples 1 and 2 at tt (row cal_with_data)
     - mute met at every corner (2 to 5 uV); the trim bench runs with the CTLE muted and attached (worst 4 mV after trim); with PRBS7 through the channel the trim codes equal the TX idle's in both samples (row cal_with_data met, 0 LSB); with the mute off the same bench moves a code by 16 LSB (doc/notes/review-r5-cal-data.md)
   * - R6
     - the lane checker passes a dead lane; benches fail open
     - high
     - the lane compares with the transmitter's own sequence after one alignment search and needs 64 ones in 127; the RTL checker locks only on PRBS7; every run checked for errors and its stop time
     - ``tests/test_lane_script.py`` (cut-short run, missing waveform, dead lane); cocotb test of the checker on zeros, ones and 1010; the planted stuck slicer E, an edit of ``clk_timing``, gave way to a slip in a netlist (B16)
     - the lane script's tests pass (eight); the cocotb checker test (zeros, ones, 1010, 0011, planted errors counted exactly) passes
   * - R7
     - CTLE output common mode drifts with rppd
     - medium
     - CMFB to an rppd divider of vdd; the ladder's CM from the same ratio
     - ``ctle_ac`` ``out_cm_v`` (rows ctle_cm_low, ctle_cm_high); ``slicer_tr`` clock-to-q at that CM
     - met at every corner: CM 0.807 to 0.892 V; clock-to-q 133 to 286 ps at 20 mV and 423 ps at 2 mV (ss_cold)
   * - R8
     - the gain budget has floors but no ceiling; dLev pins at its top at ff
     - medium
     - a 6-bit ladder to 378 mV; h0 window; a pinned code is flagged; the fixed gain window was replaced by T4
     - ``lane`` prints the 1 GHz gain, h0, the largest one and the trained dLev at every corner; the model's per-code table in the ``model`` log
     - h0 151 to 216 mV, largest one 172 to 247 mV, dLev 27 to 39 at the trained codes; the model's per-code eye, h0 and largest one are in the model log at every corner
   * - C1
     - offset trimmed before the boost code is trained comes back at another code
     - medium
     - the sequencer calibrates again at the trained boost code
     - ``trim`` reports the residual at boost codes 0 and 7, each after its own calibration; ``seq`` in the cocotb benches
     - met: the trim bench's residual after calibration at boost 0 and at boost 7 is at most 4 mV over 30 samples; seq calibrates again at the trained code in every cocotb run
   * - C2
     - odd bits one pair late behind a retiming flop
     - high
     - no retiming flop: all three words hold the same bit pairs
     - ``clk_timing`` row demux_order; cocotb replay of a transistor lane run's nibbles through ``rx_gear`` and ``prbs7_chk``
     - fixed: order errors 0 at every corner; the replay of the tt lane's nibbles through rx_gear and prbs7_chk gives 0 errors
   * - C3
     - the front end's follower cannot carry the swing at ss_cold
     - high
     - front-end gain lowered to 0 to +0.9 dB
     - ``fe_ac`` ``compression_db`` at +-5 mA per side, row fe_compression
     - fixed: compression at most 0.60 dB at every corner on the extracted front end (0.16 dB at ss_cold), with its active-inductor load
   * - L1
     - benches drive ideal sources into block pins
     - medium
     - 50 ohm behind the bench's clocks; each block's input from its driving block or its output impedance, each output loaded by its next stage
     - the decks of ``lane``, ``clk_timing``, ``ctle_ac``, ``slicer_tr``, ``trim`` and the t_d deck; their rows at every corner
     - done: clocks through 50 ohm in lane and clk_timing; ctle_ac from rx_fe's output impedance (300 ohm), slicer_tr, clk_timing and the t_d deck from the CTLE's (300 to 333 ohm); fe_ac loaded by the CTLE cell; rx_fe's CT went from 0.25 to 0.54 pF to keep 1.4 GHz into that load (0.38 pF beside the active inductor). Rows as in the README
   * - L2
     - t_d measured with a lighter clock load than the lane's
     - low
     - the t_d deck carries slicer E, slicer O, slicer_err with its ladder, div4, the demultiplexers and the lane's wires
     - ``lane`` ``td_ps`` at every corner
     - done: t_d 102.3 (tt), 141.4 (ss), 144.5 (ss_cold), 74.2 ps (ff) with the lane's loads
   * - L3
     - slicer kickback skews the eye around the instant
     - high
     - neutralising capacitors in the slicers
     - ``slicer_tr`` ``kickback_mv`` (row slicer_kickback); row sampling_instant
     - kickback 0.67 to 1.98 mV at 20 mV of input at every corner (row slicer_kickback met; 3 to 5.5 mV at 100 mV; MOS dummies that took it below 2 mV cost 16 to 17 fF of input and the 2 mV decision at ss_cold); sampling_instant as R3
   * - L4
     - the capacitive trim's range follows the pair's overdrive
     - high
     - a trim step that does not scale with overdrive; the repair first taken (coarse and fine trim pairs in the StrongARM on an rppd string) is withdrawn: behind the preamp the pairs acted 1.5 to 1.8 times their width ratio, and it was not the specified switched-capacitor trim (D3)
     - ``slicer_tr`` trim range, largest step and monotonicity at every corner; ``trim``
     - withdrawn for D3's trim, whose step follows capacitor ratios, a width ratio and vdd; its figures stand under D3
   * - L5
     - CI over its time aim
     - low
     - the stuck-slicer fault aimed at ``clk_timing``; ``trim`` takes one decision a step; shorter ``slicer_tr`` searches
     - CI wall time and each bench's CPU time in the README
     - CI 34 minutes on 8 cores against 30 (each bench's time in the README): a lane corner now takes 9 to 10 minutes (the front end drawn with fewer, wider fingers) and the trim bench 48.5 CPU s a sample; the logic's flow (18 minutes on two threads) is the longest bench
   * - L6
     - review table split and without severity
     - low
     - this one table
     - this file
     - fixed
   * - L7
     - project files speak of the process that made them
     - low
     - the files speak of the specification and the project
     - a search of the tree for those words
     - no project file speaks of them
   * - L8
     - front end without its active inductor
     - high
     - active-inductor peaking with low DC gain, before the front end is drawn
     - ``fe_ac`` and the lane's 1 GHz gain at every corner
     - open: the active inductor is in, and with the booster working at 1 GHz the front end's 1 GHz gain is -0.66 (ss) to +0.50 dB (ss_cold) extracted, -0.34 tt, -0.33 ff (from -3.5 to -1.9 dB), against +3 dB (pending rx_fe_gain); the trained lane's h0 row at ss_cold holds the gain there (doc/notes/rx_fe-active-inductor.md)
   * - L9
     - a planned V/R-tracking bias that the design does not need
     - low
     - removed from the architecture: gains are resistor ratios, the CTLE's CM has its CMFB
     - ``signoff/pending`` no longer lists it
     - fixed
   * - T1
     - nothing ties the RTL's trim convention to the transistor slicer
     - high
     - the model takes each trim bit's signed weight from the transistor slicer at the corner; ``trim`` runs the RTL's own ``offset_cal`` on the transistors; the lane finds each data slicer's threshold at its trained trims
     - ``trim`` rows; ``lane`` ``trim_threshold_mv`` (row lane_trim_threshold, <= 12 mV)
     - met: the RTL's offset_cal on the transistors leaves at most 4 mV over 30 samples; the trained trims give 0.78 to 1.17 mV on the transistor slicer at every corner
   * - T2
     - the trim bench breaks the CI budget
     - low
     - one decision a step in the bench (no noise in the deck; the vote is tested in cocotb); single-decision bisections
     - CI wall time and each bench's CPU time in the README
     - met: one decision a step, and the sequence ends when its searches have ended: 48.5 CPU s a sample at tt against 60
   * - T3
     - a slicer just beyond a narrow trim range stops a working lane
     - medium
     - ``oor`` is a flag; the end code is kept and the check state decides; trim range +-45 mV +-10 % (L4)
     - cocotb: 60 mV (flagged, runs on a clean check) and 200 mV (flagged, fault on errors)
     - met in cocotb: at 60 mV oor is flagged and the lane runs on a clean check; at 200 mV oor is flagged and seq ends in fault with cause errors
   * - T4
     - the gain window cannot hold the corner spread
     - medium
     - the budget holds h0 100 to 250 mV, the largest one <= 300 mV, dLev <= 56, the 1 GHz gain spread <= 3 dB
     - ``lane`` rows lane_h0_min, lane_h0_max, lane_max_one, lane_dlev at every corner; the spread in the README
     - h0 (151.3 to 215.7 mV), the largest one (at most 246.8 mV) and dLev (at most 39) met at every corner on the extracted front end with the booster at the data rate; the 1 GHz gain spreads 3.64 dB over the corners (3.86 dB ss to 7.50 dB ss_cold) against 3 dB (3.9 dB before the booster worked at 1 GHz, 4.1 before the CTLE's Cs) became PMOS gate capacitance (pending gain_spread)
   * - B1
     - the logic misses setup at the slow Liberty because each LMS step must finish in one ckw
     - high
     - plain RTL (``+``, ``>=``, counters) with registered vote sums: a code steps from registered counts three ckw after its samples; the configuration read from shadow copies loaded while idle, the only two-cycle paths in the SDC
     - ``flow`` at the slow and fast Liberty with the 5 % derate (rows flow_setup_slack, flow_hold_slack, flow_drc, flow_route_violations); ``logic``; the model and lane benches train the new RTL at every corner
     - met: setup +0.227 ns (slow Liberty) and +0.503 ns (fast), hold +0.131 and +0.115 ns with the 5 % derate, 0 router violations, 0 DRC errors, 6,471 cells; the logic bench's 12 tests pass; the model and lane benches train the RTL at every corner, now to 3/28, 3/29, 3/39, 3/27 (boost/dLev) on the front end with the booster at the data rate, and every lane row is met with those codes but sampling_instant at tt (pending)
   * - B2
     - a dead lane is reported as cause errors
     - high
     - ``prbs7_chk``'s clear empties its window and history; no lock while the 7-bit history is all zeros or all ones
     - cocotb ``test_dead_after_cal``: slicers stuck low after the first calibration, and after the one before check
     - met: both cases end in fault with cause no_lock (logic bench, 0 failures of 12)
   * - B3
     - the out-of-range test passes whatever happens
     - medium
     - each case asserts its end state
     - cocotb ``test_cal_out_of_range``: 60 mV flagged and in run with 0 errors; 200 mV flagged and in fault with cause errors
     - met: both end states asserted and reached
   * - B4
     - the IBIS-AMI kit loads only inside the repository, and only at tt
     - high
     - the fitted tables of tt, ss, ss_cold and ff compiled into the library (``model/tables/``, ``make tables``); a ``corner`` parameter picks one
     - ``tests/test_ami_kit.py``: the ``.ibs``, ``.ami`` and ``.so`` copied alone into an empty folder, loaded from another through pyibis-ami (IBISModel, AMIModel) at each corner, AMI_Init and GetWave run
     - met: passes at the four corners
   * - B5
     - bad AMI parameters run silently
     - medium
     - every value checked against its declared range and type (one list, ``model/tables/ami_params.txt``, written into the ``.ami`` and compiled into the library); AMI_Init fails with a message naming it
     - ``tests/test_ami_kit.py``: boost 9, boost -1, boost abc, bost 5, dlev 64, adapt maybe, a corner not in the four, a missing or garbled table
     - met: each fails with a message naming the parameter
   * - B6
     - the AMI model declares what it does not do
     - low
     - the trims move GetWave's data-slicer thresholds through the fitted bit weights; Ignore_Bits 32000, above the slowest corner's settling (28500 bits at ss_cold)
     - ``tests/test_ami_kit.py``: GetWave with two trim codes; ``tests/test_model.py``
     - met: two trim codes give different decisions in GetWave; Ignore_Bits 32000 against 28500 bits of training at ss_cold
   * - B7
     - the model's eye is compared at another instant
     - medium
     - the model's eye at the lane's own instant, through AMI_Init's impulse response
     - ``lane`` ``ami_eye_error_pct`` at every corner (row ami_eye_error)
     - met: 9.69 / 10.07 / 10.33 / 4.54 % (tt, ss, ss_cold, ff); the model's delay is the transistors' within 2.5 ps (``doc/notes/margin-instant.md``)
   * - B8
     - the margins are openings
     - medium
     - vertical margin about the trained threshold at the lane's instant less the residual offset after trim; timing margin the smaller half-opening about the instant; the noise and jitter named
     - ``model`` ``vmargin_1e12_mv``, ``hmargin_1e12_ui`` at every corner (stretch rows margin_1e12, timing_margin)
     - met: 111.7 / 113.2 / 170.3 / 100.2 mV and 0.43 / 0.42 / 0.42 / 0.42 UI, against the old openings of 200 to 334 mV and 0.81 to 0.84 UI; the noise (1.22 to 1.28 mV rms, transistor .noise) and the stated 2 ps rms jitter named in the README and the datasheet
   * - B9
     - the input sinks' return is a 1.2 um strip that the extraction cannot see
     - high
     - straps sized for their current from the kit's rules; MN0's source Kelvin from the sinks' strap; a resistance ledger for every path over 1 mA
     - the layout note's ledger; ``fe_ac`` at every corner; one RC-extracted ``fe_ac`` at ss
     - met: the input sinks return through their own 6 um strap (Metal2 to Metal4) with MN0's and MN1's sources on it; every path over 1 mA is sized by the kit's current densities (SG13G2 Process Specification, Maximum Current Densities) and has its row in the layout note's ledger, the worst path 18.5 mV (x at -5 mA of line current), the sinks' return 2.4 mV; input bias 6.29 (ss) to 6.54 mA (ff) a side extracted; RC-extracted fe_ac at ss: 6.186 / 6.175 mA a side, bandwidth 2.27 GHz and return loss 23.1 dB against 2.78 GHz and 30.2 dB capacitance-only, compression 0.92 dB
   * - B10
     - the regulated cascode does no work at the data rate
     - high
     - abs(1 + A) >= 3 at 1 GHz at ss (V4): M1 at 180 um, no extra gate capacitance, the booster from its own diode at 16 uA/um, 16 to 21 mS
     - ``fe_ac`` prints boost_1pa_10m, boost_1pa_1g, zx_gm1_10m and zx_gm1_1g at every corner; row fe_booster_1ghz
     - met: abs(1 + A) at 1 GHz 3.48 (ss), 3.83 (ss_cold), 3.73 (tt), 3.93 (ff) extracted (row fe_booster_1ghz at ss and ss_cold), 4.6 to 5.3 at 10 MHz; the input node at 0.20 to 0.23 of 1/gm1 at 10 MHz and 0.26 to 0.30 at 1 GHz; booster 1.5 to 1.9 mA a side from its own diode, M1 180 um, no CG
   * - B11
     - the front end's follower limits it
     - medium
     - follower current for Zout <= 150 ohm into the CTLE
     - ``fe_ac`` bandwidth, 1 GHz gain and ``zout_1ghz_ohm``; row fe_zout_1ghz
     - met: Zout 124.7 (ss), 103.0 (ss_cold), 108.4 (tt), 94.3 ohm (ff) at 1 GHz extracted, row fe_zout_1ghz at every corner; the follower runs 0.88 to 1.0 mA a side
   * - B12
     - the drawn block's bandwidth row stands on 2.2 %
     - medium
     - B9 to B11; target 1.6 GHz at ss extracted
     - ``fe_bandwidth_extracted``
     - met: fe_bandwidth_extracted 2.78 GHz at ss and 3.07 GHz at ss_cold (row 1.4, target 1.6); 2.27 GHz at ss on the RC extraction
   * - B13
     - the layout script carries a general router
     - medium
     - explicit routes for each net, sized to their current
     - ``layout/rx_fe.py``; DRC and LVS
     - met: ``layout/rx_fe.py`` draws each net from its channel's track table, bias columns, links and supply bars and spines, with no channel router or automatic trunk; the script checks every current-carrying pin and ledger piece against the kit's density rule and stops if one is short; DRC 0, LVS matched, the fault rx_fe_strip_unlanded caught
   * - B14
     - records claim more than the runs
     - medium
     - statuses and comments true to the last run
     - this table; ``doc/notes/rx_fe-sizes.md``
     - met: L8's status reads open with its figures; ``doc/notes/rx_fe-sizes.md`` (the sizing record that stood as ``spice/rx_fe.spice``'s comments) carries the extracted figures of the circuit as it now is at the corners named; this table's rows B9 to B14 and V4 are from the run named below
   * - B15
     - the slicers kick the shared CTLE output
     - high
     - a preamplifier in front of each slicer, its own leaf cell (``spice/preamp.spice``), and a fourth that carries the ladder's levels to slicer_err's reference pair; every slicer figure referred to the CTLE output
     - ``slicer_tr``: ``kickback_mv`` at +-250 mV (row slicer_kickback, max 2 mV), ``kickback_cm_mv`` (row slicer_kickback_cm, max 5); ``preamp``: reverse isolation (rows preamp_reverse_diff, preamp_reverse_cm); the lane: ``cm_dip_mv`` (row lane_cm_dip, max 5) and ``err_above_dlev_pct`` (rows lane_err_above_dlev_low and _high, 35 to 65 %)
     - partly met (clean-clone run of 8be5b6c): at the sampling instants the kick is 0.16 to 0.23 mV differential and 1.9 to 2.1 mV common mode at +-250 mV (both rows met at every corner); the lane's CM dip at the instants 5.71 mV at ss_cold against 5 (missed, pending), 2.00 / 1.83 / 1.15 mV at tt / ss / ff; the preamp's peak over the cycle 3.4 to 4.6 mV differential and 5.0 to 8.0 mV common mode (both missed, pending); error samples above dLev 47.5 and 50.0 % at ss_cold and ff, met
   * - B16
     - one circuit fault is a bench edit
     - low
     - ``tests/faults/preamp_cmfb_sign.patch``: the preamp's CMFB amplifier with its inputs swapped in ``spice/preamp.spice``, a slip that turns the loop's feedback positive; ``slicer_e_stuck_low`` removed
     - the faults check: the patch must fail row preamp_cm (output CM within 0.7083 vdd +- 25 mV) of the ``preamp`` bench
     - met: with the patch the output CM sits 194 mV low at tt (``signoff sim`` on a patched copy); caught in the sign-off run named below
   * - B17
     - the crossed corners are not complete
     - medium
     - the shortest bench of every block changed here run at the five crossings after the changes: ``preamp``, ``slicer_tr``, ``clk_timing``, ``ctle_ac``, a few ``trim`` samples; ``fe_ac`` from its own run with the booster at the data rate
     - ``doc/notes/corners-crossed.md`` (hand runs of ``signoff sim`` on a configuration with the crossed corners)
     - worked: the note covers every block; the misses are listed in pending row crossed_corners
   * - B18
     - the IBIS file's C_comp columns are in corner order, not value order
     - low
     - C_comp min and max by value (min from ff, max from ss), the corner of each in a comment
     - ``ibis`` prints ``ccomp_order_ok`` and fails on a wrong order (row ibis_ccomp_order at tt, ss, ff)
     - met: C_comp 49.81 / 45.45 / 49.81 fF (typ tt, min ss, max tt; ff's 47.84 fF lies between, 4.1 % from max) on the front end with the booster at the data rate; ``ccomp_order_ok`` 1 at tt, ss, ff
   * - B19
     - the README's first command fails on a fresh clone
     - medium
     - every target that simulates the lane or the model draws the front end first (``gds``)
     - ``tests/test_make_targets.py``: each README target's dry run from the tracked files alone; a fresh clone with an empty HOME, ``make lane CORNER=tt`` alone
     - met: the dry runs of every README target pass; a fresh clone with an empty HOME ran ``make lane CORNER=tt`` alone to the lane's figures, exit 0
   * - B20
     - the slicers' offset spread is wider than planned
     - medium
     - the preamp's gain (1.24 to 1.37) in front of the StrongARM, whose pair went from 6 to 10 um; the trim bench prints each data slicer's signed offset before trim at the CTLE output
     - ``trim`` over 30 samples at tt: ``offset_e_before_mv`` and ``offset_o_before_mv``, rows trim_offset_sigma_e and _o (statistic sigma, max 10 mV)
     - open: sigma 12.84 mV (E) and 11.92 mV (O) against 10 (14.5 mV over both before); the trim moves the CTLE output 3.45 mV a code, so the StrongARM's share is hardly divided by the preamp, and the 7 um preamp pair that the input budget allows adds about 5.8 mV (pending rows trim_offset_sigma_e and _o)
   * - V1
     - a preamp DC-coupled to the CTLE has no operating point at ss_cold
     - high
     - DC-coupled, with no current-source tail: a pseudo-differential pair on 500 ohm rppd tails whose common node the CMFB pulls down through a triode NMOS, so the sources need no headroom (0.1 V at ss_cold); gain a resistor ratio with the pair's 1/gm; the CMFB senses 0.8 of the output CM against 0.8 of its reference
     - ``preamp`` at every corner: gain, bandwidth, input, output CM, headroom at balance and at +-300 mV, compression, supply, reverse isolation; one project row for each budget
     - met at every corner but reverse isolation: gain 1.31 / 1.24 / 1.37 / 1.37 at 1 GHz, bandwidth 3.37 / 3.17 / 3.14 / 3.55 GHz, input 10.7 / 10.1 / 10.6 / 11.5 fF, least headroom 114 / 137 / 148 / 83 mV (81 to 146 at +-300 mV), compression 0.44 to 0.55 dB, 0.34 to 0.47 mA
   * - V2
     - the preamp moves the slicer's node away from the model
     - medium
     - every slicer figure referred to the preamps' input, the CTLE output; the model fits the preamp at the corner as a block in front of its slicers (its DC gain divided out) and measures the thresholds and trim weights through it
     - ``ami_eye_error``, ``sampling_instant``, ``lane_trim_threshold`` at every corner; ``model`` decks through the preamps
     - met: ami_eye_error 5.70 / 5.21 / 5.81 / 2.60 %, lane_trim_threshold 1.17 mV; sampling_instant 0 ps at every corner (judged on the opening's middle since D11)
   * - V3
     - the AMI kit's corners miss the cold one
     - medium
     - the four lane corners ship; ``corner`` takes tt, ss, ss_cold, ff; the ``.ami`` maps typ, min, max to tt, ss, ff and says ss_cold has no IBIS column
     - ``tests/test_ami_kit.py`` from an empty folder at each corner
     - met: passes at the four corners, ss_cold with its own table
   * - V4
     - a booster gain of 2 does not give a third of 1/gm1
     - high
     - abs(1 + A) >= 3 at 1 GHz at ss; CG dropped, M1 at 180 um, the booster from its own diode
     - ``fe_ac`` prints abs(1 + A) and Zin over 1/gm1 at every corner
     - met: abs(1 + A) at 1 GHz 3.48 to 3.93 extracted, the input node at 0.26 to 0.30 of 1/gm1 at 1 GHz; the booster took 16 to 21 mS (1.5 to 1.9 mA a side) rather than 8 mS, since M1's gate and the booster's own drain load it; energy 15.54 pJ/bit at tt against the plan's ~15 (row 20)
   * - V5
     - the configuration is not static as planned
     - high
     - ``seq`` waits in idle for CTRL.start; the loops read shadow copies loaded while idle; T and N stored as at least 1; votes taken before a step reached the analog dropped
     - cocotb ``test_config_every_state`` (every configuration register written in every state: the trace equals a run without writes, the next start takes the new values) and ``test_train_vote`` (T = 0, 1, 255)
     - met: the trace with writes in every state equals the one without; T = 0, 1 and 255 end in run with 0 errors, and T = 0 trains exactly as T = 1
   * - D1
     - training ends on whatever code stepped last
     - high
     - boost's last pair measured over W counted ckw (register LMSWIN, 512) after dLev's next turn at each code, the smaller abs(net) kept and the kept code's neighbour measured where its net points; then dLev alone at that boost for R turns, ending by the same measurement; the model's copy follows (``doc/notes/logic-training-end.md``)
     - cocotb ``test_sslms_end_centred`` (share above dLev at the end within 35 to 65 %, dLev within one code of the median one, at tt and ss_cold), ``test_sslms_end_pairs``, ``test_boost_never_turns``; ``test_lms_copy_follows_the_rtl``; the lane: rows lane_err_above_dlev_low and _high, adapt_eye_loss
     - met: the lane's error samples above dLev 45.0 / 47.5 / 45.2 / 50.0 % at the trained codes 3/27, 3/26, 3/39, 3/25 (tt / ss / ss_cold / ff); on the model 37.6 % (tt) and 51.0 % (ss_cold) at the end of training, dLev 0.5 and 0.06 codes from the median one; adapt loss 2.8 / 0 / 1.6 / 7.6 % (aim 5 %: at ff the sign-sign loop's zero lies nearer boost 3 than the best eye's 2); flow met with the end rule (setup +0.158 ns)
   * - D2
     - the model and the lane read the error slicer one to one and a half codes apart
     - high
     - slicer_err read under the lane's drive (``model/decks/slicer_err.sp``: NRZ data at the code's level, clkbuf's clock with the lane's loads, four test ones weighted by their history); the lane's transmitter starts where PRBS7's running disparity sits at its mean, so the couplings hold the steady levels (``doc/notes/fit-err-lane-drive.md``)
     - ``lane`` prints the model's share above dLev at the trained codes beside the lane's, the threshold bracket and the median ones; row lane_err_share_model (at most 15 points)
     - met: 7.5 / 5.6 / 4.8 / 4.7 points; the lane's median one within 1.4 mV of the model's
   * - D11
     - the sampling-instant row judges a flat top by its largest point
     - medium
     - the row judges the middle of the half-height opening; a second row holds the eye at the instant against the scan's largest
     - ``lane``: rows sampling_instant (``centre_offset_ps``, at most 25 ps) and lane_eye_at_instant (at least 97 %)
     - met: the middle 0 ps from the instant at every corner; the eye at the instant 98.9 / 98.7 / 99.0 / 99.9 % of the scan's largest
   * - D3
     - the data slicers' trim is not the specified one
     - high
     - a 5-bit binary switched-capacitor DAC per data slicer (``spice/slicer.spice``): binary arrays of the kit's smallest MIM and a 244-unit attenuator, refreshed on ckw (reset off, bottoms up, hold on in turn), holding the gates of a trim pair of a third of the preamp's pair (two of its 1 um fingers, L 0.18 um, each with 3 x RT of tail to the same vb): the trim adds (2/6)(tn - tp) at the preamp's input, 2.9 mV a code at 1.2 V; dummy switches just after the hold opens; a fixed unit puts code 16 at zero (``doc/notes/slicer-trim-sc.md``); the string and pairs of L4 withdrawn
     - ``slicer_tr``: rows slicer_trim_range, slicer_trim_span, slicer_trim_lsb and slicer_trim_monotonic at every corner; the planted slip ``slicer_trim_bits_swapped`` (bits 3 and 4 exchanged) fails slicer_trim_monotonic; ``trim``, ``cal_data``
     - met (clean-clone run of 8be5b6c, slicer_tr): half span 46.0 / 43.0 / 43.0 / 48.4 mV, smaller side 44.6 / 41.8 / 41.8 / 46.9 mV, largest step 2.97 / 2.80 / 2.79 / 3.13 mV, monotonic, code 16 within 0.23 mV of zero (tt / ss / ss_cold / ff); the preamp's input 10.64 / 10.01 / 10.51 / 11.36 fF with its pairs at 6 x 0.18 um; the decision at 2 mV 328 and 420 ps at ss and ss_cold; with rshunt at 1 Gohm the held gates leaked and the step read 3.30 mV at ff (``doc/notes/rshunt-rgc-bias.md``)
   * - D4
     - the trim bench reads offsets to +-4 mV
     - high
     - each test value judged after a forced decision at +150 mV and at -150 mV; each threshold bisected to 1 mV; the offset their mean, the memory their difference (``doc/notes/trim-decision-memory.md``); offset_cal's N at 63 by reset, odd, since inside the memory's band the slicer alternates and an even N read it as all zeros
     - ``trim``: memory_mv (row trim_memory, at most 2 mV at tt over 30 samples), offsets before and after to 1 mV
     - partly met (clean-clone run of 8be5b6c): offsets read to 1 mV and offset after trim 1 to 5 mV over the 30 samples (met; offset_cal at settle 3, one ckw hold a step, ``doc/notes/trim-ckw-alignment.md``); the memory 2 to 3 mV at tt over the 30 samples, 26 above 2, row trim_memory missed and pending: the SR latch's set PMOS, and the DAC's held gates floating in reset away from code 16
   * - D5
     - the stated cause of the offset spread is untrue
     - medium
     - one diagnostic run at tt over the 30 seeds split the spread at the CTLE output into the muted CTLE's own offset (6.7 mV), the preamp's (5.0) and the StrongARM's (5.5) (``doc/notes/trim-offset-sources.md``); the preamp's pair lengthened to 0.18 um (six fingers: at 7 x 0.2 um the input was 12.9 fF, at 6 x 0.2 um the gain at ss 1.00 against 1.0); the StrongARM carries no trim pairs
     - ``trim``: rows trim_offset_sigma_e and _o (at most 10 mV over 30 samples)
     - cause corrected (pending's text and the note); sigma 12.57 (E) and 10.26 mV (O) over the 30 samples (clean-clone run of 8be5b6c), rows missed and pending: the CTLE's share is the largest
   * - D12
     - two benches do not load or drive as the lane does
     - medium
     - ``clk_timing``: each slicer behind its own preamp as in rx_lane, the preamps on a copy of the CTLE's output (rppd and 80 fF a side), the DACs on the bench's div4 (``doc/notes/clocking-preamps.md``); ``ctle_ac``'s source is worked with the front end (D6 to D10)
     - ``clk_timing`` at every corner: rows demux_setup, demux_hold, demux_order; E's first shift flop printed
     - met for clk_timing (clean-clone run of 8be5b6c, 10 ps steps): setup at least 206 ps, hold at least 181.7 ps, 0 order errors at every corner; ctle_ac open with the front end
   * - W2
     - a trim switched by the clock edge onto the slicer's inputs cannot make a 2.9 mV step
     - high
     - no capacitor switched on the preamp's output or by the data-rate clock: the DAC holds DC gates in front of the gain and is refreshed on ckw (D3)
     - ``slicer_tr``: the trim rows at every corner; the ``preamp`` bench's band and input rows
     - met: nothing switched on the preamp's output or by ck0 and ck180; the preamp's band 3.26 / 3.06 / 3.05 / 3.46 GHz (clean-clone run of 8be5b6c, preamp bench)
   * - W3
     - the dither code whose net votes are nearer zero is a tie
     - medium
     - each code measured over a fixed window after its drop window, not by the counts that made it step; a tie to the code whose net is above zero; every load starts a drop window
     - cocotb ``test_sslms_end_pairs``: dLev over pairs at 66 / 40 % and 45 / 30 % at T = 1 and T = 255
     - met: every case ends on the code nearer half (31 and 30)
   * - K1
     - the ``.ibs``'s clamp slope, 120 / 131 / 110 ohm differential, exceeds the in-band termination; ``ami_eye_error`` bypasses the ``.ibs``
     - medium
     - the ``.ibs`` notes, README and datasheet state both
     - none (documents); ``make ibis`` writes the slopes
     - stated; the termination stays with D6, pending

The status column is from `bash .ci/run` (``signoff run signoff/rx_fe.toml``, then ``signoff run
signoff/fujara_rx.toml`` with the extracted front end) on a clean clone of commit 8be5b6c where a
row names it, and of commit 10780d3 elsewhere, every
bench at every corner it names, and the trim bench over 30 samples at tt; the figures stand in the
README's results table. B19's fresh-clone ``make lane CORNER=tt`` ran on a clone of 9cbe3f6; the
RC-extracted run of B9 and the crossed corners of the front end are hand runs named in their notes.
