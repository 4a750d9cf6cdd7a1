# Bench decks: what each prints and how it drives its block

Each deck under `benches/` is a plain ngspice deck that signoff runs at every corner it names
(signoff supplies the models, the corner, the seed, `.param vdd` and the cells). Figures are printed
as `name = number`. The definitions below are those of the decks.

## slicer_tr

```

Every figure is referred to the CTLE output, the preamps' inputs, which stays
the data-slicer input of the specification's rows (review V2).
Figures (name = number):
  tcq_20mv_ps   clk rise (50 %) to q crossing vdd/2, +-20 mV at the CTLE
                output, the worse of q rising and q falling (q falls after a 1)
  tcq_2mv_ps    the same for +-2 mV
  energy_fj     data slicer's supply energy per decision (alternating
                +-20 and +-2 mV, q toggling every cycle: the most),
                the trim DAC's static current included, its preamp not
  dac_ua        the slicer's static current after its first decisions,
                clk low (the trim DAC string's, and leakage)
  preamp_ua     one preamp's mean supply current (the four over four)
  aperture_ps   instant after clk rise (50 %) at which the slicer decides,
                the preamp's delay included: a -20 -> +20 mV step at the
                source moved across the edge, less the source's own delay
                to the CTLE output (its RC)
  kickback_20mv_mv  differential kickback at the CTLE output at the sampling
                instants (clk rise + aperture, both phases, cycles 2 to 4),
                DC input +-20 mV: the worst |v(outp) - v(outn) - input|
  kickback_mv   the same at +-250 mV (the lane's largest one, 220 to 250 mV)
  kickback_cm_mv  the worst |(v(outp) + v(outn))/2 - CM of the source| at
                those instants, every input above
  cm_dip_mv     the lowest of that common mode within 100 ps after each
                clock edge (both phases, cycles 2 to 4), below the source's
  trim_thr_code<c>_mv  threshold at trim code c = 0, 7, 8, 15, 16, 23, 24, 31
  trim_zero_mv  threshold at code 16 (after a 1 and after a 0, averaged)
  trim_range_mv half the span, (thr(31) - thr(0))/2
  trim_range_min_mv the smaller of thr(31) - thr(16) and thr(16) - thr(0)
  trim_lsb_mv   (thr(31) - thr(0))/31
  trim_lsb_max_mv the largest single-code step: the fine segment's steps
                (codes 0..7 and 24..31, whose eight taps are equal units)
                as their mean, and the coarse carries 7-8, 15-16, 23-24
  trim_lsb_min_mv the smallest such step (< 0: not monotonic)
  memory_mv     threshold after a 1 minus threshold after a 0, code 16
  err_thr_code10_mv, err_thr_code50_mv  slicer_err's threshold at the CTLE
                output, references at ladder codes 10 and 50
  err_thr_error_pct  the worse |threshold - code x 6 mV| / (code x 6 mV)
  cin_ff        preamp E's input capacitance per side, driven differentially
                (+-0.5 V .ac at 1 GHz, as the preamp bench), the larger of
                clk low and clk high
  preamp_gain   preamp E's differential gain into slicer E at 100 MHz
  preamp_bw_ghz its -3 dB frequency into slicer E, the lower of clk low
                and clk high
Drive (review L1, B15): the CTLE's output, a copy of its load resistor
(rppd w 4 l 4.86, 333 ohm at tt, following the rppd corner) from an ideal
source at the CTLE's CM, 0.85/1.2 of vdd (its CMFB ratio), with its own
60 fF and 100 um of wire (20 fF) per side, carries three preamps (20 uA
into each ib), each with 10 um of wire (2 fF a side) to its slicer: E on
clk, O on clkb, and slicer_err's data inputs on clk. A fourth preamp
carries the references to slicer_err's reference inputs: the ladder's
Thevenin equivalent at the code (its tap ratio (283 +- code)/400 of vdd,
10 kohm: the string's 8.3 kohm at its CM tap and two switches, its 600
fF, and 30 um of wire); the ladder's 800 devices would cost about 2.3 CPU
s per simulated ns. Clocks through 50 ohm.
A threshold is the differential source voltage at which q flips: a
bisection (alterparam + reset; the trim and slicer_err searches alter the
source's pwl and run again without reset, a reset at each code; cycle 0, clk rising at 0.1 ns, a forced
decision `pre`, cycle 1 at 1.1 ns the input under test, q read at 1.6 ns):
8 steps over +-64 mV at codes 0 and 31 (0.5 mV), then 5 steps over +-4 mV
around the straight line through them (0.25 mV) at the other codes;
slicer_err 6 steps over code x 6 mV +-20 %. At code 16 and for slicer_err
after a forced 1 and after a forced 0, averaged; elsewhere after a 1.
Every search is bounded by its count.
```

