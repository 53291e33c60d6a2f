"""v2i design bench: ictl against vctrl for every band, the vctrl-to-ictl pole, and a band step.

Runs plain ngspice decks (benches/spice.py) on spice/v2i.sp, with the bias block's 10 uA DAC
reference as an ideal sink on ndac. The output ictl goes into spice/ring.sp (the ring's NMOS
diode) when --load ring, or into a voltage source (0.40 V by default, --vload).

  python3 benches/v2i_char.py --corner tt [--temp 25] [--load ring|v] [--what dc,rout,ac,tran]

dc   : .dc of vctrl from 0 to vdd for bands 0..15; writes /work/scratch/v2i_ictl_<corner>_<temp>.txt
       (columns vctrl, then ictl of band 0..15, amperes) and prints slope, linearity and overhead.
rout : ictl at the output held at 0.30, 0.40, 0.45 V (voltage-source load), bands 0 and 15.
ac   : small-signal vctrl -> ictl (band 8, vctrl 0.2 / 0.35 / 0.5 V): -3 dB frequency, phase at 14 MHz.
tran : band step 7 -> 8 at t0, (a) settle = 0 throughout, (b) settle = 1 until t0 + 0.2 us,
       (c) settle = 1 throughout: settling of ictl to 0.5 % and the kick on the DAC gate line ng.
Figures print as `name = value`. Any failed run raises (exit non-zero).
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

RUNS = Path("/tmp/runs/v2i2")
SCRATCH = Path("/work/scratch")
R0_NOM = 1.6e3                              # spice/v2i.sp: R0 = 1.6 kOhm x res_scale


def bits(band: int) -> list[int]:
    return [(band >> k) & 1 for k in range(4)]


def deck_top(corner, temp, load, vload, extra_cells=()):
    """Header, cells and the fixed sources; the load on ictl is the ring or a voltage source."""
    names = ["v2i"] + (["ring"] if load == "ring" else []) + list(extra_cells)
    d = spice.header(corner, temp) + spice.cells(names) + "\n"
    d += ".options abstol=1e-10\n"
    d += "vsup vdd 0 {vdd}\n"
    d += "ib ndac 0 10u\n"                      # bias sinks 10 uA out of the ndac diode
    d += "vctl vctrl 0 0.35\n"
    for k in range(4):
        d += f"vb{k} b{k} 0 0\n"
    d += "vset settle 0 {vdd}\n"
    if load == "ring":
        d += "vmeas ictlx ictl 0\n"             # ammeter: i(vmeas) = ictl
        d += "vsupr vddr 0 {vdd}\n"              # the ring on its own supply: overhead excludes it
        d += "xr ictl outp outn vddr 0 ring\n"
        d += "xv vctrl b0 b1 b2 b3 ndac settle ictlx vdd 0 v2i\n"
        d += "cwr ictl 0 {wire_block}\n"
    elif load == "diode":
        # the ring's input as a non-oscillating load: its NMOS diode (320 fins) and the gates of its
        # tails, replica tail and bias (784 fins), as spice/ring.sp draws them; used for the transient,
        # where the oscillating ring would need a 1 ps step over microseconds
        d += "vmeas ictlx ictl 0\n"
        d += "nld ictl ictl 0 0 nmos_slvt l=40n nfin=4 m=80\n"
        d += "nlt 0 ictl 0 0 nmos_slvt l=40n nfin=4 m=196\n"
        d += "xv vctrl b0 b1 b2 b3 ndac settle ictlx vdd 0 v2i\n"
        d += "cwr ictl 0 {wire_block}\n"
    else:
        d += f"vmeas ictlx 0 {vload}\n"          # held output: i(vmeas) = ictl
        d += "xv vctrl b0 b1 b2 b3 ndac settle ictlx vdd 0 v2i\n"
    d += "cwv vctrl 0 {wire_block}\n"
    return d


def run_dc(corner, temp, load, vload, wd):
    vdd = spice.vdd(corner)
    d = deck_top(corner, temp, load, vload)
    d += ".control\nsave i(vmeas) i(vsup) v(xv.vr) v(xv.b) v(ictlx) v(xv.g) v(xv.gc)\n"
    for band in range(16):
        for k, b in enumerate(bits(band)):
            d += f"alter vb{k} dc={b * vdd}\n"
        d += f"dc vctl 0 {vdd:.4f} 0.005\n"
        d += f"wrdata band{band}.txt i(vmeas) i(vsup) v(xv.vr) v(xv.b) v(ictlx) v(xv.g) v(xv.gc)\n"
    d += ".endc\n.end\n"
    spice.run(d, wd, "dc")
    data = [np.loadtxt(wd / f"band{b}.txt") for b in range(16)]
    v = data[0][:, 0]
    ictl = np.column_stack([a[:, 1] for a in data])
    isup = np.column_stack([-a[:, 3] for a in data])
    vr = np.column_stack([a[:, 5] for a in data])
    vb = np.column_stack([a[:, 7] for a in data])
    return v, ictl, isup, vr, vb


def report_dc(corner, temp, load, v, ictl, isup, vr, vb):
    vdd = spice.vdd(corner)
    r0 = R0_NOM * spice.corners()[corner]["params"]["res_scale"]
    out = {}
    m = (v >= 0.1 - 1e-9) & (v <= 0.6 + 1e-9)
    dev = []
    for b in range(16):
        p = np.polyfit(v[m], ictl[m, b], 1)
        dev.append(np.max(np.abs(ictl[m, b] - np.polyval(p, v[m]))) / (ictl[m, b][-1] - ictl[m, b][0]))
    out["lin_err_pct_0p1_0p6"] = 100 * max(dev)
    i = lambda vv, b: float(np.interp(vv, v, ictl[:, b]))
    out["slope_0p2_0p5_b0_us"] = (i(0.5, 0) - i(0.2, 0)) / 0.3 * 1e6
    out["slope_0p2_0p5_b15_us"] = (i(0.5, 15) - i(0.2, 15)) / 0.3 * 1e6
    out["slope_ideal_us"] = 1e6 / r0
    out["i_b0_v0_ua"] = i(0.0, 0) * 1e6
    out["i_b0_v0p2_ua"] = i(0.2, 0) * 1e6
    out["i_b15_v0p5_ua"] = i(0.5, 15) * 1e6
    out["i_b15_vdd_ua"] = ictl[-1, 15] * 1e6
    out["i_b0_vdd_ua"] = ictl[-1, 0] * 1e6
    steps = [i(0.35, b + 1) - i(0.35, b) for b in range(15)]
    out["istep_mean_ua"] = float(np.mean(steps)) * 1e6
    out["istep_min_ua"] = min(steps) * 1e6
    out["istep_max_ua"] = max(steps) * 1e6
    out["ibase_ua"] = (i(0.35, 0) - 0.35 / r0) * 1e6
    out["vr_err_mv_max_0p1_0p6"] = 1e3 * float(np.max(np.abs(vr[m, 8] - v[m])))
    out["vb_minus_vr_mv_at_0p6"] = 1e3 * float(np.interp(0.6, v, vb[:, 8] - vr[:, 8]))
    # overhead: supply current that does not leave as ictl (R0 branch, amplifiers, reference diode)
    over = (isup - ictl) * vdd
    out["overhead_uw_max"] = float(np.max(over[v <= 0.6 + 1e-9])) * 1e6
    out["overhead_uw_vdd"] = float(np.max(over)) * 1e6
    out["overhead_uw_0p35"] = float(np.interp(0.35, v, over[:, 8])) * 1e6
    return out


def report_freq(corner, temp, v, ictl):
    """Band plan through the ring's measured f(ictl) (ring bench file), if the ring file is there."""
    fn = SCRATCH / f"ring_f_vs_i_{corner}_{temp:g}.txt"
    if not fn.exists():
        print(f"* no ring curve {fn.name}: band frequencies not computed")
        return {}
    r = np.loadtxt(fn)
    fr = lambda i: float(np.interp(i, r[:, 0], r[:, 1]))
    i = lambda vv, b: float(np.interp(vv, v, ictl[:, b]))
    lo = [fr(i(0.2, b)) for b in range(16)]
    hi = [fr(i(0.5, b)) for b in range(16)]
    mid = [fr(i(0.35, b)) for b in range(16)]
    out = {"fmin_ghz": lo[0] / 1e9, "fmax_ghz": hi[15] / 1e9}
    ov = [100 * (hi[b] - lo[b + 1]) / lo[b + 1] for b in range(15)]
    sm = [100 * ((hi[b] / lo[b] - 1) - (mid[b + 1] / mid[b] - 1)) for b in range(15)]
    out["overlap_min_pct"] = min(ov)
    out["overlap_min_band"] = float(np.argmin(ov))
    out["span_minus_step_min_pct"] = min(sm)
    out["kvco_min_ghz_v"] = min((hi[b] - lo[b]) / 0.3e9 for b in range(16))
    out["kvco_max_ghz_v"] = max((hi[b] - lo[b]) / 0.3e9 for b in range(16))
    out["f_b15_vdd_ghz"] = fr(ictl[-1, 15]) / 1e9
    if r[-1, 0] < ictl[-1, 15]:
        print(f"* ring curve ends at {r[-1, 0] * 1e3:.2f} mA, below band 15 at vdd: f_b15_vdd is clamped")
    return out


