* ctle_ac: the CTLE between rx_fe's output impedance and its load in the lane: three preamps,
* each with its slicer behind it, and their wires.
* (signoff supplies the models, the corner, .param vdd and the cells)

.param vcm=0.6          $ DC level of the driven pins; the CTLE AC-couples its inputs, so any level serves
.param cw=0.2f          $ wire capacitance per um
.csparam vddc = {vdd}  $ the supply as a vector, for the code loop and cal

Vdd vdd 0 {vdd}
Iib vdd ib 50u          $ the bias block's 50 uA into ib, drawn from vdd (counted in i_ma)
Vcal cal 0 0
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0

* differential drive around vcm: .ac 1 V differential; .tran PRBS7 (x^7 + x^6 + 1, seed all ones,
* the first 64 bits) at 2 Gb/s, +-300 mV differential, 75 ps 0-100 % edges (60 ps 10-90 %),
* starting at 0 V differential, first edge at 0.5 ns
Vinp sp 0 dc {vcm} ac 0.5 pwl(
+ 0.000n {vcm} 0.500n {vcm} 0.575n {vcm+0.15} 4.000n {vcm+0.15} 4.075n {vcm-0.15} 7.000n {vcm-0.15}
+ 7.075n {vcm+0.15} 7.500n {vcm+0.15} 7.575n {vcm-0.15} 10.000n {vcm-0.15} 10.075n {vcm+0.15}
+ 11.000n {vcm+0.15} 11.075n {vcm-0.15} 13.000n {vcm-0.15} 13.075n {vcm+0.15} 13.500n {vcm+0.15}
+ 13.575n {vcm-0.15} 14.000n {vcm-0.15} 14.075n {vcm+0.15} 14.500n {vcm+0.15} 14.575n {vcm-0.15}
+ 16.000n {vcm-0.15} 16.075n {vcm+0.15} 18.000n {vcm+0.15} 18.075n {vcm-0.15} 19.000n {vcm-0.15}
+ 19.075n {vcm+0.15} 19.500n {vcm+0.15} 19.575n {vcm-0.15} 21.000n {vcm-0.15} 21.075n {vcm+0.15}
+ 21.500n {vcm+0.15} 21.575n {vcm-0.15} 22.000n {vcm-0.15} 22.075n {vcm+0.15} 23.000n {vcm+0.15}
+ 23.075n {vcm-0.15} 24.000n {vcm-0.15} 24.075n {vcm+0.15} 25.500n {vcm+0.15} 25.575n {vcm-0.15}
+ 26.000n {vcm-0.15} 26.075n {vcm+0.15} 26.500n {vcm+0.15} 26.575n {vcm-0.15} 27.000n {vcm-0.15}
+ 27.075n {vcm+0.15} 27.500n {vcm+0.15} 27.575n {vcm-0.15} 28.500n {vcm-0.15} 28.575n {vcm+0.15}
+ 31.000n {vcm+0.15} 31.075n {vcm-0.15} 31.500n {vcm-0.15} 31.575n {vcm+0.15} 32.000n {vcm+0.15}
+ 32.075n {vcm-0.15})
Vinn sn 0 dc {vcm} ac 0.5 180 pwl(
+ 0.000n {vcm} 0.500n {vcm} 0.575n {vcm-0.15} 4.000n {vcm-0.15} 4.075n {vcm+0.15} 7.000n {vcm+0.15}
+ 7.075n {vcm-0.15} 7.500n {vcm-0.15} 7.575n {vcm+0.15} 10.000n {vcm+0.15} 10.075n {vcm-0.15}
+ 11.000n {vcm-0.15} 11.075n {vcm+0.15} 13.000n {vcm+0.15} 13.075n {vcm-0.15} 13.500n {vcm-0.15}
+ 13.575n {vcm+0.15} 14.000n {vcm+0.15} 14.075n {vcm-0.15} 14.500n {vcm-0.15} 14.575n {vcm+0.15}
+ 16.000n {vcm+0.15} 16.075n {vcm-0.15} 18.000n {vcm-0.15} 18.075n {vcm+0.15} 19.000n {vcm+0.15}
+ 19.075n {vcm-0.15} 19.500n {vcm-0.15} 19.575n {vcm+0.15} 21.000n {vcm+0.15} 21.075n {vcm-0.15}
+ 21.500n {vcm-0.15} 21.575n {vcm+0.15} 22.000n {vcm+0.15} 22.075n {vcm-0.15} 23.000n {vcm-0.15}
+ 23.075n {vcm+0.15} 24.000n {vcm+0.15} 24.075n {vcm-0.15} 25.500n {vcm-0.15} 25.575n {vcm+0.15}
+ 26.000n {vcm+0.15} 26.075n {vcm-0.15} 26.500n {vcm-0.15} 26.575n {vcm+0.15} 27.000n {vcm+0.15}
+ 27.075n {vcm-0.15} 27.500n {vcm-0.15} 27.575n {vcm+0.15} 28.500n {vcm+0.15} 28.575n {vcm-0.15}
+ 31.000n {vcm-0.15} 31.075n {vcm+0.15} 31.500n {vcm+0.15} 31.575n {vcm-0.15} 32.000n {vcm-0.15}
+ 32.075n {vcm+0.15})

