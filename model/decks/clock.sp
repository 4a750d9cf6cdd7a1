* clock: ck0's mid-swing after the bench clock's edge, through clkbuf with the lane's loads, for the
* data's timing in slicer_err.sp (doc/notes/fit-err-lane-drive.md). From fit.py: vpa (the preamps'
* output common mode, chain_ac.sp).

Vdd vdd 0 {vdd}
Vckp ckpe 0 pulse(0 {vdd} 0.96875n 62.5p 62.5p 437.5p 1n)
Vckn ckne 0 pulse({vdd} 0 0.96875n 62.5p 62.5p 437.5p 1n)
Rckp ckpe ckp 50
Rckn ckne ckn 50
Xckb ckp ckn ck0 ck180 ck0d ck180d vdd 0 clkbuf
* the lane's clock wires and demux taps (div4 on ck180 as in slicer_err.sp, left out)
Cw0 ck0 0 24f
Cw1 ck180 0 32f
Cw2 ck0d 0 30f
Cw3 ck180d 0 30f
Cdm0 ck0d 0 4f
Cdm180 ck180d 0 8f
* slicer E and the error slicer on ck0, their inputs at the preamps' output level, 20 mV apart
Vpp pp 0 {vpa+0.01}
Vpn pn 0 {vpa-0.01}
Vt4 t4 0 {vdd}
Xsle pp pn ck0 0 0 0 0 0 t4 tpe tne qe qeb vdd 0 slicer
Cwqe qe 0 12f
Xsler pp pn pn pp ck0 q qb vdd 0 slicer_err
Cwq q 0 12f

Eh h 0 vol='v(ck0) - vdd/2'

.control
tran 5p 2.6n 0 5p
meas tran tck0 when v(h)=0 rise=2
let t = tck0 - 2e-9
echo "ck0_delay_s = $&t"
quit
.endc
.end
