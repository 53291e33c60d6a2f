"""Whole-loop benches `loop` and `step`: the transistor deck of spice/petring.sp at divide-by-8, 4.0 GHz.

benches/pll.py calls run_loop(corner, wd) and run_step(corner, wd). Every run is one ngspice process
of the whole top level (every block from spice.cells(), the header from spice.header()), one thread.

The lock point and the model's parameters, made once a corner for the two benches of one sign-off
run (shared_lock(): the first bench to reach them makes them in its own folder, the other waits
on a lock file and reads them; a bench run alone makes its own):
  Oscillator runs of the top level with vctrl forced by a source, no reference, the pump off
  (pump_en = 0) and the PFD replaced by a stub that keeps its gate load on ref and fb: everything
  else is the transistor netlist of the locked run. Each run holds vctrl on a few plateaus and reads
  the ck frequency on each by least-squares lines through its rising and its falling edges, on a
  settled window only: the first plateau from T_SETTLE on (the ring settles after its kick with a
  time constant of about 2 ns at ss, FC-1), a later one from PLATEAU_SETTLE after its vctrl step.
  The window's two halves must agree within SETTLED_PPM or the bench fails.
  1. Band: the corner's first guess (LOCK_GUESS) at vctrl 0.35 V; the band nearest 4.0 GHz at
     0.35 V is taken (at most MAX_BAND_RUNS runs). The `loop` and `step` benches always make the
     band run: its 0.35 V point gives the model's gain (kvco_local). The DR-5 run skips it and
     starts at step 2 in the guessed band; when the first bracketing run's frequency lies more than
     half a band step from 4.0 GHz the guess was wrong and the search starts again here.
  2. Bracket: plateaus at the estimate -0.1 mV and +0.1 mV; the first estimate is the guessed
     vlock (LOCK_GUESS) in the guessed band, else from the band run and K_EST; each later one a
     secant through the two points nearest 4.0 GHz that lie at least 0.5 mV apart (K_EST from
     the nearest point while there is no such pair). No run is made twice: an estimate within
     0.1 mV of an earlier run's centre moves past it (untried()). Done when the two plateaus
     bracket 4.0 GHz (at most MAX_BRACKET_RUNS runs); vlock is linear inside that bracket. (A
     plateau after a vctrl step of 25 mV was still moving after 2 ns: steps between bracket
     plateaus are 0.2 mV only.) The guesses only choose where the search looks first; the search checks each one,
     and finds the lock point without them, in more runs.
The locked run (`loop`):
  The same deck with the PFD and the pump, C1 and C2 started at vlock by .ic, the PFD held in reset
  until 1 ns before the first reference edge, which is placed START_ERR (10 ps) before the feedback
  edge that the bracketing run gave at that time: feedback late by 10 ps (FC-1). LOOP_CYCLES
  reference cycles (by corner), a length chosen on a longer recorded run (design notes, "Whole loop and
  benches") so that the last 10 cycles' mean is the settled error. Every reference edge given to
  the deck must be read and paired (a missing one fails, measure.pair_edges). The bench fails
  unless the phase error's distance from its settled value (the mean of cycles 31-40) has fallen
  below half its distance at the start by cycles 9-11 (their mean), the first cycle moves the
  error towards the settled value (CL-7), and every feedback period holds N ck periods; the
  measured start must lie within START_TOL of 10 ps.
  Prints spe_ps (|mean fb - ref| over the last 10 cycles), spe_drift_ps (|mean 21-30 - mean
  31-40|, the specification's windows (DR-5), and the move between the two last 10-cycle windows),
  power_mw (supply power over the last 10 cycles, the 20 fF clock load included) and
  small_step_error_pct: the model (model/step.py) on the parameters step_params() measures here,
  as the step bench does, started the same distance from its settled error as the transistor run
  (that run's start less its last 10 cycles' mean), the worst difference of the two over the
  first 40 cycles, each from its own mean over cycles 31-40, in % of that start (small_step()).
  Writes lock_trace.csv (cycle, time, phase error, vctrl), vctrl_trace.txt for benches/plots.py
  lock, step_params.json and small_step_compare.csv.
The step run (`step`):
  The same deck started in lock (the first STEP_PRE reference edges on the feedback edges), then
  every later reference edge delayed by 100 ps: the reference late, fb leads (phase error -100 ps
  at the step), 40 cycles from the step. The model (model/step.py) runs on a reduced parameter set
  measured here at the corner: the lock band as a straight line through the lock point with the
  gain of the search points within K_SPAN of it (one more oscillator run when they span under
  K_MIN_SPAN), the pump table over 0.15-0.55 V (benches/pump.py's bias + cp pairs on the model
  bench's sweep path, benches/params.py), R, C1, C2 as ngspice sets them, the PFD's coincident
  reset pulse (benches/pfd_char.py, zero offset, with the model bench's lead), the divider delay
  (ck edge to fb edge in the bracketing run) and the V-to-I pole at the lock band and vlock
  (benches/vco.py's AC deck), and the ring's own pole and right-half-plane zero there
  (benches/ringstep.py, as the model bench measures them). error_pct = max over the 40 cycles of
  |model - transistors| / 100 ps * 100, each side taken relative to its own error before the step.

Time step: DT (tmax of every transient) and RELTOL, chosen by the recorded check of the design
notes ("Whole loop and benches": SPE and the step trace at 1 ps and reltol 1e-4 against 3 ps and
reltol 1e-3, tt). A run that stops on ngspice's time step is made again at 0.75 times the step;
after an oscillator run needed that, every later run of the bench is made at the finer step and the
lock-point search drops the points of the coarser one (MAX_STEP_CHANGES). Each ngspice run has a
CPU-time fail-safe (CPU_S): a run stopped there fails the bench.

The DR-6 run (`dr6`, `make dr6`; design review DR-6): the lock point as above, the model's
  parameters as the step bench measures them but with the pump table 0 to vdd and the lock band's
  row of the model bench's oscillator table (0 to vdd, scaled by one factor to 4.0 GHz at vlock),
  since vctrl swings far from lock; the model's settling from fb 1 ns late (within 10 ps of its
  static error) times 1.5 sets the run's length in cycles; then the whole loop from the lock point
  with fb 1 ns late (the PFD released halfway between fb's edge before the first reference edge and
  that edge) against the model started at the same first error. Prints the worst |model -
  transistors| over the run, and the cycle from which each stays within 10 ps of its mean over the
  last 10 cycles; no limit is judged (the design review asks for the comparison).

By hand: python3 benches/wholeloop.py loop|step|dr6 --corner tt [--workdir D] [--dt 1e-12]
[--reltol 1e-4] [--cpu S] [--c1-offset-mv 0 2 -2] [--cycles N]
(default run folder: build/runs/<bench>/<corner> in the clone; --cycles sets the locked run's
length for a design run of it)
(--c1-offset-mv starts C1 that far off the lock point; with several values, one search and a
locked run for each: the design review's DR-5 run at ss, `make dr5`, in which spe_ps must move by
under 1 ps or loop_settled must fail on that run; the bench fails otherwise.)
"""
from __future__ import annotations

import argparse
import fcntl
import hashlib
import json
import os
import pickle
import sys
import time
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))
import measure  # noqa: E402
import spice  # noqa: E402

