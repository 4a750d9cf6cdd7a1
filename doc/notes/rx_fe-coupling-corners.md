# rx_fe: stacked coupling corners lifted the low-frequency edge

**Failure.** The two signal-path couplings (C3/R3 into the gain stage, C4/R4 into the
follower) were each sized for 0.7 MHz, near the 1 MHz limit of the architecture (0.9 MHz at
bcs). In cascade, and with the booster's own coupling, the response was -3.5 dB at 1 MHz (tt)
and -5 dB at ff.

**Fix.** C3 and C4 2 pF, R3 and R4 250 k: 0.32 MHz each (0.39 MHz at bcs). The larger capacitors
also recovered 0.9 dB of divider loss against the gates. The booster couplings stay at
0.72 MHz (C1/R1) and 0.44 MHz (C2/R2 with the 4.5 pF gate node).

Separately, the first cut was inverting (padp -> outn). The p half's follower now drives outn.
