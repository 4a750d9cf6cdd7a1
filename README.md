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
the pins, the registers and every figure of the last complete sign-off run (see `signoff/pending`, datasheet).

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

Run: `bash .ci/run` (that is, `make test`) on a clean clone of commit 8be5b6c, 2026-12-23, with an
empty HOME, every bench at every corner it names; the trim bench over 30 fixed-seed mismatch
samples at tt. 75 pytest tests passed. `rx_fe`: SIGNOFF PASS (the drawn front end alone: DRC 0
errors with the kit's KLayout deck, LVS match, extraction, `fe_bandwidth_extracted`, its layout
fault caught by LVS). `fujara_rx`: SIGNOFF OPEN, **not signed off**: 69 of 75 spec items passed,
every miss is listed in `signoff/pending`, and the four planted faults were caught. All figures
are from transistors; the front end is its extracted layout (capacitance only) in every bench, the
other blocks are schematics. The lane ran with the codes the logic (`rtl/`) trained on the model
fitted at the same corner. A clean-clone `bash .ci/run` of 4b860ae (2026-12-24, empty HOME, 8
cores), which adds cal_data's two transients side by side and the documents of the IBIS kit, gave
every figure of this table and of the datasheet's results again, the same verdicts and pending
list, and the lock compared and passed: 104.3 minutes wall, the spec check 67.9 and the faults
32.2 (its CPU time was not measured).

| row (limit) | tt | ss | ss_cold | ff | status |
|---|---|---|---|---|---|
| lane_errors: PRBS7 errors, extracted front end (0) | 0 | 0 | 0 | 0 | met |
| lane_bits, bits compared (>= 127) | 144 | 144 | 144 | 144 | met |
| eye_height at the slicer inputs (>= 80 mVppd) | 220.0 | 260.6 | 373.4 | 241.1 | met |
| energy_per_bit (<= 20 pJ, tt) | 16.51 | | | | met |
| ami_eye_error (<= 20 %) | 6.97 | 4.20 | 4.15 | 2.25 | met |
| adapt_eye_loss (<= 15 %) | 12.16 | 0 | 1.12 | 7.15 | met |
| margin_1e12, stretch (>= 20 mV) | 94.1 | 109.7 | 167.7 | 102.5 | met |
| timing_margin, stretch (>= 0.3 UI) | 0.41 | 0.41 | 0.43 | 0.42 | met |
| trim_offset_after, 30 samples (<= 12 mV) | 5 (worst) | | | | met |
| trim_offset_before, 30 samples (reported) | 23 (worst) | | | | reported |
| fe_bandwidth, extracted (>= 1.4 GHz, slow corners) | | 2.78 | 3.07 | | met |
| return_loss to 1 GHz, extracted (>= 10 dB) | 32.9 | 30.2 | 35.1 | 23.6 | met |
| ctle_peak_high, code 7 (>= 12 dB, slow corners) | | 13.19 | 13.93 | | met |
| ctle_peak_low, code 0 (<= 4 dB, slow corners) | | 2.33 | 2.65 | | met |
| channel_loss at 1 GHz (13.7 to 14.3 dB), channel_pulse (<= 5 %) | 14.05, 0.34 | | | | met |
| ibis_ccomp (<= 10 %), ibis_iv (<= 5 %), tt / ss / ff | 0.095, 0.018 | 0.104, 0.017 | | 4.209, 0.019 | met |
| logic_failures (0), logic_tests (>= 6) | 0, 15 | | | | met |
| flow_setup_slack, flow_hold_slack (>= 0 ns), flow_drc (0) | 0.129, 0.123, 0 | | | | met |

The data slicers' switched-capacitor trim, from the same run (slicer_tr): half span 46.0 / 43.0 /
43.0 / 48.4 mV, smaller side 44.6 / 41.8 / 41.8 / 46.9 mV (rows 40.5 to 49.5), largest step 2.97 /
2.80 / 2.79 / 3.13 mV (row 3.2), monotonic, the preamp's input 10.64 / 10.01 / 10.51 / 11.36 fF
(row 12), the decision at 2 mV 328 and 420 ps at ss and ss_cold (row 430). The trim bench over 30
samples, offset_cal at settle 3: offset after trim 1 to 5 mV; sigma before trim 12.57 (E) and 10.26 mV (O) against 10 and
the decision memory 2 to 3 mV against 2 (pending). The preamp: gain at 1 GHz 1.11 / 1.02 / 1.18 /
1.19, band 3.26 / 3.06 / 3.05 / 3.46 GHz. clk_timing, the slicers behind their preamps: setup at
least 206 ps, hold at least 181.7 ps, 0 order errors.

The lane at tt and ss in the same run: 0 errors on 144 bits, eye 220.0 and 260.6 mVppd, energy
16.51 pJ a bit at tt (14.20 at ss), ami_eye_error 6.97 and 4.20 %, CM dip 2.00 and 1.83 mV,
trained codes (boost / dLev) 4 / 23 and 3 / 26.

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
lane's own instant, carried onto the model's pulse by the shift that best matches the two pulses;
the model's channel is the transistor chain's own pad response (the pads loaded by rx_fe itself),
not the `.ibs`'s C_comp and clamp tables.

