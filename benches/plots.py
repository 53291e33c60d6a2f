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
import re  # noqa: E402


def lock(run: Path, out: Path, label: str):
    """The `loop` bench's locked run (benches/wholeloop.py): vctrl and the phase error of each
    reference cycle from the 10 ps start, with the windows the bench judges shaded (the run's
    length is the bench's LOOP_CYCLES at that corner)."""
    tr = np.genfromtxt(run / "lock_trace.csv", delimiter=",", names=True)
    vc = np.loadtxt(run / "vctrl_trace.txt")
    summary = (run / "loop_summary.txt").read_text().strip() if (run / "loop_summary.txt").exists() else ""
    tref = 2e-9
    t0 = tr["t_s"][0]
    fig, (a, b) = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True)
    a.plot((vc[:, 0] - t0) / tref + 1, vc[:, 1] * 1e3, lw=0.6)
    a.set_ylabel("vctrl (mV)")
    a.set_title("petring locked run from 10 ps of phase error (feedback late), divide by 8, "
                f"4.0 GHz\nrun: {label}", fontsize=8)
    e = tr["phase_error_s"] * 1e12
    b.plot(tr["cycle"], e, "o-", ms=3, lw=0.8)
    b.axhline(0, color="k", lw=0.5)
    # the bench's start check (CL-7): cycles 9-11 within half the start's distance from the
    # settled value (the mean of cycles 31-40); spe_ps is the mean of the run's last 10 cycles
    m = re.search(r"spe over (\d+)-(\d+)", summary)     # the bench's own window
    a_spe, n = (int(m.group(1)), int(m.group(2))) if m else (len(e) - 9, len(e))
    settled = e[30:40].mean()
    half = 0.5 * abs(e[0] - settled)
    b.axhline(settled, color="r", lw=0.6, label="mean of cycles 31-40 (the start check's settled value)")
    b.axhspan(settled - half, settled + half, color="r", alpha=0.08,
              label="half the start's distance from it (cycles 9-11 must be inside)")
    b.axvspan(8.5, 11.5, color="0.93", label="cycles 9-11")
    b.axvspan(20.5, 40.5, color="0.88", label="cycles 21-30 and 31-40 (drift)")
    b.axvspan(a_spe - 0.5, n + 0.5, color="0.75", label=f"cycles {a_spe}-{n} (spe)")
    b.set_ylabel("fb - ref (ps)")
    b.set_xlabel("reference cycle")
    b.legend(fontsize=7)
    a.set_xlim(0, n + 1)
    if summary:
        main_line = [x for x in summary.splitlines() if "spe over" in x] or summary.splitlines()
        fig.text(0.01, 0.005, main_line[-1][:200], fontsize=4.5)
    fig.tight_layout(rect=(0, 0.02, 1, 1))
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
    where = run.name.replace("_temp_", " ").replace(".0", "") + " C"     # a vco run folder: tt_temp_125
    a.set_title(f"petring oscillator, 16 bands, {where} (shaded: rows judged over 0.2-0.5 V)", fontsize=10)
    a.legend(title="band", fontsize=7)
    fig.text(0.01, 0.005, f"run: {label}", fontsize=6)
    fig.tight_layout()
    fig.savefig(out, dpi=110)


if __name__ == "__main__":
    kind, run, out = sys.argv[1], Path(sys.argv[2]), Path(sys.argv[3])
    label = sys.argv[4] if len(sys.argv) > 4 else str(run)
    {"lock": lock, "tuning": tuning}[kind](run, out, label)
