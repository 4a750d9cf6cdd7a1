* slicer_err: the data slicer's core with a reference pair (doc/notes/slicer-err-design.md);
* ledger at ss_cold: pair sources about 0.1 V, VGS about 0.7 V

.subckt slicer_err inp inn refp refn clk q qb vdd vss

* tail switch: twice the pair, VDS about 0.1 V
XM0  s   clk vss vss sg13_lv_nmos w=20u l=0.13u ng=20

* input pair: the data slicer's 10 um
XM1  dp  inp s   vss sg13_lv_nmos w=10u l=0.13u ng=10
XM2  dn  inn s   vss sg13_lv_nmos w=10u l=0.13u ng=10

* lift capacitors: smallest MIM to clk
XK1  inp  clk cap_cmim w=1.14u l=1.14u
XK2  inn  clk cap_cmim w=1.14u l=1.14u
XK1r refp clk cap_cmim w=1.14u l=1.14u
XK2r refn clk cap_cmim w=1.14u l=1.14u

* cross-coupled NMOS: half the pair
XM3  op  on  dp  vss sg13_lv_nmos w=3u l=0.13u ng=3
XM4  on  op  dn  vss sg13_lv_nmos w=3u l=0.13u ng=3

* cross-coupled PMOS: restores the winner
XM5  op  on  vdd vdd sg13_lv_pmos w=3u l=0.13u ng=3
XM6  on  op  vdd vdd sg13_lv_pmos w=3u l=0.13u ng=3

* precharge: 1 um, 20 fF in 150 ps
XM7  op  clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XM8  on  clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XM9  dp  clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XM10 dn  clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* reference pair and tail: the data pair's
XM0r sr  clk vss vss sg13_lv_nmos w=20u l=0.13u ng=20
XM1r dn  refp sr vss sg13_lv_nmos w=10u l=0.13u ng=10
XM2r dp  refn sr vss sg13_lv_nmos w=10u l=0.13u ng=10

* NAND SR latch, direct set and reset
* inverters: a fifth of FO4
XI1p opb op  vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
XI1n opb op  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XI2p onb on  vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
XI2n onb on  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* set and reset: 1.5 um pull-up, 0.5 um keepers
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

.ends slicer_err
