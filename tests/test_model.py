"""The loop model (model/) on parameter sets written here: its small-signal step response against the
closed-form sampled loop, its refusal of a band table that is not monotonic, its filter update
against a fine numerical integration, the plant's divider controls, the lock range's ends, and the
pump's charge slope in the small-signal and edge-by-edge loops (and the refusal of a file without it)."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import solve_ivp
from scipy.linalg import expm

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import linear, loop, params, plant, step  # noqa: E402

VDD = 0.7
FREF = 500e6


RING = {"pole_hz": 233e6, "zero_hz": 326e6}     # the ring's response as fitted at tt (design run)


SLOPE_V = (0.2, 0.35, 0.5)      # V: where the synthetic files give the charge slope


def with_slope(d, ratio=1.0, codes=range(16), vs=SLOPE_V):
    """d with pump.slope: ratio times the table's (Iup + Idn)/2 at each code and voltage (ratio 1:
    the edge-by-edge loop runs on the table alone)."""
    p = params.load(d)
    d["pump"]["slope"] = [{"code": c, "vout_v": v, "slope_a": ratio * float(p.icp_dc_a(v, c)),
                           "offset_s": 0.0, "icp_dc_a": float(p.icp_dc_a(v, c))}
                          for c in codes for v in vs]
    return d


def param_set(kvco=1.6e9, icp=200e-6, mismatch=0.0, linear_f=False, ring=None, slope_ratio=1.0):
    """A synthetic parameter set: 16 bands 4.4 % apart, f rising with vctrl (exactly linear with
    linear_f), a pump whose UP and DN currents fall off near vdd and near 0, the plan's filter; the
    charge slope slope_ratio times the table's current at every code (None: no pump.slope)."""
    v = np.round(np.linspace(0.0, VDD, 29), 6)
    rows = []
    for b in range(16):
        if linear_f:
            rows.append((3.5e9 * 1.044 ** (b - 8) + kvco * (v - 0.35)).tolist())
        else:
            rows.append((2.6e9 * 1.044 ** b * (0.86 + 0.45 * v - 0.08 * v * v)).tolist())
    if linear_f:
        iup = np.full_like(v, icp * (1 + mismatch / 2))
        idn = np.full_like(v, icp * (1 - mismatch / 2))
    else:
        iup = np.maximum(icp * (1 - np.exp(-(VDD - v) / 0.06)), 1e-6)
        idn = np.maximum(icp * (1 - np.exp(-v / 0.06)), 5e-6)
    d = {"corner": "synthetic", "vdd": VDD, "fref_hz": FREF, "run": "tests/test_model.py",
            "vco": {"vctrl_v": v.tolist(), "f_hz": rows},
            "pump": {"vout_v": v.tolist(), "iup_a": iup.tolist(), "idn_a": idn.tolist(),
                     "icp_code_a": [icp / 24 * (16 + c) for c in range(16)]},
            "lf": {"r_ohm": 2.4e3, "c1_f": 25e-12, "c2_f": 1e-12},
            "pfd": {"reset_s": 30e-12, "near_lo_s": 25e-12, "near_hi_s": 25e-12},
            "div": {"delay_s": 50e-12}, "v2i": {"pole_hz": 500e6}, "vmid_v": VDD / 2,
            "trim": {"table": list(range(16))}}
    if ring is not None:
        d["ring"] = dict(ring)
    return d if slope_ratio is None else with_slope(d, slope_ratio)


