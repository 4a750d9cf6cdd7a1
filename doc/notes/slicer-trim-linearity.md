# slicer: the offset trim was lopsided and its LSB twice too large

**Failure.** A one-sided bank (0..31 switched units on the inn-side integration node against 15
fixed units on the inp side) moved the threshold -48 mV at code 0 and +62 mV at code 31 at tt:
taking capacitance off a node acts more than putting it on. A unit of a PMOS switch and a
0.15/0.13 NMOS gate capacitor then gave 5.8 mV a code (target 2.9 mV), and a bank on the
output nodes op/on instead of the integration nodes dp/dn was more sensitive still (beyond
+-120 mV).

**Fix.** Complementary banks: dp holds `code` units (switched by the inverted bits), dn holds
31 - code plus one fixed unit, so dp + dn = 32 units at every code and the threshold is linear
in the code, zero at 16. The unit is the bare 0.15/0.13 PMOS switch with its far diffusion
open (its gate-channel capacitance and diffusion, about 0.2 fF): -52 / +46 mV at codes 0 / 31,
3.2 mV a code at tt.
