# Fit: the error slicer's threshold follows the impedance that drives it

Seen (tt): slicer_err with ref_ladder at codes 10 and 40 gave 69 / 285 mV (mean after a forced 1
and a forced 0) driven through 304 ohm a side (the CTLE's output impedance) with 20 fF of wire:
7.22 mV a code against the ladder's 6.0. With ideal sources on the data input and the ladder's
Thevenin copy on the references: 59.5 / 237.8 mV (5.94 mV a code). With 44 fF (the wire and the
other two slicers' input, 2 x 12 fF) behind the resistor: 6.82 mV a code. The difference after a
forced 1 and after a forced 0 is 7 to 11 mV at 304 ohm.

Cause: kickback. The data pair's gates are kicked at the clock edge and the resistor lets the
input node move within the decision; the references sit on 635 fF and hardly move. The input sees
less than the source's difference, so the threshold reads high.

Kept: the table takes the bench the interface names (a resistor of the CTLE's output impedance and
20 fF of wire), 7.2 mV a code at tt and 7.0 at ss_cold. In the lane the node also carries the
CTLE's own drain capacitance and the other two slicers, which lie between these cases; the dLev
loop absorbs a scale error of this size. The data slicer's threshold moves 3 mV with the same
change (-54.4 mV ideal, -51.1 mV at 304 ohm, code 0).

Since D2 the table reads slicer_err under the lane's drive, not behind a bench source
(doc/notes/fit-err-lane-drive.md).
