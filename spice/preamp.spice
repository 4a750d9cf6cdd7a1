* preamp: the input stage of each slicer. A pseudo-differential NMOS pair loaded by rppd,
* DC-coupled to the CTLE's output, its sources to rppd tails that meet at a node vb which
* the CMFB pulls down through an NMOS in triode, so that the loads drop vdd - 0.7083 vdd:
* the output CM sits at the CTLE's (the slicers' trim strings are centred there).
*
* Why not a current-source tail (V1): at ss_cold the input CM is 0.8075 V and the pair's VGS
* about 0.7 V at the current the bandwidth needs, so the sources sit near 0.11 V; a saturated
* tail needs as much and more on the losing side at 300 mV. A resistor needs no headroom: the
* tails take the sources' 0.1 V (ss_cold) to 0.27 V (ff), and the CMFB takes up the difference
* at vb (the triode device is never starved).
* Gain = RLd / (RT + 1/gm), RLd = RL || RSH/2 the differential load: rppd over rppd with the
* pair's 1/gm beside RT; the current follows (vdd - Vcm)/RL, so gm holds too. Preamp bench,
* slicers as loads: 1.24 (ss) to 1.37 (ss_cold, ff) at 1 GHz; bandwidth 3.14 (ss_cold) to 3.55
* GHz (ff); input 10.1 to 11.5 fF a side; compression at +-300 mV in 0.44 to 0.55 dB.
* The pair conducts on either side to +-300 mV in: each half is a degenerated device, not a
* steered tail.

.subckt preamp inp inn outp outn ib vdd vss

* bias: 20 uA from the bias block; 2.5 uA/um at L 0.5 like the bias block's mirrors
XMB  ib ib vss vss sg13_lv_nmos w=8u l=0.5u ng=4

* pair: 7 um, L 0.13 (ng 7, 1 um fingers): input 10.1 to 11.5 fF a side (12 fF budget),
* most of it the overlap Cgd times (1 + gain); at 10 um it was 14 to 16 fF. Drains crossed:
* outp follows inp
XM1  outn inp sp vss sg13_lv_nmos w=7u l=0.13u ng=7
XM2  outp inn sn vss sg13_lv_nmos w=7u l=0.13u ng=7

* tails: 500 ohm each (w 2: 260 ohm/sq, 35 ohm of heads)
XRTp sp vb vss rppd w=2u l=3.58u
XRTn sn vb vss rppd w=2u l=3.58u
* source zero: 20 fF across the sources (2 RT C: 8 GHz) holds the band against the slicer's
* 10 um pair (2.86 GHz at ss_cold without it, 3.14 with it); 40 fF gave 4.4 GHz, but the lift
* drew the trained boost two codes above the best eye's (adapt loss 15.5 % at ss_cold)
XCD  sp sn cap_cmim w=3.65u l=3.65u
* cmfb device: triode, 30 um, its gate near vdd at ss_cold (the 7 um pair's higher VGS)
XMV  vb cmo vss vss sg13_lv_nmos w=30u l=0.13u ng=15

* loads: 2 kohm (w 1, l 7.42: 0.15 to 0.22 mA a side for 0.29 vdd of drop)
XRLp vdd outp vss rppd w=1u l=7.42u
XRLn vdd outn vss rppd w=1u l=7.42u
* shunt 2 x 20 kohm: sets the gain near 1.35 (RLd 1.82 kohm); its midpoint, with 40 kohm to
* vss, senses 0.8 of the output CM at cms
XRS1 outp cms vss rppd w=1u l=76.65u
XRS2 cms outn vss rppd w=1u l=76.65u
XRS3 cms vss vss rppd w=1u l=153.6u

* reference: 0.8 x 0.7083 vdd, so that the sensed CM and the reference sit at 0.57 vdd and the
* amplifier's inputs keep their drains in saturation (at 0.7083 vdd the reference-side input
* had 3 mV at tt and -36 mV at ff); 10 uA, 96 fF
XRR1 vdd vr vss rppd w=0.5u l=80.35u
XRR2 vr vss vss rppd w=0.5u l=105.15u
XCR  vr vss cap_cmim w=8u l=8u

* cmfb amplifier: 5-transistor, 10 uA tail. NMOS inputs at L 2 in weak inversion
* (0.6 uA/um); the PMOS mirror at L 1, 16 um (0.3 uA/um) keeps the inputs' drains high
* (at 4 um, L 2 they fell to 72 mV at ss: 31 mV of CM error).
* cms up -> cmo up -> vb down -> more current -> cms down
XMT  ot ib vss vss sg13_lv_nmos w=4u l=0.5u ng=2
XMA  da cms ot vss sg13_lv_nmos w=8u l=2u ng=4
XMR  cmo vr ot vss sg13_lv_nmos w=8u l=2u ng=4
XMPA da da vdd vdd sg13_lv_pmos w=16u l=1u ng=4
XMPB cmo da vdd vdd sg13_lv_pmos w=16u l=1u ng=4
* dominant pole on cmo: 150 fF
XCC  cmo vss cap_cmim w=10u l=10u

.ends preamp
