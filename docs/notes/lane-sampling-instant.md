# Lane: the eye's peak lies 50 to 75 ps after the sampling instant at ss and ss_cold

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

Not fixed yet (slicer_kickback and fujara_rx:spec:sampling_instant in signoff/pending). The fix
belongs in the slicer, not in the bench: cross-coupled neutralisation capacitors (each input to
the opposite input device's drain, about that device's Cgd) cancel the differential part of the
kickback; a small input buffer would remove it at some power.

## Found at the change's review (not yet measured)
The t_d deck in benches/lane.py loads ck0 with two data slicers, where the lane loads it with slicer
E and slicer_err, whose clock pin is heavier (25 / 43 fF against 16 / 24 fF with clk low / high, tt,
from the slicer helper's scratch run). t_d is therefore measured with a lighter ck0 than the lane's,
so the instant the bench assumes may lie a few ps early. The next change to the lane bench puts
slicer_err (with the ladder) in the t_d deck and reruns the lane at every corner before it is judged.