* source impedance: rx_fe's output, 302 ohm a side at 10 MHz and 286 ohm at 1 GHz (fe_ac zout_ohm,
* zout_1ghz_ohm at tt; 261 to 348 ohm over the corners), then 40 um of wire as rx_lane.spice
Rfp sp inp 300
Rfn sn inn 300
Cwip inp 0 {40*cw}
Cwin inn 0 {40*cw}

Xdut inp inn outp outn cal b0 b1 b2 ib vdd 0 ctle

* load as rx_lane.spice: 100 um of wire a side and three preamps (E, O and the error slicer's data
* side), one 80 uA line into their four diodes (the fourth preamp carries the ladder's levels to
* slicer_err's reference pair), 10 um of wire from each preamp to its slicer (E and O at trim 16),
* all on their own supply. Clocks held high: each slicer's input pair is on, the larger of its two
* input capacitances at its preamp's output. The .ac's operating point, reached by gmin stepping,
* may leave a latch at its balance point; .ic starts the muted transient resolved (E to 1, O and
* the error slicer to 0), so that no latch resolves during it and kicks back through its preamp
Cwop outp 0 {100*cw}
Cwon outn 0 {100*cw}
Vslc vslc 0 {vdd}
Iibpa vslc ibpa 80u
Vck  ckh 0 {vdd}
Vt4  t4 0 {vdd}
Xpae outp outn pep pen tpe tne ibpa vslc 0 preamp
Xpao outp outn pop pon tpo tno ibpa vslc 0 preamp
Xpar outp outn prp prn outp outn ibpa vslc 0 preamp
Xpal refp refn plp pln refp refn ibpa vslc 0 preamp
Cwpep pep 0 {10*cw}
Cwpen pen 0 {10*cw}
Cwpop pop 0 {10*cw}
Cwpon pon 0 {10*cw}
Cwprp prp 0 {10*cw}
Cwprn prn 0 {10*cw}
Cwplp plp 0 {10*cw}
Cwpln pln 0 {10*cw}
Xsle pep pen ckh 0 0 0 0 0 t4 tpe tne qe qeb vslc 0 slicer
Xslo pop pon ckh 0 0 0 0 0 t4 tpo tno qo qob vslc 0 slicer
* trim at its middle: ckw low, the held gates at the CTLE's CM
Vhtpe tpe 0 {0.85*vdd/1.2}
Vhtne tne 0 {0.85*vdd/1.2}
Vhtpo tpo 0 {0.85*vdd/1.2}
Vhtno tno 0 {0.85*vdd/1.2}
Xsler prp prn plp pln ckh qr qrb vslc 0 slicer_err
* the ladder at dLev 21 as its output impedance (taps 304 and 262 of 400 units of vdd, 20.1 and
* 29.2 kohm, its 600 fF MIM; as clk_timing): the whole ladder took 200 of 300 CPU s here, no figure moved
Vlp lp 0 {vdd*304/400}
Vln ln 0 {vdd*262/400}
Rlp lp refp 20.1k
Rln ln refn 29.2k
Clp refp 0 600f
Cln refn 0 600f
Cwrp refp 0 {30*cw}
Cwrn refn 0 {30*cw}
.nodeset v(xsle.op)={vdd} v(xsle.on)=0 v(xslo.op)=0 v(xslo.on)={vdd} v(xsler.op)=0 v(xsler.on)={vdd}
.ic v(xsle.op)={vdd} v(xsle.on)=0 v(xslo.op)=0 v(xslo.on)={vdd} v(xsler.op)=0 v(xsler.on)={vdd}
* output impedance probe: 1 A differential into the outputs in its own .ac (0 elsewhere)
Izo outn outp dc 0 ac 0

.control
op
let out_cm = (v(outp) + v(outn))/2
let i_ma = -i(vdd)*1000
let in_cm = v(xdut.vri)
echo "out_cm_v = $&out_cm"
echo "i_ma = $&i_ma"
echo "in_cm_v = $&in_cm"

* headroom: vds - vdss (PSP saturation voltage) of every current source and saturated device:
* input pairs, tails, CMFB amplifiers, their mirrors and the bias diode. A device that cannot be
* read stops the run with an error (the bench fails, nothing is skipped).
let hv = vector(23)
let hv[0] = @n.xdut.xm1p.nsg13_lv_nmos[vds] - @n.xdut.xm1p.nsg13_lv_nmos[vdss]
let hv[1] = @n.xdut.xm1n.nsg13_lv_nmos[vds] - @n.xdut.xm1n.nsg13_lv_nmos[vdss]
let hv[2] = @n.xdut.xm2p.nsg13_lv_nmos[vds] - @n.xdut.xm2p.nsg13_lv_nmos[vdss]
let hv[3] = @n.xdut.xm2n.nsg13_lv_nmos[vds] - @n.xdut.xm2n.nsg13_lv_nmos[vdss]
let hv[4] = @n.xdut.xmt1p.nsg13_lv_nmos[vds] - @n.xdut.xmt1p.nsg13_lv_nmos[vdss]
let hv[5] = @n.xdut.xmt1n.nsg13_lv_nmos[vds] - @n.xdut.xmt1n.nsg13_lv_nmos[vdss]
let hv[6] = @n.xdut.xmt2p.nsg13_lv_nmos[vds] - @n.xdut.xmt2p.nsg13_lv_nmos[vdss]
let hv[7] = @n.xdut.xmt2n.nsg13_lv_nmos[vds] - @n.xdut.xmt2n.nsg13_lv_nmos[vdss]
let hv[8] = @n.xdut.xma1.nsg13_lv_nmos[vds] - @n.xdut.xma1.nsg13_lv_nmos[vdss]
let hv[9] = @n.xdut.xmb1.nsg13_lv_nmos[vds] - @n.xdut.xmb1.nsg13_lv_nmos[vdss]
let hv[10] = @n.xdut.xma2.nsg13_lv_nmos[vds] - @n.xdut.xma2.nsg13_lv_nmos[vdss]
let hv[11] = @n.xdut.xmb2.nsg13_lv_nmos[vds] - @n.xdut.xmb2.nsg13_lv_nmos[vdss]
let hv[12] = @n.xdut.xmd1.nsg13_lv_nmos[vds] - @n.xdut.xmd1.nsg13_lv_nmos[vdss]
let hv[13] = @n.xdut.xmd2.nsg13_lv_nmos[vds] - @n.xdut.xmd2.nsg13_lv_nmos[vdss]
let hv[14] = @n.xdut.xmi1.nsg13_lv_nmos[vds] - @n.xdut.xmi1.nsg13_lv_nmos[vdss]
let hv[15] = @n.xdut.xmi2.nsg13_lv_nmos[vds] - @n.xdut.xmi2.nsg13_lv_nmos[vdss]
let hv[16] = @n.xdut.xmb.nsg13_lv_nmos[vds] - @n.xdut.xmb.nsg13_lv_nmos[vdss]
let hv[17] = abs(@n.xdut.xmpa1.nsg13_lv_pmos[vds]) - @n.xdut.xmpa1.nsg13_lv_pmos[vdss]
let hv[18] = abs(@n.xdut.xmpb1.nsg13_lv_pmos[vds]) - @n.xdut.xmpb1.nsg13_lv_pmos[vdss]
let hv[19] = abs(@n.xdut.xmpc1.nsg13_lv_pmos[vds]) - @n.xdut.xmpc1.nsg13_lv_pmos[vdss]
let hv[20] = abs(@n.xdut.xmpa2.nsg13_lv_pmos[vds]) - @n.xdut.xmpa2.nsg13_lv_pmos[vdss]
let hv[21] = abs(@n.xdut.xmpb2.nsg13_lv_pmos[vds]) - @n.xdut.xmpb2.nsg13_lv_pmos[vdss]
let hv[22] = abs(@n.xdut.xmpc2.nsg13_lv_pmos[vds]) - @n.xdut.xmpc2.nsg13_lv_pmos[vdss]
let x = hv[0]*1000
echo "  headroom xm1p: $&x mV"
let x = hv[1]*1000
echo "  headroom xm1n: $&x mV"
let x = hv[2]*1000
echo "  headroom xm2p: $&x mV"
let x = hv[3]*1000
echo "  headroom xm2n: $&x mV"
let x = hv[4]*1000
echo "  headroom xmt1p: $&x mV"
let x = hv[5]*1000
echo "  headroom xmt1n: $&x mV"
let x = hv[6]*1000
echo "  headroom xmt2p: $&x mV"
let x = hv[7]*1000
echo "  headroom xmt2n: $&x mV"
let x = hv[8]*1000
echo "  headroom xma1: $&x mV"
let x = hv[9]*1000
echo "  headroom xmb1: $&x mV"
let x = hv[10]*1000
echo "  headroom xma2: $&x mV"
let x = hv[11]*1000
echo "  headroom xmb2: $&x mV"
let x = hv[12]*1000
echo "  headroom xmd1: $&x mV"
let x = hv[13]*1000
echo "  headroom xmd2: $&x mV"
let x = hv[14]*1000
echo "  headroom xmi1: $&x mV"
let x = hv[15]*1000
echo "  headroom xmi2: $&x mV"
let x = hv[16]*1000
echo "  headroom xmb: $&x mV"
let x = hv[17]*1000
echo "  headroom xmpa1: $&x mV"
let x = hv[18]*1000
echo "  headroom xmpb1: $&x mV"
let x = hv[19]*1000
echo "  headroom xmpc1: $&x mV"
let x = hv[20]*1000
echo "  headroom xmpa2: $&x mV"
let x = hv[21]*1000
echo "  headroom xmpb2: $&x mV"
let x = hv[22]*1000
echo "  headroom xmpc2: $&x mV"
let headroom_mv = vecmin(hv)*1000
echo "headroom_mv = $&headroom_mv"

* every boost code: |H| at 10 MHz and 1 GHz, differential out over differential in
setplot const
let pk = vector(8)
let g1 = vector(8)
let g0 = vector(8)
let code = 0
while code < 8
  let vb = (code - 2*floor(code/2))*vddc
  alter vb0 dc = $&vb
  let vb = (floor(code/2) - 2*floor(code/4))*vddc
  alter vb1 dc = $&vb
  let vb = floor(code/4)*vddc
  alter vb2 dc = $&vb
  ac dec 40 100k 10g
  let hd = mag((v(outp) - v(outn))/(v(inp) - v(inn)))
  meas ac h10m find hd at=10e6
  meas ac h1g find hd at=1e9
  let pk[code] = 20*log10(h1g/h10m)
  let g1[code] = 20*log10(h1g)
  let g0[code] = 20*log10(h10m)
  let code = code + 1
end
* AC-coupling corner from the last sweep (code 7): |H| 3 dB below its 10 MHz value, and the
* droop of a single-pole high pass over a 7-UI run (3.5 ns)
let hlow = h10m/sqrt(2)
meas ac fc_hz when hd=hlow cross=1
let ac_corner_mhz = fc_hz/1e6
let droop_7ui_pct = 100*(1 - exp(-2*pi*fc_hz*3.5e-9))
echo "ac_corner_mhz = $&ac_corner_mhz"
echo "droop_7ui_pct = $&droop_7ui_pct"

* output impedance a side at code 7, the preamps attached
alter @vinp[acmag] = 0
alter @vinn[acmag] = 0
alter @izo[acmag] = 1
ac dec 40 10e6 2e9
let zo = mag(v(outp) - v(outn))/2
let zout_ohm = zo[0]
meas ac zout_1ghz_ohm find zo at=1e9
echo "zout_ohm = $&zout_ohm"
alter @izo[acmag] = 0

* cal = 1 at code 0 (the most DC gain): PRBS7 at the pins; largest deviation of the differential
* output from its mean after 2 ns
setplot const
alter vcal dc = $&vddc
alter vb0 dc = 0
alter vb1 dc = 0
alter vb2 dc = 0
tran 5p 32.5n 0 5p
let vd = v(outp) - v(outn)
meas tran vd_avg avg vd from=2n to=32.5n
meas tran vd_max max vd from=2n to=32.5n
meas tran vd_min min vd from=2n to=32.5n
meas tran cp_max max v(xdut.cp) from=2n to=32.5n
meas tran cp_min min v(xdut.cp) from=2n to=32.5n
let r_hi = vd_max - vd_avg
let r_lo = vd_avg - vd_min
let mute_residual_mv = r_hi*1000
if r_lo > r_hi
  let mute_residual_mv = r_lo*1000
end
let cp_swing = (cp_max - cp_min)*1000
echo "  muted: the coupling-capacitor node still swings $&cp_swing mVpp"
echo "mute_residual_mv = $&mute_residual_mv"

setplot const
let x = pk[0]
echo "peak_code0_db = $&x"
let x = pk[1]
echo "peak_code1_db = $&x"
let x = pk[2]
echo "peak_code2_db = $&x"
let x = pk[3]
echo "peak_code3_db = $&x"
let x = pk[4]
echo "peak_code4_db = $&x"
let x = pk[5]
echo "peak_code5_db = $&x"
let x = pk[6]
echo "peak_code6_db = $&x"
let x = pk[7]
echo "peak_code7_db = $&x"
let x = g1[0]
echo "gain_1ghz_code0_db = $&x"
let x = g1[1]
echo "gain_1ghz_code1_db = $&x"
let x = g1[2]
echo "gain_1ghz_code2_db = $&x"
let x = g1[3]
echo "gain_1ghz_code3_db = $&x"
let x = g1[4]
echo "gain_1ghz_code4_db = $&x"
let x = g1[5]
echo "gain_1ghz_code5_db = $&x"
let x = g1[6]
echo "gain_1ghz_code6_db = $&x"
let x = g1[7]
echo "gain_1ghz_code7_db = $&x"
let x = g0[0]
echo "dc_gain_code0_db = $&x"
let x = g0[1]
echo "dc_gain_code1_db = $&x"
let x = g0[2]
echo "dc_gain_code2_db = $&x"
let x = g0[3]
echo "dc_gain_code3_db = $&x"
let x = g0[4]
echo "dc_gain_code4_db = $&x"
let x = g0[5]
echo "dc_gain_code5_db = $&x"
let x = g0[6]
echo "dc_gain_code6_db = $&x"
let x = g0[7]
echo "dc_gain_code7_db = $&x"
let gmin = vecmin(g1)
echo "gain_1ghz_min_db = $&gmin"
.endc
.end
