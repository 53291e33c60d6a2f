"""The whole-loop benches' lock-point search (benches/wholeloop.py lock_point) on synthetic
oscillators f(vctrl): a stand-in for the oscillator runs, no simulation."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import wholeloop  # noqa: E402

F = wholeloop.F_TARGET
BAND, GUESS = wholeloop.LOCK_GUESS["tt"]


class FakeOsc:
    """wholeloop.Oscillator's interface over a function f(band, vctrl): run() returns the reading of
    each plateau and logs every run's levels."""

    def __init__(self, f, vdd=0.7, dt=3e-12):
        self.f, self.vdd, self.runs, self.dt = f, vdd, [], dt
        self.ck_edges = np.arange(40) * 0.25e-9

    def run(self, band, levels, kind):
        self.runs.append((band, tuple(round(v, 6) for v in levels), kind))   # the deck's 1 uV
        fs = [self.f(band, v) for v in levels]
        return fs, np.array([2e-9, 4e-9, 6e-9]), [(0.0, 1.0)] * len(levels)


def dip(band, v):
    """Band GUESS's reading near the lock point as a 1 ps run can give it: rising into 0.31214 V,
    where it reads 30 kHz below 4.0 GHz, then falling to 0.3124 V, where it jumps up and rises again
    (1.75 GHz/V; 66 MHz above 4.0 GHz at the band run's 0.35 V). On it the search before the
    repair (benches/wholeloop.py of commit 89194d3) made the same bracketing run from oscillator
    run 3 on (0.312057 and 0.312257 V, each time): its nearest point (0.31214 V, 30 kHz off) and
    the secant with the band run's point never changed, and it failed after five bracketing
    runs. With the repair its third bracketing run (0.312257 and 0.312457 V) brackets 4.0 GHz."""
    assert band == BAND
    if v >= 0.3124:
        return F + 1.75e9 * (v - 0.3124)
    return F - 30e3 - 1e9 * abs(v - 0.31214)


def test_search_never_repeats_a_run_and_ends_within_v_tol():
    osc = FakeOsc(dip)
    lp = wholeloop.lock_point(osc, "tt", band_run=True)
    levels = [r[1] for r in osc.runs]
    assert len(levels) == len(set(levels)), osc.runs          # no run made twice
    (lo, hi), (f_lo, f_hi) = lp["bracket"]
    assert hi - lo <= wholeloop.V_TOL + 1e-12
    assert f_lo < F <= f_hi
    assert lo <= lp["vlock"] <= hi
    assert abs(lp["vlock"] - 0.3124) < wholeloop.V_TOL        # the crossing of the synthetic band


def test_linear_band_locks_in_one_bracketing_run_at_its_crossing():
    v0 = GUESS + 0.05e-3
    osc = FakeOsc(lambda b, v: F + 1.75e9 * (v - v0))
    lp = wholeloop.lock_point(osc, "tt", band_run=False)
    assert len(osc.runs) == 1
    assert lp["vlock"] == pytest.approx(v0, abs=1e-9)


def test_runs_pointing_at_each_other_send_the_next_between_them():
    # a run at c read below 4.0 GHz and one at c + V_TOL above (their means): the next centre goes
    # between them, and a centre with nowhere new to go raises instead of repeating a run
    c = 0.3
    runs = [(c, (F - 2e3, F - 1e3)), (c + wholeloop.V_TOL, (F + 1e3, F + 2e3))]
    assert wholeloop.untried(c + 0.01e-3, runs) == pytest.approx(c + wholeloop.V_TOL / 2)
    assert wholeloop.untried(c + 0.5e-3, runs) == c + 0.5e-3                 # far from both: kept
    runs.append((c + wholeloop.V_TOL / 2, (F + 1e3, F - 1e3)))
    with pytest.raises(RuntimeError, match="not run"):
        wholeloop.untried(c + 0.01e-3, runs)


class FinerStepOsc(FakeOsc):
    """The failure of the doubled-wire loop run at ff (design notes, Whole loop and benches): the
    second oscillator run stops on ngspice's time step and is made again at 0.75 times the step,
    which reads the band 435 ppm faster (2.79 GHz/V, so its crossing lies 0.62 mV lower); every
    later run is made at the finer step."""

    def __init__(self, v0):
        super().__init__(self.reading, dt=2e-12)
        self.v0 = v0

    def reading(self, band, v):
        shift = 435e-6 * F if self.dt < 2e-12 else 0.0
        return F + shift + 2.79e9 * (v - self.v0)

    def run(self, band, levels, kind):
        if len(self.runs) == 1:
            self.dt = 1.5e-12
        return super().run(band, levels, kind)


