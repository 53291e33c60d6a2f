"""Random-jitter sources at one corner: the ring's impulse sensitivity and the blocks' device noise.

Everything here is measured on the transistor blocks at the corner (spice.header(), spice.cells();
under signoff $SIGNOFF_HEADER and $SIGNOFF_NETLIST), at the lock point of each mode (/6, /7, /8):
the band the search ends on, vctrl where that band gives N fref and the band's trim code, all from
the parameter file the model bench has just measured. The ring's white frequency noise scales with
its control current, so each mode reads its own figure; steps 1-5 run at each mode's lock point,
step 6 (which does not depend on the mode) once. The search may keep another band within one count
of its long window (model/loop.py kept_bands, DR-2): steps 1-5 run at that band's lock point too
(vctrl where it gives N fref, its trim code), after the modes' search bands. model/noise.py takes
each point's sources through that mode's loop at that point, and the worst point is judged. The
kit's model cards carry no noise parameters:
every device's noise, flicker included, is the BSIM-CMG model's default.

1. Lock point: bias + v2i + ring at the band and vctrl, one operating point: ictl (read through a
   0 V source at the ring's input); a DC sweep of vctrl by +-5 mV gives dictl/dvctrl, and
   K_I = df/dictl = Kvco / (dictl/dvctrl), with Kvco the slope of the parameter file's table (the
   loop's own), refers the ictl noise to frequency. Every operating point of this deck starts by
   .nodeset on every circuit node from a DC sweep of the same circuit that walks vctrl down to the
   lock point from near vdd (v2i_sweep_deck; solved afresh, a point near the lock failed at ff with
   the wires doubled: see the design notes).
2. V-to-I, band DAC with its filter (DR-8), bias and reference mirror: `.noise` of the same deck,
   output the current through that 0 V source (a noiseless current-controlled voltage source of
   1 ohm turns it into a node voltage); each device's spectrum is booked to its block (xv2i: V-to-I
   and DAC, xbias and the pump's stand-in diode: bias and reference mirror); the ring's devices are
   left out here (they are the ring's source, step 4).
3. Impulse sensitivity of the ring: the ring (flattened, so its nodes can be kicked) with an ideal
   ictl at the lock point and ls as its load, wired as in benches/vco.py; a pre-run gives the period
   and the phase origin, then one transient of KICKS_PER_NODE charge kicks (triangles KICK_WIDTH
   wide, KICK_FRAC of q_max each) on each of n1 p1 n2 p2 outn outp at phases spread over the cycle,
   a kick every KICK_SPACING cycles. The phase of outp - outn is read from its zero crossings (both
   edges) in the kick-free stretch after each kick (from KICK_SETTLE cycles after it to the next),
   against the period read over REF_CYCLES before the first kick; a kick's phase shift is the
   difference of the stretches around it. Gamma_k(x) = dphi / dq (rad/C), x the kick's phase after
   the rising zero crossing of outp - outn (0..1). Two empty slots at the end check the phase
   reading's drift: over DRIFT_MAX the ring is not steady and the bench fails. A second, short run
   (the same start) of three kicks of LIN_SCALES times the size on n1 at the phase of its largest
   |Gamma| (the ISF's peak, where it is flat) checks that the shift is linear in the charge.
   q_max = C_NODE_EST x the swing sizes the kicks and normalises Gamma for the log only: the noise
   uses dphi/dq, which does not depend on it. Time step: T / STEPS_PER_CYCLE.
   Check (design run, tt, the first ring): a 2 uA DC current into n1 moved the ring by 2.256 MHz,
   the kicks' ISF dc term predicts 2.230 MHz (into outp: 2.019 against 2.223).
4. Ring device noise: at N_SNAP phases of one cycle of the unkicked ring (the pre-run), each of the
   six nodes is held by a DC source at its voltage then (ls left out: it only loads the held nodes;
   the inner nodes start from the pre-run's voltages); `.noise` with the output
       v(nout) = sum_k Gamma_k(x_j) i(vh_k)
   (the node currents weighted by the node ISFs at that phase, interpolated on the kicks: rad/s
   per A) gives each device's contribution P_dj(f) = g_dj^2 S_d(f, x_j) to d(phi)/dt; the sign of
   g_dj from AC runs (1 MHz) of a unit current into each inner node of the ring (g = T(drain) -
   T(source), T = Gamma_k on a held node, 0 on a rail). The white part (the level at F_WHITE) goes
   through the mean square over the cycle, the slow part (flicker, and every slow bias line such as
   the replica loop's vbp) through the dc term of the effective ISF (Hajimiri and Lee):
       S_dphidt(f) = sum_d [ mean_j P_dj(F_WHITE) + ( mean_j sign(g_dj) sqrt(P_dj(f) - P_dj(F_WHITE)) )^2 ]
   Check (design run, tt, the first ring): a 40 nA step into vref moved the ring by df/dvref =
   19.4 GHz/V; with the divider's 4kT (43k || 57k) that predicts 6.0e6 rad^2/s^2/Hz, and this step
   gives rr1 + rr2 7.0e6 at 1 MHz.
5. Pump and filter: bias + cp with the output held at the lock vctrl, UP and DN both on (the reset
   overlap at lock) and both off, `.noise` of the output current: the pump's devices on its side,
   the bias block's (the pump mirror's reference) on the bias side. model/noise.py weights them by
   the overlap's duty. The filter's resistor: 4 k T R at the corner's temperature (model/noise.py).
6. PFD, divider and buffer: an estimate, not a simulation of those blocks' edges: the per-stage
   edge jitter of one kit gate stage (stage_jitter(): the buffer's first inverter in its place)
   times the number of gate stages an edge passes (STAGES).

Run times: docs/design-notes.md (random-jitter bench).

    python3 benches/noise.py --corner tt [--workdir D] [--params FILE] [--modes 6 7 8] [--no-kept]
        [--plot PNG]
    python3 benches/noise.py --corner tt --params RUN/params.json \
        --sources RUN/noise/mode6/noise_sources.json RUN/noise/mode7/noise_sources.json \
        RUN/noise/mode8/noise_sources.json --plot docs/phase-noise.png --run "..."
        (the figure of the worst point among the files given, from a model bench's run, no
        simulation; a kept band's file is RUN/noise/mode<N>_band<B>/noise_sources.json)

writes mode<N>/noise_sources.json (and mode<N>_band<B>/ for each other kept band) in the work
folder (default build/runs/noise-<corner> in the clone; the model's input) and prints information
lines.
"""
from __future__ import annotations

import argparse
import json
import math
import os
import sys
import time
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))
import measure as edges  # noqa: E402
import spice  # noqa: E402

