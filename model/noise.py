"""Random jitter: the measured noise sources (benches/noise.py) through the loop's transfer functions.

Each mode's sources are measured at that mode's lock point and go through that mode's loop; so are
those of every other band the search may keep (model/loop.py kept_bands), at that band's lock point
through the loop there; the judged figure is the worst point's total (jitter_by_mode). The loop is
the small-signal loop of model/linear.py at the mode after trim: band, lock vctrl, Kvco, Icp as
linear.loop_figures gives them (linear.point_figures at a kept band's lock point), and
    L(s) = Icp/(2 pi) Z(s) 2 pi Kvco/(N s) exp(-s (Tref/2 + t_div)) Hv(s) Hr(s)
with Hv(s) = 1/(1 + s/wv) the V-to-I pole and Hr(s) = (1 - s/wz)/(1 + s/wr) the ring's own response.
Every phase below is the ck phase (rad, at f0 = N fref), one-sided PSD in rad^2/Hz; f the offset.

VCO-side sources, high-passed by 1/(1 + L):
  ring        S_phi = S_dphidt(f) / (2 pi f)^2 |1/(1+L)|^2,
              S_dphidt = the ISF-weighted device noise of the ring (white + slow), rad^2/s^2/Hz
  v2i_dac     S_phi = (K_I/f)^2 S_I(f) |Hr|^2 |1/(1+L)|^2,   S_I the ictl noise of the V-to-I and
  bias_ref    band DAC (or of the bias block's reference mirror into the DAC), K_I = df/dictl
  cp_lf (R)   S_phi = (Kvco/f)^2 4kTR |C1/(s R C1 C2 + C1 + C2)|^2 |Hv Hr|^2 |1/(1+L)|^2
              (the resistor's voltage into vctrl across C2, the pump an open current source)
Reference-side sources, low-passed by L/(1 + L):
  cp_lf (pump)  S_phi = (2 pi N / Icp)^2 S_cp(f) |L/(1+L)|^2, the pump's output current noise at
              lock: S_cp = d^2 S_on(f) + (d - d^2) S_on,fast + (1 - d) S_off(f), d = reset_s fref
              the share of each reference period both sources run (the reset overlap): slow noise
              passes by the gate's dc term d, fast noise by its mean square d; S_on,fast the mean
              of S_on over 1-10 GHz. The bias block's devices in that run go to bias_ref.
  pfd, div    S_phi = (2 pi f0)^2 S_t |L/(1+L)|^2,  S_t = 2 sigma^2 / fref (a white edge-timing
              noise sampled once a reference period), sigma^2 = stages x sigma_stage^2 (pfd: both
              its inputs' paths)
Direct:
  buf         S_phi = (2 pi f0)^2 2 sigma^2 / f0
Jitter over 1-250 MHz:  sigma_t = sqrt( integral S_phi df ) / (2 pi f0);  the total is the RSS.
The kit's model cards carry no flicker-noise parameters: the devices' slow noise (in the ring's slow
part, the V-to-I, the bias and the pump) is the BSIM-CMG model's default flicker noise.
"""
from __future__ import annotations

import math

import numpy as np

from model import linear
from model.loop import lock_vctrl, search_band
from model.params import load

K_B = 1.380649e-23
BAND = (1e6, 250e6)
SOURCES = ["ring", "v2i_dac", "bias_ref", "cp_lf", "pfd", "div", "buf"]
LABELS = {"ring": "ring", "v2i_dac": "V-to-I and band DAC (with its filter)",
          "bias_ref": "bias and reference mirror", "cp_lf": "pump and filter",
          "pfd": "PFD", "div": "divider (with ls)", "buf": "buffer (with ls)"}
# the architecture's jitter budget, random jitter 1-250 MHz at tt (ps)
BUDGET = [("ring", ("ring",), 2.0), ("v2i, DAC and reference mirror", ("v2i_dac", "bias_ref"), 2.0),
          ("cp + lf", ("cp_lf",), 0.8), ("pfd + div + buf", ("pfd", "div", "buf"), 0.8)]
BUDGET_RSS = 3.1


