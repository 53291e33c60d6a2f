"""Charge-slope bench: the pump's small-signal gain near lock, the slope of the net charge a
reference cycle against the phase offset at the settled offset (bias + pfd + cp + lf on transistors).

The loop's small-signal gain is dQ/d(offset) at the offset where the pump's net charge a cycle is
zero, not the pump's DC current: the switch gates' pulses near lock are short, and the charge of a
pulse grows faster than its width (calibrated-loop review, CL-1). This bench reads that slope at
one trim code and one control voltage.

Deck (written into the run folder as slope.sp, one a run): the bias block (10 uA reference,
trim code on its icp pins), the PFD, the pump and the loop filter, with the top level's wire loads
on the nets between them (spice/petring.sp), the filter's two nodes started at vout by .ic (C1 of
40 pF moves by under 0.1 mV over a run). ref and fb are ideal 500 MHz edges (EDGE linear ramps)
behind R_SRC each: an ideal source would force the PFD's inputs and hide their load and kickback;
R_SRC, with the wire and the PFD's gate load, gives each edge a loaded shape, as a small CMOS
driver of this kit does (it models no particular driver). ref and fb see the same source, so the
bench adds no ref/fb asymmetry of its own to the settled offset. The pump's current into the
filter runs through the 0 V source vm; each cycle's net charge is its integral over one reference
period from WIN_LEAD before the reference edge.

Offsets (fb - ref): LEAD_CYCLES cycles at the first guess of the settled offset (the pump's
amplifier settles into the pulsing state after the operating point), then the guess + ORDER, each
held two cycles and read on the second (the first cycle after a change of offset reads the pump's
amplifier still moving: read on the first cycle, the slope came 3 % lower, tt code 8, design run).
ORDER is -8, +8, +8, -8 ps (ABBA): the chord over +-8 ps, read twice each way. The order has zero
covariance with time, and
the fit q = q0 + slope (x - guess) + drift k (k the cycle's index) takes a drift of the pump's
amplifier out of the slope. The settled offset is where the fitted line crosses zero; when it lies
more than RECENTRE from the guess, the run is made once more around it (the fit then spans it
-8..+8 ps within RECENTRE). Any failed run, a slope outside SLOPE_RANGE, or a settled offset still
off after the second run raises.

Time step and method: Gear (second order), reltol 1e-4, trtol 1, as benches/spur.py, whose like
deck runs at every corner (its trapezoidal runs stopped on "timestep too small" at ss -40 C);
largest step TMAX = 20 ps, but a time point at least every FINE_STEP = 2 ps over FINE_WIN of each
reference edge (-20 ps to +120 ps: the pulses, the switch gates' edges and the output's recovery
lie within 0 to 100 ps of the edge at offsets up to 10 ps; outside it the current stays within
0.1 uA; an offset whose fb edge starts before the window, or so late that its pulse would leave
it, below -10 ps or above +20 ps, is refused). The slope read without those windows fell with the step: at ff code 2, 0.3954 V,
174.6 uA at 0.5 ps everywhere, 174.0 at 1 ps, 171.9 at 2 ps, 169.0 at 5 ps, 168.5 at 20 ps; with
the windows 175.1 uA at a quarter of the 1 ps run's time (design runs, listed in the design notes). One lead cycle, the ABBA order and a 2 ps fine step
read the same slope within 0.1 % as two lead cycles, the five offsets -8..+8 ps and a 1 ps fine
step (tt code 8 at 0.3083 V: 195.83 against 195.83 uA, settled offset +0.560 ps both) at about
half the run time (32 s against 61 s) (design runs on the switch drive of CL-6).

By hand: python3 benches/charge_slope.py --corner ss --code 7 --vout 0.36 [--workdir D]
"""
from __future__ import annotations

import argparse
import os
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import spice  # noqa: E402
from measure import integral  # noqa: E402

