"""Oscillator bench `vco`: bias, v2i, ring, ls and div on transistors at one corner and temperature.

The frequency against control voltage of every band is measured in two transistor runs:
 1. DC: bias + v2i + ring, the control swept 0 to vdd for each band (alter of the band pins):
    the ring's control current ictl(band, vctrl), read through a 0 V source at the ring's input.
    The ring's input is an NMOS diode, so its DC operating point carries the same current as when
    it oscillates.
 2. Transient: the ring with the level shifter as its load, fed by an ideal current source stepped
    through levels that span every ictl of run 1 (6 ns each, the first held twice); the ring's
    frequency f(ictl) from both zero crossings of outp - outn over the last 3 ns of each step.
f(band, vctrl) = f(ictl(band, vctrl)), interpolated on the monotonic f(ictl). Rows are judged over
vctrl 0.2 to 0.5 V; the table goes 0 to vdd (DR-6) and is written to vco_table.csv in the run folder.
 3. Divider headroom (DR-10): the highest frequency at which ls and div divide right in every mode,
    against the ring's highest frequency (band 15, vctrl = vdd). ls is driven by sinusoids of the
    smallest swing that run 2 measured on the ring (each side's mean per-period maximum less its
    minimum, ring_levels.txt) over its levels from band 0 at 0.2 V up to that top, from that level's
    top (FC-6: the ring gives 0.16-0.30 V a side, its top under vdd; the smallest read 0.167-0.217 V,
    its top 8-40 mV under vdd, over the corners at -40 and 125 C in the clean-clone run of cc6a70e).
 4. The V-to-I pole (second review, case 1): AC from vctrl to ictl into the ring, band 8, at vctrl
    0.2, 0.35 and 0.5 V; the lowest -3 dB frequency. The loop model takes it into the phase margin.
 5. The V-to-I's copy (FC-9): benches/v2i_char.copy_error_pct, the worst |copy error| over vctrl
    0.1 to 0.6 V at bands 0, 8 and 15 (the output device's current against the current in R0).
 6. Supply sensitivity (FC-5): bias, v2i and ring with the level shifter as load, every block on one
    vdd, vctrl held at 0.35 V from vss (the loop filter is to vss), the reference current ideal; one
    transient a supply at vdd x 1, 0.95 and 1.05, f from both zero crossings of outp - outn over
    SUP_READ after SUP_SETTLE. supply_sens_pct = |(f(vdd(1+d))/f(vdd) - 1)/d|, the worse of d = -0.05
    and +0.05, in % of f per % of vdd; one line at band 8 and one at the band nearest 4.0 GHz at
    0.35 V in the table of runs 1 and 2 (band 8 again when it is the nearest).

Prints fmin_ghz, fmax_ghz, overlap_pct (one line per adjacent pair), div_headroom_pct,
v2i_pole_mhz, v2i_copy_pct and supply_sens_pct (two lines), and only those.
Run by hand: python3 benches/vco.py --corner ss --temp 125
(--swing: a design run of runs 1 and 2 only, printing the ring's swing and common mode at each level)
"""
from __future__ import annotations

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spice  # noqa: E402

BANDS = range(16)
VSTEP = 0.025          # V, DC sweep step of the control voltage
ROW_LO, ROW_HI = 0.2, 0.5
RING_STEP = 6.0e-9     # s, length of each ictl level of the ring run
RING_SETTLE = 3.0e-9   # s, the start of each level that the frequency is not read over (the ring's
                       # swing settles over 3-6 ns after a step; 4 ns levels read over 1.2-4 ns read 0.3-2 % low)
SUP_VCTRL = 0.35       # V, control voltage of the supply runs
SUP_D = 0.05           # relative supply move, both signs
SUP_SETTLE = 3.0e-9    # s, start of each supply run not read (the ring starts from its DC point)
SUP_READ = 3.0e-9      # s, read window after it (12 periods at 4 GHz)


