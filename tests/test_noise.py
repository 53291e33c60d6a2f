"""The random-jitter model (model/noise.py) on cases with a closed form: the band integration, the
loop's transfers at dc and far above fc, and whole sources of known spectra through a loop; and
benches/noise.py's parts that need no simulation (the cycle's combination, the V-to-I sweep's grid
and the .nodeset it hands on).

No simulation runs here: the parameter file is tests/cases/params_tt.json (the model bench's
measured parameters at tt) and the noise sources and the sweep's raw file are written here."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import noise  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PARAMS = ROOT / "tests" / "cases" / "params_tt.json"
F = np.geomspace(1e5, 1e10, 51)          # the bench's .noise grid (10 points a decade)


def test_white_through_first_order_high_pass():
    s0, fc = 1e-12, 10e6
    s = s0 * F ** 2 / (F ** 2 + fc ** 2)
    f1, f2 = noise.BAND
    exact = s0 * ((f2 - f1) - fc * (math.atan(f2 / fc) - math.atan(f1 / fc)))
    assert noise.integrate(F, s) == pytest.approx(exact, rel=2e-3)


def test_one_over_f_squared():
    a = 3e-2
    f1, f2 = noise.BAND
    assert noise.integrate(F, a / F ** 2) == pytest.approx(a * (1 / f1 - 1 / f2), rel=1e-4)


def test_rms_ps_of_a_white_phase():
    # S_phi white at 1e-15 rad^2/Hz over 249 MHz at 4 GHz: sqrt(2.49e-7) / (2 pi 4e9)
    s = np.full_like(F, 1e-15)
    want = math.sqrt(1e-15 * 249e6) / (2 * math.pi * 4e9) * 1e12
    assert noise.rms_ps(F, s, 4e9) == pytest.approx(want, rel=1e-6)


def test_type_two_loop_transfers():
    p, fig, L, Hv, Hr = noise.loop_at(PARAMS, 8)
    fc = fig["bw_hz"]
    lo = L(2j * math.pi * np.array([fc / 1e4]))
    hi = L(2j * math.pi * np.array([fc * 1e2]))
    # type II: |L| grows as 1/f^2 at dc, so the reference passes and the VCO is suppressed
    assert noise.low_pass(lo)[0] == pytest.approx(1.0, abs=1e-6)
    assert noise.high_pass(lo)[0] < 1e-6
    assert noise.high_pass(lo)[0] == pytest.approx(1 / abs(lo[0]) ** 2, rel=1e-3)
    # far above fc: the VCO's own noise passes, the reference's is cut by |L|^2
    assert noise.high_pass(hi)[0] == pytest.approx(1.0, abs=2e-3)
    assert noise.low_pass(hi)[0] == pytest.approx(abs(hi[0]) ** 2, rel=2e-2)
    # fc is where |L| = 1
    assert abs(L(2j * math.pi * np.array([fc]))[0]) == pytest.approx(1.0, rel=1e-6)


def sources(**over):
    """A source set with every source zero (tiny) but what is given."""
    z = np.full_like(F, 1e-300)
    src = {"mode": 8, "corner": "tt", "temp": 25.0, "f_hz": F.tolist(), "kict_hz_per_a": 2.7e12,
           "ring_dphidt_white": z.tolist(), "ring_dphidt_slow": z.tolist(),
           "ictl_psd": {"v2i_dac": z.tolist(), "bias_ref": z.tolist()},
           "pump_on_psd": {"cp_lf": z.tolist(), "bias_ref": z.tolist()},
           "pump_off_psd": {"cp_lf": z.tolist(), "bias_ref": z.tolist()},
           "pump_reset_s": 30e-12, "fref_hz": 500e6,
           "stage": {"sigma_s": 0.0}, "stages": {"pfd": 4, "div": 7, "buf": 5}}
    src.update(over)
    return src


def test_white_ring_noise_far_above_fc_is_free_running():
    """A white d(phi)/dt of S0 is phase noise S0/(2 pi f)^2: far above fc the loop leaves it, so
    the band's integral from 50 fc tends to S0 / (4 pi^2) (1/f1 - 1/f2)."""
    s0 = 1e6
    r = noise.phase_psd(PARAMS, sources(ring_dphidt_white=np.full_like(F, s0).tolist()))
    fc = r["fig"]["bw_hz"]
    f1, f2 = 50 * fc, 250e6
    got = noise.integrate(r["f"], r["psd"]["ring"], (f1, f2))
    want = s0 / (4 * math.pi ** 2) * (1 / f1 - 1 / f2)
    assert got == pytest.approx(want, rel=2e-2)


