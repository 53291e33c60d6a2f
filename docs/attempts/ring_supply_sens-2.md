# ring_supply_sens, attempt 2 of 3: the drop at the diode's zero-temperature point

The record of one attempt at the project's row `ring_supply_sens` (FC-5: at most 0.1 % of f per %
of vdd at fixed control), read by `signoff` as one of the row's three out-of-reach records. The
whole note is in docs/design-notes.md, section "ring".

- Tried: vref = vdd - 0.85 x Vsg of a 2-fin slvt diode at ictl/80 (4.4-16 uA a fin, about the
  kit's zero-temperature density of 7 uA a fin), the 0.85 from a resistor ratio (res_scale
  cancels), a long cascode on the diode's sink; a candidate on copies, never in the tree.
- Runs: design runs of benches/ring_char.py at every corner and -40/125 C.
- Figures: temperature solved (tt within about +-5 % over -40...125 C), all eleven operating-point
  conditions met; but f(ictl) spread 1.56-1.80 : 1 over the corners against the first cut's
  1.26-1.46, ff gave 3.45-3.54 GHz at 0.7 mA (band 0 could not reach 2.9 GHz), the tuning range fell
  to 2.34 : 1 (first cut about 3.9 : 1), and at ss -40 C above 1.6 mA the ring still moved
  0.14-0.61 %/% with an ideal sink (the 0.45 V drop starves the tails).
- Why not taken: the band plan cannot cover the corner spread, and the supply figure is not met
  at ss -40 C.
