"""The loop around petring_logic: an ideal 500 MHz reference, the model's plant (model/plant.py) making
fb and near, and the register port.

Each reference period k (edges at t0 + k * 2 ns) runs as:
  100 ps before edge k   the logic's pins are read (they last changed at a clk_cal edge, at or
                         before edge k - 1) and given to Plant.set_controls; the plant is advanced
                         to edge k + 1, and the fb rising edges it returns (inside (k, k+1]) are
                         driven as 200 ps pulses at their times (rounded to 1 ps), near (as the PFD
                         registers it on edge k + 1) 20 ps after edge k + 1;
  edge k                 ref rises; it falls 1 ns later.
So the plant sees each pin one reference period (2 ns) after the logic set it: a lag far below
every time the logic waits on purpose (band waits, windows, the pump's close).
Every period is recorded (Rec) for the cases' checks and for the relock trace.
"""
from __future__ import annotations

import heapq
import json
import math
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, Timer

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
from model.plant import Plant  # noqa: E402

TREF_PS = 2000            # 500 MHz reference
READ_BEFORE_PS = 100      # pins read this long before each reference edge
FB_PULSE_PS = 200         # fb pulse width
NEAR_AFTER_PS = 20        # near changes this long after the reference edge that registers it

PINS = ("band", "icp", "sel", "pre", "pump_en", "bias_en", "settle", "div_rst_n",
        "lock", "lol", "cal_fail", "busy")

# register map (rtl/petring_regs.sv)
A_CONTROL, A_MODE, A_STATUS, A_BAND, A_ICP, A_COUNT = 0x0, 0x1, 0x2, 0x3, 0x4, 0x5
A_TRIM = (0x8, 0x9, 0xA, 0xB)
CTRL_START, CTRL_BAND_OVR, CTRL_ICP_OVR = 1, 2, 4
ST_LOCK, ST_LOL, ST_CALFAIL, ST_BUSY, ST_BADMODE = 1, 2, 4, 8, 16
SEQ_SEARCH = 3            # sequencer state code in STATUS[11:8]
RATIO = {0: 6, 1: 7, 2: 8}


def pin_int(handle, name):
    """A pin as an integer; an X or Z raises (nothing may reach the analog pins from an unknown state)."""
    v = handle.value
    if not v.is_resolvable:
        raise AssertionError(f"pin {name} = {v} is not a defined level")
    return int(v)


@dataclass
class Rec:
    """One record per reference period: simulated time (ps) of the read, the pins, the plant."""
    t_ps: list = field(default_factory=list)
    pins: dict = field(default_factory=lambda: {p: [] for p in PINS})
    vctrl: list = field(default_factory=list)
    err_s: list = field(default_factory=list)    # the plant's true phase error (fb - ref)
    near: list = field(default_factory=list)

    def first(self, pin, value, after_ps=0):
        """Time (ps) of the first record at or after after_ps with pin == value (None if none)."""
        for t, v in zip(self.t_ps, self.pins[pin]):
            if t >= after_ps and v == value:
                return t
        return None

    def index(self, t_ps):
        for i, t in enumerate(self.t_ps):
            if t >= t_ps:
                return i
        return len(self.t_ps)


