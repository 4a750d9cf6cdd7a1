# clk_timing: the slicers behind their preamps

## The operating point with the trim DACs
**Failure.** With the 5-bit switched-capacitor trim DAC in each data slicer, `clk_timing`
printed no figures: dynamic gmin, true gmin and source stepping and the transient op all failed,
every node NaN (`signoff sim signoff/fujara_rx.toml clk_timing --corner ss_cold`).

**Cause.** The DAC's top plates (an, ap) and its held outputs (tp, tn: a hold capacitor and a
preamp trim gate) reach the rest of the circuit only through switches; at the operating point
one side of every switch pair is off, so each of these nodes hangs on a few femtoamps of
junction leakage. A Newton step there is the ratio of a current error to that conductance, and
the search runs off. `.options rshunt=1e12` with both clocks low at the start (as the lane)
gave them 1 pS and converged at ss_cold and ss, not at tt or ff, and not at ff with the preamps
in.

**Fix.** `.ic` of the eight held nodes at v0 (0.709 vdd, the DAC's reset level), near where the
DAC holds them at code 16; the first ckw refresh sets them from there. Every corner
then converges (dynamic gmin stepping; source stepping with the preamps at tt), with the clocks
as they were and without rshunt.

## The preamps in
**Change.** Each slicer sits behind its own preamp as in rx_lane.spice (the error slicer's
reference pair behind the fourth, on the ladder's Thevenin as before), 20 uA each from the bias
block's preamp line, 2 fF of wire a side to its slicer; the three on the data hang on a copy of
the CTLE's output (rppd w 4 l 4.86 um and 80 fF a side) driven at the CTLE output's level, and
the DACs' ckw comes from the bench's div4.

Figures, `signoff sim signoff/fujara_rx.toml clk_timing --corner C`, before (the bench of the
previous section, slicers from 310 ohm; E's first flop from its log line `flop group 0 node 0`)
and after (ps; CPU s of the run):

| corner | setup min | hold min | order errors | E's first shift flop, setup | CPU s |
|---|---|---|---|---|---|
| tt | 261.98 / 262.02 | 184.87 / 184.67 | 0 / 0 | 622.2 / 552.02 | 286 / 322 |
| ss | 238.54 / 238.52 | 187.88 / 187.58 | 0 / 0 | 517.41 / 378.72 | 268 / 301 |
| ss_cold | 204.35 / 204.45 | 223.64 / 225.22 | 0 / 0 | 511.99 / 333.13 | 278 / 281 |
| ff | 278.19 / 278.27 | 183.77 / 183.60 | 0 / 0 | 648.86 / 599.87 | 302 / 308 |

Every row is met (150 ps, 0 bits). The least setup and hold stay at the word registers (demux
O's for setup, E's and the error demux's for hold), set by clkbuf's taps and div4, and move by
under 2 ps. The design review read 419 -> 344 ps at ss_cold for E's first shift flop on the
slicer of that time; with the trim DAC it reads 512 -> 333 ps.

**Cause of the fall.** The flop's setup is ck180d (939.6 ps after ck0 at ss_cold) less the
latest change of slicer E's q, so 333 ps puts that change 606 ps after ck0, after the clock
has fallen. Without the preamp the untrimmed slicer's offset put every +-2 mV bit on one side,
decided in at most 406 ps. Behind the preamp the +2 mV bits land a millivolt or two from the
threshold: in a scratch copy of the deck at ss_cold printing each cycle's v(pep) - v(pen) at
ck0's edge and the time |op - on| reaches vdd/2, the +2 mV bits gave 0.5 to 2.4 mV at the
slicer (the preamp's gain of about 1.4, less the held trim below), and in two cycles (33.35
and 34.35 ns, 1.06 and 1.18 mV) |op - on| never reached vdd/2 before the clock fell; the NAND
latch then settles as the precharge returns op and on. The row holds with 183 ps to spare; the
figure follows the input's distance from the threshold, not the slicer's delay at a resolved
input.

**Open: the held trim moves with the data.** The same run shows v(tpe) - v(tne) at the
preamp's trim gates about -9 mV at the end of each hold (code 16, half a step of about 18 mV),
then, with the hold switches open (ckw low), -23 to -26 mV during +300 mV runs and +5 to +9 mV
during -300 mV runs: about 17 mV, nearly a code (2.7 mV at the CTLE output), against the data,
so the threshold follows the last bits between refreshes. The hold capacitor (3.66 um square)
is all that holds it then, and the preamp's outputs swing about 190 mV a side at the trim
devices' drains. Not repaired here: it lies in spice/slicer.spice and spice/preamp.spice.
