"""The ring's own response to a step of its control (parameter file: ring.pole_hz, ring.zero_hz).

bias + v2i + ring + ls on transistors at one band and control voltage, in two equal copies in one deck:
copy 1's vctrl is stepped by a few mV (a 10 ps ramp) at T_STEP, copy 2's is not. Each copy's ring
frequency is read period by period from the rising zero crossings of outp - outn; the stepped copy's
frequency less the unstepped copy's (interpolated at the same times) is the response, free of the
copies' common start-up drift. Its final change F is read over the last FINAL_WINDOW of the run; y =
response / F is fitted by model.ringfit.fit to
    H(s) = 1/(1 + s/wv) * (1 - s/wz)/(1 + s/wr)
with wv the V-to-I pole given (the parameter file's v2i.pole_hz) or measured (benches/vco.py
v2i_poles, the same figure benches/params.py writes). F, read on a run that ends before the slowest
tail has died, is refined with the fit: F is scaled (0.94 to 1.06) to the least rms of the fit.

Run length: the ring and its bias settle within 2-3 ns of start, and the copies' common drift cancels,
so the step comes at 3 ns; at ss (the slowest corner) the response is within 1.5 % of its end 8 ns
after the step, and it is read for 9 ns. 12 ns in all at 5 ps: 50 points a period at 4 GHz, the
highest lock frequency, on a time grid both copies share. First design runs (10 mV steps, V-to-I
pole held at the corner's parameter file), against 40 ns at 1 ps (5 minutes):
  tt band 8, 0.3194 V: 40 ns at 1 ps 232.1 / 326.3 MHz (pole / zero); 15 ns at 1 ps 227.0 / 331.5;
                       15 ns at 2 ps 227.0 / 331.6; 12 ns at 1 ps, step at 2 ns, 226.9 / 331.8
  ss band 8, 0.3300 V: 40 ns at 1 ps 95.0 / 221.3 MHz;          15 ns at 1 ps 93.1 / 227.4
a move of under 0.2 degrees of phase at 10-20 MHz. `--compare` fits a long run's response whole and
cut to the length read here. The step is small enough: 5 mV at tt band 8, 0.3194 V gives 226.5 / 330.6
MHz (10 mV: 227.0 / 331.6). Doubled wire loads (wire_ring = wire_pump = 2) at ss band 11, 0.3243 V:
89.1 / 213.6 MHz against 89.4 / 214.5.
The run was cut from 15 ns at 2 ps (step at 3 ns, 12 ns read; 77-99 s a run on the loaded machine of
the sign-off run of commit 49d9ee0) to 12 ns at 5 ps (step at 3 ns, 9 ns read). Checks (5 mV steps,
each mode's band and lock point):
  the sign-off run's nine responses (tt, ss, ff; modes /6, /7, /8) refitted cut to 9 ns after the
  step: poles move by -1.6 % to +0.4 % (ss /6: 96.0 -> 94.5 MHz), zeros by -0.4 % to +0.9 %; cut to
  8 ns, ss /6 moves by -2.4 %, so 9 ns are read
  tt band 8, 0.3079 V, 15 ns at 4 ps against 2 ps: 222.2 / 331.9 MHz against 223.4 / 332.6
  11 ns (step at 2 ns) at 5 ps against 4 ps, tt and ss, six modes: poles -0.5 % to +1.0 %, zeros
  -0.6 % to +0.1 % (ss /8: 88.2 / 215.6 MHz against 87.8 / 215.6 and 89.0 / 213.6 of the sign-off
  run); at 6 ps ss /7 moved by -1.3 % and the fit's rms rose to 0.045 of the step at ss /8 (0.031
  at 5 ps), so 5 ps are kept
  the step at 2 ns (11 ns in all) fitted ff /7 (band 4, 0.3476 V) at 310.5 / 410.7 MHz at 2 ps and
  313.8 / 413.2 at 5 ps, against 335.4 / 374.4 in the sign-off run; at 3 ns and 5 ps 338.6 / 374.0:
  the step stays at 3 ns (its pole and zero nearly cancel there, so the fit trades one for the other)
A stop at a whole number of 4 ps steps (15 ns) aborted on "timestep too small" at the last point
(design run, tt): the run stops half a step past the end of the read.

Raises RuntimeError (the CLI exits 1) when a run fails, a copy does not oscillate, the final change is
not positive or the fit's rms exceeds MAX_RMS of the step.
Run by hand: python3 benches/ringstep.py --corner ss --band 11 --vctrl 0.3243
"""
from __future__ import annotations

