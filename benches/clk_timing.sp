* clk_timing: clock buffers, slicers, demultiplexers and divider (design review R4)
* (signoff supplies the models, the corner, .param vdd and the cells)
* figures and drive: doc/benches.md

.param vcm={0.85*vdd/1.2}   $ the CTLE's output CM (its CMFB reference, 0.85/1.2 of vdd)

Vdd  vdd  0 {vdd}
Vclk vddc 0 {vdd}
* bench clocks: 50 ps 10-90 % (62.5 ps 0-100 %) behind 50 ohm each, as the lane's
Vckp ckpe 0 pulse(0 {vdd} 0.2n 62.5p 62.5p 437.5p 1n)
Vckn ckne 0 pulse({vdd} 0 0.2n 62.5p 62.5p 437.5p 1n)
Rckp ckpe ckp 50
Rckn ckne ckn 50

* input: the CTLE's output, a stream about its CM behind a copy of its load resistor (rppd
* w 4 l 4.86, as slicer_tr), its own 60 fF and 100 um of wire to the three preamps a side
Vcm cm 0 {vcm}
Ep  sp cm dif 0 0.5
En  sn cm dif 0 -0.5
XRop sp slp 0 rppd w=4u l=4.86u
XRon sn sln 0 rppd w=4u l=4.86u
cw_slp slp 0 80f
cw_sln sln 0 80f
Vdif dif 0 pwl(0.000n 0.3 0.560n 0.3 0.590n -0.3 1.060n -0.3 1.090n -0.3 1.560n -0.3 1.590n 0.3 
+ 2.060n 0.3 2.090n 0.3 2.560n 0.3 2.590n -0.3 3.060n -0.3 3.090n -0.3 3.560n -0.3 3.590n 0.3 
+ 4.060n 0.3 4.090n 0.3 4.560n 0.3 4.590n -0.3 5.060n -0.3 5.090n -0.3 5.560n -0.3 5.590n -0.3 
+ 6.060n -0.3 6.090n -0.3 6.560n -0.3 6.590n -0.3 7.060n -0.3 7.090n -0.3 7.560n -0.3 
+ 7.590n 0.3 8.060n 0.3 8.090n -0.002 8.560n -0.002 8.590n -0.002 9.060n -0.002 9.090n 0.002 
+ 9.560n 0.002 9.590n -0.002 10.060n -0.002 10.090n -0.002 10.560n -0.002 10.590n 0.002 
+ 11.060n 0.002 11.090n -0.002 11.560n -0.002 11.590n -0.002 12.060n -0.002 12.090n -0.3 
+ 12.560n -0.3 12.590n -0.3 13.060n -0.3 13.090n -0.3 13.560n -0.3 13.590n 0.3 14.060n 0.3 
+ 14.090n 0.3 14.560n 0.3 14.590n -0.3 15.060n -0.3 15.090n -0.3 15.560n -0.3 15.590n -0.3 
+ 16.060n -0.3 16.090n -0.002 16.560n -0.002 16.590n 0.002 17.060n 0.002 17.090n -0.002 
+ 17.560n -0.002 17.590n -0.002 18.060n -0.002 18.090n -0.002 18.560n -0.002 18.590n -0.002 
+ 19.060n -0.002 19.090n 0.002 19.560n 0.002 19.590n -0.002 20.060n -0.002 20.090n -0.3 
+ 20.560n -0.3 20.590n 0.3 21.060n 0.3 21.090n 0.3 21.560n 0.3 21.590n 0.3 22.060n 0.3 
+ 22.090n 0.3 22.560n 0.3 22.590n 0.3 23.060n 0.3 23.090n 0.3 23.560n 0.3 23.590n -0.3 
+ 24.060n -0.3 24.090n 0.002 24.560n 0.002 24.590n 0.002 25.060n 0.002 25.090n -0.002 
+ 25.560n -0.002 25.590n 0.002 26.060n 0.002 26.090n 0.002 26.560n 0.002 26.590n -0.002 
+ 27.060n -0.002 27.090n 0.002 27.560n 0.002 27.590n 0.002 28.060n 0.002 28.090n 0.3 
+ 28.560n 0.3 28.590n 0.3 29.060n 0.3 29.090n 0.3 29.560n 0.3 29.590n -0.3 30.060n -0.3 
+ 30.090n -0.3 30.560n -0.3 30.590n 0.3 31.060n 0.3 31.090n 0.3 31.560n 0.3 31.590n 0.3 
+ 32.060n 0.3 32.090n 0.002 32.560n 0.002 32.590n -0.002 33.060n -0.002 33.090n 0.002 
+ 33.560n 0.002 33.590n 0.002 34.060n 0.002 34.090n 0.002 34.560n 0.002 34.590n 0.002 
+ 35.060n 0.002 35.090n -0.002 35.560n -0.002 35.590n 0.002)

