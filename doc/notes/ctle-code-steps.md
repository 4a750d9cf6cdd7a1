# ctle: uneven boost steps from a binary degeneration bank

Cause: peaking at 1 GHz grows about linearly with ln(Rs). Binary-weighted parallel branches make
the conductance linear in the code, so the steps ran from 0.6 dB (code 0 to 1) to 1.8 dB (6 to
7). Binary series segments (Rs linear in the code) fit better (1.1-1.7 dB) but need switches
far below 60 ohm: an NMOS of 20 um at the sources' level (vgs about 0.7 V) is 96 ohm at tt and
203 ohm at ss_cold, and three of them sit in series at code 0.

Fix: a 7-gate static decoder turns the 3-bit code into thermometer enables e0..e6; branch j
(two rppd halves around an NMOS switch whose Ron is about 7 % of the branch at ss) is on for
code <= j. Each branch's value is chosen for equal dB steps: 1.47-1.59 dB a code at ss,
monotonic by construction.
