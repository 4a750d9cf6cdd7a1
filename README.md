# fujara-rx

fujara-rx is a receiver slice for a processor's host link on IHP SG13G2 1.2 V CMOS: a 2 GBd NRZ
lane from the pad to 16-bit words at 125 MHz. A regulated-cascode front end takes the line, a
two-stage CTLE with a 3-bit boost code equalises 14 dB of board loss, two half-rate StrongARM
slicers with a 5-bit switched-capacitor offset trim and an error slicer on a reference ladder decide the bits, and transistor
1:4 demultiplexers hand nibbles at 250 MHz to SystemVerilog logic, which finishes the
demultiplexing, checks PRBS7, calibrates the slicers' offsets and adapts the boost code and the
error-slicer level by sign-sign LMS. A C++ IBIS-AMI model, fitted at every run to the transistor
blocks at the corner being judged, is what the logic trains on; the transistor lane then runs with
the codes it found. It is product IP: hand-written SPICE subcircuits on the kit's sg13_lv devices
and passives, plain ngspice benches, synthesisable SystemVerilog and a model that reads like its
equations. No compliance with any standard is claimed. The datasheet, `doc/datasheet.md`, holds
the pins, the registers and every figure of the last sign-off run.

```
 bench TX ─ 200 fF ─ 100 nF ─ stripline 14 dB @ 1 GHz ─ 200 fF ─┐ padp/padn
 PRBS7, 2×50 Ω, 1.6 Vppd EMF, 60 ps edges                        ▼
 ┌rx_lane───────────────────────────────────────────────────────────────────────────┐
 │ rx_fe: rppd series R → RGC (level-shifted booster) → gain, active-inductor load → SF│
 │   ═ AC coupling ═> ctle (cal mute, 2 stages, CMFB) ─┬→ preamp → slicer E (ck0)    │
 │                                                     ├→ preamp → slicer O (ck180)  │
 │        each data slicer's 5-bit SC trim DAC (ckw) holds its preamp's trim pair    │
 │                                                     └→ preamp → slicer_err (ck0)  │
 │                               ref_ladder(l[5:0]) → preamp → its reference pair    │
 │   slicer → demux4 (shift mid-window on ck180d / ck0d, word on ckw↓) → de, do, ee  │
 │ clkbuf(ckp,ckn → ck0,ck180,ck0d,ck180d)  div4(ck180 → ckw 250 MHz)  bias(iref)    │
 └──────────────────────────────────────────────────────────────────────────────────┘
 rx_logic @ckw: rx_gear 8→16 bits, prbs7_chk, offset_cal ×2, sslms, seq, regs (APB-lite)
   → cal, b[2:0], te/to[4:0], l[5:0] back to the lane
```

## Results

The data slicers now carry the specification's switched-capacitor trim (doc/notes/slicer-trim-sc.md).
The table below is still from the run of 10780d3, before that change. From the clean-clone
`bash .ci/run` of 1688681, partly read while it ran:
- pytest: 75 passed. SIGNOFF PASS rx_fe.
- Lane (tt / ss / ss_cold / ff):
  - 0 errors on 144 bits;
  - eye 253.5 / 260.2 / 373.5 / 241.1 mVppd;
  - energy 16.51 pJ/bit at tt;
  - ami_eye_error 5.12 / 4.19 / 4.15 / 2.25 %;
  - trained codes 3/26, 3/26, 3/39 and 3/25, trims 15 and 15 to 16.
- Trim bench, all 30 samples at tt:
  - offset after trim at most 4 mV;
  - offset sigma before trim 12.13 (E) and 10.13 mV (O);
  - decision memory 2 to 4 mV.

The trim's own figures are hand runs of `signoff sim signoff/fujara_rx.toml slicer_tr --corner C`:

| corner | tt | ss | ss_cold | ff |
|---|---|---|---|---|
| half span (mV) | 45.1 | 43.0 | 42.9 | 47.3 |
| smaller side (mV) | 43.8 | 41.8 | 41.4 | 45.7 |
| largest step (mV) | 2.92 | 2.80 | 2.77 | 3.30 |

