# fujara-rx block interfaces

The ports of each leaf block are those of the architecture (`architecture.md`, section Blocks); this page
fixes the conventions between them that `spice/rx_lane.spice` relies on. Each block is one subcircuit in
`spice/<cell>.spice`, made of sg13_lv transistors and kit passives only.

## Supplies and levels
- Every block has its own `vdd` net in `rx_lane.spice` (so the lane measures each block's energy) and a
  common `vss` = 0. vdd is the corner's supply: 1.2 V (tt), 1.14 V (ss, ss_cold), 1.26 V (ff).
- Digital controls (`cal`, `b0..b2`, `d0..d5`, `t0..t4`) swing 0 to vdd; bit 0 is the least significant.

## Bias
- The bench forces 100 uA from vdd into `bias.iref`; `bias` sinks it in a diode-connected NMOS.
- `bias.ibfe` and `bias.ibctle` each source 50 uA at tt (out of a PMOS mirror in `bias`) into the
  consumer's `ib` pin, where the consumer sinks it in its own diode-connected NMOS to vss and mirrors it.
  Block benches drive `ib` with an ideal 50 uA source from vdd; the bias block states its corner spread.

## Data path
- `rx_fe.padp/padn` are the pads: the bench puts 200 fF from each pad to vss and the AC-coupled channel.
  rx_fe sets the pads' DC level (input node about 0.3 V) and the 100 ohm differential termination.
  Its outputs `outp/outn` have a free common mode: `ctle` AC-couples its inputs on chip.
- `ctle.outp/outn`: common mode 0.85 V +- 0.05 V, from a CMFB whose reference is an rppd divider of vdd
  (0.85/1.2 of vdd). The outputs drive three slicers (data E, data O, error) plus 100 um of wire.
  `cal` = 1 mutes the CTLE input (series path open, both sides on the CTLE's input reference).
  Boost code b[2:0]: 0 = least peaking, 7 = most.
- `slicer`: StrongARM + NAND SR latch; evaluates while `clk` is high; q = 1 when inp > inn; q and qb
  hold the last decision while clk is low. Trim t[4:0]: code 16 is about zero offset; a higher code moves
  the threshold up (q = 1 needs a larger inp - inn).
- `slicer_err`: q = 1 when (inp - inn) > (refp - refn).
- `ref_ladder`: refp - refn, referred to the data input of slicer_err, = code x 6 mV (code = d[5:0],
  0..378 mV, +-10 %); common mode of refp/refn from an rppd divider of vdd (0.85/1.2 of vdd), as the CTLE's.

## Clocks and the demultiplexer
- The bench drives `clkbuf.ckp/ckn`: ideal complementary 1 GHz, 0 to vdd, 50 ps edges, both delayed by tphase.
- `clkbuf`: `ck0` follows ckp, `ck180` follows ckn, each after the buffer delay; `ck0d` and `ck180d` are
  ck0 and ck180 delayed by an rppd-MIM delay and a mid-supply detector (295 ps at ff to 438 ps at
  ss_cold in clk_timing): what the word registers need is that delay plus the shift flop's clock-to-q
  less div4's delay, which is held near 250 ps because div4 delays ckw on purpose (245-471 ps). Loads: ck0 clocks slicer E and slicer_err; ck180 clocks slicer O
  and div4; ck180d clocks demux E and demux Err; ck0d clocks demux O.
- Slicer E decides on ck0 rising at k ns (bit e_k), slicer O on ck180 rising at k + 0.5 ns (bit o_k).
  Each demux4 shifts `d` on its `ck` rising edge, which comes about 750 ps after its slicer's clock rise,
  in the middle of the slicer's output window (slicer valid <= 430 ps after its clock, next change >= 1.1 ns).
- `div4` on ck180 gives `ckw` (250 MHz, 50 % duty). Every demux4 loads its word register on ckw falling.
  ckw falls about t_div after a ck180 rise, which lies half-way between the E and O shift edges, so all
  three words hold the same four bit pairs: after a load, de = e_j..e_j+3, do = o_j..o_j+3, ee = err_j..err_j+3.
- `demux4.q0` holds the earliest of the four bits, `q3` the latest. The words are stable from ckw falling +
  clock-to-q until the next ckw falling, so the logic (and the lane bench) reads them on ckw rising.
- The received stream is e_j, o_j, e_j+1, o_j+1, ... (even bit first).

## Training sequence (the logic, not built yet)
- The bring-up sequencer runs reset -> cal -> adapt -> cal again at the trained boost code -> check ->
  run. The CTLE's output offset is part of what the trim cancels, and it moves with the boost code
  (its DC gain falls by about 8 dB from code 0 to code 7), so the trim is taken again once the code is
  trained (second review of the plan, case 1). The trim bench reports the worst residual offset at
  codes 0 and 7 after that sequence.
- The logic reads de, do and ee on ckw rising and interleaves e_j, o_j (even bit first); a logic test
  replays the nibbles recorded by a transistor lane run through the RTL (second review, case 2).
