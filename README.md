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
0f92d55 in a clean clone with an empty HOME, 2026-12-23 (SIGNOFF OPEN, exit 0: of the spec check's
30 items only ring_supply_sens failed, which `signoff/pending` holds as unmet and out of reach after
three recorded attempts; all four planted faults were caught),
unless another run is named. The clean-clone runs of 33e227f, idle and beside eight busy loops
(see Run time), gave this table again to the last digit. The table is
generated from that run's `build/signoff/petring/spec/values.csv` by `benches/results_table.py`:
each cell is the worst value at that corner (the oscillator, pump and spur rows over their −40 and
125 °C runs, the others at the corner's own temperature); loop_bandwidth lists ÷6, ÷7, ÷8, each at
the low end of its kept band's lock range, its lock point and the high end, then the same for each
other band the search may keep (within a count, model.loop.kept_bands; tt: 18 values, printed as their range); a bold
value is outside its limit; "—" is a corner the row does not run at. The oscillator, pump, spur,
supply and divider rows and the locked-loop rows (static_phase_error, loop_settled, power) are
transistor netlists, pre-layout, with the specification's wire loads; loop_bandwidth,
phase_margin, cold_lock, relock and random_jitter are the loop model (with the RTL in Icarus for
cold_lock and relock) on parameters and noise sources the same bench measured on transistors at
that corner, the pump's gain being its measured charge slope; model_agreement and small_step_error
set the model against the transistors; logic_failures is the RTL.
pump_table_reach, pump_loop_pm, pump_mismatch_seeds_temps, small_step_error, v2i_pole, v2i_copy,
ring_supply_sens, div_stalls and near_window are the project's own rows (FC-8, FC-3, the calibrated-loop
review, the second review, FC-9, FC-5, FC-4, FC-7); the three logic rows are the stock ORFS flow.

| row | limit | tt | ss | ff |
|---|---|---|---|---|
| model_agreement | ≤ 20 % | 1.217 | 6.87 | 2.203 |
| static_phase_error | ≤ 10 ps | 0.045 | 2.788 | 0.5485 |
| loop_settled | ≤ 1 ps | 0.0783 | 0.1181 | 0.1011 |
| power | ≤ 20 mW | 6.225 | — | — |
| loop_bandwidth | 10–20 MHz | 13.02–16.63 (18 values) | 14.16, 14.19, 12.68, 13.64, 13.45, 12.24, 12.74, 12.62, 11.38, 12.64, 10.81, 11.3 | 18.81, 17.33, 16.92, 18.28, 17.2, 16.22, 17.07, 17.06, 15.3, 17.2, 15.41, 15.42 |
| phase_margin | ≥ 55 deg | 65 | 60.51 | 64.97 |
| cold_lock | ≤ 3 us | 1.839 | 1.935 | 1.659 |
| relock | ≤ 1.5 us | 1.034 | 1.126 | 0.9419 |
| random_jitter | ≤ 4 ps | 3.756 | — | — |
| logic_setup_slack | ≥ 0 ps | 281.6 | — | — |
| logic_hold_slack | ≥ 0 ps | 27.89 | — | — |
| logic_violations | ≤ 0 | 0 | — | — |
| supply_jitter (stretch) | ≤ 1.5 ps | **193.3** | **159.5** | **324** |
| duty_cycle (stretch) | 48–52 % | 49.08–51.18 (30 values) | 48.58–51.24 (31 values) | 48.48–51.54 (31 values) |
| vco_fmin | ≤ 2.9 GHz | 1.646 | 1.718 | 1.815 |
| vco_fmax | ≥ 4.1 GHz | 5.53 | 4.885 | 5.972 |
| band_overlap | ≥ 2 % | 4.902 | 3.151 | 7.727 |
| divider_headroom | ≥ 10 % | 271.9 | 230.9 | 246.1 |
| reference_spur | ≤ -35 dBc | -87.64 | -89.64 | -84.53 |
| pump_mismatch | ≤ 2 % | 0.0705 | 0.0869 | 0.08 |
| pump_mismatch_seeds | ≤ 2 % | 1.045 | 0.8795 | 1.371 |
| logic_failures | ≤ 0 | 0 | — | — |
| small_step_error | ≤ 10 % | 5.303 | 2.539 | 6.798 |
| loop_start_settled | ≤ 0.5 ps | 0.0783 | 0.1181 | 0.1011 |
| pump_table_reach | ≤ 0 mV | 0 | 0 | 0 |
| pump_mismatch_seeds_temps | ≤ 2 % | 1.262 | 1.167 | 1.371 |
| pump_loop_pm | ≥ 45 deg | 68.98 | 74.54 | 59.4 |
| v2i_pole | ≥ 200 MHz | 683 | 432.7 | 1019 |
| v2i_copy | ≤ 1 % | 0.0398 | 0.0548 | 0.0354 |
| ring_supply_sens | ≤ 0.1 % | **1.869** | **1.143** | **2.67** |
| div_stalls | ≤ 0 | 0 | 0 | 0 |
| near_window | ≤ 5 ps | 3.23 | 4.38 | 3.65 |

