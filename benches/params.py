"""The loop model's parameter file, measured on the transistor blocks at one corner.

measure_all(corner, wd) runs every block bench the model needs at the corner's own temperature,
through spice.header() and spice.cells() (under signoff: $SIGNOFF_HEADER and $SIGNOFF_NETLIST), and
returns the parameter file of the model's README ("Parameter file"), also written to wd/params.json:

  vco    f(band, vctrl), the ck frequency (the ring's), every band, vctrl 0 to vdd (DR-6):
         benches/vco.py runs 1 and 2 (DC ictl(band, vctrl), transient f(ictl) of the ring into ls),
         on a grid whose last point is vdd itself
  pump   Iup and Idn against the output 0 to vdd at code 8: benches/pump.py's pairs and 5 mV
         grid, swept along one path 0.35 V -> vdd -> 0 (see PUMP_START);
         Icp (UP current) at vmid for every trim code 0..15: one run, alter of the icp pins and an
         operating point a code, the output held at vdd/2 (vmid checked within 0.1 mV of it)
  lf     R, C1, C2 as simulated: the values ngspice gives the lf instance at this corner (its
         res_scale, cap_scale), checked against the AC impedance of the same instance
  pfd    the coincident reset pulse (mean of UP and DN at zero offset) and the near window for
         steady offsets, to 2.5 ps steps (benches/pfd_char.py's sweep; see PFD_COARSE_PS)
  div    ck edge to fb edge through ls + div at 4 GHz, divide by 8 (benches/div_char.py's drive);
         max_hz, the highest frequency at which ls + div divide right in all three modes (the vco
         bench's divider headroom run, benches/div_char.py max_pass_ghz): the model's divider drops
         edges above it (DR-10)
  v2i    the lowest -3 dB frequency from vctrl to ictl, band 8, vctrl 0.2, 0.35, 0.5 V
         (benches/vco.py's AC deck); settle_step and settle_tau_s, the drift after `settle` falls
         (benches/v2i_char.py settle_drift: bias + v2i into the ring's input diode at mode /8's
         search band and lock point, one 15 us transient; d and tau of d (1 - exp(-t/tau)) fitted
         to ictl, d taken to f through the ring's f(ictl) of the vco part), run before the charge
         slope (the kept bands count at settle = 1)
  vmid   the bias block's vmid, in the same DC run as the trim codes
  ring   the ring's own response beyond the V-to-I pole, a pole and a right-half-plane zero
         (benches/ringstep.py: a 5 mV vctrl step at each mode's band and lock point, fitted by
         model/ringfit.py); the lowest pole and the lowest zero of the three modes
  trim   the logic's reset trim table, read from rtl/petring_regs.sv (DR-1: Icp as 16 + code units
         follows ictl at the lock point, N_base + band steps of the band DAC plus vctrl/R0)
  slope  the pump's charge slope near lock (benches/charge_slope.py: bias, pfd, cp and lf on
         ideal edges, the slope of the net charge a cycle against the offset within +-8 ps of the
         settled offset), at the trim code of each band a mode may keep (model/loop.py
         kept_bands) and at three control voltages: the lock point and both ends of that band's
         lock range (model/loop.py lock_range, which states its assumption: the ring's whole table
         scaled by one factor).
         pump.slope: a list of {code, vout_v, slope_a, offset_s, icp_dc_a}, icp_dc_a the table's
         (Iup + Idn)/2 at that code and voltage; one plain line a point in the log with slope/Icp

Any failed simulation, a table that does not reach vdd, or a figure that cannot be read raises:
the command exits non-zero. Each part's run time goes to stderr and to wd/params_times.txt.

Run time. The parameter part took 814 s at tt in the sign-off run of commit 49d9ee0 (a machine
under a load of about 9 on 8 cores). On one machine under a load of about 6 on 8 cores (each
run's CPU time within 1 % of its wall time), that commit's tree took 595 s at tt and this one
310 s at tt, 288 s at ss and 337 s at ff (design runs: the model bench through signoff sim); by
part at tt (old / new, s):
  vco         115 / 100  unchanged (the difference is the machine's load): its grid sets Kvco (the
                         slope of one 25 mV segment), and every cut tried moved fc by over 1 % at
                         some corner (design runs on the sign-off run's tables): 14 or 12 ictl
                         levels instead of 18, up to 1.9 %; a 1.5 ps step, 1.9 % (ss); 2 ps, 0.6 %
                         (tt); levels read over 4-5 ns instead of 4-6 ns, 1.4 % (ss); reltol 1e-3,
                         f itself by up to 0.8 % (tt)
  pump_table   90 /  23  one sweep path, one operating point (PUMP_START, PUMP_OPTIONS)
  codes, lf    39 /  36  the loop filter in a deck of its own (the code run's operating points
                         were 18, now 16); tried without gain: the code pins moved as a Gray
                         sequence in one DC sweep (ngspice still stepped gmin at every change),
                         a .nodeset from code 8, noopiter, gminfactor=100
  pfd         134 /  87  the first edge at 0.5 ns (was 2 ns), the fine offsets by bisection
                         (PFD_HALVINGS, PFD_T0)
  div          23 /  10  10 cycles, two fb edges (DIV_CYCLES)
  v2i_pole      1 /   1  unchanged
  ring        193 /  53  12 ns at 5 ps (was 15 ns at 2 ps; benches/ringstep.py's header)
The figures kept, against the sign-off run of commit 49d9ee0 (its parameter files and the model
bench's figures), the same design runs at tt, ss and ff: reset pulse, near window, divider delay,
lf, vmid, V-to-I pole and the whole vco table equal; the pump table within 0.032 uA at every point,
Icp at every code within 0.002 uA; the ring's lowest pole -0.3 %, -1.7 %, -0.2 % (tt, ss, ff),
lowest zero -0.4 %, +0.9 %, +0.2 %; fc within 0.04 %, phase margin within 0.10 degrees, cold lock
and all six relocks equal at every corner.

    python3 benches/params.py --corner tt --out tests/cases/params_tt.json   (make cases)
    python3 benches/params.py --corner tt --pfd-only tests/cases/params_tt.json \
        --also tests/cases/params_tt_cold.json   (the PFD part alone, written into the files)
"""
from __future__ import annotations

import argparse
import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import charge_slope  # noqa: E402
import div_char  # noqa: E402
import pfd_char  # noqa: E402
import pump  # noqa: E402
import ringstep  # noqa: E402
import spice  # noqa: E402
import v2i_char  # noqa: E402
import vco  # noqa: E402

