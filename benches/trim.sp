* trim: data-slicer offsets before and after trim, CTLE muted, mismatch on
* (signoff supplies the models, the corner, the seed, .param vdd and the cells)
* figures and drive: doc/benches.md

.param vcmi=0.55 dlev=21

Vdd  vdd  0 {vdd}
Vdds vdds 0 {vdd}
Iib  vdd ib 50u
Vcal cal 0 {vdd}
* boost code from the sequencer: 0 or 7
Vb0  b0 bst 0
Vb1  b1 bst 0
Vb2  b2 bst 0

* rx_fe's output impedance into the CTLE (muted)
Vfe  fe 0 {vcmi}
Rfep fe fep 100
Rfen fe fen 100
Cfep fep 0 8f
Cfen fen 0 8f
Xctle fep fen outp outn cal b0 b1 b2 ib vdd 0 ctle
* 100 um of wire to the three preamps, each side
Cwp  outp 0 20f
Cwn  outn 0 20f

* clocks: 1 GHz, ck0 rises (50 %) at 0.1 + k ns, through 50 ohm
Vck0  ck0s  0 pulse(0 {vdd} 0.075n 50p 50p 450p 1n)
Vck1  ck1s  0 pulse({vdd} 0 0.075n 50p 50p 450p 1n)
Rck0  ck0s ck0 50
Rck1  ck1s ck1 50
* ckw: 250 MHz, the trim DACs' refresh; hold (high) from 0.5 + 4m ns, 0.1 ns ahead of ck180
Vckw  ckws  0 pulse(0 {vdd} 0.475n 50p 50p 1.95n 4n)
Rckw  ckws ckw 50

* preamps: one in front of each slicer, a fourth on slicer_err's references (as rx_lane)
* 80 uA into the four preamps' diodes, as the bias block's preamp line
Iibpa vdds ibpa 80u
Cibpa ibpa 0 32f

* slicer E (ck0) and O (ck180), each behind its own preamp; its inputs: the CTLE output plus vx
* from ideal sources, so that one preamp's forced steps do not reach the other's through the CTLE
* vx: 0.5 mV a code from -64 mV, +-150 mV for a forced decision (fp, fn)
Bxep  ep 0 v = v(outp) + (0.25m*(128*v(vx7)+64*v(vx6)+32*v(vx5)+16*v(vx4)+8*v(vx3)+4*v(vx2)+2*v(vx1)+v(vx0))
+ + 75m*(v(fpe) - v(fne)))/{vdd} - 32m
Bxen  en 0 v = v(outn) - (0.25m*(128*v(vx7)+64*v(vx6)+32*v(vx5)+16*v(vx4)+8*v(vx3)+4*v(vx2)+2*v(vx1)+v(vx0))
+ + 75m*(v(fpe) - v(fne)))/{vdd} + 32m
Bxop  op 0 v = v(outp) + (0.25m*(128*v(vy7)+64*v(vy6)+32*v(vy5)+16*v(vy4)+8*v(vy3)+4*v(vy2)+2*v(vy1)+v(vy0))
+ + 75m*(v(fpo) - v(fno)))/{vdd} - 32m
Bxon  on 0 v = v(outn) - (0.25m*(128*v(vy7)+64*v(vy6)+32*v(vy5)+16*v(vy4)+8*v(vy3)+4*v(vy2)+2*v(vy1)+v(vy0))
+ + 75m*(v(fpo) - v(fno)))/{vdd} + 32m
* the two preamps' inputs on the CTLE: 12 fF a side each
Cdpp  outp 0 24f
Cdpn  outn 0 24f
Exe  vxe 0 vol='v(ep) - v(outp) - v(en) + v(outn)'
Exo  vxo 0 vol='v(op) - v(outp) - v(on) + v(outn)'
Xpe  ep en pep pen tpe tne ibpa vdds 0 preamp
Xpo  op on pop pon tpo tno ibpa vdds 0 preamp
* preamp to slicer: 10 um each side
Cwpep pep 0 2f
Cwpen pen 0 2f
Cwpop pop 0 2f
Cwpon pon 0 2f
Xe  pep pen ck0 ckw te0 te1 te2 te3 te4 tpe tne qe qeb vdds 0 slicer
Xo  pop pon ck1 ckw to0 to1 to2 to3 to4 tpo tno qo qob vdds 0 slicer
* the held trim gates float in reset: the transient starts them at the CTLE's level, and 100
* Gohm to ground does not drain them (doc/notes/rshunt-rgc-bias.md)
.options rshunt=1e11
.ic v(tpe)={0.7083*vdd} v(tne)={0.7083*vdd} v(tpo)={0.7083*vdd} v(tno)={0.7083*vdd}
* demux flop and wire, each output
Cqe  qe  0 5f
Cqeb qeb 0 5f
Cqo  qo  0 5f
Cqob qob 0 5f

