* lf: second-order passive loop filter.
* out -- C2 to vss, and out -- R -- C1 to vss. Ideal passives, spread by {res_scale}, {cap_scale}.
* Sized with the ring's own response in the loop: from vctrl to frequency the control path holds the
* V-to-I pole (0.35-1.35 GHz) and the ring's pole and right-half-plane zero (benches/ringstep.py, at each
* mode's band and lock point: pole 89-96 MHz / zero 214-234 MHz at ss, 199-222 / 312-332 at tt,
* 280-347 / 374-465 at ff), which cost 10-20 degrees at 10-20 MHz beside the 1 ns sampling delay.
* The 2.4 k / 25 p / 1 p first cut (zero fc/5, pole 5 fc) left 46-54 degrees. Icp Kvco / N spreads
* 1.9 : 1 over modes and corners (ss /8 lowest, ff /6 highest), so R centres fc in 10-20 MHz and a wide
* zero-to-pole spread (C1/C2 = 100) keeps the phase high over the whole range:
* fc 10.2-19.6 MHz, pm 61-66 degrees (model.linear, every mode after trim, on the tt and ss parameter
* files of benches/params.py; ff on the oscillator table of its ff run and the pump table of
* benches/pump.py at ff, with the tt pfd and divider figures: the ff row is an estimate until a whole ff
* file exists). The fc margin is about 2 % at each end (ss /8 10.2 MHz, ff /6 19.6 MHz): the spread is
* the loop gain's, not the filter's. Against 1 pF, the smaller C2 raises the 500 MHz ripple 2.2-2.4 x (+7 dB).
* R went from 2.05 k to 2.1 k when the V-to-I's DAC step came out exact at ss (FC-9 repair): ss /8 then
* locked one band lower, at a lower trim code, and read fc 9.99 MHz (model bench, ss); 2.1 k moves every
* fc up 2.4 % (ff /6 19.03 -> about 19.5 MHz).
.subckt lf out vss
r1 out nz {2.1k*res_scale}             $ zero resistor; fc ~ Icp R Kvco/(2 pi N): 2.1 k centres the 10-20 MHz row
c1 nz vss {40p*cap_scale}              $ integrating capacitor: zero 1/(2 pi R C1) 1.9 MHz, a fifth of the lowest fc
c2 out vss {0.4p*cap_scale}            $ ripple capacitor, C1/C2 = 100: pole 196 MHz; |Z(500 MHz)| 740 ohm (1 pF: 315)
cw1 nz vss {wire_local}                $ local wire load
.ends lf
