* slicer: StrongARM latch + NAND SR latch (direct reset), 5-bit trim by a
* coarse and a fine trim pair on a resistor-string DAC.
*   clk high = evaluate, clk low = precharge (q, qb hold the last decision).
*   q = 1 when inp - inn > threshold.
*   Trim t[4:0] (0..vdd, t0 the LSB): threshold = (code - 15.5) x 2.9 mV
*   at the CTLE output, through the preamp in front (its output CM 0.7083
*   of vdd); a higher code moves the threshold up (q = 1 needs a larger
*   inp - inn).
*
* Headroom (ss_cold, vdd 1.14 V, -40 C): the pairs' source falls to about
* 0.1 V when the tail switch closes, so the pairs start with VGS about
* 0.81 - 0.1 = 0.71 V (less the inputs' kick, about 0.1 V), above the
* 0.52 V for 1 uA/um (sizing/tables/summary.md, VGS for 1 uA/um, L 0.13,
* ss_cold): no two VGS are stacked in the evaluation
* path (tail switch, input device, cross-coupled NMOS conduct in turn).
*
* Trim: two trim pairs of the input pair's own 1 um fingers share the
* tail's source node s and are cross-wired (vtp* pulls on the inn side, vtn*
* on the inp side): a fine pair of 1 finger and a coarse pair of 2. With all
* pairs at one common mode and one source, their differential currents are
* gm x v with gm in the finger ratio, so the threshold at the slicer's pins
* is (1/10) x (vtpf - vtnf) + (2/10) x (vtpc - vtnc), times the trim pairs'
* gm gain over the input pair, whose gates the kick pulls down behind the
* preamp (about 1.5 at ss_cold to 1.8 at ff), and divided by the preamp's
* gain at the CTLE output (doc/notes/slicer-trim-preamp.md): a step that
* follows resistor ratios and vdd, not the pairs' overdrive alone (the
* switched-capacitor trim moved by (I/gm) dC/C: +-33 mV at ss_cold, +-55
* mV at ff).
* One rppd string of vdd, 24 equal units of df/2 (df = 13.70 mV at 1.2 V)
* around 0.85/1.2 of vdd (the CTLE's CMFB ratio, so the trim pairs sit at
* the input pair's CM): fine taps at (i - 3.5) df, i = code[2:0]; coarse
* taps at (j - 1.5) x 4 df, j = code[4:3]; vtp* take tap i (j), vtn* tap
* 7 - i (3 - j), each by a PMOS tree (slicer_sel): threshold = (code -
* 15.5) x 2.9 mV. Coarse and fine split the 5-bit tree's 124 switches to 40
* (doc/notes/slicer-trim-pair.md). The string is the DAC's only static
* current: vdd / 76 kohm = 15.8 uA (19 uW at tt).
*
* Kickback: the preamp in front keeps the slicer's kick off the CTLE
* output, so the inputs carry no neutralising capacitors: those deepened
* the inputs' dip behind the preamp and slowed the 2 mV decision at ss_cold
* (doc/notes/slicer-preamp-decision.md).
*
* Size of the cell about 25 x 15 um with the string and trees: no signal
* net runs over 20 um, so no wire load.

* 2:1 selector of the trim trees: PMOS only (taps 0.73 to 0.89 V at
* ss_cold: an NMOS with its gate at 1.14 V would have VGS 0.27 to 0.4 V);
* bodies on the top tap (w = h24, one n-well) so that no switch sees body effect
* beyond the tap span. 1 um: about 7 kohm at VSG 0.74 V, ss_cold; three in
* series and the 16 kohm string tap into 40 fF settle in about 2 ns.
.subckt slicer_sel a b y sa sb w
XA y sa a w sg13_lv_pmos w=1u l=0.13u ng=1
XB y sb b w sg13_lv_pmos w=1u l=0.13u ng=1
.ends slicer_sel

.subckt slicer inp inn clk t0 t1 t2 t3 t4 q qb vdd vss

* -- tail switch: W 20 um, about 3/2 of the pairs (10 + 3 um), so that its
* VDS stays about 0.1 V at the pairs' peak current (about 1.2 mA at VGS
* 0.75 V: ID/W 46 uA/um at VGS 0.7 V, L 0.13, tt, sizing/tables/nmos_tt.csv)
XM0  s   clk vss vss sg13_lv_nmos w=20u l=0.13u ng=20

