* fe_ac: rx_fe with 200 fF pads, driven from a 100 ohm differential source
* figures and drive: docs/benches.md

Vdd vdd 0 {vdd}
* bias: 50 uA into ib from an ideal source (docs/interfaces.md, Bias)
Iib vdd ib 50u

* source: 1 V differential EMF for .ac, 50 ohm a side, 100 nF board coupling
* (the pads sit at rx_fe's own DC level); the sine is set by the compression step
Vsp sp 0 dc 0 ac 0.5 sin(0 0.05 20e6 0 0 0)
Vsn sn 0 dc 0 ac 0.5 180 sin(0 0.05 20e6 0 0 180)
Rsp sp ap 50
Rsn sn an 50
Cbp ap padp 100n
Cbn an padn 100n
* pad and ESD capacitance
Cpadp padp 0 200f
Cpadn padn 0 200f
* forced differential current for the DC sweep: +I into padp, -I into padn (0 elsewhere)
Ifd padn padp dc 0
* load: the CTLE cell itself behind the 40 um of wire of rx_lane.spice (8 fF a side), on its
* own supply so that i_ma stays rx_fe's; boost code 5 (the lane's), cal off, its 50 uA bias,
* its outputs on the slicers' and wire's 56 fF a side
Cwfp outp 0 8f
Cwfn outn 0 8f
Vddl vddl 0 {vdd}
Iibl vddl ibl 50u
Vcall call 0 0
Vbl0 bl0 0 {vdd}
Vbl1 bl1 0 0
Vbl2 bl2 0 {vdd}
Xload outp outn lop lon call bl0 bl1 bl2 ibl vddl 0 ctle
Clop lop 0 56f
Clon lon 0 56f
* output impedance probe: 1 A differential into the outputs in its own .ac (0 elsewhere)
Izo outn outp dc 0 ac 0

Xdut padp padn outp outn ib vdd 0 rx_fe

.control
set noaskquit
* ---------------- operating point: levels, supply current, headroom ----------------
op
let vin_cm_v = (v(padp) + v(padn))/2
let out_cm_v = (v(outp) + v(outn))/2
let i_ma = -i(vdd)*1e3
* devices by name, where rx_fe is its schematic (signoff/rx_fe.toml sets rx_fe_numbered:
* the extracted transistors are numbered finger by finger)
if $?rx_fe_numbered eq 0
* every transistor of rx_fe is a saturated device: vsat = |vds| - vdss (PSP)
let hmin = 10
set worst = none
let v = -1
let v = @n.xdut.xmn0.nsg13_lv_nmos[vsat]
if v < hmin
  let hmin = v
  set worst = xmn0
end
let v = -1
let v = @n.xdut.xmn1.nsg13_lv_nmos[vsat]
if v < hmin
  let hmin = v
  set worst = xmn1
end
let v = -1
let v = @n.xdut.xmp0.nsg13_lv_pmos[vsat]
if v < hmin
  let hmin = v
  set worst = xmp0
end
let v = -1
let v = @n.xdut.xmp2.nsg13_lv_pmos[vsat]
if v < hmin
  let hmin = v
  set worst = xmp2
end
let v = -1
let v = @n.xdut.xm3r.nsg13_lv_nmos[vsat]
if v < hmin
  let hmin = v
  set worst = xm3r
end
let v = -1
let v = @n.xdut.xmp1.nsg13_lv_pmos[vsat]
if v < hmin
  let hmin = v
  set worst = xmp1
end
let v = -1
let v = @n.xdut.xm1r.nsg13_lv_nmos[vsat]
if v < hmin
  let hmin = v
  set worst = xm1r
end
let v = -1
let v = @n.xdut.xmcsp.nsg13_lv_nmos[vsat]
if v < hmin
  let hmin = v
  set worst = xmcsp
end
let v = -1
let v = @n.xdut.xm1p.nsg13_lv_nmos[vsat]
if v < hmin
  let hmin = v
  set worst = xm1p
end
let v = -1
let v = @n.xdut.xmbp.nsg13_lv_nmos[vsat]
if v < hmin
  let hmin = v
  set worst = xmbp
end
let v = -1
let v = @n.xdut.xm3p.nsg13_lv_nmos[vsat]
if v < hmin
  let hmin = v
  set worst = xm3p
end
let v = -1
let v = @n.xdut.xmsp.nsg13_lv_pmos[vsat]
if v < hmin
  let hmin = v
  set worst = xmsp
end
let v = -1
let v = @n.xdut.xmp3p.nsg13_lv_pmos[vsat]
if v < hmin
  let hmin = v
  set worst = xmp3p
end
let v = -1
let v = @n.xdut.xmcsn.nsg13_lv_nmos[vsat]
if v < hmin
  let hmin = v
  set worst = xmcsn
