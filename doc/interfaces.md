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
- `bias.ibpa` sources 80 uA at tt into one line to the four preamps' `ib` pins; each preamp sinks its
  share in its own diode-connected NMOS (XMB, 8 um, L 0.5), so the four diodes split the line's
  current about equally (20 uA each) and each preamp mirrors it into its CMFB amplifier's tail.
  Block benches drive each preamp's `ib` with 20 uA from an ideal source, or the 80 uA line into four
  preamps as the lane does.

## Data path
- `rx_fe.padp/padn` are the pads: the bench puts 200 fF from each pad to vss and the AC-coupled channel.
  rx_fe sets the pads' DC level (input node about 0.3 V) and the 100 ohm differential termination.
  Its outputs `outp/outn` have a free common mode: `ctle` AC-couples its inputs on chip.
- `ctle.outp/outn`: common mode 0.85 V +- 0.05 V, from a CMFB whose reference is an rppd divider of vdd
  (0.85/1.2 of vdd). The outputs drive three preamps (in front of data E, data O and the error
  slicer's data pair) plus 100 um of wire.
- `preamp.inp/inn`: DC-coupled to the CTLE's outputs (no DC current into them), at the CTLE's output
  CM. `preamp.outp/outn` follow inp/inn (outp rises with inp) with a gain of 1 to 1.5, at an output
  CM held by the preamp's own CMFB at 0.7083 vdd, the slicers' input CM (its reference an rppd
  divider of its own vdd). Each drives one slicer (E, O) or slicer_err's data pair, through 10 um of
  wire; a fourth preamp takes the ladder's refp/refn to slicer_err's reference pair. The preamps
  share the slicers' supply (`vdd_slc` in rx_lane.spice). Every slicer figure is referred to the
  preamp's input, the CTLE output.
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

## Training sequence
- The bring-up sequencer runs idle (until the start bit) -> cal -> adapt -> cal again at the trained boost code -> check ->
  run. The CTLE's output offset is part of what the trim cancels, and it moves with the boost code
  (its DC gain falls by about 8 dB from code 0 to code 7), so the trim is taken again once the code is
  trained (second review of the plan, case 1). The trim bench reports the worst residual offset at
  codes 0 and 7, each after its own calibration.
- The logic reads de, do and ee on ckw rising and interleaves e_j, o_j (even bit first); a logic test
  replays the nibbles recorded by a transistor lane run through the RTL (second review, case 2).

## Logic (`rtl/`, clock ckw 250 MHz, synchronous reset rst_ni low)
| module | job |
|---|---|
| `rx_gear` | input flops for de, do, ee (sampled on ckw rising); two ckw -> one 16-bit word at 125 MHz, bit 0 first received (e_j, o_j, e_j+1, ...), `word_valid` one ckw in two; the eight ee bits beside it |
| `prbs7_chk` | x^7 + x^6 + 1 on W-bit words; self-synchronising until it locks (16 clean bits, >= 4 transitions in the last 32 bits, each bit against the one before, and a 7-bit history neither all zeros nor all ones), then runs on its own prediction so each wrong bit counts once; drops lock on a word with >= W/2 errors or < 4 transitions in 32 bits; bits and errors counted while locked, saturating at 2^32 - 1; clear drops lock, empties the window and the history and zeroes the counts. A word's errors and transitions are counted by nibble in the ckw after the word strobe, summed and judged (lock) in the next, and added to the counts in the one after. Used with W = 16 on the word and with W = 8 on each data slicer's bits alone |
| `offset_cal` | one per data slicer: SAR from code 16, bit 4 down to 0, settle then N decisions (majority of ones keeps the bit); one more step at the end code: `oor` when it is 31 and still 1, or 0 and still 0; `oor` is a flag, the code is kept |
| `sslms` | on even samples with d_k = 1: dLev += sign(e_k), boost += sign(e_k) sign(o_k-1) (o_k-1 the odd bit before e_k); each ckw's vote sum is registered, then counted into the net votes still wanted for a step up and for a step down (T each after a step), and the code steps when one of the registered counts reaches 0: a code changes three ckw after the rising edge that sampled the nibbles that completed its vote (two ckw later than a step within the ckw of its samples). After a step of either code the votes of the next 4 ckw are dropped: the nibbles sampled on the step's own rising edge and the one before (already in the pipeline), the word the demultiplexers load on the step's ckw falling (sliced before the step) and the next (its first bits meet the CTLE still settling). A reversal, a push against an end, or H ckw without a step is a turn, counted in the ckw after it; boost votes start after dLev's first turn; a push against an end sets the code's pin flag. Training ends settled (the end rule below) |
| `seq` | idle (until CTRL.start) -> cal -> adapt -> cal2 (at the trained boost) -> check -> run, or fault |
| `regs` | APB-lite, no wait states: read data, address check and the write decision taken in the setup phase, a write lands at the end of the access phase that follows; `pslverr` on an unmapped address or a write to a read-only register; N and T stored as at least 1 |
| `rx_logic` | the top; the loops' configuration in shadow copies (`*_sh`), loaded while the sequencer is idle |

Ports of `rx_logic` (all on clk_i = ckw):
| port | dir | width | meaning |
|---|---|---|---|
| clk_i, rst_ni | in | 1 | ckw; synchronous reset, low; every output known one cycle after it |
| de_i, do_i, ee_i | in | 4 | the demultiplexers' nibbles, bit 0 the earliest; ee_j is the error slicer's decision on e_j |
| word_o, word_valid_o | out | 16, 1 | received word (bit 0 first), strobe one ckw in two (125 MHz) |
| err_word_o | out | 8 | error-slicer bits of the word's eight even bits |
| cal_o | out | 1 | CTLE input mute (cal and cal2) |
| boost_o, trim_e_o, trim_o_o, dlev_o | out | 3, 5, 5, 6 | codes to the analog (or the override register's) |
| psel_i, penable_i, pwrite_i, paddr_i, pwdata_i | in | 1, 1, 1, 8, 32 | APB-lite |
| prdata_o, pready_o, pslverr_o | out | 32, 1, 1 | read data, taken in the setup phase; pready always 1 (no wait states); pslverr in the access phase for an unmapped address or a write to a read-only register |
| state_o | out | 3 | 0 idle, 1 cal, 2 adapt, 3 cal2, 4 check, 5 run, 6 fault |
| fault_o, cause_o | out | 1, 2 | cause: 0 none, 1 no_lock, 2 adapt_timeout (adapt or a cal past its time-out), 3 errors |
| oor_e_o, oor_o_o | out | 1 | the last calibration of slicer E / O ended at 0 or 31 still one-sided |
| lock_o | out | 1 | the word checker is locked (set or cleared in the second ckw after the word strobe of the word that decides it) |

Sequencer: after reset it waits in idle (state 0) with the loops cleared (boost 0, dLev 0) until
CTRL.start is 1; with start held at 1 a restart runs the sequence again. Each state but idle and
run counts ckw from its entry. cal and cal2: cal_o = 1, both SARs start together; done when both
are done, else fault (cause 2) one ckw after the count reaches CAL_TO. adapt: both loops run; done
when settled, else fault (cause 2) one ckw after the count reaches ADAPT_TO. check: the checkers
are cleared on entry; the word checker must lock within CHK_TO (+1) ckw, else fault with cause 3
(errors) if either slicer's own bits locked, or cause 1 (no_lock) if neither did; after lock, fault
(cause 3) as soon as lock drops, or one ckw after the error count passes CHK_MAX, run one ckw after
the count reaches CHK_WIN. The codes are frozen outside adapt. An `oor` flag never sends the
sequencer to fault. Writing CTRL.restart goes back to idle (loops cleared to boost 0, dLev 0).

End of training (`sslms`): once boost has R turns, boost's last pair is measured: the code before
its last step is loaded, then, after dLev's next turn there (dLev keeps adapting), its net boost
votes are summed over W counted ckw (ckw whose votes are not dropped); then the code boost had at
its R-th turn, the same way. Boost keeps the code with the smaller |net|, a tie going to the code
whose net is above zero. Where the kept code's net points to a code not measured yet (up for a net
above zero), that code is measured next and kept if its |net| is smaller, until the net points
back at a measured code or at an end: so a three-code dither ends on its middle code. The kept
boost is loaded and frozen. dLev then adapts alone at that boost, its turns counted anew, and
after R turns ends by the same measurement on its own votes (net = ones above dLev less ones below
it), with no wait for a turn: it keeps the code of its last pair nearer half the ones above it, a
tie going to the code with more than half above. A window's last count, the comparison and the
load each take one ckw. Every load starts a drop window of 4 ckw, as a step does. STATUS.settled and the sequencer's exit from adapt come after dLev's end; a boost that
never has its R turns keeps adapt until its time-out (cause adapt_timeout). With the reset values
the end adds about 2 x 0.5 k ckw of measurement for each loop and dLev's R turns alone.

Configuration seen by the loops: N, the settle count, T, R, H, W, CAL_TO, ADAPT_TO, CHK_TO, CHK_WIN
and CHK_MAX reach the loops and the sequencer through shadow copies loaded in every ckw while the
sequencer is idle. A register written in any other state takes effect at the next start (after a
restart, or a reset and the start bit), never in a running sequence. The paths from the registers
to the shadows are two-cycle paths: the sequencer leaves idle two ckw or more after the last
register write lands (the start bit's own write needs a setup phase after it).

Registers (byte addresses; 32-bit; reset values in brackets):
| addr | name | access | fields (reset) |
|---|---|---|---|
| 0x00 | CTRL | RW | [0] start (0): the sequencer leaves idle; [1] restart (write 1, reads 0): back to idle; [2] ovr (0): drive the codes from OVR |
| 0x04 | STATUS | RO | [2:0] state, [3] fault, [5:4] cause, [6] oor_e, [7] oor_o, [8] lock, [9] boost_pin, [10] dlev_pin, [11] settled, [14:12] state the fault came from, [16] lock of slicer E's bits alone, [17] lock of slicer O's bits alone |
| 0x08 | CODES | RO | codes driven now: [0] cal, [6:4] boost, [12:8] trim_e, [20:16] trim_o, [29:24] dlev |
| 0x0C | OVR | RW | same layout (0x0010_1000: cal 0, boost 0, trims 16, dlev 0) |
| 0x10 | CALCFG | RW | [7:0] N decisions a SAR step (0x3F = 63, odd so that a slicer alternating inside its memory band is not read as all zeros; writing 0 stores 1), [11:8] settle ckw after a code change (4) |
| 0x14 | LMSCFG | RW | [7:0] T, vote threshold of both loops (0x20 = 32; writing 0 stores 1), [15:8] R, turns of boost, then of dLev alone, before each ends (8), [31:16] H, ckw without a step that count as a turn (0x200 = 512; 0: never) |
| 0x18 | CAL_TO | RW | [19:0] cal time-out, ckw (2048) |
| 0x1C | ADAPT_TO | RW | [19:0] adapt time-out, ckw (65536) |
| 0x20 | CHK_TO | RW | [19:0] ckw to lock in check (4096) |
| 0x24 | CHK_WIN | RW | [19:0] ckw counted after lock in check (2048, 16384 bits) |
| 0x28 | CHK_MAX | RW | [15:0] errors allowed in the check window (0) |
| 0x2C | BITS | RO | bits checked while locked, since the last check entry (saturating; a word counted in the third ckw after its strobe) |
| 0x30 | ERRS | RO | errors counted while locked, since the last check entry (saturating) |
| 0x34 | LMSWIN | RW | [15:0] W, counted ckw of each code's measurement at the end of training (0x200 = 512; 0 counts as 1) |
