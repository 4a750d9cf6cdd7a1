# slicer: the trim range moves with the corner (open)

**Failure.** The capacitive trim moves the threshold by (I/gm of the input pair) x dC/C: the
pair's overdrive sets the LSB. At tt the bench gives an LSB of 3.24 mV and a range of +-49.9 mV
(the smaller side); at ss_cold (VGS - VTH smaller, gm/ID higher) 2.22 mV and +-33.0 mV. The row
asks +-45 mV +-10 % (40.5 to 49.5 mV): tt is 0.4 mV over, ss_cold 7.5 mV under. One unit size
cannot hold both: the spread is about +-20 % around 41 mV.

**Status.** Not fixed in the first cut. The architecture's need is covered at ss_cold (offset
sigma <= 10 mV, worst of 60 slicers about 25 mV, under 33 mV) and the residual after trim is
half an LSB (1.1 to 1.6 mV). A corner-stable trim needs a step that does not scale with I/gm,
e.g. a small binary-weighted trim pair whose gates sit on rppd taps of vdd (a voltage, like
ref_ladder), at the cost of a second pair's capacitance on dp/dn and its timing.