FREF = 500e6
CODES = range(16)
VCO_POINTS = 28          # vctrl grid: 0 to vdd in 28 steps (25 mV at tt, the oscillator bench's step)
# The ring's frequency settles after each step of ictl with a time constant of 0.7-1.3 ns (its
# replica loop). Read over 1.2-4 ns of 4 ns levels (the oscillator bench) it is 0.3-1.9 % low at tt;
# over 4-6 ns of 6 ns levels within 0.11 % of 8 ns levels read over 5.5-8 ns (design run, tt).
# At ss it settles more slowly: the sign-off run of commit 49d9ee0's levels read again over 4-5 ns
# instead of 4-6 ns moved f by up to 0.25 % at ss (0.07 % at tt, 0.03 % at ff), so ss's 6 ns
# levels are likely further from settled than tt's 0.11 % (not measured with longer levels).
RING_STEP, RING_SETTLE = 6e-9, 4e-9
# Trim codes: out held at vdd/2; vmid must lie within CODE_VMID_TOL of it (Iup's slope there, about
# -50 uA/V at tt, makes that under 3e-5 of Icp). ngspice's default of 500 Newton iterations before
# gmin stepping cost 18 s an operating point on the pump's stacks; 100 cost 4 s and moved Icp by
# under 1 ppm against a DC sweep (design runs, tt). One op a code: a DC sweep over the code took
# as long as an op a point.
CODE_OPTIONS = """.options abstol=1e-10 rshunt=1e9 itl1=100 itl2=100
"""
CODE_VMID_TOL = 0.1e-3
ICP_UNIT = 2.5e-6 * 10 / 3     # A: Icp a unit of 16 + code (docs/interfaces.md), for a sanity range
# PFD: a coarse sweep (one cycle an offset) brackets each near edge within 10 ps; steady offsets
# (each held two cycles, read on the second: at a window edge the first cycle after a change of
# offset can read otherwise) then halve each bracket twice, both sides in one run a halving: the
# edge to +-1.25 ps, on the same 2.5 ps grid inside the coarse bracket as the three steady offsets
# a side that one run read before. The bisection reads two of the three and takes near as
# one-sided in the offset, which the three-offset run checked (it read so in the sign-off run of
# commit 49d9ee0 at tt, ss and ff). An edge within about 2 ps of a coarse offset can read up to
# 2 ps nearer (tt: early edge -23.75 ps against -25.6 ps from steady bisection to +-0.63 ps, which
# took 27 cycles and more: 334 s at tt).
# The PFD costs 1.6-2.3 s a simulated ns under a load of about 6 on 8 cores (3 s on the loaded
# machine of the sign-off run of commit 49d9ee0). The part is a run of 10 coarse cycles and two runs
# of 5 cycles (an aligned one, then two steady offsets), each after a 0.5 ns lead: each run's first
# ref edge comes at PFD_T0 with rst_n released at PFD_RSTN (pfd_char.py's bench: 2 ns and 1 ns).
# The aligned cycle stays before the first probe: without it the first probe read otherwise at ss
# (-37.4 ps read near = 0 on both cycles straight after the reset and 1 after an aligned cycle,
# which moved the early edge from -38.6 to -36.2 ps; design run), and the sign-off run's fine run
# repeated with the short lead and its aligned cycle read as it did, all 12 cycles (ss, design run).
# Largest step 1 ps (pfd_char.py's): at 2 ps the reset pulse read 0.26 ps (0.9 %) longer and a fine
# sweep stopped on "timestep too small"; at 5 ps it read 1.9 ps longer (design runs, tt); at 20 ps
# with reltol 1e-4 the coarse run stopped on "timestep too small" at its first edge (design run, tt).
PFD_COARSE_PS = (-45, -35, -25, -15, 0, 15, 25, 35, 45)
PFD_HALVINGS = 2
PFD_T0, PFD_RSTN = 0.5e-9, 0.25e-9
# The steady runs stopped on "timestep too small" (node vrst#branch) with probes at 17.5, 22.5, 40 and
# 42.5 ps (ff, tt, ss), each time at a ref or fb edge, and ran when the probes moved by 0.31 ps: the
# probes sit 0.11 ps off the 2.5 ps grid, then move as listed (cause not found; design runs)
PFD_NUDGE_PS = (0.11, 0.37, -0.23)
PFD_TMAX = 1e-12
DIV_F_GHZ = 4.0          # the divider's delay is read at the /8 output frequency
# ls + div at 4 GHz, /8, from the reset release: fb edges near cycles 1.7 and 9.7; the delay is the
# mean of both. At tt every edge, the first included, read 31.125 ps at a 1 ps step and 31.101 ps
# at 0.5 ps; benches/div_char.py's 40-cycle run at 0.5 ps read 31.1 ps (design runs). The sign-off
# run of commit 49d9ee0 ran 18 cycles (edges at 1.7, 9.7, 17.7) and read the same delay at all three
# edges to 0.001 ps at tt, ss and ff (31.125, 42.128, 23.635 ps): 10 cycles, two edges, are read.
DIV_CYCLES = 10
DIV_TMAX = 1e-12
# A: a pump current the wrong way at a rail, up to this, is written as 0. With the pump's slvt
# switches (CL-3's headroom) the off DN switch leaks once out rises above the amplifier's range
# (x no longer follows out there): "Iup" with UP alone on read -1.08 uA at out = vdd at ss 125 C
# (model bench at ss on f0ff26b); a false operating point reads tens of uA
IREV_MAX = 2e-6
# Pump table: benches/pump.py's pairs and 5 mV grid, 0 to vdd, but one DC sweep along the path
# 0.35 V -> vdd -> 0 instead of four sweeps out from 0.35 V: ngspice finds a fresh operating point
# (dynamic gmin stepping, thousands of Newton iterations on the pump's stacks) at the start of
# every sweep, and the four cost more than the 140 points. itl1=100 as for the trim codes (the
# operating point goes to gmin stepping after 100 iterations instead of 500); itl2 stays 500 for
# the sweep's points. Design runs against the sign-off run of commit 49d9ee0 (its four sweeps):
# tt 27.5 s against 141 s there (a loaded machine), every point within 0.032 uA of it; ff at
# -40 C (where a single sweep 0 -> vdd once failed near vdd) 31.0 s, within 0.010 uA.
PUMP_START = pump.MID      # V, where benches/pump.py's sweep starts too
PUMP_OPTIONS = """.options abstol=1e-10 rshunt=1e9 itl1=100 itl2=500
"""
# The stretch 0.35 V..vdd is passed twice (up, then down): the two readings of Iup agreed within
# 19 nA at tt and 5 nA at ff (design runs); more than this means two operating points
PUMP_TWICE_TOL = 0.5e-6
# s of CPU a run, its fail-safe: 9x the longest idle run, the pump table of the trim fault's copy
# at ff (199 s; the tuning table's ring run 126 s)
CPU_S = 1800


