"""The plant that the logic's cocotb bench closes its loops around (API: model/README.md).

The analog chip as the logic sees it, on the edge-by-edge loop of model/loop.py:
  band, icp      the band DAC code and the pump's trim code, taken at once (the DAC's slow gate-line
                 filter is not in the model: at transistor level a band step settles within 0.5 %
                 in 0.08 us, second review case 2);
  sel            0 = /6, 1 = /7, 2 = /8, 3 as 2; taken by the divider at its terminal count;
  pre            1 holds vctrl (and C1) at vmid;   pump_en  0 opens both pump switches;
  div_rst_n      0 holds fb low and clears the count; at the release a count of N starts;
  bias_en        0: no bias, so no pump current and no oscillation (the ring's current is off);
                 the bias block's own start-up time is not modelled (the logic waits for it);
  settle         its release starts the drift of ictl that the parameter file gives (v2i.settle_step,
                 settle_tau_s; second review case 2): f is the table's / (1 + d) while settle = 1 and
                 moves to the table's (settle = 0) after the release; a file without them has no drift.
State before the first set_controls: bias off, pre off, pump off (vctrl rests at vctrl0), divider
held, band 8, icp 8, /8, settle 1.
References are ideal edges at k / fref from t = 0.
"""
from __future__ import annotations

import numpy as np

from model.loop import Loop
from model.params import load

RATIO = {0: 6, 1: 7, 2: 8, 3: 8}


class Plant:
    def __init__(self, params, vctrl0=None, seed=1):
        self.p = load(params)
        if self.p.vmid_v is None:
            raise ValueError("Plant needs vmid_v in the parameter file")
        if self.p.near_lo_s is None or self.p.near_hi_s is None:
            raise ValueError("Plant needs pfd.near_lo_s and pfd.near_hi_s in the parameter file")
        if self.p.n_bands != 16 or self.p.icp_code is None:
            raise ValueError("Plant needs 16 bands and pump.icp_code_a")
        self.loop = Loop(self.p, band=8, n_div=8, code=8, v0=vctrl0, t0=0.0)
        rng = np.random.default_rng(seed)
        self.loop.th = float(rng.uniform(0.0, 1.0))      # the ring's phase at t = 0, in ck cycles
        self.loop.bias_en = False
        self.loop.pre = False
        self.loop.pump_en = False
        self.loop.set_div_run(False)
        self.settle = True
        self.loop.set_settle(True)
        self._t = 0.0
        self._nfb = 0

    # ---- controls ----
    def set_controls(self, band=None, icp=None, sel=None, pre=None, pump_en=None, settle=None,
                     div_rst_n=None, bias_en=None):
        L = self.loop
        if band is not None:
            if not 0 <= int(band) < 16:
                raise ValueError(f"band {band} outside 0..15")
            L.band = int(band)
        if icp is not None:
            if not 0 <= int(icp) < 16:
                raise ValueError(f"icp {icp} outside 0..15")
            L.code = int(icp)
        if sel is not None:
            n = RATIO[int(sel) & 3]
            if n != L.n or L.n_next is not None:
                L.set_ratio(n)
        if pre is not None:
            L.pre = bool(pre)
        if pump_en is not None:
            L.pump_en = bool(pump_en)
        if settle is not None:
            self.settle = bool(settle)
            L.set_settle(self.settle)
        if bias_en is not None:
            L.bias_en = bool(bias_en)
        if div_rst_n is not None:
            L.set_div_run(bool(div_rst_n))

    # ---- time ----
    def advance(self, t_s: float) -> list:
        """Run to absolute time t_s; the rising fb edges in (t_prev, t_s]."""
        if t_s < self._t:
            raise ValueError(f"advance to {t_s} s: the plant is already at {self._t} s")
        self.loop.run_until(t_s)
        self._t = t_s
        new = self.loop.fb_t[self._nfb:]
        self._nfb = len(self.loop.fb_t)
        return list(new)

    # ---- what the logic reads ----
    @property
    def near(self) -> bool:
        return self.loop.near_now()

    @property
    def phase_error_s(self) -> float:
        return self.loop.last_error()

    @property
    def vctrl(self) -> float:
        return self.loop.vctrl

    @property
    def t(self) -> float:
        return self._t

    @property
    def band(self) -> int:
        return self.loop.band

    @property
    def ratio(self) -> int:
        return self.loop.n

    # ---- test hooks (DR-4 cases) ----
    def hold_offset(self, offset_s):
        """fb forced to each reference edge + offset_s (None: fb from the divider again)."""
        self.loop.set_hold(offset_s)

    def stop_fb(self, stop=True):
        """The divider stops: no more fb edges (stop=False starts it again with a fresh count)."""
        L = self.loop
        L.fb_stopped = bool(stop)
        L.fbq.clear()
        if not stop:
            L.th_next = L.th + L.n

