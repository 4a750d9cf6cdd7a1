# clkbuf: the delayed taps cannot be a plain inverter chain

**Symptom.** The word registers see their D change tdd + (shift clock-to-q - t_div) after ckw
falls in demux E, and 500 ps minus that before it in demux O, so that sum (call it D) must stay
within 250 +- 100 ps at every corner for 150 ps of setup and hold. With ck0d taken from an
inverter chain (and an RC whose crossing was read by a minimum inverter), D was 251 ps at tt but
339 ps at ss_cold and 207 ps at ff: the chain scales with FO4 delay (+39 % ss, -27 % ff,
sizing/tables/fo4.csv) and leaves almost no margin.

**Cause.** A quarter period is an absolute time; transistor delays are not. A first RC with a
minimum comparator inverter was no better: around vdd/2 at ss_cold both devices of the inverter
sit near VT (3.6 uA crossing current for Wn 1 um), so a slow triangle takes 200 ps to flip it.
A weak cross-coupled pair on the two comparators latched for good at ss_cold.

**Fix.** Each phase is integrated by rppd 8 kohm and a 33 fF MIM (RC 270 ps) into a triangle whose
mid-crossing lies about 155 ps after the edge and moves only -19/+14 ps over the +-20 % RC corners;
a 4x comparator inverter (Wn 4 / Wp 8 um) and one output inverter resolve it. With the lane's
loads the sum was still 250 ps tt but 370 ps ss_cold (O word setup 127 ps): the shift flop's
clock-to-q from the slow ck0d edge scales 1.65x at ss_cold against 1.36x for t_div. Three more
inverters in div4's ckw path (t_div +60 ps tt, +84 ps ss_cold, +43 ps ff) and a dummy load on s0
(its word-register input had changed 20 ps before s1..s3) centre it. clk_timing now reads
setup/hold min 269/190 ps tt, 211/232 ss_cold, 240/194 ss, 283/188 ff.
