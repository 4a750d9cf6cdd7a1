# rx_fe layout: floorplan, routes, currents, and the failures met on the way

`layout/rx_fe.py` draws rx_fe from the kit's own PCells (nmos, pmos, rppd, rhigh, cmim, through
KLayout's Python), with sizes and nets read from `spice/rx_fe.spice`; gdstk places them and draws
the top cell's routes, rings, shields and ports, and writes `build/gds/rx_fe.gds`. It runs in
`.venv-layout` (`make gds`): `$PYTHON_EXE`, which carries KLayout, with gdstk beside it. The block
is 493.6 x 346.3 um (`signoff run signoff/rx_fe.toml`: rx_fe.area_um2 = 1.7092e+05).

## Floorplan

Rows from the pads upward, the P half on the left and the N half mirrored on the right:

| row | left and right ends, outward from the middle | middle |
|---|---|---|
| 0 | RS (series termination) | MCS, 4 segments a side, ABBA, then RD0, MN0, MN1, then ABBA |
| 1 | RD (load), pins 12 um | M1, 4 segments a side (its 18 fingers of 10 um as 5, 5, 4, 4), ABBAABBA |
| 2 | R2, C2, RB, MB, C1, R1, C3 (ties beside MB) | MNB, MB's diode, between two ties |
| 3 | RL, R4, C4 (its bottom-plate tab by its top plate's, toward the middle), R3 | M3 AB, MS ABBA, M3 BA, pins down, ties between them |
| 4 | RP, MA, RG, ML, CA, RT, CT, MP3 (3 segments) | |
| 5 | | the shared bias (RTOP, MP0, MP2, M3R and RTR turned over, MP4, MP1, M1R, RX), ties |

A p+ guard ring (Activ, pSD, contacts, Metal1) closes rows 0 and 1 and is tied to vss at the middle
of its foot, where the input sinks' strap leaves; an n-well ring tied to vdd runs 1 um outside it.
Each input comes in on Metal3 from the block's lower edge to RS, between two vss lines on Metal3 and
over a vss Metal2 plate. Both follow the isolation of the reference designs: Design of a Single
Chip CMOS Transceiver for the Fiber Optic Modules, section VI (guard rings round the sensitive
blocks, signal input lines covered by grounded metal). Multichannel Transimpedance Amplifier Array
in a 0.35 um CMOS Technology for Optical Communication Applications, section III.3, isolates its
channels by their own supply pads and 700 um of distance, which is the chip's business, not this
block's.

MN0, whose source sets the input sinks' current, sits in the middle of the sinks' row with its
source pin on the sinks' own strap (Kelvin), at the point where the strap's current leaves for the
vss port; MN1, its other copy, sits beside it on the same strap, so the PMOS mirrors' reference is
the sinks' ground too (with MN1 in the bias row, 15 mV of spine and bar drop under it gave MN1 6 %
less current in the RC-extracted run, and every PMOS copy with it). For the same reason MNB, MB's
diode, sits in the middle of MB's row with its source on MB's vss track, where no current flows
between the two MBs, and RTR returns to vss on the track beside RT's (M3R and RTR turned over).

## Routes

Every device is wrapped so that its terminals leave as Metal2 pins on its top or bottom edge (gate
strap in poly and Metal1 above the fingers, drain strap in Metal2 over the upper half of the
fingers, source strap over the lower half, n-well tie joined to the source for a PMOS; a MIM's
plates through 0.6 um pins). Between two rows lies a channel. The script's tables say where each
net runs:

- `TRACKS`: a channel's Metal3 tracks, bottom up, each a list of nets (or a net's left or right
  piece). A net's track runs between its outermost pins in that channel; the pins of the row below
  rise to it on Metal2, those of the row above drop to it on Metal4, with via arrays where they
  meet. Two nets share a track only where the table puts them on one, and the script stops if
  they would meet, or if a pin's net has no track.
- `CURRENT` and `WIDTH`: what a track carries where it is over 1 mA, and the supply and source
  tracks drawn wider for their drop; the track is that wide over the pins that carry the current,
  0.5 um beyond them.