def test_reference_edge_noise_in_band_passes_whole():
    """A white edge-timing noise of sigma per PFD edge: below fc the ck phase is (2 pi f0)^2
    2 sigma^2 / fref times the stages."""
    sig = 1e-13
    r = noise.phase_psd(PARAMS, sources(stage={"sigma_s": sig}))
    k = np.argmin(abs(r["f"] - 1e5))
    f0 = r["f0"]
    want = (2 * math.pi * f0) ** 2 * 2 * (2 * 4 * sig ** 2) / 500e6
    assert r["psd"]["pfd"][k] == pytest.approx(want, rel=1e-3)
    # the buffer's passes directly at every offset
    assert np.allclose(r["psd"]["buf"], (2 * math.pi * f0) ** 2 * 2 * 5 * sig ** 2 / f0)


def test_jitter_total_is_the_rss_of_the_sources():
    r = noise.jitter(PARAMS, sources(ring_dphidt_white=np.full_like(F, 1e6).tolist(),
                                     stage={"sigma_s": 1e-13}))
    assert r["total_ps"] == pytest.approx(math.sqrt(sum(v ** 2 for v in r["ps"].values())))
    assert sum(r["share"].values()) == pytest.approx(1.0)


def test_cyclostationary_white_and_slow_parts():
    """benches/noise.py's combination over the cycle: a white source seen through
    g(x) = cos(2 pi x) gives its mean square, S/2, and no slow part; a slow (1/f) source through
    g(x) = 1 + 0.5 cos(2 pi x) gives the dc term squared, 1 x S_fl(f), and no white part."""
    sys.path.insert(0, str(ROOT / "benches"))
    import noise as bench  # benches/noise.py
    x = (np.arange(24) + 0.5) / 24
    f = np.geomspace(1e5, 1e10, 51)
    iw = len(f) - 1
    g = np.cos(2 * np.pi * x)
    P = [gj ** 2 * np.full_like(f, 4e-22) for gj in g]
    w, sl = bench.cyclostationary(P, g, iw)
    assert w[0] == pytest.approx(2e-22, rel=1e-9)
    assert np.max(sl) < 1e-30
    g = 1 + 0.5 * np.cos(2 * np.pi * x)
    s_fl = 1e-18 * 1e6 / f
    P = [gj ** 2 * (s_fl - s_fl[iw]) for gj in g]
    w, sl = bench.cyclostationary(P, g, iw)
    assert w[0] == pytest.approx(0.0, abs=1e-40)
    assert sl[:10] == pytest.approx((s_fl - s_fl[iw])[:10], rel=1e-9)


def test_v2i_sweep_walks_down_to_the_lock_point_from_near_vdd():
    """benches/noise.py's V-to-I sweep: it starts within one step below vdd, on the grid through
    the lock point, and ends one step below it (the deck's DC sweep of dictl/dvctrl starts there)."""
    sys.path.insert(0, str(ROOT / "benches"))
    import noise as bench  # benches/noise.py
    h = bench.V2I_STEP
    for vdd in (0.63175, 0.665, 0.7, 0.735, 0.77175):
        for vctrl in (0.0, 0.123456, 0.300035, vdd - 0.0001, vdd):
            deck = bench.v2i_sweep_deck("* header", "* cells", vdd, 8, vctrl)
            w = next(l for l in deck.splitlines() if l.startswith("dc vctl")).split()
            top, lo, step = float(w[2]), float(w[3]), float(w[4])
            assert step == pytest.approx(-h)
            assert lo == pytest.approx(vctrl - h, abs=1e-6)
            assert vdd - h - 1e-6 < top <= vdd + 1e-6
            k = (top - vctrl) / h
            assert k == pytest.approx(round(k), abs=1e-3)