import argparse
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
import vco  # noqa: E402
from model import ringfit  # noqa: E402

DV = 0.005             # V, the step of vctrl: 6-14 MHz of response, linear (10 mV fits alike)
T_STEP = 3e-9          # s, the step: after the ring and its bias have settled from start (at
#                        ff a step at 2 ns fitted otherwise: header)
T_RESP = 9e-9          # s, read after the step: ss's response is within 1.5 % of its end by 8 ns
T_RAMP = 10e-12        # s, the step's ramp: far shorter than 1/wv (0.2-0.5 ns)
FINAL_WINDOW = 2e-9    # s, the end of the run over which the final change is read
DT = 5e-12             # s, time step: 50 points a 4 GHz period (the highest lock frequency), on
#                        the grid both copies share (tt: 2 ps moved the fit < 0.1 % against 1 ps)
MAX_RMS = 0.08         # of the step: a fit worse than this is not a pole and a zero
T_RESP_LONG = 30e-9    # s, the read once more where the response still moves at T_RESP: with the
#                        AC-coupled level shifter of FC-6's attempt 1 (reverted) ff /8 (band 8, 0.3228 V) rose 4.5 % from
#                        9 to 30 ns after the step (13.42 -> 14.02 MHz; docs/design-notes.md, ls and div);
#                        with attempt 2's level shifter it moves by about +-5 % about its end there


class NotSettled(RuntimeError):
    """The final change still moves beyond the fit's +-6 % scaling at the end of the read."""


