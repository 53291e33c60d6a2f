# petring

petring is a clock-multiplying charge-pump ring PLL for the transmit serializer of a short-reach
serial link, on ASAP7 (predictive 7 nm FinFET, pre-layout): a 500 MHz reference multiplied by 6, 7
or 8 gives 3.0, 3.5 or 4.0 GHz into the serializer's 20 fF clock load, from 0.7 V ±5 %, −40 to
125 °C. It is delivered as hand-written SPICE (one block a file in `spice/`), synthesisable
SystemVerilog calibration logic (`rtl/`), a Python loop model (`model/`) and the benches that
measure them (`benches/`, `tests/`). What it owes is the specification (petring specification); its
check is the locked limits file `signoff/petring.limits.toml`.

```
 ref 500 MHz ──┬────────► pfd ──up,upb,dn,dnb──► cp ──vctrl──┬──► v2i ──ictl──► ring ──outp,outn──► ls ──ck──┬──► buf ──► clk_out (20 fF)
               │          │ ▲                    ▲ ▲         │     ▲ ▲ ▲                                      │
               │     near │ fb                   │ └ pre,vmid lf    │ │ └ settle                              │
               │          │ │             bias ──┴ ncp (×icp)       │ └ band[3:0]                             │
               │          │ │              ▲ iref 10 µA            └ ndac                                   │
               │          │ └──────────── div ÷6/7/8 ◄──────────────────────────────────────────────────────┘
               │          │                ▲ sel[1:0], div_rst_n
               └──► logic (250 MHz = ref/2) ◄── fb, near
                    sequencer, band search (counts fb edges), pump trim, lock / loss-of-lock, registers
```

The logic calibrates the loop itself: after reset it turns the bias on (0.8 µs with the DAC filter
shorted), presets vctrl to vmid with the pump open, searches the band nearest the target from
mid-scale in five decisions (three short and two long fb-count windows), loads the pump trim code of
that band from its table (Icp ∝ I_ictl(band), DR-1), closes the loop, and raises `lock` after `near`
has held with the count right. A mode write drops `lock`, reloads the ratio at the divider's
terminal count and searches again from mid-scale; `settle` is 1 from the start of every search until
the pump closes.

## Results

Every figure below is from one run: `signoff run signoff/petring.toml` by `.ci/run` on commit
49d9ee0 in a clean clone, 2026-12-21. That run failed: pump_mismatch_seeds at ss was not yet on
`signoff/pending`, and the planted pump fault's copy timed out at four of six corner-temperatures
(a 240 s guard on one ngspice run; the two that ran read 150 %, a catch). The commits after it add
the pending rows, widen that guard to a fail-safe and put the longest benches first; they change no
circuit and no limit. The last clean-clone run is named under "Run time". Each cell is the worst value at
that corner; the oscillator and pump rows are judged at −40 and 125 °C at each corner, the others
at the corner's own temperature. "schematic": transistor netlists, pre-layout, with the
specification's wire loads; "model": the loop model on parameters the same bench measured on
transistors at that corner.

| row | limit | tt | ss | ff | judged on |
|---|---|---|---|---|---|
| vco_fmin | ≤ 2.9 GHz | 2.382 | 2.455 | 2.499 | schematic |
| vco_fmax | ≥ 4.1 GHz | 5.386 | 4.625 | 5.929 | schematic |
| band_overlap | ≥ 2 % | 6.243 | 4.383 | 8.534 | schematic |
| divider_headroom | ≥ 10 % | 239.6 | 262.8 | 224.5 | schematic |
| v2i_pole (project row, second review) | ≥ 200 MHz | 543.0 | 354.1 | 811.8 | schematic |
| pump_mismatch | ≤ 2 % | 0.171 | 0.846 | 0.112 | schematic |
| pump_mismatch_seeds | ≤ 2 % | 1.149 | **2.020** (pending) | 1.057 | schematic |
| pump_loop_pm (project row, FC-3) | ≥ 45° | 74.5 | 84.0 | 62.4 | schematic |
| div_stalls (project row, FC-4) | 0 | 0 of 99 | 0 of 99 | 0 of 99 | schematic |
| loop_bandwidth (÷6, ÷7, ÷8) | 10–20 MHz | 15.61, 14.84, 13.98 | 12.64, 10.77, 10.19 | 19.44, 18.13, 16.13 | model |
| phase_margin (÷6, ÷7, ÷8) | ≥ 55° | 63.9, 64.5, 65.1 | 60.3, 62.8, 63.4 | 62.6, 63.2, 63.9 | model |
| cold_lock | ≤ 3 µs | 1.659 | 1.843 | 1.659 | model with the RTL |
| relock (worst of six) | ≤ 1.5 µs | 1.034 | 1.126 | 0.942 | model with the RTL |
| static_phase_error | ≤ 10 ps | 0.034 | 2.660 | 0.306 | schematic |
| loop_settled | ≤ 1 ps | 0.156 | 0.204 | 0.243 | schematic |
| power | ≤ 20 mW | 4.398 | — | — | schematic |
| model_agreement | ≤ 20 % | 5.17 | 4.14 | 2.30 | both |
| logic_failures | 0 | 0 (Icarus and Verilator, every case) | | | RTL |

