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

- **The whole-loop benches took 38–42 min a corner.** Cause: 1 ps steps (about 20 s per ns of the
  top level under load) and a lock-point search of 5 ns runs read from 2 ns. Fix: tmax 3 ps and
  reltol 1e-3 (ff: 2 ps), chosen against 1 ps and reltol 1e-4 at tt: spe 0.575 against 0.083 ps,
  drift 0.071 against 0.170 ps, step trace within 1.67 ps (1.7 % of the step, cycle 7), error_pct
  12.17 against 10.81 (benches/wholeloop.py at tt, 1 and 3 ps, the first-cut filter); plateau runs
  with a secant search. Design runs on a loaded machine: loop tt 13.5 min, ss 19.5, ff 24.0; step
  tt 16.3, ss 21.1, ff 25.9 (ss and ff over the 20 min aim; the sign-off run's times are in the README).
- **3 ps aborted at ff** ("timestep too small" at 0.54 ns into the first oscillator run, at reltol
  1e-3 and 1e-4). Fix: 2 ps at ff.
- **CI took 69 min and 4.6 core-hours** (`.ci/run` on commit 49d9ee0; the whole-loop benches
  16–27 min a corner under a load of about 9, the model bench 12.5–14 min a corner and again in the
  fault check). Whole-loop part of the fix (design runs, `signoff sim`, load about 6 on 8 cores):
  KLU as ngspice's solver (15 ns of the tt locked deck: 99 s against 115 s, fb edges within
  0.012 ps, vctrl within 5 µV of the default solver); the loop bench's search starts with a
  bracketing run at the lock point of the last sign-off run (a first guess that the search checks:
  one oscillator run when it holds, 88 s at tt against two runs and 150 s). `loop` took 11.3 min
  at tt (spe 0.014 ps, drift 0.149 ps; the lock point 20 µV from the old one) and 12.3 min at ff
  (locked run 652 s against 1,223 s). ff stays at 2 ps: at 3 ps the oscillator deck still stops at
  0.54 ns with KLU, and the locked deck at 3 ps moves fb by 1.7 ps and vctrl by 0.7 mV against 2 ps
  over its first 15 ns.
  With the parameter bench and div_modes shortened too (below) and the pump fault's copy no longer
  failing: `.ci/run` on commit 928c45d in a clean clone took 40.8 min and 3.5 core-hours of CPU
  (benches 28.3 min, fault check 11.9 min; `step` at ff the longest bench, 17.7 min).
  Again on commit a6d4dc1 (a quieter machine): 34.9 min and 3.0 core-hours (benches 22.7 min,
  fault check 11.7 min; `step` at ff 13.4 min).
- **The lock point at ss was read while the ring was still settling** (FC-1; a 4–7 ns window,
  halves 158 ppm apart). Cause: the ring settles after its kick with a time constant of about 2 ns
  at ss 125 °C (20 ns run: within 20 ppm from 8 ns on). Fix: bracket windows from 8 ns; the bench
  fails when a window's halves differ by more than 60 ppm. At tt the search agrees with a 30 ns
  run within 6 ppm.
- **A 25 mV plateau step was still settling after 2 ns**: steps between bracket plateaus are 0.2 mV.
- **Interpolation noise at 3 ps (about ±50 ppm on 1 ns halves) tripped the settling check.** Fix:
  the rising and falling ck edges fitted separately and averaged; the band run's limit is 300 ppm,
  since it only picks the band.
