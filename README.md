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
f71e337 in a clean clone, 2026-12-22 (SIGNOFF OPEN: every row that failed is on `signoff/pending`),
unless another run is named; the clean-clone runs of a3be76b and 1d509bc gave the same table. The
commits after f71e337 change the documents and the plots only. The table is
generated from that run's `build/signoff/petring/spec/values.csv` by `benches/results_table.py`:
each cell is the worst value at that corner (the oscillator, pump and spur rows over their −40 and
125 °C runs, the others at the corner's own temperature); loop_bandwidth lists ÷6, ÷7, ÷8; a bold
value is outside its limit; "—" is a corner the row does not run at. The oscillator, pump, spur,
supply and divider rows and the locked-loop rows (static_phase_error, loop_settled, power) are
transistor netlists, pre-layout, with the specification's wire loads; loop_bandwidth,
phase_margin, cold_lock, relock and random_jitter are the loop model (with the RTL in Icarus for
cold_lock and relock) on parameters and noise sources the same bench measured on transistors at
that corner; model_agreement sets the model against the transistors; logic_failures is the RTL.
pump_table_reach, pump_loop_pm, v2i_pole, v2i_copy, ring_supply_sens and div_stalls are the
project's own rows (FC-8, FC-3, the second review, FC-9, FC-5, FC-4).

| row | limit | tt | ss | ff |
|---|---|---|---|---|
| model_agreement | ≤ 20 % | 5.164 | 2.858 | 3.093 |
| static_phase_error | ≤ 10 ps | 0.0352 | 2.528 | 0.0873 |
| loop_settled | ≤ 1 ps | 0.1366 | 0.1457 | 0.2319 |
| power | ≤ 20 mW | 6.157 | — | — |
| loop_bandwidth | 10–20 MHz | 17.05, 15.24, 14.36 | 13.82, 11.65, 11.22 | 19.11, 17.91, 17.52 |
| phase_margin | ≥ 55 deg | 64.48 | 60.97 | 64.83 |
| cold_lock | ≤ 3 us | 1.843 | 1.843 | 1.743 |
| relock | ≤ 1.5 us | 1.034 | 1.034 | 0.9419 |
| random_jitter | ≤ 4 ps | 3.103 | — | — |
| logic_setup_slack | ≥ 0 ps | not measured | — | — |
| logic_hold_slack | ≥ 0 ps | not measured | — | — |
| logic_violations | ≤ 0 | not measured | — | — |
| supply_jitter (stretch) | ≤ 1.5 ps | **191.4** | **152.2** | **322.8** |
| duty_cycle (stretch) | 48–52 % | not measured | not measured | not measured |
| vco_fmin | ≤ 2.9 GHz | 1.646 | 1.718 | 1.815 |
| vco_fmax | ≥ 4.1 GHz | 5.53 | 4.884 | 5.971 |
| band_overlap | ≥ 2 % | 4.902 | 3.152 | 7.736 |
| divider_headroom | ≥ 10 % | 232.5 | 243.8 | 227.6 |
| reference_spur | ≤ -35 dBc | -92.53 | -91.82 | -89.54 |
| pump_mismatch | ≤ 2 % | 0.1675 | 0.8365 | 0.1124 |
| pump_mismatch_seeds | ≤ 2 % | 1.015 | 1.424 | 0.9977 |
| logic_failures | ≤ 0 | 0 | — | — |
| pump_table_reach | ≤ 0 mV | 0 | 0 | 0 |
| pump_loop_pm | ≥ 45 deg | 71.97 | 82.01 | 61.5 |
| v2i_pole | ≥ 200 MHz | 682.7 | 432.5 | 1019 |
| v2i_copy | ≤ 1 % | 0.0398 | 0.0548 | 0.0354 |
| ring_supply_sens | ≤ 0.1 % | **1.875** | **1.146** | **2.671** |
| div_stalls | ≤ 0 | 0 | 0 | 0 |

Not yet measured or not met (with reasons in `signoff/pending`): the three flow rows (the logic's
OpenROAD flow), the duty-cycle stretch row, the ring's supply sensitivity (FC-5: three recorded
repairs of the swing reference failed; the calibrated-loop review's fourth design, CL-8, is untried)
and the supply stretch row (measured at every corner in this run, missed by two orders). The rows
loop_bandwidth, phase_margin and random_jitter are measured as before the calibrated-loop review
changed their words: at each mode's lock point on the pump table's current, and random jitter at
÷8 only (pending `cl1_cl3_bandwidth_over_lock_range`, `cl4_jitter_every_mode`; the review-repairs
issue).

Other figures, each from the run named:
- Random jitter by source (`model`, same run; ps rms 1–250 MHz at ÷8's lock point, tt / ss / ff):
  ring 2.77 / 3.25 / 3.40, V-to-I and band DAC 1.38 / 1.39 / 1.48, bias and reference mirror 0.12 /
  0.11 / 0.15, pump and filter 0.16 / 0.16 / 0.18, PFD 0.08 / 0.12 / 0.05, divider 0.08 / 0.11 /
  0.04, buffer 0.07 / 0.11 / 0.03; total 3.10 / 3.55 / 3.71 ps (the row is at tt). Against the
  architecture's budget lines the ring is over its 2.0 ps and the RSS over 3.1 ps (docs/design-notes.md).
  `docs/phase-noise.png`: phase noise by source at tt, from this run.
- Reference spur (`spur`, same run): worst −89.5 dBc (ff −40 °C, ÷6); −92.5 dBc at tt.
- Oscillator against vdd ± 5 % (`vco`, same run, row `ring_supply_sens`, FC-5): 0.65–2.67 % of f per %
  of vdd at band 8 and at the band nearest 4.0 GHz, over every corner and −40/125 °C.
- Band plan (FC-11): 85 µA steps on a 500 µA base. With the passive spread crossed (`signoff sim vco`
  on 1d509bc, the run of the margin report): ss with R and C −20 % band 0 at 0.2 V 2.571 GHz (−40 °C)
  and 2.284 GHz (125 °C), fmax ≥ 6.76 GHz, overlap ≥ 5.62 %; ff with +20 % fmax 4.345 GHz (125 °C),
  overlap ≥ 3.99 %, headroom ≥ 356 %; every oscillator row met (before the fix ss −40 °C read
  3.573 GHz).
- Margin report (`docs/wire-report.md`, generated by `benches/wire_report.py` from this run and from
  `signoff sim` of every bench with corners with the pump's and ring's wires doubled on the same
  commit, 1d509bc, whose sign-off run gave the table above too; every point of both runs gave a
  value; not run again on f71e337, whose bench changes are rearrangements that left the table
  unchanged): every row met as drawn is met doubled. The
  largest moves: model_agreement +3.4 to +5.1 points (worst 10.1 % at tt, limit 20), static_phase_error
  at ss 2.53 → 4.99 ps (limit 10; CL-6) and at tt 0.04 → 0.82 ps, reference_spur up to 8.8 dB (ss
  −40 °C; worst doubled −89.0 dBc), loop_bandwidth at ss 11.22 → 11.14 MHz (÷8); random_jitter
  3.10 → 3.10 ps, power 6.16 → 6.17 mW.
- Phase margin by mode (`model`, same run; ÷6, ÷7, ÷8): tt 64.5, 65.8, 66.3°; ss 61.0, 63.6,
  64.1°; ff 64.8, 65.3, 65.4°. Bands (trim codes) at ÷6/÷7/÷8: tt 5 (3), 7 (5), 9 (8); ss 6 (4),
  8 (7), 11 (11); ff 4 (2), 6 (4), 8 (7). The logic's reset trim table is round(1.308 b − 3.70), 0..15.
- Relock for each change (`model`, same run; µs, tt / ss / ff): 8→6 1.030 / 0.850 / 0.938,
  6→7 1.034 / 0.938 / 0.942, 7→8 1.034 / 1.034 / 0.938, 8→7 1.030 / 0.934 / 0.938, 7→6
  1.030 / 0.850 / 0.842, 6→8 0.934 / 1.034 / 0.942.
- FC-8 (`model`, same run, in its log): the model closed from vctrl at vdd relocks in every mode
  (tt 0.336–0.388 µs, ss 0.418–0.486 µs, ff 0.246–0.258 µs).
- Locked run (`loop`, same run): the start of +9.16 / +9.30 / +9.43 ps (tt / ss / ff) reads
  +0.33 / −0.71 / −0.15 ps over cycles 9–11 and −0.035 / −2.528 / −0.087 ps over cycles 31–40;
  every feedback period holds 8 ck periods. Lock points: band 9 at 0.3100 V (tt), band 11 at
  0.2924 V (ss), band 8 at 0.3208 V (ff). `docs/lock.png`, `docs/relock.png` (the model
  bench's tt parameters with the RTL in Icarus), `docs/tuning.png` (tt 125 °C) and
  `docs/phase-noise.png` are drawn from this run's folders.
- Pump (`pump`, `pump_seeds`, `pump_loop`, same run): mismatch worst 0.84 % (ss −40 °C); seeded
  worst of seeds 1–30 1.42 % (ss); amplifier loop margin at least 61.5° (ff 125 °C).
- DR-5 (`make dr5` at ss, on commit 49d9ee0's circuits, before the pump's mirror changed and with
  the filter's R at 2.05 kΩ): C1 started 2 mV high moves spe_ps from 2.660 to 6.661 ps and
  loop_settled catches it (drift 1.125 ps); 2 mV low moves it to 1.505 ps with drift 0.846 ps, not
  caught (pending `dr5_c1_low_not_caught`, with the analysis of why in `docs/design-notes.md`).
- Planted faults (the same run's fault check, 728 s): 3 of 3 caught (`no_error_amp.patch` on
  pump_mismatch, `search_highest_not_above.patch` on logic_failures, `trim_against_band.patch` on
  loop_bandwidth).

## What is built, and what is not yet

All nine blocks are transistor circuits on the ASAP7 kit (the loop filter is ideal R and C, as the
specification says), one flat subcircuit a file with the reason for each size beside it; the top
level wires them with the specification's wire loads. Built so far: the blocks and the top level;
the calibration logic (`rtl/`, lint-clean in Verilator and read by Yosys) with its cocotb bench in
Icarus and Verilator closed around the loop model (`model/`); the model's parameter bench
(`benches/params.py`); the whole-loop benches started from a phase error and with a reference step
(`benches/wholeloop.py`); the repairs of the first-cut review FC-1 to FC-4 and FC-8 to FC-11.
The one-layout issue added the random-jitter part of the model (`benches/noise.py`: the ring's impulse
sensitivity from charge kicks and `.noise` of every block at its bias points; `model/noise.py`:
through the loop, by source, `docs/phase-noise.png`), the reference-spur bench (`benches/spur.py`),
the supply-ripple bench (`benches/supply.py`, stretch row), the V-to-I's drain equaliser over the
whole control range (FC-9, project row `v2i_copy`) and its supply rejection, the ring's replica loop
re-sized for noise (random jitter at tt 9.3 → about 3.1 ps), the band plan moved for the crossed
passive spread (FC-11: 85 µA steps on a 500 µA base, the logic's trim table re-fitted), the ring's
supply row (`ring_supply_sens`, FC-5: unmet after three recorded repairs of the swing reference), and
the margin report (`make wire-report`, `docs/wire-report.md`: every row at every corner with the
pump's and ring's wire loads doubled, and the oscillator rows with the passive spread crossed; every
point of every run gave a value once the locked run's start check judged the error against its
settled value (CL-7), the V-to-I's `.noise` deck started from a sweep's operating point, and the
whole-loop benches kept a finer time step once a run needed it). Not built yet: the duty bench, the
logic's OpenROAD flow, the datasheet and the mode-switch timing view, FC-6, FC-7, and the repairs of
the calibrated-loop review (CL-1 to CL-9, `docs/review.md`; the rows loop_bandwidth, phase_margin and
random_jitter are measured as before the review changed their words). Every row and deliverable not met or not built stands in `signoff/pending` with its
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

Measured on 8 cores: `.ci/run` on commit f71e337 in a clean clone with an empty HOME, under `time`,
on an otherwise idle machine: 32.3 min of wall time (real 32m20s) and 178.4 min of user CPU (2.97
core-hours; sys 1.0 min), within the budget of 45 minutes and 4 core-hours. Within it: pytest 8 s;
the sign-off's benches 1,184 s (19.7 min); the fault check 728 s (12.1 min). The longest bench at one
corner is `step` at ff, about 13 min (its run folder's times), under the 25 minutes a corner. The
runs of a3be76b and 1d509bc took 29.8 and 30.4 min (2.78 and 2.72 core-hours). The locked limits
now list the longest benches first (step, loop, model), so the sign-off starts them first and the
bench phase ends with the short ones; against 372eafc (48.2 min, 4.34 core-hours, rows in the
older order) that is 16 min and 1.4 core-hours less. On a 2-core machine the same CPU would take
about 1.5 hours.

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
