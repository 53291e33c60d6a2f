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
2aed4f6 in a clean clone, 2026-12-21 (SIGNOFF OPEN: every row that failed is on `signoff/pending`).
The commits after it change only the documents and the list of what is not met. The table is
generated from that run's `build/signoff/petring/spec/values.csv` by `benches/results_table.py`:
each cell is the worst value at that corner (the oscillator, pump and spur rows over their −40 and
125 °C runs, the others at the corner's own temperature); loop_bandwidth lists ÷6, ÷7, ÷8; a bold
value is outside its limit; "—" is a corner the row does not run at. The oscillator, pump, spur,
supply and divider rows and the locked-loop rows (static_phase_error, loop_settled, power) are
transistor netlists, pre-layout, with the specification's wire loads; loop_bandwidth,
phase_margin, cold_lock, relock and random_jitter are the loop model (with the RTL in Icarus for
cold_lock and relock) on parameters and noise sources the same bench measured on transistors at
that corner; model_agreement sets the model against the transistors; logic_failures is the RTL.
pump_table_reach, pump_loop_pm, v2i_pole, v2i_copy and div_stalls are the project's own rows (FC-8,
FC-3, the second review, FC-9, FC-4).

| row | limit | tt | ss | ff |
|---|---|---|---|---|
| vco_fmin | ≤ 2.9 GHz | 2.395 | 2.508 | 2.437 |
| vco_fmax | ≥ 4.1 GHz | 5.404 | 4.799 | 5.83 |
| band_overlap | ≥ 2 % | 6.016 | 4.185 | 9.005 |
| divider_headroom | ≥ 10 % | 239.8 | 249.3 | 234.8 |
| pump_mismatch | ≤ 2 % | 0.1675 | 0.8365 | 0.1124 |
| pump_mismatch_seeds | ≤ 2 % | 1.015 | 1.424 | 0.9977 |
| reference_spur | ≤ -35 dBc | -90.33 | -91.26 | -86.85 |
| loop_bandwidth | 10–20 MHz | 15.72, 15.09, 14.43 | 13.59, 12.16, 10.3 | 19.19, 18.25, 16.77 |
| phase_margin | ≥ 55 deg | 65.62 | 61.61 | 64.81 |
| cold_lock | ≤ 3 us | 1.751 | 1.751 | 1.751 |
| relock | ≤ 1.5 us | 1.034 | 0.9419 | 0.9419 |
| random_jitter | ≤ 4 ps | 3.074 | — | — |
| static_phase_error | ≤ 10 ps | 0.0206 | 2.189 | 0.3547 |
| loop_settled | ≤ 1 ps | 0.1359 | 0.1701 | 0.2391 |
| power | ≤ 20 mW | 6.157 | — | — |
| model_agreement | ≤ 20 % | 5.106 | 3.315 | 2.239 |
| supply_jitter (stretch) | ≤ 1.5 ps | **191.4** | **152.4** | **320.1** |
| duty_cycle (stretch) | 48–52 % | not measured | not measured | not measured |
| logic_failures | ≤ 0 | 0 | — | — |
| logic_setup_slack | ≥ 0 ps | not measured | — | — |
| logic_hold_slack | ≥ 0 ps | not measured | — | — |
| logic_violations | ≤ 0 | not measured | — | — |
| pump_table_reach | ≤ 0 mV | 0 | 0 | 0 |
| pump_loop_pm | ≥ 45 deg | 71.97 | 82.01 | 61.5 |
| v2i_pole | ≥ 200 MHz | 681.7 | 430 | 1018 |
| v2i_copy | ≤ 1 % | 0.0395 | 0.0502 | 0.0353 |
| div_stalls | ≤ 0 | 0 | 0 | 0 |