# The ring as the oscillator runs see it: its input, the level shifter and the wires it drives, a
# kick, the transient's options; then the control block is opened for the run's own lines
RING_LOAD = [
    "xring ictl outp outn vdd 0 ring",
    "xls outp outn ck vdd 0 ls",
    "cck ck 0 3f",                   # the divider's and buffer's inputs and their wire
    "cwp outp 0 {wire_block*wire_ring}", "cwn outn 0 {wire_block*wire_ring}",
    "cwi ictl 0 {wire_block*wire_ring}",
    # a 20 uA, 20 ps kick so the ring leaves its symmetric DC point at once
    "ikick 0 outp pulse(0 20u 10p 5p 5p 20p 1)",
    # klu: ngspice's KLU solver in place of the default sparse one, the same answer (design runs
    # of this bench against the sparse solver, 21 Dec, one netlist: every printed figure equal at
    # tt and ss -40 C, the ring's f(ictl) within 0.3 ppm) in 4-5 % less time (371 against 390 s at
    # tt -40 C, 333 against 348 s at ss -40 C); transient decks only (KLU breaks .noise)
    ".options klu method=trap reltol=1e-4 abstol=1e-10 rshunt=1e9",
    ".control",
]


def band_bits(b):
    return [(b >> i) & 1 for i in range(4)]


