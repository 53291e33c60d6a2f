"""Pump amplifier loop bench `pump_loop`: phase margin of cp's error-amplifier loop (FC-3).

The loop: x (replica node) -> error amplifier (x against out) -> ng -> DN replica sink (and, while
dn is low, the DN main sink through its dump device) -> x, which integrates on cx. It is broken at
the amplifier's input gates: the bench builds a copy of the cp subcircuit (`cp_lb`) in which the two
gates of the x-side input devices (na1a, na1b) are a port xg of their own and x is a port, and
nothing else differs. Between x (driver side) and xg (load side) it applies Middlebrook's double
injection, in two copies of the bias + cp_lb pair in one deck, both at the same DC point (the loop
is closed at DC through the zero-volt sources):
    voltage copy: vinj (ac 1) in series, v(xg) = v(x) + vinj;   Tv = -v(x) / v(xg)
    current copy: iinj (ac 1) into the joint j; x -> j and j -> xg through zero-volt ammeters;
                  Ti = -i(x -> j) / i(j -> xg)
    T = (Tv Ti - 1) / (Tv + Ti + 2)
which is the loop gain with the gates' loading on x kept (no assumption on the impedances).
Cases: both switch states, both pulses low (rest: both main sources steered into x) and both high
(main sources into out), each at out = 0.2, 0.35 and 0.5 V held by a source; bias at the default
code 8 (iref 10 uA). Phase margin = 180 deg + phase of T where |T| falls through 1 (the phase is
unwrapped from 10 Hz up, where T must be large and within 45 deg of the positive real axis); the
smallest over every crossing. Four ngspice runs a state: a DC sweep of out over the three points
(one fresh operating point), then an AC run (10 Hz to 20 GHz, 40 points a decade) at each,
started from the sweep's point there by .nodeset (DC_STEP below).

Figure (stdout): `pm_deg = X`, one line for each of the six cases, and no other line of that form;
the case, fc and the low-frequency gain go to stderr. A case with no crossing, a phase that cannot
be unwrapped from a positive real start, or a failed simulation fails the bench (exit non-zero).

--step (design run, not judged): cp with both pulses low and out stepped by 20 mV in 50 ps from
0.35 V; writes pump_loop_step.dat (t, out, x, ng) and prints to stderr ng's largest excursion, when
ng stays within 0.1 mV of its end and when x stays within 1 and 0.1 mV of out. --plot FILE makes a
PNG of that trace.

By hand: python3 benches/pump_loop.py --corner ss --temp 125 [--dir D] [--step [--plot F]].
Under signoff the header and netlist come from $SIGNOFF_HEADER and $SIGNOFF_NETLIST.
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
from pump import OPTIONS, header_vdd  # noqa: E402

OUTS = (0.2, 0.35, 0.5)           # the row's out range (DR-6): ends and middle
STATES = ("rest", "high")         # both pulses low; both pulses high
CPU_S = 300                       # s of CPU a run, its fail-safe: a run takes under 15 s here
XGATES = ("na1a", "na1b")         # the x-side input devices of the amplifier, whose gates are broken
# Operating points: an AC run finds its own from scratch, dynamic gmin stepping of about 6,800
# Newton iterations (25 s at tt -40 C), three a state. Instead one DC sweep of out over OUTS in
# DC_STEP steps (one operating point, then each point from the one before) gives every node at each
# out, and each AC run starts from its point by .nodeset and converges without gmin stepping to the
# same point: every AC file equal within 5e-16 of its largest value to the sign-off run of commit
# 2aed4f6 at tt and ff -40 C, both states, every out (design runs, 21 Dec); 65 s a corner-temperature
# there against about 160 s with an operating point of its own for each AC run
DC_STEP = 0.05


def broken_cp(cells: str) -> str:
    """The cp subcircuit as cp_lb: ports x and xg added, the x-side input gates moved to xg."""
    m = re.search(r"^\.subckt\s+cp\s+([^\n]*)\n(.*?)^\.ends\b[^\n]*\n?", cells, re.M | re.S | re.I)
    if not m:
        raise RuntimeError("no cp subcircuit in the netlist")
    body = m.group(2)
    moved = 0
    lines = []
    for line in body.splitlines():
        toks = line.split()
        if toks and toks[0].lower() in XGATES:
            if toks[2] != "x":
                raise RuntimeError(f"{toks[0]}: gate is {toks[2]!r}, not x")
            toks[2] = "xg"
            line = " ".join(toks)
            moved += 1
        lines.append(line)
    if moved != len(XGATES):
        raise RuntimeError(f"found {moved} of the amplifier's x-side input devices {XGATES}")
    return f".subckt cp_lb {m.group(1).strip()} x xg\n" + "\n".join(lines) + "\n.ends cp_lb\n"


def pair(tag: str, state: str) -> str:
    """One bias + cp_lb pair with its switch state; out on the common node `out`."""
    p, n = ("hi", "0") if state == "high" else ("0", "hi")   # up / upb (and dn / dnb)
    return f"""iiref{tag} vdd iref{tag} 10u
