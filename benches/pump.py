"""Pump bench: UP and DN currents of cp against its output, 0 to vdd, with bias at the default code.

Deck: bias (iref 10 uA from an ideal source vdd -> iref, bias_en = 1, code 8) feeding cp; two
copies of the pair in one deck, one held at up = 1 / dn = 0, one at up = 1 / dn = 1, their outputs
swept together by a DC source. Iup is the current the first copy pushes into its output source; the
second gives the net Iup - Idn with both switches on, and Idn = Iup - net. (The pump steers each
source to the replica node x while its pulse is low, so a static DN-alone state would push the
UP current into x and move the amplifier: the net with both on is the mismatch itself.)
The sweep runs out from 0.35 V in four parts of one ngspice run: 0.35 -> 0.15 and 0.35 -> 0.55 V
(the row's range with a margin), then 0.15 -> 0 and 0.55 -> vdd (the rest of the table the loop
model needs, DR-6; FC-8: near vdd the UP source runs out of headroom while the DN current stays
at or above its floor, Icp/8). Every part must reach its end, or the bench fails: the table always
spans 0 to vdd. stderr gives Iup and Idn at 0.6 V and at vdd.
The operating point at 0.35 V must carry the designed pump current within 25 % (10/3 x 60 uA):
a false operating point (ngspice's last fallback can settle on one) fails the bench.
Every ngspice run has a wall-clock guard (TIMEOUT): a time-out raises and the bench fails.

Figure (stdout, one line per run or per seed):
    mismatch_pct = max over out 0.2-0.5 V of |Iup - Idn| / ((Iup + Idn) / 2) * 100
The curves are kept in the run folder (pump_curves.dat: out, Iup, Idn) for the loop model.

--seeds A-B: for each seed a copy of the block netlist in which every transistor line gets
delvtrand drawn from numpy.random.default_rng(seed), normal, sigma = vth_sigma / sqrt(nfin * m);
both copies share the subcircuits, so they carry the same draw. Seeded runs sweep 0.2 to 0.5 V in
0.05 V steps only, from the unseeded operating point given as .nodeset. One figure line per seed.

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
# Wall-clock guard on one ngspice run, s: only a fail-safe against a hung run (a time-out fails the
# bench); ngspice's own iteration limits end a run that cannot converge. The copy with the planted
# pump fault (no error amplifier) needed up to 240 s a run at tt and ss 125 C, and more at -40 C, on
# a loaded machine (the fault check of the sign-off run of commit 49d9ee0), so the guard is wide.
TIMEOUT = 1200
LO, HI = 0.2, 0.5     # range the rows are judged over (DR-6)
ICP_DESIGN = 200e-6   # 10/3 x 60 uA at the default code 8 (docs/interfaces.md)
MID = 0.35            # the sweep starts here and runs outward
CORE = (LO - 0.05, HI + 0.05)   # the row's range with a margin: must converge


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


def dc_deck(header: str, cells: str, vdd: float, only: tuple[str, ...] = ("lo", "hi", "xlo", "xhi")) -> str:
    """The bench deck: the parts of the sweep named in `only` (lo, hi: the row's range; xlo, xhi:
    the rest of 0 to vdd), each part starting where the one before it ended."""
    vecs = "i(vo1) i(vo2)"
    # sweeps out from the middle of the range, the row's range first (a single sweep 0 -> vdd
    # failed to converge near vdd at -40 C)
    mid = MID
    parts = [("lo", mid, CORE[0], -STEP), ("hi", mid, CORE[1], STEP),
             ("xlo", CORE[0], 0.0, -STEP), ("xhi", CORE[1], vdd, STEP)]
    sweep = "".join(f"dc vsw {a:.4f} {b:.4f} {st:g}\nwrdata pump_raw_{n}.dat {vecs}\n"
                    for n, a, b, st in parts if n in only)
    return header + cells + f"""