def run_rout(corner, temp, wd):
    out = {}
    vdd = spice.vdd(corner)
    for band in (0, 15):
        for vc in (0.2, 0.5):
            d = deck_top(corner, temp, "v", 0.4)
            d = d.replace("vctl vctrl 0 0.35", f"vctl vctrl 0 {vc}")
            for k, b in enumerate(bits(band)):
                d = d.replace(f"vb{k} b{k} 0 0\n", f"vb{k} b{k} 0 {b * vdd}\n")
            d += ".control\nsave i(vmeas)\ndc vmeas 0.30 0.45 0.05\nwrdata rout.txt i(vmeas)\n.endc\n.end\n"
            spice.run(d, wd, f"rout_b{band}_{vc}")
            a = np.loadtxt(wd / "rout.txt")
            i30, i45 = a[0, 1], a[-1, 1]
            i40 = float(np.interp(0.40, a[:, 0], a[:, 1]))
            tag = f"b{band}_v{str(vc).replace('.', 'p')}"
            out[f"ictl_{tag}_0p30_ua"] = i30 * 1e6
            out[f"ictl_{tag}_0p40_ua"] = i40 * 1e6
            out[f"ictl_{tag}_0p45_ua"] = i45 * 1e6
            out[f"rout_{tag}_kohm"] = 0.15 / (i30 - i45) / 1e3 if i30 != i45 else float("inf")
    return out


