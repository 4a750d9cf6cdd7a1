* slicer: StrongARM latch and NAND SR latch, and the 5-bit switched-capacitor
* trim DAC that holds its preamp's trim gates (doc/notes/slicer-trim-sc.md)

* one trim bit: in hold u = t, w = not t; in reset both low
.subckt slicer_bit t u w bvb vdd vss wn=0.3u wp=1.2u
XIa tb  t   vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XIb tb  t   vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XIc tt  tb  vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XId tt  tb  vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* u = nor(tb, bvb), w = nor(tt, bvb): drive the bottoms
XUa u1  tb  vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
XUb u   bvb u1  vdd sg13_lv_pmos w={wp} l=0.13u ng=1
XUc u   tb  vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
XUd u   bvb vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
XWa w1  tt  vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
XWb w   bvb w1  vdd sg13_lv_pmos w={wp} l=0.13u ng=1
XWc w   tt  vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
XWd w   bvb vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
.ends slicer_bit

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

* trim phases from ckw, in turn: reset (ra) off, bottoms up (bv),
* hold (hb) on; ckw low: hold off, bottoms down, reset on
XC0p ckwb ckw  vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XC0n ckwb ckw  vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* ra = nor(ckw, bvd)
XRa1 ra1 ckw  vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XRa2 ra  bvd  ra1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XRa3 ra  ckw  vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XRa4 ra  bvd  vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* y = nor(ckw, hbd): low from ckw rise until the hold is off
XY1  y1  ckw  vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XY2  y   hbd  y1  vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XY3  y   ckw  vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XY4  y   hbd  vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* bv = nor(rad, y)
XBv1 bv1 rad  vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XBv2 bv  y    bv1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XBv3 bv  rad  vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XBv4 bv  y    vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* hb = nor(ckwb, bvdb): after the bottoms are up
XHb1 hb1 ckwb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XHb2 hb  bvdb hb1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XHb3 hb  ckwb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XHb4 hb  bvdb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* rab, hbb: the switches' gates; rad, hbd: delayed
XC1p rab ra   vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XC1n rab ra   vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XC2p rad rab  vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XC2n rad rab  vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XC3p hbb hb   vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XC3n hbb hb   vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XC4p hbd hbb  vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XC4n hbd hbb  vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* bvb: the ten nors' gates (about 25 fF)
XC5p bvb bv   vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XC5n bvb bv   vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* bvdb, bvd: bv delayed past the bottoms' edges
XC6p bvc bvb  vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XC6n bvc bvb  vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XC7p bvdb bvc vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XC7n bvdb bvc vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XC8p bvd bvdb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XC8n bvd bvdb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* trim bits: nors sized by weight
Xbit0 t0 u0 w0 bvb vdd vss slicer_bit wn=0.3u wp=1.2u
Xbit1 t1 u1 w1 bvb vdd vss slicer_bit wn=0.3u wp=1.2u
Xbit2 t2 u2 w2 bvb vdd vss slicer_bit wn=0.3u wp=1.2u
Xbit3 t3 u3 w3 bvb vdd vss slicer_bit wn=0.5u wp=2u
Xbit4 t4 u4 w4 bvb vdd vss slicer_bit wn=1u wp=4u

* binary arrays of the smallest MIM, for a common-centroid drawing;
* tops an (to tn), ap (to tp): an's bottoms the bits, ap's the complements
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
* half step: code 16 at zero
XApz ap bv cap_cmim w=1.14u l=1.14u m=1
* attenuator: the step, 2.9 mV at the CTLE output
XAna an vss cap_cmim w=1.14u l=1.14u m=244
XApa ap vss cap_cmim w=1.14u l=1.14u m=244

* reset: tops to v0 and to each other
XSvn an  rab v0 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XSvp ap  rab v0 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XSsh an  rab ap vdd sg13_lv_pmos w=4u l=0.13u ng=2
* hold: settles 20 fF in 0.3 ns
XSht tn  hbb an vdd sg13_lv_pmos w=2u l=0.13u ng=1
XShp tp  hbb ap vdd sg13_lv_pmos w=2u l=0.13u ng=1
* dummies, just after the hold opens: its charge back
XDht tn  hbd tn vdd sg13_lv_pmos w=1u l=0.13u ng=1
XDhp tp  hbd tp vdd sg13_lv_pmos w=1u l=0.13u ng=1
* hold capacitors: the preamp's drain coupling small
XCht tn  vss cap_cmim w=3.66u l=3.66u
XChp tp  vss cap_cmim w=3.66u l=3.66u

* v0 = 0.6624 vdd: tp, tn then sit at the CTLE's 0.85/1.2; 10 uA
XRv1 vdd v0 vss rppd w=0.5u l=77.63u
XRv2 v0 vss vss rppd w=0.5u l=152.60u
XCv  v0 vss cap_cmim w=5.16u l=5.16u

* NAND SR latch, direct reset (doc/notes/slicer-sr-latch.md)
* inverters: a fifth of FO4's load
XI1p opb op  vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
XI1n opb op  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XI2p onb on  vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
XI2n onb on  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* set: 1.5 um into 10 fF; feedback keepers 0.5 um
* op, on at the stacks' feet: no memory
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