## trim

```

Figures (name = number):
  offset_e_before_mv, offset_o_before_mv  offset of slicers E and O at trim
                code 16, boost 0 (signed), referred to the CTLE output:
                the figures of rows trim_offset_sigma_e and _o (their
                sigma over the 30 samples, B20)
  offset_before_mv  the larger |offset| of the two
  memory_e_mv, memory_o_mv  each slicer's decision memory at code 16, boost 0:
                threshold after a forced 1 less threshold after a forced 0
                (> 0: it leans towards toggling)
  code_e_b0, code_o_b0, code_e_b7, code_o_b7  trim codes that the RTL's
                offset_cal found against these transistors at boost 0 and 7
  oor_e_b0 ... oor_o_b7  its out-of-range flags
  offset_e_after_b0_mv ... offset_o_after_b7_mv  offsets at those codes
  memory_e_after_b0_mv ... memory_o_after_b7_mv  memories at those codes
  offset_after_mv   the largest |offset after| of both slicers, both codes
  memory_mv     the largest |memory| of E and O, at code 16 and at the
                codes found (row trim_memory, D4)
  cal_done      1 when both calibrations finished at both codes
Offset: the differential input at the CTLE output at which a data slicer,
behind its preamp, decides 1 and 0 equally often, with the CTLE attached (its
own offset included) and muted: the CTLE output is the preamps' input and the
specification's data-slicer input (architecture, V2), so the figure holds the
CTLE's, the preamp's and the slicer's offsets together. Each data preamp's
inputs are the CTLE output plus vx (+vx/2 on inp, -vx/2 on inn) from ideal
sources; the two preamps' input capacitance stays on the CTLE output as 12 fF a
side each. (In series with the CTLE output, the forced steps below on one
preamp's inputs kicked the other slicer's threshold by about 1 mV through the
CTLE's output impedance: sample 1, O's two thresholds 2.5 and 4.5 mV with E's
search running, 4.5 and 2.5 mV with E's vx held, in the first bisection of the
deck by hand at tt.) The CTLE's input cannot carry vx: it is AC-coupled,
muted, and feeds every preamp.
Threshold after a 1 (after a 0): the vx at which the slicer turns, each test
value judged by the decision that follows a forced decision at +150 mV
(-150 mV) in the cycle before it. Offset: the mean of the two; memory: their
difference (review D4).
Preamps, as in rx_lane: one in front of each of slicers E, O and
slicer_err (on the CTLE output), a fourth carrying the ladder's refp and
refn to slicer_err's reference pair; one 80 uA line into the four
preamps' bias diodes, as the bias block's; 2 fF of wire to each slicer
input. Mismatch: signoff's mismatch libraries put the kit's mismatch on
every device of the deck at the sample's seed (MOS, rppd and MIM), so in
every preamp as in the slicers and the CTLE.
One transient does it all, sequenced by benches/trim_cosim.sv through
ngspice's d_cosim on Icarus (built here, in the run's folder), because an
Icarus simulation runs once per ngspice run (a second transient hangs:
doc/notes/trim-cosim-once.md). d_cosim holds its outputs 1 ns after the
edge that sets them unless its delay is set: the deck sets 1 ps
(doc/notes/trim-decision-memory.md).
Clocks: ck0 and ck180, 1 GHz, E decides at ck0's rise (0.1 + k ns), O at
ck180's; ckw, 250 MHz, the trim DACs' refresh, rises at 0.5 + 4m ns (its
hold phase, ckw high, from 0.1 ns ahead of a ck180 edge). For about 1.5 ns after
each ckw rise the DAC's held trim dips towards zero, so every test decision
falls outside that window: E's at 1.6 and 3.6 ns after the rise, O's at 2.1
and 4.1 ns; the forced decisions take the slots inside it.
Bisection step: one ckw period. Slicer E: +150 mV, the test after a 1,
-150 mV, the test after a 0, one a cycle; O the same half a cycle later.
Each slicer's vx changes half a cycle after its own decision (E's on ck0's
fall, O's on its rise). 7 steps over +-64 mV (before) and 5 over +-16 mV
(after), 0.5 mV codes, a bracket of 1 mV at the end; the threshold printed
is its middle (within 0.5 mV). A threshold on a window's edge lies beyond
it and fails row trim_memory.
offset_cal: N = 1 decision a step (the deck has no noise), settle 3 ck0
cycles: a step is one ckw period, each code changes 1.4 ns ahead of a ckw
rise and is read in the first hold after it (E's decision 1.6 ns after
that rise, past the hold's dip; O's 2.1 ns), about 4 % of the step short
(the hold capacitor's share; the second hold is within 0.2 %). The
product waits settle = 4 ckw periods a step, so the bench's codes can land
no nearer than the product's: at most a code off, where an offset lies
within 4 % of a step of a test level. The offsets after trim are read by
their own bisections at the codes found. Its codes reach t0..t4 through
dac_bridges.
Sequence (ckw periods from 8.1 ns): bisection at trim 16, boost 0 (7);
its thresholds shown; offset_cal at boost 0 (6); bisection at its codes
(5); boost 0 -> 7 and the start 2 ns later; offset_cal (6); bisection
(5); the end mark (fin), at which the transient stops (140.1 ns; not
reached by 196 ns, the rows fail). Each threshold shows on vx for one
cycle from a rise of sh1 (after a 1) or sh0 (after a 0) and is read
0.75 ns after it; codes and flags with the thresholds after trim.
Error slicer: on ck0 with E, behind its preamp; its references from the
ladder's Thevenin equivalent at code 21 (its tap ratio; 10 kohm: the
string's 8.3 kohm at its CM tap and two switches; its 600 fF) through the
fourth preamp: the ladder's 800 devices would cost about 2.3 CPU s per
simulated ns.
Drive: the CTLE input from rx_fe's output impedance (100 ohm per side to
its output CM, muted anyway); clocks through 50 ohm, 50 ps edges.
```

