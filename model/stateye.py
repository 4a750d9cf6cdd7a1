#!/usr/bin/env python3
"""fujara-rx statistical eye at a BER of 1e-12, on AMI_Init's impulse through pyibis-ami's AMIModel."""
import argparse
import os
import sys

import numpy as np
from scipy.special import log_ndtr, logsumexp

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
from ami import write_ami  # noqa: E402
from fujara_model import LIB_PATH, Model  # noqa: E402

NSUB = 64                    # AMI samples a UI (the model's own step)
FINE = 4                     # waveform interpolated to UI/256 for the jitter and the bathtub
EDGE = 60e-12 / 0.8          # 60 ps 10-90 %: a 75 ps linear ramp
EMF = 0.8                    # +-0.8 V differential EMF (1.6 Vppd)
LOG_BER = np.log(1e-12)


def fail(msg):
    print(f"stateye: {msg}", file=sys.stderr)
    sys.exit(1)


def read_table(path):
    t = {}
    with open(path) as fh:
        for line in fh:
            line = line.split("#")[0].strip()
            if line:
                k, _, v = line.partition("=")
                t[k.strip()] = v.split()
    return t


def prbs7(n, state=0x7F):
    """x^7 + x^6 + 1, Fibonacci, state all ones: the lane bench's sequence."""
    out = []
    for _ in range(n):
        b = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | b) & 0x7F
        out.append(b)
    return np.array(out)


def resample(h, dt_in, dt_out, n_out):
    """impulse h*dt samples onto a new step through the step response (area kept; as lane.cpp)"""
    s = np.cumsum(h)
    tk = (np.arange(len(h)) + 0.5) * dt_in
    S = lambda t: np.interp(t, tk, s, left=0.0, right=s[-1])  # noqa: E731
    j = np.arange(n_out)
    return S((j + 0.5) * dt_out) - S((j - 0.5) * dt_out)


def slowest_pole_hz(t):
    ps = []
    for k, v in t.items():
        if k == "fe_p" or (k.startswith("ctle") and k.endswith("_p")):
            x = [float(a) for a in v]
            ps += [abs(complex(x[i], x[i + 1]).real) for i in range(0, len(x), 2)]
    return min(ps)


def ami_impulse(params, boost, ui, dt, h_chan, out_dir):
    """AMI_Init on the channel impulse: rx_fe and the CTLE at `boost` (V per sample, step dt)."""
    from pyibisami.ami.configurator import AMIParamConfigurator
    from pyibisami.ami.model import AMIModel
    ami_path = write_ami(params, os.path.join(out_dir, "fujara_rx.ami"), boost=boost)
    cfg = AMIParamConfigurator(open(ami_path).read())
    cfg.set_param_val(["Model_Specific", "boost"], boost)
    init = cfg.get_init(ui, dt, h_chan / dt, ami_params=cfg.input_ami_params)  # pyibis-ami: V/s
    model = AMIModel(LIB_PATH)
    model.initialize(init)
    msg = model.msg.decode() if model.msg else ""
    if not msg.startswith("fujara_rx: rx_fe"):
        fail(f"AMI_Init failed: {msg}")
    return np.array(model.initOut) * dt, msg


def periodic_wave(pulse, a):
    """PRBS7 repeated: y(t) = sum_k a_k p(t - k UI) on one 127-UI period (pulse folded onto it)."""
    n = len(a) * NSUB
    P = np.zeros(n)
    np.add.at(P, np.arange(len(pulse)) % n, pulse)
    u = np.zeros(n)
    u[::NSUB] = a
    y = np.fft.irfft(np.fft.rfft(u) * np.fft.rfft(P), n)
    yf = np.fft.irfft(np.fft.rfft(y), n * FINE) * FINE   # band-limited interpolation
    return yf


