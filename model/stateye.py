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
from eye_rule import prbs7  # noqa: E402  (the lane bench's sequence)

NSUB = 64                    # AMI samples a UI (the model's own step)
FINE = 4                     # waveform interpolated to UI/256 for the jitter and the bathtub
EDGE = 60e-12 / 0.8          # 60 ps 10-90 %: a 75 ps linear ramp
EMF = 0.8                    # +-0.8 V differential EMF (1.6 Vppd)
TX_MID = EDGE / 2            # the TX bit's first 50 % point on the pulse's time axis (the lane's T0)
LOG_BER = np.log(1e-12)
# worst residual offset of a data slicer after trim: the specification's bound (row trim_offset_after),
# which the trim bench holds over its 30 mismatch samples. The model's slicers carry no mismatch and
# this bench shares no result with the trim bench, so the bound is what a passing sign-off admits
RESIDUAL_MV = 12.0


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


def ami_impulse(ami_path, boost, ui, dt, h_chan):
    """AMI_Init on the channel impulse: rx_fe, the CTLE at `boost` and the preamp (V per sample, step dt)."""
    from pyibisami.ami.configurator import AMIParamConfigurator
    from pyibisami.ami.model import AMIModel
    cfg = AMIParamConfigurator(open(ami_path).read())
    cfg.set_param_val(["Model_Specific", "boost"], boost)
    init = cfg.get_init(ui, dt, h_chan / dt, ami_params=cfg.input_ami_params)  # pyibis-ami: V/s
    model = AMIModel(LIB_PATH)
    model.initialize(init)
    msg = model.msg.decode() if model.msg else ""
    if not msg.startswith("fujara_rx: rx_fe"):
        fail(f"AMI_Init failed: {msg}")
    return np.array(model.initOut) * dt


def ami_pulse(params, codes, out_dir):
    """One bench TX bit (EMF 0.8 V, 75 ps ramps from t = 0) through AMI_Init at the codes: the slicer
    input against t = k * dt, with the bit's first 50 % point at TX_MID. Returns (pulse, dt, ui)."""
    t = read_table(params)
    ui = float(t["ui_ps"][0]) * 1e-12
    dt = ui / NSUB
    h = np.array([float(x) for x in t["chan_impulse"]])
    # the AMI impulse runs on until the slowest pole (the AC coupling) has rung down: 10 time constants
    tail = 10 / (2 * np.pi * slowest_pole_hz(t))
    n = int(np.ceil((len(h) * float(t["chan_dt_ps"][0]) * 1e-12 + tail) / dt))
    n = min(n, 1 << 20)
    h_chan = resample(h, float(t["chan_dt_ps"][0]) * 1e-12, dt, n)
    ami_path = write_ami(params, os.path.join(out_dir, "fujara_rx.ami"), **codes)
    imp = ami_impulse(ami_path, codes["boost"], ui, dt, h_chan)
    tk = np.arange(int(np.ceil((ui + EDGE) / dt)) + 1) * dt
    tx = EMF * np.clip(np.minimum(tk, ui + EDGE - tk) / EDGE, 0, 1)
    return np.convolve(imp, tx), dt, ui


def periodic_wave(pulse, a):
    """PRBS7 repeated: y(t) = sum_k a_k p(t - k UI) on one 127-UI period (pulse folded onto it),
    at UI / (NSUB FINE); index i is the pulse's own time i dt / FINE for bit 0"""
    n = len(a) * NSUB
    P = np.zeros(n)
    np.add.at(P, np.arange(len(pulse)) % n, pulse)
    u = np.zeros(n)
    u[::NSUB] = a
    y = np.fft.irfft(np.fft.rfft(u) * np.fft.rfft(P), n)
    yf = np.fft.irfft(np.fft.rfft(y), n * FINE) * FINE   # band-limited interpolation
    return yf


