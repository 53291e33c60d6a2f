"""DR-5 in the loop model: the locked run started with C1 off its lock point, and what the
locked run's windows can tell (design run; benches/wholeloop.py's `make dr5` is the transistor run).

For each parameter file (tests/cases/params_ss.json at its divide-by-8 band 11, params_tt.json
at band 9; the bands of the band plan of 85 uA steps) the model starts at its own lock point with C1 (the filter's v1) offset by 0, +2 and
-2 mV and fb 10 ps late, as the loop bench does, runs the locked run's cycles (--cycles, 100 by
default as the loop bench at tt and ss; 40 gives the specification's run), and prints the mean
phase error over cycles 9-11, 21-30, 31-40 and the two last 10-cycle windows, the drift over the
specification's windows (|mean 21-30 - mean 31-40|), the drift over the two last windows, and
spe (|mean of the last window|, as the loop bench reads spe_ps) with its move from the C1 +0 mV run.

With one slow closed-loop root of time constant tau, a start error that moves the 31-40 mean by m
gives a drift of m (exp(10 Tref / tau) - 1): loop_settled (drift <= 1 ps) flags every move over
1 ps only when exp(10 Tref / tau) >= 2, i.e. tau <= 10 Tref / ln 2 = 28.9 ns.

    build/venv/bin/python benches/dr5_model.py [--cycles N]
"""
import argparse
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model.loop import Loop, lock_vctrl  # noqa: E402
from model.params import load  # noqa: E402


def run(pfile, band, off_mv, cycles, e0=10e-12):
    """Signed window means (ps): 9-11, 21-30, 31-40, and the last window but one and the last
    window when the run is longer than 40 cycles."""
    p = load(json.loads(Path(pfile).read_text()))
    vs = lock_vctrl(p, band, 8)
    tref = 1 / p.fref_hz
    L = Loop(p, band, 8, code=p.trim_code(band), v0=vs, t0=-tref / 2)
    L.x[1] += off_mv * 1e-3          # C1's voltage (v1) off the lock point
    L.align(e0)
    L.run_until((cycles + 1.5) * tref)
    e = np.array(L.errors()) * 1e12
    if len(e) < cycles:
        raise RuntimeError(f"dr5_model: {len(e)} cycles read where {cycles} were run")
    wins = ((9, 11), (21, 30), (31, 40)) + (((cycles - 19, cycles - 10), (cycles - 9, cycles))
                                             if cycles > 40 else ())
    return wins, [float(np.mean(e[a - 1:b])) for a, b in wins]


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--cycles", type=int, default=100, help="the locked run's length (40 at least)")
    n = ap.parse_args().cycles
    if n < 40:
        ap.error("--cycles: 40 at least (the specification's windows end at cycle 40)")
    for name, band in (("params_ss.json", 11), ("params_tt.json", 9)):
        base = None
        for off in (0, 2, -2):
            wins, m = run(ROOT / "tests/cases" / name, band, off, n)
            base = m[-1] if base is None else base
            ws = ", ".join(f"{a}-{b} {v:+.3f}" for (a, b), v in zip(wins, m))
            drifts = f"drift 21-30/31-40 {abs(m[1] - m[2]):.3f} ps"
            if n > 40:
                drifts += (f", {wins[3][0]}-{wins[3][1]}/{wins[4][0]}-{wins[4][1]} "
                           f"{abs(m[3] - m[4]):.3f} ps")
            print(f"{name} band {band} C1 {off:+d} mV, {n} cycles: means (ps) {ws}; {drifts}; "
                  f"spe {abs(m[-1]):.3f} ps, move {abs(m[-1]) - abs(base):+.3f} ps "
                  f"(signed mean {m[-1] - base:+.3f} ps)")


if __name__ == "__main__":
    main()
