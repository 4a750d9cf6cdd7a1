# rx_fe layout: floorplan, wiring, and the failures met on the way

`layout/rx_fe.py` draws rx_fe from the kit's own PCells (nmos, pmos, rppd, cmim, through KLayout's
Python), with sizes and nets read from `spice/rx_fe.spice`; gdstk places them and draws the top
cell's wiring, rings, shields and ports, and writes `build/gds/rx_fe.gds`. It runs in
`.venv-layout` (`make gds`): `$PYTHON_EXE`, which carries KLayout, with gdstk beside it.

## Floorplan

Rows from the pads upward, the p half on the left and the n half mirrored on the right:

| row | left and right ends | centre |
|---|---|---|
| 0 | RS (series termination) | MCS, 4 segments a side, ABBAABBA |
| 1 | RD (load) | M1, 4 segments a side (10 fingers of 10 um each), ABBAABBA |
| 2 | R2, C2, CG, C1, C3, C4 | |
| 3 | R1, R3, R4, booster MB and RB, active inductor MA, RG, ML, CA, RP, loads RL and RT, MP3 | M3 ABBA, MS ABBA (own n-wells), substrate ties |
| 4 | CT | the shared bias (RD0 in rhigh, drawn straight) |

A p+ guard ring (Activ, pSD, contacts, Metal1, Metal2 on its foot and sides) closes rows 0 and 1;
its foot takes the input sinks' sources and joins both vss trunks. An n-well ring tied to vdd runs
1 um outside it. Each input comes in on Metal3 from the block's lower edge to RS, between two vss
lines on Metal3 and over a vss Metal2 plate. Both follow the isolation of the reference designs:
Design of a Single Chip CMOS Transceiver for the Fiber Optic Modules, section VI (guard rings round
the sensitive blocks, signal input lines covered by grounded metal). Multichannel Transimpedance
Amplifier Array in a 0.35 um CMOS Technology for Optical Communication Applications, section III.3,
isolates its channels by their own supply pads and 700 um of distance, which is the chip's
business, not this block's.

## Wiring

Every device is wrapped so that its terminals leave as Metal2 stubs on its top or bottom edge
(gate strap in poly and Metal1 above the fingers, drain strap in Metal2 over the upper half of the
fingers, source strap over the lower half, n-well tie joined to the source for a PMOS). Between two
rows lies a channel: one Metal3 track a net, Metal2 stubs up from the row below, Metal4 stubs down
from the row above (so the two never meet), tracks packed left to right and 1.2 um apart. A net
met in more than one channel climbs a Metal4 trunk at the block's edge; vdd and vss have one at
each edge. Tracks of the mA nets are wide: vdd and vss 3 um, x and d1 2.5 um; the stubs of M1
and MCS 3 um, and Metal3 doubles their drain and source straps (up to 11 mA a side in M1).

The rows are ordered so that each coupling capacitor faces, on either plate, the channel where the
other devices of that net are (C3 between d1's and g3's channels, C4 with both plates down toward
d3 and g4, CT below the bias row toward s3), and the gain stage and follower turn their pins down
toward the capacitors: d1, d3, g3, g4, s3 and the outputs stay in one channel each.

## Failures met

