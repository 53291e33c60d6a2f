# petring — design notes

Each design failure met, with its cause and fix, block by block. Figures name the bench that made
them; run folders were local and are not kept. The block files carry the reasons for their sizes.

## Whole loop and benches

- **Behavioural loop read a 101 ps static error that was not there.** The first behavioural deck
  took the phase error from the oscillator's phase node; the edges themselves were aligned. Cause: a
  constant offset in how that node maps to the fb edge. Fix: the deck measures the fb and ref edges
  (benches/loop_behavioural.sp, `make beh`: vctrl settles at 0.4929 V, the expected
  0.35 + 0.2/1.4 V, static phase error 1 ps, the time-step quantum).
- **The whole top level ran at 280 s per simulated ns** (0.1 ns in 30 s, 31 Newton iterations a
  timepoint). Cause: the pump's large-m stacks cannot meet ngspice's default 1 pA absolute current
  tolerance, so every timepoint iterated to the limit; the pump alone took 35 iterations a timepoint
  with all its inputs static. Fix: `abstol=1e-10` (100 pA, 5e-7 of the pump current) in every deck:
  2.4 iterations a timepoint, about 20 s per ns for the 623-device top level.
- **Lock-point search cost 2.5 min an oscillator run.** Cause: the idle PFD was in the deck, and
  every run went through a full bisection. Fix: the oscillator runs replace the PFD by a stub that
  keeps its gate load on ref and fb, and secant steps close a 0.2 mV bracket: four to six runs of
  5 ns (sign-off run of commit 6058ee1). A first version also replaced the pump by a plain PMOS diode
  at ncp; it is the real pump with pump_en = 0 now, so that the bias block, and through it the band
  DAC, sees the pump's own diode (at 4 GHz, 0.05 % of DAC current is about 1.6 MHz).
- **Oscillator bench: the ring stopped at the low end of the round-1 band plan** (no edges at
  0.30 mA). Cause: the round-1 DAC base (300 µA) sat below the ring's floor (about 0.6 mA). Fix: the
  round-2 plan keeps ictl at 0.74 mA or more at every corner.

## pfd

- **`near` never rose.** Cause: flip-flop A's clock (46 ps after ref) came before the internal up
  ended at zero offset (57 ps): a negative window. Fix: a longer delay line, trimmed to put the
  window edges at ±24 ps at tt (benches/pfd_char.py).
- **Coincident pulse 43 ps at tt** with two delay inverters in the reset path, too near 60 ps for
  ss. Fix: NAND feeding NAND keeps the polarity without them: 29.6 ps tt, 38.7 ss, 23.8 ff.
- **up rose 7 ps before upb fell.** Cause: the inverter making upb was loaded by the reset NAND and
  flip-flop A. Fix: resized complement stages: the crossings agree within 0.4 ps.
- **The `near` window spreads with corner** (open): ±16 ps ff, ±24 tt, ±36 ss. The delay line is
  l = 40n inverters, which slow more at ss than the reset loop they are compared with; a line of the
  same minimum-length gates as the reset loop should track better. At ss a steady 40 ps offset still
  reads `near` = 0, with 4 ps to spare.

## cp

- **Hot corners, out near 0.2 V: Idn short by up to 10 %.** Cause: the first amplifier's PMOS pair
  sat a few mV above out at 125 °C and its output could not rise far enough to drive the DN gate;
  with a follower the output had to swing 80 mV, pushing the first stage out of saturation. Fix: a
  second gain stage (NMOS stack against a PMOS source from ncp) drives ng directly, Miller
  compensated: x − out under 1 mV over 0.2–0.5 V; pump.mismatch_pct 0.08 % at tt.
