"""Supply bench `supply`: clk_out's peak-to-peak jitter for 10 mV of 50 MHz ripple on vdd.

The ripple: vdd = VDD + 10 mV sin(2 pi 50 MHz t), 10 mV of amplitude (20 mV peak to peak), on the
supply of every block; vss, the 10 uA reference (an ideal source) and the control pins (ideal
sources at the steady vdd) do not ripple.

Form: the transistor ring-to-buffer path with the loop's rejection from the model (the issue's
second form), chosen by cost. The closed loop on transistors costs about 7 s a simulated ns at
3 ps (the loop bench's locked run at tt: 591 s for about 85 ns, a design run of this session), and
its answer to the ripple's onset decays with the loop's slowest root, a time constant of about
80-110 ns at ss (the DR-5 analysis of the design notes): two time constants and two ripple periods
read are 200-260 ns, 23-30 minutes a corner, against about 6 minutes a corner that the CI budget
gives this bench. So:

 1. Lock point (ripple off): the loop bench's search, wholeloop.lock_point from the corner's
    guess (wholeloop.LOCK_GUESS, checked by the search, which falls back to its band runs), on
    the top level of the locked run as an oscillator (wholeloop.Oscillator: bias, v2i, ring, ls,
    div and buf on transistors with the top level's wires, the PFD held in reset as its gate load,
    vctrl forced from vss by a source) with the pump left out (CP_STUB: only a diode at ncp as the
    bias block's load, as the vco and ringstep benches stand it in). The divider's delay (ck edge to fb edge) is read on the bracketing run
    (wholeloop.div_delay).
 2. The ripple run: the same deck, vctrl held at vlock from vss, the ripple on vdd from t = 0;
    edges read over whole ripple periods from T_READ on (12 ns: the ring's start after its kick,
    see T_READ); a run that stops on "timestep too small" runs again at a smaller step
    (DT_RETRY). Rising edges of the ring (outp - outn through 0), of ck (ring and level shifter:
    the phase the loop controls), of fb and of clk_out (after the buffer into the serializer's
    20 fF).
 3. Each edge train is fitted, least squares, by a line (the mean period: an ideal clock of the
    same mean period) plus HARMONICS harmonics of 50 MHz: the time error's periodic part, as a
    phasor each harmonic. The fit is made over window A (one ripple period from T_READ) and B
    (one period from T_READ + half a period); the bench fails unless their fundamentals agree
    within SETTLED_REL (of B's) or SETTLED_ABS. B gives the figures.
    x_ck:  the time error of ck (in the loop), from the open path
    d_div: the divider's delay, fb edge less the ck edge that made it (in the loop's feedback)
    d_buf: the buffer's delay, clk_out edge less the ck edge that made it (outside the loop)
 4. The loop, from the model: L(s) = model.linear.open_loop with what this bench measures itself:
    Kvco at the lock point, Icp at vlock, R, C1, C2 (benches/params.py measure_lf), Tref/2, the
    divider's delay (step 1), the V-to-I pole at the lock band and vlock (wholeloop.v2i_pole,
    benches/vco.py's AC deck) and the ring's own pole and right-half-plane zero there
    (benches/ringstep.py's 5 mV step, read 12 ns as the step bench reads it, wholeloop's
    ring_response), so L is the model bench's L at this lock point. Kvco: that step's final change
    of frequency over 5 mV (ringstep's deck: bias, v2i, ring and ls with the top level's wires on
    ictl, outp and outn). Icp: (Iup + Idn)/2 of benches/pump.py's two bias + cp pairs at an
    operating point with the output held at vlock, at the trim code the logic sets for the lock
    band (the logic's reset trim table, rtl/petring_regs.sv, DR-1).
    Each harmonic h of clk_out's time error in the closed loop:
        Y_h = X_ck,h / (1 + L_h) - D_div,h L_h / (1 + L_h) + D_buf,h,   L_h = L(j 2 pi h 50 MHz)
    (a time error of ck is corrected by the loop as any oscillator error; a late fb edge moves ck
    earlier through the closed loop; the buffer adds its own after the loop). jitter_pp_ps is the
    peak to peak of sum_h Re(Y_h e^(j h w t)) over one ripple period.
Not in this bench: the ripple's path through the PFD, the pump and the bias into vctrl (vctrl is
held by an ideal source here), and the reference's own jitter.

Prints jitter_pp_ps (one line, `name = value`); every other line is `name: value`: the form, the
ripple, the lock point, the loop (Kvco, Icp, R, C1, C2, fc and phase margin of the same L,
|1/(1+L)| at 50 MHz), the open path's peak to peak at ck and at clk_out (read straight from the
edges, and from the harmonics), the parts (in the loop, through the loop, divider, buffer), the
fit's residual and the run times.
Run by hand: python3 benches/supply.py --corner ss [--workdir D] [--dt 1e-12]
"""
from __future__ import annotations