Training ends settled: boost is frozen at the centre of its dither and dLev then adapts alone and
keeps the code of its last pair nearer half the ones above it (`doc/notes/logic-training-end.md`).
In the clean-clone run, at ss_cold and ff: trained codes (boost / dLev) 3 / 39 and 3 / 25, trims
16 / 15 and 15 / 15; h0 216.0 and 152.3 mV (row 100 to 250), the largest one 248.9 and 182.4 mV
(row 300); 47.5 and 50.0 % of the even ones above the trained dLev (rows 35 to 65 %), 8.4 and 9.4
points from the model's share at the same codes (row 15); the middle of the half-height opening
0 ps from the instant (row 25 ps), the eye at the instant 98.9 and 99.8 % of the scan's largest
(row 97 %); energy 14.14 and 19.07 pJ a bit (the row is set at tt). The CTLE output's
common-mode dip at the instants is 5.71 mV at ss_cold against 5 and 1.15 mV at ff (row
lane_cm_dip, pending: O's instants carry the tail of the kick that slicer E and the error slicer
give together). The adapt loss is 12.2 % at tt, within the row's 15 but above the plan's 5 % aim,
and 7.1 % at ff. The front end's own rows at every corner, extracted: |1 + A| at 1 GHz 3.48 and
3.83 at ss and ss_cold (row fe_booster_1ghz, >= 3), the follower's Zout at 1 GHz 108.4 / 124.7 /
103.1 / 94.3 ohm (row fe_zout_1ghz, <= 150), headroom, M1's least current and compression met. The
IBIS file's C_comp is 49.81 / 45.45 / 49.81 fF (typ / min / max, by value, as IBIS requires);
against fresh transistor runs 0.095 / 0.104 / 4.21 % (tt / ss / ff). The decks whose figures
rshunt at 1 Gohm moved now set 100 Gohm themselves (fe_ac, ibis, slicer_tr, trim); the lane and
the model's decks keep 1 Gohm for their operating points, which holds the front end's booster
bias about 7 mV low in them (`doc/notes/rshunt-rgc-bias.md`). The project's own rows (the design
review's findings) are in the datasheet; the measured misses are pending with their causes: the
offset spread before trim, the decision memory, the preamp's reverse isolation over the cycle
(4.62 mV differential and 7.98 mV common mode at ff against 2 and 5) and the CM dip at ss_cold.

The logic, routed by the kit's stock OpenROAD flow (`make flow`): 8,225 cells on a die of 221,728
um2, setup slack +0.129 ns at the slow Liberty and +0.496 ns at the fast, hold +0.207 and +0.123
ns, with the 5 % derate; 0 router violations and 0 DRC errors with the kit's KLayout deck
(`doc/notes/flow-rx_logic.md`). The flow took 35.5 minutes beside the other benches in the clean-clone
run of 8be5b6c (52.8 CPU minutes in that of 61c1a5d).

Bench cost in that run (wall minutes a run, from each run folder's first and last file, one core
each unless named; 8 cores, every bench sharing them): lane 42 at each corner; trim 5.1 to 10.1 a
sample (30 samples); model 10.0 to 12.3 (two ngspice runs at a time); flow 35.5; slicer_tr 13.3 to
17.1; cal_data 12.4 and 12.7; clk_timing 3.8 to 4.9; fe_ac 1.8 to 3.8; preamp 2.8 to 4.0; ctle_ac
1.8 to 3.4; logic 2.9; ibis 0.3; channel 0.3. The whole CI took 116.2 minutes on 8 cores and 740
CPU minutes (`/usr/bin/time bash .ci/run`: 44,098 s user, 307 s system), exit 0: 4.6 minutes
before fujara_rx's run, its spec check 80.5, its faults 31 (each fault two corners at a time, the
slicer_tr runs of slicer_trim_bits_swapped the longest). That is 86 minutes over the
architecture's 30 and 3.7 times the 200 CPU minutes that keep a 2-core machine within 120; the cuts
made and those still to make are in `doc/notes/ci-bench-cost.md` and `signoff/pending` (ci_time).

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
tt, ss, ss_cold and ff (`model/tables/`, written by `make tables` from the model bench's fit at each
corner) are compiled into the library, and the `.ami` parameter `corner` picks one. The `.ibs`
columns typ, min and max are the corners tt, ss and ff for the clamp tables; ss_cold has no IBIS
column; C_comp's min and max hold the smallest and largest values (ss and tt), as IBIS requires. The
series rppd and the RGC input terminate the pads at about 100 ohm differential in band (row
return_loss: at least 23.6 dB from 10 MHz to 1 GHz at every corner), but the clamp tables hold the
pin's DC current, and with the booster AC-coupled their slope at the pad's own level is 60.1 / 65.6
/ 55.1 ohm a side (typ / min / max, as read from the file), 120 / 131 / 110 ohm differential: a
channel built on C_comp and the tables carries more signal at the pads than the die has, and
`ami_eye_error` is taken on the transistor chain's own pad response, not through the `.ibs`. Every
parameter is checked against its declared range and type, and AMI_Init fails with a message naming a
bad one. `trim_e` and `trim_o` move the data slicers' thresholds in GetWave through the fitted bit
weights; with `adapt` True, GetWave runs the RTL's SS-LMS with its end rule (`vote`, `turns`, `hold`
and `window` are T, R, H and W) and Ignore_Bits (110000) covers its training, which freezes the
codes after 42500 to 79000 bits on the shipped tables. `tests/test_ami_kit.py` copies the three
files into an empty folder and loads them from another through pyibis-ami at each corner
(`doc/notes/ami-kit.md`).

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
