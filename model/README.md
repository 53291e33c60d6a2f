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
            "icp_code_a": [16 values]},             # UP current at vmid for trim codes 0..15
  "lf":    {"r_ohm": ..., "c1_f": ..., "c2_f": ...},             # as simulated at the corner
  "pfd":   {"reset_s": ..., "near_lo_s": ..., "near_hi_s": ...}, # near = 1 when -near_lo <= fb - ref <= near_hi
  "div":   {"delay_s": ...},                        # ck edge to fb edge
  "v2i":   {"pole_hz": ...},                        # lowest -3 dB of vctrl -> ictl
  "vmid_v": ...,                                    # preset level of vctrl (pre = 1)
  "trim":  {"table": [16 codes, one a band]}        # the logic's reset trim table (Icp per band, DR-1)
}
```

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