def levels(yf, a, phases, sigma_j, step):
    """each bit's level y_n(phase + delta) on a grid of Gaussian jitter delta: (phase, bit, delta),
    and the log weights of the deltas"""
    nj = int(np.ceil(6 * sigma_j / step)) if sigma_j > 0 else 0
    d = np.arange(-nj, nj + 1)
    w = np.exp(-0.5 * (d * step / sigma_j) ** 2) if nj else np.ones(1)
    idx = (np.arange(len(a))[None, :, None] * NSUB * FINE + phases[:, None, None] + d[None, None, :]) % len(yf)
    return yf[idx], np.log(w / w.sum())


def log_miss(y, a, lw, v, sigma_n):
    """log P(decide 0 | one) and log P(decide 1 | zero) with threshold v (one a phase), noise sigma_n"""
    vv = v[:, None, None]
    l1 = log_ndtr((vv - y[:, a > 0, :]) / sigma_n) + lw
    l0 = log_ndtr((y[:, a < 0, :] - vv) / sigma_n) + lw
    mean = lambda x: logsumexp(x.reshape(len(x), -1), axis=1) - np.log(x.shape[1])  # noqa: E731
    return mean(l1), mean(l0)


def vertical(y, a, lw, sigma_n, lo, hi):
    """Vertical opening at 1e-12 (V), one a phase: v_hi - v_lo, v_hi the threshold at which a one is
    misread with probability 1e-12 and v_lo the same for a zero, so the eye height less both tails
    (negative once the tails overlap)."""
    def solve(which, rises):
        a_, b_ = np.full(len(y), lo), np.full(len(y), hi)
        for _ in range(36):
            m = 0.5 * (a_ + b_)
            above = log_miss(y, a, lw, m, sigma_n)[which] > LOG_BER
            go_down = above if rises else ~above
            a_, b_ = np.where(go_down, a_, m), np.where(go_down, m, b_)
        return 0.5 * (a_ + b_)
    v_hi = solve(0, True)     # a one is misread more often as v rises
    v_lo = solve(1, False)    # a zero less often
    return v_hi - v_lo, v_hi, v_lo


