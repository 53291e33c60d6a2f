* cp: single-ended charge pump after "A Low-Jitter and Low-Power CMOS PLL for Clock Multiplication"
* (section B, Charge-Pump): matched UP/DN current sources, a replica branch whose node x an error
* amplifier holds on out, discharge devices on the switch nodes, small feed-through capacitors.
*
* Currents: bias sinks I_ncp (60 uA at code 8, 40-77.5 uA over the trim) out of the diode stack at
* ncp. UP sources are copies of that stack 10/3 as wide: Icp = (10/3) I_ncp = 200 uA at code 8.
* The replica (UP copy -> always-on switches -> x -> always-on switches -> DN copy) carries Icp all
* the time; the amplifier moves the DN gate line ng until x = out, so Idn = Iup at every out.
* Matching (DR-9): each UP source is a stack of 12 series l=20n slvt devices, 960 fins wide, and
* each DN sink a stack of 24 series devices, 480 fins wide: 11,520 fins of gate each. The first cut
* (12 x 240, 2,880 fins) gave sigma about 1.1 % over seeds 1-30 (worst 2.42 %); four times the gate
* area halves each stack's threshold spread under the mismatch rule (20 mV / sqrt(fins) per device).
* Headroom (CL-3): the UP stacks were 24 x 480 (W/L 20) until the review of the calibrated loop; at
* ss 125 C they left saturation along the band (Iup 183 uA at out 0.25 V, 155 uA at 0.40 V, 137 uA
* at 0.45 V). The same gate area as 12 x 960 (W/L 80), with the switches doubled to 96 fins and
* the switches and enables in slvt, reads 201.3, 197.6 and 191.7 uA there (-1.8 % at 0.40 V, -4.8 %
* at 0.45 V; design notes, cp). Shorter stacks (4 or 6 series) were flatter still, but the pump
* bench's operating point failed at ss -40 C.
* Amplifier: two stages. PMOS-input pair (lvt, weak inversion, 1600 fins of gate each) on an NMOS
* slvt stacked mirror, then an NMOS common-source stack against a PMOS source, driving ng directly;
* Miller rz-cc from ng to o1. Loop: x integrates on cx (second integrator); rz gives the zero.
* Loop stability (FC-3): the loop x -> amplifier -> ng -> DN sinks -> x is two integrators (stage 1
* on cc, x on cx) and a zero, 1/((rz - 1/gm2) cc). Its poles above crossover are ng (the two DN
* gate loads, about 1.2 pF, against the stage 2 output, about gm2) and the distributed RC of the
* 24-device DN stacks, both near 150-300 MHz at tt. Crossover is set well under them and the zero well
* under crossover, with room for the loop gain to halve: both pulses low (rest) the main DN sink
* pulls on x too, both high only the replica does, so crossover moves by 2:1 between the states and
* by about 2:1 more over corners and temperature. Run: benches/pump_loop.py (row pump_loop_pm).
* DN floor (FC-8): an eighth of each DN sink (main and replica alike) runs on a fixed gate nf, not
* on ng: a floor of Icp/8 that stays when the UP source runs out of headroom near vdd, so a vctrl
* driven high during acquisition or relock is pulled back. Below that the amplifier sets the other
* seven eighths, so Idn = Iup as before. Above the input pair's common-mode range (out above
* about 0.58-0.6 V) the out-side input device turns off; equal bleed resistors on o1 and o1d then
* hold x where the x-side device still carries o1's bleed, so Idn stays at Iup(x) there (about
* 100 uA at ss -40 C up to out = vdd; where that is under Icp/8, at 125 C, the floor holds) and
* every node is defined (without them the pair's nodes sat between off devices and the pump
* table's sweep stalled above 0.6 V at -40 C).
* Switch nodes ua2, db2: each source is steered to out while its pulse is high and to x (held at
* out) while it is low, so the switch nodes never float (no charge sharing) and the off switches see
* no drain-source voltage (no leakage). At rest both sources flow into x, and the amplifier balances
* x with both currents in: the replica and the main sources together. A static state with one pulse
* high pushes the other source's current into x; the pump bench therefore measures Iup with UP alone
* on and the net Iup - Idn with both on.
* pre = 1 ties out to vmid and opens both switches (via en); pump_en = 0 opens both switches.
.subckt cp up upb dn dnb ncp pre pump_en vmid out vdd vss

* ---- PMOS current sources: diode stack at ncp, UP main, UP replica ----
npd1 pd1 ncp vdd vdd pmos_slvt l=20n nfin=4 m=72           $ diode stack: 288 fins wide x 12 series = 3/10 of an UP source (W/L 24), the UP stack's length; bias sinks I_ncp here
npd2 pd2 ncp pd1 vdd pmos_slvt l=20n nfin=4 m=72           $ as npd1
npd3 pd3 ncp pd2 vdd pmos_slvt l=20n nfin=4 m=72           $ as npd1
npd4 pd4 ncp pd3 vdd pmos_slvt l=20n nfin=4 m=72           $ as npd1
npd5 pd5 ncp pd4 vdd pmos_slvt l=20n nfin=4 m=72           $ as npd1
npd6 pd6 ncp pd5 vdd pmos_slvt l=20n nfin=4 m=72           $ as npd1
npd7 pd7 ncp pd6 vdd pmos_slvt l=20n nfin=4 m=72           $ as npd1
npd8 pd8 ncp pd7 vdd pmos_slvt l=20n nfin=4 m=72           $ as npd1
npd9 pd9 ncp pd8 vdd pmos_slvt l=20n nfin=4 m=72           $ as npd1
npd10 pd10 ncp pd9 vdd pmos_slvt l=20n nfin=4 m=72         $ as npd1
npd11 pd11 ncp pd10 vdd pmos_slvt l=20n nfin=4 m=72        $ as npd1
npd12 ncp ncp pd11 vdd pmos_slvt l=20n nfin=4 m=72        $ as npd1
npu1 pu1 ncp vdd vdd pmos_slvt l=20n nfin=4 m=240          $ UP source: 960 fins x 12 series = 11,520 fins of gate (as the 24 x 480 before: the same threshold spread); W/L 80 for headroom (CL-3): flat within 1.8 % to out 0.40 V at ss 125 C
npu2 pu2 ncp pu1 vdd pmos_slvt l=20n nfin=4 m=240          $ as npu1
npu3 pu3 ncp pu2 vdd pmos_slvt l=20n nfin=4 m=240          $ as npu1
npu4 pu4 ncp pu3 vdd pmos_slvt l=20n nfin=4 m=240          $ as npu1
npu5 pu5 ncp pu4 vdd pmos_slvt l=20n nfin=4 m=240          $ as npu1
npu6 pu6 ncp pu5 vdd pmos_slvt l=20n nfin=4 m=240          $ as npu1
npu7 pu7 ncp pu6 vdd pmos_slvt l=20n nfin=4 m=240          $ as npu1
npu8 pu8 ncp pu7 vdd pmos_slvt l=20n nfin=4 m=240          $ as npu1
npu9 pu9 ncp pu8 vdd pmos_slvt l=20n nfin=4 m=240          $ as npu1
npu10 pu10 ncp pu9 vdd pmos_slvt l=20n nfin=4 m=240        $ as npu1
npu11 pu11 ncp pu10 vdd pmos_slvt l=20n nfin=4 m=240       $ as npu1
npu12 ua ncp pu11 vdd pmos_slvt l=20n nfin=4 m=240       $ as npu1
npr1 pr1 ncp vdd vdd pmos_slvt l=20n nfin=4 m=240          $ UP replica source: identical to the UP source
npr2 pr2 ncp pr1 vdd pmos_slvt l=20n nfin=4 m=240          $ as npr1
npr3 pr3 ncp pr2 vdd pmos_slvt l=20n nfin=4 m=240          $ as npr1
npr4 pr4 ncp pr3 vdd pmos_slvt l=20n nfin=4 m=240          $ as npr1
npr5 pr5 ncp pr4 vdd pmos_slvt l=20n nfin=4 m=240          $ as npr1
npr6 pr6 ncp pr5 vdd pmos_slvt l=20n nfin=4 m=240          $ as npr1
npr7 pr7 ncp pr6 vdd pmos_slvt l=20n nfin=4 m=240          $ as npr1
npr8 pr8 ncp pr7 vdd pmos_slvt l=20n nfin=4 m=240          $ as npr1
npr9 pr9 ncp pr8 vdd pmos_slvt l=20n nfin=4 m=240          $ as npr1
npr10 pr10 ncp pr9 vdd pmos_slvt l=20n nfin=4 m=240        $ as npr1
npr11 pr11 ncp pr10 vdd pmos_slvt l=20n nfin=4 m=240       $ as npr1
npr12 ra ncp pr11 vdd pmos_slvt l=20n nfin=4 m=240       $ as npr1
* ---- NMOS current sinks: DN main, DN replica; gate line ng from the amplifier; 1/8 of each on nf ----
ndn1 dn1 ng vss vss nmos_slvt l=20n nfin=4 m=105           $ DN sink, amplifier part: 420 fins x 24 series; with its floor part (ndf) 480 fins = 11,520 fins of gate a sink, W/L as the first cut
ndn2 dn2 ng dn1 vss nmos_slvt l=20n nfin=4 m=105           $ as ndn1
ndn3 dn3 ng dn2 vss nmos_slvt l=20n nfin=4 m=105           $ as ndn1
ndn4 dn4 ng dn3 vss nmos_slvt l=20n nfin=4 m=105           $ as ndn1
ndn5 dn5 ng dn4 vss nmos_slvt l=20n nfin=4 m=105           $ as ndn1
ndn6 dn6 ng dn5 vss nmos_slvt l=20n nfin=4 m=105           $ as ndn1
ndn7 dn7 ng dn6 vss nmos_slvt l=20n nfin=4 m=105           $ as ndn1
ndn8 dn8 ng dn7 vss nmos_slvt l=20n nfin=4 m=105           $ as ndn1
ndn9 dn9 ng dn8 vss nmos_slvt l=20n nfin=4 m=105           $ as ndn1
ndn10 dn10 ng dn9 vss nmos_slvt l=20n nfin=4 m=105         $ as ndn1
ndn11 dn11 ng dn10 vss nmos_slvt l=20n nfin=4 m=105        $ as ndn1
ndn12 dn12 ng dn11 vss nmos_slvt l=20n nfin=4 m=105        $ as ndn1
ndn13 dn13 ng dn12 vss nmos_slvt l=20n nfin=4 m=105        $ as ndn1
ndn14 dn14 ng dn13 vss nmos_slvt l=20n nfin=4 m=105        $ as ndn1
ndn15 dn15 ng dn14 vss nmos_slvt l=20n nfin=4 m=105        $ as ndn1
ndn16 dn16 ng dn15 vss nmos_slvt l=20n nfin=4 m=105        $ as ndn1
ndn17 dn17 ng dn16 vss nmos_slvt l=20n nfin=4 m=105        $ as ndn1
ndn18 dn18 ng dn17 vss nmos_slvt l=20n nfin=4 m=105        $ as ndn1
ndn19 dn19 ng dn18 vss nmos_slvt l=20n nfin=4 m=105        $ as ndn1
ndn20 dn20 ng dn19 vss nmos_slvt l=20n nfin=4 m=105        $ as ndn1
ndn21 dn21 ng dn20 vss nmos_slvt l=20n nfin=4 m=105        $ as ndn1
ndn22 dn22 ng dn21 vss nmos_slvt l=20n nfin=4 m=105        $ as ndn1
ndn23 dn23 ng dn22 vss nmos_slvt l=20n nfin=4 m=105        $ as ndn1
ndn24 db ng dn23 vss nmos_slvt l=20n nfin=4 m=105          $ as ndn1
ndr1 dr1 ng vss vss nmos_slvt l=20n nfin=4 m=105           $ DN replica sink, amplifier part: identical to ndn
ndr2 dr2 ng dr1 vss nmos_slvt l=20n nfin=4 m=105           $ as ndr1
ndr3 dr3 ng dr2 vss nmos_slvt l=20n nfin=4 m=105           $ as ndr1
ndr4 dr4 ng dr3 vss nmos_slvt l=20n nfin=4 m=105           $ as ndr1
ndr5 dr5 ng dr4 vss nmos_slvt l=20n nfin=4 m=105           $ as ndr1
ndr6 dr6 ng dr5 vss nmos_slvt l=20n nfin=4 m=105           $ as ndr1
ndr7 dr7 ng dr6 vss nmos_slvt l=20n nfin=4 m=105           $ as ndr1
ndr8 dr8 ng dr7 vss nmos_slvt l=20n nfin=4 m=105           $ as ndr1
ndr9 dr9 ng dr8 vss nmos_slvt l=20n nfin=4 m=105           $ as ndr1
ndr10 dr10 ng dr9 vss nmos_slvt l=20n nfin=4 m=105         $ as ndr1
ndr11 dr11 ng dr10 vss nmos_slvt l=20n nfin=4 m=105        $ as ndr1
ndr12 dr12 ng dr11 vss nmos_slvt l=20n nfin=4 m=105        $ as ndr1
ndr13 dr13 ng dr12 vss nmos_slvt l=20n nfin=4 m=105        $ as ndr1
ndr14 dr14 ng dr13 vss nmos_slvt l=20n nfin=4 m=105        $ as ndr1
ndr15 dr15 ng dr14 vss nmos_slvt l=20n nfin=4 m=105        $ as ndr1
ndr16 dr16 ng dr15 vss nmos_slvt l=20n nfin=4 m=105        $ as ndr1
ndr17 dr17 ng dr16 vss nmos_slvt l=20n nfin=4 m=105        $ as ndr1
ndr18 dr18 ng dr17 vss nmos_slvt l=20n nfin=4 m=105        $ as ndr1
ndr19 dr19 ng dr18 vss nmos_slvt l=20n nfin=4 m=105        $ as ndr1
ndr20 dr20 ng dr19 vss nmos_slvt l=20n nfin=4 m=105        $ as ndr1
ndr21 dr21 ng dr20 vss nmos_slvt l=20n nfin=4 m=105        $ as ndr1
ndr22 dr22 ng dr21 vss nmos_slvt l=20n nfin=4 m=105        $ as ndr1
ndr23 dr23 ng dr22 vss nmos_slvt l=20n nfin=4 m=105        $ as ndr1
ndr24 rb ng dr23 vss nmos_slvt l=20n nfin=4 m=105          $ as ndr1

* ---- DN floor (FC-8): the fixed eighth of each DN sink, and its gate line nf ----
ndf1 df1 nf vss vss nmos_slvt l=20n nfin=4 m=15            $ DN floor part: 60 fins x 24 series at the DN density (0.42 uA a fin), Icp/8 = 25 uA; in parallel with ndn from db
ndf2 df2 nf df1 vss nmos_slvt l=20n nfin=4 m=15            $ as ndf1
ndf3 df3 nf df2 vss nmos_slvt l=20n nfin=4 m=15            $ as ndf1
ndf4 df4 nf df3 vss nmos_slvt l=20n nfin=4 m=15            $ as ndf1
ndf5 df5 nf df4 vss nmos_slvt l=20n nfin=4 m=15            $ as ndf1
ndf6 df6 nf df5 vss nmos_slvt l=20n nfin=4 m=15            $ as ndf1
ndf7 df7 nf df6 vss nmos_slvt l=20n nfin=4 m=15            $ as ndf1
ndf8 df8 nf df7 vss nmos_slvt l=20n nfin=4 m=15            $ as ndf1
ndf9 df9 nf df8 vss nmos_slvt l=20n nfin=4 m=15            $ as ndf1
ndf10 df10 nf df9 vss nmos_slvt l=20n nfin=4 m=15          $ as ndf1
ndf11 df11 nf df10 vss nmos_slvt l=20n nfin=4 m=15         $ as ndf1
ndf12 df12 nf df11 vss nmos_slvt l=20n nfin=4 m=15         $ as ndf1
ndf13 df13 nf df12 vss nmos_slvt l=20n nfin=4 m=15         $ as ndf1
ndf14 df14 nf df13 vss nmos_slvt l=20n nfin=4 m=15         $ as ndf1
ndf15 df15 nf df14 vss nmos_slvt l=20n nfin=4 m=15         $ as ndf1
ndf16 df16 nf df15 vss nmos_slvt l=20n nfin=4 m=15         $ as ndf1
ndf17 df17 nf df16 vss nmos_slvt l=20n nfin=4 m=15         $ as ndf1
ndf18 df18 nf df17 vss nmos_slvt l=20n nfin=4 m=15         $ as ndf1
ndf19 df19 nf df18 vss nmos_slvt l=20n nfin=4 m=15         $ as ndf1
ndf20 df20 nf df19 vss nmos_slvt l=20n nfin=4 m=15         $ as ndf1
ndf21 df21 nf df20 vss nmos_slvt l=20n nfin=4 m=15         $ as ndf1
ndf22 df22 nf df21 vss nmos_slvt l=20n nfin=4 m=15         $ as ndf1
ndf23 df23 nf df22 vss nmos_slvt l=20n nfin=4 m=15         $ as ndf1
ndf24 db nf df23 vss nmos_slvt l=20n nfin=4 m=15           $ as ndf1
ndq1 dq1 nf vss vss nmos_slvt l=20n nfin=4 m=15            $ DN replica floor part: identical to ndf, so main and replica keep the same split
ndq2 dq2 nf dq1 vss nmos_slvt l=20n nfin=4 m=15            $ as ndq1
ndq3 dq3 nf dq2 vss nmos_slvt l=20n nfin=4 m=15            $ as ndq1
ndq4 dq4 nf dq3 vss nmos_slvt l=20n nfin=4 m=15            $ as ndq1
ndq5 dq5 nf dq4 vss nmos_slvt l=20n nfin=4 m=15            $ as ndq1
ndq6 dq6 nf dq5 vss nmos_slvt l=20n nfin=4 m=15            $ as ndq1
ndq7 dq7 nf dq6 vss nmos_slvt l=20n nfin=4 m=15            $ as ndq1
ndq8 dq8 nf dq7 vss nmos_slvt l=20n nfin=4 m=15            $ as ndq1
ndq9 dq9 nf dq8 vss nmos_slvt l=20n nfin=4 m=15            $ as ndq1
ndq10 dq10 nf dq9 vss nmos_slvt l=20n nfin=4 m=15          $ as ndq1
ndq11 dq11 nf dq10 vss nmos_slvt l=20n nfin=4 m=15         $ as ndq1
ndq12 dq12 nf dq11 vss nmos_slvt l=20n nfin=4 m=15         $ as ndq1
ndq13 dq13 nf dq12 vss nmos_slvt l=20n nfin=4 m=15         $ as ndq1
ndq14 dq14 nf dq13 vss nmos_slvt l=20n nfin=4 m=15         $ as ndq1
ndq15 dq15 nf dq14 vss nmos_slvt l=20n nfin=4 m=15         $ as ndq1
ndq16 dq16 nf dq15 vss nmos_slvt l=20n nfin=4 m=15         $ as ndq1
ndq17 dq17 nf dq16 vss nmos_slvt l=20n nfin=4 m=15         $ as ndq1
ndq18 dq18 nf dq17 vss nmos_slvt l=20n nfin=4 m=15         $ as ndq1
ndq19 dq19 nf dq18 vss nmos_slvt l=20n nfin=4 m=15         $ as ndq1
ndq20 dq20 nf dq19 vss nmos_slvt l=20n nfin=4 m=15         $ as ndq1
ndq21 dq21 nf dq20 vss nmos_slvt l=20n nfin=4 m=15         $ as ndq1
ndq22 dq22 nf dq21 vss nmos_slvt l=20n nfin=4 m=15         $ as ndq1
ndq23 dq23 nf dq22 vss nmos_slvt l=20n nfin=4 m=15         $ as ndq1
ndq24 rb nf dq23 vss nmos_slvt l=20n nfin=4 m=15           $ as ndq1
nfp1 fp1 ncp vdd vdd pmos_slvt l=20n nfin=4 m=4            $ floor reference: 16 fins x 4 series from ncp, the UP density (W/L 4 a 10 uA): 10 uA
nfp2 fp2 ncp fp1 vdd pmos_slvt l=20n nfin=4 m=4            $ as nfp1
nfp3 fp3 ncp fp2 vdd pmos_slvt l=20n nfin=4 m=4            $ as nfp1
nfp4 nf ncp fp3 vdd pmos_slvt l=20n nfin=4 m=4             $ as nfp1
nfd1 fd1 nf vss vss nmos_slvt l=20n nfin=4 m=6             $ floor diode: 24 fins x 24 series at the DN density, so ndf and ndq carry 60/24 x 10 uA = Icp/8
nfd2 fd2 nf fd1 vss nmos_slvt l=20n nfin=4 m=6             $ as nfd1
nfd3 fd3 nf fd2 vss nmos_slvt l=20n nfin=4 m=6             $ as nfd1
nfd4 fd4 nf fd3 vss nmos_slvt l=20n nfin=4 m=6             $ as nfd1
nfd5 fd5 nf fd4 vss nmos_slvt l=20n nfin=4 m=6             $ as nfd1
nfd6 fd6 nf fd5 vss nmos_slvt l=20n nfin=4 m=6             $ as nfd1
nfd7 fd7 nf fd6 vss nmos_slvt l=20n nfin=4 m=6             $ as nfd1
nfd8 fd8 nf fd7 vss nmos_slvt l=20n nfin=4 m=6             $ as nfd1
nfd9 fd9 nf fd8 vss nmos_slvt l=20n nfin=4 m=6             $ as nfd1
nfd10 fd10 nf fd9 vss nmos_slvt l=20n nfin=4 m=6           $ as nfd1
nfd11 fd11 nf fd10 vss nmos_slvt l=20n nfin=4 m=6          $ as nfd1
nfd12 fd12 nf fd11 vss nmos_slvt l=20n nfin=4 m=6          $ as nfd1
nfd13 fd13 nf fd12 vss nmos_slvt l=20n nfin=4 m=6          $ as nfd1
nfd14 fd14 nf fd13 vss nmos_slvt l=20n nfin=4 m=6          $ as nfd1
nfd15 fd15 nf fd14 vss nmos_slvt l=20n nfin=4 m=6          $ as nfd1
nfd16 fd16 nf fd15 vss nmos_slvt l=20n nfin=4 m=6          $ as nfd1
nfd17 fd17 nf fd16 vss nmos_slvt l=20n nfin=4 m=6          $ as nfd1
nfd18 fd18 nf fd17 vss nmos_slvt l=20n nfin=4 m=6          $ as nfd1
nfd19 fd19 nf fd18 vss nmos_slvt l=20n nfin=4 m=6          $ as nfd1
nfd20 fd20 nf fd19 vss nmos_slvt l=20n nfin=4 m=6          $ as nfd1
nfd21 fd21 nf fd20 vss nmos_slvt l=20n nfin=4 m=6          $ as nfd1
nfd22 fd22 nf fd21 vss nmos_slvt l=20n nfin=4 m=6          $ as nfd1
nfd23 fd23 nf fd22 vss nmos_slvt l=20n nfin=4 m=6          $ as nfd1
nfd24 nf nf fd23 vss nmos_slvt l=20n nfin=4 m=6            $ as nfd1

* ---- enable and switch devices: main path and its always-on replica ----
nue ua2 enb ua vdd pmos_slvt l=20n nfin=4 m=48     $ UP enable, static gate: 192 fins slvt (was 96 lvt), half the drop, for the UP source's headroom (CL-3)
nus out upb ua2 vdd pmos_slvt l=20n nfin=4 m=24    $ UP switch: 96 fins slvt (was 48 lvt) for headroom (CL-3); off, its gate sits past its source and the steering holds its Vds to one switch drop, so slvt leaks little while x follows out (to about 0.58 V); above that the off switch leaks about 1 uA at 125 C
nde db2 en db vss nmos_slvt l=20n nfin=4 m=48      $ DN enable, static gate, as nue (192 fins slvt)
nds out dn db2 vss nmos_slvt l=20n nfin=4 m=24     $ DN switch, as nus (96 fins slvt)
nrue ra2 vss ra vdd pmos_slvt l=20n nfin=4 m=48    $ replica of nue, always on
nrus x vss ra2 vdd pmos_slvt l=20n nfin=4 m=24     $ replica of nus, always on
nrde rb2 vdd rb vss nmos_slvt l=20n nfin=4 m=48    $ replica of nde, always on
nrds x vdd rb2 vss nmos_slvt l=20n nfin=4 m=24     $ replica of nds, always on

* ---- discharge (steering) devices: each source is always on, steered to out or to x ----
* While a pulse is low its source's current flows into x, which the amplifier holds at out, through
* a device the size of the output switch and driven by the complementary pulse: the switch node sits
* at the same voltage whichever way its current goes, so nothing is left on it to share with out when
* the pulse begins. (A link between the two switch nodes, open whenever either pulse was high, left
* the idle branch's node floating during a one-sided pulse: its source discharged it and out paid the
* charge back, so UP and DN charge nearly cancelled; see the design notes.)
nusd ua2 up x vdd pmos_slvt l=20n nfin=4 m=24       $ UP dump: the complement of nus (gate up, on while up = 0), same 96 fins, same drop
ndsd db2 dnb x vss nmos_slvt l=20n nfin=4 m=24      $ DN dump: the complement of nds (gate dnb, on while dn = 0), same 96 fins
ca ua2 vdd {2f*cap_scale}                          $ absorbs the upb edge coupled through nus
cb db2 vss {2f*cap_scale}                          $ absorbs the dn edge coupled through nds

* ---- precharge: pre = 1 ties out to vmid ----
nprn out pre vmid vss nmos_lvt l=20n nfin=4 m=2   $ about 1 kOhm at mid-rail, small beside the C1 charge time
nprp out preb vmid vdd pmos_lvt l=20n nfin=4 m=2  $ complement

* ---- static control logic (minimum devices) ----
npe_p peb pump_en vdd vdd pmos_lvt l=20n nfin=2   $ peb = not pump_en
npe_n peb pump_en vss vss nmos_lvt l=20n nfin=2              $ as npe_p
nen_pa en1 peb vdd vdd pmos_lvt l=20n nfin=2      $ en = nor(peb, pre): pump on and not precharging
nen_pb en pre en1 vdd pmos_lvt l=20n nfin=2                  $ as nen_pa
nen_na en peb vss vss nmos_lvt l=20n nfin=2                  $ as nen_pa
nen_nb en pre vss vss nmos_lvt l=20n nfin=2                  $ as nen_pa
nenb_p enb en vdd vdd pmos_lvt l=20n nfin=2       $ enb = not en
nenb_n enb en vss vss nmos_lvt l=20n nfin=2                  $ as nenb_p
npb_p preb pre vdd vdd pmos_lvt l=20n nfin=2      $ preb = not pre
npb_n preb pre vss vss nmos_lvt l=20n nfin=2                 $ as npb_p

* ---- error amplifier: two stages, x against out, output ng ----
* Stage 1: PMOS pair, NMOS stacked mirror; the mirror diode sits on the out side, the output o1 on
* the x side. Stage 2: NMOS common source on o1 (16x the mirror side's W/L) against a PMOS
* source from ncp, driving ng directly. The second stage's gain keeps o1 within a few mV of o1d over
* the whole out range, so stage 1 stays saturated and the offset small (the one-stage amplifier with
* a follower ran short at 125 C, see the design notes). x up -> o1 down -> ng up -> more DN replica.
* Sources copy the UP density from ncp: 4 series devices, 16 fins wide per 10 uA.
* FC-3 sizes: stage 1 at 5 uA (half the first cut) halves gm1 and so the crossover; stage 2 at
* 40 uA (twice) doubles gm2 and so the ng pole; cc puts the zero under the crossovers.
* Simulated (benches/pump_loop.py): 8 deg at rest at tt before; 62-130 deg after over every
* corner, temperature, state and out (the design notes); with the 12 x 960 UP stacks and 96-fin
* switches 59.4-127 deg (least: ff 125 C, both pulses high, out 0.35 V).
* Offset (DR-9): near out = 0.5 V at ss 125 C the UP source is close to its headroom and each mV
* of x - out moves Iup - Idn by about 0.45 % (seeds 1-30 applied one device group at a time,
* design runs): the first mirror (100 fins x 8 series) gave 1.0 mV rms of offset, the pair 0.76.
nat1 at1 ncp vdd vdd pmos_slvt l=20n nfin=2 m=4   $ tail source: 8 fins x 4 series (the UP density), 5 uA: gm1 sets crossover (about gm1 (rz - 1/gm2) gm_dn / cx)
nat2 at2 ncp at1 vdd pmos_slvt l=20n nfin=2 m=4              $ as nat1
nat3 at3 ncp at2 vdd pmos_slvt l=20n nfin=2 m=4              $ as nat1
nat4 tl ncp at3 vdd pmos_slvt l=20n nfin=2 m=4               $ as nat1
na1a s1 x tl vdd pmos_lvt l=20n nfin=4 m=200     $ input (x): 800 fins x 2 series = 1600 fins of gate, weak inversion (offset sigma about 0.7 mV); lvt keeps the tail node high enough at low out
na1b o1 x s1 vdd pmos_lvt l=20n nfin=4 m=200                 $ as na1a
na2a s2 out tl vdd pmos_lvt l=20n nfin=4 m=200   $ input (out): as na1a
na2b o1d out s2 vdd pmos_lvt l=20n nfin=4 m=200              $ as na2a
nml1 ml1 o1d vss vss nmos_slvt l=20n nfin=2 m=75   $ mirror load diode (out side): 150 fins x 12 series, 1,800 fins of gate against 800 for 100 x 8: offset 0.54 mV rms (seeds 1-30, ss), was 1.0; W/L 12.5 as before at 2.5 uA, so o1d (about 0.11 V at ss 125 C) and stage 2's 16x ratio stay; slvt keeps o1d low under the pair's drains
nml2 ml2 o1d ml1 vss nmos_slvt l=20n nfin=2 m=75              $ as nml1
nml3 ml3 o1d ml2 vss nmos_slvt l=20n nfin=2 m=75              $ as nml1
nml4 ml4 o1d ml3 vss nmos_slvt l=20n nfin=2 m=75              $ as nml1
nml5 ml5 o1d ml4 vss nmos_slvt l=20n nfin=2 m=75              $ as nml1
nml6 ml6 o1d ml5 vss nmos_slvt l=20n nfin=2 m=75              $ as nml1
nml7 ml7 o1d ml6 vss nmos_slvt l=20n nfin=2 m=75              $ as nml1
nml8 ml8 o1d ml7 vss nmos_slvt l=20n nfin=2 m=75              $ as nml1
nml9 ml9 o1d ml8 vss nmos_slvt l=20n nfin=2 m=75              $ as nml1
nml10 ml10 o1d ml9 vss nmos_slvt l=20n nfin=2 m=75            $ as nml1
nml11 ml11 o1d ml10 vss nmos_slvt l=20n nfin=2 m=75           $ as nml1
nml12 o1d o1d ml11 vss nmos_slvt l=20n nfin=2 m=75            $ as nml1
nmo1 mo1 o1d vss vss nmos_slvt l=20n nfin=2 m=75   $ mirror load output (x side, o1): identical to the diode
nmo2 mo2 o1d mo1 vss nmos_slvt l=20n nfin=2 m=75              $ as nmo1
nmo3 mo3 o1d mo2 vss nmos_slvt l=20n nfin=2 m=75              $ as nmo1
nmo4 mo4 o1d mo3 vss nmos_slvt l=20n nfin=2 m=75              $ as nmo1
nmo5 mo5 o1d mo4 vss nmos_slvt l=20n nfin=2 m=75              $ as nmo1
nmo6 mo6 o1d mo5 vss nmos_slvt l=20n nfin=2 m=75              $ as nmo1
nmo7 mo7 o1d mo6 vss nmos_slvt l=20n nfin=2 m=75              $ as nmo1
nmo8 mo8 o1d mo7 vss nmos_slvt l=20n nfin=2 m=75              $ as nmo1
nmo9 mo9 o1d mo8 vss nmos_slvt l=20n nfin=2 m=75              $ as nmo1
nmo10 mo10 o1d mo9 vss nmos_slvt l=20n nfin=2 m=75            $ as nmo1
nmo11 mo11 o1d mo10 vss nmos_slvt l=20n nfin=2 m=75           $ as nmo1
nmo12 o1 o1d mo11 vss nmos_slvt l=20n nfin=2 m=75             $ as nmo1
ncs1 cs1 o1 vss vss nmos_slvt l=20n nfin=4 m=200  $ stage 2 common source: 800 fins x 4 series, 16x the mirror's width over length: 40 uA at o1 = o1d
ncs2 cs2 o1 cs1 vss nmos_slvt l=20n nfin=4 m=200             $ as ncs1
ncs3 cs3 o1 cs2 vss nmos_slvt l=20n nfin=4 m=200             $ as ncs1
ncs4 ng o1 cs3 vss nmos_slvt l=20n nfin=4 m=200              $ as ncs1
nfs1 fs1 ncp vdd vdd pmos_slvt l=20n nfin=4 m=16   $ stage 2 source: 64 fins x 4 series (the UP density), 40 uA: gm2 (about 1.2 mS, computed) against about 1.2 pF of DN gates on ng puts that pole near 150 MHz at tt (computed)
nfs2 fs2 ncp fs1 vdd pmos_slvt l=20n nfin=4 m=16              $ as nfs1
nfs3 fs3 ncp fs2 vdd pmos_slvt l=20n nfin=4 m=16              $ as nfs1
nfs4 ng ncp fs3 vdd pmos_slvt l=20n nfin=4 m=16               $ as nfs1
rb1 o1 vss {1meg*res_scale}                       $ bleed: 0.1-0.2 uA (4-8 % of a side's 2.5 uA; 3 MOhm stalled the sweep at ff -40 C); defines x when out is above the pair's range (FC-8)
rb2 o1d vss {1meg*res_scale}                      $ the same bleed on the diode side: with o1 = o1d the two cancel, so no offset
rz o1 oz {4k*res_scale}                           $ Miller zero resistor: 4k against 1/gm2 of about 0.9k (0.7-1.1k over temperature, computed): a left-half-plane zero; sets crossover with gm1, cx
cc oz ng {20p*cap_scale}                          $ Miller capacitor: stage 1 integrates (gm1/cc); with rz - 1/gm2 the zero near 2.5 MHz at tt (computed), under the crossover of the least-margin case (7.3 MHz: high state, out 0.35 V, ff 125 C, simulated); 12 pF left 51 deg there
cx x vss {8p*cap_scale}                           $ replica node: the second integrator (DN gm into cx); 8 pF holds crossover to 35 MHz at rest at ff -40 C (simulated), under the ng pole by 4x
cng ng vss {0.2p*cap_scale}                        $ holds the DN gate line against pulse kicks

* ---- wire loads on every internal net ----
cw_pd1 pd1 vss {wire_local*wire_pump}
cw_pd2 pd2 vss {wire_local*wire_pump}
cw_pd3 pd3 vss {wire_local*wire_pump}
cw_pd4 pd4 vss {wire_local*wire_pump}
cw_pd5 pd5 vss {wire_local*wire_pump}
cw_pd6 pd6 vss {wire_local*wire_pump}
cw_pd7 pd7 vss {wire_local*wire_pump}
cw_pd8 pd8 vss {wire_local*wire_pump}
cw_pd9 pd9 vss {wire_local*wire_pump}
cw_pd10 pd10 vss {wire_local*wire_pump}
cw_pd11 pd11 vss {wire_local*wire_pump}
cw_pu1 pu1 vss {wire_local*wire_pump}
cw_pu2 pu2 vss {wire_local*wire_pump}
cw_pu3 pu3 vss {wire_local*wire_pump}
cw_pu4 pu4 vss {wire_local*wire_pump}
cw_pu5 pu5 vss {wire_local*wire_pump}
cw_pu6 pu6 vss {wire_local*wire_pump}
cw_pu7 pu7 vss {wire_local*wire_pump}
cw_pu8 pu8 vss {wire_local*wire_pump}
cw_pu9 pu9 vss {wire_local*wire_pump}
cw_pu10 pu10 vss {wire_local*wire_pump}
cw_pu11 pu11 vss {wire_local*wire_pump}
cw_pr1 pr1 vss {wire_local*wire_pump}
cw_pr2 pr2 vss {wire_local*wire_pump}
cw_pr3 pr3 vss {wire_local*wire_pump}
cw_pr4 pr4 vss {wire_local*wire_pump}
cw_pr5 pr5 vss {wire_local*wire_pump}
cw_pr6 pr6 vss {wire_local*wire_pump}
cw_pr7 pr7 vss {wire_local*wire_pump}
cw_pr8 pr8 vss {wire_local*wire_pump}
cw_pr9 pr9 vss {wire_local*wire_pump}
cw_pr10 pr10 vss {wire_local*wire_pump}
cw_pr11 pr11 vss {wire_local*wire_pump}
cw_dn1 dn1 vss {wire_local*wire_pump}
cw_dn2 dn2 vss {wire_local*wire_pump}
cw_dn3 dn3 vss {wire_local*wire_pump}
cw_dn4 dn4 vss {wire_local*wire_pump}
cw_dn5 dn5 vss {wire_local*wire_pump}
cw_dn6 dn6 vss {wire_local*wire_pump}
cw_dn7 dn7 vss {wire_local*wire_pump}
cw_dn8 dn8 vss {wire_local*wire_pump}
cw_dn9 dn9 vss {wire_local*wire_pump}
cw_dn10 dn10 vss {wire_local*wire_pump}
cw_dn11 dn11 vss {wire_local*wire_pump}
cw_dn12 dn12 vss {wire_local*wire_pump}
cw_dn13 dn13 vss {wire_local*wire_pump}
cw_dn14 dn14 vss {wire_local*wire_pump}
cw_dn15 dn15 vss {wire_local*wire_pump}
cw_dn16 dn16 vss {wire_local*wire_pump}
cw_dn17 dn17 vss {wire_local*wire_pump}
cw_dn18 dn18 vss {wire_local*wire_pump}
cw_dn19 dn19 vss {wire_local*wire_pump}
cw_dn20 dn20 vss {wire_local*wire_pump}
cw_dn21 dn21 vss {wire_local*wire_pump}
cw_dn22 dn22 vss {wire_local*wire_pump}
cw_dn23 dn23 vss {wire_local*wire_pump}
cw_dr1 dr1 vss {wire_local*wire_pump}
cw_dr2 dr2 vss {wire_local*wire_pump}
cw_dr3 dr3 vss {wire_local*wire_pump}
cw_dr4 dr4 vss {wire_local*wire_pump}
cw_dr5 dr5 vss {wire_local*wire_pump}
cw_dr6 dr6 vss {wire_local*wire_pump}
cw_dr7 dr7 vss {wire_local*wire_pump}
cw_dr8 dr8 vss {wire_local*wire_pump}
cw_dr9 dr9 vss {wire_local*wire_pump}
cw_dr10 dr10 vss {wire_local*wire_pump}
cw_dr11 dr11 vss {wire_local*wire_pump}
cw_dr12 dr12 vss {wire_local*wire_pump}
cw_dr13 dr13 vss {wire_local*wire_pump}
cw_dr14 dr14 vss {wire_local*wire_pump}
cw_dr15 dr15 vss {wire_local*wire_pump}
cw_dr16 dr16 vss {wire_local*wire_pump}
cw_dr17 dr17 vss {wire_local*wire_pump}
cw_dr18 dr18 vss {wire_local*wire_pump}
cw_dr19 dr19 vss {wire_local*wire_pump}
cw_dr20 dr20 vss {wire_local*wire_pump}
cw_dr21 dr21 vss {wire_local*wire_pump}
cw_dr22 dr22 vss {wire_local*wire_pump}
cw_dr23 dr23 vss {wire_local*wire_pump}
cw_at1 at1 vss {wire_local*wire_pump}
cw_at2 at2 vss {wire_local*wire_pump}
cw_at3 at3 vss {wire_local*wire_pump}
cw_ml1 ml1 vss {wire_local*wire_pump}
cw_ml2 ml2 vss {wire_local*wire_pump}
cw_ml3 ml3 vss {wire_local*wire_pump}
cw_ml4 ml4 vss {wire_local*wire_pump}
cw_ml5 ml5 vss {wire_local*wire_pump}
cw_ml6 ml6 vss {wire_local*wire_pump}
cw_ml7 ml7 vss {wire_local*wire_pump}
cw_ml8 ml8 vss {wire_local*wire_pump}
cw_ml9 ml9 vss {wire_local*wire_pump}
cw_ml10 ml10 vss {wire_local*wire_pump}
cw_ml11 ml11 vss {wire_local*wire_pump}
cw_mo1 mo1 vss {wire_local*wire_pump}
cw_mo2 mo2 vss {wire_local*wire_pump}
cw_mo3 mo3 vss {wire_local*wire_pump}
cw_mo4 mo4 vss {wire_local*wire_pump}
cw_mo5 mo5 vss {wire_local*wire_pump}
cw_mo6 mo6 vss {wire_local*wire_pump}
cw_mo7 mo7 vss {wire_local*wire_pump}
cw_mo8 mo8 vss {wire_local*wire_pump}
cw_mo9 mo9 vss {wire_local*wire_pump}
cw_mo10 mo10 vss {wire_local*wire_pump}
cw_mo11 mo11 vss {wire_local*wire_pump}
cw_fs1 fs1 vss {wire_local*wire_pump}
cw_fs2 fs2 vss {wire_local*wire_pump}
cw_fs3 fs3 vss {wire_local*wire_pump}
cw_cs1 cs1 vss {wire_local*wire_pump}
cw_cs2 cs2 vss {wire_local*wire_pump}
cw_cs3 cs3 vss {wire_local*wire_pump}
cw_ua2 ua2 vss {wire_local*wire_pump}
cw_db2 db2 vss {wire_local*wire_pump}
cw_ra ra vss {wire_local*wire_pump}
cw_ra2 ra2 vss {wire_local*wire_pump}
cw_rb rb vss {wire_local*wire_pump}
cw_rb2 rb2 vss {wire_local*wire_pump}
cw_ua ua vss {wire_local*wire_pump}
cw_db db vss {wire_local*wire_pump}
cw_x x vss {wire_local*wire_pump}
cw_ng ng vss {wire_local*wire_pump}
cw_en en vss {wire_local*wire_pump}
cw_en1 en1 vss {wire_local*wire_pump}
cw_enb enb vss {wire_local*wire_pump}
cw_peb peb vss {wire_local*wire_pump}
cw_preb preb vss {wire_local*wire_pump}
cw_o1 o1 vss {wire_local*wire_pump}
cw_o1d o1d vss {wire_local*wire_pump}
cw_s1 s1 vss {wire_local*wire_pump}
cw_s2 s2 vss {wire_local*wire_pump}
cw_tl tl vss {wire_local*wire_pump}
cw_oz oz vss {wire_local*wire_pump}
cw_df1 df1 vss {wire_local*wire_pump}
cw_df2 df2 vss {wire_local*wire_pump}
cw_df3 df3 vss {wire_local*wire_pump}
cw_df4 df4 vss {wire_local*wire_pump}
cw_df5 df5 vss {wire_local*wire_pump}
cw_df6 df6 vss {wire_local*wire_pump}
cw_df7 df7 vss {wire_local*wire_pump}
cw_df8 df8 vss {wire_local*wire_pump}
cw_df9 df9 vss {wire_local*wire_pump}
cw_df10 df10 vss {wire_local*wire_pump}
cw_df11 df11 vss {wire_local*wire_pump}
cw_df12 df12 vss {wire_local*wire_pump}
cw_df13 df13 vss {wire_local*wire_pump}
cw_df14 df14 vss {wire_local*wire_pump}
cw_df15 df15 vss {wire_local*wire_pump}
cw_df16 df16 vss {wire_local*wire_pump}
cw_df17 df17 vss {wire_local*wire_pump}
cw_df18 df18 vss {wire_local*wire_pump}
cw_df19 df19 vss {wire_local*wire_pump}
cw_df20 df20 vss {wire_local*wire_pump}
cw_df21 df21 vss {wire_local*wire_pump}
cw_df22 df22 vss {wire_local*wire_pump}
cw_df23 df23 vss {wire_local*wire_pump}
cw_dq1 dq1 vss {wire_local*wire_pump}
cw_dq2 dq2 vss {wire_local*wire_pump}
cw_dq3 dq3 vss {wire_local*wire_pump}
cw_dq4 dq4 vss {wire_local*wire_pump}
cw_dq5 dq5 vss {wire_local*wire_pump}
cw_dq6 dq6 vss {wire_local*wire_pump}
cw_dq7 dq7 vss {wire_local*wire_pump}
cw_dq8 dq8 vss {wire_local*wire_pump}
cw_dq9 dq9 vss {wire_local*wire_pump}
cw_dq10 dq10 vss {wire_local*wire_pump}
cw_dq11 dq11 vss {wire_local*wire_pump}
cw_dq12 dq12 vss {wire_local*wire_pump}
cw_dq13 dq13 vss {wire_local*wire_pump}
cw_dq14 dq14 vss {wire_local*wire_pump}
cw_dq15 dq15 vss {wire_local*wire_pump}
cw_dq16 dq16 vss {wire_local*wire_pump}
cw_dq17 dq17 vss {wire_local*wire_pump}
cw_dq18 dq18 vss {wire_local*wire_pump}
cw_dq19 dq19 vss {wire_local*wire_pump}
cw_dq20 dq20 vss {wire_local*wire_pump}
cw_dq21 dq21 vss {wire_local*wire_pump}
cw_dq22 dq22 vss {wire_local*wire_pump}
cw_dq23 dq23 vss {wire_local*wire_pump}
cw_fp1 fp1 vss {wire_local*wire_pump}
cw_fp2 fp2 vss {wire_local*wire_pump}
cw_fp3 fp3 vss {wire_local*wire_pump}
cw_fd1 fd1 vss {wire_local*wire_pump}
cw_fd2 fd2 vss {wire_local*wire_pump}
cw_fd3 fd3 vss {wire_local*wire_pump}
cw_fd4 fd4 vss {wire_local*wire_pump}
cw_fd5 fd5 vss {wire_local*wire_pump}
cw_fd6 fd6 vss {wire_local*wire_pump}
cw_fd7 fd7 vss {wire_local*wire_pump}
cw_fd8 fd8 vss {wire_local*wire_pump}
cw_fd9 fd9 vss {wire_local*wire_pump}
cw_fd10 fd10 vss {wire_local*wire_pump}
cw_fd11 fd11 vss {wire_local*wire_pump}
cw_fd12 fd12 vss {wire_local*wire_pump}
cw_fd13 fd13 vss {wire_local*wire_pump}
cw_fd14 fd14 vss {wire_local*wire_pump}
cw_fd15 fd15 vss {wire_local*wire_pump}
cw_fd16 fd16 vss {wire_local*wire_pump}
cw_fd17 fd17 vss {wire_local*wire_pump}
cw_fd18 fd18 vss {wire_local*wire_pump}
cw_fd19 fd19 vss {wire_local*wire_pump}
cw_fd20 fd20 vss {wire_local*wire_pump}
cw_fd21 fd21 vss {wire_local*wire_pump}
cw_fd22 fd22 vss {wire_local*wire_pump}
cw_fd23 fd23 vss {wire_local*wire_pump}
cw_nf nf vss {wire_local*wire_pump}
.ends cp
