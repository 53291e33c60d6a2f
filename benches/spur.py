"""Reference spur bench `spur`: bias, pfd, cp and lf locked on ideal edges, with the corner's
oscillator gain measured first in the same bench (bias, v2i, ring, ls), one corner and temperature.

Figure (stdout, one line a mode, /6, /7, /8 in that order):
    spur_dbc = 20 log10(Kvco A / (2 fref))
where A is the amplitude of the 500 MHz component of vctrl (V), Kvco = df/dvctrl of the ring's
frequency (the ck and clk_out frequency) at the lock voltage on the band the search picks (Hz/V),
and fref = 500 MHz. This is narrow-band FM: a control ripple A cos(2 pi fref t) moves the
frequency by Kvco A cos(2 pi fref t), a phase deviation of index beta = Kvco A / fref, and each
sideband at +-fref from the carrier has J1(beta) / J0(beta), about beta / 2, of its amplitude.
Assumptions: beta << 1 (a -35 dBc spur is beta = 0.036; J1/J0 differs from beta/2 by under
0.01 dB there); only the fundamental of the ripple is taken (its harmonics make the spurs at
2 fref, 3 fref ...); Kvco is the static gain, so the V-to-I's pole and the ring's own pole and
right-half-plane zero, which all lower the gain at 500 MHz, are not applied (the figure is the
larger, conservative one); A is read on vctrl itself (the pump's output node), with the wire
loads of the top level, but without the V-to-I's gate load on vctrl (a few fins beside C2's 0.4 pF).

1. Oscillator gain (transistors: bias + v2i + ring + ls, benches/vco.py's decks):
   DC: ictl(band, vctrl) for every band, vctrl 0 to vdd in DC_STEP steps (vco.dc_deck), and the
   bias block's vmid in the same run. Transient (vco.ring_deck: the ring on ideal control currents,
   the level shifter its load, at tmax RING_TMAX; every level RING_STEP long and read after
   RING_SETTLE, the parameter bench's levels, benches/params.py): a coarse run of three levels
   spanning ictl(band 0, 0.15 V) to ictl(band 15, 0.55 V), a parabola through them, then a fine
   run of RING_LEVELS levels spanning the ictl where the parabola gives F_SPAN, its first level
   held twice and read the second time; f(ictl) a cubic spline through the fine levels.
   (Coarse levels of 3 ns read from 1.5 ns read 2.91 GHz for 3.5 GHz at ss 125 C: after a step
   of ictl the ring's frequency first moves the wrong way, its right-half-plane zero, and settles
   with its pole, 90 MHz there; the fine levels then missed the lock current of /6 and the bench
   failed, design run.) For each mode N the band the search
   picks: f(band, vmid) nearest N fref (DR-2); the lock voltage vlock where f(band, vctrl) =
   N fref; and Kvco = f'(ictl) dictl/dvctrl at vlock (dictl/dvctrl over +-DC_STEP on the DC
   grid). The lock current must lie inside the fine levels, or the bench fails.
   Cross-check against the model's parameter files (tests/cases/params_*.json: benches/params.py,
   18 levels 0.07 mA apart at tmax 1 ps, the ring and V-to-I of commit 80efd26; this bench on the
   same netlists, design runs): Kvco within 1 % at tt 25 C, -2 to +5 % at ff -40 C, -10 and +1 %
   at ss 125 C (/6, /8); vlock 4-36 mV higher, so f reads 0.3-1.5 % lower here (the fine levels
   step 0.15-0.22 mA and are read 4 ns after each step, which at ss 125 C leaves more of the
   ring's settling); at ss 125 C /7 took band 8 where the file's table gives band 7. 10 % of Kvco
   is 0.9 dB of spur.
2. Locked pump (transistors: bias + pfd + cp + lf, with the top level's wire loads on the nets
   between them): the pump at the code the logic's reset trim table gives the band (read from
   rtl/petring_regs.sv, TRIM_RESET: the code for band b), C1 and C2 started at vlock by .ic, ideal
   500 MHz reference and feedback edges (EDGE, a stated linear ramp, as the whole-loop bench's
   reference source), the PFD released from reset RSTN_LEAD before the first reference edge.
   The settled offset (fb - ref at which the pump's net charge per cycle into the filter is zero):
   a first run with two cycles at zero offset and one at PROBE, the net charge of cycles 2 and 3,
   and the secant between them; then runs at the secant's offset, each of LOCK_CYCLES cycles,
   until the mean net charge of its cycles READ_FROM..LOCK_CYCLES is under OFFSET_TOL x the charge
   slope (at most MAX_LOCK_RUNS such runs, else the bench fails).
3. The ripple: the 500 MHz phasor of vctrl over cycles READ_FROM..LOCK_CYCLES of the last run (a
   DFT over whole cycles, each starting WIN_LEAD before its reference edge, vctrl resampled on a
   uniform grid), moved to zero net charge along the first run's measured slope of the phasor
   against the net charge (from its cycles 2 and 3): A is its magnitude. A net charge q a cycle
   adds about 2 q |Z(fref)| / Tref to A (|Z| = 740 ohm, the filter at 500 MHz: 0.63-0.71 mV per
   fC measured), as much as the whole ripple of a settled pump with a residual of 0.01 fC, so the
   residual is taken out. Settling: from the operating point (pulses off) the pump's amplifier
   takes a few cycles to settle into the pulsing state; at ss -40 C (/8, band 14, 12 cycles, design
   run) each cycle's corrected A read 14.0, 11.0, 9.79, 9.38, 9.18, 9.19, 9.17 ... 9.13 uV (cycles
   2-12): cycles 4-5 read 5 % above the settled value, 4-6 3 %, 2-4 26 %. The read cycles'
   spread must stay under SETTLED_SPREAD, or the bench fails: 25 %, or 3 uV, the 20 ps runs'
   numerical noise (a cycle alone moved by up to 2.1 uV at tt -40 C, /7, design run: 3.41, 3.35,
   3.33, 5.41 uV over cycles 3-6, its net charge by 0.0013 fC in the last one).

Time step and method. The pump's cycle costs about 1 s a simulated ns at tmax 20 ps with trtol = 1
and 8 s at tmax 1 ps (design runs, tt 125 C), and each run's operating point about 5 s; a run at
1 ps would not fit the bench's 3 minutes. At 20 ps the net charge a cycle moves by up to +-0.02 fC
from one offset to the next (the time points fall differently on the pulses), which is 0.1 ps of
offset: hence OFFSET_TOL and the correction to zero net charge of step 3, which takes the charge
out of the same waveform that carries it. Checks (design runs, /8, band 8, code 8, vlock 0.3132 V,
tt 125 C): with trapezoidal integration, five runs at 20 ps between 1.58 and 1.69 ps of offset
left -0.022 to +0.018 fC a cycle and read A 14.2, 16.1, 6.4, 14.4, 17.2 uV as run and 7.23, 6.81,
6.10, 7.36, 6.57 uV corrected; at tmax 1 ps the search settled at 1.525 ps with 0.0001 fC left and
read A = 5.37 uV (208 s). The bench integrates by Gear's method (second order): at ss -40 C the
trapezoidal runs stopped on "timestep too small" (node iref, the bias block's reference input) at
the first edge after the operating point, whatever the time step, trtol, reltol, abstol, rshunt,
KLU or the moment of the PFD's release; Gear ran. Gear at 20 ps read A = 6.12 uV (settled offset
1.94 ps) in the same check: 14 % (1.1 dB) above the 1 ps trapezoidal run, on the safe side.
Once the PFD carried its near section (FC-7), Gear runs too stopped on "timestep too small" at
the PFD core's node xpfd.sxu, on the first edges of the probe run (tt -40 C and ss -40 C, /6,
clean-clone run of f31ef97; ss -40 C, /8, with the tran line's step at 0.1 ps). On those three
saved decks a charge tolerance of 1e-16 C (chgtol, against ngspice's 1e-14) ran, at about three
times the time points; abstol 1e-12 ran two of the three, a step of 0.1 ps or tmax 1 ps ran the
first two; trapezoidal, reltol 1e-3, maxord 2, gmin 1e-15 and vntol 1e-7 did not (design runs;
docs/design-notes.md, Whole loop and benches). So a mode whose run stops on its time step is run
again, all its runs, with OPTIONS_RETRY (chgtol 1e-16) in its own folder, and says so on stderr.

Run time (wall, one ngspice at a time, the machine under a load of 6.5-8.7 on 8 cores, design
runs of 21 December 2026): 112-166 s at tt and ss, 124-126 s at ff 125 C, 206-211 s at ff -40 C,
over the 3 minutes aimed at (its pump runs take 20-27 s each against 14-20 s at tt; with the
V-to-I of the working tree of that day its DC run took 34 s against 13 s). Holding the fine run's
first level twice added 2.5 s at ss 125 C (126 s) and moved that level's reading by 0.05 %.

Nothing else goes to stdout; each mode's details (band, vlock, Kvco, offset, A, the net charge
left, run times) go to stderr as `spur: ...` lines and to spur_summary.txt in the run folder. Any
failed simulation, a figure that cannot be read or a check above that fails exits non-zero.
Under signoff the header, the netlist and the run folder come from $SIGNOFF_HEADER,
$SIGNOFF_NETLIST and $SIGNOFF_DIR. By hand:
    python3 benches/spur.py --corner ss --temp 125 --workdir D
"""
from __future__ import annotations