end
let v = -1
let v = @n.xdut.xm1n.nsg13_lv_nmos[vsat]
if v < hmin
  let hmin = v
  set worst = xm1n
end
let v = -1
let v = @n.xdut.xmbn.nsg13_lv_nmos[vsat]
if v < hmin
  let hmin = v
  set worst = xmbn
end
let v = -1
let v = @n.xdut.xm3n.nsg13_lv_nmos[vsat]
if v < hmin
  let hmin = v
  set worst = xm3n
end
let v = -1
let v = @n.xdut.xmsn.nsg13_lv_pmos[vsat]
if v < hmin
  let hmin = v
  set worst = xmsn
end
let v = -1
let v = @n.xdut.xmp3n.nsg13_lv_pmos[vsat]
if v < hmin
  let hmin = v
  set worst = xmp3n
end
let v = -1
let v = @n.xdut.xmap.nsg13_lv_pmos[vsat]
if v < hmin
  let hmin = v
  set worst = xmap
end
let v = -1
let v = @n.xdut.xmlp.nsg13_lv_nmos[vsat]
if v < hmin
  let hmin = v
  set worst = xmlp
end
let v = -1
let v = @n.xdut.xman.nsg13_lv_pmos[vsat]
if v < hmin
  let hmin = v
  set worst = xman
end
let v = -1
let v = @n.xdut.xmln.nsg13_lv_nmos[vsat]
if v < hmin
  let hmin = v
  set worst = xmln
end
let headroom_mv = hmin*1e3
echo "worst headroom device: $worst"
echo "headroom_mv = $&headroom_mv"
end
echo "vin_cm_v = $&vin_cm_v"
echo "out_cm_v = $&out_cm_v"
echo "i_ma = $&i_ma"
* input bias a side (the RGC input sinks MCSP/MCSN; the architecture asks >= 6 mA)
if $?rx_fe_numbered eq 0
let ibias_ma = @n.xdut.xmcsp.nsg13_lv_nmos[ids]*1e3
if @n.xdut.xmcsn.nsg13_lv_nmos[ids]*1e3 < ibias_ma
  let ibias_ma = @n.xdut.xmcsn.nsg13_lv_nmos[ids]*1e3
end
echo "ibias_ma = $&ibias_ma"
end
* active inductor (p half): Z = (1 + s Rg C)/(gm + s C), C = Cgs + CA; inductive above the zero
* 1/(2 pi Rg C) where Rg > 1/gm, up to the pole gm/(2 pi C); Rg from its level-shift current
if $?rx_fe_numbered eq 0
let ai_rg_ohm = (v(xdut.map) - v(xdut.gap))/@n.xdut.xmlp.nsg13_lv_nmos[ids]
let ai_gm_ms = @n.xdut.xmap.nsg13_lv_pmos[gm]*1e3
let ai_c_ff = (@n.xdut.xmap.nsg13_lv_pmos[cgs] + @c.xdut.xcap.c1[capacitance])*1e15
let ai_f_ind_ghz = 1/(2*pi*ai_rg_ohm*ai_c_ff*1e-15)/1e9
let ai_f_pole_ghz = ai_gm_ms*1e-3/(2*pi*ai_c_ff*1e-15)/1e9
end
let ai_vsd_v = v(vdd) - v(xdut.map)
if $?rx_fe_numbered eq 0
echo "ai_rg_ohm = $&ai_rg_ohm"
echo "ai_gm_ms = $&ai_gm_ms"
echo "ai_c_ff = $&ai_c_ff"
echo "ai_f_ind_ghz = $&ai_f_ind_ghz"
echo "ai_f_pole_ghz = $&ai_f_pole_ghz"
end
echo "ai_vsd_v = $&ai_vsd_v"

* ---------------- small signal: bandwidth, gain, impedance, return loss ----------------
ac dec 100 10e6 20e9
let hdb = vdb(outp, outn)
let h0 = hdb[0]
let thr = h0 - 3
meas ac f3 when hdb=$&thr fall=1
let bw_ghz = f3/1e9
let peaking_db = vecmax(hdb) - h0
let gpad = db((v(outp) - v(outn))/(v(padp) - v(padn)))
let gain_db = gpad[0]
meas ac gain_1ghz_db find gpad at=1e9
* differential current into the pads, impedance at the pads (200 fF included), S11dd
let idd = ((v(sp) - v(ap)) - (v(sn) - v(an)))/100
let zd = (v(padp) - v(padn))/idd
let zdiff_ohm = mag(zd[0])
let rl = -db((zd - 100)/(zd + 100))
meas ac rl_db min rl from=10e6 to=1e9
* EMF amplitude a side that drives 5 mA into each input at 20 MHz
let zdm = mag(zd)
meas ac z20 find zdm at=20e6
let amp_l = 5e-3*(50 + z20/2)
let amp_s = amp_l/10
set amp_l = $&amp_l
set amp_s = $&amp_s
echo "bw_ghz = $&bw_ghz"
echo "zdiff_ohm = $&zdiff_ohm"

