* clkbuf: local clock buffers (fujara-rx)
* Two identical chains, one per phase, so ck0/ck180 skew is only load mismatch.
* Main chain: two inverters, taper 4. The last (Wn 8 / Wp 16 um) drives 80 fF with 20-80 % edges
* <= 60 ps at ss: the FO4 cell (Wn 1 / Wp 2 um, about 15 fF of load) gives 79 ps 20-80 % at ss
* (sizing/tables/fo4.csv), so 80 fF needs 80/15 x 79/60 = 7x that cell; 8x taken.
* Delayed taps: the quarter period comes from integrating each phase in an rppd-MIM RC
* (RC about 270 ps) into a triangle whose mean is vdd/2; an inverter resolves its mid-crossing,
* which lies RC ln(2 / (1 + e^(-T/2RC))), about 155 ps, after each clock edge and moves only
* -19/+14 ps over the +-20 % RC corners, where an inverter chain moves +39 % (ss) / -27 % (ff)
* (FO4 107 / 77 / 56 ps, sizing/tables/fo4.csv). The comparator inverter and the output inverter
* add about 180 ps at tt with the lane's loads (more at ss_cold, where vdd/2 sits near VT and the
* inverter's crossing current is small): tdd about 340 ps at tt, against "about 250 ps" in
* doc/interfaces.md. What the word registers need is tdd + (shift clock-to-q - t_div) within
* 250 +- 100 ps at every corner, not tdd itself (doc/notes/clocking-quarter-delay.md).
* Digital block: rail-to-rail gates, no saturated device, no stacked VGS; the comparator inverters
* draw crowbar current around their crossing (counted in clk_mw).

.subckt clkbuf_chain a y vdd vss
XA1 n1 a  vss vss sg13_lv_nmos w=2u l=0.13u ng=2   ; first stage, taper 4 into XA3
XA2 n1 a  vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XA3 y  n1 vss vss sg13_lv_nmos w=8u l=0.13u ng=4   ; 80 fF driver (see above)
XA4 y  n1 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8
.ends clkbuf_chain

.subckt clkbuf ckp ckn ck0 ck180 ck0d ck180d vdd vss
X0   ckp ck0   vdd vss clkbuf_chain
X180 ckn ck180 vdd vss clkbuf_chain
* quarter-period delay, one RC and one comparator inverter per phase
XR0   ck0   tri0   vss rppd w=0.5u l=15u      ; 260 ohm/sq x 30 sq = 8 kohm (cornerRES.lib res_typ)
XR180 ck180 tri180 vss rppd w=0.5u l=15u
XC0   tri0   vss cap_cmim w=4.6u l=4.6u       ; 1.5 fF/um2 x 21 um2 = 33 fF (cornerCAP.lib cap_typ); RC 270 ps
XC180 tri180 vss cap_cmim w=4.6u l=4.6u
XD1 oa tri0   vss vss sg13_lv_nmos w=4u l=0.13u ng=4  ; comparator: 4x the FO4 cell, so its
XD2 oa tri0   vdd vdd sg13_lv_pmos w=8u l=0.13u ng=8  ; crossing current (3.6 uA/um-pair at ss_cold) is not starved
XD3 ob tri180 vss vss sg13_lv_nmos w=4u l=0.13u ng=4
XD4 ob tri180 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=8
* oa falls T/4 after ck0 rises: ck0d = not oa; ob falls T/4 after ck180 rises: ck180d = not ob
XE1 ck0d oa vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ; drives demux ck (4 fF) + 100 um wire (20 fF) in rx_lane
XE2 ck0d oa vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XF1 ck180d ob vss vss sg13_lv_nmos w=2u l=0.13u ng=2
XF2 ck180d ob vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
.ends clkbuf
