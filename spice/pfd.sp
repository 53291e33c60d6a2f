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
* near (DR-4, FC-7): the section pfd_near below, on ref and fb beside the core (its own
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

* ---------------- near: begin (pfd_near: benches/near.py takes the lines from here to its end
* marker as a subcircuit of ports ref fb rst_n near vdd vss; its nets and devices carry nr_) ----------------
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
* ---------------- inputs: one inverter each, equal on ref and fb ----------------
nnr_mpir nr_rb0 ref vdd vdd pmos_lvt l=20n nfin=4 $ ref input: 4 fins into two 6-fin drivers (fan-out 3): a 1-fin input at fan-out 16 gave 1.2 ps sigma a window edge at ss -40 C
nnr_mnir nr_rb0 ref vss vss nmos_lvt l=20n nfin=4 $ ref input pull-down
nnr_mpif nr_fb0 fb vdd vdd pmos_lvt l=20n nfin=4 $ fb input: as on ref
nnr_mnif nr_fb0 fb vss vss nmos_lvt l=20n nfin=4 $ fb input pull-down
* ---------------- ref, RC branch: clock of A (and of the near register) ----------------
nnr_mpr1 nr_ra1 nr_rb0 vdd vdd pmos_lvt l=20n nfin=6 $ RC driver: its on-resistance small against R (what is left, the plain branch cancels)
nnr_mnr1 nr_ra1 nr_rb0 vss vss nmos_lvt l=20n nfin=6 $ RC driver pull-down
rnr_ra nr_ra1 nr_rar {34k*res_scale}          $ R of A's side: sets the late edge, +25.0 ps at tt (benches/near.py)
nnr_mpr2 nr_ra2 nr_rar vdd vdd pmos_lvt l=20n nfin=12 $ receiver: its 24 fins of gate are the RC's C; 12 fins so its threshold mismatch (about 4 mV) moves the edge under 0.5 ps
nnr_mnr2 nr_ra2 nr_rar vss vss nmos_lvt l=20n nfin=12 $ receiver pull-down
nnr_mpr3 nr_cka nr_ra2 vdd vdd pmos_lvt l=20n nfin=4 $ clock driver of A: a sharp edge into the flip-flop
nnr_mnr3 nr_cka nr_ra2 vss vss nmos_lvt l=20n nfin=4 $ clock driver pull-down
* ---------------- ref, plain branch: clock of B ----------------
nnr_mpp1 nr_rpa nr_rb0 vdd vdd pmos_lvt l=20n nfin=6 $ as the RC driver, no resistor
nnr_mnp1 nr_rpa nr_rb0 vss vss nmos_lvt l=20n nfin=6 $ as the RC driver
nnr_mpp2 nr_rp2 nr_rpa vdd vdd pmos_lvt l=20n nfin=12 $ as the receiver (the same load on the driver)
nnr_mnp2 nr_rp2 nr_rpa vss vss nmos_lvt l=20n nfin=12 $ as the receiver
nnr_mppe1 nr_rp2x1 nr_rp2 vdd vdd pmos_lvt l=20n nfin=6 $ gate-delay stage: six at l = 20n, 6 fins, about 17 ps at tt, cancel the RC branch's gate-following part (two at l = 40n did too, but slow more when hot: the window spread 22.3-27.2 ps over corners and temperatures against 22.9-26.7, design runs)
nnr_mnpe1 nr_rp2x1 nr_rp2 vss vss nmos_lvt l=20n nfin=6 $ gate-delay stage pull-down
nnr_mppe2 nr_rp2x2 nr_rp2x1 vdd vdd pmos_lvt l=20n nfin=6 $ gate-delay stage
nnr_mnpe2 nr_rp2x2 nr_rp2x1 vss vss nmos_lvt l=20n nfin=6 $ gate-delay stage
nnr_mppe3 nr_rp2x3 nr_rp2x2 vdd vdd pmos_lvt l=20n nfin=6 $ gate-delay stage
nnr_mnpe3 nr_rp2x3 nr_rp2x2 vss vss nmos_lvt l=20n nfin=6 $ gate-delay stage
nnr_mppe4 nr_rp2x4 nr_rp2x3 vdd vdd pmos_lvt l=20n nfin=6 $ gate-delay stage
nnr_mnpe4 nr_rp2x4 nr_rp2x3 vss vss nmos_lvt l=20n nfin=6 $ gate-delay stage
nnr_mppe5 nr_rp2x5 nr_rp2x4 vdd vdd pmos_lvt l=20n nfin=6 $ gate-delay stage
nnr_mnpe5 nr_rp2x5 nr_rp2x4 vss vss nmos_lvt l=20n nfin=6 $ gate-delay stage
nnr_mppe6 nr_rp2e nr_rp2x5 vdd vdd pmos_lvt l=20n nfin=6 $ gate-delay stage
nnr_mnpe6 nr_rp2e nr_rp2x5 vss vss nmos_lvt l=20n nfin=6 $ gate-delay stage
nnr_mpp3 nr_ckb nr_rp2e vdd vdd pmos_lvt l=20n nfin=4 $ clock driver of B: as A's
nnr_mnp3 nr_ckb nr_rp2e vss vss nmos_lvt l=20n nfin=4 $ clock driver pull-down
* ---------------- fb, RC branch: data of B ----------------
nnr_mpf1 nr_fa1 nr_fb0 vdd vdd pmos_lvt l=20n nfin=6 $ as on ref
nnr_mnf1 nr_fa1 nr_fb0 vss vss nmos_lvt l=20n nfin=6 $ as on ref
rnr_fa nr_fa1 nr_far {37.5k*res_scale}        $ R of B's side: sets the early edge, -25.0 ps at tt; larger than A's as B takes its data, not its clock, from the RC branch
nnr_mpf2 nr_fa2 nr_far vdd vdd pmos_lvt l=20n nfin=12 $ as on ref
nnr_mnf2 nr_fa2 nr_far vss vss nmos_lvt l=20n nfin=12 $ as on ref
nnr_mpf3 nr_fbr nr_fa2 vdd vdd pmos_lvt l=20n nfin=4 $ data driver of B
nnr_mnf3 nr_fbr nr_fa2 vss vss nmos_lvt l=20n nfin=4 $ data driver pull-down
* ---------------- fb, plain branch: data of A ----------------
nnr_mpq1 nr_fpa nr_fb0 vdd vdd pmos_lvt l=20n nfin=6 $ as on ref
nnr_mnq1 nr_fpa nr_fb0 vss vss nmos_lvt l=20n nfin=6 $ as on ref
nnr_mpq2 nr_fp2 nr_fpa vdd vdd pmos_lvt l=20n nfin=12 $ as on ref
nnr_mnq2 nr_fp2 nr_fpa vss vss nmos_lvt l=20n nfin=12 $ as on ref
nnr_mpqe1 nr_fp2x1 nr_fp2 vdd vdd pmos_lvt l=20n nfin=6 $ gate-delay stage, as on ref
nnr_mnqe1 nr_fp2x1 nr_fp2 vss vss nmos_lvt l=20n nfin=6 $ gate-delay stage pull-down
nnr_mpqe2 nr_fp2x2 nr_fp2x1 vdd vdd pmos_lvt l=20n nfin=6 $ gate-delay stage
nnr_mnqe2 nr_fp2x2 nr_fp2x1 vss vss nmos_lvt l=20n nfin=6 $ gate-delay stage
nnr_mpqe3 nr_fp2x3 nr_fp2x2 vdd vdd pmos_lvt l=20n nfin=6 $ gate-delay stage
nnr_mnqe3 nr_fp2x3 nr_fp2x2 vss vss nmos_lvt l=20n nfin=6 $ gate-delay stage
nnr_mpqe4 nr_fp2x4 nr_fp2x3 vdd vdd pmos_lvt l=20n nfin=6 $ gate-delay stage
nnr_mnqe4 nr_fp2x4 nr_fp2x3 vss vss nmos_lvt l=20n nfin=6 $ gate-delay stage
nnr_mpqe5 nr_fp2x5 nr_fp2x4 vdd vdd pmos_lvt l=20n nfin=6 $ gate-delay stage
nnr_mnqe5 nr_fp2x5 nr_fp2x4 vss vss nmos_lvt l=20n nfin=6 $ gate-delay stage
nnr_mpqe6 nr_fp2e nr_fp2x5 vdd vdd pmos_lvt l=20n nfin=6 $ gate-delay stage
nnr_mnqe6 nr_fp2e nr_fp2x5 vss vss nmos_lvt l=20n nfin=6 $ gate-delay stage
nnr_mpq3 nr_fbp nr_fp2e vdd vdd pmos_lvt l=20n nfin=4 $ data driver of A
nnr_mnq3 nr_fbp nr_fp2e vss vss nmos_lvt l=20n nfin=4 $ data driver pull-down
* ---------------- clear, and the near register's clock ----------------
nnr_mpcl nr_clr rst_n vdd vdd pmos_lvt l=20n nfin=1 $ clr = not rst_n, clears the near register
nnr_mncl nr_clr rst_n vss vss nmos_lvt l=20n nfin=1 $ clr pull-down
* ckf: cka delayed about 60 ps at tt, after A and B have settled (B is clocked before A)
nnr_mpce1 nr_ce1 nr_cka vdd vdd pmos_lvt l=40n nfin=1 $ extension stage (also loads cka as mpcf1 loads ckb)
nnr_mnce1 nr_ce1 nr_cka vss vss nmos_lvt l=40n nfin=1 $ extension stage
nnr_mpce2 nr_ce2 nr_ce1 vdd vdd pmos_lvt l=60n nfin=1 $ extension stage
nnr_mnce2 nr_ce2 nr_ce1 vss vss nmos_lvt l=60n nfin=1 $ extension stage
nnr_mpce3 nr_ce3 nr_ce2 vdd vdd pmos_lvt l=60n nfin=1 $ extension stage
nnr_mnce3 nr_ce3 nr_ce2 vss vss nmos_lvt l=60n nfin=1 $ extension stage
nnr_mpce4 nr_ce4 nr_ce3 vdd vdd pmos_lvt l=60n nfin=1 $ extension stage
nnr_mnce4 nr_ce4 nr_ce3 vss vss nmos_lvt l=60n nfin=1 $ extension stage
nnr_mpce5 nr_ce5 nr_ce4 vdd vdd pmos_lvt l=60n nfin=1 $ extension stage
nnr_mnce5 nr_ce5 nr_ce4 vss vss nmos_lvt l=60n nfin=1 $ extension stage
nnr_mpce6 nr_ckf nr_ce5 vdd vdd pmos_lvt l=20n nfin=1 $ near register clock
nnr_mnce6 nr_ckf nr_ce5 vss vss nmos_lvt l=20n nfin=1 $ near register clock pull-down
nnr_mpcf1 nr_cf1 nr_ckb vdd vdd pmos_lvt l=40n nfin=1 $ dummy: loads ckb exactly as mpce1 loads cka
nnr_mncf1 nr_cf1 nr_ckb vss vss nmos_lvt l=40n nfin=1 $ dummy pull-down
* ---------------- flip-flop A: positive-edge master-slave, clock cka, D = fbp, Q = a_q (fb not late) ----------------
nnr_mpa_ck1 nr_a_ckb nr_cka vdd vdd pmos_lvt l=20n nfin=4 $ local inverted clock; 4 fins, as the true clock and the master's input, for the sampling point's mismatch
nnr_mna_ck1 nr_a_ckb nr_cka vss vss nmos_lvt l=20n nfin=4 $ local inverted clock
nnr_mpa_ck2 nr_a_ck nr_a_ckb vdd vdd pmos_lvt l=20n nfin=4 $ local true clock (both phases from one edge)
nnr_mna_ck2 nr_a_ck nr_a_ckb vss vss nmos_lvt l=20n nfin=4 $ local true clock (both phases from one edge)
nnr_mna_t1 nr_a_m1 nr_a_ckb nr_fbp vss nmos_lvt l=20n nfin=4 $ master input TG, open while clock low
nnr_mpa_t1 nr_a_m1 nr_a_ck nr_fbp vdd pmos_lvt l=20n nfin=4 $ master input TG, open while clock low
nnr_mpa_i1 nr_a_m2 nr_a_m1 vdd vdd pmos_lvt l=20n nfin=4 $ master inverter
nnr_mna_i1 nr_a_m2 nr_a_m1 vss vss nmos_lvt l=20n nfin=4 $ master inverter
nnr_mpa_i2 nr_a_m3 nr_a_m2 vdd vdd pmos_lvt l=20n nfin=1 $ master feedback inverter (minimum: overdriven by the input TG only when its TG is off)
nnr_mna_i2 nr_a_m3 nr_a_m2 vss vss nmos_lvt l=20n nfin=1 $ master feedback inverter (minimum: overdriven by the input TG only when its TG is off)
nnr_mna_t2 nr_a_m1 nr_a_ck nr_a_m3 vss nmos_lvt l=20n nfin=1 $ master feedback TG, closed while clock high
nnr_mpa_t2 nr_a_m1 nr_a_ckb nr_a_m3 vdd pmos_lvt l=20n nfin=1 $ master feedback TG, closed while clock high
nnr_mna_t3 nr_a_s1 nr_a_ck nr_a_m2 vss nmos_lvt l=20n nfin=1 $ slave input TG, open while clock high
nnr_mpa_t3 nr_a_s1 nr_a_ckb nr_a_m2 vdd pmos_lvt l=20n nfin=1 $ slave input TG, open while clock high
nnr_mpa_i3 nr_a_q nr_a_s1 vdd vdd pmos_lvt l=20n nfin=1 $ slave inverter: Q = D at the clock edge
nnr_mna_i3 nr_a_q nr_a_s1 vss vss nmos_lvt l=20n nfin=1 $ slave inverter: Q = D at the clock edge
nnr_mpa_i4 nr_a_s3 nr_a_q vdd vdd pmos_lvt l=20n nfin=1 $ slave feedback inverter
nnr_mna_i4 nr_a_s3 nr_a_q vss vss nmos_lvt l=20n nfin=1 $ slave feedback inverter
nnr_mna_t4 nr_a_s1 nr_a_ckb nr_a_s3 vss nmos_lvt l=20n nfin=1 $ slave feedback TG, closed while clock low
nnr_mpa_t4 nr_a_s1 nr_a_ck nr_a_s3 vdd pmos_lvt l=20n nfin=1 $ slave feedback TG, closed while clock low

* ---------------- flip-flop B: the same circuit, clock ckb, D = fbr, Q = b_q (fb early) ----------------
nnr_mpb_ck1 nr_b_ckb nr_ckb vdd vdd pmos_lvt l=20n nfin=4 $ as flip-flop A
nnr_mnb_ck1 nr_b_ckb nr_ckb vss vss nmos_lvt l=20n nfin=4 $ as flip-flop A
nnr_mpb_ck2 nr_b_ck nr_b_ckb vdd vdd pmos_lvt l=20n nfin=4 $ as flip-flop A
nnr_mnb_ck2 nr_b_ck nr_b_ckb vss vss nmos_lvt l=20n nfin=4 $ as flip-flop A
nnr_mnb_t1 nr_b_m1 nr_b_ckb nr_fbr vss nmos_lvt l=20n nfin=4 $ as flip-flop A
nnr_mpb_t1 nr_b_m1 nr_b_ck nr_fbr vdd pmos_lvt l=20n nfin=4 $ as flip-flop A
nnr_mpb_i1 nr_b_m2 nr_b_m1 vdd vdd pmos_lvt l=20n nfin=4 $ as flip-flop A
nnr_mnb_i1 nr_b_m2 nr_b_m1 vss vss nmos_lvt l=20n nfin=4 $ as flip-flop A
nnr_mpb_i2 nr_b_m3 nr_b_m2 vdd vdd pmos_lvt l=20n nfin=1 $ as flip-flop A
nnr_mnb_i2 nr_b_m3 nr_b_m2 vss vss nmos_lvt l=20n nfin=1 $ as flip-flop A
nnr_mnb_t2 nr_b_m1 nr_b_ck nr_b_m3 vss nmos_lvt l=20n nfin=1 $ as flip-flop A
nnr_mpb_t2 nr_b_m1 nr_b_ckb nr_b_m3 vdd pmos_lvt l=20n nfin=1 $ as flip-flop A
nnr_mnb_t3 nr_b_s1 nr_b_ck nr_b_m2 vss nmos_lvt l=20n nfin=1 $ as flip-flop A
nnr_mpb_t3 nr_b_s1 nr_b_ckb nr_b_m2 vdd pmos_lvt l=20n nfin=1 $ as flip-flop A
nnr_mpb_i3 nr_b_q nr_b_s1 vdd vdd pmos_lvt l=20n nfin=1 $ as flip-flop A
nnr_mnb_i3 nr_b_q nr_b_s1 vss vss nmos_lvt l=20n nfin=1 $ as flip-flop A
nnr_mpb_i4 nr_b_s3 nr_b_q vdd vdd pmos_lvt l=20n nfin=1 $ as flip-flop A
nnr_mnb_i4 nr_b_s3 nr_b_q vss vss nmos_lvt l=20n nfin=1 $ as flip-flop A
nnr_mnb_t4 nr_b_s1 nr_b_ckb nr_b_s3 vss nmos_lvt l=20n nfin=1 $ as flip-flop A
nnr_mpb_t4 nr_b_s1 nr_b_ck nr_b_s3 vdd pmos_lvt l=20n nfin=1 $ as flip-flop A

* ---------------- ins = a_q AND NOT b_q = NOR(a_s3, b_q), a_s3 = not a_q ----------------
nnr_mpno1 nr_sno nr_a_s3 vdd vdd pmos_lvt l=20n nfin=2 $ NOR p stack (2 fins: series pair)
nnr_mpno2 nr_ins nr_b_q nr_sno vdd pmos_lvt l=20n nfin=2 $ NOR p stack (2 fins: series pair)
nnr_mnno1 nr_ins nr_a_s3 vss vss nmos_lvt l=20n nfin=1 $ NOR pull-down
nnr_mnno2 nr_ins nr_b_q vss vss nmos_lvt l=20n nfin=1 $ NOR pull-down
* ---------------- near register: D = ins, clock ckf, cleared by rst_n = 0 ----------------
nnr_mpf_ck1 nr_f_ckb nr_ckf vdd vdd pmos_lvt l=20n nfin=1 $ as the previous near register (unchanged)
nnr_mnf_ck1 nr_f_ckb nr_ckf vss vss nmos_lvt l=20n nfin=1 $ as the previous near register (unchanged)
nnr_mpf_ck2 nr_f_ck nr_f_ckb vdd vdd pmos_lvt l=20n nfin=1 $ as the previous near register (unchanged)
nnr_mnf_ck2 nr_f_ck nr_f_ckb vss vss nmos_lvt l=20n nfin=1 $ as the previous near register (unchanged)
nnr_mnf_t1 nr_f_m1 nr_f_ckb nr_ins vss nmos_lvt l=20n nfin=1 $ as the previous near register (unchanged)
nnr_mpf_t1 nr_f_m1 nr_f_ck nr_ins vdd pmos_lvt l=20n nfin=1 $ as the previous near register (unchanged)
nnr_mpf_n1 nr_f_m2 nr_f_m1 vdd vdd pmos_lvt l=20n nfin=1 $ as the previous near register (unchanged)
nnr_mpf_n2 nr_f_m2 rst_n vdd vdd pmos_lvt l=20n nfin=1 $ as the previous near register (unchanged)
nnr_mnf_n1 nr_f_m2 nr_f_m1 nr_f_sn vss nmos_lvt l=20n nfin=1 $ as the previous near register (unchanged)
nnr_mnf_n2 nr_f_sn rst_n vss vss nmos_lvt l=20n nfin=1 $ as the previous near register (unchanged)
nnr_mpf_i2 nr_f_m3 nr_f_m2 vdd vdd pmos_lvt l=20n nfin=1 $ as the previous near register (unchanged)
nnr_mnf_i2 nr_f_m3 nr_f_m2 vss vss nmos_lvt l=20n nfin=1 $ as the previous near register (unchanged)
nnr_mnf_t2 nr_f_m1 nr_f_ck nr_f_m3 vss nmos_lvt l=20n nfin=1 $ as the previous near register (unchanged)
nnr_mpf_t2 nr_f_m1 nr_f_ckb nr_f_m3 vdd pmos_lvt l=20n nfin=1 $ as the previous near register (unchanged)
nnr_mnf_t3 nr_f_s1 nr_f_ck nr_f_m2 vss nmos_lvt l=20n nfin=1 $ as the previous near register (unchanged)
nnr_mpf_t3 nr_f_s1 nr_f_ckb nr_f_m2 vdd pmos_lvt l=20n nfin=1 $ as the previous near register (unchanged)
nnr_mpf_r1 nr_f_sr nr_f_s1 vdd vdd pmos_lvt l=20n nfin=2 $ as the previous near register (unchanged)
nnr_mpf_r2 near nr_clr nr_f_sr vdd pmos_lvt l=20n nfin=2 $ as the previous near register (unchanged)
nnr_mnf_r1 near nr_f_s1 vss vss nmos_lvt l=20n nfin=1 $ as the previous near register (unchanged)
nnr_mnf_r2 near nr_clr vss vss nmos_lvt l=20n nfin=1 $ as the previous near register (unchanged)
nnr_mpf_i4 nr_f_s3 near vdd vdd pmos_lvt l=20n nfin=1 $ as the previous near register (unchanged)
nnr_mnf_i4 nr_f_s3 near vss vss nmos_lvt l=20n nfin=1 $ as the previous near register (unchanged)
nnr_mnf_t4 nr_f_s1 nr_f_ckb nr_f_s3 vss nmos_lvt l=20n nfin=1 $ as the previous near register (unchanged)
nnr_mpf_t4 nr_f_s1 nr_f_ck nr_f_s3 vdd pmos_lvt l=20n nfin=1 $ as the previous near register (unchanged)
* ---------------- wire load on every internal net ----------------
cw_nr_rb0 nr_rb0 vss {wire_local}
cw_nr_fb0 nr_fb0 vss {wire_local}
cw_nr_ra1 nr_ra1 vss {wire_local}
cw_nr_rar nr_rar vss {wire_local}
cw_nr_ra2 nr_ra2 vss {wire_local}
cw_nr_cka nr_cka vss {wire_local}
cw_nr_rpa nr_rpa vss {wire_local}
cw_nr_rp2 nr_rp2 vss {wire_local}
cw_nr_rp2x1 nr_rp2x1 vss {wire_local}
cw_nr_rp2x2 nr_rp2x2 vss {wire_local}
cw_nr_rp2x3 nr_rp2x3 vss {wire_local}
cw_nr_rp2x4 nr_rp2x4 vss {wire_local}
cw_nr_rp2x5 nr_rp2x5 vss {wire_local}
cw_nr_rp2e nr_rp2e vss {wire_local}
cw_nr_ckb nr_ckb vss {wire_local}
cw_nr_fa1 nr_fa1 vss {wire_local}
cw_nr_far nr_far vss {wire_local}
cw_nr_fa2 nr_fa2 vss {wire_local}
cw_nr_fbr nr_fbr vss {wire_local}
cw_nr_fpa nr_fpa vss {wire_local}
cw_nr_fp2 nr_fp2 vss {wire_local}
cw_nr_fp2x1 nr_fp2x1 vss {wire_local}
cw_nr_fp2x2 nr_fp2x2 vss {wire_local}
cw_nr_fp2x3 nr_fp2x3 vss {wire_local}
cw_nr_fp2x4 nr_fp2x4 vss {wire_local}
cw_nr_fp2x5 nr_fp2x5 vss {wire_local}
cw_nr_fp2e nr_fp2e vss {wire_local}
cw_nr_fbp nr_fbp vss {wire_local}
cw_nr_clr nr_clr vss {wire_local}
cw_nr_ce1 nr_ce1 vss {wire_local}
cw_nr_ce2 nr_ce2 vss {wire_local}
cw_nr_ce3 nr_ce3 vss {wire_local}
cw_nr_ce4 nr_ce4 vss {wire_local}
cw_nr_ce5 nr_ce5 vss {wire_local}
cw_nr_ckf nr_ckf vss {wire_local}
cw_nr_cf1 nr_cf1 vss {wire_local}
cw_nr_a_ckb nr_a_ckb vss {wire_local}
cw_nr_a_ck nr_a_ck vss {wire_local}
cw_nr_a_m1 nr_a_m1 vss {wire_local}
cw_nr_a_m2 nr_a_m2 vss {wire_local}
cw_nr_a_m3 nr_a_m3 vss {wire_local}
cw_nr_a_s1 nr_a_s1 vss {wire_local}
cw_nr_a_q nr_a_q vss {wire_local}
cw_nr_a_s3 nr_a_s3 vss {wire_local}
cw_nr_b_ckb nr_b_ckb vss {wire_local}
cw_nr_b_ck nr_b_ck vss {wire_local}
cw_nr_b_m1 nr_b_m1 vss {wire_local}
cw_nr_b_m2 nr_b_m2 vss {wire_local}
cw_nr_b_m3 nr_b_m3 vss {wire_local}
cw_nr_b_s1 nr_b_s1 vss {wire_local}
cw_nr_b_q nr_b_q vss {wire_local}
cw_nr_b_s3 nr_b_s3 vss {wire_local}
cw_nr_sno nr_sno vss {wire_local}
cw_nr_ins nr_ins vss {wire_local}
cw_nr_f_ckb nr_f_ckb vss {wire_local}
cw_nr_f_ck nr_f_ck vss {wire_local}
cw_nr_f_m1 nr_f_m1 vss {wire_local}
cw_nr_f_m2 nr_f_m2 vss {wire_local}
cw_nr_f_sn nr_f_sn vss {wire_local}
cw_nr_f_m3 nr_f_m3 vss {wire_local}
cw_nr_f_s1 nr_f_s1 vss {wire_local}
cw_nr_f_sr nr_f_sr vss {wire_local}
cw_nr_f_s3 nr_f_s3 vss {wire_local}
* ---------------- near: end ----------------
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
