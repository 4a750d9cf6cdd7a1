* ladder: ref_ladder at two codes, its levels and its output impedance, for the error slicer's
* Thevenin copy in slicer.sp (doc/notes/fit-method.md). From fit.py: la0..la5, lb0..lb5 (0/1).


Vdd vdd 0 {vdd}
* code lo on ladder A, code hi on ladder B (bits from fit.py as 0/1 parameters)
Va0 a0 0 {la0*vdd}
Va1 a1 0 {la1*vdd}
Va2 a2 0 {la2*vdd}
Va3 a3 0 {la3*vdd}
Va4 a4 0 {la4*vdd}
Va5 a5 0 {la5*vdd}
Vb0 b0 0 {lb0*vdd}
Vb1 b1 0 {lb1*vdd}
Vb2 b2 0 {lb2*vdd}
Vb3 b3 0 {lb3*vdd}
Vb4 b4 0 {lb4*vdd}
Vb5 b5 0 {lb5*vdd}
Xla a0 a1 a2 a3 a4 a5 rpa rna vdd 0 ref_ladder
Xlb b0 b1 b2 b3 b4 b5 rpb rnb vdd 0 ref_ladder
* ladder -> error slicer: 30 um of wire, as rx_lane
Cwrpa rpa 0 6f
Cwrna rna 0 6f
Cwrpb rpb 0 6f
Cwrnb rnb 0 6f
* 1 A probe into refp of ladder A (the sides and codes are alike but for their tap)
Iz 0 rpa dc 0 ac 1

.control
op
let x = v(rpa)
echo "ladder_lo_refp_v = $&x"
let x = v(rna)
echo "ladder_lo_refn_v = $&x"
let x = v(rpb)
echo "ladder_hi_refp_v = $&x"
let x = v(rnb)
echo "ladder_hi_refn_v = $&x"
* 10 kHz: the resistance; 1 GHz: the decoupling (C = Im(1/Z)/w)
ac dec 1 10k 1g
let zr = real(v(rpa))
let x = zr[0]
echo "ladder_r_ohm = $&x"
let y = imag(1/v(rpa))/(2*pi*frequency)
let x = y[5]
echo "ladder_c_f = $&x"
quit
.endc
.end
