* v2i: voltage-to-current converter and 4-bit band current DAC; the sum leaves as ictl.
* Plan: ictl = I_step x (N_base + band) + vctrl / R0, with I_step = 65 uA (52 fins off the 10 uA ndac
* diode of 8 fins, all l=100n), N_base = 11.4 (740 uA, 592 fins), R0 = 1.6 kOhm x res_scale (625 uS at
* tt, 521 uS at ss, 781 uS at ff). Fitted to the final ring's f(ictl) curves (ring bench, tt 25/-40/125,
* ss 125/-40, ff -40/125): the base alone keeps ictl above the ring's 0.72 mA floor at vctrl = 0; band 0
* at 0.2 V stays under 2.6 GHz and band 15 at 0.5 V over 4.5 GHz at every corner; 0.3 V / R0 - I_step
* (122 uA at tt, 96 uA at ss) sets the overlap. benches/v2i_char.py, ring load: f at band 0 / 0.2 V 2.12-2.50 GHz,
* band 15 / 0.5 V 4.60 (ss 125) to 6.13 GHz (ff -40), worst overlap 4.28 % (ss 125); see the design notes.
* Topology: rail-to-rail amplifier A1 forces vctrl on vr across R0 through PMOS MP1; MP2 copies it with
* its drain held at vr by A2 driving cascode MPc2 (when ictl + 0.05 V < vr; below, A2 rails and MPc2 is
* a switch). DAC: PMOS cells mirror the ndac diode through the Rf-Cf filtered gate line ng.
.subckt v2i vctrl b0 b1 b2 b3 ndac settle ictl vdd vss

* ---- bias: ndac diode (bias sinks 10 uA) feeds the amplifier tails and, through the filter, the DAC ----
nmpd ndac ndac vdd vdd pmos_lvt l=100n nfin=1 m=8         $ DAC reference diode, 8 fins at 1.25 uA/fin (low overdrive: cells stay saturated at ss): same unit and l as the DAC cells
nmpbn nbn ndac vdd vdd pmos_lvt l=100n nfin=1 m=8         $ 10 uA (l as the diode) into the NMOS tail diode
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

* ---- V-to-I: MP1 forces vctrl across R0; MP2 copies it, its drain held at vr by A2 through MPc2 ----
nmp1 vr g vdd vdd pmos_lvt l=40n nfin=4 m=28              $ MP1, 112 fins: 385 uA at 65 mV Vsd (ss, vctrl 0.6 V) in triode
r0 vr vss {1.6k*res_scale}                                $ R0: ictl slope 1/R0; Kvco about 1.7 GHz/V at tt through the ring's 2.72 GHz/mA
nmp2 b g vdd vdd pmos_lvt l=40n nfin=4 m=28               $ MP2, matched to MP1: 1:1 copy when V(b) = V(vr)
nmpc2 ictl gc b vdd pmos_lvt l=20n nfin=4 m=12            $ MPc2, cascode / drain equaliser, 48 fins: passes 0.6 mA (ff, vctrl at vdd) with 0.1 V

* ---- A2: drain equaliser, the same OTA, gc = +(vr - b) ----
nmt2n t2n nbn vss vss nmos_lvt l=40n nfin=4 m=2           $ NMOS pair tail, 20 uA
nm2na u2 vr t2n vss nmos_lvt l=40n nfin=2 m=2           $ NMOS pair, lvt, 4 fins: Vgs about 0.33 V keeps it out of triode with vctrl at vdd
nm2nb w2p b t2n vss nmos_lvt l=40n nfin=2 m=2           $ NMOS pair, lvt, 4 fins: Vgs about 0.33 V keeps it out of triode with vctrl at vdd
nmt2p t2p ndac vdd vdd pmos_lvt l=100n nfin=1 m=16         $ PMOS pair tail, 20 uA (l as the diode)
nm2pa dn2 vr t2p vdd pmos_lvt l=40n nfin=2 m=2           $ PMOS pair, lvt, 4 fins: Vsg about 0.33 V keeps it out of triode with vctrl at 0
nm2pb w2n b t2p vdd pmos_lvt l=40n nfin=2 m=2           $ PMOS pair, lvt, 4 fins: Vsg about 0.33 V keeps it out of triode with vctrl at 0
nm2u u2 u2 vdd vdd pmos_slvt l=40n nfin=4 m=2             $ pull-up diode: carries I(na) + I(pb)
nm2wn w2n w2n vss vss nmos_slvt l=40n nfin=4 m=2          $ folds I(pb) ...
nm2wn2 u2 w2n vss vss nmos_slvt l=40n nfin=4 m=2          $ ... into the pull-up diode
nm2d dn2 dn2 vss vss nmos_slvt l=40n nfin=4 m=2           $ pull-down diode: carries I(pa) + I(nb)
nm2wp w2p w2p vdd vdd pmos_slvt l=40n nfin=4 m=2          $ folds I(nb) ...
nm2wp2 dn2 w2p vdd vdd pmos_slvt l=40n nfin=4 m=2         $ ... into the pull-down diode
nm2ou gc u2 vdd vdd pmos_slvt l=40n nfin=4 m=2          $ output pull-up 1:1: gc swings to vdd
nm2od gc dn2 vss vss nmos_slvt l=40n nfin=4 m=2         $ output pull-down 1:1: gc swings to vss
cc2 gc vdd {50f*cap_scale}                                $ dominant pole of the equaliser loop

