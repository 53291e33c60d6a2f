"""The RTL closed around the model on one parameter file, for the `model` bench
(benches/logic.py closed_loop(), called by benches/pll.py): a cold start at /8, then the six mode
changes 8->6, 6->7, 7->8, 8->7, 7->6, 6->8, each timed from the clk_cal edge that takes the MODE
write to the rise of lock. Writes $PETRING_OUT/closed_loop.json and, for each change, a trace
$PETRING_OUT/relock_<old>_<new>.csv (relock_6_8.csv for the last), one line a reference period from
200 ns before the write to the next write (the last to 500 ns after its lock): t from the write,
band, vctrl, lock, and, with PETRING_CK=1 (benches/mode_switch.py), clk_out's period as the model's
ck edges give it (the mean, shortest and longest period of the ck cycles that end in that reference
period, ps; model.loop.Loop.record_ck, which leaves the run as it is; about 3 s more a corner, so
the `model` bench leaves those columns empty); and fails on any missing lock.
Each lock (cold and the six) is judged too, after both files are written:
  band     the model's search band for the table and mode (model.loop.search_band: the band
           nearest the target at vmid), or a band whose error at vmid is within one count of the
           search's long window (1/68, the resolution the architecture gives the last decisions,
           DR-2) of the search band's: two such bands cannot be told apart by the counts
           (model.loop.kept_bands, the bands the `model` bench judges the loop rows on);
  error    the true phase error (the plant's fb - ref) over the 16 reference edges before lock
           within the PFD's near window (lock rises only after near has held), and its mean over
           the ten reference cycles that end 200 ns after lock within the specification's static
           phase error, 10 ps (the model has no random source: what is left is the pump's
           UP/DN mismatch of the table and the PFD's reset).
"""
from __future__ import annotations

import json
import math
import os
from pathlib import Path

import cocotb
from cocotb.triggers import Timer

from harness import A_MODE, RATIO, READ_BEFORE_PS, TREF_PS, Rig, nearest_bands, vmid_f
from model.loop import SEARCH_FINE, kept_bands
from model.params import load

CLK_CAL_PS = 2 * TREF_PS
SIX = ((2, 0), (0, 1), (1, 2), (2, 1), (1, 0), (0, 2))
STATIC_S = 10e-12         # the specification's static phase error
HOLD_PS = 200_000         # locked time before the static error is read


def band_check(p, n_div, kept):
    """(ok, model's search band, kept band's error at vmid, search band's error at vmid); ok when
    kept is one of model.loop.kept_bands (the rule the `model` bench judges the loop rows on)."""
    target = n_div * p["fref_hz"]
    bands = kept_bands(load(p), n_div)
    sb = bands[0]
    e_k = vmid_f(p, kept) / target - 1
    e_s = vmid_f(p, sb) / target - 1
    return kept in bands, sb, e_k, e_s


def static_error(rig):
    """Mean true phase error (s) over the last ten reference cycles recorded."""
    errs = [e for e in rig.rec.err_s[-10:] if not math.isnan(e)]
    return sum(errs) / len(errs) if len(errs) == 10 else math.nan