Every row gave a value at every corner in that run. Missed: supply_jitter (stretch: 193.3 / 159.5 /
324.0 ps pp at tt / ss / ff against 1.5) and ring_supply_sens (FC-5: three recorded repairs failed;
CL-8's fourth design untried), both on `signoff/pending`. duty_cycle (stretch) is met at every corner
and seed on FC-6's second level shifter (48.48–51.54 %). Open on the list too: the near window with
R crossed, the whole-loop kick, the vco table's rshunt, CI's time and the release run.

Other figures, each from the run named; "same run" below is the clean-clone run of e11e7dd (these lines
were not re-read on the runs of f31ef97 and 0f92d55: their figures are in the table above and in
`docs/datasheet.md`), "this run" the run of 0f92d55 above:
- Random jitter by mode (`model`, same run; ps rms 1–250 MHz at each mode's lock point, ÷6 / ÷7 /
  ÷8): tt 3.595 / 3.350 / 3.089, ss 3.696 / 3.477 / 3.347, ff 4.212 / 4.024 / 3.744 (the row is at
  tt and takes the worst mode, ÷6). By source at tt ÷6: ring 3.26 ps (82 % of the variance), V-to-I
  and band DAC 1.48 (17 %), pump and filter 0.23, bias and reference mirror 0.12, PFD 0.09,
  divider 0.08, buffer 0.08. The kit's model cards carry no flicker-noise parameters: every
  device's flicker noise in this estimate is the simulator model's default. Against the
  architecture's budget lines the ring is over its 2.0 ps and the RSS over 3.1 ps in every mode but
  ÷8 at tt (docs/design-notes.md).
- Loop figures at each mode's lock point and both ends of its kept band's lock range (`model`, same
  run): the pump's measured charge slope is 0.91–0.97 of its table current at every corner (1.17–1.35
  before the switch drive was repaired); phase margin worst 64.73° (tt), 60.52° (ss), 64.98° (ff).
  Bands (trim codes) at ÷6/÷7/÷8: tt 5 (3), 7 (5), 9 (8); ss 6 (4), 8 (7), 11 (11); ff 4 (1), 6 (4),
  8 (7). The logic's reset trim table is round(1.308 b − 3.70), 0..15, with band 4 at 1.
- Relock for each change (`model`, same run; µs, tt / ss / ff): 8→6 1.030 / 0.850 / 0.938,
  6→7 1.034 / 0.938 / 0.942, 7→8 1.034 / 1.034 / 0.938, 8→7 1.030 / 0.842 / 0.938, 7→6
  1.030 / 0.850 / 0.842, 6→8 0.934 / 1.034 / 0.942. FC-8 (judged): the model closed from vctrl at
  vdd locks in every mode (tt 0.338–0.382 µs, ss 0.410–0.448 µs, ff 0.248–0.260 µs).
- Locked run (`loop`, this run; 100 / 100 / 60 cycles at tt / ss / ff): the start of +9.16 / +8.92 /
  +9.30 ps reads +0.40 / −0.66 / +0.56 ps over cycles 9–11; 10-cycle means over the last windows
  −0.049, −0.045 (tt), −2.835, −2.788 (ss), +0.508, +0.548 ps (ff); every feedback period holds 8 ck
  periods. Lock points: band 9 at 0.3090 V (tt), band 11 at 0.2919 V (ss), band 8 at 0.3200 V (ff).
  At ss the error still moves about 0.05 ps a window at the end: the loop's own pole-zero doublet
  (R C1 = 84 ns, 42 cycles), which the model puts 0.15 / 0.28 ps short of settled at cycles 91–100
  at tt / ss, inside the architecture's 1 ps start-up tail line (CL-7, `docs/review.md`). The step
  and loop benches share one lock point and parameter set a corner (`wholeloop.shared_lock`).
  small_step_error: the model on those parameters against that run, worst 5.30 / 2.54 / 6.80 % of
  the start.
- Static error with doubled wires (CL-6; `signoff sim signoff/petring.toml loop --corner ss`, with
  and without `--at wire_pump=2 --at wire_ring=2`, on ac399a5's circuits): 2.954 → 3.057 ps (before
  the switch drive was repaired, 2.53 → 4.99 ps).
