* chain_noise: the receiver's own noise at slicer E's input (preamp E's output), every boost code
* (doc/notes/fit-method.md; fit.py refers it to the CTLE output by the preamp's DC gain).
* From fit.py: vrefp, vrefn (ladder.sp), fnlo, fnhi (the integration band, Hz).

* KLU breaks .noise: the sparse solver
.options sparse
.csparam vddc = {vdd}
.csparam fnloc = {fnlo}
.csparam fnhic = {fnhi}

Vdd vdd 0 {vdd}
Iref vdd iref 100u
Xbias iref ibfe ibctle ibpa vdd 0 bias

* bench source: 100 ohm differential, noiseless, 100 nF, RX pads; the channel is left out
Vtxcm txcm 0 0.6
Vtxp txep txcm dc 0 ac 0.5
Vtxn txen txcm dc 0 ac 0.5 180
Rtxp txep txp 50 noisy=0
Rtxn txen txn 50 noisy=0
Cacp txp padp 100n
Cacn txn padn 100n
Cpadp padp 0 200f
Cpadn padn 0 200f

Vcal cal 0 0
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vt4 t4 0 {vdd}
Vck0 ck0 0 0
Vck180 ck180 0 {vdd}

Xfe padp padn fep fen ibfe vdd 0 rx_fe
Cwfep fep 0 8f
Cwfen fen 0 8f
Xctle fep fen slp sln cal b0 b1 b2 ibctle vdd 0 ctle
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
Cqe qe 0 12f
Cqo qo 0 12f
Cqr qr 0 12f

.control
let code = 0
while code < 8
  let vb = (code - 2*floor(code/2))*vddc
  alter vb0 dc = $&vb
  let vb = (floor(code/2) - 2*floor(code/4))*vddc
  alter vb1 dc = $&vb
  let vb = floor(code/4)*vddc
  alter vb2 dc = $&vb
  noise v(pep, pen) vtxp dec 20 $&fnloc $&fnhic
  let x = onoise_total
  echo "noise_v_code$&code = $&x"
  destroy all
  let code = code + 1
end
echo "chain_noise_done = 1"
quit
.endc
.end
