* slicer_err: the error slicer. The data slicer's StrongARM core and NAND SR
* latch (spice/slicer.spice, same devices and sizes) with a second input pair
* for the threshold, and no trim (its offset is absorbed by the dLev loop).
*   clk high = evaluate, clk low = precharge (q, qb hold the last decision).
*   q = 1 when (inp - inn) > (refp - refn).
*
* The reference pair (XM1r, XM2r) is the data pair's device at its full
* width, with its own tail switch (XM0r), cross-wired: refp pulls on the
* inn side (dn), refn on the inp side (dp). The currents into dp and dn are
*   I(dp) = f(inp) + f(refn),  I(dn) = f(inn) + f(refp),
* so with equal pairs at one common mode the threshold is the reference
* difference itself, whatever the pairs' large-signal shape. Data and
* references each come through a preamp of their own (the lane's fourth
* carries the ladder's levels), so both pairs see one source impedance,
* one common mode (the preamps' CMFB, 0.7083 vdd) and one kick, and the
* preamps' gain enters both alike.
* Kickback: as the data slicer, no neutralising capacitors: the preamps
* keep the kick off the CTLE output and the ladder (spice/slicer.spice).
*
* Headroom (ss_cold, vdd 1.14 V): as the data slicer: each pair's source
* falls to about 0.1 V, VGS about 0.7 V at the CM 0.81 V of 1.14 V, above
* the 0.52 V for 1 uA/um (sizing/tables/summary.md, L 0.13, ss_cold); the
* lower reference gate at ladder code 50 (about 0.6 V behind the preamp)
* still has 0.5 V, while its partner carries the pair's current.
*
* Size of the cell about 24 x 14 um: no net runs over 20 um, so no wire load.
* The reference pair and its tail stand in for the data slicer's trim banks
* on dp/dn (similar capacitance), so the timing stays near the slicer's.

.subckt slicer_err inp inn refp refn clk q qb vdd vss

* -- tail switch: W 20 um, twice the pair, so that its VDS stays about
* 0.1 V at the pair's peak current (about 0.9 mA at VGS 0.75 V: ID/W
* 46 uA/um at VGS 0.7 V, L 0.13, tt, sizing/tables/nmos_tt.csv, times 20 um)
XM0  s   clk vss vss sg13_lv_nmos w=20u l=0.13u ng=20

* -- input pair: W 10 um, the data slicer's (ng 10, 1 um fingers): 0.46 mA
* and 3.5 mS per side at the start of evaluation (nmos_tt.csv, VGS 0.7 V);
* 13 fF per side on its preamp only
XM1  dp  inp s   vss sg13_lv_nmos w=10u l=0.13u ng=10
XM2  dn  inn s   vss sg13_lv_nmos w=10u l=0.13u ng=10

* -- lift capacitors on every input, as the data slicer: the smallest MIM
* to clk, against the dip the pairs' Cgs puts on the preamps' loads
XK1  inp  clk cap_cmim w=1.14u l=1.14u
XK2  inn  clk cap_cmim w=1.14u l=1.14u
XK1r refp clk cap_cmim w=1.14u l=1.14u
XK2r refn clk cap_cmim w=1.14u l=1.14u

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

* -- reference pair and its tail: the data pair's devices and tail, so
* that the threshold is the references' difference (the 5/6 pair that
* undid the CTLE's common-mode dip is gone with the dip: the preamps
* drive both pairs alike; doc/notes/slicer-err-gain.md)
XM0r sr  clk vss vss sg13_lv_nmos w=20u l=0.13u ng=20
XM1r dn  refp sr vss sg13_lv_nmos w=10u l=0.13u ng=10
XM2r dp  refn sr vss sg13_lv_nmos w=10u l=0.13u ng=10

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
