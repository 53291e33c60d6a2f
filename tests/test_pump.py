"""The pump bench's two sweeps out from 0.35 V (benches/pump.py): their points split into the
table's four parts, a sweep that stops beyond the row's range and one that stops inside it, on
synthetic currents (no simulation)."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import pump  # noqa: E402

VDD = 0.7


def iup(v):
    return 200e-6 - 30e-6 * (v - 0.35) ** 2


def net(v):
    return 1e-6 * (v - 0.35)


def write_sweep(work, name, end, stop=None):
    """pump_NAME.dat as wrdata writes it (sweep, v(sw), sweep, i(vo1), sweep, i(vo2)), from MID
    to end in STEP steps, or only to `stop` (a sweep that ngspice stopped there)."""
    n = round(abs(end - pump.MID) / pump.STEP)
    sgn = 1 if end > pump.MID else -1
    v = np.round(pump.MID + sgn * pump.STEP * np.arange(n + 1), 6)
    if stop is not None:
        v = v[sgn * v <= sgn * stop + 1e-9]
    (work / f"pump_{name}.dat").write_text("".join(
        f"{x:.6e} {x:.6e} {x:.6e} {iup(x):.9e} {x:.6e} {net(x):.9e}\n" for x in v))


def mismatch_of(curves):
    v = curves[(curves[:, 0] >= pump.LO - 1e-9) & (curves[:, 0] <= pump.HI + 1e-9), 0]
    idn = iup(v) - net(v)
    return float(np.max(np.abs(iup(v) - idn) / ((iup(v) + idn) / 2)) * 100)


def test_the_two_sweeps_give_the_four_parts(tmp_path):
    write_sweep(tmp_path, "down", 0.0)
    write_sweep(tmp_path, "up", VDD)
    pump.write_parts(tmp_path, VDD)
    for name, a, b, _ in pump.sweep_parts(VDD):
        d = pump._part(tmp_path, name, a, b)
        assert d is not None, name
        assert len(d) == round(abs(b - a) / pump.STEP) + 1
        assert np.allclose(d[:, 1], iup(d[:, 0]), rtol=1e-8)
    curves, short, notes = pump.table(tmp_path, VDD, "")
    assert short == 0 and not notes
    assert np.allclose(curves[:, 0], np.round(np.arange(0, VDD + 1e-9, pump.STEP), 6))
    assert pump.mismatch(curves) == pytest.approx(mismatch_of(curves), rel=1e-6)


def test_a_sweep_stopped_beyond_the_row_leaves_the_table_short(tmp_path):
    write_sweep(tmp_path, "down", 0.0)
    write_sweep(tmp_path, "up", VDD, stop=0.635)       # as on the pump-fault copy at tt -40 C
    pump.write_parts(tmp_path, VDD)
    curves, short, notes = pump.table(tmp_path, VDD, "doAnalyses: DC: vsw = 6.400000e-01: "
                                                      "trouble with node \"iref1\"")
    assert short == pytest.approx(65.0)
    assert len(notes) == 1 and "xhi" in notes[0] and "0.640" in notes[0]
    assert curves[0, 0] == 0.0 and curves[-1, 0] == pytest.approx(0.635)
    assert pump.mismatch(curves) == pytest.approx(mismatch_of(curves), rel=1e-6)


def test_a_sweep_stopped_inside_the_row_fails_the_bench(tmp_path):
    write_sweep(tmp_path, "down", 0.0, stop=0.25)
    write_sweep(tmp_path, "up", VDD)
    pump.write_parts(tmp_path, VDD)
    with pytest.raises(RuntimeError, match="row's range"):
        pump.table(tmp_path, VDD, "")
