* fe_ac: rx_fe with 200 fF pads, driven from a 100 ohm differential source
* figures and drive: doc/benches.md

* KLU: the extracted front end's 477 transistor fingers (doc/notes/layout-rx_fe-solver.md)
.options klu
* 100 Gohm to ground: 1 nS a node moved the booster's bias (doc/notes/rshunt-rgc-bias.md)
.options rshunt=1e11

Vdd vdd 0 {vdd}
* bias: 50 uA into ib from an ideal source (doc/interfaces.md, Bias)
Iib vdd ib 50u

* source: 1 V differential EMF for .ac, 50 ohm a side, 100 nF board coupling
* (the pads sit at rx_fe's own DC level); the sine is set by the compression step
Vsp sp 0 dc 0 ac 0.5 sin(0 0.05 20e6 0 0 0)
Vsn sn 0 dc 0 ac 0.5 180 sin(0 0.05 20e6 0 0 180)
Rsp sp ap 50
Rsn sn an 50
Cbp ap padp 100n
Cbn an padn 100n
* pad and ESD capacitance, each through a 0 V probe of its current
Cpadp padp cpp 200f
Cpadn padn cpn 200f
Vcpp cpp 0 0
Vcpn cpn 0 0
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
* operating point: levels, supply current, headroom
op
let vin_cm_v = (v(padp) + v(padn))/2
let out_cm_v = (v(outp) + v(outn))/2
let i_ma = -i(vdd)*1e3
* every transistor's operating point, read by benches/fe_op.py (headroom, input bias, the
* active inductor): names come from the netlist, schematic or extracted, not from the deck
show : vsat vds vdss ids gm cgs > fe_op.txt
show c : capacitance > fe_cap.txt
echo "vin_cm_v = $&vin_cm_v"
echo "out_cm_v = $&out_cm_v"
echo "i_ma = $&i_ma"
* active inductor (p half), its nodes: Rg = (map - gap) / I(ML), by benches/fe_op.py
let ai_vsd_v = v(vdd) - v(xdut.map)
let ai_vrg_v = v(xdut.map) - v(xdut.gap)
echo "ai_vsd_v = $&ai_vsd_v"
echo "ai_vrg_v = $&ai_vrg_v"

* small signal: bandwidth, gain, impedance, return loss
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
* the regulated cascode: |1 + A| = |vx - vg1|/|vx| (A the booster's gain, x to M1's gate, with
* its phase), and the input node's impedance: vx over the current through RS (the source's less
* the pad capacitor's); benches/fe_op.py divides it by 1/gm1 from the operating point
let vx = v(xdut.xp) - v(xdut.xn)
let onepa = mag(vx - (v(xdut.g1p) - v(xdut.g1n)))/mag(vx)
let ixd = (v(sp) - v(ap))/50 - i(vcpp) - (v(sn) - v(an))/50 + i(vcpn)
let zx = mag(vx/ixd)
meas ac boost_1pa_10m find onepa at=10e6
meas ac boost_1pa_1g find onepa at=1e9
meas ac zx_10m_ohm find zx at=10e6
meas ac zx_1g_ohm find zx at=1e9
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

* DC: +-5 mA forced into each input
* (the board capacitors block DC, so all of Ifd goes into the pads; each M1 carries least at the
*  end where its own input takes +5 mA; benches/fe_op.py sums its fingers)
alter @ifd[dc] = 5e-3
op
show : ids > fe_dcp.txt
alter @ifd[dc] = -5e-3
op
show : ids > fe_dcn.txt
alter @ifd[dc] = 0

* compression: 20 MHz sine, 5 mA against 0.5 mA a side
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