FREF = 500e6
TREF = 1 / FREF
CELLS = ["bias", "pfd", "cp", "lf"]
EDGE = 20e-12              # s, 0-100 % ramp of the ideal ref and fb edges (the loop benches' source)
R_SRC = 1e3                # ohm, the source resistance behind each ideal edge (see the header)
T_FIRST = 1.0e-9           # s, the first reference edge
RSTN_LEAD = 0.5e-9         # s, the PFD leaves reset this long before the first reference edge
WIN_LEAD = 0.5e-9          # s, a cycle's charge window starts this long before its reference edge
T_TAIL = 0.25e-9           # s, the run goes on this long after the last window
LEAD_CYCLES = 1            # cycles at the guess before the fit's offsets
ORDER = (-8e-12, 8e-12, 8e-12, -8e-12)   # s, the fit's offsets from the guess, in run order (ABBA)
RECENTRE = 2e-12           # s: a settled offset further than this from the guess: one more run
SLOPE_RANGE = (40e-6, 600e-6)   # A: a slope outside it is not a pump current
TMAX = 20e-12              # s, largest time step (benches/spur.py) ...
FINE_STEP = 2e-12          # s, ... and a time point at least every FINE_STEP over FINE_WIN of
FINE_WIN = (-20e-12, 120e-12)   # each reference edge (s), where the pulses flow (see the header)
OPTIONS = ".options method=gear reltol=1e-4 abstol=1e-10 rshunt=1e9 trtol=1"
CPU_S = 300                # s of CPU a run, its fail-safe: 6x the longest here (49 s, ff)


def clock(name, node, rises, vdd, t_end):
    """A 50 % clock from an ideal source whose rising edges cross vdd/2 at `rises`, behind R_SRC."""
    pts = [(0.0, 0.0)]
    for r in rises:
        pts += [(r - EDGE / 2, 0.0), (r + EDGE / 2, vdd),
                (r + TREF / 2 - EDGE / 2, vdd), (r + TREF / 2 + EDGE / 2, 0.0)]
    pts.append((t_end, 0.0))
    pwl = " ".join(f"{t:.6e} {v:g}" for t, v in pts)
    return f"{name} {node}_src 0 pwl({pwl})\nr{name} {node}_src {node} {R_SRC:g}"


def breakpoints(refs, t_end):
    """PWL text of a source held at 0 V with a corner every FINE_STEP over FINE_WIN of each
    reference edge: ngspice places a time point on each corner."""
    n = round((FINE_WIN[1] - FINE_WIN[0]) / FINE_STEP)
    ts = [0.0] + [r + FINE_WIN[0] + j * FINE_STEP for r in refs for j in range(n + 1)] + [t_end]
    return " ".join(f"{t:.6e} 0" for t in ts)


