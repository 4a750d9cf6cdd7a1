# Logic: the bench ran at a thousand ckw a second

**Failure.** The first rx_logic took 0.8 ms of Icarus a ckw with live inputs (5 µs with constant
ones): a full training of 7000 ckw cost 7 s and the logic bench over its 3 CPU minutes.

**Cause.** Two forms that Icarus evaluates many times over:
- the checker's prediction as a chain of per-bit continuous assignments into one vector
  (`strm[i+7]` from `strm[i]`, `strm[i+1]`): each bit's change woke every reader of the vector;
- `automatic` functions with loops (the checker's word, the popcounts, the SS-LMS votes), one
  context set up per call, called on every input change.

**Fix.** Vector expressions: unlocked, the prediction is `word ^ s[W-1:0] ^ s[W:1]` over
`s = {word, history}`; locked, the sequence is run on from its seven bits six bits a stage
(`run1`..`run3`); counts are `$countones`. The same logic, about six times faster (0.12 to 0.16 ms
a ckw with live inputs on a shared machine); the logic bench went from 85 s to 17 s.
