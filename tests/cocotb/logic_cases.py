"""The logic's cocotb bench: petring_logic closed around the loop model's plant, in Icarus and in
Verilator (run by tests/cocotb/run.py; benches/logic.py counts the failures).

Every case asserts a figure and reports it (harness.report). The band tables are
tests/cases/params_<corner>.json, written by `make cases` from the transistor benches, and
params_ss_crossed, params_ff_crossed and params_tt_cold.json, such a file with the oscillator table
of another vco bench run (the passive spread crossed against the process, FC-11; tt at -40 C, the
largest band step), written by benches/logic.py vco-table; a case whose file is missing fails.
Limits: cold lock within 3 us of reset release, relock within 1.5 us of the mode write, loss of lock
within 1 us of fb stopping (petring specification, "Binding rows"; architecture, "Budgets"; design
review DR-2, DR-3, DR-4, CL-2, CL-5).
"""
from __future__ import annotations

import math
import os

import cocotb
from cocotb.triggers import Timer

from harness import (A_BAND, A_CONTROL, A_COUNT, A_ICP, A_MODE, A_STATUS, A_TRIM, CTRL_BAND_OVR,
                     CTRL_ICP_OVR, CTRL_START, RATIO, SEQ_SEARCH, ST_BADMODE, ST_BUSY, ST_LOCK,
                     TREF_PS, Rig, load_params, nearest_bands, pin_int, report, scaled, vmid_f)
from model.loop import kept_bands
from model.params import load

# The logic's reset trim table as the band plan wants it (DR-1: code = round(1.308 b - 3.70), 0..15;
# spice/v2i.sp's 85 uA steps on a 500 uA base; band 4 at 1, CL-3): the registers must reset to it
TRIM_RESET = [0, 0, 0, 0, 1, 3, 4, 5, 7, 8, 9, 11, 12, 13, 15, 15]

SIM = os.environ.get("PETRING_SIM", "")
COLD_LOCK_PS = 3_000_000
RELOCK_PS = 1_500_000
LOL_PS = 1_000_000
CLK_CAL_PS = 2 * TREF_PS

OUTPUTS = ("clk_cal", "band", "icp", "sel", "pre", "pump_en", "bias_en", "settle", "div_rst_n",
           "lock", "lol", "cal_fail", "busy", "reg_rdata")


def window_s(params):
    return max(params["pfd"]["near_lo_s"], params["pfd"]["near_hi_s"])


async def cold_lock(rig, limit_ps=COLD_LOCK_PS + 1_000_000):
    """Reset, release, wait for lock. Returns (lock time from release in ps or None, |error| s)."""
    await rig.reset()
    t = await rig.wait_for("lock", 1, limit_ps)
    if t is None:
        return None, math.nan
    return t - rig.release_ps, rig.error_at(t)


async def relock(rig, mode, limit_ps=RELOCK_PS + 1_000_000):
    """Write MODE; returns (relock time ps or None, |error| at lock s, lock fell within one clk_cal).
    rig.last_split holds (preset and search, close to lock) in ps."""
    t_w = await rig.write(A_MODE, mode)
    await Timer(3 * CLK_CAL_PS, unit="ps")
    i = rig.rec.index(t_w + CLK_CAL_PS + TREF_PS)   # first read after the edge that follows the write
    fell = rig.rec.pins["lock"][i] == 0
    t = await rig.wait_for("lock", 1, limit_ps)
    if t is None:
        return None, math.nan, fell
    t_close = rig.rec.first("pump_en", 1, after_ps=t_w + 2 * CLK_CAL_PS)
    rig.last_split = (t_close - t_w, t - t_close)
    return t - t_w, rig.error_at(t), fell


def band_ok(rig, params, n_div):
    ok_bands, _ = nearest_bands(params, n_div)
    return rig.rec.pins["band"][-1] in ok_bands, ok_bands


# ---------------------------------------------------------------- reset (Icarus: four-state)
@cocotb.test(skip=(SIM != "icarus"))
async def reset_no_x(dut):
    """After reset is asserted no output is X or Z, in reset and through a cold start."""
    p = load_params("tt")
    dut.rst_n.value = 0
    dut.ref_clk.value = 0
    await Timer(1, unit="ps")
    bad = [n for n in OUTPUTS if not getattr(dut, n).value.is_resolvable]
    rig = Rig(dut, p)
    checked = 0

    def watch(r, pins):
        nonlocal checked
        for n in OUTPUTS:
            if not getattr(dut, n).value.is_resolvable:
                bad.append(f"{n} at {r.now_ps()} ps")
        checked += 1
    rig.observers.append(watch)
    await rig.reset()
    await Timer(2_500_000, unit="ps")
    rig.stop()
    report("reset_no_x", not bad and checked > 1000,
           f"{len(OUTPUTS)} outputs checked at {checked} reference periods from reset: "
           + (f"unknown: {bad[:5]}" if bad else "no X or Z"))


# ---------------------------------------------------------------- cold start at each corner
async def _cold(dut, corner):
    p = load_params(corner)
    rig = Rig(dut, p)
    t, err = await cold_lock(rig)
    rig.stop()
    okb, bands = band_ok(rig, p, 8)
    w = window_s(p)
    ok = t is not None and t <= COLD_LOCK_PS and err <= w and okb and rig.rec.pins["cal_fail"][-1] == 0
    report(f"cold_start_{corner}", ok,
           f"lock {t / 1e6 if t else float('nan'):.3f} us after reset (limit 3), |phase error| over "
           f"the 16 edges before lock {err * 1e12:.1f} ps (near window {w * 1e12:.0f} ps), band "
           f"{rig.rec.pins['band'][-1]} (acceptable {bands}) at vctrl {rig.rec.vctrl[-1]:.3f} V")


