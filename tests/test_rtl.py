"""The calibration logic (rtl/) read by the tools: Verilator's lint with every warning on, and Yosys
(read_slang, hierarchy, synth) with no warning; the planted logic fault still applies to a copy.
A missing tool fails its test. The logic's behaviour is the cocotb bench (benches/logic.py)."""
import re
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import spice  # noqa: E402

# s of CPU a tool run may take (spice.run_tool); each takes a few seconds here
CPU_S = 300
RTL = sorted(str(p) for p in (ROOT / "rtl").glob("*.sv"))
TOP = "petring_logic"
FAULT = ROOT / "tests" / "faults" / "search_highest_not_above.patch"


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed: the check cannot run")
    return path


def test_rtl_present():
    names = {Path(p).name for p in RTL}
    assert f"{TOP}.sv" in names, f"rtl/{TOP}.sv missing (found {sorted(names)})"


def test_verilator_lint_clean():
    r = spice.run_tool([tool("verilator"), "--lint-only", "-Wall", "--top-module", TOP, *RTL],
                       CPU_S, capture_output=True, text=True)
    out = r.stdout + r.stderr
    assert r.returncode == 0, out
    assert not re.search(r"%(Warning|Error)", out), out


def test_yosys_reads_and_synthesises(tmp_path):
    script = (f"read_slang {' '.join(RTL)} --top {TOP}; hierarchy -check -top {TOP}; "
              f"synth -top {TOP}; stat")
    r = spice.run_tool([tool("yosys"), "-p", script], CPU_S, capture_output=True, text=True,
                       cwd=tmp_path)
    out = r.stdout + r.stderr
    assert r.returncode == 0, out[-3000:]
    assert "Build succeeded: 0 errors, 0 warnings" in out, out[-3000:]
    warn = [ln for ln in out.splitlines() if ln.lstrip().lower().startswith("warning")]
    assert not warn, "\n".join(warn)
    m = re.search(r"Number of cells:?\s+(\d+)", out) or re.search(r"(\d+)\s+cells", out)
    assert m and int(m.group(1)) > 100, "synth produced no logic"


def test_logic_fault_applies_to_a_copy(tmp_path):
    assert FAULT.exists(), f"{FAULT} missing"
    head = FAULT.read_text().splitlines()[0]
    assert "deliberate test bug" in head.lower(), head
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    r = spice.run_tool([tool("patch"), "-p1", "--dry-run", "-i", str(FAULT)], CPU_S, cwd=tmp_path,
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
