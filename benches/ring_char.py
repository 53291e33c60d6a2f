#!/usr/bin/env python3
"""Ring oscillator characterisation: frequency, V(ictl), supply current, levels and supply sensitivity.

One transient per corner and supply: an ideal current source from vdd into `ictl` steps through the
levels (PWL, 50 ps ramps); the first level holds T_FIRST, each later one T_STEP, and each is measured
over its last T_MEAS, the frequency from both zero crossings of outp - outn. Outputs carry 2 fF each
(level shifter input and a block wire). The supply current is the ring's own (its vdd pin, ictl
excluded); ictl comes from v2i's supply.
With --supply the same run is made at vdd x 0.95, 1 and 1.05 (every other parameter of the corner
kept) and the ring's supply sensitivity is printed per level: |f(vdd(1+d))/f(vdd) - 1| / |d|, the
worse of d = +0.05 and -0.05, in % of f per % of vdd (the FC-5 target: 0.05 at most).
Writes ring_f_vs_i.txt (ictl_A freq_Hz v_ictl_V supply_current_A) into the run folder
(default build/runs/ring/char_<corner>_<temp>) and prints figures as `name = value`.

usage: ring_char.py [--corner tt] [--temp T] [--supply] [--at name=value ...] [--workdir DIR]
"""
from __future__ import annotations

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spice  # noqa: E402

I_LO, I_HI, N_STEPS = 0.7e-3, 2.6e-3, 15   # the range the ring is designed for
T_STEP, T_MEAS, T_RAMP, T_FIRST = 4.0e-9, 2.5e-9, 50e-12, 6e-9
C_LOAD = 2e-15
SUPPLY_D = 0.05


def deck(hdr: str, cells: str, vdd: float, cur, extra=()) -> tuple[str, np.ndarray]:
    t_end = T_FIRST + (len(cur) - 1) * T_STEP
    pts, t = [f"0 {cur[0]:.4e}"], T_FIRST
    ends = [T_FIRST]
    for i in cur[1:]:
        pts += [f"{t:.4e} {pts[-1].split()[1]}", f"{t + T_RAMP:.4e} {i:.4e}"]
        t += T_STEP
        ends.append(t)
    d = hdr + cells + f"""
vdd vdd 0 {vdd:.6f}
vm vdd vddr 0
iin vdd ictl pwl({' '.join(pts)})
xr ictl outp outn vddr 0 ring
cp outp 0 {C_LOAD}
cn outn 0 {C_LOAD}
ikick 0 outp pulse(0 20u 10p 5p 5p 20p 1)
.options method=trap reltol=1e-4 abstol=1e-10 rshunt=1e9
.control
tran 1p {t_end:.4e} 0 1p
wrdata ring_wave.txt v(outp) v(outn) v(ictl) i(vm) v(xr.vbp){"".join(f" v({n})" for n in extra)}
.endc
.end
"""
    return d, np.array(ends)


def analyse(path: Path, cur, ends, extra=()):
    d = np.loadtxt(path)
    t, vp, vn, vi, isup, vbp = d[:, 0], d[:, 1], d[:, 3], d[:, 5], d[:, 7], d[:, 9]
    v = vp - vn
    rows = []
    for i, te in zip(cur, ends):
        m = (t > te - T_MEAS) & (t <= te)
        try:
            f = measure.frequency(t, v, 0.0, te - T_MEAS, te, both=True)
        except ValueError:
            f = 0.0
        amp = (vp[m].max() - vp[m].min()) if f > 0 else 0.0
        rows.append((i, f, vi[m].mean(), isup[m].mean(), vp[m].max(), vp[m].min(),
                     0.5 * (vp[m].max() + vp[m].min()), vbp[m].mean(), amp)
                    + tuple(x for k in range(len(extra))
                            for x in (d[m, 11 + 2 * k].min(), d[m, 11 + 2 * k].mean())))
    return np.array(rows)


