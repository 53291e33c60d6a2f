"""Divider mode-change bench `div_modes` (FC-4): fb never stalls and ends at the new ratio.

Transistor runs of div alone (the corner's $SIGNOFF_HEADER and $SIGNOFF_NETLIST), driven by an
ideal 4 GHz ck (15 ps edges) with 1.5 fF on fb:

1. Mode changes. For each of the six changes (6->7, 6->8, 7->6, 7->8, 8->6, 8->7; ratio 8 is
   sel1 sel0 = 10) the sel edge (both bits together, 20 ps ramps) is placed at one of 8 positions:
   6 across the ck period in which q0 falls, -100, -50, 0, +25, +50 and +100 ps from that ck edge
   (every point of the period is within 25 ps of one; div samples sel at q0's fall, which the
   12-position sweep this one replaces put between 0 and +50 ps at tt, ss and ff, so the sweep
   crosses it at every corner with 25 ps steps there; the left-out -75, -25, +75 and +125 ps each
   lay 25 ps from a kept position, away from that instant), and 5 and 10 ps after the ck edge of a
   terminal count, the review's failing case (sel rising 17-27 ps before a q0 edge; the divider
   before this repair stopped for good at both, tt, 6->8).
   Bound: the fb periods read N_old once or twice, then N_new: the new ratio holds from the second
   terminal count after the sel edge at the latest. A case is judged up to the fb edge closing its
   first period at N_new after the latest allowed change, plus 0.6 ck periods.
2. Illegal start states. For each ratio, div starts (by .ic on q0..q3 and their slave nodes, reset
   never applied) in every state of q0..q3 outside that ratio's cycle: 10 at 6, 9 at 7, 8 at 8.
   Bound: the first fb edge within N + 2 ck periods, at most one fb period other than N and only
   first, then N.
In every case fb must also keep rising to the end: no gap longer than the longer ratio plus one.

Where the time went in the one-case-a-run form (99 runs, 618 s at tt here, 584-674 s a corner in
CI): measured on its 6->8 tc+5 run (tt, one core): netlist and model loading 0.01 s, operating point
0.5 s (483 Newton iterations), transient 5.0 s for 22 ck periods, 4.6 s of it device evaluation
(3.1 iterations a time point, half the points at the 5 ps cap). Three dividers in one deck took
21.4 s against 5.9 s for one. So the cost is the transistor time simulated, and this form cuts it:
- Chains. Six runs, each released from reset once, place 8 cases one after another on the running
  divider, its ratio going around 6->7->8->6->8->7->6, so that a case's period at N_new is the
  period in which the next case's sel edge falls. Each sel edge stands where it stands in a run of
  its own: against the ck edge where q0 falls in a period whose terminal count took N_old, or after
  a terminal count whose previous period already sampled N_old. The chain is planned from the
  sampling rule: a sel edge at or before the q0-fall ck edge, or after a terminal count, is taken
  at the period's end; one at +50 ps or later a period later; the +25 ps case may go either way
  and ends its chain, which runs long enough for both. A case is judged as above on its own window
  of fb edges, and only if every fb edge of its chain up to the window's end came at the planned
  ck edge. From the first case that did not, or failed its bound (an allowed but unplanned
  outcome, a stall), that case and the rest of its chain run again one case a run, released from
  reset as in the one-case-a-run form (`--fresh`), and those runs' verdicts are theirs: every FAIL
  comes from a case's own run. A chain that ngspice stops (time step too small) hands all its
  cases to their own runs the same way.
- Start windows. A start run ends 0.6 ck periods after the fb edge that closes its first whole
  period at N, as the counter's equations (spice/div.sp, header) put it for that state. A start
  that has not shown that by then runs again for 2 N + 6 ck periods, the one-case-a-run form's
  length, enough for the slowest allowed start to show one whole period at N, and that run's
  verdict is its own.
- 8 positions a change instead of 12.
This form: 33 ngspice runs, 60.8 k time points at tt against 148.5 k in the one-case-a-run form,
each run on one core of this machine under a load of 6-8: 196 and 278 s at tt (two runs; that
form took 618 s there in the same conditions), 176 and 179 s at ss, 199 and 203 s at ff. In each,
every chain met its plan, and every case's verdict and number of periods at N_old were those of
the one-case-a-run form's CI run at that corner.
On scratch copies of div (not kept), tt: the divider as it stood before the FC-4 repair read
stalls = 22 (6->8 at tc+5 and tc+10 ps stopped fb for good, 8->6 tc+5 ps kept a wrong ratio, 19
starts failed, some cycling at 2 or 3); the repaired divider with only its mode register put back
as before (sel decoded, then two flops on q0's rise) read stalls = 16 (6->8 tc+10 ps stopped fb,
8->6 tc+10 ps kept a wrong ratio, 14 starts raised no fb edge: those mode flops take no .ic).

Prints one plain line per case (`... : ok` or `... : FAIL why`, and the run that judged it), a line
for each chain that left its plan, then `stalls = N`, the number of cases that failed their bound,
`runs = N` (cases), `sim_runs = N` (ngspice runs) and the bench's wall time. Exits non-zero if any
simulation fails or reads no fb edge data (a case that cannot be judged is never a pass).

The time step is capped at 5 ps, not 1 ps: this bench judges whole ck cycles (edge counts and
ratios), not edge times; at 7 ps and more ngspice stopped at a ck edge in some runs (time step too
small at ckb). A case's own run or a start run that stops so at 5 ps is run again at 1 ps, and its
line says so; any other simulation failure, or a second one, ends the bench with an error.

Run by hand: `python3 benches/div_modes.py --corner ss` (header from spice.header); `--only 6-8`
(one change's 8 cases, each in a run of its own) or `--only ic8` (one ratio's starts) while
designing; `--fresh` runs every mode-change case in a run of its own.
"""
from __future__ import annotations