* clocks (wires as rx_lane.spice)
xckb ckp ckn ck0 ck180 ck0d ck180d vddc 0 clkbuf
cw_ck0    ck0    0 24f
cw_ck180  ck180  0 32f
cw_ck0d   ck0d   0 30f
cw_ck180d ck180d 0 30f

* preamps as rx_lane.spice: one before each slicer, the fourth on the ladder's levels;
* 20 uA each from the bias block's preamp line
xpae slp  sln  pep pen tpe tne ibpa vdd 0 preamp
xpao slp  sln  pop pon tpo tno ibpa vdd 0 preamp
xpar slp  sln  prp prn slp sln ibpa vdd 0 preamp
xpal refp refn plp pln refp refn ibpa vdd 0 preamp
* preamp to its slicer: 10 um a side
cw_pep pep 0 2f
cw_pen pen 0 2f
cw_pop pop 0 2f
cw_pon pon 0 2f
cw_prp prp 0 2f
cw_prn prn 0 2f
cw_plp plp 0 2f
cw_pln pln 0 2f

* slicers, trim code 16 (t4 high), their DACs refreshed on ckw; error slicer at dLev 21 (010101)
xsle pep pen ck0   ckw 0 0 0 0 vdd tpe tne qe qeb vdd 0 slicer
xslo pop pon ck180 ckw 0 0 0 0 vdd tpo tno qo qob vdd 0 slicer
xslr prp prn plp pln ck0 qr qrb vdd 0 slicer_err
* the ladder at dLev 21 as its output impedance (ref_ladder at tt: taps 304 and 262 of 400 units
* of vdd, 20.1 and 29.2 kohm through the string and switches, its 600 fF MIM and 16 fF of wire on
* each output: 253 ohm at 1 GHz); the whole ladder costs 185 s of CPU a corner here
Vlp lp 0 {vdd*304/400}
Vln ln 0 {vdd*262/400}
Rlp lp refp 20.1k
Rln ln refn 29.2k
Clp refp 0 616f
Cln refn 0 616f
cw_refp refp 0 6f
cw_refn refn 0 6f
cw_qe qe 0 12f
cw_qo qo 0 12f
cw_qr qr 0 12f

* divider and demultiplexers
xdiv ck180 ckw vdd 0 div4
cw_ckw ckw 0 40f
xdiv2 ck180 ckw2 vdd 0 div4
cw_ckw2 ckw2 0 40f
.ic v(xdiv.xa.m)=0 v(xdiv.xb.m)=0 v(xdiv2.xa.m)=1.1 v(xdiv2.xb.m)=1.1
* the trim DACs: tops at v0 (0.6624 vdd), held gates at the CTLE's CM;
* no DC path reaches them (doc/notes/clocking-preamps.md)
.ic v(xsle.an)={0.6624*vdd} v(xsle.ap)={0.6624*vdd} v(tpe)={0.7083*vdd} v(tne)={0.7083*vdd}
.ic v(xslo.an)={0.6624*vdd} v(xslo.ap)={0.6624*vdd} v(tpo)={0.7083*vdd} v(tno)={0.7083*vdd}
xdme qe ck180d ckw de0 de1 de2 de3 vdd 0 demux4
xdmo qo ck0d   ckw do0 do1 do2 do3 vdd 0 demux4
xdmr qr ck180d ckw ee0 ee1 ee2 ee3 vdd 0 demux4
* logic inputs + 50 um of wire on each nibble bit
cde0 de0 0 10f
cde1 de1 0 10f
cde2 de2 0 10f
cde3 de3 0 10f
cdo0 do0 0 10f
cdo1 do1 0 10f
cdo2 do2 0 10f
cdo3 do3 0 10f
cee0 ee0 0 10f
cee1 ee1 0 10f
cee2 ee2 0 10f
cee3 ee3 0 10f