FREF = 500e6
TREF = 1 / FREF
NDIV = 8
F_TARGET = NDIV * FREF
# s, tmax of every transient: the recorded time-step check (design notes: 1 ps against 3 ps at tt).
# At ff 3 ps aborts ("timestep too small" 0.54 ns into the first oscillator run, at reltol 1e-3
# and 1e-4 alike): 2 ps there.
DT = {"tt": 3e-12, "ss": 3e-12, "ff": 2e-12}
DT_OTHER = 2e-12
V_TOL = 0.2e-3          # V, lock-point bracket (DR-5)
CYCLES = 40
# Reference cycles of the locked run, chosen on recorded runs of 160 cycles at tt and ss and 100 at
# ff (design notes, "Whole loop and benches": the locked run's length): at this length the mean of
# the two last 10-cycle windows moves by under 0.1 ps, and the bench stays under 25 min a corner.
# ff 60: its 80-cycle run (clean-clone sign-off run of 8375da1) read +1.020 ps over cycles 51-60
# and +1.037 over 71-80, and took 27.2 min at 80. The tail left at tt and ss is the loop's own
# pole-zero doublet (R C1 = 84 ns, 42 cycles): the model on the bench's measured parameters, run
# from the same 10 ps start, puts the mean of cycles 91-100 0.15 / 0.28 ps short of its settled
# error at tt / ss (design notes, "Whole loop and benches")
LOOP_CYCLES = {"tt": 100, "ss": 100, "ff": 60}
LOOP_CYCLES_OTHER = 100
START_ERR = 10e-12      # s, feedback late at the first reference edge (FC-1)
START_TOL = 3e-12       # s, the measured start must lie within this of START_ERR
STEP = 100e-12          # s, the step bench's reference delay
STEP_PRE = 2            # reference edges in lock before the step
# First guesses, which the search checks: the band and vlock (V) of the lock point that the loop
# bench found on the band plan of 85 uA steps (sign-off run of 372eafc, 21 Dec), and the chord gain from 0.35 V to the lock
# point (Hz/V, used only until two points 0.5 mV apart are known; wholeloop runs at 3 ps)
LOCK_GUESS = {"tt": (9, 0.309941), "ss": (11, 0.292307), "ff": (8, 0.320768)}
K_EST = {"tt": 1.75e9, "ss": 1.1e9, "ff": 2.8e9}
K_EST_OTHER = 1.7e9
BAND_V = (0.35,)        # V, the band run's plateau
BAND_LOG_STEP = 0.044   # ln f between neighbouring bands (the band plan's step), for the next guess
MAX_BAND_RUNS = 4
MAX_BRACKET_RUNS = 5
# s, start of the first plateau's window after the ring's kick (FC-1): the ring settles with a time
# constant of about 2 ns at ss 125 C (within 20 ppm from 8 ns on, design notes); the band run only
# chooses the band and reads earlier
T_SETTLE = {"band": 4.0e-9, "bracket": 8.0e-9, "gain": 8.0e-9}
# s, after the step between plateaus: 0.2 mV (bracket), 20 mV (gain: the V-to-I's slow settling,
# design notes); and the window each plateau is read over (the band run's 2.0 ns held too few falling
# edges in a 1 ns half at 3.91 GHz, ff: 2.5 ns). Bracket windows 4 ns: at reltol 1e-3 the ring's
# frequency carries about +-20 ppm of the integration's own noise a 1.25 ns half, and one bracket
# window of 2.5 ns read -66 ppm against its 60 (tt, FC-6's attempt 2; the same deck at reltol 1e-4:
# +7 ppm; design notes, ls and div)
PLATEAU_SETTLE = {"band": 0.0, "bracket": 1.0e-9, "gain": 4.0e-9}
WINDOW = {"band": 2.5e-9, "bracket": 4.0e-9, "gain": 2.5e-9}
# ppm: the two halves of a window must agree within this. Bracket and gain plateaus: 0.2 mV is
# about 80 ppm. The band run's point only chooses the band (neighbours 4.4 % apart) and starts
# the secant: 300 ppm there (at 3 ps, 1 ns halves carried about +-50 ppm of interpolation noise).
SETTLED_PPM = {"band": 300.0, "bracket": 60.0, "gain": 60.0}
T_REL_MIN = 4.5e-9      # s, the first reference edge comes no earlier (the ring has settled)
RELTOL = 1e-3           # ngspice reltol of every run: the same recorded check chose it with DT
# klu: ngspice's KLU solver, 14 % faster on this deck than the default sparse solver, same answer
# (design notes, "Whole loop and benches": 15 ns of the tt locked run, fb edges within 0.012 ps)
OPTIONS = ".options klu method=trap reltol={reltol:g} abstol=1e-10 rshunt=1e9"   # abstol: design notes
# s of CPU, the fail-safe of one run: over five times the longest idle run, the locked run at ss
# (944 s in the clean-clone run of 33e227f, 1,145 s in that of 0f92d55)
CPU_S = 6000
# A run that stops on ngspice's "Timestep too small" runs once more at DT_RETRY times the step (a
# finer step, never a coarser one); a second stop fails the bench. Met at ff -40 C after the V-to-I's
# FC-9 repair: an oscillator run stopped at 6.5 ns on clk_out at 2 ps (design notes).
DT_RETRY = 0.75
# An oscillator run made at the finer step moves the frequency (ff with the wires doubled: +435 ppm
# from 2 to 1.5 ps, about 0.6 mV of vctrl): from then on every oscillator run and the locked run are
# made at that step, and the bracket search drops the points read at the coarser one and starts its
# count again; after MAX_STEP_CHANGES such changes the bench fails.
MAX_STEP_CHANGES = 2