@cocotb.test()
async def cold_start_tt(dut):
    await _cold(dut, "tt")


@cocotb.test()
async def cold_start_ss(dut):
    await _cold(dut, "ss")


@cocotb.test()
async def cold_start_ff(dut):
    await _cold(dut, "ff")


# ---------------------------------------------------------------- the six mode changes
SIX = ((2, 0), (0, 1), (1, 2), (2, 1), (1, 0), (0, 2))   # 8->6, 6->7, 7->8, 8->7, 7->6, 6->8


async def _six(dut, corner):
    p = load_params(corner)
    rig = Rig(dut, p)
    t, _ = await cold_lock(rig)
    figs, ok = [], t is not None
    for old, new in SIX:
        if not ok:
            break
        tr, err, fell = await relock(rig, new)
        okb, bands = band_ok(rig, p, RATIO[new])
        this = (tr is not None and tr <= RELOCK_PS and fell and err <= window_s(p) and okb
                and pin_int(dut.sel, "sel") == new)
        ok = ok and this
        split = (f" (preset+search {rig.last_split[0] / 1e3:.0f} ns, close to lock "
                 f"{rig.last_split[1] / 1e3:.0f} ns)") if tr else ""
        figs.append(f"{RATIO[old]}->{RATIO[new]} {tr / 1e6 if tr else float('nan'):.3f} us{split} "
                    f"band {rig.rec.pins['band'][-1]} err {err * 1e12:.1f} ps"
                    + ("" if this else " (FAIL)"))
    rig.stop()
    bad, _, _ = settle_check(rig)
    report(f"mode_changes_{corner}", ok and not bad, ("relock (limit 1.5 us): " + "; ".join(figs)
           if figs else "no cold lock") + (f"; settle rule broken: {bad[:2]}" if bad else ""))


@cocotb.test()
async def mode_changes_tt(dut):
    await _six(dut, "tt")


@cocotb.test()
async def mode_changes_ss(dut):
    await _six(dut, "ss")


@cocotb.test()
async def mode_changes_ff(dut):
    await _six(dut, "ff")


# ---------------------------------------------------------------- DR-2: target across one band step
@cocotb.test()
async def dr2_target_sweep_ss(dut):
    """The ss table scaled so that the /8 target walks across one band step at vmid, from band b
    to band b + 1, in 11 points (more of them just under b + 1, DR-2's failing case): each cold
    start must keep an acceptable band (harness.nearest_bands: DR-2's budget) and lock."""
    p0 = load_params("ss")
    target = 8 * p0["fref_hz"]
    b = min(range(15), key=lambda k: abs(vmid_f(p0, k) / target - 1))
    if vmid_f(p0, b) > target and b > 0:
        b -= 1                                      # the step [b, b+1] that holds the target
    fb0, fb1 = vmid_f(p0, b), vmid_f(p0, b + 1)
    figs, ok = [], True
    for i, x in enumerate((0.0, 0.2, 0.35, 0.5, 0.65, 0.8, 0.9, 0.95, 0.97, 0.99, 1.0)):
        # scaled table: the target sits at fraction x of the way from band b to band b + 1
        s = target / (fb0 * (fb1 / fb0) ** x)
        p = scaled(p0, s)
        rig = Rig(dut, p, seed=1 + i)
        t, _ = await cold_lock(rig)
        rig.stop()
        okb, bands = band_ok(rig, p, 8)
        kept = rig.rec.pins["band"][-1]
        this = t is not None and t <= COLD_LOCK_PS and okb
        ok = ok and this
        figs.append(f"x {x:.2f}: kept {kept} (acceptable {bands}), lock "
                    f"{t / 1e6 if t else float('nan'):.2f} us at vctrl {rig.rec.vctrl[-1]:.3f} V"
                    + ("" if this else " FAIL"))
    report("dr2_target_sweep_ss", ok, f"target from band {b} (x 0) to band {b + 1} (x 1), step "
           f"{(fb1 / fb0 - 1) * 100:.2f} %: " + "; ".join(figs))


# ---------------------------------------------------------------- DR-10: a divider that drops edges
@cocotb.test()
async def dr10_divider_limit_ss(dut):
    """The ss table with the divider's limit (div.max_hz: above it the model's divider swallows ck
    edges and counts read low, model/loop.py) placed inside the search's path: halfway (in ln f)
    between the band nearest the /8 target at vmid and the next band up, then between the next two.
    Each cold start must end as the logic is specified to (architecture, "Sequence"): locked on an
    acceptable band with cal_fail low, or cal_fail set with lock never risen; a lock on another
    band, or neither within the cold-lock limit plus 1.5 us (a lock-up), fails."""
    p0 = load_params("ss")
    target = 8 * p0["fref_hz"]
    b = min(range(16), key=lambda k: abs(math.log(vmid_f(p0, k) / target)))
    figs, ok = [], True
    for i, up in enumerate((1, 2)):
        if b + up > 15:
            continue
        p = {**p0, "div": dict(p0["div"])}
        p["div"]["max_hz"] = math.sqrt(vmid_f(p0, b + up - 1) * vmid_f(p0, b + up))
        rig = Rig(dut, p, seed=20 + i)
        await rig.reset()
        await Timer(COLD_LOCK_PS + 1_500_000, unit="ps")
        rig.stop()
        t_lock = rig.rec.first("lock", 1)
        t_fail = rig.rec.first("cal_fail", 1)
        okb, bands = band_ok(rig, p, 8)
        kept = rig.rec.pins["band"][-1]
        locked = t_lock is not None and t_fail is None and okb and rig.rec.pins["lock"][-1] == 1
        failed = t_fail is not None and t_lock is None
        ok = ok and (locked or failed)
        what = (f"locked at {(t_lock - rig.release_ps) / 1e6:.2f} us" if locked else
                f"cal_fail at {(t_fail - rig.release_ps) / 1e6:.2f} us, lock low" if failed else
                "FAIL: " + (f"lock at {(t_lock - rig.release_ps) / 1e6:.2f} us" if t_lock else "no lock")
                + (f", cal_fail at {(t_fail - rig.release_ps) / 1e6:.2f} us" if t_fail else ", no cal_fail"))
        figs.append(f"limit {p['div']['max_hz'] / 1e9:.3f} GHz (between bands {b + up - 1} and {b + up} "
                    f"at vmid): kept band {kept} (acceptable {bands}), vctrl {rig.rec.vctrl[-1]:.3f} V, "
                    f"{what}")
    report("dr10_divider_limit_ss", ok, f"/8 target nearest band {b} at vmid: " + "; ".join(figs))


