* slicer: StrongARM latch + NAND SR latch (direct reset), 5-bit switched-capacitor trim.
* Ports: inp inn clk t0 t1 t2 t3 t4 q qb vdd vss
*   clk high = evaluate, clk low = precharge (q, qb hold the last decision).
*   q = 1 when inp > inn (plus the trimmed threshold).
*   Trim t[4:0] (0..vdd, t0 the LSB): code 16 = zero offset; a higher code
*   moves the threshold up (q = 1 needs a larger inp - inn).
* Input common mode 0.85 V +- 0.05 V (from the CTLE).
*
* Headroom (ss_cold, vdd 1.14 V, -40 C): the input pair's source falls to
* about 0.1 V when the tail switch closes, so the pair starts with VGS about
* 0.85 - 0.1 = 0.75 V (0.70 V at the lowest CM 0.80 V), above the 0.52 V for
* 1 uA/um (sizing/tables/summary.md, VGS for 1 uA/um, L 0.13, ss_cold): no
* two VGS are stacked in the evaluation path (tail switch, input device,
* cross-coupled NMOS conduct in turn, not as a biased stack).
*
* Trim: binary PMOS-switch gate capacitors on the integration nodes
* dp (inp side) and dn (inn side), complementary (see the banks below).
* PMOS switches (gate low = on) conduct from the start of the discharge
* (node at vdd), where an NMOS switch would hold its cap off for the first
* VTH of the fall, which is when the offset is set.
*
* Size of the cell about 15 x 12 um: no net runs over 20 um, so no wire load.

.subckt slicer inp inn clk t0 t1 t2 t3 t4 q qb vdd vss

* -- tail switch: W 12 um, twice the pair, so that its VDS stays about
* 0.1 V at the pair's peak current (about 0.55 mA at VGS 0.75 V: ID/W
* 46 uA/um at VGS 0.7 V, L 0.13, tt, sizing/tables/nmos_tt.csv, times 12 um)
XM0  s   clk vss vss sg13_lv_nmos w=12u l=0.13u ng=12

* -- input pair: W 6 um (ng 6, 1 um fingers near the tables' 1.25 um).
* At VGS 0.7 V, L 0.13: gm/ID 7.5, ID/W 46 uA/um, Cgg 1.33 fF/um
* (sizing/tables/nmos_tt.csv) -> 0.28 mA and 2.1 mS per side at the start
* of evaluation; Cgg 8 fF per side, under the 12 fF row with overlap Miller.
* With the latch below, 4 um (tail 8 um) gave q at 447 ps for 2 mV at ss_cold,
* 6 um (tail 12 um) 411 ps.
XM1  dp  inp s   vss sg13_lv_nmos w=6u l=0.13u ng=6
XM2  dn  inn s   vss sg13_lv_nmos w=6u l=0.13u ng=6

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

* -- trim banks. Unit = one PMOS switch 0.15/0.13 whose far diffusion is
* left open: with its gate low the unit adds its gate-channel capacitance
* (Cgg 1.2 fF/um at L 0.13, pmos_tt.csv: about 0.18 fF) and the open
* diffusion to the node while the node is above |VTP|, i.e. during the
* integration that sets the offset; off, it leaves only its drain junction,
* the same in every unit. Weights by m. A switch is on for a low gate.
* dp (inp side) holds `code` units: gates from the inverted trim bits.
* dn (inn side) holds 31 - code units, gates on the trim bits, plus one
* fixed unit: dp + dn = 32 units at every code, so the speed and the LSB
* do not move with the code, and the threshold is linear in the code:
* offset ~ (C(dn) - C(dp)) / C = (32 - 2 code) units, zero at code 16.
* (A one-sided bank of 0..31 units against 15 fixed ones gave -48 / +62 mV
* at codes 0 / 31: removing capacitance acts more than adding it. A unit
* with a 0.15/0.13 NMOS gate capacitor behind the switch gave an LSB of
* 5.8 mV at tt; the bare switch gives 3.2 mV.)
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
* dp bank: code units (switch on when t_k = 1, gate tb_k low); unit 5 is a
* dummy held off, the copy of dn's fixed unit
XS0p dp  tb0 c0p vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XS1p dp  tb1 c1p vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=2
XS2p dp  tb2 c2p vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=4
XS3p dp  tb3 c3p vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=8
XS4p dp  tb4 c4p vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=16
XS5p dp  vdd c5p vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
* dn bank: 31 - code units (switch on when t_k = 0) + one fixed unit on
XS0n dn  t0  c0n vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XS1n dn  t1  c1n vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=2
XS2n dn  t2  c2n vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=4
XS3n dn  t3  c3n vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=8
XS4n dn  t4  c4n vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=16
XS5n dn  vss c5n vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1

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

