# rx_fe: the booster's narrow band cost bandwidth

**Failure.** The booster drives M1's gate (0.3 pF Cgs + 0.16 pF overlap to the drain, 400 um)
through RB ~2 k: its pole is near 150 MHz. Above it M1's gate follows x through Cgs, the input
impedance rises to about 3/gm1 (~40 ohm), and the input current goes into the 0.6 pF at x.
The EMF-to-output bandwidth was 1.57 GHz at tt.

**Fix.** CG (1 pF MIM, M1's gate to vss) keeps the gate an AC ground above the booster's band.
Zin then settles at 1/gm1 ~14 ohm (RS + Zin = 58 ohm, return loss >= 15.8 dB): 2.08 GHz at tt.
A larger CG only moves the booster's band below the 10 MHz reference (Zdiff at 10 MHz rises to
118 ohm) and was not used. What remains is a gradual 1.5-1.8 dB slope from 50 MHz to 1 GHz
(Zin 3 -> 14 ohm). The RC degeneration of the gain stage (CT) takes up the edge: bandwidth
1.76 (ss) .. 2.21 GHz (ss_cold), peaking < 0.01 dB. The model must fit this slope per corner.
