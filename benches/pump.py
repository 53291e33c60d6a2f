"""Pump bench: UP and DN currents of cp against its output, 0 to vdd, with bias at the default code.

Deck: bias (iref 10 uA from an ideal source vdd -> iref, bias_en = 1, code 8) feeding cp; two
copies of the pair in one deck, one held at up = 1 / dn = 0, one at up = 1 / dn = 1, their outputs
swept together by a DC source. Iup is the current the first copy pushes into its output source; the
second gives the net Iup - Idn with both switches on, and Idn = Iup - net. (The pump steers each
source to the replica node x while its pulse is low, so a static DN-alone state would push the
UP current into x and move the amplifier: the net with both on is the mismatch itself.)
The table has four parts: 0.35 -> 0.15 and 0.35 -> 0.55 V (the row's range with a margin), then
0.15 -> 0 and 0.55 -> vdd (the rest of the table the loop model needs, DR-6; FC-8: near vdd the UP
source runs out of headroom while the DN current stays at or above its floor, Icp/8). They are
swept in two DC sweeps of one ngspice run, out from 0.35 V: down to 0 (the row's part, then the
rest) and up to vdd, so that ngspice finds two fresh operating points instead of four (each a
dynamic gmin stepping of thousands of Newton iterations on the pump's stacks, which cost more than
the points). stderr gives Iup and Idn at 0.6 V and at vdd.
Run time (design runs, 21 Dec, one core, a machine under a load of 4-6 on 8 cores): 55 and 64 s at
tt and ss -40 C against 138 and 122 s for the four sweeps (one a part), every point of the table
within 0.0052 uA of theirs and mismatch_pct the same (0.1675 and 0.8365 %); on the copy with the
planted pump fault 74 s at ss 125 C (mismatch_pct 150.43 %, the table complete, as the sign-off run
of commit 2aed4f6 read it).

The row's range (0.15-0.55 V) must converge, or the bench fails. A part beyond it that stops
(ngspice cannot converge at a point, after its own gmin, source and transient fallbacks) leaves the
table short of 0 or vdd: the bench says where it stopped, in its own words (ngspice's lines stay in
pump.log), and prints table_short_mv, by how much the table falls short, which the project's row
pump_table_reach (FC-8: the table reaches vdd at every corner and temperature) holds at 0. On the
real design no part stops. On the copy with the planted pump fault (tests/faults/
no_error_amp.patch) at -40 C the part 0.55 V -> vdd stopped after 0.640 V (tt), 0.620 V (ss) and
0.685 V (ff) with every node NaN ("trouble with node iref1"); a fresh operating point at 0.64 V
ended the same way, and a 1 mV sweep from 0.60 V stopped after 0.635 V. There stage 1 of the
amplifier carries next to no current (x at 0.65-0.68 V and out above 0.6 V turn its input devices
off at -40 C). A quasi-static ramp of vsw (--ramp-check, below) does reach vdd there, agreeing with
the DC points within 0.004 uA, but took 6-17 min a point on the copy: a design run, not the bench's.
The operating point at 0.35 V must carry the designed pump current within 25 % (10/3 x 60 uA):
a false operating point (ngspice's last fallback can settle on one) fails the bench.
Every ngspice run has a CPU-time fail-safe (CPU_S): a run stopped there raises and the bench fails.

Figure (stdout, one line per run or per seed):
    mismatch_pct = max over out 0.2-0.5 V of |Iup - Idn| / ((Iup + Idn) / 2) * 100
The curves are kept in the run folder (pump_curves.dat: out, Iup, Idn) for the loop model.

--seeds A-B: for each seed a copy of the block netlist in which every transistor line gets
delvtrand drawn from numpy.random.default_rng(seed), normal, sigma = vth_sigma / sqrt(nfin * m);
both copies share the subcircuits, so they carry the same draw. Seeded runs sweep 0.2 to 0.5 V in
0.05 V steps only, from the unseeded operating point given as .nodeset. One figure line per seed.

--ramp-check (design run, not a signoff bench): after the DC run, every part is also run as a
quasi-static transient (vsw ramped at RAMP_RATE, read at every point of the DC grid); stderr gives
the largest |ramp - DC| of each part, stdout ramp_dc_max_ua; the run fails over RAMP_TOL.

--tran (design run, not a signoff bench): bias + cp + lf, 30 ps coincident up/dn pulses at 500 MHz,
out starting at 0.35 V; prints icp_ua, net_charge_fc (per cycle, last 5 cycles), spo_ps.

Under signoff the header and netlist come from $SIGNOFF_HEADER and $SIGNOFF_NETLIST and the run
folder is $SIGNOFF_DIR. By hand: python3 benches/pump.py --corner ss --temp 125 [--dir D].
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
import spice  # noqa: E402

STEP = 0.005          # output sweep step, V
SEED_STEP = 0.05      # seeded runs: 0.2 to 0.5 V in 7 points, enough for the row
# s of CPU a run, its fail-safe only (ngspice's own iteration limits end a run that cannot
# converge): a run takes under 45 s here, but the copy with the planted pump fault (no error
# amplifier) took up to 395 s a DC run at -40 C in the fault check of 49d9ee0's sign-off run, and
# a ramp above 0.55 V 1,001 s at ff (--ramp-check design runs), both at a load of 4-6 on 8 cores
CPU_S = 3600
LO, HI = 0.2, 0.5     # range the rows are judged over (DR-6)
ICP_DESIGN = 200e-6   # 10/3 x 60 uA at the default code 8 (docs/interfaces.md)
MID = 0.35            # the sweep starts here and runs outward
CORE = (LO - 0.05, HI + 0.05)   # the row's range with a margin: must converge
# --ramp-check runs each sweep part as a quasi-static ramp of vsw (ramp_deck). The rate: a
# ramp lags the DC curve where the amplifier loop follows it slowly. On the real design at tt
# -40 C the net current lagged by at most 4.67, 0.561 and 0.057 uA at 15,000, 1,500 and 150 V/s
# over 0.55 V -> vdd (out 0.56-0.6 V, the top of the input pair's range; Iup within 0.01 uA), and
# by 0.72 uA at 100 V/s over 0.15 -> 0 V (at 0.08 V, where the DN sink leaves saturation). At
# 10 V/s (--ramp-check, every part, with the pump of the first-stage mirror of 100 fins x 8
# series) the largest |ramp - DC| was 0.074, 0.058, 0.092 and 0.077 uA at tt -40, ss -40, ff -40
# and tt 125 C; ss and ff 125 C were not run both ways.
RAMP_RATE = 10.0      # V/s: 0.5 ms a 5 mV grid step, 15-20 ms a part
RAMP_TOL = 0.2e-6     # A: largest |ramp - DC| allowed at the points both have (0.1 % of Icp)


OPTIONS = """.options abstol=1e-10 rshunt=1e9 itl1=500 itl2=500
* abstol: with the large-m stacks the default 1 pA current tolerance costs tens of Newton
* iterations a point; rshunt: 1 nA/V on every node holds nodes between two off devices (-40 C)
"""


def pair() -> str:
    """Two bias + cp pairs: UP alone on in the first (out1), UP and DN on in the second (out2)."""
    return """iiref1 vdd iref1 10u
