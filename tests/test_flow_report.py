"""The flow bench's reading of a finished run (benches/flow.py read_run), on a run folder written
here in the form flow/sta.tcl and ORFS write: figures when every section is there, no setup figure
when endpoints are unconstrained, and a failure for a missing or unparsed section."""
import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import flow  # noqa: E402

LIBS = {"slow": "asap7sc7p5t_AO_RVT_SS_nldm_211120.lib.gz asap7sc7p5t_SEQ_RVT_SS_nldm_220123.lib",
        "fast": "asap7sc7p5t_AO_RVT_FF_nldm_211120.lib.gz asap7sc7p5t_SEQ_RVT_FF_nldm_220123.lib"}


def sta_text(corner, setup, hold, loose=""):
    return (f"corner {corner}: {LIBS[corner]}\n"
            f"== unconstrained\n{loose}== end unconstrained\n"
            f"== setup_worst\nworst slack max {setup}\n== end setup_worst\n"
            f"== hold_worst\nworst slack min {hold}\n== end hold_worst\n"
            "== setup_path\n== end setup_path\n== hold_path\n== end hold_path\n")


def make_run(tmp_path, slow=None, fast=None, finish=None, route=None):
    run = tmp_path / "run"
    logs = run / "logs" / "asap7" / "petring_logic" / "base"
    reps = run / "reports" / "asap7" / "petring_logic" / "base"
    logs.mkdir(parents=True)
    reps.mkdir(parents=True)
    (run / "sta_slow.rpt").write_text(slow if slow is not None else sta_text("slow", 281.61, 62.66))
    (run / "sta_fast.rpt").write_text(fast if fast is not None else sta_text("fast", 284.27, 27.89))
    (reps / "6_finish.rpt").write_text(finish if finish is not None else (
        "max slew violation count 0\nmax fanout violation count 0\nmax cap violation count 1\n"))
    (logs / "5_2_route.json").write_text(json.dumps(route if route is not None else {
        "detailedroute__route__drc_errors": 2, "detailedroute__antenna__violating__nets": 0,
        "detailedroute__antenna__violating__pins": 0}))
    (logs / "6_report.json").write_text(json.dumps({"finish__timing__setup__ws": 281.61,
                                                    "finish__timing__hold__ws": 27.96}))
    return run


def test_clean_run_gives_three_figures(tmp_path):
    figures, notes = flow.read_run(make_run(tmp_path))
    assert figures == {"setup_slack_ps": 281.61, "hold_slack_ps": 27.89, "violations": 3}
    assert "violations: routing DRC 2" in notes and "violations: max capacitance 1" in notes


def test_unconstrained_endpoints_withhold_setup(tmp_path):
    loose = "Warning: There are 161 unconstrained endpoints.\n  band[0]\n"
    figures, notes = flow.read_run(make_run(tmp_path, slow=sta_text("slow", 900, 60, loose)))
    assert figures["setup_slack_ps"] is None
    assert figures["hold_slack_ps"] == 27.89
    assert any("FAIL" in n and "161 endpoints" in n for n in notes)


def test_missing_section_fails(tmp_path):
    text = sta_text("slow", 281.61, 62.66).replace("== end unconstrained\n", "")
    with pytest.raises(flow.ReportError, match="unconstrained"):
        flow.read_run(make_run(tmp_path, slow=text))


def test_unparsed_slack_fails(tmp_path):
    text = sta_text("slow", "INF", 62.66)
    with pytest.raises(flow.ReportError, match="setup_worst"):
        flow.read_run(make_run(tmp_path, slow=text))


def test_report_of_the_wrong_corner_fails(tmp_path):
    with pytest.raises(flow.ReportError, match="want slow"):
        flow.read_run(make_run(tmp_path, slow=sta_text("fast", 281.61, 62.66)))


def test_missing_count_or_metric_fails(tmp_path):
    with pytest.raises(flow.ReportError, match="max fanout"):
        flow.read_run(make_run(tmp_path, finish="max slew violation count 0\n"
                                                "max cap violation count 0\n"))
    with pytest.raises(flow.ReportError, match="drc_errors"):
        flow.read_run(make_run(tmp_path / "b", route={}))
