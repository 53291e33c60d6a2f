"""The RTL closed around the model on one parameter file, for the `model` bench
(benches/logic.py closed_loop(), called by benches/pll.py): a cold start at /8, then the six mode
changes 8->6, 6->7, 7->8, 8->7, 7->6, 6->8, each timed from the clk_cal edge that takes the MODE
write to the rise of lock. Writes $PETRING_OUT/closed_loop.json and, for the last change (/6 -> /8),
$PETRING_OUT/relock_6_8.csv (t from the write, band, vctrl, lock), and fails on any missing lock.
"""
from __future__ import annotations

import json
import math
import os
from pathlib import Path

import cocotb
from cocotb.triggers import Timer

from harness import A_MODE, RATIO, TREF_PS, Rig, nearest_bands

CLK_CAL_PS = 2 * TREF_PS
SIX = ((2, 0), (0, 1), (1, 2), (2, 1), (1, 0), (0, 2))


@cocotb.test()
async def closed_loop(dut):
    with open(os.environ["PETRING_PARAMS"]) as fh:
        p = json.load(fh)
    out = Path(os.environ["PETRING_OUT"])
    rig = Rig(dut, p)
    await rig.reset()
    t = await rig.wait_for("lock", 1, 4_000_000)
    assert t is not None, "no lock within 4 us of reset release (cold start)"
    res = {"params": os.environ["PETRING_PARAMS"], "run": p.get("run", ""),
           "cold_lock_s": (t - rig.release_ps) * 1e-12, "cold_band": rig.rec.pins["band"][-1],
           "cold_error_s": rig.error_at(t), "relock_s": {}, "preset_search_s": {}, "close_to_lock_s": {},
           "band": {}, "acceptable": {}, "error_s": {}}
    trace = None
    for old, new in SIX:
        key = f"{RATIO[old]}->{RATIO[new]}"
        await Timer(200_000, unit="ps")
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
        if key == "6->8":
            await Timer(300_000, unit="ps")
            r = rig.rec
            trace = [((r.t_ps[i] - t_w) * 1e-12, r.pins["band"][i], r.vctrl[i], r.pins["lock"][i])
                     for i in range(max(0, i0 - 100), len(r.t_ps))]
    rig.stop()
    with open(out / "relock_6_8.csv", "w") as fh:
        fh.write("# t_s (from the /6 -> /8 write), band, vctrl_v, lock; "
                 f"RTL with the model on {os.environ['PETRING_PARAMS']}\n")
        fh.write("t_s,band,vctrl_v,lock\n")
        for row in trace:
            fh.write(f"{row[0]:.4e},{row[1]},{row[2]:.6f},{row[3]}\n")
    res["trace"] = str(out / "relock_6_8.csv")
    with open(out / "closed_loop.json", "w") as fh:
        json.dump(res, fh, indent=1, default=lambda x: None if isinstance(x, float) and math.isnan(x) else x)