- Reference spur (`spur`, this run): worst −84.53 dBc (ff, over −40 and 125 °C); −87.64 dBc at tt.
  A mode whose pump run stops on its time step runs again with chgtol 1e-16 (benches/spur.py).
- Supply ripple (`supply`, this run, stretch): 193.3 / 159.5 / 324.0 ps pp at tt / ss / ff against
  1.5 (pending `stretch_supply_jitter`).
- Oscillator against vdd ± 5 % (`vco`, same run, row `ring_supply_sens`, FC-5): 0.65–2.67 % of f per %
  of vdd at band 8 and at the band nearest 4.0 GHz, over every corner and −40/125 °C.
- Band plan (FC-11): 85 µA steps on a 500 µA base. With the passive spread crossed (`signoff sim vco`
  on 1d509bc, the run of the margin report): ss with R and C −20 % band 0 at 0.2 V 2.571 GHz (−40 °C)
  and 2.284 GHz (125 °C), fmax ≥ 6.76 GHz, overlap ≥ 5.62 %; ff with +20 % fmax 4.345 GHz (125 °C),
  overlap ≥ 3.99 %, headroom ≥ 356 %; every oscillator row met.
- Band DAC step (CL-9; `python3 benches/v2i_char.py --what step`, 2 ps step): 7 → 8 at tt a 12.8 %
  dip and 20.3 % rise for 14 ps, −0.2 fC (44.6 % and −30.3 fC before the bit drivers were scaled).
- Margin report (`docs/wire-report.md`): made on 1d509bc, before this issue's repairs, and not made
  again on them; its figures are those circuits'.
- Pump (`pump`, `pump_seeds`, `pump_loop`, same run): mismatch worst 0.087 % (ss); seeded worst of
  seeds 1–30 1.37 % (ff, also at −40 °C); amplifier loop margin at least 59.4° (ff 125 °C).
- DR-5 (`make dr5` at ss, on 1e391cd's tree: the 100-cycle run): C1 started 2 mV low moves spe_ps by
  −1.243 ps and reads spe_drift_ps 0.917 ps (unmoved 0.114 ps), so the project's row
  loop_start_settled (drift ≤ 0.5 ps) catches it; 2 mV high is caught by loop_settled too (drift
  1.184 ps on ecdd54a's tree). In this run loop_start_settled reads 0.078 / 0.118 / 0.101 ps.
- Release run (`signoff run signoff/petring.toml --release` on 22f5e1f, a clean clone, 48.8 min):
  SIGNOFF OPEN, not signed off: every item passed but ring_supply_sens, unmet and recorded as out
  of reach; the lines of `signoff/pending` without a colon are open work it does not judge.
- DR-6 (`make dr6` at ss, run on e54baf5): the whole loop started with fb 1 ns late against the
  model on parameters measured in the same run: worst difference 68.3 ps at cycle 10 (6.9 % of the
  start, the model pulling in faster), both within 10 ps of their settled error from cycle 139.
- Plots: `docs/lock.png` (the `loop` bench at tt) and `docs/relock.png` (the `model` bench's tt
  parameters with the RTL in Icarus) are drawn from the clean-clone run of 8375da1, as their titles
  say (not re-drawn on this run); `docs/phase-noise.png` is from the run of f71e337 (the first-cut
  level shifter; it shows ÷8, not the worst mode); `docs/tuning.png` is `make tuning` on 0f92d55 (FC-6's second level shifter as the ring's load);
  `docs/mode-switch.png` is the RTL with the model on the case files of f77b33c (FC-6's second
  level shifter).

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
whole-loop benches kept a finer time step once a run needed it). The review-repairs issue built
the calibrated-loop review's repairs (CL-1 to CL-7, CL-9 and the minor points, `docs/review.md`):
the PFD's outputs drive the pump's switch gates to the rails through tapered drivers, the pump's
UP stacks are shorter and wider (its current flat within 1.8 % to 0.40 V at ss), the pump's small-
signal gain is measured as the slope of charge a cycle against offset near lock
(`benches/charge_slope.py`) and the model's loop figures use it at both ends of each kept band's
lock range, random jitter is judged in the worst mode, the search's tolerance covers the band plan's
widest step, the overrides act through a start only, the band DAC's bit drivers scale with their
switches, the locked run lasts 100 / 100 / 60 cycles, and the project's rows small_step_error and
pump_mismatch_seeds_temps. The flow issue added the logic's stock ASAP7 OpenROAD flow (`flow/`, bench
`flow`, `make flow`) and its planted SDC fault, the datasheet and the mode-switch timing view,
the `duty` bench (benches/duty.py) and FC-6's level shifter (the second attempt: a degenerated pair
buffers the ring before the AC coupling; the first, AC-coupled at the ring, met the duty row but was
reverted), and FC-7's repair: the PFD's `near` window from an RC delay against gates
(spice/pfd.sp, pfd_near), gated by the `near` bench and the project's row `near_window` (both edges
within 25 ± 5 ps, unseeded and seeds 1–30; figures in `docs/review.md`, FC-7, and
`docs/near-window.png`; open: the window's margin with R crossed, `signoff/pending`). Not built yet:
CL-8's fourth ring design. Every row and deliverable not met or not built stands in `signoff/pending` with its
reason. How the blocks meet: `docs/interfaces.md` (the logic's pins and register map:
rtl/petring_regs.sv); each design failure met, with cause and fix: `docs/design-notes.md`; the
review findings and what covers each: `docs/review.md`.