- `COLUMNS`: the bias nets (ib, nbp, ng3, nbb, nrg), each on its own Metal4 column beyond the rows'
  left and right ends, from its lowest channel to its highest.
- `LINKS`: a Metal4 link between two channels at a named x (x from the sinks' channel up to C1's
  top plate; nxr past the bias row).
- `SPINE` and `BAR`: vss on TopMetal1 (with Metal4 and Metal5 under it along the lower edge), vdd on
  TopMetal2, each a bar along the block's lower edge with the port at its middle and a spine up
  each end; each channel's supply track meets both spines through a via stack.
- RD's vdd goes straight down from RD on TopMetal2 to the vdd bar (tying the n-well ring on the
  way); the input sinks' strap (Metal2 to Metal4, 6 um) takes MCS's, MN0's and MN1's sources and
  leaves at its middle (7 um) for the vss bar.

The channel orders keep the nets that set the bandwidth and the booster short and apart: each g1
track lies beside the other half's d1, which moves with it, and M1's gate pins rise to it without
crossing a d1 track; bd and bg are the lowest tracks of their channel, next to MB, C1, C2 and RB;
C4 stands next to M3 and MS, past RL and R4, with both plates down, so d3 and g4 stay in one
channel; C2's bottom plate (g1) leaves at its inner end, next to M1's gates.

## Current and resistance

The rule: SG13G2 Process Specification, section 2.15, Maximum Current Densities (11 years at
105 C): Metal1 1 mA/um (lines over 0.36 um; 0.36 mA for 0.16 to 0.36 um), Metal2 to Metal5 2 mA/um
(lines over 0.3 um; 0.6 mA for 0.2 to 0.3 um), TopMetal1 15 and TopMetal2 16 mA/um, Contact 0.3 mA,
Via1 to Via4 0.4 mA, TopVia1 1.4 mA and TopVia2 10 mA a cut. Resistance: section 2.13, sheet
resistance (target, max): Metal1 110 (135), Metal2 to Metal5 88 (103), TopMetal1 18 (21), TopMetal2
11 (14.5) mohm/sq; section 2.14, Via1 to Via4 9 (20), TopVia1 2.2 (4), TopVia2 1.1 (2.2) ohm a cut.
The ledger uses the targets; at the max figures its drops are up to 17 % (metal) and 2.2 times (vias)
larger.

The currents are the most each device carries, from the schematic's figures: M1 11.5 mA (5 mA of
line current out of the pad on top of MCS's 6.5 mA), RD 11.5, MCS 6.5 (ss_cold, ff), RS 5, MB and RB
1.6; M3 and RT 0.8, MS and MP3 1.0 are listed for their source tracks. The script sizes each
current-carrying track from the rule, checks each current-carrying pin's stub and via array and
each piece of the ledger against it, and stops if one is short.

The ledger, the P half (the N half is its mirror), printed by `.venv-layout/bin/python
layout/rx_fe.py --ledger`. A track fed and tapped at several points gives the most voltage between
two of its points; a path's total adds its pieces, each at its most current, so it bounds the drop:

| path | piece | layer | w (um) | l (um) | cuts | R (ohm) | I (mA) | IR (mV) |
|---|---|---|---|---|---|---|---|---|
| vdd: port to RDP | bar, port to RD's drop | TopMetal2 | 12.00 | 32.5 |  | 0.030 | 15.00 | 0.45 |
| vdd: port to RDP | drop | TopMetal2 | 12.00 | 41.5 |  | 0.038 | 11.50 | 0.44 |
| vdd: port to RDP | TopVia2 | Via |  |  | 6 | 0.183 | 11.50 | 2.11 |
| vdd: port to RDP | TopVia1 | Via |  |  | 26 | 0.085 | 11.50 | 0.97 |
| vdd: port to RDP | Via4 | Via |  |  | 150 | 0.060 | 11.50 | 0.69 |
| vdd: port to RDP | Via3 | Via |  |  | 150 | 0.060 | 11.50 | 0.69 |
| vdd: port to RDP | Via2 | Via |  |  | 150 | 0.060 | 11.50 | 0.69 |
| vdd: port to RDP | RD's pin | Metal2 | 12.00 | 1.0 |  | 0.007 | 11.50 | 0.08 |
| vdd: port to RDP | Via1 on RD's contacts | Via |  |  | 41 | 0.220 | 11.50 | 2.52 |
| vdd: port to RDP | total | | | | | | | **8.6** |
| d1p: RDP to M1P's drains | Via1 on RD's contacts | Via |  |  | 41 | 0.220 | 11.50 | 2.52 |
| d1p: RDP to M1P's drains | RD's pin and stub | Metal2 | 12.00 | 20.5 |  | 0.150 | 11.50 | 1.73 |
| d1p: RDP to M1P's drains | Via2 | Via |  |  | 300 | 0.030 | 11.50 | 0.34 |
| d1p: RDP to M1P's drains | track | Metal3 | 5.80 | 51.8 |  | 0.786 | 11.50 | 5.77 |
| d1p: RDP to M1P's drains | an M1 segment's drain stub | Metal2 | 1.60 | 19.5 |  | 1.072 | 2.88 | 3.08 |
| d1p: RDP to M1P's drains | its Via2 | Via |  |  | 36 | 0.250 | 2.88 | 0.72 |
| d1p: RDP to M1P's drains | total | | | | | | | **14.2** |
| xp: M1P's sources to MCSP and RSP | an M1 segment's source, Via2 | Via |  |  | 15 | 0.600 | 2.88 | 1.72 |
| xp: M1P's sources to MCSP and RSP | an M1 segment's source, Via3 | Via |  |  | 15 | 0.600 | 2.88 | 1.72 |
| xp: M1P's sources to MCSP and RSP | its Metal4 stub | Metal4 | 2.55 | 14.1 |  | 0.487 | 2.88 | 1.40 |
| xp: M1P's sources to MCSP and RSP | its Via3 on the track | Via |  |  | 60 | 0.150 | 2.88 | 0.43 |
| xp: M1P's sources to MCSP and RSP | track, at -5 mA of line current | Metal3 | 5.80 | 177.1 |  | 2.686 | 6.62 | 8.83 |
| xp: M1P's sources to MCSP and RSP | a sink segment's drain stub | Metal2 | 3.00 | 9.2 |  | 0.270 | 1.62 | 0.44 |
| xp: M1P's sources to MCSP and RSP | its Via2 | Via |  |  | 72 | 0.125 | 1.62 | 0.20 |
| xp: M1P's sources to MCSP and RSP | RS's stub | Metal2 | 4.00 | 10.2 |  | 0.224 | 5.00 | 1.12 |
| xp: M1P's sources to MCSP and RSP | its Via2 | Via |  |  | 96 | 0.094 | 5.00 | 0.47 |
| xp: M1P's sources to MCSP and RSP | Via1 on RS's contacts | Via |  |  | 21 | 0.429 | 5.00 | 2.14 |
| xp: M1P's sources to MCSP and RSP | total | | | | | | | **18.5** |
| padp: port to RSP | Metal3 line | Metal3 | 4.00 | 28.7 |  | 0.631 | 5.00 | 3.16 |
| padp: port to RSP | Via2 | Via |  |  | 16 | 0.562 | 5.00 | 2.81 |
| padp: port to RSP | Via1 on RS's contacts | Via |  |  | 21 | 0.429 | 5.00 | 2.14 |
| padp: port to RSP | total | | | | | | | **8.1** |
| vss: MCS's sources to the port | strap, Metal2 to Metal4, to MN0's source | Metal2 | 6.00 | 159.4 |  | 0.779 | 6.50 | 1.55 |
| vss: MCS's sources to the port | way out, Metal2 to Metal4 | Metal2 | 7.00 | 8.7 |  | 0.036 | 13.00 | 0.47 |
| vss: MCS's sources to the port | Via3 to the bar | Via |  |  | 350 | 0.026 | 13.00 | 0.33 |
| vss: MCS's sources to the port | total | | | | | | | **2.4** |
| vdd: port to RBP | bar, port to the spine | TopMetal2 | 12.00 | 244.3 |  | 0.224 | 3.50 | 0.78 |
| vdd: port to RBP | spine | TopMetal2 | 10.00 | 87.2 |  | 0.096 | 3.50 | 0.34 |
| vdd: port to RBP | TopVia2 at the spine | Via |  |  | 10 | 0.110 | 1.60 | 0.18 |
| vdd: port to RBP | TopVia1 at the spine | Via |  |  | 44 | 0.050 | 1.60 | 0.08 |
| vdd: port to RBP | Via4 at the spine | Via |  |  | 168 | 0.054 | 1.60 | 0.09 |
| vdd: port to RBP | Via3 at the spine | Via |  |  | 168 | 0.054 | 1.60 | 0.09 |
| vdd: port to RBP | track | Metal3 | 4.00 | 166.4 |  | 3.661 | 1.60 | 5.86 |
| vdd: port to RBP | Via3 to RB's stub | Via |  |  | 64 | 0.141 | 1.60 | 0.23 |
| vdd: port to RBP | RB's Metal4 stub | Metal4 | 3.96 | 6.4 |  | 0.142 | 1.60 | 0.23 |
| vdd: port to RBP | Via3 under RB | Via |  |  | 24 | 0.375 | 1.60 | 0.60 |
| vdd: port to RBP | Via2 under RB | Via |  |  | 24 | 0.375 | 1.60 | 0.60 |
| vdd: port to RBP | Via1 on RB's contacts | Via |  |  | 8 | 1.125 | 1.60 | 1.80 |
| vdd: port to RBP | total | | | | | | | **10.9** |
| bdp: RBP to MBP | Via1 on RB's contacts | Via |  |  | 8 | 1.125 | 1.60 | 1.80 |
| bdp: RBP to MBP | RB's stub | Metal2 | 3.96 | 2.6 |  | 0.058 | 1.60 | 0.09 |
| bdp: RBP to MBP | its Via2 | Via |  |  | 16 | 0.562 | 1.60 | 0.90 |
| bdp: RBP to MBP | track | Metal3 | 0.80 | 22.2 |  | 2.447 | 1.60 | 3.92 |
| bdp: RBP to MBP | MB's drain stub | Metal2 | 1.00 | 1.6 |  | 0.141 | 1.60 | 0.23 |
| bdp: RBP to MBP | its Via2 | Via |  |  | 4 | 2.250 | 1.60 | 3.60 |
| bdp: RBP to MBP | total | | | | | | | **10.5** |
| vss: MBP to the port | Via2 under MB | Via |  |  | 18 | 0.500 | 1.60 | 0.80 |
| vss: MBP to the port | Via3 under MB | Via |  |  | 18 | 0.500 | 1.60 | 0.80 |
| vss: MBP to the port | MB's Metal4 stub | Metal4 | 3.00 | 11.6 |  | 0.340 | 1.60 | 0.54 |
| vss: MBP to the port | its Via3 | Via |  |  | 48 | 0.188 | 1.60 | 0.30 |
| vss: MBP to the port | track | Metal3 | 4.00 | 131.2 |  | 2.886 | 1.60 | 4.62 |
| vss: MBP to the port | Via3 at the spine | Via |  |  | 168 | 0.054 | 1.60 | 0.09 |
| vss: MBP to the port | Via4 at the spine | Via |  |  | 168 | 0.054 | 1.60 | 0.09 |
| vss: MBP to the port | TopVia1 at the spine | Via |  |  | 44 | 0.050 | 1.60 | 0.08 |
| vss: MBP to the port | spine | TopMetal1 | 10.00 | 94.0 |  | 0.169 | 3.50 | 0.59 |
| vss: MBP to the port | bar, spine to the port (TopMetal1) | TopMetal1 | 12.00 | 231.3 |  | 0.347 | 3.50 | 1.21 |
| vss: MBP to the port | total | | | | | | | **9.1** |
| vdd: port to the bias row (channel 4) | bar | TopMetal2 | 12.00 | 244.3 |  | 0.224 | 3.50 | 0.78 |
| vdd: port to the bias row (channel 4) | spine | TopMetal2 | 10.00 | 294.3 |  | 0.324 | 3.50 | 1.13 |
| vdd: port to the bias row (channel 4) | total | | | | | | | **1.9** |
| vss: port to the bias row (channel 4) | bar | TopMetal1 | 12.00 | 231.3 |  | 0.347 | 3.50 | 1.21 |
| vss: port to the bias row (channel 4) | spine | TopMetal1 | 10.00 | 299.5 |  | 0.539 | 3.50 | 1.89 |
| vss: port to the bias row (channel 4) | total | | | | | | | **3.1** |

