"""The datasheet's generators (benches/datasheet.py, benches/mode_switch.py), the model's ck edge
record and its jitter transfer, on made-up inputs with known answers."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import datasheet  # noqa: E402
import mode_switch  # noqa: E402
from model import linear  # noqa: E402
from model.loop import Loop  # noqa: E402


def test_every_row_has_a_mark():
    marks = {r["name"]: datasheet.mark(r) for r in datasheet.spec_rows()}
    assert marks["loop_bandwidth"] == "model"
    assert marks["relock"] == "model"
    assert marks["static_phase_error"] == "schematic"
    assert marks["vco_fmin"] == "schematic"
    assert marks["model_agreement"] == "model vs schematic"
    assert marks["small_step_error"] == "model vs schematic"
    assert marks["logic_failures"] == "RTL"
    assert marks["logic_setup_slack"] == "flow"


def test_a_bench_with_no_mark_stops():
    with pytest.raises(SystemExit, match="no mark"):
        datasheet.mark({"name": "x", "figure": "nokit.figure"})


def test_cells_take_the_worst_and_bold_the_outside():
    one_max = {"name": "r", "max": 10}
    assert datasheet.cell(one_max, [1.0, 3.0, 2.0]) == "3"
    assert datasheet.cell(one_max, [1.0, 12.0]) == "**12**"
    one_min = {"name": "r", "min": 55}
    assert datasheet.cell(one_min, [60.5, 64.0]) == "60.5"
    two = {"name": "r", "min": 10, "max": 20}
    assert datasheet.cell(two, [11.0, 19.0, 15.0]) == "11 to 19"
    assert datasheet.cell(two, [9.0, 15.0]) == "**9 to 15**"
    assert datasheet.cell(two, []) == "not measured"


def test_splice_replaces_only_between_the_markers():
    b, e = datasheet.BEGIN, datasheet.END
    text = f"head\n{b}\nold\n{e}\ntail\n"
    assert datasheet.splice(text, f"{b}\nnew\n{e}") == f"head\n{b}\nnew\n{e}\ntail\n"
    with pytest.raises(SystemExit):
        datasheet.splice("no markers", "x")
    with pytest.raises(SystemExit):
        datasheet.splice(f"{e}\n{b}\n", "x")


def trace(periods_ps, lock):
    """A made-up trace: one line a 2 ns reference period from -4 ns, each with one ck period."""
    t = np.arange(len(lock)) * 2e-9 - 4e-9
    p = np.asarray(periods_ps, float)
    return {"t_s": t, "band": np.full(len(t), 8.0), "vctrl_v": np.full(len(t), 0.35),
            "lock": np.asarray(lock, float), "ck_mean_ps": p, "ck_min_ps": p - 1, "ck_max_ps": p + 1}


def test_mode_switch_bounds_and_lock_times():
    # lock high before the write, low from t = 2 ns to 10 ns, high from 12 ns on
    lock = [1, 1, 1, 0, 0, 0, 0, 0, 1, 1, 1]
    per = [250, 250, 250, 240, 300, 210, 260, 333, 333.3, 333.4, 333.3]
    tr = trace(per, lock)
    tr["t_s"] = np.round(tr["t_s"], 15)
    f = mode_switch.summarise(tr, 12e-9, 6)
    assert f["t_fall"] == pytest.approx(2e-9)
    assert f["p_min"] == pytest.approx(209.0)       # the 210 ps period's shortest cycle
    assert f["p_max"] == pytest.approx(334.0)
    assert f["after_lo"] == pytest.approx(332.3) and f["after_hi"] == pytest.approx(334.4)
    assert f["nominal"] == pytest.approx(1e12 / 3e9)
    with pytest.raises(SystemExit, match="lock rises"):
        mode_switch.summarise(tr, 10e-9, 6)


def test_mode_switch_refuses_a_trace_without_periods():
    tr = trace([250] * 11, [1, 1, 1, 0, 0, 0, 0, 0, 1, 1, 1])
    tr["t_s"] = np.round(tr["t_s"], 15)
    tr["ck_min_ps"][5] = np.nan
    with pytest.raises(SystemExit, match="no clk_out period"):
        mode_switch.summarise(tr, 12e-9, 6)


PARAMS = ROOT / "tests" / "cases" / "params_tt.json"


def test_ck_edges_of_a_steady_ring():
    # the pump open and vctrl resting at vmid: every ck period is 1 / f(band, vmid)
    L = Loop(str(PARAMS), band=9, n_div=8, code=8)
    L.pump_en = False
    f = float(L.p.f_hz(9, L.p.vmid_v))
    L.record_ck()
    L.run_until(20e-9)
    p = np.diff(L.ck_t)
    assert abs(len(L.ck_t) - 20e-9 * f) <= 1
    assert np.allclose(p, 1 / f, rtol=1e-9, atol=0)


def test_ck_record_leaves_the_run_as_it_is():
    # the loop closed from vmid on band 9 at /8: the same fb edges and vctrl with the record on
    runs = []
    for rec in (False, True):
        L = Loop(str(PARAMS), band=9, n_div=8, code=8)
        if rec:
            L.record_ck()
        L.run_until(300e-9)
        runs.append((list(L.fb_t), L.vctrl))
    assert len(runs[0][0]) > 100
    assert runs[0] == runs[1]


def test_jitter_transfer_of_a_plain_loop():
    # no delay, no V-to-I or ring poles: |H| is 1 at low frequency, peaks above 0 dB (the
    # filter's zero) and falls past fc; -3 dB lies above fc
    args = (2e-4, 2e9, 8, 2100.0, 40e-12, 0.4e-12, 2e-9)
    f3, pk, fp = linear.jitter_transfer(*args, t_div=0.0)
    fc, pm = linear.fc_pm(*args)
    assert 0.0 < pk < 3.0
    assert fp < fc < f3
    lo = linear.open_loop(2j * math.pi * f3, *args)
    assert abs(lo / (1 + lo)) == pytest.approx(2 ** -0.5, rel=1e-6)


def test_jitter_table_takes_each_mode_and_every_kept_band(tmp_path):
    """The random-jitter table reads each mode's RSS line and each kept band's (benches/pll.py's
    log through model/noise.py report) from a run's model folders: a row a corner, and a row for
    the bands kept within a count where the corner has any; a kept band missing from the log, as
    model/loop.py kept_bands gives them on the run's params.json, fails. Made-up figures; the
    parameter files are the cases' (their kept bands from model/loop.py kept_bands; ff keeps 7 for /8)."""
    def folder(c, kept):
        d = tmp_path / "spec" / "model" / c
        (d / "closed_loop").mkdir(parents=True)
        (d / "closed_loop" / "closed_loop.json").write_text("{}")
        (d / "params.json").write_text((ROOT / "tests" / "cases" / f"params_{c}.json").read_text())
        lines = [f"jitter budget RSS, mode /{n}: {3 + n / 10:.3f} ps against 3.1 ps (over)"
                 for n in (6, 7, 8)]
        lines += [f"jitter budget RSS, mode /{n} band {b} (kept within a count): {3.5 + b / 100:.3f} "
                  f"ps against 3.1 ps (over)" for n, b in kept]
        (d / "command.log").write_text("\n".join(lines) + "\n")
    from model.loop import kept_bands
    from model.params import load
    kept = {c: [(n, b) for n in (6, 7, 8)
                for b in kept_bands(load(ROOT / "tests" / "cases" / f"params_{c}.json"), n)[1:]]
            for c in ("tt", "ss", "ff")}
    assert (8, 7) in kept["ff"]
    for c in ("tt", "ss", "ff"):
        folder(c, kept[c])
    t = datasheet.jitter_table(tmp_path)
    want = []
    for c in ("tt", "ss", "ff"):
        want.append(f"| {c} | 3.600 | 3.700 | 3.800 |")
        if kept[c]:
            cells = [next((f"{3.5 + b / 100:.3f} (band {b})" for m, b in kept[c] if m == n), "—")
                     for n in (6, 7, 8)]
            want.append(f"| {c}, kept within a count | " + " | ".join(cells) + " |")
    assert t[2:2 + len(want)] == want
    folder_ff = tmp_path / "spec" / "model" / "ff" / "command.log"
    folder_ff.write_text("\n".join(l for l in folder_ff.read_text().splitlines() if "band 7" not in l))
    with pytest.raises(SystemExit, match="kept bands"):
        datasheet.jitter_table(tmp_path)


def test_a_stretch_row_takes_its_status_from_the_checks_note():
    """A stretch row is no item of the spec check: the sheet reads met or unmet from the check's
    note on it, and a measured stretch row with no such note stops the sheet."""
    rep = {"checks": {"spec": {"notes": [
        "stretch row duty_cycle, met on the schematic: 51.5 % (at least 48, at most 52) at ff",
        "stretch row supply_jitter, missed on the schematic: 324.0 ps (at most 1.5) at ff"]}}}
    assert datasheet.stretch_status(rep, "duty_cycle") == "met (stretch)"
    assert datasheet.stretch_status(rep, "supply_jitter") == "**unmet** (stretch)"
    with pytest.raises(SystemExit, match="no met or missed note on stretch row duty"):
        datasheet.stretch_status({"checks": {"spec": {"notes": []}}}, "duty")