The datasheet, `docs/datasheet.md`: pins, modes, register map, operating conditions, how the
serializer uses the clock and lock flag, and every figure of a sign-off run marked model or schematic
(`make datasheet RUN=... RUNNAME=...`, benches/datasheet.py).
The mode-switch timing view, `docs/mode-switch.png` (`make mode-switch`, benches/mode_switch.py):
clk_out's period and the lock flag through the six mode changes, the RTL with the model, with its
table in the datasheet.

![tuning](docs/tuning.png) ![lock](docs/lock.png) ![relock](docs/relock.png) ![phase noise](docs/phase-noise.png) ![mode switch](docs/mode-switch.png)

## Set-up and the two commands

On a fresh machine with the tools below, from a clone of this repository:

    make lock            # makes build/venv, then the main job: the locked loop at typical
    make test            # makes build/venv, runs pytest and the whole sign-off (what .ci/run calls)

`make lock` prints its progress as it goes (each oscillator run of the lock-point search, then every
10 reference cycles of the locked run, with the time so far), then spe_ps, spe_drift_ps and power_mw
of the locked 4.0 GHz run at tt, and draws `docs/lock.png`. It takes about 18 minutes on an idle
machine (`make lock` on the circuits and benches of 03a1968: lock point and parameters 214 s,
locked run 874 s, 18.2 min in all). `make sim BENCH=model CORNER=ss` runs one bench at one corner; `make tuning`
redraws `docs/tuning.png`; `make cases` regenerates the model's parameter files in `tests/cases/`;
`make dr5` runs the DR-5 case; `make dr6` the DR-6 run (the whole loop at ss with fb 1 ns late
against the model, 44 min on one core); `make beh` runs the behavioural loop around the real loop filter;
`make wire-report` runs every bench with corners once more with the pump's and ring's wire loads
doubled, and the oscillator bench with FC-11's crossed passive spread, and writes `docs/wire-report.md`
(recorded, not in CI: about 2.5 core-hours).
`make flow` takes the logic through the stock ASAP7 OpenROAD flow on one core and prints the three
flow rows (`signoff sim signoff/petring.toml flow --out build/flow1` on the tree of f10ad96: 439 s
for `flow/run.sh`, 7.3 min in all).
`bash .ci/run` is what CI runs: it makes the venv, installs into it and calls `make test`.

Tools the project needs, not installed by it: ngspice (with OSDI), the ASAP7 kit under `$PDK_ROOT`,
OpenROAD's flow scripts (ORFS) under `$FLOW_HOME` with `openroad`,
Icarus Verilog, Verilator, Yosys (with read_slang), GNU make, Python 3.11 with venv, and `signoff`,
the project's sign-off tool. The last line `signoff run` prints is its verdict: only **SIGNOFF
PASS** is signed off. SIGNOFF OPEN means that everything that failed is on the list of what is not
met yet, `signoff/pending`, which CI prints.

## Run time