import argparse
import cmath
import math
import os
import sys
import time
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))
import measure  # noqa: E402
import spice  # noqa: E402
import wholeloop  # noqa: E402

RIPPLE_V = 10e-3          # V, amplitude of the ripple (20 mV peak to peak)
F_RIPPLE = 50e6           # Hz
T_RIPPLE = 1 / F_RIPPLE
RIPPLE_TOL = 0.02         # the ripple read on vdd must be within 2 % of RIPPLE_V (a check of the deck)
# s, the ripple run's edges are read from here. The ring's start after its kick settles with a time
# constant of about 2 ns at ss: in the first ss run (8 ns) the fundamental read from 8 ns differed
# from the one read from 18 ns by 0.19 % (0.1 ps of 56 ps), from 11 ns by 0.04 %, from 13 ns by
# 0.01 %; this offset does not shrink with the ripple's response, so 12 ns
T_READ = 12e-9
HARMONICS = 3             # harmonics of 50 MHz fitted to each edge train
F_TOL = 1e-3              # the ripple run's mean ck frequency must be within 0.1 % of 4.0 GHz
# the fundamental of x_ck read over window A and over window B (half a ripple period later) must
# agree within this share of B's, or within SETTLED_ABS: else the run is not settled
SETTLED_REL = 0.05
SETTLED_ABS = 0.03e-12
MAX_DELAY = 0.2e-9        # s, a clk_out or fb edge pairs with the last ck edge at most this before it
CPU_S = wholeloop.CPU_S      # s of CPU a run, the whole-loop decks' fail-safe (the ripple run takes about 100 s)
# The ripple run's time step against wholeloop.DT: at ff (2 ps) the first ripple run stopped on
# "timestep too small" at 10.7 ns (node clk_out; the oscillator runs of the same deck ran), and on the
# band plan of 85 uA steps the tt run stopped at 22.5 ns at 3 ps (sign-off run of 372eafc, where both
# ran again at 0.8 times the step, and the sign-off voided the two runs for the first run's ngspice
# error). The ripple run starts at 0.8 times the step; a stop is run again at the next, smaller step
# (and the sign-off then voids the run)
DT_RETRY = (0.8, 0.6)
# The pump is out of the ring path's deck: vctrl is held by a source, so only its diode at ncp is
# kept, as the bias block's load (as benches/vco.py and benches/ringstep.py stand it in). Its 258
# transistors were about two fifths of the deck's (the PFD is wholeloop's stub already): without
# them the ripple run took 3.3 s a simulated ns at tt instead of 5.2, and the lock point moved by
# 1 uV (design runs on the cells of commit 80efd26).
CP_STUB = """.subckt cp up upb dn dnb ncp pre pump_en vmid out vdd vss
* bench stub (benches/supply.py): the pump left out, vctrl held by a source; its diode at ncp stays
npcp ncp ncp vdd vdd pmos_lvt l=40n nfin=8 m=2
.ends cp
"""
RING_DV_MV = 5            # mV, benches/ringstep.py's step (ringstep.DV), named in the output
RING_T_RESP = 12e-9       # s, the ring's step response is read this long (wholeloop.ring_response)


def info(text):
    """A plain line for the log (never `name = number`, which signoff would judge)."""
    print(text.replace(" = ", ": "), flush=True)


# ---- the jitter measure: edges against an ideal clock of the same mean period ----

def _design(t, k, f, harmonics, linear=True):
    cols = [np.ones_like(t)]
    if linear:
        cols.append(k.astype(float))
    w = 2 * np.pi * f
    for h in range(1, harmonics + 1):
        cols += [np.cos(h * w * t), np.sin(h * w * t)]
    return np.column_stack(cols)