MODES = (6, 7, 8)              # every mode: each has its own lock point (band, vctrl, trim code)
RING_NODES = ["n1", "p1", "n2", "p2", "outn", "outp"]
KICKS_PER_NODE = 20
KICK_SPACING = 3               # cycles from one kick to the next
KICK_SETTLE = 1.5              # cycles after a kick before its phase is read
KICK_FRAC = 0.02               # kick charge as a share of q_max = C_node x swing
C_NODE_EST = 160e-15           # F: a nominal node capacitance (the first ring: about 60 fF of
                               # devices and 100 fF ideal) that sizes the kicks; not measured: the
                               # linearity check shows whether the kicks are small enough
LIN_SCALES = (0.5, 1.0, 2.0)   # the linearity check's kick sizes (times KICK_FRAC), on n1 at its
                               # ISF's peak
KICK_WIDTH = 2e-12             # s: each kick a triangle this wide
STEPS_PER_CYCLE = 100          # 2.5 ps at 4 GHz; each kick's PWL corners are still breakpoints,
                               # so its charge goes in whole. Against 200 (design runs of the model
                               # bench on one frozen netlist, 21 Dec; ff: the noise part alone on
                               # that run's parameter file): rj_ps 3.1205 / 3.1188 at tt, 3.5142 /
                               # 3.5086 at ss, 3.6942 / 3.6929 at ff; drift check and linearity
                               # within 0.002 ps and 0.005; the ring's own f 0.03-0.05 % lower;
                               # the noise part 104 / 176 s at tt. At 150: rj_ps 3.1188 at tt. A
                               # kick spacing of 2.5 cycles (a read window of one cycle) moved
                               # each node's ISF mean by 0.03-0.05 and is not used
WARMUP = 6e-9                  # s: start-up of the ring and its bias before the first read
REF_CYCLES = 8                 # cycles read for the period before the first kick
DRIFT_MAX = 0.1e-12            # s: the most an empty slot may read (design runs: 0.005-0.024 ps,
                               # against shifts of about 1 ps)
N_SNAP = 24                    # bias points over a cycle for the ring's .noise
F_WHITE = 1e10                 # Hz: the white level of the snapshot spectra (the stages' devices
                               # are flat from 100 MHz up; the replica loop's vbp noise still falls
                               # at 2 GHz, where 25 % of the level was slow noise at tt)
NOISE_F = (1e5, 1e10, 10)      # .noise sweep: from, to, points a decade


def info(text):
    print(text.replace(" = ", ": "), flush=True)


# ---------------------------------------------------------------- netlist helpers

def subckt_body(cells: str, name: str) -> tuple[list[str], list[str]]:
    """(ports, body lines) of subcircuit `name` in the cell text."""
    ports, body, inside = None, [], False
    for line in cells.splitlines():
        w = line.split()
        if w and w[0].lower() == ".subckt" and w[1].lower() == name:
            ports, inside = [x for x in w[2:] if "=" not in x], True
            continue
        if inside:
            if w and w[0].lower().startswith(".ends"):
                return ports, body
            body.append(line)
    raise RuntimeError(f"noise: subcircuit {name} not found in the cells")


def flat_ring(cells: str) -> tuple[str, list[dict]]:
    """The ring's body at the top level (its ports are top-level nets of the same names), and its
    devices (name, drain, source) read from the N lines. Fails when a ring node is missing."""
    ports, body = subckt_body(cells, "ring")
    if ports != ["ictl", "outp", "outn", "vdd", "vss"]:
        raise RuntimeError(f"noise: ring ports changed: {ports}")
    nets, devs = set(), []
    for line in body:
        w = line.split("$")[0].split()
        if not w or w[0].startswith("*"):
            continue
        if w[0][0].lower() in "nrc":
            nets.update(w[1:3] if w[0][0].lower() in "rc" else w[1:5])
        if w[0][0].lower() == "n":
            devs.append(dict(name=w[0].lower(), d=w[1], g=w[2], s=w[3]))
    missing = [n for n in RING_NODES if n not in nets]
    if missing:
        raise RuntimeError(f"noise: ring nodes {missing} not in the ring subcircuit")
    text = "* ring, flattened (benches/noise.py)\n" + "\n".join(body) + "\n"
    return text, devs


# ---------------------------------------------------------------- 1, 2: lock point, V-to-I noise

def band_bits(b):
    return [(b >> i) & 1 for i in range(4)]


def lock_point(params: dict, mode: int, band: int | None = None):
    """(band, vctrl, f_target, trim code) of a mode as the logic leaves the loop (model.loop): on
    the search band, or on `band`, another band the search may keep (model.loop.kept_bands)."""
    from model.loop import lock_vctrl, search_band
    from model.params import DEFAULT_CODE, load
    P = load(params)
    band = search_band(P, mode) if band is None else band
    v = lock_vctrl(P, band, mode)
    if v is None:
        raise RuntimeError(f"noise: band {band} does not reach {mode} fref")
    code = P.trim_code(band) if P.trim_table is not None else DEFAULT_CODE
    return band, v, mode * P.fref_hz, code


def nfreq():
    a, b, n = NOISE_F
    return f"dec {n} {a:g} {b:g}"


V2I_STEP = 0.005               # V: the +-5 mV of dictl/dvctrl, and the step of the sweep that
                               # reaches the lock point from near vdd (v2i_sweep_deck)
V2I_OP_MATCH = 1e-5            # the V-to-I deck's op against the sweep's point, relative: the
                               # deck's reltol (design runs: 3e-9 to 6e-7)


def v2i_circuit(hdr, cells, vdd, band, vctrl, code=8):
    bits = band_bits(band)
    return [
        hdr, cells,
        f"vsup vdd 0 {vdd}", "vvss vss 0 0",
        "iiref vdd iref 10u", f"ven bias_en 0 {vdd}",
        *[f"vi{i} icp{i} 0 {vdd if x else 0}" for i, x in enumerate(band_bits(code))],   # trim code
        "vsettle settle 0 0",
        "xbias iref bias_en icp0 icp1 icp2 icp3 ncp ndac vmid vdd vss bias",
        "npcp ncp ncp vdd vdd pmos_lvt l=40n nfin=8 m=2",   # the pump's diode stands in (as vco.py)
        f"vctl vctrl 0 dc {vctrl:.6f} ac 1",
        *[f"vb{i} b{i} 0 {vdd if x else 0}" for i, x in enumerate(bits)],
        "xv2i vctrl b0 b1 b2 b3 ndac settle ictl vdd vss v2i",
        "vmeas ictl ictl_r 0",
        "xring ictl_r outp outn vdd vss ring",
        "hout nout 0 vmeas 1",                              # 1 V per A, noiseless
        ".options reltol=1e-5 abstol=1e-12 rshunt=1e9"]


