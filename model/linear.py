"""The small-signal loop for each mode after trim: loop bandwidth fc and phase margin.

For mode N (6, 7, 8), as the logic leaves the loop:
  band   the search's choice: f(band, vmid) nearest N fref (DR-2)
  vlock  f(band, vlock) = N fref on that band's table
  Kvco   the slope of the table at vlock (Hz/V)
  Icp    the pump's measured charge slope at the trim code table[band] (DR-1) and vlock: the slope
         of the net charge a reference cycle against the phase offset at the settled offset
         (pump.slope, benches/charge_slope.py), not the table's DC current (calibrated-loop
         review, CL-1); linear in v between the code's measured points
  Z(s)   R in series with C1, C2 across:  Z = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2/(C1 + C2)))
  L(s) = Icp/(2 pi) * Z(s) * 2 pi Kvco / (N s) * exp(-s Tref/2) * exp(-s t_div) / (1 + s/(2 pi f_v2i))
with exp(-s Tref/2) the PFD's sampling delay, t_div the divider's delay (ck edge to fb edge, a plain
delay in the loop) and f_v2i the V-to-I pole (second review, case 1); where the parameter file gives
the ring's own response (ring.pole_hz wr, ring.zero_hz wz), L(s) also carries (1 - s/wz)/(1 + s/wr).
fc is the unity-gain frequency of |L| (it falls monotonically), pm = 180 + angle L(j 2 pi fc).
The jitter transfer is the closed loop |L/(1 + L)|: its -3 dB frequency and its peaking.

range_figures gives the same at both ends of the kept band's lock range as well (model/loop.py
lock_range: the ring's whole table scaled by k, the band kept while N fref lies between the
midpoints of its neighbours' counts at vmid): at each end vlock where the table's f(band, v) is
that midpoint, Kvco = k times the table's slope there, Icp the slope at that vlock. It does so for
every band the search may keep (model/loop.py kept_bands: the search band and any band within one
count of the long window of it, DR-2), each at its own trim code.
"""
from __future__ import annotations

import math

import numpy as np
from scipy.optimize import brentq, minimize_scalar

from model.loop import kept_bands, lock_range, lock_vctrl, search_band
from model.params import load

MODES = (6, 7, 8)


def open_loop(s, icp, kvco, n, r, c1, c2, tref, t_div=0.0, f_v2i=math.inf, f_ring=math.inf,
              fz_ring=math.inf):
    """L(s) as above (s may be an array), times the ring's (1 - s/wz)/(1 + s/wr) if given."""
    z = (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))
    lag = 1.0 if math.isinf(f_v2i) else 1.0 / (1 + s / (2 * math.pi * f_v2i))
    if not math.isinf(f_ring):
        lag = lag * (1 - s / (2 * math.pi * fz_ring)) / (1 + s / (2 * math.pi * f_ring))
    return icp / (2 * math.pi) * z * 2 * math.pi * kvco / (n * s) * np.exp(-s * (tref / 2 + t_div)) * lag


def phase_deg(f, r, c1, c2, tref, t_div=0.0, f_v2i=math.inf, f_ring=math.inf, fz_ring=math.inf):
    """Angle of L(j 2 pi f) in degrees, unwrapped: -180 + zero - pole - delays - V-to-I pole
    - the ring's pole and right-half-plane zero."""
    w = 2 * math.pi * f
    cs = c1 * c2 / (c1 + c2)
    a = -math.pi + math.atan(w * r * c1) - math.atan(w * r * cs) - w * (tref / 2 + t_div)
    for fp in (f_v2i, f_ring, fz_ring):
        if not math.isinf(fp):
            a -= math.atan(f / fp)
    return math.degrees(a)


def fc_pm(icp, kvco, n, r, c1, c2, tref, t_div=0.0, f_v2i=math.inf, f_ring=math.inf,
          fz_ring=math.inf):
    """(fc in Hz, pm in degrees) of L."""
    args = (icp, kvco, n, r, c1, c2, tref, t_div, f_v2i, f_ring, fz_ring)

    def lg(f):
        return math.log(abs(open_loop(2j * math.pi * f, *args)))
    fc = math.exp(brentq(lambda lf: lg(math.exp(lf)), math.log(1e3), math.log(1e10), xtol=1e-12))
    return fc, 180.0 + phase_deg(fc, r, c1, c2, tref, t_div, f_v2i, f_ring, fz_ring)


def point_figures(p, n, band, code, v, kv) -> dict:
    """fc and pm of mode n at vctrl v on `band` with gain kv (Hz/V): Icp the charge slope there."""
    icp = p.slope_a(code, v)
    fc, pm = fc_pm(icp, kv, n, p.r_ohm, p.c1_f, p.c2_f, 1 / p.fref_hz, p.div_delay_s,
                   p.v2i_pole_hz,
                   math.inf if p.ring_pole_hz is None else p.ring_pole_hz,
                   math.inf if p.ring_zero_hz is None else p.ring_zero_hz)
    return dict(mode=n, band=band, vctrl=v, kvco_hz_per_v=kv, icp_a=icp,
                icp_dc_a=float(p.icp_dc_a(v, code)), code=code, bw_hz=fc, pm_deg=pm)


