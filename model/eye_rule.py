"""The lane's sampling-instant rule on a pulse response, which the transistor lane and the model share."""
import numpy as np

UI = 0.5e-9                    # 2 GBd


def prbs7(n, state=0x7F):
    """PRBS7, x^7 + x^6 + 1, Fibonacci form; the transmitter's own sequence."""
    out = []
    for _ in range(n):
        b = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | b) & 0x7F
        out.append(b)
    return np.array(out, dtype=int)


def linear_eye(t, p, phase, ncur=24, pre=2, ui=UI):
    """PRBS7 eye height from the pulse response p(t) sampled at phase + k UI (superposition)."""
    c = np.interp(phase + np.arange(-pre, ncur) * ui, t, p)
    a = 2 * prbs7(127) - 1
    y = np.array([sum(c[k + pre] * a[(n - k) % 127] for k in range(-pre, ncur)) for n in range(127)])
    return y[a > 0].min() - y[a < 0].max(), y[a > 0].mean(), c[pre]


def eye_centre(t, p, t_pk, ui=UI):
    """The lane's sampling instant on a pulse response p(t) whose peak lies at t_pk: the middle of the
    phases, within 400 ps of the peak in 5 ps steps, where the linear eye is at least half its
    largest; its flat top makes the largest alone a poor centre (doc/notes/lane-sampling-instant.md).
    The same rule places the model's instant (model/stateye.py). None for a closed eye."""
    phs = np.arange(t_pk - 0.4e-9, t_pk + 0.4e-9, 5e-12)
    eyes = np.array([linear_eye(t, p, ph, ui=ui)[0] for ph in phs])
    if eyes.max() <= 0:
        return None
    wide = phs[eyes >= 0.5 * eyes.max()]
    return 0.5 * (wide[0] + wide[-1])