# ---------------------------------------------------------------- (1) small-signal step response
def sampled_loop_step(p, kvco, icp, n, step_s, cycles):
    """The closed form of the linearised loop in the z-domain: the state [dv2, dv1, dvl, (dw,) Phi]
    (Phi = integral of the oscillator's control deviation) sampled just before each divider
    crossing, the pump charge Icp * e_k an impulse into C2 at each reference edge, the fb edge's
    deviation -Kvco Phi / (N fref). Transition matrices by scipy's expm (independent of the model's
    eigenvector solution)."""
    r, c1, c2 = p["lf"]["r_ohm"], p["lf"]["c1_f"], p["lf"]["c2_f"]
    wv = 2 * math.pi * p["v2i"]["pole_hz"]
    d = p["div"]["delay_s"]
    T = 1 / p["fref_hz"]
    if "ring" in p:
        wr, wz = 2 * math.pi * p["ring"]["pole_hz"], 2 * math.pi * p["ring"]["zero_hz"]
        A = np.array([[-1 / (r * c2), 1 / (r * c2), 0, 0, 0],
                      [1 / (r * c1), -1 / (r * c1), 0, 0, 0],
                      [wv, 0, -wv, 0, 0],
                      [0, 0, wr, -wr, 0],
                      [0, 0, -wr / wz, 1 + wr / wz, 0]])   # Phi' = w - (vl - w) wr/wz
    else:
        A = np.array([[-1 / (r * c2), 1 / (r * c2), 0, 0],
                      [1 / (r * c1), -1 / (r * c1), 0, 0],
                      [wv, 0, -wv, 0],
                      [0, 0, 1, 0]])
    Ed, Erest = expm(A * d), expm(A * (T - d))
    s = np.zeros(len(A))
    out = []
    for k in range(1, cycles + 1):
        tau = -kvco * s[-1] / (n * p["fref_hz"])     # fb edge deviation
        e = tau - step_s                             # fb - ref, reference late by step_s
        out.append(e)
        s = Ed @ s
        s[0] += icp * e / c2                         # charge at the reference edge
        s = Erest @ s
    return np.array(out)


@pytest.mark.parametrize("ring, ratio", [(None, 1.0), (RING, 1.0), (None, 1.2), (RING, 1.2)])
def test_small_step_against_closed_form_sampled_loop(ring, ratio):
    """The edge-by-edge loop's small-signal gain is the charge slope: with the slope at 1.2 times
    the table's current the model follows the closed form at Icp = 1.2 times the table."""
    kv, icp, n = 1.6e9, 200e-6, 8
    p = param_set(kvco=kv, icp=icp, linear_f=True, ring=ring, slope_ratio=ratio)
    step_s = 1e-12
    got = step.step_response(p, 8, 0.35, n_div=n, step_s=step_s, cycles=40, full=True)
    model = got["errors"] - got["e0"]
    ref = sampled_loop_step(p, kv, ratio * icp, n, step_s, 40)
    # tolerance: 0.1 % of the step on every cycle (the model's pulses have their width, the closed
    # form's are impulses at the reference edge; by hand the two differed by 1.7e-5 of a 1 ps step,
    # 1.7e-3 of a 100 ps one)
    assert np.max(np.abs(model - ref)) <= 1e-3 * step_s, np.abs(model - ref).max()
    # and it is a real response: the first cycle reads the step, later ones correct it
    assert model[0] == pytest.approx(-step_s, rel=1e-3)
    assert abs(model[10]) < 0.5 * step_s


# ---------------------------------------------------------------- (2) non-monotonic band tables
def test_table_not_monotonic_in_vctrl_is_refused():
    p = param_set()
    row = p["vco"]["f_hz"][5]
    row[12] = row[11] * 0.999                          # band 5 falls between points 11 and 12
    with pytest.raises(ValueError, match=r"not monotonic in vctrl: band 5, from vctrl 0\.2750 V"):
        params.load(p)


def test_table_not_monotonic_in_band_is_refused():
    p = param_set()
    b8 = p["vco"]["f_hz"][8]
    # band 9 just above band 8 below point 20 and just under it from there (still rising in vctrl)
    p["vco"]["f_hz"][9] = [f * (1.005 if j < 20 else 0.9999) for j, f in enumerate(b8)]
    with pytest.raises(ValueError, match=r"not monotonic in band: at vctrl 0\.5000 V band 8"):
        params.load(p)