* bias: 100 uA in; rx_fe's and the CTLE's outputs into copies of their input diodes
Iref vdd iref 100u
xbias iref ibfe ibctle ibpa vdd 0 bias
cw_ibfe   ibfe   0 30f
cw_ibctle ibctle 0 24f
Vife   ibfe   ibfe_d   0
Victle ibctle ibctle_d 0
* rx_fe: RD0 5.5 kohm into the diode MN0 (its gate on the pin); the CTLE: the diode MB
XRcfe ibfe_d ncfe 0 rppd w=0.5u l=10.4u
XMcfe ncfe ibfe_d 0 0 sg13_lv_nmos w=2u l=0.2u ng=1
XMcct ibctle_d ibctle_d 0 0 sg13_lv_nmos w=16u l=0.5u ng=2
* bias to the four preamps: 160 um
cw_ibpa ibpa 0 32f

.control
set noaskquit
* steps of 10 ps at most: the figures within 0.3 ps of 5 ps (doc/notes/ci-bench-cost.md)
tran 5p 40n 0 10p
let h = 0.5*mean(v(vdd))
let vd = 2*h
let tstart = 6e-9
let tz = 39.7e-9
let tz2 = 39.8e-9
let tlim = tz - 0.1e-9
let tck0 = 0.225e-9
compose ebits values 1 0 1 0 1 0 0 0 0 1 0 0 0 0 1 0 0 0 0 1 0 1 1 1 1 0 1 1 1 1 0 1 1 1 1 0
compose abig values 1 0 1 0 1 1 1 1 0 0 0 0 1 1 1 1 0 0 0 0 1 1 1 1 0 0 0 0 1 1 1 1 0 0 0 0
compose obits values 0 1 0 1 0 0 0 1 0 0 1 0 0 1 0 0 1 0 0 0 1 1 1 0 1 1 0 1 1 0 1 1 0 1 1 1

* clock figures, at the edges after 20 ns
meas tran tp   when v(ckp)=$&h rise=1 td=20n > /dev/null
meas tran tn   when v(ckn)=$&h rise=1 td=20n > /dev/null
meas tran t0   when v(ck0)=$&h rise=1 td=20n > /dev/null
meas tran t180 when v(ck180)=$&h rise=1 td=20n > /dev/null
meas tran t0d   when v(ck0d)=$&h rise=1 td=$&t0 > /dev/null
meas tran t180d when v(ck180d)=$&h rise=1 td=$&t180 > /dev/null
let v20 = 0.2*vd
let v80 = 0.8*vd
meas tran r0 trig v(ck0) val=$&v20 rise=1 td=20n targ v(ck0) val=$&v80 rise=1 td=20n > /dev/null
meas tran f0 trig v(ck0) val=$&v80 fall=1 td=20n targ v(ck0) val=$&v20 fall=1 td=20n > /dev/null
meas tran r180 trig v(ck180) val=$&v20 rise=1 td=20n targ v(ck180) val=$&v80 rise=1 td=20n > /dev/null
meas tran f180 trig v(ck180) val=$&v80 fall=1 td=20n targ v(ck180) val=$&v20 fall=1 td=20n > /dev/null
let idc = -i(vclk)
meas tran iclk avg idc from=20n to=36n > /dev/null
meas tran twf when v(ckw)=$&h fall=1 td=$&t180 > /dev/null
let tb = twf - 1e-9
meas tran tdiv180 when v(ck180)=$&h rise=1 td=$&tb > /dev/null
meas tran ts3 when v(xdmo.s3)=$&h cross=1 td=20n > /dev/null
let tb = ts3 - 1e-9
meas tran tcks3 when v(ck0d)=$&h rise=1 td=$&tb > /dev/null
let ife = -i(vife)
let ict = -i(victle)
meas tran ibfe avg ife from=20n to=36n > /dev/null
meas tran ibct avg ict from=20n to=36n > /dev/null
let td_ps = (t0 - tp)*1e12
let tdd_ps = (t0d - t0)*1e12
let tdd180_ps = (t180d - t180)*1e12
let skew_ps = abs((t180 - tn) - (t0 - tp))*1e12
let edge_ps = r0
if f0 gt edge_ps
  let edge_ps = f0
