"""The edge-by-edge loop: reference, PFD, pump, filter, V-to-I pole, oscillator and divider.

State between edges (SI units):
  v2  vctrl, the pump output, across C2
  v1  the voltage on C1, behind R
  vl  the control after the V-to-I pole:              dvl/dt = wv (v2 - vl),  wv = 2 pi f_v2i
  w   (if the file gives the ring's response) the ring's own lag:  dw/dt = wr (vl - w)
  vo  the oscillator's effective control: vl, or with the ring's response
      vo = w - (wr/wz)(vl - w), i.e. vo/vl = (1 - s/wz)/(1 + s/wr) (a right-half-plane zero wz)
  th  the divider's count in ck edges taken:           dth/dt = fd(f(band, clamp(vo, 0, vdd)))
      (fd(f) = f up to the divider's limit: then th is the oscillator's phase in ck cycles)

  C2 dv2/dt = i - (v2 - v1)/R,   C1 dv1/dt = (v2 - v1)/R,
with i the pump current, constant between two events. The linear part dx/dt = A x + B i is solved
exactly on its eigenvectors: the charge mode (lambda 0: all states equal), the filter's pole
(lambda = -p, p = (C1 + C2)/(R C1 C2)), the V-to-I pole (lambda = -wv) and the ring's (-wr); the
phase is the integral of f(vo(t)) with vo(t) in closed form, by Gauss-Legendre quadrature, and a divider edge is the root
of th(t) = the count's end (safeguarded Newton). No fine time steps: an interval ends at the next
event (reference edge, feedback edge, end of the PFD reset, end of the run) or after Tref/8, and
while a pump current flows after the time in which it would move vctrl by 10 mV (the pump current is
re-read from its table at the interval's start, so it follows vctrl near the rails, FC-8).

Events:
  reference edges at k/fref (+ a step for k >= step_k);
  the PFD: a reference edge sets UP, a feedback edge sets DN; when both are set, both stay on for
    reset_s after the later edge and then clear (both currents flow during the reset: the pump's
    mismatch acts there). An edge that arrives while its own side is set or during the reset is lost,
    as in the flip-flop PFD. The pair's offset e = t_fb - t_ref is the phase error of that reference
    edge; `near` for it is  -near_lo <= e <= near_hi  (registered at the reference edge; a feedback
    edge later than near_hi reads not near);
  pump: i = UP Iup(v2) - DN Idn(v2) from the tables (scaled to the trim code); pump_en = 0 opens both
    switches (i = 0); pre = 1 holds v2 = v1 = vmid. Near lock the pump gives more charge per
    picosecond of offset than its DC current (calibrated-loop review, CL-1): the net charge a cycle
    rises with the measured charge slope S(code, v2) (pump.slope), r = S / ((Iup + Idn)/2) times
    the table. The model puts the excess where the short pulses are: the first SLOPE_SPAN of a
    pulse's single-sided part (UP alone from the reference edge to the feedback edge, or DN alone)
    carries r times the table's current, the rest of it and the reset (both on) the table's. The
    net charge of a pair is then continuous in its offset e, with slope r Icp for |e| <= SLOPE_SPAN
    (the +-8 ps that the slope was fitted over) and the table's Icp beyond, where it was not
    measured and where wider pulses take the switch gates to the rails; acquisition from the
    rails, hundreds of ps a cycle, runs on the table plus that fixed (r - 1) Icp SLOPE_SPAN a pair;
  divider: its count th (ck edges taken) runs at dth/dt = fd(f), f the oscillator's frequency; an
    edge leaves fb div.delay_s after th crosses the end of the count of N; a new N is taken at the
    terminal count; div_rst_n = 0 holds fb low and clears the count (a count of N starts at the
    release). Up to the divider's limit fm (div.max_hz) it takes every edge, fd = f; above it
    it swallows edges (DR-10), the more the faster the ring:
        fd(f) = fm (1 - DROP_SLOPE (f / fm - 1)),  not below 0,
    so counts read low and the fb period grows. No limit in the file: fd = f everywhere;
  settle: the file's f(band, vctrl) is the oscillator's with `settle` = 0 long past (the vco
    bench's DC point: the DAC's filter in, its drift over). With the file's drift of ictl after the
    release (v2i.settle_step d, settle_tau_s tau; none if absent), f while settle = 1 is the table's
    / (1 + d), and from the release (t = 0) the table's (1 + d (1 - exp(-t/tau))) / (1 + d). A new
    Loop starts with settle = 0 long past (the table's f); set_settle(True) holds it at 1.
Deterministic: nothing is random (the seed of the Plant only places the initial phase).
"""
from __future__ import annotations