import argparse
import os
import re
import sys
import time
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import measure  # noqa: E402
import pump  # noqa: E402
import spice  # noqa: E402
import vco  # noqa: E402
from params import RING_SETTLE, RING_STEP, header_temp  # noqa: E402
from wholeloop import clock_pwl  # noqa: E402

FREF = 500e6
TREF = 1 / FREF
MODES = (6, 7, 8)
CELLS = ["bias", "pfd", "cp", "lf", "v2i", "ring", "ls"]
DC_STEP = 0.02             # V, the DC sweep of vctrl
RING_V = (0.15, 0.55)      # V: the coarse ring run spans ictl(band 0, 0.15 V) .. ictl(band 15, 0.55 V)
F_SPAN = (2.75e9, 4.25e9)  # Hz: the fine run spans the ictl the coarse parabola gives these
RING_LEVELS = 4            # levels of the fine run (each level of both runs: RING_STEP, RING_SETTLE)
RING_TMAX = 2e-12          # s, largest time step of the ring runs (benches/vco.py's deck has 1 ps)
EDGE = 20e-12              # s, 0-100 % ramp of the ideal ref and fb edges
T_FIRST = 1.0e-9           # s, the first reference edge
RSTN_LEAD = 0.5e-9         # s, the PFD leaves reset this long before the first reference edge
WIN_LEAD = 0.5e-9          # s, a cycle's window starts this long before its reference edge
PROBE = 2e-12              # s, the second offset of the first run
LOCK_CYCLES = 5            # cycles of each run at the settled offset ...
READ_FROM = 4              # ... of which cycles READ_FROM..LOCK_CYCLES are read (see the header)
SETTLED_SPREAD = (0.25, 3e-6)   # the read cycles' A may spread by 25 % of their mean or 3 uV, no more
T_TAIL = 0.25e-9           # s, each run goes on this long after its last cycle's window
OFFSET_TOL = 0.25e-12      # s: the net charge left over the charge slope must be under this (header)
MAX_LOCK_RUNS = 3
SLOPE_RANGE = (40e-6, 600e-6)   # A: the charge slope dQ/d(offset) is the pump current
TMAX = 20e-12              # s, largest time step, with trtol = 1 (see the header)
DFT_POINTS = 4000          # uniform points a reference period for the DFT
CPU_S = 600                # s of CPU a run, its fail-safe: 10x the longest, a pump run of 55 s (tt -40 C)
OPTIONS = ".options method=gear reltol=1e-4 abstol=1e-10 rshunt=1e9 trtol=1"
OPTIONS_RETRY = OPTIONS + " chgtol=1e-16"   # a mode whose run stopped on its time step is run again so (see the header)


