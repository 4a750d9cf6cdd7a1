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
     - STATUS_R1
   * - R2
     - front-end to CTLE common mode cannot be biased
     - high
     - on-chip AC coupling into the CTLE (MIM + rppd to its own reference); FE gain kept low so long runs stay linear
     - ``ctle_ac`` ``headroom_mv``, ``ac_corner_mhz``, ``droop_7ui_pct``; ``fe_ac`` ``compression_db``; rows ctle_headroom, fe_compression
     - STATUS_R2
   * - R3
     - sampling instant lands 2 t_d late
     - high
     - tphase = eye centre - t_d (mod 1 ns); eye read at bench edge + t_d
     - ``lane`` eye scan at +-300 ps in 25 ps steps around the instant; row sampling_instant
     - STATUS_R3
   * - R4
     - one word clock cannot serve both demultiplexer phases; the logic captures a racing word
     - high
     - shift registers on delayed taps mid-window, words on ckw falling, divider on ck180
     - ``clk_timing`` at every corner with +-2 mV and +-300 mV walking patterns; rows demux_setup, demux_hold, demux_order
     - STATUS_R4
   * - R5
     - calibration shorts a live, shared net
     - high
     - ``cal`` mutes the CTLE input (series path open, both sides on the reference)
     - ``ctle_ac`` ``mute_residual_mv`` with PRBS7 at the input (row ctle_mute); ``trim`` with the CTLE muted and attached
     - STATUS_R5
   * - R6
     - the lane checker passes a dead lane; benches fail open
     - high
     - the lane compares with the transmitter's own sequence after one alignment search and needs 64 ones in 127; the RTL checker locks only on PRBS7; every run checked for errors and its stop time
     - fault ``slicer_e_stuck_low`` (a stuck slicer E in ``clk_timing``); ``tests/test_lane_script.py`` (cut-short run, missing waveform, dead lane); cocotb test of the checker on zeros, ones and 1010
     - STATUS_R6
   * - R7
     - CTLE output common mode drifts with rppd
     - medium
     - CMFB to an rppd divider of vdd; the ladder's CM from the same ratio
     - ``ctle_ac`` ``out_cm_v`` (rows ctle_cm_low, ctle_cm_high); ``slicer_tr`` clock-to-q at that CM
     - STATUS_R7
   * - R8
     - the gain budget has floors but no ceiling; dLev pins at its top at ff
     - medium
     - a 6-bit ladder to 378 mV; h0 window; a pinned code is flagged; the fixed gain window was replaced by T4
     - ``lane`` prints the 1 GHz gain, h0, the largest one and the trained dLev at every corner; the model's per-code table in the ``model`` log
     - STATUS_R8
   * - C1
     - offset trimmed before the boost code is trained comes back at another code
     - medium
     - the sequencer calibrates again at the trained boost code
     - ``trim`` reports the residual at boost codes 0 and 7, each after its own calibration; ``seq`` in the cocotb benches
     - STATUS_C1
   * - C2
     - odd bits one pair late behind a retiming flop
     - high
     - no retiming flop: all three words hold the same bit pairs
     - ``clk_timing`` row demux_order; cocotb replay of a transistor lane run's nibbles through ``rx_gear`` and ``prbs7_chk``
     - STATUS_C2
   * - C3
     - the front end's follower cannot carry the swing at ss_cold
     - high
     - front-end gain lowered to 0 to +0.9 dB
     - ``fe_ac`` ``compression_db`` at +-5 mA per side, row fe_compression
     - STATUS_C3
   * - L1
     - benches drive ideal sources into block pins
     - medium
     - 50 ohm behind the bench's clocks; each block's input from its driving block or its output impedance, each output loaded by its next stage
     - the decks of ``lane``, ``clk_timing``, ``ctle_ac``, ``slicer_tr``, ``trim`` and the t_d deck; their rows at every corner
     - STATUS_L1
   * - L2
     - t_d measured with a lighter clock load than the lane's
     - low
     - the t_d deck carries slicer E, slicer O, slicer_err with its ladder, div4, the demultiplexers and the lane's wires
     - ``lane`` ``td_ps`` at every corner
     - STATUS_L2
   * - L3
     - slicer kickback skews the eye around the instant
     - high
     - neutralising capacitors in the slicers
     - ``slicer_tr`` ``kickback_mv`` (row slicer_kickback); row sampling_instant
     - STATUS_L3
   * - L4
     - the capacitive trim's range follows the pair's overdrive
     - high
     - a trim step that does not scale with overdrive
     - ``slicer_tr`` trim range and LSB at every corner; ``trim``
     - STATUS_L4
   * - L5
     - CI over its time aim
     - low
     - the stuck-slicer fault aimed at ``clk_timing``; ``trim`` takes one decision a step; shorter ``slicer_tr`` searches
     - CI wall time and each bench's CPU time in the README
     - STATUS_L5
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
     - STATUS_L7
   * - L8
     - front end without its active inductor
     - high
     - active-inductor peaking with low DC gain, before the front end is drawn
     - ``fe_ac`` and the lane's 1 GHz gain at every corner
     - open: comes with the drawn front end (``rx_fe_active_inductor`` in ``signoff/pending``)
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
     - STATUS_T1
   * - T2
     - the trim bench breaks the CI budget
     - low
     - one decision a step in the bench (no noise in the deck; the vote is tested in cocotb); single-decision bisections
     - CI wall time and each bench's CPU time in the README
     - STATUS_T2
   * - T3
     - a slicer just beyond a narrow trim range stops a working lane
     - medium
     - ``oor`` is a flag; the end code is kept and the check state decides; trim range +-45 mV +-10 % (L4)
     - cocotb: 60 mV (flagged, runs on a clean check) and 200 mV (flagged, fault on errors)
     - STATUS_T3
   * - T4
     - the gain window cannot hold the corner spread
     - medium
     - the budget holds h0 100 to 250 mV, the largest one <= 300 mV, dLev <= 56, the 1 GHz gain spread <= 3 dB
     - ``lane`` rows lane_h0_min, lane_h0_max, lane_max_one, lane_dlev at every corner; the spread in the README
     - STATUS_T4

RUN_LINE