def v2i_sweep_deck(hdr, cells, vdd, band, vctrl, code=8):
    """The V-to-I deck's circuit with vctrl swept down in V2I_STEP steps from the top of the grid
    vctrl + k V2I_STEP (<= vdd) to vctrl - V2I_STEP; every node at every point to v2i_sweep.raw.
    Why: whether a fresh solve of this circuit converges near the lock turned on millivolts of
    vctrl and on the analysis (ff, the lock of the wires doubled: an op at vctrl - 5 mV converged,
    the DC sweep's first point there failed, "trouble with node iref", with the wires at x1 as well;
    see the design notes); from near vdd it converged at every corner tried, as benches/vco.py's DC
    sweeps do, and each point after it starts from the one before."""
    lo = vctrl - V2I_STEP
    top = lo + math.floor((vdd - lo) / V2I_STEP + 1e-9) * V2I_STEP
    return "\n".join([
        "petring noise bench: bias + v2i + ring, vctrl swept to the lock point from near vdd",
        *v2i_circuit(hdr, cells, vdd, band, vctrl, code),
        ".control", f"dc vctl {top:.6f} {lo:.6f} -{V2I_STEP}",
        "set filetype=ascii", "write v2i_sweep.raw", ".endc", ".end"]) + "\n"


def sweep_nodesets(raw: Path, points) -> list[tuple[str, dict[str, float]]]:
    """For each sweep value in points: .nodeset lines on every circuit node (no device-internal
    node) at the DC sweep's point there, and every vector's value at that point (benches/pump_loop.py
    starts its AC runs from them too)."""
    vec = read_raw(raw)
    sweep = next((vec[n] for n in vec if n.lower() in ("v(v-sweep)", "v-sweep")), None)
    if sweep is None:
        raise RuntimeError(f"{raw}: no sweep vector")
    out = []
    for v in points:
        j = int(np.argmin(np.abs(sweep - v)))
        if abs(sweep[j] - v) > 1e-6:
            raise RuntimeError(f"{raw}: the DC sweep has no point at {v:.6f} V")
        sets = [f"{n}={vec[n][j]:.9g}" for n in vec
                if n.startswith("v(") and "#" not in n and not n.startswith("v(n.")
                and n.lower() != "v(v-sweep)"]
        if len(sets) < 50:
            raise RuntimeError(f"{raw}: only {len(sets)} nodes read at {v:.6f} V")
        out.append(("".join(".nodeset " + " ".join(sets[i:i + 8]) + "\n"
                            for i in range(0, len(sets), 8)), {n: float(vec[n][j]) for n in vec}))
    return out


def v2i_deck(hdr, cells, vdd, band, vctrl, nodeset="", code=8):
    """The ictl noise deck: op (ictl), .noise, and a DC sweep over vctrl +- V2I_STEP (dictl/dvctrl);
    nodeset: .nodeset lines from v2i_sweep_deck's point at vctrl, where every one of the deck's
    operating points (the op's, the .noise run's, the DC sweep's first) starts."""
    return "\n".join([
        "petring noise bench: ictl noise of bias + v2i into the ring",
        *v2i_circuit(hdr, cells, vdd, band, vctrl, code), nodeset.rstrip(),
        ".control",
        "op", "let ictl_a = i(vmeas)", "print ictl_a",
        f"noise v(nout) vctl {nfreq()} 1",
        "setplot noise1", "set filetype=ascii", "write v2i_noise.raw", "setplot const",
        f"dc vctl {vctrl - V2I_STEP:.6f} {vctrl + V2I_STEP:.6f} {V2I_STEP}",
        f"let gi_a_per_v = (abs(i(vmeas)[2]) - abs(i(vmeas)[0])) / {2 * V2I_STEP}",
        "print gi_a_per_v",
        ".endc", ".end"]) + "\n"


GEN_SUFFIX = ("_1overf", "_corl", "_id", "_igb", "_igbd", "_igbs", "_igd", "_igs", "_rd", "_rs",
              "_rg", "_thermal")


def read_raw(path: Path) -> dict[str, np.ndarray]:
    """Vectors of an ngspice ascii raw file (one plot), real values."""
    lines = Path(path).read_text().splitlines()
    nvar = npts = None
    names, i = [], 0
    while i < len(lines):
        l = lines[i]
        if l.startswith("No. Variables:"):
            nvar = int(l.split(":")[1])
        elif l.startswith("No. Points:"):
            npts = int(l.split(":")[1])
        elif l.startswith("Variables:"):
            for k in range(nvar):
                names.append(lines[i + 1 + k].split()[1])
            i += nvar
        elif l.startswith("Values:"):
            vals = " ".join(lines[i + 1:]).split()
            break
        i += 1
    else:
        raise RuntimeError(f"noise: {path} holds no values")
    # each point: index, then nvar values
    a = np.array(vals, float).reshape(npts, nvar + 1)[:, 1:]
    return {n: a[:, k] for k, n in enumerate(names)}


def device_psd(path: Path) -> tuple[np.ndarray, dict[str, np.ndarray]]:
    """Frequency grid and each device's output PSD (V^2/Hz; ngspice writes densities in V/sqrt(Hz)),
    keys the device names as ngspice spells them (n.xv2i.nmbase, r.xv2i.rf, nm1 ...), and the total
    under "total"."""
    v = read_raw(path)
    f = v["frequency"]
    out = {"total": v["onoise_spectrum"] ** 2}
    for n, y in v.items():
        if n.startswith("onoise_") and n != "onoise_spectrum" and not n.endswith(GEN_SUFFIX):
            out[n[len("onoise_"):].lower()] = y ** 2
    return f, out


def block_of(dev: str) -> str:
    """The block a device of a flattened name belongs to (its instance path), '' at the top."""
    parts = dev.split(".")
    return parts[1] if len(parts) > 2 else ""


def ictl_noise(hdr, cells, vdd, band, vctrl, wd: Path, code=8):
    """Step 2: (ictl A, dictl/dvctrl A/V, f Hz, {'v2i_dac': PSD A^2/Hz, 'bias_ref': PSD, 'ring':
    PSD (left out)}) at the lock point (band, vctrl, the band's trim code on the bias block)."""
    spice.run(v2i_sweep_deck(hdr, cells, vdd, band, vctrl, code), wd, "v2i_sweep")
    [(nodeset, at)] = sweep_nodesets(wd / "v2i_sweep.raw", [vctrl])
    i_sweep = at["i(vmeas)"]
    log = spice.run(v2i_deck(hdr, cells, vdd, band, vctrl, nodeset, code), wd, "v2i")
    figs = spice.figures(log)
    ictl, gi = abs(figs["ictl_a"]), figs["gi_a_per_v"]
    # the op must be the sweep's point, not another solution reached from its .nodeset
    if abs(ictl - abs(i_sweep)) > V2I_OP_MATCH * ictl:
        raise RuntimeError(f"noise: the V-to-I deck's op (ictl {ictl * 1e3:.6f} mA) is not the "
                           f"sweep's point ({abs(i_sweep) * 1e3:.6f} mA)")
    f, psd = device_psd(wd / "v2i_noise.raw")
    by = {"v2i_dac": np.zeros_like(f), "bias_ref": np.zeros_like(f), "ring": np.zeros_like(f)}
    for dev, y in psd.items():
        b = block_of(dev)
        if dev == "total":
            continue
        if b == "xv2i":
            by["v2i_dac"] += y
        elif b == "xbias" or dev == "npcp":
            by["bias_ref"] += y
        elif b == "xring":
            by["ring"] += y
        else:
            raise RuntimeError(f"noise: device {dev} of the V-to-I deck belongs to no source")
    return ictl, gi, f, by