end
if r180 gt edge_ps
  let edge_ps = r180
end
if f180 gt edge_ps
  let edge_ps = f180
end
let edge_ps = edge_ps*1e12
let clk_mw = iclk*vd*1e3
let tdiv_ps = (twf - tdiv180)*1e12
let tcq_shift_ps = (ts3 - tcks3)*1e12
let ibfe_ua = -ibfe*1e6
let ibctle_ua = -ibct*1e6

* setup and hold at every flop
let setmin = 1
let holdmin = 1
let setup_e_first_ps = 0
let hold_e_first_ps = 0
let nedges = 0
let grp = 0
while grp lt 4
  if grp eq 0
    let fck = v(ck180d)*(time lt tz) + 2*vd*(time ge tz2)
  end
  if grp eq 1
    let fck = v(ck0d)*(time lt tz) + 2*vd*(time ge tz2)
  end
  if grp eq 2
    let fck = (vd - v(ckw))*(time lt tz) + 2*vd*(time ge tz2)
  end
  if grp eq 3
    let fck = v(ck180)*(time lt tz) + 2*vd*(time ge tz2)
  end
  let ni = 0
  while ni lt 12
    let fd = 0*time
    if grp eq 0
      if ni eq 0
        let fd = v(qe)
      end
      if ni eq 1
        let fd = v(xdme.h3)
      end
      if ni eq 2
        let fd = v(xdme.h2)
      end
      if ni eq 3
        let fd = v(xdme.h1)
      end
      if ni eq 4
        let fd = v(qr)
      end
      if ni eq 5
        let fd = v(xdmr.h3)
      end
      if ni eq 6
        let fd = v(xdmr.h2)
      end
      if ni eq 7
        let fd = v(xdmr.h1)
      end
    end
    if grp eq 1
      if ni eq 0
        let fd = v(qo)
      end
      if ni eq 1
        let fd = v(xdmo.h3)
      end
      if ni eq 2
        let fd = v(xdmo.h2)
      end
      if ni eq 3
        let fd = v(xdmo.h1)
      end
    end
    if grp eq 2
      if ni eq 0
        let fd = v(xdme.s0)
      end
      if ni eq 1
        let fd = v(xdme.s1)
      end
      if ni eq 2
        let fd = v(xdme.s2)
      end
      if ni eq 3
        let fd = v(xdme.s3)
      end
      if ni eq 4
        let fd = v(xdmo.s0)
      end
      if ni eq 5
        let fd = v(xdmo.s1)
      end
      if ni eq 6
        let fd = v(xdmo.s2)
      end
      if ni eq 7
        let fd = v(xdmo.s3)
      end
      if ni eq 8
        let fd = v(xdmr.s0)
      end
      if ni eq 9
        let fd = v(xdmr.s1)
      end
      if ni eq 10
        let fd = v(xdmr.s2)
      end
      if ni eq 11
        let fd = v(xdmr.s3)
      end
    end
    if grp eq 3
      if ni eq 0
        let fd = v(xdiv.da)
      end
      if ni eq 1
        let fd = v(xdiv.db)
      end
    end
    if vecmax(fd) gt 0
      let fd = fd*(time lt tz) + 2*vd*(time ge tz2)
      let su_n = 1
      let ho_n = 1
      * setup: each change of D against the next active edge
      let x = tstart
      let k = 0
      while k lt 80
        meas tran tx when fd=$&h cross=1 td=$&x > /dev/null
        if tx ge tlim
          break
        end
        meas tran te when fck=$&h rise=1 td=$&tx > /dev/null
        if te lt tlim
          if te - tx lt su_n
            let su_n = te - tx
          end
        end
        let x = tx + 1e-12
        let k = k + 1
      end
      * hold: each active edge against the next change of D
      let x = tstart
      let k = 0
      while k lt 80
        meas tran te when fck=$&h rise=1 td=$&x > /dev/null
        if te ge tlim
          break
        end
        meas tran tx when fd=$&h cross=1 td=$&te > /dev/null
        if tx lt tlim
          if tx - te lt ho_n
            let ho_n = tx - te
          end
        end
        let nedges = nedges + 1
        let x = te + 1e-12
        let k = k + 1
      end
      let su_p = su_n*1e12
      let ho_p = ho_n*1e12
      echo "flop group $&grp node $&ni: setup $&su_p ps, hold $&ho_p ps"
      if grp eq 0
        if ni eq 0
          let setup_e_first_ps = su_p
          let hold_e_first_ps = ho_p
        end
      end
      if su_n lt setmin
        let setmin = su_n
      end
      if ho_n lt holdmin
        let holdmin = ho_n
      end
    end
    let ni = ni + 1
  end
  let grp = grp + 1
