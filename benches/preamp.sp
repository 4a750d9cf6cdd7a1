* preamp: the preamp between the CTLE's output impedance and its slicer, as in the lane
* (signoff supplies the models, the corner, .param vdd and the cells)
* figures and drive: doc/benches.md

.param vcm={0.85*vdd/1.2}   $ the CTLE's output CM (its CMFB ratio)
.param vref={0.7083*vdd}    $ the slicers' input CM, the preamp's output CM target
.param va=0.125             $ +-250 mV differential for the reverse-isolation steps
.param vs=0.0125            $ +25 mV CM step for the CMFB loop
.csparam vcmc = {vcm}
.csparam vrefc = {vref}

Vdda vdda 0 {vdd}
Vslc vslc 0 {vdd}
* the bias block's 20 uA into each ib, drawn from the preamp's own supply
Iib  vdda ib  20u
Iibo vslc ibo 20u
Iibr vslc ibr 20u

* clocks through 50 ohm, 1 GHz, 50 ps edges: high (slicers evaluating, each input pair on: the
* larger input capacitance) for .op and .ac; in the transient low (precharge, no regeneration)
* until 20 ns, then ck rises at 20.1 + k ns, ckb at 20.6 + k ns
Vcks cks 0 dc {vdd} pulse(0 {vdd} 20.1n 50p 50p 450p 1n)
Vckbs ckbs 0 dc {vdd} pulse(0 {vdd} 20.6n 50p 50p 450p 1n)
Rck  cks ck 50
Rckb ckbs ckb 50

* source: the CTLE's output, an ideal source at its CM behind a copy of its load resistor (rppd
* w 4 l 4.86, 333 ohm at tt, following the rppd corner), its own 60 fF and 100 um of wire (20 fF)
* a side, as slicer_tr. .ac 1 V differential. Transient: +25 mV CM at 3 ns, back at 13 ns;
* balance to 23.35 ns, +250 mV differential to 27.35 ns, -250 mV to the end (steps 50 ps)
Vsp sp 0 dc {vcm} ac 0.5 pwl(0 {vcm} 3n {vcm} 3.05n {vcm+vs} 13n {vcm+vs} 13.05n {vcm}
+ 23.35n {vcm} 23.4n {vcm+va} 27.35n {vcm+va} 27.4n {vcm-va})
Vsn sn 0 dc {vcm} ac 0.5 180 pwl(0 {vcm} 3n {vcm} 3.05n {vcm+vs} 13n {vcm+vs} 13.05n {vcm}
+ 23.35n {vcm} 23.4n {vcm-va} 27.35n {vcm-va} 27.4n {vcm+va})
XRop sp inp 0 rppd w=4u l=4.86u
XRon sn inn 0 rppd w=4u l=4.86u
Cip inp 0 80f
Cin inn 0 80f

