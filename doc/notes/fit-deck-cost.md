# Fit: the first small-signal deck took 3 minutes

Seen: chain_ac.sp with ref_ladder in it took 184 CPU s at tt, most of it operating points: each
`ac` recomputes one, and every one went through dynamic gmin stepping (the direct Newton start
fails). An operating point cost 4.4 s with the ladder and 0.9 s without; the channel costs little.
The first version also hung for ten minutes: the channel's nodes behind the 100 nF capacitors had no
DC path (as doc/notes/lane-op.md), and each later operating point fell to a transient op.

Cause: the ladder's 400 rppd units and 430 switch and decoder devices, in a deck that needs about
14 operating points; and no rshunt.

Fix: `.options rshunt=1e12` in chain_ac.sp; the ladder runs once in its own deck (ladder.sp), and
the small-signal decks hold slicer_err's references at its measured levels with ideal sources
(its 600 fF decoupling makes them AC ground anyway). The mute and the output impedance run at codes
0 and 7 only. KLU was tried and was slower (11 s an operating point).