def integrate(f, s, band=BAND, n=4000):
    """integral of S over the band: S interpolated log-log on f (S > 0), trapezoids on a log grid."""
    f = np.asarray(f, float)
    s = np.asarray(s, float)
    g = np.geomspace(band[0], band[1], n)
    y = np.exp(np.interp(np.log(g), np.log(f), np.log(np.clip(s, 1e-300, None))))
    return float(np.trapezoid(y, g))


def rms_ps(f, s_phi, f0, band=BAND):
    """rms jitter (ps) of a ck phase PSD over the band."""
    return math.sqrt(integrate(f, s_phi, band)) / (2 * math.pi * f0) * 1e12


def loop_at(params, n=8, band=None):
    """The loop's figures at mode n (model/linear.py) and the transfers as functions of s: at the
    lock point of the search band, or of `band` (one the search may keep: its trim code, vctrl
    where it gives N fref, the table's slope there and the charge slope at that code and vctrl)."""
    p = load(params)
    if band is None or band == search_band(p, n):
        fig = [x for x in linear.loop_figures(p) if x["mode"] == n][0]
    else:
        p.require_slope("the small-signal loop")
        v = lock_vctrl(p, band, n)
        if v is None:
            raise ValueError(f"mode /{n}: band {band} does not reach {n * p.fref_hz / 1e9:.3f} GHz "
                             f"in its table")
        fig = linear.point_figures(p, n, band, p.trim_code(band), v, p.kvco(band, v))
    wv = 2 * math.pi * p.v2i_pole_hz
    wr = None if p.ring_pole_hz is None else 2 * math.pi * p.ring_pole_hz
    wz = None if p.ring_zero_hz is None else 2 * math.pi * p.ring_zero_hz

    def L(s):
        return linear.open_loop(s, fig["icp_a"], fig["kvco_hz_per_v"], n, p.r_ohm, p.c1_f, p.c2_f,
                                1 / p.fref_hz, p.div_delay_s, p.v2i_pole_hz,
                                math.inf if p.ring_pole_hz is None else p.ring_pole_hz,
                                math.inf if p.ring_zero_hz is None else p.ring_zero_hz)

    def Hv(s):
        return 1 / (1 + s / wv)

    def Hr(s):
        return 1.0 if wr is None else (1 - s / wz) / (1 + s / wr)

    return p, fig, L, Hv, Hr


def high_pass(L):
    """|1/(1+L)|^2, the VCO-side transfer."""
    return np.abs(1 / (1 + L)) ** 2


def low_pass(L):
    """|L/(1+L)|^2, the reference-side transfer (times N for phase at the PFD input)."""
    return np.abs(L / (1 + L)) ** 2


def phase_psd(params, src):
    """Each source's ck phase PSD (rad^2/Hz) on the sources' frequency grid; also the loop."""
    p, fig, L, Hv, Hr = loop_at(params, src.get("mode", 8), src.get("band"))
    n = fig["mode"]
    f = np.asarray(src["f_hz"], float)
    s = 2j * math.pi * f
    Lf = L(s)
    hp, lp = high_pass(Lf), low_pass(Lf)
    f0 = n * p.fref_hz
    kv, icp = fig["kvco_hz_per_v"], fig["icp_a"]
    ki = src["kict_hz_per_a"]
    hr2 = np.abs(Hr(s)) ** 2
    out = {}
    out["ring"] = (np.asarray(src["ring_dphidt_white"]) + np.asarray(src["ring_dphidt_slow"])) \
        / (2 * math.pi * f) ** 2 * hp
    ict = {k: np.asarray(v) for k, v in src["ictl_psd"].items()}
    vco_i = (ki / f) ** 2 * hr2 * hp
    out["v2i_dac"] = vco_i * ict["v2i_dac"]
    out["bias_ref"] = vco_i * ict["bias_ref"]
    # pump at lock
    d = src["pump_reset_s"] * src["fref_hz"]
    fast = (f >= 1e9) & (f <= 1e10)
    cp_ref = (2 * math.pi * n / icp) ** 2 * lp
    for key in ("cp_lf", "bias_ref"):
        on = np.asarray(src["pump_on_psd"][key])
        off = np.asarray(src["pump_off_psd"][key])
        s_cp = d ** 2 * on + (d - d ** 2) * float(np.mean(on[fast])) + (1 - d) * off
        out[key] = out.get(key, 0) + cp_ref * s_cp
    # the filter's resistor
    T = src.get("temp", 25.0) + 273.15
    r, c1, c2 = p.r_ohm, p.c1_f, p.c2_f
    h_r = c1 / (s * r * c1 * c2 + c1 + c2)
    out["cp_lf"] = out["cp_lf"] + (kv / f) ** 2 * 4 * K_B * T * r * np.abs(h_r * Hv(s) * Hr(s)) ** 2 * hp
    # edges
    st = src["stage"]["sigma_s"] ** 2
    stages = src["stages"]
    w0 = (2 * math.pi * f0) ** 2
    out["pfd"] = w0 * 2 * (2 * stages["pfd"] * st) / p.fref_hz * lp
    out["div"] = w0 * 2 * (stages["div"] * st) / p.fref_hz * lp
    out["buf"] = w0 * 2 * (stages["buf"] * st) / f0 * np.ones_like(f)
    return dict(f=f, f0=f0, fig=fig, psd=out, L=Lf)


