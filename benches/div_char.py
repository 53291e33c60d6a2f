"""Level shifter and divider bench: highest passing frequency (DR-10) and 4 GHz figures.

`max_pass_ghz(header_text, cells_text, workdir, swing, high)` drives ls + div from ideal
differential sinusoids of the ring's form (each side swinging down from `high`, vdd unless given,
by `swing`, SWING unless given) and finds, by bisection on frequency, the highest input frequency
at which fb is right in all three modes. The oscillator bench reuses it with its own corner header
and netlist, and with the smallest swing and its top level that its own ring run measured (FC-6);
nothing here names a corner.

"Right" means: one ls + div, released from reset, runs ratio 6, then 7, then 8 (sel changed
early in a period), and its fb periods read exactly 6 6 7 7 8 8 input periods (each
within a quarter period): every edge counted, none swallowed, each new ratio taken at the
terminal count, and the first fb edge within FIRST_BY cycles of the release.

Run by hand: `python3 benches/div_char.py --corner ss --temp 125` (max_pass_ghz), and
`--char` adds the 4 GHz figures (ls duty, ck to fb delay, ls and div power).
Under signoff the header and cells come from $SIGNOFF_HEADER and $SIGNOFF_NETLIST.
"""
from __future__ import annotations

import argparse
import math
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

# V, each side's swing when none is given (by hand, and the model bench's divider delay). The ring
# gives 0.17-0.30 V over the rows' range (benches/vco.py --swing, design runs at tt, ss and ff, -40
# and 125 C, with the first-cut level shifter as its load: 0.167 V at ss 125 C its least); the vco
# bench drives at the least its own run measured: with FC-6's second level shifter as the ring's
# load 0.167 V from 0.625 V at ss 125 C to 0.217 V from 0.727 V at ff -40 C (clean-clone run of
# cc6a70e, vco_summary.txt).
SWING = 0.25
# One ls + div runs the three ratios in turn (cycles after the reset release): 6 from the start,
# 7 from cycle 9.5, 8 from cycle 21.5. div samples sel at q0's fall, mid-period, and takes it at the
# next terminal count (q0's rise, near cycles 1, 7, 13, 20, 27, 35, 43); each sel edge comes about
# two cycles after a q0 rise, before the fall that samples it. fb rises near cycles
# 2, 8, 14, 21, 28, 36, 44: its periods must read exactly 6 6 7 7 8 8 input cycles.
SEL_AT = [(0.0, 0, 0), (9.5, 1, 0), (21.5, 0, 1)]   # (cycle, sel0, sel1)
EXPECT = [6, 6, 7, 7, 8, 8]
END_CYCLES = 47       # run length after the release
FIRST_BY = 5          # the first fb edge within this many cycles of the release
F_LO, F_HI = 4.0, 24.0   # GHz, bisection bracket (geometric); 16 was passed at every corner
STEPS = 6             # a factor 6 in 6 steps: about 2.8 % resolution
T_REL = 0.1e-9        # s, div_rst_n release
C_CK = 2e-15          # F, ck net: 1 fF wire + 1 fF for the buffer's input (the div input is the div)
C_FB = 1.5e-15        # F, fb net: 1 fF wire + about 0.5 fF PFD input
# At -40 C the nodes between two off devices in div's stacks (keepers, AOI22, NAND, NOR) are held
# by leakage alone and the operating point fails (at every process, -40 C); 1 GOhm to ground on each
# node (under 1 nA) lets it converge. The oscillator bench needs the same option.
# klu: ngspice's KLU solver on these transient decks, as benches/vco.py's ring decks (the vco
# bench's div_headroom_pct and the model bench's divider delay read the same with it, tt and ss)
OPTIONS = "klu rshunt=1e9"
CHAR_FROM, CHAR_CYCLES = 16, 24   # 4 GHz figures over cycles 16-40 (ratio 8: three fb periods)


def _vdd(header_text: str) -> float:
    for line in header_text.splitlines():
        t = line.split()
        if len(t) >= 2 and t[0].lower() == ".param" and t[1].lower().startswith("vdd="):
            return float(t[1].split("=", 1)[1])
    raise ValueError("header has no .param vdd=")


