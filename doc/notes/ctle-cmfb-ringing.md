# ctle: CMFB loop rang after a supply step

Cause: with 0.5 pF from the OTA output to vss, the loop crossed over near 500 MHz
(gm_ota x N gm_pc RL / C) while the tail-gate node (1/gm_MD against about 2 pF of L 0.5 tail
gates) had its pole near 95 MHz. A 30 mV vdd step moved the output CM down 28 mV (the vss-
referenced cap held MPC's gate while its source rose) and it rang at about 125 MHz for 10 ns.

Fix: 2 pF MIM from the OTA output to vdd (dominant pole; a vdd step no longer changes MPC's
vsg), tails at L 0.35 with less gate area, and 1/8 of the tail current in MD. Crossover is now
25 MHz (stage 1) and 75 MHz (stage 2) against a 220-270 MHz tail-gate pole; the same step
settles without overshoot at tt, ss, ss_cold and ff (scratch transient).