# ---- measurement ----

def dft_phasor(t, v, f, t0, n, points=DFT_POINTS):
    """Complex amplitude of the component of v at f over n whole periods from t0: v resampled
    (linear interpolation) on `points` uniform points a period, then one DFT bin. A constant and
    every harmonic of f fall out exactly; a component a cos(2 pi f t + p) gives a e^{jp}."""
    t = np.asarray(t, float)
    if n < 1 or t0 < t[0] or t0 + n / f > t[-1] * (1 + 1e-12):
        raise ValueError(f"DFT window {t0:.4g} s + {n} periods outside the waveform "
                         f"{t[0]:.4g}..{t[-1]:.4g} s")
    tt = t0 + np.arange(n * points) / (points * f)
    vv = np.interp(tt, t, np.asarray(v, float))
    return complex(2 * np.mean(vv * np.exp(-2j * np.pi * f * tt)))


integral = measure.integral     # the charge of a window (benches/measure.py)


# ---- 1. the oscillator gain ----

class RingCurve:
    """The ring's f(ictl): a cubic spline through the measured levels, continued outside them on
    the straight line of its end slope (so that it stays rising for the band choice)."""

    def __init__(self, levels, f):
        self.lo, self.hi = float(levels[0]), float(levels[-1])
        self.spline = CubicSpline(levels, f)

    def __call__(self, i):
        i = np.asarray(i, float)
        c = np.clip(i, self.lo, self.hi)
        return self.spline(c) + self.spline(c, 1) * (i - c)

    def slope(self, i):
        return self.spline(np.clip(np.asarray(i, float), self.lo, self.hi), 1)