# ---------------------------------------------------------------- DR-3: /6 <-> /8 on the ss table
@cocotb.test()
async def dr3_six_eight_ss(dut):
    p = load_params("ss")
    rig = Rig(dut, p)
    t, _ = await cold_lock(rig)
    figs, ok = [], t is not None
    for new in (0, 2):
        if not ok:
            break
        tr, err, fell = await relock(rig, new)
        okb, bands = band_ok(rig, p, RATIO[new])
        this = tr is not None and tr <= RELOCK_PS and fell and okb and rig.rec.pins["cal_fail"][-1] == 0
        ok = ok and this
        figs.append(f"to /{RATIO[new]}: {tr / 1e6 if tr else float('nan'):.3f} us, band "
                    f"{rig.rec.pins['band'][-1]} (acceptable {bands})")
    rig.stop()
    report("dr3_six_eight_ss", ok, "relock (limit 1.5 us), from /8: " + "; ".join(figs))


# ---------------------------------------------------------------- DR-4
@cocotb.test()
async def dr4_offset_40ps(dut):
    """fb held 40 ps after every reference edge (right count, never near) on the widest measured
    near window: lock must stay low."""
    ps = {c: load_params(c) for c in ("tt", "ss", "ff")}
    corner = max(ps, key=lambda c: window_s(ps[c]))
    p = ps[corner]
    rig = Rig(dut, p)
    rig.plant.hold_offset(40e-12)
    await rig.reset()
    await Timer(COLD_LOCK_PS + 500_000, unit="ps")
    cnt = await rig.read(A_COUNT)
    rig.stop()
    rose = rig.rec.first("lock", 1)
    tf = rig.rec.first("cal_fail", 1)
    report("dr4_offset_40ps", rose is None,
           f"search count {cnt >> 8} (of 68), band {rig.rec.pins['band'][-1]}; "
           f"near window +-{window_s(p) * 1e12:.0f} ps ({corner}, widest measured), fb 40 ps late: "
           + ("lock stayed low for 3.5 us" if rose is None else f"lock rose at {rose / 1e6:.3f} us")
           + (f", cal_fail at {(tf - rig.release_ps) / 1e6:.2f} us" if tf else ""))


@cocotb.test()
async def dr4_fb_stops(dut):
    p = load_params("tt")
    rig = Rig(dut, p)
    t, _ = await cold_lock(rig)
    if t is None:
        rig.stop()
        report("dr4_fb_stops", False, "no cold lock")
    await Timer(200_000, unit="ps")
    t_stop = rig.now_ps()
    rig.plant.stop_fb()
    t_lol = await rig.wait_for("lol", 1, LOL_PS + 500_000)
    await Timer(2 * CLK_CAL_PS, unit="ps")
    lock_now = rig.rec.pins["lock"][-1]
    rig.stop()
    d = None if t_lol is None else t_lol - t_stop
    report("dr4_fb_stops", d is not None and d <= LOL_PS and lock_now == 0,
           f"fb stopped while locked: lol after {d / 1e3 if d else float('nan'):.0f} ns "
           f"(limit 1000), lock {lock_now}")


# ---------------------------------------------------------------- calibration that cannot succeed
@cocotb.test()
async def unreachable_above_range(dut):
    """Every band 40 % slow (the tt table x 0.6): the target lies above band 15. The search's kept
    count is out of tolerance: cal_fail, lock low (the specification's case)."""
    p = scaled(load_params("tt"), 0.6)
    rig = Rig(dut, p)
    await rig.reset()
    await Timer(COLD_LOCK_PS, unit="ps")
    rig.stop()
    tf = rig.rec.first("cal_fail", 1)
    rose = rig.rec.first("lock", 1)
    bad, _, _ = settle_check(rig)
    report("unreachable_above_range", tf is not None and rose is None and not bad,
           f"table x 0.6: cal_fail {'at %.2f us' % ((tf - rig.release_ps) / 1e6) if tf else 'never'}, "
           f"lock {'never rose' if rose is None else 'rose'}, band {rig.rec.pins['band'][-1]}, "
           f"settle {rig.rec.pins['settle'][-1]} after the failed search"
           + (f"; settle rule broken: {bad[:2]}" if bad else ""))