import argparse
import os
import sys
import time
from dataclasses import dataclass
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
TAIL = 0.6             # ck periods simulated after the last fb edge a window needs
CODE = {6: (0, 0), 7: (1, 0), 8: (0, 1)}          # ratio -> (sel0, sel1)
CHANGES = [(6, 7), (6, 8), (7, 6), (7, 8), (8, 6), (8, 7)]
SWEEP_PS = [-100, -50, 0, 25, 50, 100]             # sel edge against the ck edge where q0 falls
TC_PS = [5, 10]                                    # sel edges against a terminal count's ck edge
# Sel edges strictly between these (ps from the q0-fall ck edge) may be taken either at the end of
# that period or a period later: such a case only ends a chain.
SAMPLE_PS = (0, 50)
# The legal cycle of q0 q1 q2 q3 at each ratio (spice/div.sp, header); every other state is illegal.
LEGAL = {6: ["1000", "1100", "1110", "0111", "0011", "0001"],
         7: ["1000", "1100", "1110", "0111", "0011", "0001", "0000"],
         8: ["1000", "1100", "1110", "1111", "0111", "0011", "0001", "0000"]}
# ck edges after a terminal count at which q0 falls (1000 1100 1110 then 0111 or 1111 0111)
Q0_FALL = {6: 3, 7: 3, 8: 4}
# Mode inputs of d0 at each ratio (spice/div.sp: m78 = sel0 or sel1, m67 = not sel1)
M78_M67 = {6: (0, 1), 7: (1, 1), 8: (1, 0)}
# One circuit through the six changes; chain j places the 7 changes before its j-th element, then
# that element's +25 ps case (its ambiguous one) last: 7 consecutive elements of a 6-cycle hold
# every change once and one twice, and over the six chains each change 7 times.
CIRCUIT = [(6, 7), (7, 8), (8, 6), (6, 8), (8, 7), (7, 6)]


def _vdd(hdr: str) -> float:
    for line in hdr.splitlines():
        w = line.split()
        if len(w) >= 2 and w[0].lower() == ".param" and w[1].lower().startswith("vdd="):
            return float(w[1].split("=", 1)[1])
    raise ValueError("header has no .param vdd=")


def _edge(k: float) -> float:
    """Time of ck rising edge k (its 50 % point)."""
    return T0 + k * T + EDGE / 2


def _cycle(t: float) -> int:
    """Index of the ck rising edge that launched an fb edge at t (fb lags ck by under a period)."""
    return int(np.floor((t - T0) / T))


def _sel(name: str, node: str, v0: int, v1: int, t: float | None, vdd: float) -> str:
    if t is None or v0 == v1:
        return f"{name} {node} 0 {v0 * vdd}"
    return (f"{name} {node} 0 pwl(0 {v0 * vdd} {t - SEL_RAMP / 2:.6e} {v0 * vdd} "
            f"{t + SEL_RAMP / 2:.6e} {v1 * vdd})")