The worst total is x's, 18.5 mV at -5 mA of line current (8.8 mV of it along the track between M1's
segments, the sinks' drains and RS); the worst single piece is that track. In the drawn block, each
M1 finger's drain and source strip is the PCell's Metal1 (0.16 um) from the contacts on one half of
the finger to the strap's vias on the other: at M1's 6.2 mA of bias it carries 0.31 mA, under the
0.36 mA of a 0.16 um line, but at 11.5 mA (the 5 mA line-current extreme, not a DC state) 0.58 mA.

## The nets that set the bandwidth and the booster

fe_ac on the extracted block, `signoff sim signoff/fujara_rx.toml fe_ac --corner C` (the same
figures as `signoff run signoff/rx_fe.toml` prints), against the schematic at ss (the same command
with a scratch copy of the configuration that has no `layout` key for rx_fe):

| figure | schematic ss | extracted ss | extracted ss_cold | extracted tt | extracted ff |
|---|---|---|---|---|---|
| bw_ghz | 4.229 | 2.780 | 3.074 | 3.083 | 3.349 |
| boost_1pa_1g (\|1 + A\| at 1 GHz) | 3.981 | 3.475 | 3.829 | 3.727 | 3.931 |
| zx_gm1_1g | 0.265 | 0.304 | 0.276 | 0.282 | 0.265 |
| zout_1ghz_ohm | 130.1 | 124.7 | 103.0 | 108.4 | 94.3 |
| rl_db | 31.4 | 30.2 | 35.1 | 32.9 | 23.6 |
| headroom_mv | 76.6 | 76.9 | 80.7 | 96.3 | 115.9 |
| ibias_ma | 6.284 | 6.286 | 6.506 | 6.482 | 6.540 |
| gain_1ghz_db | 0.52 | -0.66 | 0.50 | -0.34 | -0.33 |
| peaking_db | 2.72 | 2.27 | 2.32 | 2.27 | 2.24 |
| compression_db | 0.52 | 0.50 | 0.07 | 0.09 | -0.03 |
| i_ma | 19.18 | 19.18 | 19.53 | 20.18 | 20.91 |