@cocotb.test()
async def unreachable_flat_tuning(dut):
    """Every band's tuning about vmid cut to 2 % of the measured one and the table moved so that the
    nearest band sits 2 % below the /8 target at vmid: the kept count is within tolerance, but the
    band cannot reach. No lock within the time-out: cal_fail, lock low."""
    p0 = load_params("tt")
    target = 8 * p0["fref_hz"]
    b = min(range(16), key=lambda k: abs(vmid_f(p0, k) / target - 1))
    p = scaled(p0, target / 1.02 / vmid_f(p0, b), tuning=0.02)
    rig = Rig(dut, p)
    await rig.reset()
    await Timer(COLD_LOCK_PS + 500_000, unit="ps")
    rig.stop()
    tf = rig.rec.first("cal_fail", 1)
    rose = rig.rec.first("lock", 1)
    bad, _, _ = settle_check(rig)
    report("unreachable_flat_tuning", tf is not None and rose is None and not bad,
           f"band {rig.rec.pins['band'][-1]} 2 % below target, tuning x 0.02: cal_fail "
           f"{'at %.2f us' % ((tf - rig.release_ps) / 1e6) if tf else 'never'}, lock "
           f"{'never rose' if rose is None else 'rose'}" + (f"; settle rule broken: {bad[:2]}" if bad else ""))


# ---------------------------------------------------------------- second review, case 2
def settle_check(rig):
    """The settle rule on a run's records: (problems, band moves, settle falls). settle = 1 whenever
    the band moves, 1 while the pump is open (except after a lock time-out, cal_fail), 0 while it
    is closed, and it falls only where the pump closes."""
    r = rig.rec.pins
    bad = []
    n_band = n_close = 0
    for i in range(1, len(rig.rec.t_ps)):
        if r["bias_en"][i] == 0:
            continue
        if r["band"][i] != r["band"][i - 1]:
            n_band += 1
            if not (r["settle"][i] and r["settle"][i - 1]):
                bad.append(f"band moved with settle 0 at {rig.rec.t_ps[i]} ps")
        if r["pump_en"][i] and r["settle"][i]:
            bad.append(f"settle 1 with the pump closed at {rig.rec.t_ps[i]} ps")
        if not r["pump_en"][i] and not r["cal_fail"][i] and not r["settle"][i]:
            bad.append(f"settle 0 with the pump open at {rig.rec.t_ps[i]} ps")
        if r["settle"][i - 1] and not r["settle"][i]:
            n_close += 1
            if not (r["pump_en"][i] and not r["pump_en"][i - 1]):
                bad.append(f"settle fell without the pump closing at {rig.rec.t_ps[i]} ps")
    return bad, n_band, n_close


@cocotb.test()
async def settle_rule(dut):
    """settle = 1 from the start of every search until the pump closes, mode writes included: a
    cold start, a /6 write, a /7 write during that search, then a /8 write."""
    p = load_params("tt")
    rig = Rig(dut, p)
    t, _ = await cold_lock(rig)
    writes = []
    if t is not None:
        writes.append(await rig.write(A_MODE, 0))
        await Timer(300_000, unit="ps")               # inside the /6 search
        writes.append(await rig.write(A_MODE, 1))
        await Timer(3 * CLK_CAL_PS, unit="ps")       # past the edge where lock falls
        await rig.wait_for("lock", 1, RELOCK_PS)
        writes.append(await rig.write(A_MODE, 2))
        await Timer(3 * CLK_CAL_PS, unit="ps")
        await rig.wait_for("lock", 1, RELOCK_PS)
    await Timer(100_000, unit="ps")
    rig.stop()
    r = rig.rec.pins
    bad, n_band, n_close = settle_check(rig)
    for tw in writes:
        i = rig.rec.index(tw + CLK_CAL_PS + TREF_PS)
        if i >= len(rig.rec.t_ps) or not r["settle"][i] or r["lock"][i]:
            bad.append(f"mode write at {tw} ps: settle not 1 or lock not 0 one clk_cal later")
    ok = t is not None and len(writes) == 3 and not bad and n_close >= 3
    report("settle_rule", ok, f"{len(rig.rec.t_ps)} periods, {n_band} band moves, {n_close} closes, "
           f"{len(writes)} mode writes (one during a search): "
           + ("settle held as the rule says" if not bad else "; ".join(bad[:4])))


# ---------------------------------------------------------------- bad input
@cocotb.test()
async def undefined_mode(dut):
    """MODE = 3 is refused: the ratio stays, lock stays, STATUS.bad_mode is set (write 1 clears it);
    a valid write afterwards works."""
    p = load_params("tt")
    rig = Rig(dut, p)
    t, _ = await cold_lock(rig)
    notes, ok = [], t is not None
    if ok:
        t_w = await rig.write(A_MODE, 3)
        await Timer(1_000_000, unit="ps")
        i = rig.rec.index(t_w)
        stayed = all(v == 1 for v in rig.rec.pins["lock"][i:]) and all(
            v == 2 for v in rig.rec.pins["sel"][i:])
        mode = await rig.read(A_MODE)
        st = await rig.read(A_STATUS)
        await rig.write(A_STATUS, ST_BADMODE)
        st2 = await rig.read(A_STATUS)
        tr, _, _ = await relock(rig, 1)
        ok = (stayed and mode == 2 and bool(st & ST_BADMODE) and not st2 & ST_BADMODE
              and tr is not None and tr <= RELOCK_PS and pin_int(dut.sel, "sel") == 1)
        notes = [f"lock and sel held 1 us: {stayed}", f"MODE read {mode}",
                 f"bad_mode set {bool(st & ST_BADMODE)}, cleared {not st2 & ST_BADMODE}",
                 f"then /7 relock {tr / 1e6 if tr else float('nan'):.3f} us"]
    rig.stop()
    report("undefined_mode", ok, "; ".join(notes) if notes else "no cold lock")


