"""Duty bench `duty`: clk_out's duty cycle at the corner's 4.0 GHz point, unseeded and over seeds 1-30.

Each run's deck is written into the run folder as a plain ngspice deck (NAME/NAME.sp): copies of
the oscillator path of spice/petring.sp on transistors, ring -> ls -> div and buf, with the top
level's wires on the nets they keep (wire_block, times wire_ring on ictl, outp and outn), the
divider at divide-by-8, clk_out into the serializer's 20 fF. Left out: the pump (its diode at ncp
stays as the bias block's load, as benches/vco.py stands it in) and the PFD (fb carries its gate
load as 0.5 fF beside its wire, as benches/div_char.py loads fb). The ring starts from a kick (.ic:
outp at vdd, outn 0.3 V below, as the whole-loop decks start it).

 1. The unseeded copy, the whole path: bias and V-to-I too, vctrl held by an ideal source from vss,
    the band pins and the default pump code set. Its 4.0 GHz point: a run at the corner's guessed
    lock point (benches/wholeloop.py LOCK_GUESS); ck's frequency from a least-squares line through
    its rising edges over the read window. Within F_TOL of 4.0 GHz it is taken; otherwise a band
    step when 4.0 GHz lies more than half a band step away (BAND_LOG_STEP), else a secant in vctrl
    (the corner's K_EST until two points exist); at most MAX_RUNS runs, or the bench fails. The
    ring's current there (ictl, read through a 0 V source over the read window) is kept.
 2. The seeded copies, one a seed: ring, ls, div and buf, every transistor with delvtrand drawn
    from numpy.random.default_rng(seed), normal, sigma = vth_sigma / sqrt(nfin * m) (benches/
    pump.py's seeded(), over these four cells' text in that order), the ring fed by an ideal
    current: first the unseeded copy's ictl, then a secant in ictl until ck lies within F_TOL_SEED
    of 4.0 GHz (the ring's own draw moves it by up to 7 %). Bias and V-to-I are not in the seeded
    copies: in lock the loop sets the ring's current to the one that gives 4.0 GHz whatever their
    draw, which moves only the band and vctrl it is found at (and a seeded copy at the unseeded
    vctrl ran 3.2-5.6 GHz, design runs at tt). A reference copy, unseeded and fed the same way,
    runs beside the seeds: the bench fails unless its duty lies within REF_TOL of the unseeded
    whole path's (the ideal current stands in for bias and V-to-I without moving the duty).
    Each copy is its own run (GROUP): one deck of all 31 copies took 466 s for the seeds against
    189 s in 40 runs, every copy's edges cutting the time step of all (tt, 1.5-3 ns window).
Duty: the share of each clk_out period above vdd/2, over whole periods in the read window
[T_READ, T_END]; the bench fails unless the window's two halves agree within SETTLED_PCT (the
ring's start and the level shifter's coupling have settled) and every period has one falling edge.
Step and window: DT 3 ps, reltol 1e-3, 1.5-3 ns read against 1 ps, 1e-4, 3-5 ns: the unseeded duty
49.813 against 49.825 %, seeds 1-4 within 0.01 % (design runs, tt); 1.0-2.4 ns against 1.5-3 ns
at 3 ps: the unseeded copy and seeds 1-3 within 0.015 % at tt, ss and ff (the halves at ss 125 C
still 0.03 points apart), 17 % less CPU; 4 ps against 3 ps over 1.0-2.4 ns: within 0.03 % at tt,
ss and ff (ck's frequency 0.05-0.1 % lower), but six runs at ff stopped on the time step (see
DT_RETRY): the step stays 3 ps. The seeds' secant moved duty by
0.06 % at most for frequency moves of 5-7 % (the nine seeds that took a second run at tt), hence
F_TOL_SEED. Run time (one process, one ngspice run at a time, a machine under a load of 4-8 on 8
cores): 3 ps and 1.5-3 ns, 196 / 175 / 277 s at tt / ss / ff, where the ring's draw moves f by -13
to +12 % and 18 seeds took a second run; 3 ps and 1.0-2.4 ns, 153 / 133 / 245 s (ff by hand: 267 s
of user CPU, over the 4 minutes a corner the bench was given).

Prints `duty_pct = X`: first the unseeded figure, then one line a seed in order; stderr (the log)
gives each copy's ictl or band and vctrl, frequency, ck's duty (the level shifter's output, before
the buffer) and clk_out's, as plain lines.
Run by hand: python3 benches/duty.py --corner ss [--seeds 1-30] [--dir D]
(--seed-only ring,ls: a design run that keeps the seeds' draw in the named cells only, the same
draw line for line, the other cells unseeded: which cell a seed's duty comes from)
"""
from __future__ import annotations