## clk_timing

```

What runs: clkbuf on complementary 1 GHz clocks (0 to vdd, 50 ps 10-90 % edges, through 50 ohm
each); slicer E on ck0, slicer O on ck180 (trim code 16) and slicer_err on ck0, each behind its
own preamp as rx_lane.spice wires them, with 10 um of wire (2 fF a side) from preamp to slicer;
slicer_err's reference pair behind a fourth preamp on its ladder's output impedance at dLev 21
(the lane's code). The four preamps take 20 uA each from the bias block's preamp line (80 uA).
The three on the data hang on the CTLE's output as slicer_tr drives it: a stream about its
output common mode (0.85/1.2 of vdd) behind a copy of its load resistor (rppd w 4 l 4.86 um a
side), its own 60 fF and 100 um of wire (20 fF) a side. The data slicers' trim DACs are
refreshed on ckw from the bench's div4, as in the lane; their held nodes start at v0 (.ic), since
they have no DC path (doc/notes/clocking-preamps.md). Demux E and the error demux shift on
ck180d, demux O on ck0d; div4 on ck180 gives ckw to all three, whose word registers load on ckw
falling (doc/interfaces.md). Clock, data, reference and ckw wires carry the loads of
rx_lane.spice. A second div4 starts from the other power-up state. The bias block sits on the
same supply; its rx_fe and CTLE outputs feed copies of those blocks' input diodes (rx_fe's MN0
with RD0, the CTLE's MB).
Input: a 2 Gb/s stream e0 o0 e1 o1 ... (even bit first), changing mid-way between the two
slicers' sampling instants: 4 pairs of preamble (e 1010, o 0101), then a walking one in each
even nibble (1000 0100 0010 0001) and its inverse, and the same walking the other way in the
odd nibbles; amplitude at the CTLE output (the preamps' inputs) +-300 mV differential for the
preamble and the even-numbered nibbles, +-2 mV for the odd-numbered ones.

Figures (name = number):
  setup_min_ps  least (active clock edge - last change of D before it) over every flop: the
                4 shift and 4 word flops of each of the three demux4, and both div4 flops;
                changes of D from 6 ns (after start-up) to the end
  hold_min_ps   least (next change of D - active clock edge) over the same flops and edges
  setup_e_first_ps, hold_e_first_ps  the same at demux E's first shift flop alone (D = slicer
                E's q, on ck180d): the slicer's decision time behind its preamp, at +-2 mV the
                slowest, sets it
  order_errors  bits of de (demux E), do (demux O) and ee (error demux) out of place, read at
                ckw rising: a word loaded at a ckw fall that follows the ck180 rise m (ns) must
                hold de = e(m-4)..e(m-1) in q0..q3, do = o(m-4)..o(m-1) and ee = r(m-4)..r(m-1)
                (the same four bit pairs in all three, q0 the earliest), where e(k), o(k), r(k)
                are the slicers' own decisions (q read 1 ns after their clock); plus every
                decision_errors_300mv and err_decision_errors. 99 if fewer than 6 words were
                read (fails closed)
  decision_errors_300mv, decision_errors_2mv  data-slicer decisions (E and O) that differ from
                the driven bits at each amplitude (at +-2 mV the untrimmed slicer's offset
                decides; trimming is the trim bench's and the lane's business)
  err_decision_errors  error-slicer decisions that differ from (input > dLev 21 threshold,
                vdd x 42/400, 120 to 132 mV, at the CTLE output): the driven bit at +-300 mV,
                0 at +-2 mV
  words_read    words compared
  div4_start_errors  div4 copies (started from states 00 and 11) whose ckw period is not
                4 ns +- 2 % over 6 periods, or that stop
  td_ps         ckp rise to ck0 rise (50 %); tdd_ps ck0 rise to ck0d rise, tdd180_ps ck180 to ck180d
  skew_ps       |(ck180 - ckn) - (ck0 - ckp)| at rising edges
  edge_ps       the slowest 20-80 % edge (rise or fall) of ck0 and ck180 with their loads
  clk_mw        clkbuf supply power
  tdiv_ps       ck180 rise to ckw fall; tcq_shift_ps demux ck rise to s3 change (demux O, on ck0d)
  ibfe_ua, ibctle_ua  bias outputs into copies of rx_fe's and the CTLE's input diodes
Setup and hold are read at the flop's pins (D node, the demux's ck or ckw pin, div4's ck pin),
at vdd/2, over every edge, by bounded walks of meas (at most 80 steps per node).
```