@cocotb.test()
async def restart_mid_search(dut):
    """A mode write during a search restarts it cleanly from band 8; twice in a row."""
    p = load_params("tt")
    rig = Rig(dut, p)
    await rig.reset()
    seen = False
    for _ in range(400):                              # wait for the cold start's search
        st = await rig.read(A_STATUS)
        if (st >> 8) & 0xF == SEQ_SEARCH:
            seen = True
            break
    notes, ok = [], seen
    if seen:
        await Timer(100_000, unit="ps")
        t1 = await rig.write(A_MODE, 0)
        await Timer(200_000, unit="ps")
        i1 = rig.rec.index(t1 + 2 * CLK_CAL_PS + TREF_PS)
        back8 = rig.rec.pins["band"][i1] == 8
        t2 = await rig.write(A_MODE, 1)
        await Timer(3 * CLK_CAL_PS, unit="ps")
        t = await rig.wait_for("lock", 1, RELOCK_PS + 500_000)
        tr = None if t is None else t - t2
        okb, bands = band_ok(rig, p, 7)
        ok = (back8 and tr is not None and tr <= RELOCK_PS and okb
              and pin_int(dut.sel, "sel") == 1 and rig.rec.pins["cal_fail"][-1] == 0)
        notes = [f"band back to 8 after the first write: {back8}",
                 f"second write (/7) to lock {tr / 1e6 if tr else float('nan'):.3f} us",
                 f"band {rig.rec.pins['band'][-1]} (acceptable {bands})"]
    rig.stop()
    report("restart_mid_search", ok, "; ".join(notes) if notes else "search state never seen")


# ---------------------------------------------------------------- registers
@cocotb.test()
async def registers(dut):
    """Reset values, read-back, the trim table, band and icp override reaching the pins (through a
    start: CL-5)."""
    p = load_params("tt")
    rig = Rig(dut, p)
    await rig.reset()
    bad = []

    async def expect(addr, want, mask=0xFFFF, what=""):
        got = await rig.read(addr)
        if got & mask != want:
            bad.append(f"{what or hex(addr)}: read {got:#06x}, want {want:#06x} (mask {mask:#06x})")
        return got
    await Timer(100_000, unit="ps")
    await expect(A_CONTROL, 0, what="CONTROL reset")
    await expect(A_MODE, 2, what="MODE reset")
    await expect(A_STATUS, (1 << 8) | ST_BUSY, what="STATUS in the bias wait")
    await expect(A_BAND, 0x0808, what="BAND reset")
    await expect(A_ICP, 0x0808, what="ICP reset")
    for k, a in enumerate(A_TRIM):
        want = sum(TRIM_RESET[4 * k + j] << (4 * j) for j in range(4))
        await expect(a, want, what=f"TRIM{k} reset")
    for a in (0x6, 0x7, 0xC, 0xD, 0xE, 0xF):
        await expect(a, 0, what=f"unmapped {a:#x}")
    t = await rig.wait_for("lock", 1, COLD_LOCK_PS)
    if t is None:
        bad.append("no cold lock")
    else:
        b = rig.rec.pins["band"][-1]
        await expect(A_STATUS, ST_LOCK | (6 << 8), what="STATUS locked")
        await expect(A_BAND, b, mask=0x000F, what="BAND read-back")
        await expect(A_ICP, TRIM_RESET[b], mask=0x000F, what="ICP read-back (the reset trim table)")
        cnt = await rig.read(A_COUNT)
        if abs((cnt >> 8) - 68) > 3 or abs((cnt & 0xFF) - 32) > 1:
            bad.append(f"COUNT {cnt:#06x}: kept count or lock-window count out of range")
        # trim entry for band b set to b + 2, band override on b, re-run: no search, icp = b + 2
        k, j = divmod(b, 4)
        old = await rig.read(A_TRIM[k])
        new = (old & ~(0xF << 4 * j)) | (((b + 2) & 0xF) << 4 * j)
        await rig.write(A_TRIM[k], new)
        await expect(A_TRIM[k], new, what="TRIM written")
        await rig.write(A_BAND, b)
        t_w = await rig.write(A_CONTROL, CTRL_BAND_OVR | CTRL_START)
        await expect(A_CONTROL, CTRL_BAND_OVR, what="CONTROL read (start reads 0)")
        if rig.rec.pins["lock"][-1]:
            bad.append("lock did not fall on CONTROL.start")
        t = await rig.wait_for("lock", 1, RELOCK_PS)
        i = rig.rec.index(t_w)
        if any(v != b for v in rig.rec.pins["band"][i:]):
            bad.append("band left the override value (a search ran)")
        if t is None:
            bad.append("no lock on the override band")
        if rig.rec.pins["icp"][-1] != (b + 2) & 0xF:
            bad.append(f"icp {rig.rec.pins['icp'][-1]} after trim, want {(b + 2) & 0xF}")
        # the icp override reaches the pin through a start (CL-5: taken at the preset step)
        await rig.write(A_ICP, 3)
        await rig.write(A_CONTROL, CTRL_BAND_OVR | CTRL_ICP_OVR | CTRL_START)
        await Timer(4 * CLK_CAL_PS, unit="ps")
        if pin_int(dut.icp, "icp") != 3:
            bad.append("icp override did not reach the pin at the start")
        await expect(A_ICP, 0x0303, what="ICP override read-back")
        await rig.write(A_CONTROL, CTRL_BAND_OVR | CTRL_START)
        await Timer(3 * CLK_CAL_PS, unit="ps")
        await rig.wait_for("pump_en", 1, RELOCK_PS)
        await Timer(CLK_CAL_PS, unit="ps")
        if pin_int(dut.icp, "icp") != (b + 2) & 0xF:
            bad.append("icp did not return to the trim value at the next start")
    rig.stop()
    report("registers", not bad, "reset values, read-back, trim table and overrides: "
           + ("all as the map says" if not bad else "; ".join(bad[:4])))


