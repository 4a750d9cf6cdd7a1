* slicer_err: the error slicer. The data slicer's StrongARM core and NAND SR
* latch (spice/slicer.spice, same devices and sizes) with a second input pair
* for the threshold, and no trim (its offset is absorbed by the dLev loop).
*   clk high = evaluate, clk low = precharge (q, qb hold the last decision).
*   q = 1 when (inp - inn) > (refp - refn).
*
* The reference pair (XM1r, XM2r) is the data pair's device at 5/6 of
* its width, with its own tail switch (XM0r), cross-wired: refp pulls on the
* inn side (dn), refn on the inp side (dp). The currents into dp and dn are
*   I(dp) = f(inp) + f(refn),  I(dn) = f(inn) + f(refp),
* so with equal pairs at one common mode the threshold would be the
* reference difference itself, whatever the pairs' large-signal shape. The
* data inputs' common mode dips at the clock edge (the slicers' kick on the
* CTLE output) while the references sit on 600 fF: the narrower reference
* pair undoes that (see the pair).
* Kickback: the data inputs have a capacitor of their device's overlap Cgd
* to the opposite integration node, the references a half-width MOS dummy
* there (spice/slicer.spice, Kickback).
* The reference's common mode comes from ref_ladder (283/400 of vdd), the
* same ratio as the CTLE's CMFB reference, so the two pairs track.
*
* Headroom (ss_cold, vdd 1.14 V): as the data slicer: each pair's source
* falls to about 0.1 V, VGS about 0.7 V at the CM 0.81 V of 1.14 V, above
* the 0.52 V for 1 uA/um (sizing/tables/summary.md, L 0.13, ss_cold); the
* lowest reference gate (refn at code 63, 0.63 V at 1.14 V) still has
* 0.53 V, while its partner refp (0.99 V) carries the pair's current.
*
* Size of the cell about 20 x 12 um: no net runs over 20 um, so no wire load.
* The reference pair and its tail stand in for the data slicer's trim banks
* on dp/dn (similar capacitance), so the timing stays near the slicer's.

.subckt slicer_err inp inn refp refn clk q qb vdd vss

* -- tail switch: W 12 um, twice the pair, so that its VDS stays about
* 0.1 V at the pair's peak current (about 0.55 mA at VGS 0.75 V: ID/W
* 46 uA/um at VGS 0.7 V, L 0.13, tt, sizing/tables/nmos_tt.csv, times 12 um)
XM0  s   clk vss vss sg13_lv_nmos w=12u l=0.13u ng=12