iiref2 vdd iref2 10u
xb1 iref1 hi 0 0 0 hi ncp1 ndac1 vmid1 vdd vss bias
xb2 iref2 hi 0 0 0 hi ncp2 ndac2 vmid2 vdd vss bias
vnd1 ndac1 0 {0.6*vdd}
vnd2 ndac2 0 {0.6*vdd}
xc1 hi 0 0 hi ncp1 0 hi vmid1 out1 vdd vss cp
xc2 hi 0 hi 0 ncp2 0 hi vmid2 out2 vdd vss cp
vo1 out1 sw 0
vo2 out2 sw 0
"""


def sweep_parts(vdd: float) -> list[tuple[str, float, float, float]]:
    """The sweep's four parts in the order they run: name, start, end, step (V)."""
    return [("lo", MID, CORE[0], -STEP), ("hi", MID, CORE[1], STEP),
            ("xlo", CORE[0], 0.0, -STEP), ("xhi", CORE[1], vdd, STEP)]


# SWEEPS: the two sweeps out from MID (one fresh operating point each), their parts in order.
# One sweep along the path 0.35 V -> vdd -> 0 (one operating point, as benches/params.py sweeps
# the model's table) took 46 and 48 s at tt and ss -40 C and read the same table, but on the copy
# with the planted pump fault it stopped on its way back down at 0.245 V at ss 125 C, where a sweep
# out from 0.35 V does not, and the run took 333 s (ngspice's whole fallback chain at the failing
# point, then a second sweep); at tt and ff -40 C 295 and 318 s (design runs, 21 Dec). Two sweeps
# out from MID start each part of the row's range where the four did.
SWEEPS = (("down", 0.0, ("lo", "xlo")), ("up", None, ("hi", "xhi")))


