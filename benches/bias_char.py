#!/usr/bin/env python3
"""Design bench of the bias generator (`bias`): mirror currents, trim steps, vmid, power, settling.

For each corner (tt, ss, ff) at its own temperature and at -40 and 125 C, in one ngspice deck:
  - I(ncp) for every icp code 0..15, sunk out of a diode-connected PMOS (pmos_lvt l=40n nfin=8
    m=2 from vdd, the kind of load the pump holds at ncp); the code steps (min and max, % of the
    current below the step), the range I(15)/I(0), the error of each code against
    2.5 uA x (16 + code) and the step error against the mean step;
  - I(ncp) at code 0, 8 and 15 into a voltage source at 0.30 and 0.45 V (output resistance),
    and the lowest ncp voltage at which code 15 stays within 1 % of its value at 0.45 V;
  - I(ndac) into the same kind of PMOS diode;
  - vmid and its Thevenin resistance (+-10 uA pushed into vmid);
  - power of the block (its own vdd pin, code 8, enabled): the currents it sinks and iref come
    from a separate supply and are not counted;
  - currents left with bias_en = 0 (every code bit high);
  - at the corner's own temperature only, a transient: bias_en rises at 5 ns (20 ps edge),
    code 8, 1 ps step; time for I(ncp) and
    I(ndac) to come and stay within 1 % and 0.1 % of their DC values (a current not within 1 %
    by the end is a failure; one not within 0.1 % prints the error left at the end), and the
    highest peak above the DC value.
With --seeds N (design aid, not a signoff row): the mismatch run. Each device of the block gets
the BSIM-CMG instance parameter delvtrand, drawn from a zero-mean normal of sigma
vth_sigma/sqrt(nfin x m) (seeds 1..N, numpy default_rng(seed)); I(ncp) at codes 0, 8, 15 and
I(ndac) are printed for each seed with their spread (sigma over seeds, % of the mean) and the
worst code step error against the seed's own mean step.
Figures are printed as `name = value` lines, each prefixed with corner and temperature.
A failed simulation or a missing figure exits non-zero.

Usage: bias_char.py [--corners tt ss ff] [--temps nominal -40 125] [--runs build/runs/bias]
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

UNIT = 2.5e-6          # interface: I_ncp = 2.5 uA x (16 + code)
T_EN = 5e-9            # bias_en rising edge in the transient
T_STOP = 100e-9


def tag_of(corner: str, temp) -> str:
    if temp is None:
        return f"{corner}_nom"
    return f"{corner}_{'m' if temp < 0 else ''}{abs(int(temp))}"


def rout_deck(corner: str, temp: float | None) -> str:
    """ncp held by a voltage source swept 0 to vdd, at codes 0, 8 and 15."""
    v = spice.vdd(corner)
    c = []
    for code in (0, 8, 15):
        for b in range(4):
            c.append(f"alter vi{b} dc = {v if (code >> b) & 1 else 0}")
        c.append(f"dc vn 0 {v:.4f} 0.005")
        c.append(f"wrdata rout_{code}.txt -i(vn)")
        c.append("destroy all")
    return spice.header(corner, temp) + spice.cells(["bias"]) + f"""
vblk vddb 0 {{vdd}}
vsup vdd 0 {{vdd}}
iiref vdd iref 10u
ven en 0 {{vdd}}
vi0 i0 0 0
vi1 i1 0 0
vi2 i2 0 0
vi3 i3 0 0
vn ncp 0 0.3
npd ndac ndac vdd vdd pmos_lvt l=40n nfin=8 m=2
xb iref en i0 i1 i2 i3 ncp ndac vmid vddb 0 bias
.control
set wr_singlescale
""" + "\n".join(c) + "\nquit\n.endc\n.end\n"


def seeded_cells(seed: int, vth_sigma: float) -> str:
    """The bias subcircuit with a delvtrand drawn for each device (seeded; bench-side copy)."""
    import re
    rng = np.random.default_rng(seed)
    out = []
    inside = False
    for line in spice.cells(["bias"]).splitlines():
        low = line.strip().lower()
        if low.startswith(".subckt bias"):
            inside = True
        elif low.startswith(".ends"):
            inside = False
        if inside and low.startswith("n"):
            body = line.split("$")[0]
            nfin = int(re.search(r"nfin=(\d+)", body).group(1))
            m = re.search(r"\bm=(\d+)", body)
            fins = nfin * (int(m.group(1)) if m else 1)
            d = rng.normal(0.0, vth_sigma / np.sqrt(fins))
            line = f"{body.rstrip()} delvtrand={d:.6e}"
        out.append(line)
    return "\n".join(out) + "\n"


def seed_deck(corner: str, temp, seed: int, vth_sigma: float) -> str:
    v = spice.vdd(corner)
    c = []
    for code in (0, 8, 15):
        for b in range(4):
            c.append(f"alter vi{b} dc = {v if (code >> b) & 1 else 0}")
        c.append("op")
        c.append(f"let incp_{code} = i(vmn)")
        c.append(f"print incp_{code}")
        c.append("let indac = i(vmd)")
        c.append("print indac")
        c.append("destroy all")
    return spice.header(corner, temp) + seeded_cells(seed, vth_sigma) + f"""