import argparse
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import pump  # noqa: E402
import spice  # noqa: E402
import wholeloop  # noqa: E402

CELLS = ["bias", "v2i", "ring", "ls", "div", "buf"]
SEED_CELLS = ["ring", "ls", "div", "buf"]
REF_TOL = 0.1          # points of %: the reference copy's duty against the unseeded whole path's
F_TARGET = 4.0e9
F_TOL = 0.005          # the unseeded copy's ck within 0.5 % of 4.0 GHz
F_TOL_SEED = 0.05      # each seed's within 5 %
MAX_RUNS = 4
GROUP = 1              # copies a run
DT = 3e-12             # s, the transients' largest step
# A run that stops on the time step is made once more at DT_RETRY x DT (as the whole-loop benches
# do). None did at 3 ps; at 4 ps six of ff's runs did (seed 7's first at 2.05 ns, at its ring's
# current node), and the bench took 251 s of CPU there against 267 s at 3 ps: not taken
DT_RETRY = 0.75
RELTOL = 1e-3
T_READ = 1.0e-9        # s, the read window starts here (after the ring's start)
T_END = 2.4e-9         # s, and ends here: 5 clk_out periods at 4 GHz
SETTLED_PCT = 0.1      # the duty over the window's two halves may differ by this much (points of %)
C_LOAD = 20e-15        # F, the serializer's clock load on clk_out
C_FB = 0.5e-15         # F, the PFD's gate load on fb (beside its 1 fF wire)
CPU_S = 300            # s of CPU a run, its fail-safe: a run takes under 10 s here (ff)
OPTIONS = ".options klu method=trap reltol={reltol:g} abstol=1e-10 rshunt=1e9"
# A run whose operating point fails is made once more with more Newton iterations for it (as
# benches/pump.py): at ff -40 C one seeded copy (seed 26 at 1.3558 mA) failed every fallback at the
# default and converged with these; on every run they doubled the time of a seed's run at ff
# (7.0 against 3.8 s, seed 1), so only the retry has them
OPTIONS_RETRY = " itl1=500 itl2=500"


def blocks(text: str, names: list[str]) -> str:
    """The named subcircuits of a cell text, in the order named (the seeds' draw follows it)."""
    found = {}
    cur = None
    for line in text.splitlines():
        w = line.split()
        if w and w[0].lower() == ".subckt":
            cur = w[1].lower()
            found[cur] = []
        if cur is not None:
            found[cur].append(line)
        if w and w[0].lower().startswith(".ends"):
            cur = None
    missing = [n for n in names if n not in found]
    if missing:
        raise RuntimeError(f"duty: no subcircuit {', '.join(missing)} in the cells")
    return "\n".join("\n".join(found[n]) for n in names) + "\n"


def rename(cells: str, suffix: str) -> str:
    """The cells with every subcircuit renamed NAME + suffix (one copy of the path a seed)."""
    out = []
    for line in cells.splitlines():
        w = line.split()
        if w and w[0].lower() in (".subckt", ".ends") and len(w) > 1:
            line = re.sub(r"^(\s*\S+\s+)(\S+)", lambda m: m.group(1) + m.group(2) + suffix, line)
        out.append(line)
    return "\n".join(out) + "\n"