def dc_deck(header: str, cells: str, vdd: float) -> str:
    """The bench deck: the output swept out from MID down to 0 V (lo, then xlo) and from MID up to
    vdd (hi, then xhi), each sweep from a fresh operating point, each point from the one before."""
    vecs = "v(sw) i(vo1) i(vo2)"
    sweep = "".join(f"dc vsw {MID:.4f} {vdd if end is None else end:.4f} "
                    f"{STEP if end is None else -STEP:g}\nwrdata pump_{name}.dat {vecs}\n"
                    for name, end, _ in SWEEPS)
    return header + cells + f"""
* ---- pump bench: pairs of bias + cp, UP alone on in the first of each, UP and DN in the second;
* the output swept out from {MID} V, down to 0 V and up to vdd ----
{OPTIONS}vdd vdd 0 {vdd}
vss vss 0 0
vhi hi 0 {vdd}
vsw sw 0 {MID}
{pair()}.control
{sweep}.endc
.end
"""


def _rows(f: Path) -> np.ndarray:
    """A wrdata file of (sweep, out, sweep, i(vo1), sweep, i(vo2)) as rows of (out, i1, i2); no
    rows when the file is missing or empty (a sweep that stopped at its first point)."""
    if not f.exists() or not f.stat().st_size:
        return np.zeros((0, 3))
    d = np.loadtxt(f, ndmin=2)
    return d[:, [1, 3, 5]]


def write_parts(workdir: Path, vdd: float) -> None:
    """The four parts of the table from the two sweeps' files, each as pump_raw_NAME.dat of (out,
    i(vo1), out, i(vo2)) from the part's start to as far as its sweep reached (table() judges a
    part that stops short)."""
    eps = 1e-6
    parts = {n: (a, b) for n, a, b, _ in sweep_parts(vdd)}
    for name, _, names in SWEEPS:
        rows = _rows(workdir / f"pump_{name}.dat")
        for part in names:
            a, b = parts[part]
            lo_v, hi_v = min(a, b), max(a, b)
            sel = rows[(rows[:, 0] >= lo_v - eps) & (rows[:, 0] <= hi_v + eps)]
            (workdir / f"pump_raw_{part}.dat").write_text(
                "".join(f"{r[0]:.6e} {r[1]:.9e} {r[0]:.6e} {r[2]:.9e}\n" for r in sel))


def _part(workdir: Path, name: str, start: float, end: float):
    """One sweep part's data, or None when the part did not reach its end (or was not written)."""
    f = workdir / f"pump_raw_{name}.dat"
    if not f.exists():
        return None
    d = np.loadtxt(f, ndmin=2)
    if len(d) < 2 or abs(d[0, 0] - start) > 1e-6 or abs(d[-1, 0] - end) > 1e-6:
        return None
    return d


def mismatch_pct(iup: np.ndarray, idn: np.ndarray) -> float:
    """The row's figure: largest |Iup - Idn| / mean, in %, over the points given."""
    mean = (iup + idn) / 2
    if (mean <= 0).any():
        raise RuntimeError("pump current not positive inside 0.2-0.5 V")
    return float(np.max(np.abs(iup - idn) / mean) * 100)