def _sel_steps(name: str, node: str, v0: int, steps, vdd: float) -> str:
    """A sel bit from v0 through (t, new value) steps, 20 ps ramps."""
    pts, v = [(0.0, v0)], v0
    for t, v1 in steps:
        if v1 != v:
            pts += [(t - SEL_RAMP / 2, v), (t + SEL_RAMP / 2, v1)]
            v = v1
    if len(pts) == 1:
        return f"{name} {node} 0 {v0 * vdd}"
    return f"{name} {node} 0 pwl(" + " ".join(f"{t:.6e} {b * vdd}" for t, b in pts) + ")"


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


def _release(vdd: float) -> str:
    return f"vrst rstn 0 pwl(0 0 {T_REL:.6e} 0 {T_REL + 20e-12:.6e} {vdd})"


def _simulate(make_deck, wd: Path) -> str:
    """Run the deck at MAX_STEP; if ngspice stops with a time step too small, once more at
    RETRY_STEP (any other failure, or a second one, raises). Returns a note for the run's lines."""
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
    """(ok, why, periods) for a mode-change case; e = fb rising edges (s), times from the release
    (or, in a chain, shifted so that the case's first period starts at edge 0)."""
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


# ---- mode-change cases ----

@dataclass(frozen=True)
class Change:
    n_old: int
    n_new: int
    kind: str          # "q0fall": against the ck edge where q0 falls; "tc": after a terminal count
    ps: int

    @property
    def tag(self) -> str:
        return f"{self.kind}{self.ps:+04d}ps"

    @property
    def takes(self) -> tuple[int, ...]:
        """Periods at N_old the plan expects (1: taken at the period's end, 2: a period later)."""
        if self.kind == "tc" or self.ps <= SAMPLE_PS[0]:
            return (1,)
        if self.ps >= SAMPLE_PS[1]:
            return (2,)
        return (1, 2)

    def line(self, per, ok, why, note) -> str:
        return (f"change {self.n_old}->{self.n_new} sel edge {self.tag}: fb periods "
                f"{' '.join(map(str, per))} : " + ("ok" if ok else "FAIL " + why) + note)


def change_cases():
    for n_old, n_new in CHANGES:
        for ps in SWEEP_PS:
            yield Change(n_old, n_new, "q0fall", ps)
        for ps in TC_PS:
            yield Change(n_old, n_new, "tc", ps)


def chains() -> list[list[Change]]:
    """Six chains of 8 cases covering every case once; each ends with its +25 ps case."""
    fixed = {c: [p for p in SWEEP_PS if len(Change(*c, "q0fall", p).takes) == 1] for c in CHANGES}
    amb = {c: [p for p in SWEEP_PS if len(Change(*c, "q0fall", p).takes) == 2] for c in CHANGES}
    slots = {c: [("q0fall", p) for p in fixed[c]] + [("tc", p) for p in TC_PS] for c in CHANGES}
    for c in CHANGES:
        if len(amb[c]) != 1 or len(slots[c]) != 7:
            raise SystemExit("the chain plan needs 7 fixed cases and one +25 ps case a change")
    used = {c: 0 for c in CHANGES}
    out = []
    n = len(CIRCUIT)
    for j in range(n):
        walk = [CIRCUIT[(j - 7 + i) % n] for i in range(7)]
        ch = []
        for c in walk:
            kind, ps = slots[c][used[c]]
            used[c] += 1
            ch.append(Change(*c, kind, ps))
        ch.append(Change(*CIRCUIT[j], "q0fall", amb[CIRCUIT[j]][0]))
        out.append(ch)
    seen = [c for ch in out for c in ch]
    if sorted(map(repr, seen)) != sorted(map(repr, change_cases())) or len(set(seen)) != len(seen):
        raise SystemExit("the chains do not hold every case exactly once")
    return out


@dataclass
class Slot:
    case: Change
    start: int         # ck edge (terminal count) where the case's window starts
    p: int             # terminal count opening the period in which (q0fall) or after which (tc)
    #                    sel moves
    t_sel: float
    take_alts: list    # planned terminal counts at which N_new is taken (one, or two for +25 ps)
    last: int          # ck edge of the window's last fb edge (the one closing a period at N_new)

    @property
    def t_end(self) -> float:
        return _edge(self.last + TAIL)