xb{tag} iref{tag} hi 0 0 0 hi ncp{tag} ndac{tag} vmid{tag} vdd vss bias
vnd{tag} ndac{tag} 0 {{0.6*vdd}}
xc{tag} {p} {n} {p} {n} ncp{tag} 0 hi vmid{tag} out vdd vss x{tag} xg{tag} cp_lb
"""


def _circuit(state: str) -> str:
    """The two injection copies of the pair for one state."""
    inject = ""
    for tag in ("v", "i"):
        inject += pair(tag, state)
    return inject + """vinj xgv xv dc 0 ac 1
vd xi ji dc 0
vl ji xgi dc 0
iinj 0 ji dc 0 ac 1
"""


def dc_deck(header: str, cells: str, vdd: float, state: str) -> str:
    """The operating points of every out in OUTS: one operating point at the first, then a DC sweep
    of out over the rest (each point starting from the one before), every node written."""
    return header + cells + broken_cp(cells) + f"""
* ---- pump amplifier loop, broken at the x-side input gates, state {state}: operating points ----
{OPTIONS}vdd vdd 0 {vdd}
vss vss 0 0
vhi hi 0 {vdd}
vout out 0 {OUTS[0]}
{_circuit(state)}.control
dc vout {OUTS[0]:.4f} {OUTS[-1]:.4f} {DC_STEP:g}
set filetype=ascii
write pump_loop_dc.raw
.endc
.end
"""


def ac_deck(header: str, cells: str, vdd: float, state: str, k: int, nodeset: str) -> str:
    """The AC run at out = OUTS[k], its operating point started from the DC sweep's point there
    (.nodeset on every circuit node)."""
    return header + cells + broken_cp(cells) + f"""
* ---- pump amplifier loop, broken at the x-side input gates, state {state}, out {OUTS[k]} V ----
{OPTIONS}vdd vdd 0 {vdd}
vss vss 0 0
vhi hi 0 {vdd}
vout out 0 {OUTS[k]}
{_circuit(state)}{nodeset}.control
ac dec 40 10 20g
wrdata pump_loop_{state}_{k}.dat v(xv) v(xgv) i(vd) i(vl)
.endc
.end
"""


def nodesets(raw: Path) -> list[str]:
    """.nodeset lines (every circuit node, no device-internal node) at each out of OUTS, from the
    DC sweep's raw file."""
    from noise import sweep_nodesets
    return [lines for lines, _ in sweep_nodesets(raw, OUTS)]


def loop_gain(d: np.ndarray):
    """f and T from the wrdata columns (f, re/im pairs of v(x), v(xg), i(vd), i(vl))."""
    f = d[:, 0]
    c = lambda k: d[:, 3 * k + 1] + 1j * d[:, 3 * k + 2]  # noqa: E731  (wrdata: f re im per vector)
    vx, vxg, id_, il = c(0), c(1), c(2), c(3)
    tv = -vx / vxg
    ti = -id_ / il
    return f, (tv * ti - 1) / (tv + ti + 2)


def margin(f: np.ndarray, t: np.ndarray):
    """(pm_deg, fc) at the worst crossing of |T| = 1 from above; raises when there is none."""
    if not (abs(t[0]) > 1 and abs(np.angle(t[0], deg=True)) < 45):
        raise RuntimeError(f"loop gain at {f[0]:.0f} Hz is {t[0]:.3g}: not a large positive real")
    ph = np.degrees(np.unwrap(np.angle(t)))
    mag = np.abs(t)
    cross = np.nonzero((mag[:-1] >= 1) & (mag[1:] < 1))[0]
    if len(cross) == 0:
        raise RuntimeError("the loop gain never falls through 1")
    best = None
    for k in cross:
        a = np.log(mag[k]) / (np.log(mag[k]) - np.log(mag[k + 1]))   # log-linear between points
        fc = f[k] * (f[k + 1] / f[k]) ** a
        pm = 180 + ph[k] + a * (ph[k + 1] - ph[k])
        if best is None or pm < best[0]:
            best = (pm, fc)
    return best


def step_deck(header: str, cells: str, vdd: float, v0: float = 0.35, dv: float = 0.02,
              tstop: float = 40e-9) -> str:
    return header + cells + f"""
* ---- pump amplifier step: both pulses low, out stepped {dv * 1e3:g} mV at 2 ns ----
{OPTIONS}vdd vdd 0 {vdd}
vss vss 0 0
vhi hi 0 {vdd}
vout out 0 pwl(0 {v0} 2n {v0} 2.05n {v0 + dv})
iiref vdd iref 10u
xb iref hi 0 0 0 hi ncp ndac vmid vdd vss bias
vnd ndac 0 {{0.6*vdd}}
xc 0 hi 0 hi ncp 0 hi vmid out vdd vss cp
.options method=trap
.control
tran 5p {tstop:g} 0 20p
wrdata pump_loop_step.dat v(out) v(xc.x) v(xc.ng)
.endc
.end
"""