ff's largest step misses 3.2 mV and is pending.

Run: `bash .ci/run` (that is, `make test`) on a clean clone of commit 10780d3, 2026-12-22, with an
empty HOME, every bench at every corner it names; the trim bench over 30 fixed-seed mismatch
samples at tt. It exits 0 (75 pytest tests passed). Verdicts: SIGNOFF PASS for `rx_fe` (the drawn
front end alone: DRC 0 errors with the kit's KLayout deck, LVS match, extraction,
`fe_bandwidth_extracted` 2.78 GHz at ss and 3.07 at ss_cold, its layout fault caught by LVS) and
SIGNOFF OPEN for `fujara_rx` (67 of 73 rows met, every miss listed in `signoff/pending`, its three
planted faults caught: a preamp's CMFB sign in its netlist, the CTLE's boost bits swapped, the
boost update's sign in the RTL). All figures are from transistors. The front end is its extracted
layout in every bench (Magic's extraction through signoff, capacitance only), marked "extracted";
the other blocks are schematics, as the specification draws only the front end. The lane ran with
the codes the logic (the plain RTL of `rtl/`) trained on the model fitted at the same corner;
none is typed in a bench. The datasheet (`make datasheet`, `doc/datasheet.md`) holds every row of
both configurations from the same run. The specification's rows:

| row (limit) | tt | ss | ss_cold | ff | status |
|---|---|---|---|---|---|
| lane_errors, lane_errors_tt: PRBS7 errors, extracted front end (0) | 0 | 0 | 0 | 0 | met |
| lane_bits, bits compared (>= 127) | 144 | 144 | 152 | 152 | met |
| eye_height at the slicer inputs, extracted front end (>= 80 mVppd) | 252.4 | 258.4 | 368.0 | 240.3 | met |
| energy_per_bit (<= 20 pJ, tt) | 16.60 | | | | met |
| ami_eye_error, model's eye at the lane's instant against the lane's (<= 20 %) | 5.70 | 5.21 | 5.81 | 2.60 | met |
| adapt_eye_loss, model eye at trained against best code (<= 15 %) | 2.83 | 0 | 1.61 | 7.58 | met |
| margin_1e12, stretch: about the trained threshold at the instant, less 12 mV (>= 20 mV) | 110.9 | 112.3 | 170.2 | 100.2 | met |
| timing_margin, stretch: smaller half-opening about the instant (>= 0.3 UI) | 0.43 | 0.42 | 0.43 | 0.42 | met |
| trim_offset_after, 30 samples (<= 12 mV) | 4 (worst) | | | | met |
| trim_offset_before, 30 samples (reported) | 32 (worst) | | | | reported |
| fe_bandwidth, extracted (>= 1.4 GHz, ss and ss_cold) | | 2.78 | 3.07 | | met |
| return_loss to 1 GHz, extracted (>= 10 dB) | 32.9 | 30.2 | 35.1 | 23.6 | met |
| ctle_peak_high, code 7 (>= 12 dB, slow corners) | | 13.22 | 13.96 | | met |
| ctle_peak_low, code 0 (<= 4 dB, slow corners) | | 2.36 | 2.68 | | met |
| channel_loss at 1 GHz (13.7 to 14.3 dB) | 14.05 | | | | met |
| channel_pulse against FFT of S21 (<= 5 %) | 0.34 | | | | met |
| ibis_ccomp (<= 10 %), ibis_iv (<= 5 %), tt / ss / ff | 0.000, 0.018 | 0.008, 0.017 | | 4.114, 0.019 | met |
| logic_failures (0), logic_tests (>= 6) | 0, 15 | | | | met |
| flow_setup_slack (>= 0 ns), worst of slow and fast Liberty | 0.158 | | | | met |
| flow_hold_slack (>= 0 ns), flow_drc (0), flow_route_violations (0) | 0.123, 0, 0 | | | | met |

The margins are the model's (`model/stateye.py`, through pyibis-ami on AMI_Init's impulse at the
trained codes) at a BER of 1e-12, at the lane's sampling instant (the lane's rule on the model's
pulse) and at the trained threshold of each data slicer (its trained trim code through the fitted
signed weights of its trim bits). The vertical margin is the smaller distance from the trained
threshold to the 1e-12 edge, less 12 mV, the worst residual offset after trim that row
trim_offset_after admits; the timing margin is the smaller half-opening, early or late, about the
instant. They assume the input-referred noise of rx_fe, the CTLE and the preamp from transistor
.noise at the corner (10 MHz to 10 GHz, rms at slicer E's input over the preamp's DC gain: 1.15 to
1.27 mV at the trained codes) and a Gaussian clock jitter of 2 ps rms, a figure stated for the
bench's clock source, not measured. They leave out crosstalk, supply and substrate noise, the
slicers' own noise, decision time, metastability and kickback, the clock buffers' own jitter,
duty-cycle error and the skew between ck0 and ck180, mismatch beyond the residual offset,
compression, patterns longer than PRBS7 and the transmitter's own jitter and noise
(`doc/notes/margin-instant.md`). `ami_eye_error` compares the model's eye with the lane's at the
lane's own instant, carried onto the model's pulse by the shift that best matches the two pulses.