def fit_edges(edges, t0, t1, f=F_RIPPLE, harmonics=HARMONICS):
    """Rising-edge times inside [t0, t1): a line in the edge count (the ideal clock of the same
    mean period) plus `harmonics` harmonics of f in time. Returns dict(period_s, phasors (complex,
    harmonic h at index h - 1: the time error's part Re(X_h e^(j h 2 pi f t))), resid_rms_s,
    resid_pp_s, raw_pp_s (peak to peak of the edges less the line alone), n)."""
    e = np.asarray(edges, float)
    e = e[(e >= t0) & (e < t1)]
    if len(e) < 4 * harmonics + 4:
        raise ValueError(f"supply: {len(e)} edges in {t0 * 1e9:.2f}-{t1 * 1e9:.2f} ns, too few to fit")
    k = np.arange(len(e))
    a = _design(e, k, f, harmonics)
    c, *_ = np.linalg.lstsq(a, e - e[0], rcond=None)
    resid = e - e[0] - a @ c
    # the edges less the ideal clock (the fit's line: its mean period and phase): the periodic
    # part and the residual, read straight from the edges
    raw = e - e[0] - (c[0] + c[1] * k)
    per = c[1]
    ph = np.array([c[2 + 2 * i] - 1j * c[3 + 2 * i] for i in range(harmonics)])
    return dict(period_s=float(per), phasors=ph, resid_rms_s=float(np.sqrt(np.mean(resid ** 2))),
                resid_pp_s=float(np.ptp(resid)), raw_pp_s=float(np.ptp(raw)), n=len(e))


def pair_delays(src, dst, max_delay=MAX_DELAY):
    """For each edge of dst, the time since the last edge of src before it (within max_delay):
    (dst times, delays). Raises when an edge has no such src edge."""
    src = np.asarray(src, float)
    dst = np.asarray(dst, float)
    j = np.searchsorted(src, dst) - 1
    if (j < 0).any():
        raise ValueError("supply: an edge before the first edge it could come from")
    d = dst - src[j]
    if (d > max_delay).any() or (d <= 0).any():
        raise ValueError(f"supply: an edge {d.max() * 1e12:.1f} ps after its source edge "
                         f"(limit {max_delay * 1e12:.0f} ps)")
    return dst, d


def fit_periodic(times, delays, t0, t1, f=F_RIPPLE, harmonics=HARMONICS):
    """A quantity sampled at `times` (a delay, the supply): its mean plus `harmonics` harmonics of
    f, least squares over [t0, t1).
    Returns dict(mean_s, phasors, resid_rms_s, n)."""
    t = np.asarray(times, float)
    d = np.asarray(delays, float)
    m = (t >= t0) & (t < t1)
    t, d = t[m], d[m]
    if len(t) < 2 * harmonics + 2:
        raise ValueError(f"supply: {len(t)} delays in {t0 * 1e9:.2f}-{t1 * 1e9:.2f} ns, too few to fit")
    a = _design(t, np.arange(len(t)), f, harmonics, linear=False)
    c, *_ = np.linalg.lstsq(a, d, rcond=None)
    resid = d - a @ c
    ph = np.array([c[1 + 2 * i] - 1j * c[2 + 2 * i] for i in range(harmonics)])
    return dict(mean_s=float(c[0]), phasors=ph, resid_rms_s=float(np.sqrt(np.mean(resid ** 2))), n=len(t))


def waveform(phasors, f=F_RIPPLE, points=4000):
    """One period of sum_h Re(X_h e^(j h 2 pi f t)), on `points` points."""
    t = np.arange(points) / (points * f)
    w = 2 * np.pi * f
    return sum(np.real(x * np.exp(1j * (h + 1) * w * t)) for h, x in enumerate(phasors))


def pp(phasors, f=F_RIPPLE):
    return float(np.ptp(waveform(phasors, f)))


def closed_loop(x_ck, d_div, d_buf, loop_h):
    """clk_out's time error in the closed loop, harmonic by harmonic (see the header):
    Y = X_ck / (1 + L) - D_div L / (1 + L) + D_buf, each an array over the harmonics."""
    lh = np.asarray(loop_h, complex)
    return np.asarray(x_ck) / (1 + lh) - np.asarray(d_div) * lh / (1 + lh) + np.asarray(d_buf)


# ---- the transistor runs ----

