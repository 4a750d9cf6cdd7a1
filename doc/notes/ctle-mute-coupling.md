# ctle: cal mute residual with coupling across the open switch

Cause: the first mute had one PMOS series switch per side and a PMOS shunt from the gate to vri.
On PSP alone the residual was about 1 uV, but the switch's own terminals and their wiring couple
across it once drawn. With an estimated 0.2 fF across each open switch the residual at the
output (code 0, PRBS7 at +-300 mV, 60 ps edges) was 1.6 mV against the 1 mV row.

Fix: a T switch per side (two series PMOS with a PMOS shunt to vri at their middle node, plus
the gate shunt), and the 0.2 fF estimates kept in the netlist until the block is drawn. The
residual is 2-5 uV at every corner. The second series switch costs 0.25 dB at 1 GHz.
