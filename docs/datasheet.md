# petring — datasheet

The datasheet of petring: what it is, its pins, modes, registers and operating conditions, how the
serializer uses its clock and lock flag, and every figure of one sign-off run marked "model" or
"schematic". The figures sections are generated (each says by what); the rest is written by hand.

## What it is

petring is a clock-multiplying charge-pump ring PLL for the transmit serializer of a short-reach
serial link: a 500 MHz reference multiplied by 6, 7 or 8 gives 3.0, 3.5 or 4.0 GHz at `clk_out`,
into the serializer's 20 fF clock load. It is a pre-layout design on the ASAP7 predictive 7 nm
FinFET kit, delivered as:

- the analog macro: hand-written SPICE, one block a file (`spice/`), the top level
  `spice/petring.sp` (subcircuit `petring`): PFD, charge pump with a replica error amplifier,
  second-order passive filter (ideal R and C), bias, V-to-I with a 4-bit band DAC, three-stage
  differential ring, level shifter, static ÷6/7/8 divider, output buffer;
- the calibration logic: synthesisable SystemVerilog (`rtl/`, top `petring_logic`), clocked at
  250 MHz from the halved reference: start-up sequencer, band search by fb counts, pump-current trim
  by band, lock and loss-of-lock detection, register port;
- the loop model (`model/`), which takes its parameters from transistor benches at each corner and
  carries the cold start, mode changes, loop figures and random jitter.

Nothing is drawn: every transistor figure below is from a netlist with the specification's wire
loads (0.15 fF on each net inside a block, 1 fF on each net between blocks), not from extraction.

## Operating conditions