Training ends settled: boost is frozen at the centre of its dither and dLev then adapts alone and
keeps the code of its last pair nearer half the ones above it (`doc/notes/logic-training-end.md`).
The trained codes (boost / dLev) are 3 / 27, 3 / 26, 3 / 39 and 3 / 25 (tt, ss, ss_cold, ff),
trims 15 / 15 at every corner; h0 is 155.3 / 150.9 / 215.0 / 152.3 mV (row 100 to 250), the
largest one 183.1 / 172.6 / 248.6 / 182.8 mV (row 300). On the transistor lane 45.0 / 47.5 / 45.2
/ 50.0 % of the even ones lie above the trained dLev (rows lane_err_above_dlev_low and _high, 35
to 65 %), against the model's 37.5 / 53.1 / 50.0 / 45.3 % at the same codes (row
lane_err_share_model, within 15 points): the error slicer's threshold is now fitted under the
lane's own drive, and the lane's transmitter starts where PRBS7's running disparity sits at its
mean, so the AC couplings hold the steady pattern's levels over the 190 bits
(`doc/notes/fit-err-lane-drive.md`). The adapt loss is within the plan's 5 % aim but at ff
(7.58 %), where the sign-sign loop's zero lies between boosts 2 and 3, nearer 3, and the best eye
is at 2. The middle of the lane's half-height opening lies 0 ps from the sampling instant at every
corner (row sampling_instant, 25 ps), and the eye at the instant is 98.9 / 98.7 / 99.0 / 99.9 % of
the scan's largest (row lane_eye_at_instant, 97 %). The CTLE output's common-mode dip at the
instants is 1.47 / 1.36 / 4.89 / 0.70 mV (row lane_cm_dip, 5 mV). The front end's own rows at every
corner, extracted: |1 + A| at 1 GHz 3.48 and 3.83 at ss and ss_cold (row fe_booster_1ghz, >= 3),
the follower's Zout at 1 GHz 108.4 / 124.7 / 103.0 / 94.3 ohm (row fe_zout_1ghz, <= 150),
headroom, M1's least current and compression met. The IBIS file's C_comp is 49.81 / 45.45 / 49.81
fF (typ / min / max, from tt, ss and tt: by value, as IBIS requires; ff's 47.84 fF lies between
them, 4.1 % from max). The project's own rows (the design review's findings) are in the
datasheet; six are missed and pending with their causes: the slicers' trim span and largest step
at ff (57.5 and 3.87 mV against 49.5 and 3.2), the offset spread before trim (sigma 12.84 and
11.91 mV against 10) and the preamp's reverse isolation over the cycle (5.05 mV differential and
9.85 mV common mode at ff against 2 and 5).

