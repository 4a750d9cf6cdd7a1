Design review table
===================

Every finding against the design, from the review of the plan (R1 to R8), its second review (cases
C1 to C3), the review of the first transistor lane (L1 to L9) and the review of the training plan
(T1 to T4), with the failing case it names, its severity, the fix (or the reason for none), and the
test or run that shows what became of it. Severity: *high*, the lane fails a binding row or carries
wrong data; *medium*, a row is met only by luck or a check can pass wrongly; *low*, cost, time or
form. The status column is true to the run named under the table.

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
     - on the extracted front end the eye scan's largest lies 25, 25, 0 and 50 ps from the instant (tt, ss, ss_cold, ff), on flat tops with the residual kickback dip: row sampling_instant met at tt, ss and ss_cold, missed at ff, pending after three attempts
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
     - fault ``slicer_e_stuck_low`` (a stuck slicer E in ``clk_timing``); ``tests/test_lane_script.py`` (cut-short run, missing waveform, dead lane); cocotb test of the checker on zeros, ones and 1010
     - fault slicer_e_stuck_low caught (demux_order fails); the five script tests pass; the cocotb checker test (zeros, ones, 1010, 0011, planted errors counted exactly) passes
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
     - h0 121 to 193 mV, largest one 144 to 219 mV, dLev 23 to 36 at the trained codes; the model's per-code eye, h0 and largest one are in the model log at every corner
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
     - a trim step that does not scale with overdrive
     - ``slicer_tr`` trim range and LSB at every corner; ``trim``
     - reach 40.6 to 48.3 mV on the smaller side and half-span 41.3 to 49.0 mV at every corner (met); largest step 3.25 mV at ff against 3.2 (pending after three attempts)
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
     - fixed: the gain stage's load is RL in series with a PMOS active inductor (4.2 kohm gate resistor, zero 0.30 to 0.44 GHz) with a resistor across it; fe_ac prints its figures; the front end's 1 GHz gain is -3.5 to -1.9 dB on the extracted block against +3 dB (pending rx_fe_gain)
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
     - h0 (121.0 to 192.6 mV), the largest one (at most 219 mV) and dLev (at most 36) met at every corner on the extracted front end; the 1 GHz gain spreads 3.9 dB over the corners (1.23 dB ss to 5.16 dB ss_cold) against 3 dB, from 4.1 before the CTLE's Cs became PMOS gate capacitance (pending gain_spread)

The status column is from `bash .ci/run` (``signoff run signoff/rx_fe.toml``, then ``signoff run
signoff/fujara_rx.toml`` with the extracted front end) on a clean clone of commit 23583e7, every
bench at every corner it names, and the trim bench over 30 samples at tt; the figures stand in the
README's results table.