def settle(work: Path, plot: str | None, label: str) -> None:
    d = np.loadtxt(work / "pump_loop_step.dat", ndmin=2)
    t, out, x, ng = d[:, 0], d[:, 1], d[:, 3], d[:, 5]
    n1 = ng[-1]
    after = t > 2.0e-9

    def settled(err, tol):
        """ns from the step until |err| stays within tol."""
        out_ = np.nonzero(after & (np.abs(err) > tol))[0]
        return (t[out_[-1]] - 2.0e-9) * 1e9 if len(out_) else 0.0

    tail = t > t[-1] - 5e-9
    print(f"step: ng from {np.interp(1.9e-9, t, ng) * 1e3:.2f} to {n1 * 1e3:.2f} mV, largest excursion "
          f"{np.max(np.abs(ng[after] - n1)) * 1e3:.2f} mV; ng within 0.1 mV of its end "
          f"{settled(ng - n1, 1e-4):.1f} ns after the step; |x - out| under 1 mV after "
          f"{settled(x - out, 1e-3):.1f} ns, under 0.1 mV after {settled(x - out, 1e-4):.1f} ns; "
          f"ng wander over the last 5 ns {np.ptp(ng[tail]) * 1e3:.3f} mV", file=sys.stderr)
    if plot:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
        fig, ax = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True)
        ax[0].plot(t * 1e9, out * 1e3, label="out")
        ax[0].plot(t * 1e9, x * 1e3, label="x (replica node)")
        ax[0].set_ylabel("mV")
        ax[0].legend(loc="lower right", fontsize=8)
        ax[1].plot(t * 1e9, ng * 1e3, color="C2")
        ax[1].set_ylabel("ng (mV)")
        ax[1].set_xlabel("time (ns)")
        fig.suptitle("cp amplifier: 20 mV step of out, both pulses low", fontsize=10)
        fig.text(0.01, 0.005, label, fontsize=7)
        fig.tight_layout(rect=(0, 0.03, 1, 1))
        fig.savefig(plot, dpi=110)


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--temp", type=float, default=None)
    ap.add_argument("--dir", default=None, help="run folder (default: $SIGNOFF_DIR or a new temp folder)")
    ap.add_argument("--step", action="store_true", help="design run: step of out, ng settling")
    ap.add_argument("--plot", default=None, help="with --step: PNG of the trace")
    ap.add_argument("--label", default="", help="with --plot: the run that made it")
    a = ap.parse_args()

    work = spice.run_folder(a.dir, "pump_loop")
    print(f"pump_loop: run folder {work}", file=sys.stderr)
    header = spice.header(a.corner, a.temp)
    cells = spice.cells(["bias", "cp"])
    vdd = header_vdd(header)
    t0 = time.time()

    if a.step:
        (work / "pump_loop_step.dat").unlink(missing_ok=True)
        spice.run(step_deck(header, cells, vdd), work, "pump_loop_step", cpu_s=CPU_S)
        settle(work, a.plot, a.label)
    else:
        for state in STATES:
            for old in work.glob(f"pump_loop_{state}_*.dat"):   # no result of an earlier run is read
                old.unlink()
            (work / f"dc_{state}" / "pump_loop_dc.raw").unlink(missing_ok=True)
            spice.run(dc_deck(header, cells, vdd, state), work / f"dc_{state}", "pump_loop_dc",
                      cpu_s=CPU_S)
            sets = nodesets(work / f"dc_{state}" / "pump_loop_dc.raw")
            for k, v in enumerate(OUTS):
                spice.run(ac_deck(header, cells, vdd, state, k, sets[k]), work,
                          f"pump_loop_{state}_{k}", cpu_s=CPU_S)
            for k, v in enumerate(OUTS):
                fdat = work / f"pump_loop_{state}_{k}.dat"
                if not fdat.exists():
                    raise RuntimeError(f"{state}, out {v} V: no AC result")
                f, t = loop_gain(np.loadtxt(fdat, ndmin=2))
                pm, fc = margin(f, t)
                print(f"pm_deg = {pm:.2f}", flush=True)
                print(f"pump_loop: {state}, out {v:.2f} V: pm {pm:.1f} deg at fc {fc / 1e6:.1f} MHz, "
                      f"|T| at 10 Hz {abs(t[0]):.3g}", file=sys.stderr)
    print(f"pump_loop: {time.time() - t0:.1f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
