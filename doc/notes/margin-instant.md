# Margins and the model's eye were taken at the model's best phase, not at the lane's instant

Seen (review of the built lane, B7 and B8), in the clean-clone sign-off run of 23583e7
(`signoff run signoff/fujara_rx.toml`, tt / ss / ss_cold / ff):
- `ami_eye_error` put the model's eye at its own best phase (`fujara_model_eye_mv`, lane.cpp)
  against the lane's eye at the lane's instant: 9.55 / 15.60 / 10.25 / 3.40 %. Two instants.
- `margin_1e12` was the whole 1e-12 opening at the best phase with a free threshold: 219.2 / 200.2
  / 333.6 / 203.1 mV, larger than the noiseless transistor eye at tt and ss (214.3, 186.8 mV).
- `timing_margin` was the whole width at 1e-12 at 0 mV: 0.83 / 0.81 / 0.84 / 0.83 UI.
Neither margin said how far the trained slicer sits from an error: the threshold was free, the
phase was the best one, and the width counted both sides.

## The lane's instant
The lane's slicers sample at bench edge + t_d = T0 + t_lat + k ns: the bench sets
tphase = T0 + t_lat - t_d, so t_d drops out, and t_lat is `eye_centre` on the lane's pulse
response (a +1 bit on a 0 V baseline, clocks still): the middle of the phases, within 400 ps of the
pulse's peak in 5 ps steps, where the linear PRBS7 eye is at least half its largest
(doc/notes/lane-sampling-instant.md). Both time axes below run from the transmitted bit's first
50 % point (T0 in the lane; half the 75 ps ramp on the model's pulse).

Four ways to put that instant on the model's pulse (AMI_Init's impulse through pyibis-ami, one
bench TX bit convolved on it), all printed by the lane bench:
- aligned: the lane's latency plus the shift that best matches the model's pulse to the lane's
  (normalised cross-correlation, -1 to +3 UI about the lane's peak, 0.5 ps steps). It compares the
  main cursor and its neighbours whole, so it is the reference for the others;
- latency: the lane's latency itself;
- rule: `eye_centre` on the model's own pulse;
- peak: the lane's instant less its pulse's peak, added to the model's pulse's peak.

| corner | lane latency | aligned (shift) | latency | rule | peak | model eye: aligned / latency / rule / peak (mV) |
|---|---|---|---|---|---|---|
| tt | 10341.6 | 10341.6 (0.0) | +0.0 | +0.9 | +7.8 | 233.8 / 233.8 / 233.6 / 233.0 |
| ss | 10363.8 | 10365.3 (+1.5) | -1.5 | +4.55 | -0.3 | 212.0 / 212.4 / 210.8 / 212.0 |
| ss_cold | 10359.1 | 10357.6 (-1.5) | +1.5 | +3.2 | +7.6 | 348.9 / 348.5 / 348.2 / 347.2 |
| ff | 10311.6 | 10309.1 (-2.5) | +2.5 | -2.1 | +12.1 | 217.6 / 217.5 / 217.6 / 217.1 |

(ps after the bit, the last three columns from the aligned placement;
`signoff sim signoff/fujara_rx.toml lane --corner C` for each corner.)

By these numbers:
- the model's delay is the transistors' to within 2.5 ps (the shift), so the lane's latency lands
  on the model's pulse where the alignment puts it;
- the rule on the model's own pulse lands within 4.6 ps of the lane's instant;
- the peaks are the wrong thing to align: each pulse's top is flat within a few mV over tens of ps,
  so its largest sample wanders (12 ps at ff) where the whole pulse does not.
The model's eye moves by at most 0.8 % between the aligned, latency and rule placements (ss).

So `ami_eye_error` (bench `lane`) takes the model's eye at the aligned placement: the lane's own
instant. The model bench runs no transistor lane and has no lane pulse to align to: its instant is
the lane's rule on the model's pulse (`model_instant_ps`), which the table shows within 4.6 ps of
the lane's, and the margins and its `model_eye_mv` are taken there.

## The margins
Both at that instant, on the same statistical eye (Gaussian noise from the transistor .noise at
the corner, Gaussian clock jitter 2 ps rms, stated), with one criterion: a threshold and phase pass
when neither a one nor a zero is misread with a probability above 1e-12.
- `vmargin_1e12_mv`: the smaller distance, over slicers E and O, from each slicer's trained
  threshold (slicer_thr0 plus the fitted signed weights of its trained trim bits, the model's
  `fujara_model_threshold_mv`) to the 1e-12 edges, less 12 mV. The 12 mV is the specification's
  bound on the offset after trim (row trim_offset_after): the model's slicers carry no mismatch,
  so their trained thresholds hold only the trim's quantisation (-0.7 to -2.1 mV), and the model
  bench shares no result with the trim bench, whose 30 samples measure the real residual; the
  bound is the worst that a passing sign-off admits.
- `hmargin_1e12_ui`: the smaller half-opening, early or late, about the instant at each slicer's
  trained threshold, over both slicers; no offset is subtracted.

The eye about 0 V is not symmetric: at tt the 1e-12 edges at the instant lie at +104.5 and
-113.7 mV, so the ones' side sets the margin at every corner.

## Figures
`signoff sim signoff/fujara_rx.toml model --corner C` at tt and ss_cold (rows margin_1e12 and
timing_margin met there), and the model part of `signoff sim signoff/fujara_rx.toml lane --corner C`
at every corner (the same script, the same figures):

| corner | boost | vmargin_1e12_mv (before the 12 mV) | hmargin_1e12_ui (early / late) | old: whole opening, whole width |
|---|---|---|---|---|
| tt | 4 | 94.6 (106.6) | 0.410 (0.422 / 0.410) | 219.3 mV, 0.828 UI |
| ss | 5 | 83.0 (95.0) | 0.398 (0.406 / 0.398) | 200.2 mV, 0.809 UI |
| ss_cold | 4 | 148.2 (160.2) | 0.418 (0.418 / 0.418) | 333.6 mV, 0.840 UI |
| ff | 4 | 85.8 (97.8) | 0.414 (0.414 / 0.414) | 203.1 mV, 0.828 UI |

`signoff sim signoff/fujara_rx.toml lane --corner C`:

| corner | eye_height_mv | model eye, aligned | ami_eye_error_pct | unjudged: at the rule, at the best phase |
|---|---|---|---|---|
| tt | 214.3 | 233.8 | 9.08 | 8.99 %, 9.55 % |
| ss | 186.8 | 212.0 | 13.52 | 12.85 %, 15.60 % |
| ss_cold | 317.1 | 348.9 | 10.02 | 9.78 %, 10.25 % |
| ff | 210.6 | 217.6 | 3.29 | 3.31 %, 3.40 % |

The row holds at 20 % at every corner. Most of the error is the fit, not the instant: at tt the
lane's own pulse gives a linear eye of 221.4 mV at its instant (`linear_eye_mv`) against the
model's 233.8 mV (5.6 %), and the transient eye is 214.3 mV, 3.2 % under the lane's linear one,
from what superposition leaves out (the slicers' kickback among it). At ss, trained code 5, the
model's eye at its best phase is 215.9 mV against 212.0 mV at the lane's instant, so the old
comparison moved most there (15.60 to 13.52 %).