The figures above are for the circuit as it now is (M1 180 um, the booster at L 0.13, RD 33 ohm);
the drawing was first made for M1 at 200 um and the booster at L 0.2, where |1 + A| at 1 GHz was
3.03 extracted at ss.

Wiring capacitance on the booster's nets, ss, on the first drawing (Magic's Cw lines of the extracted netlist; what
dropping them gave, by ngspice on a copy of the run folder): bd 48 fF to all, 41 of it to vss (MB's
own drain-to-source strips 15 fF and C2's top plate 10 fF among it); g1 61 fF, 41 to vss (C2's
bottom plate 35 fF) and 6 to its own d1; bg 44 fF (C1's bottom plate 16 fF, MB's gate strap 8 fF).
Dropping all of bd's gave +0.12 on |1 + A| at 1 GHz, g1's +0.21, bg's +0.05; per fF, g1 to its own
d1 costs three times g1 to vss (0.008 against 0.0025 a fF), since d1 moves against g1. A plate swap
of C2 would move 25 fF from g1 to bd, which cost the same per fF: no gain.

## RC-extracted run, ss

`signoff sim build/rc/rx_fe_rc.toml fe_ac --corner ss`, where build/rc/rx_fe_rc.toml (scratch, not
committed, outside CI) is signoff/rx_fe.toml with `[[cell]] name = "rx_fe" parasitics = "rc"` and
no fault; against `signoff sim signoff/fujara_rx.toml fe_ac --corner ss` (capacitance only), the
circuit and drawing as they now are. fe_op.py reads the RC netlist's nodes (`net__piece`) as their
net, so both columns come from the bench and its post as they stand.

