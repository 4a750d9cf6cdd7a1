# slicer_cin: the CTLE output now sees the preamp's input, 14 to 16 fF a side

**Failure.** With the preamps in front (B15), the row `slicer_cin` reads the capacitance the
data slicer's path puts on the CTLE output: preamp E's input, per side, driven differentially
(+-0.5 V .ac at 1 GHz, as the preamp's own bench). slicer_tr prints 14.9 (tt), 13.9 (ss),
14.75 (ss_cold) and 16.0 fF (ff) against 12 fF.
Driven from one side only, as the bench drove the bare slicer before, it reads 12.27 fF at tt.
The preamp's 10 um pair carries its Cgd times one plus its gain (1.32 to 1.47) on each input.

**Not the slicer.** The slicer's size hardly moves it: at ss, 14.01 fF with a 10 um slicer pair and
14.06 fF with 8 um (scratch, the bench's .ac section alone); the slicer's own pins load only the
preamp's outputs, whose bandwidth into it stays 3.1 to 3.7 GHz.

**Open.** The fix belongs to the preamp (spice/preamp.spice): a smaller input device or less
Miller on it. Until then the row is a miss at every corner.