def keep_draw(cells: str, seeded: str, keep: list[str]) -> str:
    """Design runs: the seeded text with the draw kept only inside the subcircuits named in keep
    (the same draw as the whole copy's, line for line), the other cells' lines unseeded."""
    out, inside = [], None
    for a, b in zip(cells.splitlines(), seeded.splitlines()):
        w = a.split()
        if w and w[0].lower() == ".subckt":
            inside = w[1].lower()
        out.append(b if inside in keep else a)
        if w and w[0].lower().startswith(".ends"):
            inside = None
    return "\n".join(out) + "\n"


def path_lines(c: "Copy", vdd: float) -> list[str]:
    """One copy of the path: nets and cells suffixed c.tag. A full copy has its own bias and V-to-I
    (vctrl source, band pins), the ring's current read through a 0 V source; an ictl copy's ring is
    fed by an ideal current source. Both share vdd, the pump code pins, sel and the divider's reset."""
    k = c.tag
    w = "{wire_block}"
    wr = "{wire_block*wire_ring}"
    wp = "{wire_block*wire_pump}"
    if c.full:
        bits = [(c.band >> i) & 1 for i in range(4)]
        head = [
            f"vctl{k} vctrl{k} 0 {c.vctrl:.6f}",
            *(f"vb{i}{k} b{i}{k} 0 {vdd if bits[i] else 0}" for i in range(4)),
            f"iiref{k} vdd iref{k} 10u",
            f"xbias{k} iref{k} bias_en icp0 icp1 icp2 icp3 ncp{k} ndac{k} vmid{k} vdd 0 bias{k}",
            # the pump's PMOS diode at ncp: the bias block's real load (as benches/vco.py)
            f"npcp{k} ncp{k} ncp{k} vdd vdd pmos_lvt l=40n nfin=8 m=2",
            f"xv2i{k} vctrl{k} b0{k} b1{k} b2{k} b3{k} ndac{k} settle ictlv{k} vdd 0 v2i{k}",
            f"vm{k} ictlv{k} ictl{k} 0",
            f"cw_iref{k} iref{k} 0 {w}", f"cw_ncp{k} ncp{k} 0 {wp}", f"cw_ndac{k} ndac{k} 0 {w}",
            f"cw_vmid{k} vmid{k} 0 {wp}", f"cw_vctrl{k} vctrl{k} 0 {wp}",
            *(f"cw_b{i}{k} b{i}{k} 0 {w}" for i in range(4)),
        ]
    else:
        head = [f"ii{k} vdd ictl{k} {c.ictl:.6e}"]
    return head + [
        f"xring{k} ictl{k} outp{k} outn{k} vdd 0 ring{k}",
        f"xls{k} outp{k} outn{k} ck{k} vdd 0 ls{k}",
        f"xdiv{k} ck{k} sel0 sel1 div_rst_n fb{k} vdd 0 div{k}",
        f"xbuf{k} ck{k} clk_out{k} vdd 0 buf{k}",
        f"cload{k} clk_out{k} 0 {C_LOAD:g}",
        f"cpfd{k} fb{k} 0 {C_FB:g}",
        # the top level's wires (spice/petring.sp) on the nets this path keeps
        f"cw_ictl{k} ictl{k} 0 {wr}", f"cw_outp{k} outp{k} 0 {wr}", f"cw_outn{k} outn{k} 0 {wr}",
        f"cw_ck{k} ck{k} 0 {w}", f"cw_clk{k} clk_out{k} 0 {w}", f"cw_fb{k} fb{k} 0 {w}",
    ]