def _drive(f_ghz: float, vdd: float, swing: float = SWING, high: float | None = None) -> str:
    # Started a quarter period in (inp at its top, inn at its bottom): at t = 0 the balanced
    # input left ls at its symmetric point and the operating point failed at ss and ff, -40 C.
    top = vdd if high is None else high
    a = swing / 2
    return (f"vinp inp 0 dc {top} sin({top - a} {a} {f_ghz}g 0 0 90)\n"
            f"vinn inn 0 dc {top - swing} sin({top - a} {a} {f_ghz}g 0 0 270)\n")


def _pwl(T: float, vdd: float, col: int) -> str:
    pts = [(0.0, SEL_AT[0][col] * vdd)]
    for c, *v in SEL_AT[1:]:
        t = T_REL + c * T
        pts += [(t, pts[-1][1]), (t + 20e-12, v[col - 1] * vdd)]
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in pts) + ")"


def _pass_deck(header_text: str, cells_text: str, f_ghz: float, vdd: float, swing: float = SWING,
               high: float | None = None) -> str:
    T = 1e-9 / f_ghz
    return "\n".join([
        header_text, cells_text, "vdd vdd 0 {vdd}", _drive(f_ghz, vdd, swing, high),
        f"vrst rstn 0 pwl(0 0 {T_REL} 0 {T_REL + 20e-12} {vdd})",
        f"vs0 s0 0 {_pwl(T, vdd, 1)}", f"vs1 s1 0 {_pwl(T, vdd, 2)}",
        "xls inp inn ck vdd 0 ls", f"cck ck 0 {C_CK}",
        "xdiv ck s0 s1 rstn fb vdd 0 div", f"cfb fb 0 {C_FB}",
        ".options method=trap " + OPTIONS,
        f".tran 1p {T_REL + END_CYCLES * T:.6g} 0 1p",
        ".control", "run", "wrdata fb.dat v(fb)", ".endc", ".end"]) + "\n"


