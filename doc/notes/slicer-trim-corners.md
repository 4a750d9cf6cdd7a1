# slicer: the trim range moves with the corner

**Failure.** The capacitive trim moves the threshold by (I/gm of the input pair) x dC/C: the
pair's overdrive sets the LSB. At tt the bench gives an LSB of 3.24 mV and a range of +-49.9 mV
(the smaller side); at ss_cold (VGS - VTH smaller, gm/ID higher) 2.22 mV and +-33.0 mV. The row
asks +-45 mV +-10 % (40.5 to 49.5 mV): tt is 0.4 mV over, ss_cold 7.5 mV under. One unit size
cannot hold both: the spread is about +-20 % around 41 mV.

**Status.** Fixed by the trim pairs on a resistor string (slicer-trim-pair.md): a step that
follows resistor ratios and vdd, not the pair's overdrive.