class Copy:
    """One copy of the path: its name, net and cell suffix (tag), cell text, and what sets its
    frequency: band and vctrl (a full copy) or the ring's current (an ictl copy); the runs made of
    it as (band or -1, vctrl or ictl, f)."""

    def __init__(self, name, tag, cells, band=None, vctrl=None, ictl=None):
        self.name, self.tag, self.cells = name, tag, cells
        self.band, self.vctrl, self.ictl = band, vctrl, ictl
        self.full = ictl is None
        self.runs: list[tuple[int, float, float]] = []
        self.reading = None
        self.ictl_read = None

    def near(self, tol: float) -> bool:
        return self.reading is not None and abs(self.reading[0] / F_TARGET - 1) <= tol

    def retune(self, vdd: float, k_est: float) -> None:
        """The next setting from the runs made. A full copy: a band step when 4.0 GHz lies more
        than half a band step away, else a secant in vctrl (k_est until this band has two points).
        An ictl copy: a secant in ictl (f in proportion to ictl until there are two points)."""
        band, x, f = self.runs[-1]
        if not self.full:
            k = f / x
            if len(self.runs) >= 2 and abs(self.runs[-1][1] - self.runs[-2][1]) > 1e-9:
                k = (self.runs[-1][2] - self.runs[-2][2]) / (self.runs[-1][1] - self.runs[-2][1])
            if k <= 0:
                raise RuntimeError(f"duty: {self.name}: the frequency does not rise with ictl")
            self.ictl = x + (F_TARGET - f) / k
            return
        steps = int(np.round(np.log(F_TARGET / f) / wholeloop.BAND_LOG_STEP))
        if steps and 0 <= band + steps <= 15 and not any(r[0] == band + steps for r in self.runs):
            self.band = band + steps
            return
        same = [(rv, rf) for rb, rv, rf in self.runs if rb == band]
        k = k_est
        if len(same) >= 2 and abs(same[-1][0] - same[-2][0]) > 1e-4:
            k = (same[-1][1] - same[-2][1]) / (same[-1][0] - same[-2][0])
        if k <= 0:
            raise RuntimeError(f"duty: {self.name}: band {band}: the frequency does not rise with vctrl")
        nv = x + (F_TARGET - f) / k
        if not 0 < nv < vdd:
            raise RuntimeError(f"duty: {self.name}: band {band} does not reach 4.0 GHz in 0 to vdd "
                               f"(vctrl {nv:.3f} V asked)")
        self.vctrl = nv


