"""The fail-safe rule: a run is stopped by its own CPU time, never by the wall clock, so a loaded or
slower host gives the same verdict, later (benches/spice.py run and run_tool)."""
import os
import re
import subprocess
import sys
import textwrap
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import spice  # noqa: E402

# an RC driven by a sine: about 0.7 s of CPU for 100 ns at a 1 ps step
DECK = """* guard test deck
v1 a 0 sin(0 1 1g)
r1 a b 1k
c1 b 0 1p
.tran {step} {stop}
.control
run
let top = vecmax(v(b))
echo "vb_max = $&top"
.endc
.end
"""


def cpu_of(log):
    m = re.search(r"spice\.run: ([\d.]+) s of CPU, limit (\d+) s", log)
    assert m, "the log does not give the run's CPU time"
    return float(m.group(1))


def test_run_past_its_limit_fails_with_the_reason(tmp_path):
    with pytest.raises(spice.SimError) as e:
        spice.run(DECK.format(step="1p", stop="20u"), tmp_path, "long", cpu_s=2)
    text = str(e.value)
    assert "stopped at its CPU limit of 2 s" in text, text
    reached = float(re.search(r"at ([\d.]+) ns of simulated time", text).group(1))
    assert 0 < reached < 20e3, text
    assert cpu_of((tmp_path / "long.log").read_text()) >= 2


def test_progress_is_read_to_the_end(tmp_path):
    """The simulated time reaches the callback as the run goes; a callback that raises does not stop
    the pipe being read (ngspice would block there, spending no CPU), and its error comes after."""
    seen = []
    spice.run(DECK.format(step="1p", stop="100n"), tmp_path / "a", "deck", progress=seen.append)
    assert seen and seen == sorted(seen) and seen[-1] <= 100e-9

    def bad(t):
        raise ValueError("progress failed")
    with pytest.raises(ValueError, match="progress failed"):
        spice.run(DECK.format(step="1p", stop="100n"), tmp_path / "b", "deck", progress=bad)
    assert "vb_max" in (tmp_path / "b" / "deck.log").read_text()


def test_tool_past_its_limit_is_stopped():
    t0 = time.time()
    r = spice.run_tool([sys.executable, "-c", "while True: pass"], 1)
    assert r.returncode != 0
    assert time.time() - t0 < 30


def test_slow_host_does_not_cut_a_run_short(tmp_path):
    """The same deck, niced and sharing one core with a busy loop, takes longer on the wall clock
    than its limit, which is three times its idle CPU, and still passes."""
    log = spice.run(DECK.format(step="1p", stop="100n"), tmp_path / "idle", "deck")
    idle = cpu_of(log)
    limit = max(3 * idle, 1.0)
    cpu = sorted(os.sched_getaffinity(0))[0]
    helper = textwrap.dedent(f"""
        import os, sys, time
        sys.path.insert(0, {str(ROOT / 'benches')!r})
        import spice
        os.sched_setaffinity(0, {{{cpu}}})
        os.nice(10)
        t0 = time.time()
        log = spice.run(open({str(tmp_path / 'idle' / 'deck.sp')!r}).read(), {str(tmp_path / 'busy')!r},
                        "deck", cpu_s={limit!r})
        print("wall", time.time() - t0)
    """)
    busy = subprocess.Popen([sys.executable, "-c", "while True: pass"])
    try:
        os.sched_setaffinity(busy.pid, {cpu})
        r = subprocess.run([sys.executable, "-c", helper], capture_output=True, text=True)
    finally:
        busy.kill()
        busy.wait()
    assert r.returncode == 0, r.stdout + r.stderr
    wall = float(r.stdout.split()[-1])
    assert wall > limit, f"the busy core did not slow the run (wall {wall:.2f} s, limit {limit:.2f} s)"
    busy_log = (tmp_path / "busy" / "deck.log").read_text()
    assert cpu_of(busy_log) < limit
    assert spice.figures(busy_log) == spice.figures(log) != {}


def test_no_wall_clock_limit_in_the_benches():
    """No bench, test or model file hands a wall-clock time-out to a run."""
    hits = []
    for path in [*ROOT.glob("benches/*.py"), *ROOT.glob("tests/**/*.py"), *ROOT.glob("model/*.py")]:
        if path.name == Path(__file__).name:
            continue
        for k, line in enumerate(path.read_text().splitlines(), start=1):
            if re.search(r"\btimeout\s*=|TIMEOUT|TimeoutExpired|signal\.alarm", line):
                hits.append(f"{path.relative_to(ROOT)}:{k}: {line.strip()}")
    assert not hits, "\n".join(hits)
