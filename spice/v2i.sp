* v2i: voltage-to-current converter and 4-bit band current DAC; the sum leaves as ictl.
* Plan: ictl = I_step x (N_base + band) + vctrl / R0, with I_step = 85 uA (68 fins off the 10 uA ndac
* diode of 8 fins, all l=100n), N_base = 5.9 (500 uA, 400 fins), R0 = 1.6 kOhm x res_scale (625 uS at
* tt, 521 uS at ss, 781 uS at ff). Fitted (FC-11) to the ring's f(ictl) at every corner and with the
* passive spread crossed against the process (ss devices with the ideal R and C at -20 %, ff devices at
* +20 %), -40 and 125 C: band 0 at 0.2 V is highest at ss crossed -40 C (the lightest node, the
* largest 1/R0) and band 15 at 0.5 V lowest at ff crossed 125 C (the heaviest node, the smallest 1/R0);
* 0.3 V / R0 - I_step (71 uA at R0 x 1.2) sets the overlap, worst at ss 125 C. The plan before it
* (I_step 65 uA, N_base 11.4 at 740 uA) met every locked corner but put band 0 at 0.2 V at 3.57 GHz at
* ss crossed -40 C. vco bench (signoff sim, -40/125 C, this netlist), band 0 at 0.2 V / band 15 at
* 0.5 V / worst overlap: tt, ss, ff 1.39-1.81 / 4.88 (ss 125) to 6.29 GHz / 3.15 % (ss 125); ss
* crossed 2.57 (-40) and 2.28 / 6.76-7.64 GHz / 5.62 %; ff crossed 0.95-1.28 / 4.34 (125) and 4.58
* GHz / 3.99 %. 416 fins of base (520 uA) met those rows too but put ss /8's lock at the top of band
* 10 (0.405 V), where the pump is weaker: the model's fc 9.73 MHz; at 500 uA it locks in band 11 at
* 0.300 V (11.2 MHz).
* Floor: band 0 at vctrl = 0 gives 0.50-0.52 mA at every corner; the ring kept running with ictl
* stepped down from 2.2 mA to 0.3 mA at tt, ss and ff and to 0.45 mA (the lowest step run) with the
* spread crossed, -40 and 125 C, and started from its DC point at 0.3 mA (125 C: tt, ss, ff, ff
* crossed): the ring's stop lies below 0.3 mA, so band 0 does not stop it (design runs, ring and ls).
* Trim (DR-1): with this plan the logic's table that gives each lock current the Icp that the plan
* before gave it is code = round(1.308 band - 3.70), clamped to 0..15; see the design notes.
* Topology: rail-to-rail amplifier A1 forces vctrl on vr across R0 through PMOS MP1 and its series
* device MPc1; MP2 (matched, same gate g) copies MP1's current into ictl through MPc2. The copy is exact
* when MP2's drain b sits at MP1's drain a: the two-stage equaliser A2 drives MPc2's gate to hold b on a.
* Both drains are kept at or above a floor vfl = 0.75 vdd by A3 on MPc1's gate, so b stays above the ring's
* input with room for MPc2 at every vctrl: for vctrl above the floor MPc1 is a switch (gate at vss,
* 8 mV at 0.31 mA, ss 125 C) and a follows vr; below it MPc1 is a cascode and MP1 runs at the floor.
* (The first cut held b on vr itself, which failed below vctrl = V(ictl) + 0.05 V: FC-9.)
* DAC: PMOS cells mirror the reference nmpd through the Rf-Cf filtered gate line ng. Every cell and the
* reference sit under a cascode, so their Vsd is fixed (0.12-0.15 V) whatever vdd and V(ictl) do: the
* reference's cascode gate comes from the rvt diode nmpx (vcp), the cells' from A5 (vcc), which holds the
* base's source db on the reference's xd; the bit switches are the bits' cascodes (gate at vcc when on).
* Measured (benches/v2i_char.py copy_error_pct and supply_sens: bias block, this block and the ring's input,
* vctrl 0.1-0.6 V, bands 0/8/15, tt 25, ss 125, ff -40 and each at -40/125 C, ring.sp of 21 Dec 09:00):
* copy error <= 0.06 % (the first cut: 3.8-5.9 %); ictl against vdd +-5 % at fixed vctrl and band, with an
* ideal 10 uA on ndac, <= 0.016 %/% for vctrl <= 0.5 V and 0.073 %/% at 0.6 V, ss 125, where vdd - 5 % leaves
* MP1 32 mV and vr falls 13 mV short (first cut: 0.06-0.39 %/%); with the bias block <= 0.069 %/% to 0.5 V.
* (Those runs had the DAC cells before the FC-11 plan and were not rerun; the vco bench's v2i_copy_pct on this
* netlist: <= 0.055 % at tt, ss, ff and <= 0.17 % with the spread crossed, -40/125 C.)
.subckt v2i vctrl b0 b1 b2 b3 ndac settle ictl vdd vss

