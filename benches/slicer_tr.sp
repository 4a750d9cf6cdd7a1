* slicer_tr: data slicer and error slicer behind their preamps, transient bench
* (signoff supplies the models, the corner, .param vdd and the cells)
* figures and drive: doc/benches.md; every figure at the CTLE output
* 100 Gohm to ground: 1 nS a node drains the held trim gates (doc/notes/rshunt-rgc-bias.md)
.options rshunt=1e11

.param vcm={0.85*vdd/1.2} clklo=0
* source per cycle (V differential, on 0.1 + k ns edges), step for the aperture
.param a0=0.02 a1=-0.02 a2=0.02 a3=-0.02 a4=0.002 a5=-0.002 a6=0.002 a7=-0.002
.param ts=5n astep=0
* delay of the clocks and data: the trim's runs start after the DAC's first refresh
.param tsh=0
* trim bits (code 16), ladder code
.param b0=0 b1=0 b2=0 b3=0 b4=1 lcode=10

Vdd  vdd  0 {vdd}
Vdds vdds 0 {vdd}
Vdde vdde 0 {vdd}
Vddp vddp 0 {vdd}
Vclks clks 0 pulse({clklo} {vdd} {0.075n+tsh} 50p 50p 450p 1n)
Vclkbs clkbs 0 pulse({vdd} {clklo} {0.075n+tsh} 50p 50p 450p 1n)
Rclk  clks clk 50
Rclkb clkbs clkb 50
* ckw: 250 MHz, the trims' refresh; hold from 0.05 ns
Vckw ckw 0 pulse(0 {vdd} 0.05n 50p 50p 1.95n 4n)

* the CTLE's output: source, its load resistor, its capacitance
Vda  da 0 pwl(0 {a0} {0.6n+tsh} {a0} {0.61n+tsh} {a1} {1.6n+tsh} {a1} {1.61n+tsh} {a2} {2.6n+tsh} {a2} {2.61n+tsh} {a3}
+ {3.6n+tsh} {a3} {3.61n+tsh} {a4} {4.6n+tsh} {a4} {4.61n+tsh} {a5} {5.6n+tsh} {a5} {5.61n+tsh} {a6} {6.6n+tsh} {a6} {6.61n+tsh} {a7})
Vdb  db 0 pwl(0 0 {ts} 0 {ts+10p} {astep})
Esp  sp 0 vol='vcm + (v(da) + v(db))/2'
Esn  sn 0 vol='vcm - (v(da) + v(db))/2'
XRop sp outp 0 rppd w=4u l=4.86u
XRon sn outn 0 rppd w=4u l=4.86u
* its own 60 fF and 100 um of wire to the preamps
Cop  outp 0 80f
Con  outn 0 80f
Ed   xd 0 outp outn 1
Esd  xs 0 sp sn 1
Ec   xc 0 vol='(v(outp) + v(outn))/2 - vcm'

* three preamps on the CTLE output, a fourth on the ladder's levels
* preamp E's inputs through 0 V sources: .ac 1 V differential, its input current
Vinac inpac outp dc 0 ac 0.5
Vinacn innac outn dc 0 ac 0.5 180
Ipe  vdd ibe 20u
Ipo  vdd ibo 20u
Ipr  vdd ibr 20u
Ipl  vdd ibl 20u
Xpe  inpac innac pep pen tpe tne ibe vddp 0 preamp
Xpo  outp outn pop pon tpo tno ibo vddp 0 preamp
Xpr  outp outn prp prn outp outn ibr vddp 0 preamp
Xpl  refp refn plp pln refp refn ibl vddp 0 preamp
* preamp to its slicer: 10 um a side
Cwep pep 0 2f
Cwen pen 0 2f
Cwop pop 0 2f
Cwon pon 0 2f
Cwrp prp 0 2f
Cwrn prn 0 2f
Cwlp plp 0 2f
Cwln pln 0 2f

