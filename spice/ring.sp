* ring: three-stage differential ring oscillator; NMOS pairs with triode PMOS loads, replica bias.
* ictl is sourced into the NMOS diode held here (by v2i's PMOS) and mirrored 1:2 down to each
* stage's pair tail (ictl/2), 1:4 down to each stage's cross-coupled NMOS pair (ictl/4), and to the
* replica (twice a stage's low side, for its noise). A replica half-stage and a PMOS-input amplifier set the load gate
* vbp so that the replica's low level, carrying the current of a stage's low side, sits at vref:
* the swing is vdd - vref, whatever the corner, so R_load = swing / I and f rises with ictl.
* Swing reference: an ideal divider, vref = 0.57 vdd, swing = 0.43 vdd (0.30 V at tt). Its supply
* sensitivity is 0.43 V/V: the swing follows vdd in proportion, which moves f by about -1 % per %
* of vdd at fixed ictl (10 mV of ripple is about -1.4 % of f). FC-5 (open): the vco bench prints it.
* Noise: the replica loop passes its reference's, replica's and amplifier's noise to vbp inside its
* bandwidth, and vbp sets every load; at the first cut's sizes (divider unfiltered, replica a quarter
* of a low side, amplifier at ictl/80) that was 9.2 ps of the 9.3 ps of random jitter at tt (benches/
* noise.py), nearly all thermal. Now the divider is filtered (40 pF split in its own ratio), the replica
* is twice a low side and the amplifier 16 times larger with its capacitor: 3.07 ps in all at tt, the
* ring 2.76 ps of it (model bench, sign-off run of 2aed4f6). The cost: about 2.5 mA more from vdd.
* Load: a triode PMOS (gate vbp) beside a smaller diode-connected PMOS. Triode alone is far from
* linear on 0.7 V (it nears saturation across the swing), so the oscillation stayed at half the
* replica's swing and f at fixed ictl spread -17 % / +22 % over corners; the diode straightens the I-V,
* the swing comes within about 70 % of the replica's and the spread falls to about -10 % / +7 %.
* Gain: such a load gives a pair stage about 1.4 to 2 at the balanced point, short of the 2 three stages
* need; the cross-coupled NMOS pair adds negative conductance so it starts at every corner. It is off
* on a node's high side and adds its current to the low side, which the replica carries too.
* Frequency: self-loaded, the stages run near 30 GHz at 1.5 mA; added capacitance brings 4 GHz to about
* 1.45 mA at tt, so the current the jitter budget asks for buys lower phase noise, not speed. The kit's
* gate capacitance moves about -20 % at ss and +40 % at ff (gate-oxide corner, measured per fin), the
* ideal capacitors +20 % at ss and -20 % at ff: each node carries about 60 fF of device capacitance
* (92-fin gate capacitor included) and 100 fF ideal, so the totals nearly cancel over the corners.
* Range: designed for ictl 0.7 to 2.6 mA. The first ring stopped below about 0.6 mA (stage gain short;
* it restarted by itself as ictl rose); this one kept running down to 0.3 mA at tt, ss and ff (design runs
* of the vco bench's ring deck for the band plan of 85 uA steps, whose band 0 at vctrl = 0 is 0.50 mA).
* Wiring: stages 1 -> 2 -> 3 straight, 3 -> 1 crossed (ip1 = outn, in1 = outp): one inversion round
* the loop. Stage k: pair device a (gate ip, drain n), b (gate in, drain p); p follows ip.
.subckt ring ictl outp outn vdd vss
* ---- control current in; slvt l = 40n mirrors: low Vgs keeps V(ictl) <= 0.45 V at ss, long for flicker ----
ndi ictl ictl vss vss nmos_slvt l=40n nfin=4 m=80       $ diode, 320 fins: 0.30 V at 1.5 mA tt, 0.38 V at 2.6 mA ss 125 C
nt1 s1 ictl vss vss nmos_slvt l=40n nfin=4 m=40          $ stage-1 pair tail, 160 fins = ictl/2
nt2 s2 ictl vss vss nmos_slvt l=40n nfin=4 m=40          $ stage-2 pair tail, ictl/2
nt3 s3 ictl vss vss nmos_slvt l=40n nfin=4 m=40          $ stage-3 pair tail, ictl/2
ntx1 x1 ictl vss vss nmos_slvt l=40n nfin=4 m=20         $ stage-1 cross-pair tail, 80 fins = ictl/4
ntx2 x2 ictl vss vss nmos_slvt l=40n nfin=4 m=20         $ stage-2 cross-pair tail, ictl/4
ntx3 x3 ictl vss vss nmos_slvt l=40n nfin=4 m=20         $ stage-3 cross-pair tail, ictl/4
* ---- stage 1: inputs crossed from stage 3 ----
na1 n1 outn s1 vss nmos_lvt l=40n nfin=4 m=64            $ pair, 256 fins: weak inversion, high gm/Id, steers the tail fully in 0.3 V
nb1 p1 outp s1 vss nmos_lvt l=40n nfin=4 m=64            $ pair, matched to na1
nxa1 n1 p1 x1 vss nmos_lvt l=40n nfin=4 m=16             $ cross pair, 64 fins: negative conductance for start-up gain
nxb1 p1 n1 x1 vss nmos_lvt l=40n nfin=4 m=16             $ cross pair, matched
nla1 n1 vbp vdd vdd pmos_slvt l=40n nfin=4 m=28          $ triode load, 112 fins slvt: most overdrive; vbp 0.05 to 0.48 V over 0.7 to 2.6 mA and corners
nda1 n1 n1 vdd vdd pmos_slvt l=40n nfin=4 m=12           $ diode beside the triode load, 48 fins: straightens the load's I-V so the swing reaches the replica's; larger starves the low end
nlb1 p1 vbp vdd vdd pmos_slvt l=40n nfin=4 m=28          $ triode load, matched
ndb1 p1 p1 vdd vdd pmos_slvt l=40n nfin=4 m=12           $ diode load, matched
ncn1 vss n1 vss vss nmos_lvt l=100n nfin=4 m=23          $ gate capacitor, 92 fins (about 21 fF): with the devices' own, the part that follows the kit's gate-oxide corner
ccn1 n1 vss {100f*cap_scale}                             $ ideal capacitor: spreads opposite to the kit's gate capacitance, so C stays level over corners
ncp1 vss p1 vss vss nmos_lvt l=100n nfin=4 m=23          $ gate capacitor, 92 fins (about 21 fF): with the devices' own, the part that follows the kit's gate-oxide corner
ccp1 p1 vss {100f*cap_scale}                             $ ideal capacitor: spreads opposite to the kit's gate capacitance, so C stays level over corners
* ---- stage 2 ----
na2 n2 p1 s2 vss nmos_lvt l=40n nfin=4 m=64             $ as stage 1
nb2 p2 n1 s2 vss nmos_lvt l=40n nfin=4 m=64             $ as stage 1
nxa2 n2 p2 x2 vss nmos_lvt l=40n nfin=4 m=16             $ as stage 1
nxb2 p2 n2 x2 vss nmos_lvt l=40n nfin=4 m=16             $ as stage 1
nla2 n2 vbp vdd vdd pmos_slvt l=40n nfin=4 m=28          $ as stage 1
nda2 n2 n2 vdd vdd pmos_slvt l=40n nfin=4 m=12           $ as stage 1
nlb2 p2 vbp vdd vdd pmos_slvt l=40n nfin=4 m=28          $ as stage 1
ndb2 p2 p2 vdd vdd pmos_slvt l=40n nfin=4 m=12           $ as stage 1
ncn2 vss n2 vss vss nmos_lvt l=100n nfin=4 m=23          $ gate capacitor, 92 fins (about 21 fF): with the devices' own, the part that follows the kit's gate-oxide corner
ccn2 n2 vss {100f*cap_scale}                             $ ideal capacitor: spreads opposite to the kit's gate capacitance, so C stays level over corners
ncp2 vss p2 vss vss nmos_lvt l=100n nfin=4 m=23          $ gate capacitor, 92 fins (about 21 fF): with the devices' own, the part that follows the kit's gate-oxide corner
ccp2 p2 vss {100f*cap_scale}                             $ ideal capacitor: spreads opposite to the kit's gate capacitance, so C stays level over corners
* ---- stage 3: drives the ports (the level shifter and wire, about 2 fF each, add to the 600 fins) ----
na3 outn p2 s3 vss nmos_lvt l=40n nfin=4 m=64            $ as stage 1
nb3 outp n2 s3 vss nmos_lvt l=40n nfin=4 m=64            $ as stage 1
nxa3 outn outp x3 vss nmos_lvt l=40n nfin=4 m=16         $ as stage 1
nxb3 outp outn x3 vss nmos_lvt l=40n nfin=4 m=16         $ as stage 1
nla3 outn vbp vdd vdd pmos_slvt l=40n nfin=4 m=28        $ as stage 1
nda3 outn outn vdd vdd pmos_slvt l=40n nfin=4 m=12       $ as stage 1
nlb3 outp vbp vdd vdd pmos_slvt l=40n nfin=4 m=28        $ as stage 1
ndb3 outp outp vdd vdd pmos_slvt l=40n nfin=4 m=12       $ as stage 1
ncn3 vss outn vss vss nmos_lvt l=100n nfin=4 m=23        $ gate capacitor, 92 fins (about 21 fF): with the devices' own, the part that follows the kit's gate-oxide corner
ccn3 outn vss {100f*cap_scale}                           $ ideal capacitor: spreads opposite to the kit's gate capacitance, so C stays level over corners
ncp3 vss outp vss vss nmos_lvt l=100n nfin=4 m=23        $ gate capacitor, 92 fins (about 21 fF): with the devices' own, the part that follows the kit's gate-oxide corner
ccp3 outp vss {100f*cap_scale}                           $ ideal capacitor: spreads opposite to the kit's gate capacitance, so C stays level over corners
* ---- replica half-stage, twice a stage's low side: the low side with its input at vdd ----
ntr srep ictl vss vss nmos_slvt l=40n nfin=4 m=120       $ replica tail, 480 fins = 1.5 ictl, twice a low side (2 x (160 + 80)): the replica's noise reaches vbp inside the replica loop: random jitter at tt 4.85 ps at a quarter low side (60 fins), 3.48 at a low side, 3.20 at twice
nar rep vdd srep vss nmos_lvt l=40n nfin=4 m=128         $ replica pair device, twice 64, gate at the high level
nlr rep vbp vdd vdd pmos_slvt l=40n nfin=4 m=56          $ replica triode load, twice 28
ndr rep rep vdd vdd pmos_slvt l=40n nfin=4 m=24          $ replica diode load, twice 12
* ---- swing reference ----
rr1 vdd vref {43k*res_scale}                             $ divider top: swing = 0.43 vdd; 7 uA
rr2 vref vss {57k*res_scale}                             $ divider bottom
cr1 vdd vref {22.8p*cap_scale}                            $ the divider's noise filter, 40 pF split 57 : 43 so that vref stays 0.57 vdd at every frequency;
cr2 vref vss {17.2p*cap_scale}                            $ pole 0.16 MHz with 24.5 kOhm: 10 pF took random jitter at tt from 9.3 to 6.7 ps, 40 pF the divider off the top of the list
* ---- amplifier: PMOS input (common mode near 0.4 V), NMOS mirror load, output vbp ----
nob pb ictl vss vss nmos_slvt l=40n nfin=4 m=16          $ bias, 64 fins = ictl/5: about 290 uA at 1.45 mA; the amplifier's noise at vbp falls as its current rises (16 times: random jitter at tt 6.71 -> 4.85 ps)
nopd pb pb vdd vdd pmos_lvt l=40n nfin=4 m=32            $ bias diode
nopt ota pb vdd vdd pmos_lvt l=40n nfin=4 m=32           $ amplifier tail, 1:1 with the diode
nop1 xo rep ota vdd pmos_slvt l=40n nfin=4 m=64          $ input on rep (diode side: vbp rises with rep, negative feedback); 16 times the first cut, as the whole amplifier
nop2 vbp vref ota vdd pmos_slvt l=40n nfin=4 m=64        $ input on vref
non1 xo xo vss vss nmos_lvt l=40n nfin=4 m=32            $ mirror diode
non2 vbp xo vss vss nmos_lvt l=40n nfin=4 m=32           $ mirror output: vbp can go down to about 50 mV
cbp vbp vss {3.2p*cap_scale}                              $ dominant pole of the replica loop, 16 x 200 fF with the amplifier's gm: the loop's bandwidth and the ring's response to ictl as in the first cut
* ---- start-up ----
rsu n1 vss {1meg*res_scale}                              $ 0.6 uA leak, 0.1 mV offset: the DC point is not symmetric, so the oscillation grows from it
* ---- local wire loads ----
cw1 p1 vss {wire_local*wire_ring}
cw2 n1 vss {wire_local*wire_ring}
cw3 p2 vss {wire_local*wire_ring}
cw4 n2 vss {wire_local*wire_ring}
cw5 s1 vss {wire_local*wire_ring}
cw6 s2 vss {wire_local*wire_ring}
cw7 s3 vss {wire_local*wire_ring}
cw8 x1 vss {wire_local*wire_ring}
cw9 x2 vss {wire_local*wire_ring}
cw10 x3 vss {wire_local*wire_ring}
cw11 vbp vss {wire_local*wire_ring}
cw12 rep vss {wire_local*wire_ring}
cw13 srep vss {wire_local*wire_ring}
cw14 vref vss {wire_local*wire_ring}
cw15 pb vss {wire_local*wire_ring}
cw16 ota vss {wire_local*wire_ring}
cw17 xo vss {wire_local*wire_ring}
.ends ring