def _header_value(hdr: str, pattern: str, what: str) -> float:
    m = re.search(pattern, hdr, re.M | re.I)
    if not m:
        raise RuntimeError(f"params: no {what} in the header")
    return float(m.group(1))


def header_temp(hdr: str) -> float:
    if "SIGNOFF_TEMP" in os.environ and not re.search(r"^\s*\.temp\b", hdr, re.M | re.I):
        return float(os.environ["SIGNOFF_TEMP"])
    return _header_value(hdr, r"^\s*\.temp\s+([-+0-9.eE]+)", ".temp line")


# ---- vco: f(band, vctrl), 0 to vdd ----

def measure_vco(hdr, cells, vdd, wd):
    vctrl, ictl, f, levels, fr = vco.tuning(hdr, cells, vdd, wd, vstep=vdd / VCO_POINTS,
                                            t_step=RING_STEP, settle=RING_SETTLE)
    np.savetxt(wd / "ring_f_vs_ictl.txt", np.column_stack([levels, fr]), header="ictl_A freq_Hz")
    if len(vctrl) != VCO_POINTS + 1 or abs(vctrl[0]) > 1e-9 or abs(vctrl[-1] - vdd) > 1e-6:
        raise RuntimeError(f"params: vco grid {vctrl[0]:.4f}..{vctrl[-1]:.4f} V in {len(vctrl)} "
                           f"points, not 0..{vdd} in {VCO_POINTS + 1}")
    if ictl.min() < levels[0] or ictl.max() > levels[-1]:
        raise RuntimeError("params: ictl outside the ring run's levels")
    for b in vco.BANDS:
        if np.any(np.diff(f[b]) <= 0):
            raise RuntimeError(f"params: band {b}: f not rising with vctrl")
    return {"vctrl_v": [round(float(v), 6) + 0.0 for v in vctrl],
            "f_hz": [[float(f"{x:.6e}") for x in f[b]] for b in vco.BANDS]}


# ---- pump: the table at code 8 (benches/pump.py), Icp at vmid for every code, vmid, lf ----

def pump_table_deck(hdr, cells, vdd, lo=0.0, hi=None):
    """benches/pump.py's two bias + cp pairs (pump.pair()), their output swept along one path:
    PUMP_START -> hi (default vdd) -> lo in steps of pump.STEP, a control x swept 0, 1, 2 ...
    moving the output source through the path (a B source: exact at each whole x).
    Returns (deck, points up, points down)."""
    hi = vdd if hi is None else hi
    n_up, n_dn = round((hi - PUMP_START) / pump.STEP), round((hi - lo) / pump.STEP)
    if (n_up < 1 or n_dn <= n_up or abs(n_up * pump.STEP - (hi - PUMP_START)) > 1e-9
            or abs(n_dn * pump.STEP - (hi - lo)) > 1e-9):
        raise RuntimeError(f"params: the pump path {PUMP_START} -> {hi} -> {lo} V is not on the "
                           f"{pump.STEP * 1e3:g} mV grid")
    path = (f"v(x) < {n_up} ? {PUMP_START} + v(x) * {pump.STEP} : "
            f"{hi} - (v(x) - {n_up}) * {pump.STEP}")
    return hdr + cells + f"""
* ---- pump table: pairs of bias + cp, UP alone on in the first of each, UP and DN in the second;
* the output swept {PUMP_START} V -> {hi} V -> {lo} V in one DC sweep (one operating point) ----
{PUMP_OPTIONS}vdd vdd 0 {vdd}
vss vss 0 0
vhi hi 0 {vdd}
vx x 0 0
bsw sw 0 v = {path}
{pump.pair()}.control
dc vx 0 {n_up + n_dn} 1
wrdata pump_path.dat v(sw) i(vo1) i(vo2)
.endc
.end
""", n_up, n_dn


def measure_pump_table(hdr, cells, vdd, wd, lo=0.0, hi=None):
    """Iup, Idn against out, lo to hi (default 0 to vdd) at code 8: benches/pump.py's pairs on one
    sweep path. Returns the table (out, Iup, Idn), out ascending; also in wd/pump_curves.dat."""
    hi = vdd if hi is None else hi
    deck, n_up, n_dn = pump_table_deck(hdr, cells, vdd, lo, hi)
    try:
        spice.run(deck, wd, "pump", cpu_s=CPU_S)
    except spice.SimError:
        if lo != 0.0 or hi != vdd:
            raise
        # the one path can lose its operating point where two sweeps out from 0.35 V do not (the
        # trim fault's copy at ff -40 C: "trouble with node iref1" at 0.71 V on the way up): the
        # pump bench's own two sweeps then, which must reach both rails
        # in the bench's own words: signoff voids a run whose output holds ngspice's error lines,
        # and these stay in the run's pump.log
        print(f"params: the pump's one-path sweep stopped (ngspice's lines in {Path(wd).name}/pump.log);"
              " the pump bench's two sweeps out from 0.35 V instead", file=sys.stderr, flush=True)
        return pump_table_two_sweeps(hdr, cells, vdd, Path(wd) / "two_sweeps")
    d = np.loadtxt(wd / "pump_path.dat", ndmin=2)
    if len(d) != n_up + n_dn + 1 or abs(d[-1, 0] - (n_up + n_dn)) > 1e-9:
        raise RuntimeError(f"params: the pump sweep stopped after {len(d)} of {n_up + n_dn + 1} points")
    v, i1, i2 = d[:, 1], d[:, 3], d[:, 5]
    up, down = slice(0, n_up + 1), slice(n_up, None)
    # the stretch PUMP_START..hi is passed twice: two readings that differ are two operating points
    v2, i2nd = v[down][:n_up + 1][::-1], i1[down][:n_up + 1][::-1]
    twice = np.abs(np.interp(v2, v[up], i1[up]) - i2nd)
    if twice.max() > PUMP_TWICE_TOL:
        raise RuntimeError(f"params: the pump's Iup differs by {twice.max() * 1e6:.2f} uA between the two "
                           f"passes at {v2[int(np.argmax(twice))]:.3f} V: two operating points")
    v, iup, net = v[down][::-1], i1[down][::-1], i2[down][::-1]
    curves = np.column_stack([v, iup, iup - net])          # out, Iup, Idn = Iup - (Iup - Idn)
    return finish_pump_table(curves, wd, lo, hi)


