# slicer: the NAND SR latch behind the StrongARM

`spice/slicer.spice`, the latch after op and on. Its core is two cross-coupled NANDs,
q = NAND(op, qb) and qb = NAND(on, q), which hold the decision while op and on are precharged high.

**Failure 1.** A plain NAND latch sets its second output one NAND delay after the first: 80 to
100 ps at ss_cold (sizing/tables/fo4.csv: 103 ps), which put q's falling edge at 516 ps for a
2 mV input.

**Fix.** Each NAND also gets a direct pull-down (XN1f, XN2f) from the inverted opposite input,
and a series PMOS (XN1e, XN2e) that opens its feedback pull-up at the same time: both outputs now
move within an inverter delay of each other.

**Failure 2.** With op and on at the top of each NAND's NMOS stack, a 2 mV input repeated the
previous decision: the stored state changed the load on op and on.

**Fix.** op and on drive the bottom device of each stack (XN1d, XN2d): with op and on precharged
high that device is on whatever the stored state, so op and on see the same load after a 1 or
a 0.

**Sizes.** The inverters (Wn 0.5, Wp 0.8 um) are a fifth of the FO4 inverter's gate load
(fo4.csv: Wn 1, Wp 2) and drive only XN*f and XN*e (about 1.5 fF). The set PMOS (1.5 um) drives
q up from op low into about 10 fF (the demultiplexer's input and wire, the other NAND's gates),
0.8 times the FO4 inverter's drive per fF at fanout 4; the feedback devices (0.5 um) are keepers.