vblk vddb 0 {{vdd}}
vsup vdd 0 {{vdd}}
iiref vdd iref 10u
ven en 0 {{vdd}}
vi0 i0 0 0
vi1 i1 0 0
vi2 i2 0 0
vi3 i3 0 0
npl ncpl ncpl vdd vdd pmos_lvt l=40n nfin=8 m=2
vmn ncpl ncp 0
npd ndacl ndacl vdd vdd pmos_lvt l=40n nfin=8 m=2
vmd ndacl ndac 0
xb iref en i0 i1 i2 i3 ncp ndac vmid vddb 0 bias
.control
""" + "\n".join(c) + "\nquit\n.endc\n.end\n"


def seeds_run(corner: str, temp, n: int, runs: Path) -> None:
    tag = tag_of(corner, temp)
    vth_sigma = float(spice.corners()[corner]["params"]["vth_sigma"])
    rows = []
    for seed in range(1, n + 1):
        log = spice.run(seed_deck(corner, temp, seed, vth_sigma), runs / f"{tag}_seeds", f"seed{seed}",
                        cpu_s=300)   # s of CPU: a fail-safe only
        f = spice.figures(log)
        miss = [k for k in ("incp_0", "incp_8", "incp_15", "indac") if k not in f]
        if miss:
            raise RuntimeError(f"{tag} seed {seed}: figures missing: {miss}")
        rows.append([f["incp_0"], f["incp_8"], f["incp_15"], f["indac"]])
        print(f"# {tag}.seed{seed}: incp0 {f['incp_0']*1e6:.3f} incp8 {f['incp_8']*1e6:.3f} "
              f"incp15 {f['incp_15']*1e6:.3f} indac {f['indac']*1e6:.3f} uA")
    a = np.array(rows)
    for j, name in enumerate(("incp0", "incp8", "incp15", "indac")):
        print(f"{tag}.seeds_{name}_sigma_pct = {np.std(a[:, j]) / np.mean(a[:, j]) * 100:.4g}")
        print(f"{tag}.seeds_{name}_worst_pct = {np.max(np.abs(a[:, j] / np.mean(a[:, j]) - 1)) * 100:.4g}")
    # ratio ncp/ndac (what the trim law sees through both mirrors)
    r = a[:, 1] / a[:, 3]
    print(f"{tag}.seeds_ratio8_sigma_pct = {np.std(r) / np.mean(r) * 100:.4g}")


def deck(corner: str, temp: float | None, transient: bool = True) -> str:
    v = spice.vdd(corner)
    lines = [spice.header(corner, temp), spice.cells(["bias"]), f"""