* slicers E (clk) and O (clkb); 100 Mohm to the CTLE's CM gives the held trim
* gates their operating point (2 us against ckw's 4 ns)
Vhcm hcm 0 {vcm}
Rhpe tpe hcm 100meg
Rhne tne hcm 100meg
Rhpo tpo hcm 100meg
Rhno tno hcm 100meg
Vt0  t0 0 {b0*vdd}
Vt1  t1 0 {b1*vdd}
Vt2  t2 0 {b2*vdd}
Vt3  t3 0 {b3*vdd}
Vt4  t4 0 {b4*vdd}
Xs   pep pen clk ckw t0 t1 t2 t3 t4 tpe tne q qb vdds 0 slicer
Xo   pop pon clkb ckw t0 t1 t2 t3 t4 tpo tno qo qob vdd 0 slicer
* demux flop input plus a short wire, each output
Cq   q  0 5f
Cqb  qb 0 5f
Cqo  qo  0 5f
Cqob qob 0 5f

* slicer_err on clk, references: the ladder's Thevenin at lcode, 30 um
Vrp  rps 0 {vdd*(283 + lcode)/400}
Vrn  rns 0 {vdd*(283 - lcode)/400}
Rrp  rps refp 10k
Rrn  rns refn 10k
XCrp refp 0 cap_cmim w=20u l=20u
XCrn refn 0 cap_cmim w=20u l=20u
Cwrfp refp 0 6f
Cwrfn refn 0 6f
Xe   prp prn plp pln clk qe qeb vdde 0 slicer_err
Cqe  qe  0 5f
Cqeb qeb 0 5f

.control
set num_threads=1
* every vector that outlives an analysis is made here, in the const plot
let lo = 0
let hi = 0
let mid = 0
let k = 0
let nk = 0
let ic = 0
let ip = 0
let c = 0
let qv = 0
let vp = 0
let tsum = 0
let tdif = 0
let mem16 = 0
let zero16 = 0
let t1st = 0
let cin_pre = 0
let cin_ev = 0
let codes = vector(8)
let thr = vector(8)
let ethr = vector(2)
let bb = 0
let npre = 1
let vh = 0
let vddv = 0
let dacu = 0
let apt = 0
let rcd = 0
let kick = 0
let kick20 = 0
let kcm = 0
let kc = 0
let dip = 0
let g0 = 0
let g3 = 0
let bw = 0
let bwv = 0
let gpre = 0
let kv = 0
let idc = 0
let vdc = 0
let tshv = 0
let ta = 0
let tb = 0
let tc = 0
let x = 0
let steps = vector(10)
save v(q) v(qe) v(vdd) i(vdds) i(vddp) i(vinac) v(inpac) v(innac) v(pep) v(pen) v(xd) v(xs) v(xc)
op
let vddv = v(vdd)
let vh = v(vdd)/2
destroy all

* clock-to-q and energy: +20 -20 +20 -20 +2 -2 +2 -2 mV
tran 1p 8.6n
meas tran tq20r when v(q)=$&vh rise=1 td=2.1n
meas tran tq20f when v(q)=$&vh fall=1 td=3.1n
meas tran tq2r  when v(q)=$&vh rise=1 td=6.1n
meas tran tq2f  when v(q)=$&vh fall=1 td=7.1n
meas tran qs integ i(vdds) from=0.6n to=8.6n
meas tran idc avg i(vdds) from=1.0n to=1.05n
meas tran ipre avg i(vddp) from=0.6n to=8.6n
let dacu = -1e6*idc
let preu = -1e6*ipre/4
let tq20rp = 1e12*(tq20r - 2.1e-9)
let tq20fp = 1e12*(tq20f - 3.1e-9)
let tq2rp = 1e12*(tq2r - 6.1e-9)
let tq2fp = 1e12*(tq2f - 7.1e-9)
let tcq20 = (tq20rp + tq20fp + abs(tq20rp - tq20fp))/2
let tcq2 = (tq2rp + tq2fp + abs(tq2rp - tq2fp))/2
let efj = -1e15*qs*vddv/8
echo "tcq_20mv_ps = $&tcq20"
echo "tcq_2mv_ps = $&tcq2"
echo "tcq_20mv_rise_ps = $&tq20rp"
echo "tcq_20mv_fall_ps = $&tq20fp"
echo "tcq_2mv_rise_ps = $&tq2rp"
echo "tcq_2mv_fall_ps = $&tq2fp"
echo "energy_fj = $&efj"
echo "dac_ua = $&dacu"
echo "preamp_ua = $&preu"
destroy all

* aperture: cycles 0 and 1 at -20 mV (q = 0); the source steps to
* +20 mV at ts; q = 1 at 1.6 ns means the step came before the decision
alterparam a0 = -0.02
alterparam a1 = -0.02
alterparam astep = 0.04
let lo = 0.9e-9
let hi = 1.3e-9
let k = 0
while k < 7
  let mid = (lo + hi)/2
  alterparam ts = $&mid
  reset
  tran 5p 1.6n
  let qv = v(q)[length(v(q)) - 1]
  destroy all
  if qv > vh
    let lo = mid
  else
    let hi = mid
  end
  let k = k + 1
end
* the source's own delay to the pins: step at 0.9 ns, pins cross 0 at ...
alterparam ts = 0.9n
reset
tran 2p 1.05n
meas tran txs when v(xs)=0 cross=1 td=0.85n
meas tran txd when v(xd)=0 cross=1 td=0.85n
let rcd = txd - txs
destroy all
let apt = 1e12*((lo + hi)/2 + 5e-12 + rcd - 1.1e-9)
let x = 1e12*rcd
echo "source_delay_ps = $&x"
echo "aperture_ps = $&apt"
alterparam astep = 0
alterparam ts = 5n

* kickback: DC input +20, -20, +250 and -250 mV, four cycles; at the
* instants clk rise + aperture (E, slicer_err) and clkb rise + aperture (O)
* of cycles 2 to 4, the pins' difference against the input and their common
* mode against the source's; the CM's lowest within 100 ps of each edge
let ip = 0
while ip < 4
  let vdc = 0.02 - 0.04*(ip % 2)
  if ip = 2
    let kick20 = kick
    let kick = 0
  end
  if ip > 1
    let vdc = 0.25 - 0.5*(ip % 2)
  end
  alterparam a0 = $&vdc
  alterparam a1 = $&vdc
  alterparam a2 = $&vdc
  alterparam a3 = $&vdc
  alterparam a4 = $&vdc
  alterparam a5 = $&vdc
  reset
  tran 2p 4.7n
  let k = 0
  while k < 6
    let x = 2.1e-9 + 0.5e-9*k + 1e-12*apt
    meas tran vk find v(xd) at=$&x
    meas tran vc find v(xc) at=$&x
    let kv = abs(vk - vdc)
    if kv > kick
      let kick = kv
    end
    if abs(vc) > kcm
      let kcm = abs(vc)
    end
    let x = 2.1e-9 + 0.5e-9*k
    let kv = x + 100e-12
    meas tran vmin min v(xc) from=$&x to=$&kv
    if -vmin > dip
      let dip = -vmin
    end
    let k = k + 1
  end
  destroy all
  let ip = ip + 1
end
let kick = 1000*kick
let kick20 = 1000*kick20
let kcm = 1000*kcm
let dip = 1000*dip
echo "kickback_20mv_mv = $&kick20"
echo "kickback_mv = $&kick"
echo "kickback_cm_mv = $&kcm"
echo "cm_dip_mv = $&dip"
alterparam a0 = 0.02
alterparam a1 = -0.02
alterparam a2 = 0.02
alterparam a3 = -0.02
alterparam a4 = 0.002
alterparam a5 = -0.002

* trim: thresholds at codes 0, 31, then 7, 8, 15, 16 (the carries into bits
* 3 and 4), each after a forced 1; clocks and data 4 ns late, so the
* decisions fall in the DAC's second hold
let tshv = 4e-9
alterparam tsh = $&tshv
let ta = 0.6e-9 + tshv
let tb = ta + 10e-12
let tc = 1.6e-9 + tshv
let codes[0] = 0
let codes[1] = 31
let codes[2] = 7
let codes[3] = 8
let codes[4] = 15
let codes[5] = 16
let ic = 0
while ic < 6
  let c = codes[ic]
  let bb = c % 2
  alterparam b0 = $&bb
  let bb = floor(c/2) % 2
  alterparam b1 = $&bb
  let bb = floor(c/4) % 2
  alterparam b2 = $&bb
  let bb = floor(c/8) % 2
  alterparam b3 = $&bb
  let bb = floor(c/16) % 2
  alterparam b4 = $&bb
  reset
  let tsum = 0
  let tdif = 0
  let npre = 1
  if c = 16
    let npre = 2
  end
  let ip = 0
  while ip < npre
    let vp = 0.15 - 0.3*ip
    if ic < 2
      let lo = -0.058 + 0.094*ic
      let hi = -0.036 + 0.094*ic
      let nk = 6
    else
      let mid = thr[0] + (thr[1] - thr[0])*c/31
      let lo = mid - 0.004
      let hi = mid + 0.004
      let nk = 5
    end
    let k = 0
    while k < nk
      let mid = (lo + hi)/2
      * the source's own pwl, tsh late: no reset, no reparse
      alter @vda[pwl] = [ 0 $&vp $&ta $&vp $&tb $&mid $&tc $&mid ]
      tran 10p $&tc
      let qv = v(q)[length(v(q)) - 1]
      destroy all
      if qv > vh
        let hi = mid
      else
        let lo = mid
      end
      let k = k + 1
    end
    let tsum = tsum + (lo + hi)/2
    let tdif = tdif + (1 - 2*ip)*(lo + hi)/2
    if ip = 0
      let t1st = (lo + hi)/2
    end
    let ip = ip + 1
  end
  let thr[ic] = t1st
  if c = 16
    let mem16 = 1000*tdif
    let zero16 = 1000*tsum/2
  end
  let ic = ic + 1
end
let thr = 1000*thr
let t0v = thr[0]
let t31v = thr[1]
let t16v = thr[5]
echo "trim_thr_code0_mv = $&t0v"
let x = thr[2]
echo "trim_thr_code7_mv = $&x"
let x = thr[3]
echo "trim_thr_code8_mv = $&x"
let x = thr[4]
echo "trim_thr_code15_mv = $&x"
echo "trim_thr_code16_mv = $&t16v"
echo "trim_thr_code31_mv = $&t31v"
echo "trim_zero_mv = $&zero16"
let lsb = (t31v - t0v)/31
let rng = (t31v - t0v)/2
let rngm = ((t31v - t16v) + (t16v - t0v) - abs((t31v - t16v) - (t16v - t0v)))/2
* steps: the means of codes 0..7 and 16..31, the carries 7-8 and 15-16
let steps[0] = (thr[2] - thr[0])/7
let steps[1] = (thr[1] - thr[5])/15
let steps[2] = thr[3] - thr[2]
let steps[3] = thr[5] - thr[4]
let smax = steps[0]
let smin = steps[0]
let k = 1
while k < 4
  if steps[k] > smax
    let smax = steps[k]
  end
  if steps[k] < smin
    let smin = steps[k]
  end
  let k = k + 1
end
echo "trim_lsb_mv = $&lsb"
echo "trim_lsb_max_mv = $&smax"
echo "trim_lsb_min_mv = $&smin"
echo "trim_range_mv = $&rng"
echo "trim_range_min_mv = $&rngm"
echo "memory_mv = $&mem16"
alterparam b0 = 0
alterparam b1 = 0
alterparam b2 = 0
alterparam b3 = 0
alterparam b4 = 1
alterparam tsh = 0

* slicer_err thresholds, references at ladder codes 10 and 50
let ic = 0
while ic < 2
  let c = 10 + 40*ic
  alterparam lcode = $&c
  reset
  let tsum = 0
  let ip = 0
  while ip < 2
    let vp = 0.006*c + 0.15 - 0.3*ip
    let lo = 0.006*c*0.8
    let hi = 0.006*c*1.2
    let k = 0
    while k < 6
      let mid = (lo + hi)/2
      alter @vda[pwl] = [ 0 $&vp 0.6n $&vp 0.61n $&mid 1.6n $&mid ]
      tran 10p 1.6n
      let qv = v(qe)[length(v(qe)) - 1]
      destroy all
      if qv > vh
        let hi = mid
      else
        let lo = mid
      end
      let k = k + 1
    end
    let tsum = tsum + (lo + hi)/2
    let ip = ip + 1
  end
  let ethr[ic] = 1000*tsum/2
  let ic = ic + 1
end
let et10 = ethr[0]
let et50 = ethr[1]
let er10 = abs(et10 - 60)/60
let er50 = abs(et50 - 300)/300
let eerr = 100*(er10 + er50 + abs(er10 - er50))/2
echo "err_thr_code10_mv = $&et10"
echo "err_thr_code50_mv = $&et50"
echo "err_thr_error_pct = $&eerr"

* preamp E's input capacitance, clk low (precharge) and high
* (evaluation), inputs at balance; its gain and bandwidth into slicer E
alterparam a0 = 0
alterparam a1 = 0
alterparam astep = 0
let ip = 0
while ip < 2
  let x = ip*vddv
  alterparam clklo = $&x
  reset
  ac lin 1 1g 1g
  let x = 1e15*imag(i(vinac)/v(inpac))/(2*pi*1e9)
  if ip = 0
    let cin_pre = x
  else
    let cin_ev = x
  end
  destroy all
  reset
  ac dec 40 100meg 30g
  let gv = mag((v(pep) - v(pen))/(v(inpac) - v(innac)))
  let g0 = gv[0]
  let g3 = g0/sqrt(2)
  let fv = real(frequency)
  let x = 0
  let k = 1
  while k < length(gv)
    if gv[k] < g3
      let x = fv[k-1] + (fv[k] - fv[k-1])*(gv[k-1] - g3)/(gv[k-1] - gv[k])
      let x = x/1e9
      let k = length(gv)
    end
    let k = k + 1
  end
  if ip = 0
    let bw = x
    let gpre = g0
  else
    if x < bw
      let bw = x
    end
  end
  destroy all
  let ip = ip + 1
end
let cinv = (abs(cin_pre) + abs(cin_ev) + abs(abs(cin_pre) - abs(cin_ev)))/2
echo "cin_precharge_ff = $&cin_pre"
echo "cin_evaluate_ff = $&cin_ev"
echo "cin_ff = $&cinv"
echo "preamp_gain = $&gpre"
echo "preamp_bw_ghz = $&bw"
.endc
.end