# ---------------------------------------------------------------- 3: impulse sensitivity

def ring_top(hdr, cells, vdd, ictl, flat, extra=(), ictl_src=None, load=True):
    """The flattened ring with an ideal control current and ls as its load (as benches/vco.py);
    load=False leaves ls out (the held bias points: ls only loads outp and outn, which are held
    there, and its cross-coupled stages cost every operating point a gmin stepping)."""
    return "\n".join([
        hdr, spice.replace_subckts(cells, {}), flat,
        f"vsup vdd 0 {vdd}", "vvss vss 0 0",
        ictl_src or f"iictl vdd ictl dc {ictl:.6e}",
        *(["xls outp outn ck vdd vss ls",
           "cck ck 0 3f"] if load else []),      # the divider's and buffer's inputs and their wire
        "cwp outp 0 {wire_block*wire_ring}", "cwn outn 0 {wire_block*wire_ring}",
        "cwi ictl 0 {wire_block*wire_ring}",
        *extra])


def tri(t0, q, width=KICK_WIDTH):
    """PWL points of a triangular current pulse of charge q starting at t0."""
    a = 2 * q / width
    return [(t0, 0.0), (t0 + width / 2, a), (t0 + width, 0.0)]


def pwl(points):
    pts = sorted(points)
    return "pwl(" + " ".join(f"{t:.6e} {v:.6e}" for t, v in pts) + ")"


def free_deck(hdr, cells, vdd, ictl, flat, t_end, tstep):
    """Pre-run: the ring alone from start-up, for the period, the swing and the snapshots (its six
    nodes, then its inner nodes, the snapshots' starting point)."""
    vecs = " ".join(f"v({n})" for n in RING_NODES + inner_nodes(ring_devices(flat)))
    return "\n".join([
        "petring noise bench: free-running ring", ring_top(hdr, cells, vdd, ictl, flat, [
            "ikick0 0 outp pulse(0 20u 10p 5p 5p 20p 1)"]),
        # klu: ngspice's KLU solver, as benches/vco.py's ring decks (transients only; rj_ps read
        # the same at ss and 0.0001 ps lower at tt with it, design runs of the model bench)
        ".options klu method=trap reltol=1e-4 abstol=1e-10 rshunt=1e9",
        ".control", f"tran {tstep:.4e} {t_end:.4e} 0 {tstep:.4e}",
        f"wrdata free.txt v(outp)-v(outn) {vecs}", ".endc", ".end"]) + "\n"


def zero_crossings(t, vd):
    """Both zero crossings of outp - outn: (rising times, falling times)."""
    return edges.crossings(t, vd, 0.0, True), edges.crossings(t, vd, 0.0, False)


def phase_fit(rise, fall, T, t_ref):
    """Mean offset (s) of the crossings in the window from the grid t_ref + m T (rising) and
    t_ref + (m + 1/2) T (falling); each crossing's residual is taken to the nearest grid point."""
    r = np.concatenate([rise - t_ref, fall - t_ref - T / 2])
    res = r - np.round(r / T) * T
    return float(np.mean(res)), len(r)


def free_run(hdr, cells, vdd, ictl, flat, wd: Path, tstep, f_target=4e9):
    """The pre-run: (T, t_rise0 a rising crossing late in the run, swing, waveform arrays). It
    reads REF_CYCLES + 2 cycles of 0.3 ns or of 1.2 / f_target, the longer (3 GHz at /6)."""
    t_end = WARMUP + (REF_CYCLES + 2) * max(0.3e-9, 1.2 / f_target)
    spice.run(free_deck(hdr, cells, vdd, ictl, flat, t_end, tstep), wd, "free")
    d = np.loadtxt(wd / "free.txt")
    t, vd = d[:, 0], d[:, 1]
    nodes = {n: d[:, 3 + 2 * k] for k, n in enumerate(RING_NODES + inner_nodes(ring_devices(flat)))}
    rise, fall = zero_crossings(t, vd)
    rise, fall = rise[rise > WARMUP], fall[fall > WARMUP]
    if len(rise) < REF_CYCLES:
        raise RuntimeError(f"noise: the ring does not oscillate at ictl {ictl * 1e3:.3f} mA "
                           f"({len(rise)} rising crossings after {WARMUP * 1e9:.0f} ns)")
    T = float(np.polyfit(np.arange(len(rise)), rise, 1)[0])
    m = t > WARMUP
    swing = float(np.mean([nodes[n][m].max() - nodes[n][m].min() for n in RING_NODES]))
    return T, float(rise[-2]), swing, t, vd, nodes


def kick_plan(T, t0, q, x_lin=None):
    """The kicks: a list of (node, planned phase, charge, time) and the run's end. Each kick comes
    KICK_SPACING cycles after the one before plus the step of planned phase, so at least
    KICK_SPACING - KICK_SETTLE kick-free cycles are read after each. The main run: the nodes'
    kicks, then two empty slots (the drift check); with x_lin, the linearity run: LIN_SCALES times
    q on n1 at x_lin."""
    plan = []
    if x_lin is None:
        for node in RING_NODES:
            for i in range(KICKS_PER_NODE):
                plan.append(dict(node=node, x_plan=(i + 0.5) / KICKS_PER_NODE, q=q, scale=1.0))
        for _ in range(2):
            plan.append(dict(node=None, x_plan=0.5, q=0.0, scale=0.0))
    else:
        plan = [dict(node=RING_NODES[0], x_plan=x_lin, q=q * sc, scale=sc) for sc in LIN_SCALES]
    t, x_prev = t0, 0.0
    for p in plan:                      # each kick KICK_SPACING cycles and its phase step after the last
        t += (KICK_SPACING + (p["x_plan"] - x_prev) % 1.0) * T
        p["t"], x_prev = t, p["x_plan"]
    return plan, t + (KICK_SPACING + 1) * T