## fe_ac

```
Prints: bw_ghz rl_db zdiff_ohm gain_db gain_1ghz_db peaking_db zout_ohm zout_1ghz_ohm
        boost_1pa_10m boost_1pa_1g zx_10m_ohm zx_1g_ohm
        compression_db vin_cm_v out_cm_v i_ma ai_vsd_v ai_vrg_v
        (plus the meas results the figures are made of: f3 z20 and the transient peaks)
Post (benches/fe_op.py): headroom_mv (and the worst device on an echo line) ibias_ma m1_min_ma
        gm1_ms zx_gm1_10m zx_gm1_1g ai_rg_ohm ai_gm_ms ai_c_ff ai_f_ind_ghz ai_f_pole_ghz
signoff supplies the models, the corner's temperature, .param vdd and the cell rx_fe (its
schematic, or its extracted netlist once drawn).
```

The deck writes ngspice's `show` tables of every transistor at the operating point (vsat, vds,
vdss, ids, gm, cgs), of every capacitor, and of the transistor currents with +5 mA and -5 mA
forced into the inputs. The post script matches each transistor of the run's netlist to its
schematic device by its model, gate and source/drain nets, so the extracted front end, whose
fingers are numbered one by one, gives the same figures as the schematic:
- headroom_mv: the least vsat = |vds| - vdss (PSP) over every transistor of rx_fe, all of which are
  saturated devices;