def test_search_drops_points_of_the_coarser_step_and_locks_at_the_finer():
    v0 = GUESS + 3.5e-3
    osc = FinerStepOsc(v0)
    lp = wholeloop.lock_point(osc, "tt", band_run=False)
    v_fine = v0 - 435e-6 * F / 2.79e9
    assert lp["dt"] == 1.5e-12
    (lo, hi), (f_lo, f_hi) = lp["bracket"]
    assert f_lo < F <= f_hi and lo <= lp["vlock"] <= hi
    assert abs(lp["vlock"] - v_fine) < 1e-6
    assert all(p[1] == pytest.approx(osc.reading(BAND, p[0])) for p in lp["points"])


def trace(e0, settled, tau=3.0, first=None, n=40):
    """A first-order settling from e0 to settled (s), time constant tau cycles; first replaces
    cycle 2's error."""
    e = settled + (e0 - settled) * np.exp(-np.arange(n) / tau)
    if first is not None:
        e[1] = first
    return e


def test_start_check_judges_against_the_settled_error():
    # CL-7's case: ss with the wires doubled, +9.29 ps settling to -4.99 ps, passes
    assert wholeloop.start_misses(trace(9.29e-12, -4.99e-12)) == []
    # a loop that does not move from its start fails
    assert any("did not halve" in m for m in wholeloop.start_misses(trace(9.3e-12, -5e-12, tau=1e3)))
    # a first correction away from the settled value fails
    assert any("wrong sign" in m for m in wholeloop.start_misses(trace(9.3e-12, 0.0, first=12e-12)))



def test_spe_windows_are_the_two_last_ten_cycle_windows():
    assert wholeloop.spe_windows(40) == ((21, 30), (31, 40))
    assert wholeloop.spe_windows(100) == ((81, 90), (91, 100))
    with pytest.raises(ValueError):
        wholeloop.spe_windows(30)


PARAMS = Path(__file__).resolve().parent / "cases" / "params_tt.json"


def model_trace(start, n=40):
    """The model's own answer to a start of `start` (s) from lock on tests/cases/params_tt.json
    (band 9, /8), as wholeloop.small_step runs it: reference edges early by start, fb late."""
    import json
    from model.step import step_response
    p = json.loads(PARAMS.read_text())
    m = step_response(p, 9, 0.31, n_div=8, step_s=-start, cycles=n, full=True)
    return p, np.asarray(m["errors"]), m["e0"]


def test_small_step_reads_zero_on_the_model_itself():
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
    # a long run of the model from a 10 ps start, moved by a static error as a transistor run may
    # be: its start from its last 10 cycles' mean is the model's own start, and no difference
    p, e, e0 = model_trace(10e-12, n=400)
    r = wholeloop.small_step(p, 9, 0.31, e + 2e-12)
    assert r["start_s"] == pytest.approx(e[0] - e[-10:].mean(), abs=1e-16)
    assert r["start_s"] == pytest.approx(10e-12, abs=0.05e-12)
    assert r["pct"] < 0.5
    # the same trace with its deviation from its static error 0.8 times as large after cycle 1 (a
    # weaker correction): about a fifth of the largest deviation after the start
    tr = e - e0
    tr[1:] *= 0.8
    r = wholeloop.small_step(p, 9, 0.31, tr + e0)
    d = tr[:40] - tr[30:40].mean() - ((e - e0)[:40] - (e - e0)[30:40].mean())
    assert r["pct"] == pytest.approx(np.max(np.abs(d)) / 10e-12 * 100, rel=0.05)
    assert r["pct"] > 5


def test_small_step_refuses_a_run_without_a_start_or_with_a_gap():
    p, e, _ = model_trace(10e-12)
    with pytest.raises(RuntimeError, match="no step"):
        wholeloop.small_step(p, 9, 0.31, np.full(40, 1e-12))
    e = e.copy()
    e[12] = np.nan
    with pytest.raises(RuntimeError, match="paired"):
        wholeloop.small_step(p, 9, 0.31, e)