def pulse_peak(pulse, dt):
    """time of the pulse's largest, a parabola through the three largest samples"""
    i = int(np.argmax(pulse))
    y0, y1, y2 = pulse[i - 1], pulse[i], pulse[i + 1]
    den = y0 - 2 * y1 + y2
    return (i + (0.5 * (y0 - y2) / den if den != 0 else 0.0)) * dt


def levels(yf, a, phases, sigma_j, step):
    """each bit's level y_n(phase + delta) on a grid of Gaussian jitter delta: (phase, bit, delta),
    and the log weights of the deltas"""
    nj = int(np.ceil(6 * sigma_j / step)) if sigma_j > 0 else 0
    d = np.arange(-nj, nj + 1)
    w = np.exp(-0.5 * (d * step / sigma_j) ** 2) if nj else np.ones(1)
    idx = (np.arange(len(a))[None, :, None] * NSUB * FINE + phases[:, None, None] + d[None, None, :]) % len(yf)
    return yf[idx], np.log(w / w.sum())


def eye_at(yf, a, i):
    """noiseless PRBS7 eye at phase index i: the smallest one less the largest zero (V)"""
    y = yf[(np.arange(len(a)) * NSUB * FINE + i) % len(yf)]
    return y[a > 0].min() - y[a < 0].max()


def log_miss(y, a, lw, v, sigma_n):
    """log P(decide 0 | one) and log P(decide 1 | zero) with threshold v (one a phase), noise sigma_n"""
    vv = v[:, None, None]
    l1 = log_ndtr((vv - y[:, a > 0, :]) / sigma_n) + lw
    l0 = log_ndtr((y[:, a < 0, :] - vv) / sigma_n) + lw
    mean = lambda x: logsumexp(x.reshape(len(x), -1), axis=1) - np.log(x.shape[1])  # noqa: E731
    return mean(l1), mean(l0)


def vertical(y, a, lw, sigma_n, lo, hi):
    """Thresholds at 1e-12, one pair a phase: v_hi, where a one is misread with probability 1e-12,
    and v_lo, the same for a zero; between them both stay below 1e-12."""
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
    return v_hi, v_lo


def worse_miss(y, a, lw, v, sigma_n):
    """log of the larger of P(0 | one) and P(1 | zero), the criterion of both margins"""
    l1, l0 = log_miss(y, a, lw, v, sigma_n)
    return np.maximum(l1, l0)


def half_openings(ok, c):
    """phases (indices) from c to the last passing phase on each side; (0, 0) when c fails"""
    if not ok[c]:
        return 0, 0
    lo = c
    while lo > 0 and ok[lo - 1]:
        lo -= 1
    hi = c
    while hi < len(ok) - 1 and ok[hi + 1]:
        hi += 1
    return c - lo, hi - c


