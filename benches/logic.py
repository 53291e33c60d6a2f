"""The logic's bench: the cocotb cases of tests/cocotb/logic_cases.py in Icarus and in Verilator.

    python3 benches/logic.py                     the `logic` bench (command, no_corners): every case
                                                 in both simulators; prints each case's result as a
                                                 plain line and `failures = N`, the total over both
    python3 benches/logic.py relock-plot PARAMS PNG TITLE
                                                 docs/relock.png: closed_loop() on PARAMS, then the
                                                 /6 -> /8 relock trace drawn (band, vctrl, lock)

    python3 benches/logic.py vco-table VCO_RUN BASE OUT NAME NOTE
                                                 a case table: BASE (tests/cases/params_<corner>.json)
                                                 with its oscillator table replaced by the one the vco
                                                 bench wrote under VCO_RUN (one vco_table.csv), named
                                                 NAME (ss_crossed: FC-11's crossed passive spread;
                                                 tt_cold: tt at -40 C); NOTE says which run

closed_loop(params_json, workdir) is the `model` bench's part (benches/pll.py calls it): the RTL
closed around the model in Icarus on that parameter file; cold lock and the six relocks.

Each simulator runs as its own process (tests/cocotb/run.py) under a CPU-time fail-safe; a simulator
that cannot build or run, a case missing from its results, or a case that failed, counts as a
failure. reset_no_x runs in Icarus only (Verilator has no X).
"""
from __future__ import annotations

import json
import os
import re
import subprocess
import sys
import textwrap
import time
import xml.etree.ElementTree as ET
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
COCOTB = ROOT / "tests" / "cocotb"
SIMS = ("icarus", "verilator")
sys.path.insert(0, str(HERE))
import spice  # noqa: E402

# s of CPU a process, the fail-safe of each simulator's run (its compile and its simulation): the
# whole bench takes 350 s of CPU here, most of it Verilator's run of every case
CPU_S = 1800
CLOSED_LOOP_CPU_S = 600        # the model bench's closed loop in Icarus: about 7 s


def case_names(module="logic_cases"):
    """(name, icarus_only) of every cocotb case in the module, in order, read from its source."""
    src = (COCOTB / f"{module}.py").read_text()
    out = []
    for m in re.finditer(r"@cocotb\.test\(([^)]*(?:\)[^)]*)?)\)\s*\nasync def (\w+)\(", src):
        out.append((m.group(2), 'SIM != "icarus"' in m.group(1)))
    if not out:
        raise RuntimeError(f"no cocotb cases found in {module}.py")
    return out


def run_sim(sim, out, module="logic_cases", env=None, cpu_s=CPU_S):
    """Run the module's cases in one simulator. Returns (results {name: pass|fail|skip}, figures
    {name: text}, note) where note says why nothing ran, if so."""
    out = Path(out)
    cmd = [sys.executable, str(COCOTB / "run.py"), "--sim", sim, "--out", str(out), "--module", module]
    if env:
        cmd += ["--env"] + [f"{k}={v}" for k, v in env.items()]
    log = out / f"{sim}.log"
    out.mkdir(parents=True, exist_ok=True)
    note = ""
    with open(log, "w") as fh:
        rc = spice.run_tool(cmd, cpu_s, stdout=fh, stderr=subprocess.STDOUT, cwd=ROOT).returncode
    results = {}
    xml = out / sim / "results.xml"
    if xml.exists():
        for tc in ET.parse(xml).getroot().iter("testcase"):
            name = tc.get("name")
            if tc.find("failure") is not None or tc.find("error") is not None:
                results[name] = "fail"
            elif tc.find("skipped") is not None:
                results[name] = "skip"
            else:
                results[name] = "pass"
    else:
        note = (f"no results (exit {rc}; log {log}; each process stops after {cpu_s:.0f} s of "
                f"CPU)")
    figures = {}
    jl = out / sim / "cases.jsonl"
    if jl.exists():
        for line in jl.read_text().splitlines():
            d = json.loads(line)
            figures[d["case"]] = d["figure"]
    return results, figures, note


def logic_bench(workdir):
    t0 = time.time()
    cases = case_names()
    failures = 0
    lines = []
    for sim in SIMS:
        ts = time.time()
        results, figures, note = run_sim(sim, Path(workdir))
        for name, icarus_only in cases:
            if icarus_only and sim != "icarus":
                lines.append(f"{sim} {name}: not run (Icarus only: Verilator has no X or Z)")
                continue
            r = results.get(name)
            if r != "pass":
                failures += 1
            why = {"pass": "pass", "fail": "FAIL", "skip": "FAIL (skipped)", None: "FAIL (did not run)"}[r]
            fig = figures.get(name, note or "no figure reported")
            lines.append(f"{sim} {name}: {why}: {fig}".replace(" = ", ": "))
        lines.append(f"{sim}: run time {time.time() - ts:.0f} s" + (f" ({note})" if note else ""))
    for ln in lines:
        print(ln)
    print(f"logic bench: both simulators in {time.time() - t0:.0f} s")
    print(f"failures = {failures}")
    return failures