def ring_run(hdr, cells, vdd, levels, step, settle, wd, lead=False):
    """The ring's frequency at each ideal control current (benches/vco.py's ring deck, at the
    largest time step RING_TMAX), read over the end of each level from `settle` on. With lead, the
    first level is held twice and read only the second time (the ring starts from its DC point,
    as benches/vco.py now does)."""
    held = np.concatenate([levels[:1], levels]) if lead else np.asarray(levels)
    deck, n = re.subn(r"^tran 1p (\S+) 0 1p$", f"tran {RING_TMAX:g} \\1 0 {RING_TMAX:g}",
                      vco.ring_deck(hdr, cells, vdd, held, step), flags=re.M)
    if n != 1:
        raise RuntimeError("spur: benches/vco.py's ring deck has no `tran 1p T 0 1p` line to set")
    spice.run(deck, wd, "ring", cpu_s=CPU_S)
    r = np.loadtxt(wd / "ring.txt")
    first = 1 if lead else 0
    f = np.array([measure.frequency(r[:, 0], r[:, 1], 0.0, k * step + settle,
                                    (k + 1) * step - 10e-12, both=True)
                  for k in range(first, len(held))])
    if np.any(np.diff(f) <= 0):
        raise RuntimeError(f"spur: the ring's frequency is not rising with ictl: {f}")
    return f


