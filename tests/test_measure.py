"""The benches' measurement code on synthetic edges of known period, phase, duty and spur."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402


def square(t, f, phase_s=0.0, duty=0.5, rise=10e-12, vdd=0.7):
    """A trapezoidal clock: rising edge centred at phase_s + k/f, 10 ps edges."""
    x = ((t - phase_s) * f + 0.5 * rise * f) % 1.0
    up = np.clip(x / (rise * f), 0, 1)
    down = np.clip((x - duty) / (rise * f), 0, 1)
    return vdd * (up - down)


T = np.arange(0, 40e-9, 0.25e-12)


def test_frequency_of_known_clock():
    v = square(T, 4.0e9)
    assert measure.frequency(T, v, 0.35, 2e-9, 38e-9) == pytest.approx(4.0e9, rel=1e-5)


def test_frequency_from_both_edges_of_a_differential_signal():
    t = np.arange(0, 3e-9, 0.25e-12)
    v = 0.2 * np.sin(2 * np.pi * 1.5e9 * t + 0.3)
    assert measure.frequency(t, v, 0.0, 0.2e-9, 2.9e-9, both=True) == pytest.approx(1.5e9, rel=1e-4)


def test_frequency_resolves_80_ppm():
    # the lock-point search needs 0.2 mV x 1.6 GHz/V = 0.32 MHz at 4 GHz
    a = measure.frequency(T, square(T, 4.0e9), 0.35, 2e-9, 38e-9)
    b = measure.frequency(T, square(T, 4.0e9 * (1 + 80e-6)), 0.35, 2e-9, 38e-9)
    assert (b - a) / a == pytest.approx(80e-6, rel=0.05)


@pytest.mark.parametrize("offset", [-37e-12, -3e-12, 0.0, 5e-12, 120e-12])
def test_phase_error_of_known_offset(offset):
    ref = square(T, 500e6, 0.3e-9)
    fb = square(T, 500e6, 0.3e-9 + offset)
    _, err = measure.phase_error(T, ref, fb, 0.35)
    assert measure.window_mean(err, 5, 15) == pytest.approx(offset, abs=0.05e-12)


def test_missing_feedback_edge_fails_the_window():
    ref = square(T, 500e6, 0.3e-9)
    fb = square(T, 500e6, 0.3e-9 + 2e-12)
    fb[(T > 10.2e-9) & (T < 12.2e-9)] = 0.0   # one divider edge swallowed
    _, err = measure.phase_error(T, ref, fb, 0.35)
    with pytest.raises(ValueError):
        measure.window_mean(err, 1, 19)


def test_window_too_short_fails():
    ref = square(T, 500e6, 0.3e-9)
    _, err = measure.phase_error(T, ref, ref, 0.35)
    with pytest.raises(ValueError):
        measure.window_mean(err, 15, 40)


@pytest.mark.parametrize("d", [0.48, 0.5, 0.52])
def test_duty_of_known_clock(d):
    v = square(T, 4.0e9, duty=d)
    assert measure.duty(T, v, 0.35, 1e-9, 39e-9) == pytest.approx(d, abs=1e-3)


def test_spur_of_known_ripple():
    # a 500 MHz ripple of 1 mV on a 1.5 GHz/V oscillator: beta = 3e-3, spur = 20 log10(1.5e-3)
    t = np.arange(0, 20e-9, 1e-12)
    ripple = 0.35 + 1e-3 * np.sin(2 * np.pi * 500e6 * t + 0.4)
    a = measure.tone_amplitude(t, ripple, 500e6, 2e-9, 18e-9)
    assert a == pytest.approx(1e-3, rel=1e-3)
    assert measure.spur_dbc(a, 1.5e9, 500e6) == pytest.approx(20 * np.log10(1.5e-3), abs=0.01)


def test_tone_amplitude_with_a_large_mean_on_uneven_steps():
    # a simulator's uneven time points, a 20 ps grid whose window ends fall between samples, and
    # 0.7 V of mean under a 0.2 mV ripple: the mean must not leak into the tone
    rng = np.random.default_rng(7)
    t = np.cumsum(rng.uniform(5e-12, 20e-12, 4000))
    v = 0.7 + 2e-4 * np.sin(2 * np.pi * 500e6 * t + 1.1)
    a = measure.tone_amplitude(t, v, 500e6, 2.0037e-9, 18.0037e-9)
    assert a == pytest.approx(2e-4, rel=2e-2)


def clock_from_rises(t, rises, high=1e-9, edge=10e-12, vdd=0.7):
    """A clock whose rising edges cross vdd/2 at the given times, high for `high` after each."""
    v = np.zeros_like(t)
    for r in rises:
        up = np.clip((t - (r - edge / 2)) / edge, 0, 1)
        down = np.clip((t - (r + high - edge / 2)) / edge, 0, 1)
        v += vdd * (up - down)
    return v


T80 = np.arange(0, 84e-9, 0.5e-12)
REF_RISES = 1.3e-9 + 2e-9 * np.arange(40)


def phase_step_errors():
    """fb on ref for cycles 1-20, then 100 ps late from cycle 21 on (FC-2)."""
    fb_rises = REF_RISES + np.where(np.arange(40) >= 20, 100e-12, 0.0)
    ref = clock_from_rises(T80, REF_RISES)
    fb = clock_from_rises(T80, fb_rises)
    return measure.phase_error(T80, ref, fb, 0.35)


def test_phase_step_each_cycle():
    _, err = phase_step_errors()
    assert len(err) == 40
    assert err[:20] == pytest.approx(np.zeros(20), abs=0.05e-12)
    assert err[20:] == pytest.approx(np.full(20, 100e-12), abs=0.05e-12)


@pytest.mark.parametrize("first,last,mean_ps", [
    (1, 10, 0.0), (11, 20, 0.0), (21, 30, 100.0), (31, 40, 100.0),
    (20, 21, 50.0), (16, 25, 50.0), (1, 1, 0.0), (21, 21, 100.0)])
def test_phase_step_window_means(first, last, mean_ps):
    # an off-by-one window reads 10 ps over 11-20 or 21-30; one stuck on the first cycles reads 0
    _, err = phase_step_errors()
    assert measure.window_mean(err, first, last) == pytest.approx(mean_ps * 1e-12, abs=0.05e-12)


def test_feedback_at_twice_the_reference_rate_raises():
    # fb at 1 GHz with an edge on every reference edge: the nearest edge alone would read 0 ps
    ref = clock_from_rises(T80, REF_RISES)
    fb = clock_from_rises(T80, 1.3e-9 + 1e-9 * np.arange(80), high=0.5e-9)
    with pytest.raises(ValueError):
        measure.phase_error(T80, ref, fb, 0.35)


def test_one_extra_feedback_edge_raises():
    fb_rises = np.sort(np.concatenate([REF_RISES + 3e-12, [REF_RISES[25] + 0.6e-9]]))
    ref = clock_from_rises(T80, REF_RISES)
    fb = clock_from_rises(T80, fb_rises, high=0.3e-9)
    with pytest.raises(ValueError):
        measure.phase_error(T80, ref, fb, 0.35)


def test_ck_periods_per_feedback_period():
    ck = 0.3e-9 + 250e-12 * np.arange(200)
    fb = ck[::8] + 40e-12                       # a divider delay of 40 ps
    assert measure.ck_per_fb(ck, fb, 8) == [8] * (len(fb) - 1)
    slipped = np.concatenate([fb[:10], fb[10:] + 250e-12])   # one period of 9 ck periods
    assert measure.ck_per_fb(ck, slipped)[9] == 9
    with pytest.raises(ValueError):
        measure.ck_per_fb(ck, slipped, 8)


def test_fitted_frequency_of_known_edges():
    e = 1e-9 + np.arange(40) / 4.0003e9
    e = e + 0.02e-12 * np.sin(np.arange(40))        # interpolation-sized noise on each edge
    assert measure.frequency_fit(e, 2e-9, 9e-9) == pytest.approx(4.0003e9, rel=10e-6)
    with pytest.raises(ValueError):
        measure.frequency_fit(e, 2e-9, 2.5e-9)


def test_missing_reference_edge_raises():
    # one reference edge swallowed (cycle 15): without the check its feedback edge went unpaired
    # and every later cycle took the number of the one before
    ref = clock_from_rises(T80, np.delete(REF_RISES, 14))
    fb = clock_from_rises(T80, REF_RISES + 2e-12)
    with pytest.raises(ValueError, match="missing"):
        measure.phase_error(T80, ref, fb, 0.35)


def test_missing_first_reference_edge_raises_within_the_span():
    # the first reference edge missing: the edges alone cannot tell; the run's planned span can
    ref_e = REF_RISES[1:]
    fb_e = REF_RISES + 2e-12
    _, err = measure.pair_edges(ref_e, fb_e)          # without a span: 39 cycles, misnumbered
    assert len(err) == 39
    with pytest.raises(ValueError, match="no reference edge"):
        measure.pair_edges(ref_e, fb_e, span=(REF_RISES[0] - 1e-9, REF_RISES[-1] + 1e-9))
    # the same span with every reference edge present pairs all 40
    _, err = measure.pair_edges(REF_RISES, fb_e, span=(REF_RISES[0] - 1e-9, REF_RISES[-1] + 1e-9))
    assert err == pytest.approx(np.full(40, 2e-12), abs=1e-18)


def test_extra_reference_edge_raises():
    ref_e = np.sort(np.concatenate([REF_RISES, [REF_RISES[7] + 0.4e-9]]))
    with pytest.raises(ValueError, match="apart"):
        measure.pair_edges(ref_e, REF_RISES + 2e-12)
