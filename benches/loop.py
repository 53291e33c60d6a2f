"""Whole-loop bench `loop`: the transistor deck of spice/petring.sp at divide-by-8, locked at 4.0 GHz.

What it runs, in order (all on the corner's transistors, one ngspice process at a time):
 1. The lock point (DR-5). Oscillator runs of the top level with the control node forced by a
    source, no reference, the pump off (pump_en = 0) and the PFD replaced by a stub that keeps its
    gate load on ref and fb: everything else is the transistor netlist of the locked run.
    First the band nearest 4.0 GHz at vctrl = 0.35 V; then secant steps on vctrl, and a last run on
    the far side of the estimate, until two runs bracket 4.0 GHz within 0.2 mV. vctrl is the linear
    interpolation inside that bracket. Each run measures the ck frequency over its last 3 ns.
 2. The locked run: the same deck with the loop filter, C1 and C2 started at the lock point by .ic,
    and the reference's first edge placed on the feedback edge that the last oscillator run gave at
    that time, the PFD released from reset half a reference period before it. 40 reference cycles.
Prints spe_ps (|mean fb - ref edge offset| over cycles 31-40), spe_drift_ps (|mean over 21-30 minus
mean over 31-40|) and power_mw (supply power over cycles 31-40, the 20 fF clock load included), and
only those. Writes lock_trace.csv (cycle, time, phase error, vctrl) in the run folder for the plot.

By hand: python3 benches/loop.py --corner tt [--workdir DIR] [--c1-offset-mv 2]
(--c1-offset-mv starts C1 that far off the lock point: the design review's DR-5 run, in which spe_ps
must move by under 1 ps or loop_settled must fail.)
"""
from __future__ import annotations

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spice  # noqa: E402

FREF = 500e6
NDIV = 8
F_TARGET = NDIV * FREF
T_OSC = 5.0e-9          # one oscillator run; frequency over its last 3 ns
T_MEAS0 = 2.0e-9
K_EST = 1.7e9           # Hz/V: first guess of the oscillator gain (plan), used only for the first step
V_TOL = 0.2e-3          # lock-point bracket (DR-5)
CYCLES = 40


def controls(vdd, band, *, rst_n, pump_en, ref):
    b = [(band >> i) & 1 for i in range(4)]
    v = lambda x: vdd if x else 0  # noqa: E731
    return [
        f"vsup vdd 0 {vdd}",
        "iiref vdd iref 10u",                       # the 10 uA reference current, from the supply
        f"vbias_en bias_en 0 {vdd}",
        "vsettle settle 0 0",                       # DAC filter active, as when locked
        "vpre pre 0 0",
        f"vpump_en pump_en 0 {v(pump_en)}",
        *(f"vb{i} b{i} 0 {v(b[i])}" for i in range(4)),
        "vicp0 icp0 0 0", "vicp1 icp1 0 0", "vicp2 icp2 0 0", f"vicp3 icp3 0 {vdd}",  # default code 8
        "vsel0 sel0 0 0", f"vsel1 sel1 0 {vdd}",    # divide by 8
        # divider held in reset for the first 0.2 ns so that its state is defined
        f"vdivr div_rst_n 0 pwl(0 0 0.2n 0 0.22n {vdd})",
        rst_n,
        ref,
        "cload clk_out 0 20f",                      # the serializer's clock load
        "xtop ref iref rst_n bias_en settle pre pump_en b0 b1 b2 b3 icp0 icp1 icp2 icp3 "
        "sel0 sel1 div_rst_n clk_out fb near vctrl vdd 0 petring",
    ]


def deck(hdr, cells, lines, ics, tran, saves):
    return "\n".join([
        "petring loop bench", hdr, cells,
        f".include {spice.ROOT / 'spice' / 'petring.sp'}",
        *lines,
        ".ic " + " ".join(f"v({k})={v:.6f}" for k, v in ics.items()),
        ".options method=trap reltol=1e-4 abstol=1e-10 rshunt=1e9",
        ".control",
        f"tran {tran}",
        f"wrdata out.txt {' '.join(saves)}",
        ".endc", ".end"]) + "\n"


def ring_kick(vdd):
    # a defined differential start for the ring (its DC point is symmetric)
    return {"xtop.outp": vdd, "xtop.outn": vdd - 0.3}