def oscillator(hdr, cells, vdd, wd):
    """DC ictl(band, vctrl), vmid and the ring's f(ictl). Returns (vctrl, ictl[b, j], vmid,
    RingCurve, levels, f(levels), run times)."""
    times = {}
    t0 = time.time()
    deck = vco.dc_deck(hdr, cells, vdd, DC_STEP).replace(".endc", "wrdata vmid.txt v(vmid)\n.endc")
    spice.run(deck, wd / "dc", "dc", cpu_s=CPU_S)
    ictl = []
    for b in vco.BANDS:
        d = np.loadtxt(wd / "dc" / f"ictl_b{b}.txt", ndmin=2)
        d = d[np.argsort(d[:, 0])]               # vco.dc_deck sweeps from vdd down to 0
        vctrl = d[:, 0]
        ictl.append(np.abs(d[:, 1]))
    ictl = np.array(ictl)
    if len(vctrl) < int(vdd / DC_STEP) or vctrl[-1] < vdd - DC_STEP - 1e-9 or vctrl[0] > 1e-9:
        raise RuntimeError(f"spur: the DC sweep covers {vctrl[0]:.3f} to {vctrl[-1]:.3f} V only")
    vmid = float(np.mean(np.loadtxt(wd / "dc" / "vmid.txt", ndmin=2)[:, 1]))
    if abs(vmid - vdd / 2) > 0.05 * vdd:
        raise RuntimeError(f"spur: vmid {vmid:.4f} V, not near vdd/2")
    if np.any(np.diff(ictl, axis=1) <= 0):
        raise RuntimeError("spur: ictl not rising with vctrl in every band")
    times["dc"] = time.time() - t0

    # coarse: three levels over ictl(band 0, 0.15 V) .. ictl(band 15, 0.55 V), a parabola
    t0 = time.time()
    lc = np.linspace(np.interp(RING_V[0], vctrl, ictl[0]), np.interp(RING_V[1], vctrl, ictl[15]), 3)
    fc = ring_run(hdr, cells, vdd, lc, RING_STEP, RING_SETTLE, wd / "ring_coarse")
    grid = np.linspace(lc[0], lc[-1], 2001)
    fg = np.polyval(np.polyfit(lc, fc, 2), grid)
    if np.any(np.diff(fg) <= 0):
        fg = np.interp(grid, lc, fc)
    lo, hi = (float(np.interp(f, fg, grid)) for f in F_SPAN)      # clamped to the coarse span
    times["ring_coarse"] = time.time() - t0

    # fine: RING_LEVELS levels where the parabola puts F_SPAN
    t0 = time.time()
    levels = np.linspace(lo, hi, RING_LEVELS)
    fr = ring_run(hdr, cells, vdd, levels, RING_STEP, RING_SETTLE, wd / "ring", lead=True)
    times["ring"] = time.time() - t0
    return vctrl, ictl, vmid, RingCurve(levels, fr), levels, fr, times


def lock_point(vctrl, ictl, vmid, fring, levels, n):
    """The band the search picks for divide-by-n, the lock voltage on it and Kvco there."""
    target = n * FREF
    f_mid = [float(fring(np.interp(vmid, vctrl, ictl[b]))) for b in vco.BANDS]
    band = int(np.argmin([abs(f - target) for f in f_mid]))
    fine = np.arange(vctrl[0], vctrl[-1], 0.25e-3)
    i_b = np.interp(fine, vctrl, ictl[band])
    f_b = fring(i_b)
    if not f_b[0] <= target <= f_b[-1]:
        raise RuntimeError(f"spur: /{n}: band {band} does not reach {target / 1e9:.2f} GHz "
                           f"over 0..{vctrl[-1]:.3f} V")
    k = int(np.nonzero(f_b >= target)[0][0])
    vlock = float(np.interp(target, f_b[k - 1:k + 1], fine[k - 1:k + 1]))
    i_lock = float(np.interp(vlock, vctrl, ictl[band]))
    if not levels[0] <= i_lock <= levels[-1]:
        raise RuntimeError(f"spur: /{n}: the lock current {i_lock * 1e3:.4f} mA lies outside the "
                           f"ring run's levels {levels[0] * 1e3:.4f}..{levels[-1] * 1e3:.4f} mA")
    didv = (np.interp(vlock + DC_STEP, vctrl, ictl[band]) -
            np.interp(vlock - DC_STEP, vctrl, ictl[band])) / (2 * DC_STEP)
    kvco = float(fring.slope(i_lock)) * float(didv)
    return {"n": n, "band": band, "f_vmid": f_mid[band], "vlock": vlock, "ictl": i_lock,
            "kvco": kvco}