def deck(hdr: str, copies: list[Copy], vdd: float, retry: bool = False, dt: float | None = None) -> str:
    """Every copy on one supply; writes clk_out and ck of each (and a full copy's ring current)."""
    lines = ["petring duty bench: the oscillator path to clk_out near 4.0 GHz", hdr]
    lines += [c.cells for c in copies]
    lines += [f"vsup vdd 0 {vdd}", f"vbias_en bias_en 0 {vdd}", "vsettle settle 0 0",
              "vicp0 icp0 0 0", "vicp1 icp1 0 0", "vicp2 icp2 0 0", f"vicp3 icp3 0 {vdd}",
              "vsel0 sel0 0 0", f"vsel1 sel1 0 {vdd}",
              f"vdivr div_rst_n 0 pwl(0 0 0.2n 0 0.22n {vdd})"]
    ics, saves = [], []
    for c in copies:
        lines += path_lines(c, vdd)
        ics += [f"v(outp{c.tag})={vdd:.4f}", f"v(outn{c.tag})={vdd - 0.3:.4f}"]
        saves += [f"v(clk_out{c.tag})", f"v(ck{c.tag})"] + ([f"i(vm{c.tag})"] if c.full else [])
    lines += [".ic " + " ".join(ics), OPTIONS.format(reltol=RELTOL) + (OPTIONS_RETRY if retry else ""),
              ".control", "set wr_singlescale",
              f"tran {dt or DT:.3e} {T_END:.4e} 0 {dt or DT:.3e}", f"wrdata duty.txt {' '.join(saves)}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read(t, clk, ck, vdd):
    """(ck frequency, clk_out duty %, its halves' duties %, ck duty %) over the read window."""
    f = measure.frequency_fit(measure.crossings(t, ck, vdd / 2), T_READ, T_END)
    mid = 0.5 * (T_READ + T_END)
    d = 100 * measure.duty(t, clk, vdd / 2, T_READ, T_END)
    halves = (100 * measure.duty(t, clk, vdd / 2, T_READ, mid),
              100 * measure.duty(t, clk, vdd / 2, mid, T_END))
    return f, d, halves, 100 * measure.duty(t, ck, vdd / 2, T_READ, T_END)


def run_copies(hdr, copies: list[Copy], vdd, wd, name) -> None:
    """One ngspice run of the copies; each copy's reading and runs updated."""
    dt, more = DT, False
    while True:
        try:
            spice.run(deck(hdr, copies, vdd, retry=more, dt=dt), wd, name, cpu_s=CPU_S)
            break
        except spice.SimError as e:
            msg = str(e).lower()
            # each retry in the bench's own words: ngspice's lines stay in the run's log
            if "operating point" in msg and not more:
                print(f"duty: {name}: no operating point at the default iteration limits; again "
                      f"with itl1 and itl2 at 500", file=sys.stderr)
                more = True
            elif "timestep too small" in msg and dt == DT:
                dt = DT * DT_RETRY
                print(f"duty: {name}: stopped on the time step at {DT * 1e12:g} ps; again at "
                      f"{dt * 1e12:g} ps", file=sys.stderr)
            else:
                raise
    w = np.loadtxt(wd / "duty.txt", ndmin=2)
    t = w[:, 0]
    col = 1
    for c in copies:
        try:
            r = read(t, w[:, col], w[:, col + 1], vdd)
        except ValueError as e:
            raise RuntimeError(f"duty: {c.name}: {e}") from e
        if c.full:
            m = (t >= T_READ) & (t <= T_END)
            c.ictl_read = abs(float(np.trapezoid(w[m, col + 2], t[m]) / (t[m][-1] - t[m][0])))
        col += 3 if c.full else 2
        if abs(r[2][0] - r[2][1]) > SETTLED_PCT:
            raise RuntimeError(f"duty: {c.name}: the window's halves read {r[2][0]:.3f} and "
                               f"{r[2][1]:.3f} %: not settled")
        c.reading = r
        c.runs.append((c.band, c.vctrl, r[0]) if c.full else (-1, c.ictl, r[0]))
        at = f"band {c.band}, vctrl {c.vctrl:.6f} V" if c.full else f"ictl {c.ictl * 1e3:.5f} mA"
        print(f"duty: {name}: {c.name}: {at}: ck {r[0] / 1e9:.5f} GHz, ck duty {r[3]:.3f} %, "
              f"clk_out duty {r[1]:.3f} %", file=sys.stderr)


def tune(hdr, copies: list[Copy], vdd, wd, prefix, tol, k_est) -> None:
    """Runs of the copies not yet within tol of 4.0 GHz, each retuned after each run, until all
    are (at most MAX_RUNS runs), or the bench fails."""
    todo = list(copies)
    for n in range(1, MAX_RUNS + 1):
        for i in range(0, len(todo), GROUP):
            part = todo[i:i + GROUP]
            name = f"{prefix}{n}" + (f"_{part[0].tag.strip('_') or 'u'}" if len(todo) > GROUP else "")
            run_copies(hdr, part, vdd, wd / name, name)
        todo = [c for c in todo if not c.near(tol)]
        if not todo:
            return
        for c in todo:
            c.retune(vdd, k_est)
    raise RuntimeError(f"duty: {', '.join(c.name for c in todo)}: not within {tol * 100:g} % of "
                       f"4.0 GHz after {MAX_RUNS} runs")


def main() -> int:
    global DT, T_READ, T_END, RELTOL, GROUP
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default=None)
    ap.add_argument("--temp", type=float, default=None)
    ap.add_argument("--seeds", default="1-30", help="A-B or a list; 'none' for the unseeded run only")
    ap.add_argument("--dir", default=None, help="run folder (default: $SIGNOFF_DIR or a new temp folder)")
    ap.add_argument("--dt", type=float, default=DT, help="design run: the transients' largest step")
    ap.add_argument("--reltol", type=float, default=RELTOL, help="design run: ngspice's reltol")
    ap.add_argument("--seed-only", default=None,
                    help="design run: the draw kept in these cells only (a,b), the others unseeded")
    ap.add_argument("--window", type=float, nargs=2, default=(T_READ, T_END),
                    help="design run: the read window, s")
    ap.add_argument("--group", type=int, default=GROUP, help="design run: copies a run")
    a = ap.parse_args()
    GROUP = a.group
    DT, RELTOL, (T_READ, T_END) = a.dt, a.reltol, a.window
    corner = a.corner or os.environ.get("SIGNOFF_CORNER", "tt")
    work = spice.run_folder(a.dir, "duty")
    hdr = spice.header(corner, a.temp)
    cells = spice.cells(CELLS)
    vdd = pump.header_vdd(hdr)
    k_est = wholeloop.K_EST.get(corner, wholeloop.K_EST_OTHER)
    t0 = time.time()

    band, v = wholeloop.LOCK_GUESS.get(corner, (8, 0.35))
    nominal = Copy("unseeded", "", cells, band=band, vctrl=v)
    tune(hdr, [nominal], vdd, work, "point", F_TOL, k_est)
    f, d, h, dck = nominal.reading
    print(f"duty: unseeded: band {nominal.band}, vctrl {nominal.vctrl:.6f} V, ck {f / 1e9:.5f} GHz, "
          f"ck duty {dck:.3f} %, clk_out duty {d:.3f} % (halves {h[0]:.3f}, {h[1]:.3f}) "
          f"({time.time() - t0:.0f} s)", file=sys.stderr)
    print(f"duty_pct = {d:.4f}", flush=True)

    if a.seeds != "none":
        m = re.fullmatch(r"(\d+)-(\d+)", a.seeds)
        seeds = range(int(m.group(1)), int(m.group(2)) + 1) if m else [int(x) for x in a.seeds.split(",")]
        sigma = pump.header_param(hdr, "vth_sigma")
        seeded_cells = blocks(cells, SEED_CELLS)
        copies = []
        for sd in seeds:
            net, n = pump.seeded(seeded_cells, sd, sigma)
            if a.seed_only:
                net = keep_draw(seeded_cells, net, a.seed_only.split(","))
            copies.append(Copy(f"seed {sd}", f"_s{sd}", rename(net, f"_s{sd}"), ictl=nominal.ictl_read))
        ref = Copy("reference", "_ref", rename(seeded_cells, "_ref"), ictl=nominal.ictl_read)
        t1 = time.time()
        tune(hdr, [ref] + copies, vdd, work, "seeds", F_TOL_SEED, k_est)
        print(f"duty: reference (unseeded, ictl {ref.ictl * 1e3:.5f} mA): ck {ref.reading[0] / 1e9:.5f} "
              f"GHz, ck duty {ref.reading[3]:.3f} %, clk_out duty {ref.reading[1]:.3f} %, against the "
              f"whole path's {d:.3f} %", file=sys.stderr)
        if abs(ref.reading[1] - d) > REF_TOL:
            raise RuntimeError(f"duty: the reference copy reads {ref.reading[1]:.3f} % against the "
                               f"unseeded whole path's {d:.3f} %: the ideal current does not stand in "
                               f"for bias and V-to-I (limit {REF_TOL} points)")
        for sd, c in zip(seeds, copies):
            f, d, h, dck = c.reading
            print(f"duty_pct = {d:.4f}", flush=True)
            print(f"duty: seed {sd} ({n} devices): ictl {c.ictl * 1e3:.5f} mA, ck "
                  f"{f / 1e9:.5f} GHz, ck duty {dck:.3f} %, clk_out duty {d:.3f} % (halves {h[0]:.3f}, "
                  f"{h[1]:.3f}); at the unseeded point ck {c.runs[0][2] / 1e9:.5f} GHz", file=sys.stderr)
        dd = np.array([c.reading[1] for c in copies])
        print(f"duty: seeds {len(dd)}: {dd.min():.3f} to {dd.max():.3f} %, mean {dd.mean():.3f} %, "
              f"sigma {dd.std(ddof=1) if len(dd) > 1 else 0:.3f} % ({time.time() - t1:.0f} s)",
              file=sys.stderr)
    print(f"duty: {time.time() - t0:.1f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
