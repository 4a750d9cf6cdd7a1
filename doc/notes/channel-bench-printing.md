# channel: three small traps in the bench's printing and reading

**Failures and causes.**
- `echo "loss_1ghz_db = $&loss[0]"` gave "&loss[0]: no such variable": `$&` takes a vector name,
  not an indexed one. `let loss = -db(sdd21[0])` then gave "indexing a scalar": a one-point .ac
  leaves a length-1 vector, which ngspice treats as a scalar.
- `ac dec 50 10meg 5g` has no point at exactly 1 GHz (the nearest is 0.986 GHz).
- wrdata repeats a time point at some breakpoints, so the post script's "strictly increasing
  time" check rejected a good transient.

**Fixes.** The figure comes from its own `ac lin 1 1g 1g`, `let loss = -db(sdd21)` and
`echo "loss_1ghz_db = $&loss"`. pulse_check.py rejects a time axis only if it goes back, and drops
the repeated points before interpolating. The generator's plot interpolates its decade sweep at 1 GHz.