The logic, routed by the kit's stock OpenROAD flow (`make flow`): 8,227 cells on a die of 221,818
um2, setup slack +0.158 ns at the slow Liberty and +0.507 ns at the fast, hold +0.145 and +0.123
ns, with the 5 % derate; 0 router violations and 0 DRC errors with the kit's KLayout deck. The end
rule of the training added about 1,750 cells; its comparison and its load each take a ckw, as the
slow Liberty asked (`doc/notes/logic-training-end.md`). The flow took 44.8 CPU minutes and 24.5
minutes of wall time in this run (`doc/notes/flow-rx_logic.md`).

Bench cost in that run (wall minutes a run, from each run folder's first and last file, one core
each unless named; 8 cores, every bench sharing them): lane 23.6 to 26.2 a corner on the extracted
front end; flow 24.5 on four threads; model 6.3 to 7.3 (the error slicer's fit under the lane's
drive adds about 70 CPU seconds to each fit, in the model and lane benches and the model-bench
fault); slicer_tr 7.9 to 8.9; clk_timing 5.1 to 5.8; cal_data 5.8 and 6.1 (2 samples); trim 2.2 to
4.0 a sample (30 samples, 89 minutes in all); fe_ac 1.5 to 2.8; ctle_ac 1.8 to 2.1; preamp 2.2 to
2.5; ibis 0.2 to 0.3; logic 2.1; channel 0.2. The whole CI took 58.0 minutes on 8 cores and 381 CPU
minutes (`/usr/bin/time bash .ci/run`: 22,679 s user, 184 s system): 28 minutes over the
architecture's 30 and about 1.9 times the 200 CPU minutes that keep a 2-core machine within 120
minutes. The spec check took 44.7 minutes and the faults 9.9. The flow starts first, with the lane
corners (the sign-off run takes its benches in the order of the locked rows, the longest first),
so the critical path is a lane corner and the trim samples behind it. Earlier runs of the same
benches took 48.6 to 61.1 minutes and 303 to 393 CPU minutes, the same benches running one and a
half to three times as long from one day to the next on this machine. What remains to bring the
run under 30 minutes and 200 CPU minutes is in `signoff/pending` (ci_time).

## Use

On a fresh machine with the IHP SG13G2 kit under `$PDK_ROOT`, `PYTHON_EXE` set to a Python with
KLayout's `klayout` module, and `signoff`, `ngspice`, Icarus Verilog, g++ and Python 3 on the path:

    make lane CORNER=ss     # the model fitted and trained at ss, then PRBS7 through the whole transistor lane
    make test               # the project's tests, both sign-off runs, then signoff/pending

Each makes the Python environment (`.venv`: numpy, scipy, scikit-rf, matplotlib, pytest, cocotb,
pyibis-ami, gdstk) and the model's library on first use; the layout's (`.venv-layout`) is made from
`$PYTHON_EXE`, with gdstk beside it.

On a fresh clone (of 9cbe3f6) with an empty HOME, `make lane CORNER=tt` alone makes both environments, the
model's library and the front end's GDS, then runs the lane and prints its figures (exit 0, every
lane row met at tt, 20.1 minutes of wall time beside the sign-off run named under Results). Each
target that simulates the lane, the model or the front end draws the front end first
(`tests/test_make_targets.py` checks every target of the table below from the tracked files).

Sign-off is the machine's `signoff` command, a tool this project needs (it is not part of the
repository). **Only a run whose last line is `SIGNOFF PASS` is signed off.** `signoff/rx_fe.toml`
judges the drawn front end alone and `signoff/fujara_rx.toml` the lane; SIGNOFF OPEN means that
every unmet row and every part not built yet stands in `signoff/pending`, which `make test` prints
after the verdicts.