def read_shifts(path, plan, t0, t_end):
    """The kicks of a run with their measured phase x and shift (s) and dphi (rad), and the period
    read before the first kick."""
    d = np.loadtxt(path)
    t, vd = d[:, 0], d[:, 1]
    rise, fall = zero_crossings(t, vd)
    # the period and phase grid from the kick-free stretch before the first kick
    rr = rise[(rise > WARMUP) & (rise <= t0 + 1e-15)]
    if len(rr) < REF_CYCLES // 2:
        raise RuntimeError(f"noise: {len(rr)} rising crossings before the first kick in {path}")
    T = float(np.polyfit(np.arange(len(rr)), rr, 1)[0])
    t_ref = float(rr[-1])

    def offset(a, b):
        sel_r, sel_f = rise[(rise > a) & (rise < b)], fall[(fall > a) & (fall < b)]
        if len(sel_r) + len(sel_f) < 2:
            raise RuntimeError(f"noise: too few crossings in {a * 1e9:.3f}..{b * 1e9:.3f} ns")
        return phase_fit(sel_r, sel_f, T, t_ref)[0]

    o_prev = offset(WARMUP, t0 + 1e-15)
    kicks = []
    for i, p in enumerate(plan):
        a = p["t"] + KICK_SETTLE * T
        b = plan[i + 1]["t"] if i + 1 < len(plan) else t_end
        o = offset(a, b)
        x = ((p["t"] - t_ref - o_prev) / T) % 1.0
        shift = o - o_prev
        kicks.append(dict(p, x=float(x), shift_s=float(shift),
                          dphi=float(-2 * math.pi * shift / T)))
        o_prev = o
    return kicks, T


def kick_deck(hdr, cells, vdd, ictl, flat, plan, t_end, tstep):
    srcs = []
    for node in RING_NODES:
        pts = [(0.0, 0.0)]
        for p in plan:
            if p["node"] == node:
                pts += tri(p["t"], p["q"])
        srcs.append(f"ik_{node} 0 {node} {pwl(pts)}")
    return "\n".join([
        "petring noise bench: charge kicks on the ring's nodes",
        ring_top(hdr, cells, vdd, ictl, flat, ["ikick0 0 outp pulse(0 20u 10p 5p 5p 20p 1)", *srcs]),
        # klu: ngspice's KLU solver, as benches/vco.py's ring decks (transients only; rj_ps read
        # the same at ss and 0.0001 ps lower at tt with it, design runs of the model bench)
        ".options klu method=trap reltol=1e-4 abstol=1e-10 rshunt=1e9",
        ".control", f"tran {tstep:.4e} {t_end:.4e} 0 {tstep:.4e}",
        "wrdata kick.txt v(outp)-v(outn)", ".endc", ".end"]) + "\n"


def isf(hdr, cells, vdd, ictl, wd: Path, f_target=4e9):
    """Step 3: the kicks and their phase shifts. Returns a dict with the period, swing, q_max, the
    kicks (node, x, q, shift) and the linearity and drift checks."""
    flat, _ = flat_ring(cells)
    t_pre = time.time()
    T0 = 1 / f_target
    T_plan, _, swing, tf, vdf, _ = free_run(hdr, cells, vdd, ictl, flat, wd / "free",
                                            T0 / STEPS_PER_CYCLE, f_target)
    tstep = T_plan / STEPS_PER_CYCLE
    q_max = C_NODE_EST * swing
    q = KICK_FRAC * q_max
    # the plan's phase 0 on a rising crossing of the pre-run (the kick run is the same deck until
    # its first kick)
    rf = zero_crossings(tf, vdf)[0]
    t0 = float(rf[rf < WARMUP + REF_CYCLES * T_plan][-1])
    plan, t_end = kick_plan(T_plan, t0, q)
    t_run = time.time()
    spice.run(kick_deck(hdr, cells, vdd, ictl, flat, plan, t_end, tstep), wd / "kick", "kick")
    t_done = time.time()
    kicks, T = read_shifts(wd / "kick" / "kick.txt", plan, t0, t_end)
    main = [k for k in kicks if k["scale"] == 1.0]
    drift = [k["shift_s"] for k in kicks if k["scale"] == 0.0]
    if max(abs(x) for x in drift) > DRIFT_MAX:
        raise RuntimeError(f"noise: the ring's phase drifts by {max(abs(x) for x in drift) * 1e12:.3f} "
                           f"ps over an empty slot (limit {DRIFT_MAX * 1e12:.2f} ps): it is not "
                           f"steady at ictl {ictl * 1e3:.4f} mA, and its ISF cannot be read")
    # linearity: a short run of its own, at the phase of n1's largest |Gamma| just measured
    n1 = [k for k in main if k["node"] == RING_NODES[0]]
    x_lin = max(n1, key=lambda k: abs(k["dphi"]))["x"]
    plan_l, t_end_l = kick_plan(T_plan, t0, q, x_lin)
    spice.run(kick_deck(hdr, cells, vdd, ictl, flat, plan_l, t_end_l, tstep), wd / "lin", "kick")
    lin, _ = read_shifts(wd / "lin" / "kick.txt", plan_l, t0, t_end_l)
    t_lin = time.time()
    return dict(T=T, f=1 / T, swing=swing, q_max=q_max, q=q, kicks=main, drift_s=drift,
                linearity=[dict(scale=k["scale"], dphi=k["dphi"], x=k["x"]) for k in lin],
                run_s=dict(free=t_run - t_pre, kick=t_done - t_run, lin=t_lin - t_done), tstep=tstep)


# ---------------------------------------------------------------- 4: the ring's device noise

def isf_weights(kicks, x):
    """Gamma_k(x) in rad/C for each ring node at phases x (periodic linear interpolation of the
    kicks' dphi / q over the measured phases)."""
    out = {}
    for node in RING_NODES:
        ks = sorted((k["x"], k["dphi"] / k["q"]) for k in kicks if k["node"] == node)
        xs = np.array([a for a, _ in ks])
        ys = np.array([b for _, b in ks])
        xs = np.concatenate([xs - 1, xs, xs + 1])
        ys = np.concatenate([ys, ys, ys])
        out[node] = np.interp(np.asarray(x) % 1.0, xs, ys)
    return out


HELD_FREE = ("vdd", "vss", "0")


def inner_nodes(devs) -> list[str]:
    """The nodes a ring device's noise current flows through that are neither held nor a rail."""
    return sorted({x for d in devs for x in (d["d"], d["s"])} - set(RING_NODES) - set(HELD_FREE))