def controls(vdd, band, *, rst_n, pump_en, ref, vctrl=None):
    b = [(band >> i) & 1 for i in range(4)]
    v = lambda x: vdd if x else 0  # noqa: E731
    lines = [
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
    if vctrl is not None:
        lines.append(vctrl)
    return lines


def pwl(name, a, b, points):
    """A PWL source over (t, v) points, one point a continuation line."""
    body = "\n".join(f"+ {t:.6e} {v:.6f}" for t, v in points)
    return f"{name} {a} {b} pwl(\n{body} )"


def clock_pwl(name, node, rises, vdd, t_end, edge=20e-12):
    """A 50 % clock whose rising edges cross vdd/2 at the given times (20 ps edges)."""
    pts = [(0.0, 0.0)]
    for r in rises:
        pts += [(r - edge / 2, 0.0), (r + edge / 2, vdd),
                (r + TREF / 2 - edge / 2, vdd), (r + TREF / 2 + edge / 2, 0.0)]
    pts.append((t_end, 0.0))
    return pwl(name, node, 0, pts)


def run_deck(make, dt, wd, name, cpu_s=None, progress=None):
    """spice.run of make(dt) in wd; once more at DT_RETRY x dt if ngspice stopped on its time step.
    cpu_s: the CPU fail-safe of each run (default CPU_S); progress: spice.run's. Returns the step
    the waveforms were made at."""
    cpu_s = CPU_S if cpu_s is None else cpu_s
    try:
        spice.run(make(dt), wd, name, cpu_s=cpu_s, progress=progress)
        return dt
    except spice.SimError as e:
        if "Timestep too small" not in str(e):
            raise
        print(f"wholeloop: {wd.name}: stopped on the time step at {dt * 1e12:.2f} ps; again at "
              f"{dt * DT_RETRY * 1e12:.2f} ps", file=sys.stderr)
        spice.run(make(dt * DT_RETRY), wd, name, cpu_s=cpu_s, progress=progress)
        return dt * DT_RETRY


def deck(hdr, cells, lines, ics, t_end, saves, dt):
    return "\n".join([
        "petring whole-loop bench", hdr, cells,
        f".include {spice.ROOT / 'spice' / 'petring.sp'}",
        *lines,
        ".ic " + " ".join(f"v({k})={v:.6f}" for k, v in ics.items()),
        OPTIONS.format(reltol=RELTOL),
        ".control",
        "set wr_singlescale",
        f"tran {dt:.3e} {t_end:.4e} 0 {dt:.3e}",
        f"wrdata out.txt {' '.join(saves)}",
        ".endc", ".end"]) + "\n"


def ring_kick(vdd):
    # a defined differential start for the ring (its DC point is symmetric)
    return {"xtop.outp": vdd, "xtop.outn": vdd - 0.3}


# The oscillator runs hold the PFD in reset, standing in as its load; the pump is the real one with
# pump_en = 0, so that the bias block (and through it the band DAC) sees the pump's own diode at ncp.
STUBS = {
    "pfd": """.subckt pfd ref fb rst_n up upb dn dnb near vdd vss
* bench stub: the PFD held in reset, kept only as its gate load on ref and fb (13 fins each, as in pfd)
nsfp fbl fb vdd vdd pmos_lvt l=20n nfin=6
nsfn fbl fb vss vss nmos_lvt l=20n nfin=7
nsrp refl ref vdd vdd pmos_lvt l=20n nfin=6
nsrn refl ref vss vss nmos_lvt l=20n nfin=7
rsu up vss 1k
rsd dn vss 1k
rsub upb vdd 1k
rsdb dnb vdd 1k
rsn near vss 1k
.ends pfd
""",
}


class Oscillator:
    """The whole top level as an oscillator: vctrl forced on plateaus, PFD in reset, pump off."""

    def __init__(self, hdr, cells, vdd, wd, dt):
        self.hdr, self.vdd, self.wd, self.dt = hdr, vdd, Path(wd), dt
        self.step_changes = 0  # runs after which the step was made finer (run_deck's retry)
        self.cells = spice.replace_subckts(cells, STUBS)
        self.n = 0
        self.sim_s = 0.0
        self.log = []          # (run, band, vctrl, f, half-window difference in ppm)

    def run(self, band, levels, kind):
        """One run holding vctrl at each of `levels` in turn; returns ([f], fb edges, windows)."""
        self.n += 1
        settle, win = PLATEAU_SETTLE[kind], WINDOW[kind]
        pts, windows, t = [], [], 0.0
        for i, v in enumerate(levels):
            t0 = T_SETTLE[kind] if i == 0 else t + settle
            if i:
                pts.append((t + 20e-12, v))          # a 20 ps step to the next level
            else:
                pts.append((0.0, v))
            windows.append((t0, t0 + win))
            t = t0 + win
            pts.append((t, v))
        t_end = t + 20e-12
        lines = controls(self.vdd, band, rst_n="vrst rst_n 0 0", pump_en=0, ref="vref ref 0 0",
                         vctrl=pwl("vforce", "vctrl", 0, pts))
        rd = self.wd / f"osc{self.n:02d}"
        used = run_deck(lambda dt: deck(self.hdr, self.cells, lines, ring_kick(self.vdd), t_end,
                                        ["v(xtop.ck)", "v(fb)"], dt), self.dt, rd, "osc")
        if used != self.dt:
            self.step_changes += 1
            if self.step_changes > MAX_STEP_CHANGES:
                raise RuntimeError(f"wholeloop: oscillator run {self.n}: the step was made finer "
                                   f"{self.step_changes} times (now {used * 1e12:.2f} ps)")
            self.dt = used
        self.sim_s += t_end
        w = np.loadtxt(rd / "out.txt")
        tt, ck, fb = w[:, 0], w[:, 1], w[:, 2]
        edges = measure.crossings(tt, ck, self.vdd / 2)
        falls = measure.crossings(tt, ck, self.vdd / 2, rising=False)

        def freq(a, b):
            # rising and falling edges fitted apart and averaged: half the interpolation noise
            return 0.5 * (measure.frequency_fit(edges, a, b) + measure.frequency_fit(falls, a, b))

        fs = []
        for v, (a, b) in zip(levels, windows):
            f = freq(a, b)
            h = 0.5 * (a + b)
            d_ppm = (freq(h, b) / freq(a, h) - 1) * 1e6
            self.log.append((self.n, band, v, f, d_ppm))
            if abs(d_ppm) > SETTLED_PPM[kind]:
                raise RuntimeError(f"wholeloop: oscillator run {self.n} (band {band}, vctrl {v:.6f} V): "
                                   f"the window {a * 1e9:.1f}-{b * 1e9:.1f} ns is not settled, its halves "
                                   f"differ by {d_ppm:.0f} ppm (limit {SETTLED_PPM[kind]:.0f})")
            fs.append(f)
        print(f"wholeloop: oscillator run {self.n} ({kind} run), band {band}: "
              + ", ".join(f"{v:.4f} V {f / 1e9:.4f} GHz" for v, f in zip(levels, fs)),
              file=sys.stderr, flush=True)
        self.ck_edges = edges
        return fs, measure.crossings(tt, fb, self.vdd / 2), windows


def lock_point(osc, corner, band_run=True):
    """Band nearest 4.0 GHz at 0.35 V, then vctrl bracketed within V_TOL. Returns a dict.
    band_run=False starts with a bracketing run at the corner's guessed lock point (LOCK_GUESS)."""
    guess = LOCK_GUESS.get(corner)
    seen, seen_dt, pts = {}, {}, []
    k_est = K_EST.get(corner, K_EST_OTHER)
    if band_run or guess is None:
        band = guess[0] if guess else 8
        for _ in range(MAX_BAND_RUNS):
            fs, _, _ = osc.run(band, BAND_V, "band")
            seen[band], seen_dt[band] = fs, osc.dt
            step = int(np.round(np.log(F_TARGET / fs[0]) / BAND_LOG_STEP))
            nxt = int(np.clip(band + step, 0, 15))
            if nxt == band or nxt in seen:
                break
            band = nxt
        else:
            raise RuntimeError(f"wholeloop: no band settled in {MAX_BAND_RUNS} band runs")
        band = min(seen, key=lambda b: abs(np.log(seen[b][0] / F_TARGET)))
        va, fa = BAND_V[0], seen[band][0]
        # a secant point only when read at the step the search goes on at (MAX_STEP_CHANGES)
        pts = [(va, fa)] if seen_dt[band] == osc.dt else []
        v = guess[1] if guess and guess[0] == band else va + (F_TARGET - fa) / k_est
    else:
        band, v = guess
    runs = []                  # (centre, (f low, f high)) of each bracketing run made
    dt_pts, first, i = osc.dt, True, 0      # the step the points in pts were read at
    while i < MAX_BRACKET_RUNS:
        i += 1
        v = untried(v, runs)
        if not 0.0 < v < osc.vdd:
            raise RuntimeError(f"wholeloop: band {band} does not reach {F_TARGET / 1e9} GHz in 0 to vdd")
        lv = (v - V_TOL / 2, v + V_TOL / 2)
        fs, fb_edges, windows = osc.run(band, lv, "bracket")
        if osc.dt != dt_pts:
            # this run was made at a finer step (MAX_STEP_CHANGES): the earlier points are dropped
            print(f"wholeloop: {corner}: the search goes on at {osc.dt * 1e12:.2f} ps; the points "
                  f"read at {dt_pts * 1e12:.2f} ps are dropped", file=sys.stderr)
            dt_pts, pts, runs, i = osc.dt, [], [], 1
        runs.append((v, tuple(fs)))
        if first and not seen and abs(np.log(fs[0] / F_TARGET)) > BAND_LOG_STEP / 2:
            # the guessed band is not the nearest: search from the band run
            print(f"wholeloop: {corner}: the guessed lock point reads {fs[0] / 1e9:.4f} GHz: "
                  "band runs", file=sys.stderr)
            return lock_point(osc, corner, band_run=True)
        first = False
        pts += list(zip(lv, fs))
        if fs[0] < F_TARGET <= fs[1]:
            vlock = lv[0] + (F_TARGET - fs[0]) * (lv[1] - lv[0]) / (fs[1] - fs[0])
            return dict(band=band, vlock=float(vlock), dt=osc.dt, bracket=(lv, fs), fb_edges=fb_edges,
                        ck_edges=osc.ck_edges, windows=windows, points=sorted(pts), band_runs=seen)
        # secant through the two points nearest the target that lie at least 0.5 mV apart
        near = sorted(pts, key=lambda p: abs(p[1] - F_TARGET))
        p0 = near[0]
        p1 = next((p for p in near[1:] if abs(p[0] - p0[0]) >= 0.5e-3), None)
        if p1 is None:
            k = k_est
        else:
            k = (p1[1] - p0[1]) / (p1[0] - p0[0])
        if k <= 0:
            raise RuntimeError(f"wholeloop: band {band}: frequency does not rise with vctrl")
        v = p0[0] + (F_TARGET - p0[1]) / k
    raise RuntimeError(f"wholeloop: no {V_TOL * 1e3:.1f} mV bracket of the lock point after "
                       f"{MAX_BRACKET_RUNS} bracketing runs")


def untried(v, runs):
    """The next bracketing run's centre: v, unless it lies within V_TOL / 2 of a run already made,
    whose plateaus failed to bracket 4.0 GHz and which v would repeat (the same deck when equal to
    its 1 uV) or nearly. The secant of lock_point() comes back to such a run when the point
    nearest 4.0 GHz is an earlier one and the new run's points are neither nearer nor a new pair:
    its estimate does not change, and each run repeats the last (the supply bench's design run at
    a 1 ps step, tt). Then the centre moves one V_TOL from that run, to the side its two readings
    put 4.0 GHz (their mean below: up), so that the new run shares the nearer plateau's vctrl and
    reads the next 0.2 mV; past any run made there, on in the same direction. Where two runs
    V_TOL apart point at each other, the crossing lies between their plateaus, and the centre goes
    between the two. A centre that can move nowhere new raises (never a repeated run)."""
    def near(x):
        return next((r for r in runs if abs(x - r[0]) < V_TOL / 2 - 1e-9), None)
    r = near(v)
    if r is None:
        return v
    side = 1.0 if np.mean(r[1]) < F_TARGET else -1.0
    for _ in range(len(runs) + 1):
        nxt = r[0] + side * V_TOL
        r2 = near(nxt)
        if r2 is None:
            return nxt
        side2 = 1.0 if np.mean(r2[1]) < F_TARGET else -1.0
        if side2 != side:                     # the two runs point at each other
            mid = 0.5 * (r[0] + r2[0])
            if near(mid) is None:
                return mid
            break
        r = r2
    raise RuntimeError(f"wholeloop: the bracket search has no vctrl left near {v:.6f} V that it has "
                       f"not run (runs at {', '.join(f'{c:.6f}' for c, _ in runs)} V)")


def write_lock_point(wd, lp, osc, t_search):
    with open(wd / "lock_point.txt", "w") as fh:
        fh.write(f"band {lp['band']} vctrl {lp['vlock']:.6f} V after {osc.n} oscillator runs "
                 f"({osc.sim_s * 1e9:.1f} ns simulated, {t_search:.0f} s), time step {osc.dt:.2e} s, reltol {RELTOL:g}\n")
        fh.write("run band vctrl_v f_hz settled_ppm (second half against first half of the window)\n")
        for n, b, v, f, d in osc.log:
            fh.write(f"{n:3d} {b:4d} {v:.6f} {f:.6e} {d:+.1f}\n")


def first_ref_edge(fb_edges):
    """The first feedback edge of the bracketing run after T_REL_MIN (extrapolated at fref if none)."""
    late = fb_edges[fb_edges > T_REL_MIN]
    if len(late):
        return float(late[0])
    if not len(fb_edges):
        raise RuntimeError("wholeloop: the oscillator run gave no fb edge")
    return float(fb_edges[-1] + np.ceil((T_REL_MIN - fb_edges[-1]) * FREF) * TREF)


PROGRESS_CYCLES = 10    # a closed run prints how far it has got every this many reference cycles


class Progress:
    """spice.run's progress callback for a closed run: a line on stderr each time the simulated
    time passes another PROGRESS_CYCLES reference edges, with the wall time so far."""

    def __init__(self, name, rises):
        self.name, self.rises, self.next, self.t0 = name, np.asarray(rises), PROGRESS_CYCLES, time.time()

    def __call__(self, t):
        while self.next <= len(self.rises) - 1 and t >= self.rises[self.next]:
            print(f"wholeloop: {self.name}: cycle {self.next} of {len(self.rises) - 1} simulated "
                  f"({t * 1e9:.1f} ns), {time.time() - self.t0:.0f} s", file=sys.stderr, flush=True)
            self.next += PROGRESS_CYCLES


def closed_run(hdr, cells, vdd, band, vlock, t_fb, rises, wd, name, dt, c1_offset=0.0,
               t_release=None, cpu_s=None):
    """The whole loop from the lock point: reference edges at `rises`; returns the waveforms.
    t_release: the PFD's release from reset (default 1 ns before t_fb); cpu_s: run_deck's. Prints
    its progress every PROGRESS_CYCLES reference cycles."""
    t_end = rises[-1] + 0.5 * TREF
    ref = clock_pwl("vref", "ref", rises, vdd, t_end)
    # the PFD leaves reset 1 ns before the first reference edge (fb's last edge is 2 ns before it)
    t_r = t_fb - 1e-9 if t_release is None else t_release
    rst = f"vrst rst_n 0 pwl(0 0 {t_r:.6e} 0 {t_r + 20e-12:.6e} {vdd})"
    lines = controls(vdd, band, rst_n=rst, pump_en=1, ref=ref)
    ics = ring_kick(vdd)
    ics.update({"vctrl": vlock, "xtop.xlf.nz": vlock + c1_offset})
    used = run_deck(lambda s: deck(hdr, cells, lines, ics, t_end,
                                   ["v(ref)", "v(fb)", "v(xtop.ck)", "v(vctrl)", "i(vsup)"], s),
                    dt, wd / name, name, cpu_s, Progress(name, rises))
    w = np.loadtxt(wd / name / "out.txt")
    return dict(t=w[:, 0], ref=w[:, 1], fb=w[:, 2], ck=w[:, 3], vctrl=w[:, 4], isup=w[:, 5], dt=used)


def edge_errors(w, vdd, rises):
    """Per-reference-cycle fb - ref from the first reference edge on, and the ck count check.
    rises are the reference edges the deck was given: every one must be read (a missing edge
    raises in measure.pair_edges, whose span is the deck's reference edges +- half a period)."""
    t_first = rises[0]
    ref_e = measure.crossings(w["t"], w["ref"], vdd / 2)
    fb_e = measure.crossings(w["t"], w["fb"], vdd / 2)
    ck_e = measure.crossings(w["t"], w["ck"], vdd / 2)
    ref_e = ref_e[ref_e >= t_first - 50e-12]
    if len(ref_e) != len(rises) or np.max(np.abs(ref_e - rises)) > 1e-12:
        raise RuntimeError(f"wholeloop: {len(ref_e)} reference edges read where the deck has "
                           f"{len(rises)}, or one more than 1 ps off its place")
    ref_e, err = measure.pair_edges(ref_e, fb_e, span=(rises[0] - TREF / 2, rises[-1] + TREF / 2))
    counts = measure.ck_per_fb(ck_e, fb_e[fb_e >= t_first - TREF / 2])
    return ref_e, err, counts


def write_trace(wd, w, ref_e, err, name="lock_trace.csv"):
    with open(wd / name, "w") as fh:
        fh.write("cycle,t_s,phase_error_s,vctrl_v\n")
        for k, (te, e) in enumerate(zip(ref_e, err), start=1):
            fh.write(f"{k},{te:.6e},{e:.6e},{np.interp(te, w['t'], w['vctrl']):.6f}\n")
    np.savetxt(wd / "vctrl_trace.txt", np.column_stack([w["t"][::10], w["vctrl"][::10]]),
               header="t_s vctrl_v")


def find_lock(corner, wd, dt, band_run=True):
    hdr, cells, vdd = spice.header(corner), spice.cells(), spice.vdd(corner)
    if dt is None:
        dt = DT.get(corner, DT_OTHER)
    t0 = time.time()
    osc = Oscillator(hdr, cells, vdd, wd, dt)
    lp = lock_point(osc, corner, band_run)
    write_lock_point(wd, lp, osc, time.time() - t0)
    print(f"wholeloop: {corner}: band {lp['band']} vlock {lp['vlock']:.6f} V, {osc.n} oscillator "
          f"runs, {time.time() - t0:.0f} s", file=sys.stderr)
    return hdr, cells, vdd, lp, osc


def shared_lock(corner, wd, dt):
    """find_lock() (with the band run) and step_params() at this corner, made once for the step
    and loop benches of one sign-off run: both make the same oscillator runs and parameter decks on
    the same header, cells and step, so the second bench reads what the first made. They meet in
    the run's spec folder (SIGNOFF_DIR's grandparent, which signoff empties at each run, `signoff
    sim --out` too), under a name keyed by the header, cells (their comment lines left out) and
    time step; a lock file makes the other bench wait while the first one works. A bench run
    outside signoff makes its own. The search runs, its
    lock_point.txt and the parameter decks stay in the folder of the bench that made them; the
    other bench writes where it read them in its own lock_point.txt.
    Returns hdr, cells, vdd, lp, osc, params."""
    if "SIGNOFF_DIR" not in os.environ:
        hdr, cells, vdd, lp, osc = find_lock(corner, wd, dt, band_run=True)
        return hdr, cells, vdd, lp, osc, step_params(corner, hdr, cells, vdd, lp, wd, osc)
    hdr, cells, vdd = spice.header(corner), spice.cells(), spice.vdd(corner)
    dt = DT.get(corner, DT_OTHER) if dt is None else dt
    # comment lines left out of the key: signoff titles each bench's netlist with its name
    # ("* The cells of bench step"), the circuit the same
    text = "\n".join(l for l in f"{hdr}\n{cells}".splitlines() if not l.lstrip().startswith("*"))
    key = hashlib.sha256(f"{corner}\n{dt!r}\n{text}".encode()).hexdigest()[:16]
    sd = Path(os.environ["SIGNOFF_DIR"]).resolve().parent.parent / "wholeloop_shared" / key
    sd.mkdir(parents=True, exist_ok=True)
    with open(sd / "lock", "w") as lk:
        fcntl.flock(lk, fcntl.LOCK_EX)          # released when the file closes, a failure too
        made = sd / "lock_and_params.pkl"
        if made.exists():
            lp, osc, params, src = pickle.loads(made.read_bytes())
            (wd / "lock_point.txt").write_text(
                f"lock point and parameters read from {src} (made there once for this run's "
                "step and loop benches, wholeloop.shared_lock):\n" + (Path(src) / "lock_point.txt").read_text())
            print(f"wholeloop: {corner}: lock point band {lp['band']} vlock {lp['vlock']:.6f} V and the "
                  f"model's parameters read from {src}", file=sys.stderr)
            return hdr, cells, vdd, lp, osc, params
        hdr, cells, vdd, lp, osc = find_lock(corner, wd, dt, band_run=True)
        params = step_params(corner, hdr, cells, vdd, lp, wd, osc)
        tmp = sd / "lock_and_params.tmp"
        tmp.write_bytes(pickle.dumps((lp, osc, params, str(Path(wd).resolve()))))
        tmp.replace(made)
        return hdr, cells, vdd, lp, osc, params


def log_summary(wd, line, echo=True):
    """One line of the run's summary: appended to wd/loop_summary.txt and echoed to stderr."""
    with open(Path(wd) / "loop_summary.txt", "a") as fh:
        fh.write(line + "\n")
    if echo:
        print(f"wholeloop: {line}", file=sys.stderr)


def start_misses(err) -> list[str]:
    """The locked run's start check on its per-cycle phase error (s, cycle 1 first): the error's
    distance from where the loop settles (the mean of cycles 31-40) halves by cycles 9-11, and the
    first cycle moves the error towards that value. Judged against the settled value, not against
    zero: a loop whose static error lies beyond half the start still corrects it (CL-7)."""
    e0, m911 = err[0], measure.window_mean(err, 9, 11)
    m3140 = measure.window_mean(err, 31, 40)
    misses = []
    if not abs(m911 - m3140) < 0.5 * abs(e0 - m3140):
        misses.append(f"wholeloop: the error's distance from its settled value did not halve by "
                      f"cycles 9-11 ({e0 * 1e12:+.2f} ps at the start, {m911 * 1e12:+.2f} ps there, "
                      f"{m3140 * 1e12:+.2f} ps over cycles 31-40)")
    if not (err[1] - e0) * (m3140 - e0) > 0:
        misses.append(f"wholeloop: the first correction has the wrong sign ({e0 * 1e12:+.2f} ps at "
                      f"the start, {err[1] * 1e12:+.2f} ps a cycle later, settling to "
                      f"{m3140 * 1e12:+.2f} ps)")
    return misses


def locked(corner, hdr, cells, vdd, lp, wd, name, c1_offset=0.0, trace=True, judge=True,
           cycles=None) -> dict:
    """One locked run from the lock point lp with the 10 ps start; its figures, or a raise. With
    judge=False (DR-5's runs with C1 started off) the start and halving checks are written to the
    summary instead of raising; the ck count still raises."""
    t_fb = first_ref_edge(lp["fb_edges"])
    t_a = t_fb - START_ERR
    cycles = loop_cycles(corner) if cycles is None else cycles
    (a1, b1), (a2, b2) = spe_windows(cycles)
    rises = t_a + TREF * np.arange(cycles + 1)
    t1 = time.time()
    # at the step the lock point was found at (a finer one when an oscillator run needed it)
    w = closed_run(hdr, cells, vdd, lp["band"], lp["vlock"], t_fb, rises, wd, name, lp["dt"], c1_offset)
    ref_e, err, counts = edge_errors(w, vdd, rises)
    if trace:
        write_trace(wd, w, ref_e, err)
    t_run = time.time() - t1
    e0 = err[0]
    m911 = measure.window_mean(err, 9, 11)
    m3140 = measure.window_mean(err, 31, 40)
    m_prev = measure.window_mean(err, a1, b1)
    m_last = measure.window_mean(err, a2, b2)
    i0, i1 = np.searchsorted(w["t"], [ref_e[a2 - 1], ref_e[a2 - 1] + 10 * TREF])
    tt, ii = w["t"][i0:i1], w["isup"][i0:i1]
    # vsup's current is negative when it delivers power; the ideal iref source is fed from vdd too
    p = -np.trapezoid(ii, tt) / (tt[-1] - tt[0]) * vdd
    means = ", ".join(f"{k + 1}-{k + 10} {measure.window_mean(err, k + 1, k + 10) * 1e12:+.3f}"
                      for k in range(0, cycles - 9, 10))
    summary = (f"{corner}: band {lp['band']}, vlock {lp['vlock']:.6f} V, C1 offset {c1_offset * 1e3:+.2f} mV: "
               f"start {e0 * 1e12:+.3f} ps, cycles 9-11 {m911 * 1e12:+.3f} ps; 10-cycle means (ps) "
               f"{means}; spe over {a2}-{b2}, drift against {a1}-{b1}; ck periods a fb period "
               f"{min(counts)}-{max(counts)} over {len(counts)}; locked run {t_run:.0f} s, "
               f"time step {w['dt']:.2e} s, reltol {RELTOL:g}")
    log_summary(wd, summary)
    misses = []
    if abs(e0 - START_ERR) > START_TOL:
        misses.append(f"wholeloop: the run started {e0 * 1e12:+.2f} ps off, not "
                      f"{START_ERR * 1e12:+.0f} +- {START_TOL * 1e12:.0f} ps")
    misses += start_misses(err)
    if misses and judge:
        raise RuntimeError("; ".join(misses))
    if misses:
        log_summary(wd, "  not judged here (DR-5 run): " + "; ".join(misses), echo=False)
    if any(c != NDIV for c in counts):
        raise RuntimeError(f"wholeloop: a feedback period does not hold {NDIV} ck periods: {counts}")
    # spe_drift_ps: the specification's windows (cycles 21-30 against 31-40), and the two last
    # windows, over which spe_ps is read, when the run is longer; each is judged
    drift = [abs(measure.window_mean(err, 21, 30) - m3140) * 1e12]
    if cycles > 40:
        drift.append(abs(m_prev - m_last) * 1e12)
    return dict(spe_ps=abs(m_last) * 1e12, spe_drift_ps=drift, power_mw=p * 1e3, err=err,
                cycles=cycles)


def loop_cycles(corner):
    """The locked run's length at a corner (LOOP_CYCLES; --cycles overrides it in a design run)."""
    return CYCLES_GIVEN or LOOP_CYCLES.get(corner, LOOP_CYCLES_OTHER)


CYCLES_GIVEN = None


def spe_windows(cycles):
    """The locked run's two last 10-cycle windows (1-based, inclusive): spe_ps is the mean over the
    last, and one spe_drift_ps its move from the one before (the other: cycles 21-30 against 31-40,
    the specification's row)."""
    if cycles < 40:
        raise ValueError(f"wholeloop: a locked run of {cycles} cycles (40 at least: the start check "
                         f"reads cycles 31-40)")
    return (cycles - 19, cycles - 10), (cycles - 9, cycles)


def run_loop(corner: str, wd: Path, dt: float | None = None, c1_offset: float = 0.0) -> dict:
    """The `loop` bench at one corner; raises unless the loop corrects its 10 ps start (FC-1).
    Returns spe_ps, spe_drift_ps, power_mw and small_step_error_pct (small_step())."""
    wd = Path(wd)
    wd.mkdir(parents=True, exist_ok=True)
    (wd / "loop_summary.txt").unlink(missing_ok=True)
    dt = DT.get(corner, DT_OTHER) if dt is None else dt
    t0 = time.time()
    # the band run's 0.35 V point gives the model's gain, as in the step bench (a gain run at vlock
    # +-10 mV was not settled 4 ns after its step at ss: design notes)
    hdr, cells, vdd, lp, osc, params = shared_lock(corner, wd, dt)
    (wd / "step_params.json").write_text(json.dumps(params, indent=1) + "\n")
    t1 = time.time()
    r = locked(corner, hdr, cells, vdd, lp, wd, "locked", c1_offset)
    t2 = time.time()
    c = small_step(params, 0, lp["vlock"], r["err"], r["cycles"])   # 0: the reduced set's one band
    with open(wd / "small_step_compare.csv", "w") as fh:
        fh.write("cycle,transistor_s,model_s,difference_s (each from its own mean over cycles "
                 f"{SMALL_WINDOW[0]}-{SMALL_WINDOW[1]})\n")
        for i, (a, b) in enumerate(zip(c["transistor"], c["model"]), start=1):
            fh.write(f"{i},{a:.6e},{b:.6e},{b - a:.6e}\n")
    line = (f"{corner}: small step: the model started {c['start_s'] * 1e12:.3f} ps from its static "
            f"error (the transistor run's start against its mean over cycles "
            f"{c['settled_cycles'][0]}-{c['settled_cycles'][1]}); worst difference {c['pct']:.2f} % of that start at cycle "
            f"{c['worst_cycle']}; lock point and measured parameters {t1 - t0:.0f} s, locked run "
            f"{t2 - t1:.0f} s, model {time.time() - t2:.0f} s, bench {time.time() - t0:.0f} s")
    log_summary(wd, line)
    return dict(spe_ps=r["spe_ps"], spe_drift_ps=r["spe_drift_ps"], power_mw=r["power_mw"],
                small_step_error_pct=c["pct"])


def run_dr5(corner: str, wd: Path, offsets_mv, dt: float | None = None) -> dict:
    """The design review's DR-5 run: one lock point, then the locked run with C1 started at each
    offset (mV); spe_ps of each and its move from the first (give 0 first)."""
    wd = Path(wd)
    wd.mkdir(parents=True, exist_ok=True)
    (wd / "loop_summary.txt").unlink(missing_ok=True)
    dt = DT.get(corner, DT_OTHER) if dt is None else dt
    hdr, cells, vdd, lp, _ = find_lock(corner, wd, dt, band_run=False)
    out, base = {}, None
    for mv in offsets_mv:
        tag = f"{mv:+g}mV".replace("+", "p").replace("-", "m").replace(".", "_")
        r = locked(corner, hdr, cells, vdd, lp, wd, f"locked_{tag}", mv * 1e-3, trace=base is None,
                   judge=mv == 0)
        out[f"spe_ps_c1_{tag}"] = r["spe_ps"]
        out[f"spe_drift_ps_c1_{tag}"] = max(r["spe_drift_ps"])    # the worse of the judged drifts
        if base is None:
            base = r["spe_ps"]
        else:
            out[f"spe_move_ps_c1_{tag}"] = r["spe_ps"] - base
    with open(wd / "dr5.txt", "w") as fh:
        for k, v in out.items():
            fh.write(f"{k} = {v:.4f}\n")
    # DR-5: spe_ps moves by under 1 ps, or loop_settled (drift <= 1 ps) fails on that run
    bad = [k for k in out if k.startswith("spe_move") and abs(out[k]) >= 1.0
           and out[k.replace("spe_move_ps", "spe_drift_ps")] <= 1.0]
    if bad:
        raise RuntimeError(f"wholeloop: DR-5: {', '.join(bad)}: spe_ps moved by 1 ps or more while "
                           f"the drift stayed within loop_settled's 1 ps ({wd / 'dr5.txt'})")
    return out


# DR-6 (design review): the whole loop from its lock point with the feedback DR6_START late, against
# the model from the same start on the parameters measured in the same run, tables 0 to vdd
DR6_START = 1e-9              # s, feedback late at the first reference edge
DR6_SETTLE = 10e-12           # s, "settled": within this of the settled error from then on
# the run's length in reference cycles: the model's own settling (within DR6_SETTLE of its static
# error, from DR6_START, on this run's parameters) times DR6_MARGIN, rounded up to 10; over
# DR6_MAX_CYCLES fails before the transistor run starts (the run of 230 cycles on e54baf5 took
# 2392 s at ss, 5.1 s a simulated ns: 300 cycles about 51 min)
DR6_MARGIN = 1.5
DR6_MAX_CYCLES = 300
DR6_CPU_S_PER_NS = 30.0       # s of CPU a simulated ns: the closed run's fail-safe (the run read 5.1 s)


def settle_cycle(err, settled, tol=DR6_SETTLE):
    """The first cycle (1-based) from which |err - settled| stays within tol to the end (None if
    the last cycle is outside)."""
    out = np.nonzero(np.abs(np.asarray(err, float) - settled) > tol)[0]
    if not len(out):
        return 1
    return None if out[-1] == len(err) - 1 else int(out[-1]) + 2


def dr6_model(params, vlock, first_err, cycles):
    """The model (model/step.py) started in lock at its static error e0, every reference edge from
    cycle 1 on early by first_err - e0, so that its first cycle reads the same error first_err as
    the transistor run's (fb late by about DR6_START). Returns step_response's dict."""
    from model.step import step_response
    e0 = step_response(params, 0, vlock, n_div=NDIV, step_s=0.0, cycles=1, full=True)["e0"]
    return step_response(params, 0, vlock, n_div=NDIV, step_s=e0 - first_err, cycles=cycles,
                         full=True)


def dr6_pair(w, vdd, rises):
    """Per-reference-cycle fb - ref for DR-6's run: each reference edge with the one fb edge from a
    quarter period before it to three quarters after it (the pairing of measure.pair_edges on fb
    edges moved a quarter period earlier), so errors from -500 ps to +1500 ps read as the PFD pairs
    them; every reference edge the deck was given must be read."""
    ref_e = measure.crossings(w["t"], w["ref"], vdd / 2)
    fb_e = measure.crossings(w["t"], w["fb"], vdd / 2)
    ck_e = measure.crossings(w["t"], w["ck"], vdd / 2)
    ref_e = ref_e[ref_e >= rises[0] - 50e-12]
    if len(ref_e) != len(rises) or np.max(np.abs(ref_e - rises)) > 1e-12:
        raise RuntimeError(f"wholeloop: dr6: {len(ref_e)} reference edges read where the deck has "
                           f"{len(rises)}, or one more than 1 ps off its place")
    q = TREF / 4
    ref_e, err = measure.pair_edges(ref_e, fb_e - q, span=(rises[0] - TREF / 2, rises[-1] + TREF / 2))
    counts = measure.ck_per_fb(ck_e, fb_e[fb_e >= rises[0]])
    return ref_e, err + q, counts


def run_dr6(corner: str, wd: Path, dt: float | None = None, start: float = DR6_START) -> dict:
    """The design review's DR-6 run (make dr6): the lock point (with the band run), the model's
    parameters measured here with tables 0 to vdd (step_params(full_span=True)), the model's
    settling from `start` giving the run's length, then the whole transistor loop from the lock
    point with fb `start` late against the model from the same first error. Writes dr6_params.json,
    dr6_compare.csv (cycle, transistor, model, difference, vctrl of each) and dr6.txt."""
    wd = Path(wd)
    wd.mkdir(parents=True, exist_ok=True)
    (wd / "loop_summary.txt").unlink(missing_ok=True)
    dt = DT.get(corner, DT_OTHER) if dt is None else dt
    t0 = time.time()
    hdr, cells, vdd, lp, osc = find_lock(corner, wd, dt, band_run=True)
    params = step_params(corner, hdr, cells, vdd, lp, wd, osc, full_span=True)
    (wd / "dr6_params.json").write_text(json.dumps(params, indent=1) + "\n")
    t1 = time.time()
    # the run's length from the model's own settling, started `start` off
    pre = dr6_model(params, lp["vlock"], start, DR6_MAX_CYCLES)
    n_pred = settle_cycle(pre["errors"], pre["e0"])
    if n_pred is None:
        raise RuntimeError(f"wholeloop: dr6: the model does not settle within {DR6_SETTLE * 1e12:.0f} ps "
                           f"in {DR6_MAX_CYCLES} cycles")
    cycles = int(np.ceil(DR6_MARGIN * n_pred / 10.0)) * 10
    if cycles > DR6_MAX_CYCLES:
        raise RuntimeError(f"wholeloop: dr6: the model settles at cycle {n_pred}: {cycles} cycles with "
                           f"the margin, over DR6_MAX_CYCLES = {DR6_MAX_CYCLES}")
    log_summary(wd, f"{corner}: dr6: band {lp['band']}, vlock {lp['vlock']:.6f} V; parameters "
                    f"{t1 - t0:.0f} s; the lock band's row scaled by {params['vco']['scale']:.5f} "
                    f"(its gain at vlock {params['vco']['kvco_row_hz_per_v'] / 1e9:.4f} GHz/V, the "
                    f"oscillator deck's {params['vco']['kvco_deck_hz_per_v'] / 1e9:.4f} GHz/V); the "
                    f"model from {start * 1e12:.0f} ps settles within {DR6_SETTLE * 1e12:.0f} ps at cycle "
                    f"{n_pred} (vctrl {pre['vrange'][0]:.4f}..{pre['vrange'][1]:.4f} V): {cycles} cycles "
                    f"({cycles * TREF * 1e9:.0f} ns simulated)")
    # the first reference edge `start` before a feedback edge of the bracketing run, no earlier
    # than T_REL_MIN; the PFD leaves reset halfway between fb's edge before it and that edge
    late = lp["fb_edges"][lp["fb_edges"] - start >= T_REL_MIN]
    if not len(late):
        raise RuntimeError("wholeloop: dr6: the bracketing run has no fb edge late enough")
    t_fb = float(late[0])
    t_a = t_fb - start
    rises = t_a + TREF * np.arange(cycles + 1)
    t_rel = t_fb - 0.5 * (TREF + start)
    # what the comparison after the closed run reads, kept should it be made again by hand
    (wd / "dr6_state.pkl").write_bytes(pickle.dumps(dict(lp=lp, params=params, rises=rises,
                                                         cycles=cycles, vdd=vdd)))
    t2 = time.time()
    w = closed_run(hdr, cells, vdd, lp["band"], lp["vlock"], t_fb, rises, wd, "dr6", lp["dt"],
                   t_release=t_rel, cpu_s=max(CPU_S, DR6_CPU_S_PER_NS * rises[-1] * 1e9))
    t3 = time.time()
    ref_e, err, counts = dr6_pair(w, vdd, rises)
    write_trace(wd, w, ref_e, err, "dr6_trace.csv")
    if len(err) < cycles or np.isnan(err[:cycles]).any():
        raise RuntimeError("wholeloop: dr6: a reference edge without its fb edge")
    err = np.asarray(err[:cycles], float)
    m = dr6_model(params, lp["vlock"], float(err[0]), cycles)
    mo = np.asarray(m["errors"], float)
    diff = mo - err
    k = int(np.argmax(np.abs(diff)))
    # settled: each trace's mean over its last 10 cycles (the model's static error beside it)
    s_tr = measure.window_mean(err, cycles - 9, cycles)
    s_mo = measure.window_mean(mo, cycles - 9, cycles)
    n_tr, n_mo = settle_cycle(err, s_tr), settle_cycle(mo, s_mo)
    n_mo0 = settle_cycle(mo, m["e0"])
    v_tr = np.interp(ref_e[:cycles], w["t"], w["vctrl"])
    with open(wd / "dr6_compare.csv", "w") as fh:
        fh.write("cycle,transistor_s,model_s,difference_s,vctrl_transistor_v,vctrl_model_v\n")
        for i in range(cycles):
            fh.write(f"{i + 1},{err[i]:.6e},{mo[i]:.6e},{diff[i]:.6e},{v_tr[i]:.6f},{m['vctrl'][i]:.6f}\n")
    fmt = lambda n: "not within the run" if n is None else f"cycle {n}"  # noqa: E731
    out = {"dr6_start_ps": err[0] * 1e12, "dr6_worst_diff_ps": abs(diff[k]) * 1e12,
           "dr6_worst_cycle": k + 1,
           "dr6_settle_cycle_transistor": float("nan") if n_tr is None else n_tr,
           "dr6_settle_cycle_model": float("nan") if n_mo is None else n_mo,
           "dr6_settled_ps_transistor": s_tr * 1e12, "dr6_settled_ps_model": s_mo * 1e12,
           "dr6_static_ps_model": m["e0"] * 1e12,
           "dr6_peak_vctrl_transistor": float(np.max(w["vctrl"][w["t"] >= t_a])),
           "dr6_peak_vctrl_model": float(m["vrange"][1])}
    log_summary(wd, f"{corner}: dr6: start {err[0] * 1e12:+.2f} ps (fb late); worst |model - "
                    f"transistors| {abs(diff[k]) * 1e12:.2f} ps at cycle {k + 1}; within "
                    f"{DR6_SETTLE * 1e12:.0f} ps of its mean over cycles {cycles - 9}-{cycles} "
                    f"({s_tr * 1e12:+.2f} / {s_mo * 1e12:+.2f} ps) from {fmt(n_tr)} (transistors) and "
                    f"{fmt(n_mo)} (model; of its static error {m['e0'] * 1e12:+.2f} ps from {fmt(n_mo0)}); "
                    f"vctrl peak {out['dr6_peak_vctrl_transistor']:.4f} / {out['dr6_peak_vctrl_model']:.4f} V; "
                    f"ck periods a fb period {min(counts)}-{max(counts)} over {len(counts)}; closed run "
                    f"{t3 - t2:.0f} s ({(t3 - t2) / (rises[-1] * 1e9):.1f} s a simulated ns), time step "
                    f"{w['dt']:.2e} s, reltol {RELTOL:g}; bench {time.time() - t0:.0f} s")
    table = ["cycle transistor_ps model_ps difference_ps"] + [
        f"{i + 1:4d} {err[i] * 1e12:+9.2f} {mo[i] * 1e12:+9.2f} {diff[i] * 1e12:+8.2f}"
        for i in range(cycles)]
    print("\n".join(table))
    with open(wd / "dr6.txt", "w") as fh:
        fh.write("\n".join(table) + "\n")
        for key, v in out.items():
            fh.write(f"{key} = {v:.4f}\n")
    if any(c != NDIV for c in counts):
        raise RuntimeError(f"wholeloop: dr6: a feedback period does not hold {NDIV} ck periods: "
                           f"{sorted(set(counts))}")
    return out


SMALL_CYCLES = 40             # cycles of the small-step comparison: the locked run's first 40
SMALL_WINDOW = (31, 40)       # each trace is taken from its own mean over these cycles


def small_step(params, band, vlock, err, last=None) -> dict:
    """The locked run's 10 ps start against the model (model/step.py) on the parameters measured in
    the same bench (step_params()). The model starts in lock at its static error, and every
    reference edge from cycle 1 on comes early by the transistor run's start measured from where
    that run settles (its first error less the mean of its last 10 cycles), so that both loops
    start the same distance from their settled error. Over the first SMALL_CYCLES cycles each trace
    is taken from its own mean over SMALL_WINDOW; the figure is the worst |model - transistors| in
    % of that start. err: the locked run's per-cycle error (s), cycle 1 first; last: its last
    cycle (default len(err))."""
    from model.step import step_response
    err = np.asarray(err, float)
    if len(err) < SMALL_CYCLES or np.isnan(err[:SMALL_CYCLES]).any():
        raise RuntimeError(f"wholeloop: the locked run has no {SMALL_CYCLES} paired cycles")
    n = len(err) if last is None else last
    start = float(err[0] - measure.window_mean(err, n - 9, n))
    if abs(start) < 0.5 * START_ERR:
        raise RuntimeError(f"wholeloop: small step: the transistor run starts {start * 1e12:+.2f} ps "
                           f"from its mean over cycles {n - 9}-{n}: no step to compare")
    m = step_response(params, band, vlock, n_div=NDIV, step_s=-start, cycles=SMALL_CYCLES, full=True)
    mo = np.asarray(m["errors"], float)
    mo = mo - measure.window_mean(mo, *SMALL_WINDOW)
    tr = err[:SMALL_CYCLES] - measure.window_mean(err, *SMALL_WINDOW)
    diff = mo - tr
    k = int(np.argmax(np.abs(diff)))
    return dict(pct=float(abs(diff[k]) / abs(start) * 100), worst_cycle=k + 1, start_s=start,
                settled_cycles=(n - 9, n), transistor=tr, model=mo)


# ---------------------------------------------------------------------------------------------
# step: parameters measured at the corner for the model, and the comparison


K_SPAN = 0.06          # V: the lock-point runs' points within this of vlock give the local gain
VCO_SPAN = 0.1          # V: the model's oscillator line reaches this far each side of vlock
PUMP_RANGE = (0.15, 0.55)   # V, the pump table's span: the step's vctrl excursion with a margin


K_MIN_SPAN = 5e-3       # V: the points must span this much, or one more run adds two points
K_EXTRA = 0.01          # V: that run's plateaus lie this far each side of vlock


def kvco_local(lp, osc=None):
    """Least-squares slope of f(vctrl) through the lock band's search points within K_SPAN of vlock
    (Hz/V). When they span less than K_MIN_SPAN (vlock close to the band run's 0.35 V), one more
    oscillator run adds plateaus at vlock -+ K_EXTRA (read after PLATEAU_SETTLE["gain"])."""
    pts = [p for p in lp["points"] if abs(p[0] - lp["vlock"]) <= K_SPAN]
    if np.ptp([p[0] for p in pts]) < K_MIN_SPAN:
        if osc is None:
            raise RuntimeError("wholeloop: the search points near vlock span too little for the gain")
        lv = (lp["vlock"] - K_EXTRA, lp["vlock"] + K_EXTRA)
        fs, _, _ = osc.run(lp["band"], lv, "gain")
        if osc.dt != lp["dt"]:
            raise RuntimeError(f"wholeloop: the gain run was made at {osc.dt * 1e12:.2f} ps, the "
                               f"lock point's points at {lp['dt'] * 1e12:.2f} ps")
        pts += list(zip(lv, fs))
        lp["points"] = sorted(lp["points"] + list(zip(lv, fs)))
    pts = np.array(pts)
    return float(np.polyfit(pts[:, 0], pts[:, 1], 1)[0])


def div_delay(ck_edges, fb_edges):
    """ck rising edge to the fb rising edge it makes, median over the bracketing run's fb edges."""
    d = []
    for f in fb_edges[fb_edges > T_REL_MIN]:
        before = ck_edges[ck_edges < f]
        if len(before):
            d.append(f - before[-1])
    if len(d) < 2:
        raise RuntimeError("wholeloop: no fb edge to read the divider delay from")
    return float(np.median(d))


def lf_values(hdr, cells, wd):
    """R, C1, C2 of the lf instance as ngspice sets them at this corner (res_scale, cap_scale),
    checked against its AC impedance: benches/params.py's measurement."""
    import params
    return params.measure_lf(hdr, cells, wd / "lf")[0]


def pump_table(hdr, cells, vdd, wd, span=PUMP_RANGE):
    """Iup, Idn at code 8 against the output over span (default 0.15-0.55 V; None: 0 to vdd) (the
    model bench's sweep of benches/pump.py's pairs, benches/params.py measure_pump_table)."""
    import params
    lo, hi = (0.0, vdd) if span is None else span
    c = params.measure_pump_table(hdr, cells, vdd, wd / "pump", lo=lo, hi=hi)
    v, iup, idn = c[:, 0], c[:, 1], c[:, 2]
    if np.any(np.diff(v) <= 0):
        raise RuntimeError("wholeloop: the pump sweep's points are not ascending")
    return {"vout_v": [float(x) for x in v], "iup_a": [float(x) for x in iup],
            "idn_a": [float(x) for x in idn]}


def pfd_reset(corner, hdr, cells, wd):
    """The coincident UP/DN pulse at zero offset (benches/pfd_char.py's sweep, one cycle)."""
    import params
    import pfd_char
    rows, _, _ = pfd_char.sweep(corner, None, [0.0], wd / "pfd", "pfd", hdr=hdr, cells=cells,
                                t0=params.PFD_T0, rstn_at=params.PFD_RSTN)
    r = rows[0]
    if not (np.isfinite(r["up"]) and np.isfinite(r["dn"])):
        raise RuntimeError("wholeloop: pfd: no coincident pulse at zero offset")
    return 0.5 * (r["up"] + r["dn"])


def v2i_pole(hdr, cells, vdd, band, vlock, wd):
    """Lowest -3 dB frequency of vctrl -> ictl at the lock band and vlock (benches/vco.py's AC deck,
    its band-8 pins set to the lock band)."""
    import vco
    d = vco.ac_deck(hdr, cells, vdd, (vlock,))
    for i in range(4):
        old = f"vb{i} b{i} 0 {vdd if i == 3 else 0}"
        if old not in d:
            raise RuntimeError(f"wholeloop: benches/vco.py's AC deck has no line '{old}'")
        d = d.replace(old, f"vb{i} b{i} 0 {vdd if (band >> i) & 1 else 0}")
    spice.run(d, wd / "v2i", "v2i", cpu_s=CPU_S)
    return vco.pole_hz(wd / "v2i" / "ac0.txt")


def step_params(corner, hdr, cells, vdd, lp, wd, osc=None, full_span=False):
    """The model's reduced parameter set (model/README.md), measured here at this corner; with the
    pump's charge slope at code 8 (the whole-loop deck's) and vlock as the model bench measures it
    (benches/charge_slope.py), the model's gain near lock (calibrated-loop review CL-1).
    full_span=True (DR-6's run, whose vctrl swings far from lock): the pump table 0 to vdd and the
    oscillator the lock band's row of the model bench's table (full_span_vco())."""
    import charge_slope
    from model.params import DEFAULT_CODE
    k = kvco_local(lp, osc)
    vl = lp["vlock"]
    pole = v2i_pole(hdr, cells, vdd, lp["band"], vl, wd)
    vv = [vl - VCO_SPAN, vl, vl + VCO_SPAN]
    vco_part = {"band": lp["band"], "vctrl_v": vv, "f_hz": [[F_TARGET + k * (v - vl) for v in vv]]}
    run = (f"benches/wholeloop.py step, {corner}: the lock band as a line through the lock point "
           f"with the gain of the search points within {K_SPAN * 1e3:.0f} mV")
    if full_span:
        vco_part = full_span_vco(hdr, cells, vdd, lp["band"], vl, k, wd)
        run = (f"benches/wholeloop.py dr6, {corner}: the lock band's row of the model bench's table "
               f"scaled by {vco_part['scale']:.5f} to {F_TARGET / 1e9:.1f} GHz at vlock, the pump 0 to vdd")
    pump = pump_table(hdr, cells, vdd, wd, None if full_span else PUMP_RANGE)
    cs = charge_slope.measure(hdr, cells, vdd, DEFAULT_CODE, vl, wd / "slope")
    icp_dc = 0.5 * float(np.interp(vl, pump["vout_v"], pump["iup_a"]) +
                         np.interp(vl, pump["vout_v"], pump["idn_a"]))
    pump["slope"] = [{"code": DEFAULT_CODE, "vout_v": float(vl), "slope_a": cs["slope_a"],
                      "offset_s": cs["offset_s"], "icp_dc_a": icp_dc}]
    print(f"wholeloop: charge slope at code {DEFAULT_CODE}, {vl:.4f} V: {cs['slope_a'] * 1e6:.1f} uA, "
          f"table Icp {icp_dc * 1e6:.1f} uA, settled offset {cs['offset_s'] * 1e12:+.2f} ps",
          file=sys.stderr)
    return {
        "corner": corner, "vdd": vdd, "fref_hz": FREF,
        "run": run,
        "vco": vco_part,
        "pump": pump,
        "lf": lf_values(hdr, cells, wd),
        "pfd": {"reset_s": pfd_reset(corner, hdr, cells, wd)},
        "div": {"delay_s": div_delay(lp["ck_edges"], lp["fb_edges"])},
        "v2i": {"pole_hz": pole},
        "ring": ring_response(hdr, cells, vdd, lp["band"], vl, pole, wd),
    }


def full_span_vco(hdr, cells, vdd, band, vlock, k_local, wd):
    """The lock band's f(vctrl) 0 to vdd for DR-6's run: its row of the model bench's table
    (benches/params.py measure_vco: bias, v2i and ring DC, the ring's f(ictl) into ls) scaled by one
    factor so that it gives 4.0 GHz at the whole-loop deck's vlock (the assumption of model/loop.py
    lock_range: the ring's whole table moves by one factor). The oscillator deck's own gain near
    vlock (k_local, kvco_local()) is kept beside it for reading, not fitted."""
    import params
    t = params.measure_vco(hdr, cells, vdd, Path(wd) / "vco")
    v, f = np.array(t["vctrl_v"]), np.array(t["f_hz"][band])
    scale = F_TARGET / float(np.interp(vlock, v, f))
    j = int(np.clip(np.searchsorted(v, vlock, side="right") - 1, 0, len(v) - 2))
    k_row = scale * (f[j + 1] - f[j]) / (v[j + 1] - v[j])
    return {"band": band, "vctrl_v": [float(x) for x in v], "f_hz": [[float(x) for x in scale * f]],
            "scale": scale, "kvco_row_hz_per_v": k_row, "kvco_deck_hz_per_v": k_local}


def ring_response(hdr, cells, vdd, band, vlock, v2i_pole_hz, wd):
    """The ring's pole and right-half-plane zero at the lock band and vlock (benches/ringstep.py),
    as the model bench measures them for each mode."""
    import ringstep
    # 12 ns read after the step, not the model bench's 9: at ss band 11 with the V-to-I pole of the
    # lock point (650 MHz) the response read over 9 ns had not settled within 6 % (design runs of
    # benches/ringstep.py at 5 ps: 9 ns refused; 12 ns 76.07 / 202.90 MHz against 76.18 / 203.28 MHz
    # of the sign-off run of commit 49d9ee0, which read 12 ns at 2 ps)
    r = ringstep.measure_ring(hdr, cells, vdd, band, vlock, wd / "ring", v2i_pole_hz=v2i_pole_hz,
                              t_resp=12e-9)
    return {"pole_hz": float(r["pole_hz"]), "zero_hz": float(r["zero_hz"])}


def run_step(corner: str, wd: Path, dt: float | None = None) -> dict:
    """The `step` bench at one corner: the transistor loop's answer to a 100 ps reference step
    against the model's on parameters measured here; error_pct and the parts of the comparison."""
    from model.step import step_response
    wd = Path(wd)
    wd.mkdir(parents=True, exist_ok=True)
    t_start = time.time()
    dt = DT.get(corner, DT_OTHER) if dt is None else dt
    hdr, cells, vdd, lp, osc, params = shared_lock(corner, wd, dt)
    t1 = time.time()
    k_vco = params["vco"]["f_hz"][0][2] - params["vco"]["f_hz"][0][1]
    k_vco /= params["vco"]["vctrl_v"][2] - params["vco"]["vctrl_v"][1]
    (wd / "step_params.json").write_text(json.dumps(params, indent=1) + "\n")
    t2 = time.time()
    t_fb = first_ref_edge(lp["fb_edges"])
    k = np.arange(STEP_PRE + CYCLES)
    rises = t_fb + TREF * k + np.where(k >= STEP_PRE, STEP, 0.0)   # reference late from the step on
    w = closed_run(hdr, cells, vdd, lp["band"], lp["vlock"], t_fb, rises, wd, "step", lp["dt"])
    ref_e, err, counts = edge_errors(w, vdd, rises)
    write_trace(wd, w, ref_e, err, "step_trace.csv")
    t3 = time.time()
    if any(c != NDIV for c in counts):
        raise RuntimeError(f"wholeloop: a feedback period does not hold {NDIV} ck periods: {counts}")
    if len(err) < STEP_PRE + CYCLES or np.isnan(err[:STEP_PRE + CYCLES]).any():
        raise RuntimeError("wholeloop: step run: a reference edge without its fb edge")
    e_pre = measure.window_mean(err, 1, STEP_PRE)
    tr = err[STEP_PRE:STEP_PRE + CYCLES] - e_pre
    m = step_response(params, 0, lp["vlock"], n_div=NDIV, step_s=STEP, cycles=CYCLES, full=True)
    mo = np.asarray(m["errors"]) - m["e0"]
    diff = mo - tr
    err_pct = float(np.max(np.abs(diff)) / STEP * 100)
    with open(wd / "step_compare.csv", "w") as fh:
        fh.write("cycle,transistor_s,model_s,difference_s\n")
        for i, (a, b_) in enumerate(zip(tr, mo), start=1):
            fh.write(f"{i},{a:.6e},{b_:.6e},{b_ - a:.6e}\n")
    summary = (f"reference stepped {STEP * 1e12:.0f} ps late after {STEP_PRE} locked cycles; "
               f"transistor error before the step {e_pre * 1e12:+.3f} ps, model static error "
               f"{m['e0'] * 1e12:+.3f} ps; first cycle {tr[0] * 1e12:+.2f} / {mo[0] * 1e12:+.2f} ps "
               f"(transistor / model); worst difference at cycle {int(np.argmax(np.abs(diff))) + 1}; "
               f"Kvco {k_vco / 1e9:.4f} GHz/V, v2i pole {params['v2i']['pole_hz'] / 1e6:.0f} MHz, "
               f"reset {params['pfd']['reset_s'] * 1e12:.1f} ps, div delay "
               f"{params['div']['delay_s'] * 1e12:.1f} ps; search and parameters {t1 - t_start:.0f} s, step "
               f"run {t3 - t2:.0f} s, time step {w['dt']:.2e} s, reltol {RELTOL:g}")
    (wd / "step_summary.txt").write_text(summary + "\n")
    print(f"wholeloop: {corner}: {summary}", file=sys.stderr)
    return dict(error_pct=err_pct, first_cycle_ps=float(tr[0] * 1e12),
                worst_cycle=int(np.argmax(np.abs(diff))) + 1)


def main():
    global RELTOL, CPU_S, CYCLES_GIVEN
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("bench", choices=["loop", "step", "dr6"])
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    ap.add_argument("--workdir", default=None)
    ap.add_argument("--dt", type=float, default=None, help="tmax of every transient (s); default DT")
    ap.add_argument("--reltol", type=float, default=RELTOL, help="ngspice reltol of every run")
    ap.add_argument("--cpu", type=float, default=CPU_S,
                    help="CPU fail-safe of one ngspice run (s); the 1 ps check runs need more")
    ap.add_argument("--c1-offset-mv", type=float, nargs="+", default=[0.0],
                    help="C1's start off the lock point; several values: one search, a locked run "
                         "for each, and the moves of spe_ps from the first (DR-5: 0 2 -2)")
    ap.add_argument("--cycles", type=int, default=None,
                    help="reference cycles of the locked run (default LOOP_CYCLES of the corner; "
                         "a design run of the run's length)")
    args = ap.parse_args()
    wd = Path(os.environ.get("SIGNOFF_DIR") or args.workdir
              or HERE.parent / "build" / "runs" / args.bench / args.corner)
    CYCLES_GIVEN = args.cycles
    RELTOL = args.reltol
    CPU_S = args.cpu
    if args.bench == "dr6":
        r = run_dr6(args.corner, wd, args.dt)
    elif args.bench == "loop" and len(args.c1_offset_mv) > 1:
        r = run_dr5(args.corner, wd, args.c1_offset_mv, args.dt)
    elif args.bench == "loop":
        r = run_loop(args.corner, wd, args.dt, args.c1_offset_mv[0] * 1e-3)
    else:
        r = run_step(args.corner, wd, args.dt)
    for k, v in r.items():
        for x in (v if isinstance(v, list) else [v]):
            print(f"{k} = {x:.4f}")


if __name__ == "__main__":
    main()
