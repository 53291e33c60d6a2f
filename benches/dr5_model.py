"""DR-5 in the loop model: the locked run started with C1 off its lock point, and what the
40-cycle window can tell (design run; benches/wholeloop.py's `make dr5` is the transistor run).

For each parameter file (tests/cases/params_ss.json at its divide-by-8 band 11, params_tt.json
at band 9; the bands of the band plan of 85 uA steps) the model starts at its own lock point with C1 (the filter's v1) offset by 0, +2 and
-2 mV and fb 10 ps late, as the loop bench does, runs 41 reference cycles, and prints the mean
phase error over cycles 9-11, 21-30 and 31-40 and the drift |mean 21-30 - mean 31-40|.

With one slow closed-loop root of time constant tau, a start error that moves the 31-40 mean by m
gives a drift of m (exp(10 Tref / tau) - 1): loop_settled (drift <= 1 ps) flags every move over
1 ps only when exp(10 Tref / tau) >= 2, i.e. tau <= 10 Tref / ln 2 = 28.9 ns.

    build/venv/bin/python benches/dr5_model.py
"""
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model.loop import Loop, lock_vctrl  # noqa: E402
from model.params import load  # noqa: E402


def run(pfile, band, off_mv, e0=10e-12):
    p = load(json.loads(Path(pfile).read_text()))
    vs = lock_vctrl(p, band, 8)
    tref = 1 / p.fref_hz
    L = Loop(p, band, 8, code=p.trim_code(band), v0=vs, t0=-tref / 2)
    L.x[1] += off_mv * 1e-3          # C1's voltage (v1) off the lock point
    L.align(e0)
    L.run_until(41.5 * tref)
    e = np.array(L.errors()) * 1e12
    return [float(np.nanmean(e[a - 1:b])) for a, b in ((9, 11), (21, 30), (31, 40))]


def main():
    for name, band in (("params_ss.json", 11), ("params_tt.json", 9)):
        for off in (0, 2, -2):
            a, b, c = run(ROOT / "tests/cases" / name, band, off)
            print(f"{name} band {band} C1 {off:+d} mV: cycles 9-11 {a:+.3f} ps, 21-30 {b:+.3f} ps, "
                  f"31-40 {c:+.3f} ps, drift {abs(b - c):.3f} ps")


if __name__ == "__main__":
    main()