def snapshot_deck(hdr, cells, vdd, ictl, flat, devs, volts, weights, nodeset):
    """The ring held at one bias point of its cycle: each oscillating node on a DC source; output
    nout = sum_k Gamma_k i(vh_k) (rad/s per A); `.noise` by device; then an AC run (1 MHz) of a unit
    current into each inner node, one at a time: a device's signed transfer is T(drain) - T(source),
    with T = Gamma_k on a held node and 0 on a rail."""
    holds = [f"vh_{n} {n} 0 dc {volts[n]:.6f}" for n in RING_NODES]
    # the inner nodes start from the free run's voltages at that moment: each operating point (the
    # .noise run's and every AC run's) then converges without gmin stepping
    holds.append(".nodeset " + " ".join(f"v({m})={v:.6f}" for m, v in nodeset.items()))
    expr = " + ".join(f"({weights[n]:.6e})*i(vh_{n})" for n in RING_NODES)
    inner = inner_nodes(devs)
    injs = [f"iinj_{m} 0 {m} dc 0 ac 0" for m in inner]
    ctl = [f"noise v(nout) vdum {nfreq()} 1", "setplot noise1", "set filetype=ascii",
           "write snap_noise.raw", "setplot const"]
    for m in inner:
        ctl += [f"alter iinj_{m} acmag=1", "ac lin 1 1e6 1e6", f"let t_{m} = real(v(nout))",
                f"print t_{m}", f"alter iinj_{m} acmag=0", "destroy"]
    return "\n".join([
        "petring noise bench: the ring held at one bias point of its cycle",
        ring_top(hdr, cells, vdd, ictl, flat, [*holds, *injs, f"bout nout 0 v = {expr}",
                                                "vdum dum 0 dc 0 ac 1", "rdum dum 0 1k noisy=0"],
                 load=False),
        ".options reltol=1e-6 abstol=1e-12",          # abstol 1e-14 failed the op at ff -40 C
        ".control", *ctl, ".endc", ".end"]) + "\n"


def ring_devices(flat: str) -> list[dict]:
    """Every N and R device of the flattened ring: name, the two nodes its noise current flows
    between (drain, source for a transistor)."""
    out = []
    for line in flat.splitlines():
        w = line.split("$")[0].split()
        if not w or w[0][0].lower() not in "nr":
            continue
        out.append(dict(name=w[0].lower(), d=w[1], s=w[3] if w[0][0].lower() == "n" else w[2]))
    return out


def cyclostationary(P, g, iw):
    """One device over the cycle: P[j] its contribution to d(phi)/dt at bias point j (a spectrum),
    g[j] the signed transfer there; iw the white level's index. Returns (white, slow) spectra:
    white = mean_j P_j(iw) (the effective ISF's mean square), slow = (mean_j sign(g_j)
    sqrt(P_j - P_j(iw)))^2 (its dc term)."""
    P = np.asarray(P, float)
    pw = P[:, iw]
    amp = np.sign(np.asarray(g, float))[:, None] * np.sqrt(np.clip(P - pw[:, None], 0, None))
    return float(np.mean(pw)) * np.ones(P.shape[1]), np.mean(amp, axis=0) ** 2


def ring_noise(hdr, cells, vdd, ictl, kicks, free, wd: Path):
    """Step 4: (f, S_dphidt by device class, details). free = (T, t_rise0, t, nodes) of the free run.
    S_dphidt(f) in rad^2/s^2/Hz: white part (the cycle's mean of each device's level at F_WHITE) and
    slow part (the square of the cycle's mean of its signed amplitude above that level)."""
    flat, _ = flat_ring(cells)
    devs = ring_devices(flat)
    T, t_r0, t, nodes = free
    xs = (np.arange(N_SNAP) + 0.5) / N_SNAP
    W = isf_weights(kicks, xs)
    P, G = [], []
    f = None
    for j, x in enumerate(xs):
        tj = t_r0 + x * T
        volts = {n: float(np.interp(tj, t, nodes[n])) for n in RING_NODES}
        nset = {m: float(np.interp(tj, t, nodes[m])) for m in inner_nodes(devs)}
        wts = {n: float(W[n][j]) for n in RING_NODES}
        sd = wd / f"snap{j:02d}"
        log = spice.run(snapshot_deck(hdr, cells, vdd, ictl, flat, devs, volts, wts, nset), sd,
                        "snap")
        f, psd = device_psd(sd / "snap_noise.raw")
        figs = spice.figures(log)
        tr = {n: wts[n] for n in RING_NODES}
        tr.update({r: 0.0 for r in HELD_FREE})
        for m in inner_nodes(devs):
            if f"t_{m}" not in figs:
                raise RuntimeError(f"noise: snapshot {j}: no AC transfer from node {m}")
            tr[m] = figs[f"t_{m}"]
        g = {d["name"]: tr[d["d"]] - tr[d["s"]] for d in devs}
        P.append(psd)
        G.append(g)
    iw = int(np.argmin(abs(np.log(f / F_WHITE))))
    white = np.zeros_like(f)
    slow = np.zeros_like(f)
    per_dev = {}
    for d in devs:
        n = d["name"]
        if n not in P[0]:
            raise RuntimeError(f"noise: ring device {n} missing from the .noise output")
        w_d, s_d = cyclostationary([P[j][n] for j in range(N_SNAP)],
                                   [G[j][n] for j in range(N_SNAP)], iw)
        white += w_d
        slow += s_d
        per_dev[n] = (float(w_d[0]), float(s_d[np.argmin(abs(f - 1e6))]))
    return f, white, slow, per_dev, W, xs


# ---------------------------------------------------------------- 5: pump

def pump_deck(hdr, cells, vdd, vout, state, code=8):
    """bias + cp at a trim code, output held at vout; state 'on': UP and DN both on (the reset
    overlap), 'off': both off. `.noise` of the output current (1 V per A through a noiseless CCVS)."""
    up, dn = (1, 1) if state == "on" else (0, 0)
    lv = lambda b: vdd if b else 0          # noqa: E731
    return "\n".join([
        f"petring noise bench: pump output current noise, switches {state}", hdr, cells,
        ".options abstol=1e-12 rshunt=1e9 itl1=500 itl2=500",
        f"vsup vdd 0 {vdd}", "vvss vss 0 0", f"vhi hi 0 {vdd}",
        "iiref vdd iref 10u",
        *[f"vc{i} c{i} 0 {lv(x)}" for i, x in enumerate(band_bits(code))],
        "xb iref hi c0 c1 c2 c3 ncp ndac vmid vdd vss bias",
        f"vnd ndac 0 {0.6 * vdd}",                          # the DAC's mirror load, as pump.py
        f"vup up 0 {lv(up)}", f"vupb upb 0 {lv(1 - up)}", f"vdn dn 0 {lv(dn)}", f"vdnb dnb 0 {lv(1 - dn)}",
        "xc up upb dn dnb ncp 0 hi vmid out vdd vss cp",
        f"vo out 0 dc {vout:.6f}",
        "hout nout 0 vo 1",
        "vdum dum 0 dc 0 ac 1", "rdum dum 0 1k noisy=0",
        ".control",
        f"noise v(nout) vdum {nfreq()} 1", "setplot noise1", "set filetype=ascii",
        f"write pump_{state}.raw", ".endc", ".end"]) + "\n"


