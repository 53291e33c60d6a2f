"""near bench: the PFD's lock-window edges (FC-7) for the unseeded cell and a fixed-seed mismatch run.

The window is made by the pfd's subcircuit pfd_near alone (spice/pfd.sp: ref and fb drive it and
the phase detector's core side by side, and nothing of the core enters its timing), so the decks
hold copies of pfd_near only: copy 0 as drawn and one copy a seed, each with delvtrand on every
transistor drawn from numpy.random.default_rng(seed), normal, sigma = vth_sigma / sqrt(nfin * m)
(benches/pump.py's draw, on pfd_near's lines).

A probe is one reference edge from rest: ideal ref and fb (10 ps edges, as benches/pfd_char.py),
fb offset from ref by the probe's amount, rst_n released before both; near (2 fF plus the wire, as
in pfd_char.py) is read 0.35 ns after ref, after its register has taken the decision (the seeds
read the register's input, ins, 0.2 ns after ref: SEED_NODE). Every node
of pfd_near settles within half a 500 MHz period, so one edge from rest is one cycle of a steady
offset (the unseeded edges agree with pfd_char.py's steady offsets at 500 MHz and with the model
bench's, docs/design-notes.md, pfd).
Each edge is found by bisection of its bracket to 0.6 ps or less (RES_PS; the edge, the middle of
the last bracket, to +-0.3 ps): the unseeded copy from 10-45 ps a side (its first run also holds it
aligned: near must read 1), then the seeds from its edges +- 4.8 ps, four halvings; a seed whose
edge lies beyond that bracket is bisected again from 10-45 ps, and an edge beyond 10-45 ps fails
the bench. Each ngspice run holds GROUP copies (one seed's two sides), one thread.
Largest time step 1 ps: at 2 and 5 ps the late edge read 0.55 and 1.6 ps early against 1 ps,
which 0.5 ps repeated (design runs, tt).

Figures (stdout):
  near_lo_ps, near_hi_ps             the unseeded cell's edges (the early edge negative)
  near_seed_lo_ps, near_seed_hi_ps   one line each a seed
  window_err_ps                      worst | |edge| - 25 ps | over both edges, the unseeded cell and
                                     every seed (the project's row near_window: at most 5 ps)
Usage: near.py [--corner tt|ss|ff] [--temp T] [--seeds 1-30] [--dir DIR]
"""
from __future__ import annotations

import argparse
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pump  # noqa: E402
import spice  # noqa: E402

T = 2e-9              # reference period
EDGE = 10e-12         # ideal edges, 0 to 100 %
T0, RSTN = 60e-12, 10e-12   # ref edge; rst_n released before the earliest fb edge (T0 - 45 ps)
READ = 0.35e-9        # near read 0.35 ns after the ref edge (its register takes the decision 0.1-0.2 ns after it)
# The seeds read the register's input ins 0.2 ns after ref (flip-flops A and B have decided by
# then: cka comes 60-90 ps after ref and A's clock-to-output about 20 ps more): the register only
# passes ins on, and the shorter run cuts the bench's time by about a third
SEED_NODE, READ_INS = "nr_ins", 0.2e-9
GROUP = 2             # copies a deck: one ngspice run slows per copy as copies are added (60 copies: 2.7x)
BRACKET_PS = (10.0, 45.0)
RES_PS = 0.6          # bisection to a bracket of 0.6 ps or less: the edge to +-0.3 ps
SEED_SPAN_PS = 4.8    # the seeds' brackets: the unseeded edge +- 4.8 ps (four halvings to 0.6 ps)
TARGET_PS = 25.0
NEAR_LOAD = 2e-15
# Largest time step: the flip-flops decide on edges 0.5 ps apart; 1 ps is pfd_char.py's step
TMAX = 1e-12
CPU_S = 120            # s of CPU a run, its fail-safe: a probe takes under 6 s here (ss)
OPTIONS = ".options method=gear rshunt=1e9"


NEAR_PORTS = "ref fb rst_n near vdd vss"


def subckt(cells: str, name: str) -> str:
    """pfd_near as a subcircuit of its own: the element lines of the pfd whose names carry nr_
    (spice/pfd.sp keeps one flat subcircuit; its near section, between the comments `near: begin`
    and `near: end`, names every device and inner net with nr_ and reaches the rest of the pfd
    only through ref, fb, rst_n, near, vdd and vss). The netlist signoff supplies has no comments,
    so the section is found by the names, in the order drawn (the seeds' draws follow it)."""
    m = re.search(r"^\.subckt\s+pfd\b.*?^\.ends\b[^\n]*", cells, re.M | re.S | re.I)
    if not m:
        raise RuntimeError("near: no subcircuit pfd in the netlist")
    body = [ln for ln in m.group(0).splitlines()[1:-1]
            if re.match(r"^[a-z]nr_|^cw_nr_", ln, re.I)]
    if len(body) < 100:
        raise RuntimeError(f"near: only {len(body)} lines of the near section (nr_) in the pfd")
    return f".subckt {name} {NEAR_PORTS}\n" + "\n".join(body) + f"\n.ends {name}"


