# trim: d_cosim's outputs lag 1 ns, a port holds 32 bits, and forced steps cross the CTLE

**Failure 1: a hang.** With one 38-bit output port, the trim deck (Icarus through d_cosim)
printed "mismatched XSPICE/co-simulator input counts: 5/0" and "output counts: 38/0" and then
crawled: 0.1 ns of transient in 120 s. The sequencer alone (clocks, bridges, d_cosim) did the
same. **Fix:** two output ports, 27 and 11 bits; ngspice then takes all 38 in port order.

**Failure 2: every test read its forced decision.** With the forced decisions (doc/notes/
trim-decision-memory.md) every threshold came out on a window's edge (memory -127 mV, sample 1,
tt). A deck of the sequencer alone with a 2 ns clock showed each output changing 1.0 ns after the
edge that set it, not at the next edge: d_cosim's output delay (its model parameter `delay`)
defaults to 1 ns. At 1 GHz the lag is one cycle, so vx reached the deck at the ck0 edge where
slicer E decides, and a +-150 mV step arriving there overrode a test value of a few tens of mV.
This lag is also the void decision of doc/notes/trim-preamp-void-decision.md, whose cause there
(the preamp's delay) is not the one: vx arrived 10 to 30 ps after the edge because the bridge
came 1 ns after the edge before. **Fix:** `delay=1p` on the d_cosim model; E's vx and force bits
leave the sequencer on ck0's fall, O's on its rise, half a cycle after each slicer's decision.

**Failure 3: one slicer's forced steps moved the other's thresholds.** With vx as series sources
between the CTLE output and each preamp, a 150 mV step on one preamp's inputs pulls its input
charge through the CTLE's output impedance, and the other slicer decides half a cycle later on
that node. Sample 1 at tt, the deck cut after its first bisection: O's thresholds after a 1 and
after a 0 read 2.5 and 4.5 mV with E's search running and 4.5 and 2.5 mV with E's vx held (memory
-2 against +2 mV). **Fix:** each data preamp's inputs come from ideal sources, the CTLE output
plus vx, and the two preamps' input capacitance stays on the CTLE output as 12 fF a side each;
O then reads 4.5 and 2.5 mV either way.