* slicer_err on ck0 behind its preamp, references: ladder Thevenin at code dlev
Vrp  rps 0 {vdd*(283 + dlev)/400}
Vrn  rns 0 {vdd*(283 - dlev)/400}
Rrp  rps refp 10k
Rrn  rns refn 10k
XCrp refp 0 cap_cmim w=20u l=20u
XCrn refn 0 cap_cmim w=20u l=20u
Xpr  outp outn prp prn outp outn ibpa vdds 0 preamp
Xpl  refp refn plp pln refp refn ibpa vdds 0 preamp
Cwprp prp 0 2f
Cwprn prn 0 2f
Cwplp plp 0 2f
Cwpln pln 0 2f
Xr  prp prn plp pln ck0 qr qrb vdds 0 slicer_err
Cqr  qr  0 5f
Cqrb qrb 0 5f

* the sequencer with the RTL's offset calibration (d_cosim, Icarus)
Vrst rst 0 pwl(0 0 3.9n 0 3.95n {vdd})
Aadc [ck0 rst qe qo ckw] [dck drst dqe dqo dckw] adcb
.model adcb adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
Acal [dck drst dqe dqo dckw]
+ [dbst dte4 dte3 dte2 dte1 dte0 dto4 dto3 dto2 dto1 dto0
+ dvx7 dvx6 dvx5 dvx4 dvx3 dvx2 dvx1 dvx0 dvy7 dvy6 dvy5 dvy4 dvy3 dvy2 dvy1 dvy0
+ dfpe dfne dfpo dfno dsh1 dsh0 dfin ddone_e ddone_o door_e door_o] seq
* outputs at the edge that sets them (the delay defaults to 1 ns)
.model seq d_cosim simulation="ivlng" sim_args=["trim_cosim.vvp"] delay=1p
Adac [dbst dte4 dte3 dte2 dte1 dte0 dto4 dto3 dto2 dto1 dto0
+ dvx7 dvx6 dvx5 dvx4 dvx3 dvx2 dvx1 dvx0 dvy7 dvy6 dvy5 dvy4 dvy3 dvy2 dvy1 dvy0
+ dfpe dfne dfpo dfno dsh1 dsh0 dfin ddone_e ddone_o door_e door_o]
+ [bst te4 te3 te2 te1 te0 to4 to3 to2 to1 to0
+ vx7 vx6 vx5 vx4 vx3 vx2 vx1 vx0 vy7 vy6 vy5 vy4 vy3 vy2 vy1 vy0
+ fpe fne fpo fno sh1 sh0 fin done_e done_o oor_e oor_o] dacb
.model dacb dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p
+ input_load=1f

.control
set num_threads=1
let vh = 0
let t = 0
let k = 0
let x = 0
let thr = vector(12)
let cod = vector(4)
let oor = vector(4)
let off = vector(6)
let mem = vector(6)
let edge = 0
let dn = 0
let ob = 0
let oa = 0
let mm = 0
let cal_done = 0
let tend = 0
let ended = 0
save v(vdd) v(vxe) v(vxo) v(sh1) v(sh0) v(fin) v(te0) v(te1) v(te2) v(te3) v(te4)
+ v(to0) v(to1) v(to2) v(to3) v(to4) v(done_e) v(done_o) v(oor_e) v(oor_o)

* the RTL and the sequencer, built for Icarus in this run's folder
shell iverilog -g2012 -o trim_cosim.vvp $ROOT/benches/trim_cosim.sv $ROOT/rtl/offset_cal.sv

* the run ends at the sequencer's end mark (fin), 140.1 ns when on time, or at 196 ns
stop when v(fin) > 0.6
tran 50p 196n
let vh = v(vdd)[0]/2
let tend = time[length(time) - 1]
let ended = 0
if v(fin)[length(time) - 1] > vh
  let ended = 1
end
let x = 1e9*tend
echo "sequence ended at $&x ns"
* each threshold shows on vx for one cycle from a rise of sh1 (after a 1) or sh0 (after a 0),
* E's half a cycle later: read 0.75 ns after the rise; before trim, after trim at boost 0, at boost 7
let k = 0
while k < 3
  let x = k + 1
  meas tran ts1 when v(sh1)=$&vh rise=$&x
  meas tran ts0 when v(sh0)=$&vh rise=$&x
  let t = ts1 + 0.75n
  meas tran x0 find v(vxe) at=$&t
  meas tran x1 find v(vxo) at=$&t
  let t = ts0 + 0.75n
  meas tran x2 find v(vxe) at=$&t
  meas tran x3 find v(vxo) at=$&t
  let thr[4*k] = 1000*x0
  let thr[4*k+1] = 1000*x1
  let thr[4*k+2] = 1000*x2
  let thr[4*k+3] = 1000*x3
  let off[2*k] = (thr[4*k] + thr[4*k+2])/2
  let off[2*k+1] = (thr[4*k+1] + thr[4*k+3])/2
  let mem[2*k] = thr[4*k] - thr[4*k+2]
  let mem[2*k+1] = thr[4*k+1] - thr[4*k+3]
  let k = k + 1
