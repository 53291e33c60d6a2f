# ring_supply_sens, attempt 1 of 3: the ring's swing as a PMOS diode's drop below vdd

The record of one attempt at the project's row `ring_supply_sens` (FC-5: the ring's frequency
against vdd at fixed control, at most 0.1 % of f per % of vdd), read by `signoff` as one of the
row's three out-of-reach records. The whole note is in docs/design-notes.md, section "ring".

- Tried: the replica loop's reference vref = vdd - Vsg of an lvt PMOS diode at ictl/80, every tail
  cascoded, a two-stage replica amplifier, ideal capacitors for the gate capacitors; a candidate on
  copies of the netlist, never in the tree.
- Runs: design runs of benches/ring_char.py --supply (the ring alone at fixed ictl) at every corner
  and -40/125 C, and the supply bench on a variant.
- Figures: the ring alone moved at most 0.04 %/% at tt, 0.10 at ss 125 C and 0.23 at ss -40 C
  (first cut -0.7 to -2.3 %/%); a variant flat to vdd at DC (+0.057 %/%) still moved 1.33 %/% with
  50 MHz of ripple.
- Why not taken: the diode at 2.3 uA a fin is strongly CTAT, so f at 0.67 mA spread from 1.45 GHz
  (ss -40 C) to 3.6 GHz (ff 125 C), 2.5 : 1, which no sixteen-band plan covers; its operating point
  failed in the vco deck at tt 25 C.
