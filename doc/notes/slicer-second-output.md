# slicer: q fell one NAND delay late, 2 mV missed 430 ps at ss_cold

**Failure.** In a plain NAND SR latch the output that falls does so only after the other output
has risen: q = NAND(op, qb) falls when qb rises. At ss_cold (vdd 1.14 V, FO4 103 ps,
sizing/tables/fo4.csv) that second NAND added 80 to 100 ps: with a 2 mV input q rose 415 ps and
fell 516 ps after clk, against 430 ps. Larger NANDs loaded op/on and gave back what they won.
Root of the rest: at ss_cold op and on dip together to about 0.6 V before they part, where both
cross-coupled pairs have VGS near 0.55 V (5.7 uA/um at gm/ID 16.5, nmos_ss_cold.csv): weak
inversion, a regeneration time constant of about 60 ps.

**Fix.** Each NAND got a direct pull-down from the inverted opposite input (XN1f from onb,
XN2f from opb) and a series PMOS (XN1e, XN2e) that opens its feedback pull-up at the same
moment; the cross-coupled NANDs still hold the state while op/on are precharged. The input
pair went from 4 to 6 um and the cross-coupled devices from 2 to 3 um. Result at ss_cold
(slicer_tr): 2 mV in 392 / 409 ps (q rising / falling), 20 mV in 230 / 263 ps; at an input CM
of 0.80 V (the CTLE's low end) 410 / 419 and 241 / 273 ps.