Not yet measured or not met (with reasons in `signoff/pending`): the three flow rows (the logic's
OpenROAD flow), the duty-cycle stretch row, and the supply stretch row, which is measured and missed
by about a hundred times (the ring's swing still follows vdd, FC-5).

Other figures, each from the run named:
- Random jitter by source (`model`, same run; ps rms 1–250 MHz at ÷8's lock point, tt / ss / ff):
  ring 2.76 / 3.34 / 3.46, V-to-I and band DAC 1.34 / 1.40 / 1.45, bias and reference mirror 0.12 /
  0.12 / 0.16, pump and filter 0.16 / 0.16 / 0.18, PFD 0.08 / 0.11 / 0.05, divider 0.08 / 0.11 /
  0.04, buffer 0.07 / 0.11 / 0.03; total 3.07 / 3.63 / 3.76 ps (the row is at tt). Against the
  architecture's budget lines the ring is over its 2.0 ps and the RSS over 3.1 ps (docs/design-notes.md).
  `docs/phase-noise.png`: phase noise by source at tt, from this run.
- Reference spur by mode (`spur`, same run): worst −86.9 dBc (ff 125 °C, ÷8); −90.3 dBc at tt.
- Supply ripple (`supply`, same run, stretch): 191 / 152 / 320 ps pp (tt / ss / ff) for 10 mV of
  50 MHz; the ring-to-buffer path on transistors, the loop's answer from the model.
- Oscillator against vdd ± 5 % (`vco`, same run, FC-5, printed with no row yet): 0.67–2.80 % of f
  per % of vdd at band 8 and at the band nearest 4.0 GHz, over every corner and −40/125 °C.
- Phase margin by mode (`model`, same run; ÷6, ÷7, ÷8): tt 65.6, 66.0, 66.4°; ss 61.6, 63.4,
  65.4°; ff 64.8, 65.2, 65.6°. Bands kept at ÷6/÷7/÷8: 2/5/8 tt, 4/7/10 ss, 2/4/6 ff; trim code = band.
- Relock for each change (`model`, same run; µs, tt / ss / ff): 8→6 0.938 / 0.846 / 0.934,
  6→7 0.938 / 0.850 / 0.942, 7→8 0.850 / 0.942 / 0.846, 8→7 0.934 / 0.942 / 0.938, 7→6
  0.934 / 0.846 / 0.938, 6→8 1.034 / 0.942 / 0.850.
- FC-8 (`model`, same run, in its log): the model closed from vctrl at vdd relocks in every mode
  (tt 0.336–0.358 µs, ss 0.404–0.470 µs, ff 0.232–0.276 µs).
- Locked run (`loop`, same run): the 10 ps start falls to +0.35 (tt), −0.34 (ss), −0.40 ps (ff)
  by cycles 9–11; every feedback period holds 8 ck periods. Lock points: band 8 at 0.3120 V (tt),
  band 11 at 0.2429 V (ss), band 6 at 0.3810 V (ff). `docs/lock.png` and `docs/relock.png` are
  drawn from commit 928c45d's circuits and `docs/tuning.png` from an earlier commit's (each names its
  run; all three are from before this issue's V-to-I, ring and filter changes, and are to be redrawn).
- Pump (`pump`, `pump_seeds`, `pump_loop`, same run): mismatch worst 0.84 % (ss −40 °C); seeded
  worst of seeds 1–30 1.42 % (ss); amplifier loop margin at least 61.5° (ff 125 °C).
- DR-5 (`make dr5` at ss, on commit 49d9ee0's circuits, before the pump's mirror changed and with
  the filter's R at 2.05 kΩ): C1 started 2 mV high moves spe_ps from 2.660 to 6.661 ps and
  loop_settled catches it (drift 1.125 ps); 2 mV low moves it to 1.505 ps with drift 0.846 ps, not
  caught (pending `dr5_c1_low_not_caught`, with the analysis of why in `docs/design-notes.md`).
- Planted faults (the same run's fault check, 817 s): 3 of 3 caught (`no_error_amp.patch` on
  pump_mismatch, `search_highest_not_above.patch` on logic_failures, `trim_against_band.patch` on
  loop_bandwidth).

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
re-sized for noise (random jitter at tt 9.3 → about 3.1 ps), and the margin report's runs with
doubled wire loads and the crossed passive spread (`make wire-report`; its run on the current
circuits has not finished, so `docs/wire-report.md` still holds the first cut's rows). Not built yet:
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

Measured on 8 cores: `.ci/run` on commit 2aed4f6 in a clean clone with an empty HOME, under `time`:
53.4 min of wall time (real 53m26s) and 289.3 min of user CPU (4.8 core-hours; sys 1.3 min), over
the budget of 45 minutes and 4 core-hours (pending `ci_time`). Within it: pytest 15 s; the
sign-off's benches 2,342 s (39.0 min); the fault check 817 s (13.6 min). For its first 25 minutes
the machine also ran the wire report's doubled benches at nice 15 (then stopped), so the wall time
is somewhat long; the CPU figure counts only the CI run's own processes. What grew against the
previous run (a6d4dc1: 34.9 min, 3.0 core-hours): the model bench's noise part (183–216 s a corner,
run six times with the trim fault), its parameter part (512–586 s against about 300 s: the vco
table's 6 ns ring levels), the new `spur` (6 runs of about 3 min) and `supply` (3 runs of 2–3 min)
benches, and the whole-loop benches at 13–18 min a corner (from the run folders' times). On a
2-core machine the same CPU would take about 2.5 hours.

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