| target | prints |
|---|---|
| `make lane CORNER=c` | the trained codes, bits sent, bits compared, errors, the eye height, the largest one, energy per bit, t_d, tphase, the 1 GHz gain, h0, the half-height opening's middle and the eye at the instant against the scan's largest, each data slicer's threshold at its trims, the model's eye and its error against the lane, the lane's and the model's shares of ones above dLev, then signoff's verdict on each row; non-zero exit while a row is unmet (c = tt, ss, ss_cold, ff) |
| `make trim` | the mismatch trim bench, 30 samples at tt: offsets before and after the RTL's calibration, each data slicer's decision memory, and the rows' verdicts |
| `make eye CORNER=c` | the model at the corner: trained codes, the model's eye at them and at the best code, the adapt loss, the margins at 1e-12 with the noise and jitter they assume; writes `doc/img/stateye_c.png` |
| `make ami CORNER=c` | the model's eye against the transistor lane's at the same codes, PRBS7 and instant, and the `ami_eye_error` row |
| `make eye-plot CORNER=c` | writes `doc/img/eye_c.png`, the slicer-input eye of the last `make lane` at that corner |
| `make logic` | the cocotb benches of the logic on Icarus: one line a test, failures and tests |
| `make flow` | the logic's OpenROAD flow on ihp-sg13g2: `flow.setup_slack_ns`, `flow.hold_slack_ns`, `flow.drc_errors`, `flow.route_violations` |
| `make ibis` | regenerates `ibis/fujara_rx.ibs` from transistor sweeps of the input at tt, ss and ff, and prints `ibis.ccomp_error_pct` and `ibis.iv_error_pct` |
| `make tables` | the model bench at the four corners, then `model/tables/CORNER.params`, the fitted tables the library ships |
| `make gds` | draws the front end: `build/gds/rx_fe.gds` and its size (never committed) |
| `make layout` | the front end drawn, then `signoff run signoff/rx_fe.toml`: DRC, LVS and extraction, the `fe_bandwidth_extracted` row, the front end's figures at every corner from its extracted netlist and the verdict; redraws `doc/img/rx_fe_layout.png` |
| `make test` | the project's pytest tests, the front end drawn, then `signoff run signoff/rx_fe.toml` and `signoff run signoff/fujara_rx.toml`, then `signoff/pending`; non-zero exit if either run fails |
| `make datasheet` | writes `doc/datasheet.md` from the last runs of both configurations (`build/signoff/fujara_rx/`, `build/signoff/rx_fe/`) and names them; fails on a partial run, a missing file or an unparsed line |
| `make sizing`, `make channel` | regenerate the sizing tables and the channel netlist (`make channel` also `doc/img/channel_loss.png`) |

## Training

The logic trains the lane; no code is typed in a bench. The `model` and `lane` benches
(`benches/lane.py`) do, at the corner being judged:

1. `model/fit.py` runs the transistor blocks through `$SIGNOFF_NETLIST` and fits the model: the
   channel with the pads into rx_fe, rx_fe and the CTLE at all eight codes as rational transfer
   functions (within 0.5 dB and 5 degrees from 100 kHz to 4 GHz), the preamp, the data slicer's
   threshold and trim bits, the error slicer's threshold on the ladder read under the lane's drive
   (NRZ data at the code's level, the clock through clkbuf, four test ones weighted by their
   history: `doc/notes/fit-err-lane-drive.md`), the mute and the noise of rx_fe, the CTLE and the
   preamp (.noise). A fit beyond its tolerance stops the bench.
2. `make -C model` builds the C++ model (C++17, standard library only) with the IBIS-AMI entry
   points and a C API that steps the lane one ckw at a time.
3. `tb/train.py` runs the RTL (`rtl/rx_logic.sv`, Icarus under cocotb) on the model with noise:
   after reset the sequencer waits in idle until the script writes CTRL.start, which loads the
   loops' shadow copies of N, T, R, H, W and the time-outs; then offset calibration, SS-LMS of
   boost and dLev (each step decided from registered vote counts three ckw after its samples, the
   votes of the next four ckw dropped), calibration again at the trained boost, PRBS7 check, run.
   Training ends settled: once boost has R turns, each code of its last pair is measured over W
   counted ckw and boost keeps the one whose net votes are nearer zero; dLev then adapts alone at
   that boost and ends by the same measurement, so the lane receives the centre of each dither, not
   the code that stepped last (`doc/interfaces.md`, `doc/notes/logic-training-end.md`).
