"""The loop's one script: three command benches with every block (signoff/petring.toml).

    python3 benches/pll.py model   block parameters measured at the corner (benches/params.py), the
                                   small-signal loop after trim for each mode (model/linear.py), and
                                   the RTL closed around the model in Icarus through cocotb
                                   (benches/logic.py), and the random-jitter sources at each
                                   mode's lock point through that mode's loop (benches/noise.py,
                                   model/noise.py): bw_mhz, pm_deg (each mode at its lock point and
                                   both ends of its band's lock range, on every band the search
                                   may keep: model/loop.py kept_bands), cold_lock_us, relock_us
                                   (each of the six mode changes), rj_ps (the worst of each
                                   mode's search band and every other band the search may keep,
                                   each at its lock point; each point's figure and each source's
                                   share as plain lines, naming the band)
    python3 benches/pll.py loop    the whole transistor deck at divide-by-8, started at the lock point
                                   with 10 ps of phase error (benches/wholeloop.py): spe_ps,
                                   spe_drift_ps, power_mw, and small_step_error_pct (that start
                                   against the model on the parameters measured in the same bench)
    python3 benches/pll.py step    the whole transistor deck started in lock, the reference stepped by
                                   100 ps, against the model run on what this bench measured: error_pct

Each bench measures what it needs itself at its corner, through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST (benches share no results and write no cache), works in $SIGNOFF_DIR, and exits
non-zero when a simulation fails. By hand: python3 benches/pll.py model --corner ss [--workdir D]
(default run folder: build/runs/<bench>/<corner> in the clone).
"""
from __future__ import annotations

import argparse
import os
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("bench", choices=["model", "loop", "step"])
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    ap.add_argument("--workdir", default=None)
    args = ap.parse_args()
    wd = Path(os.environ.get("SIGNOFF_DIR") or args.workdir
              or HERE.parent / "build" / "runs" / args.bench / args.corner)
    wd.mkdir(parents=True, exist_ok=True)
    {"model": bench_model, "loop": bench_loop, "step": bench_step}[args.bench](args.corner, wd)


def info(text):
    """A plain line for the log (never of the form `name = number`, which signoff would judge)."""
    print(text.replace(" = ", ": "), flush=True)


def bench_model(corner, wd):
    import logic
    import params
    from model import linear
    from model import step as model_step
    t0 = time.time()
    p = params.measure_all(corner, wd)                       # writes wd/params.json
    t1 = time.time()
    # DR-10: the model's divider drops edges above the measured limit; say where it lies
    f_top = max(max(row) for row in p["vco"]["f_hz"])
    info(f"divider limit {p['div']['max_hz'] / 1e9:.3f} GHz (ls + div divide right up to it; above it "
         f"the model's divider drops edges), {(p['div']['max_hz'] / f_top - 1) * 100:.1f} % above "
         f"the table's highest frequency {f_top / 1e9:.3f} GHz")
    # every mode at its lock point and at both ends of the kept band's lock range (CL-3), Icp the
    # pump's measured charge slope there (CL-1), on every band the search may keep (the search
    # band's points first, then any band within one long-window count of it, DR-2); every point's
    # fc and pm are judged
    figs = linear.range_figures(p)
    search = {f["mode"]: f["band"] for f in figs if f["search"]}
    for f in figs:
        info(f"mode /{f['mode']} {'at its lock point' if f['end'] == 'lock' else f['end'] + ' end'}: "
             f"band {f['band']} ("
             + ("the search band" if f["search"] else
                f"within one long-window count of the search band {search[f['mode']]}")
             + f"), trim code {f['code']}, vctrl {f['vctrl']:.4f} V, ring scale "
             f"{f['k']:.4f}, Kvco {f['kvco_hz_per_v'] / 1e9:.3f} GHz/V, charge slope "
             f"{f['icp_a'] * 1e6:.1f} uA (table {f['icp_dc_a'] * 1e6:.1f} uA), fc "
             f"{f['bw_hz'] / 1e6:.2f} MHz, phase margin {f['pm_deg']:.1f} deg")
    # FC-8: the model closed from vctrl at vdd in each mode must still pull back and lock; a mode
    # that does not fails the bench (exit 1 with the reason), before the later parts run
    fc8_miss = []
    for n in (6, 7, 8):
        r = model_step.relock_from_vdd(p, n)
        t = f"{r['t_lock_s'] * 1e6:.3f} us" if r["locked"] else "no lock within 3 us"
        info(f"FC-8, mode /{n} closed from vctrl at vdd: {t} (vctrl lowest {r['v_min']:.3f} V)")
        if not r["locked"]:
            fc8_miss.append(f"/{n} (vctrl lowest {r['v_min']:.3f} V)")
    if fc8_miss:
        sys.exit(f"model: FC-8 failed at {corner}: closed from vctrl at vdd, no lock within 3 us in "
                 f"mode {', '.join(fc8_miss)}")
    t2 = time.time()
    cl = logic.closed_loop(wd / "params.json", wd / "closed_loop")
    t3 = time.time()
    # random jitter: the ring's ISF and the blocks' .noise at each mode's lock point
    # (benches/noise.py), through that mode's loop (model/noise.py), then at the lock point of any
    # other band the search may keep (DR-2); the worst point is judged
    import noise
    from model import noise as model_noise
    srcs = noise.measure(corner, wd / "noise", p)
    rj, worst = model_noise.jitter_by_mode(p, srcs)
    for n in rj:
        for line in model_noise.report(rj[n]):
            info(line)
    for line in model_noise.summary(rj, worst):
        info(line)
    t4 = time.time()
    info(f"run time: parameters {t1 - t0:.0f} s, small-signal and FC-8 runs {t2 - t1:.0f} s, "
         f"RTL with the model in Icarus {t3 - t2:.0f} s, noise sources {t4 - t3:.0f} s ("
         + "; ".join(f"{model_noise.label(n)}: "
                     + ", ".join(f"{k} {v:.0f} s" for k, v in s_["run_s"].items())
                     for n, s_ in srcs.items()) + ")")
    for f in figs:
        print(f"bw_mhz = {f['bw_hz'] / 1e6:.4f}")
    for f in figs:
        print(f"pm_deg = {f['pm_deg']:.3f}")
    print(f"cold_lock_us = {cl['cold_lock_s'] * 1e6:.4f}")
    print(f"rj_ps = {rj[worst]['total_ps']:.4f}")
    for change, t in cl["relock_s"].items():
        info(f"relock {change}: {t * 1e6:.4f} us")
    for t in cl["relock_s"].values():
        print(f"relock_us = {t * 1e6:.4f}")


def bench_loop(corner, wd):
    import wholeloop
    r = wholeloop.run_loop(corner, wd)
    info(f"loop: spe_ps over the locked run's last 10 cycles; spe_drift_ps over cycles 21-30 against "
         f"31-40, then (a longer run) over the two last 10-cycle windows")
    for k in ("spe_ps", "spe_drift_ps", "power_mw", "small_step_error_pct"):
        for x in (r[k] if isinstance(r[k], list) else [r[k]]):
            print(f"{k} = {x:.4f}")


def bench_step(corner, wd):
    import wholeloop
    r = wholeloop.run_step(corner, wd)
    info(f"step: first cycle {r['first_cycle_ps']:.2f} ps (transistors), worst difference at cycle "
         f"{r['worst_cycle']}")
    print(f"error_pct = {r['error_pct']:.4f}")


if __name__ == "__main__":
    main()
