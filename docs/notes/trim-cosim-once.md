# trim: Icarus under d_cosim runs once per ngspice run

**Failure.** The trim bench first ran the RTL's offset_cal through d_cosim (Icarus, ivlng) in
one transient, then found the offsets by bisection in short transients after alterparam and
reset. The first transient calibrated correctly; the next printed "This VVP simulation has
already run and can not be reused" and "mismatched XSPICE/co-simulator input counts: 5/0", and
then ngspice hung (0 % CPU) in the following transient. libvvp keeps one simulation per
process, and a reset circuit cannot start it again.

**Fix.** One transient does everything: benches/trim_cosim.sv holds both offset_cal instances
and a small sequencer that also does the offset bisections (the DC input vx from an 8-bit code
through dac_bridges) and steps the boost code. Its schedule, in ck0 cycles: 2 idle; bisection at
trim 16, boost 0; offset_cal at boost 0; bisection at its codes; boost 7 and 8 cycles; offset_cal
at boost 7; bisection at its codes; then everything holds. Each result shows on vx for 2 cycles. The deck reads vx, the codes
and the flags at fixed times. A behavioural run (threshold sources in place of the slicers,
offsets -8.95 and +22.15 mV) read -8.5 and +22.5 mV before and -0.5 and -1.5 mV after, as
expected at 1 mV resolution; it also showed the schedule one cycle later than counted from the
reset (the sequencer sees its first edge at k = 5), so each result is read 0.5 ns after the
edge that sets it.

**Cost.** 126 ns of CTLE, three slicers and the sequencer in one transient: about 190 CPU s a
sample at tt (30 samples: 5695 CPU s, `signoff sim signoff/fujara_rx.toml trim --corner tt
--samples 30 -j 2`), against the plan's 60 s. About 77 accepted time points a ns at 20 ms each
(two clock phases, about 450 PSP devices); the bisections are 60 of the 126 ns. Open.

**Seen in the 30 samples.** The slicer leans on its last decision (memory_mv in slicer_tr, about
3 mV at tt): around its threshold there is a band of inputs where it alternates 1 and 0, i.e.
decides 1 and 0 equally often, which is the offset's definition. A bisection step that sees a
one and a zero at its test value stops there, so the offsets come out on the search's own grid
(0, 4, 8, ... mV at the step where the band is met) and lie within half the band of its centre.
The RTL's SAR with N = 1 meets the same band, so after trim a slicer sits within about one LSB
plus half the band of zero: in the 30 samples at tt every offset after trim was -4 to 0 mV
(E and O, boost 0 and 7), before trim -24 to +28 mV (standard deviation 11.1 mV over the 60
slicers, on the search's grid).