def ring_response(hdr, cells, vdd, band, vlock, f_v2i, wd, fit=True):
    """The ring's pole, right-half-plane zero and gain at band and vlock: benches/ringstep.py's
    5 mV step of vctrl, read 12 ns after the step as benches/wholeloop.py's step bench reads it
    (wholeloop.ring_response). Kvco is the step's final change of frequency over the step.
    fit=False (design runs by hand, --no-ring-fit): when ringstep's fit fails, Kvco is the mean
    change over its final window and the ring's pole and zero are left out of L (infinite)."""
    import ringstep
    if abs(ringstep.DV - RING_DV_MV * 1e-3) > 1e-9:
        raise RuntimeError(f"supply: benches/ringstep.py steps {ringstep.DV * 1e3:g} mV, not {RING_DV_MV} mV")
    try:
        r = ringstep.measure_ring(hdr, cells, vdd, band, vlock, Path(wd) / "ring", v2i_pole_hz=f_v2i,
                                  t_resp=RING_T_RESP)
    except RuntimeError as e:
        resp = Path(wd) / "ring" / "step" / "response.txt"
        if fit or not resp.exists():
            raise
        d = np.loadtxt(resp)
        fin = d[:, 0] > RING_T_RESP - ringstep.FINAL_WINDOW
        return dict(pole_hz=math.inf, zero_hz=math.inf, rms=math.nan,
                    kvco=float(np.mean(d[fin, 1])) / (RING_DV_MV * 1e-3), failed=str(e))
    return dict(pole_hz=float(r["pole_hz"]), zero_hz=float(r["zero_hz"]), rms=float(r["rms"]),
                kvco=float(r["final_hz"]) / (RING_DV_MV * 1e-3))


def icp_deck(hdr, cells, vdd, vout, code):
    """benches/pump.py's two bias + cp pairs (UP alone; UP and DN) at one operating point, the
    output held at vout, the trim code `code` on the icp pins."""
    import params
    import pump
    pair = pump.pair()
    bits = " ".join("hi" if (code >> i) & 1 else "0" for i in range(4))
    for n in (1, 2):
        old = f"xb{n} iref{n} hi 0 0 0 hi ncp{n}"
        if old not in pair:
            raise RuntimeError(f"supply: benches/pump.py's pair() has no line '{old}'")
        pair = pair.replace(old, f"xb{n} iref{n} hi {bits} ncp{n}")
    return hdr + cells + f"""
* ---- Icp at the lock point: bias + cp pairs, out held at vlock, trim code {code} ----
{params.CODE_OPTIONS}vdd vdd 0 {vdd}
vss vss 0 0
vhi hi 0 {vdd}
vsw sw 0 {vout:.6f}
{pair}.control
op
let iup_a = i(vo1)
let net_a = i(vo2)
print iup_a net_a
.endc
.end
"""


def measure_icp(hdr, cells, vdd, vlock, code, wd):
    log = spice.run(icp_deck(hdr, cells, vdd, vlock, code), wd, "icp", cpu_s=CPU_S)
    fig = spice.figures(log)
    if "iup_a" not in fig or "net_a" not in fig:
        raise RuntimeError("supply: the pump's operating point printed no current")
    iup = fig["iup_a"]
    idn = iup - fig["net_a"]
    design = 2.5e-6 * 10 / 3 * (16 + code)        # benches/params.py's ICP_UNIT x (16 + code)
    for name, i in (("Iup", iup), ("Idn", idn)):
        if not 0.25 * design < i < 4 * design:
            raise RuntimeError(f"supply: {name} {i * 1e6:.2f} uA at code {code}, not within 0.25-4 x "
                               f"{design * 1e6:.1f} uA: a false operating point")
    return 0.5 * (iup + idn), iup, idn


def ripple_run(osc, band, vlock, t_end, wd):
    """The oscillator deck with vctrl held at vlock from vss and the ripple on vdd; waveforms and
    the time step used. A run that stops on "timestep too small" is run again with the next,
    smaller step of DT_RETRY (a smaller step only adds accuracy); any other failure raises."""
    for k, scale in enumerate(DT_RETRY):
        dt = osc.dt * scale
        try:
            return _ripple_run(osc, band, vlock, t_end, wd / f"ripple{k}" if k else wd / "ripple", dt), dt
        except spice.SimError as e:
            if "timestep too small" not in str(e).lower() or k == len(DT_RETRY) - 1:
                raise
            # ngspice's lines stay in the run's log (signoff voids a run whose output holds them)
            print(f"supply: the ripple run at a {dt * 1e12:.2f} ps step stopped on its time step; "
                  f"again at {osc.dt * DT_RETRY[k + 1] * 1e12:.2f} ps", file=sys.stderr)