def main():
    ap = argparse.ArgumentParser(description="statistical eye of the fujara-rx model through AMI_Init")
    ap.add_argument("--params", required=True)
    ap.add_argument("--boost", type=int, required=True)
    ap.add_argument("--dlev", type=int, default=0)
    ap.add_argument("--trim-e", type=int, required=True, help="trained trim code of slicer E")
    ap.add_argument("--trim-o", type=int, required=True, help="trained trim code of slicer O")
    ap.add_argument("--out", required=True)
    args = ap.parse_args()
    if not os.path.exists(LIB_PATH):
        fail(f"{LIB_PATH} is missing: run `make -C model` first")
    if not 0 <= args.boost <= 7:
        fail(f"boost {args.boost} is not a code 0..7")
    for k in ("trim_e", "trim_o"):
        if not 0 <= getattr(args, k) <= 31:
            fail(f"{k} {getattr(args, k)} is not a code 0..31")
    os.makedirs(args.out, exist_ok=True)
    try:
        with Model(args.params, 1) as m:   # the C API reads and checks the table
            noise_mv = m.get(f"noise_mv[{args.boost}]")
            jitter_ps = m.get("jitter_ps")
            best_phase_eye = m.eye_mv(args.boost)
            # the trained thresholds: slicer_thr0 plus the fitted signed weights of the set trim bits
            thr = np.array([m.threshold_mv("e", args.trim_e), m.threshold_mv("o", args.trim_o)]) * 1e-3
    except ValueError as e:
        fail(str(e))
    corner = read_table(args.params).get("corner", ["?"])[0]
    codes = dict(boost=args.boost, dlev=args.dlev, trim_e=args.trim_e, trim_o=args.trim_o)
    pulse, dt, ui = ami_pulse(args.params, codes, args.out)
    step = dt / FINE
    a = 2 * prbs7(127) - 1
    yf = periodic_wave(pulse, a)

    # the sampling instant by the lane's rule (model/eye_rule.py, which benches/lane.py uses) on this pulse
    from eye_rule import eye_centre
    tp = np.arange(len(pulse)) * dt
    t_pk = pulse_peak(pulse, dt)
    t_c = eye_centre(tp, pulse, t_pk, ui)
    if t_c is None:
        fail("the model's pulse gives a closed linear eye at every phase")
    ic = int(round(t_c / step))
    span = NSUB * FINE
    phases = np.arange(ic - span, ic + span + 1)              # +-1 UI around the instant
    c = span                                                  # the instant among them

    sigma_n = max(noise_mv * 1e-3, 1e-9)
    sigma_j = jitter_ps * 1e-12
    y, lw = levels(yf, a, phases, sigma_j, step)
    top = np.abs(yf).max()
    v_hi, v_lo = vertical(y[c:c + 1], a, lw, sigma_n, -1.5 * top, 1.5 * top)
    v_hi, v_lo = v_hi[0], v_lo[0]
    half = np.minimum(v_hi - thr, thr - v_lo)                 # about each slicer's trained threshold
    vmargin = half.min() - RESIDUAL_MV * 1e-3
    hm, tubs = [], []
    for th in thr:
        tubs.append(worse_miss(y, a, lw, np.full(len(phases), th), sigma_n))
        hm.append(half_openings(tubs[-1] <= LOG_BER, c))
    hmargin = min(min(h) for h in hm) * step / ui

    # the earlier figures, kept for comparison and judged by no row: the whole 1e-12 opening with a
    # free threshold at the best phase, and the whole width at 0 V about that phase
    centre = np.arange(span // 2, 3 * span // 2, 2)
    vh, vl = vertical(y[centre], a, lw, sigma_n, -1.5 * top, 1.5 * top)
    ob = int(centre[np.argmax(vh - vl)])
    l1, l0 = log_miss(y, a, lw, np.zeros(len(phases)), sigma_n)
    lber = np.logaddexp(l1 + np.log(64 / 127), l0 + np.log(63 / 127))
    w = half_openings(lber <= LOG_BER, ob)
    width = (w[0] + w[1] + 1) * step / ui if lber[ob] <= LOG_BER else 0.0
    eye_best = max(eye_at(yf, a, i) for i in phases[span // 2:3 * span // 2])

    print(f"eye_boost = {args.boost}")
    print(f"model_eye_mv = {eye_at(yf, a, ic) * 1e3:.2f}")
    print(f"model_instant_ps = {(ic * step - TX_MID) * 1e12:.1f}")
    print(f"model_peak_ps = {(t_pk - TX_MID) * 1e12:.1f}")
    print(f"vmargin_1e12_mv = {vmargin * 1e3:.2f}")
    print(f"hmargin_1e12_ui = {hmargin:.4f}")
    print(f"noise_mv = {noise_mv:.4g}")
    print(f"jitter_ps = {jitter_ps:.4g}")
    print(f"threshold_e_model_mv = {thr[0] * 1e3:.2f}")
    print(f"threshold_o_model_mv = {thr[1] * 1e3:.2f}")
    print(f"residual_offset_mv = {RESIDUAL_MV:g}")
    print(f"v1e12_hi_mv = {v_hi * 1e3:.2f}")
    print(f"v1e12_lo_mv = {v_lo * 1e3:.2f}")
    print(f"vhalf_1e12_mv = {half.min() * 1e3:.2f}")
    for s, h in zip("eo", hm):
        print(f"hhalf_{s}_early_ui = {h[0] * step / ui:.4f}")
        print(f"hhalf_{s}_late_ui = {h[1] * step / ui:.4f}")
    print(f"ami_eye_mv = {eye_best * 1e3:.2f}")
    print(f"best_phase_eye_mv = {best_phase_eye:.2f}")
    print(f"vopen_best_phase_1e12_mv = {(vh - vl).max() * 1e3:.2f}")
    print(f"hwidth_1e12_ui = {width:.4f}")
    plot(os.path.join(args.out, "stateye.png"), yf, a, phases, c, step, ui, sigma_n, sigma_j, thr,
         v_hi, v_lo, vmargin, hm, tubs, corner, codes, noise_mv, jitter_ps)


def plot(path, yf, a, phases, c, step, ui, sigma_n, sigma_j, thr, v_hi, v_lo, vmargin, hm, tubs, corner,
         codes, noise_mv, jitter_ps):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    sub = phases[::8]
    y, lw = levels(yf, a, sub, sigma_j, step)
    top = np.abs(y).max() * 1.15
    vs = np.linspace(-top, top, 121)
    m = np.empty((len(vs), len(sub)))
    for i, v in enumerate(vs):
        m[i] = worse_miss(y, a, lw, np.full(len(sub), v), sigma_n) / np.log(10)
    x = (sub - phases[c]) * step / ui
    fig, (ax1, ax2) = plt.subplots(1, 2, figsize=(8.6, 3.6), dpi=100)
    cs = ax1.contourf(x, vs * 1e3, np.clip(m, -16, 0), levels=np.arange(-16, 0.5, 1), cmap="viridis")
    ax1.contour(x, vs * 1e3, m, levels=[-12], colors="w", linewidths=1)
    fig.colorbar(cs, ax=ax1, label="log10 BER, worse of ones and zeros")
    ax1.axvline(0, color="r", lw=0.8)
    for th in thr:
        ax1.axhline(th * 1e3, color="r", lw=0.6, ls="--")
    # trained thresholds widened by the residual offset; the margin is what is left to the contour
    ax1.axhspan((thr.min() - RESIDUAL_MV * 1e-3) * 1e3, (thr.max() + RESIDUAL_MV * 1e-3) * 1e3,
                color="r", alpha=0.3, lw=0)
    ax1.plot([0, 0], [v_lo * 1e3, v_hi * 1e3], "w_", ms=14, mew=2)
    ax1.set_xlabel("phase from the sampling instant (UI)")
    ax1.set_ylabel("threshold at slicer input (mV)")
    ax1.set_title(f"boost {codes['boost']}: margin {vmargin * 1e3:.0f} mV at 1e-12\n"
                  f"(trained threshold, less {RESIDUAL_MV:g} mV residual offset)", fontsize=8)
    ax2.axvline(0, color="r", lw=0.8)
    for th, h, lb, s, ls in zip(thr, hm, tubs, "EO", ("-", "--")):
        ax2.plot((phases - phases[c]) * step / ui, np.maximum(lb / np.log(10), -20), ls=ls,
                 label=f"slicer {s} at {th * 1e3:.1f} mV")
        ax2.plot([-h[0] * step / ui, h[1] * step / ui], [-12, -12], "k|", ms=8)
    ax2.axhline(-12, color="k", lw=0.6, ls=":")
    ax2.set_xlabel("phase from the sampling instant (UI)")
    ax2.set_ylabel("log10 BER at the trained threshold")
    ax2.legend(fontsize=7, loc="lower left")
    ax2.set_title(f"noise {noise_mv:.2g} mV rms, jitter {jitter_ps:.2g} ps rms", fontsize=8)
    fig.suptitle(f"signoff sim signoff/fujara_rx.toml model --corner {corner} (make eye CORNER={corner})",
                 fontsize=8)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


if __name__ == "__main__":
    main()
