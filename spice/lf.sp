* lf: second-order passive loop filter (Keese's passive-filter design technique).
* out -- C2 to vss, and out -- R -- C1 to vss. Ideal passives, spread by {res_scale}, {cap_scale}.
* Values: fc 14 MHz at Icp 200 uA, Kvco about 1.4 GHz/V, N 8; fz = fc/5, fp = 5 fc (architecture, loop design).
.subckt lf out vss
r1 out nz {2.4k*res_scale}             $ zero resistor: sets fc = Icp R Kvco / (2 pi N)
c1 nz vss {25p*cap_scale}              $ integrating capacitor, b = C1/C2 = 25 puts fz at fc/5
c2 out vss {1p*cap_scale}              $ ripple capacitor, pole at 5 fc
cw1 nz vss {wire_local}                $ local wire load
.ends lf