- **DR-5's run: C1 started 2 mV low was not caught** (met at attempt 3, below). Attempt 1 (`make dr5`
  at ss on 49d9ee0's circuits, the 40-cycle run, before the review repairs CL-1, CL-6 and CL-7; the
  re-tuned filter, 2.05 kΩ / 40 pF / 0.4 pF): spe_ps 2.660 ps from the lock point, 6.661 ps with C1
  2 mV high (drift 1.125 ps: loop_settled catches it), 1.505 ps with C1 2 mV low (a move of −1.155 ps
  with drift 0.846 ps: not caught). Cause: the larger C1 slows the loop's slow root, so 40 cycles
  still carry part of the start. On the first-cut filter the same run moved spe_ps by +2.59 ps
  (caught) and −2.27 ps (drift 0.36 ps, not caught). Next: a longer locked run, or the start of C1
  taken from the settled mean of vctrl.
  Analysis since (no attempt counted): spe_ps is |mean|, and the −2 mV run's signed mean went from
  −2.660 to +1.505 ps, a move of +4.17 ps, as large as the +2 mV run's −4.00 ps. With one slow root of
  time constant τ, a move m of the 31–40 mean comes with a drift of m (e^(10 Tref/τ) − 1), so
  loop_settled flags every move over 1 ps only if τ ≤ 10 Tref / ln 2 = 28.9 ns; the transistor runs
  give drift/move 0.20–0.28 (τ ≈ 80–110 ns), and the model (benches/dr5_model.py on
  tests/cases/params_ss.json, ÷8) moves the mean by −6.1 / +6.1 ps (C1 +2 / −2 mV) with drifts
  1.02 / 1.13 ps. A root
  near 29 ns needs the filter zero near 5.5 MHz, against fc 10.2 MHz at ss ÷8: an estimated 43°
  of phase margin (atan(10.2/5.5) = 62° less the 19° that the C2, V-to-I and ring poles and the
  sampling delay take at ss ÷8 today: atan(10.2/1.35) = 82.5° against 63.4°), under the 55° row. Within 40 cycles the criterion holds only for start errors large enough
  (a move above about 3.6 ps) or small enough (under 1 ps, about 0.5 mV of C1 at ss); the bench's own
  lock point is bracketed to 0.2 mV.
  Attempt 2, the longer locked run (CL-7: 100 cycles at ss, spe_ps over cycles 91–100,
  spe_drift_ps the worse of 21–30 against 31–40 and 81–90 against 91–100) on the repaired pump:
  `make dr5`'s command (benches/wholeloop.py loop --corner ss --c1-offset-mv 0 2 -2 --workdir
  build/dr5) on ecdd54a's tree, 64 min on one core (lock point band 11, vlock 0.292400 V, in one
  oscillator run; locked runs 1061 / 1130 / 1077 s). From the lock point spe_ps 2.064 ps (drifts
  0.107 / 0.077 ps); C1 2 mV high 3.805 ps, a move of +1.741 ps with drift 1.184 ps over 21–30 /
  31–40 (0.418 over the last two): caught; C1 2 mV low 0.824 ps, a move of −1.241 ps (signed mean
  −2.064 → −0.824 ps) with drift 0.913 ps (0.254 over the last two): not caught, and the run stops
  on it. Cause: the later window shrinks the move, but the drift that can flag it is still the
  specification's windows' (the last two windows' drift is e^(10 Tref/τ) − 1 of the move, under 1
  for any τ over 28.9 ns). With one slow root, drift/move is (e^(10 Tref/τ) − 1) e^(60 Tref/τ) on the
  100-cycle run, at least 1 only for τ ≤ 88 ns (44 cycles); the run reads 0.74 (−2 mV) and 0.68
  (+2 mV), as one root of 100 and 103 ns would give. The model (benches/dr5_model.py, now with the
  run's length, 100 cycles by default, on tests/cases/params_ss.json, ÷8 band 11; the parameter
  file's, not this run's measured parameters) reads the same: moves of spe +1.616 / +1.118 ps (signed
  mean −1.616 / +1.617 ps) with drifts 1.041 / 0.874 ps for C1 +2 / −2 mV; its spe from the lock
  point is 0.249 ps against the run's 2.064 ps. Run to 40 cycles on today's file (`--cycles 40`)
  it moves the 31–40 mean by −4.944 / +4.945 ps with drifts 1.041 / 0.874 ps (the −6.1 / +6.1 ps
  above were on the file of 531a0e7). Next: a longer run at ss: the model's signed move is
  0.924 ps at 130 cycles and 0.767 ps at 140; the run's 1.741 ps with a tail of about 50 cycles would
  need about 28 cycles more (estimated, not run), about 30 % more of the ss locked run against the
  ci_time row, which is over.
  Attempt 3, a bar on the drift fitted to the loop's slow doublet: the project row
  `loop_start_settled` holds spe_drift_ps (both its windows) to 0.5 ps, where the specification's
  loop_settled holds 1 ps; a longer run was set aside for CI's time (above). Runs at ss on 1e391cd's
  tree (the near section in the pfd), each on one core: `python3 benches/wholeloop.py loop --corner
  ss --c1-offset-mv=0 --workdir build/dr5_0` read spe_ps 2.789 ps with drifts 0.114 / 0.071 ps
  (lock point band 11, vlock 0.292400 V); with `--c1-offset-mv=-2` the plain loop bench stopped on
  its start checks after its 100 cycles (the DR-5 run does not judge them), and its summary line
  read the 10-cycle means +8.349 … +2.235 (21–30), +1.318 (31–40) … −1.298 (81–90), −1.546 ps
  (91–100): spe_ps 1.546 ps, a move of −1.243 ps (the signed mean −4.33 ps and still falling by
  0.25 ps a window), drift 0.917 ps and 0.248 ps: over 0.5, so the row fails on it. The unmoved
  runs of the clean-clone sign-off runs read 0.03–0.15 ps (f31ef97), about 3x under the bar; +2 mV
  was not run on this tree (ecdd54a's run: drift 1.184 ps).
- **FC-2: a feedback at twice the reference rate read 0 ps.** Fix: pairing raises on a second fb
  edge within half a reference period (tests/test_measure.py).
- **The step comparison's model lacked the ring's response** (first step runs: error_pct 10.81 at tt,
  13.60 at ss, 5.47 at ff, on the first-cut filter; the model's own check at tt gave 10.6 % without
  and 7.1 % with it). Fix: the step bench measures the ring's pole and zero at its lock band
  (benches/ringstep.py) and gives them to the model.
- **The oscillator bench reads the ring's frequency 0.3–1.9 % low** (open in the `vco` bench).
  Cause: after each ictl step of the ring run the frequency settles with a 0.7–1.3 ns time constant
  (the replica loop), and 4 ns levels read over 1.2–4 ns catch the tail; the lowest levels settle
  slowest. A run of 8 ns levels read over 5.5–8 ns gave +0.32 % (top level) to +1.9 % (level 1)
  against the bench's reading (tt, design runs). Fix in the parameter bench (benches/params.py):
  6 ns levels read over 4–6 ns, within 0.11 % of the 8 ns reading. At tt 25 °C the `vco` bench's
  fmin reads 2.243 GHz against 2.279 GHz: the row's margin is large, the bench still to be changed.
- **A DC sweep over the trim code cost an operating point a point** (119–171 s for 16 codes): every
  point of bias + cp used up ngspice's 500 Newton iterations and fell back on gmin stepping. Fix:
  one operating point a code with itl1 = itl2 = 100: 30–72 s, Icp within 1 ppm of the sweep (tt).
- **The `near` edge depended on the previous cycle**: at tt −25 ps read near = 1 after an aligned
  cycle and 0 after −35 ps, and a fine sweep of single cycles lost the edge. Fix: steady offsets,
  each held two cycles and read on the second, at 2.5 ps steps inside the coarse bracket. An edge
  within about 2 ps of a coarse point can still read up to 2 ps nearer (tt early edge −23.7 ps;
  a steady bisection gave −25.6 ps). This history of about 2 ps matters for FC-7's ±5 ps.
- **PFD runs stopped on "timestep too small" (node vrst#branch)** with steady probes at 17.5, 22.5,
  40 and 42.5 ps (ff, tt, ss), each at a reference or feedback edge; probes 0.31 ps off the 0.5 ps
  grid ran. Cause not found. Fix: probes 0.11 ps off the grid, moved twice more before the bench
  fails. A 2 ps largest step read the reset pulse 0.9 % long and also failed once: the step stays 1 ps.
- **Pump currents below zero at the rails** (Idn at 0 V −3.7 nA, Iup at vdd −31 nA, tt): written as
  0 in the parameter file; a current beyond −0.5 µA fails the bench.

- **The vco bench's DC sweep failed its first point at tt and ff −40 °C** ("trouble with node
  iref", band 0 at vctrl = 0) once the ring's replica and amplifier had grown (random jitter, below)
  and the V-to-I had its FC-9 repair; either change alone converged, and an `op` at the same point
  converged too. Cause not found (a DC sweep's first point is solved afresh, with gmin and source
  stepping, and both failed there). Fix: every band is swept from vdd down to 0 on the same grid
  (0, 25 mV, … ≤ vdd), so each sweep starts where the operating point comes easily; the currents
  read the same within 1e-6 where both directions converge (tt 125 °C, bands 0, 8, 15), and all
  seven corner-temperatures converge (design runs: the vco bench's DC deck by hand at each corner and temperature).
- **A whole-loop oscillator run stopped on "timestep too small" on clk_out** (ff −40 °C, 6.5 ns,
  2 ps step, after the V-to-I's FC-9 repair; `signoff sim loop --corner ff`). Cause not found; the
  supply bench met the same at ff. Fix: a run that stops on ngspice's time step runs once more at
  0.75 times the step (finer, never coarser), and a second stop fails the bench (`run_deck` in
  benches/wholeloop.py).
- **The step bench's band run held too few edges at ff** ("too few edges (3) in 5–6 ns", ff, band 6
  at 0.35 V now 3.91 GHz after the V-to-I's repair). Cause: the band run's 2 ns window is read in two
  1 ns halves, and a half at 3.9 GHz holds 3 or 4 falling edges. Fix: the band run's window 2.5 ns.
- **measure.tone_amplitude leaked the mean into the tone.** A 10 mV sine on 0.7 V read 10.21 mV, a
  0.2 mV ripple on 0.35 V read 3.2 mV on a 20 ps grid (spur and supply benches). Cause: the
  projection ran on the simulator's own points, whose window ends fall between samples. Fix: the
  waveform is interpolated on a uniform grid over whole periods and its mean taken out
  (tests/test_measure.py: a 0.2 mV tone on 0.7 V over uneven steps read 0.745 mV before, 0.2 mV now).
- **The bracket search repeated its run (wholeloop_bracket_repeat).** Cause: the secant of
  wholeloop.lock_point takes the point nearest 4.0 GHz and a partner 0.5 mV away; when the nearest
  is an earlier run's point and a new run adds no nearer point and no new pair, the estimate does
  not change, and each run repeats the last (supply bench design run at 1 ps, tt: runs 3–5
  identical, search failed). Fix: `untried()` moves an estimate within 0.1 mV of an earlier
  bracketing run one V_TOL past it, to the side that run's readings point, between two runs that
  point at each other, and raises rather than repeat. Run: tests/test_wholeloop.py (a synthetic
  band on which the old search repeated oscillator runs 3–6 and failed; now it brackets in three
  bracketing runs); the 9 recorded searches of the sign-off run of 2aed4f6 replay unchanged.
- **The pump table on one path failed on the fault copy** (CI time). A single DC sweep 0.35 V →
  vdd → 0 read the real design's table as the four sweeps did in 46–48 s against 122–138 s (tt,
  ss −40 °C), but on the planted pump-fault copy it stopped on the way back down at 0.245 V at
  ss 125 °C, and each stop costs ngspice's whole fallback chain (333 s against 95 s). Cause: a point
  reached from above after the excursion to vdd that a sweep out from 0.35 V never meets. Fix: two
  sweeps out from 0.35 V (down to 0, up to vdd): 55 and 64 s, the same table within 0.0052 µA, the
  fault copy at ss 125 °C in 74 s with the sign-off run's figures (benches/pump.py by hand).
- **A short A/B test overstated KLU** (CI time). 24 ns of the vco ring deck ran 21.1 s with KLU
  against 27.7 s without (two runs at once on a loaded machine); the whole vco bench ran 4–5 %
  faster (371/390 s tt −40 °C, 333/348 s ss −40 °C), the model bench about 1 %. Cause: the short
  pair's times were set by the machine's load, not the solver. Fix: a change is judged by whole
  benches run side by side on one frozen netlist (a SIGNOFF_NETLIST copy).
- **The sign-off's order is the locked rows' order.** signoff starts benches in the order of the
  specification's rows (vco, pump, pump_seeds, spur, model, loop, step, …), not of the
  configuration's `[[bench]]` entries, and runs each planted fault two jobs at a time: loop and step
  started 11–22 min into the run of 2aed4f6 and step ff ended the spec phase; the trim fault's
  model bench ran twice in series. The benches that start first and the model bench are the ones
  to keep short.
- **The sign-off voided two supply runs that had retried** (sign-off run of 372eafc: supply_jitter
  "not measured"). Cause: on the band plan of 85 µA steps the ripple run stopped on "timestep too
  small" at tt (22.5 ns, node clk_out, 3 ps) and ff (6.6 ns, 2 ps); the bench ran it again at 0.8
  times the step and printed 191.4 and 322.8 ps pp, but it had printed the first run's ngspice error,
  and the sign-off voids a run that met one. Fix: the ripple run starts at 0.8 times the whole-loop
  step (the retry stays, and a run that needs it is voided, as it should be); `signoff sim supply`
  at ss on a11cc92 at 2.4 ps: 152.17 ps pp (152.13 at 3 ps in the sign-off run), no error.
- **The margin report's doubled run lost two runs** (`signoff sim` of every bench with corners at
  wire_pump = wire_ring = 2, a11cc92). The model bench at ff stopped in its noise part: the V-to-I's
  `.noise` deck found no operating point ("Transient op failed, timestep too small"); cause not
  found yet. The loop bench at ss stopped on its FC-1 start check: the error did not halve by cycles
  9–11 (+9.28 → −4.80 ps) because the loop settles to a static error of −5.0 ps with the doubled
  wires (−2.35 ps as drawn; the row's limit is 10 ps), and the check judges against zero. Both
  repaired below (the start check, CL-7) and in the random-jitter bench's notes (the V-to-I's
  `.noise` deck). The sign-off also leaves a whole row out of values.csv when one of its runs
  failed, so `benches/wire_report.py` reads the runs that printed from their own logs (marked †) and
  lists every point without a value; it exits 1 while any is left.
- **The locked run's start check refused a loop that settles beyond half its start** (CL-7;
  the doubled-wire loop run at ss above). Cause: the check asked |mean of cycles 9–11| < half the
  start, against zero, so any settled error beyond about ±4 ps failed it however well the loop
  corrected. Fix: the check judges the error's distance from its settled value, |m9–11 − m31–40|
  < 0.5 |e0 − m31–40|, and asks that the first cycle move the error towards that value.
  `signoff sim loop --corner ss --at wire_pump=2 --at wire_ring=2` with it: start +9.291 ps,
  cycles 9–11 −4.786, 21–30 −5.153, 31–40 −4.993 ps; spe_ps 4.993, spe_drift_ps 0.160, power
  5.996 mW, band 11 at 0.300690 V, 339 s locked run (design run on the commit after ee56156).
  Still open (CL-7): a run length by which spe_ps is the settled error.
- **The doubled-wire loop run at ff lost an oscillator run's operating point** (the margin
  report's doubled run on a3be76b): its third oscillator run failed gmin, true-gmin and source
  stepping and the transient op ("trouble with node iref"), the failure met before in the vco
  bench's DC sweeps, the V-to-I's `.noise` deck and the stress runs. First guess, taken and then
  reverted: the ideal 10 µA source into iref, which can lift the node far above vdd while the
  bias stack is off. A bounded source (10 µA · tanh(headroom / 20 mV), never below 0, as a PMOS
  mirror gives) made that deck converge and read the same operating point at ff ×1, but in the
  clean-clone run of d667ad7 the failures moved: the vco bench's DC sweep at tt −40 °C (first
  point, vctrl 0.7 V), the spur bench's oscillator sweep at tt −40 °C and the trim fault's copy of
  the pump table at ff all stopped on "trouble with node iref" where the ideal source passes. The
  source is not the cause; it is back to the ideal one. What the failing deck does show (design
  runs: the failing whole-loop deck of a3be76b's ff run with the wires doubled, re-run by hand): its operating point converges without the ring's `.ic` kick (outp at
  vdd, outn 0.3 V below it, against a symmetric point of 0.657 V at ff −40 °C) and with milder
  kicks (outp/outn at 0.687/0.627 V, or 0.735/0.585 V): the kick strains the operating point.
  Not changed yet (a new kick moves every whole-loop run; pending `wholeloop_kick_op`). With the
  ideal source and the step repair below, the same doubled run at ff found its lock point in three
  oscillator runs (its third run at another vctrl converged).
- **The doubled-wire loop run at ff then found no lock point in five bracketing runs** (design
  run with the bounded source above). Its second oscillator run stopped on ngspice's time
  step at 2 ps and was made again at 1.5 ps, which reads the band 435 ppm faster (4.001307 GHz at
  0.324233 V against 3.999536 GHz at the same vctrl in a 2 ps run; 0.6 mV of vctrl at 2.79 GHz/V),
  and the later runs went back to 2 ps: the secant mixed the two steps' points and did not close.
  Cause: the frequency moves with the step, and a retry changed the step for one run only. Fix
  (benches/wholeloop.py): once a run needs the finer step, every later oscillator run and the locked
  (or step) run are made at it, the bracket search drops the points read at the coarser step and
  starts its count again (at most two such changes, MAX_STEP_CHANGES); the gain run of the step
  bench fails if it changed the step. A pytest case (tests/test_wholeloop.py) plays the ff failure
  on a synthetic band.
- **`make wire-report` stopped after the doubled run, and the report then listed four points
  without a value** (the report's run on 1d509bc). Causes: `signoff sim` exits 1 when a row is
  missed (ring_supply_sens and the supply stretch row are, as drawn too), which stopped make before
  the crossed-spread runs; and `signoff sim` writes power and random_jitter at every corner it runs,
  where `signoff run` writes them at tt only (their `corners`), so the doubled run held ss and ff
  points that the drawn run lacks. Fixes: the runs in the target go on past a missed row (the
  report script, which exits 1 on any point without a value, is the gate), and the report keeps a
  row's points at its `corners` only (tests/test_wire_report.py). With both, every point of the
  drawn, doubled and crossed runs of 1d509bc has a value (`docs/wire-report.md`).
- **Operating points by source stepping (CI time, model bench).** The pump's operating points
  (the trim-code deck, the pump's noise deck) spend 10–13 s each in ngspice's dynamic gmin
  stepping at tt. With `gminsteps=0` (source stepping) the trim-code deck took 13 s instead of
  47 s at tt and 7 s instead of 29 s at ss (Icp within 1.3e-4, vmid within 1 nV), the pump's
  noise operating point 1.9 s instead of 13.5 s. Cause of the failure: source stepping does not
  converge on every deck: it failed for 4 of the 16 codes at ff (295 s before it gave up) and on
  the pump-table deck at tt. Not used; the decks keep gmin stepping (design runs on a frozen
  netlist, 21 Dec). Kept instead: the kick transients of benches/noise.py at 100 steps a cycle
  (was 200): rj_ps 3.1188 → 3.1205 ps at tt, 3.5086 → 3.5142 at ss, 3.6929 → 3.6942 at ff, every
  other share equal, the drift and linearity checks unchanged; the noise part 176 → 104 s at tt.
- **The locked run ended before its error had settled** (CL-7). Cause: 40 cycles against a slow
  root of 23–65 cycles. Recorded runs of the locked run made longer (`python3 benches/wholeloop.py
  loop --corner C --cycles N --timeout 4000`, uncommitted tree of branch i13-benches on 2aaa18d;
  tt and ss at 160 cycles, ff at 100), 10-cycle means of fb − ref:
  tt: −0.172, −0.035 (31–40), +0.080, +0.164, +0.222, +0.271, +0.309, +0.339 (91–100), … +0.413 ps
  (151–160); a fit e = a + b e^(−k/τ) from cycle 20 on gives τ 37.9 cycles, a +0.433 ps, residual
  0.005 ps rms. ss: −2.674, −2.528 (31–40), −2.331, −2.199, −2.106, −2.016, −1.942, −1.882
  (91–100), … −1.692 ps (151–160); τ 53.4 cycles, a −1.590 ps, residual 0.018 ps. ff: −0.319,
  −0.087 (31–40), +0.059, +0.160, +0.228, +0.267 (71–80), +0.291, +0.306 ps (91–100); τ 23.5
  cycles, a +0.343 ps, residual 0.007 ps. The printed spe_ps of 40 cycles (0.035 / 2.528 / 0.087 ps)
  lay 0.47 / 0.94 / 0.43 ps from the fitted settled error. Measure: the last 10 cycles' mean within
  0.1 ps of the fitted settled error, and the mean's move between the two last 10-cycle windows
  under 0.1 ps, within the bench's 25 min a corner (the locked run costs 5.1 s a simulated ns at
  3 ps, tt and ss, and 6.9 s at 2 ps, ff: 1637 / 1614 / 1377 s for these runs). Fix: 100 cycles at
  tt (0.095 ps from the fit, move 0.030 ps), 80 at ff (0.076 ps, move 0.038 ps), 100 at ss (move
  0.061 ps, but 0.29 ps from the fit: 0.1 ps needs about 160 cycles, some 27 min of locked run
  alone, over the budget; spe_ps at ss reads about 0.3 ps high of the settled error, against the
  row's 10 ps). spe_ps is the mean of the last 10 cycles; spe_drift_ps is printed twice and each
  judged: over cycles 21–30 against 31–40 (the specification's row) and over the two last windows.
  The start check (start_misses) is kept as built, against the mean of cycles 31–40.
  `signoff sim signoff/petring.toml loop --corner C --out build/...` at 100 cycles on 8f7b9f0's
  code (the gain from the band run, below): tt spe_ps 0.3387 ps, spe_drift_ps 0.1366 (21–30
  against 31–40) and 0.0296 ps (81–90 against 91–100), power_mw 6.1565 (the same to 5 digits over
  cycles 31–40, 61–70 and 91–100), small_step_error_pct 14.935 (missed); the bench 16.7 min (lock
  point 64 s, locked run 892 s, measured parameters 47 s). ss: spe_ps 1.8816, spe_drift_ps 0.1457
  and 0.0605, power_mw 5.981, small_step_error_pct 14.889 (missed); 16.4 min (locked run 874 s).
  ff at 80 cycles was not run as a bench; its recorded 100-cycle run took 26.9 min, so 80 cycles
  are estimated at about 22 min. An earlier tt run on e017409 (with the gain run) read the same
  locked figures and small_step_error_pct 15.139 in 19.6 min.
- **The slow tail left at tt and ss is the loop's own pole-zero doublet** (CL-7; its pending row
  closed below). Read on the clean-clone sign-off run of 8375da1 (lock_trace.csv of the
  loop bench at tt, ss, ff): vctrl's 10-cycle means fall with tau 35-37 cycles at tt and 32-35 at
  ss (fits from cycles 30 and 40), against R C1 = 2.1 k x 40 pF = 84 ns, 42 cycles; the phase
  error follows C1's charge rate (C1 dV/dt / slope). The model (model/step.py) on each run's own
  step_params.json, started 10 ps off, shows the same tail within about 0.15 ps a window; run 400
  cycles it puts the mean of cycles 91-100 0.15 / 0.28 ps short of its settled error at tt / ss
  (0.04 ps at ff), 0.47 / 0.59 / 0.26 ps at cycles 51-60. The earlier fits from cycle 20 (tau
  125-135 cycles) were skewed by the undershoot. Not fixed: the 10 ps start with C1 at vlock is
  the bench's definition; ss stays above the 0.1 ps the run length was chosen for. The ff run is
  cut to 60 cycles for CI's time (its 8375da1 trace: +1.020 ps over 51-60, +1.037 over 71-80);
  not yet run at 60 cycles.
  Closed against the budget rather than the run's own aim: the architecture's static-phase-error
  budget gives the residual start-up tail 1 ps (DR-5), which 0.15 / 0.28 / 0.04 ps meet; the 0.1 ps
  was the project's choice of run length, not a line of the budget (pending row removed; docs/review.md,
  CL-7). The ff run at 60 cycles since: spe_ps 1.0197 ps in f74f664's clean-clone run and 0.5868 ps
  in f31ef97's; on the 8375da1 trace the mean moved 0.017 ps from 51-60 to 71-80.
- **The charge-slope deck's operating point failed on the trim fault's copy** (clean-clone
  sign-off run of 8375da1: ff, code 7, 0.3211 V, "trouble with node iref", with the filter's
  .nodeset and .ic). Cause: gmin stepping does not converge from the .nodeset there, while the
  .ic alone converges (hand runs of the deck's variants: the .ic alone passed; gminsteps/srcsteps
  100, noopiter and gmin 1e-15 with the .nodeset all failed). At ff -40 C on the design the
  opposite held (spur bench). Fix: a failed operating point runs once more without the .nodeset
  (charge_slope.charges); on the fault's copy: 194.6 uA, settled offset +0.69 ps, 40 s (design
  run). Through signoff the fault was next voided by a printed line (the entry below); with that
  repaired it was caught in the clean-clone runs of f74f664 and 19b8b9c.
- **The trim fault's model run at ff was voided by a line the bench printed** (the clean-clone
  run of 4aeae5c, stop 15: "no item of spec:loop_bandwidth went from pass to fail", the model
  bench at ff "printed: params: the pump's one-path sweep failed (... Error: incomplete or empty
  netlist"). The charge-slope repair above held; the pump's one-path sweep lost its operating
  point at 0.71 V on the way up (x = 82, node iref1, as in 8375da1's run) and the bench's fallback
  (the pump bench's two sweeps) completed, but the note it printed quoted ngspice's error lines,
  and signoff voids a run whose output holds them. Reproduced with `signoff sim ... model
  --corner ff` on the fault's copy of 4aeae5c (10.8 min; /6 read 33.59 MHz, the fault caught on
  the figures). Fix: the note, the PFD probes' retry and the supply bench's ripple retry say what
  stopped in the bench's own words and leave ngspice's lines in the run's log; the pump bench's
  stop note no longer repeats ngspice's "trouble with node".
- **The step and loop benches found the same lock point twice** (ci_time). Both made the band run,
  the bracket and step_params() on the same header, cells and step, about 280 s a corner at ff
  (search 169 s, parameters 118 s in 8375da1's run). Now made once a corner for the two benches
  of one sign-off run (wholeloop.shared_lock: the first makes them in its folder and the other
  waits on a lock file and reads them; the figures are those either would have made). The loop
  bench now measures the parameters before its locked run. In the clean-clone run of f74f664 the
  two benches still made their own: the key took the netlist's first line, which signoff writes
  with the bench's name ("* The cells of bench step"); the key now leaves comment lines out (the
  two benches' files of that run give one key), and tests/test_wholeloop.py gives the stand-in
  benches netlists titled so. In the clean-clone run of 19b8b9c one bench of each corner read
  the other's (the step bench at tt and ss, the loop bench at ff made them), yet the run's user
  CPU was only 3.4 min under f74f664's (275.4 against 278.8 min): the saving is smaller than the
  search and parameters' own time or is lost in the load's spread; not split further.
- **The model bench's parameter parts ran one after another** (ci_time: the trim fault's three
  model runs on two cores set the fault phase's length). The oscillator's tuning (about 105 s)
  needs none of the pump, PFD, divider and V-to-I parts, so it now runs beside them (two ngspice
  runs at once). `signoff sim ... model --corner tt` on cc727ef's tree with the change: the parts
  129.6 s side by side against 358.4 s summed with the slope and ring, the bench 5.6 min (13.4 min
  of CPU), and every figure as in 8375da1's clean-clone run (bw 13.405-16.719 MHz, PM 64.731 deg,
  cold lock 1.8434 us, rj 3.5955 ps). In the clean-clone run of f74f664 the trim fault's ff model
  run (the pump table's fallback, about 200 s, then the PFD) set the fault phase's end; the pump's
  two parts and the PFD, divider and V-to-I parts now make two groups beside the tuning (three
  ngspice runs at once): `signoff sim ... model --corner ff` on the trim fault's copy of that tree
  7.4 min (the groups 230.7 s side by side), against 10.8 min one after another; /6 reads 33.59 MHz
  there, the fault caught, and the note on the one-path sweep is in the bench's own words.
- **The no-error-amp fault's pump bench takes 185 s an item against about 35** (ci_time; design
  run on the fault's copy at tt -40 C, ngspice's lines timed): the sweep part xhi stops at 0.645 V
  (the table 60 mV short), and the failing point costs ngspice's whole fallback chain: dynamic
  gmin stepping 36 s, true gmin 10 s, source stepping 5 s, the transient operating point 86 s.
  `optran 1 1 1 100n 1u 0` (a tenth of the default time) left the run at 171 s, so the transient
  operating point fails on its first steps, not on its length. Not changed: skipping the chain
  would change how every pump run converges.
- **A missing reference edge shifted the cycle numbers silently** (the review's minor point on
  `measure.py`). Cause: pair_edges paired each reference edge with its nearest feedback edge, so
  the feedback edge of a lost reference edge went unpaired and every later cycle took the number
  of the one before. Fix: pair_edges raises on two reference edges more than 1.5 periods apart (or
  under half a period) and on a feedback edge inside the run's span with no reference edge within
  half a period; the whole-loop benches give the span of the deck's own reference edges and fail
  unless every one is read (tests/test_measure.py, tests/test_wholeloop.py).
- **The step bench cannot see the loop's gain near lock** (CL-1): its error stays above 40 ps for
  most of its run. Row `small_step_error` (the project's, signoff/petring.toml): the `loop` bench
  measures the model's parameters itself as the step bench does (wholeloop.step_params, one more
  oscillator run for the gain) and runs the model from the locked run's start less its last 10
  cycles' mean; the worst difference over the first 40 cycles, each trace from its own mean over
  cycles 31–40, in % of that start. Computed on the clean-clone sign-off run of f71e337 (the step
  bench's parameters against the loop bench's 40-cycle trace, the start taken against cycles
  31–40): 15.77 / 16.01 / 11.40 % at tt / ss / ff (the review's 15.7 / 18.2 / 11.2 % on ee56156).
  ff at 100 cycles (the recorded run above): 10.19 %, worst at cycle 5; the measured parameters
  took 160 s. The figure is over the row's 10 % while the pump's gain exceeds its table (CL-1,
  CL-6): the repairs of the pump's switch drive and the model's charge slope are other parts.
- **The loop bench's gain run was not settled at ss** (`signoff sim ... loop --corner ss` on
  ee83af2: "oscillator run 2 (band 11, vctrl 0.302385 V): the window 14.5-17.0 ns is not settled,
  its halves differ by 377 ppm", after a locked run of 936 s whose 10-cycle means matched the
  recorded 160-cycle run to the last digit). Cause: the loop bench skipped the band run, so its
  only points near vlock were the bracket's 0.2 mV pair, and kvco_local added a gain run at
  vlock ± 10 mV whose 20 mV step the ring and V-to-I had not settled from in 4 ns at ss. Fix: the
  loop bench makes the band run as the step bench does, and its 0.35 V point (58 mV from ss's
  vlock, inside K_SPAN) gives the gain, so both benches measure the model's parameters alike.
  The ff figure above (10.19 %) was made with the gain run.
- **Run folders outside the clone.** benches/pll.py and benches/wholeloop.py defaulted to
  /tmp/runs and benches/noise.py to a temporary folder; each now defaults to build/runs/ in the
  clone (under signoff, $SIGNOFF_DIR).

- **DR-6's closing run from 1 ns off** (`make dr6`: benches/wholeloop.py dr6 --corner ss, made
  from an exported copy of commit e54baf5, one ngspice thread on one core). The lock point (band 11,
  vlock 0.292400 V, two oscillator runs) and the model's parameters measured in the same run as the
  step bench measures them, but with the pump table 0 to vdd and the oscillator the lock band's row
  of the model bench's table scaled by 1.00227 to 4.0 GHz at vlock (its gain there 1.191 GHz/V, the
  oscillator deck's own 1.204 GHz/V), since vctrl swings to 0.55 V; 224 s. The model from fb 1 ns
  late settled within 10 ps of its static error at cycle 151, so the run was 230 cycles (× 1.5),
  460 ns: 2392 s, 5.1 s a simulated ns (the whole bench 2617 s). Transistors against the model
  started at the same first error (+993.16 ps): the model pulls in faster, its error crossing zero at
  cycle 16 against 18, undershooting to −87.9 ps at cycle 28 against −100.5 ps at cycle 32; the worst
  difference 68.33 ps (6.9 % of the start) at cycle 10; from cycle 100 on within 3.2 ps. Each trace
  stays within 10 ps of its mean over cycles 221–230 (−3.63 / −2.45 ps) from cycle 139, both; inside
  the ss near window (−36.2/+36.3 ps) for good from cycle 89 (transistors) and 81 (model), so the
  model's cold lock reads about 16 ns early on this count. vctrl peaks at 0.549 V (transistors)
  against 0.567 V (model). Why the model pulls in faster with the lower gain is not found (the pump's
  charge over pulses of hundreds of ps, which the table and the charge slope give, is the first
  suspect; not checked). Every fb period held 8 ck periods. The first attempt stopped after its
  parameters: model/ was edited in the worktree while it ran and Python imported the new loop
  against the old parameter class; long runs now start from an exported copy of their commit.

- **CI's verdict followed the machine's load** (FS-10). `.ci/run` on a clean clone of bda65c2
  beside other simulations (load 14-16 on 8 cores) ended SIGNOFF FAIL with spec 15 of 30 items,
  and with one niced simulation beside it 24 of 30: every locked run stopped on the bench's own
  guard ("no result within 1500 s", 964-1,145 s idle), and signoff stopped `model` (25 min) and
  `flow` (20 min). Cause: wall-clock limits a little above the idle runs: benches/spice.py's
  `timeout` and each bench's `TIMEOUT` at 1.3-2x, signoff's `minutes` at 1.8-2.5x for the longest
  benches. Fix: every run's fail-safe is its own CPU time: spice.run and spice.run_tool set
  RLIMIT_CPU before ngspice or a tool starts (SIGXCPU, then SIGKILL 5 s later), and a stopped run
  fails with the simulated time it had reached (ngspice's progress marks, which `set norefvalue`
  no longer hides; they are read from its output and kept out of the log). Each bench's `CPU_S` is
  at least five times its longest idle run; signoff's `minutes` at least three times each bench's
  longest idle point (the step bench's 17.2 min at ff in the idle run below includes its wait on
  the loop bench's lock point). tests/test_guard.py: a deck past its limit fails with its reason;
  the same short deck, niced and pinned to one core beside a busy loop, runs past its limit in
  wall time and passes with the same figure; no `timeout=`, `TIMEOUT` or alarm is left in benches,
  tests or model. Runs: `.ci/run` on a clean clone of 33e227f idle, 54.6 min, 5.60 core-hours,
  SIGNOFF OPEN (29 of 30, ring_supply_sens as before; faults 4 of 4); the same beside eight busy
  loops, 108.5 min, 6.75 core-hours, SIGNOFF OPEN with values.csv equal to the idle run's; there
  the step bench at ff took 42.6 min against its 45, so step, loop, model and flow now have twice
  their loaded points (90, 120, 60, 45 min). Seen on the way: CPU time itself grows when the cores
  are shared (the tt locked run about 1,120 s of CPU beside three model and loop benches, 874 s
  alone in `make lock`), so the limits keep wide margins. Hosts of this kind differ: the duty
  bench read 134 / 111 / 200 s at tt / ss / ff in the idle run here and 263 / 206 / 373 s on the
  review's host, 1.9x slower.

### Reference spur bench (benches/spur.py)
- `.ic` on the pump's replica node x (as in benches/pump.py --tran) ran x from 0.35 to 0.6 V in
  12 ns and doubled the pump pulses (ripple 10.8 → 17 mV pp). Cause: `.ic` holds x through the
  operating point, so the amplifier loop is open there and ng settles anywhere. Fix: `.ic` on C1 and
  C2 only (design run, tt 125 °C).
- tmax 10 ps at the default trtol read the ripple 37 % high (the pulses under-resolved); 1 ps costs
  8 s a ns. Fix: tmax 20 ps with trtol = 1, within 2.4 % of 1 ps (tt 125 °C, code 8, 0.35 V).
- At the settled offset the ripple is mostly the residual net charge (0.7 mV per fC), and 20 ps runs
  scatter the charge by ±0.02 fC between offsets; a tight offset search did not converge in 5 runs.
  Fix: the 500 MHz phasor is corrected to zero charge along the measured slope; five offsets then
  gave 6.1–7.4 µV against 5.37 µV from a 1 ps run (tt 125 °C, ÷8).
- Trapezoidal integration stopped on "timestep too small" (node iref) at ss −40 °C whatever the
  step, trtol, reltol, abstol, rshunt, KLU or reset time. Fix: Gear, which reads 1.1 dB above the
  1 ps reference (the safe side).
- Coarse ring levels of 3 ns read 2.91 GHz for 3.5 GHz at ss 125 °C (the ring's right-half-plane
  zero and its 90 MHz pole), so the fine levels missed ÷6's lock current. Fix: 6 ns coarse levels
  read from 4 ns.
- Reading cycles 2–4 after the operating point read 26 % high at ss −40 °C (the pump's amplifier
  settles into pulsing over about 5 cycles). Fix: cycles 4–5 are read, with a settledness check.
- Once the PFD carried its near section (FC-7), the Gear runs stopped on "timestep too small" at
  the PFD core's node xpfd.sxu (the ref input's stack node) on the first edges of the probe run,
  at tt −40 °C and ss −40 °C (÷6, clean-clone run of f31ef97: two of the six runs of
  reference_spur gave no value). Cause not found: the same deck without the near section's
  devices ran; the operating point holds every latch of the section at a rail (no metastable
  start). On the saved decks (design runs): chgtol 1e-16 ran all three (the two above and ss −40 °C
  ÷8, which stopped with the tran line's step at 0.1 ps), at about three times the time points;
  abstol 1e-12 ran two, a 0.1 ps step or tmax 1 ps the first two; trapezoidal, reltol 1e-3,
  maxord 2, gmin 1e-15 and vntol 1e-7 did not. Fix: a mode whose run stops on its time step is run
  again, every run of it, with chgtol 1e-16 in its own folder (div*_retry). `signoff sim spur` on the
  branch's tree: every mode at tt −40 °C and ss −40 °C stopped and ran again: −87.69 dBc (tt,
  worst of three) and −90.13 dBc (ss); the bench took 465 s and 425 s against about 150 s.

### Supply bench (benches/supply.py)
- Form: the ring-to-buffer path with vctrl held, and the loop's answer from the model. A closed
  loop on transistors would need 200–260 ns a corner (the loop's slowest root is 80–110 ns at ss;
  the locked run costs about 7 s a simulated ns), 23–30 minutes, against about 6 minutes a corner.
- A 20 mV vctrl step read 420 ppm between its window's halves at ss: the ring's control pole
  (76 MHz) leaves 13 % after 4 ns. Fix: the lock point by the whole-loop bench's 0.2 mV bracket
  search; Kvco from the ring-step bench's 5 mV step.
- Read from 8 ns, the 50 MHz fundamental was 0.19 % (0.1 ps) off the one read from 18 ns (ss);
  from 11 ns 0.04 %, 13 ns 0.01 %. Fix: read from 12 ns.
- Ripple run stopped on "timestep too small" on clk_out at ff (2 ps). Fix: run again at 0.8 and
  0.6 times the step.
- The pump stubbed by a diode at ncp (vctrl is forced): 5.2 → 3.3 s a simulated ns at tt, lock
  point moved 1 µV, jitter 180.65 → 180.61 ps (first-cut cells).
- **The loop does not reject 50 MHz, it amplifies it**: |1/(1+L)| 1.20–1.28 (fc 10.5–17 MHz, L at
  −150 to −180°), so supply_jitter rests on the open path, which needs about 0.016 %/% of vdd.
- Check against FC-5's computation (first-cut cells, tt): the ring alone at fixed ictl −1.27 %/% of
  vdd static, −1.69 %/% at 50 MHz, the V-to-I +0.18 %/%: about 154 ps pp predicted against the
  bench's 140 ps at ck; the bench agrees with the block figures within 3 %.

### Random-jitter bench (benches/noise.py, model/noise.py)
- A held bias point's operating point failed at ff −40 °C. Cause: abstol 1e-14 and the level
  shifter's cross-coupled stages. Fix: abstol 1e-12, the level shifter left out of the held points
  (it only loads the held nodes), inner nodes started from the free run.
- **The V-to-I's `.noise` deck found no operating point at ff with the wires doubled** ("trouble
  with node iref"; the margin report's doubled model run). The wires enter no DC solve: they moved
  ÷8's lock by +3.7 mV, and the deck's ±5 mV DC sweep of dictl/dvctrl, whose first point is solved
  afresh, failed there with the wires at ×1 as well, while an `op` at that same point converged.
  Cause not found; every fresh solve of this deck needs gmin stepping. Fix: a DC sweep of the same
  circuit walks vctrl from near vdd down to the lock point, as the vco bench's sweeps do, and the
  deck's op, `.noise` and DC sweep start by `.nodeset` from its point there (the op must equal the
  sweep's point within 1e-5). Against the old deck at tt, ss and ff: ictl within 4e-8, dictl/dvctrl
  within 9e-5 (within 9e-6 of a reltol 1e-7 run), block spectra within 1.4e-6; 30 cases of corner,
  wires ×1/×2, vdd ×0.95/1/1.05 and lock points ±2.5–20 mV off at ff ×2 converge (design runs on
  the commit after ee56156). The whole model bench at ff ×2 then completes: bw_mhz 19.07, 17.88,
  17.47; pm_deg 64.86, 65.29, 65.43; cold_lock 1.747 µs; rj_ps 3.713 (`signoff sim model --corner
  ff --at wire_pump=2 --at wire_ring=2`, design run).
- Method checks (tt, first-cut ring): kicks of 1, 2 and 4 % of q_max at n1's ISF peak shift in
  proportion within 0.7–6 %; the empty slots drift at most 0.047 ps against shifts of about 1 ps; a
  2 µA DC current into n1 moved the ring 2.256 MHz against 2.230 MHz predicted from the ISF's dc
  term; a vref step gave df/dvref 19.4 GHz/V, which predicts 6.0e6 rad²/s²/Hz from the divider's
  resistors against 7.0e6 from the held points.
- PFD, divider and buffer are an estimate from one kit gate stage's edge jitter times the stages an
  edge passes, not a simulation of those blocks' edges (0.07–0.11 ps each; a threefold error would
  leave them inside their 0.8 ps line).