* three preamps on the node, as rx_lane.spice: E (the one measured), O and the error slicer's
* data preamp; each through a 0 V probe (the measured one's input current in .ac)
Vpp inp dp dc 0
Vpn inn dn dc 0
Xdut dp dn pep pen tpe tne ib vdda 0 preamp
Xpao inp inn pop pon tpo tno ibo vslc 0 preamp
Xpar inp inn prp prn tpr tnr ibr vslc 0 preamp
* preamp -> its slicer: 10 um (2 fF) a side
Cwep pep 0 2f
Cwen pen 0 2f
Cwop pop 0 2f
Cwon pon 0 2f
Cwrp prp 0 2f
Cwrn prn 0 2f
* data slicers at trim code 16: E on ck, O on ckb; the error slicer's data side is a data slicer
* on ck (the same StrongARM core; its reference pair and the fourth preamp are left out)
Vt4 t4 0 {vdd}
Xsle pep pen ck  0 0 0 0 0 t4 tpe tne qe qeb vslc 0 slicer
Xslo pop pon ckb 0 0 0 0 0 t4 tpo tno qo qob vslc 0 slicer
Xslr prp prn ck  0 0 0 0 0 t4 tpr tnr qr qrb vslc 0 slicer
* trim at its middle: ckw low, the held gates at the CTLE's CM
Vhtpe tpe 0 {0.85*vdd/1.2}
Vhtne tne 0 {0.85*vdd/1.2}
Vhtpo tpo 0 {0.85*vdd/1.2}
Vhtno tno 0 {0.85*vdd/1.2}
Vhtpr tpr 0 {0.85*vdd/1.2}
Vhtnr tnr 0 {0.85*vdd/1.2}
* demux flop input and wire on each q
Cqe qe 0 12f
Cqo qo 0 12f
Cqr qr 0 12f
* a resolved start for the .op with the clocks high (gmin stepping may stop at the balance point)
.nodeset v(xsle.op)={vdd} v(xsle.on)=0 v(xslo.op)=0 v(xslo.on)={vdd} v(xslr.op)=0 v(xslr.on)={vdd}

.control
* every vector that outlives an analysis is made here, in the const plot
let hb = vector(8)
let hp = vector(8)
let hn = vector(8)
let vd_p = 0
let vd_n = 0
let vd_sp = 0
let vd_sn = 0
let vd_0 = 0
let step = 0

* operating point at balance: output CM, supply, headroom
op
let out_cm_v = (v(pep) + v(pen))/2
let out_cm_err_mv = 1000*(out_cm_v - vrefc)
let in_cm_v = (v(inp) + v(inn))/2
let i_ma = -i(vdda)*1000
let vb_v = v(xdut.vb)
let cmo_v = v(xdut.cmo)
let vsp_v = v(xdut.sp)
echo "in_cm_v = $&in_cm_v"
echo "out_cm_v = $&out_cm_v"
echo "out_cm_err_mv = $&out_cm_err_mv"
echo "i_ma = $&i_ma"
echo "  nodes at balance (V): sources $&vsp_v, vb $&vb_v, cmfb out $&cmo_v"

* headroom: vds - vdss (PSP) of every saturated device: the bias diode XMB, the pair XM1 and XM2,
* the CMFB amplifier's tail XMT, inputs XMA and XMR, mirror XMPA and XMPB. XMV (the CMFB's
* pull-down, in triode by design) and the resistors are not saturated devices and are not read.
* A device that cannot be read stops the run with an error (the bench fails, nothing is skipped).
while step < 3
  if step = 1
    let x = vcmc + 0.15
    alter vsp dc = $&x
    let x = vcmc - 0.15
    alter vsn dc = $&x
    op
  end
  if step = 2
    let x = vcmc - 0.15
    alter vsp dc = $&x
    let x = vcmc + 0.15
    alter vsn dc = $&x
    op
  end
  let h = vector(8)
  let h[0] = @n.xdut.xmb.nsg13_lv_nmos[vds] - @n.xdut.xmb.nsg13_lv_nmos[vdss]
  let h[1] = @n.xdut.xm1.nsg13_lv_nmos[vds] - @n.xdut.xm1.nsg13_lv_nmos[vdss]
  let h[2] = @n.xdut.xm2.nsg13_lv_nmos[vds] - @n.xdut.xm2.nsg13_lv_nmos[vdss]
  let h[3] = @n.xdut.xmt.nsg13_lv_nmos[vds] - @n.xdut.xmt.nsg13_lv_nmos[vdss]
  let h[4] = @n.xdut.xma.nsg13_lv_nmos[vds] - @n.xdut.xma.nsg13_lv_nmos[vdss]
  let h[5] = @n.xdut.xmr.nsg13_lv_nmos[vds] - @n.xdut.xmr.nsg13_lv_nmos[vdss]
  let h[6] = abs(@n.xdut.xmpa.nsg13_lv_pmos[vds]) - @n.xdut.xmpa.nsg13_lv_pmos[vdss]
  let h[7] = abs(@n.xdut.xmpb.nsg13_lv_pmos[vds]) - @n.xdut.xmpb.nsg13_lv_pmos[vdss]
  let h = 1000*h
  echo "  headroom (mV) xmb xm1 xm2 xmt xma xmr xmpa xmpb, input $&step (0 balance, 1 +300 mV, 2 -300 mV): $&h"
  let ocm = 1000*((v(pep) + v(pen))/2 - vrefc)
  echo "  output CM error, input $&step: $&ocm mV"
  if step = 0
    let hb = h
  end
  if step = 1
    let hp = h
    let vd_p = v(pep) - v(pen)
  end
  if step = 2
    let hn = h
    let vd_n = v(pep) - v(pen)
  end
  let step = step + 1
end
setplot const
let headroom_mv = vecmin(hb)
let headroom_300mv_mv = vecmin(hp)
if vecmin(hn) < headroom_300mv_mv
  let headroom_300mv_mv = vecmin(hn)
end
echo "headroom_mv = $&headroom_mv"
echo "headroom_300mv_mv = $&headroom_300mv_mv"