def test_sweep_nodeset_sets_every_circuit_node_at_the_lock_point(tmp_path):
    """.nodeset from the sweep's raw file: every circuit node at the point of the lock vctrl, no
    device-internal node; a sweep without that point fails."""
    sys.path.insert(0, str(ROOT / "benches"))
    import noise as bench  # benches/noise.py
    names = (["v(v-sweep)", "v(iref)", "v(xv2i.a)", "v(n.xbias.nmcr#di)", "v(npcp#t)", "i(vmeas)"]
             + [f"v(x{k})" for k in range(60)])
    sweep = [0.33, 0.325, 0.32]
    rows = []
    for j, v in enumerate(sweep):
        vals = [v, 0.36 + j, 0.5 + j, 9.0, 9.0, 1.4e-3 + 1e-6 * j] + [0.1 * j] * 60
        rows.append(f" {j}\t" + "\n\t".join(f"{x:.9e}" for x in vals))
    raw = tmp_path / "v2i_sweep.raw"
    raw.write_text("\n".join([
        "Title: test", "Plotname: DC transfer characteristic", "Flags: real",
        f"No. Variables: {len(names)}", f"No. Points: {len(sweep)}", "Variables:",
        *[f"\t{k}\t{n}\tvoltage" for k, n in enumerate(names)], "Values:", *rows]) + "\n")
    [(lines, at)] = bench.sweep_nodesets(raw, [0.325])
    i_lock = at["i(vmeas)"]
    sets = " ".join(l for l in lines.splitlines() if l.startswith(".nodeset")).split()
    sets = [s for s in sets if s != ".nodeset"]
    assert "v(iref)=1.36" in sets and "v(xv2i.a)=1.5" in sets and "v(x59)=0.1" in sets
    assert not any("#" in s or s.startswith("v(n.") or "sweep" in s for s in sets)
    assert len(sets) == 62
    assert i_lock == pytest.approx(1.401e-3)
    with pytest.raises(RuntimeError, match="no point"):
        bench.sweep_nodesets(raw, [0.3225])


def test_every_mode_through_its_own_loop_and_the_worst_judged():
    """jitter_by_mode: each mode's sources go through that mode's loop (f0 = N fref), and the
    judged mode is the one with the largest total; a source set filed under another mode fails."""
    srcs = {n: sources(mode=n, ring_dphidt_white=np.full_like(F, s0).tolist())
            for n, s0 in ((6, 1.4e6), (7, 1.2e6), (8, 1e6))}
    res, worst = noise.jitter_by_mode(PARAMS, srcs)
    assert sorted(res) == [6, 7, 8]
    assert worst == 6
    assert all(res[n]["f0"] == pytest.approx(n * 500e6) for n in res)
    assert all(res[n]["fig"]["mode"] == n for n in res)
    lines = noise.summary(res, worst)
    assert lines[-1].startswith("random jitter judged at mode /6")
    assert not any(" = " in l for l in lines)
    srcs[7]["mode"] = 8
    with pytest.raises(ValueError, match="filed under mode /7"):
        noise.jitter_by_mode(PARAMS, srcs)


def test_pump_deck_sets_the_trim_code_on_the_bias_block():
    sys.path.insert(0, str(ROOT / "benches"))
    import noise as bench  # benches/noise.py
    d = bench.pump_deck("* header", "* cells", 0.7, 0.3, "on", code=5)
    assert "vc0 c0 0 0.7" in d and "vc1 c1 0 0" in d and "vc2 c2 0 0.7" in d and "vc3 c3 0 0" in d
    assert "xb iref hi c0 c1 c2 c3 ncp ndac vmid vdd vss bias" in d
    v = "\n".join(bench.v2i_circuit("* h", "* c", 0.7, 9, 0.3, code=3)[2:])
    assert "vi0 icp0 0 0.7" in v and "vi1 icp1 0 0.7" in v and "vi2 icp2 0 0" in v and "vi3 icp3 0 0" in v