4. The model's noiseless eye at every boost code gives the adapt loss; `model/stateye.py` gives
   the statistical eye at 1e-12 through pyibis-ami's `AMIModel` on AMI_Init's impulse, and the
   margins at the lane's sampling instant about the trained thresholds.
5. As `lane`: the corner's whole transistor deck runs with those codes, and the model's eye is
   taken through AMI_Init's impulse at the lane's own instant (`ami_eye_error`).

## The IBIS-AMI kit

Board and package teams receive three files: `ibis/fujara_rx.ibs`, `ibis/fujara_rx.ami` and
`model/build/libfujara_rx.so` (`make model-lib`). They work from any folder: the fitted tables of
tt, ss, ss_cold and ff (`model/tables/`, written by `make tables` from the model bench's fit at
each corner) are compiled into the library, and the `.ami` parameter `corner` picks one. The
`.ibs` columns typ, min and max are the corners tt, ss and ff for the clamp tables; ss_cold has no
IBIS column; C_comp's min and max hold the smallest and largest values (ff and ss), as IBIS
requires. Every parameter is checked against its declared range and type, and AMI_Init fails with
a message naming a bad one. `trim_e` and `trim_o` move the data slicers' thresholds in GetWave
through the fitted bit weights; with `adapt` True, GetWave runs the RTL's SS-LMS with its end rule
(`vote`, `turns`, `hold` and `window` are T, R, H and W) and Ignore_Bits (110000) covers its
training, which freezes the codes after 42500 to 79000 bits on the shipped tables. `tests/test_ami_kit.py` copies the three files into an empty folder
and loads them from another through pyibis-ami at each corner (`doc/notes/ami-kit.md`).

## The front end and its layout

rx_fe takes the line through a series rppd resistor into a regulated-cascode input: common-gate M1
(180 um) whose gate a booster drives through a 5 pF coupling capacitor, the booster MB (100 um at
L 0.13, 1.5 to 1.9 mA a side from its own diode, 16 to 21 mS) sensing the input node through
2 pF. |1 + A|, A the booster's gain from the input node to M1's gate with its phase, is 3.48 to
3.93 at 1 GHz and 4.6 to 5.3 at 10 MHz on the extracted block, so the input node stays at 0.20 to
0.30 of 1/gm1 from DC to 1 GHz and the technique isolates the pads at the data rate
(`doc/notes/rx_fe-booster-band.md` has the steps to it). A source-degenerated gain stage follows,
loaded by RL in series with an active inductor: a PMOS MA with a 4.2 kohm gate resistor, its gate
shifted 0.13 V by a 30 uA sink, a 96 fF capacitor to vdd and 737 ohm across it, inductive from
its zero at 0.30 to 0.44 GHz up to its pole at 4 to 7 GHz; the resistor across it carries most of
the DC current, so long runs stay linear. A PMOS source follower of 0.9 to 1.0 mA drives the CTLE
with 94 to 125 ohm at 1 GHz. With the input flat to 1 GHz, the active inductor's lift is the
block's 2.2 to 2.3 dB of peaking; the 1 GHz gain is -0.66 to +0.50 dB, short of the architecture's
+3 dB because the trained lane's h0 at ss_cold holds it (`doc/notes/rx_fe-active-inductor.md`).
Figures: `signoff sim signoff/fujara_rx.toml fe_ac --corner C` at the four corners, and the
sign-off run named under Results.

