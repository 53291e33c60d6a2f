"""Divider mode-change bench `div_modes` (FC-4): fb never stalls and ends at the new ratio.

Transistor runs of div alone (the corner's $SIGNOFF_HEADER and $SIGNOFF_NETLIST), driven by an
ideal 4 GHz ck (15 ps edges) with 1.5 fF on fb, one ngspice process a run:

1. Mode changes. For each of the six changes (6->7, 6->8, 7->6, 7->8, 8->6, 8->7; ratio 8 is
   sel1 sel0 = 10) div is released from reset at the old ratio and its sel edge (both bits
   together, 20 ps ramps) is placed at one of 12 positions: 10 positions 25 ps apart across the ck
   period in which q0 first falls (from 100 ps before that ck edge to 125 ps after it: div samples
   sel at q0's fall, so this sweep crosses its sampling instant at every corner), and 5 and 10 ps
   after the ck edge of the second terminal count, the review's failing case (sel rising 17-27 ps
   before a q0 edge; the divider before this repair stopped for good at both, tt, 6->8).
   Bound: the fb periods read N_old once or twice, then N_new: the new ratio holds from the second
   terminal count after the sel edge at the latest. Each run lasts 2 N_old + N_new + 1.6 ck
   periods from the first ck edge, so that the latest allowed change still shows one whole period
   at N_new and its closing fb edge.
2. Illegal start states. For each ratio, div starts (by .ic on q0..q3 and their slave nodes, reset
   never applied) in every state of q0..q3 outside that ratio's cycle: 10 at 6, 9 at 7, 8 at 8.
   Bound: the first fb edge within N + 2 ck periods, at most one fb period other than N and only
   first, then N; each run lasts 2 N + 6 ck periods, enough for the slowest allowed start to show
   one whole period at N.
In every run fb must also keep rising to the end: no gap longer than the longer ratio plus one.

Prints one plain line per run (`... : ok` or `... : FAIL why`), then `stalls = N`, the number of
runs that failed their bound, `runs = N` and the bench's wall time. Exits non-zero if any
simulation fails or reads no fb edge data (a run that cannot be judged is never a pass).
99 runs took 600 s at tt and 653 s at ss on one core of a shared machine: several dividers in one
deck cost as much per divider as separate runs, so each case is its own process.

The time step is capped at 5 ps, not 1 ps: this bench judges whole ck cycles (edge counts and
ratios), not edge times; at 7 ps and more ngspice stopped at a ck edge in some runs (time step too
small at ckb). A run that stops so at 5 ps is run again at 1 ps, and its line says so; any other
simulation failure, or a second one, ends the bench with an error.

Run by hand: `python3 benches/div_modes.py --corner ss` (header from spice.header); `--only 6-8`
or `--only ic8` runs a subset while designing.
"""
from __future__ import annotations

import argparse
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spice  # noqa: E402

F_CK = 4.0e9
T = 1.0 / F_CK
T0 = 0.1e-9            # s, first ck rising edge starts (ck low before)
EDGE = 15e-12          # s, ck rise and fall
T_REL = 0.05e-9        # s, div_rst_n rises (20 ps) before the first ck edge
SEL_RAMP = 20e-12      # s, sel edges
C_FB = 1.5e-15         # F, fb net: 1 fF wire + about 0.5 fF PFD input (as benches/div_char.py)
# rshunt: div's stack nodes at -40 C (benches/div_char.py). chgtol 1e-16 C (ngspice's default 1e-14):
# at ff, -40 C, a run started from 1101 at ratio 7 stopped at the first ck edge with the default
# (time step too small at ckb) and ran with it; on a passing run it moved fb edges by 0.3 ps.
OPTIONS = "method=trap rshunt=1e9 chgtol=1e-16"
MAX_STEP = 5e-12
RETRY_STEP = 1e-12     # a run that ngspice stops (time step too small) is run again at this cap
CODE = {6: (0, 0), 7: (1, 0), 8: (0, 1)}          # ratio -> (sel0, sel1)
CHANGES = [(6, 7), (6, 8), (7, 6), (7, 8), (8, 6), (8, 7)]
SWEEP_PS = [-100 + 25 * j for j in range(10)]      # sel edge against the ck edge where q0 falls
TC_PS = [5, 10]                                    # sel edges against the second terminal count
# The legal cycle of q0 q1 q2 q3 at each ratio (spice/div.sp, header); every other state is illegal.
LEGAL = {6: ["1000", "1100", "1110", "0111", "0011", "0001"],
         7: ["1000", "1100", "1110", "0111", "0011", "0001", "0000"],
         8: ["1000", "1100", "1110", "1111", "0111", "0011", "0001", "0000"]}