- **The random-jitter row was measured in the quietest mode only** (CL-4). Cause: the bench ran at
  ÷8's lock point, while the ring's white frequency noise scales with its control current, so σ²
  goes as 1/(f0 fc) and ÷6 (3 GHz, band 5, ictl 1.10 mA at tt) is the noisiest mode. Fix: steps 1–5
  of benches/noise.py (the V-to-I and DAC at the band, vctrl and the band's trim code, the ring's
  ISF and held points at that ictl, the pump at that vctrl and code) run at each mode's lock point,
  the gate-stage estimate once; model/noise.py takes each mode through its own loop and the model
  bench prints each mode's figure and shares as plain lines and the worst as rj_ps.
  `signoff sim signoff/petring.toml model --corner tt --out build/model_tt` (uncommitted tree of
  branch i13-benches on 2aaa18d): rj_ps 3.5705 ps at ÷6 (ring 3.233 ps, 82.0 % of the variance;
  V-to-I and DAC 1.487 ps, 17.3 %; pump and filter 0.221 ps; bias 0.113 ps; PFD, divider, buffer
  0.09 / 0.085 / 0.076 ps), 3.3311 ps at ÷7, 3.1032 ps at ÷8 (the same as the ÷8-only bench, whose
  pump deck was at code 8, ÷8's trim code at tt). The review's runs read 3.57 / 3.33 / 3.10 ps.
  The ring's budget line (2.0 ps) is over in every mode and the architecture's 3.1 ps RSS in every
  mode; the row (4 ps) is met at tt. Run time: the noise part 194 s
  (kick runs 42–47 s a mode; ÷8 alone took 65 s in the clean-clone sign-off run of f71e337),
  the model bench 7.9 min at tt (parameters 269 s). At ss (`signoff sim ... model --corner ss`,
  the same tree): 3.7506 / 3.7276 / 3.5451 ps at ÷6 / ÷7 / ÷8 (ring 83.6 / 82.4 / 84.0 % of the
  variance), noise part 216 s, the bench 7.8 min; ÷8 read 3.5453 ps in the clean-clone sign-off run of
  f71e337 (its pump deck at code 8), 3.5451 ps here at ÷8's trim code 11. At ff (the same
  command at ff, commit ee83af2): 4.0414 / 3.9636 / 3.7144 ps, the bench 8.5 min (noise part
  215 s). The row binds at tt only; ÷6 at ff reads over its 4 ps, which `signoff sim` prints as a
  miss at that corner.
- **Fixed: the random jitter is measured at every band the search may keep.** It was taken at each
  mode's search band only, while the search may keep a band within one long-window count of it
  (`model.loop.kept_bands`, DR-2; the loop rows already judged those, 4a07b5a), and an estimate
  (the search band's sources through the kept band's loop) put tt ÷6 band 4 at 3.79 ps against
  4 ps. Fix: benches/noise.py runs steps 1–5 at each such band's lock point too (its trim code,
  vctrl where it gives N fref at ring scale 1; folders `noise/mode<N>_band<B>`), in the same
  parallel group after the modes' search bands, whose points and order are unchanged;
  model/noise.py takes them through the loop at that lock point (`linear.point_figures`; the
  ring's pole and zero stay the search bands' lowest, as for the loop rows), names the band in
  every line ("mode /6 band 4 (kept within a count)") and judges the worst point as rj_ps.
  `signoff sim signoff/petring.toml model --corner tt --out build/rjk_tt` (design run started on
  commit 9d126e5; its params.json names 0d721f9, which changed only the datasheet generator and
  tests during the run): ÷6 band 5 3.5955 ps, ÷7 band 7 3.3503, ÷8 band 9 3.0889 (every line as in
  e11e7dd's sign-off run; every bw_mhz, pm_deg, cold lock and relock as in that run, and the
  kept bands' as in 4a07b5a's run above to its figures' digits), ÷6 band 4 **3.7612 ps**, the
  worst and judged (met, 0.24 ps inside 4 ps), ÷7 band 6 3.4230 ps. By source, ÷6 band 4 against
  band 5: ring 3.421 / 3.264 ps (82.7 / 82.4 %), V-to-I and DAC 1.534 / 1.480, pump and filter
  0.235 / 0.225, bias 0.121 / 0.117, PFD, divider, buffer 0.083 / 0.078 / 0.076 against 0.089 /
  0.084 / 0.076. The ring runs on the same ictl (1.1022 / 1.1021 mA); the rise is the loop's lower
  fc there (14.66 against 16.62 MHz), which passes more of the VCO-side noise. Band 5's sources
  through band 4's loop read 3.7885 ps (the estimate; ring 3.421 ps, the same as band 4's own);
  band 4's own V-to-I and DAC source is lower (1.534 against 1.599 ps, at trim code 1, one band
  step less and vctrl 0.4249 V; which of the two blocks gives the difference was not read), hence
  3.7612. ÷7 band 6: 3.4469 ps estimated, 3.4230 measured. Not run: ff's ÷8 band 7 (estimate 3.92 ps; the row binds
  at tt only, and ff's ÷6 search band already reads over 4 ps there). Cost: the noise part took
  144 s of wall (two rounds of three points; kick runs 56 and 50 s, each kept point 81 and 73 s of
  runs), the model bench 8.0 min at tt: 2.6 min of CPU more at tt, and about 1.2 min at ff
  (estimated from one point's runs, not run), in every CI run of the model bench (pending
  `ci_time`).
- **The estimate rests on the model's default noise.** The kit's model cards carry no noise
  parameters (no flicker coefficients): `.noise` gives the BSIM-CMG model's default thermal and
  flicker noise, so the slow parts (the ring's slow term, the V-to-I, bias and pump at low offsets)
  are the model defaults' and not the kit's. Not measurable on this machine; the datasheet must
  say so beside the random-jitter figure.

## pfd

- **pfd_near as a second subcircuit in spice/pfd.sp broke the one-flat-subcircuit rule** (pytest
  tests/test_blocks.py on 0591e3d's merge of FC-7: one .subckt a file; the wire caps named cw_ are
  how the reason test tells them from devices). Fix: the near circuit is a marked section of the pfd,
  its devices and inner nets carrying nr_ (wire caps cw_nr_), in the order drawn. The near bench took
  the section by its comment markers first, which signoff's netlist does not carry (the bench failed
  on it: `signoff sim ... near --corner tt --at temp=-40` on 0897ac3); it now takes the element lines
  named nr_ (at least 100 of them), so the seeds' draws follow the same order as before; and the
  seeds' read of the register's input named the old node (x0.ins), now SEED_NODE (nr_ins).

- **`near` never rose.** Cause: flip-flop A's clock (46 ps after ref) came before the internal up
  ended at zero offset (57 ps): a negative window. Fix: a longer delay line, trimmed to put the
  window edges at ±24 ps at tt (benches/pfd_char.py).
- **Coincident pulse 43 ps at tt** with two delay inverters in the reset path, too near 60 ps for
  ss. Fix: NAND feeding NAND keeps the polarity without them: 29.6 ps tt, 38.7 ss, 23.8 ff.
- **up rose 7 ps before upb fell.** Cause: the inverter making upb was loaded by the reset NAND and
  flip-flop A. Fix: resized complement stages: the crossings agree within 0.4 ps.
