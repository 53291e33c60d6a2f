"""The ring's own response (parameter file: ring.pole_hz, ring.zero_hz) fitted to a step of its control.

The model's control path from vctrl to the oscillator's frequency is
    H(s) = 1/(1 + s/wv) * (1 - s/wz)/(1 + s/wr)
with wv the V-to-I pole (v2i.pole_hz, measured on its own) and the ring's pole wr and right-half-plane
zero wz. Its unit step response, with t1 = 1/wr, t2 = 1/wv, tz = 1/wz:
    y(t) = 1 - ((t1 + tz) exp(-t/t1) - (t2 + tz) exp(-t/t2)) / (t1 - t2)
A bench steps vctrl by a few mV at t = 0 (a ramp much shorter than 1/wv) and measures the ring's
frequency period by period; each period's frequency is the mean of y over that period, times the
final change. fit() finds wr and wz from those periods.
"""
from __future__ import annotations

import math

import numpy as np
from scipy.optimize import least_squares


def step_shape(t, pole_hz, zero_hz, v2i_pole_hz):
    """y(t) above (0 for t <= 0)."""
    t = np.asarray(t, float)
    t1, t2, tz = (1 / (2 * math.pi * f) for f in (pole_hz, v2i_pole_hz, zero_hz))
    x = np.maximum(t, 0.0)
    y = 1 - ((t1 + tz) * np.exp(-x / t1) - (t2 + tz) * np.exp(-x / t2)) / (t1 - t2)
    return np.where(t > 0, y, 0.0)


def period_means(t_mid, period, pole_hz, zero_hz, v2i_pole_hz, points=41):
    """Mean of y over each period [t_mid - P/2, t_mid + P/2]."""
    u = np.linspace(-0.5, 0.5, points)
    tt = np.asarray(t_mid)[:, None] + np.asarray(period)[:, None] * u[None, :]
    return step_shape(tt, pole_hz, zero_hz, v2i_pole_hz).mean(axis=1)


def fit(t_mid, y, period, v2i_pole_hz):
    """(pole_hz, zero_hz, rms) of the ring's response: t_mid the middle of each period after the
    step (s), y that period's frequency change over the final change, period its length (s)."""
    t_mid, y, period = (np.asarray(a, float) for a in (t_mid, y, period))

    def resid(q):
        return period_means(t_mid, period, 1 / (2 * math.pi * q[0]), 1 / (2 * math.pi * q[1]),
                            v2i_pole_hz) - y
    best = None
    for q0 in ((0.7e-9, 0.5e-9), (2e-9, 0.3e-9), (3e-9, 1e-9), (0.3e-9, 0.3e-9)):
        r = least_squares(resid, q0, x_scale=(1e-9, 1e-9), bounds=((1e-12, 1e-12), (50e-9, 50e-9)))
        if best is None or r.cost < best.cost:
            best = r
    t1, tz = best.x
    return 1 / (2 * math.pi * t1), 1 / (2 * math.pi * tz), float(np.sqrt(np.mean(best.fun ** 2)))