def _ripple_run(osc, band, vlock, t_end, rd, dt):
    vdd = osc.vdd
    lines = wholeloop.controls(vdd, band, rst_n="vrst rst_n 0 0", pump_en=0, ref="vref ref 0 0",
                               vctrl=f"vforce vctrl 0 {vlock:.6f}")
    old = f"vsup vdd 0 {vdd}"
    if lines.count(old) != 1:
        raise RuntimeError(f"supply: benches/wholeloop.py's controls() has no line '{old}'")
    lines = [f"vsup vdd 0 sin({vdd} {RIPPLE_V:g} {F_RIPPLE:g})" if ln == old else ln for ln in lines]
    saves = ["v(vdd)", "v(xtop.outp)", "v(xtop.outn)", "v(xtop.ck)", "v(fb)", "v(clk_out)"]
    d = wholeloop.deck(osc.hdr, osc.cells, lines, wholeloop.ring_kick(vdd), t_end, saves, dt)
    spice.run(d, rd, "ripple", cpu_s=CPU_S)
    w = np.loadtxt(rd / "out.txt")
    if w[-1, 0] < t_end * (1 - 1e-6):
        raise RuntimeError(f"supply: the ripple run stopped at {w[-1, 0] * 1e9:.3f} ns of {t_end * 1e9:.3f}")
    return dict(t=w[:, 0], vdd=w[:, 1], ring=w[:, 2] - w[:, 3], ck=w[:, 4], fb=w[:, 5], clk=w[:, 6])


