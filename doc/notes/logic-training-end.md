# Logic: training ended on whatever code stepped last

**Failure.** `seq` left adapt two ckw after the R-th turn of each loop, and a turn is itself a
step, so the codes handed to the lane were the last pair the loops passed through. In the
clean-clone run of 38b2c6f at ss boost stepped 3 -> 4 at ckw 3234 and adapt ended at 3236 with
dLev 28, boost 3's level; at boost 4 that level lay above the model's largest one, and 5 % of the
lane's error samples lay above it (design review D1). Even at the right boost, one dLev code moves
20 to 50 % of the ones on a well-equalised eye (tt table at boost 3: dLev 26 / 27 / 28 leave 59 /
33 / 9 % above, `Model.share_above_pct`), so "the last code" is a coin toss of that size. Choosing
"the dither code whose net votes are nearer zero" from the loop's own counts is a tie (W3): each
code of a pair is left when its count reaches T, so both end at net T plus a few votes.

**Fix** (`rtl/sslms.sv`, register LMSWIN; the model's copy in `model/ami.cpp` follows it register
for register). Once boost has R turns, each code of its last pair is loaded and measured: after
the drop window and after dLev's next turn at that code (dLev keeps adapting, so the boost votes
are read about the ones' own median), boost's net votes are summed over W counted ckw (W = 512,
about 1000 votes). Boost keeps the code with the smaller |net|, a tie going to the code whose net
is above zero. dLev then adapts alone at the kept boost for R turns and ends by the same
measurement on its own votes. The window's last count, the comparison and the load each take one
ckw: with the comparison in the load's ckw the flow's setup slack at the slow Liberty was -2.91 ns
(net_q through |net|, the compare, the kept code and its neighbour into code_q), and with the kept
code's net chosen by an equality after the compare -0.21 ns; the comparison now registers one bit.
`signoff sim signoff/fujara_rx.toml flow`: setup +0.158 ns (slow), +0.507 (fast), hold +0.123 ns,
0 DRC errors, 0 router violations, 8227 cells (6471 before), 39.5 CPU minutes.

A pair is not always the dither: at T = 1 dLev walks over three codes, and a last pair at 100 / 66 %
keeps the 66 % code where 40 % lies one code up. Where the kept code's net points to a code not yet
measured, that code is measured next and kept if its |net| is smaller, until the net points back;
a three-code dither so ends on its middle code, as the plan asks of boost.

**Runs.** `python tb/train.py --params model/tables/C.params --out DIR --seed 1` on the committed
tables (fitted before this change): boost / dLev 3 / 26, 3 / 27, 3 / 40, 3 / 24 at tt, ss,
ss_cold, ff; the noiseless share of ones above the trained dLev 59, 55, 56, 53 %; the median one
lies at code 26.17, 27.23, 40.16, 24.13; adapt loss 2.8, 0.0, 1.6, 7.6 % (ff's best eye is at
boost 2, where boost's net votes are +0.30 a vote against -0.20 at boost 3: the sign-sign loop's
zero lies between them, nearer 3). Training takes 8325 to 12207 ckw from the start bit to run. The logic bench
(`python tb/run_logic.py`) holds the end: tests `test_sslms_end_centred`,
`test_sslms_end_pairs` and `test_boost_never_turns`.
