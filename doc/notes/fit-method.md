# Fit: how model/fit.py makes the parameter table

`model/fit.py --out DIR` runs the decks in `model/decks/` at the corner that signoff sets
($SIGNOFF_HEADER, $SIGNOFF_NETLIST) and writes `DIR/fujara_rx.params`. Every run is checked: exit
code, error lines in the log, the stop time of each transient, every printed value expected and
finite, every waveform file of the expected shape. At most two ngspice runs at once, one thread each.

## Runs
| deck | what | gives |
|---|---|---|
| `ladder.sp` | ref_ladder at codes 10 and 40: op, and Z at refp (10 kHz, 1 GHz) | its levels, resistance and decoupling |
| `chain_ac.sp` | bench TX (2 x 50 ohm, 200 fF, 100 nF), stripline, 200 fF pads, rx_fe (bias block, 100 uA), 8 fF wires, ctle, 20 fF wires, three preamps with slicers E and O and slicer_err behind 2 fF wires, the fourth preamp on the references (all four on the bias block's preamp line) | channel on a linear grid; rx_fe, ctle and the preamps on 10 kHz to 20 GHz, 20 points a decade, every code; mute at codes 0 and 7; output impedance at 100 MHz |
| `chain_noise.sp` | the same receiver behind a noiseless 100 ohm source, `.options sparse` | noise at slicer E's input at every code |
| `slicer.sp` | 7 data slicer copies in one transient, each behind its own preamp, a run a bisection step | data thresholds referred to the CTLE output |
| `clock.sp` | clkbuf behind the bench's 50 ohm clocks with the lane's clock wires, slicer E and slicer_err on ck0 | ck0's mid-swing after the bench edge |
| `slicer_err.sp` | slicer_err at ladder codes 10 and 40 under the lane's drive (two copies in one transient), a run a bisection step | the error threshold referred to the CTLE output |

Slicer clocks stand still in the small-signal decks as in the lane's pulse run (ck0 low, ck180
high), and ckw is tied low: the data slicers' trim DACs stay in reset, their hold capacitors at the
operating point's level (0.67 V a side at tt) with no difference between them. slicer_err's references in those decks are the ladder's levels from `ladder.sp` as ideal
sources: its 600 fF decoupling holds them at AC ground, and the ladder's 1000 nodes cost 3.4 s an
operating point (doc/notes/fit-deck-cost.md).

## Channel
The pad differential over the EMF differential on the grid k / (16384 x 5 ps), k = 1 .. 1638
(12.2 MHz to 20 GHz; above it the line and pads leave less than -140 dB), inverse FFT with the
delay kept. The DC bin is the one that makes the response causal, and the table's samples sum to
it exactly (doc/notes/fit-channel-dc.md). The samples run from t = 0 to the main cursor plus
40 UI, or further until they hold that DC gain to 1 % (about 77 UI after the main cursor here).

## rx_fe and ctle
H(s) = k prod(1 - f/z) / prod(1 - f/p), f = s/2pi in Hz. The zeros at the origin (rx_fe two, from
its two internal coupling capacitors; the CTLE one, its input coupling) are counted from the slope
at 10 kHz, taken out, and written as zeros at -1 Hz with k scaled to match: 1 - f/z is undefined
at z = 0, and the difference is below 1e-4 above 10 kHz. The rest is a vector fit (real and
complex poles, 30 pole relocations, weight 1/|H|, so that the error is relative, as in dB),
residues constrained so that H falls as f^-1 or faster above the data (doc/notes/fit-proper.md),
zeros from the fitted state space. The pole count is the least from 2 to 12 that meets half the
tolerance; the best one is kept otherwise.

Tolerance: 0.5 dB and 5 degrees from 100 kHz to 4 GHz, judged on the table's own printed numbers;
a miss exits non-zero. 100 kHz keeps the coupling corners (0.2 to 0.6 MHz) inside the judged band.
Found at tt and ss_cold: rx_fe 0.05 dB and 0.27 degrees with 10 poles; the CTLE 0.24 dB and 2.4
degrees worst over the codes with 5 or 6 poles.

## Preamp
Preamp E's transfer from the CTLE output to slicer E's input (code 0; the same at every code to
1e-7 dB), fitted as rx_fe and the CTLE are, with its DC gain divided out (`pa_k` = 1): every level
of the table stays the CTLE output's (doc/notes/fit-preamp.md).