def _rising(t: np.ndarray, v: np.ndarray, th: float) -> np.ndarray:
    i = np.nonzero((v[:-1] < th) & (v[1:] >= th))[0]
    return t[i] + (th - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def passes(header_text: str, cells_text: str, f_ghz: float, workdir, name: str = "pass",
           swing: float = SWING, high: float | None = None) -> dict:
    """One run at f_ghz: fb periods in input cycles, and whether they read EXPECT exactly."""
    vdd = _vdd(header_text)
    T = 1e-9 / f_ghz
    wd = Path(workdir)
    spice.run(_pass_deck(header_text, cells_text, f_ghz, vdd, swing, high), wd, name)
    d = np.loadtxt(wd / "fb.dat")
    e = _rising(d[:, 0], d[:, 1], vdd / 2)
    per = np.diff(e) / T
    ok = (len(e) > 0 and e[0] < T_REL + FIRST_BY * T and len(per) == len(EXPECT)
          and bool(np.all(np.abs(per - np.array(EXPECT)) < 0.25)))
    return {"ok": ok, "f_ghz": f_ghz, "periods": [round(float(p), 2) for p in per]}


def max_pass_ghz(header_text: str, cells_text: str, workdir, log=None, swing: float = SWING,
                 high: float | None = None) -> float:
    """Highest input frequency (GHz) at which ls + div divide right in all three modes.

    Geometric bisection between F_LO and F_HI on frequencies near the limit. F_LO is run only if
    no step passed: it then returns 0.0 if F_LO fails too. If every step passes the result is the
    last step below F_HI (F_HI itself is not claimed).
    """
    wd = Path(workdir)
    lo, hi, seen = F_LO, F_HI, False
    for i in range(1, STEPS + 1):
        mid = math.sqrt(lo * hi)
        r = passes(header_text, cells_text, mid, wd / f"s{i}", swing=swing, high=high)
        if log:
            log(r)
        if r["ok"]:
            lo, seen = mid, True
        else:
            hi = mid
    if not seen:
        r = passes(header_text, cells_text, F_LO, wd / "s0", swing=swing, high=high)
        if log:
            log(r)
        if not r["ok"]:
            return 0.0
    return lo


def _char_deck(header_text: str, cells_text: str, f_ghz: float, vdd: float) -> str:
    T = 1e-9 / f_ghz
    t0, t1 = T_REL + CHAR_FROM * T, T_REL + (CHAR_FROM + CHAR_CYCLES) * T
    return "\n".join([
        header_text, cells_text,
        "vdl vdl 0 {vdd}", "vdd vdd 0 {vdd}", _drive(f_ghz, vdd),
        f"vrst rstn 0 pwl(0 0 {T_REL} 0 {T_REL + 20e-12} {vdd})",
        "vs0 s0 0 0", f"vs1 s1 0 {vdd}",
        "xls inp inn ck vdl 0 ls", f"cck ck 0 {C_CK}",
        "xdiv ck s0 s1 rstn fb vdd 0 div", f"cfb fb 0 {C_FB}",
        ".options method=trap " + OPTIONS,
        f".tran 0.5p {t1 + 2 * T} 0 0.5p",
        ".control", "run",
        f"meas tran il avg i(vdl) from={t0} to={t1}",
        f"meas tran id avg i(vdd) from={t0} to={t1}",
        "print il id",
        "wrdata ck.dat v(ck) v(fb)",
        ".endc", ".end"]) + "\n"


def characterise(header_text: str, cells_text: str, workdir, f_ghz: float = 4.0) -> dict:
    """ls duty, ck to fb delay (mean and spread), ls and div power at f_ghz, ratio 8."""
    vdd = _vdd(header_text)
    wd = Path(workdir)
    log = spice.run(_char_deck(header_text, cells_text, f_ghz, vdd), wd, "char")
    fig = spice.figures(log)
    d = np.loadtxt(wd / "ck.dat")
    t, ck, fb = d[:, 0], d[:, 1], d[:, 3]
    T = 1e-9 / f_ghz
    t0, t1 = T_REL + CHAR_FROM * T, T_REL + (CHAR_FROM + CHAR_CYCLES) * T
    r = _rising(t, ck, vdd / 2)
    f = _rising(t, -ck, -vdd / 2)
    r = r[(r >= t0) & (r <= t1 + 0.5 * T)]
    f = f[(f > r[0]) & (f < r[-1])]
    duty = float(np.mean((f - r[:-1]) / np.diff(r)))
    fr = _rising(t, fb, vdd / 2)
    fr = fr[(fr >= t0) & (fr <= t1)]
    dly = [float(e - r[r < e].max()) for e in fr if np.any(r < e)]
    return {"ls_duty_pct": 100 * duty,
            "ck_fb_delay_ps": 1e12 * float(np.mean(dly)),
            "ck_fb_delay_spread_ps": 1e12 * float(np.ptp(dly)),
            "ls_power_mw": -1e3 * vdd * fig["il"],
            "div_power_mw": -1e3 * vdd * fig["id"]}


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--temp", type=float, default=None)
    ap.add_argument("--char", action="store_true", help="also the 4 GHz figures")
    ap.add_argument("--char-only", action="store_true", help="only the 4 GHz figures")
    ap.add_argument("--at", type=float, default=None, help="one pass/fail run at this GHz only")
    ap.add_argument("--workdir", default=str(spice.RUNS / "lsdiv" / "bench"))
    a = ap.parse_args()
    hdr = spice.header(a.corner, a.temp)
    cells = spice.cells(["ls", "div"])
    wd = Path(a.workdir)
    if a.at is not None:
        r = passes(hdr, cells, a.at, wd / "at")
        print(r)
        return 0 if r["ok"] else 1
    if a.char_only:
        for k, v in characterise(hdr, cells, wd / "char").items():
            print(f"{k} = {v:.4g}")
        return 0
    t = time.time()
    f = max_pass_ghz(hdr, cells, wd / "mp", log=lambda r: print("#", r, flush=True))
    print(f"max_pass_ghz = {f:.3f}")
    print(f"max_pass_seconds = {time.time() - t:.1f}")
    if a.char:
        for k, v in characterise(hdr, cells, wd / "char").items():
            print(f"{k} = {v:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