def jitter(params, src):
    """Each source's rms jitter over 1-250 MHz (ps), the RSS total, and each source's share of the
    total's variance."""
    r = phase_psd(params, src)
    ps = {k: rms_ps(r["f"], r["psd"][k], r["f0"]) for k in SOURCES}
    tot = math.sqrt(sum(v ** 2 for v in ps.values()))
    r.update(ps=ps, total_ps=tot, share={k: (v / tot) ** 2 for k, v in ps.items()},
             corner=src.get("corner", ""), src=src)
    return r


def label(key) -> str:
    """A point's name in the log: 'mode /N' at the mode's search band, 'mode /N band B (kept within
    a count)' at another band the search may keep."""
    return f"mode /{key}" if isinstance(key, int) else f"mode /{key[0]} band {key[1]} (kept within a count)"


def jitter_by_mode(params, srcs: dict):
    """jitter() of each point's sources: {mode: sources} at each mode's search band, and
    {(mode, band): sources} at any other band the search may keep; returns ({key: result}, the
    worst key), the search bands first."""
    if not srcs:
        raise ValueError("noise: no mode's sources")
    res = {}
    for k in sorted(srcs, key=lambda k: (not isinstance(k, int), k)):
        src = srcs[k]
        n, b = (k, None) if isinstance(k, int) else k
        if int(src.get("mode", -1)) != n:
            raise ValueError(f"noise: the sources filed under mode /{n} are of mode /{src.get('mode')}")
        if b is not None and int(src.get("band", -1)) != b:
            raise ValueError(f"noise: the sources filed under mode /{n} band {b} are of band "
                             f"{src.get('band')}")
        res[k] = jitter(params, src)
        if b is not None and res[k]["fig"]["band"] == search_band(load(params), n):
            raise ValueError(f"noise: band {b} filed as kept is mode /{n}'s search band")
        res[k]["label"] = label(k)
    return res, max(res, key=lambda k: res[k]["total_ps"])


def summary(res, worst) -> list[str]:
    """One line a point (total and the largest sources' shares), and the judged point."""
    out = []
    for k, r in res.items():
        top = sorted(SOURCES, key=lambda s: -r["share"][s])[:3]
        out.append(f"random jitter of {label(k)}: {r['total_ps']:.4f} ps rms (band {r['fig']['band']}, "
                   f"vctrl {r['fig']['vctrl']:.4f} V, fc {r['fig']['bw_hz'] / 1e6:.2f} MHz); "
                   + ", ".join(f"{LABELS[s]} {100 * r['share'][s]:.1f} %" for s in top))
    modes = [k for k in res if isinstance(k, int)]
    kept = [k for k in res if not isinstance(k, int)]
    out.append(f"random jitter judged at {label(worst)}, the worst of modes "
               f"{', '.join(f'/{n}' for n in modes)}"
               + (f" and the kept bands {', '.join(f'/{n} band {b}' for n, b in kept)}" if kept else "")
               + f": {res[worst]['total_ps']:.4f} ps")
    return out


