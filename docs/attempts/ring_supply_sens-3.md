# ring_supply_sens, attempt 3 of 3: the drop as I.R from the bias current

The record of one attempt at the project's row `ring_supply_sens` (FC-5: at most 0.1 % of f per %
of vdd at fixed control), read by `signoff` as one of the row's three out-of-reach records. The
whole note is in docs/design-notes.md, section "ring"; the row's best figure stands in
signoff/pending.

- Tried (the architecture's fix): vref = vdd - 10 uA x 30.1 kOhm x res_scale (0.301 V at tt), 40 pF
  across R, the replica loop as in the tree; then every tail cascoded; a candidate on copies.
- Runs: design runs of benches/ring_char.py, ten levels 0.6-2.6 mA of 6 ns, every corner at
  -40/125 C and the crossed passive spread; benches/noise.py on the copy netlist for the jitter.
- Figures: f rose 0.14-1.44 %/% of vdd (worst ss 125 C, 2.6 mA) against 0.80-3.72 %/% of the
  first cut on the same bench; with every tail cascoded at most 0.09 %/% at ff -40 C, 0.13-0.49 at
  tt and up to 1.81 at ss 125 C (the 0.36 V drop leaves too little for a cascoded tail). f at fixed
  ictl spread 2.23-3.15 : 1 over the locked cases (first cut 1.16-1.26): the swing follows R, so the
  ring becomes an RC oscillator; at ff -40 C it gives 3.29 GHz at its 0.6 mA floor, and no
  sixteen-band plan meets fmin <= 2.9 GHz (best plan 17.7 % short).
- Why not taken, and the analysis after three attempts: a drop made by the passives alone moves f
  with R and C, a drop made by a device alone (attempts 1 and 2) moves it with the device corner or
  the temperature, and the sixteen bands cannot absorb either. The calibrated-loop review (CL-8)
  found the load's nonlinearity multiplies a reference error by about 1.6 and the tails' output
  resistance adds 0.22-0.26 %/%; a fourth design (the I.R drop with drain-matched tail mirrors, the
  band plan re-fitted, the level shifter re-centred) is known and not tried. Not simulated either:
  the ring on a regulated supply.