def pump_noise(hdr, cells, vdd, vlock, wd: Path, code=8):
    """Step 5: {state: (f, {'cp_lf': PSD, 'bias_ref': PSD})} for both switch states."""
    out = {}
    for state in ("on", "off"):
        spice.run(pump_deck(hdr, cells, vdd, vlock, state, code), wd / state, "pump")
        f, psd = device_psd(wd / state / f"pump_{state}.raw")
        by = {"cp_lf": np.zeros_like(f), "bias_ref": np.zeros_like(f)}
        for dev, y in psd.items():
            if dev == "total":
                continue
            b = block_of(dev)
            if b == "xc":
                by["cp_lf"] += y
            elif b == "xb":
                by["bias_ref"] += y
            else:
                raise RuntimeError(f"noise: device {dev} of the pump deck belongs to no source")
        out[state] = (f, by)
    return out


# ---------------------------------------------------------------- 6: PFD, divider, buffer

# Gate stages an edge passes (read from the blocks' headers): PFD, ref or fb to up or dn (the
# evaluate stage, a1, a2 or the transmission gate, the output inverter); divider, ck to fb (ls's
# three stages into the divider, then flop f's clock-to-q: clock inverter, transmission gate,
# slave gate, output); buffer, ls's three stages and the buffer's two.
STAGES = {"pfd": 4, "div": 3 + 4, "buf": 3 + 2}


def stage_deck(hdr, cells, vdd, vck, analysis):
    """The buffer's first stage (its inverter into the second stage's gates), x held at vdd/2."""
    _, body = subckt_body(cells, "buf")
    return "\n".join([
        "petring noise bench: one gate stage at its switching point", hdr,
        "* buf, flattened (benches/noise.py)", *body,
        f"vsup vdd 0 {vdd}", "vvss vss 0 0",
        f"vck ck 0 dc {vck:.6f}",
        f"vx x 0 dc {vdd / 2:.6f} ac 0",
        "hout nout 0 vx 1",
        "vdum dum 0 dc 0 ac 1", "rdum dum 0 1k noisy=0",
        ".options reltol=1e-6 abstol=1e-12",
        ".control", *analysis, ".endc", ".end"]) + "\n"


def stage_jitter(hdr, cells, vdd, wd: Path):
    """Per-stage edge jitter (s rms) of a kit gate stage, the buffer's first inverter in its place:
    sigma^2 = S_i t_w / (2 I^2), the stage's white drain-noise current S_i at its switching point
    (`.noise` of the current into a source holding the output at vdd/2, input at the trip point)
    integrated over the time t_w = C (vdd/2) / I the edge takes to reach the crossing, I the stage's
    current into vdd/2 with its input at a rail (the mean of the pull-up and the pull-down), C the
    output node's capacitance (AC of the holding source). Returns a dict of the figures."""
    log = spice.run(stage_deck(hdr, cells, vdd, 0.0, [
        f"dc vck 0 {vdd} 0.001", "wrdata trip.txt i(vx)"]), wd, "trip")
    d = np.loadtxt(wd / "trip.txt")
    v, i = d[:, 0], d[:, 1]
    k = np.nonzero(np.sign(i[:-1]) != np.sign(i[1:]))[0]
    if len(k) != 1:
        raise RuntimeError("noise: the stage's output current does not cross zero once")
    k = k[0]
    vt = float(v[k] + (v[k + 1] - v[k]) * i[k] / (i[k] - i[k + 1]))
    i_on = 0.5 * (abs(i[0]) + abs(i[-1]))
    w = 2 * math.pi * 1e9
    log = spice.run(stage_deck(hdr, cells, vdd, vt, [
        "op", f"noise v(nout) vdum dec 10 1e8 1e10 1", "setplot noise1", "set filetype=ascii",
        "write stage.raw", "setplot const", "alter vx acmag=1", "alter vdum acmag=0",
        "ac lin 1 1e9 1e9", "let cx_f = abs(imag(i(vx)))", f"print cx_f"]), wd, "stage")
    c = spice.figures(log)["cx_f"] / w
    f, psd = device_psd(wd / "stage.raw")
    s_i = float(psd["total"][np.argmin(abs(f - 1e9))])
    t_w = c * (vdd / 2) / i_on
    sigma = math.sqrt(s_i * t_w / (2 * i_on ** 2))
    return dict(trip_v=vt, i_on_a=i_on, c_f=c, s_i_a2hz=s_i, t_w_s=t_w, sigma_s=sigma)


# ---------------------------------------------------------------- the whole bench

def kept_points(params: dict, modes=MODES) -> list[tuple[int, int]]:
    """(mode, band) of every band the search may keep other than the mode's search band
    (model.loop.kept_bands: within one long-window count of it, DR-2), mode by mode."""
    from model.loop import kept_bands
    from model.params import load
    P = load(params)
    return [(n, b) for n in modes for b in kept_bands(P, n)[1:]]


def point_folder(key) -> str:
    """mode<N> for a mode's search band, mode<N>_band<B> for another band it may keep."""
    return f"mode{key}" if isinstance(key, int) else f"mode{key[0]}_band{key[1]}"


def source_key(params: dict, src: dict):
    """A source set's key: its mode for the mode's search band, (mode, band) for another band the
    search may keep (model/noise.py jitter_by_mode)."""
    from model.loop import search_band
    from model.params import load
    n = int(src["mode"])
    b = src.get("band")
    return n if b is None or int(b) == search_band(load(params), n) else (n, int(b))


def measure(corner: str, wd: Path, params: dict, modes=MODES, kept=True) -> dict:
    """Every source at the corner, at each mode's lock point on `params` (the model's parameter
    file of the same corner): {mode: sources}, each written to wd/mode<N>/noise_sources.json; with
    kept, also at the lock point of every other band the search may keep (kept_points):
    {(mode, band): sources}, in wd/mode<N>_band<B>/. The gate stage's jitter (step 6) does not
    depend on the mode and is run once; steps 1-5 run at each point's band, vctrl and trim code."""
    wd = Path(wd)
    wd.mkdir(parents=True, exist_ok=True)
    hdr, cells, vdd = spice.header(corner), spice.cells(), spice.vdd(corner)
    t = time.time()
    st = stage_jitter(hdr, cells, vdd, wd / "stage")
    t_stage = time.time() - t
    # the points run at once, up to spice.WORKERS (each in its own folder): the modes' search
    # bands first, then the other kept bands as workers come free
    keys = list(modes) + (kept_points(params, modes) if kept else [])
    res = spice.parallel(lambda k: measure_mode(
        corner, wd / point_folder(k), params, k if isinstance(k, int) else k[0], hdr, cells, vdd,
        st, band=None if isinstance(k, int) else k[1]), keys)
    out = {}
    for k, r in zip(keys, res):
        out[k] = r
        out[k]["run_s"]["stages (shared)"] = t_stage
        (wd / point_folder(k) / "noise_sources.json").write_text(
            json.dumps(out[k], indent=1, default=float) + "\n")
    return out