def ck_by_period(rig):
    """clk_out's period from the model's ck edges, by reference period: {k: (mean, shortest,
    longest) in ps} over the ck cycles that end inside period k (plant time k Tref to (k+1) Tref;
    record k of the rig is read 100 ps before its start)."""
    edges = rig.plant.loop.ck_t or []
    out = {}
    for a, b in zip(edges, edges[1:]):
        k = int(b * 1e12 // TREF_PS)
        out.setdefault(k, []).append((b - a) * 1e12)
    return {k: (sum(v) / len(v), min(v), max(v)) for k, v in out.items()}


def write_trace(path, key, rig, ck, t_w, i_a, i_b):
    r = rig.rec
    with open(path, "w") as fh:
        fh.write(f"# t_s (from the /{key.replace('->', ' -> /')} write), band, vctrl_v, lock, clk_out's "
                 "period over the reference period (mean, shortest, longest, ps; empty: no ck edge); "
                 f"RTL with the model on {os.environ['PETRING_PARAMS']}\n")
        fh.write("t_s,band,vctrl_v,lock,ck_mean_ps,ck_min_ps,ck_max_ps\n")
        for i in range(i_a, i_b):
            k = (r.t_ps[i] + READ_BEFORE_PS - rig.t0) // TREF_PS
            c = ck.get(k)
            cs = ",".join(f"{x:.3f}" for x in c) if c else ",,"
            fh.write(f"{(r.t_ps[i] - t_w) * 1e-12:.4e},{r.pins['band'][i]},{r.vctrl[i]:.6f},"
                     f"{r.pins['lock'][i]},{cs}\n")


@cocotb.test()
async def closed_loop(dut):
    with open(os.environ["PETRING_PARAMS"]) as fh:
        p = json.load(fh)
    out = Path(os.environ["PETRING_OUT"])
    rig = Rig(dut, p)
    if os.environ.get("PETRING_CK") == "1":
        rig.plant.loop.record_ck()
    window = max(p["pfd"]["near_lo_s"], p["pfd"]["near_hi_s"])
    bad = []

    def judge(key, n_div, kept, err, static):
        ok, sb, e_k, e_s = band_check(p, n_div, kept)
        res["model_band"][key] = sb
        res["static_error_s"][key] = static
        if not ok:
            bad.append(f"{key}: band {kept} ({e_k * 100:+.2f} % at vmid), the model's search band "
                       f"{sb} ({e_s * 100:+.2f} %): more than one count (1/{SEARCH_FINE}) apart")
        if not err <= window:
            bad.append(f"{key}: |phase error| {err * 1e12:.1f} ps over the 16 edges before lock, "
                       f"beyond the near window {window * 1e12:.1f} ps")
        if not abs(static) <= STATIC_S:
            bad.append(f"{key}: static phase error {static * 1e12:.2f} ps (mean of the ten cycles "
                       f"{HOLD_PS / 1e3:.0f} ns after lock), limit 10 ps")

    await rig.reset()
    t = await rig.wait_for("lock", 1, 4_000_000)
    assert t is not None, "no lock within 4 us of reset release (cold start)"
    res = {"params": os.environ["PETRING_PARAMS"], "run": p.get("run", ""),
           "cold_lock_s": (t - rig.release_ps) * 1e-12, "cold_band": rig.rec.pins["band"][-1],
           "cold_error_s": rig.error_at(t), "relock_s": {}, "preset_search_s": {}, "close_to_lock_s": {},
           "band": {}, "acceptable": {}, "error_s": {}, "model_band": {}, "static_error_s": {}}
    await Timer(HOLD_PS, unit="ps")
    judge("cold /8", 8, res["cold_band"], res["cold_error_s"], static_error(rig))
    spans = []
    for old, new in SIX:
        key = f"{RATIO[old]}->{RATIO[new]}"
        i0 = len(rig.rec.t_ps)
        t_w = await rig.write(A_MODE, new)
        await Timer(3 * CLK_CAL_PS, unit="ps")
        t = await rig.wait_for("lock", 1, 3_000_000)
        assert t is not None, f"{key}: no lock within 3 us of the mode write"
        t_close = rig.rec.first("pump_en", 1, after_ps=t_w + 2 * CLK_CAL_PS)
        res["relock_s"][key] = (t - t_w) * 1e-12
        res["preset_search_s"][key] = (t_close - t_w) * 1e-12
        res["close_to_lock_s"][key] = (t - t_close) * 1e-12
        res["band"][key] = rig.rec.pins["band"][-1]
        res["acceptable"][key] = nearest_bands(p, RATIO[new])[0]
        res["error_s"][key] = rig.error_at(t)
        await Timer(HOLD_PS, unit="ps")
        judge(key, RATIO[new], res["band"][key], res["error_s"][key], static_error(rig))
        if key == "6->8":
            await Timer(300_000, unit="ps")
        spans.append((key, t_w, max(0, i0 - 100), len(rig.rec.t_ps)))
    rig.stop()
    ck = ck_by_period(rig)
    res["traces"] = {}
    for key, t_w, i_a, i_b in spans:
        name = out / f"relock_{key.replace('->', '_')}.csv"
        write_trace(name, key, rig, ck, t_w, i_a, i_b)
        res["traces"][key] = str(name)
    res["trace"] = res["traces"]["6->8"]
    res["misses"] = bad
    with open(out / "closed_loop.json", "w") as fh:
        json.dump(res, fh, indent=1, default=lambda x: None if isinstance(x, float) and math.isnan(x) else x)
    assert not bad, "; ".join(bad)
