"""Build rtl/ and run a cocotb test module in one simulator (cocotb_tools.runner).

    python tests/cocotb/run.py --sim icarus|verilator --out DIR [--module logic_cases]
                               [--testcase NAME ...] [--env KEY=VALUE ...]

Writes DIR/<sim>/results.xml (cocotb's) and DIR/<sim>/cases.jsonl (one line a case, from
harness.report). Run as its own process by benches/logic.py, so that a simulator that crashes or
hangs takes only itself down.
"""
from __future__ import annotations

import argparse
import os
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
RTL = sorted((ROOT / "rtl").glob("*.sv"))
TOP = "petring_logic"


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--sim", required=True, choices=["icarus", "verilator"])
    ap.add_argument("--out", required=True)
    ap.add_argument("--module", default="logic_cases")
    ap.add_argument("--testcase", nargs="*", default=None)
    ap.add_argument("--env", nargs="*", default=[])
    a = ap.parse_args()
    from cocotb_tools.runner import get_runner

    out = Path(a.out).resolve() / a.sim
    out.mkdir(parents=True, exist_ok=True)
    results = out / "cases.jsonl"
    if results.exists():
        results.unlink()
    env = {"PETRING_SIM": a.sim, "PETRING_RESULTS": str(results),
           "PYTHONPATH": os.pathsep.join([str(HERE), str(ROOT), os.environ.get("PYTHONPATH", "")])}
    for kv in a.env:
        k, _, v = kv.partition("=")
        env[k] = v
    import cocotb_tools.runner as cr
    cr.MAX_PARALLEL_BUILD_JOBS = 1          # one core: the C++ build of Verilator runs one job
    runner = get_runner(a.sim)
    build_args = ["--timing"] if a.sim == "verilator" else []
    runner.build(sources=RTL, hdl_toplevel=TOP, build_dir=out / "build", build_args=build_args,
                 timescale=("1ns", "1ps"), always=True)
    runner.test(test_module=a.module, hdl_toplevel=TOP, build_dir=out / "build", test_dir=out,
                results_xml=str(out / "results.xml"), extra_env=env, testcase=a.testcase,
                seed=1)


if __name__ == "__main__":
    sys.path.insert(0, str(HERE))
    main()