import math
from collections import deque

import numpy as np

from model.params import DEFAULT_CODE, Params, load

GL_X, GL_W = np.polynomial.legendre.leggauss(6)
DV_MAX = 10e-3          # V: a pump current is re-read at least every 10 mV of vctrl
SUBSTEPS = 8            # intervals a reference period at least
T_EPS = 1e-18           # s: events closer than this are one instant
SLOPE_SPAN = 8e-12      # s: a single-sided pulse carries the charge slope's gain this long (above)
# The divider's count rate falls by DROP_SLOPE times the excess of f over its limit (above): read on
# the ls + div bench at ss 125 C (benches/div_char.py, last pass 17.15 GHz): at 17.64 GHz each count
# took one edge more (fb periods 7 7 8 8 9 for 6 6 7 7 8: fd 10.5 % under the limit, 3.7 times
# the 2.8 % excess), at 18.14 GHz two or three more (fd 23 % under, 4.1 times 5.8 %), at 19.2 GHz
# no fb edge at all (design run, docs/design-notes.md)
DROP_SLOPE = 4.0


class Loop:
    """The loop at one band, trim code and divide ratio; controls may change between runs."""

    def __init__(self, params, band: int, n_div: int = 8, code: int = DEFAULT_CODE, v0=None,
                 t0: float = 0.0):
        self.p = p = load(params)
        p.require_slope("the edge-by-edge loop")
        self.band, self.code, self.n = int(band), int(code), int(n_div)
        self.n_next = None
        self.pump_en, self.pre, self.bias_en, self.div_run = True, False, True, True
        self.tref = 1.0 / p.fref_hz
        # ---- the filter, the V-to-I pole and the ring's response on their eigenvectors ----
        r, c1, c2 = p.r_ohm, p.c1_f, p.c2_f
        pf = (c1 + c2) / (r * c1 * c2)
        wv = 2 * math.pi * p.v2i_pole_hz
        if abs(wv - pf) < 1e-3 * pf:          # equal poles: move the V-to-I pole by 0.1 %
            wv = pf * 1.001
        a = wv * c1 / (wv - pf)
        if p.ring_pole_hz is None:            # states v2, v1, vl; the oscillator follows vl
            self.A = np.array([[-1 / (r * c2), 1 / (r * c2), 0.0],
                               [1 / (r * c1), -1 / (r * c1), 0.0],
                               [wv, 0.0, -wv]])
            self.lam = np.array([0.0, -pf, -wv])
            self.V = np.array([[1.0, c1, 0.0],
                               [1.0, -c2, 0.0],
                               [1.0, a, 1.0]])
            self.cout = np.array([0.0, 0.0, 1.0])
        else:                                 # states v2, v1, vl, w: dw/dt = wr (vl - w) and the
            wr = 2 * math.pi * p.ring_pole_hz  # oscillator follows w - (vl - w) wr/wz (RHP zero)
            for w_ in (pf, wv):
                if abs(wr - w_) < 1e-3 * w_:
                    wr = w_ * 1.001
            kz = 0.0 if p.ring_zero_hz is None else wr / (2 * math.pi * p.ring_zero_hz)
            self.A = np.array([[-1 / (r * c2), 1 / (r * c2), 0.0, 0.0],
                               [1 / (r * c1), -1 / (r * c1), 0.0, 0.0],
                               [wv, 0.0, -wv, 0.0],
                               [0.0, 0.0, wr, -wr]])
            self.lam = np.array([0.0, -pf, -wv, -wr])
            self.V = np.array([[1.0, c1, 0.0, 0.0],
                               [1.0, -c2, 0.0, 0.0],
                               [1.0, a, 1.0, 0.0],
                               [1.0, wr * a / (wr - pf), wr / (wr - wv), 1.0]])
            self.cout = np.array([0.0, 0.0, -kz, 1.0 + kz])
        self.B = np.zeros(len(self.lam))
        self.B[0] = 1 / c2
        self.Vi = np.linalg.inv(self.V)
        self.VB = self.Vi @ self.B
        # ---- state ----
        v0 = p.vmid_v if v0 is None else float(v0)
        if v0 is None:
            raise ValueError("Loop: no starting vctrl and no vmid_v in the parameter file")
        self.t = float(t0)
        self.x = np.full(len(self.lam), v0)
        self.th = 0.0
        self.th_next = float(self.n)
        self.fbq: deque = deque()
        self.hold = None                  # offset of a forced fb (test hook), s
        self.hold_k = 0                   # its next reference edge
        self.fb_stopped = False
        self.settle = False               # `settle` (False: 0, released at t_release or long before)
        self.t_release = None             # last release of `settle` (None: none since the start)
        # ---- reference ----
        self.ref_k = max(0, math.ceil(self.t * self.p.fref_hz - 1e-9))
        self.step_k, self.step_s = None, 0.0
        # ---- PFD ----
        self.up = self.dn = False
        self.reset_until = None
        self.t_dn = None
        self.t_single = None              # start of the pulse's single-sided part (UP or DN alone)
        self.pair_k = None                # index of the reference edge waiting for its fb
        # ---- records ----
        self.ref_t: list = []             # reference edge times
        self.err: list = []               # fb - ref of each reference edge's pair (nan: none)
        self.near_rec: list = []          # near of each reference edge (None: not decided yet)
        self.v_at_ref: list = []          # vctrl at each reference edge
        self.fb_t: list = []              # fb edges that left the divider (or the hook)
        self.n_at_ref: list = []
        self.vmin = self.vmax = v0        # range of vctrl seen at the ends of the intervals
        self.ck_t = None                  # ck's rising edges (s) once record_ck() is called

    # ---------------------------------------------------------------- reference
    def ref_time(self, k: int) -> float:
        t = k * self.tref
        if self.step_k is not None and k >= self.step_k:
            t += self.step_s
        return t

    # ---------------------------------------------------------------- closed forms
    def _modal(self, i):
        return self.Vi @ self.x, self.VB * i

    def _states(self, s, z0, u):
        """x at times s (array, from the interval's start) for pump current u (modal)."""
        s = np.atleast_1d(s)
        e = np.exp(np.outer(s, self.lam))
        phi = np.empty_like(e)
        phi[:, 0] = s
        phi[:, 1:] = np.expm1(np.outer(s, self.lam[1:])) / self.lam[1:]
        z = e * z0 + phi * u
        return z @ self.V.T

    def _freq(self, vl, s=0.0):
        """f(band, vl) at times s after the interval's start, with the parameter file's ictl drift
        after a release of `settle` if it gives one (the table is settle = 0, the drift over):
        f / (1 + d) while settle = 1, f (1 + d (1 - exp(-(t - t_rel)/tau))) / (1 + d) after t_rel."""
        if not self.bias_en:
            return np.zeros_like(vl)
        f = self.p.f_hz(self.band, vl)
        d = self.p.settle_step
        if d and self.settle:
            f = f / (1.0 + d)
        elif d and self.t_release is not None:
            age = self.t - self.t_release + np.asarray(s)
            f = f * (1.0 + d * -np.expm1(-age / self.p.settle_tau_s)) / (1.0 + d)
        return f

    def _div_rate(self, f):
        """The divider's count rate fd(f) (ck edges taken a second) at oscillator frequency f: f up
        to the limit fm, fm (1 - DROP_SLOPE (f / fm - 1)) above it, not below 0 (DR-10)."""
        fm = self.p.div_max_hz
        if fm is None:
            return f
        return np.where(f <= fm, f, np.maximum(fm * (1.0 - DROP_SLOPE * (f / fm - 1.0)), 0.0))

    def _dtheta(self, s, z0, u):
        """The divider's count advance (ck edges taken) over [0, s] of the interval."""
        if s <= 0:
            return 0.0
        nodes = 0.5 * s * (GL_X + 1.0)
        vl = self._states(nodes, z0, u) @ self.cout
        return 0.5 * s * float(GL_W @ self._div_rate(self._freq(vl, nodes)))

    def _crossing(self, h, z0, u, target):
        """Time s in (0, h] at which the count advance reaches target (it does by h)."""
        lo, hi = 0.0, h
        f0 = float(self._div_rate(self._freq(self._states(0.0, z0, u) @ self.cout))[0])
        s = min(max(target / f0, 0.0), h) if f0 > 0 else 0.5 * h
        for _ in range(60):
            g = self._dtheta(s, z0, u) - target
            if g > 0:
                hi = s
            else:
                lo = s
            if abs(g) < 1e-12 or hi - lo < 1e-17:
                break
            fs = float(self._div_rate(self._freq(self._states(s, z0, u) @ self.cout, s))[0])
            sn = s - g / fs if fs > 0 else 0.5 * (lo + hi)
            s = sn if lo < sn < hi else 0.5 * (lo + hi)
        return s

    # ---------------------------------------------------------------- pump
    def current(self) -> float:
        if self.pre or not self.pump_en or not self.bias_en:
            return 0.0
        v = self.x[0]
        i = 0.0
        if self.up:
            i += float(self.p.iup_a(v, self.code))
        if self.dn:
            i -= float(self.p.idn_a(v, self.code))
        if self._single_end() > self.t + T_EPS:      # the first SLOPE_SPAN of a single-sided part
            i *= self.p.slope_ratio(self.code, v)
        return i

    def _single_end(self) -> float:
        """End of the charge slope's span in the present single-sided part (-inf: none)."""
        if self.up != self.dn and self.reset_until is None and self.t_single is not None:
            return self.t_single + SLOPE_SPAN
        return -math.inf

    # ---------------------------------------------------------------- events
    def _next_fb(self) -> float:
        if self.fb_stopped:
            return math.inf
        if self.hold is not None:
            return self.ref_time(self.hold_k) + self.hold
        return self.fbq[0] if self.fbq else math.inf

    def set_hold(self, offset):
        """Test hook: fb forced to every reference edge + offset from now on (None: the divider)."""
        self.fbq.clear()
        if offset is None:
            self.hold = None
            self.th_next = self.th + self.n           # the divider counts on from here
            return
        self.hold = float(offset)
        k = math.floor((self.t - self.hold) / self.tref) - 1
        while self.ref_time(k) + self.hold <= self.t + T_EPS:
            k += 1
        self.hold_k = k

    def _ref_edge(self, t):
        self.ref_k += 1
        self.ref_t.append(t)
        self.v_at_ref.append(float(self.x[0]))
        self.n_at_ref.append(self.n)
        self.err.append(math.nan)
        self.near_rec.append(None)
        idx = len(self.ref_t) - 1
        if self.reset_until is not None or self.up:
            self.near_rec[idx] = False        # edge lost: no pair for it
            return
        self.up = True
        if not self.dn:
            self.t_single = t
        if self.dn:                           # fb came first: the pair closes now
            e = self.t_dn - t
            self._close(idx, e, t)
        else:
            self.pair_k = idx

    def _fb_edge(self, t):
        self.fb_t.append(t)
        if self.reset_until is not None or self.dn:
            return                            # edge lost
        self.dn, self.t_dn = True, t
        if not self.up:
            self.t_single = t
        if self.up and self.pair_k is not None:
            idx = self.pair_k
            self._close(idx, t - self.ref_t[idx], t)

    def _close(self, idx, e, t):
        self.err[idx] = e
        lo, hi = self.p.near_lo_s, self.p.near_hi_s
        self.near_rec[idx] = bool(lo is not None and hi is not None and -lo <= e <= hi)
        self.pair_k = None
        self.reset_until = t + self.p.reset_s

    def _end_reset(self):
        self.up = self.dn = False
        self.reset_until = None

    # ---------------------------------------------------------------- run
    def run_until(self, t_end: float):
        """Advance the loop to t_end; every event at or before t_end is processed."""
        while True:
            # events due now
            while True:
                if self.reset_until is not None and self.reset_until <= self.t + T_EPS:
                    self._end_reset()
                    continue
                tr = self.ref_time(self.ref_k)
                if tr <= self.t + T_EPS:
                    self._ref_edge(tr)
                    continue
                tf = self._next_fb()
                if tf <= self.t + T_EPS:
                    if self.hold is not None:
                        self.hold_k += 1
                    else:
                        self.fbq.popleft()
                    self._fb_edge(tf)
                    continue
                break
            if self.t >= t_end - T_EPS:
                return
            if self.pre:
                vm = self.p.vmid_v
                self.x[0] = self.x[1] = vm
            i = self.current()
            h = self.tref / SUBSTEPS
            if i != 0.0:
                h = min(h, DV_MAX * self.p.c2_f / abs(i))
            ts = self._single_end()
            te = min(self.t + h, t_end, self.ref_time(self.ref_k), self._next_fb(),
                     self.reset_until if self.reset_until is not None else math.inf,
                     ts if ts > self.t + T_EPS else math.inf)
            z0, u = self._modal(i)
            # the divider: does the phase reach the end of the count inside the interval?
            counting = self.div_run and self.bias_en
            while True:
                h = te - self.t
                dth = self._dtheta(h, z0, u)
                if counting and self.th + dth >= self.th_next:
                    s = self._crossing(h, z0, u, self.th_next - self.th)
                    tc = self.t + s
                    if self.hold is None and not self.fb_stopped:
                        self.fbq.append(tc + self.p.div_delay_s)
                    if self.n_next is not None:       # new ratio at the terminal count
                        self.n, self.n_next = self.n_next, None
                    th_c = self.th_next
                    self.th_next += self.n
                    if tc + self.p.div_delay_s < te:
                        te = tc + self.p.div_delay_s
                    # the phase at te, from the crossing on
                    dth = (th_c - self.th) + self._dtheta(te - self.t, z0, u) - self._dtheta(s, z0, u)
                    if self.th + dth >= self.th_next:     # a second count inside (not expected)
                        continue
                break
            if self.ck_t is not None:
                self._ck_edges(te - self.t, z0, u, dth)
            self.x = self._states(te - self.t, z0, u)[0]
            self.vmin, self.vmax = min(self.vmin, self.x[0]), max(self.vmax, self.x[0])
            self.th += dth
            self.t = te

    def record_ck(self):
        """Record every ck rising edge from now on in self.ck_t (s): the oscillator's phase crossing
        a whole cycle (its phase at t = 0 is the Plant's seeded one). Read only: the edges are
        solved on the interval's closed form after the interval is decided, so the run is the same
        with or without the record. The edges are th's, the divider's count: above the divider's
        limit (div.max_hz, DR-10) they are the edges it takes, not every ck edge (no case file
        reaches the limit: tt's 21.5 GHz against a 5.9 GHz table top)."""
        self.ck_t = []

    def _ck_edges(self, h, z0, u, dth):
        m = math.floor(self.th) + 1
        while m <= self.th + dth:
            self.ck_t.append(self.t + self._crossing(h, z0, u, m - self.th))
            m += 1

    # ---------------------------------------------------------------- controls
    def set_ratio(self, n: int):
        """A new divide ratio, taken at the next terminal count (at once while the divider is held)."""
        if not self.div_run:
            self.n = int(n)
            self.th_next = self.th + self.n
        else:
            self.n_next = int(n)

    def set_settle(self, settle: bool):
        """settle = 1 shorts the band DAC's filter resistor; its release starts the ictl drift."""
        if settle:
            self.settle, self.t_release = True, None
        elif self.settle:
            self.settle, self.t_release = False, self.t

    def set_div_run(self, run: bool):
        if run and not self.div_run:
            if self.n_next is not None:
                self.n, self.n_next = self.n_next, None
            self.th_next = self.th + self.n
        if not run:
            self.fbq.clear()
        self.div_run = bool(run)

    def align(self, e0: float = 0.0):
        """Place the divider so that fb's next edge comes e0 after the next reference edge, with the
        oscillator at its present control (exact when the loop rests: vl constant)."""
        t1 = self.ref_time(self.ref_k) + e0 - self.p.div_delay_s
        if t1 < self.t:
            raise ValueError("Loop.align: that edge would be in the past; start the loop earlier")
        f = float(self._div_rate(self._freq(np.array([self.x @ self.cout])))[0])
        self.th_next = self.th + f * (t1 - self.t)
        self.fbq.clear()

    # ---------------------------------------------------------------- records
    def errors(self) -> np.ndarray:
        return np.array(self.err)

    def near_now(self) -> bool:
        """near as registered at the last reference edge whose pair is decided by now: a pair still
        open at ref + near_hi reads not near; before that the register holds the previous value."""
        for i in range(len(self.ref_t) - 1, -1, -1):
            n = self.near_rec[i]
            if n is not None:
                return n
            hi = self.p.near_hi_s or 0.0
            if self.t > self.ref_t[i] + hi:
                return False
        return False

    def last_error(self) -> float:
        """fb - ref of the last reference edge whose pair has closed (nan before the first)."""
        for e in reversed(self.err):
            if not math.isnan(e):
                return e
        return math.nan

    @property
    def vctrl(self) -> float:
        return float(self.x[0])