* ---- pump bench: pairs of bias + cp, UP alone on in the first of each, UP and DN in the second ----
{OPTIONS}vdd vdd 0 {vdd}
vss vss 0 0
vhi hi 0 {vdd}
vsw sw 0 0
{pair()}.control
{sweep}.endc
.end
"""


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


def mismatch(workdir: Path, vdd: float) -> tuple[float, np.ndarray]:
    """Mismatch over 0.2-0.5 V and the table (out, Iup, Idn), 0 to vdd, from the four parts.

    Every part must be complete (reach its end point); one that is not fails the bench.
    """
    parts = []
    for name, a, b in (("lo", MID, CORE[0]), ("hi", MID, CORE[1]), ("xlo", CORE[0], 0.0),
                       ("xhi", CORE[1], vdd)):
        d = _part(workdir, name, a, b)
        if d is None:
            raise RuntimeError(f"the sweep part {name}, {a:.2f} -> {b:.3f} V, did not complete")
        parts.append(d)
    (workdir / "pump_table.txt").write_text("table complete, 0 to vdd\n")
    raw = np.vstack(parts)
    raw = raw[np.argsort(raw[:, 0], kind="stable")]
    raw = raw[np.concatenate([[True], np.diff(raw[:, 0]) > 1e-9])]   # the middle point once
    v, iup, idn = raw[:, 0], raw[:, 1], raw[:, 1] - raw[:, 3]
    sel = (v >= LO - 1e-9) & (v <= HI + 1e-9)
    if sel.sum() < 7 or v[sel].min() > LO + 1e-6 or v[sel].max() < HI - 1e-6:
        raise RuntimeError("no sweep points in 0.2-0.5 V")
    return mismatch_pct(iup[sel], idn[sel]), np.column_stack([v, iup, idn])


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
    Only circuit nodes are set; the devices' internal nodes follow.
    """
    d = work / "nominal"
    spice.run(seed_deck(header, cells, vdd, analysis="op\nset filetype=ascii\nwrite op.raw\n"),
              d, "nominal", timeout=TIMEOUT)
    lines = (d / "op.raw").read_text().splitlines()
    nv = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
    iv = lines.index("Variables:")
    names = [l.split()[1] for l in lines[iv + 1:iv + 1 + nv]]
    ival = lines.index("Values:")
    vals = [float(l.split()[-1]) for l in lines[ival + 1:ival + 1 + nv]]
    sets = [f"{n}={v:.6g}" for n, v in zip(names, vals)
            if n.startswith("v(") and "#" not in n and not n.startswith("v(n.")]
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
        log = spice.run(tran_deck(header, cells, vdd), work, "pump_tran", timeout=TIMEOUT * 2)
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
        spice.run(dc_deck(header, cells, vdd), work, "pump", timeout=TIMEOUT)
        mm, curves = mismatch(work, vdd)
        icp = float(np.interp(0.35, curves[:, 0], curves[:, 1]))
        if not 0.75 * ICP_DESIGN < icp < 1.25 * ICP_DESIGN:
            raise RuntimeError(f"Iup at 0.35 V is {icp * 1e6:.1f} uA, not near the designed "
                               f"{ICP_DESIGN * 1e6:.0f} uA: a false operating point")
        np.savetxt(work / "pump_curves.dat", curves, header="out_V Iup_A Idn_A", fmt="%.6e")
        print(f"pump: at out = vdd ({vdd:.3f} V) Iup {curves[-1, 1] * 1e6:.2f} uA, Idn "
              f"{curves[-1, 2] * 1e6:.2f} uA; at 0.6 V Iup "
              f"{np.interp(0.6, curves[:, 0], curves[:, 1]) * 1e6:.2f} uA, Idn "
              f"{np.interp(0.6, curves[:, 0], curves[:, 2]) * 1e6:.2f} uA", file=sys.stderr)
        print(f"mismatch_pct = {mm:.4f}")
    else:
        m = re.fullmatch(r"(\d+)-(\d+)", a.seeds)
        seeds = range(int(m.group(1)), int(m.group(2)) + 1) if m else [int(s) for s in a.seeds.split(",")]
        sigma = header_param(header, "vth_sigma")
        nodeset = nominal_nodeset(header, cells, vdd, work)
        res = []
        for sd in seeds:
            sw = work / f"seed{sd:02d}"
            net, n = seeded(cells, sd, sigma)
            spice.run(seed_deck(header, net, vdd, nodeset), sw, "pump", timeout=TIMEOUT)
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
