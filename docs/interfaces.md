# petring — how the blocks meet

The ports and their order are the architecture's (petring architecture and budgets, "Blocks and
ports"). This page fixes what flows on each port, so that every block can be designed and benched
alone. The figures are those of the first cut; the
block files say what they were designed to.

## Supplies, levels, loads

- `vdd` 0.70 V at tt (0.665 V ss, 0.735 V ff), `vss` 0. Every control pin is a static CMOS level,
  0 or vdd.
- Every net inside a block carries `{wire_local}` to vss, times `{wire_pump}` in `cp` and
  `{wire_ring}` in `ring`. Every net of `spice/petring.sp` carries `{wire_block}`, times the
  multiplier of the pump or ring block it touches.
- Ideal resistors are `{...*res_scale}`, ideal capacitors `{...*cap_scale}`.

## Currents between blocks

Bias is distributed as currents, not gate voltages, so that no two blocks depend on each other's
device sizes.

| port | direction and value |
|---|---|
| `iref` | 10 µA pushed into `bias` from outside (an ideal source `vdd → iref`), into an NMOS diode |
| `ncp` | `bias` sinks I_ncp = 2.5 µA × (16 + icp code) out of the diode-connected PMOS that `cp` holds at `ncp`: 60 µA at the default code 8; 0 when `bias_en` = 0 |
| `ndac` | `bias` sinks 10 µA out of the diode-connected PMOS that `v2i` holds at `ndac`; 0 when `bias_en` = 0 |
| `vmid` | `bias` drives ≈ vdd/2 with a Thévenin resistance ≤ 2 kΩ (it precharges the filter through `cp`) |
| `ictl` | `v2i` sources ictl (PMOS) into the NMOS diode that `ring` holds at `ictl` |

## Block behaviour

- `pfd`: rising edges of `ref` and `fb`. `up` is high from a ref edge to the reset, `dn` from an fb
  edge to the reset; `upb`, `dnb` are their complements. Both rise for a short coincident reset pulse
  (20–60 ps) when the edges coincide. `rst_n` = 0 holds `up` = `dn` = 0. `near` = 1 when the last
  ref/fb edge pair lay within ±25 ps, registered on each ref edge.
- `cp`: Icp = (10/3) × I_ncp, 200 µA at the default code. `up` = 1 (`upb` = 0) sources Icp into `out`,
  `dn` = 1 (`dnb` = 0) sinks it. `pre` = 1 ties `out` to `vmid` and opens both switches; `pump_en` = 0
  opens both switches.
- `lf`: R = 2.1 kΩ in series with C1 = 40 pF, in parallel with C2 = 0.4 pF, from `out` to `vss`
  (re-tuned for the ring's own response: docs/design-notes.md, lf).
- `v2i`: ictl = I_step × (N_base + band) + vctrl / R0, linear in vctrl from 0.1 to 0.6 V at 0.665 V.
  As built: I_step ≈ 85 µA, N_base ≈ 5.9 (a 500 µA base: band 0 at 0.2 V under 2.9 GHz with the
  passive spread crossed, FC-11; the ring runs down to 0.3 mA), R0 = 1.6 kΩ × res_scale (spice/v2i.sp,
  its header). The logic's reset trim table is code = round(1.308 b − 3.70), 0..15 (DR-1), with band 4 at 1 (CL-3: ff ÷6's lock-range low end at code 2 read 19.95 MHz on the measured charge slope).
  The DAC's gate line is low-passed (pole ≤ 0.5 MHz); `settle` = 1 shorts its resistor.
  Band code b = 8·b3 + 4·b2 + 2·b1 + b0.
- `ring`: frequency rises with ictl, ≈ 2.7 GHz/mA, 4.0 GHz near 1.45 mA at tt (2.2 at ss 125 °C, 3.4 at
  ff −40 °C); it stops below about 0.6 mA, and its useful range is 0.7 to 2.6 mA.
  `outp`, `outn`: differential, swinging down from vdd by the replica-held swing.
- `ls`: `inp`, `inn` from the ring to a full-swing CMOS `ck` (rising edge of `ck` follows `inp`
  rising). The ring sees one 6-fin NMOS gate a side (a degenerated pair with resistor loads); the
  pair's outputs are AC-coupled (8 fF into a self-biased inverter, FC-6), so the ring's common mode
  and the pair's offset do not reach the duty; the ring's swing must pass (it gives 0.16-0.30 V a side).
- `div`: `fb` = `ck` ÷ 6 (sel1 sel0 = 00), ÷ 7 (01), ÷ 8 (10); 11 is not a mode (the logic refuses it)
  and divides by 8. sel0 and sel1 are registered inside the divider (sampled at q0's fall, taken at
  the terminal count) and decoded after the register (FC-4); a change that arrives before the
  mid-period sample is taken at the next terminal count, otherwise at the one after. The counter
  corrects itself from any state. `div_rst_n` = 0 holds `fb` low.
  One rising `fb` edge per divided period.
- `buf`: `ck` to `clk_out`, a tapered inverter chain into the serializer's 20 fF.

## Timing

Reference 500 MHz. Output 3.0, 3.5, 4.0 GHz (÷6, ÷7, ÷8). The ring's highest frequency (band 15,
vctrl = vdd) sets the speed the level shifter and divider must pass with 10 % headroom.

## The logic (rtl/petring_logic.sv)

The architecture's `ref` and `near` are the logic's `ref_clk` and `pfd_near` (`ref` is a
SystemVerilog keyword; Verilator -Wall flags `near`). The logic makes `clk_cal` = ref/2 and drives
`band[3:0]`, `icp[3:0]`, `sel[1:0]`, `pre`, `pump_en`, `bias_en`, `settle`, `div_rst_n` from flops with
reset values; `lock`, `lol`, `cal_fail`, `busy` are its status pins. The band pins load those flops
with the V-to-I's bit drivers, 4, 6, 8 and 16 fins of gate for band[0] to band[3] (CL-9: each bit's
driver scaled with its switch). Its register port is synchronous
to `clk_cal` (reg_we, reg_re, reg_addr[3:0], reg_wdata[15:0], reg_rdata[15:0]); the register map is
in the header of rtl/petring_regs.sv. The fb edge counter runs on `fb`; the crossings into `clk_cal`
are the window handshake (two-flop synchronisers both ways) and near's two-flop synchroniser.
