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

RESULTS_TABLE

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

## Layout

| folder | what |
|---|---|
| `spice/` | one block a file (`pfd cp lf bias v2i ring ls div buf`), the top level `petring.sp` |
| `benches/` | the sign-off benches (`vco.py`, `pump.py`, `loop.py`), the block design benches (`*_char.py`), the behavioural loop, the measurement code and the plots |
| `signoff/` | the configuration `petring.toml`, the locked limits copy, `pending` |
| `tests/` | pytest cases (`cases/`, `fixtures/`) and the planted faults (`faults/`) |
| `docs/` | how the blocks meet, design notes, the review table, plots |