end
let setup_min_ps = setmin*1e12
let hold_min_ps = holdmin*1e12
if nedges lt 100
  let setup_min_ps = 0
  let hold_min_ps = 0
  let setup_e_first_ps = 0
  let hold_e_first_ps = 0
end

* slicer decisions: q read 1 ns after each sampling clock rise, before the next decision
let nb = length(ebits)
let qed = 0*ebits
let qod = 0*obits
let qrd = 0*ebits
let decision_errors_300mv = 0
let decision_errors_2mv = 0
let err_decision_errors = 0
let k = 0
while k lt nb
  let ts = tck0 + k*1e-9 + 1e-9
  meas tran vq find v(qe) at=$&ts > /dev/null
  let qed[k] = vq gt h
  meas tran vq find v(qr) at=$&ts > /dev/null
  let qrd[k] = vq gt h
  let rexp = ebits[k]*abig[k]
  if qrd[k] ne rexp
    let err_decision_errors = err_decision_errors + 1
  end
  let ts = ts + 0.5e-9
  meas tran vq find v(qo) at=$&ts > /dev/null
  let qod[k] = vq gt h
  if qed[k] ne ebits[k]
    if abig[k] gt 0
      let decision_errors_300mv = decision_errors_300mv + 1
    else
      let decision_errors_2mv = decision_errors_2mv + 1
    end
  end
  if qod[k] ne obits[k]
    if abig[k] gt 0
      let decision_errors_300mv = decision_errors_300mv + 1
    else
      let decision_errors_2mv = decision_errors_2mv + 1
    end
  end
  let k = k + 1
end