# ck edges after the first at which q0 falls in the first period (1000 1100 1110 then 0111 or 1111 0111)
Q0_FALL = {6: 3, 7: 3, 8: 4}


def _vdd(hdr: str) -> float:
    for line in hdr.splitlines():
        w = line.split()
        if len(w) >= 2 and w[0].lower() == ".param" and w[1].lower().startswith("vdd="):
            return float(w[1].split("=", 1)[1])
    raise ValueError("header has no .param vdd=")


def _edge(k: float) -> float:
    """Time of ck rising edge k (its 50 % point)."""
    return T0 + k * T + EDGE / 2


def _sel(name: str, node: str, v0: int, v1: int, t: float | None, vdd: float) -> str:
    if t is None or v0 == v1:
        return f"{name} {node} 0 {v0 * vdd}"
    return (f"{name} {node} 0 pwl(0 {v0 * vdd} {t - SEL_RAMP / 2:.6e} {v0 * vdd} "
            f"{t + SEL_RAMP / 2:.6e} {v1 * vdd})")


def _deck(hdr, cells, vdd, t_end, sel_lines, rst, ics=(), max_step=MAX_STEP):
    lines = [hdr, cells, "vdd vdd 0 {vdd}",
             f"vck ck 0 pulse(0 {vdd} {T0} {EDGE} {EDGE} {T / 2 - EDGE:.6e} {T:.6e})",
             rst, *sel_lines,
             "xd ck s0 s1 rstn fb vdd 0 div", f"cfb fb 0 {C_FB}",
             ".options " + OPTIONS]
    if ics:
        lines.append(".ic " + " ".join(f"v({n})={v:.4f}" for n, v in ics))
    lines += [f".tran 1p {t_end:.6e} 0 {max_step:.0e}",
              ".control", "run", "wrdata fb.dat v(fb)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _simulate(make_deck, wd: Path) -> str:
    """Run the deck at MAX_STEP; if ngspice stops with a time step too small, once more at
    RETRY_STEP (any other failure, or a second one, raises). Returns a note for the run's line."""
    try:
        spice.run(make_deck(MAX_STEP), wd, "d")
        return ""
    except spice.SimError as e:
        if "timestep too small" not in str(e).lower():
            raise
    (wd / "fb.dat").unlink(missing_ok=True)
    spice.run(make_deck(RETRY_STEP), wd, "d")
    return f" (run again at a {RETRY_STEP * 1e12:.0f} ps step: time step too small at {MAX_STEP * 1e12:.0f} ps)"


def _fb_edges(wd: Path, vdd: float) -> np.ndarray:
    f = wd / "fb.dat"
    if not f.exists():
        raise spice.SimError(f"{wd}: no fb.dat")
    d = np.loadtxt(f)
    if d.ndim != 2 or len(d) < 10:
        raise spice.SimError(f"{wd}: fb.dat holds no waveform")
    return np.asarray(measure.crossings(d[:, 0], d[:, 1], vdd / 2))


def _periods(e: np.ndarray) -> tuple[list[int], bool]:
    """fb periods in whole ck periods, and whether each is within a quarter period of one."""
    p = np.diff(e) / T
    r = np.rint(p)
    return [int(x) for x in r], bool(np.all(np.abs(p - r) < 0.25))


def _gap_ok(e, t_end, n_max) -> bool:
    return len(e) > 0 and (t_end - e[-1]) < (n_max + 1) * T


def judge_change(e, t_end, n_old, n_new):
    """(ok, why, periods) for a mode-change run; e = fb rising edges (s)."""
    per, whole = _periods(e)
    if len(e) == 0 or e[0] > _edge(2):
        return False, "no fb edge within 2 ck periods of the release", per
    if not whole:
        return False, "an fb period is not a whole number of ck periods", per
    if not _gap_ok(e, t_end, max(n_old, n_new)):
        return False, "fb stops before the end", per
    a = 0
    while a < len(per) and per[a] == n_old and (n_old != n_new):
        a += 1
    rest = per[a:]
    if not 1 <= a <= 2:
        return False, f"{a} periods at the old ratio (1 or 2 allowed)", per
    if not rest or any(x != n_new for x in rest):
        return False, "the new ratio does not hold after the old one", per
    return True, "", per


def judge_start(e, t_end, n):
    per, whole = _periods(e)
    if len(e) == 0 or e[0] > _edge(n + 2):
        return False, f"no fb edge within {n + 2} ck periods", per
    if not whole:
        return False, "an fb period is not a whole number of ck periods", per
    if not _gap_ok(e, t_end, n):
        return False, "fb stops before the end", per
    if not per or per[-1] != n or any(x != n for x in per[1:]):
        return False, f"fb periods do not settle at {n} after at most one other", per
    return True, "", per


def change_cases():
    for n_old, n_new in CHANGES:
        for ps in SWEEP_PS:
            yield (n_old, n_new, f"q0fall{ps:+04d}ps", _edge(Q0_FALL[n_old]) + ps * 1e-12)
        for ps in TC_PS:
            yield (n_old, n_new, f"tc{ps:+04d}ps", _edge(n_old) + ps * 1e-12)


def run_change(hdr, cells, vdd, wd, n_old, n_new, tag, t_sel):
    t_end = _edge(2 * n_old + n_new + 1.6)
    (a0, a1), (b0, b1) = CODE[n_old], CODE[n_new]
    def deck(step):
        return _deck(hdr, cells, vdd, t_end,
                     [_sel("vs0", "s0", a0, b0, t_sel, vdd), _sel("vs1", "s1", a1, b1, t_sel, vdd)],
                     f"vrst rstn 0 pwl(0 0 {T_REL:.6e} 0 {T_REL + 20e-12:.6e} {vdd})", max_step=step)
    note = _simulate(deck, wd)
    return (*judge_change(_fb_edges(wd, vdd), t_end, n_old, n_new), note)


def start_ics(state: str, n: int, vdd: float):
    """.ic for q0..q3 (and s1x = not qx, the slave nodes) and the mode latches at ratio n."""
    ics = []
    for i, c in enumerate(state):
        q = int(c)
        ics += [(f"xd.q{i}", q * vdd), (f"xd.s1{i}", (1 - q) * vdd)]
    for b, s in enumerate(CODE[n]):
        out_h = "xd.r0b" if b == 0 else "xd.m67"
        ics += [(f"xd.fi{b}", s * vdd), (f"xd.f{b}", (1 - s) * vdd),
                (f"xd.gi{b}", (1 - s) * vdd), (f"xd.g{b}", s * vdd),
                (f"xd.hi{b}", s * vdd), (out_h, (1 - s) * vdd)]
    return ics


def start_cases():
    for n in (6, 7, 8):
        for k in range(16):
            s = format(k, "04b")
            if s not in LEGAL[n]:
                yield n, s


def run_start(hdr, cells, vdd, wd, n, state):
    t_end = _edge(2 * n + 6)
    s0, s1 = CODE[n]
    def deck(step):
        return _deck(hdr, cells, vdd, t_end,
                     [_sel("vs0", "s0", s0, s0, None, vdd), _sel("vs1", "s1", s1, s1, None, vdd)],
                     f"vrst rstn 0 {vdd}", start_ics(state, n, vdd), max_step=step)
    note = _simulate(deck, wd)
    return (*judge_start(_fb_edges(wd, vdd), t_end, n), note)


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--temp", type=float, default=None)
    ap.add_argument("--workdir", default=None, help="run folder (under signoff: $SIGNOFF_DIR)")
    ap.add_argument("--only", default=None, help="a subset: '6-8' (one change) or 'ic8' (one ratio's starts)")
    a = ap.parse_args()
    hdr = spice.header(a.corner, a.temp)
    cells = spice.cells(["div"])
    vdd = _vdd(hdr)
    wd = Path(os.environ["SIGNOFF_DIR"] if "SIGNOFF_DIR" in os.environ else
              (a.workdir or f"/tmp/runs/div_modes/{a.corner}"))
    t = time.time()
    fails, runs = 0, 0
    for n_old, n_new, tag, t_sel in change_cases():
        if a.only and a.only != f"{n_old}-{n_new}":
            continue
        ok, why, per, note = run_change(hdr, cells, vdd, wd / f"m{n_old}{n_new}_{tag}", n_old, n_new,
                                        tag, t_sel)
        runs += 1
        fails += not ok
        print(f"change {n_old}->{n_new} sel edge {tag}: fb periods {' '.join(map(str, per))} : "
              + ("ok" if ok else "FAIL " + why) + note, flush=True)
    for n, state in start_cases():
        if a.only and a.only != f"ic{n}":
            continue
        ok, why, per, note = run_start(hdr, cells, vdd, wd / f"s{n}_{state}", n, state)
        runs += 1
        fails += not ok
        print(f"start ratio {n} from q0..q3 {state}: fb periods {' '.join(map(str, per))} : "
              + ("ok" if ok else "FAIL " + why) + note, flush=True)
    if runs == 0:
        raise SystemExit("no run selected")
    print(f"stalls = {fails}")
    print(f"runs = {runs}")
    print(f"div_modes_seconds = {time.time() - t:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
