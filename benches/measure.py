"""Edge-based measurements on simulated waveforms: crossings, frequency, phase error, duty, spur.

Every figure the benches print about time comes from here, so that the pytest cases in
tests/test_measure.py can check it on synthetic edges of known period, phase and spur.
"""
from __future__ import annotations

import numpy as np


def crossings(t, v, level, rising=True):
    """Times at which v crosses level (linear interpolation between samples)."""
    t = np.asarray(t, float)
    v = np.asarray(v, float) - level
    if rising:
        idx = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    else:
        idx = np.nonzero((v[:-1] > 0) & (v[1:] <= 0))[0]
    f = v[idx] / (v[idx] - v[idx + 1])
    return t[idx] + f * (t[idx + 1] - t[idx])


def frequency(t, v, level, t0=None, t1=None, both=False):
    """Mean frequency from crossings inside [t0, t1]: (n-1) / (last - first) over rising edges, or,
    with both, over rising and falling edges as half periods (for a symmetric differential signal)."""
    e = crossings(t, v, level)
    if both:
        e = np.sort(np.concatenate([e, crossings(t, v, level, rising=False)]))
    if t0 is not None:
        e = e[e >= t0]
    if t1 is not None:
        e = e[e <= t1]
    if len(e) < 3:
        raise ValueError(f"too few edges ({len(e)}) to measure a frequency")
    return (len(e) - 1) / (e[-1] - e[0]) / (2 if both else 1)


def frequency_fit(edges, t0, t1):
    """Frequency from the least-squares line through the rising-edge times inside [t0, t1] against
    their count: less sensitive to one edge's interpolation error than (n-1) / (last - first)."""
    e = np.asarray(edges, float)
    e = e[(e >= t0) & (e <= t1)]
    if len(e) < 4:
        raise ValueError(f"too few edges ({len(e)}) in {t0:.4g}-{t1:.4g} s for a fitted frequency")
    k = np.arange(len(e), dtype=float)
    period = np.polyfit(k, e - e[0], 1)[0]
    return float(1.0 / period)


def ck_per_fb(ck_edges, fb_edges, n=None):
    """Number of ck rising edges in each feedback period [fb_i, fb_i+1). With n given, raises
    ValueError unless every period holds n (a slipped, missing or extra divider edge)."""
    ck = np.asarray(ck_edges, float)
    fb = np.asarray(fb_edges, float)
    if len(fb) < 2:
        raise ValueError("fewer than two feedback edges: no feedback period to count")
    counts = [int(c) for c in np.diff(np.searchsorted(ck, fb))]
    if n is not None:
        bad = [(i + 1, c) for i, c in enumerate(counts) if c != n]
        if bad:
            raise ValueError(f"feedback periods not holding {n} ck periods (period, count): {bad[:5]}")
    return counts


def pair_edges(ref_edges, fb_edges, span=None):
    """For each reference edge, the nearest feedback edge; returns (ref, fb - ref) arrays.

    A reference edge whose nearest feedback edge lies more than half a reference period away has
    no partner (a slipped or missing feedback edge): it is reported as NaN so that a mean over it
    fails. These raise ValueError, since each would misnumber or misread the cycles:
    - more than one feedback edge within half a reference period of a reference edge (feedback at
      a multiple of the reference rate, a divider that skips counts): the nearest of them would read
      a small error where the loop is wrong (FC-2);
    - a missing reference edge: two reference edges more than 1.5 periods apart (or less than half
      a period), or a feedback edge inside `span` (default: from half a period before the first
      reference edge to half a period after the last) with no reference edge within half a period.
      Without it the feedback edge of the missing cycle would go unpaired and every later cycle
      would take the number of the one before.
    The period is the median of the reference edges' spacing.
    """
    ref_edges = np.asarray(ref_edges, float)
    fb_edges = np.asarray(fb_edges, float)
    if len(ref_edges) < 2 or len(fb_edges) == 0:
        raise ValueError("too few edges to pair")
    tref = np.median(np.diff(ref_edges))
    gaps = np.diff(ref_edges)
    bad = np.nonzero((gaps > 1.5 * tref) | (gaps < 0.5 * tref))[0]
    if len(bad):
        k = int(bad[0])
        raise ValueError(f"reference edges {k + 1} and {k + 2} lie {gaps[k] / tref:.2f} periods apart: "
                         f"a missing or extra reference edge")
    lo, hi = (ref_edges[0] - tref / 2, ref_edges[-1] + tref / 2) if span is None else span
    inside = fb_edges[(fb_edges >= lo) & (fb_edges <= hi)]
    if len(inside):
        jr = np.clip(np.searchsorted(ref_edges, inside), 1, len(ref_edges) - 1)
        d = np.minimum(np.abs(inside - ref_edges[jr - 1]), np.abs(inside - ref_edges[jr]))
        lone = np.nonzero(d > tref / 2)[0]
        if len(lone):
            raise ValueError(f"feedback edge at {inside[lone[0]]:.6e} s has no reference edge within "
                             f"half a period: a missing reference edge (or a slip)")
    n_near = np.searchsorted(fb_edges, ref_edges + tref / 2) - np.searchsorted(fb_edges, ref_edges - tref / 2)
    if (n_near > 1).any():
        k = int(np.argmax(n_near > 1))
        raise ValueError(f"{int(n_near[k])} feedback edges within half a reference period of "
                         f"reference edge {k + 1}: feedback not at the reference rate")
    j = np.clip(np.searchsorted(fb_edges, ref_edges), 1, len(fb_edges) - 1) if len(fb_edges) > 1 \
        else np.zeros(len(ref_edges), int)
    cand = np.stack([fb_edges[np.maximum(j - 1, 0)], fb_edges[j]])
    err = cand - ref_edges
    k = np.argmin(np.abs(err), axis=0)
    e = err[k, np.arange(len(ref_edges))]
    e[np.abs(e) > tref / 2] = np.nan
    return ref_edges, e