- the regulated cascode, from the .ac run: boost_1pa_10m and boost_1pa_1g = |vx - vg1| / |vx|,
  differential, which is |1 + A| with A the booster's gain from x to M1's gate with its phase;
  zx_10m_ohm and zx_1g_ohm, the input node's impedance a side, vx over the current through RS
  (the source's current less the pad capacitor's, read on a 0 V probe under each pad
  capacitor); zx_gm1_10m and zx_gm1_1g, that impedance over 1/gm1, gm1 summed over M1P's fingers
  at the operating point;
- ibias_ma: the smaller of the two input sinks' currents (MCSP, MCSN), fingers summed;
- m1_min_ma: the smaller of the two RGC input devices' currents (M1P, M1N) at either end of the
  +-5 mA forcing; each carries least where its own input takes +5 mA;
- the active inductor (p half), Z = (1 + s Rg C)/(gm + s C) with C = Cgs(MA) + CA: ai_rg_ohm =
  ai_vrg_v / I(ML), ai_gm_ms = gm(MA), ai_c_ff = C, ai_f_ind_ghz = 1/(2 pi Rg C) (the zero, where it
  turns inductive), ai_f_pole_ghz = gm/(2 pi C); ai_vsd_v is MA's source-drain voltage.

## ctle_ac

```
Drive: rx_fe's output impedance (300 ohm a side) and 40 um of wire (8 fF) into the CTLE's AC-coupled
inputs; .ac 1 V differential; for the mute, PRBS7 at +-300 mV differential, 60 ps 10-90 % edges.
Load, as rx_lane.spice: 100 um of wire (20 fF) a side and three preamps on the CTLE's outputs (E, O
and the error slicer's data side), one 80 uA line into their four diodes (the fourth preamp carries
the ladder's levels, dLev 21 as its output impedance, to slicer_err's reference pair), 10 um of
wire (2 fF) from each preamp to its slicer (E and O at trim code 16, slicer_err), all on their
own supply. The slicers' clocks are held high: each input pair on, the larger of the slicer's
two input capacitances at its preamp's output.

Figures (name = number):
  out_cm_v, in_cm_v   output CM and the input coupling's reference, at the operating point
  i_ma          the CTLE's supply current, its 50 uA into ib included
  headroom_mv   least vds - vdss (PSP) of every current source and saturated device (each on a
                log line)
  peak_code<c>_db  |H(1 GHz)| over |H(10 MHz)| at boost code c = 0..7
  gain_1ghz_code<c>_db, dc_gain_code<c>_db  |H| at 1 GHz and at 10 MHz; gain_1ghz_min_db the least
  ac_corner_mhz, droop_7ui_pct  the input coupling's -3 dB corner (code 7), and a single-pole
                high pass's droop over 7 UI at it
  zout_ohm, zout_1ghz_ohm  output impedance a side (code 7, the preamps attached), 10 MHz, 1 GHz
  mute_residual_mv  cal = 1, code 0: the largest deviation of the differential output from its
                mean after 2 ns, PRBS7 at the inputs
```

## preamp

