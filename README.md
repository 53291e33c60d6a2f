# petring

petring is a clock-multiplying charge-pump ring PLL for the transmit serializer of a short-reach
serial link, on ASAP7 (predictive 7 nm FinFET, pre-layout): a 500 MHz reference multiplied by 6, 7
or 8 gives 3.0, 3.5 or 4.0 GHz into the serializer's 20 fF clock load, from 0.7 V ±5 %, −40 to
125 °C. It is delivered as hand-written SPICE (one block a file in `spice/`), with its benches in
`benches/`; the calibration logic (SystemVerilog) and the loop model (Python) come in later issues.
What it owes is the specification (petring specification); its check is the locked limits file
`signoff/petring.limits.toml`.

```
 ref 500 MHz ──┬────────► pfd ──up,upb,dn,dnb──► cp ──vctrl──┬──► v2i ──ictl──► ring ──outp,outn──► ls ──ck──┬──► buf ──► clk_out (20 fF)
               │          │ ▲                    ▲ ▲         │     ▲ ▲ ▲                                      │
               │     near │ fb                   │ └ pre,vmid lf    │ │ └ settle                              │
               │          │ │             bias ──┴ ncp (×icp)       │ └ band[3:0]                             │
               │          │ │              ▲ iref 10 µA            └ ndac                                   │
               │          │ └──────────── div ÷6/7/8 ◄──────────────────────────────────────────────────────┘
               │          │                ▲ sel[1:0], div_rst_n
               └──► logic (250 MHz = ref/2) ◄── fb, near            (logic: not built yet)
```

## Results

Every figure below is from one run: `signoff run signoff/petring.toml` by `.ci/run` on commit
6058ee1 in a clean clone, 2026-12-20 (verdict SIGNOFF OPEN: all that failed is on `signoff/pending`).
Each cell is the worst value at that corner; the oscillator rows and pump_mismatch are judged at
−40 and 125 °C at each corner, pump_mismatch_seeds and the loop rows at the corner's own temperature. "schematic": transistor
netlists, pre-layout, with the specification's wire loads. Nothing here comes from a model yet.

| row | limit | tt | ss | ff | judged on |
|---|---|---|---|---|---|
| vco_fmin | ≤ 2.9 GHz | 2.381 | 2.455 | 2.499 | schematic |
| vco_fmax | ≥ 4.1 GHz | 5.386 | 4.625 | 5.929 | schematic |
| band_overlap | ≥ 2 % | 6.243 | 4.383 | 8.534 | schematic |
| divider_headroom | ≥ 10 % | 239.6 | 273.1 | 224.5 | schematic |
| v2i_pole (project row, second review) | ≥ 200 MHz | 543 | 354.1 | 811.8 | schematic |
| pump_mismatch | ≤ 2 % | 0.1213 | 0.3851 | 0.1282 | schematic |
| pump_mismatch_seeds | ≤ 2 % | 0.9098 | 1.357 | 1.085 | schematic |
| static_phase_error | ≤ 10 ps | 0.74 | 3.801 | 0.204 | schematic |
| loop_settled | ≤ 1 ps | 0.014 | 0.493 | 0.56 | schematic |
| power | ≤ 20 mW | 4.372 | — | — | schematic |

Not yet measured (pending, with reasons in `signoff/pending`): reference spur, loop bandwidth and
phase margin, cold lock and relock, random jitter, model agreement (they need the loop model, its
spur bench and the logic), the logic rows, and the stretch rows (supply jitter, duty cycle).

Other figures, each from the run named:
- Lock point at 4.0 GHz (`loop`, same run): band 8 at 0.313 V (tt), band 11 at 0.313 V (ss 125 °C),
  band 6 at 0.369 V (ff −40 °C). Oscillator gain over 0.2–0.5 V: 1.59–2.03 GHz/V across the bands
  at tt 25 °C (`make tuning` on commit 6058ee1, which drew `docs/tuning.png`).
- Pump planted fault (`tests/faults/no_error_amp.patch`): the sign-off's fault check in the same run
  caught it (pump_mismatch fails on the patched copy); by hand on the patched copy, 191.9 % at tt.
- Pump charge per cycle into a held output (pump-only transient, tt): −0.29, 4.85, 9.91 fC for 0, 25
  and 50 ps of UP lead (`docs/design-notes.md`, cp).
- Block figures (PFD reset pulse 24–39 ps, near window ±16–36 ps, buffer edges 10–23 ps, ring
  3.5 mW at 4 GHz): `docs/design-notes.md` and the block benches `benches/*_char.py`.

## What is built, and what is not yet

All nine blocks are transistor circuits on the ASAP7 kit (the loop filter is ideal R and C, as the
specification says), one flat subcircuit a file with the reason for each size beside it; the top
level wires them with the specification's wire loads. The whole loop locks at 4.0 GHz at every
corner. Not built yet: the loop model, the calibration logic and its flow, the spur, supply and duty
benches, the datasheet. Every row and deliverable not met or not built stands in `signoff/pending`
with its reason. How the blocks meet: `docs/interfaces.md`; each design failure met, with cause and
fix: `docs/design-notes.md`; the review findings and what covers each: `docs/review.md`; margins with
the pump's and the ring's wire loads doubled: `docs/wire-report.md`.

![tuning](docs/tuning.png) ![lock](docs/lock.png)

## Set-up and the two commands

On a fresh machine with the tools below, from a clone of this repository:

    make setup lock      # installs the Python packages, then the main job: the locked loop at typical
    bash .ci/run         # installs what it uses, runs the tests and the whole sign-off (what CI runs)

`make lock` prints spe_ps, spe_drift_ps and power_mw of the locked 4.0 GHz run at tt and draws
`docs/lock.png`. `make sim BENCH=vco CORNER=ss` runs one bench at one corner; `make tuning` redraws
`docs/tuning.png`; `make beh` runs the behavioural loop around the real loop filter.

Tools the project needs, not installed by it: ngspice (with OSDI), the ASAP7 kit under `$PDK_ROOT`,
GNU make, Python 3.11, and `signoff`, the project's sign-off tool. The last line `signoff run` prints
is its verdict: only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is
on the list of what is not met yet, `signoff/pending`, which CI prints.

## Run time

The whole of `.ci/run` took 49 minutes on 8 cores (the run above). The three whole-loop runs
take 38–42 minutes each on one core and run side by side; on a 2-core machine the sign-off would
take longer than an hour until the loop bench gets cheaper.

## Layout

| folder | what |
|---|---|
| `spice/` | one block a file (`pfd cp lf bias v2i ring ls div buf`), the top level `petring.sp` |
| `benches/` | the sign-off benches (`vco.py`, `pump.py`, `loop.py`), the block design benches (`*_char.py`), the behavioural loop, the measurement code and the plots |
| `signoff/` | the configuration `petring.toml`, the locked limits copy, `pending` |
| `tests/` | pytest cases (`cases/`, `fixtures/`) and the planted faults (`faults/`) |
| `docs/` | how the blocks meet, design notes, the review table, plots |
