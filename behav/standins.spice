* Behavioural stand-ins of the rx_lane leaf blocks, with the ports of spice/. Used only to develop and
* test the lane bench's script quickly (tests/test_lane_script.py); never listed as cells and never
* a figure of the specification.
.subckt rx_fe padp padn outp outn ib vdd vss
* 50 ohm per side to a 0.3 V input node; gain 1.26 (+2 dB); one pole at 1.8 GHz
rtp padp vin 50
rtn padn vin 50
vin vin vss 0.3
rib ib vss 10k
ex xp vss padp padn 0.63
rpp xp outp 88
cpp outp vss 1p
ex2 xn vss padn padp 0.63
rpn xn outn 88
cpn outn vss 1p
.ends rx_fe

.subckt ctle inp inn outp outn cal b0 b1 b2 ib vdd vss
* AC coupling, then a passive shelf: zero at 1/(2 pi R1 C1), DC loss set by the code, then gain
rib ib vss 10k
bcode code vss v = (v(b0)>v(vdd)/2) + 2*(v(b1)>v(vdd)/2) + 4*(v(b2)>v(vdd)/2)
cacp inp ap 10p
racp ap vss 100k
cacn inn an 10p
racn an vss 100k
ed d vss ap an 1
* high-pass part h = d * sRC/(1 + sRC), zero near 400 MHz; DC share k falls 1.3 dB a code
c1 d h 0.4p
r1 h vss 1k
bo o vss v = (v(cal) > v(vdd)/2) ? 0 : 2.0*(pow(10, -(4 + 1.3*v(code))/20)*v(d) + (1 - pow(10, -(4 + 1.3*v(code))/20))*v(h))
ro o op 100
co op vss 0.5p
bp outp vss v = 0.85*v(vdd)/1.2 + v(op)/2
bn outn vss v = 0.85*v(vdd)/1.2 - v(op)/2
.ends ctle

.subckt preamp inp inn outp outn tp tn ib vdd vss
* gain 1.4, one pole at 4 GHz, output CM 0.85/1.2 vdd
rib ib vss 10k
ed d vss inp inn 1.4
rd d o 100
cd o vss 0.4p
bp outp vss v = 0.85*v(vdd)/1.2 + v(o)/2
bn outn vss v = 0.85*v(vdd)/1.2 - v(o)/2
.ends preamp

.subckt slicer inp inn clk ckw t0 t1 t2 t3 t4 tp tn q qb vdd vss
bd d vss v = (v(inp) - v(inn) > 0) ? 1 : 0
a1 [d clk] [dd dclk] adc1
a2 dd dclk null null qd qbd dff1
a3 [qd qbd] [q1 qb1] dac1
bq q vss v = v(q1)*v(vdd)
bqb qb vss v = v(qb1)*v(vdd)
.model adc1 adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
.model dff1 d_dff(clk_delay=150p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)
.model dac1 dac_bridge(out_low=0 out_high=1 t_rise=30p t_fall=30p)
.ends slicer

.subckt slicer_err inp inn refp refn clk q qb vdd vss
bd d vss v = (v(inp) - v(inn) - v(refp) + v(refn) > 0) ? 1 : 0
a1 [d clk] [dd dclk] adc1
a2 dd dclk null null qd qbd dff1
a3 [qd qbd] [q1 qb1] dac1
bq q vss v = v(q1)*v(vdd)
bqb qb vss v = v(qb1)*v(vdd)
.model adc1 adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
.model dff1 d_dff(clk_delay=150p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)
.model dac1 dac_bridge(out_low=0 out_high=1 t_rise=30p t_fall=30p)
.ends slicer_err

.subckt ref_ladder d0 d1 d2 d3 d4 d5 refp refn vdd vss
bcode code vss v = (v(d0)>v(vdd)/2) + 2*(v(d1)>v(vdd)/2) + 4*(v(d2)>v(vdd)/2) + 8*(v(d3)>v(vdd)/2) + 16*(v(d4)>v(vdd)/2) + 32*(v(d5)>v(vdd)/2)
bp refp vss v = 0.85*v(vdd)/1.2 + 0.003*v(code)
bn refn vss v = 0.85*v(vdd)/1.2 - 0.003*v(code)
rl vdd vss 12k
.ends ref_ladder

.subckt clkbuf ckp ckn ck0 ck180 ck0d ck180d vdd vss
a1 [ckp ckn] [dp dn] adc1
a2 dp d0 buf1
a3 dn d180 buf1
a4 d0 d0d buf2
a5 d180 d180d buf2
a6 [d0 d180 d0d d180d] [ck0 ck180 ck0d ck180d] dac1
.model adc1 adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model buf1 d_buffer(rise_delay=60p fall_delay=60p)
.model buf2 d_buffer(rise_delay=250p fall_delay=250p)
.model dac1 dac_bridge(out_low=0 out_high=1.2 t_rise=30p t_fall=30p)
rl vdd vss 1k
.ends clkbuf

.subckt div4 ck ckw vdd vss
a1 [ck] [dck] adc1
a2 nb dck null null a ab dff1
a3 a dck null null b nb dff1
a4 [b] [ckw] dac1
.model adc1 adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model dff1 d_dff(clk_delay=60p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)
.model dac1 dac_bridge(out_low=0 out_high=1.2 t_rise=30p t_fall=30p)
.ends div4

.subckt demux4 d ck ckw q0 q1 q2 q3 vdd vss
a1 [d ck ckw] [dd dck dckw] adc1
ainv dckw nckw inv1
a2 dd dck null null s0 s0b dff1
a3 s0 dck null null s1 s1b dff1
a4 s1 dck null null s2 s2b dff1
a5 s2 dck null null s3 s3b dff1
* s0 is the latest bit, s3 the earliest: q0 = earliest
a6 s3 nckw null null w0 w0b dff1
a7 s2 nckw null null w1 w1b dff1
a8 s1 nckw null null w2 w2b dff1
a9 s0 nckw null null w3 w3b dff1
a10 [w0 w1 w2 w3] [q0 q1 q2 q3] dac1
.model adc1 adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model inv1 d_inverter(rise_delay=1p fall_delay=1p)
.model dff1 d_dff(clk_delay=60p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)
.model dac1 dac_bridge(out_low=0 out_high=1.2 t_rise=30p t_fall=30p)
.ends demux4

.subckt bias iref ibfe ibctle ibpa vdd vss
rr iref vss 6k
rf vdd ibfe 12k
rc vdd ibctle 12k
rp vdd ibpa 7.5k
.ends bias
