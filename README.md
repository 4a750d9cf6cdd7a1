# fujara-rx

fujara-rx is a receiver slice for a processor's host link on IHP SG13G2 1.2 V CMOS: a 2 GBd NRZ
lane from the pad to 16-bit words at 125 MHz. A regulated-cascode front end takes the line, a
two-stage CTLE with a 3-bit boost code equalises 14 dB of board loss, two half-rate StrongARM
slicers with offset trim and an error slicer on a reference ladder decide the bits, and transistor
1:4 demultiplexers hand nibbles at 250 MHz to SystemVerilog logic, which finishes the
demultiplexing, checks PRBS7, calibrates the slicers' offsets and adapts the boost code and the
error-slicer level by sign-sign LMS. A C++ IBIS-AMI model, fitted at every run to the transistor
blocks at the corner being judged, is what the logic trains on; the transistor lane then runs with
the codes it found. It is product IP: hand-written SPICE subcircuits on the kit's sg13_lv devices
and passives, plain ngspice benches, synthesisable SystemVerilog and a model that reads like its
equations. No compliance with any standard is claimed.

Sign-off is the machine's `signoff` command, a tool this project needs (it is not part of the
repository). **Only a run whose last line is `SIGNOFF PASS` is signed off.** The drawn front end's
configuration (`signoff/rx_fe.toml`) ends `SIGNOFF PASS`; the lane's (`signoff/fujara_rx.toml`)
ends `SIGNOFF OPEN`: every unmet row and every part of the specification not built yet is listed
in `signoff/pending`, which `make test` prints after the verdicts.

```
 bench TX ─ 200 fF ─ 100 nF ─ stripline 14 dB @ 1 GHz ─ 200 fF ─┐ padp/padn
 PRBS7, 2×50 Ω, 1.6 Vppd EMF, 60 ps edges                        ▼
 ┌rx_lane───────────────────────────────────────────────────────────────────────────┐
 │ rx_fe: rppd series R → RGC (level-shifted booster) → gain, active-inductor load → SF│
 │   ═ AC coupling ═> ctle (cal mute, 2 stages, b[2:0], CMFB) ─┬→ slicer E (ck0)     │
 │                                                             ├→ slicer O (ck180)   │
 │                              ref_ladder(l[5:0]) ────────────└→ slicer_err (ck0)   │
 │   slicer → demux4 (shift mid-window on ck180d / ck0d, word on ckw↓) → de, do, ee  │
 │ clkbuf(ckp,ckn → ck0,ck180,ck0d,ck180d)  div4(ck180 → ckw 250 MHz)  bias(iref)    │
 └──────────────────────────────────────────────────────────────────────────────────┘
 rx_logic @ckw: rx_gear 8→16 bits, prbs7_chk, offset_cal ×2, sslms, seq, regs (APB-lite)
   → cal, b[2:0], te/to[4:0], l[5:0] back to the lane
```

## Results

