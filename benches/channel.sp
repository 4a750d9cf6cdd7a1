* fujara-rx channel bench: the board stripline's SDD21 at 1 GHz and its single-bit pulse
* The line between a 100 ohm differential source (50 ohm per side, 1 V differential EMF) and a
* 100 ohm differential load (50 ohm per side to ground); no pads (they belong to the lane).
*   .ac   SDD21 = 2 V(outp, outn) / EMF: prints loss_1ghz_db (positive dB).
*   .tran one 500 ps bit (1 V EMF, 60 ps 10-90 % edges: 75 ps linear ramps, 50 % points 500 ps
*         apart, first ramp from 100 ps); writes time, EMF and far-end differential voltage to
*         channel_pulse.txt in the run folder, where channel/pulse_check.py compares it with the
*         FFT of the analytic SDD21 (channel/stripline.py).
.include channel/stripline.spice

vp ep 0 dc 0 ac 0.5 pwl(0 0 100p 0 175p 0.5 600p 0.5 675p 0)
vn en 0 dc 0 ac 0.5 180 pwl(0 0 100p 0 175p -0.5 600p -0.5 675p 0)
rsp ep inp 50
rsn en inn 50
xch inp inn outp outn 0 stripline
rlp outp 0 50
rln outn 0 50

.control
ac lin 1 1g 1g
let sdd21 = 2 * (v(outp) - v(outn))
let loss = -db(sdd21)
echo "loss_1ghz_db = $&loss"
tran 1p 30n 0 2p
let emf = v(ep) - v(en)
let vout = v(outp) - v(outn)
wrdata channel_pulse.txt emf vout
let vpk = 1000 * maximum(vout)
echo "pulse_peak_mv = $&vpk"
.endc
.end