def deck(hdr, cells, vdd, code, vout, offsets, tmax=TMAX, fine=True, nodeset=True):
    """The bench deck: one reference cycle an entry of offsets (fb - ref, s). Returns (deck, refs).
    nodeset=False leaves the filter's .nodeset out (the .ic alone): see charges()."""
    bad = [o for o in offsets if not FINE_WIN[0] + EDGE / 2 <= o <= FINE_WIN[1] - 100e-12]
    if fine and bad:
        raise RuntimeError(f"charge_slope: offsets {[round(o * 1e12, 2) for o in bad]} ps leave the "
                           f"fine time-step windows {FINE_WIN[0] * 1e12:g}..{FINE_WIN[1] * 1e12:g} ps")
    refs = [T_FIRST + k * TREF for k in range(len(offsets))]
    fbs = [r + o for r, o in zip(refs, offsets)]
    t_end = refs[-1] + TREF - WIN_LEAD + T_TAIL
    t_r = T_FIRST - RSTN_LEAD
    bits = [(code >> i) & 1 for i in range(4)]
    text = "\n".join([
        f"* charge slope: bias + pfd + cp + lf, trim code {code}, filter started at {vout:.4f} V",
        hdr, cells,
        "* ---- supplies, bias and trim code ----",
        f"vsup vdd 0 {vdd}",
        "iiref vdd iref 10u                 $ the 10 uA reference current",
        f"vbias_en bias_en 0 {vdd}",
        *(f"vicp{i} icp{i} 0 {vdd if b else 0}" for i, b in enumerate(bits)),
        "xbias iref bias_en icp0 icp1 icp2 icp3 ncp ndac vmid vdd 0 bias",
        "vnd ndac 0 {0.6*vdd}               $ the V-to-I's DAC diode, as in benches/pump.py",
        "* ---- ref and fb: ideal edges behind a source resistance ----",
        clock("vref", "ref", refs, vdd, t_end),
        clock("vfb", "fb", fbs, vdd, t_end),
        f"vrst rst_n 0 pwl(0 0 {t_r:.6e} 0 {t_r + 20e-12:.6e} {vdd})",
        "* ---- time points: breakpoints every FINE_STEP around each reference edge ----",
        f"vbrk brk 0 pwl({breakpoints(refs, t_end) if fine else f'0 0 {t_end:.6e} 0'})",
        "rbrk brk 0 1meg",
        "* ---- pfd, pump, filter; vm carries the pump's current into the filter ----",
        "xpfd ref fb rst_n up upb dn dnb near vdd 0 pfd",
        "vpre pre 0 0",
        f"vpump_en pump_en 0 {vdd}",
        "xcp up upb dn dnb ncp pre pump_en vmid outc vdd 0 cp",
        "vm outc vctrl 0",
        "xlf vctrl 0 lf",
        "* ---- the top level's wires on these nets (spice/petring.sp); the logic's input on near ----",
        "cw_ref ref 0 {wire_block}", "cw_fb fb 0 {wire_block}", "cw_rst_n rst_n 0 {wire_block}",
        "cw_near near 0 {wire_block}", "cnear near 0 2f",
        "cw_iref iref 0 {wire_block}", "cw_bias_en bias_en 0 {wire_block}",
        *(f"cw_icp{i} icp{i} 0 {{wire_block}}" for i in range(4)),
        "cw_ndac ndac 0 {wire_block}",
        *(f"cw_{x} {x} 0 {{wire_block*wire_pump}}"
          for x in ("up", "upb", "dn", "dnb", "ncp", "vmid", "vctrl", "pre", "pump_en")),
        # the same values as a .nodeset too: with the .ic alone the initial operating point failed
        # ("trouble with node iref") at ff -40 C, code 7 at 0.3206 V (spur bench, design run)
        f".nodeset v(vctrl)={vout:.6f} v(xlf.nz)={vout:.6f}" if nodeset else "* (no .nodeset)",
        f".ic v(vctrl)={vout:.6f} v(xlf.nz)={vout:.6f}",
        OPTIONS,
        ".control",
        f"tran 0.5p {t_end:.6e} 0 {tmax:g}",
        "wrdata w.txt v(vctrl) i(vm)",
        ".endc", ".end"])
    return text + "\n", refs


def charges(hdr, cells, vdd, code, vout, offsets, wd, tmax=TMAX, fine=True):
    """One run; the net charge into the filter of each cycle (C) and vctrl at the end of the run."""
    text, refs = deck(hdr, cells, vdd, code, vout, offsets, tmax, fine)
    wd = Path(wd)
    wd.mkdir(parents=True, exist_ok=True)
    try:
        spice.run(text, wd, "slope", cpu_s=CPU_S)
    except spice.SimError as e:
        # The initial operating point fails on one start or the other: with the .ic alone at ff
        # -40 C code 7 0.3206 V (spur bench, design run), with the .nodeset too on the trim
        # fault's copy at ff code 7 0.3211 V ("trouble with node iref"; there the .ic alone
        # converges): a failed operating point runs once more without the .nodeset, as slope_ic.sp
        if "operating point" not in str(e) and "initial timepoint" not in str(e):
            raise
        print(f"charge_slope: code {code} at {vout:.4f} V: the operating point failed with the "
              f".nodeset; run again with the .ic alone ({wd.name}/slope_ic.sp)", file=sys.stderr)
        text, refs = deck(hdr, cells, vdd, code, vout, offsets, tmax, fine, nodeset=False)
        spice.run(text, wd, "slope_ic", cpu_s=CPU_S)
    d = np.loadtxt(wd / "w.txt")
    t, v, i = d[:, 0], d[:, 1], d[:, 3]
    if t[-1] < refs[-1] + TREF - WIN_LEAD - 1e-12:
        raise RuntimeError(f"charge_slope: the run in {wd.name} stopped at {t[-1]:.4g} s")
    return np.array([integral(t, i, r - WIN_LEAD, r - WIN_LEAD + TREF) for r in refs]), float(v[-1])