def test_reduced_parameter_file_is_accepted_and_checked():
    """The step bench's file: one band, a few points near the lock point, no trim or near."""
    full = param_set(linear_f=True)
    v = [0.30, 0.32, 0.34, 0.36, 0.38, 0.40]
    red = {"fref_hz": FREF, "vdd": VDD, "lf": full["lf"], "pfd": {"reset_s": 30e-12},
           "div": {"delay_s": 50e-12}, "v2i": {"pole_hz": 500e6},
           "vco": {"vctrl_v": v, "f_hz": [[3.5e9 + 1.6e9 * (x - 0.35) + 500e6 * 0 for x in v]]},
           "pump": {"vout_v": v, "iup_a": [200e-6] * 6, "idn_a": [200e-6] * 6,
                    "slope": [{"code": 8, "vout_v": 0.35, "slope_a": 240e-6, "offset_s": 0.0}]}}
    red["vco"]["f_hz"][0] = [4.0e9 + 1.6e9 * (x - 0.35) for x in v]
    e = step.step_response(red, 8, 0.35, n_div=8, step_s=100e-12, cycles=40)
    assert e.shape == (40,) and e[0] == pytest.approx(-100e-12, abs=1e-12)
    red["vco"]["f_hz"][0][3] = red["vco"]["f_hz"][0][2]
    with pytest.raises(ValueError, match="band 0"):
        step.step_response(red, 8, 0.35)


# ---------------------------------------------------------------- (3) filter update
@pytest.mark.parametrize("ring", [None, RING])
def test_filter_update_against_fine_integration(ring):
    """Closed-form update of C2, C1, the V-to-I lag (the ring's lag) and the phase over a sequence
    of constant pump currents, against solve_ivp (DOP853, rtol 1e-11) of the same equations."""
    p = params.load(param_set(ring=ring))
    L = loop.Loop(p, band=8, n_div=8, v0=0.35)
    r, c1, c2, wv = p.r_ohm, p.c1_f, p.c2_f, 2 * math.pi * p.v2i_pole_hz
    wr = 2 * math.pi * ring["pole_hz"] if ring else 0.0
    kz = ring["pole_hz"] / ring["zero_hz"] if ring else 0.0
    seq = [(37e-12, 210e-6), (400e-12, 0.0), (30e-12, -3e-6), (1.2e-9, 0.0), (900e-12, -190e-6),
           (2e-9, 0.0), (250e-12, 150e-6)]
    x = np.array([0.35, 0.33, 0.34, 0.345][:len(L.x)])
    L.x = x.copy()
    th = 0.0

    def rhs(t, y, i):
        v2, v1, vl, w = y[0], y[1], y[2], (y[3] if ring else 0.0)
        vo = w - kz * (vl - w) if ring else vl
        dy = [(i - (v2 - v1) / r) / c2, (v2 - v1) / (r * c1), wv * (v2 - vl)]
        if ring:
            dy.append(wr * (vl - w))
        return dy + [float(p.f_hz(8, vo))]

    y = np.concatenate([x, [0.0]])
    for h, i in seq:
        z0, u = L._modal(i)
        th += L._dtheta(h, z0, u)
        L.x = L._states(h, z0, u)[0]
        sol = solve_ivp(rhs, (0, h), y, args=(i,), method="DOP853", rtol=1e-11,
                        atol=[1e-13] * len(x) + [1e-9], max_step=h / 200)
        y = sol.y[:, -1]
        assert np.max(np.abs(L.x - y[:-1])) < 1e-9          # V
        assert abs(th - y[-1]) < 1e-5                         # ck cycles (2.5 fs at 4 GHz)


