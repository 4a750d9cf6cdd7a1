# rx_fe: bandwidth lost into the CTLE's real input

**Failure.** `fe_ac` loaded rx_fe with 100 fF a side, standing for the CTLE's input. With the CTLE
cell itself in its place (behind the lane's 8 fF of wire), the bandwidth fell below its row:
1.94 -> 1.29 GHz at tt, 1.76 -> 1.11 GHz at ss, 2.21 -> 1.34 GHz at ss_cold (row: 1.4 GHz at ss and
ss_cold). `signoff sim signoff/fujara_rx.toml fe_ac --corner ss`.

**Cause.** The CTLE's input is about 125-132 fF a side at tt, not 100 fF: its 2 pF coupling
capacitor in series with the PMOS mute switches, the 40 um stage-1 pair (with its Miller
capacitance) and the 125 kohm bias rppd. Together with the follower's own well and drain
capacitance the follower's output pole (1/gm of MS, 300 ohm) sits near 2 GHz. The response above
100 MHz falls slowly (about 0.7 dB from 1 to 1.7 GHz), so 0.5 dB more loss at 1 GHz moves the
-3 dB point by 0.6 GHz.

**Fix.** CT, the capacitor across the gain stage's source resistor RT, 0.25 -> 0.54 pF (cap_cmim
13 -> 19 um square): the zero moves from 3.2 to 1.5 GHz and the stage's rise toward 1 + gm.RT
starts earlier. Bandwidth into the CTLE: 2.44 (tt), 2.35 (ss), 3.12 (ss_cold), 2.53 GHz (ff);
peaking stays under 0.01 dB; gain at 1 GHz rises 0.4-1.2 dB; no current is added. A first step to
0.46 pF (1.87 GHz at ss) left ss devices with bcs resistors and capacitors (105 C, 1.14 V) at
1.37 GHz, where the RT CT zero sits 20 % higher (corners-crossed.md); 0.54 pF gives 1.59 GHz
there. Doubling the follower (MS, MP3) instead gave 1.52 GHz at ss for +0.5 mA, beyond the
block's 16 mA.

**Output impedances printed now** (a side, at 10 MHz / 1 GHz): rx_fe 302 / 286 ohm at tt
(261-348 ohm over the corners, `fe_ac zout_ohm`), which `ctle_ac` uses as its source (300 ohm);
the CTLE 311 / 294 ohm at tt (282-343 ohm, `ctle_ac zout_ohm`), which `clk_timing` uses as the
slicers' source (310 ohm).

**In the lane** (`signoff sim signoff/fujara_rx.toml lane --corner C`, boost 5, dLev 21), against
the run before: tt 0 errors in 152 bits, eye 176.1 mVppd (159.4), pad-to-slicer gain at 1 GHz
2.36 dB (1.44), h0 131.9 mV (125.8); ss_cold 0 errors, eye 227.9 mVppd (234.4), gain 6.02 dB
(4.78), h0 175.3 mV (174.0). The eye-height peak lies 50 ps (tt) and 100 ps (ss_cold) after the
sampling instant, against 25 and 75 ps before (row sampling_instant, 25 ps, pending for the
slicers' kickback).

**Later.** With the active-inductor load in the gain stage CT is 0.38 pF (doc/notes/rx_fe-active-inductor.md);
slow devices with fast passives then give 1.84 GHz on the schematic, and the extracted front end gives
1.41 GHz (ss) and 1.46 GHz (ss_cold) in the sign-off run of f5988f6.