# ---------------------------------------------------------------- the search over the whole range
@cocotb.test()
async def search_sweep_tt(dut):
    """The tt table scaled by 25 factors that walk the /8 target from band 14 to band 1 at vmid
    (13 band steps, landing at many fractions of a step): each search must keep a band acceptable
    by DR-2's budget (harness.nearest_bands) with its count in tolerance. Lock is not awaited here."""
    p0 = load_params("tt")
    target = 8 * p0["fref_hz"]
    s_lo, s_hi = target / vmid_f(p0, 14), target / vmid_f(p0, 1)
    figs, ok = [], True
    for i in range(25):
        s = s_lo * (s_hi / s_lo) ** (i / 24.0)
        p = scaled(p0, s)
        rig = Rig(dut, p, seed=1 + i)
        await rig.reset()
        t = await rig.wait_for("pump_en", 1, 2_000_000)
        rig.stop()
        okb, bands = band_ok(rig, p, 8)
        this = t is not None and okb and rig.rec.pins["cal_fail"][-1] == 0
        ok = ok and this
        figs.append(f"x{s:.3f}: {rig.rec.pins['band'][-1]}" + ("" if this else f" FAIL (acceptable {bands})"))
    report("search_sweep_tt", ok, f"25 targets (table x {s_lo:.3f} to x {s_hi:.3f}), band kept: " + ", ".join(figs))


@cocotb.test()
async def search_coarse_slip_tt(dut):
    """Band 10 placed 3.0 to 4.1 % above the /8 target at vmid (band 9 about 1 % or less below it):
    the third short window (24 reference cycles, 4.2 % a count) at band 10 may read 24 and pass (a
    slip), which leaves both long counts above the target. Whatever the count's phase (four seeds a
    point), the band kept must be acceptable by DR-2's budget (harness.nearest_bands)."""
    p0 = load_params("tt")
    target = 8 * p0["fref_hz"]
    figs, ok = [], True
    for pos in (0.030, 0.034, 0.038, 0.041):
        s = target * (1 + pos) / vmid_f(p0, 10)
        p = scaled(p0, s)
        for seed in (1, 2, 3, 4):
            rig = Rig(dut, p, seed=seed)
            await rig.reset()
            t = await rig.wait_for("pump_en", 1, 2_000_000)
            rig.stop()
            okb, bands = band_ok(rig, p, 8)
            this = t is not None and okb and rig.rec.pins["cal_fail"][-1] == 0
            ok = ok and this
            figs.append(f"+{pos * 100:.1f} % seed {seed}: {rig.rec.pins['band'][-1]}"
                        + ("" if this else f" FAIL (acceptable {bands})"))
    report("search_coarse_slip_tt", ok, "band kept: " + ", ".join(figs))


@cocotb.test()
async def fb_stop_restart(dut):
    """fb stops for 300 ns while locked, mid-window, then runs again: lol is set and stays set
    (sticky), the windows cut short read 0 rather than a stale or partial count, and the loop,
    still closed, locks again within the 1 us time-out with right counts."""
    p = load_params("tt")
    rig = Rig(dut, p)
    t, _ = await cold_lock(rig)
    notes, ok = [], t is not None
    if ok:
        await Timer(130_000, unit="ps")
        rig.plant.stop_fb()
        await Timer(300_000, unit="ps")
        c_stop = (await rig.read(A_COUNT)) & 0xFF
        rig.plant.stop_fb(False)
        t_go = rig.now_ps()
        t2 = await rig.wait_for("lock", 1, 1_200_000)
        st = await rig.read(A_STATUS)
        c_run = (await rig.read(A_COUNT)) & 0xFF
        relocked = t2 is not None and t2 - t_go <= 1_000_000
        ok = (c_stop == 0 and relocked and bool(st & 2) and abs(c_run - 32) <= 1
              and rig.rec.pins["cal_fail"][-1] == 0)
        notes = [f"count while stopped {c_stop}",
                 f"lock again {(t2 - t_go) / 1e3 if t2 else float('nan'):.0f} ns after fb restarted",
                 f"lol still set {bool(st & 2)}", f"count after {c_run} (expected 32 +- 1)"]
    rig.stop()
    report("fb_stop_restart", ok, "; ".join(notes) if notes else "no cold lock")


@cocotb.test()
async def dr2_just_above_tt(dut):
    """DR-2's failing case made sharp: the tt table scaled so that band 9 sits 0.6 to 1.2 % above
    the /8 target at vmid and band 8 about 3 % below it, with no short-window trial band (8, 12,
    10) within a short count of the target, so no slip. Band 9's long count reads 68 or 69, band 8's
    65 or 66: a search that keeps the nearest count keeps band 9 every time; one that keeps "the
    highest band not above" keeps band 8 whenever band 9 reads 69."""
    p0 = load_params("tt")
    target = 8 * p0["fref_hz"]
    figs, ok = [], True
    for pos in (0.006, 0.009, 0.012):
        p = scaled(p0, target * (1 + pos) / vmid_f(p0, 9))
        for seed in (1, 2, 3):
            rig = Rig(dut, p, seed=seed)
            await rig.reset()
            t = await rig.wait_for("pump_en", 1, 2_000_000)
            rig.stop()
            kept = rig.rec.pins["band"][-1]
            this = t is not None and kept == 9 and rig.rec.pins["cal_fail"][-1] == 0
            ok = ok and this
            figs.append(f"+{pos * 100:.1f} % seed {seed}: {kept}" + ("" if this else " FAIL"))
    report("dr2_just_above_tt", ok, "band 9 just above the target, band kept: " + ", ".join(figs))