# ---------------------------------------------------------------- small-signal loop, plant
def test_open_loop_by_hand_nominal():
    """The plan's nominal loop (R 2.4 k, C1 25 p, C2 1 p, Icp 200 uA, Kvco 1.6 GHz/V, /8):
    fc = Icp R Kvco / (2 pi N) = 15.3 MHz before C2 and the delays; with them about 14.6 MHz and
    62.5 deg (sampling delay only), 60 deg with a 354 MHz V-to-I pole and 50 ps of divider."""
    fc, pm = linear.fc_pm(200e-6, 1.6e9, 8, 2.4e3, 25e-12, 1e-12, 2e-9)
    assert fc == pytest.approx(14.6e6, rel=0.01) and pm == pytest.approx(62.5, abs=0.3)
    fc, pm = linear.fc_pm(200e-6, 1.6e9, 8, 2.4e3, 25e-12, 1e-12, 2e-9, 50e-12, 354e6)
    assert 14e6 < fc < 15e6 and 59 < pm < 61
    # the ring's pole and right-half-plane zero take their phase at fc and leave fc nearly alone
    fc2, pm2 = linear.fc_pm(200e-6, 1.6e9, 8, 2.4e3, 25e-12, 1e-12, 2e-9, 50e-12, 354e6, 233e6, 326e6)
    lag = math.degrees(math.atan(fc2 / 233e6) + math.atan(fc2 / 326e6))
    assert fc2 == pytest.approx(fc, rel=0.01) and pm2 == pytest.approx(pm - lag, abs=0.2)
    # the magnitude is 1 at fc
    s = 2j * math.pi * fc
    assert abs(linear.open_loop(s, 200e-6, 1.6e9, 8, 2.4e3, 25e-12, 1e-12, 2e-9, 50e-12, 354e6)) \
        == pytest.approx(1.0, rel=1e-9)


def test_plant_divider_controls():
    pl = plant.Plant(param_set())
    pl.set_controls(bias_en=1)
    assert pl.advance(50e-9) == []                       # divider held: fb low
    pl.set_controls(div_rst_n=1, sel=2)
    e = np.diff(pl.advance(100e-9))
    f8 = params.load(param_set()).f_hz(8, VDD / 2)
    assert np.allclose(e, 8 / f8, rtol=1e-9)             # /8 at vmid, pump off
    pl.set_controls(sel=0)                               # /6 from the next terminal count
    e = np.diff(pl.advance(150e-9))
    assert e[0] == pytest.approx(8 / f8, rel=1e-9) or e[0] == pytest.approx(6 / f8, rel=1e-9)
    assert np.allclose(e[1:], 6 / f8, rtol=1e-9)


def test_relock_from_vdd_runs():
    """FC-8: from vctrl at vdd with the synthetic pump (DN falls to 5 uA at vdd) the loop returns."""
    r = step.relock_from_vdd(param_set(), 8, t_max=1.5e-6)
    assert r["locked"] and r["t_lock_s"] < 1.5e-6


# ---------------------------------------------------------------- events against fine stepping
def fine_stepped(p, band, n, code, v0, e0, t0, t_end, dt):
    """The same loop by brute force: RK4 on a dt grid (split at the reference, feedback and reset
    events), pump current re-read every step, PFD and divider as in the model's docstring."""
    T = 1 / p.fref_hz
    r, c1, c2, wv = p.r_ohm, p.c1_f, p.c2_f, 2 * math.pi * p.v2i_pole_hz
    y = np.array([v0, v0, v0, 0.0])
    th_next = p.f_hz(band, v0) * (e0 - p.div_delay_s - t0)
    t, k, fbq, up, dn, reset_until, t_ref, t_dn, errs = t0, 0, [], False, False, None, None, None, []

    def deriv(y, i):
        return np.array([(i - (y[0] - y[1]) / r) / c2, (y[0] - y[1]) / (r * c1),
                         wv * (y[0] - y[2]), float(p.f_hz(band, y[2]))])

    while t < t_end:
        evs = [k * T] + fbq[:1] + ([reset_until] if reset_until is not None else [])
        te = min([e for e in evs if e > t] + [t + dt])
        h = te - t
        i = (float(p.iup_a(y[0], code)) if up else 0.0) - (float(p.idn_a(y[0], code)) if dn else 0.0)
        k1 = deriv(y, i)
        k2 = deriv(y + h / 2 * k1, i)
        k3 = deriv(y + h / 2 * k2, i)
        k4 = deriv(y + h * k3, i)
        yn = y + h / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
        if yn[3] >= th_next > y[3]:
            fbq.append(t + (th_next - y[3]) / (yn[3] - y[3]) * h + p.div_delay_s)
            th_next += n
        y, t = yn, te
        if reset_until is not None and reset_until <= t:
            up = dn = False
            reset_until = None
        if k * T <= t:
            tr, k = k * T, k + 1
            if reset_until is None and not up:
                up = True
                if dn:
                    errs.append(t_dn - tr)
                    reset_until = tr + p.reset_s
                else:
                    t_ref = tr
            else:
                errs.append(math.nan)
        if fbq and fbq[0] <= t:
            tf = fbq.pop(0)
            if reset_until is None and not dn:
                dn, t_dn = True, tf
                if up:
                    errs.append(tf - t_ref)
                    reset_until = tf + p.reset_s
    return np.array(errs)


