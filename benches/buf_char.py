#!/usr/bin/env python3
"""buf characterisation bench: the output clock buffer from a CMOS ck edge into the serializer load.

One ngspice deck a corner and temperature, with separate copies of the circuit so that nothing
loads anything else. ck comes from an ideal source with 15 ps ramps (0-100 %) at exactly 50 %
duty, with 1 fF of block wire; clk_out carries the 20 fF serializer load + 1 fF of wire.
  A   nominal, 4 GHz; buf on its own supply, so its power (the 20 fF included) is measured alone;
      the charge the ck source gives on a rising edge, less the 1 fF wire, is buf's effective input
      capacitance (the load buf puts on the level shifter).
  B, C the same with buf's supply 10 mV below and above vdd (ck stays at vdd): supply sensitivity.
  E   ck from the ramp through two bench inverters (1/1, then 2/3 fins): CMOS-shaped edges, whose
      own duty is measured, so the figure is what the chain adds.
  F   nominal at 6.5 GHz: the chain must still swing rail to rail each cycle (f65_ok).
  S1-S10  copy A with mismatch: every buf device gets `delvtrand`, drawn with numpy
      default_rng(seed) for seeds 1-10 from a zero-mean normal of sigma vth_sigma / sqrt(nfin * m).
Prints `name = number` figures; exits non-zero when a simulation fails or a figure can't be made.

Design runs:  python3 benches/buf_char.py [--corner tt|ss|ff] [--temp T] [--sweep]
Under signoff the header and netlist come from $SIGNOFF_HEADER and $SIGNOFF_NETLIST.
"""
from __future__ import annotations

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

F_MAIN = 4.0e9          # highest output frequency in use (x8)
F_HIGH = 6.5e9          # the chain must not fail up to about this
RAMP = 15e-12           # 0-100 % ramp of the ideal source before the bench inverters
C_LOAD = 20e-15         # serializer clock load
C_WIRE = 1e-15          # one net between blocks
N_CYC = 12              # cycles simulated; the first 4 are dropped
SEEDS = range(1, 11)
DV = 0.010              # supply step for the sensitivity


def subckt_text(netlist: str, name: str = "buf") -> list[str]:
    """The lines of `.subckt name ... .ends` from a netlist text."""
    lines = netlist.splitlines()
    out, inside = [], False
    for l in lines:
        t = l.strip().lower()
        if t.startswith(".subckt") and t.split()[1] == name:
            inside = True
        if inside:
            out.append(l)
            if t.startswith(".ends"):
                return out
    raise SystemExit(f"buf_char: no .subckt {name} in the netlist")


def mismatched(sub: list[str], seed: int, sigma: float, newname: str) -> str:
    """A copy of the subcircuit named newname, each device with its own delvtrand."""
    rng = np.random.default_rng(seed)
    out = []
    for l in sub:
        t = l.strip()
        if t.lower().startswith(".subckt"):
            parts = t.split()
            out.append(" ".join([parts[0], newname] + parts[2:]))
            continue
        if t[:1].lower() == "n":
            body = t.split("$")[0]
            mf = re.search(r"\bnfin\s*=\s*(\d+)", body, re.I)
            if not mf:
                raise SystemExit(f"buf_char: can't read nfin in device line: {t}")
            mm = re.search(r"\bm\s*=\s*(\d+)", body, re.I)
            fins = int(mf.group(1)) * (int(mm.group(1)) if mm else 1)
            dv = rng.normal(0.0, sigma / np.sqrt(fins))
            out.append(f"{body.rstrip()} delvtrand={dv:.6e}")
            continue
        out.append(l)
    return "\n".join(out)


def ramp(tag: str, freq: float) -> str:
    """ck_<tag> from an ideal source with 15 ps ramps, 50 % duty, 1 fF of block wire; load on out."""
    per = 1.0 / freq
    return f"""
vck_{tag} ck_{tag} 0 pulse(0 {{vdd}} 0 {RAMP} {RAMP} {per / 2 - RAMP} {per})
cwk_{tag} ck_{tag} 0 {C_WIRE}
cl_{tag} out_{tag} 0 {C_LOAD + C_WIRE}
"""


