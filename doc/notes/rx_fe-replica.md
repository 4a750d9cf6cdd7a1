# rx_fe: the M1 gate replica had no headroom at ss

**Failure.** First cut: a PMOS mirror (MP1) fed a diode replica of M1 (M1R) sitting on RX, so
nrg = x + VGS(M1). At ss (1.14 V, 105 C) the input sink MCS needs x >= 0.29 V (vdss 0.24 V), so
nrg = 0.29 + 0.62 = 0.92 V. That leaves MP1 0.22 V against its own vdss of 0.19 V: 33 mV of
headroom (row 50 mV). Lower-density PMOS did not help: PSP's vdss stays at 0.18-0.19 V at 105 C.
Feeding M1R from vdd through a resistor alone fixed the headroom, but x then followed
(vdd - VGS): 0.27 V at ss_cold to 0.41 V at ff, and the 125:1 MCS copy spread to 16.7 mA at ff.

**Fix.** MP1 now sources its 60 uA straight into RX (its drain sits at ~0.3 V, 0.66 V of margin),
and a small M1R diode fed from vdd through RTOP (3-7 uA) lifts nrg by one VGS. nxr = (I(MP1) +
I(RTOP)) x RX stays at 0.30 V over the corners, because the PMOS copy rises where rppd falls.
x = 0.287 (ss_cold) .. 0.339 V (ff).
