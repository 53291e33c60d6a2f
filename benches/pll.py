"""The loop's one script: three command benches with every block (signoff/petring.toml).

    python3 benches/pll.py model   block parameters measured at the corner (benches/params.py), the
                                   small-signal loop after trim for each mode (model/linear.py), and
                                   the RTL closed around the model in Icarus through cocotb
                                   (benches/logic.py): bw_mhz, pm_deg (each mode), cold_lock_us,
                                   relock_us (each of the six mode changes)
    python3 benches/pll.py loop    the whole transistor deck at divide-by-8, started at the lock point
                                   with 10 ps of phase error (benches/wholeloop.py): spe_ps,
                                   spe_drift_ps, power_mw
    python3 benches/pll.py step    the whole transistor deck started in lock, the reference stepped by
                                   100 ps, against the model run on what this bench measured: error_pct

Each bench measures what it needs itself at its corner, through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST (benches share no results and write no cache), works in $SIGNOFF_DIR, and exits
non-zero when a simulation fails. By hand: python3 benches/pll.py model --corner ss [--workdir D].
"""
from __future__ import annotations

import argparse
import os
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("bench", choices=["model", "loop", "step"])
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    ap.add_argument("--workdir", default=None)
    args = ap.parse_args()
    wd = Path(os.environ.get("SIGNOFF_DIR") or args.workdir or f"/tmp/runs/{args.bench}/{args.corner}")
    wd.mkdir(parents=True, exist_ok=True)
    raise SystemExit(f"pll.py {args.bench}: not built yet")


if __name__ == "__main__":
    main()