def plan_chain(cases: list[Change]) -> tuple[list[Slot], float]:
    """Sel edges and windows of a chain released from reset at cases[0].n_old (terminal count at
    ck edge 0, as in a run of its own)."""
    slots, take, n_cur = [], 0, cases[0].n_old
    for i, c in enumerate(cases):
        a, b = c.n_old, c.n_new
        if a != n_cur:
            raise SystemExit(f"chain: case {c} does not start at ratio {n_cur}")
        if len(c.takes) > 1 and i != len(cases) - 1:
            raise SystemExit(f"chain: the case {c} may be taken either way and is not last")
        if c.kind == "tc":
            # the previous period sampled N_old and this terminal count reloads it, as at the
            # second terminal count after a release
            p = take + a
            t_sel = _edge(p) + c.ps * 1e-12
        else:
            p = take
            t_sel = _edge(p + Q0_FALL[a]) + c.ps * 1e-12
        alts = [p + k * a for k in c.takes]
        slots.append(Slot(c, 0 if i == 0 else p, p, t_sel, alts, max(alts) + b + 1))
        take, n_cur = alts[0], b
    return slots, slots[-1].t_end


def _planned_cycles(s: Slot, take: int) -> list[int]:
    """ck edges of the fb edges in the case's window if N_new is taken at terminal count take."""
    a, b = s.case.n_old, s.case.n_new
    return ([tc + 1 for tc in range(s.start, take, a)]
            + [tc + 1 for tc in range(take, s.last, b)])


def run_chain(hdr, cells, vdd, wd, cases):
    """Simulate one chain. Returns ({case: (ok, why, periods, note)} for the cases it judges, and a
    line saying where it left its plan, or "")."""
    slots, t_end = plan_chain(cases)
    s0, s1 = CODE[cases[0].n_old]
    steps0 = [(s.t_sel, CODE[s.case.n_new][0]) for s in slots]
    steps1 = [(s.t_sel, CODE[s.case.n_new][1]) for s in slots]

    def deck(step):
        return _deck(hdr, cells, vdd, t_end,
                     [_sel_steps("vs0", "s0", s0, steps0, vdd),
                      _sel_steps("vs1", "s1", s1, steps1, vdd)],
                     _release(vdd), max_step=step)
    try:
        spice.run(deck(MAX_STEP), wd, "d")
    except spice.SimError as err:
        if "timestep too small" not in str(err).lower():
            raise
        return {}, (f"{wd.name} stopped (time step too small at {MAX_STEP * 1e12:.0f} ps); "
                    f"cases 1-{len(slots)} run on their own")
    e = _fb_edges(wd, vdd)
    out = {}
    for k, s in enumerate(slots):
        lo = -np.inf if s.start == 0 else _edge(s.start + 0.5)
        w = e[(e > lo) & (e <= s.t_end)]
        seen = [_cycle(x) for x in w]
        plans = [_planned_cycles(s, tk) for tk in s.take_alts]
        sh = s.start * T
        ok, why, per = judge_change(w - sh, s.t_end - sh, s.case.n_old, s.case.n_new)
        if seen not in plans or not ok:
            c = s.case
            return out, (f"{wd.name} left its plan at case {k + 1} ({c.n_old}->{c.n_new} {c.tag}): "
                         f"fb edges at ck edges {' '.join(map(str, seen)) or 'none'}, planned "
                         + " or ".join(" ".join(map(str, p)) for p in plans)
                         + (f" ({why})" if not ok else "")
                         + f"; cases {k + 1}-{len(slots)} run on their own")
        out[s.case] = (ok, why, per, f" ({wd.name}, case {k + 1})")
    return out, ""


