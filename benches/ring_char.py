#!/usr/bin/env python3
"""Ring oscillator characterisation: frequency, V(ictl), supply current and output levels against ictl.

One transient per corner: an ideal current source from vdd into `ictl` steps through N_STEPS values
(PWL, 50 ps ramps); each step holds T_STEP and is measured over its last T_MEAS, frequency from the
rising zero crossings of outp - outn. Outputs carry 2 fF each (level shifter input and a block wire).
The supply current is the ring's own (its vdd pin, ictl excluded); ictl comes from v2i's supply.
Writes /work/scratch/ring_f_vs_i_<corner>_<temp>.txt (ictl_A freq_Hz v_ictl_V supply_current_A)
and prints figures as `name = value`.

usage: ring_char.py [corner] [temp]        (default tt at the corner's own temperature)
"""
from __future__ import annotations

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

I_LO, I_HI, N_STEPS = 0.7e-3, 2.6e-3, 15   # the range the ring is designed for; below about 0.6 mA it stops
T_STEP, T_MEAS, T_RAMP, T_FIRST = 3.5e-9, 2.0e-9, 50e-12, 6e-9
C_LOAD = 2e-15
OUT = Path("/work/scratch")


def deck(corner: str, temp: float | None) -> tuple[str, np.ndarray, np.ndarray]:
    cur = np.linspace(I_LO, I_HI, N_STEPS)
    t_end = T_FIRST + (N_STEPS - 1) * T_STEP
    pts, t = [f"0 {cur[0]:.4e}"], T_FIRST
    ends = [T_FIRST]
    for i in cur[1:]:
        pts += [f"{t:.4e} {pts[-1].split()[1]}", f"{t + T_RAMP:.4e} {i:.4e}"]
        t += T_STEP
        ends.append(t)
    d = spice.header(corner, temp) + spice.cells(["ring"]) + f"""
vdd vdd 0 {{vdd}}
vm vdd vddr 0
iin vdd ictl pwl({' '.join(pts)})
xr ictl outp outn vddr 0 ring
cp outp 0 {C_LOAD}
cn outn 0 {C_LOAD}
.options method=trap reltol=1e-4
.control
tran 1p {t_end:.4e}
wrdata ring_wave.txt v(outp) v(outn) v(ictl) i(vm) v(xr.vbp)
.endc
.end
"""
    return d, cur, np.array(ends)


def analyse(path: Path, cur, ends):
    d = np.loadtxt(path)
    t, vp, vn, vi, isup, vbp = d[:, 0], d[:, 1], d[:, 3], d[:, 5], d[:, 7], d[:, 9]
    v = vp - vn
    k = np.where((v[:-1] < 0) & (v[1:] >= 0))[0]
    tc = t[k] - v[k] * (t[k + 1] - t[k]) / (v[k + 1] - v[k])
    rows = []
    for i, te in zip(cur, ends):
        m = (t > te - T_MEAS) & (t <= te)
        c = tc[(tc > te - T_MEAS) & (tc <= te)]
        f = (len(c) - 1) / (c[-1] - c[0]) if len(c) >= 3 else 0.0
        amp = (vp[m].max() - vp[m].min()) if f > 0 else 0.0
        rows.append((i, f, vi[m].mean(), isup[m].mean(), vp[m].max(), vp[m].min(),
                     0.5 * (vp[m].max() + vp[m].min()), vbp[m].mean(), amp))
    return np.array(rows)


def main():
    corner = sys.argv[1] if len(sys.argv) > 1 else "tt"
    temp = float(sys.argv[2]) if len(sys.argv) > 2 else None
    tname = int(temp) if temp is not None else int(spice.corners()[corner]["temp"])
    text, cur, ends = deck(corner, temp)
    wd = Path("/tmp/runs/ring") / f"char_{corner}_{tname}"
    log = spice.run(text, wd, "ring_char", timeout=600)
    r = analyse(wd / "ring_wave.txt", cur, ends)
    out = OUT / f"ring_f_vs_i_{corner}_{tname}.txt"
    vdd = spice.vdd(corner)
    np.savetxt(out, r[:, :4], fmt="%.6e",
               header=f"ring_char.py, corner {corner}, {tname} C, vdd {vdd} V, 2 fF on outp and outn; "
                      "supply_current_A is the ring's vdd pin (ictl excluded)\n"
                      "ictl_A freq_Hz v_ictl_V supply_current_A")
    print(f"# corner {corner} temp {tname}")
    print("# ictl_mA  f_GHz  v_ictl_V  i_ring_mA  p_total_mW(incl ictl)  vhigh  vlow  vcm  vbp  swing_pp")
    for i, f, vi, isup, vh, vl, vcm, vbp, amp in r:
        print(f"# {i*1e3:6.3f} {f/1e9:7.3f} {vi:7.4f} {isup*1e3:7.3f} {(isup+i)*vdd*1e3:7.3f}"
              f" {vh:7.4f} {vl:7.4f} {vcm:7.4f} {vbp:7.4f} {amp:7.4f}")
    f = r[:, 1]
    print(f"fmin_ghz = {f.min()/1e9:.4f}")
    print(f"fmax_ghz = {f.max()/1e9:.4f}")
    mono = bool(np.all(np.diff(f) > 0))
    print(f"monotonic = {int(mono)}")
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
    if f.min() > 0:
        print(f"f_at_1p5ma_ghz = {np.interp(1.5e-3, r[:, 0], f)/1e9:.4f}")
        j = np.argmin(abs(f - 4e9))
        print(f"vhigh_4ghz = {r[j, 4]:.4f}")
        print(f"vlow_4ghz = {r[j, 5]:.4f}")
        print(f"vcm_4ghz = {r[j, 6]:.4f}")
    return 0 if f.min() > 0 and mono else 1


if __name__ == "__main__":
    sys.exit(main())