def test_a_kept_band_through_the_loop_at_its_own_lock_point_and_judged():
    """jitter_by_mode with a band the search may keep (on the tt case file /6 keeps a second band
    beside its search band): its sources go through the loop at that band's lock point (vctrl,
    Kvco, the charge slope at its trim code), its lines name the band, and the worst point is
    judged, a kept band included; a kept band filed under the search band's number or under another
    band fails."""
    import json
    from model.loop import kept_bands, lock_vctrl, search_band
    from model.params import load
    prm = json.loads(PARAMS.read_text())
    P = load(prm)
    sb, kb = kept_bands(P, 6)              # the search band first, then the band kept within a count
    assert sb == search_band(P, 6) and kb != sb
    assert {x["code"] for x in prm["pump"]["slope"]} >= {P.trim_code(sb), P.trim_code(kb)}
    srcs = {n: sources(mode=n, band=search_band(P, n), ring_dphidt_white=np.full_like(F, 1e6).tolist())
            for n in (6, 7, 8)}
    srcs[(6, kb)] = sources(mode=6, band=kb, ring_dphidt_white=np.full_like(F, 2e6).tolist(),
                            f_ring_hz=3e9, ictl_a=1e-3, ring_top_devices=[],
                            isf={"linearity": [], "kicks": [], "q_max_c": 1e-15, "drift_s": []})
    res, worst = noise.jitter_by_mode(prm, srcs)
    assert list(res) == [6, 7, 8, (6, kb)] and worst == (6, kb)
    fig = res[(6, kb)]["fig"]
    assert fig["band"] == kb and fig["code"] == P.trim_code(kb)
    assert fig["vctrl"] == pytest.approx(lock_vctrl(P, kb, 6))
    assert res[6]["fig"]["band"] == sb and res[6]["fig"]["vctrl"] != pytest.approx(fig["vctrl"])
    # the search band's point is the same whether its sources name the band or not
    alone, _ = noise.jitter_by_mode(prm, {6: sources(ring_dphidt_white=np.full_like(F, 1e6).tolist(),
                                                        mode=6)})
    assert alone[6]["total_ps"] == pytest.approx(res[6]["total_ps"], rel=1e-12)
    lines = noise.summary(res, worst)
    assert lines[-1].startswith(f"random jitter judged at mode /6 band {kb} (kept within a count), "
                                f"the worst of modes /6, /7, /8 and the kept bands /6 band {kb}: ")
    assert any(l.startswith(f"random jitter of mode /6 band {kb} (kept within a count): ") for l in lines)
    rep = noise.report(res[(6, kb)])
    assert rep[0].startswith(f"random jitter at mode /6 band {kb} (kept within a count) (band {kb}, ")
    assert any(l.startswith(f"jitter budget RSS, mode /6 band {kb} (kept within a count): ") for l in rep)
    assert not any(" = " in l for l in lines + rep)
    with pytest.raises(ValueError, match="search band"):
        noise.jitter_by_mode(prm, {(6, sb): sources(mode=6, band=sb)})
    with pytest.raises(ValueError, match=f"are of band {kb}"):
        noise.jitter_by_mode(prm, {(7, 6): sources(mode=7, band=kb)})


def test_kept_points_folders_and_keys():
    """benches/noise.py: the extra points are the kept bands other than each mode's search band,
    mode by mode; each has its own folder; a source file's key follows its band."""
    import json
    sys.path.insert(0, str(ROOT / "benches"))
    import noise as bench  # benches/noise.py
    p = json.loads(PARAMS.read_text())
    from model.loop import kept_bands
    from model.params import load
    P = load(PARAMS)
    assert bench.kept_points(p) == [(n, b) for n in (6, 7, 8) for b in kept_bands(P, n)[1:]]
    sb, kb = kept_bands(P, 6)              # on the tt case file /6 keeps a second band
    assert (6, kb) in bench.kept_points(p)
    assert bench.point_folder(6) == "mode6" and bench.point_folder((6, kb)) == f"mode6_band{kb}"
    assert bench.source_key(p, {"mode": 6, "band": sb}) == 6
    assert bench.source_key(p, {"mode": 6, "band": kb}) == (6, kb)
    assert bench.lock_point(p, 6, kb)[0] == kb and bench.lock_point(p, 6)[0] == sb