def main():
    ap = argparse.ArgumentParser(description="statistical eye of the fujara-rx model through AMI_Init")
    ap.add_argument("--params", required=True)
    ap.add_argument("--boost", type=int, required=True)
    ap.add_argument("--out", required=True)
    args = ap.parse_args()
    if not os.path.exists(LIB_PATH):
        fail(f"{LIB_PATH} is missing: run `make -C model` first")
    if not 0 <= args.boost <= 7:
        fail(f"boost {args.boost} is not a code 0..7")
    os.makedirs(args.out, exist_ok=True)
    try:
        with Model(args.params, 1) as m:   # the C API reads and checks the table
            noise_mv = m.get(f"noise_mv[{args.boost}]")
            jitter_ps = m.get("jitter_ps")
            model_eye = m.eye_mv(args.boost)
    except ValueError as e:
        fail(str(e))
    t = read_table(args.params)
    ui = float(t["ui_ps"][0]) * 1e-12
    dt = ui / NSUB
    h = np.array([float(x) for x in t["chan_impulse"]])
    # the AMI impulse runs on until the slowest pole (the AC coupling) has rung down: 10 time constants
    tail = 10 / (2 * np.pi * slowest_pole_hz(t))
    n = int(np.ceil((len(h) * float(t["chan_dt_ps"][0]) * 1e-12 + tail) / dt))
    n = min(n, 1 << 20)
    h_chan = resample(h, float(t["chan_dt_ps"][0]) * 1e-12, dt, n)
    imp, _ = ami_impulse(args.params, args.boost, ui, dt, h_chan, args.out)

    tk = np.arange(int(np.ceil((ui + EDGE) / dt)) + 1) * dt   # one bit of the bench TX, 75 ps ramps
    tx = EMF * np.clip(np.minimum(tk, ui + EDGE - tk) / EDGE, 0, 1)
    pulse = np.convolve(imp, tx)
    a = 2 * prbs7(127) - 1
    yf = periodic_wave(pulse, a)
    step = dt / FINE
    ipk = int(np.argmax(pulse)) * FINE
    span = NSUB * FINE
    phases = np.arange(ipk - span, ipk + span)                # +-1 UI around the pulse peak

    # noiseless eye (as fujara_model_eye_mv): smallest one less largest zero, best phase
    y0, _ = levels(yf, a, phases, 0.0, step)
    eye = (y0[:, a > 0, 0].min(axis=1) - y0[:, a < 0, 0].max(axis=1))
    sigma_n = max(noise_mv * 1e-3, 1e-9)
    sigma_j = jitter_ps * 1e-12
    y, lw = levels(yf, a, phases, sigma_j, step)
    top = np.abs(yf).max()
    centre = np.arange(span // 2, 3 * span // 2, 2)          # +-UI/2, UI/128 apart
    vm, v_hi, v_lo = vertical(y[centre], a, lw, sigma_n, -1.5 * top, 1.5 * top)
    best = int(centre[np.argmax(vm)])
    vm = vm.max()
    # bathtub at the trimmed slicer's threshold (0 V differential)
    l1, l0 = log_miss(y, a, lw, np.zeros(len(phases)), sigma_n)
    lber = np.logaddexp(l1 + np.log(64 / 127), l0 + np.log(63 / 127))
    ok = lber <= LOG_BER
    if ok[best]:
        lo_i = best
        while lo_i > 0 and ok[lo_i - 1]:
            lo_i -= 1
        hi_i = best
        while hi_i < len(ok) - 1 and ok[hi_i + 1]:
            hi_i += 1
        hmargin = (hi_i - lo_i + 1) * step / ui
    else:
        hmargin = 0.0

    print(f"eye_boost = {args.boost}")
    print(f"vmargin_1e12_mv = {vm * 1e3:.2f}")
    print(f"hmargin_1e12_ui = {hmargin:.4f}")
    print(f"noise_mv = {noise_mv:.4g}")
    print(f"jitter_ps = {jitter_ps:.4g}")
    print(f"ami_eye_mv = {eye.max() * 1e3:.2f}")
    print(f"model_eye_mv = {model_eye:.2f}")
    plot(os.path.join(args.out, "stateye.png"), yf, a, phases, ipk, step, ui, sigma_n, sigma_j,
         lber, vm, args.boost, noise_mv, jitter_ps)


def plot(path, yf, a, phases, ipk, step, ui, sigma_n, sigma_j, lber, vm, boost, noise_mv, jitter_ps):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    sub = phases[::8]
    y, lw = levels(yf, a, sub, sigma_j, step)
    top = np.abs(y).max() * 1.15
    vs = np.linspace(-top, top, 121)
    m = np.empty((len(vs), len(sub)))
    for i, v in enumerate(vs):
        l1, l0 = log_miss(y, a, lw, np.full(len(sub), v), sigma_n)
        m[i] = np.logaddexp(l1 + np.log(64 / 127), l0 + np.log(63 / 127)) / np.log(10)
    x = (sub - ipk) * step / ui
    fig, (ax1, ax2) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)
    cs = ax1.contourf(x, vs * 1e3, np.clip(m, -16, 0), levels=np.arange(-16, 0.5, 1), cmap="viridis")
    ax1.contour(x, vs * 1e3, m, levels=[-12], colors="w", linewidths=1)
    fig.colorbar(cs, ax=ax1, label="log10 BER")
    ax1.set_xlabel("phase from pulse peak (UI)")
    ax1.set_ylabel("threshold at slicer input (mV)")
    ax1.set_title(f"code {boost}: {vm * 1e3:.0f} mV at 1e-12", fontsize=9)
    ax2.plot((phases - ipk) * step / ui, np.maximum(lber / np.log(10), -20))
    ax2.axhline(-12, color="k", lw=0.6, ls=":")
    ax2.set_xlabel("phase from pulse peak (UI)")
    ax2.set_ylabel("log10 BER at 0 mV")
    ax2.set_title(f"noise {noise_mv:.2g} mV rms, jitter {jitter_ps:.2g} ps rms", fontsize=9)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


if __name__ == "__main__":
    main()