def report(res) -> list[str]:
    """Information lines: the loop, each source, the budget lines."""
    fig, src = res["fig"], res["src"]
    out = [f"random jitter at {res.get('label', 'mode /' + str(fig['mode']))} (band {fig['band']}, "
           f"vctrl {fig['vctrl']:.4f} V, "
           f"fc {fig['bw_hz'] / 1e6:.2f} MHz), ring at {src['f_ring_hz'] / 1e9:.4f} GHz on ictl "
           f"{src['ictl_a'] * 1e3:.4f} mA, df/dictl {src['kict_hz_per_a'] / 1e12:.3f} GHz/mA, "
           f"integrated {BAND[0] / 1e6:g}-{BAND[1] / 1e6:g} MHz; cells md5 {src.get('cells_md5', '?')}"]
    m = res.get("label", f"mode /{fig['mode']}")
    for k in SOURCES:
        out.append(f"random jitter by source, {m}, {LABELS[k]}: {res['ps'][k]:.3f} ps rms, "
                   f"{100 * res['share'][k]:.1f} % of the total's variance")
    for name, keys, lim in BUDGET:
        v = math.sqrt(sum(res["ps"][k] ** 2 for k in keys))
        out.append(f"jitter budget line, {m}, {name}: {v:.3f} ps against {lim} ps "
                   f"({'within' if v <= lim else 'over'})")
    out.append(f"jitter budget RSS, {m}: {res['total_ps']:.3f} ps against {BUDGET_RSS} ps "
               f"({'within' if res['total_ps'] <= BUDGET_RSS else 'over'})")
    lin = src["isf"]["linearity"]
    if lin:
        base = lin[0]["dphi"]
        sizes = ", ".join(f"{x['scale']:g}" for x in lin)
        ratios = ", ".join(f"{x['dphi'] / base / (x['scale'] / lin[0]['scale']):.3f}" for x in lin[1:])
        frac = 100 * src["isf"]["q_kick_c"] / src["isf"]["q_max_c"]
        out.append(f"ISF linearity: kicks on n1 at phase {lin[0]['x']:.3f}, {sizes} times {frac:.0f} % "
                   f"of q_max; shift per unit of kick against the first: {ratios}")
    parts = []
    for node in ("n1", "p1", "n2", "p2", "outn", "outp"):
        g = np.array([k["dphi"] / (k["q"] / src["isf"]["q_max_c"]) for k in src["isf"]["kicks"]
                      if k["node"] == node])
        if len(g):
            parts.append(f"{node} {np.sqrt(np.mean(g ** 2)):.3f}/{np.mean(g):+.3f}")
    out.append(f"ISF by node, rms/mean over {len(g)} kicks (Gamma, q_max "
               f"{src['isf']['q_max_c'] * 1e15:.1f} fC): " + ", ".join(parts))
    out.append("ISF drift check (empty slots, shift in ps): " +
               ", ".join(f"{x * 1e12:.4f}" for x in src["isf"]["drift_s"]))
    top = ", ".join(f"{n} {w:.3g}/{sl:.3g}" for n, w, sl in src["ring_top_devices"][:6])
    out.append(f"ring devices, S_dphidt white / slow at 1 MHz (rad^2/s^2/Hz): {top}")
    return out


def plot(res, path, title):
    """Phase noise L(f) = S_phi/2 by source and total (dBc/Hz), the integration band shaded."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    f = res["f"]
    m = (f >= 1e5) & (f <= 1e9)
    fig, ax = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    tot = sum(res["psd"].values())
    for k in SOURCES:
        ax.semilogx(f[m], 10 * np.log10(res["psd"][k][m] / 2), lw=1.2,
                    label=f"{LABELS[k]}: {res['ps'][k]:.2f} ps")
    ax.semilogx(f[m], 10 * np.log10(tot[m] / 2), "k", lw=2, label=f"total: {res['total_ps']:.2f} ps")
    ax.axvspan(*BAND, color="0.92", zorder=0)
    ax.set_xlabel(f"offset from {res['f0'] / 1e9:g} GHz (Hz)")
    ax.set_ylabel("L(f) (dBc/Hz)")
    ax.set_ylim(max(-200, 10 * np.log10(tot[m].min() / 2) - 60), 10 * np.log10(tot[m].max() / 2) + 10)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=6.5, loc="lower left")
    ax.set_title(title, fontsize=7, wrap=True)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