def ramp_deck(header: str, cells: str, vdd: float, start: float, end: float) -> str:
    """One sweep part as a quasi-static transient: vsw ramps from start to end at RAMP_RATE, with
    a corner of its PWL at every point of the DC grid, so that the run steps onto each of them.
    The largest step is one grid step (dt); ngspice's own error control cuts it where the
    currents bend (at tt -40 C on the real design: 449 time points over 0.55 V -> vdd, 87 s,
    against 563-704 points and 114 s with a tenth of dt)."""
    n = round(abs(end - start) / STEP)
    if n < 1 or abs(n * STEP - abs(end - start)) > 1e-9:
        raise RuntimeError(f"ramp {start:.3f} -> {end:.3f} V: not on the {STEP * 1e3:g} mV grid")
    dt = STEP / RAMP_RATE
    sgn = 1.0 if end > start else -1.0
    pts = [f"{k * dt:.6e} {start + sgn * k * STEP:.4f}" for k in range(n + 1)]
    pwl = "\n".join("+ " + " ".join(pts[k:k + 6]) for k in range(0, len(pts), 6))
    return header + cells + f"""
* ---- pump bench, ramp: the pairs of the DC deck, vsw ramped {start:.3f} -> {end:.3f} V at {RAMP_RATE:g} V/s ----
{OPTIONS}vdd vdd 0 {vdd}
vss vss 0 0
vhi hi 0 {vdd}
vsw sw 0 pwl(
{pwl} )
{pair()}.control
tran {dt:.6e} {n * dt:.6e}
wrdata pump_ramp.dat v(sw) i(vo1) i(vo2)
.endc
.end
"""


def ramp(workdir: Path, header: str, cells: str, vdd: float, name: str, start: float,
         end: float) -> np.ndarray:
    """One sweep part by ramp_deck, in the DC files' columns (out, i(vo1), out, i(vo2)), one row
    per point of the DC grid from start to end; the run must reach the end."""
    d = workdir / f"ramp_{name}"
    spice.run(ramp_deck(header, cells, vdd, start, end), d, "pump_ramp", cpu_s=CPU_S)
    r = np.loadtxt(d / "pump_ramp.dat", ndmin=2)
    n = round(abs(end - start) / STEP)
    dt = STEP / RAMP_RATE
    sgn = 1.0 if end > start else -1.0
    rows = []
    for k in range(n + 1):
        j = int(np.argmin(np.abs(r[:, 0] - k * dt)))
        v = start + sgn * k * STEP
        if abs(r[j, 0] - k * dt) > 1e-3 * dt or abs(r[j, 1] - v) > 1e-6:
            raise RuntimeError(f"ramp {name}: no time point at out = {v:.3f} V (the run stopped "
                               f"at {r[-1, 1]:.3f} V or skipped a PWL corner)")
        rows.append((v, r[j, 3], v, r[j, 5]))
    return np.array(rows)


def ramp_vs_dc(rp: np.ndarray, dc: dict[float, np.ndarray]) -> tuple[float, int]:
    """Largest |ramp - DC| of i(vo1) and i(vo2) over the grid points both have, and their count."""
    worst, count = 0.0, 0
    for row in rp:
        ref = dc.get(round(row[0], 4))
        if ref is not None:
            worst = max(worst, abs(row[1] - ref[1]), abs(row[3] - ref[3]))
            count += 1
    return worst, count


