# trim: the data slicers' offset spread behind the preamps is above 10 mV

**Failure.** Rows trim_offset_sigma_e and trim_offset_sigma_o (B20: σ of each data slicer's offset
before trim, referred to the CTLE output, at most 10 mV) read 11.54 and 10.29 mV over 30 samples
at tt (`signoff sim signoff/fujara_rx.toml trim --corner tt --samples 30 -j 2`): offsets -28 to
+22 mV (E) and -16 to +26 mV (O), 11.3 mV over the 60 slicers, against 14.5 mV over 60 without
preamps. The trim still covers them: codes 9 to 24, no out-of-range flag, and every offset after
trim -4 to +2 mV (trim_offset_after met, 4 mV at worst).

**Cause.** The preamps divide the slicers' share by much less than their gain. Over the same 30
samples the trim moves the offset at the CTLE output by 3.45 mV a code (fit of offset after minus
offset before against code - 16, boost 0), where slicer_tr's 2.9 mV a code through a gain of 1.39
would give 2.1 mV: from the CTLE output to the StrongARM's decision the path gains about 2.9 /
3.45 = 0.84, not 1.39, and the slicer's own offset, if it reaches the CTLE output as its trim
does, arrives there about as large as slicer_tr would measure it. The preamp's DC gain itself is
there: in sample 3, vx of 0 and -32 mV gave 16.5 and -27.8 mV at preamp E's output, 1.38. Each
preamp's own offset adds to it (preamp E of sample 3: 16.4 mV at its input, from the same two
points and the CTLE's -4.4 mV).

**Fix.** Not in the bench: the row stays a miss until the preamp and slicer pair give the slicer's
offset a gain of about 1.4 in front of it at the decision, or the preamp's pair matches better.
The same figure suggests that the trim string needs no rescaling for the preamp's gain: referred to
the CTLE output its step is already 3.45 mV and its reach about 15.5 x 3.45 = 53 mV either way.
