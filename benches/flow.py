"""The logic's flow bench: petring_logic through the stock ASAP7 OpenROAD flow (flow/run.sh), then
its reports read into the rows logic_setup_slack, logic_hold_slack and logic_violations.

    python3 benches/flow.py              the `flow` bench (command, no_corners): runs flow/run.sh into
                                         $SIGNOFF_DIR/flow (build/runs/flow without signoff) on
                                         FLOW_CORES cores (1 unless set) and prints
                                         setup_slack_ps, hold_slack_ps and violations
    python3 benches/flow.py --read DIR   reads a finished run folder only (no flow run)

Figures:
- setup_slack_ps: worst setup slack of the routed design at the slow library corner (SS, 0.63 V,
  100 C), with that corner's Liberty alone loaded (flow/sta.tcl, RUN/sta_slow.rpt). Printed only when
  that corner has no unconstrained endpoint (check_setup -unconstrained_endpoints): an endpoint left
  untimed, as by a clock on a port that does not exist, fails the row.
- hold_slack_ps: worst hold slack at the fast library corner (FF, 0.77 V, 25 C), RUN/sta_fast.rpt.
- violations: routing DRC (the detailed router's count), antenna (nets and pins), and the finish
  report's max slew, max capacitance and max fanout violation counts; each part on its own line.

A report or section that is missing or cannot be parsed fails the bench: it exits 1 and prints no
figure. The flow's own finish report (both corners in one session) is printed as notes beside.
"""
from __future__ import annotations

import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
DESIGN = "petring_logic"
NUM = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"


class ReportError(Exception):
    """A report or a section of it that is missing or does not parse."""


def section(text, name, where):
    """The lines between '== NAME' and '== end NAME' of a flow/sta.tcl report."""
    m = re.search(rf"^== {re.escape(name)}\n(.*?)^== end {re.escape(name)}$", text, re.M | re.S)
    if not m:
        raise ReportError(f"{where}: section {name} not found")
    return m.group(1)


def worst_slack(text, kind, where):
    """'worst slack max|min X' from a report_worst_slack section, in ps."""
    name = {"max": "setup_worst", "min": "hold_worst"}[kind]
    body = section(text, name, where)
    m = re.fullmatch(rf"\s*worst slack {kind} {NUM}\s*", body)
    if not m:
        raise ReportError(f"{where}: section {name} does not read 'worst slack {kind} N': {body!r}")
    return float(m.group(1))


def unconstrained(text, where):
    """The lines of the check_setup -unconstrained_endpoints section (empty when all are timed)."""
    body = section(text, "unconstrained", where)
    return [ln.strip() for ln in body.splitlines() if ln.strip()]


def corner_of(text, where):
    """The corner a flow/sta.tcl report was made at (its first line)."""
    m = re.match(r"corner (\w+): (.+)", text)
    if not m:
        raise ReportError(f"{where}: no 'corner NAME: libs' line at the top")
    return m.group(1), m.group(2).split()


def finish_count(text, what, where):
    """'max slew violation count N' (or cap, fanout) from the flow's 6_finish.rpt."""
    found = re.findall(rf"^max {what} violation count (\d+)\s*$", text, re.M)
    if len(found) != 1:
        raise ReportError(f"{where}: {len(found)} lines 'max {what} violation count N', want one")
    return int(found[0])


def metric(path, key):
    """One value of an ORFS metrics file (logs/.../*.json)."""
    try:
        d = json.loads(Path(path).read_text())
    except (OSError, ValueError) as e:
        raise ReportError(f"{path}: cannot read ({e})") from e
    if key not in d:
        raise ReportError(f"{path}: no {key}")
    v = d[key]
    if isinstance(v, bool) or not isinstance(v, (int, float)):
        raise ReportError(f"{path}: {key} is not a number ({v!r})")
    return v


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as e:
        raise ReportError(f"{path}: cannot read ({e})") from e


