# fujara-rx

fujara-rx is a receiver slice for a processor's host link on IHP SG13G2 1.2 V CMOS: a 2 GBd NRZ
lane from the pad to 16-bit words at 125 MHz, with a regulated-cascode front end, a CTLE, half-rate
StrongARM slicers with offset trim, an error slicer on a reference ladder and 1:4 demultiplexers.
It is product IP: hand-written SPICE subcircuits on the kit's sg13_lv transistors and passives,
plain ngspice benches, and (in later issues) SystemVerilog training logic, an IBIS-AMI model and the
drawn front end. No compliance with any standard is claimed.

Sign-off is the machine's `signoff` command, a tool this project needs (it is not part of the
repository). **Only a run whose last line is `SIGNOFF PASS` is signed off**; today's runs end
`SIGNOFF OPEN`, with every unmet row and every unbuilt part of the brief listed in
`signoff/pending`.

```
 bench TX ─ 200 fF ─ 100 nF ─ stripline 14 dB @ 1 GHz ─ 200 fF ─┐ padp/padn
 PRBS7, 2×50 Ω, 1.6 Vppd EMF, 60 ps edges                        ▼
 ┌rx_lane───────────────────────────────────────────────────────────────────────────┐
 │ rx_fe: rppd series R → RGC (level-shifted booster) → gain stage → follower        │
 │   ═ AC coupling ═> ctle (cal mute, 2 stages, b[2:0], CMFB) ─┬→ slicer E (ck0)     │
 │                                                             ├→ slicer O (ck180)   │
 │                              ref_ladder(l[5:0]) ────────────└→ slicer_err (ck0)   │
 │   slicer → demux4 (shift mid-window on ck180d / ck0d, word on ckw↓) → de, do, ee  │
 │ clkbuf(ckp,ckn → ck0,ck180,ck0d,ck180d)  div4(ck180 → ckw 250 MHz)  bias(iref)    │
 └──────────────────────────────────────────────────────────────────────────────────┘
```

## Results

Each figure names the run that made it. "lane" figures come from `make lane CORNER=…`, which runs
`signoff sim signoff/fujara_rx.toml lane --corner …`; block figures from
`signoff sim signoff/fujara_rx.toml BENCH --corner …`; the whole table from `make test`
(`signoff run signoff/fujara_rx.toml`). All from transistors (schematic netlists: the front end is
not drawn yet, so the rows marked "extracted" in the specification run on its schematic).

Run: `bash .ci/run` (that is, `make test`: `signoff run signoff/fujara_rx.toml`) on a clean clone of
commit 54e1b0b, 2026-12-20, every bench at every corner it names. Verdict: SIGNOFF OPEN (every miss is
in `signoff/pending`); the planted fault `slicer_e_stuck_low` was caught; the run took 38 minutes on
8 cores. The lane ran at boost code 5, dLev code 21 and trims 16, fixed in
`benches/lane.py` until the logic trains them.

| row (limit) | tt | ss | ss_cold | ff | status |
|---|---|---|---|---|---|
| lane_errors, PRBS7 errors (0) | 0 | 0 | 0 | 0 | met |
| lane_bits, bits compared (>= 127) | 152 | 152 | 152 | 152 | met |
| eye_height at the slicer inputs (>= 80 mVppd) | 159.4 | 176.7 | 234.4 | 127.2 | met |
| energy_per_bit (<= 20 pJ, tt) | 12.70 | (11.21) | (10.65) | (14.49) | met |
| ami_eye_error (<= 20 %) | - | - | - | - | pending: no model yet |
| fe_bandwidth (>= 1.4 GHz, ss and ss_cold; schematic) | | 1.76 | 2.21 | | met on the schematic |
| return_loss to 1 GHz (>= 10 dB; schematic) | 18.1 | 15.8 | 16.6 | 21.3 | met on the schematic |
| ctle_peak_high, code 7 (>= 12 dB, slow corners) | | 13.52 | 14.01 | | met |
| ctle_peak_low, code 0 (<= 4 dB, slow corners) | | 2.55 | 2.72 | | met |
| trim_offset_after (<= 12 mV, 30 samples) | - | | | | pending: no trim bench yet |
| channel_loss at 1 GHz (13.7 to 14.3 dB) | 14.05 | | | | met |
| channel_pulse against FFT of S21 (<= 5 %) | 0.34 | | | | met |
| adapt_eye_loss, ibis_ccomp, ibis_iv, logic_*, flow_* | - | - | - | - | pending: not built yet |
| fe_headroom, least vds - vdsat (>= 50 mV) | 100 | 73 | 104 | 118 | met |
| fe_m1_min_current at +-5 mA (>= 1 mA) | 1.82 | 1.80 | 1.42 | 1.84 | met |
| fe_compression at +-5 mA per side (<= 1 dB) | 0.44 | 0.66 | 0.66 | 0.39 | met |
| ctle_headroom (>= 50 mV) | 113 | 92 | 116 | 142 | met |
| ctle output CM (0.8 to 0.9 V) | 0.850 | 0.807 | 0.808 | 0.892 | met |
| ctle_mute residual with cal = 1 (<= 1 mV) | 0.003 | 0.004 | 0.005 | 0.002 | met |
| slicer clock-to-q, 20 mV (<= 300 ps) | 175 | 241 | 263 | 132 | met |
| slicer clock-to-q, 2 mV (<= 430 ps, slow corners) | | 354 | 409 | | met |
| demux setup / hold, least of every flop (>= 150 ps) | 269 / 190 | 240 / 194 | 211 / 232 | 283 / 188 | met |
| demux bit order errors (0) | 0 | 0 | 0 | 0 | met |
| sampling instant to eye peak (<= 25 ps) | 25 | 50 | 75 | 25 | missed at ss, ss_cold (pending) |