# The oscillator runs hold the PFD in reset, standing in as its load; the pump is the real one with
# pump_en = 0, so that the bias block (and through it the band DAC) sees the pump's own diode at ncp.
STUBS = {
    "pfd": """.subckt pfd ref fb rst_n up upb dn dnb near vdd vss
* bench stub: the PFD held in reset, kept only as its gate load on ref and fb (7 fins each, as in pfd)
nsfp fbl fb vdd vdd pmos_lvt l=20n nfin=3
nsfn fbl fb vss vss nmos_lvt l=20n nfin=4
nsrp refl ref vdd vdd pmos_lvt l=20n nfin=3
nsrn refl ref vss vss nmos_lvt l=20n nfin=4
rsu up vss 1k
rsd dn vss 1k
rsub upb vdd 1k
rsdb dnb vdd 1k
rsn near vss 1k
.ends pfd
""",
}


class Oscillator:
    """The whole top level as an oscillator: vctrl forced, PFD in reset, pump off."""

    def __init__(self, hdr, cells, vdd, wd):
        self.hdr, self.vdd, self.wd = hdr, vdd, wd
        self.cells = spice.replace_subckts(cells, STUBS)
        self.n = 0
        self.log = []

    def run(self, band, vctrl):
        self.n += 1
        lines = controls(self.vdd, band, rst_n="vrst rst_n 0 0", pump_en=0, ref="vref ref 0 0")
        lines.append(f"vforce vctrl 0 {vctrl:.6f}")
        d = deck(self.hdr, self.cells, lines, ring_kick(self.vdd), f"1p {T_OSC:.3e} 0 1p",
                 ["v(xtop.ck)", "v(fb)"])
        rd = self.wd / f"osc{self.n:02d}"
        spice.run(d, rd, "osc")
        w = np.loadtxt(rd / "out.txt")
        t, ck, fb = w[:, 0], w[:, 1], w[:, 3]
        f = measure.frequency(t, ck, self.vdd / 2, T_MEAS0, T_OSC)
        self.log.append((band, vctrl, f))
        return f, measure.crossings(t, fb, self.vdd / 2)


def lock_point(osc):
    """Band nearest the target at 0.35 V, then vctrl bracketed within V_TOL by secant steps."""
    band, seen, edges_of = 8, {}, {}
    while band not in seen:
        seen[band], edges_of[band] = osc.run(band, 0.35)
        step = int(np.round(np.log(F_TARGET / seen[band]) / 0.044))
        nxt = int(np.clip(band + np.sign(step) * min(abs(step), 4), 0, 15))
        if nxt == band:
            break
        band = nxt
    band = min(seen, key=lambda b: abs(np.log(seen[b] / F_TARGET)))
    pts = [(0.35, seen[band], edges_of[band])]              # (vctrl, f, fb edges)
    v = 0.35 + (F_TARGET - seen[band]) / K_EST
    for _ in range(12):
        v = float(np.clip(v, 0.0, osc.vdd))
        f, e = osc.run(band, v)
        pts.append((v, f, e))
        below = [p for p in pts if p[1] < F_TARGET]
        above = [p for p in pts if p[1] >= F_TARGET]
        if below and above:
            lo = max(below, key=lambda p: p[0])
            hi = min(above, key=lambda p: p[0])
            if hi[0] - lo[0] <= V_TOL:
                vlock = lo[0] + (F_TARGET - lo[1]) * (hi[0] - lo[0]) / (hi[1] - lo[1])
                near = min(pts, key=lambda p: abs(p[0] - vlock))
                return band, vlock, near[1], near[2]
            est = lo[0] + (F_TARGET - lo[1]) * (hi[0] - lo[0]) / (hi[1] - lo[1])
            # close the bracket: step just past the estimate, on the side of the older end
            last = pts[-1]
            side = 1 if last[1] < F_TARGET else -1
            v = est + side * 0.4 * V_TOL
            v = min(max(v, lo[0] + 0.1 * V_TOL), hi[0] - 0.1 * V_TOL)
        else:
            (v0, f0, _), (v1, f1, _) = sorted(pts, key=lambda p: abs(p[1] - F_TARGET))[:2]
            k = (f1 - f0) / (v1 - v0) if v1 != v0 and f1 != f0 else K_EST
            if k <= 0:
                raise SystemExit(f"loop: band {band}: frequency does not rise with vctrl")
            v = v1 + (F_TARGET - f1) / k
            if (v < 0 and f1 > F_TARGET) or (v > osc.vdd and f1 < F_TARGET):
                raise SystemExit(f"loop: band {band} does not reach {F_TARGET / 1e9} GHz in 0 to vdd")
    raise SystemExit("loop: no 0.2 mV bracket of the lock point after 12 oscillator runs")


