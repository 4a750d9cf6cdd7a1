# ref_ladder: slicer_err's threshold came out 11 % low at ss_cold

**Failure.** With 150 fF of MIM on refp and refn, slicer_err's threshold at ss_cold was 54.2 mV
at code 10 and 267.3 mV at code 50, against the ladder's own 57 / 285 mV (which follow vdd:
-5 % at 1.14 V): -10.9 % from code x 6 mV, over the +-10 % row. Cause: kickback. When the
clock closes the reference pair's tail its source falls about 0.4 V within the decision and
pulls both gates through Cgs; the device on the higher reference conducts and has the larger
Cgs, so refp falls more than refn and refp - refn shrinks just while the decision is taken.
The ladder (up to 9 kohm at a tap, plus the switches) cannot answer in 100 ps: it is charge
sharing with the decoupling capacitor. The data inputs come from low impedance and do not move.

**Fix.** 600 fF (cap_cmim 20 x 20 um) on each reference: slicer_err now sits 2 to 2.5 % under
the ladder's levels, 55.8 / 277.9 mV at ss_cold, -7.4 % worst from code x 6 mV, of which 5 % is
the ladder's vdd ratio. Settling after a code step is 5.4 ns.