## Slicers and ladder
Data slicer: bisections of 9 steps over +-120 mV (0.47 mV), each copy its own input. Each step
is a fresh 6.3 ns run in which ckw (high: the trim DAC's hold) holds from 0.1 to 1.8 ns and from
3.8 to 5.8 ns, with the lane's 2 ns reset between: forced decisions on +-250 mV at the clock's
first five edges, then the input under test at 5.5 ns, 1.7 ns into the second hold, where the DAC
holds the code as the lane does (the first hold, from the operating point, reaches 96 % of it:
doc/notes/fit-trim-hold.md); q is read in that cycle's precharge and judged at vdd/2. Every input comes through a resistor of the CTLE's
output impedance a side (100 MHz, mean of codes 0 and 7) at the CTLE's output common mode, with
20 fF of wire and 15 fF for the other two preamps a side, into the copy's own preamp (20 uA, an
ideal source) and 2 fF of wire to the slicer. The source steps ahead of the preamp, so each
threshold and trim weight is the CTLE output's.
- slicer_thr0_mv: the mean of code 0 after a forced 1 and after a forced 0.
- trim_w_mv[k]: threshold at code 2^k minus threshold at code 0, both after a forced 1; signs as
  measured.

Error slicer (doc/notes/fit-err-lane-drive.md): bisections of 8 steps over the ladder's
difference +-15 % (0.28 mV at code 40), at codes 10 and 40. Each copy is the lane's slicer corner:
the source through the CTLE's output impedance, 20 fF of wire and slicer O's preamp input
(11 fF) a side, preamp E with slicer E (trim code 16) and the error slicer's data preamp, the
ladder's Thevenin copy (level, resistance, decoupling from `ladder.sp`) through the fourth preamp,
and clkbuf behind the bench's 50 ohm clocks with the lane's clock wires and demux taps. The data
are NRZ at 2 GBd, ones at the code's own ladder difference a and zeros at -a, centred 15 ps
ahead of ck0's mid-swing (`clock.sp`), where the lane bench's t_d puts slicer E's instant. Four
test ones each run: after a zero and after a one with the error slicer's last decision 0, then
the same with its last decision 1; each is read 850 ps after its edge and judged at vdd/2.
- ladder_step_mv, err_offset_mv: from the thresholds at codes 10 and 40, each the mean of the
  four tests in 3 : 3 : 1 : 1 (the last error decision is 1 for a quarter of the ones: the even
  bit before is a one half the time, and above dLev half of that).
- err_code10_a_mv .. err_code40_d_mv: the four tests (a, b after a zero and a one, last decision
  0; c, d the same, last decision 1); ck0_delay_ps: `clock.sp`'s figure.
A threshold whose search ends at its window's edge exits non-zero. A copy whose q has not resolved
by the read (input within the last step of its threshold) is judged at vdd/2 and counted
(`slicer_undecided`; doc/notes/fit-slicer-undecided.md).

## Mute and noise
mute_residual: |H| at 1 GHz with cal = 1 over |H| with cal = 0, the larger of codes 0 and 7.
noise_mv: `.noise` output at slicer E's input (preamp E's output) integrated over 10 MHz to 10 GHz
(rms), every code, with the source resistors noiseless, over the preamp's DC gain: the receiver's
own noise, the preamp's included, referred to the CTLE output.
jitter_ps = 2: stated, not fitted: a bench clock source, Gaussian, rms.

## What the table leaves out
- rx_fe's input impedance below about 10 MHz (microsecond time constants of its coupling corners),
  which moves the pad gain from 0.44 at 1 MHz to 0.41 at 12 MHz (tt); and the 100 nF corner.
- Large-signal behaviour: compression of rx_fe and the CTLE, slicer decision time and metastability.
- Slicer noise. The latch's kickback no longer reaches the CTLE output through the preamps (B15);
  the threshold benches see what is left of it through the resistor
  (doc/notes/fit-err-kickback.md, from before the preamps).
- The error slicer's dependence on the bits before a one (6 to 15 mV between its four tests at
  code 40): the table holds their weighted mean; the model's error slicer has no memory.
- The preamp's compression (linear to +-300 mV in) and its own offset; its O copy's heavier load
  while slicer O evaluates (doc/notes/fit-preamp.md).
- Clock jitter (stated), supply noise, mismatch (slicer_e_offset_mv and slicer_o_offset_mv are 0;
  tests set them).

## Cost
`signoff sim signoff/fujara_rx.toml model --corner C`: the fit took 321 (tt), 326 (ss), 356
(ss_cold) and 332 CPU s (ff), 270 to 295 s of wall time, on a loaded machine. The slicer
bisection is 150 to 200 CPU s of it (9 runs of 17 to 22 s), and the preamps add 80 to 115 CPU s
a corner (doc/notes/fit-preamp.md).
The error slicer's own deck (doc/notes/fit-err-lane-drive.md) adds about 70 CPU s a corner: 8
runs of 10 to 13 s against four copies fewer in `slicer.sp` (fit_cpu_s 322.9 against 267.2 s at
tt, 361.0 against 294.0 s at ff, `model/fit.py --out` on the lane runs' headers, 7 runs).