- **Leakage of the link devices at 125 °C** (0.25 % of mismatch). Fix: lvt in place of slvt.
- **Seeds over the limit: worst 2.42 % over seeds 1–30, four seeds above 2 %** (benches/pump.py
  --seeds 1-30 on the first cut: 12 series devices × 240 fins, 2,880 fins of gate a source;
  σ ≈ 1.1 %, against DR-9's 0.7 % budget). Cause: the main/replica pairs of sources; the review's
  2,000–4,000 fins of gate were too few at this gm/Id. Fix: 24 series × 480 fins (11,520 fins of
  gate) at the same W/L, so the same headroom and gm/Id: worst 0.87 %, every seed under 0.9 %.
- **The seeded run took 41–70 s a seed.** Cause: every operating point went through gmin stepping
  (about 4,000 Newton iterations), three times a seed. Fix: the unseeded operating point is given to
  each seed as .nodeset and one sweep covers 0.2–0.5 V: about 8 s a seed.
- **At −40 °C the sweep above about 0.6 V does not converge** (open; "trouble with node iref1").
  Near vdd the UP source collapses and the amplifier loop rails. The row's range converges at every
  point; the part above 0.55 V runs as its own ngspice process with its own time limit, and where it
  stalls the table for the model stops there (pump_table.txt in the run folder; signoff/pending).
- **ngspice's last operating-point fallback settled on a false state at −40 °C** (the bias's 10 µA
  had not charged its 2 pF: Icp 0.2 µA). Fix: the bench fails unless the operating point carries
  the designed pump current within 25 %.
- **The first locked loop drifted 27 ps off and kept drifting** (benches/loop.py at tt on the pump
  of round 2: spe_ps 26.9, spe_drift_ps 6.6; vctrl moved 0.01 mV a cycle for 25 ps of error where
  0.19 mV was due). Cause: the link that carried each source's current into the other while idle was
  switched by a gate idle = NOR(up, dn), tens of ps slow; an UP-only pulse shorter than that sent its
  charge into the DN sink. A pump-only transient (ideal complementary pulses, out held at 0.35 V)
  gave 0.20 fC a cycle for 25 ps of UP lead, against 5 fC. Fix, first step: the NOR built into the
  pass path (series devices gated straight by the pulses): 1.61 fC.
- **Still a third of the charge: the idle branch's switch node floated.** With the link open for a
  one-sided pulse, the other branch's node had no path: its source discharged it (db2 fell from 353
  to 113 mV in 25 ps) and out paid the charge back when that branch closed, so UP and DN charge
  nearly cancelled. Cause: the link steered current only when both pulses were low. Fix: current
  steering, as the discharge devices of the reference pump intend: each source is always on and
  goes to out while its pulse is high and to the replica node x (held at out) while it is low,
  through a device of the output switch's size driven by the complementary pulse. The same
  transient: −0.29, 4.85 and 9.91 fC a cycle for 0, 25 and 50 ps of UP lead (206 µA a unit of
  error, linear). Because a static one-sided state now pushes the other source's current into x,
  the pump bench measures Iup with UP alone on and the net Iup − Idn with both on.
- **The amplifier loop's stability has not been simulated on its own** (open): the locked run of
  the whole loop is the only transient it has seen.

## bias

- **Plain cascode legs lost accuracy at 125 °C.** Each leg had its own low-voltage cascode; at ss
  125 °C code 15 read 1.1 % low and steps were off by up to 3.2 % of a step. Cause: ncp sits
  0.23–0.32 V above vss at ss, leaving 0.1–0.17 V across a weak-inversion cascode, which at 125 °C
  is not saturation (0.45 MΩ). Fix: one common drain node for all units, legs switched at the mirror
  gates, one regulated cascode whose amplifier holds that node at the reference drain: 9 MΩ at tt.
- **Amplifier pair in triode at 125 °C** (loop gain about 5, I(ncp) 4 % low at ss 125 °C code 15).
  Fix: pmos_rvt l=100n pair, wider slvt cascode. Residual: gain about 10, −0.9 % at code 15 at ss
  125 °C.
- **Off-state operating point failed at −40 °C** (nodes between off devices floating). Fix: the
  common node is held at vdd when disabled and the amplifier stays biased (5 µW).
- **Trim range short of the plan** (a known limit, not fixed): 16 + code gives 1.93:1 with a first
  step of 6.2 %, against the plan's ≥ 2:1 and ≤ 6 %. With four binary legs over a fixed base no
  weighting meets both (the sums give at most 1.96:1); a geometric 15-leg thermometer would.