Not yet measured (pending, with reasons in `signoff/pending`): reference_spur and random_jitter
(the spur bench and the model's noise part come with the layout-and-jitter issue), the three flow
rows (the logic's OpenROAD flow), and the stretch rows (supply jitter, duty cycle).

Other figures, each from the run named:
- Relock for each change (`model`, same run; µs, tt / ss / ff): 8→6 0.846 / 1.030 / 0.934,
  6→7 1.034 / 1.034 / 0.938, 7→8 1.030 / 1.034 / 0.942, 8→7 0.938 / 1.126 / 0.938, 7→6
  0.846 / 0.846 / 0.842, 6→8 0.938 / 1.034 / 0.938. Bands kept at ÷6/÷7/÷8: 2/5/8 tt, 4/7/11 ss,
  2/4/6 ff; trim code = band.
- FC-8 (`model`, same run, in its log): the model closed from vctrl at vdd relocks in every mode
  (tt 0.328–0.364 µs).
- Locked run (`loop`, same run): the 10 ps start falls to +0.28 (tt), −0.31 (ss), −0.44 ps (ff)
  by cycles 9–11; every feedback period holds 8 ck periods. Lock points: band 8 at 0.3168 V (tt),
  band 11 at 0.3171 V (ss), band 6 at 0.3711 V (ff). `docs/lock.png`: the same tt run by hand on
  the same circuits (spe 0.034 ps).
- DR-5 (`make dr5` at ss, same circuits): C1 started 2 mV high moves spe_ps from 2.660 to 6.661 ps
  and loop_settled catches it (drift 1.125 ps); 2 mV low moves it to 1.505 ps with drift 0.846 ps,
  not caught (pending `dr5_c1_low_not_caught`).
- Planted faults (the same run's fault check): `search_highest_not_above.patch` made
  logic_failures read 2; `trim_against_band.patch` moved bw_mhz to 24.15 (tt ÷6) and 8.47 MHz
  (ss ÷8), out of 10–20 MHz (its ff run was stopped before it ended); `no_error_amp.patch` read
  150.8 % (tt 125 °C) and 150.4 % (ss 125 °C), its other four runs timed out (see above).
- Model speed: a 3 µs cold start of the model alone runs in 1.0–2.2 s (model/step.py acquire, on
  a loaded machine); the RTL with the model in Icarus takes 8 s for a cold start and six mode
  changes (`model` at tt, same run).

## What is built, and what is not yet

All nine blocks are transistor circuits on the ASAP7 kit (the loop filter is ideal R and C, as the
specification says), one flat subcircuit a file with the reason for each size beside it; the top
level wires them with the specification's wire loads. This issue added the calibration logic
(`rtl/`, lint-clean in Verilator and read by Yosys) with its cocotb bench in Icarus and Verilator
closed around the loop model (`model/`), the model's parameter bench (`benches/params.py`), the
whole-loop benches started from a phase error and with a reference step (`benches/wholeloop.py`),
the repairs of the first-cut review (FC-1 to FC-4, FC-8, FC-10) and the loop filter re-tuned for the
ring's own response (2.05 kΩ, 40 pF, 0.4 pF). Not built yet: the spur, supply and duty benches, the
model's noise part, the logic's OpenROAD flow, the datasheet and the mode-switch timing view, and
the repairs FC-5, FC-6, FC-7, FC-9, FC-11. Every row and deliverable not met or not built stands in
`signoff/pending` with its reason. How the blocks meet: `docs/interfaces.md` (the logic's pins and
register map: rtl/petring_regs.sv); each design failure met, with cause and fix:
`docs/design-notes.md`; the review findings and what covers each: `docs/review.md`; margins with
the pump's and the ring's wire loads doubled: `docs/wire-report.md` (first-cut circuits, to be redone).

![tuning](docs/tuning.png) ![lock](docs/lock.png) ![relock](docs/relock.png)

## Set-up and the two commands

On a fresh machine with the tools below, from a clone of this repository:

    make lock            # makes build/venv, then the main job: the locked loop at typical
    make test            # makes build/venv, runs pytest and the whole sign-off (what .ci/run calls)

`make lock` prints spe_ps, spe_drift_ps and power_mw of the locked 4.0 GHz run at tt and draws
`docs/lock.png`. `make sim BENCH=model CORNER=ss` runs one bench at one corner; `make tuning`
redraws `docs/tuning.png`; `make cases` regenerates the model's parameter files in `tests/cases/`;
`make dr5` runs the DR-5 case; `make beh` runs the behavioural loop around the real loop filter.
`bash .ci/run` is what CI runs: it makes the venv, installs into it and calls `make test`.

Tools the project needs, not installed by it: ngspice (with OSDI), the ASAP7 kit under `$PDK_ROOT`,
Icarus Verilog, Verilator, Yosys (with read_slang), GNU make, Python 3.11 with venv, and `signoff`,
the project's sign-off tool. The last line `signoff run` prints is its verdict: only **SIGNOFF
PASS** is signed off. SIGNOFF OPEN means that everything that failed is on the list of what is not
met yet, `signoff/pending`, which CI prints.

## Run time

Measured on 8 cores, each named run:
- The sign-off run of commit 49d9ee0 by `.ci/run` in a clean clone: pytest 15 s; the sign-off's
  benches 2,500 s (41.7 min) of wall time, with `make dr5` running beside it on one more core; its
  fault check (three planted faults, each rerunning its row at every corner) about 20 min more,
  partly beside another run, so not a clean figure. The whole run therefore took about 62 min, over
  the 45-minute aim, and not inside the 4 core-hours either: the benches' own wall times add up to
  about 5.4 core-hours on a loaded machine (pending `ci_time`).
- Each bench a corner (same run, one core each, under a load of about 9): `step` 20.3 (tt), 21.2
  (ss), 25.1 (ff) min; `loop` 16.5, 18.4, 26.6 min; `model` 12.5–14 min; `div_modes` 9.7–11.2 min;
  `vco` about 4 min a temperature; `pump_loop` about 3 min a temperature; `logic` 3.8 min (both
  simulators); `pump` 1–4 min a temperature; `pump_seeds` under 1 min. The ff whole-loop benches run
  at a 2 ps step (3 ps aborts there) and are the longest; `loop` at ff is over the 25-minute budget
  a corner (pending `bench_time_ff_loop`).
- The longest benches come first in `signoff/petring.toml` so that a run starts them first.
- The last clean-clone run, `.ci/run` on commit abceccc (the commits after it change only docs and
  a comment; its figures equal those above to the last digit): pytest 12 s; the sign-off's benches 2,286 s (38.1 min),
  the first 8 minutes beside two other runs that were then stopped; spec OPEN, 17 of 23 items
  passed, every failure on `signoff/pending`. Its fault check and verdict: see the closing note of
  this stop (the run was still in its fault check when this was written).

## Layout

| folder | what |
|---|---|
| `spice/` | one block a file (`pfd cp lf bias v2i ring ls div buf`), the top level `petring.sp` |
| `rtl/` | the calibration logic, one module a function; top `petring_logic.sv` |
| `model/` | the loop model: parameter file and checks, edge-by-edge loop, plant for cocotb, small-signal loop, step and acquisition runs, the ring's response fit |
| `benches/` | the sign-off benches (`pll.py` with `params.py`, `wholeloop.py`, `ringstep.py`; `vco.py`, `pump.py`, `pump_loop.py`, `div_modes.py`, `logic.py`), the block design benches (`*_char.py`), the behavioural loop, the measurement code and the plots |
| `signoff/` | the configuration `petring.toml`, the locked limits copy, `pending` |
| `tests/` | pytest (`test_*.py`), the cocotb bench (`cocotb/`), the model's parameter files (`cases/`, generated by `make cases`), the planted faults (`faults/`) |
| `docs/` | how the blocks meet, design notes, the review table, plots |