# ---- 2. the locked pump ----

def pump_deck(hdr, cells, vdd, code, vlock, offsets, options=OPTIONS):
    """bias + pfd + cp + lf, the filter at vlock, one reference cycle a given fb offset."""
    refs = [T_FIRST + k * TREF for k in range(len(offsets))]
    fbs = [r + o for r, o in zip(refs, offsets)]
    t_end = refs[-1] + TREF - WIN_LEAD + T_TAIL
    bits = [(code >> i) & 1 for i in range(4)]
    t_r = T_FIRST - RSTN_LEAD
    lines = [
        "petring spur bench: bias, pfd, cp and lf locked on ideal edges", hdr, cells,
        f"vsup vdd 0 {vdd}",
        "iiref vdd iref 10u",                      # the 10 uA reference current
        f"vbias_en bias_en 0 {vdd}",
        *(f"vicp{i} icp{i} 0 {vdd if b else 0}" for i, b in enumerate(bits)),
        "xbias iref bias_en icp0 icp1 icp2 icp3 ncp ndac vmid vdd 0 bias",
        "vnd ndac 0 {0.6*vdd}",                    # the V-to-I's DAC diode, as in benches/pump.py
        clock_pwl("vref", "ref", refs, vdd, t_end, EDGE),
        clock_pwl("vfb", "fb", fbs, vdd, t_end, EDGE),
        f"vrst rst_n 0 pwl(0 0 {t_r:.6e} 0 {t_r + 20e-12:.6e} {vdd})",
        "xpfd ref fb rst_n up upb dn dnb near vdd 0 pfd",
        "vpre pre 0 0",
        f"vpump_en pump_en 0 {vdd}",
        "xcp up upb dn dnb ncp pre pump_en vmid outc vdd 0 cp",
        "vm outc vctrl 0",                         # the pump's current into the filter
        "xlf vctrl 0 lf",
        # the top level's wires (spice/petring.sp) on the nets between these blocks
        "cw_ref ref 0 {wire_block}", "cw_fb fb 0 {wire_block}", "cw_rst_n rst_n 0 {wire_block}",
        "cw_near near 0 {wire_block}", "cnear near 0 2f",   # the logic's input on near
        "cw_iref iref 0 {wire_block}", "cw_bias_en bias_en 0 {wire_block}",
        *(f"cw_icp{i} icp{i} 0 {{wire_block}}" for i in range(4)),
        "cw_ndac ndac 0 {wire_block}",
        *(f"cw_{x} {x} 0 {{wire_block*wire_pump}}"
          for x in ("up", "upb", "dn", "dnb", "ncp", "vmid", "vctrl", "pre", "pump_en")),
        # the same values as a .nodeset too: with the .ic alone the initial operating point failed
        # ("trouble with node iref") at ff -40 C, code 7 at 0.3206 V (spur bench, design run)
        f".nodeset v(vctrl)={vlock:.6f} v(xlf.nz)={vlock:.6f}",
        f".ic v(vctrl)={vlock:.6f} v(xlf.nz)={vlock:.6f}",
        options,
        ".control",
        f"tran 0.5p {t_end:.6e} 0 {TMAX:g}",
        "wrdata w.txt v(vctrl) i(vm)",
        ".endc", ".end"]
    return "\n".join(lines) + "\n", refs


def pump_run(hdr, cells, vdd, code, vlock, offsets, wd, options=OPTIONS):
    """One run: (t, vctrl, i into the filter, reference edges, net charge of each cycle)."""
    deck, refs = pump_deck(hdr, cells, vdd, code, vlock, offsets, options)
    spice.run(deck, wd, "pump", cpu_s=CPU_S)
    d = np.loadtxt(wd / "w.txt")
    t, v, i = d[:, 0], d[:, 1], d[:, 3]
    if t[-1] < refs[-1] + TREF - WIN_LEAD + T_TAIL - 1e-12:
        raise RuntimeError(f"spur: the pump run in {wd} stopped at {t[-1]:.4g} s")
    q = [integral(t, i, r - WIN_LEAD, r - WIN_LEAD + TREF) for r in refs]
    return t, v, i, refs, np.array(q)