# ---------------------------------------------------------------- CL-2: /6 mid-step on bands 0-4
def mid_step_table(p0, n_div, b, shift=0.0):
    """p0 scaled so that the n_div target sits at the geometric middle of bands b and b + 1 at vmid
    (the design review's CL-2 case: the tt table x 1.372 puts /6 mid-step between bands 1 and 2),
    moved by a further factor 1 + shift. Returns (table, scale, step between the two bands)."""
    target = n_div * p0["fref_hz"]
    f0, f1 = vmid_f(p0, b), vmid_f(p0, b + 1)
    s = target / (f0 * f1) ** 0.5 * (1 + shift)
    return scaled(p0, s), s, f1 / f0 - 1


# Three placements a step: mid-step and 0.3 % either side of it. The plant's seed alone does not
# move the count's phase (the ring starts with bias_en, in step with the reference): the small
# shifts do, and they keep both bands within half a step plus a count of the target.
MID_SHIFTS = (-0.003, 0.0, 0.003)


async def _six_mid(dut, corner):
    """Cold starts at /6 (MODE written in the bias wait) on `corner`'s table scaled so that /6 sits
    mid-step between bands b and b + 1, b = 0..4: each must keep b or b + 1 (the two nearest, both
    within half a step) and lock within the cold-start limit, never cal_fail (CL-2)."""
    p0 = load_params(corner)
    figs, ok = [], True
    for b in range(5):
        for k, shift in enumerate(MID_SHIFTS):
            p, s, step = mid_step_table(p0, 6, b, shift)
            seed = k + 1
            rig = Rig(dut, p, seed=seed)
            await rig.reset()
            await Timer(100_000, unit="ps")               # out of reset, inside the bias wait
            await rig.write(A_MODE, 0)
            t = await rig.wait_for("lock", 1, COLD_LOCK_PS + 500_000)
            t = None if t is None else t - rig.release_ps
            err = rig.error_at(t + rig.release_ps) if t is not None else math.nan
            tf = rig.rec.first("cal_fail", 1)
            rig.stop()
            kept = rig.rec.pins["band"][-1]
            this = (t is not None and t <= COLD_LOCK_PS and tf is None and kept in (b, b + 1)
                    and err <= window_s(p) and pin_int(dut.sel, "sel") == 0)
            ok = ok and this
            figs.append(f"bands {b}-{b + 1} (x{s:.4f}, step {step * 100:.1f} %): kept {kept}, "
                        + (f"lock {t / 1e6:.3f} us, err {err * 1e12:.1f} ps" if t is not None else
                           "no lock" + (f", cal_fail at {(tf - rig.release_ps) / 1e6:.3f} us" if tf else ""))
                        + ("" if this else " FAIL"))
    report(f"cl2_six_mid_step_{corner}", ok, "/6 mid-step, cold start (limit 3 us): " + "; ".join(figs))


@cocotb.test()
async def cl2_six_mid_step_tt(dut):
    await _six_mid(dut, "tt")


@cocotb.test()
async def cl2_six_mid_step_tt_cold(dut):
    """tt at -40 C: the band plan's largest step, 17.5 % from band 0 to 1, the one TOL is sized on."""
    await _six_mid(dut, "tt_cold")


@cocotb.test()
async def cl2_six_mid_step_ss_crossed(dut):
    await _six_mid(dut, "ss_crossed")


@cocotb.test()
async def cl2_six_mid_step_ff_crossed(dut):
    await _six_mid(dut, "ff_crossed")


async def _modes_as_built(dut, corner):
    """Another vco run's table as measured, unscaled (the crossed spread of FC-11; tt at -40 C, where
    /6 lands on a 10.4 % step): a cold start at /8, then /6 and /7 and back to /8; each must keep
    an acceptable band (harness.nearest_bands) and lock within its limit (CL-2)."""
    p = load_params(corner)
    rig = Rig(dut, p)
    t, err = await cold_lock(rig)
    okb, bands = band_ok(rig, p, 8)
    ok = t is not None and t <= COLD_LOCK_PS and okb
    figs = [f"cold /8 {t / 1e6 if t else float('nan'):.3f} us band {rig.rec.pins['band'][-1]} "
            f"(acceptable {bands})" + ("" if ok else " (FAIL)")]
    for new in (0, 1, 2):
        if t is None:
            break
        tr, err, fell = await relock(rig, new)
        okb, bands = band_ok(rig, p, RATIO[new])
        this = (tr is not None and tr <= RELOCK_PS and fell and okb and err <= window_s(p)
                and rig.rec.pins["cal_fail"][-1] == 0)
        ok = ok and this
        figs.append(f"to /{RATIO[new]} {tr / 1e6 if tr else float('nan'):.3f} us band "
                    f"{rig.rec.pins['band'][-1]} (acceptable {bands})" + ("" if this else " (FAIL)"))
    rig.stop()
    report(f"modes_as_built_{corner}", ok, "; ".join(figs))


@cocotb.test()
async def modes_as_built_tt_cold(dut):
    await _modes_as_built(dut, "tt_cold")


@cocotb.test()
async def modes_as_built_ss_crossed(dut):
    await _modes_as_built(dut, "ss_crossed")


@cocotb.test()
async def modes_as_built_ff_crossed(dut):
    await _modes_as_built(dut, "ff_crossed")


# ---------------------------------------------------------------- CL-5: overrides through a start only
ANALOG = ("band", "icp", "sel", "pre", "pump_en", "bias_en", "settle", "div_rst_n")


def moves(rig, i0, i1):
    """The analog pins that changed between records i0 and i1 (exclusive), with the first time."""
    r = rig.rec.pins
    out = []
    for n in ANALOG:
        for i in range(max(i0, 1), min(i1, len(rig.rec.t_ps))):
            if r[n][i] != r[n][i - 1]:
                out.append(f"{n} {r[n][i - 1]}->{r[n][i]} at {rig.rec.t_ps[i]} ps")
                break
    return out


