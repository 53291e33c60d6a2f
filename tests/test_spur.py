"""The spur bench's measurement code (benches/spur.py) on synthetic control voltages with a known
500 MHz component, and the dBc formula against the exact sidebands of a synthetic FM carrier."""
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.special import jv

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402
import spice  # noqa: E402
import spur  # noqa: E402

FREF = 500e6
TREF = 1 / FREF


def vctrl_wave(t, amp, phase, dc=0.35):
    """A control voltage: dc, a 500 MHz component amp cos(2 pi fref t + phase), two harmonics and
    a decaying spike each reference period (the pump's charge dump: its own fundamental included)."""
    x = (t % TREF)
    spike = 2e-3 * np.exp(-x / 0.8e-9) - 2e-3 * 0.8e-9 / TREF * (1 - np.exp(-TREF / 0.8e-9))
    return (dc + amp * np.cos(2 * np.pi * FREF * t + phase) + 0.5e-3 * np.cos(4 * np.pi * FREF * t)
            + 0.2e-3 * np.sin(6 * np.pi * FREF * t + 1.0)), spike


def spike_phasor():
    """The exact 500 MHz phasor of the spike train in vctrl_wave (closed form)."""
    tau, w = 0.8e-9, 2 * np.pi * FREF
    s = 1 / tau + 1j * w
    return 2 / TREF * 2e-3 * (1 - np.exp(-s * TREF)) / s


def uneven_times(t_end, seed=1):
    """Simulator-like time points: uneven (2 to 10 ps) between events, dense at each period's
    start, and one just before it (the spike's jump)."""
    rng = np.random.default_rng(seed)
    coarse = np.cumsum(rng.uniform(2e-12, 10e-12, int(t_end / 2e-12)))
    dense = np.concatenate([k * TREF + np.concatenate([[-1e-16], np.linspace(1e-16, 40e-12, 41)])
                            for k in range(1, int(t_end / TREF) + 1)])
    t = np.unique(np.concatenate([[0.0], coarse[coarse < t_end], dense[dense < t_end], [t_end]]))
    return t


@pytest.mark.parametrize("amp,phase", [(1e-3, 0.4), (20e-6, -2.0), (0.0, 0.0)])
def test_dft_phasor_of_known_component(amp, phase):
    t = uneven_times(12e-9)
    base, spike = vctrl_wave(t, amp, phase)
    v = base + spike
    t0 = TREF - 0.5e-9          # whole periods that start between samples
    z = spur.dft_phasor(t, v, FREF, t0, 4)
    want = amp * np.exp(1j * phase) + spike_phasor()
    # the spike's own 500 MHz part is known in closed form; linear interpolation between samples
    # costs well under 0.1 uV here
    assert abs(z - want) < 0.1e-6


def test_dft_phasor_rejects_dc_on_coarse_samples():
    # a large constant on samples 20 ps apart whose window starts between samples: nothing leaks
    t = np.arange(0, 10e-9, 20e-12)
    v = 0.7 + 10e-6 * np.cos(2 * np.pi * FREF * t)
    z = spur.dft_phasor(t, v, FREF, 0.5e-9 + 7e-12, 3)
    assert abs(z) == pytest.approx(10e-6, rel=2e-3)


def test_dft_over_cycles_is_the_mean_of_each_cycle():
    t = uneven_times(12e-9, seed=3)
    base, spike = vctrl_wave(t, 0.3e-3, 1.1)
    v = base + spike * (1 + 0.1 * (t > 4e-9))       # a ripple that changes between cycles
    whole = spur.dft_phasor(t, v, FREF, 1.5e-9, 3)
    each = [spur.dft_phasor(t, v, FREF, 1.5e-9 + k * TREF, 1) for k in range(3)]
    assert abs(whole - np.mean(each)) < 1e-12


def test_dft_window_outside_the_wave_raises():
    t = np.arange(0, 4e-9, 1e-12)
    with pytest.raises(ValueError):
        spur.dft_phasor(t, np.zeros_like(t), FREF, 1e-9, 3)