def locked_ripple(hdr, cells, vdd, code, vlock, wd, options=OPTIONS):
    """The settled offset and the ripple there. Returns a dict (offset, slope, q_left, A, ...)."""
    # first run: two cycles at zero offset, then one at PROBE; cycles 2 and 3 are read
    t, v, _, refs, q = pump_run(hdr, cells, vdd, code, vlock, [0.0, 0.0, PROBE], wd / "probe",
                                   options)
    slope = (q[2] - q[1]) / PROBE
    if not SLOPE_RANGE[0] < slope < SLOPE_RANGE[1]:
        raise RuntimeError(f"spur: net charge against offset {slope * 1e6:.1f} uA (charges "
                           f"{q[1] * 1e15:.4f}, {q[2] * 1e15:.4f} fC): not a pump current")
    # the ripple's phasor against the net charge a cycle, from the same two cycles
    dz_dq = (dft_phasor(t, v, FREF, refs[2] - WIN_LEAD, 1) -
             dft_phasor(t, v, FREF, refs[1] - WIN_LEAD, 1)) / (q[2] - q[1])
    q0 = float(q[1])
    off = -q0 / slope
    runs = []
    for k in range(MAX_LOCK_RUNS):
        t, v, i, refs, q = pump_run(hdr, cells, vdd, code, vlock, [off] * LOCK_CYCLES,
                                    wd / f"lock{k}", options)
        q_left = float(np.mean(q[READ_FROM - 1:]))
        runs.append((off, q_left))
        if abs(q_left / slope) <= OFFSET_TOL:
            break
        off -= q_left / slope
    else:
        raise RuntimeError(f"spur: no settled offset in {MAX_LOCK_RUNS} runs: (offset ps, net "
                           f"charge fC) {[(o * 1e12, x * 1e15) for o, x in runs]}")
    n_read = LOCK_CYCLES - READ_FROM + 1
    t0 = refs[READ_FROM - 1] - WIN_LEAD
    z_run = dft_phasor(t, v, FREF, t0, n_read)
    z = z_run - q_left * dz_dq               # to zero net charge, to first order
    # each cycle's A, each moved to zero net charge by its own charge: how settled the pump is
    per_cycle = [abs(dft_phasor(t, v, FREF, r - WIN_LEAD, 1) - qk * dz_dq) for r, qk in zip(refs, q)]
    read = per_cycle[READ_FROM - 1:]
    if np.ptp(read) > max(SETTLED_SPREAD[0] * np.mean(read), SETTLED_SPREAD[1]):
        raise RuntimeError(f"spur: the ripple is not settled over cycles {READ_FROM}-{LOCK_CYCLES}: "
                           f"A per cycle {' '.join(f'{x * 1e6:.2f}' for x in per_cycle)} uV")
    w = (t >= t0) & (t <= t0 + n_read * TREF)
    np.savetxt(wd / "ripple.txt", np.column_stack([t[w], v[w], i[w]]),
               header="t_s vctrl_v i_into_filter_a (cycles read for the DFT)", fmt="%.6e")
    return {"offset": off, "slope": slope, "q0": q0, "q_left": q_left, "dz_dq": abs(dz_dq),
            "amp": abs(z), "amp_run": abs(z_run), "phase_deg": float(np.degrees(np.angle(z))),
            "amp_cycles": per_cycle, "pp": float(np.ptp(v[w])), "vmean": float(np.mean(v[w])),
            "runs": len(runs) + 1}


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    ap.add_argument("--temp", type=float, default=None)
    ap.add_argument("--workdir", default=None)
    a = ap.parse_args()
    wd = spice.run_folder(a.workdir, "spur")
    hdr = spice.header(a.corner, a.temp)
    cells = spice.cells(CELLS)
    vdd = pump.header_vdd(hdr)
    trim = spice.trim_table()
    t_all = time.time()

    vctrl, ictl, vmid, fring, levels, fr, t_osc = oscillator(hdr, cells, vdd, wd / "osc")
    modes = [lock_point(vctrl, ictl, vmid, fring, levels, n) for n in MODES]
    np.savetxt(wd / "ring_f_vs_ictl.txt", np.column_stack([levels, fr]), header="ictl_A freq_Hz")

    out, notes = [], [f"corner: {a.corner}, temperature {header_temp(hdr):g} C, "
                      f"vdd {vdd} V, vmid {vmid:.4f} V",
                      "oscillator gain runs: " + ", ".join(f"{k} {v:.1f} s" for k, v in t_osc.items()),
                  "ring f(ictl): " + ", ".join(f"{i * 1e3:.4f} mA {f / 1e9:.4f} GHz"
                                                for i, f in zip(levels, fr))]
    for m in modes:
        t0 = time.time()
        code = trim[m["band"]]
        retried = ""
        try:
            r = locked_ripple(hdr, cells, vdd, code, m["vlock"], wd / f"div{m['n']}")
        except spice.SimError as e:
            if "Timestep too small" not in str(e):
                raise
            retried = f"; its runs again with {OPTIONS_RETRY.split()[-1]} after a stop on the time step"
            # not ngspice's words: signoff takes them in a command's output for a failed run
            print(f"spur: /{m['n']}: a run stopped on its time step (its log under "
                  f"{wd / ('div' + str(m['n']))}); every run of this mode again with "
                  f"{OPTIONS_RETRY.split()[-1]}", file=sys.stderr)
            r = locked_ripple(hdr, cells, vdd, code, m["vlock"], wd / f"div{m['n']}_retry",
                              OPTIONS_RETRY)
        spur = float(measure.spur_dbc(r["amp"], m["kvco"], FREF))
        out.append(f"spur_dbc = {spur:.2f}")
        notes.append(
            f"/{m['n']}: band {m['band']} (f at vmid {m['f_vmid'] / 1e9:.4f} GHz), trim code {code}, "
            f"vlock {m['vlock']:.4f} V, ictl {m['ictl'] * 1e3:.4f} mA, Kvco {m['kvco'] / 1e9:.4f} GHz/V; "
            f"settled offset {r['offset'] * 1e12:+.3f} ps (net charge {r['q0'] * 1e15:+.4f} fC a "
            f"cycle at zero offset, slope {r['slope'] * 1e6:.1f} uA, left {r['q_left'] * 1e15:+.5f} fC "
            f"after {r['runs']} runs); ripple A {r['amp'] * 1e3:.4f} mV at {r['phase_deg']:.1f} deg "
            f"(as run {r['amp_run'] * 1e3:.4f} mV; each cycle 1-{LOCK_CYCLES} alone, corrected, "
            f"{' '.join(f'{x * 1e3:.4f}' for x in r['amp_cycles'])} mV; "
            f"{r['dz_dq'] * 1e3 / 1e15:.4f} mV per fC of net charge a cycle), peak-to-peak "
            f"{r['pp'] * 1e3:.3f} mV, mean vctrl {r['vmean']:.4f} V; spur {spur:.2f} dBc; "
            f"{time.time() - t0:.1f} s{retried}")
    notes.append(f"total: {time.time() - t_all:.1f} s")
    (wd / "spur_summary.txt").write_text("\n".join(notes + out) + "\n")
    for line in notes:
        print(f"spur: {line}", file=sys.stderr)
    print("\n".join(out))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimError, RuntimeError, ValueError, OSError) as e:
        print(f"spur: {e}", file=sys.stderr)
        sys.exit(1)
