* fujara-rx channel bench: the board stripline alone between a 100 ohm differential source and a
* 100 ohm differential load (50 ohm a side), without the pads, which belong to the lane.
.include channel/stripline.spice

* 1 V differential EMF; one 500 ps bit, 75 ps linear ramps (60 ps 10-90 %), first ramp from 100 ps
vp ep 0 dc 0 ac 0.5 pwl(0 0 100p 0 175p 0.5 600p 0.5 675p 0)
vn en 0 dc 0 ac 0.5 180 pwl(0 0 100p 0 175p -0.5 600p -0.5 675p 0)
rsp ep inp 50
rsn en inn 50
xch inp inn outp outn 0 stripline
rlp outp 0 50
rln outn 0 50

.control
* SDD21 = 2 V(outp, outn) / EMF, loss in positive dB
ac lin 1 1g 1g
let sdd21 = 2 * (v(outp) - v(outn))
let loss = -db(sdd21)
echo "loss_1ghz_db = $&loss"
* the pulse for channel/pulse_check.py, against the FFT of the analytic SDD21
tran 1p 30n 0 2p
let emf = v(ep) - v(en)
let vout = v(outp) - v(outn)
wrdata channel_pulse.txt emf vout
let vpk = 1000 * maximum(vout)
echo "pulse_peak_mv = $&vpk"
.endc
.end
