# petring loop model

`model/` is the loop model of the specification ("Model"): an edge-by-edge time-domain loop in
numpy and scipy, the small-signal loop after trim, and the plant that the logic's cocotb bench
closes its loops around. It takes every parameter from the benches (`benches/params.py` measures
them at a corner; `tests/cases/params_<corner>.json` are the same files written by `make cases`).

## Parameter file (JSON; all units SI: s, Hz, V, A, ohm, F)

```
{
  "corner": "tt", "process": "tt", "vdd": 0.70, "temp": 25.0,
  "run": "what made this file (command, corner, commit)",
  "fref_hz": 500e6,
  "vco":   {"vctrl_v": [0.0, ..., vdd],            # grid, ascending
            "f_hz": [[...16 rows, one a band, ck frequency at each vctrl...]]},
  "pump":  {"vout_v": [...], "iup_a": [...], "idn_a": [...],   # default code 8, 0 to vdd
            "icp_code_a": [16 values],              # UP current at vmid for trim codes 0..15
            "slope": [{"code": ..., "vout_v": ..., "slope_a": ..., "offset_s": ..., "icp_dc_a": ...}]},
                                                    # the charge slope near lock, below
  "lf":    {"r_ohm": ..., "c1_f": ..., "c2_f": ...},             # as simulated at the corner
  "pfd":   {"reset_s": ..., "near_lo_s": ..., "near_hi_s": ...}, # near = 1 when -near_lo <= fb - ref <= near_hi
  "div":   {"delay_s": ..., "max_hz": ...},         # ck edge to fb edge; ls + div divide right up
                                                    # to max_hz (optional: above it the divider drops edges)
  "v2i":   {"pole_hz": ...,                         # lowest -3 dB of vctrl -> ictl
            "settle_step": ..., "settle_tau_s": ...}, # optional: the drift after settle falls, below
  "vmid_v": ...,                                    # preset level of vctrl (pre = 1)
  "trim":  {"table": [16 codes, one a band]},       # the logic's reset trim table (Icp per band, DR-1)
  "ring":  {"pole_hz": ..., "zero_hz": ...}         # optional: the ring's own response, below
}
```

`ring` (optional): the ring's own response from its control current to its frequency, beyond the
V-to-I pole: the control path is 1/(1 + s/wv) (1 - s/wz)/(1 + s/wr), with wv = 2 pi v2i.pole_hz,
wr = 2 pi ring.pole_hz (a pole) and wz = 2 pi ring.zero_hz (a right-half-plane zero: the ring's
frequency first moves against a step of its control). Both are fitted (model/ringfit.py) to a few-mV
step of vctrl on bias, v2i, ring and ls on transistors, read against an unstepped copy, with the V-to-I
pole held at the file's v2i.pole_hz (benches/ringstep.py `measure_ring`). The small-signal loop
(model/linear.py) and the edge-by-edge loop (model/loop.py) both carry it. Absent: the
oscillator follows the V-to-I pole alone.

`v2i.settle_step`, `v2i.settle_tau_s` (optional): the drift after `settle` falls, as a share d of
the oscillator's frequency and its time constant: f(t) / f(settle = 1) = 1 + d (1 - exp(-t/tau)).
The vco table is the oscillator at settle = 0 with the drift over, so the model reads it / (1 + d)
while settle = 1 and moves to it after the release (model/loop.py). benches/params.py measures the
drift of ictl at mode /8's lock point (benches/v2i_char.py settle_drift) and takes it to f through
the ring's f(ictl). Absent: no drift.

`div.max_hz`: the highest ck frequency at which ls and div divide right in all three modes
(benches/div_char.py, the `vco` bench's divider headroom run). Above it the model's divider swallows
ck edges (DR-10): it counts at fd = fm (1 - 4 (f/fm - 1)), not below 0, instead of f (the slope 4
read on the ls + div bench at ss, model/loop.py), so counts read low and the fb period grows.
Absent: every edge is taken.

`pump.slope`: the pump's small-signal gain, the slope of the net charge a reference cycle against
the phase offset (A) within +-8 ps of the settled offset `offset_s`, at trim code `code` with the
filter at `vout_v` (benches/charge_slope.py; benches/params.py measures it at the code of the band
each mode keeps, at the lock point and at both ends of that band's lock range); `icp_dc_a` is the
table's (Iup + Idn)/2 there, for reading. Near lock the switch gates' short pulses give more charge
per picosecond than the DC current, so the small-signal loop (model/linear.py) takes this slope as
its Icp, and the edge-by-edge loop (model/loop.py) scales the table's current by slope / ((Iup +
Idn)/2) over the first 8 ps of a pulse's single-sided part. Both refuse a file without it.

## Plant (what cocotb drives)

```
from model.plant import Plant
p = Plant(params, vctrl0=None, seed=1)      # vctrl0 None: vmid
p.set_controls(band=, icp=, sel=, pre=, pump_en=, settle=, div_rst_n=, bias_en=)
edges = p.advance(t_s)    # run to absolute time t_s; rising fb edge times (s) in (t_prev, t_s]
p.near                    # near as registered at the last reference edge (bool)
p.phase_error_s           # fb - ref at the last reference edge (true phase error)
p.vctrl                   # V
p.hold_offset(40e-12)     # test hook: fb forced to ref + offset (DR-4 case)
p.stop_fb()               # test hook: the divider stops (DR-4 case)
```
References are ideal edges at k / fref from t = 0. sel: 0 = /6, 1 = /7, 2 = /8 (3 as 2).
