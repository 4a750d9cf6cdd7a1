#!/usr/bin/env python3
"""Eye diagram at the data-slicer inputs from one lane run (lane.dat and lane.json in its folder).

The differential slicer-input voltage is folded over 2 UI around each sampling instant of the
compared bits (bench clock edge + t_d), beside the lane bench's eye-height scan at +-300 ps (design
review R3). `make eye-plot CORNER=tt` draws it after `make lane CORNER=tt`.
"""
import json
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

UI = 0.5e-9


def main():
    d, out = sys.argv[1], sys.argv[2]
    meta = json.load(open(os.path.join(d, "lane.json")))
    a = np.loadtxt(os.path.join(d, "lane.dat"))
    t, vd = a[:, 0], (a[:, 1] - a[:, 3]) * 1e3
    scan = json.load(open(os.path.join(d, "eye_scan.json")))
    t0 = 1.0e-9 + meta["t_lat"] + 10 * UI
    inst0 = meta["tphase"] + meta["td"]
    fig, (ax, bx) = plt.subplots(1, 2, figsize=(9, 3.6), gridspec_kw=dict(width_ratios=[2, 1]))
    tg = np.linspace(-UI, UI, 201)
    k = int(np.ceil((t0 - inst0) / UI))
    while inst0 + k * UI + UI < t[-1]:
        c = inst0 + k * UI
        ax.plot(tg * 1e12, np.interp(c + tg, t, vd), color="tab:blue", lw=0.4, alpha=0.5)
        k += 1
    ax.axvline(0, color="k", lw=0.8)
    ax.set_xlabel("time from the sampling instant (ps)")
    ax.set_ylabel("slicer input, differential (mV)")
    ax.set_title(f"fujara-rx lane eye at {meta.get('corner', '?')}")
    ax.grid(alpha=0.3)
    bx.plot(scan["offsets_ps"], scan["eye_mv"], "o-", ms=3)
    bx.axvline(0, color="k", lw=0.8)
    bx.set_ylim(bottom=0)
    bx.set_xlabel("sampling offset (ps)")
    bx.set_ylabel("eye height (mV)")
    bx.set_title("eye height around the instant")
    bx.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out, dpi=64)


if __name__ == "__main__":
    main()