* compression at +-300 mV: DC gain at +-300 mV over that at +-10 mV, each half, the worse
let x = vcmc + 0.005
alter vsp dc = $&x
let x = vcmc - 0.005
alter vsn dc = $&x
op
let vd_sp = v(pep) - v(pen)
let x = vcmc - 0.005
alter vsp dc = $&x
let x = vcmc + 0.005
alter vsn dc = $&x
op
let vd_sn = v(pep) - v(pen)
alter vsp dc = $&vcmc
alter vsn dc = $&vcmc
op
let vd_0 = v(pep) - v(pen)
setplot const
let gss = (vd_sp - vd_sn)/0.02
let glp = (vd_p - vd_0)/0.3
let gln = (vd_0 - vd_n)/0.3
let gain_dc = gss
let compression_db = 20*log10(gss/glp)
let cn = 20*log10(gss/gln)
if cn > compression_db
  let compression_db = cn
end
echo "gain_dc = $&gain_dc"
echo "  large-signal gain +300 / -300 mV: $&glp $&gln"
echo "compression_db = $&compression_db"

* small signal: gain at the preamp's pins, bandwidth, input capacitance a side
ac dec 100 1e6 30e9
let hd = mag((v(pep) - v(pen))/(v(dp) - v(dn)))
let hdb = db(hd)
let thr = hdb[0] - 3
meas ac f3 when hdb=$&thr fall=1
meas ac gain_100mhz find hd at=100e6
meas ac gain_1ghz find hd at=1e9
let bw_ghz = f3/1e9
let peak_db = vecmax(hdb) - hdb[0]
let cinv = 1e15*imag(i(vpp)/v(dp))/(2*pi*frequency)
meas ac cin_ff find cinv at=1e9
echo "bw_ghz = $&bw_ghz"
echo "peaking_db = $&peak_db"

* transient: the CMFB loop's step response, then the slicers clocked
tran 2p 31.4n
* CMFB: output CM after a +25 mV CM step at the source; its larger excursion from the settled
* value, the largest on the other side as a share of it, settling to 1 mV of the settled value
let ocm = (v(pep) + v(pen))/2
meas tran cm0 avg ocm from=2.5n to=3n
meas tran cm1 avg ocm from=12.5n to=13n
let dcm = 1000*(ocm - cm1)
meas tran dmax max dcm from=3n to=13n
meas tran dmin min dcm from=3n to=13n
let adcm = abs(dcm)
meas tran tlast when adcm=1 cross=LAST from=3n to=13n
let cmfb_settle_ns = (tlast - 3e-9)*1e9
let first = dmin
let second = dmax
if dmax > abs(dmin)
  let first = dmax
  let second = dmin
end
let cmfb_overshoot_pct = 100*abs(second)/abs(first)
let cmfb_step_mv = first
let cmfb_shift_mv = 1000*(cm1 - cm0)
echo "cmfb_step_mv = $&cmfb_step_mv"
echo "cmfb_overshoot_pct = $&cmfb_overshoot_pct"
echo "cmfb_settle_ns = $&cmfb_settle_ns"
echo "cmfb_cm_shift_mv = $&cmfb_shift_mv"
* reverse isolation: the node's differential and CM less the source's (no DC flows into the gates,
* so the difference is what the slicers put back through the preamps), worst over each window
let ed = 1000*abs((v(inp) - v(inn)) - (v(sp) - v(sn)))
let ec = 1000*abs((v(inp) + v(inn))/2 - (v(sp) + v(sn))/2)
meas tran rd0 max ed from=20n to=23.35n
meas tran rc0 max ec from=20n to=23.35n
meas tran rdp max ed from=24n to=27.35n
meas tran rcp max ec from=24n to=27.35n
meas tran rdn max ed from=28n to=31.4n
meas tran rcn max ec from=28n to=31.4n
meas tran dec_p find v(qe) at=27.3n
meas tran dec_n find v(qe) at=31.3n
let reverse_diff_mv = rd0
if rdp > reverse_diff_mv
  let reverse_diff_mv = rdp
end
if rdn > reverse_diff_mv
  let reverse_diff_mv = rdn
end
let reverse_cm_mv = rc0
if rcp > reverse_cm_mv
  let reverse_cm_mv = rcp
end
if rcn > reverse_cm_mv
  let reverse_cm_mv = rcn
end
echo "  reverse isolation (mV), balance / +250 / -250 mV: diff $&rd0 $&rdp $&rdn, cm $&rc0 $&rcp $&rcn"
echo "  slicer E's q (V) at the end of +250 and -250 mV: $&dec_p $&dec_n"
echo "reverse_diff_mv = $&reverse_diff_mv"
echo "reverse_cm_mv = $&reverse_cm_mv"
.endc
.end
