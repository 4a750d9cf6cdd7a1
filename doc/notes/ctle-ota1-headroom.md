# ctle: stage-1 CMFB amplifier out of saturation at ss

Cause: the stage-1 CMFB compares at vri = 0.82 vdd (0.93-1.03 V). With 2 um x 0.5 um input
devices and 8 um PMOS loads, the PMOS diode sat at vdd - 0.6 V and the input pair's source
rose with vri: MA1 had vds - vdss = 45 mV at ss. The OTA tails (4 um x 1 um) also fell to
27 mV at ss, where PSP's vdss of a long device grows to 0.24 V hot.

Fix: PMOS loads 16 um (lower vsg), stage-1 input pair 1 um x 0.5 um (higher VGS, so its source
sits lower), OTA tails 8 um x 0.5 um. Least headroom of the block is now 92 mV (MA1, ss),
116 mV at ss_cold and 142 mV at ff.