def measure_mode(corner, wd: Path, params: dict, mode: int, hdr, cells, vdd, st,
                 band: int | None = None) -> dict:
    """Steps 1-5 at one mode's lock point (on its search band, or on `band`); st the gate stage's
    jitter (stage_jitter())."""
    from model.params import load
    P = load(params)
    band, vctrl, f_target, code = lock_point(params, mode, band)
    times = {}
    t = time.time()
    ictl, gi, f, ict = ictl_noise(hdr, cells, vdd, band, vctrl, wd / "v2i", code)
    times["v2i"] = time.time() - t
    t = time.time()
    flat, _ = flat_ring(cells)
    r_isf = isf(hdr, cells, vdd, ictl, wd / "isf", f_target)
    times["isf"] = time.time() - t
    t = time.time()
    T, t_r0, swing, tt, vd, nodes = free_run(hdr, cells, vdd, ictl, flat, wd / "isf" / "free",
                                              r_isf["tstep"], f_target)
    f2, white, slow, per_dev, W, xs = ring_noise(hdr, cells, vdd, ictl, r_isf["kicks"],
                                                 (T, t_r0, tt, nodes), wd / "snap")
    times["ring_noise"] = time.time() - t
    t = time.time()
    pn = pump_noise(hdr, cells, vdd, vctrl, wd / "pump", code)
    times["pump"] = time.time() - t
    for g in (f2, pn["on"][0], pn["off"][0]):
        if len(g) != len(f) or np.max(abs(g / f - 1)) > 1e-9:
            raise RuntimeError("noise: the .noise runs do not share one frequency grid")
    kv = P.kvco(band, vctrl)
    import hashlib
    return {
        "corner": corner, "temp": float(params.get("temp", 25.0)), "mode": mode, "band": band,
        "code": code, "cells_md5": hashlib.md5(cells.encode()).hexdigest()[:12],
        "vctrl_v": vctrl, "f_target_hz": f_target, "f_ring_hz": r_isf["f"], "ictl_a": ictl,
        "dictl_dvctrl_a_per_v": gi, "kvco_hz_per_v": kv, "kict_hz_per_a": kv / gi,
        "isf": {"swing_v": r_isf["swing"], "q_max_c": r_isf["q_max"], "q_kick_c": r_isf["q"],
                "c_node_f": C_NODE_EST, "kicks": r_isf["kicks"], "drift_s": r_isf["drift_s"],
                "linearity": r_isf["linearity"], "tstep_s": r_isf["tstep"],
                "snap_x": xs.tolist(), "snap_w": {n: W[n].tolist() for n in RING_NODES}},
        "f_hz": f.tolist(),
        "ring_dphidt_white": white.tolist(), "ring_dphidt_slow": slow.tolist(),
        "ring_top_devices": sorted(((k, v[0], v[1]) for k, v in per_dev.items()),
                                   key=lambda x: -(x[1] + x[2]))[:8],
        "ictl_psd": {k: v.tolist() for k, v in ict.items()},
        "pump_on_psd": {k: v.tolist() for k, v in pn["on"][1].items()},
        "pump_off_psd": {k: v.tolist() for k, v in pn["off"][1].items()},
        "pump_reset_s": float(P.reset_s), "fref_hz": float(P.fref_hz),
        "stage": st, "stages": STAGES,
        "run_s": times,
    }


def default_folder(corner: str) -> str | None:
    """The run folder when none is given: $SIGNOFF_DIR, else build/runs/noise-<corner> in the clone."""
    return None if "SIGNOFF_DIR" in os.environ else str(HERE.parent / "build" / "runs" / f"noise-{corner}")


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    ap.add_argument("--workdir", default=None)
    ap.add_argument("--params", default=None, help="parameter file (default: tests/cases/params_<corner>.json)")
    ap.add_argument("--modes", type=int, nargs="+", default=list(MODES), choices=MODES,
                    help="the modes whose lock points are run (default: every mode)")
    ap.add_argument("--no-kept", action="store_true",
                    help="only each mode's search band, not the other bands the search may keep")
    ap.add_argument("--plot", default=None, help="write the phase-noise-by-source figure of the "
                                                 "worst point here")
    ap.add_argument("--sources", default=None, nargs="+",
                    help="no simulation: take the sources from these noise_sources.json files, one "
                         "a mode (a model bench's run folder holds them under noise/mode<N>/, its "
                         "parameter file beside)")
    ap.add_argument("--run", default=None, help="the run the figure's title names (with --sources)")
    a = ap.parse_args()
    pf = a.params or str(HERE.parent / "tests" / "cases" / f"params_{a.corner}.json")
    params = json.loads(Path(pf).read_text())
    from model import noise as mnoise
    t0 = time.time()
    if a.sources:
        srcs = {}
        for x in a.sources:
            src = json.loads(Path(x).read_text())
            srcs[source_key(params, src)] = src
    else:
        wd = spice.run_folder(a.workdir or default_folder(a.corner), f"noise-{a.corner}")
        srcs = measure(a.corner, wd, params, tuple(a.modes), kept=not a.no_kept)
    res, worst = mnoise.jitter_by_mode(params, srcs)
    for n in res:
        for line in mnoise.report(res[n]):
            info(line)
    for line in mnoise.summary(res, worst):
        info(line)
    if not a.sources:
        info(f"noise bench run time {time.time() - t0:.0f} s")
        for n, src in srcs.items():
            info(f"noise run time, {mnoise.label(n)}: "
                 f"{', '.join(f'{k} {v:.0f} s' for k, v in src['run_s'].items())}")
    if a.plot:
        if a.run:
            run = a.run
        else:
            import params as bench_params
            run = (f"python3 benches/noise.py --corner {a.corner} --params {pf} "
                   f"({bench_params.git_state()}, {time.strftime('%Y-%m-%d', time.gmtime())})")
        r = res[worst]
        mnoise.plot(r, a.plot, f"Phase noise by source, {r['corner']}, {mnoise.label(worst)} (the "
                               f"worst point), rj {r['total_ps']:.2f} ps; run: {run}")
    print(f"rj_ps = {res[worst]['total_ps']:.4f}")


if __name__ == "__main__":
    main()