def locked_run(hdr, cells, vdd, band, vlock, fb_edges, wd, c1_offset=0.0):
    t_rel_min = 2.5e-9                 # the ring is at full swing within 2 ns of its kick
    late = fb_edges[fb_edges > t_rel_min + 1.0e-9]
    # the first feedback edge after the ring has settled; past the run's end, extrapolate at fref
    t_a = float(late[0]) if len(late) else \
        float(fb_edges[-1] + np.ceil((t_rel_min + 1.0e-9 - fb_edges[-1]) * FREF) / FREF)
    t_end = t_a + CYCLES / FREF + 0.3e-9
    ref = f"vref ref 0 pulse(0 {vdd} {t_a - 10e-12:.6e} 20p 20p {1 / FREF / 2 - 20e-12:.6e} {1 / FREF:.6e})"
    rst = f"vrst rst_n 0 pwl(0 0 {t_a - 1e-9:.6e} 0 {t_a - 1e-9 + 20e-12:.6e} {vdd})"
    lines = controls(vdd, band, rst_n=rst, pump_en=1, ref=ref)
    ics = ring_kick(vdd)
    ics.update({"vctrl": vlock, "xtop.xlf.nz": vlock + c1_offset})
    d = deck(hdr, cells, lines, ics, f"1p {t_end:.4e} 0 1p",
             ["v(ref)", "v(fb)", "v(vctrl)", "i(vsup)"])
    spice.run(d, wd / "locked", "locked")
    w = np.loadtxt(wd / "locked" / "out.txt")
    t, ref_v, fb_v, vc, isup = w[:, 0], w[:, 1], w[:, 3], w[:, 5], w[:, 7]
    ref_e, err = measure.phase_error(t, ref_v, fb_v, vdd / 2)
    keep = ref_e >= t_a - 1e-12
    ref_e, err = ref_e[keep], err[keep]
    m2130 = measure.window_mean(err, 21, 30)
    m3140 = measure.window_mean(err, 31, 40)
    t0, t1 = ref_e[30], ref_e[30] + 10 / FREF
    m = (t >= t0) & (t <= t1)
    # vsup's current is negative when it delivers power; the ideal iref source is fed from vdd too
    p = -np.trapezoid(isup[m], t[m]) / (t1 - t0) * vdd
    with open(wd / "lock_trace.csv", "w") as fh:
        fh.write("cycle,t_s,phase_error_s,vctrl_v\n")
        for k, (te, e) in enumerate(zip(ref_e, err), start=1):
            fh.write(f"{k},{te:.6e},{e:.6e},{np.interp(te, t, vc):.6f}\n")
    np.savetxt(wd / "vctrl_trace.txt", np.column_stack([t[::20], vc[::20]]), header="t_s vctrl_v")
    return abs(m3140), abs(m2130 - m3140), p


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    ap.add_argument("--workdir", default=None)
    ap.add_argument("--c1-offset-mv", type=float, default=0.0)
    args = ap.parse_args()
    wd = Path(os.environ.get("SIGNOFF_DIR") or args.workdir or f"/tmp/runs/loop/{args.corner}")
    hdr, cells, vdd = spice.header(args.corner), spice.cells(), spice.vdd(args.corner)
    osc = Oscillator(hdr, cells, vdd, wd)
    band, vlock, f, edges = lock_point(osc)
    with open(wd / "lock_point.txt", "w") as fh:
        fh.write(f"band {band} vctrl {vlock:.6f} V f {f:.6e} Hz after {osc.n} oscillator runs\n")
        for b, v, fr in osc.log:
            fh.write(f"  band {b:2d} vctrl {v:.6f} f {fr:.6e}\n")
    spe, drift, p = locked_run(hdr, cells, vdd, band, vlock, edges, wd, args.c1_offset_mv * 1e-3)
    print(f"spe_ps = {spe * 1e12:.3f}")
    print(f"spe_drift_ps = {drift * 1e12:.3f}")
    print(f"power_mw = {p * 1e3:.4f}")


if __name__ == "__main__":
    main()