* -- input pair: W 10 um (ng 10, 1 um fingers near the tables' 1.25 um).
* At VGS 0.7 V, L 0.13: gm/ID 7.5, ID/W 46 uA/um, Cgg 1.33 fF/um
* (sizing/tables/nmos_tt.csv) -> 0.46 mA and 3.5 mS per side at the start
* of evaluation; Cgg 13 fF per side, on the preamp only (3.18 GHz at ss).
* Behind the preamp, 2 mV at the CTLE output at ss_cold, the old trim
* step: 6 um (tail 12) 453 ps, 8 um (tail 16) 422 ps, 10 um (tail 20) 414 ps; the wider pair
* also divides the latch's offset (doc/notes/slicer-offset-spread.md)
XM1  dp  inp s   vss sg13_lv_nmos w=10u l=0.13u ng=10
XM2  dn  inn s   vss sg13_lv_nmos w=10u l=0.13u ng=10

* -- trim pairs: fine 1 finger (1/10 of the input pair), coarse 2 fingers
* (1/5), on the same source s; cross-wired. Fine gates +-48 mV, coarse
* +-82 mV about the CM at 1.2 V: the coarse pair compresses a little at
* its outer taps, so the carries come out a little short. Each
* of dp and dn carries one fine and one coarse trim drain: a symmetric load
XM1f dn  vtpf s  vss sg13_lv_nmos w=1u l=0.13u ng=1
XM2f dp  vtnf s  vss sg13_lv_nmos w=1u l=0.13u ng=1
XM1c dn  vtpc s  vss sg13_lv_nmos w=2u l=0.13u ng=2
XM2c dp  vtnc s  vss sg13_lv_nmos w=2u l=0.13u ng=2

* -- lift capacitors: the smallest MIM (1.14 x 1.14 um, about 2.1 fF) from
* each input to clk. When the tail closes, the input pair's Cgs pulls both
* inputs down (136 mV at ss_cold on the preamp's loads); clk's rise lifts
* them back by about 20 mV, so the pair integrates at a higher VGS: +2 mV
* at ss_cold in 406 against 427 ps at one trim step (slicer-preamp-decision.md). They load
* the preamp: 3.18 GHz at ss
XK1  inp clk cap_cmim w=1.14u l=1.14u
XK2  inn clk cap_cmim w=1.14u l=1.14u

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

* -- trim DAC string: vdd - Rt - h24 ... h0 - Rb - vss, 76.0 kohm, 15.8 uA.
* rppd R = 260 ohm/sq x l/w + 70 ohm.um/w (heads). h_k = vdd x (0.7083 +
* (k - 12) x 0.00571): 24 units of 434 ohm (w 1, l 1.4); Rt 39.1 units
* (16.96 kohm, w 0.5, l 32.4), Rb 112.0 units (48.63 kohm, w 0.5, l 93.2):
* the ratios set the CM (0.85/1.2) and the step (6.85 mV at 1.2 V), sized
* between the smaller side about code 16 at ss_cold (the weakest corner at
* the CTLE output, >= 40.5 mV) and the half span at tt (<= 49.5 mV);
* ff is beyond it (slicer-trim-preamp.md)
XRt  vdd h24 vss rppd w=0.5u l=32.4u
XRb  h0  vss vss rppd w=0.5u l=93.2u
XRh0  h0 h1 vss rppd w=1u l=1.4u
XRh1  h1 h2 vss rppd w=1u l=1.4u
XRh2  h2 h3 vss rppd w=1u l=1.4u
XRh3  h3 h4 vss rppd w=1u l=1.4u
XRh4  h4 h5 vss rppd w=1u l=1.4u
XRh5  h5 h6 vss rppd w=1u l=1.4u
XRh6  h6 h7 vss rppd w=1u l=1.4u
XRh7  h7 h8 vss rppd w=1u l=1.4u
XRh8  h8 h9 vss rppd w=1u l=1.4u
XRh9  h9 h10 vss rppd w=1u l=1.4u
XRh10 h10 h11 vss rppd w=1u l=1.4u
XRh11 h11 h12 vss rppd w=1u l=1.4u
XRh12 h12 h13 vss rppd w=1u l=1.4u
XRh13 h13 h14 vss rppd w=1u l=1.4u
XRh14 h14 h15 vss rppd w=1u l=1.4u
XRh15 h15 h16 vss rppd w=1u l=1.4u
XRh16 h16 h17 vss rppd w=1u l=1.4u
XRh17 h17 h18 vss rppd w=1u l=1.4u
XRh18 h18 h19 vss rppd w=1u l=1.4u
XRh19 h19 h20 vss rppd w=1u l=1.4u
XRh20 h20 h21 vss rppd w=1u l=1.4u
XRh21 h21 h22 vss rppd w=1u l=1.4u
XRh22 h22 h23 vss rppd w=1u l=1.4u
XRh23 h23 h24 vss rppd w=1u l=1.4u

* -- trees (t_k low picks the even child); the n-well sits on the top tap h24
* fine: vtpf = f[code 2:0], vtnf = f[7 - code 2:0]
XPF0_0 h5 h7 pf0_0 t0 tb0 h24 slicer_sel
XPF0_1 h9 h11 pf0_1 t0 tb0 h24 slicer_sel
XPF0_2 h13 h15 pf0_2 t0 tb0 h24 slicer_sel
XPF0_3 h17 h19 pf0_3 t0 tb0 h24 slicer_sel
XPF1_0 pf0_0 pf0_1 pf1_0 t1 tb1 h24 slicer_sel
XPF1_1 pf0_2 pf0_3 pf1_1 t1 tb1 h24 slicer_sel
XPF2_0 pf1_0 pf1_1 vtpf t2 tb2 h24 slicer_sel
XNF0_0 h5 h7 nf0_0 tb0 t0 h24 slicer_sel
XNF0_1 h9 h11 nf0_1 tb0 t0 h24 slicer_sel
XNF0_2 h13 h15 nf0_2 tb0 t0 h24 slicer_sel
XNF0_3 h17 h19 nf0_3 tb0 t0 h24 slicer_sel
XNF1_0 nf0_0 nf0_1 nf1_0 tb1 t1 h24 slicer_sel
XNF1_1 nf0_2 nf0_3 nf1_1 tb1 t1 h24 slicer_sel
XNF2_0 nf1_0 nf1_1 vtnf tb2 t2 h24 slicer_sel
* coarse: vtpc = c[code 4:3], vtnc = c[3 - code 4:3]
XPC0_0 h0 h8 pc0_0 t3 tb3 h24 slicer_sel
XPC0_1 h16 h24 pc0_1 t3 tb3 h24 slicer_sel
XPC1_0 pc0_0 pc0_1 vtpc t4 tb4 h24 slicer_sel
XNC0_0 h0 h8 nc0_0 tb3 t3 h24 slicer_sel
XNC0_1 h16 h24 nc0_1 tb3 t3 h24 slicer_sel
XNC1_0 nc0_0 nc0_1 vtnc tb4 t4 h24 slicer_sel

* -- decoupling: 40 fF MIM (cap_cmim 5.16 x 5.16 um) on each trim gate holds
* it against the kick of its pair's Cgs when s falls (2 um: about 2.5 fF,
* 0.4 V): about 25 mV common, a few mV differential, 1/3 or 1/6 at the input
XCpf vtpf vss cap_cmim w=5.16u l=5.16u
XCnf vtnf vss cap_cmim w=5.16u l=5.16u
XCpc vtpc vss cap_cmim w=5.16u l=5.16u
XCnc vtnc vss cap_cmim w=5.16u l=5.16u

* Trim-bit inverters: minimum devices, static.
XT0  tb0 t0  vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XT0n tb0 t0  vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XT1  tb1 t1  vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XT1n tb1 t1  vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XT2  tb2 t2  vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XT2n tb2 t2  vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XT3  tb3 t3  vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XT3n tb3 t3  vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XT4  tb4 t4  vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XT4n tb4 t4  vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1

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

.ends slicer

