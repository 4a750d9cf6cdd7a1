* slicer: one step of the threshold bisections, every copy in one transient with its own input
* and behind its own preamp as in the lane, so that every threshold is the CTLE output's
* (doc/notes/fit-method.md, doc/notes/fit-preamp.md). From fit.py: vcm, rout (the CTLE's output,
* chain_ac.sp), x0..x10, dpre, eprelo, eprehi, erplo, ernlo, erphi, ernhi, rlad, clad (ladder.sp).

Vdd vdd 0 {vdd}
* clk rises (50 %) at 0.5 ns (the forced decision) and 1.5 ns (the input under test)
Vclk clk 0 pulse(0 {vdd} 0.475n 50p 50p 450p 1n)
Vcm cm 0 {vcm}
Von on 0 {vdd}

* ---- data slicer copy: differential input pre, then x ----
.subckt fit_dslc cm clk t0 t1 t2 t3 t4 q vdd pre=0 x=0 rout=100
Vd d 0 pwl(0 {pre} 1.1n {pre} 1.11n {x})
Ep sp cm d 0 0.5
En sn cm d 0 -0.5
Rp sp inp {rout}
Rn sn inn {rout}
Cwp inp 0 20f
Cwn inn 0 20f
* the other two preamps on the ctle output: 7 to 8 fF a side each
Cop inp 0 15f
Con inn 0 15f
* its preamp, 20 uA as from the bias line, 10 um of wire to the slicer
Ipa vdd ib 20u
Xpa inp inn pp pn ib vdd 0 preamp
Cwpp pp 0 2f
Cwpn pn 0 2f
Xs pp pn clk t0 t1 t2 t3 t4 q qb vdd 0 slicer
* demux flop input and wire
Cq q 0 12f
Cqb qb 0 12f
.ends fit_dslc

* ---- error slicer copy: data input as above, references from the ladder's Thevenin copy ----
.subckt fit_eslc cm clk q vdd pre=0 x=0 rout=100 vrp=0.85 vrn=0.85 rlad=10k clad=600f
Vd d 0 pwl(0 {pre} 1.1n {pre} 1.11n {x})
Ep sp cm d 0 0.5
En sn cm d 0 -0.5
Rp sp inp {rout}
Rn sn inn {rout}
Cwp inp 0 20f
Cwn inn 0 20f
Cop inp 0 15f
Con inn 0 15f
Ipa vdd ib 20u
Xpa inp inn pp pn ib vdd 0 preamp
Cwpp pp 0 2f
Cwpn pn 0 2f
* the ladder's copy (its decoupling and 30 um of wire in clad) through the fourth preamp
Vrp rp0 0 {vrp}
Vrn rn0 0 {vrn}
Rrp rp0 refp {rlad}
Rrn rn0 refn {rlad}
Crp refp 0 {clad}
Crn refn 0 {clad}
Ipl vdd ibl 20u
Xpl refp refn plp pln ibl vdd 0 preamp
Cwlp plp 0 2f
Cwln pln 0 2f
Xs pp pn plp pln clk q qb vdd 0 slicer_err
Cq q 0 12f
Cqb qb 0 12f
.ends fit_eslc

* copies 0..6: trim code 0 after a forced 1 and after a forced 0, then codes 1, 2, 4, 8, 16
X0 cm clk 0 0 0 0 0 q0 vdd fit_dslc pre={dpre} x={x0} rout={rout}
X1 cm clk 0 0 0 0 0 q1 vdd fit_dslc pre={-dpre} x={x1} rout={rout}
X2 cm clk on 0 0 0 0 q2 vdd fit_dslc pre={dpre} x={x2} rout={rout}
X3 cm clk 0 on 0 0 0 q3 vdd fit_dslc pre={dpre} x={x3} rout={rout}
X4 cm clk 0 0 on 0 0 q4 vdd fit_dslc pre={dpre} x={x4} rout={rout}
X5 cm clk 0 0 0 on 0 q5 vdd fit_dslc pre={dpre} x={x5} rout={rout}
X6 cm clk 0 0 0 0 on q6 vdd fit_dslc pre={dpre} x={x6} rout={rout}
* copies 7..10: error slicer at ladder code lo after a forced 1 and a forced 0, then code hi
X7 cm clk q7 vdd fit_eslc pre={eprelo+dpre} x={x7} rout={rout} vrp={erplo} vrn={ernlo} rlad={rlad} clad={clad}
X8 cm clk q8 vdd fit_eslc pre={eprelo-dpre} x={x8} rout={rout} vrp={erplo} vrn={ernlo} rlad={rlad} clad={clad}
X9 cm clk q9 vdd fit_eslc pre={eprehi+dpre} x={x9} rout={rout} vrp={erphi} vrn={ernhi} rlad={rlad} clad={clad}
X10 cm clk q10 vdd fit_eslc pre={eprehi-dpre} x={x10} rout={rout} vrp={erphi} vrn={ernhi} rlad={rlad} clad={clad}

.control
save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10)
* q read in the second cycle's hold
tran 10p 2.3n
let n = length(time) - 1
let tend = time[n]
echo "tend = $&tend"
let x = v(q0)[n]
echo "q0 = $&x"
let x = v(q1)[n]
echo "q1 = $&x"
let x = v(q2)[n]
echo "q2 = $&x"
let x = v(q3)[n]
echo "q3 = $&x"
let x = v(q4)[n]
echo "q4 = $&x"
let x = v(q5)[n]
echo "q5 = $&x"
let x = v(q6)[n]
echo "q6 = $&x"
let x = v(q7)[n]
echo "q7 = $&x"
let x = v(q8)[n]
echo "q8 = $&x"
let x = v(q9)[n]
echo "q9 = $&x"
let x = v(q10)[n]
echo "q10 = $&x"
quit
.endc
.end
