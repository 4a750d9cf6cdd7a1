* preamp: a slicer's input stage (doc/notes/preamp-design.md)

.subckt preamp inp inn outp outn tp tn ib vdd vss

* bias diode: 20 uA, 2.5 uA/um
XMB  ib ib vss vss sg13_lv_nmos w=8u l=0.5u ng=4

* pair: 6 x 0.18 um, matching inside 12 fF; drains crossed
XM1  outn inp sp vss sg13_lv_nmos w=6u l=0.18u ng=6
XM2  outp inn sn vss sg13_lv_nmos w=6u l=0.18u ng=6
* trim pair: a third of the pair, tail 3 x RT
XT1  outn tp  stp vss sg13_lv_nmos w=2u l=0.18u ng=2
XT2  outp tn  stn vss sg13_lv_nmos w=2u l=0.18u ng=2
XRTtp stp vb vss rppd w=1u l=5.50u
XRTtn stn vb vss rppd w=1u l=5.50u

* rppd tails: 500 ohm, no headroom needed
XRTp sp vb vss rppd w=2u l=3.58u
XRTn sn vb vss rppd w=2u l=3.58u
* source zero: 20 fF, band above 3 GHz
XCD  sp sn cap_cmim w=3.65u l=3.65u
* cmfb triode pull-down
XMV  vb cmo vss vss sg13_lv_nmos w=30u l=0.13u ng=15

* loads: 2 kohm, 0.29 vdd drop
XRLp vdd outp vss rppd w=1u l=7.42u
XRLn vdd outn vss rppd w=1u l=7.42u
* shunt: gain near 1.35, senses 0.8 of the CM
XRS1 outp cms vss rppd w=1u l=76.65u
XRS2 cms outn vss rppd w=1u l=76.65u
XRS3 cms vss vss rppd w=1u l=153.6u

* reference: 0.8 x 0.7083 vdd, 10 uA
XRR1 vdd vr vss rppd w=0.5u l=80.35u
XRR2 vr vss vss rppd w=0.5u l=105.15u
XCR  vr vss cap_cmim w=8u l=8u

* cmfb amplifier: 10 uA tail
XMT  ot ib vss vss sg13_lv_nmos w=4u l=0.5u ng=2
* inputs: weak inversion, L 2
XMA  da cms ot vss sg13_lv_nmos w=8u l=2u ng=4
XMR  cmo vr ot vss sg13_lv_nmos w=8u l=2u ng=4
* mirror: 16 um, inputs' drains high
XMPA da da vdd vdd sg13_lv_pmos w=16u l=1u ng=4
XMPB cmo da vdd vdd sg13_lv_pmos w=16u l=1u ng=4
* dominant pole: 150 fF
XCC  cmo vss cap_cmim w=10u l=10u

.ends preamp
