"""docs/near-window.png: the near window's edges at every corner and temperature, from near bench runs.

Reads the command.log of each run folder that `signoff sim signoff/petring.toml near --corner C
--at temp=-40,25,125 --out DIR` leaves under DIR/spec/near/<corner>_temp_<T>/, and draws, for each
corner and temperature, both edges of the unseeded cell and the range of seeds 1-30 against the
25 +- 5 ps band of the project's row near_window.

    python3 benches/near_plot.py PNG TITLE DIR [DIR ...]
"""
from __future__ import annotations

import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ORDER = ["tt", "ss", "ff"]


def read(dirs):
    rows = []
    for d in dirs:
        for run in sorted(Path(d).glob("spec/near/*_temp_*")):
            m = re.fullmatch(r"(\w+)_temp_(-?[0-9.]+)", run.name)
            log = (run / "command.log").read_text()
            f = {}
            for k in ("near_lo_ps", "near_hi_ps"):
                v = re.findall(rf"^{k} = (-?[0-9.]+)$", log, re.M)
                if len(v) != 1:
                    raise SystemExit(f"near_plot: {run}: {k} printed {len(v)} times")
                f[k] = float(v[0])
            lo = [float(x) for x in re.findall(r"^near_seed_lo_ps = (-?[0-9.]+)$", log, re.M)]
            hi = [float(x) for x in re.findall(r"^near_seed_hi_ps = (-?[0-9.]+)$", log, re.M)]
            if len(lo) != 30 or len(hi) != 30:
                raise SystemExit(f"near_plot: {run}: {len(lo)} / {len(hi)} seed lines, want 30")
            rows.append((m.group(1), float(m.group(2)), f["near_lo_ps"], f["near_hi_ps"], lo, hi))
    if not rows:
        raise SystemExit("near_plot: no near runs under " + " ".join(dirs))
    return sorted(rows, key=lambda r: (ORDER.index(r[0]), r[1]))


def main():
    if len(sys.argv) < 4:
        raise SystemExit(__doc__)
    png, title, dirs = sys.argv[1], sys.argv[2], sys.argv[3:]
    rows = read(dirs)
    fig, ax = plt.subplots(figsize=(7, 3.2), dpi=100)
    x = range(len(rows))
    for side, k, sk in ((1, 3, 5), (-1, 2, 4)):
        mag = [abs(r[k]) for r in rows]
        s_lo = [min(abs(v) for v in r[sk]) for r in rows]
        s_hi = [max(abs(v) for v in r[sk]) for r in rows]
        off = 0.12 * side
        lab = "late edge" if side > 0 else "early edge (magnitude)"
        ax.vlines([i + off for i in x], s_lo, s_hi, color="C0" if side > 0 else "C1", lw=3, alpha=0.5)
        ax.plot([i + off for i in x], mag, "o", color="C0" if side > 0 else "C1", label=lab + ": unseeded, bar seeds 1-30")
    ax.axhspan(20, 30, color="0.9", zorder=0)
    ax.axhline(25, color="0.6", lw=0.8)
    ax.set_xticks(list(x))
    ax.set_xticklabels([f"{r[0]}\n{r[1]:g} C" for r in rows], fontsize=8)
    ax.set_ylabel("|edge| (ps)")
    ax.set_ylim(15, 35)
    ax.set_title(title, fontsize=9)
    ax.legend(fontsize=7, loc="upper right")
    fig.tight_layout()
    fig.savefig(png)
    print(f"near_plot: {png} from {len(rows)} runs")


if __name__ == "__main__":
    main()
