# ctle: 1 GHz gain highest at ss_cold, lowest at ff

Cause: each stage's tail current is set by the CMFB to (vdd - Vref)/RL, so gm RL and gm Rs
hold over the rppd corners, but the degeneration zero 1/(Rs Cs) moves with R and MIM together
(+21 % RC at wcs, -19 % at bcs), and gm/ID rises when cold. At code 7 the peaking is 14.0 dB at
ss_cold, 13.5 at ss and 11.0 at ff; the 1 GHz gain 7.6, 5.4, 4.9 (tt) and 3.7 dB (ff). With
Cs 700 fF (first cut) the gain was 10.5 dB at ss_cold and 6.8 at ff.

Fix (partial): Cs 520 fF with the bank rescaled, which moves every corner down about 3 dB
and keeps the peaking rows with 1.5 dB margin at ss. The ss_cold-to-ff spread (3.9 dB at code 7)
remains: it is the RC corner, not a bias choice. The lane should see it through the
boost loop's choice of code (ff wants a higher code than ss_cold for the same channel).
