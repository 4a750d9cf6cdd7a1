# Lane: fixed codes until the logic trains the lane

The lane bench runs with fixed codes (benches/lane.py, BOOST, DLEV, TRIM_E, TRIM_O) until the
SS-LMS and offset-calibration logic find them. Each was chosen at tt from the pulse response of
rx_fe and ctle in transistors through the channel and pads (the slicers, demultiplexers, clocks and
bias were the behavioural stand-ins of behav/ at the time, which do not load the CTLE differently
from the 3 x 12 fF assumed in its bench):

    benches/lane.py --sweep-boost, with the environment signoff gives the lane bench at tt
    (SIGNOFF_HEADER with mos_tt, res_typ, cap_typ, 27 C, vdd 1.2 V), run 2026-12-20

| boost code | linear PRBS7 eye (mV) | h0 (mV) | pad-to-slicer gain at 1 GHz (dB) |
|---|---|---|---|
| 0 | 37.3 | 205.5 | 2.03 |
| 1 | 76.5 | 181.0 | 1.68 |
| 2 | 109.3 | 162.5 | 1.51 |
| 3 | 137.3 | 147.9 | 1.46 |
| 4 | 161.1 | 136.3 | 1.50 |
| 5 | 181.2 | 126.8 | 1.58 |
| 6 | 177.2 | 119.6 | 1.71 |
| 7 | 163.4 | 102.8 | 1.86 |

BOOST = 5: the largest eye. DLEV = 21: the mean "1" level at code 5 (126.8 mV) over the ladder's
6 mV step, so the error slicer splits the ones about evenly. Trims stay at 16 (about zero offset).

## Failure met on the way
The first sweep gave eyes of -8 V at some codes: the .ac and the transient ran in one ngspice
run, and the transient after the .ac started from a disturbed state (the slicer inputs swung
+-500 mV before any data arrived). Cause: ngspice's state after an .ac with these OSDI devices. Fix:
the .ac runs in a deck of its own; the transient deck has no .ac.