Run: `bash .ci/run` (that is, `make test`: the project's tests, the front end drawn, then `signoff
run signoff/rx_fe.toml` and `signoff run signoff/fujara_rx.toml`) on a clean clone of commit
f5988f6, 2026-12-21, every bench at every corner it names; the trim bench over 30 fixed-seed
mismatch samples at tt. Verdicts: SIGNOFF PASS for `rx_fe` (the drawn front end alone: DRC 0
errors with the kit's KLayout deck, LVS match, extraction, `fe_bandwidth_extracted` met, and its
layout fault caught by LVS) and SIGNOFF OPEN for `fujara_rx`, every miss listed in
`signoff/pending`; the faults check of `fujara_rx` caught its three planted faults
(`slicer_e_stuck_low` on `clk_timing`'s demux_order, `ctle_boost_bits_swapped` on the model's
model_ctle_monotonic, `logic_boost_sign` on logic_failures; 690 s). All figures are from
transistors. The front end is its extracted layout in every bench (Magic's extraction through
signoff, capacitance only), marked "extracted" below; the CTLE, slicers, ladder, demultiplexers,
clock buffers and bias are schematics, as the specification draws only the front end, so signoff
labels the rows "met on the schematic". The lane ran with the codes the logic trained on the model
fitted at the same corner; none is typed in a bench.

| row (limit) | tt | ss | ss_cold | ff | status |
|---|---|---|---|---|---|
| lane_errors, lane_errors_tt: PRBS7 errors, extracted front end (0) | 0 | 0 | 0 | 0 | met |
| lane_bits, bits compared (>= 127) | 152 | 152 | 152 | 152 | met |
| eye_height at the slicer inputs, extracted front end (>= 80 mVppd; target 160) | 183.2 | 192.9 | 291.7 | 148.9 | met (ff below the 160 target) |
| energy_per_bit (<= 20 pJ, tt) | 12.74 | (11.23) | (10.64) | (14.55) | met |
| ami_eye_error, model against lane eye (<= 20 %) | 6.16 | 12.75 | 6.54 | 4.06 | met |
| adapt_eye_loss, model eye at trained against best code (<= 15 %) | 9.34 | 5.74 | 11.04 | 13.45 | met |
| margin_1e12, stretch (>= 20 mV) | 179.9 | 201.6 | 295.0 | 141.7 | met |
| timing_margin, stretch (>= 0.3 UI) | 0.82 | 0.80 | 0.81 | 0.84 | met |
| trim_offset_after, 30 samples (<= 12 mV) | 4 (worst) | | | | met |
| trim_offset_before, 30 samples (reported) | 28 (worst) | | | | stretch, reported |
| fe_bandwidth, extracted (>= 1.4 GHz, ss and ss_cold) | (1.59) | 1.41 | 1.46 | (1.80) | met |
| fe_bandwidth_extracted, `signoff/rx_fe.toml` (>= 1.4 GHz) | | 1.41 | 1.46 | | met |
| return_loss to 1 GHz, extracted (>= 10 dB) | 18.4 | 16.0 | 16.9 | 21.7 | met |
| ctle_peak_high, code 7 (>= 12 dB, slow corners) | | 13.53 | 14.01 | | met |
| ctle_peak_low, code 0 (<= 4 dB, slow corners) | | 2.56 | 2.73 | | met |
| channel_loss at 1 GHz (13.7 to 14.3 dB) | 14.05 | | | | met |
| channel_pulse against FFT of S21 (<= 5 %) | 0.34 | | | | met |
| logic_failures (0), logic_tests (>= 6) | 0, 9 | | | | met |
| ibis_ccomp, ibis_iv, flow_setup_slack, flow_hold_slack, flow_drc | - | - | - | - | pending: not built yet |
| sampling_instant, instant to the eye scan's largest (<= 25 ps) | 50 | 50 | 25 | 75 | missed at tt, ss, ff (pending) |
| the same, instant to the middle of the scan's half-height opening (printed, not a row) | 0 | 0 | 12.5 | 0 | |
| lane_trim_threshold, data slicers at their trained trims (<= 12 mV, T1) | 1.17 | 0.78 | 1.17 | 1.17 | met |
| lane_h0_min / lane_h0_max, main cursor (100 to 250 mV, T4) | 121.6 | 125.3 | 182.6 | 103.5 | met |
| lane_max_one, largest sample at the slicer input (<= 300 mV, T4) | 147.5 | 148.0 | 211.1 | 131.5 | met |
| lane_dlev, trained dLev code (<= 56, T4) | 22 | 25 | 35 | 18 | met |
| model_train_state, sequencer ends in run (0) | 0 | 0 | 0 | 0 | met |
| model_ctle_monotonic, least peaking step between codes (>= 0.3 dB) | 1.32 | 1.51 | 1.57 | 1.08 | met |
| fe_headroom, extracted (>= 50 mV) | 100 | 73 | 106 | 118 | met |
| fe_m1_min_current at +-5 mA, extracted (>= 1 mA) | 1.82 | 1.80 | 1.43 | 1.84 | met |
| fe_compression at +-5 mA per side, extracted (<= 1 dB) | 0.10 | 0.63 | 0.04 | -0.05 | met |
| fe_headroom_hot_low_supply, ff devices at 105 C, 1.14 V, extracted (>= 50 mV) | | | | 10.2 | missed (pending) |
| fe_compression_hot_low_supply, the same point (<= 1 dB) | | | | 0.27 | met |
| ctle_headroom (>= 50 mV) | 113 | 92 | 116 | 142 | met |
| ctle output CM (0.8 to 0.9 V) | 0.850 | 0.807 | 0.808 | 0.892 | met |
| ctle_mute residual with cal = 1 (<= 1 mV) | 0.003 | 0.004 | 0.005 | 0.002 | met |
| slicer clock-to-q, 20 mV (<= 300 ps) | 179 | 251 | 286 | 133 | met |
| slicer clock-to-q, 2 mV (<= 430 ps, slow corners) | | 328 | 423 | | met |
| slicer_kickback at the CTLE output (<= 5 mV) | 1.24 | 0.67 | 0.83 | 1.98 | met |
| slicer_trim_range, smaller side about code 16 (>= 40.5 mV) | 45.1 | 40.8 | 40.6 | 48.3 | met |
| slicer_trim_span, half of code 0 to 31 (<= 49.5 mV) | 45.5 | 41.3 | 42.3 | 49.0 | met |
| slicer_trim_lsb, largest single step (<= 3.2 mV) | 2.99 | 2.71 | 2.78 | 3.25 | missed at ff (pending) |
| slicer_cin, input capacitance per side (<= 12 fF) | 11.9 | 11.5 | 11.8 | 12.3 | missed at ff (pending) |
| demux setup / hold, least of every flop (>= 150 ps) | 265 / 190 | 239 / 194 | 207 / 233 | 280 / 188 | met |
| demux bit order errors (0) | 0 | 0 | 0 | 0 | met |

Printed by the benches at the same run (`build/signoff/fujara_rx/spec/BENCH/CORNER/`):

| figure | tt | ss | ss_cold | ff |
|---|---|---|---|---|
| trained codes: boost / dLev / trim E / trim O | 5 / 22 / 15 / 15 | 5 / 25 / 15 / 15 | 5 / 35 / 15 / 15 | 6 / 18 / 15 / 15 |
| model eye at the trained code / best code (mV) | 194.5 / 214.6 | 217.5 / 230.7 | 310.7 / 349.3 | 155.0 / 179.1 |
| pad-to-slicer gain at 1 GHz, trained code (dB; spread 4.1 dB against 3, pending) | 1.62 | 1.39 | 5.08 | 1.01 |
| rx_fe gain at DC / at 1 GHz, extracted (dB; architecture: +3 dB at 1 GHz, pending) | -1.66 / -3.08 | -1.74 / -3.66 | -0.31 / -2.14 | -1.79 / -2.81 |
| active inductor: Rg (kohm), gm (mS), zero / pole (GHz), extracted | 4.20, 3.63, 0.36 / 5.5 | 4.67, 3.15, 0.30 / 4.4 | 4.58, 2.50, 0.31 / 3.5 | 3.77, 4.24, 0.44 / 7.0 |
| t_d, clock edge to sampling instant (ps) | 102.3 | 141.4 | 144.5 | 75.8 |
| noise assumed by the margins, rms at the slicer input (mV) | 1.14 | 1.21 | 1.21 | 1.04 |

The margins assume the input-referred noise of rx_fe and the CTLE from transistor .noise at the
corner (10 MHz to 10 GHz, rms at the slicer input, row above) and a Gaussian clock jitter of 2 ps
rms, a figure stated for the bench's clock source, not measured.

Bench cost in that run (wall minutes of each run on the loaded 8-core machine, about its CPU
minutes), beside the architecture's ledger: lane 27 to 29 a corner on the extracted front end
(ledger 13 + 3; the schematic lane took 19 to 21.5); model 4.9 to 6.4 (3); trim 95 for 30 samples
(ledger 30: each sample is one 126 ns transient of the CTLE and three slicers, because Icarus runs
once an ngspice run under d_cosim; pending `trim_cpu`); slicer_tr 5.6 to 6.8 (7); clk_timing 5.4 to
6.1 (3); ctle_ac 1.4 to 1.8; fe_ac about 1 to 2.5 on the extracted front end; logic 0.4 (3);
channel under 0.1. The `rx_fe` run took about 3.5 minutes (DRC 20 s, LVS 5 s, extraction 5 s, fe_ac
at ss and ss_cold 153 s, its fault 9 s); the lane configuration's spec phase took 2396 s and its
faults 690 s. The whole CI took 56 minutes on 8 cores, 26 over the 30-minute aim: each lane corner
on the extracted front end (711 transistor fingers where the schematic has 53) sits on the
critical path at 27 to 29 minutes, and the trim bench is 65 CPU minutes over its ledger.

Plots: `docs/img/channel_loss.png` (`make channel`); `docs/img/train_tt.png`, the training trace at
tt (`python tb/train.py --params tests/cases/params_tt.txt --out build/train_tt --plot
docs/img/train_tt.png`); `docs/img/stateye_tt.png`, the model's statistical eye and bathtub at tt
(`make eye CORNER=tt` on f5988f6, the extracted front end: the same codes and margins as the
sign-off run); `docs/img/rx_fe_layout.png`, the drawn front end (`make layout`);
`docs/img/eye_tt.png` and `docs/img/eye_ss_cold.png`, slicer-input eyes of the first transistor
lane (fixed codes, before training and before the active inductor; `benches/plot_eye.py`).

## Training

The logic trains the lane; no code is typed in a bench. The `model` and `lane` benches
(`benches/lane.py`) do, at the corner being judged:

1. `model/fit.py` runs the transistor blocks at the corner through `$SIGNOFF_NETLIST`: the channel
   with the pads into rx_fe's input, rx_fe and the CTLE at all eight codes (.ac, AC coupling
   included, fitted as rational transfer functions within 0.5 dB and 5 degrees from 100 kHz to
   4 GHz), the data slicer's threshold at trim code 0 and at each trim bit alone (so the model
   holds the transistors' trim direction and bit order), the ladder's step, the mute and the
   noise of rx_fe and the CTLE (.noise). A fit beyond its tolerance stops the bench.
2. `make -C model` builds the C++ model (`model/`, C++17, standard library only), with the
   IBIS-AMI entry points and a C API that steps the lane one ckw at a time.
3. `tb/train.py` runs the RTL (`rtl/rx_logic.sv`, Icarus under cocotb) on the model with noise:
   offset calibration, SS-LMS of boost and dLev, calibration again at the trained boost, PRBS7
   check, run.
4. The model's noiseless eye at every boost code gives the adapt loss; `model/stateye.py` gives
   the statistical eye at 1e-12 through pyibis-ami's `AMIModel` on AMI_Init's impulse.
5. As `lane`: the corner's whole transistor deck runs with those codes.

The statistical eye assumes the input-referred noise of rx_fe and the CTLE from transistor .noise
(10 MHz to 10 GHz, rms at the slicer input: 1.05 to 1.23 mV at the trained codes) and a Gaussian clock jitter of 2 ps rms,
a figure stated for the bench's clock source, not measured.

## The front end and its layout

rx_fe takes the line through a series rppd resistor into a regulated-cascode input (common-gate
M1 whose gate a booster drives through a level-shifting coupling capacitor), then a
source-degenerated gain stage whose load is RL in series with an active inductor: a PMOS MA with
a 4.2 kohm gate resistor RG, its gate shifted 0.13 V by a 30 uA sink, a 96 fF capacitor to vdd and
737 ohm across it. The active inductor turns inductive above its zero, 1/(2 pi RG C), at 0.30 to
0.44 GHz, up to its pole gm/(2 pi C) at 3.5 to 7.0 GHz (extracted, the four corners); the resistor
across it carries most of the DC current, so long runs stay linear (compression at most 0.63 dB at
+-5 mA a side). A PMOS
source follower drives the CTLE. Why each placement of the active inductor was or was not taken,
and why its 1 GHz gain stops short of the architecture's +3 dB, is in
`docs/notes/rx_fe-active-inductor.md`.

`layout/rx_fe.py` draws it (`make gds`): the kit's PCells through KLayout's Python, placed and
wired by gdstk in five rows (451 x 236 um): the input sinks MCS and the common-gate inputs M1 in
common-centroid ABBA segments inside a p+ guard ring and an n-well ring, each input on Metal3
between vss lines over a vss Metal2 plate, the coupling capacitors in one row between the
channels of their nets, the gain stage M3 and the follower MS in ABBA segments, the bias in the
top row; every port labelled on metal in the top cell (`docs/img/rx_fe_layout.png`, floorplan and
the failures met in `docs/notes/layout-rx_fe.md`). The GDS is built, never committed.
`signoff/rx_fe.toml` (kind analog) judges the drawn block alone: DRC with the kit's KLayout deck,
LVS and extraction by signoff, and the locked row `fe_bandwidth_extracted` at ss and ss_cold.
`signoff/fujara_rx.toml` gives rx_fe its `layout` key, so fe_ac, the model's fit and the lane
simulate the extracted netlist. A planted layout slip (`tests/faults/rx_fe_strip_unlanded.patch`:
the last source or drain strip of every transistor left without its via) must fail LVS.

The extracted netlist lists every finger on its own (711 transistors against 53 in the
schematic); fe_ac and the lane's transients solve it with KLU (`docs/notes/layout-rx_fe-solver.md`),
and fe_ac reads its operating-point figures by matching each finger to its schematic device by
its nets (`benches/fe_op.py`).

## Use

On a fresh machine with the kit under `$PDK_ROOT` and `signoff`, `ngspice`, Icarus Verilog, g++ and
Python 3 on the path:

    make lane CORNER=ss     # the model fitted and trained at ss, then PRBS7 through the whole transistor lane
    make test               # the project's tests, the whole sign-off, then signoff/pending

Each makes the Python environment (`.venv`: numpy, scipy, scikit-rf, matplotlib, pytest, cocotb,
pyibis-ami, gdstk) and the model's library on first use; the layout's (`.venv-layout`) is
`$PYTHON_EXE`, a Python with KLayout's module, with gdstk beside it. The targets:

| target | prints |
|---|---|
| `make lane CORNER=c` | the trained codes, bits sent, bits compared, errors, the eye height, the largest one, energy per bit, t_d, tphase, the 1 GHz gain, h0, the eye peak's offset from the instant, each data slicer's threshold at its trims, the model's eye and its error against the lane, then signoff's verdict on each row; non-zero exit while a row is unmet (c = tt, ss, ss_cold, ff) |
| `make trim` | the mismatch trim bench, 30 samples at tt: offsets before and after the RTL's calibration, and the row's verdict |
| `make eye CORNER=c` | the model at the corner: trained codes, the model's eye at them and at the best code, the adapt loss, the margins at 1e-12 with the noise and jitter they assume; writes `docs/img/stateye_c.png` (statistical eye and bathtub) |
| `make ami CORNER=c` | the model's eye against the transistor lane's at the same codes, PRBS7 and instant, and the `ami_eye_error` row |
| `make logic` | the cocotb benches of the logic on Icarus: one line a test, failures and tests |
| `make gds` | draws the front end: `build/gds/rx_fe.gds` and its size (never committed) |
| `make layout` | the front end drawn, then `signoff run signoff/rx_fe.toml`: DRC, LVS and extraction, the `fe_bandwidth_extracted` row, the front end's figures at every corner from its extracted netlist and the verdict; redraws `docs/img/rx_fe_layout.png` |
| `make test` | the project's pytest tests (lane script on stand-ins, the model), the front end drawn, then `signoff run signoff/rx_fe.toml` and `signoff run signoff/fujara_rx.toml`, then `signoff/pending`; non-zero exit if either run fails |
| `make sizing`, `make channel` | regenerate the sizing tables and the channel netlist |
| `make datasheet` | not built yet; it says so and exits non-zero |

## Layout of the repository

| path | what |
|---|---|
| `spice/` | one leaf block a file (`rx_fe`, `ctle`, `slicer`, `slicer_err`, `ref_ladder`, `demux4`, `div4`, `clkbuf`, `bias`) and `rx_lane.spice`, which wires them with the floorplan's wire loads |
| `rtl/` | the logic: `rx_gear`, `prbs7_chk`, `offset_cal`, `sslms`, `seq`, `regs`, top `rx_logic` (ports and registers in `docs/interfaces.md`) |
| `model/` | the C++ lane model and IBIS-AMI library, its ctypes wrapper, the `.ami` writer, the statistical eye, and `fit.py` with its decks |
| `tb/` | cocotb benches of the logic, the training driver `train.py` |
| `benches/` | ngspice decks `fe_ac` (with its operating-point script `fe_op.py`), `ctle_ac`, `slicer_tr`, `clk_timing`, `trim` (with its d_cosim wrapper), `channel`; `lane.py`, the model and lane benches |
| `layout/` | `rx_fe.py`, the front end's layout script (the kit's PCells through KLayout, placed and wired by gdstk), and the plot of its GDS |
| `channel/` | the board stripline: RLGC generator, generated netlist, pulse check against S21 |
| `sizing/` | gm/ID, fT and FO4 tables from sg13_lv sweeps (generated, with their generator) |
| `behav/` | behavioural stand-ins used only by the lane script's own tests |
| `signoff/` | the two sign-off configurations (`fujara_rx.toml`, the lane; `rx_fe.toml`, the drawn front end alone), the locked limits copies and `pending` |
| `doc/`, `docs/` | the design-review table; block interfaces, design-failure notes, plots |
| `tests/` | the project's tests, the logic's test cases (parameter sets, recorded nibbles) and planted faults |