```
Drive: the CTLE's output as slicer_tr models it: an ideal source at the CTLE's output CM
(0.85/1.2 of vdd) behind a copy of its load resistor (rppd w 4 l 4.86, 333 ohm at tt, following
the rppd corner), with its own 60 fF and 100 um of wire (20 fF) a side. On that node, as in
rx_lane.spice, three preamps: the measured one (E) on its own supply, O, and the error slicer's
data side, each with 20 uA into ib and a data slicer at trim code 16 behind 10 um of wire (2 fF);
E and the third slicer on ck, O on ckb (1 GHz, 50 ps edges, through 50 ohm). The error slicer is a
data slicer here: the same StrongARM core; its reference pair and the fourth preamp are left out.
Loads: the slicers themselves throughout, no equivalent capacitance. For .op, .ac and the DC
points their clocks are held high (each input pair on, the larger of the slicer's two input
capacitances, the latch resolved by .nodeset); in the transient the clocks are low (precharge,
no regeneration) until 20 ns, for the CMFB step, and run from 20.1 ns for the reverse isolation.

Figures (name = number), of the measured preamp:
  gain_100mhz, gain_1ghz  |vout_d / vin_d| at the preamp's own pins (.ac)
  bw_ghz        where that gain falls 3 dB below its 1 MHz value; peaking_db its largest rise
  cin_ff        input capacitance a side at 1 GHz with differential drive: Im(I/V)/w, I the
                current into inp through a 0 V probe, V = v(inp)
  out_cm_v, out_cm_err_mv  output CM at balance, and its difference from 0.7083 vdd (the slicers'
                input CM); in_cm_v the input CM
  i_ma          the preamp's supply current, its 20 uA into ib included
  headroom_mv   least vds - vdss (PSP) at balance over the saturated devices: the bias diode XMB,
                the pair XM1 XM2, the CMFB amplifier's XMT XMA XMR XMPA XMPB (each on a log line).
                XMV, the CMFB's pull-down, is in triode by design, and the resistors are not
                saturated devices: neither is read
  headroom_300mv_mv  the same at +300 and at -300 mV differential in, the worse
  gain_dc, compression_db  DC gain for +-10 mV, and 20 log10 of it over the large-signal gain from
                balance to +300 mV and to -300 mV, the worse half
  cmfb_step_mv, cmfb_overshoot_pct, cmfb_settle_ns  the output CM after a +25 mV CM step at the
                source (slicers in precharge): its larger excursion from the settled value (the
                mean over 9.5 to 10 ns after the step), the largest on the other side of that
                value as a share of it (the CMFB loop's overshoot), and the time from the step to
                the last crossing of 1 mV about that value; cmfb_cm_shift_mv the settled CM's shift
  reverse_diff_mv, reverse_cm_mv  the largest differential and common-mode difference between the
                node (the CTLE output) and the source, with the three slicers clocked, over the
                whole cycle: 3.35 ns at balance, then 3.35 ns at +250 and at -250 mV differential
                (each from 0.65 ns after its 50 ps step); no DC flows into the gates, so this is
                what the slicers' regeneration puts back through the preamps; the windows'
                values on a log line
```

## cal_data

A command bench (benches/cal_data.py) at tt, mismatch samples 1 and 2: the deck of `trim` from the
CTLE's input on (its four preamps, three slicers and sequencer ports, read from benches/trim.sp at
run time), behind the lane's transmitter, channel, pads and the extracted front end, run once
with PRBS7 and once with the transmitter idle. A sample here does not carry the trim bench's
mismatch of the same seed (this deck has rx_fe's devices too): the codes found differ between them.

```
Schedule (ck0 rises at 0.1 + k ns, ckw at 0.5 + 4m ns, as in `trim`): the first bit reaches
rx_fe's output at 10.9 ns (tt); the start pulse comes at 14.1 ns and both offset_cal instances
(boost code 0, as in the product's first calibration: the LMS is cleared in reset; settle 7,
each code read in the second ckw hold after it, where `trim` reads in the first) read the slicers at 23.1, 31.1, 39.1,
47.1 and 55.1 ns (codes final) and 63.1 ns (range check, done); the run stops at 64 ns.

Figures (name = number):
  code_e_data, code_o_data   trim codes of slicers E and O at the end of calibration, data run
  code_e_idle, code_o_idle   the same, TX idle
  code_diff_lsb              max over E and O of |code(data) - code(idle)| (32 when a calibration
                             did not finish in one of the runs)
  cal_done_data, cal_done_idle  1 when both slicers' offset_cal finished
  oor_data, oor_idle         1 when either slicer's code ended out of range
  fe_swing_mv                largest |v(fep) - v(fen)| at rx_fe's output from 12 ns to the end,
                             data run: the data reaches the CTLE's (muted) input; below 100 mV
                             the run is void and the bench exits non-zero
  decisions_cal              decisions of slicers E and O as the sequencer reads them, both at each
                             ck0 edge from 15.1 to 63.1 ns (the calibration's, the settling
                             cycles' included)
  decisions_differ_cal       how many of them differ between the data run and the idle run
  decisions_differ_before_data  the same at the edges from 1.1 to 10.1 ns, before the first bit
                             reaches rx_fe's output (10.9 ns at tt): what the two runs' different
                             time steps alone do to a decision at the edge of the slicer's band
  q is read 5 ps before ck0's ramp starts (0.07 + k ns), as the sequencer's bridge sees it: E's
  decision of the edge before, O's of half a period before (q holds through the precharge).
```