* -- input pair: W 6 um (ng 6, 1 um fingers near the tables' 1.25 um).
* At VGS 0.7 V, L 0.13: gm/ID 7.5, ID/W 46 uA/um, Cgg 1.33 fF/um
* (sizing/tables/nmos_tt.csv) -> 0.28 mA and 2.1 mS per side at the start
* of evaluation; Cgg 8 fF per side, under the 12 fF row with overlap Miller.
* With the latch below, 4 um (tail 8 um) gave q at 447 ps for 2 mV at ss_cold,
* 6 um (tail 12 um) 411 ps (data slicer).
XM1  dp  inp s   vss sg13_lv_nmos w=6u l=0.13u ng=6
XM2  dn  inn s   vss sg13_lv_nmos w=6u l=0.13u ng=6

* -- neutralising capacitors (as the data slicer): each data input to the
* opposite integration node, about the device's overlap Cgd
XD1  inp dn  cap_cmim w=1.14u l=1.14u
XD2  inn dp  cap_cmim w=1.14u l=1.14u

* -- cross-coupled NMOS: W 3 um, half the pair. At the metastable level
* (op, on about 0.6 V at ss_cold) VGS 0.6 V gives only 5.7 uA/um at gm/ID 16.5
* (nmos_ss_cold.csv, L 0.13): regeneration there is near weak inversion,
* tau about 60 ps; 4 to 6 um added more self-load than gm (slower, run notes)
XM3  op  on  dp  vss sg13_lv_nmos w=3u l=0.13u ng=3
XM4  on  op  dn  vss sg13_lv_nmos w=3u l=0.13u ng=3

* -- cross-coupled PMOS: W 3 um (PMOS ID/W 18 against NMOS 39 uA/um at
* gm/ID 8, L 0.13, tt, summary.md): restores the winning output to vdd
XM5  op  on  vdd vdd sg13_lv_pmos w=3u l=0.13u ng=3
XM6  on  op  vdd vdd sg13_lv_pmos w=3u l=0.13u ng=3

* -- precharge PMOS on the outputs and on the integration nodes: W 1 um
* each (ID/W 18 uA/um at gm/ID 8, pmos_tt.csv, far more in triode at VSG
* vdd): restore about 20 fF within 150 ps of the 500 ps low phase, ss_cold
XM7  op  clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XM8  on  clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XM9  dp  clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XM10 dn  clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* -- reference pair and its tail: the data pair's devices at 5/6 of its
* width (5 of its 1 um fingers). From the CTLE's output impedance the data
* inputs' common mode dips about 60 mV at the clock edge (the slicers'
* kick on 80 fF) while the references sit on 600 fF, so the data pair
* integrates weaker: with equal pairs the threshold came out 1.10 to 1.17 x
* code x 6 mV (slicer_tr, tt and ss_cold); 5.25/6 left +4 % at tt and
* +10 % at ff (doc/notes/slicer-err-gain.md)
XM0r sr  clk vss vss sg13_lv_nmos w=10u l=0.13u ng=10
XM1r dn  refp sr vss sg13_lv_nmos w=5u l=0.13u ng=5
XM2r dp  refn sr vss sg13_lv_nmos w=5u l=0.13u ng=5
* their neutralising dummies (half-width MOS; the references sit on 600 fF,
* so their gate load costs nothing): refp's device drains into dn, so its
* dummy sits on dp
XD1r dp  refp dp  vss sg13_lv_nmos w=2.5u l=0.13u ng=3
XD2r dn  refn dn  vss sg13_lv_nmos w=2.5u l=0.13u ng=3

* -- NAND SR latch with direct reset. The core is two cross-coupled NANDs,
* q = NAND(op, qb) and qb = NAND(on, q), which hold the decision while op
* and on are precharged high. A plain NAND latch sets its second output one
* NAND delay after the first: 80 to 100 ps at ss_cold (fo4.csv: 103 ps),
* which put q's falling edge at 516 ps for 2 mV. So each NAND also gets a
* direct pull-down (XN1f, XN2f) from the inverted opposite input, and a
* series PMOS (XN1e, XN2e) that opens its feedback pull-up at the same
* time: both outputs now move within an inverter delay of each other.
* The inputs from op/on sit at the bottom of each NMOS stack (XN1d, XN2d):
* with op/on precharged high that device is on whatever the stored state,
* so op and on see the same load after a 1 or a 0 (no decision memory;
* with op at the top a 2 mV input repeated the previous decision).
* Inverters: Wn 0.5 / Wp 0.8 um, a fifth of the FO4 inverter's gate load
* (fo4.csv Wn 1, Wp 2), driving only XN*f and XN*e (about 1.5 fF).
XI1p opb op  vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
XI1n opb op  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XI2p onb on  vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
XI2n onb on  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* set side: PMOS 1.5 um drives q up from op low into about 10 fF (the
* demux input and wire, the other NAND's gates): 0.8x the FO4 inverter's
* drive per fF at fanout 4 (fo4.csv); feedback devices 0.5 um, keepers only
XN1a q   op  vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
XN1b x1  qb  vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XN1e q   onb x1  vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XN1c q   qb  n1  vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XN1d n1  op  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XN1f q   onb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XN2a qb  on  vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
XN2b x2  q   vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XN2e qb  opb x2  vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XN2c qb  q   n2  vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XN2d n2  on  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XN2f qb  opb vss vss sg13_lv_nmos w=1u l=0.13u ng=1

.ends slicer_err
