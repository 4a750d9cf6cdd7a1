* ctle: two-stage source-degenerated CTLE with on-chip AC coupling, cal mute, 3-bit boost code
* and a CMFB per stage, for the fujara-rx receiver slice (IHP SG13G2, sg13_lv devices only).
*
* Signal path (non-inverting, inp -> outp):
*   inp -Cc- cp -[PMOS T switch]- g1p -> stage 1 (M1p/M1n, split tails, Rs1 || Cs1, RL1)
*   -> o1p/o1n -> stage 2 (same, RL2) -> outp/outn.
*   H(s) per stage = gm RL (1 + s Rs Cs) / (1 + gm Rs/2 + s Rs Cs) with Rs between the sources;
*   the code sets Rs (DC gain), Cs sets the zero; the 1 GHz gain stays near gm RL / 2.
* Common modes: input gates and stage-1 outputs at vri = 0.82 vdd (own rppd divider), outputs at
*   vrc = 0.85/1.2 vdd (rppd divider, the ratio the error slicer's ladder uses).
*   Each stage's tail current is set by its CMFB, so I = (vdd - Vref)/RL tracks rppd: the gains
*   gm RL and gm Rs hold over the resistor corners; only the Rs Cs zero moves. Cs is MOS gate
*   capacitance, whose oxide corner runs against rppd's: Rs Cs moves +8 % to -5 % (MIM: +21 to -19 %).
* Sizes from sizing/tables/summary.md (sg13_lv sweeps; "tt L 0.13 gm/ID 12 = 11.7 uA/um" reads
*   the nmos table at tt, L 0.13 um, gm/ID 12 column); "sim" figures are this cell's operating
*   point in benches/ctle_ac.sp. Headroom ledger: hr = vds - vdss (PSP) at ss_cold / ff.
* Wire capacitance (0.2 fF/um) on every net estimated over 20 um, until the block is drawn.

.subckt ctle inp inn outp outn cal b0 b1 b2 ib vdd vss

* bias: 50 uA from the bias block, mirrored to the two CMFB amplifiers
* tt L 0.5 gm/ID 16 = 2.58 uA/um: 50 uA in 16 um (3.1 uA/um, sim gm/ID 15.3); hr 304 / 210 mV
XMB   ib   ib vss vss sg13_lv_nmos w=16u l=0.5u ng=2
* OTA tails, 1:2 of MB (about 21 uA each, sim); hr 251 / 417 mV (1), 240 / 392 mV (2)
XMI1  ot1  ib vss vss sg13_lv_nmos w=8u l=0.5u ng=2
XMI2  ot2  ib vss vss sg13_lv_nmos w=8u l=0.5u ng=2

* references: rppd dividers of vdd, decoupled by MIM
* vri = 41k/50k = 0.82 vdd (0.935 V ss_cold, 1.033 V ff): input gate CM and stage-1 output CM,
* high enough that the stage-1 and stage-2 tails keep >= 115 mV of headroom at ss_cold; 24 uA
XRri1 vdd vri vss rppd w=1u l=34.55u
XRri2 vri vss vss rppd w=1u l=158.37u
* 1 pF: holds vri while cal mutes both gates onto it (the feedthrough is differential, cancels here)
XCri  vri vss cap_cmim w=25.82u l=25.82u
* vrc = 34k/48k = 0.85/1.2 vdd (0.8075 V ss, 0.8925 V ff): output CM reference; 25 uA
XRrc1 vdd vrc vss rppd w=1u l=53.90u
XRrc2 vrc vss vss rppd w=1u l=131.28u
XCrc  vrc vss cap_cmim w=18.26u l=18.26u

* AC coupling: 2 pF MIM + 125 kohm rppd to vri: corner 0.60 MHz tt, 0.75 MHz ff (bcs)
* tau 250 ns: droop over a 7-UI run 3.5 ns / 250 ns = 1.4 % (bench 1.3 % tt, 1.6 % ff; <= 2 %);
* 1.5 fF/um2 -> 36.5 um square
XCcp  inp cp cap_cmim w=36.52u l=36.52u
XCcn  inn cn cap_cmim w=36.52u l=36.52u
* 125 kohm = 260 ohm/sq x 480 sq (w 0.5 um, l 243 um, folded); biases cp/cn also while muted
XRbp  cp vri vss rppd w=0.5u l=243.0u
XRbn  cn vri vss rppd w=0.5u l=243.0u

* cal mute: a T switch per side. Two PMOS series switches (on at cal = 0: vsg = vri = 0.93 to
* 1.03 V; an NMOS would not turn on at that channel level) open at cal = 1, and PMOS shunts put
* their middle node and the gate on vri, so coupling across an open switch is shunted twice
* series: 12 um each, 240 ohm each at tt (300 ss_cold) into the stage-1 gate: costs 0.25 dB at
* 1 GHz against one switch; 24 um lost more to its own capacitance
XMSp  cp cal mp vdd sg13_lv_pmos w=12u l=0.13u ng=2
XMSn  cn cal mn vdd sg13_lv_pmos w=12u l=0.13u ng=2
XMTp  mp cal g1p vdd sg13_lv_pmos w=12u l=0.13u ng=2
XMTn  mn cal g1n vdd sg13_lv_pmos w=12u l=0.13u ng=2
* shunts: 4 um onto vri (1 pF); with one shunt only, 0.2 fF across the open switch left 1.6 mV
XMMp  mp  calb vri vdd sg13_lv_pmos w=4u l=0.13u
XMMn  mn  calb vri vdd sg13_lv_pmos w=4u l=0.13u
XMHp  g1p calb vri vdd sg13_lv_pmos w=4u l=0.13u
XMHn  g1n calb vri vdd sg13_lv_pmos w=4u l=0.13u
* estimated coupling between the terminals' wiring across each open switch, until drawn
Cx1p  cp  mp  0.2f
Cx1n  cn  mn  0.2f
Cx2p  mp  g1p 0.2f
Cx2n  mn  g1n 0.2f
XMIcp calb cal vdd vdd sg13_lv_pmos w=1u l=0.13u
XMIcn calb cal vss vss sg13_lv_nmos w=0.5u l=0.13u

* code decoder: thermometer enables e0..e6, ej = 1 (branch j on) when code <= j
* static CMOS, minimum devices (DC only). e0 = NOR3(b0,b1,b2), e1 = NOR2(b1,b2),
* e2 = NOT(b0 b1 + b2), e3 = NOT b2, e4 = NOT(b2 (b0 + b1)), e5 = NAND2(b1,b2), e6 = NAND3(b0,b1,b2)
XQ0p1 q0a b0 vdd vdd sg13_lv_pmos w=1u l=0.13u
XQ0p2 q0b b1 q0a vdd sg13_lv_pmos w=1u l=0.13u
XQ0p3 e0  b2 q0b vdd sg13_lv_pmos w=1u l=0.13u
XQ0n1 e0  b0 vss vss sg13_lv_nmos w=0.5u l=0.13u
XQ0n2 e0  b1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XQ0n3 e0  b2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XQ1p1 q1a b1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XQ1p2 e1  b2 q1a vdd sg13_lv_pmos w=1u l=0.13u
XQ1n1 e1  b1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XQ1n2 e1  b2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XQ2p1 q2a b0 vdd vdd sg13_lv_pmos w=1u l=0.13u
XQ2p2 q2a b1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XQ2p3 e2  b2 q2a vdd sg13_lv_pmos w=1u l=0.13u
XQ2n1 e2  b0 q2b vss sg13_lv_nmos w=0.5u l=0.13u
XQ2n2 q2b b1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XQ2n3 e2  b2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XQ3p  e3  b2 vdd vdd sg13_lv_pmos w=1u l=0.13u
XQ3n  e3  b2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XQ4p1 e4  b2 vdd vdd sg13_lv_pmos w=1u l=0.13u
XQ4p2 q4a b0 vdd vdd sg13_lv_pmos w=1u l=0.13u
XQ4p3 e4  b1 q4a vdd sg13_lv_pmos w=1u l=0.13u
XQ4n1 e4  b2 q4b vss sg13_lv_nmos w=0.5u l=0.13u
XQ4n2 q4b b0 vss vss sg13_lv_nmos w=0.5u l=0.13u
XQ4n3 q4b b1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XQ5p1 e5  b1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XQ5p2 e5  b2 vdd vdd sg13_lv_pmos w=1u l=0.13u
XQ5n1 e5  b1 q5a vss sg13_lv_nmos w=0.5u l=0.13u
XQ5n2 q5a b2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XQ6p1 e6  b0 vdd vdd sg13_lv_pmos w=1u l=0.13u
XQ6p2 e6  b1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XQ6p3 e6  b2 vdd vdd sg13_lv_pmos w=1u l=0.13u
XQ6n1 e6  b0 q6a vss sg13_lv_nmos w=0.5u l=0.13u
XQ6n2 q6a b1 q6b vss sg13_lv_nmos w=0.5u l=0.13u
XQ6n3 q6b b2 vss vss sg13_lv_nmos w=0.5u l=0.13u

*==== stage 1: gates at vri, outputs o1p/o1n at vri (load drop 0.18 vdd) =======================
* RL 333 ohm (tt, 260 ohm/sq x 1.21 sq + 2 x 8.75 ohm heads); 0.66 mA tt, 0.57 ss_cold, 0.76 ff
XRL1p vdd o1n vss rppd w=4u l=4.86u
XRL1n vdd o1p vss rppd w=4u l=4.86u
* tt L 0.13 between gm/ID 8 (39.3) and 12 (11.7 uA/um): 16 uA/um, sim gm/ID 10.9, gm 7 mS;
* hr 512 / 426 mV
XM1p  o1n g1p s1p vss sg13_lv_nmos w=40u l=0.13u ng=8
XM1n  o1p g1n s1n vss sg13_lv_nmos w=40u l=0.13u ng=8
* split tails, set by CMFB 1 through MD1: tt L 0.35 gm/ID 12 = 7.78 uA/um -> 6.6 uA/um,
* sim gm/ID 13.1, vdss 0.155 tt; hr 151 / 304 mV
XMT1p s1p t1 vss vss sg13_lv_nmos w=100u l=0.35u ng=10
XMT1n s1n t1 vss vss sg13_lv_nmos w=100u l=0.35u ng=10
* degeneration capacitance: two PMOS gate capacitors in strong inversion, gates on the sources,
* channel and well on m1 (held at vdd by RCM1; a virtual ground for the differential signal):
* 1.17 pF each at tt, 585 fF between the sources. Gate oxide is thicker at ss (x1.04) and
* thinner at ff, so C falls where rppd rises: Rs Cs moves +8 % (ss_cold) / -5 % (ff) against
* +21 / -19 % with MIM, and the 1 GHz gain spread from ss_cold to ff at code 5 falls from 3.6 to
* 1.5 dB. Vsg = vdd - v(s1p) = 0.82-0.86 V, 12.1 (ss_cold) to 12.9 fF/um2 (ff), flat within
* 2 % over +-100 mV; L 0.5 um keeps the channel's own L^2/(12 mu Vov) near 7 ps (21 GHz, an
* estimate: PSP's quasi-static charge leaves it out). The common mode reaches ground through
* them only via m1's well capacitance. Zero 1/(2 pi Rs Cs) = 370 MHz at code 7 (tt)
XCS1p m1 s1p m1 m1 sg13_lv_pmos w=190u l=0.5u ng=19
XCS1n m1 s1n m1 m1 sg13_lv_pmos w=190u l=0.5u ng=19
* 20 kohm: no DC current (gate leakage only); sets m1 at vdd
XRCM1 vdd m1 vss rppd w=0.5u l=38.65u
* Rs at code 7: 740 ohm rppd alone; each branch j (two rppd halves + NMOS switch, Ron about 7 %
* of the branch at ss) adds in parallel for code <= j: Rs = 741 645 561 486 418 354 296 241 ohm
* for codes 7..0 (tt): about 1.5 dB of peaking a code, monotonic by construction (thermometer)
XRS1   s1p s1n  vss rppd w=2u l=5.44u
XRS1a0 s1p x1a0 vss rppd w=2u l=4.35u
XRS1b0 x1b0 s1n vss rppd w=2u l=4.35u
XMW10  x1a0 e0 x1b0 vss sg13_lv_nmos w=30u l=0.13u ng=6
XRS1a1 s1p x1a1 vss rppd w=2u l=6.17u
XRS1b1 x1b1 s1n vss rppd w=2u l=6.17u
XMW11  x1a1 e1 x1b1 vss sg13_lv_nmos w=22u l=0.13u ng=5
XRS1a2 s1p x1a2 vss rppd w=1u l=3.92u
XRS1b2 x1b2 s1n vss rppd w=1u l=3.92u
XMW12  x1a2 e2 x1b2 vss sg13_lv_nmos w=17u l=0.13u ng=4
XRS1a3 s1p x1a3 vss rppd w=1u l=5.06u
XRS1b3 x1b3 s1n vss rppd w=1u l=5.06u
XMW13  x1a3 e3 x1b3 vss sg13_lv_nmos w=13.5u l=0.13u ng=3
XRS1a4 s1p x1a4 vss rppd w=1u l=6.26u
XRS1b4 x1b4 s1n vss rppd w=1u l=6.26u
XMW14  x1a4 e4 x1b4 vss sg13_lv_nmos w=11u l=0.13u ng=3
XRS1a5 s1p x1a5 vss rppd w=1u l=7.43u
XRS1b5 x1b5 s1n vss rppd w=1u l=7.43u
XMW15  x1a5 e5 x1b5 vss sg13_lv_nmos w=9.3u l=0.13u ng=2
XRS1a6 s1p x1a6 vss rppd w=1u l=8.76u
XRS1b6 x1b6 s1n vss rppd w=1u l=8.76u
XMW16  x1a6 e6 x1b6 vss sg13_lv_nmos w=8u l=0.13u ng=2
* CMFB 1: 20 kohm sense pair (0.05 dB of load), 5-transistor OTA against vri, PMOS MPC into the
* diode MD1 that the tails mirror 8:1; 2 pF from the OTA output to vdd sets the dominant pole:
* crossover gm_ota x 8 gm_pc RL / (2 pi 2 pF) = 25 MHz (stage 1), 75 MHz (stage 2), below the
* tail-gate pole (gm_MD over 0.7-0.9 pF of tail gates, 220-270 MHz); to vdd, so a vdd step does
* not reach MPC's vsg
XRM1p o1p cm1 vss rppd w=0.5u l=38.65u
XRM1n o1n cm1 vss rppd w=0.5u l=38.65u
* OTA pair at 11 uA/um (tt L 0.5 between gm/ID 8 and 12, sim 9.4): its VGS keeps ot1 low enough
* under a 0.93-1.03 V input; hr 124 / 142 mV (MA1), 121 / 147 mV (MB1)
XMA1  da1 vri ot1 vss sg13_lv_nmos w=1u l=0.5u
XMB1  oa1 cm1 ot1 vss sg13_lv_nmos w=1u l=0.5u
* PMOS loads: pmos tt L 0.5 gm/ID 16 = 0.84 uA/um -> 0.67 uA/um, sim gm/ID 16.4; hr 393 / 302 mV
XMPA1 da1 da1 vdd vdd sg13_lv_pmos w=16u l=0.5u
XMPB1 oa1 da1 vdd vdd sg13_lv_pmos w=16u l=0.5u
* MPC1 at MPA's current density (7 x 16 um for about 70 uA): at balance oa1 = da1, no offset;
* hr 568 / 772 mV
XMPC1 t1 oa1 vdd vdd sg13_lv_pmos w=112u l=0.5u ng=7
* MD1 = tail / 8 at the tails' L; hr 343 / 248 mV
XMD1  t1 t1 vss vss sg13_lv_nmos w=12.5u l=0.35u ng=2
XCK1  oa1 vdd cap_cmim w=36.52u l=36.52u

*==== stage 2: gates at vri (stage-1 outputs), outputs at vrc = 0.85/1.2 vdd ====================
* RL 333 ohm (tt); 1.05 mA tt, 0.92 ss_cold, 1.23 ff; output pole with 56 fF slicers + wire,
* 60 fF of own drains and sense: about 4 GHz
XRL2p vdd outn vss rppd w=4u l=4.86u
XRL2n vdd outp vss rppd w=4u l=4.86u
* tt L 0.13 between gm/ID 8 and 12: 21 uA/um, sim gm/ID 10.2, gm 10.7 mS; hr 394 / 297 mV
XM2p  outn o1p s2p vss sg13_lv_nmos w=50u l=0.13u ng=10
XM2n  outp o1n s2n vss sg13_lv_nmos w=50u l=0.13u ng=10
* tt L 0.35 gm/ID 12 = 7.78 uA/um -> 8.8 uA/um, sim gm/ID 11.8; hr 116 / 264 mV
XMT2p s2p t2 vss vss sg13_lv_nmos w=120u l=0.35u ng=12
XMT2n s2n t2 vss vss sg13_lv_nmos w=120u l=0.35u ng=12
* the same PMOS gate capacitors as stage 1 (Vsg 0.85-0.89 V), channel and well on m2
XCS2p m2 s2p m2 m2 sg13_lv_pmos w=190u l=0.5u ng=19
XCS2n m2 s2n m2 m2 sg13_lv_pmos w=190u l=0.5u ng=19
XRCM2 vdd m2 vss rppd w=0.5u l=38.65u
* the same degeneration bank as stage 1, driven by the same enables
XRS2   s2p s2n  vss rppd w=2u l=5.44u
XRS2a0 s2p x2a0 vss rppd w=2u l=4.35u
XRS2b0 x2b0 s2n vss rppd w=2u l=4.35u
XMW20  x2a0 e0 x2b0 vss sg13_lv_nmos w=30u l=0.13u ng=6
XRS2a1 s2p x2a1 vss rppd w=2u l=6.17u
XRS2b1 x2b1 s2n vss rppd w=2u l=6.17u
XMW21  x2a1 e1 x2b1 vss sg13_lv_nmos w=22u l=0.13u ng=5
XRS2a2 s2p x2a2 vss rppd w=1u l=3.92u
XRS2b2 x2b2 s2n vss rppd w=1u l=3.92u
XMW22  x2a2 e2 x2b2 vss sg13_lv_nmos w=17u l=0.13u ng=4
XRS2a3 s2p x2a3 vss rppd w=1u l=5.06u
XRS2b3 x2b3 s2n vss rppd w=1u l=5.06u
XMW23  x2a3 e3 x2b3 vss sg13_lv_nmos w=13.5u l=0.13u ng=3
XRS2a4 s2p x2a4 vss rppd w=1u l=6.26u
XRS2b4 x2b4 s2n vss rppd w=1u l=6.26u
XMW24  x2a4 e4 x2b4 vss sg13_lv_nmos w=11u l=0.13u ng=3
XRS2a5 s2p x2a5 vss rppd w=1u l=7.43u
XRS2b5 x2b5 s2n vss rppd w=1u l=7.43u
XMW25  x2a5 e5 x2b5 vss sg13_lv_nmos w=9.3u l=0.13u ng=2
XRS2a6 s2p x2a6 vss rppd w=1u l=8.76u
XRS2b6 x2b6 s2n vss rppd w=1u l=8.76u
XMW26  x2a6 e6 x2b6 vss sg13_lv_nmos w=8u l=0.13u ng=2
* CMFB 2: as CMFB 1, against vrc; the output CM is vrc within 1 mV at every corner (bench)
XRM2p outp cm2 vss rppd w=0.5u l=38.65u
XRM2n outn cm2 vss rppd w=0.5u l=38.65u
* OTA pair 4 um x 0.5 um (offset sets the output CM error): tt L 0.5 gm/ID 16 = 2.58 uA/um ->
* 2.7 uA/um, sim gm/ID 15.9; hr 185 / 223 mV (MA2), 178 / 224 mV (MB2)
XMA2  da2 vrc ot2 vss sg13_lv_nmos w=4u l=0.5u
XMB2  oa2 cm2 ot2 vss sg13_lv_nmos w=4u l=0.5u
* hr 393 / 305 mV
XMPA2 da2 da2 vdd vdd sg13_lv_pmos w=16u l=0.5u
XMPB2 oa2 da2 vdd vdd sg13_lv_pmos w=16u l=0.5u
* 12 x 16 um for about 125 uA at MPA's density; hr 546 / 748 mV
XMPC2 t2 oa2 vdd vdd sg13_lv_pmos w=192u l=0.5u ng=12
* MD2 = tail / 8; hr 351 / 257 mV
XMD2  t2 t2 vss vss sg13_lv_nmos w=15u l=0.35u ng=2
XCK2  oa2 vdd cap_cmim w=36.52u l=36.52u

* wire capacitance, 0.2 fF/um, estimated lengths in a 150 x 120 um block
Cwinp  inp  vss 6f   $ 30 um, pin to coupling capacitor
Cwinn  inn  vss 6f
Cwg1p  g1p  vss 8f   $ 40 um, switch to the 8-finger pair
Cwg1n  g1n  vss 8f
Cwo1p  o1p  vss 10f  $ 50 um, stage-1 loads to stage-2 gates and sense
Cwo1n  o1n  vss 10f
Cwoutp outp vss 6f   $ 30 um, stage-2 loads to the pin (the bench adds the 100 um to the slicers)
Cwoutn outn vss 6f
Cws1p  s1p  vss 8f   $ 40 um, sources across pair, tails, Cs and the bank
Cws1n  s1n  vss 8f
Cws2p  s2p  vss 8f
Cws2n  s2n  vss 8f
Cwm1   m1   vss 60f  $ the capacitors' n-well to substrate (about 2 x 250 um2) and 40 um of wire
Cwm2   m2   vss 60f
Cwt1   t1   vss 12f  $ 60 um, tail gates
Cwt2   t2   vss 12f
Cwoa1  oa1  vss 8f   $ 40 um, OTA output to MPC and its 2 pF
Cwoa2  oa2  vss 8f
Cwvri  vri  vss 20f  $ 100 um, divider, both bias resistors and shunts, OTA 1
Cwvrc  vrc  vss 8f   $ 40 um
Cwe0   e0   vss 16f  $ 80 um each, decoder to both banks
Cwe1   e1   vss 16f
Cwe2   e2   vss 16f
Cwe3   e3   vss 16f
Cwe4   e4   vss 16f
Cwe5   e5   vss 16f
Cwe6   e6   vss 16f
Cwcal  cal  vss 8f   $ 40 um
Cwcalb calb vss 8f   $ 40 um
Cwib   ib   vss 12f  $ 60 um, pin to MB and both OTA tails
.ends ctle