def run_change(hdr, cells, vdd, wd, c: Change, why_own: str):
    """One case in a run of its own, released from reset at N_old (the sel edge in the first
    period, or at the second terminal count); the run lasts 2 N_old + N_new + 1.6 ck periods from
    the first ck edge, so that the latest allowed change still shows one whole period at N_new."""
    n_old, n_new = c.n_old, c.n_new
    t_sel = (_edge(Q0_FALL[n_old]) if c.kind == "q0fall" else _edge(n_old)) + c.ps * 1e-12
    t_end = _edge(2 * n_old + n_new + 1 + TAIL)
    (a0, a1), (b0, b1) = CODE[n_old], CODE[n_new]

    def deck(step):
        return _deck(hdr, cells, vdd, t_end,
                     [_sel("vs0", "s0", a0, b0, t_sel, vdd), _sel("vs1", "s1", a1, b1, t_sel, vdd)],
                     _release(vdd), max_step=step)
    note = _simulate(deck, wd)
    return (*judge_change(_fb_edges(wd, vdd), t_end, n_old, n_new), f" ({why_own}){note}")


# ---- illegal start states ----

def _next_state(s: str, n: int) -> str:
    """The counter's next state (spice/div.sp, header): d0 = not(q3.m78 + q2.m67), d1 = q0,
    d2 = q1.(q0 + q2), d3 = q2."""
    q0, q1, q2, q3 = (int(x) for x in s)
    m78, m67 = M78_M67[n]
    return f"{1 - ((q3 & m78) | (q2 & m67))}{q0}{q1 & (q0 | q2)}{q2}"


def start_window(state: str, n: int) -> float:
    """End of the short window: 0.6 ck periods after the fb edge that closes the first whole
    period at N, as the equations put it (fb = q0 retimed one ck edge later)."""
    s, q_prev, fb = state, int(state[0]), []
    for k in range(2 * n + 6):
        s = _next_state(s, n)
        if int(s[0]) and not q_prev:
            fb.append(k + 1)
        q_prev = int(s[0])
    for j in range(1, len(fb)):
        if fb[j] - fb[j - 1] == n:
            return _edge(fb[j] + TAIL)
    return _edge(2 * n + 6)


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


def run_start(hdr, cells, vdd, wd, n, state, t_end):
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
    ap.add_argument("--only", default=None,
                    help="a subset: '6-8' (one change, own runs) or 'ic8' (one ratio's starts)")
    ap.add_argument("--fresh", action="store_true",
                    help="every mode-change case in a run of its own")
    a = ap.parse_args()
    hdr = spice.header(a.corner, a.temp)
    cells = spice.cells(["div"])
    vdd = _vdd(hdr)
    wd = Path(os.environ["SIGNOFF_DIR"] if "SIGNOFF_DIR" in os.environ else
              (a.workdir or f"{spice.RUNS}/div_modes/{a.corner}"))
    t = time.time()
    fails, runs, sims = 0, 0, 0
    want = [c for c in change_cases() if not a.only or a.only == f"{c.n_old}-{c.n_new}"]
    done: dict[Change, tuple] = {}
    if not a.only and not a.fresh:
        for j, ch in enumerate(chains()):
            judged, left = run_chain(hdr, cells, vdd, wd / f"chain{j + 1}", ch)
            done.update(judged)
            sims += 1
            if left:
                print(left, flush=True)
    for c in want:
        if c not in done:
            done[c] = run_change(hdr, cells, vdd, wd / f"m{c.n_old}{c.n_new}_{c.tag}", c,
                                 "own run" if a.only or a.fresh
                                 else "own run: its chain left the plan")
            sims += 1
    for c in want:
        ok, why, per, note = done[c]
        runs += 1
        fails += not ok
        print(c.line(per, ok, why, note), flush=True)
    for n, state in start_cases():
        if a.only and a.only != f"ic{n}":
            continue
        ok, why, per, note = run_start(hdr, cells, vdd, wd / f"s{n}_{state}", n, state,
                                       start_window(state, n))
        sims += 1
        note = " (short window)" + note
        if not ok:
            ok, why, per, note = run_start(hdr, cells, vdd, wd / f"s{n}_{state}_full", n, state,
                                           _edge(2 * n + 6))
            sims += 1
            note = " (full window: the short one did not show a whole period at N)" + note
        runs += 1
        fails += not ok
        print(f"start ratio {n} from q0..q3 {state}: fb periods {' '.join(map(str, per))} : "
              + ("ok" if ok else "FAIL " + why) + note, flush=True)
    if runs == 0:
        raise SystemExit("no run selected")
    print(f"stalls = {fails}")
    print(f"runs = {runs}")
    print(f"sim_runs = {sims}")
    print(f"div_modes_seconds = {time.time() - t:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