def test_locked_run_reads_every_reference_edge_it_was_given():
    # a deck whose reference lost its first edge: the feedback edge there has no partner
    t = np.arange(0, 30e-9, 1e-12)
    rises = 2e-9 + 2e-9 * np.arange(12)
    vdd = 0.7

    def clock(rs):
        v = np.zeros_like(t)
        for r in rs:
            v += vdd * (np.clip((t - r + 10e-12) / 20e-12, 0, 1) - np.clip((t - r - 1e-9 + 10e-12) / 20e-12, 0, 1))
        return v
    ck = np.where((t * 4e9) % 1 < 0.5, vdd, 0.0)     # 4 GHz, 8 ck periods a feedback period
    w = dict(t=t, ref=clock(rises), fb=clock(rises + 5e-12), ck=ck)
    ref_e, err, counts = wholeloop.edge_errors(w, vdd, rises)
    assert err == pytest.approx(np.full(12, 5e-12), abs=1e-15)
    assert set(counts) == {8}
    w["ref"] = clock(rises[1:])
    with pytest.raises(RuntimeError, match="reference edges read"):
        wholeloop.edge_errors(w, vdd, rises)


def test_shared_lock_made_once_for_step_and_loop(tmp_path, monkeypatch):
    """shared_lock(): the step and loop benches of one sign-off run at one corner get one lock point
    and one parameter set; the second reads what the first made (stand-ins for find_lock and
    step_params, no simulation), and another corner makes its own."""
    calls = []

    def fake_find_lock(corner, wd, dt, band_run=True):
        calls.append(("lock", corner, Path(wd).name))
        (Path(wd) / "lock_point.txt").write_text("band 9 vctrl 0.310000 V\n")
        return "hdr", "cells", 0.7, {"band": 9, "vlock": 0.31}, None

    def fake_step_params(corner, hdr, cells, vdd, lp, wd, osc=None):
        calls.append(("params", corner, Path(wd).name))
        return {"corner": corner, "vco": {"band": lp["band"]}}

    monkeypatch.setattr(wholeloop, "find_lock", fake_find_lock)
    monkeypatch.setattr(wholeloop, "step_params", fake_step_params)
    monkeypatch.setattr(wholeloop.spice, "header", lambda c: f"* {c}\n.temp {25 if c == 'tt' else 125}\n")
    monkeypatch.setattr(wholeloop.spice, "vdd", lambda c: 0.7)
    got = {}
    for bench, corner in [("step", "tt"), ("loop", "tt"), ("loop", "ss")]:
        wd = tmp_path / "spec" / bench / corner
        wd.mkdir(parents=True)
        monkeypatch.setenv("SIGNOFF_DIR", str(wd))
        # signoff titles each bench's netlist with the bench's name (clean-clone run of f74f664)
        monkeypatch.setattr(wholeloop.spice, "cells",
                            lambda b=bench: f"* The cells of bench {b}\n.subckt pfd a\n.ends pfd\n")
        got[bench, corner] = wholeloop.shared_lock(corner, wd, None)
    assert calls == [("lock", "tt", "tt"), ("params", "tt", "tt"),
                     ("lock", "ss", "ss"), ("params", "ss", "ss")]
    assert got["loop", "tt"][3] == got["step", "tt"][3]
    assert got["loop", "tt"][5] == got["step", "tt"][5] == {"corner": "tt", "vco": {"band": 9}}
    note = (tmp_path / "spec" / "loop" / "tt" / "lock_point.txt").read_text()
    assert "read from" in note and str(tmp_path / "spec" / "step" / "tt") in note


def test_shared_lock_outside_signoff_makes_its_own(tmp_path, monkeypatch):
    """A bench run without SIGNOFF_DIR (a design run) finds its own lock point every time."""
    calls = []
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setattr(wholeloop, "find_lock",
                        lambda c, wd, dt, band_run=True: calls.append(c) or
                        ("hdr", "cells", 0.7, {"band": 9, "vlock": 0.31}, None))
    monkeypatch.setattr(wholeloop, "step_params", lambda *a, **k: {})
    monkeypatch.setattr(wholeloop.spice, "header", lambda c: f"* {c}\n")
    monkeypatch.setattr(wholeloop.spice, "cells", lambda: "cells")
    monkeypatch.setattr(wholeloop.spice, "vdd", lambda c: 0.7)
    for _ in range(2):
        wholeloop.shared_lock("tt", tmp_path, None)
    assert calls == ["tt", "tt"]