def closed_loop(params_json, workdir, ck=False):
    """The RTL in Icarus closed around the model on params_json: {"cold_lock_s", "relock_s" (the six
    changes, "6->7" ...), "traces" (a CSV a change: t, band, vctrl, lock, and with ck the clk_out
    period columns), "trace" (the /6 -> /8 one), ...}. Raises on any failure (no lock included)."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    res_file = workdir / "closed_loop.json"
    if res_file.exists():
        res_file.unlink()
    results, _, note = run_sim("icarus", workdir / "cocotb", module="closed_loop",
                               env={"PETRING_PARAMS": str(Path(params_json).resolve()),
                                    "PETRING_OUT": str(workdir), "PETRING_CK": "1" if ck else "0"},
                               cpu_s=CLOSED_LOOP_CPU_S)
    if results.get("closed_loop") != "pass" or not res_file.exists():
        raise RuntimeError(f"closed loop on {params_json} failed: {note or results} "
                           f"(log {workdir / 'cocotb' / 'icarus.log'})")
    with open(res_file) as fh:
        return json.load(fh)


def relock_plot(trace_csv, png, title):
    import matplotlib
    import matplotlib.ticker
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np
    d = np.genfromtxt(trace_csv, delimiter=",", skip_header=2)
    t = d[:, 0] * 1e6
    fig, ax = plt.subplots(3, 1, figsize=(7, 5.2), sharex=True)
    ax[0].step(t, d[:, 1], where="post")
    ax[0].set_ylabel("band")
    ax[0].yaxis.set_major_locator(matplotlib.ticker.MaxNLocator(integer=True))
    ax[1].plot(t, d[:, 2] * 1e3)
    ax[1].set_ylabel("vctrl (mV)")
    ax[2].step(t, d[:, 3], where="post", color="C2")
    ax[2].set_ylabel("lock")
    ax[2].set_yticks([0, 1])
    ax[2].set_xlabel("time from the MODE write /6 -> /8 (us)")
    for a in ax:
        a.grid(alpha=0.3)
    fig.suptitle(textwrap.fill(title, 110), fontsize=8)
    fig.tight_layout()
    fig.savefig(png, dpi=110)


def vco_table(vco_run, base, out, name, note):
    """tests/cases/params_<name>.json: the base file's loop (pump, filter, PFD, divider, vmid, trim)
    with the oscillator table of another vco run (the passive spread crossed, FC-11, or another
    temperature). Only the band table changes: the logic's search and lock are what the cases
    exercise on it."""
    import numpy as np
    tabs = sorted(Path(vco_run).rglob("vco_table.csv"))
    if len(tabs) != 1:
        raise SystemExit(f"vco-table: {len(tabs)} vco_table.csv under {vco_run}, want one")
    d = np.genfromtxt(tabs[0], delimiter=",", names=True)
    names = d.dtype.names
    if "vctrl_v" not in names or any(f"band{b}_hz" not in names for b in range(16)):
        raise SystemExit(f"vco-table: {tabs[0].name} lacks vctrl_v or a band column")
    v = d["vctrl_v"]
    if np.any(np.diff(v) <= 0) or abs(v[0]) > 1e-6:
        raise SystemExit("vco-table: the vctrl grid does not rise from 0")
    p = json.loads(Path(base).read_text())
    folder = tabs[0].parent.name
    p["vco"] = {"vctrl_v": [round(float(x), 6) + 0.0 for x in v],
                "f_hz": [[float(f"{x:.6e}") for x in d[f"band{b}_hz"]] for b in range(16)]}
    cmd = (f"python3 benches/logic.py vco-table VCO_RUN {Path(base).as_posix()} "
           f"{Path(out).as_posix()} {name} NOTE")
    p["generated"] = (f"generated by benches/logic.py vco-table ({cmd}); do not edit: the "
                      f"oscillator table of the vco bench's point {folder} ({note}), the rest of "
                      f"{Path(base).name}")
    p["corner"] = name
    p["run"] = (f"vco table: {note}, point {folder}; table top {v[-1]:.3f} V (the model holds f flat "
                f"from there to vdd); loop (pump, filter, PFD, divider, vmid) at {p['temp']:g} C: "
                f"{p.get('run', '')}")
    Path(out).write_text(json.dumps(p, indent=1) + "\n")
    return p


def main():
    if len(sys.argv) > 1 and sys.argv[1] == "vco-table":
        if len(sys.argv) != 7:
            raise SystemExit("usage: benches/logic.py vco-table VCO_RUN BASE OUT NAME NOTE")
        vco_table(*sys.argv[2:7])
        return 0
    if len(sys.argv) > 1 and sys.argv[1] == "relock-plot":
        params, png, title = sys.argv[2], sys.argv[3], sys.argv[4]
        wd = Path(os.environ.get("SIGNOFF_DIR") or str(ROOT / "build" / "runs" / "logic" / "relock"))
        res = closed_loop(params, wd)
        print(f"cold lock {res['cold_lock_s'] * 1e6:.3f} us; relock (us): "
              + ", ".join(f"{k} {v * 1e6:.3f}" for k, v in res["relock_s"].items()))
        relock_plot(res["trace"], png, title)
        return 0
    wd = Path(os.environ.get("SIGNOFF_DIR") or str(ROOT / "build" / "runs" / "logic" / "bench"))
    logic_bench(wd)
    return 0


if __name__ == "__main__":
    sys.exit(main())