**Bent resistors unlike the schematic.** LVS read R1 as 433.6 um long against 423 um (R3, R4
492.98 against 480): it counts each bend as 2 w + ps (1.18 um at w 0.5) beyond the legs, while
the kit's rppd model counts 2 w / 1.85 + ps (0.727 um). Legs of l / (b + 1) were 2.5 % long to LVS.
Fix: each leg is shortened by the mean of the two bend lengths, which leaves both LVS and the model
within 0.7 % of the schematic (R3 at b = 11: 477.5 um to the model, 482.5 um to LVS). A short resistor
that must have both ends on one side (the active inductor's RG, 8 um) lies flat instead of bending
once, which would have cost it 2.8 %.

**Rows drawn twice.** The first placing pass, meant only to find the pins' x, also drew the
instances at y = 0, so every row overlapped row 0; Magic spent over 12 minutes of CPU in ext2spice
on it and was stopped. Fix: the first pass draws nothing.

**DRC M1.d** on M1R, the one transistor with fingers shorter than the two straps need (0.35 um):
its drain pad held 0.07 um2 of Metal1. Fix: that pad runs 0.25 um below the finger.

**DRC TM1.a** at CT once it became 16 um square: the top-plate tab had been drawn from the plate's
edge as a 10 um PCell places it (TopMetal1 0.04 um outside the MIM), but the PCell insets its
TopMetal1 by whatever its Vmim grid leaves (0.44 um at 16 um, 0.05 um at 19 um), so the tab stood
0.48 um proud of the plate's edge, a notch narrower than 1.64 um. Fix: the tab starts from the
PCell's own TopMetal1 edge.

**DRC LU.b** at the booster MB, and after the active inductor came in, at its sink ML: N+ Activ
more than 20 um from a substrate tie in row 3, where only the bent resistors stood beside them.
Fix: a tie beside each.

**Extracted bandwidth 1.08 GHz at ss against 2.59 GHz on the schematic** (row: 1.4 GHz; bw_ghz
as `signoff sim signoff/rx_fe.toml fe_ac --corner ss` printed it, the run itself void, see below).
The first floorplan kept all capacitors in one row and the gain stage with its pins up: d1, x, d3,
the outputs and g4 went through edge trunks, up to 185 fF on d1 and 70 fF on each output. Dropping
the wiring capacitors net by net (ngspice on the extracted netlist with fe_ac's operating point
and .ac only, ss) showed d3, g4 and the outputs to be what counts: the follower's gate sees d3
through C4, so g4's wiring and C4's bottom plate (Metal5 over substrate, about 14 fF) load d3
directly. Fix: the row order above, each capacitor between its nets' channels (1.30 GHz, printed
by the same command), tracks 1.2 um apart instead of 0.6 (1.36 GHz, ngspice as above); 2 um apart
gained only 0.007 GHz more for 29 um of height.

With the active inductor, RD 38 ohm and CT 0.38 pF (the circuit as merged), `signoff run
signoff/rx_fe.toml` gives 1.412 GHz at ss and 1.458 GHz at ss_cold (schematic: 2.443 GHz at ss,
`signoff sim signoff/fujara_rx.toml fe_ac --corner ss`): the row holds by 1 %. What is left on
the gain stage's nets is C4's bottom plate and the follower's gate on g4 (29 fF to vss), M3's
own drain-to-source wiring (8 fF), and the p and n halves' tracks crossing at the common centroid
(d3n to g4p 1.5 fF).

**fe_ac did not run on the extracted netlist.** signoff writes the extracted transistors finger
by finger as X0 ... Xn (`X0 xp g1p d1p vss sg13_lv_nmos w=2.5u l=0.13u`), so every probe of a
schematic name (`@n.xdut.xm1p.nsg13_lv_nmos[vsat]`, `[ids]`, `[gm]`, `[cgs]`, `@c.xdut.xcap.c1`)
was an ngspice error, which voids the run: fe_bandwidth_extracted was not measured although the
deck printed bw_ghz. First fix: an ngspice variable set in `signoff/rx_fe.toml` made fe_ac skip
its named probes on the extracted block, which left headroom, input bias, M1's least current and
the active inductor's figures unmeasured there. Fix that stands: fe_ac writes ngspice's `show`
tables of every transistor and capacitor, and `benches/fe_op.py` matches each finger to its
schematic device by its model, gate and source/drain nets, so the same figures come from the
schematic and from the extracted block (doc/benches.md, fe_ac).

Tried first: a netlist of the schematic's named devices with Magic's wiring capacitors added, as
the project's own extraction (signoff's `extracted`). It gave 1.93 GHz at ss where Magic's gives
1.59 GHz: ngspice simulates Magic's transistors finger by finger, and M1's 160 fingers as separate
devices put d1's corner at 3.18 GHz where one 160-finger device with the same summed junction
areas and perimeters puts it at 3.98 GHz. Magic's netlist is the one signed off.

**Fewer, wider fingers.** M1 as 40 fingers of 10 um (160 of 2.5 um before), MA and MS as 10 each:
477 extracted transistors instead of 761, and the extracted bandwidth at ss rose from 1.412 to
1.442 GHz with the same circuit (`signoff sim signoff/fujara_rx.toml fe_ac --corner ss`);
doc/notes/layout-rx_fe-fingers.md.