* block supply apart from the supply of the loads and iref, so its own power can be read
vblk vddb 0 {{vdd}}
vsup vdd 0 {{vdd}}
iiref vdd iref 10u
ven en 0 PULSE(0 {{vdd}} {T_EN} 20p 20p 1 2)
vi0 i0 0 0
vi1 i1 0 0
vi2 i2 0 0
vi3 i3 0 {{vdd}}
* loads: diode-connected PMOS as the pump and the V-to-I hold them; ammeters in series
npl ncpl ncpl vdd vdd pmos_lvt l=40n nfin=8 m=2
vmn ncpl ncp 0
npd ndacl ndacl vdd vdd pmos_lvt l=40n nfin=8 m=2
vmd ndacl ndac 0
* vmid test current (0 except in the Thevenin step)
imid 0 vmid 0
xb iref en i0 i1 i2 i3 ncp ndac vmid vddb 0 bias
.options method=trap
.control
set wr_singlescale
"""]
    c = []
    # ---- transient first (the sources hold their DC/pulse values) ----
    if transient:
        c.append(f"tran 1p {T_STOP} 0 1p")
        c.append("wrdata settle.txt i(vmn) i(vmd)")
        c.append("destroy all")
    # ---- static figures: enable held high ----
    c.append(f"alter ven dc = {v}")
    c.append("op")
    c.append("let cw = -i(vblk)")
    c.append(f"let power_uw = cw * {v} * 1e6")
    c.append("print power_uw")
    c.append("let vmid_v = v(vmid)")
    c.append("print vmid_v")
    c.append("let ndac_ua = i(vmd) * 1e6")
    c.append("print ndac_ua")
    c.append("let ndac_v = v(ndac)")
    c.append("print ndac_v")
    c.append("destroy all")
    c.append("alter imid dc = 10u")
    c.append("op")
    c.append("let vmid_p = v(vmid)")
    c.append("print vmid_p")
    c.append("alter imid dc = -10u")
    c.append("op")
    c.append("let vmid_m = v(vmid)")
    c.append("print vmid_m")
    c.append("alter imid dc = 0")
    c.append("destroy all")
    for code in range(16):
        for b in range(4):
            c.append(f"alter vi{b} dc = {v if (code >> b) & 1 else 0}")
        c.append("op")
        c.append(f"let incp_{code} = i(vmn)")
        c.append(f"print incp_{code}")
        c.append(f"let vncp_{code} = v(ncp)")
        c.append(f"print vncp_{code}")
        c.append("destroy all")
    # off: bias_en = 0, every bit high
    for b in range(4):
        c.append(f"alter vi{b} dc = {v}")
    c.append("alter ven dc = 0")
    c.append("op")
    c.append("let off_ncp_na = i(vmn) * 1e9")
    c.append("print off_ncp_na")
    c.append("let off_ndac_na = i(vmd) * 1e9")
    c.append("print off_ndac_na")
    c.append("quit")
    lines.append("\n".join(c) + "\n.endc\n.end\n")
    return "".join(lines)


def settle_time(t, i, t0, final, tol):
    """Time after t0 from which i stays within tol (relative) of final; None if it never does."""
    bad = (np.abs(i - final) > tol * abs(final)) & (t >= t0)
    idx = np.nonzero(bad)[0]
    if len(idx) == 0:
        return 0.0
    if idx[-1] >= len(t) - 1:
        return None
    return t[idx[-1] + 1] - t0


def characterise(corner: str, temp, runs: Path) -> dict[str, float]:
    tag = tag_of(corner, temp)
    wd = runs / tag
    transient = temp is None      # the settling transient runs at the corner's own temperature
    log = spice.run(deck(corner, temp, transient), wd, "bias_char", cpu_s=900)
    spice.run(rout_deck(corner, temp), wd, "bias_rout", cpu_s=600)
    f = spice.figures(log)
    v = spice.vdd(corner)
    need = ["power_uw", "vmid_v", "vmid_p", "vmid_m", "ndac_ua", "ndac_v", "off_ncp_na",
            "off_ndac_na"] + [f"incp_{k}" for k in range(16)] + [f"vncp_{k}" for k in range(16)]
    missing = [n for n in need if n not in f]
    if missing:
        raise RuntimeError(f"{tag}: figures missing from the log: {missing}")
    # ammeter vmn sits from the PMOS diode to ncp: positive current = current sunk by bias
    I = np.array([f[f"incp_{k}"] for k in range(16)])
    ideal = UNIT * (16 + np.arange(16))
    steps = np.diff(I) / I[:-1] * 100
    ideal_steps = np.diff(ideal) / ideal[:-1] * 100
    lsb = (I[-1] - I[0]) / 15
    step_err = (np.diff(I) / lsb - 1) * 100
    err = (I / ideal - 1) * 100
    out = {
        "incp_code8_ua": I[8] * 1e6,
        "incp_code0_ua": I[0] * 1e6,
        "incp_code15_ua": I[15] * 1e6,
        "step_min_pct": steps.min(),
        "step_max_pct": steps.max(),
        "step_dev_max_pct": np.max(np.abs(steps - ideal_steps)),
        "range": I[-1] / I[0],
        "err_max_pct": err[np.argmax(np.abs(err))],
        "step_err_max_pct": step_err[np.argmax(np.abs(step_err))],
        "vncp_min_v": min(f[f"vncp_{k}"] for k in range(16)),
        "vncp_max_v": max(f[f"vncp_{k}"] for k in range(16)),
        "indac_ua": f["ndac_ua"],
        "vndac_v": f["ndac_v"],
        "vmid_v": f["vmid_v"],
        "vmid_rth_kohm": (f["vmid_p"] - f["vmid_m"]) / 20e-6 / 1e3,
        "power_uw": f["power_uw"],
        "off_ncp_na": f["off_ncp_na"],
        "off_ndac_na": f["off_ndac_na"],
    }
    for code in (0, 8, 15):
        a = np.loadtxt(wd / f"rout_{code}.txt")
        vn, i = a[:, 0], a[:, 1]
        i030 = np.interp(0.30, vn, i)
        i045 = np.interp(0.45, vn, i)
        out[f"rout_code{code}_mohm"] = 0.15 / (i045 - i030) / 1e6 if i045 != i030 else float("inf")
        if code == 15:
            ok = np.abs(i / i045 - 1) <= 0.01
            # lowest voltage above which every point up to 0.45 V stays within 1 %
            bad = np.nonzero(~ok & (vn < 0.45))[0]
            out["compliance_v"] = vn[bad[-1] + 1] if len(bad) else vn[0]
    out["codes_ua"] = " ".join(f"{x * 1e6:.3f}" for x in I)
    out["steps_pct"] = " ".join(f"{x:.3f}" for x in steps)
    out["err_pct"] = " ".join(f"{x:.3f}" for x in err)
    # settling after bias_en rises, against the DC values at the same code (8)
    if not transient:
        return out
    a = np.loadtxt(wd / "settle.txt")
    t, incp, indac = a[:, 0], a[:, 1], a[:, 2]
    for name, wave, final in (("ncp", incp, I[8]), ("ndac", indac, f["ndac_ua"] * 1e-6)):
        ts = settle_time(t, wave, T_EN, final, 0.01)
        if ts is None:
            raise RuntimeError(f"{tag}: I({name}) not within 1 % of its DC value at the end of the transient")
        out[f"settle1pct_{name}_ns"] = ts * 1e9
        ts = settle_time(t, wave, T_EN, final, 0.001)
        if ts is None:   # printed as the error left at the end instead
            out[f"settle_{name}_err_end_pct"] = (wave[-1] / final - 1) * 100
        else:
            out[f"settle01pct_{name}_ns"] = ts * 1e9
        out[f"settle_{name}_peak_pct"] = (np.max(wave[t > T_EN]) / final - 1) * 100
    return out


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corners", nargs="+", default=["tt", "ss", "ff"])
    ap.add_argument("--temps", nargs="+", default=["nominal", "-40", "125"])
    ap.add_argument("--runs", default=str(spice.RUNS / "bias" / "char"))
    ap.add_argument("--seeds", type=int, default=0, help="mismatch run over seeds 1..N instead")
    args = ap.parse_args()
    runs = Path(args.runs)
    if args.seeds:
        try:
            for corner in args.corners:
                for ts in args.temps:
                    seeds_run(corner, None if ts == "nominal" else float(ts), args.seeds, runs)
        except (spice.SimError, RuntimeError, OSError, ValueError) as e:
            print(f"# seeds: FAILED: {e}")
            return 1
        return 0
    failed = 0
    for corner in args.corners:
        nominal = float(spice.corners()[corner]["temp"])
        for ts in args.temps:
            temp = None if ts == "nominal" else float(ts)
            if temp is not None and temp == nominal and "nominal" in args.temps:
                continue      # the nominal run already covers this temperature
            tag = tag_of(corner, temp)
            try:
                r = characterise(corner, temp, runs)
            except (spice.SimError, RuntimeError, OSError, ValueError) as e:
                print(f"# {tag}: FAILED: {e}")
                failed += 1
                continue
            for k, val in r.items():
                if isinstance(val, str):
                    print(f"# {tag}.{k}: {val}")
                else:
                    print(f"{tag}.{k} = {val:.6g}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
