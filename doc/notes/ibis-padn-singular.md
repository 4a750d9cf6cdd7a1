# IBIS bench: KLU found padn singular in the pad's DC sweep

Seen: the ibis bench's DC sweep of padp (-1.26 V to vdd + 1.26 V, padn on 200 fF and 100 nF as in
the lane) with `.options klu` printed "singular matrix: check node padn" at its first point at ss
(`signoff sim signoff/fujara_rx.toml ibis --corner ss`), then finished by dynamic gmin stepping;
the lane bench's ngspice check, which the ibis bench uses, fails a run on a singular matrix at any
node but PSP's noise node. Adding `.options rshunt=1e12` (as doc/notes/lane-op.md does for the
lane) made tt print the same warning as well.

Cause: padn's only DC path runs through the series rppd resistor into rx_fe (its capacitors are
open at DC), and KLU's first factorisation from the all-zero start takes that column as singular;
the default sparse solver's ordering does not (the same deck by hand: no singular warning, all 249
points). Sweeping from 0 V instead of -1.26 V kept the warning with KLU.

Fix: both ibis decks (one .op and a 1 GHz .ac point; the 249-point sweep) run on the default solver
with no rshunt: the sweep takes about 5 s against 3.4 s with KLU, and the whole bench 15 to 18 CPU
seconds a corner, within the architecture's 2 CPU minutes.