def driver(tag: str, freq: float) -> str:
    """The 15 ps ramp into two inverters (1/1 then 2/3 fins) on vdrv: ck_<tag> has CMOS edges."""
    per = 1.0 / freq
    return f"""
vin_{tag} in_{tag} 0 pulse(0 {{vdd}} 0 {RAMP} {RAMP} {per / 2 - RAMP} {per})
ndn1_{tag} ckb_{tag} in_{tag} 0 0 nmos_lvt l=20n nfin=1
ndp1_{tag} ckb_{tag} in_{tag} vdrv vdrv pmos_lvt l=20n nfin=1
ndn2_{tag} ck_{tag} ckb_{tag} 0 0 nmos_lvt l=20n nfin=2
ndp2_{tag} ck_{tag} ckb_{tag} vdrv vdrv pmos_lvt l=20n nfin=3
cwd_{tag} ckb_{tag} 0 {{wire_local}}
cwk_{tag} ck_{tag} 0 {C_WIRE}
cl_{tag} out_{tag} 0 {C_LOAD + C_WIRE}
"""


def deck(header: str, cells: str, sigma: float) -> str:
    sub = subckt_text(cells)
    parts = [header, "* buf characterisation deck (benches/buf_char.py)", cells,
             "vdrv vdrv 0 {vdd}"]
    # A nominal, B/C supply -/+ DV, F at 6.5 GHz: ck from the ideal ramp (50 % duty)
    for tag, sup, f in (("a", "{vdd}", F_MAIN), ("b", f"{{vdd-{DV}}}", F_MAIN),
                        ("c", f"{{vdd+{DV}}}", F_MAIN), ("f", "{vdd}", F_HIGH)):
        parts.append(ramp(tag, f))
        parts.append(f"vs_{tag} vs_{tag} 0 {sup}\nx{tag} ck_{tag} out_{tag} vs_{tag} 0 buf")
    # E: ck with CMOS edges from two bench inverters
    parts.append(driver("e", F_MAIN))
    parts.append("xe ck_e out_e vdrv 0 buf")
    # S1..S10: mismatch, ideal ramp
    for s in SEEDS:
        tag = f"s{s}"
        parts.append(mismatched(sub, s, sigma, f"buf_{tag}"))
        parts.append(ramp(tag, F_MAIN))
        parts.append(f"x{tag} ck_{tag} out_{tag} vdrv 0 buf_{tag}")
    tstop = N_CYC / F_MAIN
    vecs = ["v(ck_a)", "v(out_a)", "i(vs_a)", "v(ck_b)", "v(out_b)", "v(ck_c)", "v(out_c)",
            "i(vck_a)", "v(ck_e)", "v(out_e)"] + [f"v(ck_s{s}) v(out_s{s})" for s in SEEDS]
    parts.append(f"""
.options method=trap
.control
tran 0.25p {tstop:.6e} 0 0.5p
wrdata main.dat {' '.join(vecs)}
tran 0.25p {N_CYC / F_HIGH:.6e} 0 0.5p
wrdata high.dat v(ck_f) v(out_f)
.endc
.end
""")
    return "\n".join(parts)


def crossings(t, v, level, rising):
    """Times where v crosses level (linear interpolation), rising or falling."""
    s = v - level
    idx = np.where((s[:-1] < 0) & (s[1:] >= 0))[0] if rising else \
        np.where((s[:-1] > 0) & (s[1:] <= 0))[0]
    return t[idx] + (t[idx + 1] - t[idx]) * (-s[idx]) / (s[idx + 1] - s[idx])


def edges(t, v, vdd, t0):
    """Mean 20-80 % rise and fall times and 50 % crossings after t0."""
    def after(x):
        return x[x > t0]
    r20, r80 = after(crossings(t, v, 0.2 * vdd, True)), after(crossings(t, v, 0.8 * vdd, True))
    f80, f20 = after(crossings(t, v, 0.8 * vdd, False)), after(crossings(t, v, 0.2 * vdd, False))
    r50, f50 = after(crossings(t, v, 0.5 * vdd, True)), after(crossings(t, v, 0.5 * vdd, False))
    if min(len(r20), len(r80), len(f80), len(f20), len(r50), len(f50)) < 3:
        raise SystemExit("buf_char: too few edges to measure (the output does not toggle)")
    r80 = r80[r80 > r20[0]]
    f20 = f20[f20 > f80[0]]
    n = min(len(r20), len(r80))
    m = min(len(f80), len(f20))
    return (float(np.mean(r80[:n] - r20[:n])), float(np.mean(f20[:m] - f80[:m])), r50, f50)