| quantity | value |
|---|---|
| supply `vdd` | 0.70 V ± 5 % (0.665 to 0.735 V) |
| temperature | −40 to 125 °C |
| corners judged | tt 0.70 V 25 °C; ss 0.665 V 125 °C, R and C +20 %; ff 0.735 V −40 °C, R and C −20 %; the oscillator, pump, spur and V-to-I rows also at −40 and 125 °C at every corner |
| reference `ref` | 500 MHz, full-swing CMOS square wave; every figure here is on an ideal (noiseless) reference: the reference's own jitter reaches `clk_out` through the jitter transfer below |
| bias `iref` | 10 µA pushed into `iref` from `vdd` (an ideal source in every bench) |
| output load | `clk_out` into 20 fF (the serializer's clock pin) |
| control pins | static CMOS levels, 0 or `vdd` |
| passives | ideal resistors and capacitors with a 20 % spread over corners; the filter is R = 2.1 kΩ in series with C1 = 40 pF, C2 = 0.4 pF across |
| mismatch | threshold offset 20 mV/√(fins) sigma per device, in the seeded runs (seeds 1 to 30) |

## Pins

The analog macro (`spice/petring.sp`, ports in the order of the subcircuit):

| pin | dir | what |
|---|---|---|
| `ref` | in | 500 MHz reference, to the PFD (and to the logic's `ref_clk`) |
| `iref` | in | 10 µA bias current, into an NMOS diode |
| `rst_n` | in | the PFD's reset, active low (holds UP and DN low) |
| `bias_en` | in | bias on (the pump's and the DAC's currents) |
| `settle` | in | 1 shorts the band DAC's gate-line filter resistor (fast band steps during a search) |
| `pre` | in | 1 ties the filter to vmid (≈ vdd/2) and opens the pump's switches |
| `pump_en` | in | 0 opens both pump switches |
| `b0`..`b3` | in | band code (b = 8·b3 + 4·b2 + 2·b1 + b0): 85 µA steps on a 500 µA base into the ring |
| `icp0`..`icp3` | in | pump trim code: Icp = (10/3) × 2.5 µA × (16 + code), 200 µA at code 8 |
| `sel0`, `sel1` | in | divide ratio: 00 ÷6, 01 ÷7, 10 ÷8 (11 divides by 8; the logic never drives it); taken at the divider's terminal count |
| `div_rst_n` | in | 0 holds `fb` low and clears the divider |
| `clk_out` | out | the output clock: the ring through the level shifter and a tapered inverter chain, into 20 fF |
| `fb` | out | the divided clock, one rising edge a divided period (to the logic's `fb`) |
| `near` | out | 1 when the last ref/fb edge pair lay within about ±25 ps, registered on each `ref` edge (to the logic's `pfd_near`) |
| `vctrl` | out | the filter node (observation only) |
| `vdd`, `vss` | supply | |

The logic (`rtl/petring_logic.sv`; every output is a flop with a reset value, so nothing reaches
the analog pins from an unknown state):

| pin | dir | what |
|---|---|---|
| `ref_clk` | in | the reference (`ref`; `ref` is a SystemVerilog keyword) |
| `rst_n` | in | asynchronous reset, active low; synchronised inside |
| `fb`, `pfd_near` | in | from the macro's `fb` and `near` (each crosses into `clk_cal` through synchronisers) |
| `reg_we`, `reg_re`, `reg_addr[3:0]`, `reg_wdata[15:0]` | in | register port, synchronous to `clk_cal` |
| `reg_rdata[15:0]` | out | read data, valid the cycle after `reg_re` |
| `clk_cal` | out | ref/2 = 250 MHz, the logic's clock and the register port's |
| `band[3:0]`, `icp[3:0]`, `sel[1:0]`, `pre`, `pump_en`, `bias_en`, `settle`, `div_rst_n` | out | to the macro's pins of the same names (`band` to `b0`..`b3`, `icp` to `icp0`..`icp3`, `sel` to `sel0`, `sel1`) |
| `lock` | out | the loop is locked: `near` has held for 16 samples of `clk_cal` (64 ns) and a 32-cycle fb count was right |
| `lol` | out | sticky: lock was lost once locked (also STATUS.lol) |
| `cal_fail` | out | the search's kept band was out of tolerance, or no lock within 1 µs of closing or of a loss of lock; the loop is left open at vmid |
| `busy` | out | 1 unless locked or failed |

## Modes

| MODE | ratio | clk_out | period |
|---|---|---|---|
| 0 | ÷6 | 3.0 GHz | 333.3 ps |
| 1 | ÷7 | 3.5 GHz | 285.7 ps |
| 2 (reset) | ÷8 | 4.0 GHz | 250.0 ps |
| 3 | refused: the ratio stays, STATUS.bad_mode is set | | |

The band each mode keeps at each corner is in "Lock times by change" below.

A valid MODE write re-runs the calibration from its preset step: `lock` falls, vctrl is preset to
vmid with the pump open, the band search starts again from band 8 (three short and two long fb-count
windows), the pump trim of the kept band is loaded, the pump closes and `lock` rises once `near` has
held. The divider takes the new ratio at its terminal count. The bias stays on, so `clk_out` never
stops during a change; its period moves with each band the search tries (below).

## Register map

Synchronous to `clk_cal`; unlisted addresses read 0 and ignore writes (`rtl/petring_regs.sv`).

| addr | name | bits | reset |
|---|---|---|---|
| 0x0 | CONTROL | [0] start (write 1: re-run the whole calibration, with a 2-cycle `div_rst_n` pulse; reads 0); [1] band_ovr, [2] icp_ovr (1: the pins take BAND / ICP's override values) | 0 |
| 0x1 | MODE | [1:0] ratio: 0 ÷6, 1 ÷7, 2 ÷8; a write of 3 is refused (STATUS.bad_mode); a valid write re-runs the search | 2 |
| 0x2 | STATUS | [0] lock, [1] lol, [2] cal_fail, [3] busy, [4] bad_mode, [11:8] sequencer state (0 reset, 1 bias wait, 2 preset, 3 search, 4 trim, 5 lock detect, 6 locked, 7 failed); lol and bad_mode are sticky, cleared by writing 1 to them | 0 |
| 0x3 | BAND | read [3:0] band on the pins, [11:8] override value; write [3:0] override value | 8 |
| 0x4 | ICP | read [3:0] icp on the pins, [11:8] override value; write [3:0] override value | 8 |
| 0x5 | COUNT | read [7:0] last fb count, [15:8] the count kept by the last search | 0 |
| 0x8–0xB | TRIM | the pump trim code of each band, four 4-bit entries a register (band 4k+j at bits [4j+3:4j] of 0x8+k); reset entry b = round(1.308 b − 3.70) clamped to 0..15, band 4 at 1 | table |

The overrides and their values act through a start only: they are taken at the sequencer's preset
step, which every start passes (CONTROL.start, a valid MODE write, the cold start); a write alone
moves no pin.

## Start-up

After `rst_n` rises: 0.8 µs of bias wait (`bias_en` = 1, `settle` = 1, divider held), 64 ns of
preset, the band search, the trim, the pump closed, and `lock` rising once `near` has held with the
count right (cold-start times in "Lock times by change"; the specification allows 3 µs). `cal_fail`
instead of `lock` means the search's band was out of tolerance or the loop did not lock within 1 µs
of closing; CONTROL.start runs the calibration again.

The band and the pump trim are chosen at the temperature and supply of the calibration and held
until the next start (the cold start, CONTROL.start or a valid MODE write). A later change of die
temperature or supply moves the lock point within the kept band and can take it out of reach: at
ss, a band kept at one end of the temperature range cannot lock at the other, so `lock` falls and
`cal_fail` rises, with the loop open at vmid. Write CONTROL.start after a large change of die
temperature or supply. No change of temperature or supply is given here that a calibration is sure
to hold: every run here that calibrates does so at its corner's own temperature and supply and then
holds both, but for the supply bench's 10 mV of ripple.

## The clock and the lock flag, as the serializer sees them

The timing view `docs/mode-switch.png` and the table below it come from the RTL in Icarus closed
around the loop model (tests/cocotb/closed_loop.py, the rig of the `model` bench) through a cold
start at ÷8 and the six changes ÷8 → ÷6 → ÷7 → ÷8 → ÷7 → ÷6 → ÷8, with `clk_out`'s period taken
from the model's oscillator edges (every cycle). Marked **model**: the band DAC steps at once in the
model, and the model has no random source.

What the serializer must do:

1. **Stop the serializer before writing MODE** (or CONTROL.start): hold it in reset, or gate its
   clock. `lock` falls one `clk_cal` cycle after the edge that takes the write, at the same edge at
   which `pre` presets the filter to vmid (the first band step follows a cycle later), so the
   oscillator moves as `lock` falls: its fall gives no warning, and in the serializer's clock domain
   it arrives only after the serializer's own synchroniser.
2. **Wait for `lock` = 1** (the pin, or STATUS.lock), synchronised into the serializer's domain by
   two flops, then release the serializer. Allow the specification's 1.5 µs from the write (the
   longest in the runs below is 1.218 µs, ss ÷7 → ÷6); treat `cal_fail` = 1, or no lock within 3 µs, as a
   failed change and write CONTROL.start.
3. **If the serializer's clock keeps running through a change**, its data is not valid until `lock`
   rises, and its clock tree and any logic on `clk_out` must work over the whole span of periods in
   the table: the shortest and longest `clk_out` cycle while `lock` is low. These are the model's
   edges; at transistor level a band step also bends the ring's current for about 14 ps (the V-to-I
   bench's band step, 7 → 8 at tt: a 12.8 % dip and 20.3 % rise, `python3 benches/v2i_char.py
   --what step`, design notes), which shortens or lengthens the cycle in flight further than the
   model shows: keep a margin beyond the table's bounds.
4. **In lock**, `lock` falls by itself when `near` has been missing for 16 `clk_cal` samples (64 ns)
   or an fb count is off by two (loss of lock; `lol` is set and sticky): treat it as in 1, stop the
   serializer and wait for `lock` again; the sequencer returns to lock detection without a new
   search, with the band and trim of the last calibration (which a change of die temperature or
   supply since then can leave out of reach: see "Start-up"), and raises `cal_fail` if lock does not
   return within 1 µs; then write CONTROL.start.

While locked the period read on the model is within a few hundredths of a picosecond of the
mode's (the model has no noise: the random jitter, 3.76 ps rms at tt in the worst mode, the duty
cycle, 48.48-51.54 % over every corner and seed, and the supply-ripple jitter, 159-324 ps pp
against the stretch row's 1.5, are in the figures below, from the clean-clone run of 0f92d55).

![mode switch](mode-switch.png)

<!-- BEGIN generated by benches/mode_switch.py: do not edit by hand -->

Generated by `benches/mode_switch.py` (`make mode-switch`): make mode-switch (benches/mode_switch.py, RTL in Icarus with the model), commit f77b33c; parameters: tt: tests/cases/params_tt.json (python3 benches/params.py --corner tt --out tests/cases/params_tt.json (commit 12b2544 with uncommitted changes in spice/ or benches/), corner tt at 25 C, from the transistor benches); ss: tests/cases/params_ss.json (python3 benches/params.py --corner ss --out tests/cases/params_ss.json (commit 12b2544 with uncommitted changes in spice/ or benches/), corner ss at 125 C, from the transistor benches); ff: tests/cases/params_ff.json (python3 benches/params.py --corner ff --out tests/cases/params_ff.json (commit 12b2544 with uncommitted changes in spice/ or benches/), corner ff at -40 C, from the transistor benches). CPU: 38 s of CPU (36 s wall, one core) for 3 corners. Over every change and corner run: the shortest clk_out period while lock is low is 209.3 ps (4.78 GHz; tt, ÷6 → ÷8), the longest 376.5 ps (2.66 GHz; ss, ÷8 → ÷6); lock rises at the latest 1.126 µs after the write (ss, ÷7 → ÷8). Times are from the clk_cal edge that takes the write; "lock falls" is the first reference period read with lock low (the bench reads the pins each 2 ns, and the model takes them one reference period after the logic sets them).

| change | corner | lock falls (ns) | lock rises (µs) | bands on the pins | shortest / longest period while lock is low (ps) | the same as GHz | period in the 200 ns after lock (ps) |
|---|---|---|---|---|---|---|---|
| ÷8 → ÷6 | tt | 5.9 | 0.938 | 4 5 6 8 9 | 244.0 / 353.1 | 4.098 / 2.832 | 333.23 to 333.47 (nominal 333.33) |
| ÷8 → ÷6 | ss | 5.9 | 1.030 | 4 6 7 8 11 | 246.0 / 376.5 | 4.065 / 2.656 | 333.33 to 333.36 (nominal 333.33) |
| ÷8 → ÷6 | ff | 5.9 | 0.846 | 4 5 6 8 | 241.3 / 348.6 | 4.145 / 2.868 | 333.30 to 333.39 (nominal 333.33) |
| ÷6 → ÷7 | tt | 5.9 | 1.030 | 4 6 7 8 | 258.8 / 348.2 | 3.864 / 2.872 | 285.67 to 285.79 (nominal 285.71) |
| ÷6 → ÷7 | ss | 5.9 | 0.850 | 6 8 9 10 12 | 234.7 / 333.8 | 4.261 / 2.995 | 285.67 to 285.75 (nominal 285.71) |
| ÷6 → ÷7 | ff | 5.9 | 0.842 | 4 6 7 8 | 241.3 / 340.9 | 4.145 / 2.933 | 285.68 to 285.76 (nominal 285.71) |
| ÷7 → ÷8 | tt | 5.9 | 1.026 | 6 8 9 10 12 | 209.3 / 295.8 | 4.778 / 3.381 | 249.95 to 250.07 (nominal 250.00) |
| ÷7 → ÷8 | ss | 5.9 | 1.126 | 8 10 11 12 | 230.3 / 286.6 | 4.342 / 3.489 | 249.99 to 250.02 (nominal 250.00) |
| ÷7 → ÷8 | ff | 5.9 | 0.942 | 4 6 7 8 | 235.9 / 340.9 | 4.239 / 2.933 | 249.97 to 250.04 (nominal 250.00) |
| ÷8 → ÷7 | tt | 5.9 | 0.942 | 4 6 7 8 | 247.5 / 348.2 | 4.040 / 2.872 | 285.67 to 285.79 (nominal 285.71) |
| ÷8 → ÷7 | ss | 5.9 | 0.846 | 8 9 10 11 12 | 234.7 / 288.2 | 4.261 / 3.470 | 285.70 to 285.73 (nominal 285.71) |
| ÷8 → ÷7 | ff | 5.9 | 0.846 | 4 6 7 8 | 241.3 / 340.9 | 4.145 / 2.933 | 285.69 to 285.76 (nominal 285.71) |
| ÷7 → ÷6 | tt | 5.9 | 0.942 | 4 5 6 8 | 258.8 / 353.3 | 3.864 / 2.830 | 333.23 to 333.47 (nominal 333.33) |
| ÷7 → ÷6 | ss | 5.9 | 1.026 | 4 6 7 8 | 285.2 / 376.5 | 3.506 / 2.656 | 333.33 to 333.38 (nominal 333.33) |
| ÷7 → ÷6 | ff | 5.9 | 0.934 | 4 5 6 8 | 241.3 / 345.5 | 4.145 / 2.894 | 333.28 to 333.40 (nominal 333.33) |
| ÷6 → ÷8 | tt | 5.9 | 1.034 | 4 8 9 10 12 | 209.3 / 348.1 | 4.778 / 2.873 | 249.98 to 250.03 (nominal 250.00) |
| ÷6 → ÷8 | ss | 5.9 | 1.126 | 6 8 10 11 12 | 229.4 / 333.9 | 4.359 / 2.995 | 249.99 to 250.02 (nominal 250.00) |
| ÷6 → ÷8 | ff | 5.9 | 0.942 | 4 6 7 8 | 235.9 / 340.9 | 4.239 / 2.933 | 249.97 to 250.04 (nominal 250.00) |

<!-- END generated by benches/mode_switch.py -->

## Plots

Each plot names the run that made it in its title or footnote.

- `docs/mode-switch.png`: the timing view above (`make mode-switch`; model with the RTL).
- `docs/relock.png`: band, vctrl and lock through the ÷6 → ÷8 change at tt (model with the RTL;
  the `model` bench's tt parameters of the clean-clone sign-off run of 8375da1).
- `docs/lock.png`: the locked run at ÷8, tt, from 10 ps of phase error (schematic: the whole loop
  on transistors; clean-clone sign-off run of 8375da1).
- `docs/tuning.png`: the oscillator's 16 bands against vctrl at tt 125 °C (schematic; sign-off
  run of f71e337, the same oscillator).
- `docs/phase-noise.png`: phase noise by source at tt, ÷8 (model on transistor noise sources;
  sign-off run of f71e337; ÷8 is not the worst mode: the random jitter row takes ÷6).

![relock](relock.png) ![lock](lock.png) ![tuning](tuning.png) ![phase noise](phase-noise.png)

## Figures

<!-- BEGIN generated by benches/datasheet.py: do not edit by hand -->

Generated by `benches/datasheet.py` (`make datasheet RUN=... RUNNAME=...`) from the clean-clone sign-off run of 0f92d55 (.ci/run): its `spec/values.csv`, `report.json` (verdict OPEN) and the `model` bench's folders. Every figure in this part is from that run, at the corner named; nothing here judges a row (signoff does).

### Figures by row

Each cell is the worst value at that corner (over the corner's −40 and 125 °C runs where the temperature column names them, else at the corner's own temperature: tt 25 °C, ss 125 °C, ff −40 °C); a row with a lower and an upper limit gives the range of its points; bold is outside the limit; "—" is a corner the row does not run at. Everything on transistors is pre-layout, on the kit's predictive models, with the specification's wire loads. The mark follows the bench that makes the figure (the bench before the dot of the row's figure), except that the two rows that set the model against the transistors (model_agreement, small_step_error) are **model vs schematic**:

- **model**: bench `model`, the loop model (model/) on block parameters that the same bench measured on transistors at that corner; cold_lock and relock with the RTL in Icarus
- **schematic**: bench `step`, the whole loop on transistors (every block), pre-layout
- **schematic**: bench `loop`, the whole loop on transistors (every block), pre-layout
- **schematic**: bench `vco`, bias, V-to-I, ring, level shifter and divider on transistors
- **schematic**: bench `pump`, bias and pump on transistors
- **schematic**: bench `pump_seeds`, bias and pump on transistors, threshold mismatch seeds 1-30
- **schematic**: bench `pump_loop`, bias and pump on transistors, the amplifier's loop broken
- **schematic**: bench `spur`, bias, PFD, pump, filter on transistors, the corner's oscillator gain
- **schematic + model**: bench `supply`, the ring-to-buffer path on transistors, the loop's answer from the model
- **schematic**: bench `div_modes`, the divider on transistors
- **schematic**: bench `duty`, ring, level shifter, divider and buffer on transistors at the 4.0 GHz point, unseeded and seeds 1-30
- **schematic**: bench `near`, the PFD's near window on transistors, unseeded and seeds 1-30
- **RTL**: bench `logic`, the logic's cocotb cases in Icarus and Verilator, closed around the model
- **flow**: bench `flow`, the logic through the stock ASAP7 OpenROAD flow, routed, slow and fast corners

| row | limit | tt | ss | ff | temperature | mark | status |
|---|---|---|---|---|---|---|---|
| model_agreement | ≤ 20 % | 1.217 | 6.87 | 2.203 | the corner's own | model vs schematic | met |
| static_phase_error | ≤ 10 ps | 0.045 | 2.788 | 0.5485 | the corner's own | schematic | met |
| loop_settled | ≤ 1 ps | 0.0783 | 0.1181 | 0.1011 | the corner's own | schematic | met |
| power | ≤ 20 mW | 6.225 | — | — | the corner's own | schematic | met |
| loop_bandwidth | 10 to 20 MHz | 13.02 to 16.63 | 10.81 to 14.19 | 15.3 to 18.81 | the corner's own | model | met |
| phase_margin | ≥ 55 deg | 65 | 60.51 | 64.97 | the corner's own | model | met |
| cold_lock | ≤ 3 us | 1.839 | 1.935 | 1.659 | the corner's own | model | met |
| relock | ≤ 1.5 us | 1.034 | 1.126 | 0.9419 | the corner's own | model | met |
| random_jitter | ≤ 4 ps | 3.756 | — | — | the corner's own | model | met |
| logic_setup_slack | ≥ 0 ps | 281.6 | — | — | the corner's own | flow | met |
| logic_hold_slack | ≥ 0 ps | 27.89 | — | — | the corner's own | flow | met |
| logic_violations | ≤ 0 | 0 | — | — | the corner's own | flow | met |
| supply_jitter (stretch) | ≤ 1.5 ps | **193.3** | **159.5** | **324** | the corner's own | schematic + model | **unmet** (stretch) |
| duty_cycle (stretch) | 48 to 52 % | 49.08 to 51.18 | 48.58 to 51.24 | 48.48 to 51.54 | the corner's own | schematic | met (stretch) |
| vco_fmin | ≤ 2.9 GHz | 1.646 | 1.718 | 1.815 | -40 °C and 125 °C at each corner | schematic | met |
| vco_fmax | ≥ 4.1 GHz | 5.53 | 4.885 | 5.972 | -40 °C and 125 °C at each corner | schematic | met |
| band_overlap | ≥ 2 % | 4.902 | 3.151 | 7.727 | -40 °C and 125 °C at each corner | schematic | met |
| divider_headroom | ≥ 10 % | 271.9 | 230.9 | 246.1 | -40 °C and 125 °C at each corner | schematic | met |
| reference_spur | ≤ -35 dBc | -87.64 | -89.64 | -84.53 | -40 °C and 125 °C at each corner | schematic | met |
| pump_mismatch | ≤ 2 % | 0.0705 | 0.0869 | 0.08 | -40 °C and 125 °C at each corner | schematic | met |
| pump_mismatch_seeds | ≤ 2 % | 1.045 | 0.8795 | 1.371 | the corner's own | schematic | met |
| logic_failures | ≤ 0 | 0 | — | — | the corner's own | RTL | met |
| small_step_error | ≤ 10 % | 5.303 | 2.539 | 6.798 | the corner's own | model vs schematic | met |
| loop_start_settled | ≤ 0.5 ps | 0.0783 | 0.1181 | 0.1011 | the corner's own | schematic | met |
| pump_table_reach | ≤ 0 mV | 0 | 0 | 0 | -40 °C and 125 °C at each corner | schematic | met |
| pump_mismatch_seeds_temps | ≤ 2 % | 1.262 | 1.167 | 1.371 | -40 °C and 125 °C at each corner | schematic | met |
| pump_loop_pm | ≥ 45 deg | 68.98 | 74.54 | 59.4 | -40 °C and 125 °C at each corner | schematic | met |
| v2i_pole | ≥ 200 MHz | 683 | 432.7 | 1019 | -40 °C and 125 °C at each corner | schematic | met |
| v2i_copy | ≤ 1 % | 0.0398 | 0.0548 | 0.0354 | -40 °C and 125 °C at each corner | schematic | met |
| ring_supply_sens | ≤ 0.1 % | **1.869** | **1.143** | **2.67** | -40 °C and 125 °C at each corner | schematic | **unmet** (pending) |
| div_stalls | ≤ 0 | 0 | 0 | 0 | the corner's own | schematic | met |
| near_window | ≤ 5 ps | 3.23 | 4.38 | 3.65 | -40 °C and 125 °C at each corner | schematic | met |

What each row measures (the configuration's own words) and the bench that makes it:

| row | bench | measured as |
|---|---|---|
| model_agreement | `step.error_pct` | largest model-minus-transistor difference in the response to a 100 ps reference phase step over 40 reference cycles, as a share of the step |
| static_phase_error | `loop.spe_ps` | /mean reference-to-feedback edge offset/ over the last ten reference cycles of the 4.0 GHz locked run, before trim |
| loop_settled | `loop.spe_drift_ps` | /change of the mean phase error/ between cycles 21-30 and 31-40 of the locked run |
| power | `loop.power_mw` | supply power of the locked loop at 4.0 GHz, buffer and its 20 fF load included |
| loop_bandwidth | `model.bw_mhz` | open-loop unity-gain frequency after trim, every mode, at both ends of the kept band's lock range, on the pump's measured charge slope (printed for each) |
| phase_margin | `model.pm_deg` | phase margin after trim, every mode, at both ends of the kept band's lock range, with the sampling delay (printed for each) |
| cold_lock | `model.cold_lock_us` | reset release to a true lock flag, band search and trim included |
| relock | `model.relock_us` | mode write to a true lock flag, band search included (printed for each of the six mode changes) |
| random_jitter | `model.rj_ps` | integrated random jitter 1 to 250 MHz, the worst of the three modes, from ISF sensitivities and .noise device noise |
| logic_setup_slack | `flow.setup_slack_ps` | worst setup slack after the stock ASAP7 OpenROAD flow, slow library corner |
| logic_hold_slack | `flow.hold_slack_ps` | worst hold slack after the flow, fast library corner |
| logic_violations | `flow.violations` | routing DRC, antenna, slew, capacitance and fanout violations reported by the flow |
| supply_jitter | `supply.jitter_pp_ps` | peak-to-peak jitter at the buffer output for 10 mV of 50 MHz supply ripple |
| duty_cycle | `duty.duty_pct` | duty cycle at the buffer output, over the fixed-seed mismatch run (printed for every seed) |
| vco_fmin | `vco.fmin_ghz` | lowest output frequency: band 0 at 0.2 V control |
| vco_fmax | `vco.fmax_ghz` | highest output frequency: band 15 at 0.5 V control |
| band_overlap | `vco.overlap_pct` | overlap of each pair of adjacent bands over 0.2 to 0.5 V control (printed for every pair) |
| divider_headroom | `vco.div_headroom_pct` | highest frequency that the level shifter and divider pass correctly in every mode, above the ring's highest (band 15, control at vdd) |
| reference_spur | `spur.spur_dbc` | reference spur at 500 MHz offset, from the control-voltage ripple and the corner's oscillator gain |
| pump_mismatch | `pump.mismatch_pct` | largest /Iup - Idn/ / mean over pump output 0.2 to 0.5 V, untrimmed default pump current |
| pump_mismatch_seeds | `pump_seeds.mismatch_pct` | the same over the fixed-seed mismatch run: seeds 1 to 30, threshold offset 20 mV / sqrt(fins) sigma per device |
| logic_failures | `logic.failures` | failed cocotb cases over Icarus and Verilator |
| small_step_error | `loop.small_step_error_pct` | worst /model - transistors/ over the locked run's first 40 cycles after its 10 ps start, each trace from its own mean over cycles 31-40, in % of the transistor run's start so taken |
| loop_start_settled | `loop.spe_drift_ps` | /change of the mean phase error/ between cycles 21-30 and 31-40, and between the last two 10-cycle windows, of the locked run: DR-5's bar for a start that is not settled |
| pump_table_reach | `pump.table_short_mv` | how far short of 0 V or vdd the pump bench's table stops (a sweep part beyond 0.15-0.55 V that does not converge) |
| pump_mismatch_seeds_temps | `pump_seeds.mismatch_pct` | the seeded pump mismatch (seeds 1 to 30, out 0.2 to 0.5 V) at -40 and 125 C at every corner |
| pump_loop_pm | `pump_loop.pm_deg` | phase margin of the pump's error-amplifier loop, both switch states, out 0.2 to 0.5 V (printed for each) |
| v2i_pole | `vco.v2i_pole_mhz` | lowest -3 dB frequency from vctrl to ictl into the ring, band 8, vctrl 0.2, 0.35 and 0.5 V |
| v2i_copy | `vco.v2i_copy_pct` | worst /copy error/ of the V-to-I (output current against the current in R0) over vctrl 0.1 to 0.6 V, bands 0, 8 and 15 |
| ring_supply_sens | `vco.supply_sens_pct` | oscillator frequency against vdd +-5 % at fixed vctrl 0.35 V, in % of f per % of vdd (the worse sign), band 8 and the band nearest 4.0 GHz |
| div_stalls | `div_modes.stalls` | runs in which fb stalls or keeps a wrong ratio: six mode changes with the sel edge swept across a ck period, and illegal start states |
| near_window | `near.window_err_ps` | worst / /edge/ - 25 ps / of the near window over both edges, the unseeded cell and seeds 1-30 |

Rows not met or not measured in this run, with the pending list's reason:

- ring_supply_sens: unmet, best figure 0.65-2.67 %/% of vdd against 0.1 (vco bench, clean-clone sign-off run of 1d509bc); three recorded attempts changed the swing reference only (records docs/attempts/ring_supply_sens-1..3.md, named by the row's out_of_reach; docs/design-notes.md, ring: a PMOS diode's drop, the diode at its zero-temperature point, I.R from the 10 uA reference); the calibrated-loop review (CL-8) found the load's nonlinearity multiplies a reference error by about 1.6 and the tails' output resistance adds 0.22-0.26 %/%: a fourth design exists and is untried (the I.R drop with drain-matched tail mirrors, band plan re-fitted, level shifter re-centred), to be tried once the whole specification is built
- stretch row supply_jitter, missed on the schematic: 324.0074 ps (at most 1.5) at ff; 3 values from 159.49 to 324.01, 3 outside
- stretch row duty_cycle, met on the schematic: 51.5388 % (at least 48, at most 52) at ff; 92 values from 48.477 to 51.539

### Loop and jitter transfer by mode (model)

The small-signal loop after trim (model/linear.py) on each corner's parameters as the `model` bench measured them in this run: each mode on the band the search keeps at that corner, and on any band within one count of the search's long window of it ("kept within a count": the counts cannot tell them apart, DR-2), at the low end of that band's lock range, its lock point and the high end (the ring's whole table scaled so the band is kept), the pump's gain its measured charge slope there. fc is the open loop's unity-gain frequency (the loop_bandwidth row; recomputed here and checked equal to the run's values); the jitter transfer is the closed loop |L/(1+L)| from the reference's phase to clk_out's (over N): its −3 dB frequency and its peaking above 0 dB.

| corner | mode | band (trim code) | fc low / lock / high (MHz) | phase margin, least (deg) | jitter transfer −3 dB low / lock / high (MHz) | peaking, most (dB) |
|---|---|---|---|---|---|---|
| tt | ÷6 (3.0 GHz) | 4 (1) | 16.28 / 14.66 / 14.66 | 65.2 | 27.6 / 23.8 / 23.7 | 0.89 |
| tt | ÷6 (3.0 GHz) | 5 (3), kept within a count | 16.63 / 16.63 / 14.68 | 65.0 | 28.5 / 28.5 / 23.8 | 0.89 |
| tt | ÷7 (3.5 GHz) | 6 (4) | 15.71 / 13.97 / 13.96 | 65.6 | 26.2 / 22.2 / 22.2 | 0.92 |
| tt | ÷7 (3.5 GHz) | 7 (5), kept within a count | 14.90 / 14.92 / 13.37 | 66.2 | 24.3 / 24.3 / 21.0 | 0.95 |
| tt | ÷8 (4.0 GHz) | 9 (8) | 14.26 / 14.18 / 13.02 | 66.6 | 22.9 / 22.7 / 20.2 | 0.97 |
| tt | ÷8 (4.0 GHz) | 8 (7), kept within a count | 14.89 / 13.35 / 13.43 | 66.2 | 24.3 / 20.9 / 21.1 | 0.95 |
| ss | ÷6 (3.0 GHz) | 6 (4) | 14.16 / 14.19 / 12.68 | 60.5 | 27.4 / 27.5 / 23.3 | 0.78 |
| ss | ÷7 (3.5 GHz) | 8 (7) | 13.64 / 13.45 / 12.24 | 61.2 | 25.9 / 25.4 / 22.1 | 0.80 |
| ss | ÷8 (4.0 GHz) | 11 (11) | 12.74 / 12.62 / 11.38 | 62.4 | 23.4 / 23.1 / 19.8 | 0.84 |
| ss | ÷8 (4.0 GHz) | 10 (9), kept within a count | 12.64 / 10.81 / 11.30 | 62.5 | 23.1 / 18.4 / 19.6 | 0.87 |
| ff | ÷6 (3.0 GHz) | 4 (1) | 18.81 / 17.33 / 16.92 | 65.0 | 30.8 / 27.6 / 26.8 | 1.15 |
| ff | ÷7 (3.5 GHz) | 6 (4) | 18.28 / 17.20 / 16.22 | 65.2 | 29.6 / 27.3 / 25.3 | 1.18 |
| ff | ÷8 (4.0 GHz) | 8 (7) | 17.07 / 17.06 / 15.30 | 65.6 | 27.1 / 27.0 / 23.5 | 1.23 |
| ff | ÷8 (4.0 GHz) | 7 (5), kept within a count | 17.20 / 15.41 / 15.42 | 65.5 | 27.3 / 23.8 / 23.8 | 1.23 |

### Lock times by change (model with the RTL)

The RTL in Icarus closed around the model on each corner's parameters (tests/cocotb/closed_loop.py): µs from the clk_cal edge that takes the MODE write (or from reset's release) to the rise of lock, and the band kept in brackets.

| corner | cold start (µs, band) | 8→6 | 6→7 | 7→8 | 8→7 | 7→6 | 6→8 |
|---|---|---|---|---|---|---|---|
| tt | 1.839 (9) | 0.938 (4) | 1.030 (6) | 1.026 (8) | 0.942 (6) | 0.942 (4) | 1.034 (9) |
| ss | 1.935 (11) | 1.030 (6) | 0.850 (8) | 1.126 (11) | 0.846 (8) | 1.026 (6) | 1.126 (11) |
| ff | 1.659 (8) | 0.846 (4) | 0.842 (6) | 0.942 (8) | 0.846 (6) | 0.934 (4) | 0.942 (8) |

### Random jitter by mode (model)

ps rms from 1 to 250 MHz at each mode's lock point: the ring's impulse sensitivity and every block's `.noise` at its bias point on transistors, through that mode's loop (benches/noise.py, model/noise.py); "kept within a count" rows give the same at the lock point of any other band the search may keep (DR-2), through the loop there. The row random_jitter takes the worst of all these points at tt. The kit's model cards carry no flicker-noise parameters: each device's flicker noise is the simulator model's default.

| corner | ÷6 | ÷7 | ÷8 |
|---|---|---|---|
| tt | 3.756 | 3.419 | 3.087 |
| tt, kept within a count | 3.589 (band 5) | 3.347 (band 7) | 3.152 (band 8) |
| ss | 3.695 | 3.478 | 3.347 |
| ss, kept within a count | — | — | 3.552 (band 10) |
| ff | 4.209 | 4.024 | 3.742 |
| ff, kept within a count | — | — | 3.901 (band 7) |

<!-- END generated by benches/datasheet.py -->

Not in the tables: the loop figures above (the run of e11e7dd) are computed on the band the model's
search chooses (`model.loop.search_band`: the band nearest the target at vmid) and the ends of its
lock range. At tt ÷6 the RTL with the model keeps band 4 instead of band 5 (within one count of the
search's long window, DR-2). The `model` bench now judges every band the search may keep
(`model.loop.kept_bands`); its tt run on commit 4a07b5a (`signoff sim signoff/petring.toml model
--corner tt`, a design run, not a sign-off run) reads, at the low end / lock point / high end: ÷6
band 4 (code 1) fc 16.38 / 14.66 / 14.76 MHz, phase margin 65.0 / 66.1 / 66.1°, jitter transfer
28.0 / 23.9 / 24.1 MHz with at most 0.89 dB of peaking; ÷7 band 6 (code 4) 15.79 / 13.98 / 14.07 MHz,
65.4 / 66.6 / 66.5°, 26.5 / 22.4 / 22.6 MHz, at most 0.92 dB (model). At ff (the same command with
`--corner ff`) ÷8 may keep band 7 (code 5): 17.36 / 15.37 / 15.46 MHz, 65.5 / 66.0 / 65.9°,
27.7 / 23.7 / 23.8 MHz, at most 1.23 dB; at ss only the search bands. The random jitter on those
bands, at their lock points (`signoff sim signoff/petring.toml model --corner tt`, a design run on
commit 9d126e5): ÷6 band 4 3.761 ps, the worst point at tt (÷6 band 5 3.596 ps), ÷7 band 6 3.423 ps
(model on transistor noise sources); ff's ÷8 band 7 was not run. The jitter transfer here is
`model.linear.transfer_figures` on those runs' params.json, as the generator computes it.