Printed by the lane bench at the same run (`build/signoff/fujara_rx/spec/lane/CORNER/command.log`):

| figure | tt | ss | ss_cold | ff |
|---|---|---|---|---|
| t_d, clock edge to sampling instant (ps) | 112.6 | 155.0 | 163.2 | 82.5 |
| pad-to-slicer gain at 1 GHz (dB; architecture window +6 to +10, missed) | 1.44 | 1.44 | 4.78 | 0.75 |
| main cursor h0 (mV; window 100 to 250) | 125.8 | 129.5 | 174.0 | 117.7 |
| lane power (mW): rx_fe / ctle / slicers + ladder / demux + div4 / clkbuf / bias + iref | 19.06 / 4.44 / 0.34 / 0.53 / 0.73 / 0.30 | 17.11 / 3.64 / 0.30 / 0.48 / 0.61 / 0.28 | 15.94 / 3.69 / 0.30 / 0.50 / 0.58 / 0.28 | 21.36 / 5.42 / 0.39 / 0.60 / 0.89 / 0.33 |

Plots: `docs/img/channel_loss.png` (made by `make channel`), `docs/img/eye_tt.png` and
`docs/img/eye_ss_cold.png` (slicer-input eyes and the eye-height scan of the run above, by
`benches/plot_eye.py`).

## Use

On a fresh machine with the kit under `$PDK_ROOT` and `signoff`, `ngspice` and Python 3 on the path:

    make lane CORNER=tt     # PRBS7 through the channel and the whole transistor lane (tt ss ss_cold ff)
    make test               # the project's tests, the whole sign-off, then signoff/pending

`make lane` prints bits sent, bits compared, errors, the eye height, energy per bit, t_d, tphase,
the 1 GHz gain and h0, then signoff's verdict on each lane row, and exits non-zero while a lane row
is unmet or unmeasured: today `ami_eye_error`, which waits for the model (`make lane CORNER=tt`,
run 2026-12-20: 190 bits sent, 152 compared, 0 errors, eye 159.4 mVppd, 12.70 pJ/bit).
Each makes the Python environment (`.venv`, with numpy, scipy, scikit-rf, matplotlib and pytest) on
first use. `make sizing` and `make channel` regenerate the sizing tables and the channel netlist.
`make trim`, `make eye`, `make ami`, `make layout` and `make datasheet` are not built yet and say so.

## Layout of the repository

| path | what |
|---|---|
| `spice/` | one leaf block a file (`rx_fe`, `ctle`, `slicer`, `slicer_err`, `ref_ladder`, `demux4`, `div4`, `clkbuf`, `bias`) and `rx_lane.spice`, which wires them with the floorplan's wire loads |
| `benches/` | ngspice decks `fe_ac`, `ctle_ac`, `slicer_tr`, `clk_timing`, `channel`; `lane.py`, the lane bench |
| `channel/` | the board stripline: RLGC generator, generated netlist, pulse check against S21 |
| `sizing/` | gm/ID, fT and FO4 tables from sg13_lv sweeps (generated, with their generator) |
| `behav/` | behavioural stand-ins used only by the lane script's own tests |
| `signoff/` | the sign-off configuration, the locked limits copy and `pending` |
| `docs/` | block interfaces, the design-review table, design-failure notes, plots |
| `tests/` | the project's tests and planted faults |
