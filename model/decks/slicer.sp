* slicer: one step of the data slicer's threshold bisections, every copy in one transient with its
* own input and behind its own preamp as in the lane, so that every threshold is the CTLE output's
* (doc/notes/fit-method.md, doc/notes/fit-preamp.md). From fit.py: vcm, rout (the CTLE's output,
* chain_ac.sp), x0..x6, dpre. The error slicer's own deck is slicer_err.sp.

* op: gmin stepping fails on the latches, source stepping at once (doc/notes/fit-op-stepping.md)
.options gminsteps=0
Vdd vdd 0 {vdd}
* clk rises (50 %) at 0.5 ns and each ns after it: forced decisions up to 4.5 ns, the input under
* test at 5.5 ns
Vclk clk 0 pulse(0 {vdd} 0.475n 50p 50p 450p 1n)
* ckw: holds 0.1 to 1.8 ns and 3.8 to 5.8 ns, the lane's 2 ns reset between them; the first, from
* the operating point, reaches 96 % of the code, the second holds it as the lane does, and the test
* meets it 1.7 ns in, as late as the decision allows (doc/notes/fit-trim-hold.md)
Vckw ckw 0 pwl(0 0 0.075n 0 0.125n {vdd} 1.775n {vdd} 1.825n 0 3.775n 0 3.825n {vdd} 5.775n {vdd}
+ 5.825n 0)
Vcm cm 0 {vcm}
Von on 0 {vdd}

* data slicer copy: differential input pre, then x
.subckt fit_dslc cm clk ckw t0 t1 t2 t3 t4 q vdd pre=0 x=0 rout=100
Vd d 0 pwl(0 {pre} 5.1n {pre} 5.11n {x})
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
Xpa inp inn pp pn tp tn ib vdd 0 preamp
Cwpp pp 0 2f
Cwpn pn 0 2f
Xs pp pn clk ckw t0 t1 t2 t3 t4 tp tn q qb vdd 0 slicer
* demux flop input and wire
Cq q 0 12f
Cqb qb 0 12f
.ends fit_dslc

* copies 0..6: trim code 0 after a forced 1 and after a forced 0, then codes 1, 2, 4, 8, 16
X0 cm clk ckw 0 0 0 0 0 q0 vdd fit_dslc pre={dpre} x={x0} rout={rout}
X1 cm clk ckw 0 0 0 0 0 q1 vdd fit_dslc pre={-dpre} x={x1} rout={rout}
X2 cm clk ckw on 0 0 0 0 q2 vdd fit_dslc pre={dpre} x={x2} rout={rout}
X3 cm clk ckw 0 on 0 0 0 q3 vdd fit_dslc pre={dpre} x={x3} rout={rout}
X4 cm clk ckw 0 0 on 0 0 q4 vdd fit_dslc pre={dpre} x={x4} rout={rout}
X5 cm clk ckw 0 0 0 on 0 q5 vdd fit_dslc pre={dpre} x={x5} rout={rout}
X6 cm clk ckw 0 0 0 0 on q6 vdd fit_dslc pre={dpre} x={x6} rout={rout}

.control
save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6)
* q read in the test cycle's precharge, the latch holding it
tran 10p 6.3n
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
quit
.endc
.end