def finish_pump_table(curves, wd, lo=0.0, hi=None):
    """The table (out ascending, Iup, Idn) written to wd/pump_curves.dat, checked and returned with
    a wrong-way current at a rail (up to IREV_MAX) written as 0."""
    v = curves[:, 0]
    hi = v[-1] if hi is None else hi
    np.savetxt(Path(wd) / "pump_curves.dat", curves, header="out_V Iup_A Idn_A", fmt="%.6e")
    # at the rails a switch may pass a few nA the wrong way (Idn at 0 V, Iup at vdd): the table
    # gives each switch's current, and the model takes none below 0, so these are written as 0
    rev = curves[:, 1:].min()
    if rev < -IREV_MAX:
        raise RuntimeError(f"params: a pump current reads {rev * 1e6:.2f} uA the wrong way")
    curves[:, 1:] = np.maximum(curves[:, 1:], 0.0)
    if abs(v[0] - lo) > 1e-6 or abs(v[-1] - hi) > 1e-6:
        raise RuntimeError(f"params: the pump table covers {v[0]:.3f}..{v[-1]:.3f} V, not {lo}..{hi}")
    return curves


def pump_table_two_sweeps(hdr, cells, vdd, wd):
    """The table (out, Iup, Idn), 0 to vdd, from benches/pump.py's deck (two sweeps out from
    0.35 V, a fresh operating point each); a table that stops short of a rail raises."""
    wd = Path(wd)
    wd.mkdir(parents=True, exist_ok=True)
    log = spice.run(pump.dc_deck(hdr, cells, vdd), wd, "pump", cpu_s=CPU_S, strict=False)
    pump.write_parts(wd, vdd)
    curves, short, notes = pump.table(wd, vdd, log)
    if short > 0:
        raise RuntimeError("params: the pump table stops short: " + "; ".join(notes))
    return finish_pump_table(curves, wd, 0.0, vdd)


def code_deck(hdr, cells, vdd, vout):
    """Bias + cp with UP alone on and out on a source at vout; the trim code set by alter of the
    icp pins, one operating point a code."""
    runs = []
    for code in CODES:
        runs += [f"alter vc{b} dc={vdd if (code >> b) & 1 else 0}" for b in range(4)]
        runs += ["op", f"let code{code:02d}_icp = i(vo)", f"let code{code:02d}_vmid = v(vmid)",
                 f"print code{code:02d}_icp code{code:02d}_vmid"]
    return hdr + cells + f"""
* ---- trim codes: bias + cp, UP alone on (up = 1, dn = 0), out on a source at vdd/2 ----
{CODE_OPTIONS}vdd vdd 0 {vdd}
vss vss 0 0
vhi hi 0 {vdd}
vsw sw 0 {vout}
iiref vdd iref 10u
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
xb iref hi c0 c1 c2 c3 ncp ndac vmid vdd vss bias
vnd ndac 0 {{0.6*vdd}}
xc hi 0 0 hi ncp 0 hi vmid out vdd vss cp
vo out sw 0
.control
{chr(10).join(runs)}
.endc
.end
"""


def lf_deck(hdr, cells):
    """The loop filter alone, from an AC current source: its element values as simulated. (In a
    deck of its own: the operating points of the op and the AC analysis cost no transistors.)"""
    return hdr + cells + f"""
* ---- the loop filter alone, from an AC current source (the code run's options: rshunt) ----
{CODE_OPTIONS}ilf 0 lfo dc 0 ac 1
xlf lfo 0 lf
rlfdc lfo 0 1e12
.control
op
print @r.xlf.r1[resistance] @c.xlf.c1[capacitance] @c.xlf.c2[capacitance]
* from 100 kHz: below it the 1 GOhm rshunt on the filter's nodes shows (1e-3 at 10 kHz)
ac dec 10 1e5 1e10
wrdata lf_ac.dat v(lfo)
.endc
.end
"""


def lf_impedance(r, c1, c2, f):
    s = 2j * np.pi * np.asarray(f)
    return 1 / (s * c2 + 1 / (r + 1 / (s * c1)))


def measure_lf(hdr, cells, wd):
    """The loop filter's R, C1, C2 as ngspice sets them at this corner (its res_scale and
    cap_scale), checked against the instance's own AC impedance (which catches any element the
    names miss). Returns ({"r_ohm", "c1_f", "c2_f"}, the largest relative impedance error)."""
    lf_log = spice.run(lf_deck(hdr, cells), wd, "lf", cpu_s=CPU_S)
    vals = {}
    for key, elem, name in (("r_ohm", "r.xlf.r1", "resistance"), ("c1_f", "c.xlf.c1", "capacitance"),
                            ("c2_f", "c.xlf.c2", "capacitance")):
        m = re.search(r"@%s\[%s\]\s*=\s*([-+0-9.eE]+)" % (re.escape(elem), name), lf_log, re.I)
        if not m:
            raise RuntimeError(f"params: lf {elem} not printed by ngspice")
        vals[key] = float(m.group(1))
    d = np.loadtxt(Path(wd) / "lf_ac.dat", ndmin=2)
    f, z = d[:, 0], d[:, 1] + 1j * d[:, 2]
    zm = lf_impedance(vals["r_ohm"], vals["c1_f"], vals["c2_f"], f)
    err = float(np.max(np.abs(z / zm - 1)))
    if err > 1e-3:
        raise RuntimeError(f"params: lf impedance differs from R, C1, C2 by {err * 100:.2f} %")
    return vals, err


def measure_codes(hdr, cells, vdd, wd):
    """Icp at vmid for codes 0..15, vmid, and the loop filter's R, C1, C2."""
    vout = round(vdd / 2, 5)
    lf, err = measure_lf(hdr, cells, wd)
    log = spice.run(code_deck(hdr, cells, vdd, vout), wd, "codes", cpu_s=CPU_S)
    fig = spice.figures(log)
    icp, vmids = [], []
    for code in CODES:
        if f"code{code:02d}_icp" not in fig or f"code{code:02d}_vmid" not in fig:
            raise RuntimeError(f"params: code {code}: no operating point printed")
        i, vmid = fig[f"code{code:02d}_icp"], fig[f"code{code:02d}_vmid"]
        design = ICP_UNIT * (16 + code)
        if not 0.25 * design < i < 4 * design:
            raise RuntimeError(f"params: code {code}: Icp {i * 1e6:.2f} uA, not within 0.25-4 x "
                               f"{design * 1e6:.1f} uA: a false operating point")
        if abs(vmid - vout) > CODE_VMID_TOL:
            raise RuntimeError(f"params: code {code}: vmid {vmid:.5f} V is more than "
                               f"{CODE_VMID_TOL * 1e3:.1f} mV from the output's {vout} V")
        icp.append(i)
        vmids.append(vmid)
    if np.ptp(vmids) > 1e-4:
        raise RuntimeError("params: vmid moves with the trim code")
    return lf, icp, float(np.mean(vmids)), err