echo "gain_db = $&gain_db"
echo "peaking_db = $&peaking_db"
* output impedance a side, the CTLE attached (its input is 2 pF into 125 kohm: open at 10 MHz)
alter @vsp[acmag] = 0
alter @vsn[acmag] = 0
alter @izo[acmag] = 1
ac dec 100 10e6 2e9
let zo = mag(v(outp) - v(outn))/2
let zout_ohm = zo[0]
meas ac zout_1ghz_ohm find zo at=1e9
echo "zout_ohm = $&zout_ohm"
alter @izo[acmag] = 0
alter @vsp[acmag] = 0.5
alter @vsn[acmag] = 0.5

* ---------------- DC sweep: -5..+5 mA forced into each input ----------------
* (the board capacitors block DC, so all of Ifd goes into the pads; each input passes through
*  -5..+5 mA and its M1 current depends on its own input only)
if $?rx_fe_numbered eq 0
save @n.xdut.xm1p.nsg13_lv_nmos[ids] @n.xdut.xm1n.nsg13_lv_nmos[ids]
end
dc Ifd -5m 5m 0.25m
if $?rx_fe_numbered eq 0
let i1p = @n.xdut.xm1p.nsg13_lv_nmos[ids]
let i1n = @n.xdut.xm1n.nsg13_lv_nmos[ids]
let m1_min_ma = vecmin(i1p)*1e3
if vecmin(i1n) < vecmin(i1p)
  let m1_min_ma = vecmin(i1n)*1e3
end
echo "m1_min_ma = $&m1_min_ma"
end

* ---------------- compression: 20 MHz sine, 5 mA against 0.5 mA a side ----------------
* quasi-static (20 MHz is far above the 1 MHz coupling corners and far below the bandwidth);
* gain pad-to-output and current-to-output, each half-wave, second cycle
save all
alter @vsp[sin] = [ 0 $amp_s 20e6 0 0 0 ]
alter @vsn[sin] = [ 0 $amp_s 20e6 0 0 180 ]
tran 50p 100n
let vo = v(outp) - v(outn)
let vi = v(padp) - v(padn)
let ii = ((v(sp) - v(ap)) - (v(sn) - v(an)))/100
meas tran so_hi max vo from=50n to=100n
meas tran so_lo min vo from=50n to=100n
meas tran si_hi max vi from=50n to=100n
meas tran si_lo min vi from=50n to=100n
meas tran sc_hi max ii from=50n to=100n
meas tran sc_lo min ii from=50n to=100n
set so_hi = $&so_hi
set so_lo = $&so_lo
set si_hi = $&si_hi
set si_lo = $&si_lo
set sc_hi = $&sc_hi
set sc_lo = $&sc_lo
alter @vsp[sin] = [ 0 $amp_l 20e6 0 0 0 ]
alter @vsn[sin] = [ 0 $amp_l 20e6 0 0 180 ]
tran 50p 100n
let vo = v(outp) - v(outn)
let vi = v(padp) - v(padn)
let ii = ((v(sp) - v(ap)) - (v(sn) - v(an)))/100
meas tran lo_hi max vo from=50n to=100n
meas tran lo_lo min vo from=50n to=100n
meas tran li_hi max vi from=50n to=100n
meas tran li_lo min vi from=50n to=100n
meas tran lc_hi max ii from=50n to=100n
meas tran lc_lo min ii from=50n to=100n
* compression of each half-wave, of pad-to-output gain and of transimpedance; the worst counts
let cg_hi = db(($so_hi/$si_hi)/(lo_hi/li_hi))
let cg_lo = db(($so_lo/$si_lo)/(lo_lo/li_lo))
let ct_hi = db(($so_hi/$sc_hi)/(lo_hi/lc_hi))
let ct_lo = db(($so_lo/$sc_lo)/(lo_lo/lc_lo))
let compression_db = cg_hi
if cg_lo > compression_db
  let compression_db = cg_lo
end
if ct_hi > compression_db
  let compression_db = ct_hi
end
if ct_lo > compression_db
  let compression_db = ct_lo
end
let i_peak_ma = 1e3*lc_hi
let out_swing_mvpp = 1e3*(lo_hi - lo_lo)/2

echo "compression_db = $&compression_db"
echo "compression per half-wave (gain hi lo, transimpedance hi lo) dB: $&cg_hi $&cg_lo $&ct_hi $&ct_lo"
echo "large-signal input current peak (mA), output swing per side (mVpp): $&i_peak_ma $&out_swing_mvpp"
.endc
.end