def table(workdir: Path, vdd: float, log: str) -> tuple[np.ndarray, float, list[str]]:
    """The table (out, Iup, Idn) from the four parts of the DC run (its log given), and how far
    short of its end the table stops, in mV (0 when it spans 0 to vdd).

    The row's parts (lo, hi: 0.15-0.55 V) must complete, or the bench fails. A part outside them
    (xlo, xhi) that stops is not run another way here: the table keeps the points it reached, the
    stop is printed in the bench's own words (ngspice's lines stay in pump.log) and
    table_short_mv, a figure judged by the project's row pump_table_reach (FC-8), says by how
    much the table falls short of 0 or vdd. Returns the table, that figure and a line per stop.
    """
    got, notes, short = {}, [], 0.0
    bad = [l.strip() for l in log.splitlines() if spice._ERR.search(l) and "warning" not in l.lower()]
    for name, a, b, _ in sweep_parts(vdd):
        d = _part(workdir, name, a, b)
        if d is None:
            f = workdir / f"pump_raw_{name}.dat"
            d = np.loadtxt(f, ndmin=2) if f.exists() and f.stat().st_size else np.zeros((0, 4))
            if name in ("lo", "hi"):
                raise RuntimeError(f"the sweep part {name}, {a:.2f} -> {b:.3f} V, the row's range, "
                                   "did not complete (see pump.log)")
            last = d[-1, 0] if len(d) else a
            short = max(short, abs(b - last) * 1e3)
            m = re.search(r"vsw = ([-+0-9.eE]+): trouble with node \"?([^\"\s]+)", log)
            # not ngspice's words: signoff voids a run whose output holds its error lines
            why = (f"no solution at vsw {float(m.group(1)):.3f} V, at node {m.group(2)}"
                   if m else f"{len(bad)} error lines")
            notes.append(f"the sweep part {name}, {a:.2f} -> {b:.3f} V, stopped after {last:.3f} V "
                         f"({why}; see pump.log): the table stops {abs(b - last) * 1e3:.0f} mV short")
        got[name] = d
    if bad and not notes:
        raise RuntimeError("ngspice reported errors while every sweep part completed (see pump.log)")
    raw = np.vstack([got[n] for n, *_ in sweep_parts(vdd)])
    raw = raw[np.argsort(raw[:, 0], kind="stable")]
    raw = raw[np.concatenate([[True], np.diff(raw[:, 0]) > 1e-9])]   # each point once
    if np.any(np.diff(raw[:, 0]) > STEP + 1e-6):
        raise RuntimeError("the pump table has a gap on the sweep's grid")
    (workdir / "pump_table.txt").write_text(
        ("table complete, 0 to vdd\n" if not notes else "".join(n + "\n" for n in notes)))
    return np.column_stack([raw[:, 0], raw[:, 1], raw[:, 1] - raw[:, 3]]), short, notes


def mismatch(curves: np.ndarray) -> float:
    """mismatch_pct over 0.2-0.5 V from the table (out, Iup, Idn)."""
    v, iup, idn = curves[:, 0], curves[:, 1], curves[:, 2]
    sel = (v >= LO - 1e-9) & (v <= HI + 1e-9)
    if sel.sum() < 7 or v[sel].min() > LO + 1e-6 or v[sel].max() < HI - 1e-6:
        raise RuntimeError("no sweep points in 0.2-0.5 V")
    return mismatch_pct(iup[sel], idn[sel])


