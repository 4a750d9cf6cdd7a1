# trim: Icarus under d_cosim runs once per ngspice run

**Failure.** The trim bench first ran the RTL's offset_cal through d_cosim (Icarus, ivlng) in
one transient, then found the offsets by bisection in short transients after alterparam and
reset. The first transient calibrated correctly; the next printed "This VVP simulation has
already run and can not be reused" and "mismatched XSPICE/co-simulator input counts: 5/0", and
then ngspice hung (0 % CPU) in the following transient. libvvp keeps one simulation per
process, and a reset circuit cannot start it again.

**Fix.** One transient does everything: benches/trim_cosim.sv holds both offset_cal instances
and a small sequencer that also does the offset bisections (one decision a step, the DC input
vx from an 8-bit code through dac_bridges) and steps the boost code. The deck reads vx, the codes
and the flags at fixed times. A behavioural run (threshold sources in place of the slicers,
offsets -8.95 and +22.15 mV) read -8.5 and +22.5 mV before and -0.5 and -1.5 mV after, as
expected at 1 mV resolution; it also showed the schedule one cycle later than counted from the
reset (the sequencer sees its first edge at k = 5), so each result is read 0.5 ns after the
edge that sets it.

**Cost.** 100 ns of CTLE, three slicers and the sequencer, one transient a sample.