* ---- bias: the DAC reference under its cascode (bias sinks 10 uA from ndac) feeds the amplifier tails and, through the filter, the DAC ----
nmpd xd ndac vdd vdd pmos_lvt l=100n nfin=1 m=8           $ DAC reference, 8 fins at 1.25 uA/fin: same unit and l as the DAC cells; gate on ndac (wide-swing cascode mirror)
nmpdc ndac vcp xd vdd pmos_lvt l=20n nfin=1 m=2          $ reference cascode, 5 uA/fin like the cells' cascodes (4 uA/fin): holds xd, the reference's Vsd, at the cells' 0.12-0.15 V
nmpx vcp vcp vdd vdd pmos_rvt l=20n nfin=1 m=1           $ cascode bias diode: rvt at 10 uA in one fin, Vsg 0.12-0.15 V above the lvt cascodes' (xd 0.116 V below vdd at ff -40, 0.151 at ss 125)
nmnx vcp nbn vss vss nmos_lvt l=40n nfin=4 m=1            $ 10 uA into the bias diode (as nmnbn)
cvcp vcp vdd {200f*cap_scale}                             $ holds the reference cascode's gate to vdd against supply steps
rlk_vcp vcp vss {1meg*res_scale}                          $ DC path for vcp while nmnx is off (bias_en = 0, the solver's source stepping): without it and rlk_vcc the vco bench's operating point failed at tt -40 C
nmpbn nbn ng vdd vdd pmos_lvt l=100n nfin=1 m=8           $ 10 uA (l as the diode) into the NMOS tail diode; gate on the filtered line ng, not ndac: the bias block's noise on ndac reached A5's tail and sink (nmmd, nmmr: 0.7 ps of random jitter at tt)
nmnbn nbn nbn vss vss nmos_lvt l=40n nfin=4 m=1           $ NMOS tail bias diode, 10 uA

* ---- A1: rail-to-rail symmetrical OTA (NMOS and PMOS pairs, currents folded to both rails), g = +(vr - vctrl) ----
nmt1n t1n nbn vss vss nmos_lvt l=40n nfin=4 m=2           $ NMOS pair tail, 20 uA
nm1na u1 vr t1n vss nmos_lvt l=40n nfin=2 m=2           $ NMOS pair, lvt, 4 fins: Vgs about 0.33 V keeps it out of triode with vctrl at vdd
nm1nb w1p vctrl t1n vss nmos_lvt l=40n nfin=2 m=2           $ NMOS pair, lvt, 4 fins: Vgs about 0.33 V keeps it out of triode with vctrl at vdd
nmt1p t1p ndac vdd vdd pmos_lvt l=100n nfin=1 m=16         $ PMOS pair tail, 20 uA (l as the diode)
nm1pa dn1 vr t1p vdd pmos_lvt l=40n nfin=2 m=2           $ PMOS pair, lvt, 4 fins: Vsg about 0.33 V keeps it out of triode with vctrl at 0
nm1pb w1n vctrl t1p vdd pmos_lvt l=40n nfin=2 m=2           $ PMOS pair, lvt, 4 fins: Vsg about 0.33 V keeps it out of triode with vctrl at 0
nm1u u1 u1 vdd vdd pmos_slvt l=40n nfin=4 m=2             $ pull-up diode: carries I(na) + I(pb)
nm1wn w1n w1n vss vss nmos_slvt l=40n nfin=4 m=2          $ folds I(pb) ...
nm1wn2 u1 w1n vss vss nmos_slvt l=40n nfin=4 m=2          $ ... into the pull-up diode
nm1d dn1 dn1 vss vss nmos_slvt l=40n nfin=4 m=2           $ pull-down diode: carries I(pa) + I(nb)
nm1wp w1p w1p vdd vdd pmos_slvt l=40n nfin=4 m=2          $ folds I(nb) ...
nm1wp2 dn1 w1p vdd vdd pmos_slvt l=40n nfin=4 m=2         $ ... into the pull-down diode
nm1ou g u1 vdd vdd pmos_slvt l=40n nfin=4 m=2          $ output pull-up 1:1: g swings to vdd
nm1od g dn1 vss vss nmos_slvt l=40n nfin=4 m=2         $ output pull-down 1:1: g swings to vss
cc1 g vdd {100f*cap_scale}                                $ dominant pole of the V-to-I loop

* ---- V-to-I: MP1 forces vctrl across R0 through MPc1; MP2 copies it, its drain b held on MP1's drain a by A2 ----
nmp1 a g vdd vdd pmos_lvt l=40n nfin=4 m=56              $ MP1, 224 fins: 313 uA at 54 mV Vsd in triode (ss 125, vctrl 0.6 V) with g at 0.28 V, where A1 keeps its gain; at 112 fins vr fell 34 mV short at vdd - 5 %
nmpc1 vr gc1 a vdd pmos_lvt l=20n nfin=4 m=128           $ MPc1, 512 fins: with gc1 at vss (vctrl above the floor) a switch of 8 mV at 0.31 mA, ss 125; below the floor a cascode holding a at vfl
r0 vr vss {1.6k*res_scale}                                $ R0: ictl slope 1/R0; Kvco about 1.7 GHz/V at tt through the ring's 2.72 GHz/mA
nmp2 b g vdd vdd pmos_lvt l=40n nfin=4 m=56               $ MP2, matched to MP1: 1:1 copy when V(b) = V(a)
rlk_a a vss {1meg*res_scale}                              $ a standing 0.5 uA in MP1 so a is defined at vctrl = 0 (MP1 and MPc1 carry nothing there): without it the vco bench's operating point failed at ff -40 C
rlk_b b vss {1meg*res_scale}                              $ matches rlk_a: b = a puts the same current in both, so the copy into ictl is unchanged
nmpc2 ictl gc b vdd pmos_slvt l=20n nfin=4 m=24           $ MPc2, 96 fins slvt: low Vsg puts gc at 0.27-0.48 V, mid-range for A2's output; holds the copy to ictl held at 0.45 V (ss 125)
rfla vdd vfl {100k*res_scale}                             $ floor vfl = 0.75 vdd (0.50 V at ss): 0.15 V over the ring's input (<= 0.36 V), below the top of vr;
rflb vfl vss {300k*res_scale}                             $ ... a ratio of ideal resistors, 1.75 uA

* ---- A2: drain equaliser, two-stage Miller (NMOS pair on a PMOS mirror, PMOS common source), gc = +(a - b) ----
* One stage had a gain of about 10 near its rails: b sat 5-10 mV off a, 0.5-2.5 % of copy error in mid-range
* and 5-14 % at vctrl 0.6 V, where MP1 and MP2 run in triode on 54 mV and 1 mV is 1.4 % of current.
nmt2 t2 nbn vss vss nmos_lvt l=40n nfin=4 m=2             $ tail, 20 uA
nm2x dx b t2 vss nmos_rvt l=100n nfin=2 m=16              $ pair, rvt: the larger Vgs keeps the tail low, so the pair stays saturated with a and b up to 0.62 V; 32 fins for offset (seeded sigma of the copy from A2 at 0.35 V, tt: 0.51 % at 8 fins, 0.27 % at 32)
nm2y o1 a t2 vss nmos_rvt l=100n nfin=2 m=16              $ as nm2x; l=100n for output resistance
nm2lx dx dx vdd vdd pmos_slvt l=100n nfin=1 m=32          $ mirror load, slvt, 32 fins at 0.3 uA/fin: low Vsg leaves the pair 0.1-0.2 V of Vds, and a matched load for the offset
nm2ly o1 dx vdd vdd pmos_slvt l=100n nfin=1 m=32          $ as nm2lx
nm2s gc o1 vdd vdd pmos_slvt l=100n nfin=1 m=62           $ second stage, 62 fins for the sink's 20 uA (1.94 x the load's density, so its larger Vsd and the sink's smaller Vds leave o1 on dx): copy at ss 125 / 0.6 V +0.06 %; 64 fins -0.18 %, 68 fins -0.64 %
nm2k gc nbn vss vss nmos_lvt l=40n nfin=4 m=2             $ second stage sink, 20 uA
rz2 o1 z2 {5k*res_scale}                                  $ Miller zero nulling
cc2 z2 gc {20f*cap_scale}                                 $ Miller: at 100 fF the slow equaliser added 3.5 dB of gain peaking near 100 MHz to vctrl -> ictl (ss 125, 0.5 V); 20 fF: <= 1.4 dB

* ---- A3: floor, the same OTA as A1, gc1 = +(vfl - a): holds a at vfl while vr is below it, else rails gc1 to vss ----
nmt3n t3n nbn vss vss nmos_lvt l=40n nfin=4 m=2           $ as A1
nm3na u3 vfl t3n vss nmos_lvt l=40n nfin=2 m=2           $ as A1
nm3nb w3p a t3n vss nmos_lvt l=40n nfin=2 m=2           $ as A1
nmt3p t3p ndac vdd vdd pmos_lvt l=100n nfin=1 m=16         $ as A1
nm3pa dn3 vfl t3p vdd pmos_lvt l=40n nfin=2 m=2           $ as A1
nm3pb w3n a t3p vdd pmos_lvt l=40n nfin=2 m=2           $ as A1
nm3u u3 u3 vdd vdd pmos_slvt l=40n nfin=4 m=2             $ as A1
nm3wn w3n w3n vss vss nmos_slvt l=40n nfin=4 m=2          $ as A1
nm3wn2 u3 w3n vss vss nmos_slvt l=40n nfin=4 m=2          $ as A1
nm3d dn3 dn3 vss vss nmos_slvt l=40n nfin=4 m=2           $ as A1
nm3wp w3p w3p vdd vdd pmos_slvt l=40n nfin=4 m=2          $ as A1
nm3wp2 dn3 w3p vdd vdd pmos_slvt l=40n nfin=4 m=2         $ as A1
nm3ou gc1 u3 vdd vdd pmos_slvt l=40n nfin=4 m=2          $ as A1: gc1 swings to vdd
nm3od gc1 dn3 vss vss nmos_slvt l=40n nfin=4 m=2         $ as A1: gc1 swings to vss (MPc1 a switch)
cc3 gc1 vdd {50f*cap_scale}                               $ dominant pole of the floor loop

* ---- A5: DAC cascode regulator, the same two-stage amplifier as A2, vcc = +(xd - db): the cells' Vsd equals the reference's ----
nmt5 t5 nbn vss vss nmos_lvt l=40n nfin=4 m=2             $ as A2
nm5x dx5 db t5 vss nmos_rvt l=100n nfin=2 m=4             $ as A2
nm5y o5 xdf t5 vss nmos_rvt l=100n nfin=2 m=4             $ as A2; its input is xd through the filter rxf-cxf
nm5lx dx5 dx5 vdd vdd pmos_slvt l=100n nfin=1 m=8         $ as A2
nm5ly o5 dx5 vdd vdd pmos_slvt l=100n nfin=1 m=8          $ as A2
nm5s vcc o5 vdd vdd pmos_slvt l=100n nfin=1 m=17          $ as A2
nm5k vcc nbn vss vss nmos_lvt l=40n nfin=4 m=2            $ as A2
rz5 o5 z5 {5k*res_scale}                                  $ as A2
cc5 z5 vcc {8p*cap_scale}                                 $ Miller, sized for cvcc: the loop's unity gain well below the output pole gm2 / cvcc; 8 pF (was 400 fF) puts A5's unity gain below the loop's bandwidth (12-14 MHz at tt), so its thermal noise (1.8 ps of random jitter at tt at 400 fF) falls there
cvcc vcc vdd {8p*cap_scale}                               $ holds the cascode gate line to vdd: a bit turning on dumps its gate charge here (with 20 fF of Miller alone a band step 7 -> 8 at tt moved ictl 17.7 % at the old bench's 0.1 ns step; the bit drivers' own glitch is below)
rlk_vcc vcc vss {1meg*res_scale}                          $ as rlk_vcp, for A5's output; 0.3-0.7 uA beside its 20 uA (a 1 Meg on gc moved the copy 0.4 % at ss 125: none there)
rxf xd xdf {200k*res_scale}                               $ A5's reference input filtered: the DAC reference's, its cascode's and their bias's noise on xd went to db, the cells' Vsd, unfiltered (nmpd, nmpdc, nmpx, nmnx: 1.0-1.45 ps of random jitter each at tt); 200k with cxf: 0.16 MHz at tt; the gate leak of nm5y drops 0.2 mV here (1 Meg: 1.1 mV, ictl +0.25 %)
cxf xdf vdd {5p*cap_scale}                                $ to vdd, as xd follows vdd
nmxsp xd settleb xdf vdd pmos_lvt l=20n nfin=4 m=1        $ settle switch across rxf (PMOS: xd sits 0.12-0.15 V below vdd), as the gate line's

* ---- DAC gate line: ndac -- Rf -- ng, Cf to vdd; settle = 1 shorts Rf ----
rf ndac ng {300k*res_scale}                               $ with Cf: pole 0.09 MHz at tt, 0.14 MHz at ff (RC x 0.64)
cf ng vdd {6p*cap_scale}                                  $ held to vdd: keeps the cells' Vsg against supply steps; 6 pF (was 2): above the pole Rf's noise on ng falls as 1/(R Cf^2) (1.4 ps of random jitter at tt at 2 pF, 0.5 at 6)
nmsn ndac settle ng vss nmos_lvt l=20n nfin=4 m=2         $ settle switch, NMOS half
nmsp ndac settleb ng vdd pmos_lvt l=20n nfin=4 m=2        $ settle switch, PMOS half
nmisp settleb settle vdd vdd pmos_lvt l=20n nfin=2        $ inverter for the switch
nmisn settleb settle vss vss nmos_lvt l=20n nfin=2           $ as nmisp

* ---- DAC cells: unit 68 fins (85 uA), base 400 fins (500 uA), 1.25 uA a fin, l=100n; each under a cascode at 3.9-4.05 uA/fin (the bits' switches) ----
nmbase db ng vdd vdd pmos_lvt l=100n nfin=1 m=400       $ base: 400 fins, 500 uA = 5.9 steps: band 0 at 0.2 V under 2.9 GHz with the ideal C and R at -20 % on ss devices (FC-11; at 592 fins, 740 uA, 3.57 GHz there); 416 fins put ss /8's lock at the top of band 10 (0.405 V, fc 9.73 MHz)
nmc0 d0 ng vdd vdd pmos_lvt l=100n nfin=1 m=68            $ bit 0: 1 unit, 68 fins, 85 uA: with the base, band 15 at 0.5 V over 4.1 GHz with the ideal C and R at +20 % on ff devices; 0.3 V / R0 - I_step (at R0 x 1.2) sets the overlap
nmc1 d1 ng vdd vdd pmos_lvt l=100n nfin=1 m=136           $ bit 1: 2 units
nmc2 d2 ng vdd vdd pmos_lvt l=100n nfin=1 m=272           $ bit 2: 4 units
nmc3 d3 ng vdd vdd pmos_lvt l=100n nfin=1 m=544           $ bit 3: 8 units
nmcb ictl vcc db vdd pmos_lvt l=20n nfin=2 m=64           $ base cascode, 128 fins, 3.9 uA/fin beside the bits' 4.05: the bits' sources track db, which A5 holds on xd; at 128-132 fins in other splits the vco bench's DC operating point failed at one corner or another (design notes)
nms0 ictl bb0 d0 vdd pmos_lvt l=20n nfin=3 m=7            $ bit switch and cascode, 21 fins a unit, scaled with weight: gate at vcc when on, at vdd when off
nms1 ictl bb1 d1 vdd pmos_lvt l=20n nfin=3 m=14              $ as nms0
nms2 ictl bb2 d2 vdd pmos_lvt l=20n nfin=3 m=28              $ as nms0
nms3 ictl bb3 d3 vdd pmos_lvt l=20n nfin=3 m=56              $ as nms0
* Bit drivers (CL-9): three static inverters a bit, b -> s1 -> s2 -> bb, the last between vdd (off) and
* vcc (on). Each bit's chain is one unit chain (1, 1, 1 PMOS and 1, 1, 4 NMOS fins a stage) times its
* multiple (bits 0-3: 2, 3, 4, 8): the switch gate grows with weight (21, 42, 84, 168 fins) and so does
* its driver, so every bit's edge comes at the same time; bits 0 and 1 get 2 and 3 units, not 1 and 2,
* because the fixed wire of each net slowed them (switch gates at mid-swing, tt: bit 0 6 ps behind
* bit 3 at 1:2:4:8, within 1.5 ps at 2:3:4:8). Alignment: matched delays, with the on-edge a little
* ahead: the last stage's NMOS (to vcc, Vgs only vdd - vcc, 0.43-0.51 V) at 4x its PMOS, since a
* switch turns on late in its gate's fall and off early in its rise. At 2x, 8 -> 7 dipped 23 % in the
* ring's input diode; at 8x (stages 1-2 skewed alike) 7 -> 8 rose 41 %; at 4x the current the ring
* mirrors stays within -16 % / +12 % for a few ps in every band step run, and 7 <-> 8 moves 3.5 fC or
* less against 28-32 fC with the one 2-fin inverter (band-step bench, tt, ss and ff at -40/125 C).
* Static CMOS: no current at rest but leakage (+0.33 uA at ff 125 C, +6 nA at tt).
nmd0ap s10 b0 vdd vdd pmos_lvt l=20n nfin=1 m=2           $ bit 0, stage 1: 2 units (see above); b0 sees 4 fins
nmd0an s10 b0 vss vss nmos_lvt l=20n nfin=1 m=2           $ as nmd0ap
nmd0bp s20 s10 vdd vdd pmos_lvt l=20n nfin=1 m=2          $ bit 0, stage 2: fast rise on s2 turns the switch on
nmd0bn s20 s10 vss vss nmos_lvt l=20n nfin=1 m=2          $ as nmd0bp
nmd0cp bb0 s20 vdd vdd pmos_lvt l=20n nfin=1 m=2          $ bit 0, last stage: pulls the switch gate to vdd (off)
nmd0cn bb0 s20 vcc vss nmos_lvt l=20n nfin=1 m=8          $ ... and to vcc (on), 4x the PMOS: the on-edge ahead of the off-edge
nmd1ap s11 b1 vdd vdd pmos_lvt l=20n nfin=1 m=3           $ bit 1: 3 units
nmd1an s11 b1 vss vss nmos_lvt l=20n nfin=1 m=3           $ as nmd1ap
nmd1bp s21 s11 vdd vdd pmos_lvt l=20n nfin=1 m=3          $ as nmd1ap
nmd1bn s21 s11 vss vss nmos_lvt l=20n nfin=1 m=3          $ as nmd1ap
nmd1cp bb1 s21 vdd vdd pmos_lvt l=20n nfin=1 m=3          $ as nmd1ap
nmd1cn bb1 s21 vcc vss nmos_lvt l=20n nfin=1 m=12         $ as nmd1ap, 4x the PMOS
nmd2ap s12 b2 vdd vdd pmos_lvt l=20n nfin=1 m=4           $ bit 2: 4 units
nmd2an s12 b2 vss vss nmos_lvt l=20n nfin=1 m=4           $ as nmd2ap
nmd2bp s22 s12 vdd vdd pmos_lvt l=20n nfin=1 m=4          $ as nmd2ap
nmd2bn s22 s12 vss vss nmos_lvt l=20n nfin=1 m=4          $ as nmd2ap
nmd2cp bb2 s22 vdd vdd pmos_lvt l=20n nfin=1 m=4          $ as nmd2ap
nmd2cn bb2 s22 vcc vss nmos_lvt l=20n nfin=1 m=16         $ as nmd2ap, 4x the PMOS
nmd3ap s13 b3 vdd vdd pmos_lvt l=20n nfin=1 m=8           $ bit 3: 8 units; b3 sees 16 fins
nmd3an s13 b3 vss vss nmos_lvt l=20n nfin=1 m=8           $ as nmd3ap
nmd3bp s23 s13 vdd vdd pmos_lvt l=20n nfin=1 m=8          $ as nmd3ap
nmd3bn s23 s13 vss vss nmos_lvt l=20n nfin=1 m=8          $ as nmd3ap
nmd3cp bb3 s23 vdd vdd pmos_lvt l=20n nfin=1 m=8          $ as nmd3ap: 40 fins drive the 168-fin switch gate (was one 2-fin inverter: 44.6 % dip for 66 ps, -30.6 fC, tt)
nmd3cn bb3 s23 vcc vss nmos_lvt l=20n nfin=1 m=32         $ as nmd3ap, 4x the PMOS

* ---- local wire loads ----
cw_nbn nbn vss {wire_local}
cw_g g vss {wire_local}
cw_vr vr vss {wire_local}
cw_b b vss {wire_local}
cw_gc gc vss {wire_local}
cw_ng ng vss {wire_local}
cw_settleb settleb vss {wire_local}
cw_d0 d0 vss {wire_local}
cw_d1 d1 vss {wire_local}
cw_d2 d2 vss {wire_local}
cw_d3 d3 vss {wire_local}
cw_bb0 bb0 vss {wire_local}
cw_bb1 bb1 vss {wire_local}
cw_bb2 bb2 vss {wire_local}
cw_bb3 bb3 vss {wire_local}
cw_s10 s10 vss {wire_local}
cw_s20 s20 vss {wire_local}
cw_s11 s11 vss {wire_local}
cw_s21 s21 vss {wire_local}
cw_s12 s12 vss {wire_local}
cw_s22 s22 vss {wire_local}
cw_s13 s13 vss {wire_local}
cw_s23 s23 vss {wire_local}
cw_t1n t1n vss {wire_local}
cw_t1p t1p vss {wire_local}
cw_u1 u1 vss {wire_local}
cw_w1p w1p vss {wire_local}
cw_w1n w1n vss {wire_local}
cw_dn1 dn1 vss {wire_local}
cw_a a vss {wire_local}
cw_gc1 gc1 vss {wire_local}
cw_vfl vfl vss {wire_local}
cw_t2 t2 vss {wire_local}
cw_dx dx vss {wire_local}
cw_o1 o1 vss {wire_local}
cw_t3n t3n vss {wire_local}
cw_t3p t3p vss {wire_local}
cw_u3 u3 vss {wire_local}
cw_w3p w3p vss {wire_local}
cw_w3n w3n vss {wire_local}
cw_dn3 dn3 vss {wire_local}
cw_xd xd vss {wire_local}
cw_vcp vcp vss {wire_local}
cw_vcc vcc vss {wire_local}
cw_db db vss {wire_local}
cw_t5 t5 vss {wire_local}
cw_dx5 dx5 vss {wire_local}
cw_o5 o5 vss {wire_local}
cw_z2 z2 vss {wire_local}
cw_z5 z5 vss {wire_local}
cw_xdf xdf vss {wire_local}
.ends v2i
