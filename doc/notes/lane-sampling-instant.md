# Lane: the eye's peak lay 50 to 100 ps after the sampling instant at ss and ss_cold

Seen (lane bench, eye scan at +-300 ps in 25 ps steps around the slicers' instant, review R3):
the eye-height peak lies at -25 ps (tt), +50 ps (ss), +75 ps (ss_cold) and -25 ps (ff) from the
instant bench edge + t_d, against the project's row of 25 ps. The eye at the instant is still
159, 177, 234 and 127 mV, and no bit is in error.

Analysis at ss_cold, from the same PRBS7 deck run twice (benches/lane.py's lane deck):
- clocks running (the lane): eye 234 mV at the instant, rising to 265 mV at +70 ps;
- clocks held still (ckp low, ckn high), same data: eye 259 mV at the instant, flat to within
  2 mV from 0 to +50 ps, so the tphase that the pulse response gives (review R3's formula) is right
  for the undisturbed signal.
The difference is the slicers' kickback: when a StrongARM fires, its input pair's drains fall from
vdd and couple through the gate-drain capacitance onto the CTLE outputs (a few hundred ohms), which
takes 10 to 25 mV off the eye at the instant and skews the eye-versus-phase curve towards later
phases. The pulse run has still clocks, so it carries no kickback.

The slicers now carry neutralising capacitors (doc/notes/slicer-kickback.md).

## The cause that stayed: the eye centre taken at the linear eye's largest
With the neutralised slicers, the t_d deck at the lane's clock loads (review L1, L2) and the trained
codes, ss_cold still put the eye's peak at +100 ps (`signoff sim signoff/fujara_rx.toml lane
--corner ss_cold`, eye 240 mV at the instant, 263 mV at +100 ps). Read from that run's own pulse
response: the linear PRBS7 eye against phase opens from 10072 to 10512 ps, the same opening as the
transient eye's (10087 to 10517 ps), but it is flat on top and its largest value lies at 10202 ps,
near its early edge, where the transient eye's largest lies mid-opening. The instant followed the
largest of a flat curve. The middle of the phases where the linear eye is at least half its
largest lies 90 ps later at ss_cold and 27.5 ps earlier at tt, against the transient peaks at
+100 and -25 ps from the old instants: within 10 ps at both.

**Fix** (benches/lane.py, pulse_run): the eye centre is the middle of the phases where the linear
eye is at least half its largest, searched over +-400 ps of the pulse's peak. The row stays 25 ps.

## Clock load of the t_d deck (review L2)
The t_d deck first loaded ck0 with two data slicers, where the lane loads it with slicer E and
slicer_err, whose clock pin is heavier (25 / 43 fF against 16 / 24 fF with clk low / high, tt).
It now carries slicer E, slicer O, slicer_err with its ladder, div4 and the lane's wires, with the
clocks behind 50 ohm (t_d 111.7 ps at tt against 112.6 ps before, `signoff sim` of the lane bench
at tt with the first-lane codes).

## What stays: the slicers' residual kickback on a flat eye
The sign-off run of commit 875502c (`bash .ci/run` on a clean clone: `signoff run
signoff/fujara_rx.toml`, every corner) put the scan's largest at +50 (tt), +25 (ss), -75 (ss_cold)
and +50 ps (ff). Each scan is flat on top within a few mV, and each has a dip that starts at the
instant itself: 189 / 184 / 189 mV at 0 / +25 / +50 ps (tt), 165 / 155 / 166 (ff), 258 / 250 / 248 /
252 mV at -50 / 0 / +25 / +50 ps (ss_cold). That dip is the slicers' residual kickback (the
neutralised slicer still kicks 3 to 5.5 mV at 100 mV of input, `slicer_tr` kickback_100mv_mv), which
lands on the waveform the scan reads just after the slicer decides; it cannot touch that decision.
The middle of the scan's half-height opening lies within 12.5 ps of the instant at every corner
(+12.5, +12.5, 0, +12.5 ps), and the eye at the instant is within 8 mV of the scan's largest. The
lane prints that middle as `eye_centre_at_ps`; the row still judges the scan's largest, and stays
listed. Attempts so far: the neutralising capacitors, and the eye centre from the half-height
opening; a third would take the kickback at 100 mV of input below 2 mV (an input buffer, at the cost
of power and input capacitance, which is already 12.3 fF at ff against 12).

## With the active inductor and the extracted front end
The sign-off run of commit f5988f6 (`bash .ci/run` on a clean clone, the lane on the extracted
front end) put the scan's largest at 50 (tt), 50 (ss), 25 (ss_cold) and 75 ps (ff) from the
instant, and the middle of the half-height opening at 0, 0, 12.5 and 0 ps: the instant sits on
the opening's middle, and the row still judges the scan's largest. No third attempt was made.

## Third attempt: neutralisation that tracks the input devices' Cgd (not kept)
Tried: in the data slicer and in slicer_err's data pair, the MIM neutralising capacitors XD1/XD2
gave way to cross-coupled dummies of the input device, as the textbook neutralised StrongARM has
them: an sg13_lv NMOS of 1 um fingers, gate on the input, drain and source on the opposite
integration node, body on vss. While that node is high its channel is off and it couples through
its overlap alone (twice the device's drain-side overlap, since both ends sit on the node); once
the node falls below the gate by a threshold its channel forms, as the input device's own channel
moves towards its drain in triode, so it follows the input device's Cgd over corners and bias,
where the MIM is one fixed value. Sized for the 100 mV kickback below 2 mV: 4 um (two thirds of the
6 um input device); half width (3 um) still left 2.66 mV at tt (scratch deck: slicer_tr's
clock-to-q, kickback and input-capacitance sections alone).

Runs: `signoff sim signoff/fujara_rx.toml slicer_tr --corner C` with the dummies, against the same
bench with the MIM:

| corner | kickback_100mv_mv | kickback_mv | cin_ff | tcq_2mv_ps | trim_range_min_mv |
|---|---|---|---|---|---|
| tt | 4.01 -> 1.12 | 1.24 -> 0.85 | 11.87 -> 16.28 | 224 -> 224 | 45.1 -> 43.8 |
| ss_cold | 2.99 -> 0.58 | 0.83 -> 0.72 | 11.75 -> 15.79 | 423 -> 472 | 40.6 -> 40.0 |
| ff | 5.45 -> 1.82 | 1.98 -> 1.03 | 12.29 -> 17.30 | 161 -> 160 | 48.3 -> 47.3 |

The kickback falls below 2 mV at all three corners, but the input capacitance misses its 12 fF
row by 4 to 5 fF, the 2 mV decision at ss_cold misses 430 ps, and the trim's smaller side at
ss_cold falls under 40.5 mV (the integration nodes carry 4 um more gate and the common-mode dip
changes). Not kept; the MIM stays. The lane was not run on it.

Why the kickback cannot go below 2 mV inside the 12 fF row with this core:
- The residual with the MIM is under-neutralisation. At the instant (30 to 45 ps after the
  clock's mid-rise) the integration nodes have already fallen far: dp 0.60 V and dn 0.81 V at tt
  with 100 mV in (scratch deck, waveform at the instant), so the winning input device is entering
  triode and its effective gate-drain coupling is about twice its overlap. Two smallest MIMs a side
  (about 4.2 fF) take the 100 mV kickback at tt to 0.82 mV (from 4.01), but the input capacitance
  to 13.9 fF.
- slicer_cin is read in the evaluation state, where both integration nodes sit at 0 V: there
  every neutralising element counts in full. A MIM costs its own value (2.1 fF); a MOS dummy's
  channel is fully on there (about 1.6 fF a um), so per fF of input capacitance the dummy
  neutralises less than the MIM does. The 6 um input device alone is 9.7 fF at tt (about 9.9 at
  ff), which leaves 2.1 to 2.3 fF for any neutraliser: one smallest MIM, the present design.
- A 5 um input pair with one 1.5 x 1.5 um MIM fits both (cin 11.7 / 11.8 / 11.9 fF, 100 mV
  kickback 0.47 / 1.92 / 1.41 mV at tt / ss_cold / ff, scratch deck), but at ss_cold its 2 mV
  decision did not resolve inside the 500 ps clock-high window; the 6 um pair's is already 423 ps
  against 430.
So with this StrongARM the kickback at 100 mV and the input capacitance trade against each
other through the input device's size, and the decision time at ss_cold holds that size at 6 um.
Best figures stand: the MIM's 4.0 / 3.0 / 5.5 mV at 100 mV (tt / ss_cold / ff), the eye scan's
largest 50 / 50 / 25 / 75 ps from the instant. What is left: a faster latch at ss_cold (so the
input pair can shrink to 5 um and carry a 3.5 fF neutraliser), or an input buffer at the cost of
power and common-mode room.

## The rows judge the opening's middle (D11)
The scan's largest point says little on a top flat within 3 to 6 mV over 75 ps. Row
sampling_instant now judges the middle of the scan's half-height opening against the instant
(`centre_offset_ps`, at most 25 ps, as review R3 meant), and row lane_eye_at_instant holds the eye
at the instant at 97 % of the scan's largest or more (`eye_at_instant_pct`), so a slope under a
flat top still shows. `signoff sim signoff/fujara_rx.toml lane --corner C` with the trained codes
(3/27, 3/26, 3/39, 3/25 at tt, ss, ss_cold, ff): the middle lies 0 ps from the instant at every
corner; the eye at the instant is 98.9, 98.7, 99.0 and 99.9 % of the scan's largest, which lies
50, 25, 25 and 25 ps away.