| figure (ss) | capacitance only | RC |
|---|---|---|
| input bias, P side (MCSP), mA | 6.286 | 6.186 |
| input bias, N side (MCSN), mA | 6.286 | 6.175 |
| bw_ghz | 2.780 | 2.273 |
| rl_db | 30.17 | 23.11 |
| zdiff_ohm | 104.7 | 112.6 |
| boost_1pa_1g | 3.48 | 3.16 |
| zout_1ghz_ohm | 124.7 | 131.7 |
| gain_1ghz_db | -0.66 | -1.28 |
| compression_db | 0.50 | 0.92 |
| headroom_mv | 76.9 | 66.1 |
| i_ma | 19.18 | 18.83 |

At ss_cold the RC run gives bw 2.43 GHz, rl 25.8 dB, |1 + A| 3.46 and compression 0.54 dB.
The RC netlist also carries the poly of the gates and resistor heads (the kit's rppd with
postsim=1 leaves its heads to the extraction), so the input's series resistance rises 4 ohm a side
(zdiff) and the copies run 1.5 to 7 % short of their capacitance-only currents (M3 4.3 to 4.7 %,
MA 6 to 7 %, MB 3 %, MCS and M1 1.6 to 1.7 %). Where the RC run probes a net, it probes one node of
that net's mesh (the port's, or the label's): |1 + A| reads vx at the node named xp, which moves
with the mesh, so the RC column's booster figures shift by a few per cent between drawings that
leave the capacitance-only ones unchanged.

## Failures met

**Sized for the circuit it was first drawn for** (found on reading the script against the last
runs; not yet mended). The script's DEVI and CURRENT tables hold the booster MB and RB at 1.6 mA,
M1 at 11.5 mA, the input sinks at 6.5 mA and the follower at 1.0 mA. Since MB moved to L 0.13 it
runs 1.55 mA at ss but 1.93 mA at ff and 1.83 mA with ff devices at 105 C and 1.14 V; the sinks run
6.54 mA at ff (M1 11.54 mA at -5 mA), and 7.75 mA at the crossed ff_wcs (fe_ac on the extracted
block; the booster 1.97 mA, the follower 1.13 mA there). The density rule is stated at 105 C,
where the locked corner ss is within the tables, but the tracks and via arrays of bd and RB are
short of the rule at the ff currents. Fix, to do: the tables from the largest corner's figures,
then DRC, LVS, fe_ac and the lane again (pending rx_fe_layout_currents).

**Compression 1.38 dB in the RC run at ss** (row 1 dB; 0.50 dB capacitance only). Setting every
wire resistor of the outputs' nets to 1 mohm in a copy of the run folder (ngspice, ss) took it to
0.81 dB; with only the outputs' wire resistors left in, it was 1.16 dB. The output ports were
labelled at the far end of a 0.5 um stub of their tracks, where the CTLE and the bench's probe sit.
Fix: each output port mid-way along its 2 um track, beside the follower: 0.92 dB at ss and 0.54 dB
at ss_cold in the RC run; the capacitance-only netlist is unchanged.

**Stubs from the x-only placing pass** (DRC M2.b 43, M2.e 14). The channels' pins were kept from
the first pass, which places every row at y = 0 to find x, so each stub ran from y = 0 to its
track. Fix: each channel takes its pins again once both its rows are placed.

**LU.a at MP3, LU.b in the bias row.** MP3's 64 fingers as one device left its far end 48 um from
its n-well tie; the bias row's middle was 27 um from a substrate tie. Fix: MP3 in 3 segments, each
with its tie; a tie in the middle of the bias row.

**Landing vias one row short.** The script's own check stopped the build: an M1 segment's source
landed with 5 cuts for 2.9 mA. The array's height left out the 0.1 um under the row, and the cut
count subtracted the inset twice. Fix: both counted once; landings of current-carrying pins at
least 1.5 um tall.