# ---- pfd: reset pulse and near window ----

def steady_sweep(corner, temp, offs_ps, wd, hdr, cells):
    """Rows of pfd_char.sweep for steady offsets: each offset held for two reference cycles and
    read on the second. (At a window edge the first cycle after a change of offset can read
    otherwise: at tt, -25 ps read near = 1 after an aligned cycle and 0 after -35 ps.)"""
    offs = [x * 1e-12 for x in offs_ps for _ in (0, 1)]
    rows, _, _ = pfd_char.sweep(corner, temp, offs, wd, wd.name, hdr=hdr, cells=cells, tmax=PFD_TMAX,
                                t0=PFD_T0, rstn_at=PFD_RSTN)
    return rows[1::2]


def steady_probe(corner, temp, offs_ps, wd, hdr, cells):
    """steady_sweep at offs_ps moved by PFD_NUDGE_PS[0]; when the run stops on "timestep too
    small", by the next entry, and so on. Returns (offsets used, rows)."""
    for k, nudge in enumerate(PFD_NUDGE_PS):
        offs = [x + nudge for x in offs_ps]
        try:
            return offs, steady_sweep(corner, temp, offs, wd.with_name(f"{wd.name}_{k}"), hdr, cells)
        except spice.SimError as e:
            if "timestep too small" not in str(e).lower() or k == len(PFD_NUDGE_PS) - 1:
                raise
            # ngspice's lines stay in the run's log (signoff voids a run whose output holds them)
            print(f"params: pfd: probes {offs} ps: the run stopped on its time step; moving them to "
                  f"{PFD_NUDGE_PS[k + 1]:+} ps off the grid", file=sys.stderr)


def measure_pfd(corner, temp, hdr, cells, wd):
    rows, _, _ = pfd_char.sweep(corner, temp, [x * 1e-12 for x in PFD_COARSE_PS], wd / "coarse",
                                "coarse", hdr=hdr, cells=cells, tmax=PFD_TMAX, t0=PFD_T0,
                                rstn_at=PFD_RSTN)
    z = [r for r in rows if abs(r["off"]) < 1e-15][0]
    if not (np.isfinite(z["up"]) and np.isfinite(z["dn"])):
        raise RuntimeError("params: pfd: no coincident pulse at zero offset")
    if not z["near"]:
        raise RuntimeError("params: pfd: near = 0 at zero offset")
    # the coarse bracket of each edge: the last offset read near, the first read not near (in ps)
    inside, outside = {}, {}
    for sd in (-1, +1):
        walk = sorted((r for r in rows if r["off"] * sd >= 0), key=lambda r: abs(r["off"]))
        k = next((i for i, r in enumerate(walk) if not r["near"]), None)
        if k is None:
            raise RuntimeError(f"params: pfd: no near edge on the {'early' if sd < 0 else 'late'} "
                               f"side within {PFD_COARSE_PS[0]}..{PFD_COARSE_PS[-1]} ps")
        inside[sd], outside[sd] = walk[k - 1]["off"] * 1e12, walk[k]["off"] * 1e12
    # fine: each bracket halved PFD_HALVINGS times by a steady offset at its middle, both sides in
    # one run a halving. The brackets' ends on the grid (g_*) choose the probes; the ends as run
    # (with the nudge off the grid) give the edge, the middle between the last offset read near
    # and the first read not near, going outward
    g_in, g_out = dict(inside), dict(outside)
    for h in range(PFD_HALVINGS):
        mid = {sd: 0.5 * (g_in[sd] + g_out[sd]) for sd in (-1, +1)}
        used, res = steady_probe(corner, temp, [mid[-1], mid[+1]], wd / f"fine{h}", hdr, cells)
        for sd, x, r in zip((-1, +1), used, res):
            if r["near"]:
                g_in[sd], inside[sd] = mid[sd], x
            else:
                g_out[sd], outside[sd] = mid[sd], x
    edge = {sd: 0.5 * (inside[sd] + outside[sd]) * 1e-12 for sd in (-1, +1)}
    return {"reset_s": float(f"{0.5 * (z['up'] + z['dn']):.4e}"),
            "near_lo_s": float(f"{-edge[-1]:.4e}"), "near_hi_s": float(f"{edge[+1]:.4e}")}


# ---- div: ck edge to fb edge ----

def measure_div(hdr, cells, vdd, wd):
    """ls + div driven as benches/div_char.py drives them (the ring's smallest swing), /8."""
    T = 1e-9 / DIV_F_GHZ
    deck = "\n".join([
        hdr, cells, "vdd vdd 0 {vdd}", div_char._drive(DIV_F_GHZ, vdd),
        f"vrst rstn 0 pwl(0 0 {div_char.T_REL} 0 {div_char.T_REL + 20e-12} {vdd})",
        "vs0 s0 0 0", f"vs1 s1 0 {vdd}",
        "xls inp inn ck vdd 0 ls", f"cck ck 0 {div_char.C_CK}",
        "xdiv ck s0 s1 rstn fb vdd 0 div", f"cfb fb 0 {div_char.C_FB}",
        ".options method=trap " + div_char.OPTIONS,
        f".tran 0.5p {div_char.T_REL + DIV_CYCLES * T:.6g} 0 {DIV_TMAX:g}",
        ".control", "run", "wrdata ck.dat v(ck) v(fb)", ".endc", ".end"]) + "\n"
    spice.run(deck, wd, "div", cpu_s=CPU_S)
    d = np.loadtxt(wd / "ck.dat")
    t, ck, fb = d[:, 0], d[:, 1], d[:, 3]
    r = div_char._rising(t, ck, vdd / 2)
    e = div_char._rising(t, fb, vdd / 2)
    if len(e) != 2:
        raise RuntimeError(f"params: div: {len(e)} fb edges in {DIV_CYCLES} ck cycles at /8, not 2")
    dly = np.array([x - r[r < x].max() for x in e])
    if np.ptp(dly) > 1e-12:
        raise RuntimeError(f"params: div: the delays {dly * 1e12} ps differ by more than 1 ps")
    return float(dly.mean())


def measure_div_limit(hdr, cells, wd):
    """The highest ck frequency (Hz) at which ls + div divide right in all three modes: the vco
    bench's divider headroom run (benches/div_char.py max_pass_ghz, the last passing step of its
    bisection, about 2.8 % under the first failing one). The model's divider drops edges above it
    (DR-10); a divider that fails at the bisection's lowest frequency raises."""
    f = div_char.max_pass_ghz(hdr, cells, wd)
    if not f > 0:
        raise RuntimeError(f"params: div: ls + div do not divide right at {div_char.F_LO} GHz")
    return f * 1e9


