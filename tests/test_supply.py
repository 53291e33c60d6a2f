"""The supply bench's jitter measure on synthetic edges of known period and periodic time error."""
import cmath
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import supply  # noqa: E402

F0 = 4.0e9
FR = supply.F_RIPPLE


def edges(f0, amp, phase, t0=0.0, t1=60e-9, second=0.0, drift=0.0):
    """Rising edges of a clock of frequency f0 whose time error is amp cos(w t + phase) plus a
    second harmonic of amplitude `second` (iterated so that the error is a function of the edge's
    own time, as a modulated oscillator's is)."""
    k = np.arange(int((t1 - t0) * f0))
    ideal = t0 + k / f0
    t = ideal.copy()
    w = 2 * np.pi * FR
    for _ in range(5):
        t = ideal + amp * np.cos(w * t + phase) + second * np.cos(2 * w * t) + drift * k
    return t


def test_fit_gives_amplitude_phase_and_period():
    e = edges(F0 * (1 + 300e-6), 22.5e-12, 0.7)
    r = supply.fit_edges(e, 8e-9, 28e-9)
    x = r["phasors"][0]
    assert abs(x) == pytest.approx(22.5e-12, rel=1e-3)
    assert cmath.phase(x) == pytest.approx(0.7, abs=2e-3)
    assert 1 / r["period_s"] == pytest.approx(F0 * (1 + 300e-6), rel=1e-7)
    assert supply.pp(r["phasors"]) == pytest.approx(45e-12, rel=1e-3)
    assert r["raw_pp_s"] == pytest.approx(45e-12, rel=2e-2)     # edges sample the sine: near its peaks
    assert r["resid_rms_s"] < 1e-15


def test_fit_is_the_same_over_shifted_whole_periods():
    e = edges(F0, 0.8e-12, -1.2, second=0.1e-12)
    a = supply.fit_edges(e, 8e-9, 28e-9)
    b = supply.fit_edges(e, 18e-9, 38e-9)
    assert abs(a["phasors"][0] - b["phasors"][0]) < 1e-3 * 0.8e-12
    assert abs(b["phasors"][1]) == pytest.approx(0.1e-12, rel=1e-2)


def test_pp_of_harmonics():
    # cos + cos(2 wt) with equal amplitude a: max 2a at t = 0, min -9a/8 at cos = -1/4
    a = 1e-12
    assert supply.pp([a, a]) == pytest.approx(2 * a + 9 * a / 8, rel=1e-5)


def test_delay_fit():
    t = np.arange(0, 40e-9, 0.25e-9)
    d = 15e-12 + 0.4e-12 * np.sin(2 * np.pi * FR * t + 0.3)
    r = supply.fit_periodic(t, d, 8e-9, 28e-9)
    assert r["mean_s"] == pytest.approx(15e-12, rel=1e-9)
    assert supply.pp(r["phasors"]) == pytest.approx(0.8e-12, rel=1e-4)


def test_pair_delays_refuses_a_missing_edge():
    src = np.array([1e-9, 2e-9, 3e-9])
    dst = np.array([1.02e-9, 3.5e-9])
    with pytest.raises(ValueError):
        supply.pair_delays(src, dst)


def test_closed_loop_parts():
    x = np.array([10e-12 + 0j])
    d = np.array([1e-12 + 0j])
    b = np.array([0.5e-12 + 0j])
    # no loop: the oscillator's and the buffer's errors add, the divider's is not seen
    assert supply.closed_loop(x, d, b, [0.0])[0] == pytest.approx(10.5e-12)
    # a loop gain of 1: half of each in-loop error
    y = supply.closed_loop(x, d, b, [1.0])[0]
    assert y == pytest.approx(5e-12 - 0.5e-12 + 0.5e-12)


def test_loop_of_known_closed_form():
    # the loop filter's zero far below and its pole far above 50 MHz: L = Icp R Kvco / (N s) there,
    # times the sampling delay
    from model import linear
    icp, kvco, n, r = 60e-6, 1.7e9, 8, 2.05e3
    s = 2j * math.pi * FR
    got = linear.open_loop(s, icp, kvco, n, r, 1e-6, 1e-18, 2e-9)
    want = icp * r * kvco / (n * s) * np.exp(-s * 1e-9)
    assert got == pytest.approx(want, rel=1e-4)
