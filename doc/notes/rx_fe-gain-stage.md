# rx_fe: gain stage and follower could not carry the swing at ss_cold

**Failure.** The first gain stage was an NMOS pair with split tails and a degeneration resistor,
gates biased at M1's replica, so its sources sat at x (~0.3 V) and followed the input. At ss_cold,
with +-5 mA in, its drain had to stay above 0.3 + 0.15 (follow) + vdss 0.15 V = 0.6 V. A load to
1.14 V then leaves about +-0.24 V per side, and only at 80 % current steering. It compressed
0.38 dB at +-0.2 V, at -3.5 dB overall gain. An NMOS follower fed from that node needs its gate
>= VGS 0.65 + 0.15 = 0.8 V at ss_cold: +-0.17 V at most (the plan's case 3).

**Fix.** (1) Each half is a common-source M3 with an rppd source resistor RT (200 ohm) to vss,
biased by a 1/22 replica. The source sits at 0.15 V with no vdsat floor and the current is set by V/R.
(2) The output follower is a PMOS with its bulk on its source, AC-coupled (C4, 2 pF) with the gate
biased at vss through 250 k. Out = gate + VSG = 0.5-0.61 V, and the swing needs no gate above vdd.
(3) The RGC takes more of the gain (RD 30 -> 45 ohm: the RGC node d1 compresses only 0.02 dB).
Result: gain +0.05 .. +0.87 dB, compression 0.66 dB at ss and ss_cold (row 1 dB).
