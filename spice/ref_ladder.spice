* ref_ladder: rppd reference ladder with tap switches for the error slicer.
*   code = d[5:0] (d0 the LSB, 0..vdd levels);
*   refp = VCM + code x 3 mV, refn = VCM - code x 3 mV (at vdd = 1.2 V), so
*   refp - refn = code x 6 mV = slicer_err's threshold at its data input
*   (slicer_err's reference pair is a copy of its data pair).
*   VCM = 283/400 of vdd = 0.849 V at 1.2 V: the CTLE's CMFB reference ratio
*   0.85/1.2 = 0.7083 to 0.1 % (a whole number of units).
*
* One string of 400 equal rppd units (w 2 um, l 0.5 um: 65 ohm of body at
* 260 ohm/sq plus 2 x 17.5 ohm of heads, about 100 ohm) from vdd to vss:
*   vss - 219 units - [refn taps: 64 units] - VCM - [refp taps: 64 units]
*       - 53 units - vdd.
* Each unit drops vdd/400 = 3.0 mV at 1.2 V. All 400 are one device, so the
* ratios hold over the rppd corners (bcs, wcs) and temperature; the step
* follows vdd (2.85 mV at 1.14 V, 3.15 mV at 1.26 V: +-5 % of the +-10 %).
* Current vdd / (400 x 100 ohm) = 30 uA at tt (<= 100 uA), about 37 uA at ff
* (1.26 V, rppd bcs 234 ohm/sq).
*
* Taps: 64 per side, in 8 groups of 8 (ref_ladder_grp). In each group a
* column switch (selected by d[2:0]) joins one tap to the group's bus; a row
* switch (selected by d[5:3]) joins one bus to refp (or refn). No DC current
* flows through a switch (the slicer's gates are the only load), so their
* resistance does not enter the levels; they only set the settling after a
* code step (the dLev loop steps at most once per few ckw periods).
*
* Headroom (ss_cold, vdd 1.14 V): the taps span VCM +- 189 mV x 1.14/1.2 =
* 0.63 .. 0.99 V. An NMOS switch with its gate at 1.14 V has VGS 0.15 V at
* 0.99 V (off); a PMOS with its gate at 0 has VSG 0.63 V at 0.63 V, near the
* 0.54 V for 1 uA/um (sizing/tables/summary.md, pmos L 0.13, ss_cold) with
* body effect on top. So every switch is a transmission gate: the PMOS
* carries the upper taps, the NMOS the lower ones (VGS 0.51 V at 0.63 V).
*
* Decoupling: 600 fF MIM (cap_cmim 20 x 20 um, 1.5 fF/um2) on refp and refn
* hold the levels against slicer_err's kickback. In the ~100 ps of a
* decision the ladder (<= 9 kohm Thevenin at the CM tap) cannot respond, so
* the kick is charge sharing: the reference pair's source falls ~0.4 V and
* pulls each gate through its Cgs, more on the conducting side (refp at a
* high code) than on the nearly-off side, which shrinks refp - refn while
* the decision is taken. With 150 fF the threshold came out 5 to 6 % low
* against the ladder's levels at ss_cold (code 50: 267 mV for 285 mV).
* Settling after a code step: 9 kohm x 0.6 pF = 5.4 ns, a few ckw periods.
*
* Wire loads (0.2 fF/um) until drawn: the 16 groups sit in two rows of
* 8 (about 20 x 12 um each): the column-select lines c/cb run along both
* rows, 160 um (32 fF); row-select lines r/rb 40 um (8 fF); refp and refn
* pass the 8 row switches of their side, 80 um (16 fF). Group buses and the
* string's own links stay under 20 um.

* one unit and eight units in series (bulk terminal to vss)
.subckt ref_ladder_r8 a b vss
XR1 a  n1 vss rppd w=2u l=0.5u
XR2 n1 n2 vss rppd w=2u l=0.5u
XR3 n2 n3 vss rppd w=2u l=0.5u
XR4 n3 n4 vss rppd w=2u l=0.5u
XR5 n4 n5 vss rppd w=2u l=0.5u
XR6 n5 n6 vss rppd w=2u l=0.5u
XR7 n6 n7 vss rppd w=2u l=0.5u
XR8 n7 b  vss rppd w=2u l=0.5u
.ends ref_ladder_r8

.subckt ref_ladder_r64 a b vss
X1 a  n1 vss ref_ladder_r8
X2 n1 n2 vss ref_ladder_r8
X3 n2 n3 vss ref_ladder_r8
X4 n3 n4 vss ref_ladder_r8
X5 n4 n5 vss ref_ladder_r8
X6 n5 n6 vss ref_ladder_r8
X7 n6 n7 vss ref_ladder_r8
X8 n7 b  vss ref_ladder_r8
.ends ref_ladder_r64

* transmission gate: NMOS 0.5 um + PMOS 0.5 um, minimum L (DC only)
.subckt ref_ladder_tg a b en enb vdd vss
XMN a en  b vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP a enb b vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
.ends ref_ladder_tg

* group: 8 units from tap a (tap 0 of the group) to b (next group's
* tap 0), taps 0..7 to the bus through column switches c0..c7
.subckt ref_ladder_grp a b bus c0 c1 c2 c3 c4 c5 c6 c7 cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 vdd vss
XR0 a  k1 vss rppd w=2u l=0.5u
XR1 k1 k2 vss rppd w=2u l=0.5u
XR2 k2 k3 vss rppd w=2u l=0.5u
XR3 k3 k4 vss rppd w=2u l=0.5u
XR4 k4 k5 vss rppd w=2u l=0.5u
XR5 k5 k6 vss rppd w=2u l=0.5u
XR6 k6 k7 vss rppd w=2u l=0.5u
XR7 k7 b  vss rppd w=2u l=0.5u
XG0 a  bus c0 cb0 vdd vss ref_ladder_tg
XG1 k1 bus c1 cb1 vdd vss ref_ladder_tg
XG2 k2 bus c2 cb2 vdd vss ref_ladder_tg
XG3 k3 bus c3 cb3 vdd vss ref_ladder_tg
XG4 k4 bus c4 cb4 vdd vss ref_ladder_tg
XG5 k5 bus c5 cb5 vdd vss ref_ladder_tg
XG6 k6 bus c6 cb6 vdd vss ref_ladder_tg
XG7 k7 bus c7 cb7 vdd vss ref_ladder_tg
.ends ref_ladder_grp

* 3-input NAND and inverter: static decode, 0.3 um devices
.subckt ref_ladder_nand3 a b c y vdd vss
XP1 y  a vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XP2 y  b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XP3 y  c vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XN1 y  a n1  vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XN2 n1 b n2  vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XN3 n2 c vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends ref_ladder_nand3

.subckt ref_ladder_inv a y vdd vss
XP y a vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XN y a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends ref_ladder_inv

* 3-to-8 decoder: s_k = 1 and sb_k = 0 for k = 4 x2 + 2 x1 + x0
.subckt ref_ladder_dec x0 x1 x2 s0 s1 s2 s3 s4 s5 s6 s7 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 vdd vss
XI0 x0 y0 vdd vss ref_ladder_inv
XI1 x1 y1 vdd vss ref_ladder_inv
XI2 x2 y2 vdd vss ref_ladder_inv
XA0 y0 y1 y2 sb0 vdd vss ref_ladder_nand3
XA1 x0 y1 y2 sb1 vdd vss ref_ladder_nand3
XA2 y0 x1 y2 sb2 vdd vss ref_ladder_nand3
XA3 x0 x1 y2 sb3 vdd vss ref_ladder_nand3
XA4 y0 y1 x2 sb4 vdd vss ref_ladder_nand3
XA5 x0 y1 x2 sb5 vdd vss ref_ladder_nand3
XA6 y0 x1 x2 sb6 vdd vss ref_ladder_nand3
XA7 x0 x1 x2 sb7 vdd vss ref_ladder_nand3
XB0 sb0 s0 vdd vss ref_ladder_inv
XB1 sb1 s1 vdd vss ref_ladder_inv
XB2 sb2 s2 vdd vss ref_ladder_inv
XB3 sb3 s3 vdd vss ref_ladder_inv
XB4 sb4 s4 vdd vss ref_ladder_inv
XB5 sb5 s5 vdd vss ref_ladder_inv
XB6 sb6 s6 vdd vss ref_ladder_inv
XB7 sb7 s7 vdd vss ref_ladder_inv
.ends ref_ladder_dec

.subckt ref_ladder d0 d1 d2 d3 d4 d5 refp refn vdd vss

* -- decoders: columns from d[2:0], rows from d[5:3]
XDC d0 d1 d2 c0 c1 c2 c3 c4 c5 c6 c7 cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 vdd vss ref_ladder_dec
XDR d3 d4 d5 r0 r1 r2 r3 r4 r5 r6 r7 rb0 rb1 rb2 rb3 rb4 rb5 rb6 rb7 vdd vss ref_ladder_dec

* -- string, bottom: 219 units from vss to n64 (refn's tap 64, the end)
XB1 vss  b1   vss ref_ladder_r64
XB2 b1   b2   vss ref_ladder_r64
XB3 b2   b3   vss ref_ladder_r64
XB4 b3   b4   vss ref_ladder_r8
XB5 b4   b5   vss ref_ladder_r8
XB6 b5   b6   vss ref_ladder_r8
XRB1 b6  b7   vss rppd w=2u l=0.5u
XRB2 b7  b8   vss rppd w=2u l=0.5u
XRB3 b8  n64  vss rppd w=2u l=0.5u

* -- refn side: taps n0 (= VCM) down to n63, groups from the CM tap down
XGN0 n0  n8  gn0 c0 c1 c2 c3 c4 c5 c6 c7 cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 vdd vss ref_ladder_grp
XGN1 n8  n16 gn1 c0 c1 c2 c3 c4 c5 c6 c7 cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 vdd vss ref_ladder_grp
XGN2 n16 n24 gn2 c0 c1 c2 c3 c4 c5 c6 c7 cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 vdd vss ref_ladder_grp
XGN3 n24 n32 gn3 c0 c1 c2 c3 c4 c5 c6 c7 cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 vdd vss ref_ladder_grp
XGN4 n32 n40 gn4 c0 c1 c2 c3 c4 c5 c6 c7 cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 vdd vss ref_ladder_grp
XGN5 n40 n48 gn5 c0 c1 c2 c3 c4 c5 c6 c7 cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 vdd vss ref_ladder_grp
XGN6 n48 n56 gn6 c0 c1 c2 c3 c4 c5 c6 c7 cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 vdd vss ref_ladder_grp
XGN7 n56 n64 gn7 c0 c1 c2 c3 c4 c5 c6 c7 cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 vdd vss ref_ladder_grp
XWN0 gn0 refn r0 rb0 vdd vss ref_ladder_tg
XWN1 gn1 refn r1 rb1 vdd vss ref_ladder_tg
XWN2 gn2 refn r2 rb2 vdd vss ref_ladder_tg
XWN3 gn3 refn r3 rb3 vdd vss ref_ladder_tg
XWN4 gn4 refn r4 rb4 vdd vss ref_ladder_tg
XWN5 gn5 refn r5 rb5 vdd vss ref_ladder_tg
XWN6 gn6 refn r6 rb6 vdd vss ref_ladder_tg
XWN7 gn7 refn r7 rb7 vdd vss ref_ladder_tg

* -- refp side: taps p0 (= VCM = n0) up to p63
XGP0 n0  p8  gp0 c0 c1 c2 c3 c4 c5 c6 c7 cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 vdd vss ref_ladder_grp
XGP1 p8  p16 gp1 c0 c1 c2 c3 c4 c5 c6 c7 cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 vdd vss ref_ladder_grp
XGP2 p16 p24 gp2 c0 c1 c2 c3 c4 c5 c6 c7 cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 vdd vss ref_ladder_grp
XGP3 p24 p32 gp3 c0 c1 c2 c3 c4 c5 c6 c7 cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 vdd vss ref_ladder_grp
XGP4 p32 p40 gp4 c0 c1 c2 c3 c4 c5 c6 c7 cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 vdd vss ref_ladder_grp
XGP5 p40 p48 gp5 c0 c1 c2 c3 c4 c5 c6 c7 cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 vdd vss ref_ladder_grp
XGP6 p48 p56 gp6 c0 c1 c2 c3 c4 c5 c6 c7 cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 vdd vss ref_ladder_grp
XGP7 p56 p64 gp7 c0 c1 c2 c3 c4 c5 c6 c7 cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 vdd vss ref_ladder_grp
XWP0 gp0 refp r0 rb0 vdd vss ref_ladder_tg
XWP1 gp1 refp r1 rb1 vdd vss ref_ladder_tg
XWP2 gp2 refp r2 rb2 vdd vss ref_ladder_tg
XWP3 gp3 refp r3 rb3 vdd vss ref_ladder_tg
XWP4 gp4 refp r4 rb4 vdd vss ref_ladder_tg
XWP5 gp5 refp r5 rb5 vdd vss ref_ladder_tg
XWP6 gp6 refp r6 rb6 vdd vss ref_ladder_tg
XWP7 gp7 refp r7 rb7 vdd vss ref_ladder_tg

* -- string, top: 53 units from p64 to vdd
XT1 p64 t1  vss ref_ladder_r8
XT2 t1  t2  vss ref_ladder_r8
XT3 t2  t3  vss ref_ladder_r8
XT4 t3  t4  vss ref_ladder_r8
XT5 t4  t5  vss ref_ladder_r8
XT6 t5  t6  vss ref_ladder_r8
XRT1 t6 t7  vss rppd w=2u l=0.5u
XRT2 t7 t8  vss rppd w=2u l=0.5u
XRT3 t8 t9  vss rppd w=2u l=0.5u
XRT4 t9 t10 vss rppd w=2u l=0.5u
XRT5 t10 vdd vss rppd w=2u l=0.5u

* -- decoupling, 600 fF MIM each
XCP refp vss cap_cmim w=20u l=20u
XCN refn vss cap_cmim w=20u l=20u

* -- wire loads until drawn (lengths above)
CWc0 c0 vss 32f
CWc1 c1 vss 32f
CWc2 c2 vss 32f
CWc3 c3 vss 32f
CWc4 c4 vss 32f
CWc5 c5 vss 32f
CWc6 c6 vss 32f
CWc7 c7 vss 32f
CWcb0 cb0 vss 32f
CWcb1 cb1 vss 32f
CWcb2 cb2 vss 32f
CWcb3 cb3 vss 32f
CWcb4 cb4 vss 32f
CWcb5 cb5 vss 32f
CWcb6 cb6 vss 32f
CWcb7 cb7 vss 32f
CWr0 r0 vss 8f
CWr1 r1 vss 8f
CWr2 r2 vss 8f
CWr3 r3 vss 8f
CWr4 r4 vss 8f
CWr5 r5 vss 8f
CWr6 r6 vss 8f
CWr7 r7 vss 8f
CWrb0 rb0 vss 8f
CWrb1 rb1 vss 8f
CWrb2 rb2 vss 8f
CWrb3 rb3 vss 8f
CWrb4 rb4 vss 8f
CWrb5 rb5 vss 8f
CWrb6 rb6 vss 8f
CWrb7 rb7 vss 8f
CWrp refp vss 16f
CWrn refn vss 16f

.ends ref_ladder