def run_ac(corner, temp, load, vload, wd):
    out = {}
    vdd = spice.vdd(corner)
    for vc in (0.2, 0.35, 0.5):
        d = deck_top(corner, temp, load, vload)
        d = d.replace("vctl vctrl 0 0.35", f"vctl vctrl 0 dc {vc} ac 1")
        d = d.replace("vb3 b3 0 0\n", f"vb3 b3 0 {vdd}\n")          # band 8
        d += (".control\nsave i(vmeas)\nac dec 40 1e5 1e11\n"
              "wrdata ac.txt real(i(vmeas)) imag(i(vmeas))\n.endc\n.end\n")
        spice.run(d, wd, f"ac_{vc}")
        a = np.loadtxt(wd / "ac.txt")
        f, h = a[:, 0], a[:, 1] + 1j * a[:, 3]
        mag = np.abs(h) / np.abs(h[0])
        k = np.nonzero(mag < 1 / np.sqrt(2))[0]
        f3 = float(np.interp(1 / np.sqrt(2), mag[k[0]:k[0] - 2:-1], f[k[0]:k[0] - 2:-1])) if len(k) else float("inf")
        ph = np.unwrap(np.angle(h)) - np.angle(h[0])
        tag = str(vc).replace(".", "p")
        out[f"gm_v{tag}_us"] = float(np.abs(h[0])) * 1e6
        out[f"f3db_v{tag}_mhz"] = f3 / 1e6
        out[f"phase14_v{tag}_deg"] = float(np.degrees(np.interp(14e6, f, ph)))
        out[f"peak_v{tag}_db"] = float(20 * np.log10(mag.max()))
    return out


