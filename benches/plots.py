"""The committed plots, drawn from a bench's run folder.

  python3 benches/plots.py lock   RUN_DIR docs/lock.png   [LABEL]  (the loop bench: vctrl, phase error)
  python3 benches/plots.py tuning RUN_DIR docs/tuning.png [LABEL]  (the vco bench: f against vctrl)
Each plot names the run that made it in a footnote: LABEL, or else the run folder.
"""
from __future__ import annotations

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def lock(run: Path, out: Path, label: str):
    tr = np.genfromtxt(run / "lock_trace.csv", delimiter=",", names=True)
    vc = np.loadtxt(run / "vctrl_trace.txt")
    fig, (a, b) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    t0 = tr["t_s"][0]
    a.plot((vc[:, 0] - t0) * 1e9, vc[:, 1] * 1e3, lw=0.6)
    a.set_ylabel("vctrl (mV)")
    a.set_title("petring locked run, divide by 8, 4.0 GHz")
    b.plot((tr["t_s"] - t0) * 1e9, tr["phase_error_s"] * 1e12, "o-", ms=3)
    b.axvspan(20 * 2, 30 * 2, color="0.9", label="cycles 21-30")
    b.axvspan(30 * 2, 40 * 2, color="0.8", label="cycles 31-40")
    b.set_ylabel("fb - ref (ps)")
    b.set_xlabel("time from the aligned edge (ns)")
    b.legend(fontsize=7)
    a.set_xlim(-2, 82)
    fig.text(0.01, 0.005, f"run: {label}", fontsize=6)
    fig.tight_layout()
    fig.savefig(out, dpi=110)


def tuning(run: Path, out: Path, label: str):
    d = np.genfromtxt(run / "vco_table.csv", delimiter=",", names=True)
    fig, a = plt.subplots(figsize=(6.4, 4.8))
    for b in range(16):
        a.plot(d["vctrl_v"], d[f"band{b}_hz"] / 1e9, lw=1, label=f"{b}" if b % 3 == 0 else None)
    a.axvspan(0.2, 0.5, color="0.92")
    for f in (3.0, 3.5, 4.0):
        a.axhline(f, color="k", lw=0.5, ls=":")
    a.set_xlabel("vctrl (V)")
    a.set_ylabel("output frequency (GHz)")
    a.set_title("petring oscillator, 16 bands, tt 25 C (shaded: rows judged over 0.2-0.5 V)", fontsize=10)
    a.legend(title="band", fontsize=7)
    fig.text(0.01, 0.005, f"run: {label}", fontsize=6)
    fig.tight_layout()
    fig.savefig(out, dpi=110)


if __name__ == "__main__":
    kind, run, out = sys.argv[1], Path(sys.argv[2]), Path(sys.argv[3])
    label = sys.argv[4] if len(sys.argv) > 4 else str(run)
    {"lock": lock, "tuning": tuning}[kind](run, out, label)