@pytest.mark.parametrize("dv, e0", [(0.0, 300e-12), (0.05, -500e-12)])
def test_edge_by_edge_against_fine_stepping(dv, e0):
    """Large errors (300 ps late, 500 ps early with vctrl 50 mV high), nonlinear tables, pump
    current following vctrl: 12 cycles of the model against RK4 at 1 ps steps, within 0.5 ps
    (by hand over 30 cycles at 0.5 ps steps: 0.06 and 0.22 ps apart)."""
    p = params.load(param_set())
    n, band = 8, loop.search_band(p, 8)
    v0 = loop.lock_vctrl(p, band, n) + dv
    T = 1 / p.fref_hz
    L = loop.Loop(p, band, n, code=band, v0=v0, t0=-T / 2)
    L.align(e0)
    L.run_until(11.5 * T)
    ref = fine_stepped(p, band, n, band, v0, e0, -T / 2, 11.5 * T, 1e-12)
    got = L.errors()
    assert len(got) == len(ref) == 12
    assert np.max(np.abs(got - ref)) < 0.5e-12, np.abs(got - ref).max()


def test_plant_near_and_hooks():
    """near from the PFD pair: a forced fb 40 ps late reads not near, 10 ps late near; a stopped fb
    reads not near (the DR-4 cases' hooks)."""
    pl = plant.Plant(param_set())
    pl.set_controls(bias_en=1, div_rst_n=1)
    pl.hold_offset(40e-12)
    pl.advance(20e-9)
    assert not pl.near and pl.phase_error_s == pytest.approx(40e-12, abs=1e-15)
    pl.hold_offset(10e-12)
    pl.advance(40e-9)
    assert pl.near and pl.phase_error_s == pytest.approx(10e-12, abs=1e-15)
    pl.hold_offset(-20e-12)
    pl.advance(60e-9)
    assert pl.near and pl.phase_error_s == pytest.approx(-20e-12, abs=1e-15)
    pl.stop_fb()
    assert pl.advance(80e-9) == []
    assert not pl.near


def test_settle_release_drift_moves_the_lock_point():
    """With v2i.settle_step = +0.5 % (tau 0.2 us) a loop locked with settle = 1, where the table's
    f(band, v) / 1.005 = N fref, ends after the release where the table's f(band, v) = N fref (the
    table is settle = 0 with the drift over)."""
    d = param_set()
    d["v2i"].update(settle_step=0.005, settle_tau_s=0.2e-6)
    p = params.load(d)
    band = loop.search_band(p, 8)
    v1 = p.v_for_f(band, 8 * p.fref_hz * 1.005)
    T = 1 / p.fref_hz
    L = loop.Loop(p, band, 8, code=band, v0=v1, t0=-T / 2)
    L.set_settle(True)
    L.align(0.0)
    L.run_until(0.3e-6)
    assert L.vctrl == pytest.approx(v1, abs=0.2e-3)
    L.set_settle(False)
    L.run_until(2.8e-6)
    assert L.vctrl == pytest.approx(loop.lock_vctrl(p, band, 8), abs=0.2e-3)
    assert abs(L.last_error()) < 2e-12


