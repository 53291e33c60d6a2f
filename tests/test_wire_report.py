"""The wire-load report's reading of runs (benches/wire_report.py), no simulation: a row with
`corners` is judged at those corners only, as `signoff run` writes it, whatever `signoff sim` wrote."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import wire_report  # noqa: E402


def test_rows_with_corners_keep_only_their_corners():
    lim = wire_report.limits()
    assert lim["power"]["corners"] == ["tt"]
    vals = {("power", "tt"): [6.2], ("power", "ss"): [6.0], ("power", "ff"): [6.6],
            ("random_jitter", "ff"): [3.7], ("vco_fmin", "ss temp=-40"): [1.7],
            ("static_phase_error", "ss"): [5.0]}
    kept = wire_report.judged(vals, lim)
    assert set(kept) == {("power", "tt"), ("vco_fmin", "ss temp=-40"), ("static_phase_error", "ss")}