`.ci/run` ends by printing its own time on the host it ran on: wall and CPU, each sign-off point's
wall time and ngspice CPU (`benches/run_time.py` on the run's folder), and the host's yardstick, the
duty bench's ngspice CPU at ff. No wall clock decides a result: every ngspice run and tool run
stops only on its own CPU time (five times its idle run or more), and signoff's `minutes` for each
bench is at least three times its idle point, so a loaded or slower host gives the same verdict,
later.

| run (`.ci/run`, clean clone, empty HOME, 8 cores) | wall | CPU | spec / faults | yardstick | verdict |
|---|---|---|---|---|---|
| 43b6f01, idle (a change to the documents only; `CI=true`) | 65.4 min | 6.76 core-hours (user 401.4 min, sys 3.9) | 2,402 / 1,483 s | 214 s | SIGNOFF OPEN, exit 0; loop at tt 27.4 min of wall |
| d094d4f, idle (the CPU-limit change's last code; `CI=true`) | 57.1 min | 5.86 core-hours (user 348.1 min, sys 3.5) | 2,084 / 1,300 s | 190 s | SIGNOFF OPEN, exit 0; values.csv equal to 33e227f's |
| 33e227f, idle | 54.6 min | 5.60 core-hours (user 332.2 min, sys 3.5) | 1,959 / 1,282 s | 199 s | SIGNOFF OPEN, exit 0 |
| 33e227f beside eight busy loops (`while :; do :; done`, nice 0) | 108.5 min | 6.75 core-hours (user 401.6 min, sys 3.6) | 4,524 / 1,927 s | 252 s | SIGNOFF OPEN, exit 0; values.csv equal to the idle run's |
| 0f92d55, idle, another host of this kind | 51.1 min | 5.45 core-hours | 1,977 / 1,056 s | not printed | SIGNOFF OPEN |
| bda65c2 on the review's host, one niced simulation beside it | 95.6 min | 10.3 core-hours | — / 2,137 s | duty ff 373 s of wall | SIGNOFF FAIL (wall-clock guards, FS-10) |

Both budgets, 45 minutes and 4 core-hours, are missed (pending `ci_time`). The review's host runs
the duty bench 1.9 times slower than the host of 33e227f's runs (373 against 200 s at ff, 263 against
134 s at tt), so an idle run there would take about 100 minutes; on a 2-core machine the same CPU
would take about three hours. `make lock` alone takes 18.2 min on an idle machine. After these two
runs the `minutes` of step, loop, model and flow were raised to twice their points beside the busy
loops (step 42.6 min at ff came within 2.4 min of its 45) and the parameter runs' CPU limit to
1,800 s; no other limit came near (the largest run stopped at 24 % of its CPU limit, beside the
busy loops).

Where the idle run of 33e227f spent its ngspice CPU, by bench (run_time.py): loop 3,410 s, model
3,322 s and its copy in the trim fault 3,793 s, vco 1,421 s, step 1,368 s, near 1,267 s, spur 968 s,
the pump fault's copy 714 s, supply 686 s, duty 441 s, div_modes 434 s, pump, pump_seeds and
pump_loop 520 s together; the logic and the flow, with their faults' copies, 1,689 s of wall on one
core each. The longest points, each under the 25 minutes a corner asked in that run: `loop` 21.3–22.4 min a corner (23.1 at tt in d094d4f's run) (the locked run 820–944 s of CPU),
`step` 12.6–17.2 min (ff waits on the loop bench's lock point), `model` 7.8–10.0 min (three ngspice
runs at once; 8.1–13.2 min in the trim fault's copy). In 43b6f01's run, on a host whose yardstick
read 214 s, `loop` took 25.5–27.4 min of wall a corner (22.1–23.9 min of ngspice CPU), past the
25 minutes (pending `ci_time`).

## Layout

| folder | what |
|---|---|
| `spice/` | one block a file (`pfd cp lf bias v2i ring ls div buf`), the top level `petring.sp` |
| `rtl/` | the calibration logic, one module a function; top `petring_logic.sv` |
| `flow/` | the logic's OpenROAD flow: `config.mk`, `petring.sdc`, `run.sh` (the flow into a run folder), `sta.tcl` (the finished design at each library corner), `post_synth.tcl` |
| `model/` | the loop model: parameter file and checks, edge-by-edge loop, plant for cocotb, small-signal loop, step and acquisition runs, the ring's response fit |
| `benches/` | the sign-off benches (`pll.py` with `params.py`, `charge_slope.py`, `noise.py`, `wholeloop.py`, `ringstep.py`; `vco.py`, `pump.py`, `pump_loop.py`, `div_modes.py`, `near.py`, `duty.py`, `logic.py`, `flow.py`), `datasheet.py` and `mode_switch.py` (the datasheet's tables and the mode-switch view), the block design benches (`*_char.py`), the behavioural loop, the measurement code and the plots, `dr5_model.py` (DR-5 in the model), `results_table.py` (the results table below), `run_time.py` (a sign-off run's time by bench, which `.ci/run` prints) |
| `signoff/` | the configuration `petring.toml`, the locked limits copy, `pending` |
| `tests/` | pytest (`test_*.py`), the cocotb bench (`cocotb/`), the model's parameter files (`cases/`, generated by `make cases`), the planted faults (`faults/`) |
| `docs/` | the datasheet, how the blocks meet, design notes, the review table, plots |