- **The `near` window spread with corner** (FC-7): ±16 ps ff, ±24 tt, ±36 ss (ss −38.6/+36.3 ps
  in the model bench). Cause: the window was a difference of gate delays (Tc minus the reset loop
  and the flip-flop's timing), and any such difference spreads as the gates do, about 2.2 : 1 from
  ff to ss, where 25 ± 5 ps allows 1.5 : 1 with mismatch included. Fix (spice/pfd.sp, pfd_near):
  flip-flops sample fb's own edge, not up/dn, so the reset loop leaves the difference; the window is
  an RC delay, an ideal resistor into the gate capacitance of a receiver, against a branch of gates.
  R follows the corner (res_scale +20 % at ss) and gate capacitance goes the other way (thicker
  oxide at ss; 16 fins of gate read −13 % at ss 125 °C and +20 % at ff −40 °C against tt, AC at
  1 GHz), so an RC stage alone, R into 8 + 8 fins, read 20.94 / 21.84 / 20.24 ps at tt / ss / ff
  (+4 / −3 %). What follows the gates in the RC branch (the driver's on-resistance, the receiver on
  a slow edge, the node's fixed wire, which spreads with R alone) a branch of gate stages cancels.
  The tries, each a design run of benches/near.py on a candidate netlist (unseeded at tt 25, −40,
  125 °C, ss 125, −40 °C, ff −40, 125 °C; seeds 1–30 at ss −40 °C and ff 125 °C, the extremes):
  1. RC into 4 + 4 fins of MOS capacitor plus a 2-fin receiver, R 56k / 70k, 1-fin inputs (one
     input inverter each at fan-out 16), two l = 40n stages a plain branch: unseeded edges
     22.3–27.8 ps; the seeds spread σ 3.5 / 2.6 ps (early / late edge) at ss −40 °C and 2.2 /
     1.7 ps at ff 125 °C, worst |edge| − 25 ps 8.5 ps both. Cause: the 1-fin input inverter at
     fan-out 16 (about 0.8 ps of delay mismatch an input at ss −40 °C, computed) and the 2-fin
     receiver's threshold on the slow RC edge. Fix: try 2.
  2. The receiver as the capacitor (8 + 8 fins, no separate MOS capacitor), 2-fin inputs, the
     flip-flops' master 2 fins, R 39k / 51k: unseeded 22.3–27.2 ps; ss −40 °C σ 1.8 / 1.6 ps, worst
     6.1 ps (seed 11, −31.1 ps). Cause: the input still at fan-out 8, the 2-fin delay stages and
     1-fin clock stages of the flip-flops. Fix: try 3.
  3. 4-fin inputs into 6-fin drivers, 12 + 12-fin receivers, 4-fin l = 40n stages, 2-fin clock
     stages, R 27.5k / 32k: ss −40 °C σ 1.2 / 1.0 ps, worst 5.5 ps (seed 11, −30.5 ps); ff 125 °C
     worst 4.25 ps. Fix: try 4.
  4. The flip-flops' clock stages and master, and the clock and data drivers, at 4 fins, R
     27.5k / 31k: met at both extremes (ss −40 °C worst 4.33 ps, σ 1.04 / 0.87; ff 125 °C 4.20 ps,
     σ 0.73 / 0.60), unseeded 22.3–27.2 ps: the l = 40n stages slow more when hot than the RC
     branch's gates, so the window shrank 1.1–1.6 ps from −40 to 125 °C.
  5. Six l = 20n stages (6 fins) a plain branch in place of the two l = 40n, R 34k / 37.5k (the
     design kept): unseeded 22.85–26.68 ps over the seven corner-temperatures (tt 25 °C ±25.04 ps).
  Also found: the bench's flip-flop decision needs a 1 ps largest step (2 and 5 ps read the late
  edge 0.55 and 1.6 ps early; 0.5 ps read as 1 ps), and trap integration stopped on "timestep too
  small" at reference edges in the bench's first (multi-cycle) form, where gear ran. The
  integration method moves an edge by up to one bisection step: at tt 25 °C the kept bench (gear)
  reads −25.04 / +25.04 ps, the same with trap −25.59 / +25.04 ps (reltol 1e-4 changed neither),
  and the whole pfd at 500 MHz with steady offsets (benches/pfd_char.py's sweep, trap, three
  cycles an offset) read near at −25.71 and +24.37 ps and not near at −26.07 and +25.71 ps: the
  early edge sits 0.1–1.6 ps beyond the bench's reading. Figures: `signoff sim signoff/petring.toml
  near -j 2 --corner C --at temp=-40,25,125`, worst | |edge| − 25 ps | at −40 / 25 / 125 °C:
  tt 3.23 / 2.14 / 2.55 ps (commit 54e22f8, and the same again on b1d87c4, whose seeds read the
  register's input), ss 4.38 / 3.29 / 2.55, ff 1.95 / 2.50 / 3.65 (commit 217c1c6); seeds σ 0.5–0.7
  ps (late edge) and 0.7–1.2 ps (early edge); `docs/near-window.png` (benches/near_plot.py on these
  runs, tt from b1d87c4's).
  The whole pfd at tt 25 °C (`python3 benches/pfd_char.py --corner tt`, tree of 0b1f2ac): UP / DN
  pulse 31.23 / 32.26 ps at zero offset, switch gates to the rails (gate_short_mv 0), near ±26 ps
  (its 2 ps single-cycle sweep), near never with fb stuck low or high, none at 300 and 850 MHz and one
  isolated cycle at 490 MHz, rst_n = 0 holds near at 0.4 mV; power 23.5 µW with edges aligned
  against 13.60 µW before (the RC branches' receivers and drivers, the 4-fin flip-flops).
- **The `near` bench costs 4–6 min of CPU a corner-temperature** against the 3 min asked for CI
  (the nine runs of the row: 252–374 s each, two at a time on a machine under load; a design run
  at ss 125 °C: 297 s of CPU). A probe is one ngspice run of 0.26–0.41 ns at a 1 ps step, about
  1.15 s a copy of pfd_near; the seeds take 4 halvings × 30 runs of two copies. Tried: more copies
  a run (six copies 12.9 s against 3 × 2.3 s: slower per copy), one copy a run (1.32 s),
  the seeds reading the register's input at 0.2 ns instead of near at 0.35 ns (kept; about a
  fifth less at tt). Not tried: a bisection started from a prediction of each seed's edge.
- **The window rests on R following the device corner** (open, `signoff/pending`
  fc7_near_crossed_r). The locked corners pair res_scale 1.2 with ss and 0.8 with ff, and R times
  the gate capacitance stays flat only so; the window is the RC part less a gate part, so R alone
  moves it about 1.6–2 times as much as it moves R. Unseeded design runs of benches/near.py with R
  crossed: ss 125 °C at res_scale 0.8 about −7 / +9 ps (near at ±6 ps, not at +10 and −8 ps),
  ff −40 °C at 1.2 −44.2 / +42.0 ps, ff 125 °C at 1.2 −43.1 / +41.5 ps. The specification's
  corners pass; a margin run with the passives crossed, as FC-11's for the oscillator, would not.
- **The switch-gate pulses near lock did not reach the rails** (CL-1, CL-6; the review of the
  calibrated loop: at ss 125 °C code 8 the gates peaked at 0.598 V of 0.665 V, 0.506 V with the
  pump's wires doubled). Cause: up, upb, dn and dnb came from 2–3-fin inverters sized for 1.5 fF,
  while each drives a 48-fin steering gate of the pump plus the top-level wire; a 40 ps pulse left
  the steering pairs near vdd/2 with both devices nearly off, so the charge of a pulse grew faster
  than its width (PFD, pump and filter on transistors, ideal edges through 1 kΩ, out 0.29 V, ss
  125 °C, code 8, a design run on the circuits of commit 2aaa18d: charge slope 240.8 µA
  within ±8 ps against about 178 µA of DC current, zero-charge offset +0.87 ps). pfd_char.py loaded each
  output with 1.5 fF, so it could not see this. Fix: a two-stage taper after a2 / b1 in all four
  paths (6 fins, then 20 fins each way, equal rise and fall), and pfd_char.py loads each output with
  the pump's own steering device (96 fins, drain and source at 0.35 V) and prints the gate levels
  (gate_*_v, gate_short_mv). The same charge-slope deck on the new PFD and pump (commit ac399a5's
  circuits): gates swing −0.012 to 0.684 V; slope 193.6 µA against the DC Icp of 200.8 µA at
  0.29 V (0.964), zero-charge offset +0.527 ps, and with the pump's wires doubled 194.3 µA (0.968)
  and +0.528 ps. Still open: the slope is 3-4 % under the DC current (cause not found; on a
  4-series trial pump the DN enable at 96 fins in place of 192 moved it by 0.6 %). Tried and left: a last stage skewed for make-before-break (16 fins one way, 10
  the other, on the 48-fin switches): the same slope within 1.3 % but up 39.9 ps and dn 45.9 ps wide
  at half-rail at zero offset (ss 125 °C), a width difference the parameter bench would read as a
  PFD offset.
  Charge slope at the other corners (same deck, code 8): tt 25 °C at 0.31 V 197.6 µA (0.983 of the
  201.1 µA of `benches/pump.py --corner tt`), zero-charge offset +0.570 ps, doubled wires 197.9 µA and +0.615 ps; ff −40 °C at 0.32 V 196.7 µA (0.974 of
  the 202.0 µA DC current of `signoff sim pump --corner ff`), +0.679 ps, doubled 195.0 µA and
  +0.767 ps. Whole loop (`signoff sim signoff/petring.toml loop --corner ss`, commit ac399a5's
  circuits): spe_ps 2.954, spe_drift_ps 0.097; with `--at wire_pump=2 --at wire_ring=2` 3.057 and
  0.132 (before: 2.53 and 4.99 ps, docs/wire-report.md). PFD power (pfd_char.py's power, edges
  aligned): tt 7.82 → 13.60 µW, ss 7.05 → 12.43 µW (the old PFD on 48-fin loads, the new on 96).
- **pfd_char.py's real loads stopped its transients** (the 48/96-fin steering devices as loads,
  drain and source tied straight to a 0.35 V source: "timestep too small" on that source's branch
  at tt, and at ff −40 °C no operating point, "trouble with node xp.pu", on the old PFD as on the
  new). Fix: the load devices' drain and source reach the source through 1 kΩ, and the deck sets
  rshunt (1 nA/V on every node, as the pump bench does) for the precharge node between two off
  devices. Gate levels after it (near-lock pulse, drawn / doubled wires): tt −0.018 to 0.741 V
  (the old PFD: highest 0.652 / 0.554 V), ff −0.023 to 0.780 V.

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
- **At −40 °C the sweep above about 0.6 V did not converge** (first cut; "trouble with node iref1"; fixed, see the −40 °C item below).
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
- **The amplifier loop's stability had not been simulated on its own** (first cut): the locked run
  of the whole loop was the only transient it had seen. The review of the first cut found 8°.
- **The amplifier loop had 8° of phase margin** (FC-3; benches/pump_loop.py on the first cut, tt:
  8.1° at 124.6 MHz at rest, out 0.35 V). Cause: rz (5 kΩ) above 1/gm2 let the cx integrator set
  crossover among the poles of ng (two 11,520-fin DN gate loads on a 20 µA stage). Fix: stage 1 at
  5 µA, stage 2 at 40 µA, rz 4 kΩ, cx 8 pF, cc 20 pF: 62.4–106° over every corner, −40/125 °C,
  both switch states and out 0.2–0.5 V (signoff sim pump_loop at each corner, and tt 25 °C by --at).
  A 20 mV step of out (benches/pump_loop.py --step, tt 25 °C): x follows with no overshoot, within
  0.1 mV after 30.2 ns; ng moves at most 4.56 mV and settles within 0.1 mV after 27.3 ns.
- **cc 12 pF left 51° at ff 125 °C with both pulses high** (crossover 8.3 MHz, on the zero's
  shoulder; the loop gain falls when hot while the zero stays put). Fix: cc 20 pF, zero near
  2.5 MHz: 62.4°.
- **The DN current followed Iup to zero near vdd** (FC-8). Fix: 1/8 of each DN sink on a fixed
  gate (floor Icp/8, main and replica alike).
- **The −40 °C sweep stalled above about 0.6 V.** Cause: out left the input pair's common-mode
  range; the out-side device turned off and stage 1's nodes sat between off devices (fA at −40 °C).
  Fix: equal 1 MΩ bleeds on o1 and o1d hold x where the x-side device carries o1's bleed: every node
  is defined, Idn stays at Iup(x) (120–148 µA at vdd at −40 °C; the floor's 24–26 µA at 125 °C), and
  the table reaches vdd at every corner and temperature. 3 MΩ stalled at ff −40 °C, 10 MΩ at ss
  −40 °C. Cost: pump_mismatch at ss −40 °C 0.85 % (at out 0.5 V, near the pair's top), was ≤ 0.39 %;
  the seeded worst at tt went from 0.91 to 1.15 % (cause not checked).
- **The seeded pump mismatch went over 2 % at ss after the FC-3 and FC-8 repair** (attempt 2 of 3,
  fixed): seed 30 read 2.020 % at ss 125 °C (tt 1.149 %, ff 1.057 %). Cause, simulated (seed 30's
  draw applied to one device group at a time, ss, out 0.5 V): the amplifier's mirror −1.0 % (2.2 mV of
  offset), the DN sinks −0.6 %, the input pair −0.23 %, on a fixed −0.40 % (−0.86 mV, the tail source
  short of headroom and stage 1's low gain); near 0.5 V at ss 125 °C the UP source is near its
  headroom and each mV of x − out costs about 0.45 %. Over seeds 1–30 the 100 × 8 mirror gave 1.00 mV
  rms of offset, the pair 0.76 mV (amplifier 1.33 mV against DR-9's 1 mV). Fix: the mirror at
  150 fins × 12 series (1,800 fins of gate a side, was 800) at the same W/L, so o1d and stage 2's
  ratio stay: mirror 0.54 mV rms, amplifier 1.04 mV; `pump_seeds` 1.424 / 1.015 / 0.998 % at
  ss / tt / ff (worst of seeds 1–30, `signoff sim` design runs; rms at ss 0.935 → 0.841 %; the
  mirror's and stage 2's draws are new ones). pump_mismatch at most 0.84 % (ss −40 °C); pump_loop_pm
  at least 61.5° (ff 125 °C, was 62.4°); the table reaches vdd at every corner and temperature; Iup
  at 0.35 V unchanged. Tried and left: mirror 200 × 16 (1.42 %, but pump_loop's operating point
  failed at ss −40 °C); pair at m = 400 alone (1.85 %); pair 400 with mirror 200 × 12 (1.31 %, but
  the pump sweep stalled at 0.685 V at tt −40 °C and the bench's ramp fallback took 1,280 s). Still
  open: the fixed part (the tail source's headroom at ss, stage 1's gain), now the largest single
  part of the error at 0.5 V.
- **The planted pump fault's copy timed out** (the fault check of the sign-off run of commit
  49d9ee0): with the error amplifier removed the DC sweep needs up to 240 s a run at 125 °C and more
  at −40 °C on a loaded machine, past the pump bench's 240 s guard, so four of six runs gave no value
  (an error is no catch). Fix: the guard is a fail-safe only (1,200 s); ngspice's own iteration
  limits end a run that cannot converge.
- **The pump bench gave no value on the planted fault's copy at −40 °C** (fault check of the
  clean-clone run of abceccc: an error, not a catch, so SIGNOFF FAIL). With the amplifier's second
  stage made a diode stack (`tests/faults/no_error_amp.patch`) the sweep part 0.55 V → vdd stopped
  with every node NaN ("trouble with node iref1") after 0.640 V at tt, 0.620 V at ss and 0.685 V at
  ff; ngspice's gmin, source and transient fallbacks failed, a fresh operating point at 0.64 V failed,
  and a 1 mV sweep stopped after 0.635 V. Since FC-8 a stopped part failed the bench. Cause, from a
  ramp's node voltages, not proven further: x sits at 0.65–0.68 V, so above out ≈ 0.6 V both
  stage-1 input devices are off at −40 °C and stage 1 carries next to no current. A quasi-static
  ramp (10 V/s, `benches/pump.py --ramp-check`'s deck) reaches vdd there and agrees with the DC
  points within 0.0002–0.0038 µA, but took 6–17 min a point (ff −40 °C: 1,001 s), too long for
  the fault check. Fix: a part beyond the row's range that stops no longer fails the bench; the
  bench prints `table_short_mv`, by how much the table falls short of 0 V or vdd, judged by the
  project's row `pump_table_reach` (max 0 mV, FC-8), and the row's own range must still converge.
  On the real design no part stops (`--ramp-check` agrees with the DC run within 0.092 µA at tt,
  ss, ff −40 °C and tt 125 °C; worst near 0.08 V, 0.72 µA at 100 V/s, hence 10 V/s).
- **The pump transient is slower** (open): the 20 ns `pump.py --tran` deck at tt took 362 s with
  the first cut's cp and did not finish in 480 s with the floor's 76 extra devices (250 transistor
  lines, was 174).

- **The pump current fell along the band at ss** (CL-3; the review of the calibrated loop: code 8,
  183 µA at 0.253 V, 152 µA at 0.409 V). Cause: the UP stacks (24 series × 480 fins, W/L 20) left
  saturation: at ss 125 °C out 0.45 V the stack had about 0.12 V across it, with about 0.1 V lost in
  the 48-fin lvt switch and the 96-fin lvt enable. `benches/pump.py --corner ss` (design runs on
  variants of the uncommitted tree, Iup at 0.25 / 0.40 / 0.45 V): 24 × 480 183.0 / 155.0 / 136.8 µA;
  12 × 960 198.9 / 188.4 / 175.2; 6 × 1,920 206.3 / 201.0 / 193.9; 4 × 2,880 216.3 / 210.3 / 203.7,
  with slvt switches and enables doubled 218.9 / 213.5 / 209.1. Every stack keeps 11,520 fins of
  gate; the ncp copies (floor reference, amplifier tail, stage-2 source) widened by the W/L factor.
  The 4- and 6-series stacks failed the pump bench's operating point at ss −40 °C (gmin and source
  stepping failed, "trouble with node iref1", at out 0.35 V), where 12 series converges in 15 s.
  Fix: 12 × 960 (W/L 80), the switches (main, dump, replica) 96 fins and in slvt, the enables 192
  fins slvt: 201.3 / 197.6 / 191.7 µA (−1.8 % at 0.40 V, −4.8 % at 0.45 V against 0.25 V; the
  stack at 0.45 V still short of saturation). The PFD's drivers grew with the switch gates (pfd).
  slvt switches leak little: an off switch's gate sits 0.15 V or more past its source, and the
  steering holds its Vds to one switch drop.
- **The seeded pump bench's operating point failed at −40 °C** (first run of the row
  pump_mismatch_seeds_temps, ss −40 °C, on the 4-series pump above: the plain operating point at
  out 0.2 V, gmin and source stepping failed). Fix: the unseeded point for the seeds' .nodeset is
  reached by a DC sweep from 0.35 V down to 0.2 V, as the table's sweep reaches it.
- The pump's rows after the CL-1/CL-3 change (`signoff sim` of each bench at each corner, commit
  ac399a5's circuits, the benches of a95d207): pump_mismatch at most 0.0705 / 0.0869 / 0.08 % (tt /
  ss / ff, over −40 and 125 °C; was 0.1675 / 0.8365 / 0.1124); pump_table_reach 0 mV everywhere;
  pump_mismatch_seeds 1.045 / 0.880 / 1.371 % (was 1.015 / 1.424 / 0.998); the new row
  pump_mismatch_seeds_temps worst 1.371 % (ff −40 °C; tt −40 1.262, ss −40 1.167 %), 16–29 s a
  corner and temperature; pump_loop_pm at least 68.98 / 74.54 / 59.4° (was 71.97 / 82.01 / 61.5).
  reference_spur at ss (`signoff sim spur --corner ss`): −90.04 dBc at −40 °C and −89.41 at 125 °C,
  2.4 to 9.9 dB above before (−99.93 and −91.82), under the −35 dBc limit; cause not checked
  (open): the 96-fin switches' gate charge is a candidate.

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

- **FC-9: the equaliser railed below vctrl ≈ V(ictl) + 0.05 V** (copy error 3.8–5.9 % at 0.1 V).
  Cause: MP2's drain b was held on vr, but b cannot go below the ring's input. Fix: MP1's drain a
  and MP2's drain b are kept at or above 0.75·vdd (amplifier A3 on the series device MPc1), and A2
  holds b on a. Copy error over 0.1–0.6 V, bands 0/8/15: at most 0.053 % at every corner and
  −40/125 °C (`v2i_char.copy_error_pct`; the vco bench prints it as v2i_copy_pct).
- **A one-stage equaliser had a gain of about 10 near its rails**: b sat 5–10 mV off a, a copy error
  of 0.5–2.5 % mid-range and up to 14 % at 0.6 V, where MP1 runs in triode on 54 mV. Fix: a
  two-stage Miller amplifier with an rvt pair (an lvt pair went into triode, 7.9 % at ss 125 °C);
  its systematic offset set by the second stage's density (slvt MPc2; 62 fins: +0.06 % at ss 125 °C,
  0.6 V, against −0.18 % at 64 and −0.64 % at 68). 100 fF of Miller gave 3.5 dB of peaking near
  100 MHz (vctrl→ictl, ss 125 °C); 20 fF gives at most 1.0 dB. MPc1 at 96 fins dropped 28–37 mV at
  the top of the range; at 512 fins, 8 mV.
- **The DAC cells followed vdd (0.06–0.39 %/% of vdd)**: cell Vsd = vdd − V(ictl), no cascode.
  Plain l=20n cascodes still gave 0.03–0.36 %/% (their drain-induced barrier lowering moved the
  cells' Vsd 11 mV per 50 mV of vdd against the reference's). Fix: the reference and every cell
  under a cascode whose gate a regulator (A5) sets so that the base's source sits on the reference's:
  ictl's supply sensitivity at fixed vctrl ≤ 0.016 %/% up to 0.5 V for the V-to-I alone, ≤ 0.069 %/%
  with the bias block (its ndac leg has a plain cascode), against 0.13–0.39 before (v2i_char.supply_sens).
  The DAC step is now 64–65 µA at every corner (was 59.5–66). A band step (7 → 8, tt) then spiked
  ictl 17.7 % for under 1 ns (the bit inverters' gate charge on A5's output): 500 fF and then 8 pF
  from vcc to vdd hold it to 0.24 %. That figure was wrong: the bench ran at a 0.1 ns step (at most
  0.5 ns) and could not see the switches' own glitch, 44.6 % at a 2 ps step (CL-9, below).
- **The vco bench's operating point failed at tt and ff −40 °C** on nodes with no DC path at zero
  current (vcp, vcc, and a/b at vctrl = 0). Fix: 1 MΩ on vcp and vcc, matched 1 MΩ on a and b
  (a 1 MΩ on gc moved the copy 0.4 %, so there is none).
- **The FC-9 repair doubled the V-to-I's random jitter** (1.86 → 3.75 ps at tt, benches/noise.py).
  Cause: A5's reference input xd had no filter, so the noise of the DAC reference and its cascode's
  bias reached the cells' Vsd; A5's own noise inside its 50 MHz bandwidth; Rf's noise on the gate line
  above its pole (it falls as 1/(R Cf²), so Cf counts more than Rf); the bias block's noise on ndac
  through the tail bias diode's feed. Fix: xd reaches A5 through 200 kΩ / 5 pF (0.16 MHz) with a
  settle switch across it, A5's Miller and output capacitors 8 pF, Cf 6 pF (pole 0.09 MHz at tt,
  DR-8's ≤ 0.5 MHz), the tail-bias feed on the filtered line: 1.34 ps at tt (model bench, below).
- **FC-11: the band plan rested on the ring's capacitors spreading against the device corner.**
  Cause: a ring node is about 60 fF of device and 100 fF of ideal capacitance; with the passive
  spread crossed (ss devices, res_scale = cap_scale = 0.8) the node is about 24 % lighter and 1/R0
  25 % larger. Run: `signoff sim vco --corner ss --at res_scale=0.8 --at cap_scale=0.8` on 89194d3:
  band 0 at 0.2 V 3.57 GHz (−40 °C) and 3.15 GHz (125 °C) against 2.9 GHz. Fix: the base lowered and
  the step raised, so that band 15 still makes 4.1 GHz at ff with the spread crossed the other way:
  I_step 65 → 85 µA, base 740 → 500 µA. The two ends are now set at ss crossed −40 °C (band 0 at
  0.2 V 2.57 GHz) and ff crossed 125 °C (band 15 at 0.5 V 4.35 GHz); the worst overlap falls from
  4.19 to 3.15 % (ss 125 °C). Band 0 at vctrl = 0 is 0.50–0.52 mA: the ring kept running down to
  0.3 mA at tt, ss and ff and to 0.45 mA (the lowest level run) with the spread crossed, and started
  from its DC point at 0.3 mA at 125 °C (design runs of the vco bench's ring deck): the "0.6 mA
  floor" was the first ring's, and the band search always sees fb edges.
- **A 520 µA base put ss ÷8's lock at the top of its band** (model bench: band 10 at 0.405 V,
  loop bandwidth 9.73 MHz against 10). Cause: with the larger step the lock point ranges over about
  vmid ± 0.08 V, and the pump's current falls as its output rises (161 against 172 µA). Fix: base
  500 µA, ss ÷8 locks in band 11 at 0.300 V, 11.2 MHz. Open: over one band ss ÷8 would read about
  9.7–11.6 MHz; the cure lies in the pump or the trim table, not the band plan.
- **The identity trim table no longer followed the lock current (DR-1).** Cause: Icp = 2.5 µA ×
  (16 + band) matched N_base + vctrl/(R0 I_step) ≈ 14.8 of the first plan; with the new plan the same
  lock current sits about two bands higher, and ff ÷6 read 21.2 MHz (limit 20) with code = band
  (model on the new parameter files). Fix: the logic's reset table code = round(1.308 b − 3.70),
  clamped to 0..15 (rtl/petring_regs.sv), which gives each lock current the pump current the old
  plan gave it; the parameter files take the table from the logic.
- **The vco bench's DC operating point failed as the base cascode was resized** ("trouble with node
  iref"; gmin and source stepping failed): 130 fins (nfin=2 m=65) at ss crossed −40 °C band 1,
  132 (nfin=4 m=33) at tt −40 °C band 9, 128 (nfin=4 m=32) at ff crossed −40 °C. Cause not found.
  Taken: nfin=2 m=64, which converges at all eleven corner-temperatures run (tt, ss, ff and the two
  crossed spreads at −40/125 °C, and tt 25 °C); not a cure. The stress runs of the vco bench's DC
  deck and the V-to-I's AC deck (vdd × 0.95, 1 and 1.05, wire loads × 1 and × 2, tt at −40/25/125 °C,
  ss and ff at −40/125 °C: 42 runs, design runs on a11cc92's v2i.sp, the decks run by hand) all
  converge now; the first FC-9 V-to-I had failed two of them.
- **CL-9: the band step's glitch was 44.6 %, not 0.24 %.** Cause: each bit switch's gate (21 to 168
  fins) was driven by one 2-fin inverter, whose pull-down to vcc has only vdd − vcc (0.43–0.51 V) of
  gate drive: on 7 → 8 bit 3's switch came on late, bits 0–2's already off, so ictl crossed its
  mid-value 64–96 ps after the pins' edge and sat more than 1 % low for 58–80 ps; the design
  bench's tran (0.1 ns print step, 0.5 ns largest step) smoothed the hole away. Fix (df3c691): a
  static three-stage chain a bit (b → s1 → s2 → bb, the last stage between vdd and vcc), the unit
  chain (1, 1, 1 PMOS and 1, 1, 4 NMOS fins) times 2, 3, 4, 8 for bits 0–3. Matched delays, not make-before-break (the cells have no
  second path to steer to): the chain scales with the switch, and bits 0 and 1 get an extra unit
  because the fixed wire of their nets held bit 0 6 ps behind bit 3 at 1:2:4:8 (within 1.5 ps at
  2:3:4:8). The on-edge is set a little ahead (last NMOS 4× its PMOS), since a switch turns on late
  in its gate's fall and off early in its rise; design runs at tt on a 1 ps step with 1:2:4:8
  chains, not kept: at 2×, 8 → 7 dipped 23 % in the ring's input diode, at 8× (stages 1–2 skewed
  alike) 7 → 8 rose 41 %.
  Run: `python3 benches/v2i_char.py --corner C --temp T --what step` (vctrl 0.35 V, settle = 1, the
  ring's input diode as load, band pins with 20 ps edges, 2 ps step); before: df3c691's bench on
  2aaa18d's spice/v2i.sp; after: df3c691. Dip and rise in % of the settled ictl they pass (at the
  pin and in the ring's input diode, whose current the ring's tails mirror), charge against an ideal
  step at the pins' mid-edge over −0.1 to +0.3 ns (in brackets: against a step at ictl's last
  mid-crossing, the delay taken out), delay of that crossing, time more than 1 % outside:

  | corner | step | ictl at the pin: dip / rise, % | ring's input diode: dip / rise, % | charge, fC (delay out) | delay, ps | > 1 % out, ps |
  |---|---|---|---|---|---|---|
  | tt 25 °C | 7 → 8 | 44.6 / 0.0 → 12.8 / 20.3 | 43.3 / 0.0 → 4.2 / 10.1 | −30.3 (−23.9) → −0.2 (1.1) | 76 → 16 | 66 → 14 |
  | tt 25 °C | 8 → 7 | 19.8 / 0.6 → 22.5 / 13.9 | 17.5 / 0.5 → 7.9 / 3.8 | −4.9 (−5.4) → 1.5 (−0.7) | 4 → 25 | 34 → 18 |
  | tt 25 °C | 0 → 15 | 7.8 / 0.3 → 31.8 / 16.9 | 4.5 / 0.3 → 11.8 / 0.3 | −54.8 (−1.6) → −19.9 (2.9) | 40 → 16 | 6 → 14 |
  | ss −40 °C | 7 → 8 | 46.4 / 0.0 → 9.0 / 19.0 | 45.7 / 0.0 → 4.7 / 9.7 | −32.2 (−25.5) → −0.6 (1.0) | 79 → 17 | 68 → 18 |
  | ss −40 °C | 8 → 7 | 18.6 / 0.7 → 21.8 / 11.1 | 17.7 / 0.6 → 8.5 / 3.7 | −4.7 (−5.2) → 1.6 (−0.7) | 5 → 26 | 36 → 18 |
  | ss −40 °C | 0 → 15 | 7.8 / 0.0 → 34.7 / 12.2 | 5.3 / 0.0 → 14.0 / 0.0 | −60.9 (−5.2) → −25.4 (−2.5) | 44 → 18 | 8 → 12 |
  | ss 125 °C | 7 → 8 | 39.5 / 0.0 → 4.2 / 18.9 | 38.0 / 0.0 → 1.5 / 11.2 | −31.4 (−23.2) → −0.2 (1.3) | 96 → 18 | 80 → 20 |
  | ss 125 °C | 8 → 7 | 4.4 / 0.4 → 7.3 / 11.8 | 2.8 / 0.3 → 0.3 / 5.0 | 1.2 (0.7) → 3.5 (0.8) | 6 → 32 | 14 → 18 |
  | ss 125 °C | 0 → 15 | 5.9 / 0.0 → 20.0 / 5.0 | 3.2 / 0.0 → 7.9 / 0.0 | −73.3 (−15.3) → −38.0 (−12.8) | 44 → 20 | 6 → 10 |
  | ff −40 °C | 7 → 8 | 44.5 / 0.2 → 22.8 / 25.7 | 43.7 / 0.2 → 9.2 / 8.9 | −28.4 (−23.0) → −0.4 (0.8) | 64 → 13 | 58 → 12 |
  | ff −40 °C | 8 → 7 | 32.6 / 0.7 → 30.5 / 17.2 | 27.5 / 0.6 → 9.4 / 3.3 | −7.2 (−7.6) → 0.8 (−1.1) | 3 → 21 | 30 → 14 |
  | ff −40 °C | 0 → 15 | 8.8 / 1.4 → 41.0 / 22.7 | 5.4 / 1.4 → 15.5 / 1.5 | −43.8 (4.5) → −10.0 (7.8) | 37 → 13 | 2924 → 2976 |
  | ff 125 °C | 7 → 8 | 40.6 / 0.0 → 15.4 / 20.1 | 38.7 / 0.0 → 5.9 / 9.5 | −29.5 (−22.7) → −0.1 (1.3) | 79 → 15 | 70 → 18 |
  | ff 125 °C | 8 → 7 | 18.7 / 0.5 → 19.3 / 12.8 | 15.6 / 0.3 → 6.4 / 3.5 | −4.9 (−5.2) → 1.5 (−0.7) | 3 → 25 | 36 → 14 |
  | ff 125 °C | 0 → 15 | 6.2 / 0.6 → 23.4 / 18.2 | 3.0 / 0.6 → 7.3 / 1.4 | −51.5 (−3.5) → −15.8 (4.4) | 38 → 15 | 6 → 14 |

  7 ↔ 8 now moves 3.5 fC or less (was −28 to −32 fC, about 20 ps of ring phase by the review's
  reckoning), for 12–20 ps. What is left is a spike of a few ps: the faster gate edges couple through
  the switches' gate-drain capacitance, so the one-way steps dip deeper at the pin than before
  (0 → 15: 7.8 → 31.8 % at tt, 41.0 % at ff −40 °C; in the ring's diode 7.3–15.5 %), with 2.5–7.8 fC
  once the delay is taken out (−12.8 fC at ss 125 °C, −15.3 before, where the DAC's settling tail of
  2.4 % falls in the window). 0 → 8, 8 → 0 and 15 → 0 (same runs): at most 23.6 % dip and 18.8 % rise
  at the pin (0 → 8, ff −40 °C), at most 8.4 % dip and 4.4 % rise in the diode. At ff −40 °C a 0 ↔ 15
  step leaves ictl 1.2–1.4 % off its DC value after 3 ns, before and after the change alike: the
  DAC's own settling (the tran analysis's subject), not the edges. Tried in design runs (tt, 1 ps
  step, not kept): an ideal 0.2–0.3 fF a unit from each chain's s2 to ictl cancels the feedthrough
  (0 → 15 in the diode 0.8–3.6 %) but leaves 7 ↔ 8 at 5–25 % in the diode at every last-stage ratio
  tried (2×, 4×, 6×, 8×); the last stage at l = 40n (2 ps bench) changed little (0 → 15 at the pin
  27.5 % against 31.8 %).
  Power: static CMOS, no current at rest but leakage: the supply current at the operating point,
  bands 0 and 15, rose 6 nA at tt, 1 nA at ss −40 °C and 0.29–0.33 µA at ff 125 °C (design .op runs
  of the diode-load deck, not kept). The band pins now load the logic with 4, 6, 8 and 16 fins
  (were 4 each); the flops' own skew between the pins was not simulated.
  The oscillator rows hold: `signoff sim signoff/petring.toml vco --corner C -j 1` on the uncommitted
  tree of branch i13-v2i with df3c691's devices (comments since), against the same bench at tt on
  2aaa18d and the README's table for ss and ff (clean-clone run of f71e337, the same netlists):
  v2i_pole 683.0 / 432.7 / 1019.3 MHz at tt / ss / ff (was 682.7 / 432.5 / 1019), v2i_copy 0.0398 /
  0.0548 / 0.0354 % (unchanged), vco_fmin 1.6458 / 1.7179 / 1.8148 GHz, vco_fmax 5.5297 / 4.8844 /
  5.9711 GHz and band_overlap 4.902 / 3.152 / 7.734 % (was 1.646 / 1.718 / 1.815, 5.53 / 4.884 /
  5.971, 4.902 / 3.152 / 7.736), divider_headroom 232.52 / 243.85 / 227.57 %; ring_supply_sens still
  missed as before, 1.8747 / 1.1458 / 2.6692 %/% (was 1.875 / 1.146 / 2.671).
- **The v2i bench's tran analysis misread the new bit drivers.** Its trap integration at a 0.5 ns
  largest step left ictl a false 1.1 % low for some 50 ns after 7 → 8 (tt, settling to 0.5 % in
  0.0425 µs against 0.0001 before); trap at a 20 ps largest step and gear at the same step read
  0.06 % or less (design runs of its deck). Fix (in the v2i bench): gear in that analysis. Run
  `python3 benches/v2i_char.py --corner tt --what tran` with it: peak error after the step 0.07 / 0.48
  / 0.03 % for settle low / released at 0.2 µs / held high, within 0.5 % at once (on 2aaa18d's
  netlist, same bench: 0.51 / 0.49 / 0.46 %). The band-step analysis stays trap at a fixed 2 ps:
  gear there reads the same within 1.5 points (7 → 8, tt: 14.2 / 21.1 % at the pin and −0.3 fC,
  against 12.8 / 20.3 % and −0.2 fC).
- **The v2i bench wrote into fixed folders outside the clone** (a run folder under /tmp and a scratch
  folder a fresh clone lacks). Fix (df3c691): run folders default to build/v2i/<corner>_<temp>_<load>
  in the clone, --workdir overrides; the ring curve for the band plan's frequencies is given with
  --ring-curve (the vco bench's ring_f_vs_ictl.txt or the ring bench's file), else not computed and
  said so.
- **The drift of ictl after `settle` falls was seen but not measured for the model** (second
  review, case 2: "about 0.5 % over 0.6–0.8 µs"; that was the tran analysis's case (b), whose peak
  error is ictl's move from the release to the run's end 2.8 µs later: 0.477 % at tt now, `python3
  benches/v2i_char.py --corner tt --what tran`; neither the drift's end nor its time constant).
  Cause, as the runs read it: a leakage of about 1 nA into the DAC's gate line (and A5's filtered
  input) flows through Rf (rxf) once the settle switches open, so ng rises above ndac (0.40 mV at
  tt, case (b)) and ictl falls, with about Rf Cf (1.8 µs at tt, 2.6 µs at ss). Bench: benches/v2i_char.py settle_drift: bias and v2i into the ring's input
  diode at a band and vctrl, settle = 1 from the operating point and falling at 20 ns, 15 µs at 5 ns
  (gear), and an operating point at settle = 0; ictl / ictl(settle = 1) − 1 fitted by least squares
  to d (1 − e^(−t/τ)) from 5 ns after the release. The model bench runs it at ÷8's search band and
  lock point (benches/params.py measure_settle_drift, in the ring part's pool) and takes d to f
  through the ring's f(ictl) of its vco part. Design runs of 29a6fe4's deck at e11e7dd's ÷8 lock points (each
  4.7–6.8 s on one core; 2, 10 and 20 ns steps read the same to five digits):

  | corner | band, vctrl | d of ictl | τ | settle = 0 op | fit rms / largest, % of ictl | d of f |
  |---|---|---|---|---|---|---|
  | ss 125 °C | 11, 0.3000 V | −1.003 % | 2.638 µs | −0.995 % | 0.0059 / 0.0140 | −0.879 % |
  | tt 25 °C | 9, 0.3083 V | −0.597 % | 1.815 µs | −0.595 % | 0.0025 / 0.0067 | −0.592 % |
  | ff −40 °C | 8, 0.3208 V | −0.309 % | 1.205 µs | −0.309 % | 0.0009 / 0.0041 | −0.381 % |

  (d of f through the ring curves of e11e7dd's clean-clone run at tt and ff; at ss the model bench's
  own, below.) The deck runs without rshunt: with rshunt=1e9 the same runs fitted d −0.735 / −0.263 /
  +0.075 % (ss / tt / ff), the 1 GΩ from every node to ground pulling ng down against the leakage.
  The other benches that run the V-to-I with settle = 0 and rshunt=1e9 carry that pull: the vco
  bench's table, which the model reads as settle = 0, reads ictl 0.27 / 0.34 / 0.39 % above the
  circuit's there (pending `vco_table_rshunt_dac_gate`).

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

- **The ring's replica loop set the random jitter: 9.2 ps of the 9.3 ps at tt** (model bench, design
  run on the first-cut ring; the row is 4 ps). Cause: the replica loop passes its reference's,
  replica's and amplifier's noise to vbp inside its bandwidth, and vbp sets every load (df/dvref
  19.4 GHz/V); nearly all of it thermal and flat from 1 to 300 MHz: the divider (43 k / 57 k, about
  20 nV/√Hz), the replica at a quarter of a low side, the amplifier at ictl/80. Fix (design runs on a
  copy netlist, benches/noise.py at tt): the divider bypassed by 40 pF split in its
  own ratio (57 : 43, so vref stays 0.57 vdd at every frequency; 10 pF: 9.31 → 6.71 ps), the
  amplifier and its capacitor 16 times larger (loop bandwidth kept: 6.71 → 4.85 ps), the replica twice
  a low side (4.85 → 3.20 ps; one low side 3.48). About 2.5 mA more from vdd. Model bench at tt:
  rj_ps 3.07 ps (ring 2.76, V-to-I and DAC 1.34, bias 0.12, pump and filter 0.16, PFD, divider and
  buffer 0.07–0.08 each); ss 3.63 ps.
- **FC-5, attempt 1 (candidate, not in the tree): a PMOS diode's drop for the swing.** vref = vdd −
  Vsg of an lvt diode at ictl/80, every tail cascoded (an l=40n tail's output conductance alone moved
  f +0.26 to +0.39 %/% once the swing was fixed; an uncascoded cross-pair tail −0.10 to −0.22 %/%),
  a two-stage replica amplifier (a single stage could not follow vdd: 0.3–1.4 %/% at ss 125 °C), ideal
  capacitors for the gate capacitors (their C-V gave −0.06 %/%). The ring alone moved ≤ 0.04 %/% at tt,
  ≤ 0.10 at ss 125, ≤ 0.23 at ss −40 °C (first cut −0.7 to −2.3 %/%, ring_char --supply). Not taken:
  the diode at 2.3 µA a fin is strongly CTAT, so f at 0.67 mA spread from 1.45 GHz (ss −40 °C) to
  3.6 GHz (ff 125 °C), 2.5 : 1, which no band plan covers; and its operating point failed in the vco
  deck at tt 25 °C. A variant flat to vdd at DC (+0.057 %/%) still moved 1.33 %/% with 50 MHz ripple
  (the supply bench): bias lines held to vss do not follow vdd at 50 MHz.
- **FC-5, attempt 2 (candidate, not in the tree): the drop at the diode's zero-temperature point.**
  0.85 × Vsg of a 2-fin slvt diode at ictl/80 (4.4–16 µA a fin, around the kit's zero-TC density of
  about 7 µA a fin), the 0.85 from a resistor ratio (res_scale cancels), a long cascode on the diode's
  sink. Temperature is solved (tt within about ±5 % over −40…125 °C), the operating point passes all
  11 conditions, but the corner spread of f(ictl) is 1.56–1.80 : 1 against the first cut's 1.26–1.46
  (at a fixed drop the ring runs 1.2–1.45 times faster at ff; the diode's Vth makes the drop about 9 %
  larger at ss), ff gives 3.45–3.54 GHz at 0.7 mA (band 0 could not reach 2.9 GHz), the tuning range
  is 2.34 : 1 over 0.7–2.6 mA (first cut about 3.9 : 1), and at ss −40 °C above 1.6 mA the ring
  still moves 0.14–0.61 %/% with an ideal sink (the 0.45 V drop starves the tails). Open.
- **FC-5, attempt 3 (candidate, not in the tree): the drop as I·R from the bias current** (the
  architecture's fix). vref = vdd − 10 µA × 30.1 kΩ·res_scale (0.301 V at tt, today's swing), 40 pF
  across R, the replica loop as today; design runs on copies (benches/ring_char.py, ten levels
  0.6–2.6 mA of 6 ns, every corner at −40/125 °C and the crossed passive spread). Cause of the
  failure: with a supply-independent reference current the swing follows R (±20 %), so the ring
  becomes an RC oscillator whose R and C move together over the locked corners (R·C from 0.64 to
  1.44); the oscillation's share of the drop also falls with the drop (54 % of 0.24 V at ff −40 °C,
  79 % of 0.36 V at ss 125 °C). Result: f at fixed ictl spreads 2.23–3.15 : 1 over the locked cases
  (today 1.16–1.26) and 2.61–3.83 : 1 with the spread crossed; at ff −40 °C the ring gives 3.29 GHz
  at its 0.6 mA floor (crossed ss −40 °C: 3.31), so no 16-band plan meets fmin ≤ 2.9 GHz (a search
  over I_step and base with R0 = 1.6 kΩ: best plan 17.7 % short; with the floor taken to 0.3 mA,
  still 0.4 % short locked and 1.8 % crossed, for want of 2 % overlap near 4.1 GHz at ss). The
  supply dependence falls but not to the row: f rises 0.14–1.44 %/% of vdd (the tails' output
  conductance; worst ss 125 °C, 2.6 mA) against today's 0.80–3.72 %/% on the same bench; with every
  tail cascoded ≤ 0.09 %/% at ff −40 °C, 0.13–0.49 at tt and up to 1.81 at ss 125 °C, where the
  0.36 V drop leaves the pair and replica sources at 0.19–0.23 V, too little for a cascoded tail.
  The 10 µA as a cascoded copy adds 0.01–0.06 %/% and takes rj_ps at tt from 3.074 to 3.087 ps
  (benches/noise.py on the copy netlist). Not taken. After three attempts the analysis is: a drop
  made by the passives alone moves f with R and C, a drop made by a device alone (attempts 1 and 2)
  moves it with the device corner or the temperature, and the sixteen bands over the ring's
  0.6–2.6 mA cannot absorb either; the row `ring_supply_sens` stays unmet with the first cut's
  figure. Not simulated: the ring on a regulated supply, and a drop set by a resistor ratio from a
  supply-independent voltage (which would cancel res_scale but needs a reference this IP has no pin for).

## lf

- **Loop filter lost its phase margin to the ring's own response.** Cause: from vctrl to frequency the
  ring adds a pole and a right-half-plane zero (benches/ringstep.py at each mode's band and lock point:
  ss 89–96 / 214–234 MHz, tt 199–222 / 312–332 MHz, ff 280–347 / 374–465 MHz), 10–20° at
  10–20 MHz; the first-cut filter (2.4 kΩ, 25 pF, 1 pF; C1/C2 = 25, at most 68° of lead) left
  47.2–54.5° (model.linear, every mode after trim, on the tt and ss parameter files and an ff estimate).
  Fix: R 2.05 kΩ, C1 40 pF, C2 0.4 pF (C1/C2 = 100): fc 10.19–19.57 MHz, pm 61.2–65.7° on the same
  files. Cost: the 500 MHz ripple rises 2.2–2.4× for the same pump charge (|Z| 315 → 741 Ω at tt).
- **fc spreads 1.9 : 1 over modes and corners** (open). Cause: Icp·Kvco/N runs from ss ÷8 (Kvco
  1.13 GHz/V) to ff ÷6 (2.98 GHz/V); no filter widens that, so the bandwidth row holds with about
  2 % at each end. Not fixed: it needs less Kvco spread over corners (v2i's R0, the ring's f(ictl)
  slope at ff) or a trim that follows the measured gain.
- **The ring's step run was too long for a bench (40 ns at 1 ps, 5 minutes).** Fix: the step at 3 ns
  against an unstepped copy (their common start-up drift cancels), 15 ns at 2 ps, the final change
  refined with the fit: 62–93 s; pole and zero move 2–3 % against the 40 ns run (tt 227.0 / 331.6
  against 232.1 / 326.3 MHz; ss 93.1 / 227.4 against 95.0 / 221.3), under 0.2° at fc.

- **ss ÷8 fell to 9.99 MHz after the V-to-I's FC-9 repair** (model bench, ss). Cause: the DAC step
  came out exact at ss (64 µA where it was 61.5), so ÷8 locks one band lower (band 10 at 0.373 V,
  was band 11 at 0.324 V) at a lower trim code: Icp 170.8 against 186.2 µA. Fix: R 2.05 → 2.1 kΩ
  (every fc up 2.4 %): ss ÷8 10.30 MHz, tt 14.4–15.7 MHz (model bench, ss and tt).

## ls and div

- **FC-6 attempt 2: a buffer pair between the ring and the AC coupling.** The ring now sees one 6-fin
  NMOS gate a side: a degenerated pair (2 k) with 5 k resistor loads and a current-source tail, whose
  outputs are AC-coupled (8 fF) into the self-biased inverters of attempt 1 (8 + 8 fins, 30 kOhm),
  then the cross-coupled stages (spice/ls.sp). Design runs on the tree of 12b2544 (`python3
  benches/duty.py --corner C`, seeds 1-30): clk_out 49.08-51.18 % at tt, 48.58-51.24 % at ss,
  48.48-51.54 % at ff (unseeded 49.82 / 49.70 / 49.84 %), inside 48-52 % at every seed. The ring's
  step at ff /8 (`benches/ringstep.py --corner ff --band 8 --vctrl 0.3228`): the response moves by
  about +-5 % about its end to 30 ns (pole 484.5, zero 544.3 MHz, rms 0.049; the first cut 471.3 /
  551.9 MHz, rms 0.039 on 9 ns), not the 4.5 % rise of attempt 1. The oscillator bench at ss 125 C
  (`signoff sim vco --corner ss --at temp=125`, divider driven at the ring's smallest swing again):
  divider headroom 234.35 %, V-to-I pole 432.7 MHz.
- **The lock-point search failed on integration noise, not on a slow part.** With attempt 2 the tt
  search (`wholeloop.find_lock`, design run) stopped at oscillator run 2 (band 9, 0.310041 V): the
  window 11.5-14.0 ns halves differed by -66 ppm against 60. The ring's own zero crossings read the
  same -65 ppm; the same deck at reltol 1e-4 read +7 ppm (and the frequency 140 ppm lower), with the
  feedback resistor at 15 k or 60 k -13 / -6 and -19 / +27 ppm, and the first cut's deck +24 ppm: at
  reltol 1e-3 a 1.25 ns half carries about +-20 ppm of the integration's own noise, so 60 ppm was
  met by the draw of each deck. Fix: bracket windows of 4 ns (benches/wholeloop.py WINDOW; reltol
  and the 60 ppm stay): tt band 9 at 0.309015 V, ss band 11 at 0.291942 V, ff band 8 at 0.319969 V,
  worst window -45.2 ppm (tt run 3), each search 3 oscillator runs (design runs on 12b2544's tree).
  Attempt 1's tt failure in the clean-clone run of 326877b was at the same run and window; whether
  noise or its slow part made it was not run.

- **FC-6 attempt 1 reverted: the AC-coupled level shifter broke the whole-loop benches.** The clean-clone
  `.ci/run` of 326877b (stopped at 20 min) had `loop` and `step` at tt and ss fail in the lock-point search:
  "oscillator run 2 (band 9, vctrl 0.304100 V): the window 11.5-14.0 ns is not" settled (tt; ss: run 5,
  band 11, 0.285180 V, window 14.5-17.0 ns), and the `model` bench at tt and ss on a charge slope missing
  at a kept band (next note, model). Cause: the slow part the level shifter gives the ring's frequency
  (the ringstep note below: 4.5 % from 9 to 30 ns at ff /8) outlasts the oscillator deck's settled
  window; the whole-loop runs would need longer oscillator runs on a CI already over its CPU budget,
  and the slow part enters the loop's response. Fix for now: spice/ls.sp, benches/vco.py and
  benches/div_char.py back to the first cut (bfb274e), the case files remade on it; the `duty` bench
  stays and reads the first cut (its seeds 39.5-62.1 % at clk_out at tt in the design runs above).
  FC-6 is open again (pending `fc6_level_shifter_swing`, attempt 1 of 3): a level shifter that takes
  out the offsets without a slow node in the ring's load (e.g. a feedback resistor that settles in
  well under a nanosecond, or offset-trimmed DC coupling) is the next try.

- **The ring's step response at ff did not settle in the model bench's read after FC-6** (`make cases`,
  `benches/params.py --corner ff` on bc55ed2: "the final change is not settled within 6 %" at /8). Cause:
  the AC-coupled level shifter gives the ring's frequency a slow part: at ff /8 (band 8, 0.3228 V) the
  change read 13.42 MHz 9 ns after the step and 14.02 MHz 30 ns after it (`python3 benches/ringstep.py
  --corner ff --band 8 --vctrl 0.3228`, with and without `--t-resp 30e-9`, v2i pole 1.854 GHz). Fix:
  where the response still moves at the end of the 9 ns read, ringstep reads it once more over 30 ns
  (T_RESP_LONG), which fits pole 476 MHz and zero 553 MHz with rms 0.044 of the step; the file keeps the
  lowest pole and zero of the three modes. The slow part itself is open with the level shifter's
  load on the ring; that level shifter was reverted (above), the 30 ns read stays as a guard.

- **ls duty 43 % with plain diode loads.** Cause: gain under 1 and a common mode under the
  inverter's trip point. Fix: a small cross-coupled PMOS pair beside the diodes (gain ≈ 1.3).
- **ls duty 48.5 %.** Cause: the second stage's trip point above the first stage's common mode.
  Fix: 2 N / 2 P fins: 49.7 % at 4 GHz tt (benches/div_char.py).
- **FC-6: the level shifter was centred for 0.25 V from vdd; the ring gives less, and lower.** The
  ring's swing over the rows' range (band 0 at 0.2 V to band 15 at 0.5 V; each side's mean
  per-period maximum less minimum; design runs `python3 benches/vco.py --swing --corner C --temp T`
  on this branch, the first-cut ls as the ring's load): tt 0.203–0.265 V at 25 °C, 0.198–0.258 at
  −40, 0.186–0.242 at 125; ss 0.167–0.219 at 125, 0.180–0.194 at −40; ff 0.218–0.303 at −40,
  0.214–0.257 at 125. The smallest is at the top of the range at ss 125 °C; each side's top sits
  2–42 mV under vdd (most at ss 125 °C), which the bench's sine from vdd did not have. Driven by the
  ring itself at 4 GHz (the ring at a fixed current, ls, buf and 21 fF; design runs of a scratch
  deck, not kept as a bench): ck 48.67–50.05 % over tt, ss and ff at −40, 25 and 125 °C (ss −40 °C
  the worst), clk_out 48.59–49.80 %. Worse, the seeded run: the first duty bench runs at tt with
  seeds 1–4 read 39.5–62.1 % at clk_out, and ls alone seeded (sine at the ring's tt level)
  39.7–60.3 % at ck. Cause: a DC-coupled input pair of 4 fins a side (10 mV σ each) and 2-fin
  second-stage inverters whose trip points sit against stage 1's 0.12 V output: the offsets
  refer to the input at several mV against a differential slope of swing × 2πf. Larger input devices
  would load the ring. FC-6, attempt 1 (built, then reverted: below): each side AC-coupled (12 fF) into a self-biased inverter (8 + 8 fins,
  30 kΩ from its output to its input), then the first cut's stages 2 and 3: the inverter sits at its
  own trip point, so the ring's common mode and most of the inverter's threshold drop out. Driven
  by the ring: ck 50.14–50.44 %, clk_out 49.79–50.05 % at the same points; at ss 125 °C and
  4.98 GHz (the smallest swing) ck 50.44 % against 49.31 %. Its load on the ring (the ring's
  frequency at a fixed current against the first cut's): 0.23–0.65 % faster at tt and ss, but
  0.19 % slower at ff −40 °C (3.9225 against 3.9301 GHz at 1.41 mA) and 0.24 % at ff 125 °C: over
  the first cut's load at ff (open, signoff/pending). Probes at ff: 6 + 6 fins with 10 fF and
  36 kΩ still 0.08–0.14 % slower; 4 + 4 fins with 8 fF and 200 kΩ 0.21 % faster at −40 °C, so
  the feedback resistor's Miller current (its far end swings opposite) is the likely load; that
  one took 1.6 ns to settle (below). Sizes tried (ls alone seeded, seeds 1–9 at tt, sine at the
  ring's level): 2 + 2 fins with 5 fF and 200 kΩ gave ck 49.03–51.08 %; 8 + 8 fins (12 fF, 30 kΩ)
  brought seeds 1 and 6 0.47 and 0.36 points nearer 50 %; 2-fin cross-coupling in stage 2 widened
  the spread (seed 3: 51.26 against 50.65 %).
  Larger (ls alone seeded, seeds 1–6 at ss 125 °C, sine at the ring's 4 GHz level: rms
  deviation 0.64 points with 8-fin stage 1 and 2-fin stage 2): 12 fins, 16 fF, 24 kΩ and a 3-fin
  stage 2 gave 0.50, but the ring at a fixed current ran 0.25 % slower than with the first cut at
  ff −40 °C (3.920 against 3.930 GHz at 1.41 mA) and 0.34 % at ff 125 °C; the 3-fin stage 2 alone
  did too (3.924 GHz, through stage 1's Miller capacitance). Kept: 8 and 2 fins (3.938 GHz).
  200 kΩ × 8 fF (1.6 ns) was not settled in the bench's window (halves 48.56 / 49.37 % over
  1.5–3 ns); 30 kΩ × 12 fF is 0.36 ns. Not simulated: the feedback resistor's thermal noise
  (benches/noise.py leaves ls out of its `.noise`; by hand about 0.1 ps rms in 1–250 MHz at tt).
- **The duty bench's seeded copies at the unseeded vctrl ran at 3.2–5.6 GHz** (seeds 1–4, tt).
  Cause: the bias and V-to-I draws move ictl by tens of % at a fixed vctrl and band; the loop's band
  search and vctrl take that out. A per-copy band search did not converge in four runs (band steps
  near the bottom are far wider than the plan's log step). Fix: the seeded copies are the ring, ls,
  div and buf, each ring fed by an ideal current tuned to its own 4.0 GHz (the ring's own draw moves
  it by up to 7 % at tt, 13 % at ff), beside an unseeded reference copy fed the same way, which must
  read the unseeded whole path's duty within 0.1 points (49.830 against 49.813 % at tt with the
  seeds in one deck; the same to 0.001 % in the bench's one-copy runs).
- **The duty bench took 474 s at tt** (all 31 copies in one deck, 3 ps, 1.5–3 ns read). Cause:
  every copy's edges cut the time step for all of them. Fix: one run a copy: the seeds' 40 runs
  (nine took a second) in 189 s, the bench 196 s (`signoff sim duty --corner tt`). At ff the ring's
  draw moves f by −13 to +12 % and 18 seeds took a second run: 277 s, over the 4 minutes a corner
  that CI gives the bench. Fix: the read window 1.0–2.4 ns in place of 1.5–3 ns (the unseeded copy
  and seeds 1–3 within 0.015 % at tt, ss and ff, design runs of benches/duty.py): 153 s at tt and
  133 s at ss (`signoff sim duty` on c5e6685, tt and ss side by side on a machine under a load of
  about 5), 245 s at ff (267 s of user CPU by hand): ff stays over (open, the lead's CI budget). A
  4 ps step (within 0.03 % of 3 ps at tt, ss and ff, seeds 1–3) stopped on the time step in six of
  ff's runs, made again at 3 ps, and took 251 s of CPU there: not taken.
- **The duty bench's run of seed 26 at ff found no operating point** (its second run, 1.3558 mA:
  dynamic and true gmin stepping and source stepping all failed, the trouble at the ring's
  current node). Cause: not found; the ring's gate-capacitor devices leave singular internal nodes
  that send a copy's operating point into gmin stepping (seed 1's log at ff), and this point fell
  out of it. The same deck converged with itl1 = itl2 = 500 and with the current 0.05 % higher. Fix: such a run is made
  once more with itl1 = itl2 = 500; not on every run, where they doubled a seed's run at ff (7.0
  against 3.8 s, seed 1).
- **div's operating point failed at −40 °C at every process.** Cause: nodes between two off devices
  held only by leakage. Fix: `rshunt=1e9` (under 1 nA a node) in every deck that holds div.
- **The pass-limit search took 5 min a frequency.** Fix: one ls + div runs ratios 6, 7 and 8 in turn
  in one 47-cycle run, which also checks each ratio change.

- **FC-4: a mode change could stop the divider for good.** Cause: sel was decoded (m78, m67) before
  two mode flops clocked by q0; one sel edge moved both decoded bits, and an edge near q0's rise
  could leave both at 0, a mode with no cycle. Reproduced with benches/div_modes.py on the divider
  of commit 53885ba (tt, 6→8): fb stopped for good with sel 5 and 10 ps after the terminal count's
  ck edge. Fix: sel0 and sel1 registered (sampled at q0's fall, taken at q0's rise), decoded after
  the register into a legal ratio for every register state; the counter made self-correcting,
  d2 = q1·(q0 + q2). div_modes: stalls = 0 of 99 runs at tt, ss and ff (signoff sim div_modes, each corner);
  now 0 of 75 cases, in 33 runs (below).
- **div_char's ratio run read 6 6 7 7 7 8 with the new register** (div_char --at 4, tt). Cause: its
  last sel edge (cycle 23.5) came after q0's fall, where div now samples sel. Fix: that edge at
  cycle 21.5, two cycles after the terminal count: 6 6 7 7 8 8.
- **div_modes: ngspice stopped at a ck edge** (time step too small at ckb) with a 7 ps or larger
  step cap, and at 5 ps at ff −40 °C (ratio 7 started from 1101). Fix: 5 ps cap with
  chgtol = 1e-16, and a run that still stops is run again at 1 ps (one run at tt needed it).
- **div_modes took 10–11 min a corner** (CI; 99 runs, 618 s at tt by hand). Cause: transistor time
  simulated, not start-up: on its 6→8 tc+5 run (tt) loading took 0.01 s, the operating point 0.5 s
  and the transient 5.0 s (4.6 s device evaluation, half the points at the 5 ps cap); three dividers
  in one deck took 21.4 s against 5.9 s for one. Fix: the 48 mode-change cases in six chained runs
  on a running divider (a case is judged only where its chain's fb edges came at the planned ck
  edges, otherwise it runs on its own as before), start runs that end after their first whole
  period at N (a full 2N+6 run if not), and 8 sel positions a change instead of 12. div_modes
  (signoff sim, each corner, load 6–8): 33 runs, 60.8 k time points at tt against 148.5 k; 196 and
  278 s (tt), 176 and 179 s (ss), 199 and 203 s (ff); stalls = 0 of 75; every case's verdict and
  sampling outcome as in the 99-run form. The pre-repair divider (commit 53885ba's div, a scratch
  copy) reads stalls = 22 at tt with it, 6→8 at tc+5 and tc+10 stopping fb for good.
- **7↔8 flips both sel bits** (open, not simulated): skew between the two bits in silicon could give
  one transitional period of ÷6 or ÷8 (a legal ratio, not a stall); the bench moves both bits at
  the same instant.

## buf

- **The chain seemed to add −0.9 % duty at ss.** Cause: the bench's own driver had a 16 ps rise
  against a 12 ps fall. Fix: an ideal 15 ps ramp drives the measured instance; a balanced driver
  instance reports what the chain adds to real edges (−0.07 to +0.09 %).
- **Operating point failed at ff −40 °C** with a driver copied on every instance (cause not found);
  the deck with one driver converges at every corner. Watch for it in larger decks at ff −40 °C.

## logic
- **`ref` and `near` cannot be port names.** `ref` is a SystemVerilog keyword; `verilator -Wall`
- **cl5_overrides_locked failed on the case files remade after FC-6 and the settle drift** (`signoff
  sim signoff/petring.toml logic` on 0897ac3, Icarus and Verilator: the cold lock at tt /8 kept band 9,
  the restart without overrides band 8, where the case wanted the cold lock's band). Cause: the search
  counts with settle = 1, when the oscillator runs the table's f over 1 + settle_step (tt −0.60 %,
  ss −0.89 %, ff −0.39 % in the new case files), but model.loop's search_band and kept_bands read the
  table (settle = 0): with the drift in, bands 9 and 8 at tt /8 are within a count of each other.
  Fix: model.loop.f_search (the table over 1 + settle_step) in search_band, kept_bands and
  lock_range's ends, and the cases' vmid_f; the restart's band is judged against kept_bands, the
  rule the closed-loop case and the loop rows take. Kept bands on the new case files: tt /6 5, 4;
  /7 6, 7; /8 9, 8; ss /6 6, 5; /7 8; /8 11, 10; ff /6 4; /7 6; /8 8, 7. The noise and datasheet
  tests take them from the case files instead of listing them.

  flags `near` (SYMRSVDWORD). Fix: pins `ref_clk` and `pfd_near`.
- **The first search took 0.65 µs against 0.6** (mode_changes_tt, Icarus, synthetic development
  table: preset + search 0.714–0.718 µs). Cause: a 4-cycle band wait and an arming cycle a window.
  Fix: a 1-cycle wait (12 ns from the band pins to the first counted fb edge; the band step with
  settle = 1 is not measured at transistor level here) and windows that open at once when drained:
  preset + search 0.650–0.658 µs.
- **A short-count slip kept a band that was not the nearest.** With decision 5 at the neighbour
  that successive approximation leaves, band 10 at +3.1 % (band 9 at −1.2 %) read 24 on the third
  short window, passed, and was kept (search_coarse_slip_tt, Icarus, synthetic tt, 4 seeds). A
  fixed-step jump assumed 4.4 % steps; the measured tt table has 7.9 % (band 0) to 3.1 % (band 15)
  steps, so it over-jumps at ÷6 (by hand, not run). Fix: keep the nearest of b4, b5 and the band
  beyond b5, its count extrapolated as 2·c5 − c4.
- **The first acceptance rule of the search cases asked more than a count gives.** "Within 1.5 % of
  the nearest band's error" failed search_sweep_tt at table × 0.812 on the measured tt table (band 14
  at +2.5 % kept, band 13 at −0.75 %): two counts, each good to under one count (1.47 %). The cases
  now judge DR-2's own budget (half the bracketing step + 1.5 %); no limit of the specification or
  the architecture moved.
- **That budget let the planted DR-2 fault through on the final tables** (patched copy: failures = 0;
  at ss the 3.5 % step near 4 GHz is barely above the 3.25 % budget). Fix: the case
  dr2_just_above_tt (band 9 0.6–1.2 % above the ÷8 target, no short-window slip possible) keeps
  band 9 in 9 of 9 searches on the clean tree and catches the patch in both simulators (failures = 2).
- **FAIL released settle after a failed search** (settle_rule on the patched copy). Fix: FAIL keeps
  settle (1 after a failed search, 0 after a lock time-out).
- **The settle_rule case waited for lock before lock had fallen** after a mode write (lock falls
  one clk_cal edge later). Fix: the case waits 3 clk_cal cycles after a write.
- **The search's tolerance refused bands that lock (CL-2).** TOL was 3 counts of 68 (4.4 %), sized
  for the plan's 4.4 % steps; the band plan as built has steps of 3.0 to 17.5 % at vmid (the vco
  bench's tables of the sign-off run of 1d509bc: 17.5 % is band 0 to 1 at tt -40 C, 16.7 % with
  the passive spread crossed at ff -40 C), and a target mid-step sits about half a step from both
  bands. Failing case (cocotb, Icarus, the RTL of 2aaa18d): cl2_six_mid_step_tt ended in cal_fail
  at 1.447-1.455 us in 7 of 15 cold starts at /6 (tt table x 1.3707 among them: kept band 1,
  cal_fail 1.447 us), tt_cold in 7 of 15, ss_crossed in 2 of 15, ff_crossed in 15 of 15. Fix: TOL
  = 7 counts (10.3 %), half the worst step (8.75 % = 5.95 counts) plus one count; a kept band that
  still cannot reach is left to the lock time-out (unreachable_flat_tuning: cal_fail at 2.47 us).
  The same cases then lock in 60 of 60 in each simulator, and the tables as measured relock in
  every mode (modes_as_built_*), in the logic bench run on the tree of this change (`python3
  benches/logic.py`: failures = 0, 291 s, Icarus 160 s and Verilator 131 s). The planted DR-2
  fault on a copy of that tree: failures = 8 (search_sweep_tt, dr2_just_above_tt,
  modes_as_built_tt_cold and modes_as_built_ss_crossed, in both simulators).
- **A CONTROL, BAND or ICP write moved the analog pins while locked (CL-5).** band and icp followed
  the registers at once. Failing case (cl5_overrides_locked, Icarus, the RTL of 2aaa18d): locked on
  band 9 at tt, BAND = 8 then CONTROL = band_ovr moved band 9 -> 8 and icp 8 -> 7 with the pump
  closed and lock fell; on band 8, BAND = 9 moved it back. Fix: the sequencer pulses take_ovr as it
  enters PRESET (cold start, CONTROL.start, valid mode write) and the overrides and their values
  are taken then; no register write moves band, icp, settle, pre, pump_en, bias_en or div_rst_n
  by itself. The registers case now gives the icp override a start.
- **The /6 cold-start cases searched at /8.** MODE written at the reset release was lost: clk_cal's
  registers are still held by their reset synchroniser then. Fix: the case writes MODE 100 ns into
  the 0.8 us bias wait.
- **The plant's seed does not move the count's phase.** Three seeds of one mid-step table gave the
  same count and band every time (the ring starts with bias_en, in step with the reference). Fix:
  each step is placed three times, mid-step and 0.3 % either side.
- **The closed loop keeps band 4 at tt /6 where the model's search band is 5** (closed_loop, the tt
  case table: -4.87 % against +3.62 % at vmid, 1.25 % apart, under one count of 1.47 %; counts
  64.7 and 70.5 of 68 read 65 and 71, a tie that keeps the lower band). The closed-loop case
  accepts the search band or a band within one count of its error, the resolution the
  architecture gives the last decisions (DR-2); a band further off fails the model bench. The
  model bench at tt, ss and ff (`signoff sim signoff/petring.toml model -j 1 --corner C`, commit
  07667be): the search band in all 21 locks but tt's two /6 (band 4, within a count); true phase
  error over the 16 edges before lock at most 15.6 ps (ss cold start, near window 39 ps); static
  error (mean of the ten cycles 200 ns after lock) at most 1.88 ps (ss cold start), against the
  specification's 10 ps; FC-8 locks in every mode from vctrl at vdd (0.246-0.486 us). The RTL part
  of the bench took 7-8 s a corner.

### The OpenROAD flow (flow/, benches/flow.py)
- **CTS stopped with signal 11 on clk_cal** (first flow run, commit bfb274e's RTL, `flow/run.sh` at
  2 cores: `clock_tree_synthesis` crashed in `checkFanoutPreamble`). Cause: the generated clock sat on
  the output of the inverter that synthesis puts after petring_clkgen's flop (the kit's flop has
  only QN); CTS's `repair_clock_inverters` clones that inverter to the sinks and deletes it, so the
  clock lost its pin (read on 3_place.odb: after `repair_clock_inverters`, `_1582_/Y` is gone).
  Moved to the flop's QN pin the clock crashed CTS too (the closing help's trap). Fix:
  `flow/post_synth.tcl` marks the gate that drives the clk_cal net dont_touch right after
  synthesis; the SDC finds the same gate by the net it drives. The flow then ran to the end.
- **The flow's own slack mixes corners.** Its finish report times slow and fast in one session and
  gives the worst of either, each path under its corner (the clk_cal group's worst setup path was at
  fast). Fix: `flow/sta.tcl` times the finished design (6_final odb, sdc and spef) once with the
  slow Liberty alone and once with the fast alone; the bench reads setup at slow and hold at fast
  there, with `check_setup -unconstrained_endpoints` at slow. First run (`signoff sim
  signoff/petring.toml flow --out build/flow1`, one core, the tree of f10ad96): setup 281.61 ps
  (slow), hold 27.89 ps (fast; the flow's two-corner figure 27.96), 0 violations, 439 s.
- **The SDC fault keeps a positive slack.** With create_clock on the missing port clk_ref, the
  flow still routes cleanly and the paths it still times read 281.39 ps at slow, so a slack row alone
  would pass the slip. The bench therefore withholds setup_slack_ps when `check_setup` finds
  unconstrained endpoints: on the patched copy of f10ad96 (`signoff sim signoff/petring.toml flow`,
  one core, 464 s for the flow) it found 161 and logic_setup_slack was not measured, so it fails.

## model
- **The charge slope ran near-twin points** (CI's time, ci_time): a kept band's lock point often
  lies within a millivolt of an end of its lock range (tt: 4 of 18 points within 3 mV of another at
  their code, ff: 2 of 12; the model bench of 6d38bc3's clean-clone run, slope part 434 s at tt).
  Fix: a point within 3 mV above another at its code is read from that one (params.SLOPE_SHARE_V;
  the slope moves about 0.02 uA a mV there, and the model reads it linearly between points and at
  the end value outside them): 14 points at tt, 12 at ss, 10 at ff on that run's parameter files.
- **Start in lock read 1.9 ns of error.** Cause: the run began at a reference edge that had no fb
- **The model bench stopped at tt and ss on a charge slope missing at a kept band** (the clean-clone
  `.ci/run` of 326877b: "parameter file: pump.slope has no point at trim code ..."). Cause: benches/params.py
  chose the slope's points (model.loop.kept_bands) before it measured the settle drift, and kept_bands
  counts at settle = 1 since 8a16355, so the loop figures asked for a band the slope had not covered. Fix:
  the settle drift (one run of about 6 s) is measured first, then the slope, then the ring runs.

  edge. Fix: runs started in lock begin half a period before the first reference edge, and
  `Loop.align` refuses an edge in the past (synthetic set, by hand).
- **The forced-fb hook gave no fb edges.** Cause: the next forced edge was worked out from the
  present time with `<=`, so an edge due at that instant was skipped again and again. Fix: an index
  of the next forced edge (tests/test_model.py::test_plant_near_and_hooks failed, then passed).
- **The tt parameter file was refused** (Iup at vdd −0.03 µA). Cause: the check asked for currents
  ≥ 0, but a source with no headroom carries a small reverse current. Fix: currents are taken signed
  as measured; the file is refused only for values that are not finite or a table that is nowhere
  positive (benches/params.py --corner tt).
- **The model's phase margin was optimistic.** Cause: the control path held only the AC
  vctrl→ictl pole. At transistor level the ring's frequency answers a 10 mV vctrl step by first
  falling (a quarter of the final change at 0.3 ns) and then rising with 0.7 ns (tt) or 1.7 ns (ss)
  of lag (design check deck, bias + v2i + ring + ls, 40 ns at 1 ps). Fix in the model: ring.pole_hz
  and ring.zero_hz, fitted by model/ringfit.py (tt 232/326 MHz, ss 95/221 MHz, ff 467/408 MHz).
  Against the transistor step run at tt the worst difference falls from 10.6 to 7.1 ps; on the
  plan's filter (2.4 kΩ, 25 pF, 1 pF) the phase margin falls to 52.0–54.0° at tt and 46.9–51.6° at ss.
- **The model bench's parameter part took 814 s a corner** (sign-off run of 49d9ee0, load about 9;
  595 s at load 6), run six times a CI (three corners and the trim fault's three). Fix, each part
  checked against the old tables (benches/params.py's header): the pump table on one sweep path
  from one operating point (within 0.032 µA of the four-sweep table), the loop filter in its own
  deck, the PFD's fine edges by two bisection runs after a 0.5 ns lead, the divider's delay from 10
  cycles, the ring step run 12 ns at 5 ps. `signoff sim model` at load 6: parameters 310 / 288 /
  337 s (tt / ss / ff), whole bench 5.4 / 5.0 / 5.9 min; bw_mhz within 0.04 %, pm_deg within 0.10°,
  cold_lock_us and relock_us identical; the trim fault's copy at tt still reads bw 24.15 MHz.
  Tried and not taken: fewer ictl levels, other time steps or shorter reading windows for the
  ring's f(ictl) (fc moved 0.6–1.9 %), reltol 1e-3 there (f moved 0.8 %), 6 ps for the ring step
  (ss ÷7 −1.3 %).
- **The PFD's steady probes read otherwise without an aligned cycle** (ss). Cause: in the bisection
  runs the first probe came straight after rst_n was released; at ss −37.4 ps read near = 0 there
  but 1 after an aligned cycle, so the early edge moved from −38.6 to −36.2 ps (one 2.5 ps grid
  step; `benches/params.py --corner ss`, design run). Fix: every PFD run of the parameter bench
  keeps an aligned cycle before its first probe; the reset width and both near edges then read as
  in the sign-off run of 49d9ee0 at tt, ss and ff.
- **A ring step at 2 ns gave another pole and zero at ff.** Cause: at ff ÷7 (band 4, 0.3476 V,
  −40 °C) the pole and zero nearly cancel, so the fit trades one for the other: 310.5 / 410.7 MHz
  against 335.4 / 374.4 MHz in the sign-off run (benches/ringstep.py by hand). Fix: the step stays at
  3 ns (12 ns run at 5 ps: 338.6 / 374.0 MHz).
- **A ring-step run that stops on a whole number of 4 ps steps aborted** ("timestep too small" at
  the last point, tt). Fix: the transient stops half a step after the end of the read.
- **An E-source table bent the pump table's sweep path.** Cause: ngspice smooths a `table` near its
  corners: the path 0.35 V → vdd → 0 V peaked at 0.6825 V, and the two passes differed by 0.39 µA.
  Fix: a B source with an exact piecewise-linear expression; the passes agree within 19 nA (tt).
- **The small-signal loop ran on the pump table's DC current** (calibrated-loop review, CL-1).
  Cause: the switch gates' pulses near lock do not reach the rails, so the net charge a reference
  cycle rises faster with the offset than the DC current says. Fix: benches/charge_slope.py reads
  the slope of the net charge a cycle against the offset within ±8 ps of the settled offset (bias,
  pfd, cp and lf on transistors, ideal edges behind 1 kΩ); the parameter bench measures it at each
  mode's trim code at the lock point and both ends of the kept band's lock range (`pump.slope`);
  model/linear.py takes it as Icp and model/loop.py scales the table by slope/Icp over the first
  8 ps of a pulse's single-sided part. Slope over the table's (Iup + Idn)/2 (`signoff sim
  signoff/petring.toml model`, tt on commit 4cd9c47, ss and ff on the uncommitted tree of branch
  i13-slope before it, whose parameter files equal value for value those that `make cases`'
  command wrote on 4cd9c47): tt codes 3 / 5 / 8: 1.27–1.28 / 1.27–1.28 /
  1.25–1.31; ss codes 4 / 7 / 11: 1.31–1.35 / 1.31–1.34 / 1.31–1.34; ff codes 2 / 4 / 7:
  1.17–1.20 / 1.18–1.20 / 1.18–1.20.
- **The charge slope read 3.5 % low at a 20 ps time step.** Cause: the switch gates' edges are
  resolved only with time points of about 1 ps. At ff code 2, 0.3954 V (benches/charge_slope.py
  by hand, no windows): 168.5 µA at a 20 ps largest step, 169.0 at 5 ps, 171.9 at 2 ps, 174.0 at
  1 ps, 174.6 at 0.5 ps; tt code 8, 0.3083 V: 246.7 at 20 ps, 258.3 at 0.5 ps. Fix: the 20 ps step
  is kept, with a time point every 1 ps from 20 ps before to 120 ps after each reference edge:
  175.1 µA (ff) and 258.7 µA (tt), at 66 s and 62 s a point against 174 s and 242 s at 0.5–1 ps
  everywhere (design runs, load about 7 on 8 cores).
- **Loop bandwidth over the kept band's lock range (CL-1, CL-3) misses at tt and ff, phase margin
  at ss.** Model bench (`signoff sim signoff/petring.toml model --corner X`, runs above), fc (MHz) /
  pm (deg) at the low end, the lock point and the high end:

  | corner | ÷6 | ÷7 | ÷8 |
  |---|---|---|---|
  | tt | band 5: 21.70/60.6, 21.49/60.8, 18.94/63.0 | band 7: 19.58/62.5, 19.42/62.6, 17.04/64.5 | band 9: 18.86/63.1, 18.57/63.3, 16.50/64.9 |
  | ss | band 6: 18.47/54.5, 18.11/55.0, 14.63/59.9 | band 8: 17.21/56.3, 15.52/58.7, 13.74/61.1 | band 11: 15.51/58.7, 14.82/59.6, 12.36/62.8 |
  | ff | band 4: 24.69/62.0, 22.24/63.4, 21.98/63.5 | band 6: 22.67/63.2, 21.01/64.0, 19.94/64.5 | band 8: 21.11/63.9, 20.90/64.0, 18.66/65.0 |

  Cause: the trim table was fitted on the DC current (the slope is 17–35 % above it), and Icp and
  Kvco fall along a band. Repair computed with the model on these three parameter files (not
  committed: the logic's table is another part's): the table by band 0, 0, 0, 0, 0, 1, 1, 5, 5, 8,
  9, 11, 12, 13, 15, 15 (bands 4–8 lowered) puts every point at tt and ss, and ÷7 and ÷8 at ff,
  inside 10–20 MHz and 55° (ss ÷6 low end 16.39 MHz / 57.5°, ff ÷7 low end 19.38 MHz); the slope
  at a code not measured is taken at the nearest measured code's slope/Icp. ff ÷6 (band 4) reads
  22.02 MHz at its low end even at code 0: no table reaches it. It needs a pump gain equal to its
  DC current (the full-swing switch drive the pump part builds: at slope/Icp 1.0 code 0 would give
  about 18.4 MHz) or a pump current that follows the ring's control current (CL-3).
- **The model bench's run time rose from 5–6 min to 15–16 min a corner** (983 / 906 / 951 s at
  tt / ss / ff in the runs above, load about 7.7 on 8 cores; the charge slope 597 / 571 / 564 s of
  it, nine runs of 12 reference cycles a corner; 260 s at tt with 20 ps steps and no fine windows).
  It runs six times in CI (three corners and the trim fault's three). Not yet tried: narrower fine
  windows, one lead cycle, a point shared by two modes' ranges.
- **The step bench's model ran behind the transistors near lock** (CL-1: 3–5 ps below 40 ps of
  error). Cause: the table's current. Fix: the step bench's file carries the charge slope at code 8
  and its lock point (benches/wholeloop.py step_params). `signoff sim signoff/petring.toml step` on
  commit ffc2c1c: error_pct 2.973 % at tt (slope 258.5 µA against the table's 198.1 µA; 536 s) and
  1.644 % at ff (240.1 against 199.6 µA; 729 s), against 5.164 and 3.093 % in the README's results
  of f71e337; ss not run.
- **On the repaired pump (full-swing switch drive, flat UP stacks) the charge slope is 0.91–0.97 of
  the table's current and every point is inside 10–20 MHz and 55°.** `signoff sim
  signoff/petring.toml model --corner X` on the merged review repairs (commit f0ff26b at tt and ff, 1fe77dd at ss;
  trim table as before), fc (MHz) / pm (deg) at the low end, the lock point and the high end:

  | corner | ÷6 | ÷7 | ÷8 |
  |---|---|---|---|
  | tt | band 5, code 3: 16.73/64.7, 16.62/64.8, 14.77/66.1 | band 7, code 5: 15.00/65.9, 14.92/66.0, 13.48/66.8 | band 9, code 8: 14.36/66.3, 14.20/66.4, 13.40/66.9 |
  | ss | band 6, code 4: 14.02/60.7, 14.19/60.5, 13.00/62.0 | band 8, code 7: 13.43/61.5, 13.45/61.5, 12.65/62.5 | band 11, code 11: 12.51/62.6, 12.63/62.5, 11.98/63.3 |
  | ff | band 4, code 2: 19.95/64.5, 18.28/65.2, 17.95/65.3 | band 6, code 4: 18.40/65.1, 17.22/65.5, 16.34/65.8 | band 8, code 7: 17.19/65.5, 17.02/65.6, 15.34/66.0 |

  slope/Icp: tt 0.961–0.973, ss 0.912–0.972 (the lowest at each code's low end, 0.25 V), ff
  0.947–0.961. ff ÷6's low end at 19.95 MHz left 0.05 MHz: the trim table's band 4 was lowered
  from code 2 to 1 (about −5.6 % of Icp; band 4 is kept by no mode at tt or ss), the rest of the
  DR-1 law kept. The figures with it are the sign-off run's (README).
- **The charge slope's cost halved.** One lead cycle instead of two, the offsets −8, +8, +8, −8 ps
  (ABBA, the chord over ±8 ps read twice each way) instead of five, and a 2 ps fine step instead
  of 1 ps read the same slope: tt code 8 at 0.3083 V 195.83 µA and +0.560 ps settled offset both
  ways, 32 s against 61 s (design runs by hand through charge_slope.measure on the repaired pump).
  Read on the first cycle after each change of offset instead of the second, the slope came 3 %
  lower (249.7 against 257.3 µA on the old pump): the pump's amplifier is still moving then, so
  the two-cycle hold stays. A 50 or 100 ps largest step outside the windows saved under 10 %.
  The model bench's parameters took 535 / 574 s at tt / ff with it (design runs above, machine
  loaded with eight runs).
- **The parameter bench refused the repaired pump at ss: "a pump current reads −1.08 uA the wrong
  way".** Cause: with the slvt switches, once out rises above the error amplifier's range (about
  0.58 V) x no longer follows out, and the off DN switch leaks from out (1.08 µA at out = vdd, ss
  125 °C); the table's "Iup" with UP alone on is Iup minus that leak. It is physical and pulls a
  railed vctrl down (FC-8). Fix: the bench's bound for a wrong-way current at a rail, written as 0
  in the table, is 2 µA (was 0.5 µA); a false operating point reads tens of µA.
- **The clean-clone sign-off run of b9e0c13 failed in three places and took 50.9 min and 4.68
  core-hours.** (1) The spur bench's initial operating point failed at ff −40 °C ("trouble with
  node iref", the filter started by `.ic` alone): the same values as a `.nodeset` converge (spur
  and charge-slope decks). (2) The trim fault's model bench at ff lost the pump table's one-path
  sweep at 0.71 V ("trouble with node iref1"), so loop_bandwidth had no value there and the fault
  read as not caught: the parameter bench now falls back to the pump bench's two sweeps out from
  0.35 V when the one path fails (on that fault's copy at ff: the table complete, 238 s). (3) The
  supply bench's ff run stopped on its own 0.1 % frequency check (stretch row, pending). Run time:
  the fault check ran the model bench two corners at a time (1,202 s), and the model bench had
  grown to 13–15 min a corner with the charge slope and the noise of three modes; its slope
  points, the ring's response of each mode and the noise sources of each mode now run up to three
  ngspice runs at once (spice.parallel): the model bench at tt 8.3 min of wall time, 15.8 min of
  CPU (design run, `signoff sim ... model --corner tt`, idle machine otherwise; the figures the
  same within 0.1 %: fc 16.72 against 16.73 MHz at ÷6's low end, the slope's first guess now
  0.5 ps for every point instead of the previous point's settled offset).
- **DR-10: the model's divider took every ck edge at any frequency**, so the design review's
  failing case (a divider slower than the ring: a band above its limit counts low, the search climbs
  further, lock-up or cal_fail) could not appear in the model. Fix: benches/params.py measures
  div.max_hz, the highest frequency at which ls and div divide right in all three modes (the vco
  bench's divider headroom run, benches/div_char.py max_pass_ghz: the last passing step of its
  bisection, 2.8 % resolution), and above it the model's divider counts at
  fd = fm (1 − 4 (f/fm − 1)), not below 0 (model/loop.py). The slope 4 was read on the failing
  steps of `python3 benches/div_char.py --corner ss` (design run on e54baf5, whose circuits are
  bfb274e's; last pass 17.15 GHz, 49.6 s on one core): at 17.64 GHz the fb periods read 6.93 6.98 8.02 8.00 9.00
  input periods for 6 6 7 7 8 (one edge more a count: fd 10.5 % under the limit, 3.7 times the
  2.8 % excess), at 18.14 GHz 8.02 9.00 9.00 9.99 (fd 23 % under, 4.1 times 5.8 %), at 19.18 GHz no
  fb edge at all; the slope is this one run's, not measured at the other corners. The limit lies far
  above every band at the corners (tt: 21.46 GHz against the table's highest 5.90 GHz), so the
  figures do not move: `signoff sim signoff/petring.toml model --corner tt` on afd536a gave
  values.csv equal to the last digit to the same run on bfb274e (bw_mhz 13.405–16.719, pm_deg
  64.731–66.873, cold_lock_us 1.8434, relock_us 0.9339–1.0339, rj_ps 3.5955; both runs on one
  core, 17 min each). The measurement adds about 50 s of CPU a model-bench run (div_limit 137 s of
  wall time in that run, its three parallel groups sharing one core). Logic case
  `dr10_divider_limit_ss` (the ss case file with the limit placed between two bands at vmid, in
  the search's path; Icarus and Verilator, tests/cocotb/run.py --testcase): limit 4.130 GHz
  (bands 11–12): the search climbs to band 15, its final count outside tolerance, cal_fail at
  1.30 µs and lock low; limit 4.311 GHz (bands 12–13): band 11 kept, lock at 1.84 µs. The case
  files of tests/cases carry no div.max_hz yet (the model then takes every edge): `make cases`
  writes it.
- **The model took the vco table as the state before `settle` falls**: it multiplied f by 1 + d (1 −
  e^(−t/τ)) from the release and read the table as it is while settle = 1, but the vco bench's table
  is its DC point at settle = 0, the drift over. Fix (model/loop.py): f is the table's / (1 + d)
  while settle = 1 and the table's (1 + d (1 − e^(−t/τ))) / (1 + d) after the release; a new Loop
  is settle = 0 long past (the table, as every locked-run bench needs), the Plant starts at settle
  = 1. tests/test_model.py: the release test now starts locked at settle = 1 and ends on the
  table's lock point; a new Loop with a drift in its file locks on the table's. With the drift
  measured (v2i, above; v2i.settle_step −0.879 % of f, settle_tau_s 2.638 µs at ss), `taskset -c 5
  signoff sim signoff/petring.toml model --corner ss --out build/drift_ss` on 29a6fe4 (17.2 min on
  one core), against the same bench in e11e7dd's clean-clone run: cold_lock_us 1.8434 → 1.9354;
  relock_us 8→6 0.8499 → 0.9379, 6→7 0.9379 → 0.8499, 7→8 1.0339 → 1.0339, 8→7 0.8419 → 0.8459,
  7→6 0.8499 → 1.0259, 6→8 1.0339 → 1.1259 (worst 1.0339 → 1.1259 µs against 1.5); bw_mhz,
  pm_deg and rj_ps unchanged (the drift does not enter them). The parameter files differ only in
  the drift and div.max_hz, and the closed loop on 29a6fe4's file with the drift taken out gives
  e11e7dd's figures to the last digit (benches/logic.py closed_loop by hand): every move is the
  drift's. Lock comes in steps of the lock detector's windows, so the drift moves it by 0, 1 or 2
  steps of 88 ns. The ss run's drift: 9.3 s of the ring part's 88.5 s on the shared core (the
  rings 79–82 s); with three cores it starts as the first ring run ends, which in e11e7dd's run
  ended within 1–3 s of the others at tt and ss and 7 s at ff. tests/cases' parameter files carry no
  drift until `make cases` writes them again (not run here), so the logic's cocotb cases run
  without it.

## datasheet and mode-switch view

- **The sheet called a met stretch row unmet.** With FC-6's second level shifter duty_cycle read
  48.48-51.54 % in the clean-clone run of 0f92d55, inside 48-52 %, and `make datasheet` marked it
  "**unmet** (stretch)". Cause: a stretch row is no item of the spec check, so benches/datasheet.py
  took any measured stretch row for a miss. Fix: its status is read from the check's own note on it
  ("stretch row NAME, met ..." or "missed ..."), and a measured stretch row with neither note stops
  the sheet (tests/test_datasheet.py).
- **`make tuning` stopped before the plot.** `signoff sim ... vco` exits 1 on a missed row, and
  ring_supply_sens is unmet at tt, so make never reached benches/plots.py. Fix: the target goes on
  to the plot after saying so; plots.py stops when the run left no table.

- **clk_out's period needed every oscillator cycle, which the closed loop did not keep.** The rig
  records once a reference period (2 ns, eight cycles at 4 GHz), and a band step or the preset moves
  the period inside one. Fix: `Loop.record_ck` solves each ck edge on the interval's closed form
  after the interval is decided, so the run is unchanged (tests/test_datasheet.py: the same fb
  edges and vctrl with and without it; the six relock times and the ÷6 → ÷8 trace at tt on the
  e11e7dd run's parameters the same as that run's). It costs about 3 s a corner (closed loop at tt
  8.4 s with it, 5.3 s without, by hand), and the `model` bench runs it three times in CI, whose CPU
  is over its budget (pending `ci_time`): the record is on only with PETRING_CK=1
  (benches/mode_switch.py); the `model` bench's traces leave the period columns empty.
- **The ck-record tests' made-up loop was refused:** a band table flat in vctrl breaks the
  parameter file's check that every band rises with vctrl. Fix: the tests run on
  tests/cases/params_tt.json with the pump open (a steady ring) and closed from vmid.
- **The view's run line overlapped the axis labels** (the parameter files' whole `run` strings).
  Fix: the plot names each file and the commit that made it; the sheet's table keeps the whole text.
- **Found, not fixed here: the loop figures' band at tt ÷6 is not the band the logic keeps.** The
  loop rows take the model's search band (nearest at vmid: band 5), the RTL with the model keeps
  band 4 (within one long-window count, DR-2) at trim code 1, where no charge slope was measured;
  an estimate with code 3's ratio gives fc 14.70 MHz and 66.1° (pending `loop_kept_band_tt6`).
- **Fixed: the loop rows are judged on every band the search may keep.** `model.loop.kept_bands`
  gives the search band and each band whose error at vmid is within one long-window count (1/68,
  DR-2) of the search band's; the closed-loop case judges the band kept with it, and the `model`
  bench measures the charge slope at each such band's code at its lock point and both ends of its
  lock range and judges bw_mhz and pm_deg there (the search bands' points first, in the old order,
  then the others). At tt the rule keeps band 4 beside band 5 for ÷6 (−4.86 % and +3.64 % at vmid)
  and band 6 beside band 7 for ÷7 (−4.03 % and +2.92 %). `signoff sim signoff/petring.toml model
  --corner tt --out build/kept_tt2` (commit 4a07b5a), low end / tt's lock point / high end:
  ÷6 band 4 (code 1) fc 16.38 / 14.66 / 14.76 MHz, phase margin 65.0 / 66.1 / 66.1° (charge slope
  137.9 / 136.0 / 136.1 µA, 0.959–0.963 of the table); ÷7 band 6 (code 4) 15.79 / 13.98 / 14.07 MHz,
  65.4 / 66.6 / 66.5°. The estimate above (14.70 MHz, 66.1°) was 0.04 MHz off. The search bands'
  figures, cold lock, the six relocks (band 4 kept again for ÷6, band 7 for ÷7) and rj_ps read as
  in e11e7dd's sign-off run. ss (`--out build/kept_ss`, same commit): the search bands only, the
  same nine figures as that run. ff (`--out build/kept_ff`, same commit): band 7 beside band 8 for
  ÷8 (−4.13 % and +3.19 %), code 5: 17.36 / 15.37 / 15.46 MHz, 65.5 / 66.0 / 65.9°; the search
  bands' figures, cold lock and relocks as in e11e7dd's run (that `signoff sim` at ff also judged
  random_jitter, a tt row, at ff: 4.2119 ps against 4, the e11e7dd run's ff figure). Cost: six
  more charge-slope runs at tt (30–42 s each; the slope part 196 s of wall for 15 points, three at
  once), none at ss, three at ff (37–49 s): about 5.5 min of CPU more a CI run (pending `ci_time`). For a band kept only within a
  count, tt's own lock point lies beyond the high end of `lock_range` (band 4: 0.4249 V at ring
  scale 1, the high end 0.4155 V at 1.0061), and the counts let a band be kept one count beyond
  either midpoint, which `lock_range` does not take: those outer ends are not judged; with the
  nearest measured point's slope (estimate, same run's parameters) ÷6 band 4 at scale 0.9987
  (0.4269 V) reads 14.41 MHz, 66.3°, band 5 at 1.0135 (0.2721 V) 16.82 MHz, 64.7°; ÷7 band 6 at
  0.9982 13.96 MHz, 66.6°, band 7 at 1.0130 15.09 MHz, 65.9°. Not done here: the random jitter was
  still taken at the search band's lock point only (since measured at each kept band: Random-jitter
  bench), and the ring's pole and zero are measured at the search bands' lock points only, as for
  every lock-range end.
- **What the view shows** (`make mode-switch` on ae27c71's code, tests/cases/params_{tt,ss,ff}.json,
  25 s of CPU for the three): `lock` falls one `clk_cal` cycle after the edge that takes the MODE
  write, at the edge at which `pre` presets the filter, so the oscillator moves as `lock` falls
  and the serializer must be stopped before the write; while `lock` is low clk_out runs from
  191.1 ps (ff, ÷7 → ÷8, band 12 at vmid) to 379.8 ps (ss, ÷8 → ÷6); lock rises by 1.034 µs. Remade on 326877b's case files (FC-6's level shifter, the settle drift, the search at settle = 1): clk_out from 190.1 ps (ff, ÷7 → ÷8) to 375.4 ps (ss, ÷8 → ÷6 and ÷7 → ÷6), lock by 1.218 µs (ss ÷7 → ÷6).