- **Seeded spread of the pump current is large** (benches/bias_char.py --seeds 30 at tt: σ 17 % on
  I(ncp), 14 % on I(ncp)/I(ndac)). Cause: 2-fin units at gm/Id ≈ 17 and the amplifier's offset.
  It does not touch the UP/DN match (the pump's amplifier sets DN against UP), but it moves the loop
  bandwidth: series-stacked units come with the trim issue.

## v2i

- **Five-transistor amplifiers could not reach the rails** (vr stuck at 0.16 V with vctrl = 0).
  Cause: a 5T OTA output only reaches its tail node. Fix: a symmetrical OTA with NMOS and PMOS pairs
  folded into a rail-to-rail output.
- **Input pair in triode at vctrl near vdd** (11.8 % linearity error). Cause: pair Vgs below the
  load diodes' Vsg. Fix: lvt pairs, slvt loads: 1.3 %.
- **Round-1 band plan could not meet every corner** (band 15 at 0.5 V 4.08 GHz at ss 125 °C).
  Cause: it was fitted to ring curves that were still moving, and its 300 µA base sat under the
  finished ring's 0.6 mA floor. Fix: round 2 re-fitted to the final ring: R0 1.6 kΩ, base 740 µA,
  step 65 µA at 1.25 µA a fin (half the density: at 2.5 µA a fin the step came out 7–18 % short),
  bit switches doubled.
- **DR-2's margin is short at ss** (open): span − step is 4.8 % at ss 125 and −40 °C against the
  review's 5 %; the overlap row (≥ 2 %) holds at 4.3 %.

## ring

- **The ring sat at its DC point.** Cause: a symmetric circuit, and triode loads near saturation at
  0.7 V give a stage gain of about 1.3, under the 2 that three stages need. Fix: a cross-coupled
  NMOS pair in each stage and a 1 MΩ leak that makes the DC point asymmetric.
- **Frequency an order too high** (30–38 GHz at 1.5 mA). Cause: 7 nm nodes carry about 20 fF.
  Fix: added node capacitance, so the current the jitter budget wants buys noise, not speed.
- **Corner spread of f at a fixed current, ss faster than ff.** Cause: the kit's gate capacitance
  per fin moves −20 % at ss and +40 % at ff. Fix: half the node capacitance ideal (which spreads
  +20 % at ss, −20 % at ff): the spread at 1.5 mA fell to −10 %/+7 %.
- **Triode-only loads never reached the replica swing** (−17 %/+22 % spread, ss 125 °C flat at
  5.8 GHz). Fix: a smaller diode-connected PMOS beside each triode load straightens the load line;
  the swing is 0.18–0.25 V peak to peak, about 70 % of the replica's target (open).

## ls and div

- **ls duty 43 % with plain diode loads.** Cause: gain under 1 and a common mode under the
  inverter's trip point. Fix: a small cross-coupled PMOS pair beside the diodes (gain ≈ 1.3).
- **ls duty 48.5 %.** Cause: the second stage's trip point above the first stage's common mode.
  Fix: 2 N / 2 P fins: 49.7 % at 4 GHz tt (benches/div_char.py).
- **div's operating point failed at −40 °C at every process.** Cause: nodes between two off devices
  held only by leakage. Fix: `rshunt=1e9` (under 1 nA a node) in every deck that holds div.
- **The pass-limit search took 5 min a frequency.** Fix: one ls + div runs ratios 6, 7 and 8 in turn
  in one 47-cycle run, which also checks each ratio change.

## buf

- **The chain seemed to add −0.9 % duty at ss.** Cause: the bench's own driver had a 16 ps rise
  against a 12 ps fall. Fix: an ideal 15 ps ramp drives the measured instance; a balanced driver
  instance reports what the chain adds to real edges (−0.07 to +0.09 %).
- **Operating point failed at ff −40 °C** with a driver copied on every instance (cause not found);
  the deck with one driver converges at every corner. Watch for it in larger decks at ff −40 °C.
