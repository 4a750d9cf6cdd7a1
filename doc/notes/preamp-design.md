# Preamp: how it is built and why

`spice/preamp.spice`, the input stage of each slicer: a pseudo-differential NMOS pair loaded by rppd,
DC-coupled to the CTLE's output, its sources to rppd tails that meet at a node vb which
the CMFB pulls down through an NMOS in triode, so that the loads drop vdd - 0.7083 vdd:
the output CM sits at the CTLE's (the slicers' trim strings are centred there).

Why not a current-source tail (V1): at ss_cold the input CM is 0.8075 V and the pair's VGS
about 0.7 V at the current the bandwidth needs, so the sources sit near 0.11 V; a saturated
tail needs as much and more on the losing side at 300 mV. A resistor needs no headroom: the
tails take the sources' 0.1 V (ss_cold) to 0.27 V (ff), and the CMFB takes up the difference
at vb (the triode device is never starved).
Gain = RLd / (RT + 1/gm), RLd = RL || RSH/2 the differential load: rppd over rppd with the
pair's 1/gm beside RT; the current follows (vdd - Vcm)/RL, so gm holds too. Preamp bench
(`signoff sim signoff/fujara_rx.toml preamp --corner C`, the pair at 6 x 0.18 um), slicers as
loads: 1.11 (tt), 1.02 (ss), 1.18 (ss_cold), 1.19 (ff) at 1 GHz; bandwidth 3.26 / 3.06 / 3.05 /
3.46 GHz; input 10.6 / 9.9 / 10.4 / 11.3 fF a side; compression at +-300 mV in 0.54 to 0.68 dB.
With the trim pair taking a quarter of the loads' current and the longer pair, the gain at ss
sits near the row's 1.0 (it was 1.24 with 7 x 0.13 um and no trim pair, and 1.00 at 6 x 0.2 um):
more gain needs a larger load drop, which the output common mode fixes.
The pair conducts on either side to +-300 mV in: each half is a degenerated device, not a
steered tail.

## Sizes and their reasons
- XMB: 20 uA from the bias block, 2.5 uA/um at L 0.5 like the bias block's mirrors.
- XM1, XM2: 6 um at L 0.18 um (ng 6, 1 um fingers), lengthened from 7 x 0.13 um for matching
  (design review D5; doc/notes/trim-offset-sources.md): at 7 x 0.2 um the input read 12.9 fF and
  the band 2.98 GHz at ss_cold, at 6 x 0.2 um 11.2 fF and 3.07 GHz (`signoff sim
  signoff/fujara_rx.toml preamp --corner ss_cold`), but the gain at ss 1.00 against the row's 1.0
  and slicer_tr's input 12.04 fF at ff against 12; at 6 x 0.18 um 1.015 at ss and 11.3 fF at ff
  (preamp bench), for 5 % more of the pair's share of the offset. The drains are crossed so that
  outp follows inp.
- XT1, XT2, XRTtp, XRTtn: the trim pair, two of the pair's fingers (L 0.18 as the pair) with 3 x RT of tail each to the
  same vb, so each trim half is a third of an input half at the same current density; their gates
  are the slicer's switched-capacitor DAC's held outputs (doc/notes/slicer-trim-sc.md). The error
  slicer's two preamps tie them to their own inputs, so the pair stays matched.
- XRTp, XRTn: 500 ohm each (w 2: 260 ohm/sq, 35 ohm of heads).
- XCD: 20 fF across the sources (2 RT C: 8 GHz) holds the band against the slicer's 10 um pair
  (2.86 GHz at ss_cold without it, 3.14 with it); 40 fF gave 4.4 GHz, but the lift drew the trained
  boost two codes above the best eye's (adapt loss 15.5 % at ss_cold).
- XMV: the CMFB's triode device, 30 um, its gate near vdd at ss_cold (the pair's VGS).
- XRLp, XRLn: 2 kohm (w 1, l 7.42): 0.15 to 0.22 mA a side for 0.29 vdd of drop.
- XRS1, XRS2, XRS3: the 2 x 20 kohm shunt sets the gain near 1.35 (RLd 1.82 kohm); its midpoint,
  with 40 kohm to vss, senses 0.8 of the output CM at cms.
- XRR1, XRR2, XCR: the reference at 0.8 x 0.7083 vdd, so that the sensed CM and the reference sit at
  0.57 vdd and the amplifier's inputs keep their drains in saturation (at 0.7083 vdd the
  reference-side input had 3 mV at tt and -36 mV at ff); 10 uA, 96 fF.
- The CMFB amplifier: a 5-transistor OTA on a 10 uA tail. NMOS inputs at L 2 in weak inversion
  (0.6 uA/um); the PMOS mirror at L 1, 16 um (0.3 uA/um) keeps the inputs' drains high (at 4 um,
  L 2 they fell to 72 mV at ss: 31 mV of CM error). Loop: cms up, cmo up, vb down, more current,
  cms down. Its dominant pole is 150 fF on cmo.
