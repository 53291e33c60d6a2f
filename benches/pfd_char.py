#!/usr/bin/env python3
"""pfd design bench: the PFD alone between ideal ref and fb edge sources.

Ideal 500 MHz ref and fb (10 ps edges, 50 % duty); fb is offset from ref by a stepped amount,
one offset a reference cycle after one aligned cycle (the PFD keeps no state past its reset, and
the near register, clocked about 130 ps after ref, shows the pair of the same cycle). Each output
carries the gate it drives in the pump, a 96-fin device of the pump's steering pair (PMOS on up and
upb, NMOS on dn and dnb) with drain and source on 0.35 V (the lock point's switch node) through
1 kOhm (tied straight to the source, the transient failed at tt and ff: "timestep too small"; at
ff -40 C the operating point also needs rshunt, 1 nA/V on every node, for the precharge node
between two off devices), plus the top-level wire {wire_block} x {wire_pump}; near carries 2 fF plus the wire.

Prints, per corner and temperature:
  (a) up/dn width and net (up - dn) against offset (table, and a linearity fit through zero),
  (b) coincident pulse width at zero offset (pulse_ps),
  (c) near window edges (near_lo_ps, near_hi_ps: offsets at which near flips) and centre,
  (d) up/dn skew at zero offset (skew_ps), up/upb and dn/dnb crossing offsets, ref/fb asymmetry,
  (e) power at 500 MHz with edges aligned (power_uw),
  (f) the switch-gate levels on the near-lock (zero-offset) pulse: highest and lowest of up, upb,
      dn, dnb (gate_*_v) and gate_short_mv, the farthest any of them stops from a rail,
  and near with fb missing (stuck low, stuck high) and with fb at another frequency.
Usage: pfd_char.py [--corner tt|ss|ff|all] [--temp T] [--wire-pump F] [--out DIR]
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

T = 2e-9          # reference period
EDGE = 10e-12     # ideal edge, 0 to 100 %
T0 = 2e-9         # first ref edge (rst_n released at 1 ns)
SW_FINS = (4, 24)  # nfin, m of each pump steering device (cp: nus, nusd, nds, ndsd)
SW_NODE = 0.35    # V on the load devices' drain and source: the switch node near the lock point
NEAR_LOAD = 2e-15 # logic input on near
DEFAULT_CORNERS = {"tt": 25, "ss": 125, "ff": -40}
HDR_PARAMS = {}   # header parameters set from the command line (--wire-pump)


def pwl_clock(rises, vdd, t_end):
    """PWL text of a 50 % clock with rising edges at `rises` (a list of times)."""
    pts = [(0.0, 0.0)]
    for r in rises:
        for t, v in ((r, 0.0), (r + EDGE, vdd), (r + T / 2, vdd), (r + T / 2 + EDGE, 0.0)):
            if t > pts[-1][0]:
                pts.append((t, v))
    pts.append((t_end, pts[-1][1]))
    return " ".join(f"{t:.6e} {v:.4g}" for t, v in pts)


def deck(corner, temp, ref_rises, fb_pwl, t_end, rstn_at=1e-9, extra="", rstn_pwl=None,
         hdr=None, cells=None, tmax=1e-12):
    """The bench deck; hdr and cells, when given, are the header and netlist text to use (the
    parameter bench passes signoff's), otherwise they are made for corner and temp; tmax is the
    largest time step."""
    vdd = spice.vdd(corner)
    if hdr is None:
        hdr = spice.header(corner, temp=temp, **HDR_PARAMS)
    if cells is None:
        cells = spice.cells(["pfd"])
    if rstn_pwl is None:
        rstn_pwl = f"0 0 {rstn_at:.4e} 0 {rstn_at + EDGE:.4e} {vdd}"
    return f"""* pfd_char: {corner} {temp} C
{hdr}
{cells}
vdd vdd 0 {vdd}
vref ref 0 pwl({pwl_clock(ref_rises, vdd, t_end)})
vfb fb 0 pwl({fb_pwl})
vrst rst_n 0 pwl({rstn_pwl})
xp ref fb rst_n up upb dn dnb near vdd 0 pfd
vsw lsws 0 {SW_NODE}
rsw lsw lsws 1k
nlup lsw up lsw vdd pmos_lvt l=20n nfin={SW_FINS[0]} m={SW_FINS[1]}
nlupb lsw upb lsw vdd pmos_lvt l=20n nfin={SW_FINS[0]} m={SW_FINS[1]}
nldn lsw dn lsw 0 nmos_lvt l=20n nfin={SW_FINS[0]} m={SW_FINS[1]}
nldnb lsw dnb lsw 0 nmos_lvt l=20n nfin={SW_FINS[0]} m={SW_FINS[1]}
cnear near 0 {NEAR_LOAD}
cwup up 0 {{wire_block*wire_pump}}
cwupb upb 0 {{wire_block*wire_pump}}
cwdn dn 0 {{wire_block*wire_pump}}
cwdnb dnb 0 {{wire_block*wire_pump}}
cwnear near 0 {{wire_block}}
cwref ref 0 {{wire_block}}
cwfb fb 0 {{wire_block}}
{extra}
.option method=trap
.options rshunt=1e9
.tran 0.5p {t_end:.4e} 0 {tmax:g}
.control
run
wrdata wave.txt v(up) v(upb) v(dn) v(dnb) v(near) i(vdd)
.endc
.end
"""


def load(path):
    d = spice.read_wrdata(path)
    t = d[:, 0]
    return t, {k: d[:, 2 * i + 1] for i, k in enumerate(["up", "upb", "dn", "dnb", "near", "ivdd"])}


def crossings(t, v, level, rising):
    """Times at which v crosses level upward (rising) or downward, linearly interpolated."""
    a, b = v[:-1], v[1:]
    idx = np.nonzero((a < level) & (b >= level) if rising else (a >= level) & (b < level))[0]
    return t[idx] + (level - a[idx]) * (t[idx + 1] - t[idx]) / (b[idx] - a[idx])


def first_in(x, lo, hi):
    s = x[(x >= lo) & (x < hi)]
    return s[0] if len(s) else None


def pulse(t, v, level, lo, hi):
    """(rise, fall) of the first pulse that rises in [lo, hi); fall may be None."""
    r = first_in(crossings(t, v, level, True), lo, hi)
    if r is None:
        return None, None
    f = first_in(crossings(t, v, level, False), r, r + T)
    return r, f


def sweep(corner, temp, offsets, workdir, name, hdr=None, cells=None, tmax=1e-12, t0=T0,
          rstn_at=1e-9, aligned=True):
    """One transient: an aligned cycle (unless aligned is False), then one cycle per offset, the
    first ref edge at t0 and rst_n released at rstn_at. Returns rows per offset."""
    vdd = spice.vdd(corner)
    a = 1 if aligned else 0
    offs = [0.0] * a + list(offsets)
    n = len(offs)
    ref_rises = [t0 + k * T for k in range(n)]
    fb_rises = [t0 + k * T + offs[k] for k in range(n)]
    t_end = t0 + n * T
    log = spice.run(deck(corner, temp, ref_rises, pwl_clock(fb_rises, vdd, t_end), t_end,
                         rstn_at=rstn_at, hdr=hdr, cells=cells, tmax=tmax), workdir, name)
    t, w = load(Path(workdir) / "wave.txt")
    h = vdd / 2
    rows = []
    for i, off in enumerate(offsets):
        k = i + a
        tr = ref_rises[k]
        lo, hi = tr - 0.45 * T, tr + 0.45 * T
        ur, uf = pulse(t, w["up"], h, lo, hi)
        dr, df = pulse(t, w["dn"], h, lo, hi)
        ubf = first_in(crossings(t, w["upb"], h, False), lo, hi)
        dbf = first_in(crossings(t, w["dnb"], h, False), lo, hi)
        near = float(np.interp(tr + 0.9 * T, t, w["near"])) > h
        win = (t >= lo) & (t <= hi)
        ext = {k: (float(w[k][win].min()), float(w[k][win].max())) for k in ("up", "upb", "dn", "dnb")}
        rows.append(dict(off=off, ur=ur, uf=uf, dr=dr, df=df, ubf=ubf, dbf=dbf, near=near,
                         up=(uf - ur) if ur is not None and uf is not None else np.nan,
                         dn=(df - dr) if dr is not None and df is not None else np.nan,
                         tref=tr, ext=ext))
    return rows, (t, w), log


def power(corner, temp, workdir):
    """Average supply power over 4 cycles, edges aligned (after 2 cycles of start)."""
    vdd = spice.vdd(corner)
    n = 6
    rises = [T0 + k * T for k in range(n)]
    t_end = T0 + n * T
    spice.run(deck(corner, temp, rises, pwl_clock(rises, vdd, t_end), t_end), workdir, "power")
    t, w = load(Path(workdir) / "wave.txt")
    a, b = T0 + 1 * T, T0 + 5 * T
    m = (t >= a) & (t <= b)
    return -np.trapezoid(w["ivdd"][m], t[m]) / (b - a) * vdd


def missing_fb(corner, temp, workdir, level):
    """near over 5 cycles with fb stuck at `level` (0 or vdd): count of cycles with near = 1."""
    vdd = spice.vdd(corner)
    n = 6
    rises = [T0 + k * T for k in range(n)]
    t_end = T0 + n * T
    v = level * vdd
    spice.run(deck(corner, temp, rises, f"0 {v} {t_end:.4e} {v}", t_end), workdir, f"stuck{level}")
    t, w = load(Path(workdir) / "wave.txt")
    return sum(float(np.interp(r + 0.9 * T, t, w["near"])) > vdd / 2 for r in rises[1:])


def other_freq(corner, temp, workdir, f_fb):
    """near over 10 ref cycles with fb at f_fb: cycles with near = 1 (isolated chance coincidences
    of a pair inside the window are expected; runs of them are what the logic would take)."""
    vdd = spice.vdd(corner)
    n = 11
    rises = [T0 + k * T for k in range(n)]
    t_end = T0 + n * T
    tf = 1 / f_fb
    fbr = list(T0 - 0.15e-9 + np.arange(0, (t_end - T0) / tf) * tf)
    pts = [(0.0, 0.0)]
    for r in fbr:
        for tt, v in ((r, 0.0), (r + EDGE, vdd), (r + tf / 2, vdd), (r + tf / 2 + EDGE, 0.0)):
            if tt > pts[-1][0]:
                pts.append((tt, v))
    pts.append((t_end, pts[-1][1]))
    pwl = " ".join(f"{a:.6e} {b:.4g}" for a, b in pts)
    spice.run(deck(corner, temp, rises, pwl, t_end), workdir, f"freq{int(f_fb / 1e6)}")
    t, w = load(Path(workdir) / "wave.txt")
    hits = [float(np.interp(r + 0.9 * T, t, w["near"])) > vdd / 2 for r in rises[1:]]
    run, best = 0, 0
    for x in hits:
        run = run + 1 if x else 0
        best = max(best, run)
    return sum(hits), best


def reset_check(corner, temp, workdir):
    """rst_n = 0 from 5.5 to 11.5 ns while ref and fb (100 ps late) keep running, after near has
    been 1: returns the highest up, dn and near and the lowest upb, dnb (in V) over 6-11.5 ns."""
    vdd = spice.vdd(corner)
    n = 6
    rises = [T0 + k * T for k in range(n)]
    t_end = T0 + n * T
    fb = [r + (100e-12 if r > 5e-9 else 0.0) for r in rises]
    rp = f"0 0 1e-9 0 {1e-9 + EDGE:.4e} {vdd} 5.5e-9 {vdd} {5.5e-9 + EDGE:.4e} 0 11.5e-9 0 {11.5e-9 + EDGE:.4e} {vdd}"
    spice.run(deck(corner, temp, rises, pwl_clock(fb, vdd, t_end), t_end, rstn_pwl=rp), workdir, "reset")
    t, w = load(Path(workdir) / "wave.txt")
    m = (t > 6e-9) & (t < 11.5e-9)
    before = float(np.interp(5.4e-9, t, w["near"]))
    return before, {k: (w[k][m].max() if k in ("up", "dn", "near") else w[k][m].min())
                    for k in ("up", "dn", "near", "upb", "dnb")}


def edge(rows, side):
    """Offset at which near flips on one side: midpoint between the last near=1 and the first
    near=0 going outwards from zero (sweep steps set the resolution)."""
    rs = sorted((r for r in rows if (r["off"] >= 0 if side > 0 else r["off"] <= 0)),
                key=lambda r: abs(r["off"]))
    last_in = None
    for r in rs:
        if r["near"]:
            last_in = r["off"]
        elif last_in is not None:
            return 0.5 * (last_in + r["off"])
    return np.nan


def characterise(corner, temp, out):
    wd = Path(out) / f"{corner}_{temp}"
    figs = {}
    # (a) coarse sweep -200..200 ps
    coarse = [x * 1e-12 for x in (-200, -150, -100, -60, -40, -30, -20, -10, 0,
                                   10, 20, 30, 40, 60, 100, 150, 200)]
    rows, _, _ = sweep(corner, temp, coarse, wd / "coarse", "coarse")
    print(f"# {corner} {temp} C: offset_ps  up_ps  dn_ps  net_ps  near")
    for r in rows:
        print(f"#   {r['off']*1e12:7.1f} {r['up']*1e12:7.2f} {r['dn']*1e12:7.2f} "
              f"{(r['up']-r['dn'])*1e12:8.2f}  {int(r['near'])}")
    off = np.array([r["off"] for r in rows])
    net = np.array([r["up"] - r["dn"] for r in rows])
    ok = np.isfinite(net)
    g, c = np.polyfit(off[ok], net[ok], 1)
    figs["net_gain"] = g
    figs["net_zero_ps"] = c * 1e12
    figs["net_dev_ps"] = np.max(np.abs(net[ok] - (g * off[ok] + c))) * 1e12
    small = ok & (np.abs(off) <= 20e-12)
    gs, cs = np.polyfit(off[small], net[small], 1)
    figs["net_gain_small"] = gs
    figs["min_pulse_ps"] = np.nanmin([min(r["up"], r["dn"]) for r in rows]) * 1e12
    # (b), (d) at zero offset
    z = [r for r in rows if abs(r["off"]) < 1e-15][0]
    figs["pulse_up_ps"] = z["up"] * 1e12
    figs["pulse_dn_ps"] = z["dn"] * 1e12
    figs["skew_ps"] = (z["ur"] - z["dr"]) * 1e12
    figs["skew_fall_ps"] = (z["uf"] - z["df"]) * 1e12
    figs["up_upb_ps"] = (z["ur"] - z["ubf"]) * 1e12
    figs["dn_dnb_ps"] = (z["dr"] - z["dbf"]) * 1e12
    figs["delay_ref_up_ps"] = (z["ur"] - z["tref"] - EDGE / 2) * 1e12
    # ref/fb input asymmetry: the offset at which net = 0, from the +-10 ps points
    figs["asym_ps"] = -cs / gs * 1e12
    # (f) switch-gate levels on the zero-offset pulse, against the rails
    vdd = spice.vdd(corner)
    short = 0.0
    for k in ("up", "upb", "dn", "dnb"):
        lo_v, hi_v = z["ext"][k]
        figs[f"gate_{k}_min_v"] = lo_v
        figs[f"gate_{k}_max_v"] = hi_v
        short = max(short, lo_v, vdd - hi_v)
    figs["gate_short_mv"] = short * 1e3
    # (c) near window: fine sweep around both edges, 2 ps steps (edge to +-1 ps)
    e_hi, e_lo = edge(rows, +1), edge(rows, -1)
    fine = []
    for e in (e_lo, e_hi):
        if np.isfinite(e):
            c0 = round(e * 1e12)
            fine += [x * 1e-12 for x in range(c0 - 6, c0 + 7, 2)]
    if fine:
        frows, _, _ = sweep(corner, temp, fine, wd / "fine", "fine")
        frows = frows + [r for r in rows if abs(r["off"]) < 1e-15]
        figs["near_hi_ps"] = edge(frows, +1) * 1e12
        figs["near_lo_ps"] = edge(frows, -1) * 1e12
    else:
        figs["near_hi_ps"] = figs["near_lo_ps"] = np.nan
    figs["near_centre_ps"] = 0.5 * (figs["near_hi_ps"] + figs["near_lo_ps"])
    # (e) power
    figs["power_uw"] = power(corner, temp, wd / "power") * 1e6
    # rst_n = 0 holds up = dn = 0 and near = 0
    before, held = reset_check(corner, temp, wd / "reset")
    figs["reset_near_before_v"] = before
    for k, v in held.items():
        figs[f"reset_{k}_{'max' if k in ('up', 'dn', 'near') else 'min'}_v"] = v
    # near with fb missing and fb at other frequencies
    figs["near_stuck_low"] = missing_fb(corner, temp, wd / "stuck0", 0)
    figs["near_stuck_high"] = missing_fb(corner, temp, wd / "stuck1", 1)
    for f in (300e6, 490e6, 850e6):
        hits, run = other_freq(corner, temp, wd / f"f{int(f/1e6)}", f)
        figs[f"near_f{int(f/1e6)}_hits"] = hits
        figs[f"near_f{int(f/1e6)}_run"] = run
    return figs


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawTextHelpFormatter)
    ap.add_argument("--corner", default="all")
    ap.add_argument("--temp", type=float, default=None)
    ap.add_argument("--out", default=str(spice.RUNS / "pfd" / "char"))
    ap.add_argument("--wire-pump", type=float, default=None, help="the pump's wire factor (1 drawn, 2 doubled)")
    a = ap.parse_args()
    if a.wire_pump is not None:
        HDR_PARAMS["wire_pump"] = a.wire_pump
    cs = DEFAULT_CORNERS if a.corner == "all" else {a.corner: DEFAULT_CORNERS[a.corner]}
    for c, tdef in cs.items():
        temp = tdef if a.temp is None else a.temp
        figs = characterise(c, temp, a.out)
        tag = f"{c}_{int(temp)}".replace("-", "m")
        for k, v in figs.items():
            print(f"{tag}_{k} = {v:.4g}")


if __name__ == "__main__":
    try:
        main()
    except spice.SimError as e:
        print(f"simulation failed: {e}", file=sys.stderr)
        sys.exit(1)
