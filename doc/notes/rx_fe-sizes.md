# rx_fe: sizes, currents and headroom ledger

The reasons and figures that stood as comments in `spice/rx_fe.spice` before it was cut to
labels, kept whole. The figures are the extracted block in `benches/fe_ac.sp` (`signoff sim
signoff/fujara_rx.toml fe_ac --corner C`) where a corner is named; the ledger is "ss_cold vds -
vdss = margin; ff ..." from the PSP operating point, extracted.

```
rx_fe: fujara-rx front end, one lane, fully differential

 pad -> RS (rppd) -> x (~0.3 V) -> M1 common gate -> RD -> d1
    booster MB senses x through C1 and drives M1's gate through C2 (the level shift:
    AC coupling, M1's gate biased from the M1 replica through R2, corners < 1 MHz)
 d1 -> C3 -> gain stage: two source-degenerated common-source halves M3 + RT || CT, each loaded
    by RL in series with an active inductor: PMOS MA with gate resistor RG (Z = (1 + s RG C) /
    (gm + s C)), its gate level-shifted by the sink ML, RP across it -> d3
 d3 -> C4 -> PMOS source follower MS (gate biased at vss through R4), current from MP3 -> out

ib: 50 uA sourced into the pin by the bias block. outp follows padp (non-inverting).
Figures below: the extracted block in benches/fe_ac.sp (signoff sim signoff/fujara_rx.toml
fe_ac --corner C), where a corner is named; "schematic" where it is this netlist alone.
Output common mode free: 0.55 V (ff) .. 0.66 V (ss_cold). Gain pad to output -2.5 .. -1.4 dB at
DC, -0.7 (ss) .. +0.5 dB (ss_cold) at 1 GHz, 2.2 .. 2.3 dB of peaking; bandwidth 2.78 (ss) ..
3.35 GHz (ff); supply 19.2 (ss) .. 20.9 mA (ff).

Sizing: sizing/tables (summary.md and {nmos,pmos}_{corner}.csv). Headroom ledger beside each
transistor: "ss_cold vds - vdss = margin; ff ..." from the PSP operating point, extracted.
rppd: 260 ohm/sq (tt), +-10 % at wcs/bcs, plus 35 ohm.um / w contact a side (resistors_mod.lib).
rhigh: 1360 ohm/sq (tt), +-25 % at wcs/bcs, TC -2300 ppm/K (resistors_mod.lib).
cap_cmim: 1.5 fF/um2 (+-10 %).  Drawn by layout/rx_fe.py: no wire-load capacitors here, the
wiring's capacitance comes with the extracted netlist (doc/notes/layout-rx_fe.md).
Fingers: each finger is its own device in the extracted netlist, so M1, MA and MS, which copy
no reference, have 18, 10 and 20 fingers of 10, 6 and 4.5 um; the copies in mirrors keep their
reference's finger (doc/notes/layout-rx_fe-fingers.md).
Active-inductor placements tried and why this one stands: doc/notes/rx_fe-active-inductor.md.

bias
MN0: the ib diode. 50 uA in 2 um at L 0.2: 25 uA/um, gm/ID ~8.5 at tt
     (nmos_tt.csv L 0.2: gm/ID 8 at 31.8 uA/um). RD0 (5.5 k at tt) drops 0.28 V so MN0 sits
     at vds ~ x, like the input sinks MCS it sets (a plain diode at vds = VGS = 0.65 V gave MCS
     only 5.6 mA at ss_cold: doc/notes/rx_fe-mirror.md). RD0 is rhigh: its drop falls where
     MN0's VGS falls (doc/notes/rx_fe-mirror-hot.md). Its source sits on the sinks' own strap.
     ledger ss_cold 0.267 - 0.186 = 81 mV; ff 0.303 - 0.187 = 116 mV (ff 105 C 1.14 V: 79 mV)
MN1: 50 uA copy into the PMOS diode MP0.  ledger ss_cold 0.494 - 0.186 = 308 mV; ff 515 mV
MP0: PMOS diode, 50 uA in 10 um at L 0.35: 5 uA/um, gm/ID ~9
     (pmos_tt.csv L 0.35: gm/ID 8 at 6.46 uA/um).  ledger ss_cold 0.646 - 0.186 = 460 mV; ff 367 mV
MP2: ~35 uA (0.62 x MP0) into the gain-stage replica M3R.
     ledger ss_cold 0.328 - 0.185 = 143 mV; ff 0.550 - 0.191 = 359 mV
M3R + RTR: 1/22 replica of a gain-stage half (M3 + RT): ng3 = VGS(M3) + 35 uA x 4.4 k, so each
     half runs 22 x 33 .. 38 uA = 0.67 (ss_cold) .. 0.81 mA (ff) with its source at ~0.15 V.
     ledger (diode) ss_cold 0.656 - 0.145 = 512 mV; ff 403 mV
Input-node replica.  MP1 sources ~60 uA into RX (5.9 k at tt): nxr ~0.34 V (58 uA at
ss_cold, 64 uA at ff: the PMOS copy rises where rppd falls). M1R, a diode fed from vdd
through RTOP (2 .. 6 uA), lifts nrg to nxr + VGS(M1): through R2 the M1 gates put x near nxr
(x = 0.301 V ss_cold, 0.315 ss, 0.335 tt, 0.348 ff). M1R is 0.35 um wide so that its VGS
follows M1 at 35 uA/um; RX 11 um holds MCS 55 mV over its vdss with ss devices and bcs
passives at 105 C (doc/notes/corners-crossed.md).
(A PMOS feeding the diode M1R from the top cannot work: at ss x >= 0.29 V for MCS (vdss
 0.24 V at 105 C) and x + VGS(M1) = 0.92 V leaves it 0.22 V against its own vdss of 0.19 V:
 doc/notes/rx_fe-replica.md.)
MP1 ledger ss_cold 0.767 - 0.186 = 581 mV; ff 0.901 - 0.191 = 711 mV
M1R ledger (diode) ss_cold 0.657 - 0.123 = 535 mV; ff 0.616 - 0.176 = 441 mV
MP4 -> MNB: the booster's own diode, 69 .. 78 uA (1.25:1 copy of MP0) in 4 um at L 0.13:
     MB copies it at 16 uA/um, gm/ID ~11, where a copy of MN0 ran 25 uA/um at L 0.2, gm/ID ~7.
     MP4 ledger ss_cold 0.474 - 0.186 = 288 mV; ff 498 mV. MNB (diode) ss_cold 509 mV; ff 399 mV

positive half, padp -> outp
RS: 44 ohm (w 10, l 1.42: 37 + 7 ohm contacts); with the input node at 3 .. 5 ohm the
    termination is 2 x (RS + Zin) = 88 (ff) .. 105 ohm (ss) at 10 MHz.  Carries +-5 mA.
MCSP: input bias sink, 127:1 copy of MN0: 6.29 (ss) .. 6.54 mA (ff); 25 uA/um at L 0.2,
      gm/ID ~8 (nmos_tt.csv L 0.2: gm/ID 8 at 31.8 uA/um, VDSAT 0.22 V). M1 keeps
      6.29 - 5 = 1.29 mA at +5 mA forced in (bench: 1.79 mA at ss, x rises and MCS with it).
      2 um fingers as MN0's: wider ones copy MN0 by a ratio that moves over the corners
      (+6.6 % at tt, +8.6 % at ss_cold with 3 um: doc/notes/layout-rx_fe-fingers.md).
      ledger ss_cold 0.301 - 0.186 = 114 mV; ff 0.348 - 0.187 = 161 mV (ss 0.315 - 0.238 = 77 mV)
M1P: common-gate input, 6.3 mA in 180 um: 35 uA/um, gm/ID ~8, gm 49 mS at ss (1/gm 20 ohm).
     180 um keeps the gate's capacitance low enough for the booster at 1 GHz, and its bias
     nrg = x + VGS(M1) under vdd at ss_cold. Carries 1.8 .. 11 mA at +-5 mA in.
     18 fingers of 10 um, contacted at one end.
     ledger ss_cold 0.603 - 0.197 = 407 mV; ff 0.714 - 0.201 = 512 mV
RDP: 33 ohm load: pad -> d1 gain 33/49; d1 = vdd - 0.21 V. 33 rather than 38 ohm since the
     booster flattened the input: the gain rose 3 dB at 1 GHz and the trained lane's h0 at
     ss_cold went to 279 mV against 250, schematic (doc/notes/rx_fe-booster-band.md); with 33
     ohm the extracted lane trains to h0 216 mV there.
Booster: C1 (2 pF) from x to MB's gate, biased from the booster diode MNB through R1 (220 k):
     corner 0.36 MHz. MBP: 25:1 copy of MNB, 1.54 (ss_cold) .. 1.93 mA (ff) in 100 um at
     L 0.13 (16 uA/um), gm 16 (ss) .. 21 mS (ff), 50 fingers of 2 um as MNB's; L 0.13 for less
     drain and gate capacitance a mS. RB 420 ohm (4 um wide for 1.6 mA): gm.RB ~4.8 with MB's
     rds. |1 + A| 4.6 (ss) .. 5.3 (ss_cold) at 10 MHz and 3.48 (ss) .. 3.93 (ff) at 1 GHz, so
     the input node stays at 0.20 .. 0.30 of 1/gm1 from DC to 1 GHz. At 1 GHz A is set by gm
     against M1's gate (C2 in series): M1 at 180 um, no other capacitance on the gate
     (doc/notes/rx_fe-booster-band.md).
     MB ledger ss_cold 0.461 - 0.156 = 304 mV; ff 385 mV (ss 0.439 - 0.192 = 248 mV)
C2 (5 pF) carries the booster output to M1's gate (0.9 of it across the gate's ~0.5 pF),
     biased at nrg through R2 (80 k): corner 0.37 MHz.
Gain stage half. C3 (2 pF) from d1, gate biased at ng3 through R3 (250 k): corner 0.32 MHz.
     M3P: 22:1 copy of M3R, 0.67 .. 0.81 mA in 55 um: ~14 uA/um, gm/ID ~12 (nmos_tt.csv L 0.13:
     gm/ID 12 at 11.7 uA/um); gm 8.9 (ss_cold) .. 9.8 mS (ff).
     RT (200 ohm) to vss: source at 0.15 V with no VDSAT floor, degeneration gm.RT ~1.8
     (doc/notes/rx_fe-gain-stage.md); CT (0.38 pF) across RT: zero at 2.1 GHz, the stage
     gains up to 1 + gm.RT at high frequency. 0.54 pF (1.5 GHz) beside the active inductor
     trained the lane at ss_cold to boost 3, h0 290 mV (row 250), before the booster worked
     at 1 GHz; a smaller CT now takes little off the 1 GHz gain (0.25 pF: -0.4 dB, schematic).
     M3 ledger ss_cold 0.324 - 0.150 = 174 mV; ff 0.517 - 0.160 = 357 mV (ss 175 mV)
     M3 keeps M3R's 2.5 um fingers: 10 of 5.5 um ran more current and compressed 0.94 dB at ss.
Load: RL in series with the active inductor MA || RP (doc/notes/rx_fe-active-inductor.md).
     DC: RL + RP || 1/gm(MA) ~ 320 + 200 ohm; above the zero 1/(2 pi RG C) (0.30 .. 0.44 GHz)
     MA's branch rises toward RG and the load toward RL + RP || RG ~ 950 ohm, up to the pole
     gm/(2 pi C) (4.0 .. 7.0 GHz): with the input flat to 1 GHz this lift is the block's 2.2 ..
     2.3 dB of peaking. RL 321 ohm: compression 0.50 dB at ss with RD 33 ohm.
     MA: PMOS diode through RG, 0.12 (ss_cold) .. 0.29 mA (ff) in 60 um, gm 2.5 .. 4.2 mS
     (1/gm 400 .. 240 ohm, RG 10 x that: inductive); wide and short for low VSG and vdss.
     RG 4.2 k (rppd, 0.5 um): L ~ RG C / gm ~ 130 nH at tt.
     ML: level shift, 30 uA (0.6:1 copy of MN0) through RG: 0.13 V, so MA's vsd is VSG - 0.13 V
     (0.30 .. 0.44 V) instead of VSG; the gate still follows ma at DC.
     CA 96 fF with Cgs 15 .. 19 fF: C sets the zero below 0.4 GHz at every corner.
     RP 737 ohm across MA: carries 65 (ff) .. 80 % (ss_cold) of the DC, so MA's share of the
     +-0.7 mA long-run swing stays small, and sets the branch's high-frequency level.
     MA (10 fingers of 6 um) ledger ss_cold 0.438 - 0.122 = 316 mV; ff 0.361 - 0.150 = 212 mV
     ML ledger ss_cold 0.556 - 0.183 = 373 mV; ff 0.766 - 0.186 = 580 mV
Output follower. C4 (2 pF) from d3 to MS's gate, biased at vss through R4 (250 k): corner
     0.32 MHz; the gate swings about 0 V, out = gate + VSG ~0.55 .. 0.66 V, so MP3 keeps
     >= 0.25 V across the swing at ss_cold (an NMOS follower fed from d3 would need its gate
     >= 0.8 V: doc/notes/rx_fe-gain-stage.md). Bulk tied to source (own n-well).
     MS: 0.88 (ss_cold) .. 1.0 mA (ff) in 90 um at L 0.13: ~10 uA/um, gm 8 (ss) .. 11 mS; Zout
     into the CTLE 125 ohm at 1 GHz at ss (108 tt, 103 ss_cold, 94 ff): its gate sits on the
     active inductor's ~1 k, so the current and not the width sets it. 20 fingers of 4.5 um.
     MS ledger ss_cold 0.663 - 0.166 = 497 mV; ff 0.547 - 0.181 = 367 mV
     MP3: 16:1 copy of MP0, its 2.5 um fingers (64, in 3 segments for their n-well ties).
     MP3 ledger ss_cold 0.477 - 0.186 = 291 mV; ff 0.713 - 0.191 = 522 mV
     The p half drives outn: pad -> d1 is non-inverting (current in lowers M1's current), the
     CS stage inverts and the follower follows, so crossing the outputs makes outp follow padp.

negative half, padn -> outn, the same
```