@cocotb.test()
async def cl5_overrides_locked(dut):
    """Locked at tt /8: BAND, ICP and CONTROL (band_ovr, icp_ovr, both, none) written one by one,
    200 ns apart: no analog pin moves and lock holds. Then CONTROL = band_ovr | icp_ovr | start: the
    pins take the override values in the preset step (pump open, settle 1), no search runs. Closed
    on the override band, BAND, ICP and CONTROL = 0 written: nothing moves; a start then searches
    again and the pins take the searched band and its trim code (design review CL-5)."""
    p = load_params("tt")
    rig = Rig(dut, p)
    t, _ = await cold_lock(rig)
    notes, ok = [], t is not None
    if ok:
        await Timer(200_000, unit="ps")
        b0 = pin_int(dut.band, "band")
        i0 = pin_int(dut.icp, "icp")
        b1 = b0 - 1 if b0 > 0 else b0 + 1
        i1 = TRIM_RESET[b1] if TRIM_RESET[b1] != i0 else (i0 + 1) & 0xF
        k0 = len(rig.rec.t_ps)
        for addr, val in ((A_BAND, b1), (A_ICP, i1), (A_CONTROL, CTRL_BAND_OVR),
                          (A_CONTROL, CTRL_BAND_OVR | CTRL_ICP_OVR), (A_CONTROL, CTRL_ICP_OVR),
                          (A_CONTROL, 0), (A_CONTROL, CTRL_BAND_OVR | CTRL_ICP_OVR)):
            await rig.write(addr, val)
            await Timer(200_000, unit="ps")
        k1 = len(rig.rec.t_ps)
        mv = moves(rig, k0, k1)
        held = all(v == 1 for v in rig.rec.pins["lock"][k0:k1])
        ok = not mv and held
        notes.append(f"locked on band {b0} icp {i0}; BAND {b1}, ICP {i1}, CONTROL band_ovr / both / "
                     f"icp_ovr / none / both written: " + (f"moved: {mv[:3]}" if mv else "no analog pin moved")
                     + f", lock {'held' if held else 'FELL'}")
        # the start takes them
        t_s = await rig.write(A_CONTROL, CTRL_BAND_OVR | CTRL_ICP_OVR | CTRL_START)
        await Timer(3 * CLK_CAL_PS, unit="ps")           # past the edge where the pump opens
        t_close = await rig.wait_for("pump_en", 1, 1_000_000)
        r = rig.rec.pins
        k2 = rig.rec.index(t_s)
        kc = rig.rec.index(t_close) if t_close else len(rig.rec.t_ps)
        taken = t_close is not None and r["band"][kc] == b1 and r["icp"][kc] == i1
        # the band and icp moves happened with the pump open and settle 1
        unsafe = [rig.rec.t_ps[i] for i in range(k2 + 1, kc + 1)
                  if (r["band"][i] != r["band"][i - 1] or r["icp"][i] != r["icp"][i - 1])
                  and (r["pump_en"][i] or r["pump_en"][i - 1] or not r["settle"][i])]
        seq = r["band"][k2:kc + 1]
        no_search = all(v in (b0, b1) for v in seq) and \
            sum(1 for i in range(1, len(seq)) if seq[i] != seq[i - 1]) == 1
        tl = await rig.wait_for("lock", 1, RELOCK_PS)
        this = taken and not unsafe and no_search and tl is not None
        ok = ok and this
        notes.append(f"start: band {r['band'][kc]} icp {r['icp'][kc]} at the close "
                     f"(want {b1}, {i1})" + (f", moved with the pump closed at {unsafe[:2]}" if unsafe else "")
                     + ("" if no_search else ", a search ran")
                     + (f", lock {(tl - t_s) / 1e6:.3f} us after the start" if tl else ", no lock"))
        # closed on the override band: value and CONTROL writes move nothing
        await Timer(200_000, unit="ps")
        k3 = len(rig.rec.t_ps)
        closed = rig.rec.pins["pump_en"][-1] == 1
        for addr, val in ((A_BAND, b0), (A_ICP, i0), (A_CONTROL, 0)):
            await rig.write(addr, val)
            await Timer(200_000, unit="ps")
        k4 = len(rig.rec.t_ps)
        mv = moves(rig, k3, k4)
        this = closed and not mv
        ok = ok and this
        notes.append(f"closed on band {b1}: BAND {b0}, ICP {i0}, CONTROL 0 written: "
                     + (f"moved: {mv[:3]}" if mv else "no analog pin moved")
                     + ("" if closed else " (pump was not closed)"))
        # a start searches again: the searched band and its trim code
        await rig.write(A_CONTROL, CTRL_START)
        await Timer(3 * CLK_CAL_PS, unit="ps")
        tl = await rig.wait_for("lock", 1, RELOCK_PS)
        bk, ik = pin_int(dut.band, "band"), pin_int(dut.icp, "icp")
        # the searched band: the cold lock's, or another that the counts cannot tell from it
        # (model.loop.kept_bands, the rule the closed-loop case and the loop rows take)
        kept = kept_bands(load(p), 8)
        this = tl is not None and b0 in kept and bk in kept and ik == TRIM_RESET[bk]
        ok = ok and this
        notes.append(f"start without overrides: band {bk} icp {ik} (want a band of {kept} with its "
                     f"trim code; the cold lock kept {b0}), " + ("locked" if tl else "no lock"))
    rig.stop()
    report("cl5_overrides_locked", ok, "; ".join(notes) if notes else "no cold lock")
