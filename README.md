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
a6d4dc1 in a clean clone, 2026-12-21 (SIGNOFF OPEN: every row that failed is on
`signoff/pending`; the three planted faults caught). The commits after it change only the
documents. The run before it, on commit 928c45d (before the review's refactoring of the loop
filter's measurement), gave the same table to the last digit and drew the two plots. The table is generated from that run's
`build/signoff/petring/spec/values.csv` by `benches/results_table.py`: each cell is the worst value
at that corner (the oscillator and pump rows over their −40 and 125 °C runs, the others at the
corner's own temperature); loop_bandwidth lists ÷6, ÷7, ÷8; a bold value is outside its limit;
"—" is a corner the row does not run at. The oscillator, pump and divider rows and the locked-loop
rows (static_phase_error, loop_settled, power) are transistor netlists, pre-layout, with the
specification's wire loads; loop_bandwidth, phase_margin, cold_lock and relock are the loop model
(with the RTL in Icarus for the last two) on parameters the same bench measured on transistors at
that corner; model_agreement sets the model against the transistors; logic_failures is the RTL.
pump_table_reach, pump_loop_pm, v2i_pole and div_stalls are the project's own rows (FC-8, FC-3,
the second review, FC-4).

| row | limit | tt | ss | ff |
|---|---|---|---|---|
| vco_fmin | ≤ 2.9 GHz | 2.381 | 2.455 | 2.499 |
| vco_fmax | ≥ 4.1 GHz | 5.386 | 4.625 | 5.929 |
| band_overlap | ≥ 2 % | 6.243 | 4.383 | 8.534 |
| divider_headroom | ≥ 10 % | 239.6 | 262.8 | 224.5 |
| pump_mismatch | ≤ 2 % | 0.1675 | 0.8365 | 0.1124 |
| pump_mismatch_seeds | ≤ 2 % | 1.015 | 1.424 | 0.9977 |
| reference_spur | ≤ -35 dBc | not measured | not measured | not measured |
| loop_bandwidth | 10–20 MHz | 15.61, 14.84, 13.98 | 12.64, 10.76, 10.19 | 19.44, 18.13, 16.13 |
| phase_margin | ≥ 55 deg | 63.92 | 60.25 | 62.57 |
| cold_lock | ≤ 3 us | 1.659 | 1.843 | 1.659 |
| relock | ≤ 1.5 us | 1.034 | 1.126 | 0.9419 |
| random_jitter | ≤ 4 ps | not measured | — | — |
| static_phase_error | ≤ 10 ps | 0.0144 | 2.696 | 0.3057 |
| loop_settled | ≤ 1 ps | 0.149 | 0.2128 | 0.2411 |
| power | ≤ 20 mW | 4.398 | — | — |
| model_agreement | ≤ 20 % | 5.067 | 4.075 | 2.412 |
| supply_jitter (stretch) | ≤ 1.5 ps | not measured | not measured | not measured |
| duty_cycle (stretch) | 48–52 % | not measured | not measured | not measured |
| logic_failures | ≤ 0 | 0 | — | — |
| logic_setup_slack | ≥ 0 ps | not measured | — | — |
| logic_hold_slack | ≥ 0 ps | not measured | — | — |
| logic_violations | ≤ 0 | not measured | — | — |
| pump_table_reach | ≤ 0 mV | 0 | 0 | 0 |
| pump_loop_pm | ≥ 45 deg | 71.97 | 82.01 | 61.5 |
| v2i_pole | ≥ 200 MHz | 543 | 354.1 | 811.8 |
| div_stalls | ≤ 0 | 0 | 0 | 0 |

Not yet measured (pending, with reasons in `signoff/pending`): reference_spur and random_jitter
(the spur bench and the model's noise part come with the layout-and-jitter issue), the three flow
rows (the logic's OpenROAD flow), and the stretch rows (supply jitter, duty cycle).

Other figures, each from the run named:
- Phase margin by mode (`model`, same run; ÷6, ÷7, ÷8): tt 63.9, 64.5, 65.1°; ss 60.3, 62.7,
  63.4°; ff 62.6, 63.2, 63.9°.
- Relock for each change (`model`, same run; µs, tt / ss / ff): 8→6 0.846 / 1.030 / 0.934,
  6→7 1.034 / 1.034 / 0.938, 7→8 1.030 / 1.034 / 0.942, 8→7 0.938 / 1.126 / 0.938, 7→6
  0.846 / 0.846 / 0.842, 6→8 0.938 / 1.034 / 0.938. Bands kept at ÷6/÷7/÷8: 2/5/8 tt, 4/7/11 ss,
  2/4/6 ff; trim code = band.
- FC-8 (`model`, same run, in its log): the model closed from vctrl at vdd relocks in every mode
  (tt 0.328–0.364 µs, ss 0.402–0.460 µs, ff 0.236–0.278 µs).
- Locked run (`loop`, same run): the 10 ps start falls to +0.34 (tt), −0.40 (ss), −0.44 ps (ff)
  by cycles 9–11; every feedback period holds 8 ck periods. Lock points: band 8 at 0.3167 V (tt),
  band 11 at 0.3172 V (ss), band 6 at 0.3711 V (ff). `docs/lock.png` is drawn from the tt run of
  commit 928c45d (the same lock point and errors).
- Pump (`pump`, `pump_seeds`, `pump_loop`, same run): mismatch worst 0.84 % (ss −40 °C); seeded
  worst of seeds 1–30 1.42 % (ss); amplifier loop margin at least 61.5° (ff 125 °C).
- DR-5 (`make dr5` at ss, on commit 49d9ee0's circuits, before the pump's mirror changed): C1
  started 2 mV high moves spe_ps from 2.660 to 6.661 ps and loop_settled catches it (drift
  1.125 ps); 2 mV low moves it to 1.505 ps with drift 0.846 ps, not caught (pending
  `dr5_c1_low_not_caught`, with the analysis of why in `docs/design-notes.md`).
- Planted faults (the same run's fault check, 704 s): `search_highest_not_above.patch` made
  logic_failures read 2; `trim_against_band.patch` moved bw_mhz to 8.47–30.83 MHz, four of nine
  values out of 10–20 MHz (worst 30.83 MHz at ff); `no_error_amp.patch` read 148.9–150.8 % at all
  six corner-temperatures (its table also stops 45–55 mV short of vdd at −40 °C).
- Model speed: a 3 µs cold start of the model alone runs in 1.0–2.2 s (model/step.py acquire, on
  a loaded machine, measured at the previous stop); the RTL with the model in Icarus takes about
  8 s for a cold start and six mode changes.

## What is built, and what is not yet

All nine blocks are transistor circuits on the ASAP7 kit (the loop filter is ideal R and C, as the
specification says), one flat subcircuit a file with the reason for each size beside it; the top
level wires them with the specification's wire loads. Built so far: the blocks and the top level;
the calibration logic (`rtl/`, lint-clean in Verilator and read by Yosys) with its cocotb bench in
Icarus and Verilator closed around the loop model (`model/`); the model's parameter bench
(`benches/params.py`); the whole-loop benches started from a phase error and with a reference step
(`benches/wholeloop.py`); the repairs of the first-cut review FC-1 to FC-4, FC-8, FC-9 and FC-10.
This issue added the random-jitter part of the model (`benches/noise.py`: the ring's impulse
sensitivity from charge kicks and `.noise` of every block at its bias points; `model/noise.py`:
through the loop, by source, `docs/phase-noise.png`), the reference-spur bench (`benches/spur.py`),
the supply-ripple bench (`benches/supply.py`, stretch row), the V-to-I's drain equaliser over the
whole control range (FC-9, project row `v2i_copy`) and its supply rejection, the ring's replica loop
re-sized for noise (random jitter at tt 9.3 → about 3.1 ps), and the margin report with doubled wire
loads and the crossed passive spread (`make wire-report`, `docs/wire-report.md`). Not built yet:
the ring's supply repair (FC-5: two candidates simulated and not taken), the fix for FC-11's crossed
spread, the duty bench, the logic's OpenROAD flow, the datasheet and the mode-switch timing view,
and FC-6, FC-7. Every row and deliverable not met or not built stands in `signoff/pending` with its
reason. How the blocks meet: `docs/interfaces.md` (the logic's pins and register map:
rtl/petring_regs.sv); each design failure met, with cause and fix: `docs/design-notes.md`; the
review findings and what covers each: `docs/review.md`.

![tuning](docs/tuning.png) ![lock](docs/lock.png) ![relock](docs/relock.png) ![phase noise](docs/phase-noise.png)

## Set-up and the two commands

On a fresh machine with the tools below, from a clone of this repository:

    make lock            # makes build/venv, then the main job: the locked loop at typical
    make test            # makes build/venv, runs pytest and the whole sign-off (what .ci/run calls)

`make lock` prints spe_ps, spe_drift_ps and power_mw of the locked 4.0 GHz run at tt and draws
`docs/lock.png`. `make sim BENCH=model CORNER=ss` runs one bench at one corner; `make tuning`
redraws `docs/tuning.png`; `make cases` regenerates the model's parameter files in `tests/cases/`;
`make dr5` runs the DR-5 case; `make beh` runs the behavioural loop around the real loop filter;
`make wire-report` runs every bench with corners once more with the pump's and ring's wire loads
doubled, and the oscillator bench with FC-11's crossed passive spread, and writes `docs/wire-report.md`
(recorded, not in CI: about 2.5 core-hours).
`bash .ci/run` is what CI runs: it makes the venv, installs into it and calls `make test`.

Tools the project needs, not installed by it: ngspice (with OSDI), the ASAP7 kit under `$PDK_ROOT`,
Icarus Verilog, Verilator, Yosys (with read_slang), GNU make, Python 3.11 with venv, and `signoff`,
the project's sign-off tool. The last line `signoff run` prints is its verdict: only **SIGNOFF
PASS** is signed off. SIGNOFF OPEN means that everything that failed is on the list of what is not
met yet, `signoff/pending`, which CI prints.

## Run time

Measured on 8 cores: `.ci/run` on commit a6d4dc1 in a clean clone with an empty HOME, under `time`:
34.9 min of wall time (real 34m56s) and 180.9 min of user CPU (3.0 core-hours; sys 0.8 min).
Within it: pytest 9 s; the sign-off's benches 1,359 s (22.7 min); the fault check (three planted
faults, each rerunning its row at every corner) 704 s (11.7 min). On a 2-core machine the same
CPU would take about 1.5 h. The run before it (commit 928c45d, the machine busier at its start)
took 40.8 min and 3.5 core-hours.

Each bench a corner in the run of a6d4dc1 (one core each, the machine loaded with up to 8
benches): `step` 10.9 (tt), 10.5 (ss), 13.4 (ff) min; `loop` 9.1, 9.5, 13.1 min; `model` 6.5,
5.7, 6.4 min; `div_modes` 3.0, 2.7, 3.0 min; `vco` 2.9–3.2 min a temperature; `pump_loop`
1.4–2.4 min a temperature; `pump` 1.4–2.2 min a temperature; `pump_seeds` under 1 min; `logic`
2.4 min (both simulators). The ff whole-loop benches run at a 2 ps step (3 ps stops there) and are
the longest.
What made the run shorter than the 69 min and 4.6 core-hours of commit 49d9ee0's: ngspice's KLU
solver and a lock-point search that starts at the last lock point (whole-loop benches), the
parameter bench in half the time, and the divider's mode changes chained on a running divider
(`docs/design-notes.md`, "Whole loop and benches", "model", "ls and div").

## Layout

| folder | what |
|---|---|
| `spice/` | one block a file (`pfd cp lf bias v2i ring ls div buf`), the top level `petring.sp` |
| `rtl/` | the calibration logic, one module a function; top `petring_logic.sv` |
| `model/` | the loop model: parameter file and checks, edge-by-edge loop, plant for cocotb, small-signal loop, step and acquisition runs, the ring's response fit |
| `benches/` | the sign-off benches (`pll.py` with `params.py`, `wholeloop.py`, `ringstep.py`; `vco.py`, `pump.py`, `pump_loop.py`, `div_modes.py`, `logic.py`), the block design benches (`*_char.py`), the behavioural loop, the measurement code and the plots, `dr5_model.py` (DR-5 in the model), `results_table.py` (the results table below) |
| `signoff/` | the configuration `petring.toml`, the locked limits copy, `pending` |
| `tests/` | pytest (`test_*.py`), the cocotb bench (`cocotb/`), the model's parameter files (`cases/`, generated by `make cases`), the planted faults (`faults/`) |
| `docs/` | how the blocks meet, design notes, the review table, plots |