# ---- ring: its own response beyond the V-to-I pole ----

def ring_runs(hdr, cells, vdd, p, wd):
    """The ring's pole and right-half-plane zero (benches/ringstep.py) at each mode's band and lock
    point on the table just measured: one callable a mode, each returning its fit with mode, band
    and vctrl. The file keeps the lowest pole and the lowest zero of the three (at most 0.8
    degrees of phase margin below each mode's own, design runs tt, ss, ff)."""
    from model.loop import lock_vctrl, search_band
    from model.params import load
    P = load(p)

    def one(n):
        band = search_band(P, n)
        v = lock_vctrl(P, band, n)
        if v is None:
            raise RuntimeError(f"params: ring: mode /{n}: band {band} does not reach {n * FREF / 1e9} GHz")
        r = ringstep.measure_ring(hdr, cells, vdd, band, v, Path(wd) / f"ring{n}",
                                  v2i_pole_hz=p["v2i"]["pole_hz"])
        return dict(r, mode=n, band=band, vctrl=v)
    return [lambda n=n: one(n) for n in (6, 7, 8)]


# ---- v2i: the drift of ictl after `settle` falls ----

DRIFT_MODE = 8           # the drift is read at this mode's search band and lock point


def measure_settle_drift(hdr, cells, vdd, p, wd, ring_curve):
    """v2i.settle_step and settle_tau_s: the drift of ictl after `settle` falls (benches/v2i_char.py
    settle_drift: bias + v2i into the ring's input diode, one 15 us transient) at mode /8's search
    band and lock point on the table just measured, d and tau fitted to d (1 - exp(-t/tau)).
    The model multiplies f by it, so d is taken to the ring's frequency through the ring's f(ictl)
    of the vco part (ring_curve: ictl in A, f in Hz): d_f = f(ictl1 (1 + d)) / f(ictl1) - 1, with
    ictl1 the current at settle = 1 (the ring's local slope; the tau is ictl's)."""
    from model.loop import lock_vctrl, search_band
    from model.params import load
    P = load(p)
    band = search_band(P, DRIFT_MODE)
    v = lock_vctrl(P, band, DRIFT_MODE)
    if v is None:
        raise RuntimeError(f"params: settle drift: band {band} does not reach {DRIFT_MODE * FREF / 1e9} GHz")
    r = v2i_char.settle_drift(hdr, cells, vdd, band, v, wd)
    rc = np.loadtxt(ring_curve)
    lv, fr = rc[:, 0], rc[:, 1]
    i1 = r["ictl_a"]
    if not lv[0] <= i1 <= lv[-1]:
        raise RuntimeError(f"params: settle drift: ictl {i1 * 1e3:.4f} mA outside the ring run's levels")
    r["f_step"] = float(np.interp(i1 * (1 + r["step"]), lv, fr) / np.interp(i1, lv, fr) - 1)
    print(f"params: settle drift at /{DRIFT_MODE} (band {band}, {v:.4f} V): ictl {r['step'] * 100:+.4f} %, "
          f"tau {r['tau_s'] * 1e6:.3f} us (fit rms {r['rms'] * 100:.4f} % of ictl; the settle = 0 "
          f"operating point {r['step_op'] * 100:+.4f} %), f {r['f_step'] * 100:+.4f} %", flush=True)
    return dict(r, band=band, vctrl=v, mode=DRIFT_MODE)


# ---- slope: the pump's charge slope near lock ----

# s: the first guess of every point's settled offset (on the repaired pump they read -0.02 to
# +0.92 ps at tt, ss and ff, model bench design runs): within charge_slope.RECENTRE of it, one run
SLOPE_GUESS = 0.5e-12

# V: a point within this of a lower one at the same code is read from it (the slope moves about
# 0.02 uA a mV of vout, 0.01 % of it, over the lock ranges: model bench design runs; the model reads
# the slope linearly between a code's points and at its end value outside them)
SLOPE_SHARE_V = 3e-3

def slope_points(p) -> list[tuple[int, float, str]]:
    """(code, vout, what) for each band a mode may keep (model/loop.py kept_bands: the search band
    and any band within one long-window count of it): the lock point and both ends of its lock
    range on the table just measured; a (code, vout) that two modes share is measured once, and so
    is one within SLOPE_SHARE_V above another point of its code."""
    from model.linear import MODES
    from model.loop import kept_bands, lock_range
    from model.params import load
    P = load(p)
    pts: dict = {}
    for n in MODES:
        for band in kept_bands(P, n):
            code = P.trim_code(band)
            for r in lock_range(P, band, n):
                key = (code, round(r["vctrl"], 4))
                pts.setdefault(key, []).append(f"/{n} band {band} {r['end']}")
    out: list[list] = []
    for (c, v), w in sorted(pts.items()):
        if out and out[-1][0] == c and v - out[-1][1] < SLOPE_SHARE_V:
            out[-1][2] += [f"{x} at {v:.4f} V" for x in w]
        else:
            out.append([c, v, list(w)])
    return [(c, v, ", ".join(w)) for c, v, w in out]


def measure_slope(hdr, cells, vdd, p, wd):
    """pump.slope: the charge slope at every point of slope_points(p), up to spice.WORKERS runs at
    once, each from the guess SLOPE_GUESS (one run a point where the settled offset lies within
    charge_slope.RECENTRE of it, else two)."""
    from model.params import load
    P = load(p)
    pts = slope_points(p)

    def one(pt):
        code, v, _ = pt
        return charge_slope.measure(hdr, cells, vdd, code, v, Path(wd) / f"c{code:02d}_{v * 1e3:.1f}mV",
                                    guess=SLOPE_GUESS)
    out = []
    for (code, v, what), r in zip(pts, spice.parallel(one, pts)):
        icp_dc = float(P.icp_dc_a(v, code))
        out.append({"code": code, "vout_v": v, "slope_a": float(f"{r['slope_a']:.6e}"),
                    "offset_s": float(f"{r['offset_s']:.4e}"), "icp_dc_a": float(f"{icp_dc:.6e}")})
        print(f"params: charge slope, code {code} at {v:.4f} V ({what}): slope "
              f"{r['slope_a'] * 1e6:.1f} uA, table Icp {icp_dc * 1e6:.1f} uA, slope/Icp "
              f"{r['slope_a'] / icp_dc:.3f}, settled offset {r['offset_s'] * 1e12:+.2f} ps, fit rms "
              f"{r['rms_c'] * 1e15:.4f} fC, {len(r['runs'])} run(s)", flush=True)
    return out


# ---- the whole file ----

