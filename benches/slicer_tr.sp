* slicer_tr: data slicer, error slicer and reference ladder, transient bench
* (signoff supplies the models, the corner, .param vdd and the cells)
*
* Figures (name = number):
*   tcq_20mv_ps   clk rise (50 %) to q crossing vdd/2, +-20 mV input, the
*                 worse of q rising and q falling (q falls after a 1)
*   tcq_2mv_ps    the same for +-2 mV
*   trim_lsb_mv   (threshold at code 31 - threshold at code 0) / 31
*   trim_range_mv the smaller of thr(31) - thr(16) and thr(16) - thr(0)
*   trim_zero_mv  threshold at code 16 (the untrimmed offset of this copy)
*   memory_mv     threshold after a 1 minus threshold after a 0, code 16
*   err_thr_code10_mv, err_thr_code50_mv  slicer_err's threshold at its data
*                 input with ref_ladder at codes 10 and 50
*   err_thr_error_pct  the worse |threshold - code x 6 mV| / (code x 6 mV)
*   energy_fj     data slicer's supply energy per decision (alternating
*                 +-20 and +-2 mV, q toggling every cycle: the most)
*   ladder_ua     ref_ladder's supply current (the larger of codes 10, 50)
*   aperture_ps   instant after clk rise (50 %) at which the slicer decides:
*                 a -20 -> +20 mV input step moved across the edge
*   cin_ff        data slicer's input capacitance per side (the larger of
*                 precharge and evaluation, .ac at 1 GHz)
* A threshold is the differential input at which q flips: a bisection
* (alterparam + reset, 2-cycle transients: cycle 1 a forced decision `pre`,
* cycle 2 the input under test, q read in cycle 2's hold); 9 steps over
* +-120 mV for the trim (0.5 mV), 8 over code x 6 mV +-30 % for slicer_err.
* At trim code 16 and for slicer_err it is taken after a forced 1 and after
* a forced 0 and averaged (the slicer leans about 1 mV towards toggling);
* at codes 0 and 31 after a forced 1 only (the lean cancels in the LSB).
* Searches run at a 10 ps print step (thresholds within 0.35 mV of 2 ps,
* checked at tt): the ladder's 400 resistors and 430 switch and decoder
* devices make each 2.3 ns transient about 9 s.
* Input common mode: 0.85 V for the data slicer (the brief); slicer_err's
* data input sits at the CTLE's CM, 0.85/1.2 of vdd (its CMFB reference),
* the same ratio as ref_ladder's CM, as in the lane.
* Clock: 1 GHz, 0 to vdd, 50 ps edges, rises (50 %) at 0.5 + k ns.

.param vcm=0.85 vcme={0.85*vdd/1.2} clklo=0
* data slicer input per cycle (V differential), step for the aperture
.param a0=0.02 a1=-0.02 a2=0.02 a3=-0.02 a4=0.002 a5=-0.002 a6=0.002 a7=-0.002
.param ts=5n astep=0
* trim bits (code 16) and ladder bits (code 10)
.param b0=0 b1=0 b2=0 b3=0 b4=1
.param e0=0 e1=1 e2=0 e3=1 e4=0 e5=0
* slicer_err data input: cycle 0 (pre) and cycle 1 (under test)
.param ea0=0 ea1=0

Vdd  vdd  0 {vdd}
Vdds vdds 0 {vdd}
Vdde vdde 0 {vdd}
Vddl vddl 0 {vdd}
Vclk clk  0 pulse({clklo} {vdd} 0.475n 50p 50p 450p 1n)

* ---- data slicer ----
Vda  da 0 pwl(0 {a0} 1.1n {a0} 1.11n {a1} 2.1n {a1} 2.11n {a2} 3.1n {a2} 3.11n {a3}
+ 4.1n {a3} 4.11n {a4} 5.1n {a4} 5.11n {a5} 6.1n {a5} 6.11n {a6} 7.1n {a6} 7.11n {a7})
Vdb  db 0 pwl(0 0 {ts} 0 {ts+10p} {astep})
Ep   inp 0 vol='vcm + (v(da) + v(db))/2'
En   inn 0 vol='vcm - (v(da) + v(db))/2'
Vinac inpac inp dc 0 ac 1
Vt0  t0 0 {b0*vdd}
Vt1  t1 0 {b1*vdd}
Vt2  t2 0 {b2*vdd}
Vt3  t3 0 {b3*vdd}
Vt4  t4 0 {b4*vdd}
Xs   inpac inn clk t0 t1 t2 t3 t4 q qb vdds 0 slicer
* demux flop input plus a short wire, each output
Cq   q  0 5f
Cqb  qb 0 5f

* ---- ref_ladder and slicer_err ----
Vd0  d0 0 {e0*vdd}
Vd1  d1 0 {e1*vdd}
Vd2  d2 0 {e2*vdd}
Vd3  d3 0 {e3*vdd}
Vd4  d4 0 {e4*vdd}
Vd5  d5 0 {e5*vdd}
Xl   d0 d1 d2 d3 d4 d5 refp refn vddl 0 ref_ladder
Vde  de 0 pwl(0 {ea0} 1.1n {ea0} 1.11n {ea1})
Epe  inpe 0 vol='vcme + v(de)/2'
Ene  inne 0 vol='vcme - v(de)/2'
Xe   inpe inne refp refn clk qe qeb vdde 0 slicer_err
Cqe  qe  0 5f
Cqeb qeb 0 5f

.control
set num_threads=1
* every vector that outlives an analysis is made here, in the const plot
* (a vector made after an analysis belongs to that analysis' plot and is
* gone from view after the next one)
let lo = 0
let hi = 0
let mid = 0
let k = 0
let ic = 0
let ip = 0
let c = 0
let qv = 0
let vp = 0
let tsum = 0
let tdif = 0
let mem16 = 0
let lad = 0
let il = 0
let cin_pre = 0
let cin_ev = 0
let codes = vector(3)
let thr = vector(3)
let ecodes = vector(2)
let ethr = vector(2)
let bb0 = 0
let bb1 = 0
let bb2 = 0
let bb3 = 0
let bb4 = 0
let bb5 = 0
let npre = 1
* keep only what the figures read (the ladder has about 1000 nodes)
save v(q) v(qe) v(vdd) i(vdds) i(vddl) v(refp) v(refn) i(vinac)
op
let vtmp = v(vdd)
set vddv = "$&vtmp"
let vtmp = v(vdd)/2
set vh = "$&vtmp"

* ---- clock-to-q and energy: +20 -20 +20 -20 +2 -2 +2 -2 mV ----
tran 1p 9n
meas tran tq20r when v(q)=$vh rise=1 td=2.5n
meas tran tq20f when v(q)=$vh fall=1 td=3.5n
meas tran tq2r  when v(q)=$vh rise=1 td=6.5n
meas tran tq2f  when v(q)=$vh fall=1 td=7.5n
meas tran qs integ i(vdds) from=1n to=9n
let tcq20 = 1e12*((tq20r - 2.5e-9) + (tq20f - 3.5e-9) + abs((tq20r - 2.5e-9) - (tq20f - 3.5e-9)))/2
let tcq2  = 1e12*((tq2r - 6.5e-9) + (tq2f - 7.5e-9) + abs((tq2r - 6.5e-9) - (tq2f - 7.5e-9)))/2
let tq20rp = 1e12*(tq20r - 2.5e-9)
let tq20fp = 1e12*(tq20f - 3.5e-9)
let tq2rp = 1e12*(tq2r - 6.5e-9)
let tq2fp = 1e12*(tq2f - 7.5e-9)
let efj = -1e15*qs*$vddv/8
echo "tcq_20mv_ps = $&tcq20"
echo "tcq_2mv_ps = $&tcq2"
echo "tcq_20mv_rise_ps = $&tq20rp"
echo "tcq_20mv_fall_ps = $&tq20fp"
echo "tcq_2mv_rise_ps = $&tq2rp"
echo "tcq_2mv_fall_ps = $&tq2fp"
echo "energy_fj = $&efj"

* ---- aperture: cycle 0 at -20 mV (q = 0); cycle 1 -20 mV, stepping to
* +20 mV at ts; q = 1 means the step came before the decision ----
alterparam a0 = -0.02
alterparam a1 = -0.02
alterparam astep = 0.04
let lo = 1.3e-9
let hi = 1.7e-9
let k = 0
while k < 9
  let mid = (lo + hi)/2
  alterparam ts = $&mid
  reset
  tran 5p 2.3n
  let qv = v(q)[length(v(q)) - 1]
  destroy all
  if qv > $vh
    let lo = mid
  else
    let hi = mid
  end
  let k = k + 1
end
let apt = 1e12*((lo + hi)/2 + 5e-12 - 1.5e-9)
echo "aperture_ps = $&apt"
alterparam astep = 0
alterparam ts = 5n

* ---- trim: thresholds at codes 0, 16, 31 ----
let codes[0] = 0
let codes[1] = 16
let codes[2] = 31
let ic = 0
while ic < 3
  let c = codes[ic]
  let bb0 = c % 2
  let bb1 = floor(c/2) % 2
  let bb2 = floor(c/4) % 2
  let bb3 = floor(c/8) % 2
  let bb4 = floor(c/16) % 2
  alterparam b0 = $&bb0
  alterparam b1 = $&bb1
  alterparam b2 = $&bb2
  alterparam b3 = $&bb3
  alterparam b4 = $&bb4
  let tsum = 0
  let tdif = 0
  let npre = 1
  if ic = 1
    let npre = 2
  end
  let ip = 0
  while ip < npre
    let vp = 0.15 - 0.3*ip
    alterparam a0 = $&vp
    let lo = -0.12
    let hi = 0.12
    let k = 0
    while k < 9
      let mid = (lo + hi)/2
      alterparam a1 = $&mid
      reset
      tran 10p 2.3n
      let qv = v(q)[length(v(q)) - 1]
      destroy all
      if qv > $vh
        let hi = mid
      else
        let lo = mid
      end
      let k = k + 1
    end
    let tsum = tsum + (lo + hi)/2
    let tdif = tdif + (1 - 2*ip)*(lo + hi)/2
    let ip = ip + 1
  end
  let thr[ic] = 1000*tsum/npre
  if ic = 1
    let mem16 = 1000*tdif
  end
  let ic = ic + 1
end
let t0v = thr[0]
let t16v = thr[1]
let t31v = thr[2]
let lsb = (t31v - t0v)/31
let rng = ((t31v - t16v) + (t16v - t0v) - abs((t31v - t16v) - (t16v - t0v)))/2
echo "trim_thr_code0_mv = $&t0v"
echo "trim_zero_mv = $&t16v"
echo "trim_thr_code31_mv = $&t31v"
echo "trim_lsb_mv = $&lsb"
echo "trim_range_mv = $&rng"
echo "memory_mv = $&mem16"
alterparam b0 = 0
alterparam b1 = 0
alterparam b2 = 0
alterparam b3 = 0
alterparam b4 = 1

* ---- slicer_err thresholds with ref_ladder at codes 10 and 50 ----
let ecodes[0] = 10
let ecodes[1] = 50
let ic = 0
while ic < 2
  let c = ecodes[ic]
  let bb0 = c % 2
  let bb1 = floor(c/2) % 2
  let bb2 = floor(c/4) % 2
  let bb3 = floor(c/8) % 2
  let bb4 = floor(c/16) % 2
  let bb5 = floor(c/32) % 2
  alterparam e0 = $&bb0
  alterparam e1 = $&bb1
  alterparam e2 = $&bb2
  alterparam e3 = $&bb3
  alterparam e4 = $&bb4
  alterparam e5 = $&bb5
  reset
  op
  let il = -1e6*i(vddl)
  if il > lad
    let lad = il
  end
  let vrefd = 1000*(v(refp) - v(refn))
  echo "ladder_refdiff_mv_code$&c = $&vrefd"
  let tsum = 0
  let ip = 0
  while ip < 2
    let vp = 0.006*c + 0.15 - 0.3*ip
    alterparam ea0 = $&vp
    let lo = 0.006*c*0.7
    let hi = 0.006*c*1.3
    let k = 0
    while k < 8
      let mid = (lo + hi)/2
      alterparam ea1 = $&mid
      reset
      tran 10p 2.3n
      let qv = v(qe)[length(v(qe)) - 1]
      destroy all
      if qv > $vh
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
echo "ladder_ua = $&lad"

* ---- input capacitance, precharge (clk low) and evaluation (clk high) ----
alterparam clklo = 0
reset
ac lin 1 1g 1g
let cin_pre = 1e15*imag(i(vinac))/(2*pi*1e9)
alterparam clklo = $vddv
reset
ac lin 1 1g 1g
let cin_ev = 1e15*imag(i(vinac))/(2*pi*1e9)
let cinv = (abs(cin_pre) + abs(cin_ev) + abs(abs(cin_pre) - abs(cin_ev)))/2
echo "cin_precharge_ff = $&cin_pre"
echo "cin_evaluate_ff = $&cin_ev"
echo "cin_ff = $&cinv"
.endc
.end
