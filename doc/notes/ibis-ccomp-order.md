# IBIS file: C_comp's columns in corner order, not value order

**Seen.** ibis/fujara_rx.ibs held C_comp 160.08 / 194.47 / 118.33 fF as typ / min / max: the tt,
ss and ff values, in the same corner order as the clamp tables. IBIS puts the smallest C_comp in
min and the largest in max, and IBIS checkers warn when min is not the smallest. So a board tool
that pairs the min column with the weak corner got 194 fF at its fast corner. pyibis-ami's parser
takes the file without a warning.

**Cause.** ibis/make_ibis.py wrote every typ/min/max row from tt, ss and ff in turn. For C_comp the
order runs the other way: the slow corner gives the largest value (the RGC input is least inductive
at 1 GHz there; doc/notes/ibis-file.md).

**Fix.** make_ibis.py writes C_comp by value, 160.08 / 118.33 / 194.47 fF (typ tt, min ff, max ss).
A comment line above it, `| C_comp by value: typ tt, min ff, max ss`, names the corner of each
column. It stops if tt's value does not lie between the other two. The clamp tables, temperatures
and voltages stay in corner order. The ibis bench (ibis/ibis_check.py) reads that line and the
C_comp row. It fails if either is missing or a column is NA, prints `ccomp_order_ok` (1 when
min <= typ <= max), and fails when the order is wrong. It compares each corner's fresh C_comp with
the column that corner landed in.

**Figures.** `signoff sim signoff/fujara_rx.toml ibis --corner C` on the regenerated file:

| corner | C_comp column | file (fF) | fresh (fF) | ccomp_error_pct | ccomp_order_ok | iv_error_pct |
|---|---|---|---|---|---|---|
| tt | typ | 160.08 | 160.08 | 0.000 | 1 | 0.024 |
| ss | max | 194.47 | 194.47 | 0.002 | 1 | 0.021 |
| ff | min | 118.33 | 118.33 | 0.003 | 1 | 0.026 |

`pytest -q tests/test_ami_kit.py -k ibis_ccomp` checks the same reading of the committed file. It
also checks that the bench reads a copy with min and max swapped as out of order, and fails on a
copy with an NA column.

## tt the largest

**Failure.** With the booster working at 1 GHz the pin's C_comp fell to 49.81 fF at tt, 45.45 at
ss and 47.84 at ff (the input node no longer rises to a capacitive 22 ohm at 1 GHz; what is left
is mostly the shielded input route and RS). tt's value is now the largest, so no assignment of the
three corners to typ, min and max keeps min <= typ <= max, and make_ibis.py stopped; it had opened
the file before building its text, so it left an empty `.ibs`.

**Fix.** typ stays tt's; min takes the smallest of the three corners and max the largest, so tt's
value bounds the max side as well, and a comment line names the corner left out and its value
(`| ff's C_comp, 47.84fF, lies between min and max`). The bench compares a corner named on the
`C_comp by value` line with its column, and a corner left out with its IBIS column (ff with max):
`make ibis` gives ccomp_error_pct 0.000 at tt, 0.008 at ss and 4.114 at ff, ccomp_order_ok 1 at
all three. make_ibis.py now builds the text before it opens the file.