def git_state() -> str:
    try:
        rev = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=HERE.parent,
                             capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--", "spice", "benches"],
                               cwd=HERE.parent, capture_output=True, text=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "no git"
    return f"commit {rev}" + (" with uncommitted changes in spice/ or benches/" if dirty else "")


def measure_all(corner: str, wd: Path, run: str | None = None) -> dict:
    """Measure every parameter of the loop model at this corner (its own temperature) in wd.

    run names what made the file (the command); the tree's commit is added to it."""
    wd = Path(wd)
    wd.mkdir(parents=True, exist_ok=True)
    hdr = spice.header(corner)
    cells = spice.cells()
    vdd = spice.vdd(corner)
    temp = header_temp(hdr)
    times = {}

    def timed(name, fn, *a):
        t0 = time.time()
        out = fn(*a)
        times[name] = time.time() - t0
        print(f"params: {corner} {name}: {times[name]:.1f} s", file=sys.stderr, flush=True)
        return out

    def pump_parts():
        """The pump table, then Icp of every code, then the divider's limit (each its own folder;
        the limit here, the shortest group, so that the bench's wall time stays the tuning's)."""
        return (timed("pump_table", measure_pump_table, hdr, cells, vdd, wd / "pump"),
                timed("pump_codes_lf_vmid", measure_codes, hdr, cells, vdd, wd / "codes"),
                timed("div_limit", measure_div_limit, hdr, cells, wd / "div_limit"))

    def other_parts():
        """The PFD, divider and V-to-I parts, one after the other (each its own folder)."""
        return (timed("pfd", measure_pfd, corner, temp, hdr, cells, wd / "pfd"),
                timed("div", measure_div, hdr, cells, vdd, wd / "div"),
                timed("v2i_pole", vco.v2i_poles, hdr, cells, vdd, wd / "ac"))

    # the oscillator's tuning, the pump's parts and the rest need nothing of each other: three
    # groups at once, each ngspice run one thread (the bench's wall time falls, not its CPU time;
    # the pump table's fallback on the trim fault's copy at ff, about 200 s, no longer waits on
    # the PFD's runs)
    t_wall = time.time()
    vco_tab, (curves, (lf, icp, vmid, lf_err), div_max), (pfd, div, poles) = spice.parallel(
        lambda f: f(), [lambda: timed("vco", measure_vco, hdr, cells, vdd, wd / "vco"),
                        pump_parts, other_parts])
    times_wall = {"tuning, pump and other parts side by side": time.time() - t_wall}
    icp8 = float(np.interp(vmid, curves[:, 0], curves[:, 1]))
    if abs(icp[8] / icp8 - 1) > 0.01:
        raise RuntimeError(f"params: Icp at code 8 reads {icp[8] * 1e6:.2f} uA in the code run and "
                           f"{icp8 * 1e6:.2f} uA in the pump table: one operating point is false")
    run = run or f"benches/params.py measure_all('{corner}')"
    p = {
        "corner": corner, "process": spice.corners()[corner]["process"], "vdd": vdd, "temp": temp,
        "run": f"{run} ({git_state()}), corner {corner} at {temp:g} C, from the transistor benches",
        "fref_hz": FREF,
        "vco": vco_tab,
        "pump": {"vout_v": [round(float(x), 6) + 0.0 for x in curves[:, 0]],   # + 0.0: no -0.0
                 "iup_a": [float(f"{x:.6e}") for x in curves[:, 1]],
                 "idn_a": [float(f"{x:.6e}") for x in curves[:, 2]],
                 "icp_code_a": [float(f"{x:.6e}") for x in icp]},
        "lf": lf,
        "pfd": pfd,
        "div": {"delay_s": float(f"{div:.4e}"), "max_hz": float(f"{div_max:.4e}")},
        "v2i": {"pole_hz": float(f"{min(poles):.4e}")},
        "vmid_v": round(vmid, 6),
        "trim": {"table": spice.trim_table()},
    }
    # the settle drift first (one run of about 6 s, at /8's search band on the table without it):
    # the search counts at settle = 1 (model.loop.f_search), so the bands each mode may keep, and
    # with them the charge slope's points and the ring's runs, follow from the table and the drift
    drift = timed("settle_drift", measure_settle_drift, hdr, cells, vdd, p, wd / "drift",
                  wd / "vco" / "ring_f_vs_ictl.txt")
    p["v2i"]["settle_step"] = float(f"{drift['f_step']:.4e}")
    p["v2i"]["settle_tau_s"] = float(f"{drift['tau_s']:.4e}")
    p["pump"]["slope"] = timed("slope", measure_slope, hdr, cells, vdd, p, wd / "slope")
    # the ring's three runs (about 25-37 s each) side by side
    t_rd = time.time()
    jobs = [lambda f=f, n=n: timed(f"ring /{n}", f)
            for n, f in zip((6, 7, 8), ring_runs(hdr, cells, vdd, p, wd / "ring"))]
    ring = spice.parallel(lambda f: f(), jobs)
    times_wall["ring runs side by side"] = time.time() - t_rd
    p["ring"] = {"pole_hz": float(f"{min(r['pole_hz'] for r in ring):.4e}"),
                 "zero_hz": float(f"{min(r['zero_hz'] for r in ring):.4e}")}
    (wd / "params.json").write_text(json.dumps(p, indent=1) + "\n")
    with open(wd / "params_times.txt", "w") as fh:
        for k, v in times.items():
            fh.write(f"{k} {v:.1f} s\n")
        fh.write(f"sum of the parts {sum(times.values()):.1f} s\n")
        for k, v in times_wall.items():
            fh.write(f"wall: {k} {v:.1f} s\n")
        fh.write(f"lf impedance check: largest error {lf_err:.2e}\n")
        fh.write(f"v2i pole at 0.2/0.35/0.5 V: {' '.join(f'{x / 1e6:.1f}' for x in poles)} MHz\n")
        fh.write(f"div at {DIV_F_GHZ} GHz, /8: ck to fb {div * 1e12:.3f} ps; ls + div divide right "
                 f"up to {div_max / 1e9:.3f} GHz\n")
        fh.write(f"settle drift at /{drift['mode']} (band {drift['band']}, {drift['vctrl']:.4f} V, ictl "
                 f"{drift['ictl_a'] * 1e3:.4f} mA at settle = 1): ictl d {drift['step'] * 100:+.4f} %, "
                 f"tau {drift['tau_s'] * 1e6:.3f} us (fit from {v2i_char.DRIFT_DELAY * 1e9:g} ns after "
                 f"the release to {v2i_char.DRIFT_T_END * 1e6:g} us: rms {drift['rms'] * 100:.4f} %, "
                 f"largest {drift['max_err'] * 100:.4f} % of ictl); the operating point at settle = 0 "
                 f"{drift['step_op'] * 100:+.4f} %, the run's last 0.5 us {drift['end'] * 100:+.4f} %; "
                 f"through the ring's f(ictl) f d {drift['f_step'] * 100:+.4f} %\n")
        for r in ring:
            fh.write(f"ring at /{r['mode']} (band {r['band']}, {r['vctrl']:.4f} V): pole "
                     f"{r['pole_hz'] / 1e6:.1f} MHz, zero {r['zero_hz'] / 1e6:.1f} MHz, "
                     f"fit rms {r['rms']:.3f}\n")
    print(f"params: {corner} sum of the parts {sum(times.values()):.1f} s, the tuning, pump and other "
          f"parts side by side {times_wall['tuning, pump and other parts side by side']:.1f} s",
          file=sys.stderr, flush=True)
    return p