def copies(sub: str, seeds, sigma: float) -> tuple[str, list[str]]:
    """One renamed copy of pfd_near a seed (seed 0: as drawn)."""
    out, names = [], []
    for sd in seeds:
        name = f"pfd_near_s{sd:02d}"
        text = re.sub(r"^(\.subckt\s+)pfd_near\b", rf"\g<1>{name}", sub, flags=re.M | re.I)
        text = re.sub(r"^(\.ends\s+)pfd_near\b", rf"\g<1>{name}", text, flags=re.M | re.I)
        if sd:
            text, n = pump.seeded(text, sd, sigma)
            if n < 50:
                raise RuntimeError(f"near: seed {sd}: only {n} transistors drawn")
        out.append(text)
        names.append(name)
    return out, names


def edge(t, vdd):
    return f"pwl(0 0 {t:.6e} 0 {t + EDGE:.6e} {vdd})"


def run(hdr, subs, names, vdd, probes, wd, tag, node="near"):
    """One transient of one reference edge: probes[i] = (copy index into names, fb offset in ps).
    Returns the level read on node (near, or the register's input ins) per probe, as a bool."""
    t_end = T0 + (READ if node == "near" else READ_INS)
    lines = [f"* near bench: {tag}", hdr, subs, f"vdd vdd 0 {vdd}",
             f"vref ref 0 {edge(T0, vdd)}", f"vrst rst_n 0 {edge(RSTN, vdd)}",
             "cwref ref 0 {wire_block}"]
    for i, (k, off) in enumerate(probes):
        lines += [f"vfb{i} fb{i} 0 {edge(T0 + off * 1e-12, vdd)}",
                  f"x{i} ref fb{i} rst_n near{i} vdd 0 {names[k]}",
                  f"cn{i} near{i} 0 {NEAR_LOAD}", f"cwn{i} near{i} 0 {{wire_block}}"]
    lines += [OPTIONS, f".tran {TMAX:g} {t_end:.4e} 0 {TMAX:g}", ".control", "run",
              "wrdata near.txt " + " ".join(f"v(near{i})" if node == "near" else f"v(x{i}.{node})"
                                            for i in range(len(probes))),
              ".endc", ".end"]
    spice.run("\n".join(lines) + "\n", wd, tag, cpu_s=CPU_S)
    d = spice.read_wrdata(Path(wd) / "near.txt")
    res = []
    for i in range(len(probes)):
        x = float(d[-1, 2 * i + 1])
        if 0.2 * vdd < x < 0.8 * vdd:
            raise RuntimeError(f"near: {tag}: copy {names[probes[i][0]]} at {probes[i][1]:+.2f} ps: "
                               f"{node} at {x:.3f} V, not a level")
        res.append(x > vdd / 2)
    return res


