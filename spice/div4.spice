* div4: self-starting divide-by-4, 2-flop Johnson counter (fujara-rx)
* Johnson counter on ck rising: a <= not b, b <= a; ckw = b buffered. The states run
* 00 -> 10 -> 11 -> 01 -> 00: with two flops all four states are in the cycle, so the counter
* starts from any power-up state, and ckw changes on every second ck rise (50 % duty).
* Each feedback runs through a hold delay (the same two long inverters as demux4, plus one inverter
* for the inversion on a), so the hold time at both flops is 330-400 ps tt rather than one
* clock-to-q; setup = 1 ns - that (doc/notes/clocking-shift-hold.md).
* ckw falls t_div = clock-to-q + buffer after a ck180 rise, matched to the demux4 shift flop's
* clock-to-q so that ckw falls half-way between the E and O shift edges (doc/interfaces.md).
* FO4 delay (Wn 1 um, Wp 2 um) 77 ps tt, 103 ps ss_cold, 107 ps ss, 56 ps ff (sizing/tables/fo4.csv).
* Digital block: rail-to-rail gates, no saturated device; nothing stacks two VGS.

.subckt div4_dff d c cb q vdd vss
* static TG master-slave flop, the same as demux4_dff; master transparent while c = 0
XM1  m  cb d  vss sg13_lv_nmos w=0.5u l=0.13u
XM2  m  c  d  vdd sg13_lv_pmos w=0.8u l=0.13u
XM3  mb m  vss vss sg13_lv_nmos w=0.5u l=0.13u
XM4  mb m  vdd vdd sg13_lv_pmos w=1u l=0.13u
XM5  mk mb vss vss sg13_lv_nmos w=0.3u l=0.13u
XM6  mk mb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XM7  m  c  mk vss sg13_lv_nmos w=0.3u l=0.13u
XM8  m  cb mk vdd sg13_lv_pmos w=0.3u l=0.13u
XM9  s  c  mb vss sg13_lv_nmos w=0.5u l=0.13u
XM10 s  cb mb vdd sg13_lv_pmos w=0.8u l=0.13u
XM11 q  s  vss vss sg13_lv_nmos w=1u l=0.13u     ; output inverter 2x demux4_dff's: drives the ckw
XM12 q  s  vdd vdd sg13_lv_pmos w=2u l=0.13u     ; inverter (15 fF), FO ~4
XM13 sk q  vss vss sg13_lv_nmos w=0.3u l=0.13u
XM14 sk q  vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XM15 s  cb sk vss sg13_lv_nmos w=0.3u l=0.13u
XM16 s  c  sk vdd sg13_lv_pmos w=0.3u l=0.13u
.ends div4_dff

.subckt div4_hold a y vdd vss
* two long-channel inverters, about 220 ps at tt (L 0.5 um: ID/W 16.7 against 39 uA/um at L 0.13,
* gm/ID 8, sizing/tables/nmos_tt.csv)
XM1 n1 a  vss vss sg13_lv_nmos w=0.3u l=0.5u
XM2 n1 a  vdd vdd sg13_lv_pmos w=0.6u l=0.5u
XM3 y  n1 vss vss sg13_lv_nmos w=0.3u l=0.5u
XM4 y  n1 vdd vdd sg13_lv_pmos w=0.6u l=0.5u
.ends div4_hold

.subckt div4 ck ckw vdd vss
* local clocks: two inverters of the FO4 cell (Wn 1 / Wp 2 um) into 2 flops (5 fF)
XCK1 ckb ck  vss vss sg13_lv_nmos w=1u l=0.13u
XCK2 ckb ck  vdd vdd sg13_lv_pmos w=2u l=0.13u
XCK3 cki ckb vss vss sg13_lv_nmos w=1u l=0.13u
XCK4 cki ckb vdd vdd sg13_lv_pmos w=2u l=0.13u
XA  da cki ckb qa vdd vss div4_dff
XB  db cki ckb qb vdd vss div4_dff
* feedback b -> not b -> a, through the hold delay
XHA qb  hb vdd vss div4_hold
XIA da  hb vss vss sg13_lv_nmos w=0.3u l=0.13u   ; the Johnson inversion, minimum inverter
XIB da  hb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XHB qa  db vdd vss div4_hold
* ckw = b through four inverters; the last (Wn 4 / Wp 8 um) drives 3 word registers (3 x 4 fF) +
* 200 um of wire to the three demuxes in rx_lane.spice (40 fF), FO ~3.5. The two minimum
* inverters first add about 60 ps at tt (85 ss, 84 ss_cold, 43 ff): t_div (ck rise to ckw fall) then
* sits about 150 ps above the demux4 shift flop's clock-to-q at tt (338 against 188 ps), which centres the word
* registers' window over the corners (doc/notes/clocking-quarter-delay.md).
XP1 qd1  qb   vss vss sg13_lv_nmos w=0.5u l=0.13u
XP2 qd1  qb   vdd vdd sg13_lv_pmos w=1u l=0.13u
XP3 qd2  qd1  vss vss sg13_lv_nmos w=0.5u l=0.13u
XP4 qd2  qd1  vdd vdd sg13_lv_pmos w=1u l=0.13u
XO1 ckwb qd2  vss vss sg13_lv_nmos w=1u l=0.13u
XO2 ckwb qd2  vdd vdd sg13_lv_pmos w=2u l=0.13u
XO3 ckw  ckwb vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XO4 ckw  ckwb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
.ends div4