def test_new_loop_reads_the_table_without_drift():
    """A new Loop is settle = 0 long past: with a drift in the file it locks where the table's f
    gives N fref, as without one."""
    d = param_set()
    d["v2i"].update(settle_step=0.005, settle_tau_s=0.2e-6)
    p = params.load(d)
    band = loop.search_band(p, 8)
    v0 = loop.lock_vctrl(p, band, 8)
    T = 1 / p.fref_hz
    L = loop.Loop(p, band, 8, code=band, v0=v0, t0=-T / 2)
    L.align(0.0)
    L.run_until(0.5e-6)
    assert L.vctrl == pytest.approx(v0, abs=0.2e-3)


def test_ring_response_fit_recovers_known_values():
    """model/ringfit.py on a synthetic step (233 MHz pole, 326 MHz zero, V-to-I 709 MHz) read period
    by period at 4 GHz: the fit returns both within 1 %."""
    from model import ringfit
    P = np.full(60, 0.25e-9)
    t_mid = -0.5e-9 + P * np.arange(60) + 0.0371e-9
    y = ringfit.period_means(t_mid, P, 233e6, 326e6, 709e6)
    pole, zero, rms = ringfit.fit(t_mid, y, P, 709e6)
    assert pole == pytest.approx(233e6, rel=0.01) and zero == pytest.approx(326e6, rel=0.01)
    assert rms < 1e-4


# ---------------------------------------------------------------- lock range, charge slope
def test_lock_range_ends_on_a_synthetic_table():
    """The ends of band 11's lock range at /8 on the linear table: f(11, v) at the midpoints of the
    neighbours' counts at vmid, k = N fref / f there, Kvco k times the slope; and the search on the
    table scaled by k just inside (outside) an end keeps band 11 (leaves it)."""
    kv = 1.6e9
    d = param_set(kvco=kv, linear_f=True)
    p = params.load(d)
    n, target = 8, 8 * FREF
    band = loop.search_band(p, n)
    assert band == 11
    fm = [3.5e9 * 1.044 ** (b - 8) for b in (10, 11, 12)]           # f at vmid = 0.35 V
    lo, lock, hi = loop.lock_range(p, band, n)
    assert [x["end"] for x in (lo, lock, hi)] == ["low", "lock", "high"]
    for x, mid in ((lo, 0.5 * (fm[0] + fm[1])), (hi, 0.5 * (fm[1] + fm[2]))):
        assert x["vctrl"] == pytest.approx(0.35 + (mid - fm[1]) / kv, abs=1e-9)
        assert x["k"] == pytest.approx(target / mid, rel=1e-9)
        assert x["kvco_hz_per_v"] == pytest.approx(target / mid * kv, rel=1e-6)
    assert lock["k"] == pytest.approx(1.0) and lock["vctrl"] == pytest.approx(loop.lock_vctrl(p, band, n))
    for x, inside, outside in ((lo, 1 - 1e-6, 1 + 1e-6), (hi, 1 + 1e-6, 1 - 1e-6)):
        for scale, kept in ((inside, True), (outside, False)):
            ds = param_set(kvco=kv, linear_f=True)
            ds["vco"]["f_hz"] = (np.array(ds["vco"]["f_hz"]) * x["k"] * scale).tolist()
            ps = params.load(ds)
            assert (loop.search_band(ps, n) == band) is kept
            if kept:
                assert loop.lock_vctrl(ps, band, n) == pytest.approx(x["vctrl"], abs=1e-5)


def test_lock_range_of_an_outer_band_ends_at_the_table():
    """Band 0 has no lower neighbour: its low end is the table's first point."""
    p = params.load(param_set(kvco=1.6e9, linear_f=True))
    n = 5                                     # 2.5 GHz: band 0 (2.47 GHz at vmid) is the nearest
    assert loop.search_band(p, n) == 0
    lo, _, hi = loop.lock_range(p, 0, n)
    assert lo["vctrl"] == pytest.approx(0.0) and hi["vctrl"] > 0.35


