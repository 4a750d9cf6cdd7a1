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

The slicers now carry neutralising capacitors (docs/notes/slicer-kickback.md).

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