@pytest.mark.parametrize("amp", [1e-3, 5e-3, 50e-6])
def test_spur_formula_against_a_synthetic_fm_carrier(amp):
    """The carrier's phase integrates Kvco times the ripple: its spectrum over whole reference
    periods has sidebands J1(beta) / J0(beta) of the carrier at fref; the formula gives beta / 2."""
    kvco = 1.8e9
    n = 4096
    t = np.arange(n) * (TREF / n)
    v = 0.35 + amp * np.cos(2 * np.pi * FREF * t + 0.7)
    # measured ripple, as the bench reads it
    a = abs(spur.dft_phasor(np.append(t, TREF), np.append(v, v[0]), FREF, 0.0, 1))
    assert a == pytest.approx(amp, rel=1e-6)
    # the carrier's excess phase: 2 pi Kvco times the integral of the ripple (the mean removed)
    dphi = 2 * np.pi * kvco * np.cumsum(v - v.mean()) * (TREF / n)
    dphi -= dphi.mean()
    c = np.fft.fft(np.exp(1j * dphi)) / n
    measured = 20 * np.log10(abs(c[1]) / abs(c[0]))
    beta = kvco * amp / FREF
    assert measured == pytest.approx(20 * np.log10(jv(1, beta) / jv(0, beta)), abs=1e-3)
    assert measure.spur_dbc(a, kvco, FREF) == pytest.approx(measured, abs=0.01)


def test_spur_of_a_known_case():
    # 1 mV at 1.8 GHz/V: beta = 3.6e-3, each sideband 1.8e-3 of the carrier, -54.89 dBc
    assert measure.spur_dbc(1e-3, 1.8e9, FREF) == pytest.approx(-54.894, abs=1e-3)


def test_integral_of_a_piecewise_linear_current():
    t = np.array([0.0, 1e-9, 1.01e-9, 1.03e-9, 1.04e-9, 3e-9])
    i = np.array([0.0, 0.0, 200e-6, 200e-6, 0.0, 0.0])          # a 30 ps pulse, 10 ps edges
    assert spur.integral(t, i, 0.5e-9, 2.5e-9) == pytest.approx(200e-6 * 30e-12, rel=1e-9)
    # ends between samples
    assert spur.integral(t, i, 1.005e-9, 1.035e-9) == pytest.approx(
        200e-6 * (0.5 * 5e-12 * 0.5 + 20e-12 + 5e-12 * 0.75), rel=1e-9)


def test_trim_table_is_read_from_the_logic(tmp_path):
    assert spice.trim_table() == [0, 0, 0, 0, 1, 3, 4, 5, 7, 8, 9, 11, 12, 13, 15, 15]   # rtl/petring_regs.sv: round(1.308 b - 3.70), band 4 at 1
    f = tmp_path / "regs.sv"
    f.write_text("localparam logic [63:0] TRIM_RESET = 64'h0123_4567_89AB_CDEF;\n")
    assert spice.trim_table(f) == list(range(15, -1, -1))
    f.write_text("localparam logic [63:0] TRIM = 64'h0;\n")
    with pytest.raises(RuntimeError):
        spice.trim_table(f)


def test_lock_point_on_a_known_table():
    """ictl = 1 mA + 60 uA band + vctrl / 1.6 k; f = 2.7 GHz/mA ictl - 0.05 GHz/mA^2 ictl^2."""
    vctrl = np.arange(0, 0.7001, 0.02)
    ictl = np.array([1e-3 + 60e-6 * b + vctrl / 1.6e3 for b in range(16)])
    f = lambda i: 2.7e12 * i - 0.05e15 * i ** 2          # noqa: E731
    levels = np.linspace(ictl.min(), ictl.max(), 7)
    fring = spur.RingCurve(levels, f(levels))
    for n in (6, 7, 8):
        m = spur.lock_point(vctrl, ictl, 0.35, fring, levels, n)
        fm = [f(1e-3 + 60e-6 * b + 0.35 / 1.6e3) for b in range(16)]
        assert m["band"] == int(np.argmin(np.abs(np.array(fm) - n * FREF)))
        i_lock = 1e-3 + 60e-6 * m["band"] + m["vlock"] / 1.6e3
        assert f(i_lock) == pytest.approx(n * FREF, rel=1e-5)
        kvco = (2.7e12 - 0.1e15 * i_lock) / 1.6e3
        assert m["kvco"] == pytest.approx(kvco, rel=1e-4)


def test_ring_curve_inside_and_beyond_its_levels():
    levels = np.linspace(1e-3, 1.5e-3, 5)
    f = lambda i: 2.7e12 * i - 0.05e15 * i ** 2          # noqa: E731
    c = spur.RingCurve(levels, f(levels))
    i = np.linspace(1.05e-3, 1.45e-3, 9)
    assert np.allclose(c(i), f(i), rtol=1e-6)
    assert np.allclose(c.slope(i), 2.7e12 - 0.1e15 * i, rtol=1e-4)
    # beyond the levels: the end slope's straight line, still rising
    out = np.array([0.5e-3, 0.9e-3, 1.6e-3, 2.5e-3])
    assert np.all(np.diff(c(out)) > 0)
    assert c(2.5e-3) == pytest.approx(f(1.5e-3) + (2.7e12 - 0.15e12) * 1e-3, rel=1e-4)
