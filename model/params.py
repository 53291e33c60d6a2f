"""The loop model's parameters: a parameter file (model/README.md) loaded, checked and interpolated.

Every table is used as measured and clamped to it (DR-6: no extrapolation):
  f(band, vctrl)   linear interpolation on the band's row, vctrl clamped to 0..vdd
  Iup(v), Idn(v)   linear interpolation on the pump table (default code 8), v clamped to 0..vdd
  Icp(code)        the table scaled by icp_code_a[code] / icp_code_a[8]
Outside the measured vctrl range a table holds its end value; `covers(v)` says whether v lies inside
it, and the functions that need the whole range (cold start, relock from vdd) refuse a table that
does not reach 0 and vdd.

A file may be reduced (the `step` bench measures only what its own run needs): fref_hz, vdd, lf,
pfd.reset_s, div.delay_s, v2i.pole_hz, a vco table (one band or more, a few points) and a pump table
(a few points) are required; pfd.near_*, pump.icp_code_a, vmid_v and trim are optional. The checks
below apply to whatever is given.

Added to the README's file (optional): v2i.settle_step and v2i.settle_tau_s, the drift after `settle`
falls (second review, case 2), as a share of the oscillator's frequency: f(t) / f(settle = 1) =
1 + settle_step (1 - exp(-t / settle_tau_s)) from the release on. The vco table is f at settle = 0
with the drift over, so the model reads it / (1 + settle_step) while settle = 1 (model/loop.py).
benches/params.py measures it at mode /8's lock point (ictl's drift, taken to f through the ring's
f(ictl)). Absent: no drift (0).
Added: pump.slope, the pump's charge slope near lock (benches/charge_slope.py, calibrated-loop
review CL-1): a list of {code, vout_v, slope_a, offset_s, icp_dc_a}, the slope of the net charge a
reference cycle against the phase offset (A) at the settled offset offset_s, at trim code `code`
with the filter at vout_v, and the table's (Iup + Idn)/2 there. slope_a(code, v) interpolates a
code's points in v (held at the end values outside them). Optional in the file, but the
small-signal loop (model/linear.py) and the edge-by-edge loop (model/loop.py) refuse a file
without it: the DC table is not the loop's gain.
Added (optional): ring.pole_hz and ring.zero_hz, the ring's own response from its control current to
its frequency beyond the V-to-I pole, (1 - s/wz)/(1 + s/wr) with a right-half-plane zero. Read on a
design run (bias, v2i, ring and ls on transistors at tt, band 8, vctrl 0.3194 V stepped by 10 mV,
against an unstepped copy in the same deck): the ring's frequency first falls, by a quarter of its
final change at 0.3 ns, and then rises with about 0.7 ns; fitted with the V-to-I pole held at the
709 MHz of the tt parameter file: wr = 2 pi 233 MHz, wz = 2 pi 326 MHz (rms 3 % of the step).
Absent: the oscillator follows the V-to-I pole alone.
Added (optional): div.max_hz, the highest ck frequency at which ls + div divide right (the vco
bench's divider headroom run, benches/div_char.py): above it the model's divider drops ck edges
(model/loop.py, DR-10). Absent: the divider takes every edge.
"""
from __future__ import annotations

import json
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

N_CODES = 16
DEFAULT_CODE = 8          # the pump table is measured at trim code 8


def _num(d, key, where, positive=True):
    if key not in d:
        raise ValueError(f"parameter file: {where}{key} missing")
    v = d[key]
    if not isinstance(v, (int, float)) or not np.isfinite(v):
        raise ValueError(f"parameter file: {where}{key} = {v!r} is not a finite number")
    if positive and v <= 0:
        raise ValueError(f"parameter file: {where}{key} = {v!r} must be positive")
    return float(v)


def _ascending(x, name):
    if x.ndim != 1 or len(x) < 2:
        raise ValueError(f"parameter file: {name} needs at least two points")
    if not np.all(np.isfinite(x)):
        raise ValueError(f"parameter file: {name} holds a value that is not finite")
    bad = np.nonzero(np.diff(x) <= 0)[0]
    if len(bad):
        i = bad[0]
        raise ValueError(f"parameter file: {name} not ascending at point {i + 1} "
                         f"({x[i]:.6g} then {x[i + 1]:.6g})")