def header_vdd(header: str) -> float:
    m = re.search(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", header, re.M | re.I)
    if not m:
        raise RuntimeError("no vdd parameter in the header")
    return float(m.group(1))


def header_param(header: str, name: str) -> float:
    m = re.search(r"\b%s\s*=\s*([0-9.eE+-]+)" % re.escape(name), header, re.I)
    if not m:
        raise RuntimeError(f"no {name} parameter in the header")
    return float(m.group(1))


def _num(s: str) -> float:
    m = re.fullmatch(r"([0-9.]+(?:[eE][-+]?\d+)?)", s)
    if not m:
        raise RuntimeError(f"cannot read device parameter value {s!r}")
    return float(m.group(1))


def seeded(cells: str, seed: int, vth_sigma: float) -> tuple[str, int]:
    """The netlist with delvtrand on every transistor line (lines starting n/N inside .subckt)."""
    rng = np.random.default_rng(seed)
    # join continuation lines so that one device is one line
    lines = []
    for line in cells.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    out, count = [], 0
    for line in lines:
        body, sep, comment = line.partition("$")
        if re.match(r"^\s*n\w*\s", body, re.I):
            toks = body.split()
            params = {k.lower(): v for k, _, v in (t.partition("=") for t in toks if "=" in t)}
            fins = _num(params.get("nfin", "1")) * _num(params.get("m", "1"))
            dv = rng.normal(0.0, vth_sigma / np.sqrt(fins))
            body = body.rstrip() + f" delvtrand={dv:.6e} "
            count += 1
        out.append(body + sep + comment)
    return "\n".join(out) + "\n", count


def tran_deck(header: str, cells: str, vdd: float, vout: float = 0.35, tstop: float = 20e-9,
               x_kick: float = 0.02) -> str:
    """Pump switching 30 ps coincident up/dn pulses at 500 MHz into the loop filter, out near vout.

    The filter starts at vout (.ic on both capacitors); the replica node x starts x_kick above it, so
    the amplifier loop starts from an error and its settling shows in ng. A third bias + cp pair,
    held at up = 1 with its output on a source at vout, gives Icp in the same run.
    """
    return header + cells + f"""
* ---- pump transient: bias + cp + lf, coincident 30 ps pulses at 500 MHz ----
{OPTIONS}vdd vdd 0 {vdd}
vss vss 0 0
vhi hi 0 {vdd}
vup up 0 pulse(0 {vdd} 1n 10p 10p 20p 2n)
vupb upb 0 pulse({vdd} 0 1n 10p 10p 20p 2n)
iiref vdd iref 10u
xb iref hi 0 0 0 hi ncp ndac vmid vdd vss bias
vnd ndac 0 {{0.6*vdd}}
xc up upb up upb ncp 0 hi vmid outc vdd vss cp
vm outc out 0
xlf out vss lf
iiref3 vdd iref3 10u
xb3 iref3 hi 0 0 0 hi ncp3 ndac3 vmid3 vdd vss bias
vnd3 ndac3 0 {{0.6*vdd}}
xc3 hi 0 0 hi ncp3 0 hi vmid3 out3 vdd vss cp
vo3 out3 0 {vout}
.ic v(out)={vout} v(xlf.nz)={vout} v(xc.x)={vout + x_kick}
.options method=trap
.control
tran 0.5p {tstop:g} 0 0.5p
let icp = -i(vo3)
meas tran icp_a avg icp from=0.5n to=1n
meas tran q_a integ i(vm) from={tstop - 10e-9:g} to={tstop:g}
wrdata pump_tran.dat v(out) v(xc.ng) v(xc.x) i(vm)
.endc
.end
"""


def seed_deck(header: str, cells: str, vdd: float, nodeset: str = "", analysis: str = "") -> str:
    """One bench pair, swept once over the row's range 0.2 -> 0.5 V (or the given analysis)."""
    analysis = analysis or (f"dc vsw {LO:.4f} {HI:.4f} {SEED_STEP:g}\n"
                            "wrdata pump_raw_seed.dat i(vo1) i(vo2)\n")
    return header + cells + f"""
* ---- pump bench, seeded run: one bias + cp pair of each kind, swept over 0.2-0.5 V ----
{OPTIONS}vdd vdd 0 {vdd}
vss vss 0 0
vhi hi 0 {vdd}
vsw sw 0 {LO}
{pair()}{nodeset}.control
{analysis}.endc
.end
"""


def nominal_nodeset(header: str, cells: str, vdd: float, work: Path) -> str:
    """The unseeded operating point at the sweep's first point, as .nodeset lines for the seeds.

    Without it every seed's operating point took about 4,000 Newton iterations (gmin stepping).
    The point is reached as the table's sweep reaches it, by a DC sweep from MID down to LO (a
    plain operating point at LO failed at ss -40 C: gmin and source stepping both failed, "trouble
    with node iref1"); the sweep's last point is read. Only circuit nodes are set; the devices'
    internal nodes follow.
    """
    d = work / "nominal"
    an = f"dc vsw {MID:.4f} {LO:.4f} {-SEED_STEP:g}\nset filetype=ascii\nwrite op.raw\n"
    spice.run(seed_deck(header, cells, vdd, analysis=an), d, "nominal", cpu_s=CPU_S)
    lines = (d / "op.raw").read_text().splitlines()
    nv = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
    npts = int(next(l for l in lines if l.startswith("No. Points:")).split(":")[1])
    if npts != round((MID - LO) / SEED_STEP) + 1:
        raise RuntimeError(f"nominal operating point: the sweep {MID} -> {LO} V gave {npts} points")
    iv = lines.index("Variables:")
    names = [l.split()[1] for l in lines[iv + 1:iv + 1 + nv]]
    ival = lines.index("Values:")
    toks = " ".join(lines[ival + 1:]).split()     # per point: its index, then nv values
    if len(toks) != npts * (nv + 1):
        raise RuntimeError("nominal operating point: the sweep's values could not be read")
    vals = [float(v) for v in toks[(npts - 1) * (nv + 1) + 1:npts * (nv + 1)]]
    if abs(vals[names.index("v(sw)")] - LO) > 1e-6:
        raise RuntimeError("nominal operating point: the sweep's last point is not at LO")
    sets = [f"{n}={v:.6g}" for n, v in zip(names, vals)
            if n.startswith("v(") and "#" not in n and not n.startswith("v(n.")
            and n != "v(v-sweep)"]
    if len(sets) < 50:
        raise RuntimeError(f"nominal operating point: only {len(sets)} nodes read")
    out = []
    for k in range(0, len(sets), 8):
        out.append(".nodeset " + " ".join(sets[k:k + 8]))
    return "\n".join(out) + "\n"


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--temp", type=float, default=None)
    ap.add_argument("--seeds", default=None, help="A-B: fixed-seed mismatch run")
    ap.add_argument("--tran", action="store_true", help="design run: loop transient into lf at out = 0.35 V")
    ap.add_argument("--ramp-check", action="store_true",
                    help="design run: also run every sweep part as a ramp and compare it with the DC run")
    ap.add_argument("--dir", default=None, help="run folder (default: $SIGNOFF_DIR or a new temp folder)")
    a = ap.parse_args()

    work = spice.run_folder(a.dir, "pump")
    print(f"pump: run folder {work}", file=sys.stderr)

    header = spice.header(a.corner, a.temp)
    cells = spice.cells(["bias", "cp"])
    vdd = header_vdd(header)
    t0 = time.time()

    if a.tran:
        # design run (not a signoff bench): cells bias, cp, lf
        cells = spice.cells(["bias", "cp", "lf"])
        log = spice.run(tran_deck(header, cells, vdd), work, "pump_tran", cpu_s=CPU_S)
        # ngspice prints `name = value from= ... to= ...` for these: read the value only
        f = {m.group(1).lower(): float(m.group(2)) for m in
             re.finditer(r"^\s*(icp_a|q_a)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)", log, re.M)}
        if "icp_a" not in f or "q_a" not in f:
            raise RuntimeError("pump transient: a measurement is missing from the log")
        d = np.loadtxt(work / "pump_tran.dat", ndmin=2)
        t, ng = d[:, 0], d[:, 3]
        ends = [np.interp(k * 2e-9 + 0.9e-9, t, ng) for k in range(int(t[-1] / 2e-9))]
        qc = f["q_a"] / 5                                  # net charge per cycle, last 5 cycles
        f["icp_a"] = abs(f["icp_a"])                     # the UP current's size, whatever the sign convention
        print(f"icp_ua = {f['icp_a'] * 1e6:.2f}")
        print(f"net_charge_fc = {qc * 1e15:.4f}")
        print(f"spo_ps = {qc / f['icp_a'] * 1e12:.4f}")
        print("ng before each pulse (mV): " + " ".join(f"{e * 1e3:.2f}" for e in ends), file=sys.stderr)
    elif a.seeds is None:
        # no file of an earlier run in the same folder may stand in for this run's
        for f in [*work.glob("pump_raw_*.dat"), *work.glob("ramp_*/pump_ramp.dat"),
                  *(work / f"pump_{n}.dat" for n, _, _ in SWEEPS),
                  work / "pump_table.txt", work / "pump_curves.dat"]:
            f.unlink(missing_ok=True)
        # strict=False: a sweep part that stops is judged by table() (the row's range: the bench
        # fails; beyond it: table_short_mv); a time-out or a crash still raises here
        log = spice.run(dc_deck(header, cells, vdd), work, "pump", cpu_s=CPU_S, strict=False)
        write_parts(work, vdd)
        curves, short_mv, notes = table(work, vdd, log)
        for n in notes:
            print(f"pump: {n}", file=sys.stderr)
        mm = mismatch(curves)
        icp = float(np.interp(0.35, curves[:, 0], curves[:, 1]))
        if not 0.75 * ICP_DESIGN < icp < 1.25 * ICP_DESIGN:
            raise RuntimeError(f"Iup at 0.35 V is {icp * 1e6:.1f} uA, not near the designed "
                               f"{ICP_DESIGN * 1e6:.0f} uA: a false operating point")
        np.savetxt(work / "pump_curves.dat", curves, header="out_V Iup_A Idn_A", fmt="%.6e")
        print(f"pump: at out = {curves[-1, 0]:.3f} V (vdd {vdd:.3f} V) Iup {curves[-1, 1] * 1e6:.2f} uA, Idn "
              f"{curves[-1, 2] * 1e6:.2f} uA; at 0.6 V Iup "
              f"{np.interp(0.6, curves[:, 0], curves[:, 1]) * 1e6:.2f} uA, Idn "
              f"{np.interp(0.6, curves[:, 0], curves[:, 2]) * 1e6:.2f} uA", file=sys.stderr)
        print(f"mismatch_pct = {mm:.4f}")
        print(f"table_short_mv = {short_mv:.1f}")
        if a.ramp_check:
            # design run: each part both ways, compared at every point of the DC grid
            dc = {round(row[0], 4): np.array([row[0], row[1], row[0], row[1] - row[2]])
                  for row in curves}
            worst = 0.0
            for name, pa, pb, _ in sweep_parts(vdd):
                t1 = time.time()
                w, n = ramp_vs_dc(ramp(work, header, cells, vdd, name, pa, pb), dc)
                worst = max(worst, w)
                print(f"pump: ramp {name} {pa:.2f} -> {pb:.3f} V: |ramp - DC| at most {w * 1e6:.4f} uA "
                      f"over {n} points ({time.time() - t1:.0f} s)", file=sys.stderr)
            print(f"ramp_dc_max_ua = {worst * 1e6:.4f}")
            if worst > RAMP_TOL:
                raise RuntimeError(f"a ramp differs from the DC run by {worst * 1e6:.3f} uA, more "
                                   f"than {RAMP_TOL * 1e6:g} uA")
    else:
        m = re.fullmatch(r"(\d+)-(\d+)", a.seeds)
        seeds = range(int(m.group(1)), int(m.group(2)) + 1) if m else [int(s) for s in a.seeds.split(",")]
        sigma = header_param(header, "vth_sigma")
        nodeset = nominal_nodeset(header, cells, vdd, work)
        res = []
        for sd in seeds:
            sw = work / f"seed{sd:02d}"
            net, n = seeded(cells, sd, sigma)
            spice.run(seed_deck(header, net, vdd, nodeset), sw, "pump", cpu_s=CPU_S)
            d = np.loadtxt(sw / "pump_raw_seed.dat", ndmin=2)
            if len(d) != round((HI - LO) / SEED_STEP) + 1 or abs(d[0, 0] - LO) > 1e-6 \
                    or abs(d[-1, 0] - HI) > 1e-6:
                raise RuntimeError(f"seed {sd}: the sweep over 0.2-0.5 V did not complete")
            v, iup, idn = d[:, 0], d[:, 1], d[:, 1] - d[:, 3]
            icp = float(np.interp(0.35, v, iup))
            if icp < 0.25 * ICP_DESIGN:         # the bias's own mismatch moves Icp by tens of %
                raise RuntimeError(f"seed {sd}: Iup at 0.35 V is {icp * 1e6:.1f} uA: a false "
                                   "operating point")
            mm = mismatch_pct(iup, idn)
            np.savetxt(sw / f"pump_curves_s{sd:02d}.dat", np.column_stack([v, iup, idn]),
                       header=f"seed {sd}: out_V Iup_A Idn_A", fmt="%.6e")
            res.append(mm)
            print(f"mismatch_pct = {mm:.4f}", flush=True)
            print(f"pump: seed {sd} ({n} devices) mismatch {mm:.3f} %", file=sys.stderr)
        r = np.array(res)
        print(f"pump: seeds {len(r)}: worst {r.max():.3f} %, mean {r.mean():.3f} %, rms {np.sqrt((r**2).mean()):.3f} %",
              file=sys.stderr)
    print(f"pump: {time.time() - t0:.1f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
