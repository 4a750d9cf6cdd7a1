# Fit: ngspice traps met writing model/decks/

- `wrdata chain_code$&code.txt ...` wrote a file named `chain_code`: the substitution read
  `code.txt` as the vector name. `chain_code{$&code}.txt` works.
- A one-point `.ac` (`ac lin 1 1g 1g`) makes scalars: `h[0]` fails with "indexing a scalar". Use the
  value directly.
- `ac lin 2 10k 1g` gave one point; `ac dec 1 10k 1g` gives the six decades.
- A failed `meas` keeps its old value (known here): the mute's cal = 0 reference is read by fit.py
  from the wrdata file, not by a `meas` inside the code loop.
- `alter @vtxp[acmag] = 0` switches an AC source off between runs; `alter vb0 dc = ...` sets a code.