@pytest.mark.parametrize("k, want", [(1.02, [8, 7]), (1.035, [7])])
def test_kept_bands_within_one_long_window_count(k, want):
    """kept_bands: the search band, then any band whose error at vmid is within 1/68 of the search
    band's. Bands 4.4 % apart, /7 (3.5 GHz): with the table x 1.02, band 8 reads +2.0 % and band 7
    -2.3 % (0.3 % apart: both); x 1.035, band 7 -0.86 % and band 8 +3.5 % (2.6 % apart: band 7)."""
    d = param_set(kvco=1.6e9, linear_f=True)
    d["vco"]["f_hz"] = (np.array(d["vco"]["f_hz"]) * k).tolist()
    p = params.load(d)
    assert loop.kept_bands(p, 7) == want and want[0] == loop.search_band(p, 7)


def test_linear_uses_the_charge_slope():
    """Icp of the small-signal loop is the charge slope at (code, v), linear in v between the
    code's points, not the table's current; fc and pm follow it."""
    d = param_set(kvco=1.6e9, linear_f=True)
    p0 = params.load(d)
    d["pump"]["slope"] = [{"code": c, "vout_v": v, "slope_a": s, "offset_s": 1e-12}
                          for c in range(16) for v, s in ((0.2, 220e-6), (0.5, 250e-6))]
    p = params.load(d)
    figs = linear.loop_figures(p)
    for f in figs:
        want = 220e-6 + 30e-6 * (f["vctrl"] - 0.2) / 0.3
        assert f["icp_a"] == pytest.approx(want, rel=1e-9)
        assert f["icp_dc_a"] == pytest.approx(float(p0.icp_dc_a(f["vctrl"], f["code"])), rel=1e-9)
        fc, pm = linear.fc_pm(want, f["kvco_hz_per_v"], f["mode"], p.r_ohm, p.c1_f, p.c2_f,
                              1 / FREF, p.div_delay_s, p.v2i_pole_hz)
        assert f["bw_hz"] == pytest.approx(fc, rel=1e-9) and f["pm_deg"] == pytest.approx(pm, abs=1e-9)
    rf = linear.range_figures(p)
    kept = [(n, b) for n in linear.MODES for b in loop.kept_bands(p, n)]
    assert len(rf) == 3 * len(kept) and [f["end"] for f in rf[:3]] == ["low", "lock", "high"]
    assert all(f["search"] for f in rf[:9]) and not any(f["search"] for f in rf[9:])
    assert [(f["mode"], f["band"]) for f in rf[9::3]] == [
        (n, b) for n, b in kept if b != loop.search_band(p, n)]
    at_lock = [f for f in rf if f["end"] == "lock" and f["search"]]
    assert [f["bw_hz"] for f in at_lock] == pytest.approx([f["bw_hz"] for f in figs], rel=1e-9)


@pytest.mark.parametrize("e", [4e-12, 40e-12])
def test_loop_charge_near_lock_follows_the_slope(e):
    """A pair held at offset e carries r Icp e within SLOPE_SPAN of lock and the table's Icp beyond
    it: charge a cycle Icp (e + (r - 1) min(e, SLOPE_SPAN)) (equal UP and DN currents, so the
    reset adds none)."""
    r, icp = 1.2, 200e-6
    p = params.load(param_set(icp=icp, linear_f=True, slope_ratio=r))
    L = loop.Loop(p, band=8, n_div=8, code=8, v0=0.35, t0=0.0)
    L.set_hold(e)
    L.run_until(4.5e-9)
    q0 = p.c1_f * L.x[1] + p.c2_f * L.x[0]
    L.run_until(6.5e-9)
    q1 = p.c1_f * L.x[1] + p.c2_f * L.x[0]
    want = icp * (e + (r - 1) * min(e, loop.SLOPE_SPAN))
    assert q1 - q0 == pytest.approx(want, rel=1e-6)


