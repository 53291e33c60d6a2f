"""CI's time by bench: each run point's wall time and its ngspice runs' CPU, read from a sign-off
run's folder, with the host's yardstick (the duty bench's ngspice CPU at ff).

    python3 benches/run_time.py build/signoff/petring

A point's wall time runs from signoff's command line (command.log.cmd, written as it starts) to
the last write of its log; its CPU is the sum of the `spice.run: N s of CPU` lines of the ngspice
logs beneath it (the logic and the flow run no ngspice: their CPU is not in it).
"""
from __future__ import annotations

import re
import sys
from collections import defaultdict
from pathlib import Path

CPU_LINE = re.compile(r"^spice\.run: ([\d.]+) s of CPU", re.M)


def points(run: Path):
    """(part, bench, point, wall s, ngspice CPU s, ngspice runs) for every command a run made."""
    out = []
    for cmd in sorted(run.rglob("command.log.cmd")):
        log = cmd.with_suffix("")
        folder = cmd.parent
        rel = folder.relative_to(run).parts
        wall = log.stat().st_mtime - cmd.stat().st_mtime if log.exists() else float("nan")
        cpu, n = 0.0, 0
        for f in folder.rglob("*.log"):
            if f.name == "command.log":
                continue
            for m in CPU_LINE.finditer(f.read_text(errors="replace")):
                cpu += float(m.group(1))
                n += 1
        part = "/".join(rel[:-2]) if len(rel) > 2 else rel[0]
        out.append((part, rel[-2], rel[-1], wall, cpu, n))
    return out


def main():
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    run = Path(sys.argv[1])
    rows = points(run)
    if not rows:
        sys.exit(f"run_time: no command.log.cmd under {run}: not a sign-off run's folder")
    by_bench = defaultdict(lambda: [0.0, 0.0, 0.0, 0])
    print(f"{'part':<28} {'bench':<12} {'point':<18} {'wall s':>8} {'ngspice CPU s':>14} {'runs':>5}")
    for part, bench, point, wall, cpu, n in rows:
        print(f"{part:<28} {bench:<12} {point:<18} {wall:8.0f} {cpu:14.0f} {n:5d}")
        b = by_bench[(part, bench)]
        b[0] += wall
        b[1] = max(b[1], wall)
        b[2] += cpu
        b[3] += n
    print()
    print(f"{'part':<28} {'bench':<12} {'wall s, sum':>12} {'longest':>8} {'ngspice CPU s':>14}")
    for (part, bench), (w, wmax, c, _) in sorted(by_bench.items(), key=lambda kv: -kv[1][2]):
        print(f"{part:<28} {bench:<12} {w:12.0f} {wmax:8.0f} {c:14.0f}")
    total = sum(r[4] for r in rows)
    print(f"ngspice CPU, all points: {total:.0f} s ({total / 3600:.2f} core-hours)")
    duty = [r for r in rows if r[0] == "spec" and r[1] == "duty" and r[2] == "ff"]
    if duty and duty[0][5]:
        print(f"yardstick: the duty bench's ngspice CPU at ff {duty[0][4]:.0f} s")
    else:
        print("yardstick: no duty bench point at ff with ngspice CPU lines in this run")


if __name__ == "__main__":
    main()