def phase_error(t, ref, fb, level):
    """Per-reference-cycle phase error fb - ref (s), at rising crossings of level."""
    return pair_edges(crossings(t, ref, level), crossings(t, fb, level))


def window_mean(err, first, last):
    """Mean of err over cycles first..last (1-based, inclusive); NaN anywhere is an error."""
    w = np.asarray(err[first - 1:last], float)
    if len(w) != last - first + 1:
        raise ValueError(f"only {len(w)} cycles where {last - first + 1} were needed")
    if np.isnan(w).any():
        raise ValueError("a cycle in the window has no feedback edge (slip or missing edge)")
    return float(w.mean())


def duty(t, v, level, t0=None, t1=None):
    """Mean duty cycle (share of each period above level), over whole periods in [t0, t1]."""
    r = crossings(t, v, level, True)
    f = crossings(t, v, level, False)
    if t0 is not None:
        r, f = r[r >= t0], f[f >= t0]
    if t1 is not None:
        r, f = r[r <= t1], f[f <= t1]
    if len(r) < 2:
        raise ValueError("too few edges for a duty cycle")
    highs = []
    for a, b in zip(r[:-1], r[1:]):
        fall = f[(f > a) & (f < b)]
        if len(fall) != 1:
            raise ValueError("not one falling edge inside a period")
        highs.append((fall[0] - a) / (b - a))
    return float(np.mean(highs))


def spur_dbc(ripple_amplitude_v, kvco_hz_per_v, fref_hz):
    """Reference spur of a sinusoidal control ripple: narrow-band FM, beta = Kvco A / fref.

    The spur at fref offset is beta/2 relative to the carrier: 20 log10(Kvco A / (2 fref)).
    """
    beta = kvco_hz_per_v * ripple_amplitude_v / fref_hz
    return 20 * np.log10(beta / 2)


def tone_amplitude(t, v, f, t0, t1, per_period=64):
    """Amplitude of the component of v at frequency f over [t0, t1] (whole periods), by projection.

    v is first interpolated on a uniform grid over exactly the whole periods (per_period points a
    period) and its mean taken out: projected on the simulator's own time points, the window's ends
    fall between samples and a large mean leaks into the tone (a 10 mV sine on 0.7 V read 10.21 mV).
    """
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    n = int(np.floor((t1 - t0) * f * (1 + 1e-9)))
    if n < 1:
        raise ValueError("window shorter than one period")
    if t0 < t[0] or t0 + n / f > t[-1] * (1 + 1e-12):
        raise ValueError("window outside the waveform")
    tt = t0 + np.arange(n * per_period) / (per_period * f)
    vv = np.interp(tt, t, v)
    vv = vv - vv.mean()
    w = 2 * np.pi * f
    c = 2 * np.mean(vv * np.cos(w * tt))
    s = 2 * np.mean(vv * np.sin(w * tt))
    return float(np.hypot(c, s))


def integral(t, y, a, b):
    """Integral of the piecewise-linear y(t) from a to b (trapezoids, the ends interpolated)."""
    t = np.asarray(t, float)
    y = np.asarray(y, float)
    m = (t > a) & (t < b)
    tt = np.concatenate([[a], t[m], [b]])
    yy = np.concatenate([[np.interp(a, t, y)], y[m], [np.interp(b, t, y)]])
    return float(np.trapezoid(yy, tt))