def dc_deck(hdr, cells, vdd, vstep=VSTEP):
    """ictl(vctrl) for every band in one ngspice run, vctrl from vdd down to 0 in steps of vstep."""
    lines = ["petring vco bench: ictl against vctrl, every band", hdr, cells,
             f"vsup vdd 0 {vdd}",
             "iiref vdd iref 10u",
             f"ven bias_en 0 {vdd}",
             # default pump code 8 (icp3): the pump's mirror is not part of this bench
             "vi0 icp0 0 0", "vi1 icp1 0 0", "vi2 icp2 0 0", f"vi3 icp3 0 {vdd}",
             "vsettle settle 0 0",
             "xbias iref bias_en icp0 icp1 icp2 icp3 ncp ndac vmid vdd 0 bias",
             # the pump's PMOS diode stands in at ncp so the bias block sees its real load
             "npcp ncp ncp vdd vdd pmos_lvt l=40n nfin=8 m=2",
             "vctl vctrl 0 0",
             "vb0 b0 0 0", "vb1 b1 0 0", "vb2 b2 0 0", "vb3 b3 0 0",
             "xv2i vctrl b0 b1 b2 b3 ndac settle ictl vdd 0 v2i",
             "vmeas ictl ictl_r 0",
             "xring ictl_r outp outn vdd 0 ring",
             ".options reltol=1e-5 abstol=1e-10 rshunt=1e9",
             ".control"]
    for b in BANDS:
        for i, bit in enumerate(band_bits(b)):
            lines.append(f"alter vb{i} dc={vdd if bit else 0}")
        # from vdd down to 0: each sweep starts where its operating point is easy and walks down.
        # Upward from vctrl = 0, band 0's first point failed at tt and ff -40 C ("trouble with node
        # iref", ring with the larger replica and the V-to-I after FC-9); downward it converges at
        # every corner and temperature and reads the same currents within 1e-6 (design notes)
        top = np.floor(vdd / vstep + 1e-6) * vstep   # the upward sweep's grid: 0, vstep, ... <= vdd
        lines.append(f"dc vctl {top:.6f} 0 -{vstep}")
        lines.append(f"wrdata ictl_b{b}.txt i(vmeas)")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def ac_deck(hdr, cells, vdd, points):
    """Small-signal vctrl -> ictl into the ring's input, band 8, at each control voltage."""
    lines = ["petring vco bench: vctrl to ictl pole", hdr, cells,
             f"vsup vdd 0 {vdd}", "iiref vdd iref 10u", f"ven bias_en 0 {vdd}",
             "vi0 icp0 0 0", "vi1 icp1 0 0", "vi2 icp2 0 0", f"vi3 icp3 0 {vdd}", "vsettle settle 0 0",
             "xbias iref bias_en icp0 icp1 icp2 icp3 ncp ndac vmid vdd 0 bias",
             "npcp ncp ncp vdd vdd pmos_lvt l=40n nfin=8 m=2",
             "vctl vctrl 0 dc 0.35 ac 1",
             "vb0 b0 0 0", "vb1 b1 0 0", "vb2 b2 0 0", f"vb3 b3 0 {vdd}",
             "xv2i vctrl b0 b1 b2 b3 ndac settle ictl vdd 0 v2i",
             "vmeas ictl ictl_r 0",
             "xring ictl_r outp outn vdd 0 ring",
             ".options reltol=1e-5 abstol=1e-10 rshunt=1e9",
             ".control"]
    for k, v in enumerate(points):
        lines += [f"alter vctl dc={v}", "ac dec 40 1e5 1e11",
                  f"wrdata ac{k}.txt mag(i(vmeas))"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def pole_hz(path):
    """-3 dB frequency of a low-pass magnitude response, relative to its lowest-frequency value."""
    d = np.loadtxt(path)
    f, m = d[:, 0], d[:, 1]
    below = np.nonzero(m < m[0] / np.sqrt(2))[0]
    if len(below) == 0:
        raise SystemExit(f"vco: no -3 dB point below {f[-1]:.3g} Hz in {path}")
    i = below[0]
    return float(np.exp(np.interp(m[0] / np.sqrt(2), [m[i], m[i - 1]],
                                  [np.log(f[i]), np.log(f[i - 1])])))


def ring_deck(hdr, cells, vdd, levels, t_step):
    """The ring's frequency against an ideal control current, stepped through levels."""
    pwl = []
    for k, i in enumerate(levels):
        t0 = k * t_step
        pwl += [f"{t0 + (50e-12 if k else 0):.4e} {i:.6e}", f"{t0 + t_step:.4e} {i:.6e}"]
    t_end = len(levels) * t_step
    return "\n".join([
        "petring vco bench: ring frequency against ictl", hdr, cells,
        f"vsup vdd 0 {vdd}",
        f"ictl vdd ictl pwl({' '.join(pwl)})",
        *RING_LOAD,
        f"tran 1p {t_end:.4e} 0 1p",
        "wrdata ring.txt v(outp)-v(outn) i(vsup) v(outp) v(outn)",
        ".endc", ".end"]) + "\n"


def ring_levels(r, n_levels, t_step=RING_STEP, settle=RING_SETTLE):
    """Each side's levels of the ring run (its wrdata columns: t, outp - outn, t, i, t, outp, t,
    outn), level by level over the window its frequency is read on: rows (high, low) in V, the
    mean of each side's per-period maxima and minima, both sides averaged. The swing a side gives
    the level shifter is high - low; its common mode (high + low) / 2."""
    t, vp, vn = r[:, 0], r[:, 5], r[:, 7]
    out = []
    for k in range(1, n_levels + 1):
        a, b = k * t_step + settle, (k + 1) * t_step - 10e-12
        m = (t >= a) & (t <= b)
        hi, lo = [], []
        for v in (vp[m], vn[m]):
            # the periods between the side's own upward crossings of its mean
            c = np.nonzero((v[:-1] < v.mean()) & (v[1:] >= v.mean()))[0]
            if len(c) < 2:
                raise SystemExit(f"vco: ring level {k}: no whole period to read the swing on")
            hi.append(np.mean([v[i:j].max() for i, j in zip(c[:-1], c[1:])]))
            lo.append(np.mean([v[i:j].min() for i, j in zip(c[:-1], c[1:])]))
        out.append((np.mean(hi), np.mean(lo)))
    return np.array(out)


def tuning(hdr, cells, vdd, wd, vstep=VSTEP, t_step=RING_STEP, settle=RING_SETTLE):
    """Runs 1 and 2 in wd/dc and wd/ring: (vctrl grid, ictl[band, j], f[band, j], levels, f(levels)).

    f[band, j] is the ring's frequency at band and vctrl[j], interpolated on the ring's f(ictl);
    t_step is the length of each ictl level of run 2, settle the start of it that is not read.
    """
    # 1. ictl against vctrl, every band
    spice.run(dc_deck(hdr, cells, vdd, vstep), wd / "dc", "dc")
    vctrl = None
    ictl = []
    for b in BANDS:
        d = np.loadtxt(wd / "dc" / f"ictl_b{b}.txt")
        d = d[np.argsort(d[:, 0])]               # the sweep runs downward
        vctrl = d[:, 0]
        ictl.append(np.abs(d[:, 1]))
    ictl = np.array(ictl)

    # 2. f(ictl) of the ring, over the whole span of run 1
    lo, hi = ictl.min(), ictl.max()
    levels = np.linspace(max(lo, 1e-6) * 0.97, hi * 1.03, 18)
    # the first level twice: the ring starts from its DC point in the first, which is not read
    spice.run(ring_deck(hdr, cells, vdd, np.concatenate([levels[:1], levels]), t_step),
              wd / "ring", "ring")
    r = np.loadtxt(wd / "ring" / "ring.txt")
    t, vd = r[:, 0], r[:, 1]
    fr = []
    for k in range(1, len(levels) + 1):
        fr.append(measure.frequency(t, vd, 0.0, k * t_step + settle, (k + 1) * t_step - 10e-12,
                                    both=True))
    fr = np.array(fr)
    np.savetxt(wd / "ring" / "ring_levels.txt",
               np.column_stack([levels, fr, ring_levels(r, len(levels), t_step, settle)]),
               header="ictl_A freq_Hz high_V low_V (each side's mean per-period maximum and minimum)")
    if np.any(np.diff(fr) <= 0):
        raise SystemExit(f"vco: ring frequency not monotonic in ictl: {fr}")
    f = np.interp(ictl, levels, fr)               # f[band, vctrl index]
    return vctrl, ictl, f, levels, fr


def v2i_poles(hdr, cells, vdd, wd, points=(0.2, 0.35, 0.5)):
    """The -3 dB frequency from vctrl to ictl (band 8) at each control voltage, in Hz (run in wd)."""
    spice.run(ac_deck(hdr, cells, vdd, points), wd, "ac")
    return [pole_hz(wd / f"ac{k}.txt") for k in range(len(points))]


def supply_deck(hdr, cells, vdd, band, vctrl=SUP_VCTRL, t_end=SUP_SETTLE + SUP_READ):
    """bias + v2i + ring + ls on one supply vdd, vctrl from vss, band pins set: the ring's waveform."""
    bits = band_bits(band)
    return "\n".join([
        "petring vco bench: oscillator against the supply", hdr, cells,
        f"vsup vdd 0 {vdd:.6f}", "iiref vdd iref 10u", f"ven bias_en 0 {vdd:.6f}",
        "vi0 icp0 0 0", "vi1 icp1 0 0", "vi2 icp2 0 0", f"vi3 icp3 0 {vdd:.6f}", "vsettle settle 0 0",
        "xbias iref bias_en icp0 icp1 icp2 icp3 ncp ndac vmid vdd 0 bias",
        "npcp ncp ncp vdd vdd pmos_lvt l=40n nfin=8 m=2",
        f"vctl vctrl 0 {vctrl}",
        *[f"vb{i} b{i} 0 {vdd if bit else 0:.6f}" for i, bit in enumerate(bits)],
        "xv2i vctrl b0 b1 b2 b3 ndac settle ictl vdd 0 v2i",
        *RING_LOAD,
        f"tran 1p {t_end:.4e} 0 1p",
        "wrdata sup.txt v(outp)-v(outn)",
        ".endc", ".end"]) + "\n"


def supply_sens(hdr, cells, vdd, wd, band):
    """(sensitivity in %/% of vdd, f at vdd) of the oscillator at band and SUP_VCTRL (runs in wd,
    one after the other: one ngspice thread, one core for the bench)."""
    f = {}
    for s in (1.0, 1 - SUP_D, 1 + SUP_D):
        run = wd / f"b{band}_vdd{s:.2f}"
        spice.run(supply_deck(hdr, cells, vdd * s, band), run, "sup")
        d = np.loadtxt(run / "sup.txt")
        f[s] = measure.frequency(d[:, 0], d[:, 1], 0.0, SUP_SETTLE, SUP_SETTLE + SUP_READ, both=True)
    sens = max(abs((f[s] / f[1.0] - 1) / (s - 1)) for s in (1 - SUP_D, 1 + SUP_D))
    return sens, f


def swing_range(wd, vctrl, ictl):
    """The ring run's levels (ring_levels.txt rows) and a mask of those inside the rows' range:
    band 0 at ROW_LO to band 15 at ROW_HI, one level beyond each end."""
    lv = np.loadtxt(wd / "ring" / "ring_levels.txt", ndmin=2)
    lo = float(np.interp(ROW_LO, vctrl, ictl[0]))
    hi = float(np.interp(ROW_HI, vctrl, ictl[15]))
    i0 = max(int(np.searchsorted(lv[:, 0], lo)) - 1, 0)
    i1 = min(int(np.searchsorted(lv[:, 0], hi)), len(lv) - 1)
    m = np.zeros(len(lv), bool)
    m[i0:i1 + 1] = True
    return lv, m


def drive_swing(wd, vctrl, ictl):
    """The smallest swing of the ring run's levels from band 0 at ROW_LO up to the ring's top (band
    15 at vdd, one level beyond it): (ictl, its top level, swing), for the divider headroom's drive."""
    lv = np.loadtxt(wd / "ring" / "ring_levels.txt", ndmin=2)
    lo = float(np.interp(ROW_LO, vctrl, ictl[0]))
    i0 = max(int(np.searchsorted(lv[:, 0], lo)) - 1, 0)
    i1 = min(int(np.searchsorted(lv[:, 0], ictl[15, -1])), len(lv) - 1)
    sel = lv[i0:i1 + 1]
    j = int(np.argmin(sel[:, 2] - sel[:, 3]))
    return float(sel[j, 0]), float(sel[j, 2]), float(sel[j, 2] - sel[j, 3])


def print_swing(wd, vctrl, ictl, f):
    """Design run (--swing): each level's swing and common mode, and the smallest and largest
    swing over the rows' range (plain lines, no figures)."""
    lv, m = swing_range(wd, vctrl, ictl)
    for (i, fr, hi, lo), inside in zip(lv, m):
        print(f"ictl {i * 1e3:.3f} mA: f {fr / 1e9:.3f} GHz, high {hi:.4f} V, low {lo:.4f} V, "
              f"swing {hi - lo:.4f} V, common mode {(hi + lo) / 2:.4f} V{'' if inside else ' (outside)'}")
    sw = lv[m, 2] - lv[m, 3]
    print(f"rows' range (band 0 at {ROW_LO} V to band 15 at {ROW_HI} V, ring top {f[15, -1] / 1e9:.3f} "
          f"GHz): swing {sw.min():.4f} to {sw.max():.4f} V")


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    ap.add_argument("--temp", type=float, default=None)
    ap.add_argument("--workdir", default=None)
    ap.add_argument("--swing", action="store_true",
                    help="design run: runs 1 and 2 only, the ring's swing over the rows' range")
    args = ap.parse_args()
    under_signoff = "SIGNOFF_DIR" in os.environ
    wd = Path(os.environ["SIGNOFF_DIR"] if under_signoff else
              (args.workdir or f"{spice.RUNS}/vco/{args.corner}_{args.temp}"))
    hdr = spice.header(args.corner, args.temp)
    cells = spice.cells()
    vdd = spice.vdd(args.corner)

    vctrl, ictl, f, levels, fr = tuning(hdr, cells, vdd, wd)

    # table for the model (0 to vdd, DR-6)
    with open(wd / "vco_table.csv", "w") as fh:
        fh.write("vctrl_v," + ",".join(f"band{b}_hz" for b in BANDS) + "," +
                 ",".join(f"band{b}_ictl_a" for b in BANDS) + "\n")
        for j, v in enumerate(vctrl):
            fh.write(f"{v:.4f}," + ",".join(f"{f[b, j]:.6e}" for b in BANDS) + "," +
                     ",".join(f"{ictl[b, j]:.6e}" for b in BANDS) + "\n")
    np.savetxt(wd / "ring_f_vs_ictl.txt", np.column_stack([levels, fr]), header="ictl_A freq_Hz")
    if args.swing:
        print_swing(wd, vctrl, ictl, f)
        return

    def fat(b, v):
        return float(np.interp(v, vctrl, f[b]))

    out = [f"fmin_ghz = {fat(0, ROW_LO) / 1e9:.4f}", f"fmax_ghz = {fat(15, ROW_HI) / 1e9:.4f}"]
    for b in range(15):
        ov = (fat(b, ROW_HI) / fat(b + 1, ROW_LO) - 1) * 100
        out.append(f"overlap_pct = {ov:.3f}")

    # 3. divider headroom against the ring's top: band 15, vctrl = vdd; ls driven at the smallest
    # swing the ring run measured from band 0 at ROW_LO up to that top, with that level's top (FC-6)
    f_top = float(f[15, -1])
    import div_char
    sw_i, sw_hi, sw = drive_swing(wd, vctrl, ictl)
    f_pass = div_char.max_pass_ghz(hdr, cells, wd / "div", swing=sw, high=sw_hi) * 1e9
    out.append(f"div_headroom_pct = {(f_pass / f_top - 1) * 100:.2f}")

    # 4. the V-to-I pole
    poles = v2i_poles(hdr, cells, vdd, wd / "ac")
    out.append(f"v2i_pole_mhz = {min(poles) / 1e6:.1f}")

    # 5. the V-to-I's copy error (FC-9)
    import v2i_char
    out.append(f"v2i_copy_pct = {v2i_char.copy_error_pct(hdr, cells, vdd, wd / 'copy'):.4f}")

    # 6. supply sensitivity at band 8 and at the band nearest 4.0 GHz, vctrl 0.35 V
    b4 = int(np.argmin([abs(fat(b, SUP_VCTRL) - 4.0e9) for b in BANDS]))
    sup = {b: supply_sens(hdr, cells, vdd, wd / "supply", b) for b in sorted({8, b4})}
    for b in (8, b4):
        out.append(f"supply_sens_pct = {sup[b][0]:.4f}")
    with open(wd / "vco_summary.txt", "w") as fh:
        fh.write(f"ring top {f_top / 1e9:.4f} GHz, ls+div pass {f_pass / 1e9:.4f} GHz, driven at "
                 f"{sw:.4f} V swing from {sw_hi:.4f} V (the ring's smallest, at ictl {sw_i * 1e3:.3f} mA)\n")
        fh.write("v2i pole at vctrl 0.2/0.35/0.5 V: " +
                 " ".join(f"{p / 1e6:.1f}" for p in poles) + " MHz\n")
        for b in sorted(sup):
            sens, fs = sup[b]
            fh.write(f"supply, band {b}, vctrl {SUP_VCTRL} V: f " + " ".join(
                f"{fs[s] / 1e9:.5f} GHz at vdd x{s:.2f}" for s in sorted(fs)) +
                f", sensitivity {sens:.4f} %/% of vdd\n")
        for b in BANDS:
            kv = (fat(b, ROW_HI) - fat(b, ROW_LO)) / (ROW_HI - ROW_LO)
            fh.write(f"band {b}: f(0.2) {fat(b, ROW_LO)/1e9:.4f} f(0.35) {fat(b, 0.35)/1e9:.4f} "
                     f"f(0.5) {fat(b, ROW_HI)/1e9:.4f} GHz, Kvco {kv/1e9:.3f} GHz/V\n")
    print("\n".join(out))


if __name__ == "__main__":
    main()