**Sized for current, not for drop.** Tracks at the kit's current density alone (0.8 um for MB's
and RB's 1.6 mA, 156 um long) and 4 um Metal4 and Metal5 spines gave 50 mV from the ports to RB and
MB and 29 mV to the bias row (ledger). Fix: the supply tracks of channels 1, 2 and 4 widened (2 to
4 um), RD's and MB's pins and RD's via stack enlarged, and the bars and spines moved to TopMetal1
and TopMetal2: 11, 9 and 3 mV.

**Booster at 1 GHz 2.99 at ss** (target 3) on the first drawing of these routes: g1 beside g1n and
under M1's drain pins, which ran beside its gate pins. Fix: each g1 track beside the other half's
d1 and below it, M1's drain pins 1.6 um (clear of the gate pins), C2's bottom-plate tab at its inner
end, capacitor pins 0.6 um: 3.03.

**DRC V3.a** where the strap's way out and the vss bar laid two Via3 arrays over one box (350
overlapping cuts). Fix: one array.

**Sources 20 to 30 mV apart in the RC run** on M3's degeneration node s3 and the outputs, 0.7 to
0.9 mA on 0.5 um tracks 80 to 120 um long: M3 9 % short of its capacitance-only current,
compression 2.95 dB. Fix: 2 um tracks (s3 and the outputs are low-impedance nodes): compression
1.41 dB, M3 6 % short.

**Mirrors split across the block's vss** in the RC run: RT returned to vss on channel 4's track
and RTR on channel 5's, and MNB's source sat in the bias row, away from MB's: M3 6 % and MB 4 %
short. Fix: RTR turned over onto channel 4's track (5 um), and MNB moved beside MB's
row, its source on MB's vss track: M3 4.5 % and MB 3 % short, |1 + A| in the RC run 2.75.


**Bent resistors unlike the schematic.** LVS read R1 as 433.6 um long against 423 um (R3, R4
492.98 against 480): it counts each bend as 2 w + ps (1.18 um at w 0.5) beyond the legs, while
the kit's rppd model counts 2 w / 1.85 + ps (0.727 um). Legs of l / (b + 1) were 2.5 % long to LVS.
Fix: each leg is shortened by the mean of the two bend lengths, which leaves both LVS and the model
within 0.7 % of the schematic (R3 at b = 11: 477.5 um to the model, 482.5 um to LVS). A short resistor
that must have both ends on one side (the active inductor's RG, 8 um) lies flat instead of bending
once, which would have cost it 2.8 %.

**Routes unaware of current.** The drawing before this one wired every net through an automatic
left-edge channel router with edge trunks: tracks of 0.5 um up to 354 um long, and the input sinks'
12.6 mA returned through the guard ring's foot, a Metal2 strip 1.2 um wide, estimated at 5 ohm,
which would lift their sources about 65 mV (4.24 mA a side against the 6 mA of the +-5 mA case).
The extraction carries capacitance only, so the sign-off run saw none of it. Fix: this drawing's
explicit routes, sized by the table above, and the sinks' own strap with MN0 on it.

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

**Extracted bandwidth 1.08 GHz at ss against 2.59 GHz on the schematic**, in the drawing that
wired every net through a channel router with edge trunks (row: 1.4 GHz; bw_ghz
as `signoff sim signoff/rx_fe.toml fe_ac --corner ss` printed it, the run itself void, see below).
The first floorplan kept all capacitors in one row and the gain stage with its pins up: d1, x, d3,
the outputs and g4 went through edge trunks, up to 185 fF on d1 and 70 fF on each output. Dropping
the wiring capacitors net by net (ngspice on the extracted netlist with fe_ac's operating point
and .ac only, ss) showed d3, g4 and the outputs to be what counts: the follower's gate sees d3
through C4, so g4's wiring and C4's bottom plate (Metal5 over substrate, about 14 fF) load d3
directly. Fix: a row order with each capacitor between its nets' channels (1.30 GHz, printed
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