def fit(guess, q_read):
    """q = q0 + slope (x - guess) + drift k over the read cycles; (slope, settled offset, drift,
    rms of the residual)."""
    x = np.array(ORDER)
    k = np.arange(len(x), dtype=float)
    a = np.column_stack([np.ones_like(x), x, k - k.mean()])
    c, *_ = np.linalg.lstsq(a, q_read, rcond=None)
    res = q_read - a @ c
    return float(c[1]), float(guess - c[0] / c[1]), float(c[2]), float(np.sqrt(np.mean(res ** 2)))


def measure(hdr, cells, vdd, code, vout, wd, guess=0.0, tmax=TMAX, fine=True):
    """The charge slope at trim code `code` with the filter at vout: a dict with slope_a (A, the
    charge a cycle per second of offset), offset_s (the settled offset), drift_c (charge a read
    cycle), rms_c (the fit's residual), runs, and each run's offsets and charges."""
    wd = Path(wd)
    runs = []
    for k in range(2):
        offs = [guess] * LEAD_CYCLES + [guess + x for x in ORDER for _ in (0, 1)]
        q, v_end = charges(hdr, cells, vdd, code, vout, offs, wd / f"run{k}", tmax, fine)
        q_read = q[LEAD_CYCLES + 1::2]
        slope, settled, drift, rms = fit(guess, q_read)
        runs.append({"guess_s": guess, "offsets_s": offs, "q_c": q.tolist()})
        if not SLOPE_RANGE[0] < slope < SLOPE_RANGE[1]:
            raise RuntimeError(f"charge_slope: code {code} at {vout:.4f} V: {slope * 1e6:.1f} uA "
                               f"(charges {' '.join(f'{x * 1e15:.3f}' for x in q_read)} fC): not a "
                               "pump current")
        if abs(settled - guess) <= RECENTRE:
            return {"code": int(code), "vout_v": float(vout), "slope_a": slope, "offset_s": settled,
                    "drift_c": drift, "rms_c": rms, "v_end": v_end, "runs": runs}
        guess = settled
    raise RuntimeError(f"charge_slope: code {code} at {vout:.4f} V: the settled offset "
                       f"{settled * 1e12:+.2f} ps lies {abs(settled - runs[-1]['guess_s']) * 1e12:.2f} "
                       f"ps from the second run's centre")


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    ap.add_argument("--temp", type=float, default=None)
    ap.add_argument("--code", type=int, required=True)
    ap.add_argument("--vout", type=float, required=True)
    ap.add_argument("--guess-ps", type=float, default=0.0)
    ap.add_argument("--tmax-ps", type=float, default=TMAX * 1e12, help="largest time step (check runs)")
    ap.add_argument("--no-fine", action="store_true", help="no breakpoints around the edges (check runs)")
    ap.add_argument("--workdir", default=None)
    a = ap.parse_args()
    wd = spice.run_folder(a.workdir, "charge_slope")
    hdr = spice.header(a.corner, a.temp)
    r = measure(hdr, spice.cells(CELLS), spice.vdd(a.corner), a.code, a.vout, wd,
                guess=a.guess_ps * 1e-12, tmax=a.tmax_ps * 1e-12, fine=not a.no_fine)
    print(f"charge slope (tmax {a.tmax_ps:g} ps{'' if a.no_fine else ', fine windows'}): {a.corner}, code {r['code']}, vout {r['vout_v']:.4f} V: slope "
          f"{r['slope_a'] * 1e6:.2f} uA, settled offset {r['offset_s'] * 1e12:+.3f} ps, drift "
          f"{r['drift_c'] * 1e15:+.4f} fC a read cycle, fit rms {r['rms_c'] * 1e15:.4f} fC, "
          f"{len(r['runs'])} run(s)")
    for run in r["runs"]:
        print("  offsets (ps) and charges (fC): " + ", ".join(
            f"{o * 1e12:+.2f} {q * 1e15:+.4f}" for o, q in zip(run["offsets_s"], run["q_c"])))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimError, RuntimeError, ValueError, OSError) as e:
        print(f"charge_slope: {e}", file=sys.stderr)
        sys.exit(1)