class Rig:
    """The logic closed around one plant. Create, then `await rig.reset()`."""

    def __init__(self, dut, params, seed=1, vctrl0=None):
        self.dut = dut
        self.params = params
        self.plant = Plant(params, vctrl0=vctrl0, seed=seed)
        self.rec = Rec()
        self.k = 0
        self.t0 = None
        self.task = None
        self.release_ps = None
        self.observers = []        # functions called each period with (rig, pins dict)
        self._ev = []              # (time_ps, seq, signal, value)
        self._seq = 0

    # ---- time ----
    def now_ps(self):
        return int(round(get_sim_time(unit="ps")))

    def plant_s(self, t_ps):
        return (t_ps - self.t0) * 1e-12

    def _push(self, t_ps, sig, val):
        self._seq += 1
        heapq.heappush(self._ev, (int(t_ps), self._seq, sig, val))

    # ---- the loop ----
    async def _run(self):
        dut = self.dut
        handles = {p: getattr(dut, p) for p in PINS}
        while True:
            t_read = self.t0 + self.k * TREF_PS - READ_BEFORE_PS
            # events due before this read
            while self._ev and self._ev[0][0] < t_read:
                t, _, sig, val = heapq.heappop(self._ev)
                dt = t - self.now_ps()
                if dt > 0:
                    await Timer(dt, unit="ps")
                getattr(dut, sig).value = val
            dt = t_read - self.now_ps()
            if dt > 0:
                await Timer(dt, unit="ps")
            pins = {p: pin_int(h, p) for p, h in handles.items()}
            self.plant.set_controls(band=pins["band"], icp=pins["icp"], sel=pins["sel"],
                                    pre=pins["pre"], pump_en=pins["pump_en"],
                                    settle=pins["settle"], div_rst_n=pins["div_rst_n"],
                                    bias_en=pins["bias_en"])
            r = self.rec
            r.t_ps.append(t_read)
            for p in PINS:
                r.pins[p].append(pins[p])
            r.vctrl.append(self.plant.vctrl)
            r.err_s.append(self.plant.phase_error_s)
            r.near.append(self.plant.near)
            for fn in self.observers:
                fn(self, pins)
            edge_k = self.t0 + self.k * TREF_PS
            edges = self.plant.advance((self.k + 1) * TREF_PS * 1e-12)
            for e in edges:
                te = self.t0 + int(round(e * 1e12))
                te = max(te, t_read + 1)
                self._push(te, "fb", 1)
                self._push(te + FB_PULSE_PS, "fb", 0)
            self._push(edge_k, "ref_clk", 1)
            self._push(edge_k + TREF_PS // 2, "ref_clk", 0)
            self._push(edge_k + TREF_PS + NEAR_AFTER_PS, "pfd_near", int(self.plant.near))
            self.k += 1

    async def reset(self, hold_ps=20000):
        """Hold rst_n low for hold_ps with the reference running, then release it; the loop runs on."""
        dut = self.dut
        dut.rst_n.value = 0
        dut.fb.value = 0
        dut.pfd_near.value = 0
        dut.ref_clk.value = 0
        dut.reg_we.value = 0
        dut.reg_re.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        now = self.now_ps()
        self.t0 = (now // TREF_PS + 2) * TREF_PS
        self.task = cocotb.start_soon(self._run())
        await Timer(self.t0 + hold_ps + 500 - now, unit="ps")   # release between reference edges
        dut.rst_n.value = 1
        self.release_ps = self.now_ps()

    def stop(self):
        if self.task is not None:
            self.task.cancel()
            self.task = None

    async def wait_ps(self, dt_ps):
        await Timer(int(dt_ps), unit="ps")

    async def wait_for(self, pin, value, limit_ps):
        """Wait until the recorded pin equals value; its time (ps), or None after limit_ps."""
        start = self.now_ps()
        n0 = len(self.rec.t_ps)
        while self.now_ps() - start < limit_ps:
            await Timer(TREF_PS, unit="ps")
            vals = self.rec.pins[pin]
            for i in range(n0, len(vals)):
                if vals[i] == value:
                    return self.rec.t_ps[i]
            n0 = len(vals)
        return None

    # ---- register port (synchronous to clk_cal: driven after a falling edge) ----
    async def write(self, addr, data):
        dut = self.dut
        await FallingEdge(dut.clk_cal)
        dut.reg_addr.value = addr
        dut.reg_wdata.value = data
        dut.reg_we.value = 1
        await FallingEdge(dut.clk_cal)
        dut.reg_we.value = 0
        return self.now_ps() - 2000          # the rising edge that took the write

    async def read(self, addr):
        dut = self.dut
        await FallingEdge(dut.clk_cal)
        dut.reg_addr.value = addr
        dut.reg_re.value = 1
        await FallingEdge(dut.clk_cal)
        dut.reg_re.value = 0
        v = dut.reg_rdata.value
        if not v.is_resolvable:
            raise AssertionError(f"reg_rdata = {v} at address {addr:#x}")
        return int(v)

    # ---- figures ----
    def error_at(self, t_ps, n=16):
        """Largest |true phase error| (s) over the n periods before t_ps."""
        i = self.rec.index(t_ps)
        errs = [abs(e) for e in self.rec.err_s[max(0, i - n):i] if not math.isnan(e)]
        return max(errs) if errs else math.nan


# ---------------------------------------------------------------- parameters and results
def cases_dir():
    return Path(os.environ.get("PETRING_CASES", ROOT / "tests" / "cases"))


def load_params(corner):
    """tests/cases/params_<corner>.json, as written by `make cases` or benches/logic.py vco-table (a
    missing file fails the case)."""
    path = cases_dir() / f"params_{corner}.json"
    if not path.exists():
        raise AssertionError(f"{path} missing: `make cases` writes it from the transistor benches")
    with open(path) as fh:
        return json.load(fh)


def vmid_f(params, band):
    """The band's frequency at vmid as the search counts it: the table (settle = 0) over
    1 + v2i.settle_step, settle being 1 through the search (model.loop.f_search)."""
    import numpy as np
    v = params["vco"]["vctrl_v"]
    d = float(params.get("v2i", {}).get("settle_step", 0.0))
    return float(np.interp(params["vmid_v"], v, params["vco"]["f_hz"][band])) / (1.0 + d)


COUNT_ERR = 0.015         # the search's last counts resolve 1.5 % (one count of 68)


def nearest_bands(params, n_div):
    """The bands a correct search may keep for the target n_div * fref, by the design review's
    DR-2 budget: the nearest band at vmid is at most half a band step off, and the search may add
    one count error (1.5 %); so a band is acceptable when its error at vmid is within half the step
    that brackets the target plus 1.5 %. Outside the table only the end band is acceptable.
    Returns (acceptable bands, errors of every band at vmid)."""
    target = n_div * params["fref_hz"]
    fm = [vmid_f(params, b) for b in range(16)]
    errs = [f / target - 1 for f in fm]
    if target <= fm[0]:
        return [0], errs
    if target >= fm[15]:
        return [15], errs
    lo = max(b for b in range(16) if fm[b] <= target)
    step = fm[lo + 1] / fm[lo] - 1
    ok = [b for b in range(16) if abs(errs[b]) <= step / 2 + COUNT_ERR]
    return ok, errs


def scaled(params, factor, tuning=None):
    """A copy of the parameter file with every oscillator frequency times factor; with tuning,
    each band's tuning about vmid is scaled by that factor too (a band table that cannot reach)."""
    import copy
    import numpy as np
    p = copy.deepcopy(params)
    v = np.asarray(p["vco"]["vctrl_v"])
    rows = []
    for row in p["vco"]["f_hz"]:
        row = np.asarray(row, float)
        if tuning is not None:
            fm = float(np.interp(p["vmid_v"], v, row))
            row = fm + (row - fm) * tuning
        rows.append((row * factor).tolist())
    p["vco"]["f_hz"] = rows
    p["run"] = f"{params.get('run', '')}; scaled by the logic's bench: f x {factor:.5f}" + (
        f", tuning x {tuning}" if tuning is not None else "")
    return p


def report(case, ok, figure):
    """One line a case for benches/logic.py (PETRING_RESULTS), and the cocotb log."""
    sim = os.environ.get("PETRING_SIM", "?")
    cocotb.log.info("case %s: %s: %s", case, "pass" if ok else "FAIL", figure)
    out = os.environ.get("PETRING_RESULTS")
    if out:
        with open(out, "a") as fh:
            fh.write(json.dumps({"sim": sim, "case": case, "pass": bool(ok), "figure": figure}) + "\n")
    assert ok, f"{case}: {figure}"
