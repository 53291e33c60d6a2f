"""Runs of the edge-by-edge loop: the reference phase step (model_agreement) and acquisition from a
given control voltage (cold start and relock from vctrl at vdd, FC-8).

Sign convention: the phase error of a reference edge is e = t_fb - t_ref of its PFD pair. A step of
the reference by +step_s makes the reference late, so right after the step fb leads: e jumps by
-step_s, and the loop pulls it back to its static value.
"""
from __future__ import annotations

import math

import numpy as np

from model.loop import Loop, lock_vctrl, search_band
from model.params import DEFAULT_CODE, load


def _row(p, band):
    """A file with one band row (the `step` bench's local table) serves for any band number."""
    return 0 if p.n_bands == 1 else int(band)


def step_response(params, band, vlock, n_div=8, step_s=100e-12, cycles=40, *, code=DEFAULT_CODE,
                  settle_cycles=300, full=False):
    """Per-reference-cycle phase error e_k = t_fb - t_ref (s), k = 1..cycles, of the loop started in
    lock with every reference edge from cycle 1 on delayed by step_s (reference late: fb leads, e_1
    is about e_0 - step_s).

    In lock: the loop starts at its own lock point v* on the table, f(band, v*) = n_div fref (vlock,
    the caller's lock point, is only compared with it), fb aligned to the reference, and runs
    settle_cycles cycles before the step so that it rests at its static phase error e_0 (pump
    mismatch during the reset pulse). The pump runs at trim code `code` (8: the table as measured).
    Raises ValueError if the band cannot reach n_div fref, if vctrl leaves the measured tables
    during the run (no extrapolation, DR-6), or if a cycle has no fb edge to pair with.
    With full=True returns a dict: errors, e0 (static error before the step), v_star, vlock,
    vctrl at each reference edge, vctrl range seen.
    """
    p = load(params)
    row = _row(p, band)
    vs = lock_vctrl(p, row, n_div)
    if vs is None:
        raise ValueError(f"step: band {band} does not reach {n_div * p.fref_hz / 1e9:.4f} GHz in "
                         f"its table ({p.vco_f[row][0] / 1e9:.4f}..{p.vco_f[row][-1] / 1e9:.4f} GHz)")
    tref = 1 / p.fref_hz
    L = Loop(p, row, n_div, code=code, v0=vs, t0=-tref / 2)
    L.align(0.0)
    L.run_until((settle_cycles - 0.5) * tref)
    k0 = L.ref_k                              # first stepped edge: cycle 1
    L.step_k, L.step_s = k0, float(step_s)
    L.vmin = L.vmax = L.vctrl
    L.run_until((k0 + cycles - 0.5) * tref + max(step_s, 0.0))
    e = L.errors()
    out = e[k0:k0 + cycles]
    if len(out) != cycles or np.any(np.isnan(out)):
        raise ValueError("step: a reference edge without its fb edge (cycle slip) in the run")
    if not (p.covers(L.vmin) and p.covers(L.vmax)):
        raise ValueError(f"step: vctrl went over {L.vmin:.4f}..{L.vmax:.4f} V, outside the measured "
                         f"tables (vco {p.vco_v[0]:.4f}..{p.vco_v[-1]:.4f} V, pump "
                         f"{p.pump_v[0]:.4f}..{p.pump_v[-1]:.4f} V)")
    if not full:
        return out
    return dict(errors=out, e0=float(e[k0 - 1]), v_star=vs, vlock=float(vlock),
                vctrl=np.array(L.v_at_ref[k0:k0 + cycles]), vrange=(L.vmin, L.vmax))


def acquire(params, mode, v0, *, t_max=3e-6, hold=16, e0=0.0):
    """The loop closed at t = 0 from vctrl = v0 (C1 and C2 both there) at the band the search picks
    for `mode` (f at vmid nearest mode * fref) and its trim code, fb's first edge e0 after the first
    reference edge. Locked = `hold` consecutive reference edges with fb inside the near window
    (-near_lo <= e <= near_hi); needs tables over 0..vdd.
    Returns dict: locked, t_lock_s (first edge of that run, None if never), band, code, v_star (the
    lock point on the table, None if the band cannot reach it), v_end, v_max, v_min, cycles."""
    p = load(params)
    p.require_full_span("acquire")
    if p.near_lo_s is None or p.near_hi_s is None:
        raise ValueError("acquire needs pfd.near_lo_s and pfd.near_hi_s")
    band = search_band(p, mode)
    code = p.trim_code(band) if p.trim_table is not None else DEFAULT_CODE
    tref = 1 / p.fref_hz
    L = Loop(p, band, mode, code=code, v0=v0, t0=-tref / 2)
    L.align(e0)
    L.run_until(t_max)
    e = L.errors()
    run, t_lock = 0, None
    for k, ek in enumerate(e):
        if not math.isnan(ek) and -p.near_lo_s <= ek <= p.near_hi_s:
            run += 1
            if run == hold:
                t_lock = L.ref_t[k - hold + 1]
                break
        else:
            run = 0
    return dict(locked=t_lock is not None, t_lock_s=t_lock, band=band, code=code,
                v_star=lock_vctrl(p, band, mode), v_end=L.vctrl, v_max=L.vmax, v_min=L.vmin,
                cycles=len(e), errors=e, v_at_ref=np.array(L.v_at_ref), ref_t=np.array(L.ref_t))


def relock_from_vdd(params, mode, **kw):
    """FC-8: acquisition from vctrl at vdd (the pump's DN current near vdd is whatever the table
    says). See acquire()."""
    p = load(params)
    return acquire(p, mode, p.vdd, **kw)