end
* a threshold on a window's edge lies beyond it: +-63.5 mV before, +-15.5 mV after
let k = 0
while k < 12
  let x = 63.25
  if k > 3
    let x = 15.25
  end
  if abs(thr[k]) > x
    let edge = 1
  end
  let k = k + 1
end
* codes and flags at the thresholds' show after trim (boost 0, then boost 7)
let k = 0
while k < 2
  let x = k + 2
  meas tran ts1 when v(sh1)=$&vh rise=$&x
  let t = ts1 + 0.75n
  meas tran c4 find v(te4) at=$&t
  meas tran c3 find v(te3) at=$&t
  meas tran c2 find v(te2) at=$&t
  meas tran c1 find v(te1) at=$&t
  meas tran c0 find v(te0) at=$&t
  let cod[2*k] = (16*c4 + 8*c3 + 4*c2 + 2*c1 + c0)/(2*vh)
  meas tran c4 find v(to4) at=$&t
  meas tran c3 find v(to3) at=$&t
  meas tran c2 find v(to2) at=$&t
  meas tran c1 find v(to1) at=$&t
  meas tran c0 find v(to0) at=$&t
  let cod[2*k+1] = (16*c4 + 8*c3 + 4*c2 + 2*c1 + c0)/(2*vh)
  meas tran de find v(done_e) at=$&t
  meas tran do find v(done_o) at=$&t
  meas tran oe find v(oor_e) at=$&t
  meas tran oo find v(oor_o) at=$&t
  let dn = dn + (de + do)/(2*vh)
  let oor[2*k] = oe/(2*vh)
  let oor[2*k+1] = oo/(2*vh)
  let k = k + 1
end
let cal_done = floor(dn/4 + 0.01)
echo "cal_done = $&cal_done"
let x = cod[0]
echo "code_e_b0 = $&x"
let x = cod[1]
echo "code_o_b0 = $&x"
let x = cod[2]
echo "code_e_b7 = $&x"
let x = cod[3]
echo "code_o_b7 = $&x"
let x = oor[0]
echo "oor_e_b0 = $&x"
let x = oor[1]
echo "oor_o_b0 = $&x"
let x = oor[2]
echo "oor_e_b7 = $&x"
let x = oor[3]
echo "oor_o_b7 = $&x"
let x = off[0]
echo "offset_e_before_mv = $&x"
let x = off[1]
echo "offset_o_before_mv = $&x"
let x = off[2]
echo "offset_e_after_b0_mv = $&x"
let x = off[3]
echo "offset_o_after_b0_mv = $&x"
let x = off[4]
echo "offset_e_after_b7_mv = $&x"
let x = off[5]
echo "offset_o_after_b7_mv = $&x"
let x = mem[0]
echo "memory_e_mv = $&x"
let x = mem[1]
echo "memory_o_mv = $&x"
let x = mem[2]
echo "memory_e_after_b0_mv = $&x"
let x = mem[3]
echo "memory_o_after_b0_mv = $&x"
let x = mem[4]
echo "memory_e_after_b7_mv = $&x"
let x = mem[5]
echo "memory_o_after_b7_mv = $&x"
let ob = abs(off[0])
if abs(off[1]) > ob
  let ob = abs(off[1])
end
let oa = abs(off[2])
let mm = abs(mem[0])
let k = 1
while k < 6
  if k > 1
    if abs(off[k]) > oa
      let oa = abs(off[k])
    end
  end
  if abs(mem[k]) > mm
    let mm = abs(mem[k])
  end
  let k = k + 1
end
* a calibration that did not finish, a sequence that did not reach its end, or a threshold
* beyond its window fails the rows
if cal_done < 1
  let oa = 1000
end
if edge > 0
  echo "a threshold lies on its search window's edge"
  let mm = 1000
end
if ended < 1
  echo "the sequencer's end mark was not reached by 196 ns"
  let oa = 1000
  let mm = 1000
end
echo "offset_before_mv = $&ob"
echo "offset_after_mv = $&oa"
echo "memory_mv = $&mm"
.endc
.end