def run_tran(corner, temp, wd, load, vload):
    """Band 7 -> 8 at t0; the output into the ring's input diode (or a voltage source)."""
    out = {}
    vdd = spice.vdd(corner)
    t0, tr = 0.1e-6, 20e-12
    cases = {"a": None, "b": t0 + 0.2e-6, "c": "hold"}
    for name, rel in cases.items():
        d = deck_top(corner, temp, load, vload)
        for k, (b7, b8) in enumerate(zip(bits(7), bits(8))):
            d = d.replace(f"vb{k} b{k} 0 0\n",
                          f"vb{k} b{k} 0 pwl(0 {b7 * vdd} {t0} {b7 * vdd} {t0 + tr} {b8 * vdd})\n")
        if rel is None:
            d = d.replace("vset settle 0 {vdd}", "vset settle 0 0")
        elif rel != "hold":
            d = d.replace("vset settle 0 {vdd}", f"vset settle 0 pwl(0 {vdd} {rel} {vdd} {rel + tr} 0)")
        tstop = 6e-6 if name == "a" else 3e-6
        d += (f".control\nsave i(vmeas) v(xv.ng) v(ndac)\noption method=trap\n"
              f"tran 0.1n {tstop} 0 0.5n\n"
              "linearize i(vmeas) v(xv.ng)\n"
              "wrdata tr.txt i(vmeas) v(xv.ng)\n.endc\n.end\n")
        spice.run(d, wd, f"tran_{name}")
        a = np.loadtxt(wd / "tr.txt")
        t, i, ng = a[:, 0], a[:, 1], a[:, 3]
        ifin = float(np.mean(i[t > t[-1] - 0.2e-6]))
        bad = np.nonzero(np.abs(i - ifin) > 0.005 * abs(ifin))[0]
        ts = t[bad[-1]] - t0 if len(bad) else 0.0
        ng0 = float(np.interp(t0 * 0.99, t, ng))
        post = t > t0
        out[f"settle_{name}_us"] = ts * 1e6
        out[f"settled_{name}"] = 1.0 if ts < tstop - t0 - 0.5e-6 else 0.0
        out[f"kick_ng_{name}_mv"] = 1e3 * float(np.max(np.abs(ng[post] - ng0)))
        out[f"ng_final_shift_{name}_mv"] = 1e3 * float(ng[-1] - ng0)
        out[f"ictl_step_{name}_ua"] = 1e6 * float(ifin - np.interp(t0 * 0.99, t, i))
        out[f"ictl_peak_err_{name}_pct"] = 100 * float(np.max(np.abs(i[post] - ifin)) / abs(ifin))
        np.savetxt(wd / f"tran_{name}.txt", a[:, [0, 1, 3]])
    return out


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--temp", type=float, default=None)
    ap.add_argument("--load", choices=["ring", "v"], default=None)
    ap.add_argument("--vload", type=float, default=0.40)
    ap.add_argument("--what", default="dc,rout,ac,tran")
    a = ap.parse_args()
    temp = a.temp if a.temp is not None else spice.corners()[a.corner]["temp"]
    load = a.load or ("ring" if (spice.ROOT / "spice" / "ring.sp").exists() else "v")
    tag = f"{a.corner}_{temp:g}"
    wd = RUNS / f"{tag}_{load}"
    print(f"* v2i_char corner={a.corner} temp={temp:g} load={load}")
    figs = {}
    what = a.what.split(",")
    if "dc" in what:
        v, ictl, isup, vr, vb = run_dc(a.corner, temp, load, a.vload, wd / "dc")
        hdr = "vctrl " + " ".join(f"ictl_b{b}" for b in range(16))
        np.savetxt(SCRATCH / f"v2i_ictl_{tag}.txt", np.column_stack([v, ictl]), fmt="%.6e",
                   header=f"v2i ictl (A) against vctrl (V), bands 0..15; benches/v2i_char.py, "
                          f"corner {a.corner}, {temp:g} C, load {load}\n{hdr}")
        figs.update(report_dc(a.corner, temp, load, v, ictl, isup, vr, vb))
        figs.update(report_freq(a.corner, temp, v, ictl))
    if "rout" in what:
        figs.update(run_rout(a.corner, temp, wd / "rout"))
    if "ac" in what:
        figs.update(run_ac(a.corner, temp, load, a.vload, wd / "ac"))
    if "tran" in what:
        figs.update(run_tran(a.corner, temp, wd / "tran", "diode" if load == "ring" else "v", a.vload))
    for k, val in figs.items():
        print(f"{k} = {val:.6g}")


if __name__ == "__main__":
    main()