def char(corner, temp, wd: Path, cur, vscale=1.0, params=None, cells=None, extra=()):
    """One transient in wd; rows of (ictl, f, V(ictl), I(vdd), vhigh, vlow, vcm, vbp, swing)."""
    hdr = spice.header(corner, temp, **(params or {}))
    vdd = spice.vdd(corner) * vscale
    text, ends = deck(hdr, cells if cells is not None else spice.cells(["ring"]), vdd, cur, extra)
    spice.run(text, wd, "ring_char", cpu_s=1800)   # s of CPU: a fail-safe only
    return analyse(wd / "ring_wave.txt", cur, ends, extra), vdd


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--temp", type=float, default=None)
    ap.add_argument("--supply", action="store_true", help="also at vdd x 0.95 and x 1.05")
    ap.add_argument("--at", action="append", default=[], help="corner parameter, name=value")
    ap.add_argument("--levels", default=None, help="comma-separated ictl levels in mA")
    ap.add_argument("--ring", default=None, help="another ring netlist file (design runs)")
    ap.add_argument("--step-ns", type=float, default=None, help="length of each later level")
    ap.add_argument("--save", default="", help="comma-separated ring nodes (xr.NODE): min and mean")
    ap.add_argument("--workdir", default=None)
    a = ap.parse_args()
    extra = tuple(n for n in a.save.split(",") if n)
    global T_STEP, T_MEAS, T_FIRST
    if a.step_ns:
        T_STEP = a.step_ns * 1e-9
        T_MEAS = 0.6 * T_STEP
        T_FIRST = max(T_FIRST, T_STEP)
    corner, temp = a.corner, a.temp
    tname = int(temp) if temp is not None else int(spice.corners()[corner]["temp"])
    params = {k: float(v) for k, v in (s.split("=") for s in a.at)}
    cur = (np.array([float(x) * 1e-3 for x in a.levels.split(",")]) if a.levels
           else np.linspace(I_LO, I_HI, N_STEPS))
    wd = Path(a.workdir or f"{spice.RUNS}/ring/char_{corner}_{tname}")
    cells = Path(a.ring).read_text() if a.ring else None
    scales = [1.0, 1 - SUPPLY_D, 1 + SUPPLY_D] if a.supply else [1.0]
    with ThreadPoolExecutor(max_workers=2) as ex:
        jobs = [ex.submit(char, corner, temp, wd / f"vdd{s:.2f}", cur, s, params, cells, extra)
                for s in scales]
        res = [j.result() for j in jobs]
    r, vdd = res[0]
    np.savetxt(wd / "ring_f_vs_i.txt", r[:, :4], fmt="%.6e",
               header=f"ring_char.py, corner {corner}, {tname} C, vdd {vdd} V, {params}, "
                      "2 fF on outp and outn; supply_current_A is the ring's vdd pin (ictl excluded)\n"
                      "ictl_A freq_Hz v_ictl_V supply_current_A")
    print(f"# corner {corner} temp {tname} vdd {vdd:.4f} {params}")
    print("# ictl_mA  f_GHz  v_ictl_V  i_ring_mA  p_total_mW(incl ictl)  vhigh  vlow  vcm  vbp  "
          "swing_pp" + ("  sens_-5%  sens_+5%" if a.supply else ""))
    sens = []
    for k, row in enumerate(r):
        i, f, vi, isup, vh, vl, vcm, vbp, amp = row[:9]
        extra = ""
        if a.supply:
            s = [abs(rr[0][k, 1] / f - 1) / SUPPLY_D if f > 0 and rr[0][k, 1] > 0 else np.inf
                 for rr in res[1:]]
            sg = [(rr[0][k, 1] / f - 1) / (sc - 1) if f > 0 else np.nan
                  for rr, sc in zip(res[1:], scales[1:])]
            sens.append(max(s))
            extra = f" {sg[0]:+8.4f} {sg[1]:+8.4f}"
        print(f"# {i*1e3:6.3f} {f/1e9:7.4f} {vi:7.4f} {isup*1e3:7.3f} {(isup+i)*vdd*1e3:7.3f}"
              f" {vh:7.4f} {vl:7.4f} {vcm:7.4f} {vbp:7.4f} {amp:7.4f}{extra}")
        for rr, sc in zip(res, scales):
            if a.save:
                print(f"#   vdd x{sc:.2f} f {rr[0][k, 1]/1e9:.4f} vbp {rr[0][k, 7]:.4f} vlow {rr[0][k, 5]:.4f} "
                      + " ".join(f"{n} {rr[0][k, 9 + 2*j]:.3f}/{rr[0][k, 10 + 2*j]:.3f}"
                                 for j, n in enumerate(a.save.split(","))))
    f = r[:, 1]
    ok = bool(f.min() > 0)
    print(f"fmin_ghz = {f.min()/1e9:.4f}")
    print(f"fmax_ghz = {f.max()/1e9:.4f}")
    mono = bool(np.all(np.diff(f) > 0))
    print(f"monotonic = {int(mono)}")
    if a.supply:
        print(f"supply_sens_pct = {max(sens):.4f}")
    if f.min() <= 4e9 <= f.max() and mono:
        i4 = np.interp(4e9, f, r[:, 0])
        is4 = np.interp(4e9, f, r[:, 3])
        print(f"ictl_at_4ghz_ma = {i4*1e3:.4f}")
        print(f"p_4ghz_total_mw = {(is4 + i4)*vdd*1e3:.4f}")
        print(f"p_4ghz_ring_mw = {is4*vdd*1e3:.4f}")
        j = np.argmin(abs(f - 4e9))
        sl = np.polyfit(r[max(j-2, 0):j+3, 0], f[max(j-2, 0):j+3], 1)[0]
        print(f"slope_4ghz_ghz_per_ma = {sl/1e12:.4f}")
    print(f"v_ictl_max = {r[:, 2].max():.4f}")
    return 0 if ok and mono else 1


if __name__ == "__main__":
    sys.exit(main())