def summary(p: dict) -> str:
    """Key figures of a parameter file, one line each."""
    v = np.array(p["vco"]["vctrl_v"])
    f = np.array(p["vco"]["f_hz"])
    sel = (v >= 0.2 - 1e-9) & (v <= 0.5 + 1e-9)
    kv = [np.polyfit(v[sel], f[b, sel], 1)[0] for b in range(16)]
    pu = p["pump"]
    return "\n".join([
        f"corner {p['corner']} ({p['temp']:g} C, {p['vdd']} V)",
        f"f band 0 at 0 V {f[0, 0] / 1e9:.3f} GHz, band 15 at vdd {f[15, -1] / 1e9:.3f} GHz",
        f"Kvco (fit 0.2-0.5 V) {min(kv) / 1e9:.3f} to {max(kv) / 1e9:.3f} GHz/V",
        f"Icp at vmid: code 0 {pu['icp_code_a'][0] * 1e6:.1f}, code 8 {pu['icp_code_a'][8] * 1e6:.1f}, "
        f"code 15 {pu['icp_code_a'][15] * 1e6:.1f} uA",
        f"pump table {pu['vout_v'][0]:.3f}..{pu['vout_v'][-1]:.3f} V, Idn at vdd "
        f"{pu['idn_a'][-1] * 1e6:.1f} uA, Iup at vdd {pu['iup_a'][-1] * 1e6:.1f} uA",
        f"lf R {p['lf']['r_ohm']:.1f} ohm, C1 {p['lf']['c1_f'] * 1e12:.2f} pF, C2 {p['lf']['c2_f'] * 1e12:.3f} pF",
        f"pfd reset {p['pfd']['reset_s'] * 1e12:.1f} ps, near -{p['pfd']['near_lo_s'] * 1e12:.1f}"
        f"..+{p['pfd']['near_hi_s'] * 1e12:.1f} ps",
        f"div delay {p['div']['delay_s'] * 1e12:.1f} ps, limit {p['div']['max_hz'] / 1e9:.2f} GHz, "
        f"v2i pole {p['v2i']['pole_hz'] / 1e6:.1f} MHz, "
        f"vmid {p['vmid_v']:.4f} V",
    ])


def pfd_only(corner: str, path: Path, wd: Path, also=()) -> int:
    """The PFD part (reset pulse, near window) measured again and written into an existing parameter
    file of this corner; every other part of the file stays as its own run made it. The file's
    'pfd_run' key names this run, and the old and new values go to stderr. Each file in also (made
    by benches/logic.py vco-table from this one, which its 'generated' key names) gets the same
    part, as a new vco-table run would copy it."""
    for d in also:
        g = json.loads(Path(d).read_text()).get("generated", "")
        if "vco-table" not in g or f"the rest of {path.name}" not in g:
            raise RuntimeError(f"params: {d} is not made from {path.name} by benches/logic.py vco-table")
    p = json.loads(path.read_text())
    if p.get("corner") != corner:
        raise RuntimeError(f"params: {path} is a file of corner {p.get('corner')}, not {corner}")
    hdr = spice.header(corner)
    temp = header_temp(hdr)
    if abs(temp - p["temp"]) > 1e-9:
        raise RuntimeError(f"params: {path} was measured at {p['temp']:g} C, the header is at {temp:g} C")
    t0 = time.time()
    new = measure_pfd(corner, temp, hdr, spice.cells(), wd)
    for k in ("reset_s", "near_lo_s", "near_hi_s"):
        print(f"params: {corner} pfd {k}: {p['pfd'][k] * 1e12:.3f} -> {new[k] * 1e12:.3f} ps",
              file=sys.stderr)
    p["pfd"] = new
    p["pfd_run"] = (f"the pfd part alone measured again by python3 benches/params.py --corner {corner} "
                    f"--pfd-only {path} ({git_state()}), corner {corner} at {temp:g} C; the other "
                    f"parts are those of the run above")
    path.write_text(json.dumps(p, indent=1) + "\n")
    for d in also:
        q = json.loads(Path(d).read_text())
        q["pfd"], q["pfd_run"] = new, p["pfd_run"] + f"; copied from {path.name}"
        Path(d).write_text(json.dumps(q, indent=1) + "\n")
    print(f"params: {corner} pfd part {time.time() - t0:.1f} s", file=sys.stderr)
    return 0


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    ap.add_argument("--out", default=None, help="also write the file here, with its 'generated' key")
    ap.add_argument("--workdir", default=None)
    ap.add_argument("--pfd-only", default=None, metavar="FILE",
                    help="re-measure the PFD part alone and write it into the parameter file FILE "
                         "(a file made by --out at this corner), which says so in its 'pfd_run' key")
    ap.add_argument("--also", nargs="*", default=[], metavar="FILE",
                    help="with --pfd-only: files made from FILE by benches/logic.py vco-table, given the same part")
    a = ap.parse_args()
    wd = Path(os.environ.get("SIGNOFF_DIR") or a.workdir or HERE.parent / "build" / "params" / a.corner)
    if a.pfd_only:
        return pfd_only(a.corner, Path(a.pfd_only), wd / "pfd_only", a.also)
    cmd = f"python3 benches/params.py --corner {a.corner}" + (f" --out {a.out}" if a.out else "")
    p = measure_all(a.corner, wd / "params", run=cmd)
    if a.out:
        out = {"generated": f"generated by benches/params.py at corner {a.corner} from the transistor "
                            f"benches ({cmd}, make cases); do not edit"}
        out.update(p)
        Path(a.out).write_text(json.dumps(out, indent=1) + "\n")
    print(summary(p), file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimError, RuntimeError, ValueError, OSError) as e:
        print(f"params: {e}", file=sys.stderr)
        sys.exit(1)