def read_run(run):
    """(figures {name: value or None}, notes [str]) of a finished run folder. Raises ReportError."""
    run = Path(run)
    logs = run / "logs" / "asap7" / DESIGN / "base"
    reps = run / "reports" / "asap7" / DESIGN / "base"
    notes = []
    figures = {}

    slow_p, fast_p = run / "sta_slow.rpt", run / "sta_fast.rpt"
    slow, fast = read_text(slow_p), read_text(fast_p)
    for text, p, want, lib in ((slow, slow_p, "slow", "_SS_"), (fast, fast_p, "fast", "_FF_")):
        name, libs = corner_of(text, p)
        if name != want or not libs or not all(lib in Path(x).name for x in libs):
            raise ReportError(f"{p}: made at corner {name} on {libs}, want {want} ({lib} Liberty only)")

    setup = worst_slack(slow, "max", slow_p)
    hold = worst_slack(fast, "min", fast_p)
    loose = unconstrained(slow, slow_p)
    notes.append(f"setup: worst slack {setup:.2f} ps at the slow corner alone (sta_slow.rpt)")
    notes.append(f"setup at the fast corner alone: {worst_slack(fast, 'max', fast_p):.2f} ps; "
                 f"hold at the slow corner alone: {worst_slack(slow, 'min', slow_p):.2f} ps")
    notes.append(f"hold: worst slack {hold:.2f} ps at the fast corner alone (sta_fast.rpt)")
    if loose:
        m = re.search(r"There are (\d+) unconstrained endpoints", "\n".join(loose))
        count = f"{m.group(1)} endpoints" if m else f"{len(loose)} report lines"
        notes.append(f"setup: FAIL: check_setup finds unconstrained endpoints at the slow corner "
                     f"({count}; the slack of what is timed would read {setup:.2f} ps); "
                     f"setup_slack_ps is not printed")
        notes.extend(f"  unconstrained: {ln}" for ln in loose[:20])
        figures["setup_slack_ps"] = None
    else:
        notes.append("setup: check_setup -unconstrained_endpoints reports none at the slow corner")
        figures["setup_slack_ps"] = setup
    loose_fast = unconstrained(fast, fast_p)
    if loose_fast:
        notes.append(f"hold: note: check_setup finds unconstrained endpoints at the fast corner "
                     f"too ({len(loose_fast)} report lines)")
    figures["hold_slack_ps"] = hold

    finish_p = reps / "6_finish.rpt"
    finish = read_text(finish_p)
    parts = {
        "routing DRC": int(metric(logs / "5_2_route.json", "detailedroute__route__drc_errors")),
        "antenna nets": int(metric(logs / "5_2_route.json", "detailedroute__antenna__violating__nets")),
        "antenna pins": int(metric(logs / "5_2_route.json", "detailedroute__antenna__violating__pins")),
        "max slew": finish_count(finish, "slew", finish_p),
        "max capacitance": finish_count(finish, "cap", finish_p),
        "max fanout": finish_count(finish, "fanout", finish_p),
    }
    for k, v in parts.items():
        notes.append(f"violations: {k} {v}")
    figures["violations"] = sum(parts.values())

    # The flow's own view, both corners in one session (worst of either), for comparison only
    ws = metric(logs / "6_report.json", "finish__timing__setup__ws")
    hs = metric(logs / "6_report.json", "finish__timing__hold__ws")
    notes.append(f"the flow's finish report (slow and fast in one session): setup ws {ws:.2f} ps, "
                 f"hold ws {hs:.2f} ps")
    return figures, notes


def run_flow(run, cores):
    """flow/run.sh into run; returns (exit code, seconds)."""
    t0 = time.time()
    r = subprocess.run(["sh", str(ROOT / "flow" / "run.sh"), str(run), str(cores)], cwd=ROOT)
    return r.returncode, time.time() - t0


def main(argv):
    if len(argv) == 2 and argv[0] == "--read":
        run = Path(argv[1])
    elif not argv:
        run = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "runs" / "flow") / "flow"
        cores = int(os.environ.get("FLOW_CORES", "1"))
        rc, secs = run_flow(run, cores)
        print(f"flow: flow/run.sh {run} {cores}: exit {rc} after {secs:.0f} s on {cores} core(s)")
        if rc != 0:
            print(f"flow bench: FAIL: the flow did not finish (logs under {run}); no figure")
            return 1
    else:
        print(__doc__)
        return 2
    try:
        figures, notes = read_run(run)
    except ReportError as e:
        print(f"flow bench: FAIL: {e}; no figure")
        return 1
    for ln in notes:
        print(ln)
    for name in ("setup_slack_ps", "hold_slack_ps", "violations"):
        if figures[name] is not None:
            print(f"{name} = {figures[name]:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
