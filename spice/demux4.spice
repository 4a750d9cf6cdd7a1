* demux4: 1:4 demultiplexer of one slicer phase (fujara-rx)
* Shift register on ck rising: s3 <= d, s2 <= s3, s1 <= s2, s0 <= s1, so after four shifts s0 holds
* the earliest bit. Each shift stage reaches the next one through a hold delay (demux4_hold): a bare
* chain of edge flops has a hold time of one clock-to-q (190 ps tt, 130 ps ff from the ck pin),
* and the design review asks 150 ps at every flop; with the delay the hold is about 410 ps at tt
* and the setup 1 ns minus that (doc/notes/clocking-shift-hold.md). The word register samples
* s0..s3 (before the hold delays) on ckw falling.
* Flops: static transmission-gate master-slave flops of sg13_lv devices, no kit standard cells.
* FO4 delay (Wn 1 um, Wp 2 um) 77 ps tt, 103 ps ss_cold, 107 ps ss, 56 ps ff (sizing/tables/fo4.csv).
* Digital block: no saturated analog device, so no headroom ledger; every gate swings rail to rail,
* and at ss_cold (1.14 V) an sg13_lv NMOS needs 0.52 V for 1 uA/um (sizing/tables/summary.md),
* so every TG and inverter keeps more than 0.6 V of overdrive-free swing.

* Static TG flop: master transparent while c = 0, captures on c rising; cb = not c.
* Transmission gates Wn 0.5 / Wp 0.8 um: pmos ID/W about half of nmos at gm/ID 8
* (18 against 39 uA/um at L 0.13, sizing/tables/pmos_tt.csv, nmos_tt.csv).
.subckt demux4_dff d c cb q vdd vss
* master: TG1 passes d while c = 0; keeper TG2 closes the loop while c = 1
XM1  m  cb d  vss sg13_lv_nmos w=0.5u l=0.13u
XM2  m  c  d  vdd sg13_lv_pmos w=0.8u l=0.13u
XM3  mb m  vss vss sg13_lv_nmos w=0.5u l=0.13u   ; forward inverter, drives slave TG + keeper
XM4  mb m  vdd vdd sg13_lv_pmos w=1u l=0.13u
XM5  mk mb vss vss sg13_lv_nmos w=0.3u l=0.13u   ; keeper inverter: minimum, its TG is off while d is written
XM6  mk mb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XM7  m  c  mk vss sg13_lv_nmos w=0.3u l=0.13u    ; keeper TG2
XM8  m  cb mk vdd sg13_lv_pmos w=0.3u l=0.13u
* slave: TG3 passes mb while c = 1; keeper TG4 closes the loop while c = 0
XM9  s  c  mb vss sg13_lv_nmos w=0.5u l=0.13u
XM10 s  cb mb vdd sg13_lv_pmos w=0.8u l=0.13u
XM11 q  s  vss vss sg13_lv_nmos w=0.5u l=0.13u   ; output inverter q = d, drives <= 10 fF (FO ~4)
XM12 q  s  vdd vdd sg13_lv_pmos w=1u l=0.13u
XM13 sk q  vss vss sg13_lv_nmos w=0.3u l=0.13u   ; slave keeper inverter
XM14 sk q  vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XM15 s  cb sk vss sg13_lv_nmos w=0.3u l=0.13u    ; keeper TG4
XM16 s  c  sk vdd sg13_lv_pmos w=0.3u l=0.13u
.ends demux4_dff

* Hold delay: two long-channel inverters, about 220 ps at tt. L 0.5 um gives
* 4x the gate charge and 1/4 the current of L 0.13 (ID/W 16.7 against 39 uA/um at gm/ID 8,
* sizing/tables/nmos_tt.csv), so each stage is slow without adding width.
.subckt demux4_hold a y vdd vss
XM1 n1 a  vss vss sg13_lv_nmos w=0.3u l=0.5u
XM2 n1 a  vdd vdd sg13_lv_pmos w=0.6u l=0.5u
XM3 y  n1 vss vss sg13_lv_nmos w=0.3u l=0.5u
XM4 y  n1 vdd vdd sg13_lv_pmos w=0.6u l=0.5u
.ends demux4_hold