def loop_figures(params) -> list[dict]:
    """For each mode at its lock point: {mode, band, vctrl, kvco_hz_per_v, icp_a (the charge
    slope), icp_dc_a (the table's), code, bw_hz, pm_deg}.
    Raises ValueError when the chosen band cannot reach N fref inside its table, or when the file
    has no charge slope at the band's code."""
    p = load(params)
    p.require_slope("the small-signal loop")
    out = []
    for n in MODES:
        band = search_band(p, n)
        v = lock_vctrl(p, band, n)
        if v is None:
            raise ValueError(f"mode /{n}: band {band} does not reach {n * p.fref_hz / 1e9:.3f} GHz "
                             f"in its table")
        out.append(point_figures(p, n, band, p.trim_code(band), v, p.kvco(band, v)))
    return out


def range_figures(params) -> list[dict]:
    """For each mode, loop_figures' dict at the low end of the kept band's lock range, at the lock
    point and at the high end (key `end`: low, lock, high; `k` the ring's scale there), for every
    band the search may keep (model/loop.py kept_bands; key `search`: True for the search band).
    The search bands' points come first, mode by mode, then the other kept bands' points."""
    p = load(params)
    p.require_slope("the small-signal loop")
    out, extra = [], []
    for n in MODES:
        for i, band in enumerate(kept_bands(p, n)):       # the search band first
            code, sb = p.trim_code(band), i == 0
            for pt in lock_range(p, band, n):
                (out if sb else extra).append(dict(
                    point_figures(p, n, band, code, pt["vctrl"], pt["kvco_hz_per_v"]),
                    end=pt["end"], k=pt["k"], search=sb))
    return out + extra


def jitter_transfer(icp, kvco, n, r, c1, c2, tref, t_div=0.0, f_v2i=math.inf, f_ring=math.inf,
                    fz_ring=math.inf):
    """The closed loop's jitter transfer |H| = |L / (1 + L)| (output phase over N times the
    reference's; the delays' magnitude is 1, so where the divider's delay sits does not move it):
    (f_3db in Hz, the first frequency above the peak where |H| falls to 1/sqrt 2; peaking in dB,
    20 log10 of the largest |H|; the peak's frequency in Hz)."""
    args = (icp, kvco, n, r, c1, c2, tref, t_div, f_v2i, f_ring, fz_ring)

    def h(lf):
        lo = open_loop(2j * math.pi * np.exp(lf), *args)
        return np.abs(lo / (1 + lo))
    lf = np.linspace(math.log(1e4), math.log(1e10), 6001)
    hs = h(lf)
    i = int(np.argmax(hs))
    if i == 0 or i == len(lf) - 1:
        raise ValueError("jitter transfer: the peak lies at an end of 10 kHz to 10 GHz")
    pk = minimize_scalar(lambda x: -float(h(x)), bounds=(lf[i - 1], lf[i + 1]), method="bounded",
                         options={"xatol": 1e-9})
    peak, f_peak = max(float(-pk.fun), float(hs[i])), math.exp(float(pk.x))
    below = np.nonzero(hs[i:] < 2 ** -0.5)[0]
    if not len(below):
        raise ValueError("jitter transfer: |H| stays above -3 dB up to 10 GHz")
    j = i + int(below[0])
    f3 = math.exp(brentq(lambda x: float(h(x)) - 2 ** -0.5, lf[j - 1], lf[j], xtol=1e-12))
    return f3, 20 * math.log10(peak), f_peak


def transfer_figures(params) -> list[dict]:
    """range_figures' points (each mode at both ends of its kept band's lock range and at its lock
    point), each with the closed loop's jitter transfer there: jt_3db_hz, jt_peak_db, jt_peak_hz."""
    p = load(params)
    out = []
    for f in range_figures(params):
        f3, pk, fp = jitter_transfer(
            f["icp_a"], f["kvco_hz_per_v"], f["mode"], p.r_ohm, p.c1_f, p.c2_f, 1 / p.fref_hz,
            p.div_delay_s, p.v2i_pole_hz,
            math.inf if p.ring_pole_hz is None else p.ring_pole_hz,
            math.inf if p.ring_zero_hz is None else p.ring_zero_hz)
        out.append(dict(f, jt_3db_hz=f3, jt_peak_db=pk, jt_peak_hz=fp))
    return out


def main(argv=None):
    """python3 -m model.linear PARAMS.json: the small-signal figures of each mode."""
    import argparse
    ap = argparse.ArgumentParser(description=main.__doc__)
    ap.add_argument("params")
    a = ap.parse_args(argv)
    for r in range_figures(a.params):
        print(f"/{r['mode']} {r['end']:4s}{'' if r['search'] else ' (kept within a count)'}: band {r['band']:2d} code {r['code']:2d} vctrl {r['vctrl']:.4f} V "
              f"k {r['k']:.4f} Kvco {r['kvco_hz_per_v'] / 1e9:.3f} GHz/V slope {r['icp_a'] * 1e6:.1f} uA "
              f"(table {r['icp_dc_a'] * 1e6:.1f} uA) fc {r['bw_hz'] / 1e6:.2f} MHz pm {r['pm_deg']:.1f} deg")


if __name__ == "__main__":
    main()