def main():
    global CPU_S
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    ap.add_argument("--workdir", default=None)
    ap.add_argument("--dt", type=float, default=None, help="tmax of every transient (s); default "
                    "wholeloop.DT of the corner")
    ap.add_argument("--no-ring-fit", action="store_true", help="design runs only: when "
                    "benches/ringstep.py's fit fails, leave the ring's pole and zero out of L (said "
                    "in the output)")
    ap.add_argument("--cpu", type=float, default=CPU_S, help="CPU fail-safe of a run (s)")
    a = ap.parse_args()
    CPU_S = a.cpu
    corner = a.corner
    wd = Path(os.environ.get("SIGNOFF_DIR") or a.workdir or f"{spice.RUNS}/supply/{corner}")
    wd.mkdir(parents=True, exist_ok=True)
    dt = a.dt if a.dt is not None else wholeloop.DT.get(corner, wholeloop.DT_OTHER)
    hdr, cells, vdd = spice.header(corner), spice.cells(), spice.vdd(corner)
    times = {}
    t0 = time.time()

    # 1. the lock point, ripple off: the loop bench's search (wholeloop.lock_point)
    osc = wholeloop.Oscillator(hdr, cells, vdd, wd, dt)
    osc.cells = spice.replace_subckts(cells, {**wholeloop.STUBS, "cp": CP_STUB})
    if osc.cells.count(".subckt cp ") != 1 or "bench stub (benches/supply.py)" not in osc.cells:
        raise RuntimeError("supply: the pump's stub did not replace the cp subcircuit")
    lp = wholeloop.lock_point(osc, corner, band_run=False)
    wholeloop.write_lock_point(wd, lp, osc, time.time() - t0)
    band, vlock = lp["band"], lp["vlock"]
    div_delay = wholeloop.div_delay(lp["ck_edges"], lp["fb_edges"])
    times["lock point"] = time.time() - t0

    # 4. (before the long run: quick) the loop's parts measured here
    import params
    t1 = time.time()
    code = spice.trim_table()[band]               # the logic's reset trim table (DR-1)
    icp, iup, idn = measure_icp(hdr, cells, vdd, vlock, code, wd / "icp")
    lf = params.measure_lf(hdr, cells, wd / "lf")[0]
    f_v2i = wholeloop.v2i_pole(hdr, cells, vdd, band, vlock, wd)
    ring = ring_response(hdr, cells, vdd, band, vlock, f_v2i, wd, fit=not a.no_ring_fit)
    kvco = ring["kvco"]
    times["Icp, filter, V-to-I pole, ring response and gain"] = time.time() - t1

    # 2. the ripple run
    t2 = time.time()
    t_end = T_READ + 1.5 * T_RIPPLE + 20e-12
    w, dt_rip = ripple_run(osc, band, vlock, t_end, wd)
    times["ripple run"] = time.time() - t2

    # the ripple as it reached vdd
    # (a least-squares fit with its mean: measure.tone_amplitude's projection leaks the 0.7 V mean
    # into the tone where a window's ends fall between samples, +2 % here)
    amp = abs(fit_periodic(w["t"], w["vdd"], T_READ, T_READ + T_RIPPLE)["phasors"][0])
    if abs(amp / RIPPLE_V - 1) > RIPPLE_TOL:
        raise RuntimeError(f"supply: the ripple on vdd reads {amp * 1e3:.3f} mV, not {RIPPLE_V * 1e3:g} mV")

    # 3. edges and fits over windows A and B
    lvl = vdd / 2
    e_ring = measure.crossings(w["t"], w["ring"], 0.0)
    e_ck = measure.crossings(w["t"], w["ck"], lvl)
    e_fb = measure.crossings(w["t"], w["fb"], lvl)
    e_clk = measure.crossings(w["t"], w["clk"], lvl)
    wa = (T_READ, T_READ + T_RIPPLE)
    wb = (T_READ + 0.5 * T_RIPPLE, T_READ + 1.5 * T_RIPPLE)
    ck_a, ck_b = fit_edges(e_ck, *wa), fit_edges(e_ck, *wb)
    ring_b = fit_edges(e_ring, *wb)
    clk_b = fit_edges(e_clk, *wb)
    xa, xb = ck_a["phasors"][0], ck_b["phasors"][0]
    if abs(xa - xb) > max(SETTLED_REL * abs(xb), SETTLED_ABS):
        raise RuntimeError(f"supply: ck's 50 MHz time error reads {abs(xa) * 1e12:.3f} ps at "
                           f"{math.degrees(cmath.phase(xa)):.1f} deg over {wa[0] * 1e9:.0f}-{wa[1] * 1e9:.0f} ns "
                           f"and {abs(xb) * 1e12:.3f} ps at {math.degrees(cmath.phase(xb)):.1f} deg over "
                           f"{wb[0] * 1e9:.0f}-{wb[1] * 1e9:.0f} ns: not settled")
    f_ck = 1 / ck_b["period_s"]
    if abs(f_ck / wholeloop.F_TARGET - 1) > F_TOL:
        raise RuntimeError(f"supply: ck runs at {f_ck / 1e9:.5f} GHz with the ripple at vlock, more than "
                           f"{F_TOL * 100:g} % from 4.0 GHz")
    tb, db = pair_delays(e_ck, e_clk)
    buf = fit_periodic(tb, db, *wb)
    tf, df = pair_delays(e_ck, e_fb)
    div = fit_periodic(tf, df, *wb)

    # the loop at 50 MHz and its harmonics
    from model import linear
    tref = 1 / wholeloop.FREF
    largs = (icp, kvco, wholeloop.NDIV, lf["r_ohm"], lf["c1_f"], lf["c2_f"], tref,
             div_delay, f_v2i, ring["pole_hz"], ring["zero_hz"])
    lh = np.array([linear.open_loop(2j * math.pi * h * F_RIPPLE, *largs) for h in range(1, HARMONICS + 1)])
    fc, pm = linear.fc_pm(*largs)
    y = closed_loop(ck_b["phasors"], div["phasors"], buf["phasors"], lh)
    jitter = pp(y)
    in_loop = ck_b["phasors"] / (1 + lh)
    div_part = -div["phasors"] * lh / (1 + lh)
    times["total"] = time.time() - t0

    info(f"form: transistor ring-to-buffer path (bias, v2i, ring, ls, div, buf and the top level's "
         f"wires; PFD held in reset, pump left out, vctrl held from vss), the loop's rejection from "
         f"model.linear.open_loop on figures measured in this bench")
    info(f"ripple: {RIPPLE_V * 1e3:g} mV amplitude ({2 * RIPPLE_V * 1e3:g} mV peak to peak) at "
         f"{F_RIPPLE / 1e6:g} MHz on vdd ({vdd} V), read on vdd as {amp * 1e3:.3f} mV")
    (lv, fs) = lp["bracket"]
    info(f"lock point: band {band}, vctrl {vlock:.6f} V (bracket {lv[0]:.6f}/{lv[1]:.6f} V: "
         f"{fs[0] / 1e9:.6f}/{fs[1] / 1e9:.6f} GHz, {osc.n} oscillator runs); Kvco {kvco / 1e9:.4f} GHz/V "
         f"(the ring step's final change over {RING_DV_MV:g} mV); with the ripple ck runs at "
         f"{f_ck / 1e9:.5f} GHz")
    info(f"loop: Icp {icp * 1e6:.2f} uA at trim code {code} (Iup {iup * 1e6:.2f}, Idn {idn * 1e6:.2f} uA "
         f"at vlock), R {lf['r_ohm']:.1f} ohm, C1 {lf['c1_f'] * 1e12:.3f} pF, C2 {lf['c2_f'] * 1e12:.4f} pF, "
         f"Tref/2 {tref / 2 * 1e9:g} ns, divider delay {div_delay * 1e12:.2f} ps, V-to-I pole "
         f"{f_v2i / 1e6:.1f} MHz, "
         + (f"the ring's pole {ring['pole_hz'] / 1e6:.1f} MHz and zero {ring['zero_hz'] / 1e6:.1f} MHz"
            if "failed" not in ring else
            f"the ring's pole and zero NOT in L (--no-ring-fit; ringstep: {ring['failed']})")
         + f"; fc {fc / 1e6:.2f} MHz, phase "
         f"margin {pm:.1f} deg")
    info(f"rejection at 50 MHz: |1/(1+L)| {abs(1 / (1 + lh[0])):.4f} (|L| {abs(lh[0]):.4f} at "
         f"{math.degrees(cmath.phase(lh[0])):.1f} deg); at 100, 150 MHz "
         + ", ".join(f"{abs(1 / (1 + x)):.4f}" for x in lh[1:]))
    info(f"open path, ring (outp - outn): {pp(ring_b['phasors']) * 1e12:.3f} ps pp "
         f"(fundamental {abs(ring_b['phasors'][0]) * 1e12:.3f} ps amplitude)")
    info(f"open path, ck (in the loop): {pp(ck_b['phasors']) * 1e12:.3f} ps pp from the harmonics, "
         f"{ck_b['raw_pp_s'] * 1e12:.3f} ps pp straight from the edges; fundamental "
         f"{abs(xb) * 1e12:.3f} ps (window A {abs(xa) * 1e12:.3f} ps)")
    info(f"open path, clk_out: {pp(clk_b['phasors']) * 1e12:.3f} ps pp from the harmonics, "
         f"{clk_b['raw_pp_s'] * 1e12:.3f} ps pp straight from the edges")
    info(f"part in the loop, through 1/(1+L): {pp(in_loop) * 1e12:.3f} ps pp")
    info(f"divider's part, through -L/(1+L): {pp(div_part) * 1e12:.3f} ps pp (its delay "
         f"{div['mean_s'] * 1e12:.2f} ps, moving {pp(div['phasors']) * 1e12:.3f} ps pp)")
    info(f"buffer's part (ck to clk_out, outside the loop): {pp(buf['phasors']) * 1e12:.3f} ps pp "
         f"(its delay {buf['mean_s'] * 1e12:.2f} ps)")
    info(f"fit residual rms: ck {ck_b['resid_rms_s'] * 1e15:.1f} fs, clk_out {clk_b['resid_rms_s'] * 1e15:.1f} fs, "
         f"buffer delay {buf['resid_rms_s'] * 1e15:.1f} fs, over {ck_b['n']} ck edges; time step "
         f"{dt_rip:.2e} s (lock point {dt:.2e} s), reltol {wholeloop.RELTOL:g}")
    info("run time: " + ", ".join(f"{k} {v:.0f} s" for k, v in times.items())
         + f" ({osc.n} oscillator runs)")
    with open(wd / "supply_summary.txt", "w") as fh:
        fh.write(f"{corner}: jitter_pp_ps {jitter * 1e12:.4f}\n")
        np.savetxt(fh, np.column_stack([np.arange(1, HARMONICS + 1), np.abs(ck_b['phasors']) * 1e12,
                                        np.abs(div['phasors']) * 1e12, np.abs(buf['phasors']) * 1e12,
                                        np.abs(1 / (1 + lh))]),
                   header="harmonic |x_ck|_ps |d_div|_ps |d_buf|_ps |1/(1+L)|", fmt="%.5f")
    print(f"jitter_pp_ps = {jitter * 1e12:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, RuntimeError, ValueError, OSError) as e:
        print(f"supply: {e}", file=sys.stderr)
        sys.exit(1)
