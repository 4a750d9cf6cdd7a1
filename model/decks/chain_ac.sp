* chain_ac: the receiver behind the bench transmitter and the board channel, small signal, at the
* corner model/fit.py puts before it (doc/notes/fit-method.md).
* From fit.py: nlin, dfl (the channel's grid dfl .. nlin dfl), fzout (Hz), vrefp, vrefn (ladder.sp).

.csparam vddc = {vdd}
.csparam nlinc = {nlin}
.csparam dflc = {dfl}
.csparam fzc = {fzout}

Vdd vdd 0 {vdd}
* bench reference current into the bias block, as in the lane
Iref vdd iref 100u
Xbias iref ibfe ibctle ibpa vdd 0 bias

* bench transmitter: 1 V differential EMF, 50 ohm a side, 200 fF TX pads, 100 nF board capacitors
Vtxcm txcm 0 0.6
Vtxp txep txcm dc 0 ac 0.5
Vtxn txen txcm dc 0 ac 0.5 180
Rtxp txep txp 50
Rtxn txen txn 50
Ctxpp txp 0 200f
Ctxpn txn 0 200f
Cacp txp chp 100n
Cacn txn chn 100n
Xch chp chn padp padn 0 stripline
* 1 Tohm from every node to ground: a DC path for the channel nodes behind the 100 nF
* (doc/notes/lane-op.md)
.options rshunt=1e12
* RX pad and ESD capacitance
Cpadp padp 0 200f
Cpadn padn 0 200f

* codes: boost b[2:0] and cal (altered below), trims at 16
Vcal cal 0 0
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vt4 t4 0 {vdd}
* slicer clocks still, as in the lane's pulse run: ck0 low (E and error slicer precharge),
* ck180 high (O evaluates)
Vck0 ck0 0 0
Vck180 ck180 0 {vdd}

* rx_fe and its wires to the ctle (40 um a side, as rx_lane)
Xfe padp padn fep fen ibfe vdd 0 rx_fe
Cwfep fep 0 8f
Cwfen fen 0 8f
Xctle fep fen slp sln cal b0 b1 b2 ibctle vdd 0 ctle
* ctle outputs: 100 um of wire a side and three preamps, each with its slicer behind 10 um of
* wire; the fourth preamp carries the ladder's levels to slicer_err, all four on the bias line
Cwslp slp 0 20f
Cwsln sln 0 20f
Xpae slp sln pep pen tpe tne ibpa vdd 0 preamp
Xpao slp sln pop pon tpo tno ibpa vdd 0 preamp
Xpar slp sln prp prn slp sln ibpa vdd 0 preamp
Xpal refp refn plp pln refp refn ibpa vdd 0 preamp
Cwpep pep 0 2f
Cwpen pen 0 2f
Cwpop pop 0 2f
Cwpon pon 0 2f
Cwprp prp 0 2f
Cwprn prn 0 2f
Cwplp plp 0 2f
Cwpln pln 0 2f
Xsle pep pen ck0 0 0 0 0 0 t4 tpe tne qe qeb vdd 0 slicer
Xslo pop pon ck180 0 0 0 0 0 t4 tpo tno qo qob vdd 0 slicer
* trim at its middle: ckw low, the held gates at the CTLE's CM
Vhtpe tpe 0 {0.85*vdd/1.2}
Vhtne tne 0 {0.85*vdd/1.2}
Vhtpo tpo 0 {0.85*vdd/1.2}
Vhtno tno 0 {0.85*vdd/1.2}
Xsler prp prn plp pln ck0 qr qrb vdd 0 slicer_err
Vrefp refp 0 {vrefp}
Vrefn refn 0 {vrefn}
Cwrefp refp 0 6f
Cwrefn refn 0 6f
* slicer outputs: wire and demux flop input
Cqe qe 0 12f
Cqo qo 0 12f
Cqr qr 0 12f
* output impedance probe: 1 A differential into slp/sln, switched on for its own run only
Izp 0 slp dc 0 ac 0
Izn 0 sln dc 0 ac 0 180

.control
op
let vcm = (v(slp) + v(sln))/2
let vcmfe = (v(fep) + v(fen))/2
let ivdd_ma = -i(vdd)*1e3
echo "ctle_out_cm_v = $&vcm"
echo "fe_out_cm_v = $&vcmfe"
echo "chain_idd_ma = $&ivdd_ma"
let vcmpa = (v(pep) + v(pen))/2
echo "preamp_out_cm_v = $&vcmpa"

* channel: pad differential over EMF differential, and rx_fe on the same grid (code 0)
let fstop = nlinc*dflc
ac lin $&nlinc $&dflc $&fstop
let hch = v(padp) - v(padn)
let hfe = (v(fep) - v(fen))/(v(padp) - v(padn))
* wrdata: f re im a vector
wrdata chain_lin.txt hch hfe

* every boost code: rx_fe and ctle on a log grid; at codes 0 and 7 the mute and the output
* impedance too (each .ac costs an operating point, about 1 s)
setplot const
let code = 0
while code < 8
  let vb = (code - 2*floor(code/2))*vddc
  alter vb0 dc = $&vb
  let vb = (floor(code/2) - 2*floor(code/4))*vddc
  alter vb1 dc = $&vb
  let vb = floor(code/4)*vddc
  alter vb2 dc = $&vb
  ac dec 20 10k 20g
  let hfe = (v(fep) - v(fen))/(v(padp) - v(padn))
  let hct = (v(slp) - v(sln))/(v(fep) - v(fen))
  let hch = v(padp) - v(padn)
  * preamps E and O: slicer input over ctle output; the error path's data and reference preamps
  let hpe = (v(pep) - v(pen))/(v(slp) - v(sln))
  let hpo = (v(pop) - v(pon))/(v(slp) - v(sln))
  let hpr = (v(prp) - v(prn))/(v(slp) - v(sln))
  wrdata chain_code{$&code}.txt hfe hct hch hpe hpo hpr
  if (code = 0) | (code = 7)
  * mute: |ctle output over its input| at 1 GHz with cal = 1 (fit.py divides by the cal = 0 value)
  alter vcal dc = $&vddc
  ac lin 1 1g 1g
  let m1 = mag((v(slp) - v(sln))/(v(fep) - v(fen)))
  alter vcal dc = 0
  echo "mute_h1g_code$&code = $&m1"
  * output impedance: the probe on, the transmitter off
  alter @vtxp[acmag] = 0
  alter @vtxn[acmag] = 0
  alter @izp[acmag] = 1
  alter @izn[acmag] = 1
  ac lin 1 $&fzc $&fzc
  let zside = mag(v(slp) - v(sln))/2
  echo "ctle_zout_side_ohm_code$&code = $&zside"
  alter @vtxp[acmag] = 0.5
  alter @vtxn[acmag] = 0.5
  alter @izp[acmag] = 0
  alter @izn[acmag] = 0
  end
  setplot const
  let code = code + 1
end
echo "chain_ac_done = 1"
quit
.endc
.end
