#!/usr/bin/env python3
"""Post script of the `channel` bench: the SPICE pulse against the FFT of the analytic SDD21.

benches/channel.sp writes channel_pulse.txt into its run folder ($SIGNOFF_DIR): wrdata columns
time, EMF, time, far-end differential voltage, on the simulator's time points. This script takes
the deck's own EMF (piecewise linear, so linear interpolation onto a uniform grid reproduces it),
multiplies its FFT by SDD21(f)/2 from the RLGC equations of channel/stripline.py (not the
netlist; the source and the load are 100 ohm differential, so V(far end) = EMF x SDD21/2), and
compares the result with the SPICE waveform on the same time axis, with no shift fitted.

Prints:
  pulse_error_pct          largest |SPICE - analytic| over the simulated window, in % of the
                           analytic pulse peak
  pulse_peak_analytic_mv   analytic pulse peak
  pulse_peak_time_ns       time of the analytic peak (source 50 % point at 137.5 ps)
  pulse_peak_shift_ps      SPICE peak time minus analytic peak time (reported, not fitted)
Exits non-zero if the waveform file is missing, unreadable or not a whole transient.
"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import stripline  # noqa: E402  (the analytic RLGC model)

DT = 1e-12          # FFT grid step
NFFT = 1 << 17      # 131 ns window: the pulse tail has died out long before it wraps around
T_MIN = 25e-9       # the deck must have simulated at least this long


def fail(msg):
    print(f"pulse_check: {msg}", file=sys.stderr)
    sys.exit(1)


def main():
    run = os.environ.get("SIGNOFF_DIR")
    if not run:
        fail("SIGNOFF_DIR is not set")
    path = Path(run) / "channel_pulse.txt"
    if not path.is_file():
        fail(f"{path} is missing: the transient did not run")
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as exc:
        fail(f"{path} is unreadable: {exc}")
    if data.shape[1] != 4 or data.shape[0] < 100 or not np.all(np.isfinite(data)):
        fail(f"{path}: expected 4 finite columns (t emf t vout), got shape {data.shape}")
    t, emf, vout = data[:, 0], data[:, 1], data[:, 3]
    if np.any(np.diff(t) < 0) or t[-1] < T_MIN:
        fail(f"{path}: time axis going back or shorter than {T_MIN * 1e9:g} ns (ends {t[-1]:g} s)")
    keep = np.append(np.diff(t) > 0, True)     # a breakpoint can repeat a time point
    t, emf, vout = t[keep], emf[keep], vout[keep]
    if np.max(np.abs(emf)) < 0.1:
        fail(f"{path}: the source EMF is missing (peak {np.max(np.abs(emf)):g} V)")

    grid = np.arange(NFFT) * DT
    x = np.interp(grid, t, emf, right=0.0)
    f = np.fft.rfftfreq(NFFT, DT)
    y = np.fft.irfft(np.fft.rfft(x) * stripline.sdd21(f) / 2, NFFT)

    ya = np.interp(t, grid, y)                 # analytic pulse on the simulator's time points
    peak = y.max()
    err = np.max(np.abs(vout - ya)) / peak * 100
    t_pk = grid[np.argmax(y)]
    t_pk_spice = t[np.argmax(vout)]
    print(f"pulse_error_pct = {err:.3f}")
    print(f"pulse_peak_analytic_mv = {peak * 1e3:.2f}")
    print(f"pulse_peak_time_ns = {t_pk * 1e9:.4f}")
    print(f"pulse_peak_shift_ps = {(t_pk_spice - t_pk) * 1e12:.1f}")


if __name__ == "__main__":
    main()
