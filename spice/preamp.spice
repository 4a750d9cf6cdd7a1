* preamp: the input stage of each slicer. A pseudo-differential NMOS pair loaded by rppd,
* DC-coupled to the CTLE's output, its sources to rppd tails that meet at a node vb which
* the CMFB pulls down through an NMOS in triode, so that the loads drop vdd - 0.7083 vdd:
* the output CM sits at the CTLE's (the slicers' trim strings are centred there).
*
* Why not a current-source tail (V1): at ss_cold the input CM is 0.8075 V and the pair's VGS
* 0.68 to 0.70 V at the current the bandwidth needs, so the sources sit at 0.11 to 0.12 V;
* a saturated tail needs 0.11 V and more on the losing side at 300 mV. A resistor needs no
* headroom: the tails take the sources' 0.11 V (ss_cold) to 0.27 V (ff), and the CMFB takes up
* the difference at vb (30 mV at ss_cold, 160 mV at ff: the triode device is never starved).
* Gain = RLd / (RT + 1/gm), RLd = RL || RSH/2 the differential load: rppd over rppd with
* the pair's 1/gm (600 ohm) beside RT; the current follows (vdd - Vcm)/RL, so gm holds too:
* 1.32 (ss) to 1.47 (ss_cold), 1.39 tt (preamp bench, 15 fF a side).
* The pair alone conducts on either side to +-300 mV in: each half is a degenerated device,
* not a steered tail.

.subckt preamp inp inn outp outn ib vdd vss

* bias: 20 uA from the bias block; 2.5 uA/um at L 0.5 like the bias block's mirrors
XMB  ib ib vss vss sg13_lv_nmos w=8u l=0.5u ng=4

* pair: 10 um, L 0.13 (ng 10, 1 um fingers): 15 to 22 uA/um, gm 1.7 to 2.1 mS; input
* 7.0 to 8.0 fF a side at 1 GHz (its Cgs bootstrapped by RT; 12 fF budget); a wider pair
* pushes the sources under 0.1 V at ss_cold. Drains crossed: outp follows inp
XM1  outn inp sp vss sg13_lv_nmos w=10u l=0.13u ng=10
XM2  outp inn sn vss sg13_lv_nmos w=10u l=0.13u ng=10

* tails: 500 ohm each (w 2: 260 ohm/sq, 35 ohm of heads); sources at 0.12 V ss_cold
XRTp sp vb vss rppd w=2u l=3.58u
XRTn sn vb vss rppd w=2u l=3.58u
* cmfb device: triode, 20 um, about 100 ohm at ss_cold with its gate near vdd
XMV  vb cmo vss vss sg13_lv_nmos w=20u l=0.13u ng=10

* loads: 2 kohm (w 1, l 7.42: 0.15 to 0.22 mA a side for 0.29 vdd of drop)
XRLp vdd outp vss rppd w=1u l=7.42u
XRLn vdd outn vss rppd w=1u l=7.42u
* shunt 2 x 12 kohm: sets the gain near 1.4 (RLd 1.71 kohm) and senses the output CM at cms
XRS1 outp cms vss rppd w=1u l=45.9u
XRS2 cms outn vss rppd w=1u l=45.9u

* reference: 0.7083 vdd, the CTLE's CMFB ratio (ladder 283/400); 10 uA, 96 fF
XRR1 vdd vr vss rppd w=0.5u l=54u
XRR2 vr vss vss rppd w=0.5u l=131.5u
XCR  vr vss cap_cmim w=8u l=8u

* cmfb amplifier: 5-transistor, 10 uA tail. NMOS inputs at L 2 in weak inversion
* (0.6 uA/um) keep their tail at 0.4 V; the PMOS mirror at L 1, 16 um (0.3 uA/um) keeps the
* inputs' drains above 0.5 V at ss (at 4 um, L 2 they fell to 72 mV: 31 mV of CM error).
* cms up -> cmo up -> vb down -> more current -> cms down
XMT  ot ib vss vss sg13_lv_nmos w=4u l=0.5u ng=2
XMA  da cms ot vss sg13_lv_nmos w=8u l=2u ng=4
XMR  cmo vr ot vss sg13_lv_nmos w=8u l=2u ng=4
XMPA da da vdd vdd sg13_lv_pmos w=16u l=1u ng=4
XMPB cmo da vdd vdd sg13_lv_pmos w=16u l=1u ng=4
* dominant pole on cmo: 37.5 fF
XCC  cmo vss cap_cmim w=5u l=5u

.ends preamp
