# ctle: CMFB amplifier could not drive the tail gates low enough

Cause: the first CMFB drove the split-tail gates straight from a 5-transistor NMOS-input OTA.
With its inputs at the output CM (0.85 V tt) the OTA's tail node sat at about 0.33-0.36 V, so its
output could not go below about 0.45 V, while the wide tails needed 0.39 V. At tt the outputs
stayed at 0.79 V (ref 0.85 V) and stage 1 at 0.82 V (ref 0.94 V); the OTA output devices were
in triode (vds - vdss = -0.14 and -0.19 V).

Fix: the OTA now drives a PMOS (MPC) sized at the OTA loads' current density, which feeds a
diode-connected NMOS (MD) that the tails mirror 8:1. The tail gate is always a proper VGS,
at balance the OTA output equals its diode node (no systematic offset), and the output CM
lands within 1 mV of the reference at every corner.