def duty(r50, f50):
    """High time over period, in %, averaged over whole cycles (rising edge to rising edge)."""
    highs, pers = [], []
    for a, b in zip(r50[:-1], r50[1:]):
        f = f50[(f50 > a) & (f50 < b)]
        if len(f) != 1:
            raise SystemExit("buf_char: a cycle without exactly one falling edge")
        highs.append(f[0] - a)
        pers.append(b - a)
    return 100.0 * float(np.sum(highs) / np.sum(pers))


def delays(r_in, f_in, r_out, f_out):
    """Mean delay from each input 50 % edge to the next output edge of the same sense."""
    def d(a, b):
        out = []
        for x in a:
            nxt = b[b > x]
            if len(nxt):
                out.append(nxt[0] - x)
        return float(np.mean(out))
    return d(r_in, r_out), d(f_in, f_out)


def load(path):
    a = np.loadtxt(path)
    t = a[:, 0]
    return t, [a[:, 2 * k + 1] for k in range(a.shape[1] // 2)]


def one(corner: str, temp, workdir: Path) -> dict[str, float]:
    header = spice.header(corner, temp=temp) if temp is not None else spice.header(corner)
    m = re.search(r"vth_sigma\s*=\s*([-+\d.eE]+)", header)
    if not m:
        raise SystemExit("buf_char: no vth_sigma in the corner header")
    sigma = float(m.group(1))
    mv = re.search(r"^\.param\s+vdd\s*=\s*([-+\d.eE]+)", header, re.M | re.I)
    vdd = float(mv.group(1)) if mv else spice.vdd(corner)
    spice.run(deck(header, spice.cells(["buf"]), sigma), workdir, "buf_char")
    t, v = load(workdir / "main.dat")
    per = 1.0 / F_MAIN
    t0 = 4 * per
    ck_a, out_a, i_a, ck_b, out_b, ck_c, out_c, i_d, ck_e, out_e = v[:10]
    fig = {}
    # A: nominal
    ckr, ckf, ck_r50, ck_f50 = edges(t, ck_a, vdd, t0)
    tr, tf, r50, f50 = edges(t, out_a, vdd, t0)
    dr, df = delays(ck_r50, ck_f50, r50, f50)
    fig["ck_rise_ps"], fig["ck_fall_ps"] = ckr * 1e12, ckf * 1e12
    fig["delay_rise_ps"], fig["delay_fall_ps"] = dr * 1e12, df * 1e12
    fig["rise_ps"], fig["fall_ps"] = tr * 1e12, tf * 1e12
    fig["duty_in_pct"] = duty(ck_r50, ck_f50)
    fig["duty_pct"] = duty(r50, f50)
    fig["duty_added_pct"] = fig["duty_pct"] - fig["duty_in_pct"]
    sel = (t >= t0) & (t <= t0 + 8 * per)
    fig["power_uw"] = -vdd * float(np.trapezoid(i_a[sel], t[sel]) / (t[sel][-1] - t[sel][0])) * 1e6
    # B, C: supply sensitivity, central difference, per 10 mV
    db, dc = [], []
    for ck, out, acc in ((ck_b, out_b, db), (ck_c, out_c, dc)):
        _, _, cr, cf = edges(t, ck, vdd, t0)
        _, _, orr, off = edges(t, out, vdd - DV if acc is db else vdd + DV, t0)
        acc.extend(delays(cr, cf, orr, off))
    fig["supply_rise_ps_per_10mv"] = (db[0] - dc[0]) / 2 * 1e12 * (0.010 / DV)
    fig["supply_fall_ps_per_10mv"] = (db[1] - dc[1]) / 2 * 1e12 * (0.010 / DV)
    # E: CMOS-driven ck
    ckr, ckf, ck_r50, ck_f50 = edges(t, ck_e, vdd, t0)
    _, _, r50, f50 = edges(t, out_e, vdd, t0)
    fig["cmos_ck_rise_ps"], fig["cmos_ck_fall_ps"] = ckr * 1e12, ckf * 1e12
    fig["cmos_delay_rise_ps"], fig["cmos_delay_fall_ps"] = [x * 1e12 for x in
                                                            delays(ck_r50, ck_f50, r50, f50)]
    fig["cmos_duty_added_pct"] = duty(r50, f50) - duty(ck_r50, ck_f50)
    # A: input capacitance from the charge of one rising edge (from the edge start to mid-cycle)
    qs = []
    for k in range(4, N_CYC - 1):
        w = (t >= k * per) & (t <= k * per + per / 2)
        qs.append(-float(np.trapezoid(i_d[w], t[w])))
    fig["cin_ff"] = (float(np.mean(qs)) / vdd - C_WIRE) * 1e15
    # S: mismatch seeds
    dd, do = [], []
    for k, s in enumerate(SEEDS):
        ck, out = v[10 + 2 * k], v[11 + 2 * k]
        _, _, cr, cf = edges(t, ck, vdd, t0)
        _, _, orr, off = edges(t, out, vdd, t0)
        do.append(duty(orr, off))
        dd.append(do[-1] - duty(cr, cf))
        fig[f"seed{s}_duty_added_pct"] = dd[-1]
    fig["seeds_duty_added_worst_pct"] = max(dd, key=abs)
    fig["seeds_duty_worst_pct"] = max(do, key=lambda x: abs(x - 50.0))
    fig["seeds_duty_added_sigma_pct"] = float(np.std(dd, ddof=1))
    # F: 6.5 GHz
    th, vh = load(workdir / "high.dat")
    th0 = 4 / F_HIGH
    selh = th >= th0
    trh, tfh, rh, fh = edges(th, vh[1], vdd, th0)
    _, _, crh, cfh = edges(th, vh[0], vdd, th0)
    # every cycle must reach within 10 % of both rails: count rail visits per cycle
    lo = 100.0 * float(np.max([np.min(vh[1][(th >= a) & (th < b)]) for a, b in zip(rh[:-1], rh[1:])])) / vdd
    hi = 100.0 * float(np.min([np.max(vh[1][(th >= a) & (th < b)]) for a, b in zip(rh[:-1], rh[1:])])) / vdd
    fig["f65_low_pct_of_vdd"], fig["f65_high_pct_of_vdd"] = lo, hi
    fig["f65_rise_ps"], fig["f65_fall_ps"] = trh * 1e12, tfh * 1e12
    fig["f65_duty_added_pct"] = duty(rh, fh) - duty(crh, cfh)
    fig["f65_ok"] = float(selh.any() and lo <= 10.0 and hi >= 90.0 and len(rh) >= len(crh) - 1)
    return fig


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    ap.add_argument("--temp", type=float, default=None)
    ap.add_argument("--sweep", action="store_true",
                    help="tt 25 C, ss 125 C, ff -40 C, then each corner at -40 and 125 C")
    a = ap.parse_args()
    base = Path(os.environ.get("SIGNOFF_DIR", str(spice.RUNS / "buf")))
    if a.sweep:
        runs = [("tt", None), ("ss", None), ("ff", None), ("tt", -40), ("tt", 125),
                ("ss", -40), ("ff", 125)]
    else:
        runs = [(a.corner, a.temp)]
    for corner, temp in runs:
        tag = corner if temp is None else f"{corner}_{temp:g}C"
        wd = base / f"char_{tag}" if "SIGNOFF_DIR" not in os.environ or a.sweep else base
        print(f"* buf_char {corner} temp={'corner' if temp is None else temp}")
        try:
            fig = one(corner, temp, wd)
        except spice.SimError as e:
            print(f"buf_char: simulation failed: {e}", file=sys.stderr)
            sys.exit(1)
        for k, x in fig.items():
            print(f"{k} = {x:.4g}" if not a.sweep else f"{tag}.{k} = {x:.4g}")


if __name__ == "__main__":
    main()