.subckt demux4 d ck ckw q0 q1 q2 q3 vdd vss
* local clocks of the shift register: two inverters, Wn 1 / Wp 2 um (the FO4 cell) into
* 4 flops x 4 gates (about 10 fF) + 40 um of clock wire along the four flops (8 fF)
XCK1 ckb ck  vss vss sg13_lv_nmos w=1u l=0.13u
XCK2 ckb ck  vdd vdd sg13_lv_pmos w=2u l=0.13u
XCK3 cki ckb vss vss sg13_lv_nmos w=1u l=0.13u
XCK4 cki ckb vdd vdd sg13_lv_pmos w=2u l=0.13u
CWCKB ckb vss 8f   ; 40 um of wire along the shift register (0.2 fF/um)
CWCKI cki vss 8f   ; 40 um of wire along the shift register
* local clocks of the word register: the same; the flops capture on ckw falling, so the
* flop's c pin gets the inverted clock
XCW1 ckwb ckw  vss vss sg13_lv_nmos w=1u l=0.13u
XCW2 ckwb ckw  vdd vdd sg13_lv_pmos w=2u l=0.13u
XCW3 ckwi ckwb vss vss sg13_lv_nmos w=1u l=0.13u
XCW4 ckwi ckwb vdd vdd sg13_lv_pmos w=2u l=0.13u
CWCKWB ckwb vss 8f ; 40 um of wire along the word register
CWCKWI ckwi vss 8f ; 40 um of wire along the word register
* shift register: the newest bit enters s3
XS3 d   cki ckb s3 vdd vss demux4_dff
XH3 s3  h3 vdd vss demux4_hold
XS2 h3  cki ckb s2 vdd vss demux4_dff
XH2 s2  h2 vdd vss demux4_hold
XS1 h2  cki ckb s1 vdd vss demux4_dff
XH1 s1  h1 vdd vss demux4_hold
XS0 h1  cki ckb s0 vdd vss demux4_dff
XH0 s0  h0 vdd vss demux4_hold   ; dummy: loads s0 as s1..s3 are loaded, so all four word-register
*                                  D inputs change at the same clock-to-q (s0 was 20 ps early)
* word register on ckw falling: c = ckwb rises when ckw falls
XW0 s0 ckwb ckwi w0 vdd vss demux4_dff
XW1 s1 ckwb ckwi w1 vdd vss demux4_dff
XW2 s2 ckwb ckwi w2 vdd vss demux4_dff
XW3 s3 ckwb ckwi w3 vdd vss demux4_dff
* output buffers to the logic: two inverters, Wn 1 / Wp 2 um last, for 100 um of wire (20 fF)
* in rx_lane.spice
XB0A w0b w0  vss vss sg13_lv_nmos w=0.5u l=0.13u
XB0B w0b w0  vdd vdd sg13_lv_pmos w=1u l=0.13u
XB0C q0  w0b vss vss sg13_lv_nmos w=1u l=0.13u
XB0D q0  w0b vdd vdd sg13_lv_pmos w=2u l=0.13u
XB1A w1b w1  vss vss sg13_lv_nmos w=0.5u l=0.13u
XB1B w1b w1  vdd vdd sg13_lv_pmos w=1u l=0.13u
XB1C q1  w1b vss vss sg13_lv_nmos w=1u l=0.13u
XB1D q1  w1b vdd vdd sg13_lv_pmos w=2u l=0.13u
XB2A w2b w2  vss vss sg13_lv_nmos w=0.5u l=0.13u
XB2B w2b w2  vdd vdd sg13_lv_pmos w=1u l=0.13u
XB2C q2  w2b vss vss sg13_lv_nmos w=1u l=0.13u
XB2D q2  w2b vdd vdd sg13_lv_pmos w=2u l=0.13u
XB3A w3b w3  vss vss sg13_lv_nmos w=0.5u l=0.13u
XB3B w3b w3  vdd vdd sg13_lv_pmos w=1u l=0.13u
XB3C q3  w3b vss vss sg13_lv_nmos w=1u l=0.13u
XB3D q3  w3b vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends demux4
