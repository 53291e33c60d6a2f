"""v2i design bench: ictl against vctrl for every band, the vctrl-to-ictl pole, and a band step.

Runs plain ngspice decks (benches/spice.py) on spice/v2i.sp, with the bias block's 10 uA DAC
reference as an ideal sink on ndac. The output ictl goes into spice/ring.sp (the ring's NMOS
diode) when --load ring, or into a voltage source (0.40 V by default, --vload).

  python3 benches/v2i_char.py --corner tt [--temp 25] [--load ring|v] [--what dc,rout,ac,tran,step]
                              [--workdir DIR] [--ring-curve FILE]

Runs go into DIR (default build/v2i/<corner>_<temp>_<load> in this clone), one folder an analysis.
dc   : .dc of vctrl from 0 to vdd for bands 0..15; writes v2i_ictl_<corner>_<temp>.txt into DIR
       (columns vctrl, then ictl of band 0..15, amperes) and prints slope, linearity and overhead;
       with --ring-curve (columns ictl in A, f in Hz: the vco bench's ring_f_vs_ictl.txt or the ring
       bench's ring_f_vs_i.txt at the same corner and temperature) also the band plan's frequencies.
copy : copy_error_pct (bias + v2i + ring, as the vco bench): v2i_copy_pct, the worst |copy error|
       over vctrl 0.1-0.6 V, bands 0/8/15.
supply: supply_sens: ictl's move in %/% of vdd over vdd +-5 % at fixed vctrl 0.1..0.6 V and band
       0/8/15, the worst: supply_v2i_pct_per_pct with an ideal 10 uA sink on ndac (the V-to-I
       alone), supply_pct_per_pct with the bias block.
rout : ictl at the output held at 0.30, 0.40, 0.45 V (voltage-source load), bands 0 and 15.
ac   : small-signal vctrl -> ictl (band 8, vctrl 0.2 / 0.35 / 0.5 V): -3 dB frequency, phase at 14 MHz.
tran : band step 7 -> 8 at t0, (a) settle = 0 throughout, (b) settle = 1 until t0 + 0.2 us,
       (c) settle = 1 throughout: settling of ictl to 0.5 % and the kick on the DAC gate line ng.
step : the band DAC's switching glitch (CL-9): band steps 7 -> 8, 8 -> 7, 0 -> 8, 8 -> 0, 0 -> 15 and
       15 -> 0 at vctrl 0.35 V, settle = 1 (as the logic holds it while the band moves), the ring's
       input diode as load, band pins with 20 ps edges, a 2 ps time step over 3 ns; for each step the
       dip below the lower of the two settled ictl (.op at each band) in % of it, the rise above the
       higher in % of it, both for ictl (the block's output pin) and for the current of the ring's
       input diode (ring_dip, ring_rise: what the ring's tails mirror, after the pin's charge into
       the node's capacitance); the time ictl spends more than 1 % outside the two settled values;
       the largest |ictl - settled| from t0 + 0.3 ns to the end in % (tail: the DAC's settling, not
       the edges); the step's delay (last crossing of the mid-value against the pins' mid-edge); the
       charge (fC, over t0 - 0.1 ns to t0 + 0.3 ns) against an ideal step at the pins' mid-edge
       (charge, delay included) and at that crossing (glitch, delay taken out).
Figures print as `name = value`. Any failed run raises (exit non-zero).
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

R0_NOM = 1.6e3                              # spice/v2i.sp: R0 = 1.6 kOhm x res_scale
DIODE_M = 80                                # the ring's input diode in the diode load: 80 x 4 fins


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
        d += f"nld ictl ictl 0 0 nmos_slvt l=40n nfin=4 m={DIODE_M}\n"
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
    d += ".control\nsave i(vmeas) i(vsup) v(xv.vr) v(xv.b) v(ictlx) v(xv.g) v(xv.gc) v(xv.a)\n"
    for band in range(16):
        for k, b in enumerate(bits(band)):
            d += f"alter vb{k} dc={b * vdd}\n"
        d += f"dc vctl 0 {vdd:.4f} 0.005\n"
        d += f"wrdata band{band}.txt i(vmeas) i(vsup) v(xv.vr) v(xv.b) v(ictlx) v(xv.g) v(xv.gc) v(xv.a)\n"
    d += ".endc\n.end\n"
    spice.run(d, wd, "dc")
    data = [np.loadtxt(wd / f"band{b}.txt") for b in range(16)]
    v = data[0][:, 0]
    ictl = np.column_stack([a[:, 1] for a in data])
    isup = np.column_stack([-a[:, 3] for a in data])
    vr = np.column_stack([a[:, 5] for a in data])
    vb = np.column_stack([a[:, 7] - a[:, 15] for a in data])      # V(b) - V(a): the equaliser's error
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
    out["vb_minus_va_mv_max_0p1_0p6"] = 1e3 * float(np.max(np.abs(vb[m, :])))
    # overhead: supply current that does not leave as ictl (R0 branch, amplifiers, reference diode)
    over = (isup - ictl) * vdd
    out["overhead_uw_max"] = float(np.max(over[v <= 0.6 + 1e-9])) * 1e6
    out["overhead_uw_vdd"] = float(np.max(over)) * 1e6
    out["overhead_uw_0p35"] = float(np.interp(0.35, v, over[:, 8])) * 1e6
    return out


def report_freq(v, ictl, fn: Path):
    """Band plan through the ring's measured f(ictl): fn's first two columns, ictl (A) and f (Hz)."""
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
        # gear: with the bit drivers' 10-20 ps edges, trap at this 0.5 ns largest step left ictl a false
        # 1.1 % low for 50 ns after the step (tt; trap at a 20 ps largest step and gear: 0.06 % or less)
        d += (f".control\nsave i(vmeas) v(xv.ng) v(ndac)\noption method=gear\n"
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


# ---- band-step glitch (CL-9): the bit switches' edges at a 2 ps step ----

STEPS = ((7, 8), (8, 7), (0, 8), (8, 0), (0, 15), (15, 0))
STEP_T0, STEP_TR, STEP_DT, STEP_SPAN = 1.0e-9, 20e-12, 2e-12, 3.0e-9
STEP_VCTRL = 0.35
Q_FROM, Q_TO = -0.1e-9, 0.3e-9        # charge window about t0: the switches' edges are over in 0.1 ns;
                                      # the DAC's slower settling after it is the tail figure


def settled_ictl(corner, temp, band, wd):
    """ictl at the DC operating point of band, vctrl STEP_VCTRL, settle = 1, the diode load (A)."""
    vdd = spice.vdd(corner)
    d = deck_top(corner, temp, "diode", 0.4).replace("vctl vctrl 0 0.35", f"vctl vctrl 0 {STEP_VCTRL}")
    for k, b in enumerate(bits(band)):
        d = d.replace(f"vb{k} b{k} 0 0\n", f"vb{k} b{k} 0 {b * vdd}\n")
    d += ".control\nop\nprint i(vmeas)\n.endc\n.end\n"
    log = spice.run(d, wd, f"op_b{band}")
    for line in log.splitlines():
        if line.strip().startswith("i(vmeas)"):
            return abs(float(line.split("=")[1]))
    raise spice.SimError(f"{wd}: ictl of band {band} was not printed")


def run_step(corner, temp, wd, steps=STEPS):
    """For each band step: dip and rise in % of the settled ictl they pass, glitch charge in fC."""
    out = {}
    vdd = spice.vdd(corner)
    t0, tr = STEP_T0, STEP_TR
    cache = {}
    for b0, b1 in steps:
        for b in (b0, b1):
            if b not in cache:
                cache[b] = settled_ictl(corner, temp, b, wd / "op")
        ia, ib = cache[b0], cache[b1]
        d = deck_top(corner, temp, "diode", 0.4).replace("vctl vctrl 0 0.35", f"vctl vctrl 0 {STEP_VCTRL}")
        for k, (x, y) in enumerate(zip(bits(b0), bits(b1))):
            d = d.replace(f"vb{k} b{k} 0 0\n",
                          f"vb{k} b{k} 0 pwl(0 {x * vdd} {t0} {x * vdd} {t0 + tr} {y * vdd})\n")
        d += (f".control\nsave i(vmeas) @nld[ids]\noption method=trap\n"
              f"tran {STEP_DT} {t0 + STEP_SPAN} 0 {STEP_DT}\n"
              f"linearize i(vmeas) @nld[ids]\nwrdata st.txt i(vmeas) @nld[ids]\n.endc\n.end\n")
        name = f"{b0}to{b1}"
        spice.run(d, wd / name, "step")
        a = np.loadtxt(wd / name / "st.txt")
        t, i = a[:, 0], np.abs(a[:, 1])
        idio = DIODE_M * np.abs(a[:, 3])          # ids is one instance's: times m
        post = t >= t0
        ideal = np.where(t < t0 + tr / 2, ia, ib)
        w = (t >= t0 + Q_FROM) & (t <= t0 + Q_TO)
        q = float(np.trapezoid(i[w] - ideal[w], t[w]))
        lo, hi = min(ia, ib), max(ia, ib)
        imin, imax = float(np.min(i[post])), float(np.max(i[post]))
        tag = f"step_{b0}to{b1}"
        out[f"{tag}_ictl_before_ua"] = ia * 1e6
        out[f"{tag}_ictl_after_ua"] = ib * 1e6
        out[f"{tag}_dip_pct"] = 100 * max(0.0, lo - imin) / lo
        out[f"{tag}_rise_pct"] = 100 * max(0.0, imax - hi) / hi
        out[f"{tag}_ring_dip_pct"] = 100 * max(0.0, lo - float(np.min(idio[post]))) / lo
        out[f"{tag}_ring_rise_pct"] = 100 * max(0.0, float(np.max(idio[post])) - hi) / hi
        out[f"{tag}_min_ua"] = imin * 1e6
        out[f"{tag}_max_ua"] = imax * 1e6
        out[f"{tag}_charge_fc"] = q * 1e15
        # the step's delay: the last crossing of the mid-value after t0, against the pins' mid-edge;
        # the glitch's own charge is taken against an ideal step at that crossing
        mid = 0.5 * (ia + ib)
        above = i > mid
        cross = np.nonzero(post[1:] & (above[1:] != above[:-1]))[0]
        if len(cross) == 0:
            raise spice.SimError(f"{wd / name}: ictl never crossed its mid-value")
        k = cross[-1]
        tc = float(t[k] + (mid - i[k]) * (t[k + 1] - t[k]) / (i[k + 1] - i[k]))
        ideal_d = np.where(t < tc, ia, ib)
        out[f"{tag}_delay_ps"] = (tc - (t0 + tr / 2)) * 1e12
        out[f"{tag}_glitch_fc"] = float(np.trapezoid(i[w] - ideal_d[w], t[w])) * 1e15
        # the time ictl spends outside the band between the two settled values widened by 1 %
        outside = post & ((i < lo - 0.01 * ib) | (i > hi + 0.01 * ib))
        out[f"{tag}_outside_ps"] = float(np.sum(np.diff(t)[outside[1:]])) * 1e12
        late = t >= t0 + Q_TO
        out[f"{tag}_tail_pct"] = 100 * float(np.max(np.abs(i[late] - ib))) / ib
        np.savetxt(wd / f"{tag}.txt", np.column_stack([t, i, idio]), fmt="%.6e",
                   header=f"t_s ictl_A ring_diode_A; band {b0} -> {b1}, corner {corner}, {temp:g} C")
    return out


# ---- settle release: the drift of ictl after `settle` falls (the model's v2i.settle_step, settle_tau_s) ----

DRIFT_T_REL = 20e-9        # s: settle falls here (a 20 ps edge), after the operating point at settle = 1
DRIFT_T_END = 15e-6        # s: the run; the slowest filter (Rf Cf, 2.6 us at ss) is read over 5.7 time constants
DRIFT_TMAX = 5e-9          # s: print and largest step (gear); 2, 10 and 20 ns read the same d and tau to
                           # five digits, each run 4.7-6.8 s on one core whatever the step (ss, design runs)
DRIFT_DELAY = 5e-9         # s: the fit starts here after the release, past the switches' own kick


def drift_deck(hdr, cells, vdd, band, vctrl, t_rel=DRIFT_T_REL, t_end=DRIFT_T_END, tmax=DRIFT_TMAX):
    """bias (ideal 10 uA iref) + v2i into the ring's input diode (as deck_top's diode load), band and
    vctrl held; `settle` = 1 from the operating point, falling at t_rel. The operating point with
    settle = 0 (the source's DC value) is printed first: ictl once the drift is over."""
    b = bits(band)
    return "\n".join([
        "petring v2i bench: ictl after settle falls", hdr, cells,
        # no rshunt: the drift is the DAC's gate leakage through Rf and rxf (nA), and 1 G from
        # every node to ground pulls ng down against it (tt band 8 at 0.35 V, ideal 10 uA sink:
        # d -0.586 % without it, -0.263 % with rshunt=1e9; design runs)
        ".options abstol=1e-10",
        f"vsup vdd 0 {vdd}", "iiref vdd iref 10u", f"ven bias_en 0 {vdd}",
        "vi0 icp0 0 0", "vi1 icp1 0 0", "vi2 icp2 0 0", f"vi3 icp3 0 {vdd}",
        "xbias iref bias_en icp0 icp1 icp2 icp3 ncp ndac vmid vdd 0 bias",
        "npcp ncp ncp vdd vdd pmos_lvt l=40n nfin=8 m=2",
        f"vctl vctrl 0 {vctrl:.6f}",
        *[f"vb{k} b{k} 0 {b[k] * vdd}" for k in range(4)],
        # DC value 0 for the operating point (settle released long ago); the transient from 1
        f"vset settle 0 dc 0 pwl(0 {vdd} {t_rel:.4e} {vdd} {t_rel + 20e-12:.4e} 0)",
        "xv vctrl b0 b1 b2 b3 ndac settle ictlx vdd 0 v2i",
        "vmeas ictlx ictl 0",
        f"nld ictl ictl 0 0 nmos_slvt l=40n nfin=4 m={DIODE_M}",
        "nlt 0 ictl 0 0 nmos_slvt l=40n nfin=4 m=196",
        "cwr ictl 0 {wire_block}", "cwv vctrl 0 {wire_block}",
        ".control", "op", "let ictl_settle0 = abs(i(vmeas))", "print ictl_settle0",
        "save i(vmeas)", "option method=gear",
        f"tran {tmax:.4e} {t_end:.4e} 0 {tmax:.4e}",
        "linearize i(vmeas)", "wrdata drift.txt i(vmeas)", ".endc", ".end"]) + "\n"


def settle_drift(hdr, cells, vdd, band, vctrl, wd, t_end=DRIFT_T_END):
    """The drift of ictl after `settle` falls, at band and vctrl: one ngspice run (drift_deck) in wd.

    ictl / ictl(settle = 1) - 1 from DRIFT_DELAY after the release to the run's end is fitted by
    least squares to d (1 - exp(-t / tau)), the model's form. Returns {"step", "tau_s", "ictl_a" (at
    settle = 1), "step_op" (the operating point with settle = 0 against ictl at settle = 1: the
    drift's end), "rms", "max_err" (of the fit, shares of ictl), "end" (the run's last 0.5 us
    against settle = 1)}. Raises when the run fails, the drift's end lies beyond the run (tau over a
    fifth of it) or the fitted d and the operating point's differ by more than 5 %."""
    from scipy.optimize import curve_fit
    wd = Path(wd)
    log = spice.run(drift_deck(hdr, cells, vdd, band, vctrl, t_end=t_end), wd, "drift")
    i_op = None
    for line in log.splitlines():
        if line.strip().startswith("ictl_settle0"):
            i_op = float(line.split("=")[1])
    if i_op is None:
        raise spice.SimError(f"{wd}: ictl at settle = 0 was not printed")
    a = np.loadtxt(wd / "drift.txt")
    t, i = a[:, 0] - DRIFT_T_REL, np.abs(a[:, 1])
    if t[-1] < t_end - DRIFT_T_REL - 1e-9:
        raise spice.SimError(f"{wd}: the run stopped at {a[-1, 0] * 1e6:.3f} us")
    i1 = float(np.mean(i[(t > -DRIFT_T_REL / 2) & (t < 0)]))
    y = i / i1 - 1
    w = t >= DRIFT_DELAY
    model = lambda x, d, tau: d * -np.expm1(-x / tau)
    d_end = float(np.mean(y[t > t[-1] - 0.5e-6]))
    (d, tau), _ = curve_fit(model, t[w], y[w], p0=[d_end, t[-1] / 6])
    r = y[w] - model(t[w], d, tau)
    out = {"step": float(d), "tau_s": float(tau), "ictl_a": i1, "step_op": i_op / i1 - 1,
           "rms": float(np.sqrt(np.mean(r ** 2))), "max_err": float(np.max(np.abs(r))), "end": d_end}
    np.savetxt(wd / "drift_fit.txt", np.column_stack([t[w], y[w], model(t[w], d, tau)]), fmt="%.6e",
               header=f"t_from_release_s drift fit; band {band}, vctrl {vctrl:.4f} V: d {d:.5e}, "
                      f"tau {tau:.4e} s")
    if not 0 < tau < (t[-1]) / 5:
        raise RuntimeError(f"v2i: settle drift: tau {tau * 1e6:.3f} us is not within a fifth of the "
                           f"{t[-1] * 1e6:.1f} us run")
    if abs(d / out["step_op"] - 1) > 0.05:
        raise RuntimeError(f"v2i: settle drift: the fit's d {d * 100:+.4f} % and the settle = 0 "
                           f"operating point's {out['step_op'] * 100:+.4f} % differ by over 5 %")
    return out


# ---- copy error and supply sensitivity: bias + v2i + ring, as the vco bench wires them ----

COPY_BANDS = (0, 8, 15)
COPY_LO, COPY_HI, COPY_STEP = 0.1, 0.6, 0.01


def ring_deck(hdr, cells, vdd, bias=True):
    """bias (ideal 10 uA iref), v2i and the ring's input, as benches/vco.py's dc deck wires them.

    With bias=False the bias block is left out and an ideal 10 uA sink stands on ndac.
    The ring sits behind the ammeter vmeas: i(vmeas) = ictl. The supply is `vsup` (alterable).
    """
    lines = ["petring v2i bench: output copy and supply sensitivity", hdr, cells, f"vsup vdd 0 {vdd}"]
    if bias:
        lines += ["iiref vdd iref 10u", f"ven bias_en 0 {vdd}",
                  "vi0 icp0 0 0", "vi1 icp1 0 0", "vi2 icp2 0 0", f"vi3 icp3 0 {vdd}",
                  "xbias iref bias_en icp0 icp1 icp2 icp3 ncp ndac vmid vdd 0 bias",
                  "npcp ncp ncp vdd vdd pmos_lvt l=40n nfin=8 m=2"]
    else:
        lines += ["ib ndac 0 10u"]
    lines += ["vsettle settle 0 0", "vctl vctrl 0 0",
              "vb0 b0 0 0", "vb1 b1 0 0", "vb2 b2 0 0", "vb3 b3 0 0",
              "xv vctrl b0 b1 b2 b3 ndac settle ictl vdd 0 v2i",
              "vmeas ictl ictl_r 0",
              "xring ictl_r outp outn vdd 0 ring",
              ".options reltol=1e-5 abstol=1e-10 rshunt=1e9"]
    return lines


def copy_sweep(hdr, cells, vdd, wd, bands=COPY_BANDS):
    """One ngspice run: vctrl 0.1 to 0.6 V in 10 mV steps at each band; per band an array with
    columns vctrl, I(R0), I(out), ictl, V(vr), V(ictl), all currents positive (A)."""
    lines = ring_deck(hdr, cells, vdd) + [
        ".control",
        "save i(vmeas) @n.xv.nmpc2[ids] @r.xv.r0[i] v(xv.vr) v(ictl)",
        "print @n.xv.nmpc2[m]"]
    for b in bands:
        for k, bit in enumerate(bits(b)):
            lines.append(f"alter vb{k} dc={vdd if bit else 0}")
        lines.append(f"dc vctl {COPY_LO} {COPY_HI + 1e-6} {COPY_STEP}")
        lines.append(f"wrdata copy_b{b}.txt @r.xv.r0[i] @n.xv.nmpc2[ids] i(vmeas) v(xv.vr) v(ictl)")
    lines += [".endc", ".end"]
    log = spice.run("\n".join(lines) + "\n", wd, "copy")
    m = spice.figures(log).get("@n.xv.nmpc2[m]")
    if m is None:                    # the figure regex does not take '@' names: read it by hand
        for line in log.splitlines():
            if line.strip().startswith("@n.xv.nmpc2[m]"):
                m = float(line.split("=")[1])
    if m is None:
        raise spice.SimError(f"{wd}: the output device's multiplier was not printed")
    out = {}
    for b in bands:
        a = np.loadtxt(wd / f"copy_b{b}.txt")
        out[b] = np.column_stack([a[:, 0], np.abs(a[:, 1]), m * np.abs(a[:, 3]), np.abs(a[:, 5]),
                                  a[:, 7], a[:, 9]])
    return out


def copy_error_pct(hdr, cells, vdd, wd) -> float:
    """Worst |copy error| of the V-to-I in % over vctrl 0.1 to 0.6 V, bands 0, 8 and 15.

    Copy error = (I_out - I_R0) / I_R0, where I_R0 is the current in R0 (the one MP1 forces) and
    I_out the V-to-I's output current into ictl: the current of its output device MPc2, that is
    ictl with the DAC's share taken out. The ring's input is the load (cells must hold bias, v2i
    and ring, as the vco bench's do). One ngspice run in wd, 1 to 5 s.
    """
    sw = copy_sweep(hdr, cells, vdd, Path(wd))
    return max(float(np.max(np.abs(a[:, 2] / a[:, 1] - 1))) * 100 for a in sw.values())


def supply_sens(hdr, cells, vdd, wd, bias=True, bands=COPY_BANDS, points=(0.1, 0.2, 0.3, 0.4, 0.5, 0.6),
                rel=0.05):
    """ictl's supply sensitivity in %/% of vdd at fixed vctrl (a source from vss) and band, one run.

    The band pins, bias_en and the pump code pin follow vdd (VCVS); for each band and vctrl point a
    .dc of vdd from (1 - rel) to (1 + rel) x nominal in 5 steps; S = (ictl(+) - ictl(-)) / ictl(0) / (2 rel).
    Returns ({band: S at each point}, {band: (S_out, S_dac)}), where S_out is the part of ictl's move
    carried by the V-to-I's output device (MPc2) and S_dac the rest (the DAC's). bias=False puts an
    ideal 10 uA sink on ndac in place of the bias block: the V-to-I's own dependence alone.
    """
    lines = ring_deck(hdr, cells, vdd, bias=bias)
    subst = {f"vb{k} b{k} 0 0": f"eb{k} b{k} 0 vdd 0 0" for k in range(4)}
    subst.update({f"ven bias_en 0 {vdd}": "een bias_en 0 vdd 0 1", f"vi3 icp3 0 {vdd}": "ei3 icp3 0 vdd 0 1"})
    lines = [subst.get(l, l) for l in lines]
    lines += [".control", "save i(vmeas) @n.xv.nmpc2[ids]", "print @n.xv.nmpc2[m]"]
    for b in bands:
        for k, bit in enumerate(bits(b)):
            lines.append(f"alter eb{k} gain={bit}")
        for j, v in enumerate(points):
            lines.append(f"alter vctl dc={v}")
            lines.append(f"dc vsup {vdd * (1 - rel):.6f} {vdd * (1 + rel) + 1e-7:.6f} {vdd * rel / 2:.6f}")
            lines.append(f"wrdata sup_b{b}_{j}.txt i(vmeas) @n.xv.nmpc2[ids]")
    lines += [".endc", ".end"]
    log = spice.run("\n".join(lines) + "\n", wd, "supply")
    m = [float(l.split("=")[1]) for l in log.splitlines() if l.strip().startswith("@n.xv.nmpc2[m]")]
    if not m:
        raise spice.SimError(f"{wd}: the output device's multiplier was not printed")
    out, split = {}, {}
    for b in bands:
        s_all, s_out, s_dac = [], [], []
        for j in range(len(points)):
            a = np.loadtxt(wd / f"sup_b{b}_{j}.txt")
            if a.shape[0] != 5:
                raise spice.SimError(f"{wd}: vdd sweep of band {b} point {j} has {a.shape[0]} rows, not 5")
            i, c = np.abs(a[:, 1]), m[0] * np.abs(a[:, 3])
            s_all.append((i[-1] - i[0]) / i[2] / (2 * rel))
            s_out.append((c[-1] - c[0]) / i[2] / (2 * rel))
            s_dac.append(((i[-1] - c[-1]) - (i[0] - c[0])) / i[2] / (2 * rel))
        out[b] = np.array(s_all)
        split[b] = (np.array(s_out), np.array(s_dac))
    return out, split


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--temp", type=float, default=None)
    ap.add_argument("--load", choices=["ring", "v"], default=None)
    ap.add_argument("--vload", type=float, default=0.40)
    ap.add_argument("--what", default="dc,rout,ac,tran,step,copy,supply")
    ap.add_argument("--workdir", default=None, help="run folder (default build/v2i/<corner>_<temp>_<load>)")
    ap.add_argument("--ring-curve", default=None, help="ring f(ictl) file for the band plan's frequencies")
    a = ap.parse_args()
    temp = a.temp if a.temp is not None else spice.corners()[a.corner]["temp"]
    load = a.load or ("ring" if (spice.ROOT / "spice" / "ring.sp").exists() else "v")
    tag = f"{a.corner}_{temp:g}"
    wd = Path(a.workdir) if a.workdir else spice.ROOT / "build" / "v2i" / f"{tag}_{load}"
    wd.mkdir(parents=True, exist_ok=True)
    print(f"* v2i_char corner={a.corner} temp={temp:g} load={load}")
    figs = {}
    what = a.what.split(",")
    unknown = set(what) - {"dc", "rout", "ac", "tran", "step", "copy", "supply"}
    if unknown:
        ap.error(f"unknown analyses: {', '.join(sorted(unknown))}")
    if "dc" in what:
        v, ictl, isup, vr, vb = run_dc(a.corner, temp, load, a.vload, wd / "dc")
        hdr = "vctrl " + " ".join(f"ictl_b{b}" for b in range(16))
        np.savetxt(wd / f"v2i_ictl_{tag}.txt", np.column_stack([v, ictl]), fmt="%.6e",
                   header=f"v2i ictl (A) against vctrl (V), bands 0..15; benches/v2i_char.py, "
                          f"corner {a.corner}, {temp:g} C, load {load}\n{hdr}")
        figs.update(report_dc(a.corner, temp, load, v, ictl, isup, vr, vb))
        if a.ring_curve:
            figs.update(report_freq(v, ictl, Path(a.ring_curve)))
        else:
            print("* no --ring-curve: the band plan's frequencies not computed")
    if "rout" in what:
        figs.update(run_rout(a.corner, temp, wd / "rout"))
    if "ac" in what:
        figs.update(run_ac(a.corner, temp, load, a.vload, wd / "ac"))
    if "tran" in what:
        figs.update(run_tran(a.corner, temp, wd / "tran", "diode" if load == "ring" else "v", a.vload))
    if "step" in what:
        figs.update(run_step(a.corner, temp, wd / "step"))
    if "copy" in what or "supply" in what:
        hdr, cells, vdd = spice.header(a.corner, temp), spice.cells(["bias", "v2i", "ring"]), spice.vdd(a.corner)
        if "copy" in what:
            figs["v2i_copy_pct"] = copy_error_pct(hdr, cells, vdd, wd / "copy")
        if "supply" in what:
            for key, bias in (("supply_v2i_pct_per_pct", False), ("supply_pct_per_pct", True)):
                sens, _ = supply_sens(hdr, cells, vdd, wd / f"supply_{int(bias)}", bias=bias)
                figs[key] = max(float(np.max(np.abs(x))) for x in sens.values())
    for k, val in figs.items():
        print(f"{k} = {val:.6g}")


if __name__ == "__main__":
    main()
