* pfd: dynamic-logic (TSPC-style) phase-frequency detector with a lock-window output `near`.
*
* Each half is a two-node dynamic stage (after the dynamic-logic PFD of "A Low-Jitter and Low-Power
* CMOS PLL for Clock Multiplication", section III.A): n1 is precharged while its input is low and
* discharged by the reset; x falls on the input's rising edge while n1 is high, and is restored
* high by the reset. up = not x. The two halves are identical device for device and carry equal
* loads, so up/dn skew and ref/fb asymmetry are zero by construction.
* Reset: rst = (up AND dn) OR (not rst_n). Its loop (a1, NAND, NAND, n1, x)
* sets the coincident UP/DN pulse, 20-60 ps at every corner (no dead zone).
* Complements: up = inv(TG(x)), upb = inv(inv(x)), each then through the same two-stage output
* driver; the always-on transmission gate matches one inverter so that up and upb cross together.
* near (DR-4, FC-7): the subcircuit pfd_near below, on ref and fb beside the core (its own
* description). rst_n = 0 clears near asynchronously and holds up = dn = 0.
* Levels: all ports full-swing CMOS. up, upb, dn, dnb each drive one 96-fin gate of the pump's
* steering pair plus the top-level wire (1 fF, 2 fF doubled): the tapered drivers bring a near-lock
* pulse to both rails (benches/pfd_char.py, gate_short_mv). near drives the logic (a few fF).
.subckt pfd ref fb rst_n up upb dn dnb near vdd vss

* ---------------- ref half (UP) ----------------
nmp1u pu   ref  vdd vdd pmos_lvt l=20n nfin=2   $ precharge of n1 while ref low; 2 fins: n1 back high well within half a period
nmp2u n1u  rst  pu  vdd pmos_lvt l=20n nfin=2   $ series with mp1: the reset cuts the precharge (no fight when ref is already low)
nmn1u n1u  rst  vss vss nmos_lvt l=20n nfin=2   $ reset discharges n1; 2 fins: part of the reset loop, keep it quick
nmp3u xu   n1u  vdd vdd pmos_lvt l=20n nfin=3   $ restores x high once n1 is low: the falling edge of up (3 fins, in the reset loop)
nmn3u xu   ref  sxu vss nmos_lvt l=20n nfin=3   $ evaluate on ref rising edge; input device at the top of the stack for speed
nmn4u sxu  n1u  vss vss nmos_lvt l=20n nfin=3   $ enabled while n1 is high (armed); 3 fins: stack of two must beat mp3's load
* path to upb: x -> a1 -> a2
nmpa1u ua  xu   vdd vdd pmos_lvt l=20n nfin=3   $ a1: internal up, drives a2, the reset NAND and flip-flop A input; 3 fins p so upb falls as up rises
nmna1u ua  xu   vss vss nmos_lvt l=20n nfin=3   $ a1 pull-down: 3 fins so upb rises as up falls (measured, tt)
nmpa2u ub1 ua   vdd vdd pmos_lvt l=20n nfin=3   $ a2: into the output driver (c, d below)
nmna2u ub1 ua   vss vss nmos_lvt l=20n nfin=3   $ a2 pull-down: 3 fins, as b1's output load is the same c stage
* path to up: x -> always-on transmission gate -> b1 (matches a1 so that up and upb cross together)
nmtnu tu   vdd  xu  vss nmos_lvt l=20n nfin=1   $ TG n side, gate tied high: a one-stage delay without inversion
nmtpu tu   vss  xu  vdd pmos_lvt l=20n nfin=1   $ TG p side, gate tied low
nmpb1u u1  tu   vdd vdd pmos_lvt l=20n nfin=3   $ b1: into the output driver, same drive and load as a2
nmnb1u u1  tu   vss vss nmos_lvt l=20n nfin=2   $ b1 pull-down
* output drivers (CL-1, CL-6): up and upb drive the gates of the pump's steering pair (96 fins each)
* plus the top-level wire, so a taper of two stages after a2 / b1 brings a 20-60 ps pulse to the
* rails, the pair's crossing takes a few ps, and the charge of a pulse grows as its width. The last
* stage is 20 fins each way in all four outputs, so rise and fall match and the wire load moves up
* and dn alike. (A last stage skewed for make-before-break, 16 fins one way and 10 the other, on
* the 48-fin switches, gave the same charge slope within 1.3 % at ss but up and dn pulses of
* unequal width at half-rail; see the design notes.)
nmpxbu ub2 ub1  vdd vdd pmos_lvt l=20n nfin=6   $ c: pre-driver, 6 fins against a2's 3 (fan-out about 3.3 into d)
nmnxbu ub2 ub1  vss vss nmos_lvt l=20n nfin=6   $ c pull-down
nmpybu upb ub2  vdd vdd pmos_lvt l=20n nfin=20  $ d: upb into 96 fins of UP switch gate plus wire, fan-out about 2.5-3
nmnybu upb ub2  vss vss nmos_lvt l=20n nfin=20  $ d pull-down, as strong as the pull-up (equal rise and fall)
nmpxu  u2  u1   vdd vdd pmos_lvt l=20n nfin=6   $ c on the up side: as mpxbu (same load on a2 and b1, so up and upb still cross together)
nmnxu  u2  u1   vss vss nmos_lvt l=20n nfin=6   $ c pull-down
nmpyu  up  u2   vdd vdd pmos_lvt l=20n nfin=20  $ d on the up side: as mpybu; up drives the UP dump's gate (96 fins)
nmnyu  up  u2   vss vss nmos_lvt l=20n nfin=20  $ d pull-down

* ---------------- fb half (DN): identical to the ref half ----------------
nmp1d pd   fb   vdd vdd pmos_lvt l=20n nfin=2   $ as mp1u
nmp2d n1d  rst  pd  vdd pmos_lvt l=20n nfin=2   $ as mp2u
nmn1d n1d  rst  vss vss nmos_lvt l=20n nfin=2   $ as mn1u
nmp3d xd   n1d  vdd vdd pmos_lvt l=20n nfin=3   $ as mp3u
nmn3d xd   fb   sxd vss nmos_lvt l=20n nfin=3   $ as mn3u
nmn4d sxd  n1d  vss vss nmos_lvt l=20n nfin=3   $ as mn4u
nmpa1d da  xd   vdd vdd pmos_lvt l=20n nfin=3   $ as mpa1u
nmna1d da  xd   vss vss nmos_lvt l=20n nfin=3   $ as mna1u
nmpa2d db1 da   vdd vdd pmos_lvt l=20n nfin=3   $ as mpa2u
nmna2d db1 da   vss vss nmos_lvt l=20n nfin=3   $ as mna2u
nmtnd td   vdd  xd  vss nmos_lvt l=20n nfin=1   $ as mtnu
nmtpd td   vss  xd  vdd pmos_lvt l=20n nfin=1   $ as mtpu
nmpb1d d1  td   vdd vdd pmos_lvt l=20n nfin=3   $ as mpb1u
nmnb1d d1  td   vss vss nmos_lvt l=20n nfin=2   $ as mnb1u
* output drivers: as the ref half's (dn, dnb drive the 96-fin gates of the NMOS steering pair)
nmpxbd db2 db1  vdd vdd pmos_lvt l=20n nfin=6   $ c: as mpxbu
nmnxbd db2 db1  vss vss nmos_lvt l=20n nfin=6   $ c pull-down
nmpybd dnb db2  vdd vdd pmos_lvt l=20n nfin=20  $ d: as mpybu; dnb drives the DN dump's gate (96 fins)
nmnybd dnb db2  vss vss nmos_lvt l=20n nfin=20  $ d pull-down
nmpxd  d2  d1   vdd vdd pmos_lvt l=20n nfin=6   $ c on the dn side: as mpxbu
nmnxd  d2  d1   vss vss nmos_lvt l=20n nfin=6   $ c pull-down
nmpyd  dn  d2   vdd vdd pmos_lvt l=20n nfin=20  $ d: dn into 96 fins of DN switch gate plus wire
nmnyd  dn  d2   vss vss nmos_lvt l=20n nfin=20  $ d pull-down

* ---------------- reset: rst = (ua AND da) OR not rst_n ----------------
nmprb1 rb  ua   vdd vdd pmos_lvt l=20n nfin=2   $ NAND(ua, da): equal devices on both inputs keep the halves symmetric
nmprb2 rb  da   vdd vdd pmos_lvt l=20n nfin=2   $ NAND p for da
nmnrb1 rb  ua   srb vss nmos_lvt l=20n nfin=2   $ NAND n stack: ua on top, da below; equal gate loads, and the one rst ends up and dn together
nmnrb2 srb da   vss vss nmos_lvt l=20n nfin=2   $ NAND n stack
nmprs1 rst rb   vdd vdd pmos_lvt l=20n nfin=3   $ NAND(rb, rst_n) drives four reset gates (mp2, mn1 of both halves)
nmprs2 rst rst_n vdd vdd pmos_lvt l=20n nfin=3  $ rst_n = 0 forces rst high: up = dn = 0 while held
nmnrs1 rst rb   srs vss nmos_lvt l=20n nfin=3   $ NAND n stack
nmnrs2 srs rst_n vss vss nmos_lvt l=20n nfin=3  $ NAND n stack

* ---------------- near ----------------
xnear ref fb rst_n near vdd vss pfd_near
* The reset loop's load as before pfd_near: ua and da each drove a flip-flop's master latch, open
* (clock low) through the reset. A copy of that latch, held open, stays on each, so the UP/DN
* pulse, the pump drive and every loop figure that rests on them see the same nodes.
nmnlu_t1 lu1 vdd ua vss nmos_lvt l=20n nfin=1   $ master input TG, held on (as its clock low)
nmplu_t1 lu1 vss ua vdd pmos_lvt l=20n nfin=1   $ master input TG p side, held on
nmplu_i1 lu2 lu1 vdd vdd pmos_lvt l=20n nfin=1  $ master inverter
nmnlu_i1 lu2 lu1 vss vss nmos_lvt l=20n nfin=1  $ master inverter
nmplu_i2 lu3 lu2 vdd vdd pmos_lvt l=20n nfin=1  $ master feedback inverter
nmnlu_i2 lu3 lu2 vss vss nmos_lvt l=20n nfin=1  $ master feedback inverter
nmnlu_t2 lu1 vss lu3 vss nmos_lvt l=20n nfin=1  $ master feedback TG, held off
nmplu_t2 lu1 vdd lu3 vdd pmos_lvt l=20n nfin=1  $ master feedback TG p side, held off
nmnld_t1 ld1 vdd da vss nmos_lvt l=20n nfin=1   $ as on ua
nmpld_t1 ld1 vss da vdd pmos_lvt l=20n nfin=1   $ as on ua
nmpld_i1 ld2 ld1 vdd vdd pmos_lvt l=20n nfin=1  $ as on ua
nmnld_i1 ld2 ld1 vss vss nmos_lvt l=20n nfin=1  $ as on ua
nmpld_i2 ld3 ld2 vdd vdd pmos_lvt l=20n nfin=1  $ as on ua
nmnld_i2 ld3 ld2 vss vss nmos_lvt l=20n nfin=1  $ as on ua
nmnld_t2 ld1 vss ld3 vss nmos_lvt l=20n nfin=1  $ as on ua
nmpld_t2 ld1 vdd ld3 vdd pmos_lvt l=20n nfin=1  $ as on ua

* ---------------- wire load on every internal net ----------------
cw_pu pu vss {wire_local}
cw_n1u n1u vss {wire_local}
cw_xu xu vss {wire_local}
cw_sxu sxu vss {wire_local}
cw_ua ua vss {wire_local}
cw_tu tu vss {wire_local}
cw_pd pd vss {wire_local}
cw_n1d n1d vss {wire_local}
cw_xd xd vss {wire_local}
cw_sxd sxd vss {wire_local}
cw_da da vss {wire_local}
cw_td td vss {wire_local}
cw_ub1 ub1 vss {wire_local}
cw_ub2 ub2 vss {wire_local}
cw_u1 u1 vss {wire_local}
cw_u2 u2 vss {wire_local}
cw_db1 db1 vss {wire_local}
cw_db2 db2 vss {wire_local}
cw_d1 d1 vss {wire_local}
cw_d2 d2 vss {wire_local}
cw_rb rb vss {wire_local}
cw_srb srb vss {wire_local}
cw_rst rst vss {wire_local}
cw_srs srs vss {wire_local}
cw_lu1 lu1 vss {wire_local}
cw_lu2 lu2 vss {wire_local}
cw_lu3 lu3 vss {wire_local}
cw_ld1 ld1 vss {wire_local}
cw_ld2 ld2 vss {wire_local}
cw_ld3 ld3 vss {wire_local}
.ends pfd

* pfd_near: the lock window (DR-4, FC-7). near = 1 for a reference cycle in which fb's rising edge
* came within about +-25 ps of ref's, at every corner and temperature.
* Each input feeds two branches: an RC branch (an ideal resistor into the gates of its receiver)
* and a plain branch of gates. Flip-flop A, clocked by ref's RC branch, samples fb's plain branch:
* 1 if fb came before ref + tau_w (not late). Flip-flop B, clocked by ref's plain branch, samples
* fb's RC branch: 1 if fb came before ref - tau_w (early). near registers A AND NOT B on ref's RC
* branch delayed a further ~60 ps, so it holds for a whole reference cycle. No edge on fb reads
* not near: fb stuck low leaves A = 0, fb stuck high sets B = 1.
* Why RC: a window made of gate delays alone (the previous near, which sampled up and dn) spreads
* with them, about 2.2:1 from ff to ss. R moves +-20 % with the corner (res_scale) while gate
* capacitance moves the other way (thicker oxide at ss: about -13 % at ss, +20 % at ff against tt,
* AC at 1 GHz), so R times C stays within about 4 % (measured on an RC stage alone, design runs).
* What is left that follows the gates (the driver's on-resistance, the receiver's delay on a slow
* edge, the wire on the RC node, which spreads with R alone) is cancelled by six gate stages
* in each plain branch (minimum-length, which follow temperature as the RC branch's gates do).
* The flip-flops' timing differs between the sides (A takes its clock from
* the RC branch, B its data), which the two resistors trim. Mismatch: every stage an edge crosses
* has 4 fins or more a device
* (design runs of benches/near.py and the ones before them: docs/design-notes.md, pfd).
* Loads on ref and fb: one 4-fin inverter each.
.subckt pfd_near ref fb rst_n near vdd vss
* ---------------- inputs: one inverter each, equal on ref and fb ----------------
nmpir rb0 ref vdd vdd pmos_lvt l=20n nfin=4   $ ref input: 4 fins into two 6-fin drivers (fan-out 3): a 1-fin input at fan-out 16 gave 1.2 ps sigma a window edge at ss -40 C
nmnir rb0 ref vss vss nmos_lvt l=20n nfin=4   $ ref input pull-down
nmpif fb0 fb  vdd vdd pmos_lvt l=20n nfin=4   $ fb input: as on ref
nmnif fb0 fb  vss vss nmos_lvt l=20n nfin=4   $ fb input pull-down
* ---------------- ref, RC branch: clock of A (and of the near register) ----------------
nmpr1 ra1 rb0 vdd vdd pmos_lvt l=20n nfin=6   $ RC driver: its on-resistance small against R (what is left, the plain branch cancels)
nmnr1 ra1 rb0 vss vss nmos_lvt l=20n nfin=6   $ RC driver pull-down
rra   ra1 rar {34k*res_scale}                 $ R of A's side: sets the late edge, +25.0 ps at tt (benches/near.py)
nmpr2 ra2 rar vdd vdd pmos_lvt l=20n nfin=12  $ receiver: its 24 fins of gate are the RC's C; 12 fins so its threshold mismatch (about 4 mV) moves the edge under 0.5 ps
nmnr2 ra2 rar vss vss nmos_lvt l=20n nfin=12  $ receiver pull-down
nmpr3 cka ra2 vdd vdd pmos_lvt l=20n nfin=4   $ clock driver of A: a sharp edge into the flip-flop
nmnr3 cka ra2 vss vss nmos_lvt l=20n nfin=4   $ clock driver pull-down
* ---------------- ref, plain branch: clock of B ----------------
nmpp1 rpa rb0 vdd vdd pmos_lvt l=20n nfin=6   $ as the RC driver, no resistor
nmnp1 rpa rb0 vss vss nmos_lvt l=20n nfin=6   $ as the RC driver
nmpp2 rp2 rpa vdd vdd pmos_lvt l=20n nfin=12  $ as the receiver (the same load on the driver)
nmnp2 rp2 rpa vss vss nmos_lvt l=20n nfin=12  $ as the receiver
nmppe1 rp2x1 rp2 vdd vdd pmos_lvt l=20n nfin=6 $ gate-delay stage: six at l = 20n, 6 fins, about 17 ps at tt, cancel the RC branch's gate-following part (two at l = 40n did too, but slow more when hot: the window spread 22.3-27.2 ps over corners and temperatures against 22.9-26.7, design runs)
nmnpe1 rp2x1 rp2 vss vss nmos_lvt l=20n nfin=6 $ gate-delay stage pull-down
nmppe2 rp2x2 rp2x1 vdd vdd pmos_lvt l=20n nfin=6 $ gate-delay stage
nmnpe2 rp2x2 rp2x1 vss vss nmos_lvt l=20n nfin=6 $ gate-delay stage
nmppe3 rp2x3 rp2x2 vdd vdd pmos_lvt l=20n nfin=6 $ gate-delay stage
nmnpe3 rp2x3 rp2x2 vss vss nmos_lvt l=20n nfin=6 $ gate-delay stage
nmppe4 rp2x4 rp2x3 vdd vdd pmos_lvt l=20n nfin=6 $ gate-delay stage
nmnpe4 rp2x4 rp2x3 vss vss nmos_lvt l=20n nfin=6 $ gate-delay stage
nmppe5 rp2x5 rp2x4 vdd vdd pmos_lvt l=20n nfin=6 $ gate-delay stage
nmnpe5 rp2x5 rp2x4 vss vss nmos_lvt l=20n nfin=6 $ gate-delay stage
nmppe6 rp2e rp2x5 vdd vdd pmos_lvt l=20n nfin=6 $ gate-delay stage
nmnpe6 rp2e rp2x5 vss vss nmos_lvt l=20n nfin=6 $ gate-delay stage
nmpp3 ckb rp2e vdd vdd pmos_lvt l=20n nfin=4  $ clock driver of B: as A's
nmnp3 ckb rp2e vss vss nmos_lvt l=20n nfin=4  $ clock driver pull-down
* ---------------- fb, RC branch: data of B ----------------
nmpf1 fa1 fb0 vdd vdd pmos_lvt l=20n nfin=6   $ as on ref
nmnf1 fa1 fb0 vss vss nmos_lvt l=20n nfin=6   $ as on ref
rfa   fa1 far {37.5k*res_scale}               $ R of B's side: sets the early edge, -25.0 ps at tt; larger than A's as B takes its data, not its clock, from the RC branch
nmpf2 fa2 far vdd vdd pmos_lvt l=20n nfin=12  $ as on ref
nmnf2 fa2 far vss vss nmos_lvt l=20n nfin=12  $ as on ref
nmpf3 fbr fa2 vdd vdd pmos_lvt l=20n nfin=4   $ data driver of B
nmnf3 fbr fa2 vss vss nmos_lvt l=20n nfin=4   $ data driver pull-down
* ---------------- fb, plain branch: data of A ----------------
nmpq1 fpa fb0 vdd vdd pmos_lvt l=20n nfin=6   $ as on ref
nmnq1 fpa fb0 vss vss nmos_lvt l=20n nfin=6   $ as on ref
nmpq2 fp2 fpa vdd vdd pmos_lvt l=20n nfin=12  $ as on ref
nmnq2 fp2 fpa vss vss nmos_lvt l=20n nfin=12  $ as on ref
nmpqe1 fp2x1 fp2 vdd vdd pmos_lvt l=20n nfin=6 $ gate-delay stage, as on ref
nmnqe1 fp2x1 fp2 vss vss nmos_lvt l=20n nfin=6 $ gate-delay stage pull-down
nmpqe2 fp2x2 fp2x1 vdd vdd pmos_lvt l=20n nfin=6 $ gate-delay stage
nmnqe2 fp2x2 fp2x1 vss vss nmos_lvt l=20n nfin=6 $ gate-delay stage
nmpqe3 fp2x3 fp2x2 vdd vdd pmos_lvt l=20n nfin=6 $ gate-delay stage
nmnqe3 fp2x3 fp2x2 vss vss nmos_lvt l=20n nfin=6 $ gate-delay stage
nmpqe4 fp2x4 fp2x3 vdd vdd pmos_lvt l=20n nfin=6 $ gate-delay stage
nmnqe4 fp2x4 fp2x3 vss vss nmos_lvt l=20n nfin=6 $ gate-delay stage
nmpqe5 fp2x5 fp2x4 vdd vdd pmos_lvt l=20n nfin=6 $ gate-delay stage
nmnqe5 fp2x5 fp2x4 vss vss nmos_lvt l=20n nfin=6 $ gate-delay stage
nmpqe6 fp2e fp2x5 vdd vdd pmos_lvt l=20n nfin=6 $ gate-delay stage
nmnqe6 fp2e fp2x5 vss vss nmos_lvt l=20n nfin=6 $ gate-delay stage
nmpq3 fbp fp2e vdd vdd pmos_lvt l=20n nfin=4  $ data driver of A
nmnq3 fbp fp2e vss vss nmos_lvt l=20n nfin=4  $ data driver pull-down
* ---------------- clear, and the near register's clock ----------------
nmpcl clr  rst_n vdd vdd pmos_lvt l=20n nfin=1  $ clr = not rst_n, clears the near register
nmncl clr  rst_n vss vss nmos_lvt l=20n nfin=1  $ clr pull-down
* ckf: cka delayed about 60 ps at tt, after A and B have settled (B is clocked before A)
nmpce1 ce1 cka  vdd vdd pmos_lvt l=40n nfin=1   $ extension stage (also loads cka as mpcf1 loads ckb)
nmnce1 ce1 cka  vss vss nmos_lvt l=40n nfin=1   $ extension stage
nmpce2 ce2 ce1  vdd vdd pmos_lvt l=60n nfin=1   $ extension stage
nmnce2 ce2 ce1  vss vss nmos_lvt l=60n nfin=1   $ extension stage
nmpce3 ce3 ce2  vdd vdd pmos_lvt l=60n nfin=1   $ extension stage
nmnce3 ce3 ce2  vss vss nmos_lvt l=60n nfin=1   $ extension stage
nmpce4 ce4 ce3  vdd vdd pmos_lvt l=60n nfin=1   $ extension stage
nmnce4 ce4 ce3  vss vss nmos_lvt l=60n nfin=1   $ extension stage
nmpce5 ce5 ce4  vdd vdd pmos_lvt l=60n nfin=1   $ extension stage
nmnce5 ce5 ce4  vss vss nmos_lvt l=60n nfin=1   $ extension stage
nmpce6 ckf ce5  vdd vdd pmos_lvt l=20n nfin=1   $ near register clock
nmnce6 ckf ce5  vss vss nmos_lvt l=20n nfin=1   $ near register clock pull-down
nmpcf1 cf1 ckb  vdd vdd pmos_lvt l=40n nfin=1   $ dummy: loads ckb exactly as mpce1 loads cka
nmncf1 cf1 ckb  vss vss nmos_lvt l=40n nfin=1   $ dummy pull-down
* ---------------- flip-flop A: positive-edge master-slave, clock cka, D = fbp, Q = a_q (fb not late) ----------------
nmpa_ck1 a_ckb cka vdd vdd pmos_lvt l=20n nfin=4     $ local inverted clock; 4 fins, as the true clock and the master's input, for the sampling point's mismatch
nmna_ck1 a_ckb cka vss vss nmos_lvt l=20n nfin=4     $ local inverted clock
nmpa_ck2 a_ck a_ckb vdd vdd pmos_lvt l=20n nfin=4    $ local true clock (both phases from one edge)
nmna_ck2 a_ck a_ckb vss vss nmos_lvt l=20n nfin=4    $ local true clock (both phases from one edge)
nmna_t1 a_m1 a_ckb fbp vss nmos_lvt l=20n nfin=4     $ master input TG, open while clock low
nmpa_t1 a_m1 a_ck  fbp vdd pmos_lvt l=20n nfin=4     $ master input TG, open while clock low
nmpa_i1 a_m2 a_m1 vdd vdd pmos_lvt l=20n nfin=4      $ master inverter
nmna_i1 a_m2 a_m1 vss vss nmos_lvt l=20n nfin=4      $ master inverter
nmpa_i2 a_m3 a_m2 vdd vdd pmos_lvt l=20n nfin=1      $ master feedback inverter (minimum: overdriven by the input TG only when its TG is off)
nmna_i2 a_m3 a_m2 vss vss nmos_lvt l=20n nfin=1      $ master feedback inverter (minimum: overdriven by the input TG only when its TG is off)
nmna_t2 a_m1 a_ck  a_m3 vss nmos_lvt l=20n nfin=1    $ master feedback TG, closed while clock high
nmpa_t2 a_m1 a_ckb a_m3 vdd pmos_lvt l=20n nfin=1    $ master feedback TG, closed while clock high
nmna_t3 a_s1 a_ck  a_m2 vss nmos_lvt l=20n nfin=1    $ slave input TG, open while clock high
nmpa_t3 a_s1 a_ckb a_m2 vdd pmos_lvt l=20n nfin=1    $ slave input TG, open while clock high
nmpa_i3 a_q a_s1 vdd vdd pmos_lvt l=20n nfin=1       $ slave inverter: Q = D at the clock edge
nmna_i3 a_q a_s1 vss vss nmos_lvt l=20n nfin=1       $ slave inverter: Q = D at the clock edge
nmpa_i4 a_s3 a_q vdd vdd pmos_lvt l=20n nfin=1       $ slave feedback inverter
nmna_i4 a_s3 a_q vss vss nmos_lvt l=20n nfin=1       $ slave feedback inverter
nmna_t4 a_s1 a_ckb a_s3 vss nmos_lvt l=20n nfin=1    $ slave feedback TG, closed while clock low
nmpa_t4 a_s1 a_ck  a_s3 vdd pmos_lvt l=20n nfin=1    $ slave feedback TG, closed while clock low

* ---------------- flip-flop B: the same circuit, clock ckb, D = fbr, Q = b_q (fb early) ----------------
nmpb_ck1 b_ckb ckb vdd vdd pmos_lvt l=20n nfin=4     $ as flip-flop A
nmnb_ck1 b_ckb ckb vss vss nmos_lvt l=20n nfin=4     $ as flip-flop A
nmpb_ck2 b_ck b_ckb vdd vdd pmos_lvt l=20n nfin=4    $ as flip-flop A
nmnb_ck2 b_ck b_ckb vss vss nmos_lvt l=20n nfin=4    $ as flip-flop A
nmnb_t1 b_m1 b_ckb fbr vss nmos_lvt l=20n nfin=4     $ as flip-flop A
nmpb_t1 b_m1 b_ck  fbr vdd pmos_lvt l=20n nfin=4     $ as flip-flop A
nmpb_i1 b_m2 b_m1 vdd vdd pmos_lvt l=20n nfin=4      $ as flip-flop A
nmnb_i1 b_m2 b_m1 vss vss nmos_lvt l=20n nfin=4      $ as flip-flop A
nmpb_i2 b_m3 b_m2 vdd vdd pmos_lvt l=20n nfin=1      $ as flip-flop A
nmnb_i2 b_m3 b_m2 vss vss nmos_lvt l=20n nfin=1      $ as flip-flop A
nmnb_t2 b_m1 b_ck  b_m3 vss nmos_lvt l=20n nfin=1    $ as flip-flop A
nmpb_t2 b_m1 b_ckb b_m3 vdd pmos_lvt l=20n nfin=1    $ as flip-flop A
nmnb_t3 b_s1 b_ck  b_m2 vss nmos_lvt l=20n nfin=1    $ as flip-flop A
nmpb_t3 b_s1 b_ckb b_m2 vdd pmos_lvt l=20n nfin=1    $ as flip-flop A
nmpb_i3 b_q b_s1 vdd vdd pmos_lvt l=20n nfin=1       $ as flip-flop A
nmnb_i3 b_q b_s1 vss vss nmos_lvt l=20n nfin=1       $ as flip-flop A
nmpb_i4 b_s3 b_q vdd vdd pmos_lvt l=20n nfin=1       $ as flip-flop A
nmnb_i4 b_s3 b_q vss vss nmos_lvt l=20n nfin=1       $ as flip-flop A
nmnb_t4 b_s1 b_ckb b_s3 vss nmos_lvt l=20n nfin=1    $ as flip-flop A
nmpb_t4 b_s1 b_ck  b_s3 vdd pmos_lvt l=20n nfin=1    $ as flip-flop A

* ---------------- ins = a_q AND NOT b_q = NOR(a_s3, b_q), a_s3 = not a_q ----------------
nmpno1 sno a_s3 vdd vdd pmos_lvt l=20n nfin=2        $ NOR p stack (2 fins: series pair)
nmpno2 ins b_q sno vdd pmos_lvt l=20n nfin=2         $ NOR p stack (2 fins: series pair)
nmnno1 ins a_s3 vss vss nmos_lvt l=20n nfin=1        $ NOR pull-down
nmnno2 ins b_q vss vss nmos_lvt l=20n nfin=1         $ NOR pull-down
* ---------------- near register: D = ins, clock ckf, cleared by rst_n = 0 ----------------
nmpf_ck1 f_ckb ckf vdd vdd pmos_lvt l=20n nfin=1     $ as the previous near register (unchanged)
nmnf_ck1 f_ckb ckf vss vss nmos_lvt l=20n nfin=1     $ as the previous near register (unchanged)
nmpf_ck2 f_ck f_ckb vdd vdd pmos_lvt l=20n nfin=1    $ as the previous near register (unchanged)
nmnf_ck2 f_ck f_ckb vss vss nmos_lvt l=20n nfin=1    $ as the previous near register (unchanged)
nmnf_t1 f_m1 f_ckb ins vss nmos_lvt l=20n nfin=1     $ as the previous near register (unchanged)
nmpf_t1 f_m1 f_ck  ins vdd pmos_lvt l=20n nfin=1     $ as the previous near register (unchanged)
nmpf_n1 f_m2 f_m1 vdd vdd pmos_lvt l=20n nfin=1      $ as the previous near register (unchanged)
nmpf_n2 f_m2 rst_n vdd vdd pmos_lvt l=20n nfin=1     $ as the previous near register (unchanged)
nmnf_n1 f_m2 f_m1 f_sn vss nmos_lvt l=20n nfin=1     $ as the previous near register (unchanged)
nmnf_n2 f_sn rst_n vss vss nmos_lvt l=20n nfin=1     $ as the previous near register (unchanged)
nmpf_i2 f_m3 f_m2 vdd vdd pmos_lvt l=20n nfin=1      $ as the previous near register (unchanged)
nmnf_i2 f_m3 f_m2 vss vss nmos_lvt l=20n nfin=1      $ as the previous near register (unchanged)
nmnf_t2 f_m1 f_ck  f_m3 vss nmos_lvt l=20n nfin=1    $ as the previous near register (unchanged)
nmpf_t2 f_m1 f_ckb f_m3 vdd pmos_lvt l=20n nfin=1    $ as the previous near register (unchanged)
nmnf_t3 f_s1 f_ck  f_m2 vss nmos_lvt l=20n nfin=1    $ as the previous near register (unchanged)
nmpf_t3 f_s1 f_ckb f_m2 vdd pmos_lvt l=20n nfin=1    $ as the previous near register (unchanged)
nmpf_r1 f_sr f_s1 vdd vdd pmos_lvt l=20n nfin=2      $ as the previous near register (unchanged)
nmpf_r2 near clr f_sr vdd pmos_lvt l=20n nfin=2      $ as the previous near register (unchanged)
nmnf_r1 near f_s1 vss vss nmos_lvt l=20n nfin=1      $ as the previous near register (unchanged)
nmnf_r2 near clr vss vss nmos_lvt l=20n nfin=1       $ as the previous near register (unchanged)
nmpf_i4 f_s3 near vdd vdd pmos_lvt l=20n nfin=1      $ as the previous near register (unchanged)
nmnf_i4 f_s3 near vss vss nmos_lvt l=20n nfin=1      $ as the previous near register (unchanged)
nmnf_t4 f_s1 f_ckb f_s3 vss nmos_lvt l=20n nfin=1    $ as the previous near register (unchanged)
nmpf_t4 f_s1 f_ck  f_s3 vdd pmos_lvt l=20n nfin=1    $ as the previous near register (unchanged)
* ---------------- wire load on every internal net ----------------
cw_rb0 rb0 vss {wire_local}
cw_fb0 fb0 vss {wire_local}
cw_ra1 ra1 vss {wire_local}
cw_rar rar vss {wire_local}
cw_ra2 ra2 vss {wire_local}
cw_cka cka vss {wire_local}
cw_rpa rpa vss {wire_local}
cw_rp2 rp2 vss {wire_local}
cw_rp2x1 rp2x1 vss {wire_local}
cw_rp2x2 rp2x2 vss {wire_local}
cw_rp2x3 rp2x3 vss {wire_local}
cw_rp2x4 rp2x4 vss {wire_local}
cw_rp2x5 rp2x5 vss {wire_local}
cw_rp2e rp2e vss {wire_local}
cw_ckb ckb vss {wire_local}
cw_fa1 fa1 vss {wire_local}
cw_far far vss {wire_local}
cw_fa2 fa2 vss {wire_local}
cw_fbr fbr vss {wire_local}
cw_fpa fpa vss {wire_local}
cw_fp2 fp2 vss {wire_local}
cw_fp2x1 fp2x1 vss {wire_local}
cw_fp2x2 fp2x2 vss {wire_local}
cw_fp2x3 fp2x3 vss {wire_local}
cw_fp2x4 fp2x4 vss {wire_local}
cw_fp2x5 fp2x5 vss {wire_local}
cw_fp2e fp2e vss {wire_local}
cw_fbp fbp vss {wire_local}
cw_clr clr vss {wire_local}
cw_ce1 ce1 vss {wire_local}
cw_ce2 ce2 vss {wire_local}
cw_ce3 ce3 vss {wire_local}
cw_ce4 ce4 vss {wire_local}
cw_ce5 ce5 vss {wire_local}
cw_ckf ckf vss {wire_local}
cw_cf1 cf1 vss {wire_local}
cw_a_ckb a_ckb vss {wire_local}
cw_a_ck a_ck vss {wire_local}
cw_a_m1 a_m1 vss {wire_local}
cw_a_m2 a_m2 vss {wire_local}
cw_a_m3 a_m3 vss {wire_local}
cw_a_s1 a_s1 vss {wire_local}
cw_a_q a_q vss {wire_local}
cw_a_s3 a_s3 vss {wire_local}
cw_b_ckb b_ckb vss {wire_local}
cw_b_ck b_ck vss {wire_local}
cw_b_m1 b_m1 vss {wire_local}
cw_b_m2 b_m2 vss {wire_local}
cw_b_m3 b_m3 vss {wire_local}
cw_b_s1 b_s1 vss {wire_local}
cw_b_q b_q vss {wire_local}
cw_b_s3 b_s3 vss {wire_local}
cw_sno sno vss {wire_local}
cw_ins ins vss {wire_local}
cw_f_ckb f_ckb vss {wire_local}
cw_f_ck f_ck vss {wire_local}
cw_f_m1 f_m1 vss {wire_local}
cw_f_m2 f_m2 vss {wire_local}
cw_f_sn f_sn vss {wire_local}
cw_f_m3 f_m3 vss {wire_local}
cw_f_s1 f_s1 vss {wire_local}
cw_f_sr f_sr vss {wire_local}
cw_f_s3 f_s3 vss {wire_local}
.ends pfd_near