`layout/rx_fe.py` draws it (`make gds`) from the kit's PCells through KLayout's Python, placed and
wired by gdstk in six rows (493.6 x 346.3 um): the input sinks and the common-gate inputs in
common-centroid segments inside a p+ guard ring and an n-well ring, each input on Metal3 between vss
lines over a vss plate, the booster and the coupling capacitors, the gain stage and the follower in
common-centroid segments with C4 beside them, the active inductors and the follower's sources, the
bias on top, every port labelled in the top cell (`doc/img/rx_fe_layout.png`). Each net's route is
drawn explicitly: a table of Metal3 tracks for each channel between rows, the bias nets on their
own Metal4 columns, named links, and vss and vdd on TopMetal1 and TopMetal2 bars and spines; there
is no router. Every path that carries more than 1 mA is sized by the kit's current densities
(SG13G2 Process Specification, Maximum Current Densities), and the script stops if one is short;
the layout note's resistance ledger gives each such path's drop, the worst 18.5 mV. The input sinks
return through their own 6 um strap, on which MN0, the reference they copy, takes its source
(Kelvin). `doc/notes/layout-rx_fe.md` has the floorplan, the routes, the ledger, the nets that set
the bandwidth and the booster, an RC-extracted run of fe_ac at ss against the capacitance-only one
(input bias 6.19 and 6.18 mA a side against 6.29, bandwidth 2.27 against 2.78 GHz, return loss
23.1 against 30.2 dB, compression 0.92 against 0.50 dB) and the failures met. `signoff/rx_fe.toml`
judges the block alone: DRC with the kit's KLayout deck, LVS, extraction and
`fe_bandwidth_extracted`. `signoff/fujara_rx.toml` gives rx_fe its `layout` key, so fe_ac, the
model's fit and the lane simulate the extracted netlist (capacitance only, solved with KLU:
`doc/notes/layout-rx_fe-solver.md`). Its fingers are as wide as each device allows, while every
copy in a mirror keeps its reference's finger (`doc/notes/layout-rx_fe-fingers.md`). MN0's drop
resistor RD0 is rhigh, whose temperature coefficient keeps MN0 saturated with fast devices at 105 C
and 1.14 V (`doc/notes/rx_fe-mirror-hot.md`). A planted layout slip, the last source or drain
strip of every transistor left without its via, must fail LVS.

## Layout of the repository

| path | what |
|---|---|
| `spice/` | one leaf block a file (`rx_fe`, `ctle`, `slicer`, `slicer_err`, `ref_ladder`, `demux4`, `div4`, `clkbuf`, `bias`) and `rx_lane.spice`, which wires them with the floorplan's wire loads |
| `rtl/` | the logic: `rx_gear`, `prbs7_chk`, `offset_cal`, `sslms`, `seq`, `regs`, top `rx_logic` (ports and registers in `doc/interfaces.md`) |
| `model/` | the C++ lane model and IBIS-AMI library, its ctypes wrapper, the `.ami` writer, the statistical eye, `fit.py` with its decks, and `tables/`, the four corners' fitted tables the library ships (with their generator) |
| `tb/` | cocotb benches of the logic, the training driver `train.py` |
| `benches/` | ngspice decks `fe_ac` (with its operating-point script `fe_op.py`), `ctle_ac`, `preamp`, `slicer_tr`, `clk_timing`, `trim` (with its d_cosim wrapper), `channel`; `lane.py`, the model and lane benches; `cal_data.py`, calibration with PRBS7 against the TX idle (review R5) |
| `layout/` | `rx_fe.py`, the front end's layout script, and the plot of its GDS |
| `flow/` | the logic's OpenROAD flow on ihp-sg13g2 (`make flow`) |
| `ibis/` | `fujara_rx.ibs`, the input's IBIS model from transistor sweeps at tt, ss and ff (`make ibis`) |
| `channel/` | the board stripline: RLGC generator, generated netlist, pulse check against S21 |
| `sizing/` | gm/ID, fT and FO4 tables from sg13_lv sweeps (generated, with their generator) |
| `behav/` | behavioural stand-ins used only by the lane script's own tests |
| `signoff/` | the two sign-off configurations (`fujara_rx.toml`, the lane; `rx_fe.toml`, the drawn front end alone), the locked limits copies and `pending` |
| `doc/` | the design-review table `design_review.rst`, `datasheet.md` (generated by `make_datasheet.py`), block interfaces, bench definitions, design-failure notes, plots |
| `tests/` | the project's tests, the logic's test cases (parameter sets, recorded nibbles) and planted faults |