* ---- DAC gate line: ndac -- Rf -- ng, Cf to vdd; settle = 1 shorts Rf ----
rf ndac ng {300k*res_scale}                               $ with Cf: pole 0.27 MHz at tt, 0.41 MHz at ff (RC x 0.64)
cf ng vdd {2p*cap_scale}                                  $ held to vdd: keeps the cells' Vsg against supply steps
nmsn ndac settle ng vss nmos_lvt l=20n nfin=4 m=2         $ settle switch, NMOS half
nmsp ndac settleb ng vdd pmos_lvt l=20n nfin=4 m=2        $ settle switch, PMOS half
nmisp settleb settle vdd vdd pmos_lvt l=20n nfin=2        $ inverter for the switch
nmisn settleb settle vss vss nmos_lvt l=20n nfin=2           $ as nmisp

* ---- DAC cells: unit 52 fins (65 uA), base 592 fins (740 uA), 1.25 uA a fin; l=100n for output resistance; bits switched by series PMOS ----
nmbase ictl ng vdd vdd pmos_lvt l=100n nfin=1 m=592       $ base: 592 fins, 740 uA = 11.4 steps: keeps ictl >= 0.72 mA at vctrl = 0 (ring stops near 0.6 mA), 0.73 at ss -40 C
nmc0 d0 ng vdd vdd pmos_lvt l=100n nfin=1 m=52            $ bit 0: 1 unit, 52 fins: 65 uA ideal, 63 uA in the ring at tt and 60-62 at ss (output resistance)
nmc1 d1 ng vdd vdd pmos_lvt l=100n nfin=1 m=104           $ bit 1: 2 units
nmc2 d2 ng vdd vdd pmos_lvt l=100n nfin=1 m=208           $ bit 2: 4 units
nmc3 d3 ng vdd vdd pmos_lvt l=100n nfin=1 m=416           $ bit 3: 8 units
nms0 ictl bb0 d0 vdd pmos_lvt l=20n nfin=4 m=4            $ switch, 16 fins a unit, scaled with weight: equal drop on every bit, small beside the base's Vsd
nms1 ictl bb1 d1 vdd pmos_lvt l=20n nfin=4 m=8               $ as nms0
nms2 ictl bb2 d2 vdd pmos_lvt l=20n nfin=4 m=16              $ as nms0
nms3 ictl bb3 d3 vdd pmos_lvt l=20n nfin=4 m=32              $ as nms0
nmi0p bb0 b0 vdd vdd pmos_lvt l=20n nfin=2                $ bit inverters, minimum size
nmi0n bb0 b0 vss vss nmos_lvt l=20n nfin=2                   $ as nmi0p
nmi1p bb1 b1 vdd vdd pmos_lvt l=20n nfin=2                   $ as nmi0p
nmi1n bb1 b1 vss vss nmos_lvt l=20n nfin=2                   $ as nmi0p
nmi2p bb2 b2 vdd vdd pmos_lvt l=20n nfin=2                   $ as nmi0p
nmi2n bb2 b2 vss vss nmos_lvt l=20n nfin=2                   $ as nmi0p
nmi3p bb3 b3 vdd vdd pmos_lvt l=20n nfin=2                   $ as nmi0p
nmi3n bb3 b3 vss vss nmos_lvt l=20n nfin=2                   $ as nmi0p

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
cw_t1n t1n vss {wire_local}
cw_t1p t1p vss {wire_local}
cw_u1 u1 vss {wire_local}
cw_w1p w1p vss {wire_local}
cw_w1n w1n vss {wire_local}
cw_dn1 dn1 vss {wire_local}
cw_t2n t2n vss {wire_local}
cw_t2p t2p vss {wire_local}
cw_u2 u2 vss {wire_local}
cw_w2p w2p vss {wire_local}
cw_w2n w2n vss {wire_local}
cw_dn2 dn2 vss {wire_local}
.ends v2i