* bit order: words read at ckw rising, against the slicers' decisions
let order_errors = decision_errors_300mv + err_decision_errors
let words_read = 0
let x = 7e-9
let k = 0
let fckw = v(ckw)*(time lt tz) + 2*vd*(time ge tz2)
while k lt 20
  meas tran tr when fckw=$&h rise=1 td=$&x > /dev/null
  if tr ge tlim
    break
  end
  let tb = tr - 3e-9
  meas tran tf when v(ckw)=$&h fall=1 td=$&tb > /dev/null
  let m = floor((tf - tck0 - 0.5e-9)*1e9 + 1e-6)
  let j = m - 4
  if j ge 0
    if j + 3 lt length(ebits)
      let i = 0
      while i lt 4
        let ii = j + i
        let be = qed[ii]
        let bo = qod[ii]
        let br = qrd[ii]
        if i eq 0
          meas tran vde find v(de0) at=$&tr > /dev/null
          meas tran vdo find v(do0) at=$&tr > /dev/null
          meas tran vee find v(ee0) at=$&tr > /dev/null
        end
        if i eq 1
          meas tran vde find v(de1) at=$&tr > /dev/null
          meas tran vdo find v(do1) at=$&tr > /dev/null
          meas tran vee find v(ee1) at=$&tr > /dev/null
        end
        if i eq 2
          meas tran vde find v(de2) at=$&tr > /dev/null
          meas tran vdo find v(do2) at=$&tr > /dev/null
          meas tran vee find v(ee2) at=$&tr > /dev/null
        end
        if i eq 3
          meas tran vde find v(de3) at=$&tr > /dev/null
          meas tran vdo find v(do3) at=$&tr > /dev/null
          meas tran vee find v(ee3) at=$&tr > /dev/null
        end
        let de_b = vde gt h
        let do_b = vdo gt h
        let ee_b = vee gt h
        if de_b ne be
          let order_errors = order_errors + 1
        end
        if do_b ne bo
          let order_errors = order_errors + 1
        end
        if ee_b ne br
          let order_errors = order_errors + 1
        end
        let i = i + 1
      end
      let words_read = words_read + 1
      echo "word at ckw rise $&tr (m $&m): de $&vde do $&vdo (last bit) expects e $&be o $&bo"
    end
  end
  let x = tr + 1e-12
  let k = k + 1
end
if words_read lt 6
  let order_errors = 99
end
echo "slicer E decisions: $&qed"
echo "slicer O decisions: $&qod"
echo "error slicer decisions: $&qrd"


* div4 start-up from both states: 8 periods of ckw and of the spare's ckw2
let div4_start_errors = 0
meas tran w1a when v(ckw)=$&h rise=1 td=8n > /dev/null
meas tran w1b when v(ckw)=$&h rise=7 td=8n > /dev/null
meas tran w2a when v(ckw2)=$&h rise=1 td=8n > /dev/null
meas tran w2b when v(ckw2)=$&h rise=7 td=8n > /dev/null
let p1 = (w1b - w1a)/6
let p2 = (w2b - w2a)/6
if abs(p1 - 4e-9) gt 0.08e-9
  let div4_start_errors = div4_start_errors + 1
end
if abs(p2 - 4e-9) gt 0.08e-9
  let div4_start_errors = div4_start_errors + 1
end

echo "setup_min_ps = $&setup_min_ps"
echo "hold_min_ps = $&hold_min_ps"
echo "setup_e_first_ps = $&setup_e_first_ps"
echo "hold_e_first_ps = $&hold_e_first_ps"
echo "order_errors = $&order_errors"
echo "words_read = $&words_read"
echo "decision_errors_300mv = $&decision_errors_300mv"
echo "decision_errors_2mv = $&decision_errors_2mv"
echo "err_decision_errors = $&err_decision_errors"
echo "div4_start_errors = $&div4_start_errors"
echo "td_ps = $&td_ps"
echo "tdd_ps = $&tdd_ps"
echo "tdd180_ps = $&tdd180_ps"
echo "skew_ps = $&skew_ps"
echo "edge_ps = $&edge_ps"
echo "clk_mw = $&clk_mw"
echo "tdiv_ps = $&tdiv_ps"
echo "tcq_shift_ps = $&tcq_shift_ps"
echo "ibfe_ua = $&ibfe_ua"
echo "ibctle_ua = $&ibctle_ua"
.endc
.end