def deck(hdr, cells, vdd, band, vctrl, dv=DV, t_step=T_STEP, t_end=T_STEP + T_RESP, dt=DT):
    """Two copies of bias + v2i + ring + ls; copy 1's vctrl stepped by dv at t_step."""
    bits = vco.band_bits(band)

    def copy(k, vsrc):
        return [
            f"iiref{k} vdd iref{k} 10u",
            # default pump code 8 (icp3) as in the vco bench; the pump's PMOS diode loads ncp
            f"xbias{k} iref{k} ven vlo vlo vlo vhi ncp{k} ndac{k} vmid{k} vdd 0 bias",
            f"npcp{k} ncp{k} ncp{k} vdd vdd pmos_lvt l=40n nfin=8 m=2",
            vsrc,
            f"xv2i{k} vctrl{k} bb0 bb1 bb2 bb3 ndac{k} vlo ictl{k} vdd 0 v2i",
            f"xring{k} ictl{k} outp{k} outn{k} vdd 0 ring",
            f"xls{k} outp{k} outn{k} ck{k} vdd 0 ls",
            f"cck{k} ck{k} 0 3f",                               # the divider's and buffer's inputs
            f"cwp{k} outp{k} 0 {{wire_block*wire_ring}}", f"cwn{k} outn{k} 0 {{wire_block*wire_ring}}",
            f"cwi{k} ictl{k} 0 {{wire_block*wire_ring}}",
            f"ikick{k} 0 outp{k} pulse(0 20u 10p 5p 5p 20p 1)"]   # leaves the symmetric DC point
    lines = [f"petring ringstep: band {band}, vctrl {vctrl:.4f} V stepped by {dv * 1e3:.1f} mV", hdr, cells,
             f"vsup vdd 0 {vdd}", f"ven ven 0 {vdd}", "vzlo vlo 0 0", f"vzhi vhi 0 {vdd}",
             *(f"vbb{i} bb{i} 0 {vdd if bits[i] else 0}" for i in range(4)),
             *copy(1, f"vc1 vctrl1 0 pwl(0 {vctrl:.6f} {t_step:.4e} {vctrl:.6f} "
                      f"{t_step + T_RAMP:.4e} {vctrl + dv:.6f})"),
             *copy(2, f"vc2 vctrl2 0 {vctrl:.6f}"),
             ".options method=trap reltol=1e-4 abstol=1e-10 rshunt=1e9",
             ".control",
             f"tran {dt:.3e} {t_end + 0.5 * dt:.4e} 0 {dt:.3e}",
             "wrdata ring.txt v(outp1)-v(outn1) v(outp2)-v(outn2)",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def response(t, a, b, t_step):
    """(t_mid - t_step, df, period) of each period of the stepped copy a against the unstepped b."""
    ca = measure.crossings(t, a, 0.0)
    cb = measure.crossings(t, b, 0.0)
    if len(ca) < 20 or len(cb) < 20:
        raise RuntimeError(f"ringstep: a copy does not oscillate ({len(ca)}, {len(cb)} periods)")
    pa, pb = np.diff(ca), np.diff(cb)
    ma, mb = 0.5 * (ca[1:] + ca[:-1]), 0.5 * (cb[1:] + cb[:-1])
    df = 1 / pa - np.interp(ma, mb, 1 / pb)
    return ma - (t_step + 0.5 * T_RAMP), df, pa


def fit_response(tm, df, period, v2i_pole_hz, t_end_rel, final_window=FINAL_WINDOW):
    """{"pole_hz", "zero_hz", "rms", "final_hz"} of the response after the step (tm from the step)."""
    fin = tm > t_end_rel - final_window
    f0 = float(np.mean(df[fin]))
    if not f0 > 0:
        raise RuntimeError(f"ringstep: final change {f0 / 1e6:.3f} MHz is not positive")
    use = tm > -0.3e-9                       # a few periods before the step: the fit must hold 0 there

    def fit_at(k):
        return ringfit.fit(tm[use], df[use] / (k * f0), period[use], v2i_pole_hz)
    ks = np.linspace(0.95, 1.05, 11)
    rms = [fit_at(k)[2] for k in ks]
    i0 = int(np.argmin(rms))
    k0 = ks[i0]
    ks = np.linspace(k0 - 0.01, k0 + 0.01, 11)
    rms = [fit_at(k)[2] for k in ks]
    j = int(np.argmin(rms))
    if (i0, j) in ((0, 0), (len(ks) - 1, len(ks) - 1)):
        raise NotSettled(f"ringstep: the final change is not settled within 6 % of its reading "
                           f"{f0 / 1e6:.3f} MHz: run longer (t_resp)")
    k = float(ks[j])
    pole, zero, r = fit_at(k)
    return {"pole_hz": float(pole), "zero_hz": float(zero), "rms": float(r), "final_hz": k * f0,
            "final_scale": k}


def measure_ring(hdr, cells, vdd, band, vctrl, wd, v2i_pole_hz=None, dv=DV, t_resp=T_RESP,
                 t_step=T_STEP, dt=DT):
    """The ring's pole and right-half-plane zero at band and vctrl: {"pole_hz", "zero_hz", "rms"}
    (plus "final_hz", the final change of frequency, and "v2i_pole_hz", the V-to-I pole held).
    v2i_pole_hz None: measured here (benches/vco.py v2i_poles, lowest of three, as params.py)."""
    wd = Path(wd)
    if v2i_pole_hz is None:
        v2i_pole_hz = min(vco.v2i_poles(hdr, cells, vdd, wd / "ac"))
    t_end = t_step + t_resp
    spice.run(deck(hdr, cells, vdd, band, vctrl, dv, t_step, t_end, dt), wd / "step", "ringstep")
    r = np.loadtxt(wd / "step" / "ring.txt")
    t, a, b = r[:, 0], r[:, 1], r[:, 3]
    if t[-1] < t_end * 0.999:
        raise RuntimeError(f"ringstep: the run stopped at {t[-1] * 1e9:.3f} ns of {t_end * 1e9:.3f} ns")
    tm, df, period = response(t, a, b, t_step)
    np.savetxt(wd / "step" / "response.txt", np.column_stack([tm, df, period]),
               header="t_from_step_s df_hz period_s")
    try:
        out = fit_response(tm, df, period, v2i_pole_hz, t_resp)
    except NotSettled:
        if t_resp >= T_RESP_LONG:
            raise
        print(f"ringstep: band {band} at {vctrl:.4f} V: the response still moves {t_resp * 1e9:.0f} ns "
              f"after the step; read once more over {T_RESP_LONG * 1e9:.0f} ns", file=sys.stderr)
        return measure_ring(hdr, cells, vdd, band, vctrl, wd / "long", v2i_pole_hz, dv, T_RESP_LONG,
                            t_step, dt)
    out["v2i_pole_hz"] = float(v2i_pole_hz)
    out["t_resp_s"] = float(t_resp)
    if not out["rms"] <= MAX_RMS:
        raise RuntimeError(f"ringstep: fit rms {out['rms']:.3f} of the step exceeds {MAX_RMS}: "
                           f"pole {out['pole_hz'] / 1e6:.1f} MHz, zero {out['zero_hz'] / 1e6:.1f} MHz")
    return out


def compare(df_file, t_step, v2i_pole_hz, t_resp=T_RESP):
    """Fits of one long run's response (a df.txt of stepped freq, unstepped freq at the stepped
    copy's edge times, as the first design run wrote) read whole and cut to t_resp after the step."""
    r = np.loadtxt(df_file)
    ta, fa, fb = r.T
    tm = ta - 0.5 / fa - t_step
    out = {}
    for name, end in (("whole", ta[-1] - t_step), ("cut", t_resp)):
        m = tm < end
        out[name] = fit_response(tm[m], (fa - fb)[m], 1 / fa[m], v2i_pole_hz, end)
    return out


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    ap.add_argument("--band", type=int, default=8)
    ap.add_argument("--vctrl", type=float, default=0.32)
    ap.add_argument("--dv", type=float, default=DV)
    ap.add_argument("--t-resp", type=float, default=T_RESP, help="s read after the step")
    ap.add_argument("--t-step", type=float, default=T_STEP, help="s, time of the step")
    ap.add_argument("--dt", type=float, default=DT, help="s, time step")
    ap.add_argument("--v2i-pole", type=float, default=None, help="Hz; absent: measured")
    ap.add_argument("--workdir", default=None)
    ap.add_argument("--compare", default=None, metavar="DF_TXT",
                    help="instead: fit a long run's df.txt whole and cut (needs --t-step-long, --v2i-pole)")
    ap.add_argument("--t-step-long", type=float, default=12.005e-9)
    a = ap.parse_args()
    if a.compare:
        if a.v2i_pole is None:
            raise SystemExit("ringstep: --compare needs --v2i-pole")
        for k, v in compare(a.compare, a.t_step_long, a.v2i_pole, a.t_resp).items():
            print(f"{k}: pole {v['pole_hz'] / 1e6:.1f} MHz zero {v['zero_hz'] / 1e6:.1f} MHz "
                  f"rms {v['rms']:.4f} final {v['final_hz'] / 1e6:.3f} MHz (x{v['final_scale']:.3f})")
        return 0
    wd = Path(os.environ.get("SIGNOFF_DIR") or a.workdir
              or f"{spice.RUNS}/ringstep/{a.corner}_b{a.band}_{a.vctrl:.4f}")
    hdr = spice.header(a.corner)
    t0 = time.time()
    try:
        r = measure_ring(hdr, spice.cells(), spice.vdd(a.corner), a.band, a.vctrl, wd, a.v2i_pole,
                         a.dv, a.t_resp, a.t_step, a.dt)
    except (RuntimeError, spice.SimError) as e:
        print(e, file=sys.stderr)
        return 1
    print(f"ringstep: {a.corner} band {a.band} vctrl {a.vctrl:.4f} V dv {a.dv * 1e3:.1f} mV, "
          f"{time.time() - t0:.1f} s", file=sys.stderr)
    print(f"ring_pole_mhz = {r['pole_hz'] / 1e6:.2f}")
    print(f"ring_zero_mhz = {r['zero_hz'] / 1e6:.2f}")
    print(f"ring_fit_rms = {r['rms']:.4f}")
    print(f"ring_final_mhz = {r['final_hz'] / 1e6:.3f}")
    print(f"v2i_pole_mhz = {r['v2i_pole_hz'] / 1e6:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