def bisect(hdr, subs, names, vdd, idx, bracket, wd, node="near"):
    """Edges of the copies idx by bisection of each side's bracket (inner, outer) in ps; the first
    run also holds every copy aligned (near must read 1). Returns (inner, outer) per side, arrays
    over all copies (only idx filled): the last offsets read near and not near."""
    n = len(names)
    inner = {s: np.full(n, np.nan) for s in (+1, -1)}
    outer = {s: np.full(n, np.nan) for s in (+1, -1)}
    for s in (+1, -1):
        inner[s][idx], outer[s][idx] = bracket[s][0], bracket[s][1]
    steps = int(np.ceil(np.log2(max(bracket[s][1] - bracket[s][0] for s in (+1, -1)) / RES_PS)))
    for h in range(steps):
        probes = [(i, 0.0) for i in idx] if h == 0 else []
        mid = {s: 0.5 * (inner[s] + outer[s]) for s in (+1, -1)}
        probes += [(i, s * mid[s][i]) for i in idx for s in (+1, -1)]
        r = []
        for j in range(0, len(probes), GROUP):
            part = probes[j:j + GROUP]
            used = sorted({i for i, _ in part})
            sub_text = "\n".join(subs[i] for i in used)
            r += run(hdr, sub_text, names, vdd, part, wd / f"h{h}_{j // GROUP}",
                     f"{wd.name}_halving{h}_{j // GROUP}", node)
        for (i, off), x in zip(probes, r):
            if off == 0.0:
                if not x:
                    raise RuntimeError(f"near: {names[i]}: near = 0 with the edges aligned")
                continue
            s = 1 if off > 0 else -1
            if x:
                inner[s][i] = mid[s][i]
            else:
                outer[s][i] = mid[s][i]
    return inner, outer


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--temp", type=float, default=None)
    ap.add_argument("--seeds", default="1-30")
    ap.add_argument("--cells", default=None, help="design runs: a netlist file in place of spice/pfd.sp")
    ap.add_argument("--dir", default=None)
    a = ap.parse_args()
    work = spice.run_folder(a.dir, "near")
    t0 = time.time()
    hdr = spice.header(a.corner, a.temp)
    vdd = pump.header_vdd(hdr)
    sigma = pump.header_param(hdr, "vth_sigma")
    cells = Path(a.cells).read_text() if a.cells else spice.cells(["pfd"])
    m = re.fullmatch(r"(\d+)-(\d+)", a.seeds)
    seeds = [0] + (list(range(int(m.group(1)), int(m.group(2)) + 1)) if m else
                   [int(s) for s in a.seeds.split(",") if s])
    subs, names = copies(subckt(cells, "pfd_near"), seeds, sigma)
    n = len(names)
    # the unseeded copy from the wide bracket, then the seeds from a bracket about its edges
    inner, outer = bisect(hdr, subs, names, vdd, [0], {s: BRACKET_PS for s in (+1, -1)}, work / "u")
    e = {s: 0.5 * (inner[s][0] + outer[s][0]) for s in (+1, -1)}
    if n > 1:
        idx = list(range(1, n))
        br = {s: (max(1.0, e[s] - SEED_SPAN_PS), e[s] + SEED_SPAN_PS) for s in (+1, -1)}
        si, so = bisect(hdr, subs, names, vdd, idx, br, work / "s", SEED_NODE)
        # a seed whose edge lies outside the narrow bracket: again from the wide one
        wide = [i for i in idx if any(min(abs(si[s][i] - b) for b in br[s]) < 1e-9 or
                                      min(abs(so[s][i] - b) for b in br[s]) < 1e-9
                                      for s in (+1, -1))]
        if wide:
            print(f"near: seeds {[seeds[i] for i in wide]}: an edge beyond the narrow bracket, "
                  "bisected again from the wide one", file=sys.stderr)
            wi, wo = bisect(hdr, subs, names, vdd, wide, {s: BRACKET_PS for s in (+1, -1)}, work / "w",
                            SEED_NODE)
            for s in (+1, -1):
                si[s][wide], so[s][wide] = wi[s][wide], wo[s][wide]
        for s in (+1, -1):
            inner[s][1:], outer[s][1:] = si[s][1:], so[s][1:]
    for s in (+1, -1):
        for i in range(n):
            if min(abs(inner[s][i] - BRACKET_PS[0]), abs(outer[s][i] - BRACKET_PS[1])) < 1e-9:
                raise RuntimeError(
                    f"near: seed {seeds[i]}: the {'late' if s > 0 else 'early'} edge is not within "
                    f"{BRACKET_PS[0]:g}-{BRACKET_PS[1]:g} ps")
    hi = 0.5 * (inner[+1] + outer[+1])
    lo = -0.5 * (inner[-1] + outer[-1])
    err = np.maximum(np.abs(np.abs(hi) - TARGET_PS), np.abs(np.abs(lo) - TARGET_PS))
    print(f"near_lo_ps = {lo[0]:.2f}")
    print(f"near_hi_ps = {hi[0]:.2f}")
    for i, sd in enumerate(seeds[1:], 1):
        print(f"near: seed {sd}: {lo[i]:.2f} / +{hi[i]:.2f} ps", file=sys.stderr)
        print(f"near_seed_lo_ps = {lo[i]:.2f}")
        print(f"near_seed_hi_ps = {hi[i]:.2f}")
    if n > 1:
        s_lo, s_hi = lo[1:], hi[1:]
        print(f"near: seeds {n - 1}: early edge {s_lo.min():.2f}..{s_lo.max():.2f} ps (sigma "
              f"{s_lo.std(ddof=1):.2f}), late edge {s_hi.min():.2f}..{s_hi.max():.2f} ps (sigma "
              f"{s_hi.std(ddof=1):.2f})", file=sys.stderr)
    k = int(np.argmax(err))
    print(f"near: worst {'unseeded' if k == 0 else f'seed {seeds[k]}'}: {lo[k]:.2f} / +{hi[k]:.2f} ps",
          file=sys.stderr)
    print(f"window_err_ps = {err.max():.2f}")
    print(f"near: {time.time() - t0:.1f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimError, RuntimeError) as e:
        print(f"near: failed: {e}", file=sys.stderr)
        sys.exit(1)