def lock_vctrl(p: Params, band: int, n_div: int) -> float | None:
    """Control voltage at which `band` gives n_div * fref (None if the band cannot reach it)."""
    return p.v_for_f(band, n_div * p.fref_hz)


def f_search(p: Params, band: int) -> float:
    """f of band at vmid as the search counts it: settle = 1 through the search, so the table's
    (settle = 0, the drift over) / (1 + settle_step) (model/params.py)."""
    vm = p.vmid_v if p.vmid_v is not None else p.vdd / 2
    return float(p.f_hz(band, vm)) / (1.0 + p.settle_step)


def search_band(p: Params, n_div: int) -> int:
    """The band the search ends on: f at vmid (as the search counts it) nearest n_div * fref
    (DR-2: nearest, never the highest not above)."""
    target = n_div * p.fref_hz
    return int(np.argmin([abs(f_search(p, b) - target) for b in range(p.n_bands)]))


SEARCH_FINE = 68   # reference cycles of the search's long window (rtl/petring_search.sv FINE, DR-2)


def kept_bands(p: Params, n_div: int) -> list[int]:
    """Every band the search may keep for n_div: search_band, then (in band order) each band whose
    error at vmid is within one count of the long window (1/SEARCH_FINE) of the search band's:
    the counts cannot tell two such bands apart (DR-2)."""
    target = n_div * p.fref_hz
    sb = search_band(p, n_div)
    err = [abs(f_search(p, b) / target - 1) for b in range(p.n_bands)]
    return [sb] + [b for b in range(p.n_bands) if b != sb and err[b] <= err[sb] + 1.0 / SEARCH_FINE]


