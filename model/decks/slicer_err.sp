* slicer_err: one step of the error slicer's threshold bisections under the lane's drive, at ladder
* codes lo and hi (doc/notes/fit-err-lane-drive.md). From fit.py: vcm, rout (chain_ac.sp), tc
* (clock.sp), elo, ehi (ladder differences), erplo, ernlo, erphi, ernhi, rlad, clad (ladder.sp),
* xalo .. xdlo, xahi .. xdhi (the four test levels of each code).

* op: gmin stepping fails on the latches, source stepping at once (doc/notes/fit-op-stepping.md)
.options gminsteps=0
Vdd vdd 0 {vdd}
* the bench's clocks behind 50 ohm, ckp's EMF at mid-swing at 1, 2, ... ns (benches/lane.py)
Vckp ckpe 0 pulse(0 {vdd} 0.96875n 62.5p 62.5p 437.5p 1n)
Vckn ckne 0 pulse({vdd} 0 0.96875n 62.5p 62.5p 437.5p 1n)
Vcm cm 0 {vcm}

* the lane's slicer corner at one ladder code
* data: NRZ at 2 GBd centred tc after each ckp edge (slicer E's instant), 60 ps ramps, ones at the
* code's own level a and zeros at -a, as the dLev loop leaves them. Four test ones: xa (edge 4)
* after a zero and xb (edge 7) after a one, the error slicer's last decision 0; xc (edge 9) after a
* zero and xd (edge 11) after a one, its last decision 1. Ones before them at 1.05 a and 0.95 a
.subckt fit_elane ckpe ckne cm q vdd a=0.06 xa=0.06 xb=0.06 xc=0.06 xd=0.06 tc=80p rout=300
+ vrp=0.85 vrn=0.85 rlad=10k clad=600f
Vd d 0 pwl(0 {-a} {tc+0.72n} {-a} {tc+0.78n} {1.05*a} {tc+1.22n} {1.05*a} {tc+1.28n} {-a}
+ {tc+1.72n} {-a} {tc+1.78n} {0.95*a} {tc+2.22n} {0.95*a} {tc+2.28n} {a} {tc+2.72n} {a}
+ {tc+2.78n} {-a} {tc+3.72n} {-a} {tc+3.78n} {xa} {tc+4.22n} {xa} {tc+4.28n} {a}
+ {tc+4.72n} {a} {tc+4.78n} {1.05*a} {tc+5.22n} {1.05*a} {tc+5.28n} {-a} {tc+6.22n} {-a}
+ {tc+6.28n} {a} {tc+6.72n} {a} {tc+6.78n} {xb} {tc+7.22n} {xb} {tc+7.28n} {-a}
+ {tc+7.72n} {-a} {tc+7.78n} {1.05*a} {tc+8.22n} {1.05*a} {tc+8.28n} {-a} {tc+8.72n} {-a}
+ {tc+8.78n} {xc} {tc+9.22n} {xc} {tc+9.28n} {a} {tc+9.72n} {a} {tc+9.78n} {1.05*a}
+ {tc+10.72n} {1.05*a} {tc+10.78n} {xd} {tc+11.22n} {xd} {tc+11.28n} {-a})
Ep sp cm d 0 0.5
En sn cm d 0 -0.5
* the CTLE's output impedance, 100 um of wire, slicer O's preamp (its input only)
Rp sp inp {rout}
Rn sn inn {rout}
Cwp inp 0 20f
Cwn inn 0 20f
Cop inp 0 11f
Con inn 0 11f
* clkbuf with the lane's clock wires and demux taps; div4 on ck180 left out (a chain a phase: ck0's
* edge moves under 0.01 ps without it, at two thirds of the run's time)
Rckp ckpe ckp 50
Rckn ckne ckn 50
Xckb ckp ckn ck0 ck180 ck0d ck180d vdd 0 clkbuf
Cw0 ck0 0 24f
Cw1 ck180 0 32f
Cw2 ck0d 0 30f
Cw3 ck180d 0 30f
Cdm0 ck0d 0 4f
Cdm180 ck180d 0 8f
* slicer E behind its preamp at trim code 16, on ck0 with the error slicer
Vt4 t4 0 {vdd}
Ipe vdd ibe 20u
Xpae inp inn pep pen tpe tne ibe vdd 0 preamp
Cwep pep 0 2f
Cwen pen 0 2f
Xsle pep pen ck0 0 0 0 0 0 t4 tpe tne qe qeb vdd 0 slicer
Cwqe qe 0 12f
* the error slicer's data preamp
Ipr vdd ibr 20u
Xpar inp inn prp prn inp inn ibr vdd 0 preamp
Cwrp prp 0 2f
Cwrn prn 0 2f
* the ladder's Thevenin copy (its decoupling and wire in clad) through the fourth preamp
Vrp rp0 0 {vrp}
Vrn rn0 0 {vrn}
Rrp rp0 refp {rlad}
Rrn rn0 refn {rlad}
Crp refp 0 {clad}
Crn refn 0 {clad}
Ipl vdd ibl 20u
Xpal refp refn plp pln refp refn ibl vdd 0 preamp
Cwlp plp 0 2f
Cwln pln 0 2f
Xsler prp prn plp pln ck0 q qb vdd 0 slicer_err
Cwq q 0 12f
.ends fit_elane

Xlo ckpe ckne cm qlo vdd fit_elane a={elo} xa={xalo} xb={xblo} xc={xclo} xd={xdlo} tc={tc} rout={rout} vrp={erplo}
+ vrn={ernlo} rlad={rlad} clad={clad}
Xhi ckpe ckne cm qhi vdd fit_elane a={ehi} xa={xahi} xb={xbhi} xc={xchi} xd={xdhi} tc={tc} rout={rout} vrp={erphi}
+ vrn={ernhi} rlad={rlad} clad={clad}

.control
save v(qlo) v(qhi)
* each test's decision read 850 ps after its edge, before the next one
tran 5p 11.9n 0 10p
meas tran qalo find v(qlo) at=4.85n
meas tran qblo find v(qlo) at=7.85n
meas tran qclo find v(qlo) at=9.85n
meas tran qdlo find v(qlo) at=11.85n
meas tran qahi find v(qhi) at=4.85n
meas tran qbhi find v(qhi) at=7.85n
meas tran qchi find v(qhi) at=9.85n
meas tran qdhi find v(qhi) at=11.85n
let tend = time[length(time) - 1]
echo "tend = $&tend"
echo "qa0 = $&qalo"
echo "qb0 = $&qblo"
echo "qc0 = $&qclo"
echo "qd0 = $&qdlo"
echo "qa1 = $&qahi"
echo "qb1 = $&qbhi"
echo "qc1 = $&qchi"
echo "qd1 = $&qdhi"
quit
.endc
.end