@dataclass
class Params:
    """A checked parameter file. Attributes in SI units; tables as numpy arrays."""
    raw: dict
    vdd: float
    fref_hz: float
    vco_v: np.ndarray              # vctrl grid, ascending
    vco_f: np.ndarray              # [band, point] ck frequency
    pump_v: np.ndarray             # pump output grid, ascending
    iup: np.ndarray                # UP current at code 8
    idn: np.ndarray                # DN current at code 8
    icp_code: np.ndarray | None    # UP current at vmid for codes 0..15 (None: code 8 only)
    r_ohm: float
    c1_f: float
    c2_f: float
    reset_s: float
    near_lo_s: float | None
    near_hi_s: float | None
    div_delay_s: float
    div_max_hz: float | None       # ls + div divide right up to this ck frequency (None: no limit)
    v2i_pole_hz: float
    vmid_v: float | None
    trim_table: list | None
    slope: dict | None = None      # code -> (vout_v, slope_a) arrays, vout ascending (None: none)
    ring_pole_hz: float | None = None   # the ring's own lag from ictl to frequency (None: none)
    ring_zero_hz: float | None = None   # its right-half-plane zero (None: none)
    settle_step: float = 0.0       # relative change of f after settle's release (0: not modelled)
    settle_tau_s: float = 1.0      # its time constant
    corner: str = ""
    notes: list = field(default_factory=list)

    # ---- tables ----
    @property
    def n_bands(self) -> int:
        return self.vco_f.shape[0]

    def f_hz(self, band: int, v):
        """Ring frequency at ck of `band` at control voltage v (clamped to 0..vdd, then to the table)."""
        v = np.clip(v, 0.0, self.vdd)
        return np.interp(v, self.vco_v, self.vco_f[band])

    def kvco(self, band: int, v: float) -> float:
        """Slope of the band's table at v (Hz/V): the slope of the segment that holds v."""
        x, y = self.vco_v, self.vco_f[band]
        j = int(np.clip(np.searchsorted(x, v, side="right") - 1, 0, len(x) - 2))
        return float((y[j + 1] - y[j]) / (x[j + 1] - x[j]))

    def v_for_f(self, band: int, f: float) -> float | None:
        """The control voltage at which `band` gives f (inverse of the monotonic row); None if the
        row does not reach f inside the table."""
        y = self.vco_f[band]
        if f < y[0] or f > y[-1]:
            return None
        return float(np.interp(f, y, self.vco_v))

    def code_scale(self, code: int) -> float:
        if code == DEFAULT_CODE:
            return 1.0
        if self.icp_code is None:
            raise ValueError(f"parameter file has no pump.icp_code_a: trim code {code} unknown")
        return float(self.icp_code[code] / self.icp_code[DEFAULT_CODE])

    def iup_a(self, v, code: int = DEFAULT_CODE):
        v = np.clip(v, 0.0, self.vdd)
        return np.interp(v, self.pump_v, self.iup) * self.code_scale(code)

    def idn_a(self, v, code: int = DEFAULT_CODE):
        v = np.clip(v, 0.0, self.vdd)
        return np.interp(v, self.pump_v, self.idn) * self.code_scale(code)

    def icp_dc_a(self, v, code: int = DEFAULT_CODE):
        """The table's DC pump current at v and code: (Iup + Idn)/2."""
        return 0.5 * (self.iup_a(v, code) + self.idn_a(v, code))

    def require_slope(self, what: str):
        if not self.slope:
            raise ValueError(f"{what} needs pump.slope, the pump's measured charge slope near lock "
                             "(benches/charge_slope.py): the parameter file has none")

    def slope_a(self, code: int, v) -> float:
        """The measured charge slope at trim code `code` and filter voltage v (A): linear in v
        between the code's measured points, their end values outside them."""
        self.require_slope("the charge slope")
        if int(code) not in self.slope:
            raise ValueError(f"parameter file: pump.slope has no point at trim code {code} "
                             f"(codes {sorted(self.slope)})")
        vv, ss = self.slope[int(code)]
        return float(np.interp(v, vv, ss))

    def slope_ratio(self, code: int, v) -> float:
        """slope / (Iup + Idn)/2 of the table at (code, v): the pump's gain near lock over its DC
        current. A code without measured points takes the ratio of the nearest measured code at v
        (an assumption: the excess comes from the switch gates' drive, which the PFD gives alike at
        every code; the calibrated-loop review read 1.15 at code 2 and 1.16 at code 4, ff)."""
        self.require_slope("the charge slope")
        near = min(self.slope, key=lambda c: (abs(c - int(code)), c))
        vv, ss = self.slope[near]
        return float(np.interp(v, vv, ss) / self.icp_dc_a(v, near))

    def covers(self, v: float) -> bool:
        """v lies inside both the oscillator's and the pump's measured range."""
        return (self.vco_v[0] <= v <= self.vco_v[-1]) and (self.pump_v[0] <= v <= self.pump_v[-1])

    @property
    def full_span(self) -> bool:
        """Both tables reach 0 and vdd (within 1 mV), as the benches that feed the model sweep them."""
        tol = 1e-3
        return bool(self.vco_v[0] <= tol and self.vco_v[-1] >= self.vdd - tol
                    and self.pump_v[0] <= tol and self.pump_v[-1] >= self.vdd - tol)

    def require_full_span(self, what: str):
        if not self.full_span:
            raise ValueError(f"{what} needs tables over 0 to vdd ({self.vdd} V): vco "
                             f"{self.vco_v[0]:.3f}..{self.vco_v[-1]:.3f} V, pump "
                             f"{self.pump_v[0]:.3f}..{self.pump_v[-1]:.3f} V (DR-6, FC-8)")

    def trim_code(self, band: int) -> int:
        if self.trim_table is None:
            raise ValueError("parameter file has no trim.table")
        return int(self.trim_table[band])