def lock_range(p: Params, band: int, n_div: int) -> list[dict]:
    """The lock points of mode n_div on `band` over the range of ring speeds in which the search
    keeps that band: [low end, lock point, high end], each {end, vctrl, k, kvco_hz_per_v}.

    Assumption: the whole ring table scales by one factor k (process, temperature, the band DAC's
    spread move every band alike). The search keeps band b while N fref lies between the midpoints
    k (f(b-1, vmid) + f(b, vmid))/2 and k (f(b, vmid) + f(b+1, vmid))/2 (DR-2: the band whose count
    at vmid is nearest the target); at those ends the lock point on b is where the table's
    f(b, v) equals the midpoint, k = N fref / f(b, v) there, and Kvco there is k times the table's
    slope. A band with no neighbour on a side (0, or the last) keeps the target down (up) to the
    table's end on that side: that end is vctrl at the table's first (last) point.
    Raises ValueError when the band does not reach a midpoint or N fref inside its table."""
    vm = p.vmid_v if p.vmid_v is not None else p.vdd / 2
    target = n_div * p.fref_hz
    v_lock = lock_vctrl(p, band, n_div)
    if v_lock is None:
        raise ValueError(f"mode /{n_div}: band {band} does not reach {target / 1e9:.3f} GHz in its table")
    ends = []
    for end, nb in (("low", band - 1), ("high", band + 1)):
        if 0 <= nb < p.n_bands:
            # the search counts at settle = 1 (f_search): it keeps band while N fref lies within
            # k (f(b) + f(nb))/2 / (1 + settle_step); the loop then runs on the table (settle = 0),
            # so the lock point at that end is where the table's f equals that midpoint
            mid = 0.5 * (float(p.f_hz(band, vm)) + float(p.f_hz(nb, vm))) / (1.0 + p.settle_step)
            v = p.v_for_f(band, mid)
            if v is None:
                raise ValueError(f"mode /{n_div}: band {band} does not reach the {end} end of its "
                                 f"lock range, {mid / 1e9:.4f} GHz, in its table")
        else:
            v = float(p.vco_v[0] if end == "low" else p.vco_v[-1])
        ends.append((end, v))
    out = []
    for end, v in (ends[0], ("lock", v_lock), ends[1]):
        k = target / float(p.f_hz(band, v))
        out.append(dict(end=end, vctrl=float(v), k=k, kvco_hz_per_v=k * p.kvco(band, v)))
    return out
