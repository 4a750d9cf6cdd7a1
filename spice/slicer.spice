
* one trim bit: u = t in hold, not t in reset; w its complement
.subckt slicer_bit t u w bvb bv vdd vss wn=0.3u wp=0.6u
XIa tb  t  vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
XIb tb  t  vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
XIc tt  tb vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
XId tt  tb vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
XUa u  bv  tt vss sg13_lv_nmos w={wn} l=0.13u ng=1
XUb u  bvb tt vdd sg13_lv_pmos w={wp} l=0.13u ng=1
XUc u  bvb tb vss sg13_lv_nmos w={wn} l=0.13u ng=1
XUd u  bv  tb vdd sg13_lv_pmos w={wp} l=0.13u ng=1
XWa w  bv  tb vss sg13_lv_nmos w={wn} l=0.13u ng=1
XWb w  bvb tb vdd sg13_lv_pmos w={wp} l=0.13u ng=1
XWc w  bvb tt vss sg13_lv_nmos w={wn} l=0.13u ng=1
XWd w  bv  tt vdd sg13_lv_pmos w={wp} l=0.13u ng=1
.ends slicer_bit

* slicer: StrongARM latch and NAND SR latch, and the 5-bit switched-capacitor
* trim DAC that holds its preamp's trim gates (doc/notes/slicer-trim-sc.md)

.subckt slicer inp inn clk ckw t0 t1 t2 t3 t4 tp tn q qb vdd vss

* tail switch: VDS about 0.1 V at peak
XM0  s   clk vss vss sg13_lv_nmos w=20u l=0.13u ng=20

* input pair: 2 mV decision at ss_cold
XM1  dp  inp s   vss sg13_lv_nmos w=10u l=0.13u ng=10
XM2  dn  inn s   vss sg13_lv_nmos w=10u l=0.13u ng=10

* lift capacitors: smallest MIM to clk
XK1  inp clk cap_cmim w=1.14u l=1.14u
XK2  inn clk cap_cmim w=1.14u l=1.14u

* cross-coupled NMOS: half the pair
XM3  op  on  dp  vss sg13_lv_nmos w=3u l=0.13u ng=3
XM4  on  op  dn  vss sg13_lv_nmos w=3u l=0.13u ng=3

* cross-coupled PMOS: restores the winner
XM5  op  on  vdd vdd sg13_lv_pmos w=3u l=0.13u ng=3
XM6  on  op  vdd vdd sg13_lv_pmos w=3u l=0.13u ng=3

* precharge: 20 fF in 150 ps
XM7  op  clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XM8  on  clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XM9  dp  clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XM10 dn  clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* trim phases from ckw: ra (reset) and hb (hold), never both
* ckw low: tops on v0, bottoms swapped; ckw high: tops hold onto tp, tn
XC0p ckwb ckw  vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XC0n ckwb ckw  vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* ra = nor(ckw, hbd)
XRa1 ra1 ckw  vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XRa2 ra  hbd  ra1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XRa3 ra  ckw  vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XRa4 ra  hbd  vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* hb = nor(ckwb, rad)
XHb1 hb1 ckwb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XHb2 hb  rad  hb1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XHb3 hb  ckwb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XHb4 hb  rad  vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* rab, hbb: the switches' gates; rad, hbd: the gap's delay
XC1p rab ra   vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XC1n rab ra   vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XC2p rad rab  vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XC2n rad rab  vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XC3p hbb hb   vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XC3n hbb hb   vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XC4p hbd hbb  vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XC4n hbd hbb  vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* bottoms valid (hbd) after the hold closes, swapped after it opens
XC5p bvb hbd  vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XC5n bvb hbd  vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* trim bits: buffered, weight-sized drive
Xbit0 t0 u0 w0 bvb hbd vdd vss slicer_bit wn=0.3u wp=0.6u
Xbit1 t1 u1 w1 bvb hbd vdd vss slicer_bit wn=0.3u wp=0.6u
Xbit2 t2 u2 w2 bvb hbd vdd vss slicer_bit wn=0.3u wp=0.6u
Xbit3 t3 u3 w3 bvb hbd vdd vss slicer_bit wn=0.5u wp=1u
Xbit4 t4 u4 w4 bvb hbd vdd vss slicer_bit wn=1u wp=2u

* binary arrays of the smallest MIM, top plates an (tn side), ap (tp side)
* an's bottoms take the bits, ap's their complements
XAn0 an u0 cap_cmim w=1.14u l=1.14u m=1
XAn1 an u1 cap_cmim w=1.14u l=1.14u m=2
XAn2 an u2 cap_cmim w=1.14u l=1.14u m=4
XAn3 an u3 cap_cmim w=1.14u l=1.14u m=8
XAn4 an u4 cap_cmim w=1.14u l=1.14u m=16
XAp0 ap w0 cap_cmim w=1.14u l=1.14u m=1
XAp1 ap w1 cap_cmim w=1.14u l=1.14u m=2
XAp2 ap w2 cap_cmim w=1.14u l=1.14u m=4
XAp3 ap w3 cap_cmim w=1.14u l=1.14u m=8
XAp4 ap w4 cap_cmim w=1.14u l=1.14u m=16
* attenuator: sets the step, 2.9 mV
XAna an vss cap_cmim w=1.14u l=1.14u m=209
XApa ap vss cap_cmim w=1.14u l=1.14u m=209

* reset: tops to v0 and to each other
XSvn an  rab v0 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XSvp ap  rab v0 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XSsh an  rab ap vdd sg13_lv_pmos w=4u l=0.13u ng=2
* hold: settles 20 fF in 0.6 ns
XSht tn  hbb an vdd sg13_lv_pmos w=1u l=0.13u ng=1
XShp tp  hbb ap vdd sg13_lv_pmos w=1u l=0.13u ng=1
* hold capacitors: the preamp's drain coupling small
XCht tn  vss cap_cmim w=3.66u l=3.66u
XChp tp  vss cap_cmim w=3.66u l=3.66u

* v0 = 0.85/1.2 vdd, the CTLE's output CM ratio; 10 uA
XRv1 vdd v0 vss rppd w=0.5u l=67.0u
XRv2 v0 vss vss rppd w=0.5u l=163.2u
XCv  v0 vss cap_cmim w=5.16u l=5.16u

* NAND SR latch with direct reset. The core is two cross-coupled NANDs,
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