def check(d: dict) -> Params:
    """Validate a parameter dict and return Params; ValueError names what is wrong."""
    vdd = _num(d, "vdd", "")
    fref = _num(d, "fref_hz", "")
    for sec in ("vco", "pump", "lf", "pfd", "div", "v2i"):
        if not isinstance(d.get(sec), dict):
            raise ValueError(f"parameter file: section {sec} missing")
    lf, pfd, dv, v2i = d["lf"], d["pfd"], d["div"], d["v2i"]
    r, c1, c2 = _num(lf, "r_ohm", "lf."), _num(lf, "c1_f", "lf."), _num(lf, "c2_f", "lf.")
    reset = _num(pfd, "reset_s", "pfd.")
    near_lo = _num(pfd, "near_lo_s", "pfd.") if "near_lo_s" in pfd else None
    near_hi = _num(pfd, "near_hi_s", "pfd.") if "near_hi_s" in pfd else None
    delay = _num(dv, "delay_s", "div.", positive=False)
    if delay < 0:
        raise ValueError(f"parameter file: div.delay_s = {delay} is negative")
    div_max = _num(dv, "max_hz", "div.") if "max_hz" in dv else None
    pole = _num(v2i, "pole_hz", "v2i.")
    ring = d.get("ring", {})
    ring_pole = _num(ring, "pole_hz", "ring.") if "pole_hz" in ring else None
    ring_zero = _num(ring, "zero_hz", "ring.") if "zero_hz" in ring else None
    if ring_zero is not None and ring_pole is None:
        raise ValueError("parameter file: ring.zero_hz without ring.pole_hz")
    st_step = float(v2i.get("settle_step", 0.0))
    st_tau = _num(v2i, "settle_tau_s", "v2i.") if "settle_step" in v2i else 1.0
    if not np.isfinite(st_step) or abs(st_step) > 0.1:
        raise ValueError(f"parameter file: v2i.settle_step = {st_step} (a share of ictl, |x| <= 0.1)")

    # oscillator: grid ascending, every row rising with vctrl, every column rising with band
    vv = np.asarray(d["vco"].get("vctrl_v", []), float)
    _ascending(vv, "vco.vctrl_v")
    ff = np.asarray(d["vco"].get("f_hz", []), float)
    if ff.ndim == 1:
        ff = ff[None, :]
    if ff.ndim != 2 or ff.shape[1] != len(vv) or ff.shape[0] < 1:
        raise ValueError(f"parameter file: vco.f_hz must be rows of {len(vv)} values, one row a band")
    if not np.all(np.isfinite(ff)) or np.any(ff <= 0):
        b, j = np.argwhere(~np.isfinite(ff) | (ff <= 0))[0]
        raise ValueError(f"parameter file: vco.f_hz band {b} at vctrl {vv[j]:.4f} V is "
                         f"{ff[b, j]!r}, not a positive frequency")
    for b in range(ff.shape[0]):
        bad = np.nonzero(np.diff(ff[b]) <= 0)[0]
        if len(bad):
            j = bad[0]
            raise ValueError(
                f"vco table not monotonic in vctrl: band {b}, from vctrl {vv[j]:.4f} V "
                f"({ff[b, j] / 1e9:.6f} GHz) to {vv[j + 1]:.4f} V ({ff[b, j + 1] / 1e9:.6f} GHz)")
    for b in range(ff.shape[0] - 1):
        bad = np.nonzero(ff[b + 1] <= ff[b])[0]
        if len(bad):
            j = bad[0]
            raise ValueError(
                f"vco table not monotonic in band: at vctrl {vv[j]:.4f} V band {b} gives "
                f"{ff[b, j] / 1e9:.6f} GHz and band {b + 1} {ff[b + 1, j] / 1e9:.6f} GHz")
    if vv[0] < -1e-9 or vv[-1] > vdd + 1e-9:
        raise ValueError(f"parameter file: vco.vctrl_v spans {vv[0]}..{vv[-1]} V, outside 0..vdd")

    # pump
    pv = np.asarray(d["pump"].get("vout_v", []), float)
    _ascending(pv, "pump.vout_v")
    iu = np.asarray(d["pump"].get("iup_a", []), float)
    idn = np.asarray(d["pump"].get("idn_a", []), float)
    for name, a in (("iup_a", iu), ("idn_a", idn)):
        if a.shape != pv.shape:
            raise ValueError(f"parameter file: pump.{name} has {a.size} values for {pv.size} points")
        # signed as measured: near a rail a source without headroom may carry a small reverse
        # current (Iup at vdd about -0.03 uA at tt), which the loop takes as it is
        if not np.all(np.isfinite(a)):
            j = int(np.argwhere(~np.isfinite(a))[0, 0])
            raise ValueError(f"parameter file: pump.{name} at {pv[j]:.4f} V is {a[j]!r}")
        if np.max(a) <= 0:
            raise ValueError(f"parameter file: pump.{name} is nowhere positive")
    if pv[0] < -1e-9 or pv[-1] > vdd + 1e-9:
        raise ValueError(f"parameter file: pump.vout_v spans {pv[0]}..{pv[-1]} V, outside 0..vdd")
    codes = d["pump"].get("icp_code_a")
    if codes is not None:
        codes = np.asarray(codes, float)
        if codes.shape != (N_CODES,) or not np.all(np.isfinite(codes)) or np.any(codes <= 0):
            raise ValueError(f"parameter file: pump.icp_code_a must be {N_CODES} positive currents")

    slope = None
    if "slope" in d["pump"]:
        pts = d["pump"]["slope"]
        if not isinstance(pts, list) or not pts:
            raise ValueError("parameter file: pump.slope must be a non-empty list of points")
        by_code: dict = {}
        for j, q in enumerate(pts):
            if not isinstance(q, dict):
                raise ValueError(f"parameter file: pump.slope[{j}] is not a point")
            c = q.get("code")
            if not isinstance(c, int) or not 0 <= c < N_CODES:
                raise ValueError(f"parameter file: pump.slope[{j}].code = {c!r}, not a code 0..15")
            vo = _num(q, "vout_v", f"pump.slope[{j}].")
            sl = _num(q, "slope_a", f"pump.slope[{j}].")
            _num(q, "offset_s", f"pump.slope[{j}].", positive=False)
            by_code.setdefault(c, []).append((vo, sl))
        slope = {}
        for c, lst in by_code.items():
            lst.sort()
            vv_s = np.array([x[0] for x in lst])
            if len(vv_s) > 1 and np.any(np.diff(vv_s) <= 0):
                raise ValueError(f"parameter file: pump.slope holds code {c} twice at one vout")
            slope[c] = (vv_s, np.array([x[1] for x in lst]))
    vmid = _num(d, "vmid_v", "") if "vmid_v" in d else None
    if vmid is not None and not 0 < vmid < vdd:
        raise ValueError(f"parameter file: vmid_v = {vmid} outside 0..vdd")
    trim = None
    if "trim" in d:
        trim = list(d["trim"].get("table", []))
        if len(trim) != ff.shape[0] or any(not isinstance(c, int) or not 0 <= c < N_CODES for c in trim):
            raise ValueError(f"parameter file: trim.table must hold {ff.shape[0]} codes 0..15, one a band")
        if codes is None and any(c != DEFAULT_CODE for c in trim):
            raise ValueError("parameter file: trim.table uses codes other than 8 without pump.icp_code_a")
    return Params(raw=d, vdd=vdd, fref_hz=fref, vco_v=vv, vco_f=ff, pump_v=pv, iup=iu, idn=idn,
                  icp_code=codes, r_ohm=r, c1_f=c1, c2_f=c2, reset_s=reset, near_lo_s=near_lo,
                  near_hi_s=near_hi, div_delay_s=delay, div_max_hz=div_max, v2i_pole_hz=pole,
                  vmid_v=vmid,
                  trim_table=trim, slope=slope, ring_pole_hz=ring_pole, ring_zero_hz=ring_zero,
                  settle_step=st_step, settle_tau_s=st_tau,
                  corner=str(d.get("corner", "")))


def load(src) -> Params:
    """A parameter file (path) or dict, checked."""
    if isinstance(src, Params):
        return src
    if isinstance(src, dict):
        return check(src)
    with open(Path(src)) as fh:
        return check(json.load(fh))