def test_file_without_the_charge_slope_is_refused():
    """The small-signal loop, the edge-by-edge loop and the plant refuse a file with no
    pump.slope, and linear refuses a kept band's code that has no point."""
    d = param_set(slope_ratio=None)
    with pytest.raises(ValueError, match="pump.slope"):
        linear.loop_figures(d)
    with pytest.raises(ValueError, match="pump.slope"):
        linear.range_figures(d)
    with pytest.raises(ValueError, match="pump.slope"):
        loop.Loop(d, band=8)
    with pytest.raises(ValueError, match="pump.slope"):
        plant.Plant(d)
    d = with_slope(param_set(slope_ratio=None), 1.1, codes=[0])
    with pytest.raises(ValueError, match="no point at trim code"):
        linear.loop_figures(d)
    d = param_set()
    d["pump"]["slope"][0].pop("slope_a")
    with pytest.raises(ValueError, match=r"pump.slope\[0\].slope_a missing"):
        params.load(d)


# ---------------------------------------------------------------- DR-10: the divider's limit
def plant_periods(d, band, vctrl, t_end=120e-9):
    """fb periods (s) of the plant at `band`, vctrl held (pump off, pre off), /8."""
    pl = plant.Plant(d, vctrl0=vctrl)
    pl.set_controls(bias_en=1, band=band, sel=2, div_rst_n=1)
    return np.diff(pl.advance(t_end))


def test_divider_below_its_limit_takes_every_edge():
    """A limit above every frequency the run reaches changes nothing: the fb periods, a step
    response and an acquisition from vdd equal those of a file without the limit."""
    d0 = param_set()
    d1 = param_set()
    d1["div"]["max_hz"] = 17e9
    assert np.array_equal(plant_periods(d0, 8, 0.3), plant_periods(d1, 8, 0.3))
    b = 8
    a0 = step.step_response(d0, b, 0.35, step_s=100e-12, cycles=30)
    a1 = step.step_response(d1, b, 0.35, step_s=100e-12, cycles=30)
    assert np.array_equal(a0, a1)
    r0 = step.relock_from_vdd(d0, 8, t_max=1.5e-6)
    r1 = step.relock_from_vdd(d1, 8, t_max=1.5e-6)
    assert r0["t_lock_s"] == r1["t_lock_s"] and r0["band"] == r1["band"]


def test_divider_above_its_limit_drops_edges():
    """Above the limit fm the divider counts at fd = fm (1 - DROP_SLOPE (f/fm - 1)): the fb period
    grows to N / fd (counts read low); far enough above, fd reaches 0 and fb stops."""
    d = param_set()
    p = params.load(d)
    band, vctrl = 12, 0.4
    f = float(p.f_hz(band, vctrl))
    for excess in (0.02, 0.05, 0.1):
        d["div"]["max_hz"] = f / (1 + excess)
        fm = d["div"]["max_hz"]
        fd = fm * (1 - loop.DROP_SLOPE * (f / fm - 1))
        per = plant_periods(d, band, vctrl)
        assert len(per) > 5 and np.allclose(per, 8 / fd, rtol=1e-9)
        assert per[0] > 8 / f * (1 + excess)               # longer than without the limit
    d["div"]["max_hz"] = f / 1.3                            # fd would be below 0: no count at all
    assert len(plant_periods(d, band, vctrl)) == 0
    d["div"]["max_hz"] = f * 1.001                          # just below the limit: every edge
    assert np.allclose(plant_periods(d, band, vctrl), 8 / f, rtol=1e-9)


def test_divider_limit_in_the_file_is_checked():
    d = param_set()
    d["div"]["max_hz"] = -1.0
    with pytest.raises(ValueError, match="div.max_hz"):
        params.load(d)
    d["div"]["max_hz"] = 5e9
    assert params.load(d).div_max_hz == 5e9
    del d["div"]["max_hz"]
    assert params.load(d).div_max_hz is None
